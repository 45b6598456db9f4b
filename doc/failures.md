# Design failures

Each entry names the block, what failed, the cause and the fix.


## mp_ubuf: buffer latched to the supply
The first cut took the first-stage output at the drain of the INM device, so the loop through INM had positive feedback and X sat at VDD. The output is now taken at the INP device's drain, with the mirror diode on the INM side (the same in mp_ramp).

## Wide single-finger PMOS reads a high threshold
A sg13_lv_pmos of w=40u with ng=1 needed 0.15 V more gate drive than the same device with ng=4, which would have spent the input pair's headroom at ss_cold. Every wide device in mp_ramp and mp_ubuf is drawn with fingers of 5 um or less.

## mp_ramp: VGP kicked at the release of RESET_B
With the output stage parked and the first stage free, D1 drifted high during reset. At the release VGP fell by 0.35 V within 0.1 us, REP ran into the up source's limit, and the degenerated input pair, giving less than 1 uA for a 50 mV error, needed up to 7 us at ss_cold to bring it back. The reset then also shorted INP to INM and D1 to D2, so the amplifier left reset at its balance point (INP is now held at X instead, see the entry on the reset's pull on VCTRL).

## mp_ramp: precharge through a switch to VBP slowed VBP
Tying OUT to VBP while D1 was held put the 20 pF Miller capacitor on VBP, which then took over 2 us to settle after the supply ramp. In reset the output PMOS is now diode-connected instead and carries the output stage's own current, so OUT settles within 40 to 75 mV of VBP (stand-in replica branch, every corner) and VBP sees gate loads only.

## mp_ramp: right-half-plane zero near crossover
With a 7.5 uA second stage, 1/gm2 was close to the 6.3 kohm nulling resistor, and the Miller zero sat near 2 MHz. The replica loop had 42 deg at 4.2 kohm. The second stage now runs at 15 uA, which moves the zero into the left half-plane at every corner.

## mp_bias: VBP branch carried 18 % too much
The first cut fed the VBP diode from an NMOS sink without a cascode, so the sink sat at 0.6 V against the reference's 0.15 V and drew 11.8 uA for 10 uA. Every sink in mp_bias now has a cascode on VBNC, and a start-up device keeps the bias out of its zero-current state.

## mp_bias: DC operating point with IBIAS at tens of volts
With the cascodes off in the first Newton steps, the ideal 10 uA source drove IBIAS to 75 V and the operating point settled with VBN near 1e15 V (ss_cold, control node at 0.30 V). The start-up device now runs from IBIAS into VBNC, so IBIAS is clamped near VBNC plus a threshold until the cascodes conduct. In operation it is off because IBIAS sits below VBNC.

## mp_sw: up switch starved at ss_cold
With its gate at VDD and its source at 0.50 V, a 4 um NMOS up switch needed 0.6 V of drain-source voltage for 100 uA at ss, 0 C, which pushed the up cascode into triode. Fingers of 4 um also read a higher threshold than wide ones. The up switch was then made 24 um in two fingers. At ss_cold it held its drain 32 mV above a 0.50 V control node, and the up current stayed within 1 % of its line up to 0.56 V. The switches have since moved into the range slices (one 6 um finger each, see the slice entries below).

## mp_isrc: idle units leaked into the 25 uA range
In the 25 uA range the three idle main units had their cascode gates at the rails while the cascode sources floated to the same rail, so each cascode sat at zero gate-source voltage. At ff, 85 C their leakage gave 1.2 % mismatch. Each idle unit then carried its current in a small dump switch, so its cascode was reverse-biased, and the sources kept their current, so the loads on VBN, VBP and VGP did not change with RANGE. The dump switches went with the range slices, which park an idle unit on X instead.

## mp_pfd: reset overlap of 690 ps
In the first cut the flip-flops' own reset ended the pulses, and each cross-coupled NAND pair drove its 30 fF load directly. The clear took about 250 ps to reach Q, and the falling output of a pair is two gates deep, so the overlap was 690 ps at tt with one dlygate4sd1_1 and would have stayed above 500 ps without it. The pulses are now gated by the delayed clear, which ends them 50 to 95 ps before the flip-flops reset, and the pairs drive buffers. The overlap is 209 to 385 ps over the four corners.

## mp_pfd: small-skew gain 15 % high and a width offset
Both-set was first detected by one NAND on Q. As the later flip-flop set, the switching NAND loaded its Q with Miller charge, so a 20 ps skew gave a 23.1 ps net pulse width and a 1 ns skew 1009 ps. The NAND's unequal pin loads also left a 1.4 ps width difference at zero skew. Detection now uses two NOR gates on Q_N with their pins swapped. The net width is 20.6 ps at 20 ps skew, 1000.8 ps at 1 ns and 0.00 ps at zero skew (tt, 30 fF loads).

## mp_ubuf: C_X of 1.5 pF let X move during the skew part of a pulse
While one steering pair is on OUT, the other current flows alone into X, and the buffer cannot answer within a few hundred ps. When the second pair switches, its source node (about 0.12 pF on the down side, more on the up side) moves from X to OUT, which costs about I x C_S / C_X of charge per unit skew. With 1.5 pF the net charge over skew came out 17 to 25 % low. C_X is now 6 pF of cap_cmim (63 x 63 um), and the slope is within 1 to 6 % away from zero skew (tt, both ranges).

## mp_ubuf: 44 deg phase margin with the 6 pF hold capacitor
The output pole gm2 / C_X fell to about 50 MHz, below the 78 MHz crossover set by 0.6 pF and 2.2 kohm. The Miller capacitor is now 2.2 pF and the nulling resistor 3.7 kohm, which places the zero near the output pole. The margin is 60.6 to 86.0 deg over the four corners (crossover 63 to 108 MHz). The mirror was enlarged to 12/1.5 um for offset, and M5 was widened to 60 um so that its gate sits at the diode voltage. The systematic offset is then at most 0.51 mV.

## Benches: replica loop not settled in the transient benches
The first function run took its operating point with RESET_B low, so mp_ramp sat parked and the replica loop needed about 1 us after the release to servo the up current. The 25 ns transient saw a static up/down error and read offsets of -45 to -66 ps (function bench, tt). The transient benches now take the operating point with RESET_B high and the two phase flip-flops' Q held low by .ic, so the loop starts settled; only the startup bench ramps the supply with RESET_B low.

## Whole macro: gain 16 to 18 % low at VCTRL = 0.30 V with the first PFD and C_X
The first whole-macro function run at tt read gain errors of -16.3 % (25 uA) and -18.2 % (100 uA) at 0.30 V. A sweep of net charge over skew with VCTRL held (tt, 25 uA) showed a slope of 17 uA instead of 26 uA between -500 and -150 ps and 10 uA between +10 and +60 ps. Two causes added up: the first PFD's clear detection loaded one flip-flop's Q more than the other's, and X moved at I/C_X during the skew part of a pulse, so the second pair's source node carried C_S times that step into OUT. The PFD now detects both-set on Q_N with equal loads, and C_X is 6 pF; the function bench then read -6.8 % and -8.1 % at tt.

## mp_sw: unequal PFD loads and 1 fC of switch charge per cycle
The first cut had 24u up switches and 6u down switches. The PFD's UP and DN paths then differed by 21 to 37 ps, and at zero skew the pump left +1.07 fC per cycle in the control node (tt, 25 uA range, held at 0.40 V), an offset of about -43 ps. The charge does not come from the steering current. Replayed gate waveforms on switch pairs with no current give the same figure. The two pairs are both NMOS with gates in phase, so whatever a pair leaves in OUT, the other pair adds to it instead of cancelling it. The size is set by how the complementary gates cross (near the switch threshold) and it grows with switch width and gate load: +0.59, +0.77 and +1.07 fC at equal widths of 16u, 20u and 24u (tt), and +0.91 to +2.14 fC at ff, 85 C. All four switches were then made 16u, which still held the up current within 1 % to 0.53 V at ss, 0 C, 100 uA. A 1u dummy on each source node, gated by UPB or DNB, took the rest back, and 1u dummies from UP and DN to VSS kept the four gate loads equal. Held at 0.40 V, the net charge at zero skew was +0.006 fC at tt and -0.14 to +0.24 fC at the other corners (25 uA range), and the spo bench gave -7.1 to +5.4 ps (25 uA) and -2.0 to +0.5 ps (100 uA) over the four corners. These 16u switches were later replaced by the range slices.

## Whole macro: function gain 18.6 to 20.4 % low at ff_hot, VCTRL = 0.30 V
Function bench at ff_hot (schematic, 16 um switches, C_X 6 pF): -18.6 % (25 uA) and -20.4 % (100 uA) at 0.30 V, -9.5 % and -10.3 % at 0.40 V, against 15 %. With VCTRL held at 0.30 V by a source the same pump reads -2 % at +-1 ns (scratch run, ff_hot, 25 uA), and with the filter free a sense source in series with the core's OUT gives the same charge as the filter current (15.7 fC for 24.4 fC expected at +1 ns), so the charge is lost in the pump, not in the measurement. The steady current during a pulse is the same in both runs; the loss is in the switching transients at the end of the pulse. During a 1 ns pulse VCTRL moves about 20 mV through the 2 pF shunt of the filter while X, held by the buffer and C_X, moves about 5 mV the other way, so at the next switching instant OUT and X differ by about 25 mV. Each pair then shares its source node (about 75 fF) between OUT and X and, while both gates of a make-before-break pair are high, conducts from OUT to X. The spike filter of mp_sw (the switches on an inner node with 74 ohm to OUT and 4 pF to X, see the ripple entry below) fixed it: the signoff run on the schematic reads 4.7 % (25 uA) and 4.9 % (100 uA) at ff_hot, and at most 6.1 % at any corner.

## mp_sw: 9.6 mV of ripple from switch feedthrough
The ripple bench read 9.55 mV at tt (100 uA range, 0.40 V, zero-charge skew). Each switching instant gave a doublet of spikes of up to +8 mV, about 100 ps each. The PFD drives each pair make-before-break, so UP and DN rise about 70 ps before UPB and DNB fall, and UPB and DNB rise about 70 ps before UP and DN fall. The UP and DN switches couple their rising edge into OUT (overlap and channel charge, about 13 fC for the two), and nothing falls at that instant to cancel it. Between the two edges of a transition OUT is held only by the filter's 2 pF shunt, where 1 fC is about 0.5 mV.

Attempts, each at tt with the same PFD netlist (scratch runs of the ripple bench's deck at a fixed skew of -0.42 ps, peak-to-peak over two cycles, which reads 9.56 mV for the old cell):
- Half-size (8u) dummies on OUT gated by UPB and DNB, with 8u dummies gated by UP and DN on X or on VSS for equal gate loads: 10.8 to 10.9 mV. They over-cancel the charge held during the pulse (+2.5 mV becomes -6 mV), and the spikes stay because the cancelling edge comes 70 ps late.
- The same with 2.5u dummies: 8.1 mV. The level during the pulse is flat, the spikes of +5.5 and +7 mV remain.
- The 2.5u dummies with the switches on an inner node SN, 295 ohm rppd from SN to OUT and 1 pF cap_cmim on SN (to VSS or to X): 2.29 and 2.39 mV from the ripple bench, but the zero-charge skew moved to +16.9 ps. SN lifts by about 13 mV during both make-before-break overlaps, which steers up current into X and draws more down current from SN. With 2 pF and 148 ohm the net charge at zero skew was -0.33 fC at tt, 0.00 fC at ss_cold and -1.44 fC at ff_hot (about +14 ps).

The cell then had the switches on SN, 74 ohm rppd (8u x 2u) from SN to OUT and 4 pF cap_cmim (52 x 52 um) from SN to X, so the doublet was held on SN and reached OUT averaged over 300 ps (R1 is now 222 ohm, 8u x 6u). C12 returns to X, which follows VCTRL through the buffer, so the loop filter is unchanged at loop frequencies. The 1u trims on the source nodes were removed, since without them the zero-skew charge was +0.18 fC at tt and -0.38 fC at ff_hot (100 uA range). The 2.5u dummies on SN kept SN flat during the pulse, and 2.5u dummies from UP and DN to VSS kept the four gate loads equal. The ripple bench then read 2.28 mV at tt, 1.97 mV at ss_cold and 2.95 mV at ff_hot, the function bench at tt 4.2 % (25 uA) and 3.7 % (100 uA), and the spo bench -8.6 ps (25 uA) and -3.2 ps (100 uA) at ss_cold, but +15.8 ps (25 uA) and +3.5 ps (100 uA) at ff_hot, with a slope error of 15.01 % at ff_hot, 100 uA. The charge at zero skew that does not scale with the range current spreads from +0.24 fC (ss_cold) to -0.39 fC (ff_hot), against -0.14 to +0.24 fC with the old cell. A trim on the source nodes gated by UP and DN moved both corners the same way (+0.86 and +0.74 fC per um), so it could not centre them. That 25 uA offset at ff_hot was closed by the range slices.

## mp_pfd: steering pairs crossed at 70 to 76 % of VDD (fix held back)
Each cross-coupled NAND pair sensed its partner before the buf_2 drivers, so the falling gate started down (95 % of VDD) while the rising one was at 70 to 76 % of VDD, with falls of 63 to 100 ps (scratch PFD bench with mp_sw as load, zero skew, four corners). The buf_2 stage was slow against the NAND delay on the 16u switch gates. Tapered inv_2 + inv_8 drivers, with a nor2_2 on the pulse-path both-set gate to keep the overlap at 216 to 395 ps, raise the crossing to 97.8 to 99.3 % with falls of 34 to 54 ps and REF-to-UP against FB-to-DN within 0.4 ps (same bench). In the macro they also move the zero-skew charge: spo offset +95 ps (25 uA) and +23 ps (100 uA) at tt, against -3.9 and -1.5 ps with the old drivers and the same mp_sw, because the switch cell's charge trim was set with the old edges. The spread over 6 mismatch samples stayed 23 ps sigma (25 uA). The drivers are not in rtl/mp_pfd.sv until mp_sw is trimmed against them.

## Static phase offset: the first three attempts, before the loaded bench
The spo and spo_slope rows (schematic, every corner, both ranges, VCTRL held by a source) were attempted three times, and a fourth change was held back:
1. First cut (24 um up and 6 um down switches, C_X 1.5 pF): spo -78.5 ps (25 uA) and -17.2 ps (100 uA) at tt, slope error 7.5 and 10.9 % (spo bench, tt).
2. Equal 16 um switches with 1 um charge trims, C_X 6 pF: spo within -7.1 to +5.4 ps at every corner and range, slope error 8.1 to 15.0 %, but 25.2 % at ff_hot in the 25 uA range, and ripple 9.55 mV at tt (spo and ripple benches, each corner).
3. The spike filter in mp_sw: ripple 2.0 to 2.9 mV and function at most 6.1 % at every corner, spo within -8.6 to +3.5 ps except +15.8 ps at ff_hot in the 25 uA range, slope error 6.9 to 15.3 % with three points over 15 % (signoff run).
4. Faster PFD drivers with a clean make-before-break (held back): spo +95 ps (25 uA) and +23 ps (100 uA) at tt with the switch cell of attempt 3.

## Benches: the offset read into a held control node
With VCTRL held by a source, the source took +0.13 to +0.23 fC per cycle that the filter-loaded node does not. The spo bench (and spo_slope, spo_mismatch and ripple's search) now takes the net charge per cycle from the currents into mp_lpf's capacitors and the bench's 130 fF VCO input, with VCTRL free on those loads from 0.40 V. A cycle counts only when the last two agree within 0.02 fC; six cycles are taken first and ten where six do not settle. Two traps on the way: the flip-flops' .ic must set the slave latch (net5), or the first cycle of a run starts from a stale state; and the coarse pass need not be settled, only the fine one.

The same design on the loaded bench (signoff run, schematic): spo +0.04, -5.8, -3.9 and +25.7 ps at tt, ss_cold, ss_hot and ff_hot in the 25 uA range, -0.35, -2.3, -1.6 and +5.6 ps in the 100 uA range; slope error 10.4 to 15.9 %; spo_mismatch -14.5 to +53.1 ps (25 uA) and -6.9 to +14.6 ps (100 uA). `make lock-record` (tt, 25 uA range, a linear VCO outside the IP) settled at -1.15 ps where spo read +0.04 ps.

## Whole macro: the offset spread split by block
`make spo-split` on that design (tt, seeds 1 to 6, mismatch in one block at a time with mm_ok=0 on the others, schematic; offsets in ps, sigma of X - VCTRL between pulses in mV):

| block | range | offsets, seeds 1 to 6 | spread | sigma | X - VCTRL sigma |
|---|---|---|---|---|---|
| all | 25 uA | +34.4, -2.8, +53.1, -14.5, +22.0, -11.2 | 67.7 | 27.4 | 0.56 |
| all | 100 uA | +7.1, -1.8, +14.6, -6.8, +4.9, -0.9 | 21.4 | 7.6 | 0.56 |
| PFD cells | 25 uA | +42.5, +9.4, +58.6, -10.4, +18.1, -5.9 | 69.0 | 27.2 | 0.00 |
| PFD cells | 100 uA | +10.1, +0.8, +16.7, -4.4, +3.8, +0.8 | 21.1 | 7.6 | 0.00 |
| mp_ubuf | 25 uA | +0.9, +2.7, +17.7, -9.1, -6.9, +1.1 | 26.8 | 9.5 | 1.22 |
| mp_ubuf | 100 uA | -0.1, +0.4, +4.4, -3.0, -2.3, -0.1 | 7.4 | 2.6 | 1.22 |
| mp_isrc | 25 uA | -3.0, -0.4, -4.1, -0.9, -2.3, +4.0 | 8.0 | 2.8 | 0.00 |
| mp_isrc | 100 uA | -0.9, -1.3, -1.6, -0.2, -1.5, +1.1 | 2.6 | 1.0 | 0.00 |
| mp_sw | 25 uA | -0.1, -0.5, -1.7, +0.0, +0.1, -4.7 | 4.8 | 1.9 | 0.00 |
| mp_sw | 100 uA | -0.4, -0.1, -0.5, -0.2, -0.0, -0.9 | 0.9 | 0.3 | 0.00 |
| mp_ramp | 25 uA | +0.0 to +0.1 | 0.1 | 0.0 | 0.00 |
| mp_ramp | 100 uA | -0.4 to -0.3 | 0.1 | 0.0 | 0.00 |
| mp_bias | 25 uA | -0.0 to +0.1 | 0.1 | 0.0 | 0.00 |

mp_bias in the 100 uA range: the six runs failed in the split script (not rerun). The PFD's share is charge, not timing: it scales about four to one between the ranges (about 1 fC at 25 uA). Replayed gate waveforms showed 0.17 fC per ps of UP-to-UPB timing with the PFD's slow, overlapping edges, so a pulse-width error of a few ps in the PFD became a charge through the shared steering pairs. The buffer's share (the second review's C_S times the X offset) is 9.5 ps sigma at 25 uA and 2.6 ps at 100 uA, about 8.5 ps per mV of X offset at 25 uA (seed 3: +17.7 ps at -2.08 mV).

## Switch core in range slices: attempts 1 to 3 of this issue
1. Four slices, each one unit source with its own pair, driven through local NAND/inverter and NOR/inverter drivers, with half-size dummies; only slice 1 steers in the 25 uA range (scratch runs, schematic): spo -3.5 to +12.2 ps (100 uA at ff_hot over), slope error 16.4 to 46.7 %, spo_mismatch -5.9 to +25.9 ps with 5 of 12 outside. Split sigma: PFD 4.6 / 5.4 ps, mp_ubuf 6.2 / 5.7 ps (25 / 100 uA; now about 5 ps per mV, time-like), mp_sw 3.7 / 1.6, mp_isrc 2.7 / 1.1. The PFD's share fell from 27 to 5 ps, since each slice now regenerates its own edges.
2. The same with mp_ubuf's input pair doubled (160u / 0.5u) and its mirror 24u / 3u, and its output device 80u, which removed 0.6 mV of systematic X offset: X offset sigma 0.31 mV, pm_buffer at least 58.4 deg, spo -3.2 to +12.7 ps, slope error 15.2 to 46.7 %, spo_mismatch 0.3 to 22.8 ps (25 uA) and 4.9 to 26.2 ps (100 uA), 4 out. Upsizing the PFD's drivers (buf_4, and2_2) in a scratch copy moved the offset by +27 ps and did not narrow the spread; discarded.
3. A local cross-coupled NAND pair per direction, driven from UP or DN alone, gives each slice its own make-before-break; 4 um switches, R1 148 ohm, the up unit's fixed share in 2 um fingers (signoff run, schematic): spo -6.9 to +1.3 ps, slope error 5.9 to 12.9 %, ripple 2.18 to 2.61 mV, mismatch 1.31 % (ss_cold, 100 uA, 0.50 V), spo_mismatch -14.1 to +14.8 ps (2 of 12 out), but startup 6 us at ss_cold: the one-finger 4 um replica switch left REP 17 mV high after the release, and VGP crept to its place at 0.02 V/us.

Revisions of attempt 3, each measured before it was kept:
- Switches of two 4 um fingers (8u, ng=2): startup 2.5 to 3.4 us, spo -9.1 to +2.7 ps and slope error 6.2 to 12.5 % at every corner (signoff run, schematic), but ripple 4.09 to 4.93 mV against 4 mV. Ripple rises with the switch and dummy width together: 6u switches with 4u dummies 4.03 / 4.35 mV (tt / ff_hot), 6u with 6u dummies 5.28 / 5.57 mV, 8u with 8u dummies 6.03 / 6.46 mV, 6u with 2u dummies 3.61 / 4.25 mV (ripple bench, schematic).
- Kept: one 6 um finger per switch (replica copies the same), 4 um dummies and R1 of 8u x 6u rppd (222 ohm): ripple 3.10 mV at ff_hot, spo -5.8 / +1.5 ps and slope error 6.5 / 9.2 % at tt, startup 2.9 us and mismatch 0.084 % at ss_cold (scratch runs, schematic).

## mp_core layout: gate tracks beside the source feed
The first drawn core ran each slice's IUP (and IDN) feed on an M2 track between the GUP and GUB tracks, meant to take their opposite edges alike. Extracted, each gate put 1.9 fF on the source node, and the make-before-break edges are 70 ps apart, so the charge went to SN on one edge and to X on the other: spo at tt moved from -7.1 to -24.7 ps (25 uA) and from +0.6 to -14.7 ps (100 uA), and the six mismatch samples read -37.7 to -7.0 ps (25 uA). Grounding, in a copy of the extracted netlist, every coupling capacitor of the source nodes took the shift away (-2.2 fC per cycle at 100 uA); grounding those of SN and X, of the drive nets alone, or of UPB and DNB did not. UP also ran beside UPB (10.6 fF). The tracks were then UP, NU, GUP, GUB, AU, UPB, EN, IUP, SN, X, so the source feed sat between the quiet EN and SN tracks (1.0 to 1.3 fF left from the devices themselves) and UPB away from UP. The slope entry below changed the order again and kept both rules. With the 6 um switches the extracted spo at tt reads -0.66 ps (25 uA) and +3.5 ps (100 uA), and ripple 2.67 mV (tt) and 2.85 mV (ff_hot) (signoff sim, extracted core).

## mp_core layout: slope error of the extracted core (open)
Extracted, the charge per cycle grew faster with skew than the range current: slope error 24.2 % (25 uA) and 62.2 % (100 uA) at tt, against 6.5 and 9.2 % on the schematic. The pulse-width difference at the switch gates grew by 30.5 ps for 20 ps of skew (schematic 21.5 ps): the slices' falling edge ran through four gates in 285 to 295 ps once the wiring was on, and that delay shifted by -3 ps (up) and +6 ps (down) between skews of -24 and -4 ps, while the PFD's own outputs gained 1.16 (schematic 1.07) under the heavier bus. Grounding every coupling capacitor of the core brought the gain to 1.26 and the slope to 129 uA at 100 uA, so both the added load and the coupling take part. With the routed PFD the four corners read 15.6 to 24.0 % (25 uA) and 31.5 to 43.9 % (100 uA), and +17.3 % and +35.1 % at tt. The row stays in signoff/pending until it is met or three attempts on the extracted core are recorded.

Attempt 1, faster leading edge in the slices (kept). Scratch runs of the spo deck on the extracted core (three cycles, slice 1 probed, tt) showed where the width dependence came from. The shortest pulse, set by the PFD's reset overlap, is about 280 ps at tt, and the slice took 215 ps from UP to GUP and 273 ps to GUB, so GUB was still falling and GUP still rising when UP fell. NU, on the track next to UP (3.7 fF a slice), was still falling too and held UP below VDD by an amount that depended on the pulse width. Between skews of -4.4 and +15.6 ps (100 uA) the delay from UP's fall to GUP's moved by +3.5 ps and that from DN to GDN by -2.6 ps, all of it already at NU and ND.

The devices that start a pulse were widened and those that end it narrowed, so that every node settles within the shortest pulse without more gate load on UP: the NAND's NMOS 3 um (from 2), its PMOS 1 um (from 2), the inverter's PMOS 6 um (from 4), MU9 6 um (from 3), MU11 and MU12 6 um (from 4), and MU7 and MU8 3 um (from 4). The UPB and DNB loads follow the NAND's inputs (3 and 1 um). The tracks are now UPB, NU, GUB, AU, GUP, UP, EN, IUP, SN, X, which leaves 1.6 fF a slice between UP and NU and keeps IUP between EN and SN. The offset moves with the sizes, so they were chosen against it as well: 6 um leading-edge latch devices alone moved it by +24 ps (100 uA), and MU7 and MU8 move it by about -12 ps per um narrower (25 uA) because they set the trailing make-before-break delay (scratch runs). UP to GUP now takes 150 ps on the leading edge and 432 ps on the trailing one, and between the same skews the trailing delays move by +0.6 ps (up) and +0.2 ps (down). The devices stay single fingers, so each half of the band grew 2 um taller and no wider (the band still ends at x = 197.87 um).

The figures below come from `signoff sim signoff/mimic_pump.toml spo --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2` on the extracted core, the slope error signed from the fine pass's two charges.

| corner | offset, 25 uA | slope error, 25 uA | offset, 100 uA | slope error, 100 uA |
|---|---|---|---|---|
| tt, before | +0.15 ps | +17.3 % | +5.94 ps | +35.1 % |
| tt | -4.96 ps | +11.2 % | +4.95 ps | +13.3 % |
| ss_cold | -0.15 ps | +12.7 % | +8.13 ps | +13.0 % |
| ss_hot | -6.32 ps | +11.9 % | +2.75 ps | +21.7 % |
| ff_hot | -5.62 ps | +13.2 % | +7.18 ps | +0.8 % |

Every point improved. On the same extracted core the ripple bench reads 3.18 mV at tt and 3.28 mV at ff_hot (2.67 and 2.85 mV before), the function bench 3.66 % (25 uA) and 10.04 % (100 uA) at tt and at most 14.53 % over the corners (ss_hot, 100 uA, against 11.4 % before), the power bench 1.047 mW at tt, and `signoff run signoff/mp_core.toml` passes DRC and LVS with 0.45 % mismatch. The function error grew because the trailing make-before-break overlap (GUB up to GUP down) is now 81 ps instead of 56 ps, and during it both switches of a pair join SN to X.

What remains is the PFD's own outputs. UP rises in about 145 ps (20 to 80 %) at tt and 230 ps at ss_hot and has not reached VDD when the shortest pulse ends, so the width difference at UP and DN grows 1.19 (tt) and 1.22 (ss_hot) times as fast as the skew, and the slices now add only 0.02 to 0.03 to that at the switch gates (scratch runs, 100 uA). In a copy of the extracted netlist, taking away the coupling of UP and DN to RANGE, VDD and VSS, or to NU and ND, brought the scratch estimate at ss_hot, 100 uA from 20 % to 5 or 6 %. Less wiring capacitance on the UP and DN buses is the next step.

## Records: the review runs' PFD variants simulated the stock PFD
The first `make review-runs` on this design read +2.31 ps for the buf_4 and the buf_1 drivers alike, the same as the design as drawn (ss_cold, 25 uA, extracted core). The variant wrote its changed PFD netlist into the run folder, but the folder's cells.spice already held the stock PFD, and the deck read only cells.spice. The same run stopped at the C_X variants, whose search string no longer matched mp_ubuf's netlist. The variant now replaces the PFD in cells.spice and fails unless it replaced it exactly once, and the C_X change fails unless it finds mp_ubuf's one 63 x 63 um capacitor.

## Slices with slow PFD edges: a dead zone (open)
R9's review run with the PFD's four drivers as buf_1 (edges about doubled) failed the spo bench at ss_cold in the 25 uA range: the net charge per cycle did not rise between skews of -10 and +10 ps (slope -7.7 nA against the 25 uA range current; extracted core, `make review-runs SEEDS=6,25 CORE=extracted`). With buf_4 the offset was +2.66 ps against +2.31 ps with the drawn buf_2. Each slice regenerates its edges from UP or DN through a local gate and a cross-coupled NAND pair; with slow input edges the up and down chains likely no longer keep the small pulse-width difference, which is the dead zone that S3 guards. Not mended: the drawn PFD's buf_2 drivers do not show it, and the faster slice drivers named in the slope entry above are the next step for both. With the slices of attempt 1 in the slope entry the same buf_1 PFD no longer leaves a dead zone, but the opposite (scratch run of the spo deck, ss_cold, 25 uA, three cycles, extracted core). UP and DN reach only 0.94 to 0.96 V there, the old slice's GUP rose to 0.37 to 0.57 V and its charge per cycle stayed within 0.001 fC of zero, while the new slice's gates swing fully and the charge went from -0.94 to +0.90 fC between -10 and +10 ps, 3.7 times the range current's slope, because NU's low level now follows UP's height. The drawn buf_2 PFD reaches 1.10 to 1.16 V, where this does not arise.

## mp_pfd routed: the 100 uA offset moved by +4 to +6 ps
With the routed PFD's wiring (27 nets, 42.8 fF from the stock flow's SPEF) in its SPICE, the spo bench moved from -1.15 to +4.90 ps over the corners and ranges to -0.85 to +9.44 ps (signoff runs, extracted core). The 25 uA range moved by less than 1 ps and the 100 uA range by +4 to +6 ps (tt +5.94 ps, ss_cold +9.44 ps). At tt the model bench reads an injected charge of -0.63 fC per cycle in the 100 uA range against +0.03 fC at 25 uA, so the 100 uA offset is charge that the pulse widths and currents do not account for. No run without the wiring was made with the model bench, so the share of the change in each term is not known. The row still holds with 2.6 ps to spare at ss_cold, but spo_mismatch now has two samples out (+14.9 and +14.6 ps at 100 uA, against one at +13.3 ps before). The charge slope improved at the same time (spo_slope 15.6 to 43.9 %, against 22.9 to 70.8 %). The routing is the stock flow's, with every cell and net don't-touch, and was not changed to balance it.

## spo_mismatch on the final design: the split by block (open)
With the slices of slope attempt 1, the CI run of 956bb6a read spo_mismatch from -10.19 to +15.85 ps over the twelve samples, one outside: sample 4 at 100 uA, +15.85 ps (sample 3 there +11.94 ps). `make spo-split CORE=extracted` (commit f217e1d, tt, seeds 1 to 6, the drawn core's extracted netlist with the routed PFD; mismatch in one block at a time, the core as one block since its extracted netlist is flat; offsets in ps, sigma of X - VCTRL between pulses in mV) gave, with mismatch in every block, the same extremes as that run (-10.19 ps, seed 5 at 25 uA, and +15.85 ps, seed 4 at 100 uA):

| block | range | offsets, seeds 1 to 6 | spread | sigma | X - VCTRL sigma |
|---|---|---|---|---|---|
| all | 25 uA | -2.5, -6.6, +7.1, +6.7, -10.2, -1.0 | 17.3 | 7.0 | 0.70 |
| all | 100 uA | +1.8, -0.5, +11.9, +15.8, +7.3, -0.5 | 16.4 | 6.9 | 0.71 |
| PFD cells | 25 uA | -5.4, -10.9, +4.4, +3.4, -2.9, -9.7 | 15.3 | 6.4 | 0.00 |
| PFD cells | 100 uA | +4.0, -1.7, +14.2, +12.4, +6.8, -0.8 | 15.9 | 6.6 | 0.01 |
| mp_core | 25 uA | -4.4, +0.2, +3.4, -9.2, -14.8, -14.1 | 18.2 | 7.5 | 0.00 |
| mp_core | 100 uA | +0.4, +7.8, +2.1, +2.8, -1.2, +6.3 | 9.1 | 3.5 | 0.01 |
| mp_ubuf | 25 uA | -1.7, -4.9, -4.3, -4.4, -3.3, -6.6 | 4.9 | 1.6 | 0.43 |
| mp_ubuf | 100 uA | +7.4, +4.7, +5.2, +5.1, +6.0, +3.2 | 4.2 | 1.4 | 0.43 |
| mp_bias | 25 uA | -4.9, -4.9, -4.7, -4.7, -4.8, -4.7 | 0.2 | 0.1 | 0.00 |
| mp_bias | 100 uA | +4.7, +4.8, +4.7, +4.7, +4.8, +4.7 | 0.1 | 0.0 | 0.00 |

The offset without mismatch is about -4.8 ps at 25 uA and +4.7 ps at 100 uA (the mp_bias runs, whose own mismatch moves it by 0.2 ps at most), so at 100 uA the samples have 7.3 ps of room upwards and 16.7 ps downwards. The spread is the PFD cells' and the core's: at 100 uA the PFD alone puts two seeds at +14.2 and +12.4 ps, the core half as much, and at 25 uA the two are alike. The buffer's share is small; across its six seeds the offset moves by about -3.8 ps (25 uA) and -3.2 ps (100 uA) per mV of X above VCTRL, and its X offset sigma is 0.43 mV. A block's seeds do not draw the same values as in the all-block run (seed 1, mp_ubuf alone: X - VCTRL -0.99 mV at 100 uA; all blocks: +0.21 mV), so the table compares sigmas, not seeds; the all-block X - VCTRL of samples 3 and 4 (-0.93 and -1.53 mV at 100 uA) accounts for about +3 and +5 ps of their offsets at the buffer's rate. A schematic run of the same split was stopped after nine runs: with mismatch in every block its samples read -10.9 to +34.1 ps at 25 uA, so the schematic netlists no longer stand for the drawn core's offset spread. No design change was made on this run. Centring the 100 uA offset (the +4.7 ps that the routed PFD's wiring added, see the entry above) and the PFD's share are where the next attempt would start; the row stands in signoff/pending.

## mp_ramp: the reset pulled VCTRL towards the replica's balance point
While RESET_B was low, M15 and M16 shorted the amplifier's inputs, which are REP and OUT, so the replica's imbalance flowed into VCTRL. With VCTRL on mp_lpf and the 130 fF VCO input from 0.40 V (schematic netlists), VCTRL stood at 0.567 V after 1 us and 0.660 V after 10 us at tt, 0.465 and 0.541 V at ss_cold, and 0.686 and 0.791 V at ff_hot. The hold bench read 360 mV of drift over 10 us from 0.30 V (tt, extracted core). Taking OUT out of the reset alone would not do, because REP would then take the imbalance on its 10 pF, reach a source's limit within 1 us and take up to 7 us to recover after the release.

The reset no longer touches OUT. M15 and M16 are now a transmission gate from INP to a new port PARK, which mp_core wires to X, so REP is held at the buffer's copy of VCTRL and the imbalance flows into the buffer. Each device is 16 um in four fingers at 0.13 um, which keeps REP within 1.0 mV of X with the replica's 1.4 to 8.9 uA between 0.30 and 0.50 V at every corner (schematic, supply steady). The D1-D2 short and the diode-connected M7 are kept, so VGP still parks near VBP. In the drawn core, X reaches the gate from C12's bottom plate over Metal5 and a sixth right trunk.

The startup bench now also resets the macro during operation: the supply up and the loop settled, VCTRL on its filter at 0.30 or 0.50 V, RESET_B low from 0.1 us for 1 us and for 10 us, then released. A first version ran these cases from the supply ramp with VCTRL on its filter, and at ss the ramp lifted VCTRL from 0.50 V to 0.61 V before the reset had any part in it (X sits near 0 V until the buffer wakes and its step reaches OUT through C12 and R1), where the up source has no headroom at 1.14 V. A charged filter with the supply off is no case of the macro's, so those runs start from operation. A version of the deck that let RESET_B fall over 30 ns, not 30 ps, stopped with "timestep too small" at ss_hot in the 100 uA range just after the edge; this was not followed further.

The figures below come from `signoff sim signoff/mimic_pump.toml hold --corner tt,ss_cold,ss_hot,ff_hot -j 2` and `signoff sim signoff/mimic_pump.toml startup --corner ... --samples 0 -j 2` on the extracted core. Both ranges agree within 0.02 us and 0.2 mV.

| corner | hold drift | startup settling, worst run | after a reset during operation | REP - VCTRL at that release |
|---|---|---|---|---|
| tt | 0.105 mV | 2.41 us | 0.60 to 1.28 us | 0.48 to 0.90 mV |
| ss_cold | 0.018 mV | 2.81 us | 0.44 to 0.70 us | 0.74 to 1.09 mV |
| ss_hot | 0.022 mV | 3.37 us | 0.66 to 0.92 us | 0.43 to 0.94 mV |
| ff_hot | 0.811 mV | 2.60 us | 1.23 to 1.61 us | -0.04 to +0.28 mV |

The worst settling in each corner is that of the power-up runs, with VCTRL held through 10 kohm and RESET_B released 0.5 us after the ramp, where REP is still 1.9 to 8.0 mV from VCTRL because CZ is still charging through RZ.

## Real-number model: the charge shared with X, three attempts
The model takes every parameter from block benches (see the README): the current tables from the DC bench, the pair timing and the switching currents into SN and X from one transient of the routed PFD driving mp_core with OUT and X held at 0.40 V (skews of -10, 0 and +10 ps, then X 1 mV above and below OUT), the spike filter and the core's capacitances from its admittance at OUT and X, and mp_ubuf's output admittance and drive from an AC bench. In the held bench the switch charge into SN per cycle at zero skew is -0.090 fC (25 uA) and -1.352 fC (100 uA) at tt, while the whole macro on its filter gives about -0.001 fC and -0.78 fC: the filter-loaded X and SN move by up to 2 mV (25 uA) and 8 mV (100 uA) around each switching event, where the held bench keeps X still. Moving X 1 mV above OUT in the held bench changes the switch charge into SN by +0.080 fC (25 uA) and +0.31 fC (100 uA), almost all of it during the 80 ps after each pair's turn-on and turn-off, and the model shares charge between SN and X through that profile of conductance over the cycle, less the sharing that the held bench's own run already holds. Which voltage drives that sharing is the question the three attempts put. The figures are model minus transistors on the zero-charge skew, both from one settled pass 10 ps either side of zero skew (scratch runs of the model bench's code on the extracted core at tt, before the reset change; the transistors read +0.11 ps at 25 uA and +5.56 ps at 100 uA).

1. X above VCTRL: -0.01 ps (25 uA) and -6.75 ps (100 uA). The held bench's X, SN and OUT and the model's loaded X and VCTRL agree within 0.3 mV once the model's REF edge is taken 15.3 ps earlier (the bench's 50 ohm and 30 ps edge), so the error is in the sharing, not in the network: at 100 uA X swings 8 mV with VCTRL, and the sharing through X - VCTRL counts that swing, which the switches never see.
2. X above SN, as the switches see it: +2.38 ps and +2.71 ps. SN follows X through C12 within picoseconds, so X - SN moves only 0.2 to 1 mV from the held run's, and the model shares too little.
3. The source nodes above SN, the source nodes following X through the parked switches with the time constant of the R-C branch that the core's admittance at X shows up to 50 GHz (about 250 fF through 46 ohm, 11 ps at tt, 18 ps at ss_hot): +1.53 ps and +1.02 ps at tt. This is the model kept. ff_hot at 100 uA read +2.29 ps in the first run of all corners; the datasheet gives every corner from the CI run of f217e1d. The row stands in signoff/pending.

The model's held charge per cycle matches the held bench within 0.003 fC (25 uA) and 0.012 fC (100 uA) at -10, 0 and +10 ps, and its ripple at the zero-charge skew, 100 uA, tt, is 2.94 mV against 2.64 mV from the ripple bench, without anything set from either.

## Build: two layout runs at once broke the kit's PyCell loader
In the CI run of f217e1d the model fault's build failed: the kit's sg13g2_pycell_lib writes via_stack_code_pre.py into the temporary folder when it loads and removes it afterwards, and the startup fault's copy ran the layout script at the same moment, so one run removed the other's file (FileNotFoundError in os.remove). layout/mp_core.py now gives the kit's library a temporary folder of its own before importing it, which covers signoff/mp_core.toml's fault build too (it runs the script without make); two runs started together in two clones then both wrote the same GDS, identical to the one before the change. .ci/run has not been run again on this fix.

## mp_pfd on a small die: the up and down paths came out unequal
The PFD's die went from 100 x 100 um to 40 x 40 um with its own supply grid (flow/pdn.tcl), and its switch drives were grouped on the core's side for the top's matched routing. With REF, FB and RESET_B side by side on the left edge and UP, UPB, DN and DNB in one group on the right, REF to UP minus FB to DN was -17.4 ps at slow and -5.4 ps at fast (flow/run.sh), against -2.4 and -0.7 ps on the old die, because the placer put the up and down paths at different lengths. The pins now mirror the two paths about the die's middle (REF and UP above it, FB and DN below, flow/io.tcl), which gave +4.8 ps at slow and +1.1 ps at fast, with 28.9 fF of routed wiring against 42.8 fF. One nominal spo point at tt on the extracted core (scripts/spo_point.py) moved from -4.94 to -4.07 ps at 25 uA and from +4.93 to +5.57 ps at 100 uA, and the slope error from +11.2 to +12.2 % and from +12.7 to +17.0 %.

## Drawn leaves: LVS refused the estimated wire loads
The first LVS of mp_ubuf, mp_bias and mp_lpf failed with "the schematic holds ideal elements, which can't be drawn" on their cparasitic wire-load estimates. The schematics keep the estimates, which the schematic runs need, and LVS takes a copy without them (build/lvs/CELL.spice, made by grep in the Makefile). The extracted netlists carry the drawn wiring instead.

## mp_ubuf, mp_bias and mp_lpf: drawing slips
- mp_ubuf: the last source strip of the 34-finger output row was open (`net@(81.88,28)` in LVS), because the shared ntap rail was only as long as the first row. Each rail now runs the length of the longest row that uses it.
- mp_ubuf: a via stack to C_X's bottom plate put its Metal3 pad too close to a band stub (M3.b). The stacks now sit at least 0.7 um from every Metal3 stub.
- mp_lpf: the rppd devices at a 1.4 um pitch left pSD.b and EXTB.b notches between their salicide blocks. The pitch is now 1.85 um.
- mp_bias: a two-finger device 2 um high, drawn by two_rows in layout/mp_core.py, shorted VDD, VBNC and the mirror nodes, because the single-strip strap pad of one group touches the other group's strap at that height, with no error from the script. mp_bias draws those devices as one-finger pieces, which LVS merges. two_rows itself is unchanged (open).

## Macro benches with the drawn filter
With mp_lpf listed as drawn in the macro's configuration, the spo bench stopped: its charge is the sum of the currents in the filter's elements (`@r.xdut.xlpf.xc1.r1[i]` and the others), and the bench starts the filter's inner node NZ, but the extraction splits C1 into four pieces and renames the elements. The macro's configuration keeps the filter's schematic, and signoff/mp_lpf.toml bounds the drawn filter's impedance against it (open: the benches need a pump current that does not name the filter's elements).

## mp_core layout: unit 1's halves and the 25 uA offset (open)
To put the one unit that steers at 25 uA on the replicas' centroid, every unit was drawn as two halves in one row with the second half mirrored (branch draw-core, not merged). One nominal spo point at tt on the extracted core moved from -4.94 to -12.11 ps at 25 uA, and from +4.93 to +4.11 ps at 100 uA. With the pair's wells alone it read -4.94 ps, and the old rows with the down sources in 5 um fingers -4.64 ps, so the shift comes from the half rows. Unit 1's drain tracks and the Metal4 link between its halves took about 12 to 24 fF more each. With its halves moved to the middle of the row the offset read -9.98 ps. The other 5 ps are not explained, so the order and the stacked MIM that was drawn on it wait on the branch.

## Real-number model: the extracted buffer's admittance does not fit two poles (open)
In the CI run of 6d1d2d1, the first with the buffer extracted, the model bench stopped at ss_hot in both ranges with "the buffer's admittances do not fit two poles (worst errors 2.1 % and 10.5 %)", so model_spo has no value there. At the other six points the fit held and model_spo read +1.20 to +2.19 ps. The extracted buffer's wiring adds poles that the model's two-pole output admittance does not carry. The model needs a fit of higher order, or the fit's band must end below those poles where the loop no longer sees them.

## spo_mismatch with the extracted buffer and bias (open)
In the CI run of 6d1d2d1 the six fixed-seed samples a range spread from -20.44 to +25.86 ps at 25 uA and from -8.44 to +21.16 ps at 100 uA, with five of twelve outside +-12 ps, against -10.19 to +15.85 ps in the CI run of f217e1d. The X offsets stayed within 1 mV (sample 4 at 25 uA read +25.86 ps with X only 0.08 mV above VCTRL), so the buffer's offset is not the cause. Between the two runs the buffer and the bias became extracted, with a mismatch draw for every finger, the PFD moved to its 40 um die, and mp_ramp's pair got its wells, so each sample's draws differ as well. The mismatch sigma row moved from 0.429 to 0.542 % in the same runs.

A split at 25 uA on the extracted core, buffer and bias of 6d1d2d1 (`python3 scripts/spo_split.py --blocks mp_bias,pfd,mp_core --ranges 0`, CORE_NETLIST set, six seeds, tt; mp_bias also at 100 uA) gave an offset sigma of 0.1 ps with mismatch in mp_bias alone, 6.1 ps in the PFD alone and 11.0 ps in mp_core alone (-19.3 to +12.1 ps), against 6.4 and 7.5 ps for the PFD and the core in the split of f217e1d. In mp_core alone the offset did not follow the static mismatch (seed 5: -0.46 % and -19.3 ps, seed 4: -1.12 % and +12.1 ps), so the spread is switching charge, not current. Six samples cannot tell 11.0 from 7.5 ps apart (a variance ratio of 2.2 at five and five degrees of freedom), so whether the layout made it worse is not known.

## Ripple at slow transistors with bcs passives: 4.9 mV against 4 mV (met; its costs open)
The locked corners pair slow transistors with wcs passives only. signoff/mimic_pump_crossings.toml runs the ripple bench at ss, 1.14 V, with res, cap and hbt at bcs, 0 and 85 C (row ripple_crossing). On the design as it stood (commit 4e0f015, extracted core, buffer and bias) it read 4.94 mV (0 C) and 4.82 mV (85 C) (`signoff sim signoff/mimic_pump_crossings.toml ripple`), against 3.10 to 3.21 mV at the four sign-off corners.

Cause: at a pulse's end each slice's SN dummy (gated by NU) turns on three gate stages before the switch MSA turns off (NU, AU, GUB, GUP), and GUB's rising edge also reaches SN through MSA while it still conducts. SN stood up to 11 mV above VCTRL for about 100 ps, and R1 passed about 4.6 fC of it to VCTRL, which came back over the next nanosecond. The bcs passives make that path lighter: with ss transistors at 85 C, cap at bcs alone added 1.06 mV and res at bcs alone 0.51 mV; of the capacitors, 10 % less C2 added 0.25 mV, C12 0.17 mV and C_X 0.09 mV.

Attempts (scratch runs of the ripple deck on edited copies of the extracted netlist, ss with bcs passives at 0 C, skew fixed at +8.71 ps, where the design read 4.94 mV):
- R1 raised to 333 ohm: 3.64 mV, but the function bench at ss_hot, 100 uA, read 17.23 % against 15 % (14.57 % before); R1 and C12 both a third larger: 3.49 mV and 20.13 %. The larger R1 lets SN leave X further during a long pulse, and the pairs lose more charge when they switch.
- C12 half as large again: 4.07 mV. C_X alone at 8.9 and 10.8 pF: 4.63 and 4.50 mV.
- The SN dummies gated by GUB (the pair's other gate) in place of NU: 6.51 mV; with the X dummies gated by GUP as well: 5.39 mV. Extra SN dummies gated by AU beside the NU ones: 4.33 to 4.93 mV.
- SN dummies narrower: 3u 3.97 mV, 2u 3.83 mV, 1u 4.19 mV, none 4.64 mV. 2u alone left too little margin, and raised the spo slope error at tt, 100 uA, from 16.77 to 21.54 % (spo bench, scratch); 2u X dummies took that back to 18.12 % but raised the ripple again once C_X was larger.

Kept: 2u SN dummies with the 4u X dummies, and C_X of 8.2 pF (74 x 74 um, the largest cap_cmim under the kit's 5625 um2 limit on one device) with the Miller zero resistor lengthened from 14 to 18 um (3.7 to 4.7 kohm) to keep the zero on the output pole. `signoff sim` on the rebuilt design: ripple_crossing 3.30 mV at 0 C and 85 C, function at ss_hot 13.20 % (100 uA), pm_buffer at ff_hot 63.9 deg (65.0 before). mp_ubuf grew from 107.4 x 64.4 to 118.4 x 75.4 um.

The CI run of 54139b3 (fresh clone, empty HOME) confirmed it: ripple_crossing 3.30 mV (SIGNOFF PASS of the crossings configuration), ripple 2.21 to 2.83 mV at the four corners (3.10 to 3.21 mV before), function at most 13.20 % (14.57 %), pm_buffer at least 63.9 deg (65.0 deg), startup at most 3.37 us, power 1.041 mW, and every drawn block's configuration SIGNOFF PASS. Three costs are open:
- model_spo at 100 uA moved outside +-2 ps at every corner (+2.82 to +7.18 ps, against +1.20 to +2.19 ps at six points in the CI run of 6d1d2d1). With VCTRL and X held the model's charge still matches within 0.019 fC, so the difference comes with X free; it is not traced.
- spo_slope at 100 uA rose by about 3 points (worst +24.3 % at ss_hot, from +21.5 %); the scratch runs put that on the narrower SN dummies (C_X and the zero resistor alone left it at 16.77 % at tt).
- The ripple's part at 160 MHz grew from 18.3 to 93.4 uV to 302 to 335 uV (`make datasheet-plots` on that run), a reference spur of -66 dBc for a 500 MHz/V VCO against -77 dBc or better before, while the peak-to-peak value fell. The specification bounds only the peak-to-peak value; a repair that meets the row and keeps the spur is still to be found (the regated dummies above raised the peak-to-peak ripple).


Scratch runs after that CI run (the ripple deck on edited copies of the extracted netlist of 4e0f015 with C_X 8.2 pF and the 4.7 kohm zero resistor, ss with bcs passives at 0 C, skew fixed at +8.71 ps; the part at 160 MHz from the last two cycles) put the spur on the SN and X dummies being unequal:

| SN dummy | X dummy | ripple | part at 160 MHz | spo slope error, tt, 100 uA |
|---|---|---|---|---|
| 4 um | 4 um, C_X 6 pF (4e0f015) | 4.94 mV | 57 uV | 16.77 % |
| 2 um | 4 um (54139b3) | 3.32 mV | 402 uV | 19.38 % (C_X 8.9 pF) |
| 2 um | 2 um | 3.51 mV | 171 uV | 18.90 % |
| 2.5 um | 2.5 um | 3.80 mV | 98 uV | not run |
| 3 um | 3 um | 4.10 mV | 40 uV | 18.57 % |

Equal 2 um dummies are the next candidate; they have not had the whole sign-off, and model_spo's miss is not traced. (They landed in cb9f195: next entry.)

## Model against transistors at 100 uA after the ripple repair: +4.59 ps at tt against 2 ps (mended at tt and ss_cold; ff_hot open)
The ripple repair of 54139b3 (2 um SN dummies beside 4 um X dummies, C_X 8.2 pF, the 4.7 kohm zero resistor) moved model_spo at 100 uA outside +-2 ps at every corner: tt +4.59 ps, ss_cold +3.00 ps, ff_hot +7.18 ps (CI run of 54139b3), where tt and ss_cold had held and ff_hot had read +2.19 ps. The locked row stood on the pending list as a whole, so nothing failed. The rows model_spo_held, model_spo_held_ff_hot and model_spo_ff_hot_100u in signoff/mimic_pump.toml now hold those cases.

Cause: the unequal dummies. With VCTRL and X held the model's charge matched the held bench within 0.012 fC; the error came with X free, where the X dummies' larger charge moves X during and after each pulse and the pairs share charge with SN at X's level (+0.39 fC per mV of X above SN at tt, +0.54 fC at ff_hot).

Attempts (`signoff sim signoff/mimic_pump.toml model`, extracted core, buffer and bias, 100 uA):
- Equal 2 um dummies on SN and X (kept): tt +0.32 ps, ss_cold -0.49 ps, ff_hot +2.53 ps; 25 uA +0.42 to +0.58 ps at tt, ss_cold and ff_hot; ripple_crossing 3.48 mV (0 C) and 3.39 mV (85 C).
- 2.5 um dummies on both: ff_hot +2.93 ps (ripple_crossing 3.79 mV at 0 C).
- 2 um dummies with C_X back at 6 pF and the 3.7 kohm zero resistor: ff_hot +2.97 ps (ripple_crossing 3.78 mV at 0 C).
- The model's buffer fitted with the fewest real poles that hold both admittances within 5 % (four at ff_hot, one of them at 84 GHz, against two with a 7.4 % drive error): ff_hot +2.40 ps. Not kept: a pole at 84 GHz under the model's 1 ps steps, and direct conductances of 871 and -13.7 mS that nearly cancel its residue.

What is left at ff_hot, 100 uA (traced at +10 ps skew on the kept design): the transistors' charge per cycle rises with skew faster with X free than with X held (0.129 against 0.122 fC/ps), the model's slower (0.110 fC/ps). X between pulses sits 0.07 mV higher in the model, whose buffer offset is linearised from X held at its input (-0.50 mV, against -0.56 mV in unity gain), and X's waveform at the pulse's end runs about 25 ps ahead of the transistors'. The difference builds up during the pulse and in the nanosecond after it.

CI run of cb9f195 (fresh clone, empty HOME, alone, exit 0 after 4570 s): model_spo -0.49 to +0.58 ps at seven points and +2.53 ps at ff_hot, 100 uA (model_spo_held and model_spo_held_ff_hot met; model_spo_ff_hot_100u and model_spo open); ss_hot at 100 uA, outside at +2.82 ps in the run of 54139b3, reads -0.47 ps. ripple_crossing 3.39 to 3.48 mV, ripple 2.19 to 2.43 mV, function at most 13.14 %, pm_buffer at least 64.0 deg, and every drawn block's configuration SIGNOFF PASS. The ripple's part at 160 MHz fell from 302 to 335 uV to 134 to 156 uV (-72.2 dBc at worst for 500 MHz/V). spo_slope reads +6.38 to +23.8 % (+9.12 to +24.3 % before). spo_mismatch reads -17.24 to +15.26 ps with 2 of 12 samples outside, as before (-12.66 to +17.6 ps): the 25 uA offsets moved by about -2 ps at every corner (spo bench, tt -3.68 to -5.85 ps), and the lowest sample from -12.66 to -17.24 ps (25 uA, sample 5).

## mp_ubuf: 54.3 deg of buffer margin with UP alone on, 100 uA
The pm_buffer bench held UP and DN low, both main pairs parked on X, and VCTRL through 1 Gohm, which cannot carry a pump current; the buffer was judged in the idle state alone. With UP alone on, the four main down sources stay parked on X and draw the range current from the buffer's class-A output, so at 100 uA the NMOS driver XM5 kept 100 of the 200 uA of XM6 and the output pole moved down. On the design of 0998ac6 (signoff sim, extracted core, buffer and bias, the bench of that commit with VCTRL set through a 1 MH choke and all four pump states) the lowest margins with UP alone were 54.25 deg at ff_hot, 53.94 deg at ss with bcs passives at 1.14 V and 85 C, 54.16 deg at ff with bcs passives at 1.14 V and 85 C, and 54.32 deg in mp_ubuf's own configuration at ff_hot; the idle state read 64.0 deg and DN alone 70.95 deg at ff_hot.

Fix: XM6 200 um (250 uA, 100 VBP units) and XM5 100 um in 25 fingers, in the same ratio, so the systematic offset is unchanged (X - VCTRL -0.56 mV idle at ff_hot, 0.40 V, in both). XM5 keeps 150 uA with UP alone. The layout has a fourth XM6 row and five more XM5 fingers in the same 118.4 x 75.4 um. A 300 uA stage was also simulated on the schematic (67.8 deg at ff_hot, UP alone, 100 uA, against 63.3 deg for 250 uA and 56.4 deg for 200 uA there); 250 uA was kept for the power, 1.099 mW at tt (signoff sim, extracted), against 1.037 mW before.

The listed misses against the fix (signoff sim, extracted, scratch worktree): model_spo +2.52 ps at ff_hot, 100 uA (+2.53 ps before); spo_slope +6.57 to +23.7 % (+6.38 to +23.8 %). spo_mismatch read -18.65 to +19.16 ps with 3 of 12 outside (-17.24 to +15.26 ps, 2 outside, before). The extracted buffer lists one device a finger, in an order that follows the layout, so the new layout draws the buffer's mismatch afresh in every sample. With the buffer's schematic netlist in both designs (`scripts/spo_split.py --blocks all`, extracted core and bias, tt, seeds 1 to 6, both ranges, run in scratch copies whose record.py kept mp_ubuf's schematic), the draws are the same and the twelve offsets of the new design differ from the old by at most 0.19 ps (worst 100 uA seed 3: +17.95 against +18.04 ps). The change itself does not worsen the row; the samples of the sign-off are other chips as far as the buffer goes.

CI run of 2b8c64d (fresh clone, empty HOME, alone, exit 0 after 5303 s; the first run, of 9488c58, stopped in the startup bench: next entry): pm_buffer 61.0 to 73.8 deg, UP alone the lowest state at every corner and range; pm_buffer_crossing 60.8 to 68.2 deg; mp_ubuf's configuration 61.0 to 73.7 deg; power 1.099 mW; model_spo +2.52 ps at ff_hot, 100 uA, and -0.47 to +0.59 ps elsewhere; spo_slope +6.57 to +23.7 %; spo_mismatch -18.65 to +19.16 ps, 3 of 12 outside; function at most 12.70 %; ripple 2.18 to 2.42 mV and ripple_crossing 3.38 to 3.46 mV; every drawn block's configuration and the crossings SIGNOFF PASS; the faults caught, 3 of 3.

## Benches: startup stopped on a too small time step at ss_cold
With the 250 uA buffer, the startup bench stopped at ss_cold in both ranges on "Timestep too small" at 0.41 us, during the supply ramp (VDD 0.47 V, trouble at IBIAS, which follows VDD while the bias is still in weak inversion), in the CI run of 9488c58; the start-up row and its planted fault could not be judged, and the run failed. The bench had capped the step at 20 ns, after 40 ns had stopped the same way on an earlier design. With a 10 ns cap the ramp runs through at every corner (signoff sim, extracted core, buffer and bias: 2.40 to 3.35 us, ss_hot worst).
