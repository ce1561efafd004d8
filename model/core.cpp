#include "core.h"

#include <cmath>
#include <cstdlib>
#include <limits>
#include <utility>

namespace drover {

namespace {
const double INF = std::numeric_limits<double>::infinity();
const double PI = 3.14159265358979323846;
const size_t PULSES_KEPT = 64;
const size_t ARRIVALS_KEPT = 16;
}  // namespace

unsigned gray_to_binary(unsigned gray) {
    unsigned binary = 0;
    for (; gray; gray >>= 1) binary ^= gray;
    return binary;
}

unsigned binary_to_gray(unsigned binary) { return binary ^ (binary >> 1); }

unsigned binary_code(unsigned logic_code) {
    return (gray_to_binary((logic_code >> 5) & 15) << 5) | (logic_code & 31);
}

Core::Core(const Params& params) : params_(params) {
    period_start_ = period_end_ = 1e6 / 600.0;

    // out of reset the line is held high, which leaves every stage register open
    Pulse held;
    held.rise = -1;
    held.fall = INF;
    held.tap.fill(-1);
    held.reached.fill(true);
    pulses_.push_back(held);
    held_pulse_ = 0;
    for (auto& list : arrivals_) list.push_back(0);

    schedule(0, RISE);
}

void Core::set_period(double period_ps) {
    period_start_ = period_end_ = period_ps;
    ramp_start_ = ramp_end_ = now_;
}

void Core::ramp_period(double target_ps, double over_ps) {
    period_start_ = period();
    period_end_ = target_ps;
    ramp_start_ = now_;
    ramp_end_ = now_ + over_ps;
}

double Core::period() const {
    if (now_ >= ramp_end_ || ramp_end_ <= ramp_start_) return period_end_;
    double fraction = (now_ - ramp_start_) / (ramp_end_ - ramp_start_);
    return period_start_ + fraction * (period_end_ - period_start_);
}

void Core::schedule(double time, Kind kind, int stage, long pulse) {
    queue_.push(Event{time, order_++, kind, stage, pulse});
}

double Core::next_time() const { return queue_.top().time; }

void Core::step() {
    Event event = queue_.top();
    queue_.pop();
    now_ = event.time;
    switch (event.kind) {
    case RISE: reference_rise(); break;
    case FALL: reference_fall(); break;
    case TAP: tap_rise(event.stage, event.pulse); break;
    case SAMPLE: sample(); break;
    }
}

const Core::Pulse* Core::pulse(long id) const {
    if (id < first_pulse_ || id >= first_pulse_ + long(pulses_.size())) return nullptr;
    return &pulses_[id - first_pulse_];
}

Core::Pulse* Core::pulse(long id) {
    if (id < first_pulse_ || id >= first_pulse_ + long(pulses_.size())) return nullptr;
    return &pulses_[id - first_pulse_];
}

double Core::stage_delay(int stage, double when) const {
    const Setting& setting = registers_[stage];
    double delay = params_.line_ps[setting.code] / 4 * line_scale;
    if ((setting.vernier >> (stage - 1)) & 1) delay += params_.vernier_step_ps;
    if (ripple_pp_ps != 0) delay += ripple_pp_ps / 8 * std::sin(2 * PI * ripple_hz * when * 1e-12);
    return delay;
}

double Core::line_ps() const {
    double sum = 0;
    for (int stage = 1; stage <= 4; ++stage) {
        const Setting& setting = registers_[stage];
        sum += params_.line_ps[setting.code] / 4 * line_scale;
        if ((setting.vernier >> (stage - 1)) & 1) sum += params_.vernier_step_ps;
    }
    return sum;
}

double Core::fall_time(int tap, const Pulse& pulse) const {
    if (pulse.fall == INF) return INF;
    return pulse.fall + (pulse.tap[tap] - pulse.rise) + params_.tap_widen_ps[tap] + extra_widen_ps[tap];
}

long Core::last_pulse(int tap, double when) const {
    const auto& list = arrivals_[tap];
    for (auto it = list.rbegin(); it != list.rend(); ++it) {
        const Pulse* candidate = pulse(*it);
        if (candidate && candidate->tap[tap] <= when) return *it;
    }
    return -1;
}

bool Core::level(int tap, double when) const {
    long id = last_pulse(tap, when);
    if (id < 0) return true;
    return when < fall_time(tap, *pulse(id));
}

bool Core::output_high(int stage, double when) const { return level(stage, when); }

// a transparent stage register passes its input on, and so on down the line
void Core::follow(int stage) {
    for (int k = stage; k <= 4; ++k) {
        if (!output_high(k, now_) || registers_[k] == registers_[k - 1]) break;
        registers_[k] = registers_[k - 1];
    }
}

void Core::reference_rise() {
    ++edge_;
    double period_now = period();
    last_rise_ = now_;
    int state = div_state();

    if (state == 0) {
        if (jump_pending_ && entered_since_s0_ > 0) ++jump_violations_;
        jump_pending_ = false;
        entered_since_s0_ = 0;
        if (clk_loop) clk_loop(now_, true);
    }
    if (state == 4) {
        if (clk_loop) clk_loop(now_, false);
        Setting loaded{binary_code(out.code), out.vernier & 15};
        int step = std::abs(int(loaded.code >> 5) - int(codecap_.code >> 5));
        if (step > 1) {
            jump_pending_ = true;
            if (entered_since_s0_ > 0) ++jump_violations_;
        }
        codecap_ = loaded;
        registers_[0] = codecap_;
        follow(1);
    }

    // lgate changes only at the start of a high half
    bool entered = false;
    bool open = retimed_en_;
    if (open && gate_open_) {
        entered = true;
    } else if (!open && gate_open_) {
        Pulse* last = pulse(first_pulse_ + long(pulses_.size()) - 1);
        entered = !last || last->fall <= now_;
        if (!entered) {
            last->fall = INF;
            held_pulse_ = first_pulse_ + long(pulses_.size()) - 1;
        }
    } else if (open && !gate_open_) {
        Pulse* held = pulse(held_pulse_);
        if (held) held->fall = now_ + duty_ * period_now;
        held_pulse_ = -1;
    }
    gate_open_ = open;

    if (entered) {
        ++entered_since_s0_;
        Pulse fresh;
        fresh.rise = now_;
        fresh.fall = gate_open_ ? now_ + duty_ * period_now : INF;
        fresh.tap.fill(INF);
        fresh.reached.fill(false);
        fresh.tap[0] = now_;
        fresh.reached[0] = true;
        pulses_.push_back(fresh);
        long id = first_pulse_ + long(pulses_.size()) - 1;
        if (!gate_open_) held_pulse_ = id;
        if (pulses_.size() > PULSES_KEPT) {
            pulses_.pop_front();
            ++first_pulse_;
        }
        arrivals_[0].push_back(id);
        if (arrivals_[0].size() > ARRIVALS_KEPT) arrivals_[0].erase(arrivals_[0].begin());

        // hcheck registers the last 0 and 180 degree samples, then takes a new 0 degree sample
        for (auto [check, toggle] : {std::pair{&check90_, toggle90_}, std::pair{&check270_, toggle270_}}) {
            check->compared = check->a != check->b;
            check->a = toggle;
        }

        schedule(now_ + stage_delay(1, now_), TAP, 1, id);

        double instant = params_.gate_delay_ps + std::fabs(params_.offset_ps) + 1;
        if (state == 7 && out.pd_en) schedule(now_ + instant, SAMPLE);
    }

    schedule(now_ + duty_ * period_now, FALL);
    schedule(now_ + period_now, RISE);
}

void Core::set_outputs(const LogicOut& outputs, double time) {
    if (outputs.line_en != out.line_en || !line_en_seen_) {
        line_en_valid_ = time + line_en_delay_ps;
        line_en_seen_ = true;
    }
    out = outputs;
}

// line_en is retimed on the falling reference edge
void Core::reference_fall() {
    if (line_en_seen_ && now_ >= line_en_valid_) retimed_en_ = out.line_en;
}

void Core::tap_rise(int stage, long id) {
    Pulse* current = pulse(id);
    if (!current) return;
    current->tap[stage] = now_;
    current->reached[stage] = true;
    arrivals_[stage].push_back(id);
    if (arrivals_[stage].size() > ARRIVALS_KEPT) arrivals_[stage].erase(arrivals_[stage].begin());

    if (stage == 1) toggle90_ = !toggle90_;
    if (stage == 3) toggle270_ = !toggle270_;
    if (stage == 2) {
        check90_.b = toggle90_;
        check270_.b = toggle270_;
    }

    // the register opens right after its own edge
    registers_[stage] = registers_[stage - 1];
    follow(stage + 1);

    if (stage < 4) schedule(now_ + stage_delay(stage + 1, now_), TAP, stage + 1, id);
}

void Core::sample() {
    double zero = now_ - params_.gate_delay_ps - std::fabs(params_.offset_ps) - 1;
    double instant = zero + params_.gate_delay_ps + params_.offset_ps;

    // dgate delays the 360 degree signal as cgate delays the sampler clock
    bool late = !level(4, instant - params_.gate_delay_ps);
    if (invert_readings > 0) {
        late = !late;
        --invert_readings;
    }
    latches.pd_late = late;
    latches.h90 = level(1, instant);
    latches.h270 = level(3, instant);

    latches.t90 = check90_.compared;
    latches.t270 = check270_.compared;
    ++readings_;
}

}  // namespace drover
