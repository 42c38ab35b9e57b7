"""Records too long for CI, from the behavioural model (model/dabtap.py) with the parameters that one
run of the model bench extracted (a parameter file such as model/params_tt.json):

    python3 model/records.py PARAMS.json OUTDIR [PNG]

Default programme (0, 1, 3, 7, 3, 1, 0 / 6), fast mode; writes, each file generated (its first line
says so and names the parameter file's run):

    model_level.csv     against level: a coherent tone near fs/20 (4096 samples) at output
                        amplitudes 0.05 .. 0.8 Vpp; THD (noiseless model, harmonics 2..9), SNDR (noise
                        drawn, seed 1) and the gain error of the fundamental against the ideal FIR
    model_freq.csv      against frequency: a 0.2 Vpp input (the input range) at coherent tones from
                        near DC to near fs/2 (4096 samples); the fundamental's gain against the
                        ideal FIR's |H| (dB), and THD where the second harmonic lies below fs/2
    model_spectrum.csv  a long spectrum: 65536 samples, 0.5 Vpp output near fs/20, noise drawn
                        (seed 1): SNDR, THD, SFDR and the noise floor per bin; the spectrum itself
                        only in the PNG
    PNG (optional)      the spectrum, SNDR and THD against level, gain error against frequency
"""

import csv
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "post"))
import dabtap as d  # noqa: E402
import measure  # noqa: E402

H, CF = (0, 1, 3, 7, 3, 1, 0), 6
N_SHORT = 4096
N_LONG = 65536
FILL = 10
SEED = 1
LEVELS_VPP = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
FREQ_CYCLES = (3, 41, 103, 205, 307, 409, 511, 613, 819, 1023, 1229, 1433, 1637, 1843, 2047)
IN_VPP = 0.2


class RecordError(ValueError):
    pass


def load_params(path):
    """(Params, the file's header dict) from a parameter file written by the model bench:
    {"run": ..., "corner": ..., "mode": ..., "params": {field: value, "inf" for infinity}}."""
    try:
        with open(path) as fh:
            doc = json.load(fh)
    except (OSError, json.JSONDecodeError) as e:
        raise RecordError(f"{path}: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("params"), dict):
        raise RecordError(f"{path}: no 'params' table")
    for key in ("run", "corner", "mode"):
        if not isinstance(doc.get(key), str) or not doc[key]:
            raise RecordError(f"{path}: no '{key}'")
    raw = {}
    for k, v in doc["params"].items():
        if v == "inf":
            v = math.inf
        elif isinstance(v, list):
            v = tuple(v)
        raw[k] = v
    try:
        p = d.Params.from_dict(raw)
    except (d.ModelError, TypeError) as e:
        raise RecordError(f"{path}: {e}") from None
    return p, {k: doc[k] for k in ("run", "corner", "mode")}


def tone(p, amp_in, m, n, rng=None, fill=FILL):
    """The model's output record (n samples after fill periods) for an input sine of amp_in (peak)
    about VCM with m cycles in n samples."""
    k = np.arange(-fill, n)
    x = p.vcm_v + amp_in * np.sin(2 * np.pi * m * k / n)
    return d.output(p, H, CF, x, rng)[fill:]


def fundamental(y, m):
    """Peak amplitude of the coherent tone of m cycles in y."""
    n = len(y)
    if not 0 < m < n / 2:
        raise RecordError(f"{m} cycles in {n} samples")
    return abs(np.fft.rfft(np.asarray(y, float))[m]) * 2 / n


def sfdr_db(y, m):
    """Fundamental over the largest other bin (DC left out), dB."""
    pw = np.abs(np.fft.rfft(np.asarray(y, float))) ** 2
    if not 0 < m < len(pw):
        raise RecordError(f"tone bin {m} outside the spectrum")
    rest = np.delete(pw, [0, m])
    if rest.max() <= 0:
        raise RecordError("nothing beside the tone: SFDR undefined")
    return 10 * math.log10(pw[m] / rest.max())


def level_sweep(p, levels=LEVELS_VPP, n=N_SHORT):
    """Rows (out_vpp, thd_dbc, sndr_db, gain_err_pct) at each output level."""
    m = d.coherent_cycles(n)
    g = measure.fir_response(H, CF, m / n)[0]
    rows = []
    for vpp in levels:
        amp_in = vpp / 2 / g
        y0 = tone(p, amp_in, m, n)
        thd, amps = measure.thd(y0, m)
        gerr = (amps[0] / (amp_in * g) - 1) * 100
        y1 = tone(p, amp_in, m, n, np.random.default_rng(SEED))
        rows.append((vpp, thd, d.sndr_db(y1, m), gerr))
    return rows


def freq_sweep(p, cycles=FREQ_CYCLES, n=N_SHORT, in_vpp=IN_VPP):
    """Rows (f_over_fs, cycles, gain_db, ideal_db, error_db, thd_dbc or nan) at each tone."""
    rows = []
    for m in cycles:
        if math.gcd(m, n) != 1 or not 0 < m < n / 2:
            raise RecordError(f"{m} cycles in {n} samples: not coherent below Nyquist")
        y = tone(p, in_vpp / 2, m, n)
        a = fundamental(y, m)
        ideal = measure.fir_response(H, CF, m / n)[0]
        gdb = 20 * math.log10(a / (in_vpp / 2))
        idb = 20 * math.log10(ideal)
        thd = measure.thd(y, m, 9)[0] if 4 * m < n and ideal > 0.1 else float("nan")
        rows.append((m / n, m, gdb, idb, gdb - idb, thd))
    return rows


def long_spectrum(p, n=N_LONG, out_vpp=0.5):
    """(figures dict, frequencies f/fs, spectrum dBFS of 0.5 Vpp) of a long noisy record."""
    m = d.coherent_cycles(n)
    g = measure.fir_response(H, CF, m / n)[0]
    y = tone(p, out_vpp / 2 / g, m, n, np.random.default_rng(SEED))
    sndr = d.sndr_db(y, m)
    thd = measure.thd(y, m)[0]
    spec = np.abs(np.fft.rfft(y - np.mean(y))) * 2 / n
    spec_db = 20 * np.log10(np.maximum(spec, 1e-15) / (out_vpp / 2))
    floor = np.median(spec_db[1:])
    figs = {"samples": n, "cycles": m, "sndr_db": sndr, "thd_dbc": thd,
            "sfdr_db": sfdr_db(y, m), "floor_dbfs_per_bin": floor}
    return figs, np.arange(len(spec)) / n, spec_db


def write_csv(path, header_line, columns, rows):
    with open(path, "w", newline="") as fh:
        fh.write(f"# {header_line}\n")
        w = csv.writer(fh)
        w.writerow(columns)
        for r in rows:
            w.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in r])


def main(argv):
    if len(argv) not in (3, 4):
        raise RecordError("usage: records.py PARAMS.json OUTDIR [PNG]")
    p, head = load_params(argv[1])
    out = argv[2]
    if not os.path.isdir(out):
        raise RecordError(f"{out}: no such folder")
    src = (f"generated by model/records.py from {os.path.basename(argv[1])} ({head['run']}, "
           f"{head['mode']} mode): the behavioural model, not a circuit simulation; do not edit")
    lv = level_sweep(p)
    write_csv(os.path.join(out, "model_level.csv"), src,
              ["out_vpp", "thd_dbc", "sndr_db", "gain_err_pct"], lv)
    fr = freq_sweep(p)
    write_csv(os.path.join(out, "model_freq.csv"), src,
              ["f_over_fs", "cycles", "gain_db", "ideal_db", "error_db", "thd_dbc"], fr)
    figs, f, spec = long_spectrum(p)
    write_csv(os.path.join(out, "model_spectrum.csv"), src, ["figure", "value"],
              [(k, float(v)) for k, v in figs.items()])
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if len(argv) == 4:
        plot(argv[3], head, lv, fr, figs, f, spec)


def plot(path, head, lv, fr, figs, f, spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.6))
    ax[0].plot(f, spec, lw=0.4)
    ax[0].set_xlabel("f / fs")
    ax[0].set_ylabel("dBFS (0.5 Vpp)")
    ax[0].set_ylim(-160, 5)
    ax[0].set_title(f"{figs['samples']} samples: SNDR {figs['sndr_db']:.1f} dB", fontsize=9)
    lv = np.array(lv)
    ax[1].plot(lv[:, 0], lv[:, 1], "o-", label="THD (dBc)")
    ax[1].plot(lv[:, 0], -lv[:, 2], "s-", label="-SNDR (dB)")
    ax[1].set_xlabel("output (Vpp), tone near fs/20")
    ax[1].legend(fontsize=8)
    fr = np.array(fr)
    ax[2].plot(fr[:, 0], fr[:, 4], "o-")
    ax[2].set_xlabel("f / fs (0.2 Vpp input)")
    ax[2].set_ylabel("gain - ideal FIR (dB)")
    fig.suptitle(f"Behavioural model with the parameters of the {head['run']} "
                 f"({head['mode']} mode)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RecordError, d.ModelError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
