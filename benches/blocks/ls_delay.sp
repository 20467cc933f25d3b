*------------------------------------------------------------
* ls_delay.sp   Level shifter delay into the negative driver
*------------------------------------------------------------
.include ../../netlist/wireloads.spice
.include ../../build/xschem/wv_ls.spice
.include ../../build/xschem/wv_drvn.spice
.include ../../build/xschem/wv_pump.spice

vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
cdec   vdd    0      10n
vneg   vneg_s 0      0
rneg   vneg_s vneg   1

* complementary inputs, 2 ns edges through 1 kohm
vpa    pa_s   0      pulse(0 {vdd} 20n 2n 2n 198n 400n)
vpb    pb_s   0      pulse({vdd} 0 20n 2n 2n 198n 400n)
rpa    pa_s   pa     1k
rpb    pb_s   pb     1k

* shifters, wires, driver and the gates of S3 and S4
xlspa  pa     ina      ina_b     vdd 0 vneg   wv_ls
xlspb  pb     inb      inb_b     vdd 0 vneg   wv_ls
xwia   ina    ina_c    0  wv_wire r=15 c=30f
xwib   inb    inb_c    0  wv_wire r=15 c=30f
xdrvn  ina_c  inb_c    g3 g4     vdd vneg     wv_drvn
xpump  vdd 0 g3 g4 0 cfm vneg vdd 0           wv_pump
rcfm   cfm    0      10k

.control
set num_threads=1
save v(vdd) v(pa) v(pb) v(ina) v(inb)
let worst = 0
foreach vn 0 -1.6
  alter vneg dc = $vn
  tran 0.05n 820n
  let half = vecmax(v(vdd)) / 2
  let mid = (vecmax(v(vdd)) + $vn) / 2

  * second period, both edges of both shifters
  meas tran ta1 when v(pa)=half rise=2
  meas tran tb1 when v(ina)=mid rise=2
  meas tran ta2 when v(pa)=half fall=2
  meas tran tb2 when v(ina)=mid fall=2
  meas tran tc1 when v(pb)=half fall=2
  meas tran td1 when v(inb)=mid fall=2
  meas tran tc2 when v(pb)=half rise=2
  meas tran td2 when v(inb)=mid rise=2
  let rise_a = tb1 - ta1
  let fall_a = tb2 - ta2
  let fall_b = td1 - tc1
  let rise_b = td2 - tc2
  let slow = rise_a
  if fall_a > slow
    let slow = fall_a
  end
  if fall_b > slow
    let slow = fall_b
  end
  if rise_b > slow
    let slow = rise_b
  end
  let slow_ns = slow * 1e9
  if $vn < 0
    echo "delay_ns_vneg1v6 = $&slow_ns"
  else
    echo "delay_ns_vneg0 = $&slow_ns"
  end
  if slow_ns > worst
    let worst = slow_ns
  end
  destroy all
end
echo "delay_ns = $&worst"
.endc
.end
