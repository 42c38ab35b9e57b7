"""Post script of the seq_edges bench: every switch gate's edges against the timing table.

The expected state of each switch is written here from the design notes ("The switch-control
vector" and "Timing"), not from the RTL. The bench writes, with wrdata, one time column and the
voltages of VDD, CLK, RST_N and every gate output of seqdrv into $SIGNOFF_DIR/seq_edges.dat.

Time base: after RST_N rises, the first rising CLK edge starts tick 0 of period 0; half tick
h = 2c is the rising edge that starts tick c, h = 2c + 1 the falling edge after it. Every edge is
taken where the waveform crosses vdd/2. A gate edge must follow its clock edge (or RST_N's fall)
by 0..TOL_NS (the logic's bridges and the kit driver); half a tick is 6.25 ns in fast mode.

Printed: checks (idle levels at the first release plus expected edges), mismatches (edges
missing, of the wrong direction, too late or early, and edges that should not be there),
min_delay_ns and max_delay_ns over the matched edges.
"""
import os
import sys

import numpy as np

TOL_NS = 3.0            # driver delay allowed after a clock edge
DATA = "seq_edges.dat"

# The two programmes of the bench (codes: bit 3 sign, bits 2..0 magnitude), in the order of its
# two reset releases.
PROGRAMMES = [
    {"c": [0, 1, 3, 7, 3, 1, 0], "cf": 6},
    {"c": [0, 1, 3, 8 + 7, 3, 1, 0], "cf": 0},
]


# ---- the switch table --------------------------------------------------------------------------

def switch_table():
    """[(name, is_tg)] in the order of sw_n[0..160]."""
    table = []
    for b in range(2):
        for s in range(4):
            table += [(f"W{b}{s}", True), (f"BP{b}{s}", False), (f"R{b}{s}", True)]
    for k in range(7):
        for i in range(3):
            table += [(f"{kind}{k}{i}", False) for kind in ("AT", "AV", "BV", "BT", "BS")]
    for k in range(1, 7):
        table += [(f"ME{k}", False), (f"MO{k}", False)]
    for j in range(4):
        table += [(f"XS{j}", False), (f"XV{j}", False), (f"YO{j}", True), (f"YV{j}", True)]
    table += [("LSS", True), ("LSR", True), ("SMP", False), ("RFB", False)]
    assert len(table) == 161
    return table


def gate_nodes():
    """[(node, switch name, polarity)]: polarity 1 if the node is high when the switch is
    closed (active-high gate, the SMP pin), -1 for a TG's complement NAME_N."""
    nodes = []
    for name, tg in switch_table():
        nodes.append((name, name, 1))
        if tg:
            nodes.append((name + "_N", name, -1))
    return nodes


# ---- the timing table, in half ticks (x + 1/2 -> 2x + 1) ----------------------------------------

def window(k):
    """Read window [s, e) of tap k in ticks: tap 0 over R1..R3, tap k in R_ceil(k/2)."""
    if k == 0:
        return 0, 24
    j = (k + 1) // 2
    return 8 * (j - 1), 8 * j


def held(n, h, a, b):
    """Half tick h of period n lies in [a, b) of its own period, or in the part of the previous
    period's [a, b) that runs past 80 (when there was a previous period since reset)."""
    return a <= h < b or (b > 80 and n >= 1 and h < b - 80)


def wptr(b, n, h):
    """Write slot of bank b at (n, h): it advances at tick 24 of each period of parity b."""
    done = sum(1 for m in range(n + 1) if m % 2 == b and (m < n or h >= 48))
    return done % 4


def switch_on(name, n, h, prog):
    """Whether the switch is closed at half tick h of period n after a release."""
    p = n % 2
    c, cf = prog["c"], prog["cf"]
    kind = name.rstrip("0123456789")
    digits = name[len(kind):]
    if kind in ("W", "BP", "R"):
        b, s = int(digits[0]), int(digits[1])
        own = p == b
        if kind == "W":
            # the next slot closes at 24 + 1/2; after a release, slot 0 at 0 + 1/2 (every W
            # closes on a falling edge)
            return s == wptr(b, n, h) and not (own and h == 48) and not (n == 0 and h == 0)
        if kind == "BP":
            return not (own and h in (47, 48) and s == wptr(b, n, 47))
        for j in (1, 2, 3):
            if 16 * (j - 1) + 1 <= h < 16 * j and s == (wptr(b, n, h) - j) % 4:
                return True
        return False
    if kind in ("AT", "AV", "BV", "BT", "BS"):
        k, i = int(digits[0]), int(digits[1])
        en, neg = bool(c[k] >> i & 1), bool(c[k] >> 3 & 1)
        s, e = window(k)
        if not en:
            return kind in ("AV", "BV")
        main = held(n, h, 2 * s + 1, 2 * e)
        if kind == "AT":
            return main and not neg
        if kind == "BT":
            return main and neg
        if kind == "BS":
            return cf != 0 and held(n, h, 49, 80)
        if kind == "AV":
            return not held(n, h, 2 * e - 1, 2 * e + 1) if neg else not held(n, h, 2 * s, 2 * e + 1)
        return not held(n, h, 2 * s, 81) if neg else not held(n, h, 2 * e - 1, 81)
    if kind in ("ME", "MO"):
        k = int(digits)
        s, e = window(k)
        bank = p if k % 2 == 0 else 1 - p
        return held(n, h, 2 * s + 1, 2 * e) and bank == (0 if kind == "ME" else 1)
    if kind in ("XS", "XV", "YO", "YV"):
        en = bool(cf >> int(digits) & 1)
        if kind in ("XS", "YO"):
            return en and held(n, h, 49, 80)
        return not en or not held(n, h, 48, 81)
    if kind == "LSS":
        return cf != 0 and held(n, h, 49, 80)
    if kind == "LSR":
        return cf == 0 or not held(n, h, 48, 81)
    if kind == "SMP":
        return held(n, h, 48, 79)
    if kind == "RFB":
        return held(n, h, 49, 79)
    raise ValueError(f"no switch {name}")


IDLE_ON = ("AV", "BV", "BP", "XV", "YV", "LSR", "RFB")


def idle_on(name):
    """Reset state: AV, BV, BP, XV, YV, LSR and the bank buffers' refresh RFB closed, every other
    switch open, SMP low. RFB stays closed from a release until the first tick starts."""
    return name.rstrip("0123456789") in IDLE_ON


# ---- waveforms -----------------------------------------------------------------------------------

def crossings(t, v, level):
    """[(time, +1 rising / -1 falling)] where v crosses level, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
        out.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return out


def read_data(path):
    """{column name in lower case: array}. Fails on a missing, empty or unparsable file."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: no header line")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    names = [name.lower() for name in header]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return dict(zip(names, data.T))


def timeline(clk_edges, rst_edges, t_end, programmes):
    """[(time, programme or None, n, h)]: the state changes of the sequencer as the table
    defines them: None at each fall of RST_N (idle from then on), (n, h) at each clock edge
    of each segment between a rise of RST_N and the next fall (or t_end)."""
    events = []
    rises = [t for t, d in rst_edges if d > 0]
    falls = [t for t, d in rst_edges if d < 0]
    if len(rises) != len(programmes):
        raise ValueError(f"RST_N rises {len(rises)} times; the bench has {len(programmes)} programmes")
    for number, release in enumerate(rises):
        stop = min([t for t in falls if t > release] + [t_end])
        edges = [(t, d) for t, d in clk_edges if release < t < stop]
        while edges and edges[0][1] < 0:        # tick 0 starts at a rising edge
            edges.pop(0)
        for index, (t, d) in enumerate(edges):
            if d != (1 if index % 2 == 0 else -1):
                raise ValueError(f"CLK edges out of order at {t * 1e9:.3f} ns")
            events.append((t, programmes[number], index // 80, index % 80))
    events += [(t, None, 0, 0) for t in falls]
    return sorted(events, key=lambda event: event[0]), rises


def expected_edges(name, events):
    """[(time, +1 closes / -1 opens)] of switch name, starting from its idle state."""
    state, out = idle_on(name), []
    for t, prog, n, h in events:
        new = idle_on(name) if prog is None else switch_on(name, n, h, prog)
        if new != state:
            out.append((t, 1 if new else -1))
            state = new
    return out


def match(expected, found, tol):
    """Pair expected and found edges of one node in order. Returns (delays of matched edges,
    unmatched expected, unmatched found)."""
    delays, missing, used = [], [], [False] * len(found)
    start = 0
    for te, de in expected:
        hit = None
        for index in range(start, len(found)):
            tf, df = found[index]
            if tf > te + tol:
                break
            if not used[index] and df == de and te <= tf:
                hit = index
                break
        if hit is None:
            missing.append((te, de))
        else:
            used[hit] = True
            delays.append(found[hit][0] - te)
            start = hit + 1
    extra = [edge for edge, taken in zip(found, used) if not taken]
    return delays, missing, extra


def check(columns, programmes=PROGRAMMES, tol=TOL_NS * 1e-9):
    """(checks, mismatches, delays, notes) for one run's columns."""
    for need in ("time", "vdd", "clk", "rst_n"):
        if need not in columns:
            raise ValueError(f"no column {need}")
    t = columns["time"]
    vdd = float(np.median(columns["vdd"]))
    if not 0.9 < vdd < 1.5:
        raise ValueError(f"VDD reads {vdd} V")
    level = vdd / 2
    events, rises = timeline(crossings(t, columns["clk"], level), crossings(t, columns["rst_n"], level),
                             t[-1], programmes)
    t_first = rises[0]
    checks, mismatches, delays, notes = 0, 0, [], []
    for node, switch, polarity in gate_nodes():
        key = node.lower()
        if key not in columns:
            raise ValueError(f"no column {node}")
        v = columns[key]
        # idle level when RST_N first rises
        want_high = idle_on(switch) == (polarity > 0)
        here = float(np.interp(t_first, t, v))
        checks += 1
        if (here > level) != want_high:
            mismatches += 1
            notes.append(f"miss: {node} idle level {here:.3f} V at the release")
        expected = [(te, de * polarity) for te, de in expected_edges(switch, events)]
        found = [(tf, df) for tf, df in crossings(t, v, level) if tf > t_first]
        got, missing, extra = match(expected, found, tol)
        checks += len(expected)
        mismatches += len(missing) + len(extra)
        delays += got
        for te, de in missing:
            notes.append(f"miss: {node} {'rise' if de > 0 else 'fall'} expected at {te * 1e9:.3f} ns")
        for tf, df in extra:
            notes.append(f"miss: {node} {'rise' if df > 0 else 'fall'} found at {tf * 1e9:.3f} ns, not expected")
    return checks, mismatches, delays, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("seq_edges_post: SIGNOFF_DIR is not set")
    try:
        columns = read_data(os.path.join(folder, DATA))
        checks, mismatches, delays, notes = check(columns)
    except (OSError, ValueError) as error:
        sys.exit(f"seq_edges_post: {error}")
    for note in notes[:40]:
        print(note)
    if not delays:
        sys.exit("seq_edges_post: no edge matched")
    print(f"checks = {checks}")
    print(f"mismatches = {mismatches}")
    print(f"min_delay_ns = {min(delays) * 1e9:.3f}")
    print(f"max_delay_ns = {max(delays) * 1e9:.3f}")


if __name__ == "__main__":
    main()
