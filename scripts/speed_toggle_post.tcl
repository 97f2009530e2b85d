# ---------------------------------------------------------------------------
# speed_toggle_post.tcl  recovery figures and record of the speed toggle
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] speed_toggle.tcl]

# ---------------------------------------------------------------------------
# Record of the corner runs
# ---------------------------------------------------------------------------
# make speed-toggle calls this with the record and the run folders, in the
# order of their corners.
if {[lindex $argv 0] eq "record"} {
    set folders [lassign $argv - path]
    if {$path eq "" || [llength $folders] == 0} {
        puts stderr "usage: speed_toggle_post.tcl record RECORD FOLDER..."
        exit 2
    }
    if {[catch {
        set infos [lmap folder $folders {speed_toggle::run_info $folder}]
        set text [speed_toggle::record $infos]
    } message]} {
        puts stderr $message
        exit 1
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "speed_toggle_post: wrote $path"
    exit 0
}

# ---------------------------------------------------------------------------
# Conversions of one run
# ---------------------------------------------------------------------------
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

# The table marks the conversions still in the pipeline at a change (mixed)
# and the last cycle of each segment (settled).
set state [lrepeat [llength $rows] mixed]
foreach segment $segments {
    lassign $segment first last
    for {set k $first} {$k <= $last} {incr k} {
        lset state $k [expr {$k > $last - $speed_toggle::cycle ? "settled" : "pure"}]
    }
}
puts "toggle_row conversion rate_msps level_lsb ideal code right error cm_mv state"
set index 0
foreach row $rows {
    puts [format "toggle_row %d %g %g %d %d %d %d %.2f %s" $index [dict get $row rate] \
        [dict get $row level] [dict get $row ideal] [dict get $row code] [speed_toggle::right $row] \
        [dict get $row error] [dict get $row cm] [lindex $state $index]]
    incr index
}

# ---------------------------------------------------------------------------
# Recovery after each change
# ---------------------------------------------------------------------------
set failed 0
set previous [lindex $segments 0]
foreach segment [lrange $segments 1 end] {
    lassign $segment first last rate
    set label "the [format %g $rate] MS/s segment from conversion $first"

    set name [format "code_recovery_%gmsps_conversions" $rate]
    if {[catch {speed_toggle::code_recovery $rows $first $last} count]} {
        puts "$name: $label has no right code run by conversion $last ($count)"
        set failed 1
    } else {
        puts "$name = $count"
    }

    set name [format "wrong_mixed_%gmsps_codes" $rate]
    puts "$name = [speed_toggle::mixed_wrong $rows [lindex $previous 1] $first]"
    set previous $segment

    set name [format "recovery_%gmsps_conversions" $rate]
    if {[catch {speed_toggle::recovery $rows $first $last} count]} {
        puts "$name: $label cannot be judged ($count)"
        set failed 1
    } elseif {$count < 0} {
        puts "$name: $label shows no settled state by conversion $last"
        set failed 1
    } else {
        puts "$name = $count"
    }
}

lassign [lindex $segments 0] - first_end first_rate
lassign [lindex $segments end] - last_end last_rate
if {$first_rate == $last_rate} {
    puts "return_code_diff_lsb = [speed_toggle::return_diff $rows $first_end $last_end]"
}
exit $failed
