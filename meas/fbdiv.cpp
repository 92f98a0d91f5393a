// ============================================================================
// fbdiv.cpp : feedback divider's first edge after each release
// ============================================================================
#include "helvo_meas.hpp"

#include <algorithm>
#include <cmath>

namespace helvo {

namespace {

// Last edge strictly before t, or none
const double* last_before(const std::vector<double>& edges, double t)
{
    const auto at = std::lower_bound(edges.begin(), edges.end(), t);
    return at == edges.begin() ? nullptr : &*(at - 1);
}

// First edge strictly after t and at or before limit, or none
const double* first_after(const std::vector<double>& edges, double t, double limit)
{
    const auto at = std::upper_bound(edges.begin(), edges.end(), t);
    return at == edges.end() || *at > limit ? nullptr : &*at;
}

}  // namespace

// ---------------------------------------------------------------- releases

std::vector<Release> first_edges(const ReleaseEdges& edges, int n_div)
{
    if (n_div < 1)
        throw MeasError("the division must be positive");
    if (edges.release_rise.empty())
        throw MeasError("no release: div_run never rises");
    const double clock = 1 / mean_frequency_hz(edges.clock);

    std::vector<Release> releases;
    for (const double release : edges.release_rise) {
        const std::string at = "the release at " + number(release) + " s";
        const double* fall = first_after(edges.release_fall, release, 1e300);
        const double end = fall ? *fall : 1e300;

        const double* reference = last_before(edges.reference, release);
        if (!reference)
            throw MeasError(at + " follows no reference edge");
        const double* run = first_after(edges.run, release, end);
        if (!run)
            throw MeasError(at + " never raises the divider's run line");
        // The edge that takes the release may come a little before div_run
        // crosses mid-level, since the synchroniser samples past the clock's
        // own mid-level crossing.
        const double* sync = last_before(edges.clock, *run);
        if (!sync || *sync < release - clock / 2)
            throw MeasError(at + " raises the run line from a clock edge over half a period before it");
        if (*run - release > 2 * clock)
            throw MeasError(at + " raises the run line over two clock periods after it");
        const double* first = first_after(edges.divided, release, end);
        if (!first)
            throw MeasError(at + " gives no divided edge before div_run falls");
        const double* cause = last_before(edges.clock, *first);

        Release one;
        one.n_div = n_div;
        one.clock_s = clock;
        one.reference_s = *reference;
        one.periods = std::upper_bound(edges.clock.begin(), edges.clock.end(), *cause) -
                      std::upper_bound(edges.clock.begin(), edges.clock.end(), *sync);
        one.delay_s = *first - *cause;
        one.late_s = *first - *reference - n_div * clock;
        for (const double* next = first_after(edges.divided, *first, end); next;
             next = first_after(edges.divided, *next, end)) {
            one.steady.push_back((*next - *(next - 1)) / clock);
        }
        releases.push_back(one);
    }
    return releases;
}

// ---------------------------------------------------------------- worst over runs

FirstEdgeFigures first_edge_figures(const std::vector<Release>& releases)
{
    if (releases.empty())
        throw MeasError("no releases");
    const auto restart = [](const Release& one) {
        return one.late_s + (one.n_div - one.periods) * one.clock_s;
    };
    FirstEdgeFigures figures;
    figures.releases = releases.size();
    figures.short_periods = releases.front().n_div - releases.front().periods;
    figures.late_min_s = figures.late_max_s = releases.front().late_s;
    figures.delay_max_s = releases.front().delay_s;
    figures.restart_s = restart(releases.front());
    for (const auto& one : releases) {
        const long short_periods = one.n_div - one.periods;
        figures.count_error = std::max(figures.count_error, std::labs(short_periods));
        figures.short_periods = std::max(figures.short_periods, short_periods);
        figures.late_min_s = std::min(figures.late_min_s, one.late_s);
        figures.late_max_s = std::max(figures.late_max_s, one.late_s);
        figures.delay_max_s = std::max(figures.delay_max_s, one.delay_s);
        figures.restart_s = std::min(figures.restart_s, restart(one));
        for (const double periods : one.steady) {
            ++figures.steady_periods;
            if (std::fabs(periods - one.n_div) > 0.5)
                ++figures.steady_errors;
        }
    }
    return figures;
}

}  // namespace helvo
