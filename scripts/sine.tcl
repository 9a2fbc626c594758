source [file join [file dirname [info script]] sndr.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval sine {
    variable period 125e-9
    variable osr 64
    # the retimed bit moves at the falling edge, so it is read late in the period
    variable phase 100e-9
}

# a value with an ngspice scale suffix
proc sine::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f)?$} [string trim $text] -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        error "$text is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# start, periods and cycles from the deck's .param lines
proc sine::record_parameters {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach name {start periods cycles} {
        if {![regexp -nocase -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "$deck sets no $name"
        }
        dict set found $name [sine::number $value]
    }
    foreach name {periods cycles} {
        set value [dict get $found $name]
        if {$value != round($value) || $value < 1} {
            error "$name $value in $deck is not a whole count"
        }
        dict set found $name [expr {int(round($value))}]
    }
    return $found
}

# the column's level once a period, as 0 or 1 against half of the clock's high level
proc sine::sample_bits {path column start count} {
    variable period
    variable phase
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set index [lsearch -exact $names $column]
    set clock_index [lsearch -exact $names clock_level]
    if {$index < 1 || $clock_index < 1 || [lindex $names 0] ne "time"} {
        close $handle
        error "$path has no time, clock_level and $column columns"
    }

    set levels {}
    set clock_high 0.0
    set next [expr {$start + $phase}]
    set previous_time -1.0
    set previous_level 0.0
    set number 1
    while {[llength $levels] < $count && [gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            close $handle
            error "$path line $number has [llength $fields] fields, not [llength $names]"
        }
        set time [lindex $fields 0]
        set level [lindex $fields $index]
        set clock [lindex $fields $clock_index]
        if {![string is double -strict $time] || ![string is double -strict $level] || ![string is double -strict $clock]} {
            close $handle
            error "$path line $number is not a row of numbers"
        }
        set clock_high [expr {max($clock_high, $clock)}]
        while {$time >= $next && [llength $levels] < $count} {
            if {$previous_time < 0.0 || $time == $previous_time} {
                set value $level
            } else {
                set value [expr {$previous_level + ($level - $previous_level) * ($next - $previous_time) / ($time - $previous_time)}]
            }
            lappend levels $value
            set next [expr {$start + [llength $levels] * $period + $phase}]
        }
        set previous_time $time
        set previous_level $level
    }
    close $handle
    if {[llength $levels] < $count} {
        error "$path ends after [llength $levels] of $count periods"
    }
    if {$clock_high <= 0.0} {
        error "$path holds no clock"
    }
    set bits {}
    foreach level $levels {
        lappend bits [expr {$level > $clock_high / 2.0 ? 1 : 0}]
    }
    return $bits
}

# power of the harmonic of the given order against the signal, in dBc, from the measurement's spectrum
proc sine::harmonic_dbc {samples cycles osr order} {
    set length [llength $samples]
    set band [expr {$length / (2 * $osr)}]
    set guard $sndr::guard
    set harmonic [expr {$order * $cycles}]
    if {$order < 2 || $cycles - $guard <= $guard || $harmonic + $guard > $band} {
        error "harmonic $order of the signal at bin $cycles lies outside the band of $band bins"
    }

    set mean [expr {double([tcl::mathop::+ {*}$samples]) / $length}]
    set power [sndr::windowed_power $samples $mean]

    set signal 0.0
    set distortion 0.0
    for {set offset -$guard} {$offset <= $guard} {incr offset} {
        set signal [expr {$signal + [lindex $power [expr {$cycles + $offset}]]}]
        set distortion [expr {$distortion + [lindex $power [expr {$harmonic + $offset}]]}]
    }
    if {$signal <= 0.0 || $distortion <= 0.0} {
        error "the spectrum holds no signal or no power at harmonic $order"
    }
    return [expr {10.0 * log10($distortion / $signal)}]
}

# mean and amplitude of the sine of the given cycles that fits the record best
proc sine::fit {samples cycles} {
    set length [llength $samples]
    set step [expr {2.0 * acos(-1) * $cycles / $length}]
    set in_phase 0.0
    set quadrature 0.0
    set i 0
    foreach sample $samples {
        set in_phase [expr {$in_phase + $sample * sin($step * $i)}]
        set quadrature [expr {$quadrature + $sample * cos($step * $i)}]
        incr i
    }
    set mean [expr {double([tcl::mathop::+ {*}$samples]) / $length}]
    return [list $mean [expr {2.0 * hypot($in_phase, $quadrature) / $length}]]
}

# figures of one run folder, writing its sampled bits beside the waveform
proc sine::figures {folder} {
    variable osr
    variable period
    set record [sine::record_parameters [file join $folder run.sp]]
    dict with record {}
    set bits [sine::sample_bits [file join $folder sine.txt] bit_level $start $periods]
    set handle [open [file join $folder bits.txt] w]
    puts $handle [join $bits \n]
    close $handle
    set samples [sndr::read_record [file join $folder bits.txt]]

    set handle [open [file join $folder run.log]]
    set values [ngspice::values [read $handle]]
    close $handle
    lassign [sine::fit $samples $cycles] density amplitude
    return [dict create \
        start_us [expr {$start * 1e6}] \
        periods $periods \
        cycles $cycles \
        frequency_khz [expr {$cycles / ($periods * $period) / 1e3}] \
        sndr_db [sndr::measure $samples $cycles $osr] \
        third_harmonic_dbc [sine::harmonic_dbc $samples $cycles $osr 3] \
        ones_density $density \
        amplitude_fs $amplitude \
        trim_code [expr {int(round([ngspice::figure $values trim_code]))}] \
        t_valid_us [ngspice::figure $values t_valid_us] \
        y1_pp_mv [ngspice::figure $values y1_pp_mv] \
        y2_pp_mv [ngspice::figure $values y2_pp_mv] \
        power_mw [ngspice::figure $values power_mw]]
}

# a paragraph's words on lines of at most width characters
proc sine::wrap {text {width 100}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc sine::page {figures command model_sndr_db} {
    variable osr
    variable phase
    dict with figures {}
    set difference [expr {$sndr_db - $model_sndr_db}]
    if {$difference < 0.0} {
        set comparison "[format %.2f [expr {-$difference}]] dB below"
    } else {
        set comparison "[format %.2f $difference] dB above"
    }
    set band [expr {$periods / (2 * $osr)}]
    set noise_bins [expr {$band - 2 * $sndr::guard - 1 - $sndr::guard}]

    set generated "This page is generated by `make sine`, which runs `$command` and then `tclsh scripts/sine.tcl` on its run folder."
    set run "The run simulates the whole modulator on transistors at the corner tt (1.8 V, 27 C), with the\
        extracted netlist of the comparator core, every other block from its schematic and the control\
        logic in d_cosim. The photocurrent is 0.5 uA with a sine of 0.25 uA amplitude on it, which is -6 dBFS\
        of the 1 uA full scale, at [format %.3f $frequency_khz] kHz. The sine starts at [format %.1f $start_us] us, after valid\
        rose at [format %.2f $t_valid_us] us, and the record is the retimed bit over the $periods clock periods from\
        there, which hold exactly $cycles cycles of the sine. The bit is read once a period,\
        [format %.0f [expr {$phase * 1e9}]] ns after the rising clock edge, and `scripts/sndr.tcl` measures the record with a Hann\
        window over the band of fs/[expr {2 * $osr}]. The third harmonic comes from the same spectrum."
    set model "The real-number model reaches $model_sndr_db dB at tt in `signoff sim signoff/furca.toml model\
        --corner tt`, so this transistor run lies $comparison it. The record holds $band in-band bins, of\
        which $noise_bins count as noise, so the figure of a single record is uncertain by about a decibel."
    return "# Sine run

[sine::wrap $generated]

## Run

[sine::wrap $run]

## Results

| Figure | Value |
|---|---|
| SNDR | [format %.2f $sndr_db] dB |
| Third harmonic | [format %.1f $third_harmonic_dbc] dBc |
| Trim code | $trim_code |
| Density of ones | [format %.4f $ones_density] |
| Fitted amplitude of the bit stream | [format %.4f $amplitude_fs] of full scale |
| Peak-to-peak swing of y1 and y2 | [format %.0f $y1_pp_mv] mV and [format %.0f $y2_pp_mv] mV |
| Active power | [format %.2f $power_mw] mW |

[sine::wrap $model]"
}

proc sine::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh sine.tcl RUN_FOLDER PAGE COMMAND MODEL_SNDR_DB"
    }
    lassign $arguments folder page command model_sndr_db
    set figures [sine::figures $folder]
    dict for {key value} $figures {
        puts "$key = $value"
    }
    set handle [open $page w]
    puts $handle [sine::page $figures $command $model_sndr_db]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sine::main $argv} message]} {
        puts stderr "sine: $message"
        exit 1
    }
}
