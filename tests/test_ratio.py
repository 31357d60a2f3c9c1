"""Divider tap ratio bench"""

import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "ratio.sp")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")

# The stand-in decodes the trim pins and puts exactly the given unit count on fb.
CODE = ("16*u(v(trim4,vss)-v(vin,vss)/2) + 8*u(v(trim3,vss)-v(vin,vss)/2) + 4*u(v(trim2,vss)-v(vin,vss)/2)"
        " + 2*u(v(trim1,vss)-v(vin,vss)/2) + u(v(trim0,vss)-v(vin,vss)/2)")


def stand_in(slips, ports="vout vss fb vin trim4 trim3 trim2 trim1 trim0"):
    """Ideal divider whose tap at each code in slips is moved by that many units"""
    units = "265 - code" + "".join(f" + ({units})*(abs(code - {code}) < 0.5)" for code, units in slips.items())
    return "\n".join([
        f".subckt jerboa_divider {ports}",
        f"Bcode code vss v = {CODE}",
        f"Rcode code vss 1meg",
        f"Bfb fb vss v = v(vout,vss) * ({units.replace('code', 'v(code,vss)')}) / 332",
        ".ends jerboa_divider",
    ])


def run(divider):
    """Run the bench on a stand-in divider; return the printed figure or None, and the log"""
    folder = tempfile.mkdtemp()
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    deck = []
    for line in lines:
        if line.startswith(".include") and "jerboa_divider" in line:
            deck += [".param vdd=3.3", divider]
        elif line.startswith(".include") and "fixture" in line:
            deck.append(f".include {FIXTURE}")
        else:
            deck.append(line)
    path = os.path.join(folder, "ratio.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    found = re.findall(r"^error_pct = (\S+)", log, re.MULTILINE)
    return (float(found[-1]) if found else None), log


class RatioTest(unittest.TestCase):
    def test_exact_divider(self):
        print("ratio: an exact divider reads zero")
        value, log = run(stand_in({}))
        self.assertIsNotNone(value, log)
        self.assertLess(value, 1e-4)

    def test_one_unit_off(self):
        print("ratio: one unit low at code 16 reads 1/249")
        value, log = run(stand_in({16: -1}))
        self.assertAlmostEqual(value, 100 / 249, delta=1e-3)

    def test_worst_in_both_orders(self):
        print("ratio: the worst of codes 0 and 31 is kept in both orders, either sign")
        value, _ = run(stand_in({0: 1, 31: -2}))
        self.assertAlmostEqual(value, 200 / 234, delta=1e-3)
        value, _ = run(stand_in({0: 2, 31: -1}))
        self.assertAlmostEqual(value, 200 / 265, delta=1e-3)
        value, _ = run(stand_in({16: 1, 0: -1}))
        self.assertAlmostEqual(value, 100 / 249, delta=1e-3)

    def test_wrong_ports_fail(self):
        print("ratio: a divider with a missing port prints no figure")
        value, log = run(stand_in({}, ports="vout vss fb vin trim4 trim3 trim2 trim1"))
        self.assertIsNone(value, log)


if __name__ == "__main__":
    unittest.main()
