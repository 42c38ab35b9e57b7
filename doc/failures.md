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
- Noise bench on the drawn array: every run errored ("the tap switches' part ... is 0 of kT/C"). The
  deck summed the tap switches' noise by device name (onoise_n.xarr2.xmmo1...), and the extracted
  array renumbers its devices, so the names read as nothing and the deck's own check refused the
  total. Fixed: the deck writes each .noise plot whole (ASCII raw, every device's density), and a
  post script (benches/post/noise_post.py, with tests) takes out every device of the tap's array
  instance, keeping the check (0.67..0.98 of the section's kT/C over the corners and modes, noise bench).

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
- Then (review finding R-1, F16): the real cause at the slow corners was the unscaled BV of the 4 Cu
  sections. With BV at 0.5 um per unit, the same thd deck at ss_cold (40 samples, before any
  amplifier change) read -64.9 dBc (HD2 -65.9), against -49.0: the finding removed about 16 dB of
  the HD2.

## F10. The output drifted in a held summing phase at ff_hot: fixed

- Seen: settle bench (schematic) at ff_hot: -0.6 mV/us through the held summing phase at both output
  levels; measured settling 358 ns fast and 8646 ns slow (the final value was taken after an 80-tick
  hold), against 121..181 ns and 554..744 ns at the other corners.
- Cause: gate tunnelling of the closed thin-oxide NMOS switches on the floating summing node (gate at
  VDD, channel at VCM). At ff_hot, default programme (a block run of the summer and the array held in
  S, a 0 V probe on every terminal): XS 2.39 nA (4 um per Cu), BS 0.52 nA, the summer input pair's
  gate 0.35 nA; every junction under 2 pA. At tt the leak is 11 times smaller.
- Fix: XS at 1 um per Cu (1.43 nA in all, -0.26 mV/us; phase margin 68.9 deg at ff_hot, was 70.0; the
  noise estimate within 1.7 uVrms of its old figures). The settle post script now times the step
  against the output's own trajectory, a line fitted over the held phase's late part, and prints the
  drift as its own figures (settle.drift_mv_us, and settle.drift_mv_s over one closed summing
  phase). The bench holds S in periods 5 and 10 for 32 ticks (was 10 and 19 for 80): the same
  figures (tt fast 119.8 / 120.3 ns, ff_hot fast 132.1 / 131.6 ns, ff_hot slow 557.7 / 550.6 ns,
  old / new deck) at half the run time. After the fix (settle runs, schematic array): ff_hot 131.6 ns
  fast and 550.6 ns slow, ss_hot 178.0 / 771.5 ns, ss_cold fast 163.3 ns, tt fast 120.3 ns.
- Left: the closed BS switches (0.52 nA) and the summer's input pair (0.35 nA) leak too; narrower BS
  is bound by DR-9 and the sum path's RC.

## F11. CF = 0 and reset left the summer integrating leakage (review finding R-5): fixed

- Seen: park bench without a DC path (ff_hot, slow mode): VOUT drifted -0.30 mV/us in reset and
  -0.26 mV/us with CF = 0, and would reach a rail in about 2 ms (the summer's operating point alone
  puts VOUT at 0.15 mV).
- Cause: C_LS alone closes the op-amp's loop when LSR is on; nothing sets its charge.
- Fix: RP1 700 kohm across C_LS and RP2 500 kohm from its summing-node plate to VSS (rhigh): VOUT =
  2.4 VCM = 0.60 V whenever LSR is on, with or without a clock. Park bench (ff_hot, 100 us): reset
  0.5988..0.6010 V, CF = 0 0.6004..0.6026 V, drifts 3e-6 and 3.5e-4 mV/us. A planted fault (the
  divider's foot on VDD) takes VOUT to 2.7 mV and fails the park rows (run on a patched copy).

## F12. Plate B's coupling to the summing node lightened positive taps (drawn array): fixed

- Seen: step bench at tt on the first extracted layout, whose plate-B lanes ran inside summing-node
  shields: every tap of the default programme about 1 % low (programme error 0.881 % against 0.488 %
  on the schematic), tap 4 2.3 % low.
- Cause: after a positive read BV opens and AV returns plate A to VCM while B floats; B's swing pushes
  C(B, SUMN) x (x - VCM) into the summing node, the parking loop moves it onto C_LS, and S leaves it
  there: the tap loses C(B, SUMN) / C_AB of its weight (46 fF and 65 fF on two sections).
- Fix: unshielded B lanes, routed past static nodes only: default programme 0.501 % (extracted).

## F13. The array's ratio row (arr_ratio) missed: five recorded attempts

- Seen: ratio bench (benches/arr_ratio.sp, extracted array): the negative path sets the figure, plate
  B's parasitic, 1.1..2.3 % of a section against DR-9's 0.2 % (the unit alone about 0.2 %, its
  switches about 0.2 %, every route about 0.065 fF per um, BT's channel about 1 fF per unit).
- Attempts (tt unless stated): 1. full top-plate contacts, lanes in SUMN shields: 0.308 %; 2. contact
  coverage 30: 0.259 %; 3. coverage 15 and SUMN patches under the spines: 0.250 % (0.278 % at
  ff_hot), withdrawn because the shields caused F12; 4. shields removed, bench corrected: 0.393 %
  (0.437 % at ff_hot); 5. lanes 0.3 um wide at 2.5 um pitch: 0.356 % (kept: 0.32..0.39 % over the
  corners).
- Open: shorter plate-B routes need another floorplan (lane-free 4 Cu sections in the centre columns)
  or a section whose B node is split per half with its own switch halves. The taps row, which the
  B parasitic enters through the signed programme, is measured on the extracted array.

## F14. A step in the middle of a read put a millivolt on tap 0 (step bench): fixed in the bench

- Seen: step bench at tt (schematic array, programmes 1 to 5): y[n0] about 1 mV off in every
  programme whatever the step's sign (tap 0 read 0.011 in the default programme, whose h_0 is 0; tap
  1 as much low), 0.45 % of the coefficient sum.
- Cause: the input's 500 ohm source charges the two write slots that track VIN (20 pF) with a time
  constant of about 15 ns, and their bottom plates' current kicks VCM through its 50 ohm source (4 mV
  at the peak). The step came in the middle of R2, and VCM was still 0.56 mV high when taps 3 and 4
  took their reference at the end of R2 (scratch run with VCM, VIN, the buses and the summing node
  saved). A scratch run with the VCM decap's channel at 2 um instead of 10 um changed nothing: the
  kick is the slots' current through the reference's source impedance, not the decap.
- Fix: the bench steps the input a quarter tick into its period n0, so the input has settled and the
  kick has decayed to ~20 uV before R1's reads take their reference. The sensitivity itself is real
  for fast inputs: VCM follows the slots' charging current, a linear error that the function row
  measures with its two tones.

## F15. The start of every whole-filter run lasts ten periods (bench fill)

- Seen: thd bench at ss_cold (48 periods): the output repeats itself one cycle later to within 121 uV
  at period 8, 10 uV at period 9 and 2 uV from period 10 on; a record from period 8 read -64.28 dBc
  against -63.60 from periods 10, 18 and 28. Offset run at tt: the samples settle by period 5.
- Cause: at time 0 every switch is closed (d_cosim drives its outputs low until reset arrives 0.4 ns
  later), so every slot is charged together with the buses; the write switches then open without
  bottom-plate sampling, 1.1..1.5 mV of their charge lands on the slots, and each slot keeps it
  until the sequencer writes it (up to 8 periods); the buses' read history takes a period or two more.
- Fix (benches): thd records from period 10; the step bench's first programme steps in period 10;
  the offset run samples periods 5 and 6.


## F16. The positive-read reference switch BV was not scaled with its section (review finding R-1): fixed

- Seen: taps at the slow corners (default programme 1.46 % at ss_hot, tap 3 low, tap 1 high) and HD2
  at ss_cold and ss_hot (thd -49 dBc), which the notes had put on the follower (F5, F9).
- Cause: in a positive read BV carries the section's whole charging current in series with AT and the
  mux; a fixed 0.5 um left the 4 Cu section (about 2.4 kohm x 4 pF) some 4.5 time constants of the
  87.5 ns read at ss_hot, through AT's signal-dependent on-resistance.
- Fix: BV at 0.5 um per unit, as BT and BS (its injection per unit unchanged, on VCM). Share of the
  errors it removed, runs before any change to the follower (schematic array, old benches): step at
  ss_hot 3.39 -> 1.67 % worst (programme 0,-1,-1,-1,-1,-1,7 / 3), default programme 1.46 -> 0.39 %,
  signed programme 0.46 -> 0.40 %; thd at ss_cold -49.0 -> -64.9 dBc. The readloss bench, rebuilt to
  drive the array's real tap (mux, AT, AV, BV switched as in a positive read), then read 0.87 % at
  ss_hot and 0.43 % at tt, with the follower's output 5.3 mV (ss_hot) and 7.4 mV (tt) off its slot at
  the end of the last read (offset included).
- Cost, seen afterwards: at tt the wider BV raised HD2 (thd deck at tt, schematic array, 20 samples
  from period 10, every other change of this work in): -72.3 dBc with BV at 0.5 um in every section
  against -65.0 dBc with 0.5 um per unit (a scratch copy with only BV reverted). BV opens first, at
  the end of the read (bottom-plate sampling of the tap); its channel charge grows with its width,
  and the share that lands on plate B depends on the impedance through the section to AT, whose
  on-resistance follows the signal. The thd row (-60 dBc) holds with it; the stretch row (-70 dBc)
  is missed at tt too. Not changed: the settling that R-1 bought at the slow corners is worth more
  than the 7 dB at tt; a smaller BV on the 4 Cu section alone, or a signal-independent reference path
  (AT's resistance held constant by a bootstrapped gate), are the next steps.

## F17. A late tap carries part of the read before it (programme 0,-1,-1,-1,-1,-1,7 / 3): the slot keeps it

- Seen: step bench at tt (the taps row's third programme): tap 6 1.06 % low and tap 4 0.49 % high
  (of the coefficient sum), as if the R3 read of tap 6 carried part of the R2 read of tap 4 by the
  same follower.
- Where the charge survives (scratch run of that programme alone at tt, extracted array, the step
  in period 10; the even follower's output BE, its bus, the tap-6 node and both plates of two tap-6
  sections saved): at the end of R3 in period 14, where R2 has just read the new sample x[10] and R3
  reads the old x[8], the bus, the follower's output, the tap node and plate A of each section all
  stand 0.96..1.05 mV above the same instant of period 12 (both reads old there); plate B is back on
  VCM within 0.05 mV. The follower, the tap node and the sections follow the bus to 0.1 mV, so the
  error is already on the bus when the read ends: it is in the slot. x[8]'s slot was read five times
  before (taps 1 to 5), four of them right after a read of the new x[10] by the same follower
  (period 11 R2 after R1, 12 R2 after R1, 13 R3 after R2, 14 R3 after R2); each such read leaves
  C_bus / (C_H + C_bus) of the 100 mV difference in the slot (0.19..0.22 % a read, readloss bench),
  and the losses add: 4 x 0.2 % + the last read's 0.2 % is about 1 mV. The old slot read in period
  12 (x[6]) had seen no new value on its bus.
- The behavioural model (model/dabtap.py, read loss with the bus history alone, alpha = 0.2 %, no
  other error) gives this programme tap 6 -0.71 % and tap 4 +0.53 %: the same pattern.
- So it is the read loss of F5, summed over a sample's history: tap k's sample has been read k - 1
  times before, and each read pulls it toward whatever the bus held. The follower is not the cause
  (its output matches its bus at the end of every read).
- Attempts on the taps row, each recorded here: 1. the follower's input pair narrowed from 80 to
  48 um (F5), bus 54 -> 40 fF; 2. BV scaled with its section (F16): 3.39 -> 1.67 % at ss_hot;
  3. the follower's fold-following cascode bias (F19), bus ~40 -> ~20 fF: this programme at tt
  2.01 % before attempts 2 and 3, 1.06 % after (sign-off run before the summer's Cc change). Left: halving C_bus / C_H again (C_H = 20 pF with a write
  switch twice as wide, or a bus guarded by the follower's output over its whole length), or a read
  order in which a slot is never read right after a newer sample by the same follower.

## F18. Settling on the drawn array at ss_hot: 206 ns against 193.75 ns: fixed

- Seen: sign-off run of the class-AB summer with the extracted array (Cc 16 pF): settle_fast 206.4
  ns at ss_hot (192.7 ss_cold, 147.6 tt, 114.1 ff_hot) against 200 and 193.75 ns.
- Cause: the array's wiring on the summing node (63 fF extracted) and its tap nodes lower beta a
  little, and the crossover with it; at 16 pF the loop was already slow at ss_hot.
- Fix: Cc 14 pF: 178.3 ns at ss_hot (settle, extracted array); phase margin 66.2 deg at its worst
  (ff_hot fast, ac_sum), 68.3 with 16 pF; noise estimate 167.3 / 181.6 uVrms at tt fast / slow.

## F19. The power, speed and noise trade of the op-amps (class AB): noise still over

- Seen: the class-A op-amps needed 1.42 mW at tt fast against 1.35 mW for the analog blocks (the
  logic gets 0.15 mW), while the followers left reads unfinished at the slow corners and the noise
  estimate was 181 uVrms fast and 193 slow at tt against 150.
- Change of trade (kept): both op-amps' second stages class AB, M6's gate driven from N1 through a
  2 pF capacitor refreshed while the amplifier idles (RFB for the followers in S, LSR for the
  summer in R1..R3); the followers' folded cascodes biased from the tail, so the fold nodes follow
  the input and the input pair's gate-drain capacitance leaves the bus (input capacitance 27 -> 8
  fF, read loss 0.39 -> 0.19..0.22 %); summer input pair 200 um, tail 46 units, Cc 16 then 14 pF.
  Power at tt (power bench with a 0 V probe in each block's supply, scratch copy of the top):
  summer 0.732 mW, each follower 0.284 mW, bias 0.023 mW, switch drivers 0.005 mW, IBIAS 0.012 mW:
  1.340 mW fast, 0.209 mW slow.
- Noise attempts (the noise row): 1. buffer Cc 6 pF (F7): buffers 103 -> 94 uV but reads
  unfinished; 2. fold sinks at 1 um (F7): 1 uV better fast, worse slow; 3. class AB and the larger
  summer pair: the summer's term 120 -> 95 uV, total 181 -> 165 uVrms at tt fast (schematic array);
  summer variants on the way: 12 pF with 36 units 104 uV, 8 pF 119 uV, pair at L = 1 um 123 uV.
  With the drawn array and Cc 14 pF: 167.3 fast, 181.6 slow at tt (noise bench), buffers 117 /
  143 uV, summer 99 / 94 uV.
- Not tried: bias duty-cycling (the followers idle 16 of 40 ticks); filtering of the bias lines;
  a buffer with more gm at the same Cc (power left: about 0.01 mW).

## F20. Summer phase margin at the high-beta end of the programmes (review finding R-4)

- Seen: ac_sum at both beta ends (scratch copies of the deck, fast mode, the margin's worst mode):
  CF = 15 with a single 1 Cu tap (1/beta ~ 1.2): 31.4 deg at ff_hot, 45.0 at ss_hot; CF = 6 with
  7 Cu of taps (1/beta ~ 2.5): 55.4 deg at ff_hot; CF = 3 with 12 Cu (1/beta ~ 5.7, the taps row's
  third programme): 74.8 at ff_hot, 78.2 at ss_hot. The default programme (1/beta ~ 3.8): 66.2.
- Cause: the crossover is beta x GBW; the summer is compensated for 1/beta of 2.5 to 5.7, and at
  beta ~ 0.8 its crossover nears the second stage's and the mirror's poles.
- Not fixed; the design notes bound the programmes the summer is guaranteed for, 2.5 <= 1/beta <=
  5.7 with 1/beta = (CF + sum |h_k| + 2 Cu) / CF. Next: the disabled tap sections' plates B on the
  summing node in S (plate A on VCM) whenever 1/beta would fall below 2.5, which the sequencer can
  decide from the programme, or a second Cc section switched in with CF's upper sections.

## F21. The fs/2 pattern of the two followers' offsets (review finding R-3): open

- Seen: offset bench, 30 draws at tt: the half difference of the two parities' offsets, mean + 3
  sigma, is the fs/2 tone's amplitude: 1.26 mV before the class-AB change, against 0.5 mV.
- Cause: even taps read the own bank's follower, odd taps the other's; their offset difference
  does not cancel. Nothing in the followers stores or removes offset.
- Attempt 1, a wider input pair (not kept). Block-level DC run of the two followers with the kit's
  mismatch models (scratch deck, 30 seeds, tt, fast bias): the offset difference's sigma is 1.21 mV
  with the pair at 48 um, 0.88 mV at 96 um, 0.74 mV at 144 um, 0.66 mV at 192 um; L = 1.5 or 2 um and
  wider fold sinks did not help (0.94, 1.43, 1.17 mV). With the default programme the tone is a
  quarter of the difference, so 144 um would give about 3 x 0.25 x 0.74 = 0.56 mV. Run on a scratch
  copy with the pair at 144 um: readloss at tt 0.352 % (bus 35.2 fF; 0.22 % at 48 um), ac_buf at
  ff_hot 49.0 deg in slow mode (limit 55). The pair's gate overlap and well junction that the
  fold-following does not bootstrap come back on the bus, and the larger fold nodes cost phase
  margin: the taps, read_loss and buf_pm rows would pay for an fs2 figure still at the limit.
- Next: offset storage in the followers during S, where they idle (an auto-zeroed input pair, or
  a correction capacitor on the fold nodes sampled against VCM), which leaves the bus alone. The
  row stands in signoff/pending.

## F22. CI over its budget (review finding R-7): not met

- Seen: the CI run of commit b72ab75 on a clean clone: 65 minutes on 8 cores for the whole CI, 409
  CPU-minutes of simulation (the sum of every ngspice run's time from its deck to its log, run
  folders under build/signoff/), against 25 minutes and 180 CPU-minutes. By bench: step 101 (4 runs), func 89 (8), offset 83 (30), thd 51 (4), settle 48 (8), park and its
  fault 15, the rest 23; the sequencer's flow 2 minutes on two threads.
- Cause: every whole-filter run simulates about a thousand PSP transistors (the array's and the
  CF's switches, the hold banks, three op-amps and some 160 kit-cell drivers) through every clock
  edge; each edge is a breakpoint after which ngspice restarts from a small step, so a period
  costs some 800 time points whatever switches. The offset row alone is 30 whole-filter runs.
- Cuts made, each with a run that showed the figure unchanged (earlier notes): clock edges of 1 ns
  and a quarter-tick maximum step (F15's runs: thd at ss_cold -64.22 -> -64.00 dBc, power
  unchanged); the settle bench's holds 80 -> 32 ticks (F10: the same settling figures, half the
  run); the offset run 9 -> 7 periods (samples settled by period 5); thd from period 10, 30
  periods instead of 48 (F15). Tried and not kept: xtrtol = 7 (18 % fewer time points, thd moved
  0.4 dB at ss_cold). Also tried: ngspice's KLU solver (option klu), power bench at tt, fast:
  the same 1.34037 mW in 3 min 6 s against 3 min 24 s with the default solver (scratch runs on a
  loaded machine): too little to take a second solver's numerics into every figure; not kept.
- Left: what remains is whole-filter time that every row needs at every corner (fill periods of
  F15, one cycle of the fs/20 tone, seven taps of five programmes). The next cuts would change
  what is measured (fewer offset draws, fewer step programmes, one mode for function), which the
  rows do not allow; a faster path needs the model of the next part of the plan, which can carry
  the long records, while the transistor benches keep one run per row and corner.

- Seen too: the CI run of commit fa96570 on a clean clone, with two records runs and scratch runs
  beside it, ended SIGNOFF FAIL: the four step runs passed signoff's default time-out (30 minutes)
  and the model bench at ss_cold its 20 minutes. A first fix (step minutes = 15, read as a multiple)
  lowered the step time-out instead: minutes is the whole time-out. Fix: step 45, model 30
  (sign-off configuration); CI not run yet with them.
- Seen next: the CI of commit fba4dc5 did not finish within its 120 minutes: the spec check
  alone took 6240 s on the 8 cores, and the faults rerun the model bench at every corner after it.
  A whole-filter run is some 700 PSP transistors (426 of them in the kit-cell drivers) evaluated
  about three times at each of ~35 time points a tick; device evaluation is 87 % of a run's time
  (ngspice's rusage on a one-period cut of the offset deck: 25 of 28.8 s), so only fewer time
  points or fewer iterations cut it. Cuts made:
  - the KLU solver for every whole-filter deck (benches/fixture.inc): 16..19 % less time, figures
    unchanged to the digits printed (thd at ss_cold, settle at ss_hot, a two-period cut of an
    offset sample; scratch runs of the decks of commit fa96570). The earlier note found 9 % on the
    power deck alone on a loaded machine and did not take it; with the CI past its time it is taken.
  - xtrtol = 7 (ngspice's own trtol) in every whole-filter deck but thd: about 16 % less time
    again. Figures moved by less than their margins (the [spice] section of the sign-off
    configuration lists them: func at tt 0.461 -> 0.420 %, settle +0.04 ns and +0.13 ns, power
    +0.01 %, an offset sample -59 uV); thd at ss_cold moved 1.4 dB (-72.78 -> -71.36 dBc), so
    thd keeps trtol = 1.
  - the park rows first among the project's rows, so that the one 100 us slow-mode run starts
    with the model bench instead of after the short benches.
  Not cut: fewer step programmes or a shorter func record (on paper: 14 samples instead of 20 raise
  the fit's error on the fs/20 tone by 1.6x) would change what the rows measure.
- Seen then: the CI run of commit 848e938 on a clean clone passed (SIGNOFF OPEN, exit 0) in 115
  minutes, 5 short of CI's limit, with a records run beside it for 75 of them: build and tests 3
  minutes, the spec check 87 (5235 s), the faults check 25 (1485 s). 717 CPU-minutes of ngspice:
  func 146, step 128, offset 120, thd 88, settle 69, the model bench 51 and its fault 47.
  The faults check reran the model bench at every corner for the planted fault bus_wire_prefix,
  and signoff ran those four runs two at a time beside the park fault's one run.
- Fix: the planted circuit fault is now buffer_cc_short (the bank buffers' Cc at a third; caught
  by buf_pm, eight short AC runs; it moves the model's follower noise and read time constant:
  sndr_db 60.56 -> 58.75 dB at tt). The faults check then takes about the park fault's run, some
  11 minutes; the whole CI about 100 minutes on this machine, still four times R-7's 25.

- Seen last: the CI run of commit a962236 on a clean clone, alone on the machine: 84 minutes (build
  and tests 2, spec check 72, faults check 10) and 544 CPU-minutes of ngspice runs: func 103, step
  94, offset 87, thd 63, settle 56, the model bench 51, ac_buf 24 and its fault 18 (ac_buf now
  injects each follower in turn over three load configurations and five levels, failure note F34).

## F23. The sequencer's detailed routing stalled on the platform's tracks: fixed

- Seen: flow/run.sh, first run (platform tracks, 30 % utilisation): pin access took minutes, and the
  detailed router held 10 violations through its stubborn-tile iterations without converging.
- Cause: the ihp-sg13g2 platform's tracks (0.42 in x on Metal2 and Metal4) miss the cells' grid
  (site 0.48 wide, rows 9 x 0.42 high), so many pins have no clean access point.
- Fix: flow/tracks.tcl (0.48 in x, 0.42 in y on Metal1 to Metal5, MAKE_TRACKS), a global-routing
  layer adjustment of 0.3 (flow/fastroute.tcl) and 25 % utilisation: 0 violations, the whole flow
  in about 2.5 minutes on two cores.

## F24. The first clock gates of the falling-edge registers got no clock tree: fixed

- Seen: flow/run.sh on the first gated RTL (three sg13g2_lgcp_1: one on clk for the P registers,
  two on clk_n = ~clk for the N registers, whose flops took the rising edge of the gated clk_n):
  routed, 0 violations, slacks positive, but the tree builder reported three clock nets (clk, its
  register part, the P gate's output); the N gates' outputs drove 24 and 15 flops straight from
  the gate (Liberty's fanout limit is 8), unbuffered and unbalanced.
- Cause: the tree builder follows the clock through buffers and clock gates, not through the
  inverter before the N gates.
- Fix: every gate on clk. A gate's enable is latched at the rising edge that opens a tick, so it is
  computed from the state before that edge (cnt_nx); the N registers take the falling edge of the
  gated clock. One gate then serves the P and the N registers that change in the same ticks (gate
  A), a second the N registers of the window ends (gate B). Both enables carry rst_n: otherwise,
  with reset released in clk's high half, the gate (open from the rising edge before, in reset)
  passes the falling edge, and the N registers take tick 0's values half a tick early. seq_tb
  released reset only in the low half, so it passed without rst_n in the enables; it now also
  releases it twice in the high half, and fails the design without (16 failures, scratch run).
  The tree builder then finds both gated clocks.

## F25. The clock-gated sequencer drew 0.239 mW against the review's 0.15 mW (R-2): fixed

- Seen: `make seq-power` (report_power on the routed layout, typical Liberty, fast mode, activity
  from a VCD of the routed netlist) on the sequencer with the two gates of F24: 0.239 mW; the
  gated flops 0.8 uW each, the 12 flops left on clk 5.4 uW each, and the clock tree 0.108 mW:
  25 sg13g2_buf_8 (6 to 8 uW each at 80 MHz), four of them delay buffers that matched the gates'
  latency to the registers'.
- Cause: the flow's tree for a few sinks: the largest buffers (buf_8, buf_16) and two levels on
  every clock net, and the free clock still ran the parity, slot pointers and run flag, which
  change only in gate A's ticks.
- Fix, in two steps, each through the whole flow: the parity, pointers and run flag behind gate A
  and the tree of sg13g2_buf_2/buf_4: 0.163 mW (the tree 0.057, still ten buffers on clk); then
  the tree only behind the gates (-clk_nets), clk driving the counter's 6 flops and the 2 gates
  directly: 0.130 mW (sequential 0.089, combinational 0.019, clock 0.022); slacks 2.245 / 0.255 ns
  (slow) and 3.285 / 0.081 ns (fast), 0 violations. With F27's three registers: 0.132 mW, slacks
  2.327 / 0.159 ns and 3.310 / 0.040 ns. The same power run on the ungated sequencer (the RTL and
  flow of the commit before the gates, routed by its own flow): 0.650 mW.

## F26. Icarus read a quarter of the routed netlist's SDF, and seq_tb at 80 MHz checked a reset too early: fixed

- Seen: seq_tb on the routed netlist with OpenSTA's SDF: "SDF ERROR: Invalid/malformed COND" at
  the first mux2 (line 2590 of some 10000) and "Too many errors", then a run with every later
  cell at zero delay; with the file cut to what Icarus reads, 16 failures at 12.5 ns a tick
  (2 at 25 ns, none at 50), all at checks (a quarter tick after an edge) that fell 0.625 ns
  (12.5 ns a tick) or 1.25 ns (25 ns) after the bench pulled reset low.
- Cause: Icarus's SDF reader takes neither OpenSTA's conditions (`A0 == 1'b1 & A1 == 1'b0`) nor
  header triples with an empty typical value; it also needs -ginterconnect for the INTERCONNECT
  entries. The netlist's reset reaches the outputs through a hold delay cell, its buffers and the
  output gates: more than 1.25 ns for some outputs at typical (0.97 ns to the flops' reset pins
  alone, OpenSTA), where the RTL has none.
- Fix: flow/sdf_icarus.py drops the conditional copies (OpenSTA writes each arc unconditional too),
  the header triples and the timing checks, and tb/run_gl.sh fails a run with any SDF message; in
  seq_tb a check less than TRST = 2.5 ns after reset's fall waits until then (0 for the RTL).
  seq_tb_gl: 0 failures of 1247589 checks.

## F27. RFB pulsed for 0.33 ns when an asynchronous reset came in the routed netlist: fixed

- Seen: `signoff sim signoff/dabtapfilter.toml seq_edges --corner tt` with the routed netlist of
  F25 in d_cosim: 2 mismatches of 1162, an RFB fall at 2436.668 ns and a rise at 2436.995 ns, 2.3 ns
  after RST_N fell in the summing phase (tick 30.75 of period 4); the RTL's run has none.
- Cause: RFB = (s_on & ~e39) | ~run. At reset s_on falls while ~run rises, and the reset tree
  clears the registers one after another (synthesis had also merged run with bvn_p[0], on another
  branch of the tree). By the same token SMP = s_p & ~e39 could pulse for a reset in [39.5, 40), and
  the parity mux's main & ~par for a reset in a read window of an odd period; seq_tb samples a
  quarter tick after the edges and cannot see a pulse.
- Attempt 1: rst_n itself into the four kinds of output (RFB | ~rst_n, SMP & rst_n, ME and MO &
  rst_n): seq_edges still saw a 0.25 ns pulse on RFB. Placement had buffered rst_n, and its path to
  RFB left from a node of the reset tree that also drives flops' reset pins, so it came no earlier
  than their clearing. Through 100 resets at every tick (seq_glitch_gl, scratch run on that
  netlist): 40 pulses.
- Fix: every output a function that moves only towards its reset value as any register clears:
  parb (the parity's complement, 0 in reset) for the mux, n39_n (1 except in tick 39's second half,
  0 in reset) for SMP = s_p & n39_n, and RFB = ~(rfb_p | rfb_n) from two registers that are 0 in
  reset; the outputs' ticks are those of before (seq_tb 0 failures). seq_edges on the routed
  netlist: 0 mismatches of 1162; seq_glitch_gl: 0 pulses of 134318 output changes through 100
  resets (scratch runs).

## F28. The model bench's first step response ran without its sequencer: fixed

- Seen: the model bench's step deck (benches/model/step1.sp, scratch run at tt before the bench
  was committed): SMP never fell, VOUT sat at 0.94 V, and the post-processing stopped on "SMP never
  rises through vdd/2"; ngspice had exited 0 after 230 s with only a warning in its log,
  "mismatched XSPICE/co-simulator input counts: 34/0".
- Cause: src/seqdrv.spice names the compiled sequencer as $ROOT/build/rtl/seq_cosim.vvp. signoff
  writes $ROOT out in the decks it builds itself; a command bench's own deck reaches ngspice with
  $ROOT as text, d_cosim finds no module and runs with no ports, and nothing switches.
- Fix: the bench writes copies of the top and of seqdrv.spice into its run folder with $ROOT
  replaced by the project's root, and treats that warning (and any error line, or a deck's own
  "error:" echo) as a failed run, so the bench exits 1 instead of measuring a dead filter.

## F29. A planted fault that the model row did not catch: the bus guards on VSS

- Seen: the first circuit fault planted for the model (both bank buses' 12 fF guard strips wired
  to VSS instead of their followers' outputs, in the top's estimated wiring; model bench on a
  patched scratch copy at tt): tap_agree_pct 0.080 -> 0.380 %, against the row model_taps' 0.5 %.
  The transistors' tap 6 went from -0.94 to -1.37 % and tap 4 from +0.57 to +0.85 % of the
  coefficient sum, while the model (its read loss from the hold-bank deck, whose bus keeps its own
  guarded wiring) stayed at -0.99 and +0.53 %.
- Cause: 12 fF more on each bus raises the read loss from 0.22 to about 0.34 % a read and moves
  the late tap by 0.42 % of the coefficient sum (0.035 % a fF; the model gives the same with its
  bus raised by 12 fF, scratch run with the tt parameters); at tt the transistors' tap 6 stood
  0.04 % above the model's, so the row would see a bus of the top about 15 fF heavier than the
  hold-bank deck's, and not 12. The row bounds the model's agreement, not the bus.
- Kept instead: a fault whose effect lies far beyond the row (the even bus's route to ground written
  3p instead of 3f, tests/faults/bus_wire_prefix.patch): tap_agree_pct 29.3 % at tt (model bench
  on a patched scratch copy of commit dcbb137). The bus in the top and in the hold-bank deck are
  two estimates of one wire; they are kept equal by hand.
- Later: bus_wire_prefix was caught at every corner in the CI run of commit 848e938 (model_taps
  28.4..29.9 %), but its four model runs held the CI's end for 25 minutes; it was replaced by
  buffer_cc_short, caught by buf_pm (F22), and its patch removed.

## F30. The model bench's reference sample at ss_cold still carried the start: fixed

- Seen: model bench at ss_cold with the step in period 8 after reset: tap_agree_pct 4.04 %, all of
  it tap 0 (+4.04 % against a coefficient of 0); the samples y[6], y[7], y[8] before and at the
  step stood at 571.5, 549.7 and 565.9 mV against 566.7 mV, so the reference y[7] was 16 mV low.
  The same bench gave 0.080 % at tt, 0.106 % at ss_hot and 0.087 % at ff_hot.
- Cause: y[7] reads x[1] with the late tap's 7/3; a sample written in the first periods after
  reset still carries the start (the step bench notes that the output repeats itself only from
  period 9 on, and steps its first programme in period 10).
- Fix: the step in period 10, as the step bench's first programme (two periods more, about 13 %
  of the step run).

## F31. The model's distortion does not follow the transistors' over the corners: open

- Seen: THD of the default programme at 0.5 Vpp near fs/20, fast mode, tt: the transistors' thd
  bench -76.7 dBc (CI run of commit b72ab75), the model with the model bench's tt parameters
  (commit dcbb137, make records) -85.3 dBc, 8.6 dB better.
- Attempt 1: the followers' and the summer's gain against level from their open-loop gain at
  three and five levels (ac_buf, ac_sum): -101 dBc, 24 dB better than the transistors.
- Attempt 2 (kept): the followers' terms from the read path instead (benches/model/readpath.sp:
  a follower reads a bus held at five levels into a 7 Cu tap, the section's held voltage fitted by
  a cubic): a2 = 9.0e-4 /V against 2.1e-5 /V for the follower alone at tt, so the tap's switches
  (their injection as the level sets it, DR-9 and failure note F16) outweigh the follower; -85.3
  dBc.
- Over the corners (model bench on commit dcbb137, the model's SNDR without noise against the
  thd bench's THD of the CI run of commit b72ab75): tt 85.5 dB / -76.7 dBc, ss_cold 72.5 /
  -72.8, ss_hot 63.7 / -74.3, ff_hot 87.5 / -79.0. The read path's a2 swings from -8.5e-4 /V
  (ff_hot) to 1.4e-2 /V (ss_hot), so the model is too clean at tt and ff_hot, right at ss_cold and
  10 dB too distorted at ss_hot, where it pulls sndr_db to 58.9 dB. The deck holds the bus by a
  source and reads it without a step, with the follower refreshed at the same level; the filter's
  follower is refreshed at its last read's level in S and reads a slot after a step.
- Not yet in the model: the write switch's tracking (the slot's sample against VIN, wtrack), the
  summer's charge transfer through the BS switches against level, and any read of a slot with a
  step before it (the read-path deck reads without one). The sndr_model figure is set by noise
  (60.6 dB at tt; 85.5 dB without noise) at tt, ss_cold and ff_hot; the linearity records of make
  records are the model's and read 8.6 dB better than the transistors at tt.

## F32. The gate-level sequencer ran unpowered at transistor level: fixed; its runs stopped on a time step too small

- Seen: the first power runs with the gate-level sequencer at transistor level (src/seqdrv_gl.spice,
  scratch and signoff sim runs at tt) read 1.692 mW in fast mode and 1.230 mW in slow mode (1.340 and
  0.209 with the RTL in d_cosim), a clock-gated scratch merge 1.836 mW; the initial solution showed
  every logic and driver node at 0 to 0.2 V with VDD at 1.2 V. The RTL benches broke with the same
  split: seq_edges found no edge (every driver output stayed below 0.05 V).
- Cause: ngspice (45) replaces a node token that matches a .param name with that parameter in a long
  subcircuit line, from about its 100th token on (scratch test: a 200-port subcircuit with a port VDD
  at place 100 and a .param vdd: the port read 0; at place 30 it read right), without a message. The
  drivers' subcircuit took VDD at place 162 and the sequencer's at place 196, so their cells hung on a
  node of their own, {vdd}, fed by nothing. Every figure above is void.
- Fix: the sequencer's supply ports are VPWR and VGND (logic/gl2spice.tcl), seqdrv's supply net is
  VPWR, seqdrv_cells takes VDD and VSS first. seq_edges on the RTL reads 0 mismatches over 1162
  checks again (tt, 1.26..1.56 ns, as before the split).
- Open: with the cells powered, the logic-alone bench (first form, scratch, tt, fast) ran about 20 s a
  tick and stopped at 269 ns with a time step too small at the logic's node wptr_nx_3_ (an
  sg13g2_inv_1 output into a flop's D and a nor2); the power bench (signoff sim, tt, fast) found its
  operating point by dynamic gmin stepping and stopped at 50.3 ns, as RST_N rises, with a time step
  too small at the same node (7.3 CPU-minutes). power_fast and power_slow have no figure with the
  logic yet; the bench as committed does not complete. The flow's own estimate of the clock-gated netlist (OpenSTA, typical Liberty,
  activity from a gate-level simulation with its delays, scratch merge) is 0.132 mW for the logic.
- Attempts on the time step, each a run of power_logic at tt (logic and drivers on supplies of their
  own; signoff sim with the records configuration, or scratch copies of its deck):
  1. Route capacitance from the flow's SPEF on every net (logic/spef_caps.py, 2.36 pF): stopped at
     163 ns (fast) and 1.35 us (slow), at a flop's inner node x0.net12; an earlier scratch copy
     reached 120 ns, its end.
  2. With rshunt = 1e10 as well: stopped at 163 ns (fast) and 650 ns (slow). A copy that saved the
     flop's nodes stopped at 150 ns: the flop blamed was static (clock low, data, outputs and the
     inner node at their rails); every stop fell 0 to 0.5 ns into a clock edge. Not a stiff node:
     a step from which Newton converged nowhere, the node named being one of the first in the list.
  3. Trapezoidal integration: a scratch copy ran to its end at 175 ns; the records runs stopped at
     144 ns (fast) and at 650 ns (slow) again. Backward Euler (maxord = 1) ran too slowly to tell.
  Three kit cells reproduce it in a scratch deck with the configuration's header (one
  sg13g2_lgcp_1 whose enable is RST_N, one sg13g2_dfrbpq_1 on its gated clock and an sg13g2_inv_1
  toggling it; CLK through 50 ohm, 1 ns edges): stopped at 1.21 us with gear; 1.11 us with
  reltol = 1e-4; 0.32 us with gmin = 1e-9; ran its 2 us with trap and chgtol = 1e-18 (57 s) and
  with gear and reltol = 1e-5 (83 s). Four flops of a counter with an ideal clock stopped at 344 ns
  (gear), ran 2 us with chgtol = 1e-18 or reltol = 1e-4. A single flop toggling, the clock gate
  alone and two inverters ran 2 us with the defaults. With trap and chgtol = 1e-18 the three cells
  ran 6 us and the four-flop counter 4 us; gear with chgtol = 1e-18 ran the three cells 2 us too.
  4. Trapezoidal integration with chgtol = 1e-18 (the deck as committed, records runs of commit
     fa96570): slow mode stopped at 1.50 us (tick 14.5, just after a clock edge) at x0.net11;
     fast mode ran on, 30 minutes beside the sign-off's eight runs, until signoff's default time-out
     for a bench (30 minutes) ended it, with no stop of its own; a rerun with a time-out of 40
     minutes (the setting is the whole time-out, not a multiple), beside the sign-off's runs, ran
     its 40 minutes with no stop. The records bench now has a time-out of 120 minutes.
     With 120 minutes (records run of commit fba4dc5, fast mode, beside a CI run of eight
     sign-off runs for 75 of them): 117 CPU-minutes, then the time-out, with no stop and no end.
     ngspice prints nothing while it runs, so how far it got is not known.
- Open: no complete run of the logic at transistor level yet, so no power figure from it; the
  flow's 0.132 mW stands for the logic. The stops are a property of the simulator with the kit's
  PSP cells on fast edges (three cells reproduce them), not of the netlist; what tolerance makes
  every run complete is not known.

## F33. With the routed netlist's delays in d_cosim the filter lost 3.5..5.4 % of its gain in slow mode: fixed

- Seen: the CI run of commit 447f110 (stopped once this was seen): func in slow mode read 3.50 %
  (tt), 3.45 % (ss_cold), 5.24 % (ss_hot), 5.43 % (ff_hot) against 2 % (the fs/20 tone 2.300
  against 2.387 at tt), where fast mode read 0.38..0.52 % and the RTL had read 0.374 % at tt slow.
  The sequencer in d_cosim was the routed netlist annotated with its SDF (typical Liberty).
- Checked: the same func run at tt, slow, on scratch copies: the clock-gated RTL in d_cosim and the
  routed netlist with zero delays both read 0.374232 %, the RTL's figure of the earlier CI to the
  printed digits. seq_edges in slow mode with the SDF (its step at most tck / 20 = 5 ns) found
  every edge in place (0 of 1162 wrong, 1.76..2.64 ns after CLK); the func deck steps up to a
  quarter tick, 25 ns in slow mode.
- Cause, not isolated by a run: with delays the netlist answers a clock edge at times of its own,
  0.5..1.6 ns later, which d_cosim learns of only at the analog time points after them; the switch
  edges that came out wrong or late under the func deck's longer steps were not traced.
- Fix: d_cosim runs the routed netlist with zero delays (build/gl/seq_cosim.vvp without the SDF);
  its delays are held in Icarus alone (seq_tb_gl, seq_reset_gl, seq_glitch_gl with the SDF). The
  zero-delay netlist passes seq_tb at the fast and slow ticks (0 failures of 1247589 checks) and
  seq_reset (0 unknowns of 106099), run by hand in Icarus.

## F34. The bank buffers' phase margin fell to 49.5 deg with a tap of magnitude 0 on the follower: fixed

- Seen: the reads (R, ME, MO) run whatever the coefficients, so in every period a follower drives,
  through its closed mux switch, the node of any tap whose coefficient is 0 (tap 6 of the default
  programme in each R3): no section, only the tap node's wiring, the switches' junctions and the
  follower's own input pair on its output. Reported from a copy of ac_buf with that load and
  Middlebrook's double injection: 50.8 deg at 0.35 V, 48.0 deg at 0.36 V (ss_cold, slow mode),
  crossover 32 MHz, gain margin 4.5 dB.
- Why the bench passed: ac_buf's smallest load was tap 1 with its 1 Cu section, and it broke the
  loop by driving INM from an ideal source through 1 F with OUT joined to INM through 1 GH, so OUT
  no longer carried INM's gate; with a light load that read 62.3 deg where the double injection
  read 48.0 (the reported copy, 0.36 V).
- Bench: ac_buf now breaks the loop by double injection at INM (a 0 V source in series between OUT
  and INM, a current into INM, a 0 V ammeter into the op-amp's input; benches/post/loop_post.py
  combines the two runs, with tests on known loops and on two linear loops run through ngspice),
  gives each buffer no section and 7 Cu and one of them 1 Cu, the other 4 Cu, at 0.14, 0.15, 0.25,
  0.35 and 0.36 V, in both modes at every corner. On the circuit of commit 36a2d61 (signoff sim
  and scratch runs of the same deck): 49.5 deg with no section at 0.36 V, ss_cold, slow (gain
  margin 4.9 dB, crossover 32 MHz); 55.6 deg with 7 Cu at 0.14 V, ff_hot, slow; over the supply
  and temperature crossings 52.0 deg with 7 Cu at ff, 1.32 V, -40 C, slow. Fast mode held: 58.5
  deg at its worst crossing.
- Cause: the nulling MOS MZ sets a left-half-plane zero 1/(Cc (Rz - 1/gm2)) that meets the 7 Cu
  tap's output pole gm2/C_L. With no section the output pole lies far out, so the zero only lifts
  the loop gain to about gm1 (Rz - 1/gm2) above it, and the crossover moves into the fold and
  mirror poles. In slow mode MZ and its replica run in weak inversion, and the replica is biased
  at the nominal stage-2 current: the real stage-2 current rises with the output level (M6's V_DS;
  8.0 -> 10.6 uA from 0.14 to 0.36 V at ss_cold, slow, operating point), N1 falls 8.5 mV below the
  replica's NR, and Rz grows with the stage-2 current instead of falling as 1/gm2 does. At 0.36 V
  the zero fell to about 2 MHz and the loop gain stayed at +3..5 dB up to 25 MHz.
- Bench faults met on the way (fixed before the bench was committed): the first post script
  unwrapped the phase from 1 Hz and read margins 360 deg too high, because the class-AB gate's DC
  tie turns the loop's phase a full circle at a few hundred Hz: the phase is now placed in
  (-360, 0] at the crossover (a test holds it with an all-pass). Both buffers were first injected
  in the same runs, and buffer O's swing moved E's margin by 2.3 deg (0.36 V, ss_cold, slow): each
  buffer is now injected with the other's loop closed. A configuration list of one entry is a
  scalar in ngspice's control language, which cannot be indexed: the deck runs at least two.
- Attempts, each on scratch copies of ac_buf (0 and 7 Cu, 0.14 and 0.36 V, both modes, the four
  corners, and the twelve crossings where named):
  1. Rz alone, nz 5 -> 6 or 7: no section >= 73.5 deg, but 7 Cu at ff_hot, slow 52.4 (nz 6) and
     49.8 deg (nz 7). A longer M6 (L 2 or 4 um) to steady the stage-2 current: it still rose 19 %
     over the range, no section 49.3 deg. More stage-2 current (n2 = 10) alone: no section 48.9.
     A faster mirror (MP3/MP4 at L = 1 um, or 12 um wide): 7 Cu +3..9 deg, no section at ss_cold
     down to 2..62 deg (the mirror's pole had been holding the light loop down). Not kept.
  2. nz 6 with a larger Cc in both modes: 4 pF held both loads >= 60.4 deg at every crossing, but
     the follower's unfinished part of a read at ss_cold rose from 0.19 to 0.59 % (readloss) and
     the taps row with it (step: 1.06 -> 1.20 % at ss_cold, 1.28 -> 1.36 % at ss_hot); with n2 =
     10 and 3.5 pF, taps 1.11 / 1.33 % but thd at ss_cold -69.6 dBc (-72.8 before; the stretch
     row, -70, was met there). THD at ss_cold against Cc with nz 6: 3.0 pF -74.0, 3.54 pF -72.7,
     3.6 pF -71.7, 3.7 pF -70.0, 3.8 pF -68.5 dBc, while the 7 Cu tap's worst crossing (slow) rose
     55.0, 55.6, 56.8, 57.7 deg from 3.54 to 3.8 pF: one Cc could not hold both.
  3. Kept: nz 6, Cc 3.54 pF, and a 1 pF section of Cc joined in slow mode only (CCS through MSL,
     the cell's new pin SLOW, HS_N in the top). Slow mode gets the capacitance the mirror's pole
     asks for, where the read has eight times the time; fast mode keeps the thd and the read speed
     of 3.54 pF.
- Result (signoff sim of the committed circuit, schematic buffers, extracted array): buf_pm 61.6
  deg at its worst (ff_hot, fast, 7 Cu, 0.14 V), 67.1 deg slow (ff_hot); a bare tap >= 80.9 deg;
  buf_gain unchanged (68.8 dB at ss_hot, fast). Over the twelve crossings (make records-buf, all
  six load configurations): >= 60.7 deg fast, >= 64.9 deg slow, the worst always 7 Cu at 0.14 V.
  The listed misses: taps 1.23 % at ss_hot, 1.05 % at ss_cold (1.28, 1.06 before); noise 193.8
  uVrms at ff_hot, slow (211.9 before: the buffers' kT/Cc); read_loss 0.2477 % at ff_hot
  (0.2475). thd at ss_cold -72.6 dBc (-72.8 before). Model bench at tt: sndr_db 60.80 dB,
  tap_agree_pct 0.088 %.
- The CI run of commit a962236 (clean clone, 84 minutes): every row where it held before holds at
  every corner. thd moved with Cc in fast mode: -75.0 (tt), -72.6 (ss_cold), -71.2 (ss_hot), -76.9
  dBc (ff_hot), against -76.7, -72.8, -74.3, -79.0 before; the stretch row (-70) still holds. The
  offset run's figures moved (fs2_pattern 1.07 -> 1.20 mV, offset -7.8..6.3 -> -11.1..8.7 mV) with
  the draws, not the circuit: the fixed-seed mismatch draws go to the devices in netlist order, and
  the slow-mode switch MSL in each follower (and the summer's) moves every later device's draw, so
  the 30 samples are others. The offset bench on a copy with the former compensation (nz 5, 3 pF)
  and the new netlist gave the same 30 samples within 0.6 uV of fs2 and 7.6 uV of offset: 1.2043 mV
  against 1.2040 (signoff sim, offset, tt).
