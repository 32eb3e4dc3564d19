namespace eval stress {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable pairs {{0 1 gd} {0 2 ds} {0 3 db} {1 2 gs} {1 3 gb} {2 3 sb}}
}

# The statements of a netlist with its includes expanded by deck::expand, in
# lower case, with continuations joined and comments dropped
proc stress::statements {path} {
    set result {}
    foreach line [split [deck::expand $path {}] \n] {
        set line [string tolower [string trim [lindex [split $line {;}] 0]]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "stress: $path begins with a continuation"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# subcircuit name -> {ports statements}, with the top level under the name ""
proc stress::parse {path} {
    set cells [dict create]
    set top {}
    set name ""
    foreach statement [statements $path] {
        set words [regexp -all -inline {\S+} $statement]
        switch -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    error "stress: $path nests subcircuit [lindex $words 1] in $name"
                }
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                set body {}
            }
            .ends {
                if {$name eq ""} {
                    error "stress: $path ends a subcircuit that it never began"
                }
                # ngspice keeps the first definition of a name
                if {![dict exists $cells $name]} {
                    dict set cells $name [list $ports $body]
                }
                set name ""
            }
            default {
                if {$name eq ""} {
                    lappend top $statement
                } else {
                    lappend body $statement
                }
            }
        }
    }
    if {$name ne ""} {
        error "stress: $path ends inside subcircuit $name"
    }
    dict set cells "" [list {} $top]
    return $cells
}

# An instance statement as {name nodes cell}: the words up to its cell name,
# which is the last word that sets no parameter.
proc stress::instance {statement} {
    set words [regexp -all -inline {\S+} $statement]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    if {[llength $plain] < 2} {
        error "stress: an instance with no nodes: $statement"
    }
    return [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]]
}

# Every kit transistor inside an instance of one of cells, as {name cell d g s b}
# with ngspice's node names: the instance path joined by dots, and the node 0.
proc stress::devices {path cells} {
    set netlist [parse $path]
    set found {}
    walk $netlist "" "" {} $cells found
    if {[llength $found] == 0} {
        error "stress: $path has no transistor inside [join $cells {, }]"
    }
    return $found
}

proc stress::walk {netlist cell prefix map cells resultName} {
    variable models
    upvar 1 $resultName result
    foreach statement [lindex [dict get $netlist $cell] 1] {
        if {[string index $statement 0] ne "x"} {
            continue
        }
        lassign [instance $statement] name nodes child
        set actual {}
        foreach node $nodes {
            if {$node eq "0"} {
                lappend actual 0
            } elseif {[dict exists $map $node]} {
                lappend actual [dict get $map $node]
            } else {
                lappend actual $prefix$node
            }
        }
        if {$child in $models} {
            if {[llength $actual] != 4} {
                error "stress: transistor $prefix$name has [llength $actual] nodes"
            }
            if {$cell in $cells} {
                lappend result [list $prefix$name $cell {*}$actual]
            }
        } elseif {[dict exists $netlist $child]} {
            set ports [lindex [dict get $netlist $child] 0]
            if {[llength $ports] != [llength $actual]} {
                error "stress: $prefix$name gives $child [llength $actual] nodes for [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $actual {
                dict set inner $port $node
            }
            walk $netlist $child $prefix$name. $inner $cells result
        }
    }
}

# the column of one node in a record, ground as zeros
proc stress::voltages {data node} {
    if {$node eq "0"} {
        return [lrepeat [llength [wave::column $data time]] 0.0]
    }
    if {![dict exists $data $node]} {
        error "stress: the record has no node $node"
    }
    return [dict get $data $node]
}

# The largest voltage between two terminals of a device over a record, as
# {volts pair}, the pair named by its terminals (gd, ds, db, gs, gb or sb)
proc stress::peak {data nodes} {
    variable pairs
    if {[llength $nodes] != 4} {
        error "stress: a transistor needs four nodes, not [llength $nodes]"
    }
    set columns {}
    foreach node $nodes {
        lappend columns [voltages $data $node]
    }
    set best -1.0
    set worst {}
    foreach pair $pairs {
        lassign $pair a b label
        foreach x [lindex $columns $a] y [lindex $columns $b] {
            set volts [expr {abs($x - $y)}]
            if {$volts > $best} {
                set best $volts
                set worst $label
            }
        }
    }
    return [list $best $worst]
}
