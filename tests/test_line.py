import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import decks  # noqa: E402
import line  # noqa: E402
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
    t = np.arange(0, decks.T_START + 3 * PERIOD, 1e-12)
    start = decks.T_START + PERIOD + 330e-12
    times = np.concatenate([[start], start + np.cumsum(np.asarray(spacings_ps) * 1e-12)])
    columns = [t]
    for index, name in enumerate(decks.PHASE_NAMES):
        rises = [] if name == drop else [times[index]]
        columns.append(pulses(t, rises, [highs_ps[index] * 1e-12]))
    path = Path(folder) / "line.txt"
    head = "time " + " ".join(f"v({name})" for name in decks.PHASE_NAMES)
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
        self.assertAlmostEqual(decks.quadrature([[0, 425e-12, 830e-12, 1245e-12, 1660e-12]])[3], 10.0, places=6)
        self.assertAlmostEqual(decks.quadrature([[0, 405e-12, 830e-12, 1245e-12, 1660e-12]])[3], 10.0, places=6)
        self.assertEqual(decks.quadrature([[0, 405e-12, 830e-12, 1245e-12, 1660e-12]])[2][0] < 0, True)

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
            decks.quadrature([])
        with self.assertRaises(common.BenchError):
            decks.quadrature([[0, 1e-10, 2e-10, 3e-10]])
        with self.assertRaises(common.BenchError):
            decks.quadrature([[0, 1e-10, float("nan"), 3e-10, 4e-10]])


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
        self.assertAlmostEqual(changes[1][0], decks.T_START + 0.6 * PERIOD, places=15)
        self.assertAlmostEqual(changes[2][0], decks.T_START + 1.6 * PERIOD, places=15)
        self.assertEqual([code for _, code in changes], [63, 45, 32])

    def test_deck(self):
        cor = dict(common.CORNERS["tt"], name="tt")
        with tempfile.TemporaryDirectory() as folder:
            decks.std_cells(folder)
            text = line.line_deck(cor, PERIOD, folder, [49], 7e-12, line.MEASURE_TAIL)
        self.assertEqual(text.count("\n.ic v(xcore.xlgate.a)=1.8 v(xcore.xlgate.ab)=0 v(xcore.xlgate.c)=0 "
                                    "v(xcore.xlgate.hold)=1.8\n"), 1)
        self.assertIn(" core_open\n", text)
        self.assertNotIn("\nrun\n", text)
        self.assertEqual(text.count("\n.option noopiter\n.option method=trap\n"), 1)
        self.assertNotIn("wrdata", text)
        self.assertIn("set num_threads=1", text)
        stop = decks.T_START + 2 * PERIOD + line.MEASURE_TAIL
        self.assertIn(f".tran 7e-12 {stop} 0 7e-12", text)
        # code 49 is band 1 (Gray 1) at fine 17: d0, d4 and d5 high
        for bit in range(13):
            level = "1.8" if bit in (0, 4, 5) else "0"
            self.assertIn(f"vd{bit} d{bit}_a 0 pwl(0 {level})\n", text)

    def test_code_values_keep_their_points(self):
        # 63 to 45 to 32: every bit has a point pair at both changes, changing or not
        values = line.code_values(line.schedule([63, 45, 32], PERIOD), VDD)
        self.assertEqual([len(points) for points in values], [10] * 13)
        levels = {bit: [points[1], points[5], points[9]] for bit, points in enumerate(values)}
        for index, code in enumerate([63, 45, 32]):
            for bit, level in enumerate(decks.code_bits(code, 0)):
                self.assertAlmostEqual(levels[bit][index], level * VDD)
        self.assertAlmostEqual(values[0][2], decks.T_START + 0.6 * PERIOD, places=15)
        self.assertAlmostEqual(values[0][4], decks.T_START + 0.6 * PERIOD + 100e-12, places=15)


class Measure(unittest.TestCase):
    def setUp(self):
        self.saved = line.run_line

    def tearDown(self):
        line.run_line = self.saved

    def fake(self, delays):
        calls = []

        def run_line(session, codes, step, tail):
            calls.append(codes[0])
            delay = delays[codes[0]] * 1e-12
            return [[0, delay / 4, delay / 2, 3 * delay / 4, delay]]
        line.run_line = run_line
        return calls

    def test_first_code_kept(self):
        calls = self.fake({49: 1657.5})
        code, times, offset, runs = line.measure(PERIOD, "unused", 49, 17.0, decks.Clock())
        self.assertEqual((code, runs, calls), (49, 1, [49]))
        self.assertAlmostEqual(offset, (PERIOD * 1e12 - 1657.5) / 17.0, places=6)

    def test_moved_once(self):
        # 1620 ps is 2.7 codes short at 17 ps a code: the read moves to code 52
        calls = self.fake({49: 1620.0, 52: 1670.0})
        code, times, offset, runs = line.measure(PERIOD, "unused", 49, 17.0, decks.Clock())
        self.assertEqual((code, runs, calls), (52, 2, [49, 52]))
        self.assertLess(abs(offset), 1.5)

    def test_still_far(self):
        self.fake({49: 1620.0, 52: 1630.0})
        with self.assertRaises(common.BenchError):
            line.measure(PERIOD, "unused", 49, 17.0, decks.Clock())
        # a move that would leave the band
        self.fake({62: 1500.0})
        with self.assertRaises(common.BenchError):
            line.measure(PERIOD, "unused", 62, 17.0, decks.Clock())


class FakeLibrary:
    """Stands in for libngspice: prints the lines given for each command and returns its code."""

    def __init__(self, printed=(), code=0, wave=None):
        self.printed = list(printed)
        self.code = code
        self.wave = wave
        self.commands = []

    def ngSpice_Command(self, text):
        text = text.decode()
        self.commands.append(text)
        line.Session.output.extend(self.printed)
        if self.wave and text.startswith("wrdata "):
            write_waves(self.folder, [430, 410, 415, 405]).rename(Path(self.folder) / text.split()[1])
        return self.code


class Session(unittest.TestCase):
    def setUp(self):
        self.saved = line.Session.library
        self.folder = tempfile.TemporaryDirectory()
        cor = dict(common.CORNERS["tt"], name="tt")
        self.session = line.Session(cor, PERIOD, self.folder.name)
        self.session.slots = 1

    def tearDown(self):
        line.Session.library = self.saved
        del line.Session.exits[:]
        self.folder.cleanup()

    def fake(self, **settings):
        line.Session.library = FakeLibrary(**settings)
        line.Session.library.folder = self.folder.name
        return line.Session.library

    def test_clean_command(self):
        self.fake(printed=["stdout Note: Compatibility modes selected: hs a",
                           "stderr Warning: Dynamic gmin stepping failed"])
        self.assertEqual(len(self.session.command("tran 7e-12 5e-09 0 7e-12")), 2)
        self.assertIn("> tran 7e-12", (Path(self.folder.name) / "line.log").read_text())

    def test_failed_command(self):
        for printed, code in ((["stderr Error: no such vector v(ph0)"], 0), (["stderr doAnalyses: TRAN:  Timestep too small"], 0),
                              (["stdout measure tdelay failed"], 0), ([], 1)):
            self.fake(printed=printed, code=code)
            with self.assertRaises(common.BenchError):
                self.session.command("tran 7e-12 5e-09 0 7e-12")

    def test_exit_fails(self):
        self.fake()
        line.Session.exits.append(1)
        with self.assertRaises(common.BenchError):
            self.session.command("tran 7e-12 5e-09 0 7e-12")

    def test_run_reads_its_wave(self):
        library = self.fake(wave=True)
        times = self.session.run([49], 7e-12, line.MEASURE_TAIL)[0]
        figures = line.figures_of(times, PERIOD)
        self.assertAlmostEqual(figures["quad_error_ps"], 15.0, delta=0.05)
        self.assertEqual(sum(command.startswith("alter @vd") for command in library.commands), 13)
        self.assertIn("tran 7e-12 ", library.commands[-2])

    def test_fewer_codes_alter_the_same_points(self):
        # a one-code read in a session loaded with three codes holds code 49 at all ten points
        library = self.fake(wave=True)
        self.session.slots = 3
        self.session.run([49], 7e-12, line.MEASURE_TAIL)
        alters = [command for command in library.commands if command.startswith("alter @vd")]
        self.assertEqual(len(alters), 13)
        for command in alters:
            self.assertEqual(len(command.split("[ ")[1].split(" ]")[0].split()), 10)
        self.assertTrue(alters[0].endswith(" 1.8 ]") and " 0 ]" not in alters[0])
        self.assertTrue(alters[1].endswith(" 0 ]") and " 1.8 " not in alters[1])

    def test_run_without_wave_fails(self):
        self.fake()
        (Path(self.folder.name) / "line1.txt").write_text("time v(ph0)\n0 0\n")
        with self.assertRaises(OSError):
            self.session.run([49], 7e-12, line.MEASURE_TAIL)

    def test_too_many_codes(self):
        self.fake()
        with self.assertRaises(common.BenchError):
            self.session.run([49, 50], 7e-12, line.MEASURE_TAIL)


if __name__ == "__main__":
    unittest.main()
