"""Measurements for the dabtapfilter benches: the library that the post scripts share.

Each bench deck writes its waveforms with ngspice `wrdata FILE v(vout) v(smp) [v(vin)]` into the run
folder and echoes its parameters into run.log as lines `meta KEY VALUE` (VALUE without spaces, lists
comma-separated). The converter's view of the filter is VOUT at each falling edge of SMP through
vdd/2; y[n] below is that sample.

Every reader and measurement raises MeasureError when its input is missing, garbled or too short to
give an answer: a check that can't run fails, it never reads as zero.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that can't be made: missing, garbled or insufficient input."""


# ---- Readers ---------------------------------------------------------------------------------


def read_table(path, ncols):
    """Rows of ncols numbers from a text file (blank lines skipped), as a 2-D array: at least two
    rows, every value finite."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != ncols:
                raise MeasureError(f"{path}:{lineno}: {len(fields)} columns, expected {ncols}")
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: non-finite values")
    return a


def read_wrdata(path, nvec):
    """Read an ngspice wrdata file of nvec real vectors from one transient plot.

    ngspice's default layout (no wr_singlescale, no wr_vecnames): one row per time point, and for
    each vector a column pair (time, value), so 2*nvec numbers a row; every pair carries the same
    time (as ngspice-45 writes it: tests/cases/meas_wrdata_ngspice.*).
    Returns (t, [v_1 .. v_nvec]) as numpy arrays.
    """
    a = read_table(path, 2 * nvec)
    t = a[:, 0]
    for j in range(1, nvec):
        if not np.array_equal(a[:, 2 * j], t):
            raise MeasureError(f"{path}: time column of vector {j + 1} differs from the first")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return t, [a[:, 2 * j + 1] for j in range(nvec)]


def read_meta(path):
    """Read the deck's parameters from run.log: lines `meta KEY VALUE`, as a dict KEY -> VALUE.

    A `meta` line without exactly a key and a value, or a key given twice with different values, is
    garbled input.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    meta = {}
    with open(path, errors="replace") as fh:
        for lineno, line in enumerate(fh, 1):
            fields = line.split()
            if not fields or fields[0] != "meta":
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{lineno}: garbled meta line: {line.strip()!r}")
            key, value = fields[1], fields[2]
            if key in meta and meta[key] != value:
                raise MeasureError(f"{path}:{lineno}: meta {key} given twice "
                                   f"({meta[key]}, {value})")
            meta[key] = value
    return meta


def _number(key, text):
    try:
        x = float(text)
    except ValueError:
        raise MeasureError(f"meta {key}: not a number: {text!r}") from None
    if not math.isfinite(x):
        raise MeasureError(f"meta {key}: not finite: {text!r}")
    return x


def _integer(key, text):
    x = _number(key, text)
    if x != round(x):
        raise MeasureError(f"meta {key}: not an integer: {text!r}")
    return int(round(x))


def _get(meta, key):
    if key not in meta:
        raise MeasureError(f"meta {key}: missing from run.log")
    return meta[key]


def meta_float(meta, key):
    """A real meta value."""
    return _number(key, _get(meta, key))


def meta_int(meta, key):
    """An integer meta value (an integral real such as 4.096e3 is accepted)."""
    return _integer(key, _get(meta, key))


def meta_floats(meta, key, n=None):
    """A comma-separated list of reals, of length n when n is given."""
    parts = _get(meta, key).split(",")
    vals = [_number(key, p) for p in parts]
    if n is not None and len(vals) != n:
        raise MeasureError(f"meta {key}: {len(vals)} values, expected {n}")
    return vals


def meta_ints(meta, key, n=None):
    """A comma-separated list of integers, of length n when n is given."""
    vals = [_integer(key, p) for p in _get(meta, key).split(",")]
    if n is not None and len(vals) != n:
        raise MeasureError(f"meta {key}: {len(vals)} values, expected {n}")
    return vals


def run_dir():
    """The run folder, from SIGNOFF_DIR."""
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(d):
        raise MeasureError(f"SIGNOFF_DIR {d}: no such folder")
    return d


# ---- Edges and samples ------------------------------------------------------------------------


def crossings(t, v, level, edge):
    """Times at which v crosses level, linearly interpolated; edge 'rise' (below to at-or-above) or
    'fall' (at-or-above to below)."""
    above = v >= level
    if edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise ValueError(edge)
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def smp_samples(t, vout, smp, vdd):
    """The converter's samples: y[n] = vout(t_n), t_n the n-th falling crossing of SMP through
    vdd/2. Returns (t_n, y).
    Only a fall that ends an SMP pulse counts: a fall before SMP's first rise (the level SMP
    takes while the simulation starts, before reset has set the sequencer) is no sample."""
    rises = crossings(t, smp, vdd / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("SMP never rises through vdd/2")
    tn = crossings(t, smp, vdd / 2, "fall")
    tn = tn[tn > rises[0]]
    if len(tn) == 0:
        raise MeasureError("SMP never falls through vdd/2 after a rise")
    return tn, np.interp(tn, t, vout)


def check_rate(tn, fs, rel=0.01):
    """Fail unless every interval between samples is 1/fs within rel."""
    if len(tn) < 2:
        raise MeasureError(f"{len(tn)} samples: no sample rate")
    d = np.diff(tn) * fs
    if np.any(np.abs(d - 1) > rel):
        raise MeasureError(f"sample interval {d.min():.4g}..{d.max():.4g} / fs, expected 1")


def drop(y, skip, need):
    """y without its first skip samples; fail unless at least need remain."""
    if skip < 0:
        raise MeasureError(f"skip {skip} < 0")
    if len(y) - skip < need:
        raise MeasureError(f"{len(y)} samples, skip {skip}: fewer than {need} left")
    return y[skip:]


# ---- Sine fit and the FIR response ------------------------------------------------------------


def sine_fit(t, y, freqs):
    """Least-squares fit y(t) = c + sum_i [a_i cos(2 pi f_i t) + b_i sin(2 pi f_i t)] with the
    frequencies known and the DC term c free. Returns (amplitudes sqrt(a_i^2 + b_i^2), c)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    cols = [np.ones_like(t)]
    for f in freqs:
        w = 2 * np.pi * f
        cols += [np.cos(w * t), np.sin(w * t)]
    a = np.column_stack(cols)
    if len(t) < a.shape[1] + 2:
        raise MeasureError(f"{len(t)} samples for {a.shape[1]} unknowns")
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=1e-9)
    if rank < a.shape[1]:
        raise MeasureError(f"tones {list(freqs)} can't be told apart (or from DC) at these samples")
    amps = np.hypot(coef[1::2], coef[2::2])
    return amps, coef[0]


def fir_response(h, cf, f_over_fs):
    """|H(f)| = |sum_k h_k exp(-j 2 pi k f/fs)| / CF, for taps h in units and CF in units."""
    k = np.arange(len(h))
    x = np.atleast_1d(np.asarray(f_over_fs, float))
    hz = np.exp(-2j * np.pi * np.outer(x, k)) @ np.asarray(h, float)
    return np.abs(hz) / cf


# ---- Distortion ------------------------------------------------------------------------------


def harmonic_bins(n, m, hmax=9):
    """FFT bins of harmonics 1..hmax of a tone of m cycles in n samples, folded into 0..n/2."""
    bins = []
    for h in range(1, hmax + 1):
        b = (h * m) % n
        bins.append(min(b, n - b))
    return bins


def thd(y, m, hmax=9):
    """Coherent THD of y: N = len(y) samples holding m whole cycles, no window.

    Harmonics 2..hmax fold into the first Nyquist zone; THD = 10 log10(sum_h P_h / P_1) in dBc.
    Returns (thd_db, [A_1 .. A_hmax] peak amplitudes). Each harmonic 1..hmax must fold into a bin
    of its own, away from DC (true whenever m and N are coprime and N > 2 hmax).
    """
    y = np.asarray(y, float)
    n = len(y)
    if m <= 0 or 2 * m >= n:
        raise MeasureError(f"{m} cycles in {n} samples: not below Nyquist")
    bins = harmonic_bins(n, m, hmax)
    if 0 in bins or len(set(bins)) != hmax:
        raise MeasureError(f"{m} cycles in {n} samples: harmonics 1..{hmax} fall in bins {bins}, "
                           "not one each away from DC")
    x = np.fft.rfft(y)
    amps = []
    for b in bins:
        scale = 1 / n if 2 * b == n else 2 / n
        amps.append(abs(x[b]) * scale)
    amps = np.array(amps)
    if amps[0] <= 0:
        raise MeasureError("no fundamental")
    ratio = np.sum(amps[1:] ** 2) / amps[0] ** 2
    if ratio <= 0:
        raise MeasureError("harmonics exactly zero: THD undefined")
    return 10 * np.log10(ratio), amps


def tone(y, m):
    """Peak amplitude of the tone of m whole cycles in the N = len(y) samples of y (one FFT bin,
    no window; 0 < m < N/2, the bin at N/2 counted once)."""
    y = np.asarray(y, float)
    n = len(y)
    if n < 4 or m <= 0 or 2 * m > n or m != int(m):
        raise MeasureError(f"{m} cycles in {n} samples: no bin between DC and Nyquist")
    x = np.fft.rfft(y)[int(m)]
    return float(abs(x) * (1 / n if 2 * m == n else 2 / n))


# ---- Taps from a step ------------------------------------------------------------------------


def taps_from_step(y, n0, step, ntaps=7):
    """Tap k = (y[n0+k] - y[n0+k-1]) / step for k = 0..ntaps-1, n0 the first sample after the
    input step."""
    if step == 0:
        raise MeasureError("step of 0 V")
    if n0 < 1 or n0 + ntaps - 1 >= len(y):
        raise MeasureError(f"samples {n0 - 1}..{n0 + ntaps - 1} needed, {len(y)} present")
    y = np.asarray(y, float)
    return (y[n0:n0 + ntaps] - y[n0 - 1:n0 + ntaps - 1]) / step


def first_after(tn, t0):
    """Index of the first sample time after t0."""
    idx = np.nonzero(np.asarray(tn) > t0)[0]
    if len(idx) == 0:
        raise MeasureError(f"no sample after t = {t0:g} s")
    return int(idx[0])


# ---- Settling --------------------------------------------------------------------------------


def mean_over(t, v, ta, tb):
    """Time average of v (piecewise linear) over [ta, tb]."""
    if not (t[0] <= ta < tb <= t[-1]):
        raise MeasureError(f"average over [{ta:g}, {tb:g}] s lies outside the data")
    inner = (t > ta) & (t < tb)
    tt = np.concatenate(([ta], t[inner], [tb]))
    vv = np.interp(tt, t, v)
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (tb - ta))


def settle_time(t, v, t0, v_final, tol, t_end=None):
    """Settling time: the last time in [t0, t_end] at which |v - v_final| > tol, minus t0.

    The leaving of the band is interpolated between the last point outside and the next one inside.
    0 when v stays in the band from t0 on.
    """
    t_end = t[-1] if t_end is None else t_end
    if not (t[0] <= t0 < t_end <= t[-1]):
        raise MeasureError(f"settling window [{t0:g}, {t_end:g}] s lies outside the data")
    inner = (t > t0) & (t < t_end)
    tt = np.concatenate(([t0], t[inner], [t_end]))
    e = np.abs(np.interp(tt, t, v) - v_final)
    out = np.nonzero(e > tol)[0]
    if len(out) == 0:
        return 0.0
    i = out[-1]
    if i == len(tt) - 1:
        return float(tt[i] - t0)
    ts = tt[i] + (e[i] - tol) / (e[i] - e[i + 1]) * (tt[i + 1] - tt[i])
    return float(ts - t0)


# ---- Command-line frame ----------------------------------------------------------------------


def fmt(x):
    """A figure's number, as printed."""
    return f"{x:.6g}"


def run(main):
    """Run a post script's main(), which returns [(name, value)]; print them as `name = number`
    only if all are finite, else print the reason on stderr and exit 1."""
    try:
        figures = main()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {fmt(value)}")
