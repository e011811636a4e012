bias block testbench
* sequence of the main run: power-up enabled, hold at code 4, pump code sweep, vcm load,
* disable, enable again
.param tramp=3n
.param tc=1200n
.param tl=3450n
.param tdis=4200n
.param ten=4600n

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcc vcc 0 pwl(0 0 {tramp} {vcc})

* control inputs through kit inverters, code 4 outside the sweep
ven_in en_in 0 pwl(0 0 {tdis} 0 {tdis+100p} {vdd} {ten} {vdd} {ten+100p} 0)
vc0_in c0_in 0 pwl(0 0 {tramp} {vdd} {tc+250n} {vdd} {tc+250n+100p} 0 {tc+500n} 0
+ {tc+500n+100p} {vdd} {tc+750n} {vdd} {tc+750n+100p} 0 {tc+1000n} 0 {tc+1000n+100p} {vdd}
+ {tc+1250n} {vdd} {tc+1250n+100p} 0 {tc+1500n} 0 {tc+1500n+100p} {vdd} {tc+1750n} {vdd}
+ {tc+1750n+100p} 0 {tc+2000n} 0 {tc+2000n+100p} {vdd})
vc1_in c1_in 0 pwl(0 0 {tramp} {vdd} {tc+500n} {vdd} {tc+500n+100p} 0 {tc+1000n} 0
+ {tc+1000n+100p} {vdd} {tc+1500n} {vdd} {tc+1500n+100p} 0 {tc+2000n} 0 {tc+2000n+100p} {vdd})
vc2_in c2_in 0 pwl(0 0 {tc} 0 {tc+100p} {vdd} {tc+1000n} {vdd} {tc+1000n+100p} 0)
xien enable en_in vdd 0 sg13g2_inv_1
xic0 code0 c0_in vdd 0 sg13g2_inv_1
xic1 code1 c1_in vdd 0 sg13g2_inv_1
xic2 code2 c2_in vdd 0 sg13g2_inv_1

xdut enable code0 code1 code2 ibp ibi ibv ibpsc ibc2c ibdcc ibout vcm vwin_lo vwin_hi vdd vcc 0 bias

* The pump currents feed two idle pump cells, as in the top, because their input capacitance and
* reference leg set how far ibias_p and ibias_i swing when the pass gates switch.
vmp ibp dp 0
xpump_p 0 vdd 0 vdd dp pump_out vdd 0 pump
vmi ibi di 0
xpump_i 0 vdd 0 vdd di pump_out vdd 0 pump
vpump_out pump_out 0 pwl(0 0 {tramp} 0.58)

* consumer diodes
vmv ibv dv 0
xdv dv dv 0 0 sg13_lv_nmos w=4u l=1u ng=1
vmpsc ibpsc dpsc 0
xqpsc dpsc dpsc 0 0 npn13G2 Nx=1
vmc2c ibc2c dc2c 0
xqc2c dc2c dc2c 0 0 npn13G2 Nx=1
vmdcc ibdcc ddcc 0
xqdcc ddcc ddcc 0 0 npn13G2 Nx=1
vmout ibout dout 0
xqout dout dout 0 0 npn13G2 Nx=1

* vcm load, 50 uA pushed in, released, pulled out
cvcm vcm 0 3p
ivcm 0 vcm pwl(0 0 {tl} 0 {tl+1n} 50u {tl+200n} 50u {tl+201n} 0 {tl+400n} 0 {tl+401n} -50u
+ {tl+600n} -50u {tl+601n} 0)

* comparator gate loads on the window references
cwl vwin_lo 0 10f
cwh vwin_hi 0 10f

.option method=trap
.control
set num_threads=1
save all v(xdut.vcm_ref) v(xdut.gp) v(xdut.sp) v(xdut.gi) v(xdut.si)
tran 0.1n 5800n 0 0.2n uic

* settled at code 4, 1.1 us after power-up
meas tran vddv avg v(vdd) from=1100n to=1200n
meas tran vccv avg v(vcc) from=1100n to=1200n
meas tran ip avg i(vmp) from=1100n to=1200n
meas tran ii avg i(vmi) from=1100n to=1200n
meas tran iv avg i(vmv) from=1100n to=1200n
meas tran ipsc avg i(vmpsc) from=1100n to=1200n
meas tran ic2c avg i(vmc2c) from=1100n to=1200n
meas tran idcc avg i(vmdcc) from=1100n to=1200n
meas tran iout avg i(vmout) from=1100n to=1200n
meas tran vcm_v avg v(vcm) from=1100n to=1200n
meas tran vwin_lo_v avg v(vwin_lo) from=1100n to=1200n
meas tran vwin_hi_v avg v(vwin_hi) from=1100n to=1200n
meas tran idd avg i(vvdd) from=1100n to=1200n
meas tran icc avg i(vvcc) from=1100n to=1200n
meas tran diode_p_v avg v(dp) from=1100n to=1200n
meas tran diode_out_v avg v(dout) from=1100n to=1200n
let ip_ua = ip*1e6
let ii_ua = ii*1e6
let iv_ua = iv*1e6
let ipsc_ua = ipsc*1e6
let ic2c_ua = ic2c*1e6
let idcc_ua = idcc*1e6
let iout_ua = iout*1e6
let idd_ua = -idd*1e6
let icc_ua = -icc*1e6
let power_mw = (idd_ua*vddv + icc_ua*vccv)*1e-3
echo "ibias_p_ua = $&ip_ua"
echo "ibias_i_ua = $&ii_ua"
echo "ibias_vtoi_ua = $&iv_ua"
echo "ibias_psc_ua = $&ipsc_ua"
echo "ibias_c2c_ua = $&ic2c_ua"
echo "ibias_dcc_ua = $&idcc_ua"
echo "ibias_out_ua = $&iout_ua"
echo "idd_ua = $&idd_ua"
echo "icc_ua = $&icc_ua"
echo "power_mw = $&power_mw"
set out_final = "$&iout_ua"
set p_final = "$&ip_ua"
set vcm_final = "$&vcm_v"
set lo_final = "$&vwin_lo_v"
set hi_final = "$&vwin_hi_v"

* settling after power-up and after the second enable
* The currents are averaged over pairs of time points, because trap leaves a ringing of
* alternate points of up to 5% on a source current while every node has settled.
let points = length(time)
let tm = time[1,points-1]
let ioutm = (i(vmout)[0,points-2] + i(vmout)[1,points-1])*0.5e6
let ipm = (i(vmp)[0,points-2] + i(vmp)[1,points-1])*0.5e6
let out_late = abs(ioutm - $out_final) gt 0.02*$out_final
let p_late = abs(ipm - $p_final) gt 0.02*$p_final
let vcm_late = abs(v(vcm)[1,points-1] - $vcm_final) gt 5m
let vwin_late = (abs(v(vwin_lo)[1,points-1] - $lo_final) gt 2m) or (abs(v(vwin_hi)[1,points-1] - $hi_final) gt 2m)
let window = tm lt 1100n
let startup_fast_out_ns = vecmax(tm*out_late*window)*1e9
let startup_fast_p_ns = vecmax(tm*p_late*window)*1e9
let startup_fast_vcm_ns = vecmax(tm*vcm_late*window)*1e9
let startup_fast_vwin_ns = vecmax(tm*vwin_late*window)*1e9
echo "startup_fast_out_ns = $&startup_fast_out_ns"
echo "startup_fast_p_ns = $&startup_fast_p_ns"
echo "startup_fast_vcm_ns = $&startup_fast_vcm_ns"
echo "startup_fast_vwin_ns = $&startup_fast_vwin_ns"
let window = (tm gt 4600n) and (tm lt 5700n)
let startup_enable_out_ns = vecmax((tm - 4600n)*out_late*window)*1e9
let startup_enable_p_ns = vecmax((tm - 4600n)*p_late*window)*1e9
let startup_enable_vcm_ns = vecmax((tm - 4600n)*vcm_late*window)*1e9
let startup_enable_vwin_ns = vecmax((tm - 4600n)*vwin_late*window)*1e9
echo "startup_enable_out_ns = $&startup_enable_out_ns"
echo "startup_enable_p_ns = $&startup_enable_p_ns"
echo "startup_enable_vcm_ns = $&startup_enable_vcm_ns"
echo "startup_enable_vwin_ns = $&startup_enable_vwin_ns"
meas tran ip_again avg i(vmp) from=5700n to=5800n
meas tran vwin_lo_again avg v(vwin_lo) from=5700n to=5800n
let enable_again_p_pct = (ip_again*1e6/$p_final - 1)*100
let enable_again_vwin_lo_mv = (vwin_lo_again - $lo_final)*1e3
echo "enable_again_p_pct = $&enable_again_p_pct"
echo "enable_again_vwin_lo_mv = $&enable_again_vwin_lo_mv"

* highest levels on sg13_lv gates, over power-up, the second enable and the whole run
meas tran vcm_ref_powerup max v(xdut.vcm_ref) from=0 to=1100n
meas tran vcm_ref_enable max v(xdut.vcm_ref) from=4600n to=5800n
meas tran vcm_ref_run max v(xdut.vcm_ref)
meas tran vwin_hi_run max v(vwin_hi)
meas tran vcm_run max v(vcm)
echo "vcm_ref_peak_powerup_v = $&vcm_ref_powerup"
echo "vcm_ref_peak_enable_v = $&vcm_ref_enable"
echo "vwin_hi_peak_v = $&vwin_hi_run"
echo "vcm_peak_v = $&vcm_run"
set ref_peak = "$&vcm_ref_run"

* largest voltage across two terminals of the pump current outputs
let outp_v = vecmax(abs(v(ibp) - v(xdut.gp)))
let across = vecmax(abs(v(ibp) - v(xdut.sp)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(ibp) - v(vdd)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(xdut.gp) - v(xdut.sp)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(xdut.gp) - v(vdd)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(xdut.sp) - v(vdd)))
if across > outp_v
  let outp_v = across
end
let outi_v = vecmax(abs(v(ibi) - v(xdut.gi)))
let across = vecmax(abs(v(ibi) - v(xdut.si)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(ibi) - v(vdd)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(xdut.gi) - v(xdut.si)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(xdut.gi) - v(vdd)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(xdut.si) - v(vdd)))
if across > outi_v
  let outi_v = across
end
echo "outp_max_v = $&outp_v"
echo "outi_max_v = $&outi_v"
set outp_fast = "$&outp_v"
set outi_fast = "$&outi_v"

* pump code sweep, the last 50 ns of each 250 ns step
foreach code 0 1 2 3 4 5 6 7
  let stop = 1200n + ($code + 1)*250n
  let start = stop - 50n
  meas tran ipc avg i(vmp) from=$&start to=$&stop
  meas tran iic avg i(vmi) from=$&start to=$&stop
  let ipc_ua = ipc*1e6
  let iic_ua = iic*1e6
  echo "ibias_p_ua_code$code = $&ipc_ua"
  echo "ibias_i_ua_code$code = $&iic_ua"
end

* vcm load, DC figures at the end of each 200 ns step
meas tran vcm_settled_v avg v(vcm) from=3400n to=3450n
meas tran vcm_sink avg v(vcm) from=3630n to=3650n
meas tran vcm_source avg v(vcm) from=4030n to=4050n
meas tran vcm_step_max_v max v(vcm) from=3450n to=3550n
meas tran vcm_step_min_v min v(vcm) from=3650n to=3750n
let vcm_rout_ohm = (vcm_sink - vcm_source)/100u
let vcm_sink_mv = (vcm_sink - vcm_settled_v)*1e3
let vcm_source_mv = (vcm_source - vcm_settled_v)*1e3
let vcm_step_up_mv = (vcm_step_max_v - vcm_settled_v)*1e3
let vcm_step_down_mv = (vcm_step_min_v - vcm_settled_v)*1e3
echo "vcm_rout_ohm = $&vcm_rout_ohm"
echo "vcm_sink_50ua_mv = $&vcm_sink_mv"
echo "vcm_source_50ua_mv = $&vcm_source_mv"
echo "vcm_step_sink_mv = $&vcm_step_up_mv"
echo "vcm_step_release_mv = $&vcm_step_down_mv"

* disabled state, the last 50 ns of 400 ns
meas tran off_ip avg i(vmp) from=4550n to=4600n
meas tran off_iout avg i(vmout) from=4550n to=4600n
meas tran off_vcm avg v(vcm) from=4550n to=4600n
meas tran off_vwin_hi avg v(vwin_hi) from=4550n to=4600n
meas tran off_idd avg i(vvdd) from=4550n to=4600n
meas tran off_icc avg i(vvcc) from=4550n to=4600n
let off_ip_na = off_ip*1e9
let off_iout_na = off_iout*1e9
let off_vcm_mv = off_vcm*1e3
let off_vwin_hi_mv = off_vwin_hi*1e3
let off_idd_ua = -off_idd*1e6
let off_icc_ua = -off_icc*1e6
echo "off_ibias_p_na = $&off_ip_na"
echo "off_ibias_out_na = $&off_iout_na"
echo "off_vcm_mv = $&off_vcm_mv"
echo "off_vwin_hi_mv = $&off_vwin_hi_mv"
echo "off_idd_ua = $&off_idd_ua"
echo "off_icc_ua = $&off_icc_ua"

* slow supply ramp over 20 us, enabled throughout
alterparam tramp=20u
alterparam tc=100u
alterparam tl=100u
alterparam tdis=100u
alterparam ten=101u
reset
tran 10n 22u 0 20n uic
let points = length(time)
let tm = time[1,points-1]
let ioutm = (i(vmout)[0,points-2] + i(vmout)[1,points-1])*0.5e6
let ipm = (i(vmp)[0,points-2] + i(vmp)[1,points-1])*0.5e6
let out_late = abs(ioutm - $out_final) gt 0.02*$out_final
let p_late = abs(ipm - $p_final) gt 0.02*$p_final
let vcm_late = abs(v(vcm)[1,points-1] - $vcm_final) gt 5m
let startup_slow_out_ns = vecmax(tm*out_late)*1e9 - 20000
let startup_slow_p_ns = vecmax(tm*p_late)*1e9 - 20000
let startup_slow_vcm_ns = vecmax(tm*vcm_late)*1e9 - 20000
echo "startup_slow_out_after_ramp_ns = $&startup_slow_out_ns"
echo "startup_slow_p_after_ramp_ns = $&startup_slow_p_ns"
echo "startup_slow_vcm_after_ramp_ns = $&startup_slow_vcm_ns"
meas tran vcm_ref_slow max v(xdut.vcm_ref)
echo "vcm_ref_peak_slow_ramp_v = $&vcm_ref_slow"

* largest voltage across two terminals of the pump current outputs
let outp_v = vecmax(abs(v(ibp) - v(xdut.gp)))
let across = vecmax(abs(v(ibp) - v(xdut.sp)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(ibp) - v(vdd)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(xdut.gp) - v(xdut.sp)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(xdut.gp) - v(vdd)))
if across > outp_v
  let outp_v = across
end
let across = vecmax(abs(v(xdut.sp) - v(vdd)))
if across > outp_v
  let outp_v = across
end
let outi_v = vecmax(abs(v(ibi) - v(xdut.gi)))
let across = vecmax(abs(v(ibi) - v(xdut.si)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(ibi) - v(vdd)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(xdut.gi) - v(xdut.si)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(xdut.gi) - v(vdd)))
if across > outi_v
  let outi_v = across
end
let across = vecmax(abs(v(xdut.si) - v(vdd)))
if across > outi_v
  let outi_v = across
end
echo "outp_slow_ramp_max_v = $&outp_v"
echo "outi_slow_ramp_max_v = $&outi_v"

* the pump outputs' worst over both runs
if $outp_fast > outp_v
  let outp_v = $outp_fast
end
if $outi_fast > outi_v
  let outi_v = $outi_fast
end
let pump_output_max_v = outp_v
if outi_v > outp_v
  let pump_output_max_v = outi_v
end
echo "pump_output_max_v = $&pump_output_max_v"

* the figure of the vcm_ref row
let vcm_ref_peak_v = vcm_ref_slow
if $ref_peak > vcm_ref_slow
  let vcm_ref_peak_v = $ref_peak
end
echo "vcm_ref_peak_v = $&vcm_ref_peak_v"
.endc
.end
