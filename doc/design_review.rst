==========================================
dabtapfilter: review table
==========================================

The project's one review document. Every finding of the plan's design review (DR-1 to DR-12,
"dabtapfilter: design review of the plan"), of the second review (S-1 to S-3) and of the review of
the first landed circuit (R-1 to R-8, "Review of the first landed circuit") has a run or a test
here, with its figure and status.

Unless a row says otherwise, a figure is from the CI run of commit b72ab75 on a clean clone (.ci/run, 8 cores, 65 minutes; its figures repeat those of the sign-off run of 02a0b09 to the printed digits), and says whether it comes from the
schematic or from the extracted coefficient array (the whole-filter benches simulate the extracted
array; the block benches the schematic of their blocks). A figure from a single-bench run outside
the sign-off names that run. "Met" means the figure holds its bound in the runs listed; "not met"
rows stand in signoff/pending with their causes in the failure notes ("dabtapfilter: design
failures, with cause and fix"); "out of reach" rows have three or more recorded attempts there.

The plan's review (DR-1 to DR-12)
=================================

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - finding
     - run or test
     - figure
     - status
   * - DR-1 follower output stage out of headroom at the bottom of the range
     - ac_buf: followers at 0.14, 0.15, 0.25, 0.35 and 0.36 V in, loads from no section to 7 Cu, both modes, every corner (row buf_gain); class-AB second stage, its NMOS at gm/Id ~ 19; thd at every corner
     - buf_gain worst 68.8 dB (ss_hot, fast); thd worst -71.2 dBc (ss_hot, fast) (CI run of a962236)
     - met
   * - DR-2 summer restarted from VCM each S
     - C_LS parks the summer at ~VOCM in R1..R3 (with its DC path, R-5); settle: full-scale step of each sign, every corner, both modes (rows settle_fast, settle_slow); power bench
     - settle_fast worst 178.3 ns (ss_hot, fast), settle_slow worst 746.2 ns (ss_hot, slow) (extracted array); power 1.340 mW at tt fast
     - met
   * - DR-3 CF's output switch at mid-rail inside the loop
     - summer's YO TG, 20 + 20 um per Cu (~290 ohm for CF = 6 at 0.6 V, ss_cold, from 3.4 kohm for 10 + 10 um, a single-bench DC run of one TG); ac_sum and settle include it at every corner
     - sum_pm worst 66.2 deg (ff_hot, fast); settle_fast at ss_cold 168.1 ns
     - met
   * - DR-4 nulling resistor fixed while slow mode divides the currents
     - nulling MOS biased through a replica of the second stage; ac_buf (double injection, loads from no section to 7 Cu) and ac_sum at hs = 0 and 1, every corner
     - buf_pm worst 61.6 deg (ff_hot, fast); sum_pm worst 66.2 deg (ff_hot, fast)
     - met
   * - DR-5 logic power not derived
     - power bench: VDD's power with the kit-cell drivers at transistor level (the RTL in d_cosim draws nothing); drivers' share from a scratch copy of the top with a 0 V probe in each block's supply (power bench, tt)
     - 1.340 mW fast, 0.209 mW slow at tt; drivers 0.005 mW fast; the logic itself, from the flow (make seq-power: OpenSTA, typical Liberty, activity from a simulation of the routed netlist with its delays, scratch run): 0.132 mW at tt fast with the phase registers clock-gated, 0.650 mW before
     - open: the power rows do not count the logic at transistor level yet; the netlist as kit cells (make logic, with its route capacitance; records bench power_logic) stops on a time step too small (F32; signoff/pending, gate_level_sequencer)
   * - DR-6 read loss: a 5 fF bus cannot be built
     - C_H = 10 pF, read TG 2 um; the followers' fold nodes follow the input (their pair's gate-drain capacitance leaves the bus); readloss bench (one slot read six times, alternating with another, through the array's real tap); taps row
     - read_loss 0.247 % (ff_hot; 0.214 % at ss_hot) (limit 0.18 %); taps worst 1.23 % (ss_hot, programme 3; 1.05 % ss_cold, 0.93 % tt, 0.9998 % ff_hot; CI run of a962236)
     - not met (failure notes F5, F17, F19)
   * - DR-7 noise budget missed the read switch and 1/f
     - noise bench prints every term by name (.noise of the followers on the array's real taps and of the summer in its loop, plus kT/C: an estimate)
     - 193.8 uVrms (ff_hot, slow) .. 134.9 (ss_cold, fast); tt 162.6 fast, 167.2 slow; terms at tt fast: bank buffers 111, summer 99, tap sampling 42, flicker 30, hold slots 28, CF reset 26, read switches 19 (CI run of a962236)
     - not met (F7, F19)
   * - DR-8 write TG a lone NMOS: tracking distortion
     - write TG 11 um NMOS + 1 um PMOS; wtrack bench (R_on over 0.14..0.36 V, every corner); thd at every corner
     - write_ron worst 138.1 ohm (ss_hot) (limit 150 ohm); thd at ss_cold -72.6 dBc (CI run of a962236)
     - met
   * - DR-9 negative taps are not parasitic-insensitive
     - NMOS switches of 0.5 um per Cu on plate B; drawn array: plate-B routes past static nodes only; step bench programme 2 (-7 on tap 3) and programme 4 (four negative taps); array row arr_ratio on the extracted array (signoff/coefarray.toml)
     - programme 2 worst 0.30 % (ff_hot), programme 4 worst 0.48 % (ff_hot) of the sum; arr_ratio 0.394759 % (at most 0.3) at ff_hot; 4 values from 0.32341 to 0.39476 (plate B 1.1..2.3 % of a section against 0.2 %)
     - met in the taps row's signed programmes; arr_ratio not met (F13)
   * - DR-10 read windows shorter than budgeted, tap 0 worst
     - tap 0 samples VIN directly; three reads of 87.5 ns; seq_edges checks every gate edge's tick at the kit drivers (tt); the sequencer's bench (tb/seq_tb.sv) holds every switch's tick against the design notes' table; step programmes 4 and 5 switch tap 0 (both signs)
     - 0 mismatches of 1162 edges; seq_bench 0 failures of 1247267 checks ; tap 0 in programmes 4, 5: largest error 0.64 % of the sum (programme 5, ff_hot)
     - met
   * - DR-11 reference kickback at the start of S
     - decaps 51..55 pF (VCM, 22 PMOS fingers) and 52..56 pF (VOCM, 23 NMOS fingers) over the corners (single-bench small-signal run at 1 MHz); benches drive both through 50 ohm; settle prints VCM's deviation at the end of a normal S
     - VCM within 0.04 mV (ff_hot, slow) of 0.25 V at the end of S (settle, every corner and mode)
     - met
   * - DR-12 hold leakage over six slow periods
     - droop bench (24 us hold, VIN and bus at the other end of the range), every corner
     - 688.4 uV ff_hot, 1.5 uV ss_cold, 22.6 uV ss_hot, 6.6 uV tt
     - out of reach after three recorded attempts (F1)

The second review (S-1 to S-3)
==============================

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - finding
     - run or test
     - figure
     - status
   * - S-1 tap error on late taps
     - step bench programme 3 (0, -1, -1, -1, -1, -1, 7 over 3) in the taps row; a scratch run of that programme at tt with the bus, follower, tap node and section plates saved (F17)
     - programme 3: 1.23 % (ss_hot, CI run of a962236); the late tap's error sits in its slot: five earlier reads, four after a newer sample, ~0.2 % each
     - not met at the slow corners (F5, F17)
   * - S-2 no sampling strobe for the converter
     - output pin SMP; every bench samples at its fall; seq_edges checks SMP at 39.5 before BS, XS, YO at 40
     - 0 mismatches (seq_edges, tt)
     - fixed
   * - S-3 settling measured against the end of S
     - settle bench holds S for 32 ticks in periods 5 and 10, both polarities, against the output's own settled trajectory (a line fitted over the held phase's late part); own rows settle_closed_fast and settle_closed_slow
     - settle_closed_fast worst 178.3 ns (ss_hot, fast) (limit 193.75 ns); drift worst -0.289 mV/us (ff_hot, fast)
     - met

The review of the first landed circuit (R-1 to R-8)
===================================================

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - finding
     - run or test
     - figure
     - status
   * - R-1 positive-read reference switch BV not scaled with its section
     - BV 0.5 um per Cu (src/coefarray.spice); step at ss_hot and thd at ss_cold before any follower change; readloss rebuilt on the array's real tap (mux, AT, AV, BV)
     - step at ss_hot 3.39 -> 1.67 % (programme 3), default programme 1.46 -> 0.39 %; thd at ss_cold -49.0 -> -64.9 dBc (F16); cost at tt: HD2 -72.3 -> -65.0 dBc in the same scratch comparison
     - fixed
   * - R-2 logic power not counted
     - power bench counts the analog blocks and the kit-cell drivers; the analog budget is 1.35 mW at tt fast
     - 1.340 mW at tt fast (analog and drivers); logic 0.132 mW gated (OpenSTA on the routed netlist, make seq-power, scratch run), 0.650 mW before the gating (its clock tree alone 0.285 mW, F25); every whole-filter bench runs the routed netlist with its SDF in d_cosim
     - clock gating built (two sg13g2_lgcp_1, 70 of 76 flops behind them; flow rows met); the power rows' transistor-level logic open (F32; signoff/pending, gate_level_sequencer)
   * - R-3 even/odd offset pattern averaged away
     - offset bench (30 draws, tt, fast) prints vos_even_mv, vos_odd_mv and fs2_mv; the offset row takes the parity larger in magnitude; project row fs2_pattern (mean +- 3 sigma <= 0.5 mV)
     - offset -11.1 .. 8.7 mV; fs2_pattern -1.08 .. 1.20 mV (CI run of a962236; other mismatch draws than before, F34)
     - offset met; fs2_pattern not met, no offset storage built yet (F21)
   * - R-4 summer settling and stability depend on the programme
     - step bench runs programme 3 (1/beta ~ 5.7) and programme 4 (sum |h| = 4.33 CF) at every corner; ac_sum at both beta ends (scratch copies of the deck, fast mode, ff_hot and ss_hot)
     - programme 4 worst 0.48 % (ff_hot); phase margin 74.8 deg at 1/beta ~ 5.7, 55.4 deg at 1/beta ~ 2.5, 31.4 deg at 1/beta ~ 1.2 (ff_hot)
     - guaranteed for 2.5 <= 1/beta <= 5.7 (design notes); below 2.5 open (F20)
   * - R-5 CF = 0 and reset leave the summer integrating leakage
     - DC path on C_LS (RP1 700 kohm across it, RP2 500 kohm to VSS); park bench: a 50 us reset and 50 us with CF = 0 at ff_hot, slow mode (park rows); planted fault park_divider_rail
     - reset: VOUT 0.5997..0.6012 V, drift 4.3e-05 mV/us; CF = 0: 0.5999..0.6038 V, drift 5.7e-05 mV/us (park, ff_hot, slow); the planted fault takes the reset rows out (faults check)
     - fixed
   * - R-6 tap 0 never switches
     - step bench programme 4 (-7 on tap 0) and programme 5 (+7 on tap 0, -7 on tap 6 over 15), every corner
     - tap 0 error: largest error 0.64 % of the sum (programme 5, ff_hot)
     - met
   * - R-7 CI costs ~350 CPU-minutes
     - whole CI on a clean clone; bench costs from its run folders (README)
     - 84 minutes on 8 cores for the whole CI, 544 CPU-minutes of ngspice runs (CI run of a962236, the model bench and the routed sequencer included; 65 minutes and 409 CPU-minutes without them in the CI run of b72ab75)
     - not met (F22)
   * - R-8 the VCM decap is a PMOS on VDD
     - psrr bench (benches/psrr.sp; a 10 mV sine on the fixture's VDD, VIN at VCM; run by make records, outside CI; doc/results/psrr.csv); datasheet, supply rejection
     - psrr runs of commit 692812d, tt, fast, extracted array: 42.4 dB at 100 kHz, 29.2 dB at 700 kHz, 4.7 dB at 64.1 MHz (5.8 mV at the output for 10 mV on VDD)
     - characterised, in the datasheet; no design change (the decap and the summer's rejection near its unity gain not separated by a run)

Found on the landed filter
==========================

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - finding
     - run or test
     - figure
     - status
   * - bank buffers with a tap of magnitude 0: 49.5 deg (ss_cold, slow)
     - ac_buf by double injection, no section to 7 Cu; make records-buf, twelve supply and temperature crossings
     - buf_pm worst 61.6 deg (ff_hot, fast); crossings >= 60.7 deg
     - fixed (F34)

The second review's cases
=========================

S-1, tap error on late taps
   The plan's read loss (k x 0.18 % for tap k) assumed a bus that starts each read from VCM. The
   bus keeps the last value read, so a read takes C_bus / (C_H + C_bus) of the difference between
   the slot and that value: a slowly moving signal loses almost nothing, a step loses most on the
   reads right after it. The step bench runs the programme with the whole weight on tap 6
   (0, -1, -1, -1, -1, -1, 7 over 3), and the taps row takes the worst of all its programmes.

S-2, no sampling strobe for the converter
   The filter has an output pin SMP, high during S and falling half a tick (6.25 ns fast) before
   any summing or feedback switch opens; every bench samples VOUT at SMP's fall, and the edge bench
   checks that order (seq_edges: SMP at 39.5, BS, XS, YO at 40).

S-3, settling measured against the end of S
   The settle bench stops the clock in two summing phases for 32 ticks (twice a summing phase) and
   times a full-scale step of each polarity from SMP's rise against the output's own settled
   trajectory, a line fitted over the held phase's late part (the floating summing node still
   drifts by its leakage; the drift is printed as its own figure). The project's own rows
   settle_closed_fast and settle_closed_slow hold the settling within the normal closed time
   (SMP's rise to its fall, 15.5 ticks), which is what the converter needs.
