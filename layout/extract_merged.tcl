# CELL in the environment names the drawn cell (make sets it)
set cell $env(CELL)
set schematic [file normalize cells/$cell.spice]
file mkdir build/${cell}_extract
cd build/${cell}_extract
gds read ../layout/$cell.gds
load $cell
select top cell
expand

# FLAT BEFORE MERGING
# Extracted in its hierarchy, each device cell's p-well lands on the substrate
# net, so about 0.8 pF of the stack sits on wrong nodes while the total still
# agrees. A flat copy keeps every p-well, deep n-well and the substrate apart.
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Every label becomes a port, so the nets keep their names
port makeall

# CAPACITANCE
extract do local
extract no resistance
extract all

# NETLIST
# Parallel fingers merge into one instance per fet (m = nf), which keeps the
# pa bench near the schematic's CPU time; Magic's own netlist of the stack has
# about 2,600 fets.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${cell}_magic.spice

# SCHEMATIC PORTS
set problems {}
set file [open $schematic]
set text [regsub -all {\n\+} [read $file] " "]
close $file
if {![regexp -line -nocase "^\\.subckt $cell\\s+(.*)\$" $text -> ports]} {
    set ports {}
    lappend problems "$schematic has no .subckt $cell"
}
set ports [string trim $ports]

# FINGERS AS ONE DEVICE
# ext2spice gives a merged fet as one finger with M = nf, and the kit draws a
# device's mismatch from its own size, which would give M1 the spread of a
# single 4 um finger. Each becomes one device of nf fingers, as in the schematic.
# ext2spice writes a perimeter over 1000 um as 1.26984k
proc number {text} {
    if {[regexp {^(.*)k$} $text -> value]} {return [expr {$value * 1000}]}
    return $text
}

set file [open ${cell}_magic.spice]
set lines [split [regsub -all {\n\+} [read $file] " "] \n]
close $file
set pattern {^(X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__nfet_01v8) ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+) w=(\S+) l=(\S+) M=(\d+)$}

# A MOS capacitor, drain and source on one net, comes with the whole net's
# diffusion on one terminal of one device, so its net's totals are shared
# among the devices on that net by finger count.
foreach line $lines {
    if {[regexp $pattern $line -> head drain source ad pd as ps w l count] && $drain eq $source} {
        if {![info exists fingers($drain)]} {
            array set fingers [list $drain 0]
            array set area [list $drain 0]
            array set perimeter [list $drain 0]
        }
        incr fingers($drain) $count
        set area($drain) [expr {$area($drain) + [number $as]}]
        set perimeter($drain) [expr {$perimeter($drain) + [number $ps]}]
    }
}

# The header takes the schematic's ports in its order; every other labelled
# net stays inside under its own name.
set file [open ${cell}_magic.spice w]
foreach line $lines {
    if {[regexp "^\\.subckt ${cell}_flat (.*)\$" $line -> found]} {
        foreach port $ports {
            if {$port ni $found} {lappend problems "no labelled net for the port $port"}
        }
        set line ".subckt $cell $ports"
    }
    if {[regexp $pattern $line -> head drain source ad pd as ps w l count]} {
        if {$drain eq $source} {
            set share [expr {double($count) / $fingers($drain) / 2}]
            set ad [expr {$area($drain) * $share}]
            set pd [expr {$perimeter($drain) * $share}]
            set line [format "%s w=%g nf=%d l=%s ad=%g as=%g pd=%g ps=%g" $head [expr {$w * $count}] $count $l \
                $ad $ad $pd $pd]
        } else {
            set line [format "%s w=%g nf=%d l=%s ad=%g as=%g pd=%g ps=%g" $head [expr {$w * $count}] $count $l \
                [expr {[number $ad] * $count}] [expr {[number $as] * $count}] \
                [expr {[number $pd] * $count}] [expr {[number $ps] * $count}]]
        }
    }
    if {[regexp {sky130_fd_pr__nfet_01v8 .* M=} $line]} {
        lappend problems "merged fet left as one finger: $line"
    }
    puts $file $line
}
close $file

# A merged fet that the pattern missed would keep a single finger's mismatch,
# and a missing port would leave a bench pin open, so the netlist is removed
# and the make rule fails on it.
if {[llength $problems]} {
    foreach problem $problems {puts stderr "extract_merged: $cell: $problem"}
    file delete ${cell}_magic.spice
}
quit -noprompt
