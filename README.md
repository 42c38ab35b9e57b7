# dabtapfilter

A seven-tap programmable switched-capacitor FIR filter IP for IHP SG13G2 (sg13_lv devices, one
1.2 V supply), for a sensor or imaging chip: it sits between the sensor's front end and the chip's
SAR converter and removes out-of-band tones before they are sampled. Coefficients are signed, -7 to
+7 unit capacitors (Cu = 1 pF) a tap, the feedback capacitor 1 to 15 Cu; it runs at 2 MS/s on high
bias or 250 kS/s on low bias. Input 0.2 Vpp about 0.25 V, output about 0.6 V, DC gain 2.5 for the
default programme (0, 1, 3, 7, 3, 1, 0 over 6).

The technique is the even-odd delay line: two banks of hold capacitors take alternate samples, each
bank is read in place through its own follower, so a sample is written once and never copied, and
the clock stays a counter, a parity bit and two slot pointers.

```
 VIN ──┬── write TG ── even bank: 4 slots, 10 pF ── read TGs ── BUFE (follower) ──┐ BE
       ├── write TG ── odd bank:  4 slots, 10 pF ── read TGs ── BUFO (follower) ──┤ BO
       │                                                     parity mux, taps 1..6 │
       └── tap 0 sections                      coefficient array: 7 taps x (1, 2, 4 Cu)
                                               with sign switches;  CF: 1, 2, 4, 8 Cu
 VCM 0.25 V (decap) ── hold and tap reference          summing node ── SUM (Miller) ── VOUT ──> SAR
 VOCM 0.6 V (decap) ── CF reference, parking level     CF switches, parking capacitor C_LS
 IBIAS 10 uA, HS ── bias mirror ── BUFE, BUFO, SUM      (x1 fast, x1/8 slow)
 CLK (40 fs), RST_N, C0..C6[3:0], CF[3:0] ── sequencer (SystemVerilog) ── kit-cell drivers ── switches
                                              SMP: high in the summing phase; the converter samples at its fall
```

Blocks, one file each: [src/holdbank.spice](src/holdbank.spice), [src/opamp.spice](src/opamp.spice)
(the bank buffers and the summer), [src/coefarray.spice](src/coefarray.spice) (drawn by
[layout/coefarray.tcl](layout/coefarray.tcl)), [src/summer.spice](src/summer.spice),
[src/bias.spice](src/bias.spice), [src/tg.spice](src/tg.spice), the top
[src/dabtapfilter.spice](src/dabtapfilter.spice), the sequencer [rtl/sequencer.sv](rtl/sequencer.sv)
(its phase registers clock-gated) with its drivers [src/seqdrv_cells.spice](src/seqdrv_cells.spice),
run in the benches as the flow's routed netlist in d_cosim (zero delays; its SDF in the Icarus benches, failure note F33)
([src/seqdrv.spice](src/seqdrv.spice)), its self-checking bench, reset test and glitch test on the
RTL and on the routed netlist [tb/](tb/), its OpenROAD flow [flow/run.sh](flow/run.sh) (`make`
runs it, about 2 minutes), and the netlist as kit cells at transistor level
([src/seqdrv_gl.spice](src/seqdrv_gl.spice), `make logic`, [logic/gl2spice.tcl](logic/gl2spice.tcl)
with each net's route capacitance from the flow's SPEF, [logic/spef_caps.py](logic/spef_caps.py);
its power bench, `make records-logic`, has no complete run yet, failure note F32). Switch table, timing, the drawn array and the
block budget: [doc/design.md](doc/design.md). Review table: [doc/design_review.rst](doc/design_review.rst).
Design failures: [doc/failures.md](doc/failures.md). Datasheet: [doc/datasheet.md](doc/datasheet.md). Behavioural
model: [model/dabtap.py](model/dabtap.py), characterised at each corner by the model bench
([benches/model/model_bench.py](benches/model/model_bench.py): block runs give its parameters, a
transistor step response of one programme is what it is held to). Records too long for CI, `make
records`: the model's linearity against level and frequency and a long spectrum
([doc/model_records.png](doc/model_records.png)), and the supply rejection (benches/psrr.sp), into
[doc/results/](doc/results/); `make records-buf`: the bank buffers' loop (ac_buf) at the crossings of
1.14 and 1.32 V with -40 and 85 C for slow, typical and fast devices, into
[doc/results/buf_pm.csv](doc/results/buf_pm.csv).

## Results

Figures from the CI run of commit a962236 on a clean clone (`.ci/run` with CI=true and an empty
HOME: `make test`, then `signoff run signoff/coefarray.toml` and `signoff run
signoff/dabtapfilter.toml`; ngspice with the flow's routed sequencer netlist in d_cosim and its
kit-cell drivers at transistor level; SIGNOFF OPEN for both, exit 0; 84 minutes on 8 cores, alone
on the machine). The commits after it change documents, the generated results in doc/results/,
the model's parameter file (model/params_tt.json, from that run's model bench at tt), the reasons
in signoff/pending, comments in benches/ac_buf.sp and the record scripts' shared CSV writer; no
circuit and no line that a bench simulates.
Corners: tt; ss_cold (ss, 1.14 V, -40 C); ss_hot (ss, 1.14 V, 85 C); ff_hot (ff, 1.32 V, 85 C).
Fast = 2 MS/s on high bias, slow = 250 kS/s on low bias. Every whole-filter bench (func, step,
thd, settle, offset, power, park, the model bench's step response) and the readloss, noise and arr
benches simulate the coefficient array as extracted from its layout (Magic, capacitance only); the
other blocks are schematics with junction areas. Taps by corner: 0.93 % tt, 1.05 % ss_cold,
1.23 % ss_hot, 0.9998 % ff_hot. The bank buffers' loop over the crossings of 1.14 and 1.32 V with
-40 and 85 C for slow, typical and fast devices (`make records-buf` on commit a962236, schematic
buffers with the extracted array, doc/results/buf_pm.csv): 60.7 deg at its worst (ff, 1.32 V,
-40 C, fast, 7 Cu). The table below is generated from the CI run
(doc/results/rows.py).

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

The drawn array alone (signoff/coefarray.toml, same run): DRC 0 markers, LVS match, extraction
passed; arr_ratio as in the table; area 388 x 432 um (0.168 mm2). Planted faults, each caught in
the same run: park_divider_rail (circuit, park_reset_min: 0.0067 V), seq_negative_reference_late
(logic, seq_bench: 7223 failures), buffer_cc_short (circuit, buf_pm: 29.5..48.5 deg over the
corners and modes; it also moves the model: the model bench on a patched copy at tt read sndr_db
60.80 -> 59.38 dB, tap_agree_pct 0.088 -> 0.138 %), centroid_map_slip (layout, LVS).

What each bench cost in that run (each run's time from its deck to its log; 8 runs at a time on 8
cores; review finding R-7 asks for 25 minutes and 180 CPU-minutes in all: not met, failure note
F22):

| bench | runs | minutes (sum of runs) | mean per run |
|---|---|---|---|
| func | 8 | 102.7 | 770 s |
| step | 4 | 94.1 | 1412 s |
| offset | 30 | 87.4 | 175 s |
| thd | 4 | 63.1 | 946 s |
| settle | 8 | 56.3 | 422 s |
| model (seven ngspice runs a corner) | 28 | 51.1 | 110 s |
| ac_buf | 8 | 23.7 | 178 s |
| ac_buf (fault buffer_cc_short) | 8 | 18.3 | 137 s |
| noise | 8 | 12.5 | 94 s |
| park | 1 | 8.5 | 510 s |
| park (fault park_divider_rail) | 1 | 8.4 | 504 s |
| power | 2 | 6.7 | 202 s |
| readloss | 4 | 4.6 | 70 s |
| ac_sum | 8 | 3.7 | 28 s |
| seq_edges | 1 | 2.9 | 175 s |
| droop | 4 | 0.2 | 3 s |
| wtrack | 4 | 0.0 | 0 s |
| flow (OpenROAD, two threads) | 1 | 2.5 | 152 s |
| seq_tb, seq_reset, the gate-level Icarus benches | 6 | under 1 | |
| all simulations (ngspice) | 131 | 544 | |

What is not met, and why, is in [signoff/pending](signoff/pending) and [doc/failures.md](doc/failures.md).

![VOUT and its samples against the ideal FIR, tt, fast mode (func, tt fast, extracted array, the CI run of commit a962236)](doc/func_tt.png)

![The drawn coefficient array (Magic, kit generators)](doc/coefarray_layout.png)

## Use

On a fresh machine of this kind (ngspice, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts
in $FLOW_HOME, the IHP SG13G2 kit in $PDK_ROOT and the `signoff` command installed), from the
project's root:

    make setup demo     # installs the Python packages, builds the sequencer, runs the filter at the
                        # typical corner on a two-tone sine, prints its samples, plots doc/func_tt.png
    make setup test     # the project's tests (pytest)

`make signoff` runs the sign-off. The project needs the sign-off command `signoff`, the machine's
tested sign-off tool: `signoff run signoff/dabtapfilter.toml` runs every bench at the typical, slow
and fast corners of process, supply and temperature (and a 30-sample mismatch run for the offset),
the sequencer's Icarus benches and its flow, and the planted faults, and holds each figure to the
specification; `signoff run signoff/coefarray.toml` checks the drawn array (DRC, LVS, extraction,
its ratio row). Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending),
the one list of unmet figures and unbuilt parts, which CI prints.

CI ([.ci/run](.ci/run)) installs what it uses, builds from source, runs `make test`, and runs
`signoff run` on each configuration in signoff/.
