#include "tech/tech.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>
#include <toml.hpp>

namespace tarsize::tech {

namespace {

std::string read_text(const fs::path &path) {
    std::ifstream in(path);
    if (!in) throw KitError("cannot read " + path.string() + ": missing or unreadable");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

double parse_number(const std::string &text, const std::string &what) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw KitError(what + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

RuleTable RuleTable::load(const fs::path &path) {
    RuleTable table;
    table.path_ = path;
    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(read_text(path));
    } catch (const nlohmann::json::exception &error) {
        throw KitError(path.string() + ": garbled rule table: " + error.what());
    }
    if (!doc.contains("drc_rules") || !doc["drc_rules"].is_object())
        throw KitError(path.string() + ": no drc_rules table");
    for (const auto &[key, value] : doc["drc_rules"].items()) {
        if (value.is_number())
            table.values_[key] = value.get<double>();
        else if (value.is_string())
            table.text_[key] = value.get<std::string>();
        else
            table.text_[key] = value.dump();
    }
    return table;
}

double RuleTable::um(const std::string &key) const {
    auto found = values_.find(key);
    if (found != values_.end()) return found->second;
    // the table keeps some entries as text; only a key we use must be a number
    auto text = text_.find(key);
    if (text == text_.end()) throw KitError(path_.string() + ": no rule " + key);
    return parse_number(text->second, path_.string() + " rule " + key);
}

Coord RuleTable::nm(const std::string &key) const { return geom::to_nm(um(key)); }

LayerMap LayerMap::load(const fs::path &properties, const fs::path &stream_map) {
    LayerMap map;

    // layer properties: every layer and purpose the kit draws
    std::string text = read_text(properties);
    std::regex entry(R"(<name>([^<]*)</name>\s*<source>\s*(\d+)/(\d+)[^<]*</source>)");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), entry); it != std::sregex_iterator(); ++it) {
        std::string name = (*it)[1];
        if (name.find('.') == std::string::npos) continue;
        map.numbers_[name] = {std::stoi((*it)[2]), std::stoi((*it)[3])};
    }
    if (map.numbers_.empty()) throw KitError(properties.string() + ": no layers found");

    // stream map: metals and vias; must agree with the properties where both name a layer
    std::istringstream lines(read_text(stream_map));
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string name, purposes, number, datatype;
        if (!(fields >> name >> purposes)) continue;
        if (!(fields >> number >> datatype))
            throw KitError(stream_map.string() + ": unreadable line '" + line + "'");
        LayerNumber value{static_cast<int>(parse_number(number, stream_map.string())),
                          static_cast<int>(parse_number(datatype, stream_map.string()))};
        std::string purpose;
        if (name == "NAME" || name == "COMP" || name == "DIEAREA") continue;
        if (purposes.rfind("NET", 0) == 0) purpose = "drawing";
        else if (purposes.rfind("PIN", 0) == 0 && value.datatype != 0) purpose = "pin";
        else continue;
        std::string key = name + "." + purpose;
        auto known = map.numbers_.find(key);
        if (known != map.numbers_.end() &&
            (known->second.layer != value.layer || known->second.datatype != value.datatype))
            throw KitError(stream_map.string() + ": " + key + " disagrees with " + properties.string());
        map.numbers_[key] = value;
        ++count;
    }
    if (count == 0) throw KitError(stream_map.string() + ": no layers found");
    return map;
}

LayerNumber LayerMap::at(const std::string &name) const {
    auto found = numbers_.find(name);
    if (found == numbers_.end()) throw KitError("unknown layer " + name);
    return found->second;
}

namespace {

// LEF statements, split on ';' with comments removed
std::vector<std::vector<std::string>> lef_statements(const fs::path &path) {
    std::istringstream in(read_text(path));
    std::vector<std::vector<std::string>> statements;
    std::vector<std::string> current;
    std::string line;
    while (std::getline(in, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string word;
        while (words >> word) {
            bool ends = !word.empty() && word.back() == ';';
            if (ends) word.pop_back();
            if (!word.empty()) current.push_back(word);
            if (ends) {
                statements.push_back(current);
                current.clear();
            }
        }
        // block keywords without a semicolon
        if (!current.empty() && (current[0] == "LAYER" || current[0] == "SITE" || current[0] == "END" ||
                                 current[0] == "MACRO" || current[0] == "UNITS" || current[0] == "VIA" ||
                                 current[0] == "VIARULE" || current[0] == "SPACINGTABLE" ||
                                 current[0] == "PROPERTYDEFINITIONS")) {
            if (current.size() <= 3) {
                statements.push_back(current);
                current.clear();
            }
        }
    }
    return statements;
}

}  // namespace

TechLef TechLef::load(const fs::path &technology_lef, const fs::path &cell_lef, const std::string &site_name) {
    TechLef lef;
    std::string where = technology_lef.string();
    RoutingLayer *layer = nullptr;
    for (const auto &st : lef_statements(technology_lef)) {
        if (st.empty()) continue;
        if (st[0] == "MANUFACTURINGGRID" && st.size() >= 2)
            lef.grid = geom::to_nm(parse_number(st[1], where + " MANUFACTURINGGRID"));
        else if (st[0] == "LAYER" && st.size() == 2)
            layer = nullptr, lef.routing[st[1]].name = st[1], layer = &lef.routing[st[1]];
        else if (st[0] == "END")
            layer = nullptr;
        else if (layer && st[0] == "PITCH" && st.size() >= 2)
            layer->pitch = geom::to_nm(parse_number(st[1], where + " " + layer->name + " PITCH"));
        else if (layer && st[0] == "WIDTH" && st.size() == 2)
            layer->width = geom::to_nm(parse_number(st[1], where + " " + layer->name + " WIDTH"));
        else if (layer && st[0] == "OFFSET" && st.size() >= 2)
            layer->offset = geom::to_nm(parse_number(st[1], where + " " + layer->name + " OFFSET"));
        else if (layer && st[0] == "DIRECTION" && st.size() >= 2)
            layer->direction = st[1];
    }
    if (lef.grid == 0) throw KitError(where + ": no MANUFACTURINGGRID");
    for (auto it = lef.routing.begin(); it != lef.routing.end();)
        it = it->second.pitch == 0 ? lef.routing.erase(it) : std::next(it);
    if (lef.routing.empty()) throw KitError(where + ": no routing layer with a PITCH");

    bool in_site = false;
    for (const auto &st : lef_statements(cell_lef)) {
        if (st.size() == 2 && st[0] == "SITE" && st[1] == site_name) in_site = true;
        else if (in_site && st.size() >= 4 && st[0] == "SIZE") {
            lef.site = {site_name, geom::to_nm(parse_number(st[1], cell_lef.string() + " SITE SIZE")),
                        geom::to_nm(parse_number(st[3], cell_lef.string() + " SITE SIZE"))};
        } else if (in_site && st[0] == "END")
            in_site = false;
    }
    if (lef.site.width == 0) throw KitError(cell_lef.string() + ": no SITE " + site_name + " with a SIZE");
    return lef;
}

const RoutingLayer &TechLef::layer(const std::string &name) const {
    auto found = routing.find(name);
    if (found == routing.end()) throw KitError("technology LEF has no routing layer " + name);
    return found->second;
}

namespace {

using TomlValue = toml::value;

double toml_number(const TomlValue &root, const fs::path &path, const std::string &table, const std::string &key) {
    if (!root.contains(table)) throw KitError(path.string() + ": no table [" + table + "]");
    const auto &t = root.at(table);
    if (!t.is_table() || !t.contains(key)) throw KitError(path.string() + ": no key " + table + "." + key);
    const auto &v = t.at(key);
    if (v.is_floating()) return v.as_floating();
    if (v.is_integer()) return static_cast<double>(v.as_integer());
    throw KitError(path.string() + ": " + table + "." + key + " is not a number");
}

std::pair<Coord, Coord> toml_range(const TomlValue &root, const fs::path &path, const std::string &table,
                                   const std::string &key) {
    if (!root.contains(table) || !root.at(table).contains(key))
        throw KitError(path.string() + ": no key " + table + "." + key);
    const auto &v = root.at(table).at(key);
    if (!v.is_array() || v.as_array().size() != 2)
        throw KitError(path.string() + ": " + table + "." + key + " is not a pair of numbers");
    Coord ends[2];
    for (int i = 0; i < 2; ++i) {
        const auto &e = v.as_array()[i];
        if (e.is_floating()) ends[i] = geom::to_nm(e.as_floating());
        else if (e.is_integer()) ends[i] = geom::to_nm(static_cast<double>(e.as_integer()));
        else throw KitError(path.string() + ": " + table + "." + key + " is not a pair of numbers");
    }
    return {ends[0], ends[1]};
}

}  // namespace

Template Template::load(const fs::path &path) {
    TomlValue root;
    try {
        root = toml::parse(path.string());
    } catch (const std::exception &error) {
        throw KitError(path.string() + ": " + error.what());
    }
    Template t;
    auto num = [&](const char *table, const char *key) { return geom::to_nm(toml_number(root, path, table, key)); };
    auto range = [&](const char *table, const char *key) { return toml_range(root, path, table, key); };

    t.height = num("row", "height");
    t.site_width = num("row", "site_width");
    std::tie(t.vss_rail_y0, t.vss_rail_y1) = range("rails", "vss");
    std::tie(t.vdd_rail_y0, t.vdd_rail_y1) = range("rails", "vdd");
    std::tie(t.sub_tie_y0, t.sub_tie_y1) = range("substrate_tie", "activ");
    std::tie(t.sub_psd_y0, t.sub_psd_y1) = range("substrate_tie", "psd");
    t.sub_psd_overhang = num("substrate_tie", "psd_overhang");
    std::tie(t.well_tie_y0, t.well_tie_y1) = range("well_tie", "activ");
    t.tie_contact_size = num("tie_contact", "size");
    std::tie(t.tie_contact_x0, t.tie_contact_x1) = range("tie_contact", "x");
    t.tie_contact_vss_y = num("tie_contact", "vss_y");
    t.tie_contact_vdd_y = num("tie_contact", "vdd_y");
    std::tie(t.nwell_y0, t.nwell_y1) = range("nwell", "y");
    t.nwell_overhang = num("nwell", "overhang");
    std::tie(t.pmos_psd_y0, t.pmos_psd_y1) = range("pmos_psd", "y");
    t.pmos_psd_overhang = num("pmos_psd", "overhang");

    if (!root.contains("pins") || !root.at("pins").contains("layer") || !root.at("pins").at("layer").is_string())
        throw KitError(path.string() + ": no key pins.layer");
    t.pin_layer = root.at("pins").at("layer").as_string();
    t.pin_drawing = static_cast<int>(toml_number(root, path, "pins", "drawing"));
    t.pin_pin = static_cast<int>(toml_number(root, path, "pins", "pin"));
    t.pin_text = static_cast<int>(toml_number(root, path, "pins", "text"));

    if (root.contains("source") && root.at("source").contains("cells"))
        for (const auto &cell : root.at("source").at("cells").as_array()) t.measured_cells.push_back(cell.as_string());
    if (t.measured_cells.empty()) throw KitError(path.string() + ": source.cells names no measured kit cell");
    if (t.height <= 0 || t.site_width <= 0) throw KitError(path.string() + ": row height and site must be positive");
    return t;
}

Kit Kit::load(const fs::path &pdk_root, const std::string &name) {
    fs::path root = pdk_root / name;
    if (!fs::is_directory(root)) throw KitError("no kit " + name + " under " + pdk_root.string());
    fs::path klayout = root / "libs.tech" / "klayout" / "tech";
    fs::path lef = root / "libs.ref" / "sg13g2_stdcell" / "lef";
    Kit kit{name, root,
            RuleTable::load(klayout / "drc" / "rule_decks" / "sg13g2_tech_default.json"),
            LayerMap::load(klayout / "sg13g2.lyp", klayout / "sg13g2.map"),
            TechLef::load(lef / "sg13g2_tech.lef", lef / "sg13g2_stdcell.lef", "CoreSite")};
    double grid = kit.rules.um("grid");
    if (geom::to_nm(grid) != kit.lef.grid)
        throw KitError("manufacturing grid of the rule table and the technology LEF disagree");
    return kit;
}

fs::path pdk_root_from_env() {
    const char *value = std::getenv("PDK_ROOT");
    if (!value || !*value) throw KitError("PDK_ROOT is not set");
    return value;
}

}  // namespace tarsize::tech
