package require tcltest
namespace import tcltest::*
set env(PDK_ROOT) /pdk
source [file join [file dirname [info script]] .. .. tools corner_header.tcl]

test locked_slow {the slow corner keeps its libraries, temperature and supply} -body {
    header slow {*}[dict get $corners slow]
} -result {* slow
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.temp -40
.param vdd=1.08 vref=0.9 vcm=0.6}

test crossing_passives {a crossing takes its passives apart from the process} -body {
    set lines [split [header x {*}[crossing ff 1.32 85 wcs]] \n]
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines end-1] [lindex $lines end]
} -result {{.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff} {.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs} {.temp 85} {.param vdd=1.32 vref=0.9 vcm=0.6}}

test mismatch_libraries {a mismatch sample takes the mismatch sections and its seed, diodes unchanged} -body {
    set lines [split [mismatch_header typ {*}[dict get $corners typ] 7] \n]
    list [lindex [lindex $lines 1] end] [lindex [lindex $lines 4] end] [lindex [lindex $lines 6] end] [lindex $lines end]
} -result {mos_tt_mismatch cap_typ_mismatch dio_tt {.option seed=7}}

test mismatch_seed {a seed that is no positive integer fails} -body {
    mismatch_header typ {*}[dict get $corners typ] 0
} -returnCodes error -match glob -result {seed must be*}

test supply_range {a supply outside the specification fails} -body {
    crossing ss 1.4 -40 wcs
} -returnCodes error -result {supply 1.4 V outside 1.08 to 1.32 V}

test temperature_range {a temperature outside the specification fails} -body {
    crossing ss 1.08 -55 wcs
} -returnCodes error -result {temperature -55 C outside -40 to 85 C}

test garbled_supply {a garbled supply fails} -body {
    crossing ss 1,08 -40 wcs
} -returnCodes error -result {not a number: '1,08'}

test unknown_passives {unknown passives fail} -body {
    crossing ss 1.08 -40 slow
} -returnCodes error -result {unknown passives 'slow'}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
