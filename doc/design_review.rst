.. ============================================================================
.. design_review.rst
.. Findings against the plan and their coverage
.. ============================================================================

Howlo design review
===================

1 Findings
----------

The plan was reviewed against the specification before design work started.
Each finding was worked as a concrete failing case. The table below gives the
case, its severity, the fix taken and the bench, test or run that covers it.
Where a finding is not yet covered, the table says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The margin in impedance form has two roots or none when a low-Q core
       sits across a parallel tank, and a failed measure keeps its old value,
       so a dead oscillator could pass.
     - high
     - Admittance form, margin -Re Y_core / Re Y_tank at the single root of
       Im(Y_core + Y_tank). The search fails on no root or on several.
     - ``zact`` bench through ``howlo.measure.single_root``, whose tests
       include a window with no root and one with two roots. The transient
       growth in ``tran`` is the cross-check.
   * - R2
     - With the core at 20 % of the tank the margin at code 15, ss, 1.62 V,
       125 C came to 0.6 to 1.1.
     - high
     - Core sized at code 15 and the slow corner. 19 devices a side,
       C1 = 128 fF and C2 = 256 fF, and a tail that rises with temperature
       (12.3 mA a side at tt, 16.5 mA at ss). The tail legs that followed
       bits 2 and 3 were removed, because they cancelled half of the bank's
       span.
     - ``zact`` (row negres, 30 samples at every corner at 1.62 V).
   * - R3
     - A single sg13_lv switch to ground cannot reach an on-state Q of 8.
     - high
     - One differential switch per bit between the two bottom plates. The
       single-switch .ac at ss, 125 C gave Q_on = 5.7 and Con/Coff = 1.68
       before sizing.
     - ``bankq`` bench (q_on_lsb, ratio_lsb) at every corner.
   * - R4
     - At -40 C the junction's built-in voltage rises, a fixed vvb loses
       forward bias and neighbouring codes overlap too little.
     - high
     - vvb is referred to a Vbe and falls about 1.8 mV/K.
     - ``tailop`` bench (v_vvb at every corner). The coverage row is judged
       at -40 C and 125 C.
   * - R5
     - The varactor's Vce equals its Vcb and reached 1.69 V at ff.
     - high
     - The varactors are in the stress bench.
     - ``stress`` bench, which scans every npn13G2 of the expanded netlist.
   * - R6
     - A common-mode oscillation is unguarded, because no bench would excite
       it.
     - high
     - Centre tap through about 75 ohm of rppd, coupled half coils, an
       even-mode margin row and an even-mode start that must decay.
     - ``zact`` (cm_margin, own row below 0.8) and ``tran`` (cm_decay, own
       row below 0.5).
   * - R7
     - The switch gate at the pin voltage puts 1.32 V from gate to bulk at ff.
     - medium
     - Gate fed through an rppd divider of 0.970.
     - ``stress`` bench (lv_max_v over every terminal pair).
   * - R8
     - A swing of about 0.7 V forward-biases the varactor, eats tail headroom
       and pulls the large-signal frequency 5 to 10 % below f_ss.
     - medium
     - Band edges at codes 0 and 15 are corrected by transient, and the band
       selection reads transients.
     - ``coverage`` and ``bandsel`` benches. The swing is 0.30 to 0.37 V per
       side at typical with the larger tank (tran).
   * - R9
     - A trim that ignores temperature mispredicts the band edges by up to
       1.5 GHz at 125 C.
     - medium
     - ``howlo.trim`` takes ``--temp`` and ``--vdd``.
     - ``tests/test_trim.py`` (known answers at -40, 27 and 125 C on the
       model, whose temperature laws the model bench fits from block runs
       at those three temperatures) and ``bandsel``, which passes the
       corner's temperature and supply.
   * - R10
     - About 60 transients at the planned step and length exceed 30 minutes
       on 8 cores.
     - medium
     - Trapezoidal steps of 0.2 ps, at most three transients a bench job,
       vtune stepped inside one transient, a 10 % zact window.
     - Measured run times in the datasheet, with core, varactor and bank
       extracted.
   * - R11
     - A 1 mV ``.ic`` across the coil is held by 0.44 mA of coil current and
       kicks the tank by about 8 mV.
     - low
     - The 1 mV differential start sits on the core emitters, which have no
       DC path across the tank, so the coil starts at its operating current.
     - ``benches/macro.inc`` and ``benches/split.inc``, used by every
       transient.
   * - R12
     - The tank shares summed to 89 %.
     - low
     - The coil is set from the simulated tank, not from the shares.
     - ``zact`` and ``tran`` frequencies.
   * - R13
     - With 0.1 V of degeneration the tail's Vce at the trough is 0.27 V at
       ss_cold.
     - low
     - Degeneration of 0.05 to 0.08 V.
     - ``tailop`` bench (vce_tail_min_v at ss_cold).

2 Second review
---------------

A second reading of the plan found three further cases. They are kept here
with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Rows that the specification sets on the extracted layout are judged
       on the schematic, so a layout with 14 % wire capacitance in place of
       8 % could lose coverage while the row passes.
     - high
     - Core, varactor and bank are drawn by ``layout/draw.py``, and every
       bench of the macro simulates their extracted netlists. The drawn
       cells added fixed capacitance of about a quarter of the tank.
     - ``signoff/howlo.toml`` (``[[cell]]`` layouts) and the cells' own
       analog configurations. The loss of span is recorded in the design
       failures.
   * - S2
     - The tuning budget omits the 5 to 10 % large-signal drop, so no code
       reaches 77 GHz at wcs and 125 C.
     - high
     - The coil is set from transients, not from f_ss, and the band edges
       at codes 0 and 15 are corrected by transient.
     - ``coverage`` and ``bandsel``. The drop was 4 to 7 % at typical.
   * - S3
     - The stress bench ran only codes 0 and 15. At code 1 the tank swing is
       near its code 0 value while bit 0 is on, which puts the most voltage
       on a closed switch.
     - medium
     - Code 1 is in the stress bench, and vsw of 0.1 V keeps the lowest
       plate above 0.05 V.
     - ``stress`` bench at codes 0, 1 and 15.

3 Review of the tank after the first cut
----------------------------------------

The revised tank was reviewed against the specification before it was sized.
The cases found and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - -Re Y_core flattens with tail current near r = 1, so more current alone
       cannot carry a larger bank at code 15, ss, 1.62 V, 125 C.
     - high
     - The core grew in devices, C1 and C2 together with its current, and
       the tail current rises with temperature above 27 C.
     - ``tailsweep`` bench (``design/budget.toml``), the margin against
       extra tail current at code 15, ss, 1.62 V, 125 C, tabled in the
       datasheet budget.
   * - T2
     - Off-state plates biased near 1.2 V reach 1.51 V to gate and bulk at
       ff with the off plate's swing.
     - high
     - vdb stays at 0.55 V, below 1.32 V less the off plate swing at ff.
     - ``stress`` bench at code 0, vtune stepped from 0.2 V to VDD - 0.2 V
       in one transient.
   * - T3
     - A switch sized for Con/Coff near 2 has an on-state Q of 3.9.
     - medium
     - Switches sized for Con/Coff of about 1.75.
     - ``bank_q`` row (``bankq.q_on_lsb`` at least 5) and the ``bankfom``
       budget bench.
   * - T4
     - Meeting the varactor Vce by a higher vvb forward-biases the junction
       at vtune = 0.2 V and shifts the bases by the rectified current.
     - medium
     - The swing at ff fell with the larger tank. vvb was raised by 0.12 V
       for tuning range, which costs a shift of 50 mV on vvb and 90 mV on
       the varactor bases at ff, -40 C, vtune = 0.2 V.
     - ``stress`` bench, ``vvb_shift_mv`` and ``var_base_shift_mv`` read
       before the vtune step at vtune = 0.2 V.
   * - T5
     - Buffer sinks mirrored from a tail that follows temperature starve the
       follower at -40 C.
     - medium
     - The buffer sinks sit on their own bias line, flat over temperature.
     - ``pout`` row at every corner, ff and ss_cold among them.
   * - T6
     - The large-signal drop compresses the corners' spread and follows the
       excess margin, not the swing.
     - medium
     - The budget keeps the measured drop.
     - ``coverage`` bench, ``ratio_c0_lo`` and ``ratio_c15_lo`` at every
       corner and temperature.

4 Review of the drawn tank
--------------------------

The drawn tank of the second sign-off was reviewed for what its
capacitance-only extraction leaves out. The cases found and their coverage
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U0
     - The drawn cells held about 450 fF a side against a 9.58 pH coil, and
       their wiring (18 to 140 pH a branch, traced from the GDS) was larger
       than the coil on every branch but the nearest varactor unit. The
       core's emitter bus resonated with C2 below 77 GHz. The extraction
       holds capacitance only, so no bench saw it.
     - high
     - Tank at about three times the impedance (30 pH coil), cells redrawn
       compact about the axis, and each branch's series inductance and
       resistance estimated from the drawing and put in series in the
       macro's netlist, at most a third of the coil a branch and a tenth
       inside a cell.
     - The wiring table of the datasheet (section 4.1) and its test, and the
       wiring subcircuits that every macro bench simulates. The run of the
       old cells with their wiring is in the design failures.
   * - U1
     - Scaling every block alike while the bank stays at the MIM minimum
       gives the bank twice its share and leaves the core short, so the
       margin at code 15, ss, 1.62 V, 125 C falls near 1.0.
     - high
     - Blocks sized by their share of the tank, not by the scale, with the
       core at eight emitters a side. A smaller buffer follower was tried
       and kept out, because it lost 2.3 dB of pout at ss_cold for no
       margin.
     - The frontier of the datasheet (section 5.5) and the negres row in
       mismatch at every corner.

5 Findings after sign-off
-------------------------

Cases found after the drawable tank's sign-off are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - ss, 1.62 V, 27 C in mismatch: the rising line's cell kept about
       3 mV of VT ln 8 and shut off, margin 1.145.
     - medium
     - Cell of repeated instances at 80 uA, rsil common resistor.
     - Own row negres_ss27.
   * - V2
     - A supply rise under 10 us overshoots the tail past 1.6 V Vce at ff,
       and a trimmed code loses 77 GHz when the die heats.
     - medium
     - Minimum rise time and band reselection given as conditions of use.
     - Datasheet sections 3 and 13.
   * - V3
     - ss with bcs passives, 1.62 V, -40 C, code 15, vtune 0.2 V gives
       pout -12.50 dBm. Rising loop phase margin 13 to 20 degrees.
     - low
     - Seventh rise leg made a flat leg, loop recompensated.
     - Own row pout_crossed, resolved tailop step.
