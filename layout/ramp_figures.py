"""Prints the ramps' wiring capacitance and couplings from the extracted core (build/extracted/core.spice)."""
import re
import sys
from collections import defaultdict

SHARED = ["VSSA", "VDDA", "ramp_reset"]
ONE_SIDED = {
    "ramp1": ["xsources_gate_ramp1", "xsources_gate_dump1", "xsources_on1", "xsources_on1_b", "xsources_on1_d",
              "xsources_start_q", "xsources_s1"],
    "ramp2": ["xsources_gate_ramp2", "xsources_gate_dump2", "xsources_stop_q", "stopped", "xsources_s2",
              "xsources_dump2_node"],
}
TOTAL = {"ramp1": 180e-15, "ramp2": 1.45e-12}
SWING = 1.8


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main(path):
    coupling = defaultdict(float)
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("C") or len(words) < 4:
                continue
            a, b, c = words[1], words[2], value(words[3])
            coupling[(a, b)] += c
            coupling[(b, a)] += c
    nets = {a for a, _ in coupling}
    for ramp in ("ramp1", "ramp2"):
        if ramp not in nets:
            sys.exit(f"{ramp} is not in {path}")
    total = {r: sum(c for (a, b), c in coupling.items() if a == r) for r in ("ramp1", "ramp2")}
    print(f"wiring ramp1 = {total['ramp1'] * 1e15:.3f} fF")
    print(f"wiring ramp2 = {total['ramp2'] * 1e15:.3f} fF")
    print(f"wiring ratio = {total['ramp2'] / total['ramp1']:.4f}")
    print("shared nets (fF): ramp1 ramp2 ratio")
    for net in SHARED + ["ramp1/ramp2"]:
        if net == "ramp1/ramp2":
            print(f"  ramp1-ramp2 {coupling[('ramp1', 'ramp2')] * 1e15:.4f}")
            continue
        c1, c2 = coupling[("ramp1", net)], coupling[("ramp2", net)]
        ratio = f"{c2 / c1:.3f}" if c1 else "-"
        print(f"  {net} {c1 * 1e15:.4f} {c2 * 1e15:.4f} {ratio}")
    print("other nets on the ramps (fF, mV step for a 1.8 V swing):")
    for ramp in ("ramp1", "ramp2"):
        for (a, b), c in sorted(coupling.items(), key=lambda item: -item[1]):
            if a == ramp and b not in SHARED + ["ramp1", "ramp2"]:
                print(f"  {ramp} {b} {c * 1e15:.4f} {c * SWING / TOTAL[ramp] * 1e3:.3f}")


main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice")
