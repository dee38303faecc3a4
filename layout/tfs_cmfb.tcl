# tfs_cmfb layout

expr {srand(303)}
load tfs_cmfb
source [file join [file dirname [info script]] draw.tcl]

# rows and tracks
# The origin is at the NMOS rail. Every transistor has one finger with its
# gate along y, in its own generator guard ring tied to its rail.
set yn 0.0      ;# bottom of the NMOS p-wells
set yp 6.6      ;# bottom of the PMOS n-wells
set ytop 16.8   ;# top of the vdd rail
# channel tracks (metal2)
set L1 6.0; set L2 5.4; set L3 4.8; set L4 4.2; set L5 3.6; set L6 3.0

set P {nf 1 guard 1 topc 0 botc 1 viagt 100}
set N {nf 1 guard 1 topc 1 botc 0 viagb 100}

# PMOS row: name device W L centre-x, left and right source/drain gap x
set pmos {
    inverter_p  sky130_fd_pr__pfet_01v8     0.42 0.5  1.05  -0.5  2.6
    tail_1      sky130_fd_pr__pfet_01v8     2    2    4.9    2.6  7.2
    cascode_1   sky130_fd_pr__pfet_01v8     2    0.5  8.75   7.2 10.3
    error_ref   sky130_fd_pr__pfet_01v8_lvt 8    1   12.1   10.3 13.8
    error_sense sky130_fd_pr__pfet_01v8_lvt 8    1   16.3   14.6 18.1
    cascode_2   sky130_fd_pr__pfet_01v8     2    0.5 19.65  18.1 21.2
    tail_2      sky130_fd_pr__pfet_01v8     2    2   23.5   21.2 25.8
}
foreach {name dev w l cx gl gr} $pmos {
    place $name $dev $cx [expr {$yp + $w / 2.0 + 0.92}] [concat w $w l $l $P]
    # source/drain out to the gaps, at one height for the whole row
    set ye [expr {$yp + 1.31}]
    rect metal1 [expr {$gl - 0.15}] [expr {$ye - 0.15}] [expr {$cx - $l / 2.0 - 0.03}] [expr {$ye + 0.15}]
    rect metal1 [expr {$cx + $l / 2.0 + 0.03}] [expr {$ye - 0.15}] [expr {$gr + 0.15}] [expr {$ye + 0.15}]
    # guard ring's metal1 up to the vdd rail
    set hx [expr {$l / 2.0 + 0.69}]
    rect metal1 [expr {$cx - $hx}] [expr {$yp + $w + 1.46}] [expr {$cx + $hx}] $ytop
}
rect nwell -1.25 $yp 26.45 16.44
rect metal1 -1.0 [expr {$yp + 9.46}] 26.3 $ytop
# vdd sources up to the rail
vl 2.6 [expr {$yp + 1.16}] $ytop
vl 25.8 [expr {$yp + 1.16}] $ytop

# NMOS row
set nmos {
    inverter_n  sky130_fd_pr__nfet_01v8 0.42 0.5   1.05  -0.5  2.6
    clamp       sky130_fd_pr__nfet_01v8 0.42 0.5   4.15   2.6  5.7
    diode       sky130_fd_pr__nfet_01v8 0.75 4     9.0    5.7 12.3
    diode_dummy sky130_fd_pr__nfet_01v8 0.75 4    15.6   12.3 18.9
}
foreach {name dev w l cx gl gr} $nmos {
    place $name $dev $cx [expr {$yn + $w / 2.0 + 0.895}] [concat w $w l $l $N]
    set ye [expr {$yn + 0.95}]
    rect metal1 [expr {$gl - 0.15}] [expr {$ye - 0.15}] [expr {$cx - $l / 2.0 - 0.03}] [expr {$ye + 0.15}]
    rect metal1 [expr {$cx + $l / 2.0 + 0.03}] [expr {$ye - 0.15}] [expr {$gr + 0.15}] [expr {$ye + 0.15}]
}
# vss rail over the guard rings' metal1, out to the resistor ring
rect metal1 -3.38 -0.3 30.6 0.38
vl 2.6 -0.3 1.1
vl 12.3 -0.3 1.1

# channel
set gp [expr {$yp + 0.8}]   ;# inside the PMOS gate contacts
# gates down from the PMOS row
foreach {x y} [list 4.9 $L1 23.5 $L1 8.75 $L2 19.65 $L2 16.3 $L6] { vl $x $y $gp }
# source/drain gaps down from the PMOS row
foreach {x y} [list 7.2 $L3 21.2 $L3 10.3 $L4 18.1 $L4 13.8 $L5 14.6 $L5] {
    vl $x $y [expr {$yp + 1.46}]
}
# gates up from the NMOS row (W 0.42 and 0.75)
vl 4.15 1.42 $L4
vl 9.6 1.75 $L5
vl 15.6 1.75 $L5
# source/drain gaps up from the NMOS row
vl 5.7 0.8 $L5
vl 18.9 0.8 $L5
# en_b: inverter drains straight down the left edge; en: the two gates
vl -0.5 0.8 [expr {$yp + 1.46}]
vl 1.05 1.42 $gp
# vref: the error_ref gate
vl 12.1 5.8 $gp

track $L1 {4.9 23.5}
track $L2 {8.75 19.65}
track $L3 {7.2 21.2}
track $L4 {10.3 18.1}
track $L4 {-0.5 4.15}
track $L5 {5.7 9.6 13.8}
track $L5 {14.6 15.6 18.9}
track $L6 {16.3}
rect metal2 -2.78 [expr {$L6 - 0.15}] 16.3 [expr {$L6 + 0.15}]

# sense resistors
# Even bars are sense_p (outp to sense, left to right) and odd bars sense_n
# (outn to sense, right to left), each ten bars in series. Running the chains
# in opposite directions puts a quiet node beside every busy one.
set xr -11.89; set yr 1.31; set lr 23.6
# The generator's metal1 over the full length of every head coupled the two
# chains bar to bar, so the heads are left bare (vias 0) and each end gets
# one mcon where its chain is linked.
place sense_pn sky130_fd_pr__res_high_po_0p35 $xr $yr \
    [list l $lr nx 20 guard 1 viagr 100 vias 0]
proc bar {i} { return [expr {$::xr - 7.885 + 0.83 * $i}] }
proc contact {x y} { via mcon locali metal1 $x $y 0.17 0.06 }

# link tracks
# One chain is linked on metal2 near the bodies, the other on metal1 outside
# the guard ring, and the two swap ends so that both see the same ring.
set ta [expr {$yr + $lr / 2.0 + 0.21}]   ;# top, inner (sense_n)
set tc [expr {$yr + $lr / 2.0 + 1.78}]   ;# top, outer contacts
set tb [expr {$yr + $lr / 2.0 + 3.05}]   ;# top, outer track (sense_p)
set ba [expr {$yr - $lr / 2.0 - 0.21}]   ;# bottom, inner (sense_p)
set bc [expr {$yr - $lr / 2.0 - 1.78}]   ;# bottom, outer contacts
set bb [expr {$yr - $lr / 2.0 - 3.05}]   ;# bottom, outer track (sense_n)
set bs [expr {$yr - $lr / 2.0 - 3.95}]   ;# bottom, sense line

# link sense_n at the top, inside
foreach i {1 5 9 13 17} {
    set ends [list [bar $i] [bar [expr {$i + 2}]]]
    foreach x $ends { contact $x $ta }
    track $ta $ends
}

# link sense_p at the top, outside
foreach i {0 4 8 12 16} {
    foreach x [list [bar $i] [bar [expr {$i + 2}]]] {
        contact $x $tc
        vl $x [expr {$tc - 0.145}] [expr {$tb + 0.15}]
    }
    hl $tb [expr {[bar $i] - 0.15}] [expr {[bar [expr {$i + 2}]] + 0.15}]
}

# link sense_p at the bottom, inside
foreach i {2 6 10 14} {
    set ends [list [bar $i] [bar [expr {$i + 2}]]]
    foreach x $ends { contact $x $ba }
    track $ba $ends
}

# link sense_n at the bottom, outside
foreach i {3 7 11 15} {
    foreach x [list [bar $i] [bar [expr {$i + 2}]]] {
        contact $x $bc
        vl $x [expr {$bb - 0.15}] [expr {$bc + 0.145}]
    }
    hl $bb [expr {[bar $i] - 0.15}] [expr {[bar [expr {$i + 2}]] + 0.15}]
}

# sense: bars 1 and 18 down to one metal2 line, out to the metal3 spine
foreach i {1 18} {
    contact [bar $i] $bc
    vl [bar $i] [expr {$bs - 0.18}] [expr {$bc + 0.145}]
    v1 [bar $i] $bs
}
rect metal2 [expr {[bar 1] - 0.18}] [expr {$bs - 0.15}] -2.6 [expr {$bs + 0.15}]
v2 -2.6 $bs
v2 -2.6 $L6
rect metal3 -2.8 [expr {$bs - 0.25}] -2.2 [expr {$L6 + 0.25}]

# outp and outn leave bars 0 and 19 downwards
set yb [expr {$yr - 14.71 - 0.6}]
foreach i {0 19} {
    contact [bar $i] $bc
    rect metal1 [expr {[bar $i] - 0.125}] $yb [expr {[bar $i] + 0.125}] [expr {$bc + 0.145}]
}

# compensation capacitors
# Bottom plates on the quiet side, sense and vss. Keep the plates' top edges
# at y -1.0 and the zero capacitor's left edge on the sense spine, so a larger
# capacitor grows only to the right and downwards.
set yc -8.2
place zero_capacitor sky130_fd_pr__cap_mim_m3_1 5.63 $yc {w 14 l 14}
place sense_capacitor sky130_fd_pr__cap_mim_m3_1 22.69 $yc {w 14 l 14}
# sense: zero capacitor's bottom-plate contact to the sense capacitor's top
rect metal4 13.0 -10.0 15.4 -6.4
# vcmfb: track L5 down to the zero capacitor's top plate
v2 7.0 $L5
rect metal3 6.8 0.24 7.2 $L5
v3 7.0 0.45
rect metal4 6.7 -2.0 7.3 0.66
# vss: sense capacitor's bottom plate up to the rail, at the right edge
rect metal3 29.9 -1.1 30.6 0.4
v1 30.25 0.04
v2 30.25 0.04

# ports, in the schematic's order
pin vdd   metal1 1 0.0 16.3 1.0 16.8
pin vss   metal1 2 -1.5 -0.3 -0.5 0.38
pin outp  metal1 3 [expr {[bar 0] - 0.125}] $yb [expr {[bar 0] + 0.125}] [expr {$yb + 0.3}]
pin outn  metal1 4 [expr {[bar 19] - 0.125}] $yb [expr {[bar 19] + 0.125}] [expr {$yb + 0.3}]
pin vref  metal1 5 11.95 5.8 12.25 6.2
pin vcmfb metal2 6 10.5 [expr {$L5 - 0.15}] 11.5 [expr {$L5 + 0.15}]
pin pbias metal2 7 5.5 [expr {$L1 - 0.15}] 6.5 [expr {$L1 + 0.15}]
pin pcas  metal2 8 11.0 [expr {$L2 - 0.15}] 12.0 [expr {$L2 + 0.15}]
pin en    metal1 9 0.9 2.0 1.2 2.6

# check and write
select top cell
drc check
drc catchup
set why [drc listall why]
puts "tfs_cmfb: Magic DRC, [expr {[llength $why] / 2}] rule(s) violated"
foreach {rule boxes} $why { puts "DRC: $rule at [llength $boxes] place(s)" }
writeall force
quit -noprompt
