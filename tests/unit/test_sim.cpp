#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "sim/corner.hpp"
#include "sim/measure.hpp"
#include "sim/ngspice.hpp"
#include "tech/tech.hpp"

namespace fs = std::filesystem;
using namespace tarsize::sim;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const fs::path cases = fs::path(TARSIZE_SOURCE_DIR) / "tests" / "cases" / "sim";
const std::string kit = "ihp-sg13g2";

fs::path pdk_root() { return tarsize::tech::pdk_root_from_env(); }

fs::path models() { return pdk_root() / kit / "libs.tech" / "ngspice" / "models"; }

// a fresh folder per test, left in place for the log
fs::path run_folder(const std::string &name) {
    fs::path folder = fs::path(SIM_RUNS) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

void write_text(const fs::path &path, const std::string &text) {
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    REQUIRE(out);
    out << text;
}

std::string read_text(const fs::path &path) {
    std::ifstream in(path);
    REQUIRE(in);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string pwl(const std::vector<std::pair<double, double>> &points) {
    std::string text = "pwl(";
    for (const auto &[t, v] : points) {
        char pair[64];
        std::snprintf(pair, sizeof pair, "%.9g %.9g ", t, v);
        text += pair;
    }
    text.back() = ')';
    return text;
}

Waveform wave(std::vector<double> time, std::vector<double> value) { return {"v(test)", time, value}; }

Corner tt_corner() { return find_corner(read_corners(cases / "corners.toml"), "tt"); }

// an NMOS pulling a resistor load down, input rising at 100 ps
std::vector<std::string> nmos_deck(const std::vector<std::string> &model_lines) {
    std::vector<std::string> deck = model_lines;
    for (const std::string &line : {
             std::string("vdd vdd 0 1.2"),
             "vin g 0 " + pwl(ramp(100e-12, 20e-12, 0, 1.2)),
             std::string("rload vdd d 10k"),
             std::string("cload d 0 10f"),
             std::string("XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u"),
             std::string(".end"),
         })
        deck.push_back(line);
    return deck;
}

std::vector<std::string> rc_deck(double vdd) {
    return {
        "vin in 0 " + pwl(ramp(100e-12, 1e-12, 0, vdd)),
        "r1 in out 10k",
        "c1 out 0 100f",
        ".end",
    };
}

class WorkingFolder {
  public:
    explicit WorkingFolder(const fs::path &folder) : previous_(fs::current_path()) { fs::current_path(folder); }
    ~WorkingFolder() { fs::current_path(previous_); }

  private:
    fs::path previous_;
};

class Environment {
  public:
    Environment(const char *name, const char *value) : name_(name) {
        const char *old = std::getenv(name);
        had_ = old != nullptr;
        if (had_) old_ = old;
        setenv(name, value, 1);
    }
    ~Environment() {
        if (had_)
            setenv(name_.c_str(), old_.c_str(), 1);
        else
            unsetenv(name_.c_str());
    }

  private:
    std::string name_, old_;
    bool had_ = false;
};

}  // namespace

// corners

TEST_CASE("corners are read in file order with typ defaults", "[corner]") {
    std::vector<Corner> corners = read_corners(cases / "corners.toml");
    REQUIRE(corners.size() == 4);
    CHECK(corners[0].name == "tt");
    CHECK(corners[1].name == "ss");
    CHECK(corners[1].process == "ss");
    CHECK(corners[1].vdd == 1.08);
    CHECK(corners[1].temp == 125);
    CHECK(corners[1].res == "wcs");
    CHECK(corners[1].cap == "wcs");
    CHECK(corners[1].hbt == "typ");
    CHECK(corners[2].res == "typ");
    CHECK(corners[3].temp == -40);
    CHECK(corners[3].hbt == "bcs");
    CHECK(find_corner(corners, "fs_hot").process == "fs");
}

TEST_CASE("a corner without vdd is refused", "[corner]") {
    CHECK_THROWS_MATCHES(read_corners(cases / "corner_without_vdd.toml"), std::runtime_error,
                         MessageMatches(ContainsSubstring("(ss) has no vdd")));
}

TEST_CASE("a corner with vdd 0 or vdd as text is refused", "[corner]") {
    CHECK_THROWS_MATCHES(read_corners(cases / "corner_zero_vdd.toml"), std::runtime_error,
                         MessageMatches(ContainsSubstring("vdd must be above 0")));
    CHECK_THROWS_MATCHES(read_corners(cases / "corner_text_vdd.toml"), std::runtime_error,
                         MessageMatches(ContainsSubstring("vdd is not a number")));
}

TEST_CASE("two corners of one name are refused", "[corner]") {
    CHECK_THROWS_MATCHES(read_corners(cases / "corner_twice.toml"), std::runtime_error,
                         MessageMatches(ContainsSubstring("corner tt is given twice")));
}

TEST_CASE("an unparsable or missing corner file is refused", "[corner]") {
    CHECK_THROWS_MATCHES(read_corners(cases / "corners_garbled.toml"), std::runtime_error,
                         MessageMatches(ContainsSubstring("corners_garbled.toml")));
    CHECK_THROWS_MATCHES(read_corners(cases / "absent.toml"), std::runtime_error,
                         MessageMatches(ContainsSubstring("absent.toml")));
}

TEST_CASE("an absent corner name is refused", "[corner]") {
    std::vector<Corner> corners = read_corners(cases / "corners.toml");
    CHECK_THROWS_MATCHES(find_corner(corners, "ff_cold"), std::runtime_error,
                         MessageMatches(ContainsSubstring("no corner ff_cold")));
}

// model lines

TEST_CASE("model lines of tt and ss", "[models]") {
    std::vector<Corner> corners = read_corners(cases / "corners.toml");
    std::string m = models().string() + "/";

    CHECK(model_lines(find_corner(corners, "tt"), pdk_root()) == std::vector<std::string>{
              ".lib " + m + "cornerMOSlv.lib mos_tt",
              ".lib " + m + "cornerMOShv.lib mos_tt",
              ".lib " + m + "cornerRES.lib res_typ",
              ".lib " + m + "cornerCAP.lib cap_typ",
              ".lib " + m + "cornerHBT.lib hbt_typ",
              ".lib " + m + "cornerDIO.lib dio_tt",
              ".temp 25",
          });
    CHECK(model_lines(find_corner(corners, "ss"), pdk_root()) == std::vector<std::string>{
              ".lib " + m + "cornerMOSlv.lib mos_ss",
              ".lib " + m + "cornerMOShv.lib mos_ss",
              ".lib " + m + "cornerRES.lib res_wcs",
              ".lib " + m + "cornerCAP.lib cap_wcs",
              ".lib " + m + "cornerHBT.lib hbt_typ",
              ".lib " + m + "cornerDIO.lib dio_ss",
              ".temp 125",
          });
}

TEST_CASE("fs and sf take the typical diode, ff the fast one", "[models]") {
    std::vector<Corner> corners = read_corners(cases / "corners.toml");
    std::string dio = ".lib " + (models() / "cornerDIO.lib").string();

    std::vector<std::string> fs_hot = model_lines(find_corner(corners, "fs_hot"), pdk_root());
    CHECK(fs_hot[0] == ".lib " + (models() / "cornerMOSlv.lib").string() + " mos_fs");
    CHECK(fs_hot[5] == dio + " dio_tt");

    std::vector<std::string> sf_cold = model_lines(find_corner(corners, "sf_cold"), pdk_root());
    CHECK(sf_cold[4] == ".lib " + (models() / "cornerHBT.lib").string() + " hbt_bcs");
    CHECK(sf_cold[5] == dio + " dio_tt");
    CHECK(sf_cold[6] == ".temp -40");

    Corner ff{"ff_cold", "ff", 1.32, -40};
    CHECK(model_lines(ff, pdk_root())[5] == dio + " dio_ff");
}

TEST_CASE("a corner with no model in the kit is refused", "[models]") {
    Corner corner = tt_corner();
    corner.name = "odd";

    corner.process = "xx";
    CHECK_THROWS_MATCHES(model_lines(corner, pdk_root()), std::runtime_error,
                         MessageMatches(ContainsSubstring("corner odd") && ContainsSubstring("no section mos_xx")));

    corner.process = "tt";
    corner.res = "zz";
    CHECK_THROWS_MATCHES(model_lines(corner, pdk_root()), std::runtime_error,
                         MessageMatches(ContainsSubstring("corner odd") && ContainsSubstring("no section res_zz")));
}

TEST_CASE("model lines of kit nokit are refused", "[models]") {
    CHECK_THROWS_MATCHES(model_lines(tt_corner(), pdk_root(), "nokit"), std::runtime_error,
                         MessageMatches(ContainsSubstring("kit nokit is not under")));
}

TEST_CASE("a kit without a corner file, or with a section only called, is refused", "[models]") {
    fs::path root = run_folder("models_partial_kit");
    fs::path partial = root / "nokit" / "libs.tech" / "ngspice" / "models";
    write_text(partial / "cornerMOSlv.lib", ".LIB mos_tt\n.ENDL mos_tt\n");
    write_text(partial / "cornerMOShv.lib", ".LIB mos_tt\n.ENDL mos_tt\n");
    write_text(partial / "cornerRES.lib", ".LIB res_typ\n.ENDL res_typ\n");
    write_text(partial / "cornerCAP.lib", ".LIB cap_typ\n.ENDL cap_typ\n");
    write_text(partial / "cornerHBT.lib", ".lib other.lib hbt_typ\n");

    CHECK_THROWS_MATCHES(model_lines(tt_corner(), root, "nokit"), std::runtime_error,
                         MessageMatches(ContainsSubstring("cornerHBT.lib has no section hbt_typ")));

    write_text(partial / "cornerHBT.lib", ".LIB hbt_typ\n.ENDL hbt_typ\n");
    CHECK_THROWS_MATCHES(model_lines(tt_corner(), root, "nokit"), std::runtime_error,
                         MessageMatches(ContainsSubstring("has no") && ContainsSubstring("cornerDIO.lib")));

    write_text(partial / "cornerDIO.lib", ".LIB dio_tt\n.ENDL dio_tt\n");
    CHECK(model_lines(tt_corner(), root, "nokit").size() == 7);
}

// measures

TEST_CASE("crossings interpolate on both edges", "[measure]") {
    Waveform w = wave({0, 1, 2, 3, 4}, {0, 0, 1, 1, 0});
    CHECK_THAT(crossing(w, 0.25, Edge::Rise, 0, "rise"), WithinAbs(1.25, 1e-15));
    CHECK_THAT(crossing(w, 0.25, Edge::Fall, 0, "fall"), WithinAbs(3.75, 1e-15));
    CHECK_THAT(crossing(w, 0.75, Edge::Rise, 0, "rise"), WithinAbs(1.75, 1e-15));
    CHECK_THAT(crossing(w, 0.75, Edge::Fall, 0, "fall"), WithinAbs(3.25, 1e-15));
}

TEST_CASE("a value exactly on the level is reached there", "[measure]") {
    Waveform up = wave({0, 1, 2}, {0, 0.5, 1});
    CHECK(crossing(up, 0.5, Edge::Rise, 0, "rise") == 1);

    Waveform from_level = wave({0, 1}, {0.5, 1});
    CHECK_THROWS_AS(crossing(from_level, 0.5, Edge::Rise, 0, "rise"), MeasureError);

    Waveform down = wave({0, 1, 2}, {1, 0.5, 0});
    CHECK(crossing(down, 0.5, Edge::Fall, 0, "fall") == 1);
}

TEST_CASE("a crossing that is not there names the measure", "[measure]") {
    Waveform w = wave({0, 1, 2}, {0, 0.4, 0.2});
    CHECK_THROWS_MATCHES(crossing(w, 0.5, Edge::Rise, 0, "clk_to_miss"), MeasureError,
                         MessageMatches(ContainsSubstring("clk_to_miss")));
    CHECK_THROWS_MATCHES(crossing(w, 0.3, Edge::Fall, 1.6, "miss_fall"), MeasureError,
                         MessageMatches(ContainsSubstring("miss_fall")));
}

TEST_CASE("crossings start at the given time", "[measure]") {
    Waveform w = wave({0, 1, 2, 3, 4, 5}, {0, 1, 0, 0, 1, 1});
    CHECK(crossing(w, 0.5, Edge::Rise, 0, "first") == 0.5);
    CHECK(crossing(w, 0.5, Edge::Rise, 0.5, "at") == 0.5);
    CHECK(crossing(w, 0.5, Edge::Rise, 0.6, "inside") == 3.5);
    CHECK(crossing(w, 0.5, Edge::Fall, 0.6, "fall") == 1.5);
    CHECK(crossing(w, 1, Edge::Rise, 1, "on a point") == 1);
    CHECK(crossing(w, 1, Edge::Rise, 1.000001, "second") == 4);
    CHECK_THROWS_AS(crossing(w, 0.5, Edge::Rise, 3.6, "none"), MeasureError);
}

TEST_CASE("maximum and minimum take interpolated ends", "[measure]") {
    Waveform rising = wave({0, 1, 2, 3}, {0, 1, 2, 3});
    CHECK(maximum(rising, 0.5, 2.5, "max") == 2.5);
    CHECK(minimum(rising, 0.5, 2.5, "min") == 0.5);

    Waveform falling = wave({0, 1, 2, 3}, {3, 2, 1, 0});
    CHECK(maximum(falling, 0.5, 2.5, "max") == 2.5);
    CHECK(minimum(falling, 0.5, 2.5, "min") == 0.5);

    Waveform peak = wave({0, 1, 2}, {0, 2, 0});
    CHECK(maximum(peak, 0.5, 1.5, "max") == 2);
    CHECK(minimum(peak, 0.5, 1.5, "min") == 1);
    CHECK(maximum(peak, 1.5, 1.5, "max") == 1);
}

TEST_CASE("integral of a triangle", "[measure]") {
    Waveform triangle = wave({0, 1, 2}, {0, 1, 0});
    CHECK(integral(triangle, 0, 2, "area") == 1);
    CHECK(integral(triangle, 0.5, 1.5, "area") == 0.75);
    CHECK(integral(triangle, 0.25, 0.75, "area") == 0.25);
    CHECK(integral(triangle, 1, 1, "area") == 0);
}

TEST_CASE("values between points and outside the run", "[measure]") {
    Waveform w = wave({0, 1, 2}, {0, 2, 0});
    CHECK(value_at(w, 0.25, "at") == 0.5);
    CHECK(value_at(w, 2, "end") == 0);
    CHECK_THROWS_MATCHES(value_at(w, 2.5, "late"), MeasureError, MessageMatches(ContainsSubstring("late")));
    CHECK_THROWS_MATCHES(maximum(w, -0.1, 1, "early"), MeasureError, MessageMatches(ContainsSubstring("early")));
    CHECK_THROWS_MATCHES(integral(w, 1.5, 0.5, "reversed"), MeasureError,
                         MessageMatches(ContainsSubstring("reversed")));
}

TEST_CASE("garbled waveforms are refused", "[measure]") {
    double nan = std::numeric_limits<double>::quiet_NaN();
    std::vector<Waveform> garbled = {
        wave({0, 1, 2}, {0, nan, 1}),
        wave({0, nan, 2}, {0, 1, 1}),
        wave({0, 1, 2}, {0, 1}),
        wave({0, 1, 1}, {0, 1, 1}),
        wave({0, 2, 1}, {0, 1, 1}),
        wave({0}, {0}),
        wave({}, {}),
    };
    for (const Waveform &w : garbled) {
        CHECK_THROWS_MATCHES(w.check(), MeasureError, MessageMatches(ContainsSubstring("v(test)")));
        CHECK_THROWS_MATCHES(crossing(w, 0.5, Edge::Rise, 0, "garbled_rise"), MeasureError,
                             MessageMatches(ContainsSubstring("garbled_rise")));
        CHECK_THROWS_AS(maximum(w, 0, 0.5, "garbled_max"), MeasureError);
        CHECK_THROWS_AS(integral(w, 0, 0.5, "garbled_area"), MeasureError);
    }
}

TEST_CASE("a ramp's 20 to 80 percent time is its transition", "[measure]") {
    auto points = ramp(1e-9, 60e-12, 0, 1.2);
    REQUIRE(points.size() == 3);
    CHECK(points[0] == std::pair<double, double>{0, 0});
    CHECK(points[1] == std::pair<double, double>{1e-9, 0});
    CHECK_THAT(points[2].first, WithinRel(1.1e-9, 1e-12));
    CHECK(points[2].second == 1.2);

    Waveform w{"ramp", {}, {}};
    for (const auto &[t, v] : points) {
        w.time.push_back(t);
        w.value.push_back(v);
    }
    double t20 = crossing(w, 0.24, Edge::Rise, 0, "t20");
    double t80 = crossing(w, 0.96, Edge::Rise, 0, "t80");
    CHECK_THAT(t80 - t20, WithinRel(60e-12, 1e-9));

    auto falling = ramp(0, 60e-12, 1.2, 0);
    REQUIRE(falling.size() == 2);
    CHECK(falling[0] == std::pair<double, double>{0, 1.2});

    CHECK_THROWS_AS(ramp(1e-9, 0, 0, 1.2), std::invalid_argument);
    CHECK_THROWS_AS(ramp(-1e-12, 60e-12, 0, 1.2), std::invalid_argument);
}

// ngspice

TEST_CASE("error lines that ngspice 45 prints are caught, notes are not", "[ngspice]") {
    for (const char *line : {
             "stderr Error: Could not find include file /tmp/absent.cdl",
             "stderr Error: unknown subckt: x1 in 0 nosuchcell",
             "stderr warning, can't find model 'nosuchmodel' from line",
             "stderr Error on line 3 or its substitute:",
             "stderr could not find a valid modelname",
             "stderr Simulation interrupted due to error!",
             "stderr ERROR, library file cornerMOSlv.lib, section definition mos_xx not found",
             "stderr Error: ngspice.dll cannot recover and awaits to be reset or detached",
             "stderr Command 'source' failed:",
             "stderr foocommand: no such command available in ngspice",
             "stderr Error: there aren't any circuits loaded.",
             "stderr Error: Transient op failed, timestep too small",
             "stderr doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
             "stderr tran simulation(s) aborted",
             "stdout Transient solution failed -",
             "stderr Warning from checkvalid: vector nothere is not available or has zero length.",
             "stderr Warning: vector nothere not or not yet available!",
             "stderr Warning : voltage source vin has non-increasing PWL time points.",
             "stderr Error opening osdi lib \"/opt/absent.osdi\": No such file or directory!",
             "stderr Warning: 'r.xdut.rmiss miss 0 ' is not a valid resistor instance line, ignored!",
         })
        CHECK(ngspice_error(line));

    for (const char *line : {
             "stdout Note: No compatibility mode selected!",
             "stdout Circuit: rc test",
             "stderr Warning: singular matrix:  check node v1#branch",
             "stderr Note: Starting dynamic gmin stepping",
             "stderr Warning: Dynamic gmin stepping failed",
             "stderr Warning: there is no circuit loaded.",
             " Reference value :  1.05304e-09",
             "stdout error                                       0",
             "stdout fatal_node                                 1.2",
             "stdout No. of Data Rows : 221",
         })
        CHECK_FALSE(ngspice_error(line));
}

TEST_CASE("an RC against its hand values", "[ngspice]") {
    const double r = 10e3, c = 100e-15, vdd = 1.2;
    Session session(run_folder("rc"), pdk_root());
    session.load("rc", rc_deck(vdd));
    session.tran(10e-12, 10e-9);

    Waveform in = session.vector("v(in)");
    Waveform out = session.vector("v(out)");
    Waveform current = session.vector("i(vin)");
    CHECK(in.time.size() > 500);
    CHECK(session.vector("out").value == out.value);
    CHECK(session.vector("vin#branch").value == current.value);

    double delay = crossing(out, vdd / 2, Edge::Rise, 0, "rc_delay") - crossing(in, vdd / 2, Edge::Rise, 0, "rc_in");
    CHECK_THAT(delay, WithinRel(std::log(2.0) * r * c, 0.02));

    // ngspice counts a source's current from its + node through the source, so delivered charge is negative
    double charge = -integral(current, 0, 10e-9, "rc_charge");
    CHECK_THAT(charge / vdd, WithinRel(c, 0.02));

    Waveform power = current;
    for (std::size_t i = 0; i < power.value.size(); ++i) power.value[i] = -in.value[i] * current.value[i];
    CHECK_THAT(integral(power, 0, 10e-9, "rc_energy"), WithinRel(c * vdd * vdd, 0.03));

    CHECK_THAT(read_text(session.run_folder() / "ngspice.log"), ContainsSubstring("Circuit: rc"));
}

TEST_CASE("an operating point gives scalars, not waveforms", "[ngspice]") {
    Session session(run_folder("op"), pdk_root());
    session.load("divider", {"vin in 0 1.2", "r1 in out 10k", "r2 out 0 30k", ".end"});
    session.op();
    CHECK_THAT(session.scalar("v(out)"), WithinRel(0.9, 1e-9));
    CHECK_THAT(session.scalar("i(vin)"), WithinRel(-1.2 / 40e3, 1e-9));
    CHECK_THROWS_AS(session.vector("v(out)"), MeasureError);
    CHECK_THROWS_MATCHES(session.scalar("v(nothere)"), MeasureError, MessageMatches(ContainsSubstring("v(nothere)")));

    session.tran(10e-12, 1e-9);
    CHECK_THROWS_AS(session.scalar("v(out)"), MeasureError);
}

TEST_CASE("a kit NMOS runs, plain and through the model lines of a corner", "[ngspice]") {
    Session session(run_folder("nmos"), pdk_root());

    session.load("nmos_plain", nmos_deck({".lib cornerMOSlv.lib mos_tt", ".temp 25"}));
    session.tran(5e-12, 1e-9);
    Waveform plain = session.vector("v(d)");
    CHECK(plain.value.front() > 1.1);
    CHECK(plain.value.back() < 0.6);

    session.load("nmos_corner", nmos_deck(model_lines(tt_corner(), pdk_root())));
    session.tran(5e-12, 1e-9);
    Waveform corner = session.vector("v(d)");
    CHECK_THAT(corner.value.back(), WithinAbs(plain.value.back(), 1e-6));
    CHECK(session.vector("i(vdd)").value.size() == corner.value.size());
}

TEST_CASE("a session starts with an empty HOME and a stray .spiceinit in the working folder", "[ngspice]") {
    fs::path stray = run_folder("stray_spiceinit");
    fs::path osdi = pdk_root() / kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi";
    write_text(stray / ".spiceinit", "echo stray spiceinit was read\nosdi '" + osdi.string() + "'\n");
    WorkingFolder here(stray);
    Environment home("HOME", "");

    Session session(run_folder("empty_home"), pdk_root());
    CHECK(fs::current_path() == stray);
    session.load("nmos", nmos_deck(model_lines(tt_corner(), pdk_root())));
    session.tran(5e-12, 1e-9);
    CHECK(session.vector("v(d)").value.back() < 0.6);
    CHECK_THAT(read_text(session.run_folder() / "ngspice.log"), !ContainsSubstring("stray spiceinit was read"));
}

TEST_CASE("a missing netlist is named, and the session goes on", "[ngspice]") {
    fs::path folder = run_folder("missing_netlist");
    Session session(folder, pdk_root());
    std::string absent = (folder / "absent.cdl").string();
    CHECK_THROWS_MATCHES(session.load("absent", {".include " + absent, "r1 a 0 1k", ".end"}), SimulationError,
                         MessageMatches(ContainsSubstring(absent)));

    session.load("rc", rc_deck(1.2));
    session.tran(10e-12, 1e-9);
    CHECK(session.vector("v(out)").value.size() > 10);
}

TEST_CASE("a netlist that only ngspice misses ends the session with its name", "[ngspice]") {
    {
        Session session(run_folder("missing_relative_netlist"), pdk_root());
        CHECK_THROWS_MATCHES(session.load("absent", {".include absent_relative.cdl", "r1 a 0 1k", ".end"}),
                             SimulationError, MessageMatches(ContainsSubstring("absent_relative.cdl")));
        CHECK_THROWS_MATCHES(session.tran(10e-12, 1e-9), SimulationError,
                             MessageMatches(ContainsSubstring("unusable")));
        CHECK_THROWS_MATCHES(session.vector("v(a)"), SimulationError, MessageMatches(ContainsSubstring("unusable")));
    }
    Session fresh(run_folder("after_exit"), pdk_root());
    fresh.load("rc", rc_deck(1.2));
    fresh.tran(10e-12, 1e-9);
    CHECK(fresh.vector("v(out)").value.size() > 10);
}

TEST_CASE("an unknown subcircuit fails", "[ngspice]") {
    Session session(run_folder("unknown_subcircuit"), pdk_root());
    CHECK_THROWS_MATCHES(session.load("unknown", {"vin in 0 1", "x1 in 0 nosuchcell", ".end"}), SimulationError,
                         MessageMatches(ContainsSubstring("unknown subckt") && ContainsSubstring("nosuchcell")));
}

TEST_CASE("a tran that fails, and a bad command, throw", "[ngspice]") {
    Session session(run_folder("failing_tran"), pdk_root());
    session.load("fight", {"v1 a 0 1", "v2 a 0 2", "r1 a 0 1k", ".end"});
    CHECK_THROWS_MATCHES(session.tran(10e-12, 1e-9), SimulationError,
                         MessageMatches(ContainsSubstring("timestep too small")));
    CHECK_THROWS_MATCHES(session.command("foocommand"), SimulationError,
                         MessageMatches(ContainsSubstring("no such command")));
    CHECK_THROWS_AS(session.tran(0, 1e-9), SimulationError);
}

TEST_CASE("a vector that was not saved is named", "[ngspice]") {
    Session session(run_folder("unsaved_vector"), pdk_root());
    std::vector<std::string> deck = rc_deck(1.2);
    deck.insert(deck.begin(), ".save v(out)");
    session.load("saved", deck);
    session.tran(10e-12, 1e-9);
    CHECK(session.vector("v(out)").value.size() > 10);
    CHECK_THROWS_MATCHES(session.vector("v(in)"), MeasureError, MessageMatches(ContainsSubstring("v(in)")));
    CHECK_THROWS_MATCHES(session.vector("v(nothere)"), MeasureError, MessageMatches(ContainsSubstring("v(nothere)")));
}

TEST_CASE("a missing libngspice is named", "[ngspice]") {
    fs::path folder = run_folder("missing_library");
    std::string absent = (folder / "absent" / "libngspice.so").string();
    {
        Environment library("NGSPICE_LIBRARY", absent.c_str());
        CHECK_THROWS_MATCHES(Session(folder, pdk_root()), SimulationError,
                             MessageMatches(ContainsSubstring(absent)));
    }
    CHECK_THROWS_MATCHES(Session(folder, pdk_root(), kit, absent), SimulationError,
                         MessageMatches(ContainsSubstring(absent)));
}

TEST_CASE("a session on kit nokit is refused", "[ngspice]") {
    CHECK_THROWS_MATCHES(Session(run_folder("nokit"), pdk_root(), "nokit"), SimulationError,
                         MessageMatches(ContainsSubstring("kit nokit is not under")));
}

TEST_CASE("one session at a time", "[ngspice]") {
    {
        Session first(run_folder("first"), pdk_root());
        CHECK_THROWS_MATCHES(Session(run_folder("second"), pdk_root()), SimulationError,
                             MessageMatches(ContainsSubstring("already open")));
    }
    Session third(run_folder("third"), pdk_root());
    third.load("rc", rc_deck(1.2));
    third.tran(10e-12, 1e-9);
}
