// Liberty writer
#pragma once

#include <string>

#include "characterise/combinational.h"

namespace folsa {

// one whole library holding one cell, at the model's corner
std::string liberty_text(const CellModel& model, const std::string& source_comment);

}  // namespace folsa
