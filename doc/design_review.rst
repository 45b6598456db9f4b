Design review
=============

The plan had a first review before any design work (findings R1 to R9, listed with the run
that shows each in ``docs/review.md``). A second review of the plan and the specification
brought the three cases below. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 28 10 36 26

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - An untrimmed offset of mp_ubuf puts X a few mV off VCTRL. Each cycle the down pair's
       source node moves between X and OUT and carries C_S times that offset into OUT:
       0.45 fC (18 ps at 25 uA) for 3 mV and 0.15 pF, against 12 ps. The spo bench ran
       without mismatch, so no row saw it.
     - high
     - The buffer's input pair and mirror are large (offset sigma 1.09 mV over 24 fixed seeds at
       tt, amplifier alone) and its systematic offset is at most 0.6 mV. Switches segmented by range, so that C_S scales with
       the current, are not built yet.
     - Own row ``spo_mismatch``: spo with fixed-seed mismatch in every block (PFD cells, core,
       buffer), 6 samples at tt, both ranges. Still open: -28.9 to +48.1 ps (schematic, signoff
       run), listed in ``signoff/pending``.
   * - The PFD that ngspice simulates comes from the source netlist, while the stock OpenROAD
       flow may buffer, resize or remove cells (part of the reset delay chain, a buffer in the
       REF path only), which moves the overlap and the path matching without any violation
       or negative slack.
     - high
     - Not built yet. The flow script must mark every PFD cell and net don't-touch, fail when
       the routed netlist differs from the source in cells or connections, and hand the routed
       net capacitances to the PFD's SPICE.
     - Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack`` stand in
       ``signoff/pending`` with that rule in their reason.
   * - A dead zone around zero skew passes the spo bench, which interpolates between skews
       outside it, and the function bench at +-1 ns, while the loop may rest anywhere inside
       it.
     - high
     - The spo bench finds the crossing in two passes and measures the charge slope between
       skews 10 ps either side of it.
     - Own row ``spo_slope`` (``spo.slope_err_pct``, at most 15 %), both ranges, every corner:
       6.9 to 15.3 % (schematic, signoff run); the three points over 15 % are listed in
       ``signoff/pending``.
