#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cases.h"
#include "landing.h"
#include "verilated.h"

using namespace drover;

namespace {

const long COLD_LIMIT_CYCLES = 255;
const long RELOCK_LIMIT_CYCLES = 160;
const long IDLE_UPDATES = 4;
const int MESSAGES_KEPT = 3;

unsigned coarse_of(unsigned code) { return code >> 5; }
unsigned fine_of(unsigned code) { return code & 31; }

// tracking step of the logic, which skips to the code of about equal delay
unsigned track_step(unsigned code, int direction) {
    unsigned coarse = coarse_of(code), fine = fine_of(code);
    if (direction > 0) {
        if (fine < 31) return code + 1;
        return coarse < 15 ? ((coarse + 1) << 5) | LANDING[coarse] : code;
    }
    if (fine > 0) return code - 1;
    return coarse > 0 ? ((coarse - 1) << 5) | (31 - LANDING[coarse - 1]) : code;
}

// where the preload jump puts the line: fine 16 of the preload's band, or code 0 for a cold walk from
// coarse 12 and above
unsigned preload_landing(unsigned preload) { return coarse_of(preload) < 12 ? (preload & ~31u) | 16 : 0; }

bool thermometer(unsigned vernier) { return vernier == 0 || vernier == 1 || vernier == 3 || vernier == 7; }

int count_bits(unsigned value) {
    int count = 0;
    for (; value; value >>= 1) count += value & 1;
    return count;
}

std::string setting_text(const Setting& setting) {
    return format("code %u (coarse %u fine %u) vernier %u", setting.code, coarse_of(setting.code),
                  fine_of(setting.code), setting.vernier);
}

// A code change outside a held jump must be a tracking step, a walk step or the step back decided in
// WALK, or a trial inside one band decided in BACK, SAR or VERNIER (within 3 fine codes on entering
// VERNIER). The vernier moves only in the search, to thermometer values. A coarse move of more than one
// step, and every change decided in HOLD, needs the line held from its S0 to the next one. The release
// edge after a jump changes nothing.
class Monitor {
public:
    explicit Monitor(Loop& loop) : loop_(loop) {
        inner_ = loop.core.clk_loop;
        loop.core.clk_loop = [this](double time, bool rising) {
            if (!rising) at_load();
            inner_(time, rising);
        };
        loop.on_update = [this](const Update& update) {
            check(update);
            if (watch) watch(update);
        };
        violations_ = loop.core.jump_violations();
    }

    std::function<void(const Update&)> watch;
    long updates_checked = 0;
    long jumps_checked = 0;

    long failures() const {
        long total = 0;
        for (const auto& [kind, count] : counts_) total += count;
        return total;
    }

    std::vector<std::string> misses() const {
        std::vector<std::string> lines;
        for (const auto& [kind, count] : counts_) {
            std::string text = format("%ld update(s) with %s", count, kind.c_str());
            const auto& examples = messages_.at(kind);
            for (const auto& example : examples) text += ", " + example;
            lines.push_back(text);
        }
        return lines;
    }

private:
    struct Pending {
        bool active = false;
        std::string kind, what;
        bool held_at_register = false;
        bool held_at_load = false;
        long violations = 0;
    };

    void fail(const std::string& kind, const std::string& text) {
        ++counts_[kind];
        auto& list = messages_[kind];
        if (int(list.size()) < MESSAGES_KEPT) list.push_back(text);
    }

    void at_load() {
        if (pending_.active) pending_.held_at_load = loop_.core.line_held();
        if (loop_.lock() && loop_.core.line_held()) fail("LOCK high while the line is held", "at a load edge");
    }

    bool legal_code(unsigned prior, unsigned after, unsigned from, unsigned to) const {
        if (from == to) return true;
        if (to == track_step(from, 1) || to == track_step(from, -1)) return true;
        unsigned from_coarse = coarse_of(from), to_coarse = coarse_of(to);
        int fine_move = std::abs(int(fine_of(to)) - int(fine_of(from)));
        if (prior == WALK) {
            if (to_coarse == from_coarse + 1 && fine_of(to) == fine_of(from)) return true;
            if (to_coarse + 1 == from_coarse && fine_of(to) == 16) return true;
            if (to_coarse == from_coarse && from_coarse == 15 && fine_of(to) == 16) return true;
        }
        if (to_coarse != from_coarse) return false;
        if (prior == BACK || prior == SAR) return true;
        if (prior == AVERAGING && after == VERNIER) return fine_move <= 3;
        if (prior == VERNIER) return fine_move <= 1;
        return false;
    }

    void check(const Update& update) {
        ++updates_checked;
        if (update.state > LOAD) fail("an unknown state value", format("state %u at update %ld", update.state, update.number));
        if (update.lock && update.held)
            fail("LOCK high while the line is held", format("update %ld in %s", update.number, state_name(update.state)));

        long violations = loop_.core.jump_violations();
        if (pending_.active) {
            bool held = pending_.held_at_register && pending_.held_at_load && update.held &&
                        violations == pending_.violations;
            if (!held) fail(pending_.kind, pending_.what + " with the line running");
            pending_.active = false;
            ++jumps_checked;
        } else if (violations != violations_) {
            fail("a pulse in the line through a jump", format("the core counted one at update %ld", update.number));
        }
        violations_ = violations;

        if (have_previous_) {
            const Setting& from = previous_.next;
            const Setting& to = update.next;
            unsigned prior = previous_.state;
            int coarse_move = std::abs(int(coarse_of(to.code)) - int(coarse_of(from.code)));
            std::string what = format("update %ld, %s to %s, %s to %s", update.number, setting_text(from).c_str(),
                                      setting_text(to).c_str(), state_name(prior), state_name(update.state));
            bool jump = prior == HOLD && !(from == to);
            if (coarse_move > 1 || jump) {
                pending_.active = true;
                pending_.kind = coarse_move > 1 ? "a coarse move of more than one step" : "a jump";
                pending_.what = what;
                pending_.held_at_register = update.held;
                pending_.held_at_load = false;
                pending_.violations = violations;
            } else if (prior == LOAD && !(from == to)) {
                fail("a code change on the release edge", what);
            } else {
                if (!legal_code(prior, update.state, from.code, to.code))
                    fail("a code move that is not one step", what);
                bool searching = prior == VERNIER || update.state == VERNIER;
                if (from.vernier != to.vernier && (!searching || !thermometer(to.vernier)))
                    fail("a vernier move outside the search", what);
            }
        }
        previous_ = update;
        have_previous_ = true;
    }

    Loop& loop_;
    std::function<void(double, bool)> inner_;
    Update previous_;
    bool have_previous_ = false;
    Pending pending_;
    long violations_ = 0;
    std::map<std::string, long> counts_;
    std::map<std::string, std::vector<std::string>> messages_;
};

struct Case {
    std::string name;
    std::vector<std::string> misses;
    std::vector<std::string> notes;
    long failures = 0;
    long updates = 0, jumps = 0;

    bool expect(bool ok, const std::string& what) {
        if (!ok) {
            misses.push_back(what);
            ++failures;
        }
        return ok;
    }
    void note(const std::string& text) { notes.push_back(text); }
    void absorb(const Monitor& monitor) {
        updates += monitor.updates_checked;
        jumps += monitor.jumps_checked;
        failures += monitor.failures();
        for (const auto& line : monitor.misses()) misses.push_back(line);
    }
};

struct Bench {
    Params typical;
    Params slow;
    Params fast;
    long failures = 0;
    long updates = 0, jumps = 0;
    int cases = 0, passed = 0;

    void report(const Case& result) {
        ++cases;
        failures += result.failures;
        updates += result.updates;
        jumps += result.jumps;
        std::string text;
        for (const auto& note : result.notes) text += (text.empty() ? "" : ", ") + note;
        if (result.failures == 0) {
            ++passed;
            std::printf("PASS %s: %s\n", result.name.c_str(), text.c_str());
        } else {
            std::string misses;
            for (const auto& miss : result.misses) misses += (misses.empty() ? "" : "; ") + miss;
            std::printf("FAIL %s: %s (%ld failed checks; seen: %s)\n", result.name.c_str(), misses.c_str(),
                        result.failures, text.c_str());
        }
        std::fflush(stdout);
    }
};

// helpers on a running loop

void start(Loop& loop) {
    loop.reset();
    loop.run_updates(IDLE_UPDATES);
}

double lock_point_error(const Loop& loop, const Params& params) {
    return loop.core.line_ps() - loop.core.period() - params.offset_ps;
}

bool off_period(const Update& update, const Params& params) {
    return std::fabs(update.error_ps - params.offset_ps) > one_period_tolerance(params);
}

// the final setting is registered on the frozen update and reaches the line one update later
bool wait_frozen(Loop& loop, long updates) {
    bool frozen = run_until(loop, [](const Update& update) { return update.frozen || update.fail; }, updates) &&
                  loop.last_update().frozen;
    loop.run_updates(2);
    return frozen;
}

// software polls STATUS.FROZEN before it reads AVERAGE
int poll_frozen(Loop& loop, int reads) {
    for (int count = 1; count <= reads; ++count)
        if ((loop.read(STATUS) >> 2) & 1) return count;
    return -1;
}

// line within a quarter step of the detector's lock point once frozen
void expect_frozen_error(Case& result, const Loop& loop, const Params& params) {
    double error = loop.core.line_ps() - loop.core.period();
    double from_point = error - params.offset_ps;
    result.note(format("frozen %s, error %.1f ps", setting_text(loop.core.stage_setting(4)).c_str(), error));
    result.expect(std::fabs(from_point) <= params.vernier_step_ps + 0.01,
                  format("frozen line %.1f ps from the detector's lock point, more than one quarter step (%.1f ps)",
                         from_point, params.vernier_step_ps));
}

void expect_at_period(Case& result, const Loop& loop, const Params& params, const std::string& when) {
    double error = lock_point_error(loop, params);
    result.expect(std::fabs(error) <= one_period_tolerance(params),
                  format("%s the line is %.1f ps from the lock point (line %.0f ps, period %.0f ps)", when.c_str(),
                         error, loop.core.line_ps(), loop.core.period()));
}

// cold activation to lock and the freeze, checked against the reference lock time
LockRun cold_lock(Case& result, Loop& loop, const Params& params, bool closed, bool avg128) {
    LockRun run = lock_run(loop, closed, avg128, -1, 80);
    result.expect(run.locked, "no LOCK within 80 updates of the ACTIVATE write");
    result.expect(!run.fail, "FAIL during the cold lock");
    if (run.locked) {
        result.note(format("locked in %ld reference cycles", run.cycles));
        result.expect(run.cycles <= COLD_LIMIT_CYCLES,
                      format("lock took %ld reference cycles, over %ld", run.cycles, COLD_LIMIT_CYCLES));
        expect_at_period(result, loop, params, "at LOCK");
    }
    return run;
}

// cases

void cold(Bench& bench, const Params& params, double hz) {
    Case result{format("cold_%.0f_%s", hz / 1e6, params.corner.c_str())};
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    LockRun run = cold_lock(result, loop, params, false, false);
    if (run.locked && result.expect(wait_frozen(loop, 80), "not FROZEN within 80 updates of LOCK"))
        expect_frozen_error(result, loop, params);
    result.absorb(monitor);
    bench.report(result);
}

void relock(Bench& bench, const Params& params, double hz) {
    Case result{format("relock_%.0f_%s", hz / 1e6, params.corner.c_str())};
    long worst = 0;
    for (int offset = -2; offset <= 2; ++offset) {
        Loop loop(params, period_ps(hz));
        Monitor monitor(loop);
        start(loop);
        LockRun first = lock_run(loop, false, false, -1, 80);
        if (!result.expect(first.locked && wait_frozen(loop, 80), format("no cold lock and freeze before the preload %+d", offset))) {
            result.absorb(monitor);
            continue;
        }
        unsigned lock_code = loop.core.stage_setting(4).code;
        unsigned preload = unsigned(std::clamp(int(lock_code) + offset, 0, CODES - 1));
        loop.run_updates(3);

        bool jumped = false;
        unsigned loaded = 999, after = 0;
        monitor.watch = [&](const Update& update) {
            if (!jumped && update.state == LOAD) {
                jumped = true;
                loaded = update.next.code;
            } else if (jumped && after == 0) {
                after = update.state;
            }
        };
        LockRun run = lock_run(loop, false, false, int(preload), 60);
        monitor.watch = nullptr;
        result.expect(loaded == preload_landing(preload),
                      format("preload %u loaded as %u, not %u", preload, loaded, preload_landing(preload)));
        result.expect(after == SAR, format("after the preload jump the state is %s, not SAR", state_name(after)));
        result.expect(run.locked && !run.fail, format("no relock from preload %u (lock code %u)", preload, lock_code));
        if (run.locked) {
            worst = std::max(worst, run.cycles);
            result.expect(run.cycles <= RELOCK_LIMIT_CYCLES,
                          format("relock from %+d codes took %ld reference cycles, over %ld", offset, run.cycles,
                                 RELOCK_LIMIT_CYCLES));
            expect_at_period(result, loop, params, format("at the relock from %+d codes", offset));
        }
        result.absorb(monitor);
    }
    result.note(format("worst relock from 2 codes %ld reference cycles", worst));
    bench.report(result);
}

void averaged(Bench& bench, const Params& params, double hz, bool avg128) {
    Case result{format("%s_frozen_%.0f_%s", avg128 ? "avg128" : "avg16", hz / 1e6, params.corner.c_str())};
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    long averaging = 0;
    bool searched = false;
    monitor.watch = [&](const Update& update) {
        if (update.state == AVERAGING && !searched) ++averaging;
        if (update.state == VERNIER) searched = true;
    };
    LockRun run = cold_lock(result, loop, params, false, avg128);
    if (run.locked && result.expect(wait_frozen(loop, avg128 ? 220 : 80), "not FROZEN after the average")) {
        long length = avg128 ? 128 : 16;
        result.note(format("%ld updates averaged", averaging));
        result.expect(averaging >= length, format("only %ld updates in AVERAGE, fewer than %ld", averaging, length));
        expect_frozen_error(result, loop, params);

        int reads = poll_frozen(loop, 20);
        result.expect(reads > 0, "STATUS.FROZEN still clear 20 reads after the freeze");
        result.note(format("STATUS.FROZEN seen at read %d", reads));
        uint32_t code = loop.read(CODE);
        uint32_t average = loop.read(AVERAGE);
        Setting line = loop.core.stage_setting(4);
        result.note(format("CODE 0x%03x AVERAGE 0x%03x", code & 0xfff, average & 0xfff));
        result.expect((average & 0xfff) == (code & 0xfff),
                      format("AVERAGE 0x%03x differs from CODE 0x%03x", average & 0xfff, code & 0xfff));
        result.expect((code & 511) == line.code && ((code >> 9) & 7) == unsigned(count_bits(line.vernier)),
                      format("CODE 0x%03x does not read back the line's %s", code & 0xfff, setting_text(line).c_str()));
    }
    result.absorb(monitor);
    bench.report(result);
}

// period with the detector's lock point a fraction of an LSB above a code
void fraction(Bench& bench, const Params& params, unsigned code, double part) {
    Case result{format("period_%.1f_lsb_%s", part, params.corner.c_str())};
    double step = params.line_ps[code + 1] - params.line_ps[code];
    double period = params.line_ps[code] + part * step - params.offset_ps;
    Loop loop(params, period);
    Monitor monitor(loop);
    start(loop);
    result.note(format("period %.1f ps, %.1f LSB above code %u", period, part, code));
    LockRun run = cold_lock(result, loop, params, false, false);
    if (run.locked && result.expect(wait_frozen(loop, 80), "not FROZEN within 80 updates of LOCK"))
        expect_frozen_error(result, loop, params);
    result.absorb(monitor);
    bench.report(result);
}

void band_drift(Bench& bench, const Params& params, double hz) {
    Case result{format("band_drift_%s", params.corner.c_str())};
    double lsb = params.lsb_ps();
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    LockRun first = lock_run(loop, true, false, -1, 80);
    result.expect(first.locked, "no closed-loop lock before the drift");
    unsigned band = std::min<unsigned>(coarse_of(loop.core.stage_setting(4).code), 14);

    // from below the next band's start to above this band's top, so that the code must cross
    double low = params.line_ps[(band + 1) * 32] - 3 * lsb - params.offset_ps;
    double high = params.line_ps[band * 32 + 31] + 3 * lsb - params.offset_ps;
    loop.core.set_period(low);
    LockRun settled = lock_run(loop, true, false, int(band * 32 + 20), 80);
    result.expect(settled.locked, format("no lock in band %u before the drift", band));

    // one LSB every six updates, up across the band edge and back
    double over = (high - low) / lsb * 6 * 8 * low;
    long updates = long(over / (8 * low)) + 40;
    bool lost = false, failed = false, up = false, down = false, unlocked = false;
    monitor.watch = [&](const Update& update) {
        lost = lost || update.lost;
        failed = failed || update.fail;
        unlocked = unlocked || !update.lock;
        if (coarse_of(update.line.code) == band + 1) up = true;
        if (up && coarse_of(update.line.code) == band) down = true;
    };
    loop.core.ramp_period(high, over);
    loop.run_updates(updates);
    loop.core.ramp_period(low, over);
    loop.run_updates(updates);
    monitor.watch = nullptr;
    result.note(format("period %.0f to %.0f ps and back over %ld updates each way", low, high, updates));
    result.expect(up && down, format("the code did not cross the edge of band %u both ways", band));
    result.expect(!lost, "LOST during the drift");
    result.expect(!failed, "FAIL during the drift");
    result.expect(!unlocked, "LOCK dropped during the drift");
    expect_at_period(result, loop, params, "after the drift");
    result.absorb(monitor);
    bench.report(result);
}

// closed loop locked at one frequency, then a step to another with unequal tap duties
void frequency_step(Bench& bench, const Params& params, double from_hz, double to_hz, double duty,
                    const std::array<double, TAPS>& widen) {
    Case result{format("step_%.0f_%.0f_duty%.0f_%s", from_hz / 1e6, to_hz / 1e6, duty * 100, params.corner.c_str())};
    Loop loop(params, period_ps(from_hz));
    loop.core.set_duty(duty);
    loop.core.extra_widen_ps = widen;
    Monitor monitor(loop);
    start(loop);
    result.note(format("duty %.0f %%, taps widened %.0f, %.0f, %.0f, %.0f, %.0f ps past the table", duty * 100, widen[0],
                       widen[1], widen[2], widen[3], widen[4]));
    LockRun first = lock_run(loop, true, false, -1, 80);
    result.expect(first.locked, format("no closed-loop lock at %.0f MHz", from_hz / 1e6));
    loop.run_updates(40);
    result.expect(loop.lock(), format("LOCK dropped at %.0f MHz before the step", from_hz / 1e6));
    loop.core.set_period(period_ps(to_hz));
    long stepped = loop.updates();

    long lost_at = -1, relocked_at = -1, fail_at = -1, wrong_locks = 0;
    double worst_ratio = 1;
    monitor.watch = [&](const Update& update) {
        if (update.fail && fail_at < 0) fail_at = update.number - stepped;
        if (update.lost && lost_at < 0) lost_at = update.number - stepped;
        if (lost_at >= 0 && update.lock) {
            if (relocked_at < 0) relocked_at = update.number - stepped;
            double error = update.error_ps - params.offset_ps;
            if (std::fabs(error) > one_period_tolerance(params)) {
                ++wrong_locks;
                worst_ratio = (update.error_ps + loop.core.period()) / loop.core.period();
            }
        }
    };
    run_until(loop, [&](const Update&) { return relocked_at >= 0 || fail_at >= 0; }, 200);
    loop.run_updates(30);
    monitor.watch = nullptr;
    result.note(format("LOST %ld updates after the step, relocked after %ld", lost_at, relocked_at));
    result.expect(lost_at >= 1 && lost_at <= 4, format("LOST %ld updates after the step, not within 4", lost_at));
    result.expect(fail_at < 0, format("FAIL %ld updates after the step", fail_at));
    result.expect(relocked_at >= 0 && loop.lock(), "no LOCK held 30 updates after the relock");
    result.expect(wrong_locks == 0,
                  format("LOCK high in %ld update(s) away from one period (line %.2f periods)", wrong_locks, worst_ratio));
    expect_at_period(result, loop, params, "30 updates after the relock");
    result.absorb(monitor);
    bench.report(result);
}

// frozen setting with a disturbance from the start of the vernier search, or from the activation
struct Freeze {
    bool frozen = false;
    bool searched = false;
    Setting setting;
    double line_ps = 0;
};

Freeze freeze_with(Case& result, const Params& params, double hz, int mode) {
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    Freeze freeze;
    if (mode == 3) loop.core.ripple_pp_ps = 25;
    monitor.watch = [&](const Update& update) {
        if (update.state != VERNIER || freeze.searched) return;
        freeze.searched = true;
        if (mode == 1) loop.core.invert_readings = 1;
        if (mode == 2) loop.core.ripple_pp_ps = 25;
    };
    LockRun run = lock_run(loop, false, false, -1, 80);
    freeze.frozen = run.locked && wait_frozen(loop, 80);
    loop.core.ripple_pp_ps = 0;
    freeze.setting = loop.core.stage_setting(4);
    freeze.line_ps = loop.core.line_ps();
    monitor.watch = nullptr;
    result.absorb(monitor);
    return freeze;
}

void vernier_disturbed(Bench& bench, const Params& params, double hz, int mode) {
    static const char* const names[] = {"", "bad_reading", "ripple_search", "ripple_whole"};
    static const char* const labels[] = {"", "one inverted reading at the first vernier trial",
                                         "25 ps pp 10 MHz ripple from the vernier search",
                                         "25 ps pp 10 MHz ripple from the activation"};
    Case result{format("%s_%.0f_%s", names[mode], hz / 1e6, params.corner.c_str())};
    Freeze clean = freeze_with(result, params, hz, 0);
    Freeze disturbed = freeze_with(result, params, hz, mode);
    result.note(labels[mode]);
    result.note(format("undisturbed %s", setting_text(clean.setting).c_str()));
    result.note(format("disturbed %s", setting_text(disturbed.setting).c_str()));
    result.expect(clean.frozen && disturbed.frozen, "a run did not freeze");
    result.expect(disturbed.searched, "the vernier search was never reached");
    double moved = disturbed.line_ps - clean.line_ps;
    result.expect(std::fabs(moved) <= params.vernier_step_ps + 0.01,
                  format("frozen line moved %.1f ps from the undisturbed one, more than one quarter step", moved));
    bench.report(result);
}

void calibration_fail(Bench& bench, const Params& params) {
    Case result{format("fail_50_%s", params.corner.c_str())};
    Loop loop(params, period_ps(50e6));
    Monitor monitor(loop);
    start(loop);
    bool locked = false;
    monitor.watch = [&](const Update& update) { locked = locked || update.lock; };
    activate(loop, false, false, -1);
    bool failed = run_until(loop, [](const Update& update) { return update.fail; }, 60);
    loop.run_updates(8);
    uint32_t status = loop.read(STATUS);
    monitor.watch = nullptr;
    result.expect(failed, "no FAIL within 60 updates at 50 MHz");
    result.expect(!locked, "LOCK high at 50 MHz");
    result.expect(loop.state() == FAILED, format("state %s after FAIL, not FAILED", state_name(loop.state())));
    result.expect((status & 3) == 2, format("STATUS LOCK %u FAIL %u", status & 1, (status >> 1) & 1));
    result.note(format("FAIL with the line at %s", setting_text(loop.core.stage_setting(4)).c_str()));
    result.absorb(monitor);
    bench.report(result);
}

// a second ACTIVATE in the middle of a lock, or after a failing walk at 50 MHz
void activate_during(Bench& bench, const Params& params, const std::string& when, double hz) {
    Case result{format("activate_%s_%.0f_%s", when.c_str(), hz / 1e6, params.corner.c_str())};
    bool fifty = when == "failing_walk" || when == "after_fail";
    Loop loop(params, period_ps(fifty ? 50e6 : hz));
    Monitor monitor(loop);
    start(loop);
    activate(loop, false, false, -1);
    auto reached = [&](const Update& update) {
        if (when == "walk") return update.state == WALK && coarse_of(update.next.code) >= 2;
        if (when == "sar") return update.state == SAR;
        if (when == "vernier") return update.state == VERNIER;
        if (when == "failing_walk") return update.state == WALK && coarse_of(update.next.code) >= 12;
        return update.fail;
    };
    bool there = run_until(loop, reached, 120);
    result.expect(there, "the state for the second ACTIVATE was never reached");
    result.note(format("ACTIVATE in %s at %s", state_name(loop.state()), setting_text(loop.core.stage_setting(4)).c_str()));
    if (fifty) loop.core.set_period(period_ps(hz));
    LockRun run = cold_lock(result, loop, params, false, false);
    if (run.locked && result.expect(wait_frozen(loop, 80), "not FROZEN within 80 updates of LOCK"))
        expect_frozen_error(result, loop, params);
    result.expect(!loop.fail(), "FAIL set after the second activation");
    result.absorb(monitor);
    bench.report(result);
}

void too_long_latched(Bench& bench, const Params& params, double hz) {
    Case result{format("too_long_latched_%.0f_%s", hz / 1e6, params.corner.c_str())};
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    loop.core.latches.pd_late = true;
    result.note(format("line at code 0 is %.0f ps against a %.0f ps period", params.line_ps[0], period_ps(hz)));
    LockRun run = cold_lock(result, loop, params, false, false);
    if (run.locked && result.expect(wait_frozen(loop, 80), "not FROZEN within 80 updates of LOCK"))
        expect_frozen_error(result, loop, params);
    result.absorb(monitor);
    bench.report(result);
}

// reset in the middle of a closed-loop run, with the reset as long as pclk_cycles
void reset_midrun(Bench& bench, const Params& params, double hz, int pclk_cycles) {
    Case result{format("reset_%dpclk_%.0f_%s", pclk_cycles, hz / 1e6, params.corner.c_str())};
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    LockRun run = lock_run(loop, true, false, -1, 80);
    result.expect(run.locked, "no lock before the reset");
    loop.run_updates(20);
    Setting before = loop.core.stage_setting(4);

    // Every change of the line's own setting must fall in a held update. The tracking step registered
    // on the last edge before the reset is the one exception, because it is loaded as the reset begins.
    Setting stepped = loop.last_update().next;
    bool step_allowed = !(stepped == before);
    Setting previous = before;
    bool previous_held = loop.core.line_held();
    long running_changes = 0, released_at = -1, zero_at = -1;
    long reset_at = loop.updates();
    monitor.watch = [&](const Update& update) {
        bool changed = !(update.line == previous);
        if (changed && step_allowed && update.line == stepped && previous == before) changed = false;
        else if (changed) step_allowed = false;
        if (changed && !(update.held && previous_held)) ++running_changes;
        if (update.line.code == 0 && zero_at < 0) zero_at = update.number - reset_at;
        if (zero_at >= 0 && !update.held && released_at < 0) released_at = update.number - reset_at;
        previous = update.line;
        previous_held = update.held;
    };
    loop.set_reset(true, pclk_cycles);
    loop.set_reset(false, 1);
    loop.run_updates(30);
    monitor.watch = nullptr;
    Setting after = loop.core.stage_setting(4);
    result.note(format("reset at %s, code 0 in the line after %ld updates, released after %ld", setting_text(before).c_str(),
                       zero_at, released_at));
    result.expect(zero_at >= 0 && after.code == 0 && after.vernier == 0,
                  format("line at %s after the reset, not code 0", setting_text(after).c_str()));
    result.expect(released_at >= 0, "the line is still held 30 updates after the reset");
    result.expect(running_changes == 0, format("%ld change(s) of the line's setting while it ran", running_changes));
    result.expect(!loop.lock() && !loop.fail() && loop.state() == IDLE,
                  format("after the reset LOCK %d FAIL %d state %s", loop.lock(), loop.fail(), state_name(loop.state())));
    result.absorb(monitor);
    bench.report(result);
}

void closed_cleared(Bench& bench, const Params& params, double hz) {
    Case result{format("closed_cleared_%.0f_%s", hz / 1e6, params.corner.c_str())};
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    LockRun run = lock_run(loop, true, false, -1, 80);
    result.expect(run.locked, "no closed-loop lock");

    // three averages with CLOSED set: tracking only, with each result kept for readback (DR43)
    long closed_searches = 0;
    monitor.watch = [&](const Update& update) {
        if (update.state == VERNIER || update.frozen) ++closed_searches;
    };
    loop.run_updates(3 * 16 + 4);
    monitor.watch = nullptr;
    uint32_t kept = loop.read(AVERAGE);
    unsigned live = loop.core.stage_setting(4).code;
    double kept_from_live = (params.line_ps[kept & 511] - params.line_ps[live]) / params.lsb_ps();
    result.note(format("AVERAGE 0x%03x with CLOSED set, line at code %u", kept & 0xfff, live));
    result.expect(closed_searches == 0, format("%ld update(s) of a vernier search or freeze with CLOSED set",
                                               closed_searches));
    result.expect(loop.state() == AVERAGING && loop.lock(),
                  format("with CLOSED set the loop is in %s, LOCK %d", state_name(loop.state()), loop.lock()));
    result.expect(((kept >> 9) & 7) == 0 && std::fabs(kept_from_live) <= 2,
                  format("AVERAGE 0x%03x with CLOSED set is %.1f LSB from the live code %u, or has a vernier",
                         kept & 0xfff, kept_from_live, live));

    long written = 0, restarted = 0, searches = 0, search_at = -1, frozen_at = -1;
    bool frozen = false;
    Setting result_setting, frozen_setting;
    unsigned before_freeze = 0;
    unsigned previous_state = loop.state();
    monitor.watch = [&](const Update& update) {
        if (update.state == HOLD) ++restarted;
        if (update.state == VERNIER && search_at < 0) search_at = update.number - written;
        if (previous_state == VERNIER && update.state != VERNIER) {
            ++searches;
            result_setting = update.next;
        }
        if (update.frozen && !frozen) {
            frozen = true;
            frozen_at = update.number - written;
            before_freeze = previous_state;
            frozen_setting = update.next;
        }
        previous_state = update.state;
    };
    written = loop.updates();
    loop.write(CTRL, 0);
    run_until(loop, [&](const Update&) { return frozen; }, 80);
    loop.run_updates(6);
    monitor.watch = nullptr;
    int reads = poll_frozen(loop, 20);
    uint32_t status = loop.read(STATUS);
    uint32_t code = loop.read(CODE);
    uint32_t average = loop.read(AVERAGE);
    result.note(format("vernier search %ld and FROZEN %ld updates after the write", search_at, frozen_at));
    // CLOSED reaches the sequencer through a two-stage synchroniser, and the average in progress then
    // ends within 16 updates
    result.expect(search_at >= 1 && search_at <= 16 + 3,
                  format("the vernier search began %ld updates after CLOSED was cleared, not at the next average",
                         search_at));
    result.expect(reads > 0, "STATUS.FROZEN still clear 20 reads after the freeze");
    result.expect(frozen, "not FROZEN within 80 updates of clearing CLOSED");
    result.expect(restarted == 0, "the write restarted the sequencer");
    result.expect(searches == 1 && before_freeze == VERNIER,
                  format("froze from %s after %ld search result(s), not at the next one", state_name(before_freeze), searches));
    result.expect(frozen_setting == result_setting, "the frozen setting is not the search result");
    result.expect(loop.core.stage_setting(4) == frozen_setting, "the line moved after the freeze");
    result.expect(((status >> 4) & 1) && ((status >> 2) & 1), format("STATUS 0x%03x, not FROZEN with ACK", status & 0xfff));
    result.expect((average & 0xfff) == (code & 0xfff),
                  format("AVERAGE 0x%03x differs from CODE 0x%03x", average & 0xfff, code & 0xfff));
    result.absorb(monitor);
    bench.report(result);
}

// a relock command followed, before its acknowledge, by more register writes
void writes_in_flight(Bench& bench, const Params& params, double hz, bool second_activate) {
    Case result{format("%s_%.0f_%s", second_activate ? "back_to_back_ctrl" : "writes_before_ack", hz / 1e6,
                       params.corner.c_str())};
    const int PHASES = 6;
    int taken = 0, early = 0;
    for (int phase = 0; phase < PHASES; ++phase) {
        Loop loop(params, period_ps(hz));
        Monitor monitor(loop);
        start(loop);
        LockRun first = lock_run(loop, false, false, -1, 80);
        if (!result.expect(first.locked && wait_frozen(loop, 80), format("phase %d: no cold lock and freeze", phase))) {
            result.absorb(monitor);
            continue;
        }
        unsigned preload = std::min(loop.core.stage_setting(4).code + 2, unsigned(CODES - 1));
        loop.run_updates(2);
        loop.idle_pclk(phase);
        loop.run_until(loop.now() + phase * 1700.0);

        long holds = 0, averaging = 0;
        unsigned loaded = 999, after = 0;
        bool jumped = false, frozen = false, walked = false;
        double taken_at = -1;
        unsigned previous_state = loop.state();
        monitor.watch = [&](const Update& update) {
            if (update.state == HOLD && previous_state != HOLD) {
                ++holds;
                if (taken_at < 0) taken_at = update.time;
            }
            if (update.state == WALK) walked = true;
            if (update.state == LOAD && !jumped) {
                jumped = true;
                loaded = update.next.code;
            } else if (jumped && after == 0) {
                after = update.state;
            }
            if (update.state == AVERAGING && !frozen) ++averaging;
            if (jumped && update.frozen) frozen = true;
            previous_state = update.state;
        };
        loop.write(PRELOAD, preload);
        loop.write(CTRL, 1 | 8);
        loop.write(CTRL, second_activate ? 1 | 2 | 4 : 2 | 4);

        // ACK returns at the third pclk edge after the loop edge that takes the command
        if (taken_at < 0 || loop.now() < taken_at + 2 * loop.pclk_period_ps) ++early;
        if (!second_activate) loop.write(PRELOAD, 480);
        run_until(loop, [&](const Update&) { return frozen; }, 120);
        loop.run_updates(4);
        monitor.watch = nullptr;
        if (second_activate && holds > 1) ++taken;

        std::string label = format("phase %d: ", phase);
        result.expect(loaded == preload_landing(preload),
                      label + format("the jump to preload %u loaded code %u, not %u", preload, loaded,
                                     preload_landing(preload)));
        result.expect(after == SAR, label + format("after the jump the state is %s, not SAR", state_name(after)));
        if (!second_activate) {
            result.expect(!walked, label + "a cold walk ran");
            result.expect(holds == 1, label + format("%ld jumps for one command", holds));
            result.expect(frozen, label + "not FROZEN, so CLOSED was taken from the later write");
            result.expect(averaging == 16, label + format("%ld updates averaged, not the command's 16", averaging));
        } else {
            result.expect(frozen || holds > 1, label + "the first command neither froze nor was followed by the second");
        }
        result.absorb(monitor);
    }
    result.note(format("second CTRL write accepted before ACK in %d of %d phases", early, PHASES));
    result.expect(early > 0, "no phase wrote CTRL again before ACK");
    if (second_activate) result.note(format("second ACTIVATE taken after the first in %d of %d phases", taken, PHASES));
    bench.report(result);
}

// closed loop under a drift of one LSB in six updates, which tripped LOST while a search held the code
// (DR43)
void closed_drift(Bench& bench, const Params& params, double hz) {
    const long UPDATES = 200;
    const int UPDATES_PER_LSB = 6;
    Case result{format("closed_drift_%.0f_%s", hz / 1e6, params.corner.c_str())};
    double lsb = params.lsb_ps();
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    LockRun first = lock_run(loop, true, false, -1, 80);
    result.expect(first.locked, "no closed-loop lock before the drift");

    double from = loop.core.period();
    double to = from + lsb * UPDATES / UPDATES_PER_LSB;
    long lost = 0, failed = 0, unlocked = 0, searched = 0, far = 0;
    double worst = 0;
    long worst_at = -1;
    long began = loop.updates();
    monitor.watch = [&](const Update& update) {
        lost += update.lost;
        failed += update.fail;
        unlocked += !update.lock;
        searched += update.state == VERNIER || update.frozen;
        unsigned wanted = nearest_code(params, loop.core.period());
        double distance = std::fabs(params.line_ps[update.line.code] - params.line_ps[wanted]) / lsb;
        if (distance > 2) ++far;
        if (distance > worst) {
            worst = distance;
            worst_at = update.number - began;
        }
    };
    loop.core.ramp_period(to, UPDATES * 8 * from);
    loop.run_updates(UPDATES);
    monitor.watch = nullptr;
    result.note(format("period %.0f to %.0f ps over %ld updates, code %u to %u", from, loop.core.period(), UPDATES,
                       first.frozen.code, loop.core.stage_setting(4).code));
    result.note(format("code at most %.2f LSB from the period's code (update %ld)", worst, worst_at));
    result.expect(lost == 0, format("LOST in %ld update(s) of the drift", lost));
    result.expect(failed == 0, format("FAIL in %ld update(s) of the drift", failed));
    result.expect(unlocked == 0, format("LOCK low in %ld update(s) of the drift", unlocked));
    result.expect(searched == 0, format("%ld update(s) of a vernier search or freeze with CLOSED set", searched));
    result.expect(far == 0, format("the code was more than 2 LSB from the period's code in %ld update(s)", far));
    result.absorb(monitor);
    bench.report(result);
}

struct PreloadWatch {
    unsigned loaded = 999;
    bool walked = false;
    long lost_at = -1, locked_at = -1, wrong_locks = 0;
    double worst_ratio = 1;
};

void watch_preload(Monitor& monitor, const Loop& loop, const Params& params, PreloadWatch& seen) {
    long written = loop.updates();
    monitor.watch = [&seen, &loop, &params, written](const Update& update) {
        if (update.state == LOAD && seen.loaded == 999) seen.loaded = update.next.code;
        if (update.state == WALK) seen.walked = true;
        if (update.lost && seen.lost_at < 0) seen.lost_at = update.number - written;
        if (!update.lock) return;
        if (seen.locked_at < 0) seen.locked_at = update.number - written;
        if (off_period(update, params)) {
            ++seen.wrong_locks;
            seen.worst_ratio = (update.error_ps + loop.core.period()) / loop.core.period();
        }
    };
}

void expect_true_locks(Case& result, const PreloadWatch& seen) {
    result.expect(seen.wrong_locks == 0, format("LOCK high in %ld update(s) away from one period (line %.2f periods)",
                                                seen.wrong_locks, seen.worst_ratio));
}

// Near the top of the code the line can settle at five periods, where every sampler reads a true lock,
// so PRELOAD 511 must walk cold (DR44).
void preload_top(Bench& bench, const Params& params, double hz) {
    Case result{format("preload_511_%.0f_%s", hz / 1e6, params.corner.c_str())};
    unsigned cold_code = 999;
    {
        Loop loop(params, period_ps(hz));
        start(loop);
        LockRun run = lock_run(loop, false, false, -1, 80);
        if (result.expect(run.locked && wait_frozen(loop, 80), "no cold lock and freeze for the true lock code"))
            cold_code = loop.core.stage_setting(4).code;
    }
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    PreloadWatch seen;
    watch_preload(monitor, loop, params, seen);
    LockRun run = lock_run(loop, false, false, 511, 80);
    bool frozen = run.locked && wait_frozen(loop, 80);
    monitor.watch = nullptr;
    result.note(format("cold lock froze at code %u", cold_code));
    result.expect(seen.loaded == 0 && seen.walked, format("the jump loaded code %u, not code 0 for a cold walk",
                                                          seen.loaded));
    result.expect(run.locked && !run.fail, "no LOCK, or FAIL, within 80 updates of the ACTIVATE write");
    if (run.locked) {
        result.note(format("locked in %ld reference cycles", run.cycles));
        result.expect(run.cycles <= COLD_LIMIT_CYCLES,
                      format("lock took %ld reference cycles, over %ld", run.cycles, COLD_LIMIT_CYCLES));
    }
    expect_true_locks(result, seen);
    if (result.expect(frozen, "not FROZEN within 80 updates of LOCK")) {
        expect_frozen_error(result, loop, params);
        unsigned code = loop.core.stage_setting(4).code;
        result.expect(code == cold_code, format("frozen at code %u, not the cold lock's %u", code, cold_code));
    }
    result.absorb(monitor);
    bench.report(result);
}

// a preload at two periods reads as a lock to the detector, and only the harmonic check tells it apart
void preload_two_periods(Bench& bench, const Params& params, double hz) {
    double twice = 2 * period_ps(hz);
    unsigned preload = nearest_code(params, twice);
    Case result{format("preload_2t_%.0f_%s", hz / 1e6, params.corner.c_str())};
    result.note(format("PRELOAD %u, line %.0f ps against two periods of %.0f ps", preload, params.line_ps[preload],
                       twice));
    result.expect(std::fabs(params.line_ps[preload] - params.offset_ps - twice) <= one_period_tolerance(params),
                  "no code of the table has a line of two periods");
    Loop loop(params, period_ps(hz));
    Monitor monitor(loop);
    start(loop);
    PreloadWatch seen;
    watch_preload(monitor, loop, params, seen);
    LockRun run = lock_run(loop, false, false, int(preload), 80);
    bool frozen = run.locked && wait_frozen(loop, 80);
    monitor.watch = nullptr;
    result.note(format("LOST %ld and LOCK %ld updates after the ACTIVATE write", seen.lost_at, seen.locked_at));
    result.expect(seen.loaded == preload_landing(preload),
                  format("the jump loaded code %u, not %u", seen.loaded, preload_landing(preload)));
    result.expect(seen.lost_at >= 0, "no LOST from the line at two periods");
    result.expect(seen.locked_at < 0 || seen.locked_at > seen.lost_at, "LOCK high before LOST");
    result.expect(run.locked && !run.fail, "no relock, or FAIL, within 80 updates of the ACTIVATE write");
    expect_true_locks(result, seen);
    if (result.expect(frozen, "not FROZEN within 80 updates of LOCK")) expect_frozen_error(result, loop, params);
    result.absorb(monitor);
    bench.report(result);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(1, argv);
    if (argc != 4) {
        std::cerr << "usage: logic_bench TYPICAL_PARAMS SLOW_PARAMS FAST_PARAMS\n";
        return 2;
    }
    Bench bench;
    try {
        bench.typical = read_params(argv[1]);
        bench.slow = read_params(argv[2]);
        bench.fast = read_params(argv[3]);
    } catch (const ParamError& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 2;
    }
    const Params& tt = bench.typical;
    const Params& ss = bench.slow;
    const Params& ff = bench.fast;

    try {
        for (double mhz : {300.0, 400.0, 500.0, 600.0}) cold(bench, tt, mhz * 1e6);
        cold(bench, ss, 300e6);
        for (double mhz : {300.0, 450.0, 600.0}) relock(bench, tt, mhz * 1e6);
        averaged(bench, tt, 500e6, false);
        averaged(bench, tt, 500e6, true);
        for (double part : {0.1, 0.5, 0.9}) fraction(bench, tt, 3 * 32 + 12, part);
        band_drift(bench, tt, 400e6);
        const std::array<double, TAPS> widen{0, 20, -15, 35, 10};
        frequency_step(bench, tt, 300e6, 600e6, 0.46, widen);
        frequency_step(bench, tt, 600e6, 300e6, 0.46, widen);
        frequency_step(bench, ss, 300e6, 600e6, 0.54, widen);
        frequency_step(bench, ss, 600e6, 300e6, 0.54, widen);
        frequency_step(bench, tt, 300e6, 600e6, 0.50, {});
        frequency_step(bench, ss, 300e6, 600e6, 0.50, {});
        vernier_disturbed(bench, tt, 450e6, 1);
        vernier_disturbed(bench, tt, 450e6, 2);
        vernier_disturbed(bench, tt, 450e6, 3);
        calibration_fail(bench, tt);
        activate_during(bench, tt, "walk", 300e6);
        activate_during(bench, tt, "sar", 300e6);
        activate_during(bench, tt, "vernier", 300e6);
        activate_during(bench, tt, "failing_walk", 600e6);
        activate_during(bench, tt, "after_fail", 600e6);
        too_long_latched(bench, ss, 600e6);
        reset_midrun(bench, tt, 400e6, 40);
        reset_midrun(bench, tt, 400e6, 1);
        closed_cleared(bench, tt, 450e6);
        closed_drift(bench, tt, 450e6);
        preload_top(bench, ss, 600e6);
        preload_two_periods(bench, ff, 600e6);
        writes_in_flight(bench, tt, 500e6, false);
        writes_in_flight(bench, tt, 500e6, true);
    } catch (const std::exception& error) {
        std::printf("bench stopped: %s\n", error.what());
        return 2;
    }

    std::printf("%d of %d cases pass, %ld updates checked, %ld of them with a jump\n", bench.passed, bench.cases,
                bench.updates, bench.jumps);
    std::printf("failures = %ld\n", bench.failures);
    return 0;
}
