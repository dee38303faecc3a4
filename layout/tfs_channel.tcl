# tfs_channel layout

load tfs_channel
source [file join [file dirname [info script]] draw.tcl]

# place a cell with its own origin at (x, y), and return its bounds
proc block {cell inst x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
    select cell $inst
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $b
}


# place the bias at the left, its rails at the height of the tile's lanes,
# and the pixel tile beside it, so that the macro's lower left is at 0 0
# The enable runs from the bias's left edge under the tile, which takes
# 1.6 um on the left and 1.8 um below.
puts "tfs_channel: placing"
set pixel_ports [lindex [read_block tfs_pixel] 0]
set bias_ports [lindex [read_block tfs_bias] 0]
box 0 0 0 0
getcell tfs_bias child 0 0 parent 0 0
identify probe
select cell probe
lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 by1 bx2 by2
delete
set gap 4.4
set bias_x [expr {1.6 - $bx1}]
set pixel_x [expr {$bias_x + $bx2 + $gap}]
set pixel_y 1.8
set bias_y [expr {$pixel_y + 0.4 - $by1}]
set bias [block tfs_bias xbias $bias_x $bias_y]
set pixel [block tfs_pixel xpixel $pixel_x $pixel_y]
lassign $pixel px1 py1 px2 py2
lassign $bias left

# centre of a port, in the macro
proc at {ports name dx dy} {
    if {$ports eq $::pixel_ports} {
        set dx [expr {$dx + $::pixel_x}]
        set dy [expr {$dy + $::pixel_y}]
    }
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}] $layer \
        [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# join the bias lines and rails to the tile's lanes across the gap
# Each crosses on its own metal3 line: out of the bias on metal2, down or up
# to the lane's height, and into the lane on metal4.
puts "tfs_channel: bias lines"
set k 0
foreach {name lane_name} {vss vss pbias pbias pcas pcas vdd vdd} {
    lassign [at $bias_ports $name $bias_x $bias_y] x y
    lassign [at $pixel_ports $lane_name 0 0] - ly
    set xk [expr {$px1 - $gap + 0.8 + 0.8 * $k}]
    path metal2 0.4 [list [expr {$x - 0.2}] $y $xk $y]
    v2 $xk $y
    # a short run between close heights is under metal3's minimum area
    rect metal3 [expr {$xk - 0.25}] [expr {$y - 0.25}] [expr {$xk + 0.25}] [expr {$y + 0.25}]
    path metal3 0.4 [list $xk $y $xk $ly]
    v3 $xk $ly
    path metal4 0.4 [list $xk $ly [expr {$px1 + 0.3}] $ly]
    incr k
}

# enable: out of the bias's left edge, under the macro, into the tile's pin
puts "tfs_channel: enable"
set bottom [expr {$py1 - 1.4}]
set rail [expr {$py1 - 0.9}]
lassign [at $bias_ports en $bias_x $bias_y] x y
lassign [at $pixel_ports en 0 0] en_x
set xl [expr {$left - 1.0}]
path metal2 0.4 [list [expr {$x + 0.2}] $y $xl $y]
v2 $xl $y
path metal3 0.4 [list $xl $y $xl $rail]
v3 $xl $rail
path metal4 0.4 [list $xl $rail $en_x $rail]
v3 $en_x $rail
path metal3 0.4 [list $en_x $py1 $en_x $bottom]
set left [expr {$xl - 0.6}]

# carry the tile's bottom pins down to the macro's edge
foreach name {spike req_n} {
    lassign [at $pixel_ports $name 0 0] x
    path metal3 0.4 [list $x $py1 $x $bottom]
}

# label the ports on metal at the macro's edges, in the schematic's order
puts "tfs_channel: ports"
set n 0
proc edge_pin {name layer n x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $n $x1 $y1 $x2 $y2
}
foreach name {vdd vss} {
    lassign [at $pixel_ports $name 0 0] - y - lx1 ly1 lx2 ly2
    edge_pin $name metal4 [incr n] [expr {$px2 - 0.6}] $ly1 $px2 $ly2
}
lassign [at $bias_ports ibias $bias_x $bias_y] x y - x1 y1 x2 y2
rect metal2 $left $y1 $x2 $y2
pin ibias metal2 [incr n] $left $y1 [expr {$left + 0.6}] $y2
foreach name {vreset vthreshold} {
    lassign [at $pixel_ports $name 0 0] - y - lx1 ly1 lx2 ly2
    edge_pin $name metal4 [incr n] [expr {$px2 - 0.6}] $ly1 $px2 $ly2
}
lassign [at $pixel_ports pd 0 0] x - - x1 y1 x2 y2
edge_pin pd metal3 [incr n] $x1 $y1 $x2 $y2
lassign [at $pixel_ports vpark 0 0] - - - x1 y1 x2 y2
edge_pin vpark metal4 [incr n] [expr {$px2 - 0.6}] $y1 $px2 $y2
lassign [at $pixel_ports en 0 0] x
edge_pin en metal3 [incr n] [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]
foreach name {reset sense} {
    lassign [at $pixel_ports $name 0 0] - - - x1 y1 x2 y2
    edge_pin $name metal4 [incr n] [expr {$px2 - 0.6}] $y1 $px2 $y2
}
foreach name {spike req_n} {
    lassign [at $pixel_ports $name 0 0] x
    edge_pin $name metal3 [incr n] [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]
}

# check and write the macro, its GDS and its abstract
select top cell
puts "tfs_channel: [lmap v [box values] {expr {$v / 200.0}}]"
report_drc tfs_channel
save tfs_channel
gds write tfs_channel.gds
lef write tfs_channel.lef -hide
quit -noprompt
