// ============================================================================
// helvo_meas.hpp : waveform reading and clock measurements
// ============================================================================
#pragma once

#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace helvo {

struct MeasError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------- waveforms

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.front(); }
};

Table read_table(const std::string& path);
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

// ---------------------------------------------------------------- command line

int run(const std::vector<std::string>& args, std::ostream& out,
        std::ostream& err);

}  // namespace helvo
