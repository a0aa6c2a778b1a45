# Model bench words and coils

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench  # noqa: E402


def bench(word_bits):
    folder = tempfile.mkdtemp()
    environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "header.spice",
                   "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
    with mock.patch.dict(os.environ, environment):
        return model_bench.Bench(word_bits)


class Words(unittest.TestCase):
    def test_three_bit_controls(self):
        print("words: each bit of a 3-bit word drives its own unit")
        three = bench(3)
        self.assertEqual(len(three.words), 8)
        for word, high in (("001", "45"), ("010", "90"), ("100", "180")):
            for unit in ("45", "90", "180"):
                self.assertEqual(three.word_level(word, unit), 1.8 if unit == high else 0.0, msg=f"{word} {unit}")

    def test_two_bit_controls(self):
        print("words: the 2-bit words keep word[0] on the 45 degree unit")
        two = bench(2)
        self.assertEqual(two.words, ("00", "01", "10", "11"))
        self.assertEqual(two.word_level("01", "45"), 1.8)
        self.assertEqual(two.word_level("01", "90"), 0.0)
        self.assertEqual(two.word_level("10", "90"), 1.8)

    def test_three_bit_coils_meet_at_the_swap(self):
        print("coils: the swap sits between the units' own Lmid halves")
        coils = bench(3).coils
        self.assertEqual(coils["45"]["ls_out"], coils["180"]["ls_in"])
        self.assertEqual(coils["90"]["ls_in"], coils["180"]["ls_out"])

    def test_missing_environment_fails(self):
        print("bench: a missing signoff variable fails")
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": ""}):
            with self.assertRaises(SystemExit):
                model_bench.Bench(3)


if __name__ == "__main__":
    unittest.main(verbosity=1)
