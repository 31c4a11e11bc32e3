namespace eval weakloop::size {
    # REQUEST LIMITS
    variable fc_range {50 20000}
    variable q_range {0.5 10}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}

    # DESIGN CHOICES
    # Margins and shares of the sizing: the end of weak inversion over the largest loop current,
    # the plan's low estimate of the dynamic range at 5 pF (dB) against the binding row, the
    # plan's largest integrating capacitor (F), the loop devices' and the Ib sinks' shares of
    # sigma(fc)/fc against the binding row, sigma(Q)/Q of the stretch row, the reference and
    # tuning pairs' gate areas (um2) until wl_bias is drawn, and the mirror devices' Vds in Vt.
    # Then the bias generator's tree units and dividers of i_ref, the span's and the tap's diode
    # densities and the least divider across the span (ohm), and the input units of the mirror
    # between the sections, whose output units round ratio times that. Each section takes a
    # fraction of its input DC bias and of its IDC on its pins and multiplies them back inside;
    # ibias_div also sets its input bias mirror and idc_div its -IDC term's regulator current.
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
        wi_margin          1.2
        dr_at_5p           35
        dr_least           30
        c_most             10.5e-12
        loop_share         0.02
        mirror_share       0.02
        fc_spread_most     0.05
        q_spread_most      0.10
        ref_pair_area      100
        tune_pair_area     100
        cascode_vt         4
        tree_units         8
        mirror_units       4
        master_div         32
        tail_div           2
        span_div           4
        span_upper         12
        span_lower         12
        tap_upper          2
        tap_lower          5
        divider_min        200e6
        section_mirror_units 24
        ibias_div          16
        idc_div            8
    }

    # The drawn integrator's loop nodes, written by the loop-phase check from the extracted wl_lpf1,
    # and the drawn cells' areas
    variable nodes layout/wl_lpf1.nodes.tsv
    variable areas layout/areas.tsv

    # Characterised geometry of the roles that the sizing does not choose, by name in char/devices.txt
    variable fixed {
        rail     rail_p20x1
        ref      ref_rppd
        nwell    nwell
    }

    # Devices that set no figure the sizing reads, so they are not characterised: the diodes that
    # lift the follower cascode's drain, as the follower study chose them, the PMOS that holds
    # each flipped follower's current in wl_section, and its start-up aid's sense and kick
    # devices. The 0.5 um follower cascode itself carries nanoamps at Vgs = 0 when hot, so it has
    # no weak-inversion fit at the Ib level either.
    # The hold device has some 0.2 V across it at span_hi and must carry 8 Ib + IDC there; the
    # first 0.5/80 um could not, and the channel left its state at span_hi. Of the four tried on
    # wl_top's schematic (1/10, 1/20, 2/40, 4/40 um; README, Top block), 1/10 um gave the
    # highest Q at span_hi. The shift device, a PMOS source follower from each flipped follower's
    # f to its hold device's gate, keeps the follower MF saturated where the hold device needs little
    # Vsg, at span_lo.
    variable drawn {
        lift     {kind sg13_hv_nmos w 1 l 10 ng 1 m 1}
        hold     {kind sg13_hv_pmos w 1 l 10 ng 1 m 1}
        shift    {kind sg13_hv_pmos w 1 l 10 ng 1 m 1}
        sense    {kind sg13_hv_nmos w 8 l 10 ng 1 m 1}
        kick     {kind sg13_hv_nmos w 1 l 10 ng 1 m 1}
    }

    # The follower cascode, gate on iin: its W/L over the loop device's sets the follower's Vsd,
    # n Vt ln(ratio) and the threshold difference, which the study put at 0.12 to 0.2 V with a
    # ratio of 16. Its fingers are 8 um wide, in an even count.
    variable follower_cascode {ratio 16 l 0.5 finger 8}

    # Roles the sizing chooses, each among the characterised geometries whose names start so
    variable candidates {
        loop     {loop_p}
        cap      {integ_cmim}
        pmirror  {pmirror_p qpath_p}
        nmirror  {nmirror_n qpath_n}
        pcascode {pcascode_p}
        ncascode {ncascode_n}
    }

    # FIRST-ORDER TEST CELL
    variable lpf1 {a 1 iin 100e-9 vout 1.65}

    # A record's computed values must agree with their re-derivation to this fraction.
    variable tolerance 1e-6
    variable derived {
        vt            {V "k T / q at temp"}
        ib            {A "2 pi fc n Vt (C + plate)"}
        f_unity       {Hz "Ib / (2 pi (C + plate) n Vt)"}
        q2            {{} "the lesser of q2_most and q / 2"}
        q1            {{} "the section 1 Q that gives the channel q"}
        phi           {{} "(2 integrator_f + feedback_f) / C"}
        phi_bcs       {{} "(2 integrator_bcs_f + feedback_bcs_f) / c_bcs"}
        phase_product {{} "q phi_bcs"}
        phase_low     {{} "q (2 integrator_low_f + feedback_bcs_f) / c_bcs, at span_lo"}
        phase_high    {{} "q (2 integrator_high_f + feedback_bcs_f) / c_bcs, at span_hi"}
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
        sigma_fc      {{} "the mismatch of the loop devices, the Ib sinks and the common pairs"}
        sigma_q       {{} "q1 sqrt 2 times the error of a capacitor node's source against its sink"}
        lpf1_sigma_f3db {{} "the mismatch of the first-order cell's Ia against its Ib"}
        channel_area  {um2 "four first-order cells and four loops as drawn"}
        source_unit   {A "i_ref / mirror_units, one unit of the reference's PMOS mirror"}
        im            {A "i_ref / master_div"}
        tail          {A "i_ref / tail_div"}
        span_current  {A "i_ref / span_div"}
        span_ratio    {{} "span_upper span_lower"}
        tap_ratio     {{} "tap_upper tap_lower"}
        tap_fraction  {{} "ln(tap_ratio) / ln(span_ratio)"}
        span_low_factor  {{} "1 / tap_ratio"}
        span_high_factor {{} "span_ratio / tap_ratio"}
        span_v        {V "n Vt ln(span_ratio)"}
        divider_current {A "span_v / divider_min"}
        master_width  {{} "im / Ib"}
        iq1_width     {{} "iq1 / Ib"}
        iq2_width     {{} "iq2 / Ib"}
        ibias1_units  {{} "iin1 / (ibias_div source_unit)"}
        idc1_units    {{} "idc1 / (idc_div source_unit)"}
        ibias2_units  {{} "iin2 / (ibias_div source_unit)"}
        idc2_units    {{} "idc2 / (idc_div source_unit)"}
        generator_tt  {A "(2 + 3 / span_div + 1 / tail_div + 0.2) i_ref + 3 Ib + the four pin biases, the bias generator's own draw at tt"}
        supply_high   {A "supply_worst with every Ib and Q copy at span_high_factor"}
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
proc weakloop::size::listed {devices_path} {
    set found [dict create]
    foreach device [weakloop::read_devices $devices_path] {
        dict set found [dict get $device name] $device
    }
    return $found
}

# The characterised geometries of a role, smallest gate area first
proc weakloop::size::role_candidates {listed role} {
    variable candidates
    set found {}
    dict for {name device} $listed {
        foreach prefix [dict get $candidates $role] {
            if {[string match $prefix* $name]} {
                lappend found [list [device_area $device] $name]
            }
        }
    }
    if {[llength $found] == 0} {
        error "size: no characterised geometry for the $role ([join [dict get $candidates $role] {, }]...)"
    }
    return [lmap entry [lsort -real -index 0 $found] {lindex $entry 1}]
}

proc weakloop::size::device_area {device} {
    dict with device {}
    return [expr {$w * $l * $m}]
}

# Each role's sizes as the record names them: total width, length, fingers and units
proc weakloop::size::geometry {listed chosen} {
    variable drawn
    set sizes [dict create]
    dict for {role device} $drawn {
        dict set listed $role [dict merge $device [dict create name $role]]
        dict set chosen $role $role
    }
    dict for {role name} $chosen {
        if {![dict exists $listed $name]} {
            error "size: the characterised devices hold no geometry $name for the $role"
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

# The drawn cells' areas from the table that rules/areas.py writes
proc weakloop::size::drawn_areas {path} {
    set found [dict create]
    foreach row [weakloop::read_table $path] {
        dict set found [dict get $row cell] [weakloop::figure [dict merge $row [list corner [dict get $row cell]]] area_um2 $path]
    }
    foreach {key cell} {lpf1_area wl_lpf1 quad_area wl_quad} {
        if {![dict exists $found $cell]} {
            error "size: $path gives no area for $cell"
        }
        dict set areas $key [dict get $found $cell]
    }
    return $areas
}

# MISMATCH
# The kit's threshold and current-factor mismatch per square root of gate area, read from its
# mismatch library
proc weakloop::size::kit_mismatch {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "size: PDK_ROOT is not set, so the kit's mismatch library cannot be read"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set text [weakloop::read_text $path]
    set found [dict create]
    foreach {type name} {n nmos p pmos} {
        foreach {key parameter} {avt delvto abeta factuo} {
            if {![regexp -line "^\\.param\\s+sg13g2_hv_${name}_${parameter}_mm\\s*=\\s*(\\S+)" $text - value]
                || ![string is double -strict $value]} {
                error "size: $path gives no sg13g2_hv_${name}_${parameter}_mm"
            }
            dict set found ${key}_$type $value
        }
    }
    return $found
}

# Relative sigma of one device's current in weak inversion, the threshold term over n Vt and the
# current factor, for a gate area in um2
proc weakloop::size::sigma_device {avt abeta area n vt} {
    return [expr {sqrt(($avt / ($n * $vt)) ** 2 + $abeta ** 2) / sqrt($area)}]
}

# sigma(fc)/fc of the channel. Each integrator's rate moves with its four loop devices (gain) and
# with its Ib sink pair; fc follows the square root of a section's two rates; the reference pair
# (Vt ln K / R, so a threshold error over Vt ln K) and the tuning pair move every Ib together.
proc weakloop::size::sigma_fc {record} {
    dict with record {}
    set loop [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p [expr {$loop_w * $loop_l}] $n $vt]}]
    set sink [sigma_device $avt_n $abeta_n [expr {$nmirror_w * $nmirror_l}] $n_n $vt]
    set reference [expr {sqrt(2.0) * $avt_n / sqrt($ref_pair_area) / ($vt * log($ref_k))}]
    set tune [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p $tune_pair_area $n $vt]}]
    return [list $loop $sink [expr {hypot($reference, $tune)}]]
}

# sigma(Q)/Q of section 1: the source into each of its two capacitor nodes, (1 + 1/Q1) Ib, against
# the sink drawn from it, Ib, both from mirror pairs; an error e in units of Ib moves 1/Q by e.
proc weakloop::size::sigma_q {record} {
    dict with record {}
    set source [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p [expr {$pmirror_w * $pmirror_l}] $n $vt]}]
    set sink [expr {sqrt(2.0) * [sigma_device $avt_n $abeta_n [expr {$nmirror_w * $nmirror_l}] $n_n $vt]}]
    set node [expr {hypot((1.0 + 1.0 / $q1) * $source, $sink)}]
    return [expr {$q1 * sqrt(2.0) * $node}]
}

# sigma of the first-order cell's -3 dB frequency, which moves with Ia - Ib = A Ib
proc weakloop::size::sigma_lpf1 {record} {
    dict with record {}
    set source [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p [expr {$pmirror_w * $pmirror_l}] $n $vt]}]
    set sink [expr {sqrt(2.0) * [sigma_device $avt_n $abeta_n [expr {$nmirror_w * $nmirror_l}] $n_n $vt]}]
    return [expr {hypot((1.0 + $a) / $a * $source, $sink / $a)}]
}

# CHARACTERISATION
# Tables are read once a sizing
proc weakloop::size::table_row {char name corner} {
    variable tables
    set path [file join $char $name.tsv]
    if {![info exists tables($path)]} {
        set tables($path) [weakloop::read_table $path]
    }
    return [list [weakloop::row_at $tables($path) $corner $path] $path]
}

proc weakloop::size::char_figure {char name corner column} {
    lassign [table_row $char $name $corner] row path
    return [weakloop::figure $row $column $path]
}

# Figures of one corner for the chosen geometries: n of the loop device at the Ib and IDC levels,
# gate capacitance per um2, n-well capacitance, the reference resistor, the integrating capacitor
# and n of the Ib sink
proc weakloop::size::corner_figures {char corner listed chosen} {
    set figures [dict create vt [weakloop::thermal_voltage [dict get $corner temp]]]
    foreach {key role column} {
        n_ib loop n_ib  n_idc loop n_idc  i_wi loop i_wi_a  cgg loop cgg_ib_f
        well_c_area nwell c_area_f_um2  well_c_edge nwell c_edge_f_um  r ref r_ohm  c cap c_f
        cgg_n ncascode cgg_ib_f  n_n nmirror n_ib
    } {
        dict set figures $key [char_figure $char [dict get $chosen $role] $corner $column]
    }

    # Gate capacitance per um2 at the Ib level, from the loop device and the NMOS cascode
    dict set figures gate_p [expr {[dict get $figures cgg] / [device_area [dict get $listed [dict get $chosen loop]]]}]
    dict set figures gate_n [expr {[dict get $figures cgg_n] / [device_area [dict get $listed [dict get $chosen ncascode]]]}]
    return $figures
}

# The loop device's slope factor at its own current, between the Ib and the IDC levels in ln I
proc weakloop::size::n_at {figures current} {
    set position [expr {log10($current / 1e-9) / 2.0}]
    set position [expr {min(1.0, max(0.0, $position))}]
    return [expr {[dict get $figures n_ib] + $position * ([dict get $figures n_idc] - [dict get $figures n_ib])}]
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
# A node carrying current I adds phi = (Cp / C)(Ib / I), where Cp counts its capacitance to nets
# that do not follow it. The integrators' nodes come from the drawn first-order cell; the two
# inner nodes of a section's feedback loops are not drawn yet, so each is taken as two loop
# gates, one loop device's wells and the routing estimate.
proc weakloop::size::read_nodes {path} {
    set rows [weakloop::read_table $path]
    if {[llength $rows] == 0} {
        error "size: $path lists no node"
    }
    foreach row $rows {
        foreach key {routing_f plate_f well_um2 well_um gate_p_um2 gate_n_um2 drain_p_um2} {
            weakloop::figure [dict merge $row {corner {}}] $key $path
        }
    }
    return $rows
}

# A node's current from its expression in the node table, such as ib or 2 * iin
proc weakloop::size::node_current {expression currents} {
    if {![regexp {^[a-z_0-9.*/+ ()-]+$} $expression]} {
        error "size: a node's current '$expression' is not a sum or product of currents"
    }
    set text [regsub -all {[a-z_]+} $expression {[dict get $currents &]}]
    if {[catch {expr [subst $text]} value]} {
        error "size: a node's current '$expression' cannot be worked out: $value"
    }
    return $value
}

proc weakloop::size::node_capacitance {row figures} {
    dict with row {}
    return [expr {$routing_f + $well_um2 * [dict get $figures well_c_area] + $well_um * [dict get $figures well_c_edge] \
        + $gate_p_um2 * [dict get $figures gate_p] + $gate_n_um2 * [dict get $figures gate_n]}]
}

# Sum of Cp (Ib / I) over one integrator's nodes, in farads
proc weakloop::size::integrator_weight {nodes figures currents} {
    set sum 0.0
    foreach row $nodes {
        set current [node_current [dict get $row current] $currents]
        set sum [expr {$sum + [node_capacitance $row $figures] * [dict get $currents ib] / $current}]
    }
    return $sum
}

# The same for the two inner feedback nodes of a section
proc weakloop::size::feedback_weight {nodes figures loop_area routing} {
    foreach row $nodes {
        if {[dict get $row capacitor]} {
            set wells [dict create well_um2 [dict get $row well_um2] well_um [dict get $row well_um]]
        }
    }
    set gates [expr {2.0 * $loop_area * [dict get $figures gate_p]}]
    set well [expr {([dict get $wells well_um2] * [dict get $figures well_c_area] \
        + [dict get $wells well_um] * [dict get $figures well_c_edge]) / 2.0}]
    return [expr {2.0 * ($gates + $well + $routing)}]
}

# Wiring from the capacitor node to the capacitor's other plate, which adds to C
proc weakloop::size::plate {nodes} {
    set sum 0.0
    foreach row $nodes {
        set sum [expr {$sum + [dict get $row plate_f]}]
    }
    return $sum
}

# BIAS TREE
# The tree is PTAT, Vt ln K / R, so each of its currents moves with Vt / R from tt.
proc weakloop::size::tree_scale {figures reference} {
    return [expr {([dict get $figures vt] / [dict get $reference vt]) * ([dict get $reference r] / [dict get $figures r])}]
}

# CLASS A
# The states of both sections at the peak of the target input. Section 1's input weight is one,
# so its gain at fc is q1; the mirror between the sections scales by ratio, and section 2's own
# input bias is added after it. The lossy integrator's Ia is (1 + 1/Q + phi) Ib, so its DC gain
# is 1 / (1/Q + phi) and the lossless state sits at Iin - (1/Q + phi) IDC. Returns {name DC swing}
# triples at the corner's scale.
proc weakloop::size::states {biases scale} {
    set phi 0.0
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
        "section 1 lossless state Ix" [expr {$iin1 - $idc1 * (1.0 / $q1 + $phi)}] $out1 \
        "section 2 input" $in2 [expr {$ratio * $out1}] \
        "section 2 output IDC" $idc2 $out2 \
        "section 2 lossless state Ix" [expr {$in2 - $idc2 * (1.0 / $q2 + $phi)}] $out2]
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
proc weakloop::size::biases {q1 q2 least_scale input_peak margin {phi 0.0}} {
    set unit [expr {$input_peak / ((1.0 - $margin) * $least_scale)}]
    return [dict create input_peak $input_peak margin $margin q1 $q1 q2 $q2 phi $phi \
        ratio [expr {1.0 / ($q1 * $q2)}] \
        iin1 [expr {$unit * ($q1 + 1.0 + $q1 * $phi)}] idc1 [expr {$unit * $q1}] \
        iin2 [expr {$unit * (1.0 + $phi)}] idc2 $unit]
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
    set ib [bias_current $fc $n $temp [expr {$c + $plate_f}]]
    set q2 [section_2_q $q $q2_most]
    set q1 [section_1_q $q $q2]
    set phi [expr {(2.0 * $integrator_f + $feedback_f) / $c}]
    set phi_bcs [expr {(2.0 * $integrator_bcs_f + $feedback_bcs_f) / $c_bcs}]
    set biases [biases $q1 $q2 $least_scale $input_peak $margin $phi]
    dict set record vt $vt
    dict set record ib $ib
    dict set record f_unity [unity_frequency $ib [expr {$c + $plate_f}] $n $temp]
    dict set record q2 $q2
    dict set record q1 $q1
    dict set record phi $phi
    dict set record phi_bcs $phi_bcs
    dict set record phase_product [expr {$q * $phi_bcs}]
    dict set record phase_low [expr {$q * (2.0 * $integrator_low_f + $feedback_bcs_f) / $c_bcs}]
    dict set record phase_high [expr {$q * (2.0 * $integrator_high_f + $feedback_bcs_f) / $c_bcs}]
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
    lassign [sigma_fc $record] loop sink common
    dict set record sigma_fc [expr {sqrt($loop ** 2 + $sink ** 2 + $common ** 2)}]
    dict set record sigma_q [sigma_q $record]
    dict set record lpf1_sigma_f3db [sigma_lpf1 $record]

    # Each section holds two integrators like the first-order cell, with their capacitors,
    # sources and rails, and two feedback loops like wl_quad; an estimate until wl_channel is drawn.
    dict set record channel_area [expr {4.0 * $lpf1_area + 4.0 * $quad_area}]
    return [bias_tree $record]
}

# BIAS GENERATOR
# The tree's ratios and the span. Each span chain is two stacked bulk-at-source PMOS diodes, and
# a chain's density ratio to the span_lo chain sets its voltage by n Vt ln(ratio), so the tap of
# the sized fc sits at a fraction of the span that is free of n and temperature. The sections'
# input biases and IDCs come from copies of the reference's PMOS mirror at the fractions the
# sections take on their pins. The generator's own draw counts the two cascode-bias feeds at about
# i_ref / 10 each, the branch that turns the tuned master over to the PMOS bank, the two Ib outputs
# and those four pin biases.
proc weakloop::size::bias_tree {record} {
    dict with record {}
    set source_unit [expr {$i_ref / $mirror_units}]
    dict set record source_unit $source_unit
    dict set record im [expr {$i_ref / $master_div}]
    dict set record tail [expr {$i_ref / $tail_div}]
    dict set record span_current [expr {$i_ref / $span_div}]
    set span_ratio [expr {$span_upper * $span_lower}]
    set tap_ratio [expr {$tap_upper * $tap_lower}]
    if {$tap_ratio <= 1 || $tap_ratio >= $span_ratio} {
        error "size: the sized fc's tap ratio $tap_ratio lies outside the span's ratio of 1 to $span_ratio"
    }
    dict set record span_ratio $span_ratio
    dict set record tap_ratio $tap_ratio
    dict set record tap_fraction [expr {log($tap_ratio) / log($span_ratio)}]
    set span_high_factor [expr {double($span_ratio) / $tap_ratio}]
    dict set record span_low_factor [expr {1.0 / $tap_ratio}]
    dict set record span_high_factor $span_high_factor
    set span_v [expr {$n * $vt * log($span_ratio)}]
    dict set record span_v $span_v
    dict set record divider_current [expr {$span_v / $divider_min}]
    dict set record master_width [expr {$i_ref / $master_div / $ib}]
    dict set record iq1_width [expr {$iq1 / $ib}]
    dict set record iq2_width [expr {$iq2 / $ib}]
    set pins [dict create \
        ibias1 [expr {$iin1 / $ibias_div}] idc1 [expr {$idc1 / $idc_div}] \
        ibias2 [expr {$iin2 / $ibias_div}] idc2 [expr {$idc2 / $idc_div}]]
    dict for {pin current} $pins {
        dict set record ${pin}_units [expr {$current / $source_unit}]
    }
    set pin_sum [tcl::mathop::+ {*}[dict values $pins]]
    dict set record generator_tt [expr {(2.0 + 3.0 / $span_div + 1.0 / $tail_div + 0.2) * $i_ref + 3.0 * $ib + $pin_sum}]
    set copies [expr {$iq1 + $iq2 + 2.0 * $copies_per_section * $ib}]
    dict set record supply_high [expr {$supply_worst + $greatest_scale * ($span_high_factor - 1.0) * $copies}]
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

# CHOICES
# Each chooser returns the chosen name and the condition that bound it, or fails naming the
# condition that no candidate meets.

# Loop devices: the smallest gate area whose end of weak inversion lies wi_margin above the
# largest loop current at every corner and crossing, and whose sigma share of fc is in budget
proc weakloop::size::choose_loop {char listed corners scales biases reference mismatch} {
    variable choices
    set margin [dict get $choices wi_margin]
    set share [dict get $choices loop_share]
    set peaks {}
    foreach corner $corners {
        set name [dict get $corner name]
        set peak 0.0
        foreach {state dc swing} [states $biases [dict get $scales $name]] {
            set peak [expr {max($peak, $dc + $swing)}]
        }
        lappend peaks $name $peak
    }
    set misses {}
    foreach candidate [role_candidates $listed loop] {
        set device [dict get $listed $candidate]
        set area [device_area $device]
        set sigma [expr {sqrt(2.0) * [sigma_device [dict get $mismatch avt_p] [dict get $mismatch abeta_p] $area \
            [dict get $reference n_ib] [dict get $reference vt]]}]
        set least {}
        foreach corner $corners {
            set name [dict get $corner name]
            lappend least $name [expr {[char_figure $char $candidate $corner i_wi_a] / [dict get $peaks $name]}]
        }
        lassign [smallest $least] where room
        if {$room < $margin} {
            lappend misses [format "%s ends weak inversion %.2f times above the largest loop current at %s" $candidate $room $where]
            continue
        }
        if {$sigma > $share} {
            lappend misses [format "%s gives %.2f%% of sigma(fc)/fc" $candidate [expr {$sigma * 100}]]
            continue
        }
        dict with device {}
        return [list $candidate [format "W/L %.3g: weak inversion ends %.2f times above the largest loop current, %.0f nA at %s; %.3g um2: %.2f%% of sigma(fc)/fc" \
            [expr {$w * $m / $l}] $room [expr {[dict get $peaks $where] * 1e9}] $where $area [expr {$sigma * 100}]]]
    }
    error "size: no characterised loop device keeps weak inversion [format %.2f $margin] times above the largest loop current with at most [format %.1f [expr {$share * 100}]]% of sigma(fc)/fc: [join $misses {; }]"
}

# Ib sinks and Ia sources: the smallest sink within its share of sigma(fc)/fc, then the
# smallest source that, with it, keeps sigma(Q)/Q within the stretch row. sigma(Q)/Q binds
# nothing, so where no pair meets it the pair with the least is taken and the record says so.
proc weakloop::size::choose_mirrors {char listed tt record} {
    variable choices
    set misses {}
    set best {}
    foreach sink [role_candidates $listed nmirror] {
        set device [dict get $listed $sink]
        set n_n [char_figure $char $sink $tt n_ib]
        set sink_sigma [sigma_device [dict get $record avt_n] [dict get $record abeta_n] [device_area $device] $n_n [dict get $record vt]]
        if {$sink_sigma > [dict get $choices mirror_share]} {
            lappend misses [format "%s gives %.2f%% of sigma(fc)/fc" $sink [expr {$sink_sigma * 100}]]
            continue
        }
        foreach source [role_candidates $listed pmirror] {
            set trial [dict merge $record [dict create n_n $n_n \
                nmirror_w [expr {[dict get $device w] * [dict get $device m]}] nmirror_l [dict get $device l] \
                pmirror_w [expr {[dict get $listed $source w] * [dict get $listed $source m]}] \
                pmirror_l [dict get $listed $source l]]]
            set spread [sigma_q $trial]
            if {$best eq "" || $spread < [lindex $best 0]} {
                set best [list $spread $sink $sink_sigma $source]
            }
            if {$spread <= [dict get $choices q_spread_most]} {
                return [list $sink [format "%.3g um2: %.2f%% of sigma(fc)/fc, within %.1f%%" [device_area $device] \
                    [expr {$sink_sigma * 100}] [expr {[dict get $choices mirror_share] * 100}]] \
                    $source [format "%.3g um2: with the sink, sigma(Q)/Q %.1f%%, within %.0f%%" \
                    [device_area [dict get $listed $source]] [expr {$spread * 100}] [expr {[dict get $choices q_spread_most] * 100}]]]
            }
        }
    }
    if {$best eq ""} {
        error "size: no characterised Ib sink keeps its share of sigma(fc)/fc: [join $misses {; }]"
    }
    lassign $best spread sink sink_sigma source
    return [list $sink [format "%.3g um2: %.2f%% of sigma(fc)/fc, within %.1f%%; the largest characterised pair for sigma(Q)/Q" \
        [device_area [dict get $listed $sink]] [expr {$sink_sigma * 100}] [expr {[dict get $choices mirror_share] * 100}]] \
        $source [format "%.3g um2: with the sink, sigma(Q)/Q %.1f%%, not within the stretch row's %.0f%% with any characterised pair" \
        [device_area [dict get $listed $source]] [expr {$spread * 100}] [expr {[dict get $choices q_spread_most] * 100}]]]
}

# Self-cascodes: the smallest whose W/L against the mirror device's leaves the latter at least
# cascode_vt in Vds, while that Vds and the cascode's own cascode_vt stay within the headroom
# rule of 8 Vt + 100 mV at the hottest corner
proc weakloop::size::choose_cascode {listed type mirror corners} {
    variable choices
    set least [dict get $choices cascode_vt]
    set hottest [lindex [largest [concat {*}[lmap corner $corners {list [dict get $corner name] [dict get $corner temp]}]]] 1]
    set vt [weakloop::thermal_voltage $hottest]
    set most [expr {8.0 - $least + 0.1 / $vt}]
    set device [dict get $listed $mirror]
    set ratio [expr {double([dict get $device w]) * [dict get $device m] / [dict get $device l]}]
    set misses {}
    foreach candidate [role_candidates $listed ${type}cascode] {
        set cascode [dict get $listed $candidate]
        set size [expr {[dict get $cascode w] * [dict get $cascode m] / double([dict get $cascode l])}]
        set vds [expr {log(1.0 + $size / $ratio)}]
        if {$vds < $least || $vds > $most} {
            lappend misses [format "%s leaves %.2f Vt" $candidate $vds]
            continue
        }
        return [list $candidate [format "W/L %.3g: the mirror device keeps %.2f Vt of Vds, at least %g Vt and at most %.2f Vt at %g C" \
            $size $vds $least $most $hottest]]
    }
    error "size: no characterised ${type}cascode leaves the mirror $mirror between $least Vt and [format %.2f $most] Vt of Vds: [join $misses {; }]"
}

# The integrating capacitor: the smallest that meets the dynamic range (the plan's estimate at
# 5 pF, as the square root of C) and the loop-phase budget within the plan's largest; where none
# meets the loop phase, the largest that the plan allows
proc weakloop::size::choose_cap {char listed corners phase_at} {
    variable choices
    set fitting {}
    foreach candidate [role_candidates $listed cap] {
        set c [char_figure $char $candidate [lindex $corners 0] c_f]
        if {$c > [dict get $choices c_most]} {
            continue
        }
        set range [expr {[dict get $choices dr_at_5p] + 10.0 * log10($c / 5e-12)}]
        if {$range < [dict get $choices dr_least]} {
            continue
        }
        set product [{*}$phase_at $candidate]
        lappend fitting $candidate $c $range $product
        if {$product <= [dict get $choices phase_budget]} {
            return [list $candidate [format "%.3g pF: the loop phase, Q times the sum of phi %.3f within %g, and a dynamic range near %.0f dB" \
                [expr {$c * 1e12}] $product [dict get $choices phase_budget] $range]]
        }
    }
    if {[llength $fitting] == 0} {
        error "size: no characterised capacitor up to [format %.3g [expr {[dict get $choices c_most] * 1e12}]] pF meets the dynamic range of [dict get $choices dr_least] dB"
    }
    lassign [lrange $fitting end-3 end] candidate c range product
    return [list $candidate [format "%.3g pF, the largest the plan allows: the loop phase binds and is not met, Q times the sum of phi %.3f against %g; dynamic range near %.0f dB" \
        [expr {$c * 1e12}] $product [dict get $choices phase_budget] $range]]
}

proc weakloop::size::size {args} {
    variable choices
    variable lpf1
    variable nodes
    variable fixed
    variable tables
    variable areas
    variable follower_cascode
    array unset tables
    lassign [weakloop::arguments size [dict create -limits signoff/channel.limits.toml \
        -crossings char/crossings.toml -char char -devices char/devices.txt -nodes $nodes -areas $areas \
        -out sizing -list {}] $args] options words
    dict with options {}
    set -list [split ${-list} ,]
    set request [request $words]
    set fc [dict get $request fc]

    # CORNERS
    lassign [weakloop::corners ${-limits} ${-crossings}] kit corners
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend names $name
        set kind($name) [dict get $corner kind]
        set at($name) $corner
    }
    foreach name ${-list} {
        if {$name ni $names} {
            error "size: -list names $name, which is not a corner or crossing"
        }
        if {$kind($name) ne "crossing"} {
            error "size: -list names $name, a corner of the specification; only a crossing may be listed"
        }
    }
    if {[lindex $names 0] ne "tt"} {
        error "size: the first corner of ${-limits} is [lindex $names 0], not tt"
    }
    set tt $at(tt)
    set temp [dict get $tt temp]
    set listed [listed ${-devices}]
    set mismatch [kit_mismatch]
    set node_rows [read_nodes ${-nodes}]

    # TREE
    # The biases are set for class A at the lowest tree scale of the specification's corners,
    # and the record's worst supply is the highest of them. Both are then held at the crossings.
    set reference_r [char_figure ${-char} [dict get $fixed ref] $tt r_ohm]
    set scales {}
    set spec_scales {}
    foreach name $names {
        set scale [expr {[weakloop::thermal_voltage [dict get $at($name) temp]] / [weakloop::thermal_voltage $temp] \
            * $reference_r / [char_figure ${-char} [dict get $fixed ref] $at($name) r_ohm]}]
        dict set scales $name $scale
        if {$kind($name) eq "spec"} {
            lappend spec_scales $name $scale
        }
    }
    lassign [smallest $spec_scales] least_name least_scale
    lassign [largest $spec_scales] greatest_name greatest_scale
    set q2 [section_2_q [dict get $request q] [dict get $choices q2_most]]
    set q1 [section_1_q [dict get $request q] $q2]

    # GEOMETRY
    # The lossy integrator's Ia carries the loop phase, which lowers its lossless state at DC, so
    # the biases follow phi; phi follows the geometry, which the largest loop current sets through
    # the biases. A few rounds settle the three.
    set phi 0.0
    for {set round 0} {$round < 4} {incr round} {
        set biases [biases $q1 $q2 $least_scale [dict get $choices input_peak] [dict get $choices margin] $phi]
        set reasons [dict create]
        set chosen $fixed
        set loop_reference [dict create vt [weakloop::thermal_voltage $temp] \
            n_ib [char_figure ${-char} [lindex [role_candidates $listed loop] 0] $tt n_ib]]
        lassign [choose_loop ${-char} $listed $corners $scales $biases $loop_reference $mismatch] loop reason
        dict set chosen loop $loop
        dict set reasons loop_w $reason

        set trial [dict merge $mismatch [dict create vt [weakloop::thermal_voltage $temp] q1 $q1 \
            n [char_figure ${-char} $loop $tt n_ib]]]
        lassign [choose_mirrors ${-char} $listed $tt $trial] sink sink_reason source source_reason
        dict set chosen nmirror $sink
        dict set chosen pmirror $source
        dict set reasons nmirror_w $sink_reason
        dict set reasons pmirror_w $source_reason
        foreach type {p n} {
            lassign [choose_cascode $listed $type [dict get $chosen ${type}mirror] $corners] cascode reason
            dict set chosen ${type}cascode $cascode
            dict set reasons ${type}cascode_w $reason
        }

        # The capacitor's loop phase is weighed at each candidate, at the bcs corner where it is largest.
        set context [dict create char ${-char} listed $listed chosen $chosen corners $corners \
            nodes $node_rows fc $fc q [dict get $request q] temp $temp biases $biases]
        lassign [choose_cap ${-char} $listed $corners [list weakloop::size::phase_of $context]] cap reason
        dict set chosen cap $cap
        dict set reasons cap_side $reason

        # WEIGHTS AT THE CHOSEN GEOMETRY
        lassign [weights $context $cap] n ib iin_state integrator_f feedback_f bcs_name integrator_bcs_f feedback_bcs_f \
            integrator_low_f integrator_high_f
        set reference [corner_figures ${-char} $tt $listed $chosen]
        set found [expr {(2.0 * $integrator_f + $feedback_f) / [dict get $reference c]}]
        if {abs($found - $phi) < 1e-9} {
            break
        }
        set phi $found
    }
    set bcs_figures [corner_figures ${-char} $at($bcs_name) $listed $chosen]

    # INPUTS
    set geometry [geometry $listed $chosen]
    dict with follower_cascode {
        set loop_ratio [expr {[dict get $geometry loop_w] / double([dict get $geometry loop_l])}]
        set fingers [expr {2 * int(ceil($ratio * $loop_ratio * $l / $finger / 2.0))}]
        dict set geometry fcascode_w [expr {$fingers * $finger}]
        dict set geometry fcascode_l $l
        dict set geometry fcascode_fingers $fingers
        dict set geometry fcascode_units 1
        dict set reasons fcascode_w [format "W/L %.3g, %g times the loop device's W/L of %.3g, for the follower's Vsd" \
            [expr {$fingers * $finger / $l}] $ratio $loop_ratio]
    }
    set inputs [dict merge $choices $lpf1 $geometry $mismatch [dict create \
        fc $fc q [dict get $request q] budget [dict get $request budget] \
        temp $temp n $n n_n [dict get $reference n_n] c [dict get $reference c] \
        plate_f [plate $node_rows] ref_r [dict get $reference r] c_bcs [dict get $bcs_figures c] \
        integrator_f $integrator_f feedback_f $feedback_f iin_state $iin_state \
        integrator_bcs_f $integrator_bcs_f feedback_bcs_f $feedback_bcs_f \
        integrator_low_f $integrator_low_f integrator_high_f $integrator_high_f \
        least_scale $least_scale greatest_scale $greatest_scale] [drawn_areas ${-areas}]]
    dict for {role name} $chosen {
        dict set inputs geometry_$role $name
    }
    set record [derive $inputs]

    # CHECKS
    if {abs([dict get $record f_unity] / [dict get $record fc] - 1.0) > 0.001} {
        error "size: the lossless integrator's unity-gain frequency [format %.6g [dict get $record f_unity]] Hz differs from fc [format %.6g [dict get $record fc]] Hz by more than 0.1%"
    }
    if {[dict get $record sigma_fc] > [dict get $choices fc_spread_most]} {
        error [format "size: sigma(fc)/fc comes to %.2f%%, over the %.0f%% of the fc_spread row" \
            [expr {[dict get $record sigma_fc] * 100}] [expr {[dict get $choices fc_spread_most] * 100}]]
    }
    set failures [class_a_failures $record $scales]
    foreach {name scale} $scales {
        set supply [supply $record $scale]
        if {$supply > [dict get $record budget]} {
            lappend failures $name [format "the channel needs %.3f uA at %s, over the budget of %s" \
                [expr {$supply * 1e6}] $name [dict get $request budget_text]]
        }
    }

    # A failure at a corner of the specification refuses the sizing; at a crossing, only where
    # the request lists that crossing.
    set refused {}
    set listed_reasons {}
    foreach {name reason} $failures {
        if {$name in ${-list}} {
            dict lappend listed_reasons $name $reason
        } else {
            lappend refused [expr {$kind($name) eq "crossing" ? "at crossing $name: $reason" : $reason}]
        }
    }
    if {[llength $refused] > 0} {
        error "size: [join $refused {; }]"
    }
    foreach name ${-list} {
        if {![dict exists $listed_reasons $name]} {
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
    dict set record listed $listed_reasons
    write_record $path $command $record $reasons
    return $path
}

# The integrators' n and Ib at a capacitor, and the loop-phase weights at tt and at the bcs corner
# where the loop phase is largest
proc weakloop::size::weights {context cap} {
    variable choices
    dict with context {}
    dict set chosen cap $cap
    set tt [lindex $corners 0]
    set reference [corner_figures $char $tt $listed $chosen]
    set loop_area [device_area [dict get $listed [dict get $chosen loop]]]
    set routing [dict get $choices routing_estimate]

    # n at the integrators' own Ib, which depends on n, so a few rounds settle it
    set c_eff [expr {[dict get $reference c] + [plate $nodes]}]
    set n [dict get $reference n_ib]
    for {set round 0} {$round < 8} {incr round} {
        set n [n_at $reference [bias_current $fc $n $temp $c_eff]]
    }
    set ib [bias_current $fc $n $temp $c_eff]

    # An integrator's input node carries a state current of its section; the smallest DC state
    # of the class A sizing weighs it.
    set least_state {}
    foreach {state dc swing} [states $biases 1.0] {
        lappend least_state $state $dc
    }
    set iin_state [lindex [smallest $least_state] 1]
    set currents [dict create ib $ib iin $iin_state]
    set bcs {}
    foreach corner $corners {
        set figures [corner_figures $char $corner $listed $chosen]
        set weight([dict get $corner name]) [list [integrator_weight $nodes $figures $currents] \
            [feedback_weight $nodes $figures $loop_area $routing]]
        if {[dict get $corner cap] eq "bcs"} {
            lassign $weight([dict get $corner name]) integrator feedback
            lappend bcs [dict get $corner name] [expr {(2.0 * $integrator + $feedback) / [dict get $figures c]}]
        }
    }
    lassign [largest $bcs] bcs_name bcs_phi

    # At the ends of the tuning span every Ib follows the tuning input and the input states do
    # not, so the nodes that carry a state weigh more at span_hi and less at span_lo.
    set tap [expr {[dict get $choices tap_upper] * [dict get $choices tap_lower]}]
    set span [expr {[dict get $choices span_upper] * [dict get $choices span_lower]}]
    set figures [corner_figures $char [lindex $corners [lsearch -index 1 $corners $bcs_name]] $listed $chosen]
    set ends {}
    foreach factor [list [expr {1.0 / $tap}] [expr {double($span) / $tap}]] {
        lappend ends [integrator_weight $nodes $figures [dict create ib [expr {$ib * $factor}] iin $iin_state]]
    }
    return [concat [list $n $ib $iin_state] $weight([dict get $tt name]) [list $bcs_name] $weight($bcs_name) $ends [list $bcs_phi]]
}

proc weakloop::size::phase_of {context cap} {
    set found [weights $context $cap]
    return [expr {[dict get $context q] * [lindex $found end]}]
}

# Each value on a line of its own, as Tcl that the record loader, xschem and Magic read
proc weakloop::size::write_record {path command record {reasons {}}} {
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
            set line [format "set %-18s %s" $key $value]
            if {[dict exists $reasons $key]} {
                append line " ;# [dict get $reasons $key]"
            }
            puts $channel $line
        }
    }
    close $channel
}
