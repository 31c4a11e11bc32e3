# The kit's rc takes its library paths from PDK, and a PDK of another kit leaves every cell of
# the project unresolved in a netlist that is still written, so any other PDK is refused here.
if {![info exists env(PDK)] || $env(PDK) ne "ihp-sg13g2"} {
    puts stderr "xschem/xschemrc: PDK is '[expr {[info exists env(PDK)] ? $env(PDK) : {}}]'; the project's schematics need PDK=ihp-sg13g2"
    exit 1
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_type spice
