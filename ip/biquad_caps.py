#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# biquad_caps.py    Types the capacitor arrays of misfit_biquad
# ------------------------------------------------------------------------------
"""Prints the unit-capacitor section of ip/misfit_biquad.spice.

Each unit is its own instance so that each draws its own mismatch. The top plate
(c0) faces the op-amp's summing side, the bottom plate the driven side.
"""

import sys

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51"

# group, units, top plate, bottom plate
ARRAYS = [
    ("G", 7, "r1", "gl"),
    ("A", 7, "r1", "al"),
    ("D", 32, "vg1", "v1"),
    ("C", 9, "r2", "cl"),
    ("F", 9, "r2", "fl"),
    ("B", 16, "vg2", "vout"),
]

def array(group, units, top, bottom):
    return [f"XC{group}{index} {top} {bottom} {UNIT}" for index in range(1, units + 1)]


if __name__ == "__main__":
    # With arguments GROUP TOP BOTTOM, one array alone, for the benches
    if len(sys.argv) == 4:
        group, top, bottom = sys.argv[1:]
        units = {name: count for name, count, _, _ in ARRAYS}[group]
        print(f"* {group}: {units} units (typed by ip/biquad_caps.py)")
        print("\n".join(array(group, units, top, bottom)))
        sys.exit()
    print("* ---- Capacitor arrays (typed by ip/biquad_caps.py) -----------------------------")
    for group, units, top, bottom in ARRAYS:
        print(f"* {group}: {units} units")
        print("\n".join(array(group, units, top, bottom)))
    print("* ---- End of capacitor arrays ---------------------------------------------------")
