# Test tally shared by the runners

namespace eval tally {
    variable misses [dict create]
    variable passed 0
    variable failed 0
    variable listed 0
}

# Read the list of known misses beside this file
proc tally::read_misses {} {
    variable misses
    set missfile [file join [file dirname [file normalize [info script]]] misses]
    if {![file exists $missfile]} return
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}
tally::read_misses

# Count a case and print its verdict, with detail lines under a failure
proc tally::record {name problems {detail {}}} {
    variable misses
    variable passed
    variable failed
    variable listed
    if {[llength $problems] == 0} {
        if {[dict exists $misses $name]} { puts "pass $name (listed as a miss, now passes)" } else { puts "pass $name" }
        incr passed
    } elseif {[dict exists $misses $name]} {
        puts "miss $name: [join $problems {; }] (listed: [dict get $misses $name])"
        incr listed
    } else {
        puts "FAIL $name: [join $problems {; }]"
        foreach line $detail { puts "    $line" }
        incr failed
    }
}

# Count a case that could not be run at all
proc tally::broken {name message} {
    variable failed
    puts "FAIL $name: $message"
    incr failed
}

# Run a project script on its arguments, giving its exit code, its figures and its output
proc tally::run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status == 0} {
        set code 0
    } elseif {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    } else {
        set code "none ([dict get $options -errorcode])"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    return [list $code $values $output]
}

# Print the totals and exit, failing on any unlisted failure
proc tally::finish {} {
    variable passed
    variable failed
    variable listed
    puts "$listed listed misses"
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# Compare two numbers within an absolute tolerance, giving a problem or none
proc near {name got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        return [list "$name is $got, not $want within $tolerance"]
    }
    return {}
}

# Run a call that must fail, and name the case a problem if it does not
proc must_fail {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "    failed as wanted: $message"
        return {}
    }
    return [list "gave '$message' where a failure was wanted"]
}
