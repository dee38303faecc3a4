# tfs_output layout

expr {srand(404)}

load tfs_output
source [file join [file dirname [info script]] draw.tcl]

proc vl3 {x y1 y2} { rect metal3 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2 }

# Every transistor is one finger in its own guard ring, gate contact towards
# the routing channel, with its two source/drain strips led sideways at one
# height to a gap beside the ring. A strip on the rail goes straight to the
# ring's metal1 instead. Adjacent devices share a gap when their facing
# strips are on the same net.
set ::space_rail 0.4
set ::space_one 0.6
set ::space_two(p) 1.2
set ::space_two(n) 1.4
set ::split(p) 0.3
set ::split(n) 0.4

# place one row left to right, recording each pin as x, net, side, start
proc row {tier kind y0 devices {x 0.0}} {
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set previous $rail
    set first 1
    set wmax 0.0
    foreach {name dev w l gate left right} $devices {
        set nf [expr {$name eq "request_drive" ? 2 : 1}]
        set w1 [expr {$w / $nf}]
        set inner [expr {$nf * $l / 2.0 + ($nf - 1) * 0.145}]
        set half [expr {$inner + 0.8}]
        if {$kind eq "p"} {
            set ye [expr {$y0 + 1.31}]
            set gapy [expr {$y0 + 1.46}]
        } else {
            set ye [expr {$y0 + 0.95}]
            set gapy [expr {$y0 + 0.8}]
        }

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
            lappend ::pins($tier) $gapright $previous $kind $gapy
        }
        if {$gapleft ne "" && $gapleft ne $gapright} {
            lappend ::pins($tier) $gapleft $left $kind $gapy
        }
        set x [expr {$x + $space}]

        # place the device
        set cx [expr {$x + $half}]
        set strip [expr {$inner + 0.145}]
        if {$kind eq "p"} {
            set cy [expr {$y0 + $w1 / 2.0 + 0.92}]
            set params [list w $w1 l $l nf $nf guard 1 topc 0 botc 1 viagt 100]
            set ry1 [expr {$y0 + $w1 + 1.0}]
            set ry2 [expr {$y0 + $w1 + 1.5}]
            lappend ::pins($tier) $cx $gate p [expr {$y0 + 0.895}]
        } else {
            set cy [expr {$y0 + $w1 / 2.0 + 0.895}]
            set params [list w $w1 l $l nf $nf guard 1 topc 1 botc 0 viagb 100]
            set ry1 [expr {$y0 + 0.3}]
            set ry2 [expr {$y0 + 0.8}]
            lappend ::pins($tier) $cx $gate n [expr {$y0 + $w1 + 0.9}]
        }
        place $name sky130_fd_pr__$dev $cx $cy $params
        set xl [expr {$cx - $strip}]
        set xr [expr {$cx + $strip}]

        # lead the strips to the ring or out to the gaps
        if {$left eq $rail} {
            rect metal1 [expr {$xl - 0.115}] $ry1 [expr {$xl + 0.115}] $ry2
        } else {
            hl $ye [expr {$gapleft - 0.15}] [expr {$xl + 0.115}]
        }
        if {$right eq $rail} {
            rect metal1 [expr {$xr - 0.115}] $ry1 [expr {$xr + 0.115}] $ry2
        }
        set ::strip_end [expr {$xr - 0.115}]
        lappend ::devices($tier$kind) $name $cx $half $w1 $l
        set x [expr {$cx + $half}]
        set previous $right
        set first 0
        set wmax [expr {max($wmax, $w1)}]
    }

    # close the row with a last gap
    if {$previous ne $rail} {
        set gapright [expr {$x + $::space_one / 2.0}]
        hl $ye $::strip_end [expr {$gapright + 0.15}]
        lappend ::pins($tier) $gapright $previous $kind $gapy
        set x [expr {$x + $::space_one}]
    }
    set ::width($tier$kind) $x
    set ::wmax($tier$kind) $wmax
}

# list the rows: name, device, W, L, gate, left strip, right strip
set pmos_a {
    tail_source_1  pfet_01v8     2 2    pbias       vdd          tail_cascode
    tail_cascode_1 pfet_01v8     2 0.5  pcas_local  tail_cascode tail
    tail_cascode_2 pfet_01v8     2 0.5  pcas_local  tail         tail_cascode
    tail_source_2  pfet_01v8     2 2    pbias       tail_cascode vdd
    pair_plus      pfet_01v8_lvt 6 0.5  inp         mirror       tail
    pair_minus     pfet_01v8_lvt 6 0.5  inn         tail         first
    tail_source_3  pfet_01v8     2 2    pbias       vdd          tail_cascode
    tail_cascode_3 pfet_01v8     2 0.5  pcas_local  tail_cascode tail
    tail_cascode_4 pfet_01v8     2 0.5  pcas_local  tail         tail_cascode
    tail_source_4  pfet_01v8     2 2    pbias       tail_cascode vdd
    load_source    pfet_01v8     2 2    pbias       vdd          load_cascode
    load_cascode   pfet_01v8     2 0.5  pcas_local  load_cascode second
    pcas_pull_up   pfet_01v8_hvt 1 0.5  en          vdd          pcas_local
    pcas_pass_p    pfet_01v8     1 0.5  en_n_switch pcas_local   pcas
}
set nmos_a {
    clamp_mirror   nfet_01v8     0.42 0.15 en_n   vss    mirror
    mirror_diode   nfet_01v8_lvt 2    1    mirror mirror vss
    mirror_out     nfet_01v8_lvt 2    1    mirror vss    first
    swing_limit    nfet_01v8_lvt 0.42 0.5  tail   first  tail
    clamp_tail     nfet_01v8     0.42 0.15 en_n   tail   vss
    clamp_first    nfet_01v8     0.42 0.15 en_n   vss    first
    gain           nfet_01v8_lvt 2    1    first  vss    second
}
set nmos_a_switch {
    pcas_pass_n    nfet_01v8     1    0.5  en     pcas   pcas_local
}
set pmos_b {
    clamp_second     pfet_01v8_hvt 1   0.5  en       second         vdd
    decision_enable  pfet_01v8_hvt 2   0.5  en_n     vdd            decision_stack
    decision_up      pfet_01v8_lvt 1   0.35 second   decision_stack decision
    en_n_up          pfet_01v8     1   0.5  en       en_n           vdd
    reset_n_up       pfet_01v8     1   0.5  reset    vdd            reset_n
    latch_disable    pfet_01v8     0.5 0.15 en       vdd            spike_n
    release_decision pfet_01v8     1   0.15 decision spike_n        release_stack
    release_reset    pfet_01v8     1   0.15 reset_n  release_stack  clear_join
    clear_decision   pfet_01v8     1   0.15 decision clear_join     vdd
    clear_reset      pfet_01v8     1   0.15 reset    vdd            clear_stack
    clear_sense      pfet_01v8     1   0.15 sense    clear_stack    clear_join
    release_spike    pfet_01v8     1   0.15 spike    clear_join     spike_n
    spike_up         pfet_01v8     3   0.5  spike_n  spike          vdd
    request_spike    pfet_01v8_hvt 3   0.15 spike_n  vdd            request_stack
    request_reset    pfet_01v8     3   0.15 reset    request_stack  request
}
set nmos_b {
    decision_hold       nfet_01v8 0.42 0.5  request  second      vss
    decision_down       nfet_01v8 0.42 0.5  second   vss         decision
    en_n_down           nfet_01v8 0.5  0.5  en       en_n        vss
    reset_n_down        nfet_01v8 0.5  0.5  reset    vss         reset_n
    latch_enable        nfet_01v8 1    0.15 en       vss         enable_join
    hold_reset          nfet_01v8 0.5  0.15 reset_n  enable_join hold_join
    hold_spike          nfet_01v8 0.5  0.15 spike    hold_join   spike_n
    set_decision        nfet_01v8 1    0.15 decision spike_n     set_join
    set_reset           nfet_01v8 1    0.15 reset    set_join    enable_join
    hold_decision       nfet_01v8 0.5  0.15 decision enable_join hold_join
    set_sense           nfet_01v8 1    0.15 sense    set_join    enable_join
    spike_down          nfet_01v8 1    0.15 spike_n  vss         spike
    request_clear_spike nfet_01v8 0.5  0.15 spike_n  vss         request
    request_clear_reset nfet_01v8 0.5  0.15 reset    request     vss
    request_drive       nfet_01v8 4    0.5  request  vss         vss
}

# stack the tiers
# Bottom to top: logic tier (NMOS row, channel, PMOS row), then analog tier.
# PMOS pins drop to their track on metal1 and NMOS pins climb on metal3, so
# the two sides of a channel never cross.
set pitch 0.6
set tracks_b 10
set tracks_a 7
set yn_b 0.0
set yv_b [expr {$yn_b + 4.0}]
set yt_b [expr {$yv_b + 0.6}]
set yp_b [expr {$yt_b + ($tracks_b - 1) * $pitch + 0.45}]
set ytop_b [expr {$yp_b + 3 + 2.2}]
set yn_a [expr {$ytop_b + 0.6}]
set yv_a [expr {$yn_a + 4.0}]
set yt_a [expr {$yv_a + 0.6}]
set yp_a [expr {$yt_a + ($tracks_a - 1) * $pitch + 0.45}]
set ytop_a [expr {$yp_a + 6 + 2.2}]
array set yv [list a $yv_a b $yv_b]
array set yt [list a $yt_a b $yt_b]

# place the rows
row b n $yn_b $nmos_b
row b p $yp_b $pmos_b
row a n $yn_a $nmos_a
# the pcas switch sits apart at the right end
row a n $yn_a $nmos_a_switch 35.8
row a p $yp_a $pmos_a
set right [expr {max($width(an), $width(ap), $width(bn), $width(bp))}]

# draw wells and rails
foreach {tier yp ytop} [list a $yp_a $ytop_a b $yp_b $ytop_b] {
    rect nwell -0.18 $yp [expr {$width(${tier}p) + 0.18}] [expr {$yp + $wmax(${tier}p) + 1.84}]
    rect metal1 -0.3 [expr {$ytop - 0.68}] [expr {$right + 0.3}] $ytop
    # tie every guard ring up to the vdd rail
    # A strap narrower than the ring keeps metal1 under 3 um wide, clear of
    # the wide-metal spacing rule (met1.3a) at the notches between rings.
    foreach {name cx half w l} $devices(${tier}p) {
        rect metal1 [expr {$cx - 0.4}] [expr {$yp + $w + 1.46}] [expr {$cx + 0.4}] $ytop
    }
}
foreach yn [list $yn_a $yn_b] {
    rect metal1 -1.7 [expr {$yn - 0.3}] [expr {$right + 0.3}] [expr {$yn + 0.38}]
}

# join the vss rails at the left edge and the vdd rails through the free
# right half of the analog NMOS row, both on metal3
set vdd_strap 25.0
foreach {x y1 y2} [list -1.1 [expr {$yn_b + 0.04}] [expr {$yn_a + 0.04}] \
                        $vdd_strap [expr {$ytop_b - 0.34}] [expr {$ytop_a - 0.34}]] {
    rect metal3 [expr {$x - 0.5}] [expr {$y1 - 0.21}] [expr {$x + 0.5}] [expr {$y2 + 0.21}]
    foreach y [list $y1 $y2] {
        rect metal2 [expr {$x - 0.5}] [expr {$y - 0.21}] [expr {$x + 0.5}] [expr {$y + 0.21}]
        foreach dx {-0.25 0.25} {
            v1 [expr {$x + $dx}] $y
            v2 [expr {$x + $dx}] $y
        }
    }
}

# run a metal2 track at y through every pin of net in the tier's channel
proc net_track {tier net y {span {}}} {
    set xs $span
    foreach {x n side start} $::pins($tier) {
        if {$n ne $net} continue
        lappend xs $x
        if {$side eq "p"} {
            vl $x $y $start
            v1 $x $y
        } else {
            set yv $::yv($tier)
            vl $x $start $yv
            v1 $x $yv
            v2 $x $yv
            vl3 $x $yv $y
            v2 $x $y
        }
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.21}] [expr {$y - 0.21}] \
        [expr {[lindex $xs end] + 0.21}] [expr {$y + 0.21}]
    lappend ::routed($tier) $net
}
proc level {tier k} {
    return [expr {$::yt($tier) + ($k - 1) * $::pitch}]
}

# second and en_n reach the logic channel from above, so they take its top tracks
set cross_en_n 20.0
set cross_second 21.0

# en and en_n reach the pcas switch on metal2 under the analog NMOS row, and
# take the analog channel's free right ends, away from the level of second.
# The switch's en_n pin is listed as en_n_switch, so that its short piece of
# track stays apart from the long en_n track.
set climb_en 2.9
set under_en [expr {$yn_a + 0.6}]
set cross_en 41.5
set under_en_n [expr {$yn_a + 1.5}]
set cross_en_n_switch 44.2

# wire the analog channel
net_track a en_n [level a 1] $cross_en_n
net_track a first [level a 2]
net_track a mirror [level a 3]
net_track a inp [level a 3] {14.55 15.15}
net_track a inn [level a 3] {17.25 17.85}
net_track a second [level a 3] $cross_second
net_track a tail [level a 4]
net_track a tail_cascode [level a 5]
net_track a pbias [level a 6]
net_track a pcas [level a 5] 37.0
net_track a en [level a 6] $cross_en
net_track a en_n_switch [level a 1] $cross_en_n_switch
net_track a pcas_local [level a 7] [expr {$right + 0.3}]

# wire the logic channel
net_track b request [level b 1]
net_track b en [level b 2]
net_track b spike [level b 2]
net_track b decision [level b 3]
net_track b reset [level b 4]
net_track b reset_n [level b 5]
net_track b set_join [level b 5]
net_track b spike_n [level b 6]
net_track b enable_join [level b 7]
net_track b hold_join [level b 8]
net_track b en_n [level b 9] $cross_en_n
net_track b clear_join [level b 9]
net_track b second [level b 10] $cross_second
net_track b sense [level b 10]

# drop en_n and second from tier to tier on metal3
foreach {net x} [list en_n $cross_en_n second $cross_second] {
    set ya [level a [expr {$net eq "en_n" ? 1 : 3}]]
    set yb [level b [expr {$net eq "en_n" ? 9 : 10}]]
    v2 $x $ya
    v2 $x $yb
    vl3 $x $yb $ya
}

# lead en up to the pcas switch
v2 $climb_en [level b 2]
vl3 $climb_en [level b 2] $under_en
v2 $climb_en $under_en
rect metal2 [expr {$climb_en - 0.21}] [expr {$under_en - 0.21}] [expr {$cross_en + 0.21}] [expr {$under_en + 0.21}]
v2 $cross_en $under_en
vl3 $cross_en $under_en [level a 6]
v2 $cross_en [level a 6]

# lead en_n from its crossing to the pcas switch
v2 $cross_en_n $under_en_n
rect metal2 [expr {$cross_en_n - 0.21}] [expr {$under_en_n - 0.21}] [expr {$cross_en_n_switch + 0.21}] [expr {$under_en_n + 0.21}]
v2 $cross_en_n_switch $under_en_n
vl3 $cross_en_n_switch $under_en_n [level a 1]
v2 $cross_en_n_switch [level a 1]

# bring pcas_local out to a patch of its own
# The patch is kept 0.4 um clear of metal2 and metal3, so that a via stack
# can land on it from above.
set x_patch [expr {$right + 0.3}]
v1 $x_patch [level a 7]
hl [level a 7] $x_patch [expr {$x_patch + 1.0}]
set pcas_local_patch [list [expr {$x_patch + 0.8}] [expr {[level a 7] - 0.25}] [expr {$x_patch + 1.3}] [expr {[level a 7] + 0.25}]]
rect metal1 {*}$pcas_local_patch

# report any net with pins in a channel but no track
foreach tier {a b} {
    set seen {}
    foreach {x n side start} $pins($tier) { dict incr seen $n }
    dict for {n count} $seen {
        if {$count > 1 && [lsearch $routed($tier) $n] < 0} {
            puts "tfs_output: $n has $count pins in channel $tier and no track"
        }
    }
}

# finish the open-drain request
# Two fingers of W=2: the gates are joined on metal1 above the fingers and the
# shared drain leaves through a via column onto a wide metal2 strap.
lassign [lrange $devices(bn) end-4 end] name cx half w l
rect metal1 [expr {$cx - 0.625}] [expr {$yn_b + $w + 0.9}] [expr {$cx + 0.625}] [expr {$yn_b + $w + 1.13}]
rect metal1 [expr {$cx - 0.18}] [expr {$yn_b + 0.9}] [expr {$cx + 0.18}] [expr {$yn_b + 2.5}]
foreach y {1.2 1.7 2.2} { v1 $cx [expr {$yn_b + $y}] }
set strap_right 41.2
rect metal2 [expr {$cx - 0.3}] [expr {$yn_b + 0.9}] $strap_right [expr {$yn_b + 2.5}]

# label the ports in the schematic's order
proc on_track {name n tier k x} {
    set y [level $tier $k]
    pin $name metal2 $n [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
pin vdd metal1 1 0.0 [expr {$ytop_a - 0.68}] 1.0 $ytop_a
pin vss metal1 2 0.0 [expr {$yn_b - 0.3}] 1.0 [expr {$yn_b + 0.38}]
on_track inp 3 a 3 14.85
on_track inn 4 a 3 17.55
on_track pbias 5 a 6 12.0
on_track pcas 6 a 5 37.0
pin pcas_local metal1 7 {*}$pcas_local_patch
on_track en 8 b 2 4.0
on_track reset 9 b 4 15.0
on_track sense 10 b 10 27.0
on_track spike 11 b 2 24.0
pin req_n metal2 12 [expr {$strap_right - 1.0}] [expr {$yn_b + 0.9}] $strap_right [expr {$yn_b + 2.5}]

# check and write
select top cell
drc check
drc catchup
set why [drc listall why]
puts "tfs_output: Magic DRC, [expr {[llength $why] / 2}] rule(s) violated"
foreach {rule boxes} $why {
    set where [lmap v [lrange [lindex $boxes 0] 0 1] {expr {$v / 200.0}}]
    puts "DRC: $rule at [llength $boxes] place(s), first near $where um"
}
writeall force
quit -noprompt
