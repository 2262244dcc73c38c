# doc/datasheet.md from the tables of the last signoff run of both configurations
# tclsh tools/datasheet.tcl OUTPUT
source [file join [file dirname [info script]] linearity.tcl]

namespace eval sheet {
    variable corners {typ slow fast}
    variable linearity build/signoff/adc/spec/model/typ/linearity.txt
}

# rows of a values.csv that signoff wrote: row, where, value, unit, netlist
proc sheet::read_values {path} {
    if {![file exists $path]} { error "no table of values at $path: run signoff first" }
    set file [open $path]
    set lines [split [string trim [read $file]] "\n"]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: unexpected header '[lindex $lines 0]'" }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} { error "$path: garbled line '$line'" }
        lassign $fields row where value unit netlist
        # mismatch samples and extra conditions are kept under their corner
        set corner [lindex [split $where] 0]
        set figures [expr {[dict exists $values $row $corner] ? [dict get $values $row $corner] : {}}]
        dict set values $row $corner [linsert $figures end [list $value $unit $netlist]]
    }
    return $values
}

# tables of a TOML file in their order, each a pair of its name ("table" for a single-bracket one)
# and a dict of its keys with their quotes taken off
proc sheet::read_blocks {path} {
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set blocks {}
    set current {}
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} { lappend blocks $current }
            set kind table
            regexp {^\[\[(\w+)\]\]$} $line -> kind
            set current [list $kind [dict create]]
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            lset current 1 [dict replace [lindex $current 1] $key [string trim $value {"}]]
        }
    }
    if {$current ne ""} { lappend blocks $current }
    return $blocks
}

# [[spec]] blocks of a TOML file, in their order, as dicts of their keys
proc sheet::read_specs {path} {
    set specs {}
    foreach block [read_blocks $path] {
        lassign $block kind keys
        if {$kind eq "spec"} { lappend specs $keys }
    }
    return $specs
}

# the limit of a row as text
proc sheet::limit {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec max]} { return "at most [dict get $spec max]$unit" }
    if {[dict exists $spec min]} { return "at least [dict get $spec min]$unit" }
    return "printed"
}

# open rows of signoff/pending by key
proc sheet::read_pending {path} {
    set open [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} { dict set open $key $reason }
    }
    close $file
    return $open
}

# the worst of a corner's figures against the row's limit
proc sheet::worst {spec figures} {
    set sorted [lsort -real -index 0 $figures]
    return [expr {[dict exists $spec max] || ![dict exists $spec min] ? [lindex $sorted end] : [lindex $sorted 0]}]
}

# a deck's text with the project files that it includes from $ROOT
proc sheet::deck_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    foreach {line included} [regexp -all -inline -line {^\.include\s+\$ROOT/(\S+)} $text] {
        append text \n [deck_text $included]
    }
    return $text
}

# benches of a configuration that simulate a cell given its layout: a command bench names the cell,
# a deck instantiates it
proc sheet::drawn_benches {path} {
    set blocks [read_blocks $path]
    set drawn {}
    foreach block $blocks {
        lassign $block kind keys
        if {$kind eq "cell" && [dict exists $keys layout] && [dict get $keys layout] ne ""} { lappend drawn [dict get $keys name] }
    }
    set benches {}
    foreach block $blocks {
        lassign $block kind keys
        if {$kind ne "bench"} continue
        set cells [expr {[dict exists $keys cell] ? [regexp -all -inline {\w+} [dict get $keys cell]] : {}}]
        if {[dict exists $keys deck]} {
            set cells [concat $cells [regexp -all -inline {\w+} [deck_text [dict get $keys deck]]]]
        }
        foreach cell $drawn {
            if {$cell in $cells} { lappend benches [dict get $keys name] }
        }
    }
    return [lsort -unique $benches]
}

# where a figure comes from: the benches that run the model or the logic say so, the others take
# the netlist that signoff simulated. Signoff calls a run "schematic" while any of its cells is,
# so a bench that simulates a drawn cell is named from the configuration instead.
proc sheet::source_of {spec netlist {drawn {}}} {
    set bench [lindex [split [expr {[dict exists $spec figure] ? [dict get $spec figure] : ""}] .] 0]
    if {$bench in $drawn && $netlist eq "schematic"} { set netlist "extracted side, other cells schematic" }
    switch -- $bench {
        model { return "model on parameters from the $netlist" }
        logic { return "RTL around the model" }
        flow { return "routed logic" }
        default { return $netlist }
    }
}

# one table line a row: figure at each corner and where it comes from
proc sheet::row_lines {config specs values open {drawn {}}} {
    variable corners
    set lines {}
    foreach spec $specs {
        set name [dict get $spec name]
        set cells {}
        set sources {}
        foreach corner $corners {
            if {[dict exists $values $name $corner]} {
                lassign [worst $spec [dict get $values $name $corner]] value unit netlist
                lappend cells $value
                set source [source_of $spec $netlist $drawn]
                if {$source ni $sources} { lappend sources $source }
            } else {
                lappend cells ""
            }
        }
        set status met
        if {[dict exists $spec stretch]} { set status "stretch, printed" }
        if {[dict exists $open $config:spec:$name]} { set status "open" }
        if {[join $cells ""] eq ""} { set status "not measured" }
        lappend lines "| [dict get $spec about] | [limit $spec] | [join $cells { | }] | [join $sources {, }] | $status |"
    }
    return $lines
}

# the model's code-density figures from the per-code file of a model bench run
proc sheet::linearity_lines {path run} {
    set figures [linearity::figures [linearity::read_file $path]]
    set range {{low high} { format "%+.3f to %+.3f LSB" $low $high }}
    return [list \
        "| figure | typ | source | run |" \
        "|---|---|---|---|" \
        "| DNL, smallest to largest | [apply $range [dict get $figures dnl_min_lsb] [dict get $figures dnl_max_lsb]] | model | $run |" \
        "| INL about the endpoint line, smallest to largest | [apply $range [dict get $figures inl_min_lsb] [dict get $figures inl_max_lsb]] | model | $run |" \
        "| missing codes | [dict get $figures missing_codes] | model | $run |"]
}

proc sheet::write {output} {
    variable linearity
    set adc_specs [concat [read_specs signoff/adc.limits.toml] [read_specs signoff/adc.toml]]
    set side_specs [read_specs signoff/cdac_side.limits.toml]
    set adc_values [read_values build/signoff/adc/spec/values.csv]
    set side_values [read_values build/signoff/cdac_side/spec/values.csv]
    set open [read_pending signoff/pending]
    set commit [string trim [exec git rev-parse --short HEAD]]
    set budget [exec tclsh tools/budget.tcl]
    set linearity_table [linearity_lines $linearity "`model` at typ, last `signoff run`"]

    set text [string map [list @COMMIT@ $commit] {# Bedquell

Bedquell is a 10-bit, 10 MS/s fully differential SAR ADC macro on IHP SG13G2 (sg13_lv devices,
1.2 V). Its DAC reference is a 16 pF cap_cmim reservoir that is charged from the 0.9 V reference
pin while the input is tracked and isolated during the conversion. An auxiliary capacitor DAC, set
per coarse code from a table that the host writes, makes the charge that the coarse step takes from
the reservoir the same for every code, so the reference needs neither a fast buffer nor a large
decoupling capacitor. Full scale is 1.8 Vpp differential at 0.6 V common mode.

This sheet was written by `make datasheet` from the last `signoff run` of `signoff/adc.toml` and
`signoff/cdac_side.toml` in `build/signoff`, on commit @COMMIT@. Each figure names its source: the
transistor-level converter with the drawn DAC side extracted and the other cells on their schematic
netlists with estimated wire loads (extracted side, other cells schematic), the cells' schematic
netlists alone (schematic), the extracted layout of the drawn DAC side alone (layout), or the
real-number model (model).

## Pins

| pin | direction | width | function |
|---|---|---|---|
| `vinp`, `vinn` | in | 1 | differential input, 1.8 Vpp full scale about 0.6 V |
| `vref` | in | 1 | 0.9 V reference, sampled onto the reservoir while tracking |
| `vdda`, `vss` | supply | 1 | 1.2 V analog and logic supply, ground |
| `clk` | in | 1 | 200 MHz clock, 20 cycles a conversion |
| `rst_n` | in | 1 | asynchronous reset, clears both tables |
| `cfg_we`, `cfg_addr`, `cfg_data` | in | 1, 5, 8 | host table writes |
| `dout` | out | 10 | offset-binary code |
| `valid` | out | 1 | high for one cycle with each new code |

## Table port

A write takes effect from the next conversion, never inside one. Reset clears both tables, so an
untrimmed converter still converts.

| address | contents | data bits |
|---|---|---|
| 0 to 15 | aux entry of coarse code 0 to 15 | 7, unsigned |
| 16 to 31 | fine-gain entry of coarse code 0 to 15 | 6, signed |

## Conversion frame

| cycles | phase |
|---|---|
| 18 to 3 | track the input, recharge the reservoir, aux DAC shorted to ground |
| edge of 4 | sample: recharge and bootstrap switches open, then the range capacitors go to ground |
| 4 to 7 | coarse search on the coarse quantizer's own DAC |
| 8 to 9 | apply: segments take the coarse code and the aux DAC its table entry |
| 10 to 17 | fine search: 32r, 16, 8, 4r, 4, 2, 1 and the final decision |
| 18 | output with redundancy and fine-gain correction, `valid` |

## Performance

Rows of the specification and of the project's own configuration. A row marked open is in
`signoff/pending` with its reason.

| row | limit | typ | slow | fast | source | status |
|---|---|---|---|---|---|---|
}]
    append text [join [row_lines adc $adc_specs $adc_values $open [drawn_benches signoff/adc.toml]] "\n"] "\n"
    append text [join [row_lines cdac_side $side_specs $side_values $open] "\n"] "\n"
    append text "\nThe corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, −40 C, passives wcs) and fast\n"
    append text "(ff, 1.32 V, 85 C, passives bcs).\n\n## Static linearity\n\n"
    append text "The model's static linearity at typ comes from a code-density test, a rising ramp beyond both\n"
    append text "ends of full scale at 128 levels a 1.8 Vpp LSB, converted with the trimmed tables and the\n"
    append text "model's noise on (seed 11). DNL is each inner code's width against the mean width of codes 1 to\n"
    append text "1022, and INL is each code's lower transition about the line through the first and last\n"
    append text "transitions. A missing code has a DNL of −1 LSB.\n\n"
    append text [join $linearity_table "\n"] "\n\n## Budget\n\nFrom the unit counts of the netlists (`make budget`):\n\n```\n$budget\n```\n"
    set plots {
        cdac_side.png "The drawn side of the main DAC with its aux block"
        reservoir.png "Reservoir after apply per coarse code, tables cleared and trimmed, typ"
        spectrum.png "Spectrum of the model with a near-Nyquist full-scale sine, typ"
        linearity.png "Static linearity of the model, typ"
    }
    set shown {}
    foreach {file caption} $plots {
        if {[file exists [file join doc $file]]} { lappend shown "!\[$caption\]($file)" }
    }
    if {[llength $shown] > 0} { append text "\n## Plots\n\n" [join $shown "\n\n"] "\n" }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh tools/datasheet.tcl OUTPUT"; exit 2 }
    sheet::write [lindex $argv 0]
}
