# GLEAN

GLEAN is a standard-cell library for IHP SG13G2 built around gate-diffusion-input (GDI) arithmetic cells, with library-QA checks for what the kit's DRC and LVS pass but a digital flow trips over. Every cell is generated from Python source on a template read from the kit, so the cells sit in the kit's 3.78 um rows and abut sg13g2_stdcell cells.

## 1 Commands

The library is built and tested with the two commands in the following table, run from the repository's root.

| command | what it does |
|---|---|
| `make` | reads the template from the kit and builds every view of the library from source into build/: GDS, LEF, the netlists that `signoff extract` writes, Liberty at both corners and the Verilog models |
| `make test` | builds, places and routes the block (section 8), runs the unit tests and the probes, draws and extracts the test cases, runs the library-QA checks, prints the open items of signoff/pending and ends with `signoff run signoff/glean.toml` |

`make views` copies the views just built into the committed folders (lef/, lib/ and verilog/). `make qa` runs the library-QA checks on every GLEAN cell and fails where a cell misses a limit, and `make qa-kit` runs them on the kit's cells and reports without gating (section 7). `make block` places and routes the block of section 8 with the OpenROAD flow scripts and writes reports/block.md, and `make block-kit` runs the same block of kit cells, which CI does not call. The flow takes `nproc` processors, and `make CORES=N` sets another count. CI runs `bash .ci/run`, which installs what the project uses and calls `make test`.

## 2 Tools

The project needs the tools in the following table on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, originality, models and specification rows |
| IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | the template, the DRC deck and the device models |
| KLayout with its Python module, gdstk, liberty-parser, pytest, GNU make | layout, abstracts, kit Liberty figures and tests (.ci/run installs the Python packages) |
| ngspice | the characteriser and the probes, through glean/spice.py |
| OpenROAD (`openroad`) and the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) | the phases check, on the ihp-sg13g2 platform's track file, configuration and technology LEF as shipped, and the routed block; the template reads the platform's Metal2 pitch for rule T7 |
| Yosys | the flow's first step, which copies the block's structural netlist |
| Icarus Verilog | the tests of the Verilog models and of the block's netlists |

Only the last line of `signoff run` says whether the library is signed off, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints on every run.

## 3 Cells drawn

The cells drawn so far are listed in the following table. Every other cell of the first release is listed in signoff/glean.toml and stays open in signoff/pending until it is drawn.

| cell | function | sites | devices |
|---|---|---|---|
| glean_fill_1 | rails, wells and ties | 1 | none |
| glean_decap_4 | capacitance between the rails, each gate held through the other device's channel | 4 | 2 |
| glean_tiehl | H = 1 and L = 0 from a cross-coupled pair | 4 | 2 |
| glean_xor2_1 | X = A ^ B from a 4T full-swing XNOR core, the B_N inverter and an output inverter | 8 | 8 |
| glean_fa_1 | S = A ^ B ^ CI and CO = the majority of A, B and CI, from the Design 2 GDI cores with a transmission-gate carry mux and an output inverter on S and on CO | 32 | 28 |

At a fan-out of four, glean_xor2_1 is slower than sg13g2_xor2_1 and glean_fa_1 is slower than the kit composition of a full adder at both corners, so the rows delay_xor2, delay_fa_s and delay_fa_co fail and stand in signoff/pending.

glean_fa_1's sub-gate order is the best order of `python3 probes/fa_order.py glean_fa_1 --report` (reports/probe_fa_order_glean_fa_1.md) with two spacers added, and the published 22-device adder's is the best of the same search for fa_design2 (reports/probe_fa_order_fa_design2.md), also with two spacers. Each generator states its order in sub-gates (ORDER), and glean/subgates.py, which the search shares, joins them into device rows and widens the diffusions that need it. In glean_fa_1 one column, F1's A gate, holds five trunks over four free tracks, and the router carries H past it on a Metal2 bridge, which runs along the upper lane and then the lower one and which the generator's report lists with the Metal2 tracks it crosses.

Two cells grew for rule T7 (section 4), which keeps a Metal2-free span of 0.83 um over every pin so that the block router reaches it at every phase of the platform's tracks. glean_xor2_1 grew from 7 to 8 sites, the width of sg13g2_xor2_1: the eighth site pads its XN column, so that XN's branch takes the Metal2 track past the transmission gate and leaves pin B a span of 1.24 um. glean_fa_1 grew from 28 to 32 sites: a spacer before out_co and one before inv_cin leave stretches free of Metal2 branches that pins B, CI, S and CO run over, because its branches otherwise cross every pin trunk at most 0.96 um apart, which leaves a span of 0.76 um. `make` prints its area over the bounding box of every layer, which is how signoff measures the stretch row area_fa, as 69.5376 um2 against the row's 61.1088 um2, so the stretch row is missed and printed. Inside its outline the cell covers 58.0608 um2. `make` also prints 45.755 um of Metal2 that blocks 27 of the 32 Metal2 tracks over the cell, and the routed block (section 8), with 16 of them in rows, routes to no violation in the run that reports/block.md names. The test cases grew too (gdi_xor2 from 5 to 6 sites, xor4t_out from 7 to 8, fa_design2 from 22 to 29).

Rule T9 (section 4) keeps every cell Metal2 0.355 um from the rails' centre lines, where the platform's power grid puts a Via1 Metal2 pad wherever a TopMetal1 stripe crosses a row. It moved glean_fa_1's two Metal2 lanes from 0.105 um to 0.355 um from the rails. The lanes now lie beside the contact rows rather than beyond them, so the Via1 of a core device's contact is raised past the lane (step 7). glean_fa_1 routes in the same order at the same 32 sites, so rule T9 did not widen it, and 28 sites were not tried again because rule T7 already holds it at 32. The router took another track assignment, which puts pin CO on the 0.84 um track. fa_design2 also keeps its 29 sites. glean_xor2_1 and glean_tiehl have no Metal2 within the band, and the other cells have no Metal2. `make` prints each cell's least Metal2 distance from each rail's centre line (0.355 um for glean_fa_1 and 0.485 um for glean_xor2_1 in the clean-clone CI run of c8ae46b). The probe `python3 probes/power_grid_rails.py --report` (reports/probe_power_grid_rails.md) builds the platform's power grid with OpenROAD over glean_fa_1 placed under a TopMetal1 stripe, and measures from the database an overlap of 0.040 um with the abstract from before the move and a spacing of 0.210 um after it.

Every cell is drawn on the template's frame: Metal1 rails 0.44 um wide on y = 0 and 3.78 um, the NWell band from 1.75 to 4.17 um, the pSD bands, and a tie strip under each rail with one contact at the centre of each site. These figures are read from the kit into build/template.json, each with the file it came from. One exception is made on purpose. A pSD band that extends the template's 0.07 um past each side of a one-site cell covers 0.62 by 0.36 um, or 0.223 um2, which misses the kit's rule pSD.k (0.25 um2), so the frame widens such a band to 0.11 um past each side. A neighbour's band covers the extra width in a row.

## 4 Logic cells

A logic cell is one P row over one N row. Its generator lists the diffusion and gate columns from left to right, or the adders' sub-gates in order, and glean/place.py places them at the rule pitch (0.51 um between contacted diffusions), with each source and drain contact at the outer end of its diffusion. A device whose width or length is off the 5 nm grid or below the kit's least is refused with the cell and the device named. A diffusion may be widened (a pad) so that its contacts lie within a branch's reach of a Metal2 track. The channel router in glean/route/ then wires the signal nets of the cell's description in the following steps.

1. Each net that spans more than one column gets a trunk on a Metal1 track of the template (0.84 to 2.94 um). A net in one column with no gate takes a Metal1 strap instead, and so does a pin in one column where no other trunk passes. The density of every column is compared with its free tracks before anything is drawn, and a column over capacity is an error that names it.
2. A net whose contact lies above another net's contact in the same column must take a higher track, and so must the P half of a split gate. A contact with no Metal2 track within a branch's reach must see no other trunk between it and its own, so its net is ordered against every trunk that passes its column.
3. A cycle of these constraints is broken by a dogleg at a middle column of a net, or by letting a column's top and bottom contacts branch to two different Metal2 tracks, or by laying a net wholly on Metal2 between two of its contacts (a piece), or by a Metal2 jumper between two parts of a net.
4. Where a cell allows it, a channel over capacity or with no assignment is relieved by Metal2 cuts, up to a count set by the generator: a bridge carries a net on Metal2 over a gap between its columns, or a piece carries it between two contacts. The cuts that leave the least overflow are tried first.
5. Tracks are assigned by a depth-first search that takes the nets in order of their left column and each net's tracks from the top down, so that its first answer is the left-edge one. Two nets share a track only where their least drawn ends (half a stub at a contact, half a pad at a gate) keep the Metal1 spacing. Where the generator asks for a sample of the first assignments found, those with the fewest stubs that would cross another trunk are drawn first.
6. A contact reaches its trunk by a Metal1 stub where the stub crosses no other net, and otherwise by a Metal2 branch on a Metal2 track within a jog, joined by Via1 at both ends. Each gate gets its contact pad on its net's trunk, shifted along x where it must clear another net.
7. Jumpers, bridges and pieces are drawn next, each as the cheapest path on Metal2 (vertical on Metal2 tracks, horizontal over the channel or on a lane) or, where Metal2 is taken, on Metal1 along its tracks. A cell with Metal2 cuts has two lanes, Metal2 heights at 0.455 and 3.325 um whose wires keep exactly the 0.355 um of rule T9 from the rails' centre lines (derived from the rule values, and checked by hand in tests/test_router.py). A branch's Via1 on a landing along x sits 0.455 um inside the lane where its cut still lies over the contact Metal1. Where neither form of a contact's Via1 would leave the lane wire the Metal2 spacing, the Via1 is raised past the lane, to 0.865 um over an N contact and 2.915 um under a P contact, with its landing and cap both along x and a Metal1 riser joining the landing to the contact where they do not meet. The flat cap keeps the Metal2 spacing from the lane and the landing keeps the Metal1 spacing from a trunk on the next track in (0.185 um). On each Metal2 track the forms that leave the lane room are tried first, raised where they must be, and a Via1 that blocks the lane is drawn only where every other form clashes. A cell without cuts has no lanes, and its Via1 stay on the contacts. A bridge's Via1 may sit anywhere on a part's trunk, and the trunk may run on past its last terminal by up to three Metal2 pitches to reach a free seat. Where a bridge finds no path, the bridges are taken up and drawn again with the failed one first, up to eight orders. Among cuts that leave the same overflow, those that stack fewer bridges longer than two Metal2 pitches over one column, beyond the two lanes, are tried first.
8. Each pin then gets an access point where a Metal2 track crosses its trunk or strap, clear of cell Metal2, and a trunk may run on by up to two Metal2 pitches to reach one.
9. Rule T7: a pin's Metal1 must hold, along one Metal1 track, a span with no cell Metal2 within the Metal2 spacing of a Via1 pad centred on the track, as wide as a half step of the platform's Metal2 grid, a Via1 Metal2 pad and two Metal2 spacings (0.21 + 0.20 + 2 x 0.21 = 0.83 um, which `Rules.pin_span` derives from the template and the platform's make_tracks.tcl). The span is taken only where the pin's Metal1 holds a whole landing's height. Where it is short, the pin is run along a track free of other nets' Metal1, by the least Metal1 that gives it the span. A pin that still falls short fails the track assignment, and the next one is tried.
10. Rule T9: no cell Metal2 lies within half the long side of a Via1 Metal2 pad plus the Metal2 spacing of a rail's centre line (0.145 + 0.21 = 0.355 um, which `Rules.rail_band` derives from the technology LEF's Via1 and the rule values), because the platform's power grid puts such a pad on the rail wherever a TopMetal1 stripe crosses it. The router holds a pad of that height, as wide as the cell, on each rail's centre line among its obstacles, so that no branch, bridge or piece is drawn into the band.
11. The drawn shapes are checked for rule T9, naming the closest Metal2 in the band, for Metal1, Metal2, Via1 and poly spacing between nets, for the least Metal1 and Metal2 areas and for rule T7.

A stub that fails teaches the assignment, which starts again: two trunks on one track that left a branch no room are kept apart, and a trunk that a stub would cross is ordered past it. The router gives up after a fixed count of track assignments, and the error names the first failure.

The router is a package with one module for each phase, and each module imports only those above it in the following table. glean/route/router.py holds `Router`, whose `prepare()` groups the nets, takes the straps and breaks the cycles, and whose `route()` runs the assignment loop above. What one phase finds is passed to the next as a value, and the router's effort (track assignments, search steps, Metal2 cuts, sorted assignments, bridge orders and a tolerant draw that counts what it leaves undrawn) is one `Settings` value that the generator passes in.

| module | phase |
|---|---|
| nets.py | errors, settings, terminals, trunks, the route and the parts of a cut net |
| geometry.py | distances, clash tests, the binned shape index, union areas and the channel's wire sizes |
| branches.py | a contact's Metal2 branches and the heights of its Via1 |
| channel.py | free tracks, straps, density and the vertical constraint graph |
| cuts.py | doglegs, jumpers, Metal2 bridges and pieces, overflow and stacking |
| assign.py | the track assignment search over the channel and its cuts |
| metal2.py | jumpers, bridges and pieces drawn as paths through the maze |
| pins.py | pin spans free of Metal2 (rule T7) and the wire that runs a pin to one |
| draw.py | stubs, branches, gate pads, pin access points and widened pins on one assignment |
| check.py | spacing, least areas and pin spans of what was drawn |
| router.py | step 1's straps, step 3's cycles and the assignment loop |

Each generator (cells/CELL.py, tests/cases/NAME.py) offers one `draw(template)` that returns the cell and prints nothing. `python3 -m glean.generate GENERATOR OUT` draws it, prints a row cell's density table, trunks, and Metal2 branches, jumpers, bridges and pieces, and writes the GDS with a fixed timestamp, so that a rebuild is byte for byte the same. `make` prints each drawn cell's area, its Metal2 length and the Metal2 tracks its Metal2 blocks, all read from the GDS (glean/measure.py). The template depends on the kit files it reads and on PDK_ROOT, so `make` rebuilds every view when the kit changes and fails when a kit file is missing.

## 5 Descriptions and views

Each cell has a description (cells/CELL.toml, and tests/cases/NAME.toml for a test case) that gives its ports in order with their direction and use, the function of each output as a Liberty expression, and the inputs that reach source or drain diffusion. glean/describe.py reads it, and a row cell's router takes its signal pins from it. `python3 -m glean.lef GDS SCHEMATIC DESCRIPTION OUT` writes the LEF with the directions and uses of the description. A pin's geometry is all the Metal1 of its net that touches its pin shapes, and only metal that no pin takes goes into OBS. The writer fails, naming the file that holds the fault, where the schematic's `.subckt` line and its `*.PININFO` line disagree, where the schematic and the description disagree on a port or a direction, or where an input's diffusion in the layout disagrees with the description.

## 6 Characterisation and models

Every cell is characterised on the netlist that `signoff extract signoff/glean.toml CELL` writes into build/extracted/, with the kit's ngspice models and OSDI set-up, at each corner of the locked limits (typ_1p20V_25C and slow_1p08V_125C). `python3 -m glean.characterise --limits signoff/glean.limits.toml cells/CELL.toml ...` writes build/lib/CORNER/glean.lib, and `python3 -m glean.verilog build/lib/typ_1p20V_25C/glean.lib build/verilog cells/CELL.toml ...` writes one behaviour model a cell from the typical Liberty. `make` runs both.

The method is summarised in the following table.

| item | how it is taken |
|---|---|
| grid | TIMING_DELAY_7x7ds1 and POWER_7x7ds1 of the kit's Liberty of the same corner (7 slews by 7 loads), with the kit's thresholds |
| input edge | a straight ramp whose 20 % to 80 % time is the table's slew, starting from the DC solution of the state before it |
| delay, slew | 50 % of the input to the last 50 % crossing of the output, and the output's last 20 % and 80 % crossings |
| side states | every state of the other inputs in which the input moves an output, each a timing group with `when`; a group without `when` takes, at each grid point and for each output edge, the slowest state's delay and that state's slew |
| time step | at most 10 ps, and at most 2 ps under a load below 10 fF, where the output's edge lasts tens of ps and a 10 ps step put its slew up to 2 ps high |
| end of a run | the input ramp is over, every output that moves lies within 0.5 % of VDD of its rail, and the currents of VDD and of the input are both below 1 uA; a run that reaches 50 ns past its ramp, or whose output does not start within 0.5 % of its rail, is an error |
| internal energy | the energy that VDD delivers, less VDD's leakage and the charge that VDD put on the load times VDD, shared equally by the outputs that move together (S and CO of glean_fa_1); the group without `when` holds the tables of the state whose rise and fall delays add up to the most over the grid |
| pin capacitance | charge over swing of the input's source at the lightest grid load, the mean over every slew and state, for each edge |
| leakage | the power that every source delivers in each static input state, and its mean |
| max_capacitance | the largest grid load at which every slew of the output stays within the grid |
| fill and decap | area, leakage, `dont_touch`, `dont_use`, and `is_filler_cell` or `is_decap_cell` (a cell with no signal pin and no device is a filler) |

Each input that reaches source or drain diffusion carries `glean_diffusion_input : true`, a pin attribute that the library declares with `define`. The energy that an input's source delivers is not in the tables, because Liberty has no place for it, so the internal energy of a state in which a diffusion input charges an internal node can be below zero (down to -1.6 fJ in glean_xor2_1's fall_power from A where B is high, at typ_1p20V_25C). A cell in which an input toggles no output in some state (glean_and2_1, for one) is refused for now, because the energy of such a toggle has no table here yet.

Each grid point of an input's rising and falling edge in one state is one transient, and all 98 of them run in one ngspice process, in its own folder under build/char/CORNER/CELL/. A pool of one worker a processor (`nproc`) runs the processes, each with one ngspice thread, the largest cells first, and prints a line as each cell is done at each corner. A run that fails, a measure that is missing or does not read as a number, or an output that does not settle stops the cell. Its runs not yet started are dropped, the message names the deck and the arc (the first in the plan's order where several fail), and no Liberty is written. The five cells at both corners took 391 s of the 594 s that `make test` took when `.ci/run` ran on two processors (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 701b416), and 130 s on eight (`make views` at the same commit). CI prints the time of its own run. Those two runs gave the same Liberty byte for byte. In `make test` on a clean clone, signoff's logic, liberty and arcs checks pass on every item of glean_tiehl, glean_xor2_1 and glean_fa_1 at both corners, and its rebuilt check finds lib/ and verilog/ equal to the views just built.

The Verilog models take their port order from the descriptions and their functions from the Liberty, and fail where the two disagree. Each `specify` path is one timing group of the Liberty, `if` for a group with `when` and `ifnone` for the one without, and its delays are cell_rise and cell_fall at the second slew and the second load of that group's tables.

glean_fill_1 and glean_decap_4 have no logic, so the decap bench (benches/decap.sp) measures the capacitance between the rails (small-signal at 1 MHz) and the leakage of both, beside sg13g2_decap_4 and sg13g2_fill_1 in the same run. Its rows bound glean_decap_4's capacitance at no less than the kit cell's and its leakage at no more, and glean_fill_1's leakage at 1 pW. The following table gives the figures of `signoff sim signoff/glean.toml decap` at each corner.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| glean_decap_4 capacitance | 26.4 fF | 25.2 fF |
| sg13g2_decap_4 capacitance | 18.0 fF | 17.2 fF |
| glean_decap_4 leakage | 653 pW | 159 pW |
| sg13g2_decap_4 leakage | 393 pW | 97.7 pW |
| glean_fill_1 capacitance | 0.060 fF | 0.060 fF |

glean_decap_4 therefore misses its leakage row, which is pending. Note that its capacitance falls to 11.3 fF at 1 GHz at typ, because each gate is held through the other device's channel, while the kit cell's stays at 18.0 fF.

## 7 Library-QA checks

The library-QA checks are product code in glean/qa/. Each gates every GLEAN cell in `make qa`, which `make test` runs, and writes its section of reports/qa_glean.md. The checks built so far are given in the following table, each with the planted fault that signoff's faults check applies to a copy of the project.

| check | what it measures | limit | planted fault |
|---|---|---|---|
| tracks (glean/qa/tracks.py) | the on-grid access points of each signal pin on the technology LEF's grid: crossings of a Metal1 and a Metal2 track where the Via1 Metal1 landing lies inside the pin's Metal1 and the Via1 Metal2 pad keeps the Metal2 spacing from cell Metal2 of other nets | at least 1 | tests/faults/tracks_pin_off_grid.patch moves glean_tiehl's pin H 0.005 um off the Metal2 track of its last on-grid access points |
| phases (glean/qa/phases.py and phases.tcl) | OpenROAD's `pin_access` on each signal pin, connected alone, with the cell placed at each of the 7 phases of the platform's 0.42 um Metal2 grid and in each orientation, on the platform's track file, configuration and technology LEF as shipped | access in all 28 placements | tests/faults/phases_window.patch moves one Metal2 branch of glean_fa_1 0.005 um into pin CO's last access window at phase 0 |
| rails (glean/qa/rails.py) | the width and centre of the band over which each rail's Metal1 covers the cell's whole prBoundary width, the rail's Metal1 pin shape and its label, and the least distance from cell Metal2 of any net to each rail's centre line (rule T9) | width and centre equal to the template's, pin shape and label present, and at least 0.355 um | tests/faults/rails_narrow.patch draws glean_fill_1's VDD rail 0.005 um narrow, and tests/faults/rails_metal2_band.patch moves the Metal2 of glean_fa_1 whose lower edge lies on the band's edge above VSS 0.005 um into the band |

A phase is counted in sites from the core origin that the platform's floorplan gives (x = 17.76 um for its core margin of 17.5 um), modulo 7. The phase set comes from the platform's make_tracks.tcl and the site width, and the check fails if the core origin is off the 0.06 um grid on which those 7 phases are the only ones. The runs, one OpenROAD process a pin, are spread over the processors. On two processors (`taskset -c 0,1 bash .ci/run` on a clean clone of commit c8ae46b) the phases check took 56.1 s for the 10 signal pins, signoff's faults check caught the four planted faults in 156 s, the characteriser took 483 s, and `make test` took 1051 s. `make qa-kit` runs the tracks and rails checks on every sg13g2_stdcell cell and writes reports/qa_kit.md, which lists the kit pins with no on-grid access point (37 of 282), the platform's track file against the technology LEF (Metal1 0.48 um and Metal2 0.42 um, where the LEF gives 0.42 um and 0.48 um) and the kit cells that miss a part of the rails check (none of 84). The one kit cell that holds Metal2, sg13g2_sdfbbp_1, keeps it 1.455 um from the VSS rail's centre line. The kit's findings gate nothing. The phases check is not run on the kit's cells.

The rails check takes the band of rule T9 from `Rules.rail_band`, the router's own derivation (half the long side of the Via1 Metal2 pad and the Metal2 spacing, 0.145 + 0.21 = 0.355 um), so that the check and the router cannot drift apart. A rail's width and centre are measured over the Metal1 that spans the cell's whole width, so a strap that joins the rail is not counted, and a rail that stops short of either edge of the cell fails. In `make qa` on the clean-clone CI run of c8ae46b (reports/qa_glean.md), the rails of every GLEAN cell are 0.44 um wide on y = 0 and 3.78 um, and glean_fa_1's Metal2 lies exactly 0.355 um from both centre lines.

Note that the phases check places each orientation on one row, so it tries 4 of the 8 heights at which a block's rows lie against the platform's Metal1 tracks. This stays open in signoff/pending.

## 8 Routed block

block/glean_block.v is a structural netlist, written by block/netlist.py, that uses every row cell drawn in a block placed and routed by OpenROAD. It holds a 16-bit ripple adder of glean_fa_1 whose first carry input is glean_tiehl's L, an XOR tree of glean_xor2_1 over the sum bits whose last gate takes H so that the parity output is odd, and sg13g2_dfrbp_1 flip-flops on every data port (clock clk, reset rst_n). glean_fill_1 and glean_decap_4 are the flow's fill cells. `make block` runs the OpenROAD flow scripts on it through glean/flow.py, which prints each stage as it starts and the flow's time, and then glean/block.py reads the flow's databases with OpenROAD and writes reports/block.md. signoff's routed check reads the final database and GDS that the [routed] entry of signoff/glean.toml names, and passes where the block uses every row cell as drawn and its GDS passes the kit's DRC and signoff's LVS.

block/config.mk sets the variables in the following table. Every other setting is the ihp-sg13g2 platform's as shipped, among them its track file, its power grid (pdn.tcl, with the TopMetal1 and TopMetal2 stripes and ring) and its tap script.

| variable | value | reason |
|---|---|---|
| ADDITIONAL_LEFS | build/lef/glean_*.lef | GLEAN's abstracts as just built |
| ADDITIONAL_TYP_LIBS | build/lib/typ_1p20V_25C/glean.lib | the platform builds its Liberty list from the typical corner's, so ADDITIONAL_LIBS alone would not be read |
| ADDITIONAL_GDS | build/gds/glean_*.gds | the cells' layout, merged into the block's GDS |
| VERILOG_FILES, SYNTH_NETLIST_FILES | block/glean_block.v | Yosys and the floorplan step's eliminate_dead_logic remove cells whose outputs drive nothing, and the structural netlist skips synthesis |
| FILL_CELLS | glean_decap_4 glean_fill_1 | GLEAN's fill and decap cells |
| CORE_UTILIZATION | 65 | the core is sized by utilisation |
| PLACE_DENSITY | 0.75 | the platform's 0.65 lies under the cells' share of the free area at this utilisation, which global placement then raises with the warning GPL-0302 (to 0.68 in the first placement and 0.72 after port buffering, in a run of the flow's `place` target with PLACE_DENSITY = 0.65 at commit c5c85ab) |
| PRE_FLOORPLAN_TCL | block/dont_touch.tcl | marks every datapath instance (named dp_*) dont_touch before floorplan |
| POST_PDN_TCL | block/under_stripe.tcl | fixes glean_fa_1 dp_fa_8 on the middle row, centred on the first TopMetal1 stripe inside the core |

Two hooks need a note. global_connect skips an instance marked dont_touch (warning ODB-0383), and the platform's pdn.tcl connects the supplies only after floorplan, so block/dont_touch.tcl first joins the VDD and VSS pins with the platform's own patterns and global_connect. Without this every GLEAN cell's supply pins stay on no net, which `tests/test_block.py` shows on the block's synthesised database. block/under_stripe.tcl fixes its adder (status FIRM) after the power grid is built and before global placement, so that the grid's via stacks land on the adder's rails, where rule T9 keeps its Metal2 clear.

`make block` fails where a drawn logic cell is missing from the first placement (3_1_place_gp_skip_io.odb), any drawn row cell from the final database (the fill cells are placed after routing), a GLEAN instance is not dont_touch, the core is not wider than the specification's 53.6 um for two TopMetal stripes, the core lacks a TopMetal1 stripe of either supply, no fixed glean_fa_1 lies under the whole width of a stripe, the utilisation at floorplan is under 65 %, or the detailed router ends with a violation. The report is written in each case. The platform's grid centres its first TopMetal1 stripe 13.6 um from the core's edge and the second half its 75.6 um pitch further, so the second stripe ends 52.5 um from the edge, which the report gives beside the limit. `tests/test_block.py` runs the same checks on the block as built, compares the utilisation, wire length, router iterations, antenna counts, stripes and track grids with the flow's figures, its log or a hand calculation, and simulates the committed netlists and the routed netlist (6_final.v) with Icarus Verilog over 306 vectors of a + b with odd parity.

`make block-kit` runs the same block with each glean_fa_1 replaced by two sg13g2_xor2_1, sg13g2_and2_1 and sg13g2_a21o_1 and each glean_xor2_1 by sg13g2_xor2_1 (block/kit_block.v, BLOCK_VARIANT=kit), and writes reports/block_kit.toml, whose figures reports/block.md sets beside GLEAN's. CI does not call it.

reports/block.md gives the figures of the last run of `make block` and of the kit block, each run named there. In the runs that it names (`make block` at commit b00c9b1 and `make block-kit` at commit c5c85ab), the GLEAN block's placed cells take 2.7 % more area than the kit block's, because glean_fa_1 is 32 sites wide against the kit composition's 28, and its detailed router ends after 4 iterations where the kit block's needs 19, with 3 % less wire. Four glean_fa_1 lie across a TopMetal1 stripe, dp_fa_8 fixed there and three put there by the placer. signoff's routed check in the clean-clone CI run of 0de261a on two processors finds every drawn row cell used as drawn and the GDS clean in the kit's DRC and in LVS, and fails only on the five cells not drawn yet, which stand in signoff/pending as `glean:routed:CELL`. In that run the flow took 236 s, and `make test` took 1365 s of a CI run of 22 min 53 s. The spare gates, the antenna cell, the XNOR, AND and OR gates and the metal-only repair of the plan's block wait for their cells.

## 9 Repository

The folders are listed in the following table.

| path | contents |
|---|---|
| glean/ | template reader, drawing primitives, row-cell frame, device placement, the adders' sub-gates, the generator driver, the description reader, LEF writer, the ngspice deck runner (spice.py), the kit Liberty reader (kitlib.py), the characteriser (characterise.py), the Liberty writer (liberty.py), the Verilog writer (verilog.py), the reader of the flow platform's track file and configuration (platform.py), the single-threaded OpenROAD runner that the phases check, the power grid probe and the block report share, with the strict reader of tagged output lines that the first two share (openroad.py), the flow runner (flow.py) and the block's checks and report (block.py, with block_facts.py, which runs inside OpenROAD) |
| glean/route/ | the channel router, one module a phase |
| glean/qa/ | the library-QA checks and the report that joins the checks' sections (report.py) |
| cells/ | one generator (CELL.py), one description (CELL.toml) and one schematic written apart from the layout (CELL.spice) for each cell |
| lef/, lib/, verilog/ | committed views: LEF, Liberty at each corner (lib/CORNER/glean.lib) and Verilog |
| benches/ | ngspice decks that signoff runs as [[bench]] entries (decap.sp) |
| signoff/ | glean.toml, the locked glean.limits.toml and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs the project writes, among them the test cases gdi_xor2 (the plain 2T GDI XOR), xor4t_out (the 4T XOR with its output on the pass network) and fa_design2 (the published 22-device Design 2 adder), which `make cases` draws and `signoff extract signoff/cases.toml` extracts into build/extracted/; tests/faults/ holds the planted faults |
| doc/ | design_review.rst, the project's table of review findings |
| reports/ | the probes' reports, the QA reports (qa_glean.md, qa_kit.md), the routed block's report (block.md) and the kit block's figures (block_kit.toml) |
| block/ | the routed block's netlists and their generator, its flow configuration, constraints and hooks |
| probes/ | short simulations that check a claim of the plan |
