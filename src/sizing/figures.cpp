#include "sizing/figures.hpp"

#include <cmath>

namespace tarsize::sizing {

std::size_t worst_state(const std::vector<StateDelay> &states) {
    if (states.empty()) throw Infeasible("evaluate delay: no states");
    std::size_t worst = 0;
    for (std::size_t i = 0; i < states.size(); ++i) {
        const StateDelay &s = states[i];
        if (!s.delay || !std::isfinite(*s.delay))
            throw Infeasible("evaluate delay: MISS never crossed VDD/2 in state " + s.state);
        if (*s.delay > *states[worst].delay) worst = i;
    }
    return worst;
}

NoiseSearch noise_margin(const std::function<bool(double units)> &passes, const std::string &what) {
    NoiseSearch search;
    ++search.probes;
    if (!passes(0)) throw Infeasible(what + ": MISS rises above 0.1 VDD with no noise at all");

    double low = 0, high = -1;
    for (int units = noise_step; units <= noise_units; units += noise_step) {
        ++search.probes;
        if (passes(units)) {
            low = units;
        } else {
            high = units;
            break;
        }
    }
    if (high > 0) {
        for (int i = 0; i < noise_halvings; ++i) {
            double probe = (low + high) / 2;
            ++search.probes;
            if (passes(probe)) low = probe;
            else high = probe;
        }
    }
    search.margin_pct = std::floor(1000 * low / noise_units + 1e-6) / 10;
    return search;
}

std::optional<std::size_t> best_feasible(const std::vector<Score> &scores) {
    std::optional<std::size_t> best;
    for (std::size_t i = 0; i < scores.size(); ++i) {
        if (!scores[i].feasible) continue;
        if (!std::isfinite(scores[i].objective)) throw std::runtime_error("a feasible candidate has no objective");
        if (!best || scores[i].objective < scores[*best].objective) best = i;
    }
    return best;
}

double keeper_ratio(double keeper_w, double keeper_l, const std::vector<std::pair<double, double>> &path) {
    double resistance = 0;
    for (const auto &[w, l] : path) {
        if (w <= 0 || l <= 0) throw std::runtime_error("keeper ratio: a path device has no size");
        resistance += l / w;
    }
    if (resistance <= 0 || keeper_w <= 0 || keeper_l <= 0) throw std::runtime_error("keeper ratio: no path or keeper");
    return keeper_w / keeper_l * resistance;
}

}  // namespace tarsize::sizing
