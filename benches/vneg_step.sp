*------------------------------------------------------------
* vneg_step.sp   Shifters and negative driver through VNEG steps
*------------------------------------------------------------
.include ../netlist/wireloads.spice
.include ../build/xschem/wv_ls.spice
.include ../build/xschem/wv_drvn.spice
.include ../build/xschem/wv_pump.spice
.include ../build/xschem/wv_cfly.spice
.include ../build/xschem/wv_bulk.spice

*------------------------------------------------------------
* Supply and negative rail
*------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
cdec   vdd    0      10n

* Each sequence steps VNEG by 1 V in 10 ns, down then up, from 0 V,
* -0.49 V and -0.98 V, with slow moves between the pairs.
.param s1 = 0.3u
.param s2 = 2.6u
vneg   vneg_s 0      pwl(
+ 0 0
+ {s1+0}     0     {s1+10n}   -1    {s1+150n}  -1    {s1+160n}  0
+ {s1+300n}  0     {s1+500n}  -0.49
+ {s1+600n}  -0.49 {s1+610n}  -1.49 {s1+750n}  -1.49 {s1+760n}  -0.49
+ {s1+900n}  -0.49 {s1+1100n} -0.98
+ {s1+1200n} -0.98 {s1+1210n} -1.98 {s1+1350n} -1.98 {s1+1360n} -0.98
+ {s1+1500n} -0.98 {s1+1900n} 0
+ {s2+0}     0     {s2+10n}   -1    {s2+150n}  -1    {s2+160n}  0
+ {s2+300n}  0     {s2+500n}  -0.49
+ {s2+600n}  -0.49 {s2+610n}  -1.49 {s2+750n}  -1.49 {s2+760n}  -0.49
+ {s2+900n}  -0.49 {s2+1100n} -0.98
+ {s2+1200n} -0.98 {s2+1210n} -1.98 {s2+1350n} -1.98 {s2+1360n} -0.98
+ {s2+1500n} -0.98 {s2+1900n} 0 )
rneg   vneg_s vneg   1

*------------------------------------------------------------
* Inputs
*------------------------------------------------------------
* State A up to 2.3 us, state B after it, changed with VNEG at 0 V.
.param tswap = 2.3u
vpa    pa_s   0      pwl(0 {vdd} {tswap} {vdd} {tswap+2n} 0)
vpb    pb_s   0      pwl(0 0 {tswap+20n} 0 {tswap+22n} {vdd})
vhold  hold_s 0      pwl(0 {vdd} {tswap} {vdd} {tswap+2n} 0)
vweak  weak_s 0      pwl(0 0 {tswap} 0 {tswap+2n} {vdd})
vstrng strong_s 0    pwl(0 0 {tswap} 0 {tswap+2n} {vdd})
rpa    pa_s   pa     1k
rpb    pb_s   pb     1k
rhold  hold_s hold   1k
rweak  weak_s weak   1k
rstrng strong_s strong 1k

*------------------------------------------------------------
* Pump path: two shifters, negative driver, S3 and S4
*------------------------------------------------------------
xlspa  pa     ina      ina_b     vdd 0 vneg   wv_ls
xlspb  pb     inb      inb_b     vdd 0 vneg   wv_ls
xwia   ina    ina_c    0  wv_wire r=15 c=30f
xwib   inb    inb_c    0  wv_wire r=15 c=30f
xdrvn  ina_c  inb_c    g3 g4     vdd vneg     wv_drvn

* S1 and S2 held off, so CFP is at ground and Cfly loads CFM
xpump  vdd 0 g3 g4 0 cfm vneg vdd 0           wv_pump
xcfly  0 cfm 0                                wv_cfly

*------------------------------------------------------------
* Static paths: hold, weak and strong into the bulk switch
*------------------------------------------------------------
xlshd  hold   hold_n   hold_nb   vdd 0 vneg   wv_ls
xlswk  weak   weak_n   weak_nb   vdd 0 vneg   wv_ls
xlsst  strong strong_n strong_nb vdd 0 vneg   wv_ls
xwhd   hold_n   hold_c   0  wv_wire r=15 c=30f
xwwk   weak_n   weak_c   0  wv_wire r=15 c=30f
xwst   strong_n strong_c 0  wv_wire r=15 c=30f
xbulk  hold_c weak_c strong_c vout vneg vdd 0 wv_bulk
cvout  vout   0      20p

.control
set num_threads=1
save v(vdd) v(vneg) v(ina) v(ina_b) v(inb) v(inb_b) v(g3) v(g4)
+ v(hold_n) v(hold_nb) v(weak_n) v(weak_nb) v(strong_n) v(strong_nb)
tran 0.5n 4.6u 0 1n

*------------------------------------------------------------
* Flip count
*------------------------------------------------------------
* An output flips when it crosses mid-rail during a sequence, or when it
* is more than 10% of the swing away from its rail at the end of a step.
* The margin is the least distance on the right side of mid-rail, and the
* excursion the largest distance of an output from its own rail.
let mid = (v(vdd) + v(vneg)) / 2
let swing = v(vdd) - v(vneg)

* level of each output in state A, start of each sequence, end of each
* step within it
compose level values 1 0 0 1 1 0 1 0 0 1 0 1
compose starts values 0.3u 2.6u
compose ends values 150n 300n 750n 900n 1350n 1500n
let flips = 0
let events = 0
let margin_min = 10
let excursion = 0
let k = 0
foreach out ina ina_b inb inb_b g3 g4 hold_n hold_nb weak_n weak_nb strong_n strong_nb
  let left = 0
  let j = 0
  while j < 2
    let state = j + 1
    let want = level[$&k]
    if j = 1
      let want = 1 - want
    end
    let sense = 2 * want - 1
    let margin = $&sense * (v($out) - mid)
    let ta = starts[$&j]
    let tb = starts[$&j] + 1.9u
    meas tran mmin min margin from=$&ta to=$&tb
    if mmin < margin_min
      let margin_min = mmin
    end
    let away = swing / 2 - margin
    meas tran amax max away from=$&ta to=$&tb
    if amax > excursion
      let excursion = amax
    end
    if mmin < 0
      let left = 1
      let events = events + 1
      echo "flip: $out crossed mid-rail in sequence $&state"
    end
    let i = 0
    while i < 6
      let tc = starts[$&j] + ends[$&i]
      meas tran mend find margin at=$&tc
      meas tran send find swing at=$&tc
      if mend < 0.4 * send
        let left = 1
        let events = events + 1
        let step = i + 1
        echo "flip: $out off its rail after step $&step of sequence $&state"
      end
      let i = i + 1
    end
    let j = j + 1
  end
  let flips = flips + left
  let k = k + 1
end

echo "flips = $&flips"
echo "events = $&events"
echo "margin_min = $&margin_min"
let excursion_mv = excursion * 1000
echo "excursion_mv = $&excursion_mv"
.endc
.end
