#pragma once

#include <functional>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace tarsize::sizing {

// A figure that ngspice could not make; the candidate it belongs to is infeasible.
class Infeasible : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// One state of the evaluate-delay figure: its name and the delay (s) if MISS crossed.
struct StateDelay {
    std::string state;
    std::optional<double> delay;
};

// Slowest state; ties keep the first. A state without a delay makes the figure infeasible.
std::size_t worst_state(const std::vector<StateDelay> &states);

// Noise margin search of doc/rules.rst, in units of 1/640 VDD: a probe at zero, steps of 8 units
// up to 640 until one fails, then five halvings between the last pass and that failure.
constexpr int noise_units = 640;
constexpr int noise_step = 8;
constexpr int noise_halvings = 5;

struct NoiseSearch {
    double margin_pct = 0;  // last passing amplitude, cut to one decimal
    int probes = 0;
};

// passes(units) runs one probe. A failure at zero is infeasible.
NoiseSearch noise_margin(const std::function<bool(double units)> &passes, const std::string &what);

// Scored candidate for the search: feasible ones compete on objective, smaller is better.
struct Score {
    bool feasible = false;
    double objective = 0;
};

// Index of the least objective among feasible candidates; ties keep the first; none is nullopt.
std::optional<std::size_t> best_feasible(const std::vector<Score> &scores);

// Keeper ratio K: the keeper's W/L over the W/L of the evaluating path (the series devices'
// L/W summed and inverted).
double keeper_ratio(double keeper_w, double keeper_l, const std::vector<std::pair<double, double>> &path);

}  // namespace tarsize::sizing
