#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace tarsize::geom {

struct LayerPair {
    int layer = 0;
    int datatype = 0;
};

// Maps a layer name to its stream numbers; throws for a layer it does not know.
using LayerLookup = std::function<LayerPair(const std::string &)>;

// Writes `top` and every cell it instantiates, children first.
void write_gds(const std::filesystem::path &path, const std::string &library, const Cell &top,
               const LayerLookup &lookup);

struct LefPin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    double gate_area = 0;   // um2 of gate behind an input, for ANTENNAGATEAREA
};

struct LefMacro {
    const Cell *cell = nullptr;
    std::string site;
    Coord width = 0;
    Coord height = 0;
    std::vector<LefPin> pins;
    std::string pin_layer;   // routing layer name in LEF, e.g. Metal1
    std::string metal_layer; // the cell's layer holding pin and obstruction metal, e.g. Metal1.drawing
    // upper metals drawn inside the cell, each written whole as OBS: cell layer, LEF layer
    std::vector<std::pair<std::string, std::string>> obstructions;
};

// LEF 5.8 abstract: shapes of a pin's net on metal_layer become its PORT, the rest OBS.
void write_lef(const std::filesystem::path &path, const std::vector<LefMacro> &macros);

}  // namespace tarsize::geom
