"""Tests of the model's long records (model/records.py) on signals with known answers."""

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import dabtap as d  # noqa: E402
import records as r  # noqa: E402


def params_file(tmp_path, **over):
    p = d.Params.ideal(**over)
    raw = {}
    for k, v in p.__dict__.items():
        raw[k] = list(v) if isinstance(v, tuple) else ("inf" if v == math.inf else v)
    doc = {"run": "test", "corner": "tt", "mode": "fast", "params": raw}
    path = tmp_path / "p.json"
    path.write_text(json.dumps(doc))
    return path, doc


def test_load_params_round_trip(tmp_path):
    path, _ = params_file(tmp_path, c_bus_f=20e-15, tau_sum_s=2e-8)
    p, head = r.load_params(path)
    assert p.c_bus_f == 20e-15 and p.sum_gain_db == math.inf and head["corner"] == "tt"


def test_load_params_missing_or_garbled_fails(tmp_path):
    path, doc = params_file(tmp_path)
    del doc["params"]["c_bus_f"]
    path.write_text(json.dumps(doc))
    with pytest.raises(r.RecordError):
        r.load_params(path)
    path.write_text("{not json")
    with pytest.raises(r.RecordError):
        r.load_params(path)
    path, doc = params_file(tmp_path)
    del doc["run"]
    path.write_text(json.dumps(doc))
    with pytest.raises(r.RecordError):
        r.load_params(path)
    with pytest.raises(r.RecordError):
        r.load_params(tmp_path / "none.json")


def test_fundamental_and_sfdr_known_answer():
    n, m = 1024, 37
    k = np.arange(n)
    y = 0.3 * np.sin(2 * np.pi * m * k / n) + 0.003 * np.sin(2 * np.pi * 3 * m * k / n) + 0.5
    assert r.fundamental(y, m) == pytest.approx(0.3, rel=1e-9)
    assert r.sfdr_db(y, m) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(r.RecordError):
        r.fundamental(y, n // 2)


def test_level_sweep_ideal_and_with_distortion():
    # ideal model: no gain error; a summer cubic term a3 compresses the tone: HD3 of a cubic
    # a3 w^3 on a tone of peak A is a3 A^3 / 4 against the fundamental A (1 + 3/4 a3 A^2), gain
    # error 3/4 a3 A^2
    p = d.Params.ideal()
    rows = r.level_sweep(p, levels=(0.5,), n=512)
    assert abs(rows[0][3]) < 1e-9
    a3 = -0.2
    q = d.Params.ideal(sum_a3_per_v2=a3)
    (vpp, thd, sndr, gerr), = r.level_sweep(q, levels=(0.5,), n=512)
    amp = 0.25
    fund = 1 + 0.75 * a3 * amp ** 2
    assert thd == pytest.approx(20 * math.log10(abs(a3) * amp ** 2 / 4 / fund), abs=0.01)
    assert gerr == pytest.approx(0.75 * a3 * amp ** 2 * 100, rel=0.02)
    assert sndr == pytest.approx(-thd, abs=0.1)


def test_freq_sweep_follows_the_fir():
    p = d.Params.ideal()
    rows = r.freq_sweep(p, cycles=(3, 101, 203), n=512)
    for f, m, g, i, e, _ in rows:
        assert abs(e) < 1e-9
    # a single-pole summer that leaves a part of each step shows as a loss that the ideal has not
    q = d.Params.ideal(tau_sum_s=40e-9)
    rows = r.freq_sweep(q, cycles=(3,), n=512)
    assert rows[0][4] < -0.01
    with pytest.raises(r.RecordError):
        r.freq_sweep(p, cycles=(128,), n=512)
