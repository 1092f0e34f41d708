import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {
    "kt_bitcell": "WBL RL WWL RWL VT VDDA VSS",
    "kt_predec": None,
    "kt_wldrv": None,
    "kt_boost": None,
    "kt_phase": "CLK CE WE WLREP ACCR ACCW ASSIST PCHB LAT WEN VDD VSS",
    "kt_precharge": "RL PCHB SO VDD",
    "kt_sense": "RL LAT SO DOUT VDD VSS",
    "kt_wdrv": "DIN WEN WBL VDD VSS",
}
ABOVE = ["cells/kt_row.spice", "cells/kt_row_wired.spice", "cells/kt_array.spice", "cells/kt_rowdec.spice", "netlist/koktail_core.spice",
         "netlist/koktail_slices.spice", "netlist/koktail_columns.spice", "netlist/kt_rowdec_wired.spice"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
# the VWL well's junction, a model that the bench netlists hang on VWL (netlist/kt_vwl_well.spice)
WELL = "kt_vwl_well"
WIRE = "cparasitic"


def subcircuits(path):
    """{name: (ports, [element words])} of a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (" ".join(words[2:]), [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and not words[0].startswith("."):
            found[current][1].append(words)
    return found


def model(words):
    return [word for word in words[1:] if "=" not in word][-1]


def leaf_problems(elements):
    """What keeps a leaf cell from being the kit's devices alone."""
    problems = []
    for words in elements:
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        if not words[0].upper().startswith("X") or model(words) not in KIT_DEVICES:
            problems.append(f"{words[0]} is not a kit device")
        if parameters.get("m", "1") != "1":
            problems.append(f"{words[0]} has m={parameters['m']}")
        problems += [f"{words[0]} has {area}=0" for area in ("as", "ad", "ps", "pd") if parameters.get(area) in ("0", "0.0")]
    return problems


class LeafCells(unittest.TestCase):
    """Each leaf cell, as xschem netlists it, is made of the kit's transistors and capacitors only."""

    def test_leaves(self):
        for name, ports in LEAVES.items():
            with self.subTest(cell=name):
                path = ROOT / "build" / "netlists" / f"{name}.spice"
                self.assertTrue(path.is_file(), f"{path} is missing: run make netlists")
                cells = subcircuits(path)
                self.assertIn(name, cells)
                if ports:
                    self.assertEqual(cells[name][0], ports)
                self.assertTrue(cells[name][1])
                self.assertEqual(leaf_problems(cells[name][1]), [])

    def test_bad_leaf_is_caught(self):
        cells = subcircuits(ROOT / "tests" / "cases" / "bad_leaf.spice")
        self.assertEqual(sorted(leaf_problems(cells["bad_leaf"][1])),
                         ["r1 is not a kit device", "xn1 has as=0", "xp1 has m=2", "xu1 is not a kit device"])


# Written by make netlists from a leaf's netlist (netlist/gen_fold.py), and tested in tests/test_fold.py
BUILT = {"kt_wldrv_fold"}


class Hierarchy(unittest.TestCase):
    """Above the leaves: only our own cells, kit devices and the kit's wire load, and no m= on our cells."""

    def test_files(self):
        own = set(LEAVES) | {"kt_array", WELL} | BUILT
        files = {path: subcircuits(ROOT / path) for path in ABOVE}
        for cells in files.values():
            own |= set(cells)
        for path, cells in files.items():
            for name, (_, elements) in cells.items():
                for words in elements:
                    with self.subTest(file=path, element=words[0]):
                        self.assertTrue(words[0].upper().startswith("X"), f"{path}: {' '.join(words)}")
                        used = model(words)
                        self.assertIn(used, own | KIT_DEVICES | {WIRE}, f"{path}: {name} uses {used}")
                        if used in own:
                            self.assertFalse(any(word.lower().startswith("m=") for word in words),
                                             f"{path}: {words[0]} puts m= on our own {used}")


if __name__ == "__main__":
    unittest.main()
