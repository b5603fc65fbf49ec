file mkdir build/layout/tia_offset
cd build/layout/tia_offset
foreach old [glob -nocomplain *.mag] { file delete $old }

drc off
load tia_offset
select top cell

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# devices

proc device {name type w l cx cy} {
    global dev
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$cx - ($x2 - $x1) / 2.0}]]um [g [expr {$cy - ($y2 - $y1) / 2.0}]]um
    select clear
    set dev($name) [list $cx $cy $w $l]
}

proc lx {name} { global dev; lassign $dev($name) cx cy w l; expr {$cx - $l / 2.0 - 0.19} }
proc rx {name} { global dev; lassign $dev($name) cx cy w l; expr {$cx + $l / 2.0 + 0.19} }
proc cx {name} { global dev; lindex $dev($name) 0 }
proc cy {name} { global dev; lindex $dev($name) 1 }
proc gtop {name} { global dev; lassign $dev($name) cx cy w l; expr {$cy + $w / 2.0 + 0.22} }
proc gbot {name} { global dev; lassign $dev($name) cx cy w l; expr {$cy - $w / 2.0 - 0.22} }

# vias and wires

proc v1 {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    r metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# the gate strip is only 0.16 um tall, so its via sits off centre and the
# pad grows away from the channel
proc v1gate {x y dir} {
    set yc [expr {$y + 0.03 * $dir}]
    r metal1 [expr {$x - 0.15}] [expr {$y - 0.08 * $dir}] [expr {$x + 0.15}] [expr {$y + 0.18 * $dir}]
    r metal2 [expr {$x - 0.1}] [expr {$yc - 0.15}] [expr {$x + 0.1}] [expr {$yc + 0.15}]
    r via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    return $yc
}

proc v2 {x y} {
    r metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    r metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc m2v {x y1 y2} { r metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
proc m2h {y x1 x2} { r metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m3h {y x1 x2} { r metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# lines of one net that land closer than a via pitch share a single via2
proc bus {y xs} {
    set xs [lsort -real $xs]
    m3h $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    set last -100
    foreach x $xs {
        if {$x - $last < 0.45} {
            r metal2 [expr {$last - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            continue
        }
        v2 $x $y
        set last $x
    }
}

proc pin {name x1 y1 x2 y2} {
    r metal3 $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c metal3
    port make
}

proc strip_via {name side} {
    if {$side eq "l"} { set x [lx $name] } else { set x [rx $name] }
    v1 $x [cy $name]
    return $x
}

# join the two diffusion strips of neighbours that share a net
proc bridge {left right} {
    global dev
    set w [lindex $dev($left) 2]
    set h [expr {min($w / 2.0 - 0.07, 0.5)}]
    r metal1 [expr {[rx $left] - 0.13}] [expr {[cy $left] - $h}] [expr {[lx $right] + 0.13}] [expr {[cy $left] + $h}]
    return [expr {([rx $left] + [lx $right]) / 2.0}]
}

# tie a drain strip to its own top gate strip
proc diode {name side} {
    global dev
    lassign $dev($name) x y w l
    set top [expr {[gtop $name] + 0.08}]
    if {$side eq "l"} {
        set sx [lx $name]
        r metal1 [expr {$sx - 0.13}] [expr {$y + $w / 2.0 - 0.5}] [expr {$sx + 0.13}] $top
        r metal1 [expr {$sx - 0.13}] [expr {$top - 0.16}] [expr {$x - $l / 2.0 + 0.3}] $top
    } else {
        set sx [rx $name]
        r metal1 [expr {$sx - 0.13}] [expr {$y + $w / 2.0 - 0.5}] [expr {$sx + 0.13}] $top
        r metal1 [expr {$x + $l / 2.0 - 0.3}] [expr {$top - 0.16}] [expr {$sx + 0.13}] $top
    }
}

# an unused gate strip of a short device is below the metal1 area rule
proc gate_pad {name where} {
    global dev
    lassign $dev($name) x y w l
    set h [expr {$l / 2.0 - 0.02}]
    if {$where eq "top"} {
        set yg [gtop $name]
        r metal1 [expr {$x - $h}] [expr {$yg - 0.08}] [expr {$x + $h}] [expr {$yg + 0.14}]
    } else {
        set yg [gbot $name]
        r metal1 [expr {$x - $h}] [expr {$yg - 0.14}] [expr {$x + $h}] [expr {$yg + 0.08}]
    }
}

# a 0.32 um tap gives exactly the minimum thick oxide width, so the oxide
# that magic grows around a lone tap row does not stretch past its ends
proc ptap {x1 x2 y} {
    r hvpsd $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    r metal1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    r hvpsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc ntap {x1 x2 y} {
    r hvnsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    r metal1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    r hvnsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

# gate strips of stacked rows on one net merge into a metal1 band
proc band {lower upper x1 x2} {
    r metal1 $x1 [expr {[gtop $lower] - 0.08}] $x2 [expr {[gbot $upper] + 0.08}]
    return [expr {([gtop $lower] + [gbot $upper]) / 2.0}]
}

set width 20.5
set track {
    add 5.26 add_b 5.82 subtract 6.38 subtract_b 6.94 bypass 7.50 bypass_b 8.06
    div4 8.62 div4_b 9.18 div8 9.74 div8_b 10.30 div16 10.86 div16_b 11.42
    div32 11.98 div32_b 12.54 ioff 14.22 ibias 14.78 elec 16.46
}

# vertical metal2 runs that cross several rows
set elec_lane 0.4
set sd_lane 20.1
set ss_link 18.3
set vss_link 18.98
set vdd_link 12.0
set ts_right 19.45
set nd_x 17.9

# mirror columns
set xl 5.71
set xr 14.79
set xm 10.25

# standing sink array, drains of every unit on the column's ss line

pin vss 0 0 $width 1.0
set array_y0 1.75
set tap_0 0.6
ptap 1.2 19.3 $tap_0

set column_x {4.0 9.75 15.5}
set pattern {
    {16 32 16}
    {8 32 8}
    {32 sd 32}
    {32 sd 32}
    {16 32 16}
    {4 32 dummy}
}
set slots(0) {16 2.4 8 2.85 32 3.3 4 3.75}
set slots(1) {sd 9.03 32 10.17}
set slots(2) {16 14.6 8 15.75 32 17.0}
set drain_side {l r r}

array set count {4 0 8 0 16 0 32 0 sd 0}
set row 0
foreach units $pattern {
    set y [expr {$array_y0 + 1.95 * $row}]
    for {set c 0} {$c < 3} {incr c} {
        set net [lindex $units $c]
        if {$net eq "dummy"} {
            device MS_dummy sg13_hv_nmos 1.0 4.0 [lindex $column_x $c] $y
            diode MS_dummy l
            diode MS_dummy r
            strip_via MS_dummy [expr {[lindex $drain_side $c] eq "l" ? "r" : "l"}]
            continue
        }
        if {$net eq "sd"} { set prefix MSD } else { set prefix MS$net }
        set name ${prefix}_$count($net)
        incr count($net)
        device $name sg13_hv_nmos 1.0 4.0 [lindex $column_x $c] $y
        set side [lindex $drain_side $c]
        set other [expr {$side eq "l" ? "r" : "l"}]
        strip_via $name $other
        if {$net eq "sd"} {
            diode $name $side
        } else {
            strip_via $name $side
        }
        set slot [dict get $slots($c) $net]
        set yv [v1gate $slot [gtop $name] 1]
        lappend gate_y($c,$net) $yv
    }
    incr row
}

# the sink buses run over the upper unit rows, vss on top so that the
# switch row reaches it without passing the array source lines
set bus_y [dict create]
foreach net {vss ss sd g32 g16 g8 g4} {
    dict set bus_y $net [expr {$array_y0 + 10.2 - 0.6 * [dict size $bus_y]}]
}
set tap_a [expr {$array_y0 + 11.05}]
set array_top [expr {$array_y0 + 1.95 * 5 + 0.15}]
ptap 1.2 19.3 $tap_a

foreach c {0 1 2} side $drain_side {
    set x [lindex $column_x $c]
    if {$side eq "l"} {
        set drain [expr {$x - 2.19}]; set source [expr {$x + 2.19}]
    } else {
        set drain [expr {$x + 2.19}]; set source [expr {$x - 2.19}]
    }
    m2v $drain [expr {$array_y0 - 0.15}] $array_top
    lappend on_bus(ss) $drain
    m2v $source 0.2 [dict get $bus_y vss]
    v2 $source 0.2
    v1 $source $tap_0
    lappend on_bus(vss) $source
    foreach {net slot} $slots($c) {
        set key [expr {$net eq "sd" ? "sd" : "g$net"}]
        set ys [lsort -real [concat $gate_y($c,$net) [dict get $bus_y $key]]]
        m2v $slot [lindex $ys 0] [lindex $ys end]
        lappend on_bus($key) $slot
    }
}

# divider switches and the bypass chain

set ya [expr {$tap_a + 1.2}]
set row_a {
    MSC  1.0 subtract_b
    MSB  1.0 add_b
    MSA  1.0 bypass_b
    MG4  0.5 div4
    MG4L 0.5 div4_b
    MG8  0.5 div8
    MG8L 0.5 div8_b
    MG16 0.5 div16
    MG16L 0.5 div16_b
    MG32 0.5 div32
    MG32L 0.5 div32_b
}
set i 0
foreach {name w control} $row_a {
    set position($name) [expr {1.9 + 1.4 * $i}]
    device $name sg13_hv_nmos $w 0.5 $position($name) $ya
    lappend gates($control) [list $name top]
    gate_pad $name bottom
    incr i
}

bridge MSC MSB
bridge MSB MSA
set x [strip_via MSC l]
m2h $ya [expr {$elec_lane - 0.1}] $x

set x [strip_via MSA r]
m2v $x $ya [dict get $bus_y ss]
lappend on_bus(ss) $x

foreach k {4 8 16 32} {
    set x [strip_via MG$k l]
    m2v $x $ya [dict get $bus_y sd]
    lappend on_bus(sd) $x
    set x [bridge MG$k MG${k}L]
    v1 $x $ya
    m2v $x $ya [dict get $bus_y g$k]
    lappend on_bus(g$k) $x
    set x [strip_via MG${k}L r]
    m2v $x $ya [dict get $bus_y vss]
    v1 $x $tap_a
    lappend on_bus(vss) $x
}

lappend on_bus(vss) $vss_link
lappend on_bus(ss) $ss_link
lappend on_bus(sd) $sd_lane
dict for {net y} $bus_y { bus $y $on_bus($net) }
unset on_bus

# mode switches, the subtract branch pmos sits in its own well

set row_b {
    MSH1 add      vdd ss
    MNT  add      elec ta
    MNH  add_b    vdd ta
    MSH0 subtract vdd ss
    MPT  subtract ts elec
    MSH2 bypass   vdd ss
}
set controls {
    add add_b subtract subtract_b bypass bypass_b
    div4 div4_b div8 div8_b div16 div16_b div32 div32_b
}

set i 0
foreach {name control left right} $row_b {
    set position($name) [expr {2.6 + 1.4 * $i}]
    set side_nets($name) [list $left $right]
    lappend gates($control) [list $name bottom]
    incr i
}
set mph_x 12.4
set position(MPH) $mph_x
lappend gates(subtract) [list MPH bottom]

# pin rows between the two switch rows, packed greedily
set bars {}
foreach control $controls {
    set xt [dict get $track $control]
    set lo [expr {$xt - 0.3}]
    set hi [expr {$xt + 0.3}]
    foreach gate $gates($control) {
        set x $position([lindex $gate 0])
        set lo [expr {min($lo, $x - 0.2)}]
        set hi [expr {max($hi, $x + 0.2)}]
    }
    lappend bars [list $control $lo $hi]
}
set bars [lsort -real -index 1 $bars]
set row_end {}
foreach bar $bars {
    lassign $bar control lo hi
    set k 0
    while {$k < [llength $row_end] && [lindex $row_end $k] + 0.3 > $lo} { incr k }
    if {$k == [llength $row_end]} { lappend row_end $hi } else { lset row_end $k $hi }
    set bar_row($control) $k
    set bar_span($control) [list $lo $hi]
}
set pin_rows [llength $row_end]
set pin_y0 [expr {$ya + 1.4}]
set yb [expr {$pin_y0 + 0.75 * ($pin_rows - 1) + 1.25}]

foreach {name control left right} $row_b {
    device $name sg13_hv_nmos 1.0 0.5 $position($name) $yb
    gate_pad $name top
}
device MPH sg13_hv_pmos 1.0 0.5 $mph_x $yb
gate_pad MPH top
set side_nets(MPH) {ts vss}
r nwell [expr {$mph_x - 1.21}] [expr {$yb - 1.12}] [expr {$mph_x + 1.92}] [expr {$yb + 1.12}]
r hvnsd [expr {$mph_x + 1.0}] [expr {$yb - 0.5}] [expr {$mph_x + 1.3}] [expr {$yb + 0.5}]
r metal1 [expr {$mph_x + 1.0}] [expr {$yb - 0.45}] [expr {$mph_x + 1.3}] [expr {$yb + 0.45}]
r hvnsc [expr {$mph_x + 1.07}] [expr {$yb - 0.43}] [expr {$mph_x + 1.23}] [expr {$yb + 0.43}]
set x [expr {$mph_x + 1.15}]
v1 $x $yb

set bus2_y [dict create ss [expr {$yb + 0.5}] vss [expr {$yb + 1.1}] elec [expr {$yb + 1.7}] \
    ts [expr {$yb + 2.3}] ta [expr {$yb + 2.9}] vdd [expr {$yb + 3.5}]]
m2v $x $yb [dict get $bus2_y vdd]
lappend on_bus(vdd) $x

foreach name {MSH1 MNT MNH MSH0 MPT MSH2 MPH} {
    lassign $side_nets($name) left right
    foreach side {l r} net [list $left $right] {
        set x [strip_via $name $side]
        m2v $x [cy $name] [dict get $bus2_y $net]
        lappend on_bus($net) $x
    }
}

foreach control $controls {
    set y [expr {$pin_y0 + 0.75 * $bar_row($control)}]
    lassign $bar_span($control) lo hi
    pin $control $lo [expr {$y - 0.25}] $hi [expr {$y + 0.25}]
    foreach gate $gates($control) {
        lassign $gate name where
        set x [cx $name]
        if {$where eq "top"} {
            set yv [v1gate $x [gtop $name] 1]
        } else {
            set yv [v1gate $x [gbot $name] -1]
        }
        m2v $x $yv $y
        v2 $x $y
    }
}

# links between the two bus strips and the lanes
m2v $ss_link [dict get $bus_y ss] [dict get $bus2_y ss]
lappend on_bus(ss) $ss_link
lappend on_bus(vss) $vss_link
lappend on_bus(elec) $elec_lane
lappend on_bus(ts) $ts_right
lappend on_bus(ta) $xm
lappend on_bus(vdd) $vdd_link
dict for {net y} $bus2_y { bus $y $on_bus($net) }

# offset sink mirror, MND in the middle row between the MNS units

set tap_n0 [expr {$yb + 1.95}]
set yn0 [expr {$yb + 4.6}]
set yn1 [expr {$yn0 + 4.94}]
set yn2 [expr {$yn1 + 4.94}]
ptap 1.37 19.13 $tap_n0

device MNS_0 sg13_hv_nmos 4.0 8.0 $xl $yn0
device MNS_1 sg13_hv_nmos 4.0 8.0 $xr $yn0
device MND sg13_hv_nmos 4.0 8.0 $xm $yn1
device MNS_2 sg13_hv_nmos 4.0 8.0 $xl $yn2
device MNS_3 sg13_hv_nmos 4.0 8.0 $xr $yn2

band MNS_0 MND [expr {$xl - 3.98}] [expr {$xr + 3.98}]
band MND MNS_2 [expr {$xl - 3.98}] [expr {$xr + 3.98}]
diode MND l

foreach row {0 2} {
    set x [bridge MNS_$row MNS_[expr {$row + 1}]]
    v1 $x [cy MNS_$row]
    strip_via MNS_$row l
    strip_via MNS_[expr {$row + 1}] r
}
m2v $xm [dict get $bus2_y ta] $yn2

set tap_n1 [expr {$yn2 + 2.82}]
ptap 1.37 19.13 $tap_n1
pin vss 0 [expr {$yn1 - 0.5}] $width [expr {$yn1 + 0.5}]
foreach x [list [lx MNS_0] $vss_link] {
    v1 $x $tap_n0
    v1 $x $tap_n1
    v2 $x $yn1
}
m2v [lx MNS_0] $tap_n0 $tap_n1
m2v $vss_link [dict get $bus_y vss] $tap_n1
set x [rx MND]
v1 $x [expr {$yn1 - 0.25}]
v2 $x [expr {$yn1 + 0.25}]
m2v $x [expr {$yn1 - 0.25}] [expr {$yn1 + 0.25}]

# offset source mirror, MR and MC in the middle row between the MPS units

set nwell_bottom [expr {$tap_n1 + 0.16 + 0.62}]
set tap_p0 [expr {$nwell_bottom + 0.77}]
set yp0 [expr {$tap_p0 + 2.9}]
set yp1 [expr {$yp0 + 4.94}]
set yp2 [expr {$yp1 + 4.94}]
ntap 1.37 19.13 $tap_p0

device MPS_0 sg13_hv_pmos 4.0 8.0 $xl $yp0
device MPS_1 sg13_hv_pmos 4.0 8.0 $xr $yp0
device MR sg13_hv_pmos 4.0 8.0 $xl $yp1
device MC sg13_hv_pmos 4.0 8.0 $xr $yp1
device MPS_2 sg13_hv_pmos 4.0 8.0 $xl $yp2
device MPS_3 sg13_hv_pmos 4.0 8.0 $xr $yp2

set ioff_band [band MPS_0 MR [expr {$xl - 3.98}] [expr {$xr + 3.98}]]
band MR MPS_2 [expr {$xl - 4.32}] [expr {$xr + 3.98}]
diode MR l

foreach {left right} {MPS_0 MPS_1 MR MC MPS_2 MPS_3} {
    set x [bridge $left $right]
    v1 $x [cy $left]
}

# drains of the outer MPS units reach the ts lines
foreach name {MPS_0 MPS_2} { strip_via $name l }
foreach name {MPS_1 MPS_3} {
    set x [strip_via $name r]
    m2h [cy $name] [expr {$x - 0.1}] [expr {$ts_right + 0.1}]
}
set ts_top [expr {$yp2 + 0.8}]
m2v [lx MPS_0] $yp0 $ts_top
m2v $ts_right [dict get $bus2_y ts] $ts_top
bus $ts_top [list [lx MPS_0] $ts_right]

# MC drain down to the gate of the sink mirror
set x [strip_via MC r]
m2h $yp1 [expr {$nd_x - 0.1}] [expr {$x + 0.1}]
set yv [v1gate $nd_x [gtop MNS_3] 1]
m2v $nd_x $yv $yp1

set x [dict get $track ioff]
set y [expr {$ioff_band + 0.7}]
v1 $x $ioff_band
m2v $x $ioff_band $y
v2 $x $y
pin ioff [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]

pin vdd 0 [expr {$yp1 - 0.5}] $width [expr {$yp1 + 0.5}]
v2 $xm $yp1
m2v $vdd_link [dict get $bus2_y vdd] $yp1
v2 $vdd_link $yp1

# standing sink source, MSP1 to MSP3 in series

set msp_x 14.0
set ym0 [expr {$yp2 + 3.45}]
set ym1 [expr {$ym0 + 1.94}]
set ym2 [expr {$ym1 + 1.94}]
device MSP1 sg13_hv_pmos 1.0 9.0 $msp_x $ym0
device MSP2 sg13_hv_pmos 1.0 9.0 $msp_x $ym1
device MSP3 sg13_hv_pmos 1.0 9.0 $msp_x $ym2
set ibias_band [band MSP1 MSP2 [expr {$msp_x - 4.48}] [expr {$msp_x + 4.48}]]
band MSP2 MSP3 [expr {$msp_x - 4.48}] [expr {$msp_x + 4.48}]

set x [strip_via MSP1 l]
m2h $ym0 [expr {$x - 0.1}] [expr {$xm + 0.1}]
strip_via MSP1 r
strip_via MSP2 r
m2v [rx MSP1] $ym0 $ym1
strip_via MSP2 l
strip_via MSP3 l
m2v [lx MSP2] $ym1 $ym2
set x [strip_via MSP3 r]
m2h $ym2 [expr {$x - 0.1}] [expr {$sd_lane + 0.1}]
m2v $sd_lane [dict get $bus_y sd] $ym2

set tap_p1 [expr {$ym2 + 1.22}]
ntap 1.37 19.13 $tap_p1
v1 $xm $tap_p0
v1 $xm $tap_p1
m2v $xm $tap_p0 $tap_p1
r nwell 0.75 $nwell_bottom 19.75 [expr {$tap_p1 + 0.77}]

set x [dict get $track ibias]
v1 $x $ibias_band
m2v $x $ibias_band $ym1
v2 $x $ym1
pin ibias [expr {$x - 0.3}] [expr {$ym1 - 0.25}] [expr {$x + 0.3}] [expr {$ym1 + 0.25}]

m2v $elec_lane $ya $ym2
v2 $elec_lane $ym2
pin elec 0.25 [expr {$ym2 - 0.25}] [expr {[dict get $track elec] + 0.3}] [expr {$ym2 + 0.25}]

# generated device cells take the block's name, so that the channel can read every block at once
foreach child [cellname list children tia_offset] {
    cellname rename $child tia_offset_$child
}
select top cell
puts "tia_offset bbox [box values] pin rows $pin_rows"
writeall force
quit -noprompt
