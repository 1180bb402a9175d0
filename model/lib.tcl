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
    # the parameters of model/params/CORNER.svh, in order, with their meaning
    variable params {
        TAU1_NS       "preamp time constant (ns)"
        G2_PER_V_NS   "d2s transconductance over its node, per volt of preamp output (1/(V ns))"
        SR2_PER_NS    "d2s slew limit (swings/ns)"
        TAU2_NS       "d2s node time constant (ns)"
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
# as a dict: trip_mv, rise,VOD and fall,VOD (ns), ramp_rise_mv, ramp_fall_mv, wake_ns,
# fastramp_ and slowramp_rise_mv and _fall_mv, atest_gain_db, atest_cm_v, atest_max_v. Delays must lie
# between 0 and 20 ns, the ramp errors between 0 and 10 mV, the wake-up between 0 and 1400 ns: a figure outside is a failed measure.
proc zt_model::read_transistors {trtext waketext} {
    check_ngspice $trtext "model_tr"
    check_ngspice $waketext "model_wake"
    set r [dict create trip_mv [print_value $trtext trip_mv]]
    set r [dict merge $r [read_steps_ramps $trtext "" transistors "failed measure"]]
    set f [line_fields $waketext "atest "]
    dict set r atest_gain_db [dict get $f gain_db]
    dict set r atest_cm_v [dict get $f cm_v]
    dict set r atest_max_v [dict get $f max_v]
    set w [dict get [line_fields $waketext "wake "] ns]
    if {$w <= 0 || $w >= 1400} {error "transistors: wake-up $w ns (failed measure)"}
    dict set r wake_ns $w
    return $r
}

# The model's figures from tb_zt_comp_check's output, in the same dict form, and hyst_mv: the
# width at code 11 on the slow ramp, less the lag (hyst_lag_mv) that the same ramp shows at code 00.
proc zt_model::read_model {text} {
    if {[string first "md done" $text] < 0} {error "model: the bench did not finish ('md done' missing)"}
    set r [dict create trip_mv [dict get [line_fields $text "md trip_mv="] trip_mv]]
    set r [dict merge $r [read_steps_ramps $text "md " model "OUT did not switch"]]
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

# The transistors' figures from the log of benches/model_check.sp (the check: the 10 mV steps and
# the 0.1 mV/ns ramp only), as a dict: trip_mv, rise,10, fall,10, ramp_rise_mv, ramp_fall_mv.
proc zt_model::read_check {text} {
    check_ngspice $text "model_check"
    set r [dict create trip_mv [print_value $text trip_mv]]
    return [dict merge $r [read_steps_ramps $text "" transistors "failed measure" 10 ramp]]
}

# The check's figures from the transistors' dict (read_check, with hyst_mv from read_hyst) and the
# model's (read_model), as an ordered list of name value: err10_pct (the worse edge at 10 mV),
# ramp_err_pct (the worse ramp edge), hyst_err_pct (the width at code 11), the widths of both, the
# worse-edge 10 mV delay and ramp error of both, the model's delay at each overdrive, the trip
# points, the model's wake-up and the lag taken off its width.
proc zt_model::check_figures {tr md} {
    variable vods
    set out {}
    set e10 {}
    foreach edge {rise fall} {lappend e10 [pct [dict get $md $edge,10] [dict get $tr $edge,10]]}
    lappend out err10_pct [tcl::mathfunc::max {*}$e10]
    set er {}
    foreach edge {rise fall} {lappend er [pct [dict get $md ramp_${edge}_mv] [dict get $tr ramp_${edge}_mv]]}
    lappend out ramp_err_pct [tcl::mathfunc::max {*}$er]
    lappend out hyst_err_pct [pct [dict get $md hyst_mv] [dict get $tr hyst_mv]]
    lappend out hyst_model_mv [dict get $md hyst_mv]
    lappend out hyst_transistor_mv [dict get $tr hyst_mv]
    lappend out tr_td10_ns [expr {max([dict get $tr rise,10], [dict get $tr fall,10])}]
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

# The model's delay equations (model/zt_comp.sv), stepped at DT in Tcl for the fit. P is the
# list {tau1 g2 sr2 tau2}. The input X(t) is given as a lambda of t (ns); the state starts
# settled on X(0). Returns the time at which y2 first goes above zero, or -1 by TEND.
proc zt_model::first_crossing {p xfun tend} {
    variable dt
    lassign $p tau1 g2 sr2 tau2
    set alpha [expr {1.0 - exp(-$dt / $tau1)}]
    set y1 [apply $xfun 0.0]
    set i [expr {$g2 * $y1}]
    set i [expr {$i > $sr2 ? $sr2 : ($i < -$sr2 ? -$sr2 : $i)}]
    set y2 [expr {$tau2 * $i}]
    set y2 [expr {$y2 > 1.0 ? 1.0 : ($y2 < -1.0 ? -1.0 : $y2)}]
    set n [expr {int(round($tend / $dt))}]
    for {set k 1} {$k <= $n} {incr k} {
        set t [expr {$k * $dt}]
        set y1 [expr {$y1 + ([apply $xfun $t] - $y1) * $alpha}]
        set i [expr {$g2 * $y1}]
        set i [expr {$i > $sr2 ? $sr2 : ($i < -$sr2 ? -$sr2 : $i)}]
        set y2 [expr {$y2 + $dt * ($i - $y2 / $tau2)}]
        set y2 [expr {$y2 > 1.0 ? 1.0 : ($y2 < -1.0 ? -1.0 : $y2)}]
        if {$y2 > 0.0} {return $t}
    }
    return -1
}

# The model's delay without t0 for a step from -(vstep - v) to +v past the trip point with a
# linear edge of te, from the input's crossing; the model is symmetric, so one edge serves both.
proc zt_model::step_delay {p v} {
    variable vstep
    variable tedge
    set a [expr {-($vstep - $v)}]
    set x [list t [format {expr {$t >= %.6g ? %.6g : %.6g + %.6g * $t / %.6g}} $tedge $v $a [expr {$v - $a}] $tedge]]
    set t [first_crossing $p $x 30.0]
    if {$t < 0} {error "model: no crossing for a $v V step (parameters $p)"}
    return [expr {$t - $tedge * (0.0 - $a) / ($v - $a)}]
}

# The model's lag without t0 on a ramp of SLOPE (V/ns) from FROM (V) below the trip point. The
# stepping starts, settled, 30 ns of ramp before the crossing when that is nearer than FROM:
# 30 ns is many times every time constant of the model, so the start is forgotten by then.
proc zt_model::ramp_delay {p slope {from 0.01}} {
    set from [expr {min($from, 30.0 * $slope)}]
    set x [list t [format {expr {-%.6g + %.6g * $t}} $from $slope]]
    set t [first_crossing $p $x [expr {2.0 * $from / $slope}]]
    if {$t < 0} {error "model: no crossing on a ramp of $slope V/ns (parameters $p)"}
    return [expr {$t - $from / $slope}]
}

# The fit's points: the steps at the fit overdrives, the 1 mV/ns ramp from 10 mV below and the
# 0.05 mV/ns ramp from 5 mV below, each edge, as a list of {edge kind value measured_ns}: the
# transistors' delay, or the ramp's error over its slope (mV over mV/ns).
proc zt_model::fit_points {tr} {
    variable fit_vods
    set pts {}
    foreach edge {rise fall} {
        foreach v $fit_vods {lappend pts [list $edge step [expr {$v * 1e-3}] [dict get $tr $edge,$v]]}
        lappend pts [list $edge fastramp 1e-3 [expr {[dict get $tr fastramp_${edge}_mv] / 1.0}]]
        lappend pts [list $edge slowramp 5e-5 [expr {[dict get $tr slowramp_${edge}_mv] / 0.05}]]
    }
    return $pts
}

# For shared parameters P: the best t0 of each edge (the mean residual) and the sum of squares.
proc zt_model::fit_cost {p pts} {
    set model {}
    set res {rise {} fall {}}
    foreach pt $pts {
        lassign $pt edge kind value meas
        set key $kind,$value
        if {![dict exists $model $key]} {
            dict set model $key [switch -- $kind {
                step     {step_delay $p $value}
                fastramp {ramp_delay $p $value 0.01}
                slowramp {ramp_delay $p $value 0.005}
                default  {error "fit point of unknown kind $kind"}
            }]
        }
        dict lappend res $edge [expr {$meas - [dict get $model $key]}]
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

# Least-squares fit of the delay parameters to the transistors' steps at 2, 5, 20 and 50 mV and
# their ramps at 1 and 0.05 mV/ns (never the 10 mV step or the 0.1 mV/ns ramp, which the check
# judges):
# Nelder-Mead over the logarithms of {tau1 g2 sr2 tau2}, t0 of each edge in closed form, a fixed
# count of 400 iterations from a fixed start. Returns {tau1 g2 sr2 tau2 t0r t0f rms}.
proc zt_model::fit_delay {tr} {
    set pts [fit_points $tr]
    set cost {{lp} {
        upvar 1 pts pts
        set p [lmap x $lp {expr {exp($x)}}]
        if {[catch {zt_model::fit_cost $p $pts} c]} {return 1e9}
        return [lindex $c 0]
    }}
    set start [lmap x {0.4 3000.0 2.0 1.0} {expr {log($x)}}]
    set simplex [list $start]
    foreach i {0 1 2 3} {
        set v $start
        lset v $i [expr {[lindex $v $i] + 0.5}]
        lappend simplex $v
    }
    set f [lmap v $simplex {apply $cost $v}]
    for {set it 0} {$it < 400} {incr it} {
        set order [lsort -real -indices $f]
        set simplex [lmap i $order {lindex $simplex $i}]
        set f [lmap i $order {lindex $f $i}]
        set worst [lindex $simplex end]
        set centre {}
        foreach j {0 1 2 3} {
            set s 0.0
            foreach v [lrange $simplex 0 end-1] {set s [expr {$s + [lindex $v $j]}]}
            lappend centre [expr {$s / 4.0}]
        }
        set xr [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set fr [apply $cost $xr]
        if {$fr < [lindex $f 0]} {
            set xe [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set fe [apply $cost $xe]
            if {$fe < $fr} {lset simplex end $xe; lset f end $fe} else {lset simplex end $xr; lset f end $fr}
        } elseif {$fr < [lindex $f end-1]} {
            lset simplex end $xr; lset f end $fr
        } else {
            set xc [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set fc [apply $cost $xc]
            if {$fc < [lindex $f end]} {
                lset simplex end $xc; lset f end $fc
            } else {
                set best [lindex $simplex 0]
                set simplex [list $best {*}[lmap v [lrange $simplex 1 end] {
                    lmap b $best x $v {expr {0.5 * ($b + $x)}}
                }]]
                set f [list [lindex $f 0] {*}[lmap v [lrange $simplex 1 end] {apply $cost $v}]]
            }
        }
    }
    set order [lsort -real -indices $f]
    set p [lmap x [lindex $simplex [lindex $order 0]] {expr {exp($x)}}]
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
