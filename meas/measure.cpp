// ============================================================================
// measure.cpp : edges, periods, duty, time error, power
// ============================================================================
#include "helvo_meas.hpp"

#include <algorithm>
#include <cmath>

namespace helvo {

namespace {

bool inside(double t, const Window& window)
{
    return t >= window.from && t <= window.to;
}

double crossing(double t0, double v0, double t1, double v1, double level)
{
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

void check_sizes(const std::vector<double>& time,
                 const std::vector<double>& value)
{
    if (time.size() != value.size())
        throw MeasError("time and signal columns differ in length");
}

void need_edges(const std::vector<double>& edges, size_t count,
                const char* what)
{
    if (edges.size() < count)
        throw MeasError(std::string("too few edges for ") + what + ": " +
                        std::to_string(edges.size()) + " found, " +
                        std::to_string(count) + " needed");
}

}  // namespace

// ---------------------------------------------------------------- edges

// A sample exactly at the level counts as high on both edges.
std::vector<double> rising_edges(const std::vector<double>& time,
                                 const std::vector<double>& value,
                                 double level, const Window& window)
{
    check_sizes(time, value);
    std::vector<double> edges;
    for (size_t i = 1; i < value.size(); ++i) {
        if (value[i - 1] < level && value[i] >= level) {
            const double t = crossing(time[i - 1], value[i - 1], time[i],
                                      value[i], level);
            if (inside(t, window))
                edges.push_back(t);
        }
    }
    return edges;
}

std::vector<double> falling_edges(const std::vector<double>& time,
                                  const std::vector<double>& value,
                                  double level, const Window& window)
{
    check_sizes(time, value);
    std::vector<double> edges;
    for (size_t i = 1; i < value.size(); ++i) {
        if (value[i - 1] >= level && value[i] < level) {
            const double t = crossing(time[i - 1], value[i - 1], time[i],
                                      value[i], level);
            if (inside(t, window))
                edges.push_back(t);
        }
    }
    return edges;
}

// ---------------------------------------------------------------- frequency and periods

double mean_frequency_hz(const std::vector<double>& rising)
{
    need_edges(rising, 2, "a frequency");
    const double span = rising.back() - rising.front();
    return static_cast<double>(rising.size() - 1) / span;
}

std::vector<double> periods(const std::vector<double>& rising)
{
    need_edges(rising, 2, "a period");
    std::vector<double> result;
    for (size_t k = 1; k < rising.size(); ++k)
        result.push_back(rising[k] - rising[k - 1]);
    return result;
}

double frequency_error_ppm(double measured_hz, double target_hz)
{
    if (target_hz <= 0)
        throw MeasError("target frequency must be positive");
    return (measured_hz - target_hz) / target_hz * 1e6;
}

long shortest_period_eighths(const std::vector<double>& rising, double unit)
{
    if (unit <= 0)
        throw MeasError("unit period must be positive");
    const auto all = periods(rising);
    const double shortest = *std::min_element(all.begin(), all.end());
    return std::lround(shortest / unit * 8.0);
}

// ---------------------------------------------------------------- duty cycle

DutyRange duty_range(const std::vector<double>& rising,
                     const std::vector<double>& falling)
{
    need_edges(rising, 2, "a duty cycle");
    DutyRange range{1e300, -1e300};
    size_t next_fall = 0;
    size_t whole_periods = 0;

    for (size_t k = 1; k < rising.size(); ++k) {
        const double start = rising[k - 1];
        const double end = rising[k];
        while (next_fall < falling.size() && falling[next_fall] <= start)
            ++next_fall;
        if (next_fall == falling.size() || falling[next_fall] >= end)
            continue;

        const double duty = 100.0 * (falling[next_fall] - start) / (end - start);
        range.min_pct = std::min(range.min_pct, duty);
        range.max_pct = std::max(range.max_pct, duty);
        ++whole_periods;
    }

    if (whole_periods == 0)
        throw MeasError("no whole period with a falling edge for a duty cycle");
    return range;
}

// ---------------------------------------------------------------- time interval error

// Edge k is compared with t0 + k*T. With T given only t0 is fitted (the
// mean residual), with T = 0 both t0 and T are fitted by least squares.
TimeError time_error(const std::vector<double>& rising, double period)
{
    if (period < 0)
        throw MeasError("period must not be negative");
    need_edges(rising, period > 0 ? 2 : 3, "a time error");

    const double n = static_cast<double>(rising.size());
    double slope = period;
    if (period == 0) {
        double sum_k = 0, sum_t = 0, sum_kk = 0, sum_kt = 0;
        for (size_t k = 0; k < rising.size(); ++k) {
            const double t = rising[k] - rising.front();
            sum_k += k;
            sum_t += t;
            sum_kk += double(k) * k;
            sum_kt += k * t;
        }
        slope = (n * sum_kt - sum_k * sum_t) / (n * sum_kk - sum_k * sum_k);
    }

    std::vector<double> residual(rising.size());
    double mean = 0;
    for (size_t k = 0; k < rising.size(); ++k) {
        residual[k] = (rising[k] - rising.front()) - slope * k;
        mean += residual[k] / n;
    }

    double low = 1e300, high = -1e300, square = 0;
    for (double& r : residual) {
        r -= mean;
        low = std::min(low, r);
        high = std::max(high, r);
        square += r * r / n;
    }
    return {high - low, std::sqrt(square)};
}

// ---------------------------------------------------------------- averages and power

// Trapezoidal mean over the window, with the ends interpolated, because
// ngspice steps are not uniform.
double mean_value(const std::vector<double>& time,
                  const std::vector<double>& value, const Window& window)
{
    check_sizes(time, value);
    const double from = std::max(window.from, time.front());
    const double to = std::min(window.to, time.back());
    if (!(to > from))
        throw MeasError("averaging window holds no time span");

    auto at = [&](double t) {
        const auto upper = std::upper_bound(time.begin(), time.end(), t);
        if (upper == time.end())
            return value.back();
        if (upper == time.begin())
            return value.front();
        const size_t i = upper - time.begin();
        if (time[i] == time[i - 1])
            return value[i];
        return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) /
                                  (time[i] - time[i - 1]);
    };

    double area = 0;
    double t_prev = from;
    double v_prev = at(from);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        area += 0.5 * (v_prev + value[i]) * (time[i] - t_prev);
        t_prev = time[i];
        v_prev = value[i];
    }
    area += 0.5 * (v_prev + at(to)) * (to - t_prev);
    return area / (to - from);
}

// ngspice prints i(vsource) as the current into the source's + terminal, so
// a supply delivering power shows a negative current.
double mean_power_mw(const std::vector<double>& time,
                     const std::vector<double>& current, double volts,
                     const Window& window)
{
    return -volts * mean_value(time, current, window) * 1e3;
}

// ---------------------------------------------------------------- edge pairs

// Each signal edge is paired with the nearest reference edge, so the error
// of a pair is right while it stays within half a reference period.
std::vector<EdgeError> edge_errors(const std::vector<double>& reference,
                                   const std::vector<double>& signal)
{
    need_edges(reference, 1, "the reference");
    need_edges(signal, 1, "the signal");

    std::vector<EdgeError> pairs;
    for (double t : signal) {
        auto after = std::lower_bound(reference.begin(), reference.end(), t);
        auto nearest = after;
        if (after == reference.end() ||
            (after != reference.begin() && t - *(after - 1) < *after - t))
            nearest = after - 1;
        pairs.push_back({*nearest, t, t - *nearest});
    }
    return pairs;
}

}  // namespace helvo
