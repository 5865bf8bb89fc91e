# Bench run with its progress
#
# usage: tclsh watch_sim.tcl CONFIG BENCH CORNER
# signoff sim prints a bench's figures only when every run has ended, so the
# run logs are read as they grow and their progress lines are shown.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh watch_sim.tcl CONFIG BENCH CORNER"
    exit 2
}
lassign $argv config bench corner
set name [file rootname [file tail $config]]
set folder [file join build signoff $name.sim.$bench spec $bench]
set started [clock seconds]
set last_output $started
set done 0

proc report {line} {
    puts $line
    flush stdout
    set ::last_output [clock seconds]
}

# show the new progress lines of every run log of this run
proc scan_logs {} {
    global offsets folder started
    foreach log [glob -nocomplain -directory $folder */run.log] {
        if {[file mtime $log] < $started} {
            continue
        }
        set size [file size $log]
        if {![info exists offsets($log)] || $offsets($log) > $size} {
            set offsets($log) 0
        }
        set handle [open $log]
        seek $handle $offsets($log)
        set text [read $handle]
        close $handle

        # keep a line that is still being written for the next look
        set end [string last "\n" $text]
        incr offsets($log) [expr {$end + 1}]
        foreach line [split [string range $text 0 $end] "\n"] {
            if {[string match "progress:*" $line]} {
                report "[file tail [file dirname $log]]: $line"
            }
        }
    }

    # say that the run goes on where its logs are quiet
    set now [clock seconds]
    if {$now - $::last_output >= 20} {
        report "sim: $::bench at $::corner, running for [expr {$now - $started}] s"
    }
    after 5000 scan_logs
}

# start the run and pass its own output through
set pipe [open |[list signoff sim $config $bench --corner $corner 2>@1] r]
fconfigure $pipe -blocking 0 -buffering line
fileevent $pipe readable {
    if {[gets $pipe line] >= 0} {
        report $line
    } elseif {[eof $pipe]} {
        set done 1
    }
}
after 5000 scan_logs
vwait done

# end with the run's own exit status
fconfigure $pipe -blocking 1
if {[catch {close $pipe} message options]} {
    set code [lindex [dict get $options -errorcode] end]
    puts stderr "sim: signoff sim ended with status $code"
    exit [expr {[string is integer -strict $code] ? $code : 1}]
}
