#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace tarsize::sim {

// A measure that can't be made. The message names the measure.
class MeasureError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

enum class Edge { Rise, Fall };

// A vector of a transient run against time. check() throws MeasureError naming the vector when
// the two lengths differ, there are fewer than two points, time does not increase, or a value
// is not finite.
struct Waveform {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;

    void check() const;
};

// First time at or after `after` where the waveform crosses `level` with the given edge,
// interpolated linearly between points. Throws MeasureError("measure: ...") when there is none.
double crossing(const Waveform &w, double level, Edge edge, double after, const std::string &measure);

// Value at t, interpolated; t outside the run is a MeasureError.
double value_at(const Waveform &w, double t, const std::string &measure);

// Largest and smallest value over [t0, t1], end points interpolated.
double maximum(const Waveform &w, double t0, double t1, const std::string &measure);
double minimum(const Waveform &w, double t0, double t1, const std::string &measure);

// Trapezoidal integral over [t0, t1], end points interpolated.
double integral(const Waveform &w, double t0, double t1, const std::string &measure);

// Straight ramp from `from` to `to` volts whose 20-80% time is `transition` (the full ramp
// lasts transition / 0.6), starting at `start`: PWL points (time, volts) from t = 0 on.
std::vector<std::pair<double, double>> ramp(double start, double transition, double from, double to);

}  // namespace tarsize::sim
