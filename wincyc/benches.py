"""Whole-circuit benches. The decks in benches/ are written from here by `make benches`."""

import sys
from pathlib import Path

from . import stimulus
from .levels import label

TEN_MHZ, TWENTY_MHZ, SLOW = 100e-9, 50e-9, 400e-9
SIXTEEN = [(0, 0), (1, 0), (0, 1), (1, 1), (0, 2), (1, 2), (0, 63), (1, 63),
           (0, 64), (1, 64), (0, 127), (1, 127), (0, 128), (1, 128), (0, 255), (1, 255)]
STEPS = [(1, 255), (0, 255), (1, 255), (0, 128), (0, 255), (1, 128)]
REFERENCES = [(0, 255), (1, 255), (0, 128), (1, 128)]
PHASE_PROBES = ["p2e", "selp", "selm", "ph", "pr"]


def plans():
    return {
        "codes": stimulus.schedule([(TEN_MHZ, SIXTEEN)], tail_periods=2),
        "settle": stimulus.schedule([(TEN_MHZ, STEPS), (SLOW, REFERENCES)], tail_periods=1),
        "settle_fast": stimulus.schedule([(TWENTY_MHZ, STEPS), (SLOW, REFERENCES)], tail_periods=1),
        "offset": stimulus.schedule([(TEN_MHZ, [(0, 0)])], lead_edges=0, tail_periods=1),
        "supply": stimulus.schedule([(TEN_MHZ, [(0, 255), (1, 128), (0, 64), (1, 255), (0, 1)])], tail_periods=0),
        "injection": stimulus.schedule([(TEN_MHZ, [(0, 0)])], lead_edges=0, tail_periods=1),
        "refresh": stimulus.schedule([(TEN_MHZ, [(1, 255)])], lead_edges=0, tail_periods=40),
        "phase_order_0ns": stimulus.schedule([(TEN_MHZ, [(1, 173), (0, 86)])], tail_periods=1),
        "phase_order_5ns": stimulus.schedule([(TEN_MHZ, [(1, 173), (0, 86)])], tail_periods=1),
    }


TITLES = {
    "codes": "wincyc codes: 16 codes back to back at 10 MHz, held outputs",
    "settle": "wincyc settle: full-scale and half-scale steps at 10 MHz, references at 2.5 MHz",
    "settle_fast": "wincyc settle_fast: full-scale and half-scale steps at 20 MHz, references at 2.5 MHz",
    "offset": "wincyc offset: one conversion of +0, held output against vm",
    "supply": "wincyc supply: mean supply current over whole conversions",
    "injection": "wincyc injection: amplifier output after each bit cycle of a +0 conversion",
    "refresh": "wincyc refresh: one load of -255, then the sequencer refreshes it with load low",
    "phase_order_0ns": "wincyc phase_order_0ns: switch phases with the sequencer's output delay at its 1 ps floor",
    "phase_order_5ns": "wincyc phase_order_5ns: switch phases with the sequencer's output delay at 5 ns",
}


def fixture():
    return """.include ../design/wincyc.spice

* supply ramped from zero, references through 200 ohm with 20 pF at the pin
vsupply vdd 0 pwl(0 0 50n {vdd})
vvm vm_drive 0 {vm}
rvm vm_drive vm 200
cvm vm 0 20p
vvmp vmp_drive 0 {vmp}
rvmp vmp_drive vmp 200
cvmp vmp 0 20p
vvsum vsum_drive 0 {vsum}
rvsum vsum_drive vsum 200
cvsum vsum 0 20p

xdut vdd 0 vm vmp vsum clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 code8 busy vout wincyc

* regulator input and busy load
cregulator vout 0 1p
cbusy busy 0 10f"""


def measures(name, plan):
    lines = []
    if name in ("codes", "settle", "settle_fast"):
        for index, conversion in enumerate(plan.conversions):
            if name == "codes" or conversion.period == SLOW:
                tag = label(*conversion.code).replace("+", "p").replace("-", "m")
                lines.append(f".meas tran v_{tag} find v(vout) at={plan.held_time(index):.6g}")
    if name == "offset":
        at = plan.held_time(0)
        lines += [f".meas tran held find v(vout) at={at:.6g}", f".meas tran middle find v(vm) at={at:.6g}",
                  ".meas tran zero_offset_mv param='(held-middle)*1000'"]
    if name == "injection":
        conversion = plan.conversions[0]
        # read in the following phase 1, once p2e has opened and its channel charge has left the loop,
        # and only up to bit 7, because the hold gate loads o in the phase 1 after bit 8
        for cycle in range(1, 8):
            at = conversion.load + (cycle + 1.5) * conversion.period - 3e-9
            lines.append(f".meas tran o_{cycle} find v(xdut.o) at={at:.6g}")
        lines.append(f".meas tran o_vm find v(vm) at={conversion.held_from:.6g}")
    if name == "supply":
        start, stop = plan.conversions[1].load, plan.conversions[-1].load
        lines += [f".meas tran supply_mean avg i(vsupply) from={start:.6g} to={stop:.6g}",
                  ".meas tran idd_ua param='-supply_mean*1e6'"]
    return lines


def control(name):
    if name.startswith("settle") or name == "refresh":
        return ["set wr_singlescale", "run", "wrdata vout.txt v(vout) v(xdut.s)"]
    if name.startswith("phase_order"):
        return ["set wr_singlescale", "run", "wrdata phases.txt " + " ".join(f"v(xdut.{probe})" for probe in PHASE_PROBES)]
    return []


def deck(name):
    plan = plans()[name]
    saves = {"settle": "v(vout) v(xdut.s)", "settle_fast": "v(vout) v(xdut.s)", "refresh": "v(vout) v(xdut.s)",
             "injection": "v(xdut.o) v(vm)", "supply": "i(vsupply)",
             "offset": "v(vout) v(vm)", "codes": "v(vout)"}.get(name, " ".join(f"v(xdut.{probe})" for probe in PHASE_PROBES))
    parts = [TITLES[name], "* written by wincyc/benches.py (make benches); edit that file, not this one", fixture()]
    if name == "phase_order_5ns":
        parts.append(".param seqdelay=5n")
    if name == "phase_order_0ns":
        parts.append(".param seqdelay=1p")
    parts.append("* clock, reset, load and code through 100 ohm\n" + stimulus.stimulus(plan, held_load=name != "refresh"))
    parts.append(f".tran 0.5n {plan.stop:.6g} uic\n.save {saves}\n" + "\n".join(measures(name, plan)))
    if control(name):
        parts.append(".control\n" + "\n".join(control(name)) + "\n.endc")
    return "\n\n".join(parts) + "\n\n.end\n"


def main(folder):
    for name in plans():
        Path(folder, f"{name}.sp").write_text(deck(name))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
