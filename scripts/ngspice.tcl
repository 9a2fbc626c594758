# Runs ngspice decks for the project's command benches and reads the figures that they print.

namespace eval ngspice {}

# A deck's includes are read in here because ngspice knows no $ROOT, and the d_cosim image is linked
# into the run folder because ngspice lowers the case of a path in sim_args.
proc ngspice::inline {path root {depth 0}} {
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    set handle [open $path]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend lines [ngspice::inline $name $root [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

proc ngspice::body {path root folder} {
    set lines [split [ngspice::inline $path $root] "\n"]
    set text [join [lrange $lines 1 end] "\n"]
    set pattern {sim_args\s*=\s*\[\s*"(/[^"]+)"}
    while {[regexp $pattern $text -> image]} {
        set link [file join $folder cosim_[string tolower [file tail $image]]]
        file delete $link
        file link -symbolic $link $image
        regsub $pattern $text "sim_args=\[\"./[file tail $link]\"" text
    }
    return $text
}

# run the deck at path in folder, after the header and netlist that signoff wrote, with params last
proc ngspice::simulate {name path root folder header netlist {params {}}} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle ".include \"[file normalize $header]\""
    puts $handle ".include \"[file normalize $netlist]\""
    puts $handle [ngspice::body $path $root $folder]
    foreach {key value} $params {
        puts $handle ".param $key=$value"
    }
    puts $handle ".end"
    close $handle

    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    ngspice::check $text $name
    return $text
}

proc ngspice::check {text name} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|mismatched xspice|cannot open|no such command|undefined parameter} $line]} {
            error "ngspice reported on $name: [string trim $line]"
        }
        if {[regexp -nocase {^\s*\.?meas(ure)?\s+\w+\s+(\S+).*failed} $line -> - measure]} {
            error "measure $measure failed on $name"
        }
    }
}

# name = number lines, the last one of each name
proc ngspice::values {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set found [string tolower $key] $value
        }
    }
    return $found
}

proc ngspice::figure {values key} {
    if {![dict exists $values $key]} {
        error "the run printed no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$key is not a number: $value"
    }
    return [expr {double($value)}]
}
