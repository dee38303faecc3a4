# tfs_preamp layout

expr {srand(202)}

load tfs_preamp
source [file join [file dirname [info script]] draw.tcl]

# via1 on a gate contact strip: the metal1 pad grows along the strip only,
# which keeps it clear of the source and drain stripes
proc v1g {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# n-tap ring 0.17 wide on its outer edges, with mcon and metal1 down the two
# sides; top and bottom stay on local interconnect so that metal1 can cross
proc tap_ring {x1 y1 x2 y2} {
    set w 0.17
    set e 0.48
    set sides [list \
        $x1 $y1 $x2 [expr {$y1 + $w}] \
        $x1 [expr {$y2 - $w}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $w}] $y2 \
        [expr {$x2 - $w}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect nsubdiff $a $b $c $d
        rect locali $a $b $c $d
    }
    rect nsubdiffcont [expr {$x1 + $e}] $y1 [expr {$x2 - $e}] [expr {$y1 + $w}]
    rect nsubdiffcont [expr {$x1 + $e}] [expr {$y2 - $w}] [expr {$x2 - $e}] $y2
    foreach x [list $x1 [expr {$x2 - $w}]] {
        rect nsubdiffcont $x [expr {$y1 + $e}] [expr {$x + $w}] [expr {$y2 - $e}]
        rect viali $x [expr {$y1 + $e}] [expr {$x + $w}] [expr {$y2 - $e}]
        rect metal1 [expr {$x - 0.03}] [expr {$y1 + $e - 0.06}] \
            [expr {$x + $w + 0.03}] [expr {$y2 - $e + 0.06}]
    }
}
# output wiring, 0.2 wide: metal1 along y, metal2 along x
proc vn {x y1 y2} { rect metal1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
proc hn {y x1 x2} { rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] }

# floorplan
# Upper left: the input pair and its dummies in the vwell n-well, one row
# inside an n-tap ring. Upper right: the six tail stacks in the vdd n-well,
# tail row under the vdd rail and cascode row below, with the enable inverter's
# PMOS at the end. Bottom: the NMOS row on the vss rail, with vcmfb on metal1
# across the load gates and clamp_n sitting on the loads. Between them runs the
# channel: common along the pair's bottom ring, then outp, then outn, 2 um
# apart, with the node clamp and its dummy on the loads between the two output
# tracks. Both inputs leave at the top edge of the pair.
# Most of the outputs' wiring capacitance is fringe to the substrate and
# coupling to the nearest edges, so the output wires are short and 0.2 um
# wide, and they cross other nets at right angles.
set y_common_pair 7.5
set y_common_tail 6.9
set y_outp 5.6
set y_outn 3.6
set y_en_b 2.6
set y_en 3.3

# input pair
# Row order: dummy, p_a, n_a, n_b, p_b, dummy (A B B A), with the node-side
# devices (inn) in the middle, where their gate track is shortest. The devices
# are symmetric, so the wiring picks source and drain: the two outp drains
# face each other in the middle, each pair of common sources faces across a
# device boundary, and the outn drains face the dummies. No output stripe
# faces common or the other output across a boundary. Gate contacts on top
# only, so the stripes run straight down across the ring.
set yp 12.92
set pair {
    dummy_left   2.5
    input_p_a    5.5
    input_n_a    8.5
    input_n_b   11.5
    input_p_b   14.5
    dummy_right 17.5
}
# The cells' bounding box is their n-well, 0.085 um below the device centre.
foreach {name x} $pair {
    place $name sky130_fd_pr__pfet_01v8_lvt $x [expr {$yp - 0.085}] \
        {w 10 l 2 nf 1 guard 0 topc 1 botc 0}
}
tap_ring 0.70 [expr {$yp - 5.74}] 19.30 [expr {$yp + 5.74}]
rect nwell 0.52 [expr {$yp - 5.92}] 19.48 [expr {$yp + 5.92}]

# tie each dummy's gate, source and drain to the ring
rect metal1 0.67 [expr {$yp + 4.70}] 3.76 [expr {$yp + 5.255}]
rect metal1 16.24 [expr {$yp + 4.70}] 19.33 [expr {$yp + 5.255}]

# inp: both outer gates on metal2 along their contact strips, out to the left
# and up to the top edge
set yg [expr {$yp + 5.14}]
v1g 5.5 $yg
v1g 14.5 $yg
rect metal2 -0.15 [expr {$yg - 0.15}] 14.68 [expr {$yg + 0.15}]
set ytop [expr {$yp + 6.6}]
rect metal2 -0.15 [expr {$yg - 0.15}] 0.15 $ytop

# inn: both inner gates up across the ring to a short track above the pair
set yi [expr {$yp + 6.2}]
foreach x {8.5 11.5} {
    vl $x [expr {$yp + 5.03}] [expr {$yi + 0.18}]
}
track $yi {8.5 11.5}

# join the facing stripe ends at the bottom of the pair
set yb [expr {$yp - 5.18}]
foreach {x1 x2} {6.645 7.355  12.645 13.355} {
    rect metal1 [expr {$x1 - 0.115}] [expr {$yb - 0.32}] [expr {$x2 + 0.115}] [expr {$yb + 0.18}]
}
rect metal1 9.53 [expr {$yb - 0.02}] 10.47 [expr {$yb + 0.18}]

# common: along the bottom ring to the first common gap
v1 7.0 $y_common_pair
v1 13.0 $y_common_pair
track $y_common_pair {7.0 13.0 20.75}

# outp: down from the middle drains, under common
vn 10.0 [expr {$y_outp - 0.18}] $yb
v1 10.0 $y_outp

# outn: down from the outer drains, across the outp track
foreach x {4.355 15.645} {
    vn $x [expr {$y_outn - 0.18}] [expr {$yb + 0.18}]
    v1 $x $y_outn
}

# tail stacks
# Columns alternate in mirror image, so each gap between columns carries one
# net: even gaps the common source (cascode drains), odd gaps the tail node.
# Tail sources tie up to their rings' metal1, which sits on the vdd rail.
set yt 12.82
set yc 8.92
set P {nf 1 guard 1 topc 0 botc 1 viagt 100}
set C {nf 1 guard 1 topc 0 botc 1}
for {set j 0} {$j < 6} {incr j} {
    set x [expr {23.0 + 4.5 * $j}]
    set n [expr {$j + 1}]
    place tail_$n sky130_fd_pr__pfet_01v8 $x $yt [concat w 2 l 2 $P]
    place cascode_$n sky130_fd_pr__pfet_01v8 $x $yc [concat w 2 l 0.5 $C]
    if {$j % 2 == 0} {
        set vdd_side -1; set out_side 1
    } else {
        set vdd_side 1; set out_side -1
    }
    # tail source up to the ring
    set sx [expr {$x + $vdd_side * 1.145}]
    rect metal1 [expr {$sx - 0.115}] [expr {$yt + 1.1}] [expr {$sx + 0.115}] [expr {$yt + 1.6}]
    # tail drain out to the tail gap
    set gap [expr {$x + $out_side * 2.25}]
    hl [expr {$yt - 0.3}] [expr {min($x + $out_side * 1.03, $gap - 0.15)}] \
        [expr {max($x + $out_side * 1.03, $gap + 0.15)}]
    # cascode source out to the tail gap, drain out to the other gap
    hl [expr {$yc - 0.3}] [expr {min($x + $out_side * 0.28, $gap - 0.15)}] \
        [expr {max($x + $out_side * 0.28, $gap + 0.15)}]
    set common_gap [expr {$x - $out_side * 2.25}]
    hl [expr {$yc - 0.3}] [expr {min($x - $out_side * 0.28, $common_gap - 0.15)}] \
        [expr {max($x - $out_side * 0.28, $common_gap + 0.15)}]
    # gates onto the pbias and pcas tracks
    v1g $x [expr {$yt - 1.14}]
    v1g $x [expr {$yc - 1.14}]
}
set tail_gaps {25.25 34.25 43.25}
set common_gaps {20.75 29.75 38.75 47.75}
foreach x $tail_gaps { vl $x [expr {$yc - 0.45}] [expr {$yt - 0.15}] }
foreach x $common_gaps { vl $x $y_common_tail [expr {$yc - 0.15}] }
track [expr {$yt - 1.95}] $tail_gaps
rect metal2 22.82 [expr {$yt - 1.29}] 46.3 [expr {$yt - 0.99}]
rect metal2 22.82 [expr {$yc - 1.29}] 46.3 [expr {$yc - 0.99}]
track $y_common_tail $common_gaps

# enable inverter, PMOS half: source up to the rail, drain and gate down
set xi 49.25
set yi_p 13.7
place inverter_p sky130_fd_pr__pfet_01v8 $xi $yi_p \
    {w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 viagt 100}
rect metal1 [expr {$xi - 0.51}] [expr {$yi_p + 0.3}] [expr {$xi - 0.28}] [expr {$yi_p + 0.8}]
hl [expr {$yi_p + 0.18}] [expr {$xi + 0.28}] 50.9

rect nwell 21.02 [expr {$yc - 1.92}] 50.48 [expr {$yi_p + 1.13}]
rect metal1 21.31 [expr {$yt + 1.54}] 50.2 [expr {$yt + 2.04}]

# NMOS row
# Loads as A B B A: load_p_a, load_n_a, load_n_b, load_p_b. Sources tie down
# to their rings' metal1 on the vss rail. Drains go out to the gaps, except
# load_p_a's, which goes up through a via on its inner stripe, so the outp
# track stops at x = 3.
set yn 1.5
set N {nf 1 guard 1 topc 1 botc 0 viagb 100}
set loads {
    load_p_a   1.0   1   {}
    load_n_a   7.0   1   10.25
    load_n_b  13.5  -1   10.25
    load_p_b  19.5   1   22.75
}
foreach {name x side gap} $loads {
    place $name sky130_fd_pr__nfet_01v8 $x $yn [concat w 1 l 4 $N]
    set sx [expr {$x - $side * 2.145}]
    rect metal1 [expr {$sx - 0.115}] [expr {$yn - 1.05}] [expr {$sx + 0.115}] [expr {$yn - 0.6}]
    if {$gap ne ""} {
        hl [expr {$yn - 0.3}] [expr {min($x + $side * 2.03, $gap - 0.15)}] \
            [expr {max($x + $side * 2.03, $gap + 0.15)}]
    }
}

# vcmfb: one metal1 line through the four gate strips
set yv [expr {$yn + 0.62}]
rect metal1 -0.98 [expr {$yv - 0.085}] 21.48 [expr {$yv + 0.085}]

# clamp_p and the inverter's NMOS half: drain on the side named, source on the other
set ys 1.2
set small {
    clamp_p     24.25  -1  22.75
    inverter_n  49.25   1  50.75
}
foreach {name x side gap} $small {
    place $name sky130_fd_pr__nfet_01v8 $x $ys [concat w 0.42 l 0.5 $N]
    set sx [expr {$x - $side * 0.395}]
    rect metal1 [expr {$sx - 0.115}] [expr {$ys - 0.75}] [expr {$sx + 0.115}] [expr {$ys - 0.3}]
    hl [expr {$ys - 0.15}] [expr {min($x + $side * 0.28, $gap - 0.15)}] \
        [expr {max($x + $side * 0.28, $gap + 0.15)}]
}
vl 24.25 [expr {$ys + 0.22}] $y_en_b

# clamp_n
# It sits on the loads just right of the outn stripe at x = 15.645, so outn
# needs no track out to the clamp row. Its gate contact is at the bottom,
# where en_b arrives, and its ring ties down to load_p_b's ring on local
# interconnect.
set xcn 17.0
set ycn [expr {$yn + 1.395 + 1.105}]
place clamp_n sky130_fd_pr__nfet_01v8 $xcn $ycn \
    {w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 viagb 0 viagt 100}
rect metal1 [expr {$xcn + 0.28}] [expr {$ycn + 0.3}] [expr {$xcn + 0.51}] [expr {$ycn + 0.8}]
hl [expr {$ycn + 0.15}] 15.545 [expr {$xcn - 0.28}]
rect locali [expr {$xcn + 0.4}] [expr {$yn + 1.1}] [expr {$xcn + 0.6}] [expr {$ycn - 0.8}]
vl $xcn $y_en_b [expr {$ycn - 0.25}]

# en and en_b run straight between the two inverter halves
vl $xi [expr {$ys + 0.22}] [expr {$yi_p - 0.24}]
vl 50.75 [expr {$ys - 0.3}] [expr {$yi_p + 0.33}]

rect metal1 -2.8 0 51.0 0.5

# outp: up from both p loads and clamp_p to its track
v1 3.145 [expr {$yn - 0.1}]
rect metal2 3.045 [expr {$yn - 0.1}] 3.245 $y_outp
vn 22.75 [expr {$yn - 0.45}] [expr {$y_outp + 0.18}]
v1 22.75 $y_outp
hn $y_outp 2.965 22.93

# outn: up from the n loads on metal2, over the vcmfb line
v1 10.25 [expr {$yn - 0.3}]
rect metal2 10.15 [expr {$yn - 0.3}] 10.35 $y_outn
hn $y_outn 4.175 15.825

# node clamp and its dummy
# Both sit on the loads between the output tracks, mirrored about x = 10, each
# with its gate via straight onto its own track, so neither output gains wire.
# The clamp's source stripe lies under x = 8.5, where inn comes down on metal3
# from its track over the inner gate that it drives. The clamp's drain stripe
# and both dummy stripes join a vwell line on metal2 that runs between the
# tracks to the ring's right side.
set xnc 8.82
set ync 4.68
set xnd 11.18
set ynd 4.52
set y_vwell 4.6
place node_clamp sky130_fd_pr__nfet_01v8_lvt $xnc $ync \
    {w 1.5 l 0.35 nf 1 guard 1 topc 1 botc 0}
place node_clamp_dummy sky130_fd_pr__nfet_01v8_lvt $xnd $ynd \
    {w 1.5 l 0.35 nf 1 guard 1 topc 0 botc 1}
v1 $xnc $y_outp
v1 $xnd $y_outn

# tie both rings down to the load rings on local interconnect
rect locali [expr {$xnc + 0.5}] [expr {$yn + 1.1}] [expr {$xnc + 0.7}] [expr {$ync - 1.38}]
rect locali [expr {$xnd + 0.5}] [expr {$yn + 1.1}] [expr {$xnd + 0.7}] [expr {$ynd - 1.38}]

# bring inn down from its track on metal3
set xs [expr {$xnc - 0.32}]
set yv_inn 4.5
v1 $xs $yv_inn
v2 $xs $yv_inn
v2 $xs $yi
rect metal3 [expr {$xs - 0.15}] [expr {$yv_inn - 0.21}] [expr {$xs + 0.15}] [expr {$yi + 0.21}]

# join vwell to the clamp's drain and the dummy's channel
foreach x [list [expr {$xnc + 0.32}] [expr {$xnd - 0.32}] [expr {$xnd + 0.32}] 19.215] {
    v1 $x $y_vwell
}
rect metal2 [expr {$xnc + 0.14}] [expr {$y_vwell - 0.15}] 19.395 [expr {$y_vwell + 0.15}]
rect metal1 19.10 [expr {$y_vwell - 0.18}] 19.33 7.7

# enable lines
track $y_en_b {17.0 24.25 50.75}
track $y_en {49.25}
rect metal2 49.25 [expr {$y_en - 0.15}] 51.0 [expr {$y_en + 0.15}]

# ports, in the schematic's order
pin vdd   metal1 1  21.5 [expr {$yt + 1.54}] 22.5 [expr {$yt + 2.04}]
pin vss   metal1 2  -2.5 0 -1.5 0.5
pin inp   metal2 3  -0.15 [expr {$ytop - 0.5}] 0.15 $ytop
pin inn   metal2 4  9.5 [expr {$yi - 0.15}] 10.5 [expr {$yi + 0.15}]
pin outp  metal2 5  4.5 [expr {$y_outp - 0.1}] 5.5 [expr {$y_outp + 0.1}]
pin outn  metal2 6  13.5 [expr {$y_outn - 0.1}] 14.5 [expr {$y_outn + 0.1}]
pin vcmfb metal1 7  3.5 [expr {$yv - 0.085}] 4.5 [expr {$yv + 0.085}]
pin pbias metal2 8  45.3 [expr {$yt - 1.29}] 46.3 [expr {$yt - 0.99}]
pin pcas  metal2 9  45.3 [expr {$yc - 1.29}] 46.3 [expr {$yc - 0.99}]
pin en    metal2 10 50.0 [expr {$y_en - 0.15}] 51.0 [expr {$y_en + 0.15}]
pin vwell metal1 11 0.67 [expr {$yp - 1.0}] 0.90 [expr {$yp + 1.0}]

select top cell
drc check
drc catchup
set why [drc listall why]
puts "tfs_preamp: Magic DRC, [expr {[llength $why] / 2}] rule(s) violated"
foreach {rule boxes} $why { puts "DRC: $rule at [llength $boxes] place(s)" }
writeall force
quit -noprompt
