#include "sim/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace tarsize::sim {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string spice_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::vector<std::string> subckt_ports(const std::filesystem::path &netlist, const std::string &cell) {
    std::ifstream in(netlist);
    if (!in) throw std::runtime_error(cell + ": netlist " + netlist.string() + " does not exist");
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) != ".subckt" || lower(name) != lower(cell)) continue;
        std::vector<std::string> ports;
        for (std::string port; words >> port;) ports.push_back(port);
        return ports;
    }
    throw std::runtime_error(cell + ": no .subckt " + cell + " in " + netlist.string());
}

std::string sha256_of(const std::filesystem::path &file) {
    if (!std::filesystem::is_regular_file(file)) throw std::runtime_error(file.string() + " does not exist");
    FILE *pipe = popen(("sha256sum '" + file.string() + "'").c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run sha256sum");
    char buffer[128] = {0};
    std::string out;
    while (std::fgets(buffer, sizeof buffer, pipe)) out += buffer;
    int status = pclose(pipe);
    std::string sum = out.substr(0, out.find(' '));
    if (status != 0 || sum.size() != 64) throw std::runtime_error("sha256sum failed on " + file.string());
    return sum;
}

}  // namespace tarsize::sim
