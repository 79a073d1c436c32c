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
