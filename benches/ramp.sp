*------------------------------------------------------------
* ramp.sp   Supply ramp from 0 V with reset held low
*------------------------------------------------------------
.include ../netlist/wilvane.spice
.include load.inc

* supply ramps from 0 V in 10 us
vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vdd   1
cdec   vdd   0     10n

* clock running, reset low for the whole run
vclk   clk_s 0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   clk_s clk   1k
rrst   0     rst_n 1k
rbst   0     burst 1k

xdut   vdd 0 clk rst_n burst ready vout  wilvane
xload  vout vdd 0  wv_load area=3.513e6 vknee=0.5

* No initial conditions: with VDD at 0 V every node of the circuit,
* the detector's included, is at its operating point at 0 V.

* Tight charge and relative tolerances: with the defaults the kit
* flip-flops of the sequencer can latch the wrong level on a clock edge.
.option reltol=3e-4 chgtol=1e-16

.control
set num_threads=1
save v(vout) v(vdd)
tran 2n 30u 0 10n uic
meas tran vmax max v(vout)
meas tran vout_end find v(vout) at=30u
echo "vmax = $&vmax"
echo "vout_end = $&vout_end"
.endc
.end
