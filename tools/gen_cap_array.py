#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_cap_array.py  types out the cap_array subcircuit
# ----------------------------------------------------------------------------
"""Write circuit/cap_array.spice, one cap_cmim instance per unit."""

import sys
from pathlib import Path

UNIT = "w=2.2u l=2.2u"

# weight name, bottom-plate port, drawn units, top node
GROUPS = [
    ("C128", "B128", 127, "TOP"),
    ("C64",  "B64",  63,  "TOP"),
    ("C32",  "B32",  32,  "TOP"),
    ("C16",  "B16",  16,  "TOP"),
    ("C8",   "B8",   8,   "TOP"),
    ("C4",   "B4",   4,   "TOP"),
    ("C2",   "B2",   2,   "SUB"),
    ("D1",   "BD1",  1,   "SUB"),
    ("D0",   "BD0",  1,   "SUB"),
]

PORTS = "TOP B128 B64 B32 B16 B8 B4 B2 BD1 BD0 MERGE TR128_0 TR128_1 TR128_2 TR64_0 TR64_1 TR64_2 VDD VSS"

HEAD = """\
* ----------------------------------------------------------------------------
* cap_array.spice  one side of the split DAC, generated
* ----------------------------------------------------------------------------
* Typed out by tools/gen_cap_array.py; edit the script, not this file.
* Wire loads come from the extracted layout (tools/draw_cap_array.py).

.include trim_bank.spice

.subckt cap_array {ports}

* MERGE buffer
XMIN MERGEB   MERGE  VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage, minimum
XMIP MERGEB   MERGE  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBN MERGEBUF MERGEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives one small gate
XMBP MERGEBUF MERGEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Merging switch
* The NMOS carries the top plate near mid-rail after step 2, where the PMOS is
* nearly off at slow_cold, so it is the wider device. Two fingers each, with the
* shared diffusion on the sub-DAC node. Every extra width adds channel charge at
* the merge.
XMMN SUB MERGEBUF TOP VSS sg13_lv_nmos w=0.9u l=0.13u ng=2 $ settles the merged sub-DAC in 31 ns at slow_cold
XMMP SUB MERGEB   TOP VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 $ passes the top plate near 1.0 V

* Charge dummies
* Each returns the channel charge of its switch device at the merge, so the
* top-plate step halves.
XMDN TOP MERGEB   TOP VSS sg13_lv_nmos w=0.9u l=0.13u
XMDP TOP MERGEBUF TOP VDD sg13_lv_pmos w=0.6u l=0.13u

* Trim banks
* C128 and C64 are drawn one unit short, so trim code 4 makes them whole.
XT128 TOP B128 TR128_0 TR128_1 TR128_2 VDD VSS trim_bank
XT64  TOP B64  TR64_0  TR64_1  TR64_2  VDD VSS trim_bank

* Units of 2.2 x 2.2 um (7.6 fF) match to 0.45%, so the untrimmed DNL stays near 0.2 LSB.
"""


def netlist():
    lines = [HEAD.format(ports=PORTS)]
    for name, port, units, top in GROUPS:
        lines.append(f"* {name}, {units} unit{'s' * (units > 1)}")
        for index in range(1, units + 1):
            lines.append(f"XU{name}_{index} {top} {port} cap_cmim {UNIT}")
        lines.append("")
    lines.append(".ends cap_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "circuit" / "cap_array.spice"
    target.write_text(netlist())
