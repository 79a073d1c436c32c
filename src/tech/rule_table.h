// Design rule table
#pragma once

#include <map>
#include <string>

namespace folsa {

struct Rule {
    std::string name;
    long long value = 0;
    std::string tag;
    std::string source;
    int line = 0;
};

class RuleTable {
public:
    static RuleTable load(const std::string& path);

    bool has(const std::string& name) const { return rules_.count(name) != 0; }
    long long value(const std::string& name) const;
    const std::map<std::string, Rule>& rules() const { return rules_; }
    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, Rule> rules_;
};

}  // namespace folsa
