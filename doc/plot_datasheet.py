"""The datasheet's plots, from the committed run results in doc/results/ (extract.py made them).

    python3 doc/plot_datasheet.py [RESULTS_DIR [OUT_DIR]]     (defaults: doc/results, doc)

Writes datasheet_response.png (three programmes: the behavioural model's response, its taps from a
step with the parameters of the model bench's run at tt (model/params_tt.json), as curves; the
response of the taps that the step bench measured on transistors at tt as points; the ideal FIR
thin), datasheet_thd.png (the
thd row's record at its worst corner: harmonics 1..9 in dBc of the fundamental) and
datasheet_taps.png (each programme's tap error in % of the coefficient sum, per corner).
"""

import csv
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import measure as m  # noqa: E402
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import dabtap  # noqa: E402
import records  # noqa: E402  (the model bench's parameter files)

PARAMS = os.path.join(HERE, "..", "model", "params_tt.json")

# the step bench's five programmes (benches/step.sp): taps in units, CF in units
PROGRAMMES = {1: ([0, 1, 3, 7, 3, 1, 0], 6), 2: ([0, 1, 3, -7, 3, 1, 0], 6),
              3: ([0, -1, -1, -1, -1, -1, 7], 3), 4: ([-7, 4, 3, -5, 2, 4, 1], 6),
              5: ([7, 0, 0, 0, 0, 0, -7], 15)}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read_rows(path):
    """Rows of a results CSV (its first line is the generator's comment) as dicts."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"{path}: no such file")
    with open(path) as fh:
        first = fh.readline()
        if not first.startswith("# generated"):
            raise m.MeasureError(f"{path}: no generator line")
        rows = list(csv.DictReader(fh))
    if not rows:
        raise m.MeasureError(f"{path}: no rows")
    return rows


def measured_taps(rows):
    """{(corner, programme): [w_0 .. w_6]} from taps.csv; every tap of a programme must be there."""
    taps = {}
    for r in rows:
        try:
            key = (r["corner"], int(r["programme"]))
            k, w = int(r["tap"]), float(r["weight"])
        except (KeyError, ValueError):
            raise m.MeasureError(f"garbled taps row {r}") from None
        taps.setdefault(key, [None] * 7)[k] = w
    for key, w in taps.items():
        if any(x is None for x in w):
            raise m.MeasureError(f"taps of {key}: missing tap")
    return taps


def tap_error_pct(w, h, cf):
    """Largest |w_k - h_k/CF| in % of sum|h_k|/CF (the taps row's figure)."""
    h = np.asarray(h, float)
    return float(np.max(np.abs(np.asarray(w) - h / cf)) / (np.sum(np.abs(h)) / cf) * 100)


def response(w, f_over_fs):
    """|sum_k w_k exp(-j 2 pi k f/fs)|: the response of measured tap weights."""
    return m.fir_response(w, 1.0, f_over_fs)


def model_taps(p, h, cf):
    """The model's tap weights of programme (h, cf) from a step, as the step bench takes them."""
    return np.asarray(dabtap.step_taps(p, np.asarray(h), cf), float)


def thd_record(rows, corner):
    """(y, cycles) of one corner's thd record."""
    sel = [r for r in rows if r["corner"] == corner]
    if not sel:
        raise m.MeasureError(f"no thd record at {corner}")
    sel.sort(key=lambda r: int(r["n"]))
    return np.array([float(r["y_v"]) for r in sel]), int(sel[0]["cycles"])


def worst_thd(rows):
    """(corner, thd_db) of the corner whose record has the highest THD."""
    worst, wt = None, None
    for c in sorted({r["corner"] for r in rows}):
        y, cyc = thd_record(rows, c)
        t, _ = m.thd(y, cyc)
        if worst is None or t > wt:
            worst, wt = c, t
    return worst, wt


def main(res, out, params=PARAMS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    taps = measured_taps(read_rows(os.path.join(res, "taps.csv")))
    thd_rows = read_rows(os.path.join(res, "thd_samples.csv"))

    p_model, about = records.load_params(params)
    f = np.linspace(0, 0.5, 201)
    fig, ax = plt.subplots(figsize=(7, 3.2))
    fp = np.linspace(0, 0.5, 11)
    for p, col in ((1, "C0"), (3, "C1"), (4, "C2")):
        h, cf = PROGRAMMES[p]
        ax.plot(f, 20 * np.log10(np.maximum(m.fir_response(h, cf, f), 1e-6)), col, lw=0.6,
                ls=":", label="ideal FIR" if p == 1 else None)
        ax.plot(f, 20 * np.log10(np.maximum(response(model_taps(p_model, h, cf), f), 1e-6)), col,
                label=f"{','.join(map(str, h))} / {cf}: model")
        if ("tt", p) not in taps:
            raise m.MeasureError(f"no measured taps of programme {p} at tt")
        ax.plot(fp, 20 * np.log10(np.maximum(response(taps[("tt", p)], fp), 1e-6)), "o",
                color=col, ms=3.5, mfc="none",
                label="transistors (step bench, tt)" if p == 1 else None)
    ax.set_xlabel("f / fs")
    ax.set_ylabel("|H| (dB)")
    ax.set_ylim(-50, 15)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    ax.set_title(f"tt, fast: model (parameters: {about['run']}) and the transistors' taps "
                 "(step bench, extracted array)", fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_response.png"), dpi=110)
    plt.close(fig)

    worst, wt = worst_thd(thd_rows)
    y, cyc = thd_record(thd_rows, worst)
    _, amps = m.thd(y, cyc)
    fig, ax = plt.subplots(figsize=(5, 3))
    hd = 20 * np.log10(amps / amps[0])
    ax.bar(range(1, len(hd) + 1), hd - (-120), bottom=-120, color="C0")
    ax.set_xlabel("harmonic")
    ax.set_ylabel("dBc")
    ax.set_ylim(-120, 5)
    ax.set_xticks(range(1, len(hd) + 1))
    ax.grid(alpha=0.3, axis="y")
    ax.set_title(f"thd record at its worst corner ({worst}): THD {wt:.1f} dBc, "
                 f"{2 * amps[0]:.3f} Vpp", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_thd.png"), dpi=110)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3))
    width = 0.18
    for i, c in enumerate(CORNERS):
        e = [tap_error_pct(taps[(c, p)], *PROGRAMMES[p]) if (c, p) in taps else np.nan
             for p in sorted(PROGRAMMES)]
        ax.bar(np.arange(1, 6) + (i - 1.5) * width, e, width, label=c)
    ax.axhline(1.0, color="k", lw=0.8, ls="--")
    ax.set_xlabel("programme (step bench)")
    ax.set_ylabel("largest tap error (% of sum)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, axis="y")
    ax.set_title("taps row per programme and corner (transistors, extracted array)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_taps.png"), dpi=110)
    plt.close(fig)


if __name__ == "__main__":
    args = sys.argv[1:] + [None, None]
    try:
        main(args[0] or os.path.join(HERE, "results"), args[1] or HERE)
    except m.MeasureError as e:
        sys.exit(f"error: {e}")
