# drawing procedures shared by the block layouts

# paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# paint a via of size s at (x, y), with metal pads d larger on each side
proc via {layer lo hi x y s d} {
    set h [expr {$s / 2.0}]
    set p [expr {$h + $d}]
    rect $lo [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $hi [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc v1 {x y} { via via1 metal1 metal2 $x $y 0.26 0.05 }
proc v2 {x y} { via via2 metal2 metal3 $x $y 0.32 0.05 }
proc v3 {x y} { via via3 metal3 metal4 $x $y 0.32 0.05 }

# paint metal1 lines 0.3 wide, along y at x or along x at y
proc vl {x y1 y2} { rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc hl {y x1 x2} { rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# paint a metal2 track along x at y, with a via1 at each listed x
proc track {y xs} {
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.15}] \
        [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.15}]
    foreach x $xs { v1 $x $y }
}

# place a generator cell with its centre at (cx, cy)
proc place {name dev cx cy params} {
    box 0 0 0 0
    magic::gencell sky130::$dev $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 400.0}]
    set dy [expr {$cy - ($y1 + $y2) / 400.0}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# label a port on metal
proc pin {name layer n x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $n
}

# read a drawn block's port labels and paint, in um of its own frame
proc read_block {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set layer ""
    set ports {}
    set paint {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend paint $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        } elseif {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} \
                       $line -> l x1 y1 x2 y2 name]} {
            dict set ports $name [list $l [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return [list $ports $paint]
}

# paint a wire of width w along a list of corner points
proc path {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# run Magic's DRC on the selected top cell and print its rules and first places
proc report_drc {name} {
    drc check
    drc catchup
    set why [drc listall why]
    puts "$name: Magic DRC, [expr {[llength $why] / 2}] rule(s) violated"
    foreach {rule boxes} $why {
        puts "DRC: $rule at [llength $boxes] place(s)"
        foreach b [lrange $boxes 0 3] { puts "DRC:    [lmap v $b {expr {$v / 200.0}}]" }
    }
}
