*------------------------------------------------------------
* drv_dead.sp   Dead time of both drivers through the shifters
*------------------------------------------------------------
.include ../../netlist/wireloads.spice
.include ../../build/xschem/wv_drvp.spice
.include ../../build/xschem/wv_ls.spice
.include ../../build/xschem/wv_drvn.spice
.include ../../build/xschem/wv_pump.spice
.include ../../build/xschem/wv_cfly.spice

vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
cdec   vdd    0      10n
vneg   vneg_s 0      0
rneg   vneg_s vneg   1

vclk   clk_s  0      pulse(0 {vdd} 0.2u 2n 2n 498n 1u)
rclk   clk_s  clk    1k
ren    vdd    en     1k

* drivers, shifters and switches as in the core
xdrvp  clk en g1n g2 pa pb vdd 0              wv_drvp
xlspa  pa     ina      ina_b     vdd 0 vneg   wv_ls
xlspb  pb     inb      inb_b     vdd 0 vneg   wv_ls
xwia   ina    ina_c    0  wv_wire r=15 c=30f
xwib   inb    inb_c    0  wv_wire r=15 c=30f
xdrvn  ina_c  inb_c    g3 g4     vdd vneg     wv_drvn
xpump  g1n g2 g3 g4 cfp cfm vneg vdd 0        wv_pump
xcfly  cfp cfm 0                              wv_cfly

.control
set num_threads=1
save v(vdd) v(vneg) v(cfm) v(g1n) v(g2) v(g3) v(g4)
let worst = 1
foreach vn 0 -1.6
  alter vneg dc = $vn
  tran 0.1n 3.2u 0 1n

  * gate drive of each switch over its lower terminal
  let drive1 = v(vdd) - v(g1n)
  let drive2 = v(g2)
  let low3 = (v(cfm) - abs(v(cfm))) / 2
  let drive3 = v(g3) - low3
  let low4 = (v(cfm) + v(vneg) - abs(v(cfm) - v(vneg))) / 2
  let drive4 = v(g4) - low4

  * A phase conducts while its stronger switch has more than 0.3 V of
  * drive, below the threshold of every switch type at ff_hot.
  let phase_a = (drive1 + drive3 + abs(drive1 - drive3)) / 2
  let phase_b = (drive2 + drive4 + abs(drive2 - drive4)) / 2
  let von = 0.3

  * hand-overs in the second and third periods
  let dead = 1
  let k = 1
  while k <= 2
    meas tran ta when phase_a=$&von fall=$&k td=1.1u
    meas tran tb when phase_b=$&von rise=1 td=$&ta
    if tb - ta < dead
      let dead = tb - ta
    end
    meas tran tc when phase_b=$&von fall=$&k td=1.1u
    meas tran td when phase_a=$&von rise=1 td=$&tc
    if td - tc < dead
      let dead = td - tc
    end
    let k = k + 1
  end
  let dead_ns = dead * 1e9
  if $vn < 0
    echo "dead_ns_vneg1v6 = $&dead_ns"
  else
    echo "dead_ns_vneg0 = $&dead_ns"
  end
  if dead < worst
    let worst = dead
  end
  destroy all
end
let worst_ns = worst * 1e9
echo "dead_ns = $&worst_ns"
.endc
.end
