#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "circuit/circuit.hpp"
#include "geom/geom.hpp"
#include "geom/writers.hpp"
#include "tech/tech.hpp"

namespace tarsize::cells {

struct CellViews {
    circuit::Circuit circuit;
    geom::Cell layout;
    std::vector<geom::LefPin> pins;
    geom::Coord width = 0;
};

using Generator = std::function<CellViews(const tech::Kit &, const tech::Template &, const std::filesystem::path &)>;

// Cell name to generator; the sizes file is cells/sizes/CELL.toml
const std::map<std::string, Generator> &generators();

CellViews build_hskeep(const tech::Kit &kit, const tech::Template &row, const std::filesystem::path &sizes);
CellViews build_pcdrv(const tech::Kit &kit, const tech::Template &row, const std::filesystem::path &sizes);
CellViews build_mlfoot4(const tech::Kit &kit, const tech::Template &row, const std::filesystem::path &sizes);

// Adds a device sized from the cell's sizes file, with its bulk on the matching rail. A
// device of a repeated class (one per bit) reads the class's size under its own name. The
// returned reference holds only until the next device is added.
circuit::Mos &add_device(circuit::Circuit &circuit, const std::filesystem::path &sizes, const std::string &id,
                         bool pmos, const std::string &drain, const std::string &gate, const std::string &source,
                         const std::string &name = "");

std::vector<geom::LefPin> lef_pins(const circuit::Circuit &circuit);

}  // namespace tarsize::cells
