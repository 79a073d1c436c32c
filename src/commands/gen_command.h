// folsa gen
#pragma once

#include <string>
#include <vector>

namespace folsa {

int generate_command(const std::vector<std::string>& args);

}  // namespace folsa
