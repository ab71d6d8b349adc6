#include "cells/cells.hpp"
#include "cells/row.hpp"

namespace tarsize::cells {

using circuit::Direction;

CellViews build_hskeep(const tech::Kit &kit, const tech::Template &row, const std::filesystem::path &sizes) {
    const std::string name = "tsz_hskeep_1";
    circuit::Circuit c;
    c.name = name;
    c.ports = {{"D", Direction::Input}, {"Y", Direction::Output}, {"VDD", Direction::Power}, {"VSS", Direction::Ground}};
    c.output = "Y";
    c.function = "~D";

    // output inverter, feedback inverter, keeper
    circuit::Mos mpo = add_device(c, sizes, "MPO", true, "Y", "D", "VDD");
    circuit::Mos mno = add_device(c, sizes, "MNO", false, "Y", "D", "VSS");
    circuit::Mos mpf = add_device(c, sizes, "MPF", true, "fb", "D", "VDD");
    circuit::Mos mnf = add_device(c, sizes, "MNF", false, "fb", "D", "VSS");
    circuit::Mos mpk = add_device(c, sizes, "MPK", true, "D", "fb", "VDD");
    for (const circuit::Mos &m : c.devices)
        if (m.ng != 1) throw std::runtime_error(sizes.string() + ": " + m.name + " is drawn as one finger");
    if (mpo.l != mno.l || mpf.l != mnf.l)
        throw std::runtime_error(sizes.string() + ": an inverter's two devices share one gate and one length");

    // keeper | feedback inverter | break | output inverter
    RowBuilder b(kit, row, name);
    b.columns({{"", "D"}, {"VSS", "VDD"}, {"fb", "fb"}, {"Y", "Y"}, {"VSS", "VDD"}},
              {{"fb", 0, mpk.w, mpk.l}, {"D", mnf.w, mpf.w, mnf.l}, {}, {"D", mno.w, mpo.w, mno.l}});

    // keeper gate: contact just right of the gate, clear of the D strip and the next gate
    Coord space = b.rule("Gat_b");
    Coord pad = b.rule("Cnt_a") + 2 * b.rule("Cnt_d");
    Coord fb_x = b.gate_x(1) - mnf.l / 2 - space - pad / 2;
    b.gate_reach(0, Level::High);
    Rect fb = b.gate_contact(fb_x, Level::High, "fb");
    b.poly({b.gate_x(0) - mpk.l / 2, b.pad_box(fb_x, Level::High).y0, fb_x, b.pad_box(fb_x, Level::High).y1});
    Rect fb_strip = b.strip(2, false);
    b.metal(b.metal_box(fb.x0, fb_strip.x1, Level::High), "fb");

    // D: pad at the keeper drain, poly bar under the fb and Y strips to both inverter gates
    Coord d_x = b.column_x(0);
    b.gate_contact(d_x, Level::Low, "D");
    Rect bar = b.pad_box(d_x, Level::Low);
    b.poly({bar.x0, bar.y0, b.gate_x(3) + mno.l / 2, bar.y1});
    Rect d_strip = b.strip(0, true);
    b.metal({d_strip.x0, b.metal_box(d_x, d_x, Level::Low).y0, d_strip.x1, d_strip.y1}, "D");

    CellViews views{c, b.finish({"D", "Y", "VDD", "VSS"}), lef_pins(c), b.width()};
    return views;
}

}  // namespace tarsize::cells
