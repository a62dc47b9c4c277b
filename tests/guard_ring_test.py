#!/usr/bin/env python3
# Cases of checks/guard_ring.py on small drawn layouts and on the built block
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "guard_ring")
WORK = os.path.join(ROOT, "build", "tests", "guard_ring")
BLOCK_GDS = os.path.join(ROOT, "build", "ro_steal5", "ro_steal5.gds")
BLOCK_NETLIST = os.path.join(ROOT, "blocks", "ro_steal5", "netlist", "schematic", "ro_steal5.sky130.spice")
sys.path.insert(0, CASES)
import draw  # noqa: E402


def run(gds, netlist=os.path.join(CASES, "pair.spice"), *options):
    arguments = [sys.executable, os.path.join(ROOT, "checks", "guard_ring.py"), gds, netlist, *options]
    if "--top" not in options:
        arguments += ["--top", "pair"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def drawn(name, **changes):
    path = os.path.join(WORK, name + ".gds")
    draw.pair(path, **changes)
    return path


class Pair(unittest.TestCase):
    def test_good_passes(self):
        code, output = run(drawn("good"))
        self.assertEqual(code, 0, output)
        self.assertIn("pass, 1 NMOS in rings tied to vss, 1 PMOS in rings tied to vdd", output)

    def test_nested_schematic_counts_through_subcircuits(self):
        code, output = run(drawn("good"), os.path.join(CASES, "pair_nested.spice"))
        self.assertEqual(code, 0, output)

    def test_no_row_ring_fails(self):
        code, output = run(drawn("no_ring", nmos_ring=False))
        self.assertEqual(code, 1, output)
        self.assertIn("NMOS at (2.500, 2.325) um is outside a guard ring tied to vss", output)

    def test_ring_with_gap_fails(self):
        code, output = run(drawn("gap", nmos_gap=True))
        self.assertEqual(code, 1, output)
        self.assertIn("NMOS at (2.500, 2.325) um is outside a guard ring tied to vss", output)

    def test_device_in_unwired_ring_outside_row_fails(self):
        code, output = run(drawn("outside", nmos_outside=True))
        self.assertEqual(code, 1, output)
        self.assertIn("NMOS at (8.500, 2.325) um is outside a guard ring tied to vss", output)

    def test_device_in_own_ring_tied_to_vss_passes(self):
        code, output = run(drawn("outside_tied", nmos_outside=True, outside_label="vss"))
        self.assertEqual(code, 0, output)

    def test_ring_tied_to_wrong_net_fails(self):
        path = os.path.join(WORK, "wrong_net.gds")
        drawing = draw.Drawing()
        drawing.ring(0, 0, 5, 5, "psdm", "vdd")
        drawing.device(2, 2, "nsdm")
        drawing.well(0, 6, 5, 11)
        drawing.ring(0.4, 6.4, 4.6, 10.6, "nsdm", "vdd")
        drawing.device(2, 8, "psdm")
        drawing.text("vss", 3, 12)
        drawing.paint("met1", draw.box(2.8, 11.8, 3.2, 12.2))
        drawing.write(path)
        code, output = run(path)
        self.assertEqual(code, 1, output)
        self.assertIn("NMOS at (2.500, 2.325) um is outside a guard ring tied to vss", output)
        self.assertNotIn("PMOS", output)

    def test_no_pmos_ring_fails(self):
        code, output = run(drawn("no_pmos_ring", pmos_ring=False))
        self.assertEqual(code, 1, output)
        self.assertIn("PMOS at (2.500, 8.325) um is outside a guard ring tied to vdd", output)

    def test_pmos_outside_well_fails(self):
        code, output = run(drawn("pmos_outside_well", pmos_outside_well=True))
        self.assertEqual(code, 1, output)
        self.assertIn("PMOS at (7.500, 8.325) um is outside an n-well", output)

    def test_one_device_more_in_schematic_fails(self):
        code, output = run(drawn("good"), os.path.join(CASES, "pair_two_nmos.spice"))
        self.assertEqual(code, 1, output)
        self.assertIn("1 NMOS in the layout, 2 in the schematic", output)

    def test_one_device_more_in_layout_fails(self):
        path = os.path.join(WORK, "three.gds")
        drawing = draw.Drawing()
        drawing.ring(0, 0, 5, 5, "psdm", "vss")
        drawing.device(2, 2, "nsdm")
        drawing.device(2, 3.5, "nsdm")
        drawing.well(0, 6, 5, 11)
        drawing.ring(0.4, 6.4, 4.6, 10.6, "nsdm", "vdd")
        drawing.device(2, 8, "psdm")
        drawing.write(path)
        code, output = run(path)
        self.assertEqual(code, 1, output)
        self.assertIn("2 NMOS in the layout, 1 in the schematic", output)


class Inputs(unittest.TestCase):
    def assert_error(self, code, output, words):
        self.assertEqual(code, 2, output)
        self.assertIn("guard_ring: error:", output)
        self.assertIn(words, output)

    def test_empty_layout_fails(self):
        path = os.path.join(WORK, "empty.gds")
        draw.empty(path)
        self.assert_error(*run(path), "cell pair is empty")

    def test_missing_top_cell_fails(self):
        self.assert_error(*run(drawn("good"), os.path.join(CASES, "pair.spice"), "--top", "other"),
                          "no subcircuit other")

    def test_layout_without_schematic_top_fails(self):
        path = drawn("renamed", top="renamed")
        self.assert_error(*run(path), "the layout has no cell pair")

    def test_missing_label_fails(self):
        self.assert_error(*run(drawn("no_label", nmos_label=None, nmos_ring=True)), "no label vss")

    def test_missing_layout_fails(self):
        self.assert_error(*run(os.path.join(WORK, "nothing.gds")), "cannot read the layout")

    def test_garbled_layout_fails(self):
        path = os.path.join(WORK, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02garbled layout bytes, not a stream file\n")
        self.assert_error(*run(path), "cannot read the layout")

    def test_missing_schematic_fails(self):
        self.assert_error(*run(drawn("good"), os.path.join(CASES, "nothing.spice")), "cannot read the schematic")

    def test_garbled_schematic_fails(self):
        self.assert_error(*run(drawn("good"), os.path.join(CASES, "garbled.spice")), "has no .ends")

    def test_unknown_subcircuit_fails(self):
        self.assert_error(*run(drawn("good"), os.path.join(CASES, "unknown.spice")),
                          "'missing_buffer' is neither a subcircuit nor a kit device")

    def test_unknown_kit_fails(self):
        self.assert_error(*run(drawn("good"), os.path.join(CASES, "pair.spice"), "--kit", "nokit"),
                          "no layer table for kit 'nokit'")


class Block(unittest.TestCase):
    def test_built_block_passes(self):
        code, output = run(BLOCK_GDS, BLOCK_NETLIST, "--top", "ro_steal5")
        self.assertEqual(code, 0, output)

    def test_built_block_with_gap_in_nmos_ring_fails(self):
        path = os.path.join(WORK, "block_gap.gds")
        draw.notch(BLOCK_GDS, path, 38.0, -0.5, 39.0, 0.6)
        code, output = run(path, BLOCK_NETLIST, "--top", "ro_steal5")
        self.assertEqual(code, 1, output)
        self.assertIn("outside a guard ring tied to vss", output)
        self.assertNotIn("PMOS", output)


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    result = unittest.main(exit=False, verbosity=2).result
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    print(f"guard_ring cases: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
