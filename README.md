# finmatch

finmatch is a Python library of matched analog layout primitives that draws the same structures on SKY130 and, later, on SG13G2. Devices come from each kit's own generator, and the library places them in matched patterns with dummies, routes them symmetrically, rings them with taps and writes a SPICE schematic beside every layout. Its first customer is a fully differential current operational amplifier, followed by a PTAT front end.

What is drawn today, on SKY130:

| primitive | function | pins |
|---|---|---|
| common-centroid pair | `finmatch.primitives.pair.common_centroid_pair(sources="merged")` | `da db ga gb s b` |
| common-centroid pair, separate sources | `common_centroid_pair(sources="separate")` | `da db sa sb g b` |
| guard ring | `finmatch.primitives.guard.guard_ring`, P+ in the substrate or N+ in an N-well | `vss` or `vdd` |
| interdigitated cascode mirror, ratio m | `finmatch.primitives.mirror.cascode_mirror` | `iref iout vcas s b` |
| common-centroid array of several devices | `finmatch.primitives.array.common_centroid_array` | each member's drain, gate and source net, and the bulk net |
| MiM capacitor array | `finmatch.primitives.mim.mim_array` | `c1t c1b c2t c2b`, or `c1t c2t cb` with shared bottom plates |
| poly resistor string | `finmatch.primitives.resistor.resistor_string` | `r1a r1b r2a r2b b` |
| poly resistor row, one segment each | `finmatch.primitives.resistor.resistor_row` | each resistor's head nets and the body net |

A pair has two rows, ABBA over BAAB, with one dummy finger at each row end tied to the ring. The lower row is the upper one mirrored with A and B swapped, so every net of one half has an image in the other half with the same length, layers and vias. The merged source of the first pair is one wide track across the axis. The mirror interleaves its two reference units among the 2m outputs (O R O O R O for m = 2) with the cascode row above in the same order. The MiM array is a checkerboard of C1 and C2 in a ring of dummy units, and the resistor string interleaves R1 and R2 as ABBA in one row with a dummy segment at each end. `doc/prims_sky130.md` describes each pattern and its sign-off figures.

Every layout is also judged by the library's own layout rules (`finmatch.rules`): the members of each matched group share one centroid to the nanometre, every row ends in a dummy on a rail, and each transistor or resistor group sits in a closed tap ring of the right type. `doc/layout_rules.md` says what each rule checks and what it cannot see.

The COA is sized and characterised on SKY130 at schematic level, over corners and mismatch (`designs/coa/`, notes in `doc/coa_sky130.md`). Each of its matched groups is drawn as a cell `coa_<group>` by one of these primitives (`designs/coa/groups.py`) and signed off in `prims_sky130`. `finmatch.block` places group cells in rows about a vertical axis and routes them on metal3 and metal4 tracks, with the two sides' nets as mirror images and crossing nets as checked pairs. `designs/coa/layout.py` holds the COA's floorplan as data and builds the block `coa`, which `signoff/coa_sky130.toml` judges through DRC, LVS and RC extraction, with every row simulated on the extracted netlist.

## Set-up

The project needs these tools, at the versions it is run with:

| tool | version | used for |
|---|---|---|
| Magic | 8.3.629 | the kit's device generators, and `signoff`'s extraction |
| ngspice | 45 | benches, gm/ID tables and sizing runs |
| KLayout | 0.30.8, and its Python module 0.30.12 | the layout rules, the pictures of the block, and reading layouts in the tests |
| Netgen | 1.5.321 | `signoff`'s LVS |
| `signoff` | 1.6c | the project's sign-off |
| SKY130 kit (`sky130A`) | as installed under `PDK_ROOT` | models in `libs.tech/combined`, Magic's technology and generators |

`signoff` judges every layout and schematic (DRC, LVS, extraction, the benches over corners and the planted faults). Only a run whose last line is `SIGNOFF PASS` is signed off.

    make            # installs the package if needed and builds every layout and schematic into build/, and prints the COA group cells' sizes
    make test       # the unit tests and the bench proofs
    make rules      # the library's layout rules on every layout in build/gds
    make picture    # pictures of the COA block from its GDS into build/ (part of make)

`make rules` reads the rule file that the build writes beside each layout (`build/gds/<cell>.rules.json`) and prints one line per violation. It runs on the KLayout module of `$PYTHON_EXE` where that is set, and of `python3` otherwise. `make signoff` runs `signoff run` on every configuration under `signoff/` and prints a table of their times. `signoff/pending` lists every row, cell and fault of the specification that is not met or not built yet, with its reason. `make sizing` sizes the COA again and rewrites `designs/coa/sky130.toml` and `doc/coa_sizing_sky130.md`. `make equations` evaluates the reference paper's Eqs. 3, 4 and 6 and the internal loop margins on the schematic and rewrites `doc/coa_equations.md` (about 2 minutes with `WORKERS=7`). All three files are committed. `python3 designs/coa/score.py` runs the `cm` bench on the schematic over 300 fresh mismatch seeds at the three sign-off corners and prints the worst samples against the `cmrr` row, and the worst Aid and the count under the `aid` row's limit. With `--netlist` and `--config signoff/coa_sky130.toml` it runs an extracted netlist with the sign-off solver options. It is a study outside CI, and `doc/coa_sky130.md` gives its last results. `python3 -m finmatch.extracted` writes a copy of an RC-extracted netlist with the resistors of chosen nets merged, the capacitors of chosen nets removed or the transistors' diffusion areas set to 0, and `designs/coa/parasitics.toml` runs the benches on such a copy, to find which parasitic moves a figure.

## Layout of the repository

| folder | holds |
|---|---|
| `finmatch/kit/` | layer numbers, rules and device names of each kit |
| `finmatch/device.py` | device cells drawn by the kit's generator, with their terminal maps |
| `finmatch/primitives/` | the matched structures |
| `finmatch/rules.py`, `finmatch/rulefile.py` | the layout rules and the rule files that name each cell's groups |
| `finmatch/block.py` | placement of group cells about an axis and routing between their pins |
| `finmatch/picture.py`, `finmatch/extracted.py` | pictures of a layout, and copies of an extracted netlist for parasitic studies |
| `designs/prims/` | the primitives' own sign-off cells |
| `designs/coa/` | the COA: topology, sizing code, size table, schematic writer, matched groups and their cells, the equations and loops studies, the mismatch score, the crossing corners, and the block's floorplan |
| `benches/` | ngspice benches run by `signoff` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, bench proofs, test cases and fault patches |
| `doc/` | design notes |
