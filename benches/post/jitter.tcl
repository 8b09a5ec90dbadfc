source [file join [file dirname [info script]] .. .. scripts noise.tcl]

set dir $::env(SIGNOFF_DIR)
set vdd [meas::number $::env(SIGNOFF_VDD) "supply"]
set lsb 312.5e-12
set transitions 64

proc column {table name file} {
    if {![dict exists $table $name]} {
        error "$file has no column '$name'"
    }
    return [dict get $table $name]
}

proc single {file name} {
    set table [meas::read_table [file join $::dir $file]]
    set values [column $table $name $file]
    if {[llength $values] != 1} {
        error "$file holds [llength $values] rows, expected one"
    }
    return [lindex $values 0]
}

# lock search
set estimate [single jitter_estimate.txt estimate]
set last_run [single jitter_estimate.txt last_run]
if {$estimate < 0.2 || $estimate > $vdd - 0.1} {
    error "the lock estimate $estimate V lies outside the control range"
}
if {abs($estimate - $last_run) > 10e-3} {
    error "the lock search did not converge: estimate $estimate V, last run at $last_run V"
}
set runs [meas::read_table [file join $dir jitter_lock.txt]]
foreach v [column $runs vctrl jitter_lock.txt] p [column $runs period jitter_lock.txt] {
    if {$p <= 0} {
        error "no ring period at $v V"
    }
    puts [format "open loop at %.4f V: %.2f MHz" $v [expr {1e-6 / $p}]]
}
puts [format "vlock_v = %.4f" $estimate]

# switching point
set input [single jitter_point.txt input]
set output [single jitter_point.txt outp]
if {abs($output - $vdd / 2.0) > 5e-3} {
    error "the stage output sits at $output V, not at mid-rail, with its input at $input V"
}
puts [format "switch_v = %.4f" $input]

# noise in the band from the loop's bandwidth to the stage's own
set spectrum [meas::read_table [file join $dir jitter_noise.txt]]
set f [column $spectrum frequency jitter_noise.txt]
set density [column $spectrum onoise jitter_noise.txt]
set gain [column $spectrum gain jitter_noise.txt]
set band_low [single jitter_band.txt band_low]
set band_high [noise::corner_frequency $f $gain]
set deck_high [single jitter_band.txt band_high]
if {abs($deck_high - $band_high) > 0.01 * $band_high} {
    error "the deck's band ends at $deck_high Hz, the spectrum's at $band_high Hz"
}
set power [noise::band_power $f $density $band_low $band_high]
set sigma_v [expr {sqrt($power)}]
puts [format "stage_gain = %.3f" [lindex $gain 0]]
puts [format "band_mhz = %.1f" [expr {$band_high * 1e-6}]]
puts [format "stage_noise_mv = %.3f" [expr {$sigma_v * 1e3}]]

# devices in the same band, from ngspice's own integration
set totals [noise::read_totals [file join $dir jitter_devices.txt]]
set devices [noise::devices $totals]
set whole [dict get $totals onoise_total]
if {abs($whole - $sigma_v) > 0.03 * $sigma_v} {
    error "ngspice integrates [expr {$whole * 1e3}] mV over the band, the spectrum gives [expr {$sigma_v * 1e3}] mV"
}

# The kit's poly resistors must make noise, or the estimate leaves out the bias resistor's
# share; both are checked by name, so a renamed device fails rather than reading zero.
foreach resistor {xbias.xr xvtoi.xrd} {
    set found 0
    dict for {name value} $devices {
        if {[string match "onoise_total_r.$resistor.*" $name] && $value > 0} {
            set found 1
        }
    }
    if {!$found} {
        error "the poly resistor $resistor makes no noise in .noise"
    }
}
set poly [noise::share $devices {^onoise_total_r\.(xbias\.xr|xvtoi\.xrd)\.}]
set shared [noise::share $devices {^onoise_total(\.m\.|_r\.|_)(xbias|xvtoi|xpump|rforce)(\.|$)}]
puts [format "poly_share_pct = %.2f" [expr {100.0 * $poly}]]
puts [format "poly_noise_mv = %.3f" [expr {1e3 * $sigma_v * sqrt($poly)}]]
puts [format "bias_share_pct = %.1f" [expr {100.0 * $shared}]]

# slew of a ring node at mid-rail, after the ring has settled
set ring [meas::read_table [file join $dir jitter_ring.txt]]
set t [column $ring time jitter_ring.txt]
set v [column $ring ring jitter_ring.txt]
set rise [noise::slews $t $v $vdd rise 15e-9]
set fall [noise::slews $t $v $vdd fall 15e-9]
puts [format "slew_rise_v_per_ns = %.3f" [expr {[tcl::mathop::+ {*}$rise] / [llength $rise] * 1e-9}]]
puts [format "slew_fall_v_per_ns = %.3f" [expr {[tcl::mathop::+ {*}$fall] / [llength $fall] * 1e-9}]]

# one stage at the slower edge, then 64 transitions of independent noise
set stage [noise::stage_jitter $sigma_v $rise $fall]
set worst [tcl::mathfunc::max {*}[noise::accumulate $stage $transitions]]
puts [format "stage_jitter_fs = %.1f" [expr {$stage * 1e15}]]
puts [format "jitter_ps = %.3f" [expr {$worst * 1e12}]]
puts [format "rms_lsb = %.5f" [expr {$worst / $lsb}]]

# The bias blocks feed every stage, so their share is not independent from one transition to
# the next. With it added up in step, the figure below bounds the estimate from above.
set bound [tcl::mathfunc::max {*}[noise::accumulate_shared $stage $shared $transitions]]
puts [format "rms_bound_lsb = %.5f" [expr {$bound / $lsb}]]
