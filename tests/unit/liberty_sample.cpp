// Writes the sample library, its Verilog models and the table entries the tools must report.

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "charlib/verilog.hpp"
#include "liberty_sample.hpp"

namespace fs = std::filesystem;
using namespace tarsize::charlib;

namespace {

void write_file(const fs::path &path, const std::string &text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

double entry(const Timing &timing, const std::string &table, std::size_t first, std::size_t second) {
    const Table &found = timing.tables.at(table);
    return found.index_2.empty() ? found.values.at(0).at(first) : found.values.at(first).at(second);
}

const Timing &arc(const Cell &cell, const std::string &pin, const std::string &related, const std::string &type) {
    for (const Timing &timing : cell.pin(pin).timing)
        if (timing.related_pin == related && timing.timing_type == type) return timing;
    throw std::runtime_error(cell.name + " has no " + type + " arc from " + related + " to " + pin);
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 2) {
        std::cerr << "usage: liberty_sample FOLDER\n";
        return 2;
    }
    fs::path folder = argv[1];

    try {
        fs::create_directories(folder);
        Library library = sample::library();
        write_file(folder / "sample.lib", write_liberty(library));

        // off the diagonal, so a swapped index_1 and index_2 reads another entry
        SpecifyPoint point;
        point.slew_index = 2;
        point.load_index = 3;
        point.constrained_index = 1;
        point.related_index = 0;
        for (const Cell &cell : library.cells)
            write_file(folder / (cell.name + ".v"), write_verilog(library, cell, point));

        std::size_t first = point.slew_index, second = point.load_index;
        std::size_t constrained = point.constrained_index, related = point.related_index;
        std::ostringstream expected;
        double slew = sample::slews[point.slew_index], load = sample::loads[point.load_index];
        double data = sample::constraint_slews[point.constrained_index];
        double clock = sample::constraint_slews[point.related_index];
        double width_slew = sample::width_slews[point.constrained_index];

        const Cell &nand2 = library.cell("sample_nand2");
        for (const char *input : {"A", "B"}) {
            const Timing &timing = arc(nand2, "Y", input, "combinational");
            expected << "delay sample_nand2 " << input << " Y " << number(slew) << " " << number(load) << " "
                     << number(entry(timing, "cell_rise", first, second)) << " "
                     << number(entry(timing, "cell_fall", first, second)) << "\n";
        }

        const Cell &domino = library.cell("sample_domino");
        expected << "delay sample_domino CLK MISS " << number(slew) << " " << number(load) << " "
                 << number(entry(arc(domino, "MISS", "CLK", "rising_edge"), "cell_rise", first, second)) << " "
                 << number(entry(arc(domino, "MISS", "CLK", "falling_edge"), "cell_fall", first, second)) << "\n";
        for (const char *input : {"A", "B"})
            for (const char *type : {"setup_rising", "hold_falling"}) {
                const Timing &timing = arc(domino, input, "CLK", type);
                expected << type << " sample_domino " << input << " CLK " << number(data) << " " << number(clock) << " "
                         << number(entry(timing, "rise_constraint", constrained, related)) << " "
                         << number(entry(timing, "fall_constraint", constrained, related)) << "\n";
            }
        expected << "min_pulse_width sample_domino CLK " << number(width_slew) << " "
                 << number(entry(arc(domino, "CLK", "CLK", "min_pulse_width"), "fall_constraint", constrained, 0))
                 << "\n";
        write_file(folder / "expected.txt", expected.str());
    } catch (const std::exception &error) {
        std::cerr << "liberty_sample: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
