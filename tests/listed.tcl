# a listed miss runs and is printed, and never fails the suite
set misses {}
proc listed_miss {name description body expected} {
    set result [uplevel 1 $body]
    if {$result eq $expected} {
        puts "listed miss $name now holds: $description"
    } else {
        puts "listed miss $name: $description (result $result, expected $expected)"
        lappend ::misses $name
    }
}

# the closing line of a suite
proc suite_summary {suite} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    set count [llength $::misses]
    puts "$suite: $passed passed, $failed failed, $count listed misses[expr {$count ? " ([join $::misses {, }])" : ""}]"
    return $failed
}
