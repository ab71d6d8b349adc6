#include "sim/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace tarsize::sim {

namespace {

std::string number_text(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void require_valid(const Waveform &w, const std::string &measure) {
    try {
        w.check();
    } catch (const MeasureError &error) {
        throw MeasureError(measure + ": " + error.what());
    }
}

void require_inside(const Waveform &w, double t, const std::string &measure) {
    if (!std::isfinite(t) || t < w.time.front() || t > w.time.back())
        throw MeasureError(measure + ": time " + number_text(t) + " s is outside the run of " + w.name + " (" +
                           number_text(w.time.front()) + " to " + number_text(w.time.back()) + " s)");
}

void require_window(const Waveform &w, double t0, double t1, const std::string &measure) {
    require_valid(w, measure);
    require_inside(w, t0, measure);
    require_inside(w, t1, measure);
    if (t1 < t0)
        throw MeasureError(measure + ": window ends at " + number_text(t1) + " s before it starts at " +
                           number_text(t0) + " s");
}

// index i of the segment [time[i], time[i + 1]] that holds t
std::size_t segment(const Waveform &w, double t) {
    auto above = std::upper_bound(w.time.begin(), w.time.end(), t);
    std::size_t i = static_cast<std::size_t>(above - w.time.begin());
    return std::min(i == 0 ? 0 : i - 1, w.time.size() - 2);
}

double interpolate(const Waveform &w, std::size_t i, double t) {
    double fraction = (t - w.time[i]) / (w.time[i + 1] - w.time[i]);
    return w.value[i] + fraction * (w.value[i + 1] - w.value[i]);
}

template <typename Better>
double extreme(const Waveform &w, double t0, double t1, const std::string &measure, Better better) {
    require_window(w, t0, t1, measure);
    double result = interpolate(w, segment(w, t0), t0);
    double end = interpolate(w, segment(w, t1), t1);
    if (better(end, result)) result = end;
    for (std::size_t i = 0; i < w.time.size(); ++i)
        if (w.time[i] > t0 && w.time[i] < t1 && better(w.value[i], result)) result = w.value[i];
    return result;
}

}  // namespace

void Waveform::check() const {
    if (time.size() != value.size())
        throw MeasureError("vector " + name + " has " + std::to_string(time.size()) + " times and " +
                           std::to_string(value.size()) + " values");
    if (time.size() < 2) throw MeasureError("vector " + name + " has fewer than two points");
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i]))
            throw MeasureError("vector " + name + " is not finite at point " + std::to_string(i));
        if (i > 0 && time[i] <= time[i - 1])
            throw MeasureError("vector " + name + ": time does not increase at point " + std::to_string(i));
    }
}

double crossing(const Waveform &w, double level, Edge edge, double after, const std::string &measure) {
    require_valid(w, measure);
    if (!std::isfinite(level) || !std::isfinite(after))
        throw MeasureError(measure + ": level or start time is not finite");

    // A value exactly on the level counts as reached, so a rise ends at the first point at or
    // above it. The segment before the one holding `after` can still end exactly at `after`.
    std::size_t first = segment(w, std::max(after, w.time.front()));
    if (first > 0) --first;
    for (std::size_t i = first; i + 1 < w.time.size(); ++i) {
        double v0 = w.value[i], v1 = w.value[i + 1];
        bool crosses = edge == Edge::Rise ? (v0 < level && level <= v1) : (v0 > level && level >= v1);
        if (!crosses) continue;
        double t = w.time[i] + (level - v0) / (v1 - v0) * (w.time[i + 1] - w.time[i]);
        if (t >= after) return t;
    }
    throw MeasureError(measure + ": " + w.name + " does not " + (edge == Edge::Rise ? "rise" : "fall") +
                       " through " + number_text(level) + " V at or after " + number_text(after) + " s");
}

double value_at(const Waveform &w, double t, const std::string &measure) {
    require_valid(w, measure);
    require_inside(w, t, measure);
    return interpolate(w, segment(w, t), t);
}

double maximum(const Waveform &w, double t0, double t1, const std::string &measure) {
    return extreme(w, t0, t1, measure, [](double a, double b) { return a > b; });
}

double minimum(const Waveform &w, double t0, double t1, const std::string &measure) {
    return extreme(w, t0, t1, measure, [](double a, double b) { return a < b; });
}

double integral(const Waveform &w, double t0, double t1, const std::string &measure) {
    require_window(w, t0, t1, measure);
    if (t0 == t1) return 0;

    std::size_t first = segment(w, t0), last = segment(w, t1);
    double sum = 0;
    double previous_time = t0, previous_value = interpolate(w, first, t0);
    for (std::size_t i = first + 1; i <= last; ++i) {
        sum += 0.5 * (w.value[i] + previous_value) * (w.time[i] - previous_time);
        previous_time = w.time[i];
        previous_value = w.value[i];
    }
    sum += 0.5 * (interpolate(w, last, t1) + previous_value) * (t1 - previous_time);
    return sum;
}

std::vector<std::pair<double, double>> ramp(double start, double transition, double from, double to) {
    if (!std::isfinite(start) || start < 0)
        throw std::invalid_argument("ramp start " + number_text(start) + " s is before 0 or not finite");
    if (!std::isfinite(transition) || transition <= 0)
        throw std::invalid_argument("ramp transition " + number_text(transition) + " s is not above 0");
    if (!std::isfinite(from) || !std::isfinite(to)) throw std::invalid_argument("ramp level is not finite");

    // ngspice warns of a PWL that repeats a time, so a ramp from t = 0 drops its first point
    std::vector<std::pair<double, double>> points;
    if (start > 0) points.emplace_back(0.0, from);
    points.emplace_back(start, from);
    points.emplace_back(start + transition / 0.6, to);
    return points;
}

}  // namespace tarsize::sim
