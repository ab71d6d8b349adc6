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

// sha256 of a file, as sha256sum prints it; throws when the file cannot be read.
std::string sha256_of(const std::filesystem::path &file);

}  // namespace tarsize::sim
