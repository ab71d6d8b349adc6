#include "sim/standing.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

#include <toml.hpp>

namespace tarsize::sim {

std::vector<std::pair<double, double>> StandingData::clk(double vdd, double ramp) const {
    double shift = (ramp - clk_ramp) / 2;  // keeps the 50% points of a slower ramp in place
    return {{0, 0},
            {first_rise - shift, 0},
            {first_rise - shift + ramp, vdd},
            {fall - shift, vdd},
            {fall - shift + ramp, 0},
            {second_rise() - shift, 0},
            {second_rise() - shift + ramp, vdd}};
}

std::vector<std::pair<double, double>> StandingData::data(double vdd, double ramp) const {
    return {{0, 0}, {data_start(ramp), 0}, {data_start(ramp) + data_ramp, vdd}};
}

double read_low_phase(const fs::path &record) {
    std::string file = record.string();
    if (!fs::is_regular_file(record)) throw std::runtime_error("precharge record " + file + " does not exist");
    toml::value root;
    try {
        root = toml::parse(file);
    } catch (const std::exception &error) {
        throw std::runtime_error("precharge record " + file + ": " + error.what());
    }
    if (!root.contains("stimulus") || !root.at("stimulus").is_table() || !root.at("stimulus").contains("low_ps"))
        throw std::runtime_error("precharge record " + file + " has no [stimulus] low_ps");
    const toml::value &value = root.at("stimulus").at("low_ps");
    if (!value.is_integer() || value.as_integer() <= 0)
        throw std::runtime_error("precharge record " + file + ": low_ps is not a positive whole number of ps");
    return static_cast<double>(value.as_integer()) * 1e-12;
}

unsigned MismatchState::rest_mask(int bits) const { return rest & ((1u << bits) - 1) & ~(1u << bit); }

unsigned MismatchState::a(int bits) const { return rest_mask(bits) | (a_side ? 1u << bit : 0); }

unsigned MismatchState::b(int bits) const { return rest_mask(bits) | (a_side ? 0 : 1u << bit); }

std::string MismatchState::name(int bits) const {
    std::string text = "bit" + std::to_string(bit) + (a_side ? "_a1b0_rest" : "_a0b1_rest");
    unsigned others = ((1u << bits) - 1) & ~(1u << bit);
    if (rest_mask(bits) == 0) return text + "0";
    if (rest_mask(bits) == others) return text + "1";
    for (int j = bits - 1; j >= 0; --j)
        if (j != bit) text += (rest >> j & 1) ? '1' : '0';
    return text;
}

std::vector<MismatchState> mismatch_states(int bits) {
    std::vector<MismatchState> states;
    for (unsigned rest : {0u, (1u << bits) - 1})
        for (bool a_side : {true, false})
            for (int i = 0; i < bits; ++i) states.push_back({i, a_side, rest});
    return states;
}

std::vector<MismatchState> every_mismatch_state(int bits) {
    std::vector<MismatchState> states;
    for (bool a_side : {true, false})
        for (int i = 0; i < bits; ++i)
            for (unsigned rest = 0; rest < (1u << bits); ++rest)
                if (!(rest >> i & 1)) states.push_back({i, a_side, rest});
    return states;
}

double LowChoice::moves(double low) const {
    auto delay_at = [&](double t) {
        for (const LowProbe &p : probes)
            if (std::fabs(p.low - t) < 1e-15) return p.delay;
        throw std::runtime_error("no probe at that low phase");
    };
    return std::fabs(delay_at(2 * low) - delay_at(low));
}

LowChoice choose_low_phase(const std::function<double(double)> &delay, double start, double grid, double tolerance,
                           int doublings) {
    if (!(start > 0) || !(grid > 0) || !(tolerance > 0)) throw std::runtime_error("low phase search: bad settings");
    LowChoice choice;
    std::map<long long, double> known;  // in grid steps
    auto at = [&](double low) {
        long long steps = std::llround(low / grid);
        auto found = known.find(steps);
        if (found != known.end()) return found->second;
        double value = delay(steps * grid);
        if (!std::isfinite(value)) throw std::runtime_error("low phase search: a delay is not a number");
        choice.probes.push_back({steps * grid, value});
        return known[steps] = value;
    };
    auto passes = [&](double low) { return std::fabs(at(2 * low) - at(low)) < tolerance; };

    double pass = std::llround(start / grid) * grid;
    int count = 0;
    while (!passes(pass)) {
        if (++count > doublings) {
            char text[160];
            std::snprintf(text, sizeof text, "the delay still moves by %.2f ps when a %.1f ns low phase doubles",
                          std::fabs(at(2 * pass) - at(pass)) * 1e12, pass * 1e9);
            throw std::runtime_error(text);
        }
        pass *= 2;
    }
    double fail = count > 0 ? pass / 2 : 0;
    while (count > 0) {
        double middle = std::llround((fail + pass) / 2 / grid) * grid;
        if (middle <= fail + grid / 2 || middle >= pass - grid / 2) break;
        (passes(middle) ? pass : fail) = middle;
    }
    choice.low = pass;
    return choice;
}

}  // namespace tarsize::sim
