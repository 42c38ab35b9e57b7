"""Bench func: the filter's amplitude response to sines against the ideal FIR.

Reads func.dat (wrdata v(vout) v(smp)) and run.log's meta vdd, fs, coef (seven signed units), cf,
tones (Hz), amps (input amplitude of each tone, V) and skip (samples dropped while the filter
fills).
The samples y[n] (VOUT at SMP's falls) are fitted with the known tones and a free DC term; for each
tone, gain = A_out / A_in, and the figure is

    resp_err_pct = max over tones |gain - |H(f)|| / |H(0)| * 100
    H(f) = sum_k h_k e^(-j 2 pi k f/fs) / CF

Also prints gain_meas_i and gain_ideal_i for tone i = 1, 2, ...
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def main():
    d = m.run_dir()
    meta = m.read_meta(os.path.join(d, "run.log"))
    vdd = m.meta_float(meta, "vdd")
    fs = m.meta_float(meta, "fs")
    coef = m.meta_ints(meta, "coef", 7)
    cf = m.meta_float(meta, "cf")
    tones = m.meta_floats(meta, "tones")
    amps = m.meta_floats(meta, "amps", len(tones))
    skip = m.meta_int(meta, "skip")
    if cf <= 0 or fs <= 0 or vdd <= 0:
        raise m.MeasureError("vdd, fs and cf must be positive")
    if min(amps) <= 0:
        raise m.MeasureError("every tone needs a positive input amplitude")
    h0 = m.fir_response(coef, cf, 0.0)[0]
    if h0 == 0:
        raise m.MeasureError("the programme's DC gain is 0: no scale for the error")

    t, (vout, smp) = m.read_wrdata(os.path.join(d, "func.dat"), 2)
    tn, y = m.smp_samples(t, vout, smp, vdd)
    tn = m.drop(tn, skip, 4 * len(tones) + 8)
    y = y[skip:]
    m.check_rate(tn, fs)                          # the kept samples: one every 1/fs
    a_out, _ = m.sine_fit(tn, y, tones)

    figs, errs = [], []
    ideal = m.fir_response(coef, cf, [f / fs for f in tones])
    for i, (ao, ai, hi) in enumerate(zip(a_out, amps, ideal), 1):
        gain = ao / ai
        errs.append(abs(gain - hi) / h0 * 100)
        figs += [(f"gain_meas_{i}", gain), (f"gain_ideal_{i}", hi)]
    return [("resp_err_pct", max(errs))] + figs


if __name__ == "__main__":
    m.run(main)
