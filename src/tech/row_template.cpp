// Row template

#include "tech/row_template.h"

#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace folsa {

RowTemplate RowTemplate::load(const std::string& path) {
    RowTemplate row;
    row.path_ = path;
    std::istringstream in(read_file(path));
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = split_words(strip_comment(line));
        if (words.empty()) continue;
        if (words.size() != 2)
            throw SourceError(path, number, "expected 'name value', got '" + line + "'");
        if (row.numbers_.count(words[0]) || row.texts_.count(words[0]))
            throw SourceError(path, number, words[0] + " is given twice");
        long long value;
        if (parse_int(words[1], value))
            row.numbers_[words[0]] = value;
        else
            row.texts_[words[0]] = words[1];
    }

    // every template names these
    for (const char* name : {"height", "site.width", "grid.x", "grid.y", "rail.width", "rail.li1.width",
                             "rail.mcon.pitch", "rail.mcon.offset", "well.edge", "overhang",
                             "track.x.offset", "track.x.pitch", "track.y.offset", "track.y.pitch",
                             "track.y.count"})
        if (!row.numbers_.count(name)) throw Error(path + ": the template has no value for " + std::string(name));
    if (!row.texts_.count("site.name")) throw Error(path + ": the template has no site.name");
    return row;
}

long long RowTemplate::number(const std::string& name) const {
    auto found = numbers_.find(name);
    if (found == numbers_.end()) throw Error(path_ + ": no template value named " + name);
    return found->second;
}

std::string RowTemplate::text(const std::string& name) const {
    auto found = texts_.find(name);
    if (found == texts_.end()) throw Error(path_ + ": no template name " + name);
    return found->second;
}

bool RowTemplate::anchor(const std::string& name, long long& y) const {
    if (name == "bot") {
        y = 0;
    } else if (name == "well") {
        y = number("well.edge");
    } else if (name == "top") {
        y = number("height");
    } else {
        return false;
    }
    return true;
}

}  // namespace folsa
