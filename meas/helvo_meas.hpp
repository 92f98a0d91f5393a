// ============================================================================
// helvo_meas.hpp : waveform reading and clock measurements
// ============================================================================
#pragma once

#include <optional>
#include <set>
#include <ostream>
#include <stdexcept>
#include <map>
#include <string>
#include <vector>

namespace helvo {

struct MeasError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A figure as the reports print it, nine significant digits
std::string number(double value);

// ---------------------------------------------------------------- waveforms

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.front(); }
};

Table read_table(const std::string& path);

// Whitespace-separated fields of each line of TEXT; blank lines and lines
// that start with '#' are skipped. WHERE names SOURCE and the line.
struct TextRow {
    std::string              where;
    std::vector<std::string> fields;
};

std::vector<TextRow> data_rows(const std::string& text, const std::string& source);

// Rows of COUNT numbers each, read from a file as data_rows.
struct NumberRow {
    std::string         where;
    std::vector<double> values;
};

std::vector<NumberRow> read_number_rows(const std::string& path, const std::string& kind,
                                        size_t count, const std::string& expected);
Table parse_table(const std::string& text, const std::string& source);

struct Window {
    double from = -1e300;
    double to   =  1e300;
};

// ---------------------------------------------------------------- edges

std::vector<double> rising_edges(const std::vector<double>& time,
                                 const std::vector<double>& value,
                                 double level, const Window& window);
std::vector<double> falling_edges(const std::vector<double>& time,
                                  const std::vector<double>& value,
                                  double level, const Window& window);

// ---------------------------------------------------------------- measurements

struct DutyRange {
    double min_pct;
    double max_pct;
};

struct TimeError {
    double pp_s;
    double rms_s;
};

double mean_frequency_hz(const std::vector<double>& rising);
std::vector<double> periods(const std::vector<double>& rising);
DutyRange duty_range(const std::vector<double>& rising,
                     const std::vector<double>& falling);
TimeError time_error(const std::vector<double>& rising, double period);
double frequency_error_ppm(double measured_hz, double target_hz);
// (f / f_base - 1) * 100, positive when f is the higher
double drift_pct(double measured_hz, double base_hz);
double mean_value(const std::vector<double>& time,
                  const std::vector<double>& value, const Window& window);
double mean_power_mw(const std::vector<double>& time,
                     const std::vector<double>& current, double volts,
                     const Window& window);
long shortest_period_eighths(const std::vector<double>& rising, double unit);

struct EdgeError {
    double reference_s;
    double signal_s;
    double error_s;    // positive when the signal edge is late
};

std::vector<EdgeError> edge_errors(const std::vector<double>& reference,
                                   const std::vector<double>& signal);

// The time error at the DCO output: for each divided edge, the DCO edge
// nearest to it less the divider's delay, against the reference edge
// nearest to the divided edge. The DCO edge must lie within a quarter of its
// period of that time, or the delay is wrong.
std::vector<EdgeError> dco_errors(const std::vector<double>& reference,
                                  const std::vector<double>& divided,
                                  const std::vector<double>& dco, double lag);

// Edges of a signal counted from the first edge of a start signal: the
// number of edges up to a time, and the count-th edge, extrapolated with the
// mean of the last periods when the record ends before it.
struct EdgeCount {
    size_t count;
    double last_s;
};

std::vector<double> edges_after(const std::vector<double>& start,
                                const std::vector<double>& signal);
EdgeCount count_edges(const std::vector<double>& edges, double at);
double nth_edge(const std::vector<double>& edges, size_t count);

// ---------------------------------------------------------------- router clock stops

// Rising and falling edges of the router clock and of out_run, and the end
// of the run.
struct StopEdges {
    std::vector<double> rise;
    std::vector<double> fall;
    std::vector<double> run_rise;
    std::vector<double> run_fall;
    double end = 0;
};

// The router clock from two output periods before a fall of out_run to its
// next rise, in percent of the output period of that stop's ratio.
struct Stop {
    double ratio = 0;
    double position = 0;           // fall of out_run after the last rise, in output periods
    double high_min_pct = 0;       // shortest whole high time
    double low_min_pct = 0;        // shortest low time between two rises
    bool   has_low = false;
    long   rises_after = 0;        // rises of the router clock after the fall
    bool   ends_high = false;      // a high time still open at the next rise of out_run
};

std::vector<Stop> stops(const StopEdges& edges, double dco_period, const std::vector<double>& ratios);

struct StopFigures {
    size_t stops = 0;
    double high_min_pct = 0;
    double low_min_pct = 0;
    long   ends_high = 0;
    long   rises_after_max = 0;
};

StopFigures stop_figures(const std::vector<Stop>& all);

// ---------------------------------------------------------------- feedback divider release

// Rising edges of the divider's clock, the reference, the divider's own run
// line and its output, and both edges of div_run.
struct ReleaseEdges {
    std::vector<double> clock;
    std::vector<double> reference;
    std::vector<double> release_rise;
    std::vector<double> release_fall;
    std::vector<double> run;
    std::vector<double> divided;
};

// The first divided edge after a release, against the clock edge on which
// the run line rose (the first counted edge) and the reference edge that
// released div_run. Divided edges count only while div_run is high.
struct Release {
    int    n_div = 0;
    double clock_s = 0;            // mean clock period of the run
    double reference_s = 0;
    long   periods = 0;            // clock periods from the first counted edge to the first divided edge's
    double delay_s = 0;            // first divided edge after its own clock edge
    double late_s = 0;             // first divided edge less the reference edge and n_div clock periods
    std::vector<double> steady;    // later divided periods, in clock periods
};

std::vector<Release> first_edges(const ReleaseEdges& edges, int n_div);

// Worst over releases. The restart delay is the least lateness that a whole
// first division would have given, as the loop model takes it.
struct FirstEdgeFigures {
    size_t releases = 0;
    long   count_error = 0;        // largest |n_div - periods|
    long   short_periods = 0;      // largest n_div - periods
    double late_min_s = 0;
    double late_max_s = 0;
    double delay_max_s = 0;
    double restart_s = 0;
    size_t steady_periods = 0;
    size_t steady_errors = 0;      // steady periods more than half a period off n_div
};

FirstEdgeFigures first_edge_figures(const std::vector<Release>& releases);

// ---------------------------------------------------------------- DCO tables

// DAC sum of every band and coarse code at fine 0 and at the full fine
// range, indexed band * 128 + (fine / 32) * 64 + coarse as the DC sweep
// counts them.
struct DacTable {
    static constexpr int bands        = 8;
    static constexpr int coarse_codes = 64;
    static constexpr int fine_units   = 32;
    static constexpr int codes        = 1024;

    std::vector<double> isum;

    static int index(int band, int coarse, int fine_high);
    double at(int band, int coarse, int fine) const;
};

DacTable dac_table(const Table& table, const std::string& column);

struct CoarseSteps {
    double min_fine;
    double max_fine;
};

CoarseSteps coarse_steps(const DacTable& table);

// DAC sums of the sparse DC sweep, enough to aim a transient at a
// frequency: in each band coarse 0, each coarse bit alone and coarse 63 at
// fine 0, and the full fine range at coarse 0 and 63. It gives no coarse
// steps: those need the full table's sweep through every code.
struct DacPoints {
    std::map<int, double> isum;  // by DacTable::index

    double at(int band, int coarse, int fine_high) const;
    // fine unit, linear in the coarse code between the band's ends
    double unit(int band, int coarse) const;
};

std::vector<int> sparse_codes();
DacPoints dac_points(const Table& table, const std::string& column,
                     const std::string& code_column);
// every code by superposition of the single-bit steps, with the residue
// at coarse 63 and the fine unit taken as linear in the coarse code
DacTable expand(const DacPoints& points);

struct CurvePoint {
    double x;
    double y;
};

// Monotonic cubic through the points in log-log coordinates.
class MonotoneCurve {
public:
    explicit MonotoneCurve(std::vector<CurvePoint> points);
    double operator()(double x) const;

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> slope_;
};

struct DcoFigures {
    double fmin_mhz;
    double fmax_mhz;
    double overlap_min_pct;
    double coarse_step_max_fine;
    double coarse_step_min_fine;
    double fine_ppm_lock;
    double fine_ppm_all;
    double fmax_margin_pct;  // (fmax / lock_max - 1) * 100
    double fmin_margin_pct;  // (1 - fmin / lock_min) * 100
};

MonotoneCurve power_curve(const DacTable& table, const std::vector<CurvePoint>& points,
                          double exponent);

DcoFigures dco_figures(const DacTable& table, const MonotoneCurve& curve,
                       double lock_min_mhz, double lock_max_mhz);

struct CodeFrequency {
    int    band;
    int    coarse;
    int    fine;
    double f_mhz;
};

std::vector<CodeFrequency> code_frequencies(const DacTable& table, const MonotoneCurve& curve);
std::vector<int> spread_codes(const DacTable& table, int count);

struct TuneChoice {
    int band;
    int coarse;
    int fine;
    double f_mhz;
};

TuneChoice tune_code(const DacTable& table, const MonotoneCurve& curve,
                     double target_mhz, bool nearest = false);
std::vector<CurvePoint> read_points(const std::string& path);
// The two measured points that bracket the target frequency, or the two
// nearest it on one side, for the next run of a code search; one point
// alone is kept.
std::vector<CurvePoint> bracket_points(std::vector<CurvePoint> points, double target_mhz);

double settle_time(const std::vector<double>& time,
                   const std::vector<double>& value, const Window& window,
                   double tolerance);
double reach_time(const std::vector<double>& time,
                  const std::vector<double>& value, const Window& window,
                  double fraction);
// the longest settle_time over windows of SPAN from each edge
double worst_settle_time(const std::vector<double>& time,
                         const std::vector<double>& value,
                         const std::vector<double>& edges, double span,
                         double tolerance);

// least value of a DC table's column at coarse 63, fine 32 of any band
double top_code_least(const Table& table, const std::string& column);

// Settling of every step to within a fraction of the step at the first
// edge, the last crossing of that band interpolated between samples. The
// result is the longest, in s after its edge.
double unit_settle_time(const std::vector<double>& time, const std::vector<double>& value,
                        const std::vector<double>& edges, double span, double fraction);

// The proportional unit's DAC step in fine units at one code: its step at
// fine 0 and 32 from a sweep of those two codes with the unit on, taken
// against the table, linear in the fine count between them.
double prop_weight(const DacTable& table, const Table& prop_sweep, const std::string& column,
                   int band, int coarse, double fine);
// ---------------------------------------------------------------- multiphase clocks

struct Spacing {
    std::vector<double> mean_s;    // phase k to phase k + 1, the last to the next phase 0
    double period_s;
    double rms_error_s;
    double max_error_s;            // largest magnitude against T / phases
};

Spacing phase_spacing(const std::vector<std::vector<double>>& rising);
double smallest_swing(const std::vector<double>& time,
                      const std::vector<double>& value,
                      const std::vector<double>& rising);

// ---------------------------------------------------------------- code search

struct CodeStep {
    int side;      // -1 target below the measured words, +1 above, 0 inside
    long word;     // nearest word inside, or the end word on that side
};

CodeStep interpolate_word(const std::vector<double>& word,
                          const std::vector<double>& f_mhz, double target_mhz);
size_t nearest_row(const std::vector<double>& f_mhz, double target_mhz);
// ---------------------------------------------------------------- divider bench

struct DividerSetting {
    int index = 0;
    bool fallback = false;
    double ratio = 0;
    int word = 0;
    int slot = 0;
    double start = 0;
    double stop = 0;
    bool judged = true;
    bool beside = false;    // the fallback divider beside it is judged too
};

struct SettingResult {
    double ratio = 0;       // last whole period in DCO periods
    double duty_pct = 0;
    bool error = false;     // more than T/16 from the set ratio
};

struct DividerSummary {
    double duty_min_pct;
    double duty_max_pct;
    long shortest_eighths;
    long ratio_errors;
};

int ratio_word(bool fallback, double ratio);
std::vector<DividerSetting> parse_sequence(const std::string& text,
                                           const std::string& source);
std::vector<std::vector<DividerSetting>> plan_workers(
    const std::vector<DividerSetting>& sequence, double period, double release,
    int workers);
std::string schedule_text(const std::vector<DividerSetting>& plan);
std::vector<DividerSetting> parse_schedule(const std::string& text,
                                           const std::string& source);
std::string drive_text(const std::vector<DividerSetting>& plan, double vdd,
                       double release);
std::string schedule_control_text(const std::string& save);
SettingResult judge_setting(const DividerSetting& setting,
                            const std::vector<double>& rising,
                            const std::vector<double>& falling, double period);
int change_eighth(const std::vector<double>& rising, double change);
DividerSummary summarise(const std::vector<SettingResult>& results,
                         long shortest_eighths);
bool duty_rows_covered(const std::set<int>& words);

// Cycle drive. The bench's router presents one setting for each output
// cycle, changed just after each rising edge of the output, so state m is
// in force from the m-th rising edge after the release.
struct CycleState {
    int index = 0;          // setting in the sequence
    bool fallback = false;
    double ratio = 0;
    int word = 0;
    int slot = 0;
    bool judged = true;
};

struct CycleResult {
    int index = 0;
    bool fallback = false;
    double ratio = 0;
    SettingResult result;
};

std::vector<int> cycle_holds(const std::vector<DividerSetting>& share);
std::vector<CycleState> cycle_states(const std::vector<DividerSetting>& share,
                                     const std::vector<int>& holds);
bool settled_pair(const std::vector<CycleState>& states, long pair);
double cycle_span_periods(const std::vector<CycleState>& states);
std::string cycles_text(const std::vector<CycleState>& states);
std::vector<CycleState> parse_cycles(const std::string& text, const std::string& source);
std::string cycle_drive_text(const std::vector<CycleState>& states, double vdd,
                             double release, double tstop);
std::string cycle_control_text(const std::vector<CycleState>& states, double vdd,
                               double release, double tstop, const std::string& save);
std::vector<CycleResult> judge_cycles(const std::vector<CycleState>& states,
                                      const std::vector<double>& rising,
                                      const std::vector<double>& falling, double period);

struct Skew {
    double pp_s;
    double mean_s;
    double first_s;
    double last_s;
    size_t count;
};

Skew skew(const std::vector<EdgeError>& pairs);

// Time from the latest reference edge at or before each signal edge.
std::vector<double> lags(const std::vector<double>& reference,
                         const std::vector<double>& signal);

// Logic level of a signal at each clock edge, 1 when at or above the level.
std::vector<int> sample_bits(const std::vector<double>& time,
                             const std::vector<double>& value, double level,
                             const std::vector<double>& clock_edges);

// Rising edges of a signal in each period of a reference, as the fewest and
// the most over the periods.
struct CountRange {
    long fewest;
    long most;
};

CountRange edges_per_period(const std::vector<double>& reference,
                            const std::vector<double>& signal);

// Frequency error over the given number of whole periods that follow the
// first edge of a marker, and the reference edges from a start to the marker.
struct Settled {
    double ppm;
    long cycles;
    double marker_s;
};

Settled settled(const std::vector<double>& marker, const std::vector<double>& signal,
                const std::vector<double>& reference, long periods, double target_hz);

// Mean frequency of a clock after late and after early decisions, from each
// decision edge plus a delay up to the next reference edge.
struct Correction {
    double late_mhz;
    double early_mhz;
    long late;
    long early;
};

Correction correction(const std::vector<double>& clock_rising,
                      const std::vector<double>& decision_edges,
                      const std::vector<int>& decisions,
                      const std::vector<double>& reference_rising, double delay);

// ---------------------------------------------------------------- DCO code

struct GainRow {
    long coarse;
    double f0_mhz;     // fine code 0
    double f32_mhz;    // fine code 32
};

struct CodeChoice {
    long coarse;
    long fine;
    double fine_exact;
};

std::vector<GainRow> read_gain_table(const std::string& path);
CodeChoice nearest_code(const std::vector<GainRow>& rows, double target_mhz);

// ---------------------------------------------------------------- ring noise

struct Kick {
    double start;     // last quiet sample before the kick
    double end;       // first quiet sample after it
    double charge;    // C
};

// Kicks of a test current column, each a run of samples above a millionth
// of its largest value
std::vector<Kick> find_kicks(const std::vector<double>& time, const std::vector<double>& current);

struct IsfSettings {
    std::string              node;           // kicked node
    std::string              kick_column;    // test current into it, in the kicked run
    std::vector<std::string> edge_columns;   // nodes whose edges give the shift
    std::vector<std::string> bias_columns;   // sampled at each kick's centre
    double                   level = 0;
};

struct IsfPoint {
    double              phase;          // after the node's rising edge, in cycles
    double              charge;         // C
    double              sensitivity;    // phase step over charge, rad/C
    double              gamma;          // sensitivity times q_max
    std::vector<double> bias;
};

struct IsfResult {
    double                f_hz;
    double                swing_v;
    double                node_cap_f;
    double                qmax_c;
    double                gamma_rms;
    double                gamma_dc;
    std::vector<IsfPoint> points;       // in order of phase
};

IsfResult impulse_sensitivity(const Table& reference, const Table& kicked,
                              const IsfSettings& settings);

// Mean over one cycle of values at phases 0 <= x < 1, by trapezoids round
// the cycle.
double cycle_mean(const std::vector<double>& phase, const std::vector<double>& value);

// One noise analysis: each device's total and 1/f part, squared, at every
// frequency
struct NoiseSpectrum {
    std::string                      source;
    std::vector<double>              f;         // Hz, rising
    std::vector<std::string>         names;     // devices, without "onoise."
    std::vector<std::vector<double>> total;     // by device, then frequency
    std::vector<std::vector<double>> flicker;
};

// Blocks of a header and rows, one a bias point, as ngspice's wrdata writes
// the noise plot with its vector names
std::vector<NoiseSpectrum> noise_spectra(const std::string& text, const std::string& source);

// Noise of each device at one bias point: white is the total less the 1/f
// part at the highest frequency, flicker the 1/f part times f nearest
// f_flicker.
struct DeviceNoise {
    std::string name;
    double      white;     // A^2/Hz
    double      flicker;   // A^2, over f
};

std::vector<std::vector<DeviceNoise>> device_noise(const std::string& text, const std::string& source,
                                                   double f_flicker);

struct RingPhaseNoise {
    double white_a2_per_hz;     // cycle mean of the node's white noise
    double device_corner_hz;    // where the node's flicker noise meets it
    double white_1mhz_dbc;      // 1/f^2 part at 1 MHz
    double total_1mhz_dbc;
    double corner_hz;           // 1/f^3 meets 1/f^2
};

RingPhaseNoise ring_phase_noise(const std::vector<double>& phase,
                                const std::vector<double>& sensitivity,
                                const std::vector<std::vector<DeviceNoise>>& noise, int nodes);

// The current path into the ring (bias, DACs, tune mirror) as a noise
// current of DAC sum, with the devices under the leave_out names dropped.
// White is the kept total less its 1/f part at white_at, flicker the 1/f
// part times f at flicker_at.
struct TuneNoiseSettings {
    double                   gain_hz_per_a = 0;   // DCO gain at the code
    double                   white_at_hz   = 0;
    double                   flicker_at_hz = 0;
    std::vector<std::string> leave_out;
};

struct DeviceShare {
    std::string name;
    double      a2_per_hz;   // at white_at
};

struct TunePathNoise {
    double                   white_a2_per_hz;
    double                   flicker_a2;        // over f
    double                   corner_hz;         // of the current, and so of the phase noise
    double                   left_out_db;       // dropped devices against the kept, at white_at
    double                   fit_over_db;       // white plus flicker against the spectrum, most above
    double                   fit_under_db;      // and most below
    double                   white_1mhz_dbc;
    double                   total_1mhz_dbc;
    std::vector<DeviceShare> devices;           // kept, largest first
};

TunePathNoise tune_path_noise(const NoiseSpectrum& spectrum, const TuneNoiseSettings& settings);

// Independent phase noise parts, each a 1/f^2 level at 1 MHz and a 1/f^3
// corner, added into one of the same form.
struct PhaseNoisePart {
    double white_1mhz_dbc;
    double corner_hz;
};

struct PhaseNoiseSum {
    double white_1mhz_dbc;
    double total_1mhz_dbc;
    double corner_hz;
};

PhaseNoiseSum sum_phase_noise(const std::vector<PhaseNoisePart>& parts);

// ---------------------------------------------------------------- DCO gain

struct DcoGain {
    TuneChoice code;
    double     fine_gain_ppm;       // of the target, per fine unit
    double     coarse_step_units;   // in fine units of the code's DAC sum
    double     hz_per_a;            // over the code's fine range, of DAC sum
};

DcoGain dco_gain(const DacTable& table, const MonotoneCurve& curve, double target_mhz);

// DCO figures at one code for the loop model: f, the fine step as a share of
// f, and the coarse step in fine units from the measured neighbours.
struct CodeGain {
    double f_mhz;
    double fine_gain_ppm;
    double coarse_step_units;
};

CodeGain code_gain(const std::vector<GainRow>& rows, long coarse, double fine);

// ---------------------------------------------------------------- detector zone

// One cycle of the detector's stimulus. Each difference is tested twice,
// after a preset late and after a preset early, so a held decision reads
// as neither.
struct DetectorCycle {
    bool   test;
    double delta_s;       // divided edge after the reference edge
    double reference_s;   // rising reference edge
    double sample_s;      // where the decision is read
};

std::vector<DetectorCycle> detector_plan(const std::vector<double>& deltas, double cycle,
                                         double preset);
std::vector<DetectorCycle> parse_detector_plan(const std::string& text, const std::string& source);
std::string detector_plan_text(const std::vector<DetectorCycle>& plan);
// the reference and divided sources as ngspice PWL lines, levels {vdd}
std::string detector_stimulus(const std::vector<DetectorCycle>& plan, double cycle);
// steps strictly inside (low, high)
std::vector<double> detector_between(double low, double high, double step);

struct DetectorBit {
    double delta_s;
    int    bit;          // 1 late, 0 early, -1 neither
};

// one bit a difference, in the order of the plan
std::vector<DetectorBit> detector_bits(const Table& wave, const std::vector<DetectorCycle>& plan,
                                       const std::string& column, double vdd);

// Every test below low reads early and every test above high reads late.
struct DetectorZone {
    double low_s;
    double high_s;
    double dead_zone_s;   // high - low
    double offset_s;      // (low + high) / 2
};

DetectorZone detector_zone(const std::vector<DetectorBit>& bits);

// Frequencies of unmeasured coarse codes next to measured ones, from a DC
// sweep of the DAC sum around them. Each follows the nearest measured row as
// a power of the DAC sum, the exponent taken from that row's fine ends.
struct DacSums {
    std::map<long, double> isum;   // by the sweep's code, band * 128 + (fine / 32) * 64 + coarse

    double at(long band, long coarse, long fine_high) const;
};

DacSums dac_sums(const Table& table, const std::string& column);
std::vector<GainRow> neighbour_rows(const std::vector<GainRow>& measured, const DacSums& sums,
                                    long band);

// ---------------------------------------------------------------- slew

// Cycles from the first comparison to the first change of sign of the time
// error, interpolated between the two comparisons around it.
double slew_cycles(const std::vector<double>& errors);

// DCO frequency of a locked loop over its divided edges, and the mean code
// that gave it. Code j, in fine units from any origin, is loaded after
// decision j (code 0 before the first). Each divided period runs at the code
// before its decision for the share old_share and at the new one for the
// rest. The frequency at the origin follows for a fine step of gain_ppm.
struct LockedFrequency {
    double f_mhz;
    double mean_units;
    double origin_mhz;
};

LockedFrequency locked_frequency(const std::vector<double>& divided_edges,
                                 const std::vector<double>& codes, double n_div,
                                 double old_share, double gain_ppm);

// A phase step's correction on transistors against the model's: each run's
// time error less its first, compared comparison by comparison over the
// shorter run. The error is the worst difference over the transistor run's
// whole correction, in percent.
struct StepAgreement {
    double correction_s;
    double model_correction_s;
    double error_pct;
    size_t cycles;
};

StepAgreement step_agreement(const std::vector<double>& measured, const std::vector<double>& model);

// ---------------------------------------------------------------- phase mismatch

// Phase switching of one output period. At a rotating ratio each half
// period moves the selected phase by d = n - 8c eighths, in steps of two
// eighths and one last step of one where d is odd. The fallback divider
// does not switch.
struct Switching {
    int steps = 0;        // phase switchings in one output period
    int eighths = 0;      // phase advance in one output period, signed
    int effective = 0;    // the advance modulo the eight phases, 0 to 7
    int pattern = 1;      // output periods until the same phase starts one again
};

Switching rotating_switching(double ratio);

// Ratio of the fallback divider for a word: it divides pdiv by 2M, with M
// in bits 0 to 2 of whichever word is selected, and M of 0 or 1 gives 2.
double fallback_ratio(int word);

// Output periods judged at a setting: one whole pattern, at least two.
int judged_periods(const Switching& switching);

// RMS deviation of the periods between the edges from their mean.
double period_jitter(const std::vector<double>& rising);

// Standard deviation of a sample's phase spacings, with the divisor one
// less than the phases because the spacings sum to the period.
double stage_error(const Spacing& spacing);

// Period jitter of an output whose period spans EFFECTIVE stage delays
// more than a whole number of DCO periods, for stages of standard
// deviation STAGE_ERROR in a ring of PHASES delays locked to its period.
double predicted_jitter(double stage_error, int effective, int phases = 8);

// The sequence with spans long enough for the periods that are judged,
// including those of the fallback divider beside a setting marked so.
std::vector<DividerSetting> plan_jitter(const std::vector<DividerSetting>& sequence,
                                        double period, double release);

struct JitterResult {
    int index = 0;
    bool fallback = false;    // the fallback divider, through the router clock or beside
    bool beside = false;      // read at the fallback divider's own output
    double ratio = 0;
    Switching switching;
    int periods = 0;
    double jitter_s = 0;
};

// The last whole periods before the setting's stop, each of which must lie
// within T/16 of its ratio.
JitterResult judge_jitter(const DividerSetting& setting, const std::vector<double>& rising,
                          double period, bool beside);

struct MismatchFigures {
    double rotating_jitter_s;    // worst of the rotating ratios asked for
    double fallback_jitter_s;    // worst of the fallback ratios asked for
    double relation_error_pct;   // RMS of predicted less measured over RMS of measured
    std::vector<double> predicted_s;    // one a relation ratio, in its order
    std::vector<double> measured_s;
};

MismatchFigures mismatch_figures(const std::vector<JitterResult>& results, double stage_error,
                                 const std::vector<double>& rotating,
                                 const std::vector<double>& fallback,
                                 const std::vector<double>& relation);

// Delay of the multiplexer from each input's rising edge to its output's,
// from output edges whose one-hot select names the input.
struct MuxDelays {
    std::vector<double> delay_s;    // by input, 0 where none was seen
    std::vector<long> count;
    double skew_pp_s;               // largest less smallest delay seen
};

MuxDelays mux_delays(const std::vector<double>& output, const std::vector<std::vector<int>>& select,
                     const std::vector<std::vector<double>>& phases, double period);

// ---------------------------------------------------------------- supply ripple

// Mean periods at the ripple's trough and crest, and the time from the
// start of the supply's step to the end of the last period that lies more
// than the tolerance from the crest's mean.
struct RippleFigures {
    double trough_period_s;
    double crest_period_s;
    double deviation_pp_s;
    double settle_s;
};

RippleFigures ripple_figures(const std::vector<double>& rising, const Window& trough,
                             const Window& crest, double step, double tolerance);

// ---------------------------------------------------------------- command line

int run(const std::vector<std::string>& args, std::ostream& out,
        std::ostream& err);

}  // namespace helvo
