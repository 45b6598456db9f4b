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
| mp_bias | xschem, drawn by layout/mp_bias.py | cascoded NMOS and PMOS mirror bias from the 10 uA reference |
| mp_isrc | xschem | four main 25 uA unit pairs (one to each slice) and four replica units; each up unit a fixed share on VBP and a servoed trim share on VGP |
| mp_slice | xschem | one range slice: a unit's up and down steering pairs (NMOS, 6 um, one finger) into SN or X, with dummies gated one stage ahead (2 um on SN and on X), each driven by its own local gate and cross-coupled NAND pair from UP or DN alone, so it regenerates its own make-before-break edges, with wide devices where a pulse starts and narrow ones where it ends; EN low parks the slice on X |
| mp_sw | xschem | replica switches (copies of the slice device, always on) into REP; the spike filter from SN to OUT (R1, 222 ohm rppd) with 4 pF from SN to X |
| mp_ramp | xschem | replica amplifier with the REP compensation network; while RESET_B is low it parks at its balance point and holds REP at X through a transmission gate (port PARK) |
| mp_ubuf | xschem, drawn by layout/mp_ubuf.py | unity-gain buffer holding X at VCTRL, with the hold capacitor C_X (8.2 pF) |
| mp_lpf | xschem, drawn by layout/mp_lpf.py | 2 kohm rppd and 20 pF cap_cmim, 2 pF cap_cmim in parallel |
| mp_core | SPICE (spice/mp_core.spice), drawn by layout/mp_core.py | mp_isrc, four mp_slice (slice 1 always on, slices 2 to 4 on RANGE), mp_sw and mp_ramp; VGPA, VGP and REP are ports |
| mp_pfd | SystemVerilog (rtl/mp_pfd.sv), placed and routed by the stock flow | tri-state PFD of sg13g2 cells with RESET_B; SPICE built by scripts/pfd_spice.py |
| mimic_pump | SPICE (spice/mimic_pump.spice) | the macro: VDD VSS IBIAS REF FB RESET_B RANGE VCTRL |

## Layout

![mp_core layout](doc/mp_core_layout.png)

`make gds` runs one script a block in layout/, each placing the kit's PCells and writing
build/gds/CELL.gds. mp_core.py holds the shape and device helpers that the other scripts import.
LVS merges parallel devices and cannot see a common-centroid order, so each script checks its
own matching and exits non-zero when it is wrong. The core's and the buffer's scripts read the
order back from the drawn wiring (the drain track that each unit's cascode reaches, each pair
device's gate net). The picture is made by `make layout-png` (scripts/layout_png.py) from the
core's GDS.

| block | size | area | matching | configuration, row |
|---|---|---|---|---|
| mp_core | 474.3 x 118.3 um | 56,090 um2 | main and replica units common-centroid with dummies, slices mirrored, mp_ramp's pair D A B B A D with a well of its own for every device | signoff/mp_core.toml, mismatch |
| mp_ubuf | 118.4 x 75.4 um | 8,931 um2 | input pair D A B B A A B B A D in one well, mirror D A B A D, C_X and CC stacked over the devices | signoff/mp_ubuf.toml, pm_buffer |
| mp_bias | 60.4 x 22.2 um | 1,344 um2 | split mirror devices common-centroid in an NMOS and a PMOS row with dummies | signoff/mp_bias.toml, startup |
| mp_lpf | 133.2 x 118.2 um | 15,742 um2 | R1 between two dummies under C1 | signoff/mp_lpf.toml, own rows lpf_named and lpf_layout |
| mp_pfd | 40 x 40 um | 1,600 um2 | stock flow; up and down paths mirrored about the die's middle | signoff/mimic_pump.toml, pfd_flow |

The areas are those that `signoff run` prints for each configuration in the CI run of
2b8c64d. Each configuration judges its block alone: DRC, LVS against build/lvs/CELL.spice
(the leaf netlists without their estimated wire loads, and for the core spice/mp_core.spice),
capacitance extraction, and its row, with the block's neighbours in the macro as schematics.
The core's planted layout fault (tests/faults/fault_layout.patch, slice 1's enable track bridged
to RANGE like the other buses) fails its LVS. The top cell that places the blocks and routes
them is not drawn yet (signoff/pending), so the blocks add up to 83,707 um2 before the top, and
the core is over its 30,000 um2 target until its stacked MIM lands (doc/design_review.rst, R21
and R23).

## Results

The figures below come from the sign-off inside `.ci/run` on a fresh clone of commit 2b8c64d
with an empty HOME (`signoff run signoff/mimic_pump.toml`), with the drawn core, buffer and
bias as extracted (capacitance only), the PFD with its routed wiring from the stock flow's SPEF,
and the loop filter as its schematic (leaf cells from xschem, PFD from Yosys). "Extracted" below
means that row saw those three extracted blocks. The top cell's wiring between the blocks is not
drawn yet. The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, 0 C), ss_hot (1.14 V, 85 C) and
ff_hot (1.26 V, 85 C), both ranges. The worst value over corners and ranges is given with where
it occurred, and the range of all values after the status.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| function_tt: gain error of charge per unit skew, tt | at most 15 % | 8.76 % | tt, 100 uA | extracted | met (2.60 % to 8.76 %) |
| function: the same at every corner | at most 15 % | 12.70 % | ss_hot, 100 uA | extracted | met (2.13 % to 12.70 %) |
| mismatch over 0.30 to 0.50 V | at most 3 % | 0.451 % | ss_hot, 100 uA | extracted | met (0.031 % to 0.451 %) |
| mismatch sigma, 100 uA, 0.40 V, 30 samples | at most 1.5 % | 0.581 % | tt, 100 uA, sigma of 30 samples | extracted | met |
| spo: static phase offset at 0.40 V | within +-12 ps | +9.06 ps | ff_hot, 100 uA | extracted | met (-7.09 ps to +9.06 ps) |
| ripple on VCTRL, 100 uA, 0.40 V | at most 4 mV | 2.42 mV | ff_hot, 100 uA | extracted | met (2.18 mV to 2.42 mV) |
| ripple_crossing: the same, ss at 1.14 V with bcs passives, 0 and 85 C (signoff/mimic_pump_crossings.toml) | at most 4 mV | 3.46 mV | ss_bcs_cold, 100 uA | extracted | met (3.38 mV to 3.46 mV) |
| pm_replica: phase margin, replica loop, 0.30 to 0.50 V | at least 55 deg | 70.6 deg | ff_hot, 25 uA | extracted | met (70.6 deg to 94.8 deg) |
| pm_buffer: phase margin, buffer, 0.30 to 0.50 V, lowest over the pump states idle, UP alone, DN alone and both on | at least 55 deg | 61.0 deg | ff_hot, 100 uA, UP alone | extracted | met (61.0 deg to 73.8 deg) |
| pm_buffer_crossing: the same, ss at 1.14 V with bcs passives, 0 and 85 C, and ff at 1.14 V, 85 C, bcs (signoff/mimic_pump_crossings.toml) | at least 55 deg | 60.8 deg | ss_bcs_hot, 100 uA, UP alone | extracted | met (60.8 deg to 68.2 deg) |
| startup: settling after RESET_B, power-up and during operation | at most 5 us | 3.35 us | ss_hot, 25 uA | extracted | met (2.40 us to 3.35 us) |
| power: supply power, 100 uA, 160 MHz | at most 1.4 mW | 1.099 mW | tt, 100 uA | extracted | met |
| model_spo: model offset minus the transistors' | within +-2 ps | +2.52 ps | ff_hot, 100 uA | model and extracted | missed at ff_hot, 100 uA alone, unmet after three recorded attempts (-0.47 ps to +2.52 ps; see below) |
| logic_bench: PFD bench, mismatched outputs | 0 | 0 | tt | PFD netlist | met |
| logic_reset: unknown outputs after reset | 0 | 0 | tt | PFD netlist | met |
| flow_violations: PFD stock flow, after detailed routing | 0 | 0 | tt | routed PFD | met |
| flow_setup_slack: 5 % derate | at least 0 ns | 0.624 ns | tt | routed PFD | met |
| flow_hold_slack: 5 % derate | at least 0 ns | 0.270 ns | tt | routed PFD | met |
| stretch: mismatch at the worst corner | at most 1 % | 0.451 % | ss_hot, 100 uA | extracted | met (0.031 % to 0.451 %) |
| stretch: output noise at 1 MHz (estimate from .noise) | at most 20 pA/rtHz | 16.6 pA/rtHz | ff_hot, 100 uA | extracted | met (4.3 pA/rtHz to 16.6 pA/rtHz) |
| own acquire: from 0 V to 0.30 V | at most 4 us | 1.16 us | ss_cold, 25 uA | extracted | met (0.26 us to 1.16 us) |
| own hold: VCTRL drift over 10 us of reset | at most 2 mV | 0.398 mV | ff_hot, 25 uA | extracted | met (0.012 mV to 0.398 mV) |
| own spo_gain_low: signed slope error, dead-zone guard | at least -15 % | +6.57 % | ff_hot, 100 uA | extracted | met (+6.57 % to +23.7 %) |
| own spo_slope: signed slope error | at most +15 % | +23.7 % | ss_hot, 100 uA | extracted | missed (+6.57 % to +23.7 %) |
| own spo_mismatch: offset, 6 fixed-seed samples a range | within +-12 ps | +19.16 ps | tt, 100 uA sample 3 | extracted | missed (-18.65 ps to +19.16 ps, 3 of 12 outside) |
| own pm_buffer_up_alone: pm_buffer with UP alone on | at least 55 deg | 61.0 deg | ff_hot, 100 uA | extracted | met (61.0 deg to 73.8 deg) |
| own pm_buffer_up_alone_crossing: the same at the three crossings (signoff/mimic_pump_crossings.toml) | at least 55 deg | 60.8 deg | ss_bcs_hot, 100 uA | extracted | met (60.8 deg to 68.2 deg) |
| own model_spo_held: model_spo at tt and ss_cold, both ranges | within +-2 ps | +0.59 ps | tt, 25 uA | model and extracted | met (-0.47 ps to +0.59 ps) |
| own model_spo_held_ff_hot: model_spo at ff_hot, 25 uA | within +-2 ps | +0.41 ps | ff_hot, 25 uA | model and extracted | met |
| own model_spo_ff_hot_100u: model_spo at ff_hot, 100 uA, against its best before the ripple repair | at most +2.19 ps | +2.52 ps | ff_hot, 100 uA | model and extracted | missed |

signoff's own table (build/signoff/mimic_pump/spec/table.md) says "on the schematic" for these
rows, because the filter and the PFD have no layout in that configuration; the runs' cells.spice
holds the extracted core, buffer and bias. The missed rows stand in `signoff/pending`:
spo_mismatch, model_spo and model_spo_ff_hot_100u after three recorded attempts each, spo_slope
after one attempt on the extracted core (three on the schematic) (`doc/failures.md`). model_spo
misses at ff_hot, 100 uA alone (+2.52 ps); its own rows model_spo_held and model_spo_held_ff_hot
hold the cases where it held before the ripple repair of 54139b3, and model_spo_ff_hot_100u holds
ff_hot at 100 uA to its best before that repair, +2.19 ps (CI run of 6d1d2d1). spo_mismatch has
3 of 12 samples outside, where the run of cb9f195 had 2: the extracted buffer lists one device a
finger, in an order that follows its layout, so the 250 uA output stage's layout drew the
buffer's mismatch afresh in every sample. With the buffer's schematic in both designs, so with
the same draws, the twelve offsets moved by at most 0.19 ps (`doc/failures.md`). The pm_buffer
bench runs each pump state with VCTRL set through a choke that carries the pump current; UP alone
is the lowest state at every corner, as the four down sources parked on X then draw the range
current through the buffer's output. The run ends SIGNOFF OPEN, `signoff run
signoff/mimic_pump_crossings.toml` ends SIGNOFF PASS, and
`signoff run` ends SIGNOFF PASS for each drawn block (signoff/mp_core.toml, mp_ubuf, mp_bias,
mp_lpf):

| block, row | limit | worst | where | status |
|---|---|---|---|---|
| mp_core, mismatch over 0.30 to 0.50 V | at most 3 % | 0.451 % | ss_hot, 100 uA | met |
| mp_ubuf, pm_buffer with its load in the macro, every pump state | at least 55 deg | 61.0 deg | ff_hot, 100 uA, UP alone | met (61.0 to 73.7 deg) |
| mp_bias, startup of the bias alone | at most 5 us | 3.07 us | ff_hot | met (2.48 to 3.07 us) |
| mp_lpf, own lpf_named: against 2 kohm, 20 pF and 2 pF | at most 10 % | 1.42 % | tt | met |
| mp_lpf, own lpf_layout: drawn against its schematic | at most 3 % | 0.33 % | ff_hot | met (0.24 to 0.33 %) |

The design failures met so far, with cause and fix, and the records of each attempt are in
`doc/failures.md`, and every review finding is listed with the run that covers it in
`doc/design_review.rst`. The datasheet is `doc/datasheet.md`.

### CI time

`.ci/run` on a fresh clone of commit 2b8c64d with an empty HOME, alone on 8 cores, took 5303 s
(88.4 min) and exited 0: the macro's spec stage 4646 s and its faults 499 s, and 158 s for the
rest (tools, the main job on the power bench, the flow, the build and the tests), with the four
block configurations and the crossings configuration beside the macro. The 30 min aim (R25) is
not met. The table below, from that run's folders (`python3 scripts/bench_minutes.py
build/signoff/NAME`), adds up to 577 CPU minutes for the macro's spec stage, 72 min on 8 cores
even if packed without a gap. In the CI run of 6d1d2d1 the acquire bench, listed first in the
configuration, started about 40 min into the stage, so the order of the list does not set the
order of the runs.

| configuration | stage | bench | runs | CPU minutes | longest run (min) |
|---|---|---|---|---|---|
| mimic_pump | spec | spo | 20 | 181.8 | 15.7 |
| mimic_pump | spec | acquire | 8 | 150.9 | 33.7 |
| mimic_pump | spec | model | 8 | 77.9 | 11.9 |
| mimic_pump | spec | function | 8 | 62.5 | 8.9 |
| mimic_pump | spec | ripple | 4 | 37.7 | 11.7 |
| mimic_pump | spec | pm_buffer | 8 | 26.3 | 3.8 |
| mimic_pump | spec | startup | 8 | 17.6 | 2.3 |
| mimic_pump | faults | startup | 8 | 16.0 | 2.1 |
| mimic_pump | spec | pm_replica | 8 | 9.7 | 2.1 |
| mimic_pump | spec | mismatch | 38 | 8.2 | 0.3 |
| mimic_pump | spec | hold | 8 | 2.2 | 0.4 |
| mimic_pump | faults | mismatch | 8 | 1.4 | 0.3 |
| mimic_pump | spec | power | 1 | 1.3 | 1.3 |
| mimic_pump | spec | noise | 8 | 0.9 | 0.2 |
| mimic_pump | spec, faults | pfd_tb, pfd_flow | 3 | 0.0 | 0.0 |
| mimic_pump_crossings | spec | pm_buffer | 6 | 45.5 | 17.4 |
| mimic_pump_crossings | spec | ripple | 2 | 32.0 | 21.2 |
| mp_ubuf | spec | pm_buffer | 8 | 39.0 | 5.3 |
| mp_core | spec | mismatch | 8 | 3.1 | 0.7 |
| mp_bias | spec | startup | 4 | 1.7 | 0.5 |
| mp_lpf | spec | lpf | 4 | 0.8 | 0.4 |

The model bench's three own rows (model_spo_held, model_spo_held_ff_hot, model_spo_ff_hot_100u)
and pm_buffer_up_alone share their benches' runs and add none. The pm_buffer bench now runs four
pump states a point (26.3 CPU minutes in the macro, against 8.6 with one state in the CI run of
cb9f195); one run took 2.2 min in a signoff sim of ff_hot, 100 uA, so most of the 17.4 min of the
longest crossings run is waiting for a core beside the macro. startup's 10 ns step took its
spec runs from 13.5 to 17.6 CPU minutes. Against the CI run of cb9f195 (499 CPU minutes, 4570 s
in all) the spo (+20.7) and acquire (+28.1) benches also took longer, with the same decks and a
buffer change only; that was not traced. An earlier CI run of the same design on 9488c58, with
the 20 ns startup step, failed at startup after 4555 s, with 499 CPU minutes in the spec stage.

## Departures from the plan

- The switch core is split into four range slices. Each slice takes one main up and one main
  down unit and has its own steering pairs, so the switch charge scales with the range current;
  in the 25 uA range slices 2 to 4 are parked on X by their EN input in the drive path, and the
  PFD sees the same load in both ranges. Each slice makes its own make-before-break edges with a
  local gate and cross-coupled NAND pair from UP (DN) alone; with one shared pair driven from the
  PFD, a few ps of the PFD's pulse-width error became charge, and the offset spread over six
  mismatch samples was 27 ps sigma in the 25 uA range (split table in doc/failures.md).
- Every steering switch is an NMOS pass device of one 6 um finger, with dummies of 2 um on SN
  and on X. Narrower fingers starve the up source at ss_cold (R12); wider switches raise the
  ripple above 4 mV, and so did 4 um SN dummies with slow transistors and bcs passives. With 4 um
  X dummies beside the 2 um SN ones, the model missed the transistors' offset by +2.8 to +7.2 ps
  at 100 uA and the ripple's part at 160 MHz doubled.
  The replica's always-on switches are copies of the slice device.
- mp_ramp and mp_core have a RESET_B port. While RESET_B is low, mp_ramp joins REP to X (its
  port PARK) through a transmission gate of 16 um devices, shorts its first-stage outputs and
  diode-connects its output PMOS, so VGP settles near VBP and the amplifier leaves reset at its
  balance point with REP at VCTRL's copy. The reset does not touch VCTRL: the first cut shorted
  the amplifier's inputs, REP and VCTRL, and the replica's imbalance ran VCTRL from 0.40 V to
  0.66 V in 10 us (tt, schematic netlists). A plain switch from VGP to VBP loaded VBP with the 20 pF Miller capacitor and slowed the
  bias after the supply ramp (doc/failures.md).
- C_X is 8.2 pF instead of about 1.5 pF. With 1.5 pF, X moved during the skew part of a pulse and the
  charge slope near zero skew was 17 to 25 % low; 6 pF with 4 um SN dummies let the ripple reach
  4.9 mV with slow transistors and bcs passives (doc/failures.md).
- mp_ubuf's input pair is 160 um / 0.5 um in 32 fingers, its mirror 24 um / 3 um, and its
  output stage a 250 uA source (XM6, 200 um / 2 um) over the 100 um driver XM5, so that XM5
  keeps 150 uA when UP alone is on and the four down sources parked on X draw 100 uA through it.
  The X offset sigma is 0.43 mV with mismatch in mp_ubuf alone and 0.70 mV with
  mismatch in every block, and each mV of X above VCTRL moves the offset by about -3.8 ps
  (25 uA) and -3.2 ps (100 uA) (`make spo-split CORE=extracted`, commit f217e1d with the earlier
  200 uA output stage, six samples at tt, extracted core). Its loop crosses over at 22.5 to
  44.9 MHz over the pump states (pm_buffer bench, CI run of 2b8c64d), not 80 MHz: X is held by C_X and
  by the 4 pF of the spike filter, so the buffer only has to restore X between pulses.
- The switches steer into an inner node SN with R1 (222 ohm rppd, 8 um x 6 um) to OUT and 4 pF
  from SN to X. SN holds the gate-edge charge of each switching instant and OUT gets its average;
  the 4 pF returns to X, which follows VCTRL, so the loop filter is unchanged at loop frequencies.
- The PFD detects both-set on Q_N with two NOR gates of equal load, and ends the pulses through a
  gated path rather than through the flip-flops' own reset, which alone gave a 690 ps overlap.
- Every block is drawn, and the macro's rows run on the extracted core, buffer and bias. The
  filter's drawn view is judged by its own configuration, and the macro's benches keep its
  schematic, because they read the pump current from the filter's elements and start its inner
  node NZ, which the extraction renames. The top cell is not drawn yet (signoff/pending). In each slice the source feed runs between the quiet EN and SN tracks, away from the
  gate tracks, whose edge coupling had moved the offset by 15 to 18 ps (doc/failures.md).

## Running it

The project needs the `signoff` command, which judges every row of the specification at every
corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

Run the main job, which builds everything that the sign-off configuration names (the leaf
netlists from xschem, the PFD's run through the stock flow for its routed wiring, each drawn
block's GDS from layout/ and its LVS netlist) and runs every bench once on the whole macro at
typical, without mismatch samples, printing the table of results:

    make table

A fresh clone of commit f217e1d with an empty HOME, alone on 8 cores, took 1636 s (27.3 min)
for `make table`, of which 1573 s for the benches after the build.

The benches run side by side, one signoff sim each in its own folder under build/table, and a line
is printed as each one ends. By default they use every core, and you can limit them with, for
example, `make table JOBS=3`. A missed row is printed and does not stop the job, while a bench that
cannot run fails it.

Run the tests of the measurement code:

    make test

`make sim BENCH=spo CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole
sign-off (all four corners, both ranges, the Monte Carlo rows); both build first what they need,
as `make table` does. CI (`.ci/run`) installs the Python packages, runs the main job `make table`
from its clean checkout on the power bench alone (so that a build step that the main job lacks
fails CI), builds everything from source (netlists, the PFD's flow and SPICE with its routed
wiring, the drawn blocks' GDS), runs the tests and then `signoff run` on every configuration in
signoff/: `signoff/mimic_pump.toml` (the macro, on the extracted core, buffer and bias) and,
beside it on one core each, the drawn blocks alone (`signoff/mp_core.toml`,
`signoff/mp_ubuf.toml`, `signoff/mp_bias.toml` and `signoff/mp_lpf.toml`) and the macro at the
crossings that the locked corners leave out (`signoff/mimic_pump_crossings.toml`: the ripple row
with slow transistors and bcs passives at 1.14 V, 0 and 85 C, and the buffer's margin there and
with fast transistors and bcs passives at 1.14 V and 85 C).

`make spo-point CORE=extracted` runs the spo bench once in each range at tt without mismatch on
the drawn blocks' extracted netlists (scripts/spo_point.py), about 8 min on two cores, which
shows what a layout change does to the offset before the whole sign-off.

## Planted faults

Each is a patch that signoff applies to a copy of the project, whose first lines say that it is a
deliberate test bug, and each must turn a passing row into a failing one.

| fault | slip | caught by |
|---|---|---|
| tests/faults/fault_circuit_startup.patch | mp_ramp's inputs swapped alike in the core's schematic and layout (LVS still matches) | startup (6.10 us at every point, CI run of 2b8c64d) |
| tests/faults/fault_circuit_model.patch | slice 1's main down source XMDS1 in mp_isrc drawn with four fingers instead of five, alike in schematic and layout (LVS still matches); it moves the model's dn table, which the model bench takes from the DC block bench: at 0.40 V and tt from -25.10 to -20.21 uA (25 uA) and from -100.34 to -95.46 uA (100 uA) (the model bench's DC block bench at tt on a patched copy of commit d56b661, extracted core) | mismatch (5.08 to 21.75 % over the corners and ranges, every point outside, CI run of 2b8c64d) |
| tests/faults/fault_logic.patch | flop_dn's reset pin on the RESET_B port instead of the both-set clear | logic_bench (490 mismatched outputs, CI run of 2b8c64d) |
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
and fanout violations, 0 netlist differences, setup slack 0.624 ns (slow) and hold slack 0.270 ns
(fast); REF to UP minus FB to DN is +4.8 ps (slow) and +1.1 ps (fast) (`make flow` inside `.ci/run`
on a fresh clone of 6d1d2d1, where the flow took 63 s).

The PFD's die is 40 x 40 um with a core of 32 x 32 um. flow/pdn.tcl gives it Metal1 rails and
TopMetal1 straps without a ring, since the macro's top feeds the straps, and flow/io.tcl places
UP, UPB, DN and DNB side by side on the right edge, facing the core, with REF and UP above the
die's middle and FB and DN below it, so that the up and down paths mirror each other. The routed
wiring is 28.9 fF in all, against 42.8 fF on the 100 x 100 um die (doc/failures.md).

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
| `make spo-split` | spo at tt with mismatch in one block at a time, six samples, both ranges; on the schematic netlists each of the core's leaf cells is a block, with `CORE=extracted` the drawn core is one block (its extracted netlist is flat) | the spread and sigma by block, with each sample's X - VCTRL |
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
| flow/ | the PFD's stock-flow script, its config, SDC, pin constraints, supply grid, hooks, per-corner OpenSTA script and netlist comparison |
| layout/ | one script a drawn block: mp_core.py (with the shape and device helpers that the others import), mp_ubuf.py, mp_bias.py, mp_lpf.py |
| benches/ | ngspice decks (benches/frame.inc is the common bench frame), the PFD's Icarus testbench (benches/pfd_tb) and the model's testbenches (benches/model) |
| mimic/ | measurement code (raw files, extractors), the command benches spo, ripple, model, pfd_tb and pfd_flow, and the records (lock, drift, crossings, review runs, model records) |
| scripts/ | the PFD's SPICE from its netlist and SPEF, the layout picture, the datasheet curves, the offset split by block, one nominal spo point, CPU minutes per bench |
| tests/ | pytest cases of the extractors, the record helpers, the model bench and records, the PFD benches and the layout scripts' matching checks; tests/cases holds the synthetic raw files and their generator; tests/faults the planted faults |
| signoff/ | the sign-off configurations (mimic_pump, mimic_pump_crossings and the drawn blocks mp_core, mp_ubuf, mp_bias, mp_lpf), their locked limits and the pending list |
| doc/ | the one documentation folder: the datasheet and its curves, design failures, the design review table and the layout picture |
