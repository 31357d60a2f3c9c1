"""ngspice run wrapper"""

import os
import stat
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spicerun  # noqa: E402


class RunTest(unittest.TestCase):
    def setUp(self):
        self.path = os.environ["PATH"]

    def fake(self, text, code):
        """Put an ngspice stand-in first on PATH that prints text and exits with code."""
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "ngspice")
        with open(path, "w") as handle:
            handle.write(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
        os.environ["PATH"] = folder + os.pathsep + self.path
        return folder

    def tearDown(self):
        os.environ["PATH"] = self.path

    def test_clean_run(self):
        print("spicerun: a clean run returns its log")
        folder = self.fake("figure = 1.5", 0)
        self.assertIn("figure = 1.5", spicerun.run(folder, "deck", ["* t", ".end"], "test"))
        self.assertTrue(os.path.isfile(os.path.join(folder, "deck.log")))

    def test_abort_and_exit_code_fail(self):
        print("spicerun: an aborted transient or a non-zero exit must fail")
        folder = self.fake("doAnalyses: TRAN:  Timestep too small; time = 1e-06", 0)
        with self.assertRaises(spicerun.RunError):
            spicerun.run(folder, "deck", ["* t", ".end"], "test")
        os.environ["PATH"] = self.path
        folder = self.fake("fine", 1)
        with self.assertRaises(spicerun.RunError):
            spicerun.run(folder, "deck", ["* t", ".end"], "test")

    def test_limit_step(self):
        print("spicerun: transients get a largest step, with and without uic")
        lines = ["* t", "tran 1u 400u uic", "tran 1e-06 0.0022", "meas tran x avg v(a)"]
        self.assertEqual(spicerun.limit_step(lines, "0.5u"),
                         ["* t", "tran 1u 400u 0 0.5u uic", "tran 1e-06 0.0022 0 0.5u", "meas tran x avg v(a)"])
        with self.assertRaises(spicerun.RunError):
            spicerun.limit_step(["* t", "tran 1u"], "0.5u")
        with self.assertRaises(spicerun.RunError):
            spicerun.limit_step(["* t", "op"], "0.5u")

    def test_retry_with_limited_step(self):
        print("spicerun: an aborted transient runs again with limited steps, and fails if every try aborts")
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "ngspice")
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\nif grep -q ' 0 0.5u' \"$2\"; then echo 'figure = 2.5'; "
                         "else echo 'doAnalyses: TRAN:  Timestep too small'; fi\n")
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
        os.environ["PATH"] = folder + os.pathsep + self.path
        log = spicerun.run(folder, "deck", ["* t", "tran 1u 10u uic", ".end"], "test", ("0.7u", "0.5u"))
        self.assertIn("figure = 2.5", log)
        self.assertTrue(os.path.isfile(os.path.join(folder, "deck_retry2.log")))
        with self.assertRaises(spicerun.RunError):
            spicerun.run(folder, "deck", ["* t", "tran 1u 10u uic", ".end"], "test", ("0.2u",))
        with self.assertRaises(spicerun.RunError):
            spicerun.run(folder, "deck", ["* t", "tran 1u 10u uic", ".end"], "test")

    def test_missing_paths(self):
        print("spicerun: missing signoff paths must fail")
        saved = {key: os.environ.pop(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if key in os.environ}
        try:
            with self.assertRaises(spicerun.RunError):
                spicerun.signoff_paths()
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
