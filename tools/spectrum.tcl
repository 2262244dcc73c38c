# spectrum of a coherently sampled record: power per bin, SNDR and SFDR against one signal bin
namespace eval spectrum {}

# in-place radix-2 fft of real samples; returns interleaved real and imaginary parts
proc spectrum::fft {samples} {
    set n [llength $samples]
    if {$n < 4 || ($n & ($n - 1)) != 0} { error "record of $n samples is not a power of two" }
    foreach sample $samples {
        if {![string is double -strict $sample]} { error "sample '$sample' is not a number" }
    }
    set bits 0
    while {(1 << $bits) < $n} { incr bits }

    # bit-reversed order
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set j 0
        for {set b 0} {$b < $bits} {incr b} {
            set j [expr {($j << 1) | (($i >> $b) & 1)}]
        }
        lset re $j [expr {double([lindex $samples $i])}]
    }

    # butterflies
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2 * acos(-1) / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $n} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $re $other]
                set ai [lindex $im $other]
                set tr [expr {$wr * $ar - $wi * $ai}]
                set ti [expr {$wr * $ai + $wi * $ar}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# one-sided power per bin 0 to n/2, in squared units of the samples' rms
proc spectrum::power {samples} {
    lassign [fft $samples] re im
    set n [llength $samples]
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set p [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($n) ** 2}]
        if {$k > 0 && $k < $n / 2} { set p [expr {2 * $p}] }
        lappend result $p
    }
    return $result
}

proc spectrum::check_bin {bins signal} {
    if {![string is integer -strict $signal] || $signal < 1 || $signal >= [llength $bins] - 1} {
        error "signal bin $signal lies outside 1 to [expr {[llength $bins] - 2}]"
    }
}

# peak amplitude of the tone in bin signal
proc spectrum::amplitude {bins signal} {
    check_bin $bins $signal
    return [expr {sqrt(2 * [lindex $bins $signal])}]
}

# signal against everything but dc
proc spectrum::sndr_db {bins signal} {
    check_bin $bins $signal
    set rest [expr {[tcl::mathop::+ {*}[lrange $bins 1 end]] - [lindex $bins $signal]}]
    if {$rest <= 0} { error "no noise or distortion beside the signal" }
    return [expr {10 * log10([lindex $bins $signal] / $rest)}]
}

# signal against the largest other bin, dc left out
proc spectrum::sfdr_db {bins signal} {
    check_bin $bins $signal
    set spur 0.0
    set k 0
    foreach p $bins {
        if {$k != 0 && $k != $signal && $p > $spur} { set spur $p }
        incr k
    }
    if {$spur <= 0} { error "no spur beside the signal" }
    return [expr {10 * log10([lindex $bins $signal] / $spur)}]
}

# the bin of the largest spur, for plots and reports
proc spectrum::largest_spur {bins signal} {
    check_bin $bins $signal
    set spur 0.0
    set where 0
    set k 0
    foreach p $bins {
        if {$k != 0 && $k != $signal && $p > $spur} {
            set spur $p
            set where $k
        }
        incr k
    }
    return $where
}
