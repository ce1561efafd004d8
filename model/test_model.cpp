#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>

#include "cases.h"
#include "verilated.h"

using namespace drover;

namespace {

int failures = 0;

void check(bool ok, const std::string& text) {
    std::printf("%s %s\n", ok ? "PASS" : "FAIL", text.c_str());
    if (!ok) ++failures;
}

const double PERIOD = 1666.667;

Params tt_line() { return linear_params(1045, 79.4, 132.5, 5.84); }

// the line held at one code, samplers on, for 40 reference cycles
LogicIn readings(Params params, int code, double period, unsigned vernier = 0) {
    Core core(params);
    core.set_period(period);
    LogicOut fixed;
    fixed.code = (binary_to_gray(unsigned(code) >> 5) << 5) | (unsigned(code) & 31);
    fixed.vernier = vernier;
    fixed.pd_en = true;
    fixed.line_en = true;
    core.set_outputs(fixed, 0);
    while (core.next_time() < 40 * period) core.step();
    return core.latches;
}

// a table whose code 100 is exactly the wanted line
Params with_line(double line_ps, double offset_ps, double gate_ps = 100) {
    Params params = tt_line();
    double shift = line_ps - params.line_ps[100];
    for (double& value : params.line_ps) value += shift;
    params.offset_ps = offset_ps;
    params.gate_delay_ps = gate_ps;
    return params;
}

bool true_lock_pattern(const LogicIn& in) { return !in.h90 && in.h270 && in.t90 && !in.t270; }

void detector() {
    LogicIn exact = readings(with_line(PERIOD, 0), 100, PERIOD);
    check(true_lock_pattern(exact), "a line of one period reads the true-lock harmonic pattern");

    check(readings(with_line(PERIOD + 10, 0), 100, PERIOD).pd_late, "T + 10 ps reads too long at offset 0");
    check(!readings(with_line(PERIOD - 10, 0), 100, PERIOD).pd_late, "T - 10 ps reads too short at offset 0");
    check(!readings(with_line(PERIOD + 10, 20), 100, PERIOD).pd_late,
          "T + 10 ps reads too short with the sampler 20 ps late");
    check(readings(with_line(PERIOD - 10, -20), 100, PERIOD).pd_late,
          "T - 10 ps reads too long with the sampler 20 ps early");
    check(readings(with_line(3 * PERIOD + 10, 0), 100, PERIOD).pd_late, "3T + 10 ps reads too long");

    LogicIn double_period = readings(with_line(2 * PERIOD + 30, 0), 100, PERIOD);
    check(double_period.t90 == double_period.t270, "2T + 30 ps reads t90 = t270");
    LogicIn double_short = readings(with_line(2 * PERIOD - 30, 0), 100, PERIOD);
    check(double_short.t90 == double_short.t270, "2T - 30 ps reads t90 = t270");
    LogicIn half = readings(with_line(PERIOD / 2, 0), 100, PERIOD);
    check(!true_lock_pattern(half) && !half.h270, "T/2 reads h270 = 0");

    // stage 1 is 261 ps at code 0, so ph90 has risen before a 300 ps gate and not before 200 ps
    Params slow = tt_line();
    slow.gate_delay_ps = 300;
    check(readings(slow, 0, 4 * PERIOD).h90, "ph90 at 261 ps reads 1 with the sampler at 300 ps");
    slow.gate_delay_ps = 200;
    check(!readings(slow, 0, 4 * PERIOD).h90, "ph90 at 261 ps reads 0 with the sampler at 200 ps");

    // vernier units: one bit is one step, on its own stage
    Core core(tt_line());
    LogicOut fixed;
    fixed.code = 100;
    fixed.vernier = 5;
    fixed.pd_en = true;
    fixed.line_en = true;
    core.set_outputs(fixed, 0);
    while (core.next_time() < 40 * PERIOD) core.step();
    double expected = tt_line().line_ps[binary_code(100)] + 2 * 5.84;
    check(std::fabs(core.line_ps() - expected) < 1e-6, "two vernier bits add two steps");
    check(core.stage_setting(1).vernier == 5 && core.stage_setting(4).code == binary_code(100),
          "every stage register holds the loaded code");

    // a wider 270 degree pulse is seen at the sampling instant
    Params wide = with_line(PERIOD, 0);
    LogicIn plain = readings(wide, 100, PERIOD);
    wide.tap_widen_ps[3] = -(0.25 * PERIOD + 50);
    wide.tap_duty[3] = 0.5 + wide.tap_widen_ps[3] / wide.duty_period_ps;
    LogicIn narrow = readings(wide, 100, PERIOD);
    check(plain.h270 && !narrow.h270, "ph270 narrowed to end before the sampling instant reads 0");
}

void parameter_file() {
    std::string good = format_params(tt_line());
    try {
        Params params = parse_params(good, "good");
        check(params.line_ps.size() == 512 && std::fabs(params.line_ps[511] - tt_line().line_ps[511]) < 1e-3,
              "a written parameter file reads back");
    } catch (const ParamError& error) {
        check(false, std::string("a written parameter file reads back: ") + error.what());
    }

    auto fails = [](const std::string& text, const std::string& what) {
        try {
            parse_params(text, "bad");
            check(false, what + " is refused");
        } catch (const ParamError& error) {
            check(true, what + " is refused (" + error.what() + ")");
        }
    };
    auto replace = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        size_t at = text.find(from);
        if (at == std::string::npos) return std::string();
        return text.replace(at, from.size(), to);
    };
    fails("", "an empty file");
    fails(good.substr(0, good.size() / 2), "a file cut inside a line");
    fails(good.substr(0, good.find("code 400 ")), "a file cut at a line end");
    fails(replace("code 17 ", "code 18 "), "a table with a code twice");
    fails(replace("offset_ps ", "offset_ps x"), "a garbled number");
    fails(replace("code 300 ", "code 300 12x "), "a garbled table row");
    fails(replace("tap 270 ", "tap 271 "), "an unknown tap");
    fails(replace("drover-model-params 1", "drover-model-params 2"), "another format version");
    fails(replace("vernier_step_ps ", "vernier_ps "), "an unknown key");
    fails(good + "code 1 1000\n", "text after the end line");
    try {
        read_params("/nonexistent/params.txt");
        check(false, "a missing file is refused");
    } catch (const ParamError&) {
        check(true, "a missing file is refused");
    }
}

void closed_loop() {
    Params params = tt_line();
    std::ostringstream log;
    CaseOptions options;
    CaseResult result = run_case("cold16", params, options, log);
    check(result.pass, "cold lock at 600 MHz on a linear tt line");
    if (!result.pass) std::printf("%s", log.str().c_str());

    // one Verilated model alive at a time, because two contexts deadlock on destruction
    {
        Loop loop(params, PERIOD);
        loop.reset();
        loop.run_updates(4);
        LockRun run = lock_run(loop, false, false, -1, 200);
        loop.run_updates(60);
        double lock_point = PERIOD + params.offset_ps;
        check(run.locked && std::fabs(loop.core.line_ps() - lock_point) < params.vernier_step_ps + 1,
              "frozen line within one vernier step of one period");
        check(loop.core.jump_violations() == 0, "every jump of more than one coarse step was held");
    }

    Loop slow(params, 20000);
    slow.reset();
    slow.run_updates(4);
    activate(slow, false, false, -1);
    run_until(slow, [](const Update& update) { return update.fail; }, 400);
    check(slow.fail() && !slow.lock(), "a 50 MHz reference ends in FAIL");
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    detector();
    parameter_file();
    closed_loop();
    std::printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
