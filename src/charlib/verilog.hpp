#pragma once

#include <string>

#include "charlib/liberty.hpp"

namespace tarsize::charlib {

// Where a specify value is read: the table entry at index_1[slew_index] and index_2[load_index]
// of a delay table, and at constraint tables' index_1[constrained_index] and
// index_2[related_index].
struct SpecifyPoint {
    std::size_t slew_index = 1;
    std::size_t load_index = 1;
    std::size_t constrained_index = 1;
    std::size_t related_index = 1;
};

// Verilog model of one cell: ports, the output functions as continuous assignments, and a
// specify block with one path delay per delay arc, $setup and $hold per constraint group and
// $width per min_pulse_width, every value taken from the library's tables (a comment names the
// table and entry).
std::string write_verilog(const Library &library, const Cell &cell, const SpecifyPoint &point = {});

}  // namespace tarsize::charlib
