namespace eval weakloop::char {
    variable ib_level 1e-9        ;# A, the Ib level
    variable idc_level 1e-7       ;# A, the IDC level
    variable floor_factor 100.0   ;# the fit window starts at this multiple of I(Vgs = 0)
    variable window_decades 2.0
    variable departure 0.10
    variable inversion_margin 0.15
    variable inversion_mark not_wi
    variable below_mark below_sweep    ;# the current at Vgs = 0 already exceeds the level
    variable above_mark above_sweep    ;# the sweep ends below the level
    variable vgs_levels {1e-10 vgs_100p_v 1e-9 vgs_1n_v 1e-8 vgs_10n_v 1e-7 vgs_100n_v 2e-7 vgs_200n_v 5e-7 vgs_500n_v 1e-6 vgs_1u_v}
    variable least_points 5
    variable sweep_top 1.5        ;# V
    variable sweep_step 0.0025    ;# V
    variable probe_frequency 1e3  ;# Hz
    variable end_marker "characterise: end"
    variable columns {
        mos {corner process temp_c vdd_v res cap i0_a n n_ib n_idc i_low_a i_high_a i_wi_a i_zero_a
             i_junction_a cgg_ib_f vgs_100p_v vgs_1n_v vgs_10n_v vgs_100n_v vgs_200n_v vgs_500n_v vgs_1u_v vds_op_v}
        rppd {corner process temp_c vdd_v res cap r_ohm v_v}
        nwell {corner process temp_c vdd_v res cap c_area_f_um2 c_edge_f_um i_area_a_um2 i_edge_a_um
               v_reverse_v}
        cap {corner process temp_c vdd_v res cap c_f}
    }
}

proc weakloop::char::models {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "characterise: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        error "characterise: kit $kit is not on this machine (no $folder)"
    }
    return $folder
}

# DECKS
proc weakloop::char::header {device corner models} {
    set process [dict get $corner process]
    set lines [list "* characterise [dict get $device name] at [dict get $corner name]" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_[dict get $corner res]" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $models/cornerDIO.lib dio_[expr {$process in {ss ff} ? $process : "tt"}]" \
        ".temp [dict get $corner temp]"]
    return [join $lines \n]
}

proc weakloop::char::sweep_rows {} {
    variable sweep_top
    variable sweep_step
    return [expr {round($sweep_top / $sweep_step) + 1}]
}

proc weakloop::char::mos_deck {device corner models} {
    variable sweep_top
    variable sweep_step
    variable ib_level
    variable probe_frequency
    variable end_marker
    dict with device {}
    set size "w=${w}u l=${l}u ng=[expr {int($ng)}] m=[expr {int($m)}]"

    # The source sits on its rail and the bulk vbs beyond it, away from the channel.
    if {$kind eq "sg13_hv_pmos"} {
        set netlist [list \
            "Vs s 0 [dict get $corner vdd]" \
            "Vb b s $vbs" \
            "Vg s g dc 0 ac 1" \
            "Vd s d $vds" \
            "XM d g s b $kind $size"]
    } else {
        set netlist [list \
            "Vb b 0 0" \
            "Vs s b $vbs" \
            "Vg g s dc 0 ac 1" \
            "Vd d s $vds" \
            "XM d g s b $kind $size"]
    }
    set device_name "@n.xm.n$kind"
    set control [list \
        ".control" \
        "set width=200" \
        "set nobreak" \
        "set numdgt=10" \
        "dc Vg 0 $sweep_top $sweep_step" \
        "let vgs = abs(v(g) - v(s))" \
        "let id = -i(vd)" \
        "print vgs id" \
        "meas dc vgs_ib find vgs when id=$ib_level" \
        "alter vg dc = vgs_ib" \
        "op" \
        "let cgg_ib_f = ${device_name}\[cgg\] + ${device_name}\[cgsol\] + ${device_name}\[cgdol\]" \
        "print cgg_ib_f" \
        "alter vg dc = 0" \
        "alter vd dc = $vds_op" \
        "op" \
        "let i_junction_a = abs(i(vb))" \
        "print i_junction_a" \
        "echo \"$end_marker\"" \
        ".endc" \
        ".end"]
    return "[header $device $corner $models]\n[join $netlist \n]\n[join $control \n]\n"
}

proc weakloop::char::rppd_deck {device corner models} {
    variable end_marker
    dict with device {}
    set netlist [list \
        "Vr a 0 $vds_op" \
        "XR a 0 0 rppd w=${w}u l=${l}u b=0 m=[expr {int($m)}]"]
    set control [list ".control" "set numdgt=10" "op" "let r_ohm = $vds_op / abs(i(vr))" \
        "print r_ohm" "echo \"$end_marker\"" ".endc" ".end"]
    return "[header $device $corner $models]\n[join $netlist \n]\n[join $control \n]\n"
}

# Three wells, so that area, edge and the fixed corner term can be told apart:
# w x l, 2w x l (more area) and w/2 x 2l (the first's area, more edge).
proc weakloop::char::nwell_sizes {w l} {
    return [list [list $w $l] [list [expr {2.0 * $w}] $l] [list [expr {$w / 2.0}] [expr {2.0 * $l}]]]
}

# The leakage is read with gmin near zero. ngspice puts gmin across every junction, and at the
# default 1e-12 S it adds 2.6 pA to each of the kit's four diodes in a well, a thousand times
# the leakage of the whole well at 27 C.
proc weakloop::char::nwell_deck {device corner models} {
    variable probe_frequency
    variable end_marker
    dict with device {}
    set netlist [list ".option gmin=1e-30"]
    set index 0
    foreach size [nwell_sizes $w $l] {
        incr index
        lassign $size width length
        lappend netlist "V$index well$index 0 dc $vds_op ac 1" \
            "XD$index well$index 0 ddnwpsub w=${width}u l=${length}u"
    }
    set control [list ".control" "set numdgt=10" "op"]
    foreach index {1 2 3} {
        lappend control "let i${index}_a = abs(i(v$index))"
    }
    lappend control "print i1_a i2_a i3_a" "ac lin 1 $probe_frequency $probe_frequency"
    foreach index {1 2 3} {
        lappend control "let c${index}_f = abs(imag(i(v$index))) / (2 * pi * $probe_frequency)"
    }
    lappend control "print c1_f c2_f c3_f" "echo \"$end_marker\"" ".endc" ".end"
    return "[header $device $corner $models]\n[join $netlist \n]\n[join $control \n]\n"
}

proc weakloop::char::cap_deck {device corner models} {
    variable probe_frequency
    variable end_marker
    dict with device {}
    set netlist [list \
        "Vc a 0 dc 0 ac 1" \
        "XC a 0 cap_cmim w=${w}u l=${l}u m=[expr {int($m)}]"]
    set control [list ".control" "set numdgt=10" "ac lin 1 $probe_frequency $probe_frequency" \
        "let c_f = abs(imag(i(vc))) / (2 * pi * $probe_frequency)" \
        "print c_f" "echo \"$end_marker\"" ".endc" ".end"]
    return "[header $device $corner $models]\n[join $netlist \n]\n[join $control \n]\n"
}

proc weakloop::char::deck {device corner models} {
    switch -- [dict get $device kind] {
        cap_cmim {return [cap_deck $device $corner $models]}
        rppd {return [rppd_deck $device $corner $models]}
        nwell {return [nwell_deck $device $corner $models]}
        default {return [mos_deck $device $corner $models]}
    }
}

# LOGS
# Tcl takes nan and inf as doubles, and ngspice prints them for a failed point.
proc weakloop::char::number {text what where} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value] || !(abs($value) < Inf)} {
        error "characterise: $what = '$text' is not a number, at corner $where"
    }
    return $value
}

# The log's named values and its sweep table, with each row's Index. A missing end line means
# the log was cut short.
proc weakloop::char::read_log {text corner device} {
    variable end_marker
    set where "$corner ([dict get $device name])"
    if {[string first $end_marker $text] < 0} {
        error "characterise: the ngspice log at corner $where is truncated or missing its end"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|^\s*error:|simulation\(s\) aborted|timestep too small|could not find} $line]} {
            error "characterise: ngspice reported an error at corner $where: [string trim $line]"
        }
    }

    set values [dict create]
    set vgs {}
    set id {}
    set rows {}
    set in_table 0
    set last_count ""
    set stated ""
    foreach line [split $text \n] {
        if {[regexp {^\s*No\. of Data Rows\s*:(.*)$} $line - count]} {
            set last_count [string trim $count]
            continue
        }
        if {[regexp {^Index\s+v-sweep\s+vgs\s+id} $line]} {
            if {$stated eq ""} {
                if {$last_count eq ""} {
                    error "characterise: the ngspice log at corner $where states no row count before its sweep"
                }
                if {![string is integer -strict $last_count] || $last_count < 1} {
                    error "characterise: the sweep's row count '$last_count' at corner $where is not a count"
                }
                set stated $last_count
            }
            set in_table 1
            continue
        }
        if {$in_table} {
            if {[regexp {^-+$} [string trim $line]]} {
                continue
            }
            if {[regexp {^\d+\s} $line]} {
                if {[llength $line] != 4} {
                    error "characterise: a sweep line at corner $where cannot be read: $line"
                }
                lappend rows [lindex $line 0]
                lappend vgs [number [lindex $line 2] vgs $where]
                lappend id [number [lindex $line 3] id $where]
                continue
            }
            set in_table 0
        }
        if {[regexp {^\s*(?:[a-z]+\d*\.)?([a-z_0-9]+)\s*=\s*(\S+)} $line - name value]} {
            dict set values $name $value
        }
    }

    # A log can lose rows in the middle and keep its end line.
    if {$stated ne "" && [llength $vgs] != $stated} {
        error "characterise: the sweep at corner $where holds [llength $vgs] rows, but the log states $stated"
    }
    return [list $values $vgs $id $rows]
}

proc weakloop::char::value {values name corner} {
    if {![dict exists $values $name]} {
        error "characterise: $name is missing from the ngspice log at corner $corner"
    }
    return [number [dict get $values $name] $name $corner]
}

# FIT
# Least squares of ln I against Vgs over the window [floor_factor I(0), 10^window_decades of that]
proc weakloop::char::fit {vgs id vt} {
    variable floor_factor
    variable window_decades
    variable least_points
    set zero [lindex $id 0]
    if {$zero <= 0} {
        error "the current at Vgs = 0 is $zero, not positive"
    }
    set bottom [expr {$floor_factor * $zero}]
    set top [expr {$bottom * pow(10.0, $window_decades)}]
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set first -1
    set last -1
    set index 0
    foreach v $vgs i $id {
        if {$i >= $bottom && $i <= $top} {
            set y [expr {log($i)}]
            set sx [expr {$sx + $v}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $v * $v}]
            set sxy [expr {$sxy + $v * $y}]
            incr count
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$count < $least_points} {
        error "the fit window [format %.3g $bottom] A to [format %.3g $top] A holds $count points, fewer than $least_points"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    if {$slope <= 0} {
        error "the current does not rise with Vgs in the fit window"
    }
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [dict create i0 [expr {exp($intercept)}] n [expr {1.0 / ($slope * $vt)}] \
        first $first last $last zero $zero]
}

# First row at or above a current, or the last row
proc weakloop::char::first_reaching {id current} {
    set k 0
    while {$k < [llength $id] - 1 && [lindex $id $k] < $current} {
        incr k
    }
    return $k
}

# Every row a figure reads must rise from the row before it. The fit reads from the window's
# first row; n_ib interpolates at half the Ib level from the row below its first crossing, which
# at hot corners lies below the window, and so does the lowest |Vgs| level above I(0). Under all
# three the leakage floor may wobble and is not judged.
proc weakloop::char::check_rise {id rows} {
    variable floor_factor
    variable ib_level
    variable vgs_levels
    set start [first_reaching $id [expr {$floor_factor * [lindex $id 0]}]]
    set start [expr {min($start, [first_reaching $id [expr {$ib_level / 2.0}]] - 1)}]
    foreach {level column} $vgs_levels {
        if {$level > [lindex $id 0]} {
            set start [expr {min($start, [first_reaching $id $level] - 1)}]
            break
        }
    }
    for {set k [expr {max(1, $start)}]} {$k < [llength $id]} {incr k} {
        set previous [lindex $id [expr {$k - 1}]]
        set current [lindex $id $k]
        if {$current <= $previous} {
            error "the current does not rise from row [lindex $rows [expr {$k - 1}]] ([format %.4g $previous] A) to row [lindex $rows $k] ([format %.4g $current] A)"
        }
    }
}

# Currents where the measured curve first leaves the fit by the departure fraction,
# below and above the window, interpolated in ln I between the samples
proc weakloop::char::departures {vgs id vt fitted} {
    variable departure
    set i0 [dict get $fitted i0]
    set n [dict get $fitted n]
    set error {}
    foreach v $vgs i $id {
        lappend error [expr {abs($i / ($i0 * exp($v / ($n * $vt))) - 1.0)}]
    }
    set result {}
    foreach {start step} [list [dict get $fitted first] -1 [dict get $fitted last] 1] {
        set found ""
        for {set k $start} {$k >= 0 && $k < [llength $id]} {incr k $step} {
            if {[lindex $error $k] > $departure} {
                set previous [expr {$k - $step}]
                set e1 [lindex $error $previous]
                set e2 [lindex $error $k]
                set fraction [expr {$e2 == $e1 ? 0.0 : ($departure - $e1) / ($e2 - $e1)}]
                set l1 [expr {log([lindex $id $previous])}]
                set l2 [expr {log([lindex $id $k])}]
                set found [expr {exp($l1 + $fraction * ($l2 - $l1))}]
                break
            }
        }
        # Below the window the sweep ends at Vgs = 0, and a fit that holds down to there is
        # reported as holding to I(0). Above it the sweep must reach strong inversion.
        if {$found eq "" && $step < 0} {
            set found [lindex $id 0]
        } elseif {$found eq ""} {
            error "the fit does not depart by [expr {int($departure * 100)}]% above its window within the sweep"
        }
        lappend result $found
    }
    return $result
}

# Vgs at a current, interpolated in ln I; the sweep must rise through it
proc weakloop::char::vgs_at {vgs id current} {
    set target [expr {log($current)}]
    for {set k 1} {$k < [llength $id]} {incr k} {
        set i1 [lindex $id [expr {$k - 1}]]
        set i2 [lindex $id $k]
        if {$i1 > 0 && $i1 <= $current && $i2 >= $current} {
            set l1 [expr {log($i1)}]
            set l2 [expr {log($i2)}]
            set v1 [lindex $vgs [expr {$k - 1}]]
            set v2 [lindex $vgs $k]
            return [expr {$l2 == $l1 ? $v1 : $v1 + ($target - $l1) / ($l2 - $l1) * ($v2 - $v1)}]
        }
    }
    error "the sweep does not reach [format %.3g $current] A"
}

# |Vgs| where the current first reaches a level, interpolated in ln I from the row below. A level
# outside the sweep is marked rather than read off its end.
proc weakloop::char::level_vgs {vgs id current} {
    variable below_mark
    variable above_mark
    set first [lindex $id 0]
    if {$first > $current} {
        return $below_mark
    }
    if {$first == $current} {
        return [lindex $vgs 0]
    }
    for {set k 1} {$k < [llength $id]} {incr k} {
        set i2 [lindex $id $k]
        if {$i2 < $current} {
            continue
        }
        set i1 [lindex $id [expr {$k - 1}]]
        if {$i1 <= 0} {
            error "the current below [format %.3g $current] A is [format %.4g $i1] A, which cannot be read in ln I"
        }
        set l1 [expr {log($i1)}]
        set l2 [expr {log($i2)}]
        set v1 [lindex $vgs [expr {$k - 1}]]
        set v2 [lindex $vgs $k]
        return [expr {$v1 + (log($current) - $l1) / ($l2 - $l1) * ($v2 - $v1)}]
    }
    return $above_mark
}

# Local slope factor from Vgs at half and twice the level
proc weakloop::char::local_n {vgs id vt level} {
    set low [vgs_at $vgs $id [expr {$level / 2.0}]]
    set high [vgs_at $vgs $id [expr {$level * 2.0}]]
    return [expr {($high - $low) / ($vt * log(4.0))}]
}

# A level is out of weak inversion when the local slope factor there exceeds the fitted n by
# more than the margin. In EKV the local factor is n (1 + sqrt(1 + 4 IC)) / 2, so 15% is IC = 0.17,
# just past the usual 0.1, which leaves room for the few percent that n drifts inside weak
# inversion. The departure current is no guide here: at -40 C the loop device departs at 0.8 nA
# and is still in weak inversion at 1 nA.
proc weakloop::char::level_n {vgs id vt level fitted_n} {
    variable inversion_margin
    variable inversion_mark
    set local [local_n $vgs $id $vt $level]
    if {$local > (1.0 + $inversion_margin) * $fitted_n} {
        return $inversion_mark
    }
    return $local
}

# The current where weak inversion ends by the same measure, found by scanning up from the Ib
# level in twentieths of a decade and then bisecting in ln I
proc weakloop::char::weak_limit {vgs id vt fitted_n} {
    variable ib_level
    variable inversion_margin
    set bound [expr {(1.0 + $inversion_margin) * $fitted_n}]
    set top [expr {[lindex $id end] / 2.0}]
    set inside $ib_level
    if {[local_n $vgs $id $vt $inside] > $bound} {
        error "the device is out of weak inversion already at [format %.3g $ib_level] A"
    }
    set outside ""
    for {set level [expr {$ib_level * pow(10.0, 0.05)}]} {$level < $top} {set level [expr {$level * pow(10.0, 0.05)}]} {
        if {[local_n $vgs $id $vt $level] > $bound} {
            set outside $level
            break
        }
        set inside $level
    }
    if {$outside eq ""} {
        error "the sweep ends in weak inversion, at [format %.3g [lindex $id end]] A"
    }
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {sqrt($inside * $outside)}]
        if {[local_n $vgs $id $vt $middle] > $bound} {
            set outside $middle
        } else {
            set inside $middle
        }
    }
    return [expr {sqrt($inside * $outside)}]
}

# ROWS
proc weakloop::char::mos_row {values vgs id rows corner device} {
    variable ib_level
    variable idc_level
    variable vgs_levels
    set name [dict get $corner name]
    set vt [weakloop::thermal_voltage [dict get $corner temp]]
    if {[llength $vgs] < 2} {
        error "characterise: the ngspice log at corner $name holds no sweep"
    }
    if {[llength $vgs] != [sweep_rows]} {
        error "characterise: the sweep at corner $name ([dict get $device name]) holds [llength $vgs] rows, not the [sweep_rows] that the deck asks for"
    }
    if {[catch {
        set fitted [fit $vgs $id $vt]
        check_rise $id $rows
        set n [dict get $fitted n]
        if {$n < 1.0} {
            error "the fit over rows [lindex $rows [dict get $fitted first]] to [lindex $rows [dict get $fitted last]] gives n = [format %.4g $n], below 1"
        }
        lassign [departures $vgs $id $vt $fitted] low high
        set n_ib [level_n $vgs $id $vt $ib_level $n]
        set n_idc [level_n $vgs $id $vt $idc_level $n]
        set i_wi [weak_limit $vgs $id $vt $n]
        set levels {}
        foreach {level column} $vgs_levels {
            lappend levels [level_vgs $vgs $id $level]
        }
    } message]} {
        error "characterise: at corner $name ([dict get $device name]) $message"
    }
    return [concat [list [dict get $fitted i0] $n $n_ib $n_idc $low $high $i_wi \
        [dict get $fitted zero] [value $values i_junction_a $name] [value $values cgg_ib_f $name]] $levels]
}

proc weakloop::char::row {device corner text} {
    set name [dict get $corner name]
    lassign [read_log $text $name $device] values vgs id rows
    set key [list $name [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
        [dict get $corner res] [dict get $corner cap]]
    switch -- [dict get $device kind] {
        rppd {
            return [concat $key [value $values r_ohm $name] [dict get $device vds_op]]
        }
        cap_cmim {
            return [concat $key [value $values c_f $name]]
        }
        nwell {
            set sizes [nwell_sizes [dict get $device w] [dict get $device l]]
            set figures {}
            foreach prefix {c i} unit {f a} {
                set readings {}
                foreach index {1 2 3} {
                    lappend readings [value $values $prefix${index}_$unit $name]
                }
                lappend figures {*}[per_area_edge $sizes $readings]
            }
            return [concat $key $figures [dict get $device vds_op]]
        }
        default {
            return [concat $key [mos_row $values $vgs $id $rows $corner $device] [dict get $device vds_op]]
        }
    }
}

# Per um2 and per um of well edge from three wells whose first and third have the same area;
# the fixed corner term cancels in both differences
proc weakloop::char::per_area_edge {sizes readings} {
    set areas {}
    set edges {}
    foreach size $sizes {
        lassign $size width length
        lappend areas [expr {$width * $length}]
        lappend edges [expr {2.0 * ($width + $length)}]
    }
    lassign $areas a1 a2
    lassign $edges e1 e2 e3
    lassign $readings r1 r2 r3
    set edge [expr {($r3 - $r1) / ($e3 - $e1)}]
    set area [expr {($r2 - $r1 - $edge * ($e2 - $e1)) / ($a2 - $a1)}]
    return [list $area $edge]
}

proc weakloop::char::table_kind {device} {
    switch -- [dict get $device kind] {
        cap_cmim {return cap}
        rppd {return rppd}
        nwell {return nwell}
        default {return mos}
    }
}

# RUNS
proc weakloop::char::workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc weakloop::char::spiceinit {folder models} {
    set kit_init [file join [file dirname $models] .spiceinit]
    file copy -force $kit_init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
}

# Runs every job, at most workers at a time, each in its own folder. A job is
# {corner device folder}; its log lands in folder/run.log.
proc weakloop::char::run_jobs {jobs workers kit models on_done} {
    variable pending $jobs
    variable running 0
    variable finished 0
    set total [llength $jobs]
    while {$finished < $total} {
        while {$running < $workers && [llength $pending] > 0} {
            set pending [lassign $pending job]
            lassign $job corner device folder
            file mkdir $folder
            spiceinit $folder $models
            set channel [open [file join $folder deck.sp] w]
            puts -nonewline $channel [deck $device $corner $models]
            close $channel
            set pipe [open |[list env PDK=$kit sh -c "cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1"] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list weakloop::char::reap $pipe $job $on_done]
            incr running
        }
        vwait weakloop::char::finished
    }
}

proc weakloop::char::reap {pipe job on_done} {
    variable running
    variable finished
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    incr running -1
    {*}$on_done $job
    incr finished
}

# COMMAND
proc weakloop::char::characterise {args} {
    lassign [weakloop::arguments characterise [dict create -devices [weakloop::home char/devices.txt] \
        -limits [weakloop::home signoff/channel.limits.toml] -crossings [weakloop::home char/crossings.toml] \
        -out [weakloop::home char] -runs [weakloop::home build/char] \
        -workers [workers] -corners {} -logs {} -kit {}] $args] options words
    if {[llength $words] > 0} {
        error "characterise: '[lindex $words 0]' is not an option"
    }
    dict with options {}
    if {![string is integer -strict ${-workers}] || ${-workers} < 1} {
        error "characterise: -workers must be a count of one or more, not ${-workers}"
    }

    lassign [weakloop::corners ${-limits} ${-crossings}] kit corners
    if {${-kit} ne ""} {
        set kit ${-kit}
    }
    set models [models $kit]
    set devices [weakloop::read_devices ${-devices}]

    # A subset of corners keeps the files' order, so the tables do not follow the request's.
    if {[llength ${-corners}] > 0} {
        set known {}
        foreach corner $corners {
            lappend known [dict get $corner name]
        }
        foreach name ${-corners} {
            if {$name ni $known} {
                error "characterise: corner $name is not in ${-limits} or ${-crossings}"
            }
        }
        set chosen {}
        foreach corner $corners {
            if {[dict get $corner name] in ${-corners}} {
                lappend chosen $corner
            }
        }
        set corners $chosen
    }
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set command "bin/weakloop characterise -devices [weakloop::shown ${-devices}] -corners {$names}"

    # JOBS
    set jobs {}
    foreach corner $corners {
        foreach device $devices {
            set folder [file join ${-runs} [dict get $device name] [dict get $corner name]]
            lappend jobs [list $corner $device [file normalize $folder]]
        }
    }
    variable logs [dict create]
    variable left [dict create]
    foreach corner $corners {
        dict set left [dict get $corner name] [llength $devices]
    }
    if {${-logs} eq ""} {
        run_jobs $jobs ${-workers} $kit $models weakloop::char::collect
    } else {
        foreach job $jobs {
            lassign $job corner device
            set path [file join ${-logs} [dict get $device name] [dict get $corner name] run.log]
            if {![file readable $path]} {
                error "characterise: the ngspice log at corner [dict get $corner name] is missing: $path"
            }
            dict set logs [list [dict get $corner name] [dict get $device name]] [weakloop::read_text $path]
        }
    }

    # ROWS AND TABLES
    # Every log is read before any table is written, so a failure leaves the old tables.
    set tables [dict create]
    foreach device $devices {
        set rows {}
        foreach corner $corners {
            set key [list [dict get $corner name] [dict get $device name]]
            if {![dict exists $logs $key]} {
                error "characterise: the ngspice log at corner [dict get $corner name] is missing"
            }
            lappend rows [row $device $corner [dict get $logs $key]]
        }
        dict set tables [dict get $device name] [list [table_kind $device] $rows]
    }
    file mkdir ${-out}
    variable columns
    dict for {name table} $tables {
        lassign $table kind rows
        weakloop::write_table [file join ${-out} $name.tsv] $command [dict get $columns $kind] $rows
    }
    return [dict keys $tables]
}

# Keeps a finished run's log and prints a line when a corner's last run is in
proc weakloop::char::collect {job} {
    variable logs
    variable left
    lassign $job corner device folder
    set name [dict get $corner name]
    set path [file join $folder run.log]
    if {[file readable $path]} {
        dict set logs [list $name [dict get $device name]] [weakloop::read_text $path]
    }
    dict incr left $name -1
    if {[dict get $left $name] == 0} {
        puts "characterise: $name done ([dict get $corner process], [dict get $corner temp] C, [dict get $corner vdd] V, res [dict get $corner res], cap [dict get $corner cap])"
        flush stdout
    }
}
