# the four switches of circuit/mixer_quad.spice in a 2x2 array
#
#   Ma (inp, lop, outp)   Md (inn, lon, outp)
#   Mc (inp, lon, outn)   Mb (inn, lop, outn)
#
# Mirror symmetry about both axes, broken only by the lo crossover in the centre,
# gives inp and inn the same gate and wiring to lop and lon, and outp and outn too.

units microns

file mkdir build/layout

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# device centres
set x 1.3
set y 3.0

# one switch from the generator, gate contact below, placed four times
load mixer_quad_switch -force
box values 0 0 0 0
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    {w 4 l 0.13 nf 2 m 1 guard 0 doports 0 conn_gates 1 topc 0 botc 1}]

# bottom row flipped so that every gate contact faces the centre channel
load mixer_quad_array -force
foreach {cx cy orient} [list -$x $y 0  $x $y 0  -$x -$y v  $x -$y v] {
    box values 0 0 0 0
    getcell mixer_quad_switch $orient child 0 0 parent $cx $cy
}
select top cell
flatten mixer_quad
load mixer_quad

# lo crossover: lop on metal1, lon on metal2 where they cross
# the straps cover the whole gate contact row, whose metal2 is notched between vias
set bar [expr {$x + 0.51}]
rect m2 -$bar 0.73 -0.25 1.02
rect m2 -0.55 0.40 -0.25 1.02
rect m1 -0.55 -0.15 -0.25 0.70
rect m2c -0.50 0.45 -0.30 0.65
rect m1 -0.55 -0.15 0.55 0.15
rect m1 0.25 -0.70 0.55 0.15
rect m2c 0.30 -0.65 0.50 -0.45
rect m2 0.25 -1.02 0.55 -0.40
rect m2 0.25 -1.02 $bar -0.73

rect m2 0.25 0.73 $bar 1.02
rect m2 0.25 -0.15 0.55 1.02
rect m2 -0.55 -0.15 0.55 0.15
rect m2 -0.55 -1.02 -0.25 0.15
rect m2 -$bar -1.02 -0.25 -0.73

# rf nodes: metal3 over the shared centre drains, stitched along their length
foreach cx [list -$x $x] {
    rect m3 [expr {$cx - 0.15}] -4.96 [expr {$cx + 0.15}] 4.96
    rect m3c [expr {$cx - 0.10}] 1.29 [expr {$cx + 0.10}] 4.90
    rect m3c [expr {$cx - 0.10}] -4.90 [expr {$cx + 0.10}] -1.29
}

# baseband straps over the outer drains
foreach {sign} {1 -1} {
    foreach cx [list -$x $x] {
        foreach dx {-0.51 0.51} {
            set col [expr {$cx + $dx}]
            rect m1 [expr {$col - 0.13}] [expr {$sign * 5.0}] [expr {$col + 0.13}] [expr {$sign * 5.3}]
        }
    }
    rect m1 -1.94 [expr {$sign * 5.23}] 1.94 [expr {$sign * 5.53}]
}

# substrate tie ring
box values 0 0 0 0
set ring [dict merge $sg13g2::ruleset [sg13g2::sg13_lv_nmos_defaults] \
    {plus_diff_type psd plus_contact_type psc sub_type psub}]
sg13g2::guard_ring 5.22 11.82 $ring

# ports
foreach {name layer px py} [list \
        inp m3 -$x 0  inn m3 $x 0  lop m1 -0.4 0.35  lon m2 0.4 0.35 \
        outp m1 0 5.38  outn m1 0 -5.38  vss m1 0 -5.91] {
    box values $px $py $px $py
    label $name c $layer
    port make
}

select top cell
cd build/layout
save mixer_quad
gds write mixer_quad.gds
quit -noprompt
