#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tarsize::sim {

std::string lower(std::string text);

// A number as a SPICE deck takes it, to nine digits.
std::string spice_number(double value);

// Ports of a cell's .subckt in a netlist file, in order and as written. A missing file or
// subcircuit throws, naming the cell.
std::vector<std::string> subckt_ports(const std::filesystem::path &netlist, const std::string &cell);

}  // namespace tarsize::sim
