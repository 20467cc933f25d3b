*------------------------------------------------------------
* mim_cap.sp   Capacitance of the flying and output arrays
*------------------------------------------------------------
.include ../../build/xschem/wv_cfly.spice
.include ../../build/xschem/wv_cout.spice

* 1 MHz drive on the top plates. The flying array's current is read in
* its bottom plate, so its estimate to ground is left out.
vfm    cfm    0      dc 0 ac 1
vfp    cfp    0      dc 0
xcfly  cfp cfm 0     wv_cfly
vng    vneg   0      dc 0 ac 1
xcout  vneg 0        wv_cout

.control
set num_threads=1
ac lin 1 1meg 1meg
let cfly_pf = mag(i(vfp)) / (2 * pi * 1e6) * 1e12
let cout_pf = mag(i(vng)) / (2 * pi * 1e6) * 1e12
echo "cfly_pf = $&cfly_pf"
echo "cout_pf = $&cout_pf"
.endc
.end
