// Rectilinear regions as sets of rectangles

#include "geometry/region.h"

#include <algorithm>
#include <functional>
#include <map>

namespace folsa {

namespace {

// classify grid cells of the union of edges by a predicate over two inputs
std::vector<Rect> combine(const std::vector<Rect>& a, const std::vector<Rect>& b,
                          const std::function<bool(bool, bool)>& keep) {
    std::vector<long long> xs, ys;
    for (const auto* list : {&a, &b})
        for (const auto& r : *list) {
            if (r.empty()) continue;
            xs.push_back(r.x0);
            xs.push_back(r.x1);
            ys.push_back(r.y0);
            ys.push_back(r.y1);
        }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    if (xs.size() < 2 || ys.size() < 2) return {};

    size_t nx = xs.size() - 1, ny = ys.size() - 1;
    std::vector<char> in_a(nx * ny, 0), in_b(nx * ny, 0);
    auto mark = [&](const std::vector<Rect>& list, std::vector<char>& grid) {
        for (const auto& r : list) {
            if (r.empty()) continue;
            size_t i0 = std::lower_bound(xs.begin(), xs.end(), r.x0) - xs.begin();
            size_t i1 = std::lower_bound(xs.begin(), xs.end(), r.x1) - xs.begin();
            size_t j0 = std::lower_bound(ys.begin(), ys.end(), r.y0) - ys.begin();
            size_t j1 = std::lower_bound(ys.begin(), ys.end(), r.y1) - ys.begin();
            for (size_t j = j0; j < j1; ++j)
                for (size_t i = i0; i < i1; ++i) grid[j * nx + i] = 1;
        }
    };
    mark(a, in_a);
    mark(b, in_b);

    // strips along each grid row, then merge equal strips of adjacent rows
    std::vector<Rect> done;
    std::map<std::pair<long long, long long>, Rect> open;
    for (size_t j = 0; j < ny; ++j) {
        std::map<std::pair<long long, long long>, Rect> next;
        size_t i = 0;
        while (i < nx) {
            if (!keep(in_a[j * nx + i], in_b[j * nx + i])) {
                ++i;
                continue;
            }
            size_t start = i;
            while (i < nx && keep(in_a[j * nx + i], in_b[j * nx + i])) ++i;
            std::pair<long long, long long> span{xs[start], xs[i]};
            auto found = open.find(span);
            if (found != open.end()) {
                Rect grown = found->second;
                grown.y1 = ys[j + 1];
                next[span] = grown;
                open.erase(found);
            } else {
                next[span] = Rect{xs[start], ys[j], xs[i], ys[j + 1]};
            }
        }
        for (const auto& [span, rect] : open) done.push_back(rect);
        open = std::move(next);
    }
    for (const auto& [span, rect] : open) done.push_back(rect);
    std::sort(done.begin(), done.end());
    return done;
}

}  // namespace

Region::Region(const std::vector<Rect>& rects) {
    for (const auto& r : rects) add(r);
}

void Region::add(const Rect& rect) {
    if (!rect.empty()) rects_.push_back(rect);
}

bool Region::empty() const { return rects_.empty(); }

Region Region::united(const Region& other) const {
    return Region(combine(rects_, other.rects_, [](bool a, bool b) { return a || b; }));
}

Region Region::minus(const Region& other) const {
    return Region(combine(rects_, other.rects_, [](bool a, bool b) { return a && !b; }));
}

Region Region::intersected(const Region& other) const {
    return Region(combine(rects_, other.rects_, [](bool a, bool b) { return a && b; }));
}

Region Region::grown(long long by) const {
    std::vector<Rect> bigger;
    for (const auto& r : rects_) bigger.push_back(r.grown(by, by));
    return Region(combine(bigger, {}, [](bool a, bool) { return a; }));
}

Region Region::shrunk(long long by) const {
    // shrink is the complement of growing the complement, inside a frame
    if (rects_.empty()) return {};
    Rect frame = rects_.front();
    for (const auto& r : rects_)
        frame = {std::min(frame.x0, r.x0), std::min(frame.y0, r.y0), std::max(frame.x1, r.x1), std::max(frame.y1, r.y1)};
    frame = frame.grown(2 * by + 1, 2 * by + 1);
    Region outside = Region({frame}).minus(*this);
    return Region({frame}).minus(outside.grown(by));
}

std::vector<Rect> Region::rects() const { return combine(rects_, {}, [](bool a, bool) { return a; }); }

long long Region::area() const {
    long long total = 0;
    for (const auto& r : rects()) total += r.width() * r.height();
    return total;
}

bool Region::contains(const Rect& rect) const { return Region({rect}).minus(*this).empty(); }

std::vector<std::vector<Rect>> Region::components() const {
    auto parts = rects();
    std::vector<int> group(parts.size());
    for (size_t i = 0; i < parts.size(); ++i) group[i] = static_cast<int>(i);
    std::function<int(int)> root = [&](int i) { return group[i] == i ? i : group[i] = root(group[i]); };
    for (size_t i = 0; i < parts.size(); ++i)
        for (size_t j = i + 1; j < parts.size(); ++j) {
            // abutting along an edge of some length joins; a corner does not
            const Rect& a = parts[i];
            const Rect& b = parts[j];
            bool x_shared = std::min(a.x1, b.x1) > std::max(a.x0, b.x0);
            bool y_shared = std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
            if ((x_shared && a.touches(b)) || (y_shared && a.touches(b))) group[root(i)] = root(j);
        }
    std::map<int, std::vector<Rect>> by_root;
    for (size_t i = 0; i < parts.size(); ++i) by_root[root(i)].push_back(parts[i]);
    std::vector<std::vector<Rect>> result;
    for (auto& [id, list] : by_root) result.push_back(list);
    return result;
}

}  // namespace folsa
