oscillator: bias, vtoi and ring with the prescaler and dcc as its loads

* schedule
* One transient from the held power-up walks the ring through every band and control level, then
* steps vcc. The release of the hold starts the ring, and the first point waits tstart for its
* self-heating to settle. At tt a restart was still 189 ppm off its settled frequency 20 to 30
* ns after release and 27 ppm off at 40 to 50 ns. Later points wait tband after a band switch,
* tvi after a step of vi, which moves the tail current and so the ring's temperature, and
* tsupply after a step of vcc, which at tt still left 0.25% of error after 7 ns. Every window is
* sized by win() for the slowest point at ss (band 0 at vi 0.35 V, with margin), plus one period
* for the first crossing, so that a ring whose bands come out of order still fills each window.
* Windows hold a multiple of four cycles, because the prescaler's divide-by-4 load makes every
* fourth period about 700 ppm longer. The windows after a long wait hold two such halves, which
* must agree within 200 ppm. Codes and levels change through smooth 20 ps steps rather than PWL
* corners, because ngspice stopped on a PWL breakpoint with "timestep too small" in the
* prescaler's tail device.
.param tstart=40n tcheck=10n tband=1n tvi=18n tsupply=30n fslow=1.80
.func win(cycles, ghz) {(cycles+1)/(ghz*1e9)}
.func up(t0) {0.5*(1+tanh((time-t0)/10p))}

* end of each point's window
.param e0={tstart+win(8, fslow)}
.param e1={e0+tband+win(4, fslow)}
.param e2={e1+tband+win(4, fslow)}
.param e3={e2+tband+win(4, fslow)}
.param e4={e3+tband+win(4, fslow)}
.param e5={e4+tband+win(4, fslow)}
.param e6={e5+tband+win(4, fslow)}
.param e7={e6+tband+win(4, fslow)}
.param e8={e7+tvi+win(8, fslow)}
.param e9={e8+tband+win(4, fslow)}
.param e10={e9+tband+win(4, fslow)}
.param e11={e10+tband+win(4, fslow)}
.param e12={e11+tband+win(4, fslow)}
.param e13={e12+tband+win(4, fslow)}
.param e14={e13+tband+win(4, fslow)}
.param e15={e14+tband+win(4, fslow)}
.param e16={e15+tvi+win(8, fslow)}
.param e17={e16+tband+win(4, fslow)}
.param e18={e17+tband+win(4, fslow)}
.param e19={e18+tband+win(4, fslow)}
.param e20={e19+tband+win(4, fslow)}
.param e21={e20+tband+win(4, fslow)}
.param e22={e21+tband+win(4, fslow)}
.param e23={e22+tband+win(4, fslow)}
.param e24={e23+tsupply+win(8, fslow)}
.param e25={e24+tsupply+win(8, fslow)}
.param pend={e25}
.csparam e0={e0}
.csparam e1={e1}
.csparam e2={e2}
.csparam e3={e3}
.csparam e4={e4}
.csparam e5={e5}
.csparam e6={e6}
.csparam e7={e7}
.csparam e8={e8}
.csparam e9={e9}
.csparam e10={e10}
.csparam e11={e11}
.csparam e12={e12}
.csparam e13={e13}
.csparam e14={e14}
.csparam e15={e15}
.csparam e16={e16}
.csparam e17={e17}
.csparam e18={e18}
.csparam e19={e19}
.csparam e20={e20}
.csparam e21={e21}
.csparam e22={e22}
.csparam e23={e23}
.csparam e24={e24}
.csparam e25={e25}
.csparam tstart={tstart}
.csparam tcheck={tcheck}
.csparam tband={tband}
.csparam tvi={tvi}
.csparam tsupply={tsupply}
.csparam pend={pend}

* supplies, one per block, the vcc rail stepped by +25 and -25 mV at the end
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
bvccb vccb 0 v = {vcc}+25m*up(e23)-50m*up(e24)
bvccv vccv 0 v = {vcc}+25m*up(e23)-50m*up(e24)
bvccr vccr 0 v = {vcc}+25m*up(e23)-50m*up(e24)
vddp vddp 0 {vdd}
bvccp vccp 0 v = {vcc}+25m*up(e23)-50m*up(e24)
vddd vddd 0 {vdd}
bvccd vccd 0 v = {vcc}+25m*up(e23)-50m*up(e24)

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

* band code
* vi 0.35 V, bands 0 to 7 | vi 0.80 V, 7 to 0 | vi 0.58 V, 0 to 7 | vcc steps, band 3
* Each code source sits behind a zero-volt source. Driven straight onto d0 to d2, the same
* sources left ngspice without an operating point at ss (NaN from the npn13G2 self-heating
* network, then every gmin and source step failed).
vb0 d0 s0 0
bband0 s0 0 v = {vdd}*(+up(e0)-up(e1)+up(e2)-up(e3)+up(e4)-up(e5)+up(e6)-up(e8)+up(e9)-up(e10)
+ +up(e11)-up(e12)+up(e13)-up(e14)+up(e16)-up(e17)+up(e18)-up(e19)+up(e20)-up(e21)+up(e22))
vb1 d1 s1 0
bband1 s1 0 v = {vdd}*(+up(e1)-up(e3)+up(e5)-up(e9)+up(e11)-up(e13)+up(e17)-up(e19)+up(e21))
vb2 d2 s2 0
bband2 s2 0 v = {vdd}*(+up(e3)-up(e11)+up(e19)-up(e23))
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
* vi follows vcm during the vcc steps, so the slow settling of vcm after a step of vcc does not
* read as pushing. Its source sits behind a zero-volt source too, for the ss operating point.
vvi vi vis 0
bvi vis 0 v = 0.35+0.45*up(e7)-0.22*up(e15)+up(e23)*(v(vcm)-0.58)
vvp vp vcm 0

xvtoi vi vp vcm ibias_vtoi ictl vddl vccv 0 vtoi
vmeas ictl ictlr 0
xring ictlr band0 band1 band2 o1p o1n o2p o2n vddl vccr 0 ring

* ring loads
xpsc o2p o2n mc ibias_psc psc_p psc_n vddp vccp 0 prescaler
* The output buffer is its input capacitance here, so the averager takes the corrector's outputs.
xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc cmp_clk dcc_p dcc_n dcc_p dcc_n senp senn cmp
+ vddd vccd 0 dcc

* their outputs
cl_psc_p psc_p 0 20f
cl_psc_n psc_n 0 20f
cl_dcc_p dcc_p 0 80f
cl_dcc_n dcc_n 0 80f
cl_cmp cmp 0 5f

.option method=trap

.control
set num_threads=1
save v(o1p) v(o1n) v(vcm) vmeas#branch bvccr#branch bvccv#branch
save v(ibias_p) v(ibias_i) v(ibias_vtoi) v(ibias_psc) v(ibias_c2c) v(ibias_dcc) v(ibias_out)
let tend = 0
tran 5p $&pend 0 5p

* A transient that stops early must not leave later windows to read a shorter run.
let tend = time[length(time)-1]
if tend < pend - 1p
  echo "error: the transient ended at $&tend s, before its stop at $&pend s"
  quit 1
end

* ngspice keeps a 'when' result to seven digits, which is 0.1 ps late in the run, up to 200 ppm
* of a four-cycle half at 4.4 GHz. Durations are therefore taken as trig/targ differences,
* which keep their digits; absolute times only place the windows.
let od = v(o1p)-v(o1n)

* one window a point, in schedule order
compose kind values 0 1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 3 3
compose cycles values 8 4 4 4 4 4 4 4 8 4 4 4 4 4 4 4 8 4 4 4 4 4 4 4 8 8
let ends = vector(26)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let ends[$k] = e$k
end
let f = vector(26)
let halves = vector(26)
let short = 0
let tpoint = 0
let tlevels = 0
let k = 0
while k < 26
  let settle = tband
  if kind[k] = 0
    let settle = tstart
  end
  if kind[k] = 2
    let settle = tvi
  end
  if kind[k] = 3
    let settle = tsupply
  end
  let tm = tpoint + settle
  if k = 19
    let tlevels = tm
  end
  let n = cycles[k]
  let rb = n + 1
  meas tran tb when v(o1p)=v(o1n) rise=$&rb td=$&tm
  meas tran tn trig od val=0 rise=1 td=$&tm targ od val=0 rise=$&rb td=$&tm
  let f[k] = n/tn
  if n > 4
    let rh = n/2 + 1
    meas tran th1 trig od val=0 rise=1 td=$&tm targ od val=0 rise=$&rh td=$&tm
    meas tran th2 trig od val=0 rise=$&rh td=$&tm targ od val=0 rise=$&rb td=$&tm
    let halves[k] = 1e6*(th1/th2-1)
  end
  if tb > ends[k]
    echo "error: the window of point $&k is too short"
    let short = 1
  end
  let tpoint = ends[k]
  let k = k + 1
end

* sort the points by control level
let flo = vector(8)
let fhi = vector(8)
let fmid = vector(8)
let k = 0
while k < 8
  let flo[k] = f[k]
  let fhi[7-k] = f[8+k]
  let fmid[k] = f[16+k]
  let k = k + 1
end
let fplus = f[24]
let fminus = f[25]

* bias lines over the first point's window, for the restart's bias check
meas tran vcm_mean_v avg v(vcm) from=$&tstart to=$&e0
meas tran ibias_p_mean_v avg v(ibias_p) from=$&tstart to=$&e0
meas tran ibias_i_mean_v avg v(ibias_i) from=$&tstart to=$&e0
meas tran ibias_vtoi_mean_v avg v(ibias_vtoi) from=$&tstart to=$&e0
meas tran ibias_psc_mean_v avg v(ibias_psc) from=$&tstart to=$&e0
meas tran ibias_c2c_mean_v avg v(ibias_c2c) from=$&tstart to=$&e0
meas tran ibias_dcc_mean_v avg v(ibias_dcc) from=$&tstart to=$&e0
meas tran ibias_out_mean_v avg v(ibias_out) from=$&tstart to=$&e0

* start-up drift at band 0, vi 0.35 V
* Eight-cycle windows step by four cycles from the release. start_drift_ppm is the largest
* difference from the first point of a window that starts within tcheck before it, and must stay
* under 200 ppm. settle_ns is the end of the last window more than 200 ppm off the first point.
* A failed measure keeps its old value, so the loop stops at 400 windows whatever it reads.
let fw = vector(400)
let tw_begin = vector(400)
let tw_end = vector(400)
let n = 0
let r = 1
let reached = 0
while n < 400
  let r8 = r + 8
  meas tran tw8 when v(o1p)=v(o1n) rise=$&r8
  if tw8 >= tstart
    let reached = 1
    break
  end
  meas tran tw0 when v(o1p)=v(o1n) rise=$&r
  meas tran w8 trig od val=0 rise=$&r targ od val=0 rise=$&r8
  let fw[n] = 8/w8
  let tw_begin[n] = tw0
  let tw_end[n] = tw8
  let r = r + 4
  let n = n + 1
end
if reached = 0
  echo "error: 400 start windows did not reach the first point"
  quit 1
end
let tlate = 0
let start_drift = 0
let k = 0
while k < n
  let drift = abs(fw[k]/f[0]-1)
  if drift > 2e-4
    let tlate = tw_end[k]
  end
  if tw_begin[k] >= tstart - tcheck
    if drift > start_drift
      let start_drift = drift
    end
  end
  let k = k + 1
end
let settle_ns = tlate*1e9
let tstart_ns = tstart*1e9
let tcheck_ns = tcheck*1e9
let start_drift_ppm = 1e6*start_drift
echo "tstart_ns = $&tstart_ns"
echo "tcheck_ns = $&tcheck_ns"
echo "settle_ns = $&settle_ns"
echo "start_drift_ppm = $&start_drift_ppm"

* halves of the long windows
let halves_max = 0
foreach k 0 8 16 24 25
  let h = halves[$k]
  echo "halves_p{$k}_ppm = $&h"
  if abs(h) > halves_max
    let halves_max = abs(h)
  end
end
echo "halves_max_ppm = $&halves_max"

* o1 levels and duty at band 3, vi 0.58 V
let t1 = tlevels
let t2 = ends[19]
meas tran o1_high max v(o1p) from=$&t1 to=$&t2
meas tran o1_low min v(o1p) from=$&t1 to=$&t2
let hsum = 0
foreach r 1 2 3 4
  meas tran tr when v(o1p)=v(o1n) rise=$r td=$&t1
  meas tran hr trig od val=0 rise=$r td=$&t1 targ od val=0 fall=1 td=$&tr
  let hsum = hsum + hr
end
meas tran tr1 when v(o1p)=v(o1n) rise=1 td=$&t1
meas tran p4 trig od val=0 rise=1 td=$&t1 targ od val=0 rise=5 td=$&t1
let o1_duty_pct = 100*hsum/p4
let o1_swing_v = o1_high - o1_low
let o1_cm_v = (o1_high + o1_low)/2
let v20 = o1_low + 0.2*o1_swing_v
let v80 = o1_low + 0.8*o1_swing_v
* At tr1 o1p sits at mid-swing on a rising edge, so its next 20% crossing and its second 80%
* crossing after tr1 belong to the next rising edge.
meas tran trise trig v(o1p) val=$&v20 rise=1 td=$&tr1 targ v(o1p) val=$&v80 rise=2 td=$&tr1
let o1_rise_ps = trise*1e12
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

* supply pushing at band 3, vi and vp at vcm, the whole vcc rail stepped
let push = 100*(fplus-fminus)/(0.05*fmid[3])
let pushing_pct_per_v = abs(push)
echo "pushing_signed_pct_per_v = $&push"
echo "pushing_pct_per_v = $&pushing_pct_per_v"

* settling checks
* A drifting ring voids the run rather than giving figures that look settled.
if short = 1
  quit 1
end
if start_drift_ppm > 200
  echo "error: the ring was still drifting when the first point was taken"
  quit 1
end
if halves_max > 200
  echo "error: the two halves of a long window differ by more than 200 ppm"
  quit 1
end
.endc
.end
