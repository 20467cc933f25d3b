*------------------------------------------------------------
* bulk_res.sp   Hold, weak and strong path resistances
*------------------------------------------------------------
.include ../../build/xschem/wv_bulk.spice

vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
cdec   vdd    0      10n
vneg   vneg   0      -1.3

* one copy for each path, gates at the shifter levels through 1 kohm
xhold  ghh ghw ghs vouth vneg vdd 0   wv_bulk
rghh   vdd    ghh    1k
rghw   vneg   ghw    1k
rghs   vneg   ghs    1k
xweak  gwh gww gws voutw vneg vdd 0   wv_bulk
rgwh   vneg   gwh    1k
rgww   vdd    gww    1k
rgws   vneg   gws    1k
xstrng gsh gsw gss vouts vneg vdd 0   wv_bulk
rgsh   vneg   gsh    1k
rgsw   vneg   gsw    1k
rgss   vdd    gss    1k

* the 40 uA sink, which each path returns to its rail
ih     0      vouth  40u
iw     0      voutw  40u
is     0      vouts  40u

.control
set num_threads=1
op
let r_hold = v(vouth) / 40u
let r_weak = (v(voutw) - v(vneg)) / 40u
let r_strong = (v(vouts) - v(vneg)) / 40u
echo "r_hold = $&r_hold"
echo "r_weak = $&r_weak"
echo "r_strong = $&r_strong"
.endc
.end
