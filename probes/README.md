# Probes

## 1 Purpose

A probe answers one question of the design review with the shortest simulation or search that can settle it. The simulating probes run on schematics, either a cell's schematic from the cells folder or a test form written inside the probe, fa_order.py runs the project's placement and channel router without simulating, and power_grid_rails.py runs OpenROAD on cell abstracts with the flow platform's power grid. They are not benches, and signoff does not run them.

Each simulating probe writes its decks and logs under build/probes/NAME/, with one folder and one single-threaded ngspice run for each deck. A pool of as many workers as the machine has processors runs the decks, one ngspice process each. Each probe writes a short report under reports/ that names the command which made its figures. A run that fails, a measure that fails, a result that cannot be read or a missing simulator or kit makes the probe exit non-zero with the name of the deck. A probe also exits non-zero when a simulated figure and its hand calculation differ by more than a factor of 2, or when a GLEAN cell misses a bound that the probe checks.

The corners are the tt and ss sections of the kit's cornerMOSlv.lib, at 1.20 V and 25 C and at 1.08 V and 125 C. A hand calculation is made at tt only.

## 2 Probes

The probes are listed in the following table.

| probe | question | cells | report |
|---|---|---|---|
| xor_diffusion_input.py | input load, static input disturbance and internal energy of the 4T full-swing XOR, whose inputs A and B reach diffusion, and the static-input excursion in every state at both corners | the unbuffered 6-device form and glean_xor2_1 | reports/probe_xor_diffusion_input.md |
| fa_inputs.py | logic of every node in every input state, and the static-input excursion in every state at both corners | glean_fa_1 | reports/probe_fa_inputs.md |
| fa_order.py | orders of an adder's sub-gates, each placed with branch pads and routed by the project's channel router, with no simulation | glean_fa_1, fa_design2 | reports/probe_fa_order_glean_fa_1.md, reports/probe_fa_order_fa_design2.md |
| power_grid_rails.py | spacing of the platform's power grid Via1 Metal2 pads from a cell's Metal2, with the cell placed under a TopMetal1 stripe on an R0 and an MX row, before and after rule T9 | glean_fa_1 (tests/cases/rails_fa_before.lef and build/lef/glean_fa_1.lef) | reports/probe_power_grid_rails.md |

The two simulating probes write deck headers, run their decks and read their logs with the library module glean/spice.py. Their other helpers (corners, cell reading, figures for hand calculations) are in common.py, which reads the sg13g2_inv_1 figures from the kit's typical Liberty with glean/kitlib.py.

## 3 Running

A probe needs ngspice on PATH and PDK_ROOT pointing at the folder that holds ihp-sg13g2. It is run from the repository root, for example `python3 probes/fa_inputs.py`.

Run times on two processors, measured with `taskset -c 0,1` in front of each command after the inverter figures moved to the kit's Liberty, are given in the following table. On the same machine the XOR probe took 12.7 s before that move, so reading the Liberty adds about a second.

| command | decks | time |
|---|---|---|
| `python3 probes/xor_diffusion_input.py` | 32 | 14 s |
| `python3 probes/fa_inputs.py` | 64 | 55 s |

power_grid_rails.py runs no deck. It needs openroad on PATH, FLOW_HOME pointing at the flow scripts, and build/template.json and build/lef/glean_fa_1.lef from `make`. It makes one single-threaded OpenROAD run for each abstract, each in its own folder under build/probes/power_grid_rails/, and exits non-zero where the abstract after rule T9 lies within the Metal2 spacing of a pad, or where the abstract before it does not. `taskset -c 0,1 python3 probes/power_grid_rails.py` took 1.9 to 2.5 s in three runs, so `make probes` runs it. `--report` rewrites its report.

fa_order.py runs one worker for each seed and takes about ten minutes a cell with eight workers (the time is in each report), so `make probes` and CI do not run it. It takes each adder's widths, start, pins and router settings from its generator, and its sub-gates from glean/subgates.py. Its best order for glean_fa_1 is the ORDER of cells/glean_fa_1.py, which tests/test_fa_density.py finds in the report and whose placement it checks on every run, and its best order for fa_design2 is the ORDER of tests/cases/fa_design2.py.
