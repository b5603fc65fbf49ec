source [file join [file dirname [info script]] shapes.tcl]
set root [pwd]
begin tia_channel

set width 20.5
set gap 1.0

# tracks of the column's nets (Metal4, 0.28 um)
set track {
    select 1.90 select_b 2.46 reset 3.02 reset_b 3.58 integrate 4.14 integrate_b 4.70
    add 5.26 add_b 5.82 subtract 6.38 subtract_b 6.94 bypass 7.50 bypass_b 8.06
    div4 8.62 div4_b 9.18 div8 9.74 div8_b 10.30 div16 10.86 div16_b 11.42
    div32 11.98 div32_b 12.54 vreset 13.10 col 13.66 ioff 14.22 ibias 14.78
    gate 15.34 boost 15.90 elec 16.46 drain 17.02 iout 17.58 node 18.14
}
set rails {vss {0.3 1.4} vdd {19.0 20.2}}

# port rectangles of a block, read from its .mag (10 nm units, scaled by its magscale)
proc ports {cell} {
    set file [open [file join [file dirname [pwd]] $cell $cell.mag]]
    set result {}
    set unit 0.01
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            lappend result [list $name $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $result
}

proc place {cell name x y} {
    global root
    if {[lsearch [cellname list allcells] $cell] < 0} {
        addpath [file join $root build layout $cell]
    }
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select clear
}

# pins that the tracks must reach: net -> list of {x1 y1 x2 y2}
set pins {}
proc block_pins {cell y rename} {
    global pins
    foreach port [ports $cell] {
        lassign $port name layer x1 y1 x2 y2
        if {[dict exists $rename $name]} {set name [dict get $rename $name]}
        dict lappend pins $name [list $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}] $layer]
    }
}

# blocks, bottom to top
set rename {tia_mirror {out iout} tia_integrator {iin iout}}
set integrator_height 15.0
set y 0
foreach block {tia_offset tia_input tia_readout tia_integrator tia_mirror} {
    place $block x[string range $block 4 end] 0 $y
    block_pins $block $y [expr {[dict exists $rename $block] ? [dict get $rename $block] : {}}]
    if {$block eq "tia_integrator"} {
        set height $integrator_height
    } else {
        lassign [bounds x[string range $block 4 end]] x1 y1 x2 y2
        set height [expr {$y2 - $y}]
    }
    set y [expr {$y + $height + $gap}]
}

# control strip at the top, so that the switched lines reach the readout and integrator without
# passing the input block: ten inverters in two rows of five, their in and out led on metal2
# stubs to metal3 jogs in a routing channel below the lower row and above the upper row
set base [expr {$y - $gap + 0.6}]
set controls {{select reset integrate add subtract} {bypass div4 div8 div16 div32}}
set row_y {6.9 14.0}
set jog_y {{0.6 1.25 1.9 2.55 3.2 3.85 4.5 5.15 5.8 6.45} {21.0 21.65 22.3 22.95 23.6 24.25 24.9 25.55 26.2 26.85}}
set cell_x {0.75 4.55 8.35 12.15 15.95}
foreach row {0 1} {
    set y [expr {$base + [lindex $row_y $row]}]
    set k 0
    foreach control [lindex $controls $row] x $cell_x {
        place tia_inverter xinv_$control $x $y
        foreach {pin dx dy net} [list out 1.5 3.0 ${control}_b in 2.75 3.0 $control] {
            set px [expr {$x + $dx}]
            set py [expr {$y + $dy}]
            set jy [expr {$base + [lindex $jog_y $row $k]}]
            incr k
            rect metal2 [expr {$px - 0.115}] [expr {min($py, $jy) - 0.2}] [expr {$px + 0.115}] [expr {max($py, $jy) + 0.2}]
            via via2 $px $jy
            set tx [dict get $track $net]
            wire metal3 $px $jy $tx $jy 0.4
            dict lappend pins $net [list [expr {$tx - 0.2}] [expr {$jy - 0.2}] [expr {$tx + 0.2}] [expr {$jy + 0.2}] metal3]
        }
    }
    # row rails out to the supply rails
    rect metal1 0.3 $y 0.75 [expr {$y + 0.6}]
    rect metal1 19.75 [expr {$y + 5.45}] 20.2 [expr {$y + 5.95}]
    dict lappend pins vss [list 0.3 $y 1.4 [expr {$y + 0.6}] metal1]
    # clear of the last inverter's input stub at 18.7 um
    dict lappend pins vdd [list 19.3 [expr {$y + 5.45}] 20.2 [expr {$y + 5.95}] metal1]
}
set top [expr {$base + 27.4}]

# supply rails, with via arrays onto every bar of their net
foreach {net span} $rails {
    lassign $span x1 x2
    rect metal4 $x1 0 $x2 $top
    foreach bar [dict get $pins $net] {
        lassign $bar bx1 by1 bx2 by2 layer
        set left [expr {max($bx1, $x1)}]
        set right [expr {min($bx2, $x2)}]
        if {$right - $left < 0.8} continue
        set up [dict get {metal1 {metal2 metal3} metal2 {metal3} metal3 {}} $layer]
        foreach metal $up {
            rect $metal $left $by1 $right $by2
        }
        foreach level [dict get {metal1 {via1 via2 via3} metal2 {via2 via3} metal3 {via3}} $layer] {
            rect $level [expr {$left + 0.1}] [expr {$by1 + 0.1}] [expr {$right - 0.1}] [expr {$by2 - 0.1}]
        }
    }
    pin $net metal4 $x1 0 $x2 1.0
}

# signal tracks from their lowest to their highest pin, a via3 on every pin. Each port is labelled
# on its track at its lowest pin: a track run on to the edge of the column would load M2's gate,
# the booster's output or the node, or carry the switched lines past the input block.
set ports {elec boost gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract reset integrate select}
foreach {net x} $track {
    if {![dict exists $pins $net]} {
        error "net $net has no pin"
    }
    set ys {}
    foreach bar [dict get $pins $net] {
        lassign $bar bx1 by1 bx2 by2 layer
        if {$layer ne "metal3"} {
            error "pin of $net is on $layer"
        }
        if {$bx1 > $x - 0.2 || $bx2 < $x + 0.2} {
            error "pin of $net at $bx1..$bx2 misses its track at $x"
        }
        set py [expr {($by1 + $by2) / 2.0}]
        via via3 $x $py
        lappend ys $py
    }
    set low [tcl::mathfunc::min {*}$ys]
    rect metal4 [expr {$x - 0.14}] [expr {$low - 0.2}] [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {[lsearch $ports $net] >= 0} {
        pin $net metal4 [expr {$x - 0.14}] [expr {$low - 0.2}] [expr {$x + 0.14}] [expr {$low + 0.2}]
    }
}

# every cell is written beside the channel, so that generated device cells of the same name
# from different blocks cannot clash when the channel is read back
select top cell
expand
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        cellname filepath $cell [pwd]
        cellname writeable $cell true
    }
}
writeall force
file copy -force [file join $root build layout tia_input tia_input_marks.gds] .
gds write tia_channel
puts "tia_channel: $width x [format %.2f $top] um"
quit -noprompt
