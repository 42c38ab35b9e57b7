"""Bench step: each tap of each programme from a step response.

run.log's meta: vdd, nprog P, and for p = 1..P coef_p (seven signed units), cf_p, tstep_p (time of
the input step, s) and step_p (its size, V); data step_p.dat (wrdata v(vout) v(smp)), or the file that
meta data_p names (several programmes may run one after another in one transient). With y[n] the
samples (VOUT at SMP's falls) and n0 the first sample after tstep_p:

    tap_k = (y[n0+k] - y[n0+k-1]) / step_p,          k = 0..6
    err_k = (tap_k - h_k / cf_p) / (sum_k |h_k| / cf_p) * 100

Prints tap_err_pct (the largest |err_k| over taps and programmes), tap_err_pct_p and the index of
its worst tap tap_worst_p for each programme, tap_worst and prog_worst for the overall worst, and
each measured tap as tap_p_k. Also pre_uv_p = (y[n0-1] - y[n0-2]) * 1e6, how far the output still
moved in the last period before the step (the reference of tap 0): a settled reference reads a few
uV against steps of millivolts.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def main():
    d = m.run_dir()
    meta = m.read_meta(os.path.join(d, "run.log"))
    vdd = m.meta_float(meta, "vdd")
    nprog = m.meta_int(meta, "nprog")
    if nprog < 1:
        raise m.MeasureError(f"nprog {nprog}: no programme")
    figs, worst = [], []
    for p in range(1, nprog + 1):
        coef = np.array(m.meta_ints(meta, f"coef_{p}", 7), float)
        cf = m.meta_float(meta, f"cf_{p}")
        tstep = m.meta_float(meta, f"tstep_{p}")
        step = m.meta_float(meta, f"step_{p}")
        if cf <= 0:
            raise m.MeasureError(f"cf_{p} must be positive")
        scale = np.sum(np.abs(coef)) / cf
        if scale == 0:
            raise m.MeasureError(f"coef_{p} all zero: no scale for the error")
        data = meta.get(f"data_{p}", f"step_{p}.dat")
        if os.path.basename(data) != data:
            raise m.MeasureError(f"data_{p} {data}: a file name in the run folder")
        t, (vout, smp) = m.read_wrdata(os.path.join(d, data), 2)
        tn, y = m.smp_samples(t, vout, smp, vdd)
        n0 = m.first_after(tn, tstep)
        taps = m.taps_from_step(y, n0, step)
        if n0 < 2:
            raise m.MeasureError(f"programme {p}: no second sample before the step")
        err = np.abs(taps - coef / cf) / scale * 100
        k = int(np.argmax(err))
        worst.append((err[k], k, p))
        figs += [(f"tap_err_pct_{p}", err[k]), (f"tap_worst_{p}", k),
                 (f"pre_uv_{p}", (y[n0 - 1] - y[n0 - 2]) * 1e6)]
        figs += [(f"tap_{p}_{j}", taps[j]) for j in range(len(taps))]
    e, k, p = max(worst, key=lambda w: w[0])
    return [("tap_err_pct", e), ("tap_worst", k), ("prog_worst", p)] + figs


if __name__ == "__main__":
    m.run(main)
