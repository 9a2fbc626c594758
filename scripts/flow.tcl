source [file join [file dirname [info script]] tables.tcl]

namespace eval flow {
    variable timed_corners {slow fast}
}

# worst slack of one kind (max for setup, min for hold) from a corner's timing report
proc flow::worst_slack {text kind} {
    set number $tables::number
    set found {}
    foreach line [split $text "\n"] {
        if {[string match "worst slack $kind*" $line]} {
            if {![regexp "^worst slack $kind ($number)\\s*\$" $line -> value]} {
                error "unreadable slack line: $line"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines of worst slack $kind"
    }
    return [lindex $found 0]
}

proc flow::report_corner {text} {
    if {![regexp {^corner (\S+)} $text -> corner]} {
        error "timing report names no corner"
    }
    return $corner
}

# worst over the corners, each of which must be there
proc flow::worst {slacks} {
    variable timed_corners
    set worst {}
    foreach corner $timed_corners {
        if {![dict exists $slacks $corner]} {
            error "no slack at corner $corner"
        }
        set value [dict get $slacks $corner]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# entries of the router's DRC report, which must agree with the last count in its log
proc flow::drc_count {report log} {
    set entries 0
    foreach line [split $report "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr entries
        } elseif {![string is space [string index $line 0]]} {
            error "unreadable DRC report line: $line"
        }
    }
    set counts [regexp -all -inline {Number of violations = ([0-9]+)\.} $log]
    if {[llength $counts] == 0} {
        error "the router's log gives no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $entries} {
        error "the router's log ends with $last violations and its report lists $entries"
    }
    return $entries
}

# nets that break the antenna rule at the last check of the routing step
proc flow::antenna_nets {log} {
    set counts [regexp -all -inline {Found ([0-9]+) net violations\.} $log]
    if {[llength $counts] == 0} {
        error "the routing log holds no antenna check"
    }
    return [lindex $counts end]
}

# leakage of the Total row of one corner's report_power, in nW
proc flow::leakage_nw {text corner} {
    set number $tables::number
    set start [string first "report_power" $text]
    if {$start < 0} {
        error "the final report has no power section"
    }
    set section [string range $text $start end]
    set at [string first "Corner: $corner\n" $section]
    if {$at < 0} {
        error "the power section has no corner $corner"
    }
    foreach line [lrange [split [string range $section $at end] "\n"] 1 end] {
        if {[string match "Corner:*" $line]} {
            break
        }
        if {[string match "Total *" $line]} {
            if {![regexp "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s" $line -> internal switching leakage total]} {
                error "unreadable power line: $line"
            }
            return [expr {$leakage * 1e9}]
        }
    }
    error "corner $corner has no Total power line"
}

proc flow::figures {reports logs} {
    variable timed_corners
    set setup {}
    set hold {}
    foreach corner $timed_corners {
        set text [tables::read_file [file join $reports timing_$corner.rpt]]
        if {[flow::report_corner $text] ne $corner} {
            error "timing_$corner.rpt holds corner [flow::report_corner $text]"
        }
        dict set setup $corner [flow::worst_slack $text max]
        dict set hold $corner [flow::worst_slack $text min]
    }
    set route_log [tables::read_file [file join $logs 5_2_route.log]]
    set drc [flow::drc_count [tables::read_file [file join $reports 5_route_drc.rpt]] $route_log]
    set antenna [flow::antenna_nets $route_log]
    set leakage [flow::leakage_nw [tables::read_file [file join $reports 6_finish.rpt]] hot]

    set out [list setup_slack_ns [flow::worst $setup] hold_slack_ns [flow::worst $hold]]
    foreach corner $timed_corners {
        lappend out setup_slack_${corner}_ns [dict get $setup $corner] hold_slack_${corner}_ns [dict get $hold $corner]
    }
    lappend out drc_violations $drc antenna_nets $antenna violations [expr {$drc + $antenna}] leakage_nw $leakage
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {exec sh [file join $root flow run.sh] >@ stdout 2>@ stderr} message]} {
        puts stderr "flow failed: $message"
        exit 1
    }
    set base [file join $root build flow]
    if {[catch {flow::figures [file join $base reports sky130hd furca_logic base] \
            [file join $base logs sky130hd furca_logic base]} figures]} {
        puts stderr "flow reports: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
