# ----------------------------------------------------------------------------
# pool.test  child processes run at most N at once
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools measure.tcl]

# a child that waits, then prints two lines
proc child {seconds text} {
    list sh -c "sleep $seconds; echo first; echo $text"
}

test pool-1.1 {known: each child's last line} -body {
    ::measure::pool [list [child 0 alpha] [child 0 beta]] 2
} -result {alpha beta}
test pool-1.2 {order: a slow first child still comes first} -body {
    ::measure::pool [list [child 0.4 slow] [child 0 fast] [child 0.1 middle]] 3
} -result {slow fast middle}
test pool-1.3 {order: the same with one at a time} -body {
    ::measure::pool [list [child 0.4 slow] [child 0 fast] [child 0.1 middle]] 1
} -result {slow fast middle}
test pool-1.4 {jobs: never more than two at once, and two do overlap} -body {
    useScratch pool
    set log [file join $::scratch starts.log]
    file delete $log
    set commands {}
    foreach name {a b c d e} {
        lappend commands [list sh -c "echo s >> $log; sleep 0.2; echo e >> $log; echo $name"]
    }
    ::measure::pool $commands 2
    set running 0
    set most 0
    foreach mark [split [string trim [::measure::readText $log]] \n] {
        incr running [expr {$mark eq "s" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    list $most $running
} -result {2 0}

# refused runs
test pool-2.1 {a child that fails is an error} -body {
    ::measure::pool [list [child 0 fine] {sh -c "echo partial; exit 3"}] 2
} -returnCodes error -match glob -result {*exit 3*}
test pool-2.2 {a child that prints nothing is an error} -body {
    ::measure::pool [list {sh -c "true"}] 1
} -returnCodes error -match glob -result {*printed nothing}
test pool-2.3 {a missing command is an error} -body {
    ::measure::pool [list {holvane-no-such-command}] 1
} -returnCodes error -match glob -result {*}

cleanupTests
