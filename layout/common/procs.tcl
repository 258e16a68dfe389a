# Procedures shared by the layout scripts under layout/: microns to Magic's internal units,
# painted rectangles, via stacks, and one generated kit device per size placed by its origin.
# Sourced by each script after it has loaded its cell; draws nothing by itself.

# microns to internal units of 5 nm
proc u {x} {return [expr {int(round($x * 200))}]}
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {kind x y} {
    switch $kind {
        1 {rect metal1 [expr $x-0.16] [expr $y-0.16] [expr $x+0.16] [expr $y+0.16]
           rect metal2 [expr $x-0.16] [expr $y-0.16] [expr $x+0.16] [expr $y+0.16]
           rect via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]}
        2 {rect metal2 [expr $x-0.22] [expr $y-0.22] [expr $x+0.22] [expr $y+0.22]
           rect metal3 [expr $x-0.22] [expr $y-0.22] [expr $x+0.22] [expr $y+0.22]
           rect via2 [expr $x-0.14] [expr $y-0.14] [expr $x+0.14] [expr $y+0.14]}
        3 {rect metal3 [expr $x-0.25] [expr $y-0.25] [expr $x+0.25] [expr $y+0.25]
           rect metal4 [expr $x-0.25] [expr $y-0.25] [expr $x+0.25] [expr $y+0.25]
           rect via3 [expr $x-0.16] [expr $y-0.16] [expr $x+0.16] [expr $y+0.16]}
    }
}
proc stack {x y} {via 1 $x $y; via 2 $x $y; via 3 $x $y}

# one generated cell for each device size, placed by its origin
proc device {type x y orient args} {
    global defs
    set key "$type $args"
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type tmp {*}$args
        set defs($key) [instance list celldef tmp]
        select cell tmp
        delete
    }
    getcell $defs($key) $orient child 0 0 parent [u $x] [u $y]
}
