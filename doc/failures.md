# dabtapfilter: design failures, with cause and fix

Each entry says what failed, in which run, why, and what was done. Open entries say so. Attempts at a
missed limit are numbered; a row that stays out of reach after three recorded attempts says so here
and stays printed as unmet in signoff/pending.

## F1. Hold-slot droop at ff_hot, 14x over the plan's budget (DR-12): out of reach after three attempts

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

## F2. Op-amp DC gain below 60 dB at the hot corners: fixed by a new topology

- Seen: ac_buf and ac_sum (schematic), first topology (PMOS pair, cascoded NMOS mirror load, NMOS
  common-source second stage): buffer 61.6 dB at tt fast but 45.5 dB at ff_hot fast and 35.5 dB at
  ff_hot slow; summer 63.4 dB at tt, 50.1 / 37.4 dB at ff_hot. The function row then missed at ff_hot
  (6.6% slow, 2.4% fast; the summer's loop gain of ~20 made a 5% gain error).
- Cause: the sg13_lv NMOS keeps only 15..30 of intrinsic gain at V_DS of 0.14..0.3 V (V_A ~ 1..2 V).
  The second stage's NMOS runs at V_dsat <= 0.1 V (DR-1), so stage 1's output sat at its V_GS (0.16 V
  at ff_hot, 0.24..0.28 V at tt), and the cascoded NMOS mirror under it left saturation.
- Attempts that failed: a fixed cascode bias, and one that tracks the node (ff_hot); an NMOS source
  follower between the stages (its shift follows the NMOS Vth, 0.13 V at ff_hot to 0.28 V at ss_cold,
  so the input device went into triode at ss_cold).
- Fix: a folded-cascode first stage (NMOS sinks at L = 2 um, NMOS cascodes, PMOS mirror at L = 2 um)
  driving a class-A PMOS common-source second stage with an NMOS sink at gm/Id ~ 19 (DR-1 kept): stage
  1's output sits at VDD - V_SG (0.6..1.0 V). In the sign-off run: buffer >= 68.2 dB and summer >= 77.3 dB
  at every corner in both modes; phase margin >= 62.5 degrees.

## F2a. Wide single fingers conduct far less than their width says

- Seen: with the new op-amp, a nulling MOS of one 100 um finger at L = 0.5 um gave Rz ~ 190 kOhm and a
  negative phase margin; one 100 um finger conducted about 1/300 of twenty 5 um fingers.
- Cause: the kit's PSP model (as run here) for a single very wide finger.
- Fix: every finger <= 10 um; mirror diodes take their mirror's finger width (unequal fingers had
  put M6 at 177 uA instead of 128 uA).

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
- Attempt 1: the follower's pair narrowed from 80 to 48 um: 40 fF of bus, 0.40% a read (readloss at
  tt; 0.42% at ff_hot), for ~5 uVrms more output noise at tt.
- Not built: bootstrapping the pair's drains (a PMOS cascode under each input device whose gate follows
  the tail): at ss_cold with a 0.14 V input the pair has only ~0.05 V of V_SD to spare. Without it the
  TGs and wiring alone make ~20 fF (~0.2%). Larger slots (20 pF) would halve the loss at twice the
  write switch (droop in volts unchanged) and 80 pF more MIM.
- Also seen at the slow corners (step at ss_cold and ss_hot, default programme): tap 1 reads 12..13%
  high and tap 3 2..3% low, as if part of a read passed into the next read of the same follower; the
  VB6 fix (F8) did not remove it at ss_cold. The readloss bench in the sign-off run shows why: 0.38%
  at tt and 0.43% at ff_hot, but 4.0% at ss_cold and 2.5% at ss_hot: at the slow corners the follower
  has not settled when the read ends, so the charge on its input pair's gate-source capacitance
  (~0.45 pF, bootstrapped only once the follower has settled) is not returned to the slot. Next: a
  faster follower at the slow corners (its falling output is limited by M6's current).

## F6. Bench faults met on the way (fixed)

- The whole-filter decks first assumed that period 0 starts 3.5 ticks after time 0; SMP showed 4.5
  (the first rising edge after reset starts period 0). Fixed in every deck.
- The step bench first ran its three programmes with `alterparam` and `reset`: ngspice restarts the
  circuit but not the d_cosim logic, so runs 2 and 3 had a dead sequencer (SMP stuck high). Fixed: one
  transient, the programme pins changed while RST_N is low between programmes.
- The settle bench placed the input's step and the second hold in absolute time, but the first hold
  stops the clock for 80 ticks: the step landed inside the held summing phase and a 2.4 mV kick looked
  like slow settling (440 ns). Fixed: every event after the first hold counts the 80 ticks.
- Noise bench: two sub-benches shared node names, which tied a follower's tap and the summing node to
  VCM (followers disagreed 55/26/166 nV/rtHz; slow mode read high); the summer term started at
  1/(2 pi T_S) and so dropped op-amp white and 1/f noise that nothing cancels; the tap switches' kT/C
  was counted twice. Fixed: unique names, the summer integrated from 1 kHz, the switch part taken out
  with a check that it is 0.5..1.2 kT/C.
- d_cosim with a 160-bit output port drove only 32 pins, from the wrong bits (ngspice's Icarus shim
  carries 32 bits a port). Fixed in the shell: ports of at most 32 bits.

## F7. Output noise above 150 uVrms: open

- Seen: noise bench (estimate, schematic) with the corrected estimate, before the VB6 and summer
  current changes: 167.8 uVrms fast, 178.0 slow at tt; 197.6 / 205.5 at ff_hot. In the sign-off run of
  the circuit as committed: 180.9 fast, 192.8 slow at tt, 151..222 over the corners (limit 150); terms
  at tt fast: bank buffers 118, summer 120, tap sampling 42, flicker 29, hold slots 28, CF reset 26,
  read switches 16. Between the runs at tt fast the total rose from 167.8 to 181.5 uVrms with the VB6
  diode at 2 units (F8), the only change between those two runs.
- Cause: the op-amps' noise is about 1.4x the plan's kT/Cc budget in each: in the buffer the input
  pair, the fold sinks, the nulling MOS, the second stage and the bias devices share it; in the summer
  the input pair's thermal (46) and 1/f (41) and the second stage with its nulling MOS (55).
- Attempt 1: buffer Cc 6 pF (tail 10 units): buffers 103 -> 94 uV, but a read no longer settled in
  87.5 ns (read loss 3.3%). Attempt 2: fold sinks at 1 um: 1 uV better fast, worse slow. Not kept.
- Levers left: a larger Cc with more gm (power headroom ~0.25 mW at tt), a quieter nulling device,
  decoupling on the bias lines, a longer summer input pair for 1/f.

## F8. The summer's settling had a slow tail (269 ns at tt)

- Seen: settle bench (schematic, tt fast) with the folded-cascode op-amp: the output was within 0.2 mV
  after 100 ns, then overshot by 1..1.4 mV and came back with a time constant of ~100 ns: 269 ns to
  0.5 mV. More summer current (40 units) or a smaller Cc moved it only to 240..260 ns.
- Cause: VB6, the gate line of the second stage's NMOS sink M6 (5..9 pF of gate), came from a
  quarter-unit diode (~13 kOhm): tau ~ 100 ns. The output's swing kicks VB6 through M6's gate-drain
  capacitance, and the loop can only partly hold the slow recovery.
- Fix: the VB6 diode at 2 units (20 uA fast): 141 ns at tt; with the summer's tail at 36 units and its
  folds at 2 units, 180.5 ns at ss_hot and 186.8 ns at ss_cold (the latter before the summer's current
  step). 4 units gave no more (146 ns at tt).

## F9. THD at the slow corners: open

- Seen: thd bench (schematic, fast mode): -75 dBc at tt, -64 at ff_hot, but -49 at ss_cold and -50 at
  ss_hot, nearly all HD2. The follower's headroom at the top of the input range is 0.28 V at ss_cold
  (bias-point run), so it is not the input pair's tail; the summer's settling tail (F8) was fixed and
  ss_cold stayed at -49.0 dBc. The followers' unfinished reads at the same corners (F5: read loss
  2.5..4%) are the likely cause.

## F10. The output drifts in a held summing phase at ff_hot: open

- Seen: settle bench (schematic) at ff_hot: after the step has settled (within 0.5 mV by ~120 ns),
  the output moves by about -0.6 mV/us, in both polarities, through the held summing phase; the final
  value, taken after the 80-tick hold, lies 0.5 mV (fast, 1 us) or ~5 mV (slow, 8 us) from the value
  at the converter's sampling instant, so the measured settling is 358 ns fast and 8.6 us slow. At tt,
  ss_cold and ss_hot it is 121..181 ns fast and 554..744 ns slow.
- Cause, probable: leakage into the floating summing node at 85 C (about 3.6 nA on CF = 6 pF), which the
  summer integrates; not yet traced to a device (the summer pair's gate, the switches' junctions).
- In normal operation the drift over one summing phase is ~0.1 mV; it is the held phase of the
  settling measurement that exposes it. Next: find the leaking device, and keep the hold long enough
  for settling and short enough against drift, or separate drift from settling in the measurement.
