"""Tests of benches/post/arr_ratio_post.py (bench arr): section capacitances with known answers.

Each test writes run.log as the deck writes it (meta c_<s>_<setting> lines, in farads) for a
synthetic array whose sections' capacitances are set here, and runs the post script as signoff
does, from the project root with SIGNOFF_DIR naming the folder.
"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAPS = [f"{k}{i}" for k in range(7) for i in range(3)]
CU = 1.0e-12


def meta_lines(pos=None, neg=None, cf=None, tap_node=30e-15, sumn_share=20e-15, a_sumn=3e-15):
    """run.log meta for sections with C_pos = pos[s], C_neg = neg[s] (default n Cu), CF j = cf[j].

    Every setting carries the tap node's own coupling to SUMN (tap_node), which the deck's
    differences remove; p1 and p4 carry plate A's coupling to SUMN (a_sumn), which cancels;
    n1s - n2s is B's coupling to SUMN (sumn_share), which C_neg leaves out and which takes
    sumn_share / C_B of C(A, B) from C_pos: C(A, B) is set so that C_pos comes out as given.
    """
    pos, neg, cf = dict(pos or {}), dict(neg or {}), dict(cf or {})
    lines = {}
    for s in TAPS:
        n = 1 << int(s[1])
        cp, cn = pos.get(s, n * CU), neg.get(s, n * CU)
        cab = cp / (1 - sumn_share / (cn + sumn_share))
        lines[f"c_{s}_p2"] = tap_node
        lines[f"c_{s}_p1"] = tap_node + a_sumn + cab
        lines[f"c_{s}_p4"] = tap_node + a_sumn
        lines[f"c_{s}_n2"] = 5 * tap_node
        lines[f"c_{s}_n1"] = 5 * tap_node + cn + sumn_share
        lines[f"c_{s}_n2s"] = tap_node
        lines[f"c_{s}_n1s"] = tap_node + sumn_share
    for j in range(4):
        lines[f"c_f{j}"] = cf.get(j, (1 << j) * CU)
    return lines


def run(tmp_path, meta, extra=""):
    with open(tmp_path / "run.log", "w") as fh:
        fh.write("Circuit: arr_ratio\n")
        for k, v in meta.items():
            fh.write(f"meta {k} {v:.9e}\n" if isinstance(v, float) else f"meta {k} {v}\n")
        fh.write(extra)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "benches/post/arr_ratio_post.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    figs = {}
    for line in r.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name.strip()] = float(value)
    return r.returncode, figs, r.stderr


def test_ideal_array(tmp_path):
    rc, f, err = run(tmp_path, meta_lines())
    assert rc == 0, err
    assert f["ratio_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["c_unit_ff"] == pytest.approx(1000, rel=1e-9)
    assert f["b_par_pct"] == pytest.approx(0, abs=1e-9)


def test_negative_parasitic_of_a_4cu_section(tmp_path):
    # 45 fF more on plate B of tap 3's 4 Cu section: 0.045 Cu of 15 -> 0.3 %, and 1.125 % of it;
    # the positive paths are exact, so C_unit stays 1 pF
    rc, f, err = run(tmp_path, meta_lines(neg={"32": 4.045e-12}))
    assert rc == 0, err
    assert f["ratio_err_pct"] == pytest.approx(0.3, rel=1e-5)
    assert f["neg_err_pct"] == pytest.approx(0.3, rel=1e-5)
    assert f["pos_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["b_par_32_pct"] == pytest.approx(1.125, rel=1e-5)
    assert f["b_par_1cu_pct"] == pytest.approx(0, abs=1e-9)


def test_positive_error_moves_the_unit(tmp_path):
    # one 1 Cu section 64 fF high on the positive path: C_unit = 1.001 pF; that section is
    # 1.064 / 1.001 - 1 = 0.0629 Cu off (0.42 % of 15), a 4 Cu section 4 / 1.001 - 4 = -0.004 Cu
    rc, f, err = run(tmp_path, meta_lines(pos={"00": 1.064e-12}, neg={"00": 1.064e-12}))
    assert rc == 0, err
    assert f["c_unit_ff"] == pytest.approx(1001, rel=1e-9)
    assert f["ratio_err_pct"] == pytest.approx((1.064 / 1.001 - 1) / 15 * 100, rel=1e-5)
    assert f["b_par_00_pct"] == pytest.approx(0, abs=1e-9)


def test_cf_section_counts(tmp_path):
    # CF's 8-unit section 2 % low: C_unit = (64 - 0.16) / 64 pF, CF3 0.16 Cu - 8 x 0.0025 off
    rc, f, err = run(tmp_path, meta_lines(cf={3: 7.84e-12}))
    assert rc == 0, err
    cu = (64 - 0.16) / 64
    assert f["ratio_err_pct"] == pytest.approx(abs(7.84 / cu - 8) / 15 * 100, rel=1e-5)
    assert f["neg_err_pct"] < f["pos_err_pct"]


def test_factor_of_two_is_seen(tmp_path):
    rc, f, err = run(tmp_path, meta_lines(pos={"11": 4e-12}, neg={"11": 4e-12}))
    assert rc == 0, err
    assert f["ratio_err_pct"] > 10


@pytest.mark.parametrize("order", [("01", "61"), ("61", "01")])
def test_worst_of_two_in_either_order(tmp_path, order):
    big, small = order
    rc, f, err = run(tmp_path, meta_lines(neg={big: 2.03e-12, small: 2.01e-12}))
    assert rc == 0, err
    assert f["neg_err_pct"] == pytest.approx(0.03 / 15 * 100, rel=1e-5)
    assert f["b_par_pct"] == pytest.approx(1.5, rel=1e-5)
    assert f[f"b_par_{small}_pct"] == pytest.approx(0.5, rel=1e-5)


def test_swapped_settings_fail(tmp_path):
    meta = meta_lines()
    meta["c_20_p1"], meta["c_20_p2"] = meta["c_20_p2"], meta["c_20_p1"]
    rc, f, err = run(tmp_path, meta)
    assert rc != 0 and not f and "not positive" in err


@pytest.mark.parametrize("key", ["c_62_n2s", "c_f0", "c_00_p1", "c_12_p4"])
def test_missing_value_fails(tmp_path, key):
    meta = meta_lines()
    del meta[key]
    rc, f, err = run(tmp_path, meta)
    assert rc != 0 and not f and key in err


def test_garbled_value_fails(tmp_path):
    meta = meta_lines()
    meta["c_31_n1"] = "1.0e-12x"
    rc, f, err = run(tmp_path, meta)
    assert rc != 0 and not f and "not a number" in err


def test_garbled_line_fails(tmp_path):
    rc, f, err = run(tmp_path, meta_lines(), extra="meta c_40_p1\n")
    assert rc != 0 and not f and "garbled" in err


def test_no_run_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "benches/post/arr_ratio_post.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and " = " not in r.stdout
