// sky130 GDS layer numbers
#pragma once

#include <utility>

#include "geometry/shapes.h"

namespace folsa {

// drawn layer -> (layer, datatype)
std::pair<int, int> gds_layer(Layer layer);

// labelled layer -> text (layer, datatype) and pin (layer, datatype)
std::pair<int, int> gds_label_text(LabelLayer layer);
std::pair<int, int> gds_label_pin(LabelLayer layer);

// shapes merged per GDS layer, in a fixed order; the GDS, the dump and
// the read-back test all see this one list
struct GdsShape {
    int layer, datatype;
    Rect rect;
};
struct GdsText {
    int layer, datatype;
    long long x, y;
    std::string text;
};
void gds_geometry(const CellLayout& cell, std::vector<GdsShape>& shapes, std::vector<GdsText>& texts);

}  // namespace folsa
