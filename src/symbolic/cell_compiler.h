// Symbolic cell compiler
#pragma once

#include <string>

#include "geometry/shapes.h"
#include "tech/row_template.h"
#include "tech/rule_table.h"

namespace folsa {

// compiles cells/CELL.sym, with the schematic that it names, to shapes
CellLayout compile_cell(const std::string& source_path, const RuleTable& rules, const RowTemplate& row);

}  // namespace folsa
