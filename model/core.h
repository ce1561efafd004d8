#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <queue>
#include <vector>

#include "params.h"

namespace drover {

struct Setting {
    unsigned code = 0;     // binary {coarse, fine}
    unsigned vernier = 0;  // one bit a stage
    bool operator==(const Setting& other) const { return code == other.code && vernier == other.vernier; }
};

struct LogicIn {
    bool pd_late = true;
    bool h90 = false, h270 = true;
    bool t90 = true, t270 = false;
};

struct LogicOut {
    unsigned code = 0;  // {coarse Gray, fine}
    unsigned vernier = 0;
    bool pd_en = false;
    bool line_en = false;
};

unsigned gray_to_binary(unsigned gray);
unsigned binary_to_gray(unsigned binary);
unsigned binary_code(unsigned logic_code);

// analog core around the logic, times in ps
class Core {
public:
    explicit Core(const Params& params);

    // reference
    void set_period(double period_ps);
    void ramp_period(double target_ps, double over_ps);
    void set_duty(double duty) { duty_ = duty; }
    double period() const;
    double duty() const { return duty_; }

    // disturbances
    double ripple_pp_ps = 0;
    double ripple_hz = 10e6;
    int invert_readings = 0;
    std::array<double, TAPS> extra_widen_ps{};
    double line_scale = 1.0;

    // the owner evaluates the logic on clk_loop and writes its outputs here
    std::function<void(double time, bool rising)> clk_loop;
    void set_outputs(const LogicOut& outputs, double time);
    const LogicOut& outputs() const { return out; }
    LogicIn latches;
    double line_en_delay_ps = 900;

    double next_time() const;
    void step();
    double now() const { return now_; }

    long edge() const { return edge_; }
    int div_state() const { return int(edge_ & 7); }
    bool line_held() const { return !gate_open_; }
    Setting stage_setting(int stage) const { return registers_[stage]; }
    double stage_delay(int stage, double when) const;
    double line_ps() const;
    long readings() const { return readings_; }
    long jump_violations() const { return jump_violations_; }

    // sampled levels, for the known-answer tests
    bool level(int tap, double when) const;

private:
    struct Pulse {
        double rise = 0;
        double fall = 0;  // at the line input; infinite while held
        std::array<double, TAPS> tap{};
        std::array<bool, TAPS> reached{};
    };
    struct Check {
        bool a = false, b = false, compared = false;
    };
    enum Kind { RISE, FALL, TAP, SAMPLE };
    struct Event {
        double time;
        uint64_t order;
        Kind kind;
        int stage;
        long pulse;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, int stage = 0, long pulse = 0);
    void reference_rise();
    void reference_fall();
    void tap_rise(int stage, long pulse);
    void sample();
    void follow(int stage);
    bool output_high(int stage, double when) const;
    double fall_time(int tap, const Pulse& pulse) const;
    const Pulse* pulse(long id) const;
    Pulse* pulse(long id);
    long last_pulse(int tap, double when) const;

    Params params_;
    double now_ = 0;
    double duty_ = 0.5;
    double period_start_ = 0, period_end_ = 0, ramp_start_ = 0, ramp_end_ = 0;
    long edge_ = -1;
    double last_rise_ = 0;
    uint64_t order_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;

    LogicOut out;
    bool gate_open_ = false;
    bool retimed_en_ = false;
    bool line_en_seen_ = false;
    double line_en_valid_ = 0;

    Setting codecap_;
    std::array<Setting, 5> registers_{};  // 0 is codecap's output
    std::deque<Pulse> pulses_;
    long first_pulse_ = 0;
    long held_pulse_ = -1;
    std::array<std::vector<long>, TAPS> arrivals_;

    bool toggle90_ = false, toggle270_ = false;
    Check check90_, check270_;
    long readings_ = 0;

    int entered_since_s0_ = 0;
    bool jump_pending_ = false;
    long jump_violations_ = 0;
};

}  // namespace drover
