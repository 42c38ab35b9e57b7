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
[doc/results/](doc/results/).

## Results

Figures from the CI run of commit b72ab75 on a clean clone (`.ci/run` with CI=true and an empty
HOME: `make test`, then `signoff run signoff/coefarray.toml` and `signoff run
signoff/dabtapfilter.toml`; ngspice with the RTL sequencer in d_cosim and its kit-cell drivers at
transistor level; SIGNOFF OPEN for both, exit 0; 65 minutes on 8 cores). The commits after it
change only documents and the reasons in signoff/pending. Corners: tt; ss_cold (ss, 1.14 V,
-40 C); ss_hot (ss, 1.14 V, 85 C); ff_hot (ff, 1.32 V, 85 C). Fast = 2 MS/s on high bias, slow =
250 kS/s on low bias. Every whole-filter bench (func, step, thd, settle, offset, power, park) and
the readloss, noise and arr benches simulate the coefficient array as extracted from its layout
(Magic, capacitance only); the other blocks are schematics with junction areas. Taps by corner:
0.94 % tt, 1.07 % ss_cold, 1.29 % ss_hot, 0.97 % ff_hot.

<!-- rows: begin -->
<!-- rows: end -->

The drawn array alone (signoff/coefarray.toml, same run): DRC 0 markers, LVS match, extraction
passed; arr_ratio as in the table; area 388 x 432 um (0.168 mm2). Planted faults, each caught in
the same run: park_divider_rail (circuit, park_reset_min), seq_negative_reference_late (logic,
seq_bench), centroid_map_slip (layout, LVS).

What each bench cost in that run (each run's time from its deck to its log, 8 runs at a time on 8
cores; review finding R-7 asks for 25 minutes and 180 CPU-minutes in all: not met, failure note
F22):

| bench | runs | minutes (sum of runs) | mean per run |
|---|---|---|---|
| step | 4 | 100.8 | 1512 s |
| func | 8 | 89.3 | 670 s |
| offset | 30 | 82.5 | 165 s |
| thd | 4 | 50.6 | 758 s |
| settle | 8 | 47.9 | 359 s |
| park (fault park_divider_rail) | 1 | 7.9 | 475 s |
| noise | 8 | 6.9 | 52 s |
| park | 1 | 6.9 | 415 s |
| power | 2 | 6.2 | 185 s |
| readloss | 4 | 3.0 | 46 s |
| ac_buf | 8 | 2.9 | 22 s |
| ac_sum | 8 | 2.1 | 16 s |
| seq_edges | 1 | 1.8 | 107 s |
| arr | 4 | 0.4 | 5 s |
| droop | 4 | 0.1 | 2 s |
| wtrack | 4 | 0.0 | 0 s |
| flow (OpenROAD, two threads) | 1 | 2.0 | 121 s |
| seq_tb, seq_reset (Icarus) | 2 | under 0.5 | |
| all simulations (ngspice) | 99 | 409 | |

What is not met, and why, is in [signoff/pending](signoff/pending) and [doc/failures.md](doc/failures.md).

![VOUT and its samples against the ideal FIR, tt, fast mode (func, tt fast, extracted array, the same CI run)](doc/func_tt.png)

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
