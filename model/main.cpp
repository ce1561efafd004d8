#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "cases.h"
#include "verilated.h"

using namespace drover;

namespace {

void usage() {
    std::cerr << "usage: model --params FILE --case NAME [--fref HZ] [--trace] [--preload CODE] [--out FILE]"
                 " [--updates N]\n"
                 "       model --params FILE --figures [--phases N] [--fref HZ]...\n"
                 "       model --list\n";
}

double frequency(const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    std::string unit = end ? end : "";
    if (unit == "M" || unit == "MHz") value *= 1e6;
    else if (unit == "G" || unit == "GHz") value *= 1e9;
    else if (unit == "k" || unit == "kHz") value *= 1e3;
    else if (!(unit.empty() || unit == "Hz")) throw std::runtime_error("cannot read frequency '" + text + "'");
    if (!(value >= 1e6 && value <= 2e9)) throw std::runtime_error("frequency '" + text + "' out of range");
    return value;
}

long whole(const std::string& text, long low, long high) {
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end || value < low || value > high)
        throw std::runtime_error("'" + text + "' is not a whole number from " + std::to_string(low) + " to " +
                                 std::to_string(high));
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(1, argv);
    std::string params_file, case_name;
    bool figures = false, list = false;
    int phases = 8;
    std::vector<double> frequencies;
    CaseOptions options;
    try {
        for (int index = 1; index < argc; ++index) {
            std::string arg = argv[index];
            auto value = [&]() -> std::string {
                if (index + 1 >= argc) throw std::runtime_error(arg + " needs a value");
                return argv[++index];
            };
            if (arg == "--params") params_file = value();
            else if (arg == "--case") case_name = value();
            else if (arg == "--fref") frequencies.push_back(frequency(value()));
            else if (arg == "--trace") options.trace = true;
            else if (arg == "--preload") options.preload = int(whole(value(), 0, 511));
            else if (arg == "--out") options.out_file = value();
            else if (arg == "--updates") options.updates = whole(value(), 1, 100000);
            else if (arg == "--figures") figures = true;
            else if (arg == "--phases") phases = int(whole(value(), 1, 8));
            else if (arg == "--list") list = true;
            else throw std::runtime_error("unknown option " + arg);
        }
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n";
        usage();
        return 2;
    }

    if (list) {
        for (const auto& name : case_names()) std::cout << name << "\n";
        return 0;
    }
    if (params_file.empty() || case_name.empty() == !figures) {
        usage();
        return 2;
    }

    Params params;
    try {
        params = read_params(params_file);
    } catch (const ParamError& error) {
        std::cerr << "model: " << error.what() << "\n";
        return 2;
    }

    try {
        if (figures) {
            if (frequencies.empty())
                for (int step = 0; step <= 12; ++step) frequencies.push_back(300e6 + 25e6 * step);
            Figures result = run_figures(params, frequencies, phases, std::cout);
            std::printf("worst lock %ld cycles, worst relock %ld cycles, 50 MHz fail flag %d\n",
                        result.lock_cycles, result.relock_cycles, result.fail_50mhz);
            return 0;
        }
        if (!frequencies.empty()) options.fref_hz = frequencies.back();
        std::printf("case %s at %s, %.1f MHz\n", case_name.c_str(), params.corner.c_str(), options.fref_hz / 1e6);
        CaseResult result = run_case(case_name, params, options, std::cout);
        std::printf("case %s %s\n", case_name.c_str(), result.pass ? "PASS" : "MISS");
        return result.pass ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n";
        return 2;
    }
}
