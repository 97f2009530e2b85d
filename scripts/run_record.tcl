# ---------------------------------------------------------------------------
# run_record.tcl  writes the record of a run outside CI
# ---------------------------------------------------------------------------
package require Tcl 8.6

proc fail {message} {
    puts stderr "run_record: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: run_record.tcl crossings|switch_sweep RECORD FOLDER..."
}
set argv [lassign $argv kind record]
set folders [lsort $argv]

# ---------------------------------------------------------------------------
# Reading a run folder
# ---------------------------------------------------------------------------
proc read_text {path} {
    if {![file readable $path]} {
        return ""
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [string trim $text]
}

# Command, date, CPU minutes, exit status and signoff's table of one run
proc run_info {folder} {
    set command [read_text [file join $folder command.txt]]
    if {$command eq ""} {
        fail "$folder holds no command.txt"
    }
    lassign [regexp -inline {sim \S+ (\S+) --corner (\S+)} $command] - bench corner
    set cpu [read_text [file join $folder cpu.txt]]
    set minutes ""
    if {[regexp {^([0-9.]+)\s+([0-9.]+)$} [lindex [split $cpu \n] end] - user system]} {
        set minutes [format %.2f [expr {($user + $system) / 60.0}]]
    }
    set rows {}
    foreach line [split [read_text [file join $folder sim spec table.md]] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8 || [lindex $cells 0] eq "Row" || [string match -* [lindex $cells 0]]} {
            continue
        }
        lappend rows $cells
    }
    set log [read_text [file join $folder sim.log]]
    return [dict create folder $folder bench $bench corner $corner command $command \
        date [read_text [file join $folder date.txt]] minutes $minutes \
        status [read_text [file join $folder status.txt]] rows $rows log $log]
}

# Whether the runs simulated the drawn front cell: signoff writes the
# source of each cell into the cells file of every run.
proc front_source {infos} {
    set sources {}
    foreach info $infos {
        foreach path [glob -nocomplain [file join [dict get $info folder] sim spec * * cells.spice]] {
            set text [read_text $path]
            if {[regexp {lumpa_residue_front, extracted by} $text]} {
                lappend sources extracted
            } elseif {[regexp {subckt lumpa_residue_front} $text]} {
                lappend sources schematic
            }
        }
    }
    set sources [lsort -unique $sources]
    if {$sources eq "extracted"} {
        return "Every figure comes from transistors: the front residue cell of stages 1
and 2 from its extracted layout, every other block from its schematic."
    }
    if {$sources eq "schematic" || $sources eq ""} {
        return "Every figure comes from the schematic in transistors."
    }
    return "The runs mixed the extracted and the schematic front residue cell."
}

# Lines of a bench's logs that start with a tag, without the tag
proc tagged_lines {folder tag} {
    set lines {}
    foreach path [glob -nocomplain [file join $folder sim spec * * run.log] [file join $folder sim spec * * post.log]] {
        foreach line [split [read_text $path] \n] {
            if {[string match "$tag *" $line]} {
                lappend lines [lrange [regexp -all -inline {\S+} $line] 1 end]
            }
        }
    }
    return $lines
}

# What a failed run said about its failure
proc failure {info} {
    foreach line [split [dict get $info log] \n] {
        if {[regexp -nocase {error|failed|no such|missing|not} $line]} {
            return [string trim $line]
        }
    }
    return "exit status [dict get $info status], no figure"
}

proc table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# Commit and uncommitted changes that the runs started on. Other work goes
# on in the same tree, so the earliest and the latest state are both given
# when they differ.
proc diff_block {diff} {
    if {[string trim $diff] eq ""} {
        return "no change to the committed files.\n"
    }
    return "these changes to the committed files:\n\n```\n$diff\n```\n"
}

proc source_state {infos} {
    set states {}
    foreach info $infos {
        set folder [dict get $info folder]
        set head [read_text [file join $folder commit.txt]]
        if {$head eq ""} {
            fail "$folder holds no commit.txt"
        }
        set handle [open [file join $folder changes.txt] r]
        set diff [string trimright [read $handle]]
        close $handle
        set untracked [join [split [read_text [file join $folder untracked.txt]] \n] ", "]
        lappend states [list [dict get $info date] $head $diff $untracked]
    }
    set states [lsort -index 0 $states]
    lassign [lindex $states 0] - head diff untracked
    lassign [lindex $states end] - last_head last_diff -
    if {$head eq $last_head && $diff eq $last_diff} {
        set text "The runs started on commit `$head`, with [diff_block $diff]"
    } else {
        set text "The first run started on commit `$head`, with [diff_block $diff]"
        append text "\nOther work changed the tree while the runs went on. The last run started on commit `$last_head`, with [diff_block $last_diff]"
    }
    if {$untracked ne ""} {
        append text "\nThe work tree also held these files, not yet committed: $untracked.\n"
    }
    return $text
}

proc run_table {infos} {
    set rows {}
    foreach info $infos {
        lappend rows [list [dict get $info bench] [dict get $info corner] "`[dict get $info command]`" \
            [dict get $info date] [dict get $info minutes] [dict get $info status]]
    }
    return [table {Bench Corner Command Date {CPU min} Exit} $rows]
}

# Figures against their rows, and a list of every miss and failed run
proc figure_table {infos} {
    set rows {}
    set misses {}
    foreach info $infos {
        set bench [dict get $info bench]
        set corner [dict get $info corner]
        if {[llength [dict get $info rows]] == 0} {
            lappend rows [list $bench $corner "no figure" - - - "run failed"]
            lappend misses "$bench at $corner did not run to a figure: [failure $info]"
            continue
        }
        foreach cells [dict get $info rows] {
            lassign $cells about limit worst unit where - - status
            lappend rows [list $bench $corner $about $worst $limit $unit $status]
            if {[string match missed* $status] && ![string match *stretch* $status]} {
                lappend misses "$bench at $corner misses its row: $worst $unit against $limit ($about)"
            } elseif {![string match met* $status] && ![string match *stretch* $status]} {
                lappend misses "$bench at $corner gave no figure for its row ($status): $about"
            }
        }
        if {[dict get $info status] ne "0"} {
            lappend misses "$bench at $corner ended with exit status [dict get $info status]: [failure $info]"
        }
    }
    return [list [table {Bench Corner Row Figure Limit Unit Status} $rows] $misses]
}

proc miss_text {misses} {
    if {[llength $misses] == 0} {
        return "Every figure met its row, and every run ran to its figures.\n"
    }
    set text "The following runs failed or missed a row. They are recorded as they ran, and no block was changed for them.\n\n"
    foreach miss $misses {
        append text "- $miss\n"
    }
    return $text
}

set infos [lmap folder $folders {run_info $folder}]

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
proc crossings_record {infos} {
    lassign [figure_table $infos] figures misses
    set minutes 0.0
    foreach info $infos {
        if {[dict get $info minutes] ne ""} {
            set minutes [expr {$minutes + [dict get $info minutes]}]
        }
    }
    return "# LUMPA crossings of the corner ranges

The locked corners pair slow transistors with high passives, low supply and
cold, and fast transistors with low passives, high supply and heat. The
specification's ranges also allow the crossings below, at which the
shortest bench of each block was run once outside CI by `make crossings`.
[front_source $infos]

## 1. Crossings

The crossings are configured in runs/lumpa_runs.toml as follows.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.7 V | -20 C | low |
| ff_hot_low | ff | 1.7 V | 85 C | low |
| ff_hot_high | ff | 1.9 V | 85 C | high |

## 2. Figures

Each figure is held to the limit of its row in the sign-off configuration.
Rows restricted to the typical corner in sign-off are judged here too and
are marked as stretch where they are. The comparator offset is a nominal
run, without the mismatch samples of its sign-off row.

$figures
## 3. Misses

[miss_text $misses]
## 4. Runs

The runs took [format %.1f $minutes] CPU minutes in all, two at a time.

[run_table $infos]
[source_state $infos]"
}

# ---------------------------------------------------------------------------
# Switch sweep
# ---------------------------------------------------------------------------
proc switch_sweep_record {infos} {
    set info [lindex $infos 0]
    lassign [figure_table $infos] figures misses
    set rows {}
    foreach fields [tagged_lines [dict get $info folder] switch_row] {
        if {[llength $fields] != 9} continue
        lassign $fields level flip_front flip_rear sample_front sample_rear vrefp vrefn vgs_front vgs_rear
        lappend rows [list [format %.2f $level] [format %.3f $flip_front] [format %.3f $flip_rear] \
            [format %.2f $sample_front] [format %.2f $sample_rear] [format %.3f $vrefp] [format %.3f $vrefn] \
            [format %.3f $vgs_front] [format %.3f $vgs_rear]]
    }
    if {[llength $rows] == 0} {
        set sweep "The run left no sweep rows.\n"
    } else {
        set sweep [table {{Level (V)} {Flip, front (kohm)} {Flip, rear (kohm)} {Sampling, front (kohm)} \
            {Sampling, rear (kohm)} {DAC to VREFP (kohm)} {DAC to VREFN (kohm)} {Flip Vgs, front (V)} {Flip Vgs, rear (V)}} $rows]
    }
    return "# LUMPA switch on-resistance at ss_cold

The MDAC switches that pass mid-rail signals are held to on-resistance
budgets over 0.6 to 1.2 V at ss_cold (ss, 1.7 V, -20 C, passives high).
The flip switch is an NMOS whose gate is bootstrapped in the hold phase,
the sampling switches are CMOS transmission gates (32/64 in the front MDAC,
16/32 in the rear), and the DAC switches pass only VREFP (1.15 V) or VREFN
(0.65 V) and are reported at that level.

## 1. Method

The testbench benches/switch_sweep.sp instantiates the front and the rear
MDAC schematics as they are, clocked at 10 MS/s by the clock generator,
with the DAC held at D = 0. The input, the feedback terminals and the
capacitor bottom plates are held by test sources at each level, one level
per period in steps of 20 mV. The flip switches therefore run with their own bootstrap
circuits, which charge in the sampling phase and lift the gate in the hold
phase. In each phase the held side of every switch steps by 10 mV, and the
resistance is the step divided by the change of the test source's current.
Each entry is the largest of the switches of its kind in that MDAC, both
sides included. The run is a schematic simulation in transistors, made
outside CI by `make switch-sweep`.

## 2. Sweep

The on-resistance at each level is given below, with the gate-source
voltage of the p-side flip switch 1 ns before its test step.

$sweep
## 3. Worst against budget

The worst value of each switch over the sweep is held to its budget below.

$figures
[miss_text $misses]
## 4. Run

[run_table $infos]
[source_state $infos]"
}

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
switch -- $kind {
    crossings    { set text [crossings_record $infos] }
    switch_sweep { set text [switch_sweep_record $infos] }
    default      { fail "unknown record kind $kind" }
}
set handle [open $record w]
puts -nonewline $handle $text
close $handle
puts "run_record: wrote $record"
