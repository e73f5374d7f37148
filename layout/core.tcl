# Vescel core (xschem/core.sch = nic + cmfb), drawn on IHP SG13G2 with the kit's Magic device
# generators. Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# It writes build/layout/core_magic.gds; layout/gds_fix.py adds the marker layers that Magic leaves
# out of rhigh and rppd and writes build/layout/core.gds. With CORE_DRC set, Magic's own DRC count
# is printed first (the sign-off DRC is the kit's KLayout deck).
#
# Plan (architecture.md section 7): a stack of device rows, each with a channel of Metal3 tracks
# below the devices (sources, taps) and one above (drains, gates); every net that leaves a row runs
# on a vertical Metal4 trunk, the differential nets' trunks mirrored about x = 0.
#   row MS  : sinks Ms1/Ms2            D Ms1 Ms2 Ms2 Ms1 D   common centroid, dummies at both ends
#   row MC  : sink cascodes Mc1/Mc2 and the MOS capacitors Mk1/Mk2 on sp/sn
#                                      D Mk1 Mc1 Mc2 Mk2 Mk2 Mc2 Mc1 Mk1 D
#   row NIC : M1/M2                    Mq1 D M1 M2 M2 M1 D Mq2   (Mq: gate clamps)
#   row RES : Rb1 | Rz | Rb2 mirrored about x = 0, Rk and Rs outside, each folded into stripes
#   row PS  : gate precharge Mp1 | OTA loads M10 M11, M12 | Mp2
#   row NS  : CMFB OTA M7 M8 M9
#   row P1  : PMOS sources         D M5b M5a M6a M6b M6b M6a M5a M5b D   (nested common centroid)
# The port nets inp and inn (every femtofarad on them is C_off): their tracks stand SX clear of
# their neighbours (so do sp, sn, trp, trn), every track runs only from its first via to its
# last, the PMOS sources' vdd takes each unit's outer strips (the wider end diffusions; vss does
# in the sinks, trp in the cascodes, so trp and sp take inner ones), and the resistors on inp sit
# on inp's side of the row, inn's on inn's.
# Cc1 left and Cc2 right of the NIC and resistor rows (mirror images), CL centred below the sinks
# between the sp and sn trunks, the CMFB capacitor beside the PMOS rows.
# Every size below is a named parameter: a re-size is an edit of numbers, and the placement follows.

# ---------------------------------------------------------------- sizes (xschem/nic.sch, cmfb.sch)
# Each transistor: total width W (um), length L, fingers NF. Common-centroid devices are drawn in
# two units of floor(NF/2) and NF - floor(NF/2) fingers.
set M1_W   144 ; set M1_L  0.13 ; set M1_NF  18   ;# NIC pair M1, M2
set MC_W   240 ; set MC_L  0.13 ; set MC_NF  32   ;# sink cascodes Mc1, Mc2
set MS_W   720 ; set MS_L  0.3  ; set MS_NF  40   ;# sinks Ms1, Ms2
set MK_W   96  ; set MK_L  0.2  ; set MK_NF  12   ;# MOS capacitors Mk1, Mk2 (gate on sp, sn)
set M5A_W  180 ; set M5A_L 0.3  ; set M5A_NF 45   ;# PMOS sources M5a, M6a
set M5B_W  48  ; set M5B_L 0.3  ; set M5B_NF 12   ;# CMFB-driven PMOS sources M5b, M6b
set MP_W   4   ; set MP_L  0.13                   ;# gate precharge switches Mp1, Mp2
set M7_W   2   ; set M7_L  0.5                    ;# CMFB OTA input pair M7, M8
set M9_W   2   ; set M9_L  1.0                    ;# CMFB OTA tail
set M10_W  4   ; set M10_L 0.5                    ;# CMFB OTA PMOS loads M10, M11
set M12_W  1   ; set M12_L 0.13                   ;# CMFB output pull-up when off
set MQ_W   0.5 ; set MQ_L  0.13                   ;# gate clamps Mq1, Mq2 (off NMOS on g1, g2)
# Capacitors (cap_cmim, w x l um); resistors (w, l um) folded into NSEG series stripes (NSEG even,
# so that both ends sit on the track channel below the stripes).
set CC_W   48  ; set CC_L  48                     ;# coupling capacitors Cc1, Cc2
set CL_W   2.4 ; set CL_L  2.4                     ;# load capacitor CL between sp and sn
set CCM_W  45  ; set CCM_L 45                     ;# CMFB compensation capacitor
set RB_W   0.5 ; set RB_L  1000 ; set RB_NSEG 20  ;# gate bias resistors Rb1, Rb2 (rhigh)
set RS_W   0.5 ; set RS_L  10.2 ; set RS_NSEG 2   ;# CMFB sense resistors Rs1, Rs2 (rhigh)
set RK_W   0.5 ; set RK_L  10.2 ; set RK_NSEG 2   ;# CMFB vcm resistors Rk1, Rk2 (rhigh)
set RZ_W   1.0 ; set RZ_L  19   ; set RZ_NSEG 2   ;# CMFB zero resistor Rz (rppd)
set NDUM   2                                      ;# fingers of each end dummy

# ---------------------------------------------------------------- drawing rules used here (um)
set TP   0.8     ;# Metal3 track pitch (0.4 wide, 0.4 apart)
set TW   0.4
set KP   1.0     ;# Metal4 trunk pitch
set GAP  0.8     ;# between device units in a row (room for each unit's gate riser)
set SX   0.8     ;# extra Metal3 space on both sides of a SENS net's track (1.2 um to its
                 ;# neighbours): side coupling to the next track is most of a long track's C
# the nets so spaced: the port nets, whose every femtofarad is C_off, and the NIC's source and
# trim nodes, whose two halves otherwise had different neighbours (sp 73, sn 68 fF; trp 66, trn 61)
set SENS {inp inn sp sn trp trn}
set ROWGAP 1.0   ;# between rows

# Metal4 trunk x for each net that leaves its row, the differential pairs mirrored about x = 0
# (the M1/Cc1 side on the left), the gate bias vgt between g1 and g2. inn/inp at least 2.5 um out, so that the TopMetal1 straps of Cc1
# and Cc2 keep their 1.64 um apart; sp/sn outside CL's plate, which sits between their trunks.
# vss and vdd have a trunk on each side, next outside sp/sn (one trunk on one side gave sp 6.7 fF
# more wiring capacitance than sn), then the other nets alternately left and right.
set pairs {{g1 g2} {trp trn} {inn inp}}
set singles {vbn vbc vcm cms vbp vbota pgi pgo ccz en n7 preb}
set supplies {vss vdd}   ;# a trunk on each side, mirrored, so that both halves see the same ground
set TX(vgt) 0.0   ;# the gate bias, between the g1 and g2 trunks
set i 0
foreach p $pairs {
    set x [expr {1.5 + $i * $KP}]
    set TX([lindex $p 0]) [expr {-$x}] ; set TX([lindex $p 1]) $x
    incr i
}
set x [expr {max(1.5 + $i * $KP, ceil($CL_W / 2.0 + 0.6 + 0.21 + 0.5) + 0.5)}]
set TX(sp) [expr {-$x}] ; set TX(sn) $x
set x0 [expr {$x + $KP}]
foreach n $supplies {
    set TX($n) [expr {-$x0}] ; set TX2($n) $x0
    set x0 [expr {$x0 + $KP}]
}
set j 0
foreach n $singles {
    set side [expr {$j % 2 ? 1 : -1}]
    set TX($n) [expr {$side * ($x0 + ($j / 2) * $KP)}]
    incr j
}

# ---------------------------------------------------------------- helpers
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
# vertical / horizontal wire centred on a line
proc vw {layer x y1 y2 {w 0.2}} { rect $layer [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
proc hw {layer y x1 x2 {w 0.4}} { rect $layer [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }
# one via (cut 0.19) between metal n and n+1 at (x, y), with its metal pads
proc via {n x y} {
    set m1 [expr {$n == 1 ? "metal1" : "metal$n"}]
    set m2 "metal[expr {$n + 1}]"
    rect $m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect $m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect "via$n" [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# TopVia1 (Metal5 to TopMetal1) at (x, y), cut 0.42
proc tvia {x y} {
    rect metal5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect metal6 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}]
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}
# place a kit device with its lower-left corner at (x, y); return its bounding box
proc place {inst dev x y params} {
    box values [g $x] [g $y] [g $x] [g $y]
    magic::gencell sg13g2::$dev $inst {*}$params
    select cell $inst
    set b [box values]
    select clear
    return $b
}
# heights of a channel's tracks, bottom up from y: pitch TP, plus SX beside a port net's track
proc heights {names y} {
    global TP SX SENS
    set h {} ; set prev ""
    foreach n $names {
        if {$prev ne ""} {
            set y [expr {$y + $TP}]
            if {[lsearch $SENS $n] >= 0 || [lsearch $SENS $prev] >= 0} { set y [expr {$y + $SX}] }
        }
        lappend h $n $y
        set prev $n
    }
    return $h
}
# a track runs from its first via to its last (and on to its trunk); a track with no via is a
# shield and runs the whole row (x1 to x2)
proc trackx {n y x1 x2 xsv} {
    upvar $xsv XS
    if {[info exists XS($n)]} {
        set xs [lsort -real $XS($n)]
        set x1 [expr {[lindex $xs 0] - 0.3}] ; set x2 [expr {[lindex $xs end] + 0.3}]
    }
    track $n $y $x1 $x2
}
# record a track piece of net n at height y, from x1 to x2
proc track {n y x1 x2} {
    global TX TX2 TRK
    if {[info exists TX($n)]} {
        set x1 [expr {min($x1, $TX($n) - 0.5)}]
        set x2 [expr {max($x2, $TX($n) + 0.5)}]
        lappend TRK($n) $y
    }
    if {[info exists TX2($n)]} {
        set x1 [expr {min($x1, $TX2($n) - 0.5)}]
        set x2 [expr {max($x2, $TX2($n) + 0.5)}]
    }
    hw metal3 $y $x1 $x2 $::TW
}

# ---------------------------------------------------------------- transistor row
# units: {inst dev wf l nf D G S} left to right; D takes the even strips (both ends of an
# even-fingered unit), S the odd ones. st: the nets that leave downwards (sources, and
# the tap's net first), to Metal3 tracks in a channel below the devices; ut: the tracks above the
# devices, bottom up, for the nets that leave upwards (drains) and the gates, in an order that
# gives inp and inn like neighbours (a track with no strips is a shield). Source and drain
# strips leave on opposite sides, so that their Metal2 never runs side by side (a drain's and a
# source's Metal1 fingers still do, inside the device). Each unit's gates are strapped in Metal1
# over their contacts and rise in Metal2 from the strap's outer end (left of x = 0: left end), so
# that a row's two halves are mirror images. A substrate (n-well) tap strip
# under the lower channel is reached by the strips of the first net of st (vss, or vdd for PMOS).
proc mosrow {y0 units st ut pmos} {
    global TP TW GAP
    set ns [llength $st]
    set ytap [expr {$y0 + 0.3}]
    array set ty [heights $st [expr {$y0 + 1.0}]]
    set ydev [expr {$ty([lindex $st end]) + $TP + 0.2}]
    set t0 [lindex $st 0]
    # total width, to centre the row on x = 0
    set wtot 0
    foreach u $units {
        lassign $u inst dev wf l nf
        set wtot [expr {$wtot + $nf * ($l + 0.38) + 0.3 + ($pmos ? 0.62 : 0) + $GAP}]
    }
    set x [expr {-($wtot - $GAP) / 2.0}]
    set xl $x ; set ytop $ydev
    set ups {}
    foreach u $units {
        lassign $u inst dev wf l nf D G S
        set b [place $inst $dev $x $ydev [list w $wf l $l nf $nf viagate 0 viasrc 0 viadrn 0]]
        lassign $b bx1 by1 bx2 by2
        set xc [expr {($bx1 + $bx2) / 2.0}] ; set yc [expr {($by1 + $by2) / 2.0}]
        set p [expr {$l + 0.38}]
        set ht [expr {$wf / 2.0}]
        set yvt [expr {$yc + $ht - 0.22}]
        set yvb [expr {$yc - $ht + 0.22}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $p}]
            set n [expr {$k % 2 ? $S : $D}]
            if {[lsearch $st $n] >= 0} {
                rect via1 [expr {$xs-0.1}] [expr {$yvb-0.1}] [expr {$xs+0.1}] [expr {$yvb+0.1}]
                if {$n eq $t0} {
                    vw metal2 $xs [expr {$yvb + 0.15}] [expr {$ytap - 0.15}]
                    rect via1 [expr {$xs-0.1}] [expr {$ytap-0.1}] [expr {$xs+0.1}] [expr {$ytap+0.1}]
                } else {
                    vw metal2 $xs [expr {$yvb + 0.15}] [expr {$ty($n) - 0.15}]
                }
                rect via2 [expr {$xs-0.1}] [expr {$ty($n)-0.1}] [expr {$xs+0.1}] [expr {$ty($n)+0.1}]
                lappend XS($n) $xs
            } else {
                rect via1 [expr {$xs-0.1}] [expr {$yvt-0.1}] [expr {$xs+0.1}] [expr {$yvt+0.1}]
                lappend ups [list $xs [expr {$yvt - 0.15}] $n]
            }
        }
        # gate straps over the contacted poly ends, top and bottom; the top one runs on past the
        # unit's outer end, where its via rises
        set gx1 [expr {$xc - $nf / 2.0 * $p + $p / 2.0 - 0.215}]
        set gx2 [expr {$xc + $nf / 2.0 * $p - $p / 2.0 + 0.215}]
        if {$xc < 0} {
            set xg [expr {$xc - $nf / 2.0 * $p - 0.5}]
            rect metal1 [expr {$xg - 0.2}] [expr {$yc + $ht + 0.115}] $gx2 [expr {$yc + $ht + 0.6}]
        } else {
            set xg [expr {$xc + $nf / 2.0 * $p + 0.5}]
            rect metal1 $gx1 [expr {$yc + $ht + 0.115}] [expr {$xg + 0.2}] [expr {$yc + $ht + 0.6}]
        }
        rect metal1 $gx1 [expr {$yc - $ht - 0.325}] $gx2 [expr {$yc - $ht - 0.115}]
        rect via1 [expr {$xg-0.1}] [expr {$yc+$ht+0.3}] [expr {$xg+0.1}] [expr {$yc+$ht+0.5}]
        lappend ups [list $xg [expr {$yc + $ht + 0.25}] $G]
        set ytop [expr {max($ytop, $yc + $ht + 0.6)}]
        set x [expr {$bx2 + $GAP}]
    }
    set xr [expr {$x - $GAP}]
    # the upper tracks, above the tallest unit
    array set uy [heights $ut [expr {$ytop + 0.8}]]
    foreach r $ups {
        lassign $r xs ys n
        vw metal2 $xs $ys [expr {$uy($n) + 0.15}]
        rect via2 [expr {$xs-0.1}] [expr {$uy($n)-0.1}] [expr {$xs+0.1}] [expr {$uy($n)+0.1}]
        lappend XU($n) $xs
    }
    foreach n $st { trackx $n $ty($n) [expr {$xl - 0.6}] [expr {$xr + 0.6}] XS }
    foreach n $ut { trackx $n $uy($n) [expr {$xl - 0.6}] [expr {$xr + 0.6}] XU }
    # tap strip under the lower channel
    if {$pmos} { set d nsd ; set c nsc } else { set d psd ; set c psc }
    rect $d [expr {$xl - 0.3}] [expr {$ytap - 0.2}] [expr {$xr + 0.3}] [expr {$ytap + 0.2}]
    rect $c [expr {$xl - 0.2}] [expr {$ytap - 0.08}] [expr {$xr + 0.2}] [expr {$ytap + 0.08}]
    rect metal1 [expr {$xl - 0.25}] [expr {$ytap - 0.15}] [expr {$xr + 0.25}] [expr {$ytap + 0.15}]
    set ytop [expr {$uy([lindex $ut end]) + $TP}]
    lappend ::ROWS [list $y0 $ytop [expr {$xr + 1.0}]]
    if {$pmos} { rect nwell [expr {$xl - 0.8}] [expr {$y0 - 0.3}] [expr {$xr + 0.8}] $ytop }
    return $ytop
}

# ---------------------------------------------------------------- resistor row
# res: {inst dev w l nseg endA endB}: nseg stripes of l/nseg each, joined in series by Metal1/2
# jumpers at alternate ends; both ends (first and last stripe, bottom) drop to the tracks below.
proc resrow {y0 res tr} {
    global TP GAP
    set nt [llength $tr]
    array set ty [heights $tr [expr {$y0 + 0.6}]]
    set ydev [expr {$ty([lindex $tr end]) + $TP + 0.2}]
    set wtot 0
    foreach r $res {
        lassign $r inst dev w l nseg
        # the generator's stripes are 0.48 um apart (rhigh and rppd); its cell's box is the stripes'
        set wtot [expr {$wtot + $nseg * $w + ($nseg - 1) * 0.48 + 2 * $GAP}]
    }
    set x [expr {-($wtot - 2 * $GAP) / 2.0}]
    set xl $x ; set ytop $ydev
    foreach r $res {
        lassign $r inst dev w l nseg A B
        set ls [expr {double($l) / $nseg}]
        set b [place $inst $dev $x $ydev [list w $w l $ls nx $nseg bar 0 guard 0]]
        lassign $b bx1 by1 bx2 by2
        set yc [expr {($by1 + $by2) / 2.0}]
        set p [expr {$nseg > 1 ? ($bx2 - $bx1 - $w) / ($nseg - 1) : 0}]
        set xs0 [expr {$bx1 + $w / 2.0}]
        set yt [expr {$yc + $ls / 2.0 + 0.24}]
        set yb [expr {$yc - $ls / 2.0 - 0.24}]
        set hp [expr {max($w / 2.0 - 0.02, 0.23)}]
        for {set k 0} {$k < $nseg - 1} {incr k} {
            set xa [expr {$xs0 + $k * $p}] ; set xb [expr {$xa + $p}]
            set yj [expr {$k % 2 ? $yb : $yt}]
            rect metal1 [expr {$xa - $hp}] [expr {$yj - 0.145}] [expr {$xb + $hp}] [expr {$yj + 0.145}]
            rect metal2 [expr {$xa - 0.18}] [expr {$yj - 0.185}] [expr {$xb + 0.18}] [expr {$yj + 0.185}]
        }
        foreach {k n} [list 0 $A [expr {$nseg - 1}] $B] {
            set xs [expr {$xs0 + $k * $p}]
            vw metal2 $xs $yb [expr {$ty($n) - 0.15}] 0.36
            rect via2 [expr {$xs-0.1}] [expr {$ty($n)-0.1}] [expr {$xs+0.1}] [expr {$ty($n)+0.1}]
            lappend XS($n) $xs
        }
        set ytop [expr {max($ytop, $by2)}]
        set x [expr {$bx2 + 2 * $GAP}]
    }
    foreach n $tr { trackx $n $ty($n) [expr {$xl - 0.3}] [expr {$x + 0.3}] XS }
    lappend ::ROWS [list $y0 $ytop [expr {$x + 0.5}]]
    return $ytop
}

# ---------------------------------------------------------------- the cell
load core -silent
box values 0 0 0 0
set TRK() {}
set CAPY() {}
set ROWS {}

# finger width and the two units' finger counts of a common-centroid device
proc half {W NF} {
    set n1 [expr {$NF / 2}]
    return [list [expr {double($W) / $NF}] $n1 [expr {$NF - $n1}]]
}

# row MS: sinks Ms1 (trp) and Ms2 (trn), dummies tied to vss
lassign [half $MS_W $MS_NF] wf n1 n2
set u [list [list DMS0 sg13_lv_nmos $wf $MS_L $NDUM vss vss vss] \
            [list XMs1a sg13_lv_nmos $wf $MS_L $n1 vss vbn trp] \
            [list XMs2a sg13_lv_nmos $wf $MS_L $n2 vss vbn trn] \
            [list XMs2b sg13_lv_nmos $wf $MS_L $n1 vss vbn trn] \
            [list XMs1b sg13_lv_nmos $wf $MS_L $n2 vss vbn trp] \
            [list DMS1 sg13_lv_nmos $wf $MS_L $NDUM vss vss vss]]
set y [expr {$CL_L + 1.2 + 2.0}]
set yMS $y
set y [expr {[mosrow $y $u {vss} {trp vss vbn trn} 0] + $ROWGAP}]

# row MC: cascodes Mc1 (sp over trp) and Mc2 (sn over trn), nested in the MOS capacitors Mk1 (gate
# sp) and Mk2 (gate sn), whose sources and drains are vss
lassign [half $MC_W $MC_NF] wf n1 n2
lassign [half $MK_W $MK_NF] wk k1 k2
set u [list [list DMC0 sg13_lv_nmos $wf $MC_L $NDUM vss vss vss] \
            [list XMk1a sg13_lv_nmos $wk $MK_L $k1 vss sp vss] \
            [list XMc1a sg13_lv_nmos $wf $MC_L $n1 trp vbc sp] \
            [list XMc2a sg13_lv_nmos $wf $MC_L $n2 trn vbc sn] \
            [list XMk2a sg13_lv_nmos $wk $MK_L $k1 vss sn vss] \
            [list XMk2b sg13_lv_nmos $wk $MK_L $k2 vss sn vss] \
            [list XMc2b sg13_lv_nmos $wf $MC_L $n1 trn vbc sn] \
            [list XMc1b sg13_lv_nmos $wf $MC_L $n2 trp vbc sp] \
            [list XMk1b sg13_lv_nmos $wk $MK_L $k2 vss sp vss] \
            [list DMC1 sg13_lv_nmos $wf $MC_L $NDUM vss vss vss]]
set y [expr {[mosrow $y $u {vss trp trn} {sp vss vbc sn} 0] + $ROWGAP}]

# row NIC: M1 (inp, g1, sp) and M2 (inn, g2, sn), the gate clamps Mq1 (g1) and Mq2 (g2) at the
# ends, mirrored
lassign [half $M1_W $M1_NF] wf n1 n2
set u [list [list XMq1 sg13_lv_nmos $MQ_W $MQ_L 1 g1 vss vss] \
            [list DM0 sg13_lv_nmos $wf $M1_L $NDUM vss vss vss] \
            [list XM1a sg13_lv_nmos $wf $M1_L $n1 inp g1 sp] \
            [list XM2a sg13_lv_nmos $wf $M1_L $n2 inn g2 sn] \
            [list XM2b sg13_lv_nmos $wf $M1_L $n1 inn g2 sn] \
            [list XM1b sg13_lv_nmos $wf $M1_L $n2 inp g1 sp] \
            [list DM1 sg13_lv_nmos $wf $M1_L $NDUM vss vss vss] \
            [list XMq2 sg13_lv_nmos $MQ_W $MQ_L 1 vss vss g2]]
set yNIC $y
set y [expr {[mosrow $y $u {vss sp sn} {g2 inp vss inn g1} 0] + $ROWGAP}]

# row RES: Rb1 and Rb2 mirrored about Rz in the middle, Rk and Rs outside them on the side of
# their port's trunk (inn left, inp right), whose tracks are lowest: no other end crosses them
set r [list [list XRs2 rhigh $RS_W $RS_L $RS_NSEG inn cms] \
            [list XRk2 rhigh $RK_W $RK_L $RK_NSEG inn vcm] \
            [list XRb1 rhigh $RB_W $RB_L $RB_NSEG g1 vgt] \
            [list XRz rppd $RZ_W $RZ_L $RZ_NSEG vdd ccz] \
            [list XRb2 rhigh $RB_W $RB_L $RB_NSEG vgt g2] \
            [list XRk1 rhigh $RK_W $RK_L $RK_NSEG vcm inp] \
            [list XRs1 rhigh $RS_W $RS_L $RS_NSEG cms inp]]
set y [expr {[resrow $y $r {inn inp ccz vcm g1 vgt g2 vdd cms vss}] + $ROWGAP + 0.5}]
set yRES $y

# row PS: gate precharge switches at the ends, the OTA's PMOS between them
set u [list [list XMp1 sg13_lv_pmos $MP_W $MP_L 1 g1 preb vdd] \
            [list XM10 sg13_lv_pmos $M10_W $M10_L 1 n7 n7 vdd] \
            [list XM11 sg13_lv_pmos $M10_W $M10_L 1 pgo n7 vdd] \
            [list XM12 sg13_lv_pmos $M12_W $M12_L 1 pgo en vdd] \
            [list XMp2 sg13_lv_pmos $MP_W $MP_L 1 g2 preb vdd]]
set y [expr {[mosrow $y $u {vdd} {g1 preb n7 pgo en g2} 1] + $ROWGAP + 0.6}]

# row NS: CMFB OTA
set u [list [list XM7 sg13_lv_nmos $M7_W $M7_L 1 n7 cms nt] \
            [list XM8 sg13_lv_nmos $M7_W $M7_L 1 pgo vcm nt] \
            [list XM9 sg13_lv_nmos $M9_W $M9_L 1 nt vbota vss]]
set y [expr {[mosrow $y $u {vss nt} {n7 cms vcm pgo vbota} 0] + $ROWGAP + 0.6}]

# row P1: M5a/M6a (vbp) and M5b/M6b (pgi) onto inp/inn, nested about x = 0; vdd as D takes the
# outer strips, and inp, inn are the lowest tracks (vdd between them), so that their drain
# risers pass under no gate track
lassign [half $M5A_W $M5A_NF] wfa a1 a2
lassign [half $M5B_W $M5B_NF] wfb b1 b2
if {abs($wfa - $wfb) > 1e-6} { puts stderr "note: M5a and M5b finger widths differ; they share one row" }
set u [list [list DP0 sg13_lv_pmos $wfb $M5B_L $NDUM vdd vdd vdd] \
            [list XM5ba sg13_lv_pmos $wfb $M5B_L $b1 vdd pgi inp] \
            [list XM5aa sg13_lv_pmos $wfa $M5A_L $a1 vdd vbp inp] \
            [list XM6aa sg13_lv_pmos $wfa $M5A_L $a2 vdd vbp inn] \
            [list XM6ba sg13_lv_pmos $wfb $M5B_L $b1 vdd pgi inn] \
            [list XM6bb sg13_lv_pmos $wfb $M5B_L $b2 vdd pgi inn] \
            [list XM6ab sg13_lv_pmos $wfa $M5A_L $a1 vdd vbp inn] \
            [list XM5ab sg13_lv_pmos $wfa $M5A_L $a2 vdd vbp inp] \
            [list XM5bb sg13_lv_pmos $wfb $M5B_L $b2 vdd pgi inp] \
            [list DP1 sg13_lv_pmos $wfb $M5B_L $NDUM vdd vdd vdd]]
set yP1 $y
set y [mosrow $y $u {vdd} {inp vdd inn vbp pgi} 1]
set yTop $y
puts "rows: NIC $yNIC RES $yRES P1 $yP1 top $yTop"

# ---------------------------------------------------------------- capacitors
# cap: centre (x, y); top plate (TopMetal1) to net T, bottom plate (Metal5) to net B. Each plate
# reaches its trunk by a strap (TopMetal1 / Metal5) along y = yt / yb, down to Metal4 there.
proc capstrap {x y w l T B yt yb} {
    global TX CAPY
    # bottom plate: Metal5 strap from the plate edge to the trunk, via4 on the trunk
    set xe [expr {$TX($B) > $x ? $x + $w / 2.0 : $x - $w / 2.0}]
    hw metal5 $yb $xe $TX($B) 1.0
    via 4 $TX($B) $yb
    lappend CAPY($B) $yb
    # top plate: TopMetal1 strap out over the plate edge to the trunk, TopVia1, Metal5, via4
    set xe [expr {$TX($T) > $x ? $x + $w / 2.0 - 1.0 : $x - $w / 2.0 + 1.0}]
    # a small plate (CL): the strap starts at the plate's far edge (its TopMetal1 sits 0.2 inside
    # the MIM), else strap and plate leave a notch narrower than TopMetal1's 1.64 um width rule
    if {$w < 4.0} { set xe [expr {$TX($T) > $x ? $x - $w / 2.0 + 0.2 : $x + $w / 2.0 - 0.2}] }
    hw metal6 $yt $xe $TX($T) 1.8
    tvia $TX($T) $yt
    via 4 $TX($T) $yt
    lappend CAPY($T) $yt
}
proc cap {inst w l x y} {
    # the generator's cell is the MIM plus 0.6 um of Metal5 all round, centred on its origin
    set llx [expr {$x - ($w + 1.2) / 2.0}] ; set lly [expr {$y - ($l + 1.2) / 2.0}]
    box values [g $llx] [g $lly] [g $llx] [g $lly]
    if {$w <= 30 && $l <= 30} {
        magic::gencell sg13g2::cap_cmim $inst w $w l $l
    } else {
        # The kit's Magic generator stops at 30 um; its KLayout PCell and rules allow up to 1 mm,
        # so a larger capacitor is drawn by the same generator's drawing routine, unchecked.
        set cn cap_cmim_[string map {. p} ${w}x${l}]
        if {[cellname list exists $cn] == 0} {
            cellname create $cn
            pushstack $cn
            box values 0 0 0 0
            sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
            popstack
            box values [g $llx] [g $lly] [g $llx] [g $lly]
        }
        getcell $cn
        identify $inst
        select clear
    }
}

# the half width of the rows that share the heights y1..y2 (the trunk field at least)
proc halfw {y1 y2} {
    global TX
    set h 0
    foreach r $::ROWS {
        lassign $r ra rb hw
        if {$rb > $y1 - 1.0 && $ra < $y2 + 1.0} { set h [expr {max($h, $hw)}] }
    }
    foreach n [array names TX] { set h [expr {max($h, abs($TX($n)) + 1.0)}] }
    return $h
}

# Cc1 (inn over g1) left of the NIC and resistor rows, Cc2 (inp over g2) its mirror on the right.
set hc [expr {($CC_L + 1.2) / 2.0}]
set yCc [expr {max($yNIC + $hc, ($yNIC + $yRES) / 2.0)}]
set xCc [expr {-([halfw [expr {$yCc - $hc}] [expr {$yCc + $hc}]] + 2.0 + ($CC_W + 1.2) / 2.0)}]
cap XCc1 $CC_W $CC_L $xCc $yCc
cap XCc2 $CC_W $CC_L [expr {-$xCc}] $yCc
capstrap $xCc $yCc $CC_W $CC_L inn g1 [expr {$yCc + 0.25 * $CC_L}] [expr {$yCc - 0.25 * $CC_L}]
capstrap [expr {-$xCc}] $yCc $CC_W $CC_L inp g2 [expr {$yCc + 0.25 * $CC_L}] [expr {$yCc - 0.25 * $CC_L}]

# CL (sp over sn) centred below the sink rows, between the sp and sn trunks
if {$CL_W / 2.0 + 0.6 + 0.21 + 0.5 > $TX(sn)} { puts stderr "error: CL is wider than the gap between the sp and sn trunks" }
set yCLc [expr {($CL_L + 1.2) / 2.0}]
cap XCL $CL_W $CL_L 0 $yCLc
capstrap 0 $yCLc $CL_W $CL_L sp sn [expr {$yCLc + 1.5}] [expr {$yCLc - 1.5}]

# CMFB capacitor (ccz over pgo) left of the PMOS rows, its top level with the top row, and clear
# of Cc1
set hm [expr {($CCM_L + 1.2) / 2.0}]
set yCm [expr {$yTop - $hm}]
set xCm [expr {-([halfw [expr {$yCm - $hm}] [expr {$yCm + $hm}]] + 2.0 + ($CCM_W + 1.2) / 2.0)}]
if {$yCm - $hm < $yCc + $hc + 2.0} { set xCm [expr {min($xCm, $xCc - $hc - $hm - 2.0)}] }
cap XCcm $CCM_W $CCM_L $xCm $yCm
capstrap $xCm $yCm $CCM_W $CCM_L ccz pgo [expr {$yCm + 0.25 * $CCM_L}] [expr {$yCm - 0.25 * $CCM_L}]

# ---------------------------------------------------------------- trunks (Metal4) and ports
foreach n [lsort -unique [concat [array names TRK] [array names CAPY]]] {
    if {$n eq "" || ![info exists TX($n)]} continue
    set ys {}
    if {[info exists TRK($n)]} { set ys $TRK($n) }
    set ya $ys
    if {[info exists CAPY($n)]} { set ya [concat $ya $CAPY($n)] }
    set ya [lsort -real $ya]
    set xs [list $TX($n)]
    if {[info exists TX2($n)]} { lappend xs $TX2($n) }
    foreach xt $xs {
        vw metal4 $xt [expr {[lindex $ya 0] - 0.3}] [expr {[lindex $ya end] + 0.3}] 0.4
        foreach yy $ys { rect via3 [expr {$xt-0.1}] [expr {$yy-0.1}] [expr {$xt+0.1}] [expr {$yy+0.1}] }
    }
}
# the ports of core, in the subcircuit's order, labelled on their trunks
set ports {inp inn vgt vbn vbc vcm vbp vbota trp trn en vdd vss pgo pgi preb}
set idx 1
foreach n $ports {
    if {![info exists TRK($n)]} { puts stderr "error: port $n has no wire" ; continue }
    set yy [lindex [lsort -real $TRK($n)] 0]
    box values [g [expr {$TX($n)-0.2}]] [g [expr {$yy-0.2}]] [g [expr {$TX($n)+0.2}]] [g [expr {$yy+0.2}]]
    label $n c metal4
    port make $idx
    port use [expr {$n eq "vdd" ? "power" : $n eq "vss" ? "ground" : "signal"}]
    port class bidirectional
    incr idx
}

# the core-level nets that benches probe (nic's sp, sn, g1, g2), labelled on their trunks too
foreach n {sp sn g1 g2} {
    set yy [lindex [lsort -real $TRK($n)] 0]
    box values [g [expr {$TX($n)-0.2}]] [g [expr {$yy-0.2}]] [g [expr {$TX($n)+0.2}]] [g [expr {$yy+0.2}]]
    label $n c metal4
}

# ---------------------------------------------------------------- output
select top cell
set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/core_magic.gds"}]
file mkdir [file dirname $out]
if {[info exists env(CORE_DRC)]} {
    drc check
    drc catchup
    puts "MAGIC_DRC [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC $why : [llength $boxes] [lrange $boxes 0 3]" }
}
gds write $out
quit -noprompt
