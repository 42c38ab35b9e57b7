"""logic/spef_caps.py: each net's route capacitance from the flow's SPEF into the SPICE netlist."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "logic" / "spef_caps.py"


def run(spef, netlist, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(spef), str(netlist), str(out)],
                          capture_output=True, text=True)


def caps(text):
    """{node: capacitance in F} of the CW lines, and the line index of each"""
    found, where = {}, {}
    for i, line in enumerate(text.splitlines()):
        if line.startswith("CW"):
            _, node, ref, value = line.split()
            assert ref == "VGND"
            found[node] = float(value)
            where[node] = i
    return found, where


def test_caps_named_and_scaled(tmp_path):
    out = tmp_path / "small.spice"
    r = run(CASES / "spef_small_handwritten.txt", CASES / "spef_small.spice", out)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    found, where = caps(text)
    # pF in the SPEF: 0.002 pF is 2 fF; an internal escaped bus bit, a port bit, a plain net
    assert found == {"n1": 2e-15, "a.1": 0.5e-15, "wptr_nx_3_": 12.5e-15}
    # inside the subcircuit, before its .ENDS; the instances are kept as they were
    lines = text.splitlines()
    ends = lines.index(".ENDS small")
    assert all(i < ends for i in where.values())
    assert [l for l in lines if l.startswith("X")] == \
        [l for l in (CASES / "spef_small.spice").read_text().splitlines() if l.startswith("X")]
    assert "15.0 fF" in r.stdout


def test_net_not_in_netlist_fails(tmp_path):
    spef = tmp_path / "extra.spef"
    spef.write_text((CASES / "spef_small_handwritten.txt").read_text()
                    .replace("*3 wptr_nx\\[3\\]", "*3 wptr_nx\\[4\\]"))
    out = tmp_path / "small.spice"
    r = run(spef, CASES / "spef_small.spice", out)
    assert r.returncode != 0
    assert "wptr_nx_4_" in r.stderr
    assert not out.exists()


def test_garbled_net_line_fails(tmp_path):
    spef = tmp_path / "garbled.spef"
    spef.write_text((CASES / "spef_small_handwritten.txt").read_text().replace("*D_NET *2 0.0005", "*D_NET *2"))
    out = tmp_path / "small.spice"
    r = run(spef, CASES / "spef_small.spice", out)
    assert r.returncode != 0
    assert not out.exists()


def test_other_unit_fails(tmp_path):
    spef = tmp_path / "ff.spef"
    spef.write_text((CASES / "spef_small_handwritten.txt").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    out = tmp_path / "small.spice"
    assert run(spef, CASES / "spef_small.spice", out).returncode != 0
    assert not out.exists()


def test_missing_spef_fails(tmp_path):
    out = tmp_path / "small.spice"
    assert run(tmp_path / "absent.spef", CASES / "spef_small.spice", out).returncode != 0
    assert not out.exists()
