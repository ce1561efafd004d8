#!/usr/bin/env python3
"""Quadrature spacing of the line on its own at the 600 MHz lock code, one mismatch sample a run."""

import argparse
import contextlib
import ctypes
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import decks  # noqa: E402
import lockmeas as lm  # noqa: E402

FREQUENCY = 600e6
SEARCH_STEP = 20e-12
MAX_STEP = decks.CLOSED_STEP
SEARCH_RUNS = 3
MEASURE_RUNS = 2
WAVE = "line.txt"

# lgate is put at the operating point with its sample latch already holding the release, so the
# reference edge at T_START opens the gate in its high half and the next edge is the first to cross
# the line; without this the first edge through lgate comes one period later
LGATE_START = {"a": 1, "ab": 0, "c": 0, "hold": 1}
RELEASE = decks.T_START / 2

# time from one period after the last read reference edge to the end of the run: the input path
# (0.49 ns at ss) and a line up to 0.5 ns longer than one period while searching, 40 ps at the code
SEARCH_TAIL = 1.0e-9
MEASURE_TAIL = 0.65e-9

# a code is within one code of lock when the line at it is less than 1.5 steps from one period
WITHIN_ONE_CODE = 1.5


def schedule(codes, period):
    """Times at which the code pins change: a code read at reference edge r reaches codecap in the
    low half after edge r-2 and is loaded at edge r-1. The first code is on the pins from the
    operating point."""
    changes = [(0.0, codes[0])]
    for read, code in enumerate(codes[1:], start=2):
        changes.append((decks.T_START + (read - 1.4) * period, code))
    return changes


def code_values(changes, vdd):
    """One pwl of the code pins' levels for each bit, with a point pair at every change even where
    the bit keeps its level, so that a later code train of as many codes alters the same points."""
    levels = [decks.code_bits(code, 0) for _, code in changes]
    values = []
    for bit in range(13):
        points = [0.0, levels[0][bit] * vdd]
        for (when, _), before, after in zip(changes[1:], levels, levels[1:]):
            points += [when, before[bit] * vdd, when + 100e-12, after[bit] * vdd]
        values.append(points)
    return values


def pwl_text(points):
    return " ".join(f"{value:.6g}" for value in points)


def line_deck(cor, period, folder, codes, step, tail):
    """The core without its logic, codecap loading at every reference edge, one code a cycle from
    reference edge 1 on. The deck holds no run, which the session starts."""
    vdd = cor["vdd"]
    core = [f".include {decks.open_core(folder)}",
            f"xcore ref ph0 ph90 ph180 ph270 ph360 {' '.join(decks.LOGIC_IN)} "
            + " ".join(f"d{i}" for i in range(13)) + " pd_en line_en vdd 0 core_open"]
    values = [f"pwl({pwl_text(points)})" for points in code_values(schedule(codes, period), vdd)]
    start = " ".join(f"v(xcore.xlgate.{node})={level * vdd:g}" for node, level in LGATE_START.items())
    # the direct Newton solve of the operating point never converges on this deck and costs about
    # 100 iterations before gmin stepping takes over, so go to gmin stepping at once
    return decks.driven_core("* drover-phase line alone: quadrature spacing, one code a cycle", cor, period,
                             folder, core, codes[0], 0, values, RELEASE, step, stop_time(codes, period, tail),
                             WAVE, ["ref"] + decks.PHASE_NAMES, options=[f".ic {start}", ".option noopiter"], run=False)


def stop_time(codes, period, tail):
    return decks.T_START + (len(codes) + 1) * period + tail


def read_edges(path, vdd):
    return decks.phase_edges(lm.read_table(path, [f"v({name})" for name in decks.PHASE_NAMES]), vdd)


def edge_reads(edges, codes, period):
    """Five edge times of each read: reference edge r + 1 crosses the line at codes[r]."""
    reads = []
    for index, code in enumerate(codes):
        begin = decks.T_START + (index + 1) * period
        zero = edges["ph0"][(edges["ph0"] > begin) & (edges["ph0"] <= begin + period)]
        if zero.size != 1:
            raise common.BenchError(f"{zero.size} 0-degree edges in reference cycle {index + 1} (code {code})")
        reads.append(decks.edge_through_line(zero[0], edges, period))
    return reads


class Session:
    """One ngspice in this process (libngspice), which parses and expands the deck once and then
    runs every transient of the sample on it, with the code pins altered between runs."""

    library = None
    output = []
    exits = []

    def __init__(self, cor, period, folder):
        self.cor = cor
        self.period = period
        self.folder = Path(folder).resolve()
        self.slots = 0
        self.runs = 0

    @classmethod
    def start(cls, folder):
        if cls.library is not None:
            return
        # ngspice reads .spiceinit from the working folder when it starts
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        here = os.getcwd()
        os.chdir(folder)
        try:
            cls.library = ctypes.CDLL("libngspice.so.0")
        finally:
            os.chdir(here)
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        cls.callbacks = (printer(lambda text, ident, user: cls.output.append(text.decode(errors="replace")) or 0),
                         status(lambda text, ident, user: 0),
                         leave(lambda code, unload, quit, ident, user: cls.exits.append(code) or 0))
        cls.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        os.chdir(folder)
        try:
            if cls.library.ngSpice_Init(*cls.callbacks, None, None, None, None) != 0:
                raise common.BenchError("libngspice did not start")
        finally:
            os.chdir(here)

    def command(self, text):
        """Run one command, failing on any error, failed measure or step failure that it prints."""
        del self.output[:]
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            code = self.library.ngSpice_Command(text.encode())
        finally:
            os.chdir(here)
        printed = list(self.output)
        with open(self.folder / "line.log", "a") as log:
            log.write(f"> {text}\n" + "".join(line + "\n" for line in printed))
        bad = [line for line in printed
               if re.search(r"(?i)\berror\b|singular matrix|timestep too small", line)
               or (re.search(r"(?i)failed", line) and "Warning:" not in line)]
        if code != 0 or self.exits or bad:
            raise common.BenchError(f"ngspice command {text.split()[0]!r} failed: " + "; ".join(bad[:5])
                                    + f" (log {self.folder / 'line.log'})")
        return printed

    def load(self, codes, step, tail):
        self.folder.mkdir(parents=True, exist_ok=True)
        decks.std_cells(self.folder)
        self.start(self.folder)
        deck = self.folder / "line.sp"
        deck.write_text(line_deck(self.cor, self.period, self.folder, codes, step, tail))
        self.command(f"source {deck}")
        self.slots = len(codes)

    def run(self, codes, step, tail):
        """Five edge times of each code's read, at most step apart."""
        if not self.slots:
            self.load(codes, step, tail)
        elif len(codes) > self.slots:
            raise common.BenchError(f"{len(codes)} codes in a session loaded for {self.slots}")
        padded = list(codes) + [codes[-1]] * (self.slots - len(codes))
        for bit, points in enumerate(code_values(schedule(padded, self.period), self.cor["vdd"])):
            self.command(f"alter @vd{bit}[pwl] = [ {pwl_text(points)} ]")
        self.runs += 1
        wave = self.folder / f"line{self.runs}.txt"
        wave.unlink(missing_ok=True)
        self.command(f"tran {step:g} {stop_time(codes, self.period, tail):.6g} 0 {step:g}")
        self.command(f"wrdata {wave.name} {' '.join(f'v({name})' for name in decks.PHASE_NAMES)}")
        return edge_reads(read_edges(wave, self.cor["vdd"]), codes, self.period)


def run_line(session, codes, step, tail):
    return session.run(codes, step, tail)


def estimate_start(cor, period):
    """Band and fine code of the search's first guess, from the stage bench's estimates scaled as
    bench lock scales them. The search reads the line itself and moves off a wrong band."""
    ends = {}
    for band in range(16):
        for code in (band << 5, (band << 5) | 31):
            ends[code] = decks.ESTIMATE_SCALE * decks.stage_estimate(cor, code) * 1e9
    return decks.band_position(ends, period)


def search_codes(band, fine):
    """Fine 31, the guess and fine 0 of a band, longest first, so the last read is the shortest."""
    guess = min(max(int(round(fine)), 1), 30)
    return [(band << 5) | 31, (band << 5) | guess, band << 5]


def band_verdict(delays, band, period_ps):
    """-1, 0 or +1: whether one period lies below, within or above the band's fine range."""
    if delays[band << 5] > period_ps:
        return -1
    if delays[(band << 5) | 31] < period_ps:
        return 1
    return 0


def interpolate_code(delays, band, period_ps):
    """Code of the band whose delay is nearest one period, by straight lines between the codes read,
    and the step in ps a code there."""
    points = sorted((code & 31, delay) for code, delay in delays.items() if code >> 5 == band)
    if len(points) < 2 or any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise common.BenchError(f"the line does not lengthen with the fine code in band {band}: {points}")
    for (low_fine, low), (high_fine, high) in zip(points, points[1:]):
        if low <= period_ps <= high:
            step = (high - low) / (high_fine - low_fine)
            fine = low_fine + (period_ps - low) / step
            return (band << 5) | int(round(fine)), step
    raise common.BenchError(f"one period lies outside band {band}: {points}")


def search(cor, period, session, clock):
    """Band and fine code of lock, from code trains on the line at a coarse step."""
    period_ps = period * 1e12
    band, fine = estimate_start(cor, period)
    delays = {}
    for run in range(SEARCH_RUNS):
        codes = search_codes(band, fine)
        reads = run_line(session, codes, SEARCH_STEP, SEARCH_TAIL)
        delays.update({code: (times[-1] - times[0]) * 1e12 for code, times in zip(codes, reads)})
        verdict = band_verdict(delays, band, period_ps)
        if verdict == 0:
            clock.lap("search")
            code, step = interpolate_code(delays, band, period_ps)
            return code, step, delays, run + 1
        band += verdict
        if not 0 <= band < 16:
            raise common.BenchError("one period lies outside the line's range")
        fine = 16
    raise common.BenchError(f"no band holds one period after {SEARCH_RUNS} search runs")


def measure(period, session, code, step, clock):
    """One read at the fine step, repeated once at a corrected code if the first lies 1.5 codes or
    more from one period."""
    period_ps = period * 1e12
    for run in range(MEASURE_RUNS):
        times = run_line(session, [code], MAX_STEP, MEASURE_TAIL)[0]
        offset = (period_ps - (times[-1] - times[0]) * 1e12) / step
        if abs(offset) < WITHIN_ONE_CODE:
            clock.lap("measure")
            return code, times, offset, run + 1
        moved = code + int(round(offset))
        if moved >> 5 != code >> 5:
            break
        code = moved
    raise common.BenchError(f"the line at code {code} lies {offset:.2f} codes from one period")


def figures_of(times, period):
    spacings, delay, errors, worst = decks.quadrature([times])
    figures = {"quad_error_ps": worst}
    for name, spacing, error in zip(decks.PHASE_NAMES[1:], spacings, errors):
        figures[f"spacing_{name[2:]}_ps"] = spacing
        figures[f"spacing_error_{name[2:]}_ps"] = error
    figures["line_delay_ps"] = delay
    figures["line_error_ps"] = delay - period * 1e12
    return figures


def settling(cor, period, folder, code, reads):
    """The same code over several successive edges, to show that the first read edge has settled."""
    with common.ngspice_slot():
        reads = run_line(Session(cor, period, folder), [code] * reads, MAX_STEP, MEASURE_TAIL)
    for index, times in enumerate(reads):
        for key, value in figures_of(times, period).items():
            print(f"edge{index + 1}_{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settling", type=int, metavar="READS",
                        help="only this many successive edges at --code, at the fine step")
    parser.add_argument("--code", type=int, help="code of --settling")
    args = parser.parse_args()
    cor = common.corner()
    period = 1 / FREQUENCY
    folder = common.workdir("line")
    clock = decks.Clock()

    if args.settling:
        if args.code is None:
            raise common.BenchError("--settling needs --code")
        settling(cor, period, folder / f"settling{args.code}", args.code, args.settling)
        print(f"cpu_s = {decks.Clock.now():.6g}")
        return 0

    session = Session(cor, period, folder / "session")
    with common.ngspice_slot():
        guess, step, delays, search_runs = search(cor, period, session, clock)
        code, times, offset, measure_runs = measure(period, session, guess, step, clock)
    figures = figures_of(times, period)
    figures.update({
        "line_code": code,
        "search_code": guess,
        "code_step_ps": step,
        "lock_code_offset": offset,
        "search_runs": search_runs,
        "measure_runs": measure_runs,
    })
    for searched, delay in sorted(delays.items()):
        figures[f"search_{searched}_ps"] = delay
    return decks.report(figures, clock)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (common.BenchError, lm.MeasureError, OSError, ValueError) as err:
        print(f"line bench failed: {err}", file=sys.stderr)
        sys.exit(1)
