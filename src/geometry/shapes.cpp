// Integer-nanometre shapes

#include "geometry/shapes.h"

#include <algorithm>
#include <tuple>

namespace folsa {

Rect Rect::intersect(const Rect& other) const {
    return {std::max(x0, other.x0), std::max(y0, other.y0), std::min(x1, other.x1), std::min(y1, other.y1)};
}

bool Rect::operator<(const Rect& other) const {
    return std::tie(y0, x0, y1, x1) < std::tie(other.y0, other.x0, other.y1, other.x1);
}

const char* layer_name(Layer layer) {
    switch (layer) {
        case Layer::nwell: return "nwell";
        case Layer::ndiff: return "ndiff";
        case Layer::pdiff: return "pdiff";
        case Layer::ntap: return "ntap";
        case Layer::ptap: return "ptap";
        case Layer::poly: return "poly";
        case Layer::licon: return "licon";
        case Layer::li1: return "li1";
        case Layer::mcon: return "mcon";
        case Layer::met1: return "met1";
        case Layer::nsdm: return "nsdm";
        case Layer::psdm: return "psdm";
        case Layer::hvtp: return "hvtp";
        case Layer::npc: return "npc";
        case Layer::areaid_sc: return "areaid.sc";
        case Layer::boundary: return "boundary";
    }
    return "?";
}

std::vector<Rect> CellLayout::rects(Layer layer) const {
    std::vector<Rect> found;
    for (const auto& shape : shapes)
        if (shape.layer == layer) found.push_back(shape.rect);
    return found;
}

}  // namespace folsa
