# mimic-pump datasheet

mimic-pump is a replica-bias charge pump with its loop filter and phase-frequency detector, for the
160 MHz clock-and-data-recovery PLL of an optical link, in IHP SG13G2 at 1.2 V. You connect the
reference and the divided VCO clock, a 10 uA bias current and the VCO's fine-tune input, and the
macro delivers the control voltage. The up and down currents are matched by a replica branch over
the VCO's 0.30 to 0.50 V fine-tune window, so the static phase offset that the loop sees stays
within a few picoseconds at every corner.

## Function

The tri-state PFD (mp_pfd, kit standard cells) turns the skew between REF and FB into UP and DN
pulses with an overlap of about 300 ps. Four range slices steer the unit currents of mp_isrc into
the control node or into the hold node X. A replica branch, with copies of the sources and of the
switch in its on state, carries the same currents into REP, and the replica amplifier mp_ramp
servos the trim share of the up current until REP equals VCTRL. The main up and down currents are
then equal up to device mismatch. The buffer mp_ubuf holds X at VCTRL, so a source node keeps its
voltage when its current is steered and no charge is shared. mp_lpf is the loop filter: 2 kohm in
series with 20 pF, and 2 pF in parallel.

```
 REF, FB ----> mp_pfd ---- UP, UPB, DN, DNB ---> mp_core (4 slices, replica, mp_ramp) --OUT--+--> VCTRL
 RESET_B ----> (sg13g2 cells)                        ^            ^ X                        |
 IBIAS ------> mp_bias -- VBN VBNC VBP VBPC ---------+            +-- mp_ubuf <-- VCTRL      mp_lpf
 RANGE ------> mp_core (slices 2 to 4)
```

Every block is drawn, and you place them yourself until the macro's top cell is drawn. Each
block's pins are labels on metal in its GDS (build/gds/CELL.gds after `make gds`).

| block | size | area | pins |
|---|---|---|---|
| mp_core | 474.3 x 118.3 um | 56,090 um2 | VDD VSS VBN VBNC VBP VBPC VGP on Metal3 at the left edge; REP and OUT on Metal3 at the right edge; UP UPB DN DNB RANGE X on Metal2 in the slice band; RESET_B VGPA on Metal2 at the amplifier |
| mp_ubuf | 118.4 x 75.4 um | 8,931 um2 | VDD VSS VBP INP INM OUT on Metal2 |
| mp_bias | 60.4 x 22.2 um | 1,344 um2 | VDD VSS IBIAS VBN VBNC VBP VBPC on Metal2 |
| mp_lpf | 133.2 x 118.2 um | 15,742 um2 | VCTRL VSS on Metal2 |
| mp_pfd | 40 x 40 um | 1,600 um2 | REF FB on Metal3 at the left edge; UP UPB DN DNB side by side on Metal3 at the right edge; RESET_B on Metal2 at the bottom; VDD VSS on the TopMetal1 straps |

In mimic_pump, VGPA joins VGP, and INM and OUT of mp_ubuf join X. Run UP, UPB, DN and DNB from
the PFD to the core as matched pairs of equal length, since the PFD's own routed wiring moved
the offset by several ps.

![mp_core layout](mp_core_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| IBIAS | input | 10 uA reference current into the macro from a source at VDD |
| REF | input | reference clock, 160 MHz |
| FB | input | divided VCO clock, 160 MHz at lock |
| RESET_B | input | active low; clears the PFD, parks the replica amplifier and holds REP at X; VCTRL is not touched |
| RANGE | input | static; 0 selects the 25 uA range, 1 the 100 uA range |
| VCTRL | output | control voltage to the VCO fine-tune input, with the loop filter on it |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.14 | 1.20 | 1.26 | V |
| junction temperature | 0 | 27 | 85 | C |
| REF and FB frequency | | 160 | | MHz |
| REF and FB edges (linear ramps), as tested through 50 ohm | | 30 | | ps |
| IBIAS | | 10 | | uA |
| VCTRL window for the specified figures | 0.30 | | 0.50 | V |
| load on VCTRL (VCO input and wiring), as tested | | 130 | | fF |

## Results

Each row of the specification, with its limit and the worst value over the four corners (tt at
1.2 V and 27 C, ss_cold at 1.14 V and 0 C, ss_hot at 1.14 V and 85 C, ff_hot at 1.26 V and 85 C)
and both ranges. The transistor rows simulate the drawn core, buffer and bias as extracted
(capacitance) with the loop filter as its schematic and the PFD with its routed wiring. The
figures come from the sign-off inside `.ci/run` on a fresh clone of commit 2b8c64d (`signoff run
signoff/mimic_pump.toml`, and `signoff/mimic_pump_crossings.toml` for the crossing rows), and the
curves below from the raw files of that run.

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

### Small-skew gain

Near lock the PLL's loop gain follows the pump's charge per cycle per unit skew, which is the
range current times the small-skew gain below: one plus the signed slope error of the spo bench,
from its two settled runs 10 ps either side of the zero-charge skew with VCTRL on its filter
from 0.40 V (same run). Use it for the loop's bandwidth and damping near lock; far from lock the
gain is that of the function row.

| corner | 25 uA: gain | offset | 100 uA: gain | offset |
|---|---|---|---|---|
| tt | 1.105 | -5.85 ps | 1.190 | +5.02 ps |
| ss_cold | 1.128 | -1.12 ps | 1.179 | +7.66 ps |
| ss_hot | 1.102 | -7.09 ps | 1.237 | +2.53 ps |
| ff_hot | 1.122 | -6.34 ps | 1.066 | +9.06 ps |

The gain is 1.07 to 1.24. Scratch runs on the extracted core (doc/failures.md, slope entry) showed
the width difference of the PFD's UP and DN growing 1.19 to 1.22 times as fast as the skew,
because UP and DN have not reached VDD when the shortest pulse ends, with the slices adding 0.02
to 0.03 with 4 um dummies; the 2 um dummies on SN and X add about 0.02 more at tt, 100 uA (1.168
with 4 um dummies, scratch spo run in doc/failures.md). There is
no dead zone (own row spo_gain_low). A gain above 1.15 (tt, ss_cold and ss_hot at 100 uA) is open
(own row spo_slope).

## Curves

Up/down mismatch over the control window at each corner (mismatch bench, extracted core, the
same run):

![mismatch over the window](datasheet_mismatch.png)

Net charge per cycle into the filter over skew near the zero crossing, with VCTRL on its filter
from 0.40 V (the points of the spo bench's two passes at each corner, settled points only in the
second pass; dashed: the range current):

![net charge over skew](datasheet_charge.png)

Loop gain of the replica servo and of the buffer (pm_replica and pm_buffer benches, the buffer
with UP alone on, its lowest-margin pump state; solid 100 uA, dotted 25 uA):

![loop gains](datasheet_loops.png)

Ripple on VCTRL over one cycle at the zero-charge skew, 100 uA range (ripple bench):

![ripple](datasheet_ripple.png)

The curves are drawn by `make datasheet-plots` (scripts/datasheet_plots.py) from the raw files
of the sign-off run named above. The same command prints the ripple's part at 160 MHz: 137 to
157 uV, a reference spur of -73.4 to -72.2 dBc (worst ff_hot) for a VCO of 500 MHz/V; use these
figures, not the model's, for the spur. With 4 um dummies on SN and X (CI run of 6d1d2d1) it was
18.3 to 93.4 uV, -90.9 to -76.7 dBc, with a larger peak-to-peak ripple; the 2 um dummies that bring
the ripple within its row with slow transistors and bcs passives cost that part of the spur
(doc/failures.md).

## Real-number model

model/mimic_pump.sv is a SystemVerilog model of the whole macro with real variables, for system
simulation in Icarus or Verilator. It carries three nodes as state: the spike filter's inner node
SN, the control node VCTRL with the loop filter and your load, and the hold node X. Its PFD
schedules each pair's turn-on after its input edge and its turn-off after the later input edge,
with the turn-off delay as a table over the skew, so it carries the reset overlap and the
pulse-width gain of the drive chains. The pump's steady currents (tables over VCTRL from 0 V to
VDD for each range, the up current following its static value with the replica servo's time
constant) steer into SN or X at those times. Each cycle's switching currents beyond the steady
ones are played into SN and X with the time shape that the transistors gave, and the charge
shared between SN and the pairs' source nodes follows X - SN. R1, C12, the buffer's output
admittance (two fitted poles) and the loop filter are integrated from their state equations.

Every parameter comes from a block bench at the corner and range; the parameter file names the
bench of each group:

| parameters | block bench |
|---|---|
| up, dn, idle current tables | mp_bias, mp_core and mp_ubuf with UP and DN held, VCTRL swept 0 V to VDD (DC) |
| r_zero, c_series, c_shunt | mp_lpf (AC, fitted) |
| r_spike, c_spike, c_sn, c_out, c_x, source_lag | mp_core idle with OUT and X held and driven in turn (AC to 50 GHz, fitted) |
| c_x (buffer's part), c_feed, buffer_offset, direct_*, pole | mp_ubuf with mp_bias, X and INP held and driven (AC and operating point, fitted) |
| servo_tau | the replica loop broken at VGPA/VGP, VCTRL held at 0.40 V (AC crossover) |
| up_on_delay, dn_on_delay, off | the routed PFD driving mp_core with OUT and X held at 0.40 V, skews of -10, 0 and +10 ps (one transient) |
| excess_sn, excess_x, held_apart | the same transient: switching currents into SN and X beyond the steady ones, and X - SN |
| share_sn, share_x | the same transient with X's source 1 mV above and 1 mV below OUT |

To use it, compile it with your testbench and name a parameter file, for example the one that
`make model-records` writes for both ranges at a corner:

    mimic_pump #(.C_LOAD(130e-15)) pump (.REF(ref), .FB(fb), .RESET_B(reset_b), .RANGE(range), .VCTRL(vctrl));

    iverilog -g2012 -o sim model/mimic_pump.sv my_tb.sv
    vvp sim +params=build/records/model_tt/model_params.txt +vstart=0.4

VCTRL is a real output in volts; `+vstart` sets its starting value. A RANGE value whose
parameters the file lacks stops the run.

The model bench (`model`) builds the parameters, runs the spo bench's search (one settled pass 10
ps either side of zero skew) on the transistors and the same search on the model, and prints the
difference; nothing of the model is set from that transistor run. It also prints the worst error of
the model's charge per cycle with VCTRL and X held against the held transient at its skews, and
the model's ripple at its zero-charge skew (CI run of 2b8c64d, every corner, extracted core, buffer and bias, routed PFD):

| corner | range | transistors (ps) | model (ps) | difference (ps) | held charge error (fC) | model ripple (mV) |
|---|---|---|---|---|---|---|
| tt | 25 uA | -5.69 | -5.10 | +0.59 | -0.0011 | 0.54 |
| tt | 100 uA | +4.75 | +5.09 | +0.34 | -0.0096 | 2.45 |
| ss_cold | 25 uA | -1.06 | -0.61 | +0.45 | -0.0006 | 0.51 |
| ss_cold | 100 uA | +7.08 | +6.61 | -0.47 | -0.0073 | 2.44 |
| ss_hot | 25 uA | -6.76 | -6.41 | +0.35 | +0.0022 | 0.50 |
| ss_hot | 100 uA | +2.35 | +1.92 | -0.44 | -0.0071 | 2.37 |
| ff_hot | 25 uA | -6.38 | -5.97 | +0.41 | +0.0027 | 0.65 |
| ff_hot | 100 uA | +8.35 | +10.87 | +2.52 | -0.0163 | 2.61 |

The model is within -0.47 to +0.59 ps of the transistors at seven of the eight points. At ff_hot,
100 uA it reads +2.52 ps later, outside the +-2 ps of model_spo and above +2.19 ps, its figure
before the ripple repair; that case is unmet after three recorded attempts and stands open
(doc/failures.md). With VCTRL and X held, the model's charge matches within 0.017 fC there too; the
difference comes with X free. The transistors' ripple bench reads 2.18 to 2.42 mV at 100 uA in the
same run, against the model's 2.37 to 2.61 mV.

`make model-records CORE=extracted` (commit f217e1d, tt, parameters from block simulations on
the extracted core and the routed PFD) puts the model in a loop with a linear VCO of 500 MHz/V
outside the IP and records:

| record (model, tt) | 25 uA range | 100 uA range |
|---|---|---|
| locked skew t(FB) - t(REF), from +100 ps | -3.38 ps, within 1 ps from cycle 65 | +6.36 ps, from cycle 17 |
| after a +1 % step of REF | -3.33 ps, within 1 ps after 81 cycles | +6.32 ps, after 23 cycles |
| after RANGE flips to the other range | +6.34 ps after 9 cycles, at most 7.5 ps away | -3.33 ps after 32 cycles, at most 5.1 ps away |
| zero-charge skew over VCTRL 0.30 to 0.50 V | -3.55 to -3.35 ps | +5.66 to +6.20 ps |
| ripple on VCTRL, peak to peak; at 160 MHz | 0.66 mV; 51 uV (spur -81.9 dBc) | 3.45 mV; 80 uV (spur -78.1 dBc) |
| up / down current at 0.1 V | 20.2 / 19.0 uA | 80.8 / 71.0 uA |
| up / down current at 0.6 V | 25.2 / 25.2 uA | 100.9 / 100.9 uA |
| up / down current at 0.7 V | 14.5 / 25.3 uA | 49.9 / 101.0 uA |

The same record compares the model's charge per cycle with the transistors' (six cycles from
0.40 V on the filter): within 0.12 fC from -100 to +100 ps at 25 uA; at 100 uA within 0.24 fC
from -10 to +100 ps, but with 0.77 fC (-30 ps) and 1.89 fC (-100 ps) less down charge than the
transistors. That gap was not traced; it lies outside the few ps around lock that model_spo
judges.

## Application notes

### RESET_B sequence
Hold RESET_B low while VDD ramps and until IBIAS flows. While it is low, both phase flip-flops
are cleared, every steering pair sits on X, and the replica amplifier parks: its first-stage
outputs are shorted, its output PMOS is diode-connected so that VGP sits near VBP and the up
current starts at its mirror value, and a transmission gate holds the replica node REP at X,
the buffer's copy of VCTRL. The reset does not touch VCTRL, so a PLL that is reset while it runs
keeps its control voltage: over 10 us of reset, from 0.30 or 0.50 V on its filter and the 130 fF
VCO input, VCTRL drifts at most 0.81 mV at ff_hot and 0.02 to 0.11 mV at the other corners (own
row hold, every corner, both ranges, CI run of f217e1d, extracted core). REF and FB may run during reset.

After the release REP and X settle within 5 mV of VCTRL, with VGP inside its operating range,
at most 3.37 us after a power-up (ss_hot); after a reset of 1 us or 10 us during operation, with
VCTRL on its filter at 0.30 or 0.50 V, REP is within -0.04 to +1.09 mV of VCTRL at the release
(startup bench, every corner, both ranges, CI run of f217e1d, extracted core). The PFD leaves reset with both outputs low, from any state of its
flip-flops (logic_reset in Icarus). Release RESET_B before you start the PLL's acquisition.

### Range change
RANGE sets the pump current, 25 uA or 100 uA, by parking slices 2 to 4 on X. The replica branch
keeps four units in both ranges, so the servo loop and its margin do not change with RANGE. The
PLL's loop gain scales with the pump current, so a change of RANGE moves its natural frequency
by a factor of two and its damping with it. Design the PLL's loop for the range that you lock
in. RANGE is meant to be static. If it changes while the loop is locked, the loop moves to the
other range's offset, about 10 ps away at tt: in the model record above this took 9 cycles
(25 to 100 uA) and 32 cycles (100 to 25 uA) to come within 1 ps, with the skew at most 7.5 ps from
the new offset on the way.

### Outside the window
The specified figures hold for VCTRL from 0.30 to 0.50 V. Below 0.30 V the down sources leave
saturation and the down current falls, while the up current keeps its fixed share on VBP, so the
loop can always pull VCTRL up (at 0.1 V the up current is 20.2 uA against 19.0 uA down in the
25 uA range, model tables at tt). From a discharged filter VCTRL reaches 0.30 V within 1.14 us with
REF leading FB by 2 ns (own row acquire, worst ss_cold, 25 uA). Above 0.50 V the up source and its
switch run out of headroom, and the up current falls first: it holds its value to about 0.6 V
and drops to about 58 % (25 uA) and 50 % (100 uA) at 0.7 V (model tables at tt, records above).
Keep the VCO's coarse tuning such that VCTRL stays inside the window in lock, because the offset
and the loop gain are only specified there.

## Simulation files

| file | use |
|---|---|
| spice/mimic_pump.spice | the macro as SPICE, with spice/mp_core.spice, build/spice/mp_pfd.spice and the leaf netlists from xschem |
| model/mimic_pump.sv | the real-number model (`timescale 1ps/1fs`), parameters in a text file named by `+params=FILE` |
| model/mp_pfd_model.sv | the PFD's logic model, as used by its Icarus testbench |
| rtl/mp_pfd.sv | the PFD netlist of sg13g2 cells |
