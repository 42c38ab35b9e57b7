"""Bench offset: the output's offset with the input at its common mode.

Reads offset.dat (wrdata v(vout) v(smp)) and run.log's meta vdd, vocm and skip. Of the samples after
skip (VOUT at SMP's falls) an even number is kept, dropping the last if need be, so that even and
odd periods weigh equally:

    vos_mv = (mean of the kept samples - vocm) * 1000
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
    vocm = m.meta_float(meta, "vocm")
    skip = m.meta_int(meta, "skip")
    t, (vout, smp) = m.read_wrdata(os.path.join(d, "offset.dat"), 2)
    _, y = m.smp_samples(t, vout, smp, vdd)
    y = m.drop(y, skip, 2)
    y = y[:len(y) - len(y) % 2]
    return [("vos_mv", (float(np.mean(y)) - vocm) * 1000)]


if __name__ == "__main__":
    m.run(main)
