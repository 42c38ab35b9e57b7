"""Tests of benches/post/settle_post.py on synthetic held summing phases with known settling and
drift: an exponential step of known time constant on top of a straight drift of known slope."""

import math
import os

import numpy as np
import pytest

from test_measure import VDD, assert_fails, post, write_log, write_wrdata

TOL = 0.5e-3
TFIT = 1e-6          # the fit starts 1 us after SMP's rise
TCLOSED = 193.75e-9  # one normal closed time
HIGH = 2e-6          # SMP's high time in a hold


def settle_case(d, holds, tol=TOL, tfit=TFIT, tail=None, ring=50e-6):
    """holds: [(t_start, tau, step, drift in V/s)]; each a summing phase held 2 us, SMP high from
    t_start; the output parks at v0 before it, then v0 + step (1 - exp(-t/tau)) + drift t.
    tail = (amplitude, tau): a slow exponential added to the first hold; ring: the amplitude of a
    50 MHz ringing from 0.5 us on."""
    t = np.linspace(0, 3e-6 * len(holds), 6000 * len(holds) + 1)
    vo = np.full_like(t, 0.6)
    sm = np.zeros_like(t)
    windows = []
    for i, (ts, tau, step, drift) in enumerate(holds):
        v0 = 0.6 + 0.01 * i
        sm[(t >= ts) & (t < ts + HIGH)] = VDD
        on = (t >= ts) & (t < ts + HIGH + 20e-9)   # switches open 20 ns after SMP falls
        x = t - ts
        wave = v0 + step * (1 - np.exp(-x / tau)) + drift * x
        # ringing inside the band (50 MHz), as a loop that is not quite quiet
        wave += ring * np.sin(2 * np.pi * 50e6 * x) * (x > 0.5e-6)
        if tail and i == 0:
            wave += tail[0] * (1 - np.exp(-x / tail[1]))
        vo = np.where(on, wave, vo)
        vo = np.where((t >= ts - 0.5e-6) & (t < ts), v0, vo)
        windows.append(f"{ts - 0.2e-6:.4e}:{ts + HIGH + 0.2e-6:.4e}")
    write_wrdata(os.path.join(d, "settle.dat"), t, vo, sm)
    write_log(d, {"vdd": VDD, "tol": tol, "holds": ",".join(windows), "tfit": tfit,
                  "tclosed": TCLOSED})


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_against_drifting_final_value(tmp_path, slow_first):
    # hold A: 30 ns, +0.25 V, drifting -0.6 mV/us (F10's drift); hold B: 15 ns, -0.5 V, +0.2 mV/us
    a = (30e-9, 0.25, -600.0)
    b = (15e-9, -0.5, 200.0)
    holds = [(0.5e-6,) + a, (3.5e-6,) + b] if slow_first else [(0.5e-6,) + b, (3.5e-6,) + a]
    settle_case(tmp_path, holds)
    rc, f, _, err = post("settle_post.py", tmp_path)
    assert rc == 0, err
    slow = 30 * math.log(0.25 / TOL)             # 186.4 ns: the exponential alone
    fast = 15 * math.log(0.5 / TOL)              # 103.6 ns
    ia, ib = (1, 2) if slow_first else (2, 1)
    # SMP's rise is interpolated between grid points 0.5 ns apart
    assert f["t_ns"] == pytest.approx(slow, abs=1.0)
    assert f[f"t_ns_{ia}"] == pytest.approx(slow, abs=1.0)
    assert f[f"t_ns_{ib}"] == pytest.approx(fast, abs=1.0)
    assert f[f"step_v_{ia}"] == pytest.approx(0.25, abs=2e-4)
    assert f[f"step_v_{ib}"] == pytest.approx(-0.5, abs=2e-4)
    assert f[f"drift_mv_us_{ia}"] == pytest.approx(-0.6, abs=0.01)
    assert f[f"drift_mv_us_{ib}"] == pytest.approx(0.2, abs=0.01)
    # the largest drift in magnitude, with its sign; its effect on one normal summing phase
    assert f["drift_mv_us"] == pytest.approx(-0.6, abs=0.01)
    assert f["drift_mv_s"] == pytest.approx(-0.6e-3 * 193.75, abs=2e-3)     # -0.116 mV
    assert f[f"drift_mv_s_{ib}"] == pytest.approx(0.2e-3 * 193.75, abs=2e-3)


def test_drift_of_either_sign_is_the_worst(tmp_path):
    # the larger drift is positive here: it is the one printed, with its sign
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, -100.0), (3.5e-6, 20e-9, -0.25, 400.0)])
    rc, f, _, err = post("settle_post.py", tmp_path)
    assert rc == 0, err
    assert f["drift_mv_us"] == pytest.approx(0.4, abs=0.01)


def test_drift_is_not_settling(tmp_path):
    # a steep drift (2 mV/us) that a fixed final value would count as settling for most of the hold
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, -2000.0), (3.5e-6, 20e-9, -0.25, -2000.0)])
    rc, f, _, err = post("settle_post.py", tmp_path)
    assert rc == 0, err
    assert f["t_ns"] == pytest.approx(20 * math.log(0.25 / TOL), abs=1.0)
    assert f["drift_mv_us"] == pytest.approx(-2.0, abs=0.01)


def test_slow_tail_is_counted_as_settling(tmp_path):
    # a 2 mV tail of 600 ns: the line over the fit window takes part of it for drift, but the
    # tail still lies outside the band against that line for hundreds of ns: it is not hidden
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, 0.0), (3.5e-6, 20e-9, -0.25, 0.0)],
                tail=(2e-3, 600e-9))
    rc, f, _, err = post("settle_post.py", tmp_path)
    assert rc == 0, err
    assert f["t_ns_1"] > 2 * 20 * math.log(0.25 / TOL)
    assert f["t_ns_2"] == pytest.approx(20 * math.log(0.25 / TOL), abs=1.0)


def test_bent_trajectory_fails(tmp_path):
    # a 10 mV tail of 1 us bends the output over the whole fit window: no straight drift to time
    # the step against
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, 0.0), (3.5e-6, 20e-9, -0.25, 0.0)],
                tail=(10e-3, 1e-6))
    assert_fails("settle_post.py", tmp_path)


def test_settling_into_the_fit_window_fails(tmp_path):
    # 200 ns time constant: 1.24 us to 0.5 mV, past the fit window's start at 1 us
    settle_case(tmp_path, [(0.5e-6, 200e-9, 0.25, 0.0), (3.5e-6, 20e-9, -0.25, 0.0)])
    assert_fails("settle_post.py", tmp_path, "inside the fit window")


def test_wobbling_trajectory_fails(tmp_path):
    # settled within the band, but a 0.2 mV ringing over the fit window: no line to trust
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, 0.0), (3.5e-6, 20e-9, -0.25, 0.0)], ring=0.2e-3)
    assert_fails("settle_post.py", tmp_path, "not a straight line")


def test_step_within_tolerance_fails(tmp_path):
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, 0.0), (3.5e-6, 20e-9, 0.3e-3, 0.0)])
    assert_fails("settle_post.py", tmp_path, "within the tolerance")


@pytest.mark.parametrize("meta", [
    {"tfit": None}, {"tclosed": None}, {"tfit": "1us"}, {"tfit": -1e-6}, {"tclosed": 0},
    {"tfit": 1.95e-6},                                 # fit window shorter than tclosed / 2
    {"holds": "0.3e-6:6e-6"},                          # two holds' edges in one window
    {"holds": "0.3e-6;2.7e-6"}])
def test_missing_or_garbled_meta_fails(tmp_path, meta):
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, 0.0), (3.5e-6, 20e-9, -0.25, 0.0)])
    full = {"vdd": VDD, "tol": TOL, "holds": "3.0e-7:2.7e-6,3.3e-6:5.7e-6", "tfit": TFIT,
            "tclosed": TCLOSED}
    for k, v in meta.items():
        if v is None:
            del full[k]
        else:
            full[k] = v
    write_log(tmp_path, full)
    assert_fails("settle_post.py", tmp_path)


def test_good_meta_of_the_garbled_cases_passes(tmp_path):
    # the reference for the case above: the same data and windows, nothing missing
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, 0.0), (3.5e-6, 20e-9, -0.25, 0.0)])
    write_log(tmp_path, {"vdd": VDD, "tol": TOL, "holds": "3.0e-7:2.7e-6,3.3e-6:5.7e-6",
                         "tfit": TFIT, "tclosed": TCLOSED})
    rc, f, _, err = post("settle_post.py", tmp_path)
    assert rc == 0, err
    assert f["t_ns_1"] == pytest.approx(20 * math.log(0.25 / TOL), abs=1.0)


def test_missing_data_fails(tmp_path):
    settle_case(tmp_path, [(0.5e-6, 20e-9, 0.25, 0.0), (3.5e-6, 20e-9, -0.25, 0.0)])
    os.remove(tmp_path / "settle.dat")
    assert_fails("settle_post.py", tmp_path, "no such file")
