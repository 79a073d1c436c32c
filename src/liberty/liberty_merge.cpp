// Per-cell Liberty merge

#include "liberty/liberty_merge.h"

#include <map>

#include "util/error.h"

namespace folsa {

namespace {

bool blank(const std::string& text, size_t from, size_t to) {
    for (size_t i = from; i < to; ++i)
        if (text[i] != ' ' && text[i] != '\t' && text[i] != '\r' && text[i] != '\n') return false;
    return true;
}

size_t line_start(const std::string& text, size_t offset) {
    size_t newline = offset == 0 ? std::string::npos : text.rfind('\n', offset - 1);
    return newline == std::string::npos ? 0 : newline + 1;
}

size_t next_line(const std::string& text, size_t offset) {
    size_t newline = text.find('\n', offset);
    return newline == std::string::npos ? text.size() : newline + 1;
}

// a first line that holds one whole comment and nothing else
size_t comment_line_length(const std::string& header) {
    size_t end = next_line(header, 0);
    std::string first = header.substr(0, end);
    size_t last = first.find_last_not_of(" \t\r\n");
    if (first.rfind("/*", 0) != 0 || last == std::string::npos || last < 3) return 0;
    size_t close = first.find("*/", 2);
    return close == last - 1 ? end : 0;
}

struct CellText {
    std::string name;
    std::string text;
    int line = 0;
};

struct SplitFile {
    std::string header;  // without its leading comment line
    size_t header_first_line = 1;
    std::vector<CellText> cells;
};

SplitFile split(const LibertyFile& file) {
    const std::string& text = file.text();
    const LibertyGroup& library = file.library();
    auto cells = file.cells();
    if (cells.empty()) file.fail(library.line, "the library has no cell group");
    const LibertyGroup& first = *cells.front();

    // keep only cell groups after the first cell
    for (const auto& attribute : library.attributes)
        if (attribute.line > first.line)
            file.fail(attribute.line, attribute.name + " follows the first cell; only cell groups may follow it");
    for (const auto& group : library.groups)
        if (group.type != "cell" && group.line > first.line)
            file.fail(group.line, "group " + group.type + " follows the first cell; only cell groups may follow it");

    // cut the header at the first cell's line
    SplitFile split;
    size_t header_end = line_start(text, first.begin);
    std::string header = text.substr(0, header_end);
    size_t comment = comment_line_length(header);
    split.header = header.substr(comment);
    split.header_first_line = comment ? 2 : 1;

    // take whole lines of each cell, with only blanks between them
    size_t at = header_end;
    for (const LibertyGroup* cell : cells) {
        size_t begin = line_start(text, cell->begin);
        if (!blank(text, begin, cell->begin)) file.fail(cell->line, "the cell group does not begin its own line");
        if (!blank(text, at, begin)) file.fail(cell->line, "text before this cell group is not a cell group");
        size_t end = next_line(text, cell->end);
        if (!blank(text, cell->end, end)) file.fail(cell->end_line, "text follows the closing brace of the cell group");
        split.cells.push_back({cell->name(), text.substr(begin, end - begin), cell->line});
        at = end;
    }
    if (!blank(text, at, library.end - 1)) file.fail(library.end_line, "text after the last cell group is not a cell group");
    if (!blank(text, line_start(text, library.end - 1), library.end - 1))
        file.fail(library.end_line, "the library's closing brace does not stand on its own line");
    return split;
}

int line_of_difference(const std::string& first, const std::string& second) {
    int line = 0;
    size_t i = 0;
    while (i < first.size() && i < second.size() && first[i] == second[i])
        if (first[i++] == '\n') ++line;
    return line;
}

std::string line_text(const std::string& text, int line) {
    size_t at = 0;
    for (int i = 0; i < line && at < text.size(); ++i) at = next_line(text, at);
    if (at >= text.size()) return "the end of the header";
    std::string found = text.substr(at, next_line(text, at) - at);
    size_t last = found.find_last_not_of(" \t\r\n");
    size_t first = found.find_first_not_of(" \t");
    return last == std::string::npos ? "a blank line" : "'" + found.substr(first, last - first + 1) + "'";
}

}  // namespace

std::string merge_liberty(const std::vector<LibertyFile>& files) {
    if (files.empty()) throw Error("folsa merge needs at least one Liberty file");

    // say where the library comes from
    std::string merged = "/* Written by folsa merge from these files; do not edit.\n";
    for (const auto& file : files) {
        if (file.path().find("*/") != std::string::npos) throw Error(file.path() + ": the name cannot go in a comment");
        merged += "   " + file.path() + "\n";
    }
    merged += "*/\n";

    // take the header of the first file, which every other file must repeat
    std::vector<SplitFile> parts;
    for (const auto& file : files) parts.push_back(split(file));
    merged += parts.front().header;
    for (size_t i = 1; i < files.size(); ++i) {
        if (parts[i].header == parts.front().header) continue;
        int line = line_of_difference(parts.front().header, parts[i].header);
        throw Error(files[i].path() + ": its header differs from the header of " + files.front().path() + " at line " +
                    std::to_string(line + parts[i].header_first_line) + " (" + line_text(parts[i].header, line) +
                    " against " + line_text(parts.front().header, line) +
                    "), so the two are not one corner of one library");
    }

    // append the cells in the order given
    std::map<std::string, std::string> owners;
    size_t count = 0;
    for (size_t i = 0; i < files.size(); ++i) {
        for (const auto& cell : parts[i].cells) {
            std::string place = files[i].path() + ":" + std::to_string(cell.line);
            auto [owner, fresh] = owners.emplace(cell.name, place);
            if (!fresh) files[i].fail(cell.line, "cell " + cell.name + " is given a second time, after " + owner->second);
            merged += cell.text;
            ++count;
        }
    }
    merged += "}\n";

    // read the result back to catch a broken merge
    LibertyFile check = LibertyFile::parse(merged, "merged library");
    if (check.cells().size() != count)
        throw Error("merged library holds " + std::to_string(check.cells().size()) + " cells instead of " +
                    std::to_string(count));
    return merged;
}

}  // namespace folsa
