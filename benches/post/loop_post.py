"""Bench ac_buf: the bank buffers' loop gain by double injection, its DC gain and its margins.

The deck breaks each follower's loop at the op-amp's inverting input (Middlebrook's double
injection). A 0 V source VIJ lies in series between the output (side y) and the injection node
INM, and a 0 V source VIX between INM and the op-amp's input (side x), so that the loop stays
closed at DC and the output carries the input as in the follower. Two AC runs at the same operating
point:
    voltage injection (VIJ drives, + at INM):  T_v = -v_y / v_x,   v_y = v(OUT), v_x = v(INM)
    current injection (a current into INM):    T_i = i_y / i_x,    i_y = i(VIJ), INM -> OUT,
                                                                   i_x = i(VIX), INM -> the input
and the loop gain with the loop's own loading on both sides of the break is
    T = (T_v T_i - 1) / (T_v + T_i + 2)
(R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J. Electronics, 1975; for
a forward side of impedance Z_x and a return side -A v_x behind Z_y: T_v = A + Z_y/Z_x,
T_i = (1 + A) Z_x/Z_y, and T = A Z_x / (Z_x + Z_y)).

From T(f), on a frequency grid that starts at or below 10 Hz:
    gain_db   20 log10 |T| at the first frequency (the open-loop DC gain of a unity-gain follower)
    fc        the first downward crossing of |T| = 1, interpolated linearly in log f and dB
    pm        180 deg + the phase of T at fc, in (-360, 0] deg there; T must be real and positive
              at the first frequency (negative feedback)
    gm_db     -20 log10 |T| at the first crossing of the phase (unwrapped upward from fc) through
              -180 deg (none in the grid: not printed)
A loop that never crosses 0 dB, or whose phase starts away from 0, can't give a margin: that
fails.

Input: run.log's meta configs (count), loads_e and loads_o (each configuration's load on buffer E
and O in Cu, comma lists), levels (the slot levels' tags, e.g. 015 for 0.15 V) and refresh_failed
(0); files loop_<level>_<k>.dat (wrdata, complex: for each of v_y, v_x, i_y, i_x of buffer E and
then of buffer O, the columns frequency, real, imaginary). Prints gain_db and pm_deg (the worst of
every level, buffer and load), gain_db_in<level> and pm_deg_in<level> (the worst at each level),
pm_deg_cu<load> (the worst at each load), and an info line for each case.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

BUFFERS = ("e", "o")
NSIG = 4             # v_y, v_x, i_y, i_x for each buffer
F_FIRST_MAX = 10.0   # Hz: the first frequency must be this low to stand for DC
PHASE0_MAX = 5.0     # deg: the loop's phase at the first frequency, away from 0: not a negative loop


def read_ac(path, nvec):
    """Read an ngspice wrdata file of nvec complex vectors from one AC plot: for each vector the
    columns frequency, real, imaginary. Returns (f, [complex arrays])."""
    a = m.read_table(path, 3 * nvec)
    f = a[:, 0]
    for j in range(1, nvec):
        if not np.array_equal(a[:, 3 * j], f):
            raise m.MeasureError(f"{path}: frequency column of vector {j + 1} differs from the first")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise m.MeasureError(f"{path}: frequency is not positive and strictly increasing")
    return f, [a[:, 3 * j + 1] + 1j * a[:, 3 * j + 2] for j in range(nvec)]


def middlebrook(vy, vx, iy, ix):
    """Loop gain T from the two injections (module docstring)."""
    vy, vx, iy, ix = (np.asarray(x, complex) for x in (vy, vx, iy, ix))
    if np.any(vx == 0) or np.any(ix == 0):
        raise m.MeasureError("double injection: v_x or i_x is zero")
    tv = -vy / vx
    ti = iy / ix
    den = tv + ti + 2
    if np.any(den == 0):
        raise m.MeasureError("double injection: T_v + T_i + 2 is zero")
    return (tv * ti - 1) / den


def margins(f, t):
    """(gain_db, fc_hz, pm_deg, gm_db or None) of loop gain t over frequencies f."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if len(f) < 2 or len(f) != len(t):
        raise m.MeasureError("loop gain: fewer than two points, or unequal lengths")
    if f[0] > F_FIRST_MAX:
        raise m.MeasureError(f"loop gain: first frequency {f[0]:g} Hz is above {F_FIRST_MAX:g} Hz")
    mag = 20 * np.log10(np.abs(t))
    ph0 = np.degrees(np.angle(t[0]))
    if abs(ph0) > PHASE0_MAX:
        raise m.MeasureError(f"loop gain: phase {ph0:.1f} deg at {f[0]:g} Hz, not a negative "
                             "feedback loop")
    if mag[0] <= 0:
        raise m.MeasureError("loop gain: below 0 dB at the first frequency")
    below = np.nonzero(mag < 0)[0]
    if len(below) == 0:
        raise m.MeasureError("loop gain: no crossing of 0 dB in the frequency grid")
    k = below[0]
    # the phase from the point before the crossover on, unwrapped upward and placed in (-360, 0]
    # there: the loop's lag at the crossover, whatever turns it took below (the class-AB gate's
    # DC tie leaves a doublet at a few hundred Hz)
    ph = np.degrees(np.unwrap(np.angle(t[k - 1:])))
    ph -= 360 * np.ceil(ph[0] / 360)
    lf = np.log10(f)
    s = mag[k - 1] / (mag[k - 1] - mag[k])
    fc = 10 ** (lf[k - 1] + s * (lf[k] - lf[k - 1]))
    pm = 180 + ph[0] + s * (ph[1] - ph[0])
    gm = None
    cross = np.nonzero((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if len(cross):
        j = cross[0]
        u = (ph[j] + 180) / (ph[j] - ph[j + 1])
        gm = -(mag[k - 1 + j] + u * (mag[k + j] - mag[k - 1 + j]))
    return mag[0], fc, pm, gm


def results(run_dir):
    """Every case of an ac_buf run: [dict(level V, tag, buffer, load_cu, gain_db, fc_hz, pm_deg,
    gm_db)], from run.log's meta and the loop files in run_dir."""
    meta = m.read_meta(os.path.join(run_dir, "run.log"))
    if m.meta_int(meta, "refresh_failed") != 0:
        raise m.MeasureError("the deck could not hold a class-AB gate at some level (run.log)")
    ncfg = m.meta_int(meta, "configs")
    loads = {"e": m.meta_ints(meta, "loads_e", ncfg), "o": m.meta_ints(meta, "loads_o", ncfg)}
    tags = m._get(meta, "levels").split(",")
    if ncfg < 1 or not tags or any(not (t.isdigit() and t.startswith("0")) for t in tags):
        raise m.MeasureError(f"meta levels {m._get(meta, 'levels')!r}, configs {ncfg}")
    out = []
    for tag in tags:
        level = int(tag) / 10 ** (len(tag) - 1)
        for k in range(ncfg):
            f, v = read_ac(os.path.join(run_dir, f"loop_{tag}_{k}.dat"), NSIG * len(BUFFERS))
            for j, b in enumerate(BUFFERS):
                t = middlebrook(*v[NSIG * j:NSIG * (j + 1)])
                g, fc, pm, gm = margins(f, t)
                out.append(dict(level=level, tag=tag, buffer=b, load_cu=loads[b][k], gain_db=g,
                                fc_hz=fc, pm_deg=pm, gm_db=gm))
    return out


def figures(cases):
    """The printed figures: worst gain and margin overall, at each level and at each load."""
    if not cases:
        raise m.MeasureError("no loop cases")
    figs = [("gain_db", min(c["gain_db"] for c in cases)),
            ("pm_deg", min(c["pm_deg"] for c in cases))]
    for tag in sorted({c["tag"] for c in cases}):
        sel = [c for c in cases if c["tag"] == tag]
        figs += [(f"gain_db_in{tag}", min(c["gain_db"] for c in sel)),
                 (f"pm_deg_in{tag}", min(c["pm_deg"] for c in sel))]
    for load in sorted({c["load_cu"] for c in cases}):
        figs.append((f"pm_deg_cu{load}", min(c["pm_deg"] for c in cases if c["load_cu"] == load)))
    return figs


def main():
    cases = results(m.run_dir())
    for c in cases:
        gm = "none in the grid" if c["gm_db"] is None else f"{c['gm_db']:.2f} dB"
        print(f"info: slot {c['level']:.2f} V, buffer {c['buffer']}, {c['load_cu']} Cu: gain "
              f"{c['gain_db']:.2f} dB, unity-gain {c['fc_hz']:.4g} Hz, phase margin "
              f"{c['pm_deg']:.2f} deg, gain margin {gm}")
    return figures(cases)


if __name__ == "__main__":
    m.run(main)
