*------------------------------------------------------------
* det.sp   Level detector thresholds, delay and supply current
*------------------------------------------------------------
.include ../netlist/wireloads.spice
.include ../build/xschem/wv_det.spice

vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
cdec   vdd    0      10n

*------------------------------------------------------------
* Output level
*------------------------------------------------------------
* Slow sweep at 1 mV/us: up across the start threshold, then down
* across the stop threshold. The first and the flat middle segment are
* static, one with DET low and one with DET high.
.param vnominal = {-0.93 * vdd}
.param vbase    = {vnominal - 0.04}
vslow  slow_s 0      pwl(0 {vbase} 5u {vbase} 10u {vbase+0.02} 100u {vbase+0.11}
+ 110u {vbase+0.11} 200u {vbase+0.02} 205u {vbase})

* Fast moves around the thresholds of the slow sweep, which the control
* block passes in: a 30 mV step in 50 ns across each threshold from
* 10 mV before it, then a 40 mV/us ramp across each. Last, steps across
* DEEP's point that move tap2 from 15 mV above GND to 15 mV below and back.
.param vstop  = {vnominal}
.param vstart = {vnominal + 0.0225}
.param vdeep  = {-1.02 * vdd}
.param ramp   = {(vstart - vstop + 0.12) / 40k}
.param deep_step = {0.015 * 2.02}
vfast  fast_s 0      pwl(0 {vstart+0.06}
+ 2u      {vstart+0.06} 4u     {vstop+0.01}  24u {vstop+0.01}  24.05u {vstop-0.02}
+ 30u     {vstop-0.02}  32u    {vstart-0.01} 52u {vstart-0.01} 52.05u {vstart+0.02}
+ 58u     {vstart+0.02} 59u    {vstart+0.06} 64u {vstart+0.06}
+ {64u+ramp} {vstop-0.06} 72u {vstop-0.06}
+ {72u+ramp} {vstart+0.06} 80u {vstart+0.06}
+ 82u     {vdeep+deep_step} 88u {vdeep+deep_step} 88.05u {vdeep-deep_step}
+ 96u     {vdeep-deep_step} 96.05u {vdeep+deep_step} 102u {vdeep+deep_step})

* DEEP's point, a static sweep, since DEEP has no hysteresis
.param deep_from = {-0.95 * vdd}
.param deep_to   = {-1.15 * vdd}
.csparam deep_from_v = {deep_from}
.csparam deep_to_v   = {deep_to}
.csparam supply_v    = {vdd}

.param fast = 0
bout   vout_s 0      v = {fast} * v(fast_s) + (1 - {fast}) * v(slow_s)
vmeas  vout_s vout   0

*------------------------------------------------------------
* Detector, DET wire and the sequencer's flip-flop input
*------------------------------------------------------------
xdut   vout   det    deep   vdd 0   wv_det
xwdet  det    det_d  0       wv_wire r=20 c=20f
xwdeep deep   deep_d 0       wv_wire r=20 c=20f
* D pin of sky130_fd_sc_hd__dfrtn_1, 1.97 fF in the tt Liberty, and a gate
cflop  det_d  0      2f
cdeep  deep_d 0      4f

* Gear integration. The trapezoidal rule rings on the fast inverter
* edges of this slow run, and the ringing reads as chatter on DET.
.option method=gear

.control
set num_threads=1
save v(vdd) v(vout) v(det) v(deep) i(vsup) i(vmeas) @r.xdut.xrdeeptail4.x0.rbody[i]

*------------------------------------------------------------
* DEEP's point
*------------------------------------------------------------
dc vslow $&deep_from_v $&deep_to_v -0.5m
let deep_half = supply_v / 2
meas dc vout_deep find v(vout) when v(deep)=$&deep_half rise=1
let deep_ratio = -vout_deep / supply_v
echo "deep_ratio = $&deep_ratio"
set threshold_deep = $&vout_deep

*------------------------------------------------------------
* Thresholds and static current
*------------------------------------------------------------
tran 50n 205u 0 200n
meas tran supply avg v(vdd) from=1u to=5u
let half = supply / 2
meas tran vout_fall find v(vout) when v(det)=$&half fall=1
meas tran vout_rise find v(vout) when v(det)=$&half rise=1
meas tran idd_low avg i(vsup) from=2u to=5u
meas tran div_low avg i(vmeas) from=2u to=5u
meas tran idd_high avg i(vsup) from=107u to=110u
meas tran div_high avg i(vmeas) from=107u to=110u
meas tran deep_low avg @r.xdut.xrdeeptail4.x0.rbody[i] from=2u to=5u
meas tran deep_high avg @r.xdut.xrdeeptail4.x0.rbody[i] from=107u to=110u

let stop_ratio = -vout_fall / supply
let start_ratio = -vout_rise / supply
let hysteresis_mv = (vout_rise - vout_fall) * 1000
* DEEP's share is its tail current, since its output branch is off
* while VOUT is above its point
let divider_na = -div_low * 1e9
let deep_na = abs(deep_low) * 1e9
let comparator_na = -idd_low * 1e9 - divider_na - deep_na
let comparator_high = (div_high - idd_high) * 1e9 - abs(deep_high) * 1e9
if comparator_high > comparator_na
  let comparator_na = comparator_high
end
let idd_na = divider_na + comparator_na + deep_na
echo "stop_ratio = $&stop_ratio"
echo "start_ratio = $&start_ratio"
echo "hysteresis_mv = $&hysteresis_mv"
echo "divider_na = $&divider_na"
echo "comparator_na = $&comparator_na"
echo "deep_na = $&deep_na"
echo "idd_na = $&idd_na"

*------------------------------------------------------------
* Delays
*------------------------------------------------------------
* The thresholds leave with the plot, so they are kept as variables.
set threshold_fall = $&vout_fall
set threshold_rise = $&vout_rise
set det_half = $&half
alterparam vstop = $threshold_fall
alterparam vstart = $threshold_rise
alterparam vdeep = $threshold_deep
alterparam fast = 1
reset
tran 5n 102u 0 50n

meas tran cross1 when v(vout)=$threshold_fall fall=1 from=20u
meas tran cross2 when v(vout)=$threshold_rise rise=1 from=50u
meas tran cross3 when v(vout)=$threshold_fall fall=1 from=60u
meas tran cross4 when v(vout)=$threshold_rise rise=1 from=70u
meas tran edge1  when v(det)=$det_half fall=1 from=$&cross1
meas tran edge2  when v(det)=$det_half rise=1 from=$&cross2
meas tran edge3  when v(det)=$det_half fall=1 from=$&cross3
meas tran edge4  when v(det)=$det_half rise=1 from=$&cross4

let step_fall_us = (edge1 - cross1) * 1e6
let step_rise_us = (edge2 - cross2) * 1e6
let ramp_fall_us = (edge3 - cross3) * 1e6
let ramp_rise_us = (edge4 - cross4) * 1e6
let delay_us = step_fall_us
if step_rise_us > delay_us
  let delay_us = step_rise_us
end
if ramp_fall_us > delay_us
  let delay_us = ramp_fall_us
end
if ramp_rise_us > delay_us
  let delay_us = ramp_rise_us
end
echo "step_fall_us = $&step_fall_us"
echo "step_rise_us = $&step_rise_us"
echo "ramp_fall_us = $&ramp_fall_us"
echo "ramp_rise_us = $&ramp_rise_us"
echo "delay_us = $&delay_us"

* DEEP, rising as VOUT steps past its point and falling as it steps back
meas tran cross5 when v(vout)=$threshold_deep fall=1 from=85u
meas tran cross6 when v(vout)=$threshold_deep rise=1 from=90u
meas tran edge5  when v(deep)=$det_half rise=1 from=$&cross5
meas tran edge6  when v(deep)=$det_half fall=1 from=$&cross6
let deep_delay_us = (edge5 - cross5) * 1e6
let deep_release_us = (edge6 - cross6) * 1e6
echo "deep_delay_us = $&deep_delay_us"
echo "deep_release_us = $&deep_release_us"
.endc
.end
