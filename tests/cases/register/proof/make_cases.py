#!/usr/bin/env python3
"""Writes the proof's failing netlists from the committed tt mapping, synth/reg8_cg_tt.v."""
import pathlib
import re

root = pathlib.Path(__file__).resolve().parents[4]
netlist = (root / "synth/reg8_cg_tt.v").read_text()
folder = pathlib.Path(__file__).resolve().parent


def write(name, what, text):
    if text == netlist:
        raise SystemExit(f"{name}: the edit changed nothing")
    header = f"// Written by tests/cases/register/proof/make_cases.py from synth/reg8_cg_tt.v: {what}\n"
    (folder / f"{name}.v").write_text(header + text)


# the clock gate always enabled
write("ena_high", "ICGx2's ENA tied high", netlist.replace(".ENA(EN)", ".ENA(1'h1)"))

# the rising-edge flops of the first stage clocked around the gate
write("bypass", "the rising-edge DFFHQNx1 and DFFASRHQNx1 flops on CLK instead of the gated clock",
      re.sub(r"((?:DFFHQNx1|DFFASRHQNx1)_ASAP7_75t_R \\\S+\s+\(\s*\.CLK\()gclk", r"\1CLK", netlist))

# one flop of the falling-edge stage on the rising edge
write("swapped_edge", "stage[3]_reg a DFFHQNx1 (rising edge) instead of a DFFLQNx1",
      netlist.replace("DFFLQNx1_ASAP7_75t_R \\stage[3]_reg", "DFFHQNx1_ASAP7_75t_R \\stage[3]_reg"))

# the inverter behind one QN of the falling-edge stage taken out
inverter = re.search(r"  INVx1_ASAP7_75t_R (\S+) \(\n    \.A\((\S+)\),\n    \.Y\((stage\[\d\])\)\n  \);\n", netlist)
if not inverter:
    raise SystemExit("no inverter drives a bit of stage")
write("no_inverter", f"the inverter {inverter.group(1)} left out, so {inverter.group(3)} is QN itself",
      netlist.replace(inverter.group(0), f"  assign {inverter.group(3)} = {inverter.group(2)};\n"))
