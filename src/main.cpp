#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "geom/writers.hpp"
#include "tech/tech.hpp"

namespace fs = std::filesystem;
using namespace tarsize;

namespace {

void usage() {
    std::cerr << "usage: tarsize [--pdk-root DIR] [--kit NAME] [--template FILE] [--sizes DIR] [--out DIR] CELL...\n"
                 "       tarsize --list\n";
}

void write_text(const fs::path &path, const std::string &text) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    out << text;
}

}  // namespace

int main(int argc, char **argv) {
    fs::path pdk_root, template_path = "tech/template.toml", sizes = "cells/sizes", out = "build";
    std::string kit_name = "ihp-sg13g2";
    std::vector<std::string> names;

    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        try {
            if (arg == "--pdk-root") pdk_root = value();
            else if (arg == "--kit") kit_name = value();
            else if (arg == "--template") template_path = value();
            else if (arg == "--sizes") sizes = value();
            else if (arg == "--out") out = value();
            else if (arg == "--list") {
                for (const auto &[name, generator] : cells::generators()) std::cout << name << "\n";
                return 0;
            } else if (arg == "-h" || arg == "--help") {
                usage();
                return 0;
            } else if (!arg.empty() && arg[0] == '-') {
                usage();
                return 2;
            } else
                names.push_back(arg);
        } catch (const std::exception &error) {
            std::cerr << "tarsize: " << error.what() << "\n";
            return 2;
        }
    }
    if (names.empty()) {
        usage();
        return 2;
    }

    try {
        if (pdk_root.empty()) pdk_root = tech::pdk_root_from_env();
        tech::Kit kit = tech::Kit::load(pdk_root, kit_name);
        tech::Template row = tech::Template::load(template_path);
        auto lookup = [&kit](const std::string &layer) {
            tech::LayerNumber n = kit.layers.at(layer);
            return geom::LayerPair{n.layer, n.datatype};
        };

        for (const char *dir : {"gds", "lef", "cdl", "verilog"}) fs::create_directories(out / dir);
        for (const std::string &name : names) {
            auto found = cells::generators().find(name);
            if (found == cells::generators().end()) throw std::runtime_error("no generator for cell " + name);
            cells::CellViews views = found->second(kit, row, sizes / (name + ".toml"));

            geom::write_gds(out / "gds" / (name + ".gds"), "tarsize", views.layout, lookup);
            geom::LefMacro macro{&views.layout, kit.lef.site.name, views.width, row.height, views.pins,
                                 row.pin_layer, row.pin_layer + ".drawing", {{"Metal2.drawing", "Metal2"}}};
            geom::write_lef(out / "lef" / (name + ".lef"), {macro});
            write_text(out / "cdl" / (name + ".cdl"), circuit::cdl(views.circuit));
            write_text(out / "verilog" / (name + ".v"), circuit::verilog(views.circuit));
            std::cout << name << ": " << views.width / row.site_width << " sites, "
                      << geom::to_um(views.width) << " um\n";
        }
    } catch (const std::exception &error) {
        std::cerr << "tarsize: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
