namespace eval weakloop::request {
    # LIMITS
    variable fc_range {50 20000}         ;# Hz
    variable q_range {0.5 10}
    variable budget_most 10e-6           ;# A, above the largest supply of any request in range
    variable suffixes {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9}   ;# decimal exponents

    # How each key is shown: its unit, and the scale of that unit in SI
    variable shown {fc {Hz 1} q {{} 1} budget {uA 1e-6}}
    variable units {fc Hz q {} budget A}
}

# REFUSALS
# A request that the tool will not size; bin/weakloop exits 2 on it, as on a malformed command.
proc weakloop::request::refuse {message} {
    return -code error -errorcode {WEAKLOOP REQUEST} $message
}

# NUMBERS
# A number with an optional SPICE suffix, such as 1k, 4 or 1u. The suffix joins the exponent
# before the text is read, so 1000n and 1u give one value to the last bit.
proc weakloop::request::quantity {name text} {
    variable suffixes
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?(meg|[fpnumkg])?$} $text - mantissa exponent suffix]} {
        weakloop::usage_error "size: $name = '$text' is not a number (a plain or e-notation number, with one of the suffixes [join [dict keys $suffixes] {, }])"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$suffix ne ""} {
        set exponent [expr {[scan $exponent %d] + [dict get $suffixes [string tolower $suffix]]}]
    }
    set value [expr {double("${mantissa}e$exponent")}]
    if {$value != $value || abs($value) > 1e300} {
        refuse "size: $name = '$text' is not a finite number"
    }
    return $value
}

# Enough digits to tell a value from a limit it just passes, and no float noise
proc weakloop::request::digits {value} {
    return [format %.15g $value]
}

# A value in the key's unit, such as 1000 Hz or 1 uA
proc weakloop::request::amount {key value} {
    variable shown
    lassign [dict get $shown $key] unit scale
    return [string trim "[digits [expr {$value / $scale}]] $unit"]
}

# The request's text for a key and how it was read. SPICE reads M as milli, which is rarely
# meant, so that case is said.
proc weakloop::request::reading {request key} {
    variable units
    set text [dict get $request ${key}_text]
    if {![regexp -nocase {(meg|[fpnumkg])$} $text suffix]} {
        return [string trim "$key = $text [dict get $units $key]"]
    }
    set found "$key = $text, read as [amount $key [dict get $request $key]]"
    if {$suffix eq "M"} {
        append found " (M is milli, as in SPICE; mega is meg)"
    }
    return $found
}

# A value as written back for a record's name: fc 1000 is 1k, budget 1e-06 is 1u. The text must
# read back exactly as the parsed value, so that two requests share a name only when they are one
# request; where no suffix does, the value is written in full.
proc weakloop::request::spelled {value scales} {
    foreach {suffix exponent} $scales {
        if {abs($value) >= 10.0 ** $exponent * (1.0 - 1e-12)} {
            set text [digits [expr {$value / 10.0 ** $exponent}]]
            if {double("${text}e$exponent") == $value} {
                return $text$suffix
            }
            break
        }
    }
    return [format %.17g $value]
}

proc weakloop::request::spell {key value} {
    switch -- $key {
        fc {return [spelled $value {k 3 {} 0}]}
        budget {return [spelled $value {u -6 n -9 p -12}]}
        default {return [spelled $value {{} 0}]}
    }
}

# REQUEST
proc weakloop::request::parse {words} {
    variable fc_range
    variable q_range
    variable budget_most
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

    # RANGES
    foreach {key range what} [list fc $fc_range fc q $q_range Q] {
        lassign $range low high
        set value [dict get $found $key]
        if {$value < $low} {
            refuse "size: [reading $found $key], which lies below the lowest $what the tool sizes, [amount $key $low]"
        }
        if {$value > $high} {
            refuse "size: [reading $found $key], which lies above the highest $what the tool sizes, [amount $key $high]"
        }
    }
    if {[dict get $found budget] <= 0} {
        refuse "size: [reading $found budget], which is not a positive current"
    }
    if {[dict get $found budget] > $budget_most} {
        refuse "size: [reading $found budget], which lies above [amount budget $budget_most], more than any request in range draws at its sized fc"
    }
    return $found
}

# How each key was read, for the summary of a sizing: fc=1k as 1000 Hz, q=4 as 4 and budget=1u as 1 uA
proc weakloop::request::summary {request} {
    set parts [lmap key {fc q budget} {string cat $key = [dict get $request ${key}_text] " as " [amount $key [dict get $request $key]]}]
    return "read [join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"
}

# NAME
# Unique to the parsed request: a period is written p and a minus sign m.
proc weakloop::request::name {request} {
    set parts {}
    foreach key {fc q budget} {
        lappend parts [string map {. p - m + {}} [spell $key [dict get $request $key]]]
    }
    lassign $parts fc q budget
    return "fc${fc}_q${q}_${budget}"
}
