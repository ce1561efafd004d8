"""Stage bench: one stage in the line and the whole line, loaded as in the core, the code entering
through codecap."""

import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BenchError  # noqa: E402

CELLS = ["inbuf", "stage", "pbuf", "saff", "div8", "codecap"]
PARENTS = ["line", "vref"]
PHASES = (0, 90, 180, 270, 360)
FINE_CODES = 32
COARSE_CODES = 16
TOP_FINE = FINE_CODES - 1
EDGE = 100e-12
TMAX = 5e-12
START = 0.2e-9
PRELOAD_LOW = 0.4e-9
PRELOAD_GAP = 1.0e-9
T600 = 1 / 600e6
T300 = 1 / 300e6

# stage estimates (offset, cell, fine span in ns) that set the length of each transient, about 10 %
# over the schematic's stage at fine 0 and 20 % over the largest line; the edge counts of the line's
# trains and the register check of one stage's train catch an estimate that is short
ESTIMATES = {"tt": (0.26, 0.105, 0.17), "ss": (0.36, 0.135, 0.22), "ff": (0.20, 0.075, 0.13)}


class Waveforms:
    """Columns of an ngspice wrdata file: a time and a value column a vector, or one time column
    followed by the values (wr_singlescale)."""

    def __init__(self, path, names):
        path = Path(path)
        if not path.exists():
            raise BenchError(f"no waveform file {path}")
        rows = []
        width = None
        for number, line in enumerate(path.read_text().splitlines(), 1):
            parts = line.split()
            if not parts:
                continue
            if width is None:
                if len(parts) not in (2 * len(names), len(names) + 1) or len(names) == 1 and len(parts) != 2:
                    raise BenchError(f"{path}:{number}: {len(parts)} columns for {len(names)} vectors")
                width = len(parts)
            if len(parts) != width:
                raise BenchError(f"{path}:{number}: {len(parts)} columns, expected {width}")
            try:
                rows.append([float(part) for part in parts])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number") from None
        if len(rows) < 3:
            raise BenchError(f"{path}: too few points")
        self.time = [row[0] for row in rows]
        if width == 2 * len(names):
            self.values = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}
        else:
            self.values = {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}

    def __getitem__(self, name):
        if name not in self.values:
            raise BenchError(f"no vector {name}")
        return self.values[name]


def crossings(time, values, level, direction):
    """Interpolated times where values cross level, rising or falling."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    if len(time) != len(values) or len(time) < 2:
        raise BenchError("waveform of unequal or short length")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if direction == "rise" and before < level <= after or direction == "fall" and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def first_after(edges, when):
    for edge in edges:
        if edge > when:
            return edge
    raise BenchError(f"no edge after {when:.4g}")


def last_before(edges, when):
    earlier = [edge for edge in edges if edge <= when]
    if not earlier:
        raise BenchError(f"no edge before {when:.4g}")
    return earlier[-1]


def edge_delay(time, start, end, level, after=0.0):
    """First rising edge of start after a time, to the first rising edge of end after it."""
    launch = first_after(crossings(time, start, level, "rise"), after)
    return first_after(crossings(time, end, level, "rise"), launch) - launch


def gray(value):
    return value ^ (value >> 1)


def gray_to_binary(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


def code_bits(code, vernier=0):
    """Levels (0 or 1) of c0..c12 for a binary code (coarse * 32 + fine) and the vernier bits."""
    if not 0 <= code < FINE_CODES * COARSE_CODES or not 0 <= vernier < 16:
        raise ValueError(f"code {code} vernier {vernier}")
    fine, coarse = code % FINE_CODES, code // FINE_CODES
    return ([(fine >> bit) & 1 for bit in range(5)] + [(gray(coarse) >> bit) & 1 for bit in range(4)]
            + [(vernier >> bit) & 1 for bit in range(4)])


def step_up(code):
    """The sequencer's next code up: fine 31 wraps to fine 4 of the next band."""
    coarse, fine = divmod(code, FINE_CODES)
    if fine < TOP_FINE:
        return code + 1
    if coarse == COARSE_CODES - 1:
        raise ValueError("no code above the top")
    return (coarse + 1) * FINE_CODES + 4


def step_down(code):
    """The sequencer's next code down: fine 0 wraps to fine 27 of the band below."""
    coarse, fine = divmod(code, FINE_CODES)
    if fine:
        return code - 1
    if not coarse:
        raise ValueError("no code below the bottom")
    return (coarse - 1) * FINE_CODES + TOP_FINE - 4


# delay table

def band_overlaps(table):
    """Overlap of each band n with band n + 1 in fine codes of band n + 1: (F - c) / (F / 31)."""
    overlaps = {}
    for coarse in range(COARSE_CODES - 1):
        keys = [coarse * FINE_CODES, coarse * FINE_CODES + TOP_FINE,
                (coarse + 1) * FINE_CODES, (coarse + 1) * FINE_CODES + TOP_FINE]
        if not all(key in table for key in keys):
            continue
        low_start, low_end, high_start, high_end = (table[key] for key in keys)
        step = (high_end - high_start) / TOP_FINE
        if step <= 0:
            raise BenchError(f"band {coarse + 1} is not monotonic")
        overlaps[coarse] = (low_end - high_start) / step
    if not overlaps:
        raise BenchError("no pair of adjacent bands measured")
    return overlaps


def least_overlap_pair(table):
    """The lower band of the adjacent pair with the least overlap."""
    overlaps = band_overlaps(table)
    return min(overlaps, key=lambda coarse: (overlaps[coarse], coarse))


def pair_codes(coarse):
    """Codes that give the overlap of bands coarse and coarse + 1: both ends of each band, as
    band_overlaps takes them."""
    if not 0 <= coarse < COARSE_CODES - 1:
        raise BenchError(f"no band above band {coarse}")
    return [coarse * FINE_CODES, coarse * FINE_CODES + TOP_FINE, (coarse + 1) * FINE_CODES,
            (coarse + 1) * FINE_CODES + TOP_FINE]


def coarse_cells(table):
    """Per-stage coarse cell delay of each band step, from the fine-0 codes of the line."""
    cells = {}
    for coarse in range(COARSE_CODES - 1):
        low, high = coarse * FINE_CODES, (coarse + 1) * FINE_CODES
        if low in table and high in table:
            cells[coarse] = (table[high] - table[low]) / 4
    if not cells:
        raise BenchError("no coarse step measured")
    return cells


def fine_lsb(table):
    """Mean line fine step over the measured bands."""
    steps = [(table[coarse * FINE_CODES + TOP_FINE] - table[coarse * FINE_CODES]) / TOP_FINE
             for coarse in range(COARSE_CODES)
             if coarse * FINE_CODES in table and coarse * FINE_CODES + TOP_FINE in table]
    if not steps:
        raise BenchError("no band measured at both ends")
    return sum(steps) / len(steps)


WEIGHT_BANDS = (2, 12)
CHECK_CODES = (5 * 32 + 21, 9 * 32 + 10, 14 * 32 + 27)


def table_points():
    """Codes the full table is built from: both ends of every band and each fine bit alone in two bands."""
    codes = []
    for coarse in range(COARSE_CODES):
        codes += [coarse * FINE_CODES, coarse * FINE_CODES + TOP_FINE]
    for coarse in WEIGHT_BANDS:
        codes += [coarse * FINE_CODES + (1 << bit) for bit in range(5)]
    return codes


def bit_shares(table):
    """Each fine bit's share of its band's span, linear in the band number between the weight bands."""
    shares = {}
    for coarse in WEIGHT_BANDS:
        base = coarse * FINE_CODES
        needed = [base, base + TOP_FINE] + [base + (1 << bit) for bit in range(5)]
        if not all(code in table for code in needed):
            raise BenchError(f"band {coarse} lacks a fine weight code")
        span = table[base + TOP_FINE] - table[base]
        if span <= 0:
            raise BenchError(f"band {coarse} is not monotonic")
        shares[coarse] = [(table[base + (1 << bit)] - table[base]) / span for bit in range(5)]
    return shares


def interpolate_table(table):
    """Line delay of all 512 codes from the band ends and the fine weights of two bands."""
    shares = bit_shares(table)
    low, high = WEIGHT_BANDS
    full = {}
    for coarse in range(COARSE_CODES):
        base = coarse * FINE_CODES
        if base not in table or base + TOP_FINE not in table:
            raise BenchError(f"band {coarse} not measured at both ends")
        span = table[base + TOP_FINE] - table[base]
        position = (coarse - low) / (high - low)
        weights = [span * (shares[low][bit] + position * (shares[high][bit] - shares[low][bit]))
                   for bit in range(5)]
        # the weights of a band need not add up to its span; spread the rest over the bits by weight
        rest = span - sum(weights)
        total = sum(1 << bit for bit in range(5))
        weights = [weight + rest * (1 << bit) / total for bit, weight in enumerate(weights)]
        for fine in range(FINE_CODES):
            full[base + fine] = table[base] + sum(weights[bit] for bit in range(5) if fine >> bit & 1)
    return full


def residual(full, measured):
    """Largest difference between the interpolated and the measured codes, in the table's unit."""
    if not measured:
        raise BenchError("no check code measured")
    return max(abs(full[code] - value) for code, value in measured.items())


# decks

def corner_estimate(cor):
    return ESTIMATES.get(cor["name"], ESTIMATES["ss"])


def stage_estimate(cor, code):
    offset, cell, span = corner_estimate(cor)
    coarse, fine = divmod(code, FINE_CODES)
    return (offset + coarse * cell + fine * span / TOP_FINE) * 1e-9


def line_estimate(cor, code):
    return 4 * stage_estimate(cor, code)


def base_lines(cor, title, source, code_sources):
    """The line between inbuf and the phase loads, div8 and codecap on the clock, and the code
    entering stage 1 through codecap with its enable held."""
    lines = [title] + common.header_lines(cor) + common.netlist_lines(CELLS) + common.parent_lines(PARENTS)
    lines += [
        ".option method=trap klu",
        "vsup vdd 0 {vdd}",
        source,
        "rsrc src ref 50",
        "xin ref clk vdd 0 inbuf",
        "cwclk clk 0 6f",
        "xdiv8 clk clk_loop load sample vdd 0 div8",
    ]
    lines += enable_lines()
    lines += [
        "xcodecap clk en " + " ".join(f"d{bit}" for bit in range(13)) + " "
        + " ".join(f"c{bit}" for bit in range(13)) + " vdd 0 codecap",
    ]
    lines += [f"cwc{bit} c{bit} 0 3f" for bit in range(13)]
    lines.append("xline clk ph0 ph90 ph180 ph270 ph360 " + " ".join(f"c{bit}" for bit in range(13)) + " vdd 0 line")
    # each phase buffer drives 40 fF and one sampler input, idle with its clock low
    lines.append("xvref vmid vdd 0 vref")
    for phase in PHASES:
        lines += [f"xcl{phase} ph{phase} 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4",
                  f"xsa{phase} 0 ph{phase} vmid sq{phase} sqb{phase} vdd 0 saff"]
    lines += code_sources
    return lines


def clock_points(vdd, edges):
    """PWL points of a clock that starts high, from (falling, rising) 50 % times with EDGE ramps."""
    points = [f"0 {vdd}"]
    last = 0.0
    for fall, rise in edges:
        if fall - EDGE / 2 <= last or rise - fall <= EDGE:
            raise BenchError("clock edges out of order")
        points += [f"{fall - EDGE / 2:.6g} {vdd}", f"{fall + EDGE / 2:.6g} 0",
                   f"{rise - EDGE / 2:.6g} 0", f"{rise + EDGE / 2:.6g} {vdd}"]
        last = rise + EDGE / 2
    return points


def clock_cycles(periods, duty, start=START):
    """(falling, rising) 50 % times of cycles with the given periods, each starting with its fall."""
    edges = []
    fall = start + EDGE / 2
    for period in periods:
        edges.append((fall, fall + (1 - duty) * period))
        fall += period
    return edges


def code_sources(vdd, changes):
    """Codecap's d pins from [(time, code, vernier)], the first at time 0, each driven through the kit
    buffer that the logic drives it with."""
    levels = [code_bits(code, vernier) for _, code, vernier in changes]
    sources = []
    for bit in range(13):
        points = [f"0 {levels[0][bit] * vdd}"]
        for (when, _, _), before, after in zip(changes[1:], levels, levels[1:]):
            points.append(f"{when - EDGE / 2:.6g} {before[bit] * vdd} {when + EDGE / 2:.6g} {after[bit] * vdd}")
        sources += [f"vd{bit} d{bit}_a 0 pwl({' '.join(points)})", buffer_line(f"d{bit}")]
    return sources


KIT_BUFFER = "sky130_fd_sc_hd__buf_2"
# the copy of the kit cells that lock.std_cells writes into a run folder
KIT_FILE = "stdcells.spice"


def buffer_line(pin):
    return f"xb{pin} {pin}_a 0 0 vdd vdd {pin} {KIT_BUFFER}"


def enable_lines():
    """Codecap's enable held high through a kit buffer, and the buffer's cell, which run_deck writes
    beside the deck."""
    return [f".include {KIT_FILE}", "ven en_a 0 {vdd}", buffer_line("en")]


def run_deck(text, folder, name):
    """One ngspice run of a stage deck, with the kit cells it includes."""
    import lock

    lock.std_cells(folder, (KIT_BUFFER,))
    return common.run_ngspice(text, folder, name)


def high_input_nodesets(vdd):
    """Operating-point guesses with the line input high, which the longest codes need."""
    guesses = [("clk", vdd)]
    for stage in range(1, 5):
        inner = f"xline.xs{stage}"
        guesses += [(f"{inner}.t{tap}", vdd) for tap in range(1, 17)]
        guesses += [(f"{inner}.xd{cell}.mid", 0) for cell in range(1, 17)]
        guesses += [(f"xline.o{stage}", vdd), (f"{inner}.mout", 0), (f"{inner}.clk", vdd)]
    return [".nodeset " + " ".join(f"v({node})={level}" for node, level in guesses[start:start + 8])
            for start in range(0, len(guesses), 8)]


def control(stop, vectors, name, saved=True, tmax=TMAX):
    # without a save ngspice keeps every node of the run in memory, which took 13 % more CPU on the
    # one-stage train at ss for the same waveforms
    kept = ["save " + " ".join(f"v({vector})" for vector in vectors)] if saved else []
    return [".control", "set num_threads=1", "set wr_singlescale"] + kept + [f"tran 1p {stop:.6g} 0 {tmax:.6g}",
            f"wrdata {name} " + " ".join(f"v({vector})" for vector in vectors), "quit", ".endc", ".end"]


TRAIN_PERIOD = 2.4e-9
# bench stage's own trains step at most 6 ps, which moved the overlap by 0.04 codes on one stage and
# 0.02 on the line at ss against 5 ps, for 15 % fewer time points; 7 ps moved the one-stage overlap
# by 0.06 codes
TRAIN_TMAX = 6e-12


def train_period(cor, code):
    """Clock period for measuring a code: half of it must outlast the shrink of a pulse along the
    line, about 600 ps over the longest line at ss."""
    return max(TRAIN_PERIOD, 1.2e-9 + 0.25 * line_estimate(cor, code))


def chain(points):
    """Points in code order, with a code inserted wherever the coarse code would move by more
    than one, so every change on the way is a fine change or one coarse step: [(code, vernier,
    measured)]."""
    ordered = sorted(dict.fromkeys(points))
    steps = []
    for code, vernier in ordered:
        if steps:
            last = steps[-1][0] // FINE_CODES
            for coarse in range(last + 1, code // FINE_CODES):
                steps.append((coarse * FINE_CODES + code % FINE_CODES, vernier, False))
        steps.append((code, vernier, True))
    return steps


def codecap_nodesets(code, vernier, vdd, prefix=""):
    """Operating-point guesses that put both of codecap's latches at the first code of a run; prefix
    names the instance that holds codecap and its outputs, if any."""
    guesses = []
    for bit, level in enumerate(code_bits(code, vernier)):
        guesses += [(f"{prefix}xcodecap.xb{bit}.m", level * vdd), (f"{prefix}xcodecap.xb{bit}.mb", (1 - level) * vdd),
                    (f"{prefix}xcodecap.xb{bit}.s", (1 - level) * vdd), (f"{prefix}c{bit}", level * vdd)]
    return [".nodeset " + " ".join(f"v({node})={level}" for node, level in guesses[start:start + 8])
            for start in range(0, len(guesses), 8)]


def train_deck(cor, steps):
    """A clock whose every rising edge loads the next code into codecap. Each stage takes the code
    right after the edge has passed it, so the edge that follows crosses the line at that code.
    A short pulse first loads the first code, and the train starts once that pulse has left the
    line at any code, so the operating point's code does not matter; the first two train edges
    measure the same code."""
    vdd = cor["vdd"]
    periods = [train_period(cor, code) for code, _, _ in steps]
    first = START + EDGE / 2
    start = first + PRELOAD_LOW + line_estimate(cor, FINE_CODES * COARSE_CODES - 1) + 0.5e-9
    train = clock_cycles([max(periods[max(index - 1, 0):index + 2]) for index in range(len(steps) + 1)], 0.5,
                         start)
    changes = [(0, steps[0][0], steps[0][1])]
    for index in range(1, len(steps)):
        changes.append(((train[index - 1][1] + train[index][0]) / 2, steps[index][0], steps[index][1]))
    source = f"vsrc src 0 pwl({' '.join(clock_points(vdd, [(first, first + PRELOAD_LOW)] + train))})"
    lines = base_lines(cor, "stage code sweep", source, code_sources(vdd, changes))
    lines += high_input_nodesets(vdd) + codecap_nodesets(steps[0][0], steps[0][1], vdd)
    longest = max(line_estimate(cor, code) for code, _, _ in steps[-3:])
    stop = train[-1][1] + EDGE + longest + 0.3e-9
    lines += control(stop, ["ph0", "ph360"], "train.txt")
    return "\n".join(lines) + "\n", train


FIRST_EDGE_TOLERANCE = 7e-12


def train_delays(wave, vdd, steps, edges, start="ph0", end="ph360", low=0.3 * TRAIN_PERIOD, lead=0):
    """Delay of each train edge, pairing the n-th rising edge of start with the n-th of end from
    the train's first falling edge on; every low pulse on end must last at least low. The first
    lead edges only settle the line at the first code. Returns {(code, vernier): delay} of the
    measured steps."""
    level = vdd / 2
    begin = edges[0][0]
    starts = [edge for edge in crossings(wave.time, wave[start], level, "rise") if edge > begin]
    ends = [edge for edge in crossings(wave.time, wave[end], level, "rise") if edge > begin]
    count = len(edges)
    if len(starts) != count or len(ends) != count:
        raise BenchError(f"{len(starts)} edges on {start} and {len(ends)} on {end} for {count} input edges"
                         + (f", the last on {end} at {ends[-1] * 1e9:.3f} ns" if ends else ""))
    falls = crossings(wave.time, wave[end], level, "fall")
    delays = [stop - launch for launch, stop in zip(starts, ends)]
    for stop in ends[1:]:
        if stop - last_before(falls, stop) < low:
            raise BenchError(f"the low pulse before {stop * 1e9:.3f} ns on {end} shrank below "
                             f"{low * 1e12:.0f} ps")
    if min(delays) <= 0:
        raise BenchError(f"an edge on {end} came before its edge on {start}")
    # a code that did not load moves its edge by at least one line LSB (14 ps at ff); the first edge
    # after the long preload low can differ by a few ps (5.1 ps on a 6.57 ns code at ss)
    if abs(delays[lead] - delays[lead + 1]) > FIRST_EDGE_TOLERANCE:
        raise BenchError(f"the first code did not hold: its edges took "
                         f"{delays[lead] * 1e9:.4f} and {delays[lead + 1] * 1e9:.4f} ns")
    return {(code, vernier): delays[lead + index + 1]
            for index, (code, vernier, measured) in enumerate(steps) if measured}


def sweep(points, folder, cor=None, jobs=1):
    """Rising-edge line delay (ns) for (code, vernier) points, split into jobs runs of about equal
    simulated time that run one after another."""
    cor = cor or common.corner()
    folder = Path(folder)
    ordered = sorted(dict.fromkeys(points))
    if not ordered:
        raise BenchError("no code to measure")
    cost = [train_period(cor, code) for code, _ in ordered]
    share = sum(cost) / max(jobs, 1)
    groups, total = [[]], 0.0
    for point, weight in zip(ordered, cost):
        if total >= share * len(groups) and len(groups) < jobs:
            groups.append([])
        groups[-1].append(point)
        total += weight
    result = {}
    for index, group in enumerate(group for group in groups if group):
        steps = chain(group)
        part = folder / f"sweep{index}"
        part.mkdir(parents=True, exist_ok=True)
        text, edges = train_deck(cor, steps)
        run_deck(text, part, "sweep")
        wave = Waveforms(part / "train.txt", ["ph0", "ph360"])
        try:
            delays = train_delays(wave, cor["vdd"], steps, edges)
        except BenchError as error:
            raise BenchError(f"sweep {index}: {error}") from None
        result.update({key: delay * 1e9 for key, delay in delays.items()})
    return result


# at ss and 25 C codecap missed a 0.4 ns preload low and kept the operating point's code 0 until the
# first train edge, which then stepped every stage up while its input was high
LINE_PRELOAD_LOW = T600 / 2


def drop_train_deck(cor, steps, tmax=TMAX):
    """A train on the line whose codes are read on steps [(code, vernier, measured)] with one lead
    edge: a preload pulse that loads the first code and leaves the line before the train starts, two
    edges at the first code, then every step loaded one edge ahead of the edge that reads it. Every
    step to a lower code is a clean step down in every stage, because the tap it selects is still
    high when the select changes. The pulse after such a loading edge is held high until that edge
    has left the line at the old code, so the falling edge behind it, at the new code, cannot catch it
    up."""
    vdd = cor["vdd"]
    codes = [code for code, _, _ in steps]
    first = START + EDGE / 2
    # the operating point need not hold the first code in every stage (at tt the line ran near code
    # 0 until the preload), and a 0.4 ns preload vanished on the way at ff, so the train waits
    start = first + LINE_PRELOAD_LOW + line_estimate(cor, FINE_CODES * COARSE_CODES - 1) + 0.5e-9
    train = []
    fall = start
    for edge in range(len(steps) + 2):
        # edge n reads step n - 2 and loads step n - 1
        period = max(train_period(cor, codes[index])
                     for index in range(max(edge - 2, 0), min(edge, len(steps) - 1) + 1))
        rise = fall + period / 2
        train.append((fall, rise))
        high = period / 2
        loaded = edge - 1
        if 1 <= loaded < len(steps) and codes[loaded] < codes[loaded - 1]:
            # a falling input edge at 22.51 ns stopped a tt run on 'timestep too small' at that corner
            # of the source, and the same run 1.3 ps later went through
            high += line_estimate(cor, codes[loaded - 1]) - line_estimate(cor, codes[loaded]) + 1.3e-12
        fall = rise + high
    changes = [(0, steps[0][0], steps[0][1])]
    for index in range(1, len(steps)):
        if steps[index][:2] != steps[index - 1][:2]:
            changes.append(((train[index][1] + train[index + 1][0]) / 2, steps[index][0], steps[index][1]))
    source = f"vsrc src 0 pwl({' '.join(clock_points(vdd, [(first, first + LINE_PRELOAD_LOW)] + train))})"
    lines = base_lines(cor, "line reads", source, code_sources(vdd, changes))
    lines += high_input_nodesets(vdd) + codecap_nodesets(steps[0][0], steps[0][1], vdd)
    stop = train[-1][1] + EDGE + line_estimate(cor, codes[-1]) + 0.3e-9
    lines += control(stop, ["ph0", "ph360"], "train.txt", tmax=tmax)
    return "\n".join(lines) + "\n", train


def drop_steps(codes):
    """Steps of one line train for codes that include 0 and 511: code 511 first, the others in
    ascending order one coarse step at a time, and code 0 last. Neither the edge that reads 511 nor
    the one that reads the last middle code loads the jump down after it, because at ff the edge
    that loaded code 0 came 15 ps earlier than the one before it, more than a line LSB, as the
    stages switched behind it."""
    top = FINE_CODES * COARSE_CODES - 1
    if 0 not in codes or top not in codes:
        raise BenchError("a line train reads codes 0 and 511")
    middle = [(code, 0) for code in sorted(set(codes) - {0, top})]
    steps = [(top, 0, True), (top, 0, False)]
    if middle:
        steps += chain(middle)
        steps.append((steps[-1][0], 0, False))
    return steps + [(0, 0, True)]


def line_reads(codes, folder, cor=None, tmax=TMAX):
    """Rising-edge line delay (ns) at codes 0, 511 and the given codes, in one run."""
    cor = cor or common.corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = drop_steps(set(codes) | {0, FINE_CODES * COARSE_CODES - 1})
    text, edges = drop_train_deck(cor, steps, tmax)
    run_deck(text, folder, "reads")
    delays = train_delays(Waveforms(folder / "train.txt", ["ph0", "ph360"]), cor["vdd"], steps, edges, lead=1)
    return {code: delays[(code, 0)] * 1e9 for code, _, measured in steps if measured}


def measure_line(codes, folder, vernier=0, jobs=1):
    """Line delay in ns for each binary code at the current corner, measured in folder."""
    measured = sweep([(code, vernier) for code in codes], folder, jobs=jobs)
    return {code: measured[(code, vernier)] for code in codes}


def full_table(folder, jobs=1, cor=None):
    """Line delay in ns of all 512 codes, interpolated from the band ends and two bands' fine weights."""
    measured = sweep([(code, 0) for code in table_points()], folder, cor, jobs)
    return interpolate_table({code: delay for (code, _), delay in measured.items()})


# one stage in the line

STAGE_HIGH = 0.7e-9
SHRINK = 0.15
STAGE_GAP = 0.15e-9
# the line runs at half a 600 MHz period or longer, and a shorter low time moved fine 31 by 6 ps at tt
STAGE_LOW = T600 / 2


def stage_lines(cor, title, source, code_sources, fed):
    """Stage xs1 with the next stage xs2, which takes xs1's code, as its load. Fed, xs1 is the line's
    stage 2: stage xs0 takes the code from codecap and drives xs1, because the inner stages take the
    slow edge of the fine node ahead of them. Otherwise xs1 is stage 1, on the clock with codecap and
    div8. Every stage node carries a phase buffer into 40 fF."""
    first = "in" if fed else "clk"
    lines = [title] + common.header_lines(cor) + common.netlist_lines(CELLS)
    lines += [
        ".option method=trap klu",
        "vsup vdd 0 {vdd}",
        source,
        "rsrc src ref 50",
        "xin ref clk vdd 0 inbuf",
        "cwclk clk 0 6f",
    ]
    lines += enable_lines()
    lines += [
        "xcodecap clk en " + " ".join(f"d{bit}" for bit in range(13)) + " "
        + " ".join(f"c{bit}" for bit in range(13)) + " vdd 0 codecap",
    ]
    lines += [f"cwc{bit} c{bit} 0 3f" for bit in range(13)]
    codes = [f"c{bit}" for bit in range(13)]
    if fed:
        # xs0 drives xs1 as stage 1 drives stage 2, so xs1 takes the slow edge of a fine node at its
        # own code and vernier bit; a fine block on an inverter in its place read fine spans 11 % short
        lines += ["xs0 clk in " + " ".join(codes) + " " + " ".join(f"k0_{bit}" for bit in range(13)) + " vdd 0 stage",
                  "cwin in 0 3f"] + [f"cwk0_{bit} k0_{bit} 0 3f" for bit in range(13)]
        codes = [f"k0_{bit}" for bit in range(13)]
    else:
        lines.append("xdiv8 clk clk_loop load sample vdd 0 div8")
    rotated = [f"k1_{bit}" for bit in (0, 1, 2, 3, 4, 5, 6, 7, 8, 10, 11, 12, 9)]
    lines += [
        f"xs1 {first} o1 " + " ".join(codes) + " "
        + " ".join(f"k1_{bit}" for bit in range(13)) + " vdd 0 stage",
        "xs2 o1 o2 " + " ".join(rotated) + " " + " ".join(f"k2_{bit}" for bit in range(13)) + " vdd 0 stage",
        "cwo1 o1 0 3f",
        "cwo2 o2 0 3f",
    ]
    lines += [f"cwk{stage}_{bit} k{stage}_{bit} 0 3f" for stage in (1, 2) for bit in range(13)]
    # the idle samplers of the line are left out, since they load only the phase buffers' outputs
    for index, node in enumerate((first, "o1", "o2")):
        lines += [f"xpb{index} {node} p{index} vdd 0 pbuf",
                  f"xcl{index} p{index} 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4"]
    lines += code_sources
    return lines


def stage_nodesets(code, vernier, vdd, stages=("xs1", "xs2")):
    """Operating-point guesses with the stage inputs high, and codecap at the first code."""
    guesses = [("clk", vdd)]
    for inner in stages:
        guesses += [(f"{inner}.t{tap}", vdd) for tap in range(1, 17)]
        guesses += [(f"{inner}.xd{cell}.mid", 0) for cell in range(1, 17)]
        guesses += [(f"{inner}.mout", 0), (f"{inner}.clk", vdd)]
    guesses += [("o1", vdd), ("o2", vdd)]
    lines = [".nodeset " + " ".join(f"v({node})={level}" for node, level in guesses[start:start + 8])
             for start in range(0, len(guesses), 8)]
    return lines + codecap_nodesets(code, vernier, vdd)


def stage_low(cor, steps, index):
    """Low time ahead of train edge index. Its falling edge crosses the stages at the code of the edge
    before, and every stage latch must have shut on it before the next code arrives, so the low time
    outlasts a stage's delay at the neighbouring codes, and half a 600 MHz period."""
    codes = [code for code, _, _ in steps[max(index - 2, 0):index + 1]]
    return max(STAGE_LOW, max(stage_estimate(cor, code) for code in codes) + STAGE_GAP)


STAGE_VECTORS = ["p0", "p1", "xs1.mout", "xs2.mout"] + [f"k1_{bit}" for bit in range(13)] + [
    f"k2_{bit}" for bit in range(9)]


def stage_high(cor, steps, index, high=STAGE_HIGH):
    """High time after train edge index. A high pulse shrinks in every cell it crosses, because the
    cells fall slower than they rise (about 19 ps a cell at ss), and it crosses three stages."""
    _, cell, _ = corner_estimate(cor)
    coarse = max(code // FINE_CODES for code, _, _ in steps[max(index - 1, 0):index + 1])
    return high + 3 * SHRINK * coarse * cell * 1e-9


def stage_train_deck(cor, steps, saved=True, high=STAGE_HIGH, tmax=TMAX):
    """The train of train_deck on xs0 to xs2: a short pulse loads the first code, and every rising
    edge of the train loads the next one. With the input high the stage latches are open, so the
    operating point holds the first code and the preload only waits for three stages at that code."""
    vdd = cor["vdd"]
    first = START + EDGE / 2
    start = first + PRELOAD_LOW + 3 * stage_estimate(cor, steps[0][0]) + 0.5e-9
    train = []
    fall = start
    for index in range(len(steps) + 1):
        rise = fall + stage_low(cor, steps, index)
        train.append((fall, rise))
        fall = rise + stage_high(cor, steps, index, high)
    changes = [(0, steps[0][0], steps[0][1])]
    for index in range(1, len(steps)):
        changes.append(((train[index - 1][1] + train[index][0]) / 2, steps[index][0], steps[index][1]))
    source = f"vsrc src 0 pwl({' '.join(clock_points(vdd, [(first, first + PRELOAD_LOW)] + train))})"
    lines = stage_lines(cor, "one stage code sweep", source, code_sources(vdd, changes), True)
    lines += stage_nodesets(steps[0][0], steps[0][1], vdd, ("xs0", "xs1", "xs2"))
    longest = max(stage_estimate(cor, code) for code, _, _ in steps[-3:])
    stop = train[-1][1] + EDGE + 3 * longest + 0.3e-9
    lines += control(stop, STAGE_VECTORS, "train.txt", saved, tmax)
    return "\n".join(lines) + "\n", train


def level_at(time, values, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise BenchError(f"no level at {when:.4g}")


REGISTER_LEAD = 10e-12


def check_registers(wave, vdd, steps, edges, mout, nodes, width):
    """Each train edge must meet the code of its step in a stage register: the register's outputs are
    read just before the edge reaches the mux output, where the latch opens. The first two edges
    take the first step."""
    begin = edges[0][0]
    falls = [edge for edge in crossings(wave.time, wave[mout], vdd / 2, "fall") if edge > begin]
    if len(falls) != len(edges):
        raise BenchError(f"{len(falls)} edges on {mout} for {len(edges)} input edges")
    expected = [steps[0]] + list(steps)
    for index, (when, (code, vernier, _)) in enumerate(zip(falls, expected)):
        read = [int(level_at(wave.time, wave[node], when - REGISTER_LEAD) > vdd / 2) for node in nodes]
        if read != code_bits(code, vernier)[:width]:
            raise BenchError(f"edge {index} met {read} in {nodes[0].split('_')[0]} for code {code} "
                             f"vernier {vernier}")


def stage_sweep(points, folder, cor=None, saved=True, high=STAGE_HIGH, tmax=TMAX):
    """Rising-edge delay (ns) of one stage in the line for (code, vernier) points, from the phase
    buffer on its input to the one on its output, in one run. The stage uses vernier bit 0. saved
    (the default) keeps only the vectors that are read, and high is the train's high time at coarse 0."""
    cor = cor or common.corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ordered = sorted(dict.fromkeys(points))
    if not ordered:
        raise BenchError("no code to measure")
    steps = chain(ordered)
    text, edges = stage_train_deck(cor, steps, saved, high, tmax)
    run_deck(text, folder, "stage")
    wave = Waveforms(folder / "train.txt", STAGE_VECTORS)
    vdd = cor["vdd"]
    check_registers(wave, vdd, steps, edges, "xs1.mout", [f"k1_{bit}" for bit in range(13)], 13)
    check_registers(wave, vdd, steps, edges, "xs2.mout", [f"k2_{bit}" for bit in range(9)], 9)
    low = 0.5 * min(rise - fall for fall, rise in edges)
    delays = train_delays(wave, vdd, steps, edges, "p0", "p1", low)
    return {key: delay * 1e9 for key, delay in delays.items()}


def band_points():
    """Fine 0 and fine 31 of every band."""
    return [coarse * FINE_CODES + fine for coarse in range(COARSE_CODES) for fine in (0, TOP_FINE)]


def weight_points():
    """Codes the model's table is built from: fine 0 of every band, and each fine bit alone and fine 31
    in the two weight bands."""
    codes = [coarse * FINE_CODES for coarse in range(COARSE_CODES)]
    for coarse in WEIGHT_BANDS:
        codes += [coarse * FINE_CODES + (1 << bit) for bit in range(5)] + [coarse * FINE_CODES + TOP_FINE]
    return codes


def interpolate_weights(table):
    """Delay of all 512 codes from fine 0 of every band and the fine weights of the two weight bands.
    As in interpolate_table, a bit's weight and the rest that the bits leave of the span of fine 31
    are linear in the band number, and the rest is spread over the bits by weight."""
    low, high = WEIGHT_BANDS
    weights, rests = {}, {}
    for coarse in WEIGHT_BANDS:
        base = coarse * FINE_CODES
        needed = [base, base + TOP_FINE] + [base + (1 << bit) for bit in range(5)]
        if not all(code in table for code in needed):
            raise BenchError(f"band {coarse} lacks a fine weight code")
        if table[base + TOP_FINE] <= table[base]:
            raise BenchError(f"band {coarse} is not monotonic")
        weights[coarse] = [table[base + (1 << bit)] - table[base] for bit in range(5)]
        rests[coarse] = table[base + TOP_FINE] - table[base] - sum(weights[coarse])
    total = sum(1 << bit for bit in range(5))
    full = {}
    for coarse in range(COARSE_CODES):
        base = coarse * FINE_CODES
        if base not in table:
            raise BenchError(f"band {coarse} not measured at fine 0")
        position = (coarse - low) / (high - low)
        rest = rests[low] + position * (rests[high] - rests[low])
        band = [weights[low][bit] + position * (weights[high][bit] - weights[low][bit]) + rest * (1 << bit) / total
                for bit in range(5)]
        for fine in range(FINE_CODES):
            full[base + fine] = table[base] + sum(band[bit] for bit in range(5) if fine >> bit & 1)
    return full


# duty and edges at a steady clock

def high_fraction(time, values, level, start, stop):
    """Mean high time over whole cycles between start and stop, as a fraction of the mean period."""
    rises = [edge for edge in crossings(time, values, level, "rise") if start <= edge <= stop]
    falls = crossings(time, values, level, "fall")
    if len(rises) < 2:
        raise BenchError("fewer than two rising edges to measure duty over")
    highs = [first_after(falls, rise) - rise for rise in rises[:-1]]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return sum(highs) / len(highs) / period


def steady_deck(cor, code, vernier, duty, period, cycles, vectors, title, saved=True):
    vdd = cor["vdd"]
    edges = clock_cycles([period] * cycles, duty)
    source = f"vsrc src 0 pwl({' '.join(clock_points(vdd, edges))})"
    lines = base_lines(cor, title, source, code_sources(vdd, [(0, code, vernier)]))
    lines += high_input_nodesets(vdd) + codecap_nodesets(code, vernier, vdd)
    stop = edges[-1][1] + EDGE
    lines += control(stop, vectors, "steady.txt", saved)
    return "\n".join(lines) + "\n", edges


DUTY_CYCLES = 6


def tap_duty(folder, code, duty, period, cor=None, saved=True):
    """High fraction of ph0, ph90, ph180, ph270 and ph360 for an input duty and period, over the
    last three cycles of a steady clock."""
    cor = cor or common.corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = [f"ph{phase}" for phase in PHASES]
    text, edges = steady_deck(cor, code, 0, duty, period, DUTY_CYCLES, vectors, "stage tap duty", saved)
    run_deck(text, folder, "duty")
    wave = Waveforms(folder / "steady.txt", vectors)
    start = edges[-4][1] - EDGE
    return {name: high_fraction(wave.time, wave[name], cor["vdd"] / 2, start, wave.time[-1]) for name in vectors}


def edge_time(time, values, low, high, direction):
    """10 to 90 % times of every full edge in one direction. An edge is full when it is the first
    crossing of its end level after its start level; a swing that turns back before its end level
    leaves no edge here (the fine node's partial swings are counted apart)."""
    if direction == "rise":
        starts, ends = crossings(time, values, low, "rise"), crossings(time, values, high, "rise")
    else:
        starts, ends = crossings(time, values, high, "fall"), crossings(time, values, low, "fall")
    times = []
    for index, end in enumerate(ends):
        start = last_before(starts, end)
        if index and ends[index - 1] > start:
            continue
        times.append(end - start)
    return times


def partial_swings(time, values, low, high):
    """Swings that turn back before the far level: a fall through high that rises through high
    again before reaching low, or a rise through low that falls through low before reaching high."""
    events = sorted([(when, "high", "rise") for when in crossings(time, values, high, "rise")]
                    + [(when, "high", "fall") for when in crossings(time, values, high, "fall")]
                    + [(when, "low", "rise") for when in crossings(time, values, low, "rise")]
                    + [(when, "low", "fall") for when in crossings(time, values, low, "fall")])
    turns = {("high", "fall", "rise"), ("low", "rise", "fall")}
    return sum(1 for (_, level, first), (_, other, second) in zip(events, events[1:])
               if level == other and (level, first, second) in turns)


def full_edges(time, values, vdd, start, stop):
    """Rising edges within a window: (full, partial). A full edge has gone below 10 % since the
    last falling edge and reaches 90 % before the next one."""
    middle = vdd / 2
    rises = [edge for edge in crossings(time, values, middle, "rise") if start <= edge <= stop]
    falls = crossings(time, values, middle, "fall")
    full, partial = 0, 0
    for rise in rises:
        before = [edge for edge in falls if edge < rise]
        after = [edge for edge in falls if edge > rise]
        begin = before[-1] if before else time[0]
        end = after[0] if after else time[-1]
        lowest = min(value for when, value in zip(time, values) if begin <= when <= rise)
        highest = max(value for when, value in zip(time, values) if rise <= when <= end)
        if lowest < 0.1 * vdd and highest > 0.9 * vdd:
            full += 1
        else:
            partial += 1
    return full, partial


EDGE_CYCLES = 9


def fine_nodes(stage):
    return [f"xline.o{stage}"]


def edge_deck(cor, code):
    vectors = ["clk", "ph0", "ph360"] + [node for stage in range(1, 5) for node in fine_nodes(stage)]
    text, edges = steady_deck(cor, code, 15, 0.4, T600, EDGE_CYCLES, vectors, "stage edges at fine 31")
    return text, vectors, edges


def edge_figures(wave, vdd, edges, line_ns):
    """Worst 10 to 90 % full edge of the fine nodes, their swings that turn back before the far
    level, and the full-swing edge count on ph360 for the ph0 rising edges from the third input
    cycle on whose 360 edge falls within the run."""
    line = line_ns * 1e-9
    starts = [edge for edge in crossings(wave.time, wave["ph0"], vdd / 2, "rise") if edge > edges[2][1] - EDGE]
    expected = [start for start in starts if start + line + 0.3e-9 < wave.time[-1]]
    if not expected:
        raise BenchError("no input edge whose 360 edge lies in the run")
    worst_edge = 0.0
    swings = 0
    for name in wave.values:
        if name in ("clk", "ph0", "ph360"):
            continue
        swings += partial_swings(wave.time, wave[name], 0.1 * vdd, 0.9 * vdd)
        for direction in ("rise", "fall"):
            times = [value for value in edge_time(wave.time, wave[name], 0.1 * vdd, 0.9 * vdd, direction)]
            if not times:
                raise BenchError(f"no full {direction} on {name}")
            worst_edge = max(worst_edge, max(times))
    full, partial = full_edges(wave.time, wave["ph360"], vdd, expected[0] + line - 0.5e-9,
                               expected[-1] + line + 0.3e-9)
    return worst_edge, swings, full, partial, len(expected)


# select timing

LINE_NODES = {"inner": "xline.xs{}", "inputs": {1: "clk", 2: "xline.o1", 3: "xline.o2", 4: "xline.o3"}}
STAGE_NODES = {"inner": "xs{}", "inputs": {1: "clk", 2: "o1"}}


def select_lines(stage, old, new, nodes=LINE_NODES):
    """(old e, old f, new e, new f) of a coarse step that changes one select bit."""
    position_old, position_new = gray(old), gray(new)
    changed = position_old ^ position_new
    if changed not in (1, 2, 4, 8):
        raise BenchError(f"coarse {old} to {new} is not one gray step")
    if changed < 4:
        kind, index_old, index_new = "a", position_old & 3, position_new & 3
    else:
        kind, index_old, index_new = "b", position_old >> 2, position_new >> 2
    inner = nodes["inner"].format(stage)
    return (f"{inner}.e{kind}{index_old}", f"{inner}.f{kind}{index_old}",
            f"{inner}.e{kind}{index_new}", f"{inner}.f{kind}{index_new}")


def tap_name(stage, tap, nodes=LINE_NODES):
    if tap == 0:
        return nodes["inputs"][stage]
    return nodes["inner"].format(stage) + f".t{tap}"


def gate_times(wave, level, lines, after):
    """Times at which the old gate is off and the new gate is on, after a time."""
    old_e, old_f, new_e, new_f = lines
    off = max(first_after(crossings(wave.time, wave[old_e], level, "fall"), after),
              first_after(crossings(wave.time, wave[old_f], level, "rise"), after))
    on = min(first_after(crossings(wave.time, wave[new_e], level, "rise"), after),
             first_after(crossings(wave.time, wave[new_f], level, "fall"), after))
    return off, on


def gate_margins(old_tap, new_tap, own_rises, off, on):
    """Margins of one select change against the tap edges of the cycle it falls in.

    old_tap and new_tap are (rising edges, falling edges); own_rises the rising edges at the stage
    input. Returns (the old gate off before the old tap's next edge, the new gate on after the new
    tap's edge, the new tap still high after the whole change)."""
    anchor = last_before(own_rises, min(off, on))
    old_rise = first_after(old_tap[0], anchor - 1e-15)
    new_rise = first_after(new_tap[0], anchor - 1e-15)
    off_margin = first_after(old_tap[1], old_rise) - off
    on_margin = on - new_rise
    down_margin = first_after(new_tap[1], new_rise) - max(off, on)
    return off_margin, on_margin, down_margin


def step_margins(wave, vdd, steps, nodes=LINE_NODES):
    """Margins of every counted step in every stage: [(stage, old, new, off, on, down)]."""
    level = vdd / 2
    edges = {}

    def tap_edges(stage, tap):
        key = (stage, tap)
        if key not in edges:
            values = wave[tap_name(stage, tap, nodes)]
            edges[key] = (crossings(wave.time, values, level, "rise"), crossings(wave.time, values, level, "fall"))
        return edges[key]

    found = []
    for when, old_code, new_code, counted in steps:
        old, new = old_code // FINE_CODES, new_code // FINE_CODES
        if old == new or not counted:
            continue
        for stage in nodes["inputs"]:
            off, on = gate_times(wave, level, select_lines(stage, old, new, nodes), when)
            margins = gate_margins(tap_edges(stage, old), tap_edges(stage, new), tap_edges(stage, 0)[0], off, on)
            found.append((stage, old_code, new_code) + margins)
    if not found:
        raise BenchError("no coarse step measured")
    return found


HOLD_CYCLES = 1


def walk_plan(table):
    """Walk steps at fine 0, each at the shortest period at which the walk takes it."""
    plan = [(T600, 0, True)]
    for coarse in range(COARSE_CODES - 1):
        period = max(T600, table[coarse * FINE_CODES] * 1e-9 + 20e-12)
        if period > T300:
            break
        plan.append((period, (coarse + 1) * FINE_CODES, True))
    return plan


def crossing_plan(table):
    """Band crossings at the period of each band-top line: up from fine 31 to fine 4 of the band
    above, and down again to fine 27 of the band below. Each band is entered from the last by a
    coarse step up to its top code."""
    plan = []
    for coarse in range(COARSE_CODES - 1):
        top = coarse * FINE_CODES + TOP_FINE
        if top not in table or not T600 <= table[top] * 1e-9 <= T300:
            continue
        period = table[top] * 1e-9
        landing = step_up(top)
        plan += [(period, top, True), (period, landing, True),
                 (period, step_down(landing - landing % FINE_CODES), True)]
    return plan


# from a 5 ps to a 10 ps step no margin moved by more than 1.4 ps at any corner; 20 ps moved one by
# 2.9 ps at ss
MARGIN_TMAX = 10e-12


def margin_plan(table):
    """The walk steps taken at 600 MHz and the band crossing at the shortest band-top period, which
    leave the least time between a select change and the taps' next edges. The crossing's band is
    entered by uncounted steps."""
    walk = [step for step in walk_plan(table) if step[0] == T600]
    crossing = crossing_plan(table)[:3]
    if not crossing:
        raise BenchError("no band top lies between 300 and 600 MHz")
    period, top, _ = crossing[0]
    last = walk[-1][1] // FINE_CODES
    target = top // FINE_CODES
    direction = 1 if target > last else -1
    entry = [(period, coarse * FINE_CODES + TOP_FINE, False) for coarse in range(last + direction, target, direction)]
    return walk + entry + [(period, top, False)] + crossing[1:]


def plan_deck(cor, plan, duty, title, one=False, probes=(), tail=0.0, after=2, tmax=TMAX):
    """Codes loaded one every HOLD_CYCLES, each through codecap at a rising input edge, with the
    period of its own segment, on the line or on one stage in stage 1's place, and after cycles
    more. probes are more vectors to write, and tail the time run on after the last input edge.
    Returns the deck, its vectors and the steps (load time, old, new, counted)."""
    vdd = cor["vdd"]
    nodes = STAGE_NODES if one else LINE_NODES
    periods = [plan[0][0]] * HOLD_CYCLES
    for period, _, _ in plan[1:]:
        periods += [period] * HOLD_CYCLES
    periods += [plan[-1][0]] * after
    edges = clock_cycles(periods, duty)
    changes = [(0, plan[0][1], 0)]
    steps = []
    for index in range(1, len(plan)):
        load = edges[HOLD_CYCLES * index][1]
        previous_rise = edges[HOLD_CYCLES * index - 1][1]
        # d changes in the high half before the loading edge, while codecap's master is shut
        change = (previous_rise + edges[HOLD_CYCLES * index][0]) / 2
        changes.append((change, plan[index][1], 0))
        steps.append((load, plan[index - 1][1], plan[index][1], plan[index][2]))
    source = f"vsrc src 0 pwl({' '.join(clock_points(vdd, edges))})"
    if one:
        lines = stage_lines(cor, title, source, code_sources(vdd, changes), False)
        lines += stage_nodesets(plan[0][1], 0, vdd)
        vectors = ["clk", "o1", "o2"]
    else:
        lines = base_lines(cor, title, source, code_sources(vdd, changes))
        lines += high_input_nodesets(vdd) + codecap_nodesets(plan[0][1], 0, vdd)
        vectors = ["clk"] + [f"xline.o{stage}" for stage in range(1, 5)]
    vectors += list(probes)
    for _, old, new, counted in steps:
        if old // FINE_CODES == new // FINE_CODES or not counted:
            continue
        for stage in nodes["inputs"]:
            vectors += [tap_name(stage, old // FINE_CODES, nodes), tap_name(stage, new // FINE_CODES, nodes)]
            vectors += list(select_lines(stage, old // FINE_CODES, new // FINE_CODES, nodes))
    vectors = list(dict.fromkeys(vectors))
    lines += control(edges[-1][1] + EDGE + tail, vectors, "plan.txt", tmax=tmax)
    return "\n".join(lines) + "\n", vectors, steps


# fine switch after a long off time

SWITCH_IDLE = 200e-9
SWITCH_NODES = ["in", "o1", "o2"]
SWITCH_LEAD = 0.5e-9
SWITCH_TMAX = 1e-9


def fine_switch_deck(cor):
    """Stages xs0 to xs2 at fine 0 for 200 ns with the input low, fine 31 loaded at the next rising
    edge."""
    vdd = cor["vdd"]
    fall = START + EDGE / 2
    edges = [(fall, fall + PRELOAD_LOW), (fall + PRELOAD_LOW + PRELOAD_GAP, fall + PRELOAD_LOW + PRELOAD_GAP + SWITCH_IDLE)]
    source = f"vsrc src 0 pwl({' '.join(clock_points(vdd, edges))})"
    codes = code_sources(vdd, [(0, 0, 0), (edges[1][0] + 100e-9, TOP_FINE, 0)])
    lines = stage_lines(cor, "fine switch after a long off time", source, codes, True)
    lines += stage_nodesets(0, 0, vdd, ("xs0", "xs1", "xs2"))
    stop = edges[1][1] + 3 * stage_estimate(cor, TOP_FINE) + 1e-9
    vectors = ["clk"] + SWITCH_NODES
    # the idle stretch carries no edge, so it runs at steps of up to 1 ns (200 ps read the same
    # fine_node_min_v at ss within 0.01 mV), and the tick source keeps the step fine over the last edge
    lines += tick_source(edges[1][1] - SWITCH_LEAD, stop)
    lines += control(stop, vectors, "fine.txt", tmax=SWITCH_TMAX)
    return "\n".join(lines) + "\n", vectors, edges[1][1]


# ngspice cuts the step to a tenth of the gap after every source corner and then at most doubles it,
# so corners every 8 ps hold the step under 5 ps with fewer points than corners every 5 ps; the
# bench reads the largest step of the run
TICK = 8e-12


def tick_source(start, stop):
    """A dummy source whose corners every TICK hold the time step under TMAX in a window."""
    points = []
    count = int((stop - start) / TICK) + 1
    for index in range(count):
        points.append(f"{start + index * TICK:.6g} {index % 2 * 1e-3}")
    return [f"vtick tick 0 pwl(0 0 {' '.join(points)})", "rtick tick 0 1k"]


def check_step(time, start, limit=TMAX):
    """The run's time points from start on must lie at most limit apart."""
    points = [when for when in time if when >= start]
    if len(points) < 2:
        raise BenchError(f"no time points after {start:.4g}")
    largest = max(later - earlier for earlier, later in zip(points, points[1:]))
    if largest > limit * (1 + 1e-6):
        raise BenchError(f"a time step of {largest * 1e12:.2f} ps after {start:.4g} s, over {limit * 1e12:.0f} ps")


def fine_node_minimum(wave, vdd, after, nodes=tuple(f"xline.o{stage}" for stage in range(1, 5))):
    """Lowest level of each stage output once it has risen past 90 % after a time."""
    lowest = []
    for node in nodes:
        values = wave[node]
        start = first_after(crossings(wave.time, values, 0.9 * vdd, "rise"), after)
        lowest.append(min(value for when, value in zip(wave.time, values) if when >= start))
    return min(lowest)


def worst(values, name):
    values = list(values)
    if not values:
        raise BenchError(f"no {name} measured")
    return min(values)


def lock_band(table, period):
    """The coarse band whose fine range holds one period (the nearest band if none does)."""
    distance = {}
    for coarse in range(COARSE_CODES):
        low, high = table.get(coarse * FINE_CODES), table.get(coarse * FINE_CODES + TOP_FINE)
        if low is None or high is None:
            continue
        distance[coarse] = 0 if low <= period <= high else min(abs(low - period), abs(high - period))
    if not distance:
        raise BenchError("no band measured at both ends")
    return min(distance, key=lambda coarse: (distance[coarse], coarse))


def write_table(path, table):
    with open(path, "w") as out:
        out.write("code,line_ns\n")
        for code in sorted(table):
            out.write(f"{code},{table[code]:.5f}\n")


def stage_figures(measured):
    """Figures of one stage at fine 0 and fine 31 of every band and the vernier unit at code 0. The
    line's table is taken as four stages."""
    table = {code: delay for (code, vernier), delay in measured.items() if vernier == 0}
    line = {code: 4 * delay for code, delay in table.items()}
    cells = coarse_cells(line)
    return line, {
        "overlap_codes": min(band_overlaps(line).values()),
        "coarse_cell_ps": max(cells.values()) * 1e3,
        "cell_ps": sum(cells.values()) / len(cells) * 1e3,
        "lsb_ps": fine_lsb(line) * 1e3,
        "stage_lsb_ps": fine_lsb(line) / 4 * 1e3,
        "vernier_step_ps": (measured[(0, 1)] - measured[(0, 0)]) * 1e3,
    }


def margin_figures(results):
    """Worst select margins over the plan runs {(duty, name): (steps, margins)}: both gates at every
    duty, the down steps at 40 %."""
    off, on, down = [], [], []
    for (duty, _), (_, margins) in results.items():
        for _, old, new, off_margin, on_margin, down_margin in margins:
            off.append(off_margin)
            on.append(on_margin)
            if new < old and duty == 40:
                down.append(down_margin)
    return {"old_gate_margin_ps": worst(off, "old gate margin") * 1e12,
            "new_gate_margin_ps": worst(on, "new gate margin") * 1e12,
            "down_margin_ps": worst(down, "down step") * 1e12}


def read_table(path):
    table = {}
    for number, row in enumerate(Path(path).read_text().splitlines()[1:], 2):
        try:
            code, delay = row.split(",")
            table[int(code)] = float(delay)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a code and a delay") from None
    return table


def table_full(folder, cor, bands):
    """The line at every code of the given bands, one run a band, against four times one stage. The
    runs share the ngspice pool, so as many run at once as it has slots, and the folder must be new
    or empty."""
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise BenchError(f"{folder} is not empty")
    started = time.time()

    def band_run(band):
        codes = range(band * FINE_CODES, (band + 1) * FINE_CODES)
        measured = sweep([(code, 0) for code in codes], folder / f"band{band}", cor)
        print(f"band {band}: {time.time() - started:.0f} s from the start", flush=True)
        return {code: delay for (code, _), delay in measured.items()}

    points = [(code, 0) for code in sorted(set(band_points() + weight_points()))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=common.slot_count()) as pool:
        runs = [pool.submit(band_run, band) for band in bands]
        single_run = pool.submit(stage_sweep, points, folder / "stage", cor)
    line = {}
    failed = [str(run.exception()) for run in runs + [single_run] if run.exception()]
    if failed:
        raise BenchError("; ".join(failed))
    for run in runs:
        line.update(run.result())
    write_table(folder / "line_table.csv", line)
    four = {code: 4 * delay for code, delay in interpolate_weights(
        {code: delay for (code, _), delay in single_run.result().items()}).items()}
    differences = {code: four[code] - line[code] for code in line}
    worst_code = max(differences, key=lambda code: abs(differences[code]))
    print(f"line codes measured = {len(line)}")
    print(f"one_stage_residual_ps = {differences[worst_code] * 1e3:.4g} (code {worst_code})")
    print(f"one_stage_offset_ps = {sum(differences.values()) / len(differences) * 1e3:.4g}")
    if all(code in line for code in table_points()):
        full = interpolate_table({code: line[code] for code in table_points()})
        print(f"table_residual_ps = {residual(full, line) * 1e3:.4g}")
    if len(line) == FINE_CODES * COARSE_CODES:
        cells = coarse_cells(line)
        print(f"overlap_codes = {min(band_overlaps(line).values()):.4g}")
        print(f"coarse_cell_ps = {max(cells.values()) * 1e3:.4g}")
        steps = [line[code + 1] - line[code] for code in line if code + 1 in line and (code + 1) % FINE_CODES]
        print(f"fine_step_min_ps = {min(steps) * 1e3:.4g}")


def margins_full(folder, cor):
    """Every walk step and every band crossing on the line at 40 and 60 % duty, in all four stages."""
    points = [(code, 0) for code in band_points()]
    line = {code: 4 * delay for (code, _), delay in stage_sweep(points, folder / "stage", cor).items()}
    results = {}
    for duty in (40, 60):
        for name, plan in (("walk", walk_plan(line)), ("cross", crossing_plan(line))):
            started = time.time()
            text, vectors, steps = plan_deck(cor, plan, duty / 100, f"stage {name} steps, {duty} % duty")
            part = folder / f"{name}{duty}"
            part.mkdir(parents=True, exist_ok=True)
            run_deck(text, part, name)
            margins = step_margins(Waveforms(part / "plan.txt", vectors), cor["vdd"], steps)
            results[(duty, name)] = (steps, margins)
            for stage, old, new, off, on, down in margins:
                print(f"{name} {duty} % stage {stage} {old} to {new}: old gate {off * 1e12:.0f} ps, "
                      f"new gate {on * 1e12:.0f} ps, down {down * 1e12:.0f} ps", flush=True)
            print(f"{name} at {duty} %: {time.time() - started:.0f} s", flush=True)
    for name, value in margin_figures(results).items():
        print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", "--dir", dest="folder",
                        help="run folder (default: signoff's, else build/stage/<corner>)")
    parser.add_argument("--table-full", metavar="BANDS", nargs="?", const="0-15",
                        help="the line at every code of the bands (first-last), outside CI")
    parser.add_argument("--margins-full", action="store_true",
                        help="every walk step and band crossing on the line, outside CI")
    args = parser.parse_args()
    cor = common.corner()
    folder = Path(args.folder) if args.folder else common.workdir("stage")
    folder.mkdir(parents=True, exist_ok=True)
    if args.table_full:
        first, _, last = args.table_full.partition("-")
        table_full(folder, cor, range(int(first), int(last or first) + 1))
        return
    if args.margins_full:
        margins_full(folder, cor)
        return
    vdd = cor["vdd"]
    timing = {}

    def timed(name, job, *arguments):
        started = time.time()
        result = job(*arguments)
        timing[name] = time.time() - started
        return result

    # one stage at the band ends and the vernier unit
    points = [(code, 0) for code in band_points()] + [(0, 1)]
    measured = timed("stage", stage_sweep, points, folder / "stage", cor, True, STAGE_HIGH, TRAIN_TMAX)
    line_table, figures = stage_figures(measured)
    write_table(folder / "stage_table.csv", {code: delay / 4 for code, delay in line_table.items()})

    # the line at both ends and at the four codes of the pair of bands with the least overlap on one
    # stage, in one train; the overlap row is the line's, because four stages of stage 2's kind read
    # the tt overlap of bands 7 and 8 about 0.7 codes short of the line
    top = FINE_CODES * COARSE_CODES - 1
    pair = least_overlap_pair(line_table)
    line = timed("line", line_reads, pair_codes(pair), folder / "line", cor, TRAIN_TMAX)
    figures["line_min_ns"] = line[0]
    figures["line_max_ns"] = line[top]
    ends = {code: line_table[code] - line[code] for code in (0, top)}
    figures["one_stage_residual_min_ps"] = ends[0] * 1e3
    figures["one_stage_residual_max_ps"] = ends[top] * 1e3
    figures["one_stage_residual_ps"] = max(ends.values(), key=abs) * 1e3
    figures["stage_overlap_codes"] = figures["overlap_codes"]
    figures["overlap_codes"] = band_overlaps({code: line[code] for code in pair_codes(pair)})[pair]
    figures["overlap_band"] = pair

    # select margins on one stage in stage 1's place, where codecap's clock to output counts most
    plan = margin_plan(line_table)
    results = {}
    for duty in (40, 60):
        text, vectors, steps = plan_deck(cor, plan, duty / 100, f"stage select margins, {duty} % duty", one=True,
                                         tmax=MARGIN_TMAX)
        part = folder / f"margins{duty}"
        part.mkdir(parents=True, exist_ok=True)
        timed(f"margins{duty}", run_deck, text, part, f"margins{duty}")
        wave = Waveforms(part / "plan.txt", vectors)
        results[(duty, "margins")] = (steps, step_margins(wave, vdd, steps, STAGE_NODES))
    figures.update(margin_figures(results))

    # fine edge on the line at fine 31 with the vernier unit
    edge_code = lock_band(line_table, T600 * 1e9) * FINE_CODES + TOP_FINE
    text, vectors, edges = edge_deck(cor, edge_code)
    part = folder / "edges"
    part.mkdir(parents=True, exist_ok=True)
    timed("edges", run_deck, text, part, "edges")
    fine_edge, swings, full_count, partial_count, expected = edge_figures(
        Waveforms(part / "steady.txt", vectors), vdd, edges, line_table[edge_code])
    figures["fine_edge_ps"] = fine_edge * 1e12
    figures["fine_partial_swings"] = swings
    figures["edges_full"] = full_count
    figures["edges_expected"] = expected
    figures["edges_lost"] = expected - full_count + partial_count

    # charge sharing after a long off time
    text, vectors, rise = fine_switch_deck(cor)
    part = folder / "fine_switch"
    part.mkdir(parents=True, exist_ok=True)
    timed("fine_switch", run_deck, text, part, "fine_switch")
    wave = Waveforms(part / "fine.txt", vectors)
    check_step(wave.time, rise - SWITCH_LEAD + TICK)
    figures["fine_node_min_v"] = fine_node_minimum(wave, vdd, rise, SWITCH_NODES)

    print("measured at " + cor["name"] + ": " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in timing.items()))
    for (duty, _), (_, margins) in results.items():
        for stage, old, new, off_margin, on_margin, down_margin in margins:
            print(f"xs{stage} {old} to {new} at {duty} % duty: old gate {off_margin * 1e12:.0f} ps, "
                  f"new gate {on_margin * 1e12:.0f} ps, down {down_margin * 1e12:.0f} ps")
    # a lost edge is a miss of the design, judged by its own row; the run itself worked
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if full_count < expected or partial_count:
        print(f"stage bench: at fine 31, 600 MHz and 40 % duty ph360 gave {full_count} full edges of {expected}"
              f" and {partial_count} partial ones", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stage bench: {error}", file=sys.stderr)
        sys.exit(1)
