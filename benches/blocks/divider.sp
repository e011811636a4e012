divider chain: prescaler, cml2cmos, counters and fbdiv4 from a CML clock
.param per=250p bp0=0 bp1=0 bs0=0 bs1=0

* supplies, one source per block for its current
* Transients start from zero with the supplies and bias ramped over 0.5 ns, because the DC
* operating point of the whole chain does not converge reliably.
vcc_psc vcc_psc 0 dc {vcc} pwl(0 0 0.5n {vcc})
vcc_c2c vcc_c2c 0 dc {vcc} pwl(0 0 0.5n {vcc})
vcc_src vcc_src 0 dc {vcc} pwl(0 0 0.5n {vcc})
vdd_psc vdd_psc 0 dc {vdd} pwl(0 0 0.5n {vdd})
vdd_c2c vdd_c2c 0 dc {vdd} pwl(0 0 0.5n {vdd})
vdd_cnt vdd_cnt 0 dc {vdd} pwl(0 0 0.5n {vdd})
vdd_div vdd_div 0 dc {vdd} pwl(0 0 0.5n {vdd})
vdd_drv vdd_drv 0 dc {vdd} pwl(0 0 0.5n {vdd})
vhalf half 0 {vdd/2}

* bias references
ipsc vcc_psc ibias_psc dc 100u pwl(0 0 0.5n 100u)
ic2c vcc_c2c ibias_c2c dc 100u pwl(0 0 0.5n 100u)

* ring stand-in: o2 levels one Vbe under a plain CML level (1.7 and 1.4 V at tt),
* 30 ps edges, 50 ohm per side
vsp srcp vcc_src pulse(-1.1 -0.8 0.7n 30p 30p {per/2-30p} {per})
vsn srcn vcc_src pulse(-0.8 -1.1 0.7n 30p 30p {per/2-30p} {per})
rsp srcp inp_s 50
rsn srcn inn_s 50
vip inp_s inp 0
vin inn_s inn 0

* codes through kit inverters, levels set per case
vp0 p0_b 0 {vdd*(1-bp0)}
vp1 p1_b 0 {vdd*(1-bp1)}
vs0 s0_b 0 {vdd*(1-bs0)}
vs1 s1_b 0 {vdd*(1-bs1)}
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
.save v(inp) v(inn) v(outp) v(outn) v(clk) v(mc) v(fb) v(fb4) v(half)
+ i(vcc_psc) i(vcc_c2c) i(vdd_psc) i(vdd_c2c) i(vdd_cnt) i(vdd_div) i(vip)

.control
set num_threads=1

* cases: P, S, their code bits and the input frequency
compose pcase values 6 6 7 7 7 7 8 6 8
compose scase values 2 3 0 1 2 3 0 2 0
compose p0case values 0 0 1 1 1 1 0 0 0
compose p1case values 0 0 0 0 0 0 1 0 1
compose s0case values 0 1 0 1 0 1 0 0 0
compose s1case values 1 1 0 0 1 1 0 1 0
compose fcase values 4e9 4e9 4e9 4e9 4e9 4e9 4e9 5.1e9 5.1e9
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
  alterparam per = $&perk
  reset
  let tstep = perk/50
  let tstop = (6*nk + 8)*perk + 1n
  tran $&tstep $&tstop uic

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

  * supply currents at N = 32 and 4 GHz
  if nint = 32 and fk < 4.5e9
    meas tran icc_psc avg i(vcc_psc) from=tfb2 to=tfb5
    meas tran icc_c2c avg i(vcc_c2c) from=tfb2 to=tfb5
    meas tran idd_psc avg i(vdd_psc) from=tfb2 to=tfb5
    meas tran idd_c2c avg i(vdd_c2c) from=tfb2 to=tfb5
    meas tran idd_cnt avg i(vdd_cnt) from=tfb2 to=tfb5
    meas tran idd_div avg i(vdd_div) from=tfb2 to=tfb5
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
