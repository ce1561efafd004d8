import fcntl
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402


def taken(path):
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return False
        except BlockingIOError:
            return True


class Slots(unittest.TestCase):
    def test_count_from_the_environment(self):
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "3"}):
            self.assertEqual(common.slot_count(), 3)
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "0"}):
            self.assertEqual(common.slot_count(), 1)

    def test_garbled_count(self):
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "many"}):
            with self.assertRaises(ValueError):
                common.slot_count()

    def test_count_within_memory_and_cores(self):
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": ""}):
            count = common.slot_count()
        self.assertGreaterEqual(count, 1)
        self.assertLessEqual(count, os.cpu_count())

    def test_two_runs_take_two_slots(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "2", "NGSPICE_SLOT_DIR": folder}):
                with common.ngspice_slot():
                    self.assertEqual([taken(Path(folder) / f"slot{i}") for i in range(2)], [True, False])
                    with common.ngspice_slot():
                        self.assertEqual([taken(Path(folder) / f"slot{i}") for i in range(2)], [True, True])
                self.assertEqual([taken(Path(folder) / f"slot{i}") for i in range(2)], [False, False])


if __name__ == "__main__":
    unittest.main()


CLEAR = {name: "" for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "CORNER", "VDD", "TEMP", "RC")}


class Corner(unittest.TestCase):
    def corner(self, **values):
        with mock.patch.dict(os.environ, dict(CLEAR, **values)):
            return common.corner()

    def test_defined_corner(self):
        ff = self.corner(CORNER="ff")
        self.assertEqual((ff["name"], ff["vdd"], ff["temp"], ff["rescap"]), ("ff", 1.89, 25, "res_low__cap_low"))

    def test_crossings_are_named_after_what_moved(self):
        hot = self.corner(CORNER="ff", TEMP="110", VDD="1.71")
        self.assertEqual((hot["name"], hot["process"], hot["vdd"], hot["temp"]), ("ff_110c_1.71v", "ff", 1.71, 110))
        cold = self.corner(CORNER="ss", TEMP="25")
        self.assertEqual((cold["name"], cold["vdd"], cold["temp"]), ("ss_25c", 1.71, 25))
        passives = self.corner(CORNER="ss", RC="low")
        self.assertEqual((passives["name"], passives["res"], passives["cap"], passives["rescap"]),
                         ("ss_rclow", "low", "low", "res_low__cap_low"))
        passives = self.corner(CORNER="ff", RC="high")
        self.assertEqual((passives["name"], passives["rescap"]), ("ff_rchigh", "res_high__cap_high"))

    def test_signoff_corner_is_not_moved(self):
        run = self.corner(SIGNOFF_CORNER="ss", SIGNOFF_VDD="1.71", SIGNOFF_TEMP="110", TEMP="25", RC="low")
        self.assertEqual((run["name"], run["temp"], run["rescap"]), ("ss", 110, "res_high__cap_high"))

    def test_unknown_names_fail(self):
        with self.assertRaises(common.BenchError):
            self.corner(CORNER="nokit")
        with self.assertRaises(common.BenchError):
            self.corner(CORNER="tt", RC="medium")
