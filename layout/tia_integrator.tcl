source [file join [file dirname [info script]] shapes.tcl]
begin tia_integrator

set width 20.5

# rails, tap strips and buses, bottom to top
rect metal3 0 0 $width 1.0
rect metal3 0 13.95 $width 14.95
substrate_tap 5.0 1.15 16.5 1.65 vss 5.3 0.5
well_tap 4.9 10.8 16.0 11.3 vdd 5.3 14.45
rect nwell 4.2 8.55 16.7 11.95
# the node's buses lie next to the rails and vreset, away from iin: iin jumps to vreset when the
# dump switch closes and would kick the node through their coupling in proportion to the signal
set lower {node 2.05 vreset 2.8 iin 3.55}
set gates {reset 5.9 integrate 6.6 integrate_b 7.3 reset_b 8.0}
set upper {iin 11.95 vreset 12.7 node 13.45}

# one transmission gate a column: dump, integrate, reset
set columns {
    {MND MPD iin vreset integrate_b integrate}
    {MNI MPI iin node integrate integrate_b}
    {MNR MPR node vreset reset reset_b}
}

# the nmos gate sits 0.7 um right of the pmos one, so that their gate stubs pass each other
set reach {}
foreach column $columns x [list 5.2 9.24 13.28] {
    lassign $column nname pname drain source ngate pgate
    set n [switch_device sg13_hv_nmos $nname [expr {$x + 1.3}] 4.1 0.45 up]
    set p [switch_device sg13_hv_pmos $pname $x 8.9 0.4 down]
    foreach {terminals net buses layer} [list \
            [dict get $n D] $drain $lower metal3 [dict get $n S] $source $lower metal3 \
            [dict get $p D] $drain $upper metal3 [dict get $p S] $source $upper metal3 \
            [dict get $n G] $ngate $gates metal2 [dict get $p G] $pgate $gates metal2] {
        lassign $terminals tx ty
        set by [dict get $buses $net]
        wire $layer $tx $ty $tx $by 0.26
        via via2 $tx $by
        dict lappend reach $net $tx
    }
}

# buses reach their tracks, and the two halves of each drain net meet at the right
set track {reset 3.02 reset_b 3.58 integrate 4.14 integrate_b 4.70 vreset 13.10 iin 17.58 node 18.14}
set join {vreset 16.55 iin 17.58 node 18.14}
foreach {layer buses} [list metal2 $lower metal2 $upper metal3 $gates] {
    foreach {net y} $buses {
        set xs [dict get $reach $net]
        if {[dict exists $join $net]} {
            lappend xs [dict get $join $net]
        } else {
            lappend xs [expr {[dict get $track $net] - 0.3}] [expr {[dict get $track $net] + 0.3}]
        }
        rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }
}
foreach {net x} $join {
    wire metal3 $x [dict get $lower $net] $x [dict get $upper $net] 0.28
    via via2 $x [dict get $lower $net]
    via via2 $x [dict get $upper $net]
}

# cint over the mirror's lower end, bottom plate to vss, top plate to the node track
set capy 15.6
device cap_cmim XC1 0.3 $capy w 12.24 l 12.24
# the plate's via arrays repeat exactly those that the channel drops from its vss rail onto the bar
rect metal5 0.3 0 1.4 $capy
rect metal4 0.3 0 1.4 1.0
rect via3 0.4 0.1 1.3 0.9
rect via4 0.4 0.1 1.3 0.9
lassign [terminal XC1 C1] cx cy
rect metal6 [expr {$cx - 0.9}] [expr {$cy - 0.9}] 19.05 [expr {$cy + 0.9}]
rect metal5 17.54 [expr {$cy - 0.6}] 18.74 [expr {$cy + 0.6}]
rect via5 17.79 [expr {$cy - 0.35}] 18.49 [expr {$cy + 0.35}]
via via4 18.14 $cy

# the drop lands on the node join below the pin bar, which the channel's track reaches
wire metal4 18.14 $cy 18.14 10.0
via via3 18.14 10.0

# ports
pin vss metal3 0 0 $width 1.0
pin vdd metal3 0 13.95 $width 14.95
foreach {net y} $gates {
    set x [dict get $track $net]
    pin $net metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}
foreach {net y} $upper {
    set x [dict get $track $net]
    via via2 $x $y
    pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
}

finish tia_integrator
quit -noprompt
