# ---------------------------------------------------------------------------
# cpu.test  tests of the CPU report
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts cpu_report.tcl]

proc rounded {minutes} {
    set out {}
    foreach bench [lsort [dict keys $minutes]] {
        lappend out $bench [format %.2f [dict get $minutes $bench]]
    }
    return $out
}

test cpu-1 {largest sample of each process, summed by bench} -body {
    rounded [cpu::minutes "ticks_per_second 100
11 3000 /b/lumpa/spec/stress/tt
11 6000 /b/lumpa/spec/stress/tt
12 12000 /b/lumpa/spec/stress/ff_hot
13 24000 /b/lumpa/spec/mdac1_loop/tt"]
} -result {mdac1_loop 4.00 stress 3.00}

test cpu-2 {samples out of order keep the largest} -body {
    rounded [cpu::minutes "ticks_per_second 100
11 6000 /b/lumpa/spec/stress/tt
11 3000 /b/lumpa/spec/stress/tt"]
} -result {stress 1.00}

test cpu-3 {clock rate scales the minutes} -body {
    rounded [cpu::minutes "ticks_per_second 250
11 30000 /b/lumpa/spec/stress/tt"]
} -result {stress 2.00}

test cpu-4 {a garbled sample fails} -body {
    cpu::minutes "ticks_per_second 100
11 60O0 /b/lumpa/spec/stress/tt"
} -returnCodes error -match glob -result {unreadable sample*}

test cpu-5 {a missing clock rate fails} -body {
    cpu::minutes "11 6000 /b/lumpa/spec/stress/tt"
} -returnCodes error -result {no clock rate on the first line}

test cpu-6 {no sample fails} -body {
    cpu::minutes "ticks_per_second 100"
} -returnCodes error -result {no ngspice run was sampled}

test cpu-7 {a run outside a bench folder fails} -body {
    cpu::minutes "ticks_per_second 100
11 6000 /tmp/elsewhere"
} -returnCodes error -match glob -result {run folder outside spec/*}

cleanupTests
