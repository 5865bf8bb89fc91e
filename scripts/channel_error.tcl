# Channel error against input charge

# read name = value figures from an ngspice log
proc read_figures {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

proc number_of {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set value [dict get $figures $name]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# error of each judged slot in mV
# The output falls as charge flows into the virtual ground, so the ideal bus
# level is vrst - charge / cint.
proc slot_errors {figures} {
    set cint [number_of $figures cint]
    set vrst [number_of $figures vrst]
    if {$cint <= 0} {
        error "cint must be positive, got $cint"
    }
    set errors [dict create]
    foreach name [lsort [dict keys $figures bus_*]] {
        set slot [string range $name 4 end]
        set bus [number_of $figures $name]
        set charge [number_of $figures charge_$slot]
        set ideal [expr {$vrst - $charge / $cint}]
        dict set errors $slot [expr {($bus - $ideal) * 1e3}]
    }
    if {[dict size $errors] == 0} {
        error "no bus_* figure to judge"
    }
    # A measure that failed prints no figure, so a charge without its bus
    # value is a read-out that went missing, not a slot to leave out.
    foreach name [lsort [dict keys $figures charge_*]] {
        set slot [string range $name 7 end]
        if {![dict exists $errors $slot]} {
            error "figure bus_$slot is missing"
        }
    }
    return $errors
}

proc worst_error {errors} {
    set worst 0.0
    dict for {slot value} $errors {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

proc main {log} {
    set errors [slot_errors [read_figures $log]]
    dict for {slot value} $errors {
        puts [format "error_%s_mv = %.4f" $slot $value]
    }
    puts [format "slots_judged = %d" [dict size $errors]]
    puts [format "error_mv = %.4f" [worst_error $errors]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh channel_error.tcl RUN_LOG (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {main $log} message]} {
        puts stderr "channel_error: $message"
        exit 1
    }
}
