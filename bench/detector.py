"""The detector and the harmonic check on four phase buffers fed as by a line at true lock and at
harmonics: the deck of a case, its readings and the offset bisection."""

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

WIDENING = 15 * PS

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
