// ============================================================================
// params.cpp : name-value files and the loop parameters
// ============================================================================
#include "loop_model.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

namespace helvo {

namespace {

struct Field {
    const char* name;
    double LoopParams::*value;
};

const Field fields[] = {
    {"ref_mhz",             &LoopParams::ref_mhz},
    {"dco_mhz",             &LoopParams::dco_mhz},
    {"fine_gain_ppm",       &LoopParams::fine_gain_ppm},
    {"coarse_step_units",   &LoopParams::coarse_step_units},
    {"prop_weight_units",   &LoopParams::prop_weight_units},
    {"dac_delay_ns",        &LoopParams::dac_delay_ns},
    {"dead_zone_ps",        &LoopParams::dead_zone_ps},
    {"offset_ps",           &LoopParams::offset_ps},
    {"phase_error_ps",      &LoopParams::phase_error_ps},
    {"restart_delay_ps",    &LoopParams::restart_delay_ps},
    {"first_short_periods", &LoopParams::first_short_periods},
};

}  // namespace

// ---------------------------------------------------------------- name-value files

double parse_number(const std::string& word, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw ModelError(where + ": '" + word + "' is not a number");
    return value;
}

void parse_entries(const std::string& text, const std::string& source,
                   const std::vector<std::string>& names, const EntryReader& take)
{
    std::set<std::string> seen;
    std::istringstream lines(text);
    std::string line;
    int number = 0;

    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);

        std::istringstream words(line);
        std::string key, value, extra;
        if (!(words >> key))
            continue;
        if (!(words >> value))
            throw ModelError(where + ": '" + key + "' has no value");
        if (words >> extra)
            throw ModelError(where + ": more than one value for '" + key + "'");
        if (!seen.insert(key).second)
            throw ModelError(where + ": '" + key + "' is given twice");
        if (!take(key, value, where))
            throw ModelError(where + ": unknown parameter '" + key + "'");
    }

    for (const std::string& name : names)
        if (!seen.count(name))
            throw ModelError(source + ": parameter '" + name + "' is missing");
}

std::string read_text(const std::string& path, const std::string& what)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open the " + what);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// ---------------------------------------------------------------- loop parameters

LoopParams parse_params(const std::string& text, const std::string& source)
{
    LoopParams params;
    std::vector<std::string> names = {"n_div"};
    for (const Field& field : fields)
        names.push_back(field.name);

    parse_entries(text, source, names,
                  [&](const std::string& key, const std::string& value, const std::string& where) {
        if (key == "n_div") {
            const double n = parse_number(value, where);
            if (n != std::floor(n) || n < 12 || n > 18)
                throw ModelError(where + ": n_div must be a whole number from 12 to 18");
            params.n_div = static_cast<int>(n);
            return true;
        }
        bool known = false;
        for (const Field& field : fields)
            if (key == field.name) {
                params.*field.value = parse_number(value, where);
                known = true;
            }
        return known;
    });

    // physical ranges
    auto positive = [&](double value, const char* name) {
        if (value <= 0)
            throw ModelError(source + ": " + name + " must be positive");
    };
    positive(params.ref_mhz, "ref_mhz");
    positive(params.dco_mhz, "dco_mhz");
    positive(params.fine_gain_ppm, "fine_gain_ppm");
    positive(params.coarse_step_units, "coarse_step_units");
    positive(params.prop_weight_units, "prop_weight_units");
    // A hot, low band settles in up to about 33 ns, so the delay may span
    // decisions.
    if (params.dac_delay_ns < 0 || params.dac_delay_ns >= 2e3 / params.ref_mhz)
        throw ModelError(source + ": dac_delay_ns must lie within two reference periods");
    if (params.dead_zone_ps < 0)
        throw ModelError(source + ": dead_zone_ps must not be negative");
    if (params.restart_delay_ps < 0)
        throw ModelError(source + ": restart_delay_ps must not be negative");
    const double short_periods = params.first_short_periods;
    if (short_periods != std::floor(short_periods) || short_periods < 0 || short_periods >= 12)
        throw ModelError(source + ": first_short_periods must be a whole number from 0 to 11");
    return params;
}

LoopParams read_params(const std::string& path)
{
    return parse_params(read_text(path, "parameter file"), path);
}

}  // namespace helvo
