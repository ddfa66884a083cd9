load replica
box 0um 0um 0um 0um

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load replica
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Kit via procs at a point, one per level from first to last (0 is mcon)
proc stack {x y first last} {
    set size {0.17 0.26 0.28 0.32}
    for {set level $first} {$level <= $last} {incr level} {
        set half [expr {[lindex $size $level] / 2.0}]
        box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
        if {$level == 0} {sky130::mcon_draw} else {sky130::via${level}_draw}
    }
}

# Via1 cuts along a diffusion strip's upper or lower half. Several cuts, since
# one (4.5 ohm) would add nearly 0.5 mV to the middle fingers' source.
proc cuts {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.75}]um [expr {$x + 0.13}]um [expr {$y + 0.75}]um
    sky130::via1_draw
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# PLAN
# The M2r islands form one row under the resistor array, on its axis, and the
# M1r row lies below them.
set axis 21.5
set row -16.0
set island {}
foreach k {1 2 3 4 5 6} {lappend island [expr {$axis + ($k - 3.5) * 16.0}]}

# M1R ROW
# One diffusion: 20 dummies, copies 1 to 6 of four fingers each, 20 dummies.
# The schematic's sa and sb are measured on this row, so it must stay one
# unbroken strip at the generator's pitch.
set dummies 20
set fingers [expr {24 + 2 * $dummies}]
set middle [expr {$fingers / 2}]
place sky130_fd_pr__nfet_01v8 $axis $row w 4 l 0.25 nf $fingers guard 1 viagl 100 viagr 100
set strip {}
for {set j 0} {$j <= $fingers} {incr j} {lappend strip [expr {$axis + ($j - $middle) * 0.54}]}
set first $dummies
set last [expr {$dummies + 24}]

# Outer edges of the guard ring's metal1
set ring [expr {$middle * 0.54 + 0.685}]
set west [expr {$axis - $ring}]
set east [expr {$axis + $ring}]

# Dummies
# The generator contacts even fingers at the bottom and odd ones at the top.
# Bars over the strip ends tie every dummy strip and gate to the guard ring,
# which is s1r.
rect metal1 $west [expr {$row + 1.85}] [expr {[lindex $strip $first] + 0.115}] [expr {$row + 2.39}]
rect metal1 $west [expr {$row - 2.39}] [expr {[lindex $strip $first-1] + 0.115}] [expr {$row - 1.85}]
rect metal1 [expr {[lindex $strip $last+1] - 0.115}] [expr {$row + 1.85}] $east [expr {$row + 2.39}]
rect metal1 [expr {[lindex $strip $last] - 0.115}] [expr {$row - 2.39}] $east [expr {$row - 1.85}]

# Copies
# Copy k runs over the strips from first + 4(k - 1) to first + 4k: source,
# drain, source, drain, source. Both gate rails pass over its third finger, so the via stack to the
# copy's metal3 gate line sits there. Every copy is wired alike, so each sees
# the same neighbours.
foreach k {1 2 3 4 5 6} {
    set c [lindex $strip [expr {$first - 2 + 4 * $k}]]
    set gate [expr {$c + 0.27}]
    rect metal1 [expr {$c - 0.415}] [expr {$row + 2.16}] [expr {$c + 0.955}] [expr {$row + 2.39}]
    rect metal1 [expr {$c - 0.955}] [expr {$row - 2.39}] [expr {$c + 0.415}] [expr {$row - 2.16}]
    stack $gate [expr {$row + 2.3}] 1 2
    stack $gate [expr {$row - 2.3}] 1 2
    rect metal3 [expr {$gate - 0.2}] [expr {$row - 6.5}] [expr {$gate + 0.2}] [expr {$row + 2.465}]
    pin gr$k metal3 [expr {$gate - 0.2}] [expr {$row - 6.5}] [expr {$gate + 0.2}] [expr {$row - 5.5}]

    cuts [expr {$c - 0.54}] [expr {$row + 1.1}]
    cuts [expr {$c + 0.54}] [expr {$row + 1.1}]
    rect metal2 [expr {$c - 1.0}] [expr {$row + 0.3}] [expr {$c + 0.74}] [expr {$row + 1.9}]
}

# Source bus
for {set j $first} {$j <= $last} {incr j 2} {cuts [lindex $strip $j] [expr {$row - 1.1}]}
rect metal2 [expr {[lindex $strip $first] - 0.2}] [expr {$row - 1.9}] [expr {[lindex $strip $last] + 0.2}] [expr {$row - 0.3}]

# Deep n-well on vpa
set edge [expr {$axis - $middle * 0.54 - 2.435}]
box ${edge}um [expr {$row - 4.65}]um [expr {2 * $axis - $edge}]um [expr {$row + 4.65}]um
sky130::deep_nwell_draw
box [expr {$edge - 0.115}]um [expr {$row + 1.5}]um [expr {$edge + 0.055}]um [expr {$row + 3.0}]um
sky130::mcon_draw
rect metal1 [expr {$edge - 2.5}] [expr {$row + 1.5}] [expr {$edge + 0.055}] [expr {$row + 2.5}]
pin vpa metal1 [expr {$edge - 2.5}] [expr {$row + 1.5}] [expr {$edge - 1.5}] [expr {$row + 2.5}]

# SOURCE RETURN
# s1r leaves the bus at the row's centre, between copies 3 and 4, so the
# copies' source paths pair off as mirror images. RSR marks the straight 1 um
# strap to the stack's Kelvin tap.
rect metal2 [expr {$axis - 0.5}] [expr {$row - 3.95}] [expr {$axis + 0.5}] [expr {$row - 1.9}]
box [expr {$axis - 0.45}]um [expr {$row - 3.9}]um [expr {$axis + 0.45}]um [expr {$row - 3.1}]um
sky130::via1_draw
rect metal1 [expr {$axis - 0.5}] [expr {$row - 15.0}] [expr {$axis + 0.5}] [expr {$row - 3.1}]
rect rmetal1 [expr {$axis - 0.5}] [expr {$row - 14.5}] [expr {$axis + 0.5}] [expr {$row - 4.5}]
pin source_sense metal1 [expr {$axis - 0.5}] [expr {$row - 15.0}] [expr {$axis + 0.5}] [expr {$row - 14.5}]

# M2R ISLANDS
# One finger at each end is a dummy tied to the source, so it is dropped as shorted.
# Gate contacts alternate top and bottom below L = 0.26; the bottom row is
# reached from below to pass the dummy's own contact.
set cascode [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 10 guard 1 viagr 100]
load replica

proc cascode {cell cx} {
    set nf 10
    set pitch 0.48
    box ${cx}um 0um ${cx}um 0um
    getcell $cell child 0 0
    set column {}
    set finger {}
    for {set k 0} {$k <= $nf} {incr k} {lappend column [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
    for {set k 0} {$k < $nf} {incr k} {lappend finger [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]}
    set first [lindex $column 0]
    set last [lindex $column end]
    set left [expr {$first - 0.565}]

    rect metal1 [expr {[lindex $finger 1] - 0.145}] 2.16 [expr {[lindex $finger end-2] + 0.145}] 2.39
    rect metal1 [expr {[lindex $finger 2] - 0.145}] -2.39 [expr {[lindex $finger end-1] + 0.145}] -2.16
    rect metal1 $left 2.16 [lindex $finger 1] 2.39
    rect metal1 $left -2.95 [expr {$left + 0.3}] 2.39
    rect metal1 $left -2.95 [expr {[lindex $finger 2] + 0.145}] -2.65
    rect metal1 [expr {[lindex $finger 2] - 0.145}] -2.95 [expr {[lindex $finger 2] + 0.145}] -2.16

    rect metal1 [expr {$first - 0.115}] -2.39 [expr {[lindex $column 1] - 0.26}] -2.0
    rect metal1 [expr {[lindex $column end-1] + 0.26}] 2.0 [expr {$last + 0.115}] 2.39
    rect metal1 [expr {$first - 0.115}] -1.4 [expr {[lindex $column 1] + 0.115}] -1.0
    rect metal1 [expr {[lindex $column end-1] - 0.115}] -1.4 [expr {$last + 0.115}] -1.0

    # The last via lands on the guard ring, which ties the p-well to the source.
    set guard [expr {$cx + $nf / 2.0 * $pitch + 0.57}]
    for {set k 1} {$k <= $nf} {incr k} {
        set x [expr {$k < $nf ? [lindex $column $k] : $guard}]
        cuts $x [expr {$k % 2 || $k == $nf ? -1.1 : 1.1}]
    }
    rect metal2 [expr {$first - 0.2}] -1.9 [expr {$guard + 0.2}] -0.3
    rect metal2 [expr {$first - 0.2}] 0.3 [expr {$last + 0.2}] 1.9

    # Deep n-well on the island's own n1r
    set edge [expr {$cx + $nf / 2.0 * $pitch + 2.435}]
    box [expr {2 * $cx - $edge}]um -4.65um ${edge}um 4.65um
    sky130::deep_nwell_draw
    box [expr {$edge - 0.055}]um 0.05um [expr {$edge + 0.115}]um 1.05um
    sky130::mcon_draw
    rect metal1 $guard 0.3 [expr {$edge + 0.115}] 0.8

    # Sense riser
    box [expr {$cx - 0.14}]um 0.5um [expr {$cx + 0.14}]um 1.7um
    sky130::via2_draw
    rect metal3 [expr {$cx - 0.4}] 0.45 [expr {$cx + 0.4}] 6.3
}

foreach x $island {cascode $cascode $x}

# vb2 bar under the islands, sense bus over them
set gates [expr {[lindex $island 0] - 2.965}]
rect metal1 $gates -3.5 [expr {[lindex $island end] - 2.665}] -2.95
pin vb2 metal1 $gates -3.5 [expr {$gates + 0.3}] -2.95
rect metal3 [expr {[lindex $island 0] - 0.4}] 5.5 [expr {[lindex $island end] + 0.4}] 6.3

# N1R
# Each copy's drain pair rises on metal2 to a lane and runs out to its own
# island. The outer copies take the lower lanes, so no two routes cross.
foreach k {1 2 3 4 5 6} lane {-11.0 -9.0 -7.0 -7.0 -9.0 -11.0} {
    set c [lindex $strip [expr {$first - 2 + 4 * $k}]]
    set x [lindex $island [expr {$k - 1}]]
    rect metal2 [expr {$c - 1.0}] [expr {$row + 1.9}] [expr {$c - 0.17}] [expr {$lane + 1.0}]
    rect metal2 [expr {min($x - 0.5, $c - 1.0)}] $lane [expr {max($x + 0.5, $c - 0.17)}] [expr {$lane + 1.0}]
    rect metal2 [expr {$x - 0.5}] $lane [expr {$x + 0.5}] -1.0
}

# SENSE AND REFERENCE RESISTORS
# Dummy, Rs, Rr, Rr, Rs, dummy; each resistor is two 8 um segments in series.
set mid 21.0
set strips {-1 8 17 26 35 44}
set lengths {14.03 14.03 13.95 13.95 14.03 14.03}
foreach x $strips l $lengths {
    place sky130_fd_pr__res_high_po_5p73 $x $mid w 8 l $l guard 0
}
set top [expr {$mid + [lindex $lengths 0] / 2.0 + 0.975}]
set bottom [expr {$mid - [lindex $lengths 0] / 2.0 - 0.975}]
rect metal1 11.9 [expr {$top - 0.5}] 13.1 [expr {$top + 0.5}]
pin vcore metal1 12.0 [expr {$top - 0.5}] 13.0 [expr {$top + 0.5}]
rect metal1 20.9 [expr {$bottom - 0.5}] 22.1 [expr {$bottom + 0.5}]
stack 8 $bottom 1 1
stack 35 $bottom 1 1
rect metal2 8 [expr {$bottom - 0.4}] 35 [expr {$bottom + 0.4}]

# SUBSTRATE TIE AND DUMMIES
set span [expr {[lindex $island end] - [lindex $island 0] + 10.0}]
box [expr {$axis - $span / 2.0}]um 7.1um [expr {$axis + $span / 2.0}]um 7.27um
sky130::subconn_draw
box [expr {$axis - $span / 2.0 + 0.1}]um 7.1um [expr {$axis + $span / 2.0 - 0.1}]um 7.27um
sky130::mcon_draw
rect metal1 [expr {$axis - $span / 2.0}] 6.9 [expr {$axis + $span / 2.0}] 7.5
pin vss metal1 0 6.9 1 7.5
foreach x {-1 44} {
    rect metal1 [expr {$x - 1}] 7.5 [expr {$x + 1}] [expr {$top + 1.0}]
}

# MIM CAPACITORS
# Side by side in one orientation; bottom plates joined on metal3 and taken
# to vss through the left dummy's head.
set capy 47.5
place sky130_fd_pr__cap_mim_m3_1 10.0 $capy w 22 l 22
place sky130_fd_pr__cap_mim_m3_1 36.5 $capy w 22 l 22
rect metal3 21.9 [expr {$capy - 1}] 24.6 [expr {$capy + 1}]
stack -1 $top 1 2
rect metal3 -1.5 $top -0.5 [expr {$capy - 10}]

# SENSE AND REFERENCE PAIR
set jog 34.0
rect metal3 31.6 5.5 32.4 [expr {$jog + 0.4}]
stack 32.0 $top 1 2
rect metal3 31.6 [expr {$jog - 0.4}] 36.9 [expr {$jog + 0.4}]
stack 29.4 $top 1 2
rect metal3 29.2 [expr {$top - 0.3}] 30.8 [expr {$top + 0.3}]
rect metal3 30.0 [expr {$top - 0.3}] 30.8 [expr {$jog + 0.4}]
rect metal3 9.6 [expr {$jog - 0.4}] 30.8 [expr {$jog + 0.4}]
foreach x {10.0 36.5} {
    stack $x $jog 3 3
    rect metal4 [expr {$x - 0.4}] [expr {$jog - 0.3}] [expr {$x + 0.4}] [expr {$capy - 10.5}]
}
pin sense metal3 31.6 [expr {$top + 1}] 32.4 [expr {$top + 2}]
pin ref metal3 30.0 [expr {$top + 1}] 30.8 [expr {$top + 2}]

# IREF STRAP
rect metal1 23.0 [expr {$top + 1.0}] 24.0 [expr {$top + 4.1}]
rect rmetal1 23.0 [expr {$top + 1.5}] 24.0 [expr {$top + 3.5}]
pin iref metal1 23.0 [expr {$top + 3.5}] 24.0 [expr {$top + 4.1}]

# INNER NET NAMES
# Labels without ports, so the extraction keeps the schematic's names for the
# per-node comparison.
box [expr {$axis}]um [expr {$row - 1.1}]um [expr {$axis}]um [expr {$row - 1.1}]um
label s1r c metal2
foreach k {1 2 3 4 5 6} x $island {
    box ${x}um -1.5um ${x}um -1.5um
    label n1r$k c metal2
}

select top cell
gds write build/layout/replica.gds
quit -noprompt
