# Model bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib model.tcl]

# Scratch folder standing in for a sign-off run folder
set scratch [makeDirectory model_scratch]
set env(SIGNOFF_DIR) $scratch
set env(SIGNOFF_HEADER) [makeFile "* header\n.temp 27\n.param vdd=1.8\n" header.spice $scratch]

proc overdrive {slope v_sw} {
    expr {2.0 * $slope * (1.0 + log($v_sw / $slope))}
}

test slope-1.1 {n U_T solves the overdrive equation} -body {
    set slope [model::slope_voltage 0.2923 0.5595]
    list [format %.4f $slope] [format %.6f [overdrive $slope 0.5595]]
} -result {0.0402 0.292300}

test slope-1.2 {a larger overdrive needs a larger n U_T} -body {
    expr {[model::slope_voltage 0.30 0.56] > [model::slope_voltage 0.28 0.56]}
} -result 1

test slope-1.3 {an overdrive above the swing is refused} -body {
    model::slope_voltage 0.6 0.5
} -returnCodes error -match glob -result {model: no n U_T*}

test slope-1.4 {a negative overdrive is refused} -body {
    model::slope_voltage -0.1 0.5
} -returnCodes error -match glob -result {model: no n U_T*}

test card-1.1 {the card lists every parameter once with its value} -body {
    model::card [dict create C 2.24e-12 V_HYST 0.267]
} -result ".model converter kavrelaxcco\n+ C=2.24e-12\n+ V_HYST=0.267"

# Netlists with the core as the schematic and as the layout gives it
set hierarchical [makeFile ".subckt core vdd vss\nxthreshold vdd vss threshold\n.ends core\n" hierarchical.spice $scratch]
set flat [makeFile ".subckt core vdd vss\nxm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n" flat.spice $scratch]
set twice [makeFile ".subckt core a\n.ends\n.subckt core a\n.ends\n" twice.spice $scratch]
set none [makeFile ".subckt bias a\n.ends\n" none.spice $scratch]

test flat-1.1 {a core with its threshold instance is hierarchical} -body {
    model::flat_core $hierarchical
} -result 0

test flat-1.2 {a core without it is flat} -body {
    model::flat_core $flat
} -result 1

test flat-1.3 {two cores are refused} -body {
    model::flat_core $twice
} -returnCodes error -match glob -result {*defines the core 2 times*}

test flat-1.4 {a netlist without a core is refused} -body {
    model::flat_core $none
} -returnCodes error -match glob -result {*defines the core 0 times*}

test deck-1.1 {inner probes take the flattened names on an extracted core} -setup {
    set env(SIGNOFF_NETLIST) $flat
} -body {
    set text [bench::read_text [model::block_deck threshold.sp threshold_flat]]
    list [regexp {v\(xcore\.xthreshold_tail\)} $text] [regexp {xcore\.xthreshold\.tail} $text] \
        [regexp {cells/kavrelaxcco\.spice} $text] [lindex [split $text \n] 0]
} -result {1 0 0 {* Threshold circuit: static thresholds, one-way delays, their drift with temperature and the V_rt step}}

test deck-1.2 {inner probes keep their names on the schematic} -setup {
    set env(SIGNOFF_NETLIST) $hierarchical
} -body {
    set text [bench::read_text [model::block_deck threshold.sp threshold_schematic]]
    regexp {v\(xcore\.xthreshold\.tail\)} $text
} -result 1

test deck-1.3 {the parameter line is replaced exactly once} -setup {
    set env(SIGNOFF_NETLIST) $hierarchical
} -body {
    set text [bench::read_text [model::block_deck mirror.sp mirror_replaced \
        [list {^\.param centre=} ".param centre=0.95 low=0.7 high=1.2"]]]
    list [regexp -all -line {^\.param centre=0\.95 low=0\.7 high=1\.2$} $text] \
        [regexp -all -line {^\.param centre=0\.90} $text]
} -result {1 0}

test deck-1.5 {the model runs the threshold deck at the corner's temperature alone} -setup {
    set env(SIGNOFF_NETLIST) $hierarchical
} -body {
    set text [bench::read_text [model::block_deck threshold.sp threshold_corner $model::threshold_replace]]
    list [regexp -all -line {^foreach temperature \$temp$} $text] \
        [regexp -all -line {^foreach temperature .*-40} $text]
} -result {1 0}

test deck-1.4 {a pattern that matches no line is refused} -setup {
    set env(SIGNOFF_NETLIST) $hierarchical
} -body {
    model::block_deck mirror.sp mirror_missing [list {^\.param nothing=} ".param nothing=1"]
} -returnCodes error -match glob -result {*exactly one line matching*}

test modeldeck-1.1 {a model deck keeps the converter's fixture and gives one window a run} -setup {
    set saved $model::osdi
    set model::osdi [makeFile "" kavrelaxcco.osdi $scratch]
} -body {
    set path [file join $scratch model_deck.sp]
    set windows [model::deck $path [dict create C 2.24e-12] 1.8 {{32 5e-6} {0 2e-6}}]
    set text [bench::read_text $path]
    list $windows [regexp -all -line {^(vsup vdd 0 pwl\(0 0 1u 1\.8\)|rsens iin 0 100meg|csens iin 0 2p|cref vref 0 10p)$} $text] \
        [regexp -all -line {^tran 5e-11 (1\.149e-05|1\.971e-05) 0 1e-10$} $text]
} -cleanup {
    set model::osdi $saved
} -result {{{6e-6 1.149e-05} {6e-6 1.971e-05}} 4 2}

cleanupTests
