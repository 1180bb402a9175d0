# Every reader here fails with an error that says what is missing; none returns a default.

namespace eval zt_model {
    # the overdrives of the steps, in the order of benches/model_tr.sp
    variable vods {2 5 10 20 50}
    # the overdrives the fit uses: the 10 mV step, judged by model_delay, is left out (PL-4)
    variable fit_vods {2 5 20 50}
    # the step's size and edge, in volts and ns (benches/model_tr.sp)
    variable vstep 0.1
    variable tedge 0.2
    # the model's update step, ns (model/zt_comp.sv, DT_NS)
    variable dt 0.01
    # how many times slower a starved side is pulled back before the input crosses (zt_comp.sv)
    variable slow 10.0
    # the parameters of model/params/CORNER.svh, in order, with their meaning
    variable params {
        TAU1_NS       "preamp time constant (ns)"
        G2_PER_V_NS   "d2s transconductance over its node, per volt of preamp output (1/(V ns))"
        SR2_PER_NS    "d2s slew limit (swings/ns)"
        TAU2_NS       "d2s node time constant (ns)"
        TZ_NS         "d2s starved side's drift time constant (ns)"
        ZR_NS         "d2s starved side's settled drift, OUT rising (ns at full drive)"
        ZF_NS         "d2s starved side's settled drift, OUT falling (ns at full drive)"
        T0R_NS        "fixed delay, OUT rising (ns)"
        T0F_NS        "fixed delay, OUT falling (ns)"
        VTRIP_MV      "trip point, no mismatch (mV)"
        SIGMA_OS_MV   "offset sigma under mismatch (mV)"
        VN_UVRMS      "input-referred noise, 1 kHz to 500 MHz (uV rms)"
        TWAKE_NS      "wake-up from power-down (ns)"
        ATEST_GAIN_DB "ATEST gain in gain test (dB)"
        ATEST_CM_V    "ATEST common mode at the trip point (V)"
        ATEST_MAX_V   "largest ATP-ATN, 100 mV overdrive (V)"
        VON_V         "supply qualification: VOK rises above (V)"
        VOFF_V        "supply qualification: VOK falls below (V)"
        VH01_MV       "hysteresis at code 01, total width (mV)"
        VH10_MV       "hysteresis at code 10, total width (mV)"
        VH11_MV       "hysteresis at code 11, total width (mV)"
    }
    # the hysteresis codes the fit reads, as {HYS1 HYS0}, at the hyst bench's Vcm (V)
    variable hyst_codes {{0 1} {1 0} {1 1}}
    variable hyst_vcm 1.05
}

proc zt_model::slurp {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc zt_model::is_number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {return 0}
    if {[catch {expr {abs(double($text)) < Inf}} finite]} {return 0}
    return $finite
}

# key=value pairs of the one line that starts with PREFIX (e.g. "step vod_mv=10"), as a dict.
# Fails if there is no such line, more than one, or a value that is not a number.
proc zt_model::line_fields {text prefix} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string first $prefix $line] == 0} {lappend lines $line}
    }
    if {[llength $lines] == 0} {error "no line '$prefix ...'"}
    if {[llength $lines] > 1} {error "[llength $lines] lines '$prefix ...'"}
    set fields {}
    foreach word [lrange [split [lindex $lines 0]] 0 end] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            if {![is_number $value]} {error "'$prefix': $key is not a number ('$value')"}
            dict set fields $key [expr {double($value)}]
        }
    }
    return $fields
}

# the value of an ngspice "name = value" print line, once
proc zt_model::print_value {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {error "expected one line '$name = number', found [expr {[llength $found] / 2}]"}
    set value [lindex $found 1]
    if {![is_number $value]} {error "$name is not a number ('$value')"}
    return [expr {double($value)}]
}

# an ngspice log's errors (a failed run voids the bench)
proc zt_model::check_ngspice {text what} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp {measure .* failed} $line]} {
            error "$what: ngspice: [string trim $line]"
        }
    }
}

# The transistors' figures from the logs of benches/model_tr.sp and benches/model_wake.sp,
# as a dict: trip_mv, rise,VOD and fall,VOD (ns), the settled and held steps (read_held),
# ramp_rise_mv, ramp_fall_mv, wake_ns,
# fastramp_ and slowramp_rise_mv and _fall_mv, atest_gain_db, atest_cm_v, atest_max_v. Delays must lie
# between 0 and 20 ns, the ramp errors between 0 and 10 mV, the wake-up between 0 and 1400 ns: a figure outside is a failed measure.
proc zt_model::read_transistors {trtext waketext} {
    check_ngspice $trtext "model_tr"
    check_ngspice $waketext "model_wake"
    set r [dict create trip_mv [print_value $trtext trip_mv]]
    set r [dict merge $r [read_steps_ramps $trtext "" transistors "failed measure"]]
    set r [dict merge $r [read_held $trtext]]
    set f [line_fields $waketext "atest "]
    dict set r atest_gain_db [dict get $f gain_db]
    dict set r atest_cm_v [dict get $f cm_v]
    dict set r atest_max_v [dict get $f max_v]
    set w [dict get [line_fields $waketext "wake "] ns]
    if {$w <= 0 || $w >= 1400} {error "transistors: wake-up $w ns (failed measure)"}
    dict set r wake_ns $w
    return $r
}

# The settled steps of benches/model_tr.sp, each overdrive and edge, as a dict: settled_EDGE,VOD
# and held_EDGE,VOD (ns, between 0 and 20), the latter after the hold that settled_hold gives.
proc zt_model::read_held {text} {
    variable vods
    set r {}
    foreach v $vods {
        foreach edge {rise fall} dir {1 -1} {
            set f [line_fields $text "settled vod_mv=$v dir=$dir "]
            if {[dict get $f hold_ns] != [settled_hold $v]} {
                error "transistors: settled step at $v mV held [dict get $f hold_ns] ns, not [settled_hold $v]"
            }
            foreach key {settled held} {
                set t [dict get $f ${key}_ns]
                if {$t <= 0 || $t >= 20} {error "transistors: $key $edge delay at $v mV is $t ns (failed measure)"}
                dict set r ${key}_$edge,$v $t
            }
        }
    }
    return $r
}

# The model's figures from tb_zt_comp_check's output, in the same dict form, and hyst_mv: the
# width at code 11 on the slow ramp, less the lag (hyst_lag_mv) that the same ramp shows at code 00.
proc zt_model::read_model {text} {
    if {[string first "md done" $text] < 0} {error "model: the bench did not finish ('md done' missing)"}
    set r [dict create trip_mv [dict get [line_fields $text "md trip_mv="] trip_mv]]
    set r [dict merge $r [read_steps_ramps $text "md " model "OUT did not switch"]]
    set r [dict merge $r [read_settled $text "md " model "OUT did not switch"]]
    set w [dict get [line_fields $text "md wake "] ns]
    if {$w <= 0} {error "model: no wake-up"}
    dict set r wake_ns $w
    set h00 [line_fields $text "md hyst code=00 "]
    set h11 [line_fields $text "md hyst code=11 "]
    dict set r hyst_lag_mv [expr {[dict get $h00 rise_mv] - [dict get $h00 fall_mv]}]
    dict set r hyst_mv [expr {[dict get $h11 rise_mv] - [dict get $h11 fall_mv] - [dict get $r hyst_lag_mv]}]
    return $r
}

# The steps' delays and the ramps' errors that both sides print, on lines that start with LEAD
# ("" for the transistors, "md " for the model): rise,VOD and fall,VOD (ns, between 0 and 20) and
# KEY_rise_mv, KEY_fall_mv for the ramps (mV, between 0 and 10). WHO and WHY name a failure;
# STEPS (every overdrive by default) and RAMPS say which lines to read.
proc zt_model::read_steps_ramps {text lead who why {steps ""} {ramps {ramp fastramp slowramp}}} {
    variable vods
    if {$steps eq ""} {set steps $vods}
    set r {}
    foreach v $steps {
        set f [line_fields $text "${lead}step vod_mv=$v "]
        foreach edge {rise fall} {
            set t [dict get $f ${edge}_ns]
            if {$t <= 0 || $t >= 20} {error "$who: $edge delay at $v mV is $t ns ($why)"}
            dict set r $edge,$v $t
        }
    }
    foreach key $ramps {
        set f [line_fields $text "$lead$key "]
        foreach edge {rise fall} {
            set e [dict get $f ${edge}_mv]
            if {$e <= 0 || $e >= 10} {error "$who: $key $edge error $e mV ($why)"}
            dict set r ${key}_${edge}_mv $e
        }
    }
    return $r
}

# The total hysteresis width (mV) from a log of benches/hyst.sp. A width of zero or less at a
# code that has hysteresis is a failed run.
proc zt_model::read_hyst {text what} {
    check_ngspice $text $what
    set vh [print_value $text vh_mv]
    if {$vh <= 0} {error "$what: hysteresis width $vh mV (failed run)"}
    return $vh
}

# The widths of the fit's codes at CORNER from a signoff run folder, as a dict VH01_MV VH10_MV
# VH11_MV, each from spec/hyst/CORNER_hys0_H0_hys1_H1_vcm_VCM/run.log.
proc zt_model::hyst_widths {run corner} {
    variable hyst_codes
    variable hyst_vcm
    set r {}
    foreach code $hyst_codes {
        lassign $code h1 h0
        set log [file join $run spec hyst ${corner}_hys0_${h0}_hys1_${h1}_vcm_$hyst_vcm run.log]
        dict set r VH$h1${h0}_MV [read_hyst [slurp $log] "hyst $corner code $h1$h0"]
    }
    return $r
}

# |a - b| / |b| in percent
proc zt_model::pct {a b} {
    if {$b == 0} {error "percent of a zero reference"}
    return [expr {abs($a - $b) / abs($b) * 100.0}]
}

# The transistors' figures from the log of benches/model_check.sp (the check: the 10 mV steps after
# model_tr's input and from a settled one, and the 0.1 mV/ns ramp), as a dict: trip_mv, rise,10,
# fall,10, settled_rise,10, settled_fall,10, ramp_rise_mv, ramp_fall_mv.
proc zt_model::read_check {text} {
    check_ngspice $text "model_check"
    set r [dict create trip_mv [print_value $text trip_mv]]
    set r [dict merge $r [read_settled $text "" transistors "failed measure"]]
    return [dict merge $r [read_steps_ramps $text "" transistors "failed measure" 10 ramp]]
}

# The 10 mV steps from a settled input 90 mV before the trip point (the tpd bench's rising step
# and its mirror), on the line "LEADsettled vod_mv=10 ...": settled_rise,10 and settled_fall,10
# (ns, between 0 and 20).
proc zt_model::read_settled {text lead who why} {
    set f [line_fields $text "${lead}settled vod_mv=10 "]
    set r {}
    foreach edge {rise fall} {
        set t [dict get $f ${edge}_ns]
        if {$t <= 0 || $t >= 20} {error "$who: settled $edge delay at 10 mV is $t ns ($why)"}
        dict set r settled_$edge,10 $t
    }
    return $r
}

# The check's figures from the transistors' dict (read_check, with hyst_mv from read_hyst) and the
# model's (read_model), as an ordered list of name value: err10_pct (the worse edge at 10 mV),
# err10_settled_pct (the same for the steps from a settled input), ramp_err_pct (the worse ramp
# edge), hyst_err_pct (the width at code 11), the widths of both, the worse-edge 10 mV delays
# (after model_tr's input and settled) and ramp error of both, the model's delay at each
# overdrive, the trip points, the model's wake-up and the lag taken off its width.
proc zt_model::check_figures {tr md} {
    variable vods
    set out {}
    set e10 {}
    foreach edge {rise fall} {lappend e10 [pct [dict get $md $edge,10] [dict get $tr $edge,10]]}
    lappend out err10_pct [tcl::mathfunc::max {*}$e10]
    set es {}
    foreach edge {rise fall} {lappend es [pct [dict get $md settled_$edge,10] [dict get $tr settled_$edge,10]]}
    lappend out err10_settled_pct [tcl::mathfunc::max {*}$es]
    set er {}
    foreach edge {rise fall} {lappend er [pct [dict get $md ramp_${edge}_mv] [dict get $tr ramp_${edge}_mv]]}
    lappend out ramp_err_pct [tcl::mathfunc::max {*}$er]
    lappend out hyst_err_pct [pct [dict get $md hyst_mv] [dict get $tr hyst_mv]]
    lappend out hyst_model_mv [dict get $md hyst_mv]
    lappend out hyst_transistor_mv [dict get $tr hyst_mv]
    lappend out tr_td10_ns [expr {max([dict get $tr rise,10], [dict get $tr fall,10])}]
    lappend out tr_td10_settled_ns [expr {max([dict get $tr settled_rise,10], [dict get $tr settled_fall,10])}]
    lappend out md_td10_settled_ns [expr {max([dict get $md settled_rise,10], [dict get $md settled_fall,10])}]
    foreach v $vods {
        lappend out md_td${v}_ns [expr {max([dict get $md rise,$v], [dict get $md fall,$v])}]
    }
    foreach who {tr md} d [list $tr $md] {
        lappend out ${who}_ramp_mv [expr {max([dict get $d ramp_rise_mv], [dict get $d ramp_fall_mv])}]
        lappend out ${who}_trip_mv [dict get $d trip_mv]
    }
    lappend out md_wake_ns [dict get $md wake_ns]
    lappend out md_hyst_lag_mv [dict get $md hyst_lag_mv]
    return $out
}

# The source "vd vdp 0 pwl(...)" of a deck, relative to the trip point, as a flat list of t (ns)
# and v (V): times as N or Nn, values as {vtrip+V} or {vtrip-V}.
proc zt_model::deck_pwl {text} {
    if {![regexp {\nvd vdp 0 pwl\(([^)]*)\)} [string map {"\n+" " "} $text] -> body]} {
        error "no source 'vd vdp 0 pwl(...)'"
    }
    set out {}
    # a Tcl list of the words, so the braces round each value are gone
    foreach {t v} $body {
        if {![regexp {^(\d+(?:\.\d+)?)(n?)$} $t -> tn unit] || ($unit eq "" && $tn != 0)} {
            error "pwl: time '$t' is not in ns"
        }
        if {![regexp {^vtrip([+-]\d*\.?\d+)$} $v -> dv]} {error "pwl: value '$v' is not {vtrip+-V}"}
        lappend out [expr {double($tn)}] [expr {double($dv)}]
    }
    if {[llength $out] < 4} {error "pwl: fewer than two points"}
    return $out
}

# the input of benches/model_tr.sp: the steps of 2, 5, 10, 20 and 50 mV, one 60 ns segment each,
# then the ramps
variable zt_model::tr_pwl [zt_model::deck_pwl [zt_model::slurp \
    [file join [file dirname [file dirname [file normalize [info script]]]] benches model_tr.sp]]]

# The settled steps of benches/model_tr.sp for a rising edge: from the operating point 100 mV
# below V (volts), up at 10 ns, back down at 30 ns for HOLD ns, up again. The transistors' falling
# edge is this input negated; the model, symmetric but for ZF, steps it on this form.
proc zt_model::settled_pwl {v hold} {
    set lo [expr {$v - 0.1}]
    return [list 0 $lo 10 $lo 10.2 $v 30 $v 30.2 $lo [expr {30.2 + $hold}] $lo \
        [expr {30.4 + $hold}] $v [expr {60.0 + $hold}] $v]
}

# the hold after the settled step at each overdrive (mV), as in benches/model_tr.sp
proc zt_model::settled_hold {vod} {
    return [expr {$vod in {5 20} ? 300.0 : 10.0}]
}

proc zt_model::negate {pwl} {
    set out {}
    foreach {t v} $pwl {lappend out $t [expr {-$v}]}
    return $out
}

# the PWL's value at T
proc zt_model::pwl_at {pwl t} {
    set tp [lindex $pwl 0]
    set vp [lindex $pwl 1]
    if {$t <= $tp} {return $vp}
    foreach {tn vn} [lrange $pwl 2 end] {
        if {$t <= $tn} {return [expr {$vp + ($vn - $vp) * ($t - $tp) / ($tn - $tp)}]}
        set tp $tn
        set vp $vn
    }
    return $vp
}

# the time at which the PWL first crosses zero going up after T, or -1
proc zt_model::pwl_rise {pwl t} {
    set tp [lindex $pwl 0]
    set vp [lindex $pwl 1]
    foreach {tn vn} [lrange $pwl 2 end] {
        if {$tn > $t && $vp <= 0.0 && $vn > 0.0} {
            set tc [expr {$tp + ($tn - $tp) * (0.0 - $vp) / ($vn - $vp)}]
            if {$tc > $t} {return $tc}
        }
        set tp $tn
        set vp $vn
    }
    return -1
}

# The d2s stage's drive for a preamp output Y, and the memory of its side that a rising D needs:
# that side drifts off toward ZT with time constant TZ while the pair steers the whole tail away
# from it, and is pulled back at half the tail's rate plus the drive otherwise (model/zt_comp.sv).
# One step of DT from Z. P is {tau1 g2 sr2 tau2 tz zt}.
proc zt_model::memory_step {p y z dt} {
    lassign $p tau1 g2 sr2 tau2 tz zt
    variable slow
    set i [expr {$g2 * $y}]
    if {$i <= -$sr2} {return [expr {$zt + ($z - $zt) * exp(-double($dt) / $tz)}]}
    set i [expr {$i > $sr2 ? $sr2 : $i}]
    set z [expr {$z - $dt * (1.0 + $i / $sr2) / ($i > 0.0 ? 2.0 : 2.0 * $slow)}]
    return [expr {$z > 0.0 ? $z : 0.0}]
}

# The memory of the rising side at each of TIMES (ascending, ns) on the input PWL, from a state
# settled on its first value: the input's level held over each piece, ramps cut into pieces of
# at most 1 ns. The preamp's pole is left out here, being under a nanosecond.
proc zt_model::memory {p pwl times} {
    lassign $p tau1 g2 sr2 tau2 tz zt
    set v0 [lindex $pwl 1]
    set z [expr {$g2 * $v0 <= -$sr2 ? $zt : 0.0}]
    set out {}
    set k 0
    set tp [lindex $pwl 0]
    set vp $v0
    foreach {tn vn} [list {*}[lrange $pwl 2 end] 1e9 [lindex $pwl end]] {
        set n [expr {$vn == $vp ? 1 : max(1, int(ceil($tn - $tp)))}]
        set h [expr {double($tn - $tp) / $n}]
        for {set j 0} {$j < $n} {incr j} {
            set ta [expr {$tp + $j * $h}]
            set tb [expr {$ta + $h}]
            while {$k < [llength $times] && [lindex $times $k] <= $tb} {
                set tk [lindex $times $k]
                set y [expr {$vp + ($vn - $vp) * (($ta + $tk) / 2.0 - $tp) / ($tn - $tp)}]
                lappend out [memory_step $p $y $z [expr {$tk - $ta}]]
                incr k
            }
            if {$k >= [llength $times]} {return $out}
            set y [expr {$vp + ($vn - $vp) * ($j + 0.5) / $n}]
            set z [memory_step $p $y $z $h]
        }
        set tp $tn
        set vp $vn
    }
    return $out
}

# The model's equations (model/zt_comp.sv) stepped at DT from T0 on the input PWL, for OUT's rising
# edge: the preamp and the d2s stage settled on the input at T0, the rising side's memory Z0.
# P is {tau1 g2 sr2 tau2 tz zt}. Returns the time from the input's next upward crossing of the trip
# point to y2 crossing zero (the fixed delay t0 not included), or an error by 40 ns.
proc zt_model::crossing_delay {p pwl t0 z0} {
    variable dt
    variable slow
    lassign $p tau1 g2 sr2 tau2 tz zt
    set tin [pwl_rise $pwl $t0]
    if {$tin < 0} {error "model: the input does not cross the trip point after $t0 ns"}
    set alpha [expr {1.0 - exp(-$dt / $tau1)}]
    set beta [expr {1.0 - exp(-$dt / $tz)}]
    set y1 [pwl_at $pwl $t0]
    set i [expr {$g2 * $y1}]
    set i [expr {$i > $sr2 ? $sr2 : ($i < -$sr2 ? -$sr2 : $i)}]
    set y2 [expr {$tau2 * $i}]
    set y2 [expr {$y2 > 1.0 ? 1.0 : ($y2 < -1.0 ? -1.0 : $y2)}]
    set z $z0

    # the PWL's pieces from T0 on, each as its end, slope and value at t = 0
    set pieces {}
    set tp [lindex $pwl 0]
    set vp [lindex $pwl 1]
    foreach {tn vn} [lrange $pwl 2 end] {
        if {$tn > $t0} {
            set b [expr {($vn - $vp) / double($tn - $tp)}]
            lappend pieces [list $tn $b [expr {$vp - $b * $tp}]]
        }
        set tp $tn
        set vp $vn
    }
    lappend pieces [list 1e9 0.0 $vp]
    lassign [lindex $pieces 0] tb b a
    set next 1
    set n [expr {int(round(40.0 / $dt))}]
    set rslow [expr {2.0 * $slow}]
    for {set k 1} {$k <= $n} {incr k} {
        set t [expr {$t0 + $k * $dt}]
        while {$t > $tb} {
            lassign [lindex $pieces $next] tb b a
            incr next
        }
        set y1 [expr {$y1 + ($a + $b * $t - $y1) * $alpha}]
        set i [expr {$g2 * $y1}]
        set i [expr {$i > $sr2 ? $sr2 : ($i < -$sr2 ? -$sr2 : $i)}]
        if {$i <= -$sr2} {
            set z [expr {$z + ($zt - $z) * $beta}]
        } elseif {$z > 0.0} {
            set z [expr {$z - $dt * (1.0 + $i / $sr2) / ($i > 0.0 ? 2.0 : $rslow)}]
            if {$z < 0.0} {set z 0.0} elseif {$i > 0.0} continue
        }
        set y2 [expr {$y2 + $dt * ($i - $y2 / $tau2)}]
        set y2 [expr {$y2 > 1.0 ? 1.0 : ($y2 < -1.0 ? -1.0 : $y2)}]
        if {$y2 > 0.0} {return [expr {$t - $tin}]}
    }
    error "model: no crossing within 40 ns after $t0 ns (parameters $p)"
}

# The model's delay without t0 for a step from -(vstep - v) to +v past the trip point with a
# linear edge of te, from the input's crossing, the rising side's memory Z0 (no memory by
# default). P is {tau1 g2 sr2 tau2} or {tau1 g2 sr2 tau2 tz zt}.
proc zt_model::step_delay {p v {z0 0.0}} {
    variable vstep
    variable tedge
    if {[llength $p] == 4} {lappend p 1.0 0.0}
    set a [expr {-($vstep - $v)}]
    return [crossing_delay $p [list 0 $a 1 $a [expr {1 + $tedge}] $v 60 $v] 0.5 $z0]
}

# The model's lag without t0 on a ramp of SLOPE (V/ns) from FROM (V) below the trip point. The
# stepping starts, settled and with no memory, 30 ns of ramp before the crossing when that is
# nearer than FROM: 30 ns is many times every fast time constant of the model.
proc zt_model::ramp_delay {p slope {from 0.01}} {
    if {[llength $p] == 4} {lappend p 1.0 0.0}
    set from [expr {min($from, 30.0 * $slope)}]
    set tc [expr {$from / $slope}]
    return [crossing_delay $p [list 0 [expr {-$from}] [expr {2.0 * $tc + 40.0}] [expr {$from + $slope * 40.0}]] 0.0 0.0]
}

# The fit's points, each edge, as a list of {edge pwl t0 measured_ns}: the input (rising form) and
# the time the model's stepping starts. From the transistors' dict (read_transistors): the steps
# of model_tr at 2, 5, 20 and 50 mV after its earlier input, the same steps from a settled input
# and after a hold, and the ramps at 1 and 0.05 mV/ns (the ramp's error over its slope).
proc zt_model::fit_points {tr} {
    variable fit_vods
    variable vods
    variable tr_pwl
    set pts {}
    foreach edge {rise fall} {
        set main [expr {$edge eq "rise" ? $tr_pwl : [negate $tr_pwl]}]
        foreach v $fit_vods {
            set k [lsearch $vods $v]
            set t0 [expr {60.0 * $k + ($edge eq "rise" ? 9.0 : 39.0)}]
            lappend pts [list $edge $main $t0 [dict get $tr $edge,$v]]
            set s [settled_pwl [expr {$v * 1e-3}] [settled_hold $v]]
            lappend pts [list $edge $s 9.0 [dict get $tr settled_$edge,$v]]
            lappend pts [list $edge $s [expr {29.2 + [settled_hold $v]}] [dict get $tr held_$edge,$v]]
        }
        lappend pts [list $edge $main [expr {$edge eq "rise" ? 759.0 : 799.0}] [expr {[dict get $tr fastramp_${edge}_mv] / 1.0}]]
        lappend pts [list $edge $main [expr {$edge eq "rise" ? 930.0 : 1150.0}] [expr {[dict get $tr slowramp_${edge}_mv] / 0.05}]]
    }
    return $pts
}

# The model's delays without t0 at the points (fit_points' form) for the parameters
# {tau1 g2 sr2 tau2 tz zr zf}: each input's memory first, then the stepping from each point's start.
proc zt_model::point_delays {p7 pts} {
    lassign $p7 tau1 g2 sr2 tau2 tz zr zf
    set starts {}
    foreach pt $pts {
        lassign $pt edge pwl t0
        dict lappend starts [list $edge $pwl] $t0
    }
    set z0 {}
    dict for {key times} $starts {
        lassign $key edge pwl
        set p [list $tau1 $g2 $sr2 $tau2 $tz [expr {$edge eq "rise" ? $zr : $zf}]]
        set sorted [lsort -real -unique $times]
        foreach t $sorted z [memory $p $pwl $sorted] {dict set z0 [list $edge $pwl $t] $z}
    }
    set out {}
    foreach pt $pts {
        lassign $pt edge pwl t0
        set p [list $tau1 $g2 $sr2 $tau2 $tz [expr {$edge eq "rise" ? $zr : $zf}]]
        lappend out [crossing_delay $p $pwl $t0 [dict get $z0 [list $edge $pwl $t0]]]
    }
    return $out
}

# For parameters P7: the best t0 of each edge (the mean residual) and the sum of squares.
proc zt_model::fit_cost {p7 pts} {
    set res {rise {} fall {}}
    foreach pt $pts d [point_delays $p7 $pts] {
        dict lappend res [lindex $pt 0] [expr {[lindex $pt 3] - $d}]
    }
    set t0 {}
    set sum 0.0
    foreach edge {rise fall} {
        set r [dict get $res $edge]
        set mean [expr {[tcl::mathop::+ {*}$r] / double([llength $r])}]
        lappend t0 $mean
        foreach x $r {set sum [expr {$sum + ($x - $mean) ** 2}]}
    }
    return [list $sum {*}$t0]
}

# Nelder-Mead from START for a fixed count of ITERATIONS, over the logarithms of the parameters;
# COST is a lambda of the parameter list and the EXTRA arguments. Returns the best parameters.
proc zt_model::nelder_mead {cost start iterations args} {
    set eval {{cost lp extra} {apply $cost [lmap x $lp {expr {exp($x)}}] {*}$extra}}
    set start [lmap x $start {expr {log($x)}}]
    set dim [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $dim} {incr i} {
        set v $start
        lset v $i [expr {[lindex $v $i] + 0.5}]
        lappend simplex $v
    }
    set f [lmap v $simplex {apply $eval $cost $v $args}]
    for {set it 0} {$it < $iterations} {incr it} {
        set order [lsort -real -indices $f]
        set simplex [lmap i $order {lindex $simplex $i}]
        set f [lmap i $order {lindex $f $i}]
        set worst [lindex $simplex end]
        set centre {}
        for {set j 0} {$j < $dim} {incr j} {
            set s 0.0
            foreach v [lrange $simplex 0 end-1] {set s [expr {$s + [lindex $v $j]}]}
            lappend centre [expr {$s / $dim}]
        }
        set xr [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set fr [apply $eval $cost $xr $args]
        if {$fr < [lindex $f 0]} {
            set xe [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set fe [apply $eval $cost $xe $args]
            if {$fe < $fr} {lset simplex end $xe; lset f end $fe} else {lset simplex end $xr; lset f end $fr}
        } elseif {$fr < [lindex $f end-1]} {
            lset simplex end $xr; lset f end $fr
        } else {
            set xc [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set fc [apply $eval $cost $xc $args]
            if {$fc < [lindex $f end]} {
                lset simplex end $xc; lset f end $fc
            } else {
                set best [lindex $simplex 0]
                set simplex [list $best {*}[lmap v [lrange $simplex 1 end] {
                    lmap b $best x $v {expr {0.5 * ($b + $x)}}
                }]]
                set f [list [lindex $f 0] {*}[lmap v [lrange $simplex 1 end] {apply $eval $cost $v $args}]]
            }
        }
    }
    return [lmap x [lindex $simplex [lindex [lsort -real -indices $f] 0]] {expr {exp($x)}}]
}

# Least-squares fit of the delay parameters to the transistors' points (fit_points; never the
# 10 mV steps or the 0.1 mV/ns ramp, which the check judges), t0 of each edge in closed form.
# First {tau1 g2 sr2 tau2} without memory on model_tr's own steps and ramps, from a fixed start;
# then all of {tau1 g2 sr2 tau2 tz zr zf} on every point, from there. Fixed counts of iterations.
# Returns {tau1 g2 sr2 tau2 tz zr zf t0r t0f rms}.
proc zt_model::fit_delay {tr {iterations {300 500}}} {
    variable tr_pwl
    set pts [fit_points $tr]
    set own [lmap pt $pts {
        if {[lindex $pt 1] ne $tr_pwl && [lindex $pt 1] ne [negate $tr_pwl]} continue
        set pt
    }]
    set cost {{p pts} {
        if {[llength $p] == 4} {lappend p 100.0 1e-9 1e-9}
        if {[catch {zt_model::fit_cost $p $pts} c]} {return 1e9}
        return [lindex $c 0]
    }}
    set p4 [nelder_mead $cost {0.4 3000.0 2.0 1.0} [lindex $iterations 0] $own]
    set p [nelder_mead $cost [list {*}$p4 200.0 0.1 0.1] [lindex $iterations 1] $pts]
    lassign [fit_cost $p $pts] sum t0r t0f
    return [list {*}$p $t0r $t0f [expr {sqrt($sum / [llength $pts])}]]
}

# model/params/CORNER.svh from a dict of the parameters (keys as in $params), with a header that
# says it is generated, by what, and from which runs.
proc zt_model::params_text {corner values source} {
    variable params
    set text "// model/params/$corner.svh: the zinc-trip model's parameters at corner $corner.\n"
    append text "// Generated by model/fit.tcl (make model); do not edit.\n"
    append text "// Source: $source.\n"
    append text "`define ZT_CORNER \"$corner\"\n"
    foreach {name meaning} $params {
        if {![dict exists $values $name]} {error "params: no value for $name"}
        set v [dict get $values $name]
        if {![is_number $v]} {error "params: $name is not a number ('$v')"}
        append text [format "`define ZT_%-13s %-12s // %s\n" $name [format %.6g $v] $meaning]
    }
    return $text
}

# The parameters a params file holds, as a dict (keys without ZT_), checking that each is there.
proc zt_model::read_params {text} {
    variable params
    set values {}
    foreach {name meaning} $params {
        if {![regexp -line "^`define ZT_$name\\s+(\\S+)" $text -> v]} {error "params: no ZT_$name"}
        if {![is_number $v]} {error "params: ZT_$name is not a number ('$v')"}
        dict set values $name [expr {double($v)}]
    }
    return $values
}

# The subcircuits of the kit's standard cells that NETLIST_TEXTS call (X lines ending in a
# sky130_fd_sc_hd__ name), copied from the kit's SPICE file, plus those named in EXTRA.
proc zt_model::kit_cells {kitfile extra args} {
    set names $extra
    foreach text $args {
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$} $line -> cell]} {
                if {$cell ni $names} {lappend names $cell}
            }
        }
    }
    set kit [slurp $kitfile]
    set out ""
    foreach cell $names {
        if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends)" $kit -> body]} {
            error "kit cell $cell not found in $kitfile"
        }
        append out $body "\n"
    }
    return $out
}
