"""Bench offset: the output's offset with the input at its common mode, in each parity.

Reads offset.dat (wrdata v(vout) v(smp)) and run.log's meta vdd, vocm and skip. y[n] is VOUT at the
n-th fall of SMP after reset, the sample of period n; period n reads its own bank (parity n mod 2)
for the even taps and the other bank for the odd taps, so the two bank buffers' offsets weigh
differently in even and odd periods. The two samples y[skip] and y[skip + 1] are one even and one
odd period:

    vos_even_mv = (y[even] - vocm) * 1000,   vos_odd_mv = (y[odd] - vocm) * 1000
    vos_mv      = the one of the two larger in magnitude (the even one if equal)
    fs2_mv      = (vos_even_mv - vos_odd_mv) / 2: the signed amplitude of the tone at fs/2 that
                  the alternation puts on the output (a column pattern on an imaging chip)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def parity_offsets(y, skip, vocm):
    """(vos_even_mv, vos_odd_mv) from the samples y[skip], y[skip + 1]; y[n] is period n."""
    y = m.drop(y, skip, 2)
    first, second = (float(v - vocm) * 1000 for v in y[:2])
    return (first, second) if skip % 2 == 0 else (second, first)


def main():
    d = m.run_dir()
    meta = m.read_meta(os.path.join(d, "run.log"))
    vdd = m.meta_float(meta, "vdd")
    vocm = m.meta_float(meta, "vocm")
    skip = m.meta_int(meta, "skip")
    t, (vout, smp) = m.read_wrdata(os.path.join(d, "offset.dat"), 2)
    _, y = m.smp_samples(t, vout, smp, vdd)
    even, odd = parity_offsets(y, skip, vocm)
    worst = even if abs(even) >= abs(odd) else odd
    return [("vos_mv", worst), ("vos_even_mv", even), ("vos_odd_mv", odd),
            ("fs2_mv", (even - odd) / 2)]


if __name__ == "__main__":
    m.run(main)
