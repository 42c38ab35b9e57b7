"""Collect the supply-rejection runs (records/dabtapfilter.records.toml, bench psrr) into psrr.csv.

    python3 doc/results/psrr_record.py LABEL RUN_FOLDER...

Each RUN_FOLDER is one run of the psrr bench (it holds run.log with the deck's meta lines and
post.log with psrr_db and out_uv). LABEL names the run in the file's first line. Writes psrr.csv
next to this script, a row per run in frequency order; the file is generated: do not edit it.
"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches", "post"))
import measure as m  # noqa: E402


def post_figures(path):
    """{name: value} of a post.log; every non-empty line must be `name = number`."""
    out = {}
    with open(path) as fh:
        for line in fh:
            if not line.strip():
                continue
            mm = re.match(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$", line.strip())
            if not mm:
                raise m.MeasureError(f"{path}: unparsed line {line.strip()!r}")
            out[mm.group(1)] = float(mm.group(2))
    return out


def one(d):
    meta = m.read_meta(os.path.join(d, "run.log"))
    f = post_figures(os.path.join(d, "post.log"))
    for k in ("psrr_db", "out_uv"):
        if k not in f:
            raise m.MeasureError(f"{d}: no {k} in post.log")
    return {"run": os.path.basename(os.path.normpath(d)), "frip_hz": m.meta_float(meta, "frip"),
            "vrip_v": m.meta_float(meta, "vrip"), "out_uv": f["out_uv"], "psrr_db": f["psrr_db"]}


def main(label, dirs, out=os.path.join(HERE, "psrr.csv")):
    if not dirs:
        raise m.MeasureError("no run folders")
    recs = sorted((one(d) for d in dirs), key=lambda r: r["frip_hz"])
    m.write_record(out, "doc/results/psrr_record.py", label,
                   ["run", "frip_hz", "vrip_v", "out_uv", "psrr_db"], recs, digits=6)
    return recs


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: psrr_record.py LABEL RUN_FOLDER...")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (m.MeasureError, OSError) as e:
        sys.exit(f"psrr_record.py: {e}")
