// Liberty writer
#pragma once

#include <string>

#include "characterise/combinational.h"

namespace folsa {

// one whole library holding one cell, with the templates of every drive
std::string liberty_text(const CellModel& model, const IndexTables& tables, const std::string& source_comment);

}  // namespace folsa
