*------------------------------------------------------------
* det_powerup.sp   Detector bias after a supply ramp from 0 V
*------------------------------------------------------------
.include ../../netlist/wireloads.spice
.include ../../build/xschem/wv_det.spice

vsup   vsrc   0      pwl(0 0 10u {vdd})
rsup   vsrc   vdd    1
cdec   vdd    0      10n

* VOUT at a fixed ratio of the ramping supply: past DEEP's point, then
* at the pump's own no-load output
.param kout = 1.08
bout   vout_s 0      v = -{kout} * v(vsrc)
vmeas  vout_s vout   0

xdut   vout   det    deep   vdd 0   wv_det
xwdet  det    det_d  0      wv_wire r=20 c=20f
xwdeep deep   deep_d 0      wv_wire r=20 c=20f
cflop  det_d  0      2f
cdeep  deep_d 0      4f

.option method=gear

.control
set num_threads=1
save v(vsrc) v(deep) @r.xdut.xrdeeptail4.x0.rbody[i] @r.xdut.xrtail.x0.rbody[i]

*------------------------------------------------------------
* Tail currents and DEEP past its point
*------------------------------------------------------------
tran 200n 3m 0 1u uic
let supply = vecmax(v(vsrc))
let half = supply / 2
let deep_tail = abs(@r.xdut.xrdeeptail4.x0.rbody[i])
let det_tail = abs(@r.xdut.xrtail.x0.rbody[i])
meas tran deep_final avg deep_tail from=2.8m to=3m
meas tran det_final avg det_tail from=2.8m to=3m
let deep_90 = 0.9 * deep_final
let det_90 = 0.9 * det_final
meas tran deep_bias when deep_tail=$&deep_90 rise=1
meas tran det_bias when det_tail=$&det_90 rise=1
meas tran deep_end find v(deep) at=3m
meas tran deep_up when v(deep)=$&half rise=last
let deep_tail_na = deep_final * 1e9
let deep_bias_us = deep_bias * 1e6
let det_bias_us = det_bias * 1e6
let deep_valid_us = deep_up * 1e6
echo "deep_tail_na = $&deep_tail_na"
echo "deep_bias_us = $&deep_bias_us"
echo "det_bias_us = $&det_bias_us"
if deep_end < half
  echo "error: DEEP is low at 3 ms with VOUT past its point"
else
  echo "deep_valid_us = $&deep_valid_us"
end

*------------------------------------------------------------
* DEEP at the no-load output
*------------------------------------------------------------
* DEEP high here runs the pump in burst mode, so it only costs current.
alterparam kout = 0.987
reset
tran 200n 3m 0 1u uic
let half = vecmax(v(vsrc)) / 2
meas tran low_end find v(deep) at=3m
meas tran deep_high_us integ v(deep) from=0 to=3m
let deep_false_us = deep_high_us / vecmax(v(vsrc)) * 1e6
if low_end > half
  echo "error: DEEP is high at 3 ms at the no-load output"
else
  echo "deep_false_us = $&deep_false_us"
end
.endc
.end
