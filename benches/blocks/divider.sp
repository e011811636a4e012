divider chain: prescaler, cml2cmos, counters and fbdiv4 from a CML clock at the ring's levels
.param per=250p bp0=0 bp1=0 bs0=0 bs1=0 enable=1 ring_run=1 vhigh=1.5 vlow=1.2 sharp=0.01
.func up(t0) {0.5*(1+tanh((time-t0)/10p))}

* Starting
* Every transient starts from zero with all sources ramped over 3 ns and runs with uic, so the
* bias start-up runs as on silicon. The first transient (ring_run=1) powers up the bias block, vtoi
* and the ring alone, and the stand-in below takes its high and low levels and its 10 to 90% time
* from o2 in the band nearest 4 GHz. Every later transient (ring_run=0) powers the divider alone.
* A stand-in is kept because the counts need exact input frequencies, 5.1 GHz among them,
* which the ring does not reach at ss.

* ring at this corner
vdd_ring vdd_ring 0 pwl(0 0 3n {vdd*ring_run})
vcc_ring vcc_ring 0 pwl(0 0 3n {vcc*ring_run})
ven_ring den_ring 0 pwl(0 0 3n {vdd*ring_run})
xien_ring_a een_ring den_ring vdd_ring 0 sg13g2_inv_1
xien_ring_b en_ring een_ring vdd_ring 0 sg13g2_inv_1
xbias en_ring 0 0 0 rb_p rb_i rb_vtoi rb_psc rb_c2c rb_dcc rb_out r_vcm r_vwin_lo r_vwin_hi
+ vdd_ring vcc_ring 0 bias
xrbp rb_p rb_p 0 0 sg13_lv_nmos w=10u l=1u ng=2
xrbi rb_i rb_i 0 0 sg13_lv_nmos w=10u l=1u ng=2
xrbc rb_c2c rb_c2c 0 0 npn13G2 Nx=1
xrbd rb_dcc rb_dcc 0 0 npn13G2 Nx=1
xrbo rb_out rb_out 0 0 npn13G2 Nx=1

* bands 0 to 7 from 100 ns, 3 ns each, vi and vp at vcm
* At ss the bias start-up was still on at 60 ns, so the first band window opens at 101 ns.
bband0 r_d0 0 v = (up(103n)-up(106n)+up(109n)-up(112n)+up(115n)-up(118n)+up(121n))*{vdd*ring_run}
bband1 r_d1 0 v = (up(106n)-up(112n)+up(118n))*{vdd*ring_run}
bband2 r_d2 0 v = up(112n)*{vdd*ring_run}
xib0a r_e0 r_d0 vdd_ring 0 sg13g2_inv_1
xib0b r_band0 r_e0 vdd_ring 0 sg13g2_inv_1
xib1a r_e1 r_d1 vdd_ring 0 sg13g2_inv_1
xib1b r_band1 r_e1 vdd_ring 0 sg13g2_inv_1
xib2a r_e2 r_d2 vdd_ring 0 sg13g2_inv_1
xib2b r_band2 r_e2 vdd_ring 0 sg13g2_inv_1
xvtoi r_vcm r_vcm r_vcm rb_vtoi r_ictl vdd_ring vcc_ring 0 vtoi
xring r_ictl r_band0 r_band1 r_band2 r_o1p r_o1n r_o2p r_o2n vdd_ring vcc_ring 0 ring

* ring loads: the dcc input on o1, a prescaler on o2
cr_o1p r_o1p 0 30f
cr_o1n r_o1n 0 30f
xrpsc r_o2p r_o2n 0 rb_psc r_psc_p r_psc_n vdd_ring vcc_ring 0 prescaler
cr_psc_p r_psc_p 0 20f
cr_psc_n r_psc_n 0 20f

* supplies, one source per block for its current
vcc_psc vcc_psc 0 pwl(0 0 3n {vcc*(1-ring_run)})
vcc_c2c vcc_c2c 0 pwl(0 0 3n {vcc*(1-ring_run)})
vdd_psc vdd_psc 0 pwl(0 0 3n {vdd*(1-ring_run)})
vdd_c2c vdd_c2c 0 pwl(0 0 3n {vdd*(1-ring_run)})
vdd_cnt vdd_cnt 0 pwl(0 0 3n {vdd*(1-ring_run)})
vdd_div vdd_div 0 pwl(0 0 3n {vdd*(1-ring_run)})
vdd_drv vdd_drv 0 pwl(0 0 3n {vdd*(1-ring_run)})
vhalf half 0 pwl(0 0 3n {vdd/2})
.csparam vdd_level={vdd}

* bias references, off while the bias block is disabled
ipsc vcc_psc ibias_psc pwl(0 0 3n {100u*enable*(1-ring_run)})
ic2c vcc_c2c ibias_c2c pwl(0 0 3n {100u*enable*(1-ring_run)})

* ring stand-in, 50 ohm a side
* The wave is tanh(sharp*sin) between the ring's levels, with sharp set per case for the ring's
* 10 to 90% time, because a pulse with the ring's edges stopped ngspice with a time step too
* small in the prescaler's xqta at ss and -40 C. Both sides rise with the supplies and toggle
* from 3.5 ns. A disabled ring has no tail current, so both taps rest at the high level then.
bsp srcp 0 v = min(time/3n, 1)*{(vhigh-enable*(vhigh-vlow)/2)*(1-ring_run)}
+ + up(3.5n)*{enable*(vhigh-vlow)/2*(1-ring_run)}*tanh({sharp}*sin(6.2831853*(time-3.5n)/{per}))/tanh({sharp})
bsn srcn 0 v = min(time/3n, 1)*{(vhigh-enable*(vhigh-vlow)/2)*(1-ring_run)}
+ - up(3.5n)*{enable*(vhigh-vlow)/2*(1-ring_run)}*tanh({sharp}*sin(6.2831853*(time-3.5n)/{per}))/tanh({sharp})
rsp srcp inp_s 50
rsn srcn inn_s 50
vip inp_s inp 0
vin inn_s inn 0

* codes through kit inverters, levels set per case
vp0 p0_b 0 pwl(0 0 3n {vdd*(1-bp0)*(1-ring_run)})
vp1 p1_b 0 pwl(0 0 3n {vdd*(1-bp1)*(1-ring_run)})
vs0 s0_b 0 pwl(0 0 3n {vdd*(1-bs0)*(1-ring_run)})
vs1 s1_b 0 pwl(0 0 3n {vdd*(1-bs1)*(1-ring_run)})
xip0 p0 p0_b vdd_drv 0 sg13g2_inv_1
xip1 p1 p1_b vdd_drv 0 sg13g2_inv_1
xis0 s0 s0_b vdd_drv 0 sg13g2_inv_1
xis1 s1 s1_b vdd_drv 0 sg13g2_inv_1

* divider
xpsc inp inn mc ibias_psc outp outn vdd_psc vcc_psc 0 prescaler
xc2c outp outn ibias_c2c clk vdd_c2c vcc_c2c 0 cml2cmos
xcnt clk p0 p1 s0 s1 fb mc vdd_cnt 0 counters
xdiv fb fb4 vdd_div 0 fbdiv4

* pfd fb input with its route, and the synchroniser flop with its route
cpfd fb 0 10f
csync fb4 0 20f

.option method=trap
.save v(inp) v(inn) v(outp) v(outn) v(clk) v(mc) v(fb) v(fb4) v(half) v(r_o2p) v(r_o2n)
+ i(vcc_psc) i(vcc_c2c) i(vdd_psc) i(vdd_c2c) i(vdd_cnt) i(vdd_div) i(vip)
+ v(vdd_c2c) v(xc2c.amp) v(xc2c.ampb) v(xc2c.cs) v(xc2c.d1) v(xc2c.en) v(xc2c.enb) v(xc2c.ln)
+ v(xc2c.lp) v(xc2c.nb) v(xc2c.pb) v(xc2c.pd) v(xc2c.pdr) @n.xc2c.xmnt.nsg13_lv_nmos[ids]

.control
set num_threads=1

* ring levels
let ring_high_v = 0
let ring_low_v = 0
let ring_rise = 0
tran 5p 124n 0 5p uic
let od = v(r_o2p) - v(r_o2n)
let best = 1e12
let fring = 0
let bandring = -1
let k = 0
while k < 8
  let ws = 101n + 3n*k
  let we = ws + 2n
  let ta = -1
  let tb = -1
  meas tran ta when od=0 rise=1 from=$&ws
  meas tran tb when od=0 rise=4 from=$&ws
  let fk = 3/(tb - ta)
  if tb > we
    let fk = 0
  end
  if abs(fk - 4e9) < best
    let best = abs(fk - 4e9)
    let fring = fk
    let bandring = k
    let ring_start = ws
    let ring_stop = we
  end
  let k = k + 1
end
meas tran o2_high max v(r_o2p) from=$&ring_start to=$&ring_stop
meas tran o2_low min v(r_o2p) from=$&ring_start to=$&ring_stop
let l10 = o2_low + 0.1*(o2_high - o2_low)
let l90 = o2_low + 0.9*(o2_high - o2_low)
meas tran t10 when v(r_o2p)=$&l10 rise=1 from=$&ring_start
meas tran t90 when v(r_o2p)=$&l90 rise=1 from=t10
let ring_high_v = o2_high
let ring_low_v = o2_low
let ring_rise = t90 - t10
let fring_ghz = fring/1e9
let rise_ps = ring_rise*1e12
echo "ring_band = $&bandring"
echo "ring_ghz = $&fring_ghz"
echo "ring_high_v = $&ring_high_v"
echo "ring_low_v = $&ring_low_v"
echo "ring_rise_ps = $&rise_ps"
alterparam ring_run = 0
alterparam vhigh = $&ring_high_v
alterparam vlow = $&ring_low_v

* the ring run's plot holds nothing the cases need
setplot const

* cases: P, S, their code bits, the input frequency and enable
* The last case has the bias disabled.
compose pcase values 6 6 7 7 7 7 8 6 8 8
compose scase values 2 3 0 1 2 3 0 2 0 0
compose p0case values 0 0 1 1 1 1 0 0 0 0
compose p1case values 0 0 0 0 0 0 1 0 1 1
compose s0case values 0 1 0 1 0 1 0 0 0 0
compose s1case values 1 1 0 0 1 1 0 1 0 0
compose fcase values 4e9 4e9 4e9 4e9 4e9 4e9 4e9 5.1e9 5.1e9 4e9
compose encase values 1 1 1 1 1 1 1 1 1 0

* terminal pairs of every sg13_lv device in cml2cmos, the kit inverters included
set stress_one = ( xc2c.amp xc2c.amp xc2c.amp xc2c.amp xc2c.amp xc2c.amp xc2c.ampb xc2c.ampb clk xc2c.cs xc2c.cs xc2c.cs xc2c.cs xc2c.d1 xc2c.d1 xc2c.en xc2c.en xc2c.en xc2c.enb xc2c.enb xc2c.ln xc2c.lp xc2c.nb xc2c.nb xc2c.pb xc2c.pdr )
set stress_two = ( xc2c.ampb xc2c.cs xc2c.d1 xc2c.ln xc2c.pd vdd_c2c clk vdd_c2c vdd_c2c xc2c.d1 xc2c.ln xc2c.lp xc2c.nb xc2c.lp vdd_c2c xc2c.enb xc2c.pdr vdd_c2c xc2c.nb vdd_c2c xc2c.pd xc2c.pd xc2c.pb vdd_c2c vdd_c2c vdd_c2c )
set stress_grounded = ( xc2c.amp xc2c.ampb clk xc2c.cs xc2c.d1 xc2c.en xc2c.enb xc2c.ln xc2c.lp xc2c.nb xc2c.pd xc2c.pdr vdd_c2c )
let stress_on = 0
let stress_off = 0
let icc_off_ua = 0
let idd_off_ua = 0
let tail_ua = 0
let tail_mean_ua = 0
let tail_drain = 0
let fold = 0
let lp_mean = 0
let worst = 0
let mc_after = 100
let mc_before = 100
let mc_after_ps = 0
let mc_before_ps = 0
let icc_psc_ua = 0
let icc_c2c_ua = 0
let idd_psc_ua = 0
let idd_c2c_ua = 0
let idd_cnt_ua = 0
let idd_div_ua = 0
let k = 0
while k < length(pcase)
  let nk = 4*pcase[k] + scase[k]
  let nint = floor(nk + 0.5)
  let fk = fcase[k]
  let perk = 1/fk
  let b = p0case[k]
  alterparam bp0 = $&b
  let b = p1case[k]
  alterparam bp1 = $&b
  let b = s0case[k]
  alterparam bs0 = $&b
  let b = s1case[k]
  alterparam bs1 = $&b
  let b = encase[k]
  alterparam enable = $&b
  alterparam per = $&perk

  * sharpness for the ring's 10 to 90% time at this frequency
  * Half that time is the phase from the zero crossing to 80% of the half swing, reached by
  * bisection. A sine is the slowest wave the family holds.
  let target = pi*fk*ring_rise
  let sharp = 0.01
  if target < 0.92
    let lower = 0.01
    let upper = 100
    let theta = vector(2001)*pi/4000
    let n = 0
    while n < 40
      let sharp = (lower + upper)/2
      let wave = tanh(sharp*sin(theta))/tanh(sharp)
      let reach = mean(wave lt 0.8)*pi/2
      if reach > target
        let lower = sharp
      else
        let upper = sharp
      end
      let n = n + 1
    end
  end
  alterparam sharp = $&sharp
  reset
  let tstep = perk/50
  let tstop = (6*nk + 8)*perk + 6n
  if encase[k] < 0.5
    let tstop = 20n
  end
  tran $&tstep $&tstop uic

  * largest voltage across two terminals, supply ramp included
  let stress = 0
  set j = 1
  foreach node $stress_one
    let pair = vecmax(abs(v($node) - v($stress_two[$j])))
    if pair > stress
      let stress = pair
    end
    let next = $j + 1
    set j = $&next
  end
  foreach node $stress_grounded
    let pair = vecmax(abs(v($node)))
    if pair > stress
      let stress = pair
    end
  end

  if encase[k] < 0.5
    let stress_off = stress
    meas tran icc_off avg i(vcc_c2c) from=10n to=20n
    meas tran idd_off avg i(vdd_c2c) from=10n to=20n
    let icc_off_ua = -icc_off*1e6
    let idd_off_ua = -idd_off*1e6
    let k = k + 1
    continue
  end
  if stress > stress_on
    let stress_on = stress
  end

  * fb periods 3 to 5, counted in input cycles
  * The first two fb edges are skipped, since power-up can leave a spurious edge and a stale
  * swallow count behind.
  let tfb2 = -1
  let tfb3 = -1
  let tfb4 = -1
  let tfb5 = -1
  meas tran tfb2 when v(fb)=v(half) rise=3
  meas tran tfb3 when v(fb)=v(half) rise=4
  meas tran tfb4 when v(fb)=v(half) rise=5
  meas tran tfb5 when v(fb)=v(half) rise=6
  let c1 = (tfb3 - tfb2)*fk
  let c2 = (tfb4 - tfb3)*fk
  let c3 = (tfb5 - tfb4)*fk
  let count = c1
  if abs(c2 - nk) > abs(count - nk)
    let count = c2
  end
  if abs(c3 - nk) > abs(count - nk)
    let count = c3
  end
  if tfb2 < 0 or tfb3 < 0 or tfb4 < 0 or tfb5 < 0
    let count = 0
  end
  if abs(count - nk) > worst
    let worst = abs(count - nk)
  end
  if fk < 4.5e9
    echo "count_n$&nint = $&count"
  end
  if fk > 4.5e9 and nint = 26
    echo "count_n26_5g1 = $&count"
  end
  if fk > 4.5e9 and nint = 32
    echo "count_n32_5g1 = $&count"
  end

  * first fb edge, to tell a late start from a lost edge
  let tfb0 = -1
  meas tran tfb0 when v(fb)=v(half) rise=1
  let first_ns = tfb0*1e9
  if fk < 4.5e9 and nint = 32
    echo "fb_first_ns_n32 = $&first_ns"
  end
  if fk > 4.5e9 and nint = 32
    echo "fb_first_ns_n32_5g1 = $&first_ns"
  end

  * fb delay from the input edge that ends the count
  let tout = -1
  let tin = -1
  meas tran tout when v(outp)=v(outn) rise=last to=tfb4
  meas tran tin when v(inp)=v(inn) rise=last to=tout
  let delay_ps = (tfb4 - tin)*1e12
  if fk < 4.5e9
    echo "fb_delay_ps_n$&nint = $&delay_ps"
  end

  * mc edges against the sampling edges before and after them
  if scase[k] > 0.5
    let tmcr = -1
    let tmcf = -1
    meas tran tmcr when v(mc)=v(half) rise=3
    meas tran tmcf when v(mc)=v(half) fall=3
    let toutr = -1
    let toutf = -1
    let tinr = -1
    let tinf = -1
    meas tran toutr when v(outp)=v(outn) rise=last to=tmcr
    meas tran toutf when v(outp)=v(outn) rise=last to=tmcf
    meas tran tinr when v(inp)=v(inn) rise=last to=toutr
    meas tran tinf when v(inp)=v(inn) rise=last to=toutf
    let toutr2 = -1
    let toutf2 = -1
    let tinr2 = -1
    let tinf2 = -1
    meas tran toutr2 when v(outp)=v(outn) rise=1 from=tmcr
    meas tran toutf2 when v(outp)=v(outn) rise=1 from=tmcf
    meas tran tinr2 when v(inp)=v(inn) rise=last to=toutr2
    meas tran tinf2 when v(inp)=v(inn) rise=last to=toutf2
    let after = tmcr - tinr
    if tmcf - tinf < after
      let after = tmcf - tinf
    end
    let before = tinr2 - tmcr
    if tinf2 - tmcf < before
      let before = tinf2 - tmcf
    end
    if after*fk < mc_after
      let mc_after = after*fk
      let mc_after_ps = after*1e12
    end
    if before*fk < mc_before
      let mc_before = before*fk
      let mc_before_ps = before*1e12
    end
  end

  * supply currents and the converter's tail at N = 32 and 4 GHz
  * The tail is read while lp is above ln, when the pair steers it into the mirror. In the other
  * half the pair pulls amp to vss and leaves the tail in triode.
  if nint = 32 and fk < 4.5e9
    meas tran icc_psc avg i(vcc_psc) from=tfb2 to=tfb5
    meas tran icc_c2c avg i(vcc_c2c) from=tfb2 to=tfb5
    meas tran idd_psc avg i(vdd_psc) from=tfb2 to=tfb5
    meas tran idd_c2c avg i(vdd_c2c) from=tfb2 to=tfb5
    meas tran idd_cnt avg i(vdd_cnt) from=tfb2 to=tfb5
    meas tran idd_div avg i(vdd_div) from=tfb2 to=tfb5
    let steer = v(xc2c.lp) gt v(xc2c.ln)
    let steer_ids = steer*@n.xc2c.xmnt.nsg13_lv_nmos[ids]
    let steer_cs = steer*v(xc2c.cs)
    meas tran steer_share avg steer from=tfb2 to=tfb5
    meas tran steer_tail avg steer_ids from=tfb2 to=tfb5
    meas tran steer_drain avg steer_cs from=tfb2 to=tfb5
    meas tran tail_mean avg @n.xc2c.xmnt.nsg13_lv_nmos[ids] from=tfb2 to=tfb5
    meas tran fold_avg avg v(xc2c.pb) from=tfb2 to=tfb5
    meas tran lp_avg avg v(xc2c.lp) from=tfb2 to=tfb5
    let tail_ua = steer_tail/steer_share*1e6
    let tail_drain = steer_drain/steer_share
    let tail_mean_ua = tail_mean*1e6
    let fold = fold_avg
    let lp_mean = lp_avg
    let icc_psc_ua = -icc_psc*1e6
    let icc_c2c_ua = -icc_c2c*1e6
    let idd_psc_ua = -idd_psc*1e6
    let idd_c2c_ua = -idd_c2c*1e6
    let idd_cnt_ua = -idd_cnt*1e6
    let idd_div_ua = -idd_div*1e6
  end
  let k = k + 1
end

echo "count_error = $&worst"
echo "lv_stress_enabled_v = $&stress_on"
echo "lv_stress_disabled_v = $&stress_off"
echo "tail_cml2cmos_ua = $&tail_ua"
echo "tail_mean_cml2cmos_ua = $&tail_mean_ua"
echo "tail_drain_cml2cmos_v = $&tail_drain"
echo "fold_bias_cml2cmos_v = $&fold"
echo "lp_mean_cml2cmos_v = $&lp_mean"
echo "icc_cml2cmos_disabled_ua = $&icc_off_ua"
echo "idd_cml2cmos_disabled_ua = $&idd_off_ua"
echo "mc_after_cycles = $&mc_after"
echo "mc_before_cycles = $&mc_before"
echo "mc_after_ps = $&mc_after_ps"
echo "mc_before_ps = $&mc_before_ps"
echo "icc_prescaler_ua = $&icc_psc_ua"
echo "icc_cml2cmos_ua = $&icc_c2c_ua"
echo "idd_prescaler_ua = $&idd_psc_ua"
echo "idd_cml2cmos_ua = $&idd_c2c_ua"
echo "idd_counters_ua = $&idd_cnt_ua"
echo "idd_fbdiv4_ua = $&idd_div_ua"

.endc
.end
