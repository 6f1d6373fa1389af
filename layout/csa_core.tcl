# csa_core layout from the kit's device generators

# amplifier sizes (um) from cells/csa_core.spice
set in_w 48;      set in_l 0.25; set in_nf 8
set sink_w 92;    set sink_l 2;  set sink_nf 46;  set sink_rows 4
set degen_w 1.41; set degen_l 5; set degen_units 2
set cas_w 3;      set cas_l 0.5
set load_w 24;    set load_l 4;  set load_nf 4
set link_w 2.85;  set link_l 0.51

proc device {name type overrides} {
    load $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $overrides]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via with its metals 0.1 um wider on every side
proc via {layer x y {w 0.4} {h 0.4}} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $layer]
    set hw [expr {$w / 2}]
    set hh [expr {$h / 2}]
    foreach metal $metals {
        rect $metal [expr {$x - $hw - 0.1}] [expr {$y - $hh - 0.1}] [expr {$x + $hw + 0.1}] [expr {$y + $hh + 0.1}]
    }
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc strap {layer y x1 x2} { rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }

# substrate or well tap along y, with its metal1
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

# source and drain strip centres of a multi-finger device
proc strips {x l nf} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} { lappend result [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    return $result
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc res_type {w} { return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] }

# device cells
device csa_core_reset sky130_fd_pr__pfet_01v8 {w 1 l 15 guard 0 botc 0}
device csa_core_dummy sky130_fd_pr__pfet_01v8 {w 1 l 15 guard 0 botc 0 polycov 60 viagate 60 full_metal 0}
device csa_core_mim sky130_fd_pr__cap_mim_m3_1 {w 3.39 l 3.39}
device csa_core_cf sky130_fd_pr__cap_mim_m3_1 {w 3.34 l 3.34}
device csa_core_cinj sky130_fd_pr__cap_mim_m3_1 {w 2.3 l 2.3}
device csa_core_switch sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0}
device csa_core_input sky130_fd_pr__pfet_01v8 [list w [expr {double($in_w) / $in_nf}] l $in_l nf $in_nf guard 0]
device csa_core_load sky130_fd_pr__pfet_01v8 [list w [expr {double($load_w) / $load_nf}] l $load_l nf $load_nf guard 0]
device csa_core_cascode sky130_fd_pr__nfet_01v8 [list w $cas_w l $cas_l guard 0]
device csa_core_link [res_type $link_w] [list w $link_w l $link_l guard 0]
device csa_core_degen [res_type $degen_w] [list w $degen_w l $degen_l guard 0]
set sink_finger [expr {double($sink_w) / $sink_nf}]
for {set r 0} {$r < $sink_rows} {incr r} {
    set n [expr {$sink_nf / $sink_rows + ($r < $sink_nf % $sink_rows)}]
    lappend sink_fingers $n
    device csa_core_sink_$n sky130_fd_pr__nfet_01v8 [list w $sink_finger l $sink_l nf $n guard 0]
}

load csa_core

# reset array: the reset at the centre of a 7 x 7 grid, 24 copies around it, dummies outside
set col_pitch 17.0
set row_pitch 2.0
set pad_in 7.53
set pad_out 7.76
set pad_bottom -0.68
set pad_top 0.32
set strip_y 0.64
set gate_x -6.0
set anode_x 6.0

# source and drain pads face gap tracks, vcsa in the even gaps and vcr in the odd ones
proc gap_net {k} { expr {$k % 2 == 0 ? "vcsa" : "vcr"} }

for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set x [expr {$c * $col_pitch}]
        set y [expr {$r * $row_pitch}]
        set dummy [expr {$r == 0 || $r == 6 || $c == 0 || $c == 6}]
        if {$dummy} {
            place csa_core_dummy $x $y
            rect m1 [expr {$x - $pad_out}] [expr {$y + $pad_bottom}] [expr {$x + $pad_out}] [expr {$y + 0.755}]
        } else {
            place csa_core_reset $x $y
            via via1 [expr {$x + $gate_x}] [expr {$y + $strip_y}]
        }

        set pad_y [expr {$y + ($pad_bottom + $pad_top) / 2}]
        foreach side {-1 1} {
            set k [expr {$side < 0 ? $c - 1 : $c}]
            if {$k < 0} continue
            set net [gap_net $k]
            if {$net == "vcr" && ($dummy || ($r == 3 && $c == 3))} continue
            set track [expr {($k + 0.5) * $col_pitch}]
            set inner [expr {$x + $side * $pad_in}]
            set outer [expr {$track + $side * 0.2}]
            rect m1 [expr {min($inner, $outer)}] [expr {$y + $pad_bottom}] [expr {max($inner, $outer)}] [expr {$y + $pad_top}]
            via via1 $track $pad_y
        }
    }
}

# buses under the array
set tap_y -2.0
set bus_y [dict create vcsa -4.0 vcr -5.2 vgr -6.4]
set array_left [expr {-0.5 * $col_pitch - 0.5}]
set array_right [expr {6.5 * $col_pitch + 0.5}]
dict for {net y} $bus_y {
    strap m3 $y $array_left $array_right
}

# gap tracks
for {set k 0} {$k < 7} {incr k} {
    set track [expr {($k + 0.5) * $col_pitch}]
    set net [gap_net $k]
    set top [expr {$net == "vcsa" ? 6 : 5}]
    set bottom [dict get $bus_y $net]
    rect m2 [expr {$track - 0.2}] [expr {$bottom - 0.2}] [expr {$track + 0.2}] [expr {$top * $row_pitch + $pad_top}]
    via via2 $track $bottom
    if {$net == "vcsa"} { via via1 $track $tap_y }
}

# gate bars
for {set c 1} {$c < 6} {incr c} {
    set x [expr {$c * $col_pitch + $gate_x}]
    set bottom [dict get $bus_y vgr]
    rect m2 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {5 * $row_pitch + $strip_y + 0.2}]
    via via2 $x $bottom
}

# shared well, tapped along the bottom
rect nwell $array_left [expr {$tap_y - 0.6}] $array_right [expr {6 * $row_pitch + 1.3}]
tap n [expr {$array_left + 0.5}] [expr {$array_right - 0.5}] $tap_y

# anode: from the reset drain over the copies above it, then out between two dummies
set anode [expr {3.5 * $col_pitch}]
set anode_pad_y [expr {3 * $row_pitch + ($pad_bottom + $pad_top) / 2}]
set anode_jog [expr {5 * $row_pitch + 1.0}]
via via1 [expr {3 * $col_pitch + $pad_out - 0.2}] $anode_pad_y
strap m2 $anode_pad_y [expr {3 * $col_pitch + $anode_x - 0.2}] [expr {3 * $col_pitch + $pad_out}]
rect m2 [expr {3 * $col_pitch + $anode_x - 0.2}] [expr {$anode_pad_y - 0.2}] [expr {3 * $col_pitch + $anode_x + 0.2}] [expr {$anode_jog + 0.2}]
strap m2 $anode_jog [expr {3 * $col_pitch + $anode_x - 0.2}] [expr {$anode + 0.2}]

# feedback array: Cf at the centre of 25 MIM units, the anode's channel left of Cf
set mim_x0 [expr {$anode - 10.88}]
set mim_y0 26.9
set mim_dx 7.5
set mim_dy 5.39
proc mx {i} { global mim_x0 mim_dx; expr {$mim_x0 + $i * $mim_dx} }
proc my {j} { global mim_y0 mim_dy; expr {$mim_y0 + $j * $mim_dy} }

for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        place [expr {$i == 2 && $j == 2 ? "csa_core_cf" : "csa_core_mim"}] [mx $i] [my $j]
    }
}

# bottom plates (vcsa) on metal3, none in the anode's channel between columns 1 and 2
# The straps reach into each plate by Cf's smaller margin, so they meet Cf too.
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        if {$i < 4 && !($i == 1 && $j <= 2)} {
            rect m3 [expr {[mx $i] + 2.6}] [expr {[my $j] - 0.5}] [expr {[mx [expr {$i + 1}]] - 2.6}] [expr {[my $j] + 0.5}]
        }
        if {$j < 4} {
            rect m3 [expr {[mx $i] + 1.2}] [expr {[my $j] + 1.87}] [expr {[mx $i] + 2.2}] [expr {[my [expr {$j + 1}]] - 1.87}]
        }
    }
}

# top plates (vcr) on metal4, Cf left out
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        if {$i == 2 && ($j == 1 || $j == 2)} continue
        rect m4 [expr {[mx $i] - 1.23}] [expr {[my $j] + 1.5}] [expr {[mx $i] - 0.23}] [expr {[my [expr {$j + 1}]] - 1.5}]
    }
}
strap m4 [expr {[my 3] + 2.695}] [expr {[mx 0] - 1.23}] [expr {[mx 4] - 0.23}]
strap m4 [expr {[my 0] + 2.695}] [expr {[mx 2] - 1.23}] [expr {[mx 3] - 0.23}]

# vcr and vcsa up from the gap tracks on the left
set vcr_track [expr {1.5 * $col_pitch}]
set vcr_y [expr {[my 3] + 2.695}]
rect m2 [expr {$vcr_track - 0.2}] [expr {5 * $row_pitch}] [expr {$vcr_track + 0.2}] $vcr_y
via via2 $vcr_track $vcr_y
via via3 $vcr_track $vcr_y
strap m4 $vcr_y $vcr_track [expr {[mx 0] - 0.23}]
set vcsa_track [expr {2.5 * $col_pitch}]
set vcsa_y [my 1]
rect m2 [expr {$vcsa_track - 0.2}] [expr {6 * $row_pitch}] [expr {$vcsa_track + 0.2}] $vcsa_y
via via2 $vcsa_track $vcsa_y
rect m3 $vcsa_track [expr {$vcsa_y - 0.3}] [expr {[mx 0] - 2.5}] [expr {$vcsa_y + 0.3}]

# anode up through the neck and the channel to Cf
set cf_y [my 2]
rect m2 [expr {$anode - 0.2}] [expr {$anode_jog - 0.2}] [expr {$anode + 0.2}] [expr {$cf_y + 0.5}]

# the metal3 landing keeps 1.34 um from Cf and from its neighbour (capm.11)
via via2 $anode [expr {$cf_y - 0.4}]
via via3 $anode [expr {$cf_y + 0.4}]
rect m3 [expr {$anode - 0.3}] [expr {$cf_y - 0.7}] [expr {$anode + 0.3}] [expr {$cf_y + 0.7}]
rect m4 [expr {$anode - 0.3}] [expr {$cf_y + 0.1}] [expr {[mx 2] - 1.9}] [expr {$cf_y + 0.7}]

# neck between the arrays: vss tap, Cinj and switches left of the anode, amplifier right of it
set row_y 19.0
set vss_y 14.3

# injection
set cinj_x [expr {$anode - 3.6}]
place csa_core_cinj $cinj_x $row_y 180
via via2 $anode $row_y
via via3 $anode $row_y
strap m4 $row_y [expr {$cinj_x + 1.6}] $anode

set switch_y 17.5
set vtp_x [expr {$cinj_x - 4.9}]
set vss_x [expr {$cinj_x - 3.7}]
set ninj_x [expr {($vtp_x + $vss_x) / 2}]
place csa_core_switch $vtp_x $switch_y
place csa_core_switch $vss_x $switch_y
rect m1 [expr {$vtp_x + 0.105}] [expr {$switch_y - 0.21}] [expr {$vss_x - 0.105}] [expr {$switch_y + 0.21}]
via via1 $ninj_x $switch_y 0.26 0.26
rect m2 $ninj_x [expr {$switch_y - 0.2}] [expr {$cinj_x - 1.6}] [expr {$switch_y + 0.6}]
via via2 [expr {$cinj_x - 1.6}] [expr {$switch_y + 0.5}]
foreach x [list $vtp_x $vss_x] {
    rect m1 [expr {$x - 0.145}] [expr {$switch_y + 0.37}] [expr {$x + 0.145}] 20.0
    # widen the unused lower gate contact to metal1's minimum area
    rect m1 [expr {$x - 0.145}] [expr {$switch_y - 0.7}] [expr {$x + 0.145}] [expr {$switch_y - 0.37}]
}
rect m1 [expr {$vtp_x - 1.3}] [expr {$switch_y - 0.21}] [expr {$vtp_x - 0.105}] [expr {$switch_y + 0.21}]
rect m1 [expr {$vss_x + 0.105}] [expr {$switch_y - 0.21}] [expr {$vss_x + 1.2}] [expr {$switch_y + 0.21}]
rect m1 [expr {$vss_x + 0.9}] [expr {$vss_y - 0.15}] [expr {$vss_x + 1.2}] [expr {$switch_y + 0.21}]

# amplifier row, placed from the anode outwards
set vdd_y [expr {$row_y + 1.5}]
set namp_y [expr {$row_y - 0.5}]
set nfold_y [expr {$row_y - 2.0}]
set in_half [expr {$in_nf * ($in_l + 0.29) / 2}]
set load_half [expr {$load_nf * ($load_l + 0.29) / 2}]
set in_x [expr {$anode + 1.3 + $in_half}]
set load_x [expr {$in_x + $in_half + 1.3 + $load_half}]
set well_right [expr {$load_x + $load_half + 0.6}]
set cas_x [expr {$well_right + 3.0}]
set nfold_x [expr {$cas_x + 1.5}]

# input device, gated from the anode at both ends because its short fingers alternate their contacts
place csa_core_input $in_x $row_y
set in_strips [strips $in_x $in_l $in_nf]
set in_gate [expr {double($in_w) / $in_nf / 2 + 0.32}]
foreach y [list [expr {$row_y + $in_gate}] [expr {$row_y - $in_gate}]] {
    rect m1 $anode [expr {$y - 0.115}] [expr {[lindex $in_strips end] + 0.2}] [expr {$y + 0.115}]
    via via1 $anode $y
}

# load
place csa_core_load $load_x $row_y
set load_strips [strips $load_x $load_l $load_nf]
set load_gate [expr {$row_y + double($load_w) / $load_nf / 2 + 0.32}]
rect m1 [expr {[lindex $load_strips 0] + 0.2}] [expr {$load_gate - 0.115}] [expr {[lindex $load_strips end] - 0.2}] [expr {$load_gate + 0.115}]

# cascode
set cas_y [expr {$row_y - 1.0}]
place csa_core_cascode $cas_x $cas_y
set cas_strips [strips $cas_x $cas_l 1]
set cas_gate [expr {$cas_y + $cas_w / 2.0 + 0.275}]

# straps: vdd on the outer strips, nfold and namp on the inner ones
foreach {list even odd} [list $in_strips $vdd_y $nfold_y $load_strips $vdd_y $namp_y] {
    set k 0
    foreach x $list {
        via via1 $x [expr {$k % 2 == 0 ? $even : $odd}] 0.26 0.26
        incr k
    }
}
via via1 [lindex $cas_strips 0] $nfold_y 0.26 0.26
via via1 [lindex $cas_strips 1] $namp_y 0.26 0.26
strap m2 $vdd_y [expr {[lindex $in_strips 0] - 0.23}] [expr {[lindex $load_strips end] + 0.23}]
strap m2 $namp_y [expr {[lindex $load_strips 1] - 0.23}] [expr {[lindex $cas_strips 1] + 0.23}]
strap m2 $nfold_y [expr {[lindex $in_strips 1] - 0.23}] [expr {$nfold_x + 0.2}]

# well and vdd tap of the input device and load
set finger_top [expr {max($in_w / double($in_nf), $load_w / double($load_nf)) / 2 + 0.435}]
set ntap_y [expr {$row_y + $finger_top + 1.2}]
rect nwell [expr {$anode + 0.5}] [expr {$row_y - $finger_top - 0.3}] $well_right [expr {$ntap_y + 0.5}]
tap n [expr {[lindex $in_strips 0] - 0.4}] [expr {[lindex $load_strips end] + 0.2}] $ntap_y
set vdd_x [expr {([lindex $in_strips end] + [lindex $load_strips 0]) / 2}]
rect m2 [expr {$vdd_x - 0.2}] $vdd_y [expr {$vdd_x + 0.2}] $ntap_y
via via1 $vdd_x $ntap_y

# folding sink in rows above the cascode, drains to nfold on the left, sources to nsink on the right
set sink_left [expr {$nfold_x + 1.0}]
set sink_y0 26.0
set sink_dy [expr {$sink_finger + 1.5}]
set sink_quarter [expr {$sink_finger / 4}]
set sink_right $sink_left
for {set r 0} {$r < $sink_rows} {incr r} {
    set n [lindex $sink_fingers $r]
    set y [expr {$sink_y0 + $r * $sink_dy}]
    set x [expr {$sink_left + $n * ($sink_l + 0.29) / 2}]
    place csa_core_sink_$n $x $y
    set row_strips [strips $x $sink_l $n]
    set k 0
    foreach sx $row_strips {
        via via1 $sx [expr {$k % 2 == 0 ? $y + $sink_quarter : $y - $sink_quarter}] 0.26 0.26
        incr k
    }
    strap m2 [expr {$y - $sink_quarter}] $nfold_x [expr {[lindex $row_strips [expr {$n % 2 ? "end" : "end-1"}]] + 0.23}]
    set sink_right [expr {max($sink_right, [lindex $row_strips end])}]
}
set vbn_x [expr {$sink_right + 0.7}]
set nsink_x [expr {$sink_right + 1.5}]
for {set r 0} {$r < $sink_rows} {incr r} {
    set y [expr {$sink_y0 + $r * $sink_dy}]
    set gate [expr {$y + $sink_finger / 2 + 0.275}]
    rect m1 [expr {$sink_left + 0.2}] [expr {$gate - 0.115}] [expr {$vbn_x + 0.15}] [expr {$gate + 0.115}]
    strap m2 [expr {$y + $sink_quarter}] [expr {$sink_left - 0.23}] [expr {$nsink_x + 0.2}]
}
set sink_top [expr {$sink_y0 + ($sink_rows - 1) * $sink_dy + $sink_finger / 2 + 0.275}]
rect m1 [expr {$vbn_x - 0.15}] [expr {$sink_y0 + $sink_finger / 2 + 0.16}] [expr {$vbn_x + 0.15}] [expr {$sink_top + 0.115}]
rect m2 [expr {$nfold_x - 0.2}] [expr {$nfold_y - 0.2}] [expr {$nfold_x + 0.2}] [expr {$sink_top - $sink_finger / 2 - 0.275 - $sink_quarter + 0.2}]

# vss: tap above the sink rows, joined to the one under the neck
set ptap_y [expr {$sink_top + 1.2}]
set vss_tie [expr {$nsink_x + 1.2}]
tap p [expr {$sink_left - 0.5}] [expr {$vss_tie + 0.4}] $ptap_y
tap p [expr {$vtp_x - 4.5}] [expr {$vss_tie + 0.4}] $vss_y
rect m2 [expr {$vss_tie - 0.2}] $vss_y [expr {$vss_tie + 0.2}] $ptap_y
via via1 $vss_tie $vss_y
via via1 $vss_tie $ptap_y

# source degeneration: a chain of units from nsink to vss
set degen_y [expr {$ptap_y + 4.1 + $degen_l / 2}]
set degen_pad [expr {$degen_l / 2 + 1.0}]
for {set k 0} {$k < $degen_units} {incr k} {
    set x [expr {$nsink_x - 1.5 - 2.5 * $k}]
    place csa_core_degen $x $degen_y
    if {$k > 0} {
        set y [expr {$k % 2 ? $degen_y + $degen_pad : $degen_y - $degen_pad}]
        strap m1 $y [expr {$x - 0.5}] [expr {$x + 3.0}]
    }
}
rect m2 [expr {$nsink_x - 0.2}] [expr {$sink_y0 + $sink_quarter - 0.2}] [expr {$nsink_x + 0.2}] [expr {$degen_y - $degen_pad + 0.2}]
strap m2 [expr {$degen_y - $degen_pad}] [expr {$nsink_x - 1.5}] $nsink_x
via via1 [expr {$nsink_x - 1.5}] [expr {$degen_y - $degen_pad}]
set last_x [expr {$nsink_x - 1.5 - 2.5 * ($degen_units - 1)}]
if {$degen_units % 2} {
    via via1 $last_x [expr {$degen_y + $degen_pad}]
    rect m2 [expr {$last_x - 1.6}] [expr {$ptap_y - 0.2}] [expr {$last_x - 1.2}] [expr {$degen_y + $degen_pad + 0.2}]
    strap m2 [expr {$degen_y + $degen_pad}] [expr {$last_x - 1.6}] $last_x
    via via1 [expr {$last_x - 1.4}] $ptap_y
} else {
    rect m1 [expr {$last_x - 0.3}] $ptap_y [expr {$last_x + 0.3}] [expr {$degen_y - $degen_pad}]
}

# link resistor from namp to vcsa, between the feedback array and the sink
set link_x [expr {$well_right + 2.6}]
set link_y [expr {26.5 + $link_l / 2 + 2.1}]
set link_pad [expr {$link_l / 2 + 1.0}]
place csa_core_link $link_x $link_y
set branch_x [expr {$link_x - 1.0}]
rect m2 [expr {$branch_x - 0.2}] $namp_y [expr {$branch_x + 0.2}] [expr {$link_y - $link_pad}]
via via1 $branch_x [expr {$link_y - $link_pad}]
via via1 [expr {$link_x - 0.6}] [expr {$link_y + $link_pad}]
via via2 [expr {$link_x + 0.4}] [expr {$link_y + $link_pad}]
strap m2 [expr {$link_y + $link_pad}] [expr {$link_x - 0.6}] [expr {$link_x + 0.4}]
rect m3 [expr {$link_x + 0.1}] [expr {$link_y + $link_pad}] [expr {$link_x + 0.7}] [expr {[my 1] + 0.3}]
strap m3 [my 1] [expr {[mx 4] + 2.625}] [expr {$link_x + 0.7}]

# ports
pin anode m2 $anode 24.5
dict for {net y} $bus_y { pin $net m3 [expr {$array_left + 0.5}] $y }
pin vtp m1 [expr {$vtp_x - 1.1}] $switch_y
pin inj m1 $vtp_x 19.8
pin inj_b m1 $vss_x 19.8
pin vbp m1 $load_x $load_gate
pin vbn m1 $vbn_x [expr {$sink_y0 + $sink_dy / 2}]
pin vbc m1 $cas_x $cas_gate
pin vdd m2 $vdd_x $vdd_y
pin vss m2 $vss_tie [expr {$vss_y + 2.0}]

# report Magic's DRC, then write the GDS
select top cell
drc check
drc catchup
puts "csa_core: [drc list count total] DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why at [lmap v [lindex $boxes 0] {expr {$v * 0.005}}]"
}
file mkdir build/layout
gds write build/layout/csa_core.gds
quit -noprompt
