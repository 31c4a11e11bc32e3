# Options of the form -name value among plain words; returns the options and the words
proc weakloop::arguments {command defaults arguments} {
    set options $defaults
    set words {}
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set word [lindex $arguments $k]
        if {[string index $word 0] ne "-"} {
            lappend words $word
            continue
        }
        if {![dict exists $options $word]} {
            error "$command: unknown option $word (options: [join [dict keys $defaults] {, }])"
        }
        if {$k + 1 >= [llength $arguments]} {
            error "$command: option $word has no value"
        }
        dict set options $word [lindex $arguments [incr k]]
    }
    return [list $options $words]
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
