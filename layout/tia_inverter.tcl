source [file join [file dirname [info script]] shapes.tcl]
begin tia_inverter

# cells abut in rows of five: rails, taps and the well run across the whole 3.8 um
set width 3.8
set middle 1.9

# rails over their taps
rect hvpsubdiff 0.3 0.1 3.5 0.5
rect hvpsubdiffcont 0.4 0.22 3.4 0.38
pin vss metal1 0 0 $width 0.6
rect nwell 0 2.78 $width 6.52
rect hvnsubdiff 0.7 5.5 3.1 5.9
rect hvnsubdiffcont 0.8 5.62 3.0 5.78
pin vdd metal1 0 5.45 $width 5.95

device sg13_hv_nmos XMN [expr {$middle - 0.565}] 1.1 w 0.6 l 0.45 nf 1 guard 0 viagate 0
device sg13_hv_pmos XMP [expr {$middle - 1.16}] 2.78 w 1.2 l 0.4 nf 1 guard 0 viagate 0
lassign [terminal XMN D] ndx ndy
lassign [terminal XMN S] nsx nsy
lassign [terminal XMP D] pdx pdy
lassign [terminal XMP S] psx psy

# gates joined in metal1; the lower nmos gate pad is widened to the minimum metal1 area
rect metal1 [expr {$middle - 0.18}] [expr {$ndy + 0.44}] [expr {$middle + 0.18}] [expr {$pdy - 0.74}]
rect metal1 [expr {$middle - 0.205}] [expr {$ndy - 0.8}] [expr {$middle + 0.205}] [expr {$ndy - 0.44}]
rect metal1 [expr {$middle - 0.18}] [expr {$pdy + 0.74}] [expr {$middle + 0.18}] [expr {$pdy + 1.05}]
rect metal1 $middle 2.8 2.95 3.2
rect via1 2.65 2.9 2.85 3.1
rect metal2 2.635 2.6 2.865 3.4
pin in metal2 2.635 2.6 2.865 3.4

# sources to the rails through single 0.2 um vias, clear of the input stub
rect metal2 [expr {$nsx - 0.1}] 0.2 [expr {$nsx + 0.1}] $nsy
rect via1 [expr {$nsx - 0.1}] 0.25 [expr {$nsx + 0.1}] 0.45
rect metal2 [expr {$psx - 0.1}] $psy [expr {$psx + 0.1}] 5.8
rect via1 [expr {$psx - 0.1}] 5.55 [expr {$psx + 0.1}] 5.75

# output link from drain to drain
rect metal2 1.385 $ndy 1.615 $pdy
pin out metal2 1.385 $ndy 1.615 $pdy

finish tia_inverter
quit -noprompt
