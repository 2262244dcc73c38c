# model libraries, temperature and parameters of one corner, for hand-run block decks
set corners {
    typ  {tt 1.2 27 typ}
    slow {ss 1.08 -40 wcs}
    fast {ff 1.32 85 bcs}
}
set name [lindex $argv 0]
if {![dict exists $corners $name]} { puts stderr "unknown corner '$name'"; exit 2 }
lassign [dict get $corners $name] process vdd temp passive
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
puts "* $name"
puts ".lib $models/cornerMOSlv.lib mos_$process"
puts ".lib $models/cornerMOShv.lib mos_$process"
foreach {lib kind} {cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt} { puts ".lib $models/$lib ${kind}_$passive" }
puts ".lib $models/cornerDIO.lib dio_$process"
puts ".temp $temp"
puts ".param vdd=$vdd vref=0.9 vcm=0.6"
