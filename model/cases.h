#pragma once

#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include "loop.h"

namespace drover {

struct CaseOptions {
    double fref_hz = 600e6;
    bool trace = false;
    int preload = -1;
    std::string out_file;
    long updates = 120;
};

struct CaseResult {
    bool pass = false;
    std::vector<std::string> notes;
};

double period_ps(double hz);

// a frozen line this close to the lock point counts as one period
double one_period_tolerance(const Params& params);

// the code whose line is nearest the given delay plus the detector offset
int nearest_code(const Params& params, double line_ps);

// printf into a string, for the reports of the cases and the logic bench
std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

// software side of one activation
void activate(Loop& loop, bool closed, bool avg128, int preload);
bool run_until(Loop& loop, const std::function<bool(const Update&)>& done, long max_updates);

struct LockRun {
    bool locked = false;
    long cycles = -1;
    Setting start;
    Setting frozen;
    double frozen_error_ps = 0;
    bool fail = false;
};

// activation to LOCK, in reference cycles counted from the completed ACTIVATE write
LockRun lock_run(Loop& loop, bool closed, bool avg128, int preload, long max_updates);

// frozen at a code, from a preload at the period that locks there
bool settle_at(Loop& loop, const Params& params, int code, long max_updates);

void print_update(std::ostream& out, const Update& update, const Loop& loop);

const std::vector<std::string>& case_names();
CaseResult run_case(const std::string& name, const Params& params, const CaseOptions& options, std::ostream& out);

struct Figures {
    long lock_cycles = -1;
    long relock_cycles = -1;
    int fail_50mhz = 0;
    long jumps_unheld = 0;
};

Figures run_figures(const Params& params, const std::vector<double>& frequencies_hz, int phases, std::ostream& out);

}  // namespace drover
