# tfs_bias layout

expr {srand(505)}

load tfs_bias
source [file join [file dirname [info script]] draw.tcl]

proc li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { rect metal2 $x1 $y1 $x2 $y2 }

# Every transistor is one finger in its own guard ring. Outside the matched
# row, a device's two source/drain strips are led sideways at one height to
# a gap beside its ring, or straight to the ring where they sit on the rail,
# and adjacent devices share a gap when their facing strips are on one net.
set space_rail 0.4
set space_one 0.6
set space_two(p) 1.2
set space_two(n) 1.4
set split(p) 0.3
set split(n) 0.4

# place one row left to right from x0, recording each pin of the channel as
# x, net, direction and start
# An NMOS row stands on its rail at y0 and a PMOS row hangs below the channel
# edge at y0. Flip mirrors a row about y0, so that the upper tier's PMOS row
# shares the vdd rail and its NMOS row hangs from a vss rail at the top.
# A spacer ("-" with a width) closes the row's last gap and moves the rest of
# the row to the right.
proc row {channel kind flip x0 y0 devices} {
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set s [expr {$flip ? -1.0 : 1.0}]
    set direction [expr {(($kind eq "n") != $flip) ? "up" : "down"}]
    if {$kind eq "p"} {
        lassign {1.31 1.46 0.92 1.0 1.5} lead gapd centre ring1 ring2
        set toward {topc 0 botc 1 viagt 100}
        set away {topc 1 botc 0 viagb 100}
    } else {
        lassign {0.95 0.8 0.895 0.3 0.8} lead gapd centre ring1 ring2
        set toward {topc 1 botc 0 viagb 100}
        set away {topc 0 botc 1 viagt 100}
    }
    set params [expr {$flip ? $away : $toward}]
    set ye [expr {$y0 + $s * $lead}]
    set gapy [expr {$y0 + $s * $gapd}]
    set x $x0
    set previous $rail
    set first 1
    set wmax 0.0
    foreach {name dev w l gate left right} $devices {
        if {$name eq "-"} {
            if {$previous ne $rail} {
                set gapright [expr {$x + $::space_one / 2.0}]
                hl $ye $::strip_end [expr {$gapright + 0.15}]
                lappend ::pins($channel) $gapright $previous $direction $gapy
                set x [expr {$x + $::space_one}]
                set previous $rail
            }
            set x [expr {$x + $w}]
            continue
        }
        set inner [expr {$l / 2.0}]
        set half [expr {$inner + 0.8}]

        # open the gap or gaps before this device
        set gapright ""
        set gapleft ""
        if {$previous eq $rail && $left eq $rail} {
            set space [expr {$first ? 0.0 : $::space_rail}]
        } elseif {$previous eq $left} {
            set space $::space_one
            set gapright [expr {$x + $space / 2.0}]
            set gapleft $gapright
        } elseif {$previous eq $rail} {
            set space $::space_one
            set gapleft [expr {$x + $space / 2.0}]
        } elseif {$left eq $rail} {
            set space $::space_one
            set gapright [expr {$x + $space / 2.0}]
        } else {
            set space $::space_two($kind)
            set gapright [expr {$x + $space / 2.0 - $::split($kind)}]
            set gapleft [expr {$x + $space / 2.0 + $::split($kind)}]
        }
        if {$gapright ne ""} {
            hl $ye $::strip_end [expr {$gapright + 0.15}]
            lappend ::pins($channel) $gapright $previous $direction $gapy
        }
        if {$gapleft ne "" && $gapleft ne $gapright} {
            lappend ::pins($channel) $gapleft $left $direction $gapy
        }
        set x [expr {$x + $space}]

        # place the device
        set cx [expr {$x + $half}]
        set cy [expr {$y0 + $s * ($w / 2.0 + $centre)}]
        if {$kind eq "p"} {
            set gatey [expr {$y0 + $s * 0.895}]
        } else {
            set gatey [expr {$y0 + $s * ($w + 0.9)}]
        }
        lappend ::pins($channel) $cx $gate $direction $gatey
        place $name sky130_fd_pr__$dev $cx $cy [concat w $w l $l nf 1 guard 1 $params]
        set strip [expr {$inner + 0.145}]
        set xl [expr {$cx - $strip}]
        set xr [expr {$cx + $strip}]

        # lead the strips to the ring or out to the gaps
        if {$kind eq "p"} {
            set ry1 [expr {$y0 + $s * ($w + $ring1)}]
            set ry2 [expr {$y0 + $s * ($w + $ring2)}]
        } else {
            set ry1 [expr {$y0 + $s * $ring1}]
            set ry2 [expr {$y0 + $s * $ring2}]
        }
        if {$left eq $rail} {
            rect metal1 [expr {$xl - 0.115}] $ry1 [expr {$xl + 0.115}] $ry2
        } else {
            hl $ye [expr {$gapleft - 0.15}] [expr {$xl + 0.115}]
        }
        if {$right eq $rail} {
            rect metal1 [expr {$xr - 0.115}] $ry1 [expr {$xr + 0.115}] $ry2
        }
        set ::strip_end [expr {$xr - 0.115}]
        lappend ::devices($channel$kind) $name $cx $half $w $l
        set x [expr {$cx + $half}]
        set previous $right
        set first 0
        set wmax [expr {max($wmax, $w)}]
    }

    # close the row with a last gap
    if {$previous ne $rail} {
        set gapright [expr {$x + $::space_one / 2.0}]
        hl $ye $::strip_end [expr {$gapright + 0.15}]
        lappend ::pins($channel) $gapright $previous $direction $gapy
        set x [expr {$x + $::space_one}]
    }
    set ::width($channel$kind) $x
    set ::wmax($channel$kind) $wmax
}

# floorplan
# Lower tier: the matched row and the reference shunt on the vss rail,
# channel a, then the replica pair, cascode diode and sense devices under the
# vdd rail. Upper tier, mirrored about that rail: clamps, enable inverter and
# kick gates, with channel b between their PMOS and NMOS rows and a second
# vss rail on top, joined to the first by a strap at the left edge. Nets
# change tier on metal2 verticals that cross no track. Metal3 and above stay
# empty, because the macro routes over the cell.
set pins(a) {}
set pins(b) {}
set level_pitch 0.6
set first(a) 6.9
set levels(a) 3
set levels(b) 5
proc level {channel k} {
    return [expr {$::first($channel) + ($k - 1) * $::level_pitch}]
}

# matched row
# Eight columns of one self-cascode unit each: the W=1 L=2 bottom device on
# the vss rail and the W=2 L=0.5 top device above it, both with their gates
# on ibias. A dummy unit closes each end. The branches sit in the order
# B R B C R B: the reference pair is centred on the row, the pbias branch is
# a sixth of a unit pitch off centre and the lone pcas unit sits beside the
# centre. Every unit is drawn the same way round.
puts "tfs_bias: matched row"
set pitch_unit 4.0
set x_unit 2.6
set y_bottom 1.395
set y_top [expr {$y_bottom + 3.23}]
set y_gate [expr {$y_bottom + 1.365}]
set units {
    dummy_left   ""
    bias1        pbias
    reference1   ibias
    bias2        pbias
    cascode      pcas
    reference2   ibias
    bias3        pbias
    dummy_right  ""
}
proc unit_x {k} { return [expr {$::x_unit + $::pitch_unit * $k}] }

set k 0
foreach {unit net} $units {
    set cx [unit_x $k]
    if {$net eq ""} {
        set bottom ${unit}_bottom
        set top ${unit}_top
    } else {
        regexp {^([a-z]+)([0-9]*)$} $unit -> branch index
        set bottom ${branch}_bottom$index
        set top ${branch}_top$index
    }
    place $bottom sky130_fd_pr__nfet_01v8 $cx $y_bottom \
        {w 1 l 2 nf 1 guard 1 topc 1 botc 0 viagb 100}
    place $top sky130_fd_pr__nfet_01v8 $cx $y_top \
        {w 2 l 0.5 nf 1 guard 1 topc 0 botc 1}

    # tie the top ring to the bottom ring on local interconnect
    # The rings stay 0.3 um apart, because the tap contacts of two cells
    # must not overlap.
    li [expr {$cx - 1.0}] [expr {$y_bottom + 1.2}] [expr {$cx - 0.6}] [expr {$y_top - 1.7}]
    li [expr {$cx + 0.6}] [expr {$y_bottom + 1.2}] [expr {$cx + 1.0}] [expr {$y_top - 1.7}]

    # join the two gates
    vl $cx [expr {$y_bottom + 0.505}] [expr {$y_top - 1.005}]

    # bottom source down to the ring
    rect metal1 [expr {$cx - 1.26}] [expr {$y_bottom - 1.1}] [expr {$cx - 1.03}] [expr {$y_bottom - 0.6}]
    if {$net eq ""} {
        # tie the dummy's drain, gates and top strips to vss
        rect metal1 [expr {$cx + 1.03}] [expr {$y_bottom - 1.1}] [expr {$cx + 1.26}] [expr {$y_bottom - 0.6}]
        rect metal1 [expr {$cx + 0.9}] [expr {$y_bottom + 0.3}] [expr {$cx + 1.26}] [expr {$y_bottom + 0.735}]
        rect metal1 [expr {$cx - 0.51}] [expr {$y_top - 1.235}] [expr {$cx + 0.51}] [expr {$y_top - 0.8}]
    } else {
        # middle node on metal2, from the bottom drain to the top source
        set yb [expr {$y_bottom - 0.155}]
        set yt [expr {$y_top + 0.155}]
        v1 [expr {$cx + 1.145}] $yb
        v1 [expr {$cx + 0.395}] $yt
        m2 [expr {$cx + 0.995}] [expr {$yb - 0.18}] [expr {$cx + 1.295}] [expr {$yt + 0.15}]
        m2 [expr {$cx + 0.215}] [expr {$yt - 0.15}] [expr {$cx + 1.295}] [expr {$yt + 0.15}]
        # top drain up to the channel
        lappend pins(a) [expr {$cx - 0.395}] $net up [expr {$y_top + 1.1}]
    }
    incr k
}

# ibias across the gates of the six units, up to the channel in one gap
hl $y_gate [expr {[unit_x 1] - 0.15}] [expr {[unit_x 6] + 0.15}]
lappend pins(a) [expr {[unit_x 2] + $pitch_unit / 2.0}] ibias up [expr {$y_gate - 0.15}]

# reference shunt beside the matched row
set shunt {
    reference_shunt nfet_01v8 1 0.5 en_b ibias vss
}
row a n 0 [expr {[unit_x 7] + 2.2}] 0.0 $shunt

# lower PMOS row: name, device, W, L, gate, left strip, right strip
puts "tfs_bias: lower tier"
set yp(a) [expr {[level a $levels(a)] + 0.45}]
set pmos_a {
    replica_source  pfet_01v8 3.6  2   pbias vdd           replica_drain
    replica_cascode pfet_01v8 3.6  0.5 pcas  replica_drain pbias
    cascode_diode   pfet_01v8 0.42 6   pcas  vdd           pcas
    cascode_sense   pfet_01v8 0.42 6   pcas  vdd           cascode_arrived
    bias_sense      pfet_01v8 4    2   pbias vdd           bias_arrived
}
row a p 0 1.0 $yp(a) $pmos_a
set rail_bottom [expr {$yp(a) + $wmax(ap) + 1.52}]
set rail_top [expr {$rail_bottom + 0.68}]

# upper tier
# The spacers put the kick gates over the two sense drains below.
puts "tfs_bias: upper tier"
set pmos_b {
    bias_clamp      pfet_01v8_hvt 1    0.5 en              pbias              vdd
    -               -             1.5  -   -               -                  -
    cascode_clamp   pfet_01v8_hvt 1    0.5 en              pcas               vdd
    enable_p        pfet_01v8     0.84 0.5 en              vdd                en_b
    -               -             7.6  -   -               -                  -
    cascode_gate_p1 pfet_01v8     0.84 0.5 en_b            vdd                cascode_gate_stack
    cascode_gate_p2 pfet_01v8     0.84 0.5 cascode_arrived cascode_gate_stack cascode_kick
    bias_gate_p2    pfet_01v8     0.84 0.5 bias_arrived    bias_kick          bias_gate_stack
    bias_gate_p1    pfet_01v8     0.84 0.5 en_b            bias_gate_stack    vdd
}
set yp(b) [expr {$rail_bottom + 1.0 + 2.2}]
row b p 1 1.0 $yp(b) $pmos_b
set first(b) [expr {$yp(b) + 0.45}]
set yn(b) [expr {[level b $levels(b)] + 0.56 + 2.03}]
set nmos_b {
    bias_pull       nfet_01v8 0.42 2   bias_kick       pbias           vss
    cascode_pull    nfet_01v8 0.42 2   cascode_kick    pcas            vss
    enable_n        nfet_01v8 0.42 0.5 en              vss             en_b
    -               -         1.1  -   -               -               -
    cascode_gate_n1 nfet_01v8 0.42 0.5 en_b            vss             cascode_kick
    cascode_gate_n2 nfet_01v8 0.42 0.5 cascode_arrived cascode_kick    vss
    cascode_reset   nfet_01v8 0.42 0.5 en_b            vss             cascode_arrived
    bias_gate_n1    nfet_01v8 0.42 0.5 en_b            vss             bias_kick
    bias_gate_n2    nfet_01v8 0.42 0.5 bias_arrived    bias_kick       vss
    bias_reset      nfet_01v8 0.42 0.5 en_b            vss             bias_arrived
}
row b n 1 1.0 $yn(b) $nmos_b

set right [expr {max($width(an), $width(ap), $width(bn), $width(bp)) + 0.5}]
set top [expr {$yn(b) + 0.3}]

# draw the wells, rails and the vss strap
rect nwell 0.82 $yp(a) [expr {$width(ap) + 0.18}] [expr {$rail_bottom + 0.34}]
rect nwell 0.82 [expr {$rail_bottom + 0.34}] [expr {$width(bp) + 0.18}] $yp(b)
rect metal1 0.0 -0.3 $right 0.38
rect metal1 0.9 $rail_bottom $right $rail_top
rect metal1 0.0 [expr {$yn(b) - 0.38}] $right $top
rect metal1 0.0 -0.3 0.5 $top

# tie every PMOS guard ring to the vdd rail
foreach {name cx half w l} $devices(ap) {
    rect metal1 [expr {$cx - 0.4}] [expr {$yp(a) + $w + 1.46}] [expr {$cx + 0.4}] $rail_top
}
foreach {name cx half w l} $devices(bp) {
    rect metal1 [expr {$cx - 0.4}] [expr {$yp(b) - $w - 1.46}] [expr {$cx + 0.4}] $rail_bottom
}

# run a metal2 track at level k of a channel through every pin of net
# A net whose pins come up from below must lie under any net coming down
# whose pin it faces, since both reach the channel on metal1.
proc net_track {channel net k {span {}}} {
    set y [level $channel $k]
    set xs $span
    foreach {x n direction start} $::pins($channel) {
        if {$n ne $net} continue
        lappend xs $x
        if {$direction eq "up"} {
            vl $x $start $y
        } else {
            vl $x $y $start
        }
        v1 $x $y
    }
    set xs [lsort -real $xs]
    m2 [expr {[lindex $xs 0] - 0.21}] [expr {$y - 0.21}] \
        [expr {[lindex $xs end] + 0.21}] [expr {$y + 0.21}]
    # merge the pads of pins that meet the track from both sides close together
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.62} {
            rect metal1 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
        }
    }
    lappend ::routed($channel) $net
}

# change tier on a metal2 vertical at x
proc cross {x y1 y2} {
    m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# wire channel a
# pbias and pcas run on to the right edge, on their own levels above ibias,
# so that the kick logic sees only short stubs of them.
set routed(a) {}
set x_pbias 2.0
set x_pcas 5.5
net_track a ibias 1 0.21
net_track a pbias 2 [list $x_pbias [expr {$right - 0.21}]]
net_track a pcas 3 [list $x_pcas [expr {$right - 0.21}]]

# take the sense drains straight up to the upper tier
# Each arrived node is the drain of a sense device, so it climbs on metal2
# from the gap beside its sense device, away from the bias lines of channel a.
set climbs {}
foreach {x n direction start} $pins(a) {
    if {$n in {bias_arrived cascode_arrived}} {
        set y [expr {$yp(a) + 1.31}]
        v1 $x $y
        cross $x $y [level b 1]
        lappend climbs $n $x
        lappend routed(a) $n
    }
}

# take en_b from the shunt gate up the free right side to the upper tier
foreach {x n direction start} $pins(a) {
    if {$n eq "en_b"} {
        set x_enable $x
        set y [expr {[level a $levels(a)] + 0.9}]
        vl $x $start $y
        v1 $x $y
        cross $x $y [level b 2]
        lappend routed(a) en_b
    }
}
cross $x_pbias [level a 2] [level b 1]
cross $x_pcas [level a 3] [level b 1]

# wire channel b
# The arrived nodes and the short pbias and pcas stubs share the level next
# to the PMOS row, under en_b, which keeps them clear of the kick lines.
set routed(b) {}
net_track b pbias 1 $x_pbias
net_track b pcas 1 $x_pcas
net_track b cascode_arrived 1 [dict get $climbs cascode_arrived]
net_track b bias_arrived 1 [dict get $climbs bias_arrived]
net_track b en_b 2 $x_enable
net_track b en 3 0.21
net_track b cascode_kick 4
net_track b bias_kick 5

# report any net with pins in a channel and no track
foreach channel {a b} {
    set seen {}
    foreach {x n direction start} $pins($channel) { dict incr seen $n }
    dict for {n count} $seen {
        if {$count > 1 && [lsearch $routed($channel) $n] < 0} {
            puts "tfs_bias: $n has $count pins in channel $channel and no track"
        }
    }
}

# label the ports in the schematic's order, each on a metal2 stub at the edge
# pbias and pcas sit on adjacent levels, so their stubs grow apart.
proc stub {name n x1 y1 x2 y2} {
    m2 $x1 $y1 $x2 $y2
    pin $name metal2 $n $x1 $y1 $x2 $y2
}
set y_vdd [expr {($rail_bottom + $rail_top) / 2.0}]
v1 [expr {$right - 0.3}] $y_vdd
v1 [expr {$right - 0.3}] 0.04
stub vdd 1 [expr {$right - 0.6}] [expr {$y_vdd - 0.25}] $right [expr {$y_vdd + 0.25}]
stub vss 2 [expr {$right - 0.6}] -0.21 $right 0.29
stub ibias 3 0.0 [expr {[level a 1] - 0.25}] 0.6 [expr {[level a 1] + 0.25}]
stub en 4 0.0 [expr {[level b 3] - 0.25}] 0.6 [expr {[level b 3] + 0.25}]
stub pbias 5 [expr {$right - 0.6}] [expr {[level a 2] - 0.35}] $right [expr {[level a 2] + 0.15}]
stub pcas 6 [expr {$right - 0.6}] [expr {[level a 3] - 0.15}] $right [expr {[level a 3] + 0.35}]

# check and write
select top cell
drc check
drc catchup
set why [drc listall why]
puts "tfs_bias: Magic DRC, [expr {[llength $why] / 2}] rule(s) violated"
foreach {rule boxes} $why {
    set where [lmap v [lrange [lindex $boxes 0] 0 1] {expr {$v / 200.0}}]
    puts "DRC: $rule at [llength $boxes] place(s), first near $where um"
}
writeall force
quit -noprompt
