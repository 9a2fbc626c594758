source [file join [file dirname [info script]] model.tcl]

namespace eval agree {
    variable input_ua 0.3
    variable full_scale_word 4096
    variable model_periods 200
}

# first words of model and transistors, apart, in % of full scale
proc agree::word_difference_pct {model_word transistor_word} {
    variable full_scale_word
    foreach word [list $model_word $transistor_word] {
        if {![string is integer -strict $word] || $word < 0 || $word > $full_scale_word} {
            error "word $word is outside 0 to $full_scale_word"
        }
    }
    return [expr {abs($model_word - $transistor_word) * 100.0 / $full_scale_word}]
}

# the larger of the two integrators' swing differences, in % of the transistors' swing
proc agree::swing_difference_pct {model_y1 transistor_y1 model_y2 transistor_y2} {
    set worst 0.0
    foreach model [list $model_y1 $model_y2] transistor [list $transistor_y1 $transistor_y2] {
        if {![string is double -strict $model] || ![string is double -strict $transistor]} {
            error "a swing is not a number"
        }
        if {$transistor <= 0 || $model < 0} {
            error "a swing of $model or $transistor mV cannot be compared"
        }
        set worst [expr {max($worst, abs($model - $transistor) * 100.0 / $transistor)}]
    }
    return $worst
}

proc agree::main {} {
    variable input_ua
    variable model_periods
    global env
    set context [coefficient::context]
    set folder [dict get $context folder]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]

    # whole modulator on transistors, which also gives the trim code and k1 from the first ramp
    # The first calibration step always tries code 8.
    set transistor [coefficient::simulate $context transistors benches/wake.sp \
        [list photocurrent [expr {$input_ua * 1e-6}]]]
    set code [expr {round([ngspice::figure $transistor trim_code])}]
    set transistor_word [expr {round([ngspice::figure $transistor sinc2_word])}]
    set k1_code8 [ngspice::figure $transistor k1_code8_mv]

    # model with this corner's block runs at the same code
    lassign [model::blocks $context $code [list $k1_code8 8]] parameters table dropped
    set parameter_file [file join $folder furca_model.parameters]
    set handle [open $parameter_file w]
    puts -nonewline $handle [model::parameter_text $parameters $table \
        "block runs at the $corner corner at the transistor trim code $code, k1 from the first calibration ramp"]
    close $handle
    set text [model::simulate $folder $parameter_file [file join $folder model_bits.txt] \
        [list +offset_ua=$input_ua +amplitude_ua=0 +periods=$model_periods]]
    set model [ngspice::values $text]
    set words [model::words $text]
    if {[llength $words] == 0} {
        error "the model printed no word"
    }
    set model_word [lindex $words 0]

    puts "trim_code = $code"
    puts "model_trim_code = [expr {round([ngspice::figure $model model_trim_code])}]"
    puts "k1_code8_mv = $k1_code8"
    puts "sinc2_word_transistors = $transistor_word"
    puts "sinc2_word_model = $model_word"
    puts "sinc2_diff_pct = [format %.4f [agree::word_difference_pct $model_word $transistor_word]]"
    foreach name {y1_pp_mv y2_pp_mv} {
        puts "${name}_transistors = [format %.3f [ngspice::figure $transistor $name]]"
        puts "${name}_model = [format %.3f [ngspice::figure $model $name]]"
    }
    puts "swing_diff_pct = [format %.3f [agree::swing_difference_pct \
        [ngspice::figure $model y1_pp_mv] [ngspice::figure $transistor y1_pp_mv] \
        [ngspice::figure $model y2_pp_mv] [ngspice::figure $transistor y2_pp_mv]]]"
    puts "delay_cases_dropped = $dropped"
    puts "the first words at $input_ua uA come from the transistors (extracted comparator core, schematic blocks) and from the real-number model with this corner's parameters"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch agree::main message]} {
        puts stderr "agree: $message"
        exit 1
    }
}
