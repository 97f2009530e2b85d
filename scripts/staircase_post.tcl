# ---------------------------------------------------------------------------
# staircase_post.tcl  staircase figures from a converter run
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] staircase.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "staircase_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

set codes [staircase::read_codes [file join $folder codes.txt]]
set error_lsb [staircase::error_lsb [staircase::levels] $codes]

# power and common-mode error as the deck measured them
set path [file join $folder measures.txt]
if {![file readable $path]} {
    puts stderr "staircase_post: no measures file $path"
    exit 1
}
set handle [open $path r]
set fields [regexp -all -inline {\S+} [read $handle]]
close $handle
if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 3]]} {
    puts stderr "staircase_post: $path does not hold power and common-mode error"
    exit 1
}

puts "codes: $codes"
puts [format "error_lsb = %.4f" $error_lsb]
puts [format "power_mw = %.4f" [lindex $fields 1]]
puts [format "cm_error_mv = %.3f" [lindex $fields 3]]

# conversions after the change back to 10 MS/s, where the deck makes one
if {[lindex $argv 0] eq "recovery"} {
    set count [llength [staircase::back_levels]]
    if {[catch {
        set rows [staircase::read_rows [file join $folder back_codes.txt] $count]
        set recovery [staircase::recovery $rows]
    } message]} {
        puts stderr "staircase_post: $message"
        exit 1
    }
    puts "codes after the change back: [lmap row $rows {lindex $row 0}]"
    puts "speed_recovery = $recovery"
}
