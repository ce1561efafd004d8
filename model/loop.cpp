#include "loop.h"

#include <stdexcept>

#include "Vdrover_ctrl.h"
#include "Vdrover_ctrl___024root.h"
#include "verilated.h"

namespace drover {

namespace {
const int APB_WAIT_LIMIT = 64;
}

const char* state_name(unsigned state) {
    static const char* const names[] = {"IDLE", "HOLD", "WALK", "BACK", "SAR", "TRACK", "AVERAGE",
                                        "VERNIER", "FROZEN", "FAILED", "LOAD"};
    return state < 11 ? names[state] : "?";
}

Loop::Loop(const Params& params, double period_ps)
    : core(params), context_(new VerilatedContext), top_(new Vdrover_ctrl(context_.get(), "drover_ctrl")) {
    core.set_period(period_ps);
    core.clk_loop = [this](double time, bool rising) { loop_edge(time, rising); };
    top_->presetn = 0;
    top_->clk_loop = 0;
    top_->pclk = 0;
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->paddr = 0;
    top_->pwdata = 0;
    top_->eval();
    publish(0);
    next_pclk_ = pclk_period_ps / 2;
}

Loop::~Loop() { top_->final(); }

double Loop::now() const { return now_; }

bool Loop::lock() const { return top_->lock; }
bool Loop::fail() const { return top_->fail; }
unsigned Loop::state() const { return top_->rootp->drover_ctrl__DOT__state; }

void Loop::loop_edge(double time, bool rising) {
    Update update;
    update.line = core.stage_setting(4);
    update.reading = core.latches;
    update.held = core.line_held();
    update.error_ps = core.line_ps() - core.period();

    top_->pd_late = core.latches.pd_late;
    top_->h90 = core.latches.h90;
    top_->h270 = core.latches.h270;
    top_->t90 = core.latches.t90;
    top_->t270 = core.latches.t270;
    top_->clk_loop = rising;
    top_->eval();

    publish(time);
    if (!rising) return;

    update.number = ++updates_;
    update.time = time;
    update.state = state();
    update.next = Setting{binary_code(top_->code), top_->vernier};
    update.lock = top_->lock;
    update.fail = top_->fail;
    update.frozen = top_->rootp->drover_ctrl__DOT__frozen;
    update.lost = top_->rootp->drover_ctrl__DOT__lost;
    last_ = update;
    if (on_update) on_update(update);
}

void Loop::pclk_edge() {
    now_ = next_pclk_;
    next_pclk_ += pclk_period_ps / 2;
    pclk_level_ = !pclk_level_;
    if (pclk_level_) {
        if (top_->psel && top_->penable && top_->pready) {
            done_ = true;
            data_ = top_->prdata;
        }
        ++pclk_rises_;
    }
    top_->pclk = pclk_level_;
    top_->eval();
    publish(now_);
}

void Loop::publish(double time) {
    LogicOut outputs;
    outputs.code = top_->code;
    outputs.vernier = top_->vernier;
    outputs.pd_en = top_->pd_en;
    outputs.line_en = top_->line_en;
    core.set_outputs(outputs, time);
}

void Loop::advance() {
    if (next_pclk_ <= core.next_time()) {
        pclk_edge();
    } else {
        core.step();
        now_ = core.now();
    }
}

void Loop::run_until(double time) {
    while (std::min(next_pclk_, core.next_time()) <= time) advance();
    now_ = time;
}

void Loop::run_updates(long count) {
    long target = updates_ + count;
    while (updates_ < target) advance();
}

void Loop::preset_track(unsigned code) {
    auto* root = top_->rootp;
    top_->presetn = 1;
    root->drover_ctrl__DOT__u_loop_reset__DOT__chain = 3;
    root->drover_ctrl__DOT__u_seq__DOT__running_q = 1;
    root->drover_ctrl__DOT__u_seq__DOT__state_q = LOAD;
    root->drover_ctrl__DOT__u_seq__DOT__after_q = TRACK;
    root->drover_ctrl__DOT__u_seq__DOT__target_q = code & 511;
    root->drover_ctrl__DOT__u_seq__DOT__gray_q = ((code >> 5) ^ (code >> 6)) & 15;
    root->drover_ctrl__DOT__u_seq__DOT__fine_q = code & 31;
    root->drover_ctrl__DOT__u_seq__DOT__vernier_q = 0;
    root->drover_ctrl__DOT__u_seq__DOT__line_en_q = 0;
    root->drover_ctrl__DOT__u_seq__DOT__pd_en_q = 1;
    root->drover_ctrl__DOT__u_seq__DOT__preload_mode_q = 1;
    top_->eval();
    publish(now_);
}

void Loop::idle_pclk(int cycles) {
    long target = pclk_rises_ + cycles;
    while (pclk_rises_ < target) advance();
}

void Loop::set_reset(bool asserted, int pclk_cycles) {
    top_->presetn = !asserted;
    top_->eval();
    publish(now_);
    idle_pclk(pclk_cycles);
}

void Loop::reset(int pclk_cycles) {
    set_reset(true, pclk_cycles);
    set_reset(false, 1);
}

uint32_t Loop::transfer(bool write, uint32_t offset, uint32_t data) {
    idle_pclk(1);
    top_->psel = 1;
    top_->penable = 0;
    top_->pwrite = write;
    top_->paddr = (offset >> 2) & 7;
    top_->pwdata = data;
    top_->eval();
    idle_pclk(1);
    top_->penable = 1;
    top_->eval();
    done_ = false;
    for (int wait = 0; wait < APB_WAIT_LIMIT && !done_; ++wait) idle_pclk(1);
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->eval();
    if (!done_) throw std::runtime_error("APB transfer never completed");
    return data_;
}

uint32_t Loop::read(uint32_t offset) {
    ++reads_;
    return transfer(false, offset, 0);
}

void Loop::write(uint32_t offset, uint32_t value) { transfer(true, offset, value); }

}  // namespace drover
