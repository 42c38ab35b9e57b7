# dabtapfilter: design failures, with cause and fix

Each entry says what failed, in which run, why, and what was done. Open entries say so. Attempts at a
missed limit are numbered; a row that stays out of reach after three recorded attempts says so here
and stays printed as unmet in signoff/pending.

## F1. Hold-slot droop at ff_hot, 12x over the plan's budget (DR-12): out of reach after three attempts

- Seen: `signoff sim signoff/dabtapfilter.toml droop --corner ff_hot` (schematic, slow-mode hold of
  24 us): 558 uV (0.36 V held against 0.14 V) and 625 uV (0.14 V against 0.36 V) with a 10 um write
  switch; tt: 5.5 uV. The plan's budget is 50 uV (the project's row hold_droop).
- Cause: off-state leakage of the write TG's NMOS (sized for R_on <= 150 ohm, DR-8): about 500 uV of
  the 625; the four read TGs about 90 uV; the bottom-plate switches the rest (runs with one kind of
  switch shrunk to 0.15 um, in a scratch copy). With its gate at 0 V and a slot at 0.14 V, the NMOS
  sees V_GS = -0.14 V at best: the signal range (0.15..0.35 V, the specification's) leaves no margin.
- Attempt 1 (longer channel, the review's proposal): write TG at L = 0.26 um: 1815 uV, three times
  worse. A bias-point run of a 10 um NMOS with 0.22 V across it and its gate at 0 V, ff_hot: 310 pA
  at L = 0.13 um, 1175 pA at 0.26 um, 1809 pA at 0.5 um, 1726 pA at 1 um: the kit's lv NMOS has a
  strong reverse short-channel effect, so a longer L raises the leakage.
- Attempt 2 (T-switch, the review's proposal): two write TGs in series (22 um each, for the same
  R_on), their middle node on VCM through a 1 um NMOS while the slot holds: 99 uV for a slot held at
  0.36 V (the slot-side switch's source moves to VCM, V_GS = -0.25 V), but 1027 uV for a slot at 0.14 V
  (the slot stays the source, V_GS = -0.14 V, and the switch is twice as wide). Not kept.
- Attempt 3 (narrower write switch): 5.5 um: 397 uV, but R_on at mid-range 269 ohm at ss_cold
  (write_ron row: 150) and an estimated tracking HD2 of -60 dBc (wtrack). Not kept.
- Kept: 11 um (R_on 135 ohm mid-range at ss_cold, meets DR-8): droop 688 uV at ff_hot (droop run). The row
  hold_droop stays in signoff/pending as out of reach with its best figure; the binding rows it bears
  on (function at ff_hot in slow mode) are measured at every corner.

## F2. Op-amp DC gain below 60 dB at the hot corners

- Seen: ac_buf and ac_sum (schematic): buffer 61.6 dB at tt fast but 45.5 dB at ff_hot fast and
  35.5 dB at ff_hot slow; summer 63.4 dB at tt, 50.1 / 37.4 dB at ff_hot.
- Cause: the sg13_lv NMOS keeps only 15..30 of intrinsic gain at V_DS of 0.14..0.3 V. The second
  stage's NMOS runs at V_dsat <= 0.1 V (DR-1), so stage 1's output node sits at its V_GS (0.17 V at
  ff_hot, 0.24..0.28 V at tt), and the cascoded NMOS mirror under that node leaves saturation.
- Fix so far: cascoded mirror load, input pair at L = 1 um, second stage at L = 2 um (tt 57.6 -> 61.6
  dB). A fixed cascode bias and a bias that tracks the node both failed at ff_hot.

## F3. Nulling resistor too large

- Seen: ac_buf, first sizing: a 4 um nulling MOS gave about 6 kOhm, a zero near 5 MHz; the loop gain
  flattened and crossed 0 dB at 74..135 MHz.
- Fix: the nulling MOS widened to 16 um (buffer) and 40 um (summer).

## F4. Bias mirror 18% high

- Seen: the bias cell at tt delivered 11.8 uA a unit instead of 10.
- Cause: DIBL: the mirror outputs sit at a higher V_DS than the NMOS diode.
- Fix: the input diode widened to 4.7 units; a unit carries 9.8 uA at tt.

## F5. Read loss 3x the plan's; the taps row misses on a late-tap programme (DR-6, second review S-1)

- Seen: `signoff sim ... readloss --corner tt`: a read takes 0.54% of the difference between the
  slot and the bus (54 fF of bus on 10 pF), against the plan's 0.18%. `signoff sim ... step --corner
  tt`: taps 0.54% (default programme), 0.94% (signed, -7 on tap 3), 2.01% (0, -1, -1, -1, -1, -1, 7
  over 3; tap 6 3.4% low) of the coefficient sum, against 1%.
- Cause: the follower's input pair (80 um PMOS) puts its gate-drain capacitance, about 40 fF, on the
  bus (half the pair's width: 34 fF of bus in all, scratch run); the read TGs' junctions add about
  1 fF each side, the unguarded wire 3 fF. The gate-source part is bootstrapped once the follower has
  settled, the gate-drain part is not: stage 1's output hardly moves. The bus keeps the last value
  read, so a sample loses most on the reads right after a step.
- Open: a smaller or drain-bootstrapped input pair (with the op-amp's gain work), or larger slots.
