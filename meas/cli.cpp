// ============================================================================
// cli.cpp : subcommands of helvo_meas
// ============================================================================
#include "helvo_meas.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace helvo {

namespace {

const char* const usage =
    "usage: helvo_meas COMMAND FILE [options]\n"
    "  freq      FILE --sig NAME --level V --from T0 --to T1\n"
    "  windows   FILE --sig NAME --level V --windows WFILE\n"
    "  periods   FILE --sig NAME --level V [--from T0 --to T1]\n"
    "  duty      FILE --sig NAME --level V [--from T0 --to T1]\n"
    "  tie       FILE --sig NAME --level V --period T [--from T0 --to T1]\n"
    "  ppm       FILE --sig NAME --level V --target-mhz F --from T0 --to T1\n"
    "  power     FILE --cur NAME --volts V [--from T0 --to T1]\n"
    "  minperiod FILE --sig NAME --level V --unit T [--from T0 --to T1]\n"
    "  edges     FILE --sig NAME --level V [--from T0 --to T1]\n"
    "  errors    FILE --sig NAME --ref NAME --level V [--from T0 --to T1]\n"
    "  dcoerrors FILE --sig NAME --div NAME --ref NAME --level V --lag T [--from T0 --to T1]\n"
    "  settle    FILE --sig NAME --from T0 --to T1 --tol X\n"
    "  reach     FILE --sig NAME --from T0 --to T1 --frac X\n"
    "  settleworst FILE --sig NAME --edges T0,T1,.. --span T --tol X\n"
    "  unitsettle FILE --sig NAME[,NAME..] --edges T0,T1,.. --span T --frac X\n"
    "            (X of the step at the first edge, the worst of every signal and edge)\n"
    "  drift     FILE --base FILE --sig NAME --level V --from T0 --to T1 [--max-step T]\n"
    "  dacplan   OUT  (writes the sparse DC sweep's code source)\n"
    "  dacsteps  TABLE --sig NAME  (the full table only)\n"
    "  dactop    TABLE --sig NAME  (the full table only)\n"
    "  dacunit   TABLE --sig NAME [--code NAME] --band B --coarse C [--frac X]\n"
    "  dcopoints TABLE --sig NAME [--code NAME] --count N --gain-low G --gain-high G [--knee A]\n"
    "  driftpoints TABLE --sig NAME [--code NAME] --band B --coarse C --fine F --gain-low G\n"
    "            --gain-high G [--knee A]  (the code at the run's temperature and at 27 C)\n"
    "  dcofreq   TABLE --sig NAME [--code NAME] --points PFILE --lock-min F --lock-max F\n"
    "  dcotable  TABLE --sig NAME [--code NAME] --points PFILE\n"
    "  dcotune   TABLE --sig NAME [--code NAME] --points PFILE --target-mhz F --gain-low G\n"
    "            --gain-high G [--knee A] [--miss fail|nearest]\n"
    "            [--exponent E]  (one or two points give a power law, of exponent E for one)\n"
    "            (--code NAME: a sparse sweep, its column NAME holding each row's code)\n"
    "  spacing   FILE --sig P0,P1,.. --level V [--from T0 --to T1]\n"
    "  swing     FILE --sig P0,P1,.. --level V [--from T0 --to T1]\n"
    "  interpolate FILE --target-mhz F\n"
    "  nearest   FILE --target-mhz F\n"
    "  divplan   SEQUENCE --period T --release T0 --workers N --vdd V --out DIR\n"
    "            --save VECTORS [--drive schedule|cycles]\n"
    "  divcheck  FILE --schedule SFILE --sig NAME --ref NAME --level V [--select S0,..,S7]\n"
    "            [--max-step T]\n"
    "  divcheck  FILE --cycles CFILE --release T0 --sig NAME --ref NAME --level V [--max-step T]\n"
    "            [--min-steps N]  (50 time steps a DCO period unless N is given)\n"
    "  divworst  RESULT...\n"
    "  skew      FILE --sig NAME --ref NAME --level V [--from T0 --to T1]\n"
    "  lag       FILE --sig NAME --ref NAME --level V [--from T0 --to T1]\n"
    "  sample    FILE --sig NAME --clock NAME --level V --edge rise|fall [--from T0 --to T1]\n"
    "  code      FILE --target-mhz F\n"
    "  mean      FILE --sig NAME [--from T0 --to T1]\n"
    "  count     FILE --sig NAME --ref NAME --level V [--from T0 --to T1]\n"
    "  edgecount FILE --sig NAME --start NAME --level V --at T\n"
    "  firstedge FILE --sig NAME --clock NAME --ref NAME --release NAME --start NAME --level V\n"
    "            --n N  (one line a release)\n"
    "  firstworst RESULT...\n"
    "  stopcheck FILE --sig NAME --run NAME --ref NAME --level V --ratios R,R,..\n"
    "  nthedge   FILE --sig NAME --start NAME --level V --count K [--raw VECTOR]\n"
    "  codegain  GAIN_TABLE --coarse C --fine F\n"
    "  slewagree ERRORS --trace MODEL_TRACE\n"
    "  stepagree ERRORS --trace MODEL_TRACE\n"
    "  neighbours TABLE --sig NAME --band B --gain GAIN_TABLE\n"
    "  lockfreq  ERRORS --codes CODES --n N --share X --gain-ppm G [--cycles K]\n"
    "  slewmodel MODEL_TRACE\n"
    "  settled   FILE --sig NAME --mark NAME --ref NAME --level V --periods N --target-mhz F\n"
    "  correction FILE --sig NAME --clock NAME --decision NAME --level V --delay T [--from T0 --to T1]\n"
    "  dcogain   TABLE --sig NAME [--code NAME] --points PFILE --target-mhz F\n"
    "  propweight SWEEP --table TABLE --sig NAME --band B --coarse C --fine F\n"
    "  pfdplan   OUT (--deltas D0,D1,.. | --between LOW,HIGH --step S) --cycle T --preset T\n"
    "  pfdread   FILE --plan PLAN --sig NAME --vdd V\n"
    "  pfdzone   DECISIONS...\n"
    "  isf       REF --kicked FILE --kick NAME --node NAME --edges A,B,.. --level V --out TABLE\n"
    "            [--bias NAME=COLUMN,.. --bias-out FILE]\n"
    "  phasenoise TABLE --noise FILE --nodes N --flicker-at F\n"
    "  tunenoise NOISE --gain-hz-per-a G --white-at F --flicker-at F [--leave-out NAME,..]\n"
    "            [--devices FILE] [--op FILE]\n"
    "  pnsum     FIGURES --parts NAME,NAME,.. --name NAME\n"
    "  bracket   POINTS --target-mhz F  (the points of the next search run)\n"
    "  jitplan   SEQUENCE --period T --release T0 --vdd V --out DIR\n"
    "  mismatch  FILE --schedule SFILE --sig NAME --fallback NAME --phases P0,..,P7 --level V\n"
    "            --from T0 --rotating R,.. --fallback-ratios R,.. --relation R,.. [--table OUT]\n"
    "            [--mux NAME --select S0,..,S7]\n"
    "  ripple    FILE --sig NAME --level V --trough T0,T1 --crest T0,T1 --step T --tol T\n"
    "            [--swing V]\n";

double to_double(const std::string& text, const std::string& what)
{
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE)
        throw MeasError(what + ": not a number: '" + text + "'");
    return value;
}

// ---------------------------------------------------------------- options

struct Options {
    std::map<std::string, std::string> values;

    bool has(const std::string& key) const { return values.count(key) != 0; }

    const std::string& text(const std::string& key) const
    {
        const auto found = values.find(key);
        if (found == values.end())
            throw MeasError("missing option --" + key);
        return found->second;
    }

    double real(const std::string& key) const
    {
        return to_double(text(key), "--" + key);
    }

    Window window(bool required) const
    {
        Window window;
        if (required || has("from"))
            window.from = real("from");
        if (required || has("to"))
            window.to = real("to");
        if (window.to <= window.from)
            throw MeasError("--to must be later than --from");
        return window;
    }
};

Options parse_options(const std::vector<std::string>& args, size_t first)
{
    static const char* const known[] = {"sig",    "level", "from",       "to",
                                        "windows", "period", "target-mhz",
                                        "cur",    "volts", "unit",       "ref",
                                        "tol",    "frac",  "count",      "gain-low",
                                        "gain-high", "knee", "points", "lock-min", "lock-max",
                                        "max-step", "band", "coarse",
                                        "release", "workers", "vdd", "out",
                                        "schedule", "select", "cycles", "drive", "save", "min-steps",
                                        "clock",  "edge",  "mark", "periods",
                                        "decision", "delay", "exponent",
                                        "kicked", "kick", "node", "edges", "bias", "bias-out",
                                        "noise", "nodes", "flicker-at",
                                        "gain-hz-per-a", "white-at", "leave-out", "devices", "op",
                                        "parts", "name",
                                        "start",  "at",    "raw",   "fine", "trace", "code",
                                        "span",   "base",  "miss",  "gain",
                                        "table",  "deltas", "between", "step", "cycle",
                                        "preset", "plan",
                                        "codes",  "n",     "share", "gain-ppm", "cycles",
                                        "div",    "lag",
                                        "fallback", "phases", "rotating", "fallback-ratios",
                                        "relation", "trough", "crest", "swing", "mux", "run", "ratios"};
    Options options;
    for (size_t i = first; i < args.size(); i += 2) {
        const std::string& flag = args[i];
        if (flag.rfind("--", 0) != 0)
            throw MeasError("unexpected argument '" + flag + "'");
        const std::string key = flag.substr(2);
        bool valid = false;
        for (const char* name : known)
            valid = valid || key == name;
        if (!valid)
            throw MeasError("unknown option " + flag);
        if (i + 1 >= args.size())
            throw MeasError("option " + flag + " needs a value");
        options.values[key] = args[i + 1];
    }
    return options;
}

std::vector<std::string> name_list(const std::string& text)
{
    std::vector<std::string> names;
    std::string name;
    std::istringstream stream(text);
    while (std::getline(stream, name, ','))
        names.push_back(name);
    if (text.empty() || text.back() == ',')
        names.push_back("");
    for (const auto& each : names)
        if (each.empty())
            throw MeasError("--sig: empty name in '" + text + "'");
    return names;
}

std::vector<double> number_list(const Options& options, const std::string& key)
{
    std::vector<double> numbers;
    for (const auto& text : name_list(options.text(key)))
        numbers.push_back(to_double(text, "--" + key));
    return numbers;
}

std::vector<double> rising_of(const Table& table, const Options& options,
                              const Window& window)
{
    return rising_edges(table.time(), table.column(options.text("sig")),
                        options.real("level"), window);
}

// ---------------------------------------------------------------- DAC tables

// The DAC table of every code, or the sparse sweep's points expanded to
// every code, when the table names its code column.
DacTable load_dac(const Table& table, const Options& options)
{
    if (options.has("code"))
        return expand(dac_points(table, options.text("sig"), options.text("code")));
    return dac_table(table, options.text("sig"));
}

// The sparse sweep's code source: a behavioural source that maps the swept
// index to each code in turn, for the deck to include.
void write_dac_plan(const std::string& path, std::ostream& out)
{
    const auto codes = sparse_codes();
    std::ofstream file(path);
    if (!file)
        throw MeasError(path + ": cannot write");
    file << "* sparse DC sweep codes, generated by helvo_meas dacplan\n"
         << ".param last_index = " << codes.size() - 1 << "\n"
         << "Bcode    code     0        v = pwl(v(index)";
    for (size_t i = 0; i < codes.size(); ++i)
        file << (i % 8 == 0 ? "\n+        " : " ") << ", " << i << "," << codes[i];
    file << ")\n";
    if (!file)
        throw MeasError(path + ": write failed");
    out << codes.size() << "\n";
}

// ---------------------------------------------------------------- window file

std::vector<Window> read_windows(const std::string& path)
{
    std::vector<Window> windows;
    for (const auto& row : read_number_rows(path, "window file", 2, "t0 t1")) {
        const Window window{row.values[0], row.values[1]};
        if (window.to <= window.from)
            throw MeasError(row.where + ": t1 must be later than t0");
        windows.push_back(window);
    }
    if (windows.empty())
        throw MeasError(path + ": no windows");
    return windows;
}

// ---------------------------------------------------------------- transient points

// One line "point band coarse fine isum from stop step" for the transient
// deck, the point coded band * 4096 + fine * 64 + coarse, plus 32768 for a
// run at 27 C. The step gives 55 points a period at the fastest frequency
// that the gain range allows, and the window three periods at the slowest
// after one period of start, since the ring settles within its first period.
// The ring's frequency a unit of current falls at high currents, so above
// the knee current (--knee) the slowest frequency is taken at the knee: f
// still rises with the current there.
constexpr int room_offset = 32768;

std::string point_line(int band, int coarse, int fine, double isum,
                       const Options& options, int offset = 0)
{
    const double gain_low = options.real("gain-low");
    const double gain_high = options.real("gain-high");
    if (!(gain_low > 0) || !(gain_high >= gain_low))
        throw MeasError("--gain-low and --gain-high must be positive and ordered");
    const double knee = options.has("knee") ? options.real("knee") : isum;
    if (!(knee > 0))
        throw MeasError("--knee must be positive");
    const double f_low = gain_low * std::min(isum, knee);
    const double f_high = gain_high * isum;
    const double from = std::max(2e-9, 1 / f_low);
    std::ostringstream line;
    line << offset + band * 4096 + fine * 64 + coarse << " " << band << " " << coarse << " "
         << fine << " " << number(isum) << " " << number(from) << " "
         << number(from + 3 / f_low) << " " << number(1 / (55 * f_high)) << "\n";
    return line.str();
}

// ---------------------------------------------------------------- divider bench

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError(path + ": cannot open file");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    if (!file || !(file << text))
        throw MeasError(path + ": cannot write file");
}

void divider_plan(const std::string& sequence_path, const Options& options,
                  std::ostream& out)
{
    const auto sequence = parse_sequence(read_text(sequence_path), sequence_path);
    const double workers = options.real("workers");
    if (workers != std::floor(workers) || workers < 1 || workers > 64)
        throw MeasError("--workers: expected a whole number from 1 to 64");
    const double period = options.real("period");
    const double release = options.real("release");
    const double vdd = options.real("vdd");
    if (!(vdd > 0))
        throw MeasError("--vdd must be positive");
    const std::string drive = options.has("drive") ? options.text("drive") : "schedule";
    if (drive != "schedule" && drive != "cycles")
        throw MeasError("--drive: expected 'schedule' or 'cycles', not '" + drive + "'");
    const std::string save = options.text("save");
    const auto plans = plan_workers(sequence, period, release, static_cast<int>(workers));

    const std::string dir = options.text("out");
    for (size_t w = 0; w < plans.size(); ++w) {
        const std::string folder = dir + "/w" + std::to_string(w);
        std::error_code error;
        std::filesystem::create_directories(folder, error);
        if (error)
            throw MeasError(folder + ": cannot create folder");
        if (drive == "schedule") {
            write_text(folder + "/schedule.txt", schedule_text(plans[w]));
            write_text(folder + "/drive.spice", drive_text(plans[w], vdd, release));
            write_text(folder + "/control.spice", schedule_control_text(save));
            out << "w" << w << " " << number(plans[w].back().stop) << "\n";
            continue;
        }

        // The stop time only bounds a run whose output stops.
        const auto states = cycle_states(plans[w], cycle_holds(plans[w]));
        const double tstop = release + 1.5 * period * cycle_span_periods(states) + 20e-9;
        write_text(folder + "/cycles.txt", cycles_text(states));
        write_text(folder + "/drive.spice", cycle_drive_text(states, vdd, release, tstop));
        write_text(folder + "/control.spice",
                   cycle_control_text(states, vdd, release, tstop, save));
        out << "w" << w << " " << number(tstop) << " " << states.size() << "\n";
    }
}

std::vector<std::string> split_names(const std::string& text)
{
    std::vector<std::string> names;
    std::string name;
    std::istringstream stream(text);
    while (std::getline(stream, name, ','))
        if (!name.empty())
            names.push_back(name);
    return names;
}

// The divider is judged on at least 50 time steps a DCO period unless the
// bench asks for fewer.
void check_steps(double period, const Options& options)
{
    if (!options.has("max-step"))
        return;
    double least = 50;
    if (options.has("min-steps")) {
        least = options.real("min-steps");
        if (least != std::floor(least) || least < 10)
            throw MeasError("--min-steps: expected a whole number of at least 10");
    }
    if (period < least * options.real("max-step"))
        throw MeasError("fewer than " + number(least) + " time steps a DCO period of " +
                        number(period) + " s");
}

// The router of the cycle drive changes state on the output's own rising
// edges after the release, which are counted here at the same level.
void cycle_check(const Table& table, const Options& options, std::ostream& out)
{
    const std::string cycles_path = options.text("cycles");
    const auto states = parse_cycles(read_text(cycles_path), cycles_path);
    const double level = options.real("level");
    const Window run_window{options.real("release"), 1e300};

    const auto reference = rising_edges(table.time(), table.column(options.text("ref")),
                                        level, run_window);
    const double period = 1 / mean_frequency_hz(reference);
    check_steps(period, options);
    const auto& signal = table.column(options.text("sig"));
    const auto rising = rising_edges(table.time(), signal, level, run_window);
    const auto falling = falling_edges(table.time(), signal, level, run_window);

    out << "period " << number(period) << "\n";
    for (const auto& entry : judge_cycles(states, rising, falling, period))
        out << "setting " << entry.index << " " << (entry.fallback ? "fb" : "rot") << " "
            << number(entry.ratio) << " " << number(entry.result.ratio) << " "
            << number(entry.result.duty_pct) << " " << (entry.result.error ? 1 : 0) << "\n";
    out << "shortest " << shortest_period_eighths(rising, period) << "\n";
}

void divider_check(const Table& table, const Options& options, std::ostream& out)
{
    if (options.has("cycles")) {
        cycle_check(table, options, out);
        return;
    }
    const std::string schedule_path = options.text("schedule");
    const auto plan = parse_schedule(read_text(schedule_path), schedule_path);
    const double level = options.real("level");
    const Window run_window{plan.front().start, plan.back().stop};

    const auto reference = rising_edges(table.time(), table.column(options.text("ref")),
                                        level, run_window);
    const double period = 1 / mean_frequency_hz(reference);
    check_steps(period, options);
    const auto& signal = table.column(options.text("sig"));
    const auto rising = rising_edges(table.time(), signal, level, run_window);
    const auto falling = falling_edges(table.time(), signal, level, run_window);

    std::vector<const std::vector<double>*> select;
    if (options.has("select")) {
        const auto names = split_names(options.text("select"));
        if (names.size() != 8)
            throw MeasError("--select: expected eight column names, one a phase");
        for (const auto& name : names)
            select.push_back(&table.column(name));
    }

    out << "period " << number(period) << "\n";
    for (size_t k = 0; k < plan.size(); ++k) {
        const auto& setting = plan[k];
        if (k > 0)
            out << "change " << setting.index << " " << change_eighth(rising, setting.start) << "\n";
        if (k > 0 && !select.empty() && plan[k - 1].fallback != setting.fallback) {
            const auto& time = table.time();
            const size_t row = static_cast<size_t>(
                std::lower_bound(time.begin(), time.end(), setting.start) - time.begin());
            if (row >= time.size())
                throw MeasError("no sample at the change of mode " + std::to_string(setting.index));
            std::string phases;
            for (const auto* column : select)
                phases += (*column)[row] >= level ? '1' : '0';
            out << "mode " << setting.index << " " << phases << "\n";
        }
        if (!setting.judged)
            continue;
        const auto result = judge_setting(setting, rising, falling, period);
        out << "setting " << setting.index << " " << (setting.fallback ? "fb" : "rot") << " "
            << number(setting.ratio) << " " << number(result.ratio) << " "
            << number(result.duty_pct) << " " << (result.error ? 1 : 0) << "\n";
    }
    out << "shortest " << shortest_period_eighths(rising, period) << "\n";
}

// ---------------------------------------------------------------- feedback divider releases

// Lines of firstedge: n clock_s reference_s periods delay_s late_s, then
// the steady periods in clock periods.
void first_edge_worst(const std::vector<std::string>& paths, std::ostream& out)
{
    if (paths.empty())
        throw MeasError("no result files");
    std::vector<Release> releases;
    for (const auto& path : paths) {
        const size_t before = releases.size();
        for (const auto& row : data_rows(read_text(path), path)) {
            if (row.fields.size() < 6)
                throw MeasError(row.where + ": expected n clock_s reference_s periods delay_s late_s"
                                " and the steady periods");
            std::vector<double> values;
            for (const auto& field : row.fields)
                values.push_back(to_double(field, row.where));
            Release one;
            one.n_div = static_cast<int>(values[0]);
            one.periods = static_cast<long>(values[3]);
            if (one.n_div != values[0] || one.periods != values[3] || one.n_div < 1 || !(values[1] > 0))
                throw MeasError(row.where + ": n and periods must be whole and n and the clock positive");
            one.clock_s = values[1];
            one.reference_s = values[2];
            one.delay_s = values[4];
            one.late_s = values[5];
            one.steady.assign(values.begin() + 6, values.end());
            releases.push_back(one);
        }
        if (releases.size() == before)
            throw MeasError(path + ": no releases");
    }
    const auto figures = first_edge_figures(releases);
    out << "first_edge_releases = " << figures.releases << "\n"
        << "first_edge_count_error = " << figures.count_error << "\n"
        << "first_edge_short_periods = " << figures.short_periods << "\n"
        << "first_edge_late_min_ps = " << number(figures.late_min_s * 1e12) << "\n"
        << "first_edge_late_max_ps = " << number(figures.late_max_s * 1e12) << "\n"
        << "first_edge_delay_max_ps = " << number(figures.delay_max_s * 1e12) << "\n"
        << "first_edge_restart_ps = " << number(figures.restart_s * 1e12) << "\n"
        << "steady_periods = " << figures.steady_periods << "\n"
        << "period_errors = " << figures.steady_errors << "\n";
}

void divider_worst(const std::vector<std::string>& paths, std::ostream& out)
{
    if (paths.empty())
        throw MeasError("no result files");
    std::vector<SettingResult> results;
    std::set<long> seen;
    std::set<int> words;
    long shortest = -1;
    for (const auto& path : paths) {
        std::istringstream text(read_text(path));
        std::string line;
        long line_number = 0;
        bool has_shortest = false;
        while (std::getline(text, line)) {
            ++line_number;
            std::istringstream fields(line);
            std::string key;
            if (!(fields >> key))
                continue;
            const std::string where = path + ":" + std::to_string(line_number);
            std::vector<std::string> rest;
            std::string field;
            while (fields >> field)
                rest.push_back(field);
            if (key == "setting") {
                if (rest.size() != 6)
                    throw MeasError(where + ": expected a setting line of 6 fields");
                const long index = std::lround(to_double(rest[0], where));
                if (!seen.insert(index).second)
                    throw MeasError(where + ": setting " + rest[0] + " is judged twice");
                if (rest[1] != "rot" && rest[1] != "fb")
                    throw MeasError(where + ": expected 'rot' or 'fb', not '" + rest[1] + "'");
                try {
                    words.insert(ratio_word(rest[1] == "fb", to_double(rest[2], where)));
                } catch (const MeasError& error) {
                    throw MeasError(where + ": " + error.what());
                }
                SettingResult result;
                result.ratio = to_double(rest[3], where);
                result.duty_pct = to_double(rest[4], where);
                result.error = to_double(rest[5], where) != 0;
                results.push_back(result);
            } else if (key == "shortest") {
                if (rest.size() != 1)
                    throw MeasError(where + ": expected 'shortest N'");
                const long eighths = std::lround(to_double(rest[0], where));
                shortest = shortest < 0 ? eighths : std::min(shortest, eighths);
                has_shortest = true;
            } else if (key != "period" && key != "change" && key != "mode") {
                throw MeasError(where + ": unknown line '" + key + "'");
            }
        }
        if (!has_shortest)
            throw MeasError(path + ": no 'shortest' line");
    }
    const auto summary = summarise(results, shortest);
    if (duty_rows_covered(words)) {
        out << "duty_min_pct = " << number(summary.duty_min_pct) << "\n";
        out << "duty_max_pct = " << number(summary.duty_max_pct) << "\n";
    }
    out << "min_period_eighths = " << summary.shortest_eighths << "\n";
    out << "ratio_errors = " << summary.ratio_errors << "\n";
    out << "settings = " << results.size() << "\n";
}

// ---------------------------------------------------------------- phase mismatch

Window window_pair(const Options& options, const std::string& key)
{
    const auto values = number_list(options, key);
    if (values.size() != 2 || !(values[1] > values[0]))
        throw MeasError("--" + key + ": expected T0,T1 with T1 later than T0");
    return {values[0], values[1]};
}

void jitter_plan(const std::string& sequence_path, const Options& options, std::ostream& out)
{
    const auto sequence = parse_sequence(read_text(sequence_path), sequence_path);
    const double release = options.real("release");
    const double vdd = options.real("vdd");
    if (!(vdd > 0))
        throw MeasError("--vdd must be positive");
    const auto plan = plan_jitter(sequence, options.real("period"), release);

    const std::string dir = options.text("out");
    std::error_code error;
    std::filesystem::create_directories(dir, error);
    if (error)
        throw MeasError(dir + ": cannot create folder");
    write_text(dir + "/schedule.txt", schedule_text(plan));
    write_text(dir + "/drive.spice", drive_text(plan, vdd, release));
    out << number(plan.back().stop) << "\n";
}

// Each setting is judged on the router clock, and a setting marked beside
// also on the fallback divider's output. The stage error comes from the
// phases of the same run.
void mismatch_check(const Table& table, const Options& options, std::ostream& out)
{
    const std::string schedule_path = options.text("schedule");
    const auto plan = parse_schedule(read_text(schedule_path), schedule_path);
    const double level = options.real("level");
    const Window run_window{options.real("from"), 1e300};

    std::vector<std::vector<double>> phases;
    for (const auto& name : name_list(options.text("phases")))
        phases.push_back(rising_edges(table.time(), table.column(name), level, run_window));
    const Spacing spacing = phase_spacing(phases);
    const double stage = stage_error(spacing);
    const int count = static_cast<int>(phases.size());

    const auto router = rising_edges(table.time(), table.column(options.text("sig")), level, Window{});
    const auto side = rising_edges(table.time(), table.column(options.text("fallback")), level, Window{});
    std::vector<JitterResult> results;
    for (const auto& setting : plan) {
        if (!setting.judged)
            continue;
        results.push_back(judge_jitter(setting, router, spacing.period_s, false));
        if (setting.beside)
            results.push_back(judge_jitter(setting, side, spacing.period_s, true));
    }

    const auto rotating = number_list(options, "rotating");
    const auto fallback = number_list(options, "fallback-ratios");
    const auto relation = number_list(options, "relation");
    const auto figures = mismatch_figures(results, stage, rotating, fallback, relation);

    // With the multiplexer's output and selects, each input's delay through
    // the multiplexer, from the first setting on.
    MuxDelays mux;
    const bool with_mux = options.has("mux");
    if (with_mux) {
        const Window divided{plan.front().start, 1e300};
        const auto edges = rising_edges(table.time(), table.column(options.text("mux")), level, divided);
        std::vector<std::vector<int>> bits;
        for (const auto& name : name_list(options.text("select")))
            bits.push_back(sample_bits(table.time(), table.column(name), level, edges));
        mux = mux_delays(edges, bits, phases, spacing.period_s);
    }

    if (options.has("table")) {
        std::ostringstream text;
        text << "setting path ratio steps eighths effective periods jitter_ps predicted_ps\n";
        for (const auto& result : results)
            text << result.index << " " << (result.beside ? "beside" : result.fallback ? "fallback" : "rotating")
                 << " " << number(result.ratio) << " " << result.switching.steps << " "
                 << result.switching.eighths << " " << result.switching.effective << " "
                 << result.periods << " " << number(result.jitter_s * 1e12) << " "
                 << number(predicted_jitter(stage, result.switching.effective, count) * 1e12) << "\n";
        if (with_mux) {
            text << "\ninput delay_ps edges\n";
            for (size_t k = 0; k < mux.delay_s.size(); ++k)
                text << k << " " << number(mux.delay_s[k] * 1e12) << " " << mux.count[k] << "\n";
        }
        write_text(options.text("table"), text.str());
    }

    out << "dco_mhz = " << number(1e-6 / spacing.period_s) << "\n"
        << "stage_error_ps = " << number(stage * 1e12) << "\n"
        << "rotating_jitter_rms_ps = " << number(figures.rotating_jitter_s * 1e12) << "\n"
        << "fallback_jitter_rms_ps = " << number(figures.fallback_jitter_s * 1e12) << "\n"
        << "relation_error_pct = " << number(figures.relation_error_pct) << "\n";
    if (with_mux)
        out << "mux_skew_pp_ps = " << number(mux.skew_pp_s * 1e12) << "\n";
}

// ---------------------------------------------------------------- supply ripple

void ripple_check(const Table& table, const Options& options, std::ostream& out)
{
    const auto rising = rising_of(table, options, Window{});
    const auto figures = ripple_figures(rising, window_pair(options, "trough"),
                                        window_pair(options, "crest"), options.real("step"),
                                        options.real("tol"));
    out << "period_dev_pp_ps = " << number(figures.deviation_pp_s * 1e12) << "\n"
        << "trough_period_ps = " << number(figures.trough_period_s * 1e12) << "\n"
        << "crest_period_ps = " << number(figures.crest_period_s * 1e12) << "\n"
        << "settle_ns = " << number(figures.settle_s * 1e9) << "\n";
    if (options.has("swing")) {
        const double swing = options.real("swing");
        if (!(swing > 0))
            throw MeasError("--swing must be positive");
        out << "sensitivity_ps_per_mv = "
            << number((figures.crest_period_s - figures.trough_period_s) * 1e12 / (swing * 1e3)) << "\n";
    }
}

// ---------------------------------------------------------------- ring noise

long whole_number(const Options& options, const std::string& key, long least)
{
    const double value = options.real(key);
    if (value != std::floor(value) || value < least)
        throw MeasError("--" + key + ": expected a whole number of at least " + std::to_string(least));
    return static_cast<long>(value);
}

void ring_isf(const Table& reference, const Options& options, std::ostream& out)
{
    IsfSettings settings;
    settings.node = options.text("node");
    settings.edge_columns = name_list(options.text("edges"));
    settings.level = options.real("level");
    settings.kick_column = options.text("kick");

    // bias points as NAME=COLUMN
    std::vector<std::string> bias_names;
    if (options.has("bias"))
        for (const auto& entry : name_list(options.text("bias"))) {
            const auto equal = entry.find('=');
            if (equal == std::string::npos || equal == 0 || equal + 1 == entry.size())
                throw MeasError("--bias: expected NAME=COLUMN, not '" + entry + "'");
            bias_names.push_back(entry.substr(0, equal));
            settings.bias_columns.push_back(entry.substr(equal + 1));
        }
    if (options.has("bias-out") && bias_names.empty())
        throw MeasError("--bias-out needs --bias");

    const Table kicked = read_table(options.text("kicked"));
    const IsfResult result = impulse_sensitivity(reference, kicked, settings);

    std::ostringstream table;
    table << "phase charge_c sensitivity_rad_per_c gamma";
    for (const auto& name : bias_names)
        table << " " << name;
    table << "\n";
    for (const auto& point : result.points) {
        table << number(point.phase) << " " << number(point.charge) << " " << number(point.sensitivity)
              << " " << number(point.gamma);
        for (double v : point.bias)
            table << " " << number(v);
        table << "\n";
    }
    write_text(options.text("out"), table.str());

    if (options.has("bias-out")) {
        std::ostringstream bias;
        bias << "* bias points of the kicked node, one a kick\n.control\n";
        for (size_t b = 0; b < bias_names.size(); ++b) {
            bias << "compose v_" << bias_names[b] << " values";
            for (const auto& point : result.points)
                bias << " " << number(point.bias[b]);
            bias << "\n";
        }
        bias << ".endc\n";
        write_text(options.text("bias-out"), bias.str());
    }

    out << "isf_kicks = " << result.points.size() << "\n"
        << "isf_f_mhz = " << number(result.f_hz * 1e-6) << "\n"
        << "node_swing_v = " << number(result.swing_v) << "\n"
        << "node_cap_ff = " << number(result.node_cap_f * 1e15) << "\n"
        << "qmax_fc = " << number(result.qmax_c * 1e15) << "\n"
        << "isf_rms = " << number(result.gamma_rms) << "\n"
        << "isf_dc = " << number(result.gamma_dc) << "\n";
}

void phase_noise(const Table& isf, const Options& options, std::ostream& out)
{
    const std::string path = options.text("noise");
    const auto noise = device_noise(read_text(path), path, options.real("flicker-at"));
    const auto result = ring_phase_noise(isf.column("phase"), isf.column("sensitivity_rad_per_c"), noise,
                                         static_cast<int>(whole_number(options, "nodes", 1)));
    out << "ring_node_white_a2hz = " << number(result.white_a2_per_hz) << "\n"
        << "ring_node_corner_hz = " << number(result.device_corner_hz) << "\n"
        << "ring_pn_white_1mhz_dbc = " << number(result.white_1mhz_dbc) << "\n"
        << "ring_pn_1mhz_dbc = " << number(result.total_1mhz_dbc) << "\n"
        << "ring_pn_corner_hz = " << number(result.corner_hz) << "\n";
}

void tune_noise(const std::string& path, const Options& options, std::ostream& out)
{
    const auto spectra = noise_spectra(read_text(path), path);
    if (spectra.size() != 1)
        throw MeasError(path + ": " + std::to_string(spectra.size()) + " spectra, expected one");
    TuneNoiseSettings settings;
    settings.gain_hz_per_a = options.real("gain-hz-per-a");
    settings.white_at_hz = options.real("white-at");
    settings.flicker_at_hz = options.real("flicker-at");
    if (options.has("leave-out"))
        settings.leave_out = name_list(options.text("leave-out"));
    const auto result = tune_path_noise(spectra.front(), settings);
    std::vector<double> tune_lines;
    if (options.has("op")) {
        const Table op = read_table(options.text("op"));
        if (op.time().size() != 1)
            throw MeasError(op.source + ": expected one operating point");
        tune_lines = {op.column("tunep").front(), op.column("tunen").front()};
    }

    if (options.has("devices")) {
        double kept = 0;
        for (const auto& device : result.devices)
            kept += device.a2_per_hz;
        std::ostringstream table;
        table << "device a2_per_hz share_pct\n";
        for (const auto& device : result.devices)
            table << device.name << " " << number(device.a2_per_hz) << " "
                  << number(100 * device.a2_per_hz / kept) << "\n";
        write_text(options.text("devices"), table.str());
    }

    out << "tune_gain_hz_per_a = " << number(settings.gain_hz_per_a) << "\n"
        << "tune_white_a2hz = " << number(result.white_a2_per_hz) << "\n"
        << "tune_pn_white_1mhz_dbc = " << number(result.white_1mhz_dbc) << "\n"
        << "tune_pn_1mhz_dbc = " << number(result.total_1mhz_dbc) << "\n"
        << "tune_pn_corner_hz = " << number(result.corner_hz) << "\n"
        << "tune_fit_over_db = " << number(result.fit_over_db) << "\n"
        << "tune_fit_under_db = " << number(result.fit_under_db) << "\n";
    if (!settings.leave_out.empty())
        out << "tune_left_out_db = " << number(result.left_out_db) << "\n";
    if (!tune_lines.empty())
        out << "tune_tunep_v = " << number(tune_lines[0]) << "\n"
            << "tune_tunen_v = " << number(tune_lines[1]) << "\n";
}

// Lines "name = value" as the benches print them; blank lines and lines
// that start with '#' are skipped.
std::map<std::string, double> read_figures(const std::string& path)
{
    std::map<std::string, double> figures;
    for (const auto& row : data_rows(read_text(path), path)) {
        if (row.fields.size() != 3 || row.fields[1] != "=")
            throw MeasError(row.where + ": expected 'name = value'");
        if (!figures.emplace(row.fields[0], to_double(row.fields[2], row.where)).second)
            throw MeasError(row.where + ": " + row.fields[0] + " is given twice");
    }
    return figures;
}

void phase_noise_sum(const std::string& path, const Options& options, std::ostream& out)
{
    const auto figures = read_figures(path);
    auto figure = [&](const std::string& name) {
        const auto found = figures.find(name);
        if (found == figures.end())
            throw MeasError(path + ": no figure " + name);
        return found->second;
    };
    std::vector<PhaseNoisePart> parts;
    for (const auto& part : name_list(options.text("parts")))
        parts.push_back({figure(part + "_pn_white_1mhz_dbc"), figure(part + "_pn_corner_hz")});
    const auto sum = sum_phase_noise(parts);
    const std::string name = options.text("name");
    out << name << "_pn_white_1mhz_dbc = " << number(sum.white_1mhz_dbc) << "\n"
        << name << "_pn_1mhz_dbc = " << number(sum.total_1mhz_dbc) << "\n"
        << name << "_pn_corner_hz = " << number(sum.corner_hz) << "\n";
}

// ---------------------------------------------------------------- detector zone

void detector_plan_file(const std::string& path, const Options& options, std::ostream& out)
{
    std::vector<double> deltas;
    if (options.has("deltas") == options.has("between"))
        throw MeasError("give either --deltas or --between");
    if (options.has("deltas")) {
        deltas = number_list(options, "deltas");
    } else {
        const auto ends = number_list(options, "between");
        if (ends.size() != 2)
            throw MeasError("--between: expected LOW,HIGH");
        deltas = detector_between(ends[0], ends[1], options.real("step"));
    }
    const double cycle = options.real("cycle");
    const auto plan = detector_plan(deltas, cycle, options.real("preset"));
    write_text(path, detector_stimulus(plan, cycle));
    out << detector_plan_text(plan);
}

void detector_zone_files(const std::vector<std::string>& paths, std::ostream& out)
{
    if (paths.empty())
        throw MeasError("no decision files");
    std::vector<DetectorBit> bits;
    for (const auto& path : paths)
        for (const auto& row : read_number_rows(path, "detector decisions", 2, "delta_s bit")) {
            const double bit = row.values[1];
            if (bit != 0 && bit != 1 && bit != -1)
                throw MeasError(row.where + ": a decision is 1, 0 or -1");
            bits.push_back({row.values[0], static_cast<int>(bit)});
        }
    const auto zone = detector_zone(bits);
    out << number(zone.low_s) << " " << number(zone.high_s) << " "
        << number(zone.dead_zone_s * 1e12) << " " << number(zone.offset_s * 1e12) << "\n";
}

// ---------------------------------------------------------------- slew agreement

// The transistor run's time errors come from the errors subcommand (cycle,
// reference edge, signal edge, error in s); the model's trace has a header
// line and the error in ps in its second column.
std::vector<double> model_errors(const std::string& trace_path)
{
    std::ifstream file(trace_path);
    if (!file)
        throw MeasError(trace_path + ": cannot open model trace");
    std::string header;
    std::getline(file, header);
    if (header.rfind("cycle error_ps", 0) != 0)
        throw MeasError(trace_path + ": not a model trace, its first line is '" + header + "'");
    std::ostringstream rest;
    rest << file.rdbuf();
    std::vector<double> errors;
    for (const auto& line : data_rows(rest.str(), trace_path)) {
        if (line.fields.size() < 2)
            throw MeasError(line.where + ": expected 'cycle error_ps ...'");
        errors.push_back(to_double(line.fields[1], line.where) * 1e-12);
    }
    return errors;
}

std::vector<double> measured_errors(const std::string& errors_path)
{
    std::vector<double> measured;
    for (const auto& row : read_number_rows(errors_path, "time errors", 4,
                                            "cycle reference_s signal_s error_s"))
        measured.push_back(row.values[3]);
    return measured;
}

void slew_agreement(const std::string& errors_path, const std::string& trace_path,
                    std::ostream& out)
{
    const std::vector<double> measured = measured_errors(errors_path);

    const double transistors = slew_cycles(measured);
    const double predicted = slew_cycles(model_errors(trace_path));
    out << number(transistors) << " " << number(predicted) << " "
        << number(100 * std::fabs(predicted - transistors) / transistors) << "\n";
}

// ---------------------------------------------------------------- subcommands

void dispatch(const std::string& command, const Table& table,
              const Options& options, std::ostream& out)
{
    if (command == "freq") {
        const auto rising = rising_of(table, options, options.window(true));
        const double f_hz = mean_frequency_hz(rising);
        if (options.has("max-step") && f_hz * options.real("max-step") > 1.0 / 50)
            throw MeasError("fewer than 50 time steps a period at " +
                            number(f_hz / 1e6) + " MHz");
        out << number(f_hz / 1e6) << "\n";

    } else if (command == "windows") {
        const auto windows = read_windows(options.text("windows"));
        for (const auto& window : windows) {
            const auto rising = rising_of(table, options, window);
            out << number(window.from) << " " << number(window.to) << " "
                << number(mean_frequency_hz(rising) / 1e6) << "\n";
        }

    } else if (command == "periods") {
        const auto rising = rising_of(table, options, options.window(false));
        for (double period : periods(rising))
            out << number(period) << "\n";

    } else if (command == "duty") {
        const Window window = options.window(false);
        const auto& signal = table.column(options.text("sig"));
        const double level = options.real("level");
        const auto range =
            duty_range(rising_edges(table.time(), signal, level, window),
                       falling_edges(table.time(), signal, level, window));
        out << number(range.min_pct) << " " << number(range.max_pct) << "\n";

    } else if (command == "tie") {
        const auto rising = rising_of(table, options, options.window(false));
        const auto error = time_error(rising, options.real("period"));
        out << number(error.pp_s) << " " << number(error.rms_s) << "\n";

    } else if (command == "ppm") {
        const auto rising = rising_of(table, options, options.window(true));
        const double target_hz = options.real("target-mhz") * 1e6;
        out << number(frequency_error_ppm(mean_frequency_hz(rising), target_hz))
            << "\n";

    } else if (command == "power") {
        const double power =
            mean_power_mw(table.time(), table.column(options.text("cur")),
                          options.real("volts"), options.window(false));
        out << number(power) << "\n";

    } else if (command == "minperiod") {
        const auto rising = rising_of(table, options, options.window(false));
        out << shortest_period_eighths(rising, options.real("unit")) << "\n";

    } else if (command == "edges") {
        for (double t : rising_of(table, options, options.window(false)))
            out << number(t) << "\n";

    } else if (command == "errors") {
        const Window window = options.window(false);
        const double level = options.real("level");
        const auto reference = rising_edges(
            table.time(), table.column(options.text("ref")), level, window);
        const auto signal = rising_of(table, options, window);
        long cycle = 0;
        for (const auto& pair : edge_errors(reference, signal))
            out << cycle++ << " " << number(pair.reference_s) << " "
                << number(pair.signal_s) << " " << number(pair.error_s) << "\n";

    } else if (command == "dcoerrors") {
        const Window window = options.window(false);
        const double level = options.real("level");
        const auto reference = rising_edges(
            table.time(), table.column(options.text("ref")), level, window);
        const auto divided = rising_edges(
            table.time(), table.column(options.text("div")), level, window);
        const auto dco = rising_edges(table.time(), table.column(options.text("sig")), level, Window{});
        long cycle = 0;
        for (const auto& pair : dco_errors(reference, divided, dco, options.real("lag")))
            out << cycle++ << " " << number(pair.reference_s) << " "
                << number(pair.signal_s) << " " << number(pair.error_s) << "\n";

    } else if (command == "settle") {
        const Window window = options.window(true);
        const double t = settle_time(table.time(), table.column(options.text("sig")),
                                     window, options.real("tol"));
        out << number(t * 1e9) << "\n";

    } else if (command == "reach") {
        const Window window = options.window(true);
        const double t = reach_time(table.time(), table.column(options.text("sig")),
                                    window, options.real("frac"));
        out << number(t * 1e9) << "\n";

    } else if (command == "unitsettle") {
        double worst = 0;
        for (const auto& name : name_list(options.text("sig")))
            worst = std::max(worst, unit_settle_time(table.time(), table.column(name),
                                                     number_list(options, "edges"),
                                                     options.real("span"), options.real("frac")));
        out << number(worst * 1e9) << "\n";

    } else if (command == "propweight") {
        const Table dc = read_table(options.text("table"));
        out << number(prop_weight(dac_table(dc, options.text("sig")), table, options.text("sig"),
                                  static_cast<int>(whole_number(options, "band", 0)),
                                  static_cast<int>(whole_number(options, "coarse", 0)),
                                  options.real("fine")))
            << "\n";

    } else if (command == "pfdread") {
        const std::string plan_path = options.text("plan");
        const auto plan = parse_detector_plan(read_text(plan_path), plan_path);
        for (const auto& bit : detector_bits(table, plan, options.text("sig"), options.real("vdd")))
            out << number(bit.delta_s) << " " << bit.bit << "\n";

    } else if (command == "settleworst") {
        std::vector<double> edges;
        for (const auto& text : name_list(options.text("edges")))
            edges.push_back(to_double(text, "--edges"));
        const double t = worst_settle_time(table.time(), table.column(options.text("sig")),
                                           edges, options.real("span"), options.real("tol"));
        out << number(t * 1e9) << "\n";

    } else if (command == "drift") {
        const Window window = options.window(true);
        const Table base = read_table(options.text("base"));
        double f_hz[2];
        const Table* runs[2] = {&table, &base};
        for (int k = 0; k < 2; ++k) {
            f_hz[k] = mean_frequency_hz(rising_edges(runs[k]->time(),
                                                     runs[k]->column(options.text("sig")),
                                                     options.real("level"), window));
            if (options.has("max-step") && f_hz[k] * options.real("max-step") > 1.0 / 50)
                throw MeasError(runs[k]->source + ": fewer than 50 time steps a period at " +
                                number(f_hz[k] / 1e6) + " MHz");
        }
        out << number(drift_pct(f_hz[0], f_hz[1])) << "\n";

    } else if (command == "dactop") {
        if (options.has("code"))
            throw MeasError("the sparse sweep gives no top codes; use the full table");
        out << number(top_code_least(table, options.text("sig"))) << "\n";

    } else if (command == "dacsteps") {
        if (options.has("code"))
            throw MeasError("the sparse sweep gives no coarse steps; use the full table");
        const auto steps = coarse_steps(dac_table(table, options.text("sig")));
        out << "coarse_step_min_fine = " << number(steps.min_fine) << "\n"
            << "coarse_step_max_fine = " << number(steps.max_fine) << "\n";

    } else if (command == "dacunit") {
        const DacTable dac = load_dac(table, options);
        const int band = static_cast<int>(options.real("band"));
        const int coarse = static_cast<int>(options.real("coarse"));
        const double share = options.has("frac") ? options.real("frac") : 1.0;
        out << number(share * (dac.at(band, coarse, DacTable::fine_units) -
                               dac.at(band, coarse, 0)) / DacTable::fine_units) << "\n";

    } else if (command == "dcopoints") {
        const DacTable dac = load_dac(table, options);
        for (int code : spread_codes(dac, static_cast<int>(options.real("count")))) {
            const int fine = (code / 64) % 2 * DacTable::fine_units;
            out << point_line(code / 128, code % 64, fine, dac.isum[code], options);
        }
    } else if (command == "driftpoints") {
        const DacTable dac = load_dac(table, options);
        const int band = static_cast<int>(whole_number(options, "band", 0));
        const int coarse = static_cast<int>(whole_number(options, "coarse", 0));
        const int fine = static_cast<int>(whole_number(options, "fine", 0));
        const double isum = dac.at(band, coarse, fine);
        out << point_line(band, coarse, fine, isum, options)
            << point_line(band, coarse, fine, isum, options, room_offset);

    } else if (command == "dcofreq") {
        const DacTable dac = load_dac(table, options);
        const MonotoneCurve curve(read_points(options.text("points")));
        const auto figures = dco_figures(dac, curve, options.real("lock-min"),
                                         options.real("lock-max"));
        out << "fmin_mhz = " << number(figures.fmin_mhz) << "\n"
            << "fmax_mhz = " << number(figures.fmax_mhz) << "\n"
            << "overlap_min_pct = " << number(figures.overlap_min_pct) << "\n"
            << "coarse_step_max_fine = " << number(figures.coarse_step_max_fine) << "\n"
            << "coarse_step_min_fine = " << number(figures.coarse_step_min_fine) << "\n"
            << "fine_step_max_ppm = " << number(figures.fine_ppm_lock) << "\n"
            << "fine_step_max_ppm_all = " << number(figures.fine_ppm_all) << "\n"
            << "fmax_margin_pct = " << number(figures.fmax_margin_pct) << "\n"
            << "fmin_margin_pct = " << number(figures.fmin_margin_pct) << "\n";

    } else if (command == "dcotable") {
        const DacTable dac = load_dac(table, options);
        const MonotoneCurve curve(read_points(options.text("points")));
        out << "band coarse fine f_mhz\n";
        for (const auto& code : code_frequencies(dac, curve))
            out << code.band << " " << code.coarse << " " << code.fine << " "
                << number(code.f_mhz) << "\n";

    } else if (command == "dcotune") {
        const DacTable dac = load_dac(table, options);
        const auto points = read_points(options.text("points"));
        const double exponent = options.has("exponent") ? options.real("exponent") : 1.0;
        const MonotoneCurve curve = points.size() <= 2 ? power_curve(dac, points, exponent)
                                                       : MonotoneCurve(points);
        const std::string miss = options.has("miss") ? options.text("miss") : "fail";
        if (miss != "fail" && miss != "nearest")
            throw MeasError("--miss takes fail or nearest");
        const auto choice = tune_code(dac, curve, options.real("target-mhz"), miss == "nearest");
        out << point_line(choice.band, choice.coarse, choice.fine,
                          dac.at(choice.band, choice.coarse, choice.fine), options);
    } else if (command == "dcogain") {
        const DacTable dac = load_dac(table, options);
        const MonotoneCurve curve(read_points(options.text("points")));
        const auto gain = dco_gain(dac, curve, options.real("target-mhz"));
        out << gain.code.band << " " << gain.code.coarse << " " << gain.code.fine << " "
            << number(gain.code.f_mhz) << " " << number(gain.fine_gain_ppm) << " "
            << number(gain.coarse_step_units) << " " << number(gain.hz_per_a) << "\n";

    } else if (command == "isf") {
        ring_isf(table, options, out);

    } else if (command == "phasenoise") {
        phase_noise(table, options, out);

    } else if (command == "spacing") {
        const Window window = options.window(false);
        const double level = options.real("level");
        std::vector<std::vector<double>> rising;
        for (const auto& name : name_list(options.text("sig")))
            rising.push_back(rising_edges(table.time(), table.column(name), level, window));
        const auto spacing = phase_spacing(rising);
        out << number(spacing.rms_error_s * 1e12) << " "
            << number(spacing.max_error_s * 1e12) << "\n";

    } else if (command == "swing") {
        const Window window = options.window(false);
        const double level = options.real("level");
        double smallest = 1e300;
        for (const auto& name : name_list(options.text("sig"))) {
            const auto& signal = table.column(name);
            const auto rising = rising_edges(table.time(), signal, level, window);
            smallest = std::min(smallest, smallest_swing(table.time(), signal, rising));
        }
        out << number(smallest) << "\n";

    } else if (command == "interpolate") {
        const auto step = interpolate_word(table.column("word"), table.column("f_mhz"),
                                           options.real("target-mhz"));
        out << step.side << " " << step.word << "\n";

    } else if (command == "nearest") {
        const auto& f_mhz = table.column("f_mhz");
        const double target_mhz = options.real("target-mhz");
        const size_t row = nearest_row(f_mhz, target_mhz);
        out << number(table.column("band")[row]) << " " << number(table.column("word")[row])
            << " " << number(frequency_error_ppm(f_mhz[row] * 1e6, target_mhz * 1e6)) << "\n";
    } else if (command == "divcheck") {
        divider_check(table, options, out);

    } else if (command == "mismatch") {
        mismatch_check(table, options, out);

    } else if (command == "ripple") {
        ripple_check(table, options, out);

    } else if (command == "skew") {
        const Window window = options.window(false);
        const double level = options.real("level");
        const auto reference = rising_edges(
            table.time(), table.column(options.text("ref")), level, window);
        const auto result = skew(edge_errors(reference, rising_of(table, options, window)));
        out << number(result.pp_s) << " " << number(result.mean_s) << " "
            << number(result.first_s) << " " << number(result.last_s) << " "
            << result.count << "\n";

    } else if (command == "lag") {
        const Window window = options.window(false);
        const double level = options.real("level");
        const auto reference = rising_edges(
            table.time(), table.column(options.text("ref")), level, window);
        for (double lag : lags(reference, rising_of(table, options, window)))
            out << number(lag) << "\n";

    } else if (command == "sample") {
        const Window window = options.window(false);
        const double level = options.real("level");
        const std::string& edge = options.text("edge");
        if (edge != "rise" && edge != "fall")
            throw MeasError("--edge must be rise or fall, not '" + edge + "'");
        const auto& clock = table.column(options.text("clock"));
        const auto edges = edge == "rise"
                               ? rising_edges(table.time(), clock, level, window)
                               : falling_edges(table.time(), clock, level, window);
        const auto bits = sample_bits(table.time(), table.column(options.text("sig")),
                                      level, edges);
        for (size_t k = 0; k < bits.size(); ++k)
            out << number(edges[k]) << " " << bits[k] << "\n";

    } else if (command == "mean") {
        out << number(mean_value(table.time(), table.column(options.text("sig")),
                                 options.window(false)))
            << "\n";

    } else if (command == "count") {
        const Window window = options.window(false);
        const double level = options.real("level");
        const auto reference = rising_edges(
            table.time(), table.column(options.text("ref")), level, window);
        const auto range = edges_per_period(reference, rising_of(table, options, window));
        out << range.fewest << " " << range.most << "\n";

    } else if (command == "stopcheck") {
        const double level = options.real("level");
        const Window all;
        const double dco_period =
            1 / mean_frequency_hz(rising_edges(table.time(), table.column(options.text("ref")), level, all));
        StopEdges edges;
        edges.rise = rising_of(table, options, all);
        edges.fall = falling_edges(table.time(), table.column(options.text("sig")), level, all);
        edges.run_rise = rising_edges(table.time(), table.column(options.text("run")), level, all);
        edges.run_fall = falling_edges(table.time(), table.column(options.text("run")), level, all);
        edges.end = table.time().back();
        const auto all_stops = stops(edges, dco_period, number_list(options, "ratios"));
        for (size_t k = 0; k < all_stops.size(); ++k) {
            const auto& one = all_stops[k];
            out << "stop " << k << " ratio " << number(one.ratio) << " at " << number(one.position)
                << " high " << number(one.high_min_pct) << " low " << number(one.low_min_pct)
                << " rises_after " << one.rises_after << " ends_high " << one.ends_high << "\n";
        }
        const auto figures = stop_figures(all_stops);
        out << "stop_count = " << figures.stops << "\n"
            << "stop_high_min_pct = " << number(figures.high_min_pct) << "\n"
            << "stop_low_min_pct = " << number(figures.low_min_pct) << "\n"
            << "stop_ends_high = " << figures.ends_high << "\n"
            << "stop_rises_after_max = " << figures.rises_after_max << "\n";

    } else if (command == "firstedge") {
        const double level = options.real("level");
        const auto column = [&](const char* key) { return table.column(options.text(key)); };
        const Window all;
        ReleaseEdges edges;
        edges.clock = rising_edges(table.time(), column("clock"), level, all);
        edges.reference = rising_edges(table.time(), column("ref"), level, all);
        edges.release_rise = rising_edges(table.time(), column("release"), level, all);
        edges.release_fall = falling_edges(table.time(), column("release"), level, all);
        edges.run = rising_edges(table.time(), column("start"), level, all);
        edges.divided = rising_edges(table.time(), column("sig"), level, all);
        for (const auto& one : first_edges(edges, static_cast<int>(whole_number(options, "n", 1)))) {
            out << one.n_div << " " << number(one.clock_s) << " " << number(one.reference_s) << " "
                << one.periods << " " << number(one.delay_s) << " " << number(one.late_s);
            for (const double periods : one.steady)
                out << " " << number(periods);
            out << "\n";
        }

    } else if (command == "edgecount" || command == "nthedge") {
        const double level = options.real("level");
        const auto start = rising_edges(table.time(), table.column(options.text("start")),
                                        level, Window{});
        const auto edges = edges_after(start, rising_of(table, options, Window{}));
        if (command == "edgecount") {
            const auto counted = count_edges(edges, options.real("at"));
            out << counted.count << " " << number(counted.last_s) << " "
                << number(options.real("at") - counted.last_s) << "\n";
        } else {
            const double t = nth_edge(edges, static_cast<size_t>(whole_number(options, "count", 1)));
            // An ngspice ASCII raw file lets a stopped run load the time.
            if (options.has("raw"))
                out << "Title: helvo_meas nthedge\nDate: none\nPlotname: nthedge\n"
                    << "Flags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                    << "\t0\t" << options.text("raw") << "\ttime\nValues:\n 0\t"
                    << number(t) << "\n";
            else
                out << number(t) << "\n";
        }

    } else if (command == "settled") {
        const double level = options.real("level");
        const double periods = options.real("periods");
        if (periods != std::floor(periods))
            throw MeasError("--periods must be a whole number");
        const Window all;
        const auto result = settled(
            rising_edges(table.time(), table.column(options.text("mark")), level, all),
            rising_edges(table.time(), table.column(options.text("sig")), level, all),
            rising_edges(table.time(), table.column(options.text("ref")), level, all),
            static_cast<long>(periods), options.real("target-mhz") * 1e6);
        out << number(result.ppm) << " " << result.cycles << " " << number(result.marker_s)
            << "\n";

    } else if (command == "correction") {
        const Window window = options.window(false);
        const double level = options.real("level");
        const auto& clock = table.column(options.text("clock"));
        const auto falling = falling_edges(table.time(), clock, level, window);
        const auto bits = sample_bits(table.time(), table.column(options.text("decision")),
                                      level, falling);
        const auto result = correction(rising_of(table, options, window), falling, bits,
                                       rising_edges(table.time(), clock, level, window),
                                       options.real("delay"));
        out << number(result.late_mhz) << " " << number(result.early_mhz) << " "
            << result.late << " " << result.early << "\n";

    } else {
        throw MeasError("unknown command '" + command + "'");
    }
}

bool known_command(const std::string& command)
{
    for (const char* name : {"freq", "windows", "periods", "duty", "tie", "ppm",
                             "power", "minperiod", "edges", "errors", "dcoerrors", "settle",
                             "reach", "settleworst", "drift", "dacplan", "dacsteps", "dactop", "dacunit", "dcopoints", "driftpoints", "dcofreq", "dcotable", "dcotune",
                             "spacing", "swing", "interpolate", "nearest",
                             "divplan", "divcheck", "divworst", "skew",
                             "lag", "sample", "code", "count", "settled", "mean",
                             "correction", "dcogain", "isf", "phasenoise", "tunenoise", "pnsum",
                             "edgecount", "nthedge", "firstedge", "firstworst", "stopcheck",
                             "codegain", "slewagree", "slewmodel", "unitsettle", "propweight",
                             "pfdplan", "pfdread", "pfdzone", "stepagree", "neighbours", "lockfreq",
                             "jitplan", "mismatch", "ripple", "bracket"})
        if (command == name)
            return true;
    return false;
}

}  // namespace

// ---------------------------------------------------------------- entry

int run(const std::vector<std::string>& args, std::ostream& out,
        std::ostream& err)
{
    if (args.empty() || args[0] == "-h" || args[0] == "--help") {
        (args.empty() ? err : out) << usage;
        return args.empty() ? 2 : 0;
    }
    if (!known_command(args[0])) {
        err << "helvo_meas: error: unknown command '" << args[0] << "'\n"
            << usage;
        return 2;
    }
    if (args.size() < 2) {
        err << "helvo_meas: error: " << args[0] << " needs a FILE\n" << usage;
        return 2;
    }

    // Results are collected first so a failure prints no partial answer.
    try {
        std::ostringstream result;
        if (args[0] == "divworst") {
            divider_worst({args.begin() + 1, args.end()}, result);
        } else if (args[0] == "firstworst") {
            first_edge_worst({args.begin() + 1, args.end()}, result);
        } else if (args[0] == "pfdzone") {
            detector_zone_files({args.begin() + 1, args.end()}, result);
        } else if (args[0] == "pfdplan") {
            detector_plan_file(args[1], parse_options(args, 2), result);
        } else if (args[0] == "divplan") {
            divider_plan(args[1], parse_options(args, 2), result);
        } else if (args[0] == "jitplan") {
            jitter_plan(args[1], parse_options(args, 2), result);
        } else if (args[0] == "dacplan") {
            parse_options(args, 2);
            write_dac_plan(args[1], result);
        } else {
            // The gain table, the points file, the model trace, a noise file and a figures
            // file are not waveform tables.
            const Options options = parse_options(args, 2);
            if (args[0] == "code") {
                const auto choice = nearest_code(read_gain_table(args[1]),
                                                 options.real("target-mhz"));
                result << choice.coarse << " " << choice.fine << " "
                       << number(choice.fine_exact) << "\n";
            } else if (args[0] == "codegain") {
                const auto gain = code_gain(read_gain_table(args[1]),
                                            whole_number(options, "coarse", 0),
                                            options.real("fine"));
                result << number(gain.f_mhz) << " " << number(gain.fine_gain_ppm) << " "
                       << number(gain.coarse_step_units) << "\n";
            } else if (args[0] == "bracket") {
                for (const auto& point : bracket_points(read_points(args[1]), options.real("target-mhz")))
                    result << number(point.x) << " " << number(point.y) << "\n";
            } else if (args[0] == "slewmodel") {
                result << number(slew_cycles(model_errors(args[1]))) << "\n";
            } else if (args[0] == "slewagree") {
                slew_agreement(args[1], options.text("trace"), result);
            } else if (args[0] == "tunenoise") {
                tune_noise(args[1], options, result);
            } else if (args[0] == "pnsum") {
                phase_noise_sum(args[1], options, result);

            } else if (args[0] == "stepagree") {
                const auto agreement = step_agreement(measured_errors(args[1]),
                                                      model_errors(options.text("trace")));
                result << number(agreement.correction_s) << " "
                       << number(agreement.model_correction_s) << " "
                       << number(agreement.error_pct) << " " << agreement.cycles << "\n";
            } else if (args[0] == "lockfreq") {
                const auto rows = read_number_rows(args[1], "time errors", 4,
                                                   "cycle reference_s signal_s error_s");
                size_t count = rows.size();
                if (options.has("cycles"))
                    count = static_cast<size_t>(whole_number(options, "cycles", 2));
                if (count > rows.size())
                    throw MeasError(args[1] + ": " + std::to_string(rows.size()) +
                                    " time errors, fewer than --cycles");
                std::vector<double> edges, codes;
                for (size_t k = 0; k < count; ++k)
                    edges.push_back(rows[k].values[2]);
                for (const auto& row : read_number_rows(options.text("codes"), "codes", 1, "units"))
                    codes.push_back(row.values[0]);
                const auto locked = locked_frequency(edges, codes, options.real("n"),
                                                     options.real("share"), options.real("gain-ppm"));
                result << number(locked.origin_mhz) << " " << number(locked.f_mhz) << " "
                       << number(locked.mean_units) << "\n";
            } else if (args[0] == "neighbours") {
                const auto rows = neighbour_rows(read_gain_table(options.text("gain")),
                                                 dac_sums(read_table(args[1]), options.text("sig")),
                                                 whole_number(options, "band", 0));
                for (const auto& row : rows)
                    result << row.coarse << " " << number(row.f0_mhz) << " "
                           << number(row.f32_mhz) << "\n";
            } else {
                dispatch(args[0], read_table(args[1]), options, result);
            }
        }
        out << result.str();
        return 0;
    } catch (const MeasError& error) {
        err << "helvo_meas: error: " << args[0] << ": " << error.what() << "\n";
        return 1;
    }
}

}  // namespace helvo
