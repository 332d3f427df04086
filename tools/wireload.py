#!/usr/bin/env python3
# =============================================================================
# wireload.py  estimated wire load on every net of a netlist
# =============================================================================
"""Copy an xschem netlist and put the estimated wire load on each of its nets.

xschem comments out the .subckt and .ends lines of its top cell, and they
are restored here. Every net of each subcircuit but the supplies gets one capacitor to vss of
{cwire*cap_scale}. A net that joins two blocks is counted by both, which errs
on the heavy side. Benches define cwire (0.15 fF, doubled for the wire-load
margin run).

Every transistor also gets its own threshold offset, delvtrand drawn from a
Gaussian of sigma {mismatch}. Benches define mismatch (0 for nominal runs,
15 mV for the seeded mismatch runs, each seed set by .option seed).
"""

import re
import sys

SUPPLIES = {"vdd", "vss", "0", "gnd"}


def nets_of(line):
    words = line.split()
    if not words or words[0][0] in "*.+":
        return []
    letter = words[0][0].upper()
    if letter in "NM":
        return words[1:5]
    if letter in "RC":
        return words[1:3]
    if letter == "X":
        return [word for word in words[1:-1] if "=" not in word]
    raise SystemExit(f"wireload: element {words[0]} is of no kind that this script knows")


def add_loads(text):
    # xschem folds a long top .subckt line onto commented "*+" lines.
    text = re.sub(r"\n\*\+", " ", text)
    out, nets, inside = [], [], False
    for line in text.split("\n"):
        bare = line.strip()
        if re.match(r"\*\*\.subckt\s", bare) or re.match(r"\.subckt\s", bare, re.I):
            inside, nets, line = True, [], bare.lstrip("*")
            ports = bare.split()[2:]
            nets.extend(port for port in ports if "=" not in port)
        elif re.match(r"\*\*\.ends", bare) or re.match(r"\.ends", bare, re.I):
            line = bare.lstrip("*")
            if not inside:
                raise SystemExit("wireload: .ends with no .subckt")
            if "vss" not in nets:
                raise SystemExit("wireload: a subcircuit has no vss net to load its wires against")
            loads = [net for net in dict.fromkeys(nets) if net.lower() not in SUPPLIES]
            out.append("* estimated wire loads")
            out.extend(f"Cwire_{index} {net} vss {{cwire*cap_scale}}" for index, net in enumerate(loads))
            inside = False
        elif re.fullmatch(r"\.end", bare, re.I):
            continue
        elif inside:
            nets.extend(nets_of(bare))
            if bare[:1].upper() in "NM":
                line = f"{line} delvtrand={{mismatch*agauss(0,1,1)}}"
        out.append(line)
    if inside:
        raise SystemExit("wireload: .subckt with no .ends")
    return "\n".join(out)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: wireload.py IN.spice OUT.spice")
    with open(sys.argv[1]) as source:
        text = source.read()
    if ".subckt" not in text:
        raise SystemExit(f"wireload: {sys.argv[1]} holds no subcircuit")
    with open(sys.argv[2], "w") as target:
        target.write(add_loads(text))


if __name__ == "__main__":
    main()
