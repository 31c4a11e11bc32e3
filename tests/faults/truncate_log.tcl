# Deliberate test bug: cuts the slow corner's ngspice log of the loop device in half, as a run
# that died part way would leave it. The characteriser must refuse it and name the corner.
set path tests/fixtures/char/loop_p16x2m2/slow/run.log
set channel [open $path]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
close $channel
