#pragma once

#include <algorithm>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "circuit/circuit.hpp"
#include "sim/corner.hpp"
#include "tech/tech.hpp"
#include "sizing/score.hpp"

namespace tarsize::sizing {

namespace fs = std::filesystem;

using Sizes = std::map<std::string, circuit::DeviceSize>;  // device class to size, nm

using circuit::read_sizes;

// Figures of one candidate at one corner. A figure that could not be made leaves a reason.
struct CornerFigures {
    std::string corner;
    std::vector<std::string> reasons;
    double delay_ps = 0, miss_low_pct = 0;
    std::string worst_state;
    double schematic_delay_ps = 0;
    double energy_vdd_fj = 0, energy_clk_fj = 0;
    double common_margin_pct = 0, single_margin_pct = 0, single_b_margin_pct = 0;
    int noise_probes = 0;
    double recovery_ps = 0;
    double quiet_peak_pct = 0;  // MISS in a match after a 0.5 ns CLK low that follows a mismatch
    double keeper_minus_single_pct = 0;  // smaller single margin with the keeper 2% narrower, picked sizes only
    double keeper_minus_ps = 0, keeper_plus_ps = 0;  // keeper width -2% and +2%, picked sizes only
    double cpu_seconds = 0;
    bool delays_only = false;  // only the evaluate and schematic delays were scored

    // the smaller of the A-side and B-side margins, and its side
    double single_side_margin() const { return std::min(single_margin_pct, single_b_margin_pct); }
    const char *weaker_side() const { return single_b_margin_pct < single_margin_pct ? "B" : "A"; }

    // requirements of every loop corner; empty when all hold
    std::vector<std::string> misses() const;
};

// The two netlists of a candidate. The loop scores every figure on the extracted one and keeps
// the schematic one for the pre-layout delay beside it.
struct Netlists {
    fs::path extracted;
    fs::path schematic;
};

const fs::path &scored_netlist(const Netlists &netlists);

struct Candidate {
    int index = 0;
    std::string change;  // what moved from the candidate it came from
    Sizes sizes;
    bool drawn = false;
    std::string reason;  // why it is infeasible, first reason only
    std::vector<CornerFigures> corners;
    std::string netlist_source;  // "extracted" or "schematic"
    fs::path netlist;
    std::string sha256;
    double area_um2 = 0, wl_um2 = 0, keeper_ratio = 0;

    bool feasible() const { return drawn && reason.empty(); }
    const CornerFigures &at(const std::string &corner) const;
    double objective() const;  // delay times energy per compare at tt, ps * fJ
};

// Every figure at one corner on one candidate's netlists, in this process's ngspice session. A
// figure that fails leaves its reason and the others still run, so an infeasible candidate is
// reported whole. KeeperStudy adds the delay at keeper width -2% and +2%; DelaysOnly scores the
// evaluate delay on both netlists and nothing else.
enum class Scope { All, KeeperStudy, DelaysOnly };

CornerFigures score_corner(const sim::Corner &corner, const fs::path &folder, const fs::path &pdk_root,
                           const std::string &cell, int bits, const Netlists &netlists, Scope scope, double low,
                           const std::string &kit = "ihp-sg13g2");

// One job per corner, each in a child process of its own with its own ngspice session, side by
// side. A job's result comes back as JSON, or the reason it failed, with the child's CPU time.
struct CornerRun {
    nlohmann::json result;
    std::string error;
    double cpu_seconds = 0;
};
using CornerJob = std::function<nlohmann::json(const sim::Corner &corner, const fs::path &folder)>;
std::vector<CornerRun> run_corners(const std::vector<sim::Corner> &corners, const fs::path &folder, const CornerJob &job);

// Every corner the loop judges: the specification's and those signoff/tarsize.toml adds.
std::vector<sim::Corner> loop_corners(const fs::path &limits, const fs::path &project);

// The first reason or unmet requirement over the corners becomes the candidate's reason.
void judge(Candidate &candidate);

// Keeper of ratio K against the branch and foot path of these sizes: W of at least 0.30 um,
// weakened by L from 0.13 um up, on the 5 nm grid.
circuit::DeviceSize keeper_for(double k, const Sizes &sizes);

struct LoopOptions {
    std::string cell = "tsz_mlfoot4_1";
    fs::path pdk_root;
    std::string kit = "ihp-sg13g2";
    fs::path template_file = "tech/template.toml";
    fs::path sizes_dir = "cells/sizes";
    fs::path precharge;  // the precharge record; empty for the one in sizes_dir
    fs::path run_folder = "build/loop";
    fs::path limits = "signoff/tarsize.limits.toml";
    fs::path project = "signoff/tarsize.toml";
    std::string signoff = "signoff";
    int count = 30;
};

class Loop {
  public:
    explicit Loop(LoopOptions options);

    // The committed sizes, scored with the keeper study, and both outputs rewritten. With
    // delays_only, the picks are made again from the evaluate delays alone.
    void rescore(bool delays_only = false);

    // K = 1, K = 2, then the free search from the best feasible start; outputs rewritten.
    void run();

    // Lines for the list of misses; empty when the loop ended well.
    const std::vector<std::string> &misses() const { return misses_; }

  private:
    Candidate score(const Sizes &sizes, const std::string &change, Scope scope);
    void write_outputs(const Candidate &pick, const std::string &scored_by, const std::string &stop);
    void write_report(const std::string &stop);
    std::string report_line(const Candidate &c) const;

    LoopOptions options_;
    std::vector<sim::Corner> corners_;
    std::optional<tech::Kit> kit_;
    std::optional<tech::Template> row_;
    double low_ = 0;  // CLK low phase of the evaluate stimulus
    std::vector<Candidate> candidates_;
    std::vector<std::string> misses_;
    std::vector<std::string> notes_;
    double cpu_seconds_ = 0;
    int bits_ = 4;
};

}  // namespace tarsize::sizing
