# Check counts of a test file

set failures 0
set checks 0

# count one check and print its verdict
proc check {case ok text} {
    global failures checks
    incr checks
    if {$ok} {
        puts "ok   $case: $text"
    } else {
        puts "FAIL $case: $text"
        incr failures
    }
}

# run a project script and read the file that it writes
proc run_script {script target arguments} {
    set status [catch {exec tclsh $script {*}$arguments 2>@1} log]
    set lines {}
    if {[file exists $target]} {
        set handle [open $target]
        set lines [split [read $handle] "\n"]
        close $handle
    }
    return [list $status $lines $log]
}
