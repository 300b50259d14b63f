# Magic extraction of a GDS top cell into three SPICE netlists, in the current folder:
#   <top>.lvs.spice (devices only), <top>.pex.spice (+ C, cthresh 0), <top>.rc.spice (+ R and C).
# The caller sets ::gds and ::top, then sources this file.
# Output: SIGNOFF|time|<stage>|<ms>, SIGNOFF|ports|<n>, SIGNOFF|portmake, SIGNOFF|done
proc signoff_stage {name start} {
    puts "SIGNOFF|time|$name|[expr {[::tcl::clock::milliseconds] - $start}]"
    return [::tcl::clock::milliseconds]
}

set t [::tcl::clock::milliseconds]
gds read $::gds
load $::top
select top cell
# Pin labels (text on a pin purpose) arrive as ports; if a writer lost that, make every
# label a port so the .subckt header still lists the pins.
if {[port first] < 0} {
    port makeall
    puts "SIGNOFF|portmake"
}
set n 0
for {set p [port first]} {$p >= 0} {set p [port $p next]} {incr n}
puts "SIGNOFF|ports|$n"
set t [signoff_stage read $t]

extract do local
extract all
set t [signoff_stage extract $t]

ext2spice lvs
ext2spice -o $::top.lvs.spice
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::top.pex.spice
set t [signoff_stage ext2spice $t]

ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $::top.rc.spice
set t [signoff_stage extresist $t]
puts "SIGNOFF|done"
quit -noprompt
