// Row template
#pragma once

#include <map>
#include <string>

namespace folsa {

class RowTemplate {
public:
    static RowTemplate load(const std::string& path);

    bool has(const std::string& name) const { return numbers_.count(name) != 0; }
    long long number(const std::string& name) const;
    std::string text(const std::string& name) const;
    const std::string& path() const { return path_; }

    // y anchors of cell sources: bottom rail, well edge, top rail
    bool anchor(const std::string& name, long long& y) const;

private:
    std::string path_;
    std::map<std::string, long long> numbers_;
    std::map<std::string, std::string> texts_;
};

}  // namespace folsa
