# Power-down node levels

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts powerdown.tcl]
set cases [file join $here .. cases]

test last-point "the last point of the raw file is read" -body {
    set voltages [waveform::last_point [file join $cases powerdown_levels.txt]]
    list [dict get $voltages xdut.xfe.xcmp.stage1] [dict exists $voltages vvdda]
} -result {1.5 0}
test domains "logic nets belong to vddd, the rest to vdda" -body {
    list [powerdown::domain xdut.xlogic.n16] [powerdown::domain xdut.det_in] [powerdown::domain xdut.xfe.cmp]
} -result {vddd vddd vdda}
test floating "a vdda net at 1.5 V and a logic net at 1.0 V float, a logic net at 1.9 V does not" -body {
    set voltages [waveform::last_point [file join $cases powerdown_levels.txt]]
    powerdown::floating $voltages 3.6 1.98
} -result {xdut.xfe.xcmp.stage1 1.5 xdut.xlogic.n16 1.0}
test kit-cells "nodes inside the kit's cells are left out" -body {
    powerdown::floating [dict create xdut.xlogic.x3.a_27_47# 1.0 xdut.xfe.xup_pd.inb 1.98 xdut.xfe.xup_pd.n1 1.98] 3.6 1.98
} -result {xdut.xfe.xup_pd.n1 1.98}
test truncated "a raw file cut short fails" -body {
    waveform::last_point [file join $cases powerdown_truncated.txt]
} -returnCodes error -match glob -result {*incomplete*}
test missing "a missing raw file fails" -body {
    waveform::last_point [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*does not exist*}

cleanupTests
