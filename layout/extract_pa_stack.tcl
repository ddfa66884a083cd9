file mkdir build/pa_stack_extract
cd build/pa_stack_extract
gds read ../layout/pa_stack.gds
load pa_stack
select top cell
expand

# FLAT BEFORE MERGING
# Extracted in its hierarchy, each device cell's p-well lands on the substrate
# net, so about 0.8 pF sits on wrong nodes while the total still agrees.
# A flat copy keeps every p-well, deep n-well and the substrate apart.
flatten pa_stack_flat
load pa_stack_flat
select top cell

# Every label becomes a port, so the nets keep their names
port makeall

# CAPACITANCE
extract do local
extract no resistance
extract all

# NETLIST
# Parallel fingers merge into one instance per fet (m = nf), which keeps the
# pa bench near the schematic's CPU time; Magic's own netlist has 1,100 fets.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o pa_stack_magic.spice

# FINGERS AS ONE DEVICE
# ext2spice gives a merged fet as one finger with M = nf, and the kit draws a
# device's mismatch from its own size, which would give M1 the spread of a
# single 4 um finger. Each becomes one device of nf fingers, as in the schematic.
set file [open pa_stack_magic.spice]
set lines [split [read $file] \n]
close $file
set file [open pa_stack_magic.spice w]
foreach line $lines {
    regsub {^\.subckt pa_stack_flat } $line {.subckt pa_stack } line
    if {[regexp {^(X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8) ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+) w=(\S+) l=(\S+) M=(\d+)$} \
            $line -> head ad pd as ps w l count]} {
        set line [format "%s w=%g nf=%d l=%s ad=%g as=%g pd=%g ps=%g" $head [expr {$w * $count}] $count $l \
            [expr {$ad * $count}] [expr {$as * $count}] [expr {$pd * $count}] [expr {$ps * $count}]]
    }
    if {[regexp {sky130_fd_pr__nfet_01v8 .* M=} $line]} {
        set missed $line
    }
    puts $file $line
}
close $file

# A merged fet that the pattern missed would keep a single finger's mismatch,
# so the netlist is removed and the make rule fails on it.
if {[info exists missed]} {
    puts stderr "extract_pa_stack: merged fet left as one finger: $missed"
    file delete pa_stack_magic.spice
}
quit -noprompt
