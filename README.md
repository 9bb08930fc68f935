# GLEAN

GLEAN is a standard-cell library for IHP SG13G2 built around gate-diffusion-input (GDI) arithmetic cells, with library-QA checks for what the kit's DRC and LVS pass but a digital flow trips over. Every cell is generated from Python source on a template read from the kit, so the cells sit in the kit's 3.78 um rows and abut sg13g2_stdcell cells.

## 1 Commands

The library is built and tested with the two commands in the following table, run from the repository's root.

| command | what it does |
|---|---|
| `make` | reads the template from the kit and builds every view of the library from source into build/ |
| `make test` | builds, runs the unit tests and the probes, draws and extracts the test cases, prints the open items of signoff/pending and ends with `signoff run signoff/glean.toml` |

`make views` copies the views just built into the committed folders (lef/). CI runs `bash .ci/run`, which installs what the project uses and calls `make test`.

## 2 Tools

The project needs the tools in the following table on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, originality, models and specification rows |
| IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | the template, the DRC deck and the device models |
| KLayout with its Python module, gdstk, pytest, GNU make | layout, abstracts and tests (.ci/run installs the Python packages) |
| ngspice | the probes |

Only the last line of `signoff run` says whether the library is signed off, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints on every run.

## 3 Cells drawn

The cells drawn so far are listed in the following table. Every other cell of the first release is listed in signoff/glean.toml and stays open in signoff/pending until it is drawn.

| cell | function | sites | devices |
|---|---|---|---|
| glean_fill_1 | rails, wells and ties | 1 | none |
| glean_decap_4 | capacitance between the rails, each gate held through the other device's channel | 4 | 2 |
| glean_tiehl | H = 1 and L = 0 from a cross-coupled pair | 4 | 2 |
| glean_xor2_1 | X = A ^ B from a 4T full-swing XNOR core, the B_N inverter and an output inverter | 7 | 8 |

glean_fa_1 is placed (28 devices at the rule pitch, 25 sites) but not yet routed and drawn. `make` prints its channel density by column, and every column fits the free Metal1 tracks (at most 5 trunks where 5 tracks are free). The order of its sub-gates was found by the search `python3 probes/fa_order.py`, whose report is reports/probe_fa_order.md.

Every cell is drawn on the template's frame: Metal1 rails 0.44 um wide on y = 0 and 3.78 um, the NWell band from 1.75 to 4.17 um, the pSD bands, and a tie strip under each rail with one contact at the centre of each site. These figures are read from the kit into build/template.json, each with the file it came from. One exception is made on purpose. A pSD band that extends the template's 0.07 um past each side of a one-site cell covers 0.62 by 0.36 um, or 0.223 um2, which misses the kit's rule pSD.k (0.25 um2), so the frame widens such a band to 0.11 um past each side. A neighbour's band covers the extra width in a row.

## 4 Logic cells

A logic cell is one P row over one N row. Its generator lists the diffusion and gate columns from left to right, and glean/place.py places them at the rule pitch (0.51 um between contacted diffusions), with each source and drain contact at the outer end of its diffusion. The channel router in glean/router.py then wires the signal nets in the following steps.

1. Each net that spans more than one column gets a trunk on a Metal1 track of the template (0.84 to 2.94 um). The density of every column is compared with its free tracks before anything is drawn, and a column over capacity is an error that names it.
2. Tracks are assigned by the left-edge algorithm from the top track down. A net whose contact lies above another net's contact in the same column must take a higher track, and so must the P half of a split gate. A cycle of such constraints is broken by a dogleg at a middle column.
3. A contact reaches its trunk by a Metal1 stub where the stub crosses no other net, and otherwise by a Metal2 branch on the nearest Metal2 track, joined by Via1 at both ends.
4. Each gate gets its contact pad on its net's trunk, shifted along x where it must clear another net.
5. Each pin gets an access point where a Metal2 track crosses its trunk and no cell Metal2 lies within the Metal2 spacing.
6. The drawn shapes are checked for Metal1, Metal2, Via1 and poly spacing between nets and for the least Metal1 and Metal2 areas.

Where a step fails, the next priority order of the nets is tried, up to 720 orders, and the error names the first failure. The generator prints the density table, the trunks, the Metal2 branches and the cell's Metal2 length.

## 5 Repository

The folders are listed in the following table.

| path | contents |
|---|---|
| glean/ | template reader, drawing primitives, row-cell frame, device placement, channel router, LEF writer |
| cells/ | one generator (CELL.py) and one schematic written apart from the layout (CELL.spice) for each cell |
| lef/, verilog/ | committed views |
| signoff/ | glean.toml, the locked glean.limits.toml and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs the project writes, among them the test cases gdi_xor2 (the plain 2T GDI XOR) and xor4t_out (the 4T XOR with its output on the pass network), which `make cases` draws and `signoff extract signoff/cases.toml` extracts into build/extracted/ |
| doc/ | design_review.rst, the project's table of review findings |
| probes/ | short simulations that check a claim of the plan |
