// ============================================================================
// tests.cpp : known-answer tests for helvo_meas
// ============================================================================
#include "helvo_meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

using namespace helvo;

namespace {

int passed = 0;
int failed = 0;
std::string cases;
std::string binary;

void check(bool condition, const std::string& name, const std::string& detail = "")
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(double got, double want, double tolerance, const std::string& name)
{
    std::ostringstream detail;
    detail.precision(12);
    detail << "got " << got << ", want " << want << " +- " << tolerance;
    check(std::fabs(got - want) <= tolerance, name, detail.str());
}

template <typename Body>
void expect_error(Body body, const std::string& fragment, const std::string& name)
{
    try {
        body();
        check(false, name, "no error raised");
    } catch (const MeasError& error) {
        const std::string message = error.what();
        check(message.find(fragment) != std::string::npos, name,
              "message '" + message + "' lacks '" + fragment + "'");
    }
}

struct Cli {
    int status;
    std::string out;
    std::string err;
};

Cli cli(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    const int status = run(args, out, err);
    return {status, out.str(), err.str()};
}

// ---------------------------------------------------------------- synthetic clocks

struct Wave {
    std::vector<double> time;
    std::vector<double> value;
};

// Linear ramps centred on the given edges, 0 to 1.8 V. An extra sample at
// an odd fraction of each ramp keeps the time steps uneven.
Wave make_clock(const std::vector<double>& rises, const std::vector<double>& falls,
                double ramp = 20e-12)
{
    struct Edge { double t; bool up; };
    std::vector<Edge> edges;
    for (double t : rises) edges.push_back({t, true});
    for (double t : falls) edges.push_back({t, false});
    std::sort(edges.begin(), edges.end(),
              [](const Edge& a, const Edge& b) { return a.t < b.t; });

    Wave wave;
    const double high = 1.8;
    double level = edges.front().up ? 0.0 : high;
    wave.time.push_back(0);
    wave.value.push_back(level);
    for (const auto& edge : edges) {
        const double start = edge.t - ramp / 2;
        const double target = edge.up ? high : 0.0;
        wave.time.push_back(start);
        wave.value.push_back(level);
        wave.time.push_back(start + 0.37 * ramp);
        wave.value.push_back(level + 0.37 * (target - level));
        wave.time.push_back(start + ramp);
        wave.value.push_back(target);
        level = target;
    }
    wave.time.push_back(edges.back().t + 1e-9);
    wave.value.push_back(level);
    return wave;
}

Wave regular_clock(double period, double duty, int cycles, double first = 1e-9)
{
    std::vector<double> rises, falls;
    for (int k = 0; k < cycles; ++k) {
        rises.push_back(first + k * period);
        falls.push_back(first + (k + duty) * period);
    }
    return make_clock(rises, falls);
}

std::vector<double> rising(const Wave& wave)
{
    return rising_edges(wave.time, wave.value, 0.9, Window{});
}

std::vector<double> falling(const Wave& wave)
{
    return falling_edges(wave.time, wave.value, 0.9, Window{});
}

// ---------------------------------------------------------------- edges and frequency

void test_edges()
{
    const auto wave = regular_clock(2e-9, 0.3, 5);
    const auto up = rising(wave);
    const auto down = falling(wave);
    check(up.size() == 5 && down.size() == 5, "edges: count");
    near(up[0], 1.0e-9, 1e-16, "edges: first rising edge");
    near(down[0], 1.6e-9, 1e-16, "edges: first falling edge");

    const auto low = rising_edges(wave.time, wave.value, 0.18, Window{});
    near(low[0], 1.0e-9 - 8e-12, 1e-16, "edges: 10 % level is earlier");

    const auto windowed = rising_edges(wave.time, wave.value, 0.9, Window{2.5e-9, 7.5e-9});
    check(windowed.size() == 3, "edges: window keeps 3 of 5");
    near(windowed.front(), 3e-9, 1e-16, "edges: window start");
}

void test_frequency()
{
    near(mean_frequency_hz(rising(regular_clock(2e-9, 0.5, 10))), 500e6, 1e-3,
         "freq: 500 MHz");
    near(mean_frequency_hz(rising(regular_clock(1.0 / 720e6, 0.5, 30))), 720e6,
         1e-3, "freq: 720 MHz");

    near(frequency_error_ppm(40.00004e6, 40e6), 1.0, 1e-6, "ppm: fast is positive");
    near(frequency_error_ppm(39.99992e6, 40e6), -2.0, 1e-6, "ppm: slow is negative");

    expect_error([] { mean_frequency_hz({1e-9}); }, "too few edges", "freq: one edge");
}

// ---------------------------------------------------------------- periods and duty

void test_periods()
{
    const std::vector<double> rises = {1e-9, 3e-9, 4.5e-9, 7e-9};
    const auto wave = make_clock(rises, {2e-9, 3.8e-9, 5.5e-9});
    const auto all = periods(rising(wave));
    check(all.size() == 3, "periods: count");
    near(all[0], 2.0e-9, 1e-16, "periods: first");
    near(all[1], 1.5e-9, 1e-16, "periods: second");
    near(all[2], 2.5e-9, 1e-16, "periods: third");

    const double unit = 1.0 / 600e6;
    const double eighth = unit / 8;
    const std::vector<double> short_last = {0, 16 * eighth, 28 * eighth, 38 * eighth};
    const std::vector<double> short_first = {0, 10 * eighth, 22 * eighth, 38 * eighth};
    check(shortest_period_eighths(short_last, unit) == 10, "minperiod: shortest last");
    check(shortest_period_eighths(short_first, unit) == 10, "minperiod: shortest first");
    const std::vector<double> near_half = {0, 12.4 * eighth, 25 * eighth};
    check(shortest_period_eighths(near_half, unit) == 12, "minperiod: rounds to eighths");
}

void test_duty()
{
    // 40 % then 60 %, and the reverse order
    const auto rising_first = make_clock({1e-9, 3e-9, 5e-9}, {1.8e-9, 4.2e-9, 6e-9});
    const auto range = duty_range(rising(rising_first), falling(rising_first));
    near(range.min_pct, 40, 1e-6, "duty: min, low first");
    near(range.max_pct, 60, 1e-6, "duty: max, low first");

    const auto high_first = make_clock({1e-9, 3e-9, 5e-9}, {2.2e-9, 3.8e-9, 6e-9});
    const auto reverse = duty_range(rising(high_first), falling(high_first));
    near(reverse.min_pct, 40, 1e-6, "duty: min, high first");
    near(reverse.max_pct, 60, 1e-6, "duty: max, high first");

    const auto narrow = regular_clock(2e-9, 0.25, 6);
    const auto quarter = duty_range(rising(narrow), falling(narrow));
    near(quarter.min_pct, 25, 1e-6, "duty: 25 % is not 75 %");
    near(quarter.max_pct, 25, 1e-6, "duty: 25 % max");
}

// ---------------------------------------------------------------- time error

void test_time_error()
{
    const double period = 1.5e-9;
    const double a = 3e-12;

    std::vector<double> late_first, late_last;
    const std::vector<double> offset = {0, 2 * a, 0, -a, 0, 0};
    for (size_t k = 0; k < offset.size(); ++k) {
        late_first.push_back(2e-9 + k * period + offset[k]);
        late_last.push_back(2e-9 + k * period + offset[offset.size() - 1 - k]);
    }
    const auto first = time_error(late_first, period);
    const auto last = time_error(late_last, period);
    near(first.pp_s, 3 * a, 1e-17, "tie: pp, peak first");
    near(last.pp_s, 3 * a, 1e-17, "tie: pp, peak last");

    const double mean = a / 6;
    double square = 0;
    for (double e : offset)
        square += (e - mean) * (e - mean) / 6;
    near(first.rms_s, std::sqrt(square), 1e-17, "tie: rms");

    // clock 0.1 % slow: against the nominal period the error ramps, fitted it vanishes
    std::vector<double> slow;
    for (int k = 0; k < 11; ++k)
        slow.push_back(k * period * 1.001);
    near(time_error(slow, period).pp_s, 10 * period * 0.001, 1e-16, "tie: given period");
    near(time_error(slow, 0).pp_s, 0, 1e-17, "tie: fitted period");

    std::vector<double> fitted_ramp = slow;
    fitted_ramp[5] += a;
    const auto bump = time_error(fitted_ramp, 0);
    check(bump.pp_s > 0.8 * a && bump.pp_s < 1.2 * a, "tie: fitted keeps a bump");
}

// ---------------------------------------------------------------- edge pairs

void test_edge_errors()
{
    const double period = 25e-9;
    const std::vector<double> late = {300e-12, -150e-12, 0.0, 1.2e-9};
    std::vector<double> reference, signal;
    for (size_t k = 0; k < late.size(); ++k) {
        reference.push_back(5e-9 + k * period);
        signal.push_back(5e-9 + k * period + late[k]);
    }

    const auto pairs = edge_errors(reference, signal);
    check(pairs.size() == late.size(), "errors: one pair an edge");
    for (size_t k = 0; k < pairs.size() && k < late.size(); ++k) {
        near(pairs[k].error_s, late[k], 1e-15, "errors: late is positive, cycle " + std::to_string(k));
        near(pairs[k].reference_s, reference[k], 1e-15, "errors: nearest reference, cycle " + std::to_string(k));
    }

    const auto swapped = edge_errors(signal, reference);
    near(swapped[0].error_s, -late[0], 1e-15, "errors: swapped clocks flip the sign");

    // An edge just past half a period pairs with the next reference edge.
    const auto wrapped = edge_errors(reference, {5e-9 + 0.6 * period});
    near(wrapped[0].error_s, -0.4 * period, 1e-15, "errors: nearest edge, not the previous one");

    expect_error([&] { edge_errors({}, signal); }, "too few edges", "errors: no reference edge");
}

// ---------------------------------------------------------------- multiphase clocks

// Eight phases of period T, phase k rising at k T / 8 plus its offset.
std::vector<std::vector<double>> eight_phases(double period, int cycles,
                                              const std::vector<double>& offset)
{
    std::vector<std::vector<double>> rising(8);
    for (int i = 0; i < cycles; ++i)
        for (int k = 0; k < 8; ++k)
            rising[k].push_back(1e-9 + i * period + k * period / 8 + offset[k]);
    return rising;
}

void test_spacing()
{
    const double period = 1.4e-9;
    const double ps = 1e-12;

    const auto even = phase_spacing(eight_phases(period, 12, std::vector<double>(8, 0.0)));
    near(even.rms_error_s, 0, 1e-18, "spacing: even phases");
    near(even.period_s, period, 1e-18, "spacing: period");

    // errors 0, 3, -3, 0, 0, -2, 2, 0 ps
    const auto bumped = phase_spacing(eight_phases(period, 12, {0, 0, 3 * ps, 0, 0, 0, -2 * ps, 0}));
    near(bumped.rms_error_s, std::sqrt(26.0 / 8) * ps, 1e-18, "spacing: rms");
    near(bumped.max_error_s, 3 * ps, 1e-18, "spacing: max");
    near(bumped.mean_s[1], period / 8 + 3 * ps, 1e-18, "spacing: p1 to p2 is long");
    near(bumped.mean_s[2], period / 8 - 3 * ps, 1e-18, "spacing: p2 to p3 is short");

    // the largest error negative and first, positive and first, positive and last
    const auto early = phase_spacing(eight_phases(period, 6, {0, -4 * ps, -1 * ps, 0, 0, 0, 0, 0}));
    near(early.max_error_s, 4 * ps, 1e-18, "spacing: max, negative first");
    const auto late = phase_spacing(eight_phases(period, 6, {0, 4 * ps, 1 * ps, 0, 0, 0, 0, 0}));
    near(late.max_error_s, 4 * ps, 1e-18, "spacing: max, positive first");
    const auto last = phase_spacing(eight_phases(period, 6, {0, 0, 0, 0, 0, 0, -1 * ps, -4 * ps}));
    near(last.max_error_s, 4 * ps, 1e-18, "spacing: max, positive last");
    near(last.mean_s[7], period / 8 + 4 * ps, 1e-18, "spacing: p7 to the next p0");

    // p2 and p3 swapped: errors 0, T/8, -T/4, T/8, 0, 0, 0, 0
    auto swapped = eight_phases(period, 6, std::vector<double>(8, 0.0));
    std::swap(swapped[2], swapped[3]);
    const auto crossed = phase_spacing(swapped);
    near(crossed.max_error_s, period / 4, 1e-18, "spacing: swapped phases, max");
    near(crossed.rms_error_s, period / 8 * std::sqrt(6.0 / 8), 1e-18, "spacing: swapped phases, rms");

    auto missing = eight_phases(period, 6, std::vector<double>(8, 0.0));
    missing[3].erase(missing[3].begin() + 2);
    expect_error([&] { phase_spacing(missing); }, "phase 3 has 0 rising edges in cycle 2",
                 "spacing: missing edge");
    auto doubled = eight_phases(period, 6, std::vector<double>(8, 0.0));
    doubled[5].insert(doubled[5].begin() + 1, doubled[5][1] - 0.1 * period);
    expect_error([&] { phase_spacing(doubled); }, "phase 5 has 2 rising edges in cycle 1",
                 "spacing: runt edge");
    expect_error([&] { phase_spacing({{1e-9, 2e-9}}); }, "at least two phases",
                 "spacing: one phase");
}

void test_swing()
{
    // the second of three periods reaches only 1.5 V, then the first does
    const std::vector<double> time = {0, 1, 2, 3, 4, 5, 6, 7, 8};
    const std::vector<double> middle = {0, 1.8, 0, 1.5, 0.1, 1.8, 0, 1.8, 0};
    const std::vector<double> first = {0, 1.5, 0.2, 1.8, 0, 1.8, 0, 1.8, 0};
    near(smallest_swing(time, middle, {0.5, 2.5, 4.5, 6.5}), 1.4, 1e-12, "swing: low period in the middle");
    near(smallest_swing(time, first, {0.5, 2.5, 4.5, 6.5}), 1.3, 1e-12, "swing: low period first");
    near(smallest_swing(time, first, {2.5, 4.5, 6.5}), 1.8, 1e-12, "swing: full swing");
    expect_error([&] { smallest_swing(time, first, {2.5}); }, "too few edges", "swing: one edge");
}

// ---------------------------------------------------------------- code search

void test_interpolate()
{
    const auto inside = interpolate_word({0, 1040}, {600, 780}, 720);
    check(inside.side == 0 && inside.word == 693, "interpolate: 720 MHz between two words",
          std::to_string(inside.side) + " " + std::to_string(inside.word));
    const auto reversed = interpolate_word({1040, 0}, {780, 600}, 720);
    check(reversed.side == 0 && reversed.word == 693, "interpolate: rows in either order");

    const auto three = interpolate_word({0, 520, 1040}, {600, 700, 780}, 720);
    check(three.word == 650, "interpolate: nearest pair of words", std::to_string(three.word));

    const auto above = interpolate_word({0, 1040}, {600, 780}, 800);
    check(above.side == 1 && above.word == 1040, "interpolate: target above the band");
    const auto below = interpolate_word({0, 1040}, {600, 780}, 500);
    check(below.side == -1 && below.word == 0, "interpolate: target below the band");

    // word 500 runs faster than word 520, so the bracket is 520 to 500
    const auto folded = interpolate_word({0, 500, 520, 1040}, {600, 730, 700, 780}, 720);
    check(folded.side == 0 && folded.word == 507, "interpolate: non-monotonic words",
          std::to_string(folded.word));
    const auto exact = interpolate_word({0, 400, 1040}, {600, 720, 780}, 720);
    check(exact.word == 400, "interpolate: a word on the target");
    const auto top = interpolate_word({1040}, {719.9}, 720);
    check(top.side == 1 && top.word == 1040, "interpolate: one word below the target");

    expect_error([] { interpolate_word({}, {}, 720); }, "at least one", "interpolate: no word");

    check(nearest_row({618, 718, 786}, 720) == 1, "nearest: below the target");
    check(nearest_row({786, 722, 718}, 720) == 1, "nearest: above the target, listed first");
    check(nearest_row({700, 745}, 720) == 0, "nearest: first of two sides");
    expect_error([] { nearest_row({}, 720); }, "no frequency", "nearest: empty");
    expect_error([] { interpolate_word({0, 1040}, {0, 780}, 720); }, "not positive",
                 "interpolate: zero frequency");
}

// ---------------------------------------------------------------- phase file

std::string temporary_file(const std::string& text)
{
    char name[] = "/tmp/helvo_meas_test_XXXXXX";
    const int handle = mkstemp(name);
    if (handle < 0)
        throw std::runtime_error("cannot make a temporary file");
    const ssize_t written = write(handle, text.data(), text.size());
    close(handle);
    if (written != static_cast<ssize_t>(text.size()))
        throw std::runtime_error("cannot write a temporary file");
    return name;
}

// Trapezoids with 20 ps ramps on a 1 ps grid, phase 2 late by 3 ps.
std::string phase_table(double period, int cycles)
{
    const double ps = 1e-12;
    const double ramp = 20 * ps;
    std::ostringstream text;
    text.precision(12);
    text << "time p0 p1 p2 p3 p4 p5 p6 p7\n";
    const long samples = std::lround((1e-9 + cycles * period) / ps);
    for (long n = 0; n <= samples; ++n) {
        const double t = n * ps;
        text << t;
        for (int k = 0; k < 8; ++k) {
            const double delay = 0.5e-9 + k * period / 8 + (k == 2 ? 3 * ps : 0);
            const double x = std::fmod(t - delay + 10 * period, period);
            double v;
            if (x < ramp / 2)
                v = 0.9 + 1.8 * x / ramp;
            else if (x < period / 2 - ramp / 2)
                v = 1.8;
            else if (x < period / 2 + ramp / 2)
                v = 1.8 - 1.8 * (x - (period / 2 - ramp / 2)) / ramp;
            else if (x < period - ramp / 2)
                v = 0;
            else
                v = 1.8 * (x - (period - ramp / 2)) / ramp;
            text << " " << v;
        }
        text << "\n";
    }
    return text.str();
}

void test_phase_file()
{
    const std::string file = temporary_file(phase_table(1.4e-9, 6));
    const std::string phases = "p0,p1,p2,p3,p4,p5,p6,p7";

    auto spacing = cli({"spacing", file, "--sig", phases, "--level", "0.9"});
    double rms = 0, max = 0;
    std::istringstream(spacing.out) >> rms >> max;
    check(spacing.status == 0, "cli spacing: status", spacing.err);
    near(rms, std::sqrt(18.0 / 8), 1e-6, "cli spacing: rms in ps");
    near(max, 3, 1e-6, "cli spacing: max in ps");

    auto swing = cli({"swing", file, "--sig", phases, "--level", "0.9", "--from", "1e-9"});
    check(swing.status == 0, "cli swing: status", swing.err);
    near(std::atof(swing.out.c_str()), 1.8, 1e-9, "cli swing: rail to rail");

    auto column = cli({"spacing", file, "--sig", "p0,p1,p2,p3,p4,p5,p6,p8", "--level", "0.9"});
    check(column.status != 0 && column.err.find("no column 'p8'") != std::string::npos,
          "fail: spacing of a missing phase", column.err);
    auto empty = cli({"spacing", file, "--sig", "p0,,p2", "--level", "0.9"});
    check(empty.status != 0 && empty.err.find("empty name") != std::string::npos,
          "fail: garbled phase list", empty.err);
    auto trailing = cli({"swing", file, "--sig", "p0,", "--level", "0.9"});
    check(trailing.status != 0 && trailing.out.empty(), "fail: phase list ending in a comma", trailing.err);
    std::remove(file.c_str());

    const std::string words = temporary_file("word f_mhz\n0 600\n1040 780\n");
    auto interpolate = cli({"interpolate", words, "--target-mhz", "720"});
    check(interpolate.status == 0 && interpolate.out == "0 693\n", "cli interpolate",
          interpolate.out + interpolate.err);
    auto no_target = cli({"interpolate", words});
    check(no_target.status != 0 && no_target.err.find("missing option --target-mhz") != std::string::npos,
          "fail: interpolate without a target", no_target.err);
    std::remove(words.c_str());

    const std::string tried = temporary_file("n band word f_mhz\n1 6 0 435.6\n2 6 1040 718.0\n"
                                             "3 7 640 785.7\n4 7 476 619.7\n");
    auto nearest = cli({"nearest", tried, "--target-mhz", "720"});
    std::istringstream nearest_fields(nearest.out);
    double band = 0, word = 0, ppm = 0;
    nearest_fields >> band >> word >> ppm;
    check(nearest.status == 0 && band == 6 && word == 1040, "cli nearest: band 6 top", nearest.out + nearest.err);
    near(ppm, (718.0 - 720) / 720 * 1e6, 1e-3, "cli nearest: ppm, negative when slow");
    std::remove(tried.c_str());

    const std::string garbled = temporary_file("word f_mhz\n0 600\n1040 x780\n");
    auto bad = cli({"interpolate", garbled, "--target-mhz", "720"});
    check(bad.status != 0 && bad.err.find(":3: not a number") != std::string::npos,
          "fail: garbled word file", bad.err);
    std::remove(garbled.c_str());
}

// ---------------------------------------------------------------- skew, lag and sampling

void test_skew()
{
    const double period = 25e-9;
    const std::vector<double> late = {12e-12, -3e-12, 5e-12, -8e-12};
    std::vector<double> reference, signal, reversed;
    for (size_t k = 0; k < late.size(); ++k) {
        reference.push_back(5e-9 + k * period);
        signal.push_back(5e-9 + k * period + late[k]);
        reversed.push_back(5e-9 + k * period + late[late.size() - 1 - k]);
    }
    const auto forward = skew(edge_errors(reference, signal));
    const auto backward = skew(edge_errors(reference, reversed));
    near(forward.pp_s, 20e-12, 1e-17, "skew: pp, peak first");
    near(backward.pp_s, 20e-12, 1e-17, "skew: pp, peak last");
    near(forward.mean_s, 1.5e-12, 1e-17, "skew: mean keeps its sign");
    near(forward.first_s, 12e-12, 1e-17, "skew: first is late");
    near(forward.last_s, -8e-12, 1e-17, "skew: last is early");
    check(forward.count == 4, "skew: count");
    expect_error([] { skew({}); }, "no edge pairs", "skew: empty");
}

void test_lag()
{
    // divider edges 300 ps after the second and fourth phase edges
    const std::vector<double> phase = {1e-9, 2.4e-9, 3.8e-9, 5.2e-9};
    const auto delays = lags(phase, {2.7e-9, 5.5e-9});
    check(delays.size() == 2, "lag: one an edge");
    near(delays[0], 300e-12, 1e-16, "lag: first");
    near(delays[1], 300e-12, 1e-16, "lag: second");

    // an edge before any reference edge is skipped, not paired backwards
    const auto early = lags(phase, {0.5e-9, 1.2e-9});
    check(early.size() == 1, "lag: early edge skipped");
    near(early[0], 200e-12, 1e-16, "lag: latest edge before, not the nearest");
    expect_error([&] { lags(phase, {0.5e-9}); }, "no signal edge", "lag: none after");
}

void test_sample()
{
    const auto wave = make_clock({1e-9, 5e-9}, {3e-9});
    const auto bits = sample_bits(wave.time, wave.value, 0.9, {0.5e-9, 2e-9, 4e-9, 5.5e-9});
    const std::vector<int> want = {0, 1, 0, 1};
    check(bits == want, "sample: low high low high");
    const auto reverse = sample_bits(wave.time, wave.value, 0.9, {2e-9, 4e-9});
    check(reverse == std::vector<int>({1, 0}), "sample: high then low");
    expect_error([&] { sample_bits(wave.time, wave.value, 0.9, {9e-9}); },
                 "outside", "sample: edge after the data");
}

// ---------------------------------------------------------------- loop checks

void test_count()
{
    // 18 then 17 then 19 fast edges in three reference periods
    const double t_fast = 1.0 / 720e6;
    std::vector<double> fast;
    const double period = 25e-9;
    const std::vector<double> reference = {0, period, 2 * period, 3 * period};
    const int counts[3] = {18, 17, 19};
    for (int k = 0; k < 3; ++k)
        for (int i = 0; i < counts[k]; ++i)
            fast.push_back(reference[k] + 0.1e-9 + i * (period - 0.2e-9) / counts[k]);
    const auto range = edges_per_period(reference, fast);
    check(range.fewest == 17 && range.most == 19, "count: fewest and most",
          std::to_string(range.fewest) + " " + std::to_string(range.most));
    std::vector<double> even;
    for (int i = 0; i < 54; ++i)
        even.push_back(0.05e-9 + i * t_fast);
    const auto steady = edges_per_period(reference, even);
    check(steady.fewest == 18 && steady.most == 18, "count: 18 a period");
    expect_error([&] { edges_per_period({0}, fast); }, "too few edges", "count: one reference edge");
}

void test_settled()
{
    // divided clock 40 MHz plus 100 ppm after the marker at 52 ns
    const double period = 25e-9 / (1 + 100e-6);
    std::vector<double> divided, reference;
    for (int k = 0; k < 30; ++k) {
        reference.push_back(5e-9 + k * 25e-9);
        divided.push_back(5.3e-9 + (k < 2 ? k * 25e-9 : 50e-9 + (k - 2) * period));
    }
    const auto fast = settled({52e-9}, divided, reference, 20, 40e6);
    near(fast.ppm, 100, 1e-3, "settled: 100 ppm fast is positive");
    check(fast.cycles == 2, "settled: reference edges up to the marker", std::to_string(fast.cycles));
    near(fast.marker_s, 52e-9, 1e-18, "settled: marker time");

    std::vector<double> slow;
    for (int k = 0; k < 30; ++k)
        slow.push_back(5.3e-9 + k * 25e-9 * (1 + 50e-6));
    near(settled({52e-9}, slow, reference, 20, 40e6).ppm, -50 / (1 + 50e-6), 1e-3,
         "settled: slow is negative");
    expect_error([&] { settled({600e-9}, divided, reference, 20, 40e6); }, "whole periods after",
                 "settled: run too short after the marker");
    expect_error([&] { settled({}, divided, reference, 20, 40e6); }, "too few edges",
                 "settled: no marker");
}

void test_correction()
{
    // 730 MHz after a late decision, 710 MHz after an early one
    const double period = 25e-9;
    std::vector<double> reference, falls, clock;
    const std::vector<int> decisions = {1, 0, 0, 1};
    for (int k = 0; k < 5; ++k)
        reference.push_back(k * period);
    for (int k = 0; k < 4; ++k) {
        falls.push_back(k * period + period / 2);
        const double f = decisions[k] ? 730e6 : 710e6;
        for (int i = 0; i < 8; ++i)
            clock.push_back(falls[k] + 1e-9 + i / f);
    }
    const auto result = correction(clock, falls, decisions, reference, 0.5e-9);
    near(result.late_mhz, 730, 1e-6, "correction: late");
    near(result.early_mhz, 710, 1e-6, "correction: early");
    check(result.late == 2 && result.early == 2, "correction: counts");

    std::vector<int> swapped = {0, 1, 1, 0};
    const auto reverse = correction(clock, falls, swapped, reference, 0.5e-9);
    near(reverse.late_mhz, 710, 1e-6, "correction: swapped decisions show the wrong sign");
    expect_error([&] { correction(clock, falls, {1, 1, 1, 1}, reference, 0.5e-9); },
                 "both late and early", "correction: one kind only");
    expect_error([&] { correction(clock, falls, {1, 0}, reference, 0.5e-9); },
                 "differ in number", "correction: garbled decisions");
}

// ---------------------------------------------------------------- DCO code

void test_code()
{
    const std::vector<GainRow> rows = {{27, 690, 730}, {28, 705, 745}, {29, 720.5, 760.5}};
    const auto choice = nearest_code(rows, 720);
    check(choice.coarse == 28 && choice.fine == 12, "code: middle coarse, fine 12",
          std::to_string(choice.coarse) + " " + std::to_string(choice.fine));
    near(choice.fine_exact, 12, 1e-9, "code: exact fine");

    // the same rows in the other order pick the same code
    const std::vector<GainRow> reversed(rows.rbegin(), rows.rend());
    const auto again = nearest_code(reversed, 720);
    check(again.coarse == 28 && again.fine == 12, "code: order of rows");

    const auto upper = nearest_code(rows, 735);
    check(upper.coarse == 29 && upper.fine == 12, "code: next coarse nearer the middle");

    expect_error([&] { nearest_code(rows, 800); }, "outside", "code: target too high");
    expect_error([] { nearest_code({{5, 700, 690}}, 695); }, "does not rise", "code: falling row");

    auto cli_code = cli({"code", cases + "/gain.txt", "--target-mhz", "720"});
    check(cli_code.status == 0 && cli_code.out.rfind("28 12 ", 0) == 0, "cli code", cli_code.out + cli_code.err);
    auto garbled = cli({"code", cases + "/gain_garbled.txt", "--target-mhz", "720"});
    check(garbled.status != 0 && garbled.err.find("gain_garbled.txt:2: not a number") != std::string::npos,
          "fail: garbled gain table", garbled.err);
    auto missing = cli({"code", cases + "/absent.txt", "--target-mhz", "720"});
    check(missing.status != 0 && missing.out.empty(), "fail: missing gain table", missing.err);
}

// ---------------------------------------------------------------- averages and power

void test_power()
{
    const std::vector<double> time = {0, 1e-9, 1.5e-9, 4e-9};
    const std::vector<double> sink = {-1e-3, -1e-3, -1e-3, -1e-3};
    near(mean_power_mw(time, sink, 1.8, Window{}), 1.8, 1e-12, "power: 1 mA at 1.8 V");
    near(mean_power_mw(time, {1e-3, 1e-3, 1e-3, 1e-3}, 1.8, Window{}), -1.8, 1e-12,
         "power: sign of a sourcing current");

    // ramp 0 to -4 mA over uneven steps
    const std::vector<double> ramp_time = {0, 0.3e-9, 1e-9, 4e-9};
    const std::vector<double> ramp = {0, -0.3e-3, -1e-3, -4e-3};
    near(mean_value(ramp_time, ramp, Window{}), -2e-3, 1e-15, "mean: whole ramp");
    near(mean_value(ramp_time, ramp, Window{1e-9, 3e-9}), -2e-3, 1e-15,
         "mean: window inside ramp");
    near(mean_value(ramp_time, ramp, Window{0.5e-9, 0.7e-9}), -0.6e-3, 1e-15,
         "mean: window between samples");

    const std::vector<double> step_time = {0, 1e-9, 1e-9, 3e-9};
    const std::vector<double> step = {0, 0, -3e-3, -3e-3};
    near(mean_value(step_time, step, Window{}), -2e-3, 1e-15, "mean: repeated time stamp");

    expect_error([&] { mean_value(time, sink, Window{5e-9, 6e-9}); }, "no time span",
                 "mean: window after the data");
}

// ---------------------------------------------------------------- files and command line

void test_reference_file()
{
    const std::string file = cases + "/clock.txt";
    auto freq = cli({"freq", file, "--sig", "clk", "--level", "0.9", "--from", "0", "--to", "20e-9"});
    check(freq.status == 0, "cli freq: status", freq.err);
    near(std::atof(freq.out.c_str()), 250, 1e-6, "cli freq: 250 MHz");

    auto named = cli({"freq", file, "--sig", "v(clk)", "--level", "0.9", "--from", "0", "--to", "20e-9"});
    check(named.out == freq.out, "cli freq: full column name");

    auto duty = cli({"duty", file, "--sig", "clk", "--level", "0.9"});
    double low = 0, high = 0;
    std::istringstream(duty.out) >> low >> high;
    near(low, 30, 1e-6, "cli duty: min");
    near(high, 30, 1e-6, "cli duty: max");

    auto period_list = cli({"periods", file, "--sig", "clk", "--level", "0.9"});
    std::istringstream lines(period_list.out);
    int count = 0;
    double value = 0;
    bool all_right = true;
    while (lines >> value) {
        ++count;
        all_right = all_right && std::fabs(value - 4e-9) < 1e-15;
    }
    check(count == 4 && all_right, "cli periods: four of 4 ns", period_list.out);

    auto edge_list = cli({"edges", file, "--sig", "clk", "--level", "0.9"});
    std::istringstream edge_lines(edge_list.out);
    std::vector<double> edge_times;
    while (edge_lines >> value)
        edge_times.push_back(value);
    check(edge_list.status == 0 && edge_times.size() == 5, "cli edges: five rising edges", edge_list.out + edge_list.err);
    if (edge_times.size() == 5)
        near(edge_times[4] - edge_times[0], 16e-9, 1e-15, "cli edges: four periods apart");

    auto self = cli({"errors", file, "--sig", "clk", "--ref", "clk", "--level", "0.9"});
    std::istringstream self_lines(self.out);
    long cycle = 0;
    double t_ref = 0, t_sig = 0, error = 1;
    int pairs = 0;
    bool zero = true;
    while (self_lines >> cycle >> t_ref >> t_sig >> error) {
        ++pairs;
        zero = zero && error == 0 && cycle == pairs - 1;
    }
    check(self.status == 0 && pairs == 5 && zero, "cli errors: a clock against itself", self.out + self.err);

    auto power = cli({"power", file, "--cur", "vsup", "--volts", "1.8", "--from", "2e-9", "--to", "12e-9"});
    near(std::atof(power.out.c_str()), 1.8, 1e-9, "cli power: 1.8 mW");

    auto mean = cli({"mean", file, "--sig", "vsup", "--from", "2e-9", "--to", "12e-9"});
    near(std::atof(mean.out.c_str()), -1e-3, 1e-12, "cli mean: -1 mA");

    auto ppm = cli({"ppm", file, "--sig", "clk", "--level", "0.9", "--target-mhz", "249.75",
                    "--from", "0", "--to", "20e-9"});
    near(std::atof(ppm.out.c_str()), 0.25 / 249.75 * 1e6, 1e-3, "cli ppm");

    auto tie = cli({"tie", file, "--sig", "clk", "--level", "0.9", "--period", "4e-9"});
    double pp = 1, rms = 1;
    std::istringstream(tie.out) >> pp >> rms;
    check(tie.status == 0 && pp < 1e-15 && rms < 1e-15, "cli tie: clean clock", tie.out + tie.err);

    auto minimum = cli({"minperiod", file, "--sig", "clk", "--level", "0.9", "--unit", "1e-9"});
    check(minimum.out == "32\n", "cli minperiod: 4 ns is 32 eighths of 1 ns", minimum.out);

    auto windows = cli({"windows", file, "--sig", "clk", "--level", "0.9", "--windows",
                        cases + "/windows.txt"});
    std::istringstream rows(windows.out);
    double t0, t1, f0, f1;
    rows >> t0 >> t1 >> f0 >> t0 >> t1 >> f1;
    check(windows.status == 0, "cli windows: status", windows.err);
    near(f0, 250, 1e-6, "cli windows: first");
    near(f1, 250, 1e-6, "cli windows: second");
}

void test_failures()
{
    const std::string file = cases + "/clock.txt";

    auto missing = cli({"freq", cases + "/absent.txt", "--sig", "clk", "--level", "0.9",
                        "--from", "0", "--to", "1e-8"});
    check(missing.status != 0 && missing.err.find("cannot open") != std::string::npos,
          "fail: missing file", missing.err);
    check(missing.out.empty(), "fail: missing file prints no figure");

    auto column = cli({"duty", file, "--sig", "clkb", "--level", "0.9"});
    check(column.status != 0 && column.err.find("no column 'clkb'") != std::string::npos,
          "fail: missing column", column.err);

    auto garbled = cli({"periods", cases + "/garbled.txt", "--sig", "clk", "--level", "0.9"});
    check(garbled.status != 0 && garbled.err.find("garbled.txt:3: not a number") != std::string::npos,
          "fail: garbled number", garbled.err);

    auto ragged = cli({"periods", cases + "/ragged.txt", "--sig", "clk", "--level", "0.9"});
    check(ragged.status != 0 && ragged.err.find("ragged.txt:3") != std::string::npos,
          "fail: short row", ragged.err);

    auto few = cli({"freq", file, "--sig", "clk", "--level", "0.9", "--from", "0", "--to", "3e-9"});
    check(few.status != 0 && few.err.find("too few edges") != std::string::npos,
          "fail: too few edges", few.err);

    auto level = cli({"freq", file, "--sig", "clk", "--level", "2.5", "--from", "0", "--to", "2e-8"});
    check(level.status != 0 && level.out.empty(), "fail: level above the swing", level.err);

    auto option = cli({"freq", file, "--sig", "clk", "--level", "0.9"});
    check(option.status != 0 && option.err.find("missing option --from") != std::string::npos,
          "fail: missing option", option.err);

    auto value = cli({"tie", file, "--sig", "clk", "--level", "0.9", "--period", "4ns"});
    check(value.status != 0 && value.err.find("--period: not a number") != std::string::npos,
          "fail: garbled option value", value.err);

    auto unknown = cli({"jitter", file});
    check(unknown.status != 0 && unknown.err.find("unknown command") != std::string::npos,
          "fail: unknown command", unknown.err);

    auto edge = cli({"sample", file, "--sig", "clk", "--clock", "clk", "--level", "0.9",
                     "--edge", "both"});
    check(edge.status != 0 && edge.err.find("--edge must be") != std::string::npos,
          "fail: garbled edge", edge.err);

    auto windows = cli({"windows", file, "--sig", "clk", "--level", "0.9", "--windows",
                        cases + "/garbled.txt"});
    check(windows.status != 0, "fail: garbled window file", windows.err);

    // the built program itself must exit non-zero
    const std::string command = binary + " power " + cases +
                                "/absent.txt --cur vsup --volts 1.8 2>/dev/null";
    const int status = std::system(command.c_str());
    check(status != -1 && WIFEXITED(status) && WEXITSTATUS(status) != 0,
          "fail: program exit status on a missing file");
}

// ---------------------------------------------------------------- divider bench

void test_ratio_words()
{
    check(ratio_word(false, 3.0) == 0x04, "word: ratio 3 is D 2, M 1, back 4");
    check(ratio_word(false, 4.25) == 0x11, "word: ratio 4.25 is forward 1");
    check(ratio_word(false, 5.25) == 0x43, "word: ratio 5.25 is D 3, back 3");
    check(ratio_word(false, 7.75) == 0x21, "word: ratio 7.75 is M 2, back 1");
    check(ratio_word(false, 10.0) == 0x38, "word: ratio 10 is M 2, forward 8");
    check(ratio_word(false, 10.75) == 0x65, "word: ratio 10.75 is D 3, M 2, back 5");
    check(ratio_word(false, 11.0) == 0x64, "word: ratio 11 is D 3, M 2, back 4");
    check(ratio_word(true, 6.0) == 0x83, "word: fallback 6 is M 3");
    check(ratio_word(true, 10.0) == 0x85, "word: fallback 10 is M 5");
    expect_error([] { ratio_word(false, 2.75); }, "not 3 to 11", "word: ratio below 3");
    expect_error([] { ratio_word(false, 3.1); }, "quarter steps", "word: ratio off the quarter steps");
    expect_error([] { ratio_word(true, 5.0); }, "not 4, 6, 8 or 10", "word: odd fallback ratio");
}

void test_divider_plan()
{
    const auto sequence = parse_sequence("# two changes\nrot 3\nrot 11\n\nfb 6\n", "seq");
    check(sequence.size() == 3 && sequence[2].fallback && sequence[2].word == 0x83,
          "plan: sequence read with comments and blank lines");

    const double t = 1e-9;
    const auto one = plan_workers(sequence, t, 8e-9, 1);
    check(one.size() == 1 && one[0].size() == 3, "plan: one worker takes all");
    near(one[0][0].stop - one[0][0].start, 18.6 * t, 1e-15, "plan: first setting waits 6.2 R");
    near(one[0][1].stop - one[0][1].start, 34.2 * t, 1e-15, "plan: change from 3 to 11");
    near(one[0][2].stop - one[0][2].start, 44.2 * t, 1e-15, "plan: change of mode waits longer");
    near(one[0][1].start, one[0][0].stop, 1e-18, "plan: settings follow on");

    const auto two = plan_workers(sequence, t, 8e-9, 2);
    std::vector<int> judged;
    for (const auto& plan : two)
        for (const auto& setting : plan)
            if (setting.judged)
                judged.push_back(setting.index);
    std::sort(judged.begin(), judged.end());
    check(judged == std::vector<int>({0, 1, 2}), "plan: every setting judged once");
    check(two[1].front().judged == false && two[1].front().index + 1 == two[1][1].index,
          "plan: second share starts with the last setting of the first");
    check(two[1].front().slot == 0 && two[1][1].slot == 1, "plan: slots restart in each share");

    expect_error([&] { plan_workers(sequence, t, 8e-9, 4); }, "more workers", "plan: too many workers");
    expect_error([] { parse_sequence("rot 3\nrotate 4\n", "seq"); }, "seq:2", "plan: garbled line named");
    expect_error([] { parse_sequence("rot 3\nrot x\n", "seq"); }, "not a number", "plan: garbled ratio");

    const auto text = schedule_text(one[0]);
    const auto back = parse_schedule(text, "schedule");
    check(back.size() == 3 && back[2].word == 0x83 && back[2].fallback, "plan: schedule read back");
    expect_error([] { parse_schedule("0 rot 3 4 0 1e-9\n", "schedule"); }, "schedule:1", "plan: short schedule line");

    const auto drive = drive_text(one[0], 1.8, 8e-9);
    check(drive.find("Rw2      w2       whi") != std::string::npos, "drive: ratio 3 sets bit 2 of word 0");
    check(drive.find("Rw8      w8       wlo") != std::string::npos, "drive: ratio 11 clears bit 0 of word 1");
    check(drive.find("Rw23      w23       whi") != std::string::npos, "drive: fallback sets bit 7 of word 2");
    check(drive.find("Xd_l0") != std::string::npos && drive.find("Xd_l1") != std::string::npos,
          "drive: both level bits through kit buffers");
}

void test_divider_checks()
{
    // Three periods of 3 ns with 1.2 ns high, then a short one.
    const double t = 1e-9;
    const auto wave = make_clock({1e-9, 4e-9, 7e-9, 10e-9}, {2.2e-9, 5.2e-9, 8.2e-9, 11.2e-9});
    DividerSetting setting;
    setting.ratio = 3;
    setting.start = 0;
    setting.stop = 10.5e-9;
    const auto good = judge_setting(setting, rising(wave), falling(wave), t);
    near(good.ratio, 3.0, 1e-6, "check: last period is 3 T");
    near(good.duty_pct, 40.0, 1e-6, "check: duty is the high time, not the low time");
    check(!good.error, "check: 3 T meets ratio 3");

    setting.ratio = 3.125;
    check(judge_setting(setting, rising(wave), falling(wave), t).error, "check: an eighth off is an error");
    setting.ratio = 1.5;
    check(judge_setting(setting, rising(wave), falling(wave), 2 * t).error == false,
          "check: the period scales with T");
    setting.stop = 3e-9;
    expect_error([&] { judge_setting(setting, rising(wave), falling(wave), t); }, "no whole output period",
                 "check: a window without a whole period fails");

    check(change_eighth(rising(wave), 8.5e-9) == 4, "check: change half way through a cycle");
    check(change_eighth(rising(wave), 7.4e-9) == 1, "check: change early in a cycle");
    expect_error([&] { change_eighth(rising(wave), 2e-9); }, "no output period", "check: change before two edges");

    SettingResult low{3, 48, false}, high{3, 52, true};
    const auto up = summarise({low, high}, 24);
    const auto down = summarise({high, low}, 24);
    check(up.duty_min_pct == 48 && up.duty_max_pct == 52 && up.ratio_errors == 1, "summary: worst of, rising order");
    check(down.duty_min_pct == 48 && down.duty_max_pct == 52 && down.ratio_errors == 1, "summary: worst of, falling order");
    expect_error([] { summarise({}, 24); }, "no judged setting", "summary: nothing judged");
}

void test_divider_cli()
{
    const std::string a = cases + "/divider_a.txt";
    const std::string b = cases + "/divider_b.txt";
    const auto both = cli({"divworst", a, b});
    check(both.status == 0, "cli divworst: status", both.err);
    check(both.out.find("duty_") == std::string::npos, "cli divworst: no duty from three settings", both.out);
    check(both.out.find("min_period_eighths = 22\n") != std::string::npos,
          "cli divworst: shortest of both shares", both.out);
    check(both.out.find("ratio_errors = 1\n") != std::string::npos, "cli divworst: errors summed", both.out);

    const auto reversed = cli({"divworst", b, a});
    check(reversed.status == 0 && reversed.out == both.out, "cli divworst: same worst in either order",
          reversed.out + reversed.err);

    // Every ratio in two shares, with the lowest duty in one and the highest in the other.
    std::string low = "period 1.389e-09\n", high = low;
    for (int quarters = 12; quarters <= 44; ++quarters) {
        const double ratio = quarters / 4.0;
        const double duty = quarters == 17 ? 47.25 : quarters == 40 ? 52.5 : 50;
        (quarters % 2 ? low : high) += "setting " + std::to_string(quarters) + " rot " +
                                       std::to_string(ratio) + " " + std::to_string(ratio) +
                                       " " + std::to_string(duty) + " 0\n";
    }
    std::string all_fallback;
    for (int even : {4, 6, 8, 10})
        all_fallback += "setting " + std::to_string(100 + even) + " fb " + std::to_string(even) +
                        " " + std::to_string(even) + " 50 0\n";
    low += all_fallback + "shortest 24\n";
    high += "shortest 24\n";
    const std::string low_file = temporary_file(low);
    const std::string high_file = temporary_file(high);
    const auto sweep = cli({"divworst", low_file, high_file});
    check(sweep.status == 0 && sweep.out.find("duty_min_pct = 47.25\n") != std::string::npos &&
              sweep.out.find("duty_max_pct = 52.5\n") != std::string::npos,
          "cli divworst: duty over every ratio", sweep.out + sweep.err);
    const auto swapped = cli({"divworst", high_file, low_file});
    check(swapped.status == 0 && swapped.out == sweep.out, "cli divworst: duty in either order",
          swapped.out + swapped.err);
    const std::string last_line = "setting 110 fb 10 10 50 0\n";
    check(low.find(last_line) != std::string::npos, "cli divworst: fallback 10 in the test share", low);
    std::string without_10 = low;
    without_10.erase(without_10.find(last_line), last_line.size());
    const auto partial = cli({"divworst", temporary_file(without_10), high_file});
    check(partial.status == 0 && partial.out.find("duty_") == std::string::npos,
          "cli divworst: no duty when a fallback ratio is missing", partial.out);
    const auto odd_kind = cli({"divworst", cases + "/divider_kind.txt"});
    check(odd_kind.status != 0 && odd_kind.err.find("divider_kind.txt:2") != std::string::npos,
          "cli divworst: unknown kind named", odd_kind.err);

    // A 1 ns DCO and an output of three periods, 5 ps samples.
    std::ostringstream wave;
    wave << "time v(clk_out) v(p0)\n";
    for (long n = 0; n <= 4000; ++n) {
        const double t = n * 5e-12;
        const bool dco = std::fmod(t + 0.75e-9, 1e-9) < 0.5e-9;
        const bool out = std::fmod(t + 2.75e-9, 3e-9) < 1.5e-9;
        wave << t << " " << (out ? 1.8 : 0) << " " << (dco ? 1.8 : 0) << "\n";
    }
    const std::string wave_file = temporary_file(wave.str());
    const std::string schedule = temporary_file("0 rot 3 4 0 1e-9 2e-8 1\n");
    const std::vector<std::string> check_args = {"divcheck", wave_file, "--schedule", schedule,
                                                  "--sig", "v(clk_out)", "--ref", "v(p0)",
                                                  "--level", "0.9", "--max-step"};
    auto fine_steps = check_args;
    fine_steps.push_back("2e-11");
    const auto checked = cli(fine_steps);
    check(checked.status == 0 && checked.out.find("setting 0 rot 3 2.99") != std::string::npos &&
              checked.out.find(" 50 0\n") != std::string::npos,
          "cli divcheck: ratio 3 at half duty", checked.out + checked.err);
    auto coarse_steps = check_args;
    coarse_steps.push_back("2.1e-11");
    const auto coarse = cli(coarse_steps);
    check(coarse.status != 0 && coarse.err.find("fewer than 50 time steps") != std::string::npos,
          "cli divcheck: coarse time step fails", coarse.err);
    coarse_steps.insert(coarse_steps.end(), {"--min-steps", "40"});
    const auto fewer = cli(coarse_steps);
    check(fewer.status == 0, "cli divcheck: 47 steps meet a floor of 40", fewer.err);
    coarse_steps.back() = "60";
    const auto more = cli(coarse_steps);
    check(more.status != 0 && more.err.find("fewer than 60 time steps") != std::string::npos,
          "cli divcheck: a floor of 60 fails 47 steps", more.err);

    // The same output with phase 2 selected until 10 ns and phase 5 after,
    // and a change to the fallback at 11 ns.
    std::ostringstream selects;
    selects << "time v(clk_out) v(p0) s0 s1 s2 s3 s4 s5 s6 s7\n";
    for (long n = 0; n <= 4000; ++n) {
        const double t = n * 5e-12;
        const bool dco = std::fmod(t + 0.75e-9, 1e-9) < 0.5e-9;
        const bool out = std::fmod(t + 2.75e-9, 3e-9) < 1.5e-9;
        const int phase = t < 10e-9 ? 2 : 5;
        selects << t << " " << (out ? 1.8 : 0) << " " << (dco ? 1.8 : 0);
        for (int k = 0; k < 8; ++k)
            selects << " " << (k == phase ? 1.8 : 0);
        selects << "\n";
    }
    const std::string selects_file = temporary_file(selects.str());
    const std::string mode_schedule = temporary_file("0 rot 3 4 0 1e-9 1.1e-8 1\n1 fb 4 130 1 1.1e-8 2e-8 0\n");
    std::vector<std::string> mode_args = {"divcheck", selects_file, "--schedule", mode_schedule,
                                          "--sig", "v(clk_out)", "--ref", "v(p0)", "--level", "0.9",
                                          "--select", "s0,s1,s2,s3,s4,s5,s6,s7"};
    const auto mode = cli(mode_args);
    check(mode.status == 0 && mode.out.find("mode 1 00000100\n") != std::string::npos,
          "cli divcheck: select of phase 5 at the change of mode", mode.out + mode.err);
    mode_args.back() = "s7,s6,s5,s4,s3,s2,s1,s0";
    const auto mirrored = cli(mode_args);
    check(mirrored.status == 0 && mirrored.out.find("mode 1 00100000\n") != std::string::npos,
          "cli divcheck: select columns in phase order", mirrored.out + mirrored.err);
    mode_args.back() = "s0,s1,s2";
    const auto three = cli(mode_args);
    check(three.status != 0 && three.err.find("expected eight column names") != std::string::npos,
          "cli divcheck: three select columns fail", three.err);
    mode_args.back() = "s0,s1,s2,s3,s4,s5,s6,s8";
    const auto absent = cli(mode_args);
    check(absent.status != 0 && absent.out.empty(), "cli divcheck: absent select column fails",
          absent.err);

    // The cycle drive on the same output: ratio 3 held four cycles.
    const std::string cycles = temporary_file(
        "# state index kind ratio word slot judged\n0 0 rot 3 4 0 1\n1 0 rot 3 4 0 1\n"
        "2 0 rot 3 4 0 1\n3 0 rot 3 4 0 1\n");
    std::vector<std::string> cycle_args = {"divcheck", wave_file, "--cycles", cycles,
                                           "--release", "1e-9", "--sig", "v(clk_out)",
                                           "--ref", "v(p0)", "--level", "0.9"};
    const auto cycled = cli(cycle_args);
    check(cycled.status == 0 && cycled.out.find("setting 0 rot 3 2.99") != std::string::npos &&
              cycled.out.find(" 50 0\n") != std::string::npos &&
              cycled.out.find("shortest 24\n") != std::string::npos,
          "cli divcheck: cycle drive at ratio 3", cycled.out + cycled.err);
    cycle_args[5] = "14e-9";
    const auto late = cli(cycle_args);
    check(late.status != 0 && late.err.find("is missing") != std::string::npos,
          "cli divcheck: too few cycles after the release fail", late.err);
    cycle_args[3] = temporary_file("0 0 rot 3 4 0 1\n1 0 rot 3.5 4 0 1\n");
    cycle_args[5] = "1e-9";
    const auto garbled_cycles = cli(cycle_args);
    check(garbled_cycles.status != 0 && garbled_cycles.err.find(":2") != std::string::npos,
          "cli divcheck: a garbled cycle line is named", garbled_cycles.err);

    const std::string sequence = temporary_file("rot 3\nrot 11\nrot 3\n");
    const std::string plan_dir = temporary_file("") + "_plan";
    std::vector<std::string> plan_args = {"divplan", sequence, "--period", "1e-9", "--release", "3e-9",
                                          "--workers", "1", "--vdd", "1.8", "--out", plan_dir,
                                          "--drive", "cycles", "--save", "v(clk_out) v(p0)"};
    const auto planned = cli(plan_args);
    std::ifstream planned_cycles(plan_dir + "/w0/cycles.txt");
    std::ifstream planned_control(plan_dir + "/w0/control.spice");
    check(planned.status == 0 && planned.out.rfind("w0 ", 0) == 0 && planned_cycles && planned_control,
          "cli divplan: cycle drive writes the cycles and the control block", planned.out + planned.err);
    plan_args[13] = "pulses";
    const auto bad_drive = cli(plan_args);
    check(bad_drive.status != 0 && bad_drive.err.find("--drive") != std::string::npos,
          "cli divplan: an unknown drive fails", bad_drive.err);
    plan_args.resize(14);
    plan_args[13] = "cycles";
    const auto no_save = cli(plan_args);
    check(no_save.status != 0 && no_save.err.find("--save") != std::string::npos,
          "cli divplan: nothing to save fails", no_save.err);

    const auto twice = cli({"divworst", a, a});
    check(twice.status != 0 && twice.err.find("judged twice") != std::string::npos,
          "cli divworst: a setting judged twice fails", twice.err);
    const auto missing = cli({"divworst", a, cases + "/absent.txt"});
    check(missing.status != 0 && missing.out.empty(), "cli divworst: missing share fails", missing.err);
    const auto garbled = cli({"divworst", cases + "/divider_garbled.txt"});
    check(garbled.status != 0 && garbled.err.find("divider_garbled.txt:2") != std::string::npos,
          "cli divworst: garbled line named", garbled.err);
    const auto plan = cli({"divplan", cases + "/garbled.txt", "--period", "1e-9", "--release", "8e-9",
                           "--workers", "2", "--vdd", "1.8", "--out", "/tmp"});
    check(plan.status != 0, "cli divplan: garbled sequence fails", plan.err);
}


// ---------------------------------------------------------------- feedback divider release

// A 1 ns clock rising at k + 0.5 ns, the reference edge at 2.2 ns, div_run
// high from 2.4 to 40 ns, run up at 3.6 ns from the edge at 3.5 ns, and
// divided edges `lead` ns after every fourth clock edge from that one.
ReleaseEdges release_edges(double lead)
{
    ReleaseEdges edges;
    for (int k = 0; k < 45; ++k)
        edges.clock.push_back((k + 0.5) * 1e-9);
    edges.reference = {2.2e-9, 27.2e-9};
    edges.release_rise = {2.4e-9};
    edges.release_fall = {40e-9};
    edges.run = {3.6e-9};
    for (double t = 7.5e-9 + lead; t < 40e-9; t += 4e-9)
        edges.divided.push_back(t);
    return edges;
}

void test_first_edge()
{
    // Whole division: 4 periods from the edge at 3.5 ns, 0.3 ns delay.
    const auto whole = first_edges(release_edges(0.3e-9), 4);
    check(whole.size() == 1, "first edge: one release");
    check(!whole.empty() && whole[0].periods == 4, "first edge: whole division counted");
    if (!whole.empty()) {
        near(whole[0].clock_s, 1e-9, 1e-18, "first edge: clock period");
        near(whole[0].reference_s, 2.2e-9, 1e-18, "first edge: reference edge before the release");
        near(whole[0].delay_s, 0.3e-9, 1e-15, "first edge: output delay");
        near(whole[0].late_s, 1.6e-9, 1e-15, "first edge: late by 7.8 - 2.2 - 4 ns");
        check(whole[0].steady.size() == 8, "first edge: steady periods while div_run is high");
    }

    // One period short.
    const auto short_one = first_edges(release_edges(-0.7e-9), 4);
    check(!short_one.empty() && short_one[0].periods == 3, "first edge: one period short");
    const FirstEdgeFigures worst = first_edge_figures({whole[0], short_one[0]});
    check(worst.count_error == 1 && worst.short_periods == 1, "first edge: worst count of both");
    near(worst.late_min_s, 0.6e-9, 1e-15, "first edge: earliest of both");
    near(worst.restart_s, 1.6e-9, 1e-15, "first edge: restart of a whole division");
    check(worst.steady_periods == 16 && worst.steady_errors == 0, "first edge: steady periods right");

    // A run line from an edge long before the release, no divided edge
    // before div_run falls, and a release with no reference edge before it.
    ReleaseEdges early = release_edges(0.3e-9);
    early.run = {2.45e-9};
    expect_error([&] { first_edges(early, 4); }, "over half a period before", "first edge: run before release");
    ReleaseEdges none = release_edges(0.3e-9);
    none.divided.clear();
    expect_error([&] { first_edges(none, 4); }, "no divided edge", "first edge: no divided edge");
    ReleaseEdges orphan = release_edges(0.3e-9);
    orphan.reference = {27.2e-9};
    expect_error([&] { first_edges(orphan, 4); }, "follows no reference edge", "first edge: no reference");

    // The command on a sampled file, and the worst over two files in either order.
    const ReleaseEdges edges = release_edges(0.3e-9);
    std::ostringstream wave;
    wave << "time v(clk) v(ref) v(div_run) v(run) v(out)\n";
    const auto high = [](const std::vector<double>& rises, double width, double t) {
        for (const double rise : rises)
            if (t >= rise && t < rise + width)
                return true;
        return false;
    };
    for (long n = 0; n <= 4200; ++n) {
        const double t = n * 10e-12 + 3e-12;
        wave << t << " " << (high(edges.clock, 0.5e-9, t) ? 1.8 : 0) << " "
             << (high(edges.reference, 10e-9, t) ? 1.8 : 0) << " " << (t >= 2.4e-9 && t < 40e-9 ? 1.8 : 0)
             << " " << (t >= 3.6e-9 ? 1.8 : 0) << " " << (high(edges.divided, 2e-9, t) ? 1.8 : 0) << "\n";
    }
    const std::string file = temporary_file(wave.str());
    const auto line = cli({"firstedge", file, "--clock", "clk", "--ref", "ref", "--release", "div_run",
                           "--start", "run", "--sig", "out", "--level", "0.9", "--n", "4"});
    check(line.status == 0 && line.out.rfind("4 1e-09 ", 0) == 0 &&
              line.out.find(" 4 3e-10 1.6e-09 4 4 4 4 4 4 4 4\n") != std::string::npos,
          "cli firstedge: one line for the release", line.out + line.err);
    const std::string short_file = temporary_file("4 1e-09 2.2e-09 3 3e-10 6e-10 4 4\n");
    const std::string whole_file = temporary_file(line.out);
    const auto both = cli({"firstworst", whole_file, short_file});
    check(both.status == 0 && both.out.find("first_edge_count_error = 1\n") != std::string::npos &&
              both.out.find("first_edge_late_min_ps = 600\n") != std::string::npos &&
              both.out.find("first_edge_restart_ps = 1600\n") != std::string::npos,
          "cli firstworst: worst of both", both.out + both.err);
    const auto reversed = cli({"firstworst", short_file, whole_file});
    check(reversed.status == 0 && reversed.out == both.out, "cli firstworst: same worst in either order",
          reversed.out + reversed.err);
    const auto missing = cli({"firstworst", whole_file, cases + "/absent.txt"});
    check(missing.status != 0 && missing.out.empty(), "cli firstworst: missing file fails", missing.err);
    const auto garbled = cli({"firstworst", temporary_file("4 1e-09 2.2e-09 3.5 3e-10 6e-10\n")});
    check(garbled.status != 0 && garbled.err.find(":1") != std::string::npos,
          "cli firstworst: a count that is not whole is named", garbled.err);
    const auto empty = cli({"firstworst", temporary_file("# no release\n")});
    check(empty.status != 0 && empty.err.find("no releases") != std::string::npos,
          "cli firstworst: a file with no release fails", empty.err);
}


// ---------------------------------------------------------------- router clock stops

// A 1 ns DCO and ratio 3: the router clock rises every 3 ns from 1 ns, high
// for 1.5 ns, out_run high from 0.5 to 8 ns and again from 20 ns.
StopEdges stop_edges(double last_fall)
{
    StopEdges edges;
    edges.rise = {1e-9, 4e-9, 7e-9, 10e-9, 22e-9, 25e-9};
    edges.fall = {2.5e-9, 5.5e-9, 8.5e-9, last_fall, 23.5e-9, 26.5e-9};
    edges.run_rise = {0.5e-9, 20e-9};
    edges.run_fall = {8e-9, 27e-9};
    edges.end = 30e-9;
    return edges;
}

void test_stops()
{
    // A whole last high time after the fall, then low.
    const auto whole = stops(stop_edges(11.5e-9), 1e-9, {3, 3});
    check(whole.size() == 2, "stops: one a fall");
    if (whole.size() == 2) {
        near(whole[0].position, 1.0 / 3, 1e-9, "stops: fall a third into the output cycle");
        near(whole[0].high_min_pct, 50, 1e-9, "stops: whole high times");
        near(whole[0].low_min_pct, 50, 1e-9, "stops: whole low times");
        check(whole[0].rises_after == 1 && !whole[0].ends_high, "stops: one whole pulse after the fall");
        check(!whole[1].ends_high, "stops: the last stop ends low");
    }

    // A runt: the last pulse cut 0.3 ns after its rise.
    const auto runt = stops(stop_edges(10.3e-9), 1e-9, {3, 3});
    check(runt.size() == 2 && std::fabs(runt[0].high_min_pct - 10) < 1e-9, "stops: runt of a tenth read",
          runt.empty() ? "" : std::to_string(runt[0].high_min_pct));
    const StopFigures worst = stop_figures({whole[0], runt[0]});
    near(worst.high_min_pct, 10, 1e-9, "stops: worst high time of both");
    check(worst.stops == 2 && worst.ends_high == 0 && worst.rises_after_max == 1, "stops: worst counts");

    // Left high: the router clock does not fall before out_run rises again.
    StopEdges high = stop_edges(11.5e-9);
    high.fall.erase(high.fall.begin() + 3);
    const auto left = stops(high, 1e-9, {3, 3});
    check(left.size() == 2 && left[0].ends_high, "stops: a clock left high is read");
    check(stop_figures(left).ends_high == 1, "stops: left high counted");

    // Missing ratios, and no rise of the router clock before a fall.
    expect_error([] { stops(stop_edges(11.5e-9), 1e-9, {3}); }, "2 times, and 1 ratios",
                 "stops: a ratio for every fall");
    StopEdges quiet = stop_edges(11.5e-9);
    quiet.run_fall = {0.7e-9, 27e-9};
    expect_error([&] { stops(quiet, 1e-9, {3, 3}); }, "no rise of the router clock",
                 "stops: a fall before the clock runs");

    // The command on a sampled file.
    const StopEdges edges = stop_edges(11.5e-9);
    std::ostringstream wave;
    wave << "time v(clk_out) v(out_run) v(p0)\n";
    for (long n = 0; n <= 3000; ++n) {
        const double t = n * 10e-12 + 1e-12;
        bool clk = false;
        for (size_t k = 0; k < edges.rise.size(); ++k)
            clk = clk || (t >= edges.rise[k] && t < edges.fall[k]);
        const bool run = (t >= 0.5e-9 && t < 8e-9) || (t >= 20e-9 && t < 27e-9);
        const bool dco = std::fmod(t, 1e-9) < 0.5e-9;
        wave << t << " " << (clk ? 1.8 : 0) << " " << (run ? 1.8 : 0) << " " << (dco ? 1.8 : 0) << "\n";
    }
    const std::string file = temporary_file(wave.str());
    const auto line = cli({"stopcheck", file, "--sig", "v(clk_out)", "--run", "v(out_run)", "--ref", "v(p0)",
                           "--level", "0.9", "--ratios", "3,3"});
    check(line.status == 0 && line.out.find("stop 0 ratio 3 at ") == 0 &&
              line.out.find("stop_high_min_pct = 50\n") != std::string::npos &&
              line.out.find("stop_ends_high = 0\n") != std::string::npos,
          "cli stopcheck: lines and figures", line.out + line.err);
    const auto short_list = cli({"stopcheck", file, "--sig", "v(clk_out)", "--run", "v(out_run)", "--ref",
                                 "v(p0)", "--level", "0.9", "--ratios", "3"});
    check(short_list.status != 0 && short_list.out.empty(), "cli stopcheck: too few ratios fails", short_list.err);
}


void test_duty_coverage()
{
    std::set<int> ci;
    for (double ratio : {3.0, 11.0, 7.75, 7.0, 4.5, 4.25, 4.0, 5.25, 10.25, 6.75})
        ci.insert(ratio_word(false, ratio));
    for (int even : {4, 8, 10, 6})
        ci.insert(ratio_word(true, even));
    check(duty_rows_covered(ci), "coverage: the CI settings cover every row and pattern");

    auto no_forward_twos = ci;
    no_forward_twos.erase(ratio_word(false, 4.5));
    check(!duty_rows_covered(no_forward_twos), "coverage: forward steps of two are a pattern");
    auto no_still = ci;
    no_still.erase(ratio_word(false, 4.0));
    check(!duty_rows_covered(no_still), "coverage: no step is a pattern");
    auto no_row_two = ci;
    no_row_two.erase(ratio_word(false, 5.25));
    no_row_two.erase(ratio_word(false, 6.75));
    no_row_two.insert(ratio_word(false, 10.75));
    no_row_two.insert(ratio_word(false, 9.75));
    check(!duty_rows_covered(no_row_two), "coverage: the second row is needed");
    auto no_fallback = ci;
    no_fallback.erase(ratio_word(true, 8));
    check(!duty_rows_covered(no_fallback), "coverage: every fallback ratio is needed");

    std::set<int> sweep;
    for (int quarters = 12; quarters <= 44; ++quarters)
        sweep.insert(ratio_word(false, quarters / 4.0));
    for (int even : {4, 6, 8, 10})
        sweep.insert(ratio_word(true, even));
    check(duty_rows_covered(sweep), "coverage: the whole sweep");
}

std::vector<DividerSetting> share_of(const std::string& text)
{
    auto share = parse_sequence(text, "share");
    for (auto& setting : share)
        setting.judged = true;
    return share;
}

void test_cycle_holds()
{
    // 11 sits between two changes of modulus and the second 3 after one.
    // Ratio 3 makes a step in every cycle, so its last one falls in the
    // first half period of 4.25, which needs a second cycle.
    const auto share = share_of("rot 3\nrot 11\nrot 3\nrot 4.25\n");
    const auto holds = cycle_holds(share);
    check(holds == std::vector<int>({1, 3, 2, 2}), "holds: 3, 11, 3, 4.25 take 1, 3, 2, 2",
          std::to_string(holds[0]) + std::to_string(holds[1]) + std::to_string(holds[2]) +
              std::to_string(holds[3]));

    const auto states = cycle_states(share, holds);
    check(states.size() == 8 && states[1].slot == 1 && states[4].slot == 3 && states[6].slot == 2,
          "holds: slots in Gray order");
    check(!settled_pair(states, 1) && !settled_pair(states, 2), "holds: no settled pair at the release");
    check(settled_pair(states, 3) && states[2].ratio == 11, "holds: 11 settled between its own states");
    check(settled_pair(states, 6) && states[5].ratio == 3, "holds: the second 3 settled on its second state");
    check(!settled_pair(states, 7), "holds: the step carried from 3 spoils the first cycle of 4.25");
    check(settled_pair(states, 8), "holds: the last setting is held after the end");
    check(!settled_pair(states, 9) && !settled_pair(states, 0), "holds: pairs outside the states");

    // The first fallback setting after a change of mode needs three states.
    const auto fallback = share_of("rot 3\nrot 4.25\nfb 4\nfb 6\n");
    const auto fallback_holds = cycle_holds(fallback);
    check(fallback_holds[2] == 3, "holds: three cycles after a change of mode",
          std::to_string(fallback_holds[2]));

    auto unjudged = share_of("rot 3\nrot 11\nrot 4.25\n");
    unjudged[1].judged = false;
    check(cycle_holds(unjudged)[1] == 1, "holds: an unjudged setting is not held");
    expect_error([] { cycle_holds({}); }, "no settings", "holds: empty share");
}

void test_cycle_drive()
{
    const auto states = cycle_states(share_of("rot 3\nrot 11\n"), {1, 2});
    const auto drive = cycle_drive_text(states, 1.8, 3e-9, 50e-9);
    check(drive.find("Vs_l0   s_l0    0  dc 0\n") != std::string::npos, "drive: level starts at slot 0");
    check(drive.find("Rw3      w3       wlo") != std::string::npos, "drive: a bit that never changes is tied");
    check(drive.find("Rw2      w2       whi") != std::string::npos, "drive: ratio 3 holds bit 2 of word 0");
    check(drive.find("Vs_w10   s_w10    0  dc 0\n") != std::string::npos, "drive: ratio 11 sets bit 2 of word 1 later");
    check(drive.find(".param tstop=5e-08") != std::string::npos, "drive: stop time");

    const auto control = cycle_control_text(states, 1.8, 3e-9, 50e-9, "v(clk_out)");
    const auto first = control.find("* ---- cycle 1\n");
    const auto second = control.find("* ---- cycle 2\n");
    check(first != std::string::npos && second != std::string::npos, "control: one block a cycle");
    const std::string cycle = control.substr(first, second - first);
    check(cycle.find("alter vs_l0 dc=1.8\n") != std::string::npos &&
              cycle.find("alter vs_w14 dc=1.8\n") != std::string::npos &&
              cycle.find("alter vs_w2") == std::string::npos,
          "control: ratio 11 goes into slot 1 after the first rising edge", cycle);
    check(cycle.find("stop when v(clk_out) > 0.9\nresume\n") < cycle.find("alter"),
          "control: the state changes after the rising edge");
    check(control.substr(second).find("alter") == std::string::npos, "control: a held state changes nothing");
    check(control.find("if now > ") != std::string::npos && control.find("label done\n") != std::string::npos,
          "control: a stopped output ends the run");
    expect_error([&] { cycle_control_text(states, 1.8, 3e-9, 50e-9, ""); }, "no vectors",
                 "control: nothing to save");

    const auto back = parse_cycles(cycles_text(states), "cycles");
    check(back.size() == 3 && back[2].word == 0x64 && back[2].slot == 1, "cycles: read back");
    expect_error([] { parse_cycles("0 0 rot 3 5 0 1\n", "cycles"); }, "not that of the ratio",
                 "cycles: a word that does not match its ratio");
    expect_error([] { parse_cycles("1 0 rot 3 4 0 1\n", "cycles"); }, "numbered from 0",
                 "cycles: states out of order");
    expect_error([] { parse_cycles("0 0 rot 3 4 0\n", "cycles"); }, "cycles:1", "cycles: short line");
}

void test_cycle_judge()
{
    // Ratio 3 held four cycles on a 1 ns DCO: 3 ns periods high for 1.2 ns.
    const auto one = std::vector<DividerSetting>{share_of("rot 3\nrot 3\n").front()};
    const auto states = cycle_states(one, {4});
    const auto wave = regular_clock(3e-9, 0.4, 7, 4e-9);
    const auto results = judge_cycles(states, rising(wave), falling(wave), 1e-9);
    check(results.size() == 1 && results[0].index == 0, "judge: one setting");
    near(results[0].result.ratio, 3.0, 1e-6, "judge: ratio 3");
    near(results[0].result.duty_pct, 40.0, 1e-6, "judge: duty is the high time, not the low time");
    check(!results[0].result.error, "judge: 3 T meets ratio 3");

    const auto slow = regular_clock(3.25e-9, 0.5, 7, 4e-9);
    check(judge_cycles(states, rising(slow), falling(slow), 1e-9)[0].result.error,
          "judge: a quarter period off is an error");

    const auto short_wave = regular_clock(3e-9, 0.5, 3, 4e-9);
    expect_error([&] { judge_cycles(states, rising(short_wave), falling(short_wave), 1e-9); },
                 "cycle 3 is missing", "judge: an output that stops fails");

    // A 60 % cycle before the settled ones is left out.
    std::vector<double> rises, falls;
    for (int k = 0; k < 7; ++k) {
        rises.push_back(4e-9 + 3e-9 * k);
        falls.push_back(4e-9 + 3e-9 * k + (k == 1 ? 1.8e-9 : 1.5e-9));
    }
    const auto marked = make_clock(rises, falls);
    const auto pick = judge_cycles(states, rising(marked), falling(marked), 1e-9);
    near(pick[0].result.duty_pct, 50.0, 1e-6, "judge: only settled cycles are judged");

    auto hidden = states;
    for (auto& state : hidden)
        state.judged = false;
    check(judge_cycles(hidden, rising(wave), falling(wave), 1e-9).empty(),
          "judge: an unjudged setting gives no line");
}

}  // namespace

// ---------------------------------------------------------------- runner

// ---------------------------------------------------------------- DCO tables

// A DAC whose sum is i0 * 1.25^band * (base + 16 coarse + fine) / base, with
// one coarse step per band optionally moved.
Table make_dac(double base, double band_ratio, int wide_band = -1, double wide = 16,
               int narrow_band = -1, double narrow = 16)
{
    Table table;
    table.source = "synthetic DAC";
    table.names = {"v-sweep", "i(vsense)"};
    table.columns.assign(2, {});
    for (int code = 0; code < DacTable::codes; ++code) {
        const int band = code / 128;
        const int fine = (code / 64) % 2 * 32;
        const int coarse = code % 64;
        double units = base + 16.0 * coarse + fine;
        if (band == wide_band && coarse >= 32)
            units += wide - 16;
        if (band == narrow_band && coarse >= 32)
            units += narrow - 16;
        table.columns[0].push_back(code);
        table.columns[1].push_back(200e-6 * std::pow(band_ratio, band) * units / base);
    }
    return table;
}

void test_dac_table()
{
    const DacTable plain = dac_table(make_dac(4000, 1.25), "vsense");
    near(plain.at(2, 10, 16), 200e-6 * 1.5625 * 4176 / 4000, 1e-15, "DAC sum at a mid fine count");
    const auto even = coarse_steps(plain);
    near(even.min_fine, 16, 1e-9, "even coarse steps, narrowest");
    near(even.max_fine, 16, 1e-9, "even coarse steps, widest");

    // The wide step first in one table and last in the other.
    const auto early = coarse_steps(dac_table(make_dac(4000, 1.25, 1, 20, 6, 12), "vsense"));
    near(early.max_fine, 20, 1e-9, "widest major carry, wide band first");
    near(early.min_fine, 12, 1e-9, "narrowest major carry, wide band first");
    const auto late = coarse_steps(dac_table(make_dac(4000, 1.25, 6, 20, 1, 12), "vsense"));
    near(late.max_fine, 20, 1e-9, "widest major carry, wide band last");
    near(late.min_fine, 12, 1e-9, "narrowest major carry, wide band last");

    Table short_table = make_dac(4000, 1.25);
    short_table.columns[0].pop_back();
    short_table.columns[1].pop_back();
    expect_error([&] { dac_table(short_table, "vsense"); }, "rows, expected 1024",
                 "DAC table with a row missing");
    Table skipped = make_dac(4000, 1.25);
    skipped.columns[0][5] = 6;
    expect_error([&] { dac_table(skipped, "vsense"); }, "expected 5",
                 "DAC table with a code out of order");
    Table negative = make_dac(4000, 1.25);
    negative.columns[1][7] = -1e-6;
    expect_error([&] { dac_table(negative, "vsense"); }, "not positive",
                 "DAC table with a negative sum");
}

// The rows of a full synthetic table at the sparse sweep's codes, with the
// code in its own column as the sparse deck writes it.
Table sparse_of(const Table& full)
{
    Table table;
    table.source = "synthetic sparse DAC";
    table.names = {"v-sweep", "v(code)", "i(vsense)"};
    table.columns.assign(3, {});
    const auto codes = sparse_codes();
    for (size_t i = 0; i < codes.size(); ++i) {
        table.columns[0].push_back(static_cast<double>(i));
        table.columns[1].push_back(codes[i]);
        table.columns[2].push_back(full.columns[1][codes[i]]);
    }
    return table;
}

void test_sparse_dac()
{
    check(sparse_codes().size() == 80, "sparse sweep: 10 codes a band");

    // A linear DAC: every expanded code matches the full table.
    const Table full = make_dac(4000, 1.25);
    const DacTable every = expand(dac_points(sparse_of(full), "vsense", "code"));
    const DacTable exact = dac_table(full, "vsense");
    double worst = 0;
    for (int code = 0; code < DacTable::codes; ++code)
        worst = std::max(worst, std::fabs(every.isum[code] / exact.isum[code] - 1));
    near(worst, 0, 1e-12, "sparse sweep expanded to every code");

    // A wide major carry in one band: the single-bit steps carry it to the
    // codes above 32, and not to the codes below.
    const Table wide = make_dac(4000, 1.25, 1, 20);
    const DacTable wide_every = expand(dac_points(sparse_of(wide), "vsense", "code"));
    near(wide_every.at(1, 45, 0), wide.columns[1][128 + 45], 1e-15,
         "sparse expansion above a wide major carry");
    near(wide_every.at(1, 20, 0), wide.columns[1][128 + 20], 1e-15,
         "sparse expansion below a wide major carry");

    // A DAC bent by 1e-3 over a band: exact at the measured codes, within
    // half the bend between them.
    Table bent = full;
    for (int code = 0; code < DacTable::codes; ++code) {
        const int coarse = code % 64;
        bent.columns[1][code] *= 1 + 1e-3 * coarse * coarse / 4096.0;
    }
    const DacTable bent_every = expand(dac_points(sparse_of(bent), "vsense", "code"));
    near(bent_every.at(3, 63, 0), bent.columns[1][3 * 128 + 63], 1e-15,
         "sparse expansion keeps coarse 63");
    near(bent_every.at(3, 40, 32) / bent.columns[1][3 * 128 + 64 + 40], 1, 5e-4,
         "sparse expansion between measured codes");

    Table missing = sparse_of(full);
    for (auto& column : missing.columns)
        column.pop_back();
    expect_error([&] { dac_points(missing, "vsense", "code"); }, "rows, expected 80",
                 "sparse table with a row missing");
    Table wrong = sparse_of(full);
    wrong.columns[1][3] = 3;
    expect_error([&] { dac_points(wrong, "vsense", "code"); }, "expected 4",
                 "sparse table with a code out of place");
    expect_error([&] { dac_points(sparse_of(full), "vsense", "index"); }, "no column 'index'",
                 "sparse table without its code column");

    const std::string plan = temporary_file("");
    const auto written = cli({"dacplan", plan});
    std::ifstream source(plan);
    std::stringstream text;
    text << source.rdbuf();
    check(written.status == 0 && written.out == "80\n", "cli dacplan: 80 codes", written.err);
    check(text.str().find(", 0,0 , 1,1 , 2,2 , 3,4 , 4,8 ,") != std::string::npos &&
              text.str().find(", 79,1023)") != std::string::npos,
          "cli dacplan: index to code, band 7 coarse 63 fine 32 last", text.str().substr(0, 300));
    std::remove(plan.c_str());
    const auto unwritable = cli({"dacplan", "/nonexistent/codes.spice"});
    check(unwritable.status != 0 && unwritable.err.find("cannot write") != std::string::npos,
          "cli dacplan: unwritable file fails", unwritable.err);
    const std::string sparse_file = temporary_file("v-sweep v(code) i(vsense)\n0 0 1e-4\n");
    const auto steps = cli({"dacsteps", sparse_file, "--sig", "vsense", "--code", "code"});
    check(steps.status != 0 && steps.err.find("no coarse steps") != std::string::npos,
          "cli dacsteps: a sparse sweep is refused", steps.err);
    std::remove(sparse_file.c_str());
}

void test_curve()
{
    // A power law is a straight line in log-log, so the cubic is exact.
    const MonotoneCurve square({{1, 1}, {2, 4}, {4, 16}, {8, 64}});
    near(square(3), 9, 1e-9, "curve through a power law");
    near(square(1), 1, 1e-12, "curve at its first point");
    near(square(8), 64, 1e-9, "curve at its last point");
    const MonotoneCurve unordered({{4, 16}, {1, 1}, {8, 64}, {2, 4}});
    near(unordered(6), 36, 1e-9, "curve from unordered points");

    expect_error([] { MonotoneCurve({{1, 2}, {2, 1}}); }, "does not rise",
                 "falling frequency");
    expect_error([] { MonotoneCurve({{1, 2}}); }, "at least two", "one curve point");
    expect_error([&] { square(9); }, "outside", "curve beyond its last point");
    expect_error([&] { square(0.5); }, "outside", "curve below its first point");
}

void test_dco_figures()
{
    // f in MHz equals the DAC sum in uA.
    const MonotoneCurve linear({{100e-6, 100}, {10e-3, 10000}});
    const DacTable table = dac_table(make_dac(4000, 1.25), "vsense");
    const auto figures = dco_figures(table, linear, 480, 720);
    near(figures.fmin_mhz, 200, 1e-6, "lowest frequency");
    near(figures.fmax_mhz, 200 * std::pow(1.25, 7) * 5040 / 4000, 1e-6, "highest frequency");
    near(figures.overlap_min_pct, 100, 1e-6, "least overlap, fine range of two steps");
    near(figures.fine_ppm_all, 1e6 / 4000, 1e-6, "largest fine step, every code");
    near(figures.coarse_step_max_fine, 16, 1e-9, "coarse step in the figures");
    near(figures.fmax_margin_pct, (200 * std::pow(1.25, 7) * 5040 / 4000 / 720 - 1) * 100, 1e-6,
         "fmax margin over 720 MHz");
    near(figures.fmin_margin_pct, (1 - 200.0 / 480) * 100, 1e-6, "fmin margin under 480 MHz");

    // A lock range the DCO misses at both ends gives negative margins.
    const auto missed = dco_figures(table, linear, 150, 2000);
    near(missed.fmin_margin_pct, (1 - 200.0 / 150) * 100, 1e-6, "fmin above the range is negative");
    near(missed.fmax_margin_pct, (200 * std::pow(1.25, 7) * 5040 / 4000 / 2000 - 1) * 100, 1e-6,
         "fmax below the range is negative");
    expect_error([&] { dco_figures(table, linear, 720, 480); }, "ordered", "lock range reversed");

    // Bands of 1.3 leave a gap at each band edge, which reads negative.
    const auto gapped = dco_figures(dac_table(make_dac(4000, 1.3), "vsense"), linear, 480, 720);
    near(gapped.overlap_min_pct, (1.26 - 1.3) / (1.3 * 16 / 4000) * 100, 1e-6,
         "band edge gap");

    // Only band 4, coarse 5 to 8 meets a lock range of 501 to 505 MHz, and
    // coarse 5 has the largest fine step of those.
    const auto narrow = dco_figures(table, linear, 501, 505);
    near(narrow.fine_ppm_lock, 1e6 / 4080, 1e-6, "largest fine step in the lock range");
    near(narrow.fine_ppm_all, 1e6 / 4000, 1e-6, "largest fine step outside the lock range");

    // One row an end code, fine 0 before fine 32, band by band.
    const auto codes = code_frequencies(table, linear);
    check(codes.size() == 1024, "a row for every end code", std::to_string(codes.size()));
    near(codes.front().f_mhz, figures.fmin_mhz, 1e-9, "first row, band 0 coarse 0 fine 0");
    near(codes.back().f_mhz, figures.fmax_mhz, 1e-9, "last row, band 7 coarse 63 fine 32");
    check(codes[1].fine == 32 && codes[1].coarse == 0, "fine 32 follows fine 0");
    near(codes[1].f_mhz - codes[0].f_mhz, 2 * (codes[2].f_mhz - codes[0].f_mhz), 1e-6,
         "fine range of two coarse steps");
    check(codes[128].band == 1 && codes[128].coarse == 0, "band 1 starts at row 128");
}

void test_points_and_tune()
{
    const DacTable table = dac_table(make_dac(4000, 1.25), "vsense");
    const auto codes = spread_codes(table, 4);
    check(codes.size() == 4, "four transient points", std::to_string(codes.size()));
    check(codes.front() == 0, "first point at the lowest sum");
    check(codes.back() == 7 * 128 + 64 + 63, "last point at the highest sum");

    const MonotoneCurve linear({{100e-6, 100}, {10e-3, 10000}});
    const auto choice = tune_code(table, linear, 720);
    near(choice.f_mhz, 720, 720 * 2 / 4000.0, "tuned frequency within half a fine step");
    check(choice.fine >= 8 && choice.fine <= 24, "tuned fine count near mid-range",
          std::to_string(choice.fine));
    expect_error([&] { tune_code(table, linear, 5000); }, "no code", "target out of reach");
    const auto above = tune_code(table, linear, 5000, true);
    check(above.band == 7 && above.coarse == 63 && above.fine == 32, "nearest code above the range",
          std::to_string(above.band) + " " + std::to_string(above.coarse) + " " + std::to_string(above.fine));
    const auto below = tune_code(table, linear, 1, true);
    check(below.band == 0 && below.coarse == 0 && below.fine == 0, "nearest code below the range",
          std::to_string(below.band) + " " + std::to_string(below.coarse) + " " + std::to_string(below.fine));
    near(below.f_mhz, linear(table.at(0, 0, 0)), 1e-9, "nearest code's own frequency");

    // One point at 500 uA and 750 MHz, 1.5e12 Hz/A, puts 720 MHz at 480 uA.
    const MonotoneCurve through = power_curve(table, {{500e-6, 750}}, 1.0);
    near(through(480e-6), 720, 1e-6, "proportional curve through one point");
    near(through(1000e-6), 1500, 1e-6, "proportional curve doubles with the sum");
    const auto scaled = tune_code(table, through, 720);
    near(table.at(scaled.band, scaled.coarse, scaled.fine), 480e-6, 480e-6 * 2 / 4000.0,
         "tuned DAC sum from one point");

    // Square-root law: 400 MHz at 400 uA gives 632.456 MHz at 1000 uA, in
    // either order of the two points and from one point with its exponent.
    const MonotoneCurve rising = power_curve(table, {{400e-6, 400}, {900e-6, 600}}, 1.0);
    const MonotoneCurve falling = power_curve(table, {{900e-6, 600}, {400e-6, 400}}, 1.0);
    const MonotoneCurve given = power_curve(table, {{900e-6, 600}}, 0.5);
    near(rising(1000e-6), 632.455532, 1e-5, "power law from two rising points");
    near(falling(1000e-6), 632.455532, 1e-5, "power law from two points in reverse");
    near(given(400e-6), 400, 1e-6, "power law from one point and its exponent");
    expect_error([&] { power_curve(table, {{500e-6, -750}}, 1.0); }, "positive",
                 "negative measured frequency");
    expect_error([&] { power_curve(table, {{400e-6, 600}, {900e-6, 400}}, 1.0); }, "does not rise",
                 "frequency falling with the sum");
    expect_error([&] { power_curve(table, {}, 1.0); }, "one or two", "no measured point");
}

void test_settling()
{
    // First-order step of 1 ns time constant from t = 10 ns.
    std::vector<double> time, value, ramp;
    for (int i = 0; i <= 4000; ++i) {
        const double t = i * 10e-12;
        time.push_back(t);
        value.push_back(t < 10e-9 ? 0 : 1 - std::exp(-(t - 10e-9) / 1e-9));
        ramp.push_back(t < 10e-9 ? 0 : std::min(1.0, (t - 10e-9) / 10e-9));
    }
    near(settle_time(time, value, Window{10e-9, 40e-9}, 0.01), std::log(100) * 1e-9,
         20e-12, "settling to 1 %");
    near(reach_time(time, ramp, Window{10e-9, 40e-9}, 0.9), 9e-9, 20e-12, "ramp at 90 %");

    std::vector<double> falling;
    for (double v : ramp)
        falling.push_back(1 - v);
    near(reach_time(time, falling, Window{10e-9, 40e-9}, 0.9), 9e-9, 20e-12,
         "falling ramp at 90 %");

    // A signal still moving at the end of the window has not settled.
    expect_error([&] { settle_time(time, ramp, Window{0, 15e-9}, 0.01); }, "not settled",
                 "settling past the window");
    expect_error([&] { settle_time(time, value, Window{10e-9, 40e-9}, 0); }, "positive",
                 "zero tolerance");
}

// A first-order step from each edge, with its own time constant.
std::string steps_file(const std::vector<double>& edges, const std::vector<double>& taus)
{
    std::ostringstream text;
    text << "time v(vsense)\n";
    for (int i = 0; i <= 16000; ++i) {
        const double t = i * 10e-12;
        double value = 0;
        for (size_t k = 0; k < edges.size(); ++k)
            if (t >= edges[k])
                value = (k % 2 == 0 ? 1 : 0) + (k % 2 == 0 ? -1 : 1) * std::exp(-(t - edges[k]) / taus[k]);
        text << t << " " << value << "\n";
    }
    return text.str();
}

void test_dco_extras()
{
    // settling to 1 %, 1 ns and 3 ns time constants in both orders
    const std::string slow_last = temporary_file(steps_file({10e-9, 50e-9}, {1e-9, 3e-9}));
    const std::string slow_first = temporary_file(steps_file({10e-9, 50e-9}, {3e-9, 1e-9}));
    for (const auto& file : {slow_last, slow_first}) {
        const auto worst = cli({"settleworst", file, "--sig", "vsense", "--edges", "10e-9,50e-9",
                                "--span", "40e-9", "--tol", "0.01"});
        const double ns = worst.status == 0 ? std::stod(worst.out) : -1;
        near(ns, 3 * std::log(100), 0.02, "settleworst: slower step, " +
             std::string(file == slow_last ? "last" : "first"));
    }
    const auto one = cli({"settleworst", slow_last, "--sig", "vsense", "--edges", "10e-9",
                          "--span", "40e-9", "--tol", "0.01"});
    near(one.status == 0 ? std::stod(one.out) : -1, std::log(100), 0.02, "settleworst: one edge");
    const auto short_span = cli({"settleworst", slow_last, "--sig", "vsense", "--edges",
                                 "10e-9,50e-9", "--span", "10e-9", "--tol", "0.001"});
    check(short_span.status != 0 && short_span.out.empty(), "settleworst: unsettled span fails",
          short_span.out);
    const auto garbled = cli({"settleworst", slow_last, "--sig", "vsense", "--edges", "10e-9,5x",
                              "--span", "40e-9", "--tol", "0.01"});
    check(garbled.status != 0 && garbled.err.find("not a number") != std::string::npos,
          "settleworst: garbled edge list fails", garbled.err);
    std::remove(slow_last.c_str());
    std::remove(slow_first.c_str());

    // drift of a 1 GHz clock against 1.02 GHz, and the reverse
    const std::string fast = temporary_file(phase_table(1.0e-9 / 1.02, 12));
    const std::string slow = temporary_file(phase_table(1.0e-9, 12));
    const std::vector<std::string> window = {"--sig", "p0", "--level", "0.9", "--from", "0.7e-9",
                                             "--to", "10.3e-9"};
    auto drift = [&](const std::string& run, const std::string& base) {
        std::vector<std::string> args = {"drift", run, "--base", base};
        args.insert(args.end(), window.begin(), window.end());
        return cli(args);
    };
    const auto colder = drift(slow, fast);
    const auto hotter = drift(fast, slow);
    near(colder.status == 0 ? std::stod(colder.out) : 0, (1 / 1.02 - 1) * 100, 1e-6,
         "drift: slower than the base is negative");
    near(hotter.status == 0 ? std::stod(hotter.out) : 0, 2, 1e-6, "drift: faster than the base");
    const auto no_base = drift(slow, cases + "/none.txt");
    check(no_base.status != 0 && no_base.out.empty(), "drift: missing base run fails", no_base.err);
    const auto bad_base = drift(slow, cases + "/garbled.txt");
    check(bad_base.status != 0 && bad_base.err.find("not a number") != std::string::npos,
          "drift: garbled base run fails", bad_base.err);
    std::vector<std::string> coarse = {"drift", slow, "--base", fast, "--max-step", "50e-12"};
    coarse.insert(coarse.end(), window.begin(), window.end());
    const auto too_coarse = cli(coarse);
    check(too_coarse.status != 0 && too_coarse.err.find("50 time steps") != std::string::npos,
          "drift: fewer than 50 steps a period fails", too_coarse.err);
    std::remove(fast.c_str());
    std::remove(slow.c_str());
    expect_error([] { drift_pct(1e9, 0); }, "positive", "drift: zero base");

    // least isum at the top code of any band, lowest in band 2 or in band 6
    for (int low_band : {2, 6}) {
        Table table = make_dac(4000, 1.25);
        table.names.push_back("v(isum)");
        table.columns.push_back({});
        for (int code = 0; code < DacTable::codes; ++code)
            table.columns[2].push_back(code == 0 ? 0.1 : 0.9 - 0.01 * (code / 128));
        const int other = low_band == 2 ? 6 : 2;
        table.columns[2][DacTable::index(low_band, 63, 1)] = 0.52;
        table.columns[2][DacTable::index(other, 63, 1)] = 0.6;
        near(top_code_least(table, "isum"), 0.52, 1e-12,
             "dactop: least in band " + std::to_string(low_band));
    }
    Table short_table = make_dac(4000, 1.25);
    short_table.columns[0].pop_back();
    short_table.columns[1].pop_back();
    expect_error([&] { top_code_least(short_table, "vsense"); }, "rows, expected 1024",
                 "dactop: a row missing");
    expect_error([&] { top_code_least(make_dac(4000, 1.25), "isum"); }, "no column 'isum'",
                 "dactop: no isum column");
    // the drift code at the run's temperature, then at 27 C with the same windows
    std::ostringstream dac_text;
    const Table dac = make_dac(4000, 1.25);
    dac_text.precision(12);
    dac_text << "v-sweep i(vsense)\n";
    for (int code = 0; code < DacTable::codes; ++code)
        dac_text << dac.columns[0][code] << " " << dac.columns[1][code] << "\n";
    const std::string dac_file = temporary_file(dac_text.str());
    const std::vector<std::string> drift_code = {"driftpoints", dac_file, "--sig", "vsense",
                                                 "--band", "4", "--coarse", "32", "--gain-low",
                                                 "1e12", "--gain-high", "1.6e12"};
    auto with_fine = [&](const std::string& fine) {
        auto args = drift_code;
        args.insert(args.end(), {"--fine", fine});
        return cli(args);
    };
    const auto pair = with_fine("16");
    std::istringstream lines(pair.out);
    std::string run_line, room_line;
    std::getline(lines, run_line);
    std::getline(lines, room_line);
    double run_point = 0, room_point = 0, code_band = 0, code_coarse = 0, code_fine = 0, isum = 0;
    std::istringstream run_fields(run_line), room_fields(room_line);
    run_fields >> run_point >> code_band >> code_coarse >> code_fine >> isum;
    room_fields >> room_point;
    check(pair.status == 0 && run_point == 4 * 4096 + 16 * 64 + 32 && room_point == run_point + 32768 &&
              code_band == 4 && code_coarse == 32 && code_fine == 16,
          "driftpoints: the code, then the same code at 27 C", pair.out + pair.err);
    near(isum, 200e-6 * std::pow(1.25, 4) * (4000 + 16 * 32 + 16) / 4000, 1e-15, "driftpoints: DAC sum");
    double from = 0, stop = 0, step = 0;
    run_fields >> from >> stop >> step;
    near(from, std::max(2e-9, 1 / (1e12 * isum)), 1e-16, "driftpoints: one slow period of start");
    near(stop - from, 3 / (1e12 * isum), 1e-16, "driftpoints: three slow periods measured");
    near(step, 1 / (55 * 1.6e12 * isum), 1e-18, "driftpoints: 55 steps a fast period");
    check(run_line.substr(run_line.find(' ')) == room_line.substr(room_line.find(' ')),
          "driftpoints: the same windows at both temperatures", pair.out);
    // above the knee the window is sized at the knee's current
    auto kneed = with_fine("16");
    {
        auto args = drift_code;
        args.insert(args.end(), {"--fine", "16", "--knee", "100e-6"});
        kneed = cli(args);
    }
    std::istringstream kneed_fields(kneed.out);
    double kneed_point = 0, kneed_from = 0, kneed_stop = 0, skip = 0;
    kneed_fields >> kneed_point >> skip >> skip >> skip >> skip >> kneed_from >> kneed_stop;
    near(kneed_from, 1 / (1e12 * 100e-6), 1e-16, "driftpoints: start period at the knee");
    near(kneed_stop - kneed_from, 3 / (1e12 * 100e-6), 1e-16, "driftpoints: window at the knee");
    {
        auto args = drift_code;
        args.insert(args.end(), {"--fine", "16", "--knee", "1"});
        const auto wide = cli(args);
        check(wide.status == 0 && wide.out == pair.out, "driftpoints: a knee above the sum changes nothing",
              wide.out + wide.err);
        args.back() = "-1e-6";
        const auto negative = cli(args);
        check(negative.status != 0 && negative.out.empty(), "driftpoints: a negative knee fails",
              negative.err);
    }
    const auto beyond = with_fine("33");
    check(beyond.status != 0 && beyond.out.empty(), "driftpoints: fine count out of range fails",
          beyond.err);
    const auto no_fine = cli(drift_code);
    check(no_fine.status != 0 && no_fine.err.find("--fine") != std::string::npos,
          "driftpoints: missing fine count fails", no_fine.err);
    std::remove(dac_file.c_str());

    const std::string sparse_file = temporary_file("v-sweep v(code) v(isum)\n0 0 0.7\n");
    const auto sparse = cli({"dactop", sparse_file, "--sig", "isum", "--code", "code"});
    check(sparse.status != 0 && sparse.err.find("full table") != std::string::npos,
          "dactop: a sparse sweep is refused", sparse.err);
    std::remove(sparse_file.c_str());
}

// ---------------------------------------------------------------- ring noise

void test_cycle_mean()
{
    const double pi = 3.14159265358979323846;
    const std::vector<double> uniform = {0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875};
    near(cycle_mean(uniform, std::vector<double>(8, 2.5)), 2.5, 1e-12, "cycle mean of a constant");
    std::vector<double> sine, shuffled_phase, shuffled_sine;
    for (double x : uniform)
        sine.push_back(std::sin(2 * pi * x) + 0.5);
    near(cycle_mean(uniform, sine), 0.5, 1e-12, "cycle mean of a sine and an offset");
    for (size_t i : {3, 0, 6, 1, 7, 2, 5, 4}) {
        shuffled_phase.push_back(uniform[i]);
        shuffled_sine.push_back(sine[i]);
    }
    near(cycle_mean(shuffled_phase, shuffled_sine), 0.5, 1e-12, "cycle mean of unordered points");

    // Unequal gaps weight each point by its trapezoids, the last joined to
    // the first across the cycle's end.
    near(cycle_mean({0.05, 0.2, 0.4, 0.6, 0.8}, {1, 2, 3, 4, 5}),
         1.5 * 0.15 + 2.5 * 0.2 + 3.5 * 0.2 + 4.5 * 0.2 + 3 * 0.25, 1e-12, "cycle mean, uneven points");
    expect_error([] { cycle_mean({0, 0.1, 0.2, 0.3}, {1, 1, 1, 1}); }, "gap", "cycle mean with a gap");
    expect_error([] { cycle_mean({0, 0.25, 0.5, 1.0}, {1, 1, 1, 1}); }, "outside", "phase of 1");
    expect_error([] { cycle_mean({0, 0.5}, {1, 1}); }, "at least 4", "too few points");
}

// Trapezoid current pulses of height amp, 2 ps edges and 10 ps tops, on a
// 1 ps grid
std::vector<double> kick_current(const std::vector<double>& time, const std::vector<double>& starts,
                                 double amp)
{
    std::vector<double> current(time.size(), 0.0);
    for (size_t i = 0; i < time.size(); ++i)
        for (double start : starts) {
            const double t = time[i] - start;
            if (t > 0 && t < 14e-12)
                current[i] = amp * std::min({t / 2e-12, 1.0, (14e-12 - t) / 2e-12});
        }
    return current;
}

void test_find_kicks()
{
    std::vector<double> time;
    for (int i = 0; i <= 10000; ++i)
        time.push_back(i * 1e-12);
    const auto kicks = find_kicks(time, kick_current(time, {1e-9, 4e-9, 7.5e-9}, 1e-4));
    check(kicks.size() == 3, "three kicks found", std::to_string(kicks.size()));
    near(kicks[1].start, 4e-9, 1e-15, "kick start");
    near(kicks[1].end, 4.014e-9, 1e-15, "kick end");
    near(kicks[2].charge, 1e-4 * 12e-12, 1e-21, "kick charge");
    const auto negative = find_kicks(time, kick_current(time, {2e-9, 5e-9}, -1e-4));
    near(negative[0].charge, -1.2e-15, 1e-21, "negative kick charge");

    expect_error([&] { find_kicks(time, std::vector<double>(time.size(), 0.0)); }, "no kicks",
                 "no kicks");
    expect_error([&] { find_kicks(time, kick_current(time, {9.995e-9}, 1e-4)); }, "inside a kick",
                 "run ending inside a kick");
}

// Node a is a 1 ns sine from 0 to 1.8 V rising through 0.9 V at whole ns,
// node b its opposite. The kicked run is the same delayed by the running
// sum of the shifts, each added half a period after its kick's end.
struct IsfCase {
    Table reference;
    Table kicked;
    std::vector<double> phases;
    std::vector<double> shifts;
};

IsfCase make_isf_case(double spacing)
{
    const double pi = 3.14159265358979323846;
    const double period = 1e-9;
    const int count = 8;
    IsfCase result;
    std::vector<double> starts;
    for (int k = 0; k < count; ++k) {
        starts.push_back(5e-9 + k * spacing);
        double phase = (starts.back() + 7e-12) / period;
        phase -= std::floor(phase);
        result.phases.push_back(phase);
        result.shifts.push_back(2e-12 * std::cos(2 * pi * phase) + 0.5e-12);
    }

    std::vector<double> time;
    for (int i = 0; i <= 26000; ++i)
        time.push_back(i * 1e-12);
    auto node = [&](double t, double sign) { return 0.9 + sign * 0.9 * std::sin(2 * pi * t / period); };
    std::vector<double> a, b, ka, kb;
    for (double t : time) {
        double delay = 0;
        for (int k = 0; k < count; ++k)
            if (t > starts[k] + 14e-12 + period / 2)
                delay += result.shifts[k];
        a.push_back(node(t, 1));
        b.push_back(node(t, -1));
        ka.push_back(node(t - delay, 1));
        kb.push_back(node(t - delay, -1));
    }
    result.reference = {"reference", {"time", "i(vkick)", "v(a)", "v(b)"},
                        {time, std::vector<double>(time.size(), 0.0), a, b}};
    result.kicked = {"kicked", {"time", "i(vkick)", "v(a)", "v(b)"},
                     {time, kick_current(time, starts, 1e-4), ka, kb}};
    return result;
}

void test_isf()
{
    const double pi = 3.14159265358979323846;
    IsfSettings settings;
    settings.node = "a";
    settings.kick_column = "vkick";
    settings.edge_columns = {"a", "b"};
    settings.bias_columns = {"b"};
    settings.level = 0.9;

    // A delay is a negative phase step, and the sensitivity is the step
    // over the kick's charge.
    const IsfCase shifted = make_isf_case(2.125e-9);
    const IsfResult result = impulse_sensitivity(shifted.reference, shifted.kicked, settings);
    check(result.points.size() == 8, "a point a kick", std::to_string(result.points.size()));
    near(result.f_hz, 1e9, 1e3, "ring frequency of the reference run");
    near(result.swing_v, 1.8, 1e-3, "node swing");
    double square = 0, sum = 0;
    for (size_t k = 0; k < shifted.phases.size(); ++k) {
        const double want = -2 * pi * shifted.shifts[k] / 1e-9 / 1.2e-15;
        square += shifted.shifts[k] * shifted.shifts[k];
        sum += shifted.shifts[k];
        bool found = false;
        for (const auto& point : result.points)
            if (std::fabs(point.phase - shifted.phases[k]) < 1e-6) {
                found = true;
                near(point.sensitivity, want, 0.01 * std::fabs(want) + 1e8,
                     "sensitivity at phase " + std::to_string(shifted.phases[k]));
                near(point.bias[0], 0.9 - 0.9 * std::sin(2 * pi * shifted.phases[k]), 1e-3,
                     "bias sampled at the kick");
            }
        check(found, "kick phase " + std::to_string(shifted.phases[k]));
    }
    near(result.gamma_dc / result.gamma_rms, -(sum / 8) / std::sqrt(square / 8), 0.01,
         "dc over rms of the sensitivity");

    // The largest bare step at a kick's end, 0.1 V, gives 12 fF, whether it
    // comes first or last.
    for (int largest : {0, 7}) {
        IsfCase bumped = make_isf_case(2.125e-9);
        bumped.kicked.columns[2] = bumped.reference.columns[2];
        bumped.kicked.columns[3] = bumped.reference.columns[3];
        for (size_t i = 0; i < bumped.kicked.columns[0].size(); ++i)
            for (int k = 0; k < 8; ++k)
                if (std::fabs(bumped.kicked.columns[0][i] - (5e-9 + k * 2.125e-9 + 14e-12)) < 1e-16)
                    bumped.kicked.columns[2][i] += k == largest ? 0.1 : 0.04;
        const IsfResult capacitance = impulse_sensitivity(bumped.reference, bumped.kicked, settings);
        const std::string order = largest == 0 ? ", largest first" : ", largest last";
        near(capacitance.node_cap_f, 12e-15, 1e-19, "node capacitance from the step" + order);
        near(capacitance.qmax_c, 12e-15 * 1.8, 1e-18, "charge swing" + order);
    }

    const IsfCase close = make_isf_case(1.4e-9);
    expect_error([&] { impulse_sensitivity(close.reference, close.kicked, settings); },
                 "one and a half periods", "kicks too close");
    IsfCase missing = make_isf_case(2.125e-9);
    for (size_t i = 12000; i < 12600; ++i)
        missing.kicked.columns[3][i] = 1.8;
    expect_error([&] { impulse_sensitivity(missing.reference, missing.kicked, settings); },
                 "no edge within a quarter period", "kicked run missing an edge");
}

void test_device_noise()
{
    // Device m1 has white 4e-24 A^2/Hz and 1/f part 1e-18 A^2 / f, m2 only
    // white noise; the flicker is read at 300 kHz.
    auto block = [](double white1, double flicker1) {
        std::ostringstream text;
        text << "frequency frequency inoise_spectrum onoise.m.x.m1 onoise.m.x.m1.1overf onoise.m.x.m1.id "
                "onoise.m.x.m2 onoise.m.x.m2.1overf onoise_spectrum\n";
        for (double f : {1e4, 1e5, 3e5, 1e6, 1e9})
            text << f << " " << f << " 1 " << std::sqrt(white1 + flicker1 / f) << " "
                 << std::sqrt(flicker1 / f) << " " << std::sqrt(white1) << " 2e-12 0 1\n";
        return text.str();
    };
    const auto points = device_noise(block(4e-24, 1e-18) + block(9e-24, 3e-18), "t", 300e3);
    check(points.size() == 2, "a spectrum a bias point");
    check(points[0].size() == 2 && points[0][0].name == "m.x.m1", "devices by name");
    near(points[0][0].white, 4e-24, 1e-29, "white part");
    near(points[1][0].flicker, 3e-18, 3e-23, "flicker part");
    near(points[1][1].white, 4e-24, 1e-29, "white-only device");

    expect_error([&] { device_noise("1 2 3\n" + block(4e-24, 1e-18), "t", 300e3); },
                 "before the first header", "noise numbers without a header");
    expect_error([&] { device_noise("frequency onoise_spectrum\n1 2\n3 4\n", "t", 300e3); },
                 "no device noise columns", "noise without device columns");
    std::string garbled = block(4e-24, 1e-18);
    garbled.replace(garbled.find("100000 "), 7, "1OOOOO ");
    expect_error([&] { device_noise(garbled, "t", 300e3); }, "t, spectrum 1", "garbled noise number");
}

void test_ring_phase_noise()
{
    const double pi = 3.14159265358979323846;
    const std::vector<double> phases = {0, 0.25, 0.5, 0.75};
    const double h = 1e12;

    // One device, the same at every phase: L = nodes h^2 W / (2 w^2).
    const std::vector<std::vector<DeviceNoise>> flat(4, {{"m", 1e-23, 1e-17}});
    const auto plain = ring_phase_noise(phases, {h, h, h, h}, flat, 8);
    const double w = 2 * pi * 1e6;
    near(plain.white_1mhz_dbc, 10 * std::log10(8 * h * h * 1e-23 / (2 * w * w)), 1e-9, "1/f^2 sideband");
    near(plain.corner_hz, 1e6, 1e-3, "1/f^3 corner of an even source");
    near(plain.total_1mhz_dbc, plain.white_1mhz_dbc + 10 * std::log10(2.0), 1e-9,
         "flicker doubles the sideband at the corner");
    near(plain.white_a2_per_hz, 1e-23, 1e-35, "node white noise");
    near(plain.device_corner_hz, 1e6, 1e-3, "node noise corner");

    // A sensitivity of opposite signs in the two halves cancels one source's
    // flicker, but two sources each noisy in one half add in power.
    const auto cancelled = ring_phase_noise(phases, {h, h, -h, -h}, flat, 8);
    near(cancelled.corner_hz, 0, 1e-6, "flicker of an odd sensitivity cancels");
    std::vector<std::vector<DeviceNoise>> halves;
    for (int i = 0; i < 4; ++i)
        halves.push_back({{"p", i < 2 ? 1e-23 : 0.0, i < 2 ? 1e-17 : 0.0},
                          {"n", i < 2 ? 0.0 : 1e-23, i < 2 ? 0.0 : 1e-17}});
    const auto split = ring_phase_noise(phases, {h, h, -h, -h}, halves, 8);
    near(split.corner_hz, 0.5e6, 1e-3, "two sources each in its half");

    expect_error([&] { ring_phase_noise(phases, {h, h, h}, flat, 8); }, "bias points",
                 "sensitivity and noise counts differ");
}

// A noise file of the tune path: device m1 of the bias has white W and 1/f
// part F / f, each times 1 / (1 + (f / pole)^2) when a pole is given, m2 of
// the tune mirror is white at MIRROR, and m3 of the load is white at a tenth
// of m1's white part.
std::string tune_spectrum(double white, double flicker, double pole = 0, double mirror = 1e-20)
{
    std::ostringstream text;
    text.precision(12);
    text << "frequency frequency inoise_spectrum onoise.m.xbias.xm1.msky130 onoise.m.xbias.xm1.msky130.1overf "
            "onoise.m.xbias.xm1.msky130.id onoise.m.xtune.xm2.msky130 onoise.m.xtune.xm2.msky130.1overf "
            "onoise.m.xload0.xm3.msky130 onoise.m.xload0.xm3.msky130.1overf onoise_spectrum\n";
    for (double f : {1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 2e7}) {
        const double shape = pole > 0 ? 1 / (1 + (f / pole) * (f / pole)) : 1;
        text << f << " " << f << " 1 " << std::sqrt((white + flicker / f) * shape) << " "
             << std::sqrt(flicker / f * shape) << " 0 " << std::sqrt(mirror) << " 0 "
             << std::sqrt(white / 10) << " 0 1\n";
    }
    return text.str();
}

void test_tune_noise()
{
    // m1 4e-20 A^2/Hz and 2e-14 A^2 / f, m2 1e-20, so 5e-20 kept and a
    // corner of 400 kHz; 7e11 Hz/A gives L = G^2 S / (2 f^2).
    const double gain = 7e11;
    TuneNoiseSettings settings;
    settings.gain_hz_per_a = gain;
    settings.white_at_hz = 1e6;
    settings.flicker_at_hz = 3e5;
    settings.leave_out = {"xload"};
    const auto spectra = noise_spectra(tune_spectrum(4e-20, 2e-14), "t");
    check(spectra.size() == 1 && spectra[0].names.size() == 3, "tune spectrum: three devices");
    const auto plain = tune_path_noise(spectra[0], settings);
    near(plain.white_a2_per_hz, 5e-20, 1e-30, "tune white noise, load left out");
    near(plain.flicker_a2, 2e-14, 1e-24, "tune flicker");
    near(plain.corner_hz, 4e5, 1e-3, "tune corner");
    near(plain.white_1mhz_dbc, 10 * std::log10(gain * gain * 5e-20 / 2e12), 1e-9, "tune 1/f^2 sideband");
    near(plain.total_1mhz_dbc, 10 * std::log10(gain * gain * 7e-20 / 2e12), 1e-9, "tune sideband at 1 MHz");
    near(plain.left_out_db, 10 * std::log10(0.4e-20 / 7e-20), 1e-9, "the load's share against the kept total");
    near(plain.fit_over_db, 0, 1e-6, "an exact white and 1/f spectrum, nothing above");
    near(plain.fit_under_db, 0, 1e-6, "an exact white and 1/f spectrum, nothing below");
    check(plain.devices.size() == 2 && plain.devices[0].name == "m.xbias.xm1.msky130",
          "kept devices, largest first");
    const auto louder = tune_path_noise(noise_spectra(tune_spectrum(4e-20, 2e-14, 0, 1e-18), "t")[0], settings);
    check(louder.devices.size() == 2 && louder.devices[0].name == "m.xtune.xm2.msky130",
          "kept devices, largest first when it comes last");

    // twice the gain is 6 dB, and the load counts when kept
    TuneNoiseSettings doubled = settings;
    doubled.gain_hz_per_a = 2 * gain;
    near(tune_path_noise(spectra[0], doubled).white_1mhz_dbc - plain.white_1mhz_dbc,
         20 * std::log10(2.0), 1e-9, "tune sideband with twice the gain");
    TuneNoiseSettings all = settings;
    all.leave_out.clear();
    near(tune_path_noise(spectra[0], all).white_a2_per_hz, 5.4e-20, 1e-30, "tune white noise with the load");

    // A pole at 3 MHz leaves the two-part form high above it.
    const auto pole = tune_path_noise(noise_spectra(tune_spectrum(4e-20, 2e-14, 3e6), "t")[0], settings);
    check(pole.fit_over_db > 3, "a pole above the white reading shows as an excess",
          std::to_string(pole.fit_over_db));

    TuneNoiseSettings stray = settings;
    stray.leave_out = {"xring"};
    expect_error([&] { tune_path_noise(spectra[0], stray); }, "no device to leave out", "tune: stray name");
    TuneNoiseSettings outside = settings;
    outside.white_at_hz = 1e8;
    expect_error([&] { tune_path_noise(spectra[0], outside); }, "outside the spectrum", "tune: reading outside");
    TuneNoiseSettings negative = settings;
    negative.gain_hz_per_a = -gain;
    expect_error([&] { tune_path_noise(spectra[0], negative); }, "must be positive", "tune: negative gain");

    // command line, with the file's one spectrum
    const std::string file = temporary_file(tune_spectrum(4e-20, 2e-14));
    const std::vector<std::string> args = {"tunenoise", file, "--gain-hz-per-a", "7e11", "--white-at", "1e6",
                                           "--flicker-at", "3e5", "--leave-out", "xload"};
    const Cli ok = cli(args);
    check(ok.status == 0 && ok.out.find("tune_pn_corner_hz = 400000\n") != std::string::npos,
          "tunenoise prints the corner", ok.out + ok.err);
    const std::string twice = temporary_file(tune_spectrum(4e-20, 2e-14) + tune_spectrum(4e-20, 2e-14));
    std::vector<std::string> second = args;
    second[1] = twice;
    const Cli two = cli(second);
    check(two.status == 1 && two.err.find("2 spectra") != std::string::npos, "tunenoise: two spectra fail");
    std::string text = tune_spectrum(4e-20, 2e-14);
    text.replace(text.find("300000 "), 7, "3OOOOO ");
    const std::string garbled = temporary_file(text);
    std::vector<std::string> third = args;
    third[1] = garbled;
    check(cli(third).status == 1, "tunenoise: garbled number fails");
    std::vector<std::string> missing = args;
    missing[1] = cases + "/none.txt";
    check(cli(missing).status == 1, "tunenoise: missing file fails");
    for (const auto& path : {file, twice, garbled})
        std::remove(path.c_str());
}

void test_phase_noise_sum()
{
    // Two equal parts are 3 dB up with the same corner.
    const auto equal = sum_phase_noise({{-100, 1e6}, {-100, 1e6}});
    near(equal.white_1mhz_dbc, -100 + 10 * std::log10(2.0), 1e-9, "sum of equal parts");
    near(equal.corner_hz, 1e6, 1e-6, "corner of equal parts");
    near(equal.total_1mhz_dbc, -100 + 10 * std::log10(4.0), 1e-9, "equal parts at 1 MHz");

    // -100 dBc at 1 MHz and -90 dBc at 10 kHz, in both orders
    for (bool swapped : {false, true}) {
        const std::vector<PhaseNoisePart> parts = swapped
            ? std::vector<PhaseNoisePart>{{-90, 1e4}, {-100, 1e6}}
            : std::vector<PhaseNoisePart>{{-100, 1e6}, {-90, 1e4}};
        const auto sum = sum_phase_noise(parts);
        const std::string order = swapped ? ", louder first" : ", louder last";
        near(sum.white_1mhz_dbc, 10 * std::log10(1.1e-9), 1e-9, "sum of unequal parts" + order);
        near(sum.corner_hz, 1e5, 1e-6, "corner of unequal parts" + order);
    }
    expect_error([] { sum_phase_noise({}); }, "no phase noise parts", "sum of nothing");
    expect_error([] { sum_phase_noise({{-100, -1}}); }, "must not be negative", "sum with a negative corner");

    const std::string good = temporary_file("# parts\nring_pn_white_1mhz_dbc = -100\nring_pn_corner_hz = 1e6\n"
                                            "tune_pn_white_1mhz_dbc = -90\ntune_pn_corner_hz = 1e4\n");
    const Cli ok = cli({"pnsum", good, "--parts", "ring,tune", "--name", "dco"});
    check(ok.status == 0 && ok.out.find("dco_pn_corner_hz = 100000\n") != std::string::npos,
          "pnsum prints the corner", ok.out + ok.err);
    const Cli part = cli({"pnsum", good, "--parts", "ring,bias", "--name", "dco"});
    check(part.status == 1 && part.err.find("no figure bias_pn_white_1mhz_dbc") != std::string::npos,
          "pnsum: a missing part fails");
    const std::string twice = temporary_file("ring_pn_white_1mhz_dbc = -100\nring_pn_white_1mhz_dbc = -99\n"
                                             "ring_pn_corner_hz = 1e6\n");
    check(cli({"pnsum", twice, "--parts", "ring", "--name", "dco"}).status == 1, "pnsum: a figure given twice fails");
    const std::string garbled = temporary_file("ring_pn_white_1mhz_dbc = -1OO\nring_pn_corner_hz = 1e6\n");
    check(cli({"pnsum", garbled, "--parts", "ring", "--name", "dco"}).status == 1, "pnsum: garbled figure fails");
    check(cli({"pnsum", cases + "/none.txt", "--parts", "ring", "--name", "dco"}).status == 1,
          "pnsum: missing file fails");
    for (const auto& path : {good, twice, garbled})
        std::remove(path.c_str());
}

void test_dco_gain()
{
    const DacTable table = dac_table(make_dac(4000, 1.25), "vsense");
    const MonotoneCurve linear({{100e-6, 100}, {10e-3, 10000}});
    const auto gain = dco_gain(table, linear, 720);
    near(gain.fine_gain_ppm, 200 * std::pow(1.25, gain.code.band) / 4000 / 720 * 1e6, 1e-6,
         "fine gain at 720 MHz");
    near(gain.coarse_step_units, 16, 1e-9, "coarse step in fine units");
    near(gain.hz_per_a, 1e12, 1e3, "gain in Hz per A of a straight curve");

    // f = 1e16 I^2 Hz, so the secant across the fine range is 1e16 (I0 + I32).
    const MonotoneCurve square({{100e-6, 100}, {10e-3, 1e6}});
    const auto steep = dco_gain(table, square, 720);
    const double sum = table.at(steep.code.band, steep.code.coarse, 0) +
                       table.at(steep.code.band, steep.code.coarse, DacTable::fine_units);
    near(steep.hz_per_a, 1e16 * sum, 1e-6 * 1e16 * sum, "gain in Hz per A of a square-law curve");
    const Cli cli_gain = cli({"dcogain", cases + "/none.txt", "--sig", "vsense", "--points", "p",
                              "--target-mhz", "720"});
    check(cli_gain.status == 1 && cli_gain.err.find("cannot open") != std::string::npos,
          "dcogain without its table fails");
}

void test_edge_counts()
{
    // edges every 1.4 ns from 3 ns, the start edge at 10 ns
    const double period = 1.4e-9;
    std::vector<double> edges;
    for (int k = 0; k < 12; ++k)
        edges.push_back(3e-9 + k * period);
    const auto after = edges_after({9.9e-9, 30e-9}, edges);
    check(after.size() == 7, "edgecount: edges after the first start edge", std::to_string(after.size()));
    near(after.front(), 3e-9 + 5 * period, 1e-18, "edgecount: first edge after the start");

    const auto counted = count_edges(after, 15.7e-9);
    check(counted.count == 5, "edgecount: five edges by 15.7 ns", std::to_string(counted.count));
    near(counted.last_s, 3e-9 + 9 * period, 1e-18, "edgecount: last counted edge");
    expect_error([&] { count_edges(after, 5e-9); }, "no edge", "edgecount: nothing before");

    near(nth_edge(after, 2), 3e-9 + 6 * period, 1e-18, "nthedge: recorded edge");
    near(nth_edge(after, 18), 3e-9 + 22 * period, 1e-15, "nthedge: extrapolated edge");

    // A slower last period moves the extrapolation by the mean of four.
    std::vector<double> drifting = {0, 1e-9, 2e-9, 3e-9, 4e-9, 5.4e-9};
    near(nth_edge(drifting, 8), 5.4e-9 + 2 * 1.1e-9, 1e-15, "nthedge: mean of the last four periods");
    expect_error([&] { nth_edge({1e-9}, 3); }, "too few edges", "nthedge: one edge");
    expect_error([&] { nth_edge(after, 0); }, "counted from 1", "nthedge: count 0");

    // p0 rises at 0.5 ns + k 1.4 ns and p4 first at 1.2 ns, so the eighth
    // p0 edge after it lies past the record, at 11.7 ns.
    const std::string file = temporary_file(phase_table(1.4e-9, 6));
    auto raw = cli({"nthedge", file, "--sig", "p0", "--start", "p4", "--level", "0.9",
                    "--count", "8", "--raw", "first_edge"});
    check(raw.status == 0 && raw.out.find("\tfirst_edge\ttime\n") != std::string::npos,
          "nthedge: raw file names the vector", raw.out + raw.err);
    const auto values = raw.out.find("Values:\n 0\t");
    check(values != std::string::npos, "nthedge: raw file has its value", raw.out);
    if (values != std::string::npos)
        near(std::stod(raw.out.substr(values + 11)), 11.7e-9, 1e-13, "nthedge: extrapolated from the file");
    auto count_line = cli({"edgecount", file, "--sig", "p0", "--start", "p4", "--level", "0.9", "--at", "4e-9"});
    check(count_line.status == 0 && count_line.out.rfind("2 ", 0) == 0, "edgecount: two edges by 4 ns", count_line.out);
    auto fractional = cli({"nthedge", file, "--sig", "p0", "--start", "p4", "--level", "0.9", "--count", "2.5"});
    check(fractional.status != 0 && fractional.err.find("whole number") != std::string::npos,
          "nthedge: fractional count refused", fractional.err);
}

void test_slew()
{
    // 500 ps late, slewing 40 ps a cycle: the sign changes between cycles 12
    // and 13, at 12.5
    std::vector<double> late;
    for (int k = 0; k < 16; ++k)
        late.push_back(500e-12 - 40e-12 * k);
    near(slew_cycles(late), 12.5, 1e-9, "slew: crossing of a steady slew");
    std::vector<double> early;
    for (double e : late)
        early.push_back(-e);
    near(slew_cycles(early), 12.5, 1e-9, "slew: early start gives the same crossing");
    expect_error([&] { slew_cycles({500e-12, 400e-12}); }, "never changes sign", "slew: no crossing");
    expect_error([&] { slew_cycles({}); }, "non-zero", "slew: empty");

    // a model twice as fast reads 50 % off, in both orders
    std::ostringstream errors, trace, fast_trace;
    trace << "cycle error_ps late coarse fine prop lock lost\n";
    fast_trace << "cycle error_ps late coarse fine prop lock lost\n";
    for (int k = 0; k < 16; ++k) {
        errors << k << " " << k * 25e-9 << " " << k * 25e-9 + late[k] << " " << late[k] << "\n";
        trace << k + 1 << " " << late[k] * 1e12 << " 1 34 16 1 0 0\n";
        fast_trace << k + 1 << " " << (500 - 80 * k) << " 1 34 16 1 0 0\n";
    }
    const std::string errors_file = temporary_file(errors.str());
    const std::string trace_file = temporary_file(trace.str());
    const std::string fast_file = temporary_file(fast_trace.str());
    auto same = cli({"slewagree", errors_file, "--trace", trace_file});
    check(same.status == 0 && same.out == "12.5 12.5 0\n", "slewagree: equal slews", same.out + same.err);
    auto fast = cli({"slewagree", errors_file, "--trace", fast_file});
    check(fast.status == 0 && fast.out == "12.5 6.25 50\n", "slewagree: model twice as fast", fast.out + fast.err);
    auto alone = cli({"slewmodel", fast_file});
    check(alone.status == 0 && alone.out == "6.25\n", "slewmodel: model trace alone", alone.out + alone.err);
    auto garbled = cli({"slewagree", errors_file, "--trace", errors_file});
    check(garbled.status != 0 && garbled.err.find("not a model trace") != std::string::npos,
          "slewagree: garbled trace", garbled.err);

    // gain table: 1 MHz a fine unit at 722 MHz, coarse steps of 15 and 17 units
    const std::vector<GainRow> rows = {{33, 691, 723}, {34, 706, 738}, {35, 723, 755}};
    const auto gain = code_gain(rows, 34, 16);
    near(gain.f_mhz, 722, 1e-9, "codegain: f at the code");
    near(gain.fine_gain_ppm, 1e6 / 722, 1e-6, "codegain: fine step in ppm");
    near(gain.coarse_step_units, 16, 1e-9, "codegain: mean of both neighbours");
    near(code_gain({rows[1], rows[2]}, 34, 0).coarse_step_units, 17, 1e-9, "codegain: upper neighbour alone");
    expect_error([&] { code_gain({rows[1]}, 34, 0); }, "no neighbour", "codegain: no neighbour");
    expect_error([&] { code_gain(rows, 40, 0); }, "not in the gain table", "codegain: missing code");
}

// ---------------------------------------------------------------- DAC step settling

// A waveform table of named columns, one row a time point.
std::string columns_file(const std::vector<std::string>& names, const std::vector<double>& time,
                         const std::vector<std::vector<double>>& columns)
{
    std::ostringstream text;
    text.precision(12);
    text << "time";
    for (const auto& name : names)
        text << " " << name;
    text << "\n";
    for (size_t i = 0; i < time.size(); ++i) {
        text << time[i];
        for (const auto& column : columns)
            text << " " << column[i];
        text << "\n";
    }
    return text.str();
}

void test_unit_settle()
{
    // A unit step up at 10 ns (1 ns time constant) and back at 50 ns, then a
    // half step up at 90 ns (3 ns) and back at 130 ns, on a second line with
    // the time constants swapped.
    std::vector<double> time, fast_first, slow_first;
    const std::vector<double> edges = {10e-9, 50e-9, 90e-9, 130e-9};
    const std::vector<double> heights = {1, 0, 0.5, 0};
    for (int i = 0; i <= 17000; ++i) {
        const double t = i * 10e-12;
        time.push_back(t);
        double fast = 0, slow = 0, from = 0;
        for (size_t k = 0; k < edges.size(); ++k)
            if (t >= edges[k]) {
                const double tau_fast = k < 2 ? 1e-9 : 3e-9;
                const double tau_slow = k < 2 ? 3e-9 : 1e-9;
                from = k == 0 ? 0 : heights[k - 1];
                fast = heights[k] + (from - heights[k]) * std::exp(-(t - edges[k]) / tau_fast);
                slow = heights[k] + (from - heights[k]) * std::exp(-(t - edges[k]) / tau_slow);
            }
        fast_first.push_back(fast);
        slow_first.push_back(slow);
    }
    // The half steps settle within half a unit at once, so the unit steps set the figure.
    near(unit_settle_time(time, fast_first, edges, 40e-9, 0.5), 1e-9 * std::log(2), 5e-13,
         "unitsettle: unit step at 1 ns");
    near(unit_settle_time(time, slow_first, edges, 40e-9, 0.5), 3e-9 * std::log(2), 5e-13,
         "unitsettle: unit step at 3 ns");
    // At a tenth of a unit the half steps count: 3 ln 5 against 1 ln 10.
    near(unit_settle_time(time, fast_first, edges, 40e-9, 0.1), 3e-9 * std::log(5), 5e-13,
         "unitsettle: half step at 3 ns is the worst");
    near(unit_settle_time(time, slow_first, edges, 40e-9, 0.1), 3e-9 * std::log(10), 5e-13,
         "unitsettle: unit step at 3 ns is the worst");

    // The worst of two lines, given in both orders
    const std::string file = temporary_file(
        columns_file({"v(tunep)", "v(tunen)"}, time, {fast_first, slow_first}));
    for (const std::string sig : {"tunep,tunen", "tunen,tunep"}) {
        const auto both = cli({"unitsettle", file, "--sig", sig, "--edges",
                               "10e-9,50e-9,90e-9,130e-9", "--span", "40e-9", "--frac", "0.5"});
        near(both.status == 0 ? std::stod(both.out) : -1, 3 * std::log(2), 1e-3,
             "unitsettle: the slower line of " + sig);
    }

    // A kick the wrong way before the step, the crossing placed between samples
    std::vector<double> kick_time = {0, 5e-9, 10e-9, 10.5e-9, 12e-9};
    std::vector<double> kick = {0, 0, 0, -2, 1};
    for (int k = 1; k <= 8; ++k) {
        kick_time.push_back(12e-9 + k * 5e-9);
        kick.push_back(1);
    }
    near(unit_settle_time(kick_time, kick, {10e-9}, 40e-9, 0.5), 1.75e-9, 1e-15,
         "unitsettle: kick against the step, crossing interpolated");
    std::vector<double> dense_time;
    std::vector<double> dense;
    for (int i = 0; i <= 5000; ++i) {
        const double t = i * 10e-12;
        dense_time.push_back(t);
        dense.push_back(t < 10e-9 ? 0 : t < 10.5e-9 ? -2 * (t - 10e-9) / 0.5e-9
                        : t < 12e-9 ? -2 + 3 * (t - 10.5e-9) / 1.5e-9 : 1);
    }
    near(unit_settle_time(dense_time, dense, {10e-9}, 40e-9, 0.5), 1.75e-9, 1e-13,
         "unitsettle: the same kick sampled every 10 ps");

    // failures
    std::vector<double> flat(time.size(), 0.7);
    expect_error([&] { unit_settle_time(time, flat, edges, 40e-9, 0.5); }, "no step",
                 "unitsettle: no step at the first edge");
    expect_error([&] { unit_settle_time(time, slow_first, edges, 4e-9, 0.01); }, "not settled",
                 "unitsettle: a span too short");
    expect_error([&] { unit_settle_time(time, slow_first, edges, 40e-9, 1.5); }, "between 0 and 1",
                 "unitsettle: fraction above 1");
    const auto garbled = cli({"unitsettle", file, "--sig", "tunep", "--edges", "10e-9,5x",
                              "--span", "40e-9", "--frac", "0.5"});
    check(garbled.status != 0 && garbled.out.empty(), "unitsettle: garbled edge list fails",
          garbled.err);
    const auto missing = cli({"unitsettle", file, "--sig", "tunex", "--edges", "10e-9",
                              "--span", "40e-9", "--frac", "0.5"});
    check(missing.status != 0 && missing.out.empty(), "unitsettle: unknown line fails",
          missing.err);
    const auto bad_file = cli({"unitsettle", cases + "/garbled.txt", "--sig", "vsense",
                               "--edges", "10e-9", "--span", "40e-9", "--frac", "0.5"});
    check(bad_file.status != 0 && bad_file.out.empty(), "unitsettle: garbled file fails",
          bad_file.err);
    std::remove(file.c_str());
}

// ---------------------------------------------------------------- proportional weight

// The two rows of the proportional sweep at a code's fine ends, each with
// its own step over the table in fine units.
std::string prop_sweep(const Table& table, int band, int coarse, double at_low, double at_high)
{
    const DacTable dac = dac_table(table, "vsense");
    const double unit = (dac.at(band, coarse, 32) - dac.at(band, coarse, 0)) / 32;
    std::ostringstream text;
    text.precision(15);
    text << "v-sweep i(vsense)\n"
         << DacTable::index(band, coarse, 0) << " " << dac.at(band, coarse, 0) + at_low * unit << "\n"
         << DacTable::index(band, coarse, 1) << " " << dac.at(band, coarse, 32) + at_high * unit
         << "\n";
    return text.str();
}

void test_prop_weight()
{
    const Table table = make_dac(4000, 1.25);
    const DacTable dac = dac_table(table, "vsense");
    const std::string sweep = temporary_file(prop_sweep(table, 4, 25, 0.45, 0.45));
    near(prop_weight(dac, read_table(sweep), "vsense", 4, 25, 23), 0.45, 1e-9,
         "propweight: half-weight unit at 0.45");

    // unequal steps at the two ends, read at either end and between them
    const std::string rising = temporary_file(prop_sweep(table, 6, 20, 0.4, 0.6));
    const std::string falling = temporary_file(prop_sweep(table, 6, 20, 0.6, 0.4));
    near(prop_weight(dac, read_table(rising), "vsense", 6, 20, 0), 0.4, 1e-9,
         "propweight: at fine 0");
    near(prop_weight(dac, read_table(rising), "vsense", 6, 20, 32), 0.6, 1e-9,
         "propweight: at fine 32");
    near(prop_weight(dac, read_table(rising), "vsense", 6, 20, 8), 0.45, 1e-9,
         "propweight: a quarter of the way up");
    near(prop_weight(dac, read_table(falling), "vsense", 6, 20, 8), 0.55, 1e-9,
         "propweight: a quarter of the way down");

    // through the command line, against the table file
    std::ostringstream dc_text;
    dc_text.precision(15);
    dc_text << "v-sweep i(vsense)\n";
    for (int code = 0; code < DacTable::codes; ++code)
        dc_text << table.columns[0][code] << " " << table.columns[1][code] << "\n";
    const std::string dc_file = temporary_file(dc_text.str());
    const auto weight = cli({"propweight", sweep, "--table", dc_file, "--sig", "vsense", "--band",
                             "4", "--coarse", "25", "--fine", "23"});
    near(weight.status == 0 ? std::stod(weight.out) : -1, 0.45, 1e-7, "propweight: command");
    const auto other_code = cli({"propweight", sweep, "--table", dc_file, "--sig", "vsense",
                                 "--band", "4", "--coarse", "26", "--fine", "23"});
    check(other_code.status != 0 && other_code.err.find("no row") != std::string::npos,
          "propweight: a sweep of another code fails", other_code.err);
    const auto no_table = cli({"propweight", sweep, "--table", cases + "/none.txt", "--sig",
                               "vsense", "--band", "4", "--coarse", "25", "--fine", "23"});
    check(no_table.status != 0 && no_table.out.empty(), "propweight: missing table fails",
          no_table.err);
    const std::string off = temporary_file(prop_sweep(table, 4, 25, 0, 0));
    expect_error([&] { prop_weight(dac, read_table(off), "vsense", 4, 25, 23); }, "no current",
                 "propweight: a unit that adds nothing");
    expect_error([&] { prop_weight(dac, read_table(sweep), "vsense", 4, 25, 33); }, "out of range",
                 "propweight: fine count out of range");
    const std::string garbled = temporary_file("v-sweep i(vsense)\n537 7.2e-4\n601 x7.3e-4\n");
    expect_error([&] { read_table(garbled); }, "not a number", "propweight: garbled sweep");
    for (const auto& file : {sweep, rising, falling, dc_file, off, garbled})
        std::remove(file.c_str());
}

// ---------------------------------------------------------------- detector zone

void test_detector()
{
    const auto plan = detector_plan({-2e-12, 0.5e-12, 0}, 4e-9, 300e-12);
    check(plan.size() == 12, "pfdplan: two presets and two tests a difference");
    check(!plan[0].test && plan[0].delta_s == 300e-12 && plan[1].test && plan[1].delta_s == -2e-12 &&
              !plan[2].test && plan[2].delta_s == -300e-12 && plan[3].test &&
              plan[3].delta_s == -2e-12,
          "pfdplan: each difference after a late preset, then after an early one");
    near(plan[11].reference_s, 2e-9 + 11 * 4e-9, 1e-18, "pfdplan: one cycle a comparison");
    near(plan[11].sample_s, plan[11].reference_s + 2e-9, 1e-18, "pfdplan: read half a cycle later");
    const auto reread = parse_detector_plan(detector_plan_text(plan), "plan");
    check(reread.size() == plan.size() && reread[2].test == plan[2].test &&
              std::fabs(reread[1].delta_s - plan[1].delta_s) < 1e-24 &&
              std::fabs(reread[7].reference_s - plan[7].reference_s) < 1e-21,
          "pfdplan: the plan reads back");
    const std::string stimulus = detector_stimulus(plan, 4e-9);
    check(stimulus.find("5.985e-09 0 6.015e-09 {vdd}") != std::string::npos &&
              stimulus.find("5.983e-09 0 6.013e-09 {vdd}") != std::string::npos,
          "pfdplan: the divided edge 2 ps before the reference", stimulus.substr(0, 400));
    check(stimulus.find(".param t_stop = 5e-08") != std::string::npos, "pfdplan: stop time");
    expect_error([] { detector_plan({3e-9}, 4e-9, 300e-12); }, "does not fit",
                 "pfdplan: a difference beyond the cycle");
    expect_error([] { parse_detector_plan("test 1e-12 2e-9\n", "plan"); }, "expected",
                 "pfdplan: a short plan line");

    // fine points inside a bracket
    const auto inside = detector_between(-2e-12, -1e-12, 0.25e-12);
    check(inside.size() == 3, "pfdplan: three quarter steps inside a 1 ps bracket");
    near(inside.front(), -1.75e-12, 1e-24, "pfdplan: first inside point");
    near(inside.back(), -1.25e-12, 1e-24, "pfdplan: last inside point");
    expect_error([] { detector_between(-1e-12, -0.75e-12, 0.25e-12); }, "no step",
                 "pfdplan: a bracket already resolved");
    expect_error([] { detector_between(1e-12, -1e-12, 0.25e-12); }, "above",
                 "pfdplan: a reversed bracket");

    // decisions read from a wave: early, a held one, late
    const auto read_plan = detector_plan({-2e-12, -1e-12, 1e-12}, 4e-9, 300e-12);
    std::vector<double> time, bb_late;
    const std::vector<double> levels = {1.8, 0.02, 0, 0, 1.8, 1.79, 0, 0.01, 1.8, 1.8, 0, 1.8};
    for (size_t k = 0; k < read_plan.size(); ++k)
        for (double at : {0.0, 1e-9, 3.9e-9}) {
            time.push_back(read_plan[k].reference_s + at);
            bb_late.push_back(levels[k]);
        }
    time.insert(time.begin(), 0);
    bb_late.insert(bb_late.begin(), 0);
    Table wave;
    wave.source = "wave";
    wave.names = {"time", "v(bb_late)"};
    wave.columns = {time, bb_late};
    const auto bits = detector_bits(wave, read_plan, "bb_late", 1.8);
    check(bits.size() == 3 && bits[0].bit == 0 && bits[1].bit == -1 && bits[2].bit == 1,
          "pfdread: early, held, late");
    auto unsure = wave;
    unsure.columns[1][1 + 3 * 11 + 1] = 0.9;
    check(detector_bits(unsure, read_plan, "bb_late", 1.8)[2].bit == -1, "pfdread: a middle level");
    auto lost_preset = wave;
    for (int i = 1; i <= 3; ++i)
        lost_preset.columns[1][i] = 0;
    expect_error([&] { detector_bits(lost_preset, read_plan, "bb_late", 1.8); }, "preset",
                 "pfdread: an undecided preset fails");
    auto short_wave = wave;
    short_wave.columns[0].resize(5);
    short_wave.columns[1].resize(5);
    expect_error([&] { detector_bits(short_wave, read_plan, "bb_late", 1.8); }, "no sample",
                 "pfdread: a run that ends early fails");
    auto no_preset = read_plan;
    no_preset.erase(no_preset.begin());
    expect_error([&] { detector_bits(wave, no_preset, "bb_late", 1.8); }, "no preset",
                 "pfdread: a test with no preset before it fails");

    // zone: unequal ends, given in both orders
    std::vector<DetectorBit> zone_bits = {{-16e-12, 0}, {-2e-12, 0}, {-1.25e-12, 0}, {-1e-12, -1},
                                          {-0.75e-12, 1}, {0, 1}, {16e-12, 1}};
    for (int order = 0; order < 2; ++order) {
        const auto zone = detector_zone(zone_bits);
        near(zone.low_s, -1.25e-12, 1e-24, "pfdzone: lower end, order " + std::to_string(order));
        near(zone.high_s, -0.75e-12, 1e-24, "pfdzone: upper end, order " + std::to_string(order));
        near(zone.dead_zone_s, 0.5e-12, 1e-24, "pfdzone: dead zone, order " + std::to_string(order));
        near(zone.offset_s, -1e-12, 1e-24, "pfdzone: offset, order " + std::to_string(order));
        std::reverse(zone_bits.begin(), zone_bits.end());
    }
    // a held decision far from the switching point widens the zone
    const auto wide = detector_zone({{-4e-12, 0}, {-3e-12, 1}, {-2e-12, 0}, {1e-12, 1}});
    near(wide.low_s, -4e-12, 1e-24, "pfdzone: a wrong decision below the switch");
    near(wide.high_s, 1e-12, 1e-24, "pfdzone: upper end past it");
    expect_error([] { detector_zone({{-2e-12, 1}, {2e-12, 0}}); }, "no switching point",
                 "pfdzone: decisions of the wrong sign fail");
    expect_error([] { detector_zone({{-2e-12, 0}, {2e-12, 0}}); }, "no switching point",
                 "pfdzone: never late fails");

    // command line: plan, read and zone over two files
    const std::string stimulus_file = temporary_file("");
    const auto planned = cli({"pfdplan", stimulus_file, "--deltas", "-2e-12,-1e-12,1e-12",
                              "--cycle", "4e-9", "--preset", "300e-12"});
    check(planned.status == 0 && planned.out == detector_plan_text(read_plan),
          "pfdplan: command prints the plan", planned.out + planned.err);
    const std::string plan_file = temporary_file(planned.out);
    const std::string wave_file =
        temporary_file(columns_file({"v(bb_late)"}, wave.columns[0], {wave.columns[1]}));
    const auto read = cli({"pfdread", wave_file, "--plan", plan_file, "--sig", "bb_late",
                           "--vdd", "1.8"});
    check(read.status == 0 && read.out == "-2e-12 0\n-1e-12 -1\n1e-12 1\n", "pfdread: command",
          read.out + read.err);
    const std::string coarse = temporary_file("-16e-12 0\n-2e-12 0\n0 1\n16e-12 1\n");
    const std::string fine = temporary_file("-1.5e-12 0\n-1.25e-12 -1\n-1e-12 1\n-0.5e-12 1\n");
    const auto zone = cli({"pfdzone", coarse, fine});
    check(zone.status == 0 && zone.out == "-1.5e-12 -1e-12 0.5 -1.25\n", "pfdzone: two files",
          zone.out + zone.err);
    const auto both = cli({"pfdplan", stimulus_file, "--deltas", "0", "--between", "-1e-12,0",
                           "--step", "0.25e-12", "--cycle", "4e-9", "--preset", "300e-12"});
    check(both.status != 0 && both.out.empty(), "pfdplan: deltas and a bracket together fail",
          both.err);
    const std::string odd = temporary_file("-2e-12 0\n-1e-12 2\n");
    const auto bad_bit = cli({"pfdzone", coarse, odd});
    check(bad_bit.status != 0 && bad_bit.out.empty(), "pfdzone: a decision of 2 fails",
          bad_bit.err);
    const auto no_file = cli({"pfdzone", coarse, cases + "/none.txt"});
    check(no_file.status != 0 && no_file.out.empty(), "pfdzone: a missing file fails", no_file.err);
    const auto garbled = cli({"pfdzone", cases + "/garbled.txt"});
    check(garbled.status != 0 && garbled.out.empty(), "pfdzone: a garbled file fails",
          garbled.err);
    for (const auto& file : {stimulus_file, plan_file, wave_file, coarse, fine, odd})
        std::remove(file.c_str());
}

void test_dco_errors()
{
    // The DCO at 18 times 40 MHz, its edge 10 ps before each reference edge
    // plus 2 ps a cycle, and the divided edge 580 ps after that DCO edge
    const double period = 25e-9 / 18;
    std::vector<double> reference, divided, dco;
    for (int k = 0; k < 5; ++k) {
        reference.push_back(5e-9 + k * 25e-9);
        divided.push_back(reference.back() - 10e-12 + 2e-12 * k + 580e-12);
    }
    for (int i = 0; i < 5 * 18 + 4; ++i)
        dco.push_back(5e-9 - 10e-12 - 2 * period + i * period + 2e-12 * (i / 18));
    const auto pairs = dco_errors(reference, divided, dco, 580e-12);
    check(pairs.size() == 5, "dcoerrors: one pair a divided edge");
    near(pairs[0].error_s, -10e-12, 1e-15, "dcoerrors: first error");
    near(pairs[4].error_s, -2e-12, 1e-15, "dcoerrors: last error");
    near(pairs[3].reference_s, reference[3], 1e-18, "dcoerrors: reference paired with the divided edge");
    // A delay off by a period picks the DCO edge before, a period early.
    near(dco_errors(reference, divided, dco, 580e-12 + period)[1].error_s, -8e-12 - period, 1e-15,
         "dcoerrors: delay of one more period");
    expect_error([&] { dco_errors(reference, divided, dco, 580e-12 + period / 2); }, "quarter period",
                 "dcoerrors: delay half a period off");
    expect_error([&] { dco_errors(reference, divided, {1e-9, 2e-9}, 580e-12); }, "quarter period",
                 "dcoerrors: no DCO edges there");
    // the last divided edge's DCO edge is the last one in the run
    const std::vector<double> cut(dco.begin(), dco.begin() + 4 * 18 + 3);
    near(dco_errors(reference, divided, cut, 580e-12)[4].error_s, -2e-12, 1e-15,
         "dcoerrors: DCO edge at the end of the run");

    // the same clocks as waveforms, each a 100 ps pulse with 20 ps ramps
    const std::vector<const std::vector<double>*> clocks = {&reference, &divided, &dco};
    std::vector<double> times;
    for (const auto* clock : clocks)
        for (double t : *clock)
            for (double at : {-10e-12, 10e-12, 100e-12, 120e-12})
                times.push_back(t + at);
    std::sort(times.begin(), times.end());
    auto value = [](const std::vector<double>& edges, double t) {
        for (double edge : edges) {
            const double x = t - edge;
            if (x > -10e-12 && x < 10e-12)
                return 1.8 * (x + 10e-12) / 20e-12;
            if (x >= 10e-12 && x <= 100e-12)
                return 1.8;
            if (x > 100e-12 && x < 120e-12)
                return 1.8 * (120e-12 - x) / 20e-12;
        }
        return 0.0;
    };
    std::ostringstream wave;
    wave << "time v(clk_ref) v(div) v(p0)\n";
    double last = -1;
    for (double t : times) {
        if (t <= last)
            continue;
        wave << t << " " << value(reference, t) << " " << value(divided, t) << " " << value(dco, t) << "\n";
        last = t;
    }
    auto dco_cli = cli({"dcoerrors", temporary_file(wave.str()), "--sig", "p0", "--div", "div", "--ref",
                        "clk_ref", "--level", "0.9", "--lag", "580e-12"});
    check(dco_cli.status == 0 && dco_cli.out.find("\n4 ") != std::string::npos &&
              dco_cli.out.find(" -2e-12\n") != std::string::npos,
          "dcoerrors: command line", dco_cli.out + dco_cli.err);
    auto no_lag = cli({"dcoerrors", temporary_file(wave.str()), "--sig", "p0", "--div", "div", "--ref",
                       "clk_ref", "--level", "0.9"});
    check(no_lag.status != 0, "dcoerrors: no delay given", no_lag.err);
}

void test_step_agreement()
{
    // The transistor run corrects 7.5 ps a cycle from -100 ps. A model that
    // corrects 6 ps a cycle is worst on the last cycle, 7.5 of 37.5 ps.
    std::vector<double> measured, slower, overshoot;
    for (int k = 0; k < 6; ++k) {
        measured.push_back(-100e-12 + 7.5e-12 * k);
        slower.push_back(-100e-12 + 6e-12 * k);
        overshoot.push_back(-100e-12 + 7.5e-12 * k + (k == 1 ? 15e-12 : 0));
    }
    const auto slow = step_agreement(measured, slower);
    near(slow.correction_s, 37.5e-12, 1e-18, "stepagree: transistor correction");
    near(slow.model_correction_s, 30e-12, 1e-18, "stepagree: model correction");
    near(slow.error_pct, 20, 1e-9, "stepagree: worst on the last cycle");
    check(slow.cycles == 6, "stepagree: every cycle compared");
    // worst on the first compared cycle, and the same from either side
    near(step_agreement(measured, overshoot).error_pct, 40, 1e-9, "stepagree: worst on an early cycle");
    near(step_agreement(overshoot, measured).error_pct, 40, 1e-9, "stepagree: runs swapped");
    // a model started 50 ps off reads the same: each run is taken from its first
    std::vector<double> offset;
    for (double e : slower)
        offset.push_back(e + 50e-12);
    near(step_agreement(measured, offset).error_pct, 20, 1e-9, "stepagree: start offset removed");
    near(step_agreement(measured, {slower.begin(), slower.begin() + 3}).error_pct, 100 * 3e-12 / 15e-12,
         1e-9, "stepagree: shorter model run");
    expect_error([&] { step_agreement(measured, {-100e-12}); }, "two time errors", "stepagree: one cycle");
    expect_error([&] { step_agreement({-1e-10, -1e-10}, {-1e-10, -0.9e-10}); }, "no correction",
                 "stepagree: no correction");

    std::ostringstream errors, trace;
    trace << "cycle error_ps late coarse fine prop lock lost\n";
    for (int k = 0; k < 6; ++k) {
        errors << k << " " << k * 25e-9 << " " << k * 25e-9 + measured[k] << " " << measured[k] << "\n";
        trace << k + 1 << " " << slower[k] * 1e12 << " 0 34 16 0 1 0\n";
    }
    const std::string errors_file = temporary_file(errors.str());
    auto agree = cli({"stepagree", errors_file, "--trace", temporary_file(trace.str())});
    check(agree.status == 0 && agree.out == "3.75e-11 3e-11 20 6\n", "stepagree: command line",
          agree.out + agree.err);
    auto garbled = cli({"stepagree", errors_file, "--trace", errors_file});
    check(garbled.status != 0 && garbled.err.find("not a model trace") != std::string::npos,
          "stepagree: garbled trace", garbled.err);
}

void test_locked_frequency()
{
    // Eight divided edges 25 ns apart less 2 ps a period: 18 periods each,
    // 720.0576 MHz. The code alternates 0 and 2 after each decision from 1,
    // so each period runs 0.7 at the old code: 1, then 0.7 * 0 + 0.3 * 2
    // and 0.7 * 2 + 0.3 * 0 in turn.
    std::vector<double> edges, codes{1};
    for (int k = 0; k < 8; ++k)
        edges.push_back(k * 24.998e-9);
    for (int k = 1; k < 8; ++k)
        codes.push_back(k % 2 ? 0 : 2);
    const auto locked = locked_frequency(edges, codes, 18, 0.7, 300);
    near(locked.f_mhz, 18 / 24.998e-9 * 1e-6, 1e-9, "lockfreq: frequency of the divided edges");
    const double mean = (0.7 * 1 + 0.3 * 0 + 3 * 0.6 + 3 * 1.4) / 7;
    near(locked.mean_units, mean, 1e-12, "lockfreq: mean code with the old code's share");
    near(locked.origin_mhz, locked.f_mhz / (1 + 300e-6 * mean), 1e-9, "lockfreq: frequency at the origin");
    // the share taken the other way round reads another mean
    check(std::fabs(locked_frequency(edges, codes, 18, 0.3, 300).mean_units - mean) > 0.05,
          "lockfreq: share of the old code matters");
    expect_error([&] { locked_frequency(edges, {1, 0}, 18, 0.7, 300); }, "need 8 codes", "lockfreq: too few codes");
    expect_error([&] { locked_frequency({1e-9}, codes, 18, 0.7, 300); }, "two divided edges", "lockfreq: one edge");
    expect_error([&] { locked_frequency({2e-9, 1e-9}, codes, 18, 0.7, 300); }, "rise in time",
                 "lockfreq: edges backwards");

    std::ostringstream errors, code_file;
    for (int k = 0; k < 8; ++k)
        errors << k << " " << k * 25e-9 << " " << edges[k] << " " << edges[k] - k * 25e-9 << "\n";
    for (double code : codes)
        code_file << code << "\n";
    const std::string errors_path = temporary_file(errors.str());
    auto cut = cli({"lockfreq", errors_path, "--codes", temporary_file(code_file.str()), "--n", "18",
                    "--share", "0.7", "--gain-ppm", "0", "--cycles", "2"});
    check(cut.status == 0 && cut.out == "720.057605 720.057605 0.7\n", "lockfreq: first two edges",
          cut.out + cut.err);
    auto garbled = cli({"lockfreq", errors_path, "--codes", errors_path, "--n", "18", "--share", "0.7",
                        "--gain-ppm", "0"});
    check(garbled.status != 0, "lockfreq: garbled code file", garbled.err);
}

void test_neighbours()
{
    // DAC sums of band 5 rising 10 uA a coarse code and 20 uA over the fine
    // range, and f = 1e6 I^0.7 MHz exactly, measured at coarse 30 and 31
    auto sum = [](int coarse, int high) { return 600e-6 + 10e-6 * coarse + 20e-6 * high; };
    auto f = [](double isum) { return 1e6 * std::pow(isum, 0.7); };
    std::ostringstream table;
    table << "v-sweep i(vsense)\n";
    for (int high = 0; high < 2; ++high)
        for (int coarse = 28; coarse < 34; ++coarse)
            table << 5 * 128 + high * 64 + coarse << " " << sum(coarse, high) << "\n";
    const DacSums sums = dac_sums(read_table(temporary_file(table.str())), "i(vsense)");
    near(sums.at(5, 31, 1), 930e-6, 1e-15, "neighbours: sum at a code");
    const std::vector<GainRow> measured = {{30, f(sum(30, 0)), f(sum(30, 1))},
                                           {31, f(sum(31, 0)), f(sum(31, 1))}};
    const auto rows = neighbour_rows(measured, sums, 5);
    check(rows.size() == 2 && rows[0].coarse == 29 && rows[1].coarse == 32, "neighbours: one each side");
    if (rows.size() == 2) {
        near(rows[0].f0_mhz, f(sum(29, 0)), 1e-9, "neighbours: below, fine 0");
        near(rows[1].f32_mhz, f(sum(32, 1)), 1e-9, "neighbours: above, fine 32");
    }

    expect_error([&] { neighbour_rows({{33, f(sum(33, 0)), f(sum(33, 1))}}, sums, 5); }, "no point",
                 "neighbours: code outside the sweep");
    expect_error([&] { neighbour_rows({{30, 700, 690}}, sums, 5); }, "does not rise",
                 "neighbours: falling fine range");
    expect_error([&] { dac_sums(read_table(temporary_file("v-sweep i(vsense)\n12.5 1e-4\n")), "i(vsense)"); },
                 "not a code", "neighbours: garbled code");
    auto missing = cli({"neighbours", temporary_file(table.str()), "--sig", "i(vsense)", "--band", "5"});
    check(missing.status != 0, "neighbours: no gain table", missing.err);
}

// ---------------------------------------------------------------- phase mismatch

void test_switching()
{
    const auto quarter = rotating_switching(3.25);
    check(quarter.steps == 4 && quarter.eighths == -6 && quarter.effective == 2 && quarter.pattern == 4,
          "switching: 3.25 steps back three eighths a half period");
    const auto half = rotating_switching(4.5);
    check(half.steps == 2 && half.eighths == 4 && half.effective == 4 && half.pattern == 2,
          "switching: 4.5 steps forward two eighths a half period");
    const auto late = rotating_switching(5.75);
    check(late.steps == 2 && late.eighths == -2 && late.effective == 6 && late.pattern == 4,
          "switching: 5.75 steps back one eighth by 3");
    const auto turn = rotating_switching(10);
    check(turn.steps == 8 && turn.eighths == 16 && turn.effective == 0 && turn.pattern == 1,
          "switching: 10 turns the whole ring each half period");
    const auto still = rotating_switching(6);
    check(still.steps == 0 && still.eighths == 0 && still.pattern == 1, "switching: 6 does not switch");
    const auto odd = rotating_switching(10.75);
    check(odd.steps == 6 && odd.eighths == -10 && odd.effective == 6, "switching: 10.75 steps back five eighths");
    check(judged_periods(quarter) == 4 && judged_periods(half) == 2 && judged_periods(still) == 2,
          "switching: a whole pattern judged, two periods at least");
    expect_error([] { rotating_switching(2.5); }, "not 3 to 11", "switching: ratio out of range");

    check(fallback_ratio(ratio_word(true, 10)) == 10, "fallback ratio of its own word");
    check(fallback_ratio(ratio_word(false, 4.5)) == 4, "fallback ratio beside rotating 4.5");
    check(fallback_ratio(ratio_word(false, 7.25)) == 6, "fallback ratio beside rotating 7.25");
    check(fallback_ratio(0) == 2 && fallback_ratio(1) == 2, "fallback ratio of M 0 and 1");
    expect_error([] { fallback_ratio(256); }, "not 0 to 255", "fallback ratio of a garbled word");
}

void test_jitter()
{
    const double ns = 1e-9, ps = 1e-12;
    near(period_jitter({0, 10 * ns, 22 * ns, 32 * ns, 44 * ns}), 1 * ns, 1e-18, "jitter: 10 and 12 ns periods");
    near(period_jitter({0, 12 * ns, 22 * ns, 34 * ns, 44 * ns}), 1 * ns, 1e-18, "jitter: 12 and 10 ns periods");
    near(period_jitter({5 * ns, 15 * ns, 25 * ns}), 0, 1e-21, "jitter: even clock");
    expect_error([] { period_jitter({0, 1e-9}); }, "too few edges", "jitter: one period");

    // spacing errors 0, 3, -3, 0, 0, -2, 2, 0 ps
    const auto spacing = phase_spacing(eight_phases(1.4e-9, 6, {0, 0, 3 * ps, 0, 0, 0, -2 * ps, 0}));
    near(stage_error(spacing), std::sqrt(26.0 / 7) * ps, 1e-18, "stage error: divisor one less than the phases");

    near(predicted_jitter(2 * ps, 2), 2 * ps * std::sqrt(1.5), 1e-20, "relation: two stages of eight");
    near(predicted_jitter(2 * ps, 4), 2 * ps * std::sqrt(2.0), 1e-20, "relation: half the ring");
    near(predicted_jitter(2 * ps, 6), predicted_jitter(2 * ps, 2), 1e-20, "relation: six stages as two");
    near(predicted_jitter(2 * ps, 0), 0, 1e-24, "relation: a whole turn adds nothing");
    near(predicted_jitter(2 * ps, 1, 4), 2 * ps * std::sqrt(0.75), 1e-20, "relation: one stage of four");
    expect_error([] { predicted_jitter(1e-12, 8); }, "not 0 to 7", "relation: switching of eight");
    expect_error([] { predicted_jitter(-1e-12, 2); }, "not be negative", "relation: negative stage error");
}

void test_jitter_plan()
{
    const auto sequence = parse_sequence("rot 3.25\nrot 4.5 beside\nfb 8\n", "seq");
    check(sequence[1].beside && !sequence[0].beside, "plan: beside read");
    const double t = 1e-9;
    const auto plan = plan_jitter(sequence, t, 5e-9);
    near(plan[0].start, 5e-9, 1e-18, "plan: first setting from the release");
    near(plan[0].stop - plan[0].start, 29.9 * t, 1e-15, "plan: first setting, four periods judged");
    near(plan[1].stop - plan[1].start, 23.8 * t, 1e-15, "plan: the fallback beside sets the span");
    near(plan[2].stop - plan[2].start, 46.6 * t, 1e-15, "plan: change of mode");
    check(plan[2].slot == 2 && plan[2].start == plan[1].stop, "plan: slots and starts follow on");

    const auto back = parse_schedule(schedule_text(plan), "schedule");
    check(back.size() == 3 && back[1].beside && !back[2].beside, "plan: beside kept in the schedule");
    expect_error([] { parse_sequence("rot 3.25\nfb 4 beside\n", "seq"); }, "seq:2",
                 "plan: fallback beside refused");
    expect_error([] { parse_sequence("rot 3.25\nrot 4.5 besides\n", "seq"); }, "seq:2",
                 "plan: garbled beside refused");
    expect_error([&] { plan_jitter(sequence, 0, 5e-9); }, "must be positive", "plan: no period");
}

void test_judge_jitter()
{
    const double t = 1e-9, ps = 1e-12;
    DividerSetting setting;
    setting.index = 3;
    setting.ratio = 3.25;
    setting.word = ratio_word(false, 3.25);
    setting.start = 0;
    setting.stop = 40e-9;
    // periods 3.25 T plus 2, -1, 0 and -1 ps, after a long first period
    std::vector<double> edges = {1e-9, 5e-9};
    for (double error : {2 * ps, -1 * ps, 0.0, -1 * ps})
        edges.push_back(edges.back() + 3.25 * t + error);
    const auto result = judge_jitter(setting, edges, t, false);
    near(result.jitter_s, std::sqrt(1.5) * ps, 1e-20, "judge: last four periods of 3.25");
    check(result.periods == 4 && !result.fallback, "judge: a pattern of four");

    auto short_window = setting;
    short_window.stop = edges[3] + 1e-12;
    expect_error([&] { judge_jitter(short_window, edges, t, false); }, "4 rising edges, 5 needed",
                 "judge: too few periods");
    auto wrong = edges;
    wrong.back() += t / 8;
    expect_error([&] { judge_jitter(setting, wrong, t, false); }, "setting 3 has a period", "judge: period off its ratio");

    // the fallback beside 4.5 divides by 4
    setting.ratio = 4.5;
    setting.word = ratio_word(false, 4.5);
    const std::vector<double> fallback = {2e-9, 6e-9, 10e-9 + ps, 14e-9};
    const auto side = judge_jitter(setting, fallback, t, true);
    check(side.fallback && side.beside && side.ratio == 4 && side.periods == 2, "judge: fallback beside");
    near(side.jitter_s, 1 * ps, 1e-20, "judge: fallback periods of 4 T and 1 ps");
}

JitterResult jitter_result(bool fallback, double ratio, double jitter)
{
    JitterResult result;
    result.fallback = fallback;
    result.ratio = ratio;
    if (!fallback)
        result.switching = rotating_switching(ratio);
    result.jitter_s = jitter;
    return result;
}

void test_mismatch_figures()
{
    const double ps = 1e-12;
    const double stage = 2 * ps;
    std::vector<JitterResult> results = {
        jitter_result(false, 4, 0.1 * ps),  jitter_result(false, 6, 0.4 * ps),
        jitter_result(false, 8, 0.2 * ps),  jitter_result(false, 10, 0.3 * ps),
        jitter_result(true, 4, 0.05 * ps),  jitter_result(true, 6, 0.02 * ps),
        jitter_result(true, 6, 0.07 * ps),  jitter_result(true, 8, 0.01 * ps),
        jitter_result(true, 10, 0.03 * ps),
        jitter_result(false, 3.25, std::sqrt(1.5) * 2 * ps),
        jitter_result(false, 4.5, std::sqrt(2.0) * ps)};
    const std::vector<double> even = {4, 6, 8, 10};
    const auto figures = mismatch_figures(results, stage, even, even, {3.25, 4.5, 10});
    near(figures.rotating_jitter_s, 0.4 * ps, 1e-20, "figures: worst rotating ratio");
    near(figures.fallback_jitter_s, 0.07 * ps, 1e-20, "figures: worst fallback ratio, judged twice");

    // 3.25 agrees, 4.5 reads half the prediction, 10 predicts nothing
    const double m2 = 1.5 * 4 + 2 + 0.09;
    near(figures.relation_error_pct, 100 * std::sqrt((2.0 + 0.09) / m2) * ps / ps, 1e-9,
         "figures: relation error over the ratios");
    near(figures.predicted_s[1], 2 * std::sqrt(2.0) * ps, 1e-20, "figures: prediction at 4.5");

    std::reverse(results.begin(), results.end());
    const auto reversed = mismatch_figures(results, stage, even, even, {3.25, 4.5, 10});
    near(reversed.rotating_jitter_s, 0.4 * ps, 1e-20, "figures: worst rotating, reversed order");
    near(reversed.fallback_jitter_s, 0.07 * ps, 1e-20, "figures: worst fallback, reversed order");
    near(reversed.relation_error_pct, figures.relation_error_pct, 1e-9, "figures: relation, reversed order");

    expect_error([&] { mismatch_figures(results, stage, {4, 5}, even, {3.25}); }, "rotating ratio 5 was not judged",
                 "figures: missing rotating ratio");
    expect_error([&] { mismatch_figures(results, stage, even, {4, 12}, {3.25}); }, "fallback ratio 12",
                 "figures: missing fallback ratio");
    expect_error([&] { mismatch_figures(results, stage, even, even, {}); }, "must each be given",
                 "figures: no relation ratios");
    const std::vector<JitterResult> flat = {jitter_result(false, 10, 0), jitter_result(true, 4, 0)};
    expect_error([&] { mismatch_figures(flat, stage, {10}, {4}, {10}); }, "measured jitter is zero",
                 "figures: nothing measured");
}

void test_mux_delays()
{
    const double t = 1e-9, ps = 1e-12;
    const std::vector<double> delay = {200 * ps, 212 * ps, 199 * ps, 225 * ps, 210 * ps, 205 * ps, 215 * ps, 208 * ps};
    std::vector<std::vector<double>> phases(8);
    for (int i = 0; i < 20; ++i)
        for (int k = 0; k < 8; ++k)
            phases[k].push_back(1e-9 + i * t + k * t / 8);
    // one output edge a DCO cycle, stepping one input each time, and one
    // edge with two selects high that is passed over
    std::vector<double> output;
    std::vector<std::vector<int>> select(8);
    for (int i = 0; i < 17; ++i) {
        const int k = i % 8;
        output.push_back(phases[k][i + 1] + delay[k]);
        for (int j = 0; j < 8; ++j)
            select[j].push_back(j == k || (i == 16 && j == 3) ? 1 : 0);
    }
    const auto mux = mux_delays(output, select, phases, t);
    near(mux.delay_s[3], 225 * ps, 1e-18, "mux: delay of input 3");
    near(mux.delay_s[2], 199 * ps, 1e-18, "mux: delay of input 2");
    near(mux.skew_pp_s, 26 * ps, 1e-18, "mux: skew, largest less smallest");
    check(mux.count[0] == 2 && mux.count[7] == 2, "mux: edges an input, the doubled select passed over");

    auto missing = select;
    for (auto& bit : missing[5])
        bit = 0;
    const auto partial = mux_delays(output, missing, phases, t);
    check(partial.count[5] == 0 && partial.delay_s[5] == 0, "mux: an input never selected has no delay");
    near(partial.skew_pp_s, 26 * ps, 1e-18, "mux: skew over the inputs seen");
    auto late = output;
    late[4] += 0.5 * t;
    expect_error([&] { mux_delays(late, select, phases, t); }, "after input 4", "mux: edge far from its input");
    expect_error([&] { mux_delays(output, {select[0]}, phases, t); }, "a select and a phase",
                 "mux: one select for eight phases");
}

// Columns sampled on a 5 ps grid, each a clock of 20 ps ramps through its
// rising edges and the falling edges half way to the next.
std::string clock_table(const std::vector<std::string>& names,
                        const std::vector<std::vector<double>>& rises, double stop)
{
    const double step = 5e-12, ramp = 20e-12;
    std::vector<std::vector<std::pair<double, bool>>> edges(rises.size());
    for (size_t c = 0; c < rises.size(); ++c)
        for (size_t k = 0; k < rises[c].size(); ++k) {
            edges[c].push_back({rises[c][k], true});
            const double next = k + 1 < rises[c].size() ? rises[c][k + 1]
                                                        : rises[c][k] + (rises[c][k] - rises[c][k - 1]);
            edges[c].push_back({0.5 * (rises[c][k] + next), false});
        }
    std::ostringstream text;
    text.precision(12);
    text << "time";
    for (const auto& name : names)
        text << " " << name;
    text << "\n";
    for (long n = 0; n * step <= stop; ++n) {
        const double t = n * step;
        text << t;
        for (const auto& column : edges) {
            double v = 0;
            for (const auto& edge : column) {
                if (t < edge.first - ramp / 2)
                    break;
                const double x = std::min(1.0, (t - edge.first + ramp / 2) / ramp);
                v = edge.second ? 1.8 * x : 1.8 * (1 - x);
            }
            text << " " << v;
        }
        text << "\n";
    }
    return text.str();
}

void test_mismatch_cli()
{
    const double t = 1e-9, ps = 1e-12, stop = 46e-9;
    const std::vector<double> offset = {0, 3 * ps, -1 * ps, 0, 2 * ps, 0, -4 * ps, 1 * ps};
    std::vector<std::string> names;
    std::vector<std::vector<double>> rises;
    for (int k = 0; k < 8; ++k) {
        names.push_back("p" + std::to_string(k));
        rises.emplace_back();
        for (int i = 0; i * t < stop; ++i)
            rises.back().push_back(0.3e-9 + i * t + k * t / 8 + offset[k]);
    }
    // The router clock at 3.25 takes every second phase through the
    // multiplexer's delay for it, and the fallback beside it divides phase 0
    // by 6. The multiplexer's own output steps forward an input a cycle,
    // with the select of each input high around its edge.
    const std::vector<double> delay = {200 * ps, 204 * ps, 197 * ps, 210 * ps, 203 * ps, 201 * ps, 206 * ps, 199 * ps};
    names.push_back("clk_out");
    rises.emplace_back();
    for (int j = 0; j < 13; ++j)
        rises.back().push_back(0.5e-9 + j * 3.25 * t + offset[(2 * j) % 8] + delay[(2 * j) % 8]);
    names.push_back("fb_out");
    rises.emplace_back();
    for (int j = 0; j < 8; ++j)
        rises.back().push_back(0.6e-9 + j * 6 * t);
    names.push_back("mux_out");
    rises.emplace_back();
    for (int i = 2; i < 38; ++i)
        rises.back().push_back(0.3e-9 + (i + i / 8) * t + (i % 8) * t / 8 + offset[i % 8] + delay[i % 8]);
    for (int k = 0; k < 8; ++k) {
        names.push_back("s" + std::to_string(k));
        rises.emplace_back();
    }
    std::string text = clock_table(names, rises, stop);
    {
        // the selects as levels: input i % 8 high from 0.3 T before its edge
        std::istringstream in(text);
        std::ostringstream out;
        std::string line;
        std::getline(in, line);
        out << line << "\n";
        const auto& mux = rises[10];
        while (std::getline(in, line)) {
            std::istringstream fields(line);
            std::vector<std::string> values;
            std::string field;
            while (fields >> field)
                values.push_back(field);
            const double now = std::stod(values[0]);
            const auto next = std::lower_bound(mux.begin(), mux.end(), now - 0.3 * t);
            const long input = next == mux.end() ? -1 : (next - mux.begin() + 2) % 8;
            for (int k = 0; k < 8; ++k)
                values[12 + k] = (k == input && *next - now < 0.7 * t) ? "1.8" : "0";
            for (size_t f = 0; f < values.size(); ++f)
                out << (f ? " " : "") << values[f];
            out << "\n";
        }
        text = out.str();
    }
    const std::string wave = temporary_file(text);
    const std::string schedule = temporary_file("0 rot 3.25 3 0 1e-9 4.4e-8 1 beside\n");

    double square = 0, spacing = 0;
    for (int j = 0; j < 4; ++j) {
        const double error = offset[(2 * j + 2) % 8] + delay[(2 * j + 2) % 8] - offset[2 * j] - delay[2 * j];
        square += error * error / 4;
    }
    for (int k = 0; k < 8; ++k) {
        const double error = offset[(k + 1) % 8] - offset[k];
        spacing += error * error / 7;
    }
    const double measured = std::sqrt(square) / ps;
    const double predicted = std::sqrt(spacing * 1.5) / ps;

    const std::string table = temporary_file("");
    std::vector<std::string> args = {"mismatch", wave, "--schedule", schedule, "--sig", "clk_out",
                                     "--fallback", "fb_out", "--phases", "p0,p1,p2,p3,p4,p5,p6,p7",
                                     "--level", "0.9", "--from", "1e-9", "--rotating", "3.25",
                                     "--fallback-ratios", "6", "--relation", "3.25", "--table", table};
    const auto result = cli(args);
    check(result.status == 0, "cli mismatch: status", result.err);
    auto figure = [&](const std::string& name) {
        const auto at = result.out.find(name + " = ");
        return at == std::string::npos ? -1.0 : std::atof(result.out.c_str() + at + name.size() + 3);
    };
    near(figure("rotating_jitter_rms_ps"), measured, 0.02, "cli mismatch: jitter of every second phase");
    near(figure("stage_error_ps"), std::sqrt(spacing) / ps, 0.02, "cli mismatch: stage error");
    near(figure("fallback_jitter_rms_ps"), 0, 0.02, "cli mismatch: fallback on one phase");
    near(figure("relation_error_pct"), 100 * std::fabs(predicted - measured) / measured, 1,
         "cli mismatch: relation error");
    near(figure("dco_mhz"), 1000, 0.01, "cli mismatch: DCO frequency");
    std::ifstream written(table);
    std::string header, rotating, beside;
    std::getline(written, header);
    std::getline(written, rotating);
    std::getline(written, beside);
    check(rotating.rfind("0 rotating 3.25 4 -6 2 4 ", 0) == 0 && beside.rfind("0 beside 6 0 0 0 2 ", 0) == 0,
          "cli mismatch: table of both paths", rotating + " / " + beside);

    auto with_mux = args;
    for (const std::string extra : {"--mux", "mux_out", "--select", "s0,s1,s2,s3,s4,s5,s6,s7"})
        with_mux.push_back(extra);
    const auto seen_result = cli(with_mux);
    check(seen_result.status == 0, "cli mismatch with the multiplexer: status", seen_result.err);
    auto seen_figure = [&](const std::string& name) {
        const auto at = seen_result.out.find(name + " = ");
        return at == std::string::npos ? -1.0 : std::atof(seen_result.out.c_str() + at + name.size() + 3);
    };
    near(seen_figure("mux_skew_pp_ps"), 13, 0.02, "cli mismatch: multiplexer skew");
    near(seen_figure("relation_error_pct"), figure("relation_error_pct"), 1e-6,
         "cli mismatch: the relation unchanged by the multiplexer");
    auto three = with_mux;
    three.back() = "s0,s1,s2";
    const auto short_select = cli(three);
    check(short_select.status != 0 && short_select.err.find("a select and a phase") != std::string::npos,
          "cli mismatch: three selects for eight phases fail", short_select.err);

    auto missing = args;
    missing[7] = "absent";
    const auto no_column = cli(missing);
    check(no_column.status != 0 && no_column.out.empty() && no_column.err.find("absent") != std::string::npos,
          "cli mismatch: missing fallback column fails", no_column.err);
    auto gap = args;
    gap[9] = "p0,p1,,p3,p4,p5,p6,p7";
    const auto empty_phase = cli(gap);
    check(empty_phase.status != 0 && empty_phase.err.find("empty name") != std::string::npos,
          "cli mismatch: garbled phase list fails", empty_phase.err);
    auto garbled = args;
    garbled[15] = "3.25,x";
    const auto bad_list = cli(garbled);
    check(bad_list.status != 0 && bad_list.err.find("--rotating") != std::string::npos,
          "cli mismatch: garbled ratio list fails", bad_list.err);
    const std::string short_schedule = temporary_file("0 rot 3.25 3 0 1e-9 1.2e-8 1 beside\n");
    auto cut = args;
    cut[3] = short_schedule;
    const auto too_short = cli(cut);
    check(too_short.status != 0 && too_short.err.find("needed") != std::string::npos,
          "cli mismatch: setting too short for its pattern fails", too_short.err);
    for (const auto& file : {wave, schedule, table, short_schedule})
        std::remove(file.c_str());

    char folder[] = "/tmp/helvo_meas_test_XXXXXX";
    if (!mkdtemp(folder))
        throw std::runtime_error("cannot make a temporary folder");
    const std::string plan_dir = folder;
    const std::string sequence = cases + "/jitter_sequence.txt";
    const auto planned = cli({"jitplan", sequence, "--period", "1e-9", "--release", "5e-9", "--vdd", "1.8",
                              "--out", plan_dir});
    check(planned.status == 0 && std::fabs(std::atof(planned.out.c_str()) - 105.3e-9) < 1e-15,
          "cli jitplan: stop of the last setting", planned.out + planned.err);
    std::ifstream schedule_file(plan_dir + "/schedule.txt");
    std::ostringstream schedule_text_read;
    schedule_text_read << schedule_file.rdbuf();
    check(schedule_text_read.str().find("1 rot 4.5 18 1 3.49e-08 5.87e-08 1 beside\n") != std::string::npos,
          "cli jitplan: beside setting in the schedule", schedule_text_read.str());
    std::ifstream drive(plan_dir + "/drive.spice");
    check(drive.good(), "cli jitplan: drive file written");
    const auto garbled_plan = cli({"jitplan", cases + "/garbled.txt", "--period", "1e-9", "--release", "5e-9",
                                   "--vdd", "1.8", "--out", plan_dir});
    check(garbled_plan.status != 0, "cli jitplan: garbled sequence fails", garbled_plan.err);
    for (const std::string name : {"/schedule.txt", "/drive.spice"})
        std::remove((plan_dir + name).c_str());
    std::remove(plan_dir.c_str());
}

// ---------------------------------------------------------------- code search points

void test_bracket()
{
    const std::vector<CurvePoint> tried = {{7.6e-4, 731}, {7.2e-4, 701.5}, {7.4e-4, 717.7}};
    const auto inside = bracket_points(tried, 720);
    check(inside.size() == 2 && inside[0].y == 717.7 && inside[1].y == 731, "bracket: the points either side");
    const auto above = bracket_points(tried, 760);
    check(above.size() == 2 && above[0].y == 717.7 && above[1].y == 731, "bracket: the two highest");
    const auto below = bracket_points(tried, 650);
    check(below.size() == 2 && below[0].y == 701.5 && below[1].y == 717.7, "bracket: the two lowest");
    const auto one = bracket_points({{7.2e-4, 701.5}}, 720);
    check(one.size() == 1 && one[0].x == 7.2e-4, "bracket: one point kept");
    expect_error([] { bracket_points({}, 720); }, "no measured points", "bracket: nothing tried");
    const auto file = cli({"bracket", cases + "/absent.txt", "--target-mhz", "720"});
    check(file.status != 0 && file.out.empty(), "cli bracket: missing file fails", file.err);
}

// ---------------------------------------------------------------- supply ripple

void test_ripple()
{
    const double ns = 1e-9, ps = 1e-12;
    // 1.40 ns at the trough, a step at 8 ns, 1.39 and 1.385 ns, then 1.38 ns
    std::vector<double> edges = {1 * ns};
    for (int k = 0; k < 5; ++k)
        edges.push_back(edges.back() + 1.40 * ns);
    for (double p : {1.39 * ns, 1.385 * ns})
        edges.push_back(edges.back() + p);
    for (int k = 0; k < 8; ++k)
        edges.push_back(edges.back() + 1.38 * ns);
    const Window trough{0.5 * ns, 8 * ns}, crest{13 * ns, 24 * ns};
    const auto figures = ripple_figures(edges, trough, crest, 8 * ns, 0.5 * ps);
    near(figures.trough_period_s, 1.40 * ns, 1e-18, "ripple: trough period");
    near(figures.crest_period_s, 1.38 * ns, 1e-18, "ripple: crest period");
    near(figures.deviation_pp_s, 20 * ps, 1e-18, "ripple: deviation");
    near(figures.settle_s, edges[7] - 8 * ns, 1e-18, "ripple: settled after the 1.385 ns period");

    // a crest slower than the trough gives the same deviation
    std::vector<double> slower = {1 * ns};
    for (int k = 0; k < 5; ++k)
        slower.push_back(slower.back() + 1.38 * ns);
    for (int k = 0; k < 10; ++k)
        slower.push_back(slower.back() + 1.40 * ns);
    const auto reversed = ripple_figures(slower, {0.5 * ns, 7.9 * ns}, {13 * ns, 24 * ns}, 7.9 * ns, 0.5 * ps);
    near(reversed.deviation_pp_s, 20 * ps, 1e-18, "ripple: slower crest");
    near(reversed.settle_s, 0, 1e-18, "ripple: a clean step settles at once");

    expect_error([&] { ripple_figures(edges, trough, {9 * ns, 24 * ns}, 8 * ns, 0.5 * ps); }, "still moves",
                 "ripple: crest window before the DCO settles");
    expect_error([&] { ripple_figures(edges, trough, crest, 5 * ns, 0.5 * ps); }, "after the trough window",
                 "ripple: step inside the trough window");
    expect_error([&] { ripple_figures(edges, {0.5 * ns, 2.5 * ns}, crest, 8 * ns, 0.5 * ps); }, "trough window",
                 "ripple: too few trough edges");

    std::vector<double> p0 = edges;
    const std::string wave = temporary_file(clock_table({"p0"}, {p0}, 25 * ns));
    std::vector<std::string> args = {"ripple", wave, "--sig", "p0", "--level", "0.9", "--trough", "0.5e-9,8e-9",
                                     "--crest", "13e-9,23e-9", "--step", "8e-9", "--tol", "0.5e-12",
                                     "--swing", "0.036"};
    const auto result = cli(args);
    check(result.status == 0 && result.out.find("period_dev_pp_ps = 20") != std::string::npos,
          "cli ripple: deviation in ps", result.out + result.err);
    const auto at = result.out.find("sensitivity_ps_per_mv = ");
    check(at != std::string::npos, "cli ripple: sensitivity printed", result.out);
    if (at != std::string::npos)
        near(std::atof(result.out.c_str() + at + 24), -20.0 / 36, 1e-3, "cli ripple: sensitivity, negative");
    args[7] = "8e-9,0.5e-9";
    const auto backwards = cli(args);
    check(backwards.status != 0 && backwards.err.find("--trough") != std::string::npos,
          "cli ripple: backward window fails", backwards.err);
    args[7] = "0.5e-9";
    const auto single = cli(args);
    check(single.status != 0 && single.out.empty(), "cli ripple: one time for a window fails", single.err);
    args[1] = cases + "/ripple_garbled.txt";
    args[7] = "0.5e-9,8e-9";
    const auto garbled = cli(args);
    check(garbled.status != 0 && garbled.err.find("ripple_garbled.txt:6") != std::string::npos,
          "cli ripple: garbled wave named", garbled.err);
    std::remove(wave.c_str());
}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: helvo_meas_test CASES_DIR HELVO_MEAS\n";
        return 2;
    }
    cases = argv[1];
    binary = argv[2];

    const std::vector<std::pair<const char*, std::function<void()>>> groups = {
        {"edges", test_edges},         {"frequency", test_frequency},
        {"periods", test_periods},     {"duty", test_duty},
        {"time error", test_time_error}, {"edge pairs", test_edge_errors},
        {"power", test_power},         {"spacing", test_spacing},
        {"swing", test_swing},         {"interpolate", test_interpolate},
        {"phase file", test_phase_file},
        {"reference file", test_reference_file}, {"failures", test_failures},
        {"DAC table", test_dac_table},   {"sparse DAC", test_sparse_dac},
        {"curve", test_curve},
        {"DCO figures", test_dco_figures}, {"points and tune", test_points_and_tune},
        {"settling", test_settling},     {"DCO extras", test_dco_extras},
        {"ratio words", test_ratio_words},   {"divider plan", test_divider_plan},
        {"divider checks", test_divider_checks}, {"divider cli", test_divider_cli},
        {"first edge", test_first_edge}, {"stops", test_stops},
        {"duty coverage", test_duty_coverage}, {"cycle holds", test_cycle_holds},
        {"cycle drive", test_cycle_drive},   {"cycle judge", test_cycle_judge},
        {"skew", test_skew},           {"lag", test_lag},
        {"sample", test_sample},       {"code", test_code},
        {"count", test_count},         {"settled", test_settled},
        {"correction", test_correction},
        {"cycle mean", test_cycle_mean},   {"kicks", test_find_kicks},
        {"impulse sensitivity", test_isf}, {"device noise", test_device_noise},
        {"ring phase noise", test_ring_phase_noise}, {"tune noise", test_tune_noise},
        {"phase noise sum", test_phase_noise_sum}, {"DCO gain", test_dco_gain},
        {"edge counts", test_edge_counts}, {"slew", test_slew},
        {"unit settling", test_unit_settle}, {"proportional weight", test_prop_weight},
        {"detector zone", test_detector},
        {"step agreement", test_step_agreement}, {"neighbours", test_neighbours},
        {"locked frequency", test_locked_frequency}, {"DCO errors", test_dco_errors},
        {"switching", test_switching},   {"jitter", test_jitter},
        {"jitter plan", test_jitter_plan}, {"judge jitter", test_judge_jitter},
        {"mismatch figures", test_mismatch_figures}, {"mismatch cli", test_mismatch_cli},
        {"mux delays", test_mux_delays},
        {"bracket", test_bracket},       {"ripple", test_ripple}};

    for (const auto& group : groups) {
        try {
            group.second();
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << group.first << ": unexpected error: " << error.what() << "\n";
        }
    }

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
