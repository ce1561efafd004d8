#include "params.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace drover {

namespace {

const char* const MAGIC = "drover-model-params 1";
const int PHASES[TAPS] = {0, 90, 180, 270, 360};

double number(const std::string& word, const std::string& where) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        throw ParamError(where + ": not a number: '" + word + "'");
    }
    if (used != word.size() || !std::isfinite(value))
        throw ParamError(where + ": not a finite number: '" + word + "'");
    return value;
}

void within(double value, double low, double high, const std::string& what, const std::string& where) {
    if (!(value >= low && value <= high)) {
        std::ostringstream text;
        text << where << ": " << what << " " << value << " outside " << low << " to " << high;
        throw ParamError(text.str());
    }
}

}  // namespace

double Params::lsb_ps() const {
    // mean fine step over the bands
    double sum = 0;
    for (int coarse = 0; coarse < 16; ++coarse)
        sum += (line_ps[coarse * 32 + 31] - line_ps[coarse * 32]) / 31;
    return sum / 16;
}

Params parse_params(const std::string& text, const std::string& name) {
    Params params;
    params.line_ps.assign(CODES, NAN);
    std::set<std::string> seen;
    std::set<int> codes, taps;
    bool magic = false, ended = false;

    std::istringstream in(text);
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::string where = name + ":" + std::to_string(number_of_line);
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        if (ended) throw ParamError(where + ": text after 'end'");
        if (!magic) {
            if (line != MAGIC) throw ParamError(where + ": first line must be '" + MAGIC + "'");
            magic = true;
            continue;
        }
        const std::string& key = words[0];
        if (key == "end") {
            if (words.size() != 1) throw ParamError(where + ": 'end' takes no value");
            ended = true;
            continue;
        }
        if (key == "code") {
            if (words.size() != 3) throw ParamError(where + ": 'code' needs a code and a delay");
            double code = number(words[1], where);
            within(code, 0, CODES - 1, "code", where);
            if (code != std::floor(code)) throw ParamError(where + ": code is not an integer");
            if (!codes.insert(int(code)).second) throw ParamError(where + ": code given twice");
            double delay = number(words[2], where);
            within(delay, 50, 100000, "line delay", where);
            params.line_ps[int(code)] = delay;
            continue;
        }
        if (key == "tap") {
            if (words.size() != 4) throw ParamError(where + ": 'tap' needs a phase, a duty and a widening");
            double phase = number(words[1], where);
            int index = -1;
            for (int k = 0; k < TAPS; ++k)
                if (phase == PHASES[k]) index = k;
            if (index < 0) throw ParamError(where + ": no tap at phase " + words[1]);
            if (!taps.insert(index).second) throw ParamError(where + ": tap given twice");
            params.tap_duty[index] = number(words[2], where);
            params.tap_widen_ps[index] = number(words[3], where);
            within(params.tap_duty[index], 0.05, 0.95, "duty", where);
            within(params.tap_widen_ps[index], -1000, 1000, "widening", where);
            continue;
        }
        if (words.size() != 2) throw ParamError(where + ": '" + key + "' takes one value");
        if (!seen.insert(key).second) throw ParamError(where + ": '" + key + "' given twice");
        if (key == "corner") {
            params.corner = words[1];
            continue;
        }
        double value = number(words[1], where);
        if (key == "vernier_step_ps") {
            within(value, 0.1, 100, key, where);
            params.vernier_step_ps = value;
        } else if (key == "offset_ps") {
            within(value, -200, 200, key, where);
            params.offset_ps = value;
        } else if (key == "gate_delay_ps") {
            within(value, 0, 1000, key, where);
            params.gate_delay_ps = value;
        } else if (key == "duty_period_ps") {
            within(value, 500, 100000, key, where);
            params.duty_period_ps = value;
        } else if (key == "duty_input") {
            within(value, 0.05, 0.95, key, where);
            params.duty_input = value;
        } else {
            throw ParamError(where + ": unknown key '" + key + "'");
        }
    }

    if (!magic) throw ParamError(name + ": empty or no '" + MAGIC + "' line");
    if (!ended) throw ParamError(name + ": no 'end' line, so the file is cut short");
    for (const char* key : {"corner", "vernier_step_ps", "offset_ps", "gate_delay_ps", "duty_period_ps",
                            "duty_input"})
        if (!seen.count(key)) throw ParamError(name + ": '" + key + "' missing");
    if (int(codes.size()) != CODES)
        throw ParamError(name + ": " + std::to_string(codes.size()) + " codes of 512 in the table");
    if (int(taps.size()) != TAPS) throw ParamError(name + ": " + std::to_string(taps.size()) + " taps of 5");

    // the widening is the duty's excess as a time, so the two must agree
    for (int k = 0; k < TAPS; ++k) {
        double expected = (params.tap_duty[k] - params.duty_input) * params.duty_period_ps;
        if (std::fabs(expected - params.tap_widen_ps[k]) > 0.5 + 1e-3 * params.duty_period_ps) {
            std::ostringstream text;
            text << name << ": tap " << PHASES[k] << " widening " << params.tap_widen_ps[k]
                 << " ps does not match its duty (" << expected << " ps)";
            throw ParamError(text.str());
        }
    }
    for (int coarse = 0; coarse < 16; ++coarse)
        if (params.line_ps[coarse * 32 + 31] <= params.line_ps[coarse * 32])
            throw ParamError(name + ": band " + std::to_string(coarse) + " does not rise with fine");
    return params;
}

Params read_params(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParamError("cannot read parameter file '" + path + "'");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

std::string format_params(const Params& params) {
    std::ostringstream out;
    char buffer[128];
    out << MAGIC << "\n";
    out << "corner " << params.corner << "\n";
    std::snprintf(buffer, sizeof buffer, "vernier_step_ps %.4f\noffset_ps %.4f\ngate_delay_ps %.4f\n",
                  params.vernier_step_ps, params.offset_ps, params.gate_delay_ps);
    out << buffer;
    std::snprintf(buffer, sizeof buffer, "duty_period_ps %.4f\nduty_input %.5f\n", params.duty_period_ps,
                  params.duty_input);
    out << buffer;
    for (int k = 0; k < TAPS; ++k) {
        std::snprintf(buffer, sizeof buffer, "tap %d %.6f %.4f\n", PHASES[k], params.tap_duty[k],
                      params.tap_widen_ps[k]);
        out << buffer;
    }
    for (int code = 0; code < CODES; ++code) {
        std::snprintf(buffer, sizeof buffer, "code %d %.4f\n", code, params.line_ps[code]);
        out << buffer;
    }
    out << "end\n";
    return out.str();
}

Params linear_params(double minimum_ps, double cell_ps, double span_ps, double vernier_ps) {
    Params params;
    params.corner = "linear";
    params.line_ps.resize(CODES);
    for (int code = 0; code < CODES; ++code)
        params.line_ps[code] = minimum_ps + 4 * cell_ps * (code >> 5) + 4 * span_ps * (code & 31) / 31;
    params.vernier_step_ps = vernier_ps;
    params.offset_ps = 0;
    params.gate_delay_ps = 100;
    params.duty_period_ps = 1666.667;
    params.duty_input = 0.5;
    params.tap_duty.fill(0.5);
    params.tap_widen_ps.fill(0);
    return params;
}

}  // namespace drover
