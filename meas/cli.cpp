// ============================================================================
// cli.cpp : subcommands of helvo_meas
// ============================================================================
#include "helvo_meas.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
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
    "  skew      FILE --sig NAME --ref NAME --level V [--from T0 --to T1]\n"
    "  lag       FILE --sig NAME --ref NAME --level V [--from T0 --to T1]\n"
    "  sample    FILE --sig NAME --clock NAME --level V --edge rise|fall [--from T0 --to T1]\n"
    "  code      FILE --target-mhz F\n"
    "  mean      FILE --sig NAME [--from T0 --to T1]\n"
    "  count     FILE --sig NAME --ref NAME --level V [--from T0 --to T1]\n"
    "  settled   FILE --sig NAME --mark NAME --ref NAME --level V --periods N --target-mhz F\n"
    "  correction FILE --sig NAME --clock NAME --decision NAME --level V --delay T [--from T0 --to T1]\n";

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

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
                                        "clock",  "edge",  "mark", "periods",
                                        "decision", "delay"};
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

std::vector<double> rising_of(const Table& table, const Options& options,
                              const Window& window)
{
    return rising_edges(table.time(), table.column(options.text("sig")),
                        options.real("level"), window);
}

// ---------------------------------------------------------------- window file

std::vector<Window> read_windows(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError(path + ": cannot open window file");

    std::vector<Window> windows;
    std::string line;
    long line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        const std::string where = path + ":" + std::to_string(line_number);
        if (fields.size() != 2)
            throw MeasError(where + ": expected 't0 t1'");
        Window window{to_double(fields[0], where), to_double(fields[1], where)};
        if (window.to <= window.from)
            throw MeasError(where + ": t1 must be later than t0");
        windows.push_back(window);
    }
    if (windows.empty())
        throw MeasError(path + ": no windows");
    return windows;
}

// ---------------------------------------------------------------- subcommands

void dispatch(const std::string& command, const Table& table,
              const Options& options, std::ostream& out)
{
    if (command == "freq") {
        const auto rising = rising_of(table, options, options.window(true));
        out << number(mean_frequency_hz(rising) / 1e6) << "\n";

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
                             "power", "minperiod", "edges", "errors", "skew",
                             "lag", "sample", "code", "count", "settled", "mean",
                             "correction"})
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
        const Options options = parse_options(args, 2);
        if (args[0] == "code") {
            const auto choice = nearest_code(read_gain_table(args[1]),
                                             options.real("target-mhz"));
            out << choice.coarse << " " << choice.fine << " "
                << number(choice.fine_exact) << "\n";
            return 0;
        }
        const Table table = read_table(args[1]);
        std::ostringstream result;
        dispatch(args[0], table, options, result);
        out << result.str();
        return 0;
    } catch (const MeasError& error) {
        err << "helvo_meas: error: " << args[0] << ": " << error.what() << "\n";
        return 1;
    }
}

}  // namespace helvo
