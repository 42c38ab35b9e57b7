"""logic/gl2spice.tcl: a gate-level netlist of kit cells as one SPICE subcircuit (Yosys)."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def convert(tmp_path, netlist, top="small", drop=None):
    out = tmp_path / "small.spice"
    env = dict(os.environ, GL_NETLIST=str(netlist), GL_TOP=top, GL_OUT=str(out),
               GL_CELLS=str(STDCELL / "spice" / "sg13g2_stdcell.spice"),
               GL_CDL=str(STDCELL / "cdl" / "sg13g2_stdcell.cdl"))
    if drop:
        env.pop(drop)
    run = subprocess.run(["yosys", "-q", "-c", str(ROOT / "logic" / "gl2spice.tcl")], env=env,
                         capture_output=True, text=True, cwd=tmp_path)
    return run, out


def parse(text):
    """(subckt name, ports, {instance: (nets, cell)}) from write_spice's output."""
    header, cells = None, {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".SUBCKT"):
            header = (words[1], words[2:])
        elif line.startswith("X"):
            cells[words[0]] = (words[1:-1], words[-1])
    assert header is not None
    return header[0], header[1], cells


def test_ports_power_and_pin_order(tmp_path):
    run, out = convert(tmp_path, CASES / "gl_small.v")
    assert run.returncode == 0, run.stderr
    name, ports, cells = parse(out.read_text())
    assert name == "small"
    # module ports in order, buses most significant bit first, then the added supply ports
    assert ports == ["clk", "rst_n", "a.1", "a.0", "y.2", "y.1", "y.0", "VPWR", "VGND"]
    by_cell = {}
    for nets, cell in cells.values():
        by_cell.setdefault(cell, []).append(nets)
    assert len(cells) == 7
    # the kit's SPICE order (Q CLK D RESET_B VDD VSS), whatever the netlist's order
    (ff,) = by_cell["sg13g2_dfrbpq_1"]
    assert ff[0] == "y.2" and ff[1] == "clk" and ff[3] == "rst_n" and ff[4:] == ["VPWR", "VGND"]
    (nand,) = by_cell["sg13g2_nand2_1"]
    assert nand[0] == ff[2]                      # Y drives the flop's D
    assert nand[1:3] == ["a.1", "a.0"]          # A, then B
    (tie,) = by_cell["sg13g2_tiehi"]
    (and2,) = by_cell["sg13g2_and2_1"]
    assert and2[:3] == ["y.1", tie[0], "VGND"]   # X A B: the tied-off input lands on VSS
    assert by_cell["sg13g2_inv_1"] == [["y.0", "a.0", "VPWR", "VGND"]]
    # an unconnected output gets a net of its own, the input stays on clk
    (buf,) = by_cell["sg13g2_buf_1"]
    assert buf[1] == "clk" and buf[0] not in ports
    # the fill cell is kept as an instance on the supplies only
    assert by_cell["sg13g2_fill_1"] == [["VPWR", "VGND"]]
    # every cell on the supplies, in the kit's last two places
    assert all(nets[-2:] == ["VPWR", "VGND"] for nets, _ in cells.values())


def test_unknown_cell_fails(tmp_path):
    run, out = convert(tmp_path, CASES / "gl_unknown_cell.v")
    assert run.returncode != 0
    assert not out.exists()


def test_assign_fails(tmp_path):
    run, out = convert(tmp_path, CASES / "gl_assign.v")
    assert run.returncode != 0
    assert "not a cell instance" in run.stderr + run.stdout
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    run, out = convert(tmp_path, tmp_path / "absent.v")
    assert run.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("var", ["GL_NETLIST", "GL_CDL"])
def test_missing_setting_fails(tmp_path, var):
    run, out = convert(tmp_path, CASES / "gl_small.v", drop=var)
    assert run.returncode != 0
    assert not out.exists()
