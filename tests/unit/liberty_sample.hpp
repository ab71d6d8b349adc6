#pragma once

#include <cmath>
#include <functional>

#include "charlib/liberty.hpp"

namespace sample {

using namespace tarsize::charlib;

inline const std::vector<double> slews = {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
inline const std::vector<double> loads = {0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};
inline const std::vector<double> constraint_slews = {0.0186, 0.51636, 2.5074};
inline const std::vector<double> width_slews = {0.0186, 0.51636, 1.263, 2.5074};

// Every entry differs from its transpose and from its neighbours, so a swapped index or a
// swapped rise and fall table reads a different number.
inline Table grid(const std::string &variable_1, const std::vector<double> &index_1, const std::string &variable_2,
                  const std::vector<double> &index_2, const std::function<double(double, double)> &value) {
    Table table{variable_1, variable_2, index_1, index_2, {}};
    for (double first : index_1) {
        table.values.emplace_back();
        for (double second : index_2) table.values.back().push_back(value(first, second));
    }
    return table;
}

inline Table delay(double intrinsic, double per_slew, double per_load) {
    return grid("input_net_transition", slews, "total_output_net_capacitance", loads,
                [=](double slew, double load) {
                    return intrinsic + per_slew * slew + per_load * load + 0.37 * std::sqrt(slew * load);
                });
}

inline Table energy(double base, double per_slew, double per_load) {
    return grid("input_transition_time", slews, "total_output_net_capacitance", loads,
                [=](double slew, double load) { return base + per_slew * slew + per_load * load; });
}

inline Table passive(double base, double per_slew) {
    Table table{"input_transition_time", "", slews, {}, {{}}};
    for (double slew : slews) table.values.front().push_back(base + per_slew * slew * slew);
    return table;
}

inline Table constraint(double base, double per_data, double per_clock) {
    return grid("constrained_pin_transition", constraint_slews, "related_pin_transition", constraint_slews,
                [=](double data, double clock) { return base + per_data * data + per_clock * clock; });
}

inline Table width(double base, double per_slew) {
    Table table{"constrained_pin_transition", "", width_slews, {}, {{}}};
    for (double slew : width_slews) table.values.front().push_back(base + per_slew * slew);
    return table;
}

inline Pin input(const std::string &name, double capacitance) {
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.capacitance = capacitance;
    pin.rise_capacitance = capacitance * 1.031;
    pin.fall_capacitance = capacitance * 0.972;
    pin.rise_capacitance_range = {capacitance * 0.95, capacitance * 1.08};
    pin.fall_capacitance_range = {capacitance * 0.91, capacitance * 1.01};
    pin.max_transition = 2.5074;
    return pin;
}

inline Cell nand2() {
    Cell cell;
    cell.name = "sample_nand2";
    cell.area = 5.4432;
    cell.leakage = 123.456789;
    cell.leakages = {{"!A&!B", 98.7654321}, {"A&B", 0.00012345678}};

    Pin a = input("A", 0.00231456789);
    Pin b = input("B", 0.00245678);
    a.power.push_back({"", "", {{"rise_power", passive(0.0011, 0.0007)}, {"fall_power", passive(0.0019, 0.0003)}}});

    Pin y;
    y.name = "Y";
    y.direction = "output";
    y.function = "!(A&B)";
    y.max_capacitance = 0.3;
    y.timing.push_back({"A", "combinational", "negative_unate", "",
                        {{"cell_rise", delay(0.0213, 0.151, 4.71)},
                         {"rise_transition", delay(0.0102, 0.043, 6.23)},
                         {"cell_fall", delay(0.0187, 0.117, 3.29)},
                         {"fall_transition", delay(0.0091, 0.038, 4.12)}}});
    y.timing.push_back({"B", "combinational", "negative_unate", "",
                        {{"cell_rise", delay(0.0251, 0.163, 4.93)},
                         {"rise_transition", delay(0.0113, 0.047, 6.31)},
                         {"cell_fall", delay(0.0226, 0.129, 3.58)},
                         {"fall_transition", delay(0.0097, 0.041, 4.26)}}});
    y.power.push_back(
        {"A", "", {{"rise_power", energy(0.0031, 0.0012, 0.00041)}, {"fall_power", energy(0.0027, 0.0009, -0.00023)}}});

    cell.pins = {a, b, y};
    return cell;
}

// CLK to MISS rises on the rising edge and falls on the falling edge, data is set up to the
// rising edge and held after the falling one
inline Cell domino() {
    Cell cell;
    cell.name = "sample_domino";
    cell.area = 17.2368;
    cell.leakage = 456.789012;
    cell.leakages = {{"!CLK", 401.234567}, {"CLK&!(A^B)", 512.3456}, {"CLK&(A^B)", 444.4444}};

    Pin a = input("A", 0.00312345);
    a.timing.push_back({"CLK", "setup_rising", "", "",
                        {{"rise_constraint", constraint(0.0712, 0.083, 0.021)},
                         {"fall_constraint", constraint(0.0534, 0.071, 0.017)}}});
    a.timing.push_back({"CLK", "hold_falling", "", "",
                        {{"rise_constraint", constraint(-0.0211, 0.019, 0.033)},
                         {"fall_constraint", constraint(-0.0347, 0.014, 0.029)}}});
    a.power.push_back({"", "!CLK", {{"rise_power", passive(0.0013, 0.0004)}, {"fall_power", passive(0.0017, 0.0002)}}});

    Pin b = input("B", 0.00298765);
    b.timing.push_back({"CLK", "setup_rising", "", "",
                        {{"rise_constraint", constraint(0.0498, 0.079, 0.018)},
                         {"fall_constraint", constraint(0.0687, 0.088, 0.024)}}});
    b.timing.push_back({"CLK", "hold_falling", "", "",
                        {{"rise_constraint", constraint(-0.0402, 0.012, 0.027)},
                         {"fall_constraint", constraint(-0.0289, 0.017, 0.031)}}});

    Pin clock = input("CLK", 0.0087654);
    clock.clock = true;
    clock.timing.push_back({"CLK", "min_pulse_width", "", "", {{"fall_constraint", width(0.2134, 0.6523)}}});
    clock.power.push_back(
        {"", "!(A^B)", {{"rise_power", passive(0.0043, 0.0011)}, {"fall_power", passive(0.0051, 0.0008)}}});

    Pin miss;
    miss.name = "MISS";
    miss.direction = "output";
    miss.function = "CLK & (A ^ B)";
    miss.max_capacitance = 0.3;
    miss.timing.push_back({"CLK", "rising_edge", "non_unate", "",
                           {{"cell_rise", delay(0.0843, 0.212, 5.37)},
                            {"rise_transition", delay(0.0215, 0.061, 7.13)}}});
    miss.timing.push_back({"CLK", "falling_edge", "non_unate", "",
                           {{"cell_fall", delay(0.0412, 0.097, 2.84)},
                            {"fall_transition", delay(0.0118, 0.032, 3.91)}}});
    miss.power.push_back({"CLK", "",
                          {{"rise_power", energy(0.0112, 0.0021, 0.00052)},
                           {"fall_power", energy(0.0094, 0.0017, 0.00047)}}});

    cell.pins = {a, b, clock, miss};
    return cell;
}

inline Library library() {
    Library result;
    result.name = "sample_tt";
    result.generated_by = "Generated by liberty_sample from fixed numbers, for the Liberty tests";
    result.voltage = 1.2;
    result.temperature = 25;
    result.process = 1;
    result.cells = {nand2(), domino()};
    return result;
}

}  // namespace sample
