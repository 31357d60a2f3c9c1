"""Wake plot reader"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power_plot  # noqa: E402


class ReadWakeTest(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".dat")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        return path

    def test_columns(self):
        print("power_plot: the five columns come back in order")
        path = self.write("0 0.0 0.0 2e-4 0.0\n1e-6 0.5 0.0 1.3e-2 1e-3\n2e-6 1.2 3.0 1.0e-2 1e-2\n")
        time, vout, ready, drawn, load = power_plot.read_wake(path)
        self.assertEqual(time, [0.0, 1e-6, 2e-6])
        self.assertEqual(vout, [0.0, 0.5, 1.2])
        self.assertEqual(ready, [0.0, 0.0, 3.0])
        self.assertEqual(drawn, [2e-4, 1.3e-2, 1.0e-2])
        self.assertEqual(load, [0.0, 1e-3, 1e-2])

    def test_bad_input(self):
        print("power_plot: a missing, short or garbled wave must fail")
        with self.assertRaises(ValueError):
            power_plot.read_wake(self.write("0 1 2 3\n1 2 3 4\n"))
        with self.assertRaises(ValueError):
            power_plot.read_wake(self.write("0 1 2 3 x\n1 2 3 4 5\n"))
        with self.assertRaises(ValueError):
            power_plot.read_wake(self.write("0 1 2 3 4\n"))
        with self.assertRaises(OSError):
            power_plot.read_wake("/nonexistent/wake.dat")


if __name__ == "__main__":
    unittest.main()
