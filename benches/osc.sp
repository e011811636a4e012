oscillator: bias, vtoi and ring with the prescaler and dcc as its loads

* schedule
* One transient walks the ring through every band and control level. Only the first point waits
* out the start-up drift (self-heating settles with a time constant near 5 ns). Later points wait
* tband after a band switch, tvi after a step of vi, which the converter's mirror follows with a
* time constant near 1.4 ns, and tstep after a step of vp or vcc.
* Each window holds a multiple of four cycles, because the prescaler's divide-by-4 load makes
* every fourth period about 700 ppm longer. Codes and levels change through smooth 20 ps steps
* rather than PWL corners, because ngspice stopped on a PWL breakpoint at tt (timestep too small
* in the prescaler's tail device). The 5 ps step keeps 50 steps a cycle up to 4 GHz and reads
* 0.1% low at 5.6 GHz against a 3 ps step.
.param tstart=22n tvi=9n tstep=6n tband=1n twin=1.9n tlong=3n
.func up(t0) {0.5*(1+tanh((time-t0)/10p))}
.param p1=0
.param p2={p1+tstart+twin}
.param p3={p2+tband+twin}
.param p4={p3+tband+twin}
.param p5={p4+tband+twin}
.param p6={p5+tband+twin}
.param p7={p6+tband+twin}
.param p8={p7+tband+twin}
.param p9={p8+tband+twin}
.param p10={p9+tvi+twin}
.param p11={p10+tband+twin}
.param p12={p11+tband+twin}
.param p13={p12+tband+twin}
.param p14={p13+tband+twin}
.param p15={p14+tband+twin}
.param p16={p15+tband+twin}
.param p17={p16+tband+twin}
.param p18={p17+tvi+twin}
.param p19={p18+tband+twin}
.param p20={p19+tband+twin}
.param p21={p20+tband+twin}
.param p22={p21+tband+twin}
.param p23={p22+tband+twin}
.param p24={p23+tband+twin}
.param p25={p24+tband+twin}
.param p26={p25+tstep+twin}
.param p27={p26+tband+twin}
.param p28={p27+tband+twin}
.param p29={p28+tstep+tlong}
.param pend={p29+tstep+tlong}
.csparam tstart={tstart}
.csparam tvi={tvi}
.csparam tstep={tstep}
.csparam tband={tband}
.csparam twin={twin}
.csparam tlong={tlong}
.csparam pend={pend}

* supplies, one per block, the vcc rail stepped by +25 and -25 mV at the end
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
bvccb vccb 0 v = {vcc}+25m*up(p28)-50m*up(p29)
bvccv vccv 0 v = {vcc}+25m*up(p28)-50m*up(p29)
bvccr vccr 0 v = {vcc}+25m*up(p28)-50m*up(p29)
vddp vddp 0 {vdd}
bvccp vccp 0 v = {vcc}+25m*up(p28)-50m*up(p29)
vddd vddd 0 {vdd}
bvccd vccd 0 v = {vcc}+25m*up(p28)-50m*up(p29)

* control levels through two inverters
venable den 0 {vdd}
xien1 een den vddl 0 sg13g2_inv_1
xien2 enable een vddl 0 sg13g2_inv_1
vpc0 dpc0 0 0
vpc1 dpc1 0 0
vpc2 dpc2 0 {vdd}
xipc0a epc0 dpc0 vddl 0 sg13g2_inv_1
xipc0b pump_code0 epc0 vddl 0 sg13g2_inv_1
xipc1a epc1 dpc1 vddl 0 sg13g2_inv_1
xipc1b pump_code1 epc1 vddl 0 sg13g2_inv_1
xipc2a epc2 dpc2 vddl 0 sg13g2_inv_1
xipc2b pump_code2 epc2 vddl 0 sg13g2_inv_1

* band code: 3 2 1 0 | vi 0.35: 0 to 7 | vi 0.80: 7 to 0 | vi 0.58: 4 to 7 | vp step: 7 3 0 | vcc steps: 3 3
* band code: vi 0.35, 0 to 7 | vi 0.80, 7 to 0 | vi 0.58, 0 to 7 | vp step, 7 3 0 | vcc steps, 3 3
bband0 d0 0 v = {vdd}*(up(p2)-up(p3)+up(p4)-up(p5)+up(p6)-up(p7)+up(p8)-up(p10)+up(p11)-up(p12)
+ +up(p13)-up(p14)+up(p15)-up(p16)+up(p18)-up(p19)+up(p20)-up(p21)+up(p22)-up(p23)+up(p24)
+ -up(p27)+up(p28))
bband1 d1 0 v = {vdd}*(up(p3)-up(p5)+up(p7)-up(p11)+up(p13)-up(p15)+up(p19)-up(p21)+up(p23)
+ -up(p27)+up(p28))
bband2 d2 0 v = {vdd}*(up(p5)-up(p13)+up(p21)-up(p26))
xi0a e0 d0 vddl 0 sg13g2_inv_1
xi0b band0 e0 vddl 0 sg13g2_inv_1
xi1a e1 d1 vddl 0 sg13g2_inv_1
xi1b band1 e1 vddl 0 sg13g2_inv_1
xi2a e2 d2 vddl 0 sg13g2_inv_1
xi2b band2 e2 vddl 0 sg13g2_inv_1
vmc dmc 0 0
ximca emc dmc vddl 0 sg13g2_inv_1
ximcb mc emc vddl 0 sg13g2_inv_1
vcode dcode 0 0
vcode5 dcode5 0 {vdd}
xic0a ec0 dcode vddl 0 sg13g2_inv_1
xic0b code0 ec0 vddl 0 sg13g2_inv_1
xic1a ec1 dcode vddl 0 sg13g2_inv_1
xic1b code1 ec1 vddl 0 sg13g2_inv_1
xic2a ec2 dcode vddl 0 sg13g2_inv_1
xic2b code2 ec2 vddl 0 sg13g2_inv_1
xic3a ec3 dcode vddl 0 sg13g2_inv_1
xic3b code3 ec3 vddl 0 sg13g2_inv_1
xic4a ec4 dcode vddl 0 sg13g2_inv_1
xic4b code4 ec4 vddl 0 sg13g2_inv_1
xic5a ec5 dcode5 vddl 0 sg13g2_inv_1
xic5b code5 ec5 vddl 0 sg13g2_inv_1
xicka eck dcode vddl 0 sg13g2_inv_1
xickb cmp_clk eck vddl 0 sg13g2_inv_1

xbias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc ibias_c2c
+ ibias_dcc ibias_out vcm vwin_lo vwin_hi vddb vccb 0 bias

* bias outputs of blocks not in this bench, each into its consumer's diode
xmtp ibias_p ibias_p 0 0 sg13_lv_nmos w=10u l=1u ng=2
xmti ibias_i ibias_i 0 0 sg13_lv_nmos w=10u l=1u ng=2
xqtc ibias_c2c ibias_c2c 0 0 npn13G2 Nx=1
xqto ibias_out ibias_out 0 0 npn13G2 Nx=1

* filter voltages
bvi vi 0 v = 0.35+0.45*up(p9)-0.22*up(p17)
bvp vp vcm v = -0.1*up(p25)+0.1*up(p28)

xvtoi vi vp vcm ibias_vtoi ictl vddl vccv 0 vtoi
vmeas ictl ictlr 0
xring ictlr band0 band1 band2 o1p o1n o2p o2n vddl vccr 0 ring

* ring taps, 40 um of wire each
cw_o1p o1p 0 8f
cw_o1n o1n 0 8f
cw_o2p o2p 0 8f
cw_o2n o2n 0 8f

* ring loads
xpsc o2p o2n mc ibias_psc psc_p psc_n vddp vccp 0 prescaler
xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc cmp_clk dcc_p dcc_n senp senn cmp
+ vddd vccd 0 dcc

* their outputs
cl_psc_p psc_p 0 20f
cl_psc_n psc_n 0 20f
cl_dcc_p dcc_p 0 80f
cl_dcc_n dcc_n 0 80f
cl_cmp cmp 0 5f

* start-up kick
* 1 mA into o2n until 0.1 ns holds the ring off balance at the operating point, so the
* prescaler's clock pairs are fully switched and its latch loop has one DC solution. With
* balanced clocks ngspice found no operating point at ss and ff. It also starts the ring.
ikick 0 o2n pulse(1m 0 0.1n 20p 20p 1 2)
.option method=trap

.control
set num_threads=1
tran 5p $&pend 0 5p

* one window a point, in schedule order
compose kind values 0 1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 3 1 1 3 3
let f = vector(29)
let tpoint = 0
let tlevels = 0
let k = 0
while k < 29
  let settle = tband
  if kind[k] = 0
    let settle = tstart
  end
  if kind[k] = 2
    let settle = tvi
  end
  if kind[k] = 3
    let settle = tstep
  end
  let window = twin
  let cycles = 4
  if k > 26
    let window = tlong
    let cycles = 8
  end
  let tm = tpoint + settle
  if k = 19
    let tlevels = tm
  end
  let rb = cycles + 1
  meas tran ta when v(o1p)=v(o1n) rise=1 td=$&tm
  meas tran tb when v(o1p)=v(o1n) rise=$&rb td=$&tm
  let f[k] = cycles/(tb-ta)
  if tb > tm + window
    echo "error: the window of point $&k is too short"
    quit 1
  end
  let tpoint = tm + window
  let k = k + 1
end

* sort the points by control level
let flo = vector(8)
let fhi = vector(8)
let fmid = vector(8)
let fvp = vector(8)
let k = 0
while k < 8
  let flo[k] = f[k]
  let fhi[7-k] = f[8+k]
  let fmid[k] = f[16+k]
  let k = k + 1
end
let fvp[7] = f[24]
let fvp[3] = f[25]
let fvp[0] = f[26]
let fplus = f[27]
let fminus = f[28]

* start-up drift at band 0, vi 0.35
* settle_ns is the end of the last eight-cycle window more than 200 ppm off the start's last one.
let fw = vector(400)
let tw_end = vector(400)
let n = 0
let r = 1
let tw6 = 0
while tw6 < tstart
  let r6 = r + 8
  meas tran tw when v(o1p)=v(o1n) rise=$&r
  meas tran tw6 when v(o1p)=v(o1n) rise=$&r6
  let fw[n] = 8/(tw6-tw)
  let tw_end[n] = tw6
  let n = n + 1
  let r = r + 4
end
let tlate = 0
let k = 0
while k < n - 1
  if abs(fw[k]/fw[n-2]-1) > 2e-4
    let tlate = tw_end[k]
  end
  let k = k + 1
end
let settle_ns = tlate*1e9
echo "settle_ns = $&settle_ns"

* o1 levels and duty at band 3, vi 0.58
let t1 = tlevels
let t2 = tlevels + twin
meas tran o1_high max v(o1p) from=$&t1 to=$&t2
meas tran o1_low min v(o1p) from=$&t1 to=$&t2
meas tran tr1 when v(o1p)=v(o1n) rise=1 td=$&t1
meas tran tf1 when v(o1p)=v(o1n) fall=1 td=tr1
meas tran tr2 when v(o1p)=v(o1n) rise=2 td=$&t1
meas tran tf2 when v(o1p)=v(o1n) fall=1 td=tr2
meas tran tr3 when v(o1p)=v(o1n) rise=3 td=$&t1
meas tran tf3 when v(o1p)=v(o1n) fall=1 td=tr3
meas tran tr4 when v(o1p)=v(o1n) rise=4 td=$&t1
meas tran tf4 when v(o1p)=v(o1n) fall=1 td=tr4
meas tran tr5 when v(o1p)=v(o1n) rise=5 td=$&t1
let o1_duty_pct = 100*((tf1-tr1)+(tf2-tr2)+(tf3-tr3)+(tf4-tr4))/(tr5-tr1)
let o1_swing_v = o1_high - o1_low
let o1_cm_v = (o1_high + o1_low)/2
let v20 = o1_low + 0.2*o1_swing_v
let v80 = o1_low + 0.8*o1_swing_v
meas tran tlo when v(o1p)=$&v20 rise=1 td=tr1
meas tran thi when v(o1p)=$&v80 rise=1 td=tlo
let o1_rise_ps = (thi-tlo)*1e12
meas tran icc_ring avg i(bvccr) from=$&t1 to=$&t2
meas tran icc_vtoi avg i(bvccv) from=$&t1 to=$&t2
meas tran ictl_mid avg i(vmeas) from=$&t1 to=$&t2
meas tran vcm_v avg v(vcm) from=$&t1 to=$&t2
echo "o1_high_v = $&o1_high"
echo "o1_low_v = $&o1_low"
echo "o1_swing_v = $&o1_swing_v"
echo "o1_cm_v = $&o1_cm_v"
echo "o1_duty_pct = $&o1_duty_pct"
echo "o1_rise_ps = $&o1_rise_ps"
let ictl_mid_ua = ictl_mid*1e6
let icc_ring_ma = -icc_ring*1e3
let icc_vtoi_ma = -icc_vtoi*1e3
echo "ictl_mid_ua = $&ictl_mid_ua"
echo "vcm_v = $&vcm_v"
echo "icc_ring_ma = $&icc_ring_ma"
echo "icc_vtoi_ma = $&icc_vtoi_ma"

* figures
let fmin_ghz = flo[0]/1e9
let fmax_ghz = fhi[7]/1e9
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
foreach c 0 1 2 3 4 5 6
  let overlap = 100*(fhi[$c]-flo[$c+1])/(fmid[$c+1]-fmid[$c])
  echo "overlap_pct = $&overlap"
end
foreach c 0 1 2 3 4 5 6 7
  let fl = flo[$c]/1e9
  let fm = fmid[$c]/1e9
  let fh = fhi[$c]/1e9
  let kvi = 100*(fhi[$c]-flo[$c])/(0.45*fmid[$c])
  echo "flo_b{$c}_ghz = $&fl"
  echo "fmid_b{$c}_ghz = $&fm"
  echo "fhi_b{$c}_ghz = $&fh"
  echo "kvi_b{$c}_pct_per_v = $&kvi"
end
foreach c 0 3 7
  let alpha = (fmid[$c]-fvp[$c])/(0.1*fmid[$c])
  echo "alpha_p_b$c = $&alpha"
end

* supply pushing at band 3, vi and vp at vcm, the whole vcc rail stepped
let push = 100*(fplus-fminus)/(0.05*fmid[3])
let pushing_pct_per_v = abs(push)
echo "pushing_signed_pct_per_v = $&push"
echo "pushing_pct_per_v = $&pushing_pct_per_v"
.endc
.end
