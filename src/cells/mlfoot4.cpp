#include "cells/cells.hpp"
#include "cells/row.hpp"

#include <algorithm>

namespace tarsize::cells {

using circuit::Direction;

namespace {

constexpr int bits = 4;

struct Chain {
    std::size_t left_foot, pn, right_foot;   // columns
    std::size_t bn, a, an, b;                // slots
};

struct Complements {
    std::size_t an_column = 0, bn_column = 0;  // outputs
    std::size_t a_slot = 0, b_slot = 0;
};

Coord grid_up(Coord value, Coord grid) { return ((value + grid - 1) / grid) * grid; }

}  // namespace

CellViews build_mlfoot4(const tech::Kit &kit, const tech::Template &row, const std::filesystem::path &sizes) {
    const std::string name = "tsz_mlfoot4_1";
    auto bit = [](const char *stem, int i) { return std::string(stem) + std::to_string(i); };

    circuit::Circuit c;
    c.name = name;
    for (const char *side : {"A", "B"})
        for (int i = 0; i < bits; ++i) c.ports.push_back({bit(side, i), Direction::Input});
    c.ports.push_back({"CLK", Direction::Input});
    c.ports.push_back({"MISS", Direction::Output});
    c.ports.push_back({"VDD", Direction::Power});
    c.ports.push_back({"VSS", Direction::Ground});
    c.output = "MISS";
    c.function = "CLK & ((A0 ^ B0) | (A1 ^ B1) | (A2 ^ B2) | (A3 ^ B3))";

    // precharge, foot, pull-down branches and complements
    circuit::Mos mpc = add_device(c, sizes, "MPC", true, "PN", "CLK", "VDD");
    circuit::Mos foot = add_device(c, sizes, "MNFOOT", false, "foot", "CLK", "VSS");
    circuit::Mos mna, mnbn, mnan, mnb, mpi, mni;
    for (int i = 0; i < bits; ++i) {
        std::string a = bit("A", i), b = bit("B", i), an = bit("an", i), bn = bit("bn", i);
        mna = add_device(c, sizes, "MNA", false, "PN", a, bit("ma", i), bit("MNA", i));
        mnbn = add_device(c, sizes, "MNBN", false, bit("ma", i), bn, "foot", bit("MNBN", i));
        mnan = add_device(c, sizes, "MNAN", false, "PN", an, bit("mb", i), bit("MNAN", i));
        mnb = add_device(c, sizes, "MNB", false, bit("mb", i), b, "foot", bit("MNB", i));
        mpi = add_device(c, sizes, "MPI", true, an, a, "VDD", bit("MPIA", i));
        mni = add_device(c, sizes, "MNI", false, an, a, "VSS", bit("MNIA", i));
        add_device(c, sizes, "MPI", true, bn, b, "VDD", bit("MPIB", i));
        add_device(c, sizes, "MNI", false, bn, b, "VSS", bit("MNIB", i));
    }

    // output and feedback inverters, keeper
    circuit::Mos mpo = add_device(c, sizes, "MPO", true, "MISS", "PN", "VDD");
    circuit::Mos mno = add_device(c, sizes, "MNO", false, "MISS", "PN", "VSS");
    circuit::Mos mpf = add_device(c, sizes, "MPF", true, "fb", "PN", "VDD");
    circuit::Mos mnf = add_device(c, sizes, "MNF", false, "fb", "PN", "VSS");
    circuit::Mos &keeper_device = add_device(c, sizes, "MPK", true, "PN", "fb", "VDD");
    circuit::Mos mpk = keeper_device;

    auto refuse = [&](const std::string &why) { throw std::runtime_error(sizes.string() + ": " + why); };
    for (const circuit::Mos *m : {&mna, &mnbn, &mnan, &mnb, &mpi, &mni, &mno, &mpf, &mnf, &mpk})
        if (m->ng != 1) refuse(m->name + " is drawn as one finger");
    if (mpc.ng > foot.ng) refuse("the precharge fingers sit on the foot's gates, so MPC needs no more fingers than MNFOOT");
    if (mpc.l != foot.l) refuse("MPC and MNFOOT share their gates, so their lengths must match");
    if (mpo.ng > 3) refuse("the output stage is drawn with at most three PMOS fingers");
    if (mpf.l != mnf.l) refuse("the feedback inverter's two devices share one gate and one length");

    // columns and gate slots, left to right
    std::vector<Column> cols;
    std::vector<Slot> slots;
    auto column = [&](Column col) {
        cols.push_back(std::move(col));
        return cols.size() - 1;
    };
    auto gate = [&](Slot s) {
        slots.push_back(std::move(s));
        return slots.size() - 1;
    };
    Coord inverter_lp = mpi.l != mni.l ? mpi.l : 0;
    auto complement = [&](const std::string &input) {
        return Slot{input, mni.w, mpi.w, mni.l, inverter_lp};
    };

    std::vector<Chain> chains(bits);
    std::vector<Complements> complements(bits);

    column({"VSS", "VDD"});
    complements[0].b_slot = gate(complement("B0"));
    complements[0].bn_column = column({"bn0", "bn0"});
    gate({});
    for (int i = 0; i < bits; ++i) {
        Chain &ch = chains[i];
        ch.left_foot = column({"foot", "", false, Place::Bottom});
        ch.bn = gate({bit("bn", i), mnbn.w, 0, mnbn.l});
        column({bit("ma", i), "", true});
        ch.a = gate({bit("A", i), mna.w, 0, mna.l});
        ch.pn = column({"PN", "", false, Place::Top});
        ch.an = gate({bit("an", i), mnan.w, 0, mnan.l});
        column({bit("mb", i), "", true});
        ch.b = gate({bit("B", i), mnb.w, 0, mnb.l});
        ch.right_foot = column({"foot", "", false, Place::Bottom});

        // complements of this bit's A and the next bit's B share a source column
        gate({});
        complements[i].an_column = column({bit("an", i), bit("an", i)});
        complements[i].a_slot = gate(complement(bit("A", i)));
        column({"VSS", "VDD"});
        if (i + 1 < bits) {
            complements[i + 1].b_slot = gate(complement(bit("B", i + 1)));
            complements[i + 1].bn_column = column({bit("bn", i + 1), bit("bn", i + 1)});
            gate({});
        }
    }

    // foot fingers, the precharge PMOS on the last of them, ending on the keeper's drain
    int foot_fingers = foot.ng, precharge_fingers = mpc.ng;
    bool share = foot_fingers % 2 == 1;
    if (!share) {
        gate({});
        column({"foot", "", false, Place::Bottom});
    }
    std::vector<std::size_t> clk_slots, foot_columns;
    if (!share) foot_columns.push_back(cols.size() - 1);
    for (int j = 0; j < foot_fingers; ++j) {
        bool precharge = j >= foot_fingers - precharge_fingers;
        clk_slots.push_back(gate({"CLK", foot.finger_width(), precharge ? mpc.finger_width() : 0, foot.l}));
        bool foot_side = (j % 2 == 0) == share;
        std::string pmos = j + 1 >= foot_fingers - precharge_fingers ? (foot_side ? "PN" : "VDD") : "";
        std::size_t k = column({foot_side ? "foot" : "VSS", pmos, false, Place::Bottom});
        if (foot_side) foot_columns.push_back(k);
    }
    // with a precharge finger on every foot gate, the first column needs its PMOS net too
    if (precharge_fingers == foot_fingers) cols[clk_slots.front()].p = share ? "VDD" : "PN";
    std::size_t keeper_drain = cols.size() - 1;

    std::size_t keeper = gate({"fb", 0, mpk.w, mpk.l});
    column({"VSS", "VDD"});
    std::size_t feedback = gate({"PN", mnf.w, mpf.w, mnf.l});
    std::size_t fb_column = column({"fb", "fb"});
    gate({});
    std::size_t miss_column = column({"MISS", "MISS"});
    Coord output_lp = mpo.l != mno.l ? mpo.l : 0;
    std::vector<std::size_t> output_slots, miss_columns{miss_column};
    Coord output_l = mpo.l;
    for (int j = 0; j < mpo.ng; ++j) {
        if (j == 0) output_slots.push_back(gate({"PN", mno.w, mpo.finger_width(), mno.l, output_lp}));
        else output_slots.push_back(gate({"PN", 0, mpo.finger_width(), output_l}));
        bool source = j % 2 == 0;
        std::size_t k = column({j == 0 ? "VSS" : "", source ? "VDD" : "MISS"});
        if (!source) miss_columns.push_back(k);
    }

    if (foot_fingers < 2) refuse("the foot is drawn with at least two fingers, to give the CLK pin its length");

    RowBuilder b(kit, row, name);
    b.columns(cols, slots);

    Coord contact = b.rule("Cnt_a"), pad = contact + 2 * b.rule("Cnt_d");
    Coord endcap = b.rule("M1_c1"), metal_space = b.rule("M1_b"), poly_space = b.rule("Gat_b");
    Coord via = b.rule("V1_a"), via_end = b.rule("V1_c1");
    Coord m2_space = b.rule("Mn_b"), m2_side = b.rule("Mn_c"), m2_half = b.rule("Mn_a") / 2;
    Coord grid = kit.lef.grid;
    // Via landings are 0.26 um wide rather than the 0.21 um a Via1 needs, so that the short
    // room between the VSS rail and a foot contact still meets the Metal1 area rule.
    Coord landing_half = grid_up(via / 2 + b.rule("V1_c") + 25, grid);
    // Shortest Metal1 of a given width that meets the area rule. The rule reads in nm like a
    // length, so 0.09 um2 is 90 * 1000 nm2.
    auto area_length = [&](Coord width) { return grid_up((b.rule("M1_d") * 1000 + width - 1) / width, grid); };
    Coord landing_height = area_length(2 * landing_half);
    Coord low_metal_floor = row.vss_rail_y1 + metal_space;
    Rect low = b.pad_box(0, Level::Low), high = b.pad_box(0, Level::High);
    Rect high_metal = b.metal_box(0, 0, Level::High);

    // A series gate's pad leans toward its contacted side, clear of the poly across the open node.
    auto lean = [&](Coord l) { return grid_up(pad / 2 - l / 2, grid); };

    // Metal2 buses: foot over the NMOS diffusion, PN at the low band level. They are kept well
    // apart, because at minimum spacing the buses alone couple about 4 fF between PN and foot.
    Coord foot_via_y0 = low_metal_floor + via_end;
    Rect foot_vias{0, foot_via_y0, 0, foot_via_y0 + via};
    Rect low_cut = b.contact_box(0, Level::Low);
    Rect pn_vias{0, (low_cut.y0 + low_cut.y1 - via) / 2, 0, (low_cut.y0 + low_cut.y1 + via) / 2};
    if (pn_vias.y0 - m2_side - m2_space < foot_vias.y1 + m2_side) refuse("the Metal2 buses do not fit apart");

    auto via1 = [&](Coord x, const Rect &at) { b.shape("Via1.drawing", {x - via / 2, at.y0, x + via / 2, at.y1}); };
    auto m2_bus = [&](Coord x0, Coord x1, const Rect &at, const std::string &net) {
        b.shape("Metal2.drawing", {x0 - via / 2 - via_end, at.y0 - m2_side, x1 + via / 2 + via_end, at.y1 + m2_side}, net);
    };
    auto m2_jog = [&](Coord x, const Rect &from, const Rect &to, const std::string &net) {
        b.shape("Metal2.drawing", {x - m2_half, from.y0 - m2_side, x + m2_half, to.y1 + via_end}, net);
    };
    auto landing = [&](std::size_t col, const Rect &at, const std::string &net) {
        Rect strip = b.strip(col, false);
        Coord x = b.column_x(col);
        Coord y0 = std::min(strip.y0, at.y0 - via_end), y1 = std::max(strip.y1, at.y1 + via_end);
        if (y1 - y0 < landing_height) y0 = std::max(low_metal_floor, y1 - landing_height);
        b.metal({x - landing_half, y0, x + landing_half, y1}, net);
        via1(x, at);
    };

    // foot bus
    std::vector<std::size_t> feet = foot_columns;
    for (const Chain &ch : chains) {
        feet.push_back(ch.left_foot);
        feet.push_back(ch.right_foot);
    }
    Coord foot_x0 = b.column_x(feet.front()), foot_x1 = foot_x0;
    for (std::size_t col : feet) {
        landing(col, foot_vias, "foot");
        foot_x0 = std::min(foot_x0, b.column_x(col));
        foot_x1 = std::max(foot_x1, b.column_x(col));
    }
    m2_bus(foot_x0, foot_x1, foot_vias, "foot");

    // chains: bn from the left at the low level, A and an at the high level, B to its track
    Coord inverter_top = b.pbot() + mpi.w;
    Coord track_width = b.rule("Gat_a") + 6 * grid;
    Coord track_y0 = grid_up(std::max(inverter_top + b.rule("Gat_d"), high.y1 + poly_space + (pad - track_width) / 2), grid);
    Rect track{0, track_y0, 0, track_y0 + track_width};
    Coord inverter_strip_top = b.strip(complements[0].bn_column, true).y1;
    Coord a_contact_y0 = grid_up(std::max({inverter_top + b.rule("Cnt_e"), inverter_strip_top + metal_space + endcap,
                                           high_metal.y1 + metal_space + endcap}),
                                 grid);
    Coord a_metal_y0 = a_contact_y0 - endcap, a_metal_y1 = a_contact_y0 + contact + endcap;
    if (a_metal_y1 + metal_space > row.vdd_rail_y0) refuse("the complement PMOS leaves no room for the A routes");

    Coord pn_x0 = 0;
    for (int i = 0; i < bits; ++i) {
        const Chain &ch = chains[i];
        const Complements &cm = complements[i];
        std::string a = bit("A", i), bsig = bit("B", i), an = bit("an", i), bn = bit("bn", i);

        landing(ch.pn, pn_vias, "PN");
        if (i == 0) pn_x0 = b.column_x(ch.pn);

        b.gate_reach(ch.bn, Level::Low);
        Rect bn_cut = b.gate_contact(b.gate_x(ch.bn) - lean(mnbn.l), Level::Low, bn);
        b.metal(b.metal_box(b.strip(cm.bn_column, false).x0, bn_cut.x1, Level::Low), bn);

        b.gate_reach(ch.an, Level::High);
        Rect an_cut = b.gate_contact(b.gate_x(ch.an) - lean(mnan.l), Level::High, an);
        b.metal(b.metal_box(an_cut.x0, b.strip(cm.an_column, false).x1, Level::High), an);

        // A: chain gate up to a high pad, metal up and over to the complement's gate
        b.gate_reach(ch.a, Level::High);
        Rect a_cut = b.gate_contact(b.gate_x(ch.a) - lean(mna.l), Level::High, a);
        Coord inverter_x = b.gate_x(cm.a_slot);
        Coord source_x = b.column_x(cm.a_slot + 1);
        Coord inverter_cut_x = source_x - contact - metal_space;
        inverter_cut_x = std::min(inverter_cut_x, inverter_x);
        b.poly({inverter_x - mpi.l / 2, inverter_top, inverter_x + mpi.l / 2, a_contact_y0 + contact});
        Rect inverter_cut = b.poly_contact(inverter_cut_x, a_contact_y0 + contact / 2, a);
        b.metal({a_cut.x0, high_metal.y0, a_cut.x1, a_metal_y1}, a);
        b.metal({a_cut.x0, a_metal_y0, inverter_cut.x1, a_metal_y1}, a);

        // B: complement's gate up to a poly track over the chain, pin bar on the track
        Coord b_inverter_x = b.gate_x(cm.b_slot);
        Coord b_chain_x = b.gate_x(ch.b);
        b.poly({b_inverter_x - mpi.l / 2, inverter_top, b_inverter_x + mpi.l / 2, track.y1});
        b.poly({b_chain_x - mnb.l / 2, b.ntop(), b_chain_x + mnb.l / 2, track.y1});
        b.poly({b_inverter_x - mpi.l / 2, track.y0, b_chain_x + mnb.l / 2, track.y1});
        Rect pin_cut = b.poly_contact(b.column_x(ch.left_foot), (track.y0 + track.y1) / 2, bsig);
        Coord bar = b.rule("V1_a") / 2 + b.rule("V1_c") + grid;
        Coord pin_x = (pin_cut.x0 + pin_cut.x1) / 2;
        b.metal({pin_x - bar, pin_cut.y0 - endcap, pin_x + bar, row.vdd_rail_y0 - metal_space}, bsig);
    }

    // CLK: a poly bar ties the foot gates at the low level, and the pin sits above the first
    // precharge finger, because the Metal2 PN bus leaves no room for a via at the low level.
    for (std::size_t s : clk_slots)
        if (slots[s].wp == 0) b.gate_reach(s, Level::Low);
    Coord clk_first = b.gate_x(clk_slots.front()), clk_last = b.gate_x(clk_slots.back());
    b.poly({clk_first - foot.l / 2, low.y0, clk_last + foot.l / 2, low.y1});
    std::size_t pin_slot = clk_slots[foot_fingers - precharge_fingers];
    Coord pin_gate = b.gate_x(pin_slot);
    std::size_t pin_drain = cols[pin_slot].p == "PN" ? pin_slot : pin_slot + 1;
    Coord clk_x = b.column_x(pin_drain) < pin_gate ? pin_gate - lean(foot.l) : pin_gate + lean(foot.l);
    Coord precharge_top = b.pbot() + mpc.finger_width();
    Coord pin_y0 = grid_up(std::max(precharge_top + b.rule("Cnt_e"), b.strip(pin_drain, true).y1 + metal_space + endcap),
                           grid);
    if (pin_y0 + contact + endcap + metal_space > row.vdd_rail_y0 - metal_space)
        refuse("the precharge PMOS leaves no room for the CLK pin above it");
    b.poly({pin_gate - foot.l / 2, precharge_top, pin_gate + foot.l / 2, pin_y0 + contact});
    Rect clk_cut = b.poly_contact(clk_x, pin_y0 + contact / 2, "CLK");
    Coord widen = b.rule("V1_a") + 2 * b.rule("V1_c") + grid - contact;
    Rect clk_bar{clk_cut.x0, clk_cut.y0 - endcap, clk_cut.x1, row.vdd_rail_y0 - metal_space};
    // the bar grows away from the source strip, over the drain column
    if (clk_x < pin_gate) clk_bar.x0 -= widen;
    else clk_bar.x1 += widen;
    b.metal(clk_bar, "CLK");

    // a PMOS drain strip carried down to the high band level
    auto drop_to_high = [&](std::size_t col, const std::string &net) {
        Rect strip = b.strip(col, true);
        Rect down{strip.x0, high_metal.y0, strip.x1, strip.y1};
        b.metal(down, net);
        return down;
    };

    // PN at the high level over the precharge drains, tied to the bus by a jog
    Coord keeper_x = b.column_x(keeper_drain);
    Coord jog_x = b.gate_x(clk_slots.back());
    Coord route_x0 = jog_x - via / 2 - via_end;
    for (std::size_t col = 0; col <= keeper_drain; ++col) {
        if (cols[col].p != "PN") continue;
        route_x0 = std::min(route_x0, drop_to_high(col, "PN").x0);
    }
    b.metal({route_x0, high_metal.y0, keeper_x + contact / 2, high_metal.y1}, "PN");
    Rect high_via{0, (high_metal.y0 + high_metal.y1) / 2 - via / 2, 0, (high_metal.y0 + high_metal.y1) / 2 + via / 2};
    via1(jog_x, high_via);
    m2_jog(jog_x, pn_vias, high_via, "PN");

    // keeper gate: pad between the keeper and the feedback gate, metal to the fb strip
    Coord fb_x = b.gate_x(feedback) - mnf.l / 2 - poly_space - pad / 2;
    b.gate_reach(keeper, Level::High);
    Rect fb_cut = b.gate_contact(fb_x, Level::High, "fb");
    Rect fb_pad = b.pad_box(fb_x, Level::High);
    b.poly({b.gate_x(keeper) - mpk.l / 2, fb_pad.y0, fb_x, fb_pad.y1});
    b.metal(b.metal_box(fb_cut.x0, b.strip(fb_column, false).x1, Level::High), "fb");

    // PN gates of both inverters: low bar from a pad over the keeper's source column, fed from the bus
    Coord source_x = b.column_x(keeper + 1);
    Rect pn_cut = b.gate_contact(source_x, Level::Low, "PN");
    Coord last_output = b.gate_x(output_slots.back());
    for (std::size_t s : output_slots)
        if (slots[s].wn == 0) b.gate_reach(s, Level::Low);
    b.poly({source_x - pad / 2, low.y0, last_output + output_l / 2, low.y1});
    Coord pn_height = pn_cut.y1 - pn_cut.y0 + 2 * endcap;
    Coord pn_half = std::max(via / 2 + via_end, grid_up(area_length(pn_height) / 2, grid));
    b.metal({source_x - pn_half, pn_cut.y0 - endcap, source_x + pn_half, pn_cut.y1 + endcap}, "PN");
    via1(source_x, pn_vias);
    m2_bus(pn_x0, source_x, pn_vias, "PN");

    // MISS: join the output drains at the high level
    if (miss_columns.size() > 1) {
        for (std::size_t col : miss_columns) drop_to_high(col, "MISS");
        b.metal({b.strip(miss_columns.front(), true).x0, high_metal.y0, b.strip(miss_columns.back(), true).x1,
                 high_metal.y1},
                "MISS");
    }

    geom::Cell layout = b.finish({"A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "CLK", "MISS", "VDD", "VSS"});
    return {c, layout, lef_pins(c), b.width()};
}

}  // namespace tarsize::cells
