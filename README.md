# mimic-pump

mimic-pump is the charge pump and loop filter of a 160 MHz clock-and-data-recovery PLL for an optical
link, in IHP SG13G2 at 1.2 V. A replica branch copies the pump's sources and switches, and an
amplifier servos the up current until the replica node sits at the control voltage, so the up and
down currents match across the VCO's 0.30 to 0.50 V fine-tune window. A unity-gain buffer holds the
idle switch node at the control voltage, so no charge is shared when the current is steered. The
phase-error pulses come from a tri-state PFD built of the kit's standard cells. The pump has two
ranges, 25 uA and 100 uA, chosen by the static pin RANGE.

## Block diagram

```
 REF, FB -----> mp_pfd ---- UP, UPB, DN, DNB ----+
 RESET_B -----> (sg13g2 cells)                    |
                                                  v
 IBIAS --> mp_bias -- VBN VBNC VBP VBPC --> +---------------- mp_core (drawn) ---------+
 (10 uA)                                    | mp_isrc --IUP1..4, IDN1..4--> 4 x mp_slice --SN--+
 RANGE ---------------------------------->  |   ^ VGP      IUPR, IDNR --> mp_sw  --SN-R1-OUT-+---+--> VCTRL
                                            |   |                           |   X   REP      |   |
                                            |   +-- VGPA <- mp_ramp <-(REP, OUT)             | mp_lpf
                                            +------------------------------------------------+ 2 k + 20 p,
                           mp_ubuf (unity gain): VCTRL --> X, with C_X                          2 p shunt
```

| block | view | job |
|---|---|---|
| mp_bias | xschem | cascoded NMOS and PMOS mirror bias from the 10 uA reference |
| mp_isrc | xschem | four main 25 uA unit pairs (one to each slice) and four replica units; each up unit a fixed share on VBP and a servoed trim share on VGP |
| mp_slice | xschem | one range slice: a unit's up and down steering pairs (NMOS, 6 um, one finger) into SN or X, each driven by its own local gate and cross-coupled NAND pair from UP or DN alone, so it regenerates its own make-before-break edges; EN low parks the slice on X |
| mp_sw | xschem | replica switches (copies of the slice device, always on) into REP; the spike filter from SN to OUT (R1, 222 ohm rppd) with 4 pF from SN to X |
| mp_ramp | xschem | replica amplifier with the REP compensation network; parks at its balance point while RESET_B is low |
| mp_ubuf | xschem | unity-gain buffer holding X at VCTRL, with the hold capacitor C_X (6 pF) |
| mp_lpf | xschem | 2 kohm rppd and 20 pF cap_cmim, 2 pF cap_cmim in parallel |
| mp_core | SPICE (spice/mp_core.spice), drawn by layout/mp_core.py | mp_isrc, four mp_slice (slice 1 always on, slices 2 to 4 on RANGE), mp_sw and mp_ramp; VGPA, VGP and REP are ports |
| mp_pfd | SystemVerilog (rtl/mp_pfd.sv) | tri-state PFD of sg13g2 cells with RESET_B; SPICE built by scripts/pfd_spice.py |
| mimic_pump | SPICE (spice/mimic_pump.spice) | the macro: VDD VSS IBIAS REF FB RESET_B RANGE VCTRL |

## Layout of the core

![mp_core layout](doc/mp_core_layout.png)

`make gds` runs layout/mp_core.py, which places the kit's PCells one at a time and writes
build/gds/mp_core.gds (436.8 x 118.3 um, 51,646 um2). The main and replica up units sit in one
common-centroid row with dummies at its ends, the down units and their cascodes likewise, the four
slices are mirrored about the core's centre line, and mp_ramp's input pair is common-centroid. LVS
merges parallel devices and cannot see the centroid order, so the script checks the order itself
and prints it. The picture is made by `make layout-png` (scripts/layout_png.py) from that GDS.
`signoff run signoff/mp_core.toml` judges the drawn core alone: DRC, LVS against
build/lvs/mp_core.spice (the leaf netlists and spice/mp_core.spice), capacitance extraction, and
its locked row, the core's mismatch over 0.30 to 0.50 V in both ranges, fed by mp_bias and loaded
by mp_ubuf. It ends SIGNOFF PASS, and the planted layout fault (tests/faults/fault_layout.patch,
slice 1's enable track bridged to RANGE like the other buses) fails its LVS.

## Results

The figures below come from `signoff run signoff/mimic_pump.toml -j 8` on this design, with the
drawn core as extracted (capacitance only), the PFD with its routed wiring from the stock flow's
SPEF, and the other cells as schematic netlists (leaf cells from xschem, PFD from Yosys). Rows
marked "extracted" saw the extracted mp_core; every transistor row of the macro does. The corners
are tt (1.2 V, 27 C), ss_cold (1.14 V, 0 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C),
both ranges. The worst value over corners and ranges is given with where it occurred.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| function_tt: gain error of charge per unit skew | at most 15 % | 6.86 % | tt, 100 uA | extracted | met |
| function: the same at every corner | at most 15 % | 11.4 % | ss_hot, 100 uA | extracted | met |
| mismatch over 0.30 to 0.50 V | at most 3 % | 0.45 % | ss_hot, 100 uA | extracted | met |
| mismatch sigma, 100 uA, 0.40 V, 30 samples | at most 1.5 % | 0.481 % | tt | extracted | met |
| static phase offset at 0.40 V | within +-12 ps | +9.44 ps | ss_cold, 100 uA | extracted | met (-0.85 to +9.44 ps) |
| ripple on VCTRL, 100 uA, 0.40 V | at most 4 mV | 2.85 mV | ff_hot | extracted | met |
| phase margin, replica loop | at least 55 deg | 71.1 deg | ff_hot, 25 uA | extracted | met |
| phase margin, buffer | at least 55 deg | 64.0 deg | ss_cold, 25 uA | extracted | met |
| start-up settling | at most 5 us | 3.49 us | ss_hot, 25 uA | extracted | met |
| supply power, 100 uA, 160 MHz | at most 1.4 mW | 1.02 mW | tt | extracted | met |
| model against transistors on offset | within +-2 ps | +0.67 ps | ss_cold, 100 uA | model and extracted | met |
| PFD bench: mismatched outputs | 0 | 0 | Icarus | PFD netlist | met |
| PFD reset test: unknown outputs after reset | 0 | 0 | Icarus | PFD netlist | met |
| PFD stock flow: violations after detailed routing | 0 | 0 | slow and fast | routed PFD | met |
| PFD stock flow: setup slack, 5 % derate | at least 0 ns | 0.611 ns | slow | routed PFD | met |
| PFD stock flow: hold slack, 5 % derate | at least 0 ns | 0.276 ns | fast | routed PFD | met |
| stretch: mismatch at the worst corner | at most 1 % | 0.45 % | ss_hot, 100 uA | extracted | met |
| stretch: output noise at 1 MHz (estimate from .noise) | at most 20 pA/rtHz | 16.5 pA/rtHz | ff_hot, 100 uA | extracted | met |
| own: acquisition from 0 V to 0.30 V | at most 4 us | 1.14 us | ss_cold, 25 uA | extracted | met |
| own: charge slope 10 ps either side of the crossing | at most 15 % | 43.9 % | ff_hot, 100 uA | extracted | missed (15.6 to 24.0 % at 25 uA) |
| own: offset with fixed-seed mismatch, 6 samples | within +-12 ps | +14.9 ps | tt, 100 uA, sample 3 | extracted | missed (sample 4 +14.6 ps; the other 10 samples -7.7 to +6.8 ps) |

signoff's own table (build/signoff/mimic_pump/spec/table.md) says "on the schematic" for these
rows, because mp_bias, mp_ubuf, mp_lpf and the PFD have no layout; the runs' cells.spice holds
the extracted mp_core. The two missed rows are the project's own and stand in `signoff/pending`
with their best figures and three recorded attempts each in `doc/failures.md`. The
run ends SIGNOFF OPEN, and `signoff run signoff/mp_core.toml` ends SIGNOFF PASS. The same
figures came from the sign-off inside `.ci/run` on a fresh clone of commit 74db00e with an empty
HOME, exit 0. That CI run took 3473 s (57.9 min) with the machine to itself on 8 cores: the
macro's spec stage 2343 s, its three faults 1062 s, and the flow, the build, the tests and the
core's configuration the rest. The run of commit 1e3b776 (the sign-off configuration without
the out_of_reach lists, and these notes) took 3859 s (64.3 min), spec stage 2595 s and faults
1192 s, with the same figures. This is over the 30 min aim (review finding R14). The
transistor-level offset searches take most of the time: the spo, ripple and model benches and
the twelve mismatch samples each run the two-pass search at 5 ps steps, and the model bench runs
its own copy of the spo search, because benches share no results. The
design failures met so far, with cause and fix, and the records of each attempt are in
`doc/failures.md`, and every review finding is listed with the run that covers it in
`doc/design_review.rst`. The datasheet is `doc/datasheet.md`.

## Departures from the plan

- The switch core is split into four range slices. Each slice takes one main up and one main
  down unit and has its own steering pairs, so the switch charge scales with the range current;
  in the 25 uA range slices 2 to 4 are parked on X by their EN input in the drive path, and the
  PFD sees the same load in both ranges. Each slice makes its own make-before-break edges with a
  local gate and cross-coupled NAND pair from UP (DN) alone; with one shared pair driven from the
  PFD, a few ps of the PFD's pulse-width error became charge, and the offset spread over six
  mismatch samples was 27 ps sigma in the 25 uA range (split table in doc/failures.md).
- Every steering switch is an NMOS pass device of one 6 um finger, with 4 um dummies. Narrower
  fingers starve the up source at ss_cold (R12); wider switches raise the ripple above 4 mV.
  The replica's always-on switches are copies of the slice device.
- mp_ramp and mp_core have a RESET_B port. While RESET_B is low, mp_ramp shorts its inputs and its
  first-stage outputs and diode-connects its output PMOS, so VGP settles near VBP and the amplifier
  leaves reset at its balance point. A plain switch from VGP to VBP loaded VBP with the 20 pF
  Miller capacitor and slowed the bias after the supply ramp (doc/failures.md).
- C_X is 6 pF instead of about 1.5 pF. With 1.5 pF, X moved during the skew part of a pulse and the
  charge slope near zero skew was 17 to 25 % low (doc/failures.md).
- mp_ubuf's input pair is 160 um / 0.5 um in 32 fingers, its mirror 24 um / 3 um and its output
  device 80 um, for an X offset sigma of about 0.3 mV; each mV of X offset costs about 5 ps of
  offset in the 25 uA range. Its unity-gain frequency is 41 to 65 MHz, not 80 MHz: X is held by
  C_X and by the 4 pF of the spike filter, so the buffer only has to restore X between pulses.
- The switches steer into an inner node SN with R1 (222 ohm rppd, 8 um x 6 um) to OUT and 4 pF
  from SN to X. SN holds the gate-edge charge of each switching instant and OUT gets its average;
  the 4 pF returns to X, which follows VCTRL, so the loop filter is unchanged at loop frequencies.
- The PFD detects both-set on Q_N with two NOR gates of equal load, and ends the pulses through a
  gated path rather than through the flip-flops' own reset, which alone gave a 690 ps overlap.
- The core is drawn (layout/mp_core.py) and every row of the macro runs on its extracted
  netlist. In each slice the source feed runs between the quiet EN and SN tracks, away from the
  gate tracks, whose edge coupling had moved the offset by 15 to 18 ps (doc/failures.md).

## Running it

The project needs the `signoff` command, which judges every row of the specification at every
corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

Run the main job, which builds the netlists (the first time, this includes the PFD's run through
the stock flow, about a minute, for its routed wiring) and runs every bench once on the whole
macro at typical, without mismatch samples, printing the table of results:

    make table

The benches run side by side, one signoff sim each in its own folder under build/table, and a line
is printed as each one ends. By default they use every core, and you can limit them with, for
example, `make table JOBS=3`. A missed row is printed and does not stop the job, while a bench that
cannot run fails it.

Run the tests of the measurement code:

    make test

`make sim BENCH=spo CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole
sign-off (all four corners, both ranges, the Monte Carlo rows). CI (`.ci/run`) installs the Python
packages, runs the PFD through the stock flow (`make flow`), builds everything else from source
(netlists, the PFD's SPICE with its routed wiring, the core's GDS), runs the tests and then
`signoff run` on every configuration in signoff/: `signoff/mimic_pump.toml` (the macro, on the
extracted core) and `signoff/mp_core.toml` (the drawn core alone).

## Planted faults

Each is a patch that signoff applies to a copy of the project, whose first lines say that it is a
deliberate test bug, and each must turn a passing row into a failing one.

| fault | slip | caught by |
|---|---|---|
| tests/faults/fault_circuit_startup.patch | mp_ramp's inputs swapped alike in the core's schematic and layout (LVS still matches) | startup (not settled within the 6 us run at any point) |
| tests/faults/fault_circuit_model.patch | mp_ubuf's mirror output device one finger short, so X sits off VCTRL; the model bench sees it as injected charge (tt, 25 uA: -0.67 fC against +0.03 fC) | spo (+24.5 to +34.0 ps at every corner and range) |
| tests/faults/fault_logic.patch | flop_dn's reset pin on the RESET_B port instead of the both-set clear | logic_bench (490 mismatched outputs) |
| tests/faults/fault_layout.patch (signoff/mp_core.toml) | slice 1's enable track bridged to RANGE | LVS of mp_core |

## PFD and its flow

rtl/mp_pfd.sv is a netlist of the kit's standard cells. The bench pfd_tb (`make pfd-tb`) runs it
in Icarus with the kit's cell models (no timing) beside model/mp_pfd_model.sv, a behavioural
tri-state PFD, and compares UP, UPB, DN and DNB, with their edge counts, after every input edge
over skews of both signs, equal edges, missing REF and FB edges, a frequency step and a reset
with the clocks running. Its reset test starts from unknown flip-flops and counts unknown outputs
after RESET_B. `make flow` runs flow/run.sh: the stock ORFS flow (`make -f $FLOW_HOME/Makefile`)
with CORNERS = slow fast and a 5 % derate in flow/mp_pfd.sdc, every cell and signal net marked
don't-touch after synthesis, the clock nets kept out of the tree, then OpenSTA at each corner on
the routed database with extracted parasitics (slow with R and C scaled by 1.11, fast by 0.89), and
a comparison of the routed database with the source netlist, which fails on any difference. The
bench pfd_flow judges its figures: 0 route DRC errors, 0 antenna violations, 0 slew, capacitance
and fanout violations, 0 netlist differences, setup slack 0.611 ns (slow) and hold slack 0.276 ns
(fast); REF to UP minus FB to DN is -2.4 ps (slow) and -0.7 ps (fast). The flow takes about 46 s.

## Real-number model

model/mimic_pump.sv is a real-number SystemVerilog model of the macro (REF, FB, RESET_B and RANGE
in, VCTRL out as a real). It carries the spike filter's inner node SN, the control node and the
hold node X as state: the pump's steady currents steer into SN or X at the pair switching times,
each cycle's switching currents beyond them are played into SN and X with their measured time
shape, the pairs share charge between SN and their source nodes (which follow X through the
parked switches), mp_ubuf drives X from VCTRL through its fitted admittance, and R1, C12 and the
loop filter are integrated from their state equations. Every parameter comes from a block bench
that the bench `model` runs at the row's corner and range, and none from a run of the whole
macro on its filter:

| parameter | block bench | what it gives |
|---|---|---|
| up, dn, idle tables | mp_bias + mp_core + mp_ubuf, UP and DN held, VCTRL swept 0 V to VDD (DC) | the pump's currents over VCTRL |
| r_zero, c_series, c_shunt | mp_lpf, AC, fitted | the loop filter |
| r_spike, c_spike, c_sn, c_out, c_x, source_lag | mp_core idle with OUT and X held, AC to 50 GHz with OUT and X driven in turn, fitted | R1, C12, the core's capacitances, and the source nodes' lag behind X (their R-C branch at X) |
| c_x, c_feed, buffer_offset, direct_*, pole | mp_ubuf with mp_bias, X held and driven, INP held and driven (AC and operating point), fitted with two poles | the buffer's output admittance, its drive from VCTRL and its offset current |
| servo_tau | mp_bias + mp_core + mp_ubuf, VCTRL held at 0.40 V, loop broken at VGPA/VGP (AC) | the replica servo's time, 1 / (2 pi f_c) |
| up_on_delay, dn_on_delay, off | routed PFD driving mp_core, OUT and X held at 0.40 V, one transient: skews of -10, 0 and +10 ps | pair on delays and pulse widths at the steering gates |
| excess_sn, excess_x, held_apart | the same transient: switch currents into SN and X (from the held sources' currents and the spike filter's charge) less the steady currents over the widths, at -10, 0 and +10 ps | each cycle's switching charge with its time shape, and X - SN as that bench has it |
| share_sn, share_x | the same transient with X's source 1 mV above and 1 mV below OUT | the change of the switch currents per volt of X above SN over the cycle |

The bench runs the spo bench's search on the transistors (one settled pass 10 ps either side of
zero skew, with its bracket check), the same search on the model in Icarus, and prints
model.spo_error_ps. It also prints the model's charge per cycle with VCTRL and X held (a compile
of the testbench with HOLD set) against the held transient at each of its skews (held_error_fc),
and the model's ripple on VCTRL at its zero-charge skew (ripple_mv), to be read beside the ripple
bench. doc/datasheet.md says how to use the model.

Records run outside CI and write their result under build/records. Each runs on the schematic
netlists, or with `CORE=extracted` on the drawn core's extracted netlist (the target first runs
`signoff run signoff/mp_core.toml --only lvs,pex`); the result's first line says which.

| target | run | result |
|---|---|---|
| `make lock-record` | the macro in a locked loop at tt in the 25 uA range, with a linear VCO outside the IP that drives FB through 50 ohm | settled skew t(FB) - t(REF), averaged over the last cycles |
| `make drift-record` | the macro at ss_cold, both ranges, with its filter started at 0.40 V and the clocks at zero skew, for many replica-loop time constants | drift of VCTRL and VGP per microsecond over the second half |
| `make crossings-record` | each block's shortest bench at the supply, temperature and passive corners that the specification's ranges allow beyond its four corners | each figure against its row's limit (crossings.md) |
| `make review-runs SEEDS=P,N` | spo with C_X doubled and halved and with other PFD drivers, acquire with the mismatch samples P and N | review_runs.md |
| `make spo-split` | spo at tt with mismatch in one block at a time, six samples, schematic only | the spread by block |
| `make model-records` | the model's parameters at CORNER (default tt) for both ranges from block simulations, then the model in a PLL with a linear VCO: lock from +100 ps, a 1 % REF step, a RANGE change, the reference spur from its ripple, and the offset over 0.30 to 0.50 V | build/records/model_CORNER/result.txt |

The lock and drift records build their own deck from the kit's models for the corner and the same
netlists as the benches (build/records/NAME/header.spice and cells.spice), and print the VCO
gain, the number of cycles and the time step with their result. doc/design_review.rst gives the
figures of the last run of each.

Tools used as installed on the machine: ngspice 45, xschem, Yosys with read_slang, Icarus
Verilog 13, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout's Python module (in
`$PYTHON_EXE`) for the layout script, Magic and Netgen through signoff, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib (from PyPI; matplotlib only for
`make datasheet-plots`).

## Files

| path | contents |
|---|---|
| cells/ | leaf cells, xschem schematics and symbols |
| spice/ | hand-written SPICE of mp_core and mimic_pump |
| rtl/ | the PFD netlist |
| model/ | the real-number model of the macro and the PFD's behavioural model |
| flow/ | the PFD's stock-flow script, its config, SDC, hooks, per-corner OpenSTA script and netlist comparison |
| layout/ | layout/mp_core.py, the script that draws the core |
| benches/ | ngspice decks (benches/frame.inc is the common bench frame), the PFD's Icarus testbench (benches/pfd_tb) and the model's testbenches (benches/model) |
| mimic/ | measurement code (raw files, extractors), the command benches spo, ripple, model, pfd_tb and pfd_flow, and the records (lock, drift, crossings, review runs, model records) |
| scripts/ | the PFD's SPICE from its netlist and SPEF, the layout picture, the datasheet curves, the offset split by block |
| tests/ | pytest cases of the extractors, the record helpers, the model bench and records, and the PFD benches; tests/cases holds the synthetic raw files and their generator; tests/faults the planted faults |
| signoff/ | the sign-off configurations (mimic_pump, mp_core), their locked limits and the pending list |
| doc/ | the one documentation folder: the datasheet and its curves, design failures, the design review table and the layout picture |
