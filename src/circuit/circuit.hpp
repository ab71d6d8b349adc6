#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace tarsize::circuit {

using geom::Coord;

enum class Direction { Input, Output, Power, Ground };

struct Port {
    std::string name;
    Direction direction = Direction::Input;
};

struct Mos {
    std::string name;
    bool pmos = false;
    std::string drain, gate, source, bulk;
    Coord w = 0;  // total over fingers, nm
    Coord l = 0;
    int ng = 1;

    Coord finger_width() const { return w / ng; }
};

struct Circuit {
    std::string name;
    std::vector<Port> ports;
    std::vector<Mos> devices;
    std::string function;  // Verilog expression of the output, e.g. "!D"
    std::string output;

    const Mos &device(const std::string &name) const;
};

struct DeviceSize {
    Coord w = 0, l = 0;
    int ng = 1;
};

// cells/sizes/CELL.toml: one table per device with w, l (um) and ng
DeviceSize read_size(const std::filesystem::path &path, const std::string &device);

// Every device table of a sizes file (a top-level table with w, l and ng), by name.
std::map<std::string, DeviceSize> read_sizes(const std::filesystem::path &path);

std::string cdl(const Circuit &circuit);

}  // namespace tarsize::circuit
