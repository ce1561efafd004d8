#!/usr/bin/env python3
"""Loop model bench: one stage, the detector and the tap duties measured in ngspice at the corner, then
the C++ loop model and the bring-up code."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BenchError  # noqa: E402

ROOT = common.ROOT
CODES = 512
PHASES = ["ph0", "ph90", "ph180", "ph270", "ph360"]
DUTY_FREQUENCY = 600e6
VERNIER_CODE = 0
# the stage table runs as two halves of about the same simulated length (39 and 38 ns at tt): the
# bands below SPLIT_BAND, and the rest with the upper weight band
SPLIT_BAND = 12
CASES = ["cold16", "cold128", "band_drift", "fast_drift", "step_300_600", "step_600_300", "step_600_300_lost_first",
         "bad_reading", "ripple", "activate_failing_walk", "activate_after_fail", "too_long_latched", "preload_top", "preload_2t", "preload_edge_600", "preload_edge_300"]

ROW = re.compile(r"^(lock|relock) fref_mhz=(\d+) (start|target)=(-?\d+) cycles=(\d+)$")
FAIL_ROW = re.compile(r"^fail_50mhz state=(\w+) fail=([01])$")
JUMP_ROW = re.compile(r"^jumps_unheld count=(\d+)$")
CASE_END = re.compile(r"^case (\S+) (PASS|MISS)$")
BRINGUP = re.compile(r"^bringup_failures = (\d+)$")


def format_params(corner, table_ns, vernier_ps, offset_ps, gate_ps, duties, duty_input, duty_period_ps):
    """Parameter file of the loop model. Times in ps, the table as the 0 to 360 degree delay per code."""
    if sorted(table_ns) != list(range(CODES)):
        raise BenchError(f"the delay table holds {len(table_ns)} codes, not all {CODES}")
    values = [vernier_ps, offset_ps, gate_ps, duty_period_ps, duty_input] + list(table_ns.values())
    values += [duties[name] for name in PHASES]
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a model parameter is not a finite number")
    lines = ["drover-model-params 1", f"corner {corner}", f"vernier_step_ps {vernier_ps:.4f}",
             f"offset_ps {offset_ps:.4f}", f"gate_delay_ps {gate_ps:.4f}", f"duty_period_ps {duty_period_ps:.4f}",
             f"duty_input {duty_input:.5f}"]
    for name in PHASES:
        widen = (duties[name] - duty_input) * duty_period_ps
        lines.append(f"tap {name[2:]} {duties[name]:.6f} {widen:.4f}")
    lines += [f"code {code} {table_ns[code] * 1e3:.4f}" for code in range(CODES)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def lock_code(table_ns, period_ns):
    """Longest code whose line fits in one period."""
    fitting = [code for code in table_ns if table_ns[code] <= period_ns]
    if not fitting:
        raise BenchError(f"no code fits in {period_ns:.3f} ns")
    return max(fitting, key=lambda code: table_ns[code])


def lower_table(measured):
    """The line (ns, four stages) at every code of the bands below SPLIT_BAND, from one stage's delays
    {(code, vernier): ns} at fine 0 of those bands and at the fine bits and fine 31 of the lower weight
    band, whose fine weights every band takes here. The lock code at 600 MHz lies in these bands at
    every corner."""
    import stage

    band = stage.WEIGHT_BANDS[0]
    single = {code: delay for (code, vernier), delay in measured.items() if vernier == 0}
    needed = [band << 5 | fine for fine in (0, 1, 2, 4, 8, 16, 31)]
    missing = [code for code in needed if code not in single]
    if missing:
        raise BenchError(f"the lower table lacks codes {missing}")
    bases = {coarse: single[coarse << 5] for coarse in range(SPLIT_BAND) if coarse << 5 in single}
    if len(bases) != SPLIT_BAND:
        raise BenchError(f"the lower table has fine 0 of {len(bases)} bands, not {SPLIT_BAND}")
    weights = [single[band << 5 | 1 << bit] - single[band << 5] for bit in range(5)]
    rest = single[band << 5 | 31] - single[band << 5] - sum(weights)
    shares = [weight + rest * (1 << bit) / 31 for bit, weight in enumerate(weights)]
    return {coarse << 5 | fine: 4 * (base + sum(shares[bit] for bit in range(5) if fine >> bit & 1))
            for coarse, base in bases.items() for fine in range(32)}


def line_table(measured):
    """The line's 512-code table (ns) as four stages, and the vernier unit (ps), from one stage's
    delays {(code, vernier): ns}."""
    import stage

    if (VERNIER_CODE, 1) not in measured or (VERNIER_CODE, 0) not in measured:
        raise BenchError(f"no vernier pair at code {VERNIER_CODE}")
    single = stage.interpolate_weights({code: delay for (code, vernier), delay in measured.items() if vernier == 0})
    return ({code: 4 * delay for code, delay in single.items()},
            (measured[(VERNIER_CODE, 1)] - measured[(VERNIER_CODE, 0)]) * 1e3)


def measure(folder, cor):
    """Delay table, vernier step, detector and tap duties at one corner. The table is four times one
    stage in the line."""
    import sampler
    import stage

    folder = Path(folder)
    timing = {}

    def timed(key, job, *args, **kwargs):
        started = time.time()
        result = job(*args, **kwargs)
        timing[key] = time.time() - started
        return result

    points = [(code, 0) for code in stage.weight_points()] + [(VERNIER_CODE, 1)]
    low = [point for point in points if point[0] >> 5 < SPLIT_BAND]
    high = [point for point in points if point[0] >> 5 >= SPLIT_BAND]
    period_ns = 1e9 / DUTY_FREQUENCY
    # the two halves of the stage table and the detector need nothing of each other, so each takes
    # a slot of the pool, and the bench's wall time shrinks where cores are free; the duty run starts
    # at the lock code of the lower half and runs again if the whole table moves the lock code
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        detector_run = pool.submit(timed, "detector", sampler.measure_detector, folder / "detector", cor)
        high_run = pool.submit(timed, "stage_high", stage.stage_sweep, high, folder / "stage_high", cor)
        measured = timed("stage_low", stage.stage_sweep, low, folder / "stage_low", cor)
        guess = lock_code(lower_table(measured), period_ns)
        duties = timed("duty", stage.tap_duty, folder / "duty", guess, 0.5, period_ns * 1e-9, cor)
        table, vernier_ps = line_table({**measured, **high_run.result()})
        detector = detector_run.result()
    code = lock_code(table, period_ns)
    if code != guess:
        duties = timed("duty_again", stage.tap_duty, folder / "duty_again", code, 0.5, period_ns * 1e-9, cor)

    missing = [name for name in PHASES if name not in duties]
    if missing:
        raise BenchError("tap duty lacks " + ", ".join(missing))
    for key in ("offset_ps", "gate_delay_ps"):
        if key not in detector:
            raise BenchError(f"detector bench gave no {key}")
    text = format_params(cor["name"], table, vernier_ps, detector["offset_ps"], detector["gate_delay_ps"],
                         duties, 0.5, period_ns * 1e3)
    return text, timing


def build(binary_dir):
    proc = subprocess.run(["make", "--no-print-directory", "-s", "model-build", f"MODEL_BUILD={binary_dir}"],
                          cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise BenchError("model build failed:\n" + proc.stdout[-3000:])


def run(binary, args, log):
    proc = subprocess.run([str(binary)] + [str(arg) for arg in args], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    with open(log, "a") as out:
        out.write(f"$ {binary} {' '.join(str(arg) for arg in args)}\n{proc.stdout}\n")
    return proc.returncode, proc.stdout


def figures_from_rows(text):
    """Worst lock and relock cycles and the 50 MHz flag from the model's rows."""
    worst = {"lock": None, "relock": None}
    fail = jumps = None
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            kind, cycles = match.group(1), int(match.group(5))
            worst[kind] = cycles if worst[kind] is None else max(worst[kind], cycles)
            continue
        match = FAIL_ROW.match(line.strip())
        if match:
            fail = int(match.group(2))
        match = JUMP_ROW.match(line.strip())
        if match:
            jumps = int(match.group(1))
    if worst["lock"] is None or worst["relock"] is None or fail is None or jumps is None:
        raise BenchError("the model printed no lock, relock, 50 MHz or held-jump row")
    return {"lock_cycles": worst["lock"], "relock_cycles": worst["relock"], "fail_50mhz": fail,
            "jumps_unheld": jumps}


def case_outcome(name, code, text):
    """PASS or MISS from a case's own last line; anything else is a crash."""
    ends = [CASE_END.match(line.strip()) for line in text.splitlines()]
    ends = [match for match in ends if match and match.group(1) == name]
    if len(ends) != 1 or code not in (0, 1) or (code == 0) != (ends[0].group(2) == "PASS"):
        raise BenchError(f"case {name} ended without its outcome (exit {code})")
    return ends[0].group(2)


def bringup_failures(code, text):
    found = [BRINGUP.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if code != 0 or len(found) != 1:
        raise BenchError(f"bring-up run ended without its failure count (exit {code})")
    return int(found[0].group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder (default: signoff's, else build/model/run/<corner>)")
    parser.add_argument("--params", help="use this parameter file and skip the ngspice measurements")
    parser.add_argument("--bringup-only", action="store_true")
    parser.add_argument("--phases", type=int, default=8, help="ACTIVATE write phases within an update")
    args = parser.parse_args()

    cor = common.corner()
    if args.dir:
        folder = Path(args.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "model" / "run" / cor["name"]
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "model.log"
    log.write_text("")

    binary_dir = Path(os.environ.get("MODEL_BIN") or ROOT / "build" / "model").resolve()
    build(binary_dir)

    if args.params:
        params = Path(args.params)
    else:
        text, timing = measure(folder, cor)
        params = folder / "params.txt"
        params.write_text(text)
        print("measured at " + cor["name"] + ": "
              + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in timing.items()))

    code, text = run(binary_dir / "bringup", [params], log)
    print(text, end="")
    failures = bringup_failures(code, text)
    if args.bringup_only:
        print(f"bringup_failures = {failures}")
        return 0

    misses = []
    for name in CASES:
        code, text = run(binary_dir / "model", ["--params", params, "--case", name], log)
        outcome = case_outcome(name, code, text)
        print(f"{name}: {outcome}")
        print("\n".join(line for line in text.splitlines() if line.startswith("  ")))
        if outcome == "MISS":
            misses.append(name)

    code, text = run(binary_dir / "model", ["--params", params, "--figures", "--phases", args.phases], log)
    if code != 0:
        raise BenchError(f"model figures run failed (exit {code})")
    print("\n".join(line for line in text.splitlines() if not line.startswith("  ")))
    figures = figures_from_rows(text)
    figures["bringup_failures"] = failures
    figures["cases_missed"] = len(misses)

    if misses:
        print("listed misses of the model cases: " + ", ".join(misses))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
