#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "sim/corner.hpp"
#include "sim/ngspice.hpp"
#include "sim/standing.hpp"
#include "sizing/figures.hpp"
#include "sizing/loop.hpp"
#include "sizing/score.hpp"

namespace fs = std::filesystem;
using namespace tarsize;
using namespace tarsize::sizing;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const fs::path source = TARSIZE_SOURCE_DIR;
const fs::path cases = source / "tests" / "cases" / "sizing";

fs::path pdk_root() {
    const char *value = std::getenv("PDK_ROOT");
    REQUIRE(value);
    return value;
}

fs::path run_folder(const std::string &name) {
    fs::path folder = fs::path(TARSIZE_BINARY_DIR) / "sizing_runs" / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

sim::Corner typical() { return sim::find_corner(sim::read_corners(source / "signoff" / "tarsize.limits.toml"), "tt"); }

std::string text_of(const fs::path &path) {
    std::ifstream in(path);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

CornerFigures passing(const std::string &corner) {
    CornerFigures f;
    f.corner = corner;
    f.delay_ps = 200;
    f.miss_low_pct = 100;
    f.energy_vdd_fj = 50;
    f.energy_clk_fj = 7;
    f.common_margin_pct = 100;
    f.single_margin_pct = 50;
    f.single_b_margin_pct = 50;
    f.recovery_ps = 200;
    return f;
}

}  // namespace

// worst and least picks

TEST_CASE("the worst state is the slowest, in either order") {
    REQUIRE(worst_state({{"bit0_a1b0", 210e-12}, {"bit3_a0b1", 230e-12}}) == 1);
    REQUIRE(worst_state({{"bit3_a0b1", 230e-12}, {"bit0_a1b0", 210e-12}}) == 0);
    REQUIRE(worst_state({{"bit0_a1b0", 210e-12}, {"bit1_a1b0", 210e-12}}) == 0);
}

TEST_CASE("a state without a delay makes the figure infeasible, never a zero") {
    REQUIRE_THROWS_MATCHES(worst_state({{"bit0_a1b0", 210e-12}, {"bit2_a0b1", std::nullopt}}), Infeasible,
                           Catch::Matchers::MessageMatches(ContainsSubstring("bit2_a0b1")));
    REQUIRE_THROWS_AS(worst_state({}), Infeasible);
}

TEST_CASE("the least feasible candidate wins, in either order") {
    REQUIRE(best_feasible({{true, 10}, {true, 5}}) == std::optional<std::size_t>(1));
    REQUIRE(best_feasible({{true, 5}, {true, 10}}) == std::optional<std::size_t>(0));
    REQUIRE(best_feasible({{false, 1}, {true, 10}}) == std::optional<std::size_t>(1));
    REQUIRE(best_feasible({{true, 10}, {false, 1}}) == std::optional<std::size_t>(0));
    REQUIRE_FALSE(best_feasible({{false, 1}, {false, 2}}).has_value());
}

// noise search

TEST_CASE("the noise search reports the first failure when the pass region is not one interval") {
    // passes at zero, fails from 30% of VDD, passes again from 60%
    auto passes = [](double units) { return units < 0.3 * noise_units || units >= 0.6 * noise_units; };
    NoiseSearch search = noise_margin(passes, "window");
    REQUIRE(search.margin_pct == Approx(29.9));
    REQUIRE(search.probes == 1 + 24 + 5);
}

TEST_CASE("the noise search gives 100% when no step fails and refuses a failure at zero") {
    REQUIRE(noise_margin([](double) { return true; }, "quiet").margin_pct == Approx(100));
    REQUIRE_THROWS_AS(noise_margin([](double) { return false; }, "leaky"), Infeasible);
}

TEST_CASE("a margin is cut to one decimal, never rounded up") {
    // last pass at 255.9375 units is 39.99% of VDD, which must not read as the 40% floor
    auto passes = [](double units) { return units <= 255.9375; };
    REQUIRE(noise_margin(passes, "cut").margin_pct == Approx(39.9));
}

// requirements, just past each limit

TEST_CASE("requirements hold at their limits and fail just past them") {
    CornerFigures f = passing("fs_hot");
    f.common_margin_pct = 40;
    f.single_margin_pct = 40;
    f.single_b_margin_pct = 40;
    f.recovery_ps = 500;
    f.miss_low_pct = 90;
    REQUIRE(f.misses().empty());

    CornerFigures common = f, single = f, single_b = f, recovery = f, evaluate = f;
    common.common_margin_pct = 39.9;
    single.single_margin_pct = 39.9;
    single_b.single_b_margin_pct = 39.9;
    recovery.recovery_ps = 500.1;
    evaluate.miss_low_pct = 89.9;
    REQUIRE_THAT(common.misses().at(0), ContainsSubstring("common margin 39.9%"));
    REQUIRE_THAT(single.misses().at(0), ContainsSubstring("single margin (A side) 39.9%"));
    REQUIRE_THAT(single_b.misses().at(0), ContainsSubstring("single margin (B side) 39.9%"));
    REQUIRE_THAT(recovery.misses().at(0), ContainsSubstring("recovery 500 ps"));
    REQUIRE_THAT(evaluate.misses().at(0), ContainsSubstring("MISS at the end of evaluate 89.9%"));
}

TEST_CASE("the smaller single margin is judged, with the B side lower and with the A side lower") {
    CornerFigures b_lower = passing("fs_hot"), a_lower = passing("fs_hot");
    b_lower.single_margin_pct = 45;
    b_lower.single_b_margin_pct = 39.9;
    a_lower.single_margin_pct = 39.9;
    a_lower.single_b_margin_pct = 45;
    REQUIRE(b_lower.single_side_margin() == Approx(39.9));
    REQUIRE(a_lower.single_side_margin() == Approx(39.9));
    REQUIRE(b_lower.misses() == std::vector<std::string>{"single margin (B side) 39.9% at fs_hot, under 40%"});
    REQUIRE(a_lower.misses() == std::vector<std::string>{"single margin (A side) 39.9% at fs_hot, under 40%"});

    b_lower.single_b_margin_pct = 40;
    a_lower.single_margin_pct = 40;
    REQUIRE(b_lower.misses().empty());
    REQUIRE(a_lower.misses().empty());
}

TEST_CASE("a corner with a reason or a miss makes the candidate infeasible") {
    Candidate good;
    good.drawn = true;
    good.corners = {passing("tt"), passing("ss")};
    judge(good);
    REQUIRE(good.feasible());
    REQUIRE(good.objective() == Approx(200 * 57));

    Candidate failed = good;
    failed.corners[1].reasons.push_back("energy at ss: measure failed");
    judge(failed);
    REQUIRE_FALSE(failed.feasible());
    REQUIRE_THAT(failed.reason, ContainsSubstring("energy at ss"));

    Candidate short_margin = good;
    short_margin.corners[1].single_margin_pct = 39.9;
    judge(short_margin);
    REQUIRE_FALSE(short_margin.feasible());

    Candidate short_b = good;
    short_b.corners[0].single_b_margin_pct = 39.9;
    judge(short_b);
    REQUIRE_FALSE(short_b.feasible());
    REQUIRE_THAT(short_b.reason, ContainsSubstring("B side"));
}

// states and the low phase of the evaluate stimulus

TEST_CASE("the state set has every bit and branch type, the others all low and all high") {
    std::vector<sim::MismatchState> states = sim::mismatch_states(4);
    REQUIRE(states.size() == 16);
    REQUIRE(states.front().name(4) == "bit0_a1b0_rest0");
    REQUIRE(states[7].name(4) == "bit3_a0b1_rest0");
    REQUIRE(states[8].name(4) == "bit0_a1b0_rest1");
    REQUIRE(states.back().name(4) == "bit3_a0b1_rest1");
    REQUIRE(states.back().a(4) == 0b0111);
    REQUIRE(states.back().b(4) == 0b1111);
    REQUIRE(states[8].a(4) == 0b1111);
    REQUIRE(states[8].b(4) == 0b1110);

    std::vector<sim::MismatchState> every = sim::every_mismatch_state(4);
    REQUIRE(every.size() == 64);
    std::set<std::string> names;
    for (const sim::MismatchState &s : every) {
        names.insert(s.name(4));
        REQUIRE(__builtin_popcount(s.a(4) ^ s.b(4)) == 1);
    }
    REQUIRE(names.size() == 64);
    REQUIRE(names.count("bit2_a0b1_rest101"));
    REQUIRE(names.count("bit2_a0b1_rest1"));
}

TEST_CASE("the low phase is the least on the grid whose doubling moves the delay under the tolerance") {
    // d = 100 ps (1 - exp(-t / 1 ns)): doubling t moves it by 100 ps (e^-t - e^-2t), under 0.5 ps
    // from t = 5.30 ns
    auto delay = [](double t) { return 100e-12 * (1 - std::exp(-t / 1e-9)); };
    sim::LowChoice choice = sim::choose_low_phase(delay, 0.8e-9, 0.1e-9, 0.5e-12, 8);
    REQUIRE(choice.low == Approx(5.3e-9));
    REQUIRE(choice.moves(choice.low) < 0.5e-12);
    REQUIRE(choice.moves(choice.low - 0.1e-9) >= 0.5e-12);

    // a start that passes is kept
    REQUIRE(sim::choose_low_phase(delay, 6.4e-9, 0.1e-9, 0.5e-12, 8).low == Approx(6.4e-9));

    // a delay that keeps creeping by 1 ps a doubling never settles
    auto creep = [](double t) { return 1e-12 * std::log2(t / 1e-9); };
    REQUIRE_THROWS_WITH(sim::choose_low_phase(creep, 0.8e-9, 0.1e-9, 0.5e-12, 4),
                        ContainsSubstring("still moves by 1.00 ps when a 12.8 ns low phase doubles"));
    REQUIRE_THROWS(sim::choose_low_phase([](double) { return std::nan(""); }, 0.8e-9, 0.1e-9, 0.5e-12, 4));
}

TEST_CASE("a missing or garbled precharge record fails with its name") {
    fs::path folder = run_folder("precharge_record");
    std::ofstream(folder / "good.toml") << "[stimulus]\nlow_ps = 5200\n";
    std::ofstream(folder / "zero.toml") << "[stimulus]\nlow_ps = 0\n";
    std::ofstream(folder / "fraction.toml") << "[stimulus]\nlow_ps = 5.2\n";
    std::ofstream(folder / "no_table.toml") << "low_ps = 5200\n";
    std::ofstream(folder / "garbled.toml") << "[stimulus\nlow_ps = 5200\n";
    REQUIRE(sim::read_low_phase(folder / "good.toml") == Approx(5.2e-9));
    for (const char *name : {"zero.toml", "fraction.toml", "no_table.toml", "garbled.toml", "absent.toml"})
        REQUIRE_THROWS_WITH(sim::read_low_phase(folder / name), ContainsSubstring(name));
}

// keeper ratio

TEST_CASE("K of the first sizes from its formula: 0.30/0.21 against 0.13/0.52 twice and 0.13/2.08") {
    REQUIRE(keeper_ratio(0.30, 0.21, {{0.52, 0.13}, {0.52, 0.13}, {2.08, 0.13}}) == Approx(0.30 / 0.21 * 0.5625));
}

TEST_CASE("the keeper points K = 1 and K = 2 keep W at 0.30 um or L at 0.13 um") {
    Sizes s = read_sizes(source / "tests" / "cases" / "sizing" / "refused" / "tsz_mlfoot4_1.toml");
    circuit::DeviceSize one = keeper_for(1, s), two = keeper_for(2, s);
    REQUIRE(one.w == 300);
    REQUIRE(one.l == 170);  // 0.16875 um on the grid
    REQUIRE(two.l == 130);
    REQUIRE(two.w == 460);  // 0.4622 um on the grid
}

TEST_CASE("the keeper width is scaled on its own line only") {
    std::string scaled = scale_keeper(text_of(cases / "keeper_netlist.spice"), 1.02);
    REQUIRE_THAT(scaled, ContainsSubstring("X2 pn fb VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.306u"));
    REQUIRE_THAT(scaled, ContainsSubstring("X1 MISS pn VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u"));
    REQUIRE_THAT(scaled, ContainsSubstring("X3 fb pn VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u"));
}

TEST_CASE("a netlist with no keeper or two keepers is refused") {
    std::string text = text_of(cases / "keeper_netlist.spice");
    std::string none = text, two = text;
    none.replace(none.find("X2 pn fb"), 8, "X2 pn xx");
    two += "X4 VDD fb pn VDD sg13_lv_pmos w=0.3u l=0.21u\n";
    REQUIRE_THROWS(scale_keeper(none, 1.02));
    REQUIRE_THROWS(scale_keeper(two, 1.02));
}

TEST_CASE("a garbled sizes file fails with its name") {
    fs::path folder = run_folder("garbled_sizes");
    std::ofstream(folder / "sizes.toml") << "[MNA]\nw = 0.52\nl = \n";
    REQUIRE_THROWS_WITH(read_sizes(folder / "sizes.toml"), ContainsSubstring("sizes.toml"));
    REQUIRE_THROWS_WITH(read_sizes(folder / "absent.toml"), ContainsSubstring("absent.toml"));
}

// measures on stand-in cells, each test in a process of its own (one ngspice session)

TEST_CASE("energy per compare against its closed-form value") {
    sim::Session session(run_folder("energy"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    Energy e = scorer.energy(cases / "rc_standin.spice");

    // CLK charges 20 fF to 1.2 V once per cycle: Q V = C V^2
    REQUIRE(e.from_clk == Approx(20e-15 * 1.2 * 1.2).epsilon(0.02));

    // PN recharges 5 fF through 20 kOhm over 1 ns (ten time constants), and 1.2 V / 20 kOhm flows
    // for the 1 ns CLK is above 0.6 V within the cycle (2.000 to 2.025 ns and 3.025 to 4.000 ns)
    double expected = 1.2 * (5e-15 * 1.2 * (1 - std::exp(-10.0)) + 1.2 / 20e3 * 1e-9);
    REQUIRE(expected == Approx(79.2e-15).epsilon(0.001));
    REQUIRE(e.from_vdd == Approx(expected).epsilon(0.03));
}

TEST_CASE("precharge recovery against the closed-form RC rise") {
    sim::Session session(run_folder("recovery"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    // PN rises as 1 - exp(-t / 0.1 ns) from CLK's 50% point: 0.95 VDD after 0.1 ns * ln 20
    REQUIRE(scorer.recovery(cases / "rc_standin.spice") == Approx(0.1e-9 * std::log(20.0)).epsilon(0.02));
}

TEST_CASE("a cell that never evaluates is infeasible with its reason, and its other figures still run") {
    Netlists netlists{cases / "stuck_standin.spice", cases / "stuck_standin.spice"};
    CornerFigures f =
        score_corner(typical(), run_folder("stuck"), pdk_root(), "tsz_mlfoot4_1", 4, netlists, Scope::All, 0.8e-9);
    REQUIRE_FALSE(f.reasons.empty());
    REQUIRE_THAT(f.reasons.front(), ContainsSubstring("evaluate delay at tt: does not evaluate: MISS at 0.0% of VDD"));
    REQUIRE(f.common_margin_pct == Approx(100));

    Candidate c;
    c.drawn = true;
    c.corners = {f};
    judge(c);
    REQUIRE_FALSE(c.feasible());
}

TEST_CASE("a MISS still high from the matching compare gives no delay, never a negative one") {
    sim::Session session(run_folder("early_miss"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    scorer.set_low_phase(0.8e-9);
    REQUIRE_THROWS_AS(scorer.evaluate(source / "tests" / "cases" / "mlfoot4" / "early_miss_standin.spice"), Infeasible);
}

TEST_CASE("a missing netlist leaves its message on every figure") {
    Netlists missing{cases / "absent.spice", cases / "absent.spice"};
    CornerFigures f =
        score_corner(typical(), run_folder("missing"), pdk_root(), "tsz_mlfoot4_1", 4, missing, Scope::All, 0.8e-9);
    REQUIRE(f.reasons.size() == 8);
    REQUIRE_THAT(f.reasons.front(), ContainsSubstring("absent.spice does not exist"));
}

TEST_CASE("a garbled netlist leaves ngspice's error as the reason") {
    sim::Session session(run_folder("garbled"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    scorer.set_low_phase(0.8e-9);
    REQUIRE_THROWS_AS(scorer.evaluate(cases / "garbled_standin.spice"), sim::SimulationError);
}

TEST_CASE("the evaluate delay against a closed-form value, with the slow state on either side") {
    sim::Session session(run_folder("evaluate"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    scorer.set_low_phase(0.8e-9);
    // MISS = VDD (1 - exp(-t / RC)) from CLK's 50% point, so 50% is reached after RC ln 2. The
    // matching bits add nothing, so the rest1 state ties and the first in order is named.
    double slow = 31e3 * 10e-15 * std::log(2.0);
    for (const auto &[file, state] : {std::pair{"slow_a3_standin.spice", "bit3_a1b0_rest0"},
                                      std::pair{"slow_b0_standin.spice", "bit0_a0b1_rest0"}}) {
        Evaluate e = scorer.evaluate(cases / file);
        REQUIRE(e.failure.empty());
        REQUIRE(e.worst == state);
        REQUIRE(e.delay == Approx(slow).epsilon(0.03));
        REQUIRE(e.miss_low_pct > 95);
    }
}

TEST_CASE("the noise search of the loop on a cell that fails only inside a window of levels") {
    sim::Session session(run_folder("noise_window"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    // MISS rises only while A0 is between 0.36 and 0.48 VDD; both rows pulse A0
    fs::path cell = source / "tests" / "cases" / "mlfoot4" / "window_cell.spice";
    REQUIRE(scorer.noise(cell, NoiseSide::Common).margin_pct == Approx(35.9));
    REQUIRE(scorer.noise(cell, NoiseSide::SingleA).margin_pct == Approx(35.9));
}

TEST_CASE("the quiet match after a mismatch against the closed-form RC rise") {
    sim::Session session(run_folder("quiet"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    // PN sits at VDD/51 in the mismatch and rises with RC = 0.25 ns from CLK's 50% falling point.
    // MISS shows what is left when CLK crosses 50% again 0.5 ns later: (1 - 1/51) exp(-2) of VDD.
    double expected = 100 * (1 - 1.0 / 51) * std::exp(-2.0);
    REQUIRE(expected == Approx(13.27).epsilon(0.001));
    REQUIRE(scorer.quiet_peak(cases / "quiet_standin.spice", 0.5e-9) == Approx(expected).epsilon(0.05));
}

TEST_CASE("the B-side noise search pulses the B inputs alone") {
    sim::Session session(run_folder("noise_b_side"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    // MISS rises only while the pulsed input lies between 0.36 and 0.48 VDD, on A0 in one cell and on B0 in the other
    fs::path on_a = cases / "window_a0_standin.spice", on_b = cases / "window_b0_standin.spice";
    REQUIRE(scorer.noise(on_a, NoiseSide::SingleA).margin_pct == Approx(35.9));
    REQUIRE(scorer.noise(on_a, NoiseSide::SingleB).margin_pct == Approx(100));
    REQUIRE(scorer.noise(on_b, NoiseSide::SingleA).margin_pct == Approx(100));
    REQUIRE(scorer.noise(on_b, NoiseSide::SingleB).margin_pct == Approx(35.9));
}

TEST_CASE("a state with the other bits matched at 1 comes out worst, and in the other case one matched at 0") {
    sim::Session session(run_folder("rest_worst"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    scorer.set_low_phase(0.8e-9);
    fs::path standins = source / "tests" / "cases" / "mlfoot4";
    Evaluate rest1 = scorer.evaluate(standins / "rest1_slow_standin.spice");
    Evaluate rest0 = scorer.evaluate(standins / "rest0_slow_standin.spice");
    REQUIRE(rest1.failure.empty());
    REQUIRE(rest0.failure.empty());
    // 10 fF ln 2 times 27.25 kOhm and 22 kOhm, from the stand-ins' own lines
    REQUIRE(rest1.worst == "bit2_a1b0_rest1");
    REQUIRE(rest1.delay == Approx(272.5e-12 * std::log(2.0)).epsilon(0.02));
    REQUIRE(rest0.worst == "bit1_a0b1_rest0");
    REQUIRE(rest0.delay == Approx(220e-12 * std::log(2.0)).epsilon(0.02));
}

TEST_CASE("the low phase of a stand-in whose delay grows with the hold meets the rule, and one step shorter does not") {
    sim::Session session(run_folder("hold"), pdk_root());
    Scorer scorer(session, typical(), pdk_root(), "tsz_mlfoot4_1", 4);
    auto delay = [&](double low) {
        scorer.set_low_phase(low);
        Evaluate e = scorer.evaluate(cases / "hold_standin.spice");
        REQUIRE(e.failure.empty());
        return e.delay;
    };
    sim::LowChoice choice = sim::choose_low_phase(delay, 0.8e-9, 0.1e-9, 0.5e-12, 8);
    REQUIRE(choice.moves(choice.low) < 0.5e-12);
    REQUIRE(choice.moves(choice.low - 0.1e-9) >= 0.5e-12);

    // By hand: hold charges for about t = low - 50 ps, and d = 10 fF ln 2 (16k + 14.5k (1 - e^-t/ns)).
    // Doubling moves d by 100.5 ps (e^-t - e^-(2 low - 50 ps)), which crosses 0.5 ps at 5.35 ns.
    REQUIRE(choice.low == Approx(5.35e-9).margin(0.15e-9));
    REQUIRE(delay(0.8e-9) == Approx(10e-15 * std::log(2.0) * (16e3 + 14.5e3 * (1 - std::exp(-0.75)))).epsilon(0.01));
}
