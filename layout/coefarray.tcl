# coefarray: the coefficient array (src/coefarray.spice), drawn from the kit's Magic generators.
# Generates build/layout/coefarray.gds (or $COEFARRAY_GDS). Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/coefarray.tcl
#
# Floorplan, bottom to top (x: the eight unit columns between a dummy column on each side):
#   pins      every gate, VIN, BE, BO, VCM, VSS and Y0..Y3 along the bottom edge
#   A row     AT/AV of every section and the parity mux, their lines (T0..T6, VCM, BE, BO)
#   A bus     one Metal4 track a bottom-plate net (A of each tap section, Y of each CF section)
#   X band    TopMetal1 tracks that join CF's top plates (X) of row 0
#   rows 0..3, a narrow dummy row
#   strip     the B switches (BV, BT, BS) of every tap section, their lines, and the B lanes
#   a narrow dummy row, rows 4..7, the X band of row 7
# A full dummy ring surrounds the 8 x 8 units, and the strip's edges get narrow dummies, so that
# every unit sees MIM at the same spacing on all four sides.
#
# Placement (common centroid): every section of 2 or more units is point-symmetric about the
# array's centre, except the 2-unit sections of columns 3 and 4, which are mirrored about the
# horizontal axis half a pitch from the centre, so that their two halves meet at one place in the
# strip without a lane. CF, whose plate parasitics carry no charge (X sits on VCM in the reads and
# on the summing node in S, Y on VOCM or the summer's output), takes the outer rows, where routes
# are longest; the 4-unit tap sections are vertical pairs in rows 1-2 and 5-6 (one pair each side
# of the centre) or a square about the centre; single units sit against the strip.
#
# Plate B of a tap section floats between its read and S, so its route must stay short and see
# only static nodes (VCM, VSS, other B plates): its capacitance to ground weighs a negative tap
# (DR-9), its coupling to SUMN lightens a positive one, its coupling to a tap node mixes taps.
# Its route: a TopMetal2 stub over its own unit, a TopMetal2 spine in the gap between columns to
# the strip, a bare Metal5 lane where its units lie in two columns, and a drop into its switches.
# Plate A (bottom, Metal5) routes underneath the units on Metal3, screened from every B by the
# plates themselves, to the A row. The tap nodes and VCM reach the strip by risers under the left
# dummy column; SUMN leaves on the right.

crashbackups stop
drc off
snap internal
set out [expr {[info exists env(COEFARRAY_GDS)] ? $env(COEFARRAY_GDS) : "build/layout/coefarray.gds"}]

# ---------------------------------------------------------------- geometry helpers
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc E {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    erase $layer
}
# single cuts centred on (x, y), with 0.05 um of metal round them
proc V1 {x y} { R via1 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1]
    R m1 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15]
    R m2 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15] }
proc V2 {x y} { R via2 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1]
    R m2 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15]
    R m3 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15] }
proc V3 {x y} { R via3 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1]
    R m3 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15]
    R m4 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15] }
proc V4 {x y} { R via4 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1]
    R m4 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15]
    R m5 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15] }
# TopVia1 (Metal5 - TopMetal1): 0.42 cut, Metal5 0.1 round it, TopMetal1 0.42 round it
proc V5 {x y} { R via5 [expr $x-0.31] [expr $y-0.31] [expr $x+0.31] [expr $y+0.31]
    R m6 [expr $x-0.63] [expr $y-0.63] [expr $x+0.63] [expr $y+0.63] }
# TopVia2 (TopMetal1 - TopMetal2): 0.9 cut, 0.5 of both metals round it
proc V6 {x y} { R via6 [expr $x-0.95] [expr $y-0.95] [expr $x+0.95] [expr $y+0.95] }
# a lone pad between two stacked cuts, 0.3 x 0.5 um (the minimum area is 0.144 um2)
proc PADV {layer x y} { R $layer [expr $x-0.15] [expr $y-0.25] [expr $x+0.15] [expr $y+0.25] }
# a stack from Metal3 up to TopMetal2 at one point (a plate B drop)
proc STACK36 {x y} { V3 $x $y; PADV m4 $x $y; V4 $x $y; V5 $x $y; V6 $x $y }
proc PIN {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    port make
}
proc lmin {l} { tcl::mathfunc::min {*}$l }
proc lmax {l} { tcl::mathfunc::max {*}$l }

# ---------------------------------------------------------------- devices from the kit
# Cu: cap_cmim 25.82 um square (Metal5 27.02). Its top-plate contact covers 15% of the plate's
# width (ccov 15: a TopMetal1 pad 3.8 x 25.4 um in the middle): a full pad's edges put 3.6 fF of
# B on the substrate (0.36%, Magic's extraction of a lone unit) and face the pads of the units
# above and below across 3.6 um; this pad gives 2.2 fF (2.1 at 10%), and a seventh of the facing
# edge. The dummies use the same unit. The narrow dummy is 4 um of MIM, enough to give the units next to
# the strip the same near neighbour as every other unit.
set UNIT [magic::gencell_makecell sg13g2::cap_cmim w 25.82 l 25.82 ccov 15]
set NARROW [magic::gencell_makecell sg13g2::cap_cmim w 25.82 l 4.0 ccov 15]
# NMOS switches as the schematic sizes them, gate contact at the bottom only and on Metal1 only
# (the generator's Metal2 gate pad sits 0.12 um from the drain strip of a 0.5 um device)
foreach w {0.5 0.8 1 1.6 2 3.2 4} {
    set NMOS([format %g $w]) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l 0.13 topc 0 botc 1 viagate 0]
}
load coefarray -force
select top cell

set M5H 13.51     ;# half the unit's Metal5 plate
set PADH 12.71    ;# half its TopMetal1 pad's height
set PADW 1.9      ;# half its width
set NM5H 2.6      ;# half the narrow dummy's Metal5 height

# ---------------------------------------------------------------- the placement map
# Rows 7 (top) to 0, columns 0..7. "ki" is tap k, section i (0: 1 Cu, 1: 2 Cu, 2: 4 Cu); Fj is
# CF's section j (2^j units). Tap 3 (7 in the default programme) has the square about the centre
# and the 2-unit pair next to it.
set MAP {
    {F3 F3 F2 F1 F0 F2 F3 F3}
    {62 52 42 01 61 22 12 02}
    {62 52 42 11 51 22 12 02}
    {30 10 32 31 21 32 41 60}
    {20 41 32 31 21 32 50 40}
    {02 12 22 11 51 42 52 62}
    {02 12 22 01 61 42 52 62}
    {F3 F3 F2 00 F1 F2 F3 F3}
}
proc sec {r c} { lindex $::MAP [expr {7 - $r}] $c }
proc is_cf {s} { string match F* $s }
proc nunits {s} { expr {1 << [string index $s 1]} }
proc anet {s} { if {[is_cf $s]} { return "Y[string index $s 1]" } ; return "A$s" }
set SECTIONS {00 01 02 10 11 12 20 21 22 30 31 32 40 41 42 50 51 52 60 61 62}
set CFS {F0 F1 F2 F3}

# ---------------------------------------------------------------- x positions
# Columns: pitch 38 um, so that the 12.6 um gap between pads holds three B spines 4 um apart,
# each 2.3 um from the pads. Rows: pitch 29 um (2 um between plates, 3.6 um between pads).
set PX 38.0
set PY 29.0
set X0 20.0
proc xc {g} { expr {$::X0 + ($g + 1) * $::PX} }
proc xch {g} { expr {[xc $g] + $::PX / 2.0} }    ;# the gap right of column g

# Spines. Every unit of a tap section that is not the far half of a vertical pair sends its B to
# a slot of the gap on its right (S0, alone in row 0, the gap on its left). In a gap a farther
# unit takes a slot further right, so that no stub crosses a spine.
proc spine_slot {r c} {
    set s [sec $r $c]
    if {$s eq "00"} { return [list 2 4.0] }
    if {$c == 3 || $c == 4} {
        return [list $c [dict get {1 4.0 2 0.0 3 -4.0 4 -4.0 5 0.0 6 4.0} $r]]
    }
    if {$r == 3 || $r == 4} { return [list $c -4.0] }
    if {$r == 2} { return [list $c [expr {$c == 2 ? 0.0 : 4.0}]] }
    if {$r == 5} { return [list $c 0.0] }
    error "unit ($r, $c) has no spine"
}
proc far_half {r c} { expr {[string index [sec $r $c] 1] == 2 && ($r == 1 || $r == 6)} }
set LANE_X [dict create]                        ;# section -> x of each connection to its lane
set SPINES {}                                   ;# {section r c x_slot}
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set s [sec $r $c]
        if {[is_cf $s] || [far_half $r $c]} continue
        lassign [spine_slot $r $c] g off
        set xs [expr {[xch $g] + $off}]
        lappend SPINES [list $s $r $c $xs]
        if {[lsearch -exact [expr {[dict exists $LANE_X $s] ? [dict get $LANE_X $s] : {}}] $xs] < 0} {
            dict lappend LANE_X $s $xs
        }
    }
}
# B cells sit in the column zones (three at most to a column, x = column + -8.0, -1.7, 4.6),
# each where its lane is shortest: between its spines.
set FREE {}
for {set g 0} {$g <= 7} {incr g} { foreach k {-8.0 -1.7 4.6} { lappend FREE [expr {[xc $g] + $k}] } }
lappend FREE [expr {[xc 8] - 8.0}]
set CELL_X [dict create]
foreach s $SECTIONS {
    set xs [dict get $LANE_X $s]
    set m [expr {([lmin $xs] + [lmax $xs]) / 2.0}]
    set best ""
    foreach x $FREE { if {$best eq "" || abs($x - $m) < abs($best - $m)} { set best $x } }
    set FREE [lsearch -all -inline -not -exact $FREE $best]
    dict set CELL_X $s $best
    dict lappend LANE_X $s $best
}
# Lane tracks. Lanes that don't overlap (4 um apart at least) share a track. Where a spine from
# below and one from above meet at the same x for two sections, the lower one's track lies at
# least three tracks under the upper one's, so that their TopMetal2 and their pads clear.
set BELOW_ABOVE {}                              ;# {lower upper}
foreach a $SPINES {
    foreach b $SPINES {
        lassign $a sa ra ca xa
        lassign $b sb rb cb xb
        if {$xa == $xb && $sa ne $sb && $ra <= 3 && $rb >= 4} { lappend BELOW_ABOVE [list $sa $sb] }
    }
}
set BELOW_ABOVE [lsort -unique $BELOW_ABOVE]
# constrained lanes first, each after every lane that must lie under it
set ORDER {}
set pending {}
foreach p $BELOW_ABOVE { foreach x $p { if {[lsearch $pending $x] < 0} { lappend pending $x } } }
while {[llength $pending]} {
    foreach x $pending {
        set ready 1
        foreach p $BELOW_ABOVE { if {[lindex $p 1] eq $x && [lsearch $pending [lindex $p 0]] >= 0} { set ready 0 } }
        if {$ready} break
    }
    if {!$ready} { error "lane constraints form a loop" }
    lappend ORDER $x
    set pending [lsearch -all -inline -not -exact $pending $x]
}
set rest {}
foreach s $SECTIONS {
    if {[lsearch $ORDER $s] < 0} {
        set xs [dict get $LANE_X $s]
        lappend rest [list $s [expr {[lmax $xs] - [lmin $xs]}]]
    }
}
foreach p [lsort -real -decreasing -index 1 $rest] { lappend ORDER [lindex $p 0] }
set TRACKS {}                                   ;# track -> list of {x1 x2}
foreach s $ORDER {
    set xs [dict get $LANE_X $s]
    set x1 [expr {[lmin $xs] - 2.0}]
    set x2 [expr {[lmax $xs] + 2.0}]
    set tmin 0
    foreach p $BELOW_ABOVE {
        lassign $p lo up
        if {$up eq $s && [info exists TRACK($lo)]} { set tmin [expr {max($tmin, $TRACK($lo) + 3)}] }
    }
    for {set t $tmin} {1} {incr t} {
        while {$t >= [llength $TRACKS]} { lappend TRACKS {} }
        set ok 1
        foreach iv [lindex $TRACKS $t] { if {$x1 < [lindex $iv 1] + 2.0 && [lindex $iv 0] < $x2 + 2.0} { set ok 0 } }
        if {$ok} break
    }
    lset TRACKS $t [concat [lindex $TRACKS $t] [list [list $x1 $x2]]]
    set TRACK($s) $t
}
set NTRACK [llength $TRACKS]
foreach p $BELOW_ABOVE {
    lassign $p lo up
    if {$TRACK($up) < $TRACK($lo) + 3} { error "lanes $lo and $up: no room for their spines" }
}

# ---------------------------------------------------------------- y levels, bottom up
set Y_ALINE0 2.0        ;# A-row lines: BE, BO, T0..T6, VCM at 1.2 um pitch
set Y_ADEV 17.6         ;# A-row device origin
set Y_AVSS 21.6         ;# A-row substrate tie
set Y_ABUS0 23.6        ;# A bus tracks at 0.6 um pitch
set Y_XB0 40.4          ;# bottom X band, tracks at 3.6 um pitch
set YROW(-1) 69.6
foreach r {0 1 2 3} { set YROW($r) [expr {$YROW(-1) + ($r + 1) * $PY}] }
set Y_NLO [expr {$YROW(3) + $M5H + 1.98 + $NM5H}]           ;# lower narrow dummy centre
set Y_JOG0 [expr {$Y_NLO + $NM5H + 2.3}]                     ;# gate jogs, 0.6 um pitch
set Y_BVSS [expr {$Y_JOG0 + 6.0}]                            ;# strip substrate tie
set Y_BDEV [expr {$Y_BVSS + 3.0}]                            ;# strip device origin
set Y_LINE0 [expr {$Y_BDEV + 3.7}]                           ;# SUMN, VCM, T0..T6 at 1.2 um
set Y_LANE0 [expr {$Y_LINE0 + 13.0}]                         ;# lane tracks at 4 um pitch
set LPITCH 2.5
set Y_NHI [expr {$Y_LANE0 + $LPITCH * $NTRACK + 3.6 + $NM5H}] ;# upper narrow dummy centre
set YROW(4) [expr {$Y_NHI + $NM5H + 1.98 + $M5H}]
foreach r {5 6 7 8} { set YROW($r) [expr {$YROW(4) + ($r - 4) * $PY}] }
set Y_XT0 [expr {$YROW(8) + $M5H + 4.2}]                     ;# top X band
proc yline {name} {
    set i [lsearch {SUMN VCM T0 T1 T2 T3 T4 T5 T6} $name]
    return [expr {$::Y_LINE0 + 1.2 * $i}]
}
proc yaline {name} {
    set i [lsearch {BE BO T0 T1 T2 T3 T4 T5 T6 VCM} $name]
    return [expr {$::Y_ALINE0 + 1.2 * $i}]
}
proc ylane {s} { expr {$::Y_LANE0 + $::LPITCH * $::TRACK($s)} }

# ---------------------------------------------------------------- units and dummies
proc place_unit {x y} { box values [q $x]um [q $y]um [q $x]um [q $y]um; getcell $::UNIT child 0 0 }
proc place_narrow {x y} { box values [q $x]um [q $y]um [q $x]um [q $y]um; getcell $::NARROW child 0 0 }
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} { place_unit [xc $c] $YROW($r) }
}
set DUMMIES {}
for {set g -1} {$g <= 8} {incr g} { lappend DUMMIES [list $g -1] [list $g 8] }
for {set r 0} {$r < 8} {incr r} { lappend DUMMIES [list -1 $r] [list 8 $r] }
foreach d $DUMMIES { place_unit [xc [lindex $d 0]] $YROW([lindex $d 1]) }
for {set g -1} {$g <= 8} {incr g} { place_narrow [xc $g] $Y_NLO; place_narrow [xc $g] $Y_NHI }

# ---------------------------------------------------------------- plate A: Metal3 under the units
# Each column keeps one Metal3 track a bottom-plate net, under the plates, where no B can see it.
# Nets of the upper half cross the strip (tracks at the column's left edge: Metal2 under the
# lanes and the lines, Metal4 over the switches); the rest stay in the lower half.
set Y_A_UP [expr {$Y_NHI - $NM5H - 1.0}]       ;# Metal3 -> Metal2 above the lane band
set Y_A_MID [expr {$Y_LINE0 - 1.0}]            ;# Metal2 -> Metal4 below the lines band
set Y_A_LO [expr {$Y_JOG0 - 0.6}]              ;# Metal4 -> Metal3 below the gate jogs
set ANETS {}
foreach s $SECTIONS { lappend ANETS [anet $s] }
foreach s $CFS { lappend ANETS [anet $s] }
proc ybus {net} { expr {$::Y_ABUS0 + 0.6 * [lsearch $::ANETS $net]} }
set ABUS_X [dict create]                        ;# net -> x of every connection to its bus track
proc bus_touch {net x} { dict lappend ::ABUS_X $net $x }
for {set c 0} {$c < 8} {incr c} {
    set up {}
    set lo {}
    set top [dict create]
    for {set r 7} {$r >= 0} {incr r -1} {
        set n [anet [sec $r $c]]
        if {![dict exists $top $n]} { dict set top $n $r }
        if {$r >= 4} { if {[lsearch $up $n] < 0} { lappend up $n } } elseif {[lsearch $up $n] < 0 && [lsearch $lo $n] < 0} { lappend lo $n }
    }
    if {[llength $up] > 4 || [llength $lo] > 4} { error "column $c: more than four A tracks a half" }
    set i 0
    foreach n $up { set ax($n) [expr {[xc $c] - 13.2 + 0.6 * $i}]; incr i }
    set i 0
    foreach n $lo { set ax($n) [expr {[xc $c] - 10.6 + 0.6 * $i}]; incr i }
    for {set r 0} {$r < 8} {incr r} {
        set n [anet [sec $r $c]]
        V4 $ax($n) $YROW($r)
        PADV m4 $ax($n) $YROW($r)
        V3 $ax($n) $YROW($r)
    }
    foreach n [concat $up $lo] {
        set x $ax($n)
        set ytop $YROW([dict get $top $n])
        set yb [ybus $n]
        if {[dict get $top $n] >= 4} {
            R m3 [expr $x-0.1] $Y_A_UP [expr $x+0.1] $ytop
            V2 $x $Y_A_UP
            R m2 [expr $x-0.1] $Y_A_MID [expr $x+0.1] $Y_A_UP
            V2 $x $Y_A_MID
            PADV m3 $x $Y_A_MID
            V3 $x $Y_A_MID
            R m4 [expr $x-0.1] $Y_A_LO [expr $x+0.1] $Y_A_MID
            V3 $x $Y_A_LO
            R m3 [expr $x-0.1] $yb [expr $x+0.1] $Y_A_LO
        } else {
            R m3 [expr $x-0.1] $yb [expr $x+0.1] $ytop
        }
        V3 $x $yb
        bus_touch $n $x
    }
    unset ax
}

# ---------------------------------------------------------------- plate B: stubs and spines
# The far half of a vertical pair joins its near half across the row gap on TopMetal1 (its own
# pads). Every other tap unit: a TopVia2 on its pad, a TopMetal2 stub over its own pad into the
# gap, and a spine to its lane.
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        if {![far_half $r $c]} continue
        set rn [expr {$r == 1 ? 2 : 5}]
        set y1 [expr {min($YROW($r), $YROW($rn)) + $PADH}]
        set y2 [expr {max($YROW($r), $YROW($rn)) - $PADH}]
        R m6 [expr [xc $c]-1.6] [expr $y1-0.5] [expr [xc $c]+1.6] [expr $y2+0.5]
    }
}
foreach sp $SPINES {
    lassign $sp s r c xs
    set y $YROW($r)
    if {$xs > [xc $c]} {
        set xv [expr {[xc $c] + 0.9}]
        V6 $xv $y
        R m7 [expr $xv-0.95] [expr $y-1.0] [expr $xs+1.0] [expr $y+1.0]
    } else {
        set xv [expr {[xc $c] - 0.9}]
        V6 $xv $y
        R m7 [expr $xs-1.0] [expr $y-1.0] [expr $xv+0.95] [expr $y+1.0]
    }
    set yl [ylane $s]
    if {$r <= 3} {
        R m7 [expr $xs-1.0] [expr $y-1.0] [expr $xs+1.0] [expr $yl+0.95]
    } else {
        R m7 [expr $xs-1.0] [expr $yl-0.95] [expr $xs+1.0] [expr $y+1.0]
    }
}

# ---------------------------------------------------------------- the strip: B switch cells
# A cell holds BV (B-VCM), BT (B-tap node), BS (B-SUMN), 2.1 um apart; W = 0.5 um a unit as in
# the schematic. The three drains (all B) are joined by a Metal3 bar on their own strips, where
# the B drop lands, so that B carries no more metal than it must; each source leaves its strip by
# a Metal2 jog at the top of the device and rises to its line; gates fall to the jog rows below
# the cells and, one Metal2 track each, run under the lower half to their pins on the bottom edge.
proc dev {w x y} {
    # an NMOS of the kit at origin (x, y), its gate brought down to a Metal2 stub; returns
    # {strip_top jog_bottom gate_stub_top}
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $::NMOS([format %g $w]) child 0 0
    set yc [expr {$y + 0.095}]
    set top [expr {$yc + $w / 2.0 - 0.135}]
    set gb [expr {$yc - $w / 2.0 - 0.325}]
    R m1 [expr $x-0.15] [expr $gb-0.45] [expr $x+0.15] [expr $gb+0.05]
    V1 $x [expr $gb-0.3]
    PADV m2 $x [expr $gb-0.4]
    return [list $top [expr {$top - 0.23}] [expr {$gb - 0.3}]]
}
proc djog {x jb top} { R m2 [expr $x-0.9] $jb [expr $x-0.155] $top }
proc sjog {x jb top} { R m2 [expr $x+0.155] $jb [expr $x+0.9] $top }
set GJ [dict create]                            ;# column -> gate jog rows used so far
set GATES_DOWN {}                               ;# {name x y_top}: gate lines to the bottom edge
set SUMN_XMIN 1e9
set TLINE_XMAX 0
foreach s $SECTIONS {
    set xcell [dict get $CELL_X $s]
    set g [expr {int(round(($xcell - $X0) / $PX)) - 1}]
    set w [expr {0.5 * [nunits $s]}]
    set k [string index $s 0]
    set i 0
    foreach {kind to} [list BV VCM BT T$k BS SUMN] {
        set x0 [expr {$xcell + ($i - 1) * 2.1}]
        lassign [dev $w $x0 $Y_BDEV] top jb gb
        set ybar [expr {$top - 0.1}]
        V2 [expr $x0-0.255] $ybar
        R m2 [expr $x0-0.405] [expr $ybar-0.35] [expr $x0-0.105] [expr $ybar+0.35]
        sjog $x0 $jb $top
        set yl [yline $to]
        R m2 [expr $x0+0.7] $jb [expr $x0+0.9] [expr $yl+0.15]
        V2 [expr $x0+0.8] $yl
        if {$to eq "SUMN"} { set SUMN_XMIN [expr {min($SUMN_XMIN, $x0 + 0.8)}] }
        set TLINE_XMAX [expr {max($TLINE_XMAX, $x0 + 0.8)}]
        # gate: down to its jog row, across to the column's gate zone, then down
        set j [expr {[dict exists $GJ $g] ? [dict get $GJ $g] : 0}]
        dict set GJ $g [expr {$j + 1}]
        set yj [expr {$Y_JOG0 + 0.6 * $j}]
        set xg [expr {[xc $g] + 8.2 + 0.6 * $j}]
        R m2 [expr $x0-0.1] [expr $yj-0.1] [expr $x0+0.1] $gb
        V2 $x0 $yj
        R m3 [expr min($x0,$xg)-0.15] [expr $yj-0.15] [expr max($x0,$xg)+0.15] [expr $yj+0.15]
        V2 $xg $yj
        lappend GATES_DOWN [list "$kind$s" $xg $yj]
        incr i
    }
    R m3 [expr $xcell-2.1-0.405] [expr $ybar-0.2] [expr $xcell+2.1-0.105] [expr $ybar+0.2]
    STACK36 $xcell $ybar
    R m7 [expr $xcell-1.0] [expr $ybar-0.95] [expr $xcell+1.0] [expr [ylane $s]+0.95]
}
# substrate tie under the cells (VSS)
set XSTRIP_L [expr {[xc -1] - 6.0}]
set XSTRIP_R [expr {[xc 8] + 10.0}]
box values [q $XSTRIP_L]um [q [expr $Y_BVSS-0.08]]um [q $XSTRIP_R]um [q [expr $Y_BVSS+0.08]]um
sg13g2::subconn_draw

# ---------------------------------------------------------------- the strip: lines and lanes
# Lines (Metal3, 0.4 um wide, 1.2 um apart: at 0.8 um each tap line took 84 fF from its
# neighbour): SUMN next to the cells, then VCM, then the tap nodes, so that VCM lies between SUMN
# and every tap node. A VCM plane (Metal4) lies over them, so that the B links and spines that
# cross see VCM, a static node, and neither SUMN nor a tap node. (B's coupling to SUMN is not
# harmless: after a positive read B floats while AV brings A back to VCM, and the charge its
# swing pushes into SUMN goes to the summer's parking capacitor, which S leaves behind; the tap
# loses C(B, SUMN) / C of its weight. A coupling from B to a tap node mixes the taps.)
set XRISER [expr {[xc -1] - 8.0}]               ;# first riser, under the left dummy column
proc xriser {name} { expr {$::XRISER + 1.2 * [lsearch {T0 T1 T2 T3 T4 T5 T6 VCM VSS} $name]} }
set XLINES_R [expr {$TLINE_XMAX + 2.0}]
set XSUMN_R [expr {[xc 8] + 12.0}]              ;# SUMN's pin, right of the array
foreach n {T0 T1 T2 T3 T4 T5 T6 VCM} {
    R m3 [expr [xriser $n]-0.3] [expr [yline $n]-0.2] $XLINES_R [expr [yline $n]+0.2]
    V3 [xriser $n] [yline $n]
}
R m3 [expr $SUMN_XMIN-0.3] [expr [yline SUMN]-0.2] [expr $XSUMN_R+0.3] [expr [yline SUMN]+0.2]
set XVP_L [expr {[xc 0] - 16.0}]
R m4 $XVP_L [expr [yline SUMN]-0.35] $XLINES_R [expr [yline T6]+1.2]
for {set x [expr $XVP_L + 1.0]} {$x < $XLINES_R - 1.0} {set x [expr $x + 19.0]} {
    V3 $x [yline VCM]
}

# Lanes (Metal5, 0.3 um, 4 um apart; 0.62 um only under each TopVia1) over nothing but the
# crossing A lines (Metal2): a lane's capacitance goes to the substrate and to the other lanes,
# not to SUMN or a tap node. At 2 um apart and 0.62 um wide a lane took about 0.15 fF/um.
foreach s $SECTIONS {
    set xs [dict get $LANE_X $s]
    set y [ylane $s]
    R m5 [expr [lmin $xs]-0.31] [expr $y-0.15] [expr [lmax $xs]+0.31] [expr $y+0.15]
    foreach x $xs { V5 $x $y; V6 $x $y }
}

# ---------------------------------------------------------------- the A row
# AT (A-tap node) and AV (A-VCM) of each section, W = 0.8 um a unit; the mux ME/MO (tap node to
# BE/BO), 4 um. Drains of AT/AV rise to the section's bus track; sources and gates fall to the
# lines and the pins. Cells avoid the columns' A and gate zones, where lines come down.
set AFREE {}
for {set g 0} {$g <= 7} {incr g} {
    foreach k {-7.5 -3.0 1.5 14.0 18.5} { lappend AFREE [expr {[xc $g] + $k}] }
}
proc take_afree {m} {
    set best ""
    foreach x $::AFREE { if {$best eq "" || abs($x - $m) < abs($best - $m)} { set best $x } }
    set ::AFREE [lsearch -all -inline -not -exact $::AFREE $best]
    return $best
}
set ALINE_XMAX 0
proc aline_touch {x} { set ::ALINE_XMAX [expr {max($::ALINE_XMAX, $x)}] }
foreach s $SECTIONS {
    set n [anet $s]
    set xs [dict get $ABUS_X $n]
    set L [take_afree [expr {([lmin $xs] + [lmax $xs]) / 2.0 - 2.0}]]
    set w [expr {0.8 * [nunits $s]}]
    set k [string index $s 0]
    set i 0
    foreach {kind to} [list AT T$k AV VCM] {
        set x0 [expr {$L + 0.9 + 2.1 * $i}]
        lassign [dev $w $x0 $Y_ADEV] top jb gb
        djog $x0 $jb $top
        R m2 [expr $x0-0.9] $jb [expr $x0-0.7] [expr [ybus $n]+0.15]
        V2 [expr $x0-0.8] [ybus $n]
        PADV m3 [expr $x0-0.8] [expr [ybus $n]-0.1]
        V3 [expr $x0-0.8] [ybus $n]
        bus_touch $n [expr $x0-0.8]
        sjog $x0 $jb $top
        R m2 [expr $x0+0.7] [expr [yaline $to]-0.15] [expr $x0+0.9] $top
        V2 [expr $x0+0.8] [yaline $to]
        aline_touch [expr $x0+0.8]
        lappend GATES_DOWN [list "$kind$s" $x0 $gb]
        incr i
    }
}
foreach k {1 2 3 4 5 6} {
    set L [take_afree [expr {[xc [expr $k]] - 4.0}]]
    set i 0
    foreach {kind to} {ME BE MO BO} {
        set x0 [expr {$L + 0.9 + 2.1 * $i}]
        lassign [dev 4 $x0 $Y_ADEV] top jb gb
        djog $x0 $jb $top
        R m2 [expr $x0-0.9] [expr [yaline T$k]-0.15] [expr $x0-0.7] $top
        V2 [expr $x0-0.8] [yaline T$k]
        sjog $x0 $jb $top
        R m2 [expr $x0+0.7] [expr [yaline $to]-0.15] [expr $x0+0.9] $top
        V2 [expr $x0+0.8] [yaline $to]
        aline_touch [expr $x0+0.8]
        lappend GATES_DOWN [list "$kind$k" $x0 $gb]
        incr i
    }
}
# A-row lines (Metal3), from their risers (or pins) to the last switch on them
set XPIN0 26.0
proc xpin {name} { expr {$::XPIN0 + 1.0 * [lsearch {VIN BE BO VCM VSS Y0 Y1 Y2 Y3} $name]} }
foreach n {T0 T1 T2 T3 T4 T5 T6 VCM} {
    R m3 [expr [xriser $n]-0.3] [expr [yaline $n]-0.2] [expr $ALINE_XMAX+0.3] [expr [yaline $n]+0.2]
    V3 [xriser $n] [yaline $n]
}
foreach n {BE BO} {
    R m3 [expr [xpin $n]-0.3] [expr [yaline $n]-0.2] [expr $ALINE_XMAX+0.3] [expr [yaline $n]+0.2]
}
foreach {p n} {VIN T0 BE BE BO BO VCM VCM} {
    V2 [xpin $p] [yaline $n]
    PIN $p m2 [expr [xpin $p]-0.1] 0 [expr [xpin $p]+0.1] [expr [yaline $n]+0.1]
}
# A bus tracks (Metal4); CF's Y tracks end in pins
foreach n {Y0 Y1 Y2 Y3} {
    V3 [xpin $n] [ybus $n]
    PADV m3 [xpin $n] [expr [ybus $n]-0.1]
    V2 [xpin $n] [ybus $n]
    bus_touch $n [xpin $n]
    PIN $n m2 [expr [xpin $n]-0.1] 0 [expr [xpin $n]+0.1] [ybus $n]
}
foreach n $ANETS {
    set xs [dict get $ABUS_X $n]
    R m4 [expr [lmin $xs]-0.15] [expr [ybus $n]-0.15] [expr [lmax $xs]+0.15] [expr [ybus $n]+0.15]
}
# substrate tie over the A row (VSS), its pin
box values [q [expr $XPIN0+3.0]]um [q [expr $Y_AVSS-0.08]]um [q [expr $ALINE_XMAX+4.0]]um [q [expr $Y_AVSS+0.08]]um
sg13g2::subconn_draw
R m1 [expr [xriser VSS]-0.15] [expr $Y_AVSS-0.08] [expr $XPIN0+3.5] [expr $Y_AVSS+0.08]
V1 [xpin VSS] $Y_AVSS
PIN VSS m2 [expr [xpin VSS]-0.1] 0 [expr [xpin VSS]+0.1] $Y_AVSS
# every gate line down to its pin on the bottom edge
foreach gd $GATES_DOWN {
    lassign $gd name x y
    R m2 [expr $x-0.1] 0 [expr $x+0.1] $y
    PIN $name m2 [expr $x-0.1] 0 [expr $x+0.1] 0.6
}

# ---------------------------------------------------------------- risers under the left dummy column
foreach n {T0 T1 T2 T3 T4 T5 T6 VCM} {
    R m4 [expr [xriser $n]-0.25] [expr [yaline $n]-0.15] [expr [xriser $n]+0.25] [expr [yline $n]+0.15]
}
set xv [xriser VSS]
foreach y [list $Y_AVSS $Y_BVSS] { V1 $xv $y; PADV m2 $xv $y; V2 $xv $y; PADV m3 $xv $y; V3 $xv $y }

# ---------------------------------------------------------------- dummies on VSS
# Each dummy's pad is tied to its own plate by a TopMetal1 tab and a TopVia1 outside its MIM
# (on its outer side; the narrow ones on the strip's side); the plates are joined by Metal5 and
# reach the VSS riser under the left dummy column.
proc tie {x y side} {
    # (x, y): the point of the plate's edge on the given side (n, s, e, w) where the tab leaves
    switch $side {
        s { R m6 [expr $x-0.82] [expr $y-1.4] [expr $x+0.82] [expr $y+1.3]
            R m5 [expr $x-0.5] [expr $y-1.2] [expr $x+0.5] [expr $y+0.1]
            V5 $x [expr $y-0.75] }
        n { R m6 [expr $x-0.82] [expr $y-1.3] [expr $x+0.82] [expr $y+1.4]
            R m5 [expr $x-0.5] [expr $y-0.1] [expr $x+0.5] [expr $y+1.2]
            V5 $x [expr $y+0.75] }
        w { R m6 [expr $x-1.4] [expr $y-0.82] [expr $x+$::M5H-$::PADW+0.5] [expr $y+0.82]
            R m5 [expr $x-1.2] [expr $y-0.5] [expr $x+0.1] [expr $y+0.5]
            V5 [expr $x-0.75] $y }
        e { R m6 [expr $x-$::M5H+$::PADW-0.5] [expr $y-0.82] [expr $x+1.4] [expr $y+0.82]
            R m5 [expr $x-0.1] [expr $y-0.5] [expr $x+1.2] [expr $y+0.5]
            V5 [expr $x+0.75] $y }
    }
}
foreach d $DUMMIES {
    lassign $d g r
    set x [xc $g]
    set y $YROW($r)
    if {$r == -1} { tie $x [expr $y-$M5H] s } elseif {$r == 8} { tie $x [expr $y+$M5H] n } \
    elseif {$g == -1} { tie [expr $x-$M5H] $y w } else { tie [expr $x+$M5H] $y e }
}
for {set g -1} {$g <= 8} {incr g} {
    tie [xc $g] [expr $Y_NLO+$NM5H] n
    tie [xc $g] [expr $Y_NHI-$NM5H] s
}
# Metal5 joins: along the bottom and top rows, up the two dummy columns (the left one also across
# the strip), and along each narrow row
for {set g -1} {$g < 8} {incr g} {
    foreach y [list $YROW(-1) $YROW(8) $Y_NLO $Y_NHI] {
        R m5 [expr [xc $g]+$M5H-0.1] [expr $y-0.5] [expr [xc [expr $g+1]]-$M5H+0.1] [expr $y+0.5]
    }
}
foreach g {-1 8} {
    set x [xc $g]
    for {set r -1} {$r < 8} {incr r} {
        if {$r == 3} continue
        R m5 [expr $x-1.0] [expr $YROW($r)+$M5H-0.1] [expr $x+1.0] [expr $YROW([expr $r+1])-$M5H+0.1]
    }
    R m5 [expr $x-1.0] [expr $YROW(3)+$M5H-0.1] [expr $x+1.0] [expr $Y_NLO-$NM5H+0.1]
    R m5 [expr $x-1.0] [expr $Y_NHI+$NM5H-0.1] [expr $x+1.0] [expr $YROW(4)-$M5H+0.1]
}
R m5 [expr [xc -1]-1.0] [expr $Y_NLO+$NM5H-0.1] [expr [xc -1]+1.0] [expr $Y_NHI-$NM5H+0.1]
foreach r {0 5} { V4 [xriser VSS] $YROW($r) }
R m4 [expr [xriser VSS]-0.25] [expr $Y_AVSS-0.15] [expr [xriser VSS]+0.25] [expr $YROW(5)+0.15]

# ---------------------------------------------------------------- CF's top plates (X)
# CF sits in rows 0 and 7. Each unit's X leaves outward over the dummy row to a TopMetal1 track
# of its section (bottom band for row 0, top band for row 7); the two bands meet in TopMetal2
# risers right of the array, which carry the X pins.
set XXR0 [expr {[xc 8] + $M5H + 4.5}]
proc xxr {j} { expr {$::XXR0 + 4.0 * $j} }
proc yxb {j} { expr {$::Y_XB0 + 0.82 + 3.6 * $j} }
proc yxt {j} { expr {$::Y_XT0 + 0.82 + 3.6 * $j} }
foreach {r yside band} [list 0 -10.8 b 7 10.8 t] {
    for {set c 0} {$c < 8} {incr c} {
        set s [sec $r $c]
        if {![is_cf $s]} continue
        set j [string index $s 1]
        set x [expr {[xc $c] + 0.9}]
        set yv [expr {$YROW($r) + $yside}]
        set yt [expr {$band eq "b" ? [yxb $j] : [yxt $j]}]
        V6 $x $yv
        R m7 [expr $x-1.0] [expr min($yv,$yt)-0.95] [expr $x+1.0] [expr max($yv,$yt)+0.95]
        V6 $x $yt
        if {![info exists xlo($band,$j)] || $x < $xlo($band,$j)} { set xlo($band,$j) $x }
    }
}
foreach j {0 1 2 3} {
    foreach band {b t} {
        if {![info exists xlo($band,$j)]} continue    ;# F0 has no unit in row 0
        set yt [expr {$band eq "b" ? [yxb $j] : [yxt $j]}]
        R m6 [expr $xlo($band,$j)-0.95] [expr $yt-0.82] [expr [xxr $j]+0.95] [expr $yt+0.82]
        V6 [xxr $j] $yt
    }
    R m7 [expr [xxr $j]-1.0] [expr [yxb $j]-0.95] [expr [xxr $j]+1.0] [expr [yxt $j]+0.95]
    box values [q [expr [xxr $j]-1.0]]um [q [expr $Y_LANE0+2.0*$j]]um [q [expr [xxr $j]+1.0]]um [q [expr $Y_LANE0+2.0*$j+2.0]]um
    label X$j c m7
    port make
}
# SUMN's pin at the right end of its line
box values [q [expr $XSUMN_R-1.0]]um [q [expr [yline SUMN]-0.2]]um [q [expr $XSUMN_R+0.3]]um [q [expr [yline SUMN]+0.2]]um
label SUMN c m3
port make

# ---------------------------------------------------------------- done
select top cell
puts "coefarray: [box width] x [box height] um, $NTRACK lane tracks"
gds write $out
quit -noprompt
