namespace eval weakloop::size {
    # REQUEST LIMITS
    variable fc_range {50 20000}
    variable q_range {0.5 10}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}

    # DESIGN CHOICES
    variable choices {
        q2_most            0.9
        input_peak         30e-9
        margin             0.2
        routing_estimate   10e-15
        phase_budget       0.1
        ref_k              8
        startup_limit      5e-9
        copies_per_section 7
        reference_branches 2.5
    }

    # Wells of one loop device, two units of wl_quad (7.32 x 10.72 um each)
    variable well_area 156.9      ;# um2
    variable well_edge 72.2       ;# um

    # Characterised geometry that each role of the channel uses, by its name in char/devices.txt
    variable geometries {
        loop     loop_p16x2m2
        rail     rail_p20x1
        pmirror  pmirror_p2x8
        pcascode pcascode_p16x4
        nmirror  nmirror_n2x8
        ncascode ncascode_n16x4
        qpath_p  qpath_p20x20
        qpath_n  qpath_n22x25
        ref      ref_rppd
        cap      integ_cmim
        nwell    nwell
    }

    # FIRST-ORDER TEST CELL
    variable lpf1 {a 1 iin 100e-9 vout 1.65}

    # A record's computed values must agree with their re-derivation to this fraction.
    variable tolerance 1e-6
    variable derived {
        vt            {V "k T / q at temp"}
        ib            {A "2 pi fc n Vt C"}
        f_unity       {Hz "Ib / (2 pi C n Vt)"}
        q2            {{} "the lesser of q2_most and q / 2"}
        q1            {{} "the section 1 Q that gives the channel q"}
        phi           {{} "the loop-phase sum at tt"}
        phi_bcs       {{} "the loop-phase sum at the bcs capacitor"}
        phase_product {{} "q phi_bcs"}
        iq1           {A "(1 + 1/q1 + phi) Ib"}
        iq2           {A "(1 + 1/q2 + phi) Ib"}
        ilossless     {A "Ib"}
        ratio         {{} "1 / (q1 q2)"}
        iin1          {A "the class A sizing at the least tree scale"}
        idc1          {A "the class A sizing at the least tree scale"}
        iin2          {A "the class A sizing at the least tree scale"}
        idc2          {A "the class A sizing at the least tree scale"}
        i_ref         {A "Vt ln(ref_k) / ref_r"}
        ia            {A "(1 + a) Ib"}
        supply_tt     {A "the sum of the record's branches at tt"}
        supply_worst  {A "the sum of the record's branches at the greatest tree scale"}
        pcascode_vds  {V "Vt ln(1 + S_cascode / S_mirror)"}
        ncascode_vds  {V "Vt ln(1 + S_cascode / S_mirror)"}
    }
}

# REQUEST
# A number with an optional SPICE suffix, such as 1k, 4 or 1u
proc weakloop::size::quantity {name text} {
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
proc weakloop::size::spelled {value {scales {}}} {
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

proc weakloop::size::spell {key value} {
    switch -- $key {
        fc {return [spelled $value {k 1e3 {} 1}]}
        budget {return [spelled $value {u 1e-6 n 1e-9 p 1e-12}]}
        default {return [spelled $value]}
    }
}

proc weakloop::size::request {words} {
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

# GEOMETRY
# Each role's sizes as the record names them: total width, length, fingers and units
proc weakloop::size::geometry {devices_path} {
    variable geometries
    set listed [dict create]
    foreach device [weakloop::read_devices $devices_path] {
        dict set listed [dict get $device name] $device
    }
    set sizes [dict create]
    foreach {role name} $geometries {
        if {![dict exists $listed $name]} {
            error "size: $devices_path has no geometry $name for the $role"
        }
        set device [dict get $listed $name]
        dict with device {}
        switch -- $role {
            nwell {}
            cap {
                if {$w != $l} {
                    error "size: the integrating capacitor $name must be square, not $w x $l um"
                }
                dict set sizes cap_side $w
                dict set sizes cap_units [expr {int($m)}]
            }
            ref {
                dict set sizes ref_w $w
                dict set sizes ref_l $l
            }
            default {
                dict set sizes ${role}_w [expr {$w * $m}]
                dict set sizes ${role}_l $l
                dict set sizes ${role}_fingers [expr {int($ng)}]
                dict set sizes ${role}_units [expr {int($m)}]
            }
        }
    }
    dict set sizes loop_unit_w [expr {[dict get $sizes loop_w] / [dict get $sizes loop_units]}]
    return $sizes
}

# CHARACTERISATION
# Figures of one corner: n and gate capacitance of the loop device at 1 nA, n-well capacitance,
# the reference resistor and the integrating capacitor
proc weakloop::size::corner_figures {char corner} {
    variable geometries
    set found [dict create]
    foreach role {loop nwell ref cap} {
        set path [file join $char [dict get $geometries $role].tsv]
        set row [weakloop::row_at [weakloop::read_table $path] $corner $path]
        dict set found $role [list $row $path]
    }
    set figures [dict create vt [weakloop::thermal_voltage [dict get $corner temp]]]
    foreach {key role column} {
        n loop n_ib  cgg loop cgg_ib_f  well_c_area nwell c_area_f_um2  well_c_edge nwell c_edge_f_um
        r ref r_ohm  c cap c_f
    } {
        lassign [dict get $found $role] row path
        dict set figures $key [weakloop::figure $row $column $path]
    }
    return $figures
}

# EQUATIONS
# Bandpass section: tau = 1 / (2 pi fc) and tau = n Vt C / Ib, so Ib = 2 pi fc n Vt C.
# The thesis chapter (Current-Mode Filterbank Frontend, section 3.8) writes in its (3.38)
# fc = 2 pi omega = 1/tau, which mixes a frequency with an angular frequency and would put fc
# off by 2 pi either way, so that line is not used.
proc weakloop::size::bias_current {fc n celsius c} {
    set vt [weakloop::thermal_voltage $celsius]
    return [expr {2.0 * acos(-1) * $fc * $n * $vt * $c}]
}

# The lossless integrator's unity-gain frequency, worked out on its own as a cross-check
proc weakloop::size::unity_frequency {ib c n celsius} {
    set vt [weakloop::thermal_voltage $celsius]
    set tau [expr {$n * $vt * $c / $ib}]
    return [expr {1.0 / (2.0 * acos(-1) * $tau)}]
}

# |H|^2 of the two cascaded sections, both centred on omega = 1, gains left out
proc weakloop::size::power {omega q1 q2} {
    set total 1.0
    foreach q [list $q1 $q2] {
        set a [expr {$omega / $q}]
        set total [expr {$total * $a * $a / ((1.0 - $omega * $omega) ** 2 + $a * $a)}]
    }
    return $total
}

# Q of the product, from its peak at omega = 1 and the two -3 dB points found by bisection in ln omega
proc weakloop::size::channel_q {q1 q2} {
    set half [expr {[power 1.0 $q1 $q2] / 2.0}]
    set edges {}
    foreach {near far} {0.0 -12.0 0.0 12.0} {
        for {set k 0} {$k < 200} {incr k} {
            set middle [expr {($near + $far) / 2.0}]
            if {[power [expr {exp($middle)}] $q1 $q2] > $half} {
                set near $middle
            } else {
                set far $middle
            }
        }
        lappend edges [expr {exp(($near + $far) / 2.0)}]
    }
    lassign $edges low high
    return [expr {1.0 / ($high - $low)}]
}

proc weakloop::size::section_2_q {q q2_most} {
    return [expr {min($q2_most, 0.5 * $q)}]
}

# Section 1's Q that gives the channel the requested Q, by bisection in ln Q1
proc weakloop::size::section_1_q {q q2} {
    set low [expr {log(0.01)}]
    set high [expr {log(100.0)}]
    if {[channel_q [expr {exp($low)}] $q2] > $q || [channel_q [expr {exp($high)}] $q2] < $q} {
        error "size: no section 1 Q gives a channel Q of $q with section 2 at $q2"
    }
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[channel_q [expr {exp($middle)}] $q2] < $q} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

# LOOP PHASE
# Nodes inside one section's two-integrator loop, each at current Ib: the level shifters of the
# lossy and the lossless integrator (two loop gates each), and the inner nodes of the two
# feedback loops (two loop gates and one source well each). phi = (Cp / C)(Ib / I).
proc weakloop::size::loop_phase {cgg well_c_area well_c_edge c routing well_area well_edge} {
    set well [expr {$well_area * $well_c_area + $well_edge * $well_c_edge}]
    set shifter [expr {2.0 * $cgg + $routing}]
    set inner [expr {2.0 * $cgg + $well + $routing}]
    return [expr {2.0 * ($shifter + $inner) / $c}]
}

# BIAS TREE
# The tree is PTAT, Vt ln K / R, so each of its currents moves with Vt / R from tt.
proc weakloop::size::tree_scale {figures reference} {
    return [expr {([dict get $figures vt] / [dict get $reference vt]) * ([dict get $reference r] / [dict get $figures r])}]
}

# CLASS A
# The states of both sections at the peak of the target input. Section 1's input weight is one,
# so its gain at fc is q1; the mirror between the sections scales by ratio, and section 2's own
# input bias is added after it. Returns {name DC swing} triples at the corner's scale.
proc weakloop::size::states {biases scale} {
    dict with biases {}
    set peak $input_peak
    set iin1 [expr {$iin1 * $scale}]
    set idc1 [expr {$idc1 * $scale}]
    set iin2 [expr {$iin2 * $scale}]
    set idc2 [expr {$idc2 * $scale}]
    set in2 [expr {$ratio * $idc1 + $iin2}]
    set out1 [expr {$q1 * $peak}]
    set out2 [expr {$q2 * $ratio * $out1}]
    return [list \
        "section 1 input" $iin1 $peak \
        "section 1 output IDC" $idc1 $out1 \
        "section 1 lossless state Ix" [expr {$iin1 - $idc1 / $q1}] $out1 \
        "section 2 input" $in2 [expr {$ratio * $out1}] \
        "section 2 output IDC" $idc2 $out2 \
        "section 2 lossless state Ix" [expr {$in2 - $idc2 / $q2}] $out2]
}

# The failures of class A at each corner given as name scale pairs
proc weakloop::size::class_a_failures {biases corners} {
    set failures {}
    foreach {name scale} $corners {
        foreach {state dc swing} [states $biases $scale] {
            set least [expr {$dc - $swing}]
            set needed [expr {[dict get $biases margin] * $dc}]
            if {$least < 0} {
                lappend failures $name [format "%s goes negative, to %.1f nA, at corner %s" $state [expr {$least * 1e9}] $name]
            } elseif {$least < $needed * (1.0 - 1e-9)} {
                lappend failures $name [format "%s keeps %.1f nA at corner %s, less than its margin of %.1f nA" \
                    $state [expr {$least * 1e9}] $name [expr {$needed * 1e9}]]
            }
        }
    }
    return $failures
}

proc weakloop::size::class_a {biases corners} {
    set failures [class_a_failures $biases $corners]
    if {[llength $failures] > 0} {
        error "size: class A fails at the target input of [format %.0f [expr {[dict get $biases input_peak] * 1e9}]] nA peak: [join [dict values $failures] {; }]"
    }
}

# Biases that meet class A with the margin at the lowest tree scale
proc weakloop::size::biases {q1 q2 least_scale input_peak margin} {
    set unit [expr {$input_peak / ((1.0 - $margin) * $least_scale)}]
    return [dict create input_peak $input_peak margin $margin q1 $q1 q2 $q2 \
        ratio [expr {1.0 / ($q1 * $q2)}] \
        iin1 [expr {$unit * ($q1 + 1.0)}] idc1 [expr {$unit * $q1}] \
        iin2 $unit idc2 $unit]
}

# SUPPLY
# Branches from vdd at tt: the signal path, the Ib and Q copies of both sections, and the bias
# generator. The start-up branch is held at its limit and does not scale.
proc weakloop::size::supply {record scale} {
    dict with record {}
    set signal [expr {$iin1 + $idc1 + $ratio * $idc1 + $iin2 + $idc2}]
    set copies [expr {$iq1 + $iq2 + 2.0 * $copies_per_section * $ib}]
    set generator [expr {$reference_branches * $i_ref}]
    return [expr {$scale * ($signal + $copies + $generator) + $startup_limit}]
}

# CASCODE BIAS
# The self-cascode leaves its lower device Vt ln(1 + S2/S1) of Vds in weak inversion, with
# S the W/L of the cascode (2) and of the mirror device (1). An estimate, to be held by simulation.
proc weakloop::size::cascode_vds {record type} {
    dict with record {}
    set cascode [expr {double([set ${type}cascode_w]) / [set ${type}cascode_l]}]
    set mirror [expr {double([set ${type}mirror_w]) / [set ${type}mirror_l]}]
    return [expr {$vt * log(1.0 + $cascode / $mirror)}]
}

# The name and value of the largest and of the smallest in a list of name value pairs;
# the first of equal values wins, so the order of the corners decides only ties
proc weakloop::size::largest {pairs} {
    set found {}
    foreach {name value} $pairs {
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

proc weakloop::size::smallest {pairs} {
    set found {}
    foreach {name value} $pairs {
        if {$found eq "" || $value < [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

# DERIVATION
# Every computed value of a record from its inputs alone. The sizing writes these values and
# the record loader derives them again, so a record edited by hand is caught.

proc weakloop::size::derive {inputs} {
    set record $inputs
    dict with inputs {}
    set vt [weakloop::thermal_voltage $temp]
    set ib [bias_current $fc $n $temp $c]
    set q2 [section_2_q $q $q2_most]
    set q1 [section_1_q $q $q2]
    set phi [loop_phase $cgg $well_c_area $well_c_edge $c $routing_estimate $well_area $well_edge]
    set phi_bcs [loop_phase $cgg_bcs $well_c_area_bcs $well_c_edge_bcs $c_bcs $routing_estimate $well_area $well_edge]
    set biases [biases $q1 $q2 $least_scale $input_peak $margin]
    dict set record vt $vt
    dict set record ib $ib
    dict set record f_unity [unity_frequency $ib $c $n $temp]
    dict set record q2 $q2
    dict set record q1 $q1
    dict set record phi $phi
    dict set record phi_bcs $phi_bcs
    dict set record phase_product [expr {$q * $phi_bcs}]
    dict set record iq1 [expr {(1.0 + 1.0 / $q1 + $phi) * $ib}]
    dict set record iq2 [expr {(1.0 + 1.0 / $q2 + $phi) * $ib}]
    dict set record ilossless $ib
    foreach key {ratio iin1 idc1 iin2 idc2} {
        dict set record $key [dict get $biases $key]
    }
    dict set record i_ref [expr {$vt * log($ref_k) / $ref_r}]
    dict set record ia [expr {(1.0 + $a) * $ib}]
    dict set record supply_tt [supply $record 1.0]
    dict set record supply_worst [supply $record $greatest_scale]
    dict set record pcascode_vds [cascode_vds $record p]
    dict set record ncascode_vds [cascode_vds $record n]
    return $record
}

# The derived keys whose value in a record departs from its derivation by more than the tolerance
proc weakloop::size::departures {record} {
    variable derived
    variable tolerance
    set fresh [derive $record]
    set found {}
    foreach key [dict keys $derived] {
        set kept [dict get $record $key]
        set expected [dict get $fresh $key]
        if {abs($kept - $expected) > $tolerance * abs($expected)} {
            lappend found $key $kept $expected
        }
    }
    return $found
}

# THE RECORD
proc weakloop::size::name {request} {
    set parts {}
    foreach key {fc q budget} {
        lappend parts [string map {. p - m + {}} [spell $key [dict get $request $key]]]
    }
    lassign $parts fc q budget
    return "fc${fc}_q${q}_${budget}"
}

proc weakloop::size::size {args} {
    variable choices
    variable lpf1
    variable well_area
    variable well_edge
    lassign [weakloop::arguments size [dict create -limits signoff/channel.limits.toml \
        -crossings char/crossings.toml -char char -devices char/devices.txt -out sizing -list {}] $args] options words
    dict with options {}
    set -list [split ${-list} ,]
    set request [request $words]

    # CORNERS
    lassign [weakloop::corners ${-limits} ${-crossings}] kit corners
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend names $name
        set figures($name) [corner_figures ${-char} $corner]
        set kind($name) [dict get $corner kind]
    }
    foreach name ${-list} {
        if {$name ni $names} {
            error "size: -list names $name, which is not a corner or crossing"
        }
        if {$kind($name) ne "crossing"} {
            error "size: -list names $name, a corner of the specification; only a crossing may be listed"
        }
    }
    set tt [lindex $names 0]
    if {$tt ne "tt"} {
        error "size: the first corner of ${-limits} is $tt, not tt"
    }
    set reference $figures(tt)

    # The biases are set for class A at the lowest tree scale of the specification's corners,
    # and the record's worst supply is the highest of them. Both are then held at the crossings.
    set scales {}
    set spec_scales {}
    set bcs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set scale [tree_scale $figures($name) $reference]
        lappend scales $name $scale
        if {$kind($name) eq "spec"} {
            lappend spec_scales $name $scale
        }
        if {[dict get $corner cap] eq "bcs"} {
            set found $figures($name)
            lappend bcs $name [loop_phase [dict get $found cgg] [dict get $found well_c_area] \
                [dict get $found well_c_edge] [dict get $found c] [dict get $choices routing_estimate] \
                $well_area $well_edge]
        }
    }
    lassign [smallest $spec_scales] least_name least_scale
    lassign [largest $spec_scales] greatest_name greatest_scale
    lassign [largest $bcs] bcs_name
    set bcs_figures $figures($bcs_name)

    # INPUTS
    set inputs [dict merge $choices $lpf1 [geometry ${-devices}] [dict create \
        fc [dict get $request fc] q [dict get $request q] budget [dict get $request budget] \
        temp [dict get [lindex $corners 0] temp] n [dict get $reference n] c [dict get $reference c] \
        cgg [dict get $reference cgg] well_c_area [dict get $reference well_c_area] \
        well_c_edge [dict get $reference well_c_edge] ref_r [dict get $reference r] \
        c_bcs [dict get $bcs_figures c] cgg_bcs [dict get $bcs_figures cgg] \
        well_c_area_bcs [dict get $bcs_figures well_c_area] well_c_edge_bcs [dict get $bcs_figures well_c_edge] \
        well_area $well_area well_edge $well_edge \
        least_scale $least_scale greatest_scale $greatest_scale]]
    set record [derive $inputs]

    # CHECKS
    if {abs([dict get $record f_unity] / [dict get $record fc] - 1.0) > 0.001} {
        error "size: the lossless integrator's unity-gain frequency [format %.6g [dict get $record f_unity]] Hz differs from fc [format %.6g [dict get $record fc]] Hz by more than 0.1%"
    }
    set failures [class_a_failures $record $scales]
    set supplies {}
    foreach {name scale} $scales {
        set supply [supply $record $scale]
        lappend supplies $name $supply
        if {$supply > [dict get $record budget]} {
            lappend failures $name [format "the channel needs %.3f uA at %s, over the budget of %s" \
                [expr {$supply * 1e6}] $name [dict get $request budget_text]]
        }
    }

    # A failure at a corner of the specification refuses the sizing; at a crossing, only where
    # the request lists that crossing.
    set refused {}
    set listed {}
    foreach {name reason} $failures {
        if {$name in ${-list}} {
            dict lappend listed $name $reason
        } else {
            lappend refused [expr {$kind($name) eq "crossing" ? "at crossing $name: $reason" : $reason}]
        }
    }
    if {[llength $refused] > 0} {
        error "size: [join $refused {; }]"
    }
    foreach name ${-list} {
        if {![dict exists $listed $name]} {
            error "size: -list names $name, where every condition holds"
        }
    }

    set path [file join ${-out} [name $request].tcl]
    set command "bin/weakloop size fc=[dict get $request fc_text] q=[dict get $request q_text] budget=[dict get $request budget_text]"
    if {[llength ${-list}] > 0} {
        append command " -list [join ${-list} ,]"
    }
    dict set record least_corner $least_name
    dict set record greatest_corner $greatest_name
    dict set record bcs_corner $bcs_name
    dict set record listed $listed
    write_record $path $command $record
    return $path
}

# Each value on a line of its own, as Tcl that the record loader, xschem and Magic read
proc weakloop::size::write_record {path command record} {
    variable derived
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by $command"
    set inputs {}
    foreach key [lsort [dict keys $record]] {
        if {![dict exists $derived $key]} {
            lappend inputs $key
        }
    }
    foreach {label keys} [list INPUTS $inputs DERIVED [lsort [dict keys $derived]]] {
        puts $channel "\n# $label"
        foreach key $keys {
            set value [dict get $record $key]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.8g $value]
            } elseif {![string is double -strict $value]} {
                set value [list $value]
            }
            puts $channel [format "set %-18s %s" $key $value]
        }
    }
    close $channel
}
