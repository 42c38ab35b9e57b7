#!/usr/bin/env python3
"""Route capacitance of the routed sequencer into its SPICE netlist.

    spef_caps.py 6_final.spef NETLIST OUT

The stock flow extracts the routed layout (6_final.spef, OpenROAD's extraction of the kit's RC
rules). Each *D_NET line gives a net's total wire capacitance (pin capacitance not included:
the flow writes PIN_CAP NONE, and the cells' pins are at transistor level in the netlist). This
script adds that total, lumped, as one capacitor from the net to VGND inside the subcircuit the
netlist defines, just before its .ENDS, and writes the result to OUT. The wire resistance is
left out: a few ohms to a few hundred ohms on nets of a 200 um block, against cells' output
resistance of kiloohms.

Names: a SPEF name is the netlist's Verilog name (escaped, \\[ \\] for a bracket in an escaped
identifier; a port bit as name[k]). Yosys write_spice writes a port bit name[k] as name.k and an
internal escaped name[k] as name_k_. A SPEF net whose name the netlist does not hold, a net
given twice, a line that does not parse, a netlist without one .SUBCKT and one .ENDS, or a SPEF
with no net or a unit other than PF stops the script without writing.
"""
import re
import sys

NET_LINE = re.compile(r"^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def read_spef(path):
    """{net name as in the SPEF: total capacitance in F}"""
    names = {}
    caps = {}
    unit = None
    in_map = False
    with open(path) as f:
        for line in f:
            s = line.strip()
            if s.startswith("*C_UNIT"):
                parts = s.split()
                if len(parts) != 3 or parts[2] != "PF":
                    raise SystemExit(f"spef_caps: {path}: unit not handled: {s}")
                unit = float(parts[1]) * 1e-12
            elif s == "*NAME_MAP":
                in_map = True
            elif in_map and s.startswith("*") and not s.startswith("*PORTS") \
                    and re.match(r"^\*\d+\s", s):
                key, name = s.split(None, 1)
                names[key] = name.strip()
            elif s.startswith("*D_NET"):
                in_map = False
                m = NET_LINE.match(s)
                if not m:
                    raise SystemExit(f"spef_caps: {path}: cannot read: {s}")
                key, cap = m.group(1), float(m.group(2))
                name = names.get(key, key)
                if key.startswith("*") and key not in names:
                    raise SystemExit(f"spef_caps: {path}: {key} is not in the name map")
                if name in caps:
                    raise SystemExit(f"spef_caps: {path}: net {name} given twice")
                caps[name] = cap
            elif s.startswith("*PORTS"):
                in_map = False
    if unit is None:
        raise SystemExit(f"spef_caps: {path}: no *C_UNIT")
    if not caps:
        raise SystemExit(f"spef_caps: {path}: no *D_NET")
    return {n: c * unit for n, c in caps.items()}


def spice_name(spef_name):
    """the net's name as Yosys write_spice writes it"""
    if "\\" in spef_name:
        return re.sub(r"[\[\]]", "_", spef_name.replace("\\", ""))
    m = re.fullmatch(r"(.+)\[(\d+)\]", spef_name)
    if m:
        return f"{m.group(1)}.{m.group(2)}"
    return spef_name


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.split("\n\n")[1])
    spef, netlist, out = argv[1:]
    caps = read_spef(spef)
    with open(netlist) as f:
        lines = f.read().split("\n")
    subckt = [i for i, l in enumerate(lines) if l.upper().startswith(".SUBCKT ")]
    ends = [i for i, l in enumerate(lines) if l.upper().startswith(".ENDS")]
    if len(subckt) != 1 or len(ends) != 1:
        raise SystemExit(f"spef_caps: {netlist}: not one .SUBCKT and one .ENDS")
    if any(l.startswith("CW") for l in lines):
        raise SystemExit(f"spef_caps: {netlist}: already holds route capacitors")
    nets = set()
    for l in lines[subckt[0]:ends[0]]:
        if l.startswith("X"):
            nets.update(l.split()[1:-1])
        elif l.upper().startswith(".SUBCKT "):
            nets.update(l.split()[2:])
    added = []
    for i, (name, cap) in enumerate(sorted(caps.items())):
        node = spice_name(name)
        if node not in nets:
            raise SystemExit(f"spef_caps: net {name} ({node}) is not in {netlist}")
        added.append(f"CW{i} {node} VGND {cap:.4g}")
    header = [f"* route capacitance of {len(added)} nets from {spef} (logic/spef_caps.py), "
              f"{sum(caps.values()) * 1e15:.1f} fF in all"]
    lines[ends[0]:ends[0]] = header + added
    with open(out, "w") as f:
        f.write("\n".join(lines))
    print(f"spef_caps: {len(added)} nets, {sum(caps.values()) * 1e15:.1f} fF into {out}")


if __name__ == "__main__":
    main(sys.argv)
