// ============================================================================
// tests.cpp : known-answer tests for the loop model
// ============================================================================
#include "loop_model.hpp"
#include "system.hpp"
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
    "phase_error_ps 500\n"
    "restart_delay_ps 300\n"
    "first_short_periods 0\n";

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
    near(parse_params(replaced("dac_delay_ns", "dac_delay_ns 33"), "t").dac_delay_ns, 33, 0,
         "params delay over half a period");
    expect_error([] { parse_params(replaced("dac_delay_ns", "dac_delay_ns 51"), "t"); },
                 "two reference periods", "params delay range");
    expect_error([] { parse_params(replaced("first_short_periods", "first_short_periods 0.5"), "t"); },
                 "whole number from 0 to 11", "params short periods whole");
    expect_error([] { parse_params(replaced("first_short_periods", "first_short_periods 12"), "t"); },
                 "whole number from 0 to 11", "params short periods range");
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
    // comparison, once settled: runs of 2 and (2 - 2a) beta, with beta =
    // 7.5 ps for the whole-step proportional path.
    CaseSettings settings;
    const CaseResult base = run_case(params, settings);
    check(base.lock_cycle > 0 && !base.lost_seen, "loop locks at the preset");
    near(base.error_ps.front(), params.phase_error_ps, 1e-6, "first comparison at the preset error");
    CaseSettings settled = settings;
    settled.cycles = 3000;
    settled.figures_from = 1000;
    const CaseResult held = run_case(params, settled);
    near(held.limit_cycle_pp_ps, (2 - 2 * 0.3) * 7.5, 0.2, "limit cycle without latency");
    check(held.run_lengths.size() == 1 && held.run_lengths.count(2), "runs of 2 without latency");

    // One cycle of added latency. The proportional path alone gives runs of
    // 4 and (4 - 2a) beta. An integral whose step over a run is no longer
    // small against it (1/8 step a decision) lengthens them to 6.
    CaseSettings late = settled;
    late.latency_cycles = 1;
    late.writes = {{5, 0x1f}};
    const CaseResult proportional = run_case(params, late);
    near(proportional.limit_cycle_pp_ps, (4 - 2 * 0.3) * 7.5, 0.2, "limit cycle with a cycle of latency");
    check(proportional.run_lengths.size() == 1 && proportional.run_lengths.count(4),
          "runs of 4 with latency, proportional alone");
    late.writes = {{5, 0x13}};
    const CaseResult integral = run_case(params, late);
    check(integral.run_lengths.size() == 1 && integral.run_lengths.count(6),
          "runs of 6 with latency and an integral of 1/8");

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

    // Loss of lock after a jump of 40 units, none without it
    settings.offset_units = 0;
    settings.jump_cycle = 300;
    settings.jump_units = 40;
    const CaseResult jump = run_case(params, settings);
    check(!base.lost_seen && jump.lost_seen, "a large frequency jump sets lost");
    check(!jump.lost[299] && jump.lost.back(), "lost only after the jump, and sticky");
    std::size_t loss = 300;
    while (loss < jump.lost.size() && !jump.lost[loss])
        ++loss;
    check(jump.lock[299] && loss < jump.lock.size() && !jump.lock[loss], "lock cleared by the loss");
}


// ---------------------------------------------------------------- DCO table

// A table of every code with f0 = 100 + band + coarse / 100 and f32 = f0 + 1
std::string small_table(const std::string& replace_row = "", const std::string& with = "")
{
    std::ostringstream text;
    text << "# made here\nband coarse fine f_mhz\n";
    for (int band = 0; band < 8; ++band)
        for (int coarse = 0; coarse < 64; ++coarse)
            for (int fine : {0, 32}) {
                std::ostringstream row;
                row << band << ' ' << coarse << ' ' << fine << ' '
                    << 100 + band + coarse / 100.0 + (fine ? 1 : 0);
                text << (row.str().rfind(replace_row, 0) == 0 && !replace_row.empty() ? with : row.str())
                     << "\n";
            }
    return text.str();
}

void test_table()
{
    const DcoTable table = read_dco_table(cases + "/tt.table");
    near(table.f0[0][0], 203.211185, 1e-9, "table first row");
    near(table.f32[7][63], 952.60092, 1e-9, "table last row");
    near(table.mhz(6, 3, 16), (718.588 + 722.718) / 2, 2e-3, "table fine 16 halfway");

    const DcoTable made = parse_dco_table(small_table(), "t");
    near(made.mhz(2, 50, 8), 102.5 + 0.25, 1e-12, "fine interpolation");
    near(made.fine_step(2, 50), 1.0 / 32 / 102.5, 1e-15, "fine step");
    near(made.coarse_step(2, 50), 102.51 / 102.5 - 1, 1e-15, "coarse step up");
    near(made.coarse_step(2, 63), 102.63 / 102.62 - 1, 1e-15, "coarse step at the top");

    expect_error([] { read_dco_table(cases + "/none.table"); }, "cannot open", "table missing file");
    expect_error([] { read_dco_table(cases + "/garbled.table"); }, "'207.4MHz' is not a number",
                 "table garbled number");
    expect_error([] { parse_dco_table("0 0 0 100\n", "t"); }, "must start with the header",
                 "table without header");
    expect_error([] { parse_dco_table("band coarse fine f_mhz\n", "t"); }, "band 0 coarse 0 lacks",
                 "table without rows");
    expect_error([] { parse_dco_table(small_table("3 7 32 ", ""), "t"); }, "band 3 coarse 7 lacks",
                 "table missing row");
    expect_error([] { parse_dco_table(small_table("3 7 32 ", "3 7 0 103.07"), "t"); }, "given twice",
                 "table repeated row");
    expect_error([] { parse_dco_table(small_table("3 7 32 ", "3 7 16 104"), "t"); }, "0 or 32",
                 "table fine 16");
    expect_error([] { parse_dco_table(small_table("3 7 32 ", "8 7 32 104"), "t"); }, "band 8",
                 "table band 8");
    expect_error([] { parse_dco_table(small_table("3 7 32 ", "3 7 32 103"), "t"); },
                 "band 3 coarse 7 is not faster", "table fine 32 slower");
    expect_error([] { parse_dco_table(small_table("3 7 32 ", "3 7 32 104 x"), "t"); },
                 "a row needs", "table extra field");

    Scenario s;
    near(scenario_mhz(made, s, 2, 50, 8, 27), 102.75, 1e-12, "scenario at 27 C");
    s.scale = 2;
    s.temp_ppm_per_c = 100;
    near(scenario_mhz(made, s, 2, 50, 8, 127), 2 * 102.75 * 1.01, 1e-9, "scenario warmer is faster");
    near(scenario_mhz(made, s, 2, 50, 8, -73), 2 * 102.75 * 0.99, 1e-9, "scenario colder is slower");
    Scenario bowed;
    bowed.temp_ppm_per_c2 = -1;
    near(scenario_mhz(made, bowed, 2, 50, 8, 127), 102.75 * 0.99, 1e-9, "scenario curvature warmer");
    near(scenario_mhz(made, bowed, 2, 50, 8, -73), 102.75 * 0.99, 1e-9, "scenario curvature colder");
    Scenario err;
    err.step_error = 4;
    err.step_error_centre = 40;
    near(scenario_mhz(made, err, 2, 42, 0, 27), 102.42 * (1 + made.fine_step(2, 42) * 8), 1e-9,
         "step error two codes up");
    near(scenario_mhz(made, err, 2, 20, 0, 27), 102.20 * (1 - made.fine_step(2, 20) * 32), 1e-9,
         "step error held eight codes down");
}

// ---------------------------------------------------------------- cold start

void test_cold_start()
{
    const LoopParams params = read_params(cases + "/tt.params");
    const DcoTable table = read_dco_table(cases + "/tt.table");

    Scenario s;
    s.cycles = 1500;
    s.start_phase = 0.3;
    const SystemResult cold = run_system(params, table, s);
    check(cold.frames.size() >= 10, "search frames and the fine start");
    // reset synchroniser 2, power-up 40, settle 4
    check(!cold.frames.empty() && cold.frames[0].cycle >= 44 && cold.frames[0].cycle <= 47,
          "first release after the power-up",
          cold.frames.empty() ? "" : "at cycle " + std::to_string(cold.frames[0].cycle));
    check(cold.frames.size() > 1 && cold.frames[1].cycle - cold.frames[0].cycle == 33,
          "a frame is 33 cycles");
    check(cold.frames[0].band == 4 && cold.frames[0].coarse == 0 && cold.frames[0].fine == 16,
          "first trial band 4 coarse 0 fine 16");
    check(cold.lock_cycle > 0 && cold.lock_us > 10 && cold.lock_us < 20, "cold start locks",
          "lock at " + std::to_string(cold.lock_us) + " us");
    near(cold.target_mhz, 720, 1e-9, "target at N = 18");
    bool lost = false, fail = false;
    for (const CycleState& c : cold.cycles) {
        lost = lost || c.lost;
        fail = fail || c.cal_fail;
    }
    check(!lost && !fail, "no lost or cal_fail in a cold start");
    const CycleState& last = cold.cycles.back();
    const double f = scenario_mhz(table, s, last.band, last.coarse, last.fine + 0.5 * last.prop, 27);
    near(f, 720, 720 * 2e-3, "locked code near 720 MHz");
    check(last.out_run, "out_run after lock");

    // The first frame decides the band's top bit: 20 coarse steps fast
    // clears it, 20 slow keeps it.
    for (int sign : {1, -1}) {
        Scenario one;
        one.cycles = 200;
        one.scale = 720 * std::pow(1 + table.coarse_step(4, 0), 20 * sign) / table.mhz(4, 0, 16);
        const SystemResult r = run_system(params, table, one);
        check(r.frames.size() >= 2 && r.frames[1].band == (sign > 0 ? 2 : 6) && r.frames[1].coarse == 0,
              sign > 0 ? "fast trial clears the bit" : "slow trial keeps the bit");
    }

    // A range that cannot reach the target ends at the end of the word.
    for (double scale : {0.5, 4.0}) {
        Scenario out;
        out.cycles = 700;
        out.scale = scale;
        const SystemResult r = run_system(params, table, out);
        const CycleState& end = r.cycles.back();
        check(end.cal_fail && !end.lock && !end.out_run && r.fine_start_cycle < 0,
              "cal_fail at scale " + std::to_string(scale));
        check(scale < 1 ? end.band == 7 && end.coarse == 63 : end.band == 0 && end.coarse == 0,
              "end word at scale " + std::to_string(scale));
    }

    // N written in the power-up gives 480 MHz.
    Scenario low;
    low.cycles = 1200;
    low.accesses.push_back({5, 4, 0, true});
    const SystemResult slow = run_system(params, table, low);
    near(slow.target_mhz, 480, 1e-9, "target at N = 12");
    const CycleState& end = slow.cycles.back();
    near(scenario_mhz(table, low, end.band, end.coarse, end.fine + 0.5 * end.prop, 27), 480, 480 * 2e-3,
         "locked code near 480 MHz");

    // The reference 500 ps later makes the divided clock 500 ps early.
    Scenario step = s;
    step.cycles = cold.lock_cycle + 60;
    step.ref_step_cycle = cold.lock_cycle + 50;
    step.ref_step_ps = 500;
    const SystemResult stepped = run_system(params, table, step);
    const int k = step.ref_step_cycle;
    near(stepped.cycles[k].error_ps - stepped.cycles[k - 1].error_ps, -500, 30, "reference step sign");

    // A warming DCO is held by carries down.
    Scenario warm = s;
    warm.cycles = 20000;
    warm.temp_ppm_per_c = 200;
    warm.temperature = {{0, 27}, {2000, 27}, {20000, 60}};
    const SystemResult warmed = run_system(params, table, warm);
    check(warmed.cycles.back().coarse < cold.cycles.back().coarse, "warming moves coarse down");
}

// ---------------------------------------------------------------- search frames

void test_search_frames()
{
    const LoopParams params = read_params(cases + "/tt.params");
    const DcoTable table = read_dco_table(cases + "/tt.table");
    const double step = table.coarse_step(4, 0);

    // Far fast: four agreeing early samples end the frame, 4 settle, 1 skip.
    // The first sample still reads the restart's 0.89 ns late, so 10 cycles.
    Scenario fast;
    fast.cycles = 120;
    fast.scale = 720 * std::pow(1 + step, 20) / table.mhz(4, 0, 16);
    const SystemResult f = run_system(params, table, fast);
    check(f.frames.size() >= 2 && f.frames[0].decided && !f.frames[0].slow, "far fast trial decided fast");
    check(f.frames.size() >= 2 && f.frames[1].cycle - f.frames[0].cycle == 10, "far fast frame is 10 cycles",
          f.frames.size() < 2 ? "" : std::to_string(f.frames[1].cycle - f.frames[0].cycle) + " cycles");

    // A first division one DCO period short moves the first compared edge,
    // and every one after it, one period earlier.
    LoopParams short_params = params;
    short_params.first_short_periods = 1;
    const SystemResult g = run_system(short_params, table, fast);
    int first = -1;
    for (size_t k = 0; k < f.cycles.size() && first < 0; ++k)
        first = f.cycles[k].compared ? static_cast<int>(k) : -1;
    const double period_ps = first < 0 ? 0 : 1e6 / f.cycles[first].dco_mhz;
    check(first >= 0 && g.cycles.size() > static_cast<size_t>(first) + 1 && g.cycles[first].compared,
          "short first division compared in the same cycle");
    if (first >= 0 && g.cycles.size() > static_cast<size_t>(first) + 1) {
        near(f.cycles[first].error_ps - g.cycles[first].error_ps, period_ps, 1e-6,
             "short first division is one DCO period early");
        near(f.cycles[first + 1].error_ps - g.cycles[first + 1].error_ps, period_ps, 1e-6,
             "the edges after it keep the shift");
    }

    // Far slow: late through 28 samples, kept for now, proven by a later
    // frame that is late all through at a faster code.
    Scenario slow = fast;
    slow.cycles = 400;
    slow.scale = 720 * std::pow(1 + step, -20) / table.mhz(4, 0, 16);
    const SystemResult s = run_system(params, table, slow);
    check(s.frames.size() >= 2 && s.frames[1].cycle - s.frames[0].cycle == 33, "far slow frame is 33 cycles");
    check(!s.frames.empty() && s.frames[0].decided && s.frames[0].slow, "far slow trial proven slow");

    // The second trial 0.6 steps fast reads fast from every start phase,
    // which 28 samples after the late restart cannot do.
    const double step6 = table.coarse_step(6, 0);
    int right = 0;
    for (int j = 0; j < 8; ++j) {
        Scenario near_fast;
        near_fast.cycles = 700;
        near_fast.start_phase = j / 8.0;
        near_fast.scale = 720 * std::pow(1 + step6, 0.6) / table.mhz(6, 0, 16);
        const SystemResult r = run_system(params, table, near_fast);
        for (const Frame& frame : r.frames)
            if (frame.decided && frame.band == 6 && frame.coarse == 0) {
                right += !frame.slow;
                break;
            }
    }
    check(right == 8, "trial 0.6 steps fast decided fast", std::to_string(right) + " of 8");

    // The first crossing of the fine loop sets the integral to its midpoint
    // between the start, 16 units, and the crossing, less 16 units for each
    // carry up in between.
    Scenario cold;
    cold.cycles = 900;
    cold.start_phase = 0.3;
    const SystemResult c = run_system(params, table, cold);
    const int start = c.fine_start_cycle;
    int crossing = -1;
    for (int k = start + 2; k > 1 && k < static_cast<int>(c.cycles.size()); ++k)
        if (c.cycles[k].decision != c.cycles[k - 1].decision) {
            crossing = k;
            break;
        }
    check(start > 0 && crossing > start, "fine loop start and first crossing");
    if (crossing > start) {
        const CycleState& at = c.cycles[crossing];
        const CycleState& before = c.cycles[crossing - 1];
        const int step_units = 256 >> 1;
        const int origin = 16 * 256 - 16 * 256 * (at.coarse - c.cycles[start].coarse);
        const int reached = before.integral + (at.decision ? step_units : -step_units)
                            - 16 * 256 * (at.coarse - before.coarse);
        check(at.integral == (origin + reached) / 2, "integral midpoint at the first crossing",
              "integral " + std::to_string(at.integral) + ", want " + std::to_string((origin + reached) / 2));
        check(std::abs(at.integral - before.integral) > 256, "the midpoint moves the integral");
    }
}

// ---------------------------------------------------------------- half-step dither

// The delta-sigma dithers the fraction below half a step through prop,
// and the proportional path moves fine by one whole step either way.
void test_dither()
{
    const LoopParams params = read_params(cases + "/tt.params");
    CaseSettings settings;
    settings.cycles = 3000;
    settings.figures_from = 1000;

    for (double offset : {0.0, 0.25, 0.5}) {
        settings.offset_units = offset;
        const CaseResult r = run_case(params, settings);
        const std::string name = " at " + std::to_string(offset) + " units";
        int props = 0, outside = 0;
        double position = 0;
        const int from = settings.figures_from, count = settings.cycles - from;
        for (int i = from; i < settings.cycles; ++i) {
            const Code& code = r.codes[i];
            const double dithered = code.fine - (r.decisions[i] ? 1 : -1) + 0.5 * code.prop;
            const double integral = r.integral[i] / 256.0;
            props += code.prop;
            outside += dithered < integral - 0.5 || dithered >= integral + 0.5;
            position += code.fine + 0.5 * code.prop;
        }
        check(outside == 0, "code one step from the dithered integral" + name,
              std::to_string(outside) + " codes elsewhere");
        near(static_cast<double>(props) / count, 2 * offset, 0.02, "prop duty" + name);
        near(position / count, 16 + offset, 0.02, "mean code" + name);
        near(r.mean_integral, 16 + offset, 0.02, "integral" + name);
    }
}

// ---------------------------------------------------------------- lock rule

// Lock rises on the first tracking decision that ends a window of at least
// 64 since the hand-over, the last 64 signs summing within +-8 and the
// integral held within one step of where the window started.
void test_lock_rule()
{
    const LoopParams params = read_params(cases + "/tt.params");
    const DcoTable table = read_dco_table(cases + "/tt.table");
    const NoiseParams noise = read_noise_params(cases + "/tt.noise");

    for (int seed : {1, 2, 3}) {
        NoiseParams own = noise;
        own.seed = seed;
        Scenario s;
        s.cycles = 1800;
        s.start_phase = 0.3;
        s.noise = &own;
        const SystemResult r = run_system(params, table, s);
        const std::string name = " with noise seed " + std::to_string(seed);
        check(r.lock_cycle > 0, "cold start locks" + name);
        if (r.lock_cycle <= 0)
            continue;

        int handover = -1;
        for (int k = r.lock_cycle; k > 0; --k)
            if (r.cycles[k - 1].acquire && !r.cycles[k].acquire) {
                handover = k;
                break;
            }
        check(handover > 0, "hand-over before lock" + name);
        if (handover <= 0)
            continue;

        int expected = -1, count = 0, sum = 0;
        int reference = r.cycles[handover].integral;
        for (int k = handover + 1; k < static_cast<int>(r.cycles.size()) && expected < 0; ++k) {
            const CycleState& c = r.cycles[k];
            if (c.acquire || c.coarse != r.cycles[k - 1].coarse)
                break;
            const int sign = c.decision ? 1 : -1;
            if (std::abs(c.integral - reference) > 256) {
                count = 0;
                sum = 0;
                reference = c.integral;
                continue;
            }
            const int next = sum + sign - (count == 64 ? (r.cycles[k - 64].decision ? 1 : -1) : 0);
            if (count >= 63 && std::abs(next) <= 8)
                expected = k;
            count = std::min(count + 1, 64);
            sum = next;
        }
        check(expected == r.lock_cycle, "lock on the rule's decision" + name,
              "lock at " + std::to_string(r.lock_cycle) + ", rule at " + std::to_string(expected));
    }
}

// ---------------------------------------------------------------- band move

// Cooling moves the code up past coarse 63, and the carry there moves the
// band up to the nominal landing: coarse 4 and the integral 6 steps lower.
void test_band_move()
{
    const LoopParams params = read_params(cases + "/tt.params");
    const DcoTable table = read_dco_table(cases + "/tt.table");
    Scenario s;
    s.start_phase = 0.2;
    s.temp_ppm_per_c = 300;
    s.scale = 720 / table.mhz(6, 1, 16);
    s.temperature = {{0, 27}, {2000, 27}, {40000, -20}};
    s.cycles = 42000;
    const SystemResult r = run_system(params, table, s);

    int move = -1;
    for (int k = std::max(r.lock_cycle, 1); k < static_cast<int>(r.cycles.size()); ++k)
        if (r.cycles[k].band != r.cycles[k - 1].band) {
            move = k;
            break;
        }
    check(r.lock_cycle > 0 && r.lock_cycle < 2000, "locked before the cooling");
    check(move > 0, "a band move while cooling");
    if (move <= 0)
        return;
    const CycleState& before = r.cycles[move - 1];
    const CycleState& at = r.cycles[move];
    check(at.band == before.band + 1 && before.coarse == 63 && at.coarse == 4,
          "move from coarse 63 to coarse 4 of the band above",
          "band " + std::to_string(before.band) + " coarse " + std::to_string(before.coarse) + " to band "
          + std::to_string(at.band) + " coarse " + std::to_string(at.coarse));
    const int step = at.decision ? 8 : -8;
    check(at.integral == before.integral + step - 6 * 256, "landing integral 6 steps down",
          std::to_string(before.integral) + " to " + std::to_string(at.integral));
    check(!at.lock && before.lock && at.out_run && at.acquire, "lock dropped, out_run kept, gear on");

    int relock = -1, gear_end = -1;
    for (int k = move; k < static_cast<int>(r.cycles.size()) && relock < 0; ++k) {
        if (gear_end < 0 && !r.cycles[k].acquire)
            gear_end = k;
        if (r.cycles[k].lock)
            relock = k;
    }
    check(gear_end - move >= 64, "gear held for a full sign window",
          std::to_string(gear_end - move) + " cycles");
    check(relock > gear_end, "lock again after the gear");
    bool lost = false;
    for (const CycleState& c : r.cycles)
        lost = lost || c.lost;
    check(!lost, "no loss of lock across the move");
}

// ---------------------------------------------------------------- figures of a run

void test_excursion()
{
    SystemResult r;
    for (double e : {5.0, -40.0, 12.0, 3.0}) {
        CycleState c;
        c.error_ps = e;
        c.compared = true;
        r.cycles.push_back(c);
    }
    r.cycles[3].compared = false;
    Excursion e = excursion(r, 0, 4);
    near(e.peak_ps, 40, 0, "excursion peak, negative");
    near(e.pp_ps, 52, 0, "excursion peak to peak");
    check(e.samples == 3, "excursion skips cycles without a comparison");
    r.cycles[1].error_ps = 40;
    r.cycles[2].error_ps = -12;
    e = excursion(r, 0, 4);
    near(e.peak_ps, 40, 0, "excursion peak, positive");
    near(e.pp_ps, 52, 0, "excursion peak to peak, other order");
    near(excursion(r, 2, 4).pp_ps, 0, 0, "excursion of one sample");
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

    // Each comparison's time error is the DCO's at that rising edge. The
    // two differ by the error times the DCO's offset from the target, a few
    // fs at one step off.
    near(quiet.time_error_s[2 * 599] * 1e12 - quiet.error_ps[599],
         quiet.time_error_s[0] * 1e12 - quiet.error_ps[0], 0.01, "time error follows the edges");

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

// ---------------------------------------------------------------- start from a state

void test_state()
{
    LoopParams params = parse_params(typical, "t");
    params.phase_error_ps = -100;

    // Integral 16 units on target, every decision early: after the first the
    // code is 14 and a half units (integral 15.97, its half below the
    // dither's carry), after the second 15. Each comparison then follows
    // from 17.6 or 17.5 ns at the old code and the rest at the new one.
    LoopState state;
    state.code = state.anchor = Code{4, 32, 16, 0};
    state.integral = 16 * 256;
    CaseSettings settings;
    settings.cycles = 4;
    settings.start = &state;
    const CaseResult early = run_case(params, settings);
    check(early.error_ps.size() == 4, "state run length");
    near(early.error_ps[0], -100, 1e-6, "state first error");
    near(early.error_ps[1], -96.6685, 0.001, "state second error");
    near(early.error_ps[2], -86.5260, 0.001, "state third error");
    near(early.error_ps[3], -79.0237, 0.001, "state fourth error");
    check(early.decisions[0] == 0 && early.decisions[3] == 0, "state decisions early");
    check(early.codes[0] == Code{4, 32, 14, 1} && early.codes[1] == Code{4, 32, 15, 0},
          "state codes after the first decisions");
    check(early.lock[0] == 1, "state starts locked");

    // The same from 4 units above the anchor, 1200 ppm fast: the divided
    // clock comes earlier still.
    LoopState fast = state;
    fast.code = Code{4, 32, 20, 0};
    fast.integral = 20 * 256;
    settings.start = &fast;
    settings.cycles = 2;
    const CaseResult above = run_case(params, settings);
    near(above.error_ps[1], -126.6500, 0.001, "state anchored below the code");
    check(above.codes[0] == Code{4, 32, 18, 1}, "state code above the anchor");

    // In another band than the preset logic's the first decision moves the
    // code by the same one and a half units.
    LoopState other = state;
    other.code = other.anchor = Code{6, 20, 14, 0};
    other.integral = 14 * 256;
    settings.start = &other;
    settings.cycles = 2;
    const CaseResult band6 = run_case(params, settings);
    near(band6.error_ps[1], -96.6685, 0.001, "state in band 6");
    check(band6.codes[0] == Code{6, 20, 12, 1}, "state code in band 6");

    LoopState wrong = state;
    wrong.integral = 33 * 256;
    settings.start = &wrong;
    expect_error([&] { run_case(params, settings); }, "start integral", "state integral range");
    wrong = state;
    wrong.dsm = 128;
    expect_error([&] { run_case(params, settings); }, "delta-sigma", "state dsm range");
    wrong = state;
    wrong.anchor.band = 3;
    expect_error([&] { run_case(params, settings); }, "band moved", "state anchor in another band");
}

// ---------------------------------------------------------------- command line

int run(const std::string& command)
{
    const int status = std::system((command + " >/dev/null 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void test_drift()
{
    // a parabola through -1 % at both ends, and a straight line
    double a = 0, b = 0;
    drift_terms({"tt", -1, -1}, a, b);
    near(a, 1e4 * (98 - 67) / (67.0 * 98), 1e-9, "drift linear term");
    near(b, -1e4 / (67.0 * 98), 1e-12, "drift square term");
    drift_terms({"ss", -2.68, 3.92}, a, b);
    near(a, 400, 1e-9, "drift straight line");
    near(b, 0, 1e-12, "drift straight line, no curvature");

    const auto drifts = read_corner_drift(cases + "/drift.txt");
    check(drifts.size() == 3 && drifts[0].corner == "tt" && drifts[2].corner == "ff", "drift file corners");
    near(drifts[1].cold_pct, -3.627, 0, "drift file value");
    expect_error([] { read_corner_drift(cases + "/none.txt"); }, "cannot open", "drift missing file");
}

void test_cli()
{
    check(run(binary + " " + cases + "/tt.params --offset 4 --cycles 300") == 0, "cli one case");
    check(run(binary + " " + cases + "/none.params") == 1, "cli missing file fails");
    check(run(binary + " " + cases + "/garbled.params") == 1, "cli garbled file fails");
    check(run(binary + " " + cases + "/tt.params --offset four") == 1, "cli garbled option fails");
    check(run(binary) == 2, "cli without arguments");
    const std::string tables = " " + cases + "/tt.params " + cases;
    check(run(binary + " lock" + tables + "/tt.table --targets 2 --phases 1") == 0, "cli lock time");
    check(run(binary + " lock" + tables + "/none.table") == 1, "cli lock, missing table fails");
    check(run(binary + " cases" + tables + "/garbled.table") == 1, "cli cases, garbled table fails");
    check(run(binary + " cold" + tables + "/tt.table --speed 2") == 1, "cli cold, unknown option fails");
    check(run(binary + " lock " + cases + "/tt.params") == 2, "cli lock without a table");
    check(run(binary + " " + cases + "/tt.params --noise " + cases + "/tt.noise --cycles 140000") == 0,
          "cli jitter run");
    check(run(binary + " " + cases + "/tt.params --noise " + cases + "/garbled.noise") == 1,
          "cli garbled noise file fails");
    const std::string state = binary + " state " + cases + "/tt.params --code 4,32,16,0";
    check(run(state + " --integral 4096 --dsm 0 --cycles 3") == 0, "cli state");
    check(run(state + " --integral 4096 --cycles 3") == 1, "cli state without dsm fails");
    check(run(binary + " state " + cases + "/tt.params --code 4,32,16 --integral 4096 --dsm 0") == 1,
          "cli state, short code fails");
    check(run(state + " --integral 4096 --dsm 0 --last 2") == 1, "cli state, bad last decision fails");
    check(run(binary + " state") == 2, "cli state without a parameter file");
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
        {"figures", test_figures}, {"loop", test_loop}, {"table", test_table},
        {"cold start", test_cold_start}, {"search frames", test_search_frames},
        {"excursion", test_excursion}, {"dither", test_dither}, {"lock rule", test_lock_rule},
        {"band move", test_band_move}, {"drift", test_drift},
        {"noise params", test_noise_params}, {"ring noise", test_ring_noise},
        {"band rms", test_band_rms}, {"loop noise", test_loop_noise}, {"state", test_state},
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
