# Design review table

The plan was reviewed before design work, and nine findings (R1 to R9) were folded into it. This table
lists each finding with the test or run that shows it in this project, or 'not yet' with the work that
will bring it. Runs are `signoff run signoff/mimic_pump.toml` (all four corners, both ranges) unless a
bench and corner are named.

| finding | case in short | fix in the design | test or run that shows it |
|---|---|---|---|
| R1 | a RANGE change moves the replica loop's crossover | replica keeps four units in both ranges | bench pm_replica, both ranges, every corner, prints fc_mhz beside pm_deg: 1.15 to 1.88 MHz, 78.2 to 109.3 deg, the two ranges within 0.2 deg (schematic, signoff run) |
| R2 | compensation sized from a fast amplifier needs nanofarads and slews at start-up | slow replica amplifier sized with its REP network (Cz at most 10 pF); VGP precharged to VBP while RESET_B is low | bench startup prints VGP's slew (progress line) and settles in 2.1 to 3.1 us at every corner (schematic, signoff run); the long drift run of at least five loop time constants: not yet (a make target of the model work) |
| R3 | the up current dies near VCTRL = 0 V and the PLL stalls | fixed share of the up current on VBP, trim share on VGP | own row acquire (reach_us), both ranges, every corner: 0.26 to 1.27 us (schematic, signoff run); the runs with mismatch seeds of both signs: not yet (corner and mismatch closure) |
| R4 | the PFD has no reset | RESET_B pin gated into both flip-flop resets | bench startup releases RESET_B after the supply ramp; the other transient benches take their operating point with RESET_B high and the flip-flops forced clear; the Icarus reset test from unknown states: not yet (PFD bench work) |
| R5 | inner nodes of the drawn core are out of reach | mp_core ports VGPA, VGP, REP | pm_replica breaks the loop at VGPA/VGP and startup probes REP; on the extracted core: not yet (layout work) |
| R6 | function gain measured the capacitor corner and the offset | charge from the current into mp_lpf over whole cycles, gain from opposite skews | bench function, every corner: at most 6.1 % (schematic, signoff run); pytest cases with 0.9x and 1.1x capacitance and a known offset (tests/test_extractors.py) |
| R7 | the start-up figure could pass with a dead loop | VCTRL held at 0.30 and 0.50 V through the VCO input's impedance, REP and X judged against it, VGP inside its range | bench startup; the planted fault with mp_ramp's inputs swapped: not yet (fault work) |
| R8 | the static phase offset budget did not close, and X remembers | linear SPO budget including the X term; X held by C_X of 6 pF and the 4 pF of the switch cell's spike filter, restored by mp_ubuf between pulses | bench spo prints x_dn_mv (V(X) - V(VCTRL) at the DN edge) at every corner: +2.4 to +3.1 mV (schematic, signoff run); the run with C_X doubled: not yet |
| R9 | a PMOS up switch leaves the up source no headroom | NMOS pass devices in the low window, each pair driven make-before-break | bench spo prints up_source_v (lowest voltage of the up pair's source node) at every corner: 0.39 to 0.42 V (schematic, signoff run); the run with driver edges halved and doubled: not yet |
