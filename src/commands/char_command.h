// folsa char
#pragma once

#include <string>
#include <vector>

namespace folsa {

int characterise_command(const std::vector<std::string>& args);

}  // namespace folsa
