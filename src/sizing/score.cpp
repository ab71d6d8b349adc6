#include "sizing/score.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>

#include "sim/measure.hpp"
#include "sim/netlist.hpp"

namespace tarsize::sizing {

namespace {

constexpr double ps = 1e-12, ns = 1e-9;

using sim::lower;

std::string number(double value) { return sim::spice_number(value); }

std::string pwl(const std::vector<std::pair<double, double>> &points) {
    std::string text = "pwl(";
    for (std::size_t i = 0; i < points.size(); ++i)
        text += (i ? " " : "") + number(points[i].first) + " " + number(points[i].second);
    return text + ")";
}

std::string bit(const char *stem, int i) { return stem + std::to_string(i); }

}  // namespace

std::vector<std::string> subckt_ports(const fs::path &netlist, const std::string &cell) {
    std::vector<std::string> ports = sim::subckt_ports(netlist, cell);
    for (std::string &port : ports) port = lower(port);
    return ports;
}

std::string schematic_netlist(const circuit::Circuit &c) {
    std::ostringstream out;
    out << "* " << c.name << " from its circuit description, without layout\n.subckt " << c.name;
    for (const circuit::Port &p : c.ports) out << " " << p.name;
    out << "\n";
    for (const circuit::Mos &m : c.devices) {
        char size[96];
        std::snprintf(size, sizeof size, "w=%.3fu l=%.3fu ng=%d", geom::to_um(m.w), geom::to_um(m.l), m.ng);
        out << "X" << m.name << " " << m.drain << " " << m.gate << " " << m.source << " " << m.bulk << " "
            << (m.pmos ? "sg13_lv_pmos " : "sg13_lv_nmos ") << size << "\n";
    }
    out << ".ends " << c.name << "\n";
    return out.str();
}

std::string scale_keeper(const std::string &text, double factor) {
    std::istringstream in(text);
    std::ostringstream out;
    std::regex width(R"((^|\s)w=([0-9.eE+-]+)(u?)(\s|$))", std::regex::icase);
    int found = 0;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::vector<std::string> w;
        for (std::string word; words >> word;) w.push_back(lower(word));
        bool keeper = w.size() > 5 && (w[0][0] == 'x' || w[0][0] == 'm') && w[5] == "sg13_lv_pmos" && w[2] == "fb" &&
                      (w[1] == "pn" || w[3] == "pn");
        if (keeper) {
            std::smatch m;
            if (!std::regex_search(line, m, width)) throw std::runtime_error("the keeper line has no w=: " + line);
            double value = std::stod(m[2].str()) * factor;
            line = m.prefix().str() + m[1].str() + "w=" + number(value) + m[3].str() + m[4].str() + m.suffix().str();
            ++found;
        }
        out << line << "\n";
    }
    if (found != 1) throw std::runtime_error("expected one keeper (PMOS, gate fb, on PN), found " + std::to_string(found));
    return out.str();
}

Scorer::Scorer(sim::Session &session, const sim::Corner &corner, const fs::path &pdk_root, const std::string &cell,
               int bits, const std::string &kit)
    : session_(session), corner_(corner), pdk_root_(pdk_root), kit_(kit), cell_(cell), bits_(bits) {}

std::vector<std::string> Scorer::header(const std::string &title, const fs::path &netlist) {
    ports_ = subckt_ports(netlist, cell_);
    std::vector<std::string> deck{"* tarsize loop " + title + " of " + cell_ + " at " + corner_.name};
    for (const std::string &line : sim::model_lines(corner_, pdk_root_, kit_)) deck.push_back(line);
    deck.push_back(".include \"" + fs::absolute(netlist).string() + "\"");
    deck.push_back("vvdd vdd 0 " + number(corner_.vdd));
    return deck;
}

std::vector<std::string> Scorer::cell(const std::string &name, const std::string &miss,
                                      const std::function<std::string(int)> &a,
                                      const std::function<std::string(int)> &b) const {
    std::map<std::string, std::string> nodes{{"clk", "clk"}, {"miss", miss}, {"vdd", "vdd"}, {"vss", "0"}};
    for (int j = 0; j < bits_; ++j) {
        nodes[bit("a", j)] = a(j);
        nodes[bit("b", j)] = b(j);
    }
    std::string line = "x" + name;
    for (const std::string &port : ports_) {
        auto found = nodes.find(port);
        if (found == nodes.end()) throw std::runtime_error(cell_ + ": no node for port " + port);
        line += " " + found->second;
    }
    return {line + " " + cell_, "c" + name + " " + miss + " 0 " + number(miss_load)};
}

Evaluate Scorer::evaluate(const fs::path &netlist) { return evaluate(netlist, sim::mismatch_states(bits_)); }

Evaluate Scorer::evaluate(const fs::path &netlist, const std::vector<sim::MismatchState> &states) {
    double v = corner_.vdd;
    if (!(standing_.low > clk_ramp)) throw std::runtime_error("evaluate: no CLK low phase for the standing data");
    std::vector<std::string> deck = header("evaluate", netlist);
    deck.push_back("vclk clk 0 " + pwl(standing_.clk(v)));
    deck.push_back("vdata data 0 " + pwl(standing_.data(v)));
    deck.push_back("vhigh high 0 " + number(v));

    for (const sim::MismatchState &s : states) {
        std::string name = s.name(bits_);
        unsigned a_final = s.a(bits_), b_final = s.b(bits_);
        auto level = [&](unsigned final, int j) -> std::string {
            if (j == s.bit) return final >> j & 1 ? "data" : "0";
            return final >> j & 1 ? "high" : "0";
        };
        auto a = [&](int j) { return level(a_final, j); };
        auto b = [&](int j) { return level(b_final, j); };
        for (const std::string &line : cell(name, "miss_" + name, a, b)) deck.push_back(line);
    }
    deck.push_back(".end");
    session_.load("evaluate", deck);
    session_.tran(5 * ps, standing_.end());

    sim::Waveform clk = session_.vector("v(clk)");
    double clk_rise = sim::crossing(clk, v / 2, sim::Edge::Rise, standing_.second_rise(), "CLK rising");
    double sample = standing_.end() - 5 * ps;
    Evaluate result;
    result.miss_low_pct = 1e9;
    for (const sim::MismatchState &s : states) {
        std::string name = s.name(bits_);
        sim::Waveform miss = session_.vector("v(miss_" + name + ")");
        StateDelay d{name, std::nullopt};
        try {
            d.delay = sim::crossing(miss, v / 2, sim::Edge::Rise, standing_.second_rise(), "MISS rising") - clk_rise;
        } catch (const sim::MeasureError &) {
        }
        result.states.push_back(d);
        result.miss_low_pct = std::min(result.miss_low_pct, 100 * sim::value_at(miss, sample, "MISS at the end") / v);
    }

    // MISS below VDD/2 in a state leaves that state without a delay, which is no figure
    if (result.miss_low_pct < 90) {
        char text[160];
        std::snprintf(text, sizeof text, "does not evaluate: MISS at %.1f%% of VDD after 1 ns of evaluate",
                      result.miss_low_pct);
        result.failure = text;
        return result;
    }
    std::size_t worst = worst_state(result.states);
    result.delay = *result.states[worst].delay;
    result.worst = result.states[worst].state;
    return result;
}

Energy Scorer::energy(const fs::path &netlist) {
    double v = corner_.vdd;
    std::vector<std::string> deck = header("energy", netlist);
    deck.push_back("vclk clk 0 " + pwl({{0, 0}, {1 * ns, 0}, {1 * ns + clk_ramp, v}, {2 * ns, v}, {2 * ns + clk_ramp, 0},
                                        {3 * ns, 0}, {3 * ns + clk_ramp, v}, {4 * ns, v}, {4 * ns + clk_ramp, 0}}));
    deck.push_back("vhigh high 0 " + number(v));
    auto a = [&](int j) -> std::string { return j < bits_ / 2 ? "high" : "0"; };
    auto b = [](int) -> std::string { return "0"; };
    for (const std::string &line : cell("dut", "miss", a, b)) deck.push_back(line);
    deck.push_back(".end");
    session_.load("energy", deck);
    session_.tran(5 * ps, 4100 * ps);

    Energy e;
    e.from_vdd = -v * sim::integral(session_.vector("i(vvdd)"), 2 * ns, 4 * ns, "current from VDD");
    e.from_clk = -v * sim::integral(session_.vector("i(vclk)"), 3 * ns, 4 * ns, "current from CLK");
    if (!(e.from_vdd > 0) || !(e.from_clk > 0)) throw Infeasible("energy per compare is not positive");
    return e;
}

NoiseSearch Scorer::noise(const fs::path &netlist, NoiseSide side) {
    double v = corner_.vdd;
    std::string name = side == NoiseSide::Common ? "common_noise" : side == NoiseSide::SingleA ? "single_noise" : "single_b_noise";
    std::vector<std::string> deck = header(name, netlist);
    deck.push_back("vclk clk 0 " + pwl({{0, 0}, {200 * ps, 0}, {250 * ps, v}, {5200 * ps, v}, {5250 * ps, 0}}));
    deck.push_back("va pulse_a 0 0");
    deck.push_back("vb pulse_b 0 0");
    auto a = [](int) -> std::string { return "pulse_a"; };
    auto b = [](int) -> std::string { return "pulse_b"; };
    for (const std::string &line : cell("dut", "miss", a, b)) deck.push_back(line);
    deck.push_back(".end");
    session_.load(name, deck);

    auto pulse = [&](double level) {
        return "[ " + number(0) + " 0 " + number(200 * ps) + " 0 " + number(250 * ps) + " " + number(level) + " " +
               number(5300 * ps) + " " + number(level) + " " + number(5350 * ps) + " 0 ]";
    };
    auto passes = [&](double units) {
        double level = units * v / noise_units;
        session_.command("alter @va[pwl] = " + pulse(side == NoiseSide::SingleB ? 0 : level));
        session_.command("alter @vb[pwl] = " + pulse(side == NoiseSide::SingleA ? 0 : level));
        session_.tran(50 * ps, 5400 * ps);
        sim::Waveform miss = session_.vector("v(miss)");
        if (miss.time.back() < 5399 * ps) throw Infeasible(name + ": the transient stopped early");
        return sim::maximum(miss, 225 * ps, 5225 * ps, "MISS peak") < 0.1 * v;
    };
    return noise_margin(passes, name + " at " + corner_.name);
}

double Scorer::recovery(const fs::path &netlist) {
    double v = corner_.vdd;
    std::vector<std::string> deck = header("recovery", netlist);
    deck.push_back("vclk clk 0 " + pwl({{0, 0}, {1 * ns, 0}, {1 * ns + clk_ramp, v}, {2 * ns, v}, {2 * ns + clk_ramp, 0}}));
    deck.push_back("vhigh high 0 " + number(v));
    auto a = [](int) -> std::string { return "high"; };
    auto b = [](int) -> std::string { return "0"; };
    for (const std::string &line : cell("dut", "miss", a, b)) deck.push_back(line);
    deck.push_back(".end");
    session_.load("recovery", deck);
    session_.tran(5 * ps, 3 * ns);

    sim::Waveform clk = session_.vector("v(clk)"), pn = session_.vector("v(xdut.pn)");
    if (sim::minimum(pn, 1 * ns, 2 * ns, "PN in evaluate") > 0.5 * v)
        throw Infeasible("recovery: PN was not discharged in the all-mismatch evaluate");
    double fall = sim::crossing(clk, v / 2, sim::Edge::Fall, 1.5 * ns, "CLK falling");
    try {
        return sim::crossing(pn, 0.95 * v, sim::Edge::Rise, fall, "PN at 0.95 VDD") - fall;
    } catch (const sim::MeasureError &) {
        throw Infeasible("recovery: PN not back at 0.95 VDD within 1 ns of CLK falling");
    }
}

double Scorer::quiet_peak(const fs::path &netlist, double low) {
    double v = corner_.vdd, half = clk_ramp / 2;
    double first = 1 * ns + half, fall = first + 1 * ns, second = fall + low;
    if (low <= clk_ramp) throw std::runtime_error("quiet compare: the CLK low time is shorter than its ramps");
    double data_ramp = 0.0186 * ns / 0.6;
    std::vector<std::string> deck = header("quiet_compare", netlist);
    deck.push_back("vclk clk 0 " + pwl({{0, 0}, {first - half, 0}, {first + half, v}, {fall - half, v}, {fall + half, 0},
                                        {second - half, 0}, {second + half, v}}));
    deck.push_back("vdata data 0 " + pwl({{0, v}, {fall, v}, {fall + data_ramp, 0}}));
    auto a = [](int) -> std::string { return "data"; };
    auto b = [](int) -> std::string { return "0"; };
    for (const std::string &line : cell("dut", "miss", a, b)) deck.push_back(line);
    deck.push_back(".end");
    session_.load("quiet_compare", deck);
    session_.tran(5 * ps, second + 1 * ns);

    sim::Waveform miss = session_.vector("v(miss)");
    if (sim::maximum(miss, first, fall, "MISS in the mismatch") < 0.9 * v)
        throw Infeasible("quiet compare: the all-mismatch compare before it did not evaluate");
    return 100 * sim::maximum(miss, second, second + 1 * ns, "MISS in the match") / v;
}

}  // namespace tarsize::sizing
