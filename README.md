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
 IBIAS --> mp_bias -- VBN VBNC VBP VBPC --> +---------------- mp_core ----------------+
 (10 uA)                                    | mp_isrc --IUP/IDN--> mp_sw --OUT--------+---+--> VCTRL
 RANGE ---------------------------------->  |   ^ VGP   IUPR/IDNR    |  |             |   |
                                            |   |                   X  REP           | mp_lpf
                                            |   +-- VGPA <- mp_ramp <-(REP, VCTRL)    | 2 k + 20 p,
                                            +-----------------------------------------+ 2 p shunt
                           mp_ubuf (unity gain): VCTRL --> X, with C_X
```

| block | view | job |
|---|---|---|
| mp_bias | xschem | cascoded NMOS and PMOS mirror bias from the 10 uA reference |
| mp_isrc | xschem | 25 uA units: main branch 1 or 4 units by RANGE, replica 4 units; each up unit a fixed share on VBP and a servoed trim share on VGP |
| mp_sw | xschem | NMOS current-steering pairs into OUT or X, replica copies always on into REP |
| mp_ramp | xschem | replica amplifier with the REP compensation network; parks at its balance point while RESET_B is low |
| mp_ubuf | xschem | unity-gain buffer holding X at VCTRL, with the hold capacitor C_X |
| mp_lpf | xschem | 2 kohm rppd and 20 pF cap_cmim, 2 pF cap_cmim in parallel |
| mp_core | SPICE (spice/mp_core.spice) | mp_isrc, mp_sw and mp_ramp; VGPA, VGP and REP are ports |
| mp_pfd | SystemVerilog (rtl/mp_pfd.sv) | tri-state PFD of sg13g2 cells with RESET_B; SPICE built by scripts/pfd_spice.py |
| mimic_pump | SPICE (spice/mimic_pump.spice) | the macro: VDD VSS IBIAS REF FB RESET_B RANGE VCTRL |

## Results

Every figure below comes from one `signoff run signoff/mimic_pump.toml` of this tree: the
schematic netlists (leaf cells from xschem, PFD from Yosys), at the four corners tt (1.2 V, 27 C),
ss_cold (1.14 V, 0 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C), both ranges. Nothing is
drawn or extracted yet, and no figure comes from a model. The worst value over corners and ranges
is given with where it occurred.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt: gain error of charge per unit skew | at most 15 % | 4.17 % | tt, 25 uA | met |
| function: the same at every corner | at most 15 % | 6.13 % | ss_cold, 100 uA | met |
| mismatch over 0.30 to 0.50 V | at most 3 % | 0.171 % | ss_hot, 100 uA | met |
| mismatch sigma, 100 uA, 0.40 V, 30 samples | at most 1.5 % | 0.491 % | tt | met |
| static phase offset at 0.40 V | within +-12 ps | +15.81 ps | ff_hot, 25 uA | missed (other points -8.6 to +3.5 ps) |
| ripple on VCTRL, 100 uA, 0.40 V | at most 4 mV | 2.95 mV | ff_hot | met |
| phase margin, replica loop | at least 55 deg | 78.2 deg | ff_hot | met (crossover 1.15 to 1.88 MHz) |
| phase margin, buffer | at least 55 deg | 75.3 deg | ss_cold | met |
| start-up settling | at most 5 us | 3.10 us | ss_cold, 25 uA | met |
| supply power, 100 uA, 160 MHz | at most 1.4 mW | 0.735 mW | tt | met |
| model against transistors on offset | within +-2 ps | not built | | open |
| PFD bench, reset test, flow | 0 failures, 0 unknowns, 0 violations, slack >= 0 | not built | | open |
| stretch: mismatch at the worst corner | at most 1 % | 0.171 % | ss_hot, 100 uA | met |
| stretch: output noise at 1 MHz (estimate from .noise) | at most 20 pA/rtHz | 14.3 pA/rtHz | ff_hot, 100 uA | met |
| own: acquisition from 0 V to 0.30 V | at most 4 us | 1.27 us | ss_cold, 25 uA | met |
| own: charge slope 10 ps either side of the crossing | at most 15 % | 15.3 % | ss_hot, 100 uA | missed (three points over 15 %) |
| own: offset with fixed-seed mismatch, 6 samples | within +-12 ps | +48.1 ps | tt, 25 uA | missed |

The whole sign-off took 8.4 minutes of wall time on 8 cores (59 CPU-minutes), and the whole of
`.ci/run` on a fresh clone with an empty HOME took 8.0 minutes on the same machine. It ends SIGNOFF
OPEN: every failing row stands in `signoff/pending` with its figure and reason. The design
failures met so far, with cause and fix, are in `doc/failures.md`, and every review finding is
listed with the run that covers it in `doc/design_review.rst`.

## Departures from the plan

- mp_ramp and mp_core have a RESET_B port. While RESET_B is low, mp_ramp shorts its inputs and its
  first-stage outputs and diode-connects its output PMOS, so VGP settles within 40 to 85 mV of VBP
  and the amplifier leaves reset at its balance point. A plain switch from VGP to VBP loaded VBP with
  the 20 pF Miller capacitor and slowed the bias after the supply ramp (doc/failures.md).
- Every steering switch is an NMOS pass device, 16 um, with 1 um dummies, so that the PFD's four
  outputs see one load and the up switch keeps its headroom at ss_cold (R9 allows either type).
- C_X is 6 pF instead of about 1.5 pF. With 1.5 pF, X moved during the skew part of a pulse and the
  charge slope near zero skew was 17 to 25 % low (doc/failures.md).
- The buffer's unity-gain frequency is 43 to 70 MHz, not 80 MHz: X is held by C_X and by the 4 pF of
  the spike filter below, so the buffer only has to restore X between pulses.
- mp_sw puts the UP and DN switches on an inner node with 74 ohm to OUT and 4 pF to X. The node
  holds the gate-edge charge of each switching instant, and OUT gets its average; the ripple fell
  from 9.6 mV to 2.3 mV at tt. The 4 pF returns to X, which follows VCTRL, so the loop filter is
  unchanged at loop frequencies.
- The PFD detects both-set on Q_N with two NOR gates of equal load, and ends the pulses through a
  gated path rather than through the flip-flops' own reset, which alone gave a 690 ps overlap.
- Idle main units in the 25 uA range keep their current in a small dump switch, so the loads on
  VBN, VBP and VGP do not change with RANGE; this costs about 150 uA in the 25 uA range.

## Running it

The project needs the `signoff` command, which judges every row of the specification at every
corner. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

Run the main job, which builds the netlists and runs every bench once on the whole macro at
typical, without mismatch samples, printing the table of results:

    make table

The benches run side by side, one signoff sim each in its own folder under build/table, and a line
is printed as each one ends. By default they use every core, and you can limit them with, for
example, `make table JOBS=3`. A missed row is printed and does not stop the job, while a bench that
cannot run fails it.

Run the tests of the measurement code:

    make test

`make sim BENCH=spo CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole
sign-off (all four corners, both ranges, the Monte Carlo rows). CI (`.ci/run`) installs the Python
packages, builds everything from source, runs the tests and then `signoff run` on
`signoff/mimic_pump.toml`.

Two records run outside CI and write their result under build/records:

| target | run | result |
|---|---|---|
| `make lock-record` | the macro in a locked loop at tt in the 25 uA range, with a linear VCO outside the IP that drives FB through 50 ohm | settled skew t(FB) - t(REF), averaged over the last cycles |
| `make drift-record` | the macro at ss_cold, both ranges, with its filter started at 0.40 V and the clocks at zero skew, for many replica-loop time constants | drift of VCTRL and VGP per microsecond over the second half |

Each builds its own deck from the kit's models for the corner and the same netlists as the
benches (build/records/NAME/header.spice and cells.spice), and prints the VCO gain, the number
of cycles and the time step with its result.

Tools used as installed on the machine: ngspice 45, xschem, Yosys with read_slang, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (from PyPI).

## Files

| path | contents |
|---|---|
| cells/ | leaf cells, xschem schematics and symbols |
| spice/ | hand-written SPICE of mp_core and mimic_pump |
| rtl/ | the PFD netlist |
| benches/ | ngspice decks; benches/frame.inc is the common bench frame |
| mimic/ | measurement code (raw files, extractors), the command benches spo and ripple, and the lock and drift records |
| tests/ | pytest cases of the extractors and the record helpers; tests/cases holds the synthetic raw files and their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the one documentation folder: design failures and the design review table |
