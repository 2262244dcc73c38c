namespace eval flow {}

# "name = number" lines of a tool log; each name must appear once
proc flow::read_figures {path names} {
    set file [open $path]
    set text [read $file]
    close $file
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} { error "$name missing or repeated in $path" }
        set value [lindex $found 1]
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} { error "$name is not a number in $path: '$value'" }
        dict set figures $name $value
    }
    return $figures
}

# the smallest figure over the corners' dictionaries
proc flow::worst {corners name} {
    set values [lmap figures $corners { dict get $figures $name }]
    return [tcl::mathfunc::min {*}$values]
}

# violations left by the last iteration of detailed routing
proc flow::route_violations {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} $text]
    if {![regexp {Complete detail routing} $text] || [llength $counts] == 0} {
        error "no finished detailed routing in $path"
    }
    return [lindex $counts end]
}

# output codes that a simulation printed, in order
proc flow::codes {path} {
    set file [open $path]
    set codes [regexp -all -inline -line {^code (\d+)$} [read $file]]
    close $file
    if {[llength $codes] == 0} { error "no output codes in $path" }
    return [lmap {line code} $codes { set code }]
}
