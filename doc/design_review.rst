Design review
=============

The plan was reviewed before any design work (findings R1 to R9), and a second review of the
plan and the specification brought three more cases (S1 to S3). Findings R10 to R14 came after
the first landing, from one reviewer's pass and a closed-loop run. Each case held for the plan
or the design as it stood at the time.

The table gives each finding once, with the test or run that covers it, or "not yet" with the
work that will bring it. Runs are ``signoff run signoff/mimic_pump.toml`` (all four corners,
both ranges) unless a bench and corner are named, and every figure comes from the schematic
netlists.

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
     - Bench pm_replica, both ranges, every corner, prints fc_mhz beside pm_deg: 1.15 to
       1.88 MHz, 78.2 to 109.3 deg, the two ranges within 0.2 deg (schematic, signoff run).
   * - R2
     - Compensation sized from a fast amplifier needs nanofarads and slews at start-up.
     - high
     - A slow replica amplifier sized with its REP network (Cz at most 10 pF). VGP is
       precharged to VBP while RESET_B is low.
     - Bench startup prints VGP's slew (progress line) and settles in 2.1 to 3.1 us at every
       corner (schematic, signoff run). The long drift run of at least five loop time
       constants: not yet (a make target of the model work).
   * - R3
     - The up current dies near VCTRL = 0 V and the PLL stalls.
     - high
     - A fixed share of the up current on VBP and a trim share on VGP.
     - Own row acquire (reach_us), both ranges, every corner: 0.26 to 1.27 us (schematic,
       signoff run). The runs with mismatch seeds of both signs: not yet (corner and mismatch
       closure).
   * - R4
     - The PFD has no reset.
     - high
     - The RESET_B pin is gated into both flip-flop resets.
     - Bench startup releases RESET_B after the supply ramp. The other transient benches take
       their operating point with RESET_B high and the flip-flops forced clear. The Icarus
       reset test from unknown states: not yet (PFD bench work).
   * - R5
     - Inner nodes of the drawn core are out of reach.
     - medium
     - mp_core has the ports VGPA, VGP and REP.
     - pm_replica breaks the loop at VGPA/VGP and startup probes REP. On the extracted core:
       not yet (layout work).
   * - R6
     - The function gain measured the capacitor corner and the offset.
     - high
     - Charge from the current into mp_lpf over whole cycles, and gain from opposite skews.
     - Bench function, every corner: at most 6.1 % (schematic, signoff run). Pytest cases
       with 0.9x and 1.1x capacitance and a known offset (tests/test_extractors.py).
   * - R7
     - The start-up figure could pass with a dead loop.
     - high
     - VCTRL is held at 0.30 and 0.50 V through the VCO input's impedance, REP and X are judged
       against it, and VGP must stay inside its range.
     - Bench startup. The planted fault with mp_ramp's inputs swapped: not yet (fault work).
   * - R8
     - The static phase offset budget did not close, and X remembers.
     - high
     - A linear SPO budget that includes the X term. X is held by C_X of 6 pF and the 4 pF of
       the switch cell's spike filter, and mp_ubuf restores it between pulses.
     - Bench spo prints x_dn_mv (V(X) - V(VCTRL) at the DN edge) at every corner: +2.4 to
       +3.1 mV (schematic, signoff run). The run with C_X doubled: not yet.
   * - R9
     - A PMOS up switch leaves the up source no headroom.
     - high
     - NMOS pass devices in the low window, each pair driven make-before-break.
     - Bench spo prints up_source_v (lowest voltage of the up pair's source node) at every
       corner: 0.39 to 0.42 V (schematic, signoff run). The run with driver edges halved and
       doubled: not yet.
   * - S1
     - An untrimmed offset of mp_ubuf puts X a few mV off VCTRL. Each cycle the down pair's
       source node moves between X and OUT and carries C_S times that offset into OUT:
       0.45 fC (18 ps at 25 uA) for 3 mV and 0.15 pF, against 12 ps. The spo bench ran
       without mismatch, so no row saw it.
     - high
     - The buffer's input pair and mirror are large (offset sigma 1.09 mV over 24 fixed seeds
       at tt, amplifier alone) and its systematic offset is at most 0.6 mV. Switches segmented
       by range, so that C_S scales with the current, are not built yet.
     - Own row ``spo_mismatch``: spo with fixed-seed mismatch in every block (PFD cells, core,
       buffer), 6 samples at tt, both ranges. Still open: -28.9 to +48.1 ps (schematic, signoff
       run), listed in ``signoff/pending``.
   * - S2
     - The PFD that ngspice simulates comes from the source netlist, while the stock OpenROAD
       flow may buffer, resize or remove cells (part of the reset delay chain, a buffer in the
       REF path only). This moves the overlap and the path matching without any violation or
       negative slack.
     - high
     - Not built yet. The flow script must mark every PFD cell and net don't-touch, fail when
       the routed netlist differs from the source in cells or connections, and hand the routed
       net capacitances to the PFD's SPICE.
     - Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack`` stand in
       ``signoff/pending`` with that rule in their reason.
   * - S3
     - A dead zone around zero skew passes the spo bench, which interpolates between skews
       outside it, and the function bench at +-1 ns, while the loop may rest anywhere inside
       it.
     - high
     - The spo bench finds the crossing in two passes and measures the charge slope between
       skews 10 ps either side of it.
     - Own row ``spo_slope`` (``spo.slope_err_pct``, at most 15 %), both ranges, every corner:
       6.9 to 15.3 % (schematic, signoff run). The three points over 15 % are listed in
       ``signoff/pending``.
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
     - spo at every corner from the loaded bench: not yet. The locked-loop record at tt in the
       25 uA range (``make lock-record``), compared with the spo figure there: not yet.
   * - R11
     - The offset is a small difference of large switching transients. Each switching event
       moves about 10 fC through OUT each way (humps of +80 uA for 60 ps, a tail of -35 uA for
       300 ps, tt, 25 uA range), and the 16 um switches are the same in both ranges. A few
       percent of change across corners or seeds then moves the net charge by 0.3 to 1 fC,
       which is 12 to 40 ps at 25 uA.
     - high
     - Switch charge scaled with the range current (switch slices by range) and smaller
       transients, with PFD cells sized for about 2 ps sigma of pulse-width mismatch. Not built
       yet.
     - Own rows ``spo`` at every corner and ``spo_mismatch`` (6 seeds, both ranges) within
       12 ps, both still listed in ``signoff/pending``. The spread split by block, with
       mismatch in one block at a time: not yet.
   * - R12
     - Narrow slice switches starve the up source at ss_cold. With VCTRL at 0.50 V the NMOS up
       switch has 0.64 V of gate drive and 0.5 V of body bias. A quarter-size switch of two
       2 um fingers left the up node at 0.90 V and the up current 3.45 % low (one 4 um finger
       gave 0.73 V and -0.11 %, the present 16 um switch 0.52 V and -0.06 %, DC runs of the
       review).
     - high
     - Fingers of 4 um or more, and the replica's always-on switch built from copies of the
       slice device. The present mp_sw has no slices.
     - The mismatch row at every corner (signoff run). Mismatch at ss_cold up to 0.50 V as the
       first run of each slice attempt: not yet.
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
     - The split table in ``doc/failures.md``: not yet. Own row ``spo_mismatch``, 6 seeds,
       both ranges, still listed in ``signoff/pending``.
   * - R14
     - CI time is at its aim before the layout adds work. A fresh-clone run took 29.4 min of
       wall time on a shared machine, and the 25 uA acquire runs were about a third of all CPU
       time. The startup fault, the extraction and the core's configuration add more.
     - medium
     - The acquire bench's time step is set from the accuracy it needs, and the extraction's
       slowdown is to be measured on one point.
     - The README's time of the final ``.ci/run``, alone on 8 cores: not yet.
