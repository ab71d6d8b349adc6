#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "charlib/characterise.hpp"
#include "charlib/liberty.hpp"
#include "sim/corner.hpp"
#include "sim/netlist.hpp"
#include "sim/ngspice.hpp"
#include "sim/standing.hpp"

namespace fs = std::filesystem;
using namespace tarsize;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const fs::path source = TARSIZE_SOURCE_DIR;
const fs::path cases = source / "tests" / "cases";

// the sweep tests skip the step study, which alone takes most of a minute on the match line
constexpr double sweep_step = 20e-12;

fs::path pdk_root() {
    const char *value = std::getenv("PDK_ROOT");
    REQUIRE(value);
    return value;
}

fs::path run_folder(const std::string &name) {
    fs::path folder = fs::path(TARSIZE_BINARY_DIR) / "charlib_runs" / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

sim::Corner typical() {
    return sim::find_corner(sim::read_corners(source / "signoff" / "tarsize.limits.toml"), "tt");
}

std::vector<circuit::Port> ports(const std::vector<std::pair<std::string, circuit::Direction>> &list) {
    std::vector<circuit::Port> out;
    for (const auto &[name, direction] : list) out.push_back({name, direction});
    return out;
}

// The stand-in schematics use M lines; the kit's MOSFETs are subcircuits in ngspice.
fs::path as_spice(const fs::path &cdl, const fs::path &folder) {
    std::ifstream in(cdl);
    REQUIRE(in);
    fs::path out_path = folder / (cdl.stem().string() + ".spice");
    std::ofstream out(out_path);
    for (std::string line; std::getline(in, line);) out << (!line.empty() && line[0] == 'M' ? "X" + line : line) << "\n";
    return out_path;
}

charlib::CellSpec footed_spec(const fs::path &netlist) {
    using circuit::Direction;
    std::vector<std::pair<std::string, Direction>> list;
    for (const char *side : {"A", "B"})
        for (int i = 0; i < 4; ++i) list.push_back({side + std::to_string(i), Direction::Input});
    list.insert(list.end(), {{"CLK", Direction::Input}, {"MISS", Direction::Output}, {"VDD", Direction::Power},
                             {"VSS", Direction::Ground}});
    return {"tsz_mlfoot4_1", ports(list), "MISS", "CLK & ((A0 ^ B0) | (A1 ^ B1) | (A2 ^ B2) | (A3 ^ B3))", 81.6, netlist,
            sim::read_low_phase(source / "cells" / "sizes" / "tsz_mlfoot4_1.precharge.toml")};
}

}  // namespace

TEST_CASE("the slowest state is the largest delay, in either order") {
    CHECK(charlib::slowest({210e-12, 250e-12}, "two states") == 1);
    CHECK(charlib::slowest({250e-12, 210e-12}, "two states") == 0);
    CHECK(charlib::slowest({200e-12, 200e-12}, "a tie") == 0);
    CHECK_THROWS_WITH(charlib::slowest({}, "no states"), ContainsSubstring("no state"));
    CHECK_THROWS_WITH(charlib::slowest({1e-10, std::nan("")}, "garbled"), ContainsSubstring("not a number"));
}

namespace {

constexpr double ps = 1e-12;

// a stand-in check that passes at and above `edge`, counting its runs
struct StepAt {
    double edge;
    int runs = 0;
    bool operator()(double x) {
        ++runs;
        return x >= edge;
    }
};

charlib::Threshold search_step(double edge, charlib::Bracket start, const std::string &what = "stand-in") {
    StepAt step{edge};
    return charlib::search_threshold(std::ref(step), start, 2 * ps, 30, what);
}

}  // namespace

// charges in C for a pin at 1 V, so that 1e-15 C reads as 0.001 pF
TEST_CASE("a capacitance range spans the transitions asked for, and its ends in either order") {
    std::vector<double> rising{4e-15, 5e-15, 6e-15, 9e-15, 12e-15, 18e-15, 30e-15};
    std::vector<double> falling(rising.rbegin(), rising.rend());
    charlib::Pin pin;
    pin.name = "D";
    charlib::pin_capacitances(pin, rising, falling, 1.0, 3, 6);
    CHECK(pin.rise_capacitance == Catch::Approx(0.004));
    CHECK(pin.rise_capacitance_range.first == Catch::Approx(0.004));
    CHECK(pin.rise_capacitance_range.second == Catch::Approx(0.018));
    CHECK(pin.fall_capacitance == Catch::Approx(0.030));
    CHECK(pin.fall_capacitance_range.first == Catch::Approx(0.012));
    CHECK(pin.fall_capacitance_range.second == Catch::Approx(0.030));
    CHECK(pin.capacitance == Catch::Approx(0.017));

    charlib::pin_capacitances(pin, rising, falling, 1.0, 6, 3);
    CHECK(pin.rise_capacitance_range.first == Catch::Approx(0.004));
    CHECK(pin.rise_capacitance_range.second == Catch::Approx(0.006));
    CHECK(pin.fall_capacitance_range.first == Catch::Approx(0.005));
    CHECK(pin.fall_capacitance_range.second == Catch::Approx(0.030));
}

// a keeper that helps on slow edges takes charge back out of an ideal source
TEST_CASE("a negative charge past the low span stays out of the range") {
    std::vector<double> rising{4e-15, 3e-15, 2.5e-15, 1e-15, -1e-15, -3e-15};
    charlib::Pin pin;
    pin.name = "D";
    charlib::pin_capacitances(pin, rising, rising, 1.0, 3, 6);
    CHECK(pin.rise_capacitance_range.first == Catch::Approx(0.0025));
    CHECK(pin.rise_capacitance_range.second == Catch::Approx(0.004));
}

TEST_CASE("a capacitance range past the measured transitions, or of none, stops the cell") {
    std::vector<double> three{4e-15, 5e-15, 6e-15};
    charlib::Pin pin;
    pin.name = "D";
    CHECK_THROWS_WITH(charlib::pin_capacitances(pin, three, three, 1.0, 3, 4),
                      ContainsSubstring("D: charge measured at 3 transitions, the capacitance range spans 4"));
    CHECK_THROWS_WITH(charlib::pin_capacitances(pin, three, three, 1.0, 4, 3), ContainsSubstring("spans 4"));
    CHECK_THROWS_WITH(charlib::pin_capacitances(pin, three, three, 1.0, 0, 3), ContainsSubstring("spans 0"));
    CHECK_THROWS_WITH(charlib::pin_capacitances(pin, {}, {}, 1.0, 3, 3), ContainsSubstring("measured at 0"));
}

TEST_CASE("an input is held when a device's drain or source is on it, and no other") {
    using circuit::Direction;
    circuit::Circuit cell;
    cell.ports = ports({{"D", Direction::Input}, {"E", Direction::Input}, {"Y", Direction::Output},
                        {"VDD", Direction::Power}, {"VSS", Direction::Ground}});
    cell.devices = {{"MPO", true, "Y", "D", "VDD", "VDD"}, {"MNO", false, "Y", "E", "VSS", "VSS"}};
    CHECK(charlib::held_inputs(cell).empty());

    cell.devices.push_back({"MPK", true, "D", "fb", "VDD", "VDD"});
    CHECK(charlib::held_inputs(cell) == std::vector<std::string>{"D"});

    cell.devices.push_back({"MNK", false, "VSS", "fb", "E", "VSS"});
    CHECK(charlib::held_inputs(cell) == std::vector<std::string>{"D", "E"});
}

// The grid is whole multiples of 2 ps, so a threshold of 101.3 ps is found as 102 ps from any start.
TEST_CASE("the bracket search finds the threshold inside its bracket in five runs") {
    charlib::Threshold found = search_step(101.3 * ps, {100 * ps, 8 * ps});
    CHECK(found.value == Catch::Approx(102 * ps).margin(1e-15));
    CHECK(found.runs == 5);
}

TEST_CASE("the bracket search takes a threshold on either edge of its bracket") {
    charlib::Threshold upper = search_step(108 * ps, {100 * ps, 8 * ps});
    CHECK(upper.value == Catch::Approx(108 * ps).margin(1e-15));
    charlib::Threshold lower = search_step(92 * ps, {100 * ps, 8 * ps});
    CHECK(lower.value == Catch::Approx(92 * ps).margin(1e-15));
}

TEST_CASE("the bracket search widens past either edge and finds the same threshold") {
    charlib::Threshold centred = search_step(109 * ps, {109 * ps, 8 * ps});
    charlib::Threshold above = search_step(109 * ps, {100 * ps, 8 * ps});
    CHECK(above.value == Catch::Approx(centred.value).margin(1e-15));
    CHECK(above.value == Catch::Approx(110 * ps).margin(1e-15));

    charlib::Threshold below_centred = search_step(90.5 * ps, {90.5 * ps, 8 * ps});
    charlib::Threshold below = search_step(90.5 * ps, {100 * ps, 8 * ps});
    CHECK(below.value == Catch::Approx(below_centred.value).margin(1e-15));
    CHECK(below.value == Catch::Approx(92 * ps).margin(1e-15));

    // far outside, both ways
    CHECK(search_step(1751 * ps, {50 * ps, 8 * ps}).value == Catch::Approx(1752 * ps).margin(1e-15));
    CHECK(search_step(-1360 * ps, {0, 8 * ps}).value == Catch::Approx(-1360 * ps).margin(1e-15));
}

// CLK low width over several matches: the largest threshold wins, whichever check comes first
TEST_CASE("every check must pass, and the search lands on the largest threshold in either order") {
    for (bool late_first : {true, false}) {
        StepAt early{300.5 * ps}, late{349.3 * ps};
        charlib::EveryCheck::Check early_check{"early", std::ref(early)}, late_check{"late", std::ref(late)};
        charlib::EveryCheck every(late_first ? std::vector<charlib::EveryCheck::Check>{late_check, early_check}
                                             : std::vector<charlib::EveryCheck::Check>{early_check, late_check});
        charlib::Threshold found = charlib::search_threshold(std::ref(every), {300 * ps, 20 * ps}, 2 * ps, 30, "stand-in");
        CHECK(found.value == Catch::Approx(350 * ps).margin(1e-15));
        CHECK(every.binding() == "late");
        CHECK(every(348 * ps) == false);
        CHECK(every(350 * ps) == true);
    }
}

TEST_CASE("the checks stop at the first that fails") {
    StepAt first{400 * ps}, second{200 * ps};
    charlib::EveryCheck every({{"first", std::ref(first)}, {"second", std::ref(second)}});
    CHECK_FALSE(every(300 * ps));
    CHECK(first.runs == 1);
    CHECK(second.runs == 0);
    CHECK(every(400 * ps));
    CHECK(second.runs == 1);
    CHECK_THROWS_AS(charlib::EveryCheck({}), std::invalid_argument);
}

TEST_CASE("the first point of a table searches the full bracket around its first guess") {
    std::vector<double> axis{0.0186, 0.51636, 2.5074};
    charlib::TablePrediction table(axis, axis, 50 * ps);
    charlib::Bracket first = table.next(0, 0);
    CHECK(first.centre == Catch::Approx(50 * ps));
    CHECK(first.half_width == Catch::Approx(8 * ps));
    CHECK(first.half_width == Catch::Approx(charlib::TablePrediction::first_half_width));
}

TEST_CASE("a table predicts its next point from the points found so far") {
    std::vector<double> axis{0.0186, 0.51636, 2.5074};
    charlib::TablePrediction table(axis, axis, 50 * ps);
    table.found(0, 0, -36 * ps);
    table.found(0, 1, -128 * ps);
    // along the row, on the line through the two points before
    CHECK(table.next(0, 2).centre == Catch::Approx(-220 * ps));
    table.found(0, 2, -244 * ps);
    table.found(1, 0, 274 * ps);
    // the step of the row above
    CHECK(table.next(1, 1).centre == Catch::Approx(182 * ps));
    CHECK(table.next(1, 1).half_width == Catch::Approx(4 * ps));
    table.found(1, 1, 150 * ps);
    table.found(1, 2, 6 * ps);
    // a new row on the line through the first points of the two rows before, in transition
    double slope = (274 + 36) / (0.51636 - 0.0186);
    CHECK(table.next(2, 0).centre == Catch::Approx((274 + slope * (2.5074 - 0.51636)) * ps));
    CHECK(table.next(2, 0).half_width == Catch::Approx(0.2 * slope * (2.5074 - 0.51636) * ps));

    // the twin gives the shape, and the table its own offset
    charlib::TablePrediction twin(axis, axis, 50 * ps, &table);
    CHECK(twin.next(1, 1).centre == Catch::Approx(150 * ps));
    twin.found(0, 0, -22 * ps);
    CHECK(twin.next(1, 2).centre == Catch::Approx(20 * ps));
    CHECK(twin.next(1, 2).half_width == Catch::Approx(4 * ps));
}

TEST_CASE("a lower edge known to fail is not run again") {
    charlib::Threshold known = search_step(101.3 * ps, {100 * ps, 8 * ps, true});
    charlib::Threshold unknown = search_step(101.3 * ps, {100 * ps, 8 * ps});
    CHECK(known.value == Catch::Approx(unknown.value).margin(1e-15));
    CHECK(known.runs == unknown.runs - 1);
}

TEST_CASE("a table takes its partner's steps along the first row") {
    std::vector<double> axis{0.0186, 0.51636, 2.5074};
    charlib::TablePrediction rise(axis, axis, 50 * ps);
    rise.found(0, 0, -36 * ps);
    rise.found(0, 1, -128 * ps);
    rise.found(0, 2, -244 * ps);
    charlib::TablePrediction fall(axis, axis, 50 * ps, nullptr, &rise);
    CHECK(fall.next(0, 0).centre == Catch::Approx(50 * ps));
    fall.found(0, 0, 40 * ps);
    CHECK(fall.next(0, 1).centre == Catch::Approx(-52 * ps));
    CHECK(fall.next(0, 1).half_width == Catch::Approx(4 * ps));
    fall.found(0, 1, -54 * ps);
    CHECK(fall.next(0, 2).centre == Catch::Approx(-170 * ps));
    // the second row goes by the table's own first points
    fall.found(0, 2, -168 * ps);
    CHECK(fall.next(1, 0).centre == Catch::Approx(40 * ps));
}

// An earlier library's value: two runs where the threshold has not moved, and the new threshold
// from either side where it has.
TEST_CASE("a search that starts at an earlier value takes two runs, and finds a moved threshold either way") {
    charlib::Threshold same = search_step(102 * ps, charlib::bracket_at(102 * ps, 2 * ps));
    CHECK(same.value == Catch::Approx(102 * ps).margin(1e-15));
    CHECK(same.runs == 2);
    // a threshold just off the grid point lands on the next one up, as from any other start
    CHECK(search_step(101.3 * ps, charlib::bracket_at(102 * ps, 2 * ps)).value == Catch::Approx(102 * ps).margin(1e-15));
    CHECK(search_step(102.1 * ps, charlib::bracket_at(102 * ps, 2 * ps)).value == Catch::Approx(104 * ps).margin(1e-15));
    for (double moved : {140.0, 64.0, 1752.0, -1360.0}) {
        charlib::Threshold from_earlier = search_step(moved * ps, charlib::bracket_at(102 * ps, 2 * ps));
        charlib::Threshold from_table = search_step(moved * ps, {moved * ps + 30 * ps, 8 * ps});
        CHECK(from_earlier.value == Catch::Approx(from_table.value).margin(1e-15));
        CHECK(from_earlier.value == Catch::Approx(moved * ps).margin(1e-15));
        CHECK(from_earlier.runs > 2);
    }
}

namespace {
charlib::Cell earlier_cell() {
    std::vector<double> axis{0.0186, 0.51636, 2.5074};
    charlib::Table table{"related_pin_transition", "constrained_pin_transition", axis, axis,
                         {{-0.031, -0.123, -0.239}, {0.279, 0.155, 0.011}, {1.751, 1.573, 1.321}}};
    charlib::Table hold = table;
    hold.values = {{-0.095, -0.141, -0.281}, {-0.319, -0.359, -0.495}, {-0.981, -1.063, -1.361}};
    charlib::Timing setup{"CLK", "setup_rising", "", "", {{"rise_constraint", table}}};
    charlib::Timing held{"CLK", "hold_falling", "", "", {{"rise_constraint", hold}}};
    charlib::Pin a0;
    a0.name = "A0";
    a0.timing = {setup, held};
    charlib::Cell cell;
    cell.name = "tsz_mlfoot4_1";
    cell.pins = {a0};
    return cell;
}
}  // namespace

TEST_CASE("an earlier library's setup and hold values are read less the guard, and only where they fit") {
    std::vector<double> axis{0.0186, 0.51636, 2.5074};
    charlib::Cell cell = earlier_cell();
    auto setup = charlib::previous_constraints(&cell, "A0", "setup_rising", "rise_constraint", axis);
    CHECK(setup[0][0] == Catch::Approx(-36 * ps).margin(1e-15));
    CHECK(setup[2][1] == Catch::Approx(1568 * ps).margin(1e-15));
    CHECK(charlib::previous_constraints(&cell, "A0", "hold_falling", "rise_constraint", axis)[1][2] ==
          Catch::Approx(-500 * ps).margin(1e-15));
    // no library, another pin, check or edge, other axes
    auto none = [](const std::vector<std::vector<double>> &values) {
        for (const auto &row : values)
            for (double value : row)
                if (!std::isnan(value)) return false;
        return values.size() == 3;
    };
    CHECK(none(charlib::previous_constraints(nullptr, "A0", "setup_rising", "rise_constraint", axis)));
    CHECK(none(charlib::previous_constraints(&cell, "B0", "setup_rising", "rise_constraint", axis)));
    CHECK(none(charlib::previous_constraints(&cell, "A0", "setup_falling", "rise_constraint", axis)));
    CHECK(none(charlib::previous_constraints(&cell, "A0", "setup_rising", "fall_constraint", axis)));
    std::vector<double> other{0.0186, 0.6, 2.5074};
    CHECK(none(charlib::previous_constraints(&cell, "A0", "setup_rising", "rise_constraint", other)));
}

TEST_CASE("a table with earlier values starts there, moved as its last point moved") {
    std::vector<double> axis{0.0186, 0.51636, 2.5074};
    double none = std::nan("");
    charlib::TablePrediction table(axis, axis, 50 * ps);
    table.start_from({{-36 * ps, -128 * ps, none}, {274 * ps, 150 * ps, 6 * ps}, {none, none, none}}, 2 * ps);
    CHECK(table.from_earlier(0, 0));
    CHECK_FALSE(table.from_earlier(0, 2));
    CHECK(table.next(0, 0).centre == Catch::Approx(-37 * ps));
    CHECK(table.next(0, 0).half_width == Catch::Approx(1 * ps));
    // the first point came out 10 ps higher, and so does the next start
    table.found(0, 0, -26 * ps);
    CHECK(table.next(0, 1).centre == Catch::Approx(-119 * ps));
    table.found(0, 1, -128 * ps);
    // a point without an earlier value goes by the table, and the move is the last earlier point's
    CHECK(table.next(0, 2).centre == Catch::Approx(2 * -128 * ps + 26 * ps));
    CHECK(table.next(0, 2).half_width == Catch::Approx(32 * ps));
    table.found(0, 2, -240 * ps);
    CHECK(table.next(1, 0).centre == Catch::Approx(273 * ps));
    CHECK_THROWS_WITH(table.start_from({{0, 0, 0}}, 2 * ps), ContainsSubstring("other axes"));
    CHECK_THROWS_WITH(table.start_from({{0, 0, 0}, {0, 0, 0}, {0, 0, 0}}, 0), ContainsSubstring("positive resolution"));
}

TEST_CASE("a prediction that is not a number stops the search") {
    CHECK_THROWS_WITH(search_step(100 * ps, {std::nan(""), 8 * ps}, "tsz_mlfoot4_1 at tt: hold of A0 rising"),
                      ContainsSubstring("tsz_mlfoot4_1 at tt: hold of A0 rising: the predicted bracket is not a number"));
    CHECK_THROWS_WITH(search_step(100 * ps, {100 * ps, std::nan("")}, "half width"), ContainsSubstring("not a number"));
    std::vector<double> axis{0.0186, 0.51636, 2.5074};
    charlib::TablePrediction table(axis, axis, 0);
    CHECK_THROWS_WITH(table.found(0, 0, std::nan("")), ContainsSubstring("not a number"));
}

TEST_CASE("a threshold never crossed within the count stops with the pin, point and corner named") {
    const std::string what = "tsz_mlfoot4_1 at ss: setup of B0 rising with A0=1, 2.507 ns data and 0.0186 ns CLK transition";
    auto never = [](double) { return false; };
    CHECK_THROWS_WITH(charlib::search_threshold(never, {50 * ps, 8 * ps}, 2 * ps, 12, what),
                      ContainsSubstring(what + ": the threshold was not crossed within 12 runs"));
    auto always = [](double) { return true; };
    CHECK_THROWS_WITH(charlib::search_threshold(always, {50 * ps, 8 * ps}, 2 * ps, 12, what),
                      ContainsSubstring("not crossed within 12 runs"));
}

TEST_CASE("load axes follow the kit's cells of the same drive") {
    CHECK(charlib::axes_for("tsz_mlfoot4_1").loads.back() == Catch::Approx(0.3));
    CHECK(charlib::axes_for("tsz_pcdrv_4").loads.back() == Catch::Approx(1.2));
    CHECK(charlib::axes_for("tsz_pcdrv_4").loads.front() == Catch::Approx(0.001));
    CHECK(charlib::axes_for("tsz_pcdrv_4").loads[1] == Catch::Approx(0.0936));
}

// Pin capacitance is charge over swing, so the 50 fF on D must come back. Energy of a whole
// cycle is the inner node's 40 fF times VDD squared plus a little for the devices, once the
// load's C V^2 is taken off: counting the load twice or not at all moves it by 33 fF * V^2.
TEST_CASE("pin capacitance and energy of a buffer with known capacitors, against hand values") {
    fs::path folder = run_folder("capbuf");
    sim::Corner corner = typical();
    sim::Session session(folder / "run", pdk_root());
    charlib::Characteriser characteriser(session, corner, pdk_root());
    using circuit::Direction;
    charlib::CellSpec spec{"capbuf", ports({{"D", Direction::Input}, {"Y", Direction::Output}, {"VDD", Direction::Power},
                                            {"VSS", Direction::Ground}}),
                           "Y", "D", 1.0, cases / "charlib" / "capbuf.spice"};
    charlib::CellReport report;
    charlib::Cell cell = characteriser.run(spec, report);

    const charlib::Pin &d = cell.pin("D");
    CHECK(d.rise_capacitance == Catch::Approx(0.050).epsilon(0.10));
    CHECK(d.fall_capacitance == Catch::Approx(0.050).epsilon(0.10));

    const charlib::Pin &y = cell.pin("Y");
    REQUIRE(y.power.size() == 1);
    double v = corner.vdd;
    double hand = 0.040 * v * v;  // pJ
    const auto &tables = y.power[0].tables;
    double cycle = tables.at("rise_power").values[0][1] + tables.at("fall_power").values[0][1];
    CHECK(cycle > 0.9 * hand);
    CHECK(cycle < 1.25 * hand);
    // the inner node charges from VDD when D falls, which is Y's falling edge
    CHECK(tables.at("fall_power").values[0][1] > tables.at("rise_power").values[0][1]);

    REQUIRE(y.timing.size() == 1);
    CHECK(y.timing[0].timing_sense == "positive_unate");
    CHECK(report.step > 0);
}

TEST_CASE("the sweep finds a weak A1 branch as the slowest evaluate state") {
    fs::path folder = run_folder("weak_bit1");
    sim::Session session(folder / "run", pdk_root());
    charlib::Characteriser characteriser(session, typical(), pdk_root());
    charlib::CellReport report;
    auto [rise, fall] =
        characteriser.slowest_states(footed_spec(as_spice(cases / "mlfoot4" / "weak_bit1_a1b0.cdl", folder)), report, sweep_step);
    CHECK((rise.a ^ rise.b) == 0b0010);
    CHECK((rise.a & 0b0010) != 0);
}

TEST_CASE("the sweep finds a weak B2 branch as the slowest evaluate state") {
    fs::path folder = run_folder("weak_bit2");
    sim::Session session(folder / "run", pdk_root());
    charlib::Characteriser characteriser(session, typical(), pdk_root());
    charlib::CellReport report;
    auto [rise, fall] =
        characteriser.slowest_states(footed_spec(as_spice(cases / "mlfoot4" / "weak_bit2_a0b1.cdl", folder)), report, sweep_step);
    CHECK((rise.a ^ rise.b) == 0b0100);
    CHECK((rise.b & 0b0100) != 0);
}

TEST_CASE("a keeper that wins stops the cell with the measure named") {
    fs::path folder = run_folder("strong_keeper");
    sim::Session session(folder / "run", pdk_root());
    charlib::Characteriser characteriser(session, typical(), pdk_root());
    charlib::CellReport report;
    CHECK_THROWS_WITH(characteriser.slowest_states(footed_spec(as_spice(cases / "mlfoot4" / "strong_keeper.cdl", folder)),
                                                   report, sweep_step),
                      ContainsSubstring("MISS"));
}

namespace {

charlib::CellSpec capbuf_spec() {
    using circuit::Direction;
    return {"capbuf", ports({{"D", Direction::Input}, {"Y", Direction::Output}, {"VDD", Direction::Power},
                             {"VSS", Direction::Ground}}),
            "Y", "D", 1.0, cases / "charlib" / "capbuf.spice"};
}

charlib::StepRecord record_of(double step, const std::string &sha) { return {step, sha, {"step study line"}}; }

}  // namespace

TEST_CASE("step records are read back as written, and a garbled one stops the corner") {
    std::string sha(64, 'a');
    std::map<std::string, charlib::StepRecord> records{{"capbuf", {20e-12, sha, {"step 50 ps: \"quoted\" line"}}},
                                                       {"other", record_of(5e-12, std::string(64, '0'))}};
    fs::path folder = run_folder("step_records");
    std::ofstream(folder / "steps.toml") << charlib::step_records_text(records, "tt");
    auto read = charlib::read_step_records(folder / "steps.toml");
    REQUIRE(read.size() == 2);
    CHECK(read.at("capbuf").step == Catch::Approx(20e-12));
    CHECK(read.at("capbuf").netlist_sha256 == sha);
    CHECK(read.at("capbuf").study == records.at("capbuf").study);
    CHECK(read.at("other").step == Catch::Approx(5e-12));

    for (const auto &[name, message] : std::vector<std::pair<std::string, std::string>>{
             {"steps_zero.toml", "step_ps is not a positive number"},
             {"steps_short_sha.toml", "netlist_sha256 is not 64 hex digits"},
             {"steps_no_study.toml", "no study lines"},
             {"steps_garbled.toml", "steps_garbled.toml"}}) {
        INFO(name);
        CHECK_THROWS_WITH(charlib::read_step_records(cases / "charlib" / name), ContainsSubstring(message));
    }
    CHECK_THROWS_WITH(charlib::read_step_records(cases / "charlib" / "absent_steps.toml"),
                      ContainsSubstring("absent_steps.toml"));
}

// The recorded 50 ps is not what the study picks for this buffer, so the step tells which was used.
TEST_CASE("a step recorded for the same netlist is used, and one for another netlist is studied again") {
    std::string sha = sim::sha256_of(cases / "charlib" / "capbuf.spice");
    fs::path folder = run_folder("recorded_step");
    sim::Session session(folder / "run", pdk_root());
    charlib::Characteriser characteriser(session, typical(), pdk_root());

    // an earlier library counts as a start only beside a record of the same netlist
    charlib::Cell earlier;
    earlier.name = "capbuf";

    charlib::CellReport same;
    charlib::StepRecord record = record_of(50e-12, sha);
    characteriser.run(capbuf_spec(), same, &record, &earlier);
    CHECK(same.step == Catch::Approx(50e-12));
    CHECK(same.step_lines == record.study);
    CHECK(same.step_record.netlist_sha256 == sha);
    REQUIRE_FALSE(same.notes.empty());
    CHECK_THAT(same.notes.front(), ContainsSubstring("recorded for this netlist"));
    for (const std::string &note : same.notes) CHECK_THAT(note, !ContainsSubstring("previous library"));

    charlib::CellReport other;
    charlib::StepRecord stale = record_of(50e-12, std::string(64, 'f'));
    characteriser.run(capbuf_spec(), other, &stale, &earlier);
    CHECK(other.step != Catch::Approx(50e-12));
    CHECK(other.step_record.netlist_sha256 == sha);
    CHECK(other.step_record.step == Catch::Approx(other.step));
    CHECK(other.step_lines.size() > 1);
    CHECK(other.simulations > same.simulations);
    REQUIRE_FALSE(other.notes.empty());
    CHECK_THAT(other.notes.front(), ContainsSubstring("studied again"));
    bool refused = false;
    for (const std::string &note : other.notes) refused = refused || note.find("previous library") != std::string::npos;
    CHECK(refused);
}

TEST_CASE("a missing netlist stops the cell") {
    fs::path folder = run_folder("missing");
    sim::Session session(folder / "run", pdk_root());
    charlib::Characteriser characteriser(session, typical(), pdk_root());
    charlib::CellReport report;
    CHECK_THROWS_WITH(characteriser.run(footed_spec(cases / "charlib" / "absent.spice"), report),
                      ContainsSubstring("absent.spice does not exist"));
}

// Stands in for signoff's completeness item, which asks for data-to-MISS arcs the cell must not have.
TEST_CASE("single-rail checks in the footed cell's libraries") {
    for (const char *corner : {"tt", "ss", "fs_hot"}) {
        fs::path path = source / "cells" / "lib" / (std::string("tarsize_") + corner + ".lib");
        std::ifstream in(path);
        INFO(path.string());
        REQUIRE(in);
        std::ostringstream text;
        text << in.rdbuf();
        charlib::Library library = charlib::read_liberty(text.str(), path.string());
        const charlib::Cell &cell = library.cell("tsz_mlfoot4_1");

        const charlib::Pin &miss = cell.pin("MISS");
        std::set<std::string> arcs;
        for (const charlib::Timing &t : miss.timing) {
            CHECK(t.related_pin == "CLK");
            arcs.insert(t.timing_type);
        }
        CHECK(arcs == std::set<std::string>{"rising_edge", "falling_edge"});

        for (const char *side : {"A", "B"})
            for (int bit = 0; bit < 4; ++bit) {
                const charlib::Pin &pin = cell.pin(side + std::to_string(bit));
                std::set<std::string> checks;
                for (const charlib::Timing &t : pin.timing) {
                    CHECK(t.related_pin == "CLK");
                    CHECK(t.tables.count("rise_constraint") == 1);
                    CHECK(t.tables.count("fall_constraint") == 1);
                    checks.insert(t.timing_type);
                }
                CHECK(checks == std::set<std::string>{"setup_rising", "hold_falling"});
            }

        const charlib::Pin &clk = cell.pin("CLK");
        CHECK(clk.clock);
        REQUIRE(clk.timing.size() == 1);
        CHECK(clk.timing[0].timing_type == "min_pulse_width");
        CHECK(clk.timing[0].tables.count("fall_constraint") == 1);
    }
}
