#include "sim/ngspice.hpp"
#include "sim/netlist.hpp"

#include <dlfcn.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <ngspice/sharedspice.h>

namespace tarsize::sim {

namespace {

std::atomic<bool> session_open{false};

std::string trim(const std::string &text) {
    auto begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return "";
    auto end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

bool starts_with(const std::string &text, const std::string &head) { return text.compare(0, head.size(), head) == 0; }

bool contains(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

void replace_all(std::string &text, const std::string &from, const std::string &to) {
    for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
}

std::string number_text(double value) { return spice_number(value); }

// drops the "stdout " or "stderr " tag of a libngspice line
std::string untagged(const std::string &line) {
    if (starts_with(line, "stdout ") || starts_with(line, "stderr ")) return line.substr(7);
    return line;
}

class Claim {
  public:
    Claim() {
        if (session_open.exchange(true))
            throw SimulationError("an ngspice session is already open in this process, and ngspice keeps its "
                                  "state in globals");
    }
    ~Claim() { session_open = false; }
    Claim(const Claim &) = delete;
    Claim &operator=(const Claim &) = delete;
};

class Library {
  public:
    explicit Library(const fs::path &requested) {
        std::vector<std::string> names;
        const char *from_environment = std::getenv("NGSPICE_LIBRARY");
        if (!requested.empty())
            names = {requested.string()};
        else if (from_environment && *from_environment)
            names = {from_environment};
        else
            names = {"libngspice.so.0", "libngspice.so"};

        std::string failures;
        for (const std::string &name : names) {
            handle_ = dlopen(name.c_str(), RTLD_NOW | RTLD_LOCAL);
            if (handle_) return;
            const char *reason = dlerror();
            failures += "\n  " + (reason ? std::string(reason) : name);
        }
        throw SimulationError("cannot load libngspice:" + failures);
    }
    ~Library() {
        if (handle_) dlclose(handle_);
    }
    Library(const Library &) = delete;
    Library &operator=(const Library &) = delete;

    template <typename Function>
    Function *symbol(const char *name) const {
        void *address = dlsym(handle_, name);
        if (!address) throw SimulationError(std::string("libngspice has no symbol ") + name);
        return reinterpret_cast<Function *>(address);
    }

  private:
    void *handle_ = nullptr;
};

class WorkingFolder {
  public:
    explicit WorkingFolder(const fs::path &folder) : previous_(fs::current_path()) { fs::current_path(folder); }
    ~WorkingFolder() {
        std::error_code ignored;
        fs::current_path(previous_, ignored);
    }
    WorkingFolder(const WorkingFolder &) = delete;
    WorkingFolder &operator=(const WorkingFolder &) = delete;

  private:
    fs::path previous_;
};

std::vector<std::string> kit_commands(const fs::path &pdk_root, const std::string &kit) {
    fs::path kit_folder = pdk_root / kit;
    if (kit.empty() || !fs::is_directory(kit_folder))
        throw SimulationError("kit " + kit + " is not under " + pdk_root.string());
    fs::path init_file = kit_folder / "libs.tech" / "ngspice" / ".spiceinit";
    std::ifstream in(init_file);
    if (!in) throw SimulationError("cannot read " + init_file.string());

    std::vector<std::string> commands;
    std::string line;
    while (std::getline(in, line)) {
        line = trim(line);
        if (line.empty() || line[0] == '*') continue;
        replace_all(line, "$PDK_ROOT", pdk_root.string());
        replace_all(line, "$PDK", kit);
        commands.push_back(line);
    }
    return commands;
}

bool is_plot(const char *plot, const char *kind) { return plot && starts_with(plot, kind); }

}  // namespace

bool ngspice_error(const std::string &line) {
    std::string text = trim(untagged(line));

    // Single words are matched with ngspice's capitals only, because the node table of an
    // initial solution prints user node names (lower case) at the start of a line.
    for (const char *head : {"Error", "ERROR", "Fatal", "FATAL", "doAnalyses:"})
        if (starts_with(text, head)) return true;

    for (const char *phrase : {"Timestep too small", "timestep too small", "simulation(s) aborted",
                               "Simulation interrupted due to error", "solution failed", "could not find",
                               "can't find model", "unknown subckt", "unknown model", "no such command",
                               "not or not yet available", "is not available or has zero length",
                               "non-increasing PWL", "cannot recover", "instance line, ignored"})
        if (contains(text, phrase)) return true;

    return starts_with(text, "Command '") && contains(text, "' failed");
}

struct Session::State {
    Claim claim;
    std::ofstream log;
    Library library;

    decltype(&ngSpice_Init) init;
    decltype(&ngSpice_Command) send;
    decltype(&ngGet_Vec_Info) vector_info;
    decltype(&ngSpice_CurPlot) current_plot;

    bool in_command = false;
    std::vector<std::string> errors;
    bool exit_requested = false;
    std::string exit_reason;
    bool sourced = false;

    State(const fs::path &log_path, const fs::path &requested_library)
        : log(log_path, std::ios::app), library(requested_library),
          init(library.symbol<decltype(ngSpice_Init)>("ngSpice_Init")),
          send(library.symbol<decltype(ngSpice_Command)>("ngSpice_Command")),
          vector_info(library.symbol<decltype(ngGet_Vec_Info)>("ngGet_Vec_Info")),
          current_plot(library.symbol<decltype(ngSpice_CurPlot)>("ngSpice_CurPlot")) {
        if (!log) throw SimulationError("cannot write " + log_path.string());
    }

    void receive(const char *text) {
        std::istringstream lines(text ? text : "");
        std::string line;
        while (std::getline(lines, line)) {
            if (!line.empty() && line.back() == '\r') line.pop_back();
            log << line << '\n';
            if (in_command && ngspice_error(line)) errors.push_back(trim(untagged(line)));
        }
    }

    void require_usable(const std::string &what) const {
        if (exit_requested)
            throw SimulationError("cannot " + what + ": ngspice asked to exit earlier (" + exit_reason +
                                  "), so this session is unusable. Close it and open a new one.");
    }

    static int on_char(char *text, int, void *user) {
        try {
            static_cast<State *>(user)->receive(text);
        } catch (...) {
        }
        return 0;
    }

    static int on_status(char *, int, void *) { return 0; }

    // ngspice calls this on an error it can't recover from, and also on 'quit'
    static int on_exit(int status, NG_BOOL, NG_BOOL quit, int, void *user) {
        auto *state = static_cast<State *>(user);
        state->exit_requested = true;
        state->exit_reason = quit ? "quit" : "status " + std::to_string(status);
        return 0;
    }
};

Session::Session(const fs::path &run_folder, const fs::path &pdk_root, const std::string &kit,
                 const fs::path &library) {
    run_folder_ = fs::absolute(run_folder);
    if (run_folder_.string().find_first_of(" \t'\"") != std::string::npos)
        throw SimulationError("run folder " + run_folder_.string() +
                              " holds a space or quote, which ngspice's source command can't take");
    std::vector<std::string> commands = kit_commands(fs::absolute(pdk_root), kit);
    fs::create_directories(run_folder_);

    state_ = std::make_unique<State>(run_folder_ / "ngspice.log", library);
    state_->log << "* session in " << run_folder_.string() << '\n';

    // ngspice reads ./.spiceinit at init, or else the one in the home folder of the password
    // file whatever HOME says, and ngSpice_nospiceinit crashes ngspice 45 when called before
    // ngSpice_Init. A blank file in the run folder keeps any other copy from loading osdi twice.
    {
        std::ofstream blank(run_folder_ / ".spiceinit");
        blank << "* Left blank so that ngspice reads no other .spiceinit. The session sends the kit's commands.\n";
        if (!blank) throw SimulationError("cannot write " + (run_folder_ / ".spiceinit").string());
    }
    {
        WorkingFolder here(run_folder_);
        state_->in_command = true;
        state_->init(State::on_char, State::on_status, State::on_exit, nullptr, nullptr, nullptr, state_.get());
        state_->in_command = false;
    }
    if (!state_->errors.empty()) throw SimulationError("ngspice failed to start: " + state_->errors.front());

    for (const std::string &line : commands) command(line);
    command("set num_threads=1");
    command("set ng_nomodcheck");
}

Session::~Session() {
    if (state_) state_->log.flush();
}

void Session::command(const std::string &line) {
    State &state = *state_;
    state.require_usable("run '" + line + "'");

    state.log << "> " << line << '\n';
    state.errors.clear();
    std::string text = line;
    state.in_command = true;
    int result = state.send(text.data());
    state.in_command = false;
    state.log.flush();

    std::string where = " (during '" + line + "', log in " + (run_folder_ / "ngspice.log").string() + ")";
    if (state.exit_requested) {
        std::string cause = state.errors.empty() ? "" : ": " + state.errors.front();
        throw SimulationError("ngspice asked to exit" + cause + where +
                              ". The session is unusable now. Close it and open a new one.");
    }
    if (!state.errors.empty()) throw SimulationError("ngspice: " + state.errors.front() + where);
    if (result != 0) throw SimulationError("ngspice returned " + std::to_string(result) + where);
}

void Session::load(const std::string &name, const std::vector<std::string> &deck) {
    if (name.empty() || name.find_first_not_of("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_.-") !=
                            std::string::npos)
        throw SimulationError("deck name '" + name + "' must be letters, digits, '_', '.' or '-'");
    state_->require_usable("load deck " + name);

    // An include that ngspice can't find makes it ask to exit, which ends the session, so the
    // files we can see are checked here first.
    for (const std::string &line : deck) {
        std::istringstream words(line);
        std::string keyword, file;
        if (!(words >> keyword >> file)) continue;
        keyword = lower(keyword);
        if (keyword != ".include" && keyword != ".inc" && keyword != ".lib") continue;
        if (file.size() > 1 && (file.front() == '"' || file.front() == '\'') && file.back() == file.front())
            file = file.substr(1, file.size() - 2);
        std::string section;
        if (keyword == ".lib" && !(words >> section)) continue;
        if (fs::path(file).is_absolute() && !fs::is_regular_file(file))
            throw SimulationError("deck " + name + ": " + keyword + " file " + file + " does not exist");
    }

    fs::path deck_file = run_folder_ / (name + ".sp");
    {
        std::ofstream out(deck_file);
        out << name << '\n';
        for (const std::string &line : deck) out << line << '\n';
        if (!out) throw SimulationError("cannot write " + deck_file.string());
    }

    if (state_->sourced) command("remcirc");
    state_->sourced = true;
    command("source " + deck_file.string());
}

void Session::tran(double max_step, double stop) {
    if (!std::isfinite(max_step) || !std::isfinite(stop) || max_step <= 0 || stop <= 0 || max_step > stop)
        throw SimulationError("tran needs 0 < maximum step <= stop, not " + number_text(max_step) + " and " +
                              number_text(stop));
    command("destroy all");
    command("tran " + number_text(stop / 1000) + " " + number_text(stop) + " 0 " + number_text(max_step));
    if (!is_plot(state_->current_plot(), "tran")) throw SimulationError("tran left no transient plot");
}

void Session::op() {
    command("destroy all");
    command("op");
    if (!is_plot(state_->current_plot(), "op")) throw SimulationError("op left no operating point plot");
}

namespace {

std::vector<double> real_values(const vector_info *info, const std::string &name) {
    if (!info) throw MeasureError("vector " + name + " is not in the last analysis (not saved, or no such node)");
    if (!info->v_realdata || info->v_length < 0)
        throw MeasureError("vector " + name + " has no real data");
    return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
}

}  // namespace

Waveform Session::vector(const std::string &name) const {
    state_->require_usable("read vector " + name);
    if (!is_plot(state_->current_plot(), "tran"))
        throw MeasureError("vector " + name + ": the last analysis was not a tran");

    Waveform w;
    w.name = name;
    std::string time = "time";
    w.time = real_values(state_->vector_info(time.data()), "time");
    std::string wanted = lower(trim(name));
    w.value = real_values(state_->vector_info(wanted.data()), name);
    w.check();
    return w;
}

double Session::scalar(const std::string &name) const {
    state_->require_usable("read value " + name);
    if (!is_plot(state_->current_plot(), "op")) throw MeasureError("value " + name + ": the last analysis was not an op");

    std::string wanted = lower(trim(name));
    std::vector<double> values = real_values(state_->vector_info(wanted.data()), name);
    if (values.size() != 1)
        throw MeasureError("value " + name + " has " + std::to_string(values.size()) + " points, not one");
    if (!std::isfinite(values.front())) throw MeasureError("value " + name + " is not finite");
    return values.front();
}

}  // namespace tarsize::sim
