#pragma once

#include <cstdint>
#include <functional>
#include <memory>

#include "core.h"

class VerilatedContext;
class Vdrover_ctrl;

namespace drover {

enum Register : uint32_t { CTRL = 0x00, PRELOAD = 0x04, CODE = 0x08, AVERAGE = 0x0C, STATUS = 0x10 };

enum State : unsigned {
    IDLE = 0, HOLD = 1, WALK = 2, BACK = 3, SAR = 4, TRACK = 5, AVERAGING = 6, VERNIER = 7, FROZEN = 8,
    FAILED = 9, LOAD = 10
};

const char* state_name(unsigned state);

struct Update {
    long number = 0;
    double time = 0;
    unsigned state = 0;
    Setting line;       // in the stage registers, where this update's reading was taken
    Setting next;       // registered by the logic on this edge
    LogicIn reading;
    bool lock = false, fail = false, frozen = false, lost = false;
    bool held = false;
    double error_ps = 0;  // 0 to 360 degree delay minus one period
};

// the Verilated drover_ctrl closed around the core, with an APB master on pclk
class Loop {
public:
    Loop(const Params& params, double period_ps);
    ~Loop();

    Core core;
    double pclk_period_ps = 10000;

    void reset(int pclk_cycles = 4);
    void set_reset(bool asserted, int pclk_cycles = 4);
    uint32_t read(uint32_t offset);
    void write(uint32_t offset, uint32_t value);
    void idle_pclk(int cycles);
    void run_until(double time);
    void run_updates(long updates);
    // the logic's state after a preload jump's load edge, with the code in the line: what the
    // transistor closed loop starts from (bench/cosim/drover_cosim.v, PRESET)
    void preset_track(unsigned code);

    std::function<void(const Update&)> on_update;
    long updates() const { return updates_; }
    long bus_reads() const { return reads_; }
    bool lock() const;
    bool fail() const;
    unsigned state() const;
    double now() const;
    const Update& last_update() const { return last_; }

private:
    void advance();
    void pclk_edge();
    void loop_edge(double time, bool rising);
    void publish(double time);
    uint32_t transfer(bool write, uint32_t offset, uint32_t data);

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdrover_ctrl> top_;
    double next_pclk_ = 0;
    double now_ = 0;
    bool pclk_level_ = false;
    long pclk_rises_ = 0;
    bool done_ = false;
    uint32_t data_ = 0;
    long updates_ = 0;
    long reads_ = 0;
    Update last_;
};

}  // namespace drover
