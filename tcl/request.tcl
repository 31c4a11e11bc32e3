namespace eval weakloop::request {
    # REQUEST LIMITS
    variable fc_range {50 20000}
    variable q_range {0.5 10}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
}

# NUMBERS
# A number with an optional SPICE suffix, such as 1k, 4 or 1u
proc weakloop::request::quantity {name text} {
    variable suffixes
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$} $text - number suffix]} {
        weakloop::usage_error "size: $name = '$text' is not a number (a plain or e-notation number, with one of the suffixes [join [dict keys $suffixes] {, }])"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    if {$value != $value || abs($value) > 1e300} {
        error "size: $name = '$text' is not a finite number"
    }
    return $value
}

# A value as written back, for messages and record names: fc 1000 is 1k, budget 1e-06 is 1u
proc weakloop::request::spelled {value {scales {}}} {
    set suffix ""
    foreach {name scale} $scales {
        if {abs($value) >= $scale * (1.0 - 1e-12)} {
            set suffix $name
            set value [expr {$value / $scale}]
            break
        }
    }
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.6e $value]
    }
    return $text$suffix
}

proc weakloop::request::spell {key value} {
    switch -- $key {
        fc {return [spelled $value {k 1e3 {} 1}]}
        budget {return [spelled $value {u 1e-6 n 1e-9 p 1e-12}]}
        default {return [spelled $value]}
    }
}

proc weakloop::request::parse {words} {
    variable fc_range
    variable q_range
    set found [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(.*)$} $word - key text]} {
            weakloop::usage_error "size: '$word' is not a key=value pair"
        }
        if {$key ni {fc q budget}} {
            weakloop::usage_error "size: unknown key $key (keys: fc, q, budget)"
        }
        if {[dict exists $found $key]} {
            weakloop::usage_error "size: the request gives $key twice"
        }
        dict set found $key [quantity $key $text]
        dict set found ${key}_text $text
    }
    foreach key {fc q budget} {
        if {![dict exists $found $key]} {
            weakloop::usage_error "size: the request gives no $key"
        }
    }

    # An upper-case M reads as milli in SPICE, which is rarely meant.
    set told ""
    if {[regexp {[0-9.]M$} [dict get $found fc_text]]} {
        set told "; M is milli, write meg"
    }
    lassign $fc_range low high
    set fc [dict get $found fc]
    if {$fc < $low || $fc > $high} {
        error "size: fc = [dict get $found fc_text] is [spell fc $fc] Hz$told, which lies outside $low Hz to $high Hz"
    }
    lassign $q_range low high
    if {[dict get $found q] < $low || [dict get $found q] > $high} {
        error "size: q = [dict get $found q_text] lies outside $low to $high"
    }
    if {[dict get $found budget] <= 0} {
        error "size: budget = [dict get $found budget_text] must be a positive current"
    }
    return $found
}

# NAME
proc weakloop::request::name {request} {
    set parts {}
    foreach key {fc q budget} {
        lappend parts [string map {. p - m + {}} [spell $key [dict get $request $key]]]
    }
    lassign $parts fc q budget
    return "fc${fc}_q${q}_${budget}"
}
