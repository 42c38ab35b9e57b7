"""Tests of benches/post/measure.py and the bench post scripts, on signals with known answers.

The post scripts run as signoff runs them: from the project root, with SIGNOFF_DIR naming a folder
that holds run.log and the deck's wrdata files, which these tests synthesise.
"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, POST)
import measure as m  # noqa: E402

VDD = 1.2
VCM = 0.25
VOCM = 0.6
FS = 2e6
T = 1 / FS
COEF = [0, 1, 3, 7, 3, 1, 0]
CF = 6


# ---- Synthetic bench data ---------------------------------------------------------------------

# One period, in ticks of 40: SMP rises at 24 and falls at 39.5 (edges 0.1 tick); VOUT sits at a
# reset level VR outside the summing phase, ramps to y[n] by tick 32 and holds it past SMP's fall.
VR = 0.9
SHAPE = [(0.0, 0, "r"), (23.95, 0, "r"), (24.05, 1, "r"), (32.0, 1, "y"), (39.45, 1, "y"),
         (39.55, 0, "y"), (39.9, 0, "y")]


def synth(y, vdd=VDD, period=T):
    """(t, vout, smp) whose samples at SMP's falls are y, at times (n + 39.5/40) * period."""
    t, vo, sm = [], [], []
    for n, yn in enumerate(y):
        for tick, s, which in SHAPE:
            t.append((n + tick / 40) * period)
            sm.append(s * vdd)
            vo.append(yn if which == "y" else VR)
    return np.array(t), np.array(vo), np.array(sm)


def sample_times(n, period=T):
    return (np.arange(n) + 39.5 / 40) * period


def write_wrdata(path, t, *vecs):
    """As ngspice's wrdata writes: a (time, value) pair per vector, %.8e."""
    cols = []
    for v in vecs:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols), fmt=" %.8e", delimiter=" ")


def write_log(d, meta, extra=""):
    with open(os.path.join(d, "run.log"), "w") as fh:
        fh.write("Circuit: bench\n\nNo. of Data Rows : 1234\n")
        for k, v in meta.items():
            fh.write(f"meta {k} {v}\n")
        fh.write(extra)


def post(script, d):
    """Run a post script; returns (exit code, {name: value}, stdout, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    r = subprocess.run([sys.executable, os.path.join("benches", "post", script)], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=120)
    figs = {}
    for line in r.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name.strip()] = float(value)
    return r.returncode, figs, r.stdout, r.stderr


def assert_fails(script, d, why="error"):
    rc, _, out, err = post(script, d)
    assert rc != 0, out
    assert " = " not in out
    assert why in err, err


def fir(x, h=COEF, cf=CF):
    """y[n] = VOCM + sum_k h_k (x[n-k] - VCM) / CF, with x[n<0] = VCM."""
    xp = np.concatenate((np.full(len(h) - 1, VCM), x)) - VCM
    return VOCM + np.array([np.dot(h, xp[n + len(h) - 1::-1][:len(h)]) for n in range(len(x))]) / cf


# ---- Readers ----------------------------------------------------------------------------------


def ngspice_case(tmp_path):
    """Run tests/cases/meas_wrdata_ngspice.sp (two sources, one wrdata line) in tmp_path: the reader
    is held to what the installed ngspice writes. No ngspice is a failure, not a skip."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(os.path.join(CASES, "meas_wrdata_ngspice.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "meas_wrdata_ngspice.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    return m.read_wrdata(str(tmp_path / "meas_wrdata_ngspice.dat"), 3)


def test_read_wrdata_ngspice_layout(tmp_path):
    t, (vout, smp, vin) = ngspice_case(tmp_path)
    assert len(t) > 10 and t[-1] == pytest.approx(1e-6)
    assert np.allclose(vout, 0.6 + 0.25 * np.sin(2 * np.pi * 1e6 * t), atol=1e-7)
    assert np.allclose(vin, 0.25)
    tn, y = m.smp_samples(t, vout, smp, 1.2)
    assert np.allclose(tn, [301.5e-9, 801.5e-9], atol=1e-12)   # falls, not rises (100.5, 600.5 ns)
    assert np.allclose(y, 0.6 + 0.25 * np.sin(2 * np.pi * 1e6 * tn), atol=1e-4)
    assert np.allclose(m.crossings(t, smp, 0.6, "rise"), [100.5e-9, 600.5e-9], atol=1e-12)


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    " 0 1 0 0\n 1e-9 1 1e-9\n",                           # short row
    " 0 1 0 0\n 1e-9 abc 1e-9 0\n",                       # not a number
    " 0 1 0 0\n 1e-9 nan 1e-9 0\n",                       # nan
    " 0 1 0 0\n 1e-9 1 2e-9 0\n",                         # time columns differ
    " 0 1 0 0\n 0 1 0 0\n",                               # time not increasing
    " time v(vout) time v(smp)\n 0 1 0 0\n 1e-9 1 1e-9 0\n",  # a header (wr_vecnames)
])
def test_read_wrdata_garbled(tmp_path, text):
    p = tmp_path / "x.dat"
    p.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(p), 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "none.dat"), 2)


def test_read_meta(tmp_path):
    write_log(tmp_path, {"vdd": "1.2", "coef": "0,-1,3,7,3,1,0", "nfft": "4.096e3"},
              "meta vdd 1.2\nmetadata is not a meta line\n")
    meta = m.read_meta(str(tmp_path / "run.log"))
    assert m.meta_float(meta, "vdd") == 1.2
    assert m.meta_ints(meta, "coef", 7) == [0, -1, 3, 7, 3, 1, 0]
    assert m.meta_int(meta, "nfft") == 4096
    with pytest.raises(m.MeasureError):
        m.meta_ints(meta, "coef", 6)
    with pytest.raises(m.MeasureError):
        m.meta_float(meta, "fs")                  # missing
    with pytest.raises(m.MeasureError):
        m.meta_int(meta, "vdd")                   # not an integer


@pytest.mark.parametrize("extra", ["meta vdd 1.3\n", "meta fs\n", "meta fs 2 MHz\n"])
def test_read_meta_garbled(tmp_path, extra):
    write_log(tmp_path, {"vdd": "1.2"}, extra)
    with pytest.raises(m.MeasureError):
        m.read_meta(str(tmp_path / "run.log"))


# ---- Samples, fit, response, THD, taps, settling ------------------------------------------------


def test_smp_samples_falling_edge():
    y = 0.6 + 0.01 * np.arange(10) * (-1) ** np.arange(10)
    t, vo, sm = synth(y)
    tn, ys = m.smp_samples(t, vo, sm, VDD)
    assert np.allclose(tn, sample_times(10), rtol=0, atol=1e-13)
    assert np.allclose(ys, y, atol=1e-9)          # a rising-edge sampler reads VR = 0.9
    with pytest.raises(m.MeasureError):
        m.smp_samples(t, vo, np.zeros_like(t), VDD)


def test_smp_threshold_is_half_vdd():
    # SMP swings only to 0.8 V: crossings through 0.6 V sit 1/4 of the way down a fall of 0.8 V
    t = np.array([0, 1, 2, 3, 4.0])
    sm = np.array([0, 0.8, 0.8, 0, 0])
    tn, _ = m.smp_samples(t, np.zeros(5), sm, VDD)
    assert tn == pytest.approx([2.25])


def test_smp_fall_before_first_rise_is_no_sample():
    # SMP starts high while the simulation starts and falls at reset: that fall is no sample
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    sm = np.array([1.2, 0, 0, 1.2, 1.2, 0, 0])
    vo = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    tn, y = m.smp_samples(t, vo, sm, VDD)
    assert tn == pytest.approx([4.5])
    assert y == pytest.approx([0.55])


def test_sine_fit_amplitudes():
    tn = sample_times(200)
    f1, f2 = FS / 20, 0.385 * FS
    y = 0.6 + 0.2 * np.sin(2 * np.pi * f1 * tn + 0.3) - 0.05 * np.cos(2 * np.pi * f2 * tn + 1.0)
    amps, dc = m.sine_fit(tn, y, [f1, f2])
    assert amps == pytest.approx([0.2, 0.05], abs=1e-9)
    assert dc == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.sine_fit(tn, y, [f1, f1 + FS])          # an alias of the first tone


def test_fir_response():
    assert m.fir_response(COEF, CF, 0.0)[0] == pytest.approx(15 / 6)
    assert m.fir_response(COEF, CF, 0.5)[0] == pytest.approx(3 / 6)   # |0-1+3-7+3-1+0| / 6
    # against the time-domain FIR: a sine through it, fitted
    f = 0.385
    x = VCM + 0.1 * np.sin(2 * np.pi * f * np.arange(300) + 0.2)
    amps, _ = m.sine_fit(np.arange(300)[20:] / FS, fir(x)[20:], [f * FS])
    assert amps[0] / 0.1 == pytest.approx(m.fir_response(COEF, CF, f)[0], rel=1e-9)
    h = [2, -1, 0, 0, 0, 0, 0]                    # |2 - e^-jw|: 1 at DC, 3 at fs/2 (sign matters)
    assert m.fir_response(h, 1, [0, 0.5]) == pytest.approx([1, 3])


def test_thd_known_harmonics():
    n, cyc = 256, 101                             # 2*101 -> bin 54, 3*101 = 303 -> bin 47 (folded)
    k = np.arange(n)
    w = 2 * np.pi * cyc * k / n
    y = 0.6 + 0.25 * np.sin(w) + 2.5e-4 * np.sin(2 * w + 1) + 1e-4 * np.cos(3 * w)
    thd_db, a = m.thd(y, cyc)
    assert a[0] == pytest.approx(0.25, rel=1e-9)
    assert a[1] == pytest.approx(2.5e-4, rel=1e-6) and a[2] == pytest.approx(1e-4, rel=1e-6)
    assert thd_db == pytest.approx(10 * math.log10((2.5e-4 ** 2 + 1e-4 ** 2) / 0.25 ** 2), abs=1e-6)
    assert max(a[3:]) < 1e-12


@pytest.mark.parametrize("cyc", [32, 64])
def test_thd_rejects_shared_bins(cyc):
    # 32 of 256: harmonics 3 and 5 share bin 96; 64 of 256: harmonic 4 lands on DC
    y = np.sin(2 * np.pi * cyc * np.arange(256) / 256)
    with pytest.raises(m.MeasureError):
        m.thd(y, cyc)


def test_thd_few_samples():
    # 2 cycles in 40 samples (fs/20): harmonics 2..9 in bins 4..18, one each
    k = np.arange(40)
    w = 2 * np.pi * 2 * k / 40
    thd_db, a = m.thd(0.25 * np.sin(w) + 0.25e-3 * np.sin(9 * w), 2)
    assert a[8] == pytest.approx(0.25e-3, rel=1e-9) and thd_db == pytest.approx(-60.0, abs=1e-9)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_taps_from_step(step):
    n0 = 5
    x = VCM + step * (np.arange(20) >= n0)
    taps = m.taps_from_step(fir(x), n0, step)
    assert taps == pytest.approx(np.array(COEF) / CF, abs=1e-12)
    with pytest.raises(m.MeasureError):
        m.taps_from_step(fir(x)[:n0 + 6], n0, step)  # the last tap's sample is missing
    with pytest.raises(m.MeasureError):
        m.taps_from_step(fir(x), n0, 0.0)


def exp_wave(t0=100e-9, tau=20e-9, v0=0.6, step=0.3, t_end=1e-6, npts=20001):
    t = np.linspace(0, t_end, npts)
    v = np.where(t < t0, v0, v0 + step * (1 - np.exp(-(t - t0) / tau)))
    return t, v


def test_mean_over():
    t = np.array([0, 0.1, 0.15, 0.5, 0.9, 1.0])
    assert m.mean_over(t, 2 * t, 0.2, 0.7) == pytest.approx(0.9)   # a ramp: its mid value
    step = np.where(t < 0.5, 1.0, 3.0)            # linear from 0.15 to 0.5
    assert m.mean_over(t, step, 0.0, 1.0) == pytest.approx(0.15 * 1 + 0.35 * 2 + 0.5 * 3)
    with pytest.raises(m.MeasureError):
        m.mean_over(t, t, 0.5, 1.5)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_settle_time_exponential(step):
    t, v = exp_wave(step=step)
    ts = m.settle_time(t, v, 100e-9, 0.6 + step, 0.5e-3)
    assert ts == pytest.approx(20e-9 * math.log(0.3 / 0.5e-3), rel=1e-3)   # 127.9 ns


def test_settle_time_last_excursion():
    t, v = exp_wave()
    v = v + np.where((t > 600e-9) & (t < 650e-9), 2e-3, 0)  # a late glitch out of the band
    ts = m.settle_time(t, v, 100e-9, 0.9, 0.5e-3)
    assert ts == pytest.approx(650e-9 - 100e-9, abs=1e-10)
    assert m.settle_time(t, np.full_like(t, 0.9), 100e-9, 0.9, 0.5e-3) == 0.0


# ---- Post scripts -----------------------------------------------------------------------------

TONES = [FS / 20, 0.385 * FS]
AMPS = [0.1, 0.05]


def func_case(d, gains, fs_meta=FS, nper=160, skip=10):
    """Output tones at the given gains times the inputs' amplitudes."""
    tn = sample_times(nper)
    y = VOCM + sum(g * a * np.sin(2 * np.pi * f * tn + 0.4 * i)
                   for i, (g, a, f) in enumerate(zip(gains, AMPS, TONES)))
    t, vo, sm = synth(y)
    write_wrdata(os.path.join(d, "func.dat"), t, vo, sm)
    write_log(d, {"vdd": VDD, "fs": fs_meta, "coef": ",".join(map(str, COEF)), "cf": CF,
                  "tones": ",".join(f"{f:g}" for f in TONES), "amps": ",".join(map(str, AMPS)),
                  "skip": skip})


def test_func_post_ideal_from_fir(tmp_path):
    # the output of the time-domain FIR: error 0
    n = np.arange(200)
    x = VCM + sum(a * np.sin(2 * np.pi * f / FS * n + 1.1 * i)
                  for i, (a, f) in enumerate(zip(AMPS, TONES)))
    t, vo, sm = synth(fir(x))
    write_wrdata(str(tmp_path / "func.dat"), t, vo, sm)
    write_log(tmp_path, {"vdd": VDD, "fs": FS, "coef": "0,1,3,7,3,1,0", "cf": 6,
                         "tones": "1e5,7.7e5", "amps": "0.1,0.05", "skip": 10})
    rc, f, out, err = post("func_post.py", tmp_path)
    assert rc == 0, err
    assert f["resp_err_pct"] < 1e-4
    ideal = m.fir_response(COEF, CF, [0.05, 0.385])
    assert [f["gain_ideal_1"], f["gain_ideal_2"]] == pytest.approx(ideal, rel=1e-5)
    assert [f["gain_meas_1"], f["gain_meas_2"]] == pytest.approx(ideal, rel=1e-5)


@pytest.mark.parametrize("worst", [0, 1])
def test_func_post_worst_tone(tmp_path, worst):
    ideal = m.fir_response(COEF, CF, [0.05, 0.385])
    h0 = 15 / 6
    dev = [0.02, -0.05] if worst == 1 else [-0.05, 0.02]   # gain errors, in units of H(0)
    func_case(tmp_path, ideal + np.array(dev) * h0)
    rc, f, _, err = post("func_post.py", tmp_path)
    assert rc == 0, err
    assert f["resp_err_pct"] == pytest.approx(5.0, abs=1e-3)
    assert f[f"gain_meas_{worst + 1}"] == pytest.approx(ideal[worst] - 0.05 * h0, abs=1e-5)


def test_func_post_wrong_rate_fails(tmp_path):
    func_case(tmp_path, [2.4, 0.3], fs_meta=FS / 2)
    assert_fails("func_post.py", tmp_path)


def step_case(d, progs, nper=24):
    """progs: [(coef, cf, step, tap errors)]; the step in period 6's read phase."""
    meta = {"vdd": VDD, "nprog": len(progs)}
    for p, (coef, cf, step, err) in enumerate(progs, 1):
        g = np.array(coef) / cf + np.array(err)
        n0 = 6
        y = VOCM + step * np.concatenate((np.zeros(n0), np.cumsum(g),
                                          np.full(nper - n0 - 7, g.sum())))
        t, vo, sm = synth(y)
        write_wrdata(os.path.join(d, f"step_{p}.dat"), t, vo, sm)
        meta.update({f"coef_{p}": ",".join(map(str, coef)), f"cf_{p}": cf,
                     f"tstep_{p}": f"{(n0 + 10 / 40) * T:.6e}", f"step_{p}": step})
    write_log(d, meta)


def err_at(k, e):
    v = np.zeros(7)
    v[k] = e
    return v


@pytest.mark.parametrize("wk", [0, 6])
@pytest.mark.parametrize("wp", [1, 2])
def test_step_post_worst(tmp_path, wk, wp):
    signed = [1, -2, 0, 7, 0, -2, 1]             # sum |h| = 13, cf 4
    # programme wp: 1.5 % of its sum at tap wk, the other taps 0.5 %, sign negative;
    # the other programme: 1.0 % at tap 3
    big = err_at(6 - wk, -0.005 * 13 / 4) + err_at(wk, -0.015 * 13 / 4)
    progs = [(signed, 4, -0.08, big), (COEF, CF, 0.1, err_at(3, 0.01 * 15 / 6))]
    if wp == 2:
        progs = progs[::-1]
    step_case(tmp_path, progs)
    rc, f, _, err = post("step_post.py", tmp_path)
    assert rc == 0, err
    assert f["tap_err_pct"] == pytest.approx(1.5, abs=1e-4)
    assert f["tap_worst"] == wk and f["prog_worst"] == wp
    assert f[f"tap_err_pct_{wp}"] == pytest.approx(1.5, abs=1e-4)
    assert f[f"tap_err_pct_{3 - wp}"] == pytest.approx(1.0, abs=1e-4)
    assert f[f"tap_worst_{3 - wp}"] == 3
    assert f[f"tap_{wp}_3"] == pytest.approx(7 / 4, abs=1e-6)


def test_step_post_pre_step_drift(tmp_path):
    # the output still moves by +40 uV in the period before the step (programme 1) and by -15 uV
    # (programme 2): pre_uv_p reports it with its sign
    step_case(tmp_path, [(COEF, CF, 0.1, np.zeros(7)), (COEF, CF, -0.1, np.zeros(7))])
    for p, dv in ((1, 40e-6), (2, -15e-6)):
        path = os.path.join(tmp_path, f"step_{p}.dat")
        a = np.loadtxt(path)
        t, vo, sm = a[:, 0], a[:, 1], a[:, 3]
        # period 5 (the last before the step, n0 = 6) sits dv above period 4: shift periods 0..4
        vo = np.where(t < 5 * T, vo - dv, vo)
        write_wrdata(path, t, vo, sm)
    rc, f, _, err = post("step_post.py", tmp_path)
    assert rc == 0, err
    assert f["pre_uv_1"] == pytest.approx(40.0, abs=0.5)
    assert f["pre_uv_2"] == pytest.approx(-15.0, abs=0.5)


def test_step_post_missing_programme_fails(tmp_path):
    step_case(tmp_path, [(COEF, CF, 0.1, np.zeros(7))] * 2)
    os.remove(tmp_path / "step_2.dat")
    assert_fails("step_post.py", tmp_path)


def test_step_post_programmes_in_one_file(tmp_path):
    # two programmes one after another in one transient (a reset between them), one data file
    # named by data_p; programme 1 has 0.8 % at tap 2, programme 2 has 1.2 % at tap 5
    nper, n0 = 20, 6
    parts, meta = [], {"vdd": VDD, "nprog": 2}
    for p, (coef, cf, step, e) in enumerate([(COEF, CF, 0.1, err_at(2, 0.008 * 15 / 6)),
                                              ([0, -1, -1, -1, -1, -1, 7], 3, 0.1,
                                               err_at(5, -0.012 * 12 / 3))], 1):
        g = np.array(coef) / cf + e
        parts.append(VOCM + step * np.concatenate((np.zeros(n0), np.cumsum(g),
                                                  np.full(nper - n0 - 7, g.sum()))))
        meta.update({f"coef_{p}": ",".join(map(str, coef)), f"cf_{p}": cf,
                     f"tstep_{p}": f"{((p - 1) * nper + n0 + 10 / 40) * T:.6e}",
                     f"step_{p}": step, f"data_{p}": "step.dat"})
    t, vo, sm = synth(np.concatenate(parts))
    write_wrdata(os.path.join(tmp_path, "step.dat"), t, vo, sm)
    write_log(tmp_path, meta)
    rc, f, _, err = post("step_post.py", tmp_path)
    assert rc == 0, err
    assert f["tap_err_pct_1"] == pytest.approx(0.8, abs=1e-4) and f["tap_worst_1"] == 2
    assert f["tap_err_pct_2"] == pytest.approx(1.2, abs=1e-4) and f["tap_worst_2"] == 5
    assert f["tap_err_pct"] == pytest.approx(1.2, abs=1e-4) and f["prog_worst"] == 2


def test_step_post_data_outside_run_folder_fails(tmp_path):
    step_case(tmp_path, [(COEF, CF, 0.1, np.zeros(7))])
    with open(tmp_path / "run.log", "a") as f:
        f.write("meta data_1 ../step_1.dat\n")
    assert_fails("step_post.py", tmp_path)


def thd_case(d, a2, a3, n=256, cyc=13, skip=8, a1=0.25):
    k = np.arange(n + skip + 3)
    w = 2 * np.pi * cyc * k / n
    y = VOCM + a1 * np.sin(w) + a2 * np.sin(2 * w) + a3 * np.sin(3 * w)
    y[:skip] = VOCM + 0.3                         # the filling transient, which skip drops
    t, vo, sm = synth(y)
    write_wrdata(os.path.join(d, "thd.dat"), t, vo, sm)
    write_log(d, {"vdd": VDD, "nfft": n, "cycles": cyc, "skip": skip})


def test_thd_post(tmp_path):
    thd_case(tmp_path, 2.5e-4, 0.25e-3 / 2)
    rc, f, _, err = post("thd_post.py", tmp_path)
    assert rc == 0, err
    assert f["vpp"] == pytest.approx(0.5, rel=1e-5)
    assert f["hd2_db"] == pytest.approx(-60.0, abs=1e-3)
    assert f["hd3_db"] == pytest.approx(-66.0206, abs=1e-3)
    assert f["thd_db"] == pytest.approx(10 * math.log10(1e-6 + 0.25e-6), abs=1e-3)


def test_thd_post_short_record_fails(tmp_path):
    thd_case(tmp_path, 1e-4, 1e-4)
    with open(tmp_path / "run.log", "a") as fh:
        fh.write("meta nfft 1024\n")              # now given twice: garbled
    assert_fails("thd_post.py", tmp_path)
    thd_case(tmp_path, 1e-4, 1e-4, n=256)
    write_log(tmp_path, {"vdd": VDD, "nfft": 512, "cycles": 13, "skip": 8})  # 512 > samples
    assert_fails("thd_post.py", tmp_path)


@pytest.mark.parametrize("skip", [1, 2, 5])
@pytest.mark.parametrize("even_mv,odd_mv", [(30.0, -10.0), (-10.0, 30.0), (10.0, -30.0)])
def test_offset_post_parities(tmp_path, skip, even_mv, odd_mv):
    # y[n] is period n: even periods at even_mv, odd at odd_mv; sample 0 is far off and dropped
    y = VOCM + np.where(np.arange(10) % 2 == 0, even_mv, odd_mv) / 1000
    y[0] = VOCM + 0.5
    t, vo, sm = synth(y)
    write_wrdata(str(tmp_path / "offset.dat"), t, vo, sm)
    write_log(tmp_path, {"vdd": VDD, "vocm": VOCM, "skip": skip})
    rc, f, _, err = post("offset_post.py", tmp_path)
    assert rc == 0, err
    assert f["vos_even_mv"] == pytest.approx(even_mv, abs=1e-5)
    assert f["vos_odd_mv"] == pytest.approx(odd_mv, abs=1e-5)
    assert f["vos_mv"] == pytest.approx(even_mv if abs(even_mv) >= abs(odd_mv) else odd_mv,
                                        abs=1e-5)
    assert f["fs2_mv"] == pytest.approx((even_mv - odd_mv) / 2, abs=1e-5)


def test_offset_post_needs_two_samples(tmp_path):
    y = np.full(5, VOCM + 0.002)
    t, vo, sm = synth(y)
    write_wrdata(str(tmp_path / "offset.dat"), t, vo, sm)
    write_log(tmp_path, {"vdd": VDD, "vocm": VOCM, "skip": 4})
    assert_fails("offset_post.py", tmp_path)


@pytest.mark.parametrize("script,data", [
    ("func_post.py", "func.dat"), ("step_post.py", "step_1.dat"), ("thd_post.py", "thd.dat"),
    ("settle_post.py", "settle.dat"), ("offset_post.py", "offset.dat")])
def test_posts_fail_on_missing_or_garbled(tmp_path, script, data):
    # no run.log, no data
    assert_fails(script, tmp_path)
    # a run.log with every key but no data file
    write_log(tmp_path, {"vdd": VDD, "fs": FS, "coef": "0,1,3,7,3,1,0", "cf": 6, "tones": "1e5",
                         "amps": "0.1", "skip": 2, "nprog": 1, "coef_1": "0,1,3,7,3,1,0", "cf_1": 6,
                         "tstep_1": 3e-6, "step_1": 0.1, "nfft": 256, "cycles": 13, "vocm": VOCM,
                         "tol": 0.5e-3, "holds": "1e-6:2e-6",
                         "tfit": 1e-6, "tclosed": 193.75e-9})
    assert_fails(script, tmp_path)
    # a data file cut in the middle of a row
    t, vo, sm = synth(np.full(300, VOCM))
    write_wrdata(str(tmp_path / data), t, vo, sm)
    with open(tmp_path / data, "a") as fh:
        fh.write(" 1.0e-3 0.6 1.0e-3\n")
    assert_fails(script, tmp_path, "3 columns, expected 4")


def test_posts_fail_without_signoff_dir():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "benches/post/offset_post.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and " = " not in r.stdout


# ---- Supply rejection ---------------------------------------------------------------------------


def test_tone_known_amplitude_and_bin():
    n = 20
    k = np.arange(n)
    y = 0.6 + 3e-4 * np.sin(2 * np.pi * 7 * k / n + 0.3) + 1e-3 * np.cos(2 * np.pi * 2 * k / n)
    assert m.tone(y, 7) == pytest.approx(3e-4, rel=1e-9)
    assert m.tone(y, 2) == pytest.approx(1e-3, rel=1e-9)
    assert m.tone(y, 1) == pytest.approx(0, abs=1e-15)
    alt = 0.6 + 2e-4 * (-1.0) ** k                 # the bin at N/2 counts once
    assert m.tone(alt, 10) == pytest.approx(2e-4, rel=1e-9)
    for bad in (0, 11, 2.5, -1):
        with pytest.raises(m.MeasureError):
            m.tone(y, bad)


def psrr_case(d, a_out, cyc=1, vrip=0.01, n=20, skip=8):
    k = np.arange(n + skip + 3)
    y = VOCM + 2e-3 + a_out * np.sin(2 * np.pi * cyc * k / n + 1.0)
    y[:skip] = VOCM + 0.2                         # the filling transient, which skip drops
    t, vo, sm = synth(y)
    write_wrdata(os.path.join(d, "psrr.dat"), t, vo, sm)
    write_log(d, {"vdd": VDD, "vrip": vrip, "frip": 1e5, "nfft": n, "cycles": cyc, "skip": skip})


@pytest.mark.parametrize("cyc,a_out,db", [(1, 1e-4, 40.0), (7, 1e-5, 60.0), (3, 5e-3, 6.0206)])
def test_psrr_post(tmp_path, cyc, a_out, db):
    psrr_case(tmp_path, a_out, cyc=cyc)
    rc, f, _, err = post("psrr_post.py", tmp_path)
    assert rc == 0, err
    assert f["psrr_db"] == pytest.approx(db, abs=1e-3)
    assert f["out_uv"] == pytest.approx(a_out * 1e6, rel=1e-4)


def test_psrr_post_bad_input_fails(tmp_path):
    psrr_case(tmp_path, 1e-4)
    write_log(tmp_path, {"vdd": VDD, "vrip": 0, "nfft": 20, "cycles": 1, "skip": 8})
    assert_fails("psrr_post.py", tmp_path)        # no ripple
    write_log(tmp_path, {"vdd": VDD, "vrip": 0.01, "nfft": 20, "skip": 8})
    assert_fails("psrr_post.py", tmp_path)        # no cycles
    write_log(tmp_path, {"vdd": VDD, "vrip": 0.01, "nfft": 40, "cycles": 1, "skip": 8})
    assert_fails("psrr_post.py", tmp_path)        # record longer than the run
    os.remove(tmp_path / "psrr.dat")
    write_log(tmp_path, {"vdd": VDD, "vrip": 0.01, "nfft": 20, "cycles": 1, "skip": 8})
    assert_fails("psrr_post.py", tmp_path)        # no waveforms
