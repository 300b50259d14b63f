# Magic extraction of a GDS top cell into three SPICE netlists, in the current folder:
#   <top>.lvs.spice (devices only), <top>.pex.spice (+ C, cthresh 0), <top>.rc.spice (+ R and C).
# The caller sets ::gds and ::top, and may set ::port_order (port names, space-separated;
# unset or empty keeps the order in which Magic met the GDS labels), then sources this file.
# Output: SIGNOFF|time|<stage>|<ms>, SIGNOFF|ports|<n>, SIGNOFF|portmake,
#   SIGNOFF|order|<port names in index order, space-separated>,
#   SIGNOFF|scale|<um per internal unit>, SIGNOFF|short|<node>|<port>, SIGNOFF|done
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
source [file join [file dirname [info script]] port_order.tcl]
if {[info exists ::port_order] && [llength $::port_order] > 0} {
    gatelabs_set_port_order $::port_order
}
set order [gatelabs_ports]
puts "SIGNOFF|ports|[llength $order]"
puts "SIGNOFF|order|[join $order { }]"
set t [signoff_stage read $t]

extract do local
extract all
set t [signoff_stage extract $t]
# Internal units in um, as extraction used them (automatic net names a_<x>_<y># and the
# port boxes of the .ext file are in these units).
puts "SIGNOFF|scale|[cif scale out]"

# Two ports on one net (a pin shorted to a rail): the .ext names the node after one and
# lists the other as an `equiv`. extresist then crashes Magic on the second name, so it
# is left out of resistance extraction (ext2spice still joins it to the node).
proc signoff_shorted_ports {ext} {
    set ports {}
    set nodes {}
    set equivs {}
    set f [open $ext]
    foreach line [split [read $f] "\n"] {
        if {[catch {lindex $line 0} word]} continue
        switch -- $word {
            port { lappend ports [lindex $line 1] }
            node { lappend nodes [lindex $line 1] }
            equiv { lappend equivs [lrange $line 1 2] }
        }
    }
    close $f
    set shorts {}
    foreach pair $equivs {
        lassign $pair a b
        if {$a eq $b || [lsearch -exact $ports $a] < 0 || [lsearch -exact $ports $b] < 0} continue
        if {[lsearch -exact $nodes $b] >= 0} { lassign [list $b $a] a b }
        lappend shorts [list $a $b]
    }
    return $shorts
}
set shorted_aliases {}
foreach short [signoff_shorted_ports $::top.ext] {
    lassign $short node alias
    puts "SIGNOFF|short|$node|$alias"
    lappend shorted_aliases $alias
}

ext2spice lvs
ext2spice -o $::top.lvs.spice
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::top.pex.spice
set t [signoff_stage ext2spice $t]

ext2sim labels on
ext2sim
extresist tolerance 10
foreach alias $shorted_aliases { extresist ignore $alias }
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $::top.rc.spice
set t [signoff_stage extresist $t]
puts "SIGNOFF|done"
quit -noprompt
