# ---------------------------------------------------------------------------
# sine_histogram.tcl  sine-histogram DNL and INL, and SNDR of a record
# ---------------------------------------------------------------------------
package require Tcl 8.6
package require math::fourier

namespace eval sinehist {
    variable pi [expr {acos(-1.0)}]

    # Fewest codes a record may hold, per code of the converter. This only
    # rejects a cut-off record. Equation 4.8 of "Characterization of a
    # 12-Bit Pipeline Analog to Digital Converter" asks for 32 per code.
    variable per_code 4
}

proc sinehist::levels {bits} {
    if {![string is integer -strict $bits] || $bits < 2 || $bits > 16} {
        error "sinehist: resolution '$bits' is not a whole number of bits from 2 to 16"
    }
    return [expr {1 << $bits}]
}

# ---------------------------------------------------------------------------
# Codes file
# ---------------------------------------------------------------------------
# Tokens are read as decimal, so a leading zero never turns a code octal.
proc sinehist::read_codes {path bits} {
    variable per_code
    set levels [levels $bits]
    if {![file isfile $path] || ![file readable $path]} {
        error "sinehist: no codes file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set tokens [regexp -all -inline {\S+} $text]
    if {[llength $tokens] == 0} {
        error "sinehist: $path holds no codes"
    }

    set codes {}
    set index 0
    set top [expr {$levels - 1}]
    foreach token $tokens {
        incr index
        if {![regexp {^[+-]?[0-9]+$} $token]} {
            error "sinehist: $path code $index is '$token', not a whole decimal number"
        }
        set code [scan $token %d]
        if {$code < 0 || $code > $top} {
            error "sinehist: $path code $index is $token, outside 0 to $top"
        }
        lappend codes $code
    }

    set needed [expr {$per_code * $levels}]
    if {[llength $codes] < $needed} {
        error "sinehist: $path is short, with [llength $codes] codes of the $needed that $bits bits need"
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Histogram
# ---------------------------------------------------------------------------
proc sinehist::count_hits {codes levels} {
    set hits [lrepeat $levels 0]
    set top [expr {$levels - 1}]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "sinehist: '$code' is not a code from 0 to $top"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    return $hits
}

# Offset, amplitude, expected hits and code widths follow equations 4.4 to
# 4.10 of "Characterization of a 12-Bit Pipeline Analog to Digital
# Converter", Chapter 4. Offset and amplitude are in LSB about mid-scale,
# where the inner transitions run from -(2^(n-1) - 1) to 2^(n-1) - 1.
# Equation 4.9 is printed with 2^(2-1) where 2^(n-1) is meant. The Matlab
# code of Appendix B has 2^(n-1), which is followed here. The end codes
# hold 0 in the DNL and INL lists, which keeps each index equal to its code.
proc sinehist::histogram {codes bits} {
    variable pi
    set levels [levels $bits]
    set top    [expr {$levels - 1}]
    set half   [expr {$levels / 2}]
    set edge   [expr {$half - 1}]
    set total  [llength $codes]
    if {$total == 0} {
        error "sinehist: no codes to histogram"
    }
    set hits [count_hits $codes $levels]

    # End codes must be hit, or the sine did not over-range the converter
    set low_hits  [lindex $hits 0]
    set high_hits [lindex $hits $top]
    if {$low_hits == 0} {
        error "sinehist: code 0 is never hit, so the sine does not reach the bottom of the range"
    }
    if {$high_hits == 0} {
        error "sinehist: code $top is never hit, so the sine does not reach the top of the range"
    }
    if {2 * $low_hits >= $total || 2 * $high_hits >= $total} {
        error "sinehist: an end code holds half the record or more, so the sine is off centre"
    }

    # Offset and amplitude (4.4 to 4.7)
    set c1 [expr {cos($pi * $high_hits / $total)}]
    set c2 [expr {cos($pi * $low_hits / $total)}]
    set offset    [expr {($c2 - $c1) / ($c2 + $c1) * $edge}]
    set amplitude [expr {($edge - $offset) / $c1}]

    # Expected hits and code widths (4.9, 4.10)
    set dnl [list 0.0]
    set missing 0
    for {set code 1} {$code < $top} {incr code} {
        set lower [expr {($code - $half - $offset) / $amplitude}]
        set upper [expr {($code + 1 - $half - $offset) / $amplitude}]
        set lower [expr {max(-1.0, min(1.0, $lower))}]
        set upper [expr {max(-1.0, min(1.0, $upper))}]
        set expected [expr {$total / $pi * (asin($upper) - asin($lower))}]
        set count [lindex $hits $code]
        if {$count == 0} {
            incr missing
        }
        lappend dnl [expr {$count / $expected - 1.0}]
    }
    lappend dnl 0.0

    # INL of a code is the error of its lower transition, as in Appendix B
    set inl [list 0.0]
    set sum 0.0
    for {set code 1} {$code < $top} {incr code} {
        lappend inl $sum
        set sum [expr {$sum + [lindex $dnl $code]}]
    }
    lappend inl 0.0

    # Worst inner codes
    set dnl_code 1
    set inl_code 1
    for {set code 1} {$code < $top} {incr code} {
        if {abs([lindex $dnl $code]) > abs([lindex $dnl $dnl_code])} {
            set dnl_code $code
        }
        if {abs([lindex $inl $code]) > abs([lindex $inl $inl_code])} {
            set inl_code $code
        }
    }

    return [dict create \
        hits          $hits \
        dnl           $dnl \
        inl           $inl \
        dnl_lsb       [expr {abs([lindex $dnl $dnl_code])}] \
        dnl_code      $dnl_code \
        inl_lsb       [expr {abs([lindex $inl $inl_code])}] \
        inl_code      $inl_code \
        missing_codes $missing \
        offset        $offset \
        amplitude     $amplitude]
}

# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
# SNDR comes from a three-parameter least-squares fit (sine, cosine and DC)
# at the coherent bin of the sine. math::fourier falls back to a quadratic
# DFT when the length is not a power of two, which would take hours on a
# record of tens of thousands of codes, so its FFT of the longest
# power-of-two prefix only locates the bin. A record of exactly that length
# takes the bin from the FFT (about 1 s for 65536 codes), and any other
# length costs one pass for each of the three candidate bins. A record that
# is not coherent leaks into the residual, so it reads low rather than fails.
proc sinehist::bin_sums {values bin} {
    variable pi
    set total [llength $values]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set phase [expr {2.0 * $pi * (($bin * $index) % $total) / $total}]
        set real      [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary + $value * sin($phase)}]
        incr index
    }
    return [list $real $imaginary]
}

proc sinehist::fit_sine {codes bits} {
    set levels [levels $bits]
    set total  [llength $codes]
    if {$total < 16} {
        error "sinehist: $total codes are too few to fit a sine"
    }
    set top [expr {$levels - 1}]
    set sum 0.0
    foreach code $codes {
        if {![string is double -strict $code] || $code < 0 || $code > $top} {
            error "sinehist: '$code' is not a code from 0 to $top"
        }
        set sum [expr {$sum + $code}]
    }
    set mean [expr {$sum / $total}]

    set values {}
    set power 0.0
    foreach code $codes {
        set value [expr {$code - $mean}]
        lappend values $value
        set power [expr {$power + $value * $value}]
    }
    set power [expr {$power / $total}]
    if {$power == 0.0} {
        error "sinehist: every code is the same, so the record holds no sine"
    }

    # Peak of the prefix spectrum
    set prefix 1
    while {2 * $prefix <= $total} {
        set prefix [expr {2 * $prefix}]
    }
    set spectrum [math::fourier::dft [lrange $values 0 $prefix-1]]
    set peak 1
    set peak_power -1.0
    for {set bin 1} {$bin < $prefix / 2} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set candidate [expr {$real * $real + $imaginary * $imaginary}]
        if {$candidate > $peak_power} {
            set peak $bin
            set peak_power $candidate
        }
    }

    # Bin of the whole record, from the neighbours of the scaled peak. The
    # Nyquist bin is left out because its sine term is zero.
    if {$prefix == $total} {
        set candidates [list $peak]
    } else {
        set guess [expr {round(double($peak) * $total / $prefix)}]
        set candidates [list [expr {$guess - 1}] $guess [expr {$guess + 1}]]
    }
    set last [expr {($total - 1) / 2}]
    set best 0
    set best_power -1.0
    foreach bin $candidates {
        if {$bin < 1 || $bin > $last} continue
        if {$prefix == $total} {
            lassign [lindex $spectrum $bin] real imaginary
        } else {
            lassign [bin_sums $values $bin] real imaginary
        }
        set candidate [expr {$real * $real + $imaginary * $imaginary}]
        if {$candidate > $best_power} {
            set best $bin
            set best_power $candidate
            set cosine [expr {2.0 * $real / $total}]
            set sine   [expr {2.0 * $imaginary / $total}]
        }
    }
    if {$best == 0} {
        error "sinehist: no bin of the record can hold a sine"
    }

    # At a bin frequency the fit terms are orthogonal, so the residual is
    # the record's power less the sine's.
    set signal [expr {($cosine * $cosine + $sine * $sine) / 2.0}]
    set noise  [expr {$power - $signal}]
    if {$noise >= $signal} {
        error "sinehist: the largest tone (bin $best) holds no more than half the power, so the record holds no sine"
    }
    if {$noise <= 0.0} {
        error "sinehist: the record is a pure sine, so its SNDR has no bound"
    }

    return [dict create \
        bin       $best \
        amplitude [expr {sqrt(2.0 * $signal)}] \
        mean      $mean \
        signal    $signal \
        noise     $noise \
        sndr_db   [expr {10.0 * log10($signal / $noise)}]]
}

proc sinehist::sndr_db {codes bits} {
    return [dict get [fit_sine $codes $bits] sndr_db]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh sine_histogram.tcl CODES_FILE BITS"
        exit 2
    }
    lassign $::argv path bits
    if {[catch {
        set codes  [sinehist::read_codes $path $bits]
        set result [sinehist::histogram $codes $bits]
        set sndr   [sinehist::sndr_db $codes $bits]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
    puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
    puts [format "missing_codes = %d" [dict get $result missing_codes]]
    puts [format "sndr_db = %.3f" $sndr]
}
