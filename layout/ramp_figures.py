"""Prints the drawn core's wiring figures from its extraction (build/extracted/core.spice, made by
`signoff extract signoff/core.toml core`): the ramps' wiring and its ratio, their couplings net by
net, the step that each switching net puts on each ramp, and the wiring on the comparator's
high-impedance nodes. Magic writes each wiring capacitance as a C line between two nets."""
import re
import sys
from collections import defaultdict

# Nets that act on both ramps, whose couplings must scale with the ramps' capacitance.
SHARED = ["VSSA", "VDDA", "ramp_reset"]
# Nets inside the comparator that follow the ramps; they do not switch before the crossing.
COMPARATOR = "xcomparator_"
# Steering sources and the dump nodes move by tens of mV at the steering edges, not rail to rail.
QUIET = {"xsources_s1", "xsources_s2", "xsources_n5", "xsources_n6", "xsources_n7",
         "xsources_dump1_node", "xsources_dump2_node", "source_gate", "ibias"}
# The comparator's nodes whose wiring sets its delay, with the aim for each.
COMPARATOR_NODES = ["xcomparator_s1a", "xcomparator_s1b", "xcomparator_out2", "xcomparator_g3", "xcomparator_o3"]
NODE_AIM = 15e-15
# The ramps' totals for the steps: C1 and C2 with the comparator's input, rounded (fF).
TOTAL = {"ramp1": 190e-15, "ramp2": 1.45e-12}
SWING = 1.8


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        sys.exit(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read(path):
    coupling = defaultdict(float)
    try:
        handle = open(path)
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    with handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("C") or len(words) < 4:
                continue
            a, b, c = words[1], words[2], value(words[3])
            coupling[(a, b)] += c
            coupling[(b, a)] += c
    return coupling


def main(path):
    coupling = read(path)
    nets = {a for a, _ in coupling}
    for net in ["ramp1", "ramp2"] + COMPARATOR_NODES:
        if net not in nets:
            sys.exit(f"{net} is not in {path}")
    wiring = defaultdict(float)
    for (a, _), c in coupling.items():
        wiring[a] += c
    print(f"wiring ramp1 = {wiring['ramp1'] * 1e15:.2f} fF")
    print(f"wiring ramp2 = {wiring['ramp2'] * 1e15:.2f} fF")
    print(f"wiring ratio = {wiring['ramp2'] / wiring['ramp1']:.3f}")
    print("shared nets (fF): ramp1 ramp2 ratio")
    for net in SHARED:
        c1, c2 = coupling[("ramp1", net)], coupling[("ramp2", net)]
        ratio = f"{c2 / c1:.2f}" if c1 else "-"
        print(f"  {net} {c1 * 1e15:.3f} {c2 * 1e15:.3f} {ratio}")
    print(f"  ramp1-ramp2 {coupling[('ramp1', 'ramp2')] * 1e15:.3f}")
    print(f"switching nets (fF, mV step for a {SWING} V swing):")
    for ramp in ("ramp1", "ramp2"):
        total = 0.0
        for (a, b), c in sorted(coupling.items(), key=lambda item: -item[1]):
            if a != ramp or b in SHARED or b in ("ramp1", "ramp2") or b in QUIET or b.startswith(COMPARATOR):
                continue
            step = c * SWING / TOTAL[ramp]
            total += step
            print(f"  {ramp} {b} {c * 1e15:.4f} {step * 1e3:.3f}")
        print(f"  {ramp} summed step {total * 1e3:.3f} mV")
    print("quiet and comparator nets on the ramps (fF):")
    for ramp in ("ramp1", "ramp2"):
        for (a, b), c in sorted(coupling.items(), key=lambda item: -item[1]):
            if a == ramp and (b in QUIET or b.startswith(COMPARATOR)) and c >= 0.05e-15:
                print(f"  {ramp} {b} {c * 1e15:.3f}")
    print(f"comparator nodes, wiring (aim {NODE_AIM * 1e15:.0f} fF):")
    for net in COMPARATOR_NODES:
        print(f"  {net[len(COMPARATOR):]} {wiring[net] * 1e15:.2f} fF")


main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice")
