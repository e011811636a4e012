ring and vtoi with stand-in loads

* schedule
* One transient from the held power-up steps the band code and the control levels. The release
* of the hold starts the ring, and the first point waits tstart for its self-heating to settle.
* Later points wait tband after a band switch and tvi after a step of vi or vp, which moves the
* tail current and so the ring's temperature. Windows are sized by win() for the slowest point
* at ss with margin, plus one period for the first crossing.
.param tstart=40n tcheck=10n tband=1n tvi=18n fslow=1.60
.func win(cycles, ghz) {(cycles+1)/(ghz*1e9)}
.func up(t0) {0.5*(1+tanh((time-t0)/10p))}

* end of each point's window
* vi 0.35 V, bands 0 to 7 | vi 0.80 V, 7 to 0 | vi 0.58 V, 0 to 7 | vp 0.1 V up, bands 7, 3, 0
.param e0={tstart+win(8, fslow)}
.param e1={e0+tband+win(8, fslow)}
.param e2={e1+tband+win(8, fslow)}
.param e3={e2+tband+win(8, fslow)}
.param e4={e3+tband+win(8, fslow)}
.param e5={e4+tband+win(8, fslow)}
.param e6={e5+tband+win(8, fslow)}
.param e7={e6+tband+win(8, fslow)}
.param e8={e7+tvi+win(8, fslow)}
.param e9={e8+tband+win(8, fslow)}
.param e10={e9+tband+win(8, fslow)}
.param e11={e10+tband+win(8, fslow)}
.param e12={e11+tband+win(8, fslow)}
.param e13={e12+tband+win(8, fslow)}
.param e14={e13+tband+win(8, fslow)}
.param e15={e14+tband+win(8, fslow)}
.param e16={e15+tvi+win(8, fslow)}
.param e17={e16+tband+win(8, fslow)}
.param e18={e17+tband+win(8, fslow)}
.param e19={e18+tband+win(8, fslow)}
.param e20={e19+tband+win(8, fslow)}
.param e21={e20+tband+win(8, fslow)}
.param e22={e21+tband+win(8, fslow)}
.param e23={e22+tband+win(8, fslow)}
.param e24={e23+tvi+win(8, fslow)}
.param e25={e24+tband+win(8, fslow)}
.param e26={e25+tband+win(8, fslow)}
.param pend={e26}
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
.csparam e26={e26}
.csparam tstart={tstart}
.csparam tcheck={tcheck}
.csparam tband={tband}
.csparam tvi={tvi}
.csparam pend={pend}

* supplies, one per block
vvdd vdd 0 {vdd}
vvccr vccr 0 {vcc}
vvccv vccv 0 {vcc}

* bias stand-ins
iibias vdd ibias 50u
vvcm vcm 0 0.58

* filter voltages
bvi vi 0 v = 0.35+0.45*up(e7)-0.22*up(e15)
bvp vp 0 v = v(vcm)+0.1*up(e23)

* band bits through two inverters
bband0 d0 0 v = {vdd}*(+up(e0)-up(e1)+up(e2)-up(e3)+up(e4)-up(e5)+up(e6)-up(e8)+up(e9)-up(e10)
+ +up(e11)-up(e12)+up(e13)-up(e14)+up(e16)-up(e17)+up(e18)-up(e19)+up(e20)-up(e21)+up(e22)-up(e25))
bband1 d1 0 v = {vdd}*(+up(e1)-up(e3)+up(e5)-up(e9)+up(e11)-up(e13)+up(e17)-up(e19)+up(e21)-up(e25))
bband2 d2 0 v = {vdd}*(+up(e3)-up(e11)+up(e19)-up(e24))
xi0a e0 d0 vdd 0 sg13g2_inv_1
xi0b band0 e0 vdd 0 sg13g2_inv_1
xi1a e1 d1 vdd 0 sg13g2_inv_1
xi1b band1 e1 vdd 0 sg13g2_inv_1
xi2a e2 d2 vdd 0 sg13g2_inv_1
xi2b band2 e2 vdd 0 sg13g2_inv_1

xvtoi vi vp vcm ibias ictl vdd vccv 0 vtoi
vmeas ictl ictlr 0
xring ictlr band0 band1 band2 o1p o1n o2p o2n vdd vccr 0 ring

* dcc input, 30 fF
cin_o1p o1p 0 30f
cin_o1n o1n 0 30f

* prescaler input, 40 fF
cin_o2p o2p 0 40f
cin_o2n o2n 0 40f

.option method=trap

.control
set num_threads=1
save v(o1p) v(o1n) v(vcm) v(ibias) vmeas#branch vvccr#branch vvccv#branch
let tend = 0
tran 4p $&pend 0 4p

* A transient that stops early must not leave later windows to read a shorter run.
let tend = time[length(time)-1]
if tend < pend - 1p
  echo "error: the transient ended at $&tend s, before its stop at $&pend s"
  quit 1
end

* Durations are trig/targ differences, which keep their digits, as in the oscillator bench.
let od = v(o1p)-v(o1n)

* one window a point, in schedule order
compose kind values 0 1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 2 1 1 1 1 1 1 1 2 1 1
let ends = vector(27)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let ends[$k] = e$k
end
let f = vector(27)
let ictl = vector(27)
let icc_ring = 0
let icc_vtoi = 0
let short = 0
let tpoint = 0
let k = 0
while k < 27
  let settle = tband
  if kind[k] = 0
    let settle = tstart
  end
  if kind[k] = 2
    let settle = tvi
  end
  let tm = tpoint + settle
  meas tran ta when v(o1p)=v(o1n) rise=1 td=$&tm
  meas tran tb when v(o1p)=v(o1n) rise=9 td=$&tm
  meas tran tn trig od val=0 rise=1 td=$&tm targ od val=0 rise=9 td=$&tm
  let f[k] = 8/tn
  meas tran iw avg i(vmeas) from=$&ta to=$&tb
  let ictl[k] = iw
  if k = 19
    meas tran ir avg i(vvccr) from=$&ta to=$&tb
    meas tran iv avg i(vvccv) from=$&ta to=$&tb
    let icc_ring = -ir
    let icc_vtoi = -iv
  end
  if tb > ends[k]
    echo "error: the window of point $&k is too short"
    let short = 1
  end
  let tpoint = ends[k]
  let k = k + 1
end

* bias lines over the first point's window, for the restart's bias check
meas tran vcm_mean_v avg v(vcm) from=$&tstart to=$&e0
meas tran ibias_mean_v avg v(ibias) from=$&tstart to=$&e0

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

* converter transfer at band 0
let ictl_lo_ua = ictl[0]*1e6
let ictl_mid_ua = ictl[16]*1e6
let ictl_hi_ua = ictl[15]*1e6
let alpha_i = (ictl[26]-ictl[16])/(ictl[16]*0.1)
echo "ictl_lo_ua = $&ictl_lo_ua"
echo "ictl_mid_ua = $&ictl_mid_ua"
echo "ictl_hi_ua = $&ictl_hi_ua"
echo "alpha_i_per_v = $&alpha_i"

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

* proportional gain from a 0.1 V step of vp
let alpha = (f[26]-fmid[0])/(0.1*fmid[0])
echo "alpha_p_b0 = $&alpha"
let alpha = (f[25]-fmid[3])/(0.1*fmid[3])
echo "alpha_p_b3 = $&alpha"
let alpha = (f[24]-fmid[7])/(0.1*fmid[7])
echo "alpha_p_b7 = $&alpha"
let icc_ring_ma = icc_ring*1e3
let icc_vtoi_ma = icc_vtoi*1e3
echo "icc_ring_ma = $&icc_ring_ma"
echo "icc_vtoi_ma = $&icc_vtoi_ma"

* A window that ends past its point or a ring still drifting at the first point voids the run.
if short = 1
  quit 1
end
if start_drift_ppm > 200
  echo "error: the ring was still drifting when the first point was taken"
  quit 1
end
.endc
.end
