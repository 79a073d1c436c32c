// folsa verilog and folsa merge
#pragma once

#include <string>
#include <vector>

namespace folsa {

int verilog_command(const std::vector<std::string>& args);
int merge_command(const std::vector<std::string>& args);

}  // namespace folsa
