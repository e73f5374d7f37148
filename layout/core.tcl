# Vescel core (xschem/core.sch = nic + cmfb), drawn on IHP SG13G2 with the kit's Magic device
# generators. Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# It writes build/layout/core_magic.gds and the drawn path table build/layout/core_paths.txt (the
# squares and cuts of the gate, port and source paths, from the numbers drawn below);
# layout/gds_fix.py adds the marker layers that Magic leaves out of rhigh and rppd and writes
# build/layout/core.gds. With CORE_DRC set, Magic's own DRC count is printed first (the sign-off
# DRC is the kit's KLayout deck).
#
# Plan (Vescel architecture, section 7, Layout): a stack of device rows, each with a channel of Metal3 tracks
# below the devices (sources, taps) and one above (drains, gates); every net that leaves a row runs
# on a vertical Metal4 trunk, the differential nets' trunks mirrored about x = 0.
#   row MS  : sinks Ms1/Ms2            D Ms1 Ms2 Ms2 Ms1 D   common centroid, dummies at both ends,
#                                      in a substrate tap ring
#   row MC  : sink cascodes Mc1/Mc2 and the MOS capacitors Mk1/Mk2 on sp/sn
#                                      D Mk1 Mc1 Mc2 Mk2 Mk2 Mc2 Mc1 Mk1 D
#   row NIC : M1/M2 (the kit's RF NMOS: gate ring, gates contacted at both ends)
#                                      Mq1 D M1 M2 M2 M1 D Mq2   in a substrate tap ring (Mq: gate clamps)
#   row P1  : PMOS sources         D M5b M5a M6a M6b M6b M6a M5a M5b D   (nested common centroid),
#             right above the NIC row, so that the port trunks are short
#   row RES : Rb1 | Rz | Rb2 mirrored about x = 0, Rk and Rs outside, each folded into stripes
#   row PS  : gate precharge Mp1 | OTA loads M10 M11, M12 | Mp2
#   row NS  : CMFB OTA M7 M8 M9
# Every unit right of x = 0 is drawn as the mirror image of its partner on the left (its strips in
# reverse order), so that the rows are mirror images about x = 0 whatever the finger counts.
# The port nets inp and inn (every femtofarad on them is C_off): their tracks stand SX clear of
# their neighbours (so do sp, sn, trp, trn), every track runs only from its first via to its last,
# and the resistors on inp sit on inp's side of the row, inn's on inn's.
# The gate, port and source nets (ARR) have cut arrays at every level, wider tracks and trunks;
# M1's and M2's gates are tapped where the two halves' taps are mirror images (M1's units at
# their inner ends, M2's at their outer ends, both in the gaps between M1 and M2), and each Cc's
# bottom-plate strap comes straight in at its gate track's height.
# The NIC row's upper tracks are g2 inp vss inn g1: each gate beside the port its Cc ties it to
# (g1 follows inn), inp and inn apart with vss between, and g1 and g2 at the two ends, since g1-g2
# and g1-inp coupling both sit across the port. The price: g1's risers are longer than g2's (the
# path table shows the difference, about 0.3 Ohm at today's sizes).
# Cc1 left and Cc2 right of the NIC row and the sinks (mirror images), CL centred between the cascode row and the NIC row
# between the sp and sn trunks, the CMFB capacitor beside the upper rows.
# Every size below is a named parameter: a re-size is an edit of numbers, and the placement follows.

# ---------------------------------------------------------------- sizes (xschem/nic.sch, cmfb.sch)
# Each transistor: total width W (um), length L, fingers NF. Common-centroid devices are drawn in
# two units of floor(NF/2) and NF - floor(NF/2) fingers.
set M1_W   128 ; set M1_L  0.13 ; set M1_NF  16   ;# NIC pair M1, M2
set M1_DEV sg13_lv_rfnmos  ;# M1, M2 and their dummies: the kit's RF generator (gate ring, gates
                           ;# contacted at both ends); sg13_lv_nmos draws the standard device
set MC_W   240 ; set MC_L  0.13 ; set MC_NF  32   ;# sink cascodes Mc1, Mc2
set MS_W   720 ; set MS_L  0.3  ; set MS_NF  40   ;# sinks Ms1, Ms2
set MK_W   64  ; set MK_L  0.2  ; set MK_NF  16   ;# MOS capacitors Mk1, Mk2 (gate on sp, sn)
set M5A_W  148 ; set M5A_L 0.13 ; set M5A_NF 36   ;# PMOS sources M5a, M6a
set M5B_W  40  ; set M5B_L 0.13 ; set M5B_NF 10   ;# CMFB-driven PMOS sources M5b, M6b
set MP_W   4   ; set MP_L  0.13                   ;# gate precharge switches Mp1, Mp2
set M7_W   2   ; set M7_L  0.5                    ;# CMFB OTA input pair M7, M8
set M9_W   2   ; set M9_L  1.0                    ;# CMFB OTA tail
set M10_W  4   ; set M10_L 0.5                    ;# CMFB OTA PMOS loads M10, M11
set M12_W  1   ; set M12_L 0.13                   ;# CMFB output pull-up when off
set MQ_W   0.5 ; set MQ_L  0.13                   ;# gate clamps Mq1, Mq2 (off NMOS on g1, g2)
# Capacitors (cap_cmim, w x l um); resistors (w, l um) folded into NSEG series stripes (NSEG even,
# so that both ends sit on the track channel below the stripes).
set CC_W   48  ; set CC_L  48                     ;# coupling capacitors Cc1, Cc2
set CL_W   2.4 ; set CL_L  2.4                    ;# load capacitor CL between sp and sn
set CCM_W  45  ; set CCM_L 45                     ;# CMFB compensation capacitor
set RB_W   0.5 ; set RB_L  600  ; set RB_NSEG 12  ;# gate bias resistors Rb1, Rb2 (rhigh)
set RS_W   0.5 ; set RS_L  10.2 ; set RS_NSEG 2   ;# CMFB sense resistors Rs1, Rs2 (rhigh)
set RK_W   0.5 ; set RK_L  10.2 ; set RK_NSEG 2   ;# CMFB vcm resistors Rk1, Rk2 (rhigh)
set RZ_W   1.0 ; set RZ_L  19   ; set RZ_NSEG 2   ;# CMFB zero resistor Rz (rppd)
set NDUM   2                                      ;# fingers of each end dummy

# ---------------------------------------------------------------- drawing rules used here (um)
set TW   0.4     ;# Metal3 track width, and the space between tracks
set TS   0.4
set KW   0.4     ;# Metal4 trunk width, and the space between trunks
set KS   0.6
set GAP  0.8     ;# between device units in a row (room for each unit's gate riser)
set SX   0.8     ;# extra Metal3 space on both sides of a SENS net's track (1.2 um to its
                 ;# neighbours): side coupling to the next track is most of a long track's C
# the nets so spaced: the port nets, whose every femtofarad is C_off, and the NIC's source and
# trim nodes, whose two halves otherwise had different neighbours (sp 73, sn 68 fF; trp 66, trn 61)
set SENS {inp inn sp sn trp trn}
set ROWGAP 1.0   ;# between rows
# The nets whose series resistance is in the NIC's signal path (design review RV12): cut arrays at
# every level (two via1 cuts on each source/drain strip, arrays wherever a track meets a riser or
# a trunk), wider tracks and trunks; the gates widest, since their path carries Cc's current.
set ARR {g1 g2 inp inn sp sn}
foreach n {g1 g2}         { set WT($n) 2.0 ; set WK($n) 2.0 ; set WROW($n) {NIC} }
foreach n {inp inn}       { set WT($n) 0.9 ; set WK($n) 0.9 ; set WROW($n) {NIC} }
foreach n {sp sn}         { set WT($n) 1.9 ; set WK($n) 3.0 ; set WROW($n) {NIC} }
set TWA  0.8     ;# an ARR net's track in the other rows, where it carries no signal current: two
                 ;# via2 cuts on each riser; its trunk there is KW wide (two via3 cuts a track)
set GPG  1.2     ;# more space between two facing gate taps (g1's and g2's, M1 | M2): g1-g2 sits
                 ;# across the port
set NCS  6       ;# via1 cuts on each source/drain strip of an ARR net (where the strip has room;
                 ;# 6 of the 8 that fit a 8 um finger, so that a drain's and a source's Metal2 never
                 ;# run side by side over the fingers)
set NCD  4       ;# the same on a strip that leaves upwards (the drains, inp and inn): fewer, since
                 ;# each drain's Metal2 over the fingers beside the source strips is port capacitance
set GRW  1.4     ;# Metal1 pad and Metal2 riser width of an ARR gate's tap (1.9 x 2.9 took 0.3 ohm
set GPH  1.9     ;# off the gate path and put 1.2 fF on C_off); the pad's height (via1 array 3 x 4)
set GSH  0.485   ;# height of the Metal1 gate strap over the fingers' contacted ends
set RG   0.5     ;# from the devices to a substrate tap ring (0.4 um of pSD, 0.3 um of Metal1)
set RGG  1.5     ;# from a gate strap or tap of an ARR gate to the ring: the straps run the row's
                 ;# width, and at 0.5 um the ring put about 3.5 fF on each gate (half across the port)
set CSW  4.0     ;# width of the capacitors' plate straps (Metal5, TopMetal1) on ARR nets
set CSWG 8.0     ;# a gate's Cc strap (Metal5) beyond the NIC row's edge, where nothing lies under it
set PADH 6.0     ;# height of CL's pads on its trunks (TopVia1 and via4 arrays)

# track width of net n in the row being drawn (ROW), and trunk width: wide in the rows where the
# net carries its signal (WROW), and on the trunk between that row's track and its capacitor
# strap (WSPAN, set once both are drawn; sp and sn wide all along: CL and the cascodes hang on them)
proc wt {n} {
    global WT TW TWA WROW ROW
    if {![info exists WT($n)]} { return $TW }
    if {[lsearch $WROW($n) $ROW] >= 0} { return $WT($n) }
    # the ports' tracks in the PMOS and resistor rows carry the sources' DC current and little
    # signal: narrow, for the least C_off
    if {[lsearch {inp inn} $n] >= 0} { return $TW }
    return $TWA
}
proc wk {n {y ""}} {
    global WK KW WSPAN WROW ROW
    if {![info exists WK($n)]} { return $KW }
    if {[lsearch {sp sn} $n] >= 0} { return $WK($n) }
    if {$y eq ""} { return [expr {[lsearch $WROW($n) $ROW] >= 0 ? $WK($n) : $KW}] }
    if {[info exists WSPAN($n)]} {
        lassign $WSPAN($n) a b
        if {$y >= $a - 1e-6 && $y <= $b + 1e-6} { return $WK($n) }
    }
    return $KW
}
# the Metal4 pad where an ARR net's track meets its trunk in a signal row (its via3 array)
proc jw {n} {
    global ROW WROW WK
    if {![info exists WK($n)] || [lsearch $WROW($n) $ROW] < 0} { return [wk $n] }
    return [expr {max($WK($n), 1.6)}]
}
set ROW ""
proc isarr {n} { return [expr {[lsearch $::ARR $n] >= 0}] }

# Metal4 trunk x for each net that leaves its row, the differential pairs mirrored about x = 0
# (the M1/Cc1 side on the left), the gate bias vgt in the middle; the ports next but one (4.5 um
# apart: at 2.5 um, with only vgt between, they had 0.3 fF more between them), each gate next out
# beside the port its Cc ties it to; sp/sn outside CL's plate, which sits between their trunks. vss and vdd have a trunk on each side, next outside sp/sn (one
# trunk on one side gave sp 6.7 fF more wiring capacitance than sn), then the other nets
# alternately left and right. Trunks stand KS apart, edge to edge.
set pairs {{trp trn} {inn inp} {g1 g2}}
set singles {vbn vbc vcm cms vbp vbota pgi pgo ccz en n7 preb}
set supplies {vss vdd}   ;# a trunk on each side, mirrored, so that both halves see the same ground
set TX(vgt) 0.0
set edge [expr {$KW / 2.0}]
set ROW NIC
foreach p $pairs {
    set w [wk [lindex $p 0]]
    set x [expr {$edge + $KS + $w / 2.0}]
    set TX([lindex $p 0]) [expr {-$x}] ; set TX([lindex $p 1]) $x
    set edge [expr {$x + $w / 2.0}]
    # the ports' trunks take their Cc's top-plate via stack (a 2 um Metal5 pad) at the height of
    # the gate's Metal5 strap, which ends at the gate's trunk next out
    if {[lindex $p 0] eq "inn"} { set edge [expr {$edge + 0.4}] }
}
set ROW ""
# sp's trunk carries CL's top-plate via stack (a PADH tall Metal5 pad): clear of CL's Metal5 plate
set w [wk sp]
set x [expr {max($edge + $KS + $w / 2.0, $CL_W / 2.0 + 0.6 + 0.4 + 1.0)}]
set TX(sp) [expr {-$x}] ; set TX(sn) $x
set edge [expr {$x + $w / 2.0}]
foreach n $supplies {
    set x [expr {$edge + $KS + [wk $n] / 2.0}]
    set TX($n) [expr {-$x}] ; set TX2($n) $x
    set edge [expr {$x + [wk $n] / 2.0}]
}
set eside(-1) $edge ; set eside(1) $edge
set j 0
foreach n $singles {
    set side [expr {$j % 2 ? 1 : -1}]
    set x [expr {$eside($side) + $KS + [wk $n] / 2.0}]
    set TX($n) [expr {$side * $x}]
    set eside($side) [expr {$x + [wk $n] / 2.0}]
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
# Cut array of via level n (1 to 4: Via1..Via4; 5: TopVia1) inside the rectangle where its two
# metals overlap: cuts at 0.5 um pitch (0.31 um apart, the array rule's 0.29 for any array size),
# each centre at least m inside the rectangle (0.15: the 0.05 um endcap enclosure; a narrow side
# may pass 0.1, the 0.005 um side enclosure). TopVia1: 0.42 um cuts at 0.84 um pitch; the caller
# gives the rectangle in which centres may lie. Each cut is painted as its own square (0.2 um, or
# 0.62 um for TopVia1), so Magic writes exactly one cut for it. Returns the number of cuts.
proc cuts {n x1 y1 x2 y2 {mx 0.15} {my 0.15}} {
    if {$n == 5} { set h 0.31 ; set p 0.84 ; set lay via5 } else { set h 0.1 ; set p 0.5 ; set lay via$n }
    set w [expr {$x2 - $x1}] ; set t [expr {$y2 - $y1}]
    set nx [expr {$w < 2 * $mx ? 1 : 1 + int(floor(($w - 2 * $mx) / $p + 1e-6))}]
    set ny [expr {$t < 2 * $my ? 1 : 1 + int(floor(($t - 2 * $my) / $p + 1e-6))}]
    set xm [expr {($x1 + $x2) / 2.0}] ; set ym [expr {($y1 + $y2) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set xc [g [expr {$xm + ($i - ($nx - 1) / 2.0) * $p}]]
        for {set j 0} {$j < $ny} {incr j} {
            set yc [g [expr {$ym + ($j - ($ny - 1) / 2.0) * $p}]]
            rect $lay [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
        }
    }
    return [expr {$nx * $ny}]
}
# one via (cut 0.19) between metal n and n+1 at (x, y), with its metal pads
proc via {n x y} {
    set m1 [expr {$n == 1 ? "metal1" : "metal$n"}]
    set m2 "metal[expr {$n + 1}]"
    rect $m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect $m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect "via$n" [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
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
proc moveto {inst x y} {
    select cell $inst
    move to [g $x] [g $y]
    set b [box values]
    select clear
    return $b
}
# heights of a channel's tracks, bottom up from y (the first track's lower edge at y - 0.2): each
# track its own width, TS apart, plus SX beside a SENS net's track
proc heights {names y} {
    global TS SX SENS
    set h {} ; set prev "" ; set pw 0
    foreach n $names {
        set w [wt $n]
        if {$prev eq ""} {
            set y [expr {$y - 0.2 + $w / 2.0}]
        } else {
            set y [expr {$y + $pw / 2.0 + $TS + $w / 2.0}]
            if {[lsearch $SENS $n] >= 0 || [lsearch $SENS $prev] >= 0} { set y [expr {$y + $SX}] }
        }
        lappend h $n $y
        set prev $n ; set pw $w
    }
    return $h
}
# a track runs from its first riser to its last (xs: the risers' edges), 0.2 um past them, and on
# to its trunk; a track with no riser is a shield and runs the whole row (x1 to x2)
proc trackx {n y x1 x2 xsv} {
    upvar $xsv XS
    if {[info exists XS($n)]} {
        set xs [lsort -real $XS($n)]
        set x1 [expr {[lindex $xs 0] - 0.2}] ; set x2 [expr {[lindex $xs end] + 0.2}]
    }
    track $n $y $x1 $x2
}
# record a track piece of net n at height y, from x1 to x2 (on to its trunks)
proc track {n y x1 x2} {
    global TX TX2 TRK
    foreach a {TX TX2} {
        upvar 0 $a T
        if {[info exists T($n)]} {
            set x1 [expr {min($x1, $T($n) - [jw $n] / 2.0 - 0.3)}]
            set x2 [expr {max($x2, $T($n) + [jw $n] / 2.0 + 0.3)}]
        }
    }
    if {[info exists TX($n)]} { lappend TRK($n) [list $y [expr {[wt $n] / 2.0}] [jw $n]] }
    hw metal3 $y $x1 $x2 [wt $n]
    set ::TRKX($n,$y) [list $x1 $x2]
}
# a riser (Metal2, width w) at x from ya (where its via1 cuts end) to the track of net n at y, with
# the via2 array there; returns {length via2-cuts}, the length being that of a riser of width w
# with the same squares. With yw, the riser is RW wide from yw (past the device's edge) to the
# track, and its via2 array two cuts wide.
set RW 0.72   ;# a signal strip's riser beyond the device: its same-net neighbours are 1.02 um apart
proc riser {n x ya y {w 0.2} {yw ""}} {
    set h [expr {[wt $n] / 2.0}]
    set ye [expr {$y > $ya ? $y + $h - 0.005 : $y - $h + 0.005}]
    if {$yw eq "" || ($yw - $ya) * ($ye - $yw) <= 0} {
        vw metal2 $x $ya $ye $w
        set c [cuts 2 [expr {$x - $w / 2.0}] [expr {$y - $h}] [expr {$x + $w / 2.0}] [expr {$y + $h}] [expr {$w > 0.3 ? 0.15 : 0.1}] 0.15]
        return [list [expr {abs($y - $ya)}] $c]
    }
    set ww $::RW
    vw metal2 $x $ya $yw $w
    vw metal2 $x $yw $ye $ww
    set c [cuts 2 [expr {$x - $ww / 2.0}] [expr {$y - $h}] [expr {$x + $ww / 2.0}] [expr {$y + $h}] 0.11 0.15]
    return [list [expr {$w * (abs($yw - $ya) / $w + abs($y - $yw) / $ww)}] $c]
}
# the rows in which net n's strips take wide risers (its signal rows; not the gates)
proc wrise {n} {
    global WROW ROW
    if {![isarr $n] || [lsearch {g1 g2} $n] >= 0} { return 0 }
    return [expr {[lsearch $WROW($n) $ROW] >= 0}]
}
# a substrate tap ring (pSD, its contacts and Metal1, 0.4 um wide) on the centre lines x1..x2, y1..y2
proc tapring {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psd    [expr {$ax - 0.2}] [expr {$ay - 0.2}] [expr {$bx + 0.2}] [expr {$by + 0.2}]
        rect psc    [expr {$ax - 0.08}] [expr {$ay - 0.08}] [expr {$bx + 0.08}] [expr {$by + 0.08}]
        rect metal1 [expr {$ax - 0.15}] [expr {$ay - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
    }
}

# ---------------------------------------------------------------- transistor row
# units: {inst dev wf l nf D G S ?tap?} left to right; D takes the even strips (both ends of an
# even-fingered unit), S the odd ones, counted from the unit's outer end (right of x = 0 from its
# right end: the mirror image). st: the nets that leave downwards (sources, and the tap's net
# first), to Metal3 tracks in a channel below the devices; ut: the tracks above the devices,
# bottom up, for the nets that leave upwards (drains) and the gates (a track with no strips is a
# shield). Source and drain strips leave on opposite sides, so that their Metal2 never runs side
# by side (a drain's and a source's Metal1 fingers still do, inside the device). Each unit's gates
# are strapped in Metal1 over their contacted ends and rise in Metal2 from one end of the strap:
# tap l or r, by default the unit's outer end. An ARR gate rises from a GRW x GPH pad with via
# arrays. ring 1: a substrate tap ring round the devices, reached by the strips of the first net
# of st; else a tap strip (pSD, or nSD for PMOS) under the lower channel.
proc mosrow {name y0 units st ut pmos {ring 0}} {
    global GAP RG RGG GRW GPH GSH NCS UNIT GPG
    set ::ROW $name
    set t0 [lindex $st 0]
    set ytap [expr {$y0 + 0.3}]
    array set ty [heights $st [expr {$y0 + 1.0}]]
    set yct [expr {$ty([lindex $st end]) + [wt [lindex $st end]] / 2.0}]
    if {$ring} {
        set yrb [expr {$yct + 0.6 + 0.2}]
        set rgb $RG
        foreach u $units { if {[isarr [lindex $u 6]]} { set rgb $RGG } }
        set ydev [expr {$yrb + 0.2 + $rgb}]
    } else {
        set ydev [expr {$yct + 0.8}]
    }
    # place the units left to right, each gate tap's end with room for its riser, then centre the
    # row on x = 0
    set x 0 ; set first 1 ; set nu [llength $units] ; set iu 0 ; set pw 0
    foreach u $units {
        lassign $u inst dev wf l nf D G S tap
        if {$tap eq ""} { set tap [expr {2 * $iu + 1 < $nu ? "l" : "r"}] }
        set TAP($inst) $tap
        incr iu
        set par [list w $wf l $l nf $nf viagate 0 viasrc 0 viadrn 0]
        if {[string match *rf* $dev]} { lappend par guard 0 }
        set wide [isarr $G]
        set ext [expr {$wide ? 0.25 + $GRW : 0.7}]
        if {$tap eq "l" && !$first} { set x [expr {$x + $ext + ($wide && $pw ? $GPG : 0)}] }
        set b [place $inst $dev $x $ydev $par]
        set BB($inst) $b
        set x [expr {[lindex $b 2] + $GAP + ($tap eq "r" ? $ext : 0)}]
        set pw [expr {$tap eq "r" && $wide}]
        set first 0
    }
    set xl [lindex $BB([lindex [lindex $units 0] 0]) 0]
    set xr [lindex $BB([lindex [lindex $units end] 0]) 2]
    set sh [expr {-($xl + $xr) / 2.0}]
    foreach u $units {
        set inst [lindex $u 0]
        set BB($inst) [moveto $inst [expr {[lindex $BB($inst) 0] + $sh}] $ydev]
    }
    set xl [expr {$xl + $sh}] ; set xr [expr {$xr + $sh}]
    # each net's track extent in this row (its strips, its gate taps, its trunk), for the wide
    # risers, which stay narrow only where they cross another net's track
    foreach u $units {
        lassign $u inst dev wf l nf D G S
        lassign $BB($inst) bx1 by1 bx2 by2
        set xc [expr {($bx1 + $bx2) / 2.0}] ; set p [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $p}]
            set n [expr {($xc > 0 ? $nf - $k : $k) % 2 ? $S : $D}]
            lappend EXT($n) $xs
        }
        if {[isarr $G]} {
            if {$TAP($inst) eq "l"} { lappend EXT($G) [expr {$bx1 - 0.25 - $GRW}] } else { lappend EXT($G) [expr {$bx2 + 0.25 + $GRW}] }
        }
    }
    foreach n [array names EXT] {
        set e [lsort -real $EXT($n)]
        set a [expr {[lindex $e 0] - 0.4}] ; set b [expr {[lindex $e end] + 0.4}]
        if {[info exists ::TX($n)]} {
            set a [expr {min($a, $::TX($n) - [jw $n] / 2.0 - 0.3)}] ; set b [expr {max($b, $::TX($n) + [jw $n] / 2.0 + 0.3)}]
        }
        set EXT($n) [list [expr {$a - $::RW / 2.0 - 0.3}] [expr {$b + $::RW / 2.0 + 0.3}]]
    }
    # wire each unit
    set ytop $ydev ; set dx1 $xl ; set dx2 $xr
    set ups {}
    foreach u $units {
        lassign $u inst dev wf l nf D G S tap
        lassign $BB($inst) bx1 by1 bx2 by2
        set xc [expr {($bx1 + $bx2) / 2.0}] ; set yc [expr {($by1 + $by2) / 2.0}]
        set tap $TAP($inst)
        set p [expr {$l + 0.38}]
        set ht [expr {$wf / 2.0}]
        set yvt [expr {$yc + $ht - 0.22}]
        set yvb [expr {$yc - $ht + 0.22}]
        set nfit [expr {max(1, 1 + int(floor(($ht - 0.37) / 0.5)))}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $p}]
            set kk [expr {$xc > 0 ? $nf - $k : $k}]
            set n [expr {$kk % 2 ? $S : $D}]
            set nv [expr {[isarr $n] ? min($NCS, $nfit) : 1}]
            if {[lsearch $st $n] >= 0} {
                for {set i 0} {$i < $nv} {incr i} {
                    set yv [expr {$yvb + $i * 0.5}]
                    rect via1 [expr {$xs-0.1}] [expr {$yv-0.1}] [expr {$xs+0.1}] [expr {$yv+0.1}]
                }
                set ya [expr {$yvb + ($nv - 1) * 0.5 + 0.15}]
                if {$n eq $t0} {
                    set yt [expr {$ring ? $yrb : $ytap}]
                    rect via1 [expr {$xs-0.1}] [expr {$yt-0.1}] [expr {$xs+0.1}] [expr {$yt+0.1}]
                    if {!$ring} { vw metal2 $xs $ya [expr {$ytap - 0.15}] }
                }
                set yw [expr {[wrise $n] ? min($by1, $yc - $ht - 0.325) - 0.2 : ""}]
                # narrow across another net's track on the way (sp's risers under sn's track)
                if {$yw ne ""} {
                    foreach m $st {
                        if {$m eq $n || $ty($m) < $ty($n) || ![info exists EXT($m)]} continue
                        lassign $EXT($m) ea eb
                        if {$xs > $ea && $xs < $eb} { set yw [expr {min($yw, $ty($m) - [wt $m] / 2.0 - 0.3)}] }
                    }
                }
                lassign [riser $n $xs $ya $ty($n) 0.2 $yw] len c2
                lappend ::RISE($name,$n) [list $xs $len $c2 0.2]
                set hr [expr {$yw eq "" ? 0.1 : $::RW / 2.0}]
                lappend XS($n) [expr {$xs - $hr}] [expr {$xs + $hr}]
            } else {
                if {$nv > 1} { set nv [expr {min($::NCD, $nv)}] }
                for {set i 0} {$i < $nv} {incr i} {
                    set yv [expr {$yvt - $i * 0.5}]
                    rect via1 [expr {$xs-0.1}] [expr {$yv-0.1}] [expr {$xs+0.1}] [expr {$yv+0.1}]
                }
                set ya [expr {$yvt - ($nv - 1) * 0.5 - 0.15}]
                lappend ups [list $xs $ya $n 0.2 [expr {[wrise $n] ? max($by2, $yc + $ht + 0.115 + $GSH) + 0.2 : ""}]]
                set c2 ""
            }
            lappend strips [list $k $n $xs $nv]
        }
        # gate straps over the contacted poly ends, top and bottom; the top one runs on to the tap
        set gx1 [expr {$xc - $nf / 2.0 * $p + $p / 2.0 - 0.215}]
        set gx2 [expr {$xc + $nf / 2.0 * $p - $p / 2.0 + 0.215}]
        set ys1 [expr {$yc + $ht + 0.115}] ; set ys2 [expr {$ys1 + $GSH}]
        rect metal1 $gx1 [expr {$yc - $ht - 0.325}] $gx2 [expr {$yc - $ht - 0.115}]
        if {[isarr $G]} {
            if {$tap eq "l"} { set px2 [expr {$bx1 - 0.25}] ; set px1 [expr {$px2 - $GRW}] } \
            else             { set px1 [expr {$bx2 + 0.25}] ; set px2 [expr {$px1 + $GRW}] }
            set xg [expr {($px1 + $px2) / 2.0}]
            rect metal1 [expr {min($gx1, $px1)}] $ys1 [expr {max($gx2, $px2)}] $ys2
            rect metal1 $px1 $ys1 $px2 [expr {$ys1 + $GPH}]
            rect metal2 $px1 $ys1 $px2 [expr {$ys1 + $GPH}]
            set c1 [cuts 1 $px1 $ys1 $px2 [expr {$ys1 + $GPH}]]
            lappend ups [list $xg $ys1 $G $GRW]
            set ytop [expr {max($ytop, $ys1 + $GPH)}]
            set dx1 [expr {min($dx1, $px1)}] ; set dx2 [expr {max($dx2, $px2)}]
            # the strap's length from the pad to the farthest finger's contact
            set sl [expr {$tap eq "l" ? $gx2 - $px2 : $px1 - $gx1}]
            set UNIT($inst,gate) [list $xg $c1 $sl $GSH $ys1]
        } else {
            if {$tap eq "l"} {
                set xg [expr {$bx1 - 0.5}]
                rect metal1 [expr {$xg - 0.2}] $ys1 $gx2 [expr {$yc + $ht + 0.6}]
            } else {
                set xg [expr {$bx2 + 0.5}]
                rect metal1 $gx1 $ys1 [expr {$xg + 0.2}] [expr {$yc + $ht + 0.6}]
            }
            rect via1 [expr {$xg-0.1}] [expr {$yc+$ht+0.3}] [expr {$xg+0.1}] [expr {$yc+$ht+0.5}]
            lappend ups [list $xg [expr {$yc + $ht + 0.25}] $G 0.2]
            set ytop [expr {max($ytop, $yc + $ht + 0.6)}]
            set dx1 [expr {min($dx1, $xg - 0.2)}] ; set dx2 [expr {max($dx2, $xg + 0.2)}]
        }
        set UNIT($inst) [list $xc $nf $wf $l $p $D $G $S $tap]
        set UNIT($inst,strips) $strips
        set UNIT($inst,row) $name
        set ytop [expr {max($ytop, $by2)}]
    }
    # the ring's top side, then the upper tracks
    if {$ring} {
        set yrt [expr {$ytop + $rgb + 0.2}]
        set rx1 [expr {$dx1 - $RG - 0.2}] ; set rx2 [expr {$dx2 + $RG + 0.2}]
        tapring $rx1 $yrb $rx2 $yrt
        set ytop [expr {$yrt + 0.2}]
        set xl [expr {min($xl, $rx1 - 0.2)}] ; set xr [expr {max($xr, $rx2 + 0.2)}]
    }
    array set uy [heights $ut [expr {$ytop + 0.8}]]
    foreach r $ups {
        lassign $r xs ys n w yw
        # narrow across another net's track on the way (inn's risers under g2's, inp's and vss's),
        # but for the gate that the net's own Cc ties to it (inp's over g2's: in parallel with Cc2)
        if {$yw ne ""} {
            foreach m $ut {
                if {[lsearch {inp,g2 inn,g1} $n,$m] >= 0} continue
                if {$m eq $n || $uy($m) > $uy($n)} continue
                if {[info exists EXT($m)]} { lassign $EXT($m) ea eb } else { set ea -1e9 ; set eb 1e9 }
                if {$xs > $ea && $xs < $eb} { set yw [expr {max($yw, $uy($m) + [wt $m] / 2.0 + 0.3)}] }
            }
        }
        lassign [riser $n $xs $ys $uy($n) $w $yw] len c2
        set hr [expr {$yw eq "" ? $w / 2.0 : $::RW / 2.0}]
        lappend XU($n) [expr {$xs - $hr}] [expr {$xs + $hr}]
        lappend ::RISE($name,$n) [list $xs $len $c2 $w]
    }
    foreach n $st { trackx $n $ty($n) [expr {$xl - 0.6}] [expr {$xr + 0.6}] XS }
    foreach n $ut { trackx $n $uy($n) [expr {$xl - 0.6}] [expr {$xr + 0.6}] XU }
    # tap strip under the lower channel
    if {!$ring} {
        if {$pmos} { set d nsd ; set c nsc } else { set d psd ; set c psc }
        rect $d [expr {$xl - 0.3}] [expr {$ytap - 0.2}] [expr {$xr + 0.3}] [expr {$ytap + 0.2}]
        rect $c [expr {$xl - 0.2}] [expr {$ytap - 0.08}] [expr {$xr + 0.2}] [expr {$ytap + 0.08}]
        rect metal1 [expr {$xl - 0.25}] [expr {$ytap - 0.15}] [expr {$xr + 0.25}] [expr {$ytap + 0.15}]
    }
    set ytop [expr {$uy([lindex $ut end]) + [wt [lindex $ut end]] / 2.0 + 0.4}]
    lappend ::ROWS [list $y0 $ytop [expr {$xr + 1.0}]]
    if {$pmos} { rect nwell [expr {$xl - 0.8}] [expr {$y0 - 0.3}] [expr {$xr + 0.8}] $ytop }
    foreach n $st { set ::ROWTRK($name,$n) $ty($n) }
    foreach n $ut { set ::ROWTRK($name,$n) $uy($n) }
    return $ytop
}

# ---------------------------------------------------------------- resistor row
# res: {inst dev w l nseg endA endB}: nseg stripes of l/nseg each, joined in series by Metal1/2
# jumpers at alternate ends; both ends (first and last stripe, bottom) drop to the tracks below.
proc resrow {name y0 res tr} {
    global GAP
    set ::ROW $name
    array set ty [heights $tr [expr {$y0 + 0.6}]]
    set ydev [expr {$ty([lindex $tr end]) + [wt [lindex $tr end]] / 2.0 + 1.0}]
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
            riser $n $xs $yb $ty($n) 0.36
            lappend XS($n) [expr {$xs - 0.18}] [expr {$xs + 0.18}]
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

# row MS: sinks Ms1 (trp) and Ms2 (trn), dummies tied to vss, in a tap ring
lassign [half $MS_W $MS_NF] wf n1 n2
set u [list [list DMS0 sg13_lv_nmos $wf $MS_L $NDUM vss vss vss] \
            [list XMs1a sg13_lv_nmos $wf $MS_L $n1 vss vbn trp] \
            [list XMs2a sg13_lv_nmos $wf $MS_L $n2 vss vbn trn] \
            [list XMs2b sg13_lv_nmos $wf $MS_L $n1 vss vbn trn] \
            [list XMs1b sg13_lv_nmos $wf $MS_L $n2 vss vbn trp] \
            [list DMS1 sg13_lv_nmos $wf $MS_L $NDUM vss vss vss]]
set y 1.0
set yMS $y
set y [expr {[mosrow MS $y $u {vss} {trp vss vbn trn} 0 1] + $ROWGAP}]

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
set yMC $y
set y [mosrow MC $y $u {vss trp trn} {sp vss vbc sn} 0]

# CL between the cascode row and the NIC row, centred between the sp and sn trunks: the source
# path from M1's and M2's source tracks to CL is a few um of wide trunk (CL at the foot of the
# sinks put 57 um of Metal4 trunk, 5.8 ohm, in series with each source), and the cascodes' drains
# and the MOS capacitors (row MC) are as far again below it
set yCLc [expr {$y + 0.5 + ($CL_L + 1.2) / 2.0}]
set y [expr {$yCLc + ($CL_L + 1.2) / 2.0 + 0.2}]

# row NIC: M1 (inp, g1, sp) and M2 (inn, g2, sn) in D M1 M2 M2 M1 D, the gate clamps Mq1 (g1) and
# Mq2 (g2) at the ends, mirrored, in a tap ring. M1's units take their gates at their inner ends
# and M2's at their outer ends: the four taps stand in the two gaps between M1 and M2, so that
# g1's and g2's tracks run between the same two points, mirror images of each other. The sources
# take each unit's end strips (the even ones): the least drain area on the port, and no drain
# strip beside a gate tap (a drain there put 4 to 6 fF of its own gate across the port).
# the strip order {D G S} (D on the even strips) that puts S at an inner tap's end strip nf
proc sgd {S G D nf} { return [expr {$nf % 2 ? [list $D $G $S] : [list $S $G $D]}] }
lassign [half $M1_W $M1_NF] wf n1 n2
set u [list [list XMq1 sg13_lv_nmos $MQ_W $MQ_L 1 g1 vss vss] \
            [list DM0 $M1_DEV $wf $M1_L $NDUM vss vss vss] \
            [list XM1a $M1_DEV $wf $M1_L $n1 {*}[sgd sp g1 inp $n1] r] \
            [list XM2a $M1_DEV $wf $M1_L $n2 sn g2 inn l] \
            [list XM2b $M1_DEV $wf $M1_L $n1 sn g2 inn r] \
            [list XM1b $M1_DEV $wf $M1_L $n2 {*}[sgd sp g1 inp $n2] l] \
            [list DM1 $M1_DEV $wf $M1_L $NDUM vss vss vss] \
            [list XMq2 sg13_lv_nmos $MQ_W $MQ_L 1 g2 vss vss]]
set yNIC $y
set y [expr {[mosrow NIC $y $u {vss sp sn} {g2 inp vss inn g1} 0 1] + $ROWGAP + 2.0}]

# row P1: M5a/M6a (vbp) and M5b/M6b (pgi) onto inp/inn, nested about x = 0, right above the NIC
# row, so that the port trunks run only from the NIC row's tracks to this row's (and on to the
# resistors' ends just above); vdd as D takes the outer strips, and inp, inn are the lowest
# tracks (vdd between them), so that their drain risers pass under no gate track. (Drains led
# down beside vdd's risers to the tap gave each port 14 to 23 fF more to vdd.)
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
set y [expr {[mosrow P1 $y $u {vdd} {inp vdd inn vbp pgi} 1] + $ROWGAP + 0.6}]

# row RES: Rb1 and Rb2 mirrored about Rz in the middle, Rk and Rs outside them on the side of
# their port's trunk (inn left, inp right), whose tracks are lowest: no other end crosses them
set r [list [list XRs2 rhigh $RS_W $RS_L $RS_NSEG inn cms] \
            [list XRk2 rhigh $RK_W $RK_L $RK_NSEG inn vcm] \
            [list XRb1 rhigh $RB_W $RB_L $RB_NSEG g1 vgt] \
            [list XRz rppd $RZ_W $RZ_L $RZ_NSEG vdd ccz] \
            [list XRb2 rhigh $RB_W $RB_L $RB_NSEG vgt g2] \
            [list XRk1 rhigh $RK_W $RK_L $RK_NSEG vcm inp] \
            [list XRs1 rhigh $RS_W $RS_L $RS_NSEG cms inp]]
set yRES0 $y
set y [expr {[resrow RES $y $r {inn inp ccz vcm g1 vgt g2 vdd cms vss}] + $ROWGAP + 0.5}]
set yRES $y

# row PS: gate precharge switches at the ends, the OTA's PMOS between them
set u [list [list XMp1 sg13_lv_pmos $MP_W $MP_L 1 g1 preb vdd] \
            [list XM10 sg13_lv_pmos $M10_W $M10_L 1 n7 n7 vdd] \
            [list XM11 sg13_lv_pmos $M10_W $M10_L 1 pgo n7 vdd] \
            [list XM12 sg13_lv_pmos $M12_W $M12_L 1 pgo en vdd] \
            [list XMp2 sg13_lv_pmos $MP_W $MP_L 1 g2 preb vdd]]
set y [expr {[mosrow PS $y $u {vdd} {g1 preb n7 pgo en g2} 1] + $ROWGAP + 0.6}]

# row NS: CMFB OTA
set u [list [list XM7 sg13_lv_nmos $M7_W $M7_L 1 n7 cms nt] \
            [list XM8 sg13_lv_nmos $M7_W $M7_L 1 pgo vcm nt] \
            [list XM9 sg13_lv_nmos $M9_W $M9_L 1 nt vbota vss]]
set y [mosrow NS $y $u {vss nt} {n7 cms vcm pgo vbota} 0]
set yTop $y
puts "rows: MS $yMS MC $yMC NIC $yNIC P1 $yP1 RES $yRES0 top $yTop"
set ROW ""

# ---------------------------------------------------------------- capacitors
# The via stack from a strap down onto a trunk at (x, y): the strap is h tall there. Bottom plate
# (Metal5 strap): via4 array onto the Metal4 trunk. Top plate (TopMetal1 strap): a Metal5 pad
# with a TopVia1 array, then the via4 array. Returns {via4-cuts topvia1-cuts}.
proc stack {n x y h top {pw 2.0}} {
    set k [expr {[wk $n $y] / 2.0}]
    set hh [expr {$h / 2.0}]
    set t1 0
    if {$top} {
        # Metal5 pad pw wide (2 um); TopVia1 centres 0.31 inside it and 0.63 inside the TopMetal1
        # strap (or pad)
        set hp [expr {$pw / 2.0}] ; set hc [expr {$pw > 2.0 ? $hp - 0.63 : 0.69}]
        rect metal5 [expr {$x - $hp}] [expr {$y - $hh}] [expr {$x + $hp}] [expr {$y + $hh}]
        set t1 [cuts 5 [expr {$x - $hc}] [expr {$y - $hh + 0.63}] [expr {$x + $hc}] [expr {$y + $hh - 0.63}] 0 0]
    }
    set c4 [cuts 4 [expr {$x - $k}] [expr {$y - $hh}] [expr {$x + $k}] [expr {$y + $hh}]]
    return [list $c4 $t1]
}
# cap: centre (x, y); top plate (TopMetal1) to net T, bottom plate (Metal5) to net B. Each plate
# reaches its trunk by a strap (TopMetal1 / Metal5) along y = yt / yb, down to Metal4 there.
proc capstrap {inst x y w l T B yt yb} {
    global TX CAPY CSW CSWG PADH CAPS
    # bottom plate: Metal5 strap from the plate edge to the trunk, via4 array on the trunk
    set sb [expr {[isarr $B] ? $CSW : 1.0}]
    set sgn [expr {$TX($B) > $x ? 1 : -1}]
    set xe [expr {$x + $sgn * ($w / 2.0 + 0.6)}]
    set xf [expr {$TX($B) + $sgn * [wk $B $yb] / 2.0}]
    hw metal5 $yb [expr {$x + $sgn * $w / 2.0}] $xf $sb
    # the strap's squares, as a length at width sb
    set len [expr {abs($TX($B) - $xe)}]
    if {[lsearch {g1 g2} $B] >= 0} {
        # a gate's strap is CSWG tall from the plate to 1 um short of the NIC row's edge, on the
        # side of its track away from the row's other gate track (both straps the same size)
        lassign [lindex $::ROWS [lsearch -index 0 -real $::ROWS $::yNIC]] r0 r1 rh
        set xw [expr {-$sgn * ($rh + 1.0)}]
        if {$sgn * ($xw - $xe) > 2.0} {
            set up [expr {$yb >= max($::ROWTRK(NIC,g1), $::ROWTRK(NIC,g2)) - 1e-6}]
            set ya [expr {$up ? $yb + $sb / 2.0 - $CSWG : $yb - $sb / 2.0}]
            rect metal5 [expr {min($xe, $xw)}] $ya [expr {max($xe, $xw)}] [expr {$ya + $CSWG}]
            if {$ya < $r0 || $ya + $CSWG > $r1 + $::ROWGAP} { puts stderr "error: $inst's wide strap leaves the NIC row's height" }
            set len [expr {abs($TX($B) - $xw) + abs($xw - $xe) * $sb / $CSWG}]
        }
    }
    if {$w < 4.0 && [isarr $B]} {
        # a small plate (CL): a PADH tall Metal5 pad over the trunk for the via4 array
        set pw [expr {[wk $B $yb] + 1.0}]
        rect metal5 [expr {$TX($B) - $pw / 2.0}] [expr {$yb - $PADH / 2.0}] [expr {$TX($B) + $pw / 2.0}] [expr {$yb + $PADH / 2.0}]
        set c [stack $B $TX($B) $yb $PADH 0]
        lappend CAPY($B) [list $yb [expr {$PADH / 2.0}] [wk $B $yb]]
    } else {
        set c [stack $B $TX($B) $yb $sb 0]
        lappend CAPY($B) [list $yb [expr {$sb / 2.0}] [wk $B $yb]]
    }
    set CAPS($inst,B) [list $B $len $sb [lindex $c 0]]
    # top plate: TopMetal1 strap out over the plate edge to the trunk, TopVia1 array, Metal5, via4
    set st [expr {[isarr $T] ? $CSW : 1.8}]
    set sgn [expr {$TX($T) > $x ? 1 : -1}]
    set xe [expr {$x + $sgn * ($w / 2.0 - 1.0)}]
    # a small plate (CL): the strap starts at the plate's far edge (its TopMetal1 sits 0.2 inside
    # the MIM) and is no wider than the plate's TopMetal1, else strap and plate leave a notch
    # narrower than TopMetal1's 1.64 um width rule
    if {$w < 4.0} {
        set xe [expr {$x - $sgn * ($w / 2.0 - 0.2)}]
        set st [expr {min($st, $l - 0.4)}]
    }
    hw metal6 $yt $xe [expr {$TX($T) + $sgn * 1.2}] $st
    if {$w < 4.0 && [isarr $T]} {
        # the narrow strap ends in a PADH tall pad over the trunk: a TopVia1 and a via4 array
        # of the pad's size (a 2 um pad held 2 TopVia1 cuts)
        set pw [expr {max([wk $T $yt] + 1.0, $CSW)}]
        rect metal6 [expr {$TX($T) - $pw / 2.0}] [expr {$yt - $PADH / 2.0}] [expr {$TX($T) + $pw / 2.0}] [expr {$yt + $PADH / 2.0}]
        set c [stack $T $TX($T) $yt $PADH 1 $pw]
        set sh $PADH
    } else {
        set c [stack $T $TX($T) $yt $st 1]
        set sh $st
    }
    lappend CAPY($T) [list $yt [expr {$sh / 2.0}] [wk $T $yt]]
    set CAPS($inst,T) [list $T [expr {abs($TX($T) - $xe)}] $st [lindex $c 0] [lindex $c 1]]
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
    foreach n [array names TX] {
        set w [expr {[info exists ::WK($n)] ? $::WK($n) : $::KW}]
        set h [expr {max($h, abs($TX($n)) + $w / 2.0 + 1.0)}]
    }
    return $h
}

# Cc1 (inn over g1) left of the NIC row and the sinks, Cc2 (inp over g2) its mirror on the right,
# their tops just above the NIC row's gate tracks (below the wide P1 row). Each bottom-plate strap
# (Metal5) runs at its gate track's height, straight onto the gate's trunk and track; the
# top-plate strap (TopMetal1) runs over it, to the port's trunk inside (the gate's strap ends at
# the gate's trunk, outside the port's): every strap's neighbour is its own Cc's other plate.
set yg1 $ROWTRK(NIC,g1) ; set yg2 $ROWTRK(NIC,g2)
set hc [expr {($CC_L + 1.2) / 2.0}]
set yCc [expr {max($yg1, $yg2) + $CSW / 2.0 + 0.5 - $hc}]
set xCc [expr {-([halfw [expr {$yCc - $hc + 1.0}] [expr {$yCc + $hc - 1.0}]] + 2.0 + ($CC_W + 1.2) / 2.0)}]
if {$CC_L + 1.2 < abs($yg1 - $yg2) + $CSW + 0.5} { puts stderr "error: Cc is too short for its straps" }
set WSPAN(g1) [list $yg1 $yg1] ; set WSPAN(g2) [list $yg2 $yg2]
set WSPAN(inn) [list [expr {min($yg1, $ROWTRK(NIC,inn))}] [expr {max($yg1, $ROWTRK(NIC,inn))}]]
set WSPAN(inp) [list [expr {min($yg2, $ROWTRK(NIC,inp))}] [expr {max($yg2, $ROWTRK(NIC,inp))}]]
cap XCc1 $CC_W $CC_L $xCc $yCc
cap XCc2 $CC_W $CC_L [expr {-$xCc}] $yCc
capstrap XCc1 $xCc $yCc $CC_W $CC_L inn g1 $yg1 $yg1
capstrap XCc2 [expr {-$xCc}] $yCc $CC_W $CC_L inp g2 $yg2 $yg2

# CL (sp over sn) between the cascode row and the NIC row (its height set with the rows), between
# the sp and sn trunks; its straps leave on opposite sides, at its centre's height
if {$CL_W / 2.0 + 0.6 + 0.4 + 1.0 > $TX(sn) + 1e-6} { puts stderr "error: CL is wider than the gap between the sp and sn trunks" }
cap XCL $CL_W $CL_L 0 $yCLc
capstrap XCL 0 $yCLc $CL_W $CL_L sp sn $yCLc $yCLc
# CL's wings: each trunk widened inwards, towards CL, to CLI from x = 0 (sp's from CL's pad up
# to sp's NIC-row track, where it meets sp's junction bar; sn's up to 0.6 um below that bar), and
# CL's pads on them widened with it (more via4 and TopVia1 cuts): the source paths' trunks and
# via stacks were most of what the kit's high-end values put between M1's sources and CL
set CLI [expr {$CL_W / 2.0 + 0.6 + 0.7}]
foreach {n sgn top} {sp -1 1 sn 1 0} {
    set kt [expr {[wk $n] / 2.0}]
    set xin [expr {$TX($n) - $sgn * $kt}]
    set xi [expr {$sgn * $CLI}]
    set ys [expr {$ROWTRK(NIC,sp) - ($n eq "sp" ? 0 : $WT(sp) / 2.0 + 0.6)}]
    set yb [expr {$yCLc - $PADH / 2.0}]
    rect metal4 [expr {min($xi, $xin)}] $yb [expr {max($xi, $xin)}] $ys
    set CLW($n,w) [expr {abs($xin - $xi)}] ; set CLW($n,y) $ys
    set xo [expr {$TX($n) + $sgn * ($kt + 0.5)}]
    rect metal5 [expr {min($xi, $xo)}] $yb [expr {max($xi, $xo)}] [expr {$yb + $PADH}]
    # 0.25 um more between this array and the trunk's own (stack above)
    set a [expr {$xin - $sgn * 0.25}]
    set CLW($n,c4) [cuts 4 [expr {min($a, $xi)}] $yb [expr {max($a, $xi)}] [expr {$yb + $PADH}]]
    set CLW($n,t1) 0
    if {$top} {
        rect metal6 [expr {min($xi, $xo)}] $yb [expr {max($xi, $xo)}] [expr {$yb + $PADH}]
        # TopVia1 centres 0.63 inside the pad's inner edge, and 0.45 um clear of the trunk's own
        # array (its centres within 1.37 of the trunk's centre)
        set a [expr {$TX($n) - $sgn * (1.37 + 0.21 + 0.45 + 0.21)}]
        set b [expr {$xi + $sgn * 0.63}]
        set CLW($n,t1) [cuts 5 [expr {min($a, $b)}] [expr {$yb + 0.63}] [expr {max($a, $b)}] [expr {$yb + $PADH - 0.63}] 0 0]
    }
}

# CMFB capacitor (ccz over pgo) left of the upper rows, its top level with the top row, and clear
# of Cc1
set hm [expr {($CCM_L + 1.2) / 2.0}]
set yCm [expr {$yTop - $hm}]
set xCm [expr {-([halfw [expr {$yCm - $hm}] [expr {$yCm + $hm}]] + 2.0 + ($CCM_W + 1.2) / 2.0)}]
if {$yCm - $hm < $yCc + $hc + 2.0} { set xCm [expr {min($xCm, $xCc - ($CC_W + 1.2) / 2.0 - ($CCM_W + 1.2) / 2.0 - 2.0)}] }
cap XCcm $CCM_W $CCM_L $xCm $yCm
capstrap XCcm $xCm $yCm $CCM_W $CCM_L ccz pgo [expr {$yCm + 0.25 * $CCM_L}] [expr {$yCm - 0.25 * $CCM_L}]

# ---------------------------------------------------------------- trunks (Metal4) and ports
# each trunk runs between its outermost tracks and straps, KW wide, and wide (its WK) at each
# junction in a signal row and along WSPAN; a via3 array wherever a track crosses it (for the NIC
# row's signal tracks, BARN, the junction bar below takes that array instead)
set BARN {g1 g2 inp inn sp sn}
set M4R {}
proc m4 {n x y1 y2 w} {
    vw metal4 $x $y1 $y2 $w
    lappend ::M4R [list $n [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]]
}
foreach n [lsort -unique [concat [array names TRK] [array names CAPY]]] {
    if {$n eq "" || ![info exists TX($n)]} continue
    set js {}
    if {[info exists TRK($n)]} { set js $TRK($n) }
    set ja $js
    if {[info exists CAPY($n)]} { set ja [concat $ja $CAPY($n)] }
    set lo 1e9 ; set hi -1e9
    foreach j $ja {
        lassign $j yy hh
        set lo [expr {min($lo, $yy - $hh - 0.1)}] ; set hi [expr {max($hi, $yy + $hh + 0.1)}]
    }
    set xs [list $TX($n)]
    if {[info exists TX2($n)]} { lappend xs $TX2($n) }
    foreach xt $xs {
        set w0 [expr {[lsearch {sp sn} $n] >= 0 ? [wk $n] : $KW}]
        m4 $n $xt $lo $hi $w0
        if {[info exists WSPAN($n)]} {
            lassign $WSPAN($n) a b
            m4 $n $xt $a $b [wk $n $a]
        }
        foreach j $ja {
            lassign $j yy hh kw
            if {$kw > $w0} { m4 $n $xt [expr {$yy - $hh - 0.1}] [expr {$yy + $hh + 0.1}] $kw }
        }
        foreach j $js {
            lassign $j yy hh kw
            if {[lsearch $BARN $n] >= 0 && abs($yy - $ROWTRK(NIC,$n)) < 1e-6} continue
            set k [expr {$kw / 2.0}]
            set C3($n,$yy) [cuts 3 [expr {$xt - $k}] [expr {$yy - $hh}] [expr {$xt + $k}] [expr {$yy + $hh}]]
        }
    }
}
# Junction bars (design review RV12): where a signal net's NIC-row track meets its trunk, a Metal4
# bar runs along the track from the trunk, both ways, to 0.6 um short of the next Metal4 of another
# net (or the track's end), with a via3 array all along it: the one array at the trunk (6 to 16
# cuts) was most of the port and source paths' resistance at the kit's high-end 20 ohm a cut.
# Under a gate's Cc strap (Metal5, at the gate track's height) the bar takes a via4 array as well.
set ROW NIC
foreach n $BARN {
    set yy $ROWTRK(NIC,$n) ; set h [expr {[wt $n] / 2.0}]
    set xt $TX($n) ; set k [expr {[jw $n] / 2.0}]
    lassign $TRKX($n,$yy) xl xr
    set xl [expr {$xl + 0.2}] ; set xr [expr {$xr - 0.2}]
    foreach r $M4R {
        lassign $r m x1 y1 x2 y2
        if {$m eq $n || $y2 < $yy - $h - 0.6 || $y1 > $yy + $h + 0.6} continue
        if {$x2 <= $xt} { set xl [expr {max($xl, $x2 + 0.6)}] } elseif {$x1 >= $xt} { set xr [expr {min($xr, $x1 - 0.6)}] }
    }
    set xl [expr {min($xl, $xt - $k)}] ; set xr [expr {max($xr, $xt + $k)}]
    rect metal4 $xl [expr {$yy - $h}] $xr [expr {$yy + $h}]
    lappend M4R [list $n $xl [expr {$yy - $h}] $xr [expr {$yy + $h}]]
    set C3($n,$yy) [cuts 3 $xl [expr {$yy - $h}] $xr [expr {$yy + $h}]]
    set BAR($n) [list $xl $xr]
    set C4X($n) 0
    if {[lsearch {g1 g2} $n] >= 0} {
        # the Cc strap covers the bar on the Cc's side of the trunk (the trunk's own via4 array
        # sits at the trunk: 0.25 um more between the two arrays)
        set kk [expr {[wk $n $yy] / 2.0}]
        if {$xt < 0} { set a $xl ; set b [expr {$xt - $kk - 0.25}] } else { set a [expr {$xt + $kk + 0.25}] ; set b $xr }
        if {$b - $a > 0.3} { set C4X($n) [cuts 4 $a [expr {$yy - $h}] $b [expr {$yy + $h}]] }
    }
}
set ROW ""

# the ports of core, in the subcircuit's order, labelled on their trunks at their lowest track
set ports {inp inn vgt vbn vbc vcm vbp vbota trp trn en vdd vss pgo pgi preb}
set idx 1
proc lowest {n} { return [lindex [lsort -real -index 0 $::TRK($n)] 0 0] }
foreach n $ports {
    if {![info exists TRK($n)]} { puts stderr "error: port $n has no wire" ; continue }
    set yy [lowest $n]
    box values [g [expr {$TX($n)-0.2}]] [g [expr {$yy-0.2}]] [g [expr {$TX($n)+0.2}]] [g [expr {$yy+0.2}]]
    label $n c metal4
    port make $idx
    port use [expr {$n eq "vdd" ? "power" : $n eq "vss" ? "ground" : "signal"}]
    port class bidirectional
    incr idx
}

# the core-level nets that benches probe (nic's sp, sn, g1, g2), labelled on their trunks too
foreach n {sp sn g1 g2} {
    set yy [lowest $n]
    box values [g [expr {$TX($n)-0.2}]] [g [expr {$yy-0.2}]] [g [expr {$TX($n)+0.2}]] [g [expr {$yy+0.2}]]
    label $n c metal4
}

# ---------------------------------------------------------------- the drawn path table
# One line per segment of each NIC path, from the numbers drawn above (the drawn path table: path,
# terminal, layer, squares = length / width for a wire, cuts in parallel for a cut array).
set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/core_magic.gds"}]
file mkdir [file dirname $out]
set ROW NIC   ;# the widths below are those drawn in the NIC row
set pf [open [file join [file dirname $out] core_paths.txt] w]
proc row {path term layer sq n} { puts $::pf [format "%-6s  %-6s  %-9s  %8.3f  %5d" $path $term $layer $sq $n] }
proc note {s} { puts $::pf "# $s" }
# a track fed at its trunk (xt) and tapped at xa and xb: two branches in parallel, written as the
# squares of the equivalent series track (exact where the branches beyond the taps are equal)
proc parsq {xt xa xb w} {
    set a [expr {abs($xt - $xa) / $w}] ; set b [expr {abs($xt - $xb) / $w}]
    if {$a + $b == 0} { return 0 }
    return [expr {$a * $b / ($a + $b)}]
}
# the strips of net n in units us: {count via1-cuts via2-cuts riser-squares/strip centroid-x per unit}
proc stripsum {us n} {
    global UNIT RISE
    set ns 0 ; set c1 0 ; set c2 0 ; set rsq 0.0 ; set cx {}
    foreach u $us {
        set sx 0.0 ; set k 0
        foreach s $UNIT($u,strips) {
            lassign $s kk net xs nv
            if {$net ne $n} continue
            incr ns ; incr c1 $nv ; incr k ; set sx [expr {$sx + $xs}]
        }
        lappend cx [expr {$k ? $sx / $k : [lindex $UNIT($u) 0]}]
    }
    return [list $ns $c1 $cx]
}
puts $pf "# Vescel core: the drawn NIC paths, written by layout/core.tcl from its own drawing (make layout)."
puts $pf "# M1/M2 drawn as $M1_DEV, [expr {$M1_NF}] fingers of [format %.3g [expr {double($M1_W) / $M1_NF}]] um (two units each)."
puts $pf "# Squares = length / width along the current (wires); cuts = cuts in parallel (arrays). Where a"
puts $pf "# path runs in parallel branches (a track fed at its trunk and tapped on both sides, two units,"
puts $pf "# many strips), the squares are those of the equivalent series path, as each line's note says."
puts $pf "# path  terminal  layer      squares  cuts"

# the gates: Cc's bottom-plate strap (Metal5), its via4 array onto the trunk, the via3 array onto
# the gate track (no Metal4 between: the strap runs at the track's height), the track to the two
# units' taps, each tap's via2 array, riser, via1 array, and the Metal1 strap along the fingers
foreach {path term cc dev units} {g1 M1.g XCc1 M1 {XM1a XM1b} g2 M2.g XCc2 M2 {XM2a XM2b}} {
    lassign $CAPS($cc,B) net len sw c4
    set yt $ROWTRK(NIC,$path)
    set xt $TX($path)
    lassign $UNIT([lindex $units 0],gate) xa c1a sla gsh
    lassign $UNIT([lindex $units 1],gate) xb c1b slb
    set ra {} ; set rb {}
    foreach r $RISE(NIC,$path) {
        lassign $r xs len2 c2 w
        if {abs($xs - $xa) < 1e-3} { set ra $r } elseif {abs($xs - $xb) < 1e-3} { set rb $r }
    }
    lassign $ra - la c2a wa ; lassign $rb - lb c2b wb
    lassign [lindex $UNIT([lindex $units 0])] xc nf wf l p
    note "$path: Cc's bottom plate to $dev's gate contacts ($cc strap, trunk x [g $xt], taps at x [g $xa] and [g $xb])"
    row $path $term Metal5 [expr {$len / $sw}] 0
    note "Via4: the array at the trunk and the one on the junction bar under the strap"
    row $path $term Via4 0 [expr {$c4 + $C4X($path)}]
    note "Via3: the junction bar's array (x [g [lindex $BAR($path) 0]] to [g [lindex $BAR($path) 1]])"
    row $path $term Via3 0 $C3($path,$yt)
    note "Metal3: the track alone (the bar's Metal4 beside it not counted) from the trunk to the two taps, [format %.2f [expr {abs($xt-$xa)}]] and [format %.2f [expr {abs($xt-$xb)}]] um at [wt $path] um, in parallel"
    row $path $term Metal3 [parsq $xt $xa $xb [wt $path]] 0
    row $path $term Via2 0 [expr {$c2a + $c2b}]
    note "Metal2: the two taps' risers ([format %.2f $la] um at $wa um each) in parallel"
    row $path $term Metal2 [expr {($la / $wa + $lb / $wb) / 4.0}] 0
    row $path $term Via1 0 [expr {$c1a + $c1b}]
    note "Metal1: each unit's gate strap ($gsh um) from its pad to the last finger ([format %.2f $sla] um), every finger drawing"
    note "the same current, so a third of its length counts; the two units in parallel"
    row $path $term Metal1 [expr {(($sla / $gsh) / 3.0 + ($slb / $gsh) / 3.0) / 4.0}] 0
    note "GatPoly and the gate contacts (Cont, one a finger end, $nf fingers a unit, contacted at both ends):"
    note "in the RF model (rfmode = 1: rshg, rgo, ngcon = 2), so not rows here"
}

# the drains: from the core's pin (the label on the port's trunk at the NIC row's track) through
# the via3 array, the track to both units' drain strips, and each strip's via2, riser and via1
foreach {path term dev units} {inp M1.d M1 {XM1a XM1b} inn M2.d M2 {XM2a XM2b}} {
    set yt $ROWTRK(NIC,$path)
    set xt $TX($path)
    lassign [stripsum $units $path] ns c1 cx
    set c2 0 ; set rsq 0.0
    foreach r $RISE(NIC,$path) {
        lassign $r xs len2 c w
        incr c2 $c ; set rsq [expr {$rsq + 1.0 / ($len2 / $w)}]
    }
    lassign [lindex $UNIT([lindex $units 0])] xc nf wf l p
    note "$path: the pin (trunk x [g $xt], NIC row track) to $dev's drain contacts, $ns strips"
    note "Via3: the junction bar's array (x [g [lindex $BAR($path) 0]] to [g [lindex $BAR($path) 1]])"
    row $path $term Via3 0 $C3($path,$yt)
    note "Metal3: the track alone (the bar's Metal4 beside it not counted) from the trunk to each unit's strips (their centroids, x [g [lindex $cx 0]] and [g [lindex $cx 1]]), in parallel"
    row $path $term Metal3 [parsq $xt [lindex $cx 0] [lindex $cx 1] [wt $path]] 0
    row $path $term Via2 0 $c2
    note "Metal2: the $ns strips' risers in parallel"
    row $path $term Metal2 [expr {1.0 / $rsq}] 0
    row $path $term Via1 0 $c1
    set mw 0.26 ; set ml [expr {$wf - 0.14}]
    note "Metal1: each strip ($mw um wide, [format %.2f $ml] um long) fed at one end and drawing along its length: a third counts"
    row $path $term Metal1 [expr {($ml / $mw) / 3.0 / $ns}] 0
    set nc [expr {1 + int(floor(($wf - 0.3) / 0.34 + 1e-6))}]
    row $path $term Cont 0 [expr {$ns * $nc}]
}

# the sources: from M1's source contacts through each strip's via1, riser and via2, the track to
# the trunk, and the trunk down to CL's plate strap (the cascodes' track meets it on the way)
foreach {path term dev units} {sp M1.s M1 {XM1a XM1b} sn M2.s M2 {XM2a XM2b}} {
    set yt $ROWTRK(NIC,$path)
    set xt $TX($path)
    lassign [stripsum $units $path] ns c1 cx
    set c2 0 ; set rsq 0.0
    foreach r $RISE(NIC,$path) {
        lassign $r xs len2 c w
        incr c2 $c ; set rsq [expr {$rsq + 1.0 / ($len2 / $w)}]
        set rl $len2
    }
    lassign [lindex $UNIT([lindex $units 0])] xc nf wf l p
    set nc [expr {1 + int(floor(($wf - 0.3) / 0.34 + 1e-6))}]
    set mw 0.26 ; set ml [expr {$wf - 0.14}]
    note "$path: $dev's source contacts ($ns strips) to CL's [expr {$path eq "sp" ? "top" : "bottom"}] plate"
    row $path $term Cont 0 [expr {$ns * $nc}]
    note "Metal1: each strip fed at one end and drawing along its length: a third counts; the strips in parallel"
    row $path $term Metal1 [expr {($ml / $mw) / 3.0 / $ns}] 0
    row $path $term Via1 0 $c1
    note "Metal2: the $ns strips' risers ([format %.2f $rl] um at 0.2 um) in parallel"
    row $path $term Metal2 [expr {1.0 / $rsq}] 0
    row $path $term Via2 0 $c2
    note "Metal3: the track from each unit's strips (centroids x [g [lindex $cx 0]] and [g [lindex $cx 1]]) to the trunk, in parallel"
    row $path $term Metal3 [parsq $xt [lindex $cx 0] [lindex $cx 1] [wt $path]] 0
    note "Via3: the junction bar's array (x [g [lindex $BAR($path) 0]] to [g [lindex $BAR($path) 1]]); the Metal3 above is the track alone"
    row $path $term Via3 0 $C3($path,$yt)
    if {$path eq "sp"} { lassign $CAPS(XCL,T) net len sw c4 t1 } else { lassign $CAPS(XCL,B) net len sw c4 ; set t1 0 }
    set ycl $yCLc
    set w2 [expr {[wk $path] + $CLW($path,w)}] ; set l2 [expr {min($yt, $CLW($path,y)) - $ycl}]
    note "Metal4: the trunk from the NIC row's track down to CL's strap ([format %.2f [expr {$yt - $ycl}]] um at [wk $path] um, of which"
    note "[format %.2f $l2] um with its wing at [format %.2f $w2] um); the cascodes' track meets it [format %.2f [expr {$yt - $ROWTRK(MC,$path)}]] um below"
    row $path $term Metal4 [expr {($yt - $ycl - $l2) / [wk $path] + $l2 / $w2}] 0
    note "Via4 (and TopVia1): CL's pad on the trunk and on its wing"
    row $path $term Via4 0 [expr {$c4 + $CLW($path,c4)}]
    set t1 [expr {$t1 + $CLW($path,t1)}]
    if {$path eq "sp"} {
        row $path $term TopVia1 0 $t1
        row $path $term TopMetal1 [expr {$len / $sw}] 0
    } else {
        row $path $term Metal5 [expr {$len / $sw}] 0
    }
}
close $pf

# ---------------------------------------------------------------- output
select top cell
if {[info exists env(CORE_DRC)]} {
    drc check
    drc catchup
    puts "MAGIC_DRC [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC $why : [llength $boxes] [lrange $boxes 0 3]" }
}
gds write $out
quit -noprompt
