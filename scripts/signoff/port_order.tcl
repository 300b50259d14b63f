# Magic port order of the loaded top cell. Sourced by extract.tcl and by the writer of the
# .mag views (gatelabs::write::mag); defines procs only.

# The port names of the edit cell in the order of their indices (Magic's port command
# needs a box: the whole cell is selected).
proc gatelabs_ports {} {
    select top cell
    set names {}
    for {set p [port first]} {$p >= 0} {set p [port $p next]} {
        lappend names [port $p name]
    }
    return $names
}

# Gives the ports named in `order` the indices 1, 2, ... in that order; the cell's other
# ports follow in their own order. Names in `order` that are not ports of the cell are left
# out (the caller compares the result with what it asked for). Returns the new order.
proc gatelabs_set_port_order {order} {
    set have [gatelabs_ports]
    set want {}
    foreach name $order {
        if {[lsearch -exact $have $name] >= 0 && [lsearch -exact $want $name] < 0} { lappend want $name }
    }
    foreach name $have {
        if {[lsearch -exact $want $name] < 0} { lappend want $name }
    }
    # Out of the way first, so that no two ports share an index on the way.
    set i 0
    foreach name $want { port $name index [expr {10000 + [incr i]}] }
    set i 0
    foreach name $want { port $name index [incr i] }
    return [gatelabs_ports]
}
