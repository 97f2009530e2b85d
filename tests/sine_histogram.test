# ---------------------------------------------------------------------------
# sine_histogram.test  tests of the sine-histogram and SNDR measurement
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts sine_histogram.tcl]
source $script
set cases [file join $here cases]

set pi [expr {acos(-1.0)}]

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
# An 8-bit quantizer whose code c starts at c - 128 LSB about mid-scale,
# driven by a coherent sine. moved maps a code to its own lower transition.
# The start phase keeps samples off the transitions.
proc quantize {count cycles amplitude offset {moved {}}} {
    set edges {}
    for {set code 0} {$code <= 256} {incr code} {
        lappend edges [expr {$code - 128.0}]
    }
    dict for {code edge} $moved {
        lset edges $code $edge
    }
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $::pi * (($cycles * $n) % $count) / $count + 0.1}]
        set input [expr {$offset + $amplitude * sin($phase)}]
        set code [expr {max(0, min(255, int(floor($input)) + 128))}]
        while {$code < 255 && $input >= [lindex $edges $code+1]} {
            incr code
        }
        while {$code > 0 && $input < [lindex $edges $code]} {
            incr code -1
        }
        lappend codes $code
    }
    return $codes
}

# Code c made wider by error LSB, paid back evenly by the ten codes above
# it, so that no other code comes near the error.
proc spread_error {code error} {
    set moved {}
    for {set step 0} {$step < 10} {incr step} {
        set edge [expr {$code + 1 + $step}]
        dict set moved $edge [expr {$edge - 128.0 + $error * (10 - $step) / 10.0}]
    }
    return $moved
}

# Ideal record shared by several tests, 0.1 LSB over full scale
proc ideal_record {} {
    if {![info exists ::sine_ideal_codes]} {
        set ::sine_ideal_codes [quantize 65536 1031 128.1 0.0]
    }
    return $::sine_ideal_codes
}

proc write_codes {codes name} {
    set lines {}
    for {set first 0} {$first < [llength $codes]} {incr first 8} {
        lappend lines [lrange $codes $first $first+7]
    }
    return [makeFile [join $lines \n] $name]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc largest_outside {values skip} {
    set worst 0.0
    for {set code 1} {$code < 255} {incr code} {
        if {$code in $skip} continue
        set worst [expr {max($worst, abs([lindex $values $code]))}]
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Codes file
# ---------------------------------------------------------------------------
test read-1 {whole file reads back, leading zeros stay decimal} -setup {
    set codes [quantize 1024 257 128.1 0.0]
    set text {}
    foreach code $codes {
        append text [format "%03d " $code]
    }
    set path [makeFile $text sine_leading.txt]
} -body {
    expr {[sinehist::read_codes $path 8] eq $codes}
} -cleanup {
    removeFile sine_leading.txt
} -result 1

test read-2 {missing file} -body {
    sinehist::read_codes [file join $cases sine_none.txt] 8
} -returnCodes error -match glob -result {sinehist: no codes file *sine_none.txt}

test read-3 {empty file} -body {
    sinehist::read_codes [file join $cases sine_empty.txt] 8
} -returnCodes error -match glob -result {*sine_empty.txt holds no codes}

test read-4 {short file} -body {
    sinehist::read_codes [file join $cases sine_short.txt] 8
} -returnCodes error -match glob -result {*sine_short.txt is short, with 64 codes of the 1024 that 8 bits need}

test read-5 {token that is not a whole number} -body {
    sinehist::read_codes [file join $cases sine_garbled.txt] 8
} -returnCodes error -match glob -result {*sine_garbled.txt code 5 is '5.0', not a whole decimal number}

test read-6 {code out of range} -body {
    sinehist::read_codes [file join $cases sine_range.txt] 8
} -returnCodes error -match glob -result {*sine_range.txt code 5 is 256, outside 0 to 255}

test read-7 {resolution that is not a number of bits} -body {
    sinehist::read_codes [file join $cases sine_range.txt] eight
} -returnCodes error -result {sinehist: resolution 'eight' is not a whole number of bits from 2 to 16}

# ---------------------------------------------------------------------------
# Histogram
# ---------------------------------------------------------------------------
# Each code boundary falls between two of the evenly spread sample phases,
# which leaves about 0.012 LSB of DNL at mid-scale, so 0.03 LSB holds.
test histogram-1 {ideal quantizer has no DNL, INL or missing code} -body {
    set result [sinehist::histogram [ideal_record] 8]
    list [expr {[dict get $result dnl_lsb] < 0.03}] \
        [expr {[dict get $result inl_lsb] < 0.03}] \
        [dict get $result missing_codes] \
        [within [dict get $result offset] 0.0 0.01] \
        [within [dict get $result amplitude] 128.1 0.01] \
        [llength [dict get $result dnl]] [llength [dict get $result inl]]
} -result {1 1 0 1 1 256 256}

test histogram-2 {end codes are left out} -body {
    set result [sinehist::histogram [ideal_record] 8]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [lindex $dnl 0] [lindex $dnl 255] [lindex $inl 0] [lindex $inl 255] [lindex $inl 1]
} -result {0.0 0.0 0.0 0.0 0.0}

test histogram-3 {one code 1.5 LSB wide and the next 0.5 LSB} -body {
    set codes [quantize 65536 1031 128.1 0.0 [dict create 101 -26.5]]
    set result [sinehist::histogram $codes 8]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [within [lindex $dnl 100] 0.5 0.03] [within [lindex $dnl 101] -0.5 0.03] \
        [within [lindex $inl 101] 0.5 0.03] [within [lindex $inl 102] 0.0 0.03] \
        [expr {[largest_outside $dnl {100 101}] < 0.03}] \
        [within [dict get $result dnl_lsb] 0.5 0.03] [dict get $result inl_code] \
        [dict get $result missing_codes]
} -result {1 1 1 1 1 1 101 0}

test histogram-4 {missing code} -body {
    set codes [quantize 65536 1031 128.1 0.0 [dict create 150 23.0]]
    set result [sinehist::histogram $codes 8]
    set dnl [dict get $result dnl]
    list [lindex $dnl 150] [within [lindex $dnl 149] 1.0 0.03] \
        [dict get $result missing_codes] [dict get $result dnl_code] \
        [within [dict get $result dnl_lsb] 1.0 0.03]
} -result {-1.0 1 1 150 1}

# The narrowed code is the worst whichever side of the widened one it is
test histogram-5 {two errors, the larger late} -body {
    set moved [dict merge [spread_error 60 0.3] [spread_error 190 -0.45]]
    set result [sinehist::histogram [quantize 65536 1031 128.1 0.0 $moved] 8]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [within [lindex $dnl 60] 0.3 0.03] [within [lindex $dnl 190] -0.45 0.03] \
        [dict get $result dnl_code] [within [dict get $result dnl_lsb] 0.45 0.03] \
        [dict get $result inl_code] [within [lindex $inl 191] -0.45 0.03] \
        [within [dict get $result inl_lsb] 0.45 0.03]
} -result {1 1 190 1 191 1 1}

test histogram-6 {two errors, the larger early} -body {
    set moved [dict merge [spread_error 60 -0.45] [spread_error 190 0.3]]
    set result [sinehist::histogram [quantize 65536 1031 128.1 0.0 $moved] 8]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [within [lindex $dnl 60] -0.45 0.03] [within [lindex $dnl 190] 0.3 0.03] \
        [dict get $result dnl_code] [within [dict get $result dnl_lsb] 0.45 0.03] \
        [dict get $result inl_code] [within [lindex $inl 61] -0.45 0.03] \
        [within [dict get $result inl_lsb] 0.45 0.03]
} -result {1 1 60 1 61 1 1}

test histogram-7 {sine above mid-scale and over-ranged} -body {
    set result [sinehist::histogram [quantize 65536 1031 133.0 4.3] 8]
    list [format %.2f [dict get $result offset]] [format %.2f [dict get $result amplitude]] \
        [expr {[dict get $result dnl_lsb] < 0.03}] [expr {[dict get $result inl_lsb] < 0.03}]
} -result {4.30 133.00 1 1}

test histogram-8 {sine below mid-scale, just reaching both end codes} -body {
    set result [sinehist::histogram [quantize 65536 1031 127.75 -0.6] 8]
    list [format %.2f [dict get $result offset]] [format %.2f [dict get $result amplitude]] \
        [expr {[dict get $result dnl_lsb] < 0.03}] [dict get $result missing_codes]
} -result {-0.60 127.75 1 0}

test histogram-9 {sine that misses an end code} -body {
    sinehist::histogram [quantize 4096 257 120.0 0.0] 8
} -returnCodes error -match glob -result {*code 0 is never hit*}

test histogram-10 {code outside the range} -body {
    sinehist::histogram [linsert [lrepeat 1023 17] 5 300] 8
} -returnCodes error -result {sinehist: '300' is not a code from 0 to 255}

# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
# Over-ranging by 0.1 LSB puts the sine's peaks 0.5 to 0.6 LSB from the
# centre of an end code for 2.5 % of the record, which costs about 0.25 dB
# against the ideal 6.02 * 8 + 1.76 dB.
test sndr-1 {ideal quantizer} -body {
    set sndr [sinehist::sndr_db [ideal_record] 8]
    set ideal [expr {6.02 * 8 + 1.76}]
    expr {$sndr > $ideal - 0.4 && $sndr < $ideal + 0.1}
} -result 1

proc gaussian {rms} {
    expr {$rms * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}
}

# A sine of 100 LSB with a third harmonic 20 dB down and Gaussian noise from
# a fixed seed. The noise spreads the quantization error evenly, so it adds
# exactly 1/12 LSB^2. Without it the error of a coherent record is periodic
# and puts 0.1 LSB into both tones. Returns the codes and the expected SNDR.
proc distorted {count cycles harmonic rms} {
    expr {srand(20)}
    set codes {}
    set noise_power 0.0
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $::pi * (($cycles * $n) % $count) / $count + 0.1}]
        set noise [gaussian $rms]
        set noise_power [expr {$noise_power + $noise * $noise / $count}]
        set input [expr {100.0 * sin($phase) + $harmonic * sin(3.0 * $phase) + $noise}]
        lappend codes [expr {int(floor($input)) + 128}]
    }
    set sndr [expr {10.0 * log10((100.0 ** 2 / 2) / ($harmonic ** 2 / 2 + $noise_power + 1.0 / 12))}]
    return [list $codes $sndr]
}

test sndr-2 {third harmonic} -body {
    lassign [distorted 16384 1031 10.0 0.5] codes expected
    set fit [sinehist::fit_sine $codes 8]
    list [dict get $fit bin] [within [dict get $fit sndr_db] $expected 0.02] \
        [within [dict get $fit amplitude] 100.0 0.05]
} -result {1031 1 1}

test sndr-3 {record whose length is not a power of two} -body {
    lassign [distorted 20000 1999 10.0 0.5] codes expected
    set fit [sinehist::fit_sine $codes 8]
    list [dict get $fit bin] [within [dict get $fit sndr_db] $expected 0.02]
} -result {1999 1}

test sndr-4 {added noise} -body {
    lassign [distorted 16384 1031 0.0 2.0] codes expected
    within [sinehist::sndr_db $codes 8] $expected 0.05
} -result 1

test sndr-5 {every code the same} -body {
    sinehist::sndr_db [lrepeat 4096 128] 8
} -returnCodes error -result {sinehist: every code is the same, so the record holds no sine}

test sndr-6 {one glitch is no sine} -body {
    sinehist::sndr_db [lreplace [lrepeat 4096 128] 700 700 200] 8
} -returnCodes error -match glob -result {*so the record holds no sine}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
test command-1 {figures of a short ideal record} -setup {
    set path [write_codes [quantize 4096 257 128.1 0.0] sine_ideal.txt]
} -body {
    set output [exec [info nameofexecutable] $script $path 8]
    regexp {^dnl_lsb = 0\.[0-9]{4}\ninl_lsb = 0\.[0-9]{4}\nmissing_codes = 0\nsndr_db = 4[89]\.[0-9]{3}$} $output
} -cleanup {
    removeFile sine_ideal.txt
} -result 1

test command-2 {missing file exits with an error} -body {
    list [catch {exec [info nameofexecutable] $script [file join $cases sine_none.txt] 8} message] \
        [lindex $::errorCode 0] [string match {sinehist: no codes file *} $message]
} -result {1 CHILDSTATUS 1}

test command-3 {short file exits with an error} -body {
    list [catch {exec [info nameofexecutable] $script [file join $cases sine_short.txt] 8} message] \
        [lindex $::errorCode 0] [string match {*is short*} $message]
} -result {1 CHILDSTATUS 1}

cleanupTests
