# COA on SKY130, schematic level

The COA turns a differential input current into a differential output current with a gain of about 70 dB. On each side the input device M1 (common gate at `vbcg`) and the source-grounded M2 form a local loop that holds the input node near 0.18 V, so the input resistance is a few ohms per side. NMOS copies of M2 at k = 0.5 carry the signal to the high-impedance nodes A and B. One copy feeds a PMOS diode whose cascoded mirror sources into the own side's node, and the other sinks through a cascode from the opposite side's node, so differential currents add at A and B and common-mode currents cancel. The gain pair M15/M16 turns V(A) and V(B) back into current. Its drains are folded through PMOS cascodes into NMOS diodes, and the output mirrors cross-couple so that a current into `inp` leaves `outp`.

We depart from the plan's circuit in three places, each written up with its review in `doc/design_review.rst` (section "COA revision on SKY130"):

- A and B carry shunt MiM capacitors to `vss` (17 units of 10 x 10 um, 3.4 pF a side). A Miller capacitor with a nulling resistor to the gain-stage drain feeds the input current forward into the fold and leaves a gain floor near 0 dB (case C1).
- The common-mode loop senses the pair's common source node with a PMOS-input amplifier whose two loads are diodes. The sinks at A and B mirror the reference-side diode, so A and B hold the loop's only slow pole (case F1).
- Bias levels come from poly resistors under or over diodes of the devices they bias, fed from the 10 uA reference.

The sizes come from `designs/coa/sizing.py`, which writes `designs/coa/sky130.toml`, and `designs/coa/schematic.py` writes the subcircuit from that table and `designs/coa/topology.py`. The budgets, the estimated pole list and the headroom table are in `doc/coa_sizing_sky130.md`.

## Pins

| pin | function |
|---|---|
| `inp`, `inn` | differential current inputs, near 0.18 V |
| `outp`, `outn` | differential current outputs |
| `iref` | 10 uA reference current into the block |
| `vdd`, `vss` | supply, 1.8 V nominal |

## Figures on the schematic

From `signoff run signoff/coa_sky130.toml` at commit f7aca05, 2026-12-24, on the schematic (the layout is not drawn yet). Margin is the distance from the worst corner to the limit.

| row | limit | tt | ss_hot | ff_cold | margin |
|---|---|---|---|---|---|
| `aid` (dB) | at least 60 | 73.9 | 71.5 | 74.3 | 11.5 dB, and 8.5 dB over the 63 dB target at `ss_hot` |
| `pm` (deg) | at least 55 | 68.9 | 71.9 | 65.8 | 10.8 degrees |
| `rin` (Ohm) | at most 100 | 21.8 | 40.3 | 16.7 | a factor of 2.5 at `ss_hot` |
| `idd` (uA) | at most 250 | 188.9 | 187.2 | 193.8 | 56 uA |
| `servo` (uA), our own row | at most 0.2 | 0.0000000003 | 0.0000000009 | 0.0000000003 | the schematic is symmetric, so only numerical error remains |
| `ugf` (MHz), stretch | at least 100 | 9.1 | 6.6 | 12.1 | missed, expected out of reach |

The `servo` row holds the bench servo's DC current under 1 % of IB1 (20 uA, the plan's figure, 0.2 uA). The phase of Aid at 1 kHz lies between -25 and -35 degrees, because the pole at A lies between about 1.4 and 2.1 kHz, so the polarity check (Re(Aid) > 0) passes at every corner. One `ac` run of the schematic takes about 6 s on this machine, for 900 frequency points from 10 Hz to 10 GHz.

## Estimates against the benches

`sizing.py` estimates the gain from Eq. 4, Rin from the loop expression and the margin from its pole list, all from gm/ID tables swept at each device family's working Vds. The gain estimate is the DC value, so the table gives it at 1 kHz with the estimated pole at A. The bench figures are those of the run above.

| figure | tt, estimate / bench | ss_hot, estimate / bench | ff_cold, estimate / bench |
|---|---|---|---|
| Aid at 1 kHz (dB) | 75.4 / 73.9 | 72.9 / 71.5 | 76.7 / 74.3 |
| Rin (Ohm) | 20.5 / 21.8 | 29.2 / 40.3 | 17.0 / 16.7 |
| unity gain (MHz) | 9.6 / 9.1 | 7.7 / 6.6 | 11.2 / 12.1 |
| margin (deg) | 69.0 / 68.9 | 70.2 / 71.9 | 68.3 / 65.8 |

The estimates hold within 2.5 dB and 3 degrees. Rin at `ss_hot` is the exception, 28 % low. The tables sweep M1 at 0.40 V of Vds, which it has at tt, but at `ss_hot` the high resistor corner raises V(inp) to 0.21 V and M2's gate falls to 0.54 V, so M1 has 0.33 V and its gm ro drops from 141 to 95 (operating points of the schematic at the two corners).

## Benches

`benches/coa/op.sp` prints `idd_ua` and `servo_ua`, and `benches/coa/ac.sp` prints `aid_db`, `ugf_mhz`, `pm_deg`, `rin_ohm` and `servo_ua`. Both load each output with 1 kOhm to half the supply, feed `iref` from an ideal 10 uA source and hold the operating point with a DC servo of unit gain and a 0.1 mHz corner. The `ac` bench counts the phase margin from DC and prints `polarity = failed` in place of `aid_db` and `pm_deg` when Re(Aid) at 1 kHz is not positive, which `signoff` reads as a failed run.

`tests/test_coa_benches.py` runs both decks on the ideal COA of `tests/cases/ideal_coa.spice` and compares every figure with its closed-form value:

- Gain within 0.05 dB, margin within 0.5 degree, UGF and Rin within 1 %, supply current within 1 %.
- A first pole at 4.14 kHz with a true margin of 60 degrees reads 60.0, where the margin counted from 1 kHz would read 73.6.
- A first pole at 5.92 kHz with a true margin of 46 degrees reads 46.0 and fails the row.
- An inverted gain fails the polarity check.
- A second 0 dB crossing is read at the last falling one.
- A phase a whole turn down at 1 kHz is shifted back.
- A known input offset is read by the servo.
- A missing figure and unparsed figure lines fail the parser.

## Internal loops

The differential `pm` row cannot see the common-mode loop, the tail's auxiliary loop or the M1 and M2 follower. We made three runs on the schematic at commit 4aa4042, whose decks are not kept. The `tran` bench and the loop-gain probes of step 3 are to replace them.

- A transient with a 5 % step of `iref` and a 20 mV step of `vdd` settles at all three corners with about 15 % overshoot on the tail node. The same run on the mirror-loaded error amplifier of the first sizing oscillated near 6.5 MHz.
- The follower loop, broken at M2's gate with a replica of M2 on M1's drain, has 61.6 to 62.0 degrees of margin at 56 to 78 MHz.
- One `.noise` run gave 8.6, 8.0 and 9.4 pA/sqrt(Hz) input-referred at 100 kHz at tt, `ss_hot` and `ff_cold`, against the 15 pA/sqrt(Hz) row.

## Not covered yet

- The rows `cmrr`, `noise`, `psrr_vdd`, `psrr_vss` and `cmrr_conversion` have no bench yet. They come in step 3, with mismatch, the `tran` bench and the equations study.
- No layout exists, so no row is judged after extraction.
- The resistors' temperature coefficients are absent from every simulation here, because ngspice leaves them out of the kit's model (case F5). Only the headroom table applies them, by hand.
