#!/usr/bin/env python3
"""Detector and harmonic check on four phase buffers fed as by a line at true lock and at harmonics."""

import argparse
import re
import sys
import time as clock
from pathlib import Path

import common
import detector
import periph_deck as deck
import periph_wave as wave

# the short form runs the case of least margin of each kind in the sweep: at true lock ph270 falls
# (duty - 0.25) T after 0 degrees, at T/2 ph270 falls (duty - 0.625) T after it, and at 2T the
# divided check has least room at the shortest period and the longest high pulse
SHORT_CASES = (("lock", 600e6, 0.4), ("2t", 600e6, 0.6), ("half", 400e6, 0.6))

LOCK_PATTERN = (0, 1, 1, 0)


def pattern_wrong(kind, pattern):
    """True where a pattern fails to tell its case from true lock, by the check meant to catch it."""
    if kind == "lock":
        return tuple(pattern) != LOCK_PATTERN
    if kind == "2t":
        return tuple(pattern[2:]) == LOCK_PATTERN[2:]
    return tuple(pattern[:2]) == LOCK_PATTERN[:2]


def kind_margin(kind, result):
    """The margins that carry the decision of a case kind."""
    if kind == "lock":
        names = ("margin_h90", "margin_h270", "margin_t90", "margin_t270")
    elif kind == "2t":
        names = ("margin_t90", "margin_t270")
    else:
        names = ("margin_h90", "margin_h270")
    return min(result[name] for name in names)


def worst_by_kind(rows, margin=kind_margin):
    """Least decisive margin of each kind over (kind, result) rows."""
    worst = {}
    for kind, result in rows:
        value = margin(kind, result)
        worst[kind] = min(worst.get(kind, value), value)
    return worst


def divided_margin(kind, result):
    """The harmonic check's samples against the divided phases, the quarter-period margin."""
    return min(result["margin_t90_divided"], result["margin_t270_divided"])


def run_case(case, folder, cor):
    table = deck.simulate(detector.case_deck(case, cor).replace("{table}", f"{case.name}.txt"), folder,
                          case.name, ["time"])
    return detector.judge(table, case, cor["vdd"])


def hcheck_power(folder, cor, frequency=600e6):
    """hcheck supply power over the gated cycle, with en held low and with the sample window."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case = detector.Case("lock", frequency, 0.5)
    start = detector.START + detector.GATED * case.period
    found = {}
    for name, enable in (("en_low", "vss"), ("window", "en")):
        measure = [f"meas tran hcheck_current avg i(vhc) from={start:.6e} to={start + case.period:.6e}"]
        text = detector.case_deck(case, cor, extra=measure, hcheck_enable=enable)
        log = common.run_ngspice(text.replace("{table}", f"power_{name}.txt"), folder, f"power_{name}")
        # ngspice prints the measure's interval after the value
        match = re.search(r"^\s*hcheck_current\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise wave.WaveError(f"no hcheck_current in the power run {name}")
        found[f"hcheck_{name}_uw"] = -float(match.group(1)) * cor["vdd"] * 1e6
    return found


def short_cases(widening=detector.WIDENING):
    return [detector.Case(kind, frequency, duty, widening) for kind, frequency, duty in SHORT_CASES]


def run_cases(selected, folder, cor):
    """Judge every case; a case that cannot be judged is listed, never counted as a pass."""
    rows, failures = [], []
    for case in selected:
        try:
            result = run_case(case, folder, cor)
        except (wave.WaveError, common.BenchError) as exc:
            failures.append(f"{case.name}: {exc}")
            continue
        rows.append((case.kind, result))
        print(f"{case.name}_pattern = {''.join(str(bit) for bit in result['pattern'])}")
        print(f"{case.name}_pd_late = {result['pd_late']}")
        print(f"{case.name}_margin_ps = {kind_margin(case.kind, result) / detector.PS:.1f}")
        print(f"{case.name}_settle_ps = {result['settle'] / detector.PS:.1f}")
        if pattern_wrong(case.kind, result["pattern"]):
            failures.append(f"{case.name}: pattern {result['pattern']} does not tell it from true lock")
    return rows, failures


def summary(rows, expected):
    """Worst margins of each kind and the wrong patterns, which stand only when every case ran."""
    figures = {}
    if rows:
        for kind, margin in worst_by_kind(rows).items():
            figures[f"margin_{kind}_ps"] = margin / detector.PS
        checked = [(kind, result) for kind, result in rows if kind in ("lock", "2t")]
        for kind, margin in worst_by_kind(checked, divided_margin).items():
            figures[f"margin_{kind}_divided_ps"] = margin / detector.PS
        figures["wrong_patterns"] = sum(pattern_wrong(kind, result["pattern"]) for kind, result in rows)
        figures["gate_delay_max_ps"] = max(result["gate_delay"] for _, result in rows) / detector.PS
        figures["settle_min_ps"] = min(result["settle"] for _, result in rows) / detector.PS
    figures["failed_cases"] = expected - len(rows)
    if figures["failed_cases"]:
        figures.pop("wrong_patterns", None)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="every case over the band and 40, 50 and 60 %% duty instead of the short cases")
    parser.add_argument("--detector", action="store_true", help="add the offset bisection and hcheck power")
    parser.add_argument("--widening", type=float, default=detector.WIDENING / detector.PS,
                        help="pulse widening a stage, ps")
    parser.add_argument("--kinds", default=",".join(detector.KINDS), help="case kinds of the sweep, comma separated")
    args = parser.parse_args(argv)
    cor = common.corner()
    widening = args.widening * detector.PS
    folder = deck.run_folder("sampler")
    if widening != detector.WIDENING:
        folder = folder / f"widening{args.widening:g}"
        folder.mkdir(parents=True, exist_ok=True)
    if args.sweep:
        kinds = [kind for kind in args.kinds.split(",") if kind]
        selected = detector.cases(cor["name"], widening, kinds)
    else:
        selected = short_cases(widening)

    started = clock.monotonic()
    rows, failures = run_cases(selected, folder, cor)
    figures = summary(rows, len(selected))
    if args.detector:
        try:
            figures.update(detector.measure_detector(folder / "detector", cor))
            figures.update(hcheck_power(folder / "power", cor))
            # a reading at the 50/50 point must settle within half a period at 600 MHz
            if figures["resolve_ps"] > 0.5 / 600e6 / detector.PS:
                failures.append(f"pd took {figures['resolve_ps']:.0f} ps to settle at its decision point")
        except (wave.WaveError, common.BenchError) as exc:
            failures.append(f"detector: {exc}")
    figures["minutes"] = (clock.monotonic() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
