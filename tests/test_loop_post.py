"""Tests of benches/post/loop_post.py (ac_buf's loop gain by double injection), on loops whose gain
is known: synthetic two-port data, analytic transfer functions, and two linear loops run through
ngspice with the bench's injection (tests/cases/loop_inject_ngspice.sp)."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, POST)
import loop_post as lp  # noqa: E402
import measure as m  # noqa: E402

F = np.logspace(0, 9, 361)          # the bench's grid: 40 points a decade, 1 Hz to 1 GHz
S = 2j * np.pi * F


def two_port(a, zx, zy):
    """The bench's four vectors for a forward side of impedance zx and a return side -a v_x behind
    zy, with v_x = 1 in the voltage run and i_x + i_y = 1 in the current run."""
    vx = np.ones_like(a)
    vy = -(a + zy / zx) * vx                   # T_v = a + zy/zx
    ti = (1 + a) * zx / zy                     # T_i
    ix = 1 / (1 + ti)
    iy = ti * ix
    return vy, vx, iy, ix


def two_pole(a0, f1, f2):
    return a0 / ((1 + S / (2 * np.pi * f1)) * (1 + S / (2 * np.pi * f2)))


def exact_margins(t_fn, lo, hi):
    """Crossover and phase margin of t_fn(s) by bisection on |T| = 1 between lo and hi Hz."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(t_fn(2j * math.pi * mid)) > 1:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    return fc, 180 + math.degrees(np.angle(t_fn(2j * math.pi * fc)))


def test_middlebrook_recovers_the_loaded_loop():
    a = two_pole(1e4, 1e3, 3e7)
    zx = 1 / (S * 0.3e-12)                     # the input's gate
    zy = 2e3 / (1 + S * 2e3 * 0.5e-12)         # the output's resistance and load
    t = lp.middlebrook(*two_port(a, zx, zy))
    assert np.allclose(t, a * zx / (zx + zy), rtol=1e-9)
    # the voltage ratio alone misses the loading that the current run brings in
    vy, vx, _, _ = two_port(a, zx, zy)
    assert not np.allclose(-vy / vx, a * zx / (zx + zy), rtol=1e-2)


def test_middlebrook_swapped_currents_or_sign_are_wrong():
    a = two_pole(1e4, 1e3, 3e7)
    zx = 1 / (S * 1e-12)
    zy = 5e3 + 0 * S
    vy, vx, iy, ix = two_port(a, zx, zy)
    good = a * zx / (zx + zy)
    assert not np.allclose(lp.middlebrook(vy, vx, ix, iy), good, rtol=1e-2)
    assert not np.allclose(lp.middlebrook(-vy, vx, iy, ix), good, rtol=1e-2)


def test_margins_two_pole_known_answer():
    fn = lambda s: 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e7)))  # noqa: E731
    fc, pm = exact_margins(fn, 1e3, 1e9)
    g, fc_m, pm_m, gm = lp.margins(F, fn(S))
    assert g == pytest.approx(80.0, abs=1e-3)
    assert fc_m == pytest.approx(fc, rel=0.01)
    assert pm_m == pytest.approx(pm, abs=0.2)
    assert 45 < pm_m < 60                       # about 52 deg: a factor or a sign would leave this
    assert gm is None                           # two poles never reach -180 deg


def test_margins_gain_margin_of_three_poles():
    p = 2 * np.pi * np.array([1e2, 2e6, 2e6])
    fn = lambda s: 1e4 / np.prod([1 + s / q for q in p], axis=0)  # noqa: E731
    # phase -180 deg where the two equal poles give 45 deg each (and the first ~90): just below
    # 2 MHz; |T| there about 1e4 / 2e4 / 2, a gain margin of about 12 dB
    f180 = 2e6 * math.tan(math.radians(45 - math.degrees(math.atan(1e2 / 2e6)) / 2))
    gm_exact = -20 * math.log10(abs(fn(2j * math.pi * f180)))
    _, _, pm, gm = lp.margins(F, fn(S))
    assert 11 < gm_exact < 13
    assert gm == pytest.approx(gm_exact, abs=0.1)
    assert 30 < pm < 50


def test_margins_phase_wound_below_the_crossover():
    # the same two-pole loop times an all-pass that turns the phase a full circle at 1 kHz (as the
    # class-AB gate's DC tie does in the followers): the margin is that of the two-pole loop
    allpass = lambda s: ((s - 2 * np.pi * 1e3) / (s + 2 * np.pi * 1e3)) ** 2  # noqa: E731
    base = two_pole(1e4, 1e2, 1e7)
    _, fc0, pm0, _ = lp.margins(F, base)
    _, fc1, pm1, _ = lp.margins(F, base * allpass(S))
    assert fc1 == pytest.approx(fc0, rel=1e-3)
    # the all-pass's own lag left at the crossover (a fraction of a degree at 1 MHz)
    rest = np.degrees(np.angle(allpass(2j * np.pi * fc0)))
    assert pm1 == pytest.approx(pm0 + rest, abs=0.02)
    assert 80 < pm1 < 90


def test_margins_refuse_what_is_not_a_margin():
    base = two_pole(1e4, 1e3, 1e7)
    with pytest.raises(m.MeasureError):
        lp.margins(F, -base)                     # positive feedback at DC
    with pytest.raises(m.MeasureError):
        lp.margins(F, base * 1e-6)               # below 0 dB from the start
    with pytest.raises(m.MeasureError):
        lp.margins(F[:100], base[:100])          # no crossover in the grid
    with pytest.raises(m.MeasureError):
        lp.margins(F[50:], base[50:])            # first frequency far above DC


def case(level, buffer, load, pm, gain=70.0):
    return dict(level=level, tag=f"0{round(level * 100):02d}", buffer=buffer, load_cu=load,
                gain_db=gain, fc_hz=1e7, pm_deg=pm, gm_db=None)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_in_either_order(order):
    cases = [case(0.15, "e", 0, 80.0, 71.0), case(0.35, "o", 7, 56.5, 75.0),
             case(0.35, "e", 0, 52.0, 70.5), case(0.15, "o", 7, 61.0, 72.0)][::order]
    f = dict(lp.figures(cases))
    assert f["pm_deg"] == 52.0 and f["gain_db"] == 70.5
    assert f["pm_deg_in035"] == 52.0 and f["pm_deg_in015"] == 61.0
    assert f["pm_deg_cu0"] == 52.0 and f["pm_deg_cu7"] == 56.5
    assert f["gain_db_in015"] == 71.0


def test_figures_of_nothing_fail():
    with pytest.raises(m.MeasureError):
        lp.figures([])


def run_case(tmp_path):
    """Run the ngspice case in tmp_path, its output as run.log. No ngspice is a failure."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(os.path.join(CASES, "loop_inject_ngspice.sp"), tmp_path)
    with open(tmp_path / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "loop_inject_ngspice.sp"], cwd=tmp_path, check=True,
                       stdout=log, stderr=subprocess.STDOUT)


def analytic(a0, ro, cl, cin):
    a = a0 / (1 + S * 1e6 * 1.6e-9)
    zx = 1 / (S * cin)
    zy = ro / (1 + S * ro * cl)
    return a / (1 + S * ro * cl) * zx / (zx + zy)


def test_ngspice_injection_gives_the_known_loop(tmp_path):
    run_case(tmp_path)
    f, v = lp.read_ac(str(tmp_path / "loop_025_0.dat"), 8)
    assert np.allclose(f, F, rtol=1e-6)
    for j, (a0, ro, cl, cin) in enumerate([(1000, 10e3, 1e-12, 0.2e-12),
                                           (3000, 30e3, 5e-12, 1e-12)]):
        t = lp.middlebrook(*v[4 * j:4 * j + 4])
        want = analytic(a0, ro, cl, cin)
        assert np.allclose(t, want, rtol=1e-5, atol=1e-9)
        _, fc, pm, _ = lp.margins(f, t)
        _, fc_w, pm_w, _ = lp.margins(F, want)
        assert pm == pytest.approx(pm_w, abs=0.01) and fc == pytest.approx(fc_w, rel=1e-4)
    cases = lp.results(str(tmp_path))
    assert len(cases) == 4
    assert sorted((c["buffer"], c["load_cu"]) for c in cases) == [("e", 0), ("e", 7), ("o", 0),
                                                                   ("o", 7)]
    assert {c["level"] for c in cases} == {0.25}


def test_results_refuse_missing_or_garbled_input(tmp_path):
    run_case(tmp_path)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("meta refresh_failed 0", "meta refresh_failed 1"))
    with pytest.raises(m.MeasureError):
        lp.results(str(tmp_path))
    (tmp_path / "run.log").write_text(log.replace("meta loads_o 0,7", "meta loads_o 0"))
    with pytest.raises(m.MeasureError):
        lp.results(str(tmp_path))
    (tmp_path / "run.log").write_text(log)
    os.remove(tmp_path / "loop_025_1.dat")
    with pytest.raises(m.MeasureError):
        lp.results(str(tmp_path))
    bad = tmp_path / "loop_025_0.dat"
    rows = bad.read_text().splitlines()
    bad.write_text("\n".join(rows[:5] + [rows[5].replace("e", "x", 3)] + rows[6:]))
    with pytest.raises(m.MeasureError):
        lp.read_ac(str(bad), 8)
    bad.write_text("\n".join(r.rsplit(" ", 2)[0] for r in rows))
    with pytest.raises(m.MeasureError):
        lp.read_ac(str(bad), 8)
