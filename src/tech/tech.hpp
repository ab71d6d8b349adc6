#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace tarsize::tech {

using geom::Coord;
namespace fs = std::filesystem;

class KitError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// KLayout DRC rule table: values in um, keys such as Gat_a or M1_b
class RuleTable {
  public:
    static RuleTable load(const fs::path &path);
    double um(const std::string &key) const;
    Coord nm(const std::string &key) const;
    const fs::path &path() const { return path_; }

  private:
    fs::path path_;
    std::map<std::string, double> values_;
    std::map<std::string, std::string> text_;
};

struct LayerNumber {
    int layer = 0;
    int datatype = 0;
};

// Names are "Layer.purpose" as in the kit's layer properties (Metal1.pin, Activ.drawing).
class LayerMap {
  public:
    static LayerMap load(const fs::path &properties, const fs::path &stream_map);
    LayerNumber at(const std::string &name) const;
    bool has(const std::string &name) const { return numbers_.count(name) != 0; }

  private:
    std::map<std::string, LayerNumber> numbers_;
};

struct RoutingLayer {
    std::string name;
    std::string direction;
    Coord pitch = 0;
    Coord width = 0;
    Coord offset = 0;
};

struct Site {
    std::string name;
    Coord width = 0;
    Coord height = 0;
};

struct TechLef {
    Coord grid = 0;
    std::map<std::string, RoutingLayer> routing;
    Site site;

    static TechLef load(const fs::path &technology_lef, const fs::path &cell_lef,
                        const std::string &site_name);
    const RoutingLayer &layer(const std::string &name) const;
};

// Row template measured from kit cells (tech/template.toml)
struct Template {
    Coord height = 0, site_width = 0;
    Coord vss_rail_y0 = 0, vss_rail_y1 = 0, vdd_rail_y0 = 0, vdd_rail_y1 = 0;
    Coord sub_tie_y0 = 0, sub_tie_y1 = 0;
    Coord sub_psd_y0 = 0, sub_psd_y1 = 0, sub_psd_overhang = 0;
    Coord well_tie_y0 = 0, well_tie_y1 = 0;
    Coord tie_contact_size = 0, tie_contact_x0 = 0, tie_contact_x1 = 0;
    Coord tie_contact_vss_y = 0, tie_contact_vdd_y = 0;
    Coord nwell_y0 = 0, nwell_y1 = 0, nwell_overhang = 0;
    Coord pmos_psd_y0 = 0, pmos_psd_y1 = 0, pmos_psd_overhang = 0;
    std::string pin_layer;
    int pin_drawing = 0, pin_pin = 0, pin_text = 0;
    std::vector<std::string> measured_cells;

    static Template load(const fs::path &path);
};

struct Kit {
    std::string name;
    fs::path root;
    RuleTable rules;
    LayerMap layers;
    TechLef lef;

    // Reads the rule table, layer maps and LEFs of kit `name` under pdk_root.
    static Kit load(const fs::path &pdk_root, const std::string &name);
};

fs::path pdk_root_from_env();

}  // namespace tarsize::tech
