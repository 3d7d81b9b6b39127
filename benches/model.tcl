package require Tcl 8.6

source model/fit.tcl

set bench_name model
set error_pattern {[Ee]rror|failed}
source benches/simulator.tcl

set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner $::env(SIGNOFF_CORNER)
set wiring [file normalize cells/purediff_ota.spice]
set source [file normalize model/purediff_ota.va]
set osdi [file join $work_dir purediff_ota.osdi]
set card [file join $work_dir purediff_ota_model.inc]
set pi 3.14159265358979323846

# Differential step of the slew deck, from -step_v to +step_v and back, so that each
# output swings by step_v / 2 either side of vocm.
set step_v 0.8

proc figure {output name deck} {
    if {[catch {::purediff_fit::figure $output $name} value]} {
        fail "$deck: $value"
    }
    return $value
}

proc table {name columns} {
    global work_dir
    if {[catch {::purediff_fit::read_table [file join $work_dir $name.txt] $columns} rows]} {
        fail $rows
    }
    return $rows
}

proc checked {what script} {
    if {[catch {uplevel 1 $script} result]} {
        fail "$what: $result"
    }
    return $result
}

# DECK PARTS
# One drive for both the transistors and the model, so that each deck differs only in
# the device under test. The open-loop drive is that of the ac bench.
proc open_loop_drive {} {
    return [string cat \
        ".param vicm=0.9\n" \
        "vdd avdd 0 dc {vdd} ac 0\n" \
        "vocm vocm 0 1.35\n" \
        "vcm cmref 0 {vicm}\n" \
        "vid vid 0 dc 0 ac 1\n" \
        "ediff odiff 0 outp outn 1\n" \
        "rlow odiff corr 1meg noisy=0\n" \
        "clow corr 0 1\n" \
        "bsrcp srcp 0 v = v(cmref) + 0.5*v(vid) - 0.5*v(corr)\n" \
        "bsrcn srcn 0 v = v(cmref) - 0.5*v(vid) + 0.5*v(corr)\n" \
        "rsp srcp inp 100 noisy=0\n" \
        "rsn srcn inn 100 noisy=0\n"]
}

# The slew deck closes a differential unity-gain loop through the drive itself, since the
# outputs sit at 1.35 V, above the input common-mode range. The input pair then sees the
# whole step at first and slews until the outputs catch up.
proc step_drive {} {
    global step_v
    set low [expr {-$step_v}]
    return [string cat \
        ".param vicm=0.9\n" \
        "vdd avdd 0 dc {vdd}\n" \
        "vocm vocm 0 1.35\n" \
        "vcm cmref 0 {vicm}\n" \
        "vstep vstep 0 pwl(0 $low 1u $low 1.001u $step_v 3u $step_v 3.001u $low)\n" \
        "bsrcp srcp 0 v = v(cmref) + 0.5*v(vstep) - 0.5*v(outp,outn)\n" \
        "bsrcn srcn 0 v = v(cmref) - 0.5*v(vstep) + 0.5*v(outp,outn)\n" \
        "rsp srcp inp 100\n" \
        "rsn srcn inn 100\n"]
}

proc load {extra} {
    set text ""
    foreach side {p n} {
        append text "xload$side out$side 0 cap_cmim w=36.5u l=36.5u\n"
        if {$extra} {
            append text "xextra$side out$side 0 cap_cmim w=36.5u l=36.5u\n"
        }
    }
    return $text
}

proc transistors {outp outn corr} {
    global header netlist wiring
    return [string cat \
        ".include $header\n" \
        ".include $netlist\n" \
        ".include $wiring\n" \
        "ven en 0 {vdd}\n" \
        "vt4 t4 0 {vdd}\n" \
        "vt3 t3 0 0\n" \
        "vt2 t2 0 0\n" \
        "vt1 t1 0 0\n" \
        "vt0 t0 0 0\n" \
        "xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest purediff_ota\n" \
        ".nodeset v(xdut.xmacro.ng)=1.08 v(xdut.xmacro.pg)={vdd-1.13} v(xdut.xmacro.vbn)=0.94\n" \
        ".nodeset v(xdut.xmacro.vbnc)=1.38 v(xdut.xmacro.vbp)={vdd-1.07} v(xdut.xmacro.vbpc)={vdd-1.5}\n" \
        ".nodeset v(xdut.xmacro.vbcm)={vdd-0.9} v(xdut.cmc)=0.93\n" \
        ".nodeset v(outp)=$outp v(outn)=$outn $corr\n"]
}

proc model {} {
    global header card
    return [string cat \
        ".include $header\n" \
        ".include $card\n" \
        "n1 avdd 0 inp inn outp outn vocm purediff_ota_fit\n"]
}

proc osdi_line {} {
    global osdi
    return "pre_osdi $osdi\n"
}

# Refuses an operating point whose outputs are not where the drive puts them.
proc operating_point_check {vod} {
    return [string cat \
        "let vocm_err = abs((v(outp) + v(outn))/2 - v(vocm))\n" \
        "let vod_err = abs(v(outp) - v(outn) - ($vod))\n" \
        "let vicm_err_mv = abs((v(inp) + v(inn))/2 - v(cmref))*1000\n" \
        "if vocm_err > 0.05 | vod_err > 0.05 | vicm_err_mv > 10\n" \
        "  echo \"operating point check failed: outputs or inputs out of range\"\n" \
        "  print v(outp) v(outn) v(vocm) v(inp) v(inn)\n" \
        "  quit 1\n" \
        "end\n"]
}

proc ac_deck {title device extra pre} {
    global work_dir
    set table [file join $work_dir $title.txt]
    return [string cat \
        "purediff-ota $title: open-loop response\n" \
        [open_loop_drive] $device [load $extra] \
        "vcmeas cmeas 0 dc 0 ac 1\n" \
        "xcmeas cmeas 0 cap_cmim w=36.5u l=36.5u\n" \
        ".control\n" $pre \
        "op\n" \
        [operating_point_check 0] \
        "let idd_a = -i(vdd)\n" \
        "echo \"idd_a = \$&idd_a\"\n" \
        "ac dec 40 1 1g\n" \
        "let gain = (v(outp) - v(outn))/(v(inp) - v(inn))\n" \
        "let gain_mag = db(gain)\n" \
        "let gain_phase = 180/pi*cph(gain)\n" \
        "let cload_vec = abs(imag(i(vcmeas)))/(2*pi*frequency)\n" \
        "meas ac cload_f find cload_vec at=1e6\n" \
        "echo \"cload_f = \$&cload_f\"\n" \
        "set wr_singlescale\n" \
        "wrdata $table gain_mag gain_phase\n" \
        ".endc\n" \
        ".end\n"]
}

proc noise_deck {title device pre} {
    global work_dir
    set table [file join $work_dir $title.txt]
    return [string cat \
        "purediff-ota $title: input-referred noise\n" \
        [open_loop_drive] $device [load 0] \
        ".control\n" $pre \
        "op\n" \
        [operating_point_check 0] \
        "noise v(outp,outn) vid dec 2 1k 1meg\n" \
        "setplot noise1\n" \
        "set wr_singlescale\n" \
        "wrdata $table inoise_spectrum\n" \
        ".endc\n" \
        ".end\n"]
}

proc step_deck {title device pre} {
    global work_dir step_v
    set table [file join $work_dir $title.txt]
    return [string cat \
        "purediff-ota $title: large differential step\n" \
        [step_drive] $device [load 0] \
        ".control\n" $pre \
        "op\n" \
        [operating_point_check [expr {-$step_v}]] \
        "save v(outp) v(outn)\n" \
        "tran 0.2n 5u 0 0.5n\n" \
        "let vod = v(outp) - v(outn)\n" \
        "set wr_singlescale\n" \
        "wrdata $table vod\n" \
        ".endc\n" \
        ".end\n"]
}

# STEP EDGES
# Rising edge from 0.9 to 2.9 us, falling edge from 2.9 to 4.9 us, in V/us.
proc edges {name} {
    set rates [checked $name.txt {::purediff_fit::step_slew [table $name 2] {0.9e-6 2.9e-6} {2.9e-6 4.9e-6}}]
    return [lmap key {rise fall slower} {expr {[dict get $rates $key] * 1e-6}}]
}

proc density_at {rows frequency} {
    foreach row $rows {
        lassign $row f density
        if {abs($f / $frequency - 1.0) < 1e-6} {
            return $density
        }
    }
    fail "no noise density at $frequency Hz"
}

# MODEL COMPILED FROM SOURCE
if {[catch {exec openvaf $source -o $osdi 2>@1} message] || ![file exists $osdi]} {
    fail "openvaf could not compile $source: $message"
}
set pre [osdi_line]

# TRANSISTORS
set corr "v(corr)=0"
set output [simulate transistor_ac [ac_deck transistor_ac [transistors 1.35 1.35 $corr] 0 ""]]
set idd_a [figure $output idd_a transistor_ac]
set cload_f [figure $output cload_f transistor_ac]
set light [checked transistor_ac.txt {::purediff_fit::ac_fit [table transistor_ac 3]}]

simulate transistor_ac_heavy [ac_deck transistor_ac_heavy [transistors 1.35 1.35 $corr] 1 ""]
set heavy [checked transistor_ac_heavy.txt {::purediff_fit::ac_fit [table transistor_ac_heavy 3]}]

simulate transistor_noise [noise_deck transistor_noise [transistors 1.35 1.35 $corr] ""]
set noise_rows [table transistor_noise 2]
set noise [checked transistor_noise.txt {::purediff_fit::noise_fit $noise_rows}]
set transistor_vn [density_at $noise_rows 1e5]

set low_out [expr {1.35 - 0.5 * $step_v}]
set high_out [expr {1.35 + 0.5 * $step_v}]
simulate transistor_step [step_deck transistor_step [transistors $low_out $high_out ""] ""]
lassign [edges transistor_step] transistor_rise transistor_fall transistor_slew

# PARAMETERS
# Two loads give the output's own capacitance: the gain-bandwidth product goes as
# 1 / (cload + cpar), and the second load doubles cload exactly.
set gbw_light [expr {[dict get $light a0] * [dict get $light fp1]}]
set gbw_heavy [expr {[dict get $heavy a0] * [dict get $heavy fp1]}]
set ratio [expr {$gbw_light / $gbw_heavy}]
if {$ratio <= 1.0 || $ratio >= 2.0} {
    fail "gain-bandwidth products with one and two loads give a ratio of $ratio, outside 1 to 2"
}
set cpar [expr {$cload_f * (2.0 - $ratio) / ($ratio - 1.0)}]
set ctotal [expr {$cload_f + $cpar}]
set gm [expr {2.0 * $pi * $gbw_light * $ctotal}]
set rout [expr {[dict get $light a0] / $gm}]
set slew_mean [expr {0.5 * ($transistor_rise + $transistor_fall) * 1e6}]
set ilim [expr {0.5 * $slew_mean * $ctotal}]

set parameters [dict create \
    gm $gm rout $rout cpar $cpar fp2 [dict get $light fp2] ilim $ilim \
    idd $idd_a vnw [dict get $noise vnw] fcorner [dict get $noise fcorner] fexp [dict get $noise fexp]]
set text "* purediff_ota_model fitted at corner $corner by benches/model.tcl from transistor runs\n"
append text ".model purediff_ota_fit purediff_ota_model"
dict for {name value} $parameters {
    append text "\n+ $name=[format %.6g $value]"
}
write_file $card "$text\n"

# MODEL
simulate model_ac [ac_deck model_ac [model] 0 $pre]
set model_fit [checked model_ac.txt {::purediff_fit::ac_fit [table model_ac 3]}]

simulate model_ac_heavy [ac_deck model_ac_heavy [model] 1 $pre]
set model_heavy [checked model_ac_heavy.txt {::purediff_fit::ac_fit [table model_ac_heavy 3]}]

simulate model_noise [noise_deck model_noise [model] $pre]
set model_vn [density_at [table model_noise 2] 1e5]

simulate model_step [step_deck model_step [model] $pre]
lassign [edges model_step] model_rise model_fall model_slew

# FIGURES
# Only figures are printed as "name = number"; the fitted card is in purediff_ota_model.inc.
set ugf_error [expr {abs([dict get $model_fit ugf] / [dict get $light ugf] - 1.0) * 100.0}]
puts "fitted card: [file tail $card], load [format %.4g [expr {$cload_f * 1e12}]] pF a side"
puts [format "UGF with twice the load: transistors %.3f MHz, model %.3f MHz" \
    [expr {[dict get $heavy ugf] * 1e-6}] [expr {[dict get $model_heavy ugf] * 1e-6}]]
puts [format "transistor edges: rising %.3f V/us, falling %.3f V/us; model: %.3f and %.3f V/us" \
    $transistor_rise $transistor_fall $model_rise $model_fall]
puts "ugf_err_pct = [format %.3f $ugf_error]"
puts "gain_db = [format %.3f [dict get $model_fit gain_db]]"
puts "ugf_mhz = [format %.4f [expr {[dict get $model_fit ugf] * 1e-6}]]"
puts "pm_deg = [format %.3f [dict get $model_fit pm_deg]]"
puts "vn_nv = [format %.4f [expr {$model_vn * 1e9}]]"
puts "slew_v_per_us = [format %.3f $model_slew]"
puts "transistor_gain_db = [format %.3f [dict get $light gain_db]]"
puts "transistor_ugf_mhz = [format %.4f [expr {[dict get $light ugf] * 1e-6}]]"
puts "transistor_pm_deg = [format %.3f [dict get $light pm_deg]]"
puts "transistor_vn_nv = [format %.4f [expr {$transistor_vn * 1e9}]]"
puts "transistor_slew_v_per_us = [format %.3f $transistor_slew]"
puts "transistor_idd_ma = [format %.4f [expr {$idd_a * 1e3}]]"
