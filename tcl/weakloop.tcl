# The weakloop sizing tool, loaded by tclsh, xschem and Magic.

namespace eval weakloop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {common record draw characterise request model tables geometry size predict} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide weakloop 0.1
