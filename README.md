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
table and timing: [docs/design.md](docs/design.md). Design review: [docs/review.md](docs/review.md).
Design failures: [docs/failures.md](docs/failures.md).

## Results

RESULTS_TABLE

## Use

On a fresh machine of this kind (ngspice, Icarus Verilog, the IHP SG13G2 kit in $PDK_ROOT and the
`signoff` command installed), from the project's root:

    make setup demo     # installs the Python packages, builds the sequencer, runs the filter at the
                        # typical corner on a two-tone sine, prints its samples, plots docs/func_tt.png
    make setup test     # the project's tests (pytest)

`make signoff` runs the sign-off. The project needs the sign-off command `signoff`, the machine's
tested sign-off tool: `signoff run signoff/dabtapfilter.toml` runs every bench at the typical, slow
and fast corners of process, supply and temperature (and a 30-sample mismatch run for the offset),
and holds each figure to the specification. Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending),
the one list of unmet figures and unbuilt parts, which CI prints.

CI ([.ci/run](.ci/run)) installs what it uses, builds from source, runs `make test`, and runs
`signoff run` on each configuration in signoff/.
