# ============================================================================
# test_fingers.py  tests of the finger merge of extracted netlists
# ============================================================================
import re
import unittest

from mfe import fingers

NETLIST = """* extracted
.subckt core a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.6p pd=4u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X2 a b vdd vdd sg13_lv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=3u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.26u pre_layout=0
C0 a vss 1.5e-15
.ends core
""".splitlines(True)


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


class Merge(unittest.TestCase):

    def test_fingers_with_swapped_ends_merge(self):
        merged = devices(fingers.merge(NETLIST))
        self.assertEqual(len(merged), 3)
        pair = [line for line in merged if "ng=2" in line]
        self.assertEqual(len(pair), 1)
        self.assertIn("w=4e-06", pair[0])
        self.assertIn("ad=1e-12", pair[0])
        self.assertIn("as=9e-13", pair[0])
        self.assertIn("pd=6e-06", pair[0])
        self.assertIn("pre_layout=1", pair[0])
        self.assertNotIn("pre_layout=0", pair[0])

    def test_other_length_or_gate_stays_apart(self):
        merged = devices(fingers.merge(NETLIST))
        self.assertTrue(any("l=0.26u" in line and "ng=1" in line for line in merged))
        self.assertTrue(any("sg13_lv_pmos" in line and "ng=1" in line for line in merged))

    def test_every_device_keeps_the_layout_allowance(self):
        merged = devices(fingers.merge(NETLIST))
        for line in merged:
            self.assertEqual(re.findall(r"pre_layout=\S+", line), ["pre_layout=1"], line)

    def test_device_without_the_flag_gets_it(self):
        bare = [line.replace(" pre_layout=0", "") for line in NETLIST]
        for line in devices(fingers.merge(bare)):
            self.assertTrue(line.endswith("pre_layout=1"), line)

    def test_capacitors_are_kept(self):
        self.assertIn("C0 a vss 1.5e-15", fingers.merge(NETLIST))

    def test_garbled_device_fails(self):
        broken = NETLIST[:2] + ["X9 a g b vss sg13_lv_nmos w=2u l=0.13u ad=x\n"] + NETLIST[2:]
        with self.assertRaises(fingers.NetlistError):
            fingers.merge(broken)

    def test_missing_area_fails(self):
        broken = NETLIST[:2] + ["X9 a g b vss sg13_lv_nmos w=2u l=0.13u\n"] + NETLIST[2:]
        with self.assertRaises(fingers.NetlistError):
            fingers.merge(broken)

    def test_unterminated_subcircuit_fails(self):
        with self.assertRaises(fingers.NetlistError):
            fingers.merge(NETLIST[:-1])


if __name__ == "__main__":
    unittest.main()
