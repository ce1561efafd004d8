#!/usr/bin/env python3
"""Detector and harmonic check on four phase buffers fed as by a line at true lock and at harmonics."""

import argparse
import re
import sys
import time as clock
from pathlib import Path

import common
import periph_deck as deck
import periph_wave as wave

PS = 1e-12
NS = 1e-9

# longest line of each corner (first loop, schematic); 3T and 4T are run only where it reaches
LINE_MAX = {"tt": 6.3 * NS, "ss": 8.6 * NS, "ff": 5.0 * NS}

KINDS = {"lock": 1.0, "2t": 2.0, "half": 0.5, "3t": 3.0, "4t": 4.0}
MEGAHERTZ = {"lock": range(300, 601, 50), "2t": range(450, 601, 50), "half": range(300, 401, 50),
             "3t": range(300, 601, 50), "4t": range(300, 601, 50)}
DUTIES = (0.4, 0.5, 0.6)

# the short form runs the case of least margin of each kind in the sweep: at true lock ph270 falls
# (duty - 0.25) T after 0 degrees, at T/2 ph270 falls (duty - 0.625) T after it, and at 2T the
# divided check has least room at the shortest period and the longest high pulse
SHORT_CASES = (("lock", 600e6, 0.4), ("2t", 600e6, 0.6), ("half", 400e6, 0.6))

WIDENING = 15 * PS

LOCK_PATTERN = (0, 1, 1, 0)
START = 0.2 * NS
GATED = 1
WINDOW_DELAY = 300 * PS
STEP = 5 * PS

SAMPLERS = ("xpd", "xh90", "xh180", "xh270")
HCHECK_NODES = ["xhc.div90", "xhc.div270", "xhc.x90", "xhc.x270", "xhc.r90", "xhc.r270", "xhc.gate",
                "xhc.c0i", "xhc.c180i"]
VECTORS = (["ref", "ph0", "ph90", "ph180", "ph270", "ph360", "gclk", "d360", "en",
            "pd_q", "pd_late", "h90", "h270", "t90", "t270"]
           + HCHECK_NODES + [f"{name}.{node}" for name in SAMPLERS for node in ("sp", "sn")])


class Case:
    """One line length against the reference: multiple of the period, duty and pulse widening."""

    def __init__(self, kind, frequency, duty, widening=WIDENING, skew=0.0):
        if kind not in KINDS:
            raise ValueError(f"unknown case kind {kind!r}")
        self.kind, self.frequency, self.duty, self.widening = kind, frequency, duty, widening
        self.period = 1 / frequency
        self.line = KINDS[kind] * self.period + skew

    @property
    def name(self):
        return f"{self.kind}_{round(self.frequency / 1e6)}mhz_duty{round(self.duty * 100)}"

    def phase_delay(self, k):
        """Source delay of phase k, folded into one period since only the steady state is read."""
        folded = (k * self.line / 4) % self.period
        return START + (0.0 if self.period - folded < 1e-15 else folded)

    def high_time(self, k):
        return self.duty * self.period + k * self.widening


def cases(cor_name, widening=WIDENING, kinds=tuple(KINDS)):
    found = []
    for kind in kinds:
        for megahertz in MEGAHERTZ[kind]:
            frequency = megahertz * 1e6
            # a corner moved off its definition takes the longest line, so no case is left out
            if KINDS[kind] > 2 and KINDS[kind] / frequency > LINE_MAX.get(cor_name, LINE_MAX["ss"]):
                continue
            found += [Case(kind, frequency, duty, widening) for duty in DUTIES]
    return found


def source(name, node, delay, high, period, vdd):
    """Pulse with 100 ps edges behind 50 ohm; high is the time between the 50 % points."""
    return [f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:.6e} 100p 100p {high - 100 * PS:.6e} {period:.6e})",
            f"r{name} {name}_src {node} 50"]


def detector_lines():
    """The detector as the core places it: gates, samplers, harmonic check and their loads."""
    lines = ["xgate ph0 en pd_en gclk vdd vss cgate",
             "xdgate ph360 pd_en vdd d360 vdd vss cgate",
             "cwire_gclk gclk vss 6f",
             "cwire_d360 d360 vss 6f",
             "xdummy360 ph360 vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4",
             "xvref vmid vdd vss vref",
             "xpd gclk d360 vmid pd_q pd_late vdd vss saff",
             "xh90 gclk ph90 vmid h90 h90_b vdd vss saff",
             "xh180 gclk ph180 vmid h180 h180_b vdd vss saff",
             "xh270 gclk ph270 vmid h270 h270_b vdd vss saff"]
    # d360 carries one sampler clock more than gclk, which cancels the samplers' own offset
    lines += [f"xload{k} d360 vss vmid load{k}_q load{k}_b vdd vss saff" for k in range(1, 6)]
    lines += ["xgclkload vss gclk vmid gclkload_q gclkload_b vdd vss saff"]
    lines += ["xhc ph0 ph90 ph180 ph270 en t90 t270 vdd vss hcheck",
              "xhcdummy ph360 hcdummy_b hcdummy_i vdd vss hcheck_clock"]
    return lines


def case_deck(case, cor, step=STEP, extra=(), hcheck_enable="en"):
    vdd = cor["vdd"]
    period = case.period
    body = [deck.supply("vdd"), "vss vss 0 0", "vpd_en pd_en 0 {vdd}"]

    # reference, then phases 1 to 4 from their own sources through the same buffers
    body += source("ref", "ref", START, case.duty * period, period, vdd)
    body += ["xin0 ref clk0 vdd vss inbuf", "cwire0 clk0 0 6f", "xpb0 clk0 ph0 vdd vss pbuf"]
    for k in range(1, 5):
        body += source(f"line{k}", f"line{k}", case.phase_delay(k), case.high_time(k), period, vdd)
        body += [f"xin{k} line{k} clk{k} vdd vss inbuf", f"cwire{k} clk{k} 0 6f",
                 f"xpb{k} clk{k} {('ph90', 'ph180', 'ph270', 'ph360')[k - 1]} vdd vss pbuf"]
    body += [f"cload_{name} {name} 0 40f" for name in ("ph0", "ph90", "ph180", "ph270")]

    # sample window from the falling reference edge before the gated edge to the one after, as div8 retimes it
    rise = START + (GATED - 1 + case.duty) * period + WINDOW_DELAY
    fall = START + (GATED + case.duty) * period + WINDOW_DELAY
    body += [f"ven en_src 0 pwl(0 0 {rise:.6e} 0 {rise + 100 * PS:.6e} {vdd:g} "
             f"{fall:.6e} {vdd:g} {fall + 100 * PS:.6e} 0)", "ren en_src en 50"]

    body += [line.replace(" en t90 t270 vdd ", f" {hcheck_enable} t90 t270 vdd_hc ") for line in detector_lines()]
    body += ["vhc vdd_hc 0 {vdd}"]
    # logic inputs, about 50 um of wire each
    body += [f"cout_{name} {name} 0 5f" for name in ("pd_late", "h90", "h270", "t90", "t270")]
    body += [".ic " + " ".join(f"v({q})=0 v({qb})={vdd:g}" for q, qb in
                              (("pd_q", "pd_late"), ("h90", "h90_b"), ("h180", "h180_b"),
                               ("h270", "h270_b"), ("t90", "xhc.t90b"), ("t270", "xhc.t270b")))]

    stop = START + (GATED + 1.4) * period
    control = deck.transient(step, stop, [f"v({name})" for name in VECTORS], "{table}", extra=extra)
    return deck.deck(f"sampler bench {case.name}", ["inbuf", "pbuf", "saff", "cgate", "hcheck"],
                     body, control, cor=cor)


def nearest(edges, when, cap):
    """Distance from when to the nearest edge, at most cap."""
    return min([abs(edge - when) for edge in edges] + [cap])


def all_edges(table, name, vdd):
    return sorted(wave.crossings(table["time"], table[name], vdd / 2, "rise")
                  + wave.crossings(table["time"], table[name], vdd / 2, "fall"))


def last_rise_before(table, name, vdd, when):
    rises = [edge for edge in wave.crossings(table["time"], table[name], vdd / 2, "rise") if edge < when]
    if not rises:
        raise wave.WaveError(f"{name} has no rising edge before {when:.4g}")
    return rises[-1]


def one_rise(table, name, vdd):
    rises = wave.crossings(table["time"], table[name], vdd / 2, "rise")
    if len(rises) != 1:
        raise wave.WaveError(f"{name} rises {len(rises)} times, once expected")
    return rises[0]


def hcheck_margins(table, phase, vdd, period):
    """Margins along the chain that sets t90 or t270, each sample against its own internal clock.

    divided: the 0 and 180 samples against the divided phase; compared: the comparison against the
    0 edge that registers it; held: the register against the closing of the result latch.
    """
    opened = one_rise(table, "xhc.gate", vdd)
    closed = next((edge for edge in wave.crossings(table["time"], table["xhc.gate"], vdd / 2, "fall")
                   if edge > opened), None)
    if closed is None:
        raise wave.WaveError("the gated clock of the harmonic check never falls")
    compared = min(wave.crossings(table["time"], table["xhc.c0i"], vdd / 2, "rise"),
                   key=lambda edge: abs(edge - opened))
    first = last_rise_before(table, "xhc.c0i", vdd, compared - period / 4)
    # the 180 sample that the comparison holds is the one taken at least a quarter period before it
    second = last_rise_before(table, "xhc.c180i", vdd, compared - period / 4)
    divided = all_edges(table, f"xhc.div{phase}", vdd)
    return {"divided": min(nearest(divided, first, period), nearest(divided, second, period)),
            "compared": nearest(all_edges(table, f"xhc.x{phase}", vdd), compared, period),
            "held": nearest(all_edges(table, f"xhc.r{phase}", vdd), closed, period)}


def judge(table, case, vdd):
    """Readings at the reference edge after the gated edge, with the margins and delays behind them."""
    period = case.period
    sampled = one_rise(table, "gclk", vdd)
    ph0 = last_rise_before(table, "ph0", vdd, sampled)
    if sampled - ph0 > period / 2:
        raise wave.WaveError("the gated edge is more than half a period after ph0")
    read = next((edge for edge in wave.crossings(table["time"], table["ref"], vdd / 2, "rise")
                 if edge > sampled), None)
    if read is None:
        raise wave.WaveError("no reference edge after the gated edge")
    for name in SAMPLERS:
        low = min(value for t, value in zip(table["time"], table[f"{name}.sp"]) if t > sampled)
        other = min(value for t, value in zip(table["time"], table[f"{name}.sn"]) if t > sampled)
        if min(low, other) > vdd / 2:
            raise wave.WaveError(f"sampler {name} did not evaluate")

    outputs = ("pd_late", "h90", "h270", "t90", "t270")
    levels = {name: wave.levels(table["time"], table[name], [read], vdd)[0] for name in outputs[1:]}
    # pd sits on its decision point at exact lock, so an unresolved reading is kept as 0.5
    try:
        levels["pd_late"] = wave.levels(table["time"], table["pd_late"], [read], vdd)[0]
    except wave.WaveError:
        levels["pd_late"] = 0.5
    moves = [edge for name in outputs for edge in all_edges(table, name, vdd) if edge > ph0]
    # the settling time counts from the last output that moved, so outputs that never move leave no
    # figure rather than a whole period
    if not moves:
        raise wave.WaveError("no detector or harmonic output moved after ph0, so nothing settled")
    result = dict(levels)
    result["pattern"] = (levels["h90"], levels["h270"], levels["t90"], levels["t270"])
    result["gate_delay"] = sampled - ph0
    result["settle"] = read - max(moves)
    result["margin_h90"] = nearest(all_edges(table, "ph90", vdd), sampled, period)
    result["margin_h270"] = nearest(all_edges(table, "ph270", vdd), sampled, period)
    result["margin_pd"] = nearest(all_edges(table, "d360", vdd), sampled, period)
    for phase in (90, 270):
        links = hcheck_margins(table, phase, vdd, period)
        result[f"margin_t{phase}"] = min(links.values())
        result[f"margin_t{phase}_divided"] = links["divided"]
    return result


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
    table = deck.simulate(case_deck(case, cor).replace("{table}", f"{case.name}.txt"), folder,
                          case.name, ["time"])
    return judge(table, case, cor["vdd"])


def detector_run(folder, cor, skew, frequency, tag, step=STEP):
    """pd's reading and the arrivals at one 360 skew from true lock, 50 % duty."""
    case = Case("lock", frequency, 0.5, skew=skew)
    text = case_deck(case, cor, step)
    name = f"detector_{tag}"
    table = deck.simulate(text.replace("{table}", f"{name}.txt"), folder, name, ["time"])
    vdd = cor["vdd"]
    sampled = one_rise(table, "gclk", vdd)
    ph0 = last_rise_before(table, "ph0", vdd, sampled)
    arrival = min(wave.crossings(table["time"], table["ph360"], vdd / 2, "rise"),
                  key=lambda edge: abs(edge - ph0))
    pin = min(wave.crossings(table["time"], table["d360"], vdd / 2, "rise"),
              key=lambda edge: abs(edge - sampled))
    late = wave.levels(table["time"], table["pd_late"], [sampled + 0.9 * case.period], vdd)[0]
    early = wave.levels(table["time"], table["pd_q"], [sampled + 0.9 * case.period], vdd)[0]
    if late == early:
        raise wave.WaveError(f"pd_q and pd_late agree at skew {skew / PS:.3f} ps")
    moves = [edge for name in ("pd_q", "pd_late") for edge in all_edges(table, name, vdd)
             if sampled < edge < sampled + 0.9 * case.period]
    return {"late": late, "arrival": arrival - ph0, "pin": pin - sampled, "gate_delay": sampled - ph0,
            "clock_to_output": max(moves) - sampled if moves else None,
            "settle": max(moves) - sampled if moves else 0.0}


def measure_detector(folder, cor=None, frequency=600e6, span=80 * PS, resolution=0.25 * PS, limit=14,
                     step=STEP, clock_to_output=True):
    """Offset (ph360 arrival against ph0 for a 50/50 pd), gate delay and, unless clock_to_output is
    false, pd clock to output."""
    if cor is None:
        cor = common.corner()
    elif isinstance(cor, str):
        cor = dict(common.CORNERS[cor], name=cor)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    early, late = -span, span
    ends = [detector_run(folder, cor, early, frequency, "early", step),
            detector_run(folder, cor, late, frequency, "late", step)]
    if ends[0]["late"] != 0 or ends[1]["late"] != 1:
        raise wave.WaveError("pd does not read early at the early end and late at the late end")
    # clock to output with the 360 edge a quarter period ahead, as far from the decision point as it gets
    if clock_to_output:
        ahead = detector_run(folder, cor, -0.25 / frequency, frequency, "ahead", step)
        if ahead["late"] != 0 or ahead["clock_to_output"] is None:
            raise wave.WaveError("pd did not read early with the 360 edge a quarter period ahead")
    runs = 2
    while late - early > resolution:
        if runs >= limit:
            raise wave.WaveError(f"bracket still {(late - early) / PS:.3g} ps after {runs} runs")
        middle = 0.5 * (early + late)
        found = detector_run(folder, cor, middle, frequency, f"run{runs}", step)
        if found["late"]:
            late, ends[1] = middle, found
        else:
            early, ends[0] = middle, found
        runs += 1
    found = {"offset_ps": 0.5 * (ends[0]["arrival"] + ends[1]["arrival"]) / PS,
             "offset_pin_ps": 0.5 * (ends[0]["pin"] + ends[1]["pin"]) / PS,
             "gate_delay_ps": ends[0]["gate_delay"] / PS,
             "resolve_ps": max(end["settle"] for end in ends) / PS}
    if clock_to_output:
        found["clock_to_output_ps"] = ahead["clock_to_output"] / PS
    return found


def hcheck_power(folder, cor, frequency=600e6):
    """hcheck supply power over the gated cycle, with en held low and with the sample window."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case = Case("lock", frequency, 0.5)
    start = START + GATED * case.period
    found = {}
    for name, enable in (("en_low", "vss"), ("window", "en")):
        measure = [f"meas tran hcheck_current avg i(vhc) from={start:.6e} to={start + case.period:.6e}"]
        text = case_deck(case, cor, extra=measure, hcheck_enable=enable)
        log = common.run_ngspice(text.replace("{table}", f"power_{name}.txt"), folder, f"power_{name}")
        # ngspice prints the measure's interval after the value
        match = re.search(r"^\s*hcheck_current\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise wave.WaveError(f"no hcheck_current in the power run {name}")
        found[f"hcheck_{name}_uw"] = -float(match.group(1)) * cor["vdd"] * 1e6
    return found


def short_cases(widening=WIDENING):
    return [Case(kind, frequency, duty, widening) for kind, frequency, duty in SHORT_CASES]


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
        print(f"{case.name}_margin_ps = {kind_margin(case.kind, result) / PS:.1f}")
        print(f"{case.name}_settle_ps = {result['settle'] / PS:.1f}")
        if pattern_wrong(case.kind, result["pattern"]):
            failures.append(f"{case.name}: pattern {result['pattern']} does not tell it from true lock")
    return rows, failures


def summary(rows, expected):
    """Worst margins of each kind and the wrong patterns, which stand only when every case ran."""
    figures = {}
    if rows:
        for kind, margin in worst_by_kind(rows).items():
            figures[f"margin_{kind}_ps"] = margin / PS
        checked = [(kind, result) for kind, result in rows if kind in ("lock", "2t")]
        for kind, margin in worst_by_kind(checked, divided_margin).items():
            figures[f"margin_{kind}_divided_ps"] = margin / PS
        figures["wrong_patterns"] = sum(pattern_wrong(kind, result["pattern"]) for kind, result in rows)
        figures["gate_delay_max_ps"] = max(result["gate_delay"] for _, result in rows) / PS
        figures["settle_min_ps"] = min(result["settle"] for _, result in rows) / PS
    figures["failed_cases"] = expected - len(rows)
    if figures["failed_cases"]:
        figures.pop("wrong_patterns", None)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="every case over the band and 40, 50 and 60 %% duty instead of the short cases")
    parser.add_argument("--detector", action="store_true", help="add the offset bisection and hcheck power")
    parser.add_argument("--widening", type=float, default=WIDENING / PS, help="pulse widening a stage, ps")
    parser.add_argument("--kinds", default=",".join(KINDS), help="case kinds of the sweep, comma separated")
    args = parser.parse_args(argv)
    cor = common.corner()
    widening = args.widening * PS
    folder = deck.run_folder("sampler")
    if widening != WIDENING:
        folder = folder / f"widening{args.widening:g}"
        folder.mkdir(parents=True, exist_ok=True)
    if args.sweep:
        kinds = [kind for kind in args.kinds.split(",") if kind]
        selected = cases(cor["name"], widening, kinds)
    else:
        selected = short_cases(widening)

    started = clock.monotonic()
    rows, failures = run_cases(selected, folder, cor)
    figures = summary(rows, len(selected))
    if args.detector:
        try:
            figures.update(measure_detector(folder / "detector", cor))
            figures.update(hcheck_power(folder / "power", cor))
            # a reading at the 50/50 point must settle within half a period at 600 MHz
            if figures["resolve_ps"] > 0.5 / 600e6 / PS:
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
