# Runs every tcltest file in tests/ and counts its test cases

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts $output

    # A file that dies before its summary counts as one failed case
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        puts "[file tail $file]: exited abnormally, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
