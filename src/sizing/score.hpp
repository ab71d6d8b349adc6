#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "circuit/circuit.hpp"
#include "sim/corner.hpp"
#include "sim/ngspice.hpp"
#include "sim/standing.hpp"
#include "sizing/figures.hpp"

namespace tarsize::sizing {

namespace fs = std::filesystem;

constexpr double clk_ramp = 50e-12;
constexpr double miss_load = 10e-15;

struct Evaluate {
    double miss_low_pct = 0;   // lowest MISS after 1 ns of evaluate, % of VDD
    std::string failure;       // set when some state does not evaluate; then no delay
    double delay = 0;          // s, slowest state
    std::string worst;         // that state
    std::vector<StateDelay> states;
};

enum class NoiseSide { Common, SingleA, SingleB };

struct Energy {
    double from_vdd = 0;  // J over one precharge and evaluate
    double from_clk = 0;  // J, VDD times the charge the CLK source delivers
};

// Figures of one match line at one corner, on one netlist. The deck names follow the figure.
class Scorer {
  public:
    Scorer(sim::Session &session, const sim::Corner &corner, const fs::path &pdk_root, const std::string &cell,
           int bits, const std::string &kit = "ihp-sg13g2");

    // CLK low phase of the evaluate stimulus, from the cell's precharge record
    void set_low_phase(double low) { standing_.low = low; }

    // Slowest single-mismatch state, with the data standing since the start of the low phase
    // (benches/mlfoot4_delay.sp). Without a list, sim::mismatch_states.
    Evaluate evaluate(const fs::path &netlist);
    Evaluate evaluate(const fs::path &netlist, const std::vector<sim::MismatchState> &states);

    // half the bits matching (A = 0011, B = 0000 for four bits), cycle from 2 ns to 4 ns
    Energy energy(const fs::path &netlist);

    // the pulse on every A and B input, on every A input with B low, or on every B input with A low
    NoiseSearch noise(const fs::path &netlist, NoiseSide side);

    // CLK falling (50%) to PN at 0.95 VDD after an evaluate in which every bit mismatched
    double recovery(const fs::path &netlist);

    // Highest MISS (% of VDD) in a matching compare that follows an all-mismatch compare after
    // a CLK low time of `low` (50% to 50%). The inputs switch to the match as CLK falls.
    double quiet_peak(const fs::path &netlist, double low);

  private:
    // model lines, the netlist and the supply; reads the cell's ports from the netlist
    std::vector<std::string> header(const std::string &title, const fs::path &netlist);

    // one instance xNAME with bit j's A and B on a(j) and b(j), and its 10 fF MISS load
    std::vector<std::string> cell(const std::string &name, const std::string &miss,
                                  const std::function<std::string(int)> &a,
                                  const std::function<std::string(int)> &b) const;

    sim::Session &session_;
    sim::Corner corner_;
    sim::StandingData standing_;
    fs::path pdk_root_;
    std::string kit_;
    std::string cell_;
    int bits_;
    std::vector<std::string> ports_;
};

// Ports of the .subckt of a cell in a netlist file, in order and in lower case.
std::vector<std::string> subckt_ports(const fs::path &netlist, const std::string &cell);

// The circuit as a SPICE netlist with the kit's sg13_lv devices and no layout, so the models
// take their own default diffusion (pre_layout = 1).
std::string schematic_netlist(const circuit::Circuit &circuit);

// A copy of a netlist with the keeper's width times `factor`. The keeper is the one PMOS whose
// gate is fb and whose drain or source is PN; none or several throws.
std::string scale_keeper(const std::string &netlist_text, double factor);

}  // namespace tarsize::sizing
