// Design rule table

#include "tech/rule_table.h"

#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace folsa {

RuleTable RuleTable::load(const std::string& path) {
    RuleTable table;
    table.path_ = path;
    std::istringstream in(read_file(path));
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = split_words(strip_comment(line));
        if (words.empty()) continue;

        // name, value, tag, then the source statement
        Rule rule;
        if (words.size() < 4 || !parse_int(words[1], rule.value))
            throw SourceError(path, number, "expected 'name value tag source', got '" + line + "'");
        if (rule.value < 0) throw SourceError(path, number, "rule " + words[0] + " is negative");
        rule.name = words[0];
        rule.tag = words[2];
        rule.line = number;
        auto at = line.find(words[3], line.find(words[2]) + words[2].size());
        rule.source = line.substr(at);
        if (table.rules_.count(rule.name))
            throw SourceError(path, number, "rule " + rule.name + " is given twice");
        table.rules_[rule.name] = rule;
    }
    return table;
}

long long RuleTable::value(const std::string& name) const {
    auto found = rules_.find(name);
    if (found == rules_.end()) throw Error(path_ + ": no rule named " + name);
    return found->second.value;
}

}  // namespace folsa
