..
   ----------------------------------------------------------------------
   design_review.rst    Review findings and what covers each
   ----------------------------------------------------------------------

====================================
GLEAN design review: findings table
====================================

1 Scope
=======

The findings R1 to R9 below come from the review of the plan that preceded any design work. A second review of the plan, by reading only, raised four cases, which are entered in section 3. For each finding the table names the test or run that covers it today, or the pending row that stands until that test exists. Pending rows are those of signoff/pending, which ``make test`` prints on every run.

2 First review
==============

The findings of the first review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 2T GDI carry mux of the published Design 2 adder passes a threshold-dropped level at (A, B, CI) = (0, 0, 1) and (1, 1, 0), so CO creeps for microseconds and the A and B to CO arcs cannot be characterised.
     - high
     - glean_fa_1 makes the carry mux a transmission-gate pair (24 devices). The published 22-device adder becomes a test case that must miss the swing bound in those two states.
     - Pending until the adder is drawn: ``glean:spec:swing_fa_co``, ``glean:spec:swing_fa_s``, ``glean:logic:glean_fa_1/*``, ``glean:arcs`` and ``case:fa_design2``.
   * - R2
     - A diffusion input's charge over swing grows with the output load, so a pin capacitance taken at the largest load fails signoff's arcs check.
     - high
     - Pin capacitance is charge over swing at the lightest grid load. The datasheet states the load-dependent input charge.
     - Pending until the characteriser exists: ``glean:arcs``, ``part:characteriser`` and ``study:chain``. Case 1 of section 3 adds to this finding.
   * - R3
     - At kit device sizes only one Metal1 track is free between the diffusions, and the adder needs four to five trunks.
     - high
     - The channel is every Metal1 track between the rail clearances, contacts sit at the outer end of each diffusion, and the router checks density before drawing.
     - The primitives test the contact packing (``tests/test_primitives.py``, packing against the top and bottom ends). The router and its density test are pending: ``part:router``, ``glean:drc:glean_fa_1`` and ``glean:lvs:glean_fa_1``.
   * - R4
     - Terminal columns on the 0.48 um site grid make glean_xor2_1 25 % larger than sg13g2_xor2_1.
     - high
     - Devices are placed at the rule pitch, which ``Rules.contacted_gap`` derives from the kit's rule values.
     - The locked rows ``area_xor2`` and ``area_xnor2``, pending as ``glean:spec:area_xor2`` and ``glean:spec:area_xnor2`` until the cells are drawn. Note that signoff measures these rows over the bounding box of every layer, so the NWell overhang counts.
   * - R5
     - Views written straight into the committed folders make each rebuilt pair name one file twice.
     - high
     - Views are written into build/, and ``make views`` alone copies them into lef/. ``make test`` never copies.
     - signoff's rebuilt check on every CI run, which compares lef/ with build/lef/ for the three drawn cells.
   * - R6
     - The platform's track file gives Metal1 a 0.48 um and Metal2 a 0.42 um pitch, the reverse of the technology LEF, and the core origin is off the site grid.
     - medium
     - The block's track file is written from the template, with a track on the core origin.
     - The template records both pitches and offsets with their source (``tests/test_template.py``). The block and its track-file test are pending: ``glean:routed`` and ``qa:kit_report``.
   * - R7
     - Pending rows for unbuilt work cover no item, so signoff fails or stops.
     - medium
     - glean.toml lists every first-release cell from the start, and work that signoff does not judge has the project's own keys.
     - ``signoff run signoff/glean.toml`` in CI, which ends SIGNOFF OPEN while rows remain.
   * - R8
     - The wells check would flag a clean cell beside a kit outlier such as sg13g2_dfrbpq_1 (NWell bottom at 1.74 um).
     - medium
     - Gating arrays use only kit cells that follow the template, and the template reader lists the outliers.
     - The outlier list is tested (``tests/test_template.py``, sg13g2_dfrbpq_1 listed). The check itself is pending: ``qa:wells`` and ``fault:wells``.
   * - R9
     - A tap limit taken from the worst kit cell cannot be crossed by moving one contact.
     - medium
     - The limit is the template's contact-per-site policy, which the template reader takes from the kit's tie contacts.
     - The policy is tested (``tests/test_template.py``). The check is pending: ``qa:taps`` and ``fault:taps``.

3 Second review
===============

The second review raised four cases by reading the plan. Cases 1 to 3 were simulated by the probe ``python3 probes/xor_diffusion_input.py`` on the schematic of the planned glean_xor2_1 (the 4T full-swing core and one inverter, every NMOS 0.74/0.13 um and every PMOS 1.12/0.13 um, tt, 1.20 V, 25 C). Its report is reports/probe_xor_diffusion_input.md. No layout of the cell exists yet, so the figures are of the schematic alone.

The cases and their state are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - case
     - failing case
     - held
     - state
   * - 1
     - Liberty gives A's driver only the light-load pin capacitance, while X is charged through A, so STA times a heavily loaded XOR too fast.
     - yes
     - With sg13g2_inv_1 driving A and 300 fF on X, the driver's input to X took 1305 ps, against 602 ps for the sum that STA forms from the 6.6 fF pin capacitance and an ideal-ramp arc (probe run above). Charge over swing on A was 301 fF at that load. Not built yet: the rule is that every diffusion input gets a max_capacitance on its output and a cascade limit set from simulations with real drivers, and the STA error is gated at those limits. Pending as ``review:input_load``.
   * - 2
     - A switching output disturbs a static diffusion input, which no bench reads.
     - yes
     - With A held low by sg13g2_inv_1, B falling and 300 fF on X, A rose to 32.8 % of VDD, and to 13.6 % with four sg13g2_inv_1 inputs on X (probe run above). Not built yet: a bench with sg13g2_inv_1 drivers will bound the peak on each static input at the largest allowed load, and max_capacitance is lowered or the output buffered until it passes. Pending as ``review:input_disturbance``.
   * - 3
     - Internal energy taken as supply charge less the load's CV2 goes negative when the load is charged through an input.
     - yes
     - The plan's formula gave -429.9 fJ at 300 fF, because 361.5 fC came through pin A and 1.76 fC from the cell's VDD (probe run above). Not built yet: internal energy will add the charge delivered through inputs that are high or rising, then subtract the load's energy and the energy of the listed pin capacitance. Pending as ``review:internal_energy`` with ``part:characteriser``.
   * - 4
     - The spare cell has no input pins, so no metal-only change can use its gates.
     - not simulated
     - Not built yet. The rule is that glean_spare brings every spare gate's inputs out as pins, the block ties them with tie cells, and the block test reconnects one spare gate by routing alone. glean.toml gives glean_spare no port list until its gates are chosen. Pending as ``review:spare_pins``.
