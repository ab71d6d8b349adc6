#include "cells/cells.hpp"

namespace tarsize::cells {

const std::map<std::string, Generator> &generators() {
    static const std::map<std::string, Generator> table = {
        {"tsz_hskeep_1", build_hskeep},
        {"tsz_mlfoot4_1", build_mlfoot4},
        {"tsz_pcdrv_4", build_pcdrv},
    };
    return table;
}

circuit::Mos &add_device(circuit::Circuit &c, const std::filesystem::path &sizes, const std::string &id, bool pmos,
                         const std::string &drain, const std::string &gate, const std::string &source,
                         const std::string &name) {
    circuit::DeviceSize size = circuit::read_size(sizes, id);
    c.devices.push_back({name.empty() ? id : name, pmos, drain, gate, source, pmos ? "VDD" : "VSS", size.w, size.l,
                         size.ng});
    return c.devices.back();
}

std::vector<geom::LefPin> lef_pins(const circuit::Circuit &c) {
    std::vector<geom::LefPin> pins;
    for (const circuit::Port &p : c.ports) {
        switch (p.direction) {
        case circuit::Direction::Input: {
            double area = 0;
            for (const circuit::Mos &m : c.devices)
                if (m.gate == p.name) area += geom::to_um(m.w) * geom::to_um(m.l);
            pins.push_back({p.name, "INPUT", "SIGNAL", area});
            break;
        }
        case circuit::Direction::Output: pins.push_back({p.name, "OUTPUT", "SIGNAL"}); break;
        case circuit::Direction::Power: pins.push_back({p.name, "INOUT", "POWER"}); break;
        case circuit::Direction::Ground: pins.push_back({p.name, "INOUT", "GROUND"}); break;
        }
    }
    return pins;
}

}  // namespace tarsize::cells
