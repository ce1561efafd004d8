import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import decks  # noqa: E402
import lock  # noqa: E402

PERIOD = 1 / 600e6


def band_ends(starts, span=0.120):
    """Per-stage delays at fine 0 and 31 of bands with the given fine-0 delays (ns)."""
    ends = {}
    for band, low in starts.items():
        ends[band << 5] = low
        ends[(band << 5) | 31] = low + span
    return ends


class LockPoint(unittest.TestCase):
    def test_deepest_band(self):
        # a quarter period at 600 MHz is 416.7 ps: 22.4 codes into band 1, 1.7 into band 2
        band, fine = decks.band_position(band_ends({0: 0.25, 1: 0.33, 2: 0.41, 3: 0.49}), PERIOD)
        self.assertEqual(band, 1)
        self.assertAlmostEqual(fine, 22.39, places=2)

    def test_deeper_band_above(self):
        # now 12.1 codes into band 2 and 8.6 into band 1: the higher band wins
        band, fine = decks.band_position(band_ends({1: 0.33, 2: 0.37, 3: 0.49}), PERIOD)
        self.assertEqual(band, 2)
        self.assertAlmostEqual(fine, 12.06, places=2)

    def test_no_band_or_garbled(self):
        with self.assertRaises(common.BenchError):
            decks.band_position(band_ends({0: 0.10, 1: 0.20}), PERIOD)
        with self.assertRaises(common.BenchError):
            decks.band_position({}, PERIOD)
        with self.assertRaises(common.BenchError):
            decks.band_position({32: 0.45, 63: 0.40}, PERIOD)

    def test_lock_and_start(self):
        table = {(1 << 5) | fine: 0.33 + 0.0039 * fine for fine in range(18, 27)}
        self.assertEqual(lock.lock_point(table, PERIOD, 1), (54, 52))

    def test_kept_inside_the_band(self):
        table = {(2 << 5) | fine: 0.41 + 0.0039 * fine for fine in range(0, 4)}
        self.assertEqual(lock.lock_point(table, PERIOD, 2), (68, 66))
        table = {(1 << 5) | fine: 0.30 + 0.0039 * fine for fine in range(26, 32)}
        self.assertEqual(lock.lock_point(table, PERIOD, 1), (61, 59))

    def test_nothing_fits(self):
        with self.assertRaises(common.BenchError):
            lock.lock_point({40: 0.5, 41: 0.51}, PERIOD, 1)
        with self.assertRaises(common.BenchError):
            lock.lock_point({40: 0.3}, PERIOD, 2)


class NearBands(unittest.TestCase):
    def test_estimate_picks_the_bands(self):
        # the tt estimate, scaled by 0.87: band 1 spans 318 to 465 ps and band 2 409 to 557 ps, and
        # a quarter period at 600 MHz (416.7 ps) lies in both; at 300 MHz (833 ps) in bands 5 to 7
        tt = dict(common.CORNERS["tt"], name="tt")
        self.assertEqual(lock.near_bands(tt, PERIOD), {1, 2})
        self.assertEqual(lock.near_bands(tt, 1 / 300e6), {5, 6, 7})
        self.assertEqual(lock.near_bands(tt, 1 / 5e9), {0})
        self.assertEqual(lock.near_bands(tt, 1 / 50e6), {15})

    def test_neighbour_that_could_hold_deeper(self):
        # 416.7 ps lies 4.4 codes into band 2 (0.40 to 0.52 ns): band 1 may hold it deeper
        self.assertEqual(lock.bands_to_add(band_ends({2: 0.40, 3: 0.50}), PERIOD), {1})
        # 27.5 codes into band 2 (0.31 to 0.43): band 3, whichever way the bands are given
        self.assertEqual(lock.bands_to_add(band_ends({1: 0.20, 2: 0.31}), PERIOD), {3})
        self.assertEqual(lock.bands_to_add(band_ends({2: 0.31, 1: 0.20}), PERIOD), {3})
        # 15.5 codes into band 2: neither neighbour can hold it deeper
        self.assertEqual(lock.bands_to_add(band_ends({2: 0.3567}), PERIOD), set())
        # measured neighbours are not measured again
        self.assertEqual(lock.bands_to_add(band_ends({1: 0.30, 2: 0.40, 3: 0.50}), PERIOD), set())

    def test_nothing_holds_the_quarter(self):
        self.assertEqual(lock.bands_to_add(band_ends({0: 0.10, 1: 0.20}), PERIOD), set(range(2, 16)))
        self.assertEqual(lock.bands_to_add({}, PERIOD), set(range(16)))


class LineEnds(unittest.TestCase):
    def setUp(self):
        self.saved = decks.line_train
        self.calls = []

        def line_train(points, folder, cor=None, repeat=decks.REPEAT_CODE):
            # a line of 1.0 ns plus 0.32 ns a band and 20 ps a fine code, and 6 ps of vernier
            self.calls.append(sorted(points))
            return {(code, vernier): 1.0 + 0.32 * (code >> 5) + 0.02 * (code & 31) + 0.006 * vernier
                    for code, vernier in points}

        decks.line_train = line_train

    def tearDown(self):
        decks.line_train = self.saved

    def test_band_table_and_vernier(self):
        cor = dict(common.CORNERS["tt"], name="tt")
        band, table, vernier_ns = lock.line_ends(Path("/nonexistent"), PERIOD, cor)
        # 1.6667 ns lies 1.8 codes into band 2 and 17.8 into band 1
        self.assertEqual(band, 1)
        self.assertAlmostEqual(vernier_ns, 0.006)
        self.assertIn((48, 0), self.calls[0])
        self.assertIn((0, 1), self.calls[0])
        self.assertAlmostEqual(4 * table[32 + 21], 1.32 + 0.42)
        self.assertAlmostEqual(4 * table[32 + 31], 1.32 + 0.62)
        read = {code for points in self.calls for code, _ in points}
        bands = {band for band in range(16) if band << 5 in read and (band << 5 | 31) in read}
        self.assertEqual({code >> 5 for code in table}, bands)


class Residual(unittest.TestCase):
    def test_known_answer(self):
        table = {100: 0.4150, 101: 0.4170, 102: 0.4190}
        # lines of 1656.667 and 1668.667 ps against four stages of 1660 and 1668 ps; code 103 is
        # not in the table
        line = {100: 1.656667, 101: 1.668667, 103: 1.7}
        got = lock.line_residual_ps(table, line)
        self.assertAlmostEqual(got, ((1656.667 - 1660) + (1668.667 - 1668)) / 2, places=2)

    def test_no_code_of_the_table(self):
        with self.assertRaises(common.BenchError):
            lock.line_residual_ps({100: 0.415}, {101: 1.66})

    def test_model_line(self):
        # reads stand where they exist, and the rest of the table moves by their mean residual
        table = {100: 0.4150, 101: 0.4170, 102: 0.4190}
        line = {100: 1.670, 101: 1.678}
        got = lock.model_line(table, line)
        self.assertEqual(got[100], 1.670)
        self.assertEqual(got[101], 1.678)
        self.assertAlmostEqual(got[102], 1.676 + 0.010, places=9)


class SettleMargin(unittest.TestCase):
    def test_known_answer_either_order(self):
        clock = [10e-9, 20e-9, 30e-9]
        self.assertAlmostEqual(lock.pd_settle_margin_ps([8e-9, 19.5e-9], clock), 500.0, places=6)
        self.assertAlmostEqual(lock.pd_settle_margin_ps([19.5e-9, 8e-9], clock), 500.0, places=6)

    def test_flat_pd_late_raises(self):
        with self.assertRaises(common.BenchError):
            lock.pd_settle_margin_ps([], [10e-9, 20e-9])
        # a pd_late that only moved after the last loop clock gives no margin either
        with self.assertRaises(common.BenchError):
            lock.pd_settle_margin_ps([31e-9], [10e-9, 20e-9])


class LineAlone(unittest.TestCase):
    """A synthetic line-alone run: 0-degree edges every period from the release, and each
    360-degree edge one line delay after its 0-degree edge, the delay set by the code that the
    schedule reads on that edge."""

    codes = [20, 21, 22]
    delays = {20: 1640e-12, 21: 1661e-12, 22: 1683e-12}

    def waves(self, delays=None, drop=None):
        import numpy as np
        delays = delays or self.delays
        vdd = 1.8
        reads, _ = lock.line_schedule(self.codes, PERIOD)
        last = max(reads.values())
        t = np.arange(0, decks.T_START + (last + 3) * PERIOD, 1e-12)
        ph0 = np.zeros_like(t)
        ph360 = np.zeros_like(t)
        code = self.codes[0]
        for edge in range(lock.LINE_HOLD_CYCLES + 2, last + 2):
            code = next((c for c, read in reads.items() if read == edge), code)
            zero = decks.T_START + edge * PERIOD + 200e-12
            ph0[(t >= zero) & (t < zero + PERIOD / 2)] = vdd
            if edge != drop:
                ph360[(t >= zero + delays[code]) & (t < zero + delays[code] + PERIOD / 2)] = vdd
        return {"time": t, "v(ph0)": ph0, "v(ph360)": ph360}, reads

    def test_schedule(self):
        reads, changes = lock.line_schedule(self.codes, PERIOD)
        first = lock.LINE_HOLD_CYCLES + 2
        self.assertEqual(reads, {20: first, 21: first + 2, 22: first + 4})
        self.assertEqual(changes[0], (0.0, 20))
        # code 21 changes in the low half of the cycle two edges before its read edge
        self.assertAlmostEqual(changes[1][0], decks.T_START + (first + 0.6) * PERIOD, places=15)
        self.assertEqual([code for _, code in changes], self.codes)

    def test_known_delays(self):
        table, reads = self.waves()
        line = lock.line_reads(table, 1.8, PERIOD, reads)
        self.assertEqual(sorted(line), self.codes)
        for code in self.codes:
            self.assertAlmostEqual(line[code], self.delays[code] * 1e9, delta=2e-6)

    def test_code_that_did_not_load(self):
        table, reads = self.waves(delays={20: 1640e-12, 21: 1641e-12, 22: 1683e-12})
        with self.assertRaises(common.BenchError):
            lock.line_reads(table, 1.8, PERIOD, reads)

    def test_lost_edge(self):
        table, reads = self.waves(drop=lock.line_schedule(self.codes, PERIOD)[0][21])
        with self.assertRaises(common.BenchError):
            lock.line_reads(table, 1.8, PERIOD, reads)

    def test_codes_wanted(self):
        # window around the table's lock code first, then every code within two of the line's lock
        self.assertEqual(lock.line_codes_wanted({}, PERIOD, 1, 50), list(range(46, 53)))
        line = {code: 1.666 + 0.02 * (code - 47) for code in range(45, 53)}
        # 1.6667 ns: code 47 is the longest that fits, and codes 45 to 49 are read
        self.assertEqual(lock.line_codes_wanted(line, PERIOD, 1, 50), [])
        line = {code: 1.566 + 0.02 * (code - 47) for code in range(45, 53)}
        # every code fits: 52 is the lock code, so 53 and 54 are still wanted
        self.assertEqual(lock.line_codes_wanted(line, PERIOD, 1, 50), [53, 54])

    def test_open_core(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            text = decks.open_core(folder).read_text()
            self.assertIn(".subckt core_open ", text)
            self.assertIn("xcodecap clk vdd ", text)
            self.assertNotIn(".include vref.spice", text)
            self.assertNotIn("xcodecap clk load ", text)
            garbled = Path(folder) / "core.spice"
            garbled.write_text(text)
            with self.assertRaises(common.BenchError):
                decks.open_core(Path(folder) / "again", garbled)


    def test_open_loop_holds_pd_en_low(self):
        # FROZEN holds pd_en low, so the open-loop check does too (DR63); the line alone keeps it high
        import tempfile
        cor = dict(common.CORNERS["tt"], name="tt")
        with tempfile.TemporaryDirectory() as folder:
            check = lock.check_deck(cor, PERIOD, 42, 3, folder, 20e-9)
            line, _ = lock.line_deck(cor, PERIOD, folder, [40, 41], 7e-12)
        self.assertIn("vpd_en pd_en_a 0 0\n", check)
        self.assertNotIn("vpd_en pd_en_a 0 {vdd}", check)
        self.assertIn("vpd_en pd_en_a 0 {vdd}\n", line)

class QuadNominal(unittest.TestCase):
    """Ten open-loop cycles whose spacings alternate about 428, 412, 414 and 406 ps (D = 1660 ps)."""

    def edges(self, cycles=12, drop=None):
        import numpy as np
        start = decks.T_START + 6 * PERIOD
        spacings = np.array([428e-12, 412e-12, 414e-12, 406e-12])
        edges = {name: [] for name in decks.PHASE_NAMES}
        for cycle in range(cycles):
            wobble = np.array([1, -1, 1, -1]) * (1e-12 if cycle % 2 else -1e-12)
            times = start + cycle * PERIOD + 200e-12 + np.concatenate([[0], np.cumsum(spacings + wobble)])
            for name, time in zip(decks.PHASE_NAMES, times):
                if (name, cycle) != drop:
                    edges[name].append(time)
        return start, {name: np.array(times) for name, times in edges.items()}

    def test_known_answer(self):
        start, edges = self.edges()
        figures = lock.quad_nominal(edges["ph0"], edges, PERIOD, start)
        self.assertAlmostEqual(figures["quad_delay_ps"], 1660.0, places=6)
        expected = {"90": (428, 13), "180": (412, -3), "270": (414, -1), "360": (406, -9)}
        for name, (spacing, error) in expected.items():
            self.assertAlmostEqual(figures[f"quad_spacing_{name}_ps"], spacing, places=6)
            self.assertAlmostEqual(figures[f"quad_error_{name}_ps"], error, places=6)
        self.assertAlmostEqual(figures["quad_nominal_ps"], 13.0, places=6)

    def test_largest_either_order(self):
        import numpy as np
        start, edges = self.edges()
        # the same edges mirrored in time: spacings 406, 414, 412, 428, the largest error now last
        mirror = {name: np.sort(2 * start + 20 * PERIOD - edges[other])
                  for name, other in zip(decks.PHASE_NAMES, reversed(decks.PHASE_NAMES))}
        begin = 2 * start + 20 * PERIOD - edges["ph360"].max() - 1e-12
        figures = lock.quad_nominal(mirror["ph0"], mirror, PERIOD, begin)
        self.assertAlmostEqual(figures["quad_error_360_ps"], 13.0, places=6)
        self.assertAlmostEqual(figures["quad_error_90_ps"], -9.0, places=6)
        self.assertAlmostEqual(figures["quad_nominal_ps"], 13.0, places=6)

    def test_too_few_cycles_or_a_lost_edge(self):
        start, edges = self.edges(cycles=9)
        with self.assertRaises(common.BenchError):
            lock.quad_nominal(edges["ph0"], edges, PERIOD, start)
        start, edges = self.edges(drop=("ph180", 4))
        with self.assertRaises(common.BenchError):
            lock.quad_nominal(edges["ph0"], edges, PERIOD, start)


class Frequency(unittest.TestCase):
    def test_units(self):
        self.assertEqual(lock.parse_frequency("600M"), 600e6)
        self.assertEqual(lock.parse_frequency("300MHz"), 300e6)
        self.assertEqual(lock.parse_frequency("1.5G"), 1.5e9)

    def test_garbled(self):
        for text in ("", "fast", "600 X", "-3M"):
            with self.assertRaises(common.BenchError):
                lock.parse_frequency(text)


if __name__ == "__main__":
    unittest.main()


class Fit(unittest.TestCase):
    def table(self):
        # per stage: O 250 ps, c 80 ps, fine unit 4 ps
        table = {band << 5: 4 * (0.250 + 0.080 * band) for band in (0, 2, 3, 7, 15)}
        for fine in (9, 10, 11, 31):
            table[(2 << 5) | fine] = 4 * (0.250 + 0.080 * 2 + 0.004 * fine)
        return table

    def test_known_answer(self):
        fit = lock.fit_core(self.table(), (2 << 5) | 10, 0.005)
        self.assertAlmostEqual(fit["C_FS"], 80000, delta=1)
        self.assertAlmostEqual(fit["U_FS"], 4000, delta=1)
        self.assertAlmostEqual(fit["O_FS"], 250000, delta=1)
        self.assertEqual(fit["V_FS"], 5000)

    def test_bad_input(self):
        with self.assertRaises(common.BenchError):
            lock.fit_core({0: 1.0}, 0, 0.005)
        with self.assertRaises(common.BenchError):
            lock.fit_core(self.table(), (2 << 5) | 10, -0.001)


class Closed(unittest.TestCase):
    """A synthetic closed-loop run: the line held, then codes 100, 101, 102, 101, 102 one update each,
    with 360 late by 30, 20, 10, 20 and 10 ps in the sampled cycle of each update."""

    def waves(self, lock_falls=False, flat_pd=False):
        import numpy as np
        period = 1 / 600e6
        vdd = 1.8
        release = decks.T_START + 16 * period
        t = np.arange(0, decks.T_START + 60 * period, 1e-12)

        def square(delay, cycle, start=0.0):
            phase = np.mod(t - delay, cycle)
            return np.where((t >= start) & (phase < cycle / 2), vdd, np.where(t < start, vdd, 0.0))

        clock = square(decks.T_START, 8 * period)
        rises = decks.T_START + 8 * period * np.arange(1, 8)
        codes = [0, 0, 100, 101, 102, 101, 102, 102]
        lates = [0, 0, 30e-12, 20e-12, 10e-12, 20e-12, 10e-12, 10e-12]
        bits = {name: np.zeros_like(t) for name in lock.CODE_BITS}
        ph360 = np.zeros_like(t)
        previous = 0.0
        for index, stop in enumerate(list(rises) + [t[-1] + 1e-12]):
            span = (t >= previous) & (t < stop)
            word = lm_word(codes[index])
            for bit, name in enumerate(lock.CODE_BITS):
                bits[name][span] = vdd * ((word >> (8 - bit)) & 1)
            ph360[span] = square(decks.T_START + lates[index], period, release)[span]
            previous = stop
        lock_level = np.where(t > rises[3] + 0.1e-9, vdd, 0.0)
        if lock_falls:
            lock_level = np.where(t > rises[4] + 0.1e-9, 0.0, lock_level)
        # pd_late rises 700 ps before one loop clock and falls 900 ps before another
        pd_late = np.where((t > rises[2] - 700e-12) & (t < rises[4] - 900e-12), vdd, 0.0)
        if flat_pd:
            pd_late = np.zeros_like(t)
        table = {"time": t, "v(clk_loop_l)": clock, "v(ph0)": square(decks.T_START, period, release),
                 "v(ph360)": ph360, "v(lock)": lock_level, "v(line_en)": np.where(t > release - 1e-9, vdd, 0.0),
                 "v(pd_late)": pd_late, "i(vdd)": np.full_like(t, -1e-3)}
        for name in ("ph90", "ph180", "ph270"):
            table[f"v({name})"] = square(decks.T_START + period / 4, period, release)
        for name in lock.CODE_BITS:
            table[f"v({name}_a)"] = bits[name]
        return table, period

    def test_known_answer(self):
        table, period = self.waves()
        figures, codes, errors = lock.analyse_closed(table, common.CORNERS["tt"], period, 100)
        self.assertEqual(codes[:4], [100, 101, 102, 101])
        for got, want in zip(errors[:4], [30, 20, 10, 20]):
            self.assertAlmostEqual(got, want, delta=1.0)
        self.assertEqual(figures["closed_reversals"], 2)
        self.assertEqual(figures["closed_locked"], 1)
        self.assertEqual(figures["closed_held_updates"], 3)
        self.assertEqual(figures["closed_lock_update"], 2)
        self.assertEqual(figures["closed_odd_edge_intervals"], 0)
        self.assertAlmostEqual(figures["closed_core_mw"], 1.8, places=3)
        self.assertAlmostEqual(figures["pd_settle_margin_ps"], 700.0, delta=1.0)

    def test_flat_pd_late(self):
        table, period = self.waves(flat_pd=True)
        with self.assertRaises(common.BenchError):
            lock.analyse_closed(table, common.CORNERS["tt"], period, 100)

    def test_lock_that_falls(self):
        table, period = self.waves(lock_falls=True)
        figures, _, _ = lock.analyse_closed(table, common.CORNERS["tt"], period, 100)
        self.assertEqual(figures["closed_locked"], 0)
        self.assertEqual(figures["closed_held_updates"], 0)

    def test_no_start_code(self):
        table, period = self.waves()
        with self.assertRaises(common.BenchError):
            lock.analyse_closed(table, common.CORNERS["tt"], period, 300)


def lm_word(code):
    """Deck word of a binary code: coarse in Gray above the fine bits."""
    coarse, fine = code >> 5, code & 31
    return ((coarse ^ (coarse >> 1)) << 5) | fine

class Reversals(unittest.TestCase):
    def test_turns(self):
        self.assertEqual(lock.reversals([38, 39, 40, 41, 40, 40, 41, 40]), [3, 5, 6])
        self.assertEqual(lock.reversals([5, 4, 3, 4]), [2])
        self.assertEqual(lock.reversals([5, 5, 5]), [])


class ModelFiles(unittest.TestCase):
    cases = Path(__file__).resolve().parent / "cases"

    def test_trajectory_from_the_first_reading(self):
        codes, errors = lock.model_trajectory(self.cases / "lock_model_trajectory.txt", 60)
        self.assertEqual(codes, [60, 59, 58])
        self.assertEqual(errors, [75.0, 55.5, -20.25])

    def test_trajectory_wrong_preload_or_garbled(self):
        with self.assertRaises(common.BenchError):
            lock.model_trajectory(self.cases / "lock_model_trajectory.txt", 61)
        with self.assertRaises(common.BenchError):
            lock.model_trajectory(self.cases / "lock_model_trajectory_garbled.txt", 60)


class ModelTableMoved(unittest.TestCase):
    """The model on a linear parameter file stands in for the transistor run; the same file gives
    trajectory_pct 0, and the file with its table moved by one code does not."""

    cases = Path(__file__).resolve().parent / "cases"

    @classmethod
    def setUpClass(cls):
        import subprocess
        proc = subprocess.run(["make", "--no-print-directory", "-s", "model-build"], cwd=lock.ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if proc.returncode != 0:
            raise AssertionError("make model-build failed:\n" + proc.stdout[-2000:])

    @staticmethod
    def moved(text):
        """Every code takes the delay of the code above it."""
        rows = [line.split() for line in text.splitlines()]
        delays = {int(row[1]): row[2] for row in rows if row and row[0] == "code"}
        out = []
        for row in rows:
            if row and row[0] == "code":
                code = int(row[1])
                row = ["code", row[1], delays[min(code + 1, 511)]]
            out.append(" ".join(row))
        return "\n".join(out) + "\n"

    def test_moved_table_moves_the_trajectory(self):
        import tempfile
        text = (self.cases / "model_params_linear.txt").read_text()
        start, lock_code = 47, 49
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            for name in ("reference", "same", "moved"):
                (folder / name).mkdir()
            reference = lock.compare_with_model(text, PERIOD, start, lock_code, folder / "reference",
                                                list(range(start, start + 40)), [10.0] * 40)
            self.assertGreater(reference["compared_updates"], 10)
            codes, errors = lock.model_trajectory(folder / "reference" / "trajectory.txt", start)
            same = lock.compare_with_model(text, PERIOD, start, lock_code, folder / "same", codes, errors)
            moved = lock.compare_with_model(self.moved(text), PERIOD, start, lock_code, folder / "moved",
                                            codes, errors)
        self.assertEqual(same["trajectory_pct"], 0.0)
        self.assertEqual(same["edge_pct"], 0.0)
        # one code of a two-code step is 50 % wherever the moved model sits one code off
        self.assertGreater(moved["trajectory_pct"], 25.0)
        self.assertGreater(moved["edge_pct"], 20.0)
