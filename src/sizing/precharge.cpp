#include "sizing/precharge.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include <nlohmann/json.hpp>

#include "sim/netlist.hpp"
#include "sim/ngspice.hpp"
#include "sim/standing.hpp"
#include "sizing/loop.hpp"
#include "sizing/score.hpp"
#include "tech/tech.hpp"

namespace tarsize::sizing {

namespace {

constexpr double ps = 1e-12;
constexpr int bits = 4;

long long in_ps(double seconds) { return std::llround(seconds / ps); }

std::string fixed(double value, int digits) {
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// the slowest state at one low phase, or the reason there is none
Evaluate slowest_at(Scorer &scorer, const fs::path &netlist, double low, const std::vector<sim::MismatchState> &states) {
    scorer.set_low_phase(low);
    Evaluate e = scorer.evaluate(netlist, states);
    if (!e.failure.empty()) throw Infeasible(e.failure);
    return e;
}

}  // namespace

std::vector<std::string> precharge_study(PrechargeOptions options) {
    if (options.pdk_root.empty()) options.pdk_root = tech::pdk_root_from_env();
    if (options.netlist.empty()) options.netlist = fs::path("build/extracted") / (options.cell + ".spice");
    options.netlist = fs::absolute(options.netlist);
    if (!fs::is_regular_file(options.netlist)) throw std::runtime_error("netlist " + options.netlist.string() + " does not exist");
    std::vector<sim::Corner> corners = loop_corners(options.limits, options.project);
    fs::path folder = fs::absolute(options.run_folder / options.cell);
    fs::remove_all(folder);
    fs::create_directories(folder);

    // least low phase of each corner
    std::vector<CornerRun> least = run_corners(corners, folder / "least", [&](const sim::Corner &corner, const fs::path &at) {
        sim::Session session(at, options.pdk_root, options.kit);
        Scorer scorer(session, corner, options.pdk_root, options.cell, bits, options.kit);
        nlohmann::json probes = nlohmann::json::array();
        sim::LowChoice choice = sim::choose_low_phase(
            [&](double low) {
                Evaluate e = slowest_at(scorer, options.netlist, low, sim::mismatch_states(bits));
                probes.push_back({{"low_ps", in_ps(low)}, {"delay_ps", e.delay / ps}, {"worst", e.worst}});
                std::cout << corner.name << ": low phase " << fixed(low * 1e9, 1) << " ns, " << e.worst << " "
                          << fixed(e.delay / ps, 2) << " ps" << std::endl;
                return e.delay;
            },
            low_start, low_grid, low_tolerance, low_doublings);
        return nlohmann::json{{"low_ps", in_ps(choice.low)}, {"probes", probes}};
    });
    double cpu = 0;
    long long low_ps = 0;
    std::vector<std::string> failures;
    for (std::size_t i = 0; i < corners.size(); ++i) {
        cpu += least[i].cpu_seconds;
        if (!least[i].error.empty()) failures.push_back(corners[i].name + ": " + least[i].error);
        else low_ps = std::max(low_ps, least[i].result.at("low_ps").get<long long>());
    }
    if (!failures.empty()) throw std::runtime_error("precharge study: " + failures.front());
    double low = low_ps * ps;
    std::map<std::string, nlohmann::json> probes_at;
    for (std::size_t i = 0; i < corners.size(); ++i) probes_at[corners[i].name] = least[i].result.at("probes");

    // the doubling run and the sweep over every pattern at the chosen phase
    std::vector<CornerRun> chosen = run_corners(corners, folder / "chosen", [&](const sim::Corner &corner, const fs::path &at) {
        const nlohmann::json &probes = probes_at.at(corner.name);
        auto known = [&](double t) -> const nlohmann::json * {
            for (const nlohmann::json &p : probes)
                if (p.at("low_ps").get<long long>() == in_ps(t)) return &p;
            return nullptr;
        };
        sim::Session session(at, options.pdk_root, options.kit);
        Scorer scorer(session, corner, options.pdk_root, options.cell, bits, options.kit);
        nlohmann::json result;
        for (double t : {low, 2 * low}) {
            std::string key = t == low ? "at_low" : "at_double";
            if (const nlohmann::json *p = known(t)) {
                result[key] = {{"delay_ps", p->at("delay_ps")}, {"worst", p->at("worst")}};
                continue;
            }
            Evaluate e = slowest_at(scorer, options.netlist, t, sim::mismatch_states(bits));
            result[key] = {{"delay_ps", e.delay / ps}, {"worst", e.worst}};
        }
        Evaluate sweep = slowest_at(scorer, options.netlist, low, sim::every_mismatch_state(bits));
        nlohmann::json states = nlohmann::json::object();
        for (const StateDelay &d : sweep.states) states[d.state] = *d.delay / ps;
        result["sweep"] = {{"worst", sweep.worst}, {"delay_ps", sweep.delay / ps}, {"states", states}};
        return result;
    });

    // the record
    std::ostringstream out;
    out << "# Generated by tarsize precharge from the netlist of signoff extract; do not edit. `make precharge` "
           "remakes it.\n\n[stimulus]\nlow_ps = "
        << low_ps << "\n\n[netlist]\nfile = \"" << fs::relative(options.netlist, fs::current_path()).string()
        << "\"\nsha256 = \"" << sim::sha256_of(options.netlist) << "\"\n";
    std::vector<std::string> lines;
    std::ostringstream table, sweeps;
    for (std::size_t i = 0; i < corners.size(); ++i) {
        cpu += chosen[i].cpu_seconds;
        if (!chosen[i].error.empty()) {
            failures.push_back(corners[i].name + ": " + chosen[i].error);
            continue;
        }
        const nlohmann::json &r = chosen[i].result, &l = least[i].result;
        double at_low = r.at("at_low").at("delay_ps"), doubled = r.at("at_double").at("delay_ps");
        std::string set_worst = r.at("at_low").at("worst"), sweep_worst = r.at("sweep").at("worst");
        double sweep_delay = r.at("sweep").at("delay_ps");
        table << "\n\n[corner." << corners[i].name << "]\nleast_low_ps = " << l.at("low_ps").get<long long>()
            << "\nprobes = [";
        bool first = true;
        for (const nlohmann::json &p : l.at("probes")) {
            table << (first ? "" : ", ") << "[" << p.at("low_ps").get<long long>() << ", "
                << fixed(p.at("delay_ps").get<double>(), 2) << "]";
            first = false;
        }
        table << "]\ncpu_seconds = " << fixed(least[i].cpu_seconds + chosen[i].cpu_seconds, 0)
              << "\ndelay_ps = " << fixed(at_low, 2) << "\ndoubled_ps = " << fixed(doubled, 2) << "\nworst_state = \""
            << set_worst << "\"\nsweep_worst_state = \"" << sweep_worst << "\"\nsweep_delay_ps = " << fixed(sweep_delay, 2);
        sweeps << "\n\n[sweep." << corners[i].name << "]";
        for (const auto &[state, delay] : r.at("sweep").at("states").items())
            sweeps << "\n" << state << " = " << fixed(delay.get<double>(), 2);

        lines.push_back(corners[i].name + ": least low phase " + fixed(l.at("low_ps").get<double>() / 1000, 1) + " ns; at " +
                        fixed(low_ps / 1000.0, 1) + " ns " + set_worst + " " + fixed(at_low, 2) + " ps, doubled " +
                        fixed(doubled, 2) + " ps (" + fixed(doubled - at_low, 2) + "); every pattern: " + sweep_worst +
                        " " + fixed(sweep_delay, 2) + " ps");
        if (std::fabs(doubled - at_low) >= low_tolerance / ps)
            failures.push_back(corners[i].name + ": doubling the chosen phase moves the delay by " + fixed(doubled - at_low, 2) + " ps");
        double set_slowest = 0;
        for (const sim::MismatchState &state : sim::mismatch_states(bits))
            set_slowest = std::max(set_slowest, r.at("sweep").at("states").at(state.name(bits)).get<double>());
        if (sweep_delay > set_slowest)
            failures.push_back(corners[i].name + ": " + sweep_worst + " is slower than every state of the set, by " +
                               fixed(sweep_delay - set_slowest, 3) + " ps");
    }
    out << "\n[study]\nstart_ps = " << in_ps(low_start) << "\ngrid_ps = " << in_ps(low_grid)
        << "\ntolerance_ps = " << fixed(low_tolerance / ps, 1) << "\ncpu_seconds = " << fixed(cpu, 0);
    std::string text = out.str() + table.str();
    lines.push_back("CPU " + fixed(cpu, 0) + " s");
    if (!failures.empty()) {
        for (const std::string &f : failures) lines.push_back("miss: " + f);
        std::ofstream(folder / "record.toml") << text << sweeps.str() << "\n";
        throw std::runtime_error("precharge study: " + failures.front() + " (record in " + (folder / "record.toml").string() + ")");
    }
    fs::create_directories(options.sizes_dir);
    fs::path record = options.sizes_dir / (options.cell + ".precharge.toml");
    std::ofstream file(record);
    file << text << sweeps.str() << "\n";
    if (!file) throw std::runtime_error("cannot write " + record.string());
    return lines;
}

}  // namespace tarsize::sizing
