# ---------------------------------------------------------------------------
# speed_toggle_post.tcl  recovery figures from a speed toggle run
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] speed_toggle.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "speed_toggle_post: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {speed_toggle::read_conversions [file join $env(SIGNOFF_DIR) conversions.txt]} rows]} {
    puts stderr $rows
    exit 1
}
set segments [speed_toggle::segments $rows]
if {[llength $segments] < 2} {
    puts stderr "speed_toggle_post: the run holds no change of conversion rate"
    exit 1
}

# ---------------------------------------------------------------------------
# Every conversion
# ---------------------------------------------------------------------------
# The table marks the conversions still in the pipeline at a change (mixed)
# and those that each segment ends on (settled).
set state [lrepeat [llength $rows] mixed]
foreach segment $segments {
    lassign $segment first last
    for {set k $first} {$k <= $last} {incr k} {
        lset state $k [expr {$k > $last - $speed_toggle::cycle ? "settled" : "pure"}]
    }
}
puts "toggle_row conversion rate_msps code error cm_mv state"
set index 0
foreach row $rows {
    puts [format "toggle_row %d %g %d %d %.2f %s" $index [dict get $row rate] \
        [dict get $row code] [dict get $row error] [dict get $row cm] [lindex $state $index]]
    incr index
}

# ---------------------------------------------------------------------------
# Recovery after each change
# ---------------------------------------------------------------------------
set failed 0
foreach segment [lrange $segments 1 end] {
    lassign $segment first last rate
    set name [format "code_recovery_%gmsps_conversions" $rate]
    if {[catch {speed_toggle::recovery $rows $first $last 1} count]} {
        puts stderr $count
        set failed 1
    } elseif {$count < 0} {
        puts "$name: the [format %g $rate] MS/s segment from conversion $first shows no settled codes by conversion $last"
        set failed 1
    } else {
        puts "$name = $count"
    }

    set name [format "recovery_%gmsps_conversions" $rate]
    if {[catch {speed_toggle::recovery $rows $first $last} count]} {
        puts stderr $count
        set failed 1
        continue
    }
    if {$count < 0} {
        puts "$name: the [format %g $rate] MS/s segment from conversion $first shows no settled state by conversion $last"
        set failed 1
        continue
    }
    puts "$name = $count"
}

# Settled codes of the first and last segments, which run at one rate
lassign [lindex $segments 0] first_start first_end first_rate
lassign [lindex $segments end] last_start last_end last_rate
if {$first_rate == $last_rate} {
    set worst 0
    for {set k 0} {$k < $speed_toggle::cycle} {incr k} {
        set before [lindex $rows [expr {$first_end - $k}]]
        set level [expr {($first_end - $k) % $speed_toggle::cycle}]
        set after [lindex $rows [expr {$last_end - ($last_end - $level) % $speed_toggle::cycle}]]
        set worst [expr {max($worst, abs([dict get $after code] - [dict get $before code]))}]
    }
    puts "return_code_diff_lsb = $worst"
}
exit $failed
