# dabtapfilter: review table

Each finding of the plan's design review (DR-1 to DR-12, "dabtapfilter: design review of the plan")
and of the second review of the plan (S-1 to S-3) has a run or a test here. Figures are from the
schematic (no block is drawn yet), from the bench named in the row as the sign-off run on a clean
clone of commit 63b6e0f ran it (the CI run the README's results come from), at the corner and mode
given. Two figures are from single-bench runs outside it, and say so: the YO TG's 3.4 kOhm (a DC run
of one 10 + 10 um TG at ss_cold) and the decaps' capacitance (a small-signal run at 1 MHz).
"Met" means the figure holds its bound in the runs listed; "not met" rows stand in signoff/pending
or in doc/failures.md; "not built" means the run does not exist yet.

| finding | run or test | figure (schematic) | status |
|---|---|---|---|
| DR-1 follower output stage out of headroom at the bottom of the range | ac_buf: followers at 0.14, 0.25 and 0.36 V in, 1 and 7 pF taps, both modes, every corner (row buf_gain); the second stage's NMOS sink at gm/Id ~ 19 | worst 68.2 dB (ff_hot, fast); thd -71.7 dBc at tt | met (gain); thd open at the slow corners (F9) |
| DR-2 summer restarted from VCM each S | C_LS parks the summer at ~VOCM (0.63 V seen) in R1..R3; settle: full-scale step of each sign, every corner; power | settle 121..181 ns fast at tt, ss_cold, ss_hot; 1.42 mW at tt | met but at ff_hot (F10: drift in the held phase) |
| DR-3 CF's output switch at mid-rail inside the loop | summer's YO TG, 20 + 20 um per Cu (~290 ohm for CF = 6 at 0.6 V, ss_cold, from 3.4 kOhm for 10 + 10 um, single-bench DC run); ac_sum and settle include it at every corner | sum_pm >= 70.0 deg; settle 163 ns at ss_cold | met |
| DR-4 nulling resistor fixed while slow mode divides the currents | nulling MOS biased through a replica of the second stage; ac_buf and ac_sum at hs = 0 and 1, 1 and 7 pF, every corner | buf_pm >= 62.5 deg, sum_pm >= 70.0 deg (slow and fast) | met |
| DR-5 logic power not derived | power bench: VDD's power with the kit-cell drivers at transistor level (the RTL in d_cosim draws nothing) | 1.42 mW fast, 0.21 mW slow at tt | partly: the logic's own power needs the gate-level sequencer (not built) |
| DR-6 read loss: a 5 fF bus cannot be built | C_H = 10 pF, read TG 2 um; readloss bench (one slot read six times, alternating with another); taps row | 0.38 % tt, 0.43 % ff_hot, 4.0 % ss_cold, 2.5 % ss_hot (limit 0.18 %) | not met (F5) |
| DR-7 noise budget missed the read switch and 1/f | noise bench prints every term by name (.noise of the followers and the summer in their loops plus kT/C, an estimate) | 151..222 uVrms (tt: 181 fast, 193 slow; ff_hot slow worst); at tt fast: buffers 118, summer 120, tap sampling 42, flicker 29, hold slots 28, CF reset 26, read switches 16 | not met (F7) |
| DR-8 write TG a lone NMOS: tracking distortion | write TG 11 um NMOS + 1 um PMOS; wtrack bench (R_on over 0.14..0.36 V); thd at ss_cold | 135 ohm at 0.25 V, ss_cold; thd -49.0 dBc at ss_cold | R_on met; thd at ss_cold open (F9) |
| DR-9 negative taps are not parasitic-insensitive | small NMOS switches on plate B (0.5 um per Cu); step bench programme 2 (-7 on tap 3) | programme 2: 0.46 % ss_hot .. 0.77 % ff_hot (default programme 0.32 .. 1.46 %) | met for the signed programme |
| DR-10 read windows shorter than budgeted, tap 0 worst | tap 0 samples VIN directly; three reads of 87.5 ns; seq_edges checks every gate edge's tick at the kit drivers | 0 mismatches of 1146 edges (tt) | met (edges); taps at ss_hot open |
| DR-11 reference kickback at the start of S | decaps 51..55 pF (VCM, 22 PMOS fingers) and 52..56 pF (VOCM, 23 NMOS fingers) over the corners (single-bench small-signal run); benches drive both through 50 ohm; settle prints VCM's deviation at the end of a normal S | VCM within 0.04 mV of 0.25 V at the end of S (settle, every corner and mode) | met |
| DR-12 hold leakage over six slow periods | droop bench (24 us hold, VIN and bus at the other end), every corner | 688 uV at ff_hot, 23 uV ss_hot, 7 uV tt | not met; out of reach after three recorded attempts (F1) |
| S-1 tap error on late taps | step bench programme 3 (0, -1, -1, -1, -1, -1, 7 over 3), in the taps row | 1.27 % tt .. 3.39 % ss_hot | not met (F5) |
| S-2 no sampling strobe for the converter | output pin SMP; every bench samples at its fall; seq_edges checks SMP at 39.5 before BS, XS, YO at 40 | 0 mismatches | fixed |
| S-3 settling measured against the end of S | settle bench holds S for 80 ticks, both polarities; own rows settle_closed_fast/slow | 121..181 ns fast (tt, ss_cold, ss_hot); ff_hot 358 ns (F10) | fixed in the bench; row open at ff_hot |

## The second review's cases

- **S-1. Tap error on late taps.** The plan's read loss (k x 0.18% for tap k) assumed a bus that
  starts each read from VCM. Here the bus keeps the last value read, so a read takes C_bus/(C_H +
  C_bus) of the difference between the slot and that value: a slowly moving signal loses almost
  nothing, a step loses most on the reads right after it. The step bench runs the programme with the
  whole weight on tap 6 (0, -1, -1, -1, -1, -1, 7 over 3) as its third programme, and the taps row
  takes the worst of all three programmes.
- **S-2. No sampling strobe for the converter.** The filter has an output pin SMP, high during S and
  falling half a tick (6.25 ns fast) before any summing or feedback switch opens; every bench samples
  VOUT at SMP's fall, and the edge bench checks that order (seq_edges: SMP at 39½, BS, XS, YO at 40).
- **S-3. Settling measured against the end of S.** The settle bench stops the clock in two summing
  phases for 80 ticks (five summing phases), so the output reaches its true final value there; it
  times a full-scale step of each polarity from SMP's rise. The project's own rows settle_closed_fast
  and settle_closed_slow hold the settling within the normal closed time (SMP's rise to its fall,
  15.5 ticks), which is what the converter needs.
