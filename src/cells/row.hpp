#pragma once

#include <algorithm>
#include <string>
#include <vector>

#include "circuit/circuit.hpp"
#include "geom/geom.hpp"
#include "tech/tech.hpp"

namespace tarsize::cells {

using geom::Coord;
using geom::Rect;

enum class Place { Middle, Bottom, Top };

// One diffusion column: the nets of its NMOS and PMOS diffusion ("" where there is none).
// An open column is the uncontacted node between two series gates, drawn at poly spacing.
struct Column {
    std::string n, p;
    bool open = false;
    Place n_at = Place::Middle;  // where the NMOS contacts sit in a wider diffusion
};

// The gate slot to the right of a column. A width of zero leaves that side without a gate,
// which breaks the diffusion there. lp, when set, is the PMOS length of a shared gate.
struct Slot {
    std::string net;
    Coord wn = 0, wp = 0;
    Coord l = 0;
    Coord lp = 0;

    Coord length() const { return std::max(l, lp); }
    Coord pmos_length() const { return lp > 0 ? lp : l; }
};

enum class Level { Low, High };

// A cell drawn as one row of diffusion columns on the contacted poly pitch, NMOS in the
// lower half and PMOS in the upper half, with the kit's rails, ties and wells around them.
class RowBuilder {
  public:
    RowBuilder(const tech::Kit &kit, const tech::Template &row, const std::string &name);

    void columns(std::vector<Column> cols, std::vector<Slot> slots);

    Coord column_x(std::size_t index) const { return xs_.at(index); }
    Coord gate_x(std::size_t slot) const;
    std::size_t column_count() const { return cols_.size(); }

    // Band between the NMOS and PMOS diffusion: two levels for gate contacts and local metal.
    Rect contact_box(Coord x, Level level) const;
    Rect pad_box(Coord x, Level level) const;
    Rect metal_box(Coord x0, Coord x1, Level level) const;

    void poly(Rect r) { cell_.add("GatPoly.drawing", r); }
    void metal(Rect r, const std::string &net) { cell_.add("Metal1.drawing", r, net); }
    void shape(const std::string &layer, Rect r, const std::string &net = "") { cell_.add(layer, r, net); }

    // Contact on a poly pad centred at x, with its Metal1 cover; returns the contact.
    Rect gate_contact(Coord x, Level level, const std::string &net);
    // The same at any height, for poly routed outside the band
    Rect poly_contact(Coord x, Coord y, const std::string &net);
    // Poly from a gate of `slot` down (or up) into the band, for a gate drawn on one side only.
    void gate_reach(std::size_t slot, Level level);

    // Metal strip of a drain column, as drawn by columns()
    Rect strip(std::size_t column, bool pmos) const;

    const Coord &ntop() const { return ntop_; }
    const Coord &pbot() const { return pbot_; }
    Coord rule(const std::string &key) const { return kit_.rules.nm(key); }

    // Rails, ties, wells, implants, boundary and pins; call last.
    geom::Cell finish(const std::vector<std::string> &pin_nets);

    Coord width() const { return width_; }

  private:
    Coord diffusion_edge() const;
    Coord half_column(std::size_t index) const;
    bool beside_narrow(std::size_t index) const;
    void contacts(std::size_t index, bool pmos, const std::string &net);

    const tech::Kit &kit_;
    const tech::Template &row_;
    geom::Cell cell_;
    std::vector<Column> cols_;
    std::vector<Slot> slots_;
    std::vector<Rect> nstrip_, pstrip_;
    std::vector<Coord> xs_;
    Coord ntop_ = 0, pbot_ = 0, width_ = 0;
    Coord cont_ = 0, cont_space_ = 0, cont_enclosure_ = 0, endcap_ = 0;
};

}  // namespace tarsize::cells
