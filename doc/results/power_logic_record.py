"""Collect the logic-power runs (records/dabtapfilter.records.toml, bench power_logic) into
power_logic.csv.

    python3 doc/results/power_logic_record.py LABEL MODE=RUN_FOLDER...

MODE is fast or slow; each RUN_FOLDER is one run of the power_logic bench at that mode (its run.log
holds the deck's `p_logic_mw = ...` and `p_drv_mw = ...` lines, each once). The run's time is
taken from run.sp to run.log, the files' modification times (one thread a run). LABEL names the
runs in the file's first line. Writes power_logic.csv next to this script, fast before slow; the
file is generated: do not edit it.
"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches", "post"))
import measure as m  # noqa: E402

MODES = ("fast", "slow")
FIGURES = ("p_logic_mw", "p_drv_mw")


def figures(path):
    """{name: value} of the FIGURES lines of a run.log; each exactly once, a finite number."""
    found = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            for k in FIGURES:
                if line.startswith(k + " "):
                    mm = re.match(rf"^{k} = ([-+0-9.eE]+)\s*$", line)
                    if not mm:
                        raise m.MeasureError(f"{path}: unparsed line {line.strip()!r}")
                    if k in found:
                        raise m.MeasureError(f"{path}: {k} given twice")
                    found[k] = float(mm.group(1))
    for k in FIGURES:
        if k not in found:
            raise m.MeasureError(f"{path}: no {k} (the run did not complete)")
        if not found[k] > 0:
            raise m.MeasureError(f"{path}: {k} = {found[k]} is not a power drawn")
    return found


def one(mode, d):
    log = os.path.join(d, "run.log")
    f = figures(log)
    minutes = (os.path.getmtime(log) - os.path.getmtime(os.path.join(d, "run.sp"))) / 60
    return {"mode": mode, "run": os.path.basename(os.path.normpath(d)),
            "p_logic_mw": f["p_logic_mw"], "p_drv_mw": f["p_drv_mw"], "minutes": minutes}


def main(label, args, out=os.path.join(HERE, "power_logic.csv")):
    runs = {}
    for a in args:
        mode, sep, d = a.partition("=")
        if not sep or mode not in MODES or not d:
            raise m.MeasureError(f"not MODE=RUN_FOLDER with MODE fast or slow: {a!r}")
        if mode in runs:
            raise m.MeasureError(f"mode {mode} given twice")
        runs[mode] = one(mode, d)
    if not runs:
        raise m.MeasureError("no run folders")
    recs = [runs[k] for k in MODES if k in runs]
    m.write_record(out, "doc/results/power_logic_record.py", label,
                   ["mode", "run", "p_logic_mw", "p_drv_mw", "minutes"], recs)
    return recs


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: power_logic_record.py LABEL MODE=RUN_FOLDER...")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (m.MeasureError, OSError) as e:
        sys.exit(f"power_logic_record.py: {e}")
