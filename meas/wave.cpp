// ============================================================================
// wave.cpp : reader for ngspice wrdata files
// ============================================================================
#include "helvo_meas.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace helvo {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

double parse_number(const std::string& field, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0' || errno == ERANGE)
        throw MeasError(where + ": not a number: '" + field + "'");
    return value;
}

}  // namespace

// ---------------------------------------------------------------- parsing

Table parse_table(const std::string& text, const std::string& source)
{
    Table table;
    table.source = source;

    std::istringstream stream(text);
    std::string line;
    long line_number = 0;
    while (std::getline(stream, line)) {
        ++line_number;
        const auto fields = split(line);
        if (fields.empty())
            continue;

        if (table.names.empty()) {
            for (const auto& field : fields)
                table.names.push_back(lower(field));
            table.columns.resize(fields.size());
            continue;
        }

        const std::string where = source + ":" + std::to_string(line_number);
        if (fields.size() != table.names.size())
            throw MeasError(where + ": " + std::to_string(fields.size()) +
                            " fields, header has " +
                            std::to_string(table.names.size()));
        for (size_t i = 0; i < fields.size(); ++i)
            table.columns[i].push_back(parse_number(fields[i], where));
    }

    if (table.names.empty())
        throw MeasError(source + ": empty file, no header line");
    if (table.time().empty())
        throw MeasError(source + ": header but no data rows");

    // Time must not go backwards, else a second plot was appended.
    const auto& time = table.time();
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw MeasError(source + ": time goes backwards at data row " +
                            std::to_string(i + 1));
    return table;
}

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError(path + ": cannot open file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_table(text.str(), path);
}

// ---------------------------------------------------------------- column look-up

const std::vector<double>& Table::column(const std::string& name) const
{
    const std::string key = lower(name);
    const std::vector<std::string> candidates = {
        key, "v(" + key + ")", "i(" + key + ")", key + "#branch"};

    for (const auto& candidate : candidates)
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == candidate)
                return columns[i];

    std::string known;
    for (const auto& existing : names)
        known += " " + existing;
    throw MeasError(source + ": no column '" + name + "' (columns:" + known +
                    ")");
}

// ---------------------------------------------------------------- number files

std::vector<TextRow> data_rows(const std::string& text, const std::string& source)
{
    std::vector<TextRow> rows;
    std::istringstream stream(text);
    std::string line;
    long line_number = 0;
    while (std::getline(stream, line)) {
        ++line_number;
        std::istringstream words(line);
        TextRow row{source + ":" + std::to_string(line_number), {}};
        std::string field;
        while (words >> field)
            row.fields.push_back(field);
        if (!row.fields.empty() && row.fields[0][0] != '#')
            rows.push_back(row);
    }
    return rows;
}

std::vector<NumberRow> read_number_rows(const std::string& path, const std::string& kind,
                                        size_t count, const std::string& expected)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError(path + ": cannot open " + kind);
    std::ostringstream text;
    text << file.rdbuf();

    std::vector<NumberRow> rows;
    for (const auto& line : data_rows(text.str(), path)) {
        NumberRow row{line.where, {}};
        if (line.fields.size() != count)
            throw MeasError(row.where + ": expected '" + expected + "'");
        for (const auto& field : line.fields) {
            errno = 0;
            char* end = nullptr;
            const double value = std::strtod(field.c_str(), &end);
            if (*end != '\0' || errno == ERANGE)
                throw MeasError(row.where + ": not a number: '" + field + "'");
            row.values.push_back(value);
        }
        rows.push_back(row);
    }
    return rows;
}

}  // namespace helvo
