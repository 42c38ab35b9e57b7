"""Tests of benches/post/seq_edges_post.py: its expected-edge table, its edge finding and its
refusal of missing or garbled data."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import seq_edges_post as post  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "post" / "seq_edges_post.py"
TICK = 12.5e-9
PROG_A, PROG_B = post.PROGRAMMES


def on_at(name, n, prog=PROG_A):
    """The half ticks 0..79 of period n at which the switch is closed."""
    return [h for h in range(80) if post.switch_on(name, n, h, prog)]


def span(a, b):
    return list(range(a, b))


# ---- the table, typed in from the design notes, "Timing" (half ticks: x + 1/2 -> 2x + 1) -------------

def test_positive_tap_3_in_r2():
    # C3 = +7: main on [8.5, 16), reference BV off at 15.5 until 40.5, AV off [8, 16.5), BS [24.5, 40)
    assert on_at("AT30", 1) == span(17, 32)
    assert on_at("BV30", 1) == span(1, 31)
    assert on_at("BV30", 0) == span(0, 31)          # no earlier period: on from the release
    assert on_at("AV30", 1) == span(0, 16) + span(33, 80)
    assert on_at("BS30", 1) == span(49, 80)
    assert on_at("BT30", 1) == []


def test_bv_of_positive_tap_reopens_half_a_tick_into_the_next_period():
    assert not post.switch_on("BV30", 1, 0, PROG_A)
    assert post.switch_on("BV30", 1, 1, PROG_A)


def test_negative_tap_3():
    # C3 = -7: main BT [8.5, 16), reference AV off [15.5, 16.5), BV off from 8 until 40.5
    assert on_at("BT30", 1, PROG_B) == span(17, 32)
    assert on_at("AT30", 1, PROG_B) == []
    assert on_at("AV30", 1, PROG_B) == span(0, 31) + span(33, 80)
    assert on_at("BV30", 1, PROG_B) == span(1, 16)
    assert on_at("BS30", 1, PROG_B) == []           # CF = 0: no section joins


def test_disabled_section_idles():
    # C0 = 0: AV = BV on, the rest off, always
    for n in (0, 1):
        assert on_at("AV00", n) == span(0, 80) and on_at("BV00", n) == span(0, 80)
        assert on_at("AT00", n) == on_at("BT00", n) == on_at("BS00", n) == []


def test_tap_0_reads_vin_over_r1_to_r3():
    # C... tap 0 is 0 in the programmes; take +4 and -4
    plus = {"c": [4, 0, 0, 0, 0, 0, 0], "cf": 1}
    minus = {"c": [8 + 4, 0, 0, 0, 0, 0, 0], "cf": 1}
    assert on_at("AT02", 1, plus) == span(1, 48)
    assert on_at("BV02", 1, plus) == span(1, 47)
    assert on_at("AV02", 1, plus) == span(49, 80)
    assert on_at("BV02", 1, minus) == []            # off at 0, back at 40.5, off again at 0
    assert on_at("AV02", 1, minus) == span(0, 47) + span(49, 80)


def test_parity_mux():
    # period 1 (odd): even taps read the own (odd) bank -> MO; odd taps the even bank -> ME
    assert on_at("ME1", 1) == span(1, 16) and on_at("MO1", 1) == []
    assert on_at("MO2", 1) == span(1, 16) and on_at("ME2", 1) == []
    assert on_at("ME3", 0) == [] and on_at("MO3", 0) == span(17, 32)
    assert on_at("ME6", 0) == span(33, 48)


def test_writes_and_pointers():
    # bank 1 samples in period 1: BP10 off [23.5, 24.5), W10 off at 24, W11 on at 24.5
    assert on_at("BP10", 1) == span(0, 47) + span(49, 80)
    assert on_at("W10", 1) == span(0, 48)
    assert on_at("W11", 1) == span(49, 80)
    assert on_at("BP10", 0) == span(0, 80)          # not bank 1's period
    assert on_at("W00", 0) == span(1, 48)           # after the release, from the first falling edge
    assert [post.wptr(0, n, 0) for n in range(10)] == [0, 1, 1, 2, 2, 3, 3, 0, 0, 1]


def test_reads():
    # period 2 (even): bank 0 wrote x[0] into slot 0 and tracks in slot 1 (wptr 1):
    # R1 slot 0 (x[0] for tap 2), R2 slot 3, R3 slot 2; period 3: bank 1 (wptr 1) R1 slot 0
    assert on_at("R00", 2) == span(1, 16)
    assert on_at("R03", 2) == span(17, 32)
    assert on_at("R02", 2) == span(33, 48)
    assert on_at("R01", 2) == []
    assert on_at("R10", 3) == span(1, 16)


def test_summer_and_cf():
    # CF = 6: sections 1 and 2; XV, YV off [24, 40.5); XS, YO [24.5, 40); SMP [24, 39.5)
    assert on_at("XS1", 1) == span(49, 80) and on_at("YO2", 1) == span(49, 80)
    assert on_at("XV1", 1) == span(1, 48) and on_at("YV2", 1) == span(1, 48)
    assert on_at("XS0", 1) == [] and on_at("XV0", 1) == span(0, 80)
    assert on_at("LSR", 1) == span(1, 48) and on_at("LSS", 1) == span(49, 80)
    assert on_at("SMP", 1) == span(48, 79)
    # CF = 0: LSR stays on, LSS, XS, YO stay off
    assert on_at("LSR", 1, PROG_B) == span(0, 80)
    assert on_at("LSS", 1, PROG_B) == on_at("XS1", 1, PROG_B) == []


def test_buffer_refresh():
    # RFB: closed [24.5, 39.5) in every period whatever CF (the followers idle in S), open through
    # R1..R3 and at the first tick after a release; closed in reset
    assert on_at("RFB", 1) == span(49, 79)
    assert on_at("RFB", 0) == span(49, 79)
    assert on_at("RFB", 3, PROG_B) == span(49, 79)
    assert post.idle_on("RFB") and not post.idle_on("SMP")
    names = [name for name, _ in post.switch_table()]
    assert len(names) == 161 and names[159] == "SMP" and names[160] == "RFB"


# ---- edge finding ---------------------------------------------------------------------------------

def test_crossings_interpolate_and_tell_direction():
    t = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    v = np.array([0, 0, 1.2, 1.2, 0.3, 0.3])
    edges = post.crossings(t, v, 0.6)
    assert len(edges) == 2
    assert edges[0][1] == 1 and abs(edges[0][0] - 1.5e-9) < 1e-15
    assert edges[1][1] == -1 and abs(edges[1][0] - (3 + 0.6 / 0.9) * 1e-9) < 1e-15


def test_match_window():
    expected = [(10e-9, 1), (20e-9, -1)]
    assert post.match(expected, [(10.5e-9, 1), (20.5e-9, -1)], 3e-9)[1:] == ([], [])
    # too late, too early, or the wrong direction: missing and extra
    for found in ([(13.5e-9, 1), (20.5e-9, -1)], [(9.5e-9, 1), (20.5e-9, -1)], [(10.5e-9, -1), (20.5e-9, 1)]):
        _, missing, extra = post.match(expected, found, 3e-9)
        assert missing and extra


def bench_columns(shift=None, swap=None, glitch=None):
    """Waveforms as the bench would give them: CLK and RST_N as the deck drives them, each
    gate following its expected state 0.5 ns after the clock edge with a 0.2 ns ramp."""
    tck, vdd = TICK, 1.2
    rises = [3.25 * tck, 199.25 * tck]
    falls = [194.75 * tck]
    t_end = 282 * tck
    clk_edges = [((m + 1) * tck + half * tck / 2, 1 if half == 0 else -1)
                 for m in range(int(t_end / tck)) for half in (0, 1)]
    clk_edges = [edge for edge in clk_edges if edge[0] < t_end]
    rst_edges = [(t, 1) for t in rises] + [(t, -1) for t in falls]
    events, _ = post.timeline(clk_edges, sorted(rst_edges), t_end, post.PROGRAMMES)

    def wave(edges, start_high):
        x, y = [0.0], [vdd if start_high else 0.0]
        for t, d in edges:
            x += [t - 0.1e-9, t + 0.1e-9]
            y += [y[-1], vdd if d > 0 else 0.0]
        x.append(t_end)
        y.append(y[-1])
        return np.array(x), np.array(y)

    raw = {"clk": wave(clk_edges, False),
           "rst_n": wave([(t, d) for t, d in sorted(rst_edges)], False)}
    for node, switch, polarity in post.gate_nodes():
        edges = [(t + 0.5e-9, d * polarity) for t, d in post.expected_edges(switch, events)]
        if node == shift:
            edges = [(t + tck / 2, d) for t, d in edges]
        if node == glitch:
            edges = sorted(edges + [(1000e-9, 1), (1001e-9, -1)] if not post.idle_on(switch) else edges)
        raw[node.lower()] = wave(edges, post.idle_on(switch) == (polarity > 0))
    if swap:
        a, b = (name.lower() for name in swap)
        raw[a], raw[b] = raw[b], raw[a]
    grid = np.unique(np.concatenate([x for x, _ in raw.values()]))
    columns = {"time": grid, "vdd": np.full(grid.size, vdd)}
    for name, (x, y) in raw.items():
        columns[name] = np.interp(grid, x, y)
    return columns


@pytest.fixture(scope="module")
def clean():
    return post.check(bench_columns())


def test_clean_run_matches(clean):
    checks, mismatches, delays, notes = clean
    assert mismatches == 0, notes[:5]
    assert checks > 1000
    assert min(delays) == pytest.approx(0.5e-9, abs=0.02e-9)
    assert max(delays) == pytest.approx(0.5e-9, abs=0.02e-9)


def test_half_tick_shift_is_caught(clean):
    # AT31 (C3 = +7) closes at 8.5 and opens at 16 in each of the four periods and in the fifth,
    # cut by reset at 30.75, and stays open under C3 = -7: 10 edges, each one missing where it
    # is expected and found where it is not
    checks, mismatches, _, notes = post.check(bench_columns(shift="AT31"))
    assert checks == clean[0]
    assert mismatches == 20
    assert all("AT31" in note for note in notes)


def test_swapped_edges_are_caught():
    # a TG's gate and its complement swapped: every edge of both has the wrong direction
    _, mismatches, _, notes = post.check(bench_columns(swap=("W01", "W01_N")))
    assert mismatches > 0
    assert any("W01" in note for note in notes)


def test_glitch_is_caught():
    _, mismatches, _, notes = post.check(bench_columns(glitch="BS22"))
    assert mismatches == 2
    assert all("BS22" in note and "not expected" in note for note in notes)


# ---- a check that cannot run fails ------------------------------------------------------------

def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "checks =" not in done.stdout


@pytest.mark.parametrize("case", ["seq_garbled.dat", "seq_few_columns.dat"])
def test_garbled_file_fails(tmp_path, case):
    (tmp_path / post.DATA).write_text((CASES / case).read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "checks =" not in done.stdout


def test_no_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
