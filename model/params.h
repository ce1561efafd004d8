#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace drover {

constexpr int CODES = 512;
constexpr int TAPS = 5;

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one corner's measured core, every time in ps
struct Params {
    std::string corner;
    std::vector<double> line_ps;           // 0 to 360 degree delay per binary code
    double vernier_step_ps = 0;            // one stage's vernier unit
    double offset_ps = 0;                  // line excess over one period at which pd reads 50/50
    double gate_delay_ps = 0;              // ph0 to the gated sampler clock
    double duty_period_ps = 0;             // where the tap duties were measured
    double duty_input = 0;                 // reference duty of that measurement
    std::array<double, TAPS> tap_duty{};   // 0, 90, 180, 270 and 360 degrees
    std::array<double, TAPS> tap_widen_ps{};

    double lsb_ps() const;
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& name);
std::string format_params(const Params& params);

// linear line for the known-answer tests
Params linear_params(double minimum_ps, double cell_ps, double span_ps, double vernier_ps);

}  // namespace drover
