namespace eval logic {
    variable rtl {rtl/furca_ctrl.sv rtl/furca_sinc2.sv rtl/furca_logic.sv}
    variable model {model/furca_model.sv model/furca_model_top.sv}
}

# the count that a log prints once as "name = N"
proc logic::count {text name} {
    set lines [regexp -all -inline -line "^$name = (.*)\$" $text]
    set found [expr {[llength $lines] / 2}]
    if {$found == 0} {
        error "no $name line"
    }
    if {$found > 1} {
        error "$name printed $found times"
    }
    set value [string trim [lindex $lines 1]]
    if {![string is digit -strict $value]} {
        error "$name is not a count: $value"
    }
    return [scan $value %d]
}

# Verilator prints a report line even when it warns, so the warnings are looked for.
proc logic::lint_clean {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^%(Warning|Error)} $line]} {
            error "lint: [string trim $line]"
        }
    }
    if {![regexp -line {^- V e r i l a t i o n   R e p o r t} $text]} {
        error "lint printed no report"
    }
}

proc logic::summary {bench_log reset_log lint_log} {
    set checks [logic::count $bench_log checks]
    set failures [logic::count $bench_log failures]
    set samples [logic::count $reset_log samples]
    set unknown [logic::count $reset_log unknown_outputs]
    if {$checks == 0} {
        error "the logic bench made no checks"
    }
    if {$samples == 0} {
        error "the reset test sampled no outputs"
    }
    if {$failures > $checks} {
        error "more failures ($failures) than checks ($checks)"
    }
    logic::lint_clean $lint_log
    return [list failures $failures unknown_outputs $unknown checks $checks reset_samples $samples]
}

# run a command and return its output, which is also kept in log
proc logic::run {log args} {
    set status [catch {exec {*}$args 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "[lindex $args 0] failed, see $log: [lrange [split $output "\n"] end-4 end]"
    }
    return $output
}

proc logic::main {} {
    variable rtl
    variable model
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder build/logic
    }
    file mkdir $folder
    set bench [file join $folder furca_logic_bench]
    set reset [file join $folder furca_reset_test]

    # compile
    logic::run $bench.compile.log iverilog -g2012 -o $bench verification/furca_logic_bench.sv {*}$model {*}$rtl
    logic::run $reset.compile.log iverilog -g2012 -o $reset verification/furca_reset_test.sv {*}$rtl

    # simulate
    set bench_log [logic::run $bench.log vvp -n $bench]
    set reset_log [logic::run $reset.log vvp -n $reset]

    # lint
    set lint_log [logic::run [file join $folder lint.log] verilator --lint-only -Wall --top-module furca_logic {*}$rtl]

    foreach {name value} [logic::summary $bench_log $reset_log $lint_log] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
