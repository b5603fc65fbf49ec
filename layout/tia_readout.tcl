source [file join [file dirname [info script]] shapes.tcl]
begin tia_readout

set width 20.5
set row 1.4

# rails
pin vss metal3 0 0 $width 1.0
pin vdd metal3 0 12.6 $width 13.6

# follower, two fingers, outer diffusions as source in its own well 1.8 um clear of vdd wells
device sg13_hv_pmos XMF 3.0 $row w 6 l 0.4 nf 2 guard 1 conn_gates 1
# select pmos, five fingers of 6 um for 30 um
device sg13_hv_pmos XMSP 8.92 $row w 6 l 0.4 nf 5 guard 1 conn_gates 1
device sg13_hv_nmos XMSN 16.2 $row w 6 l 0.45 nf 1 guard 1
set clamp [switch_device sg13_hv_nmos XMC 0.9 5.0 0.45 up]
substrate_tap 0.9 2.0 2.0 2.5 vss 1.45 0.5

# finger positions
set strip 0.78
lassign [terminal XMF D0] mf_x
set mf_outer [list $mf_x [expr {$mf_x + 2 * $strip}]]
set mf_middle [expr {$mf_x + $strip}]
lassign [terminal XMSP D0] sp_x
lassign [terminal XMSN D] sn_drain
lassign [terminal XMSN S] sn_source

# source bar and column bar across the fingers
set source_y 4.3
set column_y 7.3
set source_taps [concat $mf_outer [list [expr {$sp_x + $strip}] [expr {$sp_x + 3 * $strip}] [expr {$sp_x + 5 * $strip}] $sn_source]]
set column_taps [list $sp_x [expr {$sp_x + 2 * $strip}] [expr {$sp_x + 4 * $strip}] $sn_drain]
rect metal3 [expr {[lindex $source_taps 0] - 0.2}] [expr {$source_y - 0.2}] [expr {[lindex $source_taps end] + 0.2}] [expr {$source_y + 0.2}]
rect metal3 [expr {[lindex $column_taps 0] - 0.2}] [expr {$column_y - 0.2}] [expr {[lindex $column_taps end] + 0.2}] [expr {$column_y + 0.2}]
foreach x $source_taps {via via2 $x $source_y}
foreach x $column_taps {via via2 $x $column_y}

# follower drain to vss, left of the source bar
via via2 $mf_middle $column_y
wire metal3 $mf_middle $column_y 2.8 0.5

# clamp: drain on the follower's outer finger, source to vss
lassign [dict get $clamp D] dx dy
wire metal3 $dx $dy $dx 8.4 0.26
wire metal3 $dx 8.4 [lindex $mf_outer 0] 8.4 0.4
via via2 [lindex $mf_outer 0] 8.4
lassign [dict get $clamp S] sx sy
wire metal3 $sx $sy $sx 0.5 0.26

# wells and substrate ties, led out of the guard rings on metal1
lassign [terminal XMF B] bx by
set by [expr {$by - 0.05}]
wire metal1 $bx $by 7.52 $by 0.2
stack metal1 metal3 7.52 $by
wire metal3 7.52 $by 7.52 $source_y
lassign [terminal XMSP B] bx by
set top [lindex [bounds XMSP] 3]
set ring_top [expr {$top - ($by - $row) + 0.05}]
wire metal1 $bx $ring_top 8.5 $ring_top 0.2
stack metal1 metal2 8.5 $ring_top
wire metal2 8.5 $ring_top 8.5 13.1
via via2 8.5 13.1
lassign [terminal XMSN B] bx by
set by [expr {$by - 0.05}]
wire metal1 $bx $by 19.37 $by 0.2
stack metal1 metal3 19.37 $by
wire metal3 19.37 $by 19.37 0.5

# the unused lower gate contact of the select nmos is widened to the minimum metal2 area
lassign [terminal XMSN G] gx gy
rect metal2 [expr {$gx - 0.15}] [expr {$row + 0.3}] [expr {$gx + 0.15}] [expr {$row + 0.9}]

# gate buses above the devices
set buses {node 10.7 select_b 11.4 select 12.1}
set track {node 18.14 select_b 2.46 select 1.90}
set gates [list XMF node XMSP select_b XMSN select]
set reach {}
foreach {name net} $gates {
    lassign [terminal $name G] gx gy
    dict lappend reach $net $gx
    wire metal2 $gx $gy $gx [dict get $buses $net] 0.26
    via via2 $gx [dict get $buses $net]
}
lassign [dict get $clamp G] gx gy
dict lappend reach select_b $gx
wire metal2 $gx $gy $gx [dict get $buses select_b] 0.26
via via2 $gx [dict get $buses select_b]
foreach {net y} $buses {
    set x [dict get $track $net]
    set xs [concat [dict get $reach $net] [list [expr {$x - 0.3}] [expr {$x + 0.3}]]]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    pin $net metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}
pin col metal3 13.36 [expr {$column_y - 0.2}] 13.96 [expr {$column_y + 0.2}]

finish tia_readout
quit -noprompt
