# dabtapfilter: datasheet

A seven-tap programmable switched-capacitor FIR filter IP for IHP SG13G2 (sg13_lv devices, one
1.2 V supply). It sits between a sensor's analog front end and the chip's SAR converter: it takes
the front end's signal, 0.25 V ± 0.1 V, filters it with seven signed coefficients, and hands the
converter one output sample a period at 0.6 V ± 0.25 V together with a strobe, SMP, at whose
falling edge the converter samples. 2 MS/s on high bias, 250 kS/s on low bias.

Sources of the figures. Unless a line says otherwise, every figure is from the CI run of commit
a962236 on a clean clone (`.ci/run`, `signoff run` at the corners tt; ss_cold: ss, 1.14 V,
-40 C; ss_hot: ss, 1.14 V, 85 C; ff_hot: ff, 1.32 V, 85 C), simulated on transistors (ngspice,
the flow's routed sequencer netlist in d_cosim with its kit-cell drivers at transistor level); the
coefficient array is the one extracted from its drawn layout, the other blocks are schematics.
Figures of the behavioural model say so where they stand (the model bench's rows of that run;
the model's section: the model bench's run at tt, model/params_tt.json, and make records). The run
results the plots use are in doc/results/ (extracted from the run of a962236 by
doc/results/extract.py); doc/plot_datasheet.py draws them.

## Pins

| pin | dir | range and use |
|---|---|---|
| VDD, VSS | supply | 1.14..1.32 V; one supply for the analog blocks, the drivers and the logic |
| VIN | in | 0.25 V ± 0.1 V; characterised from a 500 ohm source |
| VCM | in | 0.25 V reference; 51..55 pF on chip (MOS decap); characterised through 50 ohm |
| VOCM | in | 0.6 V, the converter's common mode; 52..56 pF on chip; characterised through 50 ohm |
| VOUT | out | 0.6 V ± 0.25 V, valid at SMP's fall; load 2 pF (the converter) + 50 fF |
| SMP | out | the converter's strobe: high during the summing phase, the converter samples at its fall |
| IBIAS | in | 10 uA into the bias mirror |
| HS | in | static; 1 = high bias, 2 MS/s (CLK 80 MHz); 0 = low bias, 250 kS/s (CLK 10 MHz) |
| CLK | in | 40 x the sample rate; 50 % duty |
| RST_N | in | asynchronous, active low |
| C0..C6[3:0] | in | static; tap k's coefficient: bit 3 sign (1 = negative), bits 2:0 magnitude in Cu |
| CF[3:0] | in | static; the feedback capacitor in Cu, 1..15; 0 parks the output (below) |

Timing (one period = 40 ticks of CLK; tick c starts at a rising edge, c + ½ is the falling
edge): reads R1 = [0, 8), R2 = [8, 16), R3 = [16, 24), summing phase S = [24, 40). SMP rises at
tick 24 and falls at 39½, half a tick (6.25 ns fast, 50 ns slow) before any summing or feedback
switch opens at 40; the converter must finish its sampling within that half tick. Every switch
edge, SMP's too, comes 1.26..1.56 ns after the CLK edge that sets it in the benches (seq_edges, tt:
the routed netlist with zero delays in d_cosim, whose own output delay of 1 ns stands for the
logic's, and the kit drivers at transistor level); with the routed layout's delays (its SDF,
typical Liberty) 1.79..2.57 ns (seq_edges on a scratch copy, 0 of 1162 edges wrong). Output sample n at SMP's fall in
period n:

    y[n] = VOCM + sum_{k=0..6} h_k (x[n-k] - VCM) / CF,

with h_k = ±C_k in Cu and x[n] the input at tick 23½ of period n. Period 0 starts at the first
rising CLK edge after RST_N rises; y[n] is the filter of samples taken after reset from n = 6 on
(n at least the largest tap with a non-zero coefficient).

## Coefficient and CF coding, and the noise gain the summer is built for

h_k = (1 - 2 C_k[3]) x C_k[2:0], -7..+7 Cu; a tap of magnitude 0 is off whatever its sign bit.
Its node is still read in its window (the reads run whatever the coefficients); the bank buffers
keep their phase margin with that bare node as with 1 to 7 Cu (ac_buf, row buf_pm).
CF = CF[3:0] Cu. The DC gain is sum h_k / CF. The summer settles and stays stable (phase margin
at least 55 deg) at every corner and in both modes for programmes whose noise gain

    1/beta = (CF + sum |h_k| + ~2 Cu of summing-node parasitics) / CF

lies between 2.5 and 5.7. The top of that range is what the taps row's programmes
0,-1,-1,-1,-1,-1,7 / 3 and -7,4,3,-5,2,4,1 / 6 (sum |h_k| = 4.33 CF) reach; they are run at every
corner (taps row). The bottom was found with the summer's loop alone (ac_sum on copies of the
deck, fast mode, outside the sign-off): 55.4 deg at 1/beta ~ 2.5 (ff_hot), and 31.4 deg (ff_hot),
45.0 deg (ss_hot) for one 1 Cu tap over CF = 15 (1/beta ~ 1.2). Programmes below 2.5 are not
guaranteed (failure note F20). The default programme 0,1,3,7,3,1,0 / 6 has 1/beta ~ 3.8.

## Modes, reset and CF = 0

| state | VOUT |
|---|---|
| running, CF >= 1 | y[n] at SMP's fall; parked near VOCM in R1..R3 (time constant ~0.7 us) |
| running, CF = 0 | 2.4 VCM ~ 0.60 V with ~2 mV of the switching's kicks; SMP still pulses (0.5999..0.6038 V over 50 us, drift 6e-5 mV/us; park bench, ff_hot, slow) |
| reset (RST_N low), with or without CLK | 2.4 VCM ~ 0.60 V, static (0.5997..0.6012 V over 49 us, drift 4e-5 mV/us; park bench, ff_hot, slow); every switch idle, SMP low |

## Characteristics

Every row of the specification, with its worst figure over the corners and modes that the row
names, where that worst is, the spread, and what the figure is simulated on (the table is generated
by doc/results/rows.py from the run's values; limits are the specification's):

<!-- rows: begin -->
Every row of the specification, from the CI run of commit a962236:

| row | limit | worst figure (where) | range | source | status |
|---|---|---|---|---|---|
| function_tt | <= 2 % | 0.4247 % (tt hs=1) |  | transistors, extracted array | met |
| function | <= 2 % | 0.5318 % (ff_hot hs=1) | 0.3169 .. 0.5318 | transistors, extracted array | met |
| taps | <= 1 % | 1.227 % (ss_hot) | 0.9308 .. 1.227 | transistors, extracted array | not met (pending) |
| thd | <= -60 dBc | -71.23 dBc (ss_hot hs=1) | -76.95 .. -71.23 | transistors, extracted array | met |
| settle_fast | <= 200 ns | 178.4 ns (ss_hot hs=1) | 109.6 .. 178.4 | transistors, extracted array | met |
| settle_slow | <= 1600 ns | 746.8 ns (ss_hot hs=0) | 478.3 .. 746.8 | transistors, extracted array | met |
| sum_gain | >= 60 dB | 74.03 dB (ff_hot hs=1) | 74.03 .. 81.92 | schematic | met |
| sum_pm | >= 55 deg | 66.22 deg (ff_hot hs=1) | 66.22 .. 74.24 | schematic | met |
| buf_gain | >= 60 dB | 68.77 dB (ss_hot hs=1) | 68.77 .. 81.12 | schematic | met |
| buf_pm | >= 55 deg | 61.57 deg (ff_hot hs=1) | 61.57 .. 76.99 | schematic | met |
| noise | <= 150 uVrms | 193.8 uVrms (ff_hot hs=0) | 134.9 .. 193.8 | transistors (.noise and kT/C), extracted array | not met (pending) |
| offset | -50 .. 50 mV | -11.15 mV (tt, 3sigma of 30 samples) | -11.15 .. 8.726 | transistors, extracted array | met |
| power_fast | <= 1.5 mW | 1.341 mW (tt hs=1) |  | transistors, extracted array | met |
| power_slow | <= 0.4 mW | 0.209 mW (tt hs=0) |  | transistors, extracted array | met |
| model_taps | <= 0.5 % | 0.2175 % (ss_hot) | 0.07162 .. 0.2175 | model (block runs at the corner) against a transistor step | met |
| thd_stretch | <= -70 dBc | -71.23 dBc (ss_hot hs=1) | -76.95 .. -71.23 | transistors, extracted array | stretch, met |
| sndr_model | >= 60 dB | 58.36 dB (ss_hot) | 58.36 .. 61.7 | model (block runs at the corner) against a transistor step | stretch, not met |
| seq_bench | <= 0 count | 0 count (tt) |  | RTL, Icarus | met |
| seq_bench_checks | >= 1000 count | 1.248e+06 count (tt) |  | RTL, Icarus | met |
| seq_reset | <= 0 count | 0 count (tt) |  | RTL, Icarus | met |
| seq_reset_checks | >= 1 count | 1.061e+05 count (tt) |  | RTL, Icarus | met |
| flow_setup_slow | >= 0 ns | 2.327 ns (tt) |  | routed sequencer, OpenSTA | met |
| flow_hold_slow | >= 0 ns | 0.159 ns (tt) |  | routed sequencer, OpenSTA | met |
| flow_setup_fast | >= 0 ns | 3.31 ns (tt) |  | routed sequencer, OpenSTA | met |
| flow_hold_fast | >= 0 ns | 0.04 ns (tt) |  | routed sequencer, OpenSTA | met |
| flow_derate | >= 5 % | 5 % (tt) |  | routed sequencer, OpenSTA | met |
| flow_violations | <= 0 count | 0 count (tt) |  | routed sequencer, OpenSTA | met |
| park_reset_min | >= 0.35 V | 0.5995 V (ff_hot hs=0) |  | transistors, extracted array | met |
| park_reset_max | <= 0.85 V | 0.6012 V (ff_hot hs=0) |  | transistors, extracted array | met |
| park_reset_drift | -0.002 .. 0.002 mV/us | 4.667e-05 mV/us (ff_hot hs=0) |  | transistors, extracted array | met |
| park_cf0_min | >= 0.35 V | 0.5999 V (ff_hot hs=0) |  | transistors, extracted array | met |
| park_cf0_max | <= 0.85 V | 0.6035 V (ff_hot hs=0) |  | transistors, extracted array | met |
| park_cf0_drift | -0.002 .. 0.002 mV/us | 5.714e-05 mV/us (ff_hot hs=0) |  | transistors, extracted array | met |
| park_cf0_runs | >= 0.6 V | 1.33 V (ff_hot hs=0) |  | transistors, extracted array | met |
| settle_closed_fast | <= 193.8 ns | 178.4 ns (ss_hot hs=1) | 109.6 .. 178.4 | transistors, extracted array | met |
| settle_closed_slow | <= 1550 ns | 746.8 ns (ss_hot hs=0) | 478.3 .. 746.8 | transistors, extracted array | met |
| seq_edges | <= 0 count | 0 count (tt) |  | kit-cell drivers, routed netlist in d_cosim | met |
| seq_edges_checks | >= 1000 count | 1162 count (tt) |  | kit-cell drivers, routed netlist in d_cosim | met |
| seq_bench_gl | <= 0 count | 0 count (tt) |  | routed netlist with its SDF, Icarus | met |
| seq_bench_gl_checks | >= 1000 count | 1.248e+06 count (tt) |  | routed netlist with its SDF, Icarus | met |
| seq_reset_gl | <= 0 count | 0 count (tt) |  | routed netlist with its SDF, Icarus | met |
| seq_reset_gl_checks | >= 1 count | 1.061e+05 count (tt) |  | routed netlist with its SDF, Icarus | met |
| seq_pulses_gl | <= 0 count | 0 count (tt) |  | routed netlist with its SDF, Icarus | met |
| seq_pulses_gl_resets | >= 100 count | 100 count (tt) |  | routed netlist with its SDF, Icarus | met |
| read_loss | <= 0.18 % | 0.2477 % (ff_hot) | 0.2139 .. 0.2477 | schematic | not met (pending) |
| hold_droop | <= 50 uV | 688.4 uV (ff_hot) | 1.5 .. 688.4 | schematic | not met (pending) |
| write_ron | <= 150 ohm | 138.1 ohm (ss_hot) | 78.91 .. 138.1 | schematic | met |
| fs2_pattern | -0.5 .. 0.5 mV | 1.204 mV (tt, 3sigma of 30 samples) | -1.077 .. 1.204 | transistors, extracted array | not met (pending) |
| arr_ratio | <= 0.3 % | 0.3948 % (ff_hot) | 0.3234 .. 0.3948 | extracted array | not met (pending) |
<!-- rows: end -->

The even/odd pattern. Even taps are read through the own bank's follower and odd taps through the
other's, so the two followers' offset difference does not cancel: even and odd output samples
differ, a tone at fs/2 of half that difference. Over 30 mismatch draws at tt its amplitude is
-1.00 .. 1.07 mV (mean ± 3 sigma; offset bench), against 0.5 mV (one LSB of a 10-bit converter
over 0.5 V). No offset storage is built yet (failure note F21).

Supply rejection (benches/psrr.sp through `make records`, tt, fast mode, default programme, VIN
held at VCM; doc/results/psrr.csv, from the psrr runs of commit 692812d): a 10 mV sine on VDD,
folded by the sampling to one bin of the output samples.

| ripple on VDD | at the output (peak, at SMP's fall) | rejection |
|---|---|---|
| 100 kHz (fs/20) | 76 uV | 42.4 dB |
| 700 kHz (0.35 fs) | 347 uV | 29.2 dB |
| 64.1 MHz (32 fs + fs/20) | 5.81 mV | 4.7 dB |

VCM's decap is a PMOS whose channel side sits on VDD (review finding R-8): with VCM's 50 ohm source
it passes part of the ripple onto VCM, every plate's reference, while VIN comes from ground. Near
and above the op-amps' unity gain (tens of MHz) the summer's output stage rejects little of VDD, and
the converter samples VOUT as it is at SMP's fall. The two paths were not separated by a run. Keep
VDD quiet near the clock's harmonics; at 64 MHz a 1 mV ripple puts ~0.6 mV on the sample.

## The behavioural model

model/dabtap.py runs the filter period by period: the ideal FIR, then each tap's weight error (the
read loss with each bus's history in the read order, the followers' and the summer's finite gain,
plate B on negative taps, injection), single-pole settling in each window, the followers' and the
summer's gain against level, and noise (kT/C of every sampling capacitor and the amplifiers' .noise
terms). The model bench (benches/model/model_bench.py) takes its parameters from block runs at each
corner and holds its taps against a transistor step response of the programme
0,-1,-1,-1,-1,-1,7 / 3 in the same bench: rows model_taps and sndr_model in the table above. Its
distortion does not follow the transistors' over the corners (8.6 dB cleaner than the thd bench at
tt, 10 dB worse at ss_hot; failure note F31), so its THD and SNDR records are indications, not
guarantees. `make records` writes the model's linearity against level and frequency and a
65536-sample spectrum (doc/results/model_*.csv, doc/model_records.png) from the parameters of the
model bench's run at tt (model/params_tt.json).

## Power and noise

Power at tt, by block (the power bench on a scratch copy of the top with a 0 V probe in each
block's supply, transistors with the extracted array, run for failure note F19's change of trade;
not a CI run, its totals within 0.001 mW of the table's; fast / slow): summer 0.732 / 0.109 mW, each
bank buffer 0.284 / 0.042 mW, bias 0.023 / 0.003 mW, switch drivers 0.005 / 0.001 mW, IBIAS
0.012 mW; 1.340 / 0.209 mW in all. The logic draws nothing in these runs (its routed netlist runs in
d_cosim). Its own power from the flow (make seq-power: OpenSTA on the routed netlist, typical
Liberty, activity from a simulation of the netlist with its delays, fast mode; scratch run): 0.132
mW with the phase registers clock-gated (sequential 0.091, combinational 0.019, clock tree 0.021),
against a budget of 0.15 mW; 0.650 mW before the gating. With it the fast-mode total would be about
1.47 mW against 1.5 mW. The logic at transistor level (its routed netlist as kit cells with the
route capacitance of its layout, benches/power_logic.sp, make records-logic) has no complete run
yet: ngspice stops on a time step too small just after a clock edge in slow mode, and in fast mode a
run of commit fba4dc5's deck reached its 120-minute time-out beside a CI run without ending
(failure note F32).

Noise at tt, fast / slow (noise bench, uVrms at VOUT): bank buffers 111 / 124, summer 99 / 94,
tap sampling (kT/C) 42, flicker 30 / 22, hold slots (kT/C) 28, CF reset (kT/C) 26, read switches
19 / 12; 162.6 / 167.2 in all.

## Area

Only the coefficient array is drawn: 388 x 432 um (0.168 mm2), 64 units of 1 pF in a common
centroid with dummies (doc/coefarray_layout.png). The hold banks (8 x 10 pF), the op-amps and the
decaps are not drawn yet. The sequencer's routed block from the stock flow (flow/run.sh, as `make`
runs it): 202 x 202 um, 8911 um2 of cells at 33 % utilisation (76 flops, two clock gates).

## Plots

![Frequency response of three programmes at tt, fast: the model's curves (the parameters of the
model bench's run at tt) and the response of the taps that the step bench measured on transistors
(points)](datasheet_response.png)

![THD record at its worst corner](datasheet_thd.png)

![The model's records (make records, parameters of the model bench's run at tt): spectrum,
SNDR and THD against level, gain against frequency](model_records.png)

![Tap error per programme and corner](datasheet_taps.png)

![The drawn coefficient array](coefarray_layout.png)
