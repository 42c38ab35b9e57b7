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
  1's output sits at VDD - V_SG (0.6..1.0 V). Buffer >= 68 dB and summer >= 78 dB at every corner in
  both modes; phase margin >= 64 degrees.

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
- Open: a smaller or drain-bootstrapped input pair (with the op-amp's gain work), or larger slots.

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

- Seen: noise bench (estimate, schematic) with the corrected estimate: 167.8 uVrms fast, 178.0 slow at
  tt; 197.6 / 205.5 at ff_hot (limit 150). Terms at tt fast: bank buffers 109, summer 109, tap sampling
  42, flicker 29, hold slots 28, CF reset 26, read switches 14.
- Cause: the op-amps' noise is about 1.4x the plan's kT/Cc budget in each: in the buffer the input
  pair, the fold sinks, the nulling MOS, the second stage and the bias devices share it; in the summer
  the input pair's thermal (46) and 1/f (41) and the second stage with its nulling MOS (55).
- Attempt 1: buffer Cc 6 pF (tail 10 units): buffers 103 -> 94 uV, but a read no longer settled in
  87.5 ns (read loss 3.3%). Attempt 2: fold sinks at 1 um: 1 uV better fast, worse slow. Not kept.
- Levers left: a larger Cc with more gm (power headroom ~0.25 mW at tt), a quieter nulling device,
  decoupling on the bias lines, a longer summer input pair for 1/f.
