# dabtapfilter: design failures, with cause and fix

Each entry says what failed, in which run, why, and what was done. Open entries say so. Attempts at a
missed limit are numbered; a row that stays out of reach after three recorded attempts says so here
and stays printed as unmet in signoff/pending.

## F1. Hold-slot droop at ff_hot, 12x over the plan's budget (DR-12): open

- Seen: `signoff sim signoff/dabtapfilter.toml droop --corner ff_hot` (schematic, slow-mode hold of
  24 us): 558 uV (0.36 V held against 0.14 V) and 625 uV (0.14 V against 0.36 V); tt: 5.5 uV. The
  plan's budget is 50 uV.
- Cause: off-state leakage of the write TG (10 um NMOS, sized for R_on <= 150 ohm, DR-8): about 500 uV
  of the 625; the four read TGs about 90 uV; the bottom-plate switches the rest (runs with one kind of
  switch shrunk to 0.15 um, in a scratch copy).
- Attempt 1 (longer channel, as the review proposed): write TG at L = 0.26 um gave 1815 uV, three
  times worse. A bias-point run of a 10 um NMOS with 0.22 V across it and its gate at 0 V, ff_hot:
  310 pA at L = 0.13 um, 1175 pA at 0.26 um, 1809 pA at 0.5 um, 1726 pA at 1 um: the kit's lv NMOS shows
  a strong reverse short-channel effect, so a longer L raises the leakage.
- Not yet tried: a T-switch (helps only when the slot sits above VCM, since only then does the
  switch's source move to VCM); a narrower write switch (DR-8's tracking distortion limits it).
- Effect on the binding rows: the error is (held - present input) x leakage; it bears on the
  function row in slow mode at ff_hot, which is measured at every corner.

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
