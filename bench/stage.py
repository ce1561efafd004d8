"""Stage bench: four stages in a line, from the input buffer to the phase buffers."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BenchError  # noqa: E402

CELLS = ["inbuf", "stage", "pbuf"]
FINE_CODES = 32
COARSE_CODES = 16
TOP_FINE = FINE_CODES - 1
EDGE = 100e-12
TMAX = 10e-12
START = 0.2e-9
LOW_PULSE = 2e-9

# pessimistic line estimates (stage offset, cell, fine span in ns) that set the length of each transient
ESTIMATES = {"tt": (0.28, 0.12, 0.22), "ss": (0.42, 0.17, 0.3), "ff": (0.22, 0.09, 0.18)}

# plain capacitor estimates until the clocked blocks exist: div8 and codecap clocks on the
# input buffer output (4 tspc and 13 flip-flop clock pins), one sampler-sized input on ph360
CLOCK_LOAD = "56f"
PHASE_LOAD = "40f"
SAMPLER_LOAD = "6f"


class Waveforms:
    """Columns of an ngspice wrdata file: one time and one value column a vector."""

    def __init__(self, path, names):
        path = Path(path)
        if not path.exists():
            raise BenchError(f"no waveform file {path}")
        rows = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2 * len(names):
                raise BenchError(f"{path}:{number}: {len(parts)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(part) for part in parts])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number") from None
        if len(rows) < 3:
            raise BenchError(f"{path}: too few points")
        self.time = [row[0] for row in rows]
        self.values = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}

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


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"time {when:.4g} outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            fraction = 0.0 if span == 0 else (when - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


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


def code_bits(code, vernier=0):
    """Levels (0 or 1) of c0..c12 for a binary code (coarse * 32 + fine) and the vernier bits."""
    if not 0 <= code < FINE_CODES * COARSE_CODES or not 0 <= vernier < 16:
        raise ValueError(f"code {code} vernier {vernier}")
    fine, coarse = code % FINE_CODES, code // FINE_CODES
    return ([(fine >> bit) & 1 for bit in range(5)] + [(gray(coarse) >> bit) & 1 for bit in range(4)]
            + [(vernier >> bit) & 1 for bit in range(4)])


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


def fine_lsb(table):
    """Mean line fine step over the measured bands."""
    steps = [(table[coarse * FINE_CODES + TOP_FINE] - table[coarse * FINE_CODES]) / TOP_FINE
             for coarse in range(COARSE_CODES)
             if coarse * FINE_CODES in table and coarse * FINE_CODES + TOP_FINE in table]
    if not steps:
        raise BenchError("no band measured at both ends")
    return sum(steps) / len(steps)


def step_margin(direction, old_tap, new_tap, select_times):
    """Margin of one coarse select change in one stage.

    old_tap and new_tap are (rising edges, falling edges) of the two taps; select_times the
    crossings of the changed select and its complement. Up: the new tap must have risen
    before the earliest select crossing. Down: it must still be high after the latest one."""
    old_rises, _ = old_tap
    new_rises, new_falls = new_tap
    early, late = min(select_times), max(select_times)
    launch = last_before(old_rises, early)
    if direction == "up":
        return early - first_after(new_rises, launch)
    if direction == "down":
        return first_after(new_falls, last_before(new_rises, launch)) - late
    raise ValueError(f"direction {direction!r}")


def worst(values, name):
    values = list(values)
    if not values:
        raise BenchError(f"no {name} measured")
    return min(values)


def corner_estimate(cor):
    return ESTIMATES.get(cor["name"], ESTIMATES["ss"])


def line_estimate(cor, code):
    offset, cell, span = corner_estimate(cor)
    coarse, fine = divmod(code, FINE_CODES)
    return 4 * (offset + coarse * cell + fine * span / TOP_FINE) * 1e-9


def base_lines(cor, title, source, codes):
    lines = [title] + common.header_lines(cor) + common.netlist_lines(CELLS) + common.parent_lines(["line"])
    lines += [
        ".option method=trap klu",
        "vsup vdd 0 {vdd}",
        source,
        "rsrc src ref 50",
        "xin ref clk vdd 0 inbuf",
        f"cclk clk 0 {CLOCK_LOAD}",
        "xline clk ph0 ph90 ph180 ph270 ph360 " + " ".join(f"c{bit}" for bit in range(13)) + " vdd 0 line",
    ]
    lines += [f"cph{phase} ph{phase} 0 {PHASE_LOAD}" for phase in (0, 90, 180, 270, 360)]
    lines.append(f"csample ph360 0 {SAMPLER_LOAD}")
    lines += codes
    return lines


def high_input_nodesets(vdd):
    """Operating-point guesses with the line input high, which the sweep's direct Newton start
    needs at the longest codes."""
    guesses = [("clk", vdd)]
    for stage in range(1, 5):
        inner = f"xline.xs{stage}"
        guesses += [(f"{inner}.t{tap}", vdd) for tap in range(1, 17)]
        guesses += [(f"{inner}.xd{cell}.mid", 0) for cell in range(1, 17)]
        guesses += [(f"xline.o{stage}", vdd), (f"{inner}.mout", 0), (f"{inner}.clk", vdd)]
        guesses += [(f"{inner}.xmux.r{group}", 0) for group in range(4)]
        guesses += [(f"{inner}.xmux.g{group}", vdd) for group in range(4)]
    return [".nodeset " + " ".join(f"v({node})={level}" for node, level in guesses[start:start + 8])
            for start in range(0, len(guesses), 8)]


def sweep_deck(cor, points):
    """One process, one transient per code. The code loads while the input is high at the
    operating point, then a low pulse crosses the line and its rising edge is measured. The
    pulse period exceeds the longest line, so no other rising edge is in the line."""
    vdd = cor["vdd"]
    lines = base_lines(cor, "stage code sweep",
                       f"vsrc src 0 pulse({vdd} 0 {START} {EDGE} {EDGE} {LOW_PULSE} 1)",
                       [f"vc{bit} c{bit} 0 dc 0" for bit in range(13)])
    lines += high_input_nodesets(vdd)
    lines += [".control", "set num_threads=1"]
    for code, vernier in points:
        stop = START + 2 * EDGE + LOW_PULSE + line_estimate(cor, code) + 0.3e-9
        lines += [f"alter vc{bit} dc = {level * vdd}" for bit, level in enumerate(code_bits(code, vernier))]
        lines += [f"tran 1p {stop:.4g} 0 {TMAX}",
                  f"wrdata code_{code}_{vernier}.txt v(ph0) v(ph360)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(points, folder, cor=None, jobs=1):
    """Rising-edge line delay (ns) for (code, vernier) points, split over jobs processes."""
    cor = cor or common.corner()
    folder = Path(folder)
    points = list(dict.fromkeys(points))
    chunks = [points[index::jobs] for index in range(jobs) if points[index::jobs]]

    def run(index):
        part = folder / f"sweep{index}"
        part.mkdir(parents=True, exist_ok=True)
        common.run_ngspice(sweep_deck(cor, chunks[index]), part, "sweep")
        return part

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(run, range(len(chunks))))

    level = cor["vdd"] / 2
    result = {}
    for index, part in enumerate(parts):
        for code, vernier in chunks[index]:
            wave = Waveforms(part / f"code_{code}_{vernier}.txt", ["ph0", "ph360"])
            rise = first_after(crossings(wave.time, wave["ph0"], level, "rise"), 0)
            fall = first_after(crossings(wave.time, wave["ph360"], level, "fall"), 0)
            end = first_after(crossings(wave.time, wave["ph360"], level, "rise"), fall)
            if end - fall < LOW_PULSE / 2:
                raise BenchError(f"code {code}: the low pulse shrank to {(end - fall) * 1e12:.0f} ps on ph360")
            result[(code, vernier)] = edge_delay(wave.time, wave["ph0"], wave["ph360"], level) * 1e9
    return result


def measure_line(codes, folder, vernier=0, jobs=1):
    """Line delay in ns for each binary code at the current corner, measured in folder."""
    measured = sweep([(code, vernier) for code in codes], folder, jobs=jobs)
    return {code: measured[(code, vernier)] for code in codes}


def sweep_points():
    """Both ends of each band, the landing code of an up step across a band, and the vernier."""
    codes = []
    for coarse in range(COARSE_CODES):
        codes += [coarse * FINE_CODES, coarse * FINE_CODES + TOP_FINE]
        if coarse:
            codes.append(coarse * FINE_CODES + 4)
    return [(code, 0) for code in codes] + [(0, 15)]


def gray_to_binary(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


def tap_name(stage, tap):
    if tap == 0:
        return "clk" if stage == 1 else f"xline.o{stage - 1}"
    return f"xline.xs{stage}.t{tap}"


def select_names(stage):
    return [f"xline.xs{stage}.xmux.{kind}{index}" for kind in ("ea", "fa", "eb", "fb") for index in range(4)]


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


def step_sequence(band):
    """Coarse codes around a band: one up and one down step through each neighbour."""
    if band == 0:
        return [0, 1, 0, 1, 0]
    if band == COARSE_CODES - 1:
        return [band, band - 1, band, band - 1, band]
    return [band, band + 1, band, band - 1, band]


HOLD_CYCLES = 3
MARGIN_PERIODS = {"margin_600": 1 / 600e6, "margin_435": 1 / 435e6}


def margin_deck(cor, period, sequence):
    """Input at 40 % duty, a coarse step at the top fine code every few cycles. Each change
    reaches stage 1 at an input rising edge, while stage 1's register is closed."""
    vdd = cor["vdd"]
    delay = 0.3e-9
    low = 0.6 * period - EDGE
    rises = [delay + EDGE + low + EDGE / 2 + cycle * period for cycle in range(HOLD_CYCLES * len(sequence) + 1)]
    changes = [rises[HOLD_CYCLES * (index + 1) - 1] for index in range(len(sequence) - 1)]
    codes = [coarse * FINE_CODES + TOP_FINE for coarse in sequence]
    sources = []
    for bit in range(13):
        levels = [code_bits(code)[bit] * vdd for code in codes]
        points = [f"0 {levels[0]}"]
        for when, before, after in zip(changes, levels, levels[1:]):
            points.append(f"{when - EDGE / 2:.5g} {before} {when + EDGE / 2:.5g} {after}")
        sources.append(f"vc{bit} c{bit} 0 pwl({' '.join(points)})")
    lines = base_lines(cor, "stage switch margins", f"vsrc src 0 pulse({vdd} 0 {delay} {EDGE} {EDGE} {low:.5g} "
                       f"{period:.5g})", sources)
    taps = sorted({tap for coarse in sequence for tap in (coarse - 1, coarse, coarse + 1) if 0 <= tap < 16})
    vectors = ["clk"] + [f"xline.o{stage}" for stage in range(1, 5)]
    for stage in range(1, 5):
        vectors += [tap_name(stage, tap) for tap in taps if tap] + [f"xline.xs{stage}.clk"]
        vectors += [f"xline.k{stage}_{bit}" for bit in range(5, 9)] + select_names(stage)
    vectors = list(dict.fromkeys(vectors))
    stop = rises[-1]
    lines += [".control", "set num_threads=1", f"tran 1p {stop:.5g} 0 {TMAX}",
              "wrdata margins.txt " + " ".join(f"v({name})" for name in vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, changes, codes


def margins_from_run(wave, vdd, changes, sequence, window=(0.1e-9, 0.6e-9)):
    """Up and down margins of every coarse step in every stage, in the waveform's time unit.
    The select crossings of a stage are taken within a window around its latched code bit."""
    level = vdd / 2
    up, down = [], []
    edges = {}

    def tap_edges(stage, tap):
        key = (stage, tap)
        if key not in edges:
            values = wave[tap_name(stage, tap)]
            edges[key] = (crossings(wave.time, values, level, "rise"), crossings(wave.time, values, level, "fall"))
        return edges[key]

    for index, when in enumerate(changes):
        old, new = sequence[index], sequence[index + 1]
        bit = 5 + (gray(old) ^ gray(new)).bit_length() - 1
        arrival = when
        for stage in range(1, 5):
            clock = wave[f"xline.xs{stage}.clk"]
            if value_at(wave.time, clock, arrival) > level:
                raise BenchError(f"stage {stage} register open when its code changed at {arrival * 1e9:.3f} ns")
            direction = "rise" if (gray(new) >> (bit - 5)) & 1 else "fall"
            latched = first_after(crossings(wave.time, wave[f"xline.k{stage}_{bit}"], level, direction), arrival)
            selects = []
            for name in select_names(stage):
                selects += [edge for kind in ("rise", "fall")
                            for edge in crossings(wave.time, wave[name], level, kind)
                            if latched - window[0] < edge < latched + window[1]]
            if len(selects) < 2:
                raise BenchError(f"stage {stage}: no select change after {latched * 1e9:.3f} ns")
            margin = step_margin("up" if new > old else "down", tap_edges(stage, old), tap_edges(stage, new), selects)
            (up if new > old else down).append(margin)
            arrival = latched
    return up, down


def fine_switch_deck(cor):
    """Fine 0 for 200 ns with the input low, fine 31 loaded before the next rising edge."""
    vdd = cor["vdd"]
    sources = [f"vc{bit} c{bit} 0 pwl(0 0 100n 0 100.1n {vdd})" if bit < 5 else f"vc{bit} c{bit} 0 dc 0"
               for bit in range(13)]
    lines = base_lines(cor, "fine switch after a long off time",
                       f"vsrc src 0 pulse({vdd} 0 1n {EDGE} {EDGE} {SWITCH_IDLE} 1)", sources)
    stop = 1e-9 + SWITCH_IDLE + 2 * EDGE + line_estimate(cor, TOP_FINE) + 1e-9
    vectors = ["clk"] + [f"xline.o{stage}" for stage in range(1, 5)]
    lines += [".control", "set num_threads=1", f"tran 10p {stop:.5g} 0 50p",
              "wrdata fine.txt " + " ".join(f"v({name})" for name in vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


SWITCH_IDLE = 200e-9


def fine_node_minimum(wave, vdd, after):
    """Lowest level of each stage output once it has risen past 90 % after a time."""
    lowest = []
    for stage in range(1, 5):
        values = wave[f"xline.o{stage}"]
        start = first_after(crossings(wave.time, values, 0.9 * vdd, "rise"), after)
        lowest.append(min(value for when, value in zip(wave.time, values) if when >= start))
    return min(lowest)


def write_table(path, table):
    with open(path, "w") as out:
        out.write("code,line_ns\n")
        for code in sorted(table):
            out.write(f"{code},{table[code]:.5f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder (default: signoff's, else build/stage/<corner>)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("STAGE_JOBS", "1")))
    args = parser.parse_args()
    cor = common.corner()
    folder = Path(args.dir) if args.dir else common.workdir("stage")
    folder.mkdir(parents=True, exist_ok=True)

    measured = sweep(sweep_points(), folder, cor, args.jobs)
    table = {code: delay for (code, vernier), delay in measured.items() if vernier == 0}
    write_table(folder / "stage_table.csv", table)
    overlaps = band_overlaps(table)
    cells = coarse_cells(table)
    figures = {
        "line_min_ns": table[0],
        "line_max_ns": table[FINE_CODES * COARSE_CODES - 1],
        "overlap_codes": min(overlaps.values()),
        "coarse_cell_ps": max(cells.values()) * 1e3,
        "cell_ps": sum(cells.values()) / len(cells) * 1e3,
        "lsb_ps": fine_lsb(table) * 1e3,
        "vernier_step_ps": (measured[(0, 15)] - measured[(0, 0)]) / 4 * 1e3,
    }
    decks = {}
    for name, period in MARGIN_PERIODS.items():
        sequence = step_sequence(lock_band(table, period * 1e9))
        decks[name] = (margin_deck(cor, period, sequence), sequence)
    switch_text, switch_vectors = fine_switch_deck(cor)

    def run(name):
        part = folder / name
        part.mkdir(parents=True, exist_ok=True)
        if name == "fine_switch":
            common.run_ngspice(switch_text, part, name)
            return name, Waveforms(part / "fine.txt", switch_vectors)
        (text, vectors, _, _), _ = decks[name]
        common.run_ngspice(text, part, name)
        return name, Waveforms(part / "margins.txt", vectors)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        waves = dict(pool.map(run, list(decks) + ["fine_switch"]))

    up, down = [], []
    for name, ((_, _, changes, _), sequence) in decks.items():
        steps_up, steps_down = margins_from_run(waves[name], cor["vdd"], changes, sequence)
        up += steps_up
        down += steps_down
    figures["up_margin_ps"] = worst(up, "up step") * 1e12
    figures["down_margin_ps"] = worst(down, "down step") * 1e12
    figures["fine_node_min_v"] = fine_node_minimum(waves["fine_switch"], cor["vdd"], 1e-9 + SWITCH_IDLE)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stage bench: {error}", file=sys.stderr)
        sys.exit(1)
