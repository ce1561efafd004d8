"""Decks and readings that the benches share: the line, one stage in it and the core around it,
with the code entering through codecap."""

import os
import re
from pathlib import Path

import numpy as np

import common
import lockmeas as lm
from common import BenchError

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


WEIGHT_BANDS = (2, 12)
# decks

def corner_estimate(cor):
    return ESTIMATES.get(cor["name"], ESTIMATES["ss"])


def stage_estimate(cor, code):
    offset, cell, span = corner_estimate(cor)
    coarse, fine = divmod(code, FINE_CODES)
    return (offset + coarse * cell + fine * span / TOP_FINE) * 1e-9


def line_estimate(cor, code):
    return 4 * stage_estimate(cor, code)


def clock_lines(source):
    """The supply, the 50 ohm source and inbuf onto the clock node."""
    return [
        ".option method=trap klu",
        "vsup vdd 0 {vdd}",
        source,
        "rsrc src ref 50",
        "xin ref clk vdd 0 inbuf",
        "cwclk clk 0 6f",
    ]


def codecap_lines():
    """Codecap on the clock with its enable held, its outputs c0 to c12 on their wires."""
    lines = enable_lines()
    lines.append("xcodecap clk en " + " ".join(f"d{bit}" for bit in range(13)) + " "
                 + " ".join(f"c{bit}" for bit in range(13)) + " vdd 0 codecap")
    return lines + [f"cwc{bit} c{bit} 0 3f" for bit in range(13)]


def base_lines(cor, title, source, code_sources):
    """The line between inbuf and the phase loads, div8 and codecap on the clock, and the code
    entering stage 1 through codecap with its enable held."""
    lines = [title] + common.header_lines(cor) + common.netlist_lines(CELLS) + common.parent_lines(PARENTS)
    lines += clock_lines(source)
    lines.append("xdiv8 clk clk_loop load sample vdd 0 div8")
    lines += codecap_lines()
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
# the copy of the kit cells that std_cells writes into a run folder
KIT_FILE = "stdcells.spice"


def buffer_line(pin):
    return f"xb{pin} {pin}_a 0 0 vdd vdd {pin} {KIT_BUFFER}"


def enable_lines():
    """Codecap's enable held high through a kit buffer, and the buffer's cell, which run_deck writes
    beside the deck."""
    return [f".include {KIT_FILE}", "ven en_a 0 {vdd}", buffer_line("en")]


def run_deck(text, folder, name):
    """One ngspice run of a stage deck, with the kit cells it includes."""
    std_cells(folder, (KIT_BUFFER,))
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


FIRST_EDGE_TOLERANCE = 7e-12


def edge_delays(wave, vdd, edges, start="ph0", end="ph360", low=0.3 * TRAIN_PERIOD):
    """Delay of each train edge, pairing the n-th rising edge of start with the n-th of end from
    the train's first falling edge on; every low pulse on end must last at least low."""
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
    return delays


def train_delays(wave, vdd, steps, edges, start="ph0", end="ph360", low=0.3 * TRAIN_PERIOD, lead=0):
    """Delays of edge_delays by step. The first lead edges only settle the line at the first code.
    Returns {(code, vernier): delay} of the measured steps."""
    delays = edge_delays(wave, vdd, edges, start, end, low)
    # a code that did not load moves its edge by at least one line LSB (14 ps at ff); the first edge
    # after the long preload low can differ by a few ps (5.1 ps on a 6.57 ns code at ss)
    if abs(delays[lead] - delays[lead + 1]) > FIRST_EDGE_TOLERANCE:
        raise BenchError(f"the first code did not hold: its edges took "
                         f"{delays[lead] * 1e9:.4f} and {delays[lead + 1] * 1e9:.4f} ns")
    return {(code, vernier): delays[lead + index + 1]
            for index, (code, vernier, measured) in enumerate(steps) if measured}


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
    lines += clock_lines(source) + codecap_lines()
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


# the line train

# an edge that loads a new code reads that code's fine section mid-edge in every stage it is still
# crossing when its register opens (code 31 read 70 to 87 ps short at ss on the edge that loaded
# code 32), so an edge is read only where it loads the same fine code and vernier. Every low time
# outlasts a stage delay and the pulse's shrink at its code, so that no stage register is still open
# from the edge before when its predecessor takes a new code; code 448 read 119 ps short at ss after
# a low time of 0.833 ns, with the edge before it still in the line
LINE_TRAIN_HIGH = 0.7e-9
LINE_TRAIN_MARGIN = 0.2e-9
# a high pulse at a fixed code lost 131 ps over the line at code 480 at tt, 2.2 ps a cell
LINE_SHRINK = 0.04
# a step down shortens the pulse behind its loading edge by the difference of the two lines, which
# the estimates give within 25 % (the largest coarse cell at ss is 143.7 ps a stage)
LINE_DROP = 1.25
LINE_TRAIN_TMAX = 6e-12
LINE_PRELOAD_LOW = T600 / 2
SHARE_BAND = 1
REPEAT_CODE = (COARSE_CODES - 2) * FINE_CODES
REPEAT_TOLERANCE = 7e-12


def line_shrink(cor, code):
    """Estimated shrink of a high pulse over the four stages at a code."""
    _, cell, _ = corner_estimate(cor)
    return 4 * LINE_SHRINK * (code // FINE_CODES) * cell * 1e-9


def line_drop(cor, old, new):
    """Estimated shortening of the line from one code to the next."""
    return LINE_DROP * max(0.0, line_estimate(cor, old) - line_estimate(cor, new))


def line_points():
    """Fine 0 and fine 31 of every band, each fine bit alone in the share band, and the vernier unit
    at code 0."""
    points = {(code, 0) for code in band_points()}
    points |= {(SHARE_BAND * FINE_CODES + (1 << bit), 0) for bit in range(5)}
    return sorted(points | {(0, 1)})


def line_order(points):
    """Points in reading order: code 0 and the other points with the vernier unit, the rest that are
    neither fine 0 nor fine 31 in code order, fine 0 of every band upwards and fine 31 of every band
    downwards, so that most reads are followed by a coarse step alone."""
    points = sorted(set(points))
    first = [point for point in points if point[0] == 0]
    middle = [point for point in points if point not in first and point[0] % FINE_CODES not in (0, TOP_FINE)]
    bottoms = [point for point in points if point not in first and point[0] % FINE_CODES == 0]
    tops = [point for point in points if point[0] % FINE_CODES == TOP_FINE]
    return first + middle + bottoms + tops[::-1]


def same_fine(old, new):
    """Whether a read at old may load new: the fine code and vernier equal and the coarse code at most
    one step away."""
    return (old[0] % FINE_CODES, old[1]) == (new[0] % FINE_CODES, new[1]) and abs(
        old[0] // FINE_CODES - new[0] // FINE_CODES) <= 1


def line_steps(points, repeat=REPEAT_CODE):
    """Steps [(code, vernier, measured)] in reading order. A read that would load another fine code
    loads its own code again, and an unread step at the same code loads the next, moving the coarse
    code by at most one step at a time. The repeat code is read twice, first on an edge that loads it
    again and then on the edge that loads the next step."""
    order = line_order(points)
    steps = []
    for index, (code, vernier) in enumerate(order):
        steps.append((code, vernier, True))
        if (code, vernier) == (repeat, 0):
            steps.append((code, vernier, True))
        if index + 1 == len(order):
            break
        following = order[index + 1]
        coarse, target = code // FINE_CODES, following[0] // FINE_CODES
        direction = 1 if target > coarse else -1
        path = [(band * FINE_CODES + following[0] % FINE_CODES, following[1])
                for band in range(coarse + direction, target, direction)] + [following]
        if not same_fine((code, vernier), path[0]):
            steps.append((code, vernier, False))
        steps += [(step_code, step_vernier, False) for step_code, step_vernier in path[:-1]]
    return steps


def register_nodesets(code, vernier, vdd):
    """Operating-point guesses that put every stage register of the line at a code; stage s takes
    vernier bit s - 1 on its input 9."""
    levels = code_bits(code, vernier)
    guesses = []
    for stage in range(1, 5):
        for bit in range(13):
            level = levels[bit] if bit < 9 else levels[9 + (bit - 9 + stage - 1) % 4]
            guesses += [(f"xline.xs{stage}.xreg.x{bit}", level * vdd),
                        (f"xline.xs{stage}.xreg.y{bit}", (1 - level) * vdd)]
    return [".nodeset " + " ".join(f"v({node})={level}" for node, level in guesses[start:start + 8])
            for start in range(0, len(guesses), 8)]


def line_train_deck(cor, steps, tmax=LINE_TRAIN_TMAX, high=LINE_TRAIN_HIGH):
    """Train edge n reads step n - 2 and loads step n - 1 into codecap; the first three edges read
    step 0, which a preload pulse loads ahead of the train. Returns the deck and the train's (fall,
    rise) times."""
    vdd = cor["vdd"]
    count = len(steps)

    def crossing(edge):
        return steps[min(max(edge - 2, 0), count - 1)]

    first = START + EDGE / 2
    fall = first + LINE_PRELOAD_LOW + line_estimate(cor, steps[0][0]) + 0.5e-9
    train = []
    for edge in range(count + 2):
        code = crossing(edge)[0]
        low = max(STAGE_LOW, stage_estimate(cor, code) + line_shrink(cor, code) + LINE_TRAIN_MARGIN)
        rise = fall + low
        train.append((fall, rise))
        fall = rise + high + line_shrink(cor, code) + line_drop(cor, code, crossing(edge + 1)[0])
    changes = [(0, steps[0][0], steps[0][1])]
    for index in range(1, count):
        if steps[index][:2] != steps[index - 1][:2]:
            changes.append(((train[index][1] + train[index + 1][0]) / 2, steps[index][0], steps[index][1]))
    source = f"vsrc src 0 pwl({' '.join(clock_points(vdd, [(first, first + LINE_PRELOAD_LOW)] + train))})"
    lines = base_lines(cor, "line train", source, code_sources(vdd, changes))
    lines += high_input_nodesets(vdd) + codecap_nodesets(steps[0][0], steps[0][1], vdd)
    lines += register_nodesets(steps[0][0], steps[0][1], vdd)
    stop = train[-1][1] + EDGE + line_estimate(cor, steps[-1][0]) + 0.3e-9
    lines += control(stop, ["ph0", "ph360"], "train.txt", tmax=tmax)
    return "\n".join(lines) + "\n", train


def line_train_reads(delays, steps):
    """{(code, vernier): s} from the delay of every train edge. The first code's edges 1 and 2 and
    each pair of reads of one step must agree; edge 0 follows the preload's long low time."""
    if len(delays) != len(steps) + 2:
        raise BenchError(f"{len(delays)} edges for a train of {len(steps)} steps")
    reads = [delays[1]] + delays[2:]
    found = {}
    for index, (code, vernier, measured) in enumerate(steps):
        delay = reads[index + 1]
        twin = None
        if index == 0:
            twin = reads[0]
        elif steps[index - 1] == steps[index]:
            twin = reads[index]
        if twin is not None and abs(delay - twin) > REPEAT_TOLERANCE:
            raise BenchError(f"code {code} vernier {vernier} read {twin * 1e9:.4f} and {delay * 1e9:.4f} ns")
        if measured:
            found.setdefault((code, vernier), delay)
    return found


def line_train(points, folder, cor=None, repeat=REPEAT_CODE, high=LINE_TRAIN_HIGH):
    """Line delay (ns) from inbuf to the phase buffers at (code, vernier) points, in one train."""
    cor = cor or common.corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = line_steps(points, repeat)
    text, edges = line_train_deck(cor, steps, high=high)
    run_deck(text, folder, "train")
    delays = edge_delays(Waveforms(folder / "train.txt", ["ph0", "ph360"]), cor["vdd"], edges,
                         low=0.5 * STAGE_LOW)
    return {key: delay * 1e9 for key, delay in line_train_reads(delays, steps).items()}


def line_rows(reads):
    """The line rows and their companions from fine 0 and fine 31 of every band and the vernier
    unit at code 0 (ns)."""
    line = {code: delay for (code, vernier), delay in reads.items() if vernier == 0}
    top = FINE_CODES * COARSE_CODES - 1
    missing = [code for code in band_points() if code not in line]
    if missing or (0, 1) not in reads:
        raise BenchError(f"the line lacks codes {missing} or the vernier unit at code 0")
    overlaps = band_overlaps(line)
    cells = coarse_cells(line)
    least = min(overlaps, key=lambda band: (overlaps[band], band))
    spans = [line[band * FINE_CODES + TOP_FINE] - line[band * FINE_CODES] for band in range(COARSE_CODES)]
    return {
        "line_min_ns": line[0],
        "line_max_ns": line[top],
        "overlap_codes": overlaps[least],
        "overlap_band": least,
        "coarse_cell_ps": max(cells.values()) * 1e3,
        "cell_ps": sum(cells.values()) / len(cells) * 1e3,
        "lsb_ps": sum(spans) / len(spans) / TOP_FINE * 1e3,
        "vernier_step_ps": (reads[(0, 1)] - reads[(0, 0)]) * 1e3,
    }


def line_table(line):
    """The line's delay (ns) at every code of the bands read, from {code: ns} at fine 0 and fine 31 of
    each band and each fine bit alone in the share band: every band scales the bits' shares of the
    share band's span to its own span, and the share of the span that the bits leave is spread over
    them by weight."""
    base = SHARE_BAND * FINE_CODES
    needed = [base, base + TOP_FINE] + [base + (1 << bit) for bit in range(5)]
    missing = [code for code in needed if code not in line]
    if missing:
        raise BenchError(f"the share band lacks codes {missing}")
    span = line[base + TOP_FINE] - line[base]
    if span <= 0:
        raise BenchError(f"band {SHARE_BAND} is not monotonic")
    shares = [(line[base + (1 << bit)] - line[base]) / span for bit in range(5)]
    rest = 1 - sum(shares)
    total = sum(1 << bit for bit in range(5))
    table = {}
    for band in range(COARSE_CODES):
        low, high = band * FINE_CODES, band * FINE_CODES + TOP_FINE
        if low not in line or high not in line:
            continue
        if line[high] <= line[low]:
            raise BenchError(f"band {band} is not monotonic")
        weights = [(line[high] - line[low]) * (share + rest * (1 << bit) / total) for bit, share in enumerate(shares)]
        for fine in range(FINE_CODES):
            table[low + fine] = line[low] + sum(weights[bit] for bit in range(5) if fine >> bit & 1)
    return table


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
    """Walk steps at fine 0, each at the shortest period at which the walk takes it, up to the first
    band whose fine 0 was not read."""
    plan = [(T600, 0, True)]
    for coarse in range(COARSE_CODES - 1):
        if coarse * FINE_CODES not in table:
            break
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


# core decks, readings and reports

STD_CELLS = common.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LOGIC_IN = ["clk_loop", "pd_late", "h90", "h270", "t90", "t270"]
PHASE_NAMES = ["ph0", "ph90", "ph180", "ph270", "ph360"]
T_START = 1e-9
# a timing read to a few picoseconds needs a step of 5 ps or less over the measured cycles; the
# closed loop may take 7 ps, which read 1.4 ps longer than 5 ps on the core at ff
MAX_STEP = 5e-12
CLOSED_STEP = 7e-12


def std_cells(folder, names=("sky130_fd_sc_hd__buf_2",)):
    """Run-time copy of the few kit standard cells that model the logic's pins."""
    text = STD_CELLS.read_text()
    parts = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
        if not match:
            raise common.BenchError(f"{name} not found in {STD_CELLS}")
        parts.append(match.group(0))
    path = Path(folder) / "stdcells.spice"
    path.write_text("\n\n".join(parts) + "\n")
    return path


def band_position(ends, period):
    """The band whose fine range holds a quarter period deepest inside it, and the fine position
    there, from per-stage delays at fine 0 and 31 of every band: (band, fine)."""
    quarter = period * 1e9 / 4
    best = None
    for band in range(16):
        low, high = ends.get(band << 5), ends.get((band << 5) | 31)
        if low is None or high is None:
            continue
        if high <= low:
            raise common.BenchError(f"band {band} is not monotonic")
        if not low <= quarter <= high:
            continue
        fine = 31 * (quarter - low) / (high - low)
        depth = min(fine, 31 - fine)
        if best is None or depth > best[2]:
            best = (band, fine, depth)
    if best is None:
        raise common.BenchError(f"no band holds a {quarter * 1e3:.1f} ps stage")
    return best[0], best[1]


# the stage bench's estimates of the band ends ran 4 to 21 % long of the one-stage table at every
# corner (lock bench, 600 MHz, 2026-12-22): scaled by ESTIMATE_SCALE they lie within ESTIMATE_SPREAD
ESTIMATE_SCALE = 0.87
ESTIMATE_SPREAD = 0.1


def bench_lines(title, cor, period, folder, transistors=True):
    """Title, models, cells, supplies, the reference through 50 ohm and the 40 fF phase loads."""
    lines = [title]
    lines += common.header_lines(cor)
    if transistors:
        lines += common.netlist_lines()
        lines += common.parent_lines(["line", "core"])
    lines.append(f".include {Path(folder) / 'stdcells.spice'}")
    lines += [
        f".param period={period}",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {T_START} 100p 100p {{period/2-100p}} {{period}})",
        "rrefsrc refsrc ref 50",
        "cph0 ph0 0 40f",
        "cph90 ph90 0 40f",
        "cph180 ph180 0 40f",
        "cph270 ph270 0 40f",
    ]
    return lines


def saved_run(table, nodes):
    """Keep only the vectors that the analysis reads: a 5 ps step over the whole core otherwise
    holds gigabytes of node voltages."""
    vectors = [f"v({node})" for node in nodes]
    return [f"save {' '.join(vectors)} vdd#branch", "run", f"wrdata {table} {' '.join(vectors)} i(vdd)"]


def time_step(period, limit=MAX_STEP):
    return min(period / 50, limit)


def core_codecap_nodesets(code, vernier, vdd):
    """Operating-point guesses that put codecap in the core, and its inputs, at a code, so that the
    stage registers, open while the line is held high, take it before the first edge."""
    inputs = " ".join(f"v(d{bit})={level * vdd:g}" for bit, level in enumerate(code_bits(code, vernier)))
    return codecap_nodesets(code, vernier, vdd, prefix="xcore.") + [f".nodeset {inputs}"]


def driven_core(title, cor, period, folder, core_lines, code, vernier, code_values, release, step, stop, wave,
                vectors, options=(), run=True, pd_en=True):
    """Deck of the core whose logic pins are driven through the kit buffers that the logic drives them
    with: each code pin from its entry of code_values (a level or a pwl), pd_en high (low where pd_en is
    false, as FROZEN holds it), and line_en rising at release. options go in ahead of the integration
    method; without run the deck saves its vectors and leaves the run to the caller."""
    vdd = cor["vdd"]
    lines = bench_lines(title, cor, period, folder) + core_lines
    lines += core_codecap_nodesets(code, vernier, vdd)
    for name in LOGIC_IN:
        lines.append(f"xin_{name} {name} 0 0 vddl vddl {name}_l sky130_fd_sc_hd__buf_2")
    for bit, value in enumerate(code_values):
        lines.append(f"vd{bit} d{bit}_a 0 {value}")
        lines.append(f"xout_d{bit} d{bit}_a 0 0 vddl vddl d{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        f"vpd_en pd_en_a 0 {'{vdd}' if pd_en else 0}",
        "xout_pd_en pd_en_a 0 0 vddl vddl pd_en sky130_fd_sc_hd__buf_2",
        # the line is held at first, as the logic holds it out of reset: every stage register is then
        # open and takes codecap's code, which the operating point already holds
        f"vline_en line_en_a 0 pwl(0 0 {release} 0 {release + 100e-12} {{vdd}})",
        "xout_line_en line_en_a 0 0 vddl vddl line_en sky130_fd_sc_hd__buf_2",
        *options,
        ".option method=trap",
        f".tran {step} {stop} 0 {step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    control = saved_run(wave, vectors)
    lines += control if run else control[:1]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Clock:
    """CPU seconds of this process and its children, by phase of the bench."""

    def __init__(self):
        self.spent = {}
        self.last = self.now()

    @staticmethod
    def now():
        times = os.times()
        return times.user + times.system + times.children_user + times.children_system

    def lap(self, name):
        now = self.now()
        self.spent[name] = now - self.last
        self.last = now


def edge_through_line(ph0_edge, edges, period):
    """Rising edges of ph0 to ph360 for the one edge that leaves pbuf0 at ph0_edge: each phase's first
    rising edge after the phase before it, at most half a period later."""
    times = [float(ph0_edge)]
    for name in PHASE_NAMES[1:]:
        later = np.asarray(edges[name], dtype=float)
        later = later[later > times[-1]]
        if later.size == 0 or later[0] - times[-1] > period / 2:
            raise common.BenchError(f"no {name} edge within half a period after {times[-1]:.4e} s")
        times.append(float(later[0]))
    if not 0.5 * period < times[-1] - times[0] < 1.5 * period:
        raise common.BenchError(f"0-to-360 delay of {(times[-1] - times[0]) * 1e12:.1f} ps is not near one period")
    return times


def quadrature(cycles):
    """Mean spacings of ph90, ph180, ph270 and ph360 over cycles of five edge times, the mean 0-to-360
    delay D, each spacing less D/4, and the largest error magnitude, all in ps."""
    if len(cycles) == 0:
        raise common.BenchError("no cycle to read the quadrature spacings from")
    times = np.asarray(cycles, dtype=float)
    if times.ndim != 2 or times.shape[1] != len(PHASE_NAMES) or not np.all(np.isfinite(times)):
        raise common.BenchError("each cycle needs five finite edge times, ph0 to ph360")
    spacings = np.mean(np.diff(times, axis=1), axis=0) * 1e12
    delay = float(np.mean(times[:, -1] - times[:, 0])) * 1e12
    errors = spacings - delay / 4
    return [float(value) for value in spacings], delay, [float(value) for value in errors], float(np.max(np.abs(errors)))


def phase_edges(table, vdd):
    """Mid-supply crossings of ph0 to ph360."""
    return {name: lm.crossings(table["time"], table[f"v({name})"], vdd / 2) for name in PHASE_NAMES}


def open_core(folder, source=common.ROOT / "spice" / "core.spice"):
    """The core's own netlist as subcircuit core_open, with codecap loading at every reference edge
    in place of div8's load window."""
    text = Path(source).read_text()
    # vref is already defined by the core that bench_lines includes
    edits = [(".include vref.spice\n", ""), (".subckt core ", ".subckt core_open "),
             ("xcodecap clk load ", "xcodecap clk vdd ")]
    for old, new in edits:
        count = text.count(old)
        if count != 1:
            raise common.BenchError(f"{source} holds {old.strip()!r} {count} times, not once")
        text = text.replace(old, new)
    path = Path(folder) / "core_open.spice"
    path.write_text(text)
    return path


def report(figures, clock=None):
    if clock is not None:
        for name, seconds in clock.spent.items():
            figures[f"cpu_{name}_s"] = seconds
    figures["cpu_s"] = Clock.now()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    print(summary(figures))
    return 0


def summary(figures):
    """One closing line for a person following the run."""
    parts = []
    for label, key, unit in (("locked", "locked", ""), ("line lock code", "line_lock_code", ""),
                             ("start code", "start_code", ""), ("line residual", "line_residual_ps", " ps"),
                             ("lock update", "closed_lock_update", ""),
                             ("settled code", "settle_frozen_code", ""), ("vernier bits", "settle_frozen_vernier_bits", ""),
                             ("frozen error", "frozen_error_ps", " ps"), ("closed core", "closed_core_mw", " mW"),
                             ("open core", "open_core_mw", " mW"), ("model trajectory", "trajectory_pct", " %"),
                             ("model edge", "edge_pct", " %"), ("CPU", "cpu_s", " s")):
        if key in figures:
            value = figures[key]
            parts.append(f"{label} {value:.4g}{unit}" if isinstance(value, float) else f"{label} {value}{unit}")
    return "summary: " + ", ".join(parts)
