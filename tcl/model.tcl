namespace eval weakloop::model {
    # DESIGN CHOICES
    # Margins and shares of the sizing: the end of weak inversion over the largest loop current,
    # the plan's low estimate of the dynamic range at 5 pF (dB) against the binding row, the
    # plan's largest integrating capacitor (F), the loop devices' and the Ib sinks' shares of
    # sigma(fc)/fc against the binding row, sigma(Q)/Q of the stretch row, the reference and
    # tuning pairs' gate areas (um2), not read from wl_bias, the mirror devices' Vds in Vt, and the
    # room in Vt and volts that the rail leaves the hold devices at span_hi and the flipped
    # followers at span_lo.
    # Then the bias generator's tree units and dividers of i_ref, the span's and the tap's diode
    # densities and the least divider across the span (ohm), and the input units of the mirror
    # between the sections, whose output units round ratio times that. Each section takes a
    # fraction of its input DC bias and of its IDC on its pins and multiplies them back inside;
    # ibias_div also sets its input bias mirror and idc_div its -IDC term's regulator current.
    variable choices {
        q2_most            0.9
        input_peak         30e-9
        margin             0.2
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
        hold_vt            3
        follower_vt        4
        margin_v           0.03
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
        phi           {{} "section_f / C"}
        phi_bcs       {{} "section_bcs_f / c_bcs"}
        phase_product {{} "q phi_bcs"}
        phase_low     {{} "q section_low_f / c_bcs, at span_lo"}
        phase_high    {{} "q section_high_f / c_bcs, at span_hi"}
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

# MISMATCH
# Relative sigma of one device's current in weak inversion, the threshold term over n Vt and the
# current factor, for a gate area in um2
proc weakloop::model::sigma_device {avt abeta area n vt} {
    return [expr {sqrt(($avt / ($n * $vt)) ** 2 + $abeta ** 2) / sqrt($area)}]
}

# sigma(fc)/fc of the channel. Each integrator's rate moves with its four loop devices (gain) and
# with its Ib sink pair; fc follows the square root of a section's two rates; the reference pair
# (Vt ln K / R, so a threshold error over Vt ln K) and the tuning pair move every Ib together.
proc weakloop::model::sigma_fc {record} {
    dict with record {}
    set loop [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p [expr {$loop_w * $loop_l}] $n $vt]}]
    set sink [sigma_device $avt_n $abeta_n [expr {$nmirror_w * $nmirror_l}] $n_n $vt]
    set reference [expr {sqrt(2.0) * $avt_n / sqrt($ref_pair_area) / ($vt * log($ref_k))}]
    set tune [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p $tune_pair_area $n $vt]}]
    return [list $loop $sink [expr {hypot($reference, $tune)}]]
}

# sigma(Q)/Q of section 1: the source into each of its two capacitor nodes, (1 + 1/Q1) Ib, against
# the sink drawn from it, Ib, both from mirror pairs; an error e in units of Ib moves 1/Q by e.
proc weakloop::model::sigma_q {record} {
    dict with record {}
    set source [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p [expr {$pmirror_w * $pmirror_l}] $n $vt]}]
    set sink [expr {sqrt(2.0) * [sigma_device $avt_n $abeta_n [expr {$nmirror_w * $nmirror_l}] $n_n $vt]}]
    set node [expr {hypot((1.0 + 1.0 / $q1) * $source, $sink)}]
    return [expr {$q1 * sqrt(2.0) * $node}]
}

# sigma of the first-order cell's -3 dB frequency, which moves with Ia - Ib = A Ib
proc weakloop::model::sigma_lpf1 {record} {
    dict with record {}
    set source [expr {sqrt(2.0) * [sigma_device $avt_p $abeta_p [expr {$pmirror_w * $pmirror_l}] $n $vt]}]
    set sink [expr {sqrt(2.0) * [sigma_device $avt_n $abeta_n [expr {$nmirror_w * $nmirror_l}] $n_n $vt]}]
    return [expr {hypot((1.0 + $a) / $a * $source, $sink / $a)}]
}

# The loop device's slope factor at its own current, between the Ib and the IDC levels in ln I
proc weakloop::model::n_at {figures current} {
    set position [expr {log10($current / 1e-9) / 2.0}]
    set position [expr {min(1.0, max(0.0, $position))}]
    return [expr {[dict get $figures n_ib] + $position * ([dict get $figures n_idc] - [dict get $figures n_ib])}]
}

# EQUATIONS
# Bandpass section: tau = 1 / (2 pi fc) and tau = n Vt C / Ib, so Ib = 2 pi fc n Vt C.
# The thesis chapter (Current-Mode Filterbank Frontend, section 3.8) writes in its (3.38)
# fc = 2 pi omega = 1/tau, which mixes a frequency with an angular frequency and would put fc
# off by 2 pi either way, so that line is not used.
proc weakloop::model::bias_current {fc n celsius c} {
    set vt [weakloop::thermal_voltage $celsius]
    return [expr {2.0 * acos(-1) * $fc * $n * $vt * $c}]
}

# The lossless integrator's unity-gain frequency, worked out on its own as a cross-check
proc weakloop::model::unity_frequency {ib c n celsius} {
    set vt [weakloop::thermal_voltage $celsius]
    set tau [expr {$n * $vt * $c / $ib}]
    return [expr {1.0 / (2.0 * acos(-1) * $tau)}]
}

# |H|^2 of the two cascaded sections, both centred on omega = 1, gains left out
proc weakloop::model::power {omega q1 q2} {
    set total 1.0
    foreach q [list $q1 $q2] {
        set a [expr {$omega / $q}]
        set total [expr {$total * $a * $a / ((1.0 - $omega * $omega) ** 2 + $a * $a)}]
    }
    return $total
}

# Q of the product, from its peak at omega = 1 and the two -3 dB points found by bisection in ln omega
proc weakloop::model::channel_q {q1 q2} {
    set half [expr {[power 1.0 $q1 $q2] / 2.0}]
    set edges {}
    foreach {near far} {0.0 -12.0 0.0 12.0} {
        for {set k 0} {$k < 200} {incr k} {
            set middle [expr {($near + $far) / 2.0}]
            if {$middle == $near || $middle == $far} {
                break
            }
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

proc weakloop::model::section_2_q {q q2_most} {
    return [expr {min($q2_most, 0.5 * $q)}]
}

# Section 1's Q that gives the channel the requested Q, by bisection in ln Q1
proc weakloop::model::section_1_q {q q2} {
    set low [expr {log(0.01)}]
    set high [expr {log(100.0)}]
    if {[channel_q [expr {exp($low)}] $q2] > $q || [channel_q [expr {exp($high)}] $q2] < $q} {
        error "size: no section 1 Q gives a channel Q of $q with section 2 at $q2"
    }
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle == $low || $middle == $high} {
            break
        }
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
# that do not follow it. The section's loop nodes come from its node table, the first-order
# cell's from the drawn wl_lpf1.

# A node's current from its expression in the node table, such as ib or 2 * iin
proc weakloop::model::node_current {expression currents} {
    if {![regexp {^[a-z_0-9.*/+ ()-]+$} $expression]} {
        error "size: a node's current '$expression' is not a sum or product of currents"
    }
    set text [regsub -all {[a-z_][a-z_0-9]*} $expression {[dict get $currents &]}]
    if {[catch {expr [subst $text]} value]} {
        error "size: a node's current '$expression' cannot be worked out: $value"
    }
    return $value
}

proc weakloop::model::node_capacitance {row figures} {
    dict with row {}
    return [expr {$routing_f + $well_um2 * [dict get $figures well_c_area] + $well_um * [dict get $figures well_c_edge] \
        + $gate_p_um2 * [dict get $figures gate_p] + $gate_n_um2 * [dict get $figures gate_n]}]
}

# Sum of Cp (Ib / I) over a table's nodes, in farads
proc weakloop::model::node_weight {nodes figures currents} {
    set sum 0.0
    foreach row $nodes {
        set current [node_current [dict get $row current] $currents]
        set sum [expr {$sum + [node_capacitance $row $figures] * [dict get $currents ib] / $current}]
    }
    return $sum
}

# Wiring from the capacitor node to the capacitor's other plate, which adds to C
proc weakloop::model::plate {nodes} {
    set sum 0.0
    foreach row $nodes {
        set sum [expr {$sum + [dict get $row plate_f]}]
    }
    return $sum
}

# BIAS TREE
# The tree is PTAT, Vt ln K / R, so each of its currents moves with Vt / R from tt.
proc weakloop::model::tree_scale {figures reference} {
    return [expr {([dict get $figures vt] / [dict get $reference vt]) * ([dict get $reference r] / [dict get $figures r])}]
}

# CLASS A
# The states of both sections at the peak of the target input. Section 1's input weight is one,
# so its gain at fc is q1; the mirror between the sections scales by ratio, and section 2's own
# input bias is added after it. The lossy integrator's Ia is (1 + 1/Q + phi) Ib, so its DC gain
# is 1 / (1/Q + phi) and the lossless state sits at Iin - (1/Q + phi) IDC. Returns {name DC swing}
# triples at the corner's scale.
proc weakloop::model::states {biases scale} {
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

# The failures of class A at each corner given as name scale pairs: the corner, how far the state
# falls short as a fraction of its margin, and the reason
proc weakloop::model::class_a_failures {biases corners} {
    set failures {}
    foreach {name scale} $corners {
        foreach {state dc swing} [states $biases $scale] {
            set least [expr {$dc - $swing}]
            set needed [expr {[dict get $biases margin] * $dc}]
            set short [expr {($needed - $least) / $needed}]
            if {$least < 0} {
                lappend failures [list $name $short [format "%s goes negative, to %.1f nA, at corner %s" $state [expr {$least * 1e9}] $name]]
            } elseif {$least < $needed * (1.0 - 1e-9)} {
                lappend failures [list $name $short [format "%s keeps %.1f nA at corner %s, less than its margin of %.1f nA" \
                    $state [expr {$least * 1e9}] $name [expr {$needed * 1e9}]]]
            }
        }
    }
    return $failures
}

proc weakloop::model::class_a {biases corners} {
    set failures [class_a_failures $biases $corners]
    if {[llength $failures] > 0} {
        error "size: class A fails at the target input of [format %.0f [expr {[dict get $biases input_peak] * 1e9}]] nA peak: [join [lmap failure $failures {lindex $failure 2}] {; }]"
    }
}

# Biases that meet class A with the margin at the lowest tree scale
proc weakloop::model::biases {q1 q2 least_scale input_peak margin {phi 0.0}} {
    set unit [expr {$input_peak / ((1.0 - $margin) * $least_scale)}]
    return [dict create input_peak $input_peak margin $margin q1 $q1 q2 $q2 phi $phi \
        ratio [expr {1.0 / ($q1 * $q2)}] \
        iin1 [expr {$unit * ($q1 + 1.0 + $q1 * $phi)}] idc1 [expr {$unit * $q1}] \
        iin2 [expr {$unit * (1.0 + $phi)}] idc2 $unit]
}

# SUPPLY
# Branches from vdd at tt: the signal path, the Ib and Q copies of both sections, and the bias
# generator. The start-up branch is held at its limit and does not scale.
proc weakloop::model::supply {record scale} {
    dict with record {}
    set signal [expr {$iin1 + $idc1 + $ratio * $idc1 + $iin2 + $idc2}]
    set copies [expr {$iq1 + $iq2 + 2.0 * $copies_per_section * $ib}]
    set generator [expr {$reference_branches * $i_ref}]
    return [expr {$scale * ($signal + $copies + $generator) + $startup_limit}]
}

# CASCODE BIAS
# The self-cascode leaves its lower device Vt ln(1 + S2/S1) of Vds in weak inversion, with
# S the W/L of the cascode (2) and of the mirror device (1). An estimate, to be held by simulation.
proc weakloop::model::cascode_vds {record type} {
    dict with record {}
    set cascode [expr {double([set ${type}cascode_w]) / [set ${type}cascode_l]}]
    set mirror [expr {double([set ${type}mirror_w]) / [set ${type}mirror_l]}]
    return [expr {$vt * log(1.0 + $cascode / $mirror)}]
}

# WORST AND LEAST
# The name and value of the largest and of the smallest in a list of name value pairs;
# the first of equal values wins, so the order of the corners decides only ties
proc weakloop::model::largest {pairs} {
    set found {}
    foreach {name value} $pairs {
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

proc weakloop::model::smallest {pairs} {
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
proc weakloop::model::derive {inputs} {
    set record $inputs
    dict with inputs {}
    set vt [weakloop::thermal_voltage $temp]
    set ib [bias_current $fc $n $temp [expr {$c + $plate_f}]]
    set q2 [section_2_q $q $q2_most]
    set q1 [section_1_q $q $q2]
    set phi [expr {$section_f / $c}]
    set phi_bcs [expr {$section_bcs_f / $c_bcs}]
    set biases [biases $q1 $q2 $least_scale $input_peak $margin $phi]
    dict set record vt $vt
    dict set record ib $ib
    dict set record f_unity [unity_frequency $ib [expr {$c + $plate_f}] $n $temp]
    dict set record q2 $q2
    dict set record q1 $q1
    dict set record phi $phi
    dict set record phi_bcs $phi_bcs
    dict set record phase_product [expr {$q * $phi_bcs}]
    dict set record phase_low [expr {$q * $section_low_f / $c_bcs}]
    dict set record phase_high [expr {$q * $section_high_f / $c_bcs}]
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
proc weakloop::model::bias_tree {record} {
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
proc weakloop::model::departures {record} {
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
