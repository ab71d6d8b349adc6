#include "geom/geom.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace tarsize::geom {

const std::vector<Orient> &all_orients() {
    static const std::vector<Orient> orients = {Orient::R0, Orient::R90, Orient::R180, Orient::R270,
                                                Orient::MX, Orient::MXR90, Orient::MY, Orient::MYR90};
    return orients;
}

std::string orient_name(Orient orient) {
    switch (orient) {
    case Orient::R0: return "R0";
    case Orient::R90: return "R90";
    case Orient::R180: return "R180";
    case Orient::R270: return "R270";
    case Orient::MX: return "MX";
    case Orient::MXR90: return "MXR90";
    case Orient::MY: return "MY";
    case Orient::MYR90: return "MYR90";
    }
    throw std::logic_error("unknown orientation");
}

Orient orient_from_name(const std::string &name) {
    for (Orient orient : all_orients())
        if (orient_name(orient) == name) return orient;
    throw std::invalid_argument("unknown orientation '" + name + "'");
}

Point transform(Orient orient, Point p) {
    switch (orient) {
    case Orient::R0: return {p.x, p.y};
    case Orient::R90: return {-p.y, p.x};
    case Orient::R180: return {-p.x, -p.y};
    case Orient::R270: return {p.y, -p.x};
    case Orient::MX: return {p.x, -p.y};
    case Orient::MXR90: return {p.y, p.x};
    case Orient::MY: return {-p.x, p.y};
    case Orient::MYR90: return {-p.y, -p.x};
    }
    throw std::logic_error("unknown orientation");
}

Rect transform(Orient orient, const Rect &rect) {
    Point a = transform(orient, Point{rect.x0, rect.y0});
    Point b = transform(orient, Point{rect.x1, rect.y1});
    return {std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)};
}

Coord snap(Coord value, Coord grid) {
    if (grid <= 0) throw GridError("manufacturing grid must be positive");
    Coord low = value - (((value % grid) + grid) % grid);
    Coord remainder = value - low;
    return (2 * remainder >= grid) ? low + grid : low;
}

Coord to_nm(double microns) { return static_cast<Coord>(std::llround(microns * 1000.0)); }

double to_um(Coord nm) { return static_cast<double>(nm) / 1000.0; }

Cell::Cell(std::string name, Coord grid) : name_(std::move(name)), grid_(grid) {
    if (grid_ <= 0) throw GridError("cell " + name_ + ": manufacturing grid must be positive");
}

const Shape &Cell::add(const std::string &layer, Rect rect, const std::string &net) {
    rect = {snap(rect.x0, grid_), snap(rect.y0, grid_), snap(rect.x1, grid_), snap(rect.y1, grid_)};
    if (rect.empty())
        throw std::invalid_argument("cell " + name_ + ": empty rectangle on " + layer);
    shapes_.push_back({layer, rect, net});
    return shapes_.back();
}

void Cell::label(const std::string &layer, Point at, const std::string &text) {
    labels_.push_back({layer, {snap(at.x, grid_), snap(at.y, grid_)}, text});
}

void Cell::place(const Cell &child, Point origin, Orient orient) {
    instances_.push_back({&child, {snap(origin.x, grid_), snap(origin.y, grid_)}, orient});
}

std::vector<Shape> Cell::shapes_on(const std::string &layer) const {
    std::vector<Shape> found;
    for (const Shape &shape : shapes_)
        if (shape.layer == layer) found.push_back(shape);
    return found;
}

Rect Cell::bbox() const {
    Coord big = std::numeric_limits<Coord>::max();
    Rect box{big, big, -big, -big};
    auto grow = [&box](const Rect &r) {
        box.x0 = std::min(box.x0, r.x0);
        box.y0 = std::min(box.y0, r.y0);
        box.x1 = std::max(box.x1, r.x1);
        box.y1 = std::max(box.y1, r.y1);
    };
    for (const Shape &shape : shapes_) grow(shape.rect);
    for (const Instance &inst : instances_) {
        Rect child = inst.cell->bbox();
        if (child.empty()) continue;
        Rect moved = transform(inst.orient, child);
        grow({moved.x0 + inst.origin.x, moved.y0 + inst.origin.y, moved.x1 + inst.origin.x,
              moved.y1 + inst.origin.y});
    }
    if (box.x0 > box.x1) return {};
    return box;
}

}  // namespace tarsize::geom
