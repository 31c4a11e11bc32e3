# The weakloop sizing tool, loaded by tclsh, xschem and Magic.

namespace eval weakloop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] predict.tcl]

package provide weakloop 0.1
