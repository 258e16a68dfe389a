crashbackups stop
drc off
units internal
snap internal
load ec_csa

source [file join [file dirname [info script]] common procs.tcl]

# tap strips: psubdiff (p-tap, to the p-well) or nsubdiff (n-tap, to the n-well), on first metal
proc htap {tap x1 x2 y} {
    rect ${tap}diff $x1 [expr $y-0.25] $x2 [expr $y+0.25]
    rect ${tap}diffcont [expr $x1+0.2] [expr $y-0.085] [expr $x2-0.2] [expr $y+0.085]
    rect locali [expr $x1+0.1] [expr $y-0.17] [expr $x2-0.1] [expr $y+0.17]
    rect viali [expr $x1+0.2] [expr $y-0.085] [expr $x2-0.2] [expr $y+0.085]
    rect metal1 [expr $x1+0.1] [expr $y-0.17] [expr $x2-0.1] [expr $y+0.17]
}
proc vtap {tap x y1 y2} {
    rect ${tap}diff [expr $x-0.25] $y1 [expr $x+0.25] $y2
    rect ${tap}diffcont [expr $x-0.085] [expr $y1+0.2] [expr $x+0.085] [expr $y2-0.2]
    rect locali [expr $x-0.17] [expr $y1+0.1] [expr $x+0.17] [expr $y2-0.1]
    rect viali [expr $x-0.085] [expr $y1+0.2] [expr $x+0.085] [expr $y2-0.2]
    rect metal1 [expr $x-0.17] [expr $y1+0.1] [expr $x+0.17] [expr $y2-0.1]
}

# rows: each device is {type w l nf gate nets}, nets naming its nf+1 diffusion columns from the left;
# source and drain stubs run down to tracks under the row (a rail's to the tap), gate stubs up from a
# bar over the fingers' contacts to tracks over it. Only the top gate contacts are drawn (botc 0),
# which the generator allows for one finger, or for several of 0.26 um or longer.
set xmax 0
proc row {x0 yb tap rail devices} {
    global track xmax
    # with no lower gate contact the generator sets its cell's origin above the channel's
    # centre, and puts the upper contact's metal this far over the diffusion's top
    set pfet [string match pfet* [lindex $devices 0 0]]
    set yo [expr {$pfet ? -0.18 : -0.155}]
    set gt [expr {$pfet ? 0.435 : 0.39}]
    set sdnets {}
    set gnets {}
    set wmax 0
    foreach d $devices {
        lassign $d type w l nf g nets
        if {$nf > 1 && $l < 0.26} {error "row: $nf fingers of $l um need gate contacts on both sides"}
        if {[llength $nets] != $nf + 1} {error "row: $nf fingers need [expr $nf + 1] nets"}
        foreach n $nets {
            if {$n ne $rail && [lsearch $sdnets $n] < 0} {lappend sdnets $n}
        }
        if {[lsearch $gnets $g] < 0} {lappend gnets $g}
        set wmax [expr {max($wmax, $w)}]
    }
    set k 0
    foreach n $sdnets {
        set ty($n) [expr {$yb + 1.3 + 0.8 * $k}]
        incr k
    }
    set bottom [expr {$yb + 1.3 + 0.8 * [llength $sdnets] + 0.1}]
    set k 0
    foreach n $gnets {
        set ty($n.g) [expr {$bottom + $wmax + 1.2 + 0.8 * $k}]
        incr k
    }
    set top [expr {$bottom + $wmax + 1.2 + 0.8 * [llength $gnets] + 0.1}]
    set x [expr {$x0 + 0.5}]
    foreach d $devices {
        lassign $d type w l nf g nets
        # finger pitch, half the diffusion's width, and half a gate contact's metal
        set p [expr {$l + 0.29}]
        set hw [expr {$nf * $p / 2.0 + 0.145}]
        set hp [expr {max($l / 2.0 - 0.02, 0.145)}]
        set xc [expr {$x + $hw}]
        device $type $xc [expr {$bottom + $w / 2.0 - $yo}] 0 w $w l $l nf $nf guard 0 botc 0
        set j 0
        foreach n $nets {
            set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
            if {$n eq $rail} {
                rect metal1 [expr $xs-0.115] [expr $yb+0.4] [expr $xs+0.115] [expr $bottom+0.1]
            } else {
                rect metal1 [expr $xs-0.115] [expr $ty($n)] [expr $xs+0.115] [expr $bottom+0.1]
                via 1 $xs $ty($n)
                lappend track($n) [list $xs $ty($n)]
            }
            incr j
        }
        set yg [expr {$bottom + $w + $gt}]
        set xf0 [expr {$xc + (0.5 - $nf / 2.0) * $p}]
        set xf1 [expr {$xc + ($nf - 0.5 - $nf / 2.0) * $p}]
        rect metal1 [expr $xf0-$hp] [expr $yg-0.23] [expr $xf1+$hp] $yg
        for {set f 0} {$f < $nf} {incr f} {
            set xf [expr {$xc + ($f + 0.5 - $nf / 2.0) * $p}]
            rect metal1 [expr $xf-0.115] [expr $yg-0.1] [expr $xf+0.115] $ty($g.g)
            via 1 $xf $ty($g.g)
            lappend track($g) [list $xf $ty($g.g)]
        }
        set x [expr {$xc + $hw + 0.8}]
    }
    set xmax [expr {max($xmax, $x)}]
    # tap strip under the row, on first metal to its rail's column
    htap $tap [expr $x0+0.3] [expr $x-0.5] [expr $yb+0.4]
    lappend track($rail.rail) [list [expr $x0+0.4] [expr $yb+0.4]]
    return $top
}

# ---------------------------------------------------------------------------------------------
# bottom edge: out on fourth metal from cf's bottom plate to its column on the right; rf lies along
# it, its left head on the input's column and its right one on out
set yout 0.5
set yrf [expr $yout + 1.0]
set cfl 12.79
set xcf [expr 0.3 + $cfl / 2.0 + 0.93]
# third metal keeps 1.2 um off the bottom plate and 1.34 um off the mim
set xin [expr $xcf + $cfl / 2.0 + 0.93 + 1.6]
set rfl 73.88
set xrfl $xin
set xrfr [expr $xin + $rfl + 2.0]
device res_high_po_0p69 [expr $xin + $rfl / 2.0 + 1.0] $yrf 90 l $rfl guard 0
stack $xrfl $yrf
stack $xrfr $yrf
rect metal4 [expr $xrfr-0.25] [expr $yout-0.25] [expr $xrfr+0.25] $yrf
via 3 $xin $yrf
set inys [list $yrf]
# cf: 12.79 um square over the out line; mirrored, so that its bottom plate's fourth-metal strip
# is on the left, away from the input
set ya [expr $yout + 3.0]
set ycf [expr $ya - 0.84 + $cfl / 2.0 + 0.2]
device cap_mim_m3_1 $xcf $ycf h w $cfl l $cfl
set xcfs [expr $xcf - $cfl / 2.0 - 0.93 + 0.26]
rect metal4 [expr $xcfs-0.24] [expr $yout-0.25] [expr $xcfs+0.24] [expr $ycf-$cfl/2.0]
# top plate (in): fourth metal to the input's column
set xcft [expr $xcf + $cfl / 2.0 + 0.73 - 0.195]
rect metal4 [expr $xcft-0.5] [expr $ycf-1.0] [expr $xin+0.25] [expr $ycf+1.0]
via 3 $xin $ycf
lappend inys $ycf

# ---------------------------------------------------------------------------------------------
# input device: m1 (100 units of 10/0.15) with its replica (10 units) in five rows of 26 fingers:
# two dummies, ten of m1, two of the replica, ten of m1, two dummies. The replica's pair sits in
# the middle of every row, so that m1 and the replica share one centre. Rows 12 um apart; between
# them a channel holds the gate contacts of both rows (the generator alternates them for 0.15 um).
# Its own columns (d1, vss, rep) stand on its right.
set xl [expr $xin + 1.25]
set xc0 [expr $xl + 0.25 + 0.795]
proc acol {j} {global xc0; return [expr {$xc0 + 0.48 * $j}]}
proc afin {k} {global xc0; return [expr {$xc0 + 0.48 * $k + 0.24}]}
proc anet {j} {
    if {$j % 2 == 0 || $j == 1 || $j == 25} {return vss}
    if {$j == 13} {return rep}
    return d1
}
set xrt [expr [acol 26] + 0.795]
set xd1 [expr $xrt + 1.0]
set xvss [expr $xrt + 2.0]
set xrep [expr $xrt + 3.0]
set ytop [expr $ya + 60.0]
set d1ys {}
set vssys {}
for {set r 0} {$r < 5} {incr r} {
    set yc [expr {$ya + 6.0 + 12.0 * $r}]
    set ycs($r) $yc
    device nfet_01v8 [acol 13] $yc 0 w 10 l 0.15 nf 26 guard 0
    # dummies' and replica's gate contacts to their columns (1, 25 and 13)
    foreach {k j side} {0 1 -1 1 1 1 12 13 -1 13 13 1 24 25 -1 25 25 1} {
        set yp [expr {$yc + $side * 5.275}]
        set xa [expr {min([afin $k] - 0.145, [acol $j] - 0.115)}]
        set xb [expr {max([afin $k] + 0.145, [acol $j] + 0.115)}]
        rect metal1 $xa [expr $yp-0.115] $xb [expr $yp+0.115]
    }
    # second-metal straps over the diffusion: vss and d1 in turn
    foreach s {-4.4 -3.3 -2.2 -1.1 0 1.1 2.2 3.3 4.4} n {vss d1 vss d1 vss d1 vss d1 vss} {
        set ys [expr {$yc + $s}]
        for {set j 0} {$j <= 26} {incr j} {
            if {[anet $j] eq $n} {via 1 [acol $j] $ys}
        }
        if {$n eq "vss"} {
            via 1 [expr $xc0-0.795] $ys
            via 1 $xrt $ys
            rect metal2 [expr $xc0-0.955] [expr $ys-0.3] [expr $xvss+0.16] [expr $ys+0.3]
            via 2 $xvss $ys
            lappend vssys $ys
        } else {
            rect metal2 [expr [acol 3]-0.16] [expr $ys-0.3] [expr $xd1+0.16] [expr $ys+0.3]
            via 2 $xd1 $ys
            lappend d1ys $ys
        }
    }
}
# dummies' and replica's columns run through every row and channel
foreach j {1 13 25} {
    rect metal1 [expr [acol $j]-0.115] [expr $ya-0.84] [expr [acol $j]+0.115] [expr $ytop+0.84]
}
# the replica leaves at the top, to its own column
rect metal1 [expr [acol 13]-0.115] [expr $ytop+0.84] [expr [acol 13]+0.115] [expr $ytop+1.7]
via 1 [acol 13] [expr $ytop+1.6]
rect metal2 [expr [acol 13]-0.16] [expr $ytop+1.44] [expr $xrep+0.16] [expr $ytop+1.76]
via 2 $xrep [expr $ytop+1.6]
rect metal3 [expr $xrep-0.21] [expr $ytop-3.0] [expr $xrep+0.21] [expr $ytop+2.1]
# channels: m1's gate contacts joined on first metal, each side of the replica, and both sides
# joined on second metal to the input's column on the left
for {set c 0} {$c <= 5} {incr c} {
    set yk [expr {$ya + 12.0 * $c}]
    rect metal1 [expr [afin 2]-0.145] [expr $yk-0.84] [expr [afin 11]+0.145] [expr $yk+0.84]
    rect metal1 [expr [afin 14]-0.145] [expr $yk-0.84] [expr [afin 23]+0.145] [expr $yk+0.84]
    foreach k {3 5 7 9 11 14 16 18 20 22} {via 1 [afin $k] $yk}
    rect metal2 [expr $xin-0.22] [expr $yk-0.25] [expr [afin 22]+0.16] [expr $yk+0.25]
    via 2 $xin $yk
    lappend inys $yk
}
# p-taps left and right of the rows
vtap psub [expr $xc0-0.795] [expr $ya-0.84] [expr $ytop+0.84]
vtap psub $xrt [expr $ya-0.84] [expr $ytop+0.84]
rect metal3 [expr $xin-0.21] [expr [tcl::mathfunc::min {*}$inys]-0.5] [expr $xin+0.21] \
    [expr [tcl::mathfunc::max {*}$inys]+0.5]
foreach x [list $xd1 $xvss] ys [list $d1ys $vssys] {
    rect metal3 [expr $x-0.21] [expr [tcl::mathfunc::min {*}$ys]-0.5] [expr $x+0.21] \
        [expr [tcl::mathfunc::max {*}$ys]+0.5]
}

# the reference filter's capacitor on vcn (15/15) stands left of m1, over cf: its taps join m1's
# left tap on first metal, its gate goes right on fourth metal to vcn's column
set yb3 [expr $ycf + $cfl / 2.0 + 0.2 + 1.0]
set x3 [expr 0.3 + 0.5 + 7.79]
htap psub 0.3 [expr $xin - 0.6] [expr $yb3 + 0.4]
rect metal1 [expr $xin - 0.7] [expr $yb3+0.23] [expr $xc0-0.795] [expr $yb3+0.57]
device nfet_01v8 $x3 [expr $yb3 + 1.3 + 7.5 + 0.155] 0 w 15 l 15 nf 1 guard 0 botc 0
foreach side {-1 1} {
    set xs [expr {$x3 + $side * 7.645}]
    rect metal1 [expr $xs-0.115] [expr $yb3+0.4] [expr $xs+0.115] [expr $yb3+1.4]
}
set yg3 [expr $yb3 + 1.3 + 15 + 0.39 - 0.115]
stack $x3 $yg3
# and a p-tap over it: its diffusion is 15 um tall
htap psub 0.3 [expr $xin - 0.6] [expr $yg3 + 1.0]
rect metal1 [expr $xin - 0.7] [expr $yg3+0.83] [expr $xc0-0.795] [expr $yg3+1.17]

# ---------------------------------------------------------------------------------------------
# nmos rows right of m1's columns
set xs [expr $xrep + 1.0]
set y [expr $ya - 0.84]
set h {vss out vss out vss out vss out vss}
# follower's sink: 16 units of 2/2, its reference's 2 beside them
set y [row $xs $y psub vss [list [list nfet_01v8 2 2 8 ibsf $h]]]
set y [row $xs $y psub vss [list [list nfet_01v8 2 2 8 ibsf $h] {nfet_01v8 2 2 2 ibsf {vss ibsf vss}}]]
# bias inputs and the references' sinks, 1/4 units
set y [row $xs $y psub vss [list {nfet_01v8 1 4 2 ib1 {vss ib1 vss}} {nfet_01v8 1 4 1 ib1 {vss vbp1r}} \
        {nfet_01v8 1 4 1 ib1 {vss vbc}} {nfet_01v8 1 4 2 ib2 {vss ib2 vss}} \
        {nfet_01v8 1 4 1 ib2 {vss vbp2r}}]]
# cascode (4 units of m1's size), then the stack that sets its gate: 3 units of m1 and 2 of 4/0.15
set u10 {nfet_01v8 10 0.15 1}
set d {}
foreach i {0 1 2 3} {lappend d [concat $u10 vcn {{d1 hi}}]}
foreach i {0 1 2} {lappend d [concat $u10 stack {{vss stack}}]}
foreach i {0 1} {lappend d {nfet_01v8 4 0.15 1 vcnr {stack vcnr}}}
set y [row $xs $y psub vss $d]

# ---------------------------------------------------------------------------------------------
# follower: 24 units of 10/0.15 (low vt) in its own p-well, isolated in deep n-well, the body on
# the source through p-taps beside the device
set x9 [expr $xs + 9.5]
set y9 [expr $y + 2.5 + 7.6]
device nfet_01v8_lvt $x9 $y9 0 w 10 l 0.15 nf 24 guard 0
proc c9 {j} {global x9; return [expr {$x9 + 0.48 * ($j - 12)}]}
proc f9 {k} {global x9; return [expr {$x9 + 0.48 * ($k - 11.5)}]}
# gate contacts: odd fingers at the top, even ones at the bottom; hi on both bars
rect metal1 [expr [f9 1]-0.145] [expr $y9+5.16] [expr [f9 23]+0.145] [expr $y9+5.7]
rect metal1 [expr [f9 0]-0.145] [expr $y9-5.7] [expr [f9 22]+0.145] [expr $y9-5.16]
foreach k {1 5 9 13 17 21} {via 1 [f9 $k] [expr $y9+5.43]}
foreach k {0 4 8 12 16 20} {via 1 [f9 $k] [expr $y9-5.43]}
lappend track(hi) [list [f9 1] [expr $y9+5.43]] [list [f9 0] [expr $y9-5.43]]
set xt9l [expr [c9 0] - 0.795]
set xt9r [expr [c9 24] + 0.795]
foreach s {-4.4 -3.3 -2.2 -1.1 0 1.1 2.2 3.3 4.4} n {out_n vdd out_n vdd out_n vdd out_n vdd out_n} {
    set ys [expr {$y9 + $s}]
    for {set j 0} {$j <= 24} {incr j} {
        if {($j % 2 == 0) == ($n eq "out_n")} {via 1 [c9 $j] $ys}
    }
    if {$n eq "out_n"} {
        via 1 $xt9l $ys
        via 1 $xt9r $ys
        rect metal2 [expr $xt9l-0.16] [expr $ys-0.3] [expr $xt9r+0.16] [expr $ys+0.3]
        lappend track(out_n) [list $xt9l $ys]
    } else {
        rect metal2 [expr [c9 1]-0.16] [expr $ys-0.3] [expr $xt9r+0.16] [expr $ys+0.3]
        lappend track(vdd) [list [c9 1] $ys]
    }
}
vtap psub $xt9l [expr $y9-5.0] [expr $y9+5.0]
vtap psub $xt9r [expr $y9-5.0] [expr $y9+5.0]
# deep n-well with the kit's n-well ring and n-tap ring (on local interconnect); the ring joins
# the vdd strap at y9 - 3.3 on its right side
set dx [expr 5.76 + 0.795 + 0.25 + 1.0 + 1.03]
set dy 7.6
box [u [expr $x9-$dx]] [u [expr $y9-$dy]] [u [expr $x9+$dx]] [u [expr $y9+$dy]]
sky130::deep_nwell_draw
set xrg [expr $x9 + $dx + 0.03]
rect locali [expr $xrg-0.17] [expr $y9-4.0] [expr $xrg+0.17] [expr $y9-2.6]
rect viali [expr $xrg-0.085] [expr $y9-3.9] [expr $xrg+0.085] [expr $y9-2.7]
rect metal1 [expr $xrg-0.17] [expr $y9-4.0] [expr $xrg+0.17] [expr $y9-2.6]
via 1 $xrg [expr $y9-3.3]
set xmax [expr {max($xmax, $x9 + $dx + 1.5)}]
# the unrelated n-well keeps 4.5 um off the deep n-well
set nwell_bottom [expr {max($y9 + $dy + 5.0, $ytop + 2.5)}]
set y [expr $nwell_bottom + 0.8]

# ---------------------------------------------------------------------------------------------
# pmos rows: the cascodes (20 units of 16/0.5) with the reference's cascode and the cascode gate's
# diode beside them; the load (20 units of 16/1.5) with its reference and the cascode-gate
# branch's source; the extra branch (52 units of 1/2) with its reference; the filter capacitors.
# The first two rows end in dummies.
set xs 0.3
set dp5 {pfet_01v8_lvt 16 0.5 1 vdd {vdd vdd}}
proc alt {n a b} {
    set l {}
    for {set j 0} {$j <= $n} {incr j} {lappend l [expr {$j % 2 ? $b : $a}]}
    return $l
}
set y [row $xs $y nsub vdd [list $dp5 {pfet_01v8_lvt 16 0.5 1 vbc {lcr vbp1r}} \
        [list pfet_01v8_lvt 16 0.5 20 vbc [alt 20 lc hi]] {pfet_01v8_lvt 16 0.5 1 vbc {rc vbc}} $dp5]]
set dp4 {pfet_01v8_lvt 16 1.5 1 vdd {vdd vdd}}
set y [row $xs $y nsub vdd [list $dp4 {pfet_01v8_lvt 16 1.5 1 vbp1r {vdd lcr}} \
        [list pfet_01v8_lvt 16 1.5 20 vbp1 [alt 20 vdd lc]] {pfet_01v8_lvt 16 1.5 2 vbp1 {vdd vcnr vdd}} $dp4]]
set y [row $xs $y nsub vdd [list [list pfet_01v8_lvt 1 2 21 vbp2 [alt 21 vdd s7]]]]
set y [row $xs $y nsub vdd [list [list pfet_01v8_lvt 1 2 21 vbp2 [alt 21 vdd s7]]]]
set y [row $xs $y nsub vdd [list [list pfet_01v8_lvt 1 2 10 vbp2 [alt 10 vdd s7]] \
        {pfet_01v8_lvt 1 2 1 vbp2r {vdd s7r}} {pfet_01v8_lvt 0.5 0.5 1 vss {s7r vbp2r}} \
        [list pfet_01v8_lvt 5 0.5 4 vss [alt 4 s7 d1]]]]
set y [row $xs $y nsub vdd [list {pfet_01v8_lvt 15 15 1 vbp1 {vdd vdd}} {pfet_01v8_lvt 15 15 1 vbp2 {vdd vdd}}]]
# an n-tap over the last row too: its diffusion is 15 um tall
htap nsub [expr $xs+0.3] [expr $xmax-1.0] [expr $y+0.4]
lappend track(vdd.rail) [list [expr $xs+0.4] [expr $y+0.4]]
set y [expr $y + 1.2]
rect nwell $xs $nwell_bottom $xmax [expr $y - 0.2]
set ycell $y

# ---------------------------------------------------------------------------------------------
# columns on third metal: each net's tracks run right to its column
set nets {vss d1 vcn stack vcnr vdd hi out_n vbc lc lcr vbp1r vbp1 rc s7 s7r vbp2r vbp2 ib1 ib2 ibsf out}
set x0 [expr $xmax + 1.5]
set k 0
foreach n $nets {
    set cx($n) [expr {$x0 + 1.0 * $k}]
    incr k
}
foreach n $nets {
    set ys {}
    foreach key [list $n $n.rail] {
        if {![info exists track($key)]} continue
        set byrow {}
        foreach p $track($key) {dict lappend byrow [lindex $p 1] [lindex $p 0]}
        dict for {yt xs_} $byrow {
            set xa [tcl::mathfunc::min {*}$xs_]
            if {$key eq $n} {
                rect metal2 [expr $xa-0.16] [expr $yt-0.16] [expr $cx($n)+0.16] [expr $yt+0.16]
                via 2 $cx($n) $yt
            } else {
                rect metal1 $xa [expr $yt-0.17] [expr $cx($n)+0.16] [expr $yt+0.17]
                via 1 $cx($n) $yt
                via 2 $cx($n) $yt
            }
            lappend ys $yt
        }
    }
    set colys($n) $ys
}
# out: fourth metal under everything, from cf and rf on the left to its column
rect metal4 [expr $xcfs-0.24] [expr $yout-0.25] [expr {max($cx(out), $xrfr)+0.25}] [expr $yout+0.25]
via 3 $cx(out) $yout
lappend colys(out) $yout
# m1's columns and the vcn capacitor's gate, on fourth metal
foreach n {d1 d1 vss vss} x [list $xd1 $xd1 $xvss $xvss] r {1 3 0 4} {
    via 3 $x $ycs($r)
    rect metal4 $x [expr $ycs($r)-0.25] $cx($n) [expr $ycs($r)+0.25]
    via 3 $cx($n) $ycs($r)
    lappend colys($n) $ycs($r)
}
rect metal4 $x3 [expr $yg3-0.25] $cx(vcn) [expr $yg3+0.25]
via 3 $cx(vcn) $yg3
lappend colys(vcn) $yg3

# ---------------------------------------------------------------------------------------------
# right of the columns: resistors upright, each head on fourth metal to its column; cc with rz
# under it
set xr [expr $cx(out) + 2.5]
proc res {type l x yc top bottom} {
    global cx colys
    device $type $x $yc 0 l $l guard 0
    foreach n [list $top $bottom] yh [list [expr $yc + $l / 2.0 + 1.0] [expr $yc - $l / 2.0 - 1.0]] {
        if {$n eq ""} continue
        stack $x $yh
        rect metal4 [expr $cx($n)-0.25] [expr $yh-0.25] $x [expr $yh+0.25]
        via 3 $cx($n) $yh
        lappend colys($n) $yh
    }
}
set ymid [expr ($ya + $ycell) / 2.0]
res res_high_po_0p35 100 $xr [expr $ymid + 1.0] vcnr vcn
res res_high_po_0p35 100 [expr $xr + 2.0] [expr $ymid - 1.5] vbp2r vbp2
# the short ones one over the other, with cc between them
res res_high_po_0p35 44 [expr $xr + 4.0] [expr $ycell - 26.0] vdd rc
res res_high_po_0p35 20 [expr $xr + 4.0] [expr $ya + 10.0] vbp1r vbp1
# cc (0.12 pF, top plate on hi) near hi's lowest track, its bottom plate 1.2 um over the second
# resistor's lower head; rz under it, on hz, which needs no column
set ccl 7.75
set xcc [expr $xr + 3.0 + 4.805]
set ycc [expr $ymid - 1.5 - 51.0 + 0.25 + 1.3 + $ccl / 2.0 + 0.2]
device cap_mim_m3_1 $xcc $ycc 0 w $ccl l $ccl
set xccs [expr $xcc + $ccl / 2.0 + 0.93 - 0.26]
set yrz [expr $ycc - $ccl / 2.0 - 0.2 - 1.5 - 1.0 - 9.4 / 2.0]
res res_high_po_0p69 9.4 $xccs $yrz "" vss
# rz's upper head on cc's bottom-plate strip
set yrzt [expr $yrz + 9.4 / 2.0 + 1.0]
stack $xccs $yrzt
rect metal4 [expr $xccs-0.24] $yrzt [expr $xccs+0.24] [expr $ycc-$ccl/2.0]
# top plate to hi, on fourth metal over the resistors, clear of their heads
set xcct [expr $xcc - $ccl / 2.0 - 0.73 + 0.195]
rect metal4 [expr $cx(hi)-0.25] [expr $ycc+1.0] [expr $xcct+0.5] [expr $ycc+1.5]
via 3 $cx(hi) [expr $ycc+1.25]
lappend colys(hi) [expr $ycc+1.25]

# the columns themselves, and the ports
foreach n $nets {
    set lo [tcl::mathfunc::min {*}$colys($n)]
    set hi [tcl::mathfunc::max {*}$colys($n)]
    rect metal3 [expr $cx($n)-0.21] [expr $lo-0.5] [expr $cx($n)+0.21] [expr $hi+0.5]
}
foreach n {out out_n ib1 ib2 ibsf vdd vss} {
    set yl [tcl::mathfunc::max {*}$colys($n)]
    box [u [expr $cx($n)-0.21]] [u [expr $yl-0.25]] [u [expr $cx($n)+0.21]] [u [expr $yl+0.25]]
    label $n c metal3
    port make
}
box [u [expr $xin-0.21]] [u [expr $ya-0.25]] [u [expr $xin+0.21]] [u [expr $ya+0.25]]
label in c metal3
port make
box [u [expr $xrep-0.21]] [u [expr $ytop+1.35]] [u [expr $xrep+0.21]] [u [expr $ytop+1.85]]
label rep c metal3
port make

select top cell
file mkdir build/layout
gds write build/layout/ec_csa.gds
quit -noprompt
