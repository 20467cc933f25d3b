*------------------------------------------------------------
* load.sp   Steady state at 40 uA: output, ripple, efficiency
*------------------------------------------------------------
.include ../netlist/wilvane.spice
.include load.inc
.include ../build/seq/wv_seq_run.ic

vsup   vsrc  0     {vdd}
rsup   vsrc  vdd   1
cdec   vdd   0     10n

vclk   clk_s 0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   clk_s clk   1k
vrst   rst_s 0     {vdd}
rrst   rst_s rst_n 1k

vbst   bst_s 0     0
rbst   bst_s burst 1k

xdut   vdd 0 clk rst_n burst ready vout  wilvane
xload  vout vdd 0  wv_load area=1.883e6

* Start near the settled output: Cout, well and flying capacitor charged,
* the sequencer in RUN. The strong gate is left at 0 V, so the strong
* switch already conducts and its gate rises within the first periods.
* The detector starts at its operating point, so DET is settled when
* BURST is high.
.param vstart = {-(vdd - 0.22)}
.ic v(vdd)={vdd} v(vsrc)={vdd} v(rst_n)={vdd}
.ic v(vout)={vstart} v(xdut.vneg)={vstart} v(xdut.vneg_c)={vstart}
.ic v(xdut.cfp)={vdd} v(xdut.cfp_c)={vdd} v(xdut.cfm)=0 v(xdut.cfm_c)=0
.include ../build/det/wv_det_load.ic

* Tight charge and relative tolerances: with the defaults the kit
* flip-flops of the sequencer can latch the wrong level on a clock edge.
.option reltol=3e-4 chgtol=1e-16

.control
set num_threads=1
save v(vout) v(ready) v(vsrc) v(xdut.vneg) v(xdut.cfm) v(xdut.det) i(vsup) i(v.xload.vsense)
let periods = 30
let tries = 0
let drift = 1
while drift > 1e-3
  let tstop = periods * 1u
  tran 2n $&tstop 0 10n uic
  let ta = (periods - 2) * 1u
  let tb = (periods - 1) * 1u
  let tc = periods * 1u
  meas tran m1 avg v(vout) from=$&ta to=$&tb
  meas tran m2 avg v(vout) from=$&tb to=$&tc
  let drift = abs(m2 - m1)
  let tries = tries + 1
  if tries >= 3
    break
  end
  if drift > 1e-3
    let periods = periods * 2
    destroy all
  end
end
let drift_mv = drift * 1000
let vddv = vecmax(v(vsrc))

* means over the last ten periods, ripple over the last two
let tail10 = (periods - 10) * 1u
let tail2 = (periods - 2) * 1u
let tend = periods * 1u
meas tran vout_mean avg v(vout) from=$&tail10 to=$&tend
meas tran vhi max v(vout) from=$&tail2 to=$&tend
meas tran vlo min v(vout) from=$&tail2 to=$&tend
let ripple_mv = (vhi - vlo) * 1000

* efficiency: Pout into the sink over Pin from the supply
let pout_w = -v(vout) * i(v.xload.vsense)
meas tran pout avg pout_w from=$&tail10 to=$&tend
meas tran iin avg i(vsup) from=$&tail10 to=$&tend
let eff_pct = 100 * pout / (-iin * vddv)

let cfm_drop = v(xdut.vneg) - v(xdut.cfm)
meas tran cfm_drop_v max cfm_drop
meas tran ready_min min v(ready) from=0.1u to=$&tend

* DET from before the first falling edge of CLK (1 us) to the end, as a
* fraction of VDD. While it stays high the sequencer sets pump_en on
* every falling edge with BURST high too, so the run stands for both
* modes.
meas tran det_min min v(xdut.det) from=0.5u to=$&tend
let det_min_ratio = det_min / vddv

if ready_min < 0.9 * vddv
  echo "error: READY fell during the run"
else
  if drift > 1e-3
    echo "error: the output still drifts more than 1 mV a period"
  else
    echo "vout = $&vout_mean"
    echo "ripple_mv = $&ripple_mv"
    echo "eff_pct = $&eff_pct"
  end
end
echo "cfm_drop_v = $&cfm_drop_v"
echo "ready_min = $&ready_min"
echo "det_min_ratio = $&det_min_ratio"
echo "drift_mv = $&drift_mv"
.endc
.end
