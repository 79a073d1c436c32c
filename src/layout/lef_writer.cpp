// LEF writer

#include <cstdio>
#include <sstream>

#include "geometry/region.h"
#include "layout/writers.h"
#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

std::string um(long long nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", static_cast<double>(nm) / 1000.0);
    return text;
}

std::string rect_line(const Rect& r, const char* indent) {
    return std::string(indent) + "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;\n";
}

std::string um2(long long nm2) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6f", static_cast<double>(nm2) / 1e6);
    return text;
}

// gate area on the pin's net, from the drawn channels
long long gate_area(const CellLayout& cell, const std::string& net) {
    long long area = 0;
    for (const auto& t : cell.transistors)
        if (t.gate == net) area += t.channel.width() * t.channel.height();
    return area;
}

// source and drain diffusion reached from the pin's li1 through contacts
long long diffusion_area(const CellLayout& cell, const Region& pin) {
    Region diffusion = Region(cell.rects(Layer::ndiff)).united(Region(cell.rects(Layer::pdiff)));
    Region terminals = diffusion.minus(Region(cell.rects(Layer::poly)));
    Region contacts = Region(cell.rects(Layer::licon)).intersected(pin);
    long long area = 0;
    for (const auto& piece : terminals.components()) {
        Region part(piece);
        if (!part.intersected(contacts).empty()) area += part.area();
    }
    return area;
}

}  // namespace

void write_lef(const CellLayout& cell, const std::string& template_path, const std::string& path) {
    std::ostringstream lef;
    lef << "# Written by folsa gen from " << cell.source << " and " << template_path << "; do not edit.\n";
    lef << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    lef << "MACRO " << cell.name << "\n";
    // a cell with no device and no tap is a filler
    const char* subclass = cell.tap ? " WELLTAP" : cell.transistors.empty() ? " SPACER" : "";
    lef << "  CLASS CORE" << subclass << " ;\n";
    lef << "  FOREIGN " << cell.name << " ;\n";
    lef << "  ORIGIN 0.000 0.000 ;\n";
    lef << "  SIZE " << um(cell.width) << " BY " << um(cell.height) << " ;\n";
    lef << "  SYMMETRY X Y ;\n";
    lef << "  SITE " << cell.site << " ;\n";

    // signal pins are the li1 pieces under their labels
    Region li1(cell.rects(Layer::li1));
    auto pieces = li1.components();
    std::vector<bool> pinned(pieces.size(), false);
    for (const auto& label : cell.labels) {
        lef << "  PIN " << label.text << "\n";
        std::string direction = label.direction == "input" ? "INPUT" : label.direction == "output" ? "OUTPUT" : "INOUT";
        lef << "    DIRECTION " << direction << " ;\n";
        lef << "    USE " << (label.use == PortUse::power ? "POWER" : label.use == PortUse::ground ? "GROUND" : "SIGNAL")
            << " ;\n";
        if (label.layer == LabelLayer::met1) lef << "    SHAPE ABUTMENT ;\n";

        // the li1 piece under a signal label, and its antenna areas
        size_t piece = pieces.size();
        if (label.layer == LabelLayer::li1) {
            for (size_t i = 0; i < pieces.size() && piece == pieces.size(); ++i)
                if (Region(pieces[i]).contains(label.rect)) piece = i;
            if (piece == pieces.size()) throw Error(cell.name + ": pin " + label.text + " is not on li1");
            pinned[piece] = true;
            long long gates = gate_area(cell, label.text);
            long long terminals = diffusion_area(cell, Region(pieces[piece]));
            if (gates) lef << "    ANTENNAGATEAREA " << um2(gates) << " ;\n";
            if (terminals) lef << "    ANTENNADIFFAREA " << um2(terminals) << " ;\n";
        }

        lef << "    PORT\n";
        switch (label.layer) {
            case LabelLayer::li1:
                lef << "      LAYER li1 ;\n";
                for (const auto& r : pieces[piece]) lef << rect_line(r, "        ");
                break;
            case LabelLayer::met1:
                lef << "      LAYER met1 ;\n" << rect_line(label.rect, "        ");
                break;
            case LabelLayer::nwell:
                lef << "      LAYER nwell ;\n";
                for (const auto& r : cell.rects(Layer::nwell)) lef << rect_line(r, "        ");
                break;
            case LabelLayer::pwell:
                lef << "      LAYER pwell ;\n" << rect_line(label.rect, "        ");
                break;
        }
        lef << "    END\n  END " << label.text << "\n";
    }

    // every other piece of li1 and met1 is an obstruction
    Region rails;
    for (const auto& label : cell.labels)
        if (label.layer == LabelLayer::met1) rails.add(label.rect);
    Region other_met1 = Region(cell.rects(Layer::met1)).minus(rails);
    std::vector<Rect> obstruction_li1;
    for (size_t i = 0; i < pieces.size(); ++i)
        if (!pinned[i]) obstruction_li1.insert(obstruction_li1.end(), pieces[i].begin(), pieces[i].end());
    if (!obstruction_li1.empty() || !other_met1.empty()) {
        lef << "  OBS\n";
        if (!obstruction_li1.empty()) {
            lef << "    LAYER li1 ;\n";
            for (const auto& r : Region(obstruction_li1).rects()) lef << rect_line(r, "      ");
        }
        if (!other_met1.empty()) {
            lef << "    LAYER met1 ;\n";
            for (const auto& r : other_met1.rects()) lef << rect_line(r, "      ");
        }
        lef << "  END\n";
    }
    lef << "END " << cell.name << "\n\nEND LIBRARY\n";
    write_file(path, lef.str());
}

void write_site_lef(const RowTemplate& row, const std::string& path) {
    std::ostringstream lef;
    std::string site = row.text("site.name");
    lef << "# Written by folsa gen from " << row.path() << "; do not edit.\n";
    lef << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    lef << "SITE " << site << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n";
    lef << "  SIZE " << um(row.number("site.width")) << " BY " << um(row.number("height")) << " ;\n";
    lef << "END " << site << "\n\nEND LIBRARY\n";
    write_file(path, lef.str());
}

}  // namespace folsa
