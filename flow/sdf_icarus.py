#!/usr/bin/env python3
"""Rewrite OpenSTA's SDF of the routed sequencer into the subset that Icarus's $sdf_annotate reads.

    python3 flow/sdf_icarus.py IN.sdf OUT.sdf

Icarus (13.0) stops annotating at the first construct it cannot parse, with only a message: a
state-dependent path whose condition is written `A0 == 1'b1 & A1 == 1'b0` (mux2), and the header's
triples with an empty typical value (`1.200::1.200`). OpenSTA writes each conditional IOPATH of a
cell next to the same arc unconditional, so the conditional copies are dropped; an arc that has only
conditional copies keeps the first of them, unconditional. VOLTAGE, PROCESS and TEMPERATURE, which
annotate nothing, are dropped, and so are the TIMINGCHECK entries, which Icarus does not run (it
prints a warning for each). Every other entry is written back as read.

Exits non-zero on a file that is not an SDF DELAYFILE, on unbalanced parentheses, or when no IOPATH
is left.
"""

import re
import sys

TOKEN = re.compile(r'\s*(\(|\)|"[^"]*"|[^\s()"]+)')
HEADER_DROP = {"VOLTAGE", "PROCESS", "TEMPERATURE"}


class SdfError(Exception):
    pass


def parse(text):
    """Nested lists of atoms (strings) from SDF text."""
    stack = [[]]
    pos = 0
    while True:
        m = TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip():
                raise SdfError(f"unreadable text at offset {pos}")
            break
        pos = m.end()
        tok = m.group(1)
        if tok == "(":
            stack.append([])
        elif tok == ")":
            if len(stack) < 2:
                raise SdfError("unbalanced ')'")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(tok)
    if len(stack) != 1:
        raise SdfError("unbalanced '('")
    top = stack[0]
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise SdfError("not an SDF DELAYFILE")
    return top[0]


def head(node):
    return node[0] if isinstance(node, list) and node and isinstance(node[0], str) else None


def iopath_key(node):
    """(from, to) of an IOPATH list; the from pin may be an edge list such as (posedge CLK)."""
    src = node[1]
    if isinstance(src, list):
        src = " ".join(x for x in src if isinstance(x, str))
    return (src, node[2])


def strip_conds(block):
    """An ABSOLUTE or INCREMENT block without its COND entries (kept where an arc has no other)."""
    plain = {iopath_key(x) for x in block[1:] if head(x) == "IOPATH"}
    out = [block[0]]
    for x in block[1:]:
        if head(x) == "COND":
            path = x[-1]
            if head(path) != "IOPATH":
                raise SdfError("COND without an IOPATH")
            key = iopath_key(path)
            if key in plain:
                continue
            plain.add(key)
            out.append(path)
        else:
            out.append(x)
    return out


def transform(node):
    if not isinstance(node, list):
        return node
    h = head(node)
    if h in ("ABSOLUTE", "INCREMENT"):
        return strip_conds(node)
    out = []
    for x in node:
        if head(x) in HEADER_DROP and h == "DELAYFILE":
            continue
        if head(x) == "TIMINGCHECK":
            continue
        out.append(transform(x))
    return out


def count_iopaths(node):
    if not isinstance(node, list):
        return 0
    return (head(node) == "IOPATH") + sum(count_iopaths(x) for x in node)


def write(node, depth=0):
    if not isinstance(node, list):
        return node
    if not any(isinstance(x, list) for x in node):
        return "(" + " ".join(node) + ")"
    pad = " " * (depth + 1)
    parts = []
    line = []
    for x in node:
        if isinstance(x, list):
            if line:
                parts.append(" ".join(line))
                line = []
            parts.append("\n" + pad + write(x, depth + 1))
        else:
            line.append(x)
    if line:
        parts.append(" ".join(line))
    return "(" + "".join(p if p.startswith("\n") else (p if i == 0 else " " + p)
                         for i, p in enumerate(parts)) + ")"


def convert(text):
    tree = transform(parse(text))
    if count_iopaths(tree) == 0:
        raise SdfError("no IOPATH in the file")
    return write(tree) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: sdf_icarus.py IN.sdf OUT.sdf", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        out = convert(text)
    except (OSError, SdfError) as e:
        print(f"sdf_icarus: {argv[1]}: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
