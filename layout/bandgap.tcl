# ------------------------------------------------------------------
# bandgap.tcl   drawn core: Banba core, error amplifier, start-up
# ------------------------------------------------------------------

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bandgap -silent

# ------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ------------------------------------------------------------------

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# single cuts; the landing pads are 0.5 um along the wire so that they
# meet the minimum metal area
proc via1 {x y {along h}} {
    lassign [expr {$along eq "h" ? {0.25 0.15} : {0.15 0.25}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y {along h}} {
    lassign [expr {$along eq "h" ? {0.25 0.15} : {0.15 0.25}}] dx dy
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal3 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one kit device drawn once by its generator; returns the cell name
proc device {kind args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    select cell scratch
    set name [instance list celldef]
    delete
    return $name
}

# instance with its origin at (x, y)
proc put {cell x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

proc pin {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# ------------------------------------------------------------------
# Diode array: 8 x 8 npn13G2, Q1 the centre 2 x 2, dummy ring
# ------------------------------------------------------------------

set npn_x0   82.05
set npn_y0   3.4
set npn_dx   6.7
set npn_dy   7.11

proc npn_role {i j} {
    if {$i == 0 || $i == 7 || $j == 0 || $j == 7} { return dummy }
    if {$i >= 3 && $i <= 4 && $j >= 3 && $j <= 4} { return q1 }
    return q2
}

for {set i 0} {$i < 8} {incr i} {
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {$npn_x0 + $i * $npn_dx}]
        set y [expr {$npn_y0 + $j * $npn_dy}]
        put npn13G2 $x $y

        # ring contacts, so each ring is a substrate tie
        rect psc [expr {$x - 3.05}] [expr {$y - 2.93}] [expr {$x - 2.75}] [expr {$y + 3.38}]
        rect psc [expr {$x + 2.75}] [expr {$y - 2.93}] [expr {$x + 3.05}] [expr {$y + 3.38}]
        rect psc [expr {$x - 2.3}] [expr {$y - 3.03}] [expr {$x + 2.3}] [expr {$y - 2.73}]
        rect psc [expr {$x - 2.3}] [expr {$y + 3.18}] [expr {$x + 2.3}] [expr {$y + 3.48}]

        # collector to base, on the side of the column's node line
        set role [npn_role $i $j]
        set side [expr {$role eq "q1" ? -1 : 1}]
        set xs [expr {$x + $side * 1.3}]
        rect metal1 [expr {$x + $side * 0.9}] [expr {$y + 1.0}] [expr {$xs + $side * 0.15}] [expr {$y + 1.3}]
        rect metal1 [expr {$x + $side * 0.9}] [expr {$y - 1.25}] [expr {$xs + $side * 0.15}] [expr {$y - 1.01}]
        vwire metal1 $xs [expr {$y - 1.25}] [expr {$y + 1.26}] 0.3
        via1 $xs [expr {$y + 1.15}]
        if {$role eq "dummy"} {
            # dummy collector and base on the emitter rail
            vwire metal2 $xs [expr {$y + 0.5}] [expr {$y + 1.3}] 0.3
        } else {
            via2 $xs [expr {$y + 1.15}]
        }

        # emitter to VSS: a rail piece across the cell, tied to the mesh at
        # both cell edges
        rect metal2 [expr {$x - 3.35}] [expr {$y - 0.77}] [expr {$x + 3.35}] [expr {$y + 0.785}]
    }
}

# metal1 mesh over the tie rings, one via to each emitter rail
for {set i 0} {$i <= 8} {incr i} {
    set xc [expr {$npn_x0 + ($i - 0.5) * $npn_dx}]
    vwire metal1 $xc [expr {$npn_y0 - 3.13}] [expr {$npn_y0 + 7 * $npn_dy + 3.58}] 0.9
    for {set j 0} {$j < 8} {incr j} {
        via1 $xc [expr {$npn_y0 + $j * $npn_dy}]
    }
}
for {set j 0} {$j < 8} {incr j} {
    set y [expr {$npn_y0 + $j * $npn_dy}]
    rect metal1 [expr {$npn_x0 - 3.15}] [expr {$y - 3.13}] [expr {$npn_x0 + 7 * $npn_dx + 3.15}] [expr {$y - 2.63}]
    rect metal1 [expr {$npn_x0 - 3.15}] [expr {$y + 3.08}] [expr {$npn_x0 + 7 * $npn_dx + 3.15}] [expr {$y + 3.58}]
}

# node lines: VQ2 on the right of each column, VA on the left of the centre two
set npn_top [expr {$npn_y0 + 7 * $npn_dy + 3.78}]
for {set i 1} {$i < 7} {incr i} {
    set x [expr {$npn_x0 + $i * $npn_dx}]
    vwire metal3 [expr {$x + 1.3}] [expr {$npn_y0 + $npn_dy}] [expr {$npn_top + 1.0}] 0.3
}
set va_low -0.8
foreach i {3 4} {
    set x [expr {$npn_x0 + $i * $npn_dx}]
    vwire metal3 [expr {$x - 1.3}] [expr {$va_low - 0.25}] [expr {$npn_y0 + 4 * $npn_dy + 1.4}] 0.3
}

# ------------------------------------------------------------------
# Resistor row: 70 rppd units, R1 and R2 interleaved, R3 in the centre
# ------------------------------------------------------------------

# Columns 1 to 32 hold R1 (odd) and R2 (even), 33 to 36 hold R3, and 37 to 68
# mirror the left half. Columns 0 and 69 are dummies on VSS.
set res_x0    2.0
set res_dx    3.0
set res_y     83.0
set res_pad   17.74
set r1_track  18.8
set r2_track  19.8

set rppd [device rppd w 2 l 35 bar 0 guard 0]
for {set c 0} {$c < 70} {incr c} {
    put $rppd [expr {$res_x0 + $c * $res_dx}] $res_y
}

proc res_x {c} { return [expr {$::res_x0 + $c * $::res_dx}] }

# pad of column c at the top (1) or bottom (-1) end
proc res_pad_y {c side} { return [expr {$::res_y + $side * $::res_pad}] }

set r1_columns {}
for {set c 1} {$c <= 31} {incr c 2} { lappend r1_columns $c }
for {set c 38} {$c <= 68} {incr c 2} { lappend r1_columns $c }
set r2_columns {}
for {set c 67} {$c >= 37} {incr c -2} { lappend r2_columns $c }
for {set c 32} {$c >= 2} {incr c -2} { lappend r2_columns $c }

# R1 links on Metal2, R2 links on Metal3, each on its own track beyond the
# pads, so that a link can pass over the other resistor's pads. Link k joins
# unit k to unit k+1 at the bottom when k is even, at the top when odd.
proc r1_link {c1 c2 side} {
    set pad [res_pad_y $c1 $side]
    set track [expr {$::res_y + $side * $::r1_track}]
    vwire metal2 [res_x $c1] $pad $track 0.5
    vwire metal2 [res_x $c2] $pad $track 0.5
    hwire metal2 [expr {min([res_x $c1], [res_x $c2]) - 0.25}] [expr {max([res_x $c1], [res_x $c2]) + 0.25}] $track 0.4
}
proc r2_link {c1 c2 side} {
    set pad [res_pad_y $c1 $side]
    set track [expr {$::res_y + $side * $::r2_track}]
    foreach c [list $c1 $c2] {
        via2 [res_x $c] $pad v
        vwire metal3 [res_x $c] $pad $track 0.5
    }
    hwire metal3 [expr {min([res_x $c1], [res_x $c2]) - 0.25}] [expr {max([res_x $c1], [res_x $c2]) + 0.25}] $track 0.4
}
for {set k 0} {$k < 31} {incr k} {
    set side [expr {$k % 2 == 0 ? -1 : 1}]
    r1_link [lindex $r1_columns $k] [lindex $r1_columns [expr {$k + 1}]] $side
    r2_link [lindex $r2_columns $k] [lindex $r2_columns [expr {$k + 1}]] $side
}

# R3 links on Metal1 between neighbouring pads
foreach {c side} {33 1 34 -1 35 1} {
    hwire metal1 [res_x $c] [res_x [expr {$c + 1}]] [res_pad_y $c $side] 0.29
}

# dummies shorted and tied to the VSS ends of R2 (column 2) and R1 (column 68)
foreach c {0 69} {
    vwire metal1 [res_x $c] [res_pad_y $c -1] [res_pad_y $c 1] 0.6
}
r2_link 0 2 1
r1_link 69 68 1

# ------------------------------------------------------------------
# p1 and p2: 192 unit fingers in 12 rows, ABBA columns, dummy columns
# ------------------------------------------------------------------

# Every row holds the same column pattern, A B B A repeated, so each column's
# drain line carries one net and both devices share one centroid in x and y.
set pmos_x0    3.5
set pmos_dx    12.0
set pmos_y0    266.0
set pmos_dy    2.0
set pmos_rows  12
set pmos_unit  [device sg13_lv_pmos w 1 l 10 nf 1 guard 0]

proc pmos_role {k} {
    if {$k == 0 || $k == 17} { return dummy }
    return [lindex {A B B A} [expr {($k - 1) % 4}]]
}

set pmos_top     [expr {$pmos_y0 + ($pmos_rows - 1) * $pmos_dy}]
set pmos_left    [expr {$pmos_x0 - 7.0}]
set pmos_right   [expr {$pmos_x0 + 17 * $pmos_dx + 7.0}]
set tie_bottom   [expr {$pmos_y0 - 2.2}]
set tie_top      [expr {$pmos_top + 2.2}]

# bus rows under the array
set bus_vdd      259.0
set bus_vg       258.0
set bus_va       257.0
set bus_vb       256.0

for {set k 0} {$k < 18} {incr k} {
    set x [expr {$pmos_x0 + $k * $pmos_dx}]
    for {set r 0} {$r < $pmos_rows} {incr r} {
        set y [expr {$pmos_y0 + $r * $pmos_dy}]
        put $pmos_unit $x $y
        via2 [expr {$x - 5.19}] $y v
        via2 [expr {$x + 5.19}] $y v
        via2 $x [expr {$y + 0.72}]
        via2 $x [expr {$y - 0.72}]
    }

    # drain, gate and source lines down to their buses
    set role [pmos_role $k]
    set drain_bus [dict get [list A $bus_va B $bus_vb dummy $bus_vdd] $role]
    set gate_bus  [expr {$role eq "dummy" ? $bus_vdd : $bus_vg}]
    foreach {dx bus} [list -5.19 $drain_bus 0 $gate_bus 5.19 $bus_vdd] {
        vwire metal3 [expr {$x + $dx}] [expr {$bus - 0.25}] [expr {$pmos_top + 1.0}] 0.3
        via2 [expr {$x + $dx}] $bus
    }
    # sources and dummies to the well tie ring
    via1 [expr {$x + 5.19}] $tie_top
    via2 [expr {$x + 5.19}] $tie_top
    if {$role eq "dummy"} {
        foreach dx {-5.19 0} {
            vwire metal3 [expr {$x + $dx}] $pmos_top $tie_top 0.3
            via1 [expr {$x + $dx}] $tie_top
            via2 [expr {$x + $dx}] $tie_top
        }
    }
    vwire metal3 [expr {$x + 5.19}] $pmos_top $tie_top 0.3
}

# n-well with its tie ring
proc ntap_strip {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    set inset 0.15
    rect nsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 $x1 $y1 $x2 $y2
}
ntap_strip $pmos_left [expr {$tie_bottom - 0.3}] $pmos_right [expr {$tie_bottom + 0.3}]
ntap_strip $pmos_left [expr {$tie_top - 0.3}] $pmos_right [expr {$tie_top + 0.3}]
ntap_strip $pmos_left [expr {$tie_bottom + 0.3}] [expr {$pmos_left + 0.6}] [expr {$tie_top - 0.3}]
ntap_strip [expr {$pmos_right - 0.6}] [expr {$tie_bottom + 0.3}] $pmos_right [expr {$tie_top - 0.3}]
rect nwell [expr {$pmos_left - 0.4}] [expr {$tie_bottom - 0.7}] [expr {$pmos_right + 0.4}] [expr {$tie_top + 0.7}]

# buses
foreach bus [list $bus_vdd $bus_vg $bus_va $bus_vb] {
    hwire metal2 [expr {$pmos_x0 - 5.5}] 213.8 $bus 0.4
}

# ------------------------------------------------------------------
# Core nets between the blocks
# ------------------------------------------------------------------

set trunk_left   -1.5
set trunk_right  213.4
set bus_vq2      57.8
set bus_vb_low   60.0
set bus_vss      106.0

# VA: R1 start, drains of A, down the left trunk to Q1
# The stub stays on Metal2 past the R2 track, where the dummy link runs.
set va_jog [expr {$res_y + $r2_track + 0.7}]
vwire metal2 [res_x 1] [res_pad_y 1 1] $va_jog 0.5
via2 [res_x 1] $va_jog v
vwire metal3 [res_x 1] $va_jog $bus_va 0.5
via2 [res_x 1] $bus_va
vwire metal3 $trunk_left $va_low $bus_va 0.3
via2 $trunk_left $bus_va
via2 $trunk_left $va_low
hwire metal2 [expr {$trunk_left - 0.25}] [expr {$npn_x0 + 4 * $npn_dx - 1.05}] $va_low 0.4
foreach i {3 4} {
    via2 [expr {$npn_x0 + $i * $npn_dx - 1.3}] $va_low
}

# VB: R2 start, drains of B, down the right trunk to R3
via2 [res_x 67] [res_pad_y 67 1] v
vwire metal3 [res_x 67] [res_pad_y 67 1] $bus_vb 0.5
via2 [res_x 67] $bus_vb
vwire metal3 $trunk_right $bus_vb_low $bus_vb 0.3
via2 $trunk_right $bus_vb
via2 $trunk_right $bus_vb_low
hwire metal2 [expr {[res_x 33] - 0.25}] [expr {$trunk_right + 0.25}] $bus_vb_low 0.4
via2 [res_x 33] [res_pad_y 33 -1] v
vwire metal3 [res_x 33] $bus_vb_low [res_pad_y 33 -1] 0.5
via2 [res_x 33] $bus_vb_low

# VQ2: R3 end to the Q2 lines
via2 [res_x 36] [res_pad_y 36 -1] v
vwire metal3 [res_x 36] $bus_vq2 [res_pad_y 36 -1] 0.5
hwire metal2 [expr {$npn_x0 + $npn_dx + 1.05}] [expr {$npn_x0 + 6 * $npn_dx + 1.55}] $bus_vq2 0.4
via2 [res_x 36] $bus_vq2
for {set i 1} {$i < 7} {incr i} {
    via2 [expr {$npn_x0 + $i * $npn_dx + 1.3}] $bus_vq2
}

# VSS: ends of R1 and R2 to the channel rail
vwire metal3 [res_x 2] [expr {$res_y + $r2_track}] $bus_vss 0.5
via2 [res_x 2] $bus_vss
vwire metal2 [res_x 68] [expr {$res_y + $r1_track}] $bus_vss 0.5
hwire metal2 [expr {[res_x 2] - 0.25}] [expr {[res_x 68] + 0.25}] $bus_vss 0.4

# ------------------------------------------------------------------
# Substrate ring, VSS
# ------------------------------------------------------------------

set ring_left    -5.1
set ring_right   216.1
set ring_bottom  -3.0
set ring_top     292.1

proc ptap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    set inset 0.15
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 $x1 $y1 $x2 $y2
}
ptap_strip $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
ptap_strip $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
ptap_strip $ring_left [expr {$ring_bottom + 0.6}] [expr {$ring_left + 0.6}] [expr {$ring_top - 0.6}]
ptap_strip [expr {$ring_right - 0.6}] [expr {$ring_bottom + 0.6}] $ring_right [expr {$ring_top - 0.6}]

# channel rail and diode mesh to the ring
hwire metal2 [expr {$ring_left + 0.3}] [expr {[res_x 2] + 0.25}] $bus_vss 0.4
hwire metal2 [expr {[res_x 68] - 0.25}] [expr {$ring_right - 0.3}] $bus_vss 0.4
via1 [expr {$ring_left + 0.3}] $bus_vss v
via1 [expr {$ring_right - 0.3}] $bus_vss v
for {set i 0} {$i <= 8} {incr i} {
    set xc [expr {$npn_x0 + ($i - 0.5) * $npn_dx}]
    vwire metal1 $xc [expr {$ring_bottom + 0.3}] [expr {$npn_y0 - 3.13}] 0.9
}

# ------------------------------------------------------------------
# Error amplifier and start-up
# ------------------------------------------------------------------

# Four device rows share two bands of Metal5 tracks. Each band has a set of
# tracks for the row below it, which rises on Metal4, and a set for the row
# above it, which drops on Metal3:
#   row 1, set low    MT, MC, M7, MB, M5
#   row 2, set mid    input pair, start-up NMOS, MSN, RR
#   row 3, set high   loads, M6, MSP, start-up PMOS
#   row 4, set top    RB, RZ, CC, CS, QD, QS, MW
# A net found in several sets is linked on Metal4 in the channel over RR.
set track_pitch 0.8

# name, first track, rows served (from y, to y), nets
set track_sets {
    low  133.4    0.0 133.0 {VSS VA VDD VG X T NB TAIL OUT INN INP}
    mid  142.2  155.0 168.5 {INP VSS INN TAIL D2 D1 OUT VG HOLD X S PULL_N R T T2 HOLD_N VDD}
    high 196.2  168.5 196.0 {VDD D1 D2 OUT PULL_N S R VG HOLD_N T HOLD}
    top  205.0  212.5 300.0 {VSS VDD NB D1 NZ OUT S X W}
}
set reach [dict create]

proc pad {layer x y {along v}} {
    lassign [expr {$along eq "h" ? {0.25 0.15} : {0.15 0.25}}] dx dy
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked vias from a terminal on metal `from` up to metal `to`
proc rise {x y from to {along v}} {
    for {set n $from} {$n < $to} {incr n} {
        cut $n $x $y
        pad metal[expr {$n + 1}] $x $y $along
    }
}

proc track_y {set net} {
    foreach {name base low high nets} $::track_sets {
        if {$name ne $set} continue
        set index [lsearch -exact $nets $net]
        if {$index < 0} { error "net $net has no track in set $set" }
        return [expr {$base + $::track_pitch * $index}]
    }
    error "no track set $set"
}

# Terminal to its net's track in the set that serves its row
proc join {net x y {from 2} {along v}} {
    set found ""
    foreach {name base low high nets} $::track_sets {
        if {$y >= $low && $y < $high} { set found $name }
    }
    if {$found eq ""} { error "no track set serves y = $y" }
    set track [track_y $found $net]
    set layer [expr {$y < $track ? 4 : 3}]
    dict lappend ::reach [list $found $net] $x
    rise $x $y $from $layer $along
    vwire metal$layer $x $y $track 0.3
    pad metal$layer $x $track v
    rise $x $track $layer 5 v
    pad metal5 $x $track h
}

# generator MOS with its guard ring, centred at (x, y), and its terminals;
# the gate is taken up at finger `tap`
proc mos {kind x y w l nf drain gate source bulk {tap 0}} {
    put [device $kind w $w l $l nf $nf guard 1] $x $y
    set pitch [expr {$l + 0.38}]
    set gate_y [expr {$y + max($w / 2.0 + 0.22, 0.305)}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    if {$nf > 1} {
        hwire metal1 [expr {$first + $pitch / 2.0}] [expr {$first + ($nf - 0.5) * $pitch}] $gate_y 0.21
    }
    if {$l < 1} {
        # Gate contacts of short devices are below Metal2's minimum area, so
        # both are extended away from the channel.
        set outer [expr {$gate_y - $y + 0.38}]
        foreach side {1 -1} {
            rect metal2 [expr {$x - 0.14}] [expr {$y + $side * ($gate_y - $y - 0.145)}] [expr {$x + 0.14}] [expr {$y + $side * $outer}]
        }
    }
    if {$nf == 1 && $tap != 0} {
        join $gate [expr {$x + $tap}] $gate_y
    } else {
        join $gate [expr {$first + ($tap + 0.5) * $pitch}] $gate_y
    }

    # Strips of narrow devices are too small for a via, and those of short
    # ones too close to the gate: each end strip gets metal carried outward,
    # away from the gate, and the via sits there.
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        set strip [expr {$first + $i * $pitch}]
        if {$w < 1 || $pitch < 1} {
            set out [expr {$i == 0 ? -1 : 1}]
            rect metal1 [expr {$strip + $out * 0.25}] [expr {$y - 0.2}] [expr {$strip + $out * 0.05}] [expr {$y + 0.2}]
            rect metal2 [expr {$strip + $out * 0.45}] [expr {$y - 0.15}] $strip [expr {$y + 0.15}]
            join $net [expr {$strip + $out * 0.3}] $y
        } else {
            join $net $strip $y
        }
    }

    # bulk from the left side of the guard ring, outside the ring
    set ring [expr {$first - 0.51}]
    rect metal1 [expr {$ring - 0.8}] [expr {$y - 0.15}] [expr {$ring + 0.08}] [expr {$y + 0.15}]
    via1 [expr {$ring - 0.64}] $y v
    join $bulk [expr {$ring - 0.64}] $y
}

# resistor units in series, side by side at a pitch, both ends at the bottom
proc resistor_chain {kind w l x0 pitch y units first last prefix} {
    set cell [device $kind w $w l $l bar 0 guard 0]
    set head [expr {$l / 2.0 + 0.28}]
    for {set k 0} {$k < $units} {incr k} {
        put $cell [expr {$x0 + $k * $pitch}] $y
    }
    for {set k 0} {$k < $units - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        set ends [list [expr {$x0 + $k * $pitch}] [expr {$x0 + ($k + 1) * $pitch}]]
        hwire metal1 {*}$ends [expr {$y + $side * $head}] 0.29
        hwire metal2 {*}$ends [expr {$y + $side * $head}] 0.29
    }
    foreach {net x} [list $first $x0 $last [expr {$x0 + ($units - 1) * $pitch}]] {
        pad metal2 $x [expr {$y - $head}] h
        join $net $x [expr {$y - $head}]
    }
}

# npn13G2 with its ring tied, collector and base to their nets
proc npn_device {x y collector base} {
    put npn13G2 $x $y
    rect psc [expr {$x - 3.05}] [expr {$y - 2.93}] [expr {$x - 2.75}] [expr {$y + 3.38}]
    rect psc [expr {$x + 2.75}] [expr {$y - 2.93}] [expr {$x + 3.05}] [expr {$y + 3.38}]
    rect psc [expr {$x - 2.3}] [expr {$y - 3.03}] [expr {$x + 2.3}] [expr {$y - 2.73}]
    rect psc [expr {$x - 2.3}] [expr {$y + 3.18}] [expr {$x + 2.3}] [expr {$y + 3.48}]
    rect metal1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x - 2.65}] [expr {$y + 3.58}]
    rect metal1 [expr {$x + 2.65}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y + 3.58}]
    rect metal1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y - 2.63}]
    rect metal1 [expr {$x - 3.15}] [expr {$y + 3.08}] [expr {$x + 3.15}] [expr {$y + 3.58}]
    via1 [expr {$x - 2.9}] $y v
    join VSS [expr {$x - 2.9}] $y
    join VSS $x $y
    via1 [expr {$x + 0.65}] [expr {$y + 1.15}]
    join $collector [expr {$x + 0.65}] [expr {$y + 1.15}] 2 h
    via1 [expr {$x - 0.65}] [expr {$y - 1.16}]
    join $base [expr {$x - 0.65}] [expr {$y - 1.16}] 2 h
}

# MIM plate: bottom plate (Metal5) dropped on Metal4 at its lower edge, top
# plate (TopMetal1) carried out below the plate to its own Metal5 landing
proc mim {x y size top bottom} {
    put [device cap_cmim w $size l $size] $x $y
    set half [expr {$size / 2.0 + 0.6}]
    set edge [expr {$y - $half + 0.5}]
    foreach {n layer} {4 metal4 3 metal3} {
        cut $n [expr {$x - 2.0}] $edge
        pad $layer [expr {$x - 2.0}] $edge h
    }
    join $bottom [expr {$x - 2.0}] $edge 3 h

    set landing [expr {$y - $half - 3.0}]
    rect metal6 [expr {$x + 1.0}] [expr {$landing - 1.0}] [expr {$x + 3.0}] [expr {$y}]
    rect metal5 [expr {$x + 1.0}] [expr {$landing - 1.0}] [expr {$x + 3.0}] [expr {$landing + 1.0}]
    rect via5 [expr {$x + 1.69}] [expr {$landing - 0.31}] [expr {$x + 2.31}] [expr {$landing + 0.31}]
    foreach {n layer} {4 metal4 3 metal3} {
        cut $n [expr {$x + 2.0}] $landing
        pad $layer [expr {$x + 2.0}] $landing h
    }
    join $top [expr {$x + 2.0}] $landing 3 h
}

# Tracks of every set, each from its net's leftmost to rightmost terminal,
# and the Metal4 links, one for each net found in more than one set
proc tracks {links} {
    foreach key [dict keys $::reach] {
        lassign $key set net
        dict lappend sets $net $set
    }
    dict for {net found} $sets {
        if {[llength $found] > 1 && ![dict exists $links $net]} {
            error "net $net needs a link between sets $found"
        }
    }
    dict for {net x} $links {
        set ys {}
        foreach set [dict get $sets $net] {
            set y [track_y $set $net]
            lappend ys $y
            dict lappend ::reach [list $set $net] $x
            cut 4 $x $y
            pad metal5 $x $y h
        }
        set ys [lsort -real $ys]
        vwire metal4 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.3
    }
    dict for {key xs} $::reach {
        set xs [lsort -real $xs]
        hwire metal5 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] [track_y {*}$key] 0.3
    }
}

# ------------------------------------------------------------------
# Row 1: MT, start-up mirror, bias and output NMOS
# ------------------------------------------------------------------

# stacks of equal rows, so that the rows' terminals share their lines; MT
# has its own well and ring on VA
for {set k 0} {$k < 8} {incr k} {
    mos sg13_lv_pmos  18.4 [expr {108.6 + 3.1 * $k}] 1 10 4  T    VG VA  VA
}
for {set k 0} {$k < 6} {incr k} {
    mos sg13_lv_pmos  64.0 [expr {108.6 + 3.1 * $k}] 1 10 4  X    VG VDD VDD
}
for {set k 0} {$k < 6} {incr k} {
    mos sg13_lv_nmos 111.0 [expr {109.1 + 4.1 * $k}] 2 4 10  OUT  NB VSS VSS
}
for {set k 0} {$k < 4} {incr k} {
    mos sg13_lv_nmos 147.5 [expr {109.1 + 4.1 * $k}] 2 4 5   NB   NB VSS VSS
}
mos sg13_lv_nmos     164.0 109.1                       2 4 1   TAIL NB VSS VSS

# ------------------------------------------------------------------
# Row 2: start-up NMOS, input pair, MSN, RR
# ------------------------------------------------------------------

mos sg13_lv_nmos  40.00 157.2 1   1   1  VG     S      VSS VSS
mos sg13_lv_nmos  44.41 157.2 0.5 0.5 1  PULL_N S      VSS VSS
mos sg13_lv_nmos  50.32 157.2 1   4   1  R      R      VSS VSS
mos sg13_lv_nmos  57.98 157.2 1   4   1  T      R      VSS VSS
mos sg13_lv_nmos  70.02 157.2 1   4   3  T2     R      VSS VSS
mos sg13_lv_nmos  80.31 157.2 1   0.5 1  T      HOLD_N T2  VSS
mos sg13_lv_nmos  84.47 157.2 1   0.5 1  HOLD_N T      VSS VSS
mos sg13_lv_nmos  88.63 157.2 0.5 0.5 1  HOLD   HOLD_N VSS VSS

# input pair, M1 M2 M2 M1, a dummy at each end
foreach {k drain gate source} {0 VSS VSS VSS 1 D1 INP TAIL 2 D2 INN TAIL 3 D2 INN TAIL 4 D1 INP TAIL 5 VSS VSS VSS} {
    mos sg13_lv_nmos [expr {98.0 + 13.0 * $k}] 161.7 10 10 1 $drain $gate $source VSS
}
mos sg13_lv_nmos 173.0 157.2 1 0.5 1  D1 HOLD OUT VSS

resistor_chain rppd 0.5 70 4.0 2.0 196.0 16 X VSS RR

# ------------------------------------------------------------------
# Row 3: start-up PMOS, loads, M6, MSP
# ------------------------------------------------------------------

mos sg13_lv_pmos  49.69 170.8 1   10  2  S      VG     VDD VDD
mos sg13_lv_pmos  68.54 170.8 1   10  1  R      VG     VDD VDD
mos sg13_lv_pmos  77.45 170.8 0.5 0.5 1  PULL_N S      VDD VDD
mos sg13_lv_pmos  82.36 170.8 0.3 2   1  HOLD_N T      VDD VDD
mos sg13_lv_pmos  87.27 170.8 1   0.5 1  HOLD   HOLD_N VDD VDD

# Loads, M3 M4 M4 M3 from the bottom with a dummy at each end. The rows
# are offset in x so that each row's terminals rise clear of the rows above;
# the offsets of M3 and of M4 both average zero.
set load_x 117.0
foreach {k offset drain gate} {0 -5.0 VDD VDD 1 0.0 D2 D2 2 2.5 D1 D2 3 -2.5 D1 D2 4 0.0 D2 D2 5 5.0 VDD VDD} {
    mos sg13_lv_pmos [expr {$load_x + $offset}] [expr {171.425 + 4.35 * $k}] 2.25 40 1 $drain $gate VDD VDD
}
mos sg13_lv_pmos 157.85 174.8 9 4   6  OUT D1      VDD VDD
mos sg13_lv_pmos 174.71 170.8 1 0.5 1  D1  PULL_N  OUT VDD

# ------------------------------------------------------------------
# Row 4: diodes, CS, RB, RZ, CC, MW
# ------------------------------------------------------------------

npn_device 41.5 216.6 X X
npn_device 48.2 216.6 S X
mim 58.1 224.0 10 VDD S
resistor_chain rhigh 0.5 20.625 65.0 2.0 226.0 4 VDD NB RB
resistor_chain rppd  1   31.67  74.0 2.5 231.0 12 D1 NZ RZ
foreach x {117.0 147.0 177.0} {
    mim $x 231.0 26.8 NZ OUT
}
mos sg13_lv_pmos 103.4 249.2 0.3 200 1  W  VSS VDD VDD  90.6
mos sg13_lv_pmos 107.6 252.6 0.3 200 1  S  VSS W   W    86.4

# ------------------------------------------------------------------
# Amplifier inputs, supplies and tracks
# ------------------------------------------------------------------

# inputs from the resistor taps, over the VSS rail, then on Metal4
foreach {net x y from} [list INN 37.0 [expr {$res_y + $r1_track}] 2 INP 172.0 [expr {$res_y + $r2_track}] 3] {
    if {$from == 2} { cut 2 $x $y }
    pad metal3 $x $y v
    vwire metal3 $x $y 104.5 0.3
    pad metal3 $x 104.5 v
    join $net $x 104.5 3
}

# VSS to the substrate ring
set x [expr {$ring_left + 0.3}]
set y [track_y low VSS]
dict lappend reach {low VSS} $x
rect metal1 [expr {$ring_left + 0.05}] [expr {$y - 0.25}] [expr {$ring_left + 0.55}] [expr {$y + 0.25}]
rise $x $y 1 5
pad metal5 $x $y h

# VA to the core's VA line
set x [res_x 1]
set y [track_y low VA]
dict lappend reach {low VA} $x
rise $x $y 3 5 h

# VDD and VG up to the bus rows of the core
set y [track_y top VDD]
dict lappend reach {top VDD} 210.0
cut 4 210.0 $y
pad metal5 210.0 $y h
vwire metal4 210.0 [expr {$y - 0.25}] [expr {$bus_vdd + 0.25}] 0.3
set y [track_y high VG]
vwire metal4 17.0 [expr {$y - 0.25}] [expr {$bus_vg + 0.25}] 0.3
foreach {x bus} [list 210.0 $bus_vdd 17.0 $bus_vg] {
    cut 3 $x $bus
    pad metal3 $x $bus v
    cut 2 $x $bus
}

# Links that reach set low keep clear of MT's lines at 8.0 and 18.4 um.
tracks {
    VSS     9.6   VDD    10.4   X      11.2   T      12.0   OUT    12.8
    NB     13.6   TAIL   14.4   INN    15.2   INP    16.0   VG     17.0
    D1     19.6   D2     20.4   S      21.2   PULL_N 22.0   R      22.8
    HOLD_N 23.6   HOLD   24.4
}

# ------------------------------------------------------------------
# Ports and probed nets, labelled in the top cell
# ------------------------------------------------------------------

pin VDD     metal1 [expr {$pmos_x0 + 8.5 * $pmos_dx}] $tie_top
pin VSS     metal1 [expr {$pmos_x0 + 8.5 * $pmos_dx}] [expr {$ring_bottom + 0.3}]
pin VG      metal2 [expr {$pmos_x0 + 8.5 * $pmos_dx}] $bus_vg
pin VA      metal2 [expr {$pmos_x0 + 8.5 * $pmos_dx}] $bus_va
pin VB      metal2 [expr {$pmos_x0 + 8.5 * $pmos_dx}] $bus_vb
pin VQ2     metal2 [expr {$npn_x0 + 3.5 * $npn_dx}] $bus_vq2
pin VA_TAP  metal2 37.0 [expr {$res_y + $r1_track}]
pin VB_TAP  metal3 172.0 [expr {$res_y + $r2_track}]
pin AMP_OUT metal5 140.0 [track_y mid OUT]
pin HOLD    metal5 60.0  [track_y mid HOLD]

select top cell
gds write bandgap.gds
quit -noprompt
