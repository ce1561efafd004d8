#include <cmath>
#include <cstdio>
#include <memory>
#include <string>

#include "bringup.h"
#include "cases.h"
#include "verilated.h"

using namespace drover;

namespace {

Loop* target = nullptr;
int failures = 0;

// updates of the CTRL write that clears CLOSED, of the vernier search and of the freeze
struct Opening {
    long cleared = -1;
    long searched = -1;
    long frozen = -1;
    long closed_searches = 0;
};
Opening opening;

void step(bool ok, const std::string& text) {
    std::printf("%s %s\n", ok ? "PASS" : "FAIL", text.c_str());
    if (!ok) ++failures;
}

struct Scenario {
    const char* name;
    double hz;
    int preload_offset;  // from the table's lock code; none below -99
    int average_128;
    int closed;
    int expected;
};

// the code whose line is nearest one period plus the detector offset
int table_code(const Params& params, double hz) {
    double want = period_ps(hz) + params.offset_ps;
    int best = 0;
    for (int code = 0; code < CODES; ++code)
        if (std::fabs(params.line_ps[code] - want) < std::fabs(params.line_ps[best] - want)) best = code;
    return best;
}

void run(const Params& params, const Scenario& scenario) {
    Loop loop(params, period_ps(scenario.hz));
    target = &loop;
    opening = Opening{};
    loop.on_update = [](const Update& update) {
        if (update.state == VERNIER) {
            if (opening.cleared < 0) ++opening.closed_searches;
            else if (opening.searched < 0) opening.searched = update.number;
        }
        if (update.frozen && opening.frozen < 0) opening.frozen = update.number;
    };

    drover_config config;
    drover_default_config(&config);
    config.average_128 = scenario.average_128;
    config.closed = scenario.closed;
    if (scenario.preload_offset > -99) {
        int code = table_code(params, scenario.hz) + scenario.preload_offset;
        config.preload_enable = 1;
        config.preload = uint32_t(std::max(0, std::min(511, code)));
    }

    drover_setting setting;
    int status = drover_bringup(&config, &setting);
    std::string text = std::string(scenario.name) + ": " + drover_status_name(status);
    if (status == DROVER_OK || status == DROVER_AVERAGE_MISMATCH)
        text += ", AVERAGE code " + std::to_string(setting.code) + " vernier " + std::to_string(setting.vernier);
    text += ", " + std::to_string(loop.bus_reads()) + " register reads";
    step(status == scenario.expected, text + " (expected " + drover_status_name(scenario.expected) + ")");
    if (status == DROVER_OK) {
        double error = loop.core.line_ps() - loop.core.period() - params.offset_ps;
        char text[64];
        std::snprintf(text, sizeof text, "%.1f", error);
        step(std::fabs(error) <= 2 * params.lsb_ps(),
             std::string(scenario.name) + ": frozen line " + text + " ps from the lock point");
    }

    // with CLOSED set the loop only tracks, and the search starts at the first average after the clear,
    // which reaches the sequencer through a two-stage synchroniser
    if (scenario.closed && status == DROVER_OK) {
        long length = scenario.average_128 ? 128 : 16;
        long after = opening.searched - opening.cleared;
        step(opening.closed_searches == 0,
             std::string(scenario.name) + ": " + std::to_string(opening.closed_searches) +
                 " vernier search updates with CLOSED set");
        step(opening.searched >= 0 && after >= 1 && after <= length + 3 && opening.frozen > opening.searched,
             std::string(scenario.name) + ": vernier search " + std::to_string(after) +
                 " updates after CLOSED was cleared, then FROZEN");
    }
    loop.on_update = nullptr;
    target = nullptr;
}

}  // namespace

extern "C" uint32_t drover_read(uint32_t offset) { return target->read(offset); }
extern "C" void drover_write(uint32_t offset, uint32_t value) {
    target->write(offset, value);
    if (offset == CTRL && !(value & 3) && opening.cleared < 0) opening.cleared = target->updates();
}
extern "C" void drover_reset(int asserted) { target->set_reset(asserted != 0); }

int main(int argc, char** argv) {
    Verilated::commandArgs(1, argv);
    if (argc != 2) {
        std::fprintf(stderr, "usage: bringup PARAMS\n");
        return 2;
    }
    Params params;
    try {
        params = read_params(argv[1]);
    } catch (const ParamError& error) {
        std::fprintf(stderr, "bringup: %s\n", error.what());
        return 2;
    }

    const Scenario scenarios[] = {
        {"600 MHz, cold, closed then opened, AVG16", 600e6, -100, 0, 1, DROVER_OK},
        {"300 MHz, cold, open, AVG128", 300e6, -100, 1, 0, DROVER_OK},
        {"450 MHz, preload 2 codes low, closed then opened, AVG16", 450e6, -2, 0, 1, DROVER_OK},
        {"600 MHz, preload 2 codes high, open, AVG128", 600e6, 2, 1, 0, DROVER_OK},
        {"50 MHz, cold", 50e6, -100, 0, 1, DROVER_FAILED},
    };
    for (const Scenario& scenario : scenarios) run(params, scenario);
    std::printf("bringup_failures = %d\n", failures);
    return 0;
}
