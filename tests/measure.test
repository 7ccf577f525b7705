# Measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas measure.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures from ngspice output
test figures-1.1 {crossings are read from a two-current run} -body {
    set values [measure::figures [case_text ngspice_two_currents.log] {t1_0 t2_0 t1_1 t2_1}]
    lmap name {t1_0 t2_0 t1_1 t2_1} {format %.6e [dict get $values $name]}
} -result {2.318511e-06 8.477728e-06 9.991315e-07 2.583774e-06}

test figures-1.2 {extra spaces, upper case and trailing words are read} -body {
    set values [measure::figures [case_text echo_spaces.txt] {freq freq2 duty}]
    list [dict get $values freq] [dict get $values freq2] [dict get $values duty]
} -result {1234567.0 2500000.0 49.5}

test figures-1.3 {lines that are not figures are left out} -body {
    lsort [dict keys [measure::figures [case_text echo_spaces.txt]]]
} -result {duty freq freq2}

test figures-1.4 {a measure that ngspice reports as failed is refused} -body {
    measure::figures [case_text ngspice_failed_measure.log] {t1_0 t2_0 t1_1 t2_1}
} -returnCodes error -result {measure: figure t2_1 has no finite number (it read failed)}

test figures-1.5 {the measures that did not fail are still read} -body {
    set values [measure::figures [case_text ngspice_failed_measure.log] {t1_1}]
    list [format %.6e [dict get $values t1_1]] [dict exists $values t2_1]
} -result {9.991315e-07 0}

test figures-1.6 {a value printed as failed is refused} -body {
    measure::figures [case_text equals_failed.txt] {period freq}
} -returnCodes error -result {measure: figure freq has no finite number (it read failed)}

test figures-1.7 {a missing figure is refused} -body {
    measure::figures [case_text echo_spaces.txt] {freq period}
} -returnCodes error -result {measure: figure period is missing}

test figures-1.8 {empty output is refused} -body {
    measure::figures "" {freq}
} -returnCodes error -result {measure: figure freq is missing}

test figures-1.9 {every garbled value is refused and the good one is read} -body {
    set text [case_text garbled.txt]
    set results {}
    foreach name {f_dot f_nan f_inf f_empty f_unit} {
        lappend results [catch {measure::figures $text [list $name]}]
    }
    lappend results [dict get [measure::figures $text f_good] f_good]
} -result {1 1 1 1 1 1200000.0}

test figures-1.10 {a name that failed after an earlier value is refused} -body {
    measure::figures "t1 = 1e-06\n meas tran t1 when v(out)=0.9 rise=3 failed!\n" {t1}
} -returnCodes error -match glob -result {*figure t1 has no finite number*}

test figures-1.11 {a name that ngspice reports as an error is refused} -body {
    measure::figures "t1 = 1e-06\nError: measure  t1  when(WHEN) : out of interval\n" {t1}
} -returnCodes error -match glob -result {*figure t1 has no finite number*}

test figures-1.12 {the last good value of a name is kept} -body {
    format %.1e [dict get [measure::figures "t1 = 1e-06\nt1 = 2e-06\n" {t1}] t1]
} -result 2.0e-06

# Gain error
test gain-1.1 {the nominal slope has no error} -body {
    format %.9f [measure::gain_error_pct 1.25e6 5e6]
} -result 0.000000000

test gain-1.2 {a slope 1% high reads +1%} -body {
    format %.6f [measure::gain_error_pct 1.25e6 5.0375e6]
} -result 1.000000

test gain-1.3 {a slope 1% low reads -1%} -body {
    format %.6f [measure::gain_error_pct 1.25e6 4.9625e6]
} -result -1.000000

test gain-1.4 {swapped frequencies give a negative slope} -body {
    format %.6f [measure::gain_error_pct 5.0375e6 1.25e6]
} -result -201.000000

test gain-1.5 {missing, garbled and non-positive frequencies are refused} -body {
    set results {}
    foreach pair {{{} 5e6} {1.25e6 {}} {abc 5e6} {1.25e6 NaN} {Inf 5e6} {0 5e6} {1.25e6 -5e6}} {
        lappend results [catch {measure::gain_error_pct {*}$pair}]
    }
    set results
} -result {1 1 1 1 1 1 1}

# Nonlinearity
set currents {1e-6 3.25e-6 5.5e-6 7.75e-6 10e-6}

proc on_line {currents} {
    lmap current $currents {expr {625e9 * $current}}
}

proc bumped {currents index size} {
    set frequencies [on_line $currents]
    lset frequencies $index [expr {[lindex $frequencies $index] + $size}]
    return $frequencies
}

test deviations-1.1 {each point keeps its signed deviation, share of full scale} -body {
    lmap value [measure::deviations_pct {1 2 3 4} {1 2 3 5}] {format %.4f $value}
} -result {4.2553 -2.1277 -8.5106 6.3830}

test deviations-1.2 {the deviations follow the order of the points} -body {
    lmap value [measure::deviations_pct {4 3 2 1} {5 3 2 1}] {format %.4f $value}
} -result {6.3830 -8.5106 -2.1277 4.2553}

test deviations-1.3 {the nonlinearity is the largest deviation} -body {
    format %.4f [measure::nonlinearity_pct {1 2 3 4} {1 2 3 5}]
} -result 8.5106

test linearity-1.1 {points on a line have no deviation} -body {
    expr {[measure::nonlinearity_pct $currents [on_line $currents]] < 1e-9}
} -result 1

test linearity-1.2 {a bump at the middle point deviates by 0.8 of the bump} -body {
    # The fit takes 0.2 of the bump at every point, so full scale is 6.2625 MHz.
    format %.9f [measure::nonlinearity_pct $currents [bumped $currents 2 62500]]
} -result [format %.9f [expr {0.8 * 62500 / (6.25e6 + 0.2 * 62500) * 100}]]

test linearity-1.3 {a bump at full scale deviates by 0.4 of the bump} -body {
    format %.9f [measure::nonlinearity_pct $currents [bumped $currents 4 62500]]
} -result [format %.9f [expr {0.4 * 62500 / (6.25e6 + 0.6 * 62500) * 100}]]

test linearity-1.4 {a dip reads as its size, like a bump} -body {
    format %.9f [measure::nonlinearity_pct $currents [bumped $currents 2 -62500]]
} -result [format %.9f [expr {0.8 * 62500 / (6.25e6 - 0.2 * 62500) * 100}]]

test linearity-1.5 {the order of the points does not matter} -body {
    set frequencies [bumped $currents 2 62500]
    set order {3 0 4 2 1}
    format %.9f [measure::nonlinearity_pct [lmap i $order {lindex $currents $i}] [lmap i $order {lindex $frequencies $i}]]
} -result [format %.9f [expr {0.8 * 62500 / (6.25e6 + 0.2 * 62500) * 100}]]

test linearity-1.6 {an offset line has no deviation} -body {
    expr {[measure::nonlinearity_pct {1 2 3} {1.5e6 2.5e6 3.5e6}] < 1e-9}
} -result 1

test linearity-1.7 {fewer than three points are refused} -body {
    measure::nonlinearity_pct {1e-6 10e-6} {6.25e5 6.25e6}
} -returnCodes error -match glob -result {*at least three points, not 2*}

test linearity-1.8 {lists of unequal length are refused} -body {
    measure::nonlinearity_pct $currents {1 2 3 4}
} -returnCodes error -match glob -result {*5 currents but 4 frequencies*}

test linearity-1.9 {non-finite values are refused} -body {
    set results {}
    foreach bad {NaN Inf {} x 1.2.3} {
        lappend results [catch {measure::nonlinearity_pct $currents [lreplace [on_line $currents] 1 1 $bad]}]
        lappend results [catch {measure::nonlinearity_pct [lreplace $currents 1 1 $bad] [on_line $currents]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test linearity-1.10 {equal currents are refused} -body {
    measure::nonlinearity_pct {5e-6 5e-6 5e-6} {1 2 3}
} -returnCodes error -match glob -result {*every current is the same*}

# Worst of a set
test worst-1.1 {the value farthest from a target, in both orders} -body {
    list [measure::worst {52 47} 50] [measure::worst {47 52} 50]
} -result {47 47}

test worst-1.2 {a value above the target can be the worst, in both orders} -body {
    list [measure::worst {53 48} 50] [measure::worst {48 53} 50]
} -result {53 53}

test worst-1.3 {the value nearest the edge of an interval, in both orders} -body {
    list [measure::worst {46 53} {45 55}] [measure::worst {53 46} {45 55}]
} -result {46 46}

test worst-1.4 {the value farthest outside an interval, in both orders} -body {
    list [measure::worst {56 44.5} {45 55}] [measure::worst {44.5 56} {45 55}]
} -result {56 56}

test worst-1.5 {an asymmetric interval is judged from its bounds} -body {
    list [measure::worst {50 42} {40 60}] [measure::worst {42 50} {40 60}]
} -result {42 42}

test worst-1.6 {a tie keeps the first value, in both orders} -body {
    list [measure::worst {47 53} 50] [measure::worst {53 47} 50]
} -result {47 53}

test worst-1.7 {a single value is its own worst} -body {
    measure::worst {49.2} {45 55}
} -result 49.2

test worst-1.8 {empty, garbled and reversed inputs are refused} -body {
    set results {}
    foreach arguments {{{} 50} {{49 x} 50} {{49 NaN} 50} {{49 51} {55 45}} {{49 51} {45 50 55}} {{49 51} {}}} {
        lappend results [catch {measure::worst {*}$arguments}]
    }
    set results
} -result {1 1 1 1 1 1}

cleanupTests
