crashbackups stop
drc off
units internal
snap internal
load ec_blh_buffer

source [file join [file dirname [info script]] common procs.tcl]

# rows: each device is {type w l gate left right ?well?}, left and right the nets of its
# diffusion's ends. From its base up a row holds its tap strip, tracks for the diffusions'
# nets, the devices (bottoms aligned) and tracks for the gates; a flipped row is the same
# upside down. rail is the tap's net, whose stubs run to the tap; with rail "" each run of
# units on one well net gets a well and a tap of its own on that net (the level shifters)
proc width {devices} {
    set x 0
    set well ""
    foreach d $devices {
        lassign $d type w l g s dr wn
        if {$well ne "" && $wn ne $well} {set x [expr {$x + 1.2}]}
        set well $wn
        set x [expr {$x + $l + 0.58 + 0.8}]
    }
    return [expr {$x - 0.8}]
}
proc row {x0 yb tap rail flip devices sdnets gnets} {
    global track
    set pfet [string match pfet* [lindex $devices 0 0]]
    # with no lower gate contact the generator sets its cell's origin above the channel's
    # centre, and puts the upper contact's metal this far over the diffusion's top
    set yo [expr {$pfet ? -0.18 : -0.155}]
    set gt [expr {$pfet ? 0.435 : 0.39}]
    set wmax 0
    foreach d $devices {set wmax [expr {max($wmax, [lindex $d 1])}]}
    set bottom [expr {1.3 + 0.8 * [llength $sdnets] + 0.1}]
    set h [expr {$bottom + $wmax + 1.2 + 0.8 * [llength $gnets] + 0.1}]
    set y [list apply {{yb h flip d} {expr {$flip ? $yb + $h - $d : $yb + $d}}} $yb $h $flip]
    set k 0
    foreach n $sdnets {set ty($n) [{*}$y [expr {1.3 + 0.8 * $k}]]; incr k}
    set k 0
    foreach n $gnets {set ty($n.g) [{*}$y [expr {$bottom + $wmax + 1.2 + 0.8 * $k}]]; incr k}
    set yd [{*}$y [expr {$bottom + 0.1}]]
    set yt [{*}$y 0.4]
    set x $x0
    set well ""
    set wells {}
    foreach d $devices {
        lassign $d type w l g s dr wn
        if {$rail eq "" && $wn ne $well} {
            if {$well ne ""} {set x [expr {$x + 1.2}]}
            lappend wells [list $wn $x]
            set well $wn
        }
        set xc [expr {$x + $l / 2.0 + 0.29}]
        set yc [{*}$y [expr {$bottom + $w / 2.0}]]
        if {$flip} {
            device $type $xc [expr {$yc + $yo}] v w $w l $l nf 1 guard 0 botc 0
        } else {
            device $type $xc [expr {$yc - $yo}] 0 w $w l $l nf 1 guard 0 botc 0
        }
        foreach n [list $s $dr] side {-1 1} {
            set xs [expr {$xc + $side * ($l / 2.0 + 0.145)}]
            # a rail's stubs run to the tap; a well's source to its tap and to its track
            if {$n eq $rail || ($rail eq "" && $n eq $wn)} {
                rect metal1 [expr $xs-0.115] $yt [expr $xs+0.115] $yd
            }
            if {$n ne $rail} {
                rect metal1 [expr $xs-0.115] $ty($n) [expr $xs+0.115] $yd
                via 1 $xs $ty($n)
                lappend track($n) [list $xs $ty($n)]
            }
        }
        set yg [{*}$y [expr {$bottom + $w + $gt - 0.1}]]
        rect metal1 [expr $xc-0.115] $yg [expr $xc+0.115] $ty($g.g)
        via 1 $xc $ty($g.g)
        lappend track($g) [list $xc $ty($g.g)]
        set x [expr {$xc + $l / 2.0 + 0.29 + 0.8}]
        if {$rail eq ""} {lset wells end [list $wn [lindex $wells end 1] [expr {$x - 0.8}]]}
    }
    # tap strips under the row (over it, flipped), on first metal
    if {$rail ne ""} {
        set wells [list [list $rail [expr {$x0 - 0.2}] [expr {$x - 0.5}]]]
        lappend track($rail.rail) [list $x0 $yt]
    }
    foreach wl $wells {
        lassign $wl n xl xr
        if {$rail eq ""} {
            set xl [expr {$xl + 0.1}]
            set xr [expr {$xr - 0.1}]
            rect nwell [expr $xl-0.4] [expr $yb-0.2] [expr $xr+0.4] [expr $yb+$h-0.2]
        }
        rect ${tap}diff $xl [expr $yt-0.25] $xr [expr $yt+0.25]
        rect ${tap}diffcont [expr $xl+0.2] [expr $yt-0.085] [expr $xr-0.2] [expr $yt+0.085]
        rect locali [expr $xl+0.1] [expr $yt-0.17] [expr $xr-0.1] [expr $yt+0.17]
        rect viali [expr $xl+0.2] [expr $yt-0.085] [expr $xr-0.2] [expr $yt+0.085]
        rect metal1 [expr $xl+0.1] [expr $yt-0.17] [expr $xr-0.1] [expr $yt+0.17]
    }
    return [list [expr {$yb + $h}] [expr {$x - 0.8}]]
}

# units: {type w l}
set nm {nfet_01v8 1 2}
set ns {nfet_01v8 1 8}
set pr {pfet_01v8_lvt 0.42 8}
set pl {pfet_01v8_lvt 2 4}
set pc {pfet_01v8_lvt 4 8}
# the generator draws 0.588 as 0.59, on the 5 nm grid (0.3 %, inside LVS's 1 %)
set pt {pfet_01v8_lvt 0.588 20}
set pi {pfet_01v8_lvt 1 0.35}
set ni {nfet_01v8 0.5 0.15}

# a unit for each letter of a pattern; map: letter -> {unit gate left right}
proc units {pattern map} {
    set d {}
    foreach c [split $pattern ""] {lappend d [concat {*}[dict get $map $c]]}
    return $d
}

# sinks of the slew bank in one row, common-centroid: 8 diodes D, 8 sinks on out_n N, 9 units
# feeding the cap's diode Q, 3 units of the top clamp K. the bank's pmos side is in two rows of
# its own: the 6 references with the ps diodes they mirror (p2), the cap beside its diode (p1)
set n2 [units QDNQDNKQDNQDNQKNDQNDQKNDQNDQ [dict create \
    D [list $ns nd vss nd] N [list $ns nd vss out_n] Q [list $ns nd vss pq] K [list $ns nd vss tc]]]
# the control inverters' nmos, out of the rows round top; then 1 uA units from ib, symmetric
# about their middle: 10 diodes B, tail T, pmos rails H and S, the replica's sinks R, the
# common-mode loop's tail C
set n1 [concat [list [concat $ni acq vss acqb] [concat $ni park vss parkb] \
    [concat $ni parkb vss parkh]] [units BTBHBRBTBSTCBTBRBHBTB [dict create \
    B [list $nm ib vss ib] T [list $nm ib vss tail] H [list $nm ib vss ph] \
    R [list $nm ib vss vblp] S [list $nm ib vss ps] C [list $nm ib vss ctail]]]]
# the gain stage's nodes (x, xb, vx, si, so) carry each pulse: their units sit at the ends of
# the rows next to the columns, to keep their tracks short
# the common-mode pair, then the pair abba
set n3 [list {nfet_01v8_lvt 8 4 cm cd ctail} {nfet_01v8_lvt 8 4 vx ctail pg} \
    {nfet_01v8 8 1 si xb tail} {nfet_01v8 8 1 so x tail} {nfet_01v8 8 1 so tail x} \
    {nfet_01v8 8 1 si tail xb}]
# the park switch, the replica's two units and the follower beside them
set n4 [list {nfet_01v8 2 0.15 parkh vblp out} {nfet_01v8_lvt 5 0.5 vx vblp vx} \
    {nfet_01v8_lvt 5 0.5 vx vx vblp} {nfet_01v8_lvt 2 0.5 x out_n top}]
# the cap's diode, then top's devices side by side (the cap, the clamp, the acq switch and its
# source)
set p1 [list [concat $pt pq pq vdd] [concat $pt pq vdd top] {pfet_01v8_lvt 0.42 0.5 out top tc} \
    {pfet_01v8 0.42 0.5 acqb top ta} [concat $pl ph ta vdd]]
# 2/4 units: diodes P and the replica's sources R, then the loads A and B common-centroid,
# abba baab, with the trimmed loads a and b in their middle
set p3 {}
set map [dict create P [list $pl ph vdd ph] A [list $pl ph vdd xb] B [list $pl ph vdd x] \
    a [list $pl pg vdd xb] b [list $pl pg vdd x] R [list $pl ph vdd vx]]
set k 0
foreach d [units PRPRPRPRABBAabBAAB $map] {
    # the loads' right half mirrored
    if {$k >= 13} {lassign $d t w l g s dr; set d [list $t $w $l $g $dr $s]}
    lappend p3 $d
    incr k
}
# the common-mode loop's load, then the level shifters' sources abbaabba
set p4 [concat [list [concat $pc cd vdd cd] [concat $pc cd vdd pg]] \
    [units IOOIIOOI [dict create I [list $pc ph vdd si] O [list $pc ph vdd so]]]]
# the control inverters' pmos; then the pmos rail of 50 nA units: 20 diodes S, the slew bank's
# 6 references D spread symmetrically
set p2 [concat [list [concat $pi acq vdd acqb] [concat $pi park vdd parkb] \
    [concat $pi parkb vdd parkh]] [units SSDSSSSDSSSDSSDSSSDSSSSDSS [dict create \
    S [list $pr ps vdd ps] D [list $pr ps vdd nd]]]]
# level shifters, 8/4 units abbaabba, each run of units in a well on its source
set p5 {}
set k 0
foreach c [split ABBAABBA ""] {
    if {$c eq "A"} {set d {pfet_01v8_lvt 8 4 in si vss si}} else {set d {pfet_01v8_lvt 8 4 out so vss so}}
    if {$k >= 4} {lassign $d t w l g s dr wn; set d [list $t $w $l $g $dr $s $wn]}
    lappend p5 $d
    incr k
}

# short rows end at the columns' left; the two long rows start at the left and run under them
set c0 [expr {max([width $n1], [width $n3], [width $p1], [width $p3], [width $p4], [width $p5]) + 2.5}]
proc right {devices} {global c0; return [expr {$c0 - 1.5 - [width $devices]}]}
# x of the left end of a row's device i, from the row's start
proc at {devices i} {
    if {$i == 0} {return 0}
    return [expr {[width [lrange $devices 0 [expr {$i - 1}]]] + 0.8}]
}

set y 0.5
lassign [row 0.5 $y psub vss 0 $n2 {nd out_n pq tc} {nd}] y xn2
set yn2 $y
lassign [row [right $n1] $y psub vss 0 $n1 {acqb parkb parkh ib tail ph vblp ps ctail} \
    {acq park parkb ib}] y
set yn3 $y
lassign [row [right $n3] $y psub vss 0 $n3 {cd pg ctail xb tail x} {si cm so vx}] y
# the follower's drain (its right end) straight under the clamp's (its left end)
set xp1 [right $p1]
set xf [expr {$xp1 + [at $p1 2] + 0.145}]
set xn4 [expr {$xf - [at $n4 3] - 0.5 - 0.435}]
lassign [row $xn4 $y psub vss 1 $n4 {out vblp out_n vx top} {vx parkh x}] y
set nwell_bottom [expr {$y + 0.2}]
set y [expr {$y + 1.0}]
set yp1 $y
lassign [row $xp1 $y nsub vdd 0 $p1 {pq tc ta top} {pq out acqb ph}] y
rect nwell [expr $xp1-0.5] $nwell_bottom [expr $c0-0.5] [expr $y-0.2]
set yp3 $y
# an empty level between x and vx
lassign [row [right $p3] $y nsub vdd 0 $p3 {xb ph x - vx} {ph pg}] y
rect nwell [expr [right $p3]-0.5] [expr $yp3-0.2] [expr $c0-0.5] [expr $y-0.2]
set yp4 $y
lassign [row [right $p4] $y nsub vdd 0 $p4 {si cd so pg} {ph cd}] y
rect nwell [expr [right $p4]-0.5] [expr $yp4-0.2] [expr $c0-0.5] [expr $y-0.2]
# the level shifters in their wells next to their sources, then the long row
set y [expr {$y + 1.5}]
lassign [row [right $p5] $y nsub "" 0 $p5 {so vss si} {in out}] y
set y [expr {$y + 1.5}]
set yp2 $y
lassign [row 0.5 $y nsub vdd 0 $p2 {acqb parkb parkh ps nd} {acq park parkb ps}] y xp2
rect nwell 0 [expr $yp2-0.2] [expr $xp2+1.0] [expr $y-0.2]
set ytop $y

# top: the three drains in the cap's row on one short track next to them, and the follower's
# drain straight up to it on third metal, over the other tracks of the two rows; no column
set xs {}
foreach p $track(top) {lappend xs [lindex $p 0]}
set ys [lsort -real -unique [lmap p $track(top) {lindex $p 1}]]
lassign $ys yf yc
rect metal2 [expr [tcl::mathfunc::min {*}$xs]-0.16] [expr $yc-0.16] \
    [expr [tcl::mathfunc::max {*}$xs]+0.16] [expr $yc+0.16]
via 2 $xf $yf
via 2 $xf $yc
rect metal3 [expr $xf-0.15] $yf [expr $xf+0.15] $yc
# ta: the acq source to its switch, in the same row
set xs [lmap p $track(ta) {lindex $p 0}]
set yt [lindex $track(ta) 0 1]
rect metal2 [expr [tcl::mathfunc::min {*}$xs]-0.16] [expr $yt-0.16] \
    [expr [tcl::mathfunc::max {*}$xs]+0.16] [expr $yt+0.16]

# columns on third metal: each net's tracks run to its column; the gain stage's first, the two
# sides of each pair kept apart
set nets {x tail xb ctail si cm so vx pg cd ph in out out_n vblp pq tc nd ps ib acqb acq park \
    parkb parkh vdd vss}
set k 0
foreach n $nets {
    set cx($n) [expr {$c0 + 1.2 * $k}]
    incr k
}
set cend [expr {$cx(vss) + 1.5}]
foreach n $nets {
    set ys {}
    foreach key [list $n $n.rail] {
        if {![info exists track($key)]} continue
        set byrow {}
        foreach p $track($key) {dict lappend byrow [lindex $p 1] [lindex $p 0]}
        dict for {yt xs} $byrow {
            set xl [tcl::mathfunc::min $cx($n) {*}$xs]
            set xr [tcl::mathfunc::max $cx($n) {*}$xs]
            if {$key eq $n} {
                rect metal2 [expr $xl-0.16] [expr $yt-0.16] [expr $xr+0.16] [expr $yt+0.16]
            } else {
                rect metal1 $xl [expr $yt-0.17] [expr $xr+0.16] [expr $yt+0.17]
                via 1 $cx($n) $yt
            }
            via 2 $cx($n) $yt
            lappend ys $yt
        }
    }
    set colys($n) $ys
}

# passives right of the columns, over the long sink row, each joined on fourth metal below
# itself to its column. the mims' runs lie lowest, the further right a mim the lower
set ylow [expr {$yn2 + 1.5}]
set runs 0
# a run: fourth metal from x, ytop (0: none) down to level yr (default the next mims' level),
# then left to the column
proc run4 {n x ytop {yr ""}} {
    global cx colys ylow runs
    if {$yr eq ""} {
        set yr [expr {$ylow + 1.0 * $runs}]
        incr runs
    }
    rect metal4 [expr $x-0.25] [expr $yr-0.25] [expr $x+0.25] [expr max($ytop, $yr+0.25)]
    rect metal4 [expr $cx($n)-0.25] [expr $yr-0.25] $x [expr $yr+0.25]
    via 3 $cx($n) $yr
    lappend colys($n) $yr
    return $yr
}

# mim arrays of four units, left pair mirrored so that the top plates meet in the middle;
# bottom plates on one third-metal sheet, slotted under the top plates' strip (as in
# ec_blh_gm). the top plates' strip and the left bottom plate's own strip run down to the
# runs on fourth metal
proc mim {w x0 y0 top bottom} {
    global mimdef
    set px [expr {$w + 3.5}]
    set py [expr {$w + 1.5}]
    set hx [expr {$w / 2.0 + 0.93}]
    set hy [expr {$w / 2.0 + 0.2}]
    if {![info exists mimdef($w)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp w $w l $w
        set mimdef($w) [instance list celldef tmp]
        select cell tmp
        delete
    }
    # centre of the lower left unit
    set xm [expr {$x0 + $hx}]
    set ym [expr {$y0 + $hy}]
    foreach {dx dy o} [list 0 0 h $px 0 0 0 $py h $px $py 0] {
        getcell $mimdef($w) $o child 0 0 parent [u [expr $xm + $dx]] [u [expr $ym + $dy]]
    }
    set xmid [expr {$xm + $px / 2.0}]
    rect metal3 [expr $xm-$hx] [expr $ym-$hy] [expr $xm+$px+$hx] [expr $ym+$py+$hy+0.4]
    box [u [expr $xmid-0.75]] [u [expr $ym-$hy+0.75]] [u [expr $xmid+0.75]] [u [expr $ym+$py+$hy+0.4]]
    erase metal3
    rect metal4 [expr $xmid-1.7] [expr $ym-$hy+1.05] [expr $xmid+1.7] [expr $ym+$py+$hy-1.65]
    run4 $top $xmid [expr {$ym - $hy + 1.05}]
    set xb [expr {$xm - $hx + 0.27}]
    run4 $bottom $xb [expr {$ym - $w / 2.0}]
    return [expr {$xm + $px + $hx}]
}

# resistors: 72 segments of 50 um side by side, joined in series by first metal at their heads:
# xrs1 (32 segments) from cm to xb, xrx1 (4) from xb to vx, xrx2 (4) from vx to x, xrs2 (32)
# from x to cm; neighbouring ends of one net share one joint
set lseg 50.0
set nseg 72
set pitch 0.83
proc resistors {x0 y0} {
    global lseg nseg pitch
    set xr [expr {$x0 + 0.64 + ($nseg - 1) / 2.0 * $pitch}]
    set yr [expr {$y0 + $lseg / 2.0 + 2.3}]
    device res_high_po_0p35 $xr $yr 0 w 0.35 l $lseg nx $nseg guard 0
    set ytop [expr {$yr + $lseg / 2.0 + 1.0}]
    set ybot [expr {$yr - $lseg / 2.0 - 1.0}]
    proc xseg {i} [list expr "$x0 + 0.64 + \$i * $pitch"]
    foreach {a b} {0 31 32 35 36 39 40 71} {
        for {set j $a} {$j < $b} {incr j} {
            set yh [expr {($j - $a) % 2 == 0 ? $ytop : $ybot}]
            rect metal1 [expr [xseg $j]-0.125] [expr $yh-0.5] [expr [xseg [expr $j+1]]+0.125] [expr $yh+0.5]
        }
    }
    foreach {a b} {31 32 35 36 39 40} {
        rect metal1 [expr [xseg $a]-0.125] [expr $ybot-0.5] [expr [xseg $b]+0.125] [expr $ybot+0.5]
    }
    set terms {}
    foreach {n a b} {cm 0 0 xb 31 32 vx 35 36 x 39 40 cm 71 71} {
        lappend terms [list $n [expr {([xseg $a] + [xseg $b]) / 2.0}] $ybot]
    }
    return [list $terms [expr {$x0 + 1.28 + ($nseg - 1) * $pitch}]]
}

set xres [expr {$cend + 2.0}]
set ypass [expr {$ylow + 9.5}]
# places first, to give the runs from the right
set xcl [expr {$xres + 1.28 + ($nseg - 1) * $pitch + 3.0}]
set xcpg [expr {$xcl + 2 * (24.5 / 2.0 + 0.93) + 24.5 + 3.5 + 3.0}]
mim 11 $xcpg $ypass pg vdd
mim 24.5 $xcl $ypass out vss
# the resistors' ends are the gain stage's nodes: the array stands at the pair's height, its
# runs just under it (2 um apart, as they run side by side), so that their columns reach no
# lower than the pair's row
set yres [expr {$yn3 + 10.0}]
lassign [resistors $xres $yres] terms
set k 0
foreach t $terms {
    lassign $t n xt yt
    set yr [run4 $n $xt 0 [expr {$yres - 0.8 - 2.0 * $k}]]
    rect metal1 [expr $xt-0.125] [expr $yr-0.16] [expr $xt+0.125] $yt
    stack $xt $yr
    incr k
}

# the columns themselves, and the ports
foreach n $nets {
    set lo [tcl::mathfunc::min {*}$colys($n)]
    set hi [tcl::mathfunc::max {*}$colys($n)]
    rect metal3 [expr $cx($n)-0.21] [expr $lo-0.5] [expr $cx($n)+0.21] [expr $hi+0.5]
}
# every column labelled with its net, the ports made ports
foreach n $nets {
    set yl [tcl::mathfunc::max {*}$colys($n)]
    box [u [expr $cx($n)-0.21]] [u [expr $yl-0.25]] [u [expr $cx($n)+0.21]] [u [expr $yl+0.25]]
    label $n c metal3
    if {$n in {in out out_n vblp acq park ib vdd vss}} {port make}
}

select top cell
file mkdir build/layout
gds write build/layout/ec_blh_buffer.gds
quit -noprompt
