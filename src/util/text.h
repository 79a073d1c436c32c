// Line and token helpers
#pragma once

#include <string>
#include <vector>

namespace folsa {

std::vector<std::string> split_words(const std::string& line);
std::string strip_comment(const std::string& line);
bool parse_int(const std::string& text, long long& value);
std::string read_file(const std::string& path);
// writes text to path, making its folder first
void write_file(const std::string& path, const std::string& text);

}  // namespace folsa
