// Geometry dump for the read-back test

#include <fstream>

#include "layout/gds_layers.h"
#include "layout/writers.h"
#include "util/error.h"

namespace folsa {

void write_dump(const CellLayout& cell, const std::string& path) {
    std::vector<GdsShape> shapes;
    std::vector<GdsText> texts;
    gds_geometry(cell, shapes, texts);

    std::ofstream out(path);
    if (!out) throw Error(path + ": cannot write");
    out << "# " << cell.name << ", written by folsa gen\n";
    out << "units 1e-06 1e-09\n";
    for (const auto& s : shapes)
        out << "rect " << s.layer << " " << s.datatype << " " << s.rect.x0 << " " << s.rect.y0 << " " << s.rect.x1 << " "
            << s.rect.y1 << "\n";
    for (const auto& t : texts) out << "label " << t.layer << " " << t.datatype << " " << t.x << " " << t.y << " " << t.text << "\n";
    out.close();
    if (!out) throw Error(path + ": write failed");
}

}  // namespace folsa
