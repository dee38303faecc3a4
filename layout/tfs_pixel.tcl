# tfs_pixel layout

load tfs_pixel
source [file join [file dirname [info script]] draw.tcl]

# place a block with its own origin at (x, y) of the tile
# Orientation h mirrors x. The block's bounds come from Magic after placing.
proc block {cell inst orient x y} {
    box 0 0 0 0
    if {$orient eq "h"} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $inst
    lassign [read_block $cell] ports paint
    set ::blocks($inst) [list $orient $x $y $ports $paint]
    select cell $inst
    set ::bounds($inst) [lmap v [box values] {expr {$v / 200.0}}]
    select clear
}

# map a point of a block's frame into the tile
proc to_tile {inst lx ly} {
    lassign $::blocks($inst) orient x y
    if {$orient eq "h"} { return [list [expr {$x - $lx}] [expr {$y + $ly}]] }
    return [list [expr {$x + $lx}] [expr {$y + $ly}]]
}

# centre of a block's port in the tile, and its layer
proc port_at {inst name} {
    lassign $::blocks($inst) orient x y ports
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    return [concat [to_tile $inst [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] $layer]
}

proc m3 {args} { path metal3 0.4 $args }
proc m4 {args} { path metal4 0.4 $args }

# stack vias at (x, y) from one metal up to another
proc stack {x y from to} {
    set levels {metal1 metal2 metal3 metal4}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        v[expr {$i + 1}] $x $y
    }
    # a metal3 landing alone is under the minimum area
    if {$to eq "metal4"} { rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
}

# stack up at a point of a block's own frame
proc tap_at {inst lx ly from to} {
    lassign [to_tile $inst $lx $ly] x y
    stack $x $y $from $to
    return [list $x $y]
}

# drop from a block's port to a lane: up to metal3, down, and onto the lane
proc drop {inst name lane_name args} {
    lassign [tap $inst $name metal3 {*}$args] x y
    m3 $x $y $x $::lane($lane_name)
    v3 $x $::lane($lane_name)
    return $x
}

# stack up from a block's port to metal3 or metal4, at an offset along it
proc tap {inst name to {dx 0} {dy 0}} {
    lassign [port_at $inst $name] x y layer
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    stack $x $y $layer $to
    return [list $x $y]
}

# find a block's bounds in its own frame
proc local_bounds {cell} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify probe
    select cell probe
    set b [lmap v [box values] {expr {$v / 200.0}}]
    delete
    select clear
    return $b
}

# bus lanes, bottom up: name, width, shared across the row or local, space
# above. The preamplifier's outputs run between vss shields with wide gaps,
# so each sees the same neighbours and they load each other little.
set lanes {
    vss        1.0 row   0.4
    spike      0.4 local 0.4
    en         0.4 local 0.4
    reset      0.4 row   0.4
    sense      0.4 row   0.4
    vpark      0.4 row   0.4
    shield     0.6 row   0.4
    vthreshold 0.4 row   0.4
    vreset     0.4 row   0.4
    pcas       0.4 row   0.4
    pcas_local 0.4 local 0.4
    pbias      0.4 row   0.4
    vdd        1.0 row   0.4
    shield_low 0.6 row   1.4
    outp       0.4 local 1.6
    outn       0.4 local 1.4
    shield_top 0.6 row   0.4
    vcmfb      0.4 local 0.4
}
set y 0.3
foreach {name w span space} $lanes {
    set lane($name) [expr {$y + $w / 2.0}]
    set lane_w($name) $w
    set y [expr {$y + $w + $space}]
}
set y0 [expr {$y + 0.8}]

# place the blocks
# The preamplifier is mirrored so that its outputs face the CMFB, and the
# integrator sits on it with its node line right over the pair's input pin.
puts "tfs_pixel: placing"
set margin 1.0
set channel_a_width 3.6
set channel_b_width 6.4
foreach cell {tfs_integrator tfs_preamp tfs_cmfb tfs_output} {
    set local($cell) [local_bounds $cell]
}
lassign $local(tfs_preamp) px1 py1 px2 py2
block tfs_preamp xpreamp h [expr {$margin + $px2}] [expr {$y0 - $py1}]
lassign [port_at xpreamp inn] inn_x inn_y
lassign $local(tfs_integrator) ix1 iy1 ix2 iy2
lassign [read_block tfs_integrator] iports
lassign [dict get $iports vint] l vx1 vy1 vx2 vy2
set preamp_top [lindex $bounds(xpreamp) 3]
block tfs_integrator xintegrator h [expr {$inn_x + ($vx1 + $vx2) / 2.0}] [expr {$preamp_top + 1.2 - $iy1}]
lassign $local(tfs_cmfb) cx1 cy1 cx2 cy2
set cmfb_left [expr {[lindex $bounds(xpreamp) 2] + $channel_a_width}]
block tfs_cmfb xcmfb - [expr {$cmfb_left - $cx1}] [expr {$y0 - $cy1}]
lassign $local(tfs_output) ox1 oy1 ox2 oy2
set output_left [expr {[lindex $bounds(xcmfb) 2] + $channel_b_width}]
block tfs_output xoutput - [expr {$output_left - $ox1}] [expr {$y0 - $oy1}]
set width [expr {[lindex $bounds(xoutput) 2] + $margin}]
set top [expr {max([lindex $bounds(xintegrator) 3], [lindex $bounds(xoutput) 3], [lindex $bounds(xcmfb) 3]) + 0.8}]

# vertical lines of the two channels, 0.7 um apart
# The CMFB's capacitor plates are wide metal3, which needs 0.4 um of space.
set a0 [expr {[lindex $bounds(xpreamp) 2] + 1.0}]
set b0 [expr {[lindex $bounds(xcmfb) 2] + 0.9}]
foreach name {vcmfb en vdd} k {0 1 2} { set chan_a($name) [expr {$a0 + 0.8 * $k}] }
foreach name {vss vthreshold pbias pcas pcas_local vdd} k {0 1 2 3 4 5} { set chan_b($name) [expr {$b0 + 0.8 * $k}] }
foreach inst {xintegrator xpreamp xcmfb xoutput} { puts "tfs_pixel: $inst at $bounds($inst)" }

# paint the shared lanes edge to edge
foreach {name w span space} $lanes {
    if {$span eq "row"} {
        rect metal4 0 [expr {$lane($name) - $w / 2.0}] $width [expr {$lane($name) + $w / 2.0}]
    }
}

# top vdd rail, joined to the vdd lane in both channels
set lane(top) [expr {$top + 0.5}]
rect metal4 0 [expr {$lane(top) - 0.5}] $width [expr {$lane(top) + 0.5}]
set top [expr {$lane(top) + 0.5}]

# find a spot on a port's metal2 track with no metal3 of the block nearby
# The output stage climbs to its tracks on metal3, so its labelled spot can
# sit under another net's climb. The track is searched outwards from the
# label, in the block's own frame.
proc track_spot {inst name {offset 0}} {
    lassign $::blocks($inst) orient x y ports paint
    lassign [dict get $ports $name] layer lx1 ly1 lx2 ly2
    set cx [expr {($lx1 + $lx2) / 2.0}]
    set cy [expr {($ly1 + $ly2) / 2.0}]
    set span {}
    set start [expr {$cx + $offset}]
    foreach r [dict get $paint metal2] {
        lassign $r x1 y1 x2 y2
        if {$x1 <= $cx && $cx <= $x2 && $y1 <= $cy && $cy <= $y2} {
            set span [list [expr {$x1 + 0.21}] [expr {$x2 - 0.21}]]
            set cy [expr {($y1 + $y2) / 2.0}]
        }
    }
    lassign $span left right
    for {set i 0} {$i < 400} {incr i} {
        foreach sx [list [expr {$start + 0.1 * $i}] [expr {$start - 0.1 * $i}]] {
            if {$sx < $left || $sx > $right} continue
            set clear 1
            foreach r [dict get $paint metal3] {
                lassign $r x1 y1 x2 y2
                if {$sx + 0.52 > $x1 && $sx - 0.52 < $x2 && $cy + 0.52 > $y1 && $cy - 0.52 < $y2} {
                    set clear 0
                    break
                }
            }
            if {$clear} { return [to_tile $inst $sx $cy] }
        }
    }
    error "tfs_pixel: no free spot on the $name track of $inst"
}

# node: the pair's input pin straight up to the integrator's node line
puts "tfs_pixel: node"
lassign [tap xpreamp inn metal3] x ya
lassign [port_at xintegrator vint] x yb
m3 $x $ya $x $yb
stack $x $yb metal1 metal3

# reset level and threshold
puts "tfs_pixel: references"
drop xintegrator vreset vreset
drop xpreamp vwell vreset
drop xpreamp inp vthreshold

# bias lines of the preamplifier, off its labels so the two drops stay apart
puts "tfs_pixel: bias lines"
set pcas_local_x [drop xpreamp pcas pcas_local]
drop xpreamp pbias pbias 1.8

# preamplifier outputs and the CMFB's drive
puts "tfs_pixel: outputs"
set outp_x [drop xpreamp outp outp]
set outn_x [drop xpreamp outn outn]
set vcmfb_x [drop xpreamp vcmfb vcmfb]

# supplies of the preamplifier and integrator
puts "tfs_pixel: supplies"
drop xpreamp vdd vdd
drop xpreamp vss vss
drop xintegrator vss vss
lassign [tap xintegrator vdd metal4] x y
m4 $x $y $x $lane(top)

# integrator logic, kept off the pair
# Its logic ports sit between metal2 tracks, so each is tapped on its own
# gate line below the tracks, at y 1.6 of the integrator's frame.
puts "tfs_pixel: integrator logic"
set pair_left [expr {[lindex [to_tile xpreamp 18.0 0] 0] - 2.5}]
lassign [dict get [lindex $blocks(xintegrator) 3] reset] layer lx1
lassign [tap_at xintegrator [expr {$lx1 + 0.15}] 1.6 metal1 metal3] x y
m3 $x $y $pair_left $y $pair_left $lane(reset)
v3 $pair_left $lane(reset)
foreach name {sense spike} {
    lassign [dict get [lindex $blocks(xintegrator) 3] $name] layer lx1
    lassign [tap_at xintegrator [expr {$lx1 + 0.15}] 1.6 metal1 metal3] x y
    m3 $x $y $x [expr {$name eq "spike" ? 0 : $lane($name)}]
    v3 $x $lane($name)
    if {$name eq "spike"} { set spike_x $x }
}
drop xintegrator vpark vpark 0 -0.1
drop xintegrator en en

# photodiode out of the top edge, clear of the capacitor
lassign [tap_at xintegrator 6.0 7.95 metal2 metal3] pd_x y
m3 $pd_x $y $pd_x $top

# enable of the preamplifier, on to the bottom edge
lassign [tap xpreamp en metal3] en_x y
m3 $en_x $y $en_x 0
v3 $en_x $lane(en)

# CMFB, through the strip between its transistors and its capacitors
# Taps on its metal2 tracks are in its own frame: pbias on L1 (6.0), pcas on
# L2 (5.4); vcmfb already rises on metal3 at x 7.0, vss at its right edge.
puts "tfs_pixel: CMFB"
proc cmfb_tap {lx ly from} {
    lassign [to_tile xcmfb $lx $ly] x y
    stack $x $y $from metal3
    return [list $x $y]
}
lassign [to_tile xcmfb 0 1.0] - lane_c1
lassign [to_tile xcmfb 0 1.8] - lane_c2
lassign [to_tile xcmfb 0 2.6] - lane_c3
lassign [cmfb_tap 12.1 6.9 metal1] x y
m3 $x $y $x $lane_c1
v3 $x $lane_c1
m4 $x $lane_c1 $chan_b(vthreshold) $lane_c1
lassign [cmfb_tap 19.0 5.4 metal2] x y
m3 $x $y $x $lane_c2
v3 $x $lane_c2
m4 $x $lane_c2 $chan_b(pcas_local) $lane_c2
lassign [cmfb_tap 22.2 6.0 metal2] x y
m3 $x $y $x $lane_c3
v3 $x $lane_c3
m4 $x $lane_c3 $chan_b(pbias) $lane_c3
foreach {name y} [list vthreshold $lane_c1 pcas_local $lane_c2 pbias $lane_c3] {
    v3 $chan_b($name) $y
    m3 $chan_b($name) $y $chan_b($name) $lane($name)
    v3 $chan_b($name) $lane($name)
}
lassign [to_tile xcmfb [expr {$cx2 - 0.37}] 0.04] x y
m3 $x $y $chan_b(vss) $y $chan_b(vss) $lane(vss)
v3 $chan_b(vss) $lane(vss)
lassign [to_tile xcmfb 6.7 0.45] xa ya
lassign [to_tile xcmfb 7.3 1.2] xb yb
rect metal4 $xa $ya $xb $yb
lassign [to_tile xcmfb 7.0 1.0] x y
m4 $x $y $chan_a(vcmfb) $y
v3 $chan_a(vcmfb) $y
m3 $chan_a(vcmfb) $y $chan_a(vcmfb) $lane(vcmfb)
v3 $chan_a(vcmfb) $lane(vcmfb)
m4 $vcmfb_x $lane(vcmfb) $chan_a(vcmfb) $lane(vcmfb)
lassign [to_tile xcmfb 1.05 2.1] x y
stack $x $y metal1 metal4
m4 $x $y $chan_a(en) $y
v3 $chan_a(en) $y
m3 $chan_a(en) $y $chan_a(en) $lane(en)
v3 $chan_a(en) $lane(en)
drop xcmfb outp outp
drop xcmfb outn outn
lassign [tap xcmfb vdd metal4] x y
m4 $x $y $x $lane(top)

# output stage
puts "tfs_pixel: output stage"
# The output stage's climbs fill its metal3, so its inputs come down on
# metal4 and cross the lanes on metal3.
set jog [expr {$y0 - 0.6}]
lassign [tap xoutput inn metal4 0.25] inn_x y
lassign [tap xoutput inp metal4 -0.25] inp_x y
foreach {x name dx} [list $inp_x outp 0 $inn_x outn 0.9] {
    set xm [expr {$x + $dx}]
    m4 $x $y $x $jog $xm $jog
    v3 $xm $jog
    m3 $xm $jog $xm $lane($name)
    v3 $xm $lane($name)
}
set inn_x [expr {$inn_x + 0.9}]
lassign [track_spot xoutput pbias -2.0] x pbias_y
set y $pbias_y
stack $x $y metal2 metal4
m4 $x $y $chan_b(pbias) $y
v3 $chan_b(pbias) $y
m3 $chan_b(pbias) $y $chan_b(pbias) $lane_c3
lassign [track_spot xoutput pcas 2.0] x y
set yp [expr {$pbias_y + 0.8}]
stack $x $y metal2 metal3
m3 $x $y $x $yp
v3 $x $yp
m4 $x $yp $chan_b(pcas) $yp
v3 $chan_b(pcas) $yp
m3 $chan_b(pcas) $yp $chan_b(pcas) $lane(pcas)
v3 $chan_b(pcas) $lane(pcas)

# pixel's own cascode line, down the output stage's free right end
lassign [tap xoutput pcas_local metal4] x y
m4 $x $y $x $jog [expr {$x - 1.2}] $jog
set x [expr {$x - 1.2}]
v3 $x $jog
m3 $x $jog $x $lane(pcas_local)
v3 $x $lane(pcas_local)
set output_pcas_local_x $x

# The logic inputs climb from their NMOS pins to their tracks on metal3
# between the other nets' climbs, so each drop continues one of its own
# climbs downwards, at x in the block's frame.
foreach {name lx} {en 7.65 reset 22.075 spike 17.375 sense 27.575} {
    lassign [to_tile xoutput $lx 4.3] x y
    m3 $x $y $x $lane($name)
    v3 $x $lane($name)
    set output_x($name) $x
}
lassign [tap xoutput req_n metal3] req_x y
m3 $req_x $y $req_x 0
drop xoutput vss vss
lassign [tap xoutput vdd metal4] x y
m4 $x $y $x $lane(top)

# local lanes
foreach {name x1 x2} [list \
        outp [expr {$inp_x - ($inn_x - $outn_x)}] $inp_x \
        outn $outn_x $inn_x \
        spike $spike_x $output_x(spike) \
        en $en_x $output_x(en) \
        pcas_local $pcas_local_x $output_pcas_local_x] {
    m4 [expr {min($x1, $x2)}] $lane($name) [expr {max($x1, $x2)}] $lane($name)
}

# vdd rail to lane in both channels, shield to the vss lane at both ends
foreach x [list $chan_a(vdd) $chan_b(vdd)] {
    v3 $x $lane(top)
    m3 $x $lane(top) $x $lane(vdd)
    v3 $x $lane(vdd)
}
foreach x [list 0.6 [expr {$width - 0.6}]] {
    foreach name {vss shield shield_low shield_top} { v3 $x $lane($name) }
    m3 $x $lane(vss) $x $lane(shield_top)
}

# label the ports in the schematic's order
# Shared lines carry their label at the left edge, per-pixel signals at the
# edge they leave by.
puts "tfs_pixel: ports"
set n 0
foreach name {vdd vss pbias pcas vreset vthreshold} {
    set h [expr {$lane_w($name) / 2.0}]
    pin $name metal4 [incr n] 0 [expr {$lane($name) - $h}] 0.6 [expr {$lane($name) + $h}]
}
pin pd metal3 [incr n] [expr {$pd_x - 0.2}] [expr {$top - 0.4}] [expr {$pd_x + 0.2}] $top
pin vpark metal4 [incr n] 0 [expr {$lane(vpark) - 0.2}] 0.6 [expr {$lane(vpark) + 0.2}]
pin en metal3 [incr n] [expr {$en_x - 0.2}] 0 [expr {$en_x + 0.2}] 0.4
pin reset metal4 [incr n] 0 [expr {$lane(reset) - 0.2}] 0.6 [expr {$lane(reset) + 0.2}]
pin sense metal4 [incr n] 0 [expr {$lane(sense) - 0.2}] 0.6 [expr {$lane(sense) + 0.2}]
pin spike metal3 [incr n] [expr {$spike_x - 0.2}] 0 [expr {$spike_x + 0.2}] 0.4
pin req_n metal3 [incr n] [expr {$req_x - 0.2}] 0 [expr {$req_x + 0.2}] 0.4

# check and write
select top cell
report_drc tfs_pixel
save tfs_pixel
quit -noprompt
