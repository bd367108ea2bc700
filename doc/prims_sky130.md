# SKY130 primitives

## Pairs and guard rings

The first primitives are the two common-centroid pairs and the guard rings. Each pair places its units in two rows, ABBA over BAAB, with a one-finger dummy at each row end tied to the ring. The lower row is the upper one mirrored about the horizontal axis with A and B swapped, so every route of one half has an image in the other with the same length, layers and via count. Source and drain stubs drop on metal2 to metal3 tracks between the rows, gate stubs rise to tracks above and below the rows, and vertical metal2 joins at the sides tie each net's two tracks together, A's joins on the left and B's mirrored on the right.

The merged-source pair carries both halves' current in its source, so its two source tracks are the ones next to the axis and merge into one wide metal3 track across it, with the `s` pin at its centre. In the separate-source pair each source carries one half's current, so its tracks are twice as wide as the others and its side joins three times, with a row of via2 cuts at every crossing.

## Cascode mirror

The mirror is a low-voltage cascode mirror in two rows of equal units. The lower row holds the mirror devices and the row above it their cascodes, unit over unit in the same order. The two reference units R sit among the 2m output units O, each half of the row being O repeated ceil(m/2) times, R, then O repeated floor(m/2) times, and the other half its mirror image (O R R O for m = 1, O R O O R O for m = 2, O O R O O O O R O O for m = 4). Every row ends in a one-finger dummy with all terminals on the ring, and one ring surrounds both rows.

| pin | net |
|---|---|
| `iref` | reference input, drains of the reference cascodes and gates of the whole mirror row |
| `iout` | output, drains of the output cascodes |
| `vcas` | gates of the cascode row |
| `s` | sources of the mirror row |
| `b` | the ring and every body |

Each mirror unit's drain meets the sources of the cascode unit above it on a metal3 track between the rows, `xr` for the reference units and `xo` for the outputs. `vcas` is the track next to the cascode row, so the cascode gate stubs end above the mirror drain stubs at the same x. The mirror gates go down to a track below the row beside the wide source track, and a metal2 join over each end dummy ties that track to the `iref` track above the cascodes. The COA's PMOS mirrors have the same circuit, with `vcasp` on `vcas`.

## Common-centroid array

The array (`finmatch.primitives.array.common_centroid_array`) generalises the pair and the mirror row to any number of devices of one kind. Each member is one device with its own unit count and its own drain, gate and source nets, and every unit is the same request (width, length and fingers), so a member of 20 units is 20 equal units in parallel. The units fill `rows` rows of equal length. Half of each member's units are spread evenly over the first half of the cells in row order, and the second half of the array is the first turned by 180 degrees about the centre. Every member is therefore point-symmetric, and its centroid lies on the array's centre in whole nanometres. One member with an odd count may take the centre cell, which needs an odd number of rows and of columns. With `centroid=False` the members are placed one after another, for devices that cannot share a centroid (two one-unit diodes).

| net | where it runs |
|---|---|
| drains and sources of a row | metal3 tracks below the row, sources first and twice as wide |
| gates of a row | metal3 tracks above the row |
| every net | a metal2 join at each side, over the end dummies and beyond, with via2 arrays at its own tracks |
| the bulk net | the ring, every dummy, and a source net on the bulk through via1 onto the dummies' metal1 |

Every unit sits in R0 and reaches its tracks by one metal2 stub a column, as in the pair. Every row ends in a one-finger dummy with all terminals on the bulk net. A P+ ring for NMOS or an N+ ring in an N-well for PMOS surrounds the array, tied to the bulk net, which need not be a supply. The ring also runs a tap bar between every two rows, because units in the inner rows of a large array lie farther than 15 um from the outer ring (LU.2 in Magic's rules). The rule file names one group `array`, its members told apart by drain net and their areas in the ratio of their unit counts. A single member or a row without centroid is listed under `guarded`, so only its ring is judged.

## MiM capacitor array

The array places 10 um x 10 um units of `sky130_fd_pr__cap_mim_m3_1` with every dielectric on one grid of 15.98 um by 11.54 um. C1 and C2 fill size x size active units in a checkerboard, which for 2 x 2 is the diagonal pair. Each capacitor is point-symmetric about the centre of the array, so the two centroids coincide exactly. A closed ring of dummy units surrounds the active units, and every dummy has its top plate tied to its bottom plate by metal4. The dummies of the left half of the ring are on `c1b` and those of the right half on `c2b`, so each bottom net carries 2 (size + 1) dummies, placed as mirror images of the other net's. LVS drops them as shorted devices.

C1's units are placed as the generator draws them, with the bottom-plate strip on the right, and C2's are mirrored. Each top plate reaches a vertical metal4 lane through one stub, C1's lane in the gap left of its column and C2's in the gap right of it, so no two nets cross on one layer. C1's lanes rise to a metal4 bus above the array and C2's fall to one below. Each bottom plate drops through one column of 26 via2 cuts to a metal2 line that runs the full height of its column, and the lines meet a metal2 bus above (`c1b`) or below (`c2b`). Every lane, line and bus of one capacitor has the same length, layer and cut count as the other's, and only their direction differs. Metal3 carries only the plates. Magic's capm.11 rule (1.34 um from the dielectric to unrelated metal3) sets the row pitch.

The array holds no substrate device and none of its pins is a ring net, so it has no guard ring.

Two more patterns serve the COA. With `bottom="shared"` every bottom plate and every dummy is on one net `cb` (pins `c1t c2t cb`), so the whole dummy ring sits on the rail that `cb` is wired to. The two bottom buses are joined at the sides. The outermost line of each side runs on past the array to the other bus, which is drawn out to meet it, and the right join is the left one turned about the centre, so C1's and C2's routes keep equal length, layer and cut count. Each bus carries a `cb` label, and the layout rules report that label as standing on unjoined pieces if a join is cut. With `capacitors=1` every active unit is C1 (pins `c1t cb`) and the size can be any whole number from 1. Its units and dummies are all placed as drawn, with one lane a column and a single bottom bus above the array, and the rule file lists it under `guarded` because a matched group needs two members. Magic's full DRC found no error on the shared 6 x 6 and the single 1 x 1 array, and Magic's extraction matched the schematic in netgen for the shared 2 x 2 and 6 x 6 and the single 1 x 1 and 2 x 2.

## Resistor string

The resistor string places equal segments of `res_xhigh_po_0p69` in one row at the generator's own pitch of 1.17 um. R1 and R2 are interleaved ABBA repeated, with one dummy segment at each end. Each resistor's segments are joined in series head to head from left to right, so both chains start and end at a lower head, with `r1a` and `r2a` on the left and `r1b` and `r2b` on the right. The joins alternate above and below the row. They are drawn on metal1 alone, with no vias, as one horizontal track per join as wide as a head (0.59 um) with both heads drawn out to it. Where two joins overlap in x, the inner one takes the track next to the row and the outer one the track beyond it.

Each 2.85 um segment carries its urpm marker 0.2 um beyond its body, so at the poly pitch two markers stand 0.08 um apart, under the 0.84 um of urpm.2. Where the markers of two neighbours neither overlap nor keep that space, the string and the row fill the gap between them with urpm (the COA's `coa_rz`). The 0.69 um and 0.35 um segments' markers already overlap, and their cells are unchanged.

The model has a body terminal and the dummies need a rail, so the cell has a fifth pin `b`, the closed P+ ring around the row. It ties the body and both heads of each dummy.

With ABBA, R1 has one outer join more than R2 and one inner join fewer. That is 2.34 um more track and 1.46 um more stub, or 6.4 squares of metal1, which is 0.8 Ohm at 0.125 Ohm/sq at every size. Against 29, 58 and 116 kOhm per resistor this is 0.0028, 0.0014 and 0.0007 %, and Magic's extraction gives the same 0.805 Ohm between the two kinds of join.

Resistors that are not matched go into a row of their own (`resistor_row`), one segment each of its own length, such as the COA's four bias resistors. Both take a `kind`: `res` draws `res_xhigh_po` (2000 Ohm/sq) and `res_p` draws `res_high_po` (325 Ohm/sq) under the kit's `rpm` marker, which the COA uses for its bias row (`res_high_po_0p35`) and its nulling resistors (`res_high_po_2p85`) since the resistor revision of `doc/design_review.rst`. The bodies are centred on the row's axis at the widest generator pitch of the row (0.83 um at 0.35 um), with a dummy as long as its neighbour at each end and tied to the ring like the string's. Heads of one net on one side are joined by a metal1 track beyond every head it passes, a join that spans another takes the track outside it, and a head on the body net runs straight out to the ring. The caller orders the row, and a net on both an upper and a lower head, two joins that cross or a body head under a join is refused. Each net is labelled once on its first head and the body net on the ring. Lengths must be multiples of 10 nm, because the generator centres the body and draws 3555 nm as 3560 nm. The rule file holds no matched group, only a guarded group `row` whose members reach every resistor, so the rules check the ring around them. The COA row has no error in Magic's full DRC. One 0.5 um segment fails poly.1a on its own at 0.35 um and 0.69 um width, so the kit table's minimum length is 0.51 um.

## Sign-off cells

| cell | contents | pins |
|---|---|---|
| `pair_s`, `pair_m`, `pair_l` | merged-source pair, 2, 4 and 8 units per device | `da db ga gb s b` |
| `spair_s`, `spair_m`, `spair_l` | separate-source pair, 2, 4 and 8 units per device | `da db sa sb g b` |
| `pair_pmos_m`, `spair_pmos_m` | both pairs of `pfet_01v8` units in an N-well ring, 4 units per device | as above |
| `ring_p_s`, `ring_p_m`, `ring_p_l` | P+ ring around a 5, 10 and 20 um box, with one NMOS unit in the middle | `d g s vss` |
| `ring_n_s`, `ring_n_m`, `ring_n_l` | N+ ring in an N-well around the same boxes, with one PMOS unit | `d g s vdd` |
| `mirror_s`, `mirror_m`, `mirror_l` | NMOS cascode mirror, m = 1, 2 and 4 | `iref iout vcas s b` |
| `mirror_pmos_m` | PMOS cascode mirror in an N-well ring, m = 2 | `iref iout vcas s b` |
| `mim_s`, `mim_m`, `mim_l` | 2 x 2, 4 x 4 and 6 x 6 active units of 10 um x 10 um in a ring of dummy units | `c1t c1b c2t c2b` |
| `res_s`, `res_m`, `res_l` | resistor string of 4, 8 and 16 segments, half of them each resistor's | `r1a r1b r2a r2b b` |

A pair unit has two fingers of w = 1 um and l = 0.5 um, and a mirror unit two fingers of w = 1 um and l = 1 um. A PMOS mirror unit is twice as wide, so that its cascode stays in saturation at 1.62 V. A resistor segment is 0.69 um wide and 5 um long, 15.77 kOhm at tt and 0.1 V in an ngspice run of one segment on the kit's model. `signoff` refuses a schematic that holds no device, so each ring cell holds one unit whose body the ring ties. LVS then checks that tie, and the pair bench takes the NMOS unit of `ring_p_s` as its reference.

The schematic writer gives every finger its own line, as Magic extracts them. At the kit's ss and ff corners a unit written as one `nf=2` instance drew about 1.6 % more or less current than its two fingers, seen in the pair bench on the schematic before the change.

## Figures

From `signoff run signoff/prims_sky130.toml` at commit 2bea8cb on a clean build, which ended in SIGNOFF PASS in 24 s on 8 cores. DRC, LVS and extraction pass on all 24 cells, with wire resistance everywhere except the three MiM arrays, which keep capacitance only because Magic's resistance extraction can fail on cells with no MOS. The cut ring spacing fault fails DRC as it must.

The pair bench biases every finger from one diode-connected finger at 10 uA, holds the drains at the supply and compares each half's current with that many units of the reference drawn alone. Its limit of 1 % is a row of our own, since the locked table of the primitives has stretch rows only and `signoff` needs one binding row measured by a bench.

The mirror bench feeds 10 uA a unit into `iref`, biases `vcas` from an NMOS diode of a quarter of a finger's W/L at a unit's current, holds `iout` at half the supply and reads 100 |Iout/(m Iref) - 1|. The PMOS mirror runs at 5 uA a unit with its cascode gates on ground, and its figure `ratio_err_pmos_m_pct` is printed beside the rows. The MiM bench drives both top plates with equal 1 MHz sources and reads each capacitor's current in its own bottom plate. The resistor bench puts the same drop (vdd/18, 0.1 V at tt) across both chains with the `a` ends and the ring at 0 V.

| row | figure | worst corner | limit |
|---|---|---|---|
| `pair_current_s` | 0.064 % | `ff_cold` | 1 % |
| `pair_current_m` | 0.071 % | `ff_cold` | 1 % |
| `pair_current_l` | 0.097 % | `ff_cold` | 1 % |
| `spair_current_s` | 0.12 % | `ff_cold` | 1 % |
| `spair_current_m` | 0.19 % | `ff_cold` | 1 % |
| `spair_current_l` | 0.34 % | `ff_cold` | 1 % |
| `pair_offset_s` (stretch) | 0.0031 uV | `ff_cold` | 50 uV |
| `pair_offset_m` (stretch) | 0.0015 uV | `ff_cold` | 50 uV |
| `pair_offset_l` (stretch) | 0.00077 uV | `ff_cold` | 50 uV |
| `mirror_ratio_s` (stretch) | 0.059 % | `ff_cold` | 0.5 % |
| `mirror_ratio_m` (stretch) | 0.064 % | `ff_cold` | 0.5 % |
| `mirror_ratio_l` (stretch) | 0.066 % | `ff_cold` | 0.5 % |
| `cap_ratio_s` (stretch) | 0.031 % | `ff_cold` | 0.5 % |
| `cap_ratio_m` (stretch) | 0.0079 % | `ff_cold` | 0.5 % |
| `cap_ratio_l` (stretch) | 0.0035 % | `ff_cold` | 0.5 % |
| `res_ratio_s` (stretch) | 0.0030 % | `ff_cold` | 0.5 % |
| `res_ratio_m` (stretch) | 0.0015 % | `ff_cold` | 0.5 % |
| `res_ratio_l` (stretch) | 0.00075 % | `ff_cold` | 0.5 % |
| `array_copies` | 0.0023 % | `ff_cold` | 0.5 % |
| `array_outn` | 0.014 % | `ff_cold` | 0.5 % |
| `array_nbias` | 0.013 % | `ff_cold` | 0.5 % |

The array bench measures three of the COA's group cells after extraction, every drain held at one voltage so that only the layout shows. In `coa_copies` both gates hang on one diode finger at 1.25 uA, every drain sits at half the supply, and the figure is the worst of each copy against half of its side's M2 and of M2n against M2p. `coa_outn` takes 5 uA into each diode with the mirror drains held at the diode's voltage by a unity VCVS, and the figure is the worst of each mirror and copy against its own diode and of the n side's output mirror against the p side's. `coa_nbias` takes 10 uA into the reference diode, with the same hold, and compares the tail source with it and the two half-size bias devices with half of it. The three array rows are rows of our own at the mirror's 0.5 %, and their figures come from `signoff run` at cf271dd, which ended in SIGNOFF PASS in 43 s with all 52 cells.

The PMOS mirror reads 0.0065, 0.012 and 0.0043 % at tt, `ss_hot` and `ff_cold`. The NMOS mirrors read 0.033 % at tt on the schematic at every size, because the reference drain sits at one gate-source voltage and the output at half the supply, and the extraction adds what the wiring brings. The resistor figures are the 0.8 Ohm of metal by which R1 exceeds R2.

Every figure is systematic. Extraction models no gradient across the die, so a swapped placement that LVS accepts reads the same as the right one, and no row of the primitives draws random mismatch. The bench proofs show what the figures do catch: one finger more in a mirror's output reads 1/(4m) and in its reference 20 %, 3 Ohm in the source of the m = 4 mirror's outputs reads 0.22 % and 12 Ohm 0.98 %, and unequal capacitors or resistors read their ratio within 0.0005 %.

## History of the source routing

The first layout labelled every source at the end of a 280 nm side join. In that version `pair_l` lost 1.15 % of its current at `ff_cold`, over the row's limit, because all of its current entered at one end of a join, and `spair_l` lost 0.63 %. The merged pair's wide axis track brought `pair_l` to 0.097 %. The wide source joins brought `spair_l` to 0.40 % and the wide source tracks to 0.34 %. What remains is spread over the single via1 and via2 cuts of each source column's stub.

## Known weaknesses

- The library's own layout rules (centroid, dummies, closed ring) are not written yet, so nothing checks a displaced member, a scrambled order or a broken ring. Magic's substrate and well join the pieces of a broken ring electrically, so LVS does not see one either.
- The MiM dummies sit on `c1b` and `c2b`, which the plan's dummies rule does not count as a rail, and the array has no ring. Its extraction leaves the substrate on a floating node, with 131 fF to each bottom plate and 17 fF to each top plate in `mim_l`.
- The two capacitors of an array couple to each other. In `mim_l` the extraction gives 37.5 fF from `c1t` to `c2t` and 29.2 fF from each top plate to the other bottom plate, about 1 % and 0.8 % of a capacitor, because each lane runs 0.5 um beside the other capacitor's strips. The bench drives both top plates alike, so the first does not show in its figure, and the second adds to both capacitors alike.
- The resistor string's end pins sit on lower heads inside the ring on metal1 and have no metal2 access. Its joins run on metal1 against that layer's preferred direction.
- The mirror bench prints no saturation margin of its own. At `ss_hot` the PMOS output cascode has 0.34 V across it on the schematic.
- No bench measures the PMOS pairs yet. `signoff` checks their DRC, LVS and extraction only.
- The gate and drain joins are single 280 nm metal2 lines with one via2 cut at each track. That is enough for the gates and for drains in saturation, but not for a pair used as a switch.
