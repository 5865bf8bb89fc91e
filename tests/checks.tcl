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
