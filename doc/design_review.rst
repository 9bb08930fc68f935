..
   ----------------------------------------------------------------------
   design_review.rst    Review findings and what covers each
   ----------------------------------------------------------------------

====================================
GLEAN design review: findings table
====================================

1 Scope
=======

The findings R1 to R9 below come from the review of the plan that preceded any design work. A second review of the plan, by reading only, raised four cases, which are entered in section 3, and the findings that followed from them are in section 4. Section 5 holds the findings on pin access that placing the cells in a block raised, section 6 the finding on the platform's power grid, and section 7 the findings of the routed block. For each finding the table names the test or run that covers it today, or the pending row that stands until that test exists. Pending rows are those of signoff/pending, which ``make test`` prints on every run.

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
     - glean_fa_1 makes the carry mux a transmission-gate pair, with output inverters on S and CO (28 devices). The published 22-device adder becomes a test case that must miss the swing bound in those two states.
     - The schematic's logic settles within 0.001 % of each rail in all 8 states at both corners (reports/probe_fa_inputs.md). glean_fa_1 is drawn with the transmission-gate carry mux and both output inverters, and passes signoff's drc, lvs (28 devices and 7 ports match), pex, lef, abutment and original in CI. The 22-device adder is drawn as the test case fa_design2, which passes signoff's drc and lvs in ``make cases``, where ``signoff extract`` writes its netlist. The characteriser takes every arc of glean_fa_1, the A and B to CO arcs among them, from its extracted netlist at both corners, and signoff's logic, liberty and arcs checks pass on it in CI. Pending until the swing bench exists: ``glean:spec:swing_fa_co``, ``glean:spec:swing_fa_s`` and ``case:fa_design2``.
   * - R2
     - A diffusion input's charge over swing grows with the output load, so a pin capacitance taken at the largest load fails signoff's arcs check.
     - high
     - Pin capacitance is charge over swing at the lightest grid load. The datasheet states the load-dependent input charge.
     - The characteriser takes pin capacitance at the lightest grid load, and signoff's arcs check (its capacitance items) passes on every diffusion input of glean_xor2_1 and glean_fa_1 at both corners in CI. The load-dependent input charge and its effect in a path are pending as ``glean:spec:inputs_xor2_charge``, ``glean:spec:inputs_fa_charge`` and ``glean:spec:chain_sta``. Case 1 of section 3 adds to this finding.
   * - R3
     - At kit device sizes only one Metal1 track is free between the diffusions, and the adder needs four to five trunks.
     - high
     - The channel is every Metal1 track between the rail clearances, contacts sit at the outer end of each diffusion, and the router checks density before drawing.
     - The primitives test the contact packing (``tests/test_primitives.py``). The router's rule T8 has its test at and over capacity (``tests/test_router.py``). At the adder's density the four middle Metal1 tracks are not enough: in glean_fa_1's order one column, F1's A gate, holds five trunks (``tests/test_fa_density.py``, with a hand count). The router relieves such a column with Metal2 bridges and pieces, which may run on two Metal2 lanes at the edge of rule T9's band (section 6, R18), with a contact's Via1 raised past a lane where it would block it, and it redraws the bridges in another order where one finds no path (``tests/test_router.py``: a wall of branches that leaves the lane at the spacing and 5 nm closer, the raised Via1's spacings, a bridge's run-on seat at its limit and one pitch past it, bridge orders). glean_xor2_1 and glean_fa_1 are routed and pass signoff's drc, lvs and abutment in CI, and the 22-device test case passes drc and lvs in ``make cases``. The sub-gate orders come from the order search (reports/probe_fa_order_glean_fa_1.md and reports/probe_fa_order_fa_design2.md). glean_fa_1's Metal2, 45.755 um that blocks 27 of the 32 Metal2 tracks over it as ``make`` prints, is judged only by the routed block, which is pending as ``glean:routed``.
   * - R4
     - Terminal columns on the 0.48 um site grid make glean_xor2_1 25 % larger than sg13g2_xor2_1.
     - high
     - Devices are placed at the rule pitch, which ``Rules.contacted_gap`` derives from the kit's rule values.
     - The locked row ``area_xor2`` passes in CI. glean_xor2_1 was 7 sites wide against the kit cell's 8 until rule T7 (section 5, R15) took the eighth site, so it now equals the kit cell's 18.96 um2 over the bounding box of every layer. ``area_xnor2`` is pending as ``glean:spec:area_xnor2`` until the cell is drawn.
   * - R5
     - Views written straight into the committed folders make each rebuilt pair name one file twice.
     - high
     - Views are written into build/, and ``make views`` alone copies them into lef/, lib/ and verilog/. ``make test`` never copies.
     - signoff's rebuilt check on every CI run, which compares lef/, lib/ and verilog/ with build/lef/, build/lib/ and build/verilog/ for the five drawn cells.
   * - R6
     - The platform's track file gives Metal1 a 0.48 um and Metal2 a 0.42 um pitch, the reverse of the technology LEF, and the core origin is off the site grid.
     - medium
     - The block's track file is written from the template, with a track on the core origin.
     - The template records both pitches and offsets with their source (``tests/test_template.py``). R15 replaced the fix: the block is to use the platform's track file as shipped, and reports/qa_kit.md, which ``make qa-kit`` writes in CI, lists the reversed pitches as a platform finding. The routed block (section 7) uses the platform's track file as shipped, which ``tests/test_block.py`` compares with the track grids of the final database, and routes to no violation (reports/block.md).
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

3 Cases of the second review
============================

The second review of the plan raised four cases by reading it. Cases 1 to 3 held for the plan, whose glean_xor2_1 drove X from the pass network, so every logic output of a GLEAN cell now ends in an output inverter after its core. The probe ``python3 probes/xor_diffusion_input.py`` runs the cases on the unbuffered 6-device XOR (every device at the kit inverter's widths) and on the schematic of glean_xor2_1 as now drawn (core and B_N inverter 0.30 and 0.45 um, output inverter 0.74 and 1.12 um). Its report is reports/probe_xor_diffusion_input.md. The figures are of the schematics alone, with no extracted netlist.

The cases and their state are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 54

   * - case
     - failing case
     - held
     - state
   * - 1
     - Liberty gives A's driver only the light-load pin capacitance, while X is charged through A, so STA times a heavily loaded XOR too fast.
     - yes
     - Fixed by the output inverter. On the unbuffered form the driver's input to X took 1305 ps against 602.2 ps from STA, and A's charge over swing was 301.3 fF at 300 fF. On glean_xor2_1 it took 920.3 ps against 916.8 ps, and A's charge was 2.073 fF at 1 fF and 2.072 fF at 300 fF (tt). The locked rows ``inputs_*_charge`` and ``chain_sta`` will hold it, and are pending until the inputs and chain benches exist.
   * - 2
     - A switching output disturbs a static diffusion input, which no bench reads.
     - yes
     - Fixed by the output inverter and the core sizes. With A held low, B falling and 300 fF on X, A rose by 32.82 % of VDD on the unbuffered form and by 1.916 % on glean_xor2_1. Over every state at both corners the worst excursion on glean_xor2_1 is 7.892 % (tt) and 7.282 % (ss), with A held high and B rising, and on glean_fa_1 8.77 % (tt) and 8.09 % (ss), with B and CI held high and A falling (reports/probe_fa_inputs.md). The locked rows ``inputs_*_bump`` will hold it, and are pending until the inputs bench exists.
   * - 3
     - Internal energy taken as supply charge less the load's CV2 goes negative when the load is charged through an input.
     - yes
     - Fixed by the output inverter, which charges the load from the cell's supply. The same formula gave -429.9 fJ on the unbuffered form and +4.681 fJ on glean_xor2_1 at 300 fF (tt). The suggested fix of adding the charge delivered through inputs is not taken, because signoff's arcs check compares the supply definition (finding R13). The characteriser writes internal energy in the supply definition, and signoff's arcs check passes its energy items on glean_xor2_1 and glean_fa_1 at both corners in CI. The energy that static inputs deliver is pending as ``review:internal_energy`` until the inputs bench exists.
   * - 4
     - The spare cell has no input pins, so no metal-only change can use its gates.
     - not simulated
     - Not built yet. The rule is that glean_spare brings every spare gate's inputs out as pins, the block ties them with glean_tiehl, and the block test reconnects one spare gate by routing alone. glean.toml gives glean_spare no port list until its gates are chosen. Pending as ``review:spare_pins``.

4 Findings on the output stage
==============================

The findings S1 to S4 and R10 to R14 came from the second review and from checking the locked limits against signoff's report. They are given in the following table with what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - STA times a diffusion input's path too fast, because the output load is charged through the input's driver.
     - high
     - An output inverter after every core.
     - The probe above (case 1) on both forms. The locked rows ``inputs_xor2_charge`` and ``chain_sta`` are pending until their benches exist.
   * - S2
     - A switching output disturbs a static input.
     - high
     - The output inverter, and core devices sized on the schematic over every state at both corners.
     - The probe above (case 2 and the excursion table) and reports/probe_fa_inputs.md. The locked rows ``inputs_*_bump`` are pending until the inputs bench exists.
   * - S3
     - Internal energy goes negative when an input charges the load.
     - high
     - The output inverter charges the load from the supply.
     - The probe above (case 3), and signoff's arcs check, whose energy items pass on glean_xor2_1 and glean_fa_1 at both corners in CI. The inputs bench's energy figure is pending as ``review:internal_energy``.
   * - S4
     - The spare cell's gates cannot be reached by a repair.
     - medium
     - Every spare gate's inputs and output are pins, tied in the block by glean_tiehl.
     - Pending as ``review:spare_pins`` and the ``glean_spare`` rows.
   * - R10
     - The area rows compared signoff's bounding box of every layer with the kit cells' outlines.
     - high
     - The locked bounds are the kit cells measured the same way.
     - signoff's spec check on ``area_xor2`` (18.96 um2 against 18.96 um2), ``area_tiehl`` (10.54 um2 against 18.96 um2) and the stretch row ``area_fa`` (69.54 um2 against 61.11 um2, missed and printed since rule T7 added four sites, R15) in CI. ``make`` compares the same box areas with the locked rows (``tests/test_measure.py``). The other area rows wait for their cells.
   * - R11
     - The block flow deletes the spare gates, their ties and the antenna cell.
     - high
     - A structural netlist, dont_touch on every GLEAN instance, and a test that finds every row cell in the placement and the final database.
     - The routed block (section 7) goes to the flow through SYNTH_NETLIST_FILES, and block/dont_touch.tcl marks every datapath instance dont_touch before floorplan. ``make block`` fails, and ``tests/test_block.py`` fails, where a drawn logic cell is missing from the first placement or any drawn row cell from the final database, or where a GLEAN instance is not dont_touch. The spare gates and the antenna cell are not drawn yet, so they stand as ``glean:routed:glean_spare``, ``glean:routed:glean_antenna`` and ``review:spare_pins``.
   * - R12
     - The disturbance bound fails at kit widths in states the plan had not simulated.
     - high
     - Core devices sized on the schematic before layout.
     - At the sizes drawn, the worst excursions are 7.892 % on glean_xor2_1 and 8.77 % on glean_fa_1, against 10 % (the probes above). The kit inverter's widths were not rerun for the committed reports, so the figures at those widths are the review's own (14.6 % and 16.0 %).
   * - R13
     - The plan's energy definition differed from the one signoff's arcs check compares.
     - medium
     - Liberty uses the supply definition, and the inputs bench states the energy that static inputs deliver.
     - The Liberty internal energy is that the supply delivers, less leakage and the charge that the supply puts on the load (glean/tables.py, with a hand figure on an ideal-switch cell in ``tests/test_characterise.py``), and signoff's arcs check passes its energy items in CI. The inputs bench rows and ``review:internal_energy`` are pending.
   * - R14
     - A locked row pending under a project key makes signoff fail.
     - medium
     - Every locked row without its bench is pending under its own key.
     - ``signoff run`` in CI, which ends SIGNOFF OPEN with ``glean:spec:inputs_*`` and ``glean:spec:chain_sta`` pending.
   * - R16
     - After extraction at a fan-out of four, glean_xor2_1 and glean_fa_1 are slower than sg13g2_xor2_1 and the kit composition of a full adder at both corners.
     - high
     - None yet.
     - Pending as ``glean:spec:delay_xor2``, ``glean:spec:delay_fa_s`` and ``glean:spec:delay_fa_co``.

5 Findings on pin access
========================

The findings R15 and R17 came from placing the cells in a block with the platform's files as shipped. They are given in the following table with what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The platform's track file puts Metal2 at a 0.42 um pitch, so a cell on the 0.48 um site grid lands on 7 phases of it. glean_xor2_1's pin B left a Metal2-free window of 0.14 um for the Via1 centre, and OpenROAD found no access at phase 0 in MY and R180 and at phase 3 in R0 and MX.
     - high
     - Router rule T7: every pin keeps, over its own Metal1, a span free of cell Metal2 of a half step of the platform's Metal2 grid, a Via1 Metal2 pad and two Metal2 spacings (0.83 um, derived by ``Rules.pin_span`` from the template and the platform's track file). The router runs a pin along a free track where the span is short, and otherwise tries the next track assignment. glean_xor2_1 takes an eighth site and a padded XN column, whose branch then takes the Metal2 track past the transmission gate. glean_fa_1 takes two spacers (32 sites), and the three test cases grow too. The LEF writer puts all Metal1 of a pin's net that touches the pin shape into the PIN.
     - The phases check (``glean/qa/phases.py``) in ``make qa`` in CI, which finds access for every pin of every GLEAN cell in all 28 placements. Its test runs the LEF of glean_xor2_1 as it was before the mend (``tests/cases/phases_xor2_before.lef``) and finds exactly the four placements above without access (``tests/test_phases.py``). Rule T7 has tests at the limit and 0.005 um under it, and of the widening (``tests/test_router.py``). The planted fault ``phases_window`` moves a Metal2 branch of glean_fa_1 0.005 um into pin CO's last access window at phase 0, and signoff's faults check catches it. The routed block places 16 glean_fa_1 (15 where the placer puts them and one fixed under a stripe) and 16 glean_xor2_1, and routes them to no violation (reports/block.md). The heights of the rows against the platform's Metal1 tracks stand as ``qa:phases_rows``.
   * - R17
     - The planned tracks check, which looked for access only where a Metal2 track or half track crosses a Metal1 track, flagged pins that OpenROAD reaches in all 28 placements (glean_xor2_1 X in 24, sg13g2_inv_1 Y in 24).
     - high
     - Two checks. The tracks check keeps the strict on-grid rule on the technology LEF's grid, and the phases check runs OpenROAD's own pin access. Rule T7 is the router's conservative form of the second.
     - The tracks check (``glean/qa/tracks.py``) gates every GLEAN cell in ``make qa`` and reports the kit's cells in reports/qa_kit.md (37 of 282 kit pins have no on-grid access point). Its tests hold a landing on the limit and 0.005 um short, unequal counts in both orders and a hand count (``tests/test_tracks.py``). The planted fault ``tracks_pin_off_grid`` moves glean_tiehl's pin H 0.005 um off its Metal2 track, and signoff's faults check catches it.

6 Findings on the power grid
============================

The finding R18 came from a block with the platform's power grid, stripes included. It is given in the following table with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - The platform's power grid connects its TopMetal1 stripes to the Metal1 rails with a via stack wherever a stripe crosses a row, and each stack's Via1 has a Metal2 pad that reaches 0.145 um from the rail's centre line. glean_fa_1's two Metal2 lanes came within 0.105 um of the rails' centre lines, so an adder under a stripe overlapped the pad by 0.04 um and shorted an internal net to VDD or VSS.
     - high
     - Router rule T9: no cell Metal2 within half the long side of a Via1 Metal2 pad plus the Metal2 spacing of a rail's centre line (0.355 um, derived by ``Rules.rail_band`` from the technology LEF's Via1 and the rule values). The router holds such a pad on each rail as an obstacle, the lanes move to the band's edge (0.455 and 3.325 um), and a contact's Via1 that would block a lane is raised past it with a flat cap. glean_fa_1 routes in the same order at the same 32 sites. The rails check holds every cell to the rule.
     - Rule T9 has tests with Metal2 exactly 0.355 um from each rail's centre line and 0.005 um closer, with two shapes in both orders, and of the raised Via1's spacings (``tests/test_router.py``). ``make`` prints each cell's least Metal2 distance from each rail (0.355 um for glean_fa_1, ``tests/test_measure.py`` with hand values). The rails check (``glean/qa/rails.py``) gates every GLEAN cell in ``make qa`` and reports the kit's cells in reports/qa_kit.md (``tests/test_rails.py``), and signoff's faults check catches its planted faults ``rails_narrow`` (a rail 0.005 um narrow) and ``rails_metal2_band`` (Metal2 0.005 um inside the band). The probe ``python3 probes/power_grid_rails.py --report`` builds the platform's power grid with OpenROAD over glean_fa_1 under a TopMetal1 stripe and measures from the database a pad half-height of 0.145 um, an overlap of 0.040 um with the abstract from before the move and a spacing of 0.210 um after it (reports/probe_power_grid_rails.md, ``tests/test_power_grid.py``). In the routed block, block/under_stripe.tcl fixes one glean_fa_1 under the whole width of the first TopMetal1 stripe of the core, and the placer puts three more across a stripe (reports/block.md). ``make block`` fails where no fixed adder holds a stripe's whole width. signoff's routed check finds the block's GDS clean in the kit's DRC and in LVS (the clean-clone CI run of 0de261a on two processors, in which the check passed 7 of its 12 items and failed only on the five cells not drawn yet).

7 Findings of the routed block
==============================

The finding R20 came from the review of the block's plan, and the finding B1 from building the block, where the flow warned of it. Both are given in the following table with what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - The review put the block's cells at about 3,870 um2, so that a core of 100 um on a side held them at about 39 % and 70 % needed a core of about 74 um. It expected the platform's PLACE_DENSITY of 0.65 to stop global placement above about 60 %. On this machine's OpenROAD, global placement did not stop but raised the density with the warning GPL-0302, to 0.68 in the first placement and 0.72 after port buffering (a run of the flow's ``place`` target on the block with PLACE_DENSITY = 0.65 at commit c5c85ab).
     - medium
     - The core is sized by CORE_UTILIZATION = 65, PLACE_DENSITY = 0.75 is set in block/config.mk, and the utilisation at routing is reported.
     - ``make block`` fails where the utilisation at floorplan is under 65 % or the core is not wider than 53.6 um, and ``tests/test_block.py`` holds both limits with a case on each side and compares the utilisation with the flow's figure. reports/block.md gives the utilisation at floorplan and at routing.
   * - B1
     - dont_touch before floorplan leaves every GLEAN instance's VDD and VSS pins on no net. global_connect skips an instance marked dont_touch (warning ODB-0383), and the platform's pdn.tcl runs global_connect only after floorplan, so the fix of R11 alone would have given a block whose GLEAN cells have no supply.
     - high
     - block/dont_touch.tcl joins the VDD and VSS pins with the platform's patterns and global_connect before it marks the datapath dont_touch.
     - ``tests/test_block.py`` runs OpenROAD on the block's synthesised database and finds both supply pins of all 33 datapath instances on no net after dont_touch alone and on VDD and VSS after block/dont_touch.tcl. signoff's routed check matches every device of the block's GDS in LVS (the clean-clone CI run of 0de261a).
