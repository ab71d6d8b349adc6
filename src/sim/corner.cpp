#include "sim/corner.hpp"
#include "sim/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <toml.hpp>

#include "tech/tech.hpp"

namespace tarsize::sim {

namespace {

std::string number_text(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

Corner read_corner(const toml::value &table, std::size_t index, const std::string &file) {
    std::string where = file + ": [[corner]] " + std::to_string(index + 1);
    if (!table.is_table()) throw std::runtime_error(where + " is not a table");

    auto text = [&](const char *key, bool needed, const std::string &fallback) {
        if (!table.contains(key)) {
            if (needed) throw std::runtime_error(where + " has no " + key);
            return fallback;
        }
        const auto &value = table.at(key);
        if (!value.is_string() || value.as_string().empty())
            throw std::runtime_error(where + ": " + key + " is not a name");
        return value.as_string();
    };
    auto number = [&](const char *key) {
        if (!table.contains(key)) throw std::runtime_error(where + " has no " + key);
        const auto &value = table.at(key);
        double result;
        if (value.is_floating())
            result = value.as_floating();
        else if (value.is_integer())
            result = static_cast<double>(value.as_integer());
        else
            throw std::runtime_error(where + ": " + key + " is not a number");
        if (!std::isfinite(result)) throw std::runtime_error(where + ": " + key + " is not finite");
        return result;
    };

    Corner corner;
    corner.name = text("name", true, "");
    where += " (" + corner.name + ")";
    corner.process = text("process", true, "");
    corner.vdd = number("vdd");
    corner.temp = number("temp");
    corner.res = text("res", false, corner.res);
    corner.cap = text("cap", false, corner.cap);
    corner.hbt = text("hbt", false, corner.hbt);
    if (corner.vdd <= 0) throw std::runtime_error(where + ": vdd must be above 0");
    return corner;
}

// The kit's cornerDIO.lib has dio_tt, dio_ss and dio_ff only. The diodes there have no n and p
// halves to skew, so we follow signoff's own decks and take dio_tt for fs and sf.
std::string diode_section(const std::string &process) {
    if (process == "fs" || process == "sf") return "dio_tt";
    return "dio_" + process;
}

bool has_section(const fs::path &library, const std::string &section) {
    std::ifstream in(library);
    if (!in) return false;
    std::string wanted = lower(section);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name, extra;
        if (!(words >> keyword >> name) || lower(keyword) != ".lib") continue;
        // A .lib line with a file and a section calls that section. Only ".lib SECTION" defines one.
        if (words >> extra) continue;
        if (lower(name) == wanted) return true;
    }
    return false;
}

}  // namespace

namespace {

std::vector<Corner> corners_of(const fs::path &toml_file, bool defined_only) {
    std::string file = toml_file.string();
    toml::value root;
    try {
        root = toml::parse(file);
    } catch (const std::exception &error) {
        throw std::runtime_error(file + ": " + error.what());
    }
    if (!root.contains("corner") || !root.at("corner").is_array())
        throw std::runtime_error(file + ": no [[corner]] tables");

    std::vector<Corner> corners;
    std::set<std::string> names;
    const auto &tables = root.at("corner").as_array();
    for (std::size_t i = 0; i < tables.size(); ++i) {
        if (defined_only && tables[i].is_table() && tables[i].contains("name") && !tables[i].contains("process"))
            continue;
        Corner corner = read_corner(tables[i], i, file);
        if (!names.insert(corner.name).second)
            throw std::runtime_error(file + ": corner " + corner.name + " is given twice");
        corners.push_back(corner);
    }
    if (corners.empty()) throw std::runtime_error(file + ": no [[corner]] tables");
    return corners;
}

}  // namespace

std::vector<Corner> read_corners(const fs::path &toml_file) { return corners_of(toml_file, false); }

std::vector<Corner> read_defined_corners(const fs::path &toml_file) { return corners_of(toml_file, true); }

const Corner &find_corner(const std::vector<Corner> &corners, const std::string &name) {
    for (const Corner &corner : corners)
        if (corner.name == name) return corner;
    std::string known;
    for (const Corner &corner : corners) known += (known.empty() ? "" : ", ") + corner.name;
    throw std::runtime_error("no corner " + name + " (corners: " + known + ")");
}

std::vector<std::string> model_lines(const Corner &corner, const fs::path &pdk_root, const std::string &kit) {
    fs::path kit_folder = fs::absolute(pdk_root) / kit;
    if (kit.empty() || !fs::is_directory(kit_folder))
        throw tech::KitError("kit " + kit + " is not under " + pdk_root.string());
    fs::path models = kit_folder / "libs.tech" / "ngspice" / "models";

    std::vector<std::pair<std::string, std::string>> sections = {
        {"cornerMOSlv.lib", "mos_" + corner.process},
        {"cornerMOShv.lib", "mos_" + corner.process},
        {"cornerRES.lib", "res_" + corner.res},
        {"cornerCAP.lib", "cap_" + corner.cap},
        {"cornerHBT.lib", "hbt_" + corner.hbt},
        {"cornerDIO.lib", diode_section(corner.process)},
    };

    std::vector<std::string> lines;
    for (const auto &[file, section] : sections) {
        fs::path library = models / file;
        if (!fs::is_regular_file(library))
            throw tech::KitError("corner " + corner.name + ": kit " + kit + " has no " + library.string());
        if (!has_section(library, section))
            throw tech::KitError("corner " + corner.name + ": " + library.string() + " has no section " + section);
        lines.push_back(".lib " + library.string() + " " + section);
    }
    lines.push_back(".temp " + number_text(corner.temp));
    return lines;
}

}  // namespace tarsize::sim
