"""Tests of flow/sdf_icarus.py: OpenSTA's SDF into the subset Icarus's $sdf_annotate reads.

The case file tests/cases/sdf_sta_small.sdf is cut from an SDF that flow/sdf.tcl wrote for the
routed sequencer, with the delays of the conditional arcs changed so that a wrong choice shows.
"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import sdf_icarus  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "sdf_sta_small.sdf")


def iopaths(text):
    """{(instance, from, to): [delay lists]} of the unconditional IOPATHs in SDF text."""
    out = {}
    for cell in re.split(r"\(CELL\b", text)[1:]:
        inst = re.search(r"\(INSTANCE\s*([^)]*)\)", cell).group(1).strip()
        for m in re.finditer(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)", cell):
            out.setdefault((inst, m.group(1), m.group(2)), []).append(
                re.findall(r"\(([^()]*)\)", m.group(3)))
    return out


def test_conditional_copies_dropped_plain_arc_kept():
    out = sdf_icarus.convert(open(CASE).read())
    assert "COND" not in out
    paths = iopaths(out)
    # mux2 S -> X: the unconditional arc, not either conditional copy (0.96.., 0.83..)
    assert paths[("_305_", "S", "X")] == [["0.1264:0.1264:0.1264", "0.1594:0.1594:0.1594"]]
    assert paths[("_305_", "A0", "X")] == [["0.1055:0.1057:0.1058", "0.1254:0.1254:0.1254"]]


def test_arc_with_only_conditional_copies_keeps_the_first():
    out = sdf_icarus.convert(open(CASE).read())
    assert iopaths(out)[("_221_", "A", "Y")] == [["0.2250:0.2250:0.2250", "0.1907:0.1907:0.1907"]]


def test_first_conditional_copy_kept_in_the_other_order_too():
    text = open(CASE).read()
    a = "(COND (B == 1'b0)\n     (IOPATH A Y (0.2250:0.2250:0.2250) (0.1907:0.1907:0.1907)))"
    b = "(COND (B == 1'b1)\n     (IOPATH A Y (0.1791:0.1791:0.1791) (0.2036:0.2036:0.2036)))"
    assert a in text and b in text
    swapped = text.replace(a, "@A@").replace(b, a).replace("@A@", b)
    out = sdf_icarus.convert(swapped)
    assert iopaths(out)[("_221_", "A", "Y")] == [["0.1791:0.1791:0.1791", "0.2036:0.2036:0.2036"]]


def test_header_triples_and_timing_checks_dropped_the_rest_kept():
    out = sdf_icarus.convert(open(CASE).read())
    for word in ("VOLTAGE", "PROCESS", "TEMPERATURE", "TIMINGCHECK", "SETUP", "HOLD"):
        assert word not in out
    assert "(TIMESCALE 1ns)" in out and '(DESIGN "sequencer")' in out
    assert re.search(r"\(INTERCONNECT c0\[0\] input4/A\s+\(0.0019:0.0019:0.0019\)", out)
    # the escaped instance name and the empty rise delay pass through as written
    assert iopaths(out)[(r"avn_n\[0\]\$_DFF_NN0_", "RESET_B", "Q")] == [["", "0.0000:0.0000:0.0000"]]
    assert sdf_icarus.count_iopaths(sdf_icarus.parse(out)) == 5


def run(args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "sdf_icarus.py")] + args,
                          capture_output=True, text=True)


def test_command_writes_the_file(tmp_path):
    out = tmp_path / "out.sdf"
    r = run([CASE, str(out)])
    assert r.returncode == 0, r.stderr
    assert "COND" not in out.read_text() and "IOPATH CLK Q" in out.read_text()


@pytest.mark.parametrize("text", [
    "",                                                        # empty
    open(CASE).read()[:-3],                                    # cut short: unbalanced
    open(CASE).read() + ")",                                   # one ')' too many
    open(CASE).read().replace("(DELAYFILE", "(DELAYFIEL", 1),  # not a DELAYFILE
    '(DELAYFILE (SDFVERSION "3.0") (TIMESCALE 1ns))',          # no IOPATH at all
])
def test_garbled_input_fails(tmp_path, text):
    src = tmp_path / "in.sdf"
    src.write_text(text)
    r = run([str(src), str(tmp_path / "out.sdf")])
    assert r.returncode != 0
    assert not (tmp_path / "out.sdf").exists()


def test_missing_input_fails(tmp_path):
    r = run([str(tmp_path / "nothing.sdf"), str(tmp_path / "out.sdf")])
    assert r.returncode != 0
