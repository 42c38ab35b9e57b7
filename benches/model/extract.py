"""Model bench: the model's parameters from the block simulations' logs (benches/model/model_bench.py).

Each function takes what one block deck printed (its run.log as text, or numbers parsed from it)
and returns parameters of model/dabtap.py's Params, in its units. A missing, garbled or impossible
input raises ExtractError: a parameter that can't be extracted fails the bench, it never becomes 0.

    figures(text, names)     the lines "name = number" of a log, for the names asked
    read_pairs(text)         readloss's per-pair lines: the read loss and the read TG's injection
    read_params(...)         alpha -> c_bus_f, the mean injection -> read_inj_v, the follower's
                             unfinished part of a read -> tau_buf_s, its offset on the tap
    buf_gains, sum_gains     ac_buf's / ac_sum's small-signal open-loop gains against level
    gain_poly(levels, gains_db, beta)
                             a closed loop's gain against level from its open-loop gain a(v):
                             e(w) = integral_0^w dv / a(v) is what the input lacks, so with
                             1/a(v) = b0 + b1 v + b2 v^2 (least squares) and feedback factor beta,
                             w (1 + b0/beta) + b1 w^2 / (2 beta) + b2 w^3 / (3 beta) = w_ideal, i.e.
                             to first order a2 = -b1 / (2 beta), a3 = -b2 / (3 beta) and the linear
                             gain 1 / (1 + b0/beta); returns (gain_db at v = 0, a2, a3)
    loop_tau(fc)             a single pole with the loop's crossover: tau = 1 / (2 pi fc)
    read_levels(text), read_path_poly(levels, q)
                             the read path's gain against level: a tap section's held voltage q
                             against the level u of a bus that a follower reads, a cubic fit
                             q = c0 + c1 u + c2 u^2 + c3 u^3 -> a2 = c2/c1, a3 = c3/c1
    plate_b(taps, h)         per tap, the negative path's charge over the positive one, less 1,
                             over the sections that |h_k| enables (arr deck's C_pos, C_neg)
    noise_params(...)        noise.sp's terms (default programme) per tap: a term over
                             sqrt(sum (h_k/CF)^2), the flicker over sqrt(3.25)
"""

import math
import re

import numpy as np

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
K_BOLTZMANN = 1.380649e-23


class ExtractError(ValueError):
    """A parameter that the logs do not give."""


def _num(text, what):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise ExtractError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(v):
        raise ExtractError(f"{what}: not finite: {text!r}")
    return v


def figures(text, names):
    """{name: value} for each of names, from the lines 'name = number' of a log (ngspice echo, a
    post script's print). A name missing, or printed twice with different values, fails."""
    out = {}
    for line in text.splitlines():
        mt = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUM + r")\s*$", line)
        if not mt or mt.group(1) not in names:
            continue
        name, v = mt.group(1), _num(mt.group(2), mt.group(1))
        if name in out and out[name] != v:
            raise ExtractError(f"{name} printed twice ({out[name]}, {v})")
        out[name] = v
    for name in names:
        need(out, name)
    return out


def need(figs, name):
    if name not in figs:
        raise ExtractError(f"no figure {name}")
    return figs[name]


# ---- the hold bank's reads (readloss deck) ---------------------------------------------------

_PAIR = re.compile(r"info: read pair (\d+): slot 0 loses (" + NUM + r") V of (" + NUM
                   + r") V, slot 1 (" + NUM + r") V of (" + NUM + r") V: (" + NUM + r") %")


def read_pairs(text, npairs=6):
    """[(frac, inj)] for each read pair of the readloss deck: frac = the part of (slot - bus) that a
    read takes (the two slots' losses' difference over their differences' difference), inj = the
    part common to both slots' losses, V (the read TG's injection takes it from the slot)."""
    pairs = {}
    for mt in _PAIR.finditer(text):
        k = int(mt.group(1))
        da, xa, db, xb = (_num(mt.group(i), "read pair") for i in (2, 3, 4, 5))
        if xa == xb:
            raise ExtractError(f"read pair {k}: both slots equally far from their bus")
        pairs[k] = ((da - db) / (xa - xb), (da + db) / 2)
    if sorted(pairs) != list(range(npairs)):
        raise ExtractError(f"read pairs {sorted(pairs)}, expected 0..{npairs - 1}")
    return [pairs[k] for k in range(npairs)]


def read_params(pairs, settle_pct, res_mv, c_hold_f, read_window_s):
    """(c_bus_f, read_inj_v, tau_buf_s, tap_offset_v) from the readloss deck.

    alpha is the mean loss of the pairs; C_bus = alpha C_H / (1 - alpha). The slot keeps -inj of
    each read (the model adds read_inj_v to the slot). The follower's unfinished part r of a read
    (settle_pct, % of the step at the tap's sample) is that of one pole over the read window:
    tau = T_read / ln(1/r). res_mv: the tap's sample less its slot, the follower's offset and the
    tap switches' injection together."""
    if not pairs:
        raise ExtractError("no read pairs")
    alpha = float(np.mean([f for f, _ in pairs]))
    if not 0 < alpha < 0.5:
        raise ExtractError(f"read loss {alpha:.4g}: not a share of the slot")
    inj = float(np.mean([i for _, i in pairs]))
    r = settle_pct / 100
    if r < 0 or r >= 1:
        raise ExtractError(f"settle_pct {settle_pct}: not a part of the step")
    tau = 0.0 if r < 1e-9 else read_window_s / math.log(1 / r)
    if c_hold_f <= 0 or read_window_s <= 0:
        raise ExtractError("C_H and the read window must be positive")
    return alpha * c_hold_f / (1 - alpha), -inj, tau, res_mv * 1e-3


# ---- open-loop gains against level (ac_buf, ac_sum decks) -------------------------------------

_ACSUM = re.compile(r"info: VSET (" + NUM + r") V: open-loop gain (" + NUM + r") dB, loop crossover ("
                    + NUM + r") Hz, phase margin (" + NUM + r") deg")


def buf_gains(cases, buf, load_cu):
    """[(level V, gain dB, unity-gain Hz)] of follower buf ('e' or 'o') with load_cu Cu on its
    output, from the ac_buf run's cases (benches/post/loop_post.py, results)."""
    out = [(c["level"], c["gain_db"], c["fc_hz"]) for c in cases
           if c["buffer"] == buf and c["load_cu"] == load_cu]
    if len({r[0] for r in out}) < 3 or len(out) != len({r[0] for r in out}):
        raise ExtractError(f"buffer {buf}, {load_cu} Cu: levels {sorted(r[0] for r in out)}, "
                           "expected at least 3, each once")
    return sorted(out)


def sum_gains(text):
    """[(VOUT level V, gain dB, loop crossover Hz)] from the ac_sum deck."""
    out = [(_num(mt.group(1), "VSET"), _num(mt.group(2), "gain"), _num(mt.group(3), "fc"))
           for mt in _ACSUM.finditer(text)]
    if len(out) < 3:
        raise ExtractError(f"summer: {len(out)} levels, expected at least 3")
    return sorted(out)


def gain_poly(levels, gains_db, beta):
    """(gain_db at level 0, a2 per V, a3 per V^2) of a closed loop with feedback factor beta, from
    its open-loop small-signal gain gains_db at levels (V from the loop's reference)."""
    v = np.asarray(levels, float)
    g = np.asarray(gains_db, float)
    if len(v) < 3 or len(v) != len(g) or len(set(v.tolist())) < 3:
        raise ExtractError("gain against level: three distinct levels needed")
    if not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise ExtractError("gain against level: a gain is not a positive dB figure")
    if not 0 < beta <= 1:
        raise ExtractError(f"feedback factor {beta}")
    inv = 10 ** (-g / 20)
    b2, b1, b0 = np.polyfit(v, inv, 2)
    if b0 <= 0:
        raise ExtractError("gain against level: the fit's gain at the reference is not positive")
    return -20 * math.log10(b0), -b1 / (2 * beta), -b2 / (3 * beta)


_READ = re.compile(r"info: read level (" + NUM + r") V: section (" + NUM + r") V, follower (" + NUM
                   + r") V")


def read_levels(text, nmin=5):
    """[(level V from VCM, section's held voltage V, follower's output V)] from the read-path deck,
    in the order of level."""
    out = [tuple(_num(mt.group(i), "read level") for i in (1, 2, 3)) for mt in _READ.finditer(text)]
    if len(out) < nmin:
        raise ExtractError(f"read path: {len(out)} levels, expected at least {nmin}")
    if len({r[0] for r in out}) != len(out):
        raise ExtractError("read path: a level given twice")
    return sorted(out)


def read_path_poly(levels, q):
    """(gain, a2 per V, a3 per V^2) of the read path from the section's held voltage q at levels u:
    q = c0 + c1 u + c2 u^2 + c3 u^3 (least squares), gain c1, a2 = c2/c1, a3 = c3/c1 (the model's
    follower: VCM + g (u + a2 u^2 + a3 u^3))."""
    u = np.asarray(levels, float)
    y = np.asarray(q, float)
    if len(u) < 5 or len(u) != len(y) or len(set(u.tolist())) != len(u):
        raise ExtractError("read path: five distinct levels needed")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise ExtractError("read path: a value is not finite")
    c3, c2, c1, _ = np.polyfit(u, y, 3)
    if not 0.5 < c1 < 1.5:
        raise ExtractError(f"read path: gain {c1:.4g}, not a follower's")
    return c1, c2 / c1, c3 / c1


def loop_tau(fc_hz):
    """tau = 1 / (2 pi fc) of a single-pole loop that crosses unity at fc."""
    if not fc_hz > 0:
        raise ExtractError(f"crossover {fc_hz}: not positive")
    return 1 / (2 * math.pi * fc_hz)


def at_level(rows, level, tol=1e-6):
    """The row of rows [(level, ...)] at level."""
    for r in rows:
        if abs(r[0] - level) < tol:
            return r
    raise ExtractError(f"no row at level {level}")


# ---- the array (arr deck) --------------------------------------------------------------------

SECTIONS = (1, 2, 4)


def plate_b(taps, h):
    """Per tap k: (sum C_neg / sum C_pos - 1) over the sections that |h_k| enables (0 for h_k = 0).
    taps: {'kI': (C_pos, C_neg)} for k = 0..6, I = 0..2 (sections of 1, 2, 4 units)."""
    out = []
    for k, hk in enumerate(h):
        m = abs(int(hk))
        if m > 7:
            raise ExtractError(f"h[{k}] = {hk}: beyond 7 units")
        on = [i for i in range(3) if m >> i & 1]
        if not on:
            out.append(0.0)
            continue
        try:
            pos = sum(taps[f"{k}{i}"][0] for i in on)
            neg = sum(taps[f"{k}{i}"][1] for i in on)
        except KeyError as e:
            raise ExtractError(f"no capacitance of section {e.args[0]}") from None
        if pos <= 0 or neg <= 0:
            raise ExtractError(f"tap {k}: capacitance not positive")
        out.append(neg / pos - 1)
    return tuple(out)


# ---- noise (noise deck) ----------------------------------------------------------------------

_CAPS = re.compile(r"info: C\(1 Cu\) (" + NUM + r"), C\(2 Cu\) (" + NUM + r"), C\(4 Cu\) (" + NUM
                   + r"), C_H (" + NUM + r") F")


def hold_cap(text):
    """C_H at the corner, F, from the noise deck's capacitance line."""
    mt = _CAPS.search(text)
    if not mt:
        raise ExtractError("no capacitance line (C_H) in the noise deck's log")
    c = _num(mt.group(4), "C_H")
    if c <= 0:
        raise ExtractError(f"C_H {c}: not positive")
    return c


def noise_params(terms_uv, weights, kt):
    """(buf_noise_vrms, read_sw_noise_vrms, buf_flicker_vrms, sum_noise_vrms, temp_k) from the noise
    deck's terms in uVrms at VOUT (bank_buffers, read_switches, flicker, summer) for the default
    programme, its weights (sum (h_k/CF)^2 over the taps of 1, 3 and 7 Cu) and kT."""
    w2 = float(sum(weights))
    if w2 <= 0:
        raise ExtractError("noise weights: not positive")
    if kt <= 0:
        raise ExtractError("kT not positive")
    for k in ("bank_buffers", "read_switches", "flicker", "summer"):
        if k not in terms_uv:
            raise ExtractError(f"no noise term {k}")
        if terms_uv[k] < 0:
            raise ExtractError(f"noise term {k} negative")
    s = math.sqrt(w2)
    return (terms_uv["bank_buffers"] * 1e-6 / s, terms_uv["read_switches"] * 1e-6 / s,
            terms_uv["flicker"] * 1e-6 / math.sqrt(3.25), terms_uv["summer"] * 1e-6,
            kt / K_BOLTZMANN)
