# GLEAN

GLEAN is a standard-cell library for IHP SG13G2 built around gate-diffusion-input (GDI) arithmetic cells, with library-QA checks for what the kit's DRC and LVS pass but a digital flow trips over. Every cell is generated from Python source on a template read from the kit, so the cells sit in the kit's 3.78 um rows and abut sg13g2_stdcell cells.

## 1 Commands

The library is built and tested with the two commands in the following table, run from the repository's root.

| command | what it does |
|---|---|
| `make` | reads the template from the kit and builds every view of the library from source into build/ |
| `make test` | builds, runs the unit tests and the probes, prints the open items of signoff/pending and ends with `signoff run signoff/glean.toml` |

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

Every cell is drawn on the template's frame: Metal1 rails 0.44 um wide on y = 0 and 3.78 um, the NWell band from 1.75 to 4.17 um, the pSD bands, and a tie strip under each rail with one contact at the centre of each site. These figures are read from the kit into build/template.json, each with the file it came from. One exception is made on purpose. A pSD band that extends the template's 0.07 um past each side of a one-site cell covers 0.62 by 0.36 um, or 0.223 um2, which misses the kit's rule pSD.k (0.25 um2), so the frame widens such a band to 0.11 um past each side. A neighbour's band covers the extra width in a row.

## 4 Repository

| path | contents |
|---|---|
| glean/ | template reader, drawing primitives, row-cell frame, LEF writer |
| cells/ | one generator (CELL.py) and one schematic written apart from the layout (CELL.spice) for each cell |
| lef/, verilog/ | committed views |
| signoff/ | glean.toml, the locked glean.limits.toml and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs the project writes |
| doc/ | design_review.rst, the project's table of review findings |
| probes/ | short simulations that check a claim of the plan |
