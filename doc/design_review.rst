Design review
=============

The first block built on finmatch's matched primitives is a fully differential current op-amp (COA) after the class-AB architecture in sections 2 and 3 of "An Ultra High CMRR Low Voltage Low Power Fully Differential Current Operational Amplifier". A PTAT temperature front end on the same primitives follows it. Before any design work, three reviewers who had no part in the plan read only the requirements and the plan and looked for faults. Their figures are hand estimates from the plan's numbers and the kit facts it quotes, and no kit model was simulated for that review. No limit of the specification was changed as a result. This note keeps the findings with their fixes and tracks where each one is covered. Steps 1 to 4 of the plan's order of work are done, step 3 on the schematic. Step 5, the COA layout on SKY130, is done except for what the statuses below leave open. Its figures after RC extraction come from the sign-off run of ``coa_sky130`` at 0ab5f54 (``signoff run signoff/coa_sky130.toml``), and the schematic figures beside them from ``signoff sim signoff/coa_sky130.toml op ac cm noise psrr tran --schematic`` at the same commit. DRC, LVS and extraction passed in that run, and every binding row was met. The Verilog-A rows stay listed in ``signoff/pending`` until step 6, and ``doc/coa_sky130.md`` gives that run's verdict and its faults. Findings about later steps are still open and name the step that will cover them.

Findings of the first review
----------------------------

Steps refer to the numbered order of work in the architecture plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 32 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
   * - R1
     - The Miller capacitor runs to the folding node (about 8 kOhm), where the gain is only about 2, so it acts as a shunt capacitor at A. With 0.4 pF the unity-gain frequency lands near 106 MHz among parasitic poles that lag about 175 degrees together, and the phase margin at tt is near -85 degrees.
     - serious
     - The full pole list is kept in ``sizing.py``. The capacitor is sized for 55 degrees at every corner (about 1.6 pF per side, Rz near 6.5 kOhm), with Rz > (1 + gm15/gm_fold)/gm15 at the slowest gm15 and the lowest resistor corner. The 100 MHz stretch row is expected out of reach.
     - The fix itself was replaced. The Miller branch gives a gain floor near 0 dB (case C1 below), so A and B carry MiM capacitors to ``vss``, each in series with a nulling resistor of 1.82 kOhm, two ``res_high_po`` segments of 2.85 x 6.74 um (U4, U5 and K1 below). With 18 units a side the row was missed after RC extraction, which took up to 8.3 degrees at 1faaf1c, and moving the gain pair under the fold gave back only 0.34 to 0.41 degrees. ``sizing.py`` therefore sizes the capacitors for 60 degrees in its estimate plus that loss (``EXTRACTION_LOSS``), which gives 32 units a side (6.4 pF) from 1cad50d. In the sign-off run of ``coa_sky130`` at 0ab5f54 the ``pm`` row reads 72.30, 76.42, 68.40, 78.34 and 67.23 degrees after extraction at tt, ``ss_hot``, ``ff_cold``, ``ss_cold_slow`` and ``ff_hot_high`` (72.02 to 83.76 degrees on the schematic), so it holds by 12.2 degrees. Closed for SKY130, and the ``pm`` row of ``coa_sg13g2`` comes in step 9. The 100 MHz stretch row stays listed in ``signoff/pending`` as missed, with 3.08 to 5.23 MHz after extraction in the second of three attempts.
   * - R2
     - Rin per side is about 1/((gm1 + gmb1) gm2 (ro1 || r_src)), so M1's own ro1 of about 1 MOhm sets the limit and a cascoded IB1 source does not help. Rin is 46 Ohm at tt and about 84 Ohm at ``ss_hot``, too close to the 100 Ohm row.
     - serious
     - M1 is made long enough for ro1 of 4 MOhm or more at ``ss_hot``, or its gate is boosted, keeping a factor of 2 of margin there. The loop expression goes into ``sizing.py`` and the equations study, and the input-node pole of the larger M1 is checked.
     - In the sign-off run of ``coa_sky130`` at 0ab5f54 the ``rin`` row reads 22.34, 41.55, 17.22, 18.10 and 39.32 Ohm after extraction at tt, ``ss_hot``, ``ff_cold``, ``ss_cold_slow`` and ``ff_hot_high``, against 40.96 Ohm at ``ss_hot`` on the schematic, so the factor of 2 is kept. A longer M1 was not the fix. At L = 4 um its source capacitance put the input-node pole under the follower loop's crossover and the gain peaked above 0 dB near 88 MHz, so M1 stays at L = 2 um, V(inp) was lowered to 0.18 V and IB1 raised to 25 uA. ``sizing.py`` evaluates the loop expression with M1's output resistance, and the equations study puts it within 1 % of the ``ac`` bench at the three locked corners (``make equations`` at 11cb03d, ``doc/coa_equations.md``). Closed for SKY130, and the ``rin`` row of ``coa_sg13g2`` comes in step 9 (R6).
   * - R3
     - Four copy currents share 40 uA, so the copy ratio is k = 0.5 (unit copies would cost 240 uA in all). The gain is then 60.0 dB at tt and about 58 dB at ``ss_hot``, under the 60 dB row.
     - serious
     - One copy ratio k drives both the current table and Eq. 4 in ``sizing.py``. Node A is cascoded in the baseline (about 8 MOhm), the design target is 63 dB at ``ss_hot``, and the cascode window is checked at ss, -40 C and 1.62 V.
     - ``sizing.py`` derives the current table and Eq. 4 from one k. In the sign-off run of ``coa_sky130`` at 0ab5f54 the ``aid`` row reads 71.16, 68.70, 72.59, 71.35 and 69.78 dB after extraction at tt, ``ss_hot``, ``ff_cold``, ``ss_cold_slow`` and ``ff_hot_high`` (69.45 dB at ``ss_hot`` on the schematic), so ``ss_hot`` is over the 63 dB target, ``aid_mismatch`` reads 68.50 dB at the worst of its 120 samples, and ``idd`` reads 191.6 uA at worst, at ``ff_hot_high``. The cascode window at A is in the headroom table of ``doc/coa_sizing_sky130.md`` at ss, -40 C and 1.62 V, and ``ss_cold_slow`` (ss, -40 C, 1.62 V, high resistors and capacitors) reads 71.35 dB after extraction. Closed for SKY130, and the rows of ``coa_sg13g2`` come in step 9.
   * - R4
     - Copy mismatch x turns a common-mode input into a differential signal at A and B, and output mirror mismatch y turns the amplified signal back into output common mode, so CMRR is about 16/(x y). With 20/1 um mirrors the worst of 30 samples is near 68 dB at tt, under the 70 dB row.
     - serious
     - Every mirror on the path is sized for sigma of 2.5 % per ratio or less (near 78 dB at the worst sample at tt), the x y term is printed beside Eq. 6, and mirror sizes are settled before the compensation. One 300-sample run at ``ff_cold`` is made outside CI.
     - The first sizing read 68.0 dB at the worst of 30 samples at tt, as predicted. The copies' PMOS mirror went to L = 2 um and the output mirrors to gm/ID of 12. The equations study prints the x y term beside Eq. 6 and finds the coefficient 4 where x and y are side-to-side differences (the plan's 16 counts one mirror's error, half of such a difference). Scores over 300 fresh seeds (``designs/coa/score.py``) found two samples under the row at ``ff_cold``, seed 9124 at 8404617 and seed 9048 at 1faaf1c, and both were held out in ``signoff/pending``. Larger output mirrors then needed 22 MiM units a side, which fill no square array, so they waited for the 32 units of R1. At 1ad51bc the output mirrors have 1.5 times their gate area (L = 3.66 um NMOS, 2.44 um PMOS). The score over seeds 9001 to 9300 at ``ff_cold`` on the 32-unit schematic reads 74.70 dB at its worst sample (seed 9250) against 72.94 dB with the earlier mirrors, with a mean of 98.67 dB. On copies of the present schematic that reproduce each draw, seed 9048 reads 71.18 dB and seed 9124 71.24 dB at ``ff_cold`` (69.39 and 69.47 dB with the earlier mirrors), and both rows left ``signoff/pending``. In the sign-off run of ``coa_sky130`` at 0ab5f54 the ``cmrr`` row reads 81.97, 84.65 and 79.84 dB at the worst of 30 samples after extraction at tt, ``ss_hot`` and ``ff_cold``, and ``cmrr_ff_hot`` 85.01 dB. A score over seeds 10001 to 10300 at each corner, on a copy of that extracted netlist with the ``vss`` and ``vdd`` resistors merged, reads 72.39, 75.22 and 70.20 dB at its worst sample at tt, ``ss_hot`` and ``ff_cold``, with no sample under the row, and the netlist as extracted reads the worst sample at 70.26 dB (``doc/coa_sky130.md``). Closed for SKY130, and the rows of ``coa_sg13g2`` come in step 9.
   * - R5
     - The SKY130 fold inverts the gain-stage current and a PMOS diode load does not, so a shared DC servo turns positive on one kit. A margin read as 180 plus the phase is then 180 degrees high and no design could fail the row.
     - serious
     - One sign of Aid on both kits, set by the output mirror wiring, and the servo's DC current printed. The ideal COA is run with both signs of gain and the inverted one must fail. The phase-margin definition first chosen here is replaced by the rule of case 3 below.
     - Closed by ``tests/test_coa_benches.py``: the ideal COA with inverted gain fails the polarity check of ``benches/coa/ac.sp``, and Re(Aid) at 1 kHz is positive at all three corners on the SKY130 schematic. The SG13G2 wiring comes in step 9.
   * - R6
     - On SG13G2 the input follower needs Vgs2 >= (Vdsat2 + 50 mV) + (Vdsat1 + 50 mV). With the NMOS threshold at 0.22 to 0.24 V at ss and 125 C it is 0 to 60 mV short (60 to 140 mV at the fast-and-hot crossing), M1 leaves saturation and Rin rises to about 0.9 kOhm per side.
     - serious
     - A level shift of about 0.15 V between M1's drain and M2's gate, inside the loop, with the IB1 source keeping 0.3 V at 1.08 V.
     - Open until step 9 (``rin`` row on ``coa_sg13g2`` and the fast-and-hot crossing with its margins printed).
   * - R7
     - M1's sources are ``inp`` and ``inn``. A merged-source pair joins them, and because schematic and layout would both follow the primitive, LVS passes on a shorted input.
     - serious
     - The separate-source common-centroid pair ``spair`` (pins ``da db sa sb g b``), with a shared gate and no diffusion shared between A and B units, signed off at three sizes before the COA uses it.
     - Addressed in step 1 by the spair cells in ``prims_sky130``, and the COA's M1 pair is drawn by the same primitive in its group cell ``coa_input``. LVS of the block passes in the sign-off run of ``coa_sky130`` at 0ab5f54, and the ``aid`` row, which would collapse on joined inputs, reads 68.70 dB or more after extraction at the five corners. Closed for SKY130. The pair on SG13G2 comes in step 8 and its COA in step 9.
   * - R8
     - A mirror's reference and output devices share one gate net, so a rule that tells members apart by gate net passes the order R R O O O O. MiM arrays and resistor strings have no gates at all.
     - serious
     - Members are grouped by the net that separates them (drain, top plate or resistor terminal), dummies are required for units and segments as well, and a rule-file entry that finds no group fails.
     - Closed on SKY130 by the library's layout rules (``finmatch.rules``, ``make rules``, notes in ``doc/layout_rules.md``). Members are told apart by gate net in the pair, by drain net in the separate-source pair, by top plate in the MiM array and by resistor chain in the string. The mirror's two rows are two groups told apart by drain net, the mirror row reached through ``xr`` and ``xo``. ``tests/test_rules.py`` builds a displaced-member case (one unit moved by 5 nm) and a scrambled-order case for ``pair_m``, ``spair_m``, ``mirror_m``, ``mim_m`` and ``res_m``, and a mirror whose two rows are scrambled in opposite directions. Each fails with its own line, and the displaced ones print the difference worked out by hand (0.625 to 2.5 nm). A rule-file entry that finds no device fails the cell. A probe of the rules with layouts made to slip past them found ten more cases, among them a tap that ties a signal to the substrate, PMOS units in a well that the ring does not tie, an empty slot in a row and a matched group of one member. Seven are mended, and three stay in the tests as listed misses (``doc/layout_rules.md``). Open for SG13G2 until step 8.
   * - R9
     - The servo loop crosses over at Aid k fc and not at fc, so a 0.1 Hz corner reads the gain 0.2 to 0.4 dB low and Rin 2 to 7 % low at 1 kHz.
     - minor
     - fc <= 1 kHz/(100 Aid k), sweeps from 10 Hz, and unity gain taken at the last falling 0 dB crossing.
     - Closed by ``tests/test_coa_benches.py``. The servo has k = 1 and its corner at 0.1 mHz, below 1 kHz/(100 Aid k) for Aid up to 1e5, and the tests show it reads a known offset and holds back 3/4 of it at a gain of 3.
   * - R10
     - Eq. 3 (1/gm1 - 1/gm2) vanishes at gm1 = gm2 and describes the paper's buffer, not ours, so its ratio to the bench carries no information.
     - minor
     - Eq. 3 is printed as written, and the bench is compared with the loop expression.
     - Closed by the equations study. Eq. 3 is printed as written and reads 37 to 69 times the bench, while the loop expression holds within 1 % (``doc/coa_equations.md``).
   * - R11
     - The area budget left out the MiM dummy ring and undercounted the guard rings. With 1.6 pF per side the array alone is about 50 x 50 um, and there are at least twelve ringed groups.
     - minor
     - The area budget is computed from the array pitch and the group list, the array is placed across the axis for equal routes to A and B, and the area rows are expected out of reach.
     - Recorded. The block measures 170.26 x 836.82 um (0.142 mm2) at 0ab5f54, with the MiM array of 32 units a side, a row of its own for ``ct`` and four rows for the copies' cascodes. Both stretch rows are missed and listed in ``signoff/pending``. Closed for SKY130, and the SG13G2 block comes in step 9.
   * - R12
     - At a fixed 20 uA, narrowing M2 alone keeps Rin under 100 Ohm until the IB1 source leaves saturation, so the planned Rin fault would not be caught for the stated reason.
     - minor
     - The patch sets M2's sizes so that gm2 falls far enough, its first lines say which sizes it sets and what they do, and the corner that catches it is recorded.
     - Closed for SKY130 by the ``rin`` fault of ``coa_sky130`` (``tests/faults/coa_rin.patch``). The patch draws M2 and its copies, which share M2's group cell, with fingers of w = 530 nm and l = 5000 nm in place of 5280 and 1000 nm and keeps both finger counts, and its first lines say so. In ``signoff run --only spec,drc,faults -j 3`` at 0ebe8f8, before the design changes of 1cad50d and 1ad51bc, ``spec:rin`` catches the fault in 339 s with 157.8 Ohm at ``ss_hot`` after extraction, and three of the five corners read over 100 Ohm. The patch applies unchanged to the present files. Beside the bench the loop expression of ``sizing.py`` gives 101.5, 193.8 and 65.6 Ohm at tt, ``ss_hot`` and ``ff_cold``, where the schematic bench reads 104.4, 156.5 and 76.3 Ohm and the extracted one 105.4, 157.8 and 77.2 Ohm. The fault on SG13G2 comes in step 9.
   * - R13
     - About 400 extracted COA runs per kit (90 per mismatch row and as many again for the CMRR fault) fit in 60 minutes on 2 cores only below about 14 s per run, and no run had been timed.
     - minor
     - One extracted ``cm`` run is timed before the COA is wired into CI, and CI prints the time of each configuration.
     - Timed, and over the budget. Before the resistor revision one RC-extracted ``cm`` run took 74.7 s alone on one core and one extracted ``tran`` run 119 s at tt, and 46.3 s and 95 s with ``rshunt=1e12`` in the options. The supply meshes of the group cells' rings carried 54,267 of the 59,678 resistors, and with them merged the ``cm`` run took 11.1 s (``doc/coa_sky130.md``). The ``cmrr`` fault of ``coa_sky130`` (``tests/faults/coa_cmrr.patch``) adds the 90 runs that the plan counted, and the clean-clone CI run of 34280b7 caught it with 43.86 dB at ``ff_cold``. On the block of 1ad51bc one extracted ``cm`` run takes 68.2 s and one ``tran`` run 108.9 s on one core, and that CI run simulated 255 extracted runs, 240 of them for ``coa_sky130``, in 20,970 run-seconds, about 2.9 hours on 2 cores. It took 5162 s in ``.ci/run`` on 8 cores with two scores beside it. ``unbuilt:ci_budget`` stays open (``doc/coa_sky130.md``).

The 14 s limit of R13 holds for one kit (400 runs at 14 s on 2 cores take 47 minutes). When ``coa_sg13g2`` joins CI in step 9 the count doubles, and 800 runs at 14 s take 93 minutes, so the same budget then needs about 7 s per run, or the mismatch rows of one kit moved out of CI.

Cases from the second review
----------------------------

A second reviewer read the plan and raised four cases that no row of the specification catches. Nothing was simulated for that review. All four concern parts that are not built yet, because the COA benches come in steps 2 and 3, a transient and stability bench would come with steps 3 and 5, and the PTAT front end is step 10. The arithmetic of each case was checked by hand and is shown below.

Internal loops without a stability check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The COA has three local loops besides the differential path. These are the common-mode loop at A and B, the auxiliary amplifier of the regulated tail (Fig. 4 in section 2 of the COA paper) and the M1 and M2 follower at each input. An internal loop can oscillate while every row passes. The ``op`` bench is a DC solution, ``ac`` and ``noise`` are linearised around it, and a linear analysis returns finite figures even at an unstable operating point. The ``pm`` row sees only the differential gain, which by symmetry does not contain the common-mode loop, and the ``cm`` row reads a single frequency.

For common mode the high-impedance tail holds the drain currents of M15 and M16, and with them the far end of each Miller capacitor, nearly still, so A sees about 1.6 pF rather than the 4.8 pF it sees differentially. The first pole of the common-mode loop is then at f = 1/(2 pi x 8 MOhm x 1.6 pF) = 12.4 kHz, as the reviewer found. The error amplifier adds a second pole at its high-resistance output. With two poles far apart, the margin is about 90 - atan(fc/fp2) degrees, so 55 degrees needs the second pole at least 1/tan(35 deg) = 1.43 times above the crossover. As an example, 40 dB of loop gain puts the crossover near 1.24 MHz with one pole. An error amplifier output of 1 MOhm into 1 pF (a pole at 159 kHz) moves the crossover down to 431 kHz with 22 degrees of margin, computed numerically for that two-pole loop. The case holds for the plan. For the follower the plan checks only the input-node pole against the loop's crossover during sizing, and the regulated tail has no check at all.

The fix is a transient bench on the extracted netlist at every corner. It ramps the supply from 0 V, then applies small common-mode and differential input current steps, and fails unless every node settles. Each internal loop's phase margin is printed from a loop-gain probe in an AC run. The transient runs count against the CI budget of R13.

Status: covered on the schematic, and after RC extraction by the ``tran`` rows. The internal loop margins are read on the schematic only. The case was real for this design twice. The first common-mode loop oscillated while every AC row passed (case F1 below), and the tail's loop had 9 to 18 degrees of margin while every row passed, the ``tran`` bench included (case L1 below).

- ``benches/coa/tran.sp`` runs the block in unity current feedback, ramps the supply, and steps the input, ``iref`` and ``vdd`` (case T2). Its rows ``start``, ``settle_dm`` and ``settle_bias`` are met on the schematic. After RC extraction in the sign-off run of ``coa_sky130`` at 0ab5f54, ``start`` reads 1 at every corner, ``settle_dm`` 7.0e-7 % or less and ``settle_bias`` 1.9e-4 % or less. The options hold ``rshunt=1e12`` because without it ``settle_bias`` read a solver residual of up to 8 % at ``ss_hot`` on an earlier extraction (``doc/coa_sky130.md``). ``unbuilt:coa_stability`` left ``signoff/pending``.
- ``designs/coa/loops.py`` measures each internal loop's margin with Tian's probe on a copy of the schematic, and ``make equations`` prints the table in ``doc/coa_equations.md``. Our design target is 45 degrees for each loop at every corner. The common-mode loop has about 91 degrees near 0.29 to 0.58 MHz, the tail's loop 75 to 81 degrees near 8 to 17 MHz, and each input follower about 60 degrees near 54 to 73 MHz (``make equations`` at f08ed6f).
- The ``tran`` bench reads the damping of the slowest loop only. Its window is ten time constants of the common-mode loop's crossover, so a fast loop with a poor margin that does not oscillate has died out before the window ends. Without its capacitor the tail's loop passes ``tran``. Only the loops study sees such a loop, and only on the schematic, because an extracted netlist cannot be cut open.

PTAT start-up
~~~~~~~~~~~~~

The PTAT loop has a second operating point at zero current, and the plan has no start-up circuit. The ``ptat`` bench only sweeps DC, and a DC solution can land on either point without saying which.

The zero-current state holds for the plan. The offset mechanism holds only in part. Once the mirror carries equal currents well above the junctions' saturation current, however small, the amplifier sees (kT/q) ln 8 in the direction that starts the loop, which is 41.8 mV at -40 C, 53.8 mV at 27 C and 71.3 mV at 125 C. A few millivolts of offset cannot reverse that. In the off state, however, the branch currents are leakage and not mirrored, and the amplifier sees (kT/q) ln(8 I1/I2) + Vos, where I1 is the current into the single-unit device. The loop stays off if leakage into the resistor branch exceeds about eight times the leakage into the single unit, and a wrong-sign offset of 3 mV lowers that threshold by only a factor of exp(3 mV/20.1 mV) = 1.16 at -40 C. The amplifier's input range matters more. With both inputs near ``vss`` at zero current, an NMOS input pair on SKY130 (0.57 to 0.67 V of gate-source voltage at 10 uA in the plan's table) is off and its output rests at a rail. If that rail holds the PMOS mirror off, the loop stays off regardless of offset.

The fix is a start-up circuit that injects current at zero current and switches off once current flows, and a transient from zero current with a supply ramp at -40 C and 125 C in every corner, with the amplifier's offset forced to each sign in turn. A start-up circuit removes every one of these mechanisms, so the fix stands even though the offset alone is a weak one.

Status: not built yet; rule written here; listed in signoff/pending as unbuilt:ptat_startup.

Phase margin counted from DC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's ``pm_deg`` is 180 minus the phase lag from 1 kHz to the unity-gain frequency, with an assertion that the phase at 1 kHz is within 10 degrees of 0. The lag already present at 1 kHz is left out, so the printed figure is the true margin plus that lag.

Node A sees about 3 x 1.6 pF = 4.8 pF through the Miller gain of about 2. The figures were checked by hand as below.

.. list-table::
   :header-rows: 1

   * - R_A
     - pole at A, 1/(2 pi R_A 4.8 pF)
     - lag at 1 kHz, atan(1 kHz/fp)
     - effect on the plan's definition
   * - 5.6 MOhm
     - 5.92 kHz
     - 9.59 degrees
     - passes the 10 degree assertion, and a true margin of 46 degrees prints as 55.6 and passes the 55 degree row
   * - 8 MOhm
     - 4.14 kHz
     - 13.56 degrees
     - fails the 10 degree assertion, so a sound circuit is rejected

The case holds for the plan. One ngspice-45 AC run in batch mode with one thread was made to check it. The deck drove a 500 uS transconductance (the plan's 60 dB at 2 MOhm) into R_A in parallel with 4.8 pF, followed by two equal buffered RC poles, and was not kept in the repository. The high poles were placed by a numerical calculation for true margins of 46 and 60 degrees, and a third copy inverted the sign of the second circuit.

.. list-table::
   :header-rows: 1

   * - model
     - Aid at 1 kHz
     - phase at 1 kHz
     - unity gain
     - plan's ``pm_deg``
     - 10 degree assertion
     - ``pm_deg`` from DC
     - sign of Re(Aid) at 1 kHz
   * - 5.6 MOhm, poles at 35.25 MHz
     - 68.8 dB
     - -9.59 deg
     - 14.25 MHz
     - 55.59 deg
     - passes
     - 46.00 deg
     - positive
   * - 8 MOhm, poles at 57.69 MHz
     - 71.8 dB
     - -13.57 deg
     - 15.47 MHz
     - 73.57 deg
     - fails
     - 60.00 deg
     - positive
   * - 8 MOhm, sign inverted
     - 71.8 dB
     - 166.43 deg
     - 15.47 MHz
     - 73.57 deg
     - fails
     - not read
     - negative

The run matches the hand figures. The plan's definition passes a 46 degree circuit and rejects a 60 degree one, and the rule below reads both exactly and rejects the inverted sign.

Every COA bench that prints ``pm_deg`` must follow this rule:

- Aid is swept from 10 Hz, and its phase is unwrapped continuously from 10 Hz upward.
- The unwrapped phase is shifted by a whole multiple of 360 degrees so that the phase at 1 kHz lies between -180 and +180 degrees, which takes the DC phase as 0.
- Polarity is judged by the sign of Re(Aid) at 1 kHz, and the bench fails unless it is positive. This sign check replaces the 10 degree assertion at 1 kHz.
- ``pm_deg`` is 180 plus the unwrapped phase at the last falling 0 dB crossing.

The sign check assumes less than 90 degrees of lag at 1 kHz, which holds while a single pole lies below 1 kHz. The DC servo of R9 crosses over at 10 Hz or below, so its phase lead is about 0.6 degree at 1 kHz and negligible at unity gain.

Status: built in ``benches/coa/ac.sp`` and proved by ``tests/test_coa_benches.py``. The ideal COA with its pole at 4.14 kHz reads 60.0 degrees, the one at 5.92 kHz reads 46.0 and fails the row, and the inverted one fails the polarity check. The row ``unbuilt:coa_pm_from_dc`` left ``signoff/pending``.

PTAT current into an open-loop COA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan mirrors the PTAT current straight into the COA's input with no feedback around the COA. The plan does not set the PTAT current, and the reviewer's 1 uA is used here. At 60 dB a 1 uA input would need 1 uA x 1000 = 1 mA at the output, five times the whole 200 uA supply budget. The 65 uA of the folded branches and output mirrors, shared evenly over six branches (two folded branches, two PMOS diode branches and two output branches), gives 65/6 = 10.8 uA each. The open-loop COA therefore stays linear only for inputs below about 10.8 uA/1000 = 10.8 nA at 60 dB, or 7.7 nA at the 63 dB target. The case holds for the plan. The ``ptat`` bench fits delta-VBE only and never looks at the COA, so the saturation would pass unseen.

The fix is a feedback network around the COA that sets its closed-loop current gain in the front end, and a ``ptat`` bench that also prints the COA's output current over temperature against the expected line. With a fixed resistor the PTAT current rises by 398 K/300 K = 1.33 from 27 C to 125 C, so for 1 uA at 27 C the closed-loop gain must stay below 10.8/1.33 = 8.2 before any margin is allowed.

Status: not built yet; rule written here; listed in signoff/pending as unbuilt:ptat_closed_loop.

Cases from the review of the revised benches
--------------------------------------------

A third reviewer read the second review's fixes (the ``tran`` bench, the PTAT start-up and feedback network, the phase margin counted from DC) against the requirements, by hand arithmetic only, and raised five cases. All five hold for the plan as it then stood and were taken into it. In our words:

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix
     - Status
   * - T1
     - On a mismatch sample the DC servo supplies the block's input-referred offset, about 3 % of IB1 at one sigma with mirrors at 2.5 % each. A servo limit of 1 % of IB1 would fail nearly every sample, so the ``cm`` row could never pass.
     - Two limits: 1 % of IB1 (0.2 uA) without mismatch and 15 % (3 uA, about 5 sigma) on mismatch samples, both proved on an ideal COA with a known offset.
     - Covered. The rows ``servo`` (``op`` bench) and ``servo_mismatch`` (``cm`` bench, 30 samples) hold the two limits, and ``tests/test_coa_benches.py`` reads an offset 1 % past and 1 % short of each. After RC extraction the worst of 30 samples is 0.53 uA at ``ff_cold`` in the sign-off run of ``coa_sky130`` at 0ab5f54.
   * - T2
     - A common-mode input current cancels at A and B, so it reaches the common-mode loop only through mirror lag, and the tail's swing is rejected at the outputs. A loop with 20 degrees of margin would barely show in the outputs after a common-mode step.
     - The ``tran`` bench steps ``iref`` by 5 % and ``vdd`` by 20 mV, which drive the bias loops directly, and watches A, B, the tail node and M1's drains as internal nets.
     - Covered. ``settle_bias_pct`` takes each node's residual after the window per its own excursion, so it does not scale with how hard a step drives a node. The ideal COA with a 20-degree common-mode loop driven by ``iref`` and ``vdd`` reads 14.1 % and fails the 1 % row, a 40-degree loop fails and a 42-degree loop passes (``tests/test_coa_tran.py``). The schematic reads 1e-4 % or less.
   * - T3
     - A dead or latched block passes a settling check, because nothing moves, and an ideal COA ignores the supply ramp, so a start-up check stuck at 1 would pass every proof.
     - The differential step is judged against the value that the closed-loop circuit predicts, ``start_ok`` against the node voltages and supply current of ``op``, and proof cases must read 0.
     - Covered for the COA. ``settle_dm_pct`` compares the output with an operating point of the same closed-loop circuit with the step applied, so a block that does not respond reads 99.975 %. The ideal COA that stays latched off after the ramp reads ``start_ok`` 0. The PTAT part of the case (a front end with its start-up removed, a limit on the leftover start-up current) is open until step 10.
   * - T4
     - ``res_xhigh_po`` falls to 0.88 of its 27 C value at 125 C, so the PTAT current rises by 1.5 and not 1.33, and a closed-loop gain of 8 clips the COA's output. The COA's offset times that gain is comparable with the signal.
     - The closed-loop gain set for the PTAT current at 125 C plus 3 sigma of offset, near 3 on SKY130, and an output-current row run on mismatch samples at 125 C.
     - Open until step 10. Note that ngspice leaves out the resistor's temperature coefficient (case F5), so this must be applied by hand.
   * - T5
     - The CI budget held for one kit only. Both COA configurations with their mismatch rows, and the ``tran`` and ``startup`` transients at several points each, come near 128 minutes on 2 cores.
     - One budget for every configuration, an extracted ``tran`` and ``startup`` run timed beside the ``cm`` run, and about 5 s per ``cm``-run equivalent on 2 cores with 15 minutes kept for builds.
     - Open. The extracted ``tran`` run was timed beside the ``cm`` run before the resistor revision, 119 s against 74.7 s alone on one core at tt, and 95 s against 46.3 s with ``rshunt=1e12`` (``doc/coa_sky130.md``). On the block of 1ad51bc the ``tran`` run takes 108.9 s and the ``cm`` run 68.2 s on one core, and ``unbuilt:ci_budget`` stays open (R13 and U6). The ``startup`` transient of the PTAT front end comes in step 10.

COA revision on SKY130
----------------------

Sizing the COA on SKY130 changed three parts of the plan's circuit. The changes were written up as a revision of section "The COA" and read by a reviewer who had no part in them, together with the plan and the locked limits and nothing else. The reviewer worked concrete cases by hand and with ngspice decks of its own on the kit's models, with sizes it assumed where the revision gave none. Its figures below are marked as runs or hand estimates as it gave them.

The revision:

- Compensation by one MiM capacitor from A to ``vss`` and one from B, with no Miller capacitor and no nulling resistor (case C1).
- The common-mode loop senses the common source node of M15 and M16, which follows the common mode of A and B one gate-source voltage down and draws nothing from them. A PMOS-input error amplifier compares it with a reference near 0.3 V (0.26 V after case F2) and drives cascoded NMOS sinks at A and B. Cascoded PMOS sources give A and B a fixed current that the sinks take back.
- The regulated tail's auxiliary amplifier has a PMOS input pair and holds the tail source node near half the tail level.
- Bias levels come from poly resistors: the PMOS cascode drop above a PMOS diode, V(inp) below an NMOS diode of M1's density (that diode's gate, vbcg, also biases every NMOS cascode), and a two-resistor string for the two references. No stack holds a PMOS diode in series with an NMOS diode.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix
     - Status
   * - C1
     - Found in sizing, and confirmed by the reviewer's own derivation. The gain-stage drain is a current node that feeds the fold. Above the dominant pole the current into A leaves through Rz and the Miller capacitor straight into that node and on to the output, so \|Aid\| stops falling at about 2 gm_fold (gm15 Rz - 1)/(gm_fold + gm15). R1's rule Rz > (1 + gm15/gm_fold)/gm15 makes that floor at least 2 gm15/(gm_fold + gm15), about 1. The first sizing (gm15 about 108 uS, gm_fold about 80 uS, Rz 20 kOhm, Cc 1 pF) was flat between +6 and +0.6 dB from 10 to 70 MHz and printed -52 degrees at tt. The reviewer found that the plan's Rz of 6.5 kOhm gives an inverted floor of -0.26.
     - Shunt capacitors at A and B. Aid is then about 2 lambda3 gm15/(s C_A), and the unity-gain frequency lambda3 gm15/(pi C_A). ``sizing.py`` picks the fewest 10 x 10 um units that give 60 degrees at every corner in its pole estimate: 17 units (3.4 pF) a side.
     - Superseded by the nulling resistor of U4 and U5 below. The shunt capacitors alone met the row with 32 units a side after the mirror sizes of R4 (61.9 to 68.9 degrees at 99364bb).
   * - F1
     - The common-mode loop was unstable. A five-transistor error amplifier with a mirror load has a second high-impedance node at its output, so the loop held two slow poles. Reviewer's loop-break run: crossover 25 to 46 MHz with -18 to -31 degrees, and a 7.2 MHz limit cycle in a transient. A transient run on our schematic showed the same oscillation near 6.5 MHz, growing before any step.
     - Diode loads on both sides of the error amplifier, and the sinks mirror the diode on the reference side 2:1, so A and B hold the loop's only slow pole. Reviewer's run of the same fix: 89 degrees at all three corners.
     - Fixed. The loops study reads 89 to 90 degrees for the common-mode loop at the three corners, and the ``tran`` bench's ``settle_bias`` reads 1e-4 % or less against its 1 % row (run at 99364bb).
   * - F2
     - Headroom at ss, -40 C and 1.62 V with the resistor spread. The cascode drop and the tail reference both scale with the sheet resistance, and the common-mode amplifier's tail PMOS had 112 to 149 mV against 165 mV needed (reviewer's run). The vcasp branch and the window at A were short at the high resistor corner.
     - The amplifier's input pair in its own well, tied to its sources; the cascode drop lowered to 0.25 V and the tail level to 0.26 V; the headroom table repeated at the high resistor corner, with the resistors' temperature factor applied by hand (case F5).
     - Fixed. Every device keeps 77 mV or more in both runs of the headroom table in ``doc/coa_sizing_sky130.md``.
   * - F3
     - M1 at L = 2 um: Rin of 58 to 66 Ohm at ``ss_hot`` and 26 to 28 degrees of margin in the M1 and M2 follower loop, in the reviewer's runs with its own sizes (M2 10/1, copies 5/1).
     - The reviewer proposed a gate-boosted M1 and 0.3 pF at M1's drain. Neither was needed with our sizes. IB1 went to 25 uA and V(inp) to 0.18 V, and the larger M2 and copies load M1's drain.
     - Rin is 41.55 Ohm at ``ss_hot`` after RC extraction and 40.96 Ohm on the schematic in the sign-off run of ``coa_sky130`` at 0ab5f54. The loops study, with Tian's probe at M2's gate, reads 59.8 to 60.6 degrees at 54 to 73 MHz at the three corners.
   * - F4
     - M2 and the copies at L = 1 um: their flicker noise at 100 kHz may not fit the noise budget (reviewer's runs, 8.6 to 12.1 pA/sqrt(Hz) from M2 alone at L = 1 um with its sizes, against 4.4 at L = 4 um).
     - L of 3 to 4 um for M2 and the copies, with the mirror poles and the compensation checked again.
     - Closed without the change. The ``noise`` bench reads 8.37, 7.80 and 9.03 pA/sqrt(Hz) at tt, ``ss_hot`` and ``ff_cold`` after RC extraction against the 15 pA/sqrt(Hz) row, within 0.03 pA/sqrt(Hz) of the schematic (the sign-off run of ``coa_sky130`` at 0ab5f54), with M2 and the copies at L = 1 um. A longer M2 would move the input follower's pole, which lies in the signal path, down by the square of the length.
   * - F5
     - Found while checking F2. ngspice 45 leaves out the temperature coefficients of ``res_xhigh_po``, because the kit writes its body resistance as an expression of node voltages. A 0.35 x 8 um resistor reads the same value at -40, 27 and 125 C. The sign-off corners therefore see only the sheet corners, so ``ss_hot`` simulates a resistor about 13 % higher than the kit's tc1 gives at 125 C, and ``ff_cold`` one about 10 % lower than at -40 C.
     - ``finmatch/kit/sky130.py`` keeps tc1 and tc2 from the model, and a study that needs them applies them by hand, as the headroom table does. The PTAT plan counts on tc1 (T4) and must do the same.
     - Recorded. It is a property of the kit's model in ngspice, not of ``signoff``.
   * - F6
     - The reviewer's hand estimate put the margin at ``ff_cold`` near 45 to 50 degrees, from the plan's PMOS diode poles near 35 MHz.
     - None needed.
     - The ``ac`` bench read 61.9 degrees at ``ff_cold`` with the longer mirrors of R4, which put the copies' PMOS diode near 20 MHz in the sizing estimate. With the compensation of R1 it reads 68.40 degrees at ``ff_cold`` after RC extraction in the sign-off run of ``coa_sky130`` at 0ab5f54.
   * - F7
     - The own copy lacked the cross copy's cascode, so 1.5 uA more entered A and B at ``ff_cold``, and mismatch railed the common-mode loop.
     - A cascode at ``vbcg`` under the own copy.
     - Fixed. Worst ``aid_mismatch`` after extraction: 68.50 dB.

Characterisation on the schematic
---------------------------------

Step 3 added the ``cm``, ``noise``, ``psrr`` and ``tran`` benches, the loops study and the equations study. Three cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix
     - Status
   * - L1
     - Found by the loops study. The tail's auxiliary amplifier had 13.2, 18.1 and 9.4 degrees of margin at tt, ``ss_hot`` and ``ff_cold``, crossing over at 73 to 109 MHz, past the pole at the tail source node. About 38 dB of loop gain over a first pole near 1.3 MHz at the amplifier's output put the crossover there. Every row passed, ``tran`` included, because the loop's ringing dies out within tens of nanoseconds.
     - One MiM unit of 10 x 10 um (0.2 pF) from the amplifier's output ``vt2`` to ``vss``, which lowers the crossover to 9 to 17 MHz.
     - Fixed. The loops study reads 73.8 to 80.3 degrees.
   * - L2
     - The ``psrr`` rows read 226 to 274 dB on the schematic. The two sides are exact copies, so a supply step gives no differential output beyond numerical residue, and the locked rows draw no mismatch samples.
     - A run with 30 mismatch samples at tt, outside CI.
     - Recorded. It reads 74.7 dB at the worst sample on each rail, over the 70 dB stretch rows. Both rails give the same figure, because the block sees its supplies only as vdd - vss, and its inputs and outputs face high impedances to ground. After RC extraction the two sides are no longer exact copies, and the rows read 139.5 dB or more on ``vdd`` and 138.6 dB or more on ``vss`` in the sign-off run of ``coa_sky130`` at 1ad51bc.
   * - L3
     - The stretch row ``cmrr_conversion`` reads 24.8 dB at the worst of 30 samples at ``ff_cold``, just under the 25 to 40 dB that the plan expected from about 2/x.
     - None. The conversion is set by the copies' mismatch x, and halving x would need four times the copies' gate area, which moves the input follower's pole, part of the signal path, down by four.
     - Listed as missed in ``signoff/pending``. After RC extraction it reads 28.03 dB at the worst of 30 samples at ``ff_cold`` in the sign-off run of ``coa_sky130`` at 0ab5f54.


Primitives on SKY130
--------------------

Step 4 drew the cascode mirror, the MiM array and the resistor string. Their patterns, the two pins added to the plan's table and the three benches were written up as a revision and read by a reviewer who had no part in them, together with the plan, the issue and the locked limits of the primitives and nothing else. The reviewer worked cases by hand and with ngspice decks of its own on the kit's models, and its figures below are marked as runs or hand estimates as it gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix
     - Status
   * - P1
     - The mirror bench first biased the PMOS cascodes from a diode of a quarter of a finger's W/L. In the reviewer's runs that diode needs 1.74 to 1.80 V of source-gate voltage at 5 uA a unit, so its node sat at -0.125 V at ss 125 C and -0.183 V at ss -40 C, which only an ideal current source can reach, and the output cascode was 38 mV into triode at ``ss_hot`` while the bench read 0.087 %. The NMOS mirror holds, with 99 mV or more of margin at every corner in the reviewer's runs.
     - PMOS units twice as wide (w = 2 um a finger) at 5 uA a unit, with the cascode gates on ground. In the reviewer's runs every device then keeps 88 mV or more at the four corners it ran.
     - Fixed. On the schematic at ``ss_hot`` the output cascode has 0.34 V from source to drain (``signoff sim`` at 2bea8cb). The bench does not print a saturation margin of its own. The COA's PMOS mirrors sit at their real node voltages in the COA's headroom table, where every device keeps 77 mV or more (F2).
   * - P2
     - The MiM unit of 10 x 10 um gives 6.6 pF for 32 units a side, where the plan's Miller capacitor is 1.6 pF, and the array is over 100 um a side.
     - None. The COA's compensation changed to shunt capacitors of 32 such units a side (C1), and the primitive follows the COA's unit.
     - Recorded. The area stretch rows were expected out of reach (R11).
   * - P3
     - The MiM dummies are tied to ``c1b`` and ``c2b``, which are signal nets of the sign-off cells, and the array has no ring. The plan's dummies rule asks for a rail and its guard-ring rule for a ring around every matched group. Hand estimate of the load: the dummies multiply each bottom plate's parasitic capacitance by 4, 2.25 and 1.78 at the three sizes.
     - The issue and the plan's table ask for dummies on the bottom-plate net and pins ``c1t c1b c2t c2b``, so the cells keep them. In the COA both capacitors run from A and B to ``vss``, and with the bottom plates on ``vss`` the dummies' net is a rail there.
     - Closed by the library's layout rules. The MiM group's rule file names ``c1b`` and ``c2b`` as its rails, and the array's ring of dummy units is judged at both ends of every row and column and at the four corners. An array holds no junction in the substrate, so no tap ring is asked of it. Covered by the case ``mim_dummy_missing`` and the corner test in ``tests/test_rules.py``.
   * - P4
     - The three benches read the systematic ratio of an extracted cell, so a swapped placement that LVS accepts reads the same as the right one, and the bench proofs were cases of 6 to 50 %. Reviewer's runs: a resistance in the source of the outputs of the m = 4 mirror reaches 0.5 % at about 6 Ohm at tt.
     - Proofs on either side of each 0.5 % row (0.49 and 0.51 %) for all three benches, and the m = 4 mirror with 3 and 12 Ohm in its outputs' source. Placement and gradients are left to the centroid rule.
     - Built. The mirror proof reads 0.224 % at 3 Ohm and 0.984 % at 12 Ohm, and 0.479 % at 6 Ohm in a run beside it, next to the reviewer's 6 Ohm.
   * - P5
     - Two segments of 0.69 x 5 um make 31.5 kOhm, far above the plan's nulling resistor of about 6.5 kOhm (reviewer's run: 15.77 kOhm a segment at tt).
     - None. The COA has had no nulling resistor since C1, and the segment's length is a parameter of the string.
     - Recorded. Our run of one segment at 0.1 V and tt reads 15.77 kOhm too.

The reviewer's minor cases:

- The string's fifth pin ``b`` is needed, because the model has a body terminal and the dummies need a rail. The plan's table lists four pins.
- The jumpers of R1 and R2 differ. The extraction gives 0.805 Ohm more metal on R1 at every size, which is 0.0026, 0.0013 and 0.00064 % of 31.5, 63 and 126 kOhm, and the bench reads 0.0025, 0.0013 and 0.00064 % at tt.
- No row of the primitives covers random mismatch. The reviewer's hand estimate for a mirror unit is a sigma of about 2.4 % a ratio (NMOS) and 3 % (PMOS).
- The extracted MiM array has no substrate pin, so its capacitance to the substrate ends on a floating node. In ``mim_l`` each bottom plate has 131 fF to it and each top plate 17 fF (extraction in the sign-off run at 2bea8cb).


Compensation and layout revision
--------------------------------

With shunt capacitors alone the schematic needed 32 units a side, about 160 x 115 um of MiM array. The plan was revised to put a nulling resistor in series with each capacitor and to lay the block out in three steps: group cells drawn by the library's primitives, a placement and routing layer in the library (``finmatch.block``) and the floorplan of the block. One reviewer who had no part in the revision read it against the requirements, with the schematic netlist and benches at hand, and worked each case by hand. It raised six cases, and all six were taken into the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix
     - Status
   * - U1
     - ``outp`` joins side p's NMOS output mirror to side n's PMOS output mirror, and ``outn`` the reverse. The two routes therefore cross the axis, and a router that draws one side as the mirror image of the other puts them on the same tracks.
     - ``layout.py`` declares each crossing pair. The pair takes two adjacent tracks and is checked for equal length and equal via count, or the crossing is moved inside one centred common-centroid group.
     - Built. ``designs/coa/layout.py`` declares ``outp`` and ``outn`` a crossing pair on the two tracks either side of the axis, and ``finmatch.block`` checks every pair for equal via count and lengths within 4 um. ``tests/test_block.py`` routes a small block with one crossing pair and refuses one on tracks apart. DRC and LVS of the block pass in the sign-off run of ``coa_sky130`` at 1ad51bc, where the ``cmrr`` row reads 77.63 dB at the worst sample after extraction. Closed for SKY130, and the SG13G2 block comes in step 9.
   * - U2
     - The common-mode amplifier's input pair sits in its own well, tied to its source node ``es``. A guard ring on the ``vdd`` strap would short ``es`` to ``vdd``. Dummies tied to ``vdd`` inside that well would forward-bias by about 0.4 V at ``ss_hot`` and inject 1 to 4 uA into an amplifier of 2.5 uA (reviewer's hand estimate).
     - The ring and the dummies of every group tie to the group's bulk net. That ring takes no supply strap, and the dummies rule accepts the group's bulk net as its rail.
     - Built in the group cell ``coa_cmin`` (``designs/coa/groups.py``): its N+ ring and its dummies are on ``es``, and its rule file names ``es`` as the rail, so the dummies and ring rules accept it. LVS of ``coa_cmin`` passes in ``prims_sky130`` (SIGNOFF PASS at 28ab329). In the block the ring of ``coa_cmin`` takes no supply strap, because the router ties only rings on a supply net, and LVS of the block passes in ``coa_sky130``.
   * - U3
     - A MiM array placed between the input pins and M1 puts about 150 um of metal3 and two via3 cuts, near 30 Ohm a side, outside the follower loop. Rin at ``ss_hot`` then rises from 40.3 to about 101 Ohm (reviewer's hand estimate). An extraction of capacitance alone reads no change.
     - The array and the resistor string are placed above the output mirrors. The input nets get a budget of a few ohms from pin to the point where M1 and M2 split, and every transistor cell is extracted with ``parasitics = "rc"``.
     - Built. The array and the string sit above the output mirrors and the inputs enter at the bottom edge. The build prints 0.15 and 0.17 Ohm from each input pin to the M1 and M2 split and fails over 3 Ohm. The configuration extracts every cell with ``parasitics = "rc"``, and in the sign-off run of ``coa_sky130`` at 1ad51bc Rin reads 41.55 Ohm at ``ss_hot`` after extraction against 40.96 Ohm on the schematic. Closed for SKY130, and the SG13G2 block comes in step 9.
   * - U4
     - The plan's example of 2 kOhm breaks its own bound on the gain floor. lambda3 gm15 is near 130 uS at ``ff_cold``, so the floor 2 lambda3 gm15 Rz reads 0.52, and 0.61 with the kit's resistor at ff, -40 C and the high resistor corner. ngspice also leaves out the resistor's temperature coefficient there (F5).
     - The floor is checked at ff, -40 C, 1.98 V with the high resistor corner and the body lengthened by the temperature factor of 1.107. Rz comes out near 1.6 kOhm, and C near 18 units a side.
     - Built. ``sizing.py`` takes Rz as the longest resistor whose floor stays at or under 0.5 at that crossing (``ff_cold_res_high``). Since the resistor revision, that is two ``res_high_po`` segments of 2.85 x 6.74 um, 1.82 kOhm (K1 and K2), and the capacitors grew from 18 to 32 units a side for the margin after extraction (R1), which the floor does not depend on. The bench proof ``test_floor_above_unity_fails_run`` shows that an ideal COA whose floor lies above 0 dB fails the ``ac`` bench, ``test_floor_below_unity_margin`` reads a floor of 0.5 within 1 degree of its hand margin, and ``test_floor_bound_just_held`` shows that one grid step more of segment length breaks the bound. After RC extraction the ``pm`` row holds at the five sign-off corners, 68.38 degrees or more in the sign-off run of ``coa_sky130`` at 1ad51bc. The crossing itself was run again on the schematic of 1ad51bc (``signoff sim designs/coa/crossings.toml``), where it reads 79.2 degrees and 74.5 dB of Aid, and it has not been run on the extracted block (``doc/coa_sky130.md``).
   * - U5
     - With the top plate at A, the bottom plates are the two resistors' nodes, so the MiM array's ring of dummies has no rail to tie to.
     - The branch runs from A through Rz to the capacitor's top plate, and every bottom plate sits at ``vss``.
     - Built in ``designs/coa/topology.py`` and tested by ``test_compensation_branch_order`` and ``test_every_capacitor_bottom_on_vss`` in ``tests/test_coa_schematic.py``. The group cell ``coa_cc`` draws both capacitors in one checkerboard with every bottom plate and every dummy unit on ``vss``. The layout rules (centroid and dummies on the rail ``vss``) and DRC, LVS and extraction in ``prims_sky130`` passed on its form of 18 units a side (SIGNOFF PASS at 28ab329), and the array of 32 units a side passes DRC and LVS within the block in the sign-off run of ``coa_sky130`` at 1ad51bc.
   * - U6
     - The three mismatch rows share one set of 90 ``cm`` runs, so a kit needs about 200 extracted runs and not 400. The schematic's ``cm`` run already took 5.6 s against the allowance of 5 s.
     - The CI budget is restated from counted runs: about 11 s per ``cm``-run equivalent on 2 cores, so an RC-extracted ``cm`` run must take 10 s or less on one core.
     - Timed. Before the resistor revision the extracted ``cm`` run took 74.7 s alone on one core, over the 10 s, 46.3 s with ``rshunt=1e12`` in the options, and 11.1 s with the supply meshes merged (without ``rshunt``). On the block of 1ad51bc it takes 68.2 s, and a copy with the supply meshes merged about 15 s beside other runs. ``unbuilt:ci_budget`` stays open, and bringing the run under 10 s needs the supply meshes of the group cells reduced (``doc/coa_sky130.md``).

C1 is superseded. Each high-impedance node now carries a capacitor in series with a nulling resistor to ``vss``, and not a shunt capacitor alone. The Miller form of C1 stays dropped.

Resistor revision on SKY130
---------------------------

The project's CI run of the laid-out block failed ``start``, ``settle_dm`` and ``settle_bias`` at ``ff_cold``, where a clean-clone run of the same commit on this machine had passed. Copies of the extracted ``tran`` run with a 0.1 % change of one solver tolerance or of the ramp time started in three of six runs and not in the other three. In a failing run the node between Rz and its capacitor ran to -100 kV while A and B sat at -1.26 V. The kit's ``res_xhigh_po`` body is a behavioural resistor whose resistance falls to zero at about 9 V per um of body and is negative beyond, and one time step of the ramp had landed on a solution with 176 V across Rz. The revision moves every resistor of the COA to ``res_high_po``, the p+ poly body of 325 Ohm/sq, whose model is a plain resistor with temperature coefficients that ngspice applies. That is the same kind of resistor as ``rppd``, the plan's choice on SG13G2. First only Rz was to move, and the revision was read in that form by a reviewer who had no part in it, with the plan and the locked limits and nothing else. The reviewer worked cases by hand and with ngspice decks of its own on the kit's models, and its figures below are marked as runs or hand estimates as it gave them. Its case K4 moved the bias resistors too.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix
     - Status
   * - K1
     - Found in CI. A negative resistor in series with a capacitor charges without bound, so a Newton solution on the body's negative branch runs away. No node of a 1.98 V block comes near the 8.8 V at which one 1.06 um segment of the old Rz reaches zero. The schematic's case at ss, -40 C, 1.62 V with slow passives (issue 22, case 2) is the same runaway, and the options of the sign-off configuration decide whether it starts there.
     - Rz becomes two ``res_high_po_2p85`` segments, 2.85 x 6.74 um, sized by the same floor bound.
     - Fixed. Six perturbed runs of the extracted ``tran`` at ``ff_cold`` that failed three times with the old Rz all start with the new one (``doc/coa_sky130.md``).
   * - K2
     - The floor bound with the new resistor. Reviewer's run: Rz of 1789 Ohm at ff, -40 C, 1.98 V with high resistors for segments of 5.8 um, and a floor of 0.465 by hand from the plan's lambda3 gm15 of 130 uS. The head is 14.3 % of a segment (115 of 804 Ohm), and the kit's active model gives it no temperature coefficient. The inactive voltage-coefficient model beside it, which the kit marks as still to be verified, has tc1 = -4.3e-4 and tc2 = 12e-6 for the head, which would raise Rz by 1.3 % at -40 C and a floor sized to 0.5 to 0.506. Minor.
     - The reviewer proposed sizing the floor to 0.49, or a head factor of 1.09 at -40 C.
     - Recorded, not taken. ``sizing.py`` sizes Rz on the kit's active model, 2.03 kOhm and a floor of 0.4997 at the crossing with 6.74 um segments. A floor of 0.506 would still be 6 dB under unity.
   * - K3
     - The zero against the margin row. Reviewer's runs: a MiM unit reads 206 fF at tt, so 18 units make 3.71 pF and not 3.60 pF, and 4.21 and 3.24 pF at the high and low capacitor corners. The zero sits at 19.7 MHz at ``ss_hot``, 26.7 MHz at tt and 36.5 MHz at ``ff_cold``, and follows the parasitic poles, which are lowest at ``ss_hot``. The zero stays at least twice the unity-gain frequency wherever the floor holds, because f_z/f_u is 1/floor.
     - None needed.
     - Holds. In ``signoff run signoff/coa_sky130.toml`` at 1faaf1c the extracted margin is 57.65, 63.20 and 52.81 degrees at tt, ``ss_hot`` and ``ff_cold``, 1.4, 2.1 and 1.2 degrees over the old Rz's 56.23, 61.09 and 51.64 (``doc/coa_sky130.md``). That block still missed the ``pm`` row at ``ff_cold``. With 32 units a side (R1) the row is met after extraction, 69.74 degrees at ``ff_cold`` and 68.38 at ``ff_hot_high`` in the sign-off run of ``coa_sky130`` at 1ad51bc.
   * - K4
     - The bias resistors stayed on ``res_xhigh_po`` in the revision. Reviewer's runs: their bodies reach zero resistance at 47.8 to 95.6 V, and a reference line through 0.35 x 3.5 um into an NMOS diode at ss, -40 C with high resistors, started from 62 V, ran away to 20.8 kV in 2 us, because gate and poly capacitance are enough. Started from 40 V it recovered. The failing step of K1 put 176 V across Rz, beyond every one of these. Serious.
     - Every bias resistor moves to ``res_high_po_0p35``.
     - Fixed. The cascode drop, the vbcg drop and the reference string are 49.29, 35.21 and 25.16 um long, and the block grows from 690.12 to 738.28 um in height. No ``res_xhigh_po`` is left in the block.
   * - K5
     - ngspice leaves out the temperature coefficients of ``res_xhigh_po``, and the kit's tc1 is -1.47e-3 - 5e-7 times the sheet resistance, -2.47e-3 at the nominal 2000 Ohm/sq and -2.62e-3 at the high corner. The kit table and the headroom table had used -1.47e-3, so a body at -40 C is 1.17 to 1.18 times what ngspice simulates, not 1.107, and a 0.3 V drop about 22 mV larger than the headroom table had checked. Serious.
     - Move the bias resistors (K4), or scale them by the right factor.
     - Fixed for the COA by K4: the headroom table now runs with the coefficients that ngspice applies to ``res_high_po``, and every device keeps 61 mV or more at ss, -40 C, 1.62 V. ``finmatch/kit/sky130.py`` computes the factor from the corner's sheet resistance, 0.780 at 125 C for the nominal sheet. The PTAT plan's 0.88 at 125 C (T4) comes from the same reading and must be worked again in step 10.
   * - K6
     - Nothing in CI runs the slow and cold corner with slow passives, and the perturbed runs were shown at ``ff_cold`` only. Minor.
     - Run that corner and the perturbed runs there too.
     - Built. ``signoff/coa_sky130.toml`` holds the corner ``ss_cold_slow``, so every row without corners of its own, ``start`` among them, is judged there. The perturbed runs at both corners are in ``doc/coa_sky130.md``. For cases 1 and 3 of issue 22 it also holds ``ff_hot_high`` (ff, 125 C, 1.98 V, low resistors and capacitors), where the same rows are judged, and the project's row ``cmrr_ff_hot``, the ``cmrr`` limit over the 30 samples at that corner.

The reviewer did not read the block's netlist or its benches, did not reproduce a supply ramp that lands beyond 57 V, and did not check area, DRC or LVS of the longer resistors or the noise of Rz. A side-to-side sigma of Rz of 0.74 % (reviewer's run of 200 pairs, against 2.22 % for the old Rz) comes with the new body, about 60 % of its variance from the heads. The group cells and the block pass DRC and LVS in ``signoff run signoff/coa_sky130.toml --only lock,drc,lvs,pex`` at 73105b8.

Compensation revision after extraction
--------------------------------------

With 18 MiM units a side the ``pm`` row was missed after RC extraction at ``ff_cold`` and ``ff_hot_high``. The gain pair moved under the fold, which gave back 0.34 to 0.41 degrees, and ``sizing.py`` now sizes the capacitors for 60 degrees in its estimate plus the 8.3 degrees that extraction took (``EXTRACTION_LOSS``), which gives 32 units a side (1cad50d). The output mirrors then took 1.5 times their gate area for CMRR (1ad51bc). A reviewer who had no part in the revision read the plan, the limits and a description of the change, and ran the schematic's benches, the loops study and copies of the extracted netlist at the sign-off corners, at the crossings of ``designs/coa/crossings.toml`` and at four combinations of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix
     - Status
   * - E1
     - The ``tran`` bench's window is ten time constants of a 0.2 MHz crossover. With 1.78 times the capacitance at A and B the common-mode loop crosses over at 0.26 to 0.31 MHz on the schematic at the sign-off corners, and after extraction at 0.238 MHz at ``ss_hot`` and 0.2315 MHz at ``ff_hot_high``. At ff, 125 C, 1.98 V with low resistors and high capacitors it crosses at 0.201 MHz on the schematic and 0.183 MHz after extraction, so the window holds 9.1 time constants there. The kit ships that split of the passive corners (``res_low__cap_high``), and the sign-off corners tie the two together. Minor: ``settle_bias`` reads 0.0028 % at that point on the schematic against the 1 % row.
     - A window for the slowest loop at any split of the passive corners, or that split as a crossing of the project.
     - Open. The bench and its proofs are unchanged, and the point was not run through the ``tran`` bench after extraction.
   * - E2
     - The gain floor 2 lambda3 gm15 Rz is sized to 0.4997 on the schematic's estimate at ``ff_cold_res_high``. Reviewer's runs of the ``ac`` bench with every MiM unit replaced by 1 nF read 0.480 on the schematic and 0.5004 to 0.5016 on copies of the extracted netlist, over the plan's bound of 0.5. Minor: the floor stays 6 dB under unity, and the bound is the project's.
     - Size Rz with a margin for the wiring at A and at the top plates, for example one grid step shorter.
     - Open. Rz is unchanged at two segments of 2.85 x 6.74 um.
   * - E3
     - Aid at 1 kHz now depends on the capacitor corner. At ``ss_hot`` on the schematic DC reads 75.25 dB and 1 kHz 69.46 dB, with the pole at A near 0.6 kHz, and the same transistors with low capacitors read 71.00 dB. At ss, 125 C, 1.62 V with low resistors and high capacitors the schematic reads 67.34 dB.
     - None needed.
     - Holds. The least figure after extraction at the sign-off corners is 68.76 dB at ``ss_hot``, 8.8 dB over the row.
   * - E4
     - The tail node now runs 192 um from the gain pair to its cascode and the common-mode amplifier. Its extracted wiring is 57.4 fF, coupled 6.95 fF to B and 1.42 fF to A.
     - None needed.
     - Holds. The common-mode loop keeps 90.3 to 90.5 degrees after extraction against 90.7 to 91.0 on the schematic, and the ``cmrr`` row reads 77.63 dB at its worst sample after extraction.
   * - E5
     - Slew of A and B into 6.4 pF during the supply ramp and the ``iref`` step.
     - None needed.
     - Holds. A rises at about 0.3 V/us during the ramp and settles within 10 mV by 10.35 to 10.95 us, at least 4.5 us before the check span of ``start`` begins, and the extracted residuals after the ``iref`` step are at most 4e-4 %.

The reviewer also read the headroom table at ss, -40 C, 1.62 V (the least margin is 99 mV, at ``mfsp``) and the output mirror poles of the estimate (4.1 times the unity-gain frequency or more), and found both to hold. The extracted ``cm``, ``tran`` and ``noise`` benches were not run at the crossings.
