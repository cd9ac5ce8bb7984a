# Figures printed as name = number

namespace eval figures {}

# Figures of a text, which must hold every required name once
proc figures::parse {text required {source output}} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$source gives $name as '$value', not a number"
        }
        if {[dict exists $found $name]} {
            error "$source gives $name twice"
        }
        dict set found $name $value
    }
    foreach name $required {
        if {![dict exists $found $name]} {
            error "$source gives no $name"
        }
    }
    return $found
}

# Figures of a file
proc figures::read {path required} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set in [open $path]
    set text [::read $in]
    close $in
    return [figures::parse $text $required $path]
}
