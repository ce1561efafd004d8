#include "cases.h"
#include "landing.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace drover {

std::string format(const char* pattern, ...) {
    char buffer[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, args);
    va_end(args);
    return buffer;
}

namespace {

const long NO_LOCK = 99999;
const long RELOCK_LIMIT_CYCLES = 160;
const long IDLE_UPDATES = 4;
const long SETTLE_UPDATES = 400;

std::string bits(unsigned value, int width) {
    std::string text;
    for (int bit = width - 1; bit >= 0; --bit) text += ((value >> bit) & 1) ? '1' : '0';
    return text;
}

// one tracking step as the logic takes it, skipping to the code of about equal delay
int step_code(int code, int direction) {
    int coarse = code >> 5, fine = code & 31;
    if (direction > 0) {
        if (fine < 31) return code + 1;
        return coarse < 15 ? ((coarse + 1) << 5) | int(LANDING[coarse]) : code;
    }
    if (fine > 0) return code - 1;
    return coarse > 0 ? ((coarse - 1) << 5) | int(31 - LANDING[coarse - 1]) : code;
}

double lock_error(const Loop& loop, const Params& params) {
    return loop.core.line_ps() - loop.core.period() - params.offset_ps;
}

void trace_to(Loop& loop, std::ostream& out, bool on) {
    if (on)
        loop.on_update = [&out, &loop](const Update& update) { print_update(out, update, loop); };
    else
        loop.on_update = nullptr;
}

void start_loop(Loop& loop) {
    loop.reset();
    loop.run_updates(IDLE_UPDATES);
}

}  // namespace

double period_ps(double hz) { return 1e12 / hz; }

double one_period_tolerance(const Params& params) { return 2 * params.lsb_ps(); }

int nearest_code(const Params& params, double line_ps) {
    double want = line_ps + params.offset_ps;
    int best = 0;
    for (int code = 0; code < CODES; ++code)
        if (std::fabs(params.line_ps[code] - want) < std::fabs(params.line_ps[best] - want)) best = code;
    return best;
}

void print_update(std::ostream& out, const Update& update, const Loop& loop) {
    (void)loop;
    out << format("update %4ld %-8s code %s vernier %s pd_late %d h90 %d h270 %d t90 %d t270 %d lock %d "
                  "fail %d%s error %8.1f ps\n",
                  update.number, state_name(update.state), bits(update.line.code, 9).c_str(),
                  bits(update.line.vernier, 4).c_str(), update.reading.pd_late, update.reading.h90,
                  update.reading.h270, update.reading.t90, update.reading.t270, update.lock, update.fail,
                  update.held ? " held" : "", update.error_ps);
}

void activate(Loop& loop, bool closed, bool avg128, int preload) {
    if (preload >= 0) loop.write(PRELOAD, unsigned(preload) & 511);
    uint32_t ctrl = 1u | (closed ? 2u : 0u) | (avg128 ? 4u : 0u) | (preload >= 0 ? 8u : 0u);
    loop.write(CTRL, ctrl);
}

bool run_until(Loop& loop, const std::function<bool(const Update&)>& done, long max_updates) {
    for (long count = 0; count < max_updates; ++count) {
        loop.run_updates(1);
        if (done(loop.last_update())) return true;
    }
    return false;
}

LockRun lock_run(Loop& loop, bool closed, bool avg128, int preload, long max_updates, bool until_frozen) {
    LockRun run;
    run.start = loop.core.stage_setting(4);
    activate(loop, closed, avg128, preload);
    double written = loop.now();
    bool dropped = !loop.lock();
    bool taken = false;
    bool ended = run_until(loop,
              [&](const Update& update) {
                  // FAIL and LOCK of the previous command stand until this one is taken
                  if (update.state == HOLD) taken = true;
                  if (!taken) return false;
                  if (update.fail) run.fail = true;
                  if (!update.lock) dropped = true;
                  if (update.lock && dropped && !run.locked) {
                      run.locked = true;
                      run.cycles = long(std::ceil((update.time - written) / loop.core.period() - 1e-9));
                  }
                  if (run.fail) return true;
                  return run.locked && (!until_frozen || update.frozen);
              },
              max_updates);

    // the final setting is registered on the frozen update and reaches the line one update later
    if (until_frozen && ended && loop.last_update().frozen) loop.run_updates(2);
    run.frozen = loop.core.stage_setting(4);
    run.frozen_error_ps = loop.core.line_ps() - loop.core.period();
    return run;
}

LockRun lock_run(Loop& loop, bool closed, bool avg128, int preload, long max_updates) {
    return lock_run(loop, closed, avg128, preload, max_updates, false);
}

bool settle_at(Loop& loop, const Params& params, int code, long max_updates) {
    int above = step_code(code, 1);
    double step = above != code ? params.line_ps[above] - params.line_ps[code] : params.lsb_ps();
    loop.core.set_period(params.line_ps[code] + step / 2 - params.offset_ps);
    LockRun run = lock_run(loop, false, false, code, max_updates, true);
    return run.locked && loop.last_update().frozen;
}

// cases

namespace {

struct Context {
    const Params& params;
    const CaseOptions& options;
    std::ostream& out;
    CaseResult result;

    void note(const std::string& text) {
        result.notes.push_back(text);
        out << "  " << text << "\n";
    }
    bool check(bool ok, const std::string& text) {
        note(std::string(ok ? "ok   " : "MISS ") + text);
        if (!ok) result.pass = false;
        return ok;
    }
};

bool check_at_period(Context& context, const Loop& loop, const std::string& when) {
    double error = lock_error(loop, context.params);
    return context.check(std::fabs(error) <= one_period_tolerance(context.params),
                         format("%s at one period (%.1f ps from the lock point, line %.2f periods)", when.c_str(),
                                error, loop.core.line_ps() / loop.core.period()));
}

// frozen code of a cold lock, the true lock code of the preload cases
int cold_code(const Params& params, double hz) {
    Loop loop(params, period_ps(hz));
    start_loop(loop);
    LockRun run = lock_run(loop, false, false, -1, 300, true);
    return run.locked && !run.fail && loop.last_update().frozen ? int(run.frozen.code) : -1;
}

void cold(Context& context, bool avg128) {
    Loop loop(context.params, period_ps(context.options.fref_hz));
    trace_to(loop, context.out, context.options.trace);
    start_loop(loop);
    LockRun run = lock_run(loop, false, avg128, -1, avg128 ? 400 : 200, true);
    context.check(run.locked && !run.fail, format("locked in %ld reference cycles", run.cycles));
    context.check(run.cycles >= 0 && run.cycles <= 255, "lock within 255 reference cycles");
    context.check(loop.last_update().frozen, "frozen");
    double error = run.frozen_error_ps - context.params.offset_ps;
    context.note(format("frozen code %u vernier %s, 0 to 360 error %.1f ps (detector offset %.1f ps)",
                        run.frozen.code, bits(run.frozen.vernier, 4).c_str(), run.frozen_error_ps,
                        context.params.offset_ps));
    context.check(std::fabs(error) <= context.params.vernier_step_ps + 1,
                  format("frozen line within one vernier step of the detector's lock point (%.1f ps)", error));
}

// the period at 0.1, 0.5 and 0.9 of a code step above the cold lock code, so the vernier must
// place the freeze inside the step and not at its middle (DR2)
void vernier_fractions(Context& context) {
    const Params& params = context.params;
    int code = cold_code(params, context.options.fref_hz);
    if (!context.check(code >= 0 && code < CODES - 1, format("cold lock at code %d", code))) return;
    double step = params.line_ps[code + 1] - params.line_ps[code];
    for (double fraction : {0.1, 0.5, 0.9}) {
        Loop loop(params, params.line_ps[code] + fraction * step - params.offset_ps);
        trace_to(loop, context.out, context.options.trace);
        start_loop(loop);
        LockRun run = lock_run(loop, false, false, -1, 300, true);
        double error = run.frozen_error_ps - params.offset_ps;
        context.check(run.locked && !run.fail && loop.last_update().frozen,
                      format("%.1f of the step above code %d: frozen code %u vernier %s", fraction, code,
                             run.frozen.code, bits(run.frozen.vernier, 4).c_str()));
        context.check(std::fabs(error) <= params.vernier_step_ps + 1,
                      format("%.1f of the step: frozen line %.1f ps from the lock point", fraction, error));
    }
}

void band_drift(Context& context, int updates_per_lsb) {
    const Params& params = context.params;
    double lsb = params.lsb_ps();
    Loop loop(params, period_ps(context.options.fref_hz));
    trace_to(loop, context.out, context.options.trace);
    start_loop(loop);
    LockRun first = lock_run(loop, true, false, -1, 200, false);
    int band = std::min<int>(first.frozen.code >> 5, 14);

    // from below the next band's start to above this band's top, so that the code must cross
    double low = params.line_ps[(band + 1) * 32] - 3 * lsb - params.offset_ps;
    double high = params.line_ps[band * 32 + 31] + 3 * lsb - params.offset_ps;
    loop.core.set_period(low);
    LockRun start = lock_run(loop, true, false, band * 32 + 20, 200, false);
    context.check(start.locked, format("locked in band %d before the drift", band));

    double over = (high - low) / lsb * updates_per_lsb * 8 * low;
    bool lost = false, failed = false, crossed_up = false, crossed_down = false;
    unsigned last_code = start.frozen.code;
    double largest_move = 0;
    auto watch = [&](const Update& update) {
        lost = lost || update.lost;
        failed = failed || update.fail;
        if ((update.line.code >> 5) == unsigned(band + 1)) crossed_up = true;
        if (crossed_up && (update.line.code >> 5) == unsigned(band)) crossed_down = true;
        bool tracking = update.state == TRACK || update.state == AVERAGING;
        if (tracking && !update.held && (update.line.code >> 5) != (last_code >> 5))
            largest_move = std::max(largest_move,
                                    std::fabs(params.line_ps[update.line.code] - params.line_ps[last_code]) / lsb);
        last_code = update.line.code;
        return false;
    };
    long updates = long(over / (8 * low)) + 40;
    loop.core.ramp_period(high, over);
    run_until(loop, watch, updates);
    loop.core.ramp_period(low, over);
    run_until(loop, watch, updates);
    context.note(format("period %.1f to %.1f ps and back, one LSB in %d updates", low, high, updates_per_lsb));
    context.note(format("largest line move at a band change %.2f LSB", largest_move));
    context.check(crossed_up && crossed_down, "the code crossed the band edge both ways");
    // A skip that lands far from the code of equal delay is a phase step on a locked output. Four
    // LSB is half the run that sets LOST.
    context.check(largest_move <= 4.0, "the line moved by 4 LSB or less at each band change");
    context.check(!lost, "no LOST");
    context.check(!failed, "no FAIL");
    context.check(loop.lock(), "locked at the end");
}

void frequency_step(Context& context, double from_hz, double to_hz, bool unequal, bool lost_first) {
    const Params& params = context.params;
    Loop loop(params, period_ps(from_hz));
    trace_to(loop, context.out, context.options.trace);
    if (unequal) {
        loop.core.set_duty(0.46);
        loop.core.extra_widen_ps = {0, 20, -15, 35, 10};
        context.note("reference duty 46 %, taps widened by 0, 20, -15, 35 and 10 ps more than measured");
    }
    start_loop(loop);
    LockRun run = lock_run(loop, true, false, -1, 200, false);
    context.check(run.locked, format("closed loop locked at %.0f MHz", from_hz / 1e6));
    loop.run_updates(40);
    loop.core.set_period(period_ps(to_hz));

    bool lost = false, fail_before_lost = false, relocked = false;
    long lost_at = -1;
    run_until(loop,
              [&](const Update& update) {
                  if (update.fail && !lost) fail_before_lost = true;
                  if (update.lost && !lost) {
                      lost = true;
                      lost_at = update.number;
                  }
                  if (lost && update.lock) relocked = true;
                  return relocked || update.fail;
              },
              300);
    loop.run_updates(30);
    double error = lock_error(loop, params);
    context.check(lost, format("LOST after the step to %.0f MHz (update %ld)", to_hz / 1e6, lost_at));
    if (lost_first) context.check(!fail_before_lost, "no FAIL before LOST");
    context.check(relocked && loop.lock() && !loop.fail(), "relocked, and still locked with no FAIL 30 updates on");
    context.check(std::fabs(error) <= one_period_tolerance(params),
                  format("line at one period (%.1f ps from the lock point, period %.1f ps)", error,
                         loop.core.period()));
}

Setting frozen_with(Context& context, int mode, double& line_ps, double& error_ps) {
    Loop loop(context.params, period_ps(context.options.fref_hz));
    if (mode == 0) trace_to(loop, context.out, false);
    else trace_to(loop, context.out, context.options.trace);
    start_loop(loop);
    activate(loop, false, false, -1);
    bool disturbed = false;
    run_until(loop,
              [&](const Update& update) {
                  if (update.state == VERNIER && !disturbed) {
                      disturbed = true;
                      if (mode == 1) loop.core.invert_readings = 1;
                      if (mode == 2) loop.core.ripple_pp_ps = 25;
                  }
                  return update.frozen || update.fail;
              },
              300);
    loop.core.ripple_pp_ps = 0;
    bool frozen = loop.last_update().frozen;
    if (frozen) loop.run_updates(2);
    line_ps = loop.core.line_ps();
    error_ps = lock_error(loop, context.params);
    if (!disturbed) context.note("the vernier search was never reached");
    return frozen ? loop.core.stage_setting(4) : Setting{999, 0};
}

void vernier_disturbed(Context& context, int mode) {
    double clean_line = 0, line = 0, clean_error = 0, error = 0;
    Setting clean = frozen_with(context, 0, clean_line, clean_error);
    Setting result = frozen_with(context, mode, line, error);
    context.note(format("clean freeze code %u vernier %s, line %.1f ps", clean.code, bits(clean.vernier, 4).c_str(),
                        clean_line));
    context.note(format("%s freeze code %u vernier %s, line %.1f ps", mode == 1 ? "one bad reading:" : "25 ps pp ripple:",
                        result.code, bits(result.vernier, 4).c_str(), line));
    context.check(clean.code != 999 && result.code != 999, "both runs froze");
    context.check(std::fabs(line - clean_line) <= context.params.lsb_ps() / 2,
                  format("frozen line within half an LSB of the clean run (%.1f ps)", line - clean_line));
    double tolerance = one_period_tolerance(context.params);
    context.check(std::fabs(clean_error) <= tolerance,
                  format("clean run frozen at one period (%.1f ps from the lock point)", clean_error));
    context.check(std::fabs(error) <= tolerance,
                  format("disturbed run frozen at one period (%.1f ps from the lock point)", error));
}

void activate_after_walk(Context& context, bool after_fail) {
    const Params& params = context.params;
    Loop loop(params, period_ps(50e6));
    trace_to(loop, context.out, context.options.trace);
    start_loop(loop);
    activate(loop, false, false, -1);
    bool reached = run_until(loop,
                             [&](const Update& update) {
                                 return after_fail ? update.fail : (update.line.code >> 5) >= 12;
                             },
                             300);
    context.check(reached, after_fail ? "FAIL at 50 MHz" : "walk at coarse 12 at 50 MHz");
    context.note(format("ACTIVATE at code %u, reference now %.0f MHz", loop.core.stage_setting(4).code,
                        context.options.fref_hz / 1e6));
    loop.core.set_period(period_ps(context.options.fref_hz));
    LockRun run = lock_run(loop, false, false, -1, 300, true);
    context.check(run.locked && !loop.fail(), format("locked in %ld reference cycles", run.cycles));
    context.check(std::fabs(lock_error(loop, params)) <= one_period_tolerance(params),
                  format("frozen at one period (%.1f ps from the lock point)", lock_error(loop, params)));
}

void too_long_latched(Context& context) {
    const Params& params = context.params;
    Loop loop(params, period_ps(context.options.fref_hz));
    trace_to(loop, context.out, context.options.trace);
    start_loop(loop);
    loop.core.latches.pd_late = true;
    context.note("pd's latch holds 'too long' at the ACTIVATE write");
    LockRun run = lock_run(loop, false, false, -1, 300, true);
    context.check(run.locked && !loop.fail(), format("locked in %ld reference cycles", run.cycles));
    context.check(std::fabs(lock_error(loop, params)) <= one_period_tolerance(params),
                  format("frozen at one period (%.1f ps from the lock point)", lock_error(loop, params)));
}

void preload_trajectory(Context& context) {
    const Params& params = context.params;
    const CaseOptions& options = context.options;
    if (options.preload < 0 || options.preload > 511) {
        context.check(false, "the preload case needs --preload CODE from 0 to 511");
        return;
    }
    Loop loop(params, period_ps(options.fref_hz));
    std::ofstream file;
    if (!options.out_file.empty()) {
        file.open(options.out_file);
        if (!file) {
            context.check(false, "cannot write " + options.out_file);
            return;
        }
        file << "update time_ns state code vernier line_code line_vernier error_ps\n";
    }
    long after_activation = -1;
    loop.on_update = [&](const Update& update) {
        if (options.trace) print_update(context.out, update, loop);
        if (after_activation < 0 || !file) return;
        file << format("%ld %.4f %s %u %u %u %u %.3f\n", update.number - after_activation,
                       update.time * 1e-3, state_name(update.state), update.next.code, update.next.vernier,
                       update.line.code, update.line.vernier, update.error_ps);
    };
    start_loop(loop);
    after_activation = loop.updates();
    LockRun run = lock_run(loop, false, false, options.preload, options.updates, true);
    loop.run_updates(3);
    context.check(run.locked, format("locked in %ld reference cycles from PRELOAD %d", run.cycles, options.preload));
    context.check(loop.last_update().frozen, "frozen");
    context.note(format("frozen code %u vernier %s, 0 to 360 error %.1f ps", run.frozen.code,
                        bits(run.frozen.vernier, 4).c_str(), run.frozen_error_ps));
    check_at_period(context, loop, "frozen");
}

struct PreloadRun {
    LockRun run;
    bool frozen = false;
    double error_ps = 0;    // frozen line from the lock point
    long lost_at = -1;      // updates from the ACTIVATE write
    long locked_at = -1;
    long wrong_locks = 0;   // updates with LOCK high away from one period
    double worst_ratio = 1; // line of the worst of them, in periods
};

// from reset to the freeze after a PRELOAD activation, watching LOST and every update with LOCK high
PreloadRun preload_run(Context& context, double hz, int preload) {
    const Params& params = context.params;
    Loop loop(params, period_ps(hz));
    PreloadRun result;
    long written = -1;
    loop.on_update = [&](const Update& update) {
        if (context.options.trace) print_update(context.out, update, loop);
        if (written < 0) return;
        if (update.lost && result.lost_at < 0) result.lost_at = update.number - written;
        if (!update.lock) return;
        if (result.locked_at < 0) result.locked_at = update.number - written;
        if (std::fabs(update.error_ps - params.offset_ps) > one_period_tolerance(params)) {
            ++result.wrong_locks;
            result.worst_ratio = (update.error_ps + loop.core.period()) / loop.core.period();
        }
    };
    start_loop(loop);
    written = loop.updates();
    result.run = lock_run(loop, false, false, preload, 300, true);
    result.frozen = loop.last_update().frozen;
    result.error_ps = lock_error(loop, params);
    return result;
}

void check_preload_run(Context& context, const PreloadRun& result, int preload) {
    context.check(result.run.locked && !result.run.fail,
                  format("PRELOAD %d locked in %ld reference cycles", preload, result.run.cycles));
    context.check(result.wrong_locks == 0,
                  result.wrong_locks == 0
                      ? format("PRELOAD %d: LOCK high only at one period", preload)
                      : format("PRELOAD %d: LOCK high in %ld update(s) away from one period (line %.2f periods)",
                               preload, result.wrong_locks, result.worst_ratio));
    context.check(result.frozen, format("PRELOAD %d frozen", preload));
    context.check(std::fabs(result.error_ps) <= one_period_tolerance(context.params),
                  format("PRELOAD %d frozen at one period (code %u, %.1f ps from the lock point)", preload,
                         result.run.frozen.code, result.error_ps));
}

// Near the top of the code the line can settle at five periods, where every sampler reads a true lock,
// so PRELOAD 511 must walk cold (DR44).
void preload_top(Context& context) {
    double hz = context.options.fref_hz;
    int lock = cold_code(context.params, hz);
    context.check(lock >= 0, format("cold lock at %.0f MHz froze at code %d", hz / 1e6, lock));
    PreloadRun result = preload_run(context, hz, 511);
    check_preload_run(context, result, 511);
    context.check(int(result.run.frozen.code) == lock,
                  format("frozen at code %u, the cold lock's code %d", result.run.frozen.code, lock));
}

void preload_two_periods(Context& context) {
    const Params& params = context.params;
    double hz = context.options.fref_hz;
    double twice = 2 * period_ps(hz);
    int preload = nearest_code(params, twice);
    context.note(format("PRELOAD %d, line %.1f ps against two periods of %.1f ps", preload, params.line_ps[preload],
                        twice));
    if (!context.check(std::fabs(params.line_ps[preload] - params.offset_ps - twice) <= one_period_tolerance(params),
                       "the table holds a line of two periods"))
        return;
    PreloadRun result = preload_run(context, hz, preload);
    context.check(result.lost_at >= 0, format("LOST %ld updates after the ACTIVATE write", result.lost_at));
    context.check(result.locked_at < 0 || result.locked_at > result.lost_at,
                  format("LOCK first high %ld updates after the write, after LOST", result.locked_at));
    check_preload_run(context, result, preload);
}

// binary preloads across a band edge, which land many codes from the lock in delay (DR48, DR51)
void preload_edge(Context& context, double hz, const std::vector<int>& preloads) {
    int lock = cold_code(context.params, hz);
    context.check(lock >= 0, format("cold lock at %.0f MHz froze at code %d", hz / 1e6, lock));
    for (int preload : preloads) {
        PreloadRun result = preload_run(context, hz, preload);
        check_preload_run(context, result, preload);
        if (lock >= 0 && std::abs(preload - lock) <= 2)
            context.check(result.run.locked && result.run.cycles <= RELOCK_LIMIT_CYCLES,
                          format("PRELOAD %d, %+d from the lock code, relocked within %ld reference cycles",
                                 preload, preload - lock, RELOCK_LIMIT_CYCLES));
        else
            context.note(format("PRELOAD %d lies %d codes from the lock code, beyond the relock limit's 2 codes",
                                preload, std::abs(preload - lock)));
    }
}

// from the preset state of the transistor closed loop: TRACK at the start code, to the freeze
void track_trajectory(Context& context) {
    const Params& params = context.params;
    const CaseOptions& options = context.options;
    if (options.preload < 0 || options.preload > 511) {
        context.check(false, "the track case needs --preload CODE from 0 to 511");
        return;
    }
    Loop loop(params, period_ps(options.fref_hz));
    std::ofstream file;
    if (!options.out_file.empty()) {
        file.open(options.out_file);
        if (!file) {
            context.check(false, "cannot write " + options.out_file);
            return;
        }
        file << "update time_ns state code vernier line_code line_vernier error_ps\n";
    }
    loop.on_update = [&](const Update& update) {
        if (options.trace) print_update(context.out, update, loop);
        if (!file) return;
        file << format("%ld %.4f %s %u %u %u %u %.3f\n", update.number, update.time * 1e-3,
                       state_name(update.state), update.next.code, update.next.vernier, update.line.code,
                       update.line.vernier, update.error_ps);
    };
    loop.preset_track(unsigned(options.preload));
    long cycles = -1;
    bool fail = false;
    run_until(loop,
              [&](const Update& update) {
                  if (update.fail) fail = true;
                  if (update.lock && cycles < 0) cycles = long(std::ceil(update.time / loop.core.period() - 1e-9));
                  return fail || (cycles >= 0 && update.frozen);
              },
              options.updates);
    loop.run_updates(3);
    Setting frozen = loop.core.stage_setting(4);
    context.check(cycles >= 0 && !fail, format("locked in %ld reference cycles from TRACK at code %d", cycles,
                                               options.preload));
    context.check(loop.last_update().frozen, "frozen");
    context.note(format("frozen code %u vernier %s, 0 to 360 error %.1f ps", frozen.code,
                        bits(frozen.vernier, 4).c_str(), loop.core.line_ps() - loop.core.period()));
}

}  // namespace

const std::vector<std::string>& case_names() {
    static const std::vector<std::string> names = {
        "cold16", "cold128", "band_drift", "fast_drift", "step_300_600", "step_600_300", "step_600_300_lost_first",
        "bad_reading", "ripple", "activate_failing_walk", "activate_after_fail", "too_long_latched", "preload", "track",
        "preload_top", "preload_2t", "preload_edge_600", "preload_edge_300", "vernier_fractions"};
    return names;
}

CaseResult run_case(const std::string& name, const Params& params, const CaseOptions& options, std::ostream& out) {
    Context context{params, options, out, CaseResult{}};
    context.result.pass = true;
    if (name == "cold16") cold(context, false);
    else if (name == "cold128") cold(context, true);
    else if (name == "band_drift") band_drift(context, 16);
    else if (name == "fast_drift") band_drift(context, 6);
    else if (name == "step_300_600") frequency_step(context, 300e6, 600e6, true, false);
    else if (name == "step_600_300") frequency_step(context, 600e6, 300e6, true, false);
    else if (name == "step_600_300_lost_first") frequency_step(context, 600e6, 300e6, false, true);
    else if (name == "bad_reading") vernier_disturbed(context, 1);
    else if (name == "ripple") vernier_disturbed(context, 2);
    else if (name == "activate_failing_walk") activate_after_walk(context, false);
    else if (name == "activate_after_fail") activate_after_walk(context, true);
    else if (name == "too_long_latched") too_long_latched(context);
    else if (name == "preload") preload_trajectory(context);
    else if (name == "track") track_trajectory(context);
    else if (name == "preload_top") preload_top(context);
    else if (name == "preload_2t") preload_two_periods(context);
    else if (name == "preload_edge_600") preload_edge(context, 600e6, {62, 63});
    else if (name == "preload_edge_300") preload_edge(context, 300e6, {318, 319});
    else if (name == "vernier_fractions") vernier_fractions(context);
    else throw std::runtime_error("unknown case '" + name + "'");
    return context.result;
}

// figures

Figures run_figures(const Params& params, const std::vector<double>& frequencies, int phases, std::ostream& out) {
    Figures figures;
    std::map<double, int> lock_code;

    // lock code of each frequency, from a cold lock
    for (double hz : frequencies) {
        Loop loop(params, period_ps(hz));
        start_loop(loop);
        LockRun run = lock_run(loop, false, false, -1, 300, true);
        lock_code[hz] = run.locked ? int(run.frozen.code) : -1;
        out << format("lock code %.0f MHz: %d\n", hz / 1e6, lock_code[hz]);
    }

    auto prepare = [&](Loop& loop, int start, double hz, int phase) {
        start_loop(loop);
        bool ok = true;
        if (start > 0) ok = settle_at(loop, params, start, SETTLE_UPDATES);
        loop.core.set_period(period_ps(hz));
        loop.run_updates(2);
        loop.run_until(loop.now() + phase * 8 * period_ps(hz) / phases + 0.37 * period_ps(hz));
        return ok;
    };

    std::vector<int> starts = {0, 480};
    for (auto& [hz, code] : lock_code)
        if (code >= 0) starts.push_back(code);

    long violations = 0;
    long worst_lock = 0;
    for (double hz : frequencies) {
        for (int start : starts) {
            long worst = 0;
            for (int phase = 0; phase < phases; ++phase) {
                Loop loop(params, period_ps(hz));
                bool ok = prepare(loop, start, hz, phase);
                unsigned from = loop.core.stage_setting(4).code;
                LockRun run = lock_run(loop, false, false, -1, 200, false);
                violations += loop.core.jump_violations();
                long cycles = run.locked && ok ? run.cycles : NO_LOCK;
                if (!ok) out << format("  start code %d not reached before the activation\n", start);
                if (!run.locked) out << format("  no lock at %.0f MHz from code %u, phase %d\n", hz / 1e6, from, phase);
                worst = std::max(worst, cycles);
            }
            out << format("lock fref_mhz=%.0f start=%d cycles=%ld\n", hz / 1e6, start, worst);
            worst_lock = std::max(worst_lock, worst);
        }
    }
    figures.lock_cycles = worst_lock;

    long worst_relock = 0;
    std::vector<int> relock_starts = {0};
    for (auto& [hz, code] : lock_code)
        if (code >= 0) relock_starts.push_back(code);
    for (double hz : frequencies) {
        int target = lock_code[hz];
        if (target < 0) {
            worst_relock = NO_LOCK;
            out << format("relock fref_mhz=%.0f target=-1 cycles=%ld\n", hz / 1e6, NO_LOCK);
            continue;
        }
        long worst = 0;
        int worst_preload = -1, worst_start = -1;
        for (int preload = std::max(0, target - 2); preload <= std::min(CODES - 1, target + 2); ++preload) {
            for (int start : relock_starts) {
                long slowest = 0;
                for (int phase = 0; phase < phases; ++phase) {
                    Loop loop(params, period_ps(hz));
                    bool ok = prepare(loop, start, hz, phase);
                    LockRun run = lock_run(loop, false, false, preload, 200, false);
                    violations += loop.core.jump_violations();
                    long cycles = run.locked && ok ? run.cycles : NO_LOCK;
                    if (!run.locked)
                        out << format("  no relock at %.0f MHz, preload %d from code %d\n", hz / 1e6, preload, start);
                    slowest = std::max(slowest, cycles);
                }
                if (slowest > RELOCK_LIMIT_CYCLES)
                    out << format("  relock over %ld cycles at %.0f MHz: preload %d from code %d, %ld cycles\n",
                                  RELOCK_LIMIT_CYCLES, hz / 1e6, preload, start, slowest);
                if (slowest > worst) {
                    worst = slowest;
                    worst_preload = preload;
                    worst_start = start;
                }
            }
        }
        out << format("  slowest relock at %.0f MHz from preload %d, start code %d\n", hz / 1e6, worst_preload,
                      worst_start);
        out << format("relock fref_mhz=%.0f target=%d cycles=%ld\n", hz / 1e6, target, worst);
        worst_relock = std::max(worst_relock, worst);
    }
    figures.relock_cycles = worst_relock;

    Loop loop(params, period_ps(50e6));
    start_loop(loop);
    activate(loop, false, false, -1);
    run_until(loop, [](const Update& update) { return update.fail; }, 400);
    figures.fail_50mhz = loop.fail() && !loop.lock() ? 1 : 0;
    out << format("fail_50mhz state=%s fail=%d\n", state_name(loop.state()), figures.fail_50mhz);
    out << format("jumps_unheld count=%ld\n", violations + loop.core.jump_violations());
    figures.jumps_unheld = violations + loop.core.jump_violations();
    return figures;
}

}  // namespace drover
