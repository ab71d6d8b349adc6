#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cells/row.hpp"
#include "circuit/circuit.hpp"
#include "geom/writers.hpp"
#include "tech/tech.hpp"

namespace fs = std::filesystem;
using namespace tarsize;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using tech::KitError;
using geom::Coord;

namespace {

const fs::path klayout_tech = fs::path("libs.tech") / "klayout" / "tech";
const fs::path cell_lef = fs::path("libs.ref") / "sg13g2_stdcell" / "lef";
const fs::path rule_table = klayout_tech / "drc" / "rule_decks" / "sg13g2_tech_default.json";
const fs::path layer_properties = klayout_tech / "sg13g2.lyp";
const fs::path stream_map = klayout_tech / "sg13g2.map";
const fs::path technology_lef = cell_lef / "sg13g2_tech.lef";
const fs::path library_lef = cell_lef / "sg13g2_stdcell.lef";

class Scratch {
  public:
    Scratch() {
        std::string pattern = (fs::temp_directory_path() / "tarsize_test_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        path_ = pattern;
    }
    ~Scratch() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    Scratch(const Scratch &) = delete;
    Scratch &operator=(const Scratch &) = delete;

    const fs::path &path() const { return path_; }

  private:
    fs::path path_;
};

std::string read_text(const fs::path &path) {
    std::ifstream in(path);
    REQUIRE(in);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

void write_text(const fs::path &path, const std::string &text) {
    std::ofstream out(path);
    REQUIRE(out);
    out << text;
}

// the damage must land, or a case would pass on an intact kit
void replace_once(const fs::path &path, const std::string &from, const std::string &to) {
    std::string text = read_text(path);
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    REQUIRE(text.find(from, at + 1) == std::string::npos);
    text.replace(at, from.size(), to);
    write_text(path, text);
}

fs::path real_kit() { return tech::pdk_root_from_env() / "ihp-sg13g2"; }

// Copies the files Kit::load reads into pdk_root/nokit.
void make_nokit(const fs::path &pdk_root) {
    for (const fs::path &file : {rule_table, layer_properties, stream_map, technology_lef, library_lef}) {
        fs::create_directories((pdk_root / "nokit" / file).parent_path());
        fs::copy_file(real_kit() / file, pdk_root / "nokit" / file);
    }
}

}  // namespace

TEST_CASE("an intact copy of the kit loads", "[kit]") {
    Scratch scratch;
    make_nokit(scratch.path());
    tech::Kit kit = tech::Kit::load(scratch.path(), "nokit");

    CHECK(kit.name == "nokit");
    CHECK(kit.lef.grid == 5);
    CHECK(kit.lef.site.name == "CoreSite");
    CHECK(kit.lef.site.width == 480);
    CHECK(kit.lef.site.height == 3780);
    CHECK(kit.lef.layer("Metal2").pitch == 480);
    CHECK(kit.rules.nm("Cnt_a") == 160);

    tech::LayerNumber pin = kit.layers.at("Metal1.pin");
    CHECK(pin.layer == 8);
    CHECK(pin.datatype == 2);
}

TEST_CASE("a missing rule is named", "[kit]") {
    Scratch scratch;
    make_nokit(scratch.path());
    replace_once(scratch.path() / "nokit" / rule_table, "\"Cnt_a\": 0.16,", "");
    tech::Kit kit = tech::Kit::load(scratch.path(), "nokit");

    CHECK_THROWS_MATCHES(kit.rules.nm("Cnt_a"), KitError, MessageMatches(ContainsSubstring("Cnt_a")));
    CHECK(kit.rules.nm("Cnt_b") == 180);
}

TEST_CASE("a garbled rule is named", "[kit]") {
    Scratch scratch;
    make_nokit(scratch.path());
    replace_once(scratch.path() / "nokit" / rule_table, "\"Cnt_a\": 0.16,", "\"Cnt_a\": \"0.1x6\",");
    tech::Kit kit = tech::Kit::load(scratch.path(), "nokit");

    CHECK_THROWS_MATCHES(kit.rules.nm("Cnt_a"), KitError, MessageMatches(ContainsSubstring("Cnt_a")));
}

TEST_CASE("a missing stream map is named", "[kit]") {
    Scratch scratch;
    make_nokit(scratch.path());
    fs::remove(scratch.path() / "nokit" / stream_map);

    CHECK_THROWS_MATCHES(tech::Kit::load(scratch.path(), "nokit"), KitError,
                         MessageMatches(ContainsSubstring("sg13g2.map")));
}

TEST_CASE("a garbled LEF grid is refused", "[kit]") {
    Scratch scratch;
    make_nokit(scratch.path());
    replace_once(scratch.path() / "nokit" / technology_lef, "MANUFACTURINGGRID 0.005 ;",
                 "MANUFACTURINGGRID 0.0o5 ;");

    CHECK_THROWS_MATCHES(tech::Kit::load(scratch.path(), "nokit"), KitError,
                         MessageMatches(ContainsSubstring("MANUFACTURINGGRID")));
}

TEST_CASE("an unknown layer is named", "[kit]") {
    Scratch scratch;
    make_nokit(scratch.path());
    tech::Kit kit = tech::Kit::load(scratch.path(), "nokit");

    CHECK_FALSE(kit.layers.has("Bogus.drawing"));
    CHECK_THROWS_MATCHES(kit.layers.at("Bogus.drawing"), KitError,
                         MessageMatches(ContainsSubstring("Bogus.drawing")));
}

TEST_CASE("a kit that does not exist is named", "[kit]") {
    CHECK_THROWS_MATCHES(tech::Kit::load(tech::pdk_root_from_env(), "nokit"), KitError,
                         MessageMatches(ContainsSubstring("nokit")));
}

TEST_CASE("the committed row template loads", "[template]") {
    tech::Template row = tech::Template::load(fs::path(TARSIZE_SOURCE_DIR) / "tech" / "template.toml");

    CHECK(row.height == 3780);
    CHECK(row.site_width == 480);
    CHECK(row.pin_layer == "Metal1");
    CHECK(row.pin_pin == 2);
    CHECK(row.pin_text == 25);
}

TEST_CASE("a row template without a key names it", "[template]") {
    auto [table, key] = GENERATE(std::pair<std::string, std::string>{"row", "height"},
                                 std::pair<std::string, std::string>{"rails", "vdd"},
                                 std::pair<std::string, std::string>{"tie_contact", "size"},
                                 std::pair<std::string, std::string>{"pins", "layer"});
    CAPTURE(table, key);

    Scratch scratch;
    fs::path copy = scratch.path() / "template.toml";
    std::istringstream lines(read_text(fs::path(TARSIZE_SOURCE_DIR) / "tech" / "template.toml"));
    std::string line, kept;
    int removed = 0;
    while (std::getline(lines, line)) {
        if (line.rfind(key + " =", 0) == 0) ++removed;
        else kept += line + "\n";
    }
    REQUIRE(removed == 1);
    write_text(copy, kept);

    CHECK_THROWS_MATCHES(tech::Template::load(copy), KitError,
                         MessageMatches(ContainsSubstring(table + "." + key)));
}

TEST_CASE("write_gds refuses an unknown layer and writes nothing", "[gds]") {
    tech::Kit kit = tech::Kit::load(tech::pdk_root_from_env(), "ihp-sg13g2");
    auto lookup = [&kit](const std::string &layer) {
        tech::LayerNumber n = kit.layers.at(layer);
        return geom::LayerPair{n.layer, n.datatype};
    };
    Scratch scratch;
    fs::path gds = scratch.path() / "bogus.gds";
    geom::Cell cell("bogus", kit.lef.grid);
    cell.add("Metal1.drawing", {0, 0, 480, 160});

    SECTION("shape") { cell.add("Bogus.drawing", {0, 0, 480, 160}); }
    SECTION("label") { cell.label("Bogus.text", {240, 80}, "A"); }

    CHECK_THROWS_MATCHES(geom::write_gds(gds, "tarsize", cell, lookup), KitError,
                         MessageMatches(ContainsSubstring("Bogus")));
    CHECK_FALSE(fs::exists(gds));
}

TEST_CASE("read_size refuses bad device sizes", "[sizes]") {
    Scratch scratch;
    fs::path sizes = scratch.path() / "sample.toml";
    write_text(sizes, "[MN1]\nw = 1.04\nl = 0.13\nng = 2\n"
                      "[MN2]\nw = \"wide\"\nl = 0.13\nng = 1\n"
                      "[MN3]\nw = 1.00\nl = 0.13\nng = 3\n"
                      "[MN4]\nw = 1.02\nl = 0.13\nng = 3\n");

    circuit::DeviceSize good = circuit::read_size(sizes, "MN1");
    CHECK(good.w == 1040);
    CHECK(good.l == 130);
    CHECK(good.ng == 2);
    CHECK(circuit::read_size(sizes, "MN4").w == 1020);

    CHECK_THROWS_MATCHES(circuit::read_size(sizes, "MN9"), std::runtime_error,
                         MessageMatches(ContainsSubstring("MN9")));
    CHECK_THROWS_MATCHES(circuit::read_size(sizes, "MN2"), std::runtime_error,
                         MessageMatches(ContainsSubstring("MN2.w")));
    CHECK_THROWS_MATCHES(circuit::read_size(sizes, "MN3"), std::runtime_error,
                         MessageMatches(ContainsSubstring("MN3")));
}

TEST_CASE("the row builder refuses a finger off the grid", "[row]") {
    tech::Kit kit = tech::Kit::load(tech::pdk_root_from_env(), "ihp-sg13g2");
    tech::Template row = tech::Template::load(fs::path(TARSIZE_SOURCE_DIR) / "tech" / "template.toml");
    std::vector<cells::Column> inverter = {{"VSS", "VDD"}, {"Y", "Y"}};

    SECTION("on the grid") {
        cells::RowBuilder builder(kit, row, "sample");
        CHECK_NOTHROW(builder.columns(inverter, {{"A", 300, 605, 130}}));
    }
    SECTION("width 2 nm off") {
        cells::RowBuilder builder(kit, row, "sample");
        CHECK_THROWS_MATCHES(builder.columns(inverter, {{"A", 302, 600, 130}}), KitError,
                             MessageMatches(ContainsSubstring("off the manufacturing grid")));
    }
    SECTION("length one grid step off centre") {
        cells::RowBuilder builder(kit, row, "sample");
        CHECK_THROWS_MATCHES(builder.columns(inverter, {{"A", 300, 600, 135}}), KitError,
                             MessageMatches(ContainsSubstring("off the manufacturing grid")));
    }
}

TEST_CASE("open series nodes sit at poly spacing", "[row]") {
    tech::Kit kit = tech::Kit::load(tech::pdk_root_from_env(), "ihp-sg13g2");
    tech::Template row = tech::Template::load(fs::path(TARSIZE_SOURCE_DIR) / "tech" / "template.toml");
    std::vector<cells::Column> stack = {{"Y", ""}, {"m", "", true}, {"VSS", ""}};
    Coord contacted = kit.rules.nm("Cnt_a") / 2 + kit.rules.nm("Cnt_f");
    Coord open = kit.rules.nm("Gat_b") / 2;

    SECTION("equal widths") {
        cells::RowBuilder builder(kit, row, "sample");
        builder.columns(stack, {{"A", 400, 0, 130}, {"B", 400, 0, 150}});
        CHECK(builder.column_x(1) - builder.column_x(0) == contacted + 130 + open);
        CHECK(builder.column_x(2) - builder.column_x(1) == open + 150 + contacted);
        CHECK(builder.gate_x(1) - builder.gate_x(0) == 65 + kit.rules.nm("Gat_b") + 75);
        CHECK_THROWS_AS(builder.strip(1, false), std::logic_error);
    }
    SECTION("widths 5 nm apart, in either order") {
        for (auto [first, second] : {std::pair<Coord, Coord>{400, 405}, {405, 400}}) {
            cells::RowBuilder builder(kit, row, "sample");
            CHECK_THROWS_MATCHES(builder.columns(stack, {{"A", first, 0, 130}, {"B", second, 0, 130}}), KitError,
                                 MessageMatches(ContainsSubstring("equally wide")));
        }
    }
    SECTION("an open node under a PMOS gate") {
        cells::RowBuilder builder(kit, row, "sample");
        std::vector<cells::Column> mixed = {{"Y", "Y"}, {"m", "", true}, {"VSS", "VDD"}};
        CHECK_THROWS_AS(builder.columns(mixed, {{"A", 400, 400, 130}, {"B", 400, 400, 130}}), std::logic_error);
    }
}

TEST_CASE("a gate may be longer on its PMOS side", "[row]") {
    tech::Kit kit = tech::Kit::load(tech::pdk_root_from_env(), "ihp-sg13g2");
    tech::Template row = tech::Template::load(fs::path(TARSIZE_SOURCE_DIR) / "tech" / "template.toml");
    cells::RowBuilder builder(kit, row, "sample");
    builder.columns({{"VSS", "VDD"}, {"Y", "Y"}}, {{"A", 400, 300, 130, 260}});
    geom::Cell cell = builder.finish({"Y", "VDD", "VSS"});

    // one poly piece 0.13 um wide over the NMOS, one 0.26 um wide over the PMOS
    Coord x = builder.gate_x(0);
    int narrow = 0, wide = 0;
    for (const geom::Shape &s : cell.shapes_on("GatPoly.drawing")) {
        if (s.rect.x0 == x - 65 && s.rect.y0 < builder.ntop()) ++narrow;
        if (s.rect.x0 == x - 130 && s.rect.y1 > builder.pbot()) ++wide;
    }
    CHECK(narrow == 1);
    CHECK(wide == 1);
    CHECK(builder.column_x(1) - builder.column_x(0) == 2 * (kit.rules.nm("Cnt_a") / 2 + kit.rules.nm("Cnt_f")) + 260);
}

TEST_CASE("a gate one grid pair under the kit's length is refused on either side", "[row]") {
    tech::Kit kit = tech::Kit::load(tech::pdk_root_from_env(), "ihp-sg13g2");
    tech::Template row = tech::Template::load(fs::path(TARSIZE_SOURCE_DIR) / "tech" / "template.toml");
    Coord shortest = kit.rules.nm("Gat_a");
    std::vector<cells::Column> inverter = {{"VSS", "VDD"}, {"Y", "Y"}};
    for (auto [l, lp] : {std::pair<Coord, Coord>{shortest - 10, 0}, {shortest, shortest - 10}}) {
        cells::RowBuilder builder(kit, row, "sample");
        CHECK_THROWS_MATCHES(builder.columns(inverter, {{"A", 400, 300, l, lp}}), KitError,
                             MessageMatches(ContainsSubstring("shorter than the kit's minimum")));
    }
    cells::RowBuilder builder(kit, row, "sample");
    CHECK_NOTHROW(builder.columns(inverter, {{"A", 400, 300, shortest, shortest}}));
}

TEST_CASE("a finger too narrow for a contact gets contact pads", "[row]") {
    tech::Kit kit = tech::Kit::load(tech::pdk_root_from_env(), "ihp-sg13g2");
    tech::Template row = tech::Template::load(fs::path(TARSIZE_SOURCE_DIR) / "tech" / "template.toml");
    Coord contactable = kit.rules.nm("Cnt_a") + 2 * kit.rules.nm("Cnt_c");
    Coord set_back = kit.rules.nm("Cnt_a") / 2 + kit.rules.nm("Cnt_c") + kit.rules.nm("Gat_d");
    std::vector<cells::Column> keeper = {{"", "D"}, {"", "VDD"}};

    SECTION("half of the smallest contactable finger") {
        cells::RowBuilder builder(kit, row, "sample");
        builder.columns(keeper, {{"fb", 0, contactable / 2, 210}});
        geom::Cell cell = builder.finish({"D", "VDD", "VSS"});
        CHECK(builder.column_x(1) - builder.column_x(0) == 2 * set_back + 210);
        int pads = 0;
        for (const geom::Shape &s : cell.shapes_on("Activ.drawing"))
            if (s.rect.y0 == builder.pbot() && s.rect.height() == contactable) ++pads;
        CHECK(pads == 2);
    }
    SECTION("just contactable: no pads, the usual pitch") {
        cells::RowBuilder builder(kit, row, "sample");
        builder.columns(keeper, {{"fb", 0, contactable, 210}});
        CHECK(builder.column_x(1) - builder.column_x(0) ==
              kit.rules.nm("Cnt_a") + 2 * kit.rules.nm("Cnt_f") + 210);
    }
    SECTION("one grid step under the Activ minimum") {
        cells::RowBuilder builder(kit, row, "sample");
        CHECK_THROWS_MATCHES(builder.columns(keeper, {{"fb", 0, kit.rules.nm("Act_a") - 5, 210}}), KitError,
                             MessageMatches(ContainsSubstring("narrower than the kit's minimum")));
    }
}
