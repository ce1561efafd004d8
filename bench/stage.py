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
TMAX = 5e-12

# pessimistic line estimates (stage offset, cell, fine span in ns) that size each measurement pulse
ESTIMATES = {"tt": (0.25, 0.11, 0.14), "ss": (0.4, 0.17, 0.22), "ff": (0.2, 0.09, 0.11)}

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
        ".option method=trap",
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


def sweep_deck(cor, points):
    """One process, one transient per code: the code loads while the input is high at the
    operating point, then one falling and one rising edge cross the empty line."""
    vdd = cor["vdd"]
    start = 0.2e-9
    lines = base_lines(cor, "stage code sweep", f"vsrc src 0 pulse({vdd} 0 {start} {EDGE} {EDGE} 1n 1)",
                       [f"vc{bit} c{bit} 0 dc 0" for bit in range(13)])
    lines += [".control", "set num_threads=1"]
    for code, vernier in points:
        estimate = line_estimate(cor, code)
        low = estimate + 0.5e-9
        stop = start + 2 * EDGE + low + estimate + 0.5e-9
        lines += [f"alter vc{bit} dc = {level * vdd}" for bit, level in enumerate(code_bits(code, vernier))]
        lines += [f"alter @vsrc[pulse] = [ {vdd} 0 {start} {EDGE} {EDGE} {low:.4g} 1 ]",
                  f"tran 1p {stop:.4g} 0 {TMAX}",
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
            if fall >= rise:
                raise BenchError(f"code {code}: the falling edge was still in the line when the rising edge "
                                 "entered; lengthen its pulse")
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
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stage bench: {error}", file=sys.stderr)
        sys.exit(1)
