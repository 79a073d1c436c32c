// Magic .mag writer

#include <fstream>
#include <map>
#include <sstream>

#include "geometry/region.h"
#include "layout/writers.h"
#include "util/error.h"

namespace folsa {

namespace {

// magscale 1 2: one unit is 5 nm, and a finer coordinate has no unit
long long unit(long long nm) {
    if (nm % 5 != 0) throw Error("coordinate " + std::to_string(nm) + " nm is off the 5 nm unit of the .mag view");
    return nm / 5;
}

std::string rect_line(const Rect& r) {
    std::ostringstream line;
    line << "rect " << unit(r.x0) << " " << unit(r.y0) << " " << unit(r.x1) << " " << unit(r.y1) << "\n";
    return line.str();
}

std::string hint(const Region& region) {
    std::ostringstream text;
    bool first = true;
    for (const auto& r : region.rects()) {
        text << (first ? "" : " ") << unit(r.x0) << " " << unit(r.y0) << " " << unit(r.x1) << " " << unit(r.y1);
        first = false;
    }
    return text.str();
}

}  // namespace

void write_mag(const CellLayout& cell, const std::string& path) {
    auto layer = [&](Layer l) { return Region(cell.rects(l)); };
    Region ndiff = layer(Layer::ndiff), pdiff = layer(Layer::pdiff);
    Region ntap = layer(Layer::ntap), ptap = layer(Layer::ptap);
    Region poly = layer(Layer::poly), licon = layer(Layer::licon);
    Region li1 = layer(Layer::li1), mcon = layer(Layer::mcon), met1 = layer(Layer::met1);
    Region diffusion = ndiff.united(pdiff).united(ntap).united(ptap);

    // pwell is only a label carrier; it writes no GDS shape
    Region pwell;
    for (const auto& label : cell.labels)
        if (label.layer == LabelLayer::pwell) pwell.add(label.rect);

    // one type per point of each plane, contacts at cut size
    Region gates_n = poly.intersected(ndiff), gates_p = poly.intersected(pdiff);
    std::vector<std::pair<std::string, Region>> paint = {
        {"nwell", layer(Layer::nwell)},
        {"pwell", pwell},
        {"scnmos", gates_n},
        {"scpmoshvt", gates_p},
        {"ndiff", ndiff.minus(poly).minus(licon)},
        {"pdiff", pdiff.minus(poly).minus(licon)},
        {"psubdiff", ptap.minus(licon)},
        {"nsubdiff", ntap.minus(licon)},
        {"ndiffc", licon.intersected(ndiff)},
        {"pdiffc", licon.intersected(pdiff)},
        {"psubdiffcont", licon.intersected(ptap)},
        {"nsubdiffcont", licon.intersected(ntap)},
        {"poly", poly.minus(diffusion).minus(licon)},
        {"polycont", licon.minus(diffusion)},
        {"locali", li1.minus(licon).minus(mcon)},
        {"viali", mcon},
        {"metal1", met1.minus(mcon)},
    };

    std::ofstream out(path);
    if (!out) throw Error(path + ": cannot write");
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (const auto& [type, region] : paint) {
        auto rects = region.rects();
        if (rects.empty()) continue;
        out << "<< " << type << " >>\n";
        for (const auto& r : rects) out << rect_line(r);
    }

    // ports in the schematic's order
    static const std::map<LabelLayer, std::string> label_type = {
        {LabelLayer::li1, "locali"}, {LabelLayer::met1, "metal1"}, {LabelLayer::nwell, "nwell"}, {LabelLayer::pwell, "pwell"}};
    out << "<< labels >>\n";
    for (const auto& label : cell.labels) {
        const Rect& r = label.rect;
        out << "flabel " << label_type.at(label.layer) << " s " << unit(r.x0) << " " << unit(r.y0) << " " << unit(r.x1)
            << " " << unit(r.y1) << " 0 FreeSans 200 0 0 0 " << label.text << "\n";
        std::string use = label.use == PortUse::power ? "power" : label.use == PortUse::ground ? "ground" : "signal";
        std::string direction = label.direction == "inout" ? "bidirectional" : label.direction;
        out << "port " << label.port_index << " nsew " << use << " " << direction << "\n";
    }

    // implants and markers that Magic would not derive alone
    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << unit(cell.width) << " " << unit(cell.height) << "\n";
    for (const auto& [name, l] : std::vector<std::pair<std::string, Layer>>{
             {"HVTP", Layer::hvtp}, {"NPC", Layer::npc}, {"NSDM", Layer::nsdm}, {"PSDM", Layer::psdm}, {"STDCELL", Layer::areaid_sc}}) {
        Region region = layer(l);
        if (!region.empty()) out << "string MASKHINTS_" << name << " " << hint(region) << "\n";
    }
    out << "<< end >>\n";
    out.close();
    if (!out) throw Error(path + ": write failed");
}

}  // namespace folsa
