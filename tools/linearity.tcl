# static linearity from a code-density test with a linear ramp
namespace eval linearity {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# hits per code 0 to size-1
proc linearity::histogram {codes {size 1024}} {
    if {[llength $codes] == 0} { error "no codes to count" }
    set counts [lrepeat $size 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $size} {
            error "code '$code' is not an integer from 0 to [expr {$size - 1}]"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# dnl of codes 1 to size-2 against their mean width, and the inl of each one's lower transition
# about the line through the first and last transitions (endpoint line)
proc linearity::analyse {counts} {
    set size [llength $counts]
    if {$size < 4} { error "a histogram of $size codes has no inner codes to judge" }
    set inner [lrange $counts 1 end-1]
    set mean [expr {double([tcl::mathop::+ {*}$inner]) / [llength $inner]}]
    if {$mean <= 0} { error "no hits in the inner codes" }

    # the end codes take the ramp beyond full scale, so each must hold more than an average code
    foreach end [list 0 [expr {$size - 1}]] {
        if {[lindex $counts $end] <= $mean} {
            error "code $end holds [lindex $counts $end] hits against a mean of [format %.1f $mean]: the ramp does not overdrive it"
        }
    }

    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    foreach count $inner {
        lappend inl $sum
        set step [expr {$count / $mean - 1}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
        if {$count == 0} { incr missing }
    }
    return [dict create dnl $dnl inl $inl missing $missing]
}

# bench figures of an analysis
proc linearity::figures {result} {
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    return [dict create \
        dnl_max_lsb [tcl::mathfunc::max {*}$dnl] dnl_min_lsb [tcl::mathfunc::min {*}$dnl] \
        inl_max_lsb [tcl::mathfunc::max {*}$inl] inl_min_lsb [tcl::mathfunc::min {*}$inl] \
        missing_codes [dict get $result missing]]
}

# "code dnl inl" lines of codes 1 to size-2 under # comment lines
proc linearity::write_file {path result comments} {
    set file [open $path w]
    foreach line $comments { puts $file "# $line" }
    puts $file "# code dnl_lsb inl_lsb"
    set code 1
    foreach step [dict get $result dnl] level [dict get $result inl] {
        puts $file [format "%d %.5f %.5f" $code $step $level]
        incr code
    }
    close $file
}

# the analysis back from a file that write_file made; its codes must run from 1 without a gap
proc linearity::read_file {path} {
    variable number
    if {![file readable $path]} { error "no linearity file at $path" }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set dnl {}
    set inl {}
    set missing 0
    set expected 1
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
                || ![regexp $number [lindex $line 1]] || ![regexp $number [lindex $line 2]]} {
            error "garbled line in $path: '$line'"
        }
        lassign $line code step level
        if {$code != $expected} { error "$path gives code $code where code $expected belongs" }
        lappend dnl $step
        lappend inl $level
        if {$step <= -1} { incr missing }
        incr expected
    }
    if {[llength $dnl] < 2} { error "$path holds [llength $dnl] codes" }
    return [dict create dnl $dnl inl $inl missing $missing]
}
