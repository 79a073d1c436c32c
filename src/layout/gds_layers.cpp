// sky130 GDS layer numbers

#include "layout/gds_layers.h"

#include <map>

#include "geometry/region.h"

namespace folsa {

std::pair<int, int> gds_layer(Layer layer) {
    switch (layer) {
        case Layer::nwell: return {64, 20};
        case Layer::ndiff:
        case Layer::pdiff: return {65, 20};
        case Layer::ntap:
        case Layer::ptap: return {65, 44};
        case Layer::poly: return {66, 20};
        case Layer::licon: return {66, 44};
        case Layer::li1: return {67, 20};
        case Layer::mcon: return {67, 44};
        case Layer::met1: return {68, 20};
        case Layer::nsdm: return {93, 44};
        case Layer::psdm: return {94, 20};
        case Layer::hvtp: return {78, 44};
        case Layer::npc: return {95, 20};
        case Layer::areaid_sc: return {81, 4};
        case Layer::boundary: return {235, 4};
    }
    return {0, 0};
}

std::pair<int, int> gds_label_text(LabelLayer layer) {
    switch (layer) {
        case LabelLayer::li1: return {67, 5};
        case LabelLayer::met1: return {68, 5};
        case LabelLayer::nwell: return {64, 5};
        case LabelLayer::pwell: return {64, 59};
    }
    return {0, 0};
}

std::pair<int, int> gds_label_pin(LabelLayer layer) {
    switch (layer) {
        case LabelLayer::li1: return {67, 16};
        case LabelLayer::met1: return {68, 16};
        case LabelLayer::nwell: return {64, 16};
        case LabelLayer::pwell: return {122, 16};
    }
    return {0, 0};
}

void gds_geometry(const CellLayout& cell, std::vector<GdsShape>& shapes, std::vector<GdsText>& texts) {
    std::map<std::pair<int, int>, Region> merged;
    for (const auto& shape : cell.shapes) merged[gds_layer(shape.layer)].add(shape.rect);
    for (const auto& label : cell.labels) merged[gds_label_pin(label.layer)].add(label.rect);
    for (const auto& [layer, region] : merged)
        for (const auto& rect : region.rects()) shapes.push_back({layer.first, layer.second, rect});
    for (const auto& label : cell.labels) {
        auto layer = gds_label_text(label.layer);
        texts.push_back({layer.first, layer.second, (label.rect.x0 + label.rect.x1) / 2,
                         (label.rect.y0 + label.rect.y1) / 2, label.text});
    }
}

}  // namespace folsa
