# ============================================================================
# counter_states.test.tcl   state map of the self-correcting Johnson counter
# ============================================================================
# The state is J0..J4 as bits 0 to 4, with J = O0, not O1, O2, not O3, O4 of
# terlok_counter. Stages 1 to 4 shift. Stage 0 takes not J4 in the plain
# ring, and not J4 and (J0 or not J3) as drawn.

proc counter_bit {state index} {
    return [expr {($state >> $index) & 1}]
}

proc counter_next {state feedback} {
    set j0 [counter_bit $state 0]
    set j3 [counter_bit $state 3]
    set j4 [counter_bit $state 4]
    switch -- $feedback {
        plain   { set first [expr {1 - $j4}] }
        drawn   { set first [expr {(1 - $j4) & ($j0 | (1 - $j3))}] }
        default { error "unknown feedback $feedback" }
    }
    return [expr {(($state << 1) & 0x1e) | $first}]
}

# The count: state 0 is all J low, each step sets one more J from J0 up,
# then clears them in the same order
proc counter_cycle {} {
    set cycle {}
    set state 0
    for {set step 0} {$step < 10} {incr step} {
        lappend cycle $state
        set state [counter_next $state plain]
    }
    return $cycle
}

# Clocks from a state into the count, or -1 if it is not reached in 40
proc counter_steps {state feedback} {
    set cycle [counter_cycle]
    for {set step 0} {$step < 40} {incr step} {
        if {$state in $cycle} {
            return $step
        }
        set state [counter_next $state $feedback]
    }
    return -1
}

proc counter_worst {feedback} {
    set worst 0
    for {set state 0} {$state < 32} {incr state} {
        set steps [counter_steps $state $feedback]
        if {$steps < 0} {
            return -1
        }
        set worst [expr {max($worst, $steps)}]
    }
    return $worst
}

proc counter_same_count {} {
    foreach state [counter_cycle] {
        if {[counter_next $state drawn] != [counter_next $state plain]} {
            return 0
        }
    }
    return 1
}

# All O low is J 01010, bits 1 and 3
check::equal "count of ten states" {llength [lsort -unique [counter_cycle]]} 10
check::equal "state 9 follows state 8" {lindex [counter_cycle] 9} 16
check::equal "drawn feedback keeps the count" {counter_same_count} 1
check::equal "plain ring stays out from all O low" {counter_steps 10 plain} -1
check::equal "plain ring swaps all O low and all O high" {counter_next 10 plain} 21
check::equal "drawn feedback from all O low" {counter_steps 10 drawn} 3
check::equal "drawn feedback from all O high" {counter_steps 21 drawn} 4
check::equal "drawn feedback, worst of 32 states" {counter_worst drawn} 10
check::equal "plain ring, some state never recovers" {counter_worst plain} -1
check::fails "unknown feedback" {counter_next 0 other} "unknown feedback*"
