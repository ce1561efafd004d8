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
