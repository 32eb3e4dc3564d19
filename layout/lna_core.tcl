# lna_core: differential cascode pair drawn with the kit's sg13_lv_nmos generator
# run from the project root, writes build/layout/lna_core.gds

set input_finger 9
set cascode_finger 16
set cascode_count 8
set pitch 1.8
set strip 0.51
set track 1.2

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {cell x angle} {
    box values ${x}um 0um ${x}um 0um
    getcell $cell $angle child 0 0 parent ${x}um 0um
}

proc nmos {cell width fingers} {
    load $cell -silent
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $width l 0.13 nf $fingers guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
}

# device cells
nmos lna_core_unit $input_finger 2
nmos lna_core_cascode $cascode_finger $cascode_count

load lna_core -silent
units microns

# heights: poly contacts sit 0.14 to 0.30 beyond each diffusion edge
set unit_top [expr {$input_finger / 2.0}]
set cascode_top [expr {$cascode_finger / 2.0}]
set ring_y [expr {max($unit_top, $cascode_top) + 1.8}]

# track heights, p above the axis and n below
set cp_y [list 2.1 [expr {2.1 + $track}]]
set sp_y [list 0.3 [expr {0.3 + $track}]]
set sn_y [list [expr {-0.3 - $track}] -0.3]
set cn_y [list [expr {-2.1 - $track}] -2.1]

# input pair, two-finger units in common centroid with a dummy at each end
# the pattern turns A into B under a half turn about the origin, so the p and n
# halves get the same wiring
set pattern {d A B B A B A A B d}
set count [llength $pattern]
set half [expr {($count - 1) * $pitch / 2.0}]
set edge [expr {$half + 1.5}]
set pad_in [expr {$unit_top + 0.14}]
set pad_out [expr {$unit_top + 0.30}]
set bus_in [expr {$unit_top + 0.6}]
set bus_out [expr {$unit_top + 1.2}]

set xa {}
set xb {}
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$i * $pitch - $half}]
    place lna_core_unit $x 0
    switch [lindex $pattern $i] {
        d {
            # dummy: gate, source and drain on the ring
            if {$x < 0} {
                rect m1 -$edge -$pad_out [expr {$x + 0.66}] $pad_out
            } else {
                rect m1 [expr {$x - 0.66}] -$pad_out $edge $pad_out
            }
        }
        A {
            lappend xa $x
            rect m1 [expr {$x - 0.385}] -$pad_out [expr {$x + 0.385}] -$pad_in
            rect m1 [expr {$x - 0.385}] $pad_in [expr {$x + 0.385}] $bus_in
            foreach dx [list -$strip $strip] {
                rect via1 [expr {$x + $dx - 0.15}] [lindex $cp_y 0] [expr {$x + $dx + 0.15}] [lindex $cp_y 1]
            }
            rect via1 [expr {$x - 0.15}] [lindex $sp_y 0] [expr {$x + 0.15}] [lindex $sp_y 1]
        }
        B {
            lappend xb $x
            rect m1 [expr {$x - 0.385}] $pad_in [expr {$x + 0.385}] $pad_out
            rect m1 [expr {$x - 0.385}] -$bus_in [expr {$x + 0.385}] -$pad_in
            foreach dx [list -$strip $strip] {
                rect via1 [expr {$x + $dx - 0.15}] [lindex $cn_y 0] [expr {$x + $dx + 0.15}] [lindex $cn_y 1]
            }
            rect via1 [expr {$x - 0.15}] [lindex $sn_y 0] [expr {$x + 0.15}] [lindex $sn_y 1]
        }
    }
}
set a_first [lindex $xa 0]
set a_last [lindex $xa end]
set b_first [lindex $xb 0]
set b_last [lindex $xb end]

# gate buses
rect m1 [expr {$a_first - 0.385}] $bus_in [expr {$a_last + 0.385}] $bus_out
rect m1 [expr {$b_first - 0.385}] -$bus_out [expr {$b_last + 0.385}] -$bus_in

# source tracks
rect m2 [expr {$a_first - 0.15}] [lindex $sp_y 0] [expr {$a_last + 0.15}] [lindex $sp_y 1]
rect m2 [expr {$b_first - 0.15}] [lindex $sn_y 0] [expr {$b_last + 0.15}] [lindex $sn_y 1]

# cascodes beside the pair, the n one turned by a half turn
set diffusion [expr {$cascode_count * $strip / 2.0 + 0.15}]
set strap [expr {($cascode_count - 1) * $strip / 2.0 + 0.13}]
set cascode_x [expr {$edge + $diffusion + 1.07}]
place lna_core_cascode -$cascode_x 0
place lna_core_cascode $cascode_x 180

set strap_in [expr {$cascode_top + 0.14}]
set strap_out [expr {$cascode_top + 1.2}]
foreach side {-1 1} {
    set xc [expr {$side * $cascode_x}]
    for {set k 0} {$k <= $cascode_count} {incr k} {
        set x [expr {$xc + ($k - $cascode_count / 2.0) * $strip}]
        # even strips are drains, odd strips sources
        if {($k % 2 == 0) == ($side < 0)} {
            set y $cn_y
        } else {
            set y $cp_y
        }
        rect via1 [expr {$x - 0.15}] [lindex $y 0] [expr {$x + 0.15}] [lindex $y 1]
    }

    # gate straps over the poly contacts at both ends, the top one up to the bus
    rect m1 [expr {$xc - $strap}] $strap_in [expr {$xc + $strap}] $strap_out
    rect m1 [expr {$xc - $strap}] -$strap_out [expr {$xc + $strap}] -$strap_in
    rect via1 [expr {$xc - $strap + 0.45}] [expr {$strap_out - 0.5}] [expr {$xc + $strap - 0.45}] [expr {$strap_out - 0.1}]
    rect m2 [expr {$xc - $strap + 0.45}] [expr {$strap_out - 0.5}] [expr {$xc + $strap - 0.45}] [expr {$ring_y + 1.2}]
}

# drain tracks
set outer [expr {$cascode_x + $diffusion}]
set inner [expr {$cascode_x - $diffusion}]
rect m2 -$outer [lindex $cp_y 0] [expr {$a_last + 0.66}] [lindex $cp_y 1]
rect m2 [expr {$b_first - 0.66}] [lindex $cn_y 0] $outer [lindex $cn_y 1]
rect m2 -$outer [lindex $cn_y 0] -$inner [lindex $cn_y 1]
rect m2 $inner [lindex $cp_y 0] $outer [lindex $cp_y 1]

# cascode gate bus over the rings
set vcas_in [expr {$ring_y + 0.6}]
set vcas_out [expr {$ring_y + 1.2}]
rect m2 [expr {-$cascode_x - $strap + 0.45}] $vcas_in [expr {$cascode_x + $strap - 0.45}] $vcas_out

# substrate rings, one per group, sharing their sides
set ring_x [expr {$cascode_x + $diffusion + 1.07}]
foreach {x1 x2} [list -$ring_x -$edge -$edge $edge $edge $ring_x] {
    box values ${x1}um -${ring_y}um ${x2}um ${ring_y}um
    sg13g2::guard_ring_draw psc psd
}

# ports
pin gp m1 [expr {$a_first - 0.385}] $bus_in [expr {$a_first + 0.385}] $bus_out
pin gn m1 [expr {$b_last - 0.385}] -$bus_out [expr {$b_last + 0.385}] -$bus_in
pin sp m2 [expr {$a_first - 0.15}] [lindex $sp_y 0] [expr {$a_first + 0.15}] [lindex $sp_y 1]
pin sn m2 [expr {$b_last - 0.15}] [lindex $sn_y 0] [expr {$b_last + 0.15}] [lindex $sn_y 1]
pin dp m2 -$outer [lindex $cn_y 0] [expr {0.3 - $outer}] [lindex $cn_y 1]
pin dn m2 [expr {$outer - 0.3}] [lindex $cp_y 0] $outer [lindex $cp_y 1]
pin vcas m2 -0.5 $vcas_in 0.5 $vcas_out
pin vss m1 -0.5 [expr {-$ring_y - 0.08}] 0.5 [expr {0.08 - $ring_y}]

file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
