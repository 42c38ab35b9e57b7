"""Bench arr (benches/arr_ratio.sp): each section's capacitance in the coefficient array, as a ratio.

run.log's meta lines, each a capacitance in farads from one AC setting of the deck:
    c_<s>_p1, c_<s>_p2      the charge into SUMN per volt on the tap node, plate B on SUMN and
                            plate A driven / held
    c_<s>_p4                the same, plate A driven, plate B held on VCM
    c_<s>_n1, c_<s>_n2      the tap node's drive, plate B on it (BT on) / held (BV on)
    c_<s>_n1s, c_<s>_n2s    the charge into SUMN in those two settings
    c_f<j>                  CF section j: the charge into X_j and SUMN per volt on Y_j
for the 21 tap sections s = kI (tap k = 0..6, section i = 0..2 of 1, 2, 4 units) and j = 0..3
(1, 2, 4, 8 units). With

    C_AB  = (p1 - p2) - (p4 - n2s)        plate A to plate B
    C_pos = C_AB (1 - (n1s - n2s) / (n1 - n2))
                                          positive tap: C(A, B), less what B's swing (C_AB / C_B
                                          of A's) pushes into SUMN while B floats after the read
                                          (the summer's parking capacitor takes it)
    C_neg = (n1 - n2) - (n1s - n2s)       negative tap: B's charge less what it shares with SUMN
    C_unit = (sum C_pos + sum C_f) / 64   the mean unit of the array's sections

the figures are ratio_err_pct = max over every section and path of |C / C_unit - n| / 15 x 100
(15 Cu: the default programme's coefficient sum), its parts pos_err_pct (positive paths and CF)
and neg_err_pct, c_unit_ff, and each tap section's plate-B parasitic (C_neg - C_pos) / C_pos in %:
b_par_1cu_pct (the largest over the 1 Cu sections), b_par_pct (over all), and b_par_<s>_pct.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

TAPS = [f"{k}{i}" for k in range(7) for i in range(3)]
CF = [0, 1, 2, 3]
COEF_SUM = 15.0
NUNITS = 64


def units(section):
    """Units of tap section 'kI': 1, 2 or 4."""
    return 1 << int(section[1])


def capacitances(meta):
    """({section: (C_pos, C_neg)}, {j: C_f}) from the meta lines; every value must be present."""
    taps = {}
    for s in TAPS:
        v = {r: m.meta_float(meta, f"c_{s}_{r}")
             for r in ("p1", "p2", "p4", "n1", "n2", "n1s", "n2s")}
        cab = (v["p1"] - v["p2"]) - (v["p4"] - v["n2s"])
        cb = v["n1"] - v["n2"]
        cbs = v["n1s"] - v["n2s"]
        if cab <= 0 or cb <= 0:
            raise m.MeasureError(f"section {s}: capacitance not positive (C_AB {cab:.4g}, C_B {cb:.4g} F)")
        pos = cab * (1 - cbs / cb)
        neg = cb - cbs
        if pos <= 0 or neg <= 0:
            raise m.MeasureError(f"section {s}: capacitance not positive (pos {pos:.4g}, neg {neg:.4g} F)")
        taps[s] = (pos, neg)
    cf = {}
    for j in CF:
        c = m.meta_float(meta, f"c_f{j}")
        if c <= 0:
            raise m.MeasureError(f"CF section {j}: capacitance not positive ({c:.4g} F)")
        cf[j] = c
    return taps, cf


def figures(taps, cf):
    """The bench's figures, [(name, value)], from the section capacitances."""
    cunit = (sum(p for p, _ in taps.values()) + sum(cf.values())) / NUNITS
    pos = [abs(p / cunit - units(s)) for s, (p, _) in taps.items()]
    pos += [abs(c / cunit - (1 << j)) for j, c in cf.items()]
    neg = [abs(n / cunit - units(s)) for s, (_, n) in taps.items()]
    bpar = {s: (n - p) / p * 100 for s, (p, n) in taps.items()}
    out = [("ratio_err_pct", max(pos + neg) / COEF_SUM * 100),
           ("pos_err_pct", max(pos) / COEF_SUM * 100),
           ("neg_err_pct", max(neg) / COEF_SUM * 100),
           ("c_unit_ff", cunit * 1e15),
           ("b_par_1cu_pct", max(bpar[s] for s in TAPS if units(s) == 1)),
           ("b_par_pct", max(bpar.values()))]
    out += [(f"b_par_{s}_pct", bpar[s]) for s in TAPS]
    return out


def main():
    meta = m.read_meta(os.path.join(m.run_dir(), "run.log"))
    return figures(*capacitances(meta))


if __name__ == "__main__":
    m.run(main)
