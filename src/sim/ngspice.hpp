#pragma once

#include <filesystem>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "sim/measure.hpp"

namespace tarsize::sim {

namespace fs = std::filesystem;

class SimulationError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// One ngspice session through libngspice, loaded at run time. ngspice keeps its state in
// globals, so a process holds at most one session; corners run side by side as processes.
// Every line ngspice prints goes to run_folder/ngspice.log. The session runs the kit's
// .spiceinit commands (osdi models), one thread and no model check. No other .spiceinit is
// read, because the session writes a blank one into the run folder and starts ngspice there.
// That changes the working directory of the process while ngSpice_Init runs. Once ngspice has
// asked to exit, every call throws, and a new session loads the library afresh.
class Session {
  public:
    // library: path of libngspice.so; empty takes $NGSPICE_LIBRARY, then the usual names.
    Session(const fs::path &run_folder, const fs::path &pdk_root, const std::string &kit = "ihp-sg13g2",
            const fs::path &library = {});
    ~Session();
    Session(const Session &) = delete;
    Session &operator=(const Session &) = delete;

    // Runs one front-end command. Any line ngspice prints as an error during the command, or a
    // request of ngspice to exit, throws SimulationError with that line.
    void command(const std::string &line);

    // Writes the deck to run_folder/NAME.sp and sources it; the previous circuit is removed.
    // The file's title line is NAME, so the deck starts with its first netlist line. An
    // .include or .lib file named by an absolute path must exist, or the deck is not sourced.
    void load(const std::string &name, const std::vector<std::string> &deck);

    // tran with the given maximum internal step (s) and stop time (s), printing step = stop/1000.
    void tran(double max_step, double stop);

    // DC operating point.
    void op();

    // A vector of the last analysis (v(miss), i(vvdd)) against time; a missing vector or a
    // garbled one throws MeasureError.
    Waveform vector(const std::string &name) const;

    // A value of the last op (v(y), i(vvdd)).
    double scalar(const std::string &name) const;

    const fs::path &run_folder() const { return run_folder_; }

  private:
    struct State;

    fs::path run_folder_;
    std::unique_ptr<State> state_;
};

// Whether a line that ngspice prints (without its "stdout " or "stderr " tag) reports an error.
bool ngspice_error(const std::string &line);

}  // namespace tarsize::sim
