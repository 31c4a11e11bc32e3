namespace eval weakloop {
    variable boltzmann_per_charge 8.617333262e-5
    variable passives {typ bcs wcs}
    variable kinds {sg13_hv_pmos sg13_hv_nmos rppd nwell cap_cmim}
}

proc weakloop::thermal_voltage {celsius} {
    variable boltzmann_per_charge
    return [expr {$boltzmann_per_charge * ($celsius + 273.15)}]
}

# A file of the tool's own tree, which is where every default lives; a path that a user gives is
# read from the caller's folder as it stands
proc weakloop::home {path} {
    variable root
    return [file join $root $path]
}

# A path as the project names it: relative to the project's root where it lies inside it, and
# whole elsewhere
proc weakloop::shown {path} {
    variable root
    set full [file normalize $path]
    set top [file normalize $root]
    if {[string first $top/ $full] == 0} {
        return [string range $full [string length $top/] end]
    }
    return $full
}

# ARGUMENTS
# A mistake in how a command was called; bin/weakloop prints the command's form after it.
proc weakloop::usage_error {message} {
    return -code error -errorcode {WEAKLOOP USAGE} $message
}

# Options of the form -name value among plain words, and flags that take no value; returns the
# options, each flag 0 or 1, and the words
proc weakloop::arguments {command defaults arguments {flags {}}} {
    set options $defaults
    foreach flag $flags {
        dict set options $flag 0
    }
    set words {}
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set word [lindex $arguments $k]
        if {[string index $word 0] ne "-"} {
            lappend words $word
            continue
        }
        if {$word in $flags} {
            dict set options $word 1
            continue
        }
        if {![dict exists $options $word]} {
            usage_error "$command: unknown option $word (options: [join [concat [dict keys $defaults] $flags] {, }])"
        }
        if {$k + 1 >= [llength $arguments]} {
            usage_error "$command: option $word has no value"
        }
        dict set options $word [lindex $arguments [incr k]]
    }
    return [list $options $words]
}

# TEXT FILES
proc weakloop::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reads the TOML forms that the limits and crossing files use: [[table]] headers and
# key = string, number or boolean. Anything else is refused, so no line goes unread.
proc weakloop::read_toml {path} {
    set top [dict create]
    set tables {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line - section]} {
            lappend tables [list $section [dict create]]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line - key text]} {
            error "$path line $number cannot be read: $line"
        }
        if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text - value]} {
        } elseif {[regexp {^(\S+)\s*(#.*)?$} $text - value] && ([string is double -strict $value] || $value in {true false})} {
        } else {
            error "$path line $number has a value that cannot be read: $line"
        }
        if {[llength $tables] == 0} {
            dict set top $key $value
        } else {
            lassign [lindex $tables end] section fields
            dict set fields $key $value
            lset tables end [list $section $fields]
        }
    }
    return [list $top $tables]
}

# A tab-separated table whose first line names the command that wrote it
proc weakloop::write_table {path command columns rows} {
    set channel [open $path w]
    puts $channel "# written by $command"
    puts $channel [join $columns \t]
    foreach row $rows {
        set cells {}
        foreach cell $row {
            if {[string is double -strict $cell] && ![string is integer -strict $cell]} {
                set cell [format %.6g $cell]
            }
            lappend cells $cell
        }
        puts $channel [join $cells \t]
    }
    close $channel
}

# Rows of such a table as dicts keyed by the header
proc weakloop::read_table {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] < 2} {
        error "$path has no header line"
    }
    set header [split [lindex $lines 1] \t]
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [split $line \t]
        if {[llength $cells] != [llength $header]} {
            error "$path line $number has [llength $cells] cells, not [llength $header]"
        }
        set row [dict create]
        foreach key $header cell $cells {
            dict set row $key $cell
        }
        lappend rows $row
    }
    return $rows
}

# DEVICES
# The characteriser's geometries, one a line: name, kind, w, l, ng, m, wiring, vds, vds_op, vbs, use
proc weakloop::read_devices {path} {
    variable kinds
    set lines [split [read_text $path] \n]

    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[llength $line] < 11} {
            error "$path line $number has too few columns: $line"
        }
        lassign $line name kind w l ng m wiring vds vds_op vbs
        if {$kind ni $kinds} {
            error "unknown device '$kind' for $name in $path line $number"
        }
        foreach key {w l ng m vds vds_op vbs} {
            if {![string is double -strict [set $key]]} {
                error "$key of $name in $path is '[set $key]', not a number"
            }
        }
        if {$wiring ni {source rail}} {
            error "wiring of $name in $path is '$wiring', not source or rail"
        }
        lappend devices [dict create name $name kind $kind w $w l $l ng $ng m $m wiring $wiring \
            vds $vds vds_op $vds_op vbs $vbs use [lrange $line 10 end]]
    }
    return $devices
}

# CORNERS
proc weakloop::describe {corner} {
    return "[dict get $corner process], [dict get $corner temp] C, [dict get $corner vdd] V, res [dict get $corner res], cap [dict get $corner cap]"
}

proc weakloop::corner_entry {path fields kind} {
    variable passives
    foreach key {name process vdd temp} {
        if {![dict exists $fields $key]} {
            error "a corner in $path has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $fields $key]]} {
            error "corner [dict get $fields name] in $path has $key '[dict get $fields $key]', not a number"
        }
    }
    set corner [dict create name [dict get $fields name] process [dict get $fields process] \
        vdd [dict get $fields vdd] temp [dict get $fields temp] res typ cap typ kind $kind]
    foreach key {res cap} {
        if {[dict exists $fields $key]} {
            if {[dict get $fields $key] ni $passives} {
                error "corner [dict get $fields name] in $path has $key '[dict get $fields $key]', not one of $passives"
            }
            dict set corner $key [dict get $fields $key]
        }
    }
    return $corner
}

# The corners of the locked limits (kind spec), then the crossings (kind crossing), in the
# order of their files
proc weakloop::corners {limits crossings} {
    lassign [read_toml $limits] top tables
    if {![dict exists $top kit]} {
        error "$limits names no kit"
    }
    set found {}
    foreach table $tables {
        lassign $table section fields
        if {$section eq "corner"} {
            lappend found [corner_entry $limits $fields spec]
        }
    }
    lassign [read_toml $crossings] - tables
    foreach table $tables {
        lassign $table section fields
        if {$section ne "crossing"} {
            error "$crossings holds a \[\[$section\]\] table, not a crossing"
        }
        lappend found [corner_entry $crossings $fields crossing]
    }
    set names {}
    foreach corner $found {
        set name [dict get $corner name]
        if {$name in $names} {
            error "corner $name is given twice"
        }
        lappend names $name
    }
    return [list [dict get $top kit] $found]
}

# The row whose process, temperature, supply and passives are the corner's, never by name alone
proc weakloop::row_at {rows corner path} {
    foreach row $rows {
        if {[dict get $row process] eq [dict get $corner process]
            && abs([dict get $row temp_c] - [dict get $corner temp]) < 1e-6
            && abs([dict get $row vdd_v] - [dict get $corner vdd]) < 1e-6
            && [dict get $row res] eq [dict get $corner res]
            && [dict get $row cap] eq [dict get $corner cap]} {
            return $row
        }
    }
    error "$path has no row for [describe $corner]"
}

# One number of such a row; a cell that the characteriser marked, or that does not parse, is named
proc weakloop::figure {row key path} {
    if {![dict exists $row $key]} {
        error "$path has no column $key"
    }
    set cell [dict get $row $key]
    if {![string is double -strict $cell]} {
        error "$key = '$cell' in $path at [dict get $row corner] is not a number"
    }
    return $cell
}
