pfd and refbuf: widths, dead zone, output skew and hold
.param offset=0 fbshift=1p holdin={vdd}
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

* supplies, one per block for its own current
vref_dd vdd_ref 0 {vdd}
vpfd_dd vdd_pfd 0 {vdd}
vaux_dd vdd_aux 0 {vdd}

* reference through 50 ohm, 100 ps 10-90 edges
vref src_ref 0 pulse(0 {vdd} 1n 125p 125p 3.875n 8n)
rref src_ref ref_in 50
xrefbuf ref_in ref vdd_ref 0 refbuf
cw_ref ref 0 50f
vsense_ref ref ref_pfd 0

* feedback as from the counters' output buffer
vfb src_fb 0 pulse(0 {vdd} {1n+fbshift+offset} 125p 125p 3.875n 8n)
rfb src_fb fb_a 50
xfb1 fb_b fb_a vdd_aux 0 sg13g2_inv_1
xfb2 fb fb_b vdd_aux 0 sg13g2_inv_1
cw_fb fb 0 6f
vsense_fb fb fb_pfd 0

* hold from a DC level through a kit inverter
vhold hold_in 0 {holdin}
xhold hold hold_in vdd_aux 0 sg13g2_inv_1

xdut ref_pfd fb_pfd hold up upb dn dnb vdd_pfd 0 pfd

* two pump cells on each output, plus 30 um of route
cpump_up up 0 12f
cpump_upb upb 0 12f
cpump_dn dn 0 12f
cpump_dnb dnb 0 12f
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

.option method=trap
.control
set num_threads=1

* align the two inputs at the pfd pins
* The fb source stays 1 ps off the reference's edges, because coincident
* breakpoints of the two pulse sources stop the transient with a timestep error.
tran 1p 10.5n 0 2p
meas tran tref0 when v(ref_pfd)=$&vhalf rise=1 td=8.5n
meas tran tfb0 when v(fb_pfd)=$&vhalf rise=1 td=8.5n
let shift = 1e-12 + tref0 - tfb0
alterparam fbshift = $&shift
let shift_ps = shift*1e12
set align = $&shift_ps

set offsets = ( -200e-12 -50e-12 -10e-12 0 10e-12 50e-12 200e-12 )
set k = 1
foreach tag m200 m50 m10 0 p10 p50 p200
  alterparam offset = $offsets[$k]
  reset
  tran 1p 10.5n 0 2p
  meas tran upr when v(up)=$&vhalf rise=1 td=8.5n
  meas tran upf when v(up)=$&vhalf fall=1 td=8.5n
  meas tran dnr when v(dn)=$&vhalf rise=1 td=8.5n
  meas tran dnf when v(dn)=$&vhalf fall=1 td=8.5n
  let upw = (upf - upr)*1e12
  let dnw = (dnf - dnr)*1e12
  echo "up_ps_$tag = $&upw"
  echo "dn_ps_$tag = $&dnw"
  let net = upw - dnw
  if $k = 3
    set netm10 = $&net
  end
  if $k = 5
    set netp10 = $&net
  end
  if $k = 4
    meas tran trefz when v(ref_pfd)=$&vhalf rise=1 td=8.5n
    meas tran tfbz when v(fb_pfd)=$&vhalf rise=1 td=8.5n
    meas tran tsrc when v(ref_in)=$&vhalf rise=1 td=8.5n
    meas tran tsrcf when v(ref_in)=$&vhalf fall=1 td=4n
    meas tran treff when v(ref_pfd)=$&vhalf fall=1 td=4n
    meas tran ubr when v(upb)=$&vhalf fall=1 td=8.5n
    meas tran ubf when v(upb)=$&vhalf rise=1 td=8.5n
    meas tran dbr when v(dnb)=$&vhalf fall=1 td=8.5n
    meas tran dbf when v(dnb)=$&vhalf rise=1 td=8.5n
    meas tran upr90 when v(up)=$&vhigh rise=1 td=8.5n
    meas tran upf90 when v(up)=$&vhigh fall=1 td=8.5n
    meas tran dnr90 when v(dn)=$&vhigh rise=1 td=8.5n
    meas tran dnf90 when v(dn)=$&vhigh fall=1 td=8.5n
    meas tran ref10 when v(ref_pfd)=$&vlow rise=1 td=8.5n
    meas tran ref90 when v(ref_pfd)=$&vhigh rise=1 td=8.5n
    meas tran fb10 when v(fb_pfd)=$&vlow rise=1 td=8.5n
    meas tran fb90 when v(fb_pfd)=$&vhigh rise=1 td=8.5n
    meas tran up10 when v(up)=$&vlow rise=1 td=8.5n
    meas tran up90 when v(up)=$&vhigh rise=1 td=8.5n
    meas tran ipfd avg i(vpfd_dd) from=2n to=10n
    meas tran iref avg i(vref_dd) from=2n to=10n
    let win_ref_a = trefz - 100e-12
    let win_ref_b = trefz + 100e-12
    let win_fb_a = tfbz - 100e-12
    let win_fb_b = tfbz + 100e-12
    let win_in_a = tsrc - 100e-12
    let win_in_b = tsrc + 100e-12
    meas tran qref integ i(vsense_ref) from=$&win_ref_a to=$&win_ref_b
    meas tran qfb integ i(vsense_fb) from=$&win_fb_a to=$&win_fb_b
    meas tran qin integ i(vref) from=$&win_in_a to=$&win_in_b
    let last_rise = upr
    if dnr > upr
      let last_rise = dnr
    end
    let first_fall = upf
    if dnf < upf
      let first_fall = dnf
    end
    let ton = (first_fall - last_rise)*1e12
    let last_rise = upr90
    if dnr90 > upr90
      let last_rise = dnr90
    end
    let first_fall = upf90
    if dnf90 < upf90
      let first_fall = dnf90
    end
    let tfull = (first_fall - last_rise)*1e12
    let skew_r = abs(ubr - upr)*1e12
    let skew_f = abs(ubf - upf)*1e12
    let upb_rise = (ubr - upr)*1e12
    let upb_fall = (ubf - upf)*1e12
    echo "upb_lag_rise_ps = $&upb_rise"
    echo "upb_lag_fall_ps = $&upb_fall"
    let skew_up = skew_r
    if skew_f > skew_r
      let skew_up = skew_f
    end
    let skew_r = abs(dbr - dnr)*1e12
    let skew_f = abs(dbf - dnf)*1e12
    let skew_dn = skew_r
    if skew_f > skew_r
      let skew_dn = skew_f
    end
    let updn_rise = (upr - dnr)*1e12
    let updn_fall = (upf - dnf)*1e12
    let input_skew = (tfbz - trefz)*1e12
    let delay_rise = (trefz - tsrc)*1e12
    let delay_fall = (treff - tsrcf)*1e12
    let ref_edge = (ref90 - ref10)*1e12
    let fb_edge = (fb90 - fb10)*1e12
    let up_edge = (up90 - up10)*1e12
    let idd_pfd = -ipfd*1e6
    let idd_ref = -iref*1e6
    let cin_pfd_ref = qref/$&vhalf/2*1e15
    let cin_pfd_fb = qfb/$&vhalf/2*1e15
    let cin_refbuf = -qin/$&vhalf/2*1e15
    echo "t_on_ps = $&ton"
    echo "t_full_ps = $&tfull"
    echo "skew_up_upb_ps = $&skew_up"
    echo "skew_dn_dnb_ps = $&skew_dn"
    echo "up_dn_skew_ps = $&updn_rise"
    echo "up_dn_fall_skew_ps = $&updn_fall"
    echo "input_skew_ps = $&input_skew"
    echo "refbuf_delay_ps = $&delay_rise"
    echo "refbuf_fall_delay_ps = $&delay_fall"
    let pair_delay = delay_rise - $align
    echo "fb_pair_delay_ps = $&pair_delay"
    echo "ref_edge_ps = $&ref_edge"
    echo "fb_edge_ps = $&fb_edge"
    echo "up_edge_ps = $&up_edge"
    echo "pfd_idd_ua = $&idd_pfd"
    echo "refbuf_idd_ua = $&idd_ref"
    echo "pfd_cin_ref_ff = $&cin_pfd_ref"
    echo "pfd_cin_fb_ff = $&cin_pfd_fb"
    echo "refbuf_cin_ff = $&cin_refbuf"
  end
  let next = $k + 1
  set k = $&next
end
let linearity = ($netp10 - ($netm10))/20
echo "net_ps_m10 = $netm10"
echo "net_ps_p10 = $netp10"
echo "linearity = $&linearity"

* hold asserted with both clocks running
alterparam offset = 0
alterparam holdin = 0
reset
tran 1p 10.5n 0 2p
meas tran upmax max v(up) from=2n to=10.5n
meas tran dnmax max v(dn) from=2n to=10.5n
meas tran ubmin min v(upb) from=2n to=10.5n
meas tran dbmin min v(dnb) from=2n to=10.5n
let hold_ok = 0
if upmax < vlow
  if dnmax < vlow
    if ubmin > vhigh
      if dbmin > vhigh
        let hold_ok = 1
      end
    end
  end
end
echo "hold_ok = $&hold_ok"
.endc
.end
