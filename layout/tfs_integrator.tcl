# tfs_integrator layout

expr {srand(101)}

load tfs_integrator
source [file join [file dirname [info script]] draw.tcl]

# paint a p-tap ring on the centre line (x1, y1)-(x2, y2), drawn like the
# generators' rings, with contacts kept 0.3 um off the corners
proc tap_ring {x1 y1 x2 y2} {
    set h 0.085
    set m 0.115
    set i 0.3
    foreach {layer d} [list psubdiff $h locali $h metal1 $m] {
        rect $layer [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y1 + $d}]
        rect $layer [expr {$x1 - $d}] [expr {$y2 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
        rect $layer [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x1 + $d}] [expr {$y2 + $d}]
        rect $layer [expr {$x2 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
    }
    foreach layer {psubdiffcont viali} {
        rect $layer [expr {$x1 + $i}] [expr {$y1 - $h}] [expr {$x2 - $i}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 + $i}] [expr {$y2 - $h}] [expr {$x2 - $i}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 + $i}] [expr {$x1 + $h}] [expr {$y2 - $i}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 + $i}] [expr {$x2 + $h}] [expr {$y2 - $i}]
    }
}

# rows and tracks
set yn 0.0
set yp 4.0
set en [expr {$yn + 0.95}]
set ep [expr {$yp + 1.31}]
set yk 7.0
set ek [expr {$yk + 0.95}]
set t_reset_on 2.2; set t_hold 2.2; set t_sense_on 2.8; set t_sense_b 3.4
set t_reset_b 4.0; set t_enable 4.6
set joint 3.1

set P {nf 1 guard 1 topc 0 botc 1 viagt 100}
set N {nf 1 guard 1 topc 1 botc 0 viagb 100}
proc pfet_y {w} { return [expr {$::yp + $w / 2.0 + 0.92}] }
proc nfet_y {w} { return [expr {$::yn + $w / 2.0 + 0.895}] }

# place the node switches
# The lvt pfets keep the generators' own n-wells, tied through their rings to
# vreset and vint, and stay over 1.27 um from the vdd well of the logic.
puts "tfs_integrator: node"
set xr 0.0
set xs 3.7
set xvreset -1.3
set xvint [expr {($xr + $xs) / 2.0}]
set xpd [expr {$xs + 1.3}]

place reset_p sky130_fd_pr__pfet_01v8_lvt $xr [pfet_y 2.5] [concat w 2.5 l 0.35 $P]
place reset_n sky130_fd_pr__nfet_01v8 $xr [nfet_y 1] [concat w 1 l 0.5 $N]
place sense_p sky130_fd_pr__pfet_01v8_lvt $xs [pfet_y 2] [concat w 2 l 0.35 $P]
place sense_n sky130_fd_pr__nfet_01v8 $xs [nfet_y 0.42] [concat w 0.42 l 0.5 $N]

# wire vreset, and the reset_p well through its ring
vl $xvreset [expr {$en - 0.15}] [expr {$yp + 4.19}]
hl $ep [expr {$xvreset - 0.15}] [expr {$xr - 0.205}]
hl $en [expr {$xvreset - 0.15}] [expr {$xr - 0.28}]
rect metal1 [expr {$xvreset - 0.15}] [expr {$yp + 3.96}] [expr {$xr + 0.5}] [expr {$yp + 4.19}]

# wire vint, and the sense_p well through its ring
vl $xvint [expr {$en - 0.15}] [expr {$yp + 3.69}]
hl $ep [expr {$xr + 0.205}] [expr {$xs - 0.205}]
hl $en [expr {$xr + 0.28}] [expr {$xs - 0.28}]
rect metal1 [expr {$xvint - 0.15}] [expr {$yp + 3.46}] [expr {$xs + 0.5}] [expr {$yp + 3.69}]

# wire pd
vl $xpd [expr {$en - 0.15}] [expr {$ek + 0.18}]
hl $ep [expr {$xs + 0.205}] [expr {$xpd + 0.15}]
hl $en [expr {$xs + 0.28}] [expr {$xpd + 0.15}]

# run the gates to their tracks, pfets down and nfets up
vl $xr [expr {$t_reset_b - 0.18}] [expr {$yp + 0.895}]
vl $xr [expr {$yn + 1.9}] [expr {$t_reset_on + 0.18}]
vl $xs [expr {$t_sense_b - 0.18}] [expr {$yp + 0.895}]
vl $xs [expr {$yn + 1.32}] [expr {$t_sense_on + 0.18}]

# place the capacitor
# The top plate leaves on metal4 to a via stack on the vint line. The stack's
# metal3 must stay 1.34 um from the capm layer (capm.11), so the MIM sits that
# far above it.
set ym 11.2
place node_capacitor sky130_fd_pr__cap_mim_m3_1 $xvint $ym {w 4.8 l 4.8}
set yv 7.2
v1 $xvint $yv
# fill the notch up to the sense_p ring tie
rect metal1 [expr {$xvint - 0.18}] $yv [expr {$xvint + 0.18}] [expr {$yp + 3.69}]
v2 $xvint $yv
v3 $xvint $yv
rect metal3 [expr {$xvint - 0.25}] [expr {$yv - 0.25}] [expr {$xvint + 0.25}] [expr {$yv + 0.25}]
rect metal4 [expr {$xvint - 0.21}] [expr {$yv - 0.21}] [expr {$xvint + 0.21}] [expr {$ym - 2.1}]

# ring the node on vss, bottom plate tied on its left side
set rl -2.2; set rr 6.0; set rb -0.2; set rt 14.0
tap_ring $rl $rb $rr $rt
rect metal3 [expr {$rl - 0.21}] [expr {$ym - 0.5}] [expr {$xvint - 3.0}] [expr {$ym + 0.5}]
v1 $rl $ym
v2 $rl $ym

# place the logic columns
# Each column is a pfet over an nfet on one gate line, with the nfet's width
# last. Sides: s is a source into the ring, d a stub out to the gap line, - a
# stub to the neighbour.
puts "tfs_integrator: logic"
set x0 [expr {$xs + 4.0}]
set pitch 2.6
set columns {
    reset_inverter_p  reset_inverter_n  s d  s d  0.42
    reset_gate_p1     reset_gate_n1     s d  s -  1
    reset_gate_p2     reset_gate_n2     - s  - d  1
    reset_driver_p    reset_driver_n    s d  s d  0.42
    hold_reset_p      hold_reset_n      s d  s -  0.42
    hold_spike_p      hold_spike_n      - s  - d  0.42
    sense_gate_p2     sense_gate_n2     s d  s -  0.42
    sense_gate_p1     sense_gate_n1     - s  - -  0.42
    sense_gate_p3     sense_gate_n3     s d  - d  0.42
    sense_inverter_p  sense_inverter_n  s d  s d  0.42
    park_inverter_p   park_inverter_n   s d  s d  0.42
}
set i 0
foreach {pname nname pl pr nl nr wn} $columns {
    set cx [expr {$x0 + $pitch * $i}]
    place $pname sky130_fd_pr__pfet_01v8 $cx [pfet_y 0.84] [concat w 0.84 l 0.5 $P]
    place $nname sky130_fd_pr__nfet_01v8 $cx [nfet_y $wn] [concat w $wn l 0.5 $N]
    # wire sources into the rings, other sides out to the gaps
    foreach {side sign} [list $pl -1 $pr 1] {
        set x [expr {$cx + $sign * 0.395}]
        if {$side eq "s"} {
            rect metal1 [expr {$x - 0.115}] [expr {$yp + 1.8}] [expr {$x + 0.115}] [expr {$yp + 2.4}]
        } else {
            hl $ep [expr {min($x, $cx + $sign * $pitch / 2.0)}] [expr {max($x, $cx + $sign * $pitch / 2.0)}]
        }
    }
    foreach {side sign} [list $nl -1 $nr 1] {
        set x [expr {$cx + $sign * 0.395}]
        if {$side eq "s"} {
            rect metal1 [expr {$x - 0.115}] [expr {$yn + 0.3}] [expr {$x + 0.115}] [expr {$yn + 0.9}]
        } else {
            hl $en [expr {min($x, $cx + $sign * $pitch / 2.0)}] [expr {max($x, $cx + $sign * $pitch / 2.0)}]
        }
    }
    # join the two gates
    vl $cx [expr {$yn + $wn + 0.9}] [expr {$yp + 0.895}]
    incr i
}
proc col {i} { return [expr {$::x0 + $::pitch * ($i - 1)}] }
proc gap {i} { return [expr {$::x0 + $::pitch * ($i - 0.5)}] }

# paint the vdd well and the rails
set last [expr {[llength $columns] / 7}]
rect nwell [expr {[col 1] - 1.23}] $yp [expr {[col $last] + 1.23}] [expr {$yp + 2.68}]
rect metal1 [expr {[col 1] - 1.1}] [expr {$yp + 2.3}] [expr {[gap $last] + 0.3}] [expr {$yp + 2.8}]
rect metal1 [expr {$rl - 0.115}] [expr {$yn - 0.32}] [expr {[gap $last] + 0.3}] [expr {$yn + 0.38}]

# run the gap lines (released, reset_on, reset_b, hold_n, sense_b,
# sense_on, park_on)
vl [gap 1] [expr {$en - 0.15}] [expr {$ep + 0.15}]
vl [gap 2] [expr {$t_reset_on - 0.18}] [expr {$ep + 0.15}]
vl [gap 3] [expr {$en - 0.15}] [expr {$t_reset_on + 0.18}]
vl [gap 4] [expr {$en - 0.15}] [expr {$ep + 0.15}]
vl [gap 5] [expr {$t_hold - 0.18}] [expr {$ep + 0.15}]
vl [gap 6] [expr {$en - 0.15}] [expr {$t_hold + 0.18}]
vl [gap 7] [expr {$t_sense_b - 0.18}] [expr {$ep + 0.15}]
vl [gap 9] [expr {$en - 0.15}] [expr {$ep + 0.15}]
vl [gap 10] [expr {$en - 0.15}] [expr {$ep + 0.15}]
vl [gap 11] [expr {$en - 0.15}] [expr {$ep + 0.15}]
hl $joint [expr {[gap 1] - 0.15}] [expr {[col 2] + 0.15}]
hl $joint [expr {[gap 4] - 0.15}] [expr {[col 5] + 0.15}]
hl $joint [expr {[gap 10] - 0.15}] [expr {[col 11] + 0.15}]

# route the node gates and the logic
# The reset chain takes the first columns, next to the switches, so that the
# wires that time the switch halves stay short.
track $t_reset_on [list $xr [gap 2] [gap 3] [col 4]]
track $t_hold [list [gap 5] [gap 6] [col 7]]
track $t_sense_on [list $xs [gap 10]]
track $t_sense_b [list $xs [gap 7] [gap 9] [col 10]]
track $t_reset_b [list $xr [gap 4]]
track $t_enable [list [col 3] [col 9]]

# place the park switch above the vdd rail
puts "tfs_integrator: park switch"
set xu [expr {$xs + 5.6}]
set xl [expr {$xu + 6.0}]
set yk_c [expr {$yk + 0.21 + 0.895}]
set gk [expr {$yk + 0.42 + 1.015}]
place park_upper sky130_fd_pr__nfet_01v8 $xu $yk_c [concat w 0.42 l 4 $N]
place park_lower sky130_fd_pr__nfet_01v8 $xl $yk_c [concat w 0.42 l 4 $N]
# tie the rings to the node ring
rect metal1 [expr {$rr - 0.115}] [expr {$yk + 0.15}] [expr {$xu - 2.5}] [expr {$yk + 0.38}]
# wire park_middle and vpark
hl $ek [expr {$xu + 2.03}] [expr {$xl - 2.03}]
hl $ek [expr {$xl + 2.03}] [expr {$xl + 2.9}]
# bring pd over the ring on metal2
v1 $xpd $ek
v1 [expr {$xu - 2.145}] $ek
rect metal2 $xpd [expr {$ek - 0.15}] [expr {$xu - 2.145}] [expr {$ek + 0.15}]
# bring park_on up over the vdd rail
v1 [gap 11] $ep
rect metal2 [expr {[gap 11] - 0.15}] $ep [expr {[gap 11] + 0.15}] $gk
track $gk [list $xu $xl [gap 11]]

# bring en up over the vdd rail to a patch of its own
# The patch is kept 0.4 um clear of metal2 and metal3, so that a via stack
# can land on it from above.
set xe [col 9]
set ye [expr {$yp + 3.25}]
rect metal2 [expr {$xe - 0.15}] $t_enable [expr {$xe + 0.15}] $ye
v1 $xe $ye
rect metal1 $xe [expr {$ye - 0.15}] [expr {$xe + 0.9}] [expr {$ye + 0.15}]
set en_patch [list [expr {$xe + 0.7}] [expr {$ye - 0.25}] [expr {$xe + 1.2}] [expr {$ye + 0.25}]]
rect metal1 {*}$en_patch

# label the ports in the schematic's order
pin vdd    metal1 1 [expr {[col 7] - 0.5}] [expr {$yp + 2.4}] [expr {[col 7] + 0.5}] [expr {$yp + 2.7}]
pin vss    metal1 2 [expr {[col 7] - 0.5}] [expr {$yn - 0.2}] [expr {[col 7] + 0.5}] [expr {$yn + 0.1}]
pin vreset metal1 3 [expr {$xvreset - 0.15}] 2.9 [expr {$xvreset + 0.15}] 3.3
pin pd     metal1 4 [expr {$xpd - 0.15}] 2.9 [expr {$xpd + 0.15}] 3.3
pin vpark  metal1 5 [expr {$xl + 2.5}] [expr {$ek - 0.15}] [expr {$xl + 2.9}] [expr {$ek + 0.15}]
pin en     metal1 6 {*}$en_patch
pin reset  metal1 7 [expr {[col 1] - 0.15}] 2.9 [expr {[col 1] + 0.15}] 3.3
pin sense  metal1 8 [expr {[col 8] - 0.15}] 2.9 [expr {[col 8] + 0.15}] 3.3
pin spike  metal1 9 [expr {[col 6] - 0.15}] 2.9 [expr {[col 6] + 0.15}] 3.3
pin vint   metal1 10 [expr {$xvint - 0.15}] 2.9 [expr {$xvint + 0.15}] 3.3

# check and write
select top cell
drc check
drc catchup
set why [drc listall why]
puts "tfs_integrator: Magic DRC, [expr {[llength $why] / 2}] rule(s) violated"
foreach {rule boxes} $why { puts "DRC: $rule at [llength $boxes] place(s)" }
writeall force
quit -noprompt
