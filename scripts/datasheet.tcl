source [file join [file dirname [info script]] tables.tcl]

namespace eval datasheet {
    variable plots {
        wake.png "The wake sequence of the wake bench at tt on transistors with the extracted core, at 500 nA: y1 against vcal during the search, the trim code, valid and the first word."
        model_spectrum.png "The model's output spectrum at -6 dBFS with the slow corner's parameters."
        model_transfer.png "The model's transfer error across the input range, first word against the input, in % of full scale."
        furca_core_layout.png "The comparator core's layout, drawn in Magic."
    }
}

# one TOML value of the forms that the configurations use
proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
        return [string map {\\\" \" \\\\ \\} $value]
    }
    if {[regexp {^([^#]*?)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    return $text
}

# tables of one array kind (spec, corner, bench) as a list of dicts, from a file and its includes
proc datasheet::toml_tables {path kind} {
    set tables {}
    set current {}
    set section {}
    set includes {}
    foreach line [split [tables::read_file $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]} $line -> name]} {
            if {$section eq $kind} {
                lappend tables $current
            }
            set section $name
            set current {}
        } elseif {[regexp {^\[([A-Za-z_.]+)\]} $line -> name]} {
            if {$section eq $kind} {
                lappend tables $current
            }
            set section $name
            set current {}
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            if {$section eq "" && $key eq "include"} {
                lappend includes [datasheet::toml_value $value]
            } elseif {$section eq $kind} {
                dict set current $key [datasheet::toml_value $value]
            }
        }
    }
    if {$section eq $kind} {
        lappend tables $current
    }
    set root [file dirname [file dirname [file normalize $path]]]
    foreach include $includes {
        lappend tables {*}[datasheet::toml_tables [file join $root $include] $kind]
    }
    return $tables
}

# what a figure was measured on: the model, the schematic, the extracted layout, the routed layout or the RTL
proc datasheet::source {figure netlist folder} {
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model {return "model"}
        flow {return "routed layout"}
        logic {return "RTL"}
    }
    if {$netlist eq "layout"} {
        set kind "extracted layout"
    } else {
        set decks [glob -nocomplain -directory [file join $folder $bench] */cells.spice]
        if {[llength $decks] == 0} {
            error "no cells.spice under [file join $folder $bench] tells the netlist of $figure"
        }
        set kind "schematic"
        foreach deck $decks {
            if {[string first "extracted by Magic" [tables::read_file $deck]] >= 0} {
                set kind "extracted layout"
            }
        }
    }
    if {$bench eq "agree"} {
        return "model against $kind"
    }
    return $kind
}

# table.md rows joined with their specification rows and values.csv, in the order of table.md
proc datasheet::rows {folder config} {
    set specs [datasheet::toml_tables $config spec]
    foreach spec $specs {
        set about [dict get $spec about]
        if {[info exists named($about)]} {
            error "two rows of $config share the text '$about'"
        }
        set named($about) $spec
    }
    foreach entry [tables::values [tables::read_file [file join $folder values.csv]]] {
        lassign $entry row where value unit netlist
        lappend measured($row) $where $value
        set netlists($row) $netlist
    }
    set out {}
    foreach row [tables::table [tables::read_file [file join $folder table.md]]] {
        set about [dict get $row Row]
        if {![info exists named($about)]} {
            error "table.md row '$about' is not in $config"
        }
        set spec $named($about)
        set name [dict get $spec name]
        set typical ""
        if {[info exists measured($name)]} {
            foreach {where value} $measured($name) {
                if {$where eq "tt"} {
                    set typical [format %.4g $value]
                }
            }
            set source [datasheet::source [dict get $spec figure] $netlists($name) $folder]
        } elseif {[dict get $row Worst] ne ""} {
            error "table.md gives $name a figure that values.csv does not hold"
        } elseif {[file isdirectory [file join $folder [lindex [split [dict get $spec figure] .] 0]]]} {
            # the bench ran, but at some corner it printed no figure for this row
            set source [datasheet::source [dict get $spec figure] "" $folder]
        } else {
            set source "not run"
        }
        # the flow and the logic bench run once, at the corner that signoff calls tt
        set where [dict get $row Where]
        switch -glob -- [dict get $spec figure] {
            flow.leakage_nw {set where "Liberty ff_100C_1v95"; set typical ""}
            flow.* {set where "Liberty ss_100C_1v60 and ff_n40C_1v95"; set typical ""}
            logic.* {set where "RTL"; set typical ""}
        }

        # signoff's models kind calls every transistor figure schematic, so the status keeps only its verdict
        set status [string map {" on the schematic" "" " on the layout" ""} [dict get $row Status]]
        lappend out [dict merge $row [dict create Name $name Typical $typical Source $source Where $where Status $status]]
    }
    return $out
}

proc datasheet::section {text heading} {
    set start [string first "\n## $heading\n" "\n$text"]
    if {$start < 0} {
        error "README has no section $heading"
    }
    set body [string range $text [expr {$start + [string length "## $heading\n"]}] end]
    set end [string first "\n## " $body]
    if {$end >= 0} {
        set body [string range $body 0 $end]
    }
    return [string trim $body]
}

proc datasheet::diagram {text} {
    if {![regexp {\n(```\n.*?\n```)\n} $text -> block]} {
        error "README has no block diagram"
    }
    return $block
}

proc datasheet::verdict {folder} {
    set report [file join [file dirname $folder] report.json]
    if {[file readable $report] && [regexp {"verdict":\s*"([A-Z]+)"} [tables::read_file $report] -> verdict]} {
        return $verdict
    }
    return ""
}

proc datasheet::figure_table {rows} {
    set columns {Figure Name Typical Worst Where Limit Unit Source Status}
    set out [list "| [join $columns { | }] |" "|[string repeat {---|} [llength $columns]]"]
    foreach row $rows {
        set cells [list [dict get $row Row] [dict get $row Name] [dict get $row Typical] [dict get $row Worst] \
            [dict get $row Where] [dict get $row Limit] [dict get $row Unit] [dict get $row Source] [dict get $row Status]]
        lappend out "| [join $cells { | }] |"
    }
    return [join $out "\n"]
}

proc datasheet::corner_table {config} {
    set out [list "| Corner | Process | Supply | Temperature | Resistors and capacitors |" "|---|---|---|---|---|"]
    foreach corner [datasheet::toml_tables $config corner] {
        set passives "typical"
        if {[dict exists $corner res]} {
            set passives [dict get $corner res]
        }
        lappend out "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V\
            | [dict get $corner temp] C | $passives |"
    }
    return [join $out "\n"]
}

# spec folders paired with their configurations, as a list {folder config folder config ...}
proc datasheet::markdown {readme pairs run} {
    variable plots
    set out {}
    lappend out "# Furca datasheet"
    lappend out ""
    lappend out "Furca is a second-order, single-bit continuous-time delta-sigma modulator on SKY130 that\
        digitises the photocurrent of an ambient-light and proximity sensor. Its full scale is 1 uA, its\
        clock 8 MHz and its oversampling ratio 64, so its signal band is 62.5 kHz. After enable rises it\
        trims its first integrator's coefficient against a reference ramp and raises valid within 12 us."
    lappend out ""
    lappend out [datasheet::diagram $readme]
    lappend out ""
    lappend out "This page is generated by scripts/datasheet.tcl (`make datasheet`) from the tables that\
        $run left in [join [dict keys $pairs] { and }]. It is not edited by hand."
    foreach folder [dict keys $pairs] {
        set verdict [datasheet::verdict $folder]
        if {$verdict ne ""} {
            lappend out "The run that wrote $folder ended with the verdict $verdict."
        }
    }
    lappend out ""
    lappend out "## Ports"
    lappend out ""
    lappend out [datasheet::section $readme Ports]
    lappend out ""
    lappend out "## Operating conditions"
    lappend out ""
    lappend out "The supply range is 1.62 to 1.98 V and the temperature range is -20 to 85 C. The clock is\
        8 MHz with a 50% duty cycle, the reference current is 1 uA into iref and the reference voltage\
        is 1.2 V at vref. The input is a photodiode of 2 pF in parallel with 1 GOhm. Every figure is\
        measured at the corners below, and a row with its own conditions names them where it occurred."
    lappend out ""
    lappend out [datasheet::corner_table [lindex $pairs 1]]
    lappend out ""
    lappend out "The logic is timed by the OpenROAD flow on sky130_fd_sc_hd at the Liberty corners\
        ss_100C_1v60 and ff_n40C_1v95 with a 5% derate, and its leakage is read at ff_100C_1v95."
    lappend out ""
    lappend out "## Wake sequence"
    lappend out ""
    lappend out "Enable powers the analog up at once and resets the logic while it is low. After its\
        release is synchronised, the logic waits for the bias, runs a 4-bit successive approximation of\
        the shared trim code of both capacitor banks, resets both integrators for one cycle and releases\
        them together. Valid rises 16 cycles later, and the first word covers the 128 cycles after valid."
    lappend out ""
    lappend out "| Phase | Cycles | Time |"
    lappend out "|---|---|---|"
    lappend out "| enable synchronisation | 2 | 0.25 us |"
    lappend out "| bias, mirror and divider settling | 16 | 2.0 us |"
    lappend out "| calibration, 4 steps of 11 cycles | 44 | 5.5 us |"
    lappend out "| final code and reset | 1 | 0.125 us |"
    lappend out "| settling | 16 | 2.0 us |"
    lappend out "| total | 79 | 9.875 us |"
    lappend out ""
    lappend out "In each calibration step the main DAC charges the first integrator for exactly eight\
        periods, when force_dac reaches the modulator after its retiming latch has closed (see Ports).\
        The comparator checks y1 against vcal at the step's tenth edge."
    lappend out ""
    lappend out "## Figures"
    lappend out ""
    lappend out "Typical is the figure at tt and Worst the one nearest its limit, at the corner or\
        mismatch sample in Where. Source says whether a figure comes from the model, the schematic, the\
        extracted layout of the comparator core (with every other block as its schematic), the routed\
        layout of the logic or its RTL."
    foreach {folder config} $pairs {
        lappend out ""
        lappend out "### [file rootname [file tail $config]]"
        lappend out ""
        lappend out [datasheet::figure_table [datasheet::rows $folder $config]]
    }
    lappend out ""
    lappend out "## Plots"
    set missing {}
    foreach {image caption} $plots {
        if {[file exists [file join doc $image]]} {
            lappend out ""
            lappend out "$caption"
            lappend out ""
            lappend out "!\[[file rootname $image]\]($image)"
        } else {
            lappend missing $image
        }
    }
    if {[llength $missing] > 0} {
        lappend out ""
        lappend out "The plots [join $missing {, }] are not made yet."
    }
    return [join $out "\n"]
}

proc datasheet::write {readme pairs run output} {
    set text [datasheet::markdown [tables::read_file $readme] $pairs $run]
    set handle [open $output w]
    puts $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh scripts/datasheet.tcl OUTPUT RUN SPEC_FOLDER CONFIG ?SPEC_FOLDER CONFIG ...?"
        exit 2
    }
    if {[catch {datasheet::write README.md [lrange $argv 2 end] [lindex $argv 1] [lindex $argv 0]} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
