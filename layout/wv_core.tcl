#------------------------------------------------------------
# wv_core.tcl   Drawn core: switches, drivers, bulk switch
#------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/wv_core.tcl

# Magic reads stdin after a script fails and then exits with 0, so the
# script sources itself under catch and ends magic with 1 on any error.
if {![info exists drawing]} {
    set drawing [info script]
    if {[catch {source $drawing} message]} {
        puts stderr "error: $errorInfo"
        exit 1
    }
    quit -noprompt
}

# a fresh folder, so that no cell of an earlier run is loaded
set out [file normalize build/layout]
file delete -force $out
file mkdir $out
cd $out
load wv_core -silent
box values 0 0 0 0

#============================================================
# Rules of the drawing
#============================================================
set gap(lv)    0.5      ;# between devices in a 1.8 V row
set gap(mv)    0.9      ;# between devices in a 5 V row
set margin(lv) 0.9      ;# device box to tap ring centre line
set margin(mv) 1.5
set cgap       0.9      ;# tap ring centre line to first track edge
set space      0.3      ;# track to track, spine to spine
set signal     0.42     ;# signal track and spine width
set rowgap     1.5      ;# last track of a row to first track of the next
set dnw        2.2      ;# tap ring to deep n-well edge
set sub        2.5      ;# deep n-well edge to substrate ring

# wide nets: track and spine width
array set wide {
    VDD 2.0  GND 2.0  VNEG 3.0  CFP 3.0  CFM 3.0  VOUT 1.0
}

# spine order from the centre outwards, phases mirrored
set spines(left)  {CK  PA PAD da_1 ONA ona_1 G1N INA G3N NA G3 CLK HOLD  VOUT
                   weak_mid GND CFP VDD}
set spines(right) {CKB PB PBD db_1 ONB -     G2  INB G4N NB G4 EN  WEAK  STRONG
                   strong_inv pullup strong_gate VNEG CFM}
set ports {CLK EN PA PB INA INB HOLD WEAK STRONG CFP CFM VNEG VOUT VDD GND}

# the flying capacitor's bottom plate and the output leave at the
# bottom edge, next to S3 and S4; every other port at the top
set below {CFM VNEG}

#============================================================
# Primitives
#============================================================
proc q {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [q $xa]um [q $ya]um [q $xb]um [q $yb]um
    paint $layer
}

proc width {net} {
    global wide signal
    if {[info exists wide($net)]} { return $wide($net) }
    return $signal
}

# paint relative to a row, drawn once the row has its height
proc later {row layer x1 y1 x2 y2} {
    global LATER
    lappend LATER [list $row $layer $x1 $y1 $x2 $y2]
}

# terminal on met1 (or li) that rises on met2 into a channel
proc pin {row side net x y kind} {
    global PINS
    lappend PINS [list $row $side $net $x $y $kind]
}

# met1 to met2 at a pin; gate pins widen met1 along the pad
proc via1 {x y kind} {
    if {$kind eq "li"} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$kind eq "gate"} {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The generator names a cell by a weak hash of its parameter values,
# and two sizes can collide (8 um by 1 finger and 4 um by 2 share
# one), so the second would redraw the first. A trailing zero on the
# size gives the same device another name.
proc gen {type name tweak params} {
    global GEN
    set p [dict merge [sky130::${type}_defaults] $params]
    for {set i 0} {$i < 4} {incr i} {
        set h [magic::get_gencell_hash [sky130::${type}_check $p]]
        if {![info exists GEN($h)] || $GEN($h) eq $p} { break }
        dict set p $tweak "[dict get $p $tweak]0"
    }
    if {[info exists GEN($h)] && $GEN($h) ne $p} {
        error "$name: no cell name apart from an earlier size"
    }
    set GEN($h) $p
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
}

#============================================================
# Rows and devices
#============================================================
# gate: side of the gate channel (t or b); ring: tap ring kind and net
proc row {name gate ring net class {well ""}} {
    global ROW ROWS X0
    lappend ROWS $name
    set ROW($name,gate)   $gate
    set ROW($name,sd)     [expr {$gate eq "t" ? "b" : "t"}]
    set ROW($name,ring)   $ring
    set ROW($name,net)    $net
    set ROW($name,class)  $class
    set ROW($name,dnw)    [expr {$well eq "dnw"}]
    set ROW($name,left)   [expr {-$X0}]
    set ROW($name,right)  $X0
    set ROW($name,devs)   {}
}

# place an instance at the row's left or right cursor, centred on y = 0
proc put {row end name extra} {
    global ROW DEV gap
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set bw [expr {[magic::i2u [expr {$x2 - $x1}]] + 2 * $extra}]
    set g $gap($ROW($row,class))
    if {$end eq "left"} {
        set cx [expr {$ROW($row,left) - $bw / 2.0}]
        set ROW($row,left) [expr {$cx - $bw / 2.0 - $g}]
    } else {
        set cx [expr {$ROW($row,right) + $bw / 2.0}]
        set ROW($row,right) [expr {$cx + $bw / 2.0 + $g}]
    }
    set cx [q $cx]
    set dx [expr {$cx - [magic::i2u [expr {($x1 + $x2) / 2.0}]]}]
    set dy [expr {-[magic::i2u [expr {($y1 + $y2) / 2.0}]]}]
    if {$dx < 0} { move w [q [expr {-$dx}]]um } else { move e [q $dx]um }
    if {$dy < 0} { move s [q [expr {-$dy}]]um } else { move n [q $dy]um }
    set hh [expr {[magic::i2u [expr {$y2 - $y1}]] / 2.0}]
    set DEV($name) [list [expr {$cx - $bw / 2.0}] [expr {-$hh}] [expr {$cx + $bw / 2.0}] $hh]
    lappend ROW($row,devs) $name
    select clear
    return $cx
}

# MOSFET of W total width in nf fingers; nets are drain, gate, source
proc fet {row end name type W L nf d g s} {
    global ROW
    set w [expr {double($W) / $nf}]
    gen $type $name w [list w $w l $L nf $nf guard 0]

    # finger pitch and gate contact offset, as the kit's generator draws them
    set thick [string match *g5v0d10v5 $type]
    set he [expr {$L / 2.0}]
    if {!$thick && $nf > 1 && $L < 0.185} { set he 0.0925 }
    set he [expr {ceil($he / 0.005 - 1e-6) * 0.005}]
    set p  [expr {2 * $he + 0.29}]
    set gpc [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set split [expr {!$thick && $nf > 1 && $L < 0.26}]

    set cx [put $row $end $name [expr {$split ? 0.6 : 0}]]
    set sdir [expr {$ROW($row,sd) eq "t" ? 1 : -1}]
    set gdir [expr {-$sdir}]

    # source and drain: every strip rises into the channel
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $p}]
        pin $row $ROW($row,sd) [expr {$k % 2 ? $s : $d}] $x 0 sd
    }

    # gate pads joined on met1, each rising into the gate channel
    set py [expr {$w / 2.0 + $gpc}]
    set hx [expr {max($L - 0.16, 0.17) / 2.0 + 0.06}]
    set x0 [expr {$cx + (0.5 - $nf / 2.0) * $p}]
    set x1 [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $p}]
    if {$split} {
        # short gates alternate their contacts, so both rows of pads are
        # joined and tied around the ends of the device
        set sx0 [expr {$cx - $nf / 2.0 * $p - 0.55}]
        set sx1 [expr {$cx + $nf / 2.0 * $p + 0.55}]
        foreach side {1 -1} {
            later $row metal1 [expr {$sx0 - 0.115}] [expr {$side * $py - 0.115}] \
                [expr {$sx1 + 0.115}] [expr {$side * $py + 0.115}]
        }
        foreach sx [list $sx0 $sx1] {
            later $row metal1 [expr {$sx - 0.115}] [expr {-$py - 0.115}] \
                [expr {$sx + 0.115}] [expr {$py + 0.115}]
        }
        for {set f 0} {$f < $nf} {incr f} {
            if {($f % 2 == 1) == ($gdir == 1)} {
                pin $row $ROW($row,gate) $g [expr {$cx + ($f + 0.5 - $nf / 2.0) * $p}] \
                    [expr {$gdir * ($py + 0.05)}] gate
            }
        }
    } else {
        later $row metal1 [expr {$x0 - $hx}] [expr {$gdir * $py - 0.115}] \
            [expr {$x1 + $hx}] [expr {$gdir * $py + 0.115}]
        # the far pads are left alone but need the minimum metal area
        later $row metal1 [expr {$x0 - max($hx, 0.18)}] [expr {-$gdir * ($py - 0.115)}] \
            [expr {$x1 + max($hx, 0.18)}] [expr {-$gdir * ($py + 0.18)}]
        for {set f 0} {$f < $nf} {incr f} {
            pin $row $ROW($row,gate) $g [expr {$cx + ($f + 0.5 - $nf / 2.0) * $p}] \
                [expr {$gdir * ($py + 0.05)}] gate
        }
    }
}

# high-resistance poly of total length L in nx series segments (nx even)
proc res {row end name L nx a b} {
    global ROW
    set l [expr {double($L) / $nx}]
    gen sky130_fd_pr__res_high_po_0p35 $name l [list l $l nx $nx guard 0]
    set cx [put $row $end $name 0]
    set p  0.83
    set py [expr {$l / 2.0 + 1.0}]
    set dir [expr {$ROW($row,sd) eq "t" ? 1 : -1}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set xa [expr {$cx + ($k - ($nx - 1) / 2.0) * $p}]
        set y  [expr {($k % 2 ? $dir : -$dir) * $py}]
        later $row metal1 [expr {$xa - 0.125}] [expr {$y - 0.4}] \
            [expr {$xa + $p + 0.125}] [expr {$y + 0.4}]
    }
    pin $row $ROW($row,sd) $a [expr {$cx - ($nx - 1) / 2.0 * $p}] [expr {$dir * $py}] sd
    pin $row $ROW($row,sd) $b [expr {$cx + ($nx - 1) / 2.0 * $p}] [expr {$dir * $py}] sd
}

#============================================================
# Blocks
#============================================================
# clock gate, cross-coupled non-overlap, delays and gate buffers;
# phase A to the left of the spines, phase B mirrored to the right
proc drvp {} {
    set P sky130_fd_pr__pfet_01v8
    set N sky130_fd_pr__nfet_01v8

    # non-overlap latch
    fet lvp left  MP1A $P 2 0.35 1 pa_s CK  VDD
    fet lvp right MP2A $P 2 0.35 1 pb_s CKB VDD
    fet lvp left  MP1B $P 2 0.35 1 PA  PBD pa_s
    fet lvp right MP2B $P 2 0.35 1 PB  PAD pb_s
    fet lvn left  MN1A $N 1 0.35 1 PA  CK  GND
    fet lvn right MN2A $N 1 0.35 1 PB  CKB GND
    fet lvn left  MN1B $N 1 0.35 1 PA  PBD GND
    fet lvn right MN2B $N 1 0.35 1 PB  PAD GND

    # delay lines
    fet lvp left  MPDA1 $P 0.42 2 1 da_1 PA   VDD
    fet lvp right MPDB1 $P 0.42 2 1 db_1 PB   VDD
    fet lvp left  MPDA2 $P 0.42 2 1 PAD  da_1 VDD
    fet lvp right MPDB2 $P 0.42 2 1 PBD  db_1 VDD
    fet lvn left  MNDA1 $N 0.42 4 1 da_1 PA   GND
    fet lvn right MNDB1 $N 0.42 4 1 db_1 PB   GND
    fet lvn left  MNDA2 $N 0.42 4 1 PAD  da_1 GND
    fet lvn right MNDB2 $N 0.42 4 1 PBD  db_1 GND
    fet lvn left  MCDA1 $N 1.3 1.5 1 GND da_1 GND
    fet lvn right MCDB1 $N 1.3 1.5 1 GND db_1 GND
    fet lvn left  MCDA2 $N 1.3 1.5 1 GND PAD  GND
    fet lvn right MCDB2 $N 1.3 1.5 1 GND PBD  GND

    # phase gates
    fet lvp left  MP3A $P 0.5 0.35 1 ONA PA  VDD
    fet lvp right MP4A $P 0.5 0.35 1 ONB PB  VDD
    fet lvp left  MP3B $P 0.5 0.35 1 ONA PAD VDD
    fet lvp right MP4B $P 0.5 0.35 1 ONB PBD VDD
    fet lvn left  MN3A $N 0.42 1 1 ONA   PA  ona_s
    fet lvn right MN4A $N 0.42 1 1 ONB   PB  onb_s
    fet lvn left  MN3B $N 0.42 1 1 ona_s PAD GND
    fet lvn right MN4B $N 0.42 1 1 onb_s PBD GND

    # gate buffers
    fet lvp left  MPG11 $P 1 0.35 1 ona_1 ONA   VDD
    fet lvn left  MNG11 $N 0.5 0.35 1 ona_1 ONA GND
    fet lvp left  MPG12 $P 4 0.25 1 G1N ona_1 VDD
    fet lvn left  MNG12 $N 2 0.25 1 G1N ona_1 GND
    fet lvp right MPG21 $P 2 0.25 1 G2  ONB   VDD
    fet lvn right MNG21 $N 1 0.25 1 G2  ONB   GND

    # clock gate
    fet lvp left  MP0A $P 1 0.35 1 CKB CLK VDD
    fet lvp left  MP0B $P 1 0.35 1 CKB EN  VDD
    fet lvp left  MP0  $P 1 0.35 1 CK  CKB VDD
    fet lvn left  MN0A $N 1 0.35 1 CKB CLK ckb_s
    fet lvn left  MN0B $N 1 0.35 1 ckb_s EN GND
    fet lvn left  MN0  $N 0.5 0.35 1 CK CKB GND
}

# break-before-make between g3 and g4, VNEG to VDD
proc drvn {} {
    set P sky130_fd_pr__pfet_g5v0d10v5
    set N sky130_fd_pr__nfet_g5v0d10v5

    fet mvp left  MPAA $P 2 0.5 1 NA INA VDD
    fet mvp right MPBA $P 2 0.5 1 NB INB VDD
    fet mvp left  MPAB $P 2 0.5 1 NA G4N VDD
    fet mvp right MPBB $P 2 0.5 1 NB G3N VDD
    fet mvn left  MNAA $N 2 0.5 1 NA   INA na_s
    fet mvn right MNBA $N 2 0.5 1 NB   INB nb_s
    fet mvn left  MNAB $N 2 0.5 1 na_s G4N VNEG
    fet mvn right MNBB $N 2 0.5 1 nb_s G3N VNEG

    fet mvp left  MPA1 $P 6  0.5 1 G3 NA VDD
    fet mvp right MPB1 $P 16 0.5 1 G4 NB VDD
    fet mvn left  MNA1 $N 3  0.5 1 G3 NA VNEG
    fet mvn right MNB1 $N 8  0.5 1 G4 NB VNEG

    fet mvp left  MPF3 $P 0.42 2 1 G3N G3 VDD
    fet mvp right MPF4 $P 0.42 2 1 G4N G4 VDD
    fet mvn left  MNF3 $N 1 0.5 1 G3N G3 VNEG
    fet mvn right MNF4 $N 1 0.5 1 G4N G4 VNEG
}

# the four switches
proc pump {} {
    fet lvp left  MS1 sky130_fd_pr__pfet_01v8 40 0.15 8 CFP G1N VDD
    fet lvn right MS2 sky130_fd_pr__nfet_01v8 6 0.15 1 CFP G2 GND
    fet mvn left  MS3 sky130_fd_pr__nfet_g5v0d10v5 35 0.5 7 GND G3 CFM
    fet mvn right MS4 sky130_fd_pr__nfet_g5v0d10v5 120 0.5 24 CFM G4 VNEG
}

# hold, weak and strong switches with the slow gate of the strong one
proc bulk {} {
    set P sky130_fd_pr__pfet_g5v0d10v5
    set N sky130_fd_pr__nfet_g5v0d10v5

    fet hold right Mhold $N 8 0.5 2 GND HOLD VOUT

    # ramp clamp, a thin-oxide diode sharing the hold p-well at VOUT
    fet hold right Mclamp sky130_fd_pr__nfet_01v8_lvt 400 0.35 40 GND VOUT VOUT

    fet mvn left  Mweak   $N 2  0.5 1 weak_mid WEAK VNEG
    fet mvn left  Mstrong $N 40 0.5 4 VOUT strong_gate VNEG
    fet mvn left  Mdown   $N 4  0.5 1 strong_gate strong_inv VNEG
    fet mvn left  Minvn   $N 1  0.5 1 strong_inv STRONG VNEG
    fet mvp left  Minvp   $P 1  0.5 1 strong_inv STRONG VDD
    fet mvp left  Mpull   $P 1  0.5 1 pullup strong_inv VDD
    # the gate capacitor in two halves of two fingers each
    fet mvn left  McapA   $N 40 20  2 VNEG strong_gate VNEG
    fet mvn right McapB   $N 40 20  2 VNEG strong_gate VNEG

    # the 500 um gate resistors are drawn as series segments
    res res right Rweak  12  2  weak_mid VOUT
    res res right Rgate1 500 20 gate_chain1 pullup
    res res right Rgate2 500 20 gate_chain2 gate_chain1
    res res right Rgate3 500 20 strong_gate gate_chain2
}

#============================================================
# Floorplan
#============================================================
# Devices sit in rows, each between two channels of met3 tracks, and
# every terminal rises on met2 to its track. Nets in more than one
# channel, and the ports, meet on met4 spines in the centre column.
foreach end {left right} {
    set half($end) 0.0
    foreach net $spines($end) {
        set half($end) [expr {$half($end) + [width $net] + $space}]
    }
}
set X0 [expr {max($half(left), $half(right)) + 1.0}]

# the hold and VNEG rows each sit in a deep n-well of their own
set ROWS {}
row lvp  t n   VDD  lv
row lvn  b p   GND  lv
row hold t mvp VOUT mv dnw
row mvp  t mvn VDD  mv
row mvn  t mvp VNEG mv dnw
row res  b p   GND  lv

drvp
pump
drvn
bulk

#============================================================
# Tap rings and their pins
#============================================================
# rings around each row, counted outwards from the row's own ring:
# kind, net and distance of the centre line beyond the row's ring
foreach r $ROWS {
    set hh 0.0
    set x1 1e9; set x2 -1e9
    foreach d $ROW($r,devs) {
        lassign $DEV($d) a b c e
        set hh [expr {max($hh, $e)}]
        set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
    }
    set m $margin($ROW($r,class))
    set ROW($r,half) [expr {$hh + $m}]
    set ROW($r,x1) [expr {$x1 - $m}]
    set ROW($r,x2) [expr {$x2 + $m}]
    set ROW($r,rings) [list [list $ROW($r,ring) $ROW($r,net) 0.0]]
    if {$ROW($r,dnw)} {
        lappend ROW($r,rings) [list dnw VDD [expr {$dnw + 0.03}]] \
                              [list p   GND [expr {$dnw + $sub}]]
    }
    set sd [expr {$ROW($r,sd) eq "t" ? 1 : -1}]
    set ROW($r,reach) $ROW($r,half)
    foreach ring $ROW($r,rings) {
        lassign $ring kind net o
        set y [expr {$sd * ($ROW($r,half) + $o)}]
        pin $r $ROW($r,sd) $net [expr {$ROW($r,x1) - $o + 0.5}] $y li
        pin $r $ROW($r,sd) $net [expr {$ROW($r,x2) + $o - 0.5}] $y li
        set ROW($r,reach) [expr {max($ROW($r,reach), $ROW($r,half) + $o)}]
    }
}

#============================================================
# Channels, row heights and positions
#============================================================
# nets of each channel, in order of first use
foreach p $PINS {
    lassign $p r side net
    set c $r.$side
    if {![info exists CHAN($c)]} { set CHAN($c) {} }
    if {[lsearch -exact $CHAN($c) $net] < 0} { lappend CHAN($c) $net }
}
proc chanheight {c} {
    global CHAN space
    if {![info exists CHAN($c)]} { return 0.0 }
    set h 0.0
    foreach net $CHAN($c) { set h [expr {$h + [width $net] + $space}] }
    return $h
}

set y 0.0
set top 1.0
foreach r $ROWS {
    set reach $ROW($r,reach)
    set y [expr {$y - [chanheight $r.t] - $cgap - $reach}]
    set ROW($r,y) [q $y]
    foreach side {t b} dir {1 -1} {
        set edge [expr {$y + $dir * ($reach + $cgap)}]
        if {![info exists CHAN($r.$side)]} { continue }
        foreach net $CHAN($r.$side) {
            set tw [width $net]
            set TRACK($r.$side,$net) [expr {$edge + $dir * $tw / 2.0}]
            set edge [expr {$edge + $dir * ($tw + $space)}]
        }
    }
    set y [expr {$y - $reach - $cgap - [chanheight $r.b] - $rowgap}]
}
set bottom [expr {$y + $rowgap - 1.0}]

# move every device of a row to its height
foreach r $ROWS {
    foreach d $ROW($r,devs) {
        select cell $d
        if {$ROW($r,y) < 0} { move s [q [expr {-$ROW($r,y)}]]um } else { move n $ROW($r,y)um }
        select clear
    }
}
foreach l $LATER {
    lassign $l r layer x1 y1 x2 y2
    rect $layer $x1 [expr {$y1 + $ROW($r,y)}] $x2 [expr {$y2 + $ROW($r,y)}]
}

#============================================================
# Wells and tap rings
#============================================================
# tap ring on the centre line of a box, with met1 over its li
proc ring {kind x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    switch $kind {
        n   { sky130::nwell_draw }
        p   { sky130::subconn_guard_draw }
        mvn { sky130::mvnwell_draw }
        dnw {
            rect pwell $x1 $y1 $x2 $y2
            box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
            sky130::mvdeep_nwell_draw
            set x1 [expr {$x1 - 0.03}]; set y1 [expr {$y1 - 0.03}]
            set x2 [expr {$x2 + 0.03}]; set y2 [expr {$y2 + 0.03}]
        }
        mvp {
            # a bare 5 V tap ring leaves a thick-oxide strip under 0.6 um
            sky130::mvsubconn_guard_draw
            foreach o {-0.15 0.085} {
                rect mvpsd [expr {$x1 - 0.15}] [expr {$y1 + $o}] [expr {$x2 + 0.15}] [expr {$y1 + $o + 0.065}]
                rect mvpsd [expr {$x1 - 0.15}] [expr {$y2 + $o}] [expr {$x2 + 0.15}] [expr {$y2 + $o + 0.065}]
                rect mvpsd [expr {$x1 + $o}] [expr {$y1 - 0.15}] [expr {$x1 + $o + 0.065}] [expr {$y2 + 0.15}]
                rect mvpsd [expr {$x2 + $o}] [expr {$y1 - 0.15}] [expr {$x2 + $o + 0.065}] [expr {$y2 + 0.15}]
            }
        }
    }
    foreach y [list $y1 $y2] {
        rect metal1 [expr {$x1 - 0.175}] [expr {$y - 0.115}] [expr {$x2 + 0.175}] [expr {$y + 0.115}]
        rect mcon   [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.175}] [expr {$x + 0.115}] [expr {$y2 + 0.175}]
        rect mcon   [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
    }
}

# deep n-wells first, so that the rings inside paint over their p-well
foreach r $ROWS {
    foreach ring [lreverse $ROW($r,rings)] {
        lassign $ring kind net o
        if {$kind eq "dnw"} { set o [expr {$o - 0.03}] }
        set h [expr {$ROW($r,half) + $o}]
        ring $kind [expr {$ROW($r,x1) - $o}] [expr {$ROW($r,y) - $h}] \
            [expr {$ROW($r,x2) + $o}] [expr {$ROW($r,y) + $h}]
    }
}

#============================================================
# Spines
#============================================================
foreach p $PINS {
    lassign $p r side net
    set USED($net,$r.$side) 1
}
foreach end {left right} sign {-1 1} {
    set x 0.0
    foreach net $spines($end) {
        set sw [width $net]
        set SPINE($net) [expr {$sign * ($x + $sw / 2.0 + $space / 2.0)}]
        set x [expr {$x + $sw + $space}]
    }
}

#============================================================
# Tracks, risers and vias
#============================================================
# horizontal extent of each track
foreach p $PINS {
    lassign $p r side net x
    set c $r.$side
    if {![info exists LO($c,$net)]} {
        set LO($c,$net) $x; set HI($c,$net) $x
    }
    set LO($c,$net) [expr {min($LO($c,$net), $x)}]
    set HI($c,$net) [expr {max($HI($c,$net), $x)}]
}
foreach c [array names CHAN] {
    foreach net $CHAN($c) {
        if {[info exists SPINE($net)]} {
            set sw [expr {[width $net] / 2.0 - 0.2}]
            set LO($c,$net) [expr {min($LO($c,$net), $SPINE($net) - $sw)}]
            set HI($c,$net) [expr {max($HI($c,$net), $SPINE($net) + $sw)}]
        }
        set ty $TRACK($c,$net)
        set tw [width $net]
        rect metal3 [expr {$LO($c,$net) - 0.3}] [expr {$ty - $tw / 2.0}] \
            [expr {$HI($c,$net) + 0.3}] [expr {$ty + $tw / 2.0}]
    }
}

# risers; tap rings are reached through mcon first
foreach p $PINS {
    lassign $p r side net x yr kind
    set y  [expr {$yr + $ROW($r,y)}]
    set ty $TRACK($r.$side,$net)
    set tw [width $net]
    set far [expr {$ty + ($ty > $y ? 1 : -1) * ($tw / 2.0 + 0.05)}]
    via1 $x $y $kind
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $far
    rect metal2 [expr {$x - 0.14}] [expr {$ty - $tw / 2.0 - 0.05}] \
        [expr {$x + 0.14}] [expr {$ty + $tw / 2.0 + 0.05}]
    rect metal3 [expr {$x - 0.19}] [expr {$ty - $tw / 2.0}] \
        [expr {$x + 0.19}] [expr {$ty + $tw / 2.0}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - $tw / 2.0 + 0.025}] \
        [expr {$x + 0.14}] [expr {$ty + $tw / 2.0 - 0.025}]
}

#============================================================
# Spine wires and ports
#============================================================
foreach net [array names SPINE] {
    if {$net eq "-"} { continue }
    set xs $SPINE($net)
    set sw [width $net]
    set lo 1e9; set hi -1e9
    foreach key [array names TRACK *,$net] {
        set ty $TRACK($key)
        set tw [width $net]
        set lo [expr {min($lo, $ty - $tw / 2.0)}]
        set hi [expr {max($hi, $ty + $tw / 2.0)}]
        rect via3 [expr {$xs - $sw / 2.0 + 0.05}] [expr {$ty - $tw / 2.0 + 0.05}] \
            [expr {$xs + $sw / 2.0 - 0.05}] [expr {$ty + $tw / 2.0 - 0.05}]
    }
    if {[lsearch -exact $ports $net] >= 0} {
        if {[lsearch -exact $below $net] >= 0} { set lo $bottom } else { set hi $top }
    }
    if {$lo > $hi} { continue }
    rect metal4 [expr {$xs - $sw / 2.0}] $lo [expr {$xs + $sw / 2.0}] $hi
}

foreach net $ports {
    set xs $SPINE($net)
    set sw [width $net]
    set y [expr {[lsearch -exact $below $net] >= 0 ? $bottom + 0.5 : $top}]
    box values [q [expr {$xs - $sw / 2.0}]]um [q [expr {$y - 0.5}]]um \
        [q [expr {$xs + $sw / 2.0}]]um [q $y]um
    label $net c metal4
    port make
}

#============================================================
# Checks and output
#============================================================
foreach net [array names USED] {
    lassign [split $net ,] n c
    set NCH($n) [expr {[info exists NCH($n)] ? $NCH($n) + 1 : 1}]
}
set unjoined {}
foreach n [lsort [array names NCH]] {
    if {($NCH($n) > 1 || [lsearch -exact $ports $n] >= 0) && ![info exists SPINE($n)]} {
        lappend unjoined $n
    }
}
if {[llength $unjoined]} {
    error "nets without a spine: [join $unjoined {, }]"
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "wv_core: [magic::i2u [expr {$x2 - $x1}]] um by [magic::i2u [expr {$y2 - $y1}]] um"
writeall force
gds write wv_core.gds
if {![file exists wv_core.gds]} { error "no wv_core.gds written" }
