"""Bench settle: settling of the output in long summing phases.

Reads settle.dat (wrdata v(vout) v(smp)) and run.log's meta vdd, holds (comma list of windows
t_a:t_b in s, each holding one summing phase that the deck stretched to at least five times its
length) and tol (V). In each window SMP must rise once (the summing phase starts: t_s) and fall
once (t_f), in that order. Then

    v_final = mean of vout over [t_f - 20 ns, t_f]
    t_ns    = (last t in [t_s, t_f] with |vout - v_final| > tol) - t_s, in ns
    step_v  = v_final - vout(t_s)

A hold whose step lies within the tolerance band can't show settling, and fails.
Prints t_ns (the worst hold), t_ns_i and step_v_i for hold i = 1, 2, ...
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

T_AVG = 20e-9  # final value: the mean over the last 20 ns before SMP falls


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


def main():
    d = m.run_dir()
    meta = m.read_meta(os.path.join(d, "run.log"))
    vdd = m.meta_float(meta, "vdd")
    tol = m.meta_float(meta, "tol")
    if tol <= 0:
        raise m.MeasureError("tol must be positive")
    holds = windows(meta)
    t, (vout, smp) = m.read_wrdata(os.path.join(d, "settle.dat"), 2)
    rises = m.crossings(t, smp, vdd / 2, "rise")
    falls = m.crossings(t, smp, vdd / 2, "fall")
    ts_all, figs = [], []
    for i, (ta, tb) in enumerate(holds, 1):
        r = rises[(rises >= ta) & (rises <= tb)]
        f = falls[(falls >= ta) & (falls <= tb)]
        if len(r) != 1 or len(f) != 1:
            raise m.MeasureError(f"hold {i} [{ta:g}, {tb:g}] s: SMP rises {len(r)} and falls "
                                 f"{len(f)} times, expected once each")
        t_s, t_f = r[0], f[0]
        if not t_s < t_f - T_AVG:
            raise m.MeasureError(f"hold {i}: SMP high {t_f - t_s:g} s, not rising then falling "
                                 f"more than {T_AVG:g} s later")
        v_final = m.mean_over(t, vout, t_f - T_AVG, t_f)
        step = v_final - float(np.interp(t_s, t, vout))
        if abs(step) <= tol:
            raise m.MeasureError(f"hold {i}: step {step:g} V lies within the tolerance {tol:g} V")
        tset = m.settle_time(t, vout, t_s, v_final, tol, t_f)
        ts_all.append(tset * 1e9)
        figs += [(f"t_ns_{i}", tset * 1e9), (f"step_v_{i}", step)]
    return [("t_ns", max(ts_all))] + figs


if __name__ == "__main__":
    m.run(main)
