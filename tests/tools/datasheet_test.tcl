package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools datasheet.tcl]

set dir [makeDirectory datasheet_cases]
proc table {name text} {
    global dir
    set path [file join $dir $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

set good [table good.csv "row,where,value,unit,netlist\ncode_error,typ sample 1,1.05,LSB,schematic\ncode_error,typ sample 2,0.98,LSB,schematic\ncode_error,fast,0.51,LSB,schematic\nsndr,typ,57.2,dB,schematic\nsndr,typ vdd=1.08,58.9,dB,schematic\n"]
set specs [list [dict create name code_error max 1.5 unit LSB about "Code error"] \
    [dict create name sndr figure model.sndr_db min 56 unit dB about "SNDR"] [dict create name sfdr min 68 unit dB about "SFDR"]]

test values {each corner's figure and source is read} -body {
    set values [sheet::read_values $good]
    list [dict get $values code_error fast] [dict exists $values code_error slow] [llength [dict get $values code_error typ]]
} -result {{{0.51 LSB schematic}} 0 2}

test rows {the worst figure of a corner sits under it in both orders, an open row is marked, a row with no figure is not measured} -body {
    sheet::row_lines adc $specs [sheet::read_values $good] [dict create adc:spec:sndr reason]
} -result {{| Code error | at most 1.5 LSB | 1.05 |  | 0.51 | schematic | met |} {| SNDR | at least 56 dB | 57.2 |  |  | model on parameters from the schematic | open |} {| SFDR | at least 68 dB |  |  |  |  | not measured |}}

set deck [table deck.sp "step: one bench\nxdac_p top vin gate vres cdac_side\n.end\n"]
set plain [table plain.sp "plain: no drawn cell\nxres vref vres rechg vdda vss reservoir\n.end\n"]
set top [table top.sp "* the converter\nxdac_n top_n vinn gate_n vres cdac_side\n"]
set wrapped [table wrapped.sp "wrapped: the drawn cell in an included file\n.include \$ROOT/[file join $dir top.sp]\n.end\n"]
set config [table drawn.toml "\[library\]\ncells = \[\"reservoir\"\]\n\[\[cell\]\]\nname = \"cdac_side\"\nlayout = \"build/layout/cdac_side.gds\"\n\[spice\]\noptions = \"reltol=1e-4\"\n\[\[bench\]\]\nname = \"convert\"\ncommand = \"tclsh benches/convert.tcl\"\ncell = \[\"reservoir\", \"cdac_side\"\]\n\[\[bench\]\]\nname = \"step\"\ndeck = \"$deck\"\n\[\[bench\]\]\nname = \"plain\"\ndeck = \"$plain\"\n\[\[bench\]\]\nname = \"wrapped\"\ndeck = \"$wrapped\"\n\[\[bench\]\]\nname = \"logic\"\ncommand = \"tclsh benches/logic.tcl\"\n"]

test drawn_benches {a command bench that names the drawn cell and a deck that instantiates it, also in a file it includes, not the others} -body {
    sheet::drawn_benches $config
} -result {convert step wrapped}

test drawn_source {a bench on the drawn cell is named from the configuration, a plain one keeps signoff's netlist} -body {
    set drawn {convert step}
    list [sheet::source_of [dict create figure step.aux_lsb_mv] schematic $drawn] \
        [sheet::source_of [dict create figure plain.tau_ns] schematic $drawn] \
        [sheet::source_of [dict create figure model.sndr_db] schematic {model}]
} -result {{extracted side, other cells schematic} schematic {model on parameters from the extracted side, other cells schematic}}

test drawn_missing_deck {a deck that is not there fails} -body {
    sheet::drawn_benches [table nodeck.toml "\[\[cell\]\]\nname = \"cdac_side\"\nlayout = \"x.gds\"\n\[\[bench\]\]\nname = \"step\"\ndeck = \"[file join $dir none.sp]\"\n"]
} -returnCodes error -match glob -result {*none.sp*}

test missing {a run that wrote no table fails} -body {
    sheet::read_values [file join $dir none.csv]
} -returnCodes error -match glob -result {no table of values*}

test garbled {a figure that is no number fails} -body {
    sheet::read_values [table bad.csv "row,where,value,unit,netlist\ncode_error,typ,n/a,LSB,schematic\n"]
} -returnCodes error -match glob -result {*garbled line*}

test header {a table with another header fails} -body {
    sheet::read_values [table header.csv "row,value\ncode_error,1.0\n"]
} -returnCodes error -match glob -result {*unexpected header*}

test specs {rows of a configuration are read in order with their limits} -body {
    set path [table specs.toml "include = \"x\"\n\n\[\[spec\]\]\nname = \"a\"\nmax = 1.25\nunit = \"LSB\"\n\n\[\[bench\]\]\nname = \"b\"\n\n\[\[spec\]\]\nname = \"c\"\nmin = 16\n"]
    lmap spec [sheet::read_specs $path] { list [dict get $spec name] [sheet::limit $spec] }
} -result {{a {at most 1.25 LSB}} {c {at least 16}}}

test linearity {the model's extremes and missing codes are quoted with their source and run} -body {
    set path [table linearity.txt "# code dnl_lsb inl_lsb\n1 0.25000 0.00000\n2 -1.00000 0.25000\n3 0.75000 -0.75000\n4 0.00000 0.00000\n"]
    lrange [sheet::linearity_lines $path run] 2 end
} -result {{| DNL, smallest to largest | -1.000 to +0.750 LSB | model | run |} {| INL about the endpoint line, smallest to largest | -0.750 to +0.250 LSB | model | run |} {| missing codes | 1 | model | run |}}

test linearity_missing {a run without the linearity file fails} -body {
    sheet::linearity_lines [file join $dir none.txt] run
} -returnCodes error -match glob -result {no linearity file*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
