// Rectilinear regions as sets of rectangles
#pragma once

#include <vector>

#include "geometry/shapes.h"

namespace folsa {

// A region is kept as rectangles on the grid of its own edges. Cells are
// small, so booleans recompute that grid each time.
class Region {
public:
    Region() = default;
    explicit Region(const std::vector<Rect>& rects);

    void add(const Rect& rect);
    bool empty() const;

    Region united(const Region& other) const;
    Region minus(const Region& other) const;
    Region intersected(const Region& other) const;
    Region grown(long long by) const;
    Region shrunk(long long by) const;

    // maximal horizontal strips, merged upward where they line up
    std::vector<Rect> rects() const;
    long long area() const;
    bool contains(const Rect& rect) const;

    // groups of rectangles that overlap or abut
    std::vector<std::vector<Rect>> components() const;

private:
    std::vector<Rect> rects_;
};

}  // namespace folsa
