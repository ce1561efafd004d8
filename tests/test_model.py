import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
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

    def test_line_table_is_four_stages(self):
        # a stage of 250 ps plus 80 ps a band and fine bits worth 1, 2, 4, 8 and 16 ps
        measured = {point: 0.25 + 0.08 * (point[0] >> 5) + (point[0] & 31) * 1e-3 for point in model.model_points()}
        measured[(model.VERNIER_CODE, 1)] = measured[(model.VERNIER_CODE, 0)] + 0.0055
        table, vernier_ps = model.line_table(measured)
        self.assertEqual(sorted(table), list(range(512)))
        self.assertAlmostEqual(table[0], 1.0)
        self.assertAlmostEqual(table[5 * 32 + 21], 4 * (0.25 + 0.4 + 0.021))
        self.assertAlmostEqual(vernier_ps, 5.5)
        del measured[(model.VERNIER_CODE, 1)]
        with self.assertRaises(BenchError):
            model.line_table(measured)

    def test_points(self):
        points = model.model_points()
        self.assertEqual(len(points), 43)
        self.assertEqual(len(set(points)), 43)
        for band in range(16):
            self.assertIn((band * 32, 0), points)
            self.assertIn((band * 32 + 31, 0), points)
        self.assertIn((12 * 32 + 16, 0), points)
        self.assertNotIn((3 * 32 + 16, 0), points)
        self.assertIn((model.VERNIER_CODE, 1), points)


def band_points(base, span, weights):
    """One stage at the model's codes: band b starts at base(b) and spans span(b) ns, and weights(b)
    gives the five fine bits in ps."""
    single = {}
    for band in range(16):
        single[band * 32] = base(band)
        single[band * 32 + 31] = base(band) + span(band)
    for band in (2, 12):
        for bit, weight in enumerate(weights(band)):
            single[band * 32 + (1 << bit)] = base(band) + weight * 1e-3
    return single


class TestBandTable(unittest.TestCase):
    def base(self, band):
        return 0.25 + 0.08 * band

    def test_each_band_keeps_its_own_span(self):
        # the bits are binary in both weight bands, so every band is linear in fine, and band 0 spans
        # twice the others
        single = band_points(self.base, lambda band: 0.248 if band == 0 else 0.124,
                             lambda band: [4, 8, 16, 32, 64])
        table = model.band_table(single)
        self.assertEqual(sorted(table), list(range(512)))
        self.assertAlmostEqual(table[21], 0.25 + 0.248 * 21 / 31)
        self.assertAlmostEqual(table[31], 0.25 + 0.248)
        self.assertAlmostEqual(table[5 * 32 + 21], 0.65 + 0.124 * 21 / 31)
        self.assertAlmostEqual(table[15 * 32 + 10], 1.45 + 0.124 * 10 / 31)

    def test_shares_between_the_weight_bands(self):
        # band 7 lies half way between bands 2 and 12, and spans twice their 124 ps
        single = band_points(self.base, lambda band: 0.248 if band == 7 else 0.124,
                             lambda band: [4, 8, 16, 32, 64] if band == 2 else [5, 9, 17, 33, 60])
        table = model.band_table(single)
        self.assertAlmostEqual((table[7 * 32 + 21] - table[7 * 32]) * 1e3, 9 + 33 + 124)
        self.assertAlmostEqual((table[7 * 32 + 10] - table[7 * 32]) * 1e3, 17 + 65)
        self.assertAlmostEqual((table[2 * 32 + 3] - table[2 * 32]) * 1e3, 12)
        self.assertAlmostEqual((table[12 * 32 + 3] - table[12 * 32]) * 1e3, 14)
        for band in range(16):
            self.assertAlmostEqual(table[band * 32 + 31], single[band * 32 + 31])

    def test_rest_spread_by_weight(self):
        # the bits of both weight bands add up to 124 ps of a 155 ps span, so each bit gains a quarter
        single = band_points(self.base, lambda band: 0.155, lambda band: [4, 8, 16, 32, 64])
        table = model.band_table(single)
        self.assertAlmostEqual((table[9 * 32 + 16] - table[9 * 32]) * 1e3, 80)
        self.assertAlmostEqual((table[9 * 32 + 1] - table[9 * 32]) * 1e3, 5)

    def test_missing_or_falling_codes_raise(self):
        single = band_points(self.base, lambda band: 0.124, lambda band: [4, 8, 16, 32, 64])
        for code in (9 * 32 + 31, 4 * 32, 12 * 32 + 8, 2 * 32 + 1):
            partial = dict(single)
            del partial[code]
            with self.assertRaises(BenchError):
                model.band_table(partial)
        for band in (0, 5):
            falling = dict(single)
            falling[band * 32 + 31] = falling[band * 32] - 0.001
            with self.assertRaises(BenchError):
                model.band_table(falling)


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
