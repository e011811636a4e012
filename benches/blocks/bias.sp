bias block testbench
.param tramp=10n
.param ton=1n
.param code0_level=0
.param code1_level=0
.param code2_level=1
.param vcm_load=0

vvdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vvcc vcc 0 dc {vcc} pwl(0 0 {tramp} {vcc})

* control inputs through kit inverters
ven_in en_in 0 dc 0 pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vc0_in c0_in 0 dc {vdd*(1-code0_level)}
vc1_in c1_in 0 dc {vdd*(1-code1_level)}
vc2_in c2_in 0 dc {vdd*(1-code2_level)}
xien enable en_in vdd 0 sg13g2_inv_1
xic0 code0 c0_in vdd 0 sg13g2_inv_1
xic1 code1 c1_in vdd 0 sg13g2_inv_1
xic2 code2 c2_in vdd 0 sg13g2_inv_1

xdut enable code0 code1 code2 ibp ibi ibv ibpsc ibc2c ibdcc ibout vcm vwin_lo vwin_hi vdd vcc 0 bias

* consumer diodes
vmp ibp dp 0
xdp dp dp 0 0 sg13_lv_nmos w=4u l=1u ng=1
vmi ibi di 0
xdi di di 0 0 sg13_lv_nmos w=2u l=1u ng=1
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

* vcm load and test current
cvcm vcm 0 3p
ivcm 0 vcm dc {vcm_load} ac 1 pwl(0 0 1000n 0 1001n 50u 1100n 50u 1101n 0)

* comparator gate loads on the window references
cwl vwin_lo 0 10f
cwh vwin_hi 0 10f

.option method=trap
.control
set num_threads=1

op
let vddv = v(vdd)
let vccv = v(vcc)
let ip_ua = i(vmp)*1e6
let ii_ua = i(vmi)*1e6
let iv_ua = i(vmv)*1e6
let ipsc_ua = i(vmpsc)*1e6
let ic2c_ua = i(vmc2c)*1e6
let idcc_ua = i(vmdcc)*1e6
let iout_ua = i(vmout)*1e6
let vcm_v = v(vcm)
let vwin_lo_v = v(vwin_lo)
let vwin_hi_v = v(vwin_hi)
let idd_ua = -i(vvdd)*1e6
let icc_ua = -i(vvcc)*1e6
let power_mw = (idd_ua*vddv + icc_ua*vccv)*1e-3
let diode_p_v = v(dp)
let diode_out_v = v(dout)
echo "ibias_p_ua = $&ip_ua"
echo "ibias_i_ua = $&ii_ua"
echo "ibias_vtoi_ua = $&iv_ua"
echo "ibias_psc_ua = $&ipsc_ua"
echo "ibias_c2c_ua = $&ic2c_ua"
echo "ibias_dcc_ua = $&idcc_ua"
echo "ibias_out_ua = $&iout_ua"
echo "vcm_v = $&vcm_v"
echo "vwin_lo_v = $&vwin_lo_v"
echo "vwin_hi_v = $&vwin_hi_v"
echo "idd_ua = $&idd_ua"
echo "icc_ua = $&icc_ua"
echo "power_mw = $&power_mw"
echo "diode_p_v = $&diode_p_v"
echo "diode_out_v = $&diode_out_v"
set out_final = "$&iout_ua"
set p_final = "$&ip_ua"
set vcm_final = "$&vcm_v"
set lo_final = "$&vwin_lo_v"

* pump code sweep
set vddval = $&vddv
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  if bit0 > 0.5
    alter vc0_in dc = 0
  else
    alter vc0_in dc = $vddval
  end
  if bit1 > 0.5
    alter vc1_in dc = 0
  else
    alter vc1_in dc = $vddval
  end
  if bit2 > 0.5
    alter vc2_in dc = 0
  else
    alter vc2_in dc = $vddval
  end
  op
  let ipc = i(vmp)*1e6
  let iic = i(vmi)*1e6
  echo "ibias_p_ua_code$code = $&ipc"
  echo "ibias_i_ua_code$code = $&iic"
end
alter vc0_in dc = $vddval
alter vc1_in dc = $vddval
alter vc2_in dc = 0

* vcm load regulation, 50 uA pushed in and pulled out
alter ivcm dc = 50u
op
let vcm_now = v(vcm)
set vcm_at_sink = "$&vcm_now"
alter ivcm dc = -50u
op
let vcm_at_source = v(vcm)
let vcm_rout_ohm = ($vcm_at_sink - vcm_at_source)/100u
let vcm_sink_mv = ($vcm_at_sink - $vcm_final)*1e3
let vcm_source_mv = (vcm_at_source - $vcm_final)*1e3
echo "vcm_rout_ohm = $&vcm_rout_ohm"
echo "vcm_sink_50ua_mv = $&vcm_sink_mv"
echo "vcm_source_50ua_mv = $&vcm_source_mv"
alter ivcm dc = 0

* vcm output impedance
ac dec 10 1e3 1e9
let zvcm = mag(v(vcm))
meas ac vcm_z_1mhz_ohm find zvcm at=1e6
meas ac vcm_z_10mhz_ohm find zvcm at=1e7
meas ac vcm_z_100mhz_ohm find zvcm at=1e8
meas ac vcm_z_peak_ohm max zvcm

* disabled state
alter ven_in dc = $vddval
op
let off_ip_na = i(vmp)*1e9
let off_iout_na = i(vmout)*1e9
let off_vcm_mv = v(vcm)*1e3
let off_vwin_hi_mv = v(vwin_hi)*1e3
let off_idd_ua = -i(vvdd)*1e6
let off_icc_ua = -i(vvcc)*1e6
echo "off_ibias_p_na = $&off_ip_na"
echo "off_ibias_out_na = $&off_iout_na"
echo "off_vcm_mv = $&off_vcm_mv"
echo "off_vwin_hi_mv = $&off_vwin_hi_mv"
echo "off_idd_ua = $&off_idd_ua"
echo "off_icc_ua = $&off_icc_ua"
alter ven_in dc = 0

* fast supply ramp, then 50 uA pushed into vcm for 100 ns
tran 0.2n 1200n
let out_late = abs(i(vmout)*1e6 - $out_final) gt 0.02*$out_final
let p_late = abs(i(vmp)*1e6 - $p_final) gt 0.02*$p_final
let vcm_late = abs(v(vcm) - $vcm_final) gt 5m
let lo_late = abs(v(vwin_lo) - $lo_final) gt 2m
let window = time lt 1000n
let startup_fast_out_ns = vecmax(time*out_late*window)*1e9
let startup_fast_p_ns = vecmax(time*p_late*window)*1e9
let startup_fast_vcm_ns = vecmax(time*vcm_late*window)*1e9
let startup_fast_vwin_ns = vecmax(time*lo_late*window)*1e9
echo "startup_fast_out_ns = $&startup_fast_out_ns"
echo "startup_fast_p_ns = $&startup_fast_p_ns"
echo "startup_fast_vcm_ns = $&startup_fast_vcm_ns"
echo "startup_fast_vwin_ns = $&startup_fast_vwin_ns"
meas tran vcm_settled_v find v(vcm) at=999n
meas tran vcm_step_max_v max v(vcm) from=1000n to=1100n
meas tran vcm_step_min_v min v(vcm) from=1100n to=1200n
let vcm_step_up_mv = (vcm_step_max_v - vcm_settled_v)*1e3
let vcm_step_down_mv = (vcm_step_min_v - vcm_settled_v)*1e3
echo "vcm_step_sink_mv = $&vcm_step_up_mv"
echo "vcm_step_release_mv = $&vcm_step_down_mv"

* enable at 100 ns with the supplies up, before the vcm load step
alterparam tramp=1n
alterparam ton=100n
reset
tran 0.2n 1200n
let out_late = abs(i(vmout)*1e6 - $out_final) gt 0.02*$out_final
let p_late = abs(i(vmp)*1e6 - $p_final) gt 0.02*$p_final
let vcm_late = abs(v(vcm) - $vcm_final) gt 5m
let lo_late = abs(v(vwin_lo) - $lo_final) gt 2m
let window = time lt 1000n
let startup_enable_out_ns = vecmax(time*out_late*window)*1e9 - 100
let startup_enable_p_ns = vecmax(time*p_late*window)*1e9 - 100
let startup_enable_vcm_ns = vecmax(time*vcm_late*window)*1e9 - 100
let startup_enable_vwin_ns = vecmax(time*lo_late*window)*1e9 - 100
echo "startup_enable_out_ns = $&startup_enable_out_ns"
echo "startup_enable_p_ns = $&startup_enable_p_ns"
echo "startup_enable_vcm_ns = $&startup_enable_vcm_ns"
echo "startup_enable_vwin_ns = $&startup_enable_vwin_ns"

* slow supply ramp over 20 us
alterparam tramp=20u
alterparam ton=1n
reset
tran 10n 22u
let out_late = abs(i(vmout)*1e6 - $out_final) gt 0.02*$out_final
let p_late = abs(i(vmp)*1e6 - $p_final) gt 0.02*$p_final
let vcm_late = abs(v(vcm) - $vcm_final) gt 5m
let startup_slow_out_ns = vecmax(time*out_late)*1e9 - 20000
let startup_slow_p_ns = vecmax(time*p_late)*1e9 - 20000
let startup_slow_vcm_ns = vecmax(time*vcm_late)*1e9 - 20000
echo "startup_slow_out_after_ramp_ns = $&startup_slow_out_ns"
echo "startup_slow_p_after_ramp_ns = $&startup_slow_p_ns"
echo "startup_slow_vcm_after_ramp_ns = $&startup_slow_vcm_ns"
.endc
.end
