"""Collect the bank buffers' loop runs at the supply and temperature crossings into buf_pm.csv.

    python3 doc/results/buf_record.py LABEL RUN_FOLDER...

Each RUN_FOLDER is one run of the ac_buf bench (make records-buf: slow, typical and fast devices,
each at 1.14 and 1.32 V and -40 and 85 C, both modes, all six load configurations). Its corner is
read from the first line that signoff writes into run.sp ("* run at ss, 1.14 V, -40 C, ..."), its
mode from the deck's last `.param hs=`, its cases from the loop files through
benches/post/loop_post.py. Writes buf_pm.csv next to this script, a row per run (the worst phase
margin with its level, buffer and load, the worst gain margin, the least DC gain), and prints the
worst phase margin of all; the file is generated: do not edit it.
"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches", "post"))
import loop_post as lp  # noqa: E402
import measure as m  # noqa: E402

HEAD = re.compile(r"^\* run at (tt|ss|ff|sf|fs), ([0-9.]+) V, (-?[0-9.]+) C\b")
HS = re.compile(r"^\.param hs=([0-9.]+)\s*$")
ORDER = {"ss": 0, "tt": 1, "ff": 2, "sf": 3, "fs": 4}
FIELDS = ["process", "vdd_v", "temp_c", "hs", "pm_deg", "pm_level_v", "pm_buffer", "pm_load_cu",
          "fc_mhz", "gm_db", "gain_db", "cases"]


def corner(path):
    """(process, vdd, temp, hs) of a run from its run.sp."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"{path}: no such file")
    with open(path) as fh:
        lines = fh.read().splitlines()
    mm = HEAD.match(lines[0]) if lines else None
    if not mm:
        raise m.MeasureError(f"{path}: first line is not signoff's corner line")
    hs = [HS.match(x).group(1) for x in lines if HS.match(x)]
    if not hs:
        raise m.MeasureError(f"{path}: no .param hs")
    return mm.group(1), float(mm.group(2)), float(mm.group(3)), float(hs[-1])


def one(d):
    proc, vdd, temp, hs = corner(os.path.join(d, "run.sp"))
    cases = lp.results(d)
    worst = min(cases, key=lambda c: c["pm_deg"])
    gms = [c["gm_db"] for c in cases if c["gm_db"] is not None]
    return {"process": proc, "vdd_v": vdd, "temp_c": temp, "hs": int(hs), "pm_deg": worst["pm_deg"],
            "pm_level_v": worst["level"], "pm_buffer": worst["buffer"],
            "pm_load_cu": worst["load_cu"], "fc_mhz": worst["fc_hz"] / 1e6,
            "gm_db": min(gms) if gms else float("nan"),
            "gain_db": min(c["gain_db"] for c in cases), "cases": len(cases)}


def main(label, dirs, out=os.path.join(HERE, "buf_pm.csv")):
    if not dirs:
        raise m.MeasureError("no run folders")
    recs = sorted((one(d) for d in dirs),
                  key=lambda r: (ORDER[r["process"]], r["vdd_v"], r["temp_c"], r["hs"]))
    keys = [(r["process"], r["vdd_v"], r["temp_c"], r["hs"]) for r in recs]
    if len(set(keys)) != len(keys):
        raise m.MeasureError("two runs at the same process, supply, temperature and mode")
    m.write_record(out, "doc/results/buf_record.py", label, FIELDS, recs)
    return recs


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: buf_record.py LABEL RUN_FOLDER...")
    try:
        recs = main(sys.argv[1], sys.argv[2:])
    except m.MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    w = min(recs, key=lambda r: r["pm_deg"])
    print(f"buf_pm_crossings = {w['pm_deg']:.4g} deg ({w['process']} {w['vdd_v']} V "
          f"{w['temp_c']:g} C hs={w['hs']}, {w['pm_level_v']} V, buffer {w['pm_buffer']}, "
          f"{w['pm_load_cu']} Cu) over {len(recs)} runs")
