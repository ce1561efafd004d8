#!/usr/bin/env python3
"""Loop model bench: the line, the detector and the tap duties measured in ngspice at the corner, then
the C++ loop model and the bring-up code."""

import argparse
import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import decks  # noqa: E402
import loopmodel  # noqa: E402
from common import BenchError  # noqa: E402
from detector import measure_detector  # noqa: E402

ROOT = common.ROOT
DUTY_FREQUENCY = 600e6
# the detector's offset is 16 ps at most (ff), inside the bracket, and half a picosecond of
# resolution is a tenth of the vernier step
DETECTOR_SPAN = 40e-12
DETECTOR_RESOLUTION = 0.5e-12
CASES = ["cold16", "cold128", "band_drift", "fast_drift", "step_300_600", "step_600_300", "step_600_300_lost_first",
         "bad_reading", "ripple", "activate_failing_walk", "activate_after_fail", "too_long_latched", "preload_top", "preload_2t", "preload_edge_600", "preload_edge_300",
         "vernier_fractions"]

ROW = re.compile(r"^(lock|relock) fref_mhz=(\d+) (start|target)=(-?\d+) cycles=(\d+)$")
FAIL_ROW = re.compile(r"^fail_50mhz state=(\w+) fail=([01])$")
JUMP_ROW = re.compile(r"^jumps_unheld count=(\d+)$")
CASE_END = re.compile(r"^case (\S+) (PASS|MISS)$")
BRINGUP = re.compile(r"^bringup_failures = (\d+)$")


def measure(folder, cor):
    """Delay table, vernier step, detector and tap duties at one corner, and the line rows of the same
    train."""
    folder = Path(folder)
    timing = {}

    def timed(key, job, *args, **kwargs):
        started = time.time()
        result = job(*args, **kwargs)
        timing[key] = time.time() - started
        return result

    period_ns = 1e9 / DUTY_FREQUENCY
    # the detector runs beside the line train; the duty run waits for the table, so it runs once, at
    # the lock code
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        detector_run = pool.submit(timed, "detector", measure_detector, folder / "detector", cor,
                                   span=DETECTOR_SPAN, resolution=DETECTOR_RESOLUTION, clock_to_output=False)
        reads = timed("line", decks.line_train, decks.line_points(), folder / "line", cor)
        (folder / "line.txt").write_text("".join(f"{code} {vernier} {delay:.7f}\n"
                                                 for (code, vernier), delay in sorted(reads.items())))
        rows = decks.line_rows(reads)
        table = decks.line_table({code: delay for (code, vernier), delay in reads.items() if vernier == 0})
        if len(table) != loopmodel.CODES:
            raise BenchError(f"the line table holds {len(table)} codes")
        code = loopmodel.lock_code(table, period_ns)
        duties = timed("duty", decks.tap_duty, folder / "duty", code, 0.5, period_ns * 1e-9, cor, saved=True)
        detector = detector_run.result()

    missing = [name for name in loopmodel.PHASES if name not in duties]
    if missing:
        raise BenchError("tap duty lacks " + ", ".join(missing))
    for key in ("offset_ps", "gate_delay_ps"):
        if key not in detector:
            raise BenchError(f"detector bench gave no {key}")
    text = loopmodel.format_params(cor["name"], table, rows["vernier_step_ps"], detector["offset_ps"], detector["gate_delay_ps"],
                                   duties, 0.5, period_ns * 1e3)
    return text, timing, rows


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
    loopmodel.build(binary_dir)

    text, timing, rows = measure(folder, cor)
    params = folder / "params.txt"
    params.write_text(text)
    print("measured at " + cor["name"] + ": "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in timing.items()))
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")

    code, text = loopmodel.run(binary_dir / "bringup", [params], log)
    print(text, end="")
    failures = bringup_failures(code, text)
    if args.bringup_only:
        print(f"bringup_failures = {failures}")
        return 0

    misses = []
    for name in CASES:
        code, text = loopmodel.run(binary_dir / "model", ["--params", params, "--case", name], log)
        outcome = case_outcome(name, code, text)
        print(f"{name}: {outcome}")
        print("\n".join(line for line in text.splitlines() if line.startswith("  ")))
        if outcome == "MISS":
            misses.append(name)

    code, text = loopmodel.run(binary_dir / "model", ["--params", params, "--figures", "--phases", args.phases], log)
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
