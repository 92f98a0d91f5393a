// ============================================================================
// system.cpp : DCO table, detector and the cold-start loop
// ============================================================================
#include "system.hpp"

#include "Vhelvo_ctrl.h"
#include "Vhelvo_ctrl___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <memory>
#include <sstream>

namespace helvo {

// ---------------------------------------------------------------- DCO table

double DcoTable::mhz(int band, int coarse, double fine) const
{
    return f0[band][coarse] + (f32[band][coarse] - f0[band][coarse]) * fine / fine_units;
}

double DcoTable::fine_step(int band, int coarse) const
{
    return (f32[band][coarse] - f0[band][coarse]) / fine_units / f0[band][coarse];
}

double DcoTable::coarse_step(int band, int coarse) const
{
    const int low = std::min(coarse, coarse_codes - 2);
    return f0[band][low + 1] / f0[band][low] - 1;
}

namespace {

int table_integer(const std::string& word, const std::string& where, int low, int high,
                  const char* name)
{
    const double value = parse_number(word, where);
    if (value != std::floor(value) || value < low || value > high)
        throw ModelError(where + ": " + name + " " + word + " is not a whole number from "
                         + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

}  // namespace

DcoTable parse_dco_table(const std::string& text, const std::string& source)
{
    DcoTable table;
    std::array<std::array<std::array<bool, 2>, DcoTable::coarse_codes>, DcoTable::bands> seen{};
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    bool header = false;

    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields.front()[0] == '#')
            continue;

        if (!header) {
            if (fields != std::vector<std::string>{"band", "coarse", "fine", "f_mhz"})
                throw ModelError(where + ": the table must start with the header 'band coarse fine f_mhz'");
            header = true;
            continue;
        }
        if (fields.size() != 4)
            throw ModelError(where + ": a row needs band, coarse, fine and f_mhz");
        const int band   = table_integer(fields[0], where, 0, DcoTable::bands - 1, "band");
        const int coarse = table_integer(fields[1], where, 0, DcoTable::coarse_codes - 1, "coarse");
        const int fine   = table_integer(fields[2], where, 0, DcoTable::fine_units, "fine");
        if (fine != 0 && fine != DcoTable::fine_units)
            throw ModelError(where + ": fine must be 0 or 32");
        const double f = parse_number(fields[3], where);
        if (f <= 0)
            throw ModelError(where + ": f_mhz must be positive");
        bool& mark = seen[band][coarse][fine == 0 ? 0 : 1];
        if (mark)
            throw ModelError(where + ": band " + fields[0] + " coarse " + fields[1] + " fine "
                             + fields[2] + " is given twice");
        mark = true;
        (fine == 0 ? table.f0 : table.f32)[band][coarse] = f;
    }

    if (!header)
        throw ModelError(source + ": no header 'band coarse fine f_mhz'");
    for (int band = 0; band < DcoTable::bands; ++band)
        for (int coarse = 0; coarse < DcoTable::coarse_codes; ++coarse) {
            const std::string code = "band " + std::to_string(band) + " coarse " + std::to_string(coarse);
            if (!seen[band][coarse][0] || !seen[band][coarse][1])
                throw ModelError(source + ": " + code + " lacks fine 0 or fine 32");
            if (table.f32[band][coarse] <= table.f0[band][coarse])
                throw ModelError(source + ": " + code + " is not faster at fine 32 than at fine 0");
        }
    return table;
}

DcoTable read_dco_table(const std::string& path)
{
    return parse_dco_table(read_text(path, "DCO table"), path);
}

double scenario_mhz(const DcoTable& table, const Scenario& scenario, int band, int coarse,
                    double fine, double celsius)
{
    const int    from = std::clamp(coarse - scenario.step_error_centre, -8, 8);
    const double step = 1 + table.fine_step(band, coarse) * scenario.step_error * from;
    const double warmer = celsius - 27;
    const double drift = 1 + (scenario.temp_ppm_per_c * warmer + scenario.temp_ppm_per_c2 * warmer * warmer) * 1e-6;
    const double bands = std::pow(1 + scenario.band_error, band - scenario.band_error_from);
    return table.mhz(band, coarse, fine) * scenario.scale * step * drift * bands;
}

// ---------------------------------------------------------------- measured drift

std::vector<CornerDrift> read_corner_drift(const std::string& path)
{
    std::vector<CornerDrift> drifts;
    std::vector<std::string> names;
    parse_entries(read_text(path, "drift file"), path, names,
                  [&](const std::string& key, const std::string& value, const std::string& where) {
        const auto cut = key.find('_');
        if (cut == std::string::npos || cut == 0)
            return false;
        const std::string corner = key.substr(0, cut), end = key.substr(cut + 1);
        if (end != "cold_pct" && end != "hot_pct")
            return false;
        auto found = std::find_if(drifts.begin(), drifts.end(),
                                  [&](const CornerDrift& d) { return d.corner == corner; });
        if (found == drifts.end()) {
            drifts.push_back({corner, std::nan(""), std::nan("")});
            found = drifts.end() - 1;
        }
        (end == "cold_pct" ? found->cold_pct : found->hot_pct) = parse_number(value, where);
        return true;
    });
    if (drifts.empty())
        throw ModelError(path + ": no corner drift");
    for (const CornerDrift& d : drifts)
        if (std::isnan(d.cold_pct) || std::isnan(d.hot_pct))
            throw ModelError(path + ": corner " + d.corner + " needs both cold_pct and hot_pct");
    return drifts;
}

void drift_terms(const CornerDrift& drift, double& ppm_per_c, double& ppm_per_c2)
{
    // d(x) = a x + b x^2 through x = -67 and x = 98 C from 27 C
    const double x1 = -67, x2 = 98;
    const double d1 = drift.cold_pct * 1e4, d2 = drift.hot_pct * 1e4;
    const double det = x1 * x2 * x2 - x2 * x1 * x1;
    ppm_per_c  = (d1 * x2 * x2 - d2 * x1 * x1) / det;
    ppm_per_c2 = (x1 * d2 - x2 * d1) / det;
}

// ---------------------------------------------------------------- run

namespace {

// Tri-state phase-frequency detector with an output latch. An edge pair
// sets the latch by the order of its edges, and a pair still open at the
// sample gives the order of the edge that opened it.
class Pfd {
public:
    Pfd(double dead_zone_s, double offset_s) : dead_zone_s_(dead_zone_s), offset_s_(offset_s) {}

    void clear()
    {
        state_ = State::idle;
        latch_ = false;
    }

    void reference(double time_s)
    {
        if (state_ == State::divided_first)
            complete(first_s_, time_s);
        else if (state_ == State::idle) {
            state_ = State::reference_first;
            first_s_ = time_s;
        }
    }

    void divided(double time_s)
    {
        if (state_ == State::reference_first)
            complete(time_s, first_s_);
        else if (state_ == State::idle) {
            state_ = State::divided_first;
            first_s_ = time_s;
        }
    }

    bool sample() const
    {
        if (state_ == State::reference_first)
            return true;
        if (state_ == State::divided_first)
            return false;
        return latch_;
    }

private:
    enum class State { idle, reference_first, divided_first };

    void complete(double divided_s, double reference_s)
    {
        const double beyond = divided_s - reference_s - offset_s_;
        if (beyond > dead_zone_s_ / 2)
            latch_ = true;
        else if (beyond < -dead_zone_s_ / 2)
            latch_ = false;
        state_ = State::idle;
    }

    double dead_zone_s_;
    double offset_s_;
    State  state_   = State::idle;
    double first_s_ = 0;
    bool   latch_   = false;
};

double interpolate(const std::vector<TemperaturePoint>& points, double cycle)
{
    if (points.empty())
        return 27;
    if (cycle <= points.front().cycle)
        return points.front().celsius;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (cycle <= points[i].cycle) {
            const auto& a = points[i - 1];
            const auto& b = points[i];
            return a.celsius + (b.celsius - a.celsius) * (cycle - a.cycle) / (b.cycle - a.cycle);
        }
    return points.back().celsius;
}

}  // namespace

SystemResult run_system(const LoopParams& params, const DcoTable& table, const Scenario& scenario)
{
    if (scenario.cycles < 1)
        throw ModelError("a run needs at least one cycle");
    for (std::size_t i = 1; i < scenario.temperature.size(); ++i)
        if (scenario.temperature[i].cycle <= scenario.temperature[i - 1].cycle)
            throw ModelError("the temperature points must come in rising cycles");

    const double ref_period = 1e-6 / params.ref_mhz;
    const double restart_delay = params.restart_delay_ps * 1e-12;

    // repeats of an undecided frame in helvo_ctrl
    constexpr int frame_repeats = 2;

    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vhelvo_ctrl>(context.get());
    reset_logic(*top);
    std::unique_ptr<RingNoise> ring;
    if (scenario.noise)
        ring = std::make_unique<RingNoise>(*scenario.noise);

    // ------------------------------------------------------------ oscillator and divider
    struct Change {
        double time_s;
        Code   code;
    };
    Code                code = read_code(*top);
    std::vector<Change> pending;
    bool                running = false;
    double              now = 0, phase = 0, hz = 0;
    bool                counting = false;
    double              next_edge = 0;
    int                 n_div = 12 + top->n_div;
    std::vector<double> divided_edges;
    Pfd                 pfd(params.dead_zone_ps * 1e-12, params.offset_ps * 1e-12);
    bool                pfd_enabled = false;

    auto frequency = [&](const Code& at, double time_s) {
        const double cycle = time_s / ref_period;
        const double celsius = interpolate(scenario.temperature, cycle);
        double mhz = scenario_mhz(table, scenario, at.band, at.coarse,
                                  at.fine + params.prop_weight_units * at.prop, celsius);
        if (scenario.jump_cycle >= 0 && cycle >= scenario.jump_cycle)
            mhz *= 1 + scenario.jump_ppm * 1e-6;
        return mhz * 1e6;
    };

    // The ring's random phase over a segment is spread evenly across it.
    auto segment = [&](double time_s) {
        if (running) {
            const double span = time_s - now;
            const double rate = ring && span > 0 ? hz + ring->advance(span) / span : hz;
            const double end_phase = phase + rate * span;
            while (counting && next_edge <= end_phase) {
                const double edge = now + (next_edge - phase) / rate;
                divided_edges.push_back(edge);
                if (pfd_enabled)
                    pfd.divided(edge);
                next_edge += n_div;
            }
            phase = end_phase;
        }
        now = time_s;
    };

    auto advance = [&](double time_s) {
        while (!pending.empty() && pending.front().time_s <= time_s) {
            segment(pending.front().time_s);
            code = pending.front().code;
            if (running)
                hz = frequency(code, now);
            pending.erase(pending.begin());
        }
        segment(time_s);
        if (running)
            hz = frequency(code, now);
    };

    // ------------------------------------------------------------ reference cycles
    SystemResult result;
    Code loaded = code;
    bool div_run = false;
    std::size_t access = 0, level = 0;
    int tentative = -1;
    std::vector<double> reference_edges;

    auto reference_time = [&](int k) {
        double t = k * ref_period;
        if (scenario.ref_step_cycle >= 0 && k >= scenario.ref_step_cycle)
            t += scenario.ref_step_ps * 1e-12;
        return t;
    };
    auto reference_stopped = [&](int k) {
        return scenario.ref_stop_cycle >= 0 && k >= scenario.ref_stop_cycle
               && k < scenario.ref_stop_cycle + scenario.ref_stop_cycles;
    };

    top->rst_n = 1;
    for (int k = 0; k < scenario.cycles; ++k) {
        const double rise = reference_time(k);
        CycleState state;

        if (reference_stopped(k)) {
            advance(rise + ref_period);
            reference_edges.push_back(-1);
            result.cycles.push_back(result.cycles.empty() ? state : result.cycles.back());
            result.cycles.back().compared = false;
            result.cycles.back().decision = -1;
            result.div_words.push_back(top->div_words);
            continue;
        }

        // rising edge
        advance(rise);
        state.dco_mhz = running ? hz / 1e6 : 0;
        if (div_run && pfd_enabled)
            pfd.reference(rise);
        reference_edges.push_back(div_run ? rise : -1);

        while (level < scenario.levels.size() && scenario.levels[level].cycle <= k)
            top->level_sync = scenario.levels[level++].level & 3;
        bool write = false;
        while (access < scenario.accesses.size() && scenario.accesses[access].cycle <= k) {
            const RegisterAccess& one = scenario.accesses[access++];
            top->reg_addr = one.addr & 15;
            top->reg_wdata = one.data & 255;
            top->reg_we = one.write;
            top->eval();
            if (one.write)
                write = true;
            else
                result.reads.push_back(top->reg_rdata);
        }
        top->clk_ref = 1;
        top->eval();
        if (write) {
            top->reg_we = 0;
            top->eval();
        }

        if (top->dco_en && !running) {
            running = true;
            now = rise;
            phase = scenario.start_phase;
            hz = frequency(code, rise);
        } else if (!top->dco_en && running) {
            running = false;
            counting = false;
        }

        // The divider counts from the first DCO edge after its release.
        if (top->div_run && !div_run) {
            advance(rise + restart_delay);
            n_div = 12 + top->n_div;
            counting = running;
            next_edge = std::floor(phase) + 1 + n_div - params.first_short_periods;
            pfd.clear();
            pfd_enabled = true;
            result.frames.push_back({k, code.band, code.coarse, code.fine, hz / 1e6});
            if (top->rootp->helvo_ctrl__DOT__fine_mode && result.fine_start_cycle < 0)
                result.fine_start_cycle = k;
        } else if (!top->div_run && div_run) {
            counting = false;
            pfd.clear();
            pfd_enabled = false;
        }
        div_run = top->div_run;

        // falling edge, decision and load
        const double fall = rise + ref_period / 2;
        advance(fall);
        const bool late = pfd_enabled && pfd.sample();
        top->bb_late = late;

        // The frame's last sample, as the logic sees it before the edge: its
        // last samples agree, or it was the last repeat. A frame late all
        // through keeps its bit for now, and a later slow frame of the same
        // search decides it.
        top->eval();
        const auto* root = top->rootp;
        if (root->helvo_ctrl__DOT__frame_done && !result.frames.empty()) {
            if (root->helvo_ctrl__DOT__bit_confirmed && tentative >= 0) {
                result.frames[tentative].decided = true;
                result.frames[tentative].slow = true;
            }
            if (root->helvo_ctrl__DOT__frame_tentative) {
                tentative = static_cast<int>(result.frames.size()) - 1;
            } else {
                result.frames.back().decided = root->helvo_ctrl__DOT__frame_agree
                                               || root->helvo_ctrl__DOT__repeats == frame_repeats;
                result.frames.back().slow = late;
            }
        }
        top->clk_ref = 0;
        top->eval();

        const Code next = read_code(*top);
        if (next != loaded) {
            pending.push_back({fall + params.dac_delay_ns * 1e-9, next});
            loaded = next;
        }

        state.band = next.band;
        state.coarse = next.coarse;
        state.fine = next.fine;
        state.prop = next.prop;
        state.decision = late;
        state.lock = top->lock;
        state.lost = top->lost;
        state.cal_fail = top->cal_fail;
        state.div_run = top->div_run;
        state.out_run = top->out_run;
        state.integral = top->rootp->helvo_ctrl__DOT__integral;
        state.acquire = top->rootp->helvo_ctrl__DOT__acquire;
        result.cycles.push_back(state);
        result.div_words.push_back(top->div_words);

        if (top->lock && result.lock_cycle < 0) {
            result.lock_cycle = k;
            result.lock_us = fall * 1e6;
        }
        if (scenario.stop_after_lock >= 0 && result.lock_cycle >= 0
            && k >= result.lock_cycle + scenario.stop_after_lock)
            break;
    }
    top->final();
    result.target_mhz = (12 + top->n_div) * params.ref_mhz;

    // time error of each reference edge against the nearest divided edge
    std::size_t j = 0;
    for (std::size_t k = 0; k < reference_edges.size(); ++k) {
        const double edge = reference_edges[k];
        if (edge < 0 || divided_edges.empty())
            continue;
        while (j + 1 < divided_edges.size()
               && std::fabs(divided_edges[j + 1] - edge) <= std::fabs(divided_edges[j] - edge))
            ++j;
        const double error = divided_edges[j] - edge;
        if (std::fabs(error) < ref_period / 2) {
            result.cycles[k].error_ps = error * 1e12;
            result.cycles[k].compared = true;
        }
    }
    return result;
}

}  // namespace helvo
