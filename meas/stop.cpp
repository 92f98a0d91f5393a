// ============================================================================
// stop.cpp : router clock around each fall of out_run
// ============================================================================
#include "helvo_meas.hpp"

#include <algorithm>

namespace helvo {

// ---------------------------------------------------------------- one stop each fall

std::vector<Stop> stops(const StopEdges& edges, double dco_period, const std::vector<double>& ratios)
{
    if (!(dco_period > 0))
        throw MeasError("the DCO period must be positive");
    if (edges.run_fall.size() != ratios.size())
        throw MeasError("out_run falls " + std::to_string(edges.run_fall.size()) + " times, and " +
                        std::to_string(ratios.size()) + " ratios were given");

    std::vector<Stop> result;
    for (size_t k = 0; k < ratios.size(); ++k) {
        const double fall = edges.run_fall[k];
        const double period = ratios[k] * dco_period;
        const auto next_rise = std::upper_bound(edges.run_rise.begin(), edges.run_rise.end(), fall);
        const double from = fall - 2 * period;
        const double to = next_rise == edges.run_rise.end() ? edges.end : *next_rise;
        const std::string at = "the fall of out_run at " + number(fall) + " s";

        Stop one;
        one.ratio = ratios[k];
        const auto before = std::lower_bound(edges.rise.begin(), edges.rise.end(), fall);
        if (before == edges.rise.begin() || *(before - 1) < from)
            throw MeasError(at + " has no rise of the router clock in the two output periods before it");
        one.position = (fall - *(before - 1)) / period;

        // High times from each rise in the window to its fall, low times
        // from each fall to the next rise, both inside the window.
        bool first = true;
        for (auto rise = std::lower_bound(edges.rise.begin(), edges.rise.end(), from);
             rise != edges.rise.end() && *rise < to; ++rise) {
            one.rises_after += *rise > fall;
            const auto end = std::upper_bound(edges.fall.begin(), edges.fall.end(), *rise);
            if (end == edges.fall.end() || *end >= to) {
                one.ends_high = true;
                break;
            }
            const double high = (*end - *rise) / period * 100;
            one.high_min_pct = first ? high : std::min(one.high_min_pct, high);
            const auto again = std::upper_bound(edges.rise.begin(), edges.rise.end(), *end);
            if (again != edges.rise.end() && *again < to) {
                const double low = (*again - *end) / period * 100;
                one.low_min_pct = one.has_low ? std::min(one.low_min_pct, low) : low;
                one.has_low = true;
            }
            first = false;
        }
        if (first && !one.ends_high)
            throw MeasError(at + " has no whole high time of the router clock around it");
        if (!one.has_low)
            throw MeasError(at + " has no low time of the router clock between two rises around it");
        result.push_back(one);
    }
    return result;
}

// ---------------------------------------------------------------- worst

StopFigures stop_figures(const std::vector<Stop>& all)
{
    if (all.empty())
        throw MeasError("no stops");
    StopFigures figures;
    figures.stops = all.size();
    figures.high_min_pct = all.front().high_min_pct;
    figures.low_min_pct = all.front().low_min_pct;
    for (const auto& one : all) {
        figures.high_min_pct = std::min(figures.high_min_pct, one.high_min_pct);
        figures.low_min_pct = std::min(figures.low_min_pct, one.low_min_pct);
        figures.ends_high += one.ends_high;
        figures.rises_after_max = std::max(figures.rises_after_max, one.rises_after);
    }
    return figures;
}

}  // namespace helvo
