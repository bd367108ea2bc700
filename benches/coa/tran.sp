finmatch COA: start-up and settling in unity current feedback

* TIMING
* window is ten time constants of the slowest internal loop's crossover. The
* common-mode loop is the slowest, at 0.26 to 0.31 MHz on the schematic, and
* crossover sits below that for the capacitance that extraction adds at A
* and B. Each residual is read over the span after its window.
.param crossover = 0.2meg
.param window = {10 / (6.283185307179586 * crossover)}
.param span = {0.5 / crossover}
.param time_step = {0.02 / crossover}    $ 50 steps a crossover period
.param ramp = 10u
.param edge = 10n
.param step_in = 1u
.param step_iref = 0.5u
.param step_vdd = 20m
.param check_time = {ramp + window}
.param iref_time = {check_time + window + span}
.param vdd_time = {iref_time + window + span}
.param stop_time = {vdd_time + window + span}

* LIMITS OF THE START-UP CHECK AND THE EXCURSION FLOOR
.param start_mv_max = 10
.param start_idd_pct_max = 1
.param excursion_floor = 1m

* NUMBERS FOR THE CONTROL SECTION
.csparam window = {window}
.csparam span = {span}
.csparam check_time = {check_time}
.csparam iref_time = {iref_time}
.csparam vdd_time = {vdd_time}
.csparam stop_time = {stop_time}
.csparam time_step = {time_step}
.csparam step_in = {step_in}
.csparam iref_stepped = {10u + step_iref}
.csparam vdd_stepped = {vdd + step_vdd}
.csparam start_mv_max = {start_mv_max}
.csparam start_idd_pct_max = {start_idd_pct_max}
.csparam excursion_floor = {excursion_floor}

* SUPPLY AND REFERENCE
* op takes the dc values and the transient the pwl. The last point of each pwl
* only puts a time point at the end of the window. mid follows vdd through the
* ramp and the step.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {vdd_time} {vdd} {vdd_time + edge} {vdd + step_vdd}
+ {vdd_time + window} {vdd + step_vdd})
VSS vss 0 0
IREF vdd iref dc 10u pwl(0 10u {iref_time} 10u {iref_time + edge} {10u + step_iref}
+ {iref_time + window} {10u + step_iref})
EMID mid 0 vdd 0 0.5

* DEVICE
XDUT inp inn outp outn iref vdd vss coa

* INPUTS, each current read into its pin
VSENSEP drive_p inp 0
VSENSEN drive_n inn 0

* DRIVE, step_in into inp and out of inn
IDRIVE drive_n drive_p dc 0 pwl(0 0 {check_time - span} 0 {check_time} 0 {check_time + edge} {step_in}
+ {check_time + window} {step_in})

* LOADS, 1 kOhm to mid-supply
VOUTP outp load_p 0
VOUTN outn load_n 0
RLOADP load_p mid 1k
RLOADN load_n mid 1k

* UNITY CURRENT FEEDBACK
* The current out of each output is drawn from its own input, which closes
* the loop without a servo. That is negative feedback, because a current
* into inp leaves outp.
FBACKP drive_p 0 VOUTP 1
FBACKN drive_n 0 VOUTN 1

.control
set num_threads=1

* FINAL VALUES
* op1 is the operating point at full supply, and op2 to op4 add the
* differential, iref and vdd steps in turn.
op
let idd_final = -i(vdd)
foreach node a b tail x1p x1n
  let final_$node = v(xdut.$node)
end
let final_inp = v(inp)
let final_inn = v(inn)
alter idrive dc = $&step_in
op
let out_final = i(voutp) - i(voutn)
alter iref dc = $&iref_stepped
op
foreach node a b tail x1p x1n
  let final_$node = v(xdut.$node)
end
alter vdd dc = $&vdd_stepped
op
foreach node a b tail x1p x1n
  let final_$node = v(xdut.$node)
end

* TRANSIENT
* Plain trapezoidal integration at these steps can ring on a fast internal
* loop: on the schematic before the tail amplifier had its capacitor, the
* tail node read 2 % of its excursion after the window from that alone.
* xmu = 0.48 damps it, and reads a loop with 20 degrees of margin up to
* 2.2 % low.
option method=trap
option xmu=0.48
tran $&time_step $&stop_time

* START-UP, over the span before the differential step
* Every figure comes from one expression over its own nodes' vectors, so a
* node that is missing leaves the figure unset and its line without a number.
let before = (time ge check_time - span) * (time le check_time)
foreach node a b tail x1p x1n
  let start_$node = 1e3 * vecmax(abs(v(xdut.$node) - op1.final_$node) * before)
end
let start_inp = 1e3 * vecmax(abs(v(inp) - op1.final_inp) * before)
let start_inn = 1e3 * vecmax(abs(v(inn) - op1.final_inn) * before)
let start_mv = max(max(max(start_a, start_b), max(start_tail, start_x1p)), max(start_x1n, max(start_inp, start_inn)))
let start_idd_pct = 100 * vecmax(abs(-i(vdd) - op1.idd_final) * before) / op1.idd_final
let start_ok = (start_mv lt start_mv_max) * (start_idd_pct lt start_idd_pct_max)

* DIFFERENTIAL STEP, against op2 and per differential input step
let late = (time ge check_time + window) * (time le check_time + window + span)
let settle_dm_pct = 100 * vecmax(abs(i(voutp) - i(voutn) - op2.out_final) * late) / (2 * step_in)

* BIAS STEPS
* Each node's residual over the span is taken per its excursion in the
* window, the largest deviation from the final value there, and an excursion
* under excursion_floor counts as the floor.
let during = (time ge iref_time) * (time lt iref_time + window)
let late = (time ge iref_time + window) * (time le iref_time + window + span)
foreach node a b tail x1p x1n
  let deviation_$node = abs(v(xdut.$node) - op3.final_$node)
  let iref_settle_$node = 100 * vecmax(deviation_$node * late) / max(vecmax(deviation_$node * during), excursion_floor)
  print iref_settle_$node
end
let during = (time ge vdd_time) * (time lt vdd_time + window)
let late = (time ge vdd_time + window) * (time le vdd_time + window + span)
foreach node a b tail x1p x1n
  let deviation_$node = abs(v(xdut.$node) - op4.final_$node)
  let vdd_settle_$node = 100 * vecmax(deviation_$node * late) / max(vecmax(deviation_$node * during), excursion_floor)
  print vdd_settle_$node
end
let iref_settle = max(max(max(iref_settle_a, iref_settle_b), max(iref_settle_tail, iref_settle_x1p)), iref_settle_x1n)
let vdd_settle = max(max(max(vdd_settle_a, vdd_settle_b), max(vdd_settle_tail, vdd_settle_x1p)), vdd_settle_x1n)
let settle_bias_pct = max(iref_settle, vdd_settle)

echo "start_mv = $&start_mv"
echo "start_idd_pct = $&start_idd_pct"
echo "start_ok = $&start_ok"
echo "settle_dm_pct = $&settle_dm_pct"
echo "settle_bias_pct = $&settle_bias_pct"
.endc
.end
