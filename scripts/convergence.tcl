source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] tables.tcl]

namespace eval convergence {
    variable agreement_uv 1.0
}

proc convergence::hysteresis_uv {path} {
    set text [tables::read_file $path]
    ngspice::check $text [file tail $path]
    return [ngspice::figure [ngspice::values $text] hysteresis_uv]
}

# one line for the corner, and whether the two searches agree within agreement_uv
proc convergence::line {corner bench_uv fine_uv} {
    variable agreement_uv
    set difference [expr {abs($fine_uv - $bench_uv)}]
    set verdict [expr {$difference <= $agreement_uv ? "converged" : "not converged"}]
    return [list [format "%s: hysteresis %.2f uV at the bench's step, %.2f uV at half the step with reltol 1e-5, %.2f uV apart, %s" \
        $corner $bench_uv $fine_uv $difference $verdict] [expr {$difference <= $agreement_uv}]]
}

proc convergence::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh convergence.tcl CORNER BENCH_LOG FINE_LOG"
    }
    lassign $arguments corner bench fine
    lassign [convergence::line $corner [convergence::hysteresis_uv $bench] [convergence::hysteresis_uv $fine]] text converged
    puts $text
    return $converged
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convergence::main $argv} converged]} {
        puts stderr "convergence: $converged"
        exit 1
    }
    exit [expr {!$converged}]
}
