"""Model bench: the behavioural model characterised at one corner, and held against the transistors.

A signoff command bench (signoff/dabtapfilter.toml, bench model): it runs once a corner, with
SIGNOFF_CORNER, _TEMP, _VDD, _SEED, _DIR, _HEADER (the corner's models) and _NETLIST (the blocks:
the coefficient array as extracted, the others schematic) set, and the project's root as its
working folder. Every deck it writes goes into its own folder under $SIGNOFF_DIR and includes the
header, the netlist and the kit's standard cells; nothing is read from another bench's run.

Block simulations (fast mode), each the block deck of the project named, run at this corner:
    arr       the array alone (benches/arr_ratio.sp): each section's positive and negative charge
              -> cu_f (the mean unit), plate_b_frac per tap of each programme
    readloss  a hold bank read by its follower into three taps (benches/readloss.sp)
              -> c_bus_f (mean read loss), read_inj_v, tau_buf_s (the follower's unfinished part of
              a read), tap_inj_v (the tap's sample less its slot)
    ac_buf    the followers with their hold bank and taps (benches/ac_buf.sp, its loop data read by
              benches/post/loop_post.py): follower E's open-loop gain with the 7 Cu tap at five
              slot levels -> buf_gain_db (and the open loop's own a2, a3, printed only)
    readpath  a follower reading a bus held at five levels into a 7 Cu tap, one read window
              (benches/model/readpath.sp): the section's held voltage against level, a cubic ->
              buf_a2_per_v, buf_a3_per_v2 (the read path's gain against level)
    ac_sum    the summer in S with the default programme's taps (benches/ac_sum.sp): open-loop gain
              at five output levels and the loop's crossover -> sum_gain_db, sum_a2_per_v,
              sum_a3_per_v2 (at the default programme's beta), tau_sum_s (scaled by 1/beta for
              another programme)
    noise     .noise of the followers at their taps and of the summer (benches/noise.sp and
              benches/post/noise_post.py) -> buf_noise_vrms, read_sw_noise_vrms,
              buf_flicker_vrms, sum_noise_vrms, c_hold_f, temp_k
Transistor step response (benches/model/step1.sp): the programme 0,-1,-1,-1,-1,-1,7 / 3 with the
step bench's fixture (benches/fixture.inc, prog.inc; the routed sequencer in d_cosim) and its tap
extraction (measure.taps_from_step).

Printed: tap_agree_pct (largest |model tap - transistor tap| in % of the coefficient sum),
sndr_db (the model's SNDR, default programme, coherent sine near fs/20 at 0.5 Vpp output, noise
drawn with a fixed seed), the parameters, and both sets of taps. Not simulated: the summer's and
the followers' slew rates (inf: the model does not slew), tap 0's injection (0: no block deck
samples VIN on a tap), the summing node's parasitic beyond the array's (c_sumn_f: the array's
coupling of the tap nodes to SUMN, from arr). Exits 1 when a simulation or a parse fails.
"""

import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import extract as ex  # noqa: E402
import measure  # noqa: E402
import noise_post  # noqa: E402
import arr_ratio_post  # noqa: E402
import loop_post  # noqa: E402
import dabtap  # noqa: E402

STEP_H, STEP_CF = (0, -1, -1, -1, -1, -1, 7), 3      # the taps row's worst programme
DEFAULT_H, DEFAULT_CF = (0, 1, 3, 7, 3, 1, 0), 6     # the block decks' programme, and the SNDR's
STEP_N0 = 10                 # the step bench's first programme: settled from period 9 on
STEP_V = 0.1
VCM, VOCM = 0.25, 0.6
TICK_FAST = 12.5e-9
SNDR_N = 4096
SNDR_VPP = 0.5
DECKS = {"arr": "benches/arr_ratio.sp", "readloss": "benches/readloss.sp",
         "ac_buf": "benches/ac_buf.sp", "ac_sum": "benches/ac_sum.sp", "noise": "benches/noise.sp"}
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# ngspice reports that void a run (the batch mode exits 0 after most of them)
FATAL = re.compile(r"^(Error|ERROR|error:)|Simulation interrupted|no simulations run|Timestep too small"
                   r"|doAnalyses:|aborted|Fatal|mismatched XSPICE/co-simulator", re.M)


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set")
    return v


def deck_body(path):
    """A block deck without its title line (the first line of a deck is its title)."""
    with open(os.path.join(ROOT, path)) as fh:
        lines = fh.read().split("\n")
    return "\n".join(lines[1:]).replace("$ROOT", ROOT)


def run_deck(name, body, head_lines=()):
    """Write run.sp in $SIGNOFF_DIR/name with the corner's header, the blocks, the kit's cells and
    body; run ngspice there; return its log. A run that fails raises BenchError."""
    d = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(d, exist_ok=True)
    deck = [f"model bench: {name} at {env('SIGNOFF_CORNER')}",
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}",
            f".include {os.path.join(env('PDK_ROOT'), STDCELLS)}"]
    deck += list(head_lines)
    deck.append(body)
    with open(os.path.join(d, "run.sp"), "w") as fh:
        fh.write("\n".join(deck) + "\n")
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    e = dict(os.environ, ROOT=ROOT)
    with open(os.path.join(d, "run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=log,
                            stderr=subprocess.STDOUT, env=e).returncode
    with open(os.path.join(d, "run.log"), errors="replace") as fh:
        text = fh.read()
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    print(f"info: {name}: ngspice exit {rc}, {time.time() - wall:.1f} s wall, {cpu:.1f} s CPU")
    if rc != 0:
        raise BenchError(f"{name}: ngspice exit {rc} (see {d}/run.log)")
    bad = FATAL.search(text)
    if bad:
        raise BenchError(f"{name}: ngspice reported '{bad.group(0)}' (see {d}/run.log)")
    return d, text


def block_params(h_step, cf_step):
    """Run the block decks; return (params for the step programme, params for the default
    programme, figures to print)."""
    figs = []
    # the array
    _, text = run_deck("arr", deck_body(DECKS["arr"]))
    taps, cfs = arr_ratio_post.capacitances(_meta(text))
    cu = (sum(p for p, _ in taps.values()) + sum(cfs.values())) / arr_ratio_post.NUNITS
    fb_step = ex.plate_b(taps, h_step)
    fb_def = ex.plate_b(taps, DEFAULT_H)
    figs += [("cu_ff", cu * 1e15)] + [(f"plate_b_{k}_pct", fb_step[k] * 100) for k in range(7)]
    # the sum of the tap nodes' coupling to SUMN (n2s: plate A held, plate B on VCM) over the
    # 21 sections' settings is that of the seven tap nodes three times over
    meta = _meta(text)
    c_sumn = sum(measure.meta_float(meta, f"c_{s}_n2s") for s in arr_ratio_post.TAPS) / 3
    figs.append(("c_sumn_ff", c_sumn * 1e15))
    # noise (and C_H, kT)
    d, text = run_deck("noise", deck_body(DECKS["noise"]))
    meta = _meta(text)
    plots = [noise_post.read_raw_ascii(os.path.join(d, f"noise_{j}.raw")) for j in range(4)]
    nf = dict(noise_post.figures(meta, plots))
    nf["read_switches"] = ex.figures(text, ["read_switches"])["read_switches"]
    c_hold = ex.hold_cap(text)
    vbuf, vrd, vflk, vsum, temp_k = ex.noise_params(nf, measure.meta_floats(meta, "weights", 3),
                                                   measure.meta_float(meta, "kt"))
    figs += [("c_hold_pf", c_hold * 1e12), ("buf_noise_uv", vbuf * 1e6),
             ("read_sw_noise_uv", vrd * 1e6), ("buf_flicker_uv", vflk * 1e6),
             ("sum_noise_uv", vsum * 1e6)]
    # the hold bank's reads
    _, text = run_deck("readloss", deck_body(DECKS["readloss"]))
    f = ex.figures(text, ["settle_pct", "res_mv"])
    pairs = ex.read_pairs(text)
    c_bus, read_inj, tau_buf, tap_off = ex.read_params(
        pairs, ex.need(f, "settle_pct"), ex.need(f, "res_mv"), c_hold,
        dabtap.TICKS_READ * TICK_FAST)
    figs += [("alpha_pct", c_bus / (c_hold + c_bus) * 100), ("c_bus_ff", c_bus * 1e15),
             ("read_inj_uv", read_inj * 1e6), ("tau_buf_ns", tau_buf * 1e9),
             ("tap_offset_mv", tap_off * 1e3)]
    # the followers' gain against level (follower E with the 7 Cu tap; the deck's loop data through
    # its post script's reader, which fails where the deck could not hold a class-AB gate)
    d, _ = run_deck("ac_buf", deck_body(DECKS["ac_buf"]))
    rows = ex.buf_gains(loop_post.results(d), "e", 7)
    buf_db, buf_a2, buf_a3 = ex.gain_poly([r[0] - VCM for r in rows], [r[1] for r in rows], 1.0)
    figs += [("buf_gain_db", buf_db), ("buf_ol_a2_per_v", buf_a2), ("buf_ol_a3_per_v2", buf_a3)]
    # the read path's gain against level (follower, tap switches, the section's sampling): the
    # model's follower terms, in place of the follower's open-loop ones above, which leave out
    # what the tap's switches inject as the level sets it
    _, text = run_deck("readpath", deck_body("benches/model/readpath.sp"))
    rows = ex.read_levels(text)
    # (its linear gain is printed, not used: the readloss deck's tap errors, from which tau_buf_s
    # comes, hold the level's linear part already, with the follower's lag)
    g_rd, buf_a2, buf_a3 = ex.read_path_poly([r[0] for r in rows], [r[1] for r in rows])
    figs += [("read_gain", g_rd), ("buf_a2_per_v", buf_a2), ("buf_a3_per_v2", buf_a3)]
    # the summer's gain against level, at the default programme's beta
    _, text = run_deck("ac_sum", deck_body(DECKS["ac_sum"]))
    ex.figures(text, ["gain_db", "pm_deg"])
    rows = ex.sum_gains(text)
    base = dict(vcm_v=VCM, vocm_v=VOCM, cu_f=cu, c_hold_f=c_hold, c_bus_f=c_bus, c_sumn_f=c_sumn,
                temp_k=temp_k, tick_s=TICK_FAST, buf_gain_db=buf_db, read_inj_v=read_inj,
                tap_inj_v=(0.0,) + (tap_off,) * 6, tau_buf_s=tau_buf, slew_buf_v_per_s=math.inf,
                slew_sum_v_per_s=math.inf, buf_a2_per_v=buf_a2, buf_a3_per_v2=buf_a3,
                buf_noise_vrms=vbuf, read_sw_noise_vrms=vrd, buf_flicker_vrms=vflk,
                sum_noise_vrms=vsum, sum_gain_db=math.inf, sum_a2_per_v=0.0, sum_a3_per_v2=0.0,
                tau_sum_s=0.0, plate_b_frac=fb_def)
    ib_def = dabtap.inv_beta(dabtap.Params.from_dict(base), np.array(DEFAULT_H), DEFAULT_CF)
    sum_db, sum_a2, sum_a3 = ex.gain_poly([r[0] - VOCM for r in rows], [r[1] for r in rows],
                                          1 / ib_def)
    tau_def = ex.loop_tau(ex.at_level(rows, VOCM)[2])
    base.update(sum_gain_db=sum_db, sum_a2_per_v=sum_a2, sum_a3_per_v2=sum_a3, tau_sum_s=tau_def)
    p_def = dabtap.Params.from_dict(base)
    ib_step = dabtap.inv_beta(p_def, np.array(h_step), cf_step)
    p_step = dataclasses.replace(p_def, plate_b_frac=fb_step, tau_sum_s=tau_def * ib_step / ib_def)
    figs += [("sum_gain_db", sum_db), ("sum_a2_per_v", sum_a2), ("sum_a3_per_v2", sum_a3),
             ("tau_sum_ns", tau_def * 1e9), ("inv_beta_default", ib_def)]
    return p_step, p_def, figs


def _meta(text):
    meta = {}
    for line in text.splitlines():
        fl = line.split()
        if fl and fl[0] == "meta":
            if len(fl) != 3:
                raise BenchError(f"garbled meta line {line!r}")
            meta[fl[1]] = fl[2]
    return meta


def programme_params(h, cf):
    """.param lines for benches/prog.inc: sign cs<k>, magnitude cm<k>, cfu."""
    parts = [f"cs{k}={1 if v < 0 else 0} cm{k}={abs(v)}" for k, v in enumerate(h)]
    return [".param " + " ".join(parts) + f" cfu={cf}"]


def transistor_taps(h, cf):
    """The transistor taps of programme (h, cf) from one step response, and the pre-step drift."""
    # the top, its sequencer (the routed netlist in d_cosim) and the drivers, with $ROOT (the compiled
    # sequencer's path in d_cosim) written
    # out: ngspice does not expand it, signoff does so only in the decks it writes itself
    d = os.path.join(env("SIGNOFF_DIR"), "step")
    os.makedirs(d, exist_ok=True)
    for name in ("dabtapfilter.spice", "seqdrv.spice", "seqdrv_cells.spice"):
        with open(os.path.join(ROOT, "src", name)) as fh:
            text = fh.read().replace("$ROOT", ROOT)
        with open(os.path.join(d, name), "w") as fh:
            fh.write(text)
    body = "\n".join([f".include {d}/dabtapfilter.spice",
                      f".include {d}/seqdrv.spice",
                      f".include {ROOT}/benches/fixture.inc",
                      f".include {ROOT}/benches/prog.inc",
                      f".include {ROOT}/benches/model/step1.sp"])
    d, text = run_deck("step", body, [".param hs=1", f".param n0={STEP_N0}"]
                       + programme_params(h, cf))
    meta = _meta(text)
    vdd = measure.meta_float(meta, "vdd")
    tstep = measure.meta_float(meta, "tstep")
    step = measure.meta_float(meta, "step")
    t, (vout, smp) = measure.read_wrdata(os.path.join(d, "step.dat"), 2)
    tn, y = measure.smp_samples(t, vout, smp, vdd)
    n0 = measure.first_after(tn, tstep)
    if n0 < 2:
        raise BenchError("no second sample before the step")
    return measure.taps_from_step(y, n0, step), (y[n0 - 1] - y[n0 - 2]) * 1e6


def agreement_pct(taps_model, taps_tr, h, cf):
    """Largest |model tap - transistor tap| in % of the coefficient sum sum|h|/CF."""
    scale = np.sum(np.abs(h)) / cf
    if scale == 0:
        raise BenchError("h all zero")
    a, b = np.asarray(taps_model, float), np.asarray(taps_tr, float)
    if a.shape != (7,) or b.shape != (7,) or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise BenchError("taps: seven finite values each needed")
    return float(np.max(np.abs(a - b)) / scale * 100)


def commit():
    """The project's commit, with '+changes' when the work tree differs from it."""
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return h + ("+changes" if dirty else "")


def seed():
    s = os.environ.get("SIGNOFF_SEED", "")
    return int(s) if s.strip().isdigit() else 1


def main():
    out = []
    p_step, p_def, figs = block_params(STEP_H, STEP_CF)
    out += figs
    taps_tr, pre_uv = transistor_taps(STEP_H, STEP_CF)
    taps_m = dabtap.step_taps(p_step, STEP_H, STEP_CF, step_v=STEP_V, x0_v=VCM - STEP_V / 2)
    agree = agreement_pct(taps_m, taps_tr, np.array(STEP_H), STEP_CF)
    err_tr = dabtap.tap_errors_pct(taps_tr, list(STEP_H), STEP_CF)
    err_m = dabtap.tap_errors_pct(taps_m, list(STEP_H), STEP_CF)
    out += [("pre_uv", pre_uv)]
    out += [(f"tap_err_tr_{k}_pct", err_tr[k]) for k in range(7)]
    out += [(f"tap_err_model_{k}_pct", err_m[k]) for k in range(7)]
    out += [("tap_err_tr_pct", float(np.max(np.abs(err_tr)))),
            ("tap_err_model_pct", float(np.max(np.abs(err_m))))]
    rng = np.random.default_rng(seed())
    sndr, m = dabtap.sndr_model(p_def, DEFAULT_H, DEFAULT_CF, out_vpp=SNDR_VPP, n=SNDR_N, rng=rng)
    sndr_clean, _ = dabtap.sndr_model(p_def, DEFAULT_H, DEFAULT_CF, out_vpp=SNDR_VPP, n=SNDR_N)
    out += [("sndr_cycles", m), ("sndr_noiseless_db", sndr_clean), ("sndr_db", sndr),
            ("tap_agree_pct", agree)]
    params = {f.name: getattr(p_def, f.name) for f in dataclasses.fields(p_def)}
    with open(os.path.join(env("SIGNOFF_DIR"), "model_params.json"), "w") as fh:
        json.dump({"generated_by": "benches/model/model_bench.py (signoff bench model); do not edit",
                   "run": f"model bench at {env('SIGNOFF_CORNER')}, commit {commit()}",
                   "corner": env("SIGNOFF_CORNER"), "mode": "fast",
                   "programme": {"h": list(DEFAULT_H), "cf": DEFAULT_CF},
                   "params": {k: (list(v) if isinstance(v, tuple) else
                                  (str(v) if isinstance(v, float) and math.isinf(v) else v))
                              for k, v in params.items()}}, fh, indent=1)
    return out


if __name__ == "__main__":
    try:
        figs = main()
        for name, value in figs:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite ({value})")
    except (BenchError, ex.ExtractError, measure.MeasureError, dabtap.ModelError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for name, value in figs:
        print(f"{name} = {measure.fmt(value)}")
