*------------------------------------------------------------
* deadtime.sp   Dead time of the four pump switches
*------------------------------------------------------------
.include ../netlist/wv_core.spice
.include ../netlist/pwells.spice
.include ../build/xschem/wv_ls.spice
.include ../build/xschem/wv_cfly.spice
.include ../build/xschem/wv_cout.spice
.include load.inc

* supply, 1 ohm and 10 nF
vsup   vsrc  0     {vdd}
rsup   vsrc  vdd   1
cdec   vdd   0     10n

* clock, and the sequencer's levels in RUN, through 1 kohm
vclk   clk_s 0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   clk_s clk   1k
vrun   run_s 0     {vdd}
ren    run_s en    1k
rwk    run_s weak  1k
rst    run_s strong 1k
rhd    0     hold  1k

* shifters into the core
xlspa  pa     ina      ina_b     vdd 0 vneg  wv_ls
xlspb  pb     inb      inb_b     vdd 0 vneg  wv_ls
xlshd  hold   hold_n   hold_nb   vdd 0 vneg  wv_ls
xlswk  weak   weak_n   weak_nb   vdd 0 vneg  wv_ls
xlsst  strong strong_n strong_nb vdd 0 vneg  wv_ls

xcore  clk en pa pb ina inb hold_n weak_n strong_n cfp cfm vneg vout vdd 0  wv_core

* MIM arrays, well load and p-well junctions
xcfly  cfp cfm 0   wv_cfly
xcout  vneg 0      wv_cout
xload  vout vdd 0  wv_load area=1.883e6
xpwcore vneg vdd wv_pwell area=4736 perim=414
xpwhold vout vdd wv_pwell area=74   perim=35
xpwls   vneg vdd wv_pwell area=300  perim=160

* The pump starts from VNEG = 0 V, so the first edges see the weakest
* negative-side drive and the last ones a VNEG near its working level.
.ic v(vdd)={vdd} v(vsrc)={vdd} v(cfp)={vdd} v(cfm)=0 v(vneg)=0 v(vout)=0

.control
set num_threads=1
save v(vdd) v(vneg) v(cfm) v(xcore.g1n) v(xcore.g2) v(xcore.g3) v(xcore.g4)
tran 0.1n 8u 0 2n uic

* gate drive of each switch over its lower terminal
let drive1 = v(vdd) - v(xcore.g1n)
let drive2 = v(xcore.g2)
let low3 = (v(cfm) - abs(v(cfm))) / 2
let drive3 = v(xcore.g3) - low3
let low4 = (v(cfm) + v(vneg) - abs(v(cfm) - v(vneg))) / 2
let drive4 = v(xcore.g4) - low4

* Phase A is S1 with S3, phase B is S2 with S4. A phase conducts while
* its stronger switch has more than 0.3 V of drive, below the threshold
* of every switch type at ff_hot.
let phase_a = (drive1 + drive3 + abs(drive1 - drive3)) / 2
let phase_b = (drive2 + drive4 + abs(drive2 - drive4)) / 2
let both = (phase_a + phase_b - abs(phase_a - phase_b)) / 2
let von = 0.3
meas tran overlap max both from=0.4u to=8u

* each hand-over from A to B and from B to A
let dead_ab = 1
let dead_ba = 1
let k = 1
while k <= 7
  meas tran ta when phase_a=$&von fall=$&k td=0.4u
  meas tran tb when phase_b=$&von rise=1 td=$&ta
  if tb - ta < dead_ab
    let dead_ab = tb - ta
  end
  meas tran tc when phase_b=$&von fall=$&k td=0.4u
  meas tran td when phase_a=$&von rise=1 td=$&tc
  if td - tc < dead_ba
    let dead_ba = td - tc
  end
  let k = k + 1
end
let dead_ab_ns = dead_ab * 1e9
let dead_ba_ns = dead_ba * 1e9
let dead_ns = (dead_ab_ns + dead_ba_ns - abs(dead_ab_ns - dead_ba_ns)) / 2
meas tran vneg_end find v(vneg) at=8u

if overlap > von
  echo "error: the two phases conduct together"
else
  echo "dead_ns = $&dead_ns"
end
echo "dead_ab_ns = $&dead_ab_ns"
echo "dead_ba_ns = $&dead_ba_ns"
echo "overlap_v = $&overlap"
echo "vneg_end = $&vneg_end"
.endc
.end
