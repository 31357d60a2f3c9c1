"""Transient bench wrapper"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tranbench  # noqa: E402


class MeasureTest(unittest.TestCase):
    def test_measure_lines(self):
        print("tranbench: measure results are read with their names and signs")
        text = ("vout_0              =  1.201800e+00 from=  3.500000e-04 to=  4.000000e-04\n"
                "droop               = -2.500000e-03 at=  1.000000e-04\n"
                "error_pct = 0.28\n"
                "Note: vout = 1.2 is not a measure\n")
        self.assertEqual(tranbench.measures(text), [("vout_0", 1.2018), ("droop", -0.0025)])

    def test_missing_deck_and_paths_fail(self):
        print("tranbench: a missing deck or missing sign-off paths fail")
        saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        try:
            for key in saved:
                os.environ.pop(key, None)
            self.assertEqual(tranbench.main(["benches/function.sp"]), 2)
            folder = tempfile.mkdtemp()
            os.environ.update(SIGNOFF_HEADER=os.path.join(folder, "h"), SIGNOFF_NETLIST=os.path.join(folder, "n"),
                              SIGNOFF_DIR=folder)
            self.assertEqual(tranbench.main([os.path.join(folder, "absent.sp")]), 1)
            garbled = os.path.join(folder, "garbled.sp")
            with open(garbled, "w") as handle:
                handle.write("no title and no control block\n")
            self.assertEqual(tranbench.main([garbled]), 1)
        finally:
            for key, value in saved.items():
                if value is None:
                    os.environ.pop(key, None)
                else:
                    os.environ[key] = value


if __name__ == "__main__":
    unittest.main()
