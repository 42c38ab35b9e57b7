"""Bench psrr: supply rejection from the sampled output with a sine on VDD.

Reads psrr.dat (wrdata v(vout) v(smp)) and run.log's meta vdd, vrip (the ripple's peak on VDD, V),
frip, nfft N, cycles M (the ripple folded to M cycles in N samples) and skip. From the N samples
y[skip .. skip+N-1] (VOUT at SMP's falls):

    out_uv  = A_M, the output's peak at bin M, in uV
    psrr_db = 20 log10(vrip / A_M)
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def main():
    d = m.run_dir()
    meta = m.read_meta(os.path.join(d, "run.log"))
    vdd = m.meta_float(meta, "vdd")
    vrip = m.meta_float(meta, "vrip")
    n = m.meta_int(meta, "nfft")
    cycles = m.meta_int(meta, "cycles")
    skip = m.meta_int(meta, "skip")
    if vrip <= 0:
        raise m.MeasureError(f"ripple {vrip} V: nothing to reject")
    t, (vout, smp) = m.read_wrdata(os.path.join(d, "psrr.dat"), 2)
    _, y = m.smp_samples(t, vout, smp, vdd)
    a = m.tone(m.drop(y, skip, n)[:n], cycles)
    if a <= 0:
        raise m.MeasureError("output tone exactly zero")
    return [("psrr_db", 20 * math.log10(vrip / a)), ("out_uv", a * 1e6)]


if __name__ == "__main__":
    m.run(main)
