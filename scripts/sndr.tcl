namespace eval sndr {
    variable shortest 4096
    # bins beside DC and each side of the signal that the Hann window's main lobe reaches
    variable guard 2
}

# one number a line, blank lines ignored
proc sndr::read_record {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set samples {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict $line] || [string match -nocase *nan* $line] || [string match -nocase *inf* $line]} {
            error "$path line $number is not a number: $line"
        }
        lappend samples [expr {double($line)}]
    }
    if {[llength $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

# periodic Hann window
proc sndr::hann {length} {
    set window {}
    set step [expr {2.0 * acos(-1) / $length}]
    for {set i 0} {$i < $length} {incr i} {
        lappend window [expr {0.5 - 0.5 * cos($step * $i)}]
    }
    return $window
}

# squared magnitude of bins 0 to length/2 of a real record, radix-2 in place
# power spectrum of a record with its mean removed, under a Hann window
proc sndr::windowed_power {samples mean} {
    set windowed {}
    foreach sample $samples weight [sndr::hann [llength $samples]] {
        lappend windowed [expr {($sample - $mean) * $weight}]
    }
    return [sndr::power_spectrum $windowed]
}

proc sndr::power_spectrum {samples} {
    set length [llength $samples]
    set stages 0
    while {(1 << $stages) < $length} {
        incr stages
    }
    if {(1 << $stages) != $length} {
        error "the record's length $length is not a power of two"
    }

    # bit-reversed order
    set real [lrepeat $length 0.0]
    set imaginary [lrepeat $length 0.0]
    for {set i 0} {$i < $length} {incr i} {
        set reversed 0
        for {set bit 0} {$bit < $stages} {incr bit} {
            set reversed [expr {($reversed << 1) | (($i >> $bit) & 1)}]
        }
        lset real $reversed [lindex $samples $i]
    }

    # butterflies
    for {set size 2} {$size <= $length} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1) / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set twiddle_real [expr {cos($angle * $k)}]
            set twiddle_imaginary [expr {sin($angle * $k)}]
            for {set start $k} {$start < $length} {incr start $size} {
                set other [expr {$start + $half}]
                set a_real [lindex $real $start]
                set a_imaginary [lindex $imaginary $start]
                set b_real [lindex $real $other]
                set b_imaginary [lindex $imaginary $other]
                set product_real [expr {$b_real * $twiddle_real - $b_imaginary * $twiddle_imaginary}]
                set product_imaginary [expr {$b_real * $twiddle_imaginary + $b_imaginary * $twiddle_real}]
                lset real $start [expr {$a_real + $product_real}]
                lset imaginary $start [expr {$a_imaginary + $product_imaginary}]
                lset real $other [expr {$a_real - $product_real}]
                lset imaginary $other [expr {$a_imaginary - $product_imaginary}]
            }
        }
    }

    set power {}
    for {set i 0} {$i <= $length / 2} {incr i} {
        lappend power [expr {[lindex $real $i] ** 2 + [lindex $imaginary $i] ** 2}]
    }
    return $power
}

# SNDR in dB of a record with a sine of the given number of cycles, over the band of fs/(2 osr)
# The signal takes its bin and the guard bins each side, and every other in-band bin above the
# guard bins of DC counts as noise or distortion.
proc sndr::measure {samples cycles osr} {
    variable shortest
    variable guard
    set length [llength $samples]
    if {$length < $shortest} {
        error "the record holds $length samples, fewer than $shortest"
    }
    if {![string is integer -strict $cycles] || ![string is integer -strict $osr] || $osr < 1} {
        error "cycles $cycles and oversampling ratio $osr must be whole numbers"
    }
    set band [expr {$length / (2 * $osr)}]
    if {$cycles - $guard <= $guard || $cycles + $guard > $band} {
        error "the signal at bin $cycles lies outside the band of bins [expr {2 * $guard + 1}] to [expr {$band - $guard}]"
    }

    set mean [expr {[tcl::mathop::+ {*}$samples] / $length}]
    set power [sndr::windowed_power $samples $mean]

    set signal 0.0
    set noise 0.0
    for {set bin [expr {$guard + 1}]} {$bin <= $band} {incr bin} {
        if {abs($bin - $cycles) <= $guard} {
            set signal [expr {$signal + [lindex $power $bin]}]
        } else {
            set noise [expr {$noise + [lindex $power $bin]}]
        }
    }
    if {$noise <= 0.0 || $signal <= 0.0} {
        error "the band holds no noise or no signal"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

proc sndr::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh sndr.tcl RECORD CYCLES OSR"
    }
    lassign $arguments path cycles osr
    set value [sndr::measure [sndr::read_record $path] $cycles $osr]
    puts "sndr_db = [format %.3f $value]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sndr::main $argv} message]} {
        puts stderr "sndr: $message"
        exit 1
    }
}
