# Drawn core: comparator and anode switches

file mkdir build/layout
set generated [dict create]
set devices [dict create]

# Set the box in um without a report
proc place {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}]
}

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a via centred on x y with the kit's procs, which add the metal overlaps
proc via {kind x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    place [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    sky130::${kind}_draw
}

# Place a kit device with its diffusion centred on x y
# gencell fails on a second cell with the same parameters, so copies reuse the first cell. A device with
# gate contacts on top only is centred on its whole body, so it is placed that much higher.
proc device {name type x y args} {
    set key [list $type {*}$args]
    if {![dict exists $::generated $key]} {
        place 0 0 0 0
        magic::gencell sky130::$type $name {*}$args
        dict set ::generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    set pfet [string match *pfet* $type]
    set shift 0
    if {[dict exists $args botc] && ![dict get $args botc]} {
        set shift [expr {$pfet ? 0.18 : 0.155}]
    }
    place 0 0 0 0
    getcell [dict get $::generated $key] child 0 0 parent ${x}um [expr {$y + $shift}]um
    identify $name
    select clear
    set record [dict merge {nf 1} $args [dict create x $x y $y gate [expr {$pfet ? 0.32 : 0.275}]]]
    dict set ::devices $name $record
}

# Look up a device parameter
proc param {name key} {
    return [dict get $::devices $name $key]
}

# Give a y relative to a device's diffusion centre
proc at {name dy} {
    return [expr {[param $name y] + $dy}]
}

# Give the x of diffusion strip k (0 to nf), plus an offset
proc strip {name k {offset 0}} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[param $name x] + ($k - [param $name nf] / 2.0) * $pitch + $offset}]
}

# Give the x of gate finger i (1 to nf), plus an offset
proc finger {name i {offset 0}} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[strip $name [expr {$i - 1}]] + $pitch / 2.0 + $offset}]
}

# Give the y of the top gate contacts
proc pads {name} {
    return [at $name [expr {[param $name w] / 2.0 + [param $name gate]}]]
}

# Give the ring centre line of a device drawn with guard 1
proc ring_of {name} {
    set box [cellname list property [instance list celldef $name] FIXED_BBOX]
    set half_width [expr {[magic::i2u [expr {[lindex $box 2] - [lindex $box 0]}]] / 2.0}]
    set half_height [expr {[magic::i2u [expr {[lindex $box 3] - [lindex $box 1]}]] / 2.0}]
    set x [param $name x]
    set y [param $name y]
    return [list [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]]
}

# Draw a tap ring on a centre line, with metal 1 all round
# An n ring also paints its n-well 0.475 um beyond the centre line, which covers the tap by 0.33 um.
proc ring {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set contact [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.475}] [expr {$y1 - 0.475}] [expr {$x2 + 0.475}] [expr {$y2 + 0.475}]
    }
    foreach {layer half} [list $diffusion 0.145 li 0.085 m1 0.115] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.2}] [expr {$y1 - 0.085}] [expr {$x2 - 0.2}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.2}] [expr {$y2 - 0.085}] [expr {$x2 - 0.2}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.2}] [expr {$x1 + 0.085}] [expr {$y2 - 0.2}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.2}] [expr {$x2 + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Draw a metal 2 bus dy above a device's centre, from x1 to x2, with a via 1 on each listed strip
proc bus {name dy height x1 x2 strips} {
    set y [at $name $dy]
    rect m2 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    foreach k $strips {
        via via1 [strip $name $k] $y 0.26 [expr {$height - 0.1}]
    }
}

# Draw a metal 2 gate bus over the listed fingers' contacts
proc gates {name x1 x2 fingers} {
    set y [pads $name]
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    foreach i $fingers {
        via via1 [finger $name $i] $y 0.26 0.26
    }
}

# Join the listed strips under the diffusion by a metal 1 comb whose bar runs from x1 to x2
# The bar clears the drain strips by 0.4 um. The device needs its gate contacts on top only.
proc comb {name strips x1 x2} {
    set bottom [at $name [expr {-[param $name w] / 2.0}]]
    foreach k $strips {
        rect m1 [strip $name $k -0.115] [expr {$bottom - 0.7}] [strip $name $k 0.115] $bottom
    }
    rect m1 $x1 [expr {$bottom - 0.7}] $x2 [expr {$bottom - 0.4}]
}

# Tie a dummy's gate to the strip beside it over the top gate contacts
proc tie {name k i} {
    set x_strip [strip $name $k]
    set x_gate [finger $name $i]
    set top [pads $name]
    set half [expr {([param $name l] - 0.04) / 2.0}]
    rect m1 [expr {$x_strip - 0.115}] [at $name [expr {[param $name w] / 2.0 - 0.1}]] [expr {$x_strip + 0.115}] [expr {$top + 0.115}]
    rect m1 [expr {min($x_strip - 0.115, $x_gate - $half)}] [expr {$top - 0.115}] [expr {max($x_strip + 0.115, $x_gate + $half)}] [expr {$top + 0.115}]
}

# Draw a metal 3 trunk from y1 to y2
proc trunk {x width y1 y2} {
    rect m3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port use [expr {$name eq "vss" ? "ground" : ($name eq "vdda" ? "power" : "signal")}]
}

# Start a top cell
proc start {top} {
    puts "core: drawing $top"
    cellname create $top
    load $top
    units internal
    set ::devices [dict create]
}

# Write a top cell with its devices
# Magic reports that parent and child disagree on HVI while it writes the GDS. It fills the gaps between
# the children's HVI in the parent, and both DRC decks pass.
proc finish {top} {
    puts "core: writing build/layout/$top.gds"
    select top cell
    gds write build/layout/$top.gds
}

set pfet sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130_fd_pr__nfet_g5v0d10v5

# ---------------------------------------------------------------- comparator
start comparator

# Set the metal 3 trunks and the left edge
set mirror_x 6.0
set stage1_x 7.2
set tail_x 8.4
set stage2_x 9.6
set cmp_x 10.8
set vss_x 12.0
set pbias_x -6.4
set edge_x -7.6

# Set the capacitor's side, its centre and the bottom plate's strip beside the capacitor layer
set cap_side 5.4
set cap_x [expr {13.77 + ($cap_side + 1.86) / 2.0}]
set plate_x [expr {$cap_x + $cap_side / 2.0 - 0.1}]

# Place the input pair and the clamp in the tail well
# The pair reads dummy A A B B B B A A dummy, M2 on the outer fingers and M3 on the inner ones, and the
# clamp sits under the pair's centre, so it loads both halves alike.
puts "core: placing the tail well"
device xpair $pfet 0 0 w 1 l 0.5 nf 10 guard 0 topc 1 botc 0
device xclamp $pfet 0 -2.6 w 1 l 0.5 nf 2 guard 0 topc 1 botc 0
ring n -4.72 -3.725 4.72 2.1

# Wire the pair's sources, dummies and well to the ring by a comb
comb xpair {0 1 3 5 7 9 10} -4.72 4.72
tie xpair 0 1
tie xpair 10 10
via via1 4.72 -1.05 0.26 0.26
rect m2 4.54 -1.23 [expr {$tail_x + 0.3}] -0.87

# Wire the pair's drains and gates
bus xpair 0.27 0.36 [strip xpair 2 -0.2] [expr {$mirror_x + 0.3}] {2 8}
bus xpair -0.27 0.36 [strip xpair 4 -0.2] [expr {$stage1_x + 0.3}] {4 6}
# M2's gates join in metal 2 over its own fingers and in metal 3 over M3's, so the anode's bus does not run
# over the gate contacts of vth
gates xpair [finger xpair 2 -0.2] [finger xpair 3 0.2] {2 3}
gates xpair [finger xpair 8 -0.2] [expr {$plate_x + 0.2}] {8 9}
via via2 [strip xpair 2] [pads xpair] 0.4 0.3
via via2 [strip xpair 8] [pads xpair] 0.4 0.3
rect m3 [strip xpair 2 -0.3] [expr {[pads xpair] - 0.15}] [strip xpair 8 0.3] [expr {[pads xpair] + 0.15}]
set inm_y [expr {[pads xpair] + 0.84}]
foreach i {4 5 6 7} {
    rect m1 [finger xpair $i -0.23] [expr {[pads xpair] - 0.115}] [finger xpair $i 0.23] [expr {$inm_y + 0.18}]
    via via1 [finger xpair $i] $inm_y 0.26 0.26
}
rect m2 $edge_x [expr {$inm_y - 0.18}] [finger xpair 7 0.2] [expr {$inm_y + 0.18}]

# Wire the clamp: vss outside, stage1 in the middle, gate on the mirror
bus xclamp 0.27 0.36 [strip xclamp 0 -0.2] [expr {$vss_x + 0.3}] {0 2}
bus xclamp -0.27 0.36 [strip xclamp 1 -0.2] [expr {$stage1_x + 0.3}] {1}
gates xclamp [finger xclamp 1 -0.2] [expr {$mirror_x + 0.3}] {1 2}

# Place the capacitor beside the tail well
# The input bus lands on the bottom plate between the capacitor layer and the plate's metal 4 strip, and the
# tail reaches the top plate in metal 4 from its trunk.
device xcap sky130_fd_pr__cap_mim_m3_1 $cap_x 0.3 w $cap_side l $cap_side
via via2 $plate_x [pads xpair] 0.4 0.3
via via3 $tail_x 0.3 0.4 0.4
rect m4 [expr {$tail_x - 0.3}] -0.1 15.0 0.7

# Place the NMOS group: mirror row, then one band a device
# The mirror row reads dummy A A B B B B A A dummy, M4 on the outer fingers and M5 on the inner ones.
# The bands are ordered so that the tail trunk ends high and the cmp trunk stays short.
puts "core: placing the NMOS group"
device xmirror $nfet 0 -7.1 w 0.75 l 0.5 nf 10 guard 0 topc 1 botc 0
device xpd_tail $nfet -3.58 -9.2 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
device xinverter_n $nfet -2.395 -11.4 w 1 l 0.5 nf 4 guard 0 topc 1 botc 0
device xpd_stage1 $nfet -3.58 -13.6 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
device xstage2 $nfet -2.395 -16.0 w 1.5 l 0.5 nf 4 guard 0 topc 1 botc 0
device xhysteresis_bias $nfet -3.33 -18.4 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
device xhysteresis $nfet -1.65 -18.4 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
ring p -4.72 -19.8 4.72 -5.5

# Wire the mirror row: drains A and every active gate on one plate, drains B on the stage1 bus
comb xmirror {0 1 3 5 7 9 10} -4.72 4.72
tie xmirror 0 1
tie xmirror 10 10
rect m2 [finger xmirror 2 -0.2] [at xmirror 0.07] [expr {$mirror_x + 0.3}] [at xmirror 0.83]
foreach k {2 8} {
    via via1 [strip xmirror $k] [at xmirror 0.25] 0.26 0.26
}
foreach i {2 3 4 5 6 7 8 9} {
    via via1 [finger xmirror $i] [pads xmirror] 0.26 0.26
}
bus xmirror -0.25 0.36 [strip xmirror 4 -0.2] [expr {$stage1_x + 0.3}] {4 6}

# Wire the second stage and the output inverter's NMOS
comb xstage2 {0 2 4} -4.72 [strip xstage2 4 0.115]
bus xstage2 0 0.36 [strip xstage2 1 -0.2] [expr {$stage2_x + 0.3}] {1 3}
gates xstage2 [finger xstage2 1 -0.2] [expr {$stage1_x + 0.3}] {1 2 3 4}
comb xinverter_n {0 2 4} -4.72 [strip xinverter_n 4 0.115]
bus xinverter_n 0 0.36 [strip xinverter_n 1 -0.2] [expr {$cmp_x + 0.3}] {1 3}
gates xinverter_n [finger xinverter_n 1 -0.2] [expr {$stage2_x + 0.3}] {1 2 3 4}

# Wire the hysteresis pair, joined by metal 1 on the hysteresis node
comb xhysteresis_bias {0} -4.72 [strip xhysteresis_bias 0 0.115]
gates xhysteresis_bias $edge_x [finger xhysteresis_bias 1 0.3] {1}
rect m1 [strip xhysteresis_bias 1 -0.115] [at xhysteresis_bias -0.21] [strip xhysteresis 0 0.115] [at xhysteresis_bias 0.21]
bus xhysteresis -0.04 0.36 [strip xhysteresis 1 -0.2] [expr {$stage1_x + 0.3}] {1}
gates xhysteresis [finger xhysteresis 1 -0.2] [expr {$stage2_x + 0.3}] {1}

# Wire the power-down pull-downs of stage1 and the tail
comb xpd_stage1 {0} -4.72 [strip xpd_stage1 0 0.115]
bus xpd_stage1 -0.04 0.36 [strip xpd_stage1 1 -0.2] [expr {$stage1_x + 0.3}] {1}
gates xpd_stage1 $edge_x [finger xpd_stage1 1 0.2] {1}
comb xpd_tail {0} -4.72 [strip xpd_tail 0 0.115]
bus xpd_tail -0.04 0.36 [strip xpd_tail 1 -0.2] [expr {$tail_x + 0.3}] {1}
gates xpd_tail $edge_x [finger xpd_tail 1 0.2] {1}

# Tie the NMOS ring to the vss trunk along its bottom side
rect m2 -4.9 -19.98 [expr {$vss_x + 0.3}] -19.62
for {set x -4.2} {$x < 4.5} {set x [expr {$x + 1.0}]} {
    via via1 $x -19.8 0.26 0.26
}

# Place the PMOS group: the pbias array over the output inverter's PMOS and the power-down pull-up
# The array is 4 rows of 22 fingers of 1/1: M1 (tail) takes rows 0 and 3 and M7 (stage2) rows 1 and 2, so
# both have 44 fingers about the same centre. Each row's drain bus runs along the middle of its diffusion,
# clear of the gate bus, and meets its trunk; the other trunk only crosses it.
puts "core: placing the PMOS group"
set array_x 10.29
set rows {11.9 14.4 16.9 19.4}
device xpd_stage2 $pfet 3 6.6 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
device xinverter_p $pfet 3 9.1 w 1.5 l 0.5 nf 2 guard 0 topc 1 botc 0
set row 0
foreach y $rows {
    device xarray$row $pfet $array_x $y w 1 l 1 nf 22 guard 0 topc 1 botc 0
    incr row
}
ring n -4.815 5.3 25.395 21.0

# Wire the power-down pull-up and the output inverter's PMOS
comb xpd_stage2 {0} -4.815 [strip xpd_stage2 0 0.115]
bus xpd_stage2 0 0.36 [strip xpd_stage2 1 -0.2] [expr {$stage2_x + 0.3}] {1}
gates xpd_stage2 $edge_x [finger xpd_stage2 1 0.2] {1}
comb xinverter_p {0 2} -4.815 [strip xinverter_p 2 0.115]
bus xinverter_p 0 0.36 [strip xinverter_p 1 -0.2] [expr {$cmp_x + 0.3}] {1}
gates xinverter_p [finger xinverter_p 1 -0.2] [expr {$stage2_x + 0.3}] {1 2}

# Wire the array rows
set fingers {}
for {set i 1} {$i <= 22} {incr i} {
    lappend fingers $i
}
set vdda_strips {}
for {set k 0} {$k <= 22} {incr k 2} {
    lappend vdda_strips $k
}
set drains {}
for {set k 1} {$k <= 21} {incr k 2} {
    lappend drains $k
}
for {set row 0} {$row < 4} {incr row} {
    set name xarray$row
    set trunk_x [expr {$row == 0 || $row == 3 ? $tail_x : $stage2_x}]
    comb $name $vdda_strips -4.815 25.395
    bus $name 0 0.36 [strip $name 1 -0.2] [strip $name 21 0.2] $drains
    gates $name [expr {$pbias_x - 0.3}] [finger $name 22 0.2] $fingers
    via via2 $pbias_x [pads $name] 0.4 0.3
    via via2 $trunk_x [at $name 0] 0.4 0.28
}

# Draw the trunks and their vias
puts "core: wiring the trunks"
trunk $mirror_x 0.6 [at xmirror 0.07] [at xpair 0.5]
via via2 $mirror_x [at xpair 0.27] 0.4 0.28
via via2 $mirror_x [pads xclamp] 0.4 0.3
via via2 $mirror_x [at xmirror 0.45] 0.4 0.6

trunk $stage1_x 0.6 [at xhysteresis -0.3] [at xpair 0.1]
via via2 $stage1_x [at xpair -0.27] 0.4 0.28
via via2 $stage1_x [at xclamp -0.27] 0.4 0.28
via via2 $stage1_x [at xmirror -0.25] 0.4 0.28
via via2 $stage1_x [pads xstage2] 0.4 0.3
via via2 $stage1_x [at xhysteresis -0.04] 0.4 0.28
via via2 $stage1_x [at xpd_stage1 -0.04] 0.4 0.28

trunk $tail_x 0.6 [at xpd_tail -0.3] [at xarray3 0.3]
via via2 $tail_x -1.05 0.4 0.3
via via2 $tail_x [at xpd_tail -0.04] 0.4 0.28

trunk $stage2_x 0.6 [expr {[pads xhysteresis] - 0.3}] [at xarray2 0.3]
via via2 $stage2_x [at xstage2 0] 0.4 0.3
via via2 $stage2_x [pads xinverter_n] 0.4 0.3
via via2 $stage2_x [pads xhysteresis] 0.4 0.28
via via2 $stage2_x [at xpd_stage2 0] 0.4 0.3
via via2 $stage2_x [pads xinverter_p] 0.4 0.3

trunk $cmp_x 0.6 [at xinverter_n -0.3] [at xinverter_p 0.3]
via via2 $cmp_x [at xinverter_n 0] 0.4 0.3
via via2 $cmp_x [at xinverter_p 0] 0.4 0.3

trunk $vss_x 0.6 -20.0 [at xclamp 0.55]
via via2 $vss_x [at xclamp 0.27] 0.4 0.28
via via2 $vss_x -19.8 0.4 0.3

# Join the pd_hv gates at the left edge
rect m2 $edge_x [expr {[pads xpd_stage1] - 0.18}] [expr {$edge_x + 0.6}] [expr {[pads xpd_tail] + 0.18}]

# Label the ports
puts "core: labelling ports"
pin inp m3 [expr {$plate_x - 0.2}] -0.2 [expr {$plate_x + 1.6}] 0.8
pin inm m2 $edge_x [expr {$inm_y - 0.18}] [expr {$edge_x + 0.6}] [expr {$inm_y + 0.18}]
pin pbias m3 [expr {$pbias_x - 0.3}] [expr {[pads xarray0] - 0.3}] [expr {$pbias_x + 0.3}] [expr {[pads xarray3] + 0.3}]
pin nbias m2 $edge_x [expr {[pads xhysteresis_bias] - 0.18}] [expr {$edge_x + 0.6}] [expr {[pads xhysteresis_bias] + 0.18}]
pin pd_hv m2 $edge_x [expr {[pads xpd_stage1] - 0.18}] [expr {$edge_x + 0.6}] [expr {[pads xpd_stage1] + 0.18}]
pin pd_hv_b m2 $edge_x [expr {[pads xpd_stage2] - 0.18}] [expr {$edge_x + 0.6}] [expr {[pads xpd_stage2] + 0.18}]
pin cmp m3 [expr {$cmp_x - 0.3}] [at xinverter_n -0.3] [expr {$cmp_x + 0.3}] [at xinverter_n 0.3]
pin vss m3 [expr {$vss_x - 0.3}] -20.0 [expr {$vss_x + 0.3}] -19.4
rect m2 -4.0 20.82 24.6 21.18
for {set x -3.5} {$x < 24.6} {set x [expr {$x + 1.0}]} {
    via via1 $x 21.0 0.26 0.26
}
pin vdda m2 -4.0 20.82 -3.0 21.18
finish comparator

# ---------------------------------------------------------------- anode switches
start anode_switches

# Set the trunks and the left edge
set vdda_x -3.5
set vss_x -1.5
set anode_x 14.0
set edge_x -6.0

# Place the switches and the keeper, each in its own ring
puts "core: placing the switches"
device xquench $pfet 8 9.0 w 5 l 0.5 nf 6 guard 1 viagl 100 viagr 100
device xreset $nfet 8 0 w 5 l 0.5 nf 8 guard 1 viagl 100 viagr 100
device xkeeper $nfet 8 -6.0 w 0.42 l 14 nf 1 guard 1 viagl 100
set quench_ring [ring_of xquench]
set reset_ring [ring_of xreset]
set keeper_ring [ring_of xkeeper]

# Feed the quench switch's sources and ring from vdda
bus xquench 1.25 2.0 [expr {$vdda_x - 0.6}] [strip xquench 6 0.2] {0 2 4 6}
via via1 [lindex $quench_ring 0] [at xquench 1.25] 0.26 1.9
trunk $vdda_x 1.2 [at xquench 0.25] [at xquench 2.25]
via via2 $vdda_x [at xquench 1.25] 0.8 1.9

# Feed the reset switch's sources and ring from vss
bus xreset 1.25 2.0 [expr {$vss_x - 0.6}] [strip xreset 8 0.2] {0 2 4 6 8}
via via1 [lindex $reset_ring 0] [at xreset 1.25] 0.26 1.9
via via2 $vss_x [at xreset 1.25] 0.8 1.9

# Tie the keeper's source strip to its ring in metal 1, and the ring to vss
rect m1 [expr {[lindex $keeper_ring 0] - 0.115}] [at xkeeper -0.21] [strip xkeeper 0 0.115] [at xkeeper 0.21]
via via1 [lindex $keeper_ring 0] [at xkeeper -0.6] 0.26 0.26
rect m2 [expr {$vss_x - 0.6}] [at xkeeper -0.78] [expr {[lindex $keeper_ring 0] + 0.18}] [at xkeeper -0.42]
via via2 $vss_x [at xkeeper -0.6] 0.8 0.3
trunk $vss_x 1.2 [at xkeeper -0.9] [at xreset 2.25]

# Join the drains on the anode trunk
# The drain buses are 2 um of metal 2 and the trunk 3 um of metal 3 for the 8 mA peaks.
bus xquench -1.25 2.0 [strip xquench 1 -0.2] [expr {$anode_x + 1.5}] {1 3 5}
bus xreset -1.25 2.0 [strip xreset 1 -0.2] [expr {$anode_x + 1.5}] {1 3 5 7}
bus xkeeper 0 0.36 [expr {$anode_x - 1.4}] [strip xkeeper 1 0.2] {1}
trunk $anode_x 3.0 [at xkeeper -0.3] [at xquench -0.25]
via via2 $anode_x [at xquench -1.25] 2.8 1.9
via via2 $anode_x [at xreset -1.25] 2.8 1.9
via via2 $anode_x [at xkeeper 0] 2.6 0.3

# Connect the gates
gates xquench $edge_x [finger xquench 6 0.2] {1 2 3 4 5 6}
gates xreset $edge_x [finger xreset 8 0.2] {1 2 3 4 5 6 7 8}
set keep_y [pads xkeeper]
via via1 [strip xkeeper 0 1.5] $keep_y 0.26 0.26
rect m2 $edge_x [expr {$keep_y - 0.18}] [strip xkeeper 0 1.7] [expr {$keep_y + 0.18}]

# Label the ports
puts "core: labelling ports"
pin quench_n m2 $edge_x [expr {[pads xquench] - 0.18}] [expr {$edge_x + 0.6}] [expr {[pads xquench] + 0.18}]
pin reset_g m2 $edge_x [expr {[pads xreset] - 0.18}] [expr {$edge_x + 0.6}] [expr {[pads xreset] + 0.18}]
pin keep_g m2 $edge_x [expr {$keep_y - 0.18}] [expr {$edge_x + 0.6}] [expr {$keep_y + 0.18}]
pin vdda m3 [expr {$vdda_x - 0.6}] [at xquench 0.25] [expr {$vdda_x + 0.6}] [at xquench 2.25]
pin vss m3 [expr {$vss_x - 0.6}] [at xkeeper -0.9] [expr {$vss_x + 0.6}] [at xkeeper -0.3]
pin anode m3 [expr {$anode_x - 1.5}] [at xkeeper -0.3] [expr {$anode_x + 1.5}] [at xkeeper 0.7]
finish anode_switches

puts "core: done"
quit -noprompt
