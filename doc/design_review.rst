Design review
=============

The plan was reviewed before any design work (findings R1 to R9), and a second review of the
plan and the specification brought three more cases (S1 to S3). Findings R10 to R14 came after
the first landing, from one reviewer's pass and a closed-loop run, and R15 to R30 from a third
review of the landed design (three reviewers' passes and runs) and of the plan's next steps. Each case held for the plan
or the design as it stood at the time.

The table gives each finding once, with the test or run that covers it, or "not yet" with the
work that will bring it. Runs are ``signoff run signoff/mimic_pump.toml`` (all four corners,
both ranges) unless a bench and corner are named. Each figure says whether it comes from the
extracted core (the drawn mp_core, capacitance only, with the other cells as schematics) or from
the schematic netlists. The records (``make ... CORE=extracted``) are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 27 31

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - A RANGE change moves the replica loop's crossover.
     - high
     - The replica keeps four units in both ranges.
     - Bench pm_replica, both ranges, every corner, prints fc_mhz beside pm_deg: 0.81 to
       1.12 MHz, 71.1 to 96.9 deg, the two ranges alike (extracted, ``signoff sim`` at each
       corner).
   * - R2
     - Compensation sized from a fast amplifier needs nanofarads and slews at start-up.
     - high
     - A slow replica amplifier sized with its REP network (Cz at most 10 pF). VGP is
       precharged to VBP while RESET_B is low.
     - Bench startup prints VGP's slew (progress line) and settles in 2.55 to 3.49 us at every
       corner (extracted, signoff run). ``make drift-record CORE=extracted``: ss_cold, 480
       cycles (3.0 us, about 20 time constants of the 1.1 MHz replica loop), VGP drifts
       +0.017 mV/us (25 uA) and +0.149 mV/us (100 uA) over the second half.
   * - R3
     - The up current dies near VCTRL = 0 V and the PLL stalls.
     - high
     - A fixed share of the up current on VBP and a trim share on VGP.
     - Own row acquire (reach_us), both ranges, every corner: at most 1.13 us (extracted,
       signoff run). ``make review-runs SEEDS=6,25 CORE=extracted``: samples 6 and 25, the
       largest positive (+1.06 %) and negative (-1.01 %) mismatch at 0.40 V of the 30 samples
       of mismatch_sigma, reach 0.30 V in 1.033 and 1.028 us (25 uA) and 0.259 us both (100 uA), tt.
   * - R4
     - The PFD has no reset.
     - high
     - The RESET_B pin is gated into both flip-flop resets.
     - Bench startup releases RESET_B after the supply ramp. The other transient benches take
       their operating point with RESET_B high and the flip-flops forced clear. Row
       ``logic_reset`` (bench pfd_tb, Icarus with the kit's cell models): both flip-flops start
       unknown, RESET_B is held low for 2 ns, and 18 reads after the release find 0 unknown
       outputs.
   * - R5
     - Inner nodes of the drawn core are out of reach.
     - medium
     - mp_core has the ports VGPA, VGP and REP.
     - VGPA, VGP, REP, OUT and X are labelled on metal in mp_core's top cell. pm_replica
       breaks the loop at VGPA/VGP and startup probes REP on the extracted core (signoff run).
   * - R6
     - The function gain measured the capacitor corner and the offset.
     - high
     - Charge from the current into mp_lpf over whole cycles, and gain from opposite skews.
     - Bench function, every corner: at most 10.5 % (extracted, signoff run). Pytest cases
       with 0.9x and 1.1x capacitance and a known offset (tests/test_extractors.py).
   * - R7
     - The start-up figure could pass with a dead loop.
     - high
     - VCTRL is held at 0.30 and 0.50 V through the VCO input's impedance, REP and X are judged
       against it, and VGP must stay inside its range.
     - Bench startup. The planted fault tests/faults/fault_circuit_startup.patch swaps
       mp_ramp's inputs alike in the schematic and the layout script, so LVS still matches; the
       startup row fails on the patched copy (signoff run, faults).
   * - R8
     - The static phase offset budget did not close, and X remembers.
     - high
     - A linear SPO budget that includes the X term. X is held by C_X of 6 pF and the 4 pF of
       the switch cell's spike filter, and mp_ubuf restores it between pulses.
     - Bench spo prints x_dn_mv (V(X) - V(VCTRL) at the DN edge) at every corner (extracted,
       signoff run). ``make review-runs CORE=extracted``, before the PFD's routed wiring was
       added and not rerun since, with C_X doubled
       and halved at tt, ss_hot and ff_hot, both ranges: doubled -0.05 to +0.40 ps (25 uA) and
       +4.51 to +4.94 ps (100 uA), halved -3.12 to -2.57 ps and -0.11 to +0.78 ps, against
       -1.15 to -0.66 and +2.93 to +3.54 ps as drawn; x_dn_mv about halves and doubles with
       it. Each mV of X offset moves the offset by about 4 ps either way, and every case
       stays within 12 ps.
   * - R9
     - A PMOS up switch leaves the up source no headroom.
     - high
     - NMOS pass devices in the low window, each pair driven make-before-break.
     - Bench spo prints up_source_v (lowest voltage of the up pair's source node) at every
       corner: 0.382 to 0.389 V (extracted, review runs). ``make review-runs CORE=extracted``
       (before the PFD's routed wiring, not rerun) with the PFD's four drivers as buf_4 and buf_1 (edges about halved and doubled), ss_cold,
       25 uA: buf_4 +2.66 ps against +2.31 ps as drawn. With buf_1 the spo bench failed: the
       charge per cycle did not rise between skews of -10 and +10 ps (slope -7.7 nA against
       25 uA), a dead zone that the drawn PFD's buf_2 drivers do not show. Open, in
       doc/failures.md; the run stopped there, so its record file was not written and the
       figures are from its printed lines. The slices regenerate their own edges; the run that scales the
       slices' gate devices needs the schematic core (``CORE=schematic``) and was not run on
       this design.
   * - S1
     - An untrimmed offset of mp_ubuf puts X a few mV off VCTRL. Each cycle the down pair's
       source node moves between X and OUT and carries C_S times that offset into OUT:
       0.45 fC (18 ps at 25 uA) for 3 mV and 0.15 pF, against 12 ps. The spo bench ran
       without mismatch, so no row saw it.
     - high
     - The buffer's input pair is 160 um / 0.5 um and its mirror 24 um / 3 um (X offset sigma
       0.31 mV, scratch runs of the split), and the switch core is in range slices, so C_S scales
       with the current. The buffer's share of the offset spread was 9.5 ps sigma (25 uA) and
       2.6 ps (100 uA) before the slices and the larger buffer, and 6.2 / 5.7 ps in attempt 1 of
       the slices (doc/failures.md); the split was not rerun on the final design.
     - Own row ``spo_mismatch``: spo with fixed-seed mismatch in every block (PFD cells, core,
       buffer), 6 samples at tt, both ranges: -7.7 to +6.8 ps (25 uA) and -1.8 to +14.9 ps
       (100 uA), samples 3 and 4 at 100 uA outside (extracted core, routed PFD, signoff run),
       listed in ``signoff/pending`` after three recorded attempts.
   * - S2
     - The PFD that ngspice simulates comes from the source netlist, while the stock OpenROAD
       flow may buffer, resize or remove cells (part of the reset delay chain, a buffer in the
       REF path only). This moves the overlap and the path matching without any violation or
       negative slack.
     - high
     - flow/run.sh runs the stock flow with every PFD cell and signal net marked don't-touch
       after synthesis and the clock nets kept out of the tree, then compares the routed
       database with the source netlist (ports, cells, masters and every pin's net, fill and
       decap cells left out) and exits 1 on any difference. scripts/pfd_spice.py adds each
       routed net's SPEF capacitance to build/spice/mp_pfd.spice (27 nets, 42.8 fF in all),
       and CI runs the flow before the netlists, so every transistor bench simulates the routed
       PFD.
     - Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack`` (bench
       pfd_flow, signoff run, on the results of ``make flow``): 0 netlist differences over 22
       cells and 27 nets, 0 route DRC, antenna, slew, capacitance and fanout violations, setup
       slack 0.611 ns (slow) and hold slack 0.276 ns (fast), REF to UP minus FB to DN -2.4 ps
       (slow) and -0.7 ps (fast). flow/compare_netlists.py on an edited copy of the source (one
       master changed, one pin moved, one buffer added) found 9 differences and exited 1 (a
       run by hand). The routed wiring moved spo by +4 to +6 ps in the 100 uA range
       (doc/failures.md).
   * - S3
     - A dead zone around zero skew passes the spo bench, which interpolates between skews
       outside it, and the function bench at +-1 ns, while the loop may rest anywhere inside
       it.
     - high
     - The spo bench finds the crossing in two passes and measures the charge slope between
       skews 10 ps either side of it.
     - Own row ``spo_slope`` (``spo.slope_err_pct``, at most 15 %), both ranges, every corner:
       15.6 to 24.0 % (25 uA) and 31.5 to 43.9 % (100 uA) on the extracted core with the routed
       PFD (signoff run), 6.5 and 9.2 % at tt on the schematic; listed in ``signoff/pending``
       after three recorded attempts. No dead zone: the
       charge slope is steeper than the range current, not flatter (doc/failures.md).
   * - R10
     - The offset measured into a held control node is not the loop's offset. In a locked loop
       (linear VCO outside the IP, the macro's own filter) the macro settles at -0.5 ps at tt
       and about +25 ps at ff_hot in the 25 uA range, while spo with VCTRL held by a source
       reads -3.9 and +15.8 ps. Held at the locked skews, the source takes +0.13 to +0.23 fC
       per cycle that the filter-loaded node does not (1 ps at 100 uA, 3 to 9 ps at 25 uA).
     - high
     - spo, spo_slope, spo_mismatch and ripple must take the net charge from the current into
       mp_lpf's capacitors, with VCTRL loaded by the filter and the VCO input and held by no
       source.
     - The loaded bench is in place: spo -0.85 to +9.44 ps at every corner and range
       (extracted core, routed PFD, signoff run). ``make lock-record CORE=extracted`` (tt, 25 uA,
       a linear VCO of 500 MHz/V outside the IP, 320 cycles) settles at t(FB) - t(REF) =
       -0.41 ps, where spo reads +0.11 ps. The model in the same loop (``make model-records
       CORE=extracted``) settles at +0.03 ps, and the model bench's offset differs from the
       transistors' by -0.19 to +0.67 ps at every corner and range (row ``model_spo``).
   * - R11
     - The offset is a small difference of large switching transients. Each switching event
       moves about 10 fC through OUT each way (humps of +80 uA for 60 ps, a tail of -35 uA for
       300 ps, tt, 25 uA range), and the 16 um switches are the same in both ranges. A few
       percent of change across corners or seeds then moves the net charge by 0.3 to 1 fC,
       which is 12 to 40 ps at 25 uA.
     - high
     - Four range slices, each with one unit's steering pairs and its own local
       make-before-break from UP or DN, so the switch charge scales with the range current and
       the PFD's pulse-width error no longer becomes shared switch charge. 6 um switches, 4 um
       dummies, the spike filter's R1 at 222 ohm.
     - Row ``spo``: -0.85 to +9.44 ps at every corner and range (extracted core, routed PFD,
       signoff run), met. Own row ``spo_mismatch``: two samples of 12 outside (see S1). The split by block
       (``make spo-split``) in doc/failures.md.
   * - R12
     - Narrow slice switches starve the up source at ss_cold. With VCTRL at 0.50 V the NMOS up
       switch has 0.64 V of gate drive and 0.5 V of body bias. A quarter-size switch of two
       2 um fingers left the up node at 0.90 V and the up current 3.45 % low (one 4 um finger
       gave 0.73 V and -0.11 %, the present 16 um switch 0.52 V and -0.06 %, DC runs of the
       review).
     - high
     - One 6 um finger per switch, and the replica's always-on switches built from copies of
       the slice device.
     - The mismatch row at every corner: at most 0.45 % (extracted, signoff run). Mismatch at
       ss_cold up to 0.50 V was the first run of each slice attempt (doc/failures.md: 1.31 %
       with the 2 um fingers of attempt 3, 0.084 % with the kept 6 um switches, schematic).
   * - R13
     - The offset spread under mismatch is charge, and the 100 uA range has a term of its own.
       Fitting each seed's deviation in both ranges to p + c/I gives c = -0.33 to +1.24 fC and
       p within +-2.8 ps in five of six seeds, so resizing the PFD buys little, and halving c
       with slices leaves seeds at +16 and +25 ps. Seed 4 moves +22.5 ps at 25 uA and -27.4 ps
       at 100 uA with X 6.9 mV off VCTRL, which neither a PFD error nor a fixed charge
       explains.
     - high
     - Split the spread by block in both ranges, with each seed's X offset and unit currents,
       and aim at about 0.1 fC of spread at 25 uA. The PFD is resized only where its share
       exceeds about 3 ps.
     - ``make spo-split`` on the design before the slices: the table in ``doc/failures.md``
       (PFD cells 27.2 ps sigma at 25 uA, all charge); its sigmas for slice attempts 1 and 2 are
       there too. On the final design, ``make spo-split CORE=extracted`` (commit f217e1d, extracted
       core as one block): sigma 7.0 / 6.9 ps with every block (25 / 100 uA), PFD cells 6.4 / 6.6,
       mp_core 7.5 / 3.5, mp_ubuf 1.6 / 1.4, mp_bias 0.1 / 0.0 ps; X - VCTRL sigma 0.70 mV (every
       block) and 0.43 mV (mp_ubuf alone). Own row ``spo_mismatch`` as in S1, open.
   * - R14
     - CI time is at its aim before the layout adds work. A fresh-clone run took 29.4 min of
       wall time on a shared machine, and the 25 uA acquire runs were about a third of all CPU
       time. The startup fault, the extraction and the core's configuration add more.
     - medium
     - The acquire bench's time step is set from the accuracy it needs, the table and the
       sign-off run their benches side by side, and CI runs every configuration in signoff/
       once.
     - ``.ci/run`` on a fresh clone of commit 74db00e with an empty HOME, the machine to itself on
       8 cores: 3473 s (57.9 min), of which the macro's spec stage took 2343 s and its three
       faults 1062 s. Over the 30 min aim; the finding continues as R25, which gives the time of
       the current design's CI run.

   * - R15
     - The model's offset was fitted to the figure it is compared with: the injected charge was
       the macro's own zero-skew charge less the model's, and the pair delays came from the spo
       search's runs.
     - high
     - Every model parameter comes from a block bench (README, "Real-number model"). The
       difference between a held and a filter-loaded VCTRL comes out of the model's own nodes
       SN, VCTRL and X, and its sharing of charge between SN and the source nodes.
     - Row ``model_spo`` at every corner and range: +0.96 to +2.66 ps, ff_hot at 100 uA outside
       (model against the extracted core, CI run of f217e1d); open in signoff/pending. Pytest case ``test_one_event_charge_moves_the_offset``: 0.1 fC more
       on each turn-on of the held bench's switching currents moves the model's offset by
       -4.0 ps at 25 uA. The three attempts at the sharing are in ``doc/failures.md``.
   * - R16
     - RESET_B shorted mp_ramp's inputs, REP and VCTRL, so the replica's imbalance ran VCTRL
       out of the window (0.660 V after 10 us from 0.40 V at tt).
     - high
     - The reset holds REP at X through a transmission gate (mp_ramp's port PARK) and no longer
       touches VCTRL.
     - Own row ``hold``: VCTRL's drift over 10 us with RESET_B low, on its filter and the VCO
       input, from 0.30 and 0.50 V: 0.018 to 0.811 mV, worst ff_hot (extracted core, CI run of f217e1d).
   * - R17
     - pm_buffer held the buffer's input with a source, while in the macro X reaches VCTRL
       through the spike filter; both margin benches ran at 0.40 V only.
     - medium
     - Both loops are broken inside the macro with VCTRL on its filter (its DC level set through
       1 Gohm, trimmed for the core's leakage). The buffer's loop is broken at its output pin,
       since with the path through C12, R1 and the filter closed around the buffer the return
       ratio at INM starts at 180 deg.
     - Rows ``pm_buffer`` and ``pm_replica`` at 0.30, 0.40 and 0.50 V, every corner and range,
       lowest margin judged, crossover printed: pm_buffer 66.55 to 82.17 deg, crossover 20.6 to 29.5
       MHz; pm_replica 70.71 to 95.0 deg, crossover 0.54 to 1.17 MHz (extracted core, CI run of f217e1d).
   * - R18
     - The slope guard printed an absolute error, so a partial dead zone read like a steep
       slope, and the search accepted a crossing that no run bracketed.
     - high
     - spo prints the signed slope error. The settled pass must straddle zero charge, or a
       third run is made beyond the extrapolated crossing, and the bench fails if that does
       not bracket it either.
     - Own rows ``spo_gain_low`` (at least -15 %, gating) and ``spo_slope`` (at most +15 %):
       spo_gain_low met, lowest -0.10 % (ff_hot, 100 uA); spo_slope -0.10 to +21.79 %, ss_hot
       at 100 uA outside (+21.79 %), open in signoff/pending (extracted core, CI run of f217e1d). Pytest cases in ``tests/test_search.py``: a
       partial dead zone reads -40 %, a crossing beyond the pass gets its third run, a third run
       that does not bracket fails, a falling charge fails, runs that stop at six cycles or go
       on to ten, and a garbled raw header; ``test_zero_crossing_order_of_points`` now uses
       three points off a line in both orders.
   * - R19
     - The model fault was caught only by the eight spo searches and moved only a fitted number.
     - medium
     - tests/faults/fault_circuit_model.patch draws slice 1's main down source with four fingers
       instead of five, in schematic and layout alike.
     - The mismatch row catches it at every corner and range (21.5 to 21.8 % at 25 uA, 5.1 to
       5.4 % at 100 uA on the patched copy, extracted core). The model's down table at 0.40 V
       moves from -25.10 to -20.21 uA (25 uA) and from -100.34 to -95.46 uA (100 uA) at tt.
   * - R20
     - The layout's centroid check read the script's own list of names and places.
     - medium
     - layout/mp_core.py traces the drawn wiring from poly to Metal4 and names each array device
       by the drain track its cascode reaches and each pair device by its gate net; it exits
       non-zero on a wrong order and prints both ranges' centroid distances. mp_ubuf's script
       reads its pair's and mirror's gate nets back from the shapes likewise. mp_bias's check still
       takes the nets from its placement list.
     - tests/test_layout.py (two columns' drain wiring swapped, a pair gate moved) and
       tests/test_ubuf_layout.py expect the checks to fail; they pass in ``make test``.
   * - R21
     - In the 25 uA range the one steering unit sat 10 um from the replica's centroid.
     - medium
     - Drafted, not merged: on branch draw-core every unit is two halves in one row, the second
       half mirrored, with unit 1's halves in the middle (25 uA and 100 uA distances 0.000 um).
       The down sources become four 5 um fingers so that they halve.
     - One nominal spo point at tt on the extracted core moved from -4.94 to -9.98 ps at 25 uA
       (the spo bench without mismatch, as scripts/spo_point.py runs it), about 5 ps of it not yet
       explained, so the order is
       held back; the merged core prints 10.05 um at 25 uA and 0.000 um at 100 uA.
   * - R22
     - mp_ramp's input pair had unequal well edges and no dummies.
     - low
     - The order is D A B B A D, every device in a well of its own with 1.30 um margins at a
       15.22 um pitch; the dummies are tied to VDD.
     - The script checks the order from the gate nets, the well margins and the pitch, and exits
       non-zero otherwise; ``signoff run signoff/mp_core.toml`` ends SIGNOFF PASS (CI run of
       6d1d2d1).
   * - R23
     - Half the core was capacitor over empty substrate.
     - medium
     - Drafted, not merged: on branch draw-core the MIM is stacked over the arrays, the slices and
       the amplifier (215.3 x 133.5 um, 28,741 um2), every capacitor value kept; the stacking moved
       the nominal offset by -0.82 ps (25 uA) and -0.28 ps (100 uA). It waits for R21's order.
     - Not yet; the merged core is 474.3 x 118.3 um, 56,090 um2 (README).
   * - R24
     - Figures without their run, and failure notes in the present tense for removed devices.
     - low
     - Each figure in the README and the datasheet names its commit and command; the notes on
       the 24 um and 16 um switches and the dump switches are in the past tense.
     - Reading the documents at the next review.
   * - R25
     - CI ran twice its aim.
     - medium
     - The model fault is caught by the short mismatch row, the sample searches, the ripple's
       and the model's transistor search take one settled pass, the settled runs go on past six
       cycles only where they must, the model bench runs no whole-macro transient beyond its
       search, and the small configuration runs beside the macro's.
     - ``.ci/run`` on a fresh clone of 6d1d2d1, alone on 8 cores: exit 0 after 4461 s, spec stage
       3929 s, faults 331 s; 504 CPU minutes in the spec stage (README, CI time). Open: over the
       aim even if packed without a gap. ngspice's KLU solver took 160.6 s against Sparse's 163.7 s
       on one spo deck of the extracted core, one core each, so it is no lever.
   * - R26
     - A model with C_S sharing alone cannot reproduce the loaded offset.
     - high
     - The model carries SN, VCTRL and X, plays each cycle's switching currents into SN and X
       with their time shape, and shares charge by the held bench's change per volt of X.
     - As R15; the model's held charge per cycle against the held bench (held_error_fc) and its
       ripple against the ripple bench (ripple_mv) are printed beside model_spo: held error at most 0.015 fC
       per cycle, model ripple 3.51 to 3.72 mV against the ripple bench's 3.18 to 3.29 mV at 100 uA
       (CI run of f217e1d).
   * - R27
     - Isolating VCTRL alone would leave REP running to a rail during reset.
     - high
     - The reset holds REP at X.
     - Row ``startup``, whose bench now also resets the macro during operation with VCTRL on
       its filter at 0.30 and 0.50 V, for 1 us and for 10 us, and prints REP - VCTRL at each
       release: settled at most 3.37 us (ss_hot, power-up); REP - VCTRL -0.04 to +1.09 mV at the
       releases during operation (extracted core, CI run of f217e1d).
   * - R28
     - The calibration's comparator offset does not fit its LSB.
     - medium
     - Not yet: comes with the calibration (offset-cancelled sensing, steps that keep VCTRL within
       0.1 V).
     - Not yet.
   * - R29
     - Drawing the top and running spo there as well would double the offset searches.
     - medium
     - Not yet: the macro's configuration now simulates the drawn core, buffer and bias as
       extracted; the top cell and its own configuration with one short row come with the top.
     - Not yet; the README gives the CPU minutes per bench of the last CI run.
   * - R30
     - The drawn macro's area targets did not add up.
     - low
     - The macro's target is 70,000 um2 (architecture, step 5); the PFD's die is now 40 x 40 um.
     - Each drawn block's area is in the README. The macro's area comes with the top.
   * - I19
     - Ripple 4.82 to 4.94 mV with slow transistors and bcs passives.
     - high
     - Dummies 2 um, C_X 8.2 pF, Miller zero 4.7 kohm.
     - Row ripple_crossing, signoff/mimic_pump_crossings.toml: 3.48 mV (CI run of cb9f195, extracted).
   * - I23
     - model_spo at 100 uA +2.82 to +7.18 ps after the ripple repair.
     - high
     - Equal 2 um dummies on SN and X; ff_hot at 100 uA open.
     - Own rows model_spo_held (-0.49 to +0.58 ps), model_spo_ff_hot_100u (+2.53 ps, pending); CI run of cb9f195, model and extracted.
   * - I20
     - Buffer margin 54.3 deg with UP alone on, 100 uA.
     - low
     - Output stage 250 uA, XM5 100 um.
     - pm_buffer in four pump states, own row pm_buffer_up_alone and crossings: 60.8 deg at worst (CI run of 2b8c64d, extracted).

Records outside CI
------------------

Each record is a make target that writes its result under build/records and names the netlists
that it ran on in its first line. The figures here are from one run of each with
``CORE=extracted`` (the drawn core's extracted netlist in place of its schematic). The lock and
model records ran on the PFD with its routed wiring; the crossings, drift and review runs ran
before that wiring was added and were not run again.

- ``make model-records CORE=extracted`` (commit f217e1d, tt): both ranges' parameters from the
  block benches, then the model in a loop with a linear VCO of 500 MHz/V: locked at -3.38 ps
  (25 uA) and +6.36 ps (100 uA) from +100 ps, the same within 0.05 ps after a +1 % REF step, and
  at the other range's figure within 9 and 32 cycles after RANGE flips. Charge per cycle after
  six cycles from 0.40 V matches the transistors' within 0.12 fC from -100 to +100 ps (25 uA);
  at 100 uA within 0.24 fC from -10 to +100 ps, with 0.77 and 1.89 fC less down charge at -30
  and -100 ps (not traced).

- ``make crossings-record CORE=extracted``: each block's shortest bench (mismatch, pm_replica,
  pm_buffer, function, spo) at the crossings that the specification's ranges allow: ss at 1.26 V
  and 0 C, ff at 1.14 V and 85 C, ff at 1.26 V and 0 C (passives at the transistors' end), and
  ss_cold with res and cap at bcs, ff_hot with res and cap at wcs, both ranges, 50 runs. Every
  run meets its row's limit. Worst: mismatch 0.45 % and function 12.9 % (ff_hot, passives wcs,
  100 uA), pm_replica 70.9 deg and pm_buffer 63.6 deg, spo -1.85 to +5.28 ps. The ripple bench
  was not in this record; at ss with bcs passives it missed (4.94 mV), and
  signoff/mimic_pump_crossings.toml now runs it there in CI (row I19).
- ``make drift-record CORE=extracted`` and ``make lock-record CORE=extracted``: under R2 and
  R10. With REF and FB at zero skew VCTRL drifts -0.75 mV/us (25 uA) and -5.8 mV/us (100 uA)
  at ss_cold, because zero skew is not the zero-charge skew (spo +2.31 and +4.90 ps there).
- ``make review-runs SEEDS=6,25 CORE=extracted``: under R3, R8 and R9. The run ended at the
  failed buf_1 case before writing build/records/review_runs.md; the script now writes a failed
  case as a FAILED row and exits non-zero after the others, which was not run again.
- ``make spo-split CORE=extracted`` (commit f217e1d): under R13, with the extracted core as one
  block. A schematic run of the same design was stopped after its first nine runs, since the
  row judges the extracted core (its all-block samples at 25 uA read -10.9 to +34.1 ps, far from
  the extracted core's).
