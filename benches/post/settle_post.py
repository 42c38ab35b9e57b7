"""Bench settle: settling of the output in long summing phases, and the output's drift there.

Reads settle.dat (wrdata v(vout) v(smp)) and run.log's meta vdd, holds (comma list of windows
t_a:t_b in s, each holding one summing phase that the deck stretched to several times its length),
tol (V), tfit (s) and tclosed (s). In each window SMP must rise once (the summing phase starts: t_s)
and fall once (t_f), in that order, more than tfit apart.

Final value. The summing node floats in the summing phase, so any current into it (gate leakage of
the closed switches and of the op-amp's input pair: design notes, "Timing") makes the output move
at a steady rate long after the step has settled. The output's final value is therefore not one
number but its own settled trajectory: the straight line v_f(t) = a + b (t - t_f) fitted (least
squares, on a uniform grid) to vout over [t_s + tfit, t_f], the held phase's late part, where the
step's transient has long died out. The step is timed against that line, so the drift is neither
counted as settling nor hidden: it is printed as its own figures.

    t_ns      = (last t in [t_s, t_f] with |vout(t) - v_f(t)| > tol) - t_s, in ns
    step_v    = v_f(t_s) - vout(t_s)
    drift     = b, printed in mV/us, and as the change over one normal closed time (SMP's rise to
                its fall), drift_mv_s = b * tclosed in mV

A settling time that reaches into the fit window means that the window held part of the transient
and the line is not the settled trajectory: that fails, as does a line that misses the fitted data
by more than tol / 4 anywhere (a slow tail, not a steady drift) and a step within the tolerance.
Prints t_ns (the worst hold), drift_mv_us and drift_mv_s (the hold with the largest drift in
magnitude, its sign kept), and t_ns_i, step_v_i, drift_mv_us_i, drift_mv_s_i for hold i = 1, 2, ...
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NFIT = 2000         # points of the uniform grid that the line is fitted on
FIT_MISS = 0.25     # largest miss of the line on the fitted data, in units of tol


def windows(meta):
    """The holds as [(t_a, t_b)]."""
    out = []
    for w in m._get(meta, "holds").split(","):
        parts = w.split(":")
        if len(parts) != 2:
            raise m.MeasureError(f"meta holds: {w!r} is not t_a:t_b")
        ta, tb = (m._number("holds", x) for x in parts)
        if not ta < tb:
            raise m.MeasureError(f"meta holds: {w!r} is empty")
        out.append((ta, tb))
    return out


def fit_line(t, v, ta, tb):
    """Least-squares line through v over [ta, tb] (resampled on a uniform grid): (a, b), the value
    at tb and the slope, and the largest miss of the line on the grid."""
    if not (t[0] <= ta < tb <= t[-1]):
        raise m.MeasureError(f"fit window [{ta:g}, {tb:g}] s lies outside the data")
    tg = np.linspace(ta, tb, NFIT)
    vg = np.interp(tg, t, v)
    b, a = np.polyfit(tg - tb, vg, 1)
    miss = float(np.max(np.abs(vg - (a + b * (tg - tb)))))
    return float(a), float(b), miss


def settle_hold(t, vout, t_s, t_f, tol, tfit, i):
    """Settling time, step, drift (V/s) of one held summing phase."""
    a, b, miss = fit_line(t, vout, t_s + tfit, t_f)
    inner = (t > t_s) & (t < t_f)
    tt = np.concatenate(([t_s], t[inner], [t_f]))
    err = np.interp(tt, t, vout) - (a + b * (tt - t_f))
    # settle_time against a final value of 0: the error itself
    tset = m.settle_time(tt, err, t_s, 0.0, tol, t_f)
    if tset >= tfit:
        raise m.MeasureError(f"hold {i}: settles only after {tset * 1e9:.1f} ns, inside the fit "
                             f"window that starts {tfit * 1e9:.1f} ns after SMP's rise")
    if miss > FIT_MISS * tol:
        raise m.MeasureError(f"hold {i}: the output is not a straight line over its last "
                             f"{(t_f - t_s - tfit) * 1e9:.0f} ns (misses it by {miss * 1e3:.3g} mV)")
    step = a + b * (t_s - t_f) - float(np.interp(t_s, t, vout))
    if abs(step) <= tol:
        raise m.MeasureError(f"hold {i}: step {step:g} V lies within the tolerance {tol:g} V")
    return tset, step, b


def main():
    d = m.run_dir()
    meta = m.read_meta(os.path.join(d, "run.log"))
    vdd = m.meta_float(meta, "vdd")
    tol = m.meta_float(meta, "tol")
    tfit = m.meta_float(meta, "tfit")
    tclosed = m.meta_float(meta, "tclosed")
    for key, x in (("tol", tol), ("tfit", tfit), ("tclosed", tclosed)):
        if x <= 0:
            raise m.MeasureError(f"meta {key} must be positive")
    holds = windows(meta)
    t, (vout, smp) = m.read_wrdata(os.path.join(d, "settle.dat"), 2)
    rises = m.crossings(t, smp, vdd / 2, "rise")
    falls = m.crossings(t, smp, vdd / 2, "fall")
    ts_all, drifts, figs = [], [], []
    for i, (ta, tb) in enumerate(holds, 1):
        r = rises[(rises >= ta) & (rises <= tb)]
        f = falls[(falls >= ta) & (falls <= tb)]
        if len(r) != 1 or len(f) != 1:
            raise m.MeasureError(f"hold {i} [{ta:g}, {tb:g}] s: SMP rises {len(r)} and falls "
                                 f"{len(f)} times, expected once each")
        t_s, t_f = r[0], f[0]
        if not t_f - t_s > tfit + tclosed / 2:
            raise m.MeasureError(f"hold {i}: SMP high {t_f - t_s:g} s, not rising then falling "
                                 f"more than tfit + tclosed/2 = {tfit + tclosed / 2:g} s later")
        tset, step, b = settle_hold(t, vout, t_s, t_f, tol, tfit, i)
        ts_all.append(tset * 1e9)
        drifts.append(b)
        figs += [(f"t_ns_{i}", tset * 1e9), (f"step_v_{i}", step),
                 (f"drift_mv_us_{i}", b * 1e-3), (f"drift_mv_s_{i}", b * tclosed * 1e3)]
    worst = max(drifts, key=abs)
    return [("t_ns", max(ts_all)), ("drift_mv_us", worst * 1e-3),
            ("drift_mv_s", worst * tclosed * 1e3)] + figs


if __name__ == "__main__":
    m.run(main)
