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

The drawn core mp_core measures 436.8 x 118.3 um (51,646 um2).

![mp_core layout](mp_core_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| IBIAS | input | 10 uA reference current into the macro from a source at VDD |
| REF | input | reference clock, 160 MHz |
| FB | input | divided VCO clock, 160 MHz at lock |
| RESET_B | input | active low; clears the PFD and parks the replica amplifier |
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
and both ranges. The transistor rows simulate the drawn core as extracted (capacitance) with the
other cells as schematic netlists and the PFD with its routed wiring. The figures come from
the sign-off inside `.ci/run` on a fresh clone of commit 74db00e (`signoff run
signoff/mimic_pump.toml`). A run of the same sign-off in the working tree gave the same values
for every other row and the raw files for the curves below; its model row ran while the model was
being edited, so that bench was run again there with `signoff sim` and gave the CI run's values.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| gain error of charge per unit skew, tt (function_tt) | at most 15 % | 6.86 % | tt, 100 uA | extracted core | met |
| the same at every corner (function) | at most 15 % | 11.4 % | ss_hot, 100 uA | extracted core | met |
| up/down mismatch, VCTRL 0.30 to 0.50 V (mismatch) | at most 3 % | 0.45 % | ss_hot, 100 uA, 0.30 V | extracted core | met |
| mismatch sigma, 100 uA, 0.40 V, 30 samples (mismatch_sigma) | at most 1.5 % | 0.481 % | tt | extracted core | met |
| static phase offset at 0.40 V (spo) | within +-12 ps | +9.44 ps | ss_cold, 100 uA | extracted core | met, -0.85 to +9.44 ps |
| ripple on VCTRL, 100 uA (ripple) | at most 4 mV | 2.85 mV | ff_hot | extracted core | met |
| phase margin of the replica loop (pm_replica) | at least 55 deg | 71.1 deg | ff_hot, 25 uA | extracted core | met, crossover 0.8 to 1.1 MHz |
| phase margin of the buffer (pm_buffer) | at least 55 deg | 64.0 deg | ss_cold, 25 uA | extracted core | met |
| start-up settling after RESET_B (startup) | at most 5 us | 3.49 us | ss_hot, 25 uA | extracted core | met |
| supply power, 100 uA, 160 MHz (power) | at most 1.4 mW | 1.02 mW | tt | extracted core | met |
| model offset minus the transistors' (model_spo) | within +-2 ps | +0.67 ps | ss_cold, 100 uA | model and extracted core | met |
| PFD testbench, mismatched outputs (logic_bench) | 0 | 0 | Icarus | PFD netlist | met |
| PFD reset test, unknown outputs (logic_reset) | 0 | 0 | Icarus | PFD netlist | met |
| PFD stock flow, violations (flow_violations) | 0 | 0 | slow and fast | routed PFD | met |
| PFD setup slack, 5 % derate (flow_setup_slack) | at least 0 | 0.611 ns | slow | routed PFD | met |
| PFD hold slack, 5 % derate (flow_hold_slack) | at least 0 | 0.276 ns | fast | routed PFD | met |
| stretch: mismatch at the worst corner | at most 1 % | 0.45 % | ss_hot, 100 uA | extracted core | met |
| stretch: output noise at 1 MHz, estimate from .noise | at most 20 pA/rtHz | 16.5 pA/rtHz | ff_hot, 100 uA | extracted core | met |
| own: acquisition from 0 V to 0.30 V (acquire) | at most 4 us | 1.14 us | ss_cold, 25 uA | extracted core | met |
| own: charge slope 10 ps either side of the crossing (spo_slope) | at most 15 % | 43.9 % | ff_hot, 100 uA | extracted core | unmet, 15.6 to 24.0 % at 25 uA |
| own: offset with fixed-seed mismatch, 6 samples each range (spo_mismatch) | within +-12 ps | +14.9 ps | tt, 100 uA, sample 3 | extracted core | unmet, 2 of 12 samples outside |

The charge slope near the crossing (own row spo_slope) is steeper than the range current. The
slices' drive chains widen the difference of the two pulses by more than the input skew once the
core's wiring is on, so the loop gain near lock is that much higher than the range current gives.
It gives no dead zone, and a steeper slope makes the offset from a given charge smaller, not larger. The row and the mismatch-sample row spo_mismatch are
open after three recorded attempts (the failure notes give each).

## Curves

Up/down mismatch over the control window at each corner (mismatch bench, extracted core, the
same run):

![mismatch over the window](datasheet_mismatch.png)

Net charge per cycle into the filter over skew near the zero crossing, with VCTRL on its filter
from 0.40 V (the points of the spo bench's two passes at each corner, settled points only in the
second pass; dashed: the range current):

![net charge over skew](datasheet_charge.png)

Loop gain of the replica servo and of the buffer (pm_replica and pm_buffer benches; solid 100 uA,
dotted 25 uA):

![loop gains](datasheet_loops.png)

Ripple on VCTRL over one cycle at the zero-charge skew, 100 uA range (ripple bench):

![ripple](datasheet_ripple.png)

The curves are drawn by `make datasheet-plots` (scripts/datasheet_plots.py) from the raw files
of the sign-off run named above.

## Real-number model

model/mimic_pump.sv is a SystemVerilog model of the whole macro with real variables, for system
simulation in Icarus or Verilator. Its PFD schedules each pair's turn-on after its input edge and
its turn-off after the later input edge, with the turn-off delay as a table over the skew, so the
model carries the reset overlap and the pulse-width gain of the drive chains. The pump currents
are tables over VCTRL from 0 V to VDD for each range, and the up current follows its static value
with the replica servo's first-order time constant. The charge that the currents and widths leave
out at zero skew is injected as the pairs switch, split between turn-on and turn-off as the
transistors' charge falls on either side of the middle of the overlap, and half on each pair.
The loop filter is integrated from its state equations with the VCO input's capacitance
(parameter C_LOAD).

To use it, compile it with your testbench and name a parameter file, for example the one that
`make model-records` writes for both ranges at a corner:

    mimic_pump #(.C_LOAD(130e-15)) pump (.REF(ref), .FB(fb), .RESET_B(reset_b), .RANGE(range), .VCTRL(vctrl));

    iverilog -g2012 -o sim model/mimic_pump.sv my_tb.sv
    vvp sim +params=build/records/model_tt/model_params.txt +vstart=0.4

VCTRL is a real output in volts; `+vstart` sets its starting value. A RANGE value whose
parameters the file lacks stops the run.

The model bench (`model`) extracts each parameter at its corner and range from block simulations
of the transistor netlist: the current tables from a DC sweep of the pump, the filter from an AC
fit of mp_lpf, the servo time from the replica loop's crossover, the delays from the steering
gates of slice 1 at -10, 0 and +10 ps, and the injected charge at zero skew. It runs the spo
bench's search on the transistors and the same search on the model, and prints the difference
(the same sign-off, every corner, extracted core, routed PFD):

| corner | range | transistors (ps) | model (ps) | difference (ps) | injected (fC) |
|---|---|---|---|---|---|
| tt | 25 uA | +0.11 | +0.02 | -0.10 | +0.026 |
| tt | 100 uA | +5.94 | +6.33 | +0.39 | -0.627 |
| ss_cold | 25 uA | +3.76 | +3.74 | -0.02 | -0.064 |
| ss_cold | 100 uA | +9.44 | +10.10 | +0.67 | -1.026 |
| ss_hot | 25 uA | +0.43 | +0.40 | -0.03 | +0.027 |
| ss_hot | 100 uA | +6.58 | +7.19 | +0.61 | -0.685 |
| ff_hot | 25 uA | -0.85 | -1.04 | -0.19 | +0.045 |
| ff_hot | 100 uA | +4.46 | +4.84 | +0.38 | -0.510 |

In a locked loop (a linear VCO of 500 MHz/V outside the IP, tt, 25 uA range) the model settles
at +0.03 ps, and the transistors' lock record (`make lock-record CORE=extracted`) at
-0.41 ps, where the spo bench reads +0.11 ps. `make model-records CORE=extracted` records, on the model at tt: lock from a 100 ps
skew, a 1 % step of the reference, a RANGE change, the reference spur and the offset over the
control window.

| record (model, tt) | 25 uA range | 100 uA range |
|---|---|---|
| locked skew t(FB) - t(REF), from +100 ps | +0.03 ps, within 1 ps from cycle 58 | +5.48 ps, from cycle 18 |
| after a +1 % step of REF | +0.03 ps, within 1 ps after 76 cycles | +5.48 ps, after 23 cycles |
| after RANGE flips to the other range | +5.48 ps after 6 cycles, at most 11 ps away | +0.03 ps after 23 cycles, at most 7 ps away |
| zero-charge skew over VCTRL 0.30 to 0.50 V | -0.07 to +0.04 ps | +5.43 to +5.65 ps |
| up / down current at 0.1 V | 20.2 / 19.0 uA | 80.8 / 71.0 uA |
| up / down current at 0.6 V | 25.2 / 25.2 uA | 100.9 / 100.9 uA |
| up / down current at 0.7 V | 14.5 / 25.3 uA | 49.9 / 101.0 uA |

The model's ripple is 0.01 mV (25 uA) and 0.27 mV (100 uA) peak to peak, a reference spur of
-116 and -89 dBc at 500 MHz/V. The model carries each switching event's net charge, not the
current transients within it, so its ripple is only the part from the skew and the mismatch.
The transistors' ripple bench (100 uA range, same sign-off run) gives 2.6 to 2.8 mV peak to peak
with 46 to 105 uV at 160 MHz, a reference spur of -83 to -76 dBc (worst ss_cold) at 500 MHz/V
(`make datasheet-plots` prints it); use that figure for the spur.

## Application notes

### RESET_B sequence
Hold RESET_B low while VDD ramps and until IBIAS flows. While it is low, both phase flip-flops
are cleared, both steering pairs sit on X, and the replica amplifier shorts its inputs and parks
its output near VBP, so the up current starts at its mirror value and VCTRL is not pulled. REF
and FB may already run. After the release the replica node and X settle within 5 mV of VCTRL in
at most 3.49 us (startup bench, VCTRL held at 0.30 and 0.50 V, every corner, both ranges). The
PFD leaves reset with both outputs low, from any state of its flip-flops (logic_reset in Icarus).
Release RESET_B before you start the PLL's acquisition.

### Range change
RANGE sets the pump current, 25 uA or 100 uA, by parking slices 2 to 4 on X. The replica branch
keeps four units in both ranges, so the servo loop and its margin do not change with RANGE. The
PLL's loop gain scales with the pump current, so a change of RANGE moves its natural frequency
by a factor of two and its damping with it. Design the PLL's loop for the range that you lock
in. RANGE is meant to be static. If it changes while the loop is locked, the loop moves to the
other range's offset, a few picoseconds away: in the model record above this took 6 cycles
(25 to 100 uA) and 23 cycles (100 to 25 uA), with the skew at most 11 ps away on the way.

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
