// Integer-nanometre shapes
#pragma once

#include <string>
#include <vector>

namespace folsa {

struct Rect {
    long long x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    bool empty() const { return x1 <= x0 || y1 <= y0; }
    long long width() const { return x1 - x0; }
    long long height() const { return y1 - y0; }
    Rect grown(long long dx, long long dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    bool contains(const Rect& other) const {
        return other.x0 >= x0 && other.y0 >= y0 && other.x1 <= x1 && other.y1 <= y1;
    }
    bool contains_point(long long x, long long y) const { return x >= x0 && x <= x1 && y >= y0 && y <= y1; }
    bool touches(const Rect& other) const {
        return other.x0 <= x1 && x0 <= other.x1 && other.y0 <= y1 && y0 <= other.y1;
    }
    bool overlaps(const Rect& other) const {
        return other.x0 < x1 && x0 < other.x1 && other.y0 < y1 && y0 < other.y1;
    }
    Rect intersect(const Rect& other) const;
    bool operator<(const Rect& other) const;
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// a square cut centred on a point; an odd grid step goes to the right and top
inline Rect centred_square(long long x, long long y, long long size, long long grid) {
    long long low = size / 2 / grid * grid;
    return {x - low, y - low, x - low + size, y - low + size};
}

// drawn layers of a cell
enum class Layer {
    nwell,
    ndiff,
    pdiff,
    ntap,
    ptap,
    poly,
    licon,
    li1,
    mcon,
    met1,
    nsdm,
    psdm,
    hvtp,
    npc,
    areaid_sc,
    boundary,
};

const char* layer_name(Layer layer);

struct Shape {
    Layer layer;
    Rect rect;
};

// labelled layers
enum class LabelLayer { li1, met1, nwell, pwell };

enum class PortUse { signal, power, ground };

struct Label {
    LabelLayer layer;
    Rect rect;
    std::string text;
    int port_index = 0;       // 1-based, in the schematic's port order
    std::string direction;    // input, output, inout
    PortUse use = PortUse::signal;
};

struct Transistor {
    std::string name;
    std::string gate;  // the gate's net in the schematic
    bool pfet = false;
    Rect channel;
};

struct CellLayout {
    std::string name;
    std::string source;       // the .sym it was compiled from
    std::string site;
    long long width = 0;
    long long height = 0;
    int sites = 0;
    bool tap = false;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Transistor> transistors;

    std::vector<Rect> rects(Layer layer) const;
};

}  // namespace folsa
