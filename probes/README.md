# Probes

## 1 Purpose

A probe answers one question of the design review with the shortest simulation that can settle it. Probes run on schematics written inside the probe, before any layout exists, at one corner. They are not benches, and signoff does not run them.

Each probe writes its decks and logs under build/probes/NAME/, with one folder and one single-threaded ngspice run for each deck. It writes a short report under reports/ that names the command which made its figures. A run that fails, a measure that fails or a result that cannot be read makes the probe exit non-zero with the name of the deck.

## 2 Probes

The probes are listed in the following table.

| probe | question | report |
|---|---|---|
| xor_diffusion_input.py | input load, static input disturbance and internal energy of the 4T full-swing XOR, whose inputs A and B reach diffusion | reports/probe_xor_diffusion_input.md |

## 3 Running

A probe needs ngspice on PATH and PDK_ROOT pointing at the folder that holds ihp-sg13g2. It is run from the repository root, for example `python3 probes/xor_diffusion_input.py`.
