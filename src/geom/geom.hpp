#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace tarsize::geom {

// database units of 1 nm
using Coord = std::int64_t;

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point &other) const { return x == other.x && y == other.y; }
};

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool operator==(const Rect &other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// Named after LEF: MX mirrors about the x axis, MY about the y axis,
// and the R90 variants rotate after mirroring.
enum class Orient { R0, R90, R180, R270, MX, MXR90, MY, MYR90 };

const std::vector<Orient> &all_orients();
std::string orient_name(Orient orient);
Orient orient_from_name(const std::string &name);
Point transform(Orient orient, Point point);
Rect transform(Orient orient, const Rect &rect);

class GridError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// Snap to the nearest multiple of the grid; a remainder of exactly half rounds up.
Coord snap(Coord value, Coord grid);
Coord to_nm(double microns);
double to_um(Coord nm);

struct Shape {
    std::string layer;  // purpose-qualified kit name, e.g. "Metal1.drawing"
    Rect rect;
    std::string net;    // empty for shapes that carry no net
};

struct Label {
    std::string layer;
    Point at;
    std::string text;
};

class Cell;

struct Instance {
    const Cell *cell = nullptr;
    Point origin;
    Orient orient = Orient::R0;
};

class Cell {
  public:
    Cell(std::string name, Coord grid);

    const std::string &name() const { return name_; }
    Coord grid() const { return grid_; }

    // every edge is snapped to the manufacturing grid here
    const Shape &add(const std::string &layer, Rect rect, const std::string &net = "");
    void label(const std::string &layer, Point at, const std::string &text);
    void place(const Cell &child, Point origin, Orient orient);

    const std::vector<Shape> &shapes() const { return shapes_; }
    const std::vector<Label> &labels() const { return labels_; }
    const std::vector<Instance> &instances() const { return instances_; }

    std::vector<Shape> shapes_on(const std::string &layer) const;
    Rect bbox() const;

  private:
    std::string name_;
    Coord grid_;
    std::vector<Shape> shapes_;
    std::vector<Label> labels_;
    std::vector<Instance> instances_;
};

}  // namespace tarsize::geom
