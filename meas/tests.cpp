// ============================================================================
// tests.cpp : known-answer tests for helvo_meas
// ============================================================================
#include "helvo_meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <sstream>
#include <sys/wait.h>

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

}  // namespace

// ---------------------------------------------------------------- runner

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
        {"power", test_power},         {"skew", test_skew},
        {"lag", test_lag},             {"sample", test_sample},
        {"code", test_code},           {"count", test_count},
        {"settled", test_settled},     {"correction", test_correction},
        {"reference file", test_reference_file}, {"failures", test_failures}};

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
