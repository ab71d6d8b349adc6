#include "charlib/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include <sys/resource.h>

#include <toml.hpp>

#include "sim/netlist.hpp"
#include "sim/standing.hpp"

namespace tarsize::charlib {

using sim::Edge;
using sim::lower;
using sim::subckt_ports;
using sim::MeasureError;
using sim::Waveform;

namespace {

constexpr double ns = 1e-9, ps = 1e-12, pf = 1e-12;
constexpr double full_ramp = 1 / 0.6;  // 20-80% transition to the whole straight ramp
constexpr double start_time = 0.05 * ns;
constexpr double miss_load = 10e-15;      // constraint and width runs
constexpr double evaluate_hold = 1 * ns;  // CLK high beyond its ramp in constraint runs
constexpr double settled_lead = 2 * ns;   // data change before CLK for the settled delay
// Added to every searched setup, hold and low width. A search stops on the first passing value,
// where MISS sits right at 0.1 VDD, and a second simulation with a finer step found 0.101 VDD there.
constexpr double guard = 5e-12;
constexpr double width_resolution = 2e-12;
constexpr int search_limit = 30;          // runs of one threshold search
constexpr double settled_share = 0.02;    // of VDD, for "the output has settled"
constexpr double quiet_share = 0.1;       // of VDD, the domino pass level
constexpr int settle_tries = 4;
// least time after an input ramp before the next edge, so that a domino cell's precharge starts
// from the same evaluated state at every point
constexpr double min_settle = 1 * ns;

std::string number(double value) { return sim::spice_number(value); }

// Boolean functions of the circuit description (~ & | ^ and parentheses)
class Expression {
  public:
    explicit Expression(std::string text) : text_(std::move(text)) {}

    bool eval(const std::map<std::string, bool> &values) const {
        position_ = 0;
        values_ = &values;
        bool v = parse_or();
        skip();
        if (position_ != text_.size()) fail("unexpected text");
        return v;
    }

    std::string liberty() const {
        std::string out = text_;
        std::replace(out.begin(), out.end(), '~', '!');
        return out;
    }

  private:
    void skip() const {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }
    [[noreturn]] void fail(const std::string &why) const {
        throw std::runtime_error("function '" + text_ + "': " + why + " at " + std::to_string(position_));
    }
    bool parse_or() const {
        bool v = parse_xor();
        for (skip(); position_ < text_.size() && text_[position_] == '|'; skip()) {
            ++position_;
            v = parse_xor() || v;
        }
        return v;
    }
    bool parse_xor() const {
        bool v = parse_and();
        for (skip(); position_ < text_.size() && text_[position_] == '^'; skip()) {
            ++position_;
            v = parse_and() != v;
        }
        return v;
    }
    bool parse_and() const {
        bool v = parse_unary();
        for (skip(); position_ < text_.size() && text_[position_] == '&'; skip()) {
            ++position_;
            v = parse_unary() && v;
        }
        return v;
    }
    bool parse_unary() const {
        skip();
        if (position_ >= text_.size()) fail("missing operand");
        char c = text_[position_];
        if (c == '~' || c == '!') {
            ++position_;
            return !parse_unary();
        }
        if (c == '(') {
            ++position_;
            bool v = parse_or();
            skip();
            if (position_ >= text_.size() || text_[position_] != ')') fail("missing )");
            ++position_;
            return v;
        }
        std::size_t begin = position_;
        while (position_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        if (begin == position_) fail("missing name");
        auto found = values_->find(text_.substr(begin, position_ - begin));
        if (found == values_->end()) fail("no value for " + text_.substr(begin, position_ - begin));
        return found->second;
    }

    std::string text_;
    mutable std::size_t position_ = 0;
    mutable const std::map<std::string, bool> *values_ = nullptr;
};

using Points = std::vector<std::pair<double, double>>;

Points constant(double level) { return {{0, level}, {1, level}}; }

// One deck per cell; runs alter its sources and load.
class Bench {
  public:
    Bench(sim::Session &session, const sim::Corner &corner, const fs::path &pdk_root, const CellSpec &cell,
          CellReport &report)
        : session_(session), vdd_(corner.vdd), corner_(corner.name), report_(report) {
        std::vector<std::string> ports = subckt_ports(cell.netlist, cell.name);
        std::vector<std::string> deck{"* tarsize characterise " + cell.name + " at " + corner.name};
        for (const std::string &line : sim::model_lines(corner, pdk_root)) deck.push_back(line);
        deck.push_back(".include \"" + fs::absolute(cell.netlist).string() + "\"");
        std::string instance = "xdut";
        for (const std::string &p : ports) instance += " " + lower(p);
        deck.push_back(instance + " " + cell.name);
        for (const circuit::Port &p : cell.ports) {
            std::string node = lower(p.name);
            if (p.direction == circuit::Direction::Power) deck.push_back("vvdd " + node + " 0 " + number(vdd_));
            if (p.direction == circuit::Direction::Ground) deck.push_back("vvss " + node + " 0 0");
            if (p.direction == circuit::Direction::Input) {
                deck.push_back("v" + node + " " + node + " 0 pwl(0 0 1 0)");
                inputs_[p.name] = constant(0);
            }
            if (p.direction == circuit::Direction::Output) deck.push_back("cload " + node + " 0 1f");
        }
        // A tight truncation error lets the step grow in quiet stretches without losing the edges.
        deck.push_back(".option method=gear reltol=1e-3 trtol=0.02");
        deck.push_back(".end");
        session_.load(cell.name, deck);
    }

    double vdd() const { return vdd_; }
    const std::string &corner() const { return corner_; }
    void set_step(double step) { step_ = step; }
    double step() const { return step_; }

    void level(const std::string &pin, bool high) { drive(pin, constant(high ? vdd_ : 0)); }
    void drive(const std::string &pin, Points points) {
        if (!inputs_.count(pin)) throw std::runtime_error("no input " + pin);
        inputs_[pin] = std::move(points);
    }
    void load(double farad) { load_ = farad; }

    // Returns the time the run really ended, which can fall a rounding short of `stop`.
    double run(double stop) {
        apply();
        session_.command("alter cload = " + number(load_));
        session_.tran(step_, stop);
        ++report_.simulations;
        return std::min(stop, session_.vector("v(vss)").time.back());
    }

    // supply power of a DC state, W
    double leakage() {
        apply();
        session_.op();
        ++report_.simulations;
        double total = -vdd_ * session_.scalar("i(vvdd)");
        for (const auto &[pin, points] : inputs_) total -= points.front().second * session_.scalar("i(v" + lower(pin) + ")");
        return total;
    }

    Waveform v(const std::string &node) const { return session_.vector("v(" + lower(node) + ")"); }
    Waveform source(const std::string &pin) const { return session_.vector("i(v" + lower(pin) + ")"); }

    // energy from VDD over a window, J
    double supply_energy(double t0, double t1) const {
        Waveform current = session_.vector("i(vvdd)");
        return -vdd_ * sim::integral(current, t0, t1, "energy from VDD");
    }

  private:
    void apply() {
        for (const auto &[pin, points] : inputs_) {
            std::string values;
            for (const auto &[t, v] : points) values += " " + number(t) + " " + number(v);
            session_.command("alter @v" + lower(pin) + "[pwl] = [" + values + " ]");
        }
    }

    sim::Session &session_;
    double vdd_;
    std::string corner_;
    CellReport &report_;
    double step_ = 1 * ps;
    double load_ = 1e-15;
    std::map<std::string, Points> inputs_;
};

// one input edge followed by the opposite one
struct EdgeMeasure {
    double delay = 0, transition = 0, energy = 0, charge = 0;
};
struct PairMeasure {
    EdgeMeasure up, down;     // input rising, then falling
    double settled_estimate;  // the estimate whose window the output settled in
};

Points pulse(double t1, double t2, double ramp, double low, double high) {
    return {{0, low}, {t1, low}, {t1 + ramp, high}, {t2, high}, {t2 + ramp, low}};
}

// The input rises at start_time and falls once the output has settled; `estimate` is the
// output transition expected, and is updated. out_rises: the output's edge when the input
// rises; switching = false measures an input whose output must stay put (passive energy).
// A lead gives the input's waveform before the measured pulse, which then rises where the lead
// ends, low.
PairMeasure edge_pair(Bench &bench, const std::string &input, const std::string &output, bool out_rises,
                      bool switching, double slew, double load, double leak_up, double leak_down, double &estimate,
                      const std::string &what, const Points &lead = {}) {
    double v = bench.vdd(), ramp = slew * ns * full_ramp;
    bench.load(load * pf);
    for (int attempt = 0; attempt < settle_tries; ++attempt) {
        double window = ramp + std::max(5 * estimate + 0.1 * ns, min_settle);
        double t1 = lead.empty() ? start_time : lead.back().first, t2 = t1 + window, stop = t2 + window;
        Points drive = pulse(t1, t2, ramp, 0, v);
        if (!lead.empty()) {
            drive.erase(drive.begin(), drive.begin() + 2);
            drive.insert(drive.begin(), lead.begin(), lead.end());
        }
        bench.drive(input, drive);
        stop = bench.run(stop);

        Waveform out = bench.v(output);
        auto settled = [&](double t, bool high) {
            double value = sim::value_at(out, t, what + ": settling of " + output);
            return std::fabs(value - (high ? v : 0)) < settled_share * v;
        };
        bool ok = switching ? settled(t2, out_rises) && settled(stop, !out_rises)
                            : sim::maximum(out, 0, stop, what) - sim::minimum(out, 0, stop, what) < quiet_share * v;
        if (!ok) {
            if (!switching)
                throw MeasureError(what + ": " + output + " moves by more than 0.1 VDD while " + input + " toggles");
            estimate *= 3;
            continue;
        }

        Waveform in = bench.v(input);
        Waveform current = bench.source(input);
        PairMeasure m{};
        m.settled_estimate = estimate;
        auto edge = [&](double from, double to, bool in_rises, EdgeMeasure &e, double leak) {
            double t_in = sim::crossing(in, v / 2, in_rises ? Edge::Rise : Edge::Fall, from, what + ": " + input + " at 50%");
            if (switching) {
                bool rises = in_rises == out_rises;
                Edge dir = rises ? Edge::Rise : Edge::Fall;
                double t_out = sim::crossing(out, v / 2, dir, from, what + ": " + output + " at 50%");
                double t20 = sim::crossing(out, 0.2 * v, dir, from, what + ": " + output + " at 20%");
                double t80 = sim::crossing(out, 0.8 * v, dir, from, what + ": " + output + " at 80%");
                e.delay = t_out - t_in;
                e.transition = std::fabs(t80 - t20);
                e.energy = bench.supply_energy(from, to) - leak * (to - from) - (rises ? load * pf * v * v : 0);
            } else {
                e.energy = bench.supply_energy(from, to) - leak * (to - from);
            }
            double charge = sim::integral(current, from, to, what + ": charge into " + input);
            e.charge = in_rises ? -charge : charge;
        };
        edge(t1, t2, true, m.up, leak_up);
        edge(t2, stop, false, m.down, leak_down);
        if (switching) estimate = std::max({m.up.transition, m.down.transition, 10 * ps});
        return m;
    }
    throw MeasureError(what + ": " + output + " did not settle within " + std::to_string(settle_tries) + " tries");
}

// An input's max_transition and capacitances from its charges by transition of the axis. A plain
// input's range spans the three fastest edges. A held input allows edges up to held_max_transition,
// and the top of its range is the most charge over any of them. The bottom stays with the three
// fastest, because on the edge the keeper helps a slow ramp gets charge back from it (at tt the
// rising charge of tsz_hskeep_1's D falls from 5.1 fF at 0.0186 ns to 0.2 fF at 1.263 ns), and no
// real driver sees a load like that.
void input_capacitances(Pin &pin, const CellSpec &spec, const Axes &axes, const std::vector<double> &rise,
                        const std::vector<double> &fall, double v) {
    constexpr std::size_t plain_spanned = 3;
    bool held = std::find(spec.held.begin(), spec.held.end(), pin.name) != spec.held.end();
    pin.max_transition = held ? axes.held_max_transition : axes.slews.back();
    std::size_t allowed = static_cast<std::size_t>(
        std::count_if(axes.slews.begin(), axes.slews.end(), [&](double s) { return s <= pin.max_transition; }));
    pin_capacitances(pin, rise, fall, v, plain_spanned, held ? allowed : plain_spanned);
}

Table table(const std::string &v1, const std::vector<double> &i1, const std::string &v2, const std::vector<double> &i2) {
    Table t;
    t.variable_1 = v1;
    t.variable_2 = v2;
    t.index_1 = i1;
    t.index_2 = i2;
    t.values.assign(i1.size(), std::vector<double>(i2.empty() ? 1 : i2.size(), 0));
    if (i2.empty()) t.values.assign(1, std::vector<double>(i1.size(), 0));
    return t;
}

Table delay_table(const Axes &axes) {
    return table("input_net_transition", axes.slews, "total_output_net_capacitance", axes.loads);
}
Table energy_table(const Axes &axes) {
    return table("input_transition_time", axes.slews, "total_output_net_capacitance", axes.loads);
}
Table passive_table(const Axes &axes) { return table("input_transition_time", axes.slews, "", {}); }
Table constraint_table(const Axes &axes) {
    return table("constrained_pin_transition", axes.constraint_slews, "related_pin_transition", axes.constraint_slews);
}

// The coarsest maximum step whose delays and transitions stay within 1 ps of a 1 ps step, at
// four points of the main arc: the fastest, a middle and a slow input transition with the
// smallest load, and the fastest with the largest. The fastest point alone is not enough: with a
// slow input edge the error control lets the step grow, and a 100 ps step put tsz_pcdrv_4's
// falling transition 3 ps high at 1.263 ns and 1 fF. The slowest transition is left out because
// its 1 ps run alone takes about 15 s on the match line.
void choose_step(Bench &bench, CellReport &report, const Axes &axes, double &estimate,
                 const std::function<PairMeasure(std::size_t, std::size_t)> &measure) {
    const std::vector<double> candidates{100 * ps, 50 * ps, 20 * ps, 10 * ps, 5 * ps, 2 * ps};
    const std::vector<std::pair<std::size_t, std::size_t>> points{{0, 0}, {3, 0}, {5, 0}, {0, axes.loads.size() - 1}};

    // Every step sees the same windows, because the precharge delay depends on how long CLK was
    // high. A point with a larger load than the one before finds the window its output settles in
    // at the coarsest step first: from the small load's estimate it took four 1 ps runs.
    std::vector<PairMeasure> reference;
    std::vector<double> estimates;
    for (std::size_t k = 0; k < points.size(); ++k) {
        auto [i, j] = points[k];
        if (k > 0 && j != points[k - 1].second) {
            bench.set_step(candidates.front());
            estimate = measure(i, j).settled_estimate;
        }
        bench.set_step(1 * ps);
        estimates.push_back(estimate);
        reference.push_back(measure(i, j));
    }
    for (double step : candidates) {
        bench.set_step(step);
        double worst = 0;
        std::size_t at = 0;
        for (std::size_t k = 0; k < points.size() && worst <= 1 * ps; ++k) {
            estimate = estimates[k];
            PairMeasure m = measure(points[k].first, points[k].second);
            const PairMeasure &r = reference[k];
            double error = std::max({std::fabs(m.up.delay - r.up.delay), std::fabs(m.down.delay - r.down.delay),
                                     std::fabs(m.up.transition - r.up.transition),
                                     std::fabs(m.down.transition - r.down.transition)});
            if (error > worst) {
                worst = error;
                at = k;
            }
        }
        char line[160];
        std::snprintf(line, sizeof line, "step %.0f ps: largest difference from 1 ps %.3f ps, at %.4g ns and %.4g pF",
                      step / ps, worst / ps, axes.slews[points[at].first], axes.loads[points[at].second]);
        report.step_lines.push_back(line);
        if (worst <= 1 * ps) {
            report.step = step;
            estimate = estimates.front();
            return;
        }
    }
    report.step = 1 * ps;
    bench.set_step(report.step);
    estimate = estimates.front();
}

double to_ns(double s) { return s / ns; }
double to_pj(double j) { return j / pf; }  // 1 V * 1 pF
double to_pw(double w) { return w / 1e-12; }

}  // namespace

std::string CompareState::text(int bits) const {
    std::string a_text, b_text;
    for (int i = bits - 1; i >= 0; --i) {
        a_text += (a >> i & 1) ? '1' : '0';
        b_text += (b >> i & 1) ? '1' : '0';
    }
    return "A=" + a_text + " B=" + b_text;
}

std::vector<std::string> held_inputs(const circuit::Circuit &circuit) {
    std::vector<std::string> held;
    for (const circuit::Port &p : circuit.ports) {
        if (p.direction != circuit::Direction::Input) continue;
        for (const circuit::Mos &m : circuit.devices)
            if (m.drain == p.name || m.source == p.name) {
                held.push_back(p.name);
                break;
            }
    }
    return held;
}

void pin_capacitances(Pin &pin, const std::vector<double> &rise, const std::vector<double> &fall, double v,
                      std::size_t low_spanned, std::size_t high_spanned) {
    auto farads = [v](double q) { return q / v / pf; };
    std::size_t measured = std::min(rise.size(), fall.size());
    for (std::size_t spanned : {low_spanned, high_spanned})
        if (spanned == 0 || measured < spanned)
            throw std::runtime_error(pin.name + ": charge measured at " + std::to_string(measured) +
                                     " transitions, the capacitance range spans " + std::to_string(spanned));
    auto lowest = [](const std::vector<double> &q, std::size_t n) { return *std::min_element(q.begin(), q.begin() + n); };
    auto highest = [](const std::vector<double> &q, std::size_t n) { return *std::max_element(q.begin(), q.begin() + n); };
    pin.rise_capacitance = farads(rise.front());
    pin.fall_capacitance = farads(fall.front());
    pin.rise_capacitance_range = {farads(lowest(rise, low_spanned)), farads(highest(rise, high_spanned))};
    pin.fall_capacitance_range = {farads(lowest(fall, low_spanned)), farads(highest(fall, high_spanned))};
    pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2;
}

Axes axes_for(const std::string &cell) {
    Axes axes;
    int drive = 1;
    std::size_t underscore = cell.rfind('_');
    if (underscore != std::string::npos) drive = std::max(1, std::atoi(cell.c_str() + underscore + 1));
    for (double load : {0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3})
        axes.loads.push_back(load == 0.001 ? load : load * drive);
    return axes;
}

std::size_t slowest(const std::vector<double> &delays, const std::string &what) {
    if (delays.empty()) throw std::runtime_error(what + ": no state to choose from");
    std::size_t worst = 0;
    for (std::size_t i = 0; i < delays.size(); ++i) {
        if (!std::isfinite(delays[i])) throw std::runtime_error(what + ": delay of state " + std::to_string(i) + " is not a number");
        if (delays[i] > delays[worst]) worst = i;
    }
    return worst;
}

EveryCheck::EveryCheck(std::vector<Check> checks) : checks_(std::move(checks)) {
    if (checks_.empty()) throw std::invalid_argument("EveryCheck needs at least one check");
}

bool EveryCheck::operator()(double x) {
    for (const Check &check : checks_) {
        if (check.second(x)) continue;
        if (x > longest_failing_) {
            longest_failing_ = x;
            binding_ = check.first;
        }
        return false;
    }
    return true;
}

Threshold search_threshold(const std::function<bool(double)> &passes, Bracket start, double resolution, int limit,
                           const std::string &what) {
    if (!std::isfinite(start.centre) || !std::isfinite(start.half_width) || start.half_width < 0)
        throw std::runtime_error(what + ": the predicted bracket is not a number");
    if (!(resolution > 0)) throw std::runtime_error(what + ": the search needs a positive resolution");

    // grid points as whole multiples of the resolution, so that every search lands on the same ones
    auto below = [&](double x) { return std::floor(x / resolution + 1e-6); };
    auto above = [&](double x) { return std::ceil(x / resolution - 1e-6); };
    Threshold result;
    auto trial = [&](double k) {
        if (++result.runs > limit)
            throw MeasureError(what + ": the threshold was not crossed within " + std::to_string(limit) + " runs");
        return passes(k * resolution);
    };

    double lo = below(start.centre - start.half_width), hi = above(start.centre + start.half_width);
    if (hi <= lo) hi = lo + 1;
    double step = hi - lo;
    bool lo_fails = start.low_fails;
    while (!trial(hi)) {
        lo = hi;
        lo_fails = true;
        hi += step;
        step *= 2;
    }
    step = hi - lo;
    while (!lo_fails && trial(lo)) {
        hi = lo;
        lo -= step;
        step *= 2;
    }
    while (hi - lo > 1) {
        double mid = std::floor((lo + hi) / 2);
        if (trial(mid)) hi = mid;
        else lo = mid;
    }
    result.value = hi * resolution;
    return result;
}

Bracket bracket_at(double value, double resolution) { return {value - resolution / 2, resolution / 2}; }

std::vector<std::vector<double>> previous_constraints(const Cell *previous, const std::string &pin,
                                                      const std::string &timing_type, const std::string &table,
                                                      const std::vector<double> &axis) {
    std::vector<std::vector<double>> values(axis.size(), std::vector<double>(axis.size(), std::nan("")));
    if (!previous) return values;
    auto same = [&](const std::vector<double> &index) {
        if (index.size() != axis.size()) return false;
        for (std::size_t k = 0; k < axis.size(); ++k)
            if (std::fabs(index[k] - axis[k]) > 1e-6) return false;
        return true;
    };
    for (const Pin &p : previous->pins) {
        if (p.name != pin) continue;
        for (const Timing &t : p.timing) {
            if (t.related_pin != "CLK" || t.timing_type != timing_type) continue;
            auto found = t.tables.find(table);
            if (found == t.tables.end()) continue;
            const Table &entries = found->second;
            if (!same(entries.index_1) || !same(entries.index_2) || entries.values.size() != axis.size()) return values;
            for (std::size_t i = 0; i < axis.size(); ++i) {
                if (entries.values[i].size() != axis.size()) return values;
                for (std::size_t j = 0; j < axis.size(); ++j) values[i][j] = entries.values[i][j] * ns - guard;
            }
            return values;
        }
    }
    return values;
}

TablePrediction::TablePrediction(std::vector<double> rows, std::vector<double> columns, double first_guess,
                                 const TablePrediction *twin, const TablePrediction *partner)
    : rows_(std::move(rows)), columns_(std::move(columns)), first_guess_(first_guess), twin_(twin),
      partner_(partner), values_(rows_.size(), std::vector<double>(columns_.size(), std::nan(""))) {
    for (const TablePrediction *other : {twin_, partner_})
        if (other && (other->rows_ != rows_ || other->columns_ != columns_))
            throw std::runtime_error("a constraint table's twin or partner has other axes");
}

void TablePrediction::start_from(std::vector<std::vector<double>> earlier, double resolution) {
    if (earlier.size() != rows_.size()) throw std::runtime_error("an earlier constraint table has other axes");
    for (const auto &row : earlier)
        if (row.size() != columns_.size()) throw std::runtime_error("an earlier constraint table has other axes");
    if (!(resolution > 0)) throw std::runtime_error("an earlier constraint table needs a positive resolution");
    earlier_ = std::move(earlier);
    resolution_ = resolution;
}

bool TablePrediction::from_earlier(std::size_t row, std::size_t column) const {
    return row < earlier_.size() && column < earlier_[row].size() && std::isfinite(earlier_[row][column]);
}

bool TablePrediction::known(std::size_t row, std::size_t column) const {
    return row < rows_.size() && column < columns_.size() && std::isfinite(values_[row][column]);
}

double TablePrediction::at(std::size_t row, std::size_t column) const {
    if (!known(row, column)) throw std::runtime_error("constraint table point " + std::to_string(row) + "," +
                                                      std::to_string(column) + " is not found yet");
    return values_[row][column];
}

void TablePrediction::found(std::size_t row, std::size_t column, double value) {
    if (row >= rows_.size() || column >= columns_.size()) throw std::runtime_error("constraint table point out of range");
    if (!std::isfinite(value)) throw std::runtime_error("a constraint table value is not a number");
    values_[row][column] = value;
    order_.push_back({row, column});
}

// The widths come from the committed tables of tsz_mlfoot4_1 at tt, ss and fs_hot: a step along
// a row of CLK transitions repeats within a few ps from one row to the next, and from one data edge
// to the other in the first row, while a new row of data transitions can land hundreds of ps from
// a straight line through the rows before it.
Bracket TablePrediction::next(std::size_t i, std::size_t j) const {
    constexpr double ps = 1e-12;
    if (from_earlier(i, j)) {
        double moved = 0;
        for (auto it = order_.rbegin(); it != order_.rend(); ++it)
            if (from_earlier(it->first, it->second)) {
                moved = at(it->first, it->second) - earlier_[it->first][it->second];
                break;
            }
        return bracket_at(earlier_[i][j] + moved, resolution_);
    }
    if (order_.empty()) return {twin_ && twin_->known(i, j) ? twin_->at(i, j) : first_guess_, first_half_width};

    auto near = [](std::size_t a, std::size_t b) { return a > b ? a - b : b - a; };
    if (twin_ && twin_->known(i, j)) {
        auto nearest = order_.back();
        for (auto it = order_.rbegin(); it != order_.rend(); ++it)
            if (near(it->first, i) + near(it->second, j) < near(nearest.first, i) + near(nearest.second, j)) nearest = *it;
        if (twin_->known(nearest.first, nearest.second))
            return {twin_->at(i, j) + at(nearest.first, nearest.second) - twin_->at(nearest.first, nearest.second), 4 * ps};
    }

    // along the row, with the step the row above took, or in the first row the partner's step
    if (j >= 1 && i >= 1 && known(i, j - 1) && known(i - 1, j) && known(i - 1, j - 1))
        return {at(i, j - 1) + at(i - 1, j) - at(i - 1, j - 1), 4 * ps};
    if (j >= 1 && i == 0 && known(0, j - 1) && partner_ && partner_->known(0, j) && partner_->known(0, j - 1))
        return {at(0, j - 1) + partner_->at(0, j) - partner_->at(0, j - 1), 4 * ps};
    if (j >= 2 && known(i, j - 1) && known(i, j - 2)) return {2 * at(i, j - 1) - at(i, j - 2), 32 * ps};
    if (j >= 1 && known(i, j - 1)) return {at(i, j - 1), 32 * ps};

    // a new row, on the straight line through the first points of the two rows before it
    if (j == 0 && i >= 2 && known(i - 1, 0) && known(i - 2, 0)) {
        double slope = (at(i - 1, 0) - at(i - 2, 0)) / (rows_[i - 1] - rows_[i - 2]);
        double shift = slope * (rows_[i] - rows_[i - 1]);
        return {at(i - 1, 0) + shift, std::max(32 * ps, 0.2 * std::fabs(shift))};
    }
    if (i >= 1 && known(i - 1, j)) return {at(i - 1, j), 32 * ps};
    return {at(order_.back().first, order_.back().second), 32 * ps};
}

Characteriser::Characteriser(sim::Session &session, const sim::Corner &corner, const fs::path &pdk_root)
    : session_(session), corner_(corner), pdk_root_(pdk_root) {}

namespace {

// static cells: one input, one output
Cell static_cell(Bench &bench, const CellSpec &spec, const Axes &axes, CellReport &report, double recorded_step) {
    std::string input, output = spec.output;
    for (const circuit::Port &p : spec.ports)
        if (p.direction == circuit::Direction::Input) {
            if (!input.empty()) throw std::runtime_error(spec.name + ": a static cell has one input");
            input = p.name;
        }
    Expression function(spec.function);
    bool low = function.eval({{input, false}}), high = function.eval({{input, true}});
    if (low == high) throw std::runtime_error(spec.name + ": output does not follow " + input);
    bool positive = high;
    double v = bench.vdd();

    // leakage
    Cell cell;
    cell.name = spec.name;
    cell.area = spec.area;
    std::map<bool, double> leak;
    for (bool state : {false, true}) {
        bench.level(input, state);
        leak[state] = bench.leakage();
        cell.leakages.push_back({state ? input : "!" + input, to_pw(leak[state])});
    }
    cell.leakage = (cell.leakages[0].value + cell.leakages[1].value) / 2;

    double estimate = 0.1 * ns;
    auto point = [&](std::size_t i, std::size_t j, const std::string &what) {
        return edge_pair(bench, input, output, positive, true, axes.slews[i], axes.loads[j], leak[true], leak[false],
                         estimate, what);
    };
    if (recorded_step > 0) {
        bench.set_step(recorded_step);
        report.step = recorded_step;
    } else {
        choose_step(bench, report, axes, estimate,
                    [&](std::size_t i, std::size_t j) { return point(i, j, spec.name + " step study"); });
    }

    Table rise_delay = delay_table(axes), rise_slew = rise_delay, fall_delay = rise_delay, fall_slew = rise_delay;
    Table rise_energy = energy_table(axes), fall_energy = rise_energy;
    std::vector<double> up_charge, down_charge;
    for (std::size_t j = 0; j < axes.loads.size(); ++j) {
        double row_estimate = estimate;
        for (std::size_t i = 0; i < axes.slews.size(); ++i) {
            char what[96];
            std::snprintf(what, sizeof what, "%s %s to %s at %.4g ns, %.4g pF", spec.name.c_str(), input.c_str(),
                          output.c_str(), axes.slews[i], axes.loads[j]);
            PairMeasure m = point(i, j, what);
            if (i == 0) row_estimate = estimate * (j + 1 < axes.loads.size() ? axes.loads[j + 1] / axes.loads[j] : 1);
            const EdgeMeasure &rise = positive ? m.up : m.down, &fall = positive ? m.down : m.up;
            rise_delay.values[i][j] = to_ns(rise.delay);
            rise_slew.values[i][j] = to_ns(rise.transition);
            fall_delay.values[i][j] = to_ns(fall.delay);
            fall_slew.values[i][j] = to_ns(fall.transition);
            rise_energy.values[i][j] = to_pj(rise.energy);
            fall_energy.values[i][j] = to_pj(fall.energy);
            if (j == 0) {
                up_charge.push_back(m.up.charge);
                down_charge.push_back(m.down.charge);
            }
        }
        estimate = row_estimate;
    }

    Pin in;
    in.name = input;
    in.direction = "input";
    input_capacitances(in, spec, axes, up_charge, down_charge, v);

    Pin out;
    out.name = output;
    out.direction = "output";
    out.function = function.liberty();
    out.max_capacitance = axes.loads.back();
    Timing arc;
    arc.related_pin = input;
    arc.timing_type = "combinational";
    arc.timing_sense = positive ? "positive_unate" : "negative_unate";
    arc.tables = {{"cell_rise", rise_delay}, {"rise_transition", rise_slew}, {"cell_fall", fall_delay}, {"fall_transition", fall_slew}};
    out.timing.push_back(arc);
    Power power;
    power.related_pin = input;
    power.tables = {{"rise_power", rise_energy}, {"fall_power", fall_energy}};
    out.power.push_back(power);

    cell.pins = {in, out};
    return cell;
}

// One side of every bit moves as CLK falls, from an all-mismatch compare to a match at the level it
// moves to. Listed with the usual binder first, so that a width too short costs one run.
struct WidthMatch {
    char side;
    bool rising;
    std::string text() const { return std::string(1, side) + (rising ? " rising" : " falling"); }
};
const WidthMatch width_matches[] = {{'B', false}, {'B', true}, {'A', true}, {'A', false}};

// footed match lines: data pins A0.. and B0.., CLK, MISS
class Footed {
  public:
    Footed(Bench &bench, const CellSpec &spec, const Axes &axes, CellReport &report, double recorded_step = 0,
           const Cell *previous = nullptr)
        : bench_(bench), spec_(spec), axes_(axes), report_(report), v_(bench.vdd()), recorded_step_(recorded_step),
          previous_(previous) {
        for (const circuit::Port &p : spec.ports)
            if (p.direction == circuit::Direction::Input && p.name[0] == 'A') ++bits_;
        if (bits_ == 0) throw std::runtime_error(spec.name + ": no data pins");
    }

    Cell run();

    // The transient step, then the slowest single-mismatch state of each CLK edge at one point,
    // with the data standing since the start of the low phase as in the loop's evaluate stimulus.
    std::pair<CompareState, CompareState> sweep(double step = 0) {
        CompareState first{1, 0};
        if (step > 0) {
            bench_.set_step(step);
            report_.step = step;
        } else {
            choose_step(bench_, report_, axes_, estimate_,
                        [&](std::size_t i, std::size_t j) { return clock_pair(first, i, j, spec_.name + " step study", false); });
        }
        mark("step study");
        if (!(spec_.low_phase > 0)) throw std::runtime_error(spec_.name + ": no CLK low phase for the state sweep (precharge record)");
        std::vector<sim::MismatchState> states = sim::mismatch_states(bits_);
        std::vector<double> evaluate, precharge;
        for (const sim::MismatchState &s : states) {
            CompareState c{s.a(bits_), s.b(bits_)};
            PairMeasure m = standing_pair(s, 1, 1, point_text(c, axes_.slews[1], axes_.loads[1]));
            evaluate.push_back(m.up.delay);
            precharge.push_back(m.down.delay);
            char line[128];
            std::snprintf(line, sizeof line, "%s: evaluate %.1f ps, precharge %.1f ps", c.text(bits_).c_str(),
                          m.up.delay / ps, m.down.delay / ps);
            report_.notes.push_back(line);
        }
        const sim::MismatchState &rise = states[slowest(evaluate, spec_.name + " evaluate")];
        const sim::MismatchState &fall = states[slowest(precharge, spec_.name + " precharge")];
        CompareState rise_state{rise.a(bits_), rise.b(bits_)}, fall_state{fall.a(bits_), fall.b(bits_)};
        report_.notes.push_back("slowest evaluate state " + rise_state.text(bits_) + ", slowest precharge state " +
                                fall_state.text(bits_));
        mark("state sweep");
        return {rise_state, fall_state};
    }

  private:
    std::string at_corner() const { return spec_.name + " at " + bench_.corner(); }
    std::string a(int i) const { return "A" + std::to_string(i); }
    std::string b(int i) const { return "B" + std::to_string(i); }
    void data(const CompareState &s) {
        for (int i = 0; i < bits_; ++i) {
            bench_.level(a(i), s.a >> i & 1);
            bench_.level(b(i), s.b >> i & 1);
        }
    }
    std::string when_match() const {
        std::string text;
        for (int i = 0; i < bits_; ++i) text += (i ? "&!(" : "!(") + a(i) + "^" + b(i) + ")";
        return text;
    }
    // Static power of a data state with CLK at a level, kept per state; the energies take off the
    // leakage of the state each window settles in, which at fs_hot is tens of nW. With CLK high,
    // a matching PN is held only by the keeper loop, and a DC solution at ss found it part way
    // down at five times the power. Those states are reached as a compare reaches them, from a
    // precharge, and the power is the mean over the last 0.5 ns of a 2 ns evaluate.
    double leak_at(const CompareState &s, bool clk) {
        std::string key = s.text(bits_) + (clk ? " CLK=1" : " CLK=0");
        auto found = leaks_.find(key);
        if (found != leaks_.end()) return found->second;
        data(s);
        if (!clk) {
            bench_.level("CLK", false);
            return leaks_[key] = bench_.leakage();
        }
        double ramp = axes_.slews.front() * ns * full_ramp, rise = 1 * ns, t0 = rise + 1.5 * ns, t1 = t0 + 0.5 * ns;
        bench_.drive("CLK", {{0, 0}, {rise, 0}, {rise + ramp, v_}});
        bench_.load(miss_load);
        double end = bench_.run(t1);
        double power = bench_.supply_energy(t0, end);
        for (int i = 0; i < bits_; ++i) {
            if (s.a >> i & 1) power -= v_ * sim::integral(bench_.source(a(i)), t0, end, spec_.name + ": input current");
            if (s.b >> i & 1) power -= v_ * sim::integral(bench_.source(b(i)), t0, end, spec_.name + ": input current");
        }
        power -= v_ * sim::integral(bench_.source("CLK"), t0, end, spec_.name + ": CLK current");
        return leaks_[key] = power / (end - t0);
    }
    // The step study and the state sweep read delays only, so they leave out the leakage runs.
    PairMeasure clock_pair(const CompareState &s, std::size_t i, std::size_t j, const std::string &what,
                           bool energy = true) {
        double up = energy ? leak_at(s, true) : 0, down = energy ? leak_at(s, false) : 0;
        data(s);
        return edge_pair(bench_, "CLK", spec_.output, true, true, axes_.slews[i], axes_.loads[j], up, down, estimate_,
                         what);
    }
    PairMeasure standing_pair(const sim::MismatchState &s, std::size_t i, std::size_t j, const std::string &what);
    std::string point_text(const CompareState &s, double slew, double load) const {
        char text[96];
        std::snprintf(text, sizeof text, " (%s, %.4g ns, %.4g pF)", s.text(bits_).c_str(), slew, load);
        return spec_.name + text;
    }

    // a constraint run: CLK pulse, one data edge at a given offset; true when the cell works
    struct DataChange {
        std::string pin;
        std::string partner;
        bool rising = true;
        bool partner_high = false;
        double data_slew = 0, clk_slew = 0;
    };
    bool mismatch_after(const DataChange &c) const { return c.rising != c.partner_high; }
    double settled_delay(const DataChange &c);
    bool setup_works(const DataChange &c, double setup);
    bool hold_works(const DataChange &c, double hold);
    bool width_works(double clk_slew, double width, const WidthMatch &match);
    double recovery(double clk_slew);

    // where the time goes, phase by phase
    void mark(const std::string &phase) {
        auto now = std::chrono::steady_clock::now();
        char line[128];
        std::snprintf(line, sizeof line, "%s: %.0f s, %d simulations", phase.c_str(),
                      std::chrono::duration<double>(now - mark_time_).count(), report_.simulations - mark_count_);
        report_.notes.push_back(line);
        mark_time_ = now;
        mark_count_ = report_.simulations;
    }

    Bench &bench_;
    const CellSpec &spec_;
    const Axes &axes_;
    CellReport &report_;
    std::chrono::steady_clock::time_point mark_time_ = std::chrono::steady_clock::now();
    int mark_count_ = 0;
    double v_;
    double recorded_step_;
    const Cell *previous_;
    int bits_ = 0;
    double estimate_ = 0.1 * ns;
    double leak_precharge_ = 0, leak_match_ = 0, leak_mismatch_ = 0;
    std::map<std::string, double> leaks_;
    std::map<std::string, double> settled_;
};

// A matching compare, the low phase with the mismatching input rising at its start, then the
// evaluate and the precharge after it, at one table point. Only delays and transitions are read.
PairMeasure Footed::standing_pair(const sim::MismatchState &s, std::size_t i, std::size_t j, const std::string &what) {
    sim::StandingData stimulus{spec_.low_phase};
    double ramp = axes_.slews[i] * ns * full_ramp;
    if (!(stimulus.low > 2 * ramp)) throw std::runtime_error(what + ": the CLK low phase is shorter than its ramps");
    unsigned a_final = s.a(bits_), b_final = s.b(bits_);
    for (int k = 0; k < bits_; ++k) {
        bench_.level(a(k), k != s.bit && (a_final >> k & 1));
        bench_.level(b(k), k != s.bit && (b_final >> k & 1));
    }
    bench_.drive(s.a_side ? a(s.bit) : b(s.bit), stimulus.data(v_, ramp));

    Points lead = stimulus.clk(v_, ramp);
    lead.pop_back();
    return edge_pair(bench_, "CLK", spec_.output, true, true, axes_.slews[i], axes_.loads[j], 0, 0, estimate_, what,
                     lead);
}

// The delay a change to a mismatch settles to: the same change made 2 ns before CLK rises. A DC
// start would charge the foot node further than any real precharge does, and the slower delay
// it gives made the setup table optimistic by about 5% of push-out against a second simulation.
double Footed::settled_delay(const DataChange &c) {
    char key[128];
    std::snprintf(key, sizeof key, "%s%d%d%g/%g", c.pin.c_str(), c.rising, c.partner_high, c.data_slew, c.clk_slew);
    auto found = settled_.find(key);
    if (found != settled_.end()) return found->second;

    double clk_ramp = c.clk_slew * ns * full_ramp, data_ramp = c.data_slew * ns * full_ramp;
    double t_clk = start_time + std::max(clk_ramp / 2, settled_lead + data_ramp / 2) + 0.05 * ns;
    double t_data = t_clk - settled_lead;
    data({});
    bench_.level(c.partner, c.partner_high);
    bench_.drive(c.pin, c.rising ? Points{{0, 0}, {t_data - data_ramp / 2, 0}, {t_data + data_ramp / 2, v_}}
                                 : Points{{0, v_}, {t_data - data_ramp / 2, v_}, {t_data + data_ramp / 2, 0}});
    bench_.drive("CLK", pulse(t_clk - clk_ramp / 2, t_clk + evaluate_hold + clk_ramp / 2, clk_ramp, 0, v_));
    bench_.load(miss_load);
    bench_.run(t_clk + evaluate_hold);
    double t_miss = sim::crossing(bench_.v(spec_.output), v_ / 2, Edge::Rise, t_clk - clk_ramp / 2,
                                  spec_.name + ": settled CLK to MISS delay for " + c.pin);
    return settled_[key] = t_miss - t_clk;
}

bool Footed::setup_works(const DataChange &c, double setup) {
    double clk_ramp = c.clk_slew * ns * full_ramp, data_ramp = c.data_slew * ns * full_ramp;
    double t_clk = start_time + std::max(clk_ramp / 2, setup + data_ramp / 2) + 0.05 * ns;
    double t_data = t_clk - setup;
    double t_fall = t_clk + evaluate_hold + clk_ramp;
    bool make = mismatch_after(c);
    double limit = make ? 1.10 * settled_delay(c) : 0;

    data({});
    bench_.level(c.partner, c.partner_high);
    bench_.drive(c.pin, c.rising ? Points{{0, 0}, {t_data - data_ramp / 2, 0}, {t_data + data_ramp / 2, v_}}
                                 : Points{{0, v_}, {t_data - data_ramp / 2, v_}, {t_data + data_ramp / 2, 0}});
    bench_.drive("CLK", pulse(t_clk - clk_ramp / 2, t_fall - clk_ramp / 2, clk_ramp, 0, v_));
    bench_.load(miss_load);
    if (make) {
        bench_.run(t_clk + limit + 0.02 * ns);
        Waveform miss = bench_.v(spec_.output);
        try {
            return sim::crossing(miss, v_ / 2, Edge::Rise, t_clk - clk_ramp / 2, "setup") - t_clk <= limit;
        } catch (const MeasureError &) {
            return false;
        }
    }
    double end = bench_.run(t_fall);
    return sim::maximum(bench_.v(spec_.output), t_clk, end, spec_.name + ": MISS during evaluate") < quiet_share * v_;
}

bool Footed::hold_works(const DataChange &c, double hold) {
    double clk_ramp = c.clk_slew * ns * full_ramp, data_ramp = c.data_slew * ns * full_ramp;
    // CLK moves later as the hold shrinks, so that a slow data ramp still starts after t = 0
    double t_clk = start_time + std::max(clk_ramp / 2, data_ramp / 2 - evaluate_hold - clk_ramp - hold) + 0.05 * ns;
    double t_fall = t_clk + evaluate_hold + clk_ramp;
    double t_data = t_fall + hold;
    double stop = t_data + data_ramp / 2 + evaluate_hold;

    data({});
    bench_.level(c.partner, c.partner_high);
    bench_.drive(c.pin, c.rising ? Points{{0, 0}, {t_data - data_ramp / 2, 0}, {t_data + data_ramp / 2, v_}}
                                 : Points{{0, v_}, {t_data - data_ramp / 2, v_}, {t_data + data_ramp / 2, 0}});
    bench_.drive("CLK", pulse(t_clk - clk_ramp / 2, t_fall - clk_ramp / 2, clk_ramp, 0, v_));
    bench_.load(miss_load);
    double end = bench_.run(stop);
    return sim::maximum(bench_.v(spec_.output), t_clk, end, spec_.name + ": MISS after a late data change") <
           quiet_share * v_;
}

// A matching compare right after a compare in which every bit mismatched, with CLK low for
// `width` between its 50% points and one side switching to the match as CLK falls (0.0186 ns
// transition). Works when MISS stays below 0.1 VDD through the second evaluate.
bool Footed::width_works(double clk_slew, double width, const WidthMatch &match) {
    double clk_ramp = clk_slew * ns * full_ramp, switch_ramp = 0.0186 * ns * full_ramp;
    if (width <= switch_ramp) return false;
    double t_clk = start_time + clk_ramp / 2;
    double t_fall = t_clk + evaluate_hold + clk_ramp;
    double t_second = t_fall + width;
    Points clock{{0, 0}, {t_clk - clk_ramp / 2, 0}, {t_clk + clk_ramp / 2, v_}, {t_fall - clk_ramp / 2, v_}};
    // a low phase shorter than one ramp is the triangle of the two ramps, keeping both 50% points
    if (width > clk_ramp) {
        clock.push_back({t_fall + clk_ramp / 2, 0});
        clock.push_back({t_second - clk_ramp / 2, 0});
    } else {
        clock.push_back({t_fall + width / 2, v_ * (0.5 - width / (2 * clk_ramp))});
    }
    clock.push_back({t_second + clk_ramp / 2, v_});

    double from = match.rising ? 0 : v_, to = match.rising ? v_ : 0;
    for (int i = 0; i < bits_; ++i) {
        bool a_moves = match.side == 'A';
        bench_.level(a_moves ? b(i) : a(i), match.rising);
        bench_.drive(a_moves ? a(i) : b(i), {{0, from}, {t_fall, from}, {t_fall + switch_ramp, to}});
    }
    bench_.drive("CLK", clock);
    bench_.load(miss_load);
    double end = bench_.run(t_second + evaluate_hold);
    return sim::maximum(bench_.v(spec_.output), t_second, end, spec_.name + ": MISS after a short precharge") <
           quiet_share * v_;
}

double Footed::recovery(double clk_slew) {
    double clk_ramp = clk_slew * ns * full_ramp;
    CompareState all{(1u << bits_) - 1, 0};
    data(all);
    double t_clk = start_time + clk_ramp / 2;
    double t_fall = t_clk + 1 * ns + clk_ramp;
    bench_.drive("CLK", pulse(start_time, t_fall - clk_ramp / 2, clk_ramp, 0, v_));
    bench_.load(miss_load);
    bench_.run(t_fall + clk_ramp + 2 * ns);
    std::string what = point_text(all, clk_slew, miss_load / pf) + ": PN back to 0.95 VDD";
    double t_pn = sim::crossing(bench_.v("xdut.pn"), 0.95 * v_, Edge::Rise, t_fall, what);
    return t_pn - t_fall;
}

Cell Footed::run() {
    Cell cell;
    cell.name = spec_.name;
    cell.area = spec_.area;

    auto [rise_state, fall_state] = sweep(recorded_step_);

    // leakage at the table step: precharge, evaluate with a match, evaluate with one mismatch
    leak_precharge_ = leak_at({}, false);
    leak_match_ = leak_at({}, true);
    leak_mismatch_ = leak_at({1, 0}, true);
    std::string match = when_match();
    cell.leakages = {{"!CLK", to_pw(leak_precharge_)}, {"CLK&" + match, to_pw(leak_match_)},
                     {"CLK&!(" + match + ")", to_pw(leak_mismatch_)}};
    cell.leakage = (cell.leakages[0].value + cell.leakages[1].value + cell.leakages[2].value) / 3;

    // CLK to MISS tables
    Table rise_delay = delay_table(axes_), rise_slew = rise_delay, fall_delay = rise_delay, fall_slew = rise_delay;
    Table rise_energy = energy_table(axes_), fall_energy = rise_energy;
    std::vector<double> up_charge, down_charge;
    for (std::size_t j = 0; j < axes_.loads.size(); ++j) {
        double row_estimate = estimate_;
        for (std::size_t i = 0; i < axes_.slews.size(); ++i) {
            PairMeasure up = clock_pair(rise_state, i, j, point_text(rise_state, axes_.slews[i], axes_.loads[j]));
            if (i == 0) row_estimate = estimate_ * (j + 1 < axes_.loads.size() ? axes_.loads[j + 1] / axes_.loads[j] : 1);
            PairMeasure down = up;
            if (fall_state.a != rise_state.a || fall_state.b != rise_state.b)
                down = clock_pair(fall_state, i, j, point_text(fall_state, axes_.slews[i], axes_.loads[j]));
            rise_delay.values[i][j] = to_ns(up.up.delay);
            rise_slew.values[i][j] = to_ns(up.up.transition);
            rise_energy.values[i][j] = to_pj(up.up.energy);
            fall_delay.values[i][j] = to_ns(down.down.delay);
            fall_slew.values[i][j] = to_ns(down.down.transition);
            fall_energy.values[i][j] = to_pj(down.down.energy);
            if (j == 0) {
                up_charge.push_back(up.up.charge);
                down_charge.push_back(down.down.charge);
            }
        }
        estimate_ = row_estimate;
    }

    mark("CLK to MISS tables");

    // CLK with a match: its own energy
    Table clk_rise_energy = passive_table(axes_), clk_fall_energy = clk_rise_energy;
    for (std::size_t i = 0; i < axes_.slews.size(); ++i) {
        data({});
        double quiet = 0.1 * ns;
        PairMeasure m = edge_pair(bench_, "CLK", spec_.output, true, false, axes_.slews[i], axes_.loads[0], leak_match_,
                                  leak_precharge_, quiet, point_text({}, axes_.slews[i], axes_.loads[0]) + " CLK energy");
        clk_rise_energy.values[0][i] = to_pj(m.up.energy);
        clk_fall_energy.values[0][i] = to_pj(m.down.energy);
    }

    // data pins while CLK is low
    std::map<std::string, Pin> pins;
    for (const circuit::Port &p : spec_.ports) {
        if (p.direction != circuit::Direction::Input || p.name == "CLK") continue;
        Pin pin;
        pin.name = p.name;
        pin.direction = "input";
        Table rise = passive_table(axes_), fall = rise;
        std::vector<double> up, down;
        int bit = std::stoi(p.name.substr(1));
        CompareState high = p.name[0] == 'A' ? CompareState{1u << bit, 0} : CompareState{0, 1u << bit};
        double leak_high = leak_at(high, false);
        for (std::size_t i = 0; i < axes_.slews.size(); ++i) {
            data({});
            bench_.level("CLK", false);
            double quiet = 0.1 * ns;
            PairMeasure m = edge_pair(bench_, p.name, spec_.output, true, false, axes_.slews[i], axes_.loads[0],
                                      leak_high, leak_precharge_, quiet,
                                      point_text({}, axes_.slews[i], axes_.loads[0]) + " " + p.name + " energy");
            rise.values[0][i] = to_pj(m.up.energy);
            fall.values[0][i] = to_pj(m.down.energy);
            up.push_back(m.up.charge);
            down.push_back(m.down.charge);
        }
        input_capacitances(pin, spec_, axes_, up, down, v_);
        Power power;
        power.when = "!CLK";
        power.tables = {{"rise_power", rise}, {"fall_power", fall}};
        pin.power.push_back(power);
        pins[p.name] = pin;
    }

    mark("input energy and capacitance");

    // setup and hold: 3 by 3 for A0 and B0, one point for the other pins of each side
    const auto &cs = axes_.constraint_slews;
    struct Group {
        std::string type;
        Table rise, fall;
    };
    // Every search starts from a bracket extrapolated from the points of its table found so far,
    // and the B side's tables take their shape from the A side's. Setup searches the side state
    // that bound at the last point, at first the one that makes a mismatch, and only checks the
    // other one at its value, searching it too when it fails there.
    using Predictions = std::map<std::string, TablePrediction>;
    auto search = [&](const std::function<bool(double)> &works, Bracket start, double resolution,
                      const std::string &what) {
        Threshold found = search_threshold(works, start, resolution, search_limit, what);
        report_.searches.push_back({what, found.runs});
        return found.value;
    };
    auto measure_class = [&](int bit, bool a_side, Predictions &own, const Predictions *twins) {
        std::string pin = a_side ? a(bit) : b(bit), partner = a_side ? b(bit) : a(bit);
        Group setup{"setup_rising", constraint_table(axes_), constraint_table(axes_)};
        Group hold{"hold_falling", constraint_table(axes_), constraint_table(axes_)};
        for (const std::string check : {"setup", "hold"}) {
            double first = check == "setup" ? 0.05 * ns : 0;
            own.emplace(check + " rise", TablePrediction(cs, cs, first, twins ? &twins->at(check + " rise") : nullptr));
            own.emplace(check + " fall", TablePrediction(cs, cs, first, twins ? &twins->at(check + " fall") : nullptr,
                                                         &own.at(check + " rise")));
        }
        if (previous_)
            for (const auto &[name, type] : {std::pair{"setup", "setup_rising"}, std::pair{"hold", "hold_falling"}})
                for (bool rising : {true, false})
                    own.at(std::string(name) + (rising ? " rise" : " fall"))
                        .start_from(previous_constraints(previous_, pin, type,
                                                         rising ? "rise_constraint" : "fall_constraint", cs),
                                    2 * ps);
        auto search_table = [&](const std::function<bool(double)> &works, const TablePrediction &table,
                                std::size_t i, std::size_t j, const std::string &what) {
            bool earlier = table.from_earlier(i, j);
            if (earlier) ++report_.from_previous;
            return search(works, table.next(i, j), 2 * ps, what + (earlier ? ", from the previous library" : ""));
        };
        // partner level that bound last, starting with the one that makes a mismatch
        std::map<bool, bool> binding{{true, false}, {false, true}};
        for (std::size_t i = 0; i < cs.size(); ++i)
            for (std::size_t j = 0; j < cs.size(); ++j) {
                for (bool rising : {true, false}) {
                    const char *edge = rising ? "rising" : "falling";
                    char point[96];
                    std::snprintf(point, sizeof point, ", %.4g ns data and %.4g ns CLK transition", cs[i], cs[j]);
                    auto setup_text = [&](bool partner_high) {
                        return at_corner() + ": setup of " + pin + " " + edge + " with " + partner + "=" +
                               (partner_high ? "1" : "0") + point;
                    };
                    TablePrediction &setup_table = own.at(rising ? "setup rise" : "setup fall");
                    bool first = binding[rising];
                    DataChange c1{pin, partner, rising, first, cs[i], cs[j]};
                    DataChange c2{pin, partner, rising, !first, cs[i], cs[j]};
                    double value = search_table([&](double x) { return setup_works(c1, x); }, setup_table, i, j,
                                                setup_text(first));
                    if (!setup_works(c2, value)) {
                        double other = search([&](double x) { return setup_works(c2, x); },
                                              {value + 8 * ps, 8 * ps, true}, 2 * ps, setup_text(!first));
                        if (other > value) {
                            value = other;
                            binding[rising] = !first;
                        }
                    }
                    setup_table.found(i, j, value);
                    (rising ? setup.rise : setup.fall).values[i][j] = to_ns(value + guard);

                    // only a change to a mismatch can disturb after CLK falls
                    DataChange c{pin, partner, rising, !rising, cs[i], cs[j]};
                    TablePrediction &hold_table = own.at(rising ? "hold rise" : "hold fall");
                    double held = search_table([&](double h) { return hold_works(c, h); }, hold_table, i, j,
                                               at_corner() + ": hold of " + pin + " " + edge + point);
                    hold_table.found(i, j, held);
                    (rising ? hold.rise : hold.fall).values[i][j] = to_ns(held + guard);
                }
            }
        return std::make_pair(setup, hold);
    };
    // Another pin of the side runs at the side's value; where it fails, its own value is found
    // and the whole table of that check moves up by the excess, so that it holds for every pin.
    auto check_pin = [&](int bit, bool a_side, std::pair<Group, Group> &groups) {
        std::string pin = a_side ? a(bit) : b(bit), partner = a_side ? b(bit) : a(bit);
        auto cover = [&](Table &t, const std::function<bool(double)> &works, const std::string &what) {
            double value = t.values[1][1] * ns;
            if (works(value)) return;
            double own = search(works, {value, 5 * ps}, 1 * ps, what) + guard;
            for (auto &row : t.values)
                for (double &entry : row) entry += to_ns(own - value);
            char line[160];
            std::snprintf(line, sizeof line, "%s needs %.4f ns against %.4f ns, so its side's table moves up by %.1f ps",
                          what.c_str(), to_ns(own), to_ns(value), (own - value) / ps);
            report_.notes.push_back(line);
        };
        for (bool rising : {true, false}) {
            const char *edge = rising ? " rising" : " falling";
            for (bool partner_high : {false, true}) {
                DataChange c{pin, partner, rising, partner_high, cs[1], cs[1]};
                cover(rising ? groups.first.rise : groups.first.fall, [&](double x) { return setup_works(c, x); },
                      at_corner() + ": setup of " + pin + edge + " with " + partner + "=" + std::to_string(partner_high));
            }
            DataChange c{pin, partner, rising, !rising, cs[1], cs[1]};
            cover(rising ? groups.second.rise : groups.second.fall, [&](double x) { return hold_works(c, x); },
                  at_corner() + ": hold of " + pin + edge);
        }
    };
    Predictions a_tables, b_tables;
    for (bool a_side : {true, false}) {
        auto groups = a_side ? measure_class(0, true, a_tables, nullptr) : measure_class(0, false, b_tables, &a_tables);
        for (int bit = 1; bit < bits_; ++bit) check_pin(bit, a_side, groups);
        for (int bit = 0; bit < bits_; ++bit) {
            Pin &pin = pins[a_side ? a(bit) : b(bit)];
            for (const Group *g : {&groups.first, &groups.second}) {
                Timing t;
                t.related_pin = "CLK";
                t.timing_type = g->type;
                t.tables = {{"rise_constraint", g->rise}, {"fall_constraint", g->fall}};
                pin.timing.push_back(t);
            }
        }
    }

    mark("setup and hold");

    // CLK low width from the recovery of PN after every bit mismatched
    Table width = table("constrained_pin_transition", axes_.width_slews, "", {});
    // The low width is the larger of PN's recovery and the shortest low phase after which every
    // matching compare of width_matches stays quiet. A side that stays high through the switch keeps
    // its branch devices on, so the inner nodes that the mismatch discharged share charge with PN
    // in the next evaluate. Where every match already works a guard and a grid step short of the
    // recovery, the recovery is the entry and the search is left out. Otherwise the search starts
    // where the recovery plus the last point's excess over it predicts.
    double excess = std::nan("");
    for (std::size_t i = 0; i < axes_.width_slews.size(); ++i) {
        double slew = axes_.width_slews[i];
        double recovered = recovery(slew);
        std::vector<EveryCheck::Check> checks;
        for (const WidthMatch &match : width_matches)
            checks.push_back({match.text(), [&, match](double w) { return width_works(slew, w, match); }});
        EveryCheck works(checks);
        char line[200];
        double probe = recovered - guard - width_resolution;
        if (works(probe)) {
            std::snprintf(line, sizeof line, "CLK low width at %.4g ns: PN recovers in %.1f ps, every matching compare "
                          "already works at %.1f ps", slew, recovered / ps, probe / ps);
            report_.notes.push_back(line);
            width.values[0][i] = to_ns(recovered);
            continue;
        }
        std::snprintf(line, sizeof line, ": CLK low width at %.4g ns CLK transition", slew);
        Bracket start = std::isfinite(excess) ? Bracket{recovered + excess, 16 * ps} : Bracket{recovered, 20 * ps};
        double quiet = search(std::ref(works), start, width_resolution, at_corner() + line);
        excess = quiet - recovered;
        std::snprintf(line, sizeof line, "CLK low width at %.4g ns: PN recovers in %.1f ps, a matching compare needs "
                      "%.1f ps (%s binds)", slew, recovered / ps, quiet / ps, works.binding().c_str());
        report_.notes.push_back(line);
        width.values[0][i] = to_ns(std::max(recovered, quiet + guard));
    }
    mark("CLK low width");

    // pins
    for (const circuit::Port &p : spec_.ports) {
        if (p.direction != circuit::Direction::Input || p.name == "CLK") continue;
        cell.pins.push_back(pins[p.name]);
    }
    Pin clk;
    clk.name = "CLK";
    clk.direction = "input";
    clk.clock = true;
    input_capacitances(clk, spec_, axes_, up_charge, down_charge, v_);
    Timing pulse_width;
    pulse_width.related_pin = "CLK";
    pulse_width.timing_type = "min_pulse_width";
    pulse_width.tables = {{"fall_constraint", width}};
    clk.timing.push_back(pulse_width);
    Power clk_power;
    clk_power.when = match;
    clk_power.tables = {{"rise_power", clk_rise_energy}, {"fall_power", clk_fall_energy}};
    clk.power.push_back(clk_power);
    cell.pins.push_back(clk);

    Pin miss;
    miss.name = spec_.output;
    miss.direction = "output";
    miss.function = Expression(spec_.function).liberty();
    miss.max_capacitance = axes_.loads.back();
    Timing evaluate_arc, precharge_arc;
    evaluate_arc.related_pin = precharge_arc.related_pin = "CLK";
    evaluate_arc.timing_sense = precharge_arc.timing_sense = "non_unate";
    evaluate_arc.timing_type = "rising_edge";
    evaluate_arc.tables = {{"cell_rise", rise_delay}, {"rise_transition", rise_slew}};
    precharge_arc.timing_type = "falling_edge";
    precharge_arc.tables = {{"cell_fall", fall_delay}, {"fall_transition", fall_slew}};
    miss.timing = {evaluate_arc, precharge_arc};
    Power miss_power;
    miss_power.related_pin = "CLK";
    miss_power.tables = {{"rise_power", rise_energy}, {"fall_power", fall_energy}};
    miss.power.push_back(miss_power);
    cell.pins.push_back(miss);
    return cell;
}

bool footed(const CellSpec &spec) {
    bool clock = false;
    for (const circuit::Port &p : spec.ports) clock = clock || p.name == "CLK";
    return clock;
}

}  // namespace

std::pair<CompareState, CompareState> Characteriser::slowest_states(const CellSpec &spec, CellReport &report,
                                                                    double step) {
    report = CellReport{};
    report.cell = spec.name;
    if (!footed(spec)) throw std::runtime_error(spec.name + " has no CLK");
    Bench bench(session_, corner_, pdk_root_, spec, report);
    Axes axes = axes_for(spec.name);
    return Footed(bench, spec, axes, report).sweep(step);
}

namespace {

double process_cpu() {
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    auto seconds = [](const timeval &t) { return t.tv_sec + t.tv_usec * 1e-6; };
    return seconds(usage.ru_utime) + seconds(usage.ru_stime);
}

}  // namespace

Cell Characteriser::run(const CellSpec &spec, CellReport &report, const StepRecord *record, const Cell *previous) {
    auto start = std::chrono::steady_clock::now();
    double cpu_start = process_cpu();
    report = CellReport{};
    report.cell = spec.name;
    std::string sha = sim::sha256_of(spec.netlist);
    bool recorded = record && record->netlist_sha256 == sha;
    if (record && !recorded)
        report.notes.push_back("the recorded step study is of another netlist (sha256 " + record->netlist_sha256 +
                               "), so the step is studied again");
    Bench bench(session_, corner_, pdk_root_, spec, report);
    Axes axes = axes_for(spec.name);
    double step = recorded ? record->step : 0;
    // An earlier library is a start only for the netlist its step record was made on.
    if (previous && !recorded) {
        report.notes.push_back("the previous library's values are of another netlist or of none recorded, so the "
                               "searches start from their tables");
        previous = nullptr;
    }
    Cell cell = footed(spec) ? Footed(bench, spec, axes, report, step, previous).run()
                             : static_cell(bench, spec, axes, report, step);
    if (recorded) {
        report.step_lines = record->study;
        report.notes.insert(report.notes.begin(), "step from the study recorded for this netlist, not run again");
    }
    report.step_record = {report.step, sha, report.step_lines};
    report.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    report.cpu_seconds = process_cpu() - cpu_start;
    return cell;
}

std::map<std::string, StepRecord> read_step_records(const fs::path &file) {
    std::string name = file.string();
    toml::value root;
    try {
        root = toml::parse(name);
    } catch (const std::exception &error) {
        throw std::runtime_error(name + ": " + error.what());
    }
    if (!root.is_table()) throw std::runtime_error(name + " holds no table");
    std::map<std::string, StepRecord> records;
    for (const auto &[cell, entry] : root.as_table()) {
        std::string where = name + ": [" + cell + "]";
        if (!entry.is_table()) throw std::runtime_error(where + " is not a table");
        StepRecord record;
        const auto &step = entry.contains("step_ps") ? entry.at("step_ps") : toml::value();
        if (step.is_integer()) record.step = static_cast<double>(step.as_integer()) * ps;
        else if (step.is_floating()) record.step = step.as_floating() * ps;
        if (!(record.step > 0) || !std::isfinite(record.step))
            throw std::runtime_error(where + ": step_ps is not a positive number");
        if (!entry.contains("netlist_sha256") || !entry.at("netlist_sha256").is_string() ||
            !std::regex_match(entry.at("netlist_sha256").as_string(), std::regex("[0-9a-f]{64}")))
            throw std::runtime_error(where + ": netlist_sha256 is not 64 hex digits");
        record.netlist_sha256 = entry.at("netlist_sha256").as_string();
        if (!entry.contains("study") || !entry.at("study").is_array() || entry.at("study").as_array().empty())
            throw std::runtime_error(where + ": no study lines");
        for (const auto &line : entry.at("study").as_array()) {
            if (!line.is_string()) throw std::runtime_error(where + ": a study line is not text");
            record.study.push_back(line.as_string());
        }
        records[cell] = record;
    }
    return records;
}

std::string step_records_text(const std::map<std::string, StepRecord> &records, const std::string &corner) {
    std::ostringstream out;
    out << "# Generated by tarsize characterise at " << corner
        << ": the transient step of each cell, studied once on its extracted netlist; do not edit.\n";
    for (const auto &[cell, record] : records) {
        char step[32];
        std::snprintf(step, sizeof step, "%.6g", record.step / ps);
        out << "\n[" << cell << "]\nstep_ps = " << step << "\nnetlist_sha256 = \"" << record.netlist_sha256
            << "\"\nstudy = [\n";
        for (std::string line : record.study) {
            for (std::size_t at = line.find_first_of("\"\\"); at != std::string::npos; at = line.find_first_of("\"\\", at + 2))
                line.insert(at, "\\");
            out << "    \"" << line << "\",\n";
        }
        out << "]\n";
    }
    return out.str();
}

}  // namespace tarsize::charlib
