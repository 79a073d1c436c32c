// Per-cell Liberty merge
#pragma once

#include <string>
#include <vector>

#include "liberty/liberty_reader.h"

namespace folsa {

// one library of the cells of every file, under the header they share
std::string merge_liberty(const std::vector<LibertyFile>& files);

}  // namespace folsa
