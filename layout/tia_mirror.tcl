file mkdir build/layout/tia_mirror
cd build/layout/tia_mirror
foreach stale [glob -nocomplain *.mag] {file delete $stale}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y {m1 {0.13 0.15}} {m2 {0.1 0.15}}} {
    lassign $m1 ax ay
    lassign $m2 bx by
    rect metal1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    rect metal2 [expr {$x - $bx}] [expr {$y - $by}] [expr {$x + $bx}] [expr {$y + $by}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y {m2 {0.1 0.15}} {m3 {0.15 0.15}}} {
    lassign $m2 ax ay
    lassign $m3 bx by
    rect metal2 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    rect metal3 [expr {$x - $bx}] [expr {$y - $by}] [expr {$x + $bx}] [expr {$y + $by}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pin {name x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make
}

# the generator places an instance; keep its definition and drop the instance
proc device {type params} {
    box 0 0 0 0
    magic::gencell sg13g2::$type template {*}$params
    set def [instance list celldef template]
    select cell template
    delete
    select clear
    return $def
}

proc place {def orient x y name} {
    box 0 0 0 0
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

load tia_mirror
catch {cellname delete (UNNAMED)}

set long [device sg13_hv_pmos {w 0.8 l 10 nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}]
set cascode [device sg13_hv_pmos {w 4 l 1 nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}]
set switch [device sg13_hv_pmos {w 0.5 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}]
set wide [device sg13_hv_nmos {w 1 l 0.45 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]
set narrow [device sg13_hv_nmos {w 0.5 l 0.45 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]

set width 20.5
set height 98.25

# columns of the long-device array, left diffusion edges
set columns {1.30 2.85 4.25 5.65 7.05 8.45 9.85 11.25 12.65 14.05 15.45 16.85 18.40}
proc centre {k} { return [expr {[lindex $::columns $k] + 0.4}] }

# gate spines on metal3
array set spine {g 9.2 g2 9.8 g3 10.4 g4 11.0}

# a tier is a row of A and B stacks, one column per unit, with vdd dummies at both ends
set tier_nets(0) {vdd g4 g2 g2 g g g g g g2 g2 g4 vdd}
set tier_nets(1) {vdd g3 g3 g4 g4 g4 g4 g4 g4 g4 g3 g3 vdd}
set tier_nets(2) {vdd g4 g4 g3 g3 g4 g4 g4 g3 g3 g4 g4 vdd}
set tiers {
    0 18.70 b {g 23.20 g2 23.72 g4 24.24}
    1 40.63 a {g3 45.50 g4 46.02}
    2 75.80 b {g3 80.70 g4 81.22}
}

# the two devices of a stack overlap by 0.38 um of diffusion, where their contacts coincide;
# gate strips are painted between same-gate columns because the kit's gate contact
# does not fit the column pitch
proc tier {index bottom low nets lines} {
    global long columns spine
    array set line $lines
    set lower [expr {$bottom + 5.34}]
    set upper [expr {$bottom + 15.72}]
    set junction [expr {$bottom + 10.34}]
    set top [expr {$bottom + 21.06}]
    set gates [list [expr {$bottom + 0.34}] $junction [expr {$junction + 0.38}] [expr {$top - 0.34}]]
    lassign $gates g1 g2 g3 g4
    for {set k 0} {$k < 13} {incr k} {
        set x [centre $k]
        if {$low eq "b"} {
            place $long 90 $x $lower T${index}B$k
            place $long 90 $x $upper T${index}A$k
        } else {
            place $long 90 $x $lower T${index}A$k
            place $long 90 $x $upper T${index}B$k
        }
    }

    set strips {}
    for {set k 1} {$k < 13} {incr k} {
        set left [lindex $nets [expr {$k - 1}]]
        set right [lindex $nets $k]
        if {$left eq $right && $left ne "vdd"} {
            set xl [expr {[lindex $columns [expr {$k - 1}]] + 0.8}]
            set xr [lindex $columns $k]
            rect poly $xl $g1 $xr $g2
            rect poly [expr {$xl + 0.07}] $g2 [expr {$xr - 0.07}] $g3
            rect poly $xl $g3 $xr $g4
            lappend strips [expr {($xl + $xr) / 2}] $left
        }
    }
    for {set k 0} {$k < 13} {incr k} {
        set net [lindex $nets $k]
        if {$net ne "vdd"} {
            set touched 0
            if {$k > 0 && [lindex $nets [expr {$k - 1}]] eq $net} { set touched 1 }
            if {$k < 12 && [lindex $nets [expr {$k + 1}]] eq $net} { set touched 1 }
            if {$touched} continue
        }
        set xd [lindex $columns $k]
        if {$k < 6} {
            rect poly [expr {$xd - 0.37}] $g1 $xd $g2
            rect poly [expr {$xd - 0.37}] $g2 [expr {$xd - 0.07}] $g3
            rect poly [expr {$xd - 0.37}] $g3 $xd $g4
            set xs [expr {$xd - 0.22}]
        } else {
            set xe [expr {$xd + 0.8}]
            rect poly $xe $g1 [expr {$xe + 0.37}] $g2
            rect poly [expr {$xe + 0.07}] $g2 [expr {$xe + 0.37}] $g3
            rect poly $xe $g3 [expr {$xe + 0.37}] $g4
            set xs [expr {$xe + 0.22}]
        }
        if {$net ne "vdd"} {
            lappend strips $xs $net
            continue
        }
        # dummy: gate, drain and middle node all tied to vdd
        rect polycont [expr {$xs - 0.08}] [expr {$g1 + 0.07}] [expr {$xs + 0.08}] [expr {$g4 - 0.07}]
        vline metal1 $xs [expr {$bottom + 0.02}] [expr {$top - 0.02}]
        set xc [centre $k]
        foreach pad [list [expr {$bottom + 0.02}] [expr {$junction + 0.06}] [expr {$top - 0.28}]] {
            rect metal1 [expr {min($xs - 0.13, $xc)}] $pad [expr {max($xs + 0.13, $xc)}] [expr {$pad + 0.26}]
        }
    }

    # gate lines
    foreach net [array names line] {
        set y $line($net)
        set xs_list [list $spine($net)]
        foreach {xs n} $strips {
            if {$n ne $net} continue
            lappend xs_list $xs
            rect polycont [expr {$xs - 0.08}] [expr {$y - 0.40}] [expr {$xs + 0.08}] [expr {$y - 0.24}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y - 0.45}] [expr {$xs + 0.13}] [expr {$y + 0.15}]
            via1 $xs $y
        }
        hline metal2 [tcl::mathfunc::min {*}$xs_list] [tcl::mathfunc::max {*}$xs_list] $y
        via2 $spine($net) $y
    }
}

foreach {index bottom low lines} $tiers {
    tier $index $bottom $low $tier_nets($index) $lines
}

# cascode rows: gate centre, gate net, source x, drain x for each device;
# pairs share a drain on g at the same 0.38 um overlap as the stacks
proc cascodes {name bottom entries heads_up} {
    global cascode
    set n 0
    foreach {gx net source drain} $entries {
        place $cascode 0 $gx [expr {$bottom + 2.0}] $name$n
        incr n
        if {$heads_up} {
            set edge [expr {$bottom + 4.0}]
            rect poly [expr {$gx - 0.5}] $edge [expr {$gx + 0.5}] [expr {$edge + 0.37}]
            rect polycont [expr {$gx - 0.08}] [expr {$edge + 0.14}] [expr {$gx + 0.08}] [expr {$edge + 0.30}]
        } else {
            rect poly [expr {$gx - 0.5}] [expr {$bottom - 0.37}] [expr {$gx + 0.5}] $bottom
            rect polycont [expr {$gx - 0.08}] [expr {$bottom - 0.30}] [expr {$gx + 0.08}] [expr {$bottom - 0.14}]
        }
    }
}

proc gate_stubs {bottom entries heads_up lines} {
    global spine
    array set line $lines
    array set reach {}
    foreach {gx net source drain} $entries {
        set y $line($net)
        if {$heads_up} {
            vline metal1 $gx [expr {$bottom + 4.09}] [expr {$y + 0.15}]
        } else {
            vline metal1 $gx [expr {$bottom - 0.09}] [expr {$y - 0.15}]
        }
        via1 $gx $y
        lappend reach($net) $gx
    }
    foreach net [array names line] {
        lappend reach($net) $spine($net)
        hline metal2 [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $line($net)
        via2 $spine($net) $line($net)
    }
}

proc drain_line {bottom drains} {
    global spine
    set y [expr {$bottom + 2.0}]
    set drains [lsort -real -unique $drains]
    foreach x $drains { via1 $x $y }
    lappend drains $spine(g)
    hline metal2 [tcl::mathfunc::min {*}$drains] [tcl::mathfunc::max {*}$drains] $y
    via2 $spine(g) $y
}

# source to column jogs as column, source x, level; level 0 is a straight run
proc jogs {start base direction pad routes} {
    foreach {k source level} $routes {
        set xc [centre $k]
        if {$level == 0} {
            vline metal1 [expr {($source + $xc) / 2}] $start $pad
            continue
        }
        set y [expr {$base + $direction * 0.52 * ($level - 1)}]
        vline metal1 $source $start [expr {$y + $direction * 0.15}]
        via1 $source $y
        hline metal2 $source $xc $y
        via1 $xc $y
        if {abs($source - $xc) < 0.6} {
            hline metal1 $source $xc $y 0.15
        }
        vline metal1 $xc [expr {$y - $direction * 0.15}] $pad
    }
}

proc row_entries {nets columns_used first} {
    set entries {}
    foreach {j left right} $columns_used {
        set p [expr {$first + 3.276 * $j}]
        lappend entries [expr {$p + 0.84}] [lindex $nets $left] [expr {$p + 0.15}] [expr {$p + 1.53}]
        lappend entries [expr {$p + 2.22}] [lindex $nets $right] [expr {$p + 2.91}] [expr {$p + 1.53}]
    }
    return $entries
}

# the output cascode takes the right end of row 0, above its switch
set row0 [row_entries $tier_nets(0) {0 1 2 1 3 4 2 5 7 3 8 9 4 10 11} 1.22]
lappend row0 18.44 g 17.75 19.13
cascodes R0_ 11.0 $row0 1
set drains {}
foreach {gx net source drain} [lrange $row0 0 end-4] { lappend drains $drain }
drain_line 11.0 $drains
gate_stubs 11.0 $row0 1 {g 15.75 g2 16.27 g4 16.79}
jogs 14.8 17.30 1 18.85 {1 1.37 1 2 4.13 2 3 4.646 1 4 7.406 0 5 7.922 1 6 17.75 3
    7 10.682 1 8 11.198 2 9 13.958 2 10 14.474 1 11 17.234 0}

# rows a and b share the band between the middle and top tiers
set column_pairs {0 2 3 1 4 5 2 6 7 3 8 9 4 10 11}
set routes {1 2.75 2 2 3.266 1 3 6.026 0 4 6.542 1 5 9.302 1 6 9.818 1
    7 12.578 1 8 13.094 0 9 15.854 1 10 16.37 2 11 19.13 1}
foreach {name bottom nets heads_up lines start base direction pad} [list \
        RA_ 63.0 $tier_nets(1) 1 {g3 67.75 g4 68.27} 63.2 62.55 -1 61.54 \
        RB_ 70.5 $tier_nets(2) 0 {g4 69.50 g3 70.02} 74.3 74.95 1 75.95] {
    set entries [concat [list 2.06 [lindex $nets 1] 2.75 1.37] [row_entries $nets $column_pairs 3.116]]
    cascodes $name $bottom $entries $heads_up
    set drains {}
    foreach {gx net source drain} $entries { lappend drains $drain }
    drain_line $bottom $drains
    gate_stubs $bottom $entries $heads_up $lines
    jogs $start $base $direction $pad $routes
}

# gate spines
foreach {net y1 y2} {g 8.45 72.65 g2 8.97 23.87 g3 9.49 80.85 g4 10.01 81.37} {
    rect metal3 [expr {$spine($net) - 0.15}] $y1 [expr {$spine($net) + 0.15}] $y2
}

# wells and taps
rect nwell 0.6 10.38 19.9 98.14
rect nwell 0.6 5.68 13.86 10.38

proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2}]
    rect hvnsc [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
}

ntap 1.30 39.97 19.20 40.42
rect metal1 1.0 39.48 20.35 40.91
via1 20.05 40.2
ntap 1.30 68.70 19.20 69.15
rect metal1 1.0 68.75 20.35 69.10
via1 20.05 68.925 {0.13 0.175}
ntap 1.30 97.07 19.20 97.52
rect metal1 1.0 96.58 20.35 97.47
foreach x {2.0 6.0 10.0 14.0 18.0 20.05} {
    via1 $x 97.3 {0.13 0.15} {0.3 0.15}
    via2 $x 97.3 {0.3 0.15}
}
rect metal2 19.75 10.53 20.35 97.45

# range switches as one shared-diffusion chain; the device order is an Euler path
# through the switch nets, so every shared node is the same net on both sides
set chain_gates {div32 div16 div8 div16 div32 div8_b div16_b div32_b bypass_b div32 div32_b div16_b div32_b}
set chain_nodes {g3 p3a vdd p2a p2b g2 g g2 g vdd g4 g g3 g}
array set chain_line {g 8.60 g2 9.12 g3 9.64 g4 10.16 vdd 10.68}
array set reach {vdd {1.13 20.05} g {14.66} g2 {} g3 {} g4 {}}
for {set k 0} {$k < 13} {incr k} {
    set gx [expr {2.09 + 0.88 * $k}]
    place $switch 0 $gx 7.575 S$k
    via1 $gx 7.1
    lappend gate_points([lindex $chain_gates $k]) $gx 7.1
}
for {set k 0} {$k < 14} {incr k} {
    set net [lindex $chain_nodes $k]
    if {![info exists chain_line($net)]} continue
    set x [expr {1.65 + 0.88 * $k}]
    vline metal1 $x 7.6 [expr {$chain_line($net) + 0.15}]
    via1 $x $chain_line($net)
    lappend reach($net) $x
}
foreach net {g g2 g3 g4} { lappend reach($net) $spine($net) }
foreach net [array names chain_line] {
    hline metal2 [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $chain_line($net)
    if {$net ne "vdd"} { via2 $spine($net) $chain_line($net) }
}
ntap 1.5 6.30 13.24 6.75
rect metal1 1.0 6.35 13.24 6.70
vline metal1 1.13 6.35 10.83
via1 1.13 10.68

# output and bypass switches sit right above the drain and out pins
place $wide 0 15.1 3.595 MSI
place $narrow 0 16.9 3.595 MBN
place $wide 0 18.7 3.595 MSO
rect hvpsd 14.5 2.0 19.5 2.45
rect hvpsc 14.65 2.145 19.35 2.305
rect metal1 14.5 2.05 19.5 2.40
foreach x {14.9 19.15} {
    via1 $x 2.225 {0.13 0.15} {0.3 0.15}
    via2 $x 2.225 {0.3 0.15}
}

rect metal1 15.385 3.35 16.615 3.65
via1 16.0 3.5
rect metal2 15.9 0.25 16.1 3.65
via2 16.0 0.4
rect metal1 17.185 3.35 18.415 3.65
via1 17.8 3.5
rect metal2 17.7 1.05 17.9 3.65
via2 17.8 1.2
via1 14.66 3.5
rect metal2 14.56 3.35 14.76 8.75
via1 19.13 3.5
rect metal2 19.03 3.35 19.23 6.55
via1 19.13 6.4
rect metal1 18.96 6.25 19.245 11.2
foreach {gx y net} {15.1 4.45 bypass_b 16.9 4.2 bypass 18.7 4.45 bypass_b} {
    rect metal1 [expr {$gx - 0.13}] [expr {$y - 0.31}] [expr {$gx + 0.13}] [expr {$y + 0.15}]
    via1 $gx $y
    lappend gate_points($net) $gx $y
}

# control tracks on metal1, pins on metal3
array set track {div8 3.1 div8_b 3.5 div16 3.9 div32 4.3 div32_b 4.7 div16_b 5.1 bypass 5.5 bypass_b 5.9}
set channel {bypass 7.50 bypass_b 8.06 div4 8.62 div4_b 9.18 div8 9.74 div8_b 10.30
    div16 10.86 div16_b 11.42 div32 11.98 div32_b 12.54}
# bypass and bypass_b drop between chain gates, so their bars reach left
set pins {
    bypass 6.93 0.4 bypass_b 7.81 1.2 div4 8.62 0.4 div4_b 9.18 1.2 div8 9.74 0.4 div8_b 10.30 1.2
    div16 10.86 0.4 div16_b 11.42 1.2 div32 11.98 0.4 div32_b 12.54 1.2
}
foreach {net x y} $pins {
    set x1 [expr {min($x - 0.3, [dict get $channel $net] - 0.3)}]
    set x2 [expr {max($x + 0.3, [dict get $channel $net] + 0.3)}]
    pin $net $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    if {![info exists track($net)]} continue
    set ty $track($net)
    via2 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    set points $x
    foreach {gx gy} $gate_points($net) {
        lappend points $gx
        if {abs($gx - $x) < 0.45} {
            hline metal2 $gx $x $ty
        } else {
            via1 $gx $ty {0.15 0.105}
        }
        rect metal2 [expr {$gx - 0.1}] [expr {min($ty, $gy) - 0.15}] [expr {$gx + 0.1}] [expr {max($ty, $gy) + 0.15}]
    }
    hline metal1 [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $ty 0.105
    via1 $x $ty {0.15 0.105}
}
pin drain 15.70 0.15 17.32 0.65
pin out 17.28 0.95 17.95 1.45
pin vss 0 1.75 $width 2.75
pin vdd 0 97.15 $width 98.15

box 0 0 [um $width] [um $height]
units internal
property FIXED_BBOX [box values]
units microns

# generated device cells take the block's name, so that the channel can read every block at once
foreach child [cellname list children tia_mirror] {
    if {[string first tia_mirror_ $child] != 0} {
        cellname rename $child tia_mirror_$child
    }
}
select top cell
writeall force
quit -noprompt
