*------------------------------------------------------------
* burst.sp   One burst period with BURST high
*------------------------------------------------------------
.include ../netlist/wilvane.spice
.include load.inc
.include ../build/seq/wv_seq_burst.ic

* load current, start ratio, the period taken and the longest transient
.param iload   = 2u
.param kstart  = 0.9165
.param nperiod = 2
.param tmax    = 44u
.csparam iload_a  = {iload}
.csparam nperiod_n = {nperiod}
.csparam tmax_s   = {tmax}

vsup   vsrc  0     {vdd}
rsup   vsrc  vdd   1
cdec   vdd   0     10n

* The IP's own supply current is sensed apart from the load's well diode,
* which draws charge from VDD during a burst and returns it while parked.
vidd   vdd   vdd_ip 0

vclk   clk_s 0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   clk_s clk   1k
vrst   rst_s 0     {vdd}
rrst   rst_s rst_n 1k
vbst   bst_s 0     {vdd}
rbst   bst_s burst 1k

xdut   vdd_ip 0 clk rst_n burst ready vout  wilvane
xload  vout vdd 0  wv_load area=1.883e6 iload={iload}

* Start parked in RUN just above the upper threshold, so DET is high and
* the first burst starts on the first falling edge. The detector starts
* at its operating point, because a wrong tap decays only through Ra || Rb
* into the compensation capacitors, over hundreds of us, and an unbiased
* comparator is slow for several us. The IP's supply pin starts at VDD as
* well, since a step of it would kick the tap through the compensation
* capacitor.
.param vstart = {-kstart * vdd}
.ic v(vdd)={vdd} v(vdd_ip)={vdd} v(vsrc)={vdd} v(rst_n)={vdd} v(burst)={vdd}
.ic v(vout)={vstart} v(xdut.vneg)={vstart} v(xdut.vneg_c)={vstart}
.ic v(xdut.cfp)={vdd} v(xdut.cfp_c)={vdd} v(xdut.cfm)=0 v(xdut.cfm_c)=0
.include ../build/det/wv_det_burst.ic

* Tight charge and relative tolerances: with the defaults the kit
* flip-flops of the sequencer can latch the wrong level on a clock edge.
.option reltol=3e-4 chgtol=1e-16

.control
set num_threads=1
save v(vout) v(vsrc) v(clk) i(vsup) i(vidd) v(xdut.pump_en) v(xdut.det)

* One transient to tmax, with no stop and resume: a resume can drop the
* kit flip-flops of the sequencer in one time step with CLK and RST_N
* steady. tmax must reach 1 us past the start that ends the period.
tran 2n $&tmax_s 0 10n uic
let vddv = vecmax(v(vsrc))
let tlimit = 0.999 * tmax_s

* Start of burst nperiod, its end, then the next burst's start, each at
* 0.8 V on PUMP_EN, between the rails at every corner. The first period
* is left out because the nodes that uic leaves at 0 V (the shifters'
* outputs among them) settle during it. A start that never comes keeps
* the value set before its measure.
let n_next = nperiod_n + 1
let t_start1 = tmax_s
let t_park = 0
let t_start2 = tmax_s
meas tran t_start1 when v(xdut.pump_en)=0.8 rise=$&nperiod_n
meas tran t_park when v(xdut.pump_en)=0.8 fall=$&nperiod_n
meas tran t_start2 when v(xdut.pump_en)=0.8 rise=$&n_next
let t_end = t_start2 + 1u
let t_low = t_park - 1u

* waveform for the datasheet's plot, left in the run folder
set wr_singlescale
set wr_vecnames
wrdata burst_wave.txt v(vout) v(xdut.det) v(xdut.pump_en)

if t_end >= tlimit
  * what the output did instead, over the last 10 us
  let t_tail = tmax_s - 10u
  meas tran vend avg v(vout) from=$&t_tail to=$&tmax_s
  meas tran vend_hi max v(vout) from=$&t_tail to=$&tmax_s
  meas tran vend_lo min v(vout) from=$&t_tail to=$&tmax_s
  let end_ratio = -vend / vddv
  let end_ripple_mv = (vend_hi - vend_lo) * 1000
  echo "end_ratio = $&end_ratio"
  echo "end_ripple_mv = $&end_ripple_mv"
  echo "error: the period did not end 1 us before the end of the transient"
else
  if t_park <= t_start1
    echo "error: the first burst did not end"
  else
    * Output extremes from the last phase B of the first burst to 1 us
    * after the second start, so the start's own settling is left out
    * and the rise through the restart latency is taken in full.
    meas tran vhi max v(vout) from=$&t_low to=$&t_end
    meas tran vlo min v(vout) from=$&t_low to=$&t_end

    * supply current over the whole period from one burst start to the next
    meas tran iin avg i(vsup) from=$&t_start1 to=$&t_start2

    * IP's own supply in the burst and while parked. The burst runs from
    * its first phase B to the rising CLK edge after its last, so that it
    * holds the refill of the flying capacitor in its last phase A, and the
    * park runs from there to the next burst's first phase B.
    let vhalf = vddv / 2
    meas tran t_first when v(clk)=$&vhalf rise=1 td=$&t_start1
    meas tran t_refilled when v(clk)=$&vhalf rise=1 td=$&t_park
    meas tran t_next_first when v(clk)=$&vhalf rise=1 td=$&t_start2
    meas tran qburst integ i(vidd) from=$&t_first to=$&t_refilled
    meas tran ipark avg i(vidd) from=$&t_refilled to=$&t_next_first

    * phase B starts of the first burst, rising CLK edges while PUMP_EN is high
    let clk_high = v(clk) gt vhalf
    let points = length(time)
    let clk_rise = clk_high[1,points-1] - clk_high[0,points-2]
    let t_next = time[1,points-1]
    let counted = (t_next gt t_start1) and (t_next lt t_park) and (clk_rise gt 0)
    let cycles = floor(mean(counted) * length(counted) + 0.5)

    let ratio = -vhi / vddv
    let ratio_deep = -vlo / vddv
    let ripple_mv = (vhi - vlo) * 1000
    let period_us = (t_start2 - t_start1) * 1e6
    let on_us = (t_park - t_start1) * 1e6
    let idd_ua = -iin * 1e6
    let idd_net_ua = idd_ua - iload_a * 1e6
    let parked_ua = ipark * 1e6
    let burst_pc = qburst * 1e12
    echo "period_us = $&period_us"
    echo "on_us = $&on_us"
    echo "cycles = $&cycles"
    echo "ratio = $&ratio"
    echo "ratio_deep = $&ratio_deep"
    echo "ripple_mv = $&ripple_mv"
    echo "idd_ua = $&idd_ua"
    echo "idd_net_ua = $&idd_net_ua"
    echo "parked_ua = $&parked_ua"
    echo "burst_pc = $&burst_pc"
  end
end
rusage time
.endc
.end
