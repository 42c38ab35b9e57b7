# dabtapfilter: design notes (block interfaces, switch table, timing)

This page fixes the interfaces between the blocks: cell ports, the switch-control vector that the
sequencer drives, and the tick at which every switch opens and closes. The plan and its budgets are in
the architecture document ("dabtapfilter: architecture and budgets"); this page is the project's
detailed design below it.

## Cells and ports (src/, one subcircuit a file)

| cell | ports | content |
|---|---|---|
| `bias` | `IBIAS HS HS_N VBP VDD VSS` | NMOS diode on IBIAS (10 µA), mirrored to a PMOS diode that sets VBP; HS = 1: ×1, HS = 0: ×1/8 |
| `opamp` | `INP INM OUT VBP VDD VSS RF SLOW` (+ instance parameters for its two sizings) | PMOS-input folded-cascode first stage whose fold nodes follow the input (the cascodes' gate is the tail less a resistor drop), class-AB second stage: PMOS common source and an NMOS pull-down (V_dsat ≤ 0.1 V) whose gate follows stage 1's output through a capacitor that a switch refreshes to the NMOS bias while RF is high; Miller compensation with a PMOS nulling MOS biased through a replica of the second stage, and a section of the compensation capacitor that SLOW (HS_N in the top) joins in slow mode; defaults: bank buffer; the summer passes its own sizing, SLOW on VSS |
| `tg` | `A B EN EN_N VDD VSS` (+ `wn`, `wp`) | CMOS transmission gate |
| `holdbank` | `VIN VCM BUS VDD VSS W0..W3 W_N0..W_N3 BP0..BP3 R0..R3 R_N0..R_N3` | 4 slots C_H = 10 pF; write TG VIN↔top plate, bottom plate NMOS to VCM, read TG top plate↔BUS |
| `coefarray` | `VIN BE BO VCM SUMN X0..X3 Y0..Y3 VSS` + 117 gates (below) | 7 taps × (1, 2, 4 Cu) sections with their switches, parity mux of taps 1..6, CF's 1, 2, 4, 8 Cu caps (switches are in `summer`) |
| `summer` | `SUMN OUT VCM VOCM VBP VDD VSS X0..X3 Y0..Y3` + gates (below) + `RF` | summer op-amp, CF switches, C_LS parking capacitor, its switches and its DC path (RP1, RP2); `RF` is the op-amp's class-AB refresh (the top drives it with LSR) |
| `dabtapfilter` | see the architecture's port table, plus `SMP` | the top: blocks, the sequencer in d_cosim with its kit-cell drivers, VCM/VOCM decaps |

Cu = 1 pF (cap_cmim). Plate A of a tap section is the MIM bottom plate (faces the buffer bus), plate
B the top plate (faces the summing node). CF section j (1, 2, 4, 8 Cu): plate X (top) faces the
summing node, plate Y (bottom) faces the op-amp output.

## The switch-control vector

The sequencer (rtl/sequencer.sv) drives one vector `sw_n[160:0]`, active low (0 = switch closed),
one bit per switch control. Each bit reaches its switch through a kit cell at transistor level
(`sg13g2_inv_*` gives the NMOS gate; a TG's PMOS gate is the same bit through `sg13g2_buf_*`).

| index | name | switch |
|---|---|---|
| `b*12 + s*3 + 0` | `W[b][s]` | bank b (0 even, 1 odd), slot s: write TG, VIN ↔ slot top plate (TG) |
| `b*12 + s*3 + 1` | `BP[b][s]` | slot bottom plate ↔ VCM (NMOS) |
| `b*12 + s*3 + 2` | `R[b][s]` | read TG, slot top plate ↔ bank bus (TG) |
| `24 + k*15 + i*5 + 0` | `AT[k][i]` | tap k, section i (0: 1 Cu, 1: 2 Cu, 2: 4 Cu): plate A ↔ tap node T_k (tap 0: ↔ VIN) |
| `24 + k*15 + i*5 + 1` | `AV[k][i]` | plate A ↔ VCM |
| `24 + k*15 + i*5 + 2` | `BV[k][i]` | plate B ↔ VCM |
| `24 + k*15 + i*5 + 3` | `BT[k][i]` | plate B ↔ T_k (tap 0: ↔ VIN) |
| `24 + k*15 + i*5 + 4` | `BS[k][i]` | plate B ↔ summing node SUMN |
| `129 + (k-1)*2 + 0` | `ME[k]` | tap node T_k ↔ even buffer output BE (k = 1..6) |
| `129 + (k-1)*2 + 1` | `MO[k]` | tap node T_k ↔ odd buffer output BO |
| `141 + j*4 + 0` | `XS[j]` | CF section j plate X ↔ SUMN |
| `141 + j*4 + 1` | `XV[j]` | plate X ↔ VCM |
| `141 + j*4 + 2` | `YO[j]` | plate Y ↔ op-amp output (wide TG) |
| `141 + j*4 + 3` | `YV[j]` | plate Y ↔ VOCM (TG) |
| `157` | `LSS` | C_LS precharge: its plates to VOCM (TG) and VCM (NMOS) |
| `158` | `LSR` | C_LS in the loop: its plates to the op-amp output (TG) and SUMN (NMOS) |
| `159` | `SMP` | the converter's strobe (active low in the vector; the pin SMP is active high) |
| `160` | `RFB` | class-AB refresh of both bank buffers: their pull-down gates to their bias (NMOS in each buffer) |

The d_cosim shell (rtl/seq_cosim.sv) presents one input list, `{CLK, RST_N, C0[3:0], …, C6[3:0],
CF[3:0]}` (34 bits), and one output list, `sw_n[160:0]`, most significant bit first. ngspice's Icarus
shim carries at most 32 bits a port (a 160-bit port drove only 32 pins, from the wrong bits), so the
shell declares the lists as ports of at most 32 bits, from the most significant down; the pins of the
d_cosim instance keep the order above.

## Timing

One period is 40 ticks of CLK; tick c starts at a rising edge, c + ½ is the falling edge. Phases:
R1 = [0, 8), R2 = [8, 16), R3 = [16, 24), S = [24, 40). Period n has parity p = n mod 2; the bank of
n's parity is bank p ("own"), the other bank is 1 − p.

Reads. Tap k (1..6) reads in R_j with j = ⌈k/2⌉; an even tap reads the own bank's buffer, an odd tap
the other bank's. Bank b reads, in R_j, slot (wptr[b] − j) mod 4. Tap 0 "reads" VIN over R1..R3.

For a read window [s, e) (tap 0: [0, 24)):

| switch | positive tap | negative tap |
|---|---|---|
| main (AT positive, BT negative), mux ME/MO, holdbank R | on at s + ½, off at e | same |
| reference (BV positive, AV negative) | on before, **off at e − ½** | on before, **off at e − ½** |
| AV positive | off at s, on at e + ½ | (reference) back on at e + ½ |
| BV negative | — | off at s, back on at 40 + ½ (after S) |
| BV positive | (reference) back on at 40 + ½ | — |
| BS | on at 24 + ½, off at 40 | same |

Disabled section (its magnitude bit 0): AV = BV = on, the rest off, always. Tap node T_k floats between
reads.

Writes. Bank b's write slot wptr[b] tracks VIN (W on, BP on). In the own period of bank b, BP of that
slot opens at 23½ (bottom-plate sampling, with tap 0's reference), W opens at 24, BP closes again at
24½, wptr[b] advances at 24 and the next slot's W closes at 24½. So a slot tracks VIN for about
1000 ns before it samples.

Summer and CF (section j enabled by CF[j]): XV, YV on outside S, off at 24; XS, YO on at 24½, off at 40;
XV, YV back on at 40½. LSR (C_LS in the loop) off at 24, on at 40½; LSS on at 24½, off at 40. SMP is
high from 24 to 39½: the converter samples VOUT at SMP's falling edge, half a tick before any
summing or feedback switch opens; every bench that samples VOUT does so at that edge.

The summing node floats in S, and the closed switches on it leak: a closed NMOS switch (gate at VDD,
channel at VCM) passes gate current into its channel, and the op-amp's PMOS input pair passes gate
current out of its gate. The summer integrates that current on CF, so VOUT moves at a steady rate
through S, downward at either end of the output range. At ff_hot, for the default programme and a
full-scale output of 0.85 V, 1.4 nA flows in (XS 0.54, the nine closed BS 0.52, the op-amp's input
0.35; the open BT switches take 0.01 out, more when their tap nodes sit low); the settle bench shows
-0.28 mV/µs at 0.85 V and -0.12 at 0.35 V in fast mode (-0.05 and -0.02 mV over one closed time,
SMP's rise to its fall), -0.22 and -0.19 mV/µs in slow mode (-0.34 and -0.30 mV over a closed
time); at tt and ss_hot below 0.06 mV/µs. It repeats every period, an offset to the converter, not
settling; the settle bench times the step against the output's own drifting trajectory and prints
the drift apart. XS is 1 µm per Cu for this (at 4 µm the drift was -0.6 mV/µs).

C_LS carries a DC path: RP1 across it (700 kΩ), RP2 from its SUMN-side plate to VSS (500 kΩ). Whenever
LSR is on, the op-amp's loop is C_LS with RP1 and RP2, and VOUT settles at VCM (1 + RP1/RP2) = 2.4 VCM
≈ VOCM, the level that C_LS's precharge gives, so the summing node's leakage can't ramp it; in S the
divider hangs between VOCM and VCM through the LSS switches (0.5 µA each) and touches neither SUMN
nor OUT.

What VOUT does in each state:

| state | summer's loop | VOUT |
|---|---|---|
| running, CF ≥ 1 | S: the enabled CF sections; R1..R3: C_LS with its DC path | in S, VOCM + Σ_k h_k (x[n−k] − VCM) / CF, settled by SMP's fall, then drifting with the leakage (above); in R1..R3, parked at ≈ VOCM (C_LS's precharge, then the divider's 2.4 VCM, time constant ~0.7 µs) |
| running, CF = 0 | C_LS with its DC path, always | 2.4 VCM ≈ 0.60 V with ~2 mV of the switching's kicks; SMP still pulses (park bench, ff_hot, slow: 0.6004..0.6026 V, drift 0.0004 mV/µs) |
| reset (RST_N low), CLK running or not | C_LS with its DC path | 2.4 VCM ≈ 0.60 V, static (park bench, ff_hot, slow: 0.5988..0.6009 V over 49 µs, drift below 0.0001 mV/µs) |
| first periods after reset | as running | period 0 starts at the first rising CLK edge; y[n] is the filter of samples taken after reset from n = 6 on (n ≥ the largest tap with a non-zero coefficient); before that, taps k > n read slots written before the reset (or never written since power-up) |

CF = 0: no section joins (BS stays off for every tap), LSR stays on and LSS off (both on would short
the loop), VOUT stays at 2.4 VCM ≈ VOCM through C_LS's DC path; SMP still runs.

Class-AB refresh. RFB (both bank buffers) is on from 24½ to 39½, while the followers idle, and open
from 39½ through R1..R3, so the buffers' pull-down gates float during every read at the level the
refresh left; it runs whatever the programme. The summer's refresh is LSR itself (on from 40½ to
24, and always with CF = 0): its gate floats only in S.

Points the table leaves to the sequencer, as built (and as the sequencer's bench, tb/seq_tb.sv, checks them): the write slots' W first closes at 0½ of period 0; a CF section whose CF bit is 0 stays parked (XV and YV on, XS and YO off), as a disabled tap section does. After RST_N rises, the first rising CLK edge
starts tick 0 of period 0. The reads (R, ME, MO) run whatever the coefficients, so the read loss a
slot sees does not depend on the programme. A negative section of tap 0, 1 or 2 never returns its
plate B to VCM: its BV would close at 40½ and open again at 40 of the next period, so B goes from
SUMN (virtual ground, at VCM) straight to the tap node. At the first instant of a simulation, before
reset reaches the sequencer, d_cosim drives every output low, so every switch is closed for about
1.2 ns; benches hold RST_N low from the start.

Reset (RST_N low): every switch idle: AV, BV, BP, XV, YV, LSR, RFB on; W, R, AT, BT, BS, ME, MO, XS,
YO, LSS off; SMP low; counter, parity and slot pointers zero. RFB stays on after RST_N rises until
the first rising CLK edge (tick 0 of period 0). The summer's loop is C_LS with its DC path, so
VOUT rests at 2.4 VCM ≈ 0.60 V for as long as the reset lasts, with or without CLK (park bench: a
50 µs reset and 50 µs of CF = 0 at ff_hot).

Output: y[n] = VOCM + Σ_k h_k (x[n−k] − VCM) / CF, valid at SMP's fall in period n; x[n] is the
input at tick 23½ of period n.

## The sequencer through the stock flow (flow/)

flow/run.sh runs rtl/sequencer.sv through OpenROAD-flow-scripts (ihp-sg13g2) out of tree, with
repair at the kit's slow and fast corners (CORNERS = slow fast, 0.1 ns setup and hold margins),
then times the routed layout at each corner alone (flow/sta.tcl): parasitics extracted with the
kit's rules, the SDC flow/sequencer.sdc (12.5 ns on clk, 2 ns input and output budgets, 10 fF on
each sw_n, 5 % derate early and late), propagated clocks. `make all` runs the same flow in
build/flow (about 2 minutes on two cores). Worst slacks in ns, from `make all` on the clock-gated
sequencer (the same flow/run.sh as the flow bench; scratch run, not the CI):

| corner | setup | hold  |
|--------|-------|-------|
| slow   | 2.327 | 0.159 |
| fast   | 3.310 | 0.040 |

0 routing DRC, antenna or unrouted nets; no max-slew, max-capacitance or fanout violator at either
corner (report_check_types on the routed layout, scratch run). The SDC's port budgets still count
from the clock's source, not from the mean clock arrival at the registers that sign-off's timing
asks for.

(The fast corner's hold slack is under the flow's repair margin of 0.1 ns, but not negative.)

Clock gating. The routed netlist has 76 flops: the tick counter's 6 on clk, and 70 behind the two
integrated clock gates sg13g2_lgcp_1 of the RTL (gate A: 54 flops, the P and N registers that
change only in ticks 0, 8, 16 and 24, with the parity, its complement, the slot pointers and the
run flag; gate B: 16 N registers that change in ticks 7, 15, 23 and 39 too). Synthesis merged the
phase registers with equal inputs. A gate's latch takes its enable while clk is low, from the state before the
edge (cnt_nx) and rst_n; the N registers take the falling edge of the gated clock, so no inverter
stands before a gate and the tree builder sees both gated nets (failure note F24). The clock tree
is built behind the gates only, with sg13g2_buf_2 and buf_4; clk drives the counter and the gates
directly, 8 pins (F25).

Logic power, OpenSTA's report_power on the routed layout (typical Liberty, 1.20 V, 25 C;
parasitics extracted; every net's activity from a VCD of the routed netlist with its SDF delays,
fast mode, default programme, 8 periods: `make seq-power`, flow/power.tcl, tb/seq_power.sv):

| sequencer | sequential | combinational | clock tree and gates | total |
|---|---|---|---|---|
| no clock gates (the RTL and flow/ before gating, its own flow run) | 0.349 mW | 0.016 mW | 0.285 mW | 0.650 mW |
| clock-gated, this flow | 0.091 mW | 0.019 mW | 0.021 mW | 0.132 mW |

against the review's budget of 0.15 mW (R-2; its estimate of 0.2 mW for the ungated registers
counted the flops alone: the routed ungated design also had a tree of sg13g2_buf_8 and buf_16
and an inverter at each falling-edge flop). Gated registers still draw 0.8 uW each (their D pins
follow the counter's decode in every tick); the counter's six flops 36 uW.

Gate-level netlist in the benches. `make all` compiles the flow's routed netlist (SEQ_GL in the
Makefile, build/flow/orfs/.../6_final.v) with the kit's cell models and rtl/seq_cosim.sv into
build/gl/seq_cosim.vvp, which every whole-filter bench loads in d_cosim, with zero delays. The
routed layout's delays (flow/sdf.tcl writes the SDF at the typical Liberty, no derate;
flow/sdf_icarus.py keeps what Icarus reads: it stops at the first conditional arc that OpenSTA
writes as `A0 == 1'b1 & A1 == 1'b0`) are held by the Icarus benches below; in d_cosim they put
switch edges wrong in slow mode (func at 250 kS/s 3.5..5.4 %, failure note F33). The netlist has
no fill or decap cells (the flow writes the physical-only cells into the layout only).
seq_tb and seq_reset run on the same netlist and SDF at 80 MHz (command benches seq_tb_gl and
seq_reset_gl, tb/run_gl.sh): failures 0 of 1247589 checks, unknown outputs 0 of 106099; and
seq_glitch_gl counts output pulses (two changes within 3 ns) through 100 asynchronous resets at
every tick and phase: 0 of 134318 output changes (scratch runs with `signoff sim`, no CI yet).
Every output moves only towards its reset value as any register clears, so it changes once when
the reset tree clears the registers one after another (failure note F27).

The routed netlist against the RTL in d_cosim (scratch runs with `signoff sim`, tt): with its SDF,
seq_edges 0 of 1162 edges wrong, CLK to gate 1.79..2.57 ns against the RTL's 1.26..1.56 ns, func in
fast mode 0.4615 % against 0.4608 % but about a third more run time (its outputs change at their
own times after each edge, more breakpoints for ngspice), and in slow mode the loss of F33. With
zero delays: seq_edges 1.258..1.558 ns, 0 of 1162 wrong; func at tt slow 0.374232 %, the RTL's
figure to the printed digits. The zero-delay netlist passes seq_tb at the fast and the slow tick (0
failures of 1247589 checks) and seq_reset (0 unknowns of 106099) in Icarus (run by hand); nothing
there bounds the order in which Icarus evaluates a clock buffer and a data gate in general, which is
why the delays are held by the SDF benches. In seq_tb a check that falls less than 2.5 ns after an
asynchronous reset waits until then: the reset reaches the outputs through its buffers and the
output gates (more than 1.25 ns for some, F26).

## The sequencer at transistor level (make logic, the logic's power)

`make logic` turns the flow's final gate-level netlist (build/flow/orfs/.../6_final.v, from
flow/run.sh) into one SPICE subcircuit of kit cells, build/logic/sequencer.spice. First
logic/gl2spice.tcl (Yosys in Tcl mode): the kit's cells are read as blackboxes in the port order of
their SPICE subcircuits (directions from the CDL), the netlist is read against them, two ports VPWR
and VGND are added after the module's own and every cell's VDD and VSS pins are tied to them, and
write_spice writes the module with its buses most significant bit first, constants on VPWR and VGND.
A cell that is not in the kit, or an assign (which write_spice would write as a 0 V source), stops
it. Then logic/spef_caps.py adds each net's route capacitance from the flow's extraction
(6_final.spef, total wire capacitance per net), lumped to VGND: 727 nets, 2.36 pF in all, the
largest the clock nets (clk 21 fF, the gated clock's root 24 fF); wire resistance is left out. The
clock-gated netlist gives 696 cells, 5386 transistors: 76 sg13g2_dfrbpq_1, 2 sg13g2_lgcp_1, 216
sg13g2_buf_1 (output and hold buffers), 14 sg13g2_buf_4 of the gated trees, and the decode.

seqdrv has two variants with the same ports: src/seqdrv.spice (the routed netlist in d_cosim behind
bridges, every whole-filter bench) and src/seqdrv_gl.spice (build/logic/sequencer.spice fed from
CLK, RST_N and the programme pins at their real levels); both drive the same kit-cell drivers,
seqdrv_cells (src/seqdrv_cells.spice). The top includes neither: each whole-filter deck includes
the one it runs. No CI bench runs the gate-level variant inside the whole filter: at about 26 s of
one core a tick, the power bench's 325 ticks would take more than 2.3 hours a run.

Supply names. Inside seqdrv the supply net is VPWR, and the sequencer's supply ports are VPWR and
VGND: ngspice (45) replaces a node token that matches a .param name (every deck has vdd) with that
parameter when it stands far down a long subcircuit line (from about its 100th token on, in a scratch
test), without an error, so a port called VDD there left every logic cell and driver unpowered
(failure note F32). seqdrv_cells takes VDD and VSS first for the same reason.

The logic's own power (benches/power_logic.sp, `make records-logic`, outside CI): the sequencer and
its drivers alone, the logic on one bench supply and the drivers on another, the drivers loaded by
the switch gates' estimated loads, clock, reset and programme as in the power bench, averaged over
periods 1 and 2 (one of each parity). Trapezoidal integration, a charge tolerance of 1e-18 C and
a 1e-10 S shunt on every node: with ngspice's defaults (gear or trap) the runs stopped on a time step
too small just after a clock edge, at a different time and node in each run, and three kit cells
(a clock gate, a flop and an inverter) do the same in a scratch deck (F32). With these settings the
slow-mode run still stopped, at 1.50 us; the fast-mode run went 30 minutes without a stop before a
time-out ended it. No complete run exists yet, so the logic's power in this document is the flow's
estimate (OpenSTA, above); where the time goes at 26 s a tick (iterations a time point, rejected
points at the clock edges) is not measured.

## The drawn coefficient array (layout/coefarray.tcl)

The cell `coefarray` is drawn by a Magic script from the kit's generators (`make layout` writes
build/layout/coefarray.gds; `make plot-layout` draws doc/coefarray_layout.png). Its own sign-off is
signoff/coefarray.toml (DRC, LVS, extraction, the row arr_ratio); the models configuration
simulates the extracted netlist in every whole-filter bench.

- 64 units of cap_cmim 25.82 um square in an 8 x 8 array at 38 x 29 um, a ring of dummy units round
  it and narrow dummies along the switch strip, every dummy's plates on VSS. The top-plate contact
  covers 15% of the plate's width: a full contact puts 3.6 fF of plate B on the substrate (Magic's
  extraction of a lone unit), this one 2.2 fF.
- Common centroid: every section of 2 or more units is point-symmetric about the centre, except the
  2-unit sections of columns 3 and 4, mirrored about the horizontal axis half a pitch from it. CF
  takes rows 0 and 7, the 4-unit tap sections are vertical pairs in rows 1-2 and 5-6 (tap 3's a
  square about the centre), single units sit next to the strip.
- A switch strip crosses the middle of the array: the B switches (BV, BT, BS) of every tap section,
  the lines SUMN, VCM, T0..T6 under a VCM plane, and bare Metal5 lanes that join the two halves of a
  section. The A switches and the parity mux sit under the array, where plate A's Metal3 tracks
  arrive; every gate pin is on the bottom edge, SUMN and X0..X3 on the right.
- Plate B floats between its read and S, so what it couples to matters: to VSS or VCM, it adds to a
  negative tap (DR-9); to SUMN, it takes from a positive tap (after a positive read B swings as AV
  returns A to VCM, and the charge it pushes into SUMN goes to the parking capacitor C_LS, which S
  leaves behind); to another tap's node, it mixes the taps. B's routes therefore see only static
  nodes and stay short; they still give plate B 1.1 to 2.3% of its section (bench arr, tt), against
  DR-9's 0.2%: the unit alone gives 0.2% (its MIM edge), the switches about 0.2% (junctions), and
  the routes the rest, about 0.065 fF a um, wherever they run. The row arr_ratio (0.3% of the
  coefficient sum) reads 0.32 to 0.39% over the corners on the negative paths (0.006% on the
  positive ones): not met.
- Extracted wiring (tt): SUMN 63 fF, each tap node 150 to 165 fF (48 fF of it to the next tap
  node's lines), plate B of a 1 Cu section 12 to 14 fF (22 fF for tap 0's, in row 0).

## Power, noise, settling and loop gain per block

Figures from the sign-off run that the README names (extracted coefficient array in the
whole-filter benches, schematic blocks), at tt and at the block's worst corner; the power split from
a scratch copy of the top with a 0 V probe in each block's supply, power bench at tt (the sign-off's
power rows count the total only). The logic's own power is in none of these figures: in d_cosim
the sequencer (now its routed netlist) draws nothing. Its power from OpenSTA is 0.132 mW at tt in
fast mode (the section on the flow above; budget 0.15 mW, the analog blocks with their drivers
1.35 mW).

| block | power, tt fast / slow | noise at VOUT, uVrms (tt fast / slow; worst) | settling | loop (tt; worst) |
|---|---|---|---|---|
| bank buffers (2), class AB, Cc 3.5 pF (4.5 pF slow) | 0.284 + 0.284 mW / 0.042 + 0.042 mW | bank_buffers 111 / 124; 142 (ff_hot slow); flicker 30 / 22; read_switches 19 / 12 | a 0.2 V read into a 7 Cu tap within 87.5 ns: the follower's unfinished part of the 0.2 V read 0.084 % ff_hot, 0.213 % ss_cold, 0.159 % ss_hot, 0.040 % tt (readloss) | gain 72.1 dB, PM 68.1 deg (a bare tap 87.8 deg); worst gain 68.8 dB (ss_hot fast), PM 61.6 deg (ff_hot fast, 7 Cu) (ac_buf, loads from no section to 7 Cu) |
| summer, class AB, Cc 14 pF | 0.732 / 0.109 mW | summer 99 / 94; 115 (ff_hot fast) | full-scale step to 0.5 mV: 125 ns fast, 549 ns slow at tt; 178 ns (ss_hot fast), 746 ns (ss_hot slow) (settle) | gain 78.3 dB, PM 69.6 deg; worst gain 74.0 dB, PM 66.2 deg (ff_hot fast) (ac_sum) |
| bias mirror | 0.023 / 0.003 mW, plus IBIAS's 0.012 mW | in the op-amps' terms | | |
| switch drivers (kit cells) | 0.005 / 0.001 mW | | gate edges 1.26..1.56 ns after CLK (seq_edges, tt) | |
| sampling capacitors | | tap_sampling 42, cf_reset 26, hold_slots 28 at tt (kT/C: 35 / 22 / 24 at ss_cold, 48 / 30 / 32 at ff_hot) | | |
| whole filter | 1.340 / 0.209 mW (power rows: 1.341, 0.209) | 163 / 167 at tt; 194 at ff_hot slow, 135 at ss_cold fast (limit 150) | | |

Noise gain. The summer's noise and its settling scale with 1/beta = (CF + sum |h_k| + ~2 Cu of
summing-node parasitics) / CF. The summer is guaranteed (settling of the taps row's programmes and
phase margin >= 55 deg at every corner) for 2.5 <= 1/beta <= 5.7: the default programme has 3.8;
the step bench runs two programmes at the top end, 0,-1,-1,-1,-1,-1,7 / 3 and -7,4,3,-5,2,4,1 / 6
(sum |h_k| = 4.33 CF). At the low end ac_sum was run at both ends outside the sign-off (scratch
copies of the deck, fast mode): 1/beta ~ 2.5 (CF = 6, 7 Cu of taps) keeps 55.4 deg at ff_hot, and
a programme of one 1 Cu tap over CF = 15 (1/beta ~ 1.2) falls to 31.4 deg at ff_hot and 45.0 at
ss_hot, so such programmes are outside what the summer is built for (failure note F20).

## The behavioural model (model/dabtap.py) and its bench (benches/model/)

The model's equations are in its docstring: reads with each bus's history in the read order above,
the followers' gain against level and single-pole settling over the 7-tick read window, plate B on
negative taps, the summer's finite loop gain at the programme's 1/beta, its gain against level and
single-pole settling from VOCM over the 15.5-tick closed time, and the noise terms of the noise
bench. Its parameters come from block simulations at each corner, in the signoff bench `model`
(benches/model/model_bench.py), which also runs one transistor step response and holds the model
against it. Every deck it runs is written into its own run folder with the corner's models and the
blocks' netlist (the drawn array extracted); fast mode:

| parameter | from | deck (run at the corner by the model bench) |
|---|---|---|
| cu_f (the mean unit), plate_b_frac per tap (sum C_neg / sum C_pos - 1 over the sections the programme enables), c_sumn_f (the tap nodes' coupling to SUMN) | the array alone, AC | benches/arr_ratio.sp |
| c_bus_f (the mean read loss alpha of six read pairs: C_bus = alpha C_H / (1 - alpha)), read_inj_v (the part of a read's loss common to both slots), tau_buf_s (the follower's unfinished part r of a 0.2 V read into a 7 Cu tap: tau = 87.5 ns / ln(1/r)), tap_inj_v (the tap's sample less its slot, taps 1..6) | a hold bank read by its follower into three taps, transient | benches/readloss.sp |
| buf_gain_db | the follower's open-loop gain at slot level 0.25 V (7 Cu tap), from 1/a(v) fitted by a quadratic b0 + b1 v + b2 v^2 over 0.14, 0.15, 0.25, 0.35, 0.36 V (its closed-loop a2 = -b1/2, a3 = -b2/3 are printed, not used) | benches/ac_buf.sp |
| buf_a2_per_v, buf_a3_per_v2 | the read path's gain against level: a follower reads a bus held at VCM - 0.12 .. VCM + 0.12 V into a 7 Cu tap for one read window; the 4 Cu section's held voltage q(u), a cubic c0 + c1 u + c2 u^2 + c3 u^3: a2 = c2/c1, a3 = c3/c1 (the follower's static error and what the tap's switches inject, as the level sets them) | benches/model/readpath.sp |
| sum_gain_db, sum_a2_per_v, sum_a3_per_v2, tau_sum_s | the summer's open-loop gain at VOUT 0.35..0.85 V in the default programme's loop: a2 = -b1/(2 beta), a3 = -b2/(3 beta); tau = 1/(2 pi f_c) at the loop's crossover at 0.6 V, scaled by 1/beta to another programme | benches/ac_sum.sp |
| buf_noise_vrms, read_sw_noise_vrms, buf_flicker_vrms, sum_noise_vrms, c_hold_f, temp_k | .noise of the followers at their taps and of the summer, the read TG's part, kT and C_H at the corner: the noise bench's terms per tap (over sqrt(sum (h_k/CF)^2) of the default programme; the flicker over sqrt(3.25)) | benches/noise.sp with benches/post/noise_post.py |

Not simulated, and so held at the model's neutral value: the followers' and the summer's slew
rates (the model does not slew; tau_buf_s, taken from the transient read, carries what a 0.2 V read
leaves), tap 0's injection (0: no block deck samples VIN on a tap; an offset, no tap weight), and the
summing node's parasitics beyond the array's (the op-amp's input and the switches' junctions: with
2 Cu instead of the 2.3 fF that the array gives, the model's taps of the step programme move by at
most 0.03 % of the coefficient sum at tt, scratch run of the model with the tt parameters).

The transistor side is the step bench's fixture (benches/fixture.inc, prog.inc, the RTL sequencer
in d_cosim with its kit-cell drivers, benches/model/step1.sp) with the taps row's worst programme
0,-1,-1,-1,-1,-1,7 / 3 alone, the input stepped by 0.1 V in period 10 after reset (as the step
bench's first programme: the output repeats itself from period 9 on), and the step bench's tap
extraction. The
model runs the same programme, step and timing. Figures: tap_agree_pct, the largest |model tap -
transistor tap| in % of the coefficient sum (row model_taps, 0.5 %), and sndr_db, the model's SNDR
for the default programme at 0.5 Vpp output near fs/20 with its noise drawn (seed 1; stretch row
sndr_model, 60 dB); each parameter and each tap's error, model and transistors, is printed too.

Figures of the model bench in the CI run of commit a962236 (`signoff run`, one run a corner; model
against the transistors with the extracted array, fast mode; CPU time of its ngspice runs):

| corner | tap_agree_pct (row 0.5 %) | transistor / model tap 6, tap 4 (% of the sum) | sndr_db (stretch 60 dB); without noise | CPU (step run) |
|---|---|---|---|---|
| tt | 0.088 | -0.932 / -0.987, +0.616 / +0.533 | 60.8; 82.4 | 12.1 min (6.5) |
| ss_cold | 0.072 | -1.053 / -1.105, +0.711 / +0.640 | 61.7; 69.5 | 15.8 min (6.5) |
| ss_hot | 0.218 | -1.228 / -1.445, +0.660 / +0.647 | 58.4; 61.9 | 11.9 min (6.7) |
| ff_hot | 0.093 | -1.002 / -1.077, +0.675 / +0.602 | 59.3; 80.8 | 11.0 min (6.8) |

Parameters at tt: read loss 0.224 % a read (C_bus 22.4 fF on C_H 10.01 pF), read injection -4.4 uV
a read, tau_buf 11.2 ns, follower gain 72.5 dB, read path a2 = 1.4e-3 /V, a3 = 0.016 /V^2, summer
gain 79.8 dB, tau_sum 22.0 ns at the default programme's 1/beta of 3.50, plate B 1.29..1.56 % of a
1 Cu section, noise per tap: follower 79.8 uV, read TG 14.0 uV, 1/f 16.7 uV, summer 98.6 uV at
VOUT. The output moved at most 102 uV over the two periods before the step (pre_uv, ff_hot). The
sndr_db figures are set by noise at tt, ss_cold and ff_hot; at ss_hot the read path's a2 (0.018 /V)
sets a distortion that the thd bench does not show (failure note F31).

Records too long for CI (`make records`): the model with the parameters of the tt run
(model/params_tt.json, the bench's own parameter file) gives the linearity against level and
frequency and a 65536-sample spectrum (doc/results/model_level.csv, model_freq.csv,
model_spectrum.csv, doc/model_records.png): SNDR 60.6 dB, THD -82.3 dBc at 0.5 Vpp near fs/20;
the gain follows the ideal FIR within 0.1 dB from DC to fs/2 at 0.2 Vpp input. These are the
model's figures, not a circuit simulation's.
