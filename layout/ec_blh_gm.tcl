crashbackups stop
drc off
units internal
snap internal
load ec_blh_gm

source [file join [file dirname [info script]] common procs.tcl]

# rows: each device is {type w l gate source drain}; source and drain stubs run down to
# tracks under the row (a rail's to the tap), gate stubs up to tracks over it
set xmax 0
proc row {yb tap rail devices sdnets gnets} {
    global track xmax
    # with no lower gate contact the generator sets its cell's origin above the channel's
    # centre, and puts the upper contact's metal this far over the diffusion's top
    set pfet [string match pfet* [lindex $devices 0 0]]
    set yo [expr {$pfet ? -0.18 : -0.155}]
    set gt [expr {$pfet ? 0.435 : 0.39}]
    set k 0
    foreach n $sdnets {
        set ty($n) [expr {$yb + 1.3 + 0.8 * $k}]
        incr k
    }
    set bottom [expr {$yb + 1.3 + 0.8 * [llength $sdnets] + 0.1}]
    set wmax 0
    foreach d $devices {set wmax [expr {max($wmax, [lindex $d 1])}]}
    set k 0
    foreach n $gnets {
        set ty($n.g) [expr {$bottom + $wmax + 1.2 + 0.8 * $k}]
        incr k
    }
    set top [expr {$bottom + $wmax + 1.2 + 0.8 * [llength $gnets] + 0.1}]
    set x 0.5
    foreach d $devices {
        lassign $d type w l g s dr
        set xc [expr {$x + $l / 2.0 + 0.29}]
        device $type $xc [expr {$bottom + $w / 2.0 - $yo}] 0 w $w l $l nf 1 guard 0 botc 0
        foreach n [list $s $dr] side {-1 1} {
            set xs [expr {$xc + $side * ($l / 2.0 + 0.145)}]
            if {$n eq $rail} {
                rect metal1 [expr $xs-0.115] [expr $yb+0.4] [expr $xs+0.115] [expr $bottom+0.1]
            } else {
                rect metal1 [expr $xs-0.115] [expr $ty($n)] [expr $xs+0.115] [expr $bottom+0.1]
                via 1 $xs $ty($n)
                lappend track($n) [list $xs $ty($n)]
            }
        }
        set yg [expr {$bottom + $w + $gt}]
        rect metal1 [expr $xc-0.115] [expr $yg-0.1] [expr $xc+0.115] $ty($g.g)
        via 1 $xc $ty($g.g)
        lappend track($g) [list $xc $ty($g.g)]
        set x [expr {$xc + $l / 2.0 + 0.29 + 0.8}]
    }
    set xmax [expr {max($xmax, $x)}]
    # tap strip under the row, on first metal to its rail's column
    set t [expr {$yb + 0.4}]
    rect ${tap}diff 0.3 [expr $t-0.25] [expr $x-0.5] [expr $t+0.25]
    rect ${tap}diffcont 0.5 [expr $t-0.085] [expr $x-0.7] [expr $t+0.085]
    rect locali 0.4 [expr $t-0.17] [expr $x-0.6] [expr $t+0.17]
    rect viali 0.5 [expr $t-0.085] [expr $x-0.7] [expr $t+0.085]
    rect metal1 0.4 [expr $t-0.17] [expr $x-0.6] [expr $t+0.17]
    lappend track($rail.rail) [list 0.4 $t]
    return $top
}

set nb {nfet_01v8 1 2}
set ni {nfet_01v8_lvt 4 4}
set nc {nfet_01v8_lvt 2 1}
set pl {pfet_01v8_lvt 1 8}
set po {pfet_01v8_lvt 4 1}

set y 2.5
# mirror: diodes, then the sinks common-centroid with the tail and cascode references
set d {}
foreach i {0 1 2 3 4 5 6 7 8 9} {lappend d [concat $nb ib vss ib]}
set y [row $y psub vss $d {ib} {ib}]
set d {}
foreach n {out vmid vmid out out tail pc tail vmid vmid vmid out out} {lappend d [concat $nb ib vss $n]}
set y [row $y psub vss $d {out vmid tail pc} {ib}]
# input pair and cascodes, each abba
set y [row $y psub vss [list [concat $ni ref tail dc1] [concat $ni in tail dc2] \
        [concat $ni in tail dc2] [concat $ni ref tail dc1]] {dc1 dc2 tail} {ref in}]
set y [row $y psub vss [list [concat $nc vcn dc1 di] [concat $nc vcn dc2 vi] \
        [concat $nc vcn dc2 vi] [concat $nc vcn dc1 di]] {dc1 dc2 di vi} {vcn}]
set y [row $y psub vss [list {nfet_01v8 1 8 vcn vss vcn} {nfet_01v8 0.5 0.15 park vss parkb} \
        {nfet_01v8 0.5 0.15 parkb vss parkh} {nfet_01v8 1 0.15 parkh vmid vi}] \
        {vcn parkb parkh vi vmid} {vcn park parkb parkh}]
set nwell_bottom [expr $y + 0.2]
set y [expr $y + 1.0]
# loads abba, then the output device beside its replica
set y [row $y nsub vdd [list [concat $pl di vdd di] [concat $pl di vdd vi] \
        [concat $pl di vdd vi] [concat $pl di vdd di]] {di vi} {di}]
set y [row $y nsub vdd [list {pfet_01v8_lvt 1 2 pc vdd pc} {pfet_01v8_lvt 1 2 pc vdd vcn} \
        {pfet_01v8_lvt 1 0.35 park vdd parkb} {pfet_01v8_lvt 1 0.35 parkb vdd parkh} \
        {pfet_01v8_lvt 1 0.35 parkb vmid vi}] {pc vcn parkb parkh vi vmid} {pc park parkb}]
set y [row $y nsub vdd [list [concat $po vi so out] [concat $po vmid sor vmid]] \
        {out vmid so sor} {vi vmid}]
rect nwell 0 $nwell_bottom [expr $xmax + 0.2] [expr $y - 0.2]
set ytop $y

# columns on third metal: each net's tracks run right to its column
set nets {in ref park ib out tail dc1 dc2 di vcn pc parkb parkh vmid so sor vi vdd vss}
set x0 [expr $xmax + 1.5]
set k 0
foreach n $nets {
    set cx($n) [expr {$x0 + 1.2 * $k}]
    incr k
}
foreach n $nets {
    set ys {}
    foreach key [list $n $n.rail] {
        if {![info exists track($key)]} continue
        set byrow {}
        foreach p $track($key) {dict lappend byrow [lindex $p 1] [lindex $p 0]}
        dict for {yt xs} $byrow {
            set xl [tcl::mathfunc::min {*}$xs]
            if {$key eq $n} {
                rect metal2 [expr $xl-0.16] [expr $yt-0.16] [expr $cx($n)+0.16] [expr $yt+0.16]
                via 2 $cx($n) $yt
            } else {
                rect metal1 0.4 [expr $yt-0.17] [expr $cx($n)+0.16] [expr $yt+0.17]
                via 1 $cx($n) $yt
                via 2 $cx($n) $yt
            }
            lappend ys $yt
        }
    }
    set colys($n) $ys
}

# resistors side by side, right of the columns
set xr [expr $cx(vss) + 2.5]
set yr [expr $ytop / 2]
# 0.35 um, one of the kit's fixed widths
foreach r {0 1} {
    device res_high_po_0p35 [expr $xr + 2.0 * $r] $yr 0 w 0.35 l 40 guard 0
}
# tops to vdd, bottoms to so and sor, each on fourth metal to its column
set yh [expr $yr + 21.0]
rect metal1 [expr $xr-0.25] [expr $yh-0.5] [expr $xr+2.25] [expr $yh+0.5]
stack $xr $yh
rect metal4 [expr $cx(vdd)-0.25] [expr $yh-0.25] $xr [expr $yh+0.25]
via 3 $cx(vdd) $yh
lappend colys(vdd) $yh
foreach r {0 1} n {so sor} {
    set xh [expr $xr + 2.0 * $r]
    set yl [expr $yr - 21.0 - 1.0 - 1.0 * $r]
    rect metal1 [expr $xh-0.25] $yl [expr $xh+0.25] [expr $yr-21.0]
    stack $xh $yl
    rect metal4 [expr $cx($n)-0.25] [expr $yl-0.25] $xh [expr $yl+0.25]
    via 3 $cx($n) $yl
    lappend colys($n) $yl
}

# mim: four units, the left pair mirrored so that the top plates join in the middle
set xm [expr $xr + 12.5]
set ym [expr $yr + 7.2]
foreach {dx dy o} {0 0 h 16.4 0 0 0 14.4 h 16.4 14.4 0} {
    box 0 0 0 0
    if {![info exists mimdef]} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp w 12.9 l 12.9
        set mimdef [instance list celldef tmp]
        select cell tmp
        delete
    }
    getcell $mimdef $o child 0 0 parent [u [expr $xm + $dx]] [u [expr $ym - 14.4 + $dy]]
}
# bottom plates: one third-metal sheet, joined to vss's column
rect metal3 [expr $xm-7.38] [expr $ym-21.05] [expr $xm+16.4+7.38] [expr $ym+6.65+0.4]
rect metal3 [expr $cx(vss)-0.21] [expr $ym-21.05] [expr $xm-7.38] [expr $ym-19.0]
lappend colys(vss) [expr $ym-20.0]
# top plates: fourth metal down the middle, over no bottom plate, then under the array to vi
box [u [expr $xm+7.45]] [u [expr $ym-20.3]] [u [expr $xm+8.95]] [u [expr $ym+7.05]]
erase metal3
rect metal4 [expr $xm+6.5] [expr $ym-20.0] [expr $xm+9.9] [expr $ym+5.0]
rect metal4 [expr $xm+7.6] [expr $ym-22.8] [expr $xm+8.8] [expr $ym-20.0]
rect metal4 [expr $cx(vi)-0.25] [expr $ym-22.8] [expr $xm+8.8] [expr $ym-22.0]
via 3 $cx(vi) [expr $ym-22.4]
lappend colys(vi) [expr $ym-22.4]

# the columns themselves, and the ports
foreach n $nets {
    set lo [tcl::mathfunc::min {*}$colys($n)]
    set hi [tcl::mathfunc::max {*}$colys($n)]
    rect metal3 [expr $cx($n)-0.21] [expr $lo-0.5] [expr $cx($n)+0.21] [expr $hi+0.5]
}
foreach n {in ref out park ib vdd vss} {
    set yl [tcl::mathfunc::max {*}$colys($n)]
    box [u [expr $cx($n)-0.21]] [u [expr $yl-0.25]] [u [expr $cx($n)+0.21]] [u [expr $yl+0.25]]
    label $n c metal3
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/ec_blh_gm.gds
quit -noprompt
