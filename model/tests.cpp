// ============================================================================
// tests.cpp : known-answer tests for the loop model
// ============================================================================
#include "loop_model.hpp"
#include "noise.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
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

void expect_error(const std::function<void()>& body, const std::string& fragment,
                  const std::string& name)
{
    try {
        body();
        check(false, name, "no error raised");
    } catch (const ModelError& error) {
        const std::string message = error.what();
        check(message.find(fragment) != std::string::npos, name,
              "message '" + message + "' lacks '" + fragment + "'");
    }
}

const char* typical =
    "ref_mhz 40\n"
    "n_div 18\n"
    "dco_mhz 720\n"
    "fine_gain_ppm 300\n"
    "coarse_step_units 16\n"
    "prop_weight_units 0.5\n"
    "dac_delay_ns 5\n"
    "dead_zone_ps 0.5\n"
    "offset_ps -1\n"
    "phase_error_ps 500\n";

std::string replaced(const std::string& key, const std::string& line)
{
    std::istringstream lines(typical);
    std::string out, one;
    while (std::getline(lines, one))
        out += (one.rfind(key + " ", 0) == 0 ? line : one) + "\n";
    return out;
}

// ---------------------------------------------------------------- parameter file

void test_params()
{
    const LoopParams params = read_params(cases + "/tt.params");
    near(params.ref_mhz, 40, 0, "params ref_mhz");
    check(params.n_div == 18, "params n_div");
    near(params.fine_gain_ppm, 300, 0, "params fine_gain_ppm");
    near(params.prop_weight_units, 0.5, 0, "params prop_weight_units");
    near(params.offset_ps, -1, 0, "params offset_ps sign");

    expect_error([] { read_params(cases + "/none.params"); }, "cannot open", "params missing file");
    expect_error([] { parse_params(replaced("fine_gain_ppm", "fine_gain_ppm 3x0"), "t"); },
                 "t:4: '3x0' is not a number", "params garbled number");
    expect_error([] { parse_params(replaced("dac_delay_ns", ""), "t"); },
                 "'dac_delay_ns' is missing", "params missing key");
    expect_error([] { parse_params(replaced("dac_delay_ns", "dac_delay 5"), "t"); },
                 "unknown parameter 'dac_delay'", "params unknown key");
    expect_error([] { parse_params(std::string(typical) + "n_div 12\n", "t"); },
                 "given twice", "params repeated key");
    expect_error([] { parse_params(replaced("n_div", "n_div 19"), "t"); },
                 "12 to 18", "params n_div range");
    expect_error([] { parse_params(replaced("dco_mhz", "dco_mhz 720 MHz"), "t"); },
                 "more than one value", "params trailing word");
    expect_error([] { parse_params(replaced("dco_mhz", "dco_mhz"), "t"); },
                 "has no value", "params no value");
    expect_error([] { parse_params(replaced("dac_delay_ns", "dac_delay_ns 13"), "t"); },
                 "half a reference period", "params delay range");
}

// ---------------------------------------------------------------- oscillator and divider

void test_dco()
{
    const LoopParams params = parse_params(typical, "t");
    const Code preset{4, 32, 16, 0};

    near(code_units(params, Code{4, 32, 16, 1}), 32 * 16 + 16 + 0.5, 1e-12, "code units");

    Dco dco(params, preset);
    near(dco.frequency(Code{4, 32, 26, 0}), 720e6 * (1 + 10 * 300e-6), 1e-3, "frequency 10 units up");
    near(dco.frequency(Code{4, 31, 16, 1}), 720e6 * (1 - 15.5 * 300e-6), 1e-3,
         "frequency coarse down, prop on");
    expect_error([&] { dco.frequency(Code{5, 32, 16, 0}); }, "band moved", "band change refused");

    // A DCO one unit slow makes each divided edge 7.5 ps later than the last.
    LoopParams slow = params;
    slow.dco_mhz = 720 * (1 - 300e-6);
    Dco late(slow, preset);
    late.release(0, 25.5e-9);
    late.advance(100.1e-9);
    near(late.edge_time(1), 25.5e-9, 1e-18, "first divided edge");
    near(late.edge_time(2) - late.edge_time(1) - 25e-9, 25e-9 * 300e-6 / (1 - 300e-6), 1e-17,
         "divided period of a slow DCO");
    check(late.edge_time(4) < 0, "edge not yet come");

    // A code 10 units up from 10 ns on: 18 cycles take 10 ns at the old
    // frequency and the rest at the new one.
    Dco step(params, preset);
    step.release(0, 25e-9);
    step.schedule(10e-9, Code{4, 32, 26, 0});
    step.advance(30e-9);
    const double f1 = 720e6, f2 = 720e6 * (1 + 10 * 300e-6);
    near(step.edge_time(1), 10e-9 + (18 - f1 * 10e-9) / f2, 1e-17, "edge after a code change");
    check(step.edge_time(1) < 25e-9, "faster code gives an earlier edge");
}

// ---------------------------------------------------------------- detector

void test_detector()
{
    const LoopParams params = parse_params(typical, "t");
    Detector detector(params);
    check(detector.decide(-0.5e-12), "late above the offset");
    check(!detector.decide(-1.5e-12), "early below the offset");
    check(!detector.decide(-0.9e-12), "dead zone keeps early");
    check(detector.decide(-0.7e-12), "late beyond the dead zone");
    check(detector.decide(-1.1e-12), "dead zone keeps late");
    check(detector.decide(200e-12) && !detector.decide(-200e-12), "large errors");
}

// ---------------------------------------------------------------- figures

void test_figures()
{
    check(settle_index({50, 40, 10, -20, 5}, 30) == 2, "settle index");
    check(settle_index({5, -20, 10, 40, 50}, 30) == -1, "settle index, last sample out");
    check(settle_index({5, -31, 10, 29, -29}, 30) == 2, "settle index, negative excursion");
    check(settle_index({1, 2}, 30) == 0, "settle index, settled throughout");
    expect_error([] { settle_index({}, 30); }, "no samples", "settle index, empty");

    near(peak_to_peak({3, -2, 7}, 0), 9, 0, "peak to peak");
    near(peak_to_peak({7, -2, 3}, 0), 9, 0, "peak to peak, other order");
    near(peak_to_peak({100, 7, -2, 3}, 1), 9, 0, "peak to peak from an index");
    expect_error([] { peak_to_peak({1, 2}, 2); }, "no samples", "peak to peak, empty window");

    const std::vector<int> decisions{1, 1, 0, 1, 1, 1, 0, 0};
    const auto whole = run_length_histogram(decisions, 0);
    check(whole.size() == 3 && whole.at(1) == 1 && whole.at(2) == 1 && whole.at(3) == 1,
          "run lengths");
    const auto cut = run_length_histogram(decisions, 4);
    check(cut.empty(), "run lengths, cut and unfinished runs left out");
    const auto later = run_length_histogram({0, 1, 1, 1, 0, 0, 1}, 1);
    check(later.size() == 2 && later.at(3) == 1 && later.at(2) == 1, "run lengths from an index");
}

// ---------------------------------------------------------------- closed loop

void test_loop()
{
    const LoopParams params = read_params(cases + "/tt.params");

    // Limit cycle with the code loaded 0.3 of a cycle before the next
    // comparison: runs of 2 and (2 - 2a) beta, beta = 3.75 ps.
    CaseSettings settings;
    const CaseResult base = run_case(params, settings);
    check(base.lock_cycle > 0 && !base.lost_seen, "loop locks at the preset");
    near(base.limit_cycle_pp_ps, (2 - 2 * 0.3) * 3.75, 0.2, "limit cycle without latency");
    check(base.run_lengths.size() == 1 && base.run_lengths.count(2), "runs of 2 without latency");
    near(base.error_ps.front(), params.phase_error_ps, 1e-6, "first comparison at the preset error");

    // One cycle of added latency: (4 - 2a) beta.
    settings.latency_cycles = 1;
    const CaseResult late = run_case(params, settings);
    near(late.limit_cycle_pp_ps, (4 - 2 * 0.3) * 3.75, 0.2, "limit cycle with a cycle of latency");
    check(!late.run_lengths.empty() && late.run_lengths.begin()->first >= 4,
          "longer runs with latency");

    // A DCO 8 units slow is pulled in, with the code 8 units up.
    settings.latency_cycles = 0;
    settings.offset_units = 8;
    const CaseResult slow = run_case(params, settings);
    check(slow.settle_cycle > 0 && slow.lock_cycle > slow.settle_cycle, "slow DCO settles, then locks");
    const Code& last = slow.codes.back();
    near(code_units(params, last) - code_units(params, Code{4, 32, 16, 0}), 8, 1.6,
         "code moved up by the offset");
    near(slow.final_error_ppm, 0, 5, "slow DCO ends on frequency");

    settings.offset_units = -8;
    const CaseResult fast = run_case(params, settings);
    near(code_units(params, fast.codes.back()) - code_units(params, Code{4, 32, 16, 0}), -8, 1.6,
         "code moved down by the offset");

    // Loss of lock after a jump of 8 units, none without it
    settings.offset_units = 0;
    settings.jump_cycle = 300;
    settings.jump_units = 8;
    const CaseResult jump = run_case(params, settings);
    check(!base.lost_seen && jump.lost_seen, "a large frequency jump sets lost");
    check(!jump.lost[299] && jump.lost.back(), "lost only after the jump, and sticky");
    check(jump.lock[299] && !jump.lock.back(), "lock cleared by the loss");
}

// ---------------------------------------------------------------- ring noise and jitter

const char* typical_noise =
    "ring_white_1mhz_dbc -100\n"
    "ring_corner_hz 1e6\n"
    "seed 7\n";

void test_noise_params()
{
    const NoiseParams params = read_noise_params(cases + "/tt.noise");
    check(params.white_1mhz_dbc < -90 && params.white_1mhz_dbc > -120, "noise file level");
    check(params.seed == 1, "noise file seed");

    const NoiseParams typical_params = parse_noise_params(typical_noise, "t");
    near(typical_params.white_1mhz_dbc, -100, 0, "noise level sign");
    near(typical_params.corner_hz, 1e6, 0, "noise corner");
    expect_error([] { read_noise_params(cases + "/none.noise"); }, "cannot open", "noise missing file");
    expect_error([] { parse_noise_params("ring_white_1mhz_dbc -100\nseed 7\n", "t"); },
                 "'ring_corner_hz' is missing", "noise missing key");
    expect_error([] { parse_noise_params("ring_white_1mhz_dbc -1e2x\nring_corner_hz 1e6\nseed 7\n", "t"); },
                 "t:1: '-1e2x' is not a number", "noise garbled number");
    expect_error([] { parse_noise_params(std::string(typical_noise) + "corner 2\n", "t"); },
                 "unknown parameter 'corner'", "noise unknown key");
    expect_error([] { parse_noise_params("ring_white_1mhz_dbc 100\nring_corner_hz 1e6\nseed 7\n", "t"); },
                 "below -40", "noise level without its sign");
    expect_error([] { parse_noise_params("ring_white_1mhz_dbc -100\nring_corner_hz 1e6\nseed 1.5\n", "t"); },
                 "whole number", "noise seed not whole");
}

void test_ring_noise()
{
    // -100 dBc/Hz at 1 MHz diffuses the phase by 1e-10 * 1e12 cycles^2 a
    // second, 2.5e-6 over 25 ns.
    NoiseParams white = parse_noise_params(typical_noise, "t");
    white.corner_hz = 0;
    RingNoise ring(white);
    const int draws = 40000;
    double sum = 0, square = 0;
    for (int i = 0; i < draws; ++i) {
        const double x = ring.advance(25e-9);
        sum += x;
        square += x * x;
    }
    near(square / draws, 2.5e-6, 0.05 * 2.5e-6, "white phase variance over 25 ns");
    near(sum / draws, 0, 4 * std::sqrt(2.5e-6 / draws), "white phase without drift");
    near(ring.white_level(1e5), 1e-8, 1e-14, "white level falls as 1/f^2");
    near(ring.flicker_level(1e5), 0, 0, "no flicker without a corner");

    // The flicker part meets the white part at the corner and grows as 1/f^3
    // below it.
    const RingNoise flicker(parse_noise_params(typical_noise, "t"));
    for (double f : {1e4, 1e5, 1e6, 1e7}) {
        const double want = 1e-10 * (1e6 / f) * (1e6 / f) * (1e6 / f);
        near(flicker.flicker_level(f) / want, 1, 0.03, "flicker level at " + std::to_string(f) + " Hz");
    }

    RingNoise same(parse_noise_params(typical_noise, "t"));
    RingNoise again(parse_noise_params(typical_noise, "t"));
    check(same.advance(1e-8) == again.advance(1e-8), "fixed seed repeats");
    NoiseParams other = parse_noise_params(typical_noise, "t");
    other.seed = 8;
    RingNoise changed(other);
    check(same.advance(1e-8) != changed.advance(1e-8), "another seed differs");
    expect_error([&] { same.advance(-1e-9); }, "back in time", "ring noise backwards");
}

void test_band_rms()
{
    const double fs = 80e6;
    const std::size_t n = 1 << 17;
    const double pi = 3.14159265358979323846;
    std::vector<double> inside(n), below(n), white(n);
    std::mt19937_64 random(3);
    std::normal_distribution<double> normal(0.0, 2.0);
    for (std::size_t i = 0; i < n; ++i) {
        inside[i] = 3 * std::sin(2 * pi * 1e6 * i / fs + 0.3);
        below[i] = 3 * std::sin(2 * pi * 2e3 * i / fs + 0.3);
        white[i] = normal(random);
    }
    near(band_rms(inside, fs, 10e3, 20e6, 1 << 15), 3 / std::sqrt(2.0), 0.01 * 3, "tone in the band");
    check(band_rms(below, fs, 10e3, 20e6, 1 << 15) < 0.02 * 3, "tone below the band left out");
    near(band_rms(white, fs, 10e3, 20e6, 1 << 15), 2 * std::sqrt((20e6 - 10e3) / 40e6), 0.03 * 1.414,
         "white noise, half the band");

    // A free-running ring's time error, -100 dBc/Hz at 1 MHz and 1/f^2:
    // 2 L1 (1 MHz)^2 / (2 pi f0)^2 * (1 / 10 kHz - 1 / 20 MHz) integrated.
    NoiseParams params = parse_noise_params(typical_noise, "t");
    params.corner_hz = 0;
    RingNoise ring(params);
    std::vector<double> error(4 * n);
    double phase = 0;
    for (std::size_t i = 0; i < error.size(); ++i) {
        phase += ring.advance(1 / fs);
        error[i] = -phase / 720e6;
    }
    const double want = std::sqrt(2 * 1e-10 * 1e12 / std::pow(2 * pi * 720e6, 2) * (1 / 10e3 - 1 / 20e6));
    near(band_rms(error, fs, 10e3, 20e6, 1 << 15), want, 0.06 * want, "free-running ring jitter");

    expect_error([&] { band_rms(white, fs, 10e3, 20e6, 1000); }, "power of two", "segment size");
    expect_error([&] { band_rms(std::vector<double>(100), fs, 10e3, 20e6, 1 << 15); },
                 "fewer than one segment", "short record");
    expect_error([&] { band_rms(white, fs, 10e3, 50e6, 1 << 15); }, "half the sample rate",
                 "band above Nyquist");
}

void test_loop_noise()
{
    const LoopParams params = parse_params(typical, "t");
    const NoiseParams noise = parse_noise_params(typical_noise, "t");
    CaseSettings settings;
    settings.cycles = 3000;
    const CaseResult quiet = run_case(params, settings);
    settings.noise = &noise;
    const CaseResult noisy = run_case(params, settings);
    check(quiet.time_error_s.size() == 2 * 3000u, "two time errors a cycle");
    check(noisy.time_error_s.size() == 2 * 3000u, "two time errors a cycle with noise");

    // Each comparison's time error is the DCO's at that rising edge.
    near(quiet.time_error_s[2 * 599] * 1e12 - quiet.error_ps[599],
         quiet.time_error_s[0] * 1e12 - quiet.error_ps[0], 1e-3, "time error follows the edges");

    auto spread = [](const std::vector<double>& x) {
        double low = 1e300, high = -1e300;
        for (std::size_t i = x.size() / 2; i < x.size(); ++i) {
            low = std::min(low, x[i]);
            high = std::max(high, x[i]);
        }
        return high - low;
    };
    check(spread(noisy.time_error_s) > spread(quiet.time_error_s), "ring noise widens the time error");
    check(noisy.lock_cycle > 0, "the noisy loop locks");
}

// ---------------------------------------------------------------- command line

int run(const std::string& command)
{
    const int status = std::system((command + " >/dev/null 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void test_cli()
{
    check(run(binary + " " + cases + "/tt.params --offset 4 --cycles 300") == 0, "cli one case");
    check(run(binary + " " + cases + "/none.params") == 1, "cli missing file fails");
    check(run(binary + " " + cases + "/garbled.params") == 1, "cli garbled file fails");
    check(run(binary + " " + cases + "/tt.params --offset four") == 1, "cli garbled option fails");
    check(run(binary) == 2, "cli without arguments");
    check(run(binary + " " + cases + "/tt.params --noise " + cases + "/tt.noise --cycles 140000") == 0,
          "cli jitter run");
    check(run(binary + " " + cases + "/tt.params --noise " + cases + "/garbled.noise") == 1,
          "cli garbled noise file fails");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: helvo_model_test CASES_DIR HELVO_MODEL\n";
        return 2;
    }
    cases = argv[1];
    binary = argv[2];

    const std::vector<std::pair<const char*, void (*)()>> groups{
        {"params", test_params}, {"dco", test_dco},   {"detector", test_detector},
        {"figures", test_figures}, {"loop", test_loop}, {"noise params", test_noise_params},
        {"ring noise", test_ring_noise}, {"band rms", test_band_rms}, {"loop noise", test_loop_noise},
        {"cli", test_cli},
    };
    for (const auto& [name, body] : groups) {
        try {
            body();
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << name << ": " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
