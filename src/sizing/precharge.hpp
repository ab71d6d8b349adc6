#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tarsize::sizing {

namespace fs = std::filesystem;

// The CLK low phase of the evaluate stimulus, studied on one extracted netlist at every loop
// corner: the least phase on a 0.1 ns grid after which doubling it moves the slowest delay by
// under 0.5 ps, then at the longest of those the doubling run and a sweep over every pattern of
// the matching bits. Writes the record that the loop, the characteriser and the bench read.
struct PrechargeOptions {
    std::string cell = "tsz_mlfoot4_1";
    fs::path pdk_root;
    std::string kit = "ihp-sg13g2";
    fs::path netlist;  // empty for build/extracted/CELL.spice
    fs::path sizes_dir = "cells/sizes";
    fs::path run_folder = "build/precharge";
    fs::path limits = "signoff/tarsize.limits.toml";
    fs::path project = "signoff/tarsize.toml";
};

constexpr double low_start = 0.8e-9, low_grid = 0.1e-9, low_tolerance = 0.5e-12;
constexpr int low_doublings = 8;

// Lines of the study's report; a corner that fails throws after the others have run.
std::vector<std::string> precharge_study(PrechargeOptions options);

}  // namespace tarsize::sizing
