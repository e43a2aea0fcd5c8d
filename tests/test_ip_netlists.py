import glob
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
KIT_DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet)_\w+")
JUNCTION = ("ad", "as", "pd", "ps")


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = re.split(r"[$;]", raw)[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text.strip())
    return lines


def problems(path):
    """Devices that break the block rules: a MOSFET without junction
    geometry, or any element other than a kit subcircuit, a subcircuit of
    the project or a wire-load capacitor."""
    found = []
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word.startswith("."):
            continue
        if word.startswith("x"):
            if KIT_DEVICE.search(line):
                given = {match.lower() for match in re.findall(r"\b(\w+)\s*=", line)}
                absent = [name for name in JUNCTION if name not in given]
                if absent:
                    found.append(f"{line.split()[0]}: no {', '.join(absent)}")
            continue
        if word.startswith("cw_"):
            continue
        found.append(f"{line.split()[0]}: not a kit device or a wire load")
    return found


class BlockRulesTest(unittest.TestCase):
    def test_every_block(self):
        paths = sorted(glob.glob(os.path.join(ROOT, "ip", "*.spice")))
        self.assertTrue(paths)
        for path in paths:
            with self.subTest(block=os.path.basename(path)):
                self.assertEqual(problems(path), [])

    def test_catches_missing_junction(self):
        case = os.path.join(ROOT, "tests", "cases", "block_without_junctions.spice")
        self.assertEqual(problems(case), ["XM2: no ad, pd", "Vbad: not a kit device or a wire load",
                                          "C1: not a kit device or a wire load"])


if __name__ == "__main__":
    unittest.main()
