# Flow report readers

package require json

proc read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# setup and hold slack from report_worst_slack, in ns
proc read_slacks {path} {
    set text [read_text $path "timing report"]
    set slacks [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*worst slack (max|min) (.*?)\s*$} $line -> kind value]} continue
        if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: the $kind slack is not a number: $value"
        }
        if {[dict exists $slacks $kind]} {
            error "$path gives the $kind slack twice"
        }
        dict set slacks $kind $value
    }
    foreach kind {max min} {
        if {![dict exists $slacks $kind]} {
            error "$path has no $kind slack"
        }
    }
    return [dict create setup [dict get $slacks max] hold [dict get $slacks min]]
}

# worst of setup and hold
proc worst_slack {slacks} {
    return [expr {min([dict get $slacks setup], [dict get $slacks hold])}]
}

# DRC errors and antenna nets after detailed routing, from the route step's metrics
proc read_route {path} {
    set text [read_text $path "route metrics"]
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path is not a metrics file"
    }
    set counts [dict create]
    foreach {name key} {
        drc detailedroute__route__drc_errors
        antenna detailedroute__antenna__violating__nets
    } {
        if {![dict exists $metrics $key]} {
            error "$path has no $key"
        }
        set value [dict get $metrics $key]
        if {![string is digit -strict $value]} {
            error "$path: $key is not a count: $value"
        }
        dict set counts $name $value
    }
    return $counts
}

# every routing violation counts
proc route_total {counts} {
    return [expr {[dict get $counts drc] + [dict get $counts antenna]}]
}
