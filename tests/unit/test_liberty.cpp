#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>

#include "charlib/verilog.hpp"
#include "liberty_sample.hpp"

using namespace tarsize::charlib;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

bool near(double got, double want) {
    return std::fabs(got - want) <= 1e-6 * std::max(std::fabs(got), std::fabs(want));
}

void compare(const std::vector<double> &got, const std::vector<double> &want) {
    REQUIRE(got.size() == want.size());
    for (std::size_t i = 0; i < got.size(); ++i) {
        CAPTURE(i, got[i], want[i]);
        CHECK(near(got[i], want[i]));
    }
}

void compare(const std::map<std::string, Table> &got, const std::map<std::string, Table> &want) {
    REQUIRE(got.size() == want.size());
    for (const auto &[name, table] : want) {
        CAPTURE(name);
        REQUIRE(got.count(name));
        const Table &read = got.at(name);
        CHECK(read.variable_1 == table.variable_1);
        CHECK(read.variable_2 == table.variable_2);
        compare(read.index_1, table.index_1);
        compare(read.index_2, table.index_2);
        REQUIRE(read.values.size() == table.values.size());
        for (std::size_t row = 0; row < table.values.size(); ++row) compare(read.values[row], table.values[row]);
    }
}

void compare(const Pin &got, const Pin &want) {
    CAPTURE(want.name);
    CHECK(got.name == want.name);
    CHECK(got.direction == want.direction);
    CHECK(got.function == want.function);
    CHECK(got.clock == want.clock);
    compare(std::vector<double>{got.capacitance, got.rise_capacitance, got.fall_capacitance,
                                got.rise_capacitance_range.first, got.rise_capacitance_range.second,
                                got.fall_capacitance_range.first, got.fall_capacitance_range.second,
                                got.max_transition, got.max_capacitance},
            {want.capacitance, want.rise_capacitance, want.fall_capacitance, want.rise_capacitance_range.first,
             want.rise_capacitance_range.second, want.fall_capacitance_range.first,
             want.fall_capacitance_range.second, want.max_transition, want.max_capacitance});

    REQUIRE(got.timing.size() == want.timing.size());
    for (std::size_t i = 0; i < want.timing.size(); ++i) {
        CAPTURE(want.timing[i].related_pin, want.timing[i].timing_type);
        CHECK(got.timing[i].related_pin == want.timing[i].related_pin);
        CHECK(got.timing[i].timing_type == want.timing[i].timing_type);
        CHECK(got.timing[i].timing_sense == want.timing[i].timing_sense);
        CHECK(got.timing[i].when == want.timing[i].when);
        compare(got.timing[i].tables, want.timing[i].tables);
    }
    REQUIRE(got.power.size() == want.power.size());
    for (std::size_t i = 0; i < want.power.size(); ++i) {
        CHECK(got.power[i].related_pin == want.power[i].related_pin);
        CHECK(got.power[i].when == want.power[i].when);
        compare(got.power[i].tables, want.power[i].tables);
    }
}

std::size_t count(const std::string &text, const std::string &part) {
    std::size_t found = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
    return found;
}

std::string replace(std::string text, const std::string &from, const std::string &to) {
    std::size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

int line_of(const std::string &text, const std::string &part) {
    std::size_t at = text.find(part);
    REQUIRE(at != std::string::npos);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

const Timing &arc(const Cell &cell, const std::string &pin, const std::string &type) {
    for (const Timing &timing : cell.pin(pin).timing)
        if (timing.timing_type == type) return timing;
    throw std::runtime_error("no " + type + " on " + cell.name + " " + pin);
}

double entry(const Timing &timing, const std::string &table, std::size_t first, std::size_t second) {
    const Table &found = timing.tables.at(table);
    return found.index_2.empty() ? found.values.at(0).at(first) : found.values.at(first).at(second);
}

}  // namespace

TEST_CASE("every number of the sample library survives a round trip", "[round trip]") {
    Library written = sample::library();
    Library read = read_liberty(write_liberty(written));

    CHECK(read.name == written.name);
    CHECK(read.generated_by == written.generated_by);
    compare(std::vector<double>{read.voltage, read.temperature, read.process},
            {written.voltage, written.temperature, written.process});

    REQUIRE(read.cells.size() == written.cells.size());
    for (std::size_t i = 0; i < written.cells.size(); ++i) {
        const Cell &got = read.cells[i], &want = written.cells[i];
        CAPTURE(want.name);
        CHECK(got.name == want.name);
        compare(std::vector<double>{got.area, got.leakage}, {want.area, want.leakage});
        REQUIRE(got.leakages.size() == want.leakages.size());
        for (std::size_t j = 0; j < want.leakages.size(); ++j) {
            CHECK(got.leakages[j].when == want.leakages[j].when);
            CHECK(near(got.leakages[j].value, want.leakages[j].value));
        }
        REQUIRE(got.pins.size() == want.pins.size());
        for (std::size_t j = 0; j < want.pins.size(); ++j) compare(got.pins[j], want.pins[j]);
    }
}

TEST_CASE("numbers far from one keep their digits", "[round trip]") {
    Library library = sample::library();
    Table &table = library.cells[0].pins[2].timing[0].tables["cell_rise"];
    table.values[0][0] = 1.23456789e-12;
    table.values[0][1] = 987654.321;
    table.values[0][2] = -4.4444444e-5;
    table.values[0][3] = 0;

    Library read = read_liberty(write_liberty(library));
    const auto &values = read.cells[0].pins[2].timing[0].tables.at("cell_rise").values[0];
    CHECK(near(values[0], 1.23456789e-12));
    CHECK(near(values[1], 987654.321));
    CHECK(near(values[2], -4.4444444e-5));
    CHECK(values[3] == 0);
}

TEST_CASE("the header follows the kit's libraries", "[writer]") {
    std::string text = write_liberty(sample::library());
    CHECK_THAT(text, StartsWith("/* Generated by liberty_sample from fixed numbers, for the Liberty tests */\n"
                                "library (sample_tt) {\n"));
    for (const char *line :
         {"delay_model : table_lookup;", "capacitive_load_unit (1,pf);", "current_unit : \"1uA\";",
          "leakage_power_unit : \"1pW\";", "pulling_resistance_unit : \"1kohm\";", "time_unit : \"1ns\";",
          "voltage_unit : \"1V\";", "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
          "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
          "slew_derate_from_library : 1;", "nom_voltage : 1.2;", "nom_temperature : 25;",
          "operating_conditions (sample_tt) {", "default_operating_conditions : sample_tt;",
          "default_max_transition : 2.5074;", "default_max_capacitance : 0.3;"}) {
        CAPTURE(line);
        CHECK(count(text, line) == 1);
    }
    CHECK(count(text, "wire_load") == 0);
    CHECK(count(text, "pg_pin") == 0);
}

TEST_CASE("one template per distinct table shape, named by its shape", "[writer]") {
    std::string text = write_liberty(sample::library());
    CHECK(count(text, "lu_table_template (") == 3);
    CHECK(count(text, "power_lut_template (") == 2);
    for (const char *name : {"lu_table_template (delay_7x7)", "lu_table_template (constraint_3x3)",
                             "lu_table_template (width_4)", "power_lut_template (energy_7x7)",
                             "power_lut_template (energy_7)"})
        CHECK(count(text, name) == 1);

    // 2 arcs of 4 tables on the NAND, 2 arcs of 2 on the domino
    CHECK(count(text, " (delay_7x7) {") == 13);
    CHECK(count(text, " (constraint_3x3) {") == 9);
    CHECK(count(text, "fall_constraint (width_4) {") == 1);

    // every table repeats the indices of its template
    std::map<std::string, std::vector<std::string>> indices;
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    std::regex opening(R"(^\s+(lu_table_template|power_lut_template|\w+) \((\w+)\) \{$)");
    std::size_t tables = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        std::smatch match;
        if (!std::regex_match(lines[i], match, opening) || match[1] == "cell" || match[1] == "pin" ||
            match[1] == "operating_conditions")
            continue;
        bool definition = match[1] == "lu_table_template" || match[1] == "power_lut_template";
        std::vector<std::string> found;
        for (std::size_t j = i + 1; j < lines.size() && lines[j].find("values") == std::string::npos &&
                                    lines[j].find('}') == std::string::npos; ++j)
            if (lines[j].find("index_") != std::string::npos) found.push_back(lines[j].substr(lines[j].find("index_")));
        if (definition) {
            indices[match[2]] = found;
        } else {
            CAPTURE(lines[i]);
            REQUIRE(indices.count(match[2]));
            CHECK(found == indices[match[2]]);
            ++tables;
        }
    }
    CHECK(tables == 12 + 8 + 1 + 6 + 4);
}

TEST_CASE("a second load axis gets a template of its own", "[writer]") {
    Library library = sample::library();
    Table &rise = library.cells[0].pins[2].timing[0].tables["cell_rise"];
    rise.index_2.back() = 1.2;

    std::string text = write_liberty(library);
    CHECK(count(text, "lu_table_template (delay_7x7) {") == 1);
    CHECK(count(text, "lu_table_template (delay_7x7_2) {") == 1);
    CHECK(count(text, "cell_rise (delay_7x7_2) {") == 1);

    Library read = read_liberty(text);
    CHECK(read.cells[0].pins[2].timing[0].tables.at("cell_rise").index_2.back() == 1.2);
    CHECK(read.cells[0].pins[2].timing[0].tables.at("cell_fall").index_2.back() == 0.3);
}

TEST_CASE("the writer refuses what the tools would misread", "[writer]") {
    SECTION("a values row one entry short") {
        Library library = sample::library();
        library.cells[0].pins[2].timing[0].tables["cell_rise"].values[3].pop_back();
        CHECK_THROWS_WITH(write_liberty(library), ContainsSubstring("values row 4 has 6 entries, index_2 has 7"));
    }
    SECTION("one row too many") {
        Library library = sample::library();
        Table &table = library.cells[0].pins[2].timing[0].tables["cell_rise"];
        table.values.push_back(table.values.back());
        CHECK_THROWS_WITH(write_liberty(library), ContainsSubstring("values has 8 rows, index_1 has 7"));
    }
    SECTION("a value that is not a number") {
        Library library = sample::library();
        library.cells[1].pins[0].timing[0].tables["rise_constraint"].values[1][1] = std::nan("");
        CHECK_THROWS_WITH(write_liberty(library), ContainsSubstring("sample_domino pin A timing CLK setup_rising"));
    }
    SECTION("an index that does not increase") {
        Library library = sample::library();
        std::swap(library.cells[0].pins[2].timing[0].tables["cell_fall"].index_1[2],
                  library.cells[0].pins[2].timing[0].tables["cell_fall"].index_1[3]);
        CHECK_THROWS_WITH(write_liberty(library), ContainsSubstring("index_1 does not increase"));
    }
    SECTION("a related pin the cell does not have") {
        Library library = sample::library();
        library.cells[0].pins[2].timing[1].related_pin = "C";
        CHECK_THROWS_WITH(write_liberty(library), ContainsSubstring("related_pin is not a pin of the cell"));
    }
    SECTION("a table name Liberty does not know") {
        Library library = sample::library();
        auto &tables = library.cells[0].pins[2].timing[0].tables;
        tables["cell_rize"] = tables["cell_rise"];
        CHECK_THROWS_WITH(write_liberty(library), ContainsSubstring("unknown table cell_rize"));
    }
    SECTION("no generated_by line") {
        Library library = sample::library();
        library.generated_by.clear();
        CHECK_THROWS_WITH(write_liberty(library), ContainsSubstring("generated_by is empty"));
    }
}

TEST_CASE("the reader names the line of what it cannot read", "[reader]") {
    std::string text = write_liberty(sample::library());

    SECTION("an unbalanced brace") {
        std::string garbled = replace(text, "    pin (B) {\n", "    pin (B) {\n    {\n");
        CHECK_THROWS_WITH(read_liberty(garbled, "garbled.lib"),
                          ContainsSubstring("garbled.lib:" + std::to_string(line_of(garbled, "    {\n    "))));
        CHECK_THROWS_WITH(read_liberty(text.substr(0, text.rfind('}')), "cut.lib"),
                          ContainsSubstring("group library opened on line 2 is not closed"));
        CHECK_THROWS_WITH(read_liberty(text + "}\n", "extra.lib"), ContainsSubstring("'}' closes no group"));
    }
    SECTION("a values row of the wrong length") {
        std::string row = "\"0.0011002422, 0.0011065321, ";
        std::string garbled = replace(text, row, "\"0.0011065321, ");
        int line = line_of(garbled, "        rise_power (energy_7) {");
        CHECK_THROWS_WITH(read_liberty(garbled, "short.lib"),
                          ContainsSubstring("short.lib:" + std::to_string(line) +
                                            ": rise_power: values has 6 entries, index_1 has 7"));
    }
    SECTION("an unreadable number") {
        std::string garbled = replace(text, "0.0011065321", "0.00110653x1");
        int line = line_of(garbled, "0.00110653x1");
        CHECK_THROWS_WITH(read_liberty(garbled, "number.lib"),
                          ContainsSubstring("number.lib:" + std::to_string(line) +
                                            ": values: '0.00110653x1' is not a number"));
        CHECK_THROWS_WITH(read_liberty(replace(text, "area : 5.4432;", "area : 5.44.32;")),
                          ContainsSubstring("area: '5.44.32' is not a number"));
        CHECK_THROWS_WITH(read_liberty(replace(text, "0.0011065321", "")), ContainsSubstring("'' is not a number"));
    }
    SECTION("a string or comment left open") {
        CHECK_THROWS_WITH(read_liberty(replace(text, "when : \"A&B\";", "when : \"A&B;")),
                          ContainsSubstring(": string is not closed"));
        CHECK_THROWS_WITH(read_liberty(text + "/* trailing"), ContainsSubstring(": comment is not closed"));
    }
    SECTION("a template that is not defined") {
        CHECK_THROWS_WITH(read_liberty(replace(text, "rise_power (energy_7) {", "rise_power (energy_9) {")),
                          ContainsSubstring("names template energy_9, which is not defined"));
    }
    SECTION("units other than ours") {
        CHECK_THROWS_WITH(read_liberty(replace(text, "time_unit : \"1ns\";", "time_unit : \"1ps\";")),
                          ContainsSubstring("time_unit is 1ps, only 1ns is read"));
        CHECK_THROWS_WITH(read_liberty(replace(text, "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")),
                          ContainsSubstring("capacitive_load_unit must be (1,pf)"));
    }
    SECTION("no library at all") {
        CHECK_THROWS_WITH(read_liberty("", "empty.lib"), ContainsSubstring("empty.lib: no library group"));
    }
}

TEST_CASE("the reader takes the kit's own library", "[reader]") {
    INFO("kit library " << KIT_LIBERTY);
    std::ifstream in(KIT_LIBERTY);
    REQUIRE(in);
    std::stringstream buffer;
    buffer << in.rdbuf();
    Library kit = read_liberty(buffer.str(), KIT_LIBERTY);

    CHECK(kit.name == "sg13g2_stdcell_typ_1p20V_25C");
    CHECK(kit.voltage == 1.2);
    CHECK(kit.temperature == 25);

    const Cell &a21o = kit.cell("sg13g2_a21o_1");
    CHECK(a21o.area == 12.7008);
    CHECK(a21o.leakages.size() == 8);
    const Timing &first = a21o.pin("X").timing.front();
    CHECK(first.related_pin == "A1");
    CHECK(first.when == "!B1");
    const Table &rise = first.tables.at("cell_rise");
    CHECK(rise.variable_2 == "total_output_net_capacitance");
    CHECK(rise.values[0][0] == 0.0807687);
    CHECK(rise.values[6][6] == 1.27636);

    const Cell &flop = kit.cell("sg13g2_dfrbp_1");
    const Pin &clock = flop.pin("CLK");
    CHECK(clock.clock);
    CHECK(clock.rise_capacitance_range.second == 0.00316917);
    const Timing &width = arc(flop, "CLK", "min_pulse_width");
    CHECK(width.tables.at("fall_constraint").values[0][0] == 0.131073);
    CHECK(width.tables.at("fall_constraint").variable_2.empty());
    CHECK(flop.pin("RESET_B").timing.size() == 3);
    CHECK(flop.pin("Q").power[1].tables.at("rise_power").index_1.empty());
}

TEST_CASE("the Verilog specify values are the table entries at the point", "[verilog]") {
    Library library = sample::library();
    SpecifyPoint point;
    point.slew_index = 2;
    point.load_index = 5;
    point.constrained_index = 2;
    point.related_index = 1;

    const Cell &nand2 = library.cell("sample_nand2");
    const Cell &domino = library.cell("sample_domino");
    const Timing &rising = arc(domino, "MISS", "rising_edge"), &falling = arc(domino, "MISS", "falling_edge");

    // a swapped rise and fall or swapped indices must read a different number
    for (const Timing *timing : {&nand2.pin("Y").timing[0], &nand2.pin("Y").timing[1]})
        REQUIRE(std::fabs(entry(*timing, "cell_rise", 2, 5) - entry(*timing, "cell_fall", 2, 5)) > 1e-3);
    REQUIRE(std::fabs(entry(rising, "cell_rise", 2, 5) - entry(falling, "cell_fall", 2, 5)) > 1e-3);
    REQUIRE(std::fabs(entry(rising, "cell_rise", 2, 5) - entry(rising, "cell_rise", 5, 2)) > 1e-3);
    for (const char *pin : {"A", "B"})
        for (const char *type : {"setup_rising", "hold_falling"})
            REQUIRE(std::fabs(entry(arc(domino, pin, type), "rise_constraint", 2, 1) -
                              entry(arc(domino, pin, type), "fall_constraint", 2, 1)) > 1e-3);

    auto value = [](const std::string &text, const std::string &pattern) {
        std::smatch match;
        REQUIRE(std::regex_search(text, match, std::regex(pattern)));
        return match;
    };
    auto close = [](const std::string &written, double table) {
        CAPTURE(written, table);
        CHECK(std::fabs(std::stod(written) - table) <= 0.00005);
    };

    std::string model = write_verilog(library, nand2, point);
    for (std::size_t i = 0; i < 2; ++i) {
        const Timing &timing = nand2.pin("Y").timing[i];
        auto match = value(model, "\\(" + timing.related_pin +
                                      " => Y\\) = \\((\\S+), (\\S+)\\);  // sample_tt: combinational cell_rise "
                                      "\\(0.174, 0.18\\), combinational cell_fall \\(0.174, 0.18\\)");
        close(match[1], entry(timing, "cell_rise", 2, 5));
        close(match[2], entry(timing, "cell_fall", 2, 5));
    }

    model = write_verilog(library, domino, point);
    auto path = value(model, "\\(CLK => MISS\\) = \\((\\S+), (\\S+)\\);  // sample_tt: rising_edge cell_rise "
                             "\\(0.174, 0.18\\), falling_edge cell_fall \\(0.174, 0.18\\)\n");
    close(path[1], entry(rising, "cell_rise", 2, 5));
    close(path[2], entry(falling, "cell_fall", 2, 5));

    // A has the larger rise_constraint, B the larger fall_constraint
    for (const char *pin : {"A", "B"}) {
        for (const char *type : {"setup_rising", "hold_falling"}) {
            CAPTURE(pin, type);
            const Timing &check = arc(domino, pin, type);
            double larger = std::max(entry(check, "rise_constraint", 2, 1), entry(check, "fall_constraint", 2, 1));
            std::string call = std::string(type) == "setup_rising"
                                   ? "\\$setup\\(" + std::string(pin) + ", posedge CLK, "
                                   : "\\$hold\\(negedge CLK, " + std::string(pin) + ", ";
            auto match = value(model, call + "(\\S+)\\);  // sample_tt: " + type + ", larger of rise_constraint "
                                      "\\(2.5074, 0.51636\\) and fall_constraint \\(2.5074, 0.51636\\)\n");
            close(match[1], larger);
        }
    }
    CHECK(entry(arc(domino, "A", "setup_rising"), "rise_constraint", 2, 1) >
          entry(arc(domino, "A", "setup_rising"), "fall_constraint", 2, 1));
    CHECK(entry(arc(domino, "B", "setup_rising"), "fall_constraint", 2, 1) >
          entry(arc(domino, "B", "setup_rising"), "rise_constraint", 2, 1));

    auto width = value(model, "\\$width\\(negedge CLK, (\\S+)\\);  // sample_tt: min_pulse_width "
                              "fall_constraint \\(1.263\\)\n");
    close(width[1], entry(arc(domino, "CLK", "min_pulse_width"), "fall_constraint", 2, 0));
}

TEST_CASE("a negative constraint is written as it is", "[verilog]") {
    Library library = sample::library();
    SpecifyPoint point;
    point.constrained_index = 0;
    point.related_index = 0;
    const Cell &domino = library.cell("sample_domino");
    std::string model = write_verilog(library, domino, point);
    for (const char *pin : {"A", "B"}) {
        const Timing &hold = arc(domino, pin, "hold_falling");
        double larger = std::max(entry(hold, "rise_constraint", 0, 0), entry(hold, "fall_constraint", 0, 0));
        REQUIRE(larger < -0.01);
        char expected[64];
        std::snprintf(expected, sizeof expected, "$hold(negedge CLK, %s, %.4f);", pin, larger);
        CHECK(count(model, expected) == 1);
    }
}

TEST_CASE("the Verilog module lists inputs, then outputs, each in pin order", "[verilog]") {
    Library library = sample::library();
    Cell cell = library.cell("sample_nand2");
    std::rotate(cell.pins.begin(), cell.pins.begin() + 2, cell.pins.end());
    std::swap(cell.pins[1], cell.pins[2]);
    REQUIRE(cell.pins[0].name == "Y");

    std::string model = write_verilog(library, cell);
    CHECK_THAT(model, StartsWith("// Generated by tarsize from the Liberty library sample_tt; do not edit.\n"
                                 "`timescale 1ns/1ps\n"
                                 "module sample_nand2 (B, A, Y);\n"
                                 "  input B;\n  input A;\n  output Y;\n\n"
                                 "  assign Y = ~(A & B);\n"));
}

TEST_CASE("Liberty functions become Verilog with the same binding", "[verilog]") {
    Library library = sample::library();
    Cell cell = library.cell("sample_nand2");
    cell.pins[2].timing.clear();
    cell.pins.push_back(sample::input("C", 0.002));
    auto assign = [&](const std::string &function) {
        cell.pins[2].function = function;
        std::string model = write_verilog(library, cell);
        std::size_t start = model.find("assign Y = ") + 11;
        return model.substr(start, model.find(";", start) - start);
    };

    CHECK(assign("!(A&B)") == "~(A & B)");
    CHECK(assign("A&B^C") == "A & (B ^ C)");
    CHECK(assign("A^B&C") == "(A ^ B) & C");
    CHECK(assign("A+B*C'") == "A | (B & ~C)");
    CHECK(assign("A B | !C") == "(A & B) | ~C");
    CHECK(assign("((A|B))&1") == "((A | B)) & 1'b1");
    CHECK_THROWS_WITH(assign("A&D"), ContainsSubstring("D is not a pin of the cell"));
    CHECK_THROWS_WITH(assign("A&"), ContainsSubstring("ends early"));
    CHECK_THROWS_WITH(assign("(A|B"), ContainsSubstring("missing ')'"));
    CHECK_THROWS_WITH(assign("A%B"), ContainsSubstring("unexpected '%'"));
}

TEST_CASE("an edge arc alone gives both delays of its path", "[verilog]") {
    Library library = sample::library();
    Cell cell = library.cell("sample_domino");
    Pin &miss = cell.pins[3];
    miss.timing.pop_back();

    std::string model = write_verilog(library, cell);
    double rise = entry(miss.timing[0], "cell_rise", 1, 1);
    char expected[160];
    std::snprintf(expected, sizeof expected,
                  "(CLK => MISS) = (%.4f, %.4f);  // sample_tt: rising_edge cell_rise (0.0966, 0.0234) for both", rise,
                  rise);
    CHECK(count(model, expected) == 1);
}

TEST_CASE("the Verilog writer refuses what it cannot model", "[verilog]") {
    Library library = sample::library();
    Cell cell = library.cell("sample_domino");

    SECTION("a point outside the tables") {
        SpecifyPoint point;
        point.load_index = 7;
        CHECK_THROWS_WITH(write_verilog(library, cell, point),
                          ContainsSubstring("cell_rise has 7 entries, the specify point asks for entry 7"));
        point = {};
        point.constrained_index = 3;
        CHECK_THROWS_WITH(write_verilog(library, cell, point), ContainsSubstring("rise_constraint has 3 entries"));
    }
    SECTION("a check with no Verilog form") {
        cell.pins[0].timing[0].timing_type = "recovery_rising";
        CHECK_THROWS_WITH(write_verilog(library, cell),
                          ContainsSubstring("recovery_rising: timing_type has no Verilog form"));
    }
    SECTION("an output with no function") {
        cell.pins[3].function.clear();
        CHECK_THROWS_WITH(write_verilog(library, cell), ContainsSubstring("MISS: output has no function"));
    }
    SECTION("two arcs that give the same delay") {
        cell.pins[3].timing[1].tables["cell_rise"] = cell.pins[3].timing[0].tables["cell_rise"];
        CHECK_THROWS_WITH(write_verilog(library, cell), ContainsSubstring("a second arc gives the same delay"));
    }
}
