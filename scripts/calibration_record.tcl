source [file join [file dirname [info script]] tables.tcl]

namespace eval calibration {
    variable k1_nominal_mv 50.0
    variable threshold_mv 395.0
    variable bank_step 0.024
    variable limit_pct 5.0
    variable offset_budget_mv 2.7
    variable terms {ota_offset_mv injection_mv tap_error_mv trip_offset_mv step_shift_mv}
    variable term_titles {
        ota_offset_mv "OTA1 offset"
        injection_mv "reset injection"
        tap_error_mv "tap error"
        trip_offset_mv "trip offset, subtracted"
        step_shift_mv "later step's shift"
    }
    variable required {trim_code k1_mv k1_untrimmed_mv k2_error_pct ota_offset_mv injection_mv tap_error_mv
        trip_offset_mv step_shift_mv first_threshold_error_mv threshold_error_mv}
}

# figures printed as "name = number" in one sample's log of the coefficient bench
proc calibration::figures {path} {
    variable required
    set figures [dict create]
    foreach line [split [tables::read_file $path] "\n"] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $required} {
            if {![string is double -strict $value]} {
                error "$path: $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }
    return $figures
}

proc calibration::signed_error_pct {k1_mv} {
    variable k1_nominal_mv
    return [expr {($k1_mv - $k1_nominal_mv) / $k1_nominal_mv * 100.0}]
}

# k1 at the next code up from k1 at this code, with the bank's nominal step of C1 at code 7
proc calibration::next_k1_mv {k1_mv k1_code7_mv} {
    variable bank_step
    foreach value [list $k1_mv $k1_code7_mv] {
        if {![string is double -strict $value] || $value <= 0} {
            error "k1 of $value mV gives no next code"
        }
    }
    return [expr {1.0 / (1.0 / $k1_mv + $bank_step / $k1_code7_mv)}]
}

# The search tests code 8 in its first step and every other code in a later one. It keeps the code
# it ends on, unless that is 0, and rejects the code above it, unless that is 16.
proc calibration::bounded {code k1_mv k1_code7_mv first later} {
    variable threshold_mv
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code $code is outside 0 to 15"
    }
    set held 1
    if {$code > 0 && 8.0 * $k1_mv - $threshold_mv < ($code == 8 ? $first : $later)} {
        set held 0
    }
    if {$code < 15} {
        set k1_next [calibration::next_k1_mv $k1_mv $k1_code7_mv]
        if {8.0 * $k1_next - $threshold_mv >= ($code == 7 ? $first : $later)} {
            set held 0
        }
    }
    return $held
}

# mean, sample standard deviation and worst absolute value
proc calibration::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need at least two samples, got $count"
    }
    set sum 0.0
    set worst 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set worst [expr {max($worst, abs($value))}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}] $worst]
}

# each term's mean and sigma, and the same for both threshold errors
proc calibration::budget {samples} {
    variable terms
    set budget [dict create]
    foreach name [concat $terms first_threshold_error_mv threshold_error_mv] {
        set values {}
        foreach sample $samples {
            lappend values [dict get $sample $name]
        }
        dict set budget $name [lrange [calibration::statistics $values] 0 1]
    }
    return $budget
}

proc calibration::root_sum_square {budget} {
    variable terms
    set variances 0.0
    foreach name $terms {
        set variances [expr {$variances + [lindex [dict get $budget $name] 1] ** 2}]
    }
    return [expr {sqrt($variances)}]
}

proc calibration::largest {budget} {
    variable terms
    set largest ""
    set widest -1.0
    foreach name $terms {
        set sigma [lindex [dict get $budget $name] 1]
        if {$sigma > $widest} {
            set largest $name
            set widest $sigma
        }
    }
    return $largest
}

proc calibration::record {folder count} {
    set samples {}
    set errors {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set figures [calibration::figures [file join $folder tt_sample_$sample command.log]]
        set code [expr {round([dict get $figures trim_code])}]
        set error [calibration::signed_error_pct [dict get $figures k1_mv]]
        lappend errors $error
        dict set figures sample $sample
        dict set figures trim_code $code
        dict set figures k1_error $error
        dict set figures bounded [calibration::bounded $code [dict get $figures k1_mv] [dict get $figures k1_untrimmed_mv] \
            [dict get $figures first_threshold_error_mv] [dict get $figures threshold_error_mv]]
        lappend samples $figures
    }
    return [list $samples [calibration::statistics $errors]]
}

proc calibration::markdown {samples statistics source} {
    variable threshold_mv
    variable offset_budget_mv
    variable bank_step
    variable limit_pct
    variable terms
    variable term_titles
    lassign $statistics mean sigma worst
    set count [llength $samples]
    set budget [calibration::budget $samples]
    set reach [expr {abs($mean) + 3.0 * $sigma}]
    set lines {}

    lappend lines "# Calibration over mismatch" ""
    lappend lines "This file is generated by `make calibration` with scripts/calibration_record.tcl from $source. Each sample is a fixed-seed mismatch draw at the typical corner, calibrated on the whole modulator and then measured with integrator ramps at the code that its calibration chose. The comparator core is its extracted netlist and every other block is its schematic." ""
    lappend lines "The threshold terms of each sample come from two more decks at code 7 in the same run. Each holds the modulator ahead of every other device, so that every device takes the draw that it has in the calibration deck. The first deck runs two steps of the search with the logic's control lines, one from a long reset and one after it. It gives OTA1's offset as y1 less vcm in reset, the reset injection as the step of y1 in the 36 ns after release, and the tap error as vcm at rest less vcal at the first comparing edge, less 0.395 V. The later step's shift is how much higher y1 stands against vcal at its comparing edge than at the first step's. The second deck finds the comparator's trip point in calibration at y1 by bisection to 0.25 mV and gives it less vcal." ""
    lappend lines "A step keeps its trial bit once 8 k1 exceeds 0.395 V by the threshold error, which is the OTA offset, the injection and the tap error less the trip offset. The search tests code 8 in its first step and every other code in a later step, whose threshold error also takes the shift. The table gives the later steps' threshold error." ""
    lappend lines "| Sample | Trim code | k1 (mV) | k1 error (%) | T/(R2 C2) error (%) | OTA1 offset (mV) | Reset injection (mV) | Tap error (mV) | Trip offset (mV) | Later step's shift (mV) | Threshold error (mV) | Code bounds it |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set held 0
    foreach figures $samples {
        dict with figures {
            lappend lines [format "| %d | %d | %.3f | %+.2f | %.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %s |" \
                $sample $trim_code $k1_mv $k1_error $k2_error_pct $ota_offset_mv $injection_mv $tap_error_mv \
                $trip_offset_mv $step_shift_mv $threshold_error_mv [expr {$bounded ? "yes" : "no"}]]
            incr held $bounded
        }
    }
    lappend lines ""
    lappend lines [format "Over the %d samples the k1 error after trim has a mean of %+.2f%% and a sample standard deviation of %.2f%%, so the mean and three standard deviations reach %.3f%%, and the largest is %.2f%% against the specification's %g%%." \
        $count $mean $sigma $reach $worst $limit_pct]
    lappend lines ""
    lappend lines [format "The code that a sample's calibration chose bounds its threshold error. The search keeps that code only if 8 k1 there reaches 0.395 V plus the threshold error of the step that tests it, and rejects the next code up only if 8 k1 there falls short of its own. The next code's k1 comes from k1 at the chosen code and the bank's nominal step of %.1f%% of C1 at code 7. Both bounds hold in %d of the %d samples." \
        [expr {100.0 * $bank_step}] $held $count]
    lappend lines ""

    lappend lines "## k1 budget" ""
    lappend lines "| Term | Mean (mV) | Sigma (mV) |"
    lappend lines "|---|---|---|"
    foreach name $terms {
        lassign [dict get $budget $name] term_mean term_sigma
        lappend lines [format "| %s | %+.2f | %.2f |" [dict get $term_titles $name] $term_mean $term_sigma]
    }
    lassign [dict get $budget first_threshold_error_mv] first_mean first_sigma
    lappend lines [format "| threshold error, first step | %+.2f | %.2f |" $first_mean $first_sigma]
    lassign [dict get $budget threshold_error_mv] sum_mean sum_sigma
    lappend lines [format "| threshold error, later steps | %+.2f | %.2f |" $sum_mean $sum_sigma]
    lappend lines ""

    set rss [calibration::root_sum_square $budget]
    set rounding [expr {100.0 * $bank_step / sqrt(12.0)}]
    set implied [expr {$sigma > $rounding ? sqrt($sigma ** 2 - $rounding ** 2) * $threshold_mv / 100.0 : 0.0}]
    lappend lines [format "The terms' sigmas add in root-sum-square to %.2f mV, against %.2f mV for the sigma of the later steps' threshold error over the same samples, and the difference is the terms' correlation. The architecture's budget for k1 after trim gives the comparator and OTA offsets %.1f mV at one sigma. Without the rounding's %.2f%%, a uniform error over one step of the bank, the sigma of the k1 error implies %.1f mV of threshold error, since 1 mV on 0.395 V moves k1 by 0.25%%." \
        $rss $sum_sigma $offset_budget_mv $rounding $implied]
    lappend lines ""
    set largest [calibration::largest $budget]
    set largest_title [string map {", subtracted" ""} [dict get $term_titles $largest]]
    set largest_sigma [lindex [dict get $budget $largest] 1]
    if {$reach > $limit_pct} {
        lappend lines [format "The mean and three standard deviations of the k1 error reach %.3f%%, over the %g%% limit. The largest term is the %s with a sigma of %.2f mV, so it is the design item for the calibration's threshold." \
            $reach $limit_pct $largest_title $largest_sigma]
    } else {
        lappend lines [format "The mean and three standard deviations of the k1 error reach %.3f%%, which leaves %.3f%% to the %g%% limit. The largest term is the %s with a sigma of %.2f mV, %.1f times the one-sigma budget, so any margin would come from it." \
            $reach [expr {$limit_pct - $reach}] $limit_pct $largest_title $largest_sigma [expr {$largest_sigma / $offset_budget_mv}]]
    }
    return "[join $lines "\n"]\n"
}

proc calibration::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: calibration_record.tcl FOLDER COUNT SOURCE OUTPUT"
    }
    lassign $arguments folder count source output
    if {![string is integer -strict $count]} {
        error "sample count $count is not a whole number"
    }
    lassign [calibration::record $folder $count] samples statistics
    set text [calibration::markdown $samples $statistics $source]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {calibration::main $argv} message]} {
        puts stderr "calibration_record: $message"
        exit 1
    }
}
