import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import line  # noqa: E402
import lock  # noqa: E402
import lockmeas as lm  # noqa: E402

PERIOD = 1 / 600e6
VDD = 1.8
SLEW = 40e-12


def pulses(t, rises, highs):
    """Trapezoids that cross mid-supply exactly at each rise and one high time later."""
    volts = np.zeros_like(t)
    for rise, high in zip(rises, highs):
        up = np.clip((t - rise) / SLEW + 0.5, 0, 1)
        down = np.clip((t - rise - high) / SLEW + 0.5, 0, 1)
        volts = np.maximum(volts, VDD * (up - down))
    return volts


def write_waves(folder, spacings_ps, drop=None, highs_ps=(700, 600, 800, 650, 750)):
    """A line.txt of the single read of the bench: ph0 rises 330 ps after reference edge 1 and each
    later phase one spacing after the one before; every phase has its own high time, so a read on
    falling edges gives other spacings."""
    t = np.arange(0, lock.T_START + 3 * PERIOD, 1e-12)
    start = lock.T_START + PERIOD + 330e-12
    times = np.concatenate([[start], start + np.cumsum(np.asarray(spacings_ps) * 1e-12)])
    columns = [t]
    for index, name in enumerate(lock.PHASES):
        rises = [] if name == drop else [times[index]]
        columns.append(pulses(t, rises, [highs_ps[index] * 1e-12]))
    path = Path(folder) / "line.txt"
    head = "time " + " ".join(f"v({name})" for name in lock.PHASES)
    np.savetxt(path, np.column_stack(columns), header=head, comments="")
    return path


def read(folder, code=49):
    edges = line.read_edges(Path(folder) / "line.txt", VDD)
    return line.figures_of(line.edge_reads(edges, [code], PERIOD)[0], PERIOD)


class Spacing(unittest.TestCase):
    def test_known_answer(self):
        # D = 1660 ps, D/4 = 415 ps: errors +15, -5, 0 and -10 ps
        with tempfile.TemporaryDirectory() as folder:
            write_waves(folder, [430, 410, 415, 405])
            figures = read(folder)
        self.assertAlmostEqual(figures["quad_error_ps"], 15.0, delta=0.05)
        self.assertAlmostEqual(figures["line_delay_ps"], 1660.0, delta=0.05)
        self.assertAlmostEqual(figures["line_error_ps"], 1660.0 - PERIOD * 1e12, delta=0.05)
        expected = {"90": (430, 15), "180": (410, -5), "270": (415, 0), "360": (405, -10)}
        for name, (spacing, error) in expected.items():
            self.assertAlmostEqual(figures[f"spacing_{name}_ps"], spacing, delta=0.05)
            self.assertAlmostEqual(figures[f"spacing_error_{name}_ps"], error, delta=0.05)

    def test_largest_either_order(self):
        # the largest error is a short first spacing, then the same spacings reversed
        for spacings, first, last in (([400, 420, 420, 420], -15, 5), ([420, 420, 420, 400], 5, -15)):
            with tempfile.TemporaryDirectory() as folder:
                write_waves(folder, spacings)
                figures = read(folder)
            self.assertAlmostEqual(figures["quad_error_ps"], 15.0, delta=0.05)
            self.assertAlmostEqual(figures["spacing_error_90_ps"], first, delta=0.05)
            self.assertAlmostEqual(figures["spacing_error_360_ps"], last, delta=0.05)

    def test_largest_positive_and_negative(self):
        self.assertAlmostEqual(lock.quadrature([[0, 425e-12, 830e-12, 1245e-12, 1660e-12]])[3], 10.0, places=6)
        self.assertAlmostEqual(lock.quadrature([[0, 405e-12, 830e-12, 1245e-12, 1660e-12]])[3], 10.0, places=6)
        self.assertEqual(lock.quadrature([[0, 405e-12, 830e-12, 1245e-12, 1660e-12]])[2][0] < 0, True)

    def test_missing_edge(self):
        for name in ("ph0", "ph270", "ph360"):
            with tempfile.TemporaryDirectory() as folder:
                write_waves(folder, [430, 410, 415, 405], drop=name)
                with self.assertRaises(common.BenchError):
                    read(folder)

    def test_missing_or_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                read(folder)
            path = write_waves(folder, [430, 410, 415, 405])
            lines = path.read_text().splitlines()
            lines[200] = lines[200].replace(" ", " x", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(lm.MeasureError):
                read(folder)
            path.write_text(lines[0].replace(" v(ph180)", "") + "\n" + "\n".join(lines[1:10]) + "\n")
            with self.assertRaises(lm.MeasureError):
                read(folder)

    def test_bad_cycles(self):
        with self.assertRaises(common.BenchError):
            lock.quadrature([])
        with self.assertRaises(common.BenchError):
            lock.quadrature([[0, 1e-10, 2e-10, 3e-10]])
        with self.assertRaises(common.BenchError):
            lock.quadrature([[0, 1e-10, float("nan"), 3e-10, 4e-10]])


class Search(unittest.TestCase):
    def test_interpolated_code(self):
        # 1666.7 ps lies 166.7 ps above fine 0, at 15.38 ps a code: fine 10.83
        code, step = line.interpolate_code({32: 1500.0, 45: 1700.0, 63: 2000.0}, 1, PERIOD * 1e12)
        self.assertEqual(code, 43)
        self.assertAlmostEqual(step, 200 / 13, places=6)
        # between the guess and fine 31: 1666.7 ps is 16.7 ps above 1650 at 20 ps a code
        code, step = line.interpolate_code({32: 1500.0, 45: 1650.0, 63: 2010.0}, 1, PERIOD * 1e12)
        self.assertEqual(code, 46)
        self.assertAlmostEqual(step, 20.0, places=6)

    def test_interpolation_refuses(self):
        with self.assertRaises(common.BenchError):
            line.interpolate_code({32: 1500.0, 45: 1400.0, 63: 2000.0}, 1, PERIOD * 1e12)
        with self.assertRaises(common.BenchError):
            line.interpolate_code({32: 1700.0, 45: 1800.0, 63: 2000.0}, 1, PERIOD * 1e12)
        with self.assertRaises(common.BenchError):
            line.interpolate_code({32: 1500.0}, 1, PERIOD * 1e12)

    def test_band_verdict(self):
        period_ps = PERIOD * 1e12
        self.assertEqual(line.band_verdict({32: 1500.0, 63: 2000.0}, 1, period_ps), 0)
        self.assertEqual(line.band_verdict({32: 1700.0, 63: 2300.0}, 1, period_ps), -1)
        self.assertEqual(line.band_verdict({32: 1100.0, 63: 1600.0}, 1, period_ps), 1)

    def test_search_codes(self):
        self.assertEqual(line.search_codes(3, 12.8), [127, 109, 96])
        self.assertEqual(line.search_codes(0, 31.0), [31, 30, 0])
        self.assertEqual(line.search_codes(0, -2.0), [31, 1, 0])

    def test_schedule(self):
        changes = line.schedule([63, 45, 32], PERIOD)
        self.assertEqual(changes[0], (0.0, 63))
        # the code read at reference edge 2 changes 0.6 of a period after edge 0
        self.assertAlmostEqual(changes[1][0], lock.T_START + 0.6 * PERIOD, places=15)
        self.assertAlmostEqual(changes[2][0], lock.T_START + 1.6 * PERIOD, places=15)
        self.assertEqual([code for _, code in changes], [63, 45, 32])

    def test_deck(self):
        cor = dict(common.CORNERS["tt"], name="tt")
        with tempfile.TemporaryDirectory() as folder:
            lock.std_cells(folder)
            text = line.line_deck(cor, PERIOD, folder, [49], 7e-12, line.MEASURE_TAIL)
        self.assertEqual(text.count("\n.ic v(xcore.xlgate.a)=1.8 v(xcore.xlgate.ab)=0 v(xcore.xlgate.c)=0 "
                                    "v(xcore.xlgate.hold)=1.8\n"), 1)
        self.assertIn(" core_open\n", text)
        self.assertIn("set num_threads=1", text)
        stop = lock.T_START + 2 * PERIOD + line.MEASURE_TAIL
        self.assertIn(f".tran 7e-12 {stop} 0 7e-12", text)
        # code 49 is band 1 (Gray 1) at fine 17: d0, d4 and d5 high
        for bit in range(13):
            level = "1.8" if bit in (0, 4, 5) else "0"
            self.assertIn(f"vd{bit} d{bit}_a 0 {level}\n", text)


class Measure(unittest.TestCase):
    def setUp(self):
        self.saved = line.run_line

    def tearDown(self):
        line.run_line = self.saved

    def fake(self, delays):
        calls = []

        def run_line(cor, period, folder, codes, step, tail):
            calls.append(codes[0])
            delay = delays[codes[0]] * 1e-12
            return [[0, delay / 4, delay / 2, 3 * delay / 4, delay]]
        line.run_line = run_line
        return calls

    def test_first_code_kept(self):
        calls = self.fake({49: 1657.5})
        code, times, offset, runs = line.measure({}, PERIOD, "unused", 49, 17.0, lock.Clock())
        self.assertEqual((code, runs, calls), (49, 1, [49]))
        self.assertAlmostEqual(offset, (PERIOD * 1e12 - 1657.5) / 17.0, places=6)

    def test_moved_once(self):
        # 1620 ps is 2.7 codes short at 17 ps a code: the read moves to code 52
        calls = self.fake({49: 1620.0, 52: 1670.0})
        code, times, offset, runs = line.measure({}, PERIOD, "unused", 49, 17.0, lock.Clock())
        self.assertEqual((code, runs, calls), (52, 2, [49, 52]))
        self.assertLess(abs(offset), 1.5)

    def test_still_far(self):
        self.fake({49: 1620.0, 52: 1630.0})
        with self.assertRaises(common.BenchError):
            line.measure({}, PERIOD, "unused", 49, 17.0, lock.Clock())
        # a move that would leave the band
        self.fake({62: 1500.0})
        with self.assertRaises(common.BenchError):
            line.measure({}, PERIOD, "unused", 62, 17.0, lock.Clock())


if __name__ == "__main__":
    unittest.main()
