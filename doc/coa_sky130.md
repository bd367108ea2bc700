# COA on SKY130

The COA turns a differential input current into a differential output current with a gain of about 70 dB. On each side the input device M1 (common gate at `vbcg`) and the source-grounded M2 form a local loop that holds the input node near 0.18 V, so the input resistance is a few ohms per side. NMOS copies of M2 at k = 0.5 carry the signal to the high-impedance nodes A and B. One copy feeds a PMOS diode whose cascoded mirror sources into the own side's node, and the other sinks from the opposite side's node, so differential currents add at A and B and common-mode currents cancel. Both copies work under a cascode at `vbcg`, so they share one drain voltage and the currents into A and B balance, and the common-mode loop's sinks carry only what the fixed sources put in. The gain pair M15/M16 turns V(A) and V(B) back into current. Its drains are folded through PMOS cascodes into NMOS diodes, and the output mirrors cross-couple so that a current into `inp` leaves `outp`.

We depart from the plan's circuit in five places, each written up with its review in `doc/design_review.rst`:

- A and B each carry a MiM capacitor of 32 units of 10 x 10 um (6.4 pF) to `vss` in series with a nulling resistor of 1.82 kOhm (two `res_high_po` segments of 2.85 x 6.74 um). The resistor sits between the node and the capacitor's top plate, so every bottom plate is at `vss` (case U5). A Miller capacitor to the gain-stage drain feeds the input current forward into the fold and leaves a gain floor near 0 dB (case C1).
- The common-mode loop senses the pair's common source node with a PMOS-input amplifier whose two loads are diodes. The sinks at A and B mirror the reference-side diode, so A and B hold the loop's only slow pole (case F1).
- The output of the tail's auxiliary amplifier carries one MiM unit (0.2 pF) to `vss`. Without it the tail's loop crosses over near 100 MHz with 9 to 18 degrees of margin (case L1).
- Bias levels come from poly resistors under or over diodes of the devices they bias, fed from the 10 uA reference.
- Every resistor is the p+ poly body `res_high_po` (325 Ohm/sq), whose model is a plain resistor, and not the plan's `res_xhigh_po`. That body's model turns negative above about 9 V per um, and a start-up transient that landed there ran away (case K1 and the section on start-up below).

The copies' PMOS mirror (L = 2 um) and the output mirrors (L = 3.66 um NMOS, 2.44 um PMOS, at gm/ID of 12) are long for CMRR under mismatch (case R4). The sizes come from `designs/coa/sizing.py`, which writes `designs/coa/sky130.toml`, and `designs/coa/schematic.py` writes the subcircuit from that table and `designs/coa/topology.py`. The budgets, the estimated pole list and the headroom table are in `doc/coa_sizing_sky130.md`, and the paper's equations against the benches in `doc/coa_equations.md`.

## Pins

| pin | function |
|---|---|
| `inp`, `inn` | differential current inputs, near 0.18 V, for a source of low capacitance (below) |
| `outp`, `outn` | differential current outputs |
| `iref` | 10 uA reference current into the block |
| `vdd`, `vss` | supply, 1.8 V nominal |

The benches drive `inp` and `inn` from ideal current sources. The M1 and M2 follower loop has little margin for capacitance at an input, and a source with a few picofarads from an input to `vss` (a pad, a sensor, a long line) makes it oscillate, so such a source needs a buffer in front of the inputs.

## Figures after RC extraction

From `signoff run signoff/coa_sky130.toml -j 6` on the files of commit 0ab5f54 (solver options `klu noopiter gminfactor=3 rshunt=1e12`), 2026-12-25, on the block's RC-extracted netlist, against `signoff sim signoff/coa_sky130.toml op ac cm noise psrr tran --schematic` at the same commit. `spec` took 1496 s, with six runs at a time and scores of CMRR under mismatch sharing the eight cores. DRC, LVS and extraction passed, every binding row was met, and no run's log held an error. The `rin`, `ring_space` and `ring_missing` faults were caught. The `cmrr` fault, which `signoff` gave one of the six run slots, passed its 60-minute time-out after 64 of its 90 runs, 51 of them under 70 dB. That, and the row `aid_mismatch` still listed in `signoff/pending` with nothing failing under it, made the verdict SIGNOFF FAIL. `scripts/signoff-all` gives each fault four slots, and the clean-clone CI run judges every fault. `ss_cold_slow` and `ff_hot_high` are corners of the project (The mend, below), judged by every row without corners of its own, and `cmrr_ff_hot` and `aid_mismatch` are the project's rows for the `cmrr` and `aid` limits on the mismatch samples. Each cell gives the extracted figure, then the schematic's.

| row | limit | tt | ss_hot | ff_cold | ss_cold_slow | ff_hot_high | margin after extraction |
|---|---|---|---|---|---|---|---|
| `aid` (dB) | at least 60 | 71.16 / 71.94 | 68.70 / 69.45 | 72.59 / 73.33 | 71.35 / 72.09 | 69.78 / 70.55 | 8.7 dB |
| `aid_mismatch` (dB), ours, 30 samples | at least 60 | 70.92 / 71.64 | 68.50 / 69.19 | 72.35 / 73.00 | | 69.59 / 70.29 | 8.5 dB |
| `pm` (deg) | at least 55 | 72.30 / 77.54 | 76.42 / 81.84 | 68.40 / 73.02 | 78.34 / 83.76 | 67.23 / 72.02 | 12.2 degrees |
| `rin` (Ohm) | at most 100 | 22.34 / 21.84 | 41.55 / 40.96 | 17.22 / 16.74 | 18.10 / 17.62 | 39.32 / 38.72 | a factor of 2.4 at `ss_hot` |
| `cmrr` (dB), 30 samples | at least 70 | 81.97 / 83.46 | 84.65 / 86.17 | 79.84 / 81.34 | | | 9.8 dB |
| `cmrr_ff_hot` (dB), ours, 30 samples | at least 70 | | | | | 85.01 / 86.57 | 15.0 dB |
| `noise` (pA/sqrt(Hz)) | at most 15 | 8.37 / 8.38 | 7.80 / 7.81 | 9.03 / 9.05 | 8.63 / 8.65 | 8.00 / 8.01 | 6.0 pA/sqrt(Hz) |
| `idd` (uA) | at most 250 | 183.7 / 184.0 | 183.1 / 183.3 | 186.3 / 186.6 | 174.0 / 174.3 | 191.6 / 191.9 | 58.4 uA |
| `servo` (uA), ours | at most 0.2 | 5.8e-5 / 1.9e-7 | 4.7e-5 / 2.2e-7 | 7.1e-5 / 1.6e-7 | 5.9e-5 / 1.9e-7 | 5.8e-5 / 1.8e-7 | |
| `servo_mismatch` (uA), ours, 30 samples | at most 3 | 0.45 / 0.52 | 0.36 / 0.43 | 0.53 / 0.62 | | | 2.5 uA |
| `start`, ours | at least 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | |
| `settle_dm` (%), ours | at most 1 | 5.0e-7 / 4.6e-5 | 5.7e-7 / 4.4e-5 | 7.0e-7 / 1.2e-4 | 5.9e-7 / 1.2e-5 | 7.0e-7 / 5.9e-6 | |
| `settle_bias` (%), ours | at most 1 | 2.3e-5 / 1.5e-3 | 1.9e-4 / 3.5e-4 | 4.0e-5 / 4.9e-4 | 6.0e-5 / 1.3e-4 | 2.1e-5 / 6.5e-4 | |
| `ugf` (MHz), stretch | at least 100 | 4.16 / 4.73 | 3.08 / 3.46 | 5.23 / 6.03 | 4.34 / 4.88 | 3.69 / 4.26 | missed |
| `psrr_vdd` (dB), stretch | at least 70 | 135.5 / 254 | 135.5 / 249 | 135.5 / 261 | 135.8 / 283 | 135.3 / 272 | 65.3 dB |
| `psrr_vss` (dB), stretch | at least 70 | 136.1 / 246 | 136.1 / 235 | 136.1 / 234 | 136.5 / 241 | 136.0 / 239 | 66.0 dB |
| `cmrr_conversion` (dB), stretch, 30 samples | at least 70 | 29.15 / 29.17 | 30.75 / 30.76 | 28.03 / 28.02 | | | missed |
| `width` x `height` (um), stretch | at most 60 each | 170.26 x 836.82 | | | | | missed |

The worst CMRR sample is 5 at every corner after extraction and 22 at `ff_cold` on the schematic: ngspice draws each instance's mismatch in netlist order, and the extracted netlist orders its devices otherwise, so the two columns are different populations of 30 samples. The extracted sides are no longer exact copies, so a supply step gives a differential output and the `psrr` rows read a real figure near 136 dB, where the schematic's figure is what is left of the arithmetic.

In an `op` of the `cm` bench's circuit on the schematic of 0ab5f54 at `ff_cold` without mismatch, a finger of the copy into the PMOS diode carries 1.2927 uA and one of the cross copy 1.2929 uA, and a finger of the common-mode sinks 1.271 uA against the fixed sources' 1.273 uA, so the error amplifier's input pair shares its tail nearly evenly (`mea` 0.152 and `meb` 0.173 uA a finger). Every mismatch sample of the `cm` bench is held to the `aid` limit by the row `aid_mismatch`, because a sample whose common-mode loop runs out of range keeps its common-mode cancellation and would pass `cmrr`.

### The phase margin after extraction

At 1faaf1c the block with 18 MiM units a side read 52.50 degrees at `ff_hot_high` and 52.81 at `ff_cold` after extraction, 7.1 to 8.3 degrees under its schematic, and the capacitors of the fold and output mirror nodes (`d`, `f`, `q`) took 7.3 of the 7.1 degrees lost at `ff_cold`. The row was mended in two steps, layout first.

1. The gain pair moved from the common-mode rows up under `foldsource`, so that `fp` and `fn` run 34 um in place of 219 um and no longer beside B. Their capacitance fell from 84.4 and 69.9 fF to 49.5 and 44.8 fF, and their coupling to B from 24.2 to 4.2 fF. The extracted `ac` bench then read 53.15 degrees at `ff_cold` and 52.91 at `ff_hot_high`, 0.34 and 0.41 degrees more. The capacitance of `d` and `q` lies inside the output mirror cells (`dp` has 28 um of route and 94 fF), so no change of routes could give the rest.
2. `designs/coa/sizing.py` now sizes the capacitor for 60 degrees in its estimate plus 8.3 degrees, the most that extraction took at 1faaf1c (`EXTRACTION_LOSS`). The fewest units a side that fill a square array and hold 68.3 degrees are 32 (6.4 pF), the next square after 18. Rz stays at 1.82 kOhm, bound by the gain floor. The wider array moved the supply columns to x = +-80 and +-83 um and `ct` into a row of its own (Layout, below).

With 32 units a side the output mirrors were then given 1.5 times their gate area for CMRR (CMRR under mismatch, below), which costs 4.5 to 5.6 degrees on the schematic, and the cascode under the copy into the PMOS diode 1.0 to 1.6 degrees more (schematics of 1ad51bc and 0ab5f54). The `ac` bench of the present block, extracted at 0ab5f54, against its schematic:

| corner | Aid (dB) | margin (deg) | unity gain (MHz) | Rin (Ohm) |
|---|---|---|---|---|
| tt | 71.16 / 71.94 | 72.30 / 77.54 | 4.16 / 4.73 (-12.1 %) | 22.34 / 21.84 |
| ss_hot | 68.70 / 69.45 | 76.42 / 81.84 | 3.08 / 3.46 (-11.0 %) | 41.55 / 40.96 |
| ff_cold | 72.59 / 73.33 | 68.40 / 73.02 | 5.23 / 6.03 (-13.3 %) | 17.22 / 16.74 |
| ss_cold_slow | 71.35 / 72.09 | 78.34 / 83.76 | 4.34 / 4.88 (-11.0 %) | 18.10 / 17.62 |
| ff_hot_high | 69.78 / 70.55 | 67.23 / 72.02 | 3.69 / 4.26 (-13.4 %) | 39.32 / 38.72 |

The larger capacitor at A lowers the pole there, so Aid at 1 kHz keeps 8.7 dB over its row. The margin holds the row by 12.2 degrees after extraction, and the extraction takes 4.6 to 5.4 degrees of it. Aid moves by at most 0.78 dB and Rin by at most 2.9 %. The margin and the unity-gain frequency move further, and the cause of each was found by running the `ac` bench on copies of the extracted netlist with one kind of parasitic taken out (`python3 -m finmatch.extracted` with `designs/coa/parasitics.toml`). Those copies were made from the netlist that the sign-off run of 1ad51bc extracted, before the copies' second cascode, and the copy as extracted read that run's `ac` figures to the printed digit:

| copy of the extracted netlist | margin, tt / ss_hot / ff_cold (deg) | unity gain, tt / ss_hot / ff_cold (MHz) |
|---|---|---|
| as extracted | 73.83 / 78.01 / 69.74 | 4.35 / 3.19 / 5.54 |
| every resistor, every capacitor and every diffusion area taken out | 78.84 / 83.15 / 74.17 | 4.94 / 3.57 / 6.38 |
| every capacitor taken out | 79.04 / 83.20 / 74.54 | 4.93 / 3.57 / 6.38 |
| capacitors of `dp`, `dn`, `fp`, `fn`, `qp`, `qn` taken out | 78.49 / 82.26 / 74.57 | 4.41 / 3.23 / 5.64 |
| capacitors of `a` and `b` taken out | 74.28 / 78.51 / 70.06 | 4.49 / 3.28 / 5.74 |
| capacitors of `zp` and `zn` taken out | 71.01 / 75.77 / 66.33 | 4.66 / 3.40 / 5.99 |

The copy with every parasitic taken out reads the schematic's figures exactly, so the comparison is sound, and the copy without capacitors reads within 0.4 degrees and 0.1 % of the schematic. The capacitors of the fold and output mirror nodes give back 4.7, 4.3 and 4.8 of the 5.0, 5.1 and 4.4 degrees lost at tt, `ss_hot` and `ff_cold`, as at 1faaf1c. The unity-gain frequency falls with the capacitance in parallel with the compensation branches: taking out the capacitors of `zp` and `zn` raises it by 0.31, 0.21 and 0.45 MHz, and those of `a` and `b` by 0.14, 0.10 and 0.20 MHz, together 0.46 of the 0.59 MHz lost at tt and 0.65 of 0.84 MHz at `ff_cold`. Those capacitors also hold margin, and without the top-plate nets' capacitors it falls by 2.2 to 3.4 degrees. Rin rises by 0.48 Ohm at `ff_cold`, which the metal in the input and follower loop explains; the copy without capacitors still reads 17.21 Ohm, so it is resistance and not capacitance. These copies were run at tt, `ss_hot` and `ff_cold` only, because `designs/coa/parasitics.toml` includes the locked corners and not the project's.

### `settle_bias` and the `tran` runs on the extracted block

This section and the next were run on the block before the resistor revision, with `res_xhigh_po` bodies and the earlier Rz, and on the earlier extraction.

The `tran` bench was run at `ss_hot` with `signoff sim designs/coa/parasitics.toml tran --corner ss_hot --schematic -D variant=NAME` at commit 1d9f90e, on copies of a netlist that `signoff run signoff/coa_sky130.toml --only pex` extracted at that commit, with the options `klu noopiter gminfactor=3`:

| copy of the extracted netlist | `settle_bias` (%) | `vdd` step, at A / B / tail (%) | run time (s) |
|---|---|---|---|
| as extracted | 2.69 | 2.69 / 2.17 / 2.43 | 895 |
| diffusion areas and perimeters set to 0 | 3.59 | 3.59 / 2.51 / 2.69 | 1178 |
| `vss` and `vdd` resistors merged | 0.69 | 0.64 / 0.55 / 0.50 | 56 |
| every resistor merged | 0.003 | 0.003 / 0.002 / 0.003 | 6 |
| every capacitor taken out | no figure | | |

The run times were taken with five runs sharing eight cores. The copy without capacitors stopped on the `res_xhigh_po` body overflow (`2.97e+179, 2 out of range for ^`), which is case 3 of issue 22 in kind.

The copy as extracted reads 2.69 % with `gminfactor=3`, where the sign-off run above, without that option, read 8.03 %. A copy of that run's deck that writes the deviations of A, B and the tail from the final operating point shows that the nodes move by 2.5 mV (A and B) and 2.0 mV (tail) at the step and come within 0.03 mV of the final value 1 us later. For the next 9 us, to the end of the span, they wander between -0.08 and +0.05 mV with no trend, so there is no slow tail that a parasitic pole would leave. The same deck with the relative tolerance at 1e-4 reads 0.99 % at A, 0.83 % at B and 0.93 % at the tail, and at 1e-5 0.41, 0.32 and 0.37 %, with the same excursion. Those two runs took 51 and 135 minutes on one core each, beside other runs, against 15 minutes at the default.

The figure also moved between two extractions of one layout. Magic's extracted netlist of the block came out with other node numbers and another order of its resistors under the empty HOME of CI than in a working checkout, from the same GDS: `signoff run signoff/coa_sky130.toml --only pex` at 07ebcd1 gave one netlist twice with HOME set and another with an empty HOME, whatever the folder. What in the environment moves it was not found. On the netlist of the clean-clone CI run at 0332c87 the `tran` bench read 0.33 % at `ss_hot` and ran past its 30-minute time-out at tt and `ff_cold`. On the netlist above it stopped at `ff_cold` after 11.3 us with too small a time step at a node of the `vss` mesh. Apart from this, the block's own GDS put its via3 cuts in an order that followed Python's string hashing, which changes from run to run. It did not change the extraction, but `finmatch.block` now keeps each cell's traced metal in drawing order, so that two builds give the same GDS (`test_traced_keeps_the_drawing_order`, and `designs/coa/layout.py` run with two hash seeds gave one checksum).

With `rshunt=1e12` added to the options, ngspice puts 1e-12 S from every node to ground, the size of the gmin that it already puts across each junction. On the netlist above, runs of `signoff sim designs/coa/parasitics.toml` at dfad8e7 with that option added, as 07ebcd1 then committed it, five or six at a time on eight cores, read:

| run | tt | `ss_hot` | `ff_cold` |
|---|---|---|---|
| `tran`: `settle_bias` (%) | 5.2e-5 | 7.0e-5 | 1.1e-4 |
| `tran`: `settle_dm` (%) | 1.1e-6 | 4.1e-7 | |
| `tran`: `start_ok` | 1 | 1 | 1 |
| `tran`: run time (s) | 108 | 100 | 138 |
| `ac`: Aid (dB), margin (deg), unity gain (MHz), Rin (Ohm) | 74.08, 56.23, 7.02, 22.33 | 71.79, 61.09, 5.18, 40.90 | 74.61, 51.65, 8.90, 17.19 |
| `cm`, samples 1 and 2: CMRR (dB) | | | 92.11, 88.44 |

The `ac` figures equal those of the sign-off run in the table above to the printed digit, except the margin at `ff_cold`, 51.645 against 51.64 degrees, and `settle_bias` falls to the schematic's order of 1e-5 %. The `ff_cold` column of `tran` comes from a copy of its run deck with the option added, run with `signoff`'s start-up file, which printed `start_ok` and `settle_bias_pct` only. The same two `cm` samples without the option, from copies of their run decks, read 92.108 and 88.444 dB of CMRR, 31.166 and 34.426 dB of conversion and 0.2673 and 0.3857 uA of servo current, the same to four digits. The configuration now holds `rshunt=1e12`, and `coa_sky130:spec:settle_bias` left `signoff/pending`. The whole sign-off run with the option is the clean-clone CI run named in the closing note of this step, and its figures are not in this file.

### Run times

The block of 1ad51bc, with 32 units a side, the larger output mirrors and the supply columns outside the array, gives an extracted netlist of 56,928 resistors, 29,288 of them on `vss` and 22,084 on `vdd`. Copies of the run folders of the clean-clone CI run of ff6efa5, run alone on one core with `signoff`'s start-up file while that CI run had two runs of its own on the machine, took 68.2 s for `cm` (tt sample 1, 83.26 dB as in its folder) and 108.9 s for `tran` (tt). The `cm` run took 46.1 s at 1faaf1c; what in the revision costs the 22 s was not measured.

That CI run took 5162 s in `.ci/run` on the eight cores, with the two scores of CMRR under mismatch beside it for its first 50 minutes. `signoff run signoff/coa_sky130.toml` took 4913 s of it, 1980 s in `spec` and 2932 s in `faults`, and `prims_sky130` 159 s. The extracted runs of each configuration, read from the times of each run folder's deck and log:

| configuration | runs | extracted runs | run-seconds in that CI run |
|---|---|---|---|
| `coa_sky130`, rows | `op`, `ac`, `noise`, `psrr`, `tran` at five corners, `cm` 30 samples at four | 145 | 14,888 |
| `coa_sky130`, `rin` fault | `ac` at five corners | 5 | 320 |
| `coa_sky130`, `cmrr` fault | `cm` 30 samples at three corners | 90 | 5,706 |
| `prims_sky130` | the primitives' benches | 15 | 56 |

The `cmrr` fault ran two at a time, because `signoff` gave each of the four faults, planted side by side, two of the eight cores, and it alone took 49 minutes. `scripts/signoff-all` therefore names twice the machine's cores, so that each fault takes four. On 2 cores the 255 extracted runs would take about 2.9 hours at that CI run's rates, or about 2.3 hours at the rate of the `cm` run alone, against the 45 minutes that the plan leaves for simulation. No cut of runs brings that within the budget without dropping a row or a fault: the only runs that judge no binding row are the five `psrr` runs (stretch rows only, 612 of the 20,970 run-seconds). The cut has to come from the time per run, that is from the supply meshes of the group cells (a `cm` run on a copy with `vss` and `vdd` merged took about 15 s beside other runs, CMRR under mismatch), and `unbuilt:ci_budget` holds the figures.

Each run below was timed alone on one core of this machine with `signoff`'s own start-up file, from the run folders of `signoff sim` at the options `klu noopiter gminfactor=3`, before `rshunt=1e12` was added:

| run | time (s) |
|---|---|
| `cm` on the schematic, tt sample 1 | 2.6 |
| `cm` on the extracted block, tt sample 1 | 74.7 |
| `cm` on a copy with the `vss` and `vdd` resistors merged, tt sample 1 | 11.1 |
| `tran` on the extracted block, tt | 119.2 |
| `cm` on the extracted block, tt sample 1, with `rshunt=1e12` | 46.3 |
| `tran` on the extracted block, tt, with `rshunt=1e12` | 95.0 |

In the sign-off run above, with eight runs sharing eight cores, the extracted `tran` took 147 s at tt and `ff_cold` and 786 s at `ss_hot`, and a `cm` sample 103 to 183 s. That netlist happened to let every `tran` run finish, and others did not (previous section). With `rshunt=1e12` the extracted `tran` took 100 to 138 s with five or six runs on eight cores, and a `cm` sample at `ff_cold` 74 s with two at a time. The last two rows of the table were timed on the run folders of the clean-clone CI run at e4a7277, whose `.ci/run` took 1081 s on this machine's eight cores, 957 s of it in `signoff run signoff/coa_sky130.toml` (SIGNOFF OPEN, with `pm` the only binding row missed).

The counted budget allows about 11 s per `cm`-run equivalent on 2 cores, so an extracted `cm` run must take 10 s or less on one core (case U6), and it takes 74.7 s, or 46.3 s with `rshunt=1e12`. The extracted netlist holds 59,678 resistors, of which 32,696 are on `vss` and 21,571 on `vdd`. They come from the contacts of the group cells' guard rings and taps, each extracted as its own piece of the ring, and not from the block's routes. With those two nets merged in a copy the run takes 11.1 s and reads 94.48 dB of CMRR against 94.52 dB as extracted. About 200 extracted runs for each kit at 74.7 s need 2.1 hours on 2 cores, so `unbuilt:ci_budget` holds the figure. Bringing the run under 10 s needs the supply meshes reduced, by fewer ring contacts in the group cells or by a reduced extraction of the supply nets that `signoff` would judge in place of its own, together with a cut of another few percent elsewhere.

KLU takes the extracted `cm` run from more than 5 minutes with ngspice's default solver to 75 s. ngspice runs no noise analysis under KLU, so `benches/coa/noise.sp` switches back to SPARSE for its `.noise` line. Every operating point of these benches ends in dynamic gmin stepping, because the direct Newton solve from zero fails, and under KLU that first solve also overflowed the body expression of a `res_xhigh_po` resistor and printed an error at tt and `ss_hot` on the extracted block, and at `ss_hot` on the schematic. `noopiter` starts at gmin stepping, so the error is never reached, and the figures of the runs it affected are the same to the printed digit.

On the revised block at 1faaf1c, run folders of `signoff sim designs/coa/parasitics.toml cm --corner tt --schematic -D variant=asis --samples 2` and of the same `tran` run on the netlist of `signoff run signoff/coa_sky130.toml --only pex`, each run again alone on one core with `signoff`'s start-up file and the options `klu noopiter gminfactor=3 rshunt=1e12`, took 46.1 s (`cm`, tt sample 1, 116.269 dB as in its run folder) and 100.7 s (`tran`, tt). The clean-clone CI run of 1fafdb0 took 2127 s in `.ci/run` on the eight cores, with a four-worker run of `designs/coa/score.py` beside it for the whole time. Of that, `signoff run signoff/coa_sky130.toml` took 1952 s, 1950 s of it in the 145 runs of the benches, eight at a time. Read from the times of each run folder's deck and log, the 40 runs at `ss_cold_slow` and `ff_hot_high` (one `op`, `ac`, `noise`, `psrr` and `tran` each, and 30 `cm` samples at `ff_hot_high`) took 3631 of the 14812 run-seconds, 24.5 %, so the two corners of issue 22 add about a quarter to the benches' part of CI, near 480 s of that run's wall time. The 30 `cm` samples at `ff_hot_high` took 2248 run-seconds of it.

## Figures on the schematic

From `signoff run signoff/coa_sky130.toml` at commit 8fbc364, 2026-12-24, on the schematic, before the block was laid out and before the resistor revision. The schematic's figures at 1faaf1c are the second figure of each cell in the table above, and this section and the next keep the earlier run because the sizing estimates below were compared with it. Mismatch rows give the worst of 30 samples. Margin is the distance from the worst corner to the limit.

| row | limit | tt | ss_hot | ff_cold | margin |
|---|---|---|---|---|---|
| `aid` (dB) | at least 60 | 74.6 | 72.4 | 75.0 | 12.4 dB, and 9.4 dB over the 63 dB target at `ss_hot` |
| `pm` (deg) | at least 55 | 63.9 | 68.9 | 58.4 | 3.4 degrees |
| `rin` (Ohm) | at most 100 | 21.8 | 40.3 | 16.7 | a factor of 2.5 at `ss_hot` |
| `cmrr` (dB), 30 samples | at least 70 | 77.4 | 80.2 | 75.4 | 5.4 dB |
| `noise` (pA/sqrt(Hz)) | at most 15 | 8.5 | 7.9 | 9.3 | 5.7 pA/sqrt(Hz) |
| `idd` (uA) | at most 250 | 188.1 | 186.2 | 192.8 | 57 uA |
| `servo` (uA), ours | at most 0.2 | 5e-10 | 2e-10 | 3e-10 | only numerical error remains |
| `servo_mismatch` (uA), ours, 30 samples | at most 3 | 0.43 | 0.35 | 0.50 | 2.5 uA |
| `start`, ours | at least 1 | 1 | 1 | 1 | |
| `settle_dm` (%), ours | at most 1 | 6e-7 | 7e-7 | 2e-7 | |
| `settle_bias` (%), ours | at most 1 | 2e-5 | 1e-5 | 3e-5 | |
| `ugf` (MHz), stretch | at least 100 | 8.2 | 6.0 | 10.6 | missed, expected out of reach |
| `psrr_vdd` (dB), stretch | at least 70 | 245 | 242 | 241 | numerical residue of a symmetric circuit, see below |
| `psrr_vss` (dB), stretch | at least 70 | 230 | 226 | 239 | the same |
| `cmrr_conversion` (dB), stretch, 30 samples | at least 70 | 32.0 | 33.6 | 30.7 | missed |

Against the earlier compensation of 32 units a side with no resistor (run at 99364bb), the unity-gain frequency rose from 3.4 to 6.0 MHz at `ss_hot` and from 6.1 to 10.6 MHz at `ff_cold`, and the least margin fell from 61.9 to 58.4 degrees at `ff_cold`. The mismatch rows draw other samples now, because ngspice draws each instance's mismatch in netlist order, and the added resistor segments and the changed unit count move the draws of every device after them.

The phase of Aid at 1 kHz lies between -30 and -43 degrees, because the pole at A lies near 1.1 to 1.3 kHz, so Aid at 1 kHz sits 1 to 3 dB under its DC value. The polarity check (Re(Aid) > 0) passes at every corner.

The two sides of the schematic are exact copies, so a supply step gives no differential output, and the `psrr` rows print what is left of the arithmetic. The locked rows draw no mismatch samples.

The equations study (`doc/coa_equations.md`) draws its 30 samples with the same seeds through `finmatch.spice`'s header. Its decks differ from those of `signoff` in their model header and their probes, and with the same seeds its samples come out different.

## Estimates against the benches

`sizing.py` estimates the gain from Eq. 4, Rin from the loop expression and the margin from its pole list, all from gm/ID tables swept at each device family's working Vds. The gain estimate is the DC value, so the table gives it at 1 kHz with the estimated pole at A. The bench figures are those of the run above.

| figure | tt, estimate / bench | ss_hot, estimate / bench | ff_cold, estimate / bench |
|---|---|---|---|
| Aid at 1 kHz (dB) | 75.8 / 74.6 | 73.3 / 72.4 | 77.0 / 75.0 |
| Rin (Ohm) | 20.5 / 21.8 | 29.2 / 40.3 | 17.0 / 16.7 |
| unity gain (MHz) | 8.5 / 8.2 | 6.9 / 6.0 | 9.9 / 10.6 |
| margin (deg) | 62.0 / 63.9 | 62.6 / 68.9 | 61.0 / 58.4 |

The estimates hold within 2 dB and 6.3 degrees. At `ff_cold` the pole list reads 2.6 degrees over the bench, and the bench's unity-gain frequency lies 7 % above the estimate there, although the operating point's gm15 (113 uS) lies under the table's 123 uS. The capacitor is sized for 60 degrees in the estimate, so the bench keeps 3.4 degrees over the row at `ff_cold`. Before the cross copy's cascode was added to the pole list, the estimate chose 17 units (with segments of 1.05 um), and `ac` runs of that schematic outside CI read 56.0 degrees at `ff_cold` and 54.2 degrees at the slow-transistor, low-passive crossing, under the row. Rin at `ss_hot` is 28 % low. The tables sweep M1 at 0.40 V of Vds, which it has at tt, but at `ss_hot` the high resistor corner raises V(inp) to 0.21 V and M2's gate falls to 0.54 V, so M1 has 0.33 V and its gm ro drops. The loop expression taken from the schematic's own operating point holds within 1 % at every corner (`doc/coa_equations.md`).

## Benches

The open-loop benches share one circuit, `benches/coa/open_loop.inc`. It loads each output with 1 kOhm to half the supply, feeds `iref` from an ideal 10 uA source and holds the operating point with a DC servo of unit gain and a 0.1 mHz corner. Each open-loop bench prints the servo's DC current as `servo_ua`.

| bench | stimulus | figures |
|---|---|---|
| `op` | none | `idd_ua` |
| `ac` | 1 A differential AC current, 10 Hz to 10 GHz | `aid_db` at 1 kHz, `ugf_mhz`, `pm_deg` counted from DC, `rin_ohm` |
| `cm` | the differential current at 1 kHz, then 1 A common mode into each input | `aid_db` at 1 kHz; `cmrr_db`, Aid over the output common mode per input common mode; `cmrr_dc_db`, Aid over the differential output per input common mode |
| `noise` | `.noise` of the differential output voltage against the drive | `in_pa` at 100 kHz |
| `psrr` | the differential current at 1 kHz, then 1 V AC on `vdd`, then on `vss` | `vdd_db`, `vss_db`: Aid over the differential output current per supply volt times 1 kOhm |
| `tran` | unity current feedback, `vdd` ramped from 0 V in 10 us, then a 2 uA differential step, a 5 % step of `iref` and a 20 mV step of `vdd` | `start_ok`, `settle_dm_pct`, `settle_bias_pct` |

The `ac` bench prints `polarity = failed` in place of `aid_db` and `pm_deg` when Re(Aid) at 1 kHz is not positive, which `signoff` reads as a failed run.

The `tran` bench returns each output current to its own input through bench-only current-controlled sources. Each step is followed by a window of ten time constants of a 0.2 MHz crossover (7.96 us), under the common-mode loop's 0.29 to 0.58 MHz (loops study, `doc/coa_equations.md`, at f08ed6f), to leave room for the capacitance that extraction adds at A and B. The residual is read over the half period after each window. The figures are defined as follows:

- `start_ok` is 1 when, over the span before the first step, A, B, the tail node, M1's drains and both inputs sit within 10 mV of an `op` of the same circuit at full supply, and the supply current within 1 %. The smallest branch of the current table, 2.5 uA, is 1.3 % of the total.
- `settle_dm_pct` is the differential output current's distance from an `op` of the closed loop with the step applied, per 2 uA step. A block that does not respond reads near 100.
- `settle_bias_pct` is the largest residual of A, B, the tail node and M1's drains after the `iref` and `vdd` steps, each per the node's own excursion in the window (at least 1 mV). A loop with 20 degrees of margin at the bench's crossover reads 14.1 %, and one with 41 degrees about 1 %.

## Bench proofs

The decks are proved on the ideal COA of `tests/cases/ideal_coa.spice`, a circuit of controlled sources whose figures are known in closed form. `tests/test_coa_benches.py` and `tests/test_coa_tran.py` compare every figure with its hand value:

- Gain within 0.05 dB, margin within 0.5 degree, UGF and Rin within 1 %, supply current within 1 %. A first pole at 4.14 kHz with a true margin of 60 degrees reads 60.0, where the margin counted from 1 kHz would read 73.6, and one at 5.92 kHz with 46 degrees reads 46.0 and fails the row.
- An inverted gain fails the polarity check, a second 0 dB crossing is read at the last falling one, and a phase a whole turn down at 1 kHz is shifted back.
- A resistor in series with the ideal COA's first capacitor floors its gain, as the nulling resistor does at A. With the floor at 2 and no other pole under 10 GHz there is no falling 0 dB crossing, and the bench prints `ugf_mhz` and `pm_deg` without a number, which fails the run. With the floor at 0.5 and poles placed for a hand margin of 60.0 degrees, the bench reads 60.0 degrees at 13.91 MHz, and the same poles without the zero read 39.3 degrees.
- An output common mode of 0.01 and a conversion of 0.05 per input common mode read within 0.1 dB of their hand values. A reading of `outp` alone would differ by 10.9 dB. The `cm` bench reads Aid within 0.05 dB, and a gain 1 % under and over 60 dB at 1 kHz on the right side of it.
- A resistor of 1.66 kOhm across the inputs, the only noisy element of the ideal COA, reads sqrt(4kT/R) within 2 %, and a quarter of it reads twice that.
- Supply couplings of 0.2 and 0.5 mS per volt read within 0.1 dB on each rail, in both assignments.
- An input offset 1 % past and 1 % short of each servo limit (0.2 uA without mismatch, 3 uA on mismatch samples) is read on the right side of it.
- A common-mode loop of 20 degrees, excited by `iref` and `vdd` as in the real block, reads 14.1 % and fails the settle row. Loops of 40 and 42 degrees fall on either side of the 1 % limit, and one of 60 degrees reads 0.01 %.
- An ideal COA that stays latched off after the supply ramp, while its `op` is on, reads `start_ok` 0, and a block that does not respond reads `settle_dm_pct` near 100.
- A missing figure and an unparsed figure line fail the parser for every bench.

## The resistor model and the crossings of the review

The project's CI run of the laid-out block failed, and the review's crossings of issue 22 found three more cases on the schematic. All four come from the kit's `res_xhigh_po` body, which the block used for every resistor until 73105b8. Each run below names its commit. The clone at 6577cd9 writes the same schematic of the COA as 9b64765, where the review ran (the two `coa.spice` files are identical).

### Start-up in CI and at `ss_cold_slow` (case 2)

The project's CI run of commit 6577cd9 failed `start`, `settle_dm` and `settle_bias` at `ff_cold` (0, 981.388 % and 99.9997 %), where a clean-clone run of the same commit on this machine had passed all three. Both extractions gave the same netlist (checksum 513c9717 from a clone at the CI's own path with an empty HOME), so the run itself had to be fragile. Copies of that run's `tran` deck with one setting changed, each run with `signoff`'s start-up file, gave:

| change to the `ff_cold` deck | `start_mv` | `start_ok` | `settle_dm_pct` |
|---|---|---|---|
| none | 2.8e-6 | 1 | 9.1e-7 |
| `reltol=2e-3` | 2281 | 0 | 99.65 |
| `reltol=1.5e-3`, `3e-3` or `5e-4` | under 1e-5 | 1 | under 2e-6 |
| `abstol=1e-13` | 2317 | 0 | 981.36 |
| ramp of 11 us | 2259 | 0 | 988.53 |
| ramp of 9 us or 10.3 us | under 1e-5 | 1 | under 1e-6 |
| `vdd` 0.1 mV higher | 6.0e-6 | 1 | 4.9e-7 |

The `reltol=2e-3` copy written out at every point shows the cause. The block turns on near 6 us, with `vdd` at 1.2 V and A and B rising by 0.3 V in 100 ns. At 6.12 us A sits at 0.948 V and `zp` 2 mV under it. At the next point, 6.22 us, A sits at -1.30 V and `zp` at -178 V, so 176.6 V stand across side p's nulling resistor, and `zp` then falls steadily to -1.17e5 V at 40 us while A and B stay at -1.26 V and the block draws 222 uA. The `res_xhigh_po` body's resistance is R (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, bq2 = 1.304 and Efac = 0.79 /um for a 2.85 x 1.06 um segment, which reaches zero at 8.8 V across the segment and is negative beyond. A negative resistor in series with a capacitor charges it without bound. No node of a 1.98 V block comes near 8.8 V, so the solution is a Newton solution of one time step on a branch of the fitted expression that has no physical meaning, and whether a run finds it depends on the time steps it takes.

Case 2 of issue 22 is the same runaway on the schematic. `signoff sim designs/coa/crossings.toml tran --corner ss_cold_slow --schematic` on a clone at 6577cd9, without the solver options (as the review ran it), read `start_mv` 1735.7 and `start_idd_pct` 983.06 with the netlist as drawn, and 1274.18 and 5368.96 with the resistors at their -40 C length. In the second run the voltage across side n's resistor went from 2.5 mV to 16.9 V in one step of 1.6 ns, at 8.86 us with `vdd` at 1.435 V, and `zn` reached -9.07e4 V at 49 us, with B at 2.39 V and 9.2 mA drawn from `vdd`. With the options of the sign-off configuration (`klu noopiter gminfactor=3 rshunt=1e12`) the same clone started at that corner in both runs, which again shows a solver path and not a circuit.

### CMRR at fast, hot and high supply (case 1)

Case 1 is no mismatch term. On the clone at 6577cd9, `signoff sim` of the `cm` bench at `ff_hot_high` (ff, 125 C, 1.98 V, low resistors and capacitors) over the 30 samples, without solver options as the review ran it, reads 63.05 dB at sample 7 with 2 samples under 70 dB, and at `ff_hot_high_nom` (typical passives) 63.64 dB at sample 6 with 6 under 70 dB, as the review found. The same two runs with the options of the sign-off configuration (`klu noopiter gminfactor=3 rshunt=1e12`) read 80.8 dB (sample 19) and 80.5 dB (sample 19) at worst, with no sample under 70 dB. At `ff_hot_high`, four samples differ between the two runs by more than 0.05 dB:

| sample | without options (dB) | with the options (dB) |
|---|---|---|
| 7 | 63.05 | 94.52 |
| 11 | 70.07 | 91.02 |
| 12 | 65.22 | 85.38 |
| 18 | 70.87 | 105.20 |

An `op` of each of the four decks without options, with the node voltages printed, puts the reference string's middle node `rm` at -56 to -57 V (-2.8e15 V for sample 11), its top `rs` at 3.2 to 3.8 V, above the 1.98 V supply, the tail node at 1.58 V and A and B at 1.89 V. With the options, sample 7 has `rm` at 0.114 V, `rs` at 0.244 V, the tail at 0.326 V and A and B at 0.90 V. Both are solutions of the netlist: with about 60 V across each, the string's two 0.35 x 3.55 um `res_xhigh_po` bodies lie past the zero of their resistance and are negative, and the pair of negative resistors holds `rs` above the supply. Both runs reach their point through dynamic gmin stepping after the direct Newton solve fails. The same `op` deck of samples 7 and 12 with one option added shows which option decides it: `noopiter`, `klu` or `rshunt=1e12` alone leave `rm` near -56 V, and `gminfactor=3` alone gives the point of the run with all options. So the step of ngspice's default gmin factor of 10 carries the iteration across the body's zero. The CMRR of 63 dB is that of a circuit whose tail and bias sit on a branch with no physical meaning, and the x y term of the equations study was not evaluated there. At the circuit's own operating point the crossing holds the row with 10.8 dB to spare.

### Runs stopped by the overflow (case 3)

On the same clone with the resistors at their 125 C length (`python3 designs/coa/schematic.py sky130 --resistor-temp 125`), the `cm` bench at `ff_hot_high` without options stops at 4 of the 30 samples (5, 10, 18 and 25) with `Error: 6.57897e+228, 2 out of range for ^`, each during dynamic gmin stepping. With the sign-off options the same netlist reads every sample, 81.2 dB at worst. In the body expression (bq2 |V| Efac)^2, a square of 6.6e228 means about 8e114 V across one body, which no solution holds, so it is one Newton iterate of the operating point that overflows. `op` decks of samples 5 and 10 with `noopiter` alone or `gminfactor=3` alone solve without the error, and `klu` alone prints it at sample 5. Like case 1, it depends on the step that the operating-point strategy takes, and an extracted netlist, with other draws and other node order, can meet it with any options.

### The mend

The body is therefore no longer used. Every resistor of the block is now `res_high_po`, whose model is a plain resistor (case K1 to K5 of `doc/design_review.rst`). The first step moved only the nulling resistors, and the six runs of the table above that change the deck at `ff_cold` (the ramps, `vdd`, `abstol` and `reltol=2e-3`) all started on its extracted netlist. With every resistor moved (73105b8), the same six started at `ff_cold`, and at `ss_cold_slow` too, where the ramps of 9, 10.3 and 11 us, `vdd` 0.1 mV higher, `abstol=1e-13` and `reltol=2e-3` read `start_ok` 1 and `settle_bias_pct` of 3.2e-4 or less. On the schematic at `ss_cold_slow` without the solver options it reads `start_ok` 1 with `start_mv` 7.9e-7. `signoff/coa_sky130.toml` now holds `ss_cold_slow` as a corner of its own, so `start` and every other row without corners of its own are judged there in CI.

For cases 1 and 3 the configuration also holds `ff_hot_high` (ff, 125 C, 1.98 V, low resistors and capacitors) as a corner of the project, judged by the same rows, and the project's row `cmrr_ff_hot`, the specification's `cmrr` limit over the 30 samples at that corner. No bench changed, so every bench proof stands as it was, the ideal COA that stays latched off after the ramp among them. With every resistor on the p+ poly body:

- Case 1: on the schematic at 1faaf1c the `cm` bench at `ff_hot_high` reads 81.5 dB at the worst of the 30 samples (sample 4), with the sign-off options and without them, and 81.5 dB at `ff_hot_high_nom` (crossing study below). After extraction `cmrr_ff_hot` reads 83.84 dB at sample 15 in the sign-off run of the section Figures after RC extraction.
- Case 2: `ss_cold_slow` starts on the schematic with the options and without them, and after extraction in the sign-off run, with `settle_bias` of 4.8e-5 %.
- Case 3: none of the 80 runs of the crossing study printed an error. The review's fresh score, run again at 1faaf1c with the sign-off options,

      signoff sim signoff/coa_sky130.toml cm --corner NAME --schematic --samples 300 --seed 20261224 -j 3

  ran its 900 samples with no error in any run's log:

  | corner | worst `cmrr_db` (sample) | next worst (sample) | mean | under 70 dB | worst `cmrr_dc_db` (sample) | worst `servo_ua` (sample) |
  |---|---|---|---|---|---|---|
  | tt | 73.77 (612240019) | 75.30 (612240050) | 98.9 | 0 | 26.88 (612240221) | 0.74 (612240209) |
  | ss_hot | 76.62 (612240019) | 78.10 (612240201) | 101.5 | 0 | 28.47 (612240221) | 0.60 (612240129) |
  | ff_cold | 71.35 (612240019) | 73.07 (612240201) | 96.6 | 0 | 25.77 (612240221) | 0.88 (612240209) |

  The review read 74.1, 76.9 and 71.7 dB at worst over its 899 runs that finished on the old body. Sample 612240216 at `ff_cold`, the one that stopped there, now reads 120.7 dB. Each corner took about 5 minutes with three runs at a time while other runs shared the eight cores.

The 40 runs at `ss_cold_slow` and `ff_hot_high` take 24.5 % of the benches' run time in the clean-clone CI run of 1fafdb0, about 480 s of its wall time on eight cores (Run times, above). CI carries them, so no case is left to the crossing study alone.

## Runs outside CI

Each was made on the schematic of commit a8cd876, whose design files are those of the resistor revision at 73105b8 and have not changed since, unless it names another.

### Crossing study

Every bench at the crossings of `designs/coa/crossings.toml`, which now holds the three of issue 22 beside the five of the first review, once with the sign-off solver options (`klu noopiter gminfactor=3 rshunt=1e12`) and once with a copy of the file that sets none, as the review ran:

    signoff sim designs/coa/crossings.toml op ac noise tran --corner NAME --schematic
    signoff sim designs/coa/crossings.toml cm --corner NAME --schematic --samples 30

Every resistor is now the p+ poly body, whose temperature coefficients ngspice applies, and `python3 designs/coa/schematic.py sky130 --resistor-temp 125` and `--resistor-temp -40` write files identical to the build's (compared byte for byte). So the netlist as drawn is also the netlist with the resistors at temperature, and one run stands for both. At a8cd876, on the design of 73105b8, the 80 runs all ended without an error, and the runs without options read the same figures to the printed digit, except the residuals of `tran`, which are smaller without them (`start_mv` at most 4.2e-6, `settle_dm` at most 7.3e-7 % and `settle_bias` at most 2.7e-5 %).

At 0ab5f54, with both copies under cascodes, the same commands were run again with the options only. The `cm` bench now also prints Aid, and the table gives its worst of the 30 samples:

| crossing | process, temperature, supply, resistors, capacitors | `aid_db` | `pm_deg` | `ugf_mhz` | `rin_ohm` | `idd_ua` | `in_pa` | `cmrr_db`, worst of 30 (sample) | `aid_db`, worst of 30 | `start_ok` | `start_mv` | `settle_dm_pct` | `settle_bias_pct` |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `ss_cold` | ss, -40 C, 1.62 V, typical | 72.4 | 77.6 | 5.29 | 17.3 | 174.6 | 8.61 | 80.7 (30) | 72.0 | 1 | 1.1e-4 | 2.7e-5 | 1.8e-3 |
| `ss_cold_slow` (case 2) | ss, -40 C, 1.62 V, high, high | 72.1 | 83.8 | 4.88 | 17.6 | 174.3 | 8.65 | 80.7 (30) | 71.7 | 1 | 7.8e-4 | 1.2e-5 | 1.3e-4 |
| `ff_hot_low` | ff, 125 C, 1.62 V, typical | 70.2 | 77.0 | 3.84 | 44.5 | 184.6 | 7.86 | 86.1 (30) | 69.9 | 1 | 8.1e-5 | 1.6e-4 | 3.0e-5 |
| `ff_hot_high` (cases 1 and 3) | ff, 125 C, 1.98 V, low, low | 70.5 | 72.0 | 4.26 | 38.7 | 191.8 | 8.01 | 86.6 (30) | 70.3 | 1 | 7.9e-6 | 5.9e-6 | 6.5e-4 |
| `ff_hot_high_nom` (case 1) | ff, 125 C, 1.98 V, typical | 70.6 | 77.8 | 3.91 | 45.5 | 191.3 | 8.06 | 86.5 (30) | 70.4 | 1 | 2.2e-5 | 1.6e-5 | 5.8e-4 |
| `ss_passives_low` | ss, 27 C, 1.8 V, low, low | 71.3 | 70.9 | 5.07 | 20.6 | 184.0 | 8.28 | 83.6 (30) | 70.9 | 1 | 1.2e-5 | 1.3e-5 | 9.4e-4 |
| `ff_passives_high` | ff, 27 C, 1.8 V, high, high | 71.6 | 83.8 | 4.40 | 24.0 | 184.2 | 8.47 | 83.3 (30) | 71.3 | 1 | 1.1e-4 | 1.8e-4 | 6.8e-4 |
| `ff_cold_res_high` (gain floor) | ff, -40 C, 1.98 V, high, low | 74.4 | 77.7 | 6.44 | 17.8 | 186.0 | 9.13 | 81.2 (22) | 74.0 | 1 | 1.4e-5 | 1.6e-4 | 1.1e-3 |

Every crossing meets every row of the specification and of the project, `ugf` and the other stretch rows aside, and no run printed an error. The least margin is 70.9 degrees at slow transistors with low passives, where the low MiM corner raises the unity-gain frequency and the low resistor corner raises the zero, 12.8 degrees more than with 18 units a side at a8cd876 (58.1 degrees). The least CMRR is 80.7 dB, at sample 30 at both cold and slow crossings, and the least Aid of a mismatch sample 69.9 dB at `ff_hot_low`. These are schematic figures. The extracted block is judged at `ss_cold_slow` and `ff_hot_high` in CI (Figures after RC extraction), and was not run at the other crossings.

### CMRR under mismatch

The `cmrr` row is the worst of 30 fixed samples. A score over 300 fresh seeds, drawn through `finmatch.spice`'s model header at each sign-off corner, shows how far that worst sample can be trusted. On the schematic at 1faaf1c, with every resistor on the p+ poly body:

    python3 designs/coa/score.py --workers 4 --out DIR --report FILE

| corner | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma | under 70 dB | worst `cmrr_dc_db` (seed) | worst `servo_ua` (seed) |
|---|---|---|---|---|---|---|---|
| tt | 71.41 (9048) | 75.92 (9218) | 99.20 | 13.38 | 0 | 26.82 (9208) | 0.81 (9116) |
| ss_hot | 74.19 (9048) | 78.73 (9218) | 102.10 | 13.56 | 0 | 28.50 (9208) | 0.66 (9116) |
| ff_cold | 69.39 (9048) | 73.67 (9218) | 97.07 | 14.04 | 1 | 25.52 (9208) | 0.97 (9116) |

Seeds 9001 to 9300 took 37.9 minutes on 4 workers, beside the clean-clone CI run. Seed 9048 reads 69.39 dB at `ff_cold`, 0.61 dB under the row, and 71.41 and 74.19 dB at tt and `ss_hot`. The next worst sample lies 3.7 dB over the row. Seed 9048 was held out in `signoff/pending` until the larger output mirrors below. The review's fresh score with `signoff`'s own seeds (The mend, above) found no sample under the row in 900. Over the two scores of this netlist, one sample of 1800 lies under the row.

ngspice draws each instance's mismatch in netlist order, and the resistor revision changed the model of every resistor instance, so a seed keeps the draws of the devices written before the first resistor and not necessarily those of the others. Seed 9218 reads nearly what it read before (75.92 against 76.1 dB at tt), while seed 9272, the worst before, now reads 90.56 dB at `ff_cold`, and seed 9124, held out since 8404617, reads 75.53 dB at `ff_cold`, 77.99 dB at tt and 80.96 dB at `ss_hot`. A seed is therefore no proof that a held-out sample holds, and its row stayed. The score before the revision, on the schematic of 8fbc364 with `res_xhigh_po` bodies:

| corner | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma | under 70 dB | worst `cmrr_dc_db` (seed) | worst `servo_ua` (seed) |
|---|---|---|---|---|---|---|---|
| tt | 73.7 (9272) | 76.1 (9218) | 100.0 | 14.4 | 0 | 27.8 (9106) | 0.70 (9106) |
| ss_hot | 76.7 (9272) | 78.8 (9218) | 102.9 | 14.8 | 0 | 29.5 (9106) | 0.57 (9106) |
| ff_cold | 71.4 (9272) | 74.0 (9040) | 98.2 | 15.4 | 0 | 26.6 (9106) | 0.84 (9106) |

Seeds 9001 to 9300 took 14.6 minutes on 7 workers. Every sample held the row at every corner, and the worst, seed 9272 at `ff_cold`, sat 1.4 dB over it and 4.0 dB under the worst of the 30 locked samples. The distribution is skewed towards high values, because CMRR goes as 1/|x y| and the product often nears zero, so the sigma in dB says little about the low tail.

A seed does not name the same sample on two netlists. ngspice draws each instance's mismatch in netlist order, and the resistor segments and the changed unit count move the draws of every device after them, so this score is a fresh population. The same score on the schematic at 8404617 (32 units a side, no resistor) found seed 9124 at 69.5 dB at `ff_cold`, 71.7 dB at tt and 74.6 dB at `ss_hot`, under the row, with seed 9248 next at 70.6 dB. That sample was held out in `signoff/pending`, and it still missed with the compensation of 1faaf1c:

- The worst samples follow the 4/|x y| term, in which the differential gain cancels (`doc/coa_equations.md`). Seed 9272 of this netlist reads 71.3472 dB at `ff_cold`, and 71.3468 dB with every capacitor unit widened to 13.33 x 13.33 um, the capacitance of 32 units. Widening a unit keeps every draw in place.
- The old sample can be drawn again on a copy of the netlist at 8404617 whose 32 units a side are shrunk to 7.5 x 7.5 um (3.6 pF), with their top plates moved to the resistor nodes and the four resistor segments written last, so that every earlier device keeps its draw. That copy reads 58.5 degrees and 10.5 MHz at `ff_cold` on the `ac` bench, where the sign-off run reads 58.4 degrees and 10.6 MHz. With it seed 9124 reads 69.46 dB at `ff_cold`, 71.64 dB at tt and 74.52 dB at `ss_hot`, and seed 9248 reads 70.58 dB at `ff_cold`.

Raising that sample over the row means smaller x or y, that is larger copy or output mirrors, and their poles lie in the signal path. A sizing run with the output mirrors' gate area 1.5 times larger (L of 3.66 um for the NMOS and 2.44 um for the PMOS, at gm/ID of 12) would gain about 1.8 dB by the square-root law of mismatch, but it puts the fold's NMOS diode at 22 to 30 MHz, and with 18 units a side the estimate then needed 22 units, which fill no square array. So the mirrors were left as they were at 1faaf1c, and the sample stayed listed until the larger mirrors came with the 32-unit compensation (Larger output mirrors, below).

#### The extracted block

Seeds 10001 to 10300 at each corner of the row on the present block, outside CI, on a copy of the netlist that the sign-off run of 0ab5f54 extracted (md5 0beb23d3), with the `vss` and `vdd` resistors merged as described below (5,935 resistors left) and the sign-off solver options:

| corner | samples | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma | under 70 dB | worst `aid_db` (seed) | under 60 dB | worst `servo_ua` (seed) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 300 | 72.39 (10299) | 73.70 (10123) | 101.69 | 13.41 | 0 | 70.78 (10039) | 0 | 0.714 (10123) |
| `ss_hot` | 300 | 75.22 (10299) | 76.63 (10123) | 104.42 | 13.28 | 0 | 68.45 (10039) | 0 | 0.580 (10123) |
| `ff_cold` | 300 | 70.20 (10299) | 71.43 (10123) | 99.38 | 13.12 | 0 | 72.05 (10039) | 0 | 0.847 (10123) |

The netlist as extracted reads seeds 10299 and 10123 at `ff_cold` at 70.26 and 71.50 dB, 0.06 and 0.07 dB over the copy. No sample of the 900 lies under either row, so no `heldout:` row is added. The worst, seed 10299 at `ff_cold`, holds the `cmrr` row by 0.26 dB as extracted. The 300 runs at `ff_cold` took 27 minutes on three workers and the 600 at tt and `ss_hot` 23 minutes on five, beside other runs.

The score below ran on the block of 1ad51bc. A score on the extracted block, seeds 10001 to 10300 (no earlier score used them) at each corner of the row, outside CI, on the netlist that the sign-off run of 1ad51bc extracted (md5 1404efcf), with the sign-off solver options:

    python3 designs/coa/score.py --netlist NETLIST --config signoff/coa_sky130.toml --seeds 10001-10300 --workers 3 --out DIR --report FILE

One run of the netlist as extracted took about 75 s with a dozen runs sharing the eight cores, so 900 runs would have taken over three hours. The 900 runs were therefore made on a copy of the netlist with the resistors of `vss` and `vdd` merged (`python3 -m finmatch.extracted NETLIST COPY --short vss vdd`, 5,556 resistors left of 56,928), at about 15 s a run. Every other resistor and every capacitor of the extraction stays. The copy and the netlist as extracted were both run on seeds 10001 to 10090 at `ff_cold`:

| netlist | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma | worst `cmrr_dc_db` (seed) | worst `servo_ua` (seed) |
|---|---|---|---|---|---|---|
| as extracted | 77.89 (10041) | 77.93 (10029) | 98.77 | 14.12 | 24.78 (10023) | 0.961 (10023) |
| `vss` and `vdd` resistors merged | 77.84 (10041) | 77.86 (10029) | 98.61 | 13.77 | 24.74 (10023) | 0.965 (10023) |

The copy picks the same worst samples and reads them 0.05 to 0.07 dB lower. The score on the copy:

| corner | samples | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma | under 70 dB | worst `cmrr_dc_db` (seed) | worst `servo_ua` (seed) |
|---|---|---|---|---|---|---|---|---|
| tt | 300 | 78.31 (10255) | 78.36 (10170) | 102.47 | 14.70 | 0 | 25.95 (10023) | 0.819 (10023) |
| ss_hot | 300 | 81.19 (10255) | 81.41 (10170) | 104.99 | 13.83 | 0 | 27.61 (10023) | 0.665 (10023) |
| ff_cold | 300 | 75.79 (10170) | 76.09 (10255) | 100.31 | 14.77 | 0 | 24.74 (10023) | 0.965 (10023) |

No sample of the 900 lies under the row, and the worst, seed 10170 at `ff_cold`, holds it by 5.8 dB, so no `heldout:` row is added. The 900 runs took 76 minutes on three workers beside the sign-off run and a CI run, and the 90 runs of the netlist as extracted 57 minutes on two.

#### Larger output mirrors

Once the compensation of 32 units a side (see The phase margin after extraction, above) left room for slower mirror poles, the output mirrors were given 1.5 times their gate area, L of 3.66 um for the NMOS and 2.44 um for the PMOS at gm/ID of 12 (1ad51bc). Two scores over seeds 9001 to 9300 at `ff_cold` on the schematic, one with the output mirrors of 1cad50d and one with the larger ones, draw the same samples, because the instance count and order are the same:

| output mirrors | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma |
|---|---|---|---|---|
| L = 3 um NMOS, 2 um PMOS (1cad50d) | 72.94 (9250) | 73.67 (9010) | 96.75 | 12.89 |
| L = 3.66 um NMOS, 2.44 um PMOS (1ad51bc) | 74.70 (9250) | 75.45 (9010) | 98.67 | 13.44 |

The worst samples gain 1.76 and 1.78 dB, the 1.76 dB that the square-root law gives for 1.5 times the area.

The two held-out samples were drawn again on copies of the present schematic made so that each instance takes the draw it had in the score that found the sample. For seed 9048 (the schematic of 1faaf1c, 18 units a side) the 32 units a side were written as 18 units of 13.333 x 13.333 um, the same capacitance. For seed 9124 (the schematic of 8404617, 32 units a side and no nulling resistor) the four nulling resistor segments were moved to the end of the subcircuit. With the output mirrors of 1cad50d the copies read the held-out figures again, which shows that the draws are the same, and with the larger mirrors both samples hold the row:

| sample | output mirrors | tt (dB) | `ss_hot` (dB) | `ff_cold` (dB) |
|---|---|---|---|---|
| seed 9048 | of 1cad50d | 71.41 | 74.19 | 69.39 |
| seed 9048 | larger (1ad51bc) | 73.18 | 75.91 | 71.18 |
| seed 9124 | of 1cad50d | 71.65 | 74.52 | 69.47 |
| seed 9124 | larger (1ad51bc) | 73.39 | 76.19 | 71.24 |

Both `heldout:` rows therefore left `signoff/pending`. On the extracted netlist a seed draws other samples, because the extracted netlist orders its devices otherwise: seeds 9048 and 9124 read 96.02 and 95.96 dB at `ff_cold` there, which says nothing about the held-out draws.

#### The copies' cascodes

Both copies work under cascodes from 0ab5f54, and the score now also reads Aid on every sample. Seeds 9001 to 9300 on the schematic of 0ab5f54, and at `ff_cold` on a copy of it with the 20 cascode fingers written last, so that every other instance keeps the draw it has in the schematic of cca5e1f, whose design is that of 1ad51bc:

| netlist | corner | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma | worst `aid_db` (seed) | under 60 dB |
|---|---|---|---|---|---|---|---|
| schematic of 0ab5f54 | tt | 73.07 (9102) | 75.62 (9174) | 101.88 | 14.74 | 71.59 (9135) | 0 |
| schematic of 0ab5f54 | `ss_hot` | 76.02 (9102) | 78.39 (9275) | 104.71 | 14.79 | 69.23 (9079) | 0 |
| schematic of 0ab5f54 | `ff_cold` | 70.81 (9102) | 73.35 (9174) | 99.56 | 14.34 | 72.75 (9135) | 0 |
| cascodes written last | `ff_cold` | 74.71 (9250) | 75.06 (9010) | 98.98 | 14.01 | 72.55 (9276) | 0 |

The copy with the cascodes written last reads the worst sample of that schematic (74.70 dB at seed 9250, as in Larger output mirrors below) within 0.01 dB, so the cascodes leave a sample's CMRR where it was. On that schematic seed 9102 read 39.05 dB of Aid at `ff_cold`, with A and B near `vdd`, and on the copy it reads 73.48 dB. In the schematic's own order seed 9102 is another draw, the worst for CMRR at every corner, and holds the row by 0.81 dB at `ff_cold`. Each score took 9 to 50 minutes on two or three workers beside other runs.

The supply rejection with mismatch, 30 samples at tt, before the resistor revision:

    signoff sim signoff/coa_sky130.toml psrr --corner tt --schematic --samples 30

reads 76.5 dB at the worst sample on each rail (74.7 dB with the earlier compensation at 98e4cc2). Both rails give the same figure, because the block sees only vdd - vss: its inputs face current sources and its outputs face 1 kOhm against a high output resistance.

## Group cells

Every device of the topology belongs to exactly one matched group, and each group is drawn by one primitive of the library as a cell `coa_<group>` (`designs/coa/groups.py`, built by `make`). A group's devices share one width and length from `designs/coa/sky130.toml`. An array unit is one or two of those fingers, so a device of 20 fingers is 20 or 10 equal units. Devices whose ratio sets a row are matched across the two sides in one common centroid, as the CMRR budget assumes: M2 with both copies of both sides, the copies' PMOS mirrors, both output mirrors, and each pair of current sources and cascodes. Every ring and its dummies sit on the group's bulk net. That net is `es` for the common-mode amplifier's input pair (case U2), whose ring therefore takes no supply strap. The two capacitors form one MiM array with every bottom plate and dummy at `vss` (case U5).

| cell | primitive | devices, units each | rows | bulk | width x height (um) | area (um2) |
|---|---|---|---|---|---|---|
| `coa_input` | separate-source pair | M1 of both sides, 10 units of 2 fingers | 2 | `vss` | 58.44 x 15.11 | 883 |
| `coa_copies` | array, 1 finger | M2 20, copy into the diode 10, cross copy 10, both sides | 4 | `vss` | 49.42 x 53.50 | 2644 |
| `coa_ib` | array, 2 fingers | IB1 sources, 10 | 4 | `vdd` | 33.12 x 36.09 | 1195 |
| `coa_ibc` | array, 2 fingers | IB1 cascodes, 10 | 2 | `vdd` | 29.64 x 20.15 | 597 |
| `coa_pmirror` | array, 1 finger | copies' PMOS diodes and mirrors, 10 | 4 | `vdd` | 39.52 x 66.37 | 2623 |
| `coa_pmirrorc` | array, 1 finger | their cascodes, 10 | 4 | `vdd` | 28.78 x 52.25 | 1504 |
| `coa_copyc` | array, 1 finger | cascodes of both copies, 10 | 4 | `vss` | 45.28 x 57.94 | 2624 |
| `coa_cmsource` | array, 1 finger | common-mode fixed sources, 2 | 1 | `vdd` | 18.82 x 9.60 | 181 |
| `coa_cmsourcec` | array, 1 finger | their cascodes, 2 | 1 | `vdd` | 13.64 x 10.46 | 143 |
| `coa_cmsink` | array, 1 finger | `mem` 1 in the centre, controlled sinks 2 | 1 | `vss` | 15.67 x 9.31 | 146 |
| `coa_cmsinkc` | array, 1 finger | their cascodes, 2 | 1 | `vss` | 21.14 x 11.80 | 249 |
| `coa_cmin` | array, 2 fingers | common-mode amplifier inputs, 4 | 2 | `es` | 20.18 x 15.47 | 312 |
| `coa_gain` | merged-source pair | M15 and M16, 2 units of 2 fingers | 2 | `vss` | 8.32 x 16.49 | 137 |
| `coa_tailc` | array, 2 fingers | regulated tail cascode, 2 | 1 | `vss` | 9.00 x 7.69 | 69 |
| `coa_auxin` | array, 2 fingers | auxiliary amplifier inputs, 4 | 2 | `vdd` | 20.18 x 15.47 | 312 |
| `coa_foldsource` | array, 2 fingers | PMOS sources at the gain-stage drains, 4 | 2 | `vdd` | 27.98 x 18.43 | 516 |
| `coa_fold` | array, 2 fingers | folded cascodes, 2 | 1 | `vdd` | 16.80 x 10.46 | 176 |
| `coa_outn` | array, 2 fingers | fold diodes, output NMOS mirrors and copies, 2 | 2 | `vss` | 63.44 x 19.66 | 1247 |
| `coa_outp` | array, 2 fingers | output PMOS diodes and mirrors, 2 | 2 | `vdd` | 33.14 x 23.53 | 780 |
| `coa_nbias` | array, 2 fingers | reference diode 4, tail source 4, bias NMOS 2 and 2 | 2 | `vss` | 39.46 x 23.08 | 911 |
| `coa_pbias` | array, 1 finger | PMOS reference 4, bias sources 4 and 4, amplifier tails 2 and 2 | 2 | `vdd` | 33.82 x 22.21 | 751 |
| `coa_pcas` | array, 2 fingers | PMOS reference cascode and cascode bias diode, 2 | 1 | `vdd` | 15.60 x 10.46 | 163 |
| `coa_biascg` | array, 2 fingers | `vbcg` diode, 2 | 1 | `vss` | 17.32 x 6.65 | 115 |
| `coa_loads` | array without centroid | amplifier load diodes `mel`, `mtl`, `mtm`, 1 | 1 | `vss` | 11.97 x 9.94 | 119 |
| `coa_rz` | resistor string, `res_high_po` | both nulling resistors, 2 segments of 2.85 x 6.74 um, ABBA | 1 | `vss` | 21.53 x 23.93 | 515 |
| `coa_rbias` | resistor row, `res_high_po` | `rcp`, `rgd`, `rrt`, `rrc`, one segment each of 0.35 um width | 1 | `vss` | 6.53 x 55.88 | 365 |
| `coa_cc` | MiM array, shared bottom | both compensation capacitors, 32 units, 8 x 8 checkerboard | 10 | `vss` | 154.22 x 120.14 | 18528 |
| `coa_ct` | MiM array, one capacitor | tail amplifier capacitor, 1 unit in 8 dummies | 3 | `vss` | 43.82 x 36.42 | 1596 |
| sum | | | | | | 39401 |

The sizes are each cell's bounding box as `make` printed it at 0ab5f54, metal that reaches past a ring included. The transistor groups take 18,397 um2, the MiM cells 20,124 um2 and the resistors 880 um2, about 0.039 mm2 before any routing between the cells. The plan put the capacitor array near 180 x 70 um (12,600 um2) for 18 units a side, and `coa_cc` with 32 units a side comes out at 154 x 120 um (18,528 um2). The 60 x 60 um `width` and `height` stretch rows were already out of reach with the array alone. `coa_ct` spends 1596 um2 on a 0.2 pF capacitor because of its ring of eight dummy units. It keeps that ring in the block, where it takes a row of its own under `coa_cc` (see Layout).

A few groups cannot be common-centroid as sized:

- `mem`, `mel`, `mtl` and `mtm` have one finger each, and two one-unit members can never share a centroid. `mem` takes the centre of `coa_cmsink` between the sinks that mirror it. The other three stand side by side in `coa_loads`, whose rule file lists them under `guarded`, so only their ring is judged. The common-mode and the auxiliary amplifiers' loads are therefore matched by their size alone, which moves the amplifiers' offsets and not a row.
- `coa_tailc` and `coa_biascg` hold one device each and are likewise `guarded`.
- Arrays of one-finger units take 1 finger a unit where 2 would leave more than one member with an odd unit count.

Every group cell passes DRC, LVS and RC extraction in `prims_sky130` (the MiM cells with capacitance only, like `mim_s` to `mim_l`), and the library's layout rules pass on every cell with its rule file. `signoff run signoff/prims_sky130.toml -j 2` at 758dbe0, whose cells are those of 0ab5f54, ended in SIGNOFF PASS in 145 s beside other runs, with 52 cells (the 24 of the primitives and the 28 group cells) and both faults caught. The array bench of `prims_sky130` reads the current ratios of `coa_copies`, `coa_outn` and `coa_nbias` on their RC-extracted netlists, at worst 0.0023, 0.014 and 0.013 % against the 0.5 % rows (`doc/prims_sky130.md`, run at cf271dd).

## Layout

`designs/coa/layout.py` places the group cells with `finmatch.block` and writes `build/gds/coa.gds` and its rule file. The block measures 170.26 x 836.82 um (0.142 mm2) at 0ab5f54. The array of 32 units a side takes the full width between the supply columns, `ct` a row of its own under it, and `coa_copyc`, with the cascodes of both copies, four rows. Every group cell is centred on the vertical axis, one cell a row, in this order from the bottom:

| rows | groups |
|---|---|
| input buffer | `input`, `copies`, `ibc`, `ib`, `pmirror`, `pmirrorc`, `copyc` |
| common-mode loop and tail | `cmsinkc`, `cmsink`, `cmsourcec`, `cmsource`, `tailc`, `cmin`, `loads`, `auxin` |
| bias | `nbias`, `pbias`, `pcas`, `rbias`, `biascg` |
| gain stage, fold and outputs | `gain`, `foldsource`, `fold`, `outn`, `outp` |
| compensation | `rz`, then `ct` at x = -40 um in a row of its own, mirrored so that its top plate faces down, then `cc` |

Rows are 2 um apart, and 3 um under `cc` to leave room for the `zn` bus and the `vss` strap. The gain pair sits under the fold so that its drains `fp` and `fn` take 34 um routes (The phase margin after extraction, above). `ct` took the row of `rz` at first, but there the two cells' `vss` pins lie at one height and each drops its own via3 cluster onto the same supply column, which DRC reads as overlapping cuts. A single column keeps every net of the two sides a mirror image, and it puts the array above the output mirrors and the inputs at the bottom edge (case U3), at the cost of a tall, narrow block.

Each pin of a group cell is a metal3 strip. The router runs vertical metal4 tracks on a 0.64 um pitch about the axis and drops a via3 cluster wherever a track crosses a strip of its net. A side pair takes tracks -k-1 and k, so side p's net is the image of side n's, and every pair is checked for equal via count and for lengths within 4 um. The largest difference, 3.1 um, is in `x1p` and `x1n`, whose strips in `coa_input` do not lie at mirrored positions. `outp` and `outn` are the only nets that cross the axis. They are declared a crossing pair on the two tracks either side of it, 32.8 and 32.2 um long with 4 via3 sites each, and leave at the block's top edge. Nets with one member on the axis (`a`, `b`, `zn`, the bias and tail nodes) take one track each. `vss` and `vdd` run on metal4 columns 2 um wide at x = +-80 um and +-83 um, outside the array of 154 um, tied to the ring strap of every group on that rail, and `iref` enters on a column at x = -73 um, 234 um long. No metal3 or metal4 of another net crosses the MiM array.

The inputs run on 2 um columns from their pins at the bottom edge into `coa_input` (M1) and `coa_copies` (M2). From each pin to the point where the M1 and M2 branches split, `inp` measures 0.15 Ohm and `inn` 0.17 Ohm, against a budget of 3 Ohm that the build enforces. Metal outside the follower loop adds straight to Rin, so 3 Ohm a side adds 6 Ohm to the differential figure, a tenth of the 60 Ohm margin at `ss_hot`.

The nulling resistors' string sits under the array, which holds C1 and C2 in one checkerboard. Its top plates come out on two metal4 combs, `zn` along the array's bottom edge and `zp` along its top. `zn` runs 16 um straight up from the string. `zp` leaves the string on metal3, climbs a column at x = 86 um outside the supplies and comes over the top, 330 um in all. The two sides' compensation branches are therefore not images of each other. The extraction of the sign-off run at 1ad51bc gives `zp` 436 fF to `vss` and `zn` 413 fF, 6.8 % and 6.4 % of one capacitor, and couples them by 72 fF.

`make picture` renders the block from the GDS with KLayout's Python module into `build/coa.png`, with only metal3, via3, metal4 and the MiM layer and the main pin labels into `build/coa_routes.png`, and the bottom and top of the block into `build/coa_inputs*.png` and `build/coa_top*.png`. The pictures at 6577cd9 show the single column of group cells with their rings, the two supply columns a side with a metal3 strap into every ring, and the array and `ct` across the full width at the top. The input columns run straight up from the bottom edge through `coa_input` into `coa_copies`, with a via3 cluster on every strip. A and B run the height of the block from `coa_copies` to the string, on tracks at x = -4.8 and -1.6 um, so both lie on side p's half of the axis; at 6577cd9 B ran beside `fp` on the next track for 176 um, which the move of the gain pair ended. The `zp` detour round the right of the array is plain in the top picture. At 0ab5f54 the top picture (window from y = 635 to 834 um) shows the array of 10 x 10 units with its dummy ring across the width between the supply columns, `ct` on the left in its own row under it, the string's pins `a`, `b`, `zn` and `zp` at its lower edge, `zn` running straight up into its comb under the array, and `zp` on metal3 to the column at the right and over the top.

## Faults

Each fault of the specification is a patch under `tests/faults/` that `signoff run signoff/coa_sky130.toml` applies to a copy of the project, rebuilds and judges (`[[fault]]` entries of `signoff/coa_sky130.toml`). The figures and times below are those of the clean-clone CI run of 34280b7, in which every fault was caught (`faults`, 4 of 4 items passed, 1217 s). Each time runs from the patch to the verdict, with the four faults planted side by side and each given four of the sixteen run slots that `scripts/signoff-all` names on eight cores.

| fault | patch | what it changes | caught by | figure | time |
|---|---|---|---|---|---|
| `rin` | `coa_rin.patch` | M2 drawn with fingers of w = 530 nm and l = 5000 nm in place of 5280 and 1000 nm, and its copies with it, because they share its group cell and one size; both finger counts kept | `spec:rin` | 157.8 Ohm at `ss_hot`, 3 of 5 corners over 100 Ohm | 137 s |
| `cmrr` | `coa_cmrr.patch` | the source of `mopp`, side p's cross-coupled output PMOS mirror, on a net of its own in place of `vdd`, so the path from `vdd` into `outn` is open in schematic and layout alike | `spec:cmrr` | 43.86 dB at `ff_cold` sample 8, 74 of 90 samples under 70 dB | 1216 s |
| `ring_space` | `coa_ring_space.patch` | the input pair's guard ring 265 nm from its end dummies, one grid step under the kit's tap-to-diffusion spacing of 270 nm | `drc` (`difftap.3`) | 4 markers at the input pair | 22 s |
| `ring_missing` | `coa_ring_missing.patch` | `coa_nbias` drawn with no tap under its ring | `make rules`, which prints `coa: guard ring missing around group nbias` | exit 2 | 21 s |

The `rin` patch reads, at tt, `ss_hot`, `ff_cold`, `ss_cold_slow` and `ff_hot_high`, 105.4, 157.8, 77.2, 81.9 and 153.1 Ohm after extraction. The loop expression of `sizing.py`, 1/((gm1 + gmb1) gm2 (ro1 || r_src)) per side from the gm/ID tables, gives 101.5, 193.8 and 65.6 Ohm at tt, `ss_hot` and `ff_cold` for the patched sizes, against 20.5, 29.2 and 17.0 Ohm for the intact ones, and the schematic's bench read 104.4, 156.5 and 76.3 Ohm (both at 0ebe8f8, whose M1, M2 and bias are those of the present block). The estimate and the bench agree within a factor of 1.24, so a factor of 2 in either would show. A single slip of M2 does not reach the row: with 2 fingers in place of 20 Rin reads 43.4 Ohm at `ss_hot`, and with L = 3 um 96.7 Ohm (runs at 0ebe8f8), as case R12 of the review expected. The narrow, long device also starves the follower of headroom, and Aid falls to 15.8 dB at `ss_hot` and 10.3 dB at `ff_hot_high`.

The `cmrr` patch opens the source and not the drain of `mopp`. With one drain open the block does not build, because `outp` and `outn` are a crossing pair whose routes must have equal via3 sites, and with both drains open the sides stay alike and the schematic read 117 to 146 dB. With the source open, `outn` loses its PMOS source while `outp` keeps `mopn`, DRC, LVS and extraction pass, and the intact block's worst samples of 81.97, 84.65 and 79.84 dB at tt, `ss_hot` and `ff_cold` fall to 44.99, 46.58 and 43.86 dB. Sixteen of the 90 patched samples still read over the row, the best 91.32 dB, so a single sample would not always catch the fault.

The `ring_missing` patch takes the ring of `coa_nbias`, whose neighbours, `coa_auxin` below and `coa_pbias` above, have N-well rings. At 0ebe8f8 the same patch on `coa_input`, `coa_gain` or `coa_rbias`, each with a P+ ring of a neighbour within 5 um, made `make rules` print `guard ring around group ... is not closed` in place of `missing`. That still fails the block, but not with the line that the fault expects.

## Not covered yet

- The internal loop margins of the loops study come from the schematic only. The `tran` bench sees the extracted block.
- The internal loops are measured with ideal current sources at the inputs only.
- The extracted runs do not fit the CI budget (Run times).
- The copies of the parasitics study were run on the netlist extracted at 1ad51bc, before the cascode under the copy into the PMOS diode, on `ac` at tt, `ss_hot` and `ff_cold`, and not at the project's corners `ss_cold_slow` and `ff_hot_high`. The copies on `tran` at `ss_hot` were run before the resistor revision. No copy was run on `cm` or `noise`.
- The scores on the extracted block ran on copies with the `vss` and `vdd` resistors merged, 900 samples of the block of 1ad51bc and 900 of the present block. The netlist as extracted ran only 90 seeds of the block of 1ad51bc and two seeds of the present block, all at `ff_cold` (CMRR under mismatch).
- The crossings have not been run on the extracted block.
- Case 1's x y term of the equations study was not evaluated at `ff_hot_high`. The samples that failed there sat at an operating point on the old body's negative branch, and the equations study runs at the locked corners only. The present design holds the row there by 16.6 dB on the schematic and 15.0 dB after extraction.
- The `tran` bench's window assumes a common-mode loop at 0.2 MHz or faster. With 32 units a side the loop crossed at 0.183 MHz after extraction at ff, 125 C, 1.98 V with low resistors and high capacitors on the block of 1ad51bc, a split of the passive corners that no corner of the project holds, so the window there was 9.1 time constants (case E1 of `doc/design_review.rst`). The present block's loop is faster at the sign-off corners in the loops study, and that split was not run again.
- The headroom table runs at ss, -40 C, 1.62 V only. At `ff_hot_high` without mismatch the tail source `mt1` keeps 34 mV over its saturation voltage and the tail cascode `mt2` 46 mV, under the table's 50 mV, because the common-mode loop holds the tail node at its reference of 0.265 V there. `mt2` reaches its saturation voltage when 0.75 uA is drawn from each of A and B, where the extracted block's 30 samples at that corner draw 0.27 uA at most. No row reads that margin, and `cmrr_ff_hot` holds by 15.0 dB after extraction. These figures come from the review of the copies' cascode on the schematic and extracted block of 0ab5f54.
- The gain floor reads 0.5004 to 0.5016 at `ff_cold_res_high` on copies of the netlist extracted at 1ad51bc, over the project's bound of 0.5 that `sizing.py` holds on the schematic's estimate (case E2).
- The `tran` bench judges the damping of the slowest loop. A fast internal loop with a poor margin that does not oscillate dies out before the window ends, so only the loops study sees it.
- Every resistor is `res_high_po`, whose temperature coefficients ngspice applies. The voltage coefficient of its body and heads, which the kit leaves commented out as still to be verified, is in no simulation.
- The stretch row `cmrr_conversion` is missed (28.0 dB at the worst sample after extraction and on the schematic) and `ugf` is missed (3.08 MHz at `ss_hot` after extraction, 3.46 MHz on the schematic). The compensation of 32 units a side is the second of the three attempts at `ugf` that a release needs for a row out of reach, and the first, 18 units a side, read 5.25 MHz. The crossing lies under the first parasitic poles, the copies' PMOS diode near 15 to 20 MHz, Rz cannot grow past the floor bound of 0.5, and the margin after extraction asks for the larger capacitor.
