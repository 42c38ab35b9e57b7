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
(the bank buffers and the summer), [src/coefarray.spice](src/coefarray.spice),
[src/summer.spice](src/summer.spice), [src/bias.spice](src/bias.spice), [src/tg.spice](src/tg.spice),
the top [src/dabtapfilter.spice](src/dabtapfilter.spice), the sequencer
[rtl/sequencer.sv](rtl/sequencer.sv) with its drivers [src/seqdrv.spice](src/seqdrv.spice). Switch
table and timing: [doc/design.md](doc/design.md). Design review: [doc/review.md](doc/review.md).
Design failures: [doc/failures.md](doc/failures.md).

## Results

Every figure below is from the schematic (no block is drawn yet), from the sign-off run that CI makes
(`signoff run signoff/dabtapfilter.toml`, ngspice, transistors with the RTL sequencer in d_cosim), on a
clean clone of commit 63b6e0f, the circuit as committed here (46 minutes on 8 cores). Corners: tt;
ss_cold (ss, 1.14 V, -40 C); ss_hot (ss, 1.14 V, 85 C); ff_hot (ff, 1.32 V, 85 C). Fast = 2 MS/s on
high bias, slow = 250 kS/s on low bias. The plot is doc/func_tt.png (the same run, tt fast).

| row | limit | worst (corner, mode) | range over the runs | status |
|---|---|---|---|---|
| function_tt: response error at fs/20 and 0.385 fs | <= 2 % | 0.60 % (tt, fast) | | met |
| function: the same, every corner, both modes | <= 2 % | 1.18 % (ss_cold, fast) | 0.60 .. 1.18 % | met |
| taps: each tap from a step, three programmes | <= 1 % of the sum | 3.39 % (ss_hot) | 1.27 .. 3.39 % | not met |
| thd at 0.5 Vpp, fs/20, fast | <= -60 dBc | -49.0 dBc (ss_cold) | -71.7 (tt) .. -49.0 dBc | not met |
| settle_fast: 0.5 mV, full-scale step | <= 200 ns | 358 ns (ff_hot) | 121 (tt) .. 181 (ss_hot), 358 ns | not met (ff_hot) |
| settle_slow | <= 1600 ns | 8646 ns (ff_hot) | 554 (tt) .. 744 (ss_hot), 8646 ns | not met (ff_hot) |
| sum_gain: summer open-loop gain, real loads | >= 60 dB | 77.3 dB (ss_hot, fast) | 77.3 .. 87.5 dB | met |
| sum_pm: summer phase margin | >= 55 deg | 70.0 deg (ff_hot, fast) | 70.0 .. 76.3 deg | met |
| buf_gain: bank buffers, 0.14..0.36 V | >= 60 dB | 68.2 dB (ff_hot, fast) | 68.2 .. 82.9 dB | met |
| buf_pm: bank buffers, 1 and 7 pF taps | >= 55 deg | 62.5 deg (ff_hot, slow) | 62.5 .. 81.5 deg | met |
| noise: estimate (.noise + kT/C) | <= 150 uVrms | 222 uVrms (ff_hot, slow) | 151 (ss_cold, fast) .. 222 uVrms; tt 181 fast, 193 slow | not met |
| offset: mean +- 3 sigma, 30 samples (tt, fast) | +-50 mV | -13.9 .. -0.7 mV | | met |
| power_fast (tt) | <= 1.5 mW | 1.42 mW | | met |
| power_slow (tt) | <= 0.4 mW | 0.21 mW | | met |
| thd_stretch (gates nothing) | <= -70 dBc | -49.0 dBc (ss_cold) | -71.7 dBc at tt | met at tt only |
| model_taps, sndr_model, sequencer bench, reset test, flow rows | | | | not built yet |

The project's own rows (review findings; doc/review.md):

| row | limit | worst (corner) | range | status |
|---|---|---|---|---|
| settle_closed_fast: settled by SMP's fall | <= 193.75 ns | 358 ns (ff_hot) | as settle_fast | not met (ff_hot) |
| settle_closed_slow | <= 1550 ns | 8646 ns (ff_hot) | as settle_slow | not met (ff_hot) |
| seq_edges: gate edges off their tick (tt) | 0 | 0 of 1146 checked | | met |
| read_loss: share of the slot-bus difference a read takes | <= 0.18 % | 3.98 % (ss_cold) | 0.38 (tt) .. 3.98 % | not met |
| hold_droop: 24 us hold | <= 50 uV | 688 uV (ff_hot) | 1.5 .. 688 uV | not met (out of reach, F1) |
| write_ron: write TG at mid-range | <= 150 ohm | 138 ohm (ss_hot) | 79 .. 138 ohm | met |

What is not met, and why, is in [signoff/pending](signoff/pending) and [doc/failures.md](doc/failures.md).

![VOUT and its samples against the ideal FIR, tt, fast mode](doc/func_tt.png)

## Use

On a fresh machine of this kind (ngspice, Icarus Verilog, the IHP SG13G2 kit in $PDK_ROOT and the
`signoff` command installed), from the project's root:

    make setup demo     # installs the Python packages, builds the sequencer, runs the filter at the
                        # typical corner on a two-tone sine, prints its samples, plots doc/func_tt.png
    make setup test     # the project's tests (pytest)

`make signoff` runs the sign-off. The project needs the sign-off command `signoff`, the machine's
tested sign-off tool: `signoff run signoff/dabtapfilter.toml` runs every bench at the typical, slow
and fast corners of process, supply and temperature (and a 30-sample mismatch run for the offset),
and holds each figure to the specification. Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending),
the one list of unmet figures and unbuilt parts, which CI prints.

CI ([.ci/run](.ci/run)) installs what it uses, builds from source, runs `make test`, and runs
`signoff run` on each configuration in signoff/.
