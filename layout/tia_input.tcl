file mkdir build/layout/tia_input
cd build/layout/tia_input
foreach stale [glob -nocomplain *.mag *.gds *.ext] {
    file delete $stale
}

drc off
snap internal
load tia_input -force

set width 20.5
set marks {}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via pads are sized for the 0.144 um2 minimum area of metal2 and metal3
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.2
    square via1 $x $y 0.105
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.105
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc m1 {x1 y1 x2 y2} {vwire metal1 $x1 $y1 $y2; hwire metal1 $y2 $x1 $x2}
proc m2 {x y1 y2} {vwire metal2 $x $y1 $y2}
proc m3 {y x1 x2} {hwire metal3 $y $x1 $x2 0.15}

# metal2 runs vertically and metal3 horizontally, metal1 stays local
proc vwire {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {half 0.13}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc device {kind name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

proc terminal {name {label G}} {
    findlabel $name/$label
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc mos {kind name x y w l nf} {
    return [device $kind $name $x $y w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
}

# hv substrate or well tap strip, contacts along its whole length
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff hvpsubdiff; set cont hvpsubdiffcont} else {set diff hvnsubdiff; set cont hvnsubdiffcont}
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc mark {layer bounds grow} {
    global marks
    lassign $bounds x1 y1 x2 y2
    lappend marks [list $layer 0 [expr {round(($x1 - $grow) * 1000)}] [expr {round(($y1 - $grow) * 1000)}] \
        [expr {round(($x2 + $grow) * 1000)}] [expr {round(($y2 + $grow) * 1000)}]]
}

# straight segments joined by metal1 at alternate ends, both terminals on top
proc resistor {kind name x y count length} {
    set bounds [device $kind $name $x $y w 0.5 l $length nx $count guard 0 bar 0 vias 0]
    lassign $bounds x1 y1 x2 y2
    set top [expr {$y2 - 0.19}]
    set bottom [expr {$y1 + 0.19}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {$x1 + 0.25 + 0.98 * $k}]
        set yb [expr {$k % 2 ? $top : $bottom}]
        rect metal1 [expr {$xa - 0.23}] [expr {$yb - 0.145}] [expr {$xa + 0.98 + 0.23}] [expr {$yb + 0.145}]
    }
    mark 111 $bounds 0.18
    if {$kind eq "rhigh"} {mark 7 $bounds 0.18}
    return [list [expr {$x1 + 0.25}] $top [expr {$x1 + 0.25 + 0.98 * ($count - 1)}] $top $bounds]
}

proc record {kind data} {
    return [binary format S [expr {4 + [string length $data]}]][binary format H4 $kind]$data
}

# magic leaves EXTBlock (111/0) of rppd and rhigh and nSD (7/0) of rhigh out of
# its GDS, so they are written here as a read-only GDS cell
proc marker_cell {name boxes} {
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set text [expr {[string length $name] % 2 ? "$name\0" : $name}]
    set out [record 0002 [binary format S 600]]
    append out [record 0102 $stamp] [record 0206 $text]
    append out [record 0305 [binary format H16H16 3E4189374BC6A7F0 3944B82FA09B5A54]]
    append out [record 0502 $stamp] [record 0606 $text]
    foreach item $boxes {
        lassign $item layer type x1 y1 x2 y2
        append out [record 0800 ""] [record 0D02 [binary format S $layer]] [record 0E02 [binary format S $type]]
        append out [record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [record 1100 ""]
    }
    append out [record 0700 ""] [record 0400 ""]
    set file [open $name.gds wb]
    puts -nonewline $file $out
    close $file
}

proc power_bar {net y1 y2} {
    global width
    rect metal3 0 $y1 $width $y2
    box [um 0] [um $y1] [um $width] [um $y2]
    label $net c metal3
    port make
}

proc pin_bar {net x y {x1 ""} {x2 ""}} {
    if {$x1 eq ""} {set x1 [expr {$x - 0.4}]}
    if {$x2 eq ""} {set x2 [expr {$x + 0.4}]}
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    box [um $x1] [um [expr {$y - 0.25}]] [um $x2] [um [expr {$y + 0.25}]]
    label $net c metal3
    port make
}

proc gate_via {name {label G}} {
    lassign [terminal $name $label] x y
    via1 $x [expr {$y + 0.1}]
    return [list $x [expr {$y + 0.1}]]
}

# gate tap lifted and shifted sideways, with a narrow metal2 pad, for switches
# whose drain trunk passes right beside the gate
proc gate_side {name x} {
    lassign [terminal $name G] gx gy
    set y [expr {$gy + 0.5}]
    rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] [expr {$y + 0.15}]
    rect metal1 [expr {min($gx, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($gx, $x) + 0.15}] [expr {$y + 0.15}]
    square metal2 $x $y 0.15
    square via1 $x $y 0.105
    return [list $x $y]
}

# source or drain strip carried down below the device
proc drop {name label y} {
    lassign [terminal $name $label] x center
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $center
}

proc xof {point} {return [lindex $point 0]}
proc yof {point} {return [lindex $point 1]}

# supply spines, vss on the left edge and vdd on the right edge
set vss_x 0.75
set vdd_x 19.75

# bottom vss bar and substrate tap
power_bar vss 0 1.2
tap p 0.9 19.6 1.8
rect metal1 0.8 0.3 19.7 1.95
foreach x {2.0 6.0 10.0 14.0 18.0} {
    via1 $x 0.6
    via2 [expr {$x + 0.6}] 0.6
    rect metal2 [expr {$x - 0.2}] 0.4 [expr {$x + 0.8}] 0.8
}

# rhigh band
set band1 2.4
lassign [resistor rhigh XRREF 1.3 $band1 14 33.57] replica_x replica_y ceiling_ref_x ceiling_ref_y
lassign [resistor rhigh XRB 15.3 $band1 2 32.5] rb_vss_x rb_vss_y comp_low_x comp_low_y
lassign [resistor rhigh XRG 17.5 $band1 2 25.0] rg_boost_x rg_boost_y gain_end_x gain_end_y
set band1_top [expr {$band1 + 34.43}]

# rppd band
set band2 [expr {$band1_top + 1.6}]
set tap2 [expr {$band2 - 0.8}]
tap p 0.9 19.6 $tap2
lassign [resistor rppd XRC 1.3 $band2 14 29.285] zero_x zero_y rc_boost_x rc_boost_y
lassign [resistor rppd XRS 15.3 $band2 4 22.5] load_source_x load_source_y rs_vdd_x rs_vdd_y
set band2_top [expr {$band2 + 30.145}]
m1 $rb_vss_x $rb_vss_y $rb_vss_x $tap2
m1 $rs_vdd_x $rs_vdd_y $vdd_x $rs_vdd_y
via1 $vdd_x $rs_vdd_y

# pmos region on vdd
set pmos [expr {$band2_top + 1.6}]
set tap3 [expr {$pmos - 0.8}]
tap p 0.9 19.6 $tap3
set load_y [expr {$pmos + 1.2}]
mos sg13_hv_pmos XMLOAD 0.8 $load_y 5 4 1
mos sg13_hv_pmos XMLOADXA 5.8 $load_y 5 4 1
mos sg13_hv_pmos XMLOADXB 10.8 $load_y 5 4 1
set bias_y [expr {$load_y + 7.0}]
mos sg13_hv_pmos XMBIAS 0.8 $bias_y 1 8 1
mos sg13_hv_pmos XMPFS 9.8 $bias_y 0.4 8 1
set ref_y [expr {$bias_y + 2.6}]
mos sg13_hv_pmos XMREF 0.8 $ref_y 0.3 8 1
mos sg13_hv_pmos XMREFC 9.8 $ref_y 0.3 8 1
set switch_y [expr {$ref_y + 2.4}]
mos sg13_hv_pmos XMLOADXS 11.78 $switch_y 1 0.4 1
mos sg13_hv_pmos XMLOADXD 14.3 $switch_y 1 0.4 1
mos sg13_hv_pmos XMFLOORS 16.9 $switch_y 1 0.4 1
set pmos_top [expr {$switch_y + 3.8}]
rect nwell 0.6 $pmos 19.9 $pmos_top
set ntap_low [expr {$pmos + 0.85}]
set ntap_high [expr {$pmos_top - 0.85}]
foreach y [list $ntap_low $ntap_high] {
    tap n 1.25 19.25 $y
    hwire metal1 $y 19.25 $vdd_x 0.15
}
power_bar vdd [expr {$pmos + 0.05}] [expr {$pmos + 1.15}]
foreach y [list $ntap_low $ntap_high] {
    via1 $vdd_x $y
}
via2 $vdd_x $ntap_low

# load_source under the loads, down to XRS
set load_source_bar [expr {$load_y + 0.25}]
foreach name {XMLOAD XMLOADXA XMLOADXB} {
    drop $name S $load_source_bar
}
hwire metal1 $load_source_bar [xof [terminal XMLOAD S]] [xof [terminal XMLOADXB S]] 0.16
via1 $load_source_x $load_source_bar
via1 $load_source_x $load_source_y
m2 $load_source_x $load_source_y $load_source_bar

# ibias gates and the diode
set gate_row [yof [terminal XMLOAD G]]
hwire metal1 $gate_row [expr {[xof [terminal XMLOAD G]] - 1.9}] [expr {[xof [terminal XMLOADXB G]] + 1.9}] 0.09
set ibias_left 5.0
set ibias_right 13.6
foreach name {XMBIAS XMREF} {
    via1 $ibias_left [yof [terminal $name G]]
}
foreach name {XMPFS XMREFC} {
    via1 $ibias_right [yof [terminal $name G]]
}
via1 $ibias_right $gate_row
m2 $ibias_right $gate_row [yof [terminal XMREFC G]]
lassign [terminal XMBIAS D] x y
stack $x $y
m3 $y $x $ibias_left
via2 $ibias_left $y
m2 $ibias_left $y [yof [terminal XMREF G]]
set ibias_bar [expr {([yof [terminal XMBIAS G]] + [yof [terminal XMREF D]]) / 2.0 + 0.05}]
via2 $ibias_left $ibias_bar
via2 $ibias_right $ibias_bar
m3 $ibias_bar $ibias_left $ibias_right
pin_bar ibias 14.78 $ibias_bar $ibias_right 15.2

# vdd sources
lassign [terminal XMBIAS S] x y
via1 $x $y
lassign [terminal XMREF S] x y
via1 $x [expr {$y - 0.12}]
m2 [xof [terminal XMBIAS S]] [yof [terminal XMBIAS S]] $ntap_high
via1 [xof [terminal XMBIAS S]] $ntap_high
foreach {name shift} {XMPFS 0 XMREFC 0.12 XMFLOORS 0} {
    lassign [terminal $name S] x y
    set y [expr {$y - $shift}]
    hwire metal1 $y $x $vdd_x
    via1 $vdd_x $y
}

# boost in the pmos region, its trunk runs up to the input row
set boost_x 12.55
set boost_row [expr {$load_y + 1.1}]
lassign [terminal XMLOAD D] x y
stack $x $boost_row
lassign [terminal XMLOADXS D] x y
via1 $boost_x $y
stack $rc_boost_x $rc_boost_y
via2 $boost_x $rc_boost_y
m2 $boost_x $rc_boost_y $boost_row
m3 $rc_boost_y $rc_boost_x $boost_x
m3 $boost_row [xof [terminal XMLOAD D]] $boost_x
via2 $boost_x $boost_row
stack $rg_boost_x $rg_boost_y
m2 $rg_boost_x $rg_boost_y [expr {$rc_boost_y - 0.8}]
via2 $rg_boost_x [expr {$rc_boost_y - 0.8}]
m3 [expr {$rc_boost_y - 0.8}] $rc_boost_x $rg_boost_x
via2 $rc_boost_x [expr {$rc_boost_y - 0.8}]
m2 $rc_boost_x [expr {$rc_boost_y - 0.8}] $rc_boost_y

# loadx_drain
set loadx_lane [expr {$switch_y - 0.35}]
foreach name {XMLOADXA XMLOADXB} {
    lassign [terminal $name D] x y
    via1 $x $y
    m2 $x $y $loadx_lane
    via2 $x $loadx_lane
}
foreach name {XMLOADXS XMLOADXD} {
    lassign [terminal $name S] x y
    via1 $x $y
    m2 $x $y $loadx_lane
    via2 $x $loadx_lane
}
m3 $loadx_lane [xof [terminal XMLOADXA D]] [xof [terminal XMLOADXD S]]

# lanes between the pmos region and the compensation region
set lane0 [expr {$pmos_top + 0.5}]
set lane_floor $lane0
set lane_follow [expr {$lane0 + 0.8}]
set lane_bypass [expr {$lane0 + 1.6}]
set lane_bypass_b [expr {$lane0 + 2.4}]
set lane_gain [expr {$lane0 + 3.2}]
set lane_ceiling [expr {$lane0 + 4.0}]
set comp [expr {$lane0 + 4.8}]

# cascode_bias from XMREF up
set cascode_x 9.0
lassign [terminal XMREF D] x y
set y [expr {$y - 0.12}]
stack $x $y
m3 $y $x $cascode_x
via2 $cascode_x $y

# follow, XMPFS drain drops under the bias row to clear XMREFC
set follow_x 17.65
set follow_low [expr {$bias_y - 0.2}]
lassign [terminal XMPFS D] x y
via1 $x $y
m2 $x $y $follow_low
via2 $x $follow_low
lassign [terminal XMLOADXD D] x2 y2
m3 $follow_low $x $x2
via2 $x2 $follow_low
via1 $x2 $y2
m2 $x2 $follow_low $lane_follow
via2 $x2 $lane_follow
m3 $lane_follow $x2 $follow_x
via2 $follow_x $lane_follow

# floor_drain
lassign [terminal XMFLOORS D] x y
via1 $x $y
m2 $x $y $lane_floor
via2 $x $lane_floor

# bypass and bypass_b gates of the pmos switches
foreach {name side} {XMLOADXD 15.65 XMFLOORS 18.25} {
    lassign [gate_side $name $side] x y
    m2 $x $y $lane_bypass
    via2 $x $lane_bypass
}
lassign [gate_side XMLOADXS 13.3] x y
m2 $x $y $lane_bypass_b
via2 $x $lane_bypass_b

# ceiling_ref from XMREFC down to XRREF, up to XMCEIL
set ceiling_x 3.2
lassign [terminal XMREFC D] x y
set y [expr {$y - 0.12}]
via1 $x $y
m2 $x $y $lane_ceiling
via2 $x $lane_ceiling
m3 $lane_ceiling $ceiling_x $x
via2 $ceiling_x $lane_ceiling
set ceiling_low [expr {$ceiling_ref_y - 0.64}]
stack $ceiling_ref_x $ceiling_ref_y
m2 $ceiling_ref_x $ceiling_ref_y $ceiling_low
via2 $ceiling_ref_x $ceiling_low
m3 $ceiling_low $ceiling_x $ceiling_ref_x
via2 $ceiling_x $ceiling_low

# replica trunk from XRREF
set replica_trunk 2.6
stack $replica_x $replica_y
m3 $replica_y $replica_x $replica_trunk
via2 $replica_trunk $replica_y

# gain_end
set gain_x 19.15
set gain_jog [expr {$band2 + 23.8}]
via1 $gain_end_x $gain_end_y
m2 $gain_end_x $gain_end_y $gain_jog
hwire metal2 $gain_jog $gain_end_x $gain_x
m2 $gain_x $gain_jog $lane_gain
via2 $gain_x $lane_gain

# zero
set zero_trunk 7.5
stack $zero_x $zero_y
m3 $zero_y $zero_x $zero_trunk
via2 $zero_trunk $zero_y

# compensation capacitor, follower and switches
set bypass_trunk 10.0
set bypass_b_trunk 8.3
set comp_bottom_x 11.83
set elec_x 14.0
foreach k {0 1 2} {
    set y [expr {$comp + 11.2 * $k}]
    mos sg13_hv_nmos XCC$k 1.3 $y 10 10 1
    set bar [expr {$y - 0.3}]
    foreach label {D S} {
        lassign [terminal XCC$k $label] x yc
        m1 $x $yc $x $bar
    }
    hwire metal1 $bar [xof [terminal XCC$k D]] $comp_bottom_x
    via1 $comp_bottom_x $bar
    lassign [terminal XCC$k G] x gate_y
    via1 $zero_trunk $gate_y
}
set comp_top [expr {$comp + 33.0}]
m2 $zero_trunk $zero_y [yof [terminal XCC2 G]]
m2 $comp_bottom_x [expr {$comp - 0.3}] [expr {$comp + 22.1}]

# substrate tap between the capacitor and the switches
set replica [expr {$comp_top + 1.6}]
rect hvpsubdiff 12.25 [expr {$comp - 0.6}] 12.61 [expr {$replica - 0.8}]
rect hvpsubdiffcont 12.35 [expr {$comp - 0.5}] 12.51 [expr {$replica - 1.3}]
rect metal1 12.28 [expr {$comp - 0.6}] 12.58 [expr {$replica - 0.8}]

# follower in its own well, tied to follow
set mpf_y [expr {$comp + 0.3}]
device sg13_hv_pmos XMPF 15.5 $mpf_y w 20 l 1 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
select cell XMPF
lassign [box values] x1 y1 x2 y2
select clear
rect nwell $x1 $y1 19.5 $y2
rect hvnsubdiff 18.5 [expr {$y1 + 0.8}] 18.86 [expr {$y2 - 0.8}]
rect hvnsubdiffcont 18.6 [expr {$y1 + 0.9}] 18.76 [expr {$y2 - 0.9}]
rect metal1 18.53 [expr {$y1 + 0.8}] 18.83 [expr {$y2 - 0.8}]
set mpf_top $y2
lassign [terminal XMPF S] x y
hwire metal1 $y $x 18.68
m2 $follow_x $lane_follow [expr {$y - 5.0}]
via1 $follow_x [expr {$y - 5.0}]
lassign [terminal XMPF D] x y
m1 $x $y $x [expr {$comp - 0.4}]
hwire metal1 [expr {$comp - 0.4}] 12.43 $x
lassign [terminal XMPF G] x y
via1 17.1 [expr {$y + 0.1}]
via2 17.1 [expr {$y + 0.1}]
m3 [expr {$y + 0.1}] $elec_x 17.1
via2 $elec_x [expr {$y + 0.1}]
set elec_low [expr {$y + 0.1}]

# gain switch and floor switch beside the follower
mos sg13_hv_nmos XMRGS 13.1 [expr {$comp + 0.6}] 1 0.45 1
mos sg13_hv_nmos XMFLOOR 13.1 [expr {$comp + 6.0}] 1 1 1
lassign [terminal XMRGS D] x y
via1 $x $y
m2 $x $y $lane_gain
via2 $x $lane_gain
m3 $lane_gain $x $gain_x
lassign [terminal XMRGS S] x y
via1 $x $y
m2 $x $y $lane_follow
via2 $x $lane_follow
m3 $lane_follow $x [xof [terminal XMLOADXD D]]
lassign [gate_via XMRGS] x y
m2 $x $y [expr {$y + 0.8}]
via2 $x [expr {$y + 0.8}]
m3 [expr {$y + 0.8}] $bypass_trunk $x
via2 $bypass_trunk [expr {$y + 0.8}]
lassign [terminal XMFLOOR D] x y
stack $x $y
m3 $y $boost_x $x
via2 $boost_x $y
# floor_drain runs down beside the follower to stay clear of the follow trunk
set floor_x 17.1
lassign [terminal XMFLOOR S] x y
stack $x $y
m3 $y $x $floor_x
via2 $floor_x $y
m2 $floor_x $y $lane_floor
via2 $floor_x $lane_floor
hwire metal2 $lane_floor $floor_x [xof [terminal XMFLOORS D]] 0.2
hwire metal3 $lane_floor $floor_x [xof [terminal XMFLOORS D]] 0.2
lassign [gate_via XMFLOOR] x y
m2 $x $y [expr {$y + 0.8}]
via2 $x [expr {$y + 0.8}]
m3 [expr {$y + 0.8}] $cascode_x $x
via2 $cascode_x [expr {$y + 0.8}]

# compensation switches above the follower
set switch3 [expr {$mpf_top + 1.1}]
mos sg13_hv_nmos XMCOMP 15.0 $switch3 2 0.45 1
mos sg13_hv_nmos XMRB16 16.4 $switch3 2 0.45 1
mos sg13_hv_nmos XMRB32 17.8 $switch3 2 0.45 1
lassign [terminal XMCOMP D] x y
stack $x $y
m3 $y $comp_bottom_x $x
via2 $comp_bottom_x $y
m2 $comp_bottom_x [expr {$comp - 0.3}] $y
set switch3_row $y
foreach {name label} {XMCOMP S XMRB16 D XMRB32 D} {
    lassign [terminal $name $label] x y
    stack $x $y
}
hwire metal3 $switch3_row [xof [terminal XMCOMP S]] [xof [terminal XMRB32 D]] 0.2
rect metal2 [expr {[xof [terminal XMCOMP S]] - 0.2}] [expr {$switch3_row - 0.2}] [expr {[xof [terminal XMRB16 D]] + 0.2}] [expr {$switch3_row + 0.2}]
via1 $comp_low_x $comp_low_y
m2 $comp_low_x $comp_low_y $switch3_row
set vss_row [expr {$switch3 - 0.35}]
foreach name {XMRB16 XMRB32} {
    drop $name S $vss_row
}
hwire metal1 $vss_row 12.43 [xof [terminal XMRB32 S]]
set lane [expr {$switch3 + 3.2}]
foreach {name net pin} {XMRB16 div16 10.86 XMRB32 div32 11.98} {
    lassign [gate_via $name] x y
    m2 $x $y $lane
    via2 $x $lane
    pin_bar $net $pin $lane [expr {$pin - 0.4}] [expr {$x + 0.2}]
    set lane [expr {$lane + 0.8}]
}
lassign [gate_via XMCOMP] x y
m2 $x $y $lane
via2 $x $lane
m3 $lane $bypass_b_trunk $x
via2 $bypass_b_trunk $lane
m2 $bypass_b_trunk $lane_bypass_b $lane
via2 $bypass_b_trunk $lane_bypass_b

# lane pins
pin_bar bypass 7.5 $lane_bypass 7.1 18.25
via2 $bypass_trunk $lane_bypass
pin_bar bypass_b 8.06 $lane_bypass_b 7.76 13.5

# replica row
tap p 0.9 19.6 [expr {$replica - 0.8}]
mos sg13_hv_nmos XMREP 1.3 $replica 10 4 1
mos sg13_hv_nmos XMSTACK 7.0 $replica 0.3 8 1
drop XMREP D [expr {$replica - 0.8}]
set replica_row [expr {[yof [terminal XMSTACK S]] - 0.12}]
lassign [terminal XMREP S] x y
stack $x $replica_row
lassign [gate_via XMREP] x y
m2 $x $y $replica_row
via2 $x $replica_row
stack [xof [terminal XMSTACK S]] $replica_row
via2 $replica_trunk $replica_row
m2 $replica_trunk $replica_y $replica_row
m3 $replica_row $replica_trunk [xof [terminal XMSTACK S]]
lassign [terminal XMSTACK D] x y
drop XMSTACK D [expr {$replica - 0.3}]
hwire metal1 [expr {$replica - 0.3}] $x $cascode_x
via1 $cascode_x [expr {$replica - 0.3}]
via1 $cascode_x [yof [terminal XMSTACK G]]

# ceiling transistor in its own well on boost, with its bypass switch
set ceiling_y [expr {$replica + 5.6}]
device sg13_hv_pmos XMCEIL 16.4 $ceiling_y w 1 l 0.5 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
select cell XMCEIL
lassign [box values] x1 y1 x2 y2
select clear
rect nwell $x1 $y1 19.5 $y2
rect hvnsubdiff 18.5 [expr {$y1 + 0.7}] 18.86 [expr {$y2 - 0.7}]
rect hvnsubdiffcont 18.6 [expr {$y1 + 0.8}] 18.76 [expr {$y2 - 0.8}]
rect metal1 18.53 [expr {$y1 + 0.7}] 18.83 [expr {$y2 - 0.7}]
set ceiling_top $y2
lassign [terminal XMCEIL S] x y
hwire metal1 $y $x 18.68
stack $x $y
pin_bar boost 15.9 $y $boost_x $x
via2 $boost_x $y
lassign [terminal XMCEIL D] xd yd
mos sg13_hv_nmos XMCEILS [expr {$xd - 0.98}] [expr {$replica + 1.0}] 1 0.45 1
drop XMCEILS D [expr {$replica - 0.8}]
lassign [terminal XMCEILS S] xs ys
via1 $xs $ys
via1 $xd $yd
m2 $xd $ys $yd
lassign [terminal XMCEILS G] x y
rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.65}]
rect metal1 15.85 [expr {$y + 0.35}] [expr {$x + 0.13}] [expr {$y + 0.65}]
stack 16.0 [expr {$y + 0.5}]
m3 [expr {$y + 0.5}] $bypass_trunk 16.0
via2 $bypass_trunk [expr {$y + 0.5}]
lassign [gate_via XMCEIL] x y
set ceiling_jog [expr {$comp_top + 0.2}]
set ceiling_side 19.1
m2 $x $y [expr {$ceiling_top + 0.4}]
via2 $x [expr {$ceiling_top + 0.4}]
m3 [expr {$ceiling_top + 0.4}] $x $ceiling_side
via2 $ceiling_side [expr {$ceiling_top + 0.4}]
m2 $ceiling_side $ceiling_jog [expr {$ceiling_top + 0.4}]
via2 $ceiling_side $ceiling_jog
m3 $ceiling_jog $ceiling_x $ceiling_side
via2 $ceiling_x $ceiling_jog
m2 $ceiling_x $ceiling_low $ceiling_jog
set replica_top [expr {$replica + 10.6}]

# booster rows, MBOOST between the two halves of MBOOSTX and XMREP right below
set booster [expr {$replica_top + 1.8}]
set booster_drain_x 4.0
set boosterx_drain_x 8.0
set bypass_top 6.47
set rows {}
foreach {name offset} {XMBOOSTXB 0.0 XMBOOST 6.0 XMBOOSTXA 12.0} {
    set y0 [expr {$booster + $offset}]
    mos sg13_hv_nmos $name 1.3 $y0 4.5 4 4
    set first [terminal $name D0]
    set pitch [expr {[xof [terminal $name S1]] - [xof $first]}]
    set center [yof $first]
    set source_bar [expr {$y0 - 0.3}]
    foreach k {0 1 2 3 4} {
        set x [expr {[xof $first] + $pitch * $k}]
        if {$k % 2} {
            m1 $x $center $x $source_bar
        } else {
            stack $x $center
        }
    }
    m3 $center [xof $first] [expr {[xof $first] + 4 * $pitch}]
    hwire metal1 $source_bar $vss_x [expr {[xof $first] + 3 * $pitch}]
    via1 $vss_x $source_bar
    set gate_y [yof [terminal $name G0]]
    hwire metal1 $gate_y [expr {[xof $first] + 0.2}] [expr {[xof $first] + 4 * $pitch - 0.2}] 0.09
    via1 $elec_x $gate_y
    lappend rows $center
}
lassign $rows xb_row boost_row_b xa_row
via2 $boosterx_drain_x $xb_row
via2 $boosterx_drain_x $xa_row
via2 $booster_drain_x $boost_row_b
set booster_top [expr {$booster + 17.05}]
set jog [expr {$booster - 0.9}]
via2 $bypass_trunk $jog
m3 $jog $bypass_top $bypass_trunk
via2 $bypass_top $jog

# input row at the top edge
set input [expr {$booster_top + 1.3}]
mos sg13_hv_nmos XMBOOSTXS 6.0 $input 2 0.45 1
mos sg13_hv_nmos XMCAS 10.0 $input 2 1 1
mos sg13_hv_nmos XM2 15.0 $input 3 1 1
lassign [terminal XMBOOSTXS D] x y
hwire metal1 $y $booster_drain_x $x
via1 $booster_drain_x $y
lassign [terminal XMBOOSTXS S] x y
hwire metal1 $y $x $boosterx_drain_x
via1 $boosterx_drain_x $y
m2 $boosterx_drain_x $xb_row $y
lassign [gate_via XMBOOSTXS] x y
m2 $bypass_top $jog $y
set link [expr {$input + 3.3}]
lassign [terminal XMCAS D] x y
stack $x $y
m2 $x $y $link
via2 $x $link
m3 $link $booster_drain_x $x
via2 $booster_drain_x $link
m2 $booster_drain_x $boost_row_b $link
lassign [terminal XMCAS S] x y
hwire metal1 $y $x $boost_x
via1 $boost_x $y
m2 $boost_x $boost_row $y
lassign [gate_via XMCAS] x y
via2 $x $y
m3 $y $cascode_x $x
via2 $cascode_x $y
m2 $cascode_x [expr {[yof [terminal XMREF D]] - 0.12}] $y

# XM2 drain, source and gate pins
set top_tap [expr {$input + 4.4}]
lassign [terminal XM2 D] x y
via1 $x $y
m2 $x $y $top_tap
via2 $x $top_tap
pin_bar drain 17.02 $top_tap 14.9 17.5
lassign [terminal XM2 S] x y
stack $x $y
via2 $elec_x $y
pin_bar elec 16.46 $y $elec_x 16.76
m2 $elec_x $elec_low $y
lassign [gate_via XM2] x y
set gate_pin [expr {$input - 0.65}]
m2 $x $y $gate_pin
via2 $x $gate_pin
pin_bar gate 15.34 $gate_pin 14.9 [expr {$x + 0.2}]

# bypass trunk, top substrate tap and supply spines
m2 $bypass_trunk $lane_bypass $jog
tap p 0.9 19.6 $top_tap
via1 $vss_x $top_tap
set height [expr {ceil(($top_tap + 0.5) * 10) / 10.0}]
m2 $vss_x 0.4 $top_tap
foreach y [list 1.6 $tap2 $tap3 [expr {$replica - 0.8}]] {
    via1 $vss_x $y
}
m2 $vdd_x $rs_vdd_y $ntap_high

marker_cell tia_input_marks $marks
gds readonly true
gds read tia_input_marks.gds
load tia_input
box 0 0 0 0
getcell tia_input_marks

# generated device cells take the block's name, so that the channel can read every block at once
foreach child [cellname list children tia_input] {
    if {[string first tia_input_ $child] != 0} {
        cellname rename $child tia_input_$child
    }
}
select top cell
property FIXED_BBOX "0 0 [um $width] [um $height]"
puts "tia_input height [format %.3f $height] um"
catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
