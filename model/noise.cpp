// ============================================================================
// noise.cpp : ring phase noise and integrated jitter
// ============================================================================
#include "noise.hpp"
#include "loop_model.hpp"

#include <cmath>
#include <complex>

namespace helvo {

namespace {

constexpr double pi = 3.14159265358979323846;

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2 * pi / length);
        for (std::size_t i = 0; i < n; i += length) {
            std::complex<double> w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const auto a = data[i + k];
                const auto b = data[i + k + length / 2] * w;
                data[i + k] = a + b;
                data[i + k + length / 2] = a - b;
                w *= turn;
            }
        }
    }
}

}  // namespace

// ---------------------------------------------------------------- parameters

NoiseParams parse_noise_params(const std::string& text, const std::string& source)
{
    NoiseParams params;
    parse_entries(text, source, {"ring_white_1mhz_dbc", "ring_corner_hz", "seed"},
                  [&](const std::string& key, const std::string& value, const std::string& where) {
        const double x = parse_number(value, where);
        if (key == "ring_white_1mhz_dbc") {
            if (x >= -40)
                throw ModelError(where + ": ring_white_1mhz_dbc must lie below -40");
            params.white_1mhz_dbc = x;
        } else if (key == "ring_corner_hz") {
            if (x < 0)
                throw ModelError(where + ": ring_corner_hz must not be negative");
            params.corner_hz = x;
        } else if (key == "seed") {
            if (x != std::floor(x) || x < 1 || x > 4294967295.0)
                throw ModelError(where + ": seed must be a whole number from 1");
            params.seed = static_cast<unsigned>(x);
        } else {
            return false;
        }
        return true;
    });
    return params;
}

NoiseParams read_noise_params(const std::string& path)
{
    return parse_noise_params(read_text(path, "noise file"), path);
}

// ---------------------------------------------------------------- ring phase

// A phase noise L(f) = L1 (1 MHz / f)^2 comes from white frequency noise of
// one-sided density 2 L1 (1 MHz)^2, so the phase in cycles diffuses by
// L1 (1 MHz)^2 a second. Its 1/f^3 part, L1 (1 MHz / f)^2 fc / f, comes from
// frequency noise K / f with K = 2 L1 (1 MHz)^2 fc. Lorentzians of equal
// variance K ln r at corners a ratio r apart add up to K / f between the
// lowest and the highest corner.
RingNoise::RingNoise(const NoiseParams& params)
    : random_(params.seed), normal_(0.0, 1.0)
{
    const double level = std::pow(10.0, params.white_1mhz_dbc / 10);
    diffusion_ = level * 1e12;
    const double flicker = 2 * level * 1e12 * params.corner_hz;
    if (flicker > 0) {
        const double ratio = std::pow(10.0, 1.0 / per_decade);
        const int count = static_cast<int>(std::lround(std::log10(highest_hz / lowest_hz) * per_decade)) + 1;
        for (int k = 0; k < count; ++k) {
            const double corner = lowest_hz * std::pow(ratio, k);
            Process process;
            process.tau = 1 / (2 * pi * corner);
            process.sigma = std::sqrt(flicker * std::log(ratio));
            process.value = process.sigma * normal_(random_);
            processes_.push_back(process);
        }
    }
}

double RingNoise::white_level(double f_hz) const
{
    return diffusion_ / (f_hz * f_hz);
}

double RingNoise::flicker_level(double f_hz) const
{
    // one-sided frequency noise of the Lorentzians, over 2 f^2
    double density = 0;
    for (const auto& process : processes_) {
        const double wt = 2 * pi * f_hz * process.tau;
        density += 4 * process.sigma * process.sigma * process.tau / (1 + wt * wt);
    }
    return density / (2 * f_hz * f_hz);
}

double RingNoise::advance(double dt)
{
    if (dt < 0)
        throw ModelError("the ring noise cannot step back in time");
    if (dt == 0)
        return 0;
    double cycles = std::sqrt(diffusion_ * dt) * normal_(random_);

    // Each process and its integral over dt are drawn together, exactly.
    for (auto& process : processes_) {
        const double u = dt / process.tau;
        const double a = std::exp(-u);
        const double b = -std::expm1(-u);
        const double s2 = process.sigma * process.sigma;
        const double var_value = s2 * b * (2 - b);
        const double var_integral = u < 1e-4
            ? s2 * process.tau * process.tau * (2.0 / 3 * u * u * u - 0.5 * u * u * u * u)
            : s2 * process.tau * process.tau * (2 * (u - b) - b * b);
        const double covariance = s2 * process.tau * b * b;

        const double z1 = normal_(random_);
        const double z2 = normal_(random_);
        const double sd_value = std::sqrt(var_value);
        double integral = process.tau * b * process.value;
        if (sd_value > 0) {
            const double along = covariance / sd_value;
            const double rest = std::sqrt(std::max(0.0, var_integral - along * along));
            integral += along * z1 + rest * z2;
        } else {
            integral += std::sqrt(var_integral) * z2;
        }
        process.value = a * process.value + sd_value * z1;
        cycles += integral;
    }
    return cycles;
}

// ---------------------------------------------------------------- jitter

double band_rms(const std::vector<double>& samples, double sample_hz, double low_hz,
                double high_hz, std::size_t segment)
{
    if (segment < 16 || (segment & (segment - 1)) != 0)
        throw ModelError("the jitter segment must be a power of two of at least 16");
    if (samples.size() < segment)
        throw ModelError("the jitter record holds " + std::to_string(samples.size()) +
                         " samples, fewer than one segment of " + std::to_string(segment));
    if (!(sample_hz > 0) || !(low_hz >= 0) || !(high_hz > low_hz) || high_hz > sample_hz / 2)
        throw ModelError("the jitter band must lie between 0 and half the sample rate");

    std::vector<double> window(segment);
    double window_power = 0;
    for (std::size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * i / segment);
        window_power += window[i] * window[i];
    }

    // one-sided density
    std::vector<double> density(segment / 2 + 1, 0.0);
    int count = 0;
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        double mean = 0;
        for (std::size_t i = 0; i < segment; ++i)
            mean += samples[start + i];
        mean /= segment;
        std::vector<std::complex<double>> data(segment);
        for (std::size_t i = 0; i < segment; ++i)
            data[i] = (samples[start + i] - mean) * window[i];
        fft(data);
        for (std::size_t k = 0; k <= segment / 2; ++k) {
            const double scale = k == 0 ? 1.0 : 2.0;
            density[k] += scale * std::norm(data[k]) / (sample_hz * window_power);
        }
        ++count;
    }

    // Each bin covers half a bin either side of its frequency, and the bins
    // at the band's ends count for the part inside it.
    const double bin = sample_hz / segment;
    double power = 0;
    for (std::size_t k = 1; k <= segment / 2; ++k) {
        const double from = std::max(low_hz, (k - 0.5) * bin);
        const double to = std::min(high_hz, std::min((k + 0.5) * bin, sample_hz / 2));
        if (to > from)
            power += density[k] / count * (to - from);
    }
    return std::sqrt(power);
}

}  // namespace helvo
