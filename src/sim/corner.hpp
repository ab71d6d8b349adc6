#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tarsize::sim {

namespace fs = std::filesystem;

// One [[corner]] of a signoff configuration: process tt, ss, fs or sf; res, cap and hbt as
// the kit's corner libraries name them (typ, bcs, wcs).
struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    std::string res = "typ";
    std::string cap = "typ";
    std::string hbt = "typ";
};

// Every [[corner]] of a TOML file, in file order. A corner without name, process, vdd or temp,
// or one that can't be read, is an error.
std::vector<Corner> read_corners(const fs::path &toml_file);

// The corners that a file defines itself. An entry with a name and no process only adds views to
// a corner of an included file, and is left out here; any other fault is an error as above.
std::vector<Corner> read_defined_corners(const fs::path &toml_file);
const Corner &find_corner(const std::vector<Corner> &corners, const std::string &name);

// Model lines of a corner as the kit's ngspice set-up reads them: .lib of the corner sections of
// cornerMOSlv.lib, cornerMOShv.lib, cornerRES.lib, cornerCAP.lib, cornerHBT.lib and
// cornerDIO.lib, then .temp. A library file or section that the kit doesn't have is an error.
std::vector<std::string> model_lines(const Corner &corner, const fs::path &pdk_root,
                                     const std::string &kit = "ihp-sg13g2");

}  // namespace tarsize::sim
