# ---------------------------------------------------------------------------
# speed_toggle.tcl  recovery in conversions after a speed change
# ---------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] staircase.tcl]

namespace eval speed_toggle {
    # the input levels repeat with this many conversions
    variable cycle 8
    # periods of phi1 from sampling to the corrected code
    variable latency 5
    # common-mode band around the settled value, mV
    variable cm_band 2.0
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
# The deck converts the levels after a change back to 10 MS/s of the
# 1 MS/s staircase, in turn from its first conversion.
proc speed_toggle::level {index} {
    variable cycle
    return [lindex [staircase::back_levels] [expr {$index % $cycle}]]
}

proc speed_toggle::ideal_code {level} {
    return [expr {int(round($level + 127.5))}]
}

# A code is right when valid was high and it lies within 1 LSB of its
# level's ideal code, as in the staircase.
proc speed_toggle::right {row} {
    expr {[dict get $row valid] && abs([dict get $row code] - [dict get $row ideal]) <= 1}
}

# ---------------------------------------------------------------------------
# Conversions file
# ---------------------------------------------------------------------------
# ngspice's wrdata writes a scale column before each vector, so a row holds
# index code index valid index error index cm_mv index rate_msps index
# level_lsb.
proc speed_toggle::read_conversions {path} {
    if {![file readable $path]} {
        error "speed_toggle: no conversions file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 12} {
            error "speed_toggle: $path row $count has [llength $fields] fields, not 12"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "speed_toggle: $path row $count holds '$field', not a number"
            }
        }
        lassign $fields - code - valid - flag - cm - rate - level
        set whole [expr {round($code)}]
        if {abs($code - $whole) > 0.05 || $whole < 0 || $whole > 255} {
            error "speed_toggle: $path row $count holds code $code, not a whole code from 0 to 255"
        }
        if {$rate <= 0} {
            error "speed_toggle: $path row $count has no conversion rate"
        }
        set expected [level [expr {$count - 1}]]
        if {abs($level - $expected) > 0.01} {
            error "speed_toggle: $path row $count was converted at [format %g $level] LSB, not at $expected LSB of the level list"
        }
        lappend rows [dict create code $whole valid [expr {$valid > 0.5}] error [expr {$flag > 0.5}] \
            cm [expr {double($cm)}] rate [expr {round($rate * 1000) / 1000.0}] \
            level $expected ideal [ideal_code $expected]]
    }
    if {[llength $rows] == 0} {
        error "speed_toggle: $path holds no conversions"
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------
# A conversion is pure when every period from its sampling to its code runs
# at its own rate. Conversions still in the pipeline at a change are mixed.
proc speed_toggle::pure {rows index} {
    variable latency
    set rate [dict get [lindex $rows $index] rate]
    set last [expr {[llength $rows] - 1}]
    for {set k $index} {$k < $index + $latency} {incr k} {
        set other [dict get [lindex $rows [expr {min($k, $last)}]] rate]
        if {$other != $rate} {
            return 0
        }
    }
    return 1
}

# Runs of conversions at one rate, as {first last rate}, with last the final
# pure conversion of the run
proc speed_toggle::segments {rows} {
    set segments {}
    set first 0
    set count [llength $rows]
    for {set k 1} {$k <= $count} {incr k} {
        if {$k < $count && [dict get [lindex $rows $k] rate] == [dict get [lindex $rows $first] rate]} {
            continue
        }
        set last [expr {$k - 1}]
        while {$last >= $first && ![pure $rows $last]} {
            incr last -1
        }
        lappend segments [list $first $last [dict get [lindex $rows $first] rate]]
        set first $k
    }
    return $segments
}

# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------
# Both counts run over the conversions sampled at the new rate, first
# included, up to the one from which every code is right. The code
# recovery, which gives the conversions a user discards after a change,
# asks for nothing else. It fails when the last code of the segment is
# wrong.
proc speed_toggle::code_recovery {rows first last} {
    set codes {}
    set ideals {}
    foreach row [lrange $rows $first $last] {
        lappend codes [list [dict get $row code] [dict get $row valid]]
        lappend ideals [dict get $row ideal]
    }
    if {[llength $codes] == 0} {
        error "speed_toggle: the segment from conversion $first holds no pure conversion"
    }
    return [expr {[staircase::first_right $codes $ideals] + 1}]
}

# The full recovery also holds every common mode within the band of its
# level's settled value, which the last cycle of the segment gives. The
# segment must end with two cycles of right codes whose common modes agree,
# or it shows no settled state and the recovery is -1.
proc speed_toggle::recovery {rows first last} {
    variable cycle
    variable cm_band
    if {$last - $first + 1 < 2 * $cycle} {
        error "speed_toggle: a segment of [expr {$last - $first + 1}] conversions is shorter than two cycles"
    }
    set settled {}
    for {set k [expr {$last - $cycle + 1}]} {$k <= $last} {incr k} {
        dict set settled [expr {$k % $cycle}] [dict get [lindex $rows $k] cm]
    }

    set recovered [expr {$last + 1}]
    for {set k $last} {$k >= $first} {incr k -1} {
        set row [lindex $rows $k]
        if {![right $row]} break
        if {abs([dict get $row cm] - [dict get $settled [expr {$k % $cycle}]]) > $cm_band} break
        set recovered $k
    }
    if {$recovered > $last - 2 * $cycle + 1} {
        return -1
    }
    return [expr {$recovered - $first + 1}]
}

# Wrong codes among the conversions that were in the pipeline at a change
proc speed_toggle::mixed_wrong {rows after before} {
    set count 0
    for {set k [expr {$after + 1}]} {$k < $before} {incr k} {
        if {![right [lindex $rows $k]]} {
            incr count
        }
    }
    return $count
}

# Largest code difference, level by level, between the last cycles of two
# segments at one rate
proc speed_toggle::return_diff {rows before_end after_end} {
    variable cycle
    set worst 0
    for {set k 0} {$k < $cycle} {incr k} {
        set before [lindex $rows [expr {$before_end - $k}]]
        set position [expr {($before_end - $k) % $cycle}]
        set after [lindex $rows [expr {$after_end - ($after_end - $position) % $cycle}]]
        set worst [expr {max($worst, abs([dict get $after code] - [dict get $before code]))}]
    }
    return $worst
}

# Largest change of the common mode, level by level, between the last two
# cycles of a segment, mV. A value above the band explains why the segment
# shows no settled state.
proc speed_toggle::cm_spread {rows first last} {
    variable cycle
    if {$last - $first + 1 < 2 * $cycle} {
        error "speed_toggle: a segment of [expr {$last - $first + 1}] conversions is shorter than two cycles"
    }
    set worst 0.0
    for {set k [expr {$last - $cycle + 1}]} {$k <= $last} {incr k} {
        set change [expr {[dict get [lindex $rows $k] cm] - [dict get [lindex $rows [expr {$k - $cycle}]] cm]}]
        set worst [expr {max($worst, abs($change))}]
    }
    return $worst
}

# Largest distance of the common mode in a segment from the value of its
# level in the last cycle, mV
proc speed_toggle::cm_peak {rows first last} {
    variable cycle
    if {$last - $first + 1 < $cycle} {
        error "speed_toggle: a segment of [expr {$last - $first + 1}] conversions is shorter than one cycle"
    }
    set worst 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set settled [lindex $rows [expr {$last - ($last - $k) % $cycle}]]
        set distance [expr {[dict get [lindex $rows $k] cm] - [dict get $settled cm]}]
        set worst [expr {max($worst, abs($distance))}]
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
# scripts/run_bench.sh leaves the command, date, commit, changes and CPU
# time of a run, and signoff's logs below sim/.
# git diff --stat pads its first line, so its file is read with trimright
proc speed_toggle::read_text {path {trim trim}} {
    if {![file readable $path]} {
        return ""
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [string $trim $text]
}

proc speed_toggle::run_info {folder} {
    set command [read_text [file join $folder command.txt]]
    if {![regexp {sim \S+ (\S+) --corner (\S+)} $command - bench corner]} {
        error "speed_toggle: $folder holds no run command"
    }
    set minutes ""
    set cpu [lindex [split [read_text [file join $folder cpu.txt]] \n] end]
    if {[regexp {^([0-9.]+)\s+([0-9.]+)$} $cpu - user system]} {
        set minutes [format %.2f [expr {($user + $system) / 60.0}]]
    }
    set status [read_text [file join $folder status.txt]]
    if {$status eq ""} {
        set status "none"
    }

    set rows {}
    set figures {}
    set notes {}
    foreach path [lsort [glob -nocomplain [file join $folder sim spec * * run.log] [file join $folder sim spec * * post.log]]] {
        foreach line [split [read_text $path] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] eq "toggle_row" && [llength $fields] == 10 && [string is integer -strict [lindex $fields 1]]} {
                dict set rows [lindex $fields 1] [lrange $fields 1 end]
            } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] - name value]} {
                dict set figures $name $value
            } elseif {[regexp {^(?:code_)?recovery_\S+: (.*)$} [string trim $line] - note]} {
                lappend notes $note
            }
        }
    }
    set front ""
    foreach path [glob -nocomplain [file join $folder sim spec * * cells.spice]] {
        set text [read_text $path]
        if {[regexp {lumpa_residue_front, extracted by} $text]} {
            set front extracted
        } elseif {[regexp {subckt lumpa_residue_front} $text]} {
            set front schematic
        }
    }
    return [dict create folder $folder bench $bench corner $corner command $command front $front \
        date [read_text [file join $folder date.txt]] minutes $minutes status $status \
        commit [read_text [file join $folder commit.txt]] changes [read_text [file join $folder changes.txt] trimright] \
        log [read_text [file join $folder sim.log]] rows [dict values $rows] figures $figures notes [lsort -unique $notes]]
}

# What a failed run said about its failure. signoff quotes the first line
# of a failed post, which is the header of the conversion rows, so that
# quote is left out.
proc speed_toggle::failure {info} {
    foreach line [split [dict get $info log] \n] {
        if {[regexp {(the post of bench \S+ exited with \d+):.*; see (\S+?)\.?$} $line - said log]} {
            return "$said (see $log)"
        }
        if {[regexp -nocase {time-?out|timed out|error|failed|no such|missing|not} $line]} {
            return [string trim $line]
        }
    }
    if {[dict get $info status] eq "none"} {
        return "no exit status, so the run did not end"
    }
    return "exit status [dict get $info status], no reason in its log"
}

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
proc speed_toggle::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc speed_toggle::figure {info name} {
    set figures [dict get $info figures]
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return "not measured"
}

# Common-mode figures of the segments after each change, from the rows
# that the post listed
proc speed_toggle::cm_figures {info} {
    set rows [lmap fields [dict get $info rows] {
        lassign $fields - rate - - - - - cm
        dict create rate [expr {double($rate)}] cm [expr {double($cm)}]
    }]
    set figures {}
    if {[llength $rows] == 0} {
        return $figures
    }
    foreach segment [lrange [segments $rows] 1 end] {
        lassign $segment first last rate
        set tag [format %gmsps $rate]
        foreach {name command} {cm_spread cm_spread cm_peak cm_peak} {
            if {![catch {$command $rows $first $last} value]} {
                dict set figures ${name}_${tag}_mv [format %.2f $value]
            }
        }
    }
    return $figures
}

# Recovery figures with one column for each corner
proc speed_toggle::figure_table {infos} {
    set infos [lmap info $infos {
        dict set info figures [dict merge [cm_figures $info] [dict get $info figures]]
    }]
    set rows {}
    foreach {name label unit} {
        code_recovery_1msps_conversions  {Code recovery after the change to 1 MS/s}             conversions
        code_recovery_10msps_conversions {Code recovery after the change to 10 MS/s}            conversions
        wrong_mixed_1msps_codes          {Wrong codes in the pipeline at the change to 1 MS/s}  codes
        wrong_mixed_10msps_codes         {Wrong codes in the pipeline at the change to 10 MS/s} codes
        recovery_1msps_conversions       {Full recovery after the change to 1 MS/s}             conversions
        recovery_10msps_conversions      {Full recovery after the change to 10 MS/s}            conversions
        cm_peak_1msps_mv                 {Common mode after the change to 1 MS/s, largest distance from settled}  mV
        cm_peak_10msps_mv                {Common mode after the change to 10 MS/s, largest distance from settled} mV
        cm_spread_1msps_mv               {Common mode, largest change between the last two cycles at 1 MS/s}     mV
        cm_spread_10msps_mv              {Common mode, largest change between the last two cycles at 10 MS/s}    mV
        return_code_diff_lsb             {Codes of the last cycle at 10 MS/s, after against before}  LSB
        power_10msps_mw                  {Supply power, last four conversions at 10 MS/s before the change} mW
        power_1msps_mw                   {Supply power, last four conversions at 1 MS/s} mW
    } {
        set row [list $label]
        foreach info $infos {
            lappend row [figure $info $name]
        }
        lappend rows [lappend row $unit]
    }
    return [table [list Figure {*}[lmap info $infos {dict get $info corner}] Unit] $rows]
}

# Every failure and every note of every run, in plain sentences
proc speed_toggle::failure_text {infos} {
    set lines {}
    foreach info $infos {
        set corner [dict get $info corner]
        if {[llength [dict get $info rows]] == 0} {
            lappend lines "At $corner the run gave no conversions: [failure $info]."
        }
        foreach note [dict get $info notes] {
            lappend lines "At $corner $note."
        }
        if {[dict get $info status] ne "0"} {
            lappend lines "At $corner the run ended with exit status [dict get $info status]: [failure $info]."
        }
    }
    if {[llength $lines] == 0} {
        return "Every run ran to its figures, and every segment reached a settled state.\n"
    }
    return "[join $lines \n]\n"
}

proc speed_toggle::conversion_table {info} {
    set rows {}
    foreach fields [dict get $info rows] {
        lassign $fields index rate level ideal code right error cm state
        lappend rows [list $index $rate $level $ideal $code [expr {$right ? "yes" : "no"}] $error $cm $state]
    }
    if {[llength $rows] == 0} {
        return "The run at [dict get $info corner] left no conversions.\n"
    }
    return [table {Conversion {Rate (MS/s)} {Level (LSB)} {Ideal code} Code Right Error {Common mode (mV)} State} $rows]
}

proc speed_toggle::run_table {infos} {
    set rows {}
    foreach info $infos {
        lappend rows [list [dict get $info corner] "`[dict get $info command]`" [dict get $info date] \
            [dict get $info minutes] [dict get $info status]]
    }
    return [table {Corner Command Date {CPU min} Exit} $rows]
}

# Commit and uncommitted changes that the runs started on
proc speed_toggle::source_state {infos} {
    set states [lsort -unique [lmap info $infos {list [dict get $info commit] [dict get $info changes]}]]
    set text ""
    foreach state $states {
        lassign $state commit changes
        if {$commit eq ""} {
            append text "A run folder holds no commit.\n"
            continue
        }
        set corners [lmap info $infos {
            if {[dict get $info commit] ne $commit || [dict get $info changes] ne $changes} continue
            dict get $info corner
        }]
        append text "The runs at [prose_list $corners] started on commit `$commit`"
        if {$changes eq ""} {
            append text ", with no change to the committed files.\n"
        } else {
            append text ", with these changes to the committed files:\n\n```\n$changes\n```\n"
        }
    }
    return $text
}

proc speed_toggle::prose_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Which front residue cell the runs simulated, from signoff's cells file
proc speed_toggle::front_text {infos} {
    set sources [lsort -unique [lmap info $infos {dict get $info front}]]
    if {$sources eq "extracted"} {
        return "The front residue cell of stages 1 and 2 is simulated from its
extracted layout, every other block from its schematic."
    }
    if {$sources eq "schematic"} {
        return "Every block is simulated from its schematic."
    }
    return "The runs differ in the front residue cell they simulated, or left
no cells file: [join [lmap info $infos {format "%s %s" [dict get $info corner] \
        [expr {[dict get $info front] eq "" ? "unknown" : [dict get $info front]}]}] {, }]."
}

# Conversions of each rate run, from the first run that left its rows
proc speed_toggle::segment_rows {infos} {
    foreach info $infos {
        if {[llength [dict get $info rows]] == 0} continue
        set counts {}
        set previous ""
        foreach fields [dict get $info rows] {
            set rate [lindex $fields 1]
            if {$rate ne $previous} {
                lappend counts 0
                set previous $rate
            }
            lset counts end [expr {[lindex $counts end] + 1}]
        }
        if {[llength $counts] != 3} break
        lassign $counts first slow back
        return [list \
            [list first "10 MS/s" high "$first, from the start state of the staircases (.ic)"] \
            [list slow "1 MS/s" low $slow] \
            [list back "10 MS/s" high $back]]
    }
    return [list [list first "10 MS/s" high "not known, no run left its conversions"] \
        [list slow "1 MS/s" low "not known"] [list back "10 MS/s" high "not known"]]
}

proc speed_toggle::record {infos} {
    set corners [lmap info $infos {dict get $info corner}]
    set sections ""
    set number 1
    foreach info $infos {
        append sections "\n### 3.$number [dict get $info corner]\n\n[conversion_table $info]"
        incr number
    }
    return "# LUMPA speed toggle

The speed pin scales the OTA bias between 10 MS/s and 1 MS/s, and a change
takes effect once the bias and the common-mode feedback have settled. This
record gives that time in conversions, from runs of the whole converter in
transistors (cells/lumpa_core.spice) at [prose_list $corners] with the
correction logic in co-simulation, made outside CI by `make speed-toggle`.
[front_text $infos]

## 1. Sequence

The testbench benches/speed_toggle.sp converts eight input levels in turn,
on code centres: both full-scale ends and 2.5 LSB either side of each
stage-1 threshold at +-32 LSB. They are the levels that the 1 MS/s
staircase converts after its change back to 10 MS/s, and a speed change
that upsets the OTA bias shows first on them.

| Order | Level (LSB) | Ideal code |
|---|---|---|
[join [lmap level [staircase::back_levels] {
    format "| %d | %s | %d |" [incr order] $level [ideal_code $level]
}] \n]

Each segment holds whole cycles of eight, so the first conversion after
each change is the low full-scale end. The segments are listed below.

[table {Segment Rate {Speed pin} Conversions} [segment_rows $infos]]
The speed pin and the phases change together, at the rising edge of the
first phi1 of the new rate. The deck runs with KLU, a 1 ns maximum step,
xtrtol=7 and one thread. A conversion is pure when every period from its
sampling to its code runs at one rate, and mixed when it was in the
pipeline at a change. A code is right when valid was high and the code
lies within 1 LSB of the ideal code of its level, the limit of the
staircase.

The code recovery counts the conversions sampled at the new rate, first
included, up to the first from which every code of the segment is right,
so 1 means that no conversion at the new rate is lost. It gives the
conversions that a user discards after a change. The full recovery counts
the same way and also holds the stage-1 output common mode (against tap 4,
2 ns before the stage-1 hold phase ends) within 2 mV of the value of its
level in the last cycle of the segment, and the segment must end on two
such cycles of eight.

## 2. Recovery

The figures of each run are given below. The common-mode distances are
taken against the value of the same level in the last cycle of the
segment. The post of a run exits with status 1 when a segment shows no
settled state or ends on a wrong code, and the run is then recorded as
failed.

[figure_table $infos]
[failure_text $infos]
## 3. Conversions

Every conversion of each run is listed below. Mixed conversions are not
counted in the recovery, and settled conversions are the last cycle of a
segment.
$sections
## 4. Runs

The runs were made two at a time, each ngspice run on one thread.

[run_table $infos]
[source_state $infos]
## 5. Not run

The runs are nominal, without mismatch samples, and were made at
[prose_list $corners] only, not at the crossings of the corner ranges.
Each change was made once, at one point of the sequence, with the input
levels above.
"
}
