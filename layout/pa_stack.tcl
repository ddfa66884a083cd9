# SIZES
# Lengths in um. A MIM is nx by ny square units, a feed the schematic's l of
# its res_high_po_0p35, a MOS capacitor its finger count.
set size [dict create]
dict set size m1_l 0.25
dict set size m1_nf 200
dict set size m2_l 0.15
dict set size m2_nf 400
dict set size m3_l 0.15
dict set size m3_nf 400
dict set size m4_l 0.15
dict set size m4_nf 400
dict set size finger 4          ;# kept for the 1:50 replica
dict set size cap_w 4           ;# MOS capacitor finger
dict set size cap_l 0.5
dict set size mc2a_nf 389
dict set size c2_rows 4         ;# generator rows per MOS capacitor
dict set size mc3a_nf 174
dict set size mc3b_nf 131
dict set size mc3c_nf 130
dict set size mc3d_nf 114
dict set size c3_rows 2
dict set size mc4a_nf 77
dict set size mc4b_nf 54
dict set size mc4c_nf 54
dict set size mc4d_nf 42
dict set size mc4e_nf 42
dict set size mc4f_nf 37
dict set size c4_rows 2
dict set size cb2_unit 25       ;# 20 pF as 4 x 4 units
dict set size cb2_nx 4
dict set size cb2_ny 4
dict set size cb3_unit 25
dict set size cb3_nx 2
dict set size cb3_ny 2
dict set size cb4_unit 31.5
dict set size cb4_nx 1
dict set size cb4_ny 1
dict set size rc 19.95          ;# every MOS capacitor feed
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
# Each gate sees a chain of MOS capacitors in series with a MIM to vss. A
# MOS capacitor is one or more generator rows of l = cap_l fingers whose
# drains, sources and bulk are one net. Gates are contacted on both sides of
# each row; a metal1 bus under a metal2 bus takes each side to a metal2 bar
# at the row's gate end. The diffusion strips rise to a metal2 plate along
# the row's middle and through via2 to a metal3 plate over the whole well.
set cap_pitch [expr {$cap_l + 0.29}]
set cap_row [expr {$cap_w + 3.6}]
set cap_margin [expr {$cap_w / 2 + 3.3}]
set cap_gap 7.8

# A MIM is an nx by ny array of equal square units, anchored at one corner of
# its slot, so a new size only moves its far edges. The kit's generator joins
# the top plates of a column; the columns are joined on metal5 over one row.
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

proc cap_row {cell nf gate xc yc} {
    upvar #0 cap_w w cap_l l cap_pitch step
    set hx [expr {$nf * $step / 2}]
    set viagl [expr {$gate eq "E" ? 100 : 0}]
    set viagr [expr {$gate eq "W" ? 100 : 0}]
    device $cell sky130_fd_pr__nfet_01v8 \
        [list w $w l $l nf $nf guard 1 glc 1 grc 1 gtc 1 gbc 1 viagl $viagl viagr $viagr] $xc $yc

    # Gate buses
    set west [expr {$gate eq "W" ? $xc - $hx - 1.3 : $xc - $hx + 0.165}]
    set east [expr {$gate eq "E" ? $xc + $hx + 1.3 : $xc + $hx - 0.165}]
    foreach side {1 -1} {
        set near [expr {$yc + $side * ($w / 2 + 0.16)}]
        set far [expr {$yc + $side * ($w / 2 + 1.3)}]
        rect m1 $west [expr {min($near, $far)}] $east [expr {max($near, $far)}]
        rect m2 $west [expr {min($near, $far)}] $east [expr {max($near, $far)}]
        via via1 [expr {$west + 0.1}] [expr {min($near, $far) + 0.1}] [expr {$east - 0.1}] [expr {max($near, $far) - 0.1}]
    }

    # Diffusion strips and bulk
    set reach [expr {$w / 2 - 0.5}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xc - $hx + $j * $step}]
        via via1 [expr {$x - 0.13}] [expr {$yc - $reach}] [expr {$x + 0.13}] [expr {$yc + $reach}]
    }
    set tap [expr {$gate eq "W" ? $xc + $hx + 0.57 : $xc - $hx - 0.57}]
    via via1 [expr {$tap - 0.13}] [expr {$yc - $reach}] [expr {$tap + 0.13}] [expr {$yc + $reach}]
    set plate [expr {$w / 2 - 0.4}]
    rect m2 [expr {min($xc - $hx - 0.2, $tap - 0.3)}] [expr {$yc - $plate}] \
        [expr {max($xc + $hx + 0.2, $tap + 0.3)}] [expr {$yc + $plate}]
    via via2 [expr {$xc - $hx}] [expr {$yc - $plate + 0.3}] [expr {$xc + $hx}] [expr {$yc + $plate - 0.3}]
    return $tap
}

# One isolated p-well in its own deep n-well. Devices are {gate nf rows}
# lists; rows follow each other from y in direction dir. A device gated from
# the west sits against the well's west edge and one gated from the east
# against its east edge. Returns the well's inner edges, its deep n-well box
# and, per device, its row centres and gate bar.
proc cap_well {name x0 y dir devices sd dnw} {
    upvar #0 cap_pitch step cap_row pitch cap_margin margin cap_w w
    set span 0
    foreach device $devices {
        lassign $device gate nf rows
        set span [expr {max($span, ceil(double($nf) / $rows) * $step + 1.48)}]
    }
    set x1 [expr {$x0 + $span}]
    set result [dict create x0 $x0 x1 $x1]
    set all {}
    set index 0
    foreach device $devices {
        lassign $device gate nf rows
        set centres {}
        for {set r 0} {$r < $rows} {incr r} {
            set count [expr {$nf / $rows + ($r < $nf % $rows ? 1 : 0)}]
            set hx [expr {$count * $step / 2}]
            set xc [expr {$gate eq "W" ? $x0 + $hx + 0.74 : $x1 - $hx - 0.74}]
            set tap [cap_row ${name}_${index}_$r $count $gate $xc $y]
            lappend centres $y
            lappend all $y
            if {$index == 0} {lappend taps $tap}
            set y [expr {$y + $dir * $pitch}]
        }
        set low [expr {min([lindex $centres 0], [lindex $centres end]) - $w / 2 - 1.3}]
        set high [expr {max([lindex $centres 0], [lindex $centres end]) + $w / 2 + 1.3}]
        if {$gate eq "W"} {
            set bar [list [expr {$x0 - 2.1}] [expr {$x0 - 0.5}]]
        } else {
            set bar [list [expr {$x1 + 0.5}] [expr {$x1 + 2.1}]]
        }
        rect m2 [lindex $bar 0] $low [lindex $bar 1] $high
        dict set result $index [dict create rows $centres bar $bar low $low high $high gate $gate]
        incr index
    }

    # Plate and well
    set bottom [expr {min([lindex $all 0], [lindex $all end])}]
    set top [expr {max([lindex $all 0], [lindex $all end])}]
    rect m3 $x0 [expr {$bottom - $w / 2 + 0.4}] $x1 [expr {$top + $w / 2 - 0.4}]
    tag $sd m3 [expr {($x0 + $x1) / 2}] [expr {($bottom + $top) / 2}]
    set well [list [expr {$x0 - 2.4}] [expr {$bottom - $margin}] [expr {$x1 + 2.4}] [expr {$top + $margin}]]
    at {*}$well
    sky130::deep_nwell_draw
    dict set result well $well

    # Well tie
    # The tap ring of the first device's last row joins the deep n-well's
    # ring on that device's diffusion side through a metal1 resistor.
    set first [dict get $result 0]
    set yt [lindex [dict get $first rows] end]
    set tap [lindex $taps end]
    if {[dict get $first gate] eq "W"} {
        set edge [lindex $well 2]
        via mcon [expr {$edge - 0.055}] [expr {$yt - 0.5}] [expr {$edge + 0.115}] [expr {$yt + 0.5}]
        rect m1 [expr {$tap - 0.115}] [expr {$yt - 0.6}] [expr {$edge + 0.115}] [expr {$yt + 0.6}]
        rect rm1 [expr {$edge - 2.2}] [expr {$yt - 0.6}] [expr {$edge - 0.6}] [expr {$yt + 0.6}]
        tag $dnw m1 [expr {$edge - 0.3}] $yt
    } else {
        set edge [lindex $well 0]
        via mcon [expr {$edge - 0.115}] [expr {$yt - 0.5}] [expr {$edge + 0.055}] [expr {$yt + 0.5}]
        rect m1 [expr {$edge - 0.115}] [expr {$yt - 0.6}] [expr {$tap + 0.115}] [expr {$yt + 0.6}]
        rect rm1 [expr {$edge + 0.6}] [expr {$yt - 0.6}] [expr {$edge + 2.2}] [expr {$yt + 0.6}]
        tag $dnw m1 [expr {$edge + 0.3}] $yt
    }
    return $result
}

# A bias resistor standing in a gap column, its near contact on the node's
# metal2 at y and its far contact dir away. Returns the far contact's centre.
proc bias {cell l x y dir} {
    set far [expr {$y + $dir * ($l + 2)}]
    device $cell sky130_fd_pr__res_high_po_0p35 [list l $l] $x [expr {($y + $far) / 2}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}]
    return $far
}

# A via stack from metal2 to metal5 centred at x, y
proc riser {x y} {
    rect m2 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    via via2 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    via via3 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    via via4 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    rect m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
}

# The MIM row nearest y
proc nearest {rows y} {
    set best [lindex $rows 0]
    foreach row $rows {
        if {abs($row - $y) < abs($best - $y)} {set best $row}
    }
    return $best
}

# Right-hand chains
# C3 and C4 leave the east ends of their gate rows as wells in a line, each
# followed by a gap of two resistor columns: the first feeds the well's
# diffusion net from vcK, the second the next gate node from vbK. Every well
# of a chain has its rows at the same heights. C3 grows down from its row and
# C4 up from its own, so their bias rails run below and above the chains.
set lane 104.4
set chain_x0 107.6
proc chain {k x first dir wells} {
    upvar #0 cap_row pitch cap_gap gap rc l
    set ends {}
    set i 0
    foreach well $wells {
        lassign $well devices sd dnw gate_out
        set geometry [cap_well pa_stack_c${k}w$i [expr {$x + 2.4}] $first $dir $devices $sd $dnw]
        set a [dict get $geometry 0]
        set b [dict get $geometry 1]
        set x1 [dict get $geometry x1]
        set column1 [expr {$x1 + 4.8}]
        set column2 [expr {$x1 + 7.8}]
        if {$i == 0} {set in_bar [list [dict get $a bar] [dict get $a low] [dict get $a high]]}

        # Diffusion feed from vc, off the first row's plate
        set ya [lindex [dict get $a rows] 0]
        rect m2 [expr {[dict get $geometry x0] + 1}] [expr {$ya - 0.8}] [expr {$column1 + 0.4}] [expr {$ya + 0.8}]
        lappend ends [list vc [bias pa_stack_rc${k}_[expr {2 * $i + 1}] $l $column1 $ya $dir] $column1]

        # Next gate node, fed from vb
        set yb [lindex [dict get $b rows] 0]
        set bar [dict get $b bar]
        rect m2 [lindex $bar 0] [expr {$yb - 1}] [expr {$column2 + 1}] [expr {$yb + 1}]
        lappend ends [list vb [bias pa_stack_rc${k}_[expr {2 * $i + 2}] $l $column2 $yb $dir] $column2]
        tag $gate_out m2 [expr {$column2 - 1.5}] $yb
        set x [expr {$x1 + 2.4 + $gap}]
        if {$i < [llength $wells] - 1} {
            rect m2 [expr {$column2 - 1}] [expr {min($yb, $first) - 1}] [expr {$column2 + 1}] [expr {max($yb, $first) + 1}]
            rect m2 [expr {$column2 - 1}] [expr {$first - 1}] [expr {$x + 1.9}] [expr {$first + 1}]
        }
        lappend wells_drawn [dict get $geometry well]
        incr i
    }
    return [list $x $ends [list $column2 $yb] $wells_drawn $in_bar]
}

# Gate route from a row's end rail to the chain's first bar
# The last 1.5 um before the bar widen to the bar's full height, so the wide
# metal that the route and bar make together ends level with the outer gate
# buses: a route edge 0.16 um from a bus edge is a met2.3a error.
proc gate_route {k bar low high} {
    upvar #0 pitch pitch half half route route
    set y [expr {($k - 1) * $pitch}]
    set h [dict get $half $k]
    set neck [expr {[lindex $bar 0] - 1.5}]
    rect m2 [expr {$h + 1.9}] [expr {$y - $route / 2}] [expr {$neck + 0.1}] [expr {$y + $route / 2}]
    rect m2 $neck [expr {min($low, $y - $route / 2)}] [expr {[lindex $bar 0] + 0.1}] [expr {max($high, $y + $route / 2)}]
    tag g$k m2 [expr {$h + 4}] $y
}

# Bias rails
# vc on metal1 nearer the chain, vb on metal2 beyond it; each far contact
# drops to its own rail, vb's through via1.
proc rails {ends dir x1 x2} {
    set extreme [lindex $ends 0 1]
    foreach end $ends {
        set far [lindex $end 1]
        set extreme [expr {$dir > 0 ? max($extreme, $far) : min($extreme, $far)}]
    }
    set vc [expr {$extreme + $dir * 2.5}]
    set vb [expr {$extreme + $dir * 4.5}]
    foreach end $ends {
        lassign $end net far x
        if {$net eq "vc"} {
            rect m1 [expr {$x - 0.25}] [expr {min($far, $vc)}] [expr {$x + 0.25}] [expr {max($far, $vc)}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$far - 0.4}] [expr {$x + 0.13}] [expr {$far + 0.4}]
            rect m2 [expr {$x - 0.3}] [expr {min($far, $vb)}] [expr {$x + 0.3}] [expr {max($far, $vb)}]
        }
    }
    rect m1 [lindex $ends 0 2] [expr {$vc - 0.5}] $x2 [expr {$vc + 0.5}]
    rect m2 $x1 [expr {$vb - 0.5}] [expr {[lindex $ends end 2] + 0.3}] [expr {$vb + 0.5}]
    return [list $vc $vb]
}

# C3
set w3 [list \
    [list [list [list W $mc3a_nf $c3_rows] [list E $mc3b_nf $c3_rows]] c3_1 dnw_c3_1 c3_2] \
    [list [list [list W $mc3c_nf $c3_rows] [list E $mc3d_nf $c3_rows]] c3_3 dnw_c3_3 c3_b]]
set vss_top $bottom
set vss_low [expr {$bottom - 6}]
# C3 rises off its row when its feeds and rails would reach the vss bar
set drop [expr {$rc + 2 + 5 + 1.5 + $c3_rows * $cap_row}]
set first3 [expr {max(2 * $pitch + ($c3_rows - 1) / 2.0 * $cap_row, $vss_top + $drop)}]
lassign [chain 3 $chain_x0 $first3 -1 $w3] end3 ends3 last3 wells3 bar3
gate_route 3 {*}$bar3
feed 3 $rf3 $lane [expr {2 * $pitch - $route / 2}] -1

# C4
set w4 [list \
    [list [list [list W $mc4a_nf $c4_rows] [list E $mc4b_nf $c4_rows]] c4_1 dnw_c4_1 c4_2] \
    [list [list [list W $mc4c_nf $c4_rows] [list E $mc4d_nf $c4_rows]] c4_3 dnw_c4_3 c4_4] \
    [list [list [list W $mc4e_nf $c4_rows] [list E $mc4f_nf $c4_rows]] c4_5 dnw_c4_5 c4_b]]
set c3_top [expr {max([lindex $wells3 0 3], [lindex $wells3 end 3])}]
set first4 [expr {max(3 * $pitch - ($c4_rows - 1) / 2.0 * $cap_row, $c3_top + 6.4 + $cap_margin)}]
lassign [chain 4 $chain_x0 $first4 1 $w4] end4 ends4 last4 wells4 bar4
gate_route 4 {*}$bar4
feed 4 $rf4 $lane [expr {3 * $pitch + $route / 2}] 1

# MIM column
# CB3 stands on the vss bar and CB4 above it, east of both chains.
proc column_mim {cell unit nx ny x floor node route_end} {
    lassign [mim $cell $unit $nx $ny $x $floor 1] x1 y1 x2 y2 columns rows
    lassign $route_end column y
    set stack [expr {$x - 2.5}]
    rect m2 [expr {$column - 1}] [expr {$y - 1}] $stack [expr {$y + 1}]
    riser $stack $y
    set row [nearest $rows $y]
    rect m5 [expr {$stack - 0.9}] [expr {min($row, $y) - 0.9}] [expr {$stack + 0.9}] [expr {max($row, $y) + 0.9}]
    tops $columns $row [expr {$stack - 0.9}] [expr {[lindex $columns end] + 1.7}]
    tag $node m5 [expr {$stack}] $y
    return [list $x1 $y1 $x2 $y2]
}
set mim_x [expr {max($end3, $end4) + 3}]
set cb3 [column_mim pa_stack_cb3 $cb3_unit $cb3_nx $cb3_ny $mim_x [expr {$vss_top + 2}] c3_b $last3]
set cb4_floor [expr {max([lindex $cb3 3] + 3, $first4 - $cap_margin)}]
set cb4 [column_mim pa_stack_cb4 $cb4_unit $cb4_nx $cb4_ny $mim_x $cb4_floor c4_b $last4]
set east [expr {max([lindex $cb3 2], [lindex $cb4 2]) + 4}]
rect m3 [lindex $cb3 0] $vss_top [lindex $cb3 2] [lindex $cb3 3]
rect m3 [lindex $cb3 2] [lindex $cb3 1] $east [lindex $cb3 3]
rect m3 [lindex $cb4 0] [lindex $cb4 1] $east [lindex $cb4 3]
rect m3 [expr {$east - 3}] $vss_low $east [lindex $cb4 3]

# Bias rails and pins
lassign [rails $ends3 -1 [expr {$lane - 0.3}] $east] vc3 vb3_rail
tag vc3 m1 [expr {$east - 0.5}] $vc3
set pad3 [expr {2 * $pitch - $route / 2 + (0.94 - $rf3 / 2 - 2.05) - ($rf3 / 2 + 1)}]
via via1 [expr {$lane - 0.13}] [expr {$pad3 - 0.4}] [expr {$lane + 0.13}] [expr {$pad3 + 0.4}]
rect m2 [expr {$lane - 0.3}] $vb3_rail [expr {$lane + 0.3}] $pad3
lassign [rails $ends4 1 [expr {$lane - 0.3}] $east] vc4 vb4_rail
tag vc4 m1 [expr {$east - 0.5}] $vc4
set pad4 [expr {3 * $pitch + $route / 2 - (0.94 - $rf4 / 2 - 2.05) + ($rf4 / 2 + 1)}]
via via1 [expr {$lane - 0.13}] [expr {$pad4 - 0.4}] [expr {$lane + 0.13}] [expr {$pad4 + 0.4}]
rect m2 [expr {$lane - 0.3}] $pad4 [expr {$lane + 0.3}] $vb4_rail

# C2
# One well west of M2's row, gated from the east on g2's west route; its
# feed stands in the gap to the west and CB2 beyond it on the vss bar.
set h2 [dict get $half 2]
set g2_low [expr {$pitch + $lift}]
set g2_high [expr {$g2_low + $route}]
set c2_span [expr {ceil(double($mc2a_nf) / $c2_rows) * $cap_pitch + 1.48}]
set c2_x1 -114.4
set c2_first [expr {($g2_low + $g2_high) / 2 + ($c2_rows - 1) / 2.0 * $cap_row}]
set c2 [cap_well pa_stack_c2w [expr {$c2_x1 - $c2_span}] $c2_first -1 \
    [list [list E $mc2a_nf $c2_rows]] c2_b dnw_c2]
set bar2 [dict get $c2 0 bar]
set neck [expr {[lindex $bar2 1] + 1.5}]
rect m2 [expr {-$h2 - 1.9}] $g2_low [expr {$neck - 0.1}] $g2_high
rect m2 [expr {[lindex $bar2 1] - 0.1}] [expr {min([dict get $c2 0 low], $g2_low)}] $neck [expr {max([dict get $c2 0 high], $g2_high)}]
tag g2 m2 [expr {-$h2 - 4}] [expr {($g2_low + $g2_high) / 2}]
feed 2 $rf2 -109 $g2_low -1

set c2_x0 [dict get $c2 x0]
set column [expr {$c2_x0 - 4.8}]
rect m2 [expr {$column - 0.4}] [expr {$c2_first - 0.8}] [expr {[dict get $c2 x1] - 1}] [expr {$c2_first + 0.8}]
set vc2_y [bias pa_stack_rc2_1 $rc $column $c2_first -1]
set cb2 [mim pa_stack_cb2 $cb2_unit $cb2_nx $cb2_ny [expr {$c2_x0 - 2.4 - $cap_gap + 2.4}] [expr {$vss_top + 2}] 0]
lassign $cb2 x1 y1 x2 y2 columns rows
rect m3 $x1 $vss_top $x2 $y2
set west [expr {$x1 - 4}]
set stack [expr {$c2_x0 + 2}]
via via3 [expr {$stack - 0.7}] [expr {$c2_first - 0.7}] [expr {$stack + 0.7}] [expr {$c2_first + 0.7}]
via via4 [expr {$stack - 0.75}] [expr {$c2_first - 0.75}] [expr {$stack + 0.75}] [expr {$c2_first + 0.75}]
set row [nearest $rows $c2_first]
rect m5 [expr {$stack - 0.9}] [expr {min($row, $c2_first) - 0.9}] [expr {$stack + 0.9}] [expr {max($row, $c2_first) + 0.9}]
tops $columns $row [expr {[lindex $columns 0] - 1.7}] [expr {$stack + 0.9}]
rect m1 $west [expr {$vc2_y - 0.5}] [expr {$column + 0.25}] [expr {$vc2_y + 0.5}]
tag vc2 m1 [expr {$west + 0.5}] $vc2_y

# GROUND
# The vss bar carries the substrate tap, the strap's far end and the caps'
# bottom plates. Each bar takes the whole stack current along its length on
# metal3 to metal5, so the level above may tap it anywhere. source_sense is a
# Kelvin tap at the middle of M1's source half, brought out on metal4 over
# the strap.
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

# OUTPUT
gds write build/layout/pa_stack.gds
quit -noprompt
