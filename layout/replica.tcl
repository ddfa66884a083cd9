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

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# REPLICA TRANSISTORS
# One finger at each end is a dummy tied to the source, so it is dropped as shorted.
# Gate contacts alternate top and bottom below L = 0.26; the bottom row is
# reached from below to pass the dummy's own contact.
proc stack_fet {cx nf pitch l gate} {
    place sky130_fd_pr__nfet_01v8 $cx 0 w 4 l $l nf $nf guard 1 viagr 100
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
    pin $gate metal1 $left 0 [expr {$left + 0.3}] 1

    rect metal1 [expr {$first - 0.115}] -2.39 [expr {[lindex $column 1] - 0.26}] -2.0
    rect metal1 [expr {[lindex $column end-1] + 0.26}] 2.0 [expr {$last + 0.115}] 2.39
    rect metal1 [expr {$first - 0.115}] -1.4 [expr {[lindex $column 1] + 0.115}] -1.0
    rect metal1 [expr {[lindex $column end-1] - 0.115}] -1.4 [expr {$last + 0.115}] -1.0

    # Several via1 cuts on every column, since one cut (4.5 ohm) would add nearly
    # 0.5 mV to the middle fingers' source. The last via lands on the guard ring,
    # which ties the p-well to the source.
    set guard [expr {$cx + $nf / 2.0 * $pitch + 0.57}]
    for {set k 1} {$k <= $nf} {incr k} {
        set x [expr {$k < $nf ? [lindex $column $k] : $guard}]
        set y [expr {$k % 2 || $k == $nf ? -1.1 : 1.1}]
        box [expr {$x - 0.13}]um [expr {$y - 0.75}]um [expr {$x + 0.13}]um [expr {$y + 0.75}]um
        sky130::via1_draw
    }
    rect metal2 [expr {$first - 0.2}] -1.9 [expr {$guard + 0.2}] -0.3
    rect metal2 [expr {$first - 0.2}] 0.3 [expr {$last + 0.2}] 1.9

    box [expr {$cx - $nf / 2.0 * $pitch - 2.435}]um -4.65um [expr {$cx + $nf / 2.0 * $pitch + 2.435}]um 4.65um
    sky130::deep_nwell_draw
    return $guard
}

stack_fet 0 6 0.54 0.25 vb1
set guard2 [stack_fet 15.6 10 0.48 0.15 vb2]

# WELL TIES
# M1R's deep n-well goes to vpa, M2R's to its own p-well on n1r.
box -4.17um 1.5um -4.0um 3.0um
sky130::mcon_draw
rect metal1 -6.5 1.5 -4.0 2.5
pin vpa metal1 -6.5 1.5 -5.5 2.5
box 20.38um 0.05um 20.55um 1.05um
sky130::mcon_draw
rect metal1 $guard2 0.3 20.55 0.8

# N1R
rect metal2 1.0 0.9 7.8 1.5
rect metal2 7.2 -1.5 7.8 1.5
rect metal2 7.2 -1.5 13.4 -0.9

# SOURCE RETURN
# RSR marks the straight 1 um strap to the stack's Kelvin tap.
rect metal2 -3.4 -1.9 -1.0 -0.3
box -3.35um -1.85um -2.45um -0.35um
sky130::via1_draw
rect metal1 -3.4 -12.5 -2.4 -0.35
rect rmetal1 -3.4 -12.0 -2.4 -2.0
pin source_sense metal1 -3.4 -12.5 -2.4 -12.0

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
box -4um 7.1um 47um 7.27um
sky130::subconn_draw
box -3.9um 7.1um 46.9um 7.27um
sky130::mcon_draw
rect metal1 -4.0 6.9 47.0 7.5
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
rect metal2 15.0 0.9 32.4 1.5
stack 32.0 1.2 2 2
rect metal3 31.6 1.2 32.4 [expr {$jog + 0.4}]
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
pin sense metal3 31.6 20 32.4 21
pin ref metal3 30.0 [expr {$top + 1}] 30.8 [expr {$top + 2}]

# IREF STRAP
rect metal1 23.0 [expr {$top + 1.0}] 24.0 [expr {$top + 4.1}]
rect rmetal1 23.0 [expr {$top + 1.5}] 24.0 [expr {$top + 3.5}]
pin iref metal1 23.0 [expr {$top + 3.5}] 24.0 [expr {$top + 4.1}]

select top cell
gds write build/layout/replica.gds
quit -noprompt
