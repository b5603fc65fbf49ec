# rectangles, vias and pins in microns, for the channel's own scripts

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via is drawn 0.26 um square inside 0.4 um pads of both metals
proc via {level x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $level] {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {from to x y} {
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set first [expr {[lsearch $levels $from] + 1}]
    set last [expr {[lsearch $levels $to] - 1}]
    for {set i $first} {$i <= $last} {incr i 2} {
        via [lindex $levels $i] $x $y
    }
}

# device from the kit's generator, its bounding box's lower-left corner at x y
proc device {kind name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# position of a generated device's terminal label
proc terminal {name label} {
    findlabel $name/$label
    lassign [box values] x y
    return [list $x $y]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# wire between two points, horizontal then vertical, 0.3 um wide
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    rect $layer [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
}

# tap strips, tied by metal1 and a via stack to the rail bar at tie_x tie_y
proc tap {diffusion contact x1 y1 x2 y2 tie_x tie_y} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.12}] [expr {$x2 - 0.1}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$tie_x - 0.15}] [expr {min($middle, $tie_y)}] [expr {$tie_x + 0.15}] [expr {max($middle, $tie_y)}]
    stack metal1 metal3 $tie_x $tie_y
}

proc substrate_tap {x1 y1 x2 y2 net tie_x tie_y} {
    tap hvpsubdiff hvpsubdiffcont $x1 $y1 $x2 $y2 $tie_x $tie_y
}

proc well_tap {x1 y1 x2 y2 net tie_x tie_y} {
    tap hvnsubdiff hvnsubdiffcont $x1 $y1 $x2 $y2 $tie_x $tie_y
}

# a one-finger switch without guard ring: drain and source are brought out to via2 landings
# beside their contacts and the gate to a via1 on its upper or lower poly contact. The small
# contact pads of a 0.3 um device are widened here to the kit's minimum metal areas.
proc switch_device {kind name x y length gate_side} {
    device $kind $name $x $y w 0.3 l $length nf 1 guard 0 viagate 0
    lassign [terminal $name D] dx dy
    lassign [terminal $name S] sx sy
    lassign [terminal $name G] gx gy
    rect metal1 [expr {$dx - 0.35}] [expr {$dy - 0.105}] [expr {$dx + 0.15}] [expr {$dy + 0.105}]
    rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.105}] [expr {$sx + 0.35}] [expr {$sy + 0.105}]
    via via2 [expr {$dx - 0.27}] $dy
    via via2 [expr {$sx + 0.27}] $sy
    foreach sign {1 -1} {
        set near [expr {$dy + $sign * 0.29}]
        set far [expr {$dy + $sign * 0.58}]
        rect metal1 [expr {$gx - 0.18}] [expr {min($near, $far)}] [expr {$gx + 0.18}] [expr {max($near, $far)}]
    }
    set sign [expr {$gate_side eq "up" ? 1 : -1}]
    set viay [expr {$dy + $sign * 0.435}]
    rect via1 [expr {$gx - 0.1}] [expr {$viay - 0.1}] [expr {$gx + 0.1}] [expr {$viay + 0.1}]
    set start [expr {$dy + $sign * 0.29}]
    set end [expr {$dy + $sign * 0.58}]
    rect metal2 [expr {$gx - 0.115}] [expr {min($start, $end)}] [expr {$gx + 0.115}] [expr {max($start, $end)}]
    return [dict create D [list [expr {$dx - 0.27}] $dy] S [list [expr {$sx + 0.27}] $sy] G [list $gx $viay]]
}

# generated device cells take the block's name as a prefix, so that blocks can be read together
# into the channel without two different cells meeting under one generated name
proc finish {block} {
    load $block
    foreach child [cellname list children $block] {
        if {[string first ${block}_ $child] != 0} {
            cellname rename $child ${block}_$child
        }
    }
    select top cell
    writeall force
}

# a block script starts in its own folder under build/layout, from no stale .mag (Magic's load
# would reopen one and add to it)
proc begin {block} {
    file mkdir build/layout/$block
    cd build/layout/$block
    foreach stale [glob -nocomplain *.mag] {
        file delete $stale
    }
    load $block
}
