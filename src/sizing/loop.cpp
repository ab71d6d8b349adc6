#include "sizing/loop.hpp"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "cells/cells.hpp"
#include "geom/writers.hpp"
#include "sim/netlist.hpp"
#include "sim/ngspice.hpp"
#include "sim/standing.hpp"
#include "tech/tech.hpp"

namespace tarsize::sizing {

using geom::Coord;

namespace {

constexpr double ps = 1e-12, fj = 1e-15;
constexpr double noise_floor_pct = 40, evaluates_pct = 90, recovery_limit_ps = 500, quiet_limit_pct = 10;
constexpr double least_gain = 0.01;

std::string text_of(const fs::path &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path.string() + " does not exist");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path &path, const std::string &text) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::string quoted(const fs::path &path) { return "'" + path.string() + "'"; }

std::string fixed(double value, int digits) {
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string sizes_text(const Sizes &sizes, const std::string &first_line) {
    std::ostringstream out;
    out << first_line << "\n";
    for (const auto &[device, size] : sizes)
        out << "\n[" << device << "]\nw = " << fixed(geom::to_um(size.w), 3) << "\nl = " << fixed(geom::to_um(size.l), 3)
            << "\nng = " << size.ng << "\n";
    return out.str();
}

Coord on_grid(double um) { return static_cast<Coord>(std::lround(um * 200)) * 5; }

// one mismatching bit evaluates through MNA, MNBN and the foot in series
std::vector<std::pair<double, double>> evaluating_path(const Sizes &sizes) {
    std::vector<std::pair<double, double>> path;
    for (const char *device : {"MNA", "MNBN", "MNFOOT"})
        path.emplace_back(static_cast<double>(sizes.at(device).w), static_cast<double>(sizes.at(device).l));
    return path;
}

double ratio_of(const Sizes &sizes) {
    const circuit::DeviceSize &k = sizes.at("MPK");
    return keeper_ratio(k.w, k.l, evaluating_path(sizes));
}

}  // namespace

circuit::DeviceSize keeper_for(double k, const Sizes &sizes) {
    double wl = k / keeper_ratio(1, 1, evaluating_path(sizes));  // the keeper's W/L for this K
    double w = 0.30, l = w / wl;
    if (l < 0.13) {
        l = 0.13;
        w = wl * l;
    }
    return {on_grid(w), on_grid(l), 1};
}

namespace {

// One move of the free search: a change of one size class by one step, within its range.
struct Move {
    std::string name;
    std::function<bool(Sizes &, int direction)> apply;
};

bool set_width(Sizes &s, const std::vector<std::string> &devices, Coord step, Coord least, Coord most, int direction) {
    for (const std::string &d : devices) {
        circuit::DeviceSize &size = s.at(d);
        Coord finger = size.w / size.ng + direction * step;
        if (finger < least || finger > most) return false;
        size.w = finger * size.ng;
    }
    return true;
}

std::vector<Move> moves() {
    return {
        {"branch width", [](Sizes &s, int d) { return set_width(s, {"MNA", "MNAN", "MNB", "MNBN"}, 40, 300, 520, d); }},
        {"foot fingers",
         [](Sizes &s, int d) {
             circuit::DeviceSize &foot = s.at("MNFOOT");
             Coord finger = foot.w / foot.ng;
             int fingers = foot.ng + d;
             if (fingers < std::max(2, s.at("MPC").ng) || fingers > 4) return false;
             foot = {finger * fingers, foot.l, fingers};
             return true;
         }},
        {"precharge width", [](Sizes &s, int d) { return set_width(s, {"MPC"}, 80, 240, 640, d); }},
        {"keeper length",
         [](Sizes &s, int d) {
             circuit::DeviceSize &k = s.at("MPK");
             Coord l = k.l + d * 20;
             if (l < 130 || l > 400) return false;
             k.l = l;
             return true;
         }},
        {"output PMOS width", [](Sizes &s, int d) { return set_width(s, {"MPO"}, 120, 640, 1240, d); }},
    };
}

nlohmann::json figures_json(const CornerFigures &f) {
    return {{"corner", f.corner},
            {"reasons", f.reasons},
            {"delay_ps", f.delay_ps},
            {"miss_low_pct", f.miss_low_pct},
            {"worst_state", f.worst_state},
            {"schematic_delay_ps", f.schematic_delay_ps},
            {"energy_vdd_fj", f.energy_vdd_fj},
            {"energy_clk_fj", f.energy_clk_fj},
            {"common_margin_pct", f.common_margin_pct},
            {"single_margin_pct", f.single_margin_pct},
            {"single_b_margin_pct", f.single_b_margin_pct},
            {"noise_probes", f.noise_probes},
            {"recovery_ps", f.recovery_ps},
            {"quiet_peak_pct", f.quiet_peak_pct},
            {"keeper_minus_single_pct", f.keeper_minus_single_pct},
            {"keeper_minus_ps", f.keeper_minus_ps},
            {"keeper_plus_ps", f.keeper_plus_ps},
            {"delays_only", f.delays_only}};
}

CornerFigures figures_from(const nlohmann::json &j) {
    CornerFigures f;
    f.corner = j.at("corner").get<std::string>();
    f.reasons = j.at("reasons").get<std::vector<std::string>>();
    f.delay_ps = j.at("delay_ps").get<double>();
    f.miss_low_pct = j.at("miss_low_pct").get<double>();
    f.worst_state = j.at("worst_state").get<std::string>();
    f.schematic_delay_ps = j.at("schematic_delay_ps").get<double>();
    f.energy_vdd_fj = j.at("energy_vdd_fj").get<double>();
    f.energy_clk_fj = j.at("energy_clk_fj").get<double>();
    f.common_margin_pct = j.at("common_margin_pct").get<double>();
    f.single_margin_pct = j.at("single_margin_pct").get<double>();
    f.single_b_margin_pct = j.at("single_b_margin_pct").get<double>();
    f.noise_probes = j.at("noise_probes").get<int>();
    f.recovery_ps = j.at("recovery_ps").get<double>();
    f.quiet_peak_pct = j.at("quiet_peak_pct").get<double>();
    f.keeper_minus_single_pct = j.at("keeper_minus_single_pct").get<double>();
    f.keeper_minus_ps = j.at("keeper_minus_ps").get<double>();
    f.keeper_plus_ps = j.at("keeper_plus_ps").get<double>();
    f.delays_only = j.at("delays_only").get<bool>();
    return f;
}

}  // namespace

CornerFigures score_corner(const sim::Corner &corner, const fs::path &folder, const fs::path &pdk_root,
                           const std::string &cell, int bits, const Netlists &netlists, Scope scope, double low,
                           const std::string &kit) {
    CornerFigures f;
    f.corner = corner.name;
    f.delays_only = scope == Scope::DelaysOnly;
    sim::Session session(folder, pdk_root, kit);
    Scorer scorer(session, corner, pdk_root, cell, bits, kit);
    scorer.set_low_phase(low);
    const fs::path &netlist = scored_netlist(netlists);
    auto attempt = [&](const std::string &what, const std::function<void()> &step) {
        try {
            step();
        } catch (const std::exception &error) {
            f.reasons.push_back(what + " at " + corner.name + ": " + error.what());
        }
    };

    attempt("evaluate delay", [&] {
        Evaluate e = scorer.evaluate(netlist);
        f.miss_low_pct = e.miss_low_pct;
        if (!e.failure.empty()) throw Infeasible(e.failure);
        f.delay_ps = e.delay / ps;
        f.worst_state = e.worst;
    });
    attempt("schematic delay", [&] {
        Evaluate e = scorer.evaluate(netlists.schematic);
        if (!e.failure.empty()) throw Infeasible(e.failure);
        f.schematic_delay_ps = e.delay / ps;
    });
    if (f.delays_only) return f;
    attempt("energy", [&] {
        Energy e = scorer.energy(netlist);
        f.energy_vdd_fj = e.from_vdd / fj;
        f.energy_clk_fj = e.from_clk / fj;
    });
    attempt("common noise", [&] {
        NoiseSearch n = scorer.noise(netlist, NoiseSide::Common);
        f.common_margin_pct = n.margin_pct;
        f.noise_probes += n.probes;
    });
    attempt("single noise", [&] {
        NoiseSearch n = scorer.noise(netlist, NoiseSide::SingleA);
        f.single_margin_pct = n.margin_pct;
        f.noise_probes += n.probes;
    });
    attempt("single B noise", [&] {
        NoiseSearch n = scorer.noise(netlist, NoiseSide::SingleB);
        f.single_b_margin_pct = n.margin_pct;
        f.noise_probes += n.probes;
    });
    attempt("recovery", [&] { f.recovery_ps = scorer.recovery(netlist) / ps; });
    attempt("quiet compare", [&] { f.quiet_peak_pct = scorer.quiet_peak(netlist, recovery_limit_ps * ps); });
    if (scope == Scope::KeeperStudy) {
        std::string text = text_of(netlist);
        for (double factor : {0.98, 1.02}) {
            fs::path copy = folder / (factor < 1 ? "keeper_minus.spice" : "keeper_plus.spice");
            attempt(factor < 1 ? "keeper -2%" : "keeper +2%", [&] {
                write_text(copy, scale_keeper(text, factor));
                Evaluate e = scorer.evaluate(copy);
                if (!e.failure.empty()) throw Infeasible(e.failure);
                (factor < 1 ? f.keeper_minus_ps : f.keeper_plus_ps) = e.delay / ps;
                if (factor < 1)
                    f.keeper_minus_single_pct = std::min(scorer.noise(copy, NoiseSide::SingleA).margin_pct,
                                                         scorer.noise(copy, NoiseSide::SingleB).margin_pct);
            });
        }
    }
    return f;
}

std::vector<CornerRun> run_corners(const std::vector<sim::Corner> &corners, const fs::path &folder, const CornerJob &job) {
    std::vector<pid_t> children;
    for (const sim::Corner &corner : corners) {
        fs::path corner_folder = folder / corner.name;
        fs::create_directories(corner_folder);
        fs::remove(corner_folder / "result.json");
        fs::remove(corner_folder / "error.txt");
        std::cout.flush();
        pid_t pid = fork();
        if (pid < 0) throw std::runtime_error("fork failed");
        if (pid == 0) {
            int code = 0;
            try {
                write_text(corner_folder / "result.json", job(corner, corner_folder).dump(1));
            } catch (const std::exception &error) {
                std::ofstream(corner_folder / "error.txt") << error.what() << "\n";
                code = 1;
            }
            std::fflush(nullptr);
            _exit(code);
        }
        children.push_back(pid);
    }
    std::vector<CornerRun> runs(corners.size());
    for (std::size_t i = 0; i < children.size(); ++i) {
        int status = 0;
        struct rusage usage {};
        wait4(children[i], &status, 0, &usage);
        runs[i].cpu_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                              usage.ru_stime.tv_usec * 1e-6;
        fs::path corner_folder = folder / corners[i].name;
        try {
            if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
                throw std::runtime_error(fs::exists(corner_folder / "error.txt") ? text_of(corner_folder / "error.txt")
                                                                                 : "the process died");
            runs[i].result = nlohmann::json::parse(text_of(corner_folder / "result.json"));
        } catch (const std::exception &error) {
            runs[i].error = error.what();
        }
    }
    return runs;
}

std::vector<sim::Corner> loop_corners(const fs::path &limits, const fs::path &project) {
    std::vector<sim::Corner> corners = sim::read_corners(limits);
    for (const sim::Corner &c : sim::read_defined_corners(project)) corners.push_back(c);
    sim::find_corner(corners, "tt");
    return corners;
}

void judge(Candidate &c) {
    for (const CornerFigures &f : c.corners) {
        if (c.reason.empty() && !f.reasons.empty()) c.reason = f.reasons.front();
        std::vector<std::string> missed = f.misses();
        if (c.reason.empty() && f.reasons.empty() && !missed.empty()) c.reason = missed.front();
    }
}

const fs::path &scored_netlist(const Netlists &netlists) { return netlists.extracted; }

std::vector<std::string> CornerFigures::misses() const {
    std::vector<std::string> out;
    auto below = [&](double value, double floor, const std::string &what) {
        if (value < floor) out.push_back(what + " " + fixed(value, 1) + "% at " + corner + ", under " + fixed(floor, 0) + "%");
    };
    below(miss_low_pct, evaluates_pct, "MISS at the end of evaluate");
    if (delays_only) return out;
    below(common_margin_pct, noise_floor_pct, "common margin");
    below(single_side_margin(), noise_floor_pct, std::string("single margin (") + weaker_side() + " side)");
    if (recovery_ps > recovery_limit_ps)
        out.push_back("recovery " + fixed(recovery_ps, 0) + " ps at " + corner + ", over " + fixed(recovery_limit_ps, 0) + " ps");
    if (quiet_peak_pct >= quiet_limit_pct)
        out.push_back("MISS at " + fixed(quiet_peak_pct, 1) + "% of VDD in a match after a " + fixed(recovery_limit_ps, 0) +
                      " ps CLK low at " + corner + ", not under " + fixed(quiet_limit_pct, 0) + "%");
    return out;
}

const CornerFigures &Candidate::at(const std::string &corner) const {
    for (const CornerFigures &f : corners)
        if (f.corner == corner) return f;
    throw std::runtime_error("candidate " + std::to_string(index) + " has no figures at " + corner);
}

double Candidate::objective() const {
    const CornerFigures &tt = at("tt");
    return tt.delay_ps * (tt.energy_vdd_fj + tt.energy_clk_fj);
}

Loop::Loop(LoopOptions options) : options_(std::move(options)) {
    if (options_.cell != "tsz_mlfoot4_1") throw std::runtime_error("the loop sizes tsz_mlfoot4_1 only, not " + options_.cell);
    if (options_.pdk_root.empty()) options_.pdk_root = tech::pdk_root_from_env();
    kit_.emplace(tech::Kit::load(options_.pdk_root, options_.kit));
    row_.emplace(tech::Template::load(options_.template_file));
    // every corner that signoff runs the rows at, so that each has its pick
    corners_ = loop_corners(options_.limits, options_.project);
    if (options_.precharge.empty()) options_.precharge = options_.sizes_dir / (options_.cell + ".precharge.toml");
    low_ = sim::read_low_phase(options_.precharge);
}

Candidate Loop::score(const Sizes &sizes, const std::string &change, Scope scope) {
    Candidate c;
    c.index = static_cast<int>(candidates_.size());
    c.change = change;
    c.sizes = sizes;
    c.keeper_ratio = ratio_of(sizes);
    char name[16];
    std::snprintf(name, sizeof name, "c%02d", c.index);
    fs::path folder = fs::absolute(options_.run_folder / options_.cell / name);
    fs::remove_all(folder);
    for (const char *sub : {"gds", "cdl", "extracted"}) fs::create_directories(folder / sub);
    std::cout << name << " " << change << ": K = " << fixed(c.keeper_ratio, 2) << std::endl;

    // draw
    fs::path sizes_file = folder / "sizes.toml";
    write_text(sizes_file, sizes_text(sizes, "# candidate " + std::to_string(c.index) + " of tarsize loop: " + change));
    const tech::Kit &kit = *kit_;
    const tech::Template &row = *row_;
    std::optional<cells::CellViews> drawn;
    try {
        drawn.emplace(cells::generators().at(options_.cell)(kit, row, sizes_file));
    } catch (const std::exception &error) {
        c.reason = std::string("the generator refuses it: ") + error.what();
        candidates_.push_back(c);
        return c;
    }
    const cells::CellViews &views = *drawn;
    auto lookup = [&kit](const std::string &layer) {
        tech::LayerNumber n = kit.layers.at(layer);
        return geom::LayerPair{n.layer, n.datatype};
    };
    geom::write_gds(folder / "gds" / (options_.cell + ".gds"), "tarsize", views.layout, lookup);
    write_text(folder / "cdl" / (options_.cell + ".cdl"), circuit::cdl(views.circuit));
    Netlists netlists{folder / "extracted" / (options_.cell + ".spice"), folder / "schematic.spice"};
    write_text(netlists.schematic, schematic_netlist(views.circuit));
    c.area_um2 = geom::to_um(views.width) * geom::to_um(row.height);
    for (const circuit::Mos &m : views.circuit.devices) c.wl_um2 += geom::to_um(m.w) * geom::to_um(m.l);
    c.drawn = true;

    // extract in this candidate's own folder and configuration
    std::ostringstream config;
    config << "# tarsize loop, candidate " << c.index << "\nkind = \"cells\"\nkit = \"" << options_.kit
           << "\"\nname = \"loop_" << name << "\"\n";
    for (const sim::Corner &corner : corners_)
        if (corner.name == "tt" || corner.name == "ss")
            config << "\n[[corner]]\nname = \"" << corner.name << "\"\nprocess = \"" << corner.process
                   << "\"\nvdd = " << corner.vdd << "\ntemp = " << corner.temp << "\n";
    config << "\n[library]\ncells = [\"" << options_.cell << "\"]\nlayout = \"" << (folder / "gds").string()
           << "/{cell}.gds\"\nschematic = \"" << (folder / "cdl").string() << "/{cell}.cdl\"\n";
    write_text(folder / "extract.toml", config.str());
    std::string command = options_.signoff + " extract " + quoted(folder / "extract.toml") + " " + options_.cell +
                          " -j 1 --out " + quoted(folder / "extract-log") + " --to " + quoted(folder / "extracted") +
                          " > " + quoted(folder / "extract.log") + " 2>&1";
    if (std::system(command.c_str()) != 0 || !fs::exists(netlists.extracted)) {
        c.reason = "signoff extract failed; see " + (folder / "extract.log").string();
        candidates_.push_back(c);
        return c;
    }

    const fs::path &netlist = scored_netlist(netlists);
    c.netlist = netlist;
    c.netlist_source = netlist == netlists.extracted ? "extracted" : "schematic";
    c.sha256 = sim::sha256_of(netlist);

    std::vector<CornerRun> runs = run_corners(corners_, folder, [&](const sim::Corner &corner, const fs::path &at) {
        return figures_json(score_corner(corner, at, options_.pdk_root, options_.cell, bits_, netlists, scope, low_,
                                         options_.kit));
    });
    for (std::size_t i = 0; i < runs.size(); ++i) {
        CornerFigures f;
        f.corner = corners_[i].name;
        try {
            if (!runs[i].error.empty()) throw std::runtime_error(runs[i].error);
            f = figures_from(runs[i].result);
        } catch (const std::exception &error) {
            f.reasons.push_back("scoring at " + corners_[i].name + " failed: " + error.what());
        }
        f.cpu_seconds = runs[i].cpu_seconds;
        cpu_seconds_ += runs[i].cpu_seconds;
        c.corners.push_back(f);
    }

    judge(c);
    candidates_.push_back(c);
    std::cout << "  " << report_line(c) << std::endl;
    return c;
}

std::string Loop::report_line(const Candidate &c) const {
    std::ostringstream out;
    char head[64];
    std::snprintf(head, sizeof head, "c%02d K=%.2f", c.index, c.keeper_ratio);
    out << head;
    if (!c.drawn || c.corners.empty()) return out.str() + " not scored: " + c.reason;
    for (const CornerFigures &f : c.corners) {
        char text[200];
        std::snprintf(text, sizeof text,
                      " | %s %.1f ps %.1f+%.1f fJ cm %.1f sm %.1f/%.1f rec %.0f ps quiet %.1f%% miss %.0f%%",
                      f.corner.c_str(), f.delay_ps, f.energy_vdd_fj, f.energy_clk_fj, f.common_margin_pct,
                      f.single_margin_pct, f.single_b_margin_pct, f.recovery_ps, f.quiet_peak_pct, f.miss_low_pct);
        out << text;
    }
    if (c.feasible()) out << " | objective " << fixed(c.objective(), 0) << " ps*fJ";
    else out << " | infeasible: " << c.reason;
    return out.str();
}

void Loop::rescore(bool delays_only) {
    fs::path file = options_.sizes_dir / (options_.cell + ".toml");
    Candidate c = score(read_sizes(file), "committed sizes", delays_only ? Scope::DelaysOnly : Scope::KeeperStudy);
    if (!c.feasible()) misses_.push_back(options_.cell + ": the committed sizes are infeasible: " + c.reason);
    if (c.drawn && !c.corners.empty())
        write_outputs(c, delays_only ? "rescore of the delays" : "rescore", "re-scored only");
}

void Loop::run() {
    Sizes start = read_sizes(options_.sizes_dir / (options_.cell + ".toml"));
    score(start, "committed sizes", Scope::All);

    // the paper's keeper points, K against the whole evaluating path
    for (double k : {1.0, 2.0}) {
        Sizes s = start;
        s.at("MPK") = keeper_for(k, start);
        score(s, "keeper at K = " + fixed(k, 0), Scope::All);
    }

    std::vector<Score> scores;
    for (const Candidate &c : candidates_) scores.push_back({c.feasible(), c.feasible() ? c.objective() : 0});
    std::optional<std::size_t> best = best_feasible(scores);
    std::string stop;
    bool improving = false;
    if (best) {
        std::set<std::string> seen;
        for (const Candidate &c : candidates_) seen.insert(sizes_text(c.sizes, ""));
        std::size_t current = *best;
        while (stop.empty()) {
            double before = candidates_[current].objective();
            for (const Move &move : moves()) {
                for (int direction : {+1, -1}) {
                    Sizes s = candidates_[current].sizes;
                    if (!move.apply(s, direction) || !seen.insert(sizes_text(s, "")).second) continue;
                    if (static_cast<int>(candidates_.size()) >= options_.count) {
                        stop = "count of " + std::to_string(options_.count) + " candidates";
                        break;
                    }
                    std::string change = move.name + (direction > 0 ? " up" : " down") + " from c" +
                                         (current < 10 ? "0" : "") + std::to_string(current);
                    Candidate c = score(s, change, Scope::All);
                    if (c.feasible() && c.objective() < candidates_[current].objective()) {
                        current = static_cast<std::size_t>(c.index);
                        break;
                    }
                }
                if (!stop.empty()) break;
            }
            double gain = (before - candidates_[current].objective()) / before;
            improving = gain >= least_gain;
            if (stop.empty() && !improving) stop = "a pass over every move gained " + fixed(100 * gain, 2) + "%, under 1%";
        }
        best = current;
    } else {
        stop = "no feasible start";
    }

    if (!best) {
        const Candidate &last = candidates_.back();
        misses_.push_back(options_.cell + ": no feasible candidate; last " + report_line(last));
        write_report(stop);
        return;
    }
    if (improving) misses_.push_back(options_.cell + ": stopped at the count while still improving; last pick " +
                                     report_line(candidates_[*best]));

    // the pick again, with the keeper study
    Candidate pick = score(candidates_[*best].sizes, "the pick (c" + std::to_string(*best) + ") with the keeper study",
                           Scope::KeeperStudy);
    if (!pick.feasible()) misses_.push_back(options_.cell + ": the pick is infeasible on its second scoring: " + pick.reason);
    for (const CornerFigures &f : pick.corners)
        if (f.keeper_minus_single_pct < noise_floor_pct)
            notes_.push_back("smaller single margin " + fixed(f.keeper_minus_single_pct, 1) + "% at " + f.corner +
                             " with the keeper 2% narrower, under " + fixed(noise_floor_pct, 0) + "%");
    write_outputs(pick, "loop", stop);
    write_report(stop);
}

void Loop::write_outputs(const Candidate &pick, const std::string &scored_by, const std::string &stop) {
    if (!pick.drawn || pick.corners.empty()) throw std::runtime_error("the pick was never scored: " + pick.reason);
    std::ostringstream out;
    out << sizes_text(pick.sizes, "# Generated by tarsize loop (" + scored_by +
                                      ") from the netlist of signoff extract; do not edit. `make loop` remakes it.");
    out << "\n[netlist]\nsource = \"" << pick.netlist_source << "\"\nfile = \""
        << fs::relative(pick.netlist, fs::current_path()).string() << "\"\nsha256 = \"" << pick.sha256 << "\"\n";
    out << "\n[loop]\nscored_by = \"" << scored_by << "\"\nstop = \"" << stop << "\"\ncandidates = " << candidates_.size()
        << "\ncpu_seconds = " << fixed(cpu_seconds_, 0) << "\nkeeper_ratio = " << fixed(pick.keeper_ratio, 3)
        << "\nfeasible = " << (pick.feasible() ? "true" : "false") << "\n";
    if (!pick.reason.empty()) out << "reason = \"" << pick.reason << "\"\n";
    out << "\n[area]\nboundary_um2 = " << fixed(pick.area_um2, 3) << "\nsum_wl_um2 = " << fixed(pick.wl_um2, 4) << "\n";
    for (const CornerFigures &f : pick.corners) {
        out << "\n[figures." << f.corner << "]\n";
        out << "delay_ps = " << fixed(f.delay_ps, 1) << "\nschematic_delay_ps = " << fixed(f.schematic_delay_ps, 1)
            << "\nworst_state = \"" << f.worst_state << "\"\nmiss_low_pct = " << fixed(f.miss_low_pct, 1) << "\n";
        if (!f.delays_only)
            out << "energy_vdd_fj = " << fixed(f.energy_vdd_fj, 2) << "\nenergy_clk_fj = " << fixed(f.energy_clk_fj, 2)
            << "\ncommon_margin_pct = " << fixed(f.common_margin_pct, 1)
            << "\nsingle_margin_pct = " << fixed(f.single_margin_pct, 1)
            << "\nsingle_b_margin_pct = " << fixed(f.single_b_margin_pct, 1) << "\nrecovery_ps = " << fixed(f.recovery_ps, 1)
            << "\nquiet_peak_pct = " << fixed(f.quiet_peak_pct, 2)
            << "\nkeeper_minus2_single_margin_pct = " << fixed(f.keeper_minus_single_pct, 1)
            << "\nkeeper_minus2_delay_ps = " << fixed(f.keeper_minus_ps, 1)
            << "\nkeeper_plus2_delay_ps = " << fixed(f.keeper_plus_ps, 1) << "\n";
        if (!f.reasons.empty()) {
            out << "reasons = [";
            for (std::size_t i = 0; i < f.reasons.size(); ++i) out << (i ? ", " : "") << nlohmann::json(f.reasons[i]).dump();
            out << "]\n";
        }
    }
    write_text(options_.sizes_dir / (options_.cell + ".toml"), out.str());

    // a corner without a delay gets no pick, and then no corner does
    for (const CornerFigures &f : pick.corners)
        if (!(f.delay_ps > 0)) {
            misses_.push_back(options_.cell + ": no picks file, because the pick has no delay at " + f.corner);
            fs::remove(options_.sizes_dir / (options_.cell + ".picks.sp"));
            return;
        }
    std::ostringstream picks;
    picks << "* Generated by tarsize loop (" << scored_by
          << ") from the netlist of the picked sizes; do not edit. Evaluate delay per corner, ps.\n";
    for (const CornerFigures &f : pick.corners)
        picks << ".param pick_" << f.corner << "_ps = " << fixed(f.delay_ps, 2) << "\n";
    write_text(options_.sizes_dir / (options_.cell + ".picks.sp"), picks.str());
}

void Loop::write_report(const std::string &stop) {
    std::ostringstream out;
    out << "Generated by tarsize loop for " << options_.cell << "; do not edit.\n";
    out << "candidates " << candidates_.size() << ", cpu " << fixed(cpu_seconds_, 0) << " s, stop: " << stop << "\n";
    std::map<std::string, double> by_corner;
    for (const Candidate &c : candidates_)
        for (const CornerFigures &f : c.corners) by_corner[f.corner] += f.cpu_seconds;
    out << "cpu by corner:";
    for (const sim::Corner &corner : corners_) out << " " << corner.name << " " << fixed(by_corner[corner.name], 0) << " s";
    out << "\n";
    for (const Candidate &c : candidates_) out << c.change << "\n  " << report_line(c) << "\n";
    for (const std::string &n : notes_) out << "note: " << n << "\n";
    for (const std::string &m : misses_) out << "miss: " << m << "\n";
    write_text(options_.run_folder / options_.cell / "report.txt", out.str());
    write_text(options_.sizes_dir / (options_.cell + ".loop.txt"), out.str());
}

}  // namespace tarsize::sizing
