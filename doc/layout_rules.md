# Layout rules of the library

LVS and extraction accept a matched structure whose members sit in the wrong places, whose dummies are gone or whose guard ring was never drawn, as long as the netlist agrees. `finmatch.rules` therefore checks three rules of our own on every written layout: the members of each matched group share one centroid and stand in their intended area ratio, every row of the group is evenly spaced and ends in a dummy on a rail, and the group sits inside a closed tap ring of the right type. `make rules` runs them on every GDS in `build/gds/` and prints one line per violation, `CELL: message`. It exits non-zero when any cell fails or cannot be judged, and CI runs it after `make`.

## How a layout is read

The rules read the GDS alone. They never look at the primitive's instance list or at the device generator's records. The top cell is flattened and traced with KLayout's `LayoutToNetlist` on the layers that `finmatch/kit/sky130.py` lists by role (`TRACE`). Every cut joins the layers below it to the layer above, and a via3 over the MiM dielectric lands on the top plate, not on the metal3 plate under it. N+ tap joins its N-well and P+ tap joins the substrate, so a tap that ties a signal to the body shows as a short. Nets take their names from the pin labels, so a net without a label keeps KLayout's `$` name. Devices are recognised from the drawn layers.

| kind | recognised from | body used for the centroid | terminals in the rule file |
|---|---|---|---|
| NMOS | poly over diffusion in N+ implant outside the N-well | gate area | `g`, `sd` |
| PMOS | poly over diffusion in P+ implant inside the N-well | gate area | `g`, `sd` |
| resistor | poly under the resistor marker (66/13) | the marked body | `end` |
| MiM unit | dielectric over metal3 | plate overlap | `top`, `bottom` |

Source and drain form one terminal `sd`, because a MOS is symmetric and KLayout names them in no fixed order. Every finger is its own device. Poly over diffusion that is neither NMOS nor PMOS is reported. So is a net that carries two labels, which is a short, and a label that stands on two pieces of metal that are not joined, which is an open.

The layout must have a single top cell and a database unit of 1 nm. A GDS that cannot be read, a missing or garbled rule file, a rule file for another cell or an unknown kit stops the cell with a line of its own and counts as a failure.

## Rule files

The build writes `build/gds/<cell>.rules.json` beside each layout, from the groups that the primitive returns. It lists the matched groups under `groups`, each of two or more members, and under `guarded` the devices that need only a ring, such as the unit inside a ring cell. Each group names its members by net.

| key | meaning |
|---|---|
| `name` | the group's name in messages |
| `split` | the terminal whose net tells the members apart: `g`, `sd`, `end`, `top` or `bottom` |
| `members` | one net per member |
| `rails` | the nets that the group's dummies and ring may be on |
| `follow` | a member also takes every device in series with it through a net with no label |
| `only` | keeps the devices whose terminal is on the given net |
| `ratio` | the members' areas in whole numbers, equal when left empty |

A rule file that names no group, a matched group of one member, a member net, rail or `only` net that is not in the layout, a member that finds no device and a group that mixes device kinds all fail the cell.

| cells | group | split | members | rails | notes |
|---|---|---|---|---|---|
| `pair_*` | `pair` | `g` | `ga gb` | `b` | |
| `spair_*` | `pair` | `sd` | `da db` | `b` | the gate is shared, so the drains tell A from B |
| `mirror_*` | `mirror` | `sd` | `iref iout` | `b` | follows each cascode down through `xr` or `xo`, keeps the devices gated by `iref`, ratio 1 to m |
| `mirror_*` | `cascode` | `sd` | `iref iout` | `b` | keeps the devices gated by `vcas`, ratio 1 to m |
| `mim_*` | `array` | `top` | `c1t c2t` | `c1b c2b` | |
| `res_*` | `string` | `end` | `r1a r2a` | `b` | follows each chain through its joins to `r1b` and `r2b` |
| `ring_*` | `witness` (guarded) | `sd` | `d` | `vss` or `vdd` | only the ring is judged |

The mirror's two rows are judged as two groups. One group of whole stacks passes a mirror row of R R O O O O under a cascode row of O O O O R R, because the two rows' errors cancel, and `tests/test_rules.py` keeps that case with both rule files.

## Centroid and area

The area-weighted centroids of all members of a group must be equal in x and in y. Each body's twice-area and first moments come from its outline by the shoelace formula in integer nanometres, and two centroids are compared by cross-multiplying those integers, so no rounding enters. A displaced member moves its member's centroid by its displacement times its share of the member's area. One unit of `pair_m` moved by one 5 nm grid step moves A's centroid by 1.25 nm, which a tolerance of one grid step would miss. A violation prints the size of the difference.

    pair_m: centroid of ga and gb differ by 1.25 nm in x (group pair)

The members' total areas must stand exactly in the group's ratio. LVS compares each device with the schematic, but both are written from the same primitive, so a unit with a finger too many passes it. A member device whose source and drain, or whose two heads, sit on one net is reported as shorted.

## Dummies

The members of a group are sorted into rows by the overlap of their bodies in y, and within a row into units, the fingers whose diffusion touches. The units of a row must be evenly spaced to the nanometre, so an empty slot or one unit moved apart from its neighbours fails even where the centroids still agree. At each end of every row, the nearest device of the same kind that belongs to no member and overlaps the row is the dummy. It must cover at least half the row across, lie no farther from the end unit than the units lie from each other, and have every terminal on one and the same rail of the group. A MiM array is checked the same way along its columns, and at its four corners, so its whole ring of dummy units is judged.

A MOS whose gate is on one of the group's rails never conducts, so it is taken out of the member that its diffusion put it in and judged as a dummy. A dummy whose diffusion is joined to a member's drain therefore prints its own line, and the centroid and area of that member stay those of its conducting devices. A dummy on a net that belongs to the devices of exactly one member names that member.

    mirror_m: no dummy at the right end of the row at y = 6.66 um of group cascode
    res_m: dummy at the right end of the row at y = 0 um of group string is tied to net r1b of member r1a by its head
    spair_m: dummy at the left end of the row at y = -4.29 um of group pair is tied to net db of member db by its diffusion
    pair_m: dummy at the left end of the row at y = 3 um of group pair has its gate on no rail
    pair_m: the units of the row at y = 3 um of group pair are not evenly spaced, gaps of 270 to 275 nm

The MiM array's dummies are tied to its bottom-plate nets, which are signal pins of the sign-off cells. The rule file names `c1b` and `c2b` as the array's rails. In the COA both capacitors run from A and B to `vss`, so the array's rail there is `vss`. This is how case P3 of `doc/design_review.rst` is judged. A group whose bulk is not a supply, such as the COA's common-mode amplifier with its well at `es`, names that net as its rail in the same way.

## Guard ring

Tap is sorted into four kinds: P+ in the substrate, N+ in an N-well, P+ in an N-well and N+ in the substrate. An NMOS or resistor group needs a P+ ring in the substrate and a PMOS group an N+ ring in an N-well. The group's members and its end dummies, with their diffusion, heads or plates, must lie wholly within one closed tap polygon of that kind and clear of its tap, so a bar of tap across the ring still counts. The ring's net must be one of the group's rails, and every PMOS device of the group must sit in the N-well that the ring ties. The tap is merged with kissing corners kept apart, so two pieces of tap that meet at a single vertex do not close a ring. A ring that is closed is one polygon joined along edges, so it is also in one piece.

| what is found | line |
|---|---|
| no closed ring of the right kind and no tap of that kind within 5 um | `guard ring missing around group pair` |
| tap of the right kind within 5 um that does not enclose the group | `guard ring around group pair is not closed` |
| a closed ring of another kind around the group | `guard ring of group pair is P+ in the substrate, where PMOS needs N+ in an N-well` |
| the right ring on a net that is not a rail | `guard ring of group pair is on net b, which is no rail` |
| PMOS devices in a well that the ring does not tie | `20 of the 20 devices of group pair sit in an N-well that is not its ring's` |

A MiM array has no junction in the substrate, so no tap ring is asked of it. Its ring is its ring of dummy units.

## Cases

Each case is a patch of a copy of the library in `tests/cases/rules/`, and `tests/test_rules.py` builds the one cell with it (a `coa_` cell with `designs/coa/groups.py`) and asks for its line. The displaced cases check the printed difference against the area share worked out by hand, and the scrambled ones against whole pitches.

| case | cell | line asked for |
|---|---|---|
| `pair_displaced` | `pair_m`, `spair_m` | centroid differs by 1.25 nm in x |
| `pair_scrambled` (AAAB over BBBA) | `pair_m`, `spair_m` | centroid differs by 3000 and 4290 nm in y, the rows' centre lines |
| `mirror_displaced` | `mirror_m` | centroid differs by 2.5 nm in y, mirror row only |
| `mirror_scrambled` (R R O O O O) | `mirror_m` | centroid differs by 9420 nm in x in both rows |
| `mirror_rows_cancel` (R R O O O O under O O O O R R) | `mirror_m` | centroid differs by 9420 nm in x in both rows |
| `mim_displaced` | `mim_m` | centroid differs by 0.625 nm in x |
| `mim_scrambled` (C1 left, C2 right) | `mim_m` | centroid differs by 31960 nm in x |
| `res_displaced` | `res_m` | centroid differs by 1.25 nm in x |
| `res_scrambled` (R1 left, R2 right) | `res_m` | centroid differs by 4680 nm in x |
| `array_displaced` | `coa_cmin` | centroid differs by 1.25 nm in x (one unit of 2 of `mea`'s 8 fingers) |
| `array_scrambled` (`mea` in the lower row, `meb` in the upper) | `coa_cmin` | centroid differs by 6090 nm in y, one row pitch |
| `ring_open` (right side left out) | `pair_m` | ring not closed |
| `ring_wrong_type` (P+ ring) | `pair_pmos_m` | P+ in the substrate where PMOS needs N+ in an N-well |
| `res_dummy_on_signal` | `res_m` | dummy tied to `r1b` |
| `mirror_dummy_missing` | `mirror_m` | no dummy at the right end of the cascode row |
| `pair_dummy_floating` | `pair_m` | dummy on no rail |
| `mim_dummy_missing` | `mim_m` | no dummy at the left end of the lowest active row |
| `pair_spread` (two A units 5 nm apart from their neighbours) | `pair_m` | gaps of 270 to 275 nm, centroids still equal |
| `pair_row_gap` (an empty slot in the middle of each row) | `pair_m` | gaps of 270 to 8270 nm |
| `pair_dummy_off_row` (dummies 0.95 um off their rows) | `pair_m` | the nearest device covers 50 nm of 1000 nm |
| `pair_small_dummies` (dummies of 0.42 by 0.15 um) | `pair_m` | the nearest device covers 420 nm of 1000 nm |
| `pmos_well_apart` (the ring's N-well a band under its tap) | `pair_pmos_m` | all 20 devices in a well that is not the ring's |

`tests/cases/rules/edits.toml` holds edits of a built cell. A P+ tap inside the ring tied by li to `s` must print `nets b and s are shorted`, a cut dummy tie with a label `b` on the cut-off side must report the open label, metal1 over one of R1's segments must report the shorted member, and a bar of tap across the ring of `pair_m` must still pass. With the tap and its contacts cut out of the upper left corner of the ring of `pair_m`, the left and top sides meet at one vertex while li and metal1 stay whole, and the ring must be reported as not closed. The lower left dummy of `spair_m` with one diffusion column taken off its tie to `b` and joined by li to the drain column of `db` must be reported as tied to net `db` of member `db`.

The fault `ring_missing` of `signoff/prims_sky130.toml` (`tests/faults/ring_missing.patch`) builds `pair_m` without the tap of its ring, and `make rules` must print `guard ring missing`. The test file also covers the inputs that cannot be judged, the arithmetic of the moments against hand values, the area ratio of `mirror_m` (4 and 8 um2 for its reference and output units), the choice of the nearest dummy with the candidates in both orders, a dummy 5 nm past the row's spacing, a dummy across two rails, a MOS gated by a rail or by another net at either end of a row, ring sides that share a 1 nm edge, meet at one vertex or stand 1 nm apart, and the 5 um boundary between an open ring and a missing one.

Three cases are judged wrongly and stay in the tests as listed misses, marked so that they run and must still miss:

| case | what happens |
|---|---|
| `ring_metal_cut` (li and metal1 of a ring's top side cut for 200 nm, tap whole) | passes, because only the tap is judged and the metal is one net the other way round |
| `res_inner_label` (a label `r1_1` on R1's first join) | fails a clean string, because `follow` stops at every labelled net and R1's chain is cut there |
| `turned` in `edits.toml` (`pair_m` turned by 90 degrees) | fails a clean pair, because rows are searched along x only |

## What the rules cannot see

- Only first moments are compared. Patterns whose second-order gradient errors differ pass when they are evenly spaced.
- The direction of current in each finger is not compared, nor the routing. The routing's symmetry is left to the primitive benches after extraction.
- A dummy must cover half its row across, but its length along the row is not compared with the units'.
- Only a MOS is known as a dummy by its gate. A resistor or MiM dummy on a member's own net is taken into that member like any of its devices.
- Only the tap of a ring is judged. Its contacts and metal are not (case `ring_metal_cut`).
- A net is named only by a label. In a block, a group whose member nets carry no label must be labelled or reached with `follow`, and a label on an inner net of a chain cuts it (case `res_inner_label`).
- Rows run along x. The library places cells in R0, MX, MY and R180 only, and a cell turned by 90 degrees fails (case `turned`).
- The SG13G2 kit has no `TRACE` table yet, so its cells cannot be judged.
