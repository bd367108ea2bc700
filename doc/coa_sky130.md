# COA on SKY130, schematic level

The COA turns a differential input current into a differential output current with a gain of about 70 dB. On each side the input device M1 (common gate at `vbcg`) and the source-grounded M2 form a local loop that holds the input node near 0.18 V, so the input resistance is a few ohms per side. NMOS copies of M2 at k = 0.5 carry the signal to the high-impedance nodes A and B. One copy feeds a PMOS diode whose cascoded mirror sources into the own side's node, and the other sinks through a cascode from the opposite side's node, so differential currents add at A and B and common-mode currents cancel. The gain pair M15/M16 turns V(A) and V(B) back into current. Its drains are folded through PMOS cascodes into NMOS diodes, and the output mirrors cross-couple so that a current into `inp` leaves `outp`.

We depart from the plan's circuit in four places, each written up with its review in `doc/design_review.rst`:

- A and B carry shunt MiM capacitors to `vss` (32 units of 10 x 10 um, 6.4 pF a side). A Miller capacitor with a nulling resistor to the gain-stage drain feeds the input current forward into the fold and leaves a gain floor near 0 dB (case C1).
- The common-mode loop senses the pair's common source node with a PMOS-input amplifier whose two loads are diodes. The sinks at A and B mirror the reference-side diode, so A and B hold the loop's only slow pole (case F1).
- The output of the tail's auxiliary amplifier carries one MiM unit (0.2 pF) to `vss`. Without it the tail's loop crosses over near 100 MHz with 9 to 18 degrees of margin (case L1).
- Bias levels come from poly resistors under or over diodes of the devices they bias, fed from the 10 uA reference.

The copies' PMOS mirror (L = 2 um) and the output mirrors (L = 3 um NMOS, 2 um PMOS, at gm/ID of 12) are long for CMRR under mismatch (case R4). The sizes come from `designs/coa/sizing.py`, which writes `designs/coa/sky130.toml`, and `designs/coa/schematic.py` writes the subcircuit from that table and `designs/coa/topology.py`. The budgets, the estimated pole list and the headroom table are in `doc/coa_sizing_sky130.md`, and the paper's equations against the benches in `doc/coa_equations.md`.

## Pins

| pin | function |
|---|---|
| `inp`, `inn` | differential current inputs, near 0.18 V |
| `outp`, `outn` | differential current outputs |
| `iref` | 10 uA reference current into the block |
| `vdd`, `vss` | supply, 1.8 V nominal |

## Figures on the schematic

From `signoff run signoff/coa_sky130.toml` at commit 99364bb, 2026-12-24, on the schematic (the layout is not drawn yet). Mismatch rows give the worst of 30 samples. Margin is the distance from the worst corner to the limit.

| row | limit | tt | ss_hot | ff_cold | margin |
|---|---|---|---|---|---|
| `aid` (dB) | at least 60 | 72.0 | 69.4 | 73.2 | 9.4 dB, and 6.4 dB over the 63 dB target at `ss_hot` |
| `pm` (deg) | at least 55 | 65.1 | 68.9 | 61.9 | 6.9 degrees |
| `rin` (Ohm) | at most 100 | 21.8 | 40.3 | 16.7 | a factor of 2.5 at `ss_hot` |
| `cmrr` (dB), 30 samples | at least 70 | 77.6 | 80.5 | 75.3 | 5.3 dB |
| `noise` (pA/sqrt(Hz)) | at most 15 | 8.5 | 7.9 | 9.3 | 5.7 pA/sqrt(Hz) |
| `idd` (uA) | at most 250 | 188.1 | 186.2 | 192.8 | 57 uA |
| `servo` (uA), ours | at most 0.2 | 2e-10 | 2e-10 | 6e-10 | only numerical error remains |
| `servo_mismatch` (uA), ours, 30 samples | at most 3 | 0.71 | 0.58 | 0.84 | 2.2 uA |
| `start`, ours | at least 1 | 1 | 1 | 1 | |
| `settle_dm` (%), ours | at most 1 | 2e-7 | 2e-7 | 3e-7 | |
| `settle_bias` (%), ours | at most 1 | 2e-5 | 1.1e-4 | 3e-5 | |
| `ugf` (MHz), stretch | at least 100 | 4.7 | 3.4 | 6.1 | missed, expected out of reach |
| `psrr_vdd` (dB), stretch | at least 70 | 274 | 248 | 250 | numerical residue of a symmetric circuit, see below |
| `psrr_vss` (dB), stretch | at least 70 | 232 | 226 | 237 | the same |
| `cmrr_conversion` (dB), stretch, 30 samples | at least 70 | 26.0 | 27.6 | 24.8 | missed |

The phase of Aid at 1 kHz lies between -45 and -59 degrees, because the pole at A now lies between 0.6 and 1.0 kHz, so Aid at 1 kHz sits 3 to 6 dB under its DC value. The polarity check (Re(Aid) > 0) passes at every corner.

The two sides of the schematic are exact copies, so a supply step gives no differential output, and the `psrr` rows print what is left of the arithmetic. The locked rows draw no mismatch samples.

The equations study (`doc/coa_equations.md`) draws its 30 samples with the same seeds through `finmatch.spice`'s header. Its decks differ from those of `signoff` in their model header and their probes, and with the same seeds its samples come out different: its worst `cmrr_db` is 79.5, 82.7 and 76.8 dB where the row's is 77.6, 80.5 and 75.3 dB.

## Estimates against the benches

`sizing.py` estimates the gain from Eq. 4, Rin from the loop expression and the margin from its pole list, all from gm/ID tables swept at each device family's working Vds. The gain estimate is the DC value, so the table gives it at 1 kHz with the estimated pole at A. The bench figures are those of the run above.

| figure | tt, estimate / bench | ss_hot, estimate / bench | ff_cold, estimate / bench |
|---|---|---|---|
| Aid at 1 kHz (dB) | 72.9 / 72.0 | 70.7 / 69.4 | 74.2 / 73.2 |
| Rin (Ohm) | 20.5 / 21.8 | 29.2 / 40.3 | 17.0 / 16.7 |
| unity gain (MHz) | 5.0 / 4.7 | 4.0 / 3.4 | 5.8 / 6.1 |
| margin (deg) | 64.0 / 65.1 | 65.4 / 68.9 | 63.5 / 61.9 |

The estimates hold within 1.3 dB and 3.5 degrees. The pole list reads 1.6 degrees over the bench at `ff_cold`, so it sizes the capacitors for 63 degrees. Rin at `ss_hot` is 28 % low. The tables sweep M1 at 0.40 V of Vds, which it has at tt, but at `ss_hot` the high resistor corner raises V(inp) to 0.21 V and M2's gate falls to 0.54 V, so M1 has 0.33 V and its gm ro drops. The loop expression taken from the schematic's own operating point holds within 1 % at every corner (`doc/coa_equations.md`).

## Benches

The open-loop benches share one circuit, `benches/coa/open_loop.inc`. It loads each output with 1 kOhm to half the supply, feeds `iref` from an ideal 10 uA source and holds the operating point with a DC servo of unit gain and a 0.1 mHz corner. Each open-loop bench prints the servo's DC current as `servo_ua`.

| bench | stimulus | figures |
|---|---|---|
| `op` | none | `idd_ua` |
| `ac` | 1 A differential AC current, 10 Hz to 10 GHz | `aid_db` at 1 kHz, `ugf_mhz`, `pm_deg` counted from DC, `rin_ohm` |
| `cm` | the differential current at 1 kHz, then 1 A common mode into each input | `cmrr_db`, Aid over the output common mode per input common mode; `cmrr_dc_db`, Aid over the differential output per input common mode |
| `noise` | `.noise` of the differential output voltage against the drive | `in_pa` at 100 kHz |
| `psrr` | the differential current at 1 kHz, then 1 V AC on `vdd`, then on `vss` | `vdd_db`, `vss_db`: Aid over the differential output current per supply volt times 1 kOhm |
| `tran` | unity current feedback, `vdd` ramped from 0 V in 10 us, then a 2 uA differential step, a 5 % step of `iref` and a 20 mV step of `vdd` | `start_ok`, `settle_dm_pct`, `settle_bias_pct` |

The `ac` bench prints `polarity = failed` in place of `aid_db` and `pm_deg` when Re(Aid) at 1 kHz is not positive, which `signoff` reads as a failed run.

The `tran` bench returns each output current to its own input through bench-only current-controlled sources. Each step is followed by a window of ten time constants of a 0.2 MHz crossover (7.96 us), under the common-mode loop's 0.26 to 0.31 MHz to leave room for the capacitance that extraction adds at A and B. The residual is read over the half period after each window. The figures are defined as follows:

- `start_ok` is 1 when, over the span before the first step, A, B, the tail node, M1's drains and both inputs sit within 10 mV of an `op` of the same circuit at full supply, and the supply current within 1 %. The smallest branch of the current table, 2.5 uA, is 1.3 % of the total.
- `settle_dm_pct` is the differential output current's distance from an `op` of the closed loop with the step applied, per 2 uA step. A block that does not respond reads near 100.
- `settle_bias_pct` is the largest residual of A, B, the tail node and M1's drains after the `iref` and `vdd` steps, each per the node's own excursion in the window (at least 1 mV). A loop with 20 degrees of margin at the bench's crossover reads 14.1 %, and one with 41 degrees about 1 %.

## Bench proofs

The decks are proved on the ideal COA of `tests/cases/ideal_coa.spice`, a circuit of controlled sources whose figures are known in closed form. `tests/test_coa_benches.py` and `tests/test_coa_tran.py` compare every figure with its hand value:

- Gain within 0.05 dB, margin within 0.5 degree, UGF and Rin within 1 %, supply current within 1 %. A first pole at 4.14 kHz with a true margin of 60 degrees reads 60.0, where the margin counted from 1 kHz would read 73.6, and one at 5.92 kHz with 46 degrees reads 46.0 and fails the row.
- An inverted gain fails the polarity check, a second 0 dB crossing is read at the last falling one, and a phase a whole turn down at 1 kHz is shifted back.
- An output common mode of 0.01 and a conversion of 0.05 per input common mode read within 0.1 dB of their hand values. A reading of `outp` alone would differ by 10.9 dB.
- A resistor of 1.66 kOhm across the inputs, the only noisy element of the ideal COA, reads sqrt(4kT/R) within 2 %, and a quarter of it reads twice that.
- Supply couplings of 0.2 and 0.5 mS per volt read within 0.1 dB on each rail, in both assignments.
- An input offset 1 % past and 1 % short of each servo limit (0.2 uA without mismatch, 3 uA on mismatch samples) is read on the right side of it.
- A common-mode loop of 20 degrees, excited by `iref` and `vdd` as in the real block, reads 14.1 % and fails the settle row. Loops of 40 and 42 degrees fall on either side of the 1 % limit, and one of 60 degrees reads 0.01 %.
- An ideal COA that stays latched off after the supply ramp, while its `op` is on, reads `start_ok` 0, and a block that does not respond reads `settle_dm_pct` near 100.
- A missing figure and an unparsed figure line fail the parser for every bench.

## Runs outside CI

Each was made on the schematic at commit 98e4cc2, whose design files are those of the sign-off run above.

The `cmrr` row is the worst of 30 fixed samples. One 300-sample run at `ff_cold`, where gm/ID is highest, shows how far that worst sample can be trusted:

    signoff sim signoff/coa_sky130.toml cm --corner ff_cold --schematic --samples 300

| figure | worst | mean | sigma | worst of the first 30 |
|---|---|---|---|---|
| `cmrr_db` (dB) | 74.4 | 97.1 | 14.0 | 75.3 |
| `cmrr_dc_db` (dB) | 24.8 | 41.5 | 10.1 | 24.8 |
| `servo_ua` (uA) | 0.95 | 0.22 | 0.18 | 0.84 |

The worst of 300 sits 0.8 dB under the worst of the 30 that CI runs, and 4.4 dB over the row. The first 30 samples of this run are the samples of the CI row. The distribution is skewed towards high values, because CMRR goes as 1/|x y| and the product often nears zero, so the sigma in dB says little about the low tail.

The supply rejection with mismatch, 30 samples at tt:

    signoff sim signoff/coa_sky130.toml psrr --corner tt --schematic --samples 30

reads 74.7 dB at the worst sample on each rail. Both rails give the same figure, because the block sees only vdd - vss: its inputs face current sources and its outputs face 1 kOhm against a high output resistance.

The first crossings, with the shortest benches, from the extra corners of `designs/coa/crossings.toml`:

    signoff sim designs/coa/crossings.toml op --corner NAME --schematic
    signoff sim designs/coa/crossings.toml ac --corner NAME --schematic

| crossing | corner | `aid_db` | `pm_deg` | `rin_ohm` | `idd_ua` | `ugf_mhz` |
|---|---|---|---|---|---|---|
| slow and cold | ss, -40 C, 1.62 V | 72.6 | 64.5 | 17.4 | 176.5 | 5.1 |
| fast and hot at low supply | ff, 125 C, 1.62 V | 69.6 | 66.8 | 40.6 | 188.3 | 3.8 |
| slow transistors, low passives | ss, 27 C, 1.8 V, res and cap low | 71.3 | 61.9 | 20.7 | 188.1 | 5.2 |
| fast transistors, high passives | ff, 27 C, 1.8 V, res and cap high | 71.7 | 67.9 | 23.7 | 188.2 | 4.2 |

Every crossing meets every row of the two benches. The resistors' temperature coefficients are absent here too, because ngspice leaves them out of the kit's model (case F5).

## Run times

On this 8-core machine, one ngspice run of each bench at tt, started by hand from the decks that the sign-off run above wrote, with the machine otherwise nearly idle:

| bench | seconds |
|---|---|
| `op` | 2.4 |
| `ac` | 4.2 |
| `cm`, one mismatch sample | 5.6 |
| `noise` | 3.2 |
| `psrr` | 5.3 |
| `tran` | 8.9 |

A `tran` run costs 1.6 `cm` runs. The whole `coa_sky130` sign-off is 105 runs (90 of them `cm` samples) and took 81 s in the run above. The CPU time of those runs, about 580 s, comes to about 5 minutes on 2 cores. The extracted netlist will be slower, and its `cm` run is to be timed in step 5 against the plan's budget of about 5 s per `cm`-run equivalent on 2 cores.

## Not covered yet

- No layout exists, so no row is judged after extraction. The `tran` bench will then see the extracted block, but the internal loop margins come from the schematic only.
- The `tran` bench judges the damping of the slowest loop. A fast internal loop with a poor margin that does not oscillate dies out before the window ends, so only the loops study sees it.
- The resistors' temperature coefficients are absent from every simulation here, because ngspice leaves them out of the kit's model (case F5). Only the headroom table applies them, by hand.
- The stretch row `cmrr_conversion` is missed (24.8 dB at the worst sample) and `ugf` is missed (3.4 MHz at `ss_hot`).
