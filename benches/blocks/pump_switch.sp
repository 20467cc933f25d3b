*------------------------------------------------------------
* pump_switch.sp   On-resistance of the four pump switches
*------------------------------------------------------------
.include ../../build/xschem/wv_pump.spice

vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
cdec   vdd    0      10n
vneg   vneg   0      -1.1

*------------------------------------------------------------
* Gate drive
*------------------------------------------------------------
* Each phase gets its driver's on levels, 0..VDD for S1 and S2 and
* VNEG..VDD for S3 and S4, with the other phase off.
vlow   low_s  0      0
xpa    g1a g2a g3a g4a cfpa cfma vneg vdd 0   wv_pump
rg1a   low_s  g1a    1k
rg2a   low_s  g2a    1k
rg3a   vdd    g3a    1k
rg4a   vneg   g4a    1k
xpb    g1b g2b g3b g4b cfpb cfmb vneg vdd 0   wv_pump
rg1b   vdd    g1b    1k
rg2b   vdd    g2b    1k
rg3b   vneg   g3b    1k
rg4b   vdd    g4b    1k

*------------------------------------------------------------
* Test currents
*------------------------------------------------------------
* 100 uA in the direction that each switch carries while Cfly charges
* (phase A) and while it tops up Cout (phase B)
is1    cfpa   0      100u
is3    vdd    cfma   100u
is2    vdd    cfpb   100u
is4    cfmb   0      100u

.control
set num_threads=1
foreach vn -1.1 0
  alter vneg dc = $vn
  op
  let r1 = (v(vdd) - v(cfpa)) / 100u
  let r3 = v(cfma) / 100u
  let r2 = v(cfpb) / 100u
  let r4 = (v(vneg) - v(cfmb)) / 100u
  let pair_a = r1 + r3
  let pair_b = r2 + r4
  let ratio = r4 / r2
  if $vn < 0
    echo "r_s1 = $&r1"
    echo "r_s2 = $&r2"
    echo "r_s3 = $&r3"
    echo "r_s4 = $&r4"
    echo "pair_a = $&pair_a"
    echo "pair_b = $&pair_b"
  else
    echo "r_s3_vneg0 = $&r3"
    echo "r_s4_vneg0 = $&r4"
    echo "pair_a_vneg0 = $&pair_a"
    echo "pair_b_vneg0 = $&pair_b"
    echo "s4_over_s2 = $&ratio"
  end
end
.endc
.end
