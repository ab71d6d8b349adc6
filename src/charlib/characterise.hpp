#pragma once

#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "charlib/liberty.hpp"
#include "circuit/circuit.hpp"
#include "sim/corner.hpp"
#include "sim/ngspice.hpp"

namespace tarsize::charlib {

namespace fs = std::filesystem;

// What the characteriser takes from a cell's generator.
struct CellSpec {
    std::string name;
    std::vector<circuit::Port> ports;
    std::string output;
    std::string function;  // Verilog syntax, as in the circuit description
    double area = 0;       // um2, the drawn boundary
    fs::path netlist;      // the extracted netlist that signoff simulates
    double low_phase = 0;  // s, CLK low phase of the single-rail state sweep (sim/standing.hpp)
    std::vector<std::string> held{};  // inputs that a device of the cell drives, such as a keeper's drain
};

// The circuit's inputs that are also a device's drain or source.
std::vector<std::string> held_inputs(const circuit::Circuit &circuit);

// Table axes in ns and pF. The delay axes are the kit's; the load axis reaches 0.3 pF times the
// drive strength, as in sg13g2_stdcell.
struct Axes {
    std::vector<double> slews{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
    std::vector<double> loads;
    std::vector<double> constraint_slews{0.0186, 0.51636, 2.5074};
    std::vector<double> width_slews{0.0186, 0.51636, 1.263, 2.5074};
    // A held input's keeper adds charge that grows with the edge. On tsz_hskeep_1 at tt a falling D
    // draws 5.6 fF at 0.0186 ns, 13.9 fF at 1.263 ns and 21.5 fF at 2.5074 ns. Stating the slowest
    // would slow every timed path into D, so a held input stops at 1.263 ns.
    double held_max_transition = 1.263;
};

Axes axes_for(const std::string &cell);

// Pin capacitances from the charge into the pin over each edge (C), by input transition of the
// axis, fastest first. The attributes are the fastest. A range runs from the least charge of the
// first low_spanned transitions to the most of the first high_spanned.
void pin_capacitances(Pin &pin, const std::vector<double> &rise, const std::vector<double> &fall, double v,
                      std::size_t low_spanned, std::size_t high_spanned);

// A transient step studied once on one extracted netlist, with the lines of its study.
struct StepRecord {
    double step = 0;  // s
    std::string netlist_sha256;
    std::vector<std::string> study;
};

// Step records by cell, as written to and read from a corner's steps.toml. A file that cannot be
// read, or an entry without a positive step, a 64-digit sha256 and its study, throws.
std::map<std::string, StepRecord> read_step_records(const fs::path &file);
std::string step_records_text(const std::map<std::string, StepRecord> &records, const std::string &corner);

// One cell at one corner: what was chosen and how long it took.
struct CellReport {
    std::string cell;
    StepRecord step_record;  // the step used, with its study, for the corner's steps.toml
    double seconds = 0;
    double cpu_seconds = 0;  // user and system time of the process
    int simulations = 0;
    std::vector<std::pair<std::string, int>> searches;  // each threshold search and its runs
    int from_previous = 0;  // searches that started at the value of an earlier library
    double step = 0;                      // chosen maximum transient step, s
    std::vector<std::string> step_lines;  // the comparison against 1 ps
    std::vector<std::string> notes;       // slowest states and other choices
};

// A data state of a footed match line: bit values of A and B.
struct CompareState {
    unsigned a = 0, b = 0;
    std::string text(int bits) const;
};

// Index of the slowest of measured delays; ties keep the first. An empty list or a delay that
// is not finite is an error.
std::size_t slowest(const std::vector<double> &delays, const std::string &what);

// Where a threshold search starts: centre minus and plus the half width. low_fails says that the
// lower edge is already known to fail, so it is not run again.
struct Bracket {
    double centre = 0;
    double half_width = 0;
    bool low_fails = false;
};

struct Threshold {
    double value = 0;
    int runs = 0;
};

// Smallest passing point on the grid of `resolution` (whole multiples of it) of a monotone test
// that fails below its threshold and passes at and above it. The bracket is snapped out to the
// grid and widened on the side where the threshold lies outside it, then bisected. Because the
// grid is fixed, the value does not depend on where the search started. At most `limit` runs.
Threshold search_threshold(const std::function<bool(double)> &passes, Bracket start, double resolution, int limit,
                           const std::string &what);

// Several monotone checks of one threshold, each failing below a threshold of its own, as one
// test for search_threshold: it passes where every check passes, so the search lands on the
// largest threshold. The checks run in order and stop at the first failure, so put the usual
// binder first. binding() names the check that failed at the longest point that failed.
class EveryCheck {
  public:
    using Check = std::pair<std::string, std::function<bool(double)>>;
    explicit EveryCheck(std::vector<Check> checks);
    bool operator()(double x);
    const std::string &binding() const { return binding_; }

  private:
    std::vector<Check> checks_;
    double longest_failing_ = -HUGE_VAL;
    std::string binding_;
};

// The values an earlier library of the same corner (the committed one) gives a setup or hold
// table, as the search found them: the entries less the guard that the characteriser adds, `axis`
// by `axis` (ns). All NaN where that library has no such cell, pin, check or table, or where the
// table has other axes.
std::vector<std::vector<double>> previous_constraints(const Cell *previous, const std::string &pin,
                                                      const std::string &timing_type, const std::string &table,
                                                      const std::vector<double> &axis);

// The bracket of a search that starts at an earlier value on its grid: that grid point and the
// one below, so that a threshold that has not moved takes two runs.
Bracket bracket_at(double value, double resolution);

// Brackets for the points of one constraint table, extrapolated from its points found so far.
// A table with a finished twin of the same shape (the other side of the segment) takes the
// twin's steps between points and its own offset from the twin instead. A table with a partner
// (the other data edge of the same check) takes the partner's steps along its first row. A
// point that an earlier library holds starts there instead, moved by as much as the last point
// found moved from its earlier value: one grid step, so that a threshold that has not moved takes
// two runs, and any other lands on the same grid point as from any start.
class TablePrediction {
  public:
    // the first point of a table, with no neighbour, searches this bracket
    static constexpr double first_half_width = 8e-12;

    TablePrediction(std::vector<double> rows, std::vector<double> columns, double first_guess,
                    const TablePrediction *twin = nullptr, const TablePrediction *partner = nullptr);

    // earlier values of this table, NaN where there is none, on the search's grid of `resolution`
    void start_from(std::vector<std::vector<double>> earlier, double resolution);
    bool from_earlier(std::size_t row, std::size_t column) const;

    Bracket next(std::size_t row, std::size_t column) const;
    void found(std::size_t row, std::size_t column, double value);
    bool known(std::size_t row, std::size_t column) const;
    double at(std::size_t row, std::size_t column) const;

  private:
    std::vector<double> rows_, columns_;
    double first_guess_;
    const TablePrediction *twin_, *partner_;
    std::vector<std::vector<double>> values_, earlier_;
    double resolution_ = 0;
    std::vector<std::pair<std::size_t, std::size_t>> order_;
};

class Characteriser {
  public:
    Characteriser(sim::Session &session, const sim::Corner &corner, const fs::path &pdk_root);

    // A record of the same netlist sets the step and no study runs; with any other record, or
    // none, the step is studied. Setup and hold searches start at `previous`'s values where it
    // has them (the same cell in an earlier library of the corner), and elsewhere at the
    // brackets extrapolated from the table. `previous` counts only with a step record of the
    // same netlist, since both were made from it.
    Cell run(const CellSpec &cell, CellReport &report, const StepRecord *record = nullptr,
             const Cell *previous = nullptr);

    // Footed cells only: the slowest single-mismatch states of the evaluate and precharge arcs,
    // at a given maximum step or, with 0, at the one the step study chooses.
    std::pair<CompareState, CompareState> slowest_states(const CellSpec &cell, CellReport &report, double step = 0);

  private:
    sim::Session &session_;
    sim::Corner corner_;
    fs::path pdk_root_;
};

}  // namespace tarsize::charlib
