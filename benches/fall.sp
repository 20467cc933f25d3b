*------------------------------------------------------------
* fall.sp   Supply fall under a parked or running pump
*------------------------------------------------------------
.include ../netlist/wilvane.spice
.include load.inc
.include ../build/seq/wv_seq_burst.ic
.include ../build/det/wv_det_fall.ic

* mode, start ratio, end supply, park before the fall, run after it in
* continuous and in burst mode
.param burst  = 1
.param kstart = 0.987
.param vend   = 1.62
.param tpark  = 3u
.param tafter = 8u
.param tmax   = 26u
.param tlead  = 50n
.param tfall  = {tpark}
.csparam burst_on = {burst}
.csparam vend_v   = {vend}
.csparam vdd_v    = {vdd}
.csparam tpark_s  = {tpark}
.csparam tafter_s = {tafter}
.csparam tmax_s   = {tmax}
.csparam tlead_s  = {tlead}

* supply, 1 ohm and 10 nF, falling over 1 us from the corner's start
vsup   vsrc  0     pwl(0 {vdd} {tfall} {vdd} {tfall + 1u} {vend})
rsup   vsrc  vdd   1
cdec   vdd   0     10n

* clock, reset and mode at the falling supply's level, 2 ns edges through 1 kohm
vphase phase 0     pulse(0 1 0.5u 2n 2n 498n 1u)
bclk   clk_s 0     v = v(phase) * v(vsrc)
rclk   clk_s clk   1k
brst   rst_s 0     v = v(vsrc)
rrst   rst_s rst_n 1k
bbst   bst_s 0     v = {burst} * v(vsrc)
rbst   bst_s burst 1k

xdut   vdd 0 clk rst_n burst ready vout  wilvane
xload  vout vdd 0  wv_load area=3.513e6 iload=0

* Every case starts with the sequencer in RUN and parked in burst mode.
* With BURST low the synchroniser clears on the second rising edge, and
* the pump runs on every clock from the third, before the fall. The start
* is the pump's own no-load output, so that first cycle moves VOUT little.
.param vstart = {-kstart * vdd}
.ic v(vdd)={vdd} v(vsrc)={vdd} v(rst_n)={vdd} v(burst)={burst * vdd}
.ic v(vout)={vstart} v(xdut.vneg)={vstart} v(xdut.vneg_c)={vstart}
.ic v(xdut.cfp)={vdd} v(xdut.cfp_c)={vdd} v(xdut.cfm)=0 v(xdut.cfm_c)=0

* Tight charge and relative tolerances: with the defaults the kit
* flip-flops of the sequencer can latch the wrong level on a clock edge.
.option reltol=3e-4 chgtol=1e-16

.control
set num_threads=1
save v(vout) v(vsrc) v(clk) v(xdut.pump_en) v(xdut.deep)

if abs(vdd_v - 1.98) > 1e-6
  echo "error: the fall starts from 1.98 V, so run the bench at vdd = 1.98"
  quit 1
end

*------------------------------------------------------------
* Placing the fall
*------------------------------------------------------------
* In burst mode the fall is moved so that DEEP reaches the sequencer
* tlead after a falling CLK edge. The pump enable flop then waits a whole
* period to see it, which is the worst case. A first run to DEEP's edge
* gives its delay from the start of the fall.
let t_fall = tpark_s
if burst_on > 0.5
  let t_probe = tpark_s + 8u
  stop when v(xdut.deep) > 0.8
  tran 2n $&t_probe 0 10n uic
  let t_deep = time[length(time) - 1]
  if t_deep >= 0.999 * t_probe
    echo "error: DEEP did not rise within 8 us of the fall"
    quit 1
  end
  rusage time
  let delay = t_deep - tpark_s
  let edges = ceil((tpark_s + delay - 1.001u - tlead_s) / 1u)
  let t_fall = edges * 1u + 1.001u + tlead_s - delay
  destroy all
  delete all
  alterparam tfall = $&t_fall
  reset
end

*------------------------------------------------------------
* Fall and recovery
*------------------------------------------------------------
* The fall and the recovery run as one transient with no stop and resume.
* A resume can drop the kit flip-flops of the sequencer in one time step
* with CLK and RST_N steady, which at ss_cold sent the sequencer back to
* RESET and let HOLD tie VOUT to ground. In burst mode the run lasts tmax,
* so a second burst or a pump that never parks is seen.
let t_stop = t_fall + tafter_s
if burst_on > 0.5
  let t_stop = t_fall + tmax_s
end
tran 2n $&t_stop 0 10n uic
let t_stop = time[length(time) - 1]
let t_tail = t_stop - 3u

meas tran vout_start find v(vout) at=$&t_fall
meas tran vmin min v(vout) from=$&t_fall to=$&t_stop
meas tran en_before max v(xdut.pump_en) from=0.2u to=$&t_fall
meas tran en_after max v(xdut.pump_en) from=$&t_tail to=$&t_stop
let vout_end = v(vout)[length(time) - 1]
let parked_before = 0
if en_before < 0.8
  let parked_before = 1
end
let parked_after = 0
if en_after < 0.8
  let parked_after = 1
end
let parks = parked_before * parked_after
let vout_min = vmin
let drop_mv = (vout_start - vmin) * 1000

* ramp clamp's oxide, gate on VOUT and drain on GND
let clamp_oxide_v = -vmin
let coupling = (vout_start - vmin) / (vdd_v - vend_v)
let fall_start_us = t_fall * 1e6

* bursts after the fall, counted as PUMP_EN rises, and the last fall
let bursts = 0
let t_park = t_fall
let enable = v(xdut.pump_en)
let index = 1
while index < length(enable)
  if time[index] > t_fall
    if enable[index - 1] < 0.8
      if enable[index] >= 0.8
        let bursts = bursts + 1
      end
    end
    if enable[index - 1] >= 0.8
      if enable[index] < 0.8
        let t_park = time[index]
      end
    end
  end
  let index = index + 1
end
let park_us = (t_park - t_fall) * 1e6

* one burst after the fall, then parked, or else the part oscillates
if bursts > 1.5
  let parks = 0
end

echo "vout_min = $&vout_min"
echo "drop_mv = $&drop_mv"
echo "clamp_oxide_v = $&clamp_oxide_v"
echo "coupling = $&coupling"
echo "fall_start_us = $&fall_start_us"
echo "parked_before = $&parked_before"
echo "parked_after = $&parked_after"
echo "parks = $&parks"
echo "bursts = $&bursts"

if burst_on > 0.5
  if parked_after > 0.5
    echo "park_us = $&park_us"
  end
  meas tran t_deep2 when v(xdut.deep)=0.8 rise=1 from=$&t_fall
  meas tran t_clk when v(clk)=0.8 fall=last to=$&t_deep2
  let deep_after_clk_ns = (t_deep2 - t_clk) * 1e9
  echo "deep_after_clk_ns = $&deep_after_clk_ns"
end

* back above -1.98 V for good, from the start of the fall
rusage time
if vout_end < -1.98
  echo "error: VOUT is still below -1.98 V at the end of the run"
else
  if vmin >= -1.98
    let recover_us = 0
  else
    meas tran t_back when v(vout)=-1.98 rise=last
    let recover_us = (t_back - t_fall) * 1e6
  end
  echo "recover_us = $&recover_us"
end
.endc
.end
