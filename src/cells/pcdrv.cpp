#include "cells/cells.hpp"
#include "cells/row.hpp"

namespace tarsize::cells {

using circuit::Direction;

CellViews build_pcdrv(const tech::Kit &kit, const tech::Template &row, const std::filesystem::path &sizes) {
    const std::string name = "tsz_pcdrv_4";
    circuit::Circuit c;
    c.name = name;
    c.ports = {{"CK", Direction::Input}, {"X", Direction::Output}, {"VDD", Direction::Power}, {"VSS", Direction::Ground}};
    c.output = "X";
    c.function = "CK";

    circuit::Mos mn1 = add_device(c, sizes, "MN1", false, "ckb", "CK", "VSS");
    circuit::Mos mp1 = add_device(c, sizes, "MP1", true, "ckb", "CK", "VDD");
    circuit::Mos mn2 = add_device(c, sizes, "MN2", false, "X", "ckb", "VSS");
    circuit::Mos mp2 = add_device(c, sizes, "MP2", true, "X", "ckb", "VDD");
    if (mn1.ng != mp1.ng || mn2.ng != mp2.ng || mn1.l != mp1.l || mn2.l != mp2.l)
        throw std::runtime_error(sizes.string() + ": the devices of a stage share their gates, so ng and l must match");
    if (mn1.ng % 2)
        throw std::runtime_error(sizes.string() + ": the first stage is drawn with an even number of fingers");

    // stage 1 between source columns, then stage 2 sharing the last one
    std::vector<Column> cols;
    std::vector<Slot> slots;
    for (int k = 0; k < mn1.ng; ++k) {
        cols.push_back(k % 2 ? Column{"ckb", "ckb"} : Column{"VSS", "VDD"});
        slots.push_back({"CK", mn1.finger_width(), mp1.finger_width(), mn1.l});
    }
    for (int k = 0; k < mn2.ng; ++k) {
        cols.push_back(k % 2 ? Column{"X", "X"} : Column{"VSS", "VDD"});
        slots.push_back({"ckb", mn2.finger_width(), mp2.finger_width(), mn2.l});
    }
    cols.push_back(mn2.ng % 2 ? Column{"X", "X"} : Column{"VSS", "VDD"});
    std::size_t boundary = static_cast<std::size_t>(mn1.ng);
    std::size_t last = cols.size() - 1;

    RowBuilder b(kit, row, name);
    b.columns(cols, slots);

    // CK: pad at the first source column, bar over every first-stage gate
    Coord ck_x = b.column_x(0);
    b.gate_contact(ck_x, Level::Low, "CK");
    Rect ck_bar = b.pad_box(ck_x, Level::Low);
    b.poly({ck_bar.x0, ck_bar.y0, b.gate_x(boundary - 1) + mn1.l / 2, ck_bar.y1});
    Coord metal_edge = b.rule("M1_b") / 2;
    b.metal(b.metal_box(metal_edge, b.strip(1, false).x0 - b.rule("M1_b"), Level::Low), "CK");

    // ckb: contact past the last CK gate, bar over every second-stage gate, metal back to the drains
    Coord pad = b.rule("Cnt_a") + 2 * b.rule("Cnt_d");
    Coord ckb_x = b.gate_x(boundary - 1) + mn1.l / 2 + b.rule("Gat_b") + pad / 2;
    Rect ckb = b.gate_contact(ckb_x, Level::High, "ckb");
    Rect ckb_bar = b.pad_box(ckb_x, Level::High);
    b.poly({ckb_bar.x0, ckb_bar.y0, b.gate_x(last - 1) + mn2.l / 2, ckb_bar.y1});
    b.metal(b.metal_box(b.strip(1, false).x0, ckb.x1, Level::High), "ckb");

    // X: join the output drains
    std::size_t first_x = boundary + 1;
    std::size_t last_x = (mn2.ng % 2) ? last : last - 1;
    if (last_x > first_x)
        b.metal(b.metal_box(b.strip(first_x, false).x0, b.strip(last_x, false).x1, Level::Low), "X");

    CellViews views{c, b.finish({"CK", "X", "VDD", "VSS"}), lef_pins(c), b.width()};
    return views;
}

}  // namespace tarsize::cells
