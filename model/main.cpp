// ============================================================================
// main.cpp : helvo_model command line
// ============================================================================
#include "loop_model.hpp"
#include "system.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <string>
#include <vector>

using namespace helvo;

namespace {

void usage()
{
    std::cerr << "usage: helvo_model PARAMS [--offset UNITS] [--latency CYCLES]\n"
                 "                   [--jump UNITS --jump-cycle N] [--cycles N] [--window PS]\n"
                 "                   [--trace FILE]\n"
                 "Without --offset, --latency or --jump the standard cases are run.\n"
                 "       helvo_model lock PARAMS TABLE [--targets N] [--phases N]\n"
                 "       helvo_model cases PARAMS TABLE\n"
                 "       helvo_model cold PARAMS TABLE [--scale X] [--phase P] [--n N] [--cycles C]\n"
                 "                   [--trace FILE]\n";
}

double number(const std::string& option, const char* word)
{
    char* end = nullptr;
    const double value = std::strtod(word, &end);
    if (end == word || *end != '\0' || !std::isfinite(value))
        throw ModelError(option + " needs a number, got '" + word + "'");
    return value;
}

struct Case {
    std::string  name;
    CaseSettings settings;
};

void print(const std::string& name, const CaseResult& result)
{
    auto line = [&](const std::string& figure, double value) {
        std::cout << std::left << std::setw(32) << name + "." + figure << " = " << value << "\n";
    };
    line("settle_cycles", result.settle_cycle);
    line("lock_cycle", result.lock_cycle);
    line("lost", result.lost_seen);
    if (result.lock_cycle > 0) {
        line("limit_cycle_pp_ps", result.limit_cycle_pp_ps);
        for (const auto& [length, count] : result.run_lengths)
            line("runs_of_" + std::to_string(length), count);
    }
    line("final_error_ppm", result.final_error_ppm);
}

void trace(const std::string& path, const CaseResult& result)
{
    std::ofstream file(path);
    if (!file)
        throw ModelError(path + ": cannot write the trace");
    file << "cycle error_ps late coarse fine prop lock lost\n";
    for (std::size_t i = 0; i < result.error_ps.size(); ++i) {
        const Code& code = result.codes[i];
        file << i + 1 << ' ' << result.error_ps[i] << ' ' << result.decisions[i] << ' '
             << code.coarse << ' ' << code.fine << ' ' << code.prop << ' '
             << result.lock[i] << ' ' << result.lost[i] << "\n";
    }
    if (!file)
        throw ModelError(path + ": write failed");
}

// Cold-start lock time, or the logic bench's cases, on a DCO table
int table_command(int argc, char** argv)
{
    const std::string command = argv[1];
    if (argc < 4) {
        usage();
        return 2;
    }
    const LoopParams params = read_params(argv[2]);
    const DcoTable table = read_dco_table(argv[3]);
    int targets = 16, phases = 8, n = 18;
    Scenario scenario;
    std::string trace_path;
    for (int i = 4; i < argc; i += 2) {
        const std::string option = argv[i];
        if (i + 1 >= argc)
            throw ModelError(option + " needs a value");
        if (command == "lock" && option == "--targets")
            targets = static_cast<int>(number(option, argv[i + 1]));
        else if (command == "lock" && option == "--phases")
            phases = static_cast<int>(number(option, argv[i + 1]));
        else if (command == "cold" && option == "--scale")
            scenario.scale = number(option, argv[i + 1]);
        else if (command == "cold" && option == "--phase")
            scenario.start_phase = number(option, argv[i + 1]);
        else if (command == "cold" && option == "--n")
            n = static_cast<int>(number(option, argv[i + 1]));
        else if (command == "cold" && option == "--cycles")
            scenario.cycles = static_cast<int>(number(option, argv[i + 1]));
        else if (command == "cold" && option == "--trace")
            trace_path = argv[i + 1];
        else
            throw ModelError("unknown option " + option + " for " + command);
    }

    if (command == "cold") {
        if (n < 12 || n > 18)
            throw ModelError("--n must lie within 12 to 18");
        if (n != 18)
            scenario.accesses.push_back({5, 4, n - 12, true});
        const SystemResult result = run_system(params, table, scenario);
        std::cout << "lock_us = " << result.lock_us << "\n"
                  << "lock_cycle = " << result.lock_cycle << "\n"
                  << "fine_start_cycle = " << result.fine_start_cycle << "\n"
                  << "releases = " << result.frames.size() << "\n"
                  << "cal_fail = " << result.cycles.back().cal_fail << "\n";
        for (const Frame& frame : result.frames)
            std::cout << "# release " << frame.cycle << ": band " << frame.band << " coarse "
                      << frame.coarse << " fine " << frame.fine << " at " << frame.dco_mhz << " MHz"
                      << (frame.decided ? frame.slow ? ", slow" : ", fast" : "") << "\n";
        if (!trace_path.empty()) {
            std::ofstream file(trace_path);
            if (!file)
                throw ModelError(trace_path + ": cannot write the trace");
            file << "cycle band coarse fine prop late error_ps div_run lock lost cal_fail integral acquire\n";
            for (std::size_t k = 0; k < result.cycles.size(); ++k) {
                const CycleState& c = result.cycles[k];
                file << k << ' ' << c.band << ' ' << c.coarse << ' ' << c.fine << ' ' << c.prop << ' '
                     << c.decision << ' ' << (c.compared ? c.error_ps : 0) << ' ' << c.div_run << ' '
                     << c.lock << ' ' << c.lost << ' ' << c.cal_fail << ' ' << c.integral / 256.0 << ' '
                     << c.acquire << "\n";
            }
            if (!file)
                throw ModelError(trace_path + ": write failed");
        }
        return 0;
    }

    if (command == "lock") {
        const LockTime lock = cold_start_lock_time(params, table, targets, phases);
        std::cout << std::setprecision(8) << "lock_us = " << lock.worst_us << "\n"
                  << "lock_runs = " << lock.runs << "\n"
                  << "lock_worst_scale = " << lock.scale << "\n"
                  << "lock_worst_phase = " << lock.phase << "\n";
        return 0;
    }
    const CaseCount count = run_logic_cases(params, table, std::cout);
    std::cout << "cases = " << count.cases << "\n"
              << "failures = " << count.failures << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const std::string first = argc >= 2 ? argv[1] : "";
        if (first == "lock" || first == "cases" || first == "cold")
            return table_command(argc, argv);
        if (argc < 2) {
            usage();
            return 2;
        }
        const LoopParams params = read_params(argv[1]);

        CaseSettings single;
        bool one_case = false;
        std::string trace_path;
        for (int i = 2; i < argc; ++i) {
            const std::string option = argv[i];
            if (i + 1 >= argc)
                throw ModelError(option + " needs a value");
            const char* value = argv[++i];
            if (option == "--offset") {
                single.offset_units = number(option, value);
                one_case = true;
            } else if (option == "--latency") {
                single.latency_cycles = static_cast<int>(number(option, value));
                one_case = true;
            } else if (option == "--jump") {
                single.jump_units = number(option, value);
                one_case = true;
            } else if (option == "--jump-cycle") {
                single.jump_cycle = static_cast<int>(number(option, value));
            } else if (option == "--cycles") {
                single.cycles = static_cast<int>(number(option, value));
            } else if (option == "--window") {
                single.settle_window_ps = number(option, value);
            } else if (option == "--trace") {
                trace_path = value;
            } else {
                usage();
                throw ModelError("unknown option " + option);
            }
        }

        std::vector<Case> cases;
        if (one_case || !trace_path.empty()) {
            cases.push_back({"case", single});
        } else {
            cases.push_back({"off_0", single});
            for (int units : {4, 8, 16}) {
                CaseSettings slow = single;
                slow.offset_units = units;
                cases.push_back({"slow_" + std::to_string(units), slow});
                CaseSettings fast = single;
                fast.offset_units = -units;
                cases.push_back({"fast_" + std::to_string(units), fast});
            }
            CaseSettings late = single;
            late.latency_cycles = 1;
            cases.push_back({"latency_1", late});
            CaseSettings jump = single;
            jump.jump_cycle = 300;
            jump.jump_units = 8;
            jump.cycles = std::max(single.cycles, 600);
            cases.push_back({"jump_8", jump});
        }

        for (const Case& one : cases) {
            const CaseResult result = run_case(params, one.settings);
            print(one.name, result);
            if (!trace_path.empty())
                trace(trace_path, result);
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "helvo_model: " << error.what() << "\n";
        return 1;
    }
}
