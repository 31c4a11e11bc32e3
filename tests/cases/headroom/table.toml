[class.source]
held = true
about = "output device of a mirror that feeds a node"

[class.cascode]
held = true
about = "cascode with a gate of its own"

[class.diode]
held = false
about = "diode-connected"

[class.resistor]
held = false
about = "rppd resistor"

[cell.wl_leg]
MR = "diode"
MP = "source"
MPc = "cascode"
MN = "source"
R1 = "resistor"
