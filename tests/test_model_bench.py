"""Tests of the model bench's extraction (benches/model/extract.py) and its comparison
(benches/model/model_bench.py), on inputs with answers worked out by hand."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import extract as ex  # noqa: E402
import model_bench as mb  # noqa: E402
import dabtap  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


# ---- figures ---------------------------------------------------------------------------------


def test_figures_reads_the_names_asked():
    text = "x = 1.5\ninfo: y = 2\nsettle_pct = 3.2e-2\nqa   =  -9.7e-02\nqa = 1\n"
    assert ex.figures(text, ["x", "settle_pct"]) == {"x": 1.5, "settle_pct": 0.032}


def test_figures_missing_or_twice_fails():
    with pytest.raises(ex.ExtractError):
        ex.figures("x = 1\n", ["x", "y"])
    with pytest.raises(ex.ExtractError):
        ex.figures("x = 1\nx = 2\n", ["x"])
    with pytest.raises(ex.ExtractError):
        ex.figures("x = nan\n", ["x"])


# ---- reads -----------------------------------------------------------------------------------


def pair_line(k, da, xa, db, xb):
    return (f"info: read pair {k}: slot 0 loses {da} V of {xa} V, slot 1 {db} V of {xb} V: "
            f"0.2 %; tap errors 0.0006, 0.0007 V")


def test_read_pairs_known_answer():
    # slot 0 loses 0.5 mV of +0.2 V plus 10 uV injection; slot 1 -0.5 mV of -0.2 V plus 10 uV:
    # frac = (0.51e-3 - (-0.49e-3)) / 0.4 = 0.25 %, inj = 10 uV
    text = "\n".join(pair_line(k, 0.51e-3, 0.2, -0.49e-3, -0.2) for k in range(6))
    pairs = ex.read_pairs(text)
    assert len(pairs) == 6
    for frac, inj in pairs:
        assert frac == pytest.approx(0.0025, rel=1e-9)
        assert inj == pytest.approx(10e-6, rel=1e-9)


def test_read_pairs_of_the_readloss_deck():
    # the readloss deck at tt (tests/cases/model_readloss.log): 0.2206 .. 0.2254 % a read
    pairs = ex.read_pairs(case("model_readloss.log"))
    fr = [f for f, _ in pairs]
    assert min(fr) == pytest.approx(0.00220591, rel=1e-4)
    assert max(fr) == pytest.approx(0.0022535, rel=1e-4)


def test_read_pairs_missing_or_garbled_fails():
    lines = [pair_line(k, 0.5e-3, 0.2, -0.5e-3, -0.2) for k in range(6)]
    with pytest.raises(ex.ExtractError):
        ex.read_pairs("\n".join(lines[:5]))
    with pytest.raises(ex.ExtractError):
        ex.read_pairs("\n".join(lines[:5] + [lines[5].replace("0.2 V", "O.2 V")]))
    with pytest.raises(ex.ExtractError):
        ex.read_pairs("")


def test_read_params_known_answer():
    # alpha 0.2 % on 10 pF: C_bus = 0.002 * 10p / 0.998 = 20.04 fF; the slot keeps -inj;
    # r = 0.01 % over 87.5 ns: tau = 87.5 ns / ln(1e4) = 9.50 ns; offset 0.6 mV
    c_bus, inj, tau, off = ex.read_params([(0.002, 3e-6), (0.002, 5e-6)], 0.01, 0.6, 10e-12,
                                          87.5e-9)
    assert c_bus == pytest.approx(0.002 * 10e-12 / 0.998, rel=1e-12)
    assert inj == pytest.approx(-4e-6, rel=1e-12)
    assert tau == pytest.approx(87.5e-9 / math.log(1e4), rel=1e-12)
    assert off == pytest.approx(0.6e-3)
    # the model's settle leaves exactly r of a step after the read window
    v = dabtap.settle(0.0, 1.0, 87.5e-9, tau, math.inf)
    assert 1 - v == pytest.approx(1e-4, rel=1e-9)


def test_read_params_mean_of_unequal_pairs_in_both_orders():
    a = ex.read_params([(0.001, 0.0), (0.003, 0.0)], 0.01, 0.0, 10e-12, 87.5e-9)
    b = ex.read_params([(0.003, 0.0), (0.001, 0.0)], 0.01, 0.0, 10e-12, 87.5e-9)
    assert a[0] == pytest.approx(b[0]) == pytest.approx(0.002 * 10e-12 / 0.998)


def test_read_params_impossible_fails():
    with pytest.raises(ex.ExtractError):
        ex.read_params([], 0.01, 0.0, 10e-12, 87.5e-9)
    with pytest.raises(ex.ExtractError):
        ex.read_params([(-0.002, 0.0)], 0.01, 0.0, 10e-12, 87.5e-9)
    with pytest.raises(ex.ExtractError):
        ex.read_params([(0.002, 0.0)], 150.0, 0.0, 10e-12, 87.5e-9)


# ---- gain against level ----------------------------------------------------------------------


def closed_loop(w_ideal, b, beta):
    """Solve w (1 + b0/beta) + b1 w^2 / (2 beta) + b2 w^3 / (3 beta) = w_ideal by Newton."""
    b0, b1, b2 = b
    w = w_ideal
    for _ in range(50):
        f = w + (b0 * w + b1 * w ** 2 / 2 + b2 * w ** 3 / 3) / beta - w_ideal
        df = 1 + (b0 + b1 * w + b2 * w ** 2) / beta
        w -= f / df
    return w


@pytest.mark.parametrize("beta", [1.0, 0.25])
def test_gain_poly_matches_the_closed_loop(beta):
    # 1/a(v) = b0 + b1 v + b2 v^2, a large b1 and b2 so that the terms show
    b = (2e-4, 4e-3, 6e-2)
    v = np.array([-0.25, -0.125, 0.0, 0.125, 0.25])
    g = -20 * np.log10(b[0] + b[1] * v + b[2] * v ** 2)
    gdb, a2, a3 = ex.gain_poly(v, g, beta)
    assert gdb == pytest.approx(-20 * math.log10(b[0]), rel=1e-9)
    assert a2 == pytest.approx(-b[1] / (2 * beta), rel=1e-6)
    assert a3 == pytest.approx(-b[2] / (3 * beta), rel=1e-6)
    glin = 1 / (1 + b[0] / beta)
    # the polynomial's terms give the closed loop's departure from its linear gain to first order
    # (the neglected terms are (b/beta)^2 smaller: within 5 % here)
    for wi in (-0.2, 0.1, 0.2):
        wl = glin * wi
        exact = closed_loop(wi, b, beta) - wl
        assert abs(exact) > 1e-5
        assert a2 * wl ** 2 + a3 * wl ** 3 == pytest.approx(exact, rel=0.05)


def test_gain_poly_sign_follows_the_slope():
    # gain falling towards positive levels: 1/a rises, b1 > 0, a2 < 0 (the top is compressed)
    v = [-0.1, 0.0, 0.1]
    _, a2, _ = ex.gain_poly(v, [80, 78, 74], 1.0)
    _, a2r, _ = ex.gain_poly(v, [74, 78, 80], 1.0)
    assert a2 < 0 < a2r


def test_gain_poly_bad_input_fails():
    with pytest.raises(ex.ExtractError):
        ex.gain_poly([0.0, 0.1], [70, 70], 1.0)
    with pytest.raises(ex.ExtractError):
        ex.gain_poly([0.0, 0.0, 0.1], [70, 70, 70], 1.0)
    with pytest.raises(ex.ExtractError):
        ex.gain_poly([-0.1, 0.0, 0.1], [70, -3, 70], 1.0)
    with pytest.raises(ex.ExtractError):
        ex.gain_poly([-0.1, 0.0, 0.1], [70, 70, 70], 1.5)


def buf_case(level, buf, load, gain, fc=2e7):
    return dict(level=level, tag=f"0{round(level * 100):02d}", buffer=buf, load_cu=load,
                gain_db=gain, fc_hz=fc, pm_deg=70.0, gm_db=None)


BUF_CASES = [buf_case(0.25, "e", 7, 72.1, 3.1e7), buf_case(0.14, "e", 7, 71.5),
             buf_case(0.36, "e", 7, 72.5), buf_case(0.25, "e", 0, 60.0),
             buf_case(0.14, "o", 7, 73.0), buf_case(0.25, "o", 7, 72.4),
             buf_case(0.36, "o", 7, 72.4)]


def test_level_gain_parsers():
    e = ex.buf_gains(BUF_CASES, "e", 7)
    assert [r[0] for r in e] == pytest.approx([0.14, 0.25, 0.36])
    assert e[1][1] == pytest.approx(72.1) and e[1][2] == pytest.approx(3.1e7)
    o = ex.buf_gains(BUF_CASES, "o", 7)
    assert o[0][1] == pytest.approx(73.0)
    text = case("model_ac.log")
    s = ex.sum_gains(text)
    assert [r[0] for r in s] == pytest.approx([0.35, 0.475, 0.6, 0.725, 0.85])
    assert ex.at_level(s, 0.6)[2] == pytest.approx(9.5e6)
    with pytest.raises(ex.ExtractError):
        ex.at_level(s, 0.5)


def test_level_gain_parsers_short_input_fails():
    with pytest.raises(ex.ExtractError):
        ex.buf_gains(BUF_CASES, "e", 0)            # one level only with 0 Cu
    with pytest.raises(ex.ExtractError):
        ex.buf_gains(BUF_CASES + [buf_case(0.36, "e", 7, 70.0)], "e", 7)   # a level twice
    with pytest.raises(ex.ExtractError):
        ex.sum_gains("")


def test_loop_tau():
    assert ex.loop_tau(1e7) == pytest.approx(1 / (2 * math.pi * 1e7))
    with pytest.raises(ex.ExtractError):
        ex.loop_tau(0.0)


# ---- the array -------------------------------------------------------------------------------


def test_plate_b_known_answer():
    # tap 1: 1 Cu section, neg 2 % over pos; tap 2 = 3 Cu: sections 1 and 2 Cu, neg (1.01 + 2.04)
    # over pos (1 + 2) -> 1.667 %; tap 3 = 4 Cu: section 4 alone, 0.5 %
    taps = {f"{k}{i}": ((1 << i) * 1e-12, (1 << i) * 1e-12) for k in range(7) for i in range(3)}
    taps["10"] = (1e-12, 1.02e-12)
    taps["20"] = (1e-12, 1.01e-12)
    taps["21"] = (2e-12, 2.04e-12)
    taps["32"] = (4e-12, 4.02e-12)
    fb = ex.plate_b(taps, [0, -1, 3, -4, 0, 0, 0])
    assert fb == pytest.approx((0.0, 0.02, 0.05 / 3, 0.005, 0.0, 0.0, 0.0), abs=1e-12)


def test_plate_b_missing_section_fails():
    taps = {"10": (1e-12, 1.02e-12)}
    with pytest.raises(ex.ExtractError):
        ex.plate_b(taps, [0, -3, 0, 0, 0, 0, 0])
    with pytest.raises(ex.ExtractError):
        ex.plate_b({"10": (0.0, 1e-12)}, [0, -1, 0, 0, 0, 0, 0])


# ---- noise -----------------------------------------------------------------------------------


def test_noise_params_invert_the_models_terms():
    # the default programme's terms from known per-tap values, back to those values
    h, cf = [0, 1, 3, 7, 3, 1, 0], 6
    p = dabtap.Params.ideal(buf_noise_vrms=80e-6, read_sw_noise_vrms=15e-6,
                            buf_flicker_vrms=12e-6, sum_noise_vrms=95e-6, temp_k=300.15)
    t = dabtap.noise_terms(p, h, cf)
    weights = [2 * (1 / 6) ** 2, 2 * (3 / 6) ** 2, (7 / 6) ** 2]
    terms = {k: t[k] * 1e6 for k in ("bank_buffers", "read_switches", "flicker", "summer")}
    vb, vr, vf, vs, tk = ex.noise_params(terms, weights, ex.K_BOLTZMANN * 300.15)
    assert (vb, vr, vf, vs) == pytest.approx((80e-6, 15e-6, 12e-6, 95e-6), rel=1e-9)
    assert tk == pytest.approx(300.15)


def test_noise_params_bad_input_fails():
    terms = {"bank_buffers": 100, "read_switches": 10, "flicker": 20, "summer": 90}
    with pytest.raises(ex.ExtractError):
        ex.noise_params({k: v for k, v in terms.items() if k != "summer"}, [1, 1, 1], 4e-21)
    with pytest.raises(ex.ExtractError):
        ex.noise_params(terms, [0, 0, 0], 4e-21)
    with pytest.raises(ex.ExtractError):
        ex.noise_params(dict(terms, flicker=-1), [1, 1, 1], 4e-21)


def test_hold_cap():
    text = "info: C(1 Cu) 1.01e-12, C(2 Cu) 2.02e-12, C(4 Cu) 4.04e-12, C_H 1.003e-11 F; sum ..."
    assert ex.hold_cap(text) == pytest.approx(10.03e-12)
    with pytest.raises(ex.ExtractError):
        ex.hold_cap(text.replace("C_H", "CH"))


# ---- the bench's comparison ------------------------------------------------------------------


def test_agreement_known_answer_both_orders():
    # programme 0,-1,-1,-1,-1,-1,7 / 3: scale 12/3 = 4; the taps differ by 0.01 (tap 6) and
    # -0.02 (tap 4): largest 0.02 / 4 = 0.5 %
    h = np.array([0, -1, -1, -1, -1, -1, 7])
    a = h / 3
    b = a.copy()
    b[6] += 0.01
    b[4] -= 0.02
    assert mb.agreement_pct(a, b, h, 3) == pytest.approx(0.5)
    assert mb.agreement_pct(b, a, h, 3) == pytest.approx(0.5)


def test_agreement_bad_input_fails():
    h = np.array([0, -1, -1, -1, -1, -1, 7])
    with pytest.raises(mb.BenchError):
        mb.agreement_pct(h[:6] / 3, h / 3, h, 3)
    with pytest.raises(mb.BenchError):
        mb.agreement_pct(np.full(7, np.nan), h / 3, h, 3)


def test_programme_params():
    line = mb.programme_params((0, -1, 3, 7, -7, 1, 0), 6)[0]
    assert "cs1=1 cm1=1" in line and "cs2=0 cm2=3" in line and "cs4=1 cm4=7" in line
    assert line.endswith("cfu=6")


def test_fatal_lines_void_a_run():
    # what ngspice prints when a deck fails, and what a deck's own check echoes; a run's ordinary
    # info lines do not match
    for bad in ("Error: unknown subckt: xdut.xbias ibias bias",
                "doAnalyses: TRAN:  Timestep too small; initial timepoint",
                "Instance: a.xdut.xseq.aseq   Message: Warning: mismatched XSPICE/co-simulator "
                "input counts: 34/0.",
                "error: the refresh gate reached VDD without holding the class-AB gate; no figure"):
        assert mb.FATAL.search("info: ok\n" + bad + "\n")
    assert not mb.FATAL.search(case("model_readloss.log"))
    assert not mb.FATAL.search(case("model_ac.log"))


# ---- the read path ---------------------------------------------------------------------------


def read_line(u, q, v):
    return f"info: read level {u} V: section {q} V, follower {v} V"


def test_read_path_known_answer_in_any_order():
    # q = 1e-3 + 0.998 u + 0.02 u^2 - 0.5 u^3: gain 0.998, a2 = 0.02/0.998, a3 = -0.5/0.998
    us = [0.12, -0.06, 0.0, -0.12, 0.06]
    text = "\n".join(read_line(u, 1e-3 + 0.998 * u + 0.02 * u ** 2 - 0.5 * u ** 3, 0.25 + u)
                     for u in us)
    rows = ex.read_levels(text)
    assert [r[0] for r in rows] == pytest.approx(sorted(us))
    g, a2, a3 = ex.read_path_poly([r[0] for r in rows], [r[1] for r in rows])
    assert g == pytest.approx(0.998, rel=1e-9)
    assert a2 == pytest.approx(0.02 / 0.998, rel=1e-6)
    assert a3 == pytest.approx(-0.5 / 0.998, rel=1e-6)


def test_read_path_missing_or_garbled_fails():
    lines = [read_line(u, u, 0.25 + u) for u in (-0.12, -0.06, 0, 0.06, 0.12)]
    with pytest.raises(ex.ExtractError):
        ex.read_levels("\n".join(lines[:4]))
    with pytest.raises(ex.ExtractError):
        ex.read_levels("\n".join(lines[:4] + [lines[1]]))
    with pytest.raises(ex.ExtractError):
        ex.read_path_poly([-0.1, 0, 0.1, 0.2, 0.3], [0.5 * u for u in (-0.1, 0, 0.1, 0.2, 0.3)][::-1])
    with pytest.raises(ex.ExtractError):
        ex.read_path_poly([-0.1, 0, 0.1, 0.2], [-0.1, 0, 0.1, 0.2])
