namespace eval tables {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc tables::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# one line of comma-separated fields, where a quoted field may hold commas and doubled quotes
proc tables::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in: $line"
    }
    lappend fields $field
    return $fields
}

# rows of signoff's values.csv as a list of {row where value unit netlist}
proc tables::values {text} {
    variable number
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "values.csv is empty"
    }
    if {[tables::split_csv [lindex $lines 0]] ne {row where value unit netlist}} {
        error "values.csv has the header '[lindex $lines 0]'"
    }
    if {[llength $lines] == 1} {
        error "values.csv holds no figure"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [tables::split_csv $line]
        if {[llength $fields] != 5} {
            error "values.csv line has [llength $fields] fields: $line"
        }
        if {![regexp "^(?:$number)\$" [lindex $fields 2]]} {
            error "values.csv line has no number: $line"
        }
        lappend rows $fields
    }
    return $rows
}

# body rows of signoff's table.md as dicts keyed by its column names
proc tables::table {text} {
    set header {}
    set rows {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        set line [string trim $line]
        if {![string match "|*|" $line]} {
            continue
        }
        set cells {}
        foreach cell [split [string range $line 1 end-1] "|"] {
            lappend cells [string trim $cell]
        }
        if {$header eq {}} {
            set header $cells
        } elseif {![regexp {^[-:| ]+$} $line]} {
            if {[llength $cells] != [llength $header]} {
                error "table.md row has [llength $cells] cells against [llength $header]: $line"
            }
            set row {}
            foreach name $header cell $cells {
                dict set row $name $cell
            }
            lappend rows $row
        }
    }
    if {$header eq {}} {
        error "table.md holds no table"
    }
    foreach name {Row Limit Worst Unit Where Status} {
        if {$name ni $header} {
            error "table.md has no column $name"
        }
    }
    if {[llength $rows] == 0} {
        error "table.md holds no row"
    }
    return $rows
}
