// ============================================================================
// loop_model.hpp : event-driven loop model around the Verilated logic
// ============================================================================
#pragma once

#include <bitset>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace helvo {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class RingNoise;
struct NoiseParams;

// ---------------------------------------------------------------- name-value files

double parse_number(const std::string& word, const std::string& where);

// Calls take for each `name value` line in file order, once # comments are
// cut. A line with no value or two, a repeated name, a name that take
// refuses and a name in names that never comes are errors.
using EntryReader = std::function<bool(const std::string& name, const std::string& value,
                                       const std::string& where)>;
void parse_entries(const std::string& text, const std::string& source,
                   const std::vector<std::string>& names, const EntryReader& take);

// Whole text of a file, or an error naming what could not be opened
std::string read_text(const std::string& path, const std::string& what);

// ---------------------------------------------------------------- parameters

struct LoopParams {
    double ref_mhz           = 0;   // reference
    int    n_div             = 0;   // feedback division
    double dco_mhz           = 0;   // DCO at the logic's preset code
    double fine_gain_ppm     = 0;   // frequency step of one fine unit
    double coarse_step_units = 0;   // coarse step in fine units
    double prop_weight_units = 0;   // proportional unit in fine units
    double dac_delay_ns      = 0;   // code load to new frequency
    double dead_zone_ps      = 0;   // detector keeps its last decision inside
    double offset_ps         = 0;   // time error at which the decision flips
    double phase_error_ps    = 0;   // divided clock late at the first comparison
    double restart_delay_ps  = 0;   // divider release to its first counted DCO edge
    double first_short_periods = 0; // DCO periods missing from the first division after a release
};

LoopParams read_params(const std::string& path);
LoopParams parse_params(const std::string& text, const std::string& source);

// ---------------------------------------------------------------- tuning word

struct Code {
    int band   = 0;
    int coarse = 0;
    int fine   = 0;
    int prop   = 0;

    bool operator==(const Code& other) const
    {
        return band == other.band && coarse == other.coarse && fine == other.fine
               && prop == other.prop;
    }
    bool operator!=(const Code& other) const { return !(*this == other); }
};

// Position of a code on the tuning curve, in fine units
double code_units(const LoopParams& params, const Code& code);

// ---------------------------------------------------------------- Verilated logic

// Verilator starts every flop at 0 and sees no falling edge on the internal
// reset, so reset is released for two cycles and asserted again.
template <class Top>
void reset_logic(Top& top)
{
    top.bb_late = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_we = 0;
    top.level_sync = 0;

    top.rst_n = 1;
    for (int i = 0; i < 2; ++i) {
        top.clk_ref = 0;
        top.eval();
        top.clk_ref = 1;
        top.eval();
    }
    top.clk_ref = 0;
    top.rst_n = 0;
    top.eval();
}

template <class Top>
Code read_code(const Top& top)
{
    Code code;
    code.band   = top.band;
    code.coarse = top.coarse;
    code.fine   = static_cast<int>(std::bitset<32>(top.fine).count());
    code.prop   = top.prop;
    return code;
}

// ---------------------------------------------------------------- oscillator and divider

class Dco {
public:
    Dco(const LoopParams& params, const Code& preset);

    double frequency(const Code& code) const;

    // Divided edge m lands at first_edge_s, at the present frequency.
    void release(double time_s, double first_edge_s);

    void schedule(double time_s, const Code& code);
    void advance(double time_s);

    // From time_s on, the DCO runs this many fine units slow at every code.
    void detune(double time_s, double units);

    // The ring's random phase is added to every later advance.
    void add_noise(RingNoise* noise) { noise_ = noise; }
    double phase() const { return phase_; }

    // Time of divided edge m (1 is the first after release), or a negative
    // value when it has not occurred yet.
    double edge_time(int m) const;
    int    edges() const { return static_cast<int>(edge_times_.size()); }
    double now_hz() const { return hz_; }

private:
    struct Change {
        double time_s;
        Code   code;
    };

    void advance_segment(double time_s);

    LoopParams          params_;
    Code                preset_;
    double              preset_units_;
    Code                code_;
    double              detune_units_ = 0;
    double              time_s_  = 0;
    double              phase_   = 0;   // DCO cycles since release
    double              hz_      = 0;
    bool                running_ = false;
    std::vector<Change> pending_;
    std::vector<double> edge_times_;
    RingNoise*          noise_   = nullptr;
};

// ---------------------------------------------------------------- detector

class Detector {
public:
    explicit Detector(const LoopParams& params);

    // Decision for a time error (divided edge minus reference edge), 1 when late
    bool decide(double error_s);

private:
    double dead_zone_s_;
    double offset_s_;
    bool   last_ = false;
};

// ---------------------------------------------------------------- loop run

// A tracking state written into the logic after its reset, in place of the
// preset, and the code at which the parameters' dco_mhz holds
struct LoopState {
    Code anchor;
    Code code;                  // band, coarse, fine code and prop
    int  integral      = 0;     // 1/256 fine units
    int  dsm           = 0;     // delta-sigma accumulator, 1/256 units
    int  last_decision = -1;    // the decision before the start, -1 for none
};

struct CaseSettings {
    double offset_units     = 0;    // DCO this many fine units slow at the preset
    int    latency_cycles   = 0;    // added decision latency
    int    jump_cycle       = 0;    // DCO detuned after this decision, 0 for none
    double jump_units       = 0;    // fine units slow from then on
    int    cycles           = 600;  // decisions after the loop is armed
    double settle_window_ps = 30;
    int    figures_from     = 0;    // limit cycle and runs from here, if after lock
    const NoiseParams* noise = nullptr;   // ring phase noise, none when null
    std::vector<std::pair<int, int>> writes;   // register address and data after reset
    const LoopState*   start = nullptr;   // locked start from this state, the preset when null
};

struct CaseResult {
    std::vector<double> error_ps;    // time error at each comparison
    std::vector<int>    decisions;
    std::vector<int>    lock;        // lock after each decision
    std::vector<int>    lost;
    std::vector<Code>   codes;
    int                 settle_cycle = -1;  // first cycle of the held window
    int                 lock_cycle   = -1;
    bool                lost_seen    = false;
    double              limit_cycle_pp_ps = 0;
    std::map<int, int>  run_lengths;        // in lock
    double              final_error_ppm = 0;
    double              mean_integral = 0;      // fine units, over the figures' window
    std::vector<int>    integral;               // 1/256 units after each decision
    // DCO time error against n_div times the reference, at the rising and
    // the falling reference edge of every cycle from the first decision
    std::vector<double> time_error_s;
};

CaseResult run_case(const LoopParams& params, const CaseSettings& settings);

// ---------------------------------------------------------------- figures

// Index of the first sample from which every later one is within the
// window, or -1
int settle_index(const std::vector<double>& values, double window);

double peak_to_peak(const std::vector<double>& values, std::size_t from);

std::map<int, int> run_length_histogram(const std::vector<int>& decisions, std::size_t from);

}  // namespace helvo
