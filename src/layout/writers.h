// Layout view writers
#pragma once

#include <string>

#include "geometry/shapes.h"
#include "tech/row_template.h"

namespace folsa {

void write_gds(const CellLayout& cell, const std::string& path);
void write_mag(const CellLayout& cell, const std::string& path);
void write_lef(const CellLayout& cell, const std::string& template_path, const std::string& path);
void write_site_lef(const RowTemplate& row, const std::string& path);
void write_dump(const CellLayout& cell, const std::string& path);

}  // namespace folsa
