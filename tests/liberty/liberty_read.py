#!/usr/bin/env python3
# Liberty reader for the test scripts

import os
import re

TOKEN = re.compile(r'(?P<blank>[ \t\r]+)|(?P<newline>\n)|(?P<join>\\[ \t\r]*\n)|(?P<comment>/\*.*?\*/)'
                   r'|(?P<string>"[^"\n\\]*")|(?P<symbol>[(){}:;,])|(?P<word>[A-Za-z0-9_.+\-]+)', re.S)

class CheckError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attributes = {}
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def simple(self, name):
        found = self.attributes.get(name)
        return found[1][0] if found and not found[0] else ""


def read_liberty(path):
    if not os.path.isfile(path):
        raise CheckError(f"Liberty {path} is missing")
    with open(path) as source:
        text = source.read()

    # tokens with their lines
    tokens, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise CheckError(f"{path}:{line}: cannot read '{text[at]}'")
        kind, value = match.lastgroup, match.group()
        if kind in ("string", "symbol", "word"):
            tokens.append((kind, value.strip('"') if kind == "string" else value, line))
        line += value.count("\n")
        at = match.end()
    tokens.append(("end", "", line))

    position = [0]

    def take(expected=None):
        kind, value, where = tokens[position[0]]
        if expected and not (kind == "symbol" and value == expected):
            raise CheckError(f"{path}:{where}: expected '{expected}', found '{value}'")
        position[0] += 1
        return kind, value, where

    def peek_symbol(symbol):
        kind, value, _ = tokens[position[0]]
        return kind == "symbol" and value == symbol

    def statement(parent):
        kind, name, where = take()
        if kind != "word":
            raise CheckError(f"{path}:{where}: expected a name, found '{name}'")
        if peek_symbol(":"):
            take()
            parent.attributes.setdefault(name, (False, [take()[1]]))
            take(";")
            return
        take("(")
        args = []
        while not peek_symbol(")"):
            args.append(take()[1])
            if not peek_symbol(")"):
                take(",")
        take(")")
        if peek_symbol(";"):
            take()
            parent.attributes.setdefault(name, (True, args))
            return
        take("{")
        group = Group(name, args, where)
        while not peek_symbol("}"):
            if tokens[position[0]][0] == "end":
                raise CheckError(f"{path}:{where}: group {name} is not closed")
            statement(group)
        take("}")
        parent.groups.append(group)

    top = Group("", [], 0)
    statement(top)
    libraries = top.children("library")
    if len(libraries) != 1 or tokens[position[0]][0] != "end":
        raise CheckError(f"{path}: expected one library group")
    return libraries[0]


TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0}


def units(library):
    """Nanoseconds in the library's time unit and picofarads in its load unit."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*([a-z]+)", library.simple("time_unit").strip().lower())
    if not match or match.group(2) not in TIME_UNITS:
        raise CheckError(f"time_unit '{library.simple('time_unit')}' is not a number of ps, ns or us")
    found = library.attributes.get("capacitive_load_unit")
    if (not found or not found[0] or len(found[1]) != 2 or found[1][1].lower() not in LOAD_UNITS
            or not re.fullmatch(r"\d+(\.\d+)?", found[1][0])):
        raise CheckError("capacitive_load_unit is not (number, pf or ff)")
    return (float(match.group(1)) * TIME_UNITS[match.group(2)],
            float(found[1][0]) * LOAD_UNITS[found[1][1].lower()])


def row_entries(text):
    return [entry.strip() for entry in text.split(",")]


class Table:
    """A table with its template's variables and indices; a table of one index has one column."""

    def __init__(self, library, group):
        templates = [g for g in library.groups if g.kind.endswith("_template") and g.name() == group.name()]
        if len(templates) != 1:
            raise CheckError(f"table template {group.name()} is not given exactly once")
        template = templates[0]
        self.kind, self.line = group.kind, group.line
        self.variables = [v for v in (template.simple("variable_1"), template.simple("variable_2")) if v]
        if not self.variables:
            raise CheckError(f"template {template.name()} has no variable_1")
        self.indices = []
        for index in ("index_1", "index_2")[:len(self.variables)]:
            found = group.attributes.get(index) or template.attributes.get(index)
            if not found:
                raise CheckError(f"{group.kind} on line {group.line} has no {index}")
            self.indices.append(row_entries(found[1][0]))
        rows = [row_entries(r) for r in group.attributes.get("values", (True, []))[1]]
        if len(self.variables) == 1:
            if len(rows) != 1 or len(rows[0]) != len(self.indices[0]):
                raise CheckError(f"{group.kind} on line {group.line} does not match its index")
            self.values = [[entry] for entry in rows[0]]
        else:
            if len(rows) != len(self.indices[0]) or any(len(r) != len(self.indices[1]) for r in rows):
                raise CheckError(f"{group.kind} on line {group.line} does not match its indices")
            self.values = rows

    def middle(self):
        """The middle position, one number for each index."""
        if any(len(index) % 2 == 0 for index in self.indices):
            raise CheckError(f"{self.kind} on line {self.line} has no middle entry")
        return tuple(len(index) // 2 for index in self.indices)

    def entry(self, position):
        if len(position) != len(self.indices) or any(p >= len(i) for p, i in zip(position, self.indices)):
            raise CheckError(f"{self.kind}{''.join(f'[{p}]' for p in position)} is outside the table")
        return self.values[position[0]][position[1] if len(position) > 1 else 0]

    def point(self, position):
        return tuple(self.indices[k][p] for k, p in enumerate(position))


def flip_flop(cell):
    """The ff group's state names and attributes, or None."""
    groups = cell.children("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise CheckError(f"cell {cell.name()} has {len(groups)} ff groups")
    group = groups[0]
    if len(group.args) != 2:
        raise CheckError(f"cell {cell.name()}: ff on line {group.line} does not name two states")
    return {"states": tuple(group.args), **{name: group.simple(name) for name in group.attributes}}


FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01](?![A-Za-z0-9_]))"
                            r"|(?P<operator>[!'^&*|+()]))")


class Function:
    """A Liberty function, bound as folsa reads it: ! and ' first, then ^, then & (or * or a space), then | (or +)."""

    def __init__(self, text):
        self.text = text
        self.variables = []
        self.tokens, at = [], 0
        while text[at:].strip():
            match = FUNCTION_TOKEN.match(text, at)
            if not match:
                raise CheckError(f"function '{text}': cannot read '{text[at:].strip()[0]}'")
            self.tokens.append((match.lastgroup, match.group(match.lastgroup)))
            at = match.end()
        self.position = 0
        self.root = self.parse_or()
        if self.position != len(self.tokens):
            raise CheckError(f"function '{text}': unexpected '{self.tokens[self.position][1]}'")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "")

    def take(self, *operators):
        kind, value = self.peek()
        if kind == "operator" and value in operators:
            self.position += 1
            return True
        return False

    def parse_or(self):
        node = self.parse_and()
        while self.take("|", "+"):
            node = ("|", node, self.parse_and())
        return node

    def parse_and(self):
        # An operand that follows another without an operator is ANDed to it,
        # because Liberty reads a space between two operands as an AND.
        node = self.parse_xor()
        while True:
            kind, value = self.peek()
            if not self.take("&", "*") and not (kind in ("name", "constant") or value in ("!", "(")):
                return node
            node = ("&", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_not()
        while self.take("^"):
            node = ("^", node, self.parse_not())
        return node

    def parse_not(self):
        if self.take("!"):
            return ("!", self.parse_not())
        node = self.parse_atom()
        while self.take("'"):
            node = ("!", node)
        return node

    def parse_atom(self):
        kind, value = self.peek()
        if self.take("("):
            node = self.parse_or()
            if not self.take(")"):
                raise CheckError(f"function '{self.text}': missing ')'")
            return node
        if kind not in ("name", "constant"):
            raise CheckError(f"function '{self.text}': missing operand before '{value or 'the end'}'")
        self.position += 1
        if kind == "constant":
            return ("c", value == "1")
        if value not in self.variables:
            self.variables.append(value)
        return ("v", value)

    def evaluate(self, levels, node=None):
        """The output level for a dictionary of input levels."""
        node = node or self.root
        if node[0] == "c":
            return node[1]
        if node[0] == "v":
            return levels[node[1]]
        if node[0] == "!":
            return not self.evaluate(levels, node[1])
        left, right = self.evaluate(levels, node[1]), self.evaluate(levels, node[2])
        return {"&": left and right, "|": left or right, "^": left != right}[node[0]]
