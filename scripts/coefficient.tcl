source [file join [file dirname [info script]] ngspice.tcl]

namespace eval coefficient {
    variable k1_nominal_mv 50.0
    variable k2_nominal 2.0
    variable ramp_periods 8
}

# k1 is the step of y1 in one period of main DAC current, from y1 before and after an 8-period ramp
proc coefficient::k1_mv {before after} {
    variable ramp_periods
    return [expr {($before - $after) / $ramp_periods * 1e3}]
}

# T/(R2 C2) from y2's slope at two input levels, which cancels the OTA's offset and any steady current
proc coefficient::k2 {slope_high slope_low input_high input_low period} {
    set step [expr {$input_high - $input_low}]
    if {$step == 0} {
        error "the two input levels are equal"
    }
    return [expr {($slope_low - $slope_high) * $period / $step}]
}

# c is half the direct DAC's step at the comparator node, in units of the nominal k1
proc coefficient::c {steered dumped} {
    variable k1_nominal_mv
    return [expr {($steered - $dumped) / 2.0 / ($k1_nominal_mv * 1e-3)}]
}

proc coefficient::error_pct {value nominal} {
    return [expr {abs($value - $nominal) / $nominal * 100.0}]
}

proc coefficient::bits {code prefix} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code $code is outside 0 to 15"
    }
    set params {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend params ${prefix}_$bit [expr {($code >> $bit) & 1}]
    }
    return $params
}

# where a command bench runs: the project root, the run folder, and signoff's header and netlist
proc coefficient::context {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    return [dict create root [pwd] folder $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST)]
}

proc coefficient::simulate {context name deck {params {}}} {
    dict with context {
        return [ngspice::values [ngspice::simulate $name $deck $root $folder $header $netlist $params]]
    }
}

# the trim code that the calibration on the whole modulator chooses, and k1 in mV from its first ramp at code 8
proc coefficient::calibrate {context} {
    set values [coefficient::simulate $context calibrate benches/coefficient_calibrate.sp]
    return [list [expr {round([ngspice::figure $values trim_code])}] [ngspice::figure $values k1_code8_mv]]
}

# k1 in mV at code and at the nominal code 7, from integrator 1's ramps
proc coefficient::ramps {context code} {
    set params [concat [coefficient::bits $code trimmed] [coefficient::bits 7 nominal]]
    set values [coefficient::simulate $context ramp benches/coefficient_ramp.sp $params]
    set k1 [coefficient::k1_mv [ngspice::figure $values y1_trimmed_start] [ngspice::figure $values y1_trimmed_end]]
    set k1_nominal_code [coefficient::k1_mv [ngspice::figure $values y1_nominal_start] [ngspice::figure $values y1_nominal_end]]
    return [list $k1 $k1_nominal_code]
}

proc coefficient::k2_at {context code} {
    set values [coefficient::simulate $context integrator2 benches/coefficient_k2.sp [coefficient::bits $code trimmed]]
    return [coefficient::k2 [ngspice::figure $values slope_high] [ngspice::figure $values slope_low] \
        [ngspice::figure $values input_high] [ngspice::figure $values input_low] [ngspice::figure $values period]]
}

proc coefficient::c_at {context code} {
    set values [coefficient::simulate $context direct benches/coefficient_direct.sp [coefficient::bits $code trimmed]]
    return [coefficient::c [ngspice::figure $values direct_steered] [ngspice::figure $values direct_dumped]]
}

# Both decks hold the modulator ahead of every other device, so that each kit device takes the draw
# that it has in the calibration deck.
proc coefficient::terms_at {context code} {
    set values [coefficient::simulate $context terms benches/coefficient_terms.sp [coefficient::bits $code trimmed]]
    set terms [dict create]
    foreach name {ota_offset_mv injection_mv tap_error_mv step_shift_mv} {
        dict set terms $name [ngspice::figure $values $name]
    }
    set values [coefficient::simulate $context trip benches/coefficient_trip.sp [coefficient::bits $code trimmed]]
    dict set terms trip_offset_mv [ngspice::figure $values trip_offset_mv]
    return $terms
}

# A step keeps its trial bit when y1 at the comparing edge lies below vcal plus the trip offset. The
# ramp starts at vcm plus OTA1's offset and the reset's charge, so the step keeps its bit once 8 k1
# exceeds 0.395 V by the offset, the charge and the tap error less the trip offset. The search tests
# code 8 in its first step, from a long reset, and every other code in a later step, which also carries
# the step shift.
proc coefficient::threshold_error_mv {terms {step later}} {
    foreach name {ota_offset_mv injection_mv tap_error_mv trip_offset_mv step_shift_mv} {
        if {![dict exists $terms $name]} {
            error "no $name among the threshold terms"
        }
        if {![string is double -strict [dict get $terms $name]]} {
            error "$name is not a number: [dict get $terms $name]"
        }
    }
    if {$step ni {first later}} {
        error "step $step is neither first nor later"
    }
    dict with terms {
        set error [expr {$ota_offset_mv + $injection_mv + $tap_error_mv - $trip_offset_mv}]
        if {$step eq "later"} {
            set error [expr {$error + $step_shift_mv}]
        }
    }
    return $error
}

# parts to run, the coefficients unless the environment names the terms too
proc coefficient::parts {} {
    global env
    set parts coefficients
    if {[info exists env(COEFFICIENT_PARTS)]} {
        set parts $env(COEFFICIENT_PARTS)
    }
    if {[llength $parts] == 0} {
        error "COEFFICIENT_PARTS names no part"
    }
    foreach part $parts {
        if {$part ni {coefficients terms}} {
            error "unknown part $part in COEFFICIENT_PARTS, expected coefficients or terms"
        }
    }
    return $parts
}

proc coefficient::main {} {
    set context [coefficient::context]
    set parts [coefficient::parts]
    if {"coefficients" in $parts} {
        coefficient::coefficients $context
    }
    if {"terms" in $parts} {
        coefficient::terms $context
    }
}

# The terms are measured at the nominal code 7. The reset's charge in mV scales with 1/C1, which moves
# it by a few percent of itself between the codes that the search chooses.
proc coefficient::terms {context} {
    set terms [coefficient::terms_at $context 7]
    dict for {name value} $terms {
        puts "$name = [format %.4f $value]"
    }
    puts "first_threshold_error_mv = [format %.4f [coefficient::threshold_error_mv $terms first]]"
    puts "threshold_error_mv = [format %.4f [coefficient::threshold_error_mv $terms later]]"
}

proc coefficient::coefficients {context} {
    variable k1_nominal_mv
    variable k2_nominal

    lassign [coefficient::calibrate $context] code
    lassign [coefficient::ramps $context $code] k1 k1_nominal_code
    set k2 [coefficient::k2_at $context $code]
    set c [coefficient::c_at $context $code]

    puts "trim_code = $code"
    puts "k1_mv = [format %.4f $k1]"
    puts "k1_untrimmed_mv = [format %.4f $k1_nominal_code]"
    puts "k2 = [format %.5f $k2]"
    puts "c = [format %.5f $c]"
    puts "k1_error_pct = [format %.4f [coefficient::error_pct $k1 $k1_nominal_mv]]"
    puts "k1_untrimmed_error_pct = [format %.4f [coefficient::error_pct $k1_nominal_code $k1_nominal_mv]]"
    puts "k2_error_pct = [format %.4f [coefficient::error_pct $k2 $k2_nominal]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch coefficient::main message]} {
        puts stderr "coefficient: $message"
        exit 1
    }
}
