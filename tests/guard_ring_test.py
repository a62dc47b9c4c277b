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
import klayout.db as db  # noqa: E402


def run(gds, netlist=os.path.join(CASES, "pair.spice"), *options):
    arguments = [sys.executable, os.path.join(ROOT, "checks", "guard_ring.py"), gds, netlist, *options]
    if "--top" not in options:
        arguments += ["--top", "pair"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def drawn(name, **changes):
    return draw.pair(os.path.join(WORK, name + ".gds"), **changes)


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

    def test_device_in_own_ring_joined_to_vss_passes(self):
        strap = lambda drawing: drawing.paint("met1", draw.box(0, 2.9, 6.29, 3.1))
        code, output = run(drawn("outside_joined", nmos_outside=True, outside_label="", extra=strap))
        self.assertEqual(code, 0, output)

    def test_ring_with_its_own_vss_label_fails(self):
        code, output = run(drawn("stray_label", extra=lambda drawing: drawing.pad("vss", 8, 1)))
        self.assertEqual(code, 2, output)
        self.assertIn("label vss names 2 nets that are not joined", output)

    def test_label_in_subcell_names_nothing(self):
        # everything but the PMOS half moves into a subcell
        def into_subcell(drawing):
            inner = drawing.layout.create_cell("ring")
            for index in drawing.layout.layer_indexes():
                shapes = drawing.top.shapes(index)
                for shape in [shape for shape in shapes.each() if shape.bbox().top <= 5000]:
                    inner.shapes(index).insert(shape)
                    shapes.erase(shape)
            drawing.top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
        code, output = run(drawn("subcell_label", extra=into_subcell))
        self.assertEqual(code, 2, output)
        self.assertIn("no label vss", output)

    def test_supply_labels_on_one_net_fail(self):
        short = lambda drawing: drawing.paint("met1", draw.box(0, 2.9, 0.69, 9.0))
        code, output = run(drawn("short", extra=short))
        self.assertEqual(code, 2, output)
        self.assertIn("vss and vdd are one net", output)

    def test_label_with_comma_fails(self):
        code, output = run(drawn("comma", extra=lambda drawing: drawing.pad("vss,vdd", 3, 12)))
        self.assertEqual(code, 2, output)
        self.assertIn("label 'vss,vdd' holds a comma", output)

    def test_ring_closed_only_at_a_corner_fails(self):
        # the right side stops short, and a square meets the top side at one corner only
        def corner_ring(drawing):
            ring = draw.RING
            for side in (draw.box(0, 0, 5, ring), draw.box(0, 5 - ring, 5 - ring, 5),
                         draw.box(0, 0, ring, 5), draw.box(5 - ring, 0, 5, 5 - 2 * ring),
                         draw.box(5 - ring, 5 - 2 * ring, 5, 5 - ring)):
                drawing.tap(side, "psdm")
            drawing.strap(0, 2.5, "vss")
        code, output = run(drawn("corner", nmos_ring=False, nmos_label=None, extra=corner_ring))
        self.assertEqual(code, 1, output)
        self.assertIn("NMOS at (2.500, 2.325) um is outside a guard ring tied to vss", output)

    def test_drain_across_the_ring_fails(self):
        drain = lambda drawing: drawing.paint("diff", draw.box(3.0, 2.0, 7.0, 2.65))
        code, output = run(drawn("diff_through_ring", extra=drain))
        self.assertEqual(code, 1, output)
        self.assertIn("outside a guard ring tied to vss", output)

    def test_gate_with_both_implants_names_its_place(self):
        implant = lambda drawing: drawing.paint("psdm", draw.box(2.4, 2.2, 2.6, 2.4))
        code, output = run(drawn("two_implants", extra=implant))
        self.assertEqual(code, 2, output)
        self.assertIn("gate at (2.500, 2.325) um has 2 implants", output)

    # A listed miss: a device of m=2 drawn as two fingers on one diffusion counts as one device,
    # because the check counts gate nets per diffusion island and the schematic counts m
    @unittest.expectedFailure
    def test_two_fingers_for_m2_pass(self):
        def second_finger(drawing):
            drawing.paint("poly", draw.box(2.725, 1.8, 2.875, 2.85))
            drawing.paint("poly", draw.box(2.425, 2.85, 2.875, 3.0))
        code, output = run(drawn("two_finger", extra=second_finger), os.path.join(CASES, "pair_m2.spice"))
        self.assertEqual(code, 0, output)

    def test_ring_tied_to_another_net_fails(self):
        code, output = run(drawn("other_net", nmos_label="en", extra=lambda drawing: drawing.pad("vss", 3, 12)))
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
        second = lambda drawing: drawing.device(2, 3.5, "nsdm")
        code, output = run(drawn("three", extra=second))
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
        path = drawn("renamed", top="renamed")
        self.assert_error(*run(path), "the layout has no cell pair")

    def test_schematic_without_top_fails(self):
        self.assert_error(*run(drawn("good"), os.path.join(CASES, "pair.spice"), "--top", "other"),
                          "no subcircuit other")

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
    misses = len(result.expectedFailures)
    print(f"guard_ring cases: {misses} listed miss{'es' if misses != 1 else ''}, failing as expected")
    print(f"guard_ring cases: {result.testsRun - failed - misses} passed, {failed} failed")
    sys.exit(1 if failed else 0)
