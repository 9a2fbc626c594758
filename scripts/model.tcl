source [file join [file dirname [info script]] coefficient.tcl]
source [file join [file dirname [info script]] sndr.tcl]

namespace eval model {
    variable bank_step 0.024
    variable period 125e-9
    # the edge bench's ten cases, in its order, as the comparator input in uV
    variable edge_inputs_uv {-10 10 -100 100 -1000 1000 -10000 10000 -100000 100000}
    # an edge case whose bit did not change finds a later edge, more than this after its clock
    variable unresolved_ns 100
    variable sine_cycles 23
    variable record_periods 16384
    variable osr 64
    variable offset_ua 0.5
    variable amplitude_ua 0.25
    variable words_shown 4
    variable sources {rtl/furca_ctrl.sv rtl/furca_sinc2.sv rtl/furca_logic.sv model/furca_model.sv
        model/furca_model_top.sv model/furca_model_bench.sv}
}

proc model::bank_scale {code} {
    variable bank_step
    coefficient::bits $code check
    return [expr {1.0 + $bank_step * ($code - 7)}]
}

# a coefficient that goes as the inverse of a bank's capacitance, measured at code, at code 7
proc model::at_code_seven {value code} {
    return [expr {$value * [model::bank_scale $code]}]
}

# y2's step per period in mV between DAC2 bits of 1 and 0
proc model::b_mv {slope_one slope_zero period} {
    return [expr {($slope_one - $slope_zero) * $period * 1e3}]
}

# g from the peak of the two integrators with the resonator closed, (2 pi f T)^2
proc model::g_from_peak {peak_khz period} {
    if {$peak_khz <= 0} {
        error "resonance peak $peak_khz kHz is not positive"
    }
    return [expr {(2.0 * acos(-1) * $peak_khz * 1e3 * $period) ** 2}]
}

# an integrator's closed-loop pole at code, between the loop's crossovers at codes 0 and 15
proc model::pole_mhz {code crossover_code0_mhz crossover_code15_mhz} {
    coefficient::bits $code check
    if {$crossover_code0_mhz <= 0 || $crossover_code15_mhz <= 0} {
        error "a loop crossover is not positive"
    }
    return [expr {$crossover_code0_mhz + ($crossover_code15_mhz - $crossover_code0_mhz) * $code / 15.0}]
}

# pairs of input in uV and DAC edge delay in ps, sorted by input, without the cases that did not
# resolve; returns the table and the count left out
proc model::delay_table {delays_s} {
    variable edge_inputs_uv
    variable unresolved_ns
    if {[llength $delays_s] != [llength $edge_inputs_uv]} {
        error "the edge bench gave [llength $delays_s] delays for [llength $edge_inputs_uv] cases"
    }
    set rows {}
    set dropped 0
    foreach input $edge_inputs_uv delay $delays_s {
        if {![string is double -strict $delay]} {
            error "edge delay $delay is not a number"
        }
        if {$delay > $unresolved_ns * 1e-9} {
            incr dropped
            continue
        }
        if {$delay < 0} {
            error "edge delay $delay comes before its clock edge"
        }
        lappend rows [list $input [expr {$delay * 1e12}]]
    }
    set rows [lsort -real -index 0 $rows]
    set negative [llength [lsearch -all -regexp $rows {^-}]]
    if {$negative == 0 || $negative == [llength $rows]} {
        error "the edge cases of one sign all failed to resolve"
    }
    return [list $rows $dropped]
}

# the model's parameter file, name and value a line, then the delay table
proc model::parameter_text {parameters table comment} {
    set lines [list "# $comment"]
    dict for {name value} $parameters {
        lappend lines "$name $value"
    }
    foreach row $table {
        lappend lines "delay [lindex $row 0] [format %.3f [lindex $row 1]]"
    }
    return "[join $lines \n]\n"
}

# block runs at the trim code
# Coefficients go to the file at code 7, from which the model scales every code. The comparator's
# offsets and the calibration threshold keep their nominal values. Their trip searches would take
# longer than every other block run together, for a fraction of a code and of a decibel.
# A bench that has measured k1 already passes it with the code it was measured at, which saves the ramps.
proc model::blocks {context code {k1_measured {}}} {
    variable period
    set parameters [dict create]

    if {[llength $k1_measured] == 2} {
        lassign $k1_measured k1 k1_code
    } else {
        lassign [coefficient::ramps $context $code] k1
        set k1_code $code
    }
    dict set parameters k1_mv [format %.5f [model::at_code_seven $k1 $k1_code]]
    dict set parameters k2 [format %.5f [model::at_code_seven [coefficient::k2_at $context $code] $code]]

    set values [coefficient::simulate $context dac2 benches/coefficient_b.sp [coefficient::bits $code trimmed]]
    set b [model::b_mv [ngspice::figure $values slope_one] [ngspice::figure $values slope_zero] [ngspice::figure $values period]]
    dict set parameters b_mv [format %.4f [model::at_code_seven $b $code]]

    dict set parameters c [format %.5f [coefficient::c_at $context $code]]

    # the resonance bench runs at code 7
    set values [coefficient::simulate $context resonance benches/resonance.sp]
    dict set parameters g [format %.6e [model::g_from_peak [ngspice::figure $values f_peak_khz] $period]]

    # closed-loop poles from the loops' crossovers
    set values [coefficient::simulate $context stb1 benches/stb1.sp]
    dict set parameters pole1_mhz [format %.3f [model::pole_mhz $code \
        [ngspice::figure $values ugf_code0_mhz] [ngspice::figure $values ugf_code15_mhz]]]
    set values [coefficient::simulate $context stb2 benches/stb2.sp]
    dict set parameters pole2_mhz [format %.3f [model::pole_mhz $code \
        [ngspice::figure $values ugf_code0_mhz] [ngspice::figure $values ugf_code15_mhz]]]
    set values [coefficient::simulate $context stb3 benches/stb3.sp]
    dict set parameters pole3_mhz [format %.3f [ngspice::figure $values ugf_inverter_mhz]]

    # DAC edge delay of each edge case
    set values [coefficient::simulate $context edge benches/model_edge.sp]
    set delays {}
    for {set k 0} {$k < 10} {incr k} {
        lappend delays [ngspice::figure $values edge_delay_$k]
    }
    lassign [model::delay_table $delays] table dropped

    # main DAC charge
    set values [coefficient::simulate $context dacq benches/dacq.sp]
    dict set parameters pulse_error_ps [format %.3f [ngspice::figure $values pulse_error_ps]]
    dict set parameters one_error_ps [format %.3f [ngspice::figure $values one_error_ps]]

    return [list $parameters $table $dropped]
}

# compile the model bench into folder and run it at a constant or sine input; returns its printed values
proc model::simulate {folder parameter_file record {arguments {}}} {
    variable sources
    set image [file join $folder furca_model_bench]
    exec iverilog -g2012 -o $image {*}$sources
    set log [file join $folder [file rootname [file tail $record]].log]
    set status [catch {exec vvp -n $image +parameters=$parameter_file +record=$record {*}$arguments > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status || [regexp -line {^(FATAL|ERROR)} $text]} {
        error "the model bench failed: [string trim $text]"
    }
    return $text
}

proc model::words {text} {
    set words {}
    foreach {- word} [regexp -all -inline -line {^word\d+ = (\d+)$} $text] {
        lappend words $word
    }
    return $words
}

proc model::main {} {
    variable sine_cycles
    variable record_periods
    variable osr
    variable offset_ua
    variable amplitude_ua
    global env
    set context [coefficient::context]
    set folder [dict get $context folder]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]

    lassign [coefficient::calibrate $context] code
    lassign [model::blocks $context $code] parameters table dropped
    set parameter_file [file join $folder furca_model.parameters]
    set handle [open $parameter_file w]
    puts -nonewline $handle [model::parameter_text $parameters $table \
        "block runs at the $corner corner, measured at the transistor trim code $code"]
    close $handle

    set record [file join $folder model_bits.txt]
    set text [model::simulate $folder $parameter_file $record \
        [list +offset_ua=$offset_ua +amplitude_ua=$amplitude_ua +cycles=$sine_cycles +periods=$record_periods]]
    set values [ngspice::values $text]
    set sndr [sndr::measure [sndr::read_record $record] $sine_cycles $osr]

    puts "sndr_db = [format %.3f $sndr]"
    puts "model_trim_code = [expr {round([ngspice::figure $values model_trim_code])}]"
    puts "trim_code = $code"
    dict for {name value} $parameters {
        puts "$name = $value"
    }
    foreach row $table {
        lassign $row input delay
        puts "delay_[expr {$input < 0 ? "minus_" : ""}][expr {abs(round($input))}]uv_ps = [format %.3f $delay]"
    }
    puts "delay_cases_dropped = $dropped"
    puts "first_words: [join [model::words $text] { }]"
    puts "sndr_db comes from the real-number model in Icarus, at -6 dBFS with parameters from this corner's transistor block runs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
