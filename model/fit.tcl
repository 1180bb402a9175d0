#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model lib.tcl]

set corners {tt ss_hot ss_cold ff_cold ff_hot}

proc fail {msg} {
    puts stderr "model_fit: $msg"
    exit 1
}

# the offset samples of a corner: vos_mv of each spec/offset/CORNER_vcm_1.05_sample_K/run.log
proc offset_samples {mcrun corner} {
    set logs [glob -nocomplain -directory [file join $mcrun spec offset] -- "${corner}_vcm_1.05_sample_*"]
    if {[llength $logs] < 2} {error "fewer than two offset samples at $corner in $mcrun"}
    set values {}
    foreach d [lsort -dictionary $logs] {
        set text [zt_model::slurp [file join $d run.log]]
        zt_model::check_ngspice $text "offset [file tail $d]"
        lappend values [zt_model::print_value $text vos_mv]
    }
    return $values
}

proc stdev {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set s 0.0
    foreach v $values {set s [expr {$s + ($v - $mean) ** 2}]}
    return [expr {sqrt($s / ($n - 1))}]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh model/fit.tcl FITRUN MCRUN PARAMSDIR"
    exit 2
}
lassign $argv fitrun mcrun paramsdir
if {![file isdirectory $paramsdir]} {fail "no folder $paramsdir"}

set out {}
foreach corner $corners {
    if {[catch {
        set log [zt_model::slurp [file join $fitrun spec model_fit $corner command.log]]
        set widths [zt_model::hyst_widths $fitrun $corner]
        set tr [dict create]
        foreach v $zt_model::vods {
            foreach edge {rise fall} {
                dict set tr $edge,$v [zt_model::print_value $log tr_td${v}_${edge}_ns]
                dict set tr settled_$edge,$v [zt_model::print_value $log tr_settled_td${v}_${edge}_ns]
                dict set tr held_$edge,$v [zt_model::print_value $log tr_held_td${v}_${edge}_ns]
            }
        }
        foreach edge {rise fall} {
            dict set tr fastramp_${edge}_mv [zt_model::print_value $log tr_fastramp_${edge}_mv]
            dict set tr slowramp_${edge}_mv [zt_model::print_value $log tr_slowramp_${edge}_mv]
            dict set tr ramp_${edge}_mv [zt_model::print_value $log tr_ramp_${edge}_mv]
        }
        lassign [zt_model::fit_delay $tr] tau1 g2 sr2 tau2 tz zr zf t0r t0f rms
        if {$t0r <= 0 || $t0f <= 0} {error "the fit gives a fixed delay of zero or less (t0 $t0r, $t0f ns)"}
        set p [dict create TAU1_NS $tau1 G2_PER_V_NS $g2 SR2_PER_NS $sr2 TAU2_NS $tau2 TZ_NS $tz \
            ZR_NS $zr ZF_NS $zf T0R_NS $t0r T0F_NS $t0f]
        dict set p VTRIP_MV      [zt_model::print_value $log tr_trip_mv]
        dict set p TWAKE_NS      [zt_model::print_value $log tr_twake_ns]
        dict set p ATEST_GAIN_DB [zt_model::print_value $log atest_gain_db]
        dict set p ATEST_CM_V    [zt_model::print_value $log atest_cm_v]
        dict set p ATEST_MAX_V   [zt_model::print_value $log atest_max_v]
        set ntext [zt_model::slurp [file join $fitrun spec noise $corner run.log]]
        zt_model::check_ngspice $ntext "noise $corner"
        dict set p VN_UVRMS [zt_model::print_value $ntext vn_uvrms]
        set utext [zt_model::slurp [file join $fitrun spec uvlo $corner run.log]]
        zt_model::check_ngspice $utext "uvlo $corner"
        dict set p VON_V  [zt_model::print_value $utext uvlo_on_v]
        dict set p VOFF_V [zt_model::print_value $utext uvlo_off_v]
        set p [dict merge $p $widths]
        set samples [offset_samples $mcrun $corner]
        dict set p SIGMA_OS_MV [stdev $samples]
        set source "signoff sim of signoff/model_fit.toml at $corner, the core extracted:\n// steps at 2, 5, 20 and 50 mV after earlier input, settled and held, ramps at 1 and\n// 0.05 mV/ns, the noise, uvlo and hyst benches, and the offset sigma of [llength $samples]\n// fixed-seed samples"
        set text [zt_model::params_text $corner $p $source]
        # the fitted equations' 10 mV delays (after model_tr's input, settled) and 0.1 mV/ns ramp
        # error, per edge, against the transistors' (points not fitted on)
        set s10 [zt_model::settled_pwl 0.01 10.0]
        set pred {}
        foreach edge {rise fall} t0 [list $t0r $t0f] {
            set main [expr {$edge eq "rise" ? $zt_model::tr_pwl : [zt_model::negate $zt_model::tr_pwl]}]
            set pts [list [list $edge $main [expr {$edge eq "rise" ? 129.0 : 159.0}]] \
                [list $edge $s10 9.0] [list $edge $main [expr {$edge eq "rise" ? 390.0 : 610.0}]]]
            lassign [zt_model::point_delays [list $tau1 $g2 $sr2 $tau2 $tz $zr $zf] $pts] d10 ds dr
            lappend pred [expr {$t0 + $d10}] [dict get $tr $edge,10] [expr {$t0 + $ds}] \
                [dict get $tr settled_$edge,10] [expr {($t0 + $dr) * 0.1}] [dict get $tr ramp_${edge}_mv]
        }
        lappend out [list $corner $text $p $rms $pred]
    } err]} {fail "$corner: $err"}
}

foreach item $out {
    lassign $item corner text p rms pred
    set f [open [file join $paramsdir $corner.svh] w]
    puts -nonewline $f $text
    close $f
    lassign $pred pr trr psr tsr rr trrr pf trf psf tsf rf trrf
    puts [format "%-8s tau1 %.3f ns g2 %.4g sr2 %.3f tau2 %.3f ns tz %.1f ns zr/zf %.3f/%.3f ns t0 %.3f/%.3f ns, fit rms %.1f ps" \
        $corner [dict get $p TAU1_NS] [dict get $p G2_PER_V_NS] [dict get $p SR2_PER_NS] \
        [dict get $p TAU2_NS] [dict get $p TZ_NS] [dict get $p ZR_NS] [dict get $p ZF_NS] \
        [dict get $p T0R_NS] [dict get $p T0F_NS] [expr {$rms * 1000}]]
    puts [format "         not fitted on: 10 mV rise %.3f ns (transistors %.3f), fall %.3f (%.3f); settled rise %.3f (%.3f), fall %.3f (%.3f); 0.1 mV/ns ramp rise %.3f mV (%.3f), fall %.3f (%.3f)" \
        $pr $trr $pf $trf $psr $tsr $psf $tsf $rr $trrr $rf $trrf]
    puts [format "         vtrip %.3f mV, sigma %.3f mV, noise %.1f uV, wake %.1f ns, ATEST %.2f dB, VOK %.3f/%.3f V" \
        [dict get $p VTRIP_MV] [dict get $p SIGMA_OS_MV] [dict get $p VN_UVRMS] [dict get $p TWAKE_NS] \
        [dict get $p ATEST_GAIN_DB] [dict get $p VON_V] [dict get $p VOFF_V]]
    puts [format "         hysteresis %.3f/%.3f/%.3f mV at codes 01/10/11" \
        [dict get $p VH01_MV] [dict get $p VH10_MV] [dict get $p VH11_MV]]
}
puts "model_fit: wrote [llength $out] parameter files in $paramsdir"
