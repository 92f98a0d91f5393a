// ============================================================================
// noise.hpp : ring phase noise and integrated jitter
// ============================================================================
#pragma once

#include <random>
#include <string>
#include <vector>

namespace helvo {

// ---------------------------------------------------------------- parameters

struct NoiseParams {
    double   white_1mhz_dbc = 0;   // 1/f^2 part of the ring's phase noise at 1 MHz
    double   corner_hz      = 0;   // where its 1/f^3 part meets it
    unsigned seed           = 1;
};

NoiseParams read_noise_params(const std::string& path);
NoiseParams parse_noise_params(const std::string& text, const std::string& source);

// ---------------------------------------------------------------- ring phase

// Random phase of the free-running ring: white frequency noise for the 1/f^2
// part, and for the 1/f^3 part flicker frequency noise made of
// Ornstein-Uhlenbeck processes spread evenly in log frequency.
class RingNoise {
public:
    explicit RingNoise(const NoiseParams& params);

    // Phase in DCO cycles gained over the next dt seconds
    double advance(double dt);

    // One-sided phase noise L(f) of the generator, as a ratio, from its
    // design formulas
    double white_level(double f_hz) const;
    double flicker_level(double f_hz) const;

    static constexpr double lowest_hz  = 100;
    static constexpr double highest_hz = 1e9;
    static constexpr int    per_decade = 4;

private:
    struct Process {
        double tau;     // s
        double sigma;   // Hz
        double value;   // Hz
    };

    std::mt19937_64                  random_;
    std::normal_distribution<double> normal_;
    double                           diffusion_;    // cycles^2 a second
    std::vector<Process>             processes_;
};

// ---------------------------------------------------------------- jitter

// RMS of a uniformly sampled sequence between two frequencies, from Welch's
// average of Hann-windowed, half-overlapping segments of a power-of-two
// length.
double band_rms(const std::vector<double>& samples, double sample_hz, double low_hz,
                double high_hz, std::size_t segment);

}  // namespace helvo
