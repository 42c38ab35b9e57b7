"""benches/post/plot_func.py: the demo's plot. It computes no figure; it must print every sample
it reads, write the PNG, and fail on a missing or garbled run folder."""

import os
import subprocess
import sys

import numpy as np

from test_measure import AMPS, FS, ROOT, TONES, fir, synth, write_log, write_wrdata, VCM, VDD

SCRIPT = os.path.join(ROOT, "benches", "post", "plot_func.py")


def run(d, out):
    return subprocess.run([sys.executable, SCRIPT, str(d), str(out)], capture_output=True,
                          text=True, timeout=120)


def test_plot_func_prints_samples_and_writes_png(tmp_path):
    n = np.arange(40)
    x = VCM + sum(a * np.sin(2 * np.pi * f / FS * n) for a, f in zip(AMPS, TONES))
    y = fir(x)
    t, vo, sm = synth(y)
    write_wrdata(str(tmp_path / "func.dat"), t, vo, sm)
    write_log(tmp_path, {"vdd": VDD, "fs": FS, "coef": "0,1,3,7,3,1,0", "cf": 6,
                         "tones": ",".join(f"{f:g}" for f in TONES),
                         "amps": ",".join(map(str, AMPS)), "skip": 8})
    r = run(tmp_path, tmp_path / "p.png")
    assert r.returncode == 0, r.stderr
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("y[")]
    assert len(lines) == len(y) - 8
    assert float(lines[0].split("vout = ")[1].split()[0]) == np.round(y[8], 5)
    assert (tmp_path / "p.png").stat().st_size > 1000


def test_plot_func_missing_data_fails(tmp_path):
    write_log(tmp_path, {"vdd": VDD})
    r = run(tmp_path, tmp_path / "p.png")
    assert r.returncode != 0 and not (tmp_path / "p.png").exists()
