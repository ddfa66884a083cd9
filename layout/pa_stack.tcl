# SIZES
# Lengths in um. A cap is the schematic's w (= l) of one equivalent square,
# a feed the schematic's l of its res_high_po_0p35.
set size [dict create]
dict set size m1_l 0.25
dict set size m1_nf 200
dict set size m2_l 0.15
dict set size m2_nf 400
dict set size m3_l 0.15
dict set size m3_nf 300
dict set size m4_l 0.15
dict set size m4_nf 300
dict set size finger 4          ;# kept for the 1:50 replica
dict set size c2 40.0           ;# 3.2 pF, as two halves of two 20 um units
dict set size c3 15.8           ;# 0.5 pF, room up to 18.5 um
dict set size c4 9.75           ;# 0.19 pF, room up to 14 um
dict set size rf1 2
dict set size rf2 2
dict set size rf3 9
dict set size rf4 9
dict set size pitch 16.8        ;# wells 6.4 um apart, dnwell.3 asks 6.3
dict set size well 5.2          ;# deep n-well margin, its n-well ring 1.2 um clear of the tap ring
dict set size strap 5.9         ;# RSTRAP length, 2.5 mohm at 111.8 um wide
dict set size route 4.0         ;# RF gate current within metal2's 6.1 mA/um rms
dict set size reach 1.6         ;# top of each strip's via stack over its half
dict set size lift 2.75         ;# inner edge of the gate rails
dict with size {}

snap internal
file mkdir build/layout

proc um {value} {return [format %.3fum $value]}

proc at {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

proc tag {text layer x y} {
    at $x $y $x $y
    label $text c $layer
}

# One generator call in a cell of its own, placed with its origin at x, y
proc device {cell type params x y} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    load pa_stack -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

load pa_stack -silent

# STACK
# Each fet is one generator row. Even diffusion strips are drains, taken up
# over the upper half; odd strips are sources, over the lower half. Each
# strip rises alone through stacked vias, so no strap runs along the gate
# fingers, and metal4 plates join a drain half to the next source half: the
# current runs vertically through plates as wide as the rows. A strip carries
# at most 0.5 mA DC (M1), within metal1's 2.8 mA/um and its three via1 cuts
# of 0.29 mA.
set half {}
foreach k {1 2 3 4} {
    set l [set m${k}_l]
    set nf [set m${k}_nf]
    set y [expr {($k - 1) * $pitch}]
    set wide [expr {ceil(200 * (max($l, 0.185) / 2 + 0.29)) / 100.0}]
    set step [expr {$wide - 0.29}]
    set h [expr {$nf * $step / 2}]
    set guard [expr {$h - $step / 2 + $wide / 2 + 0.425}]
    dict set half $k $h
    device pa_stack_m$k sky130_fd_pr__nfet_01v8 \
        [list w $finger l $l nf $nf guard 1 glc 1 grc 1 gtc 1 gbc 1] 0 $y

    # Diffusion strips
    # M1's sources stop on metal3, where the s1 plate takes them.
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {-$h + $j * $step}]
        set side [expr {$j % 2 == 0 ? 1 : -1}]
        set low [expr {min($y + $side * 0.3, $y + $side * ($reach - 0.1))}]
        set high [expr {max($y + $side * 0.3, $y + $side * ($reach - 0.1))}]
        via via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        rect m2 [expr {$x - 0.14}] [expr {$low - 0.05}] [expr {$x + 0.14}] [expr {$high + 0.05}]
        via via2 [expr {$x - 0.14}] [expr {$low + 0.05}] [expr {$x + 0.14}] [expr {$high - 0.05}]
        rect m3 [expr {$x - 0.21}] $low [expr {$x + 0.21}] $high
        if {$k > 1 || $side == 1} {
            via via3 [expr {$x - 0.16}] [expr {$low + 0.05}] [expr {$x + 0.16}] [expr {$high - 0.05}]
        }
    }

    # Gate rows, joined at both ends
    # The generator contacts odd fingers at the top and even ones at the
    # bottom. Each contact rises alone to its rail, which runs 0.75 um clear
    # of the drain and source metal; a metal1 strip along the contacts would
    # lie 0.16 um from every strip end.
    foreach side {1 -1} {
        set inner [expr {$y + $side * 2.16}]
        set near [expr {$y + $side * $lift}]
        set far [expr {$y + $side * ($lift + 1.69)}]
        set cut [expr {$near + $side * 0.05}]
        set top [expr {$near + $side * 0.31}]
        for {set i [expr {$side == 1 ? 1 : 0}]} {$i < $nf} {incr i 2} {
            set x [expr {-$h + ($i + 0.5) * $step}]
            rect m1 [expr {$x - 0.13}] [expr {min($inner, $top)}] [expr {$x + 0.13}] [expr {max($inner, $top)}]
            via via1 [expr {$x - 0.13}] [expr {min($cut, $top)}] [expr {$x + 0.13}] [expr {max($cut, $top)}]
        }
        rect m2 [expr {-$h - 1.9}] [expr {min($near, $far)}] [expr {$h + 1.9}] [expr {max($near, $far)}]
        rect m2 [expr {$side * ($h + 0.6)}] [expr {$y - $lift - 1.69}] [expr {$side * ($h + 1.9)}] [expr {$y + $lift + 1.69}]
    }

    # Wells
    set left [expr {-$h - $well}]
    at $left [expr {$y - $well}] [expr {$h + $well}] [expr {$y + $well}]
    sky130::deep_nwell_draw

    # Well ties
    # The p-well ring and the deep n-well ring each get metal1 on their left
    # side, so each well keeps a net of its own through a metal1 resistor.
    via mcon [expr {-$guard - 0.085}] [expr {$y - 2.3}] [expr {-$guard + 0.085}] [expr {$y + 2.3}]
    via mcon [expr {$left - 0.115}] [expr {$y - 2.3}] [expr {$left + 0.055}] [expr {$y + 2.3}]
    rect m1 [expr {-$h - 3.4}] [expr {$y - 1.6}] [expr {-$guard}] [expr {$y - 0.4}]
    rect rm1 [expr {-$h - 2.6}] [expr {$y - 1.6}] [expr {-$h - 1.0}] [expr {$y - 0.4}]
    via via1 [expr {-$h - 3.4}] [expr {$y - 1.6}] [expr {-$h - 2.8}] [expr {$y - 0.4}]
    via via2 [expr {-$h - 3.4}] [expr {$y - 1.55}] [expr {-$h - 2.8}] [expr {$y - 0.45}]
    if {$k == 1} {
        rect m1 [expr {$left - 6}] [expr {$y + 0.4}] $left [expr {$y + 1.6}]
        rect rm1 [expr {$left - 4}] [expr {$y + 0.4}] [expr {$left - 2.4}] [expr {$y + 1.6}]
        rect m1 [expr {$left - 8}] [expr {$y - 1}] [expr {$left - 6}] [expr {$y + 3}]
        tag vpa m1 [expr {$left - 7}] [expr {$y + 1}]
    } else {
        rect m1 $left [expr {$y + 0.4}] [expr {-$guard}] [expr {$y + 1.6}]
        rect rm1 [expr {-$h - 3.6}] [expr {$y + 0.4}] [expr {-$h - 2.0}] [expr {$y + 1.6}]
    }
    tag pw$k m1 [expr {-$h - 0.8}] [expr {$y - 1.0}]
    tag dnw$k m1 [expr {$k == 1 ? $left - 1.0 : $left + 0.8}] [expr {$y + 1.0}]
}

# PLATES
# s1 under M1 runs down into the strap; n1..n3 join each drain half to the
# source half above; d4 runs up into the pad route. The upper plates are
# metal4 alone, since metal3 over the metal2 gate rails gave each device 76 to
# 108 fF of wiring Cgd.
set h1 [dict get $half 1]
set bottom [expr {-$strap - 2.1}]
rect m3 [expr {-$h1 - 3.6}] $bottom [expr {$h1 + 0.2}] -0.2
rect rm3 [expr {-$h1 - 3.6}] $bottom [expr {$h1 + 0.2}] -2.1
tag s1 m3 0 -1.95

# Well ties of the upper rows
foreach k {2 3 4} {
    set h [dict get $half $k]
    set y [expr {($k - 1) * $pitch}]
    via via3 [expr {-$h - 3.4}] [expr {$y - 1.55}] [expr {-$h - 2.8}] [expr {$y - 0.45}]
    rect m4 [expr {-$h - 3.6}] [expr {$y - 1.6}] [expr {-$h - 0.2}] [expr {$y - 0.4}]
}

# Crossings
# Each plate is as wide as the row below up to the middle of the gap and as
# wide as the row above from there, so no metal4 lies over the end rails.
foreach k {1 2 3} {
    set below [dict get $half $k]
    set above [dict get $half [expr {$k + 1}]]
    set y [expr {($k - 1) * $pitch}]
    set middle [expr {$y + $pitch / 2}]
    rect m4 [expr {-$below - 0.2}] [expr {$y + 0.2}] [expr {$below + 0.2}] $middle
    rect m4 [expr {-$above - 0.2}] $middle [expr {$above + 0.2}] [expr {$y + $pitch - 0.2}]
    tag n$k m4 0 $middle
}
set h4 [dict get $half 4]
set y4 [expr {3 * $pitch}]
rect m4 [expr {-$h4 - 0.2}] [expr {$y4 + 0.2}] [expr {$h4 + 0.2}] [expr {$y4 + 7}]
rect m3 [expr {-$h4 - 0.2}] [expr {$y4 + 5.6}] [expr {$h4 + 0.2}] [expr {$y4 + 10}]
via via3 [expr {-$h4}] [expr {$y4 + 5.75}] $h4 [expr {$y4 + 6.75}]
rect rm3 [expr {-$h4 - 0.2}] [expr {$y4 + 7}] [expr {$h4 + 0.2}] [expr {$y4 + 10}]
tag d4 m4 0 [expr {$y4 + 3}]

# Output bar
rect m3 [expr {-$h4 - 0.2}] [expr {$y4 + 10}] [expr {$h4 + 0.2}] [expr {$y4 + 14}]
rect m4 [expr {-$h4 - 0.2}] [expr {$y4 + 10}] [expr {$h4 + 0.2}] [expr {$y4 + 14}]
rect m5 [expr {-$h4 - 0.2}] [expr {$y4 + 10}] [expr {$h4 + 0.2}] [expr {$y4 + 14}]
via via3 [expr {-$h4}] [expr {$y4 + 11.5}] $h4 [expr {$y4 + 13.5}]
via via4 [expr {-$h4}] [expr {$y4 + 11.5}] $h4 [expr {$y4 + 13.5}]
tag out m3 0 [expr {$y4 + 10.5}]

# GROUND
# The vss bar carries the substrate tap, the strap's far end and the caps'
# bottom plates. Each bar takes the whole stack current along its length on
# metal3 to metal5, so the level above may tap it anywhere. source_sense is a
# Kelvin tap at the middle of M1's source half, brought out on metal4 over
# the strap.
set vss_top [expr {$bottom}]
set vss_low [expr {$bottom - 6}]
set west -141
set east 148
rect m3 $west $vss_low $east $vss_top
tag vss m3 0 [expr {$vss_low + 0.5}]
at [expr {$west + 2}] [expr {$vss_low + 1.35}] [expr {$east - 2}] [expr {$vss_low + 1.65}]
sky130::subconn_draw
via mcon [expr {$west + 2}] [expr {$vss_low + 1.415}] [expr {$east - 2}] [expr {$vss_low + 1.585}]
via via1 [expr {$west + 2}] [expr {$vss_low + 1.37}] [expr {$east - 2}] [expr {$vss_low + 1.63}]
via via2 [expr {$west + 2}] [expr {$vss_low + 1.36}] [expr {$east - 2}] [expr {$vss_low + 1.64}]
rect m5 $west $vss_low $east $vss_top
foreach {x1 x2} [list $west -3 3 $east] {
    rect m4 $x1 $vss_low $x2 $vss_top
    via via3 [expr {$x1 + 1}] [expr {$vss_low + 2.1}] [expr {$x2 - 1}] [expr {$vss_top - 0.3}]
    via via4 [expr {$x1 + 1}] [expr {$vss_low + 2.1}] [expr {$x2 - 1}] [expr {$vss_top - 0.3}]
}
via via3 -0.5 -1.3 0.5 -0.8
rect m4 -0.5 [expr {$vss_low - 4}] 0.5 -0.8
# The sense resistor keeps the schematic's 6 um, so it ends inside the bar.
rect rm4 -0.5 [expr {$bottom - 5}] 0.5 [expr {$bottom + 1}]
rect m4 -2 [expr {$vss_low - 6}] 2 [expr {$vss_low - 4}]
tag source_sense m4 0 [expr {$vss_low - 5}]

# INPUT
# g1 leaves on metal2 to the right, through the input route to the in pin.
set g1_end [expr {$h1 + 1.9}]
rect m2 $g1_end [expr {-$route / 2}] 94 [expr {$route / 2}]
rect rm2 94 [expr {-$route / 2}] 98 [expr {$route / 2}]
rect m2 98 [expr {-$route / 2}] 102 [expr {$route / 2}]
tag g1 m2 [expr {$g1_end + 2}] 0
tag in m2 100 0

# GATE FEEDS
# Each feed stands in a column of its own with one contact landing on its
# gate route: below the route's lower edge (side -1) or above its upper
# edge (side 1).
proc feed {k l x edge side} {
    set y [expr {$edge - $side * (0.94 - $l / 2 - 2.05)}]
    device pa_stack_rf$k sky130_fd_pr__res_high_po_0p35 [list l $l] $x $y
    set near [expr {$edge - $side * 0.05}]
    set far [expr {$edge - $side * 0.85}]
    via via1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]
    set pad [expr {$y + $side * ($l / 2 + 1)}]
    rect m1 [expr {$x - 0.125}] [expr {$pad - 0.5}] [expr {$x + 0.125}] [expr {$pad + 0.5}]
    tag vb$k m1 $x $pad
}
feed 1 $rf1 86 [expr {$route / 2}] 1

# GATE CAPACITORS
# A cap is drawn as an nx by ny array of equal square units, anchored at one
# corner of its slot, so a new size only moves its far edges. The kit's
# generator joins the top plates of a column; the columns are joined on
# metal5 over one row.
proc mim {cell unit nx ny anchor_x anchor_y east} {
    set fit [expr {$unit + 1.86}]
    set span [expr {$nx * $fit + ($nx - 1) * 1.2}]
    set tall [expr {$ny * ($unit + 0.4) + ($ny - 1) * 1.2}]
    set x [expr {$east ? $anchor_x + $span / 2 : $anchor_x - $span / 2}]
    set y [expr {$anchor_y + $tall / 2}]
    device $cell sky130_fd_pr__cap_mim_m3_1 \
        [list w $unit l $unit nx $nx ny $ny tconnect 1 bconnect 1] $x $y
    set columns {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend columns [expr {$x + ($i - ($nx - 1) / 2.0) * ($fit + 1.2) - 0.73}]
    }
    set rows {}
    for {set i 0} {$i < $ny} {incr i} {
        lappend rows [expr {$y + ($i - ($ny - 1) / 2.0) * ($unit + 1.6)}]
    }
    return [list [expr {$x - $span / 2}] $anchor_y [expr {$x + $span / 2}] \
        [expr {$anchor_y + $tall}] $columns $rows]
}

proc tops {columns row x1 x2} {
    rect m5 $x1 [expr {$row - 0.9}] $x2 [expr {$row + 0.9}]
    foreach column $columns {
        via via4 [expr {$column - 1.5}] [expr {$row - 0.59}] [expr {$column + 1.5}] [expr {$row + 0.59}]
    }
}

# C2 is split into two halves of two units, one at each end of M2's row, so
# that no finger is fed through more than half the rail.
set h2 [dict get $half 2]
set g2_low [expr {$pitch + $lift}]
set g2_high [expr {$pitch + $lift + 1.69}]

# West half: one column anchored at its lower right corner 20 um left of M2's
# row, with its feed and gate landing in the lane between.
proc c2_west {unit x floor row_end low high} {
    lassign [mim pa_stack_c2w $unit 1 2 $x [expr {$floor + 2}] 0] x1 y1 x2 y2 columns rows
    rect m3 $x1 $floor $x2 $y2
    rect m2 [expr {$x + 0.5}] $low $row_end $high
    via via2 [expr {$x + 0.5}] $low [expr {$x + 4.5}] $high
    via via3 [expr {$x + 0.55}] [expr {$low + 0.05}] [expr {$x + 4.45}] [expr {$high - 0.05}]
    via via4 [expr {$x + 0.55}] $low [expr {$x + 4.45}] $high
    set row [lindex $rows 0]
    foreach candidate $rows {
        if {abs($candidate - $low) < abs($row - $low)} {set row $candidate}
    }
    rect m5 [expr {$x + 0.43}] [expr {min($row - 0.9, $low - 0.12)}] [expr {$x + 4.57}] [expr {max($row + 0.9, $high + 0.12)}]
    tops $columns $row [expr {[lindex $columns 0] - 1.7}] [expr {$x + 4.57}]
}
set c2_x [expr {-$h2 - 20}]
c2_west [expr {$c2 / 2}] $c2_x $vss_top [expr {-$h2 - 1.9}] $g2_low $g2_high
tag g2 m2 [expr {-$h2 - 4}] [expr {($g2_low + $g2_high) / 2}]
feed 2 $rf2 [expr {$c2_x + 7}] $g2_low -1

# East half: one row in the slot between the input route and C3, joined at
# the row's end through a via stack on the centre of the gate route.
proc c2_east {unit x floor row_end y route east} {
    lassign [mim pa_stack_c2e $unit 2 1 $x $floor 1] x1 y1 x2 y2 columns rows
    rect m3 $x1 $y1 $east $y2
    rect m2 $row_end [expr {$y - $route / 2}] 98.5 [expr {$y + $route / 2}]
    via via2 97 [expr {$y - 1.5}] 98.5 [expr {$y + 1.5}]
    via via3 97.05 [expr {$y - 1.45}] 98.45 [expr {$y + 1.45}]
    via via4 97.05 [expr {$y - 1.5}] 98.45 [expr {$y + 1.5}]
    set row [lindex $rows 0]
    rect m5 96.93 [expr {min($row - 0.9, $y - 1.62)}] 98.57 [expr {max($row + 0.9, $y + 1.62)}]
    tops $columns $row 96.93 [expr {[lindex $columns end] + 1.7}]
}
c2_east [expr {$c2 / 2}] 100 [expr {$route / 2 + 0.6}] [expr {$h2 + 1.9}] $pitch $route $east

# C3 and C4 sit right of the stack, anchored at their left edge clear of the
# n2 plate under M2's longer row, with the feeds in the lane between. C3 is
# centred on its gate row and C4 2 um above, so C3 can grow to 18.5 um over
# C2's east half and C4 to 14 um. RF3 stands above its gate route and RF4
# below, in separate columns, since M2's longer row reaches under RF3's column.
proc cap_right {k side center} {
    upvar #0 pitch pitch half half route route east east
    set y [expr {($k - 1) * $pitch}]
    set h [dict get $half $k]
    set tall [expr {$side + 0.4}]
    lassign [mim pa_stack_c$k $side 1 1 100 [expr {$y + $center - $tall / 2}] 1] x1 y1 x2 y2
    rect m2 [expr {$h + 1.9}] [expr {$y - $route / 2}] 98.5 [expr {$y + $route / 2}]
    via via2 97 [expr {$y - 1.5}] 98.5 [expr {$y + 1.5}]
    via via3 97.05 [expr {$y - 1.45}] 98.45 [expr {$y + 1.45}]
    rect m4 97 [expr {$y - 1.5}] [expr {$x1 + 1}] [expr {$y + 1.5}]
    rect m3 $x2 $y1 $east $y2
    tag g$k m2 [expr {$h + 4}] $y
}
cap_right 3 $c3 0
feed 3 $rf3 82 [expr {2 * $pitch + $route / 2}] 1
cap_right 4 $c4 2
feed 4 $rf4 89 [expr {3 * $pitch - $route / 2}] -1
rect m3 [expr {$east - 3}] $vss_low $east [expr {3 * $pitch + 10}]

# OUTPUT
gds write build/layout/pa_stack.gds
quit -noprompt
