*------------------------------------------------------------
* startup.sp   Start-up from zero into the full load
*------------------------------------------------------------
.include ../netlist/wilvane.spice
.include load.inc

* supply, 1 ohm and 10 nF
vsup   vsrc  0     {vdd}
rsup   vsrc  vdd   1
cdec   vdd   0     10n

* clock and reset, 2 ns edges through 1 kohm
vclk   clk_s 0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   clk_s clk   1k
vrst   rst_s 0     pwl(0 0 5u 0 5.002u {vdd})
rrst   rst_s rst_n 1k
vbst   bst_s 0     0
rbst   bst_s burst 1k

xdut   vdd 0 clk rst_n burst ready vout  wilvane
xload  vout vdd 0  wv_load area=3.513e6 vknee=0.5

* Only VDD starts charged, with the detector where a supply long present
* holds it at VOUT = 0 V. Every other node starts at 0 V. A tap at 0 V
* would follow VOUT down through its capacitors to about -0.8 V and
* forward-bias its switches, which no real power-up does.
.param vstart = 0
.ic v(vdd)={vdd} v(vsrc)={vdd}
.include ../build/det/wv_det_startup.ic

* Tight charge and relative tolerances: with the defaults the kit
* flip-flops of the sequencer can latch the wrong level on a clock edge.
.option reltol=3e-4 chgtol=1e-16

.control
set num_threads=1
save v(vout) v(ready) v(vsrc) v(xdut.vneg) v(xdut.cfm) v(xdut.weak) v(rst_n)
tran 2n 120u 0 10n uic

* waveform for the datasheet's plot, left in the run folder
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vout) v(xdut.vneg) v(ready) v(rst_n)
let vhalf = vecmax(v(vsrc)) / 2

* final value and settling
meas tran vlast avg v(vout) from=110u to=120u
meas tran vbefore avg v(vout) from=100u to=110u
let drift_mv = abs(vlast - vbefore) * 100
meas tran vmax max v(vout)
let v90 = 0.9 * vlast
meas tran t_rst when v(rst_n)=$&vhalf rise=1
meas tran t_90 when v(vout)=$&v90 fall=last
let t90_us = (t_90 - t_rst) * 1e6

* CFM below VNEG
let cfm_drop = v(xdut.vneg) - v(xdut.cfm)
meas tran cfm_drop_v max cfm_drop

* VNEG slew after WEAK in V/us, sampled once a period before the rising clock edge
meas tran t_weak when v(xdut.weak)=$&vhalf rise=1
let n_first = ceil(t_weak * 1e6)
let slew = 0
let k = n_first
while k < 119
  let ta = (k + 0.49) * 1e-6
  let tb = (k + 1.49) * 1e-6
  meas tran va find v(xdut.vneg) at=$&ta
  meas tran vb find v(xdut.vneg) at=$&tb
  let step = abs(vb - va)
  if step > slew
    let slew = step
  end
  let k = k + 1
end
let vneg_slew_vus = slew

meas tran t_ready when v(ready)=$&vhalf rise=1
let t_ready_us = (t_ready - t_rst) * 1e6
meas tran ready_end find v(ready) at=120u

* The run ends once the output is settled well past t90, and figures
* stand only while it drifts by less than 1 mV a period.
if drift_mv > 1
  echo "error: the output still drifts more than 1 mV a period"
else
  echo "vfinal = $&vlast"
end
echo "drift_mv = $&drift_mv"
echo "vmax = $&vmax"
echo "t90_us = $&t90_us"
echo "cfm_drop_v = $&cfm_drop_v"
echo "vneg_slew_vus = $&vneg_slew_vus"
echo "t_ready_us = $&t_ready_us"
echo "ready_end = $&ready_end"
.endc
.end
