import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import decks  # noqa: E402
import loopmodel  # noqa: E402
import model  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "model"


def linear_table():
    return {code: (1045 + 4 * 79.4 * (code >> 5) + 4 * 132.5 * (code & 31) / 31) / 1e3 for code in range(512)}


def run_model(*args):
    return subprocess.run([str(BUILD / "model")] + [str(arg) for arg in args], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)


class TestModelBuild(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        proc = subprocess.run(["make", "--no-print-directory", "-s", "model-build"], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if proc.returncode != 0:
            raise AssertionError("make model-build failed:\n" + proc.stdout[-2000:])

    def test_known_answers(self):
        proc = subprocess.run([str(BUILD / "test_model")], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
        self.assertIn("failures = 0", proc.stdout, proc.stdout)
        self.assertEqual(proc.returncode, 0)

    def test_bench_file_locks_at_one_period(self):
        proc = run_model("--params", CASES / "model_params_linear.txt", "--case", "cold16")
        self.assertEqual(proc.returncode, 0, proc.stdout)
        self.assertIn("case cold16 PASS", proc.stdout)

    def test_bench_runs_only_model_cases(self):
        proc = run_model("--list")
        self.assertEqual(proc.returncode, 0, proc.stdout)
        self.assertLessEqual(set(model.CASES), set(proc.stdout.split()))

    def test_preload_cases_on_the_linear_line(self):
        for name in ("preload_top", "preload_2t", "preload_edge_600", "preload_edge_300"):
            proc = run_model("--params", CASES / "model_params_linear.txt", "--case", name)
            self.assertEqual(proc.returncode, 0, proc.stdout)
            self.assertIn(f"case {name} PASS", proc.stdout)

    def test_vernier_places_the_freeze_inside_the_step(self):
        proc = run_model("--params", CASES / "model_params_linear.txt", "--case", "vernier_fractions")
        self.assertEqual(proc.returncode, 0, proc.stdout)
        self.assertIn("case vernier_fractions PASS", proc.stdout)
        verniers = re.findall(r"of the step above code \d+: frozen code \d+ vernier (\d{4})", proc.stdout)
        self.assertEqual(len(verniers), 3, proc.stdout)
        self.assertLess(int(verniers[0], 2), int(verniers[2], 2))

    def test_relock_from_binary_preloads(self):
        # the command handshake, the held jump, five fine trials and five tracking updates to the fourth
        # reversal take 14 updates of 8 cycles (DR51), less up to one update for the phase of the write
        proc = run_model("--params", CASES / "model_params_linear.txt", "--figures", "--fref", "600M", "--phases", 2)
        self.assertEqual(proc.returncode, 0, proc.stdout)
        target = int(re.search(r"^lock code 600 MHz: (\d+)$", proc.stdout, re.M).group(1))
        slowest = int(re.search(r"^  slowest relock at 600 MHz from preload (\d+)", proc.stdout, re.M).group(1))
        self.assertLessEqual(abs(slowest - target), 2)
        cycles = model.figures_from_rows(proc.stdout)["relock_cycles"]
        self.assertGreaterEqual(cycles, 104)
        self.assertLessEqual(cycles, 136)

    def test_garbled_short_and_missing_files_fail(self):
        for name in ("model_params_garbled.txt", "model_params_short.txt", "model_params_absent.txt"):
            proc = run_model("--params", CASES / name, "--case", "cold16")
            self.assertEqual(proc.returncode, 2, name)
            self.assertNotIn("PASS", proc.stdout)

    def test_trajectory_file_from_track(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "trajectory.txt"
            proc = run_model("--params", CASES / "model_params_linear.txt", "--case", "track", "--preload", 45,
                             "--out", out)
            self.assertEqual(proc.returncode, 0, proc.stdout)
            rows = [line.split() for line in out.read_text().splitlines()[1:]]
        self.assertGreater(len(rows), 20)
        # the release edge, then the first reading at the start code
        self.assertEqual(rows[0][2], "TRACK")
        self.assertEqual(int(rows[1][5]), 45)
        # tracking moves the code by one per update once the preload is in the line
        codes = [int(row[3]) for row in rows if row[2] == "TRACK"]
        self.assertTrue(codes and all(abs(b - a) <= 1 for a, b in zip(codes, codes[1:])))
        self.assertLess(abs(float(rows[-1][7]) - (-4.0)), 6.84)


class TestParameterFile(unittest.TestCase):
    def duties(self):
        return {name: 0.5 for name in loopmodel.PHASES}

    def test_widening_follows_duty(self):
        duties = self.duties()
        duties["ph270"] = 0.53
        text = loopmodel.format_params("tt", linear_table(), 5.8, -4, 98, duties, 0.5, 1666.667)
        self.assertIn("tap 270 0.530000 50.0000", text)
        self.assertIn("code 511 ", text)
        self.assertTrue(text.endswith("end\n"))

    def test_table_in_ps(self):
        text = loopmodel.format_params("tt", linear_table(), 5.8, -4, 98, self.duties(), 0.5, 1666.667)
        self.assertIn("code 0 1045.0000", text)

    def test_incomplete_or_bad_values_fail(self):
        table = linear_table()
        del table[511]
        with self.assertRaises(BenchError):
            loopmodel.format_params("tt", table, 5.8, -4, 98, self.duties(), 0.5, 1666.667)
        with self.assertRaises(BenchError):
            loopmodel.format_params("tt", linear_table(), math.nan, -4, 98, self.duties(), 0.5, 1666.667)


def line_reads(base, span, weights, vernier_ps=5.5):
    """Line reads at the train's points: band b starts at base(b) and spans span(b) ns, and weights
    gives the share band's five fine bits in ps."""
    reads = {}
    for band in range(16):
        reads[(band * 32, 0)] = base(band)
        reads[(band * 32 + 31, 0)] = base(band) + span(band)
    for bit, weight in enumerate(weights):
        reads[(32 + (1 << bit), 0)] = base(1) + weight * 1e-3
    reads[(0, 1)] = base(0) + vernier_ps * 1e-3
    return reads


def zero_vernier(reads):
    return {code: delay for (code, vernier), delay in reads.items() if vernier == 0}


class TestLineTable(unittest.TestCase):
    def base(self, band):
        return 1.0 + 0.32 * band

    def test_points_and_steps(self):
        points = decks.line_points()
        self.assertEqual(len(points), 38)
        self.assertEqual(len(set(points)), 38)
        for band in range(16):
            self.assertIn((band * 32, 0), points)
            self.assertIn((band * 32 + 31, 0), points)
        self.assertIn((48, 0), points)
        self.assertNotIn((2 * 32 + 16, 0), points)
        self.assertIn((0, 1), points)
        steps = decks.line_steps(points)
        self.assertEqual(len(steps), 47)
        self.assertEqual(sorted({step[:2] for step in steps if step[2]}), points)
        repeats = [index for index in range(1, len(steps)) if steps[index] == steps[index - 1]]
        self.assertEqual([steps[index][0] for index in repeats], [448])
        self.assertEqual(steps[repeats[0] + 1][0], 480)
        # every read loads the same fine code and vernier, and the coarse code moves by one at most
        for old, new in zip(steps, steps[1:]):
            self.assertIn(abs((new[0] >> 5) - (old[0] >> 5)), (0, 1))
            if old[2]:
                self.assertEqual((old[0] & 31, old[1]), (new[0] & 31, new[1]))
        self.assertEqual(steps[-1], (31, 0, True))

    def test_steps_across_bands(self):
        steps = decks.line_steps([(32, 0), (96, 0), (95, 0), (2 * 32 + 5, 0)], repeat=None)
        self.assertEqual(steps, [(69, 0, True), (69, 0, False), (32, 0, True), (64, 0, False), (96, 0, True),
                                 (96, 0, False), (95, 0, True)])

    def test_each_band_keeps_its_own_span(self):
        # binary bits, so every band is linear in fine, and band 0 spans twice the others
        reads = line_reads(self.base, lambda band: 0.62 if band == 0 else 0.31, [10, 20, 40, 80, 160])
        table = decks.line_table(zero_vernier(reads))
        self.assertEqual(sorted(table), list(range(512)))
        self.assertAlmostEqual(table[21], 1.0 + 0.62 * 21 / 31)
        self.assertAlmostEqual(table[5 * 32 + 21], 2.6 + 0.31 * 21 / 31)
        self.assertAlmostEqual(table[15 * 32 + 31], 5.8 + 0.31)
        self.assertAlmostEqual(decks.line_rows(reads)["vernier_step_ps"], 5.5)

    def test_rest_spread_by_weight(self):
        # the bits add up to 124 ps of the share band's 155 ps, so each bit gains a quarter, and band 9
        # scales the shares to its own 310 ps
        reads = line_reads(self.base, lambda band: 0.31 if band == 9 else 0.155, [4, 8, 16, 32, 64])
        table = decks.line_table(zero_vernier(reads))
        self.assertAlmostEqual((table[32 + 16] - table[32]) * 1e3, 80)
        self.assertAlmostEqual((table[32 + 1] - table[32]) * 1e3, 5)
        self.assertAlmostEqual((table[9 * 32 + 16] - table[9 * 32]) * 1e3, 160)
        self.assertAlmostEqual((table[9 * 32 + 3] - table[9 * 32]) * 1e3, 30)

    def test_missing_or_falling_codes_raise(self):
        reads = line_reads(self.base, lambda band: 0.31, [10, 20, 40, 80, 160])
        for key in ((32 + 8, 0), (32, 0), (63, 0)):
            partial = dict(reads)
            del partial[key]
            with self.assertRaises(BenchError):
                decks.line_table(zero_vernier(partial))
        self.assertNotIn(6 * 32 + 5, decks.line_table(zero_vernier({key: value for key, value in reads.items()
                                                                    if key != (6 * 32, 0)})))
        for band in (1, 6):
            falling = dict(reads)
            falling[(band * 32 + 31, 0)] = falling[(band * 32, 0)] - 0.001
            with self.assertRaises(BenchError):
                decks.line_table(zero_vernier(falling))


class TestLineRows(unittest.TestCase):
    def reads(self, short_band, cells=None):
        # bands of 0.62 ns and line steps of 0.32 ns between bands, one band shorter
        cells = cells or {}
        reads, start = {}, 1.2
        for band in range(16):
            if band:
                start += cells.get(band - 1, 0.32)
            span = 0.45 if band == short_band else 0.62
            reads[(band * 32, 0)] = start
            reads[(band * 32 + 31, 0)] = start + span
        reads[(0, 1)] = 1.2 + 0.007
        return reads

    def test_least_overlap_of_every_pair(self):
        # a short band lowers its overlap with the band above it, in fine codes of that band
        for short in (4, 12):
            rows = decks.line_rows(self.reads(short))
            self.assertEqual(rows["overlap_band"], short)
            self.assertAlmostEqual(rows["overlap_codes"], (0.45 - 0.32) / (0.62 / 31))
        rows = decks.line_rows(self.reads(None))
        self.assertAlmostEqual(rows["overlap_codes"], (0.62 - 0.32) / (0.62 / 31))
        self.assertEqual(rows["overlap_band"], 0)

    def test_ends_cells_and_vernier(self):
        rows = decks.line_rows(self.reads(None, {4: 0.40, 9: 0.36}))
        self.assertAlmostEqual(rows["line_min_ns"], 1.2)
        self.assertAlmostEqual(rows["line_max_ns"], 1.2 + 13 * 0.32 + 0.40 + 0.36 + 0.62)
        self.assertAlmostEqual(rows["coarse_cell_ps"], 100.0)
        self.assertAlmostEqual(rows["vernier_step_ps"], 7.0)
        self.assertAlmostEqual(rows["lsb_ps"], 20.0)
        rows = decks.line_rows(self.reads(None, {9: 0.40, 4: 0.36}))
        self.assertAlmostEqual(rows["coarse_cell_ps"], 100.0)

    def test_missing_codes_raise(self):
        for key in ((0, 0), (511, 0), (7 * 32 + 31, 0), (0, 1)):
            reads = self.reads(None)
            del reads[key]
            with self.assertRaises(BenchError):
                decks.line_rows(reads)


class TestLineTrainReads(unittest.TestCase):
    steps = [(0, 0, True), (31, 0, True), (480, 0, True), (480, 0, True), (511, 0, True)]

    def test_each_step_from_its_edge(self):
        # edge 0 follows the preload's long low time and is not read; edges 1 and 2 read step 0
        delays = [1.0008e-9, 1.0e-9, 1.0021e-9, 1.5e-9, 5.7e-9, 5.7035e-9, 6.3e-9]
        reads = decks.line_train_reads(delays, self.steps)
        self.assertEqual(sorted(reads), [(0, 0), (31, 0), (480, 0), (511, 0)])
        self.assertAlmostEqual(reads[(0, 0)], 1.0021e-9)
        self.assertAlmostEqual(reads[(31, 0)], 1.5e-9)
        self.assertAlmostEqual(reads[(480, 0)], 5.7e-9)
        self.assertAlmostEqual(reads[(511, 0)], 6.3e-9)

    def test_reads_that_disagree_raise(self):
        for index, delay in ((5, 5.72e-9), (4, 5.68e-9), (1, 1.01e-9), (2, 0.99e-9)):
            delays = [1.0e-9, 1.0e-9, 1.0e-9, 1.5e-9, 5.7e-9, 5.7e-9, 6.3e-9]
            delays[index] = delay
            with self.assertRaises(BenchError):
                decks.line_train_reads(delays, self.steps)

    def test_edge_count_must_match(self):
        with self.assertRaises(BenchError):
            decks.line_train_reads([1.0e-9] * 6, self.steps)
        with self.assertRaises(BenchError):
            decks.line_train_reads([1.0e-9] * 8, self.steps)


class TestLockCode(unittest.TestCase):
    def test_lock_code_by_delay(self):
        table = {code: 10.0 for code in range(512)}
        table[40], table[70] = 1.60, 1.65
        self.assertEqual(loopmodel.lock_code(table, 1.6667), 70)
        table[40], table[70] = 1.65, 1.60
        self.assertEqual(loopmodel.lock_code(table, 1.6667), 40)
        with self.assertRaises(BenchError):
            loopmodel.lock_code(table, 1.0)


class TestModelOutput(unittest.TestCase):
    def test_worst_rows_in_both_orders(self):
        text = (CASES / "model_rows.txt").read_text()
        expected = {"lock_cycles": 150, "relock_cycles": 90, "fail_50mhz": 1, "jumps_unheld": 0}
        self.assertEqual(model.figures_from_rows(text), expected)
        reversed_text = "\n".join(reversed(text.splitlines()))
        self.assertEqual(model.figures_from_rows(reversed_text), expected)

    def test_missing_or_garbled_rows_fail(self):
        text = (CASES / "model_rows.txt").read_text()
        without_relock = "\n".join(line for line in text.splitlines() if not line.startswith("relock"))
        with self.assertRaises(BenchError):
            model.figures_from_rows(without_relock)
        with self.assertRaises(BenchError):
            model.figures_from_rows(text.replace("fail=1", "fail=yes"))
        with self.assertRaises(BenchError):
            model.figures_from_rows("")

    def test_case_outcome(self):
        self.assertEqual(model.case_outcome("cold16", 0, "case cold16 PASS\n"), "PASS")
        self.assertEqual(model.case_outcome("cold16", 1, "case cold16 MISS\n"), "MISS")
        for code, text in ((0, ""), (2, "case cold16 PASS\n"), (0, "case cold16 MISS\n"), (1, "case other MISS\n")):
            with self.assertRaises(BenchError):
                model.case_outcome("cold16", code, text)

    def test_bringup_count(self):
        self.assertEqual(model.bringup_failures(0, "PASS a\nbringup_failures = 2\n"), 2)
        with self.assertRaises(BenchError):
            model.bringup_failures(0, "PASS a\n")
        with self.assertRaises(BenchError):
            model.bringup_failures(134, "bringup_failures = 0\n")


if __name__ == "__main__":
    unittest.main()
