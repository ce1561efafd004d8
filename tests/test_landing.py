import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import landing  # noqa: E402


def line_table(cells, span=310.0, start=1000.0):
    """Line delay of every code: band k starts after cells[0..k-1], fine steps of span / 31."""
    table = {}
    for code in range(512):
        band, fine = code >> 5, code & 31
        table[code] = start + sum(cells[:band]) + fine * span / 31
    return table


def csv_text(table, comment="# test table"):
    return "\n".join([comment, "code,line_ns"] + [f"{code},{value / 1e3:.7f}" for code, value in sorted(table.items())]) + "\n"


class Landing(unittest.TestCase):
    def test_lands_on_first_longer_code(self):
        # fine steps of 10 ps and a 200 ps cell: fine 31 of band 0 is 310 ps, band 1 starts at 200,
        # so its fine 11 (310) ties and fine 12 is the first longer code
        table = line_table([200.0] * 15)
        self.assertEqual(landing.ideal_landings(table)[0], 12)
        # a 250 ps cell after band 3 leaves band 4 starting later: fine 7 is the first past 310
        cells = [200.0] * 15
        cells[3] = 250.0
        landings = landing.ideal_landings(line_table(cells))
        self.assertEqual(landings[3], 7)
        self.assertEqual(landings[2], 12)

    def test_choice_is_halfway_and_order_free(self):
        typical = [10] * 15
        slow = [6] * 15
        fast = [12] * 15
        self.assertEqual(landing.choose({"tt": typical, "ss": slow, "ff": fast}), [9] * 15)
        self.assertEqual(landing.choose({"ff": fast, "tt": typical, "ss": slow}), [9] * 15)
        # a tie between two codes goes to the one nearer the typical corner
        self.assertEqual(landing.choose({"tt": [9] * 15, "ss": [6] * 15, "ff": [9] * 15}), [8] * 15)
        self.assertEqual(landing.choose({"tt": [6] * 15, "ss": [6] * 15, "ff": [9] * 15}), [7] * 15)

    def test_no_typical_fails(self):
        with self.assertRaises(landing.TableError):
            landing.choose({"ss": [6] * 15, "ff": [9] * 15})

    def test_gap_between_bands_fails(self):
        with self.assertRaises(landing.TableError):
            landing.ideal_landings(line_table([400.0] * 15))

    def test_missing_and_garbled_tables_fail(self):
        table = line_table([200.0] * 15)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "line_tt.csv"
            path.write_text(csv_text(table))
            corner, read = landing.read_table(path)
            self.assertEqual(corner, "tt")
            self.assertAlmostEqual(read[33], table[33], places=3)
            short = dict(table)
            del short[300]
            path.write_text(csv_text(short))
            with self.assertRaises(landing.TableError):
                landing.read_table(path)
            path.write_text(csv_text(table).replace("\n17,", "\n17,x"))
            with self.assertRaises(landing.TableError):
                landing.read_table(path)
            path.write_text(csv_text(table).replace("code,line_ns", "code,line_ps"))
            with self.assertRaises(landing.TableError):
                landing.read_table(path)
            other = Path(folder) / "table_tt.csv"
            other.write_text(csv_text(table))
            with self.assertRaises(landing.TableError):
                landing.read_table(other)
            with self.assertRaises(FileNotFoundError):
                landing.read_table(Path(folder) / "line_ss.csv")

    def test_sequencer_lines_are_compared(self):
        values = list(range(15))
        text = "\n".join(f"            4'd{lower}: return 5'd{value};" for lower, value in enumerate(values))
        self.assertEqual(landing.check_sequencer(text, values), [])
        self.assertEqual(len(landing.check_sequencer(text.replace("4'd3: return 5'd3;", "4'd3: return 5'd4;"),
                                                     values)), 1)
        self.assertEqual(len(landing.check_sequencer(text.replace("4'd9: return 5'd9;", ""), values)), 1)


if __name__ == "__main__":
    unittest.main()
