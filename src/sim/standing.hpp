#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace tarsize::sim {

namespace fs = std::filesystem;

// Evaluate-delay stimulus of the single-rail match lines, shared by the loop's scoring deck and
// the characteriser's state sweep; benches/mlfoot4_delay.sp writes the same numbers out. The DC
// point is taken with CLK low. A matching compare from 100 ps discharges the foot node, CLK falls
// at 600 ps, the mismatching input rises as CLK reaches 0, and CLK rises again after the low phase.
struct StandingData {
    static constexpr double first_rise = 100e-12;  // CLK ramps start here
    static constexpr double fall = 600e-12;
    static constexpr double clk_ramp = 50e-12;
    static constexpr double data_ramp = 50e-12;
    static constexpr double evaluate = 1e-9;  // second rise to the end of the run

    double low = 0;  // s, CLK 50% falling to 50% rising

    double second_rise() const { return fall + low; }  // ramp start
    double data_start(double ramp = clk_ramp) const { return fall + (ramp + clk_ramp) / 2; }  // CLK at 0
    double end() const { return second_rise() + evaluate; }
    std::vector<std::pair<double, double>> clk(double vdd, double ramp = clk_ramp) const;
    std::vector<std::pair<double, double>> data(double vdd, double ramp = clk_ramp) const;
};

// The CLK low phase in the record that `tarsize precharge` writes ([stimulus] low_ps, a positive
// whole number of ps). A missing or garbled record throws with its name.
double read_low_phase(const fs::path &record);

// One bit mismatching through one branch type, the other bits matched at the levels of `rest`
// (bit j of rest for bit j; the mismatching bit's own entry is ignored).
struct MismatchState {
    int bit = 0;
    bool a_side = true;  // a1b0: A high and B low; a0b1: the other branch
    unsigned rest = 0;

    // bit3_a0b1_rest0 and _rest1 for the others all low or all high, else rest and their levels
    // from the highest bit down
    std::string name(int bits) const;
    unsigned rest_mask(int bits) const;  // the other bits' levels, the mismatching bit cleared
    unsigned a(int bits) const;          // A levels once the data has changed
    unsigned b(int bits) const;
};

// Every bit, both branch types, the others all low and all high: rest0 first, then rest1, each
// with a1b0 bits up, then a0b1. Ties in a slowest pick go to the first in this order.
std::vector<MismatchState> mismatch_states(int bits);

// The same with every pattern of the other bits, for the sweep that shows the set above holds
// the slowest state.
std::vector<MismatchState> every_mismatch_state(int bits);

// Least CLK low phase on the grid that the delay settles by: doubling it moves the delay by less
// than `tolerance`. The phase doubles from `start` until it passes, and is then bisected between
// the last failure and that pass. More than `doublings` doublings is an error.
struct LowProbe {
    double low = 0;
    double delay = 0;
};
struct LowChoice {
    double low = 0;
    std::vector<LowProbe> probes;  // in the order they were run
    double moves(double low) const;  // |delay(2 low) - delay(low)| from the probes
};
LowChoice choose_low_phase(const std::function<double(double low)> &delay, double start, double grid,
                           double tolerance, int doublings);

}  // namespace tarsize::sim
