dcc and outbuf block testbench
.param duty_in = 50
.param period = 250p
.param edge = 30p
.param ring_hi = {vcc - 0.05}
.param ring_lo = {vcc - 0.35}
.option method=trap

* supplies
* Every source rises from zero over 3 ns and the transient starts under uic. The dc values
* set the operating point of the ac run, with the comparator clock held low.
vccd vccd 0 dc {vcc} pwl(0 0 3n {vcc})
vcco vcco 0 dc {vcc} pwl(0 0 3n {vcc})
vddd vddd 0 dc {vdd} pwl(0 0 3n {vdd})
vddb vddb 0 dc {vdd} pwl(0 0 3n {vdd})
vccb vccb 0 dc {vcc} pwl(0 0 3n {vcc})

* bias currents
idcc vccb ibias_dcc dc 100u pwl(0 0 3n 100u)
iout vccb ibias_out dc 100u pwl(0 0 3n 100u)

* ring tap
* Complementary pulses through the ring's load resistance, so the duty is that of the differential crossing.
* Each side is its low level, ramped with the supplies, under a pulse that starts after the ramp.
* The dc values add up to the tap's common mode for the ac run.
vbasep basep 0 dc {vcc - 0.35} pwl(0 0 3n {ring_lo})
vbasen basen 0 dc {vcc - 0.35} pwl(0 0 3n {ring_lo})
vsrcp srcp basep dc 0.15 ac 0.5 pulse(0 {ring_hi - ring_lo} 3n {edge} {edge} {duty_in/100*period - edge} {period})
vsrcn srcn basen dc 0.15 ac 0.5 180 pulse(0 {ring_hi - ring_lo} {3n + duty_in/100*period} {edge} {edge} {(1 - duty_in/100)*period - edge} {period})
rsrcp srcp tapp 400
rsrcn srcn tapn 400
cw_inp tapp 0 10f
cw_inn tapn 0 10f
vsensp tapp inp 0
vsensn tapn inn 0

* comparator clock
vclk clksrc 0 dc 0 pulse(0 {vdd} 10n 100p 100p 3.9n 8n)
rclk clksrc cmp_clk 50

* duty code, one window each for 0, 16, 32, 48 and 63
vbit0 nbit0 0 dc {vdd} pwl(0 0 3n {vdd} 390n {vdd} 390.1n 0)
vbit1 nbit1 0 dc {vdd} pwl(0 0 3n {vdd} 390n {vdd} 390.1n 0)
vbit2 nbit2 0 dc {vdd} pwl(0 0 3n {vdd} 390n {vdd} 390.1n 0)
vbit3 nbit3 0 dc {vdd} pwl(0 0 3n {vdd} 390n {vdd} 390.1n 0)
vbit4 nbit4 0 dc {vdd} pwl(0 0 3n {vdd} 120n {vdd} 120.1n 0 210n 0 210.1n {vdd} 300n {vdd} 300.1n 0)
vbit5 nbit5 0 dc {vdd} pwl(0 0 3n {vdd} 210n {vdd} 210.1n 0)
xdrv0 code0 nbit0 vddb 0 sg13g2_inv_1
xdrv1 code1 nbit1 vddb 0 sg13g2_inv_1
xdrv2 code2 nbit2 vddb 0 sg13g2_inv_1
xdrv3 code3 nbit3 vddb 0 sg13g2_inv_1
xdrv4 code4 nbit4 vddb 0 sg13g2_inv_1
xdrv5 code5 nbit5 vddb 0 sg13g2_inv_1

* blocks
xdcc inp inn code0 code1 code2 code3 code4 code5 ibias_dcc cmp_clk mid_p mid_n outp outn senp senn cmp vddd vccd 0 dcc
xout mid_p mid_n ibias_out outp outn vcco 0 outbuf

* serializer clock input and its route
cserp outp 0 50f
csern outn 0 50f
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_sense_p outp 0 10f
cw_sense_n outn 0 10f

* comparator output into the logic synchroniser
xsync cmp_load cmp vddb 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 480n 0 5p uic

* fraction of each window's time spent with the output high
* Crossings inside a step are interpolated, so the figure resolves far below one time step.
let vd = v(outp) - v(outn)
let vm = v(mid_p) - v(mid_n)
let vdd_level = vecmax(v(vddd))
let vcc_level = vecmax(v(vccd))
let n = length(vd)
let ta = time[0,n-2]
let tb = time[1,n-1]
let vcmp = v(cmp)[0,n-2]
let vsen = v(senp)[0,n-2] - v(senn)[0,n-2]

let va = vd[0,n-2]
let vb = vd[1,n-1]
let pa = va gt 0
let pb = vb gt 0
let den = abs(va) + abs(vb) + 1e-30
let high = pa*pb + pa*(1-pb)*abs(va)/den + (1-pa)*pb*abs(vb)/den

let ma = vm[0,n-2]
let mb = vm[1,n-1]
let qa = ma gt 0
let qb = mb gt 0
let mden = abs(ma) + abs(mb) + 1e-30
let mhigh = qa*qb + qa*(1-qb)*abs(ma)/mden + (1-qa)*qb*abs(mb)/mden

let window_end = vector(5)
let window_end[0] = 120n
let window_end[1] = 210n
let window_end[2] = 300n
let window_end[3] = 390n
let window_end[4] = 480n
let codes = vector(5)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 32
let codes[3] = 48
let codes[4] = 63

let k = 0
while k < 5
  let t1 = window_end[k] - 2n
  let t0 = t1 - 10n
  let lo = (ta + t0 + abs(ta - t0))/2
  let hi = (tb + t1 - abs(tb - t1))/2
  let overlap = (hi - lo + abs(hi - lo))/2
  let duty = 100*mean(overlap*high)/mean(overlap)
  let duty_mid = 100*mean(overlap*mhigh)/mean(overlap)
  let code = codes[k]

  let s1 = window_end[k] - 1n
  let s0 = s1 - 0.2n
  let slo = (ta + s0 + abs(ta - s0))/2
  let shi = (tb + s1 - abs(tb - s1))/2
  let sample = (shi - slo + abs(shi - slo))/2
  let cmp_level = mean(sample*vcmp)/mean(sample)
  let decision = cmp_level gt vdd_level/2
  let sen_mv = 1000*mean(sample*vsen)/mean(sample)

  echo "duty_out_pct_code_$&code = $&duty"
  echo "duty_dcc_pct_code_$&code = $&duty_mid"
  echo "cmp_code_$&code = $&decision"
  echo "sen_mv_code_$&code = $&sen_mv"
  let k = k + 1
end

* supply currents and swing over the zero-offset window
let t0 = 260n
let t1 = 298n
let lo = (ta + t0 + abs(ta - t0))/2
let hi = (tb + t1 - abs(tb - t1))/2
let overlap = (hi - lo + abs(hi - lo))/2
let dcc_vcc_ma = -1000*mean(overlap*i(vccd)[0,n-2])/mean(overlap)
let dcc_vdd_ma = -1000*mean(overlap*i(vddd)[0,n-2])/mean(overlap)
let outbuf_ma = -1000*mean(overlap*i(vcco)[0,n-2])/mean(overlap)
let power_mw = vcc_level*(dcc_vcc_ma + outbuf_ma + 0.2) + vdd_level*dcc_vdd_ma
let inside = overlap gt 0
let outp_a = v(outp)[0,n-2]
let outn_a = v(outn)[0,n-2]
let swing_p = vecmax(inside*outp_a) + vecmax(inside*(-outp_a) - (1-inside)*10)
let swing_n = vecmax(inside*outn_a) + vecmax(inside*(-outn_a) - (1-inside)*10)
let swing_mv = 500*(swing_p + swing_n)
echo "dcc_vcc_ma = $&dcc_vcc_ma"
echo "dcc_vdd_ma = $&dcc_vdd_ma"
echo "outbuf_vcc_ma = $&outbuf_ma"
echo "power_mw = $&power_mw"
echo "out_swing_mv = $&swing_mv"

* input capacitance seen by the ring, per side, with both sides at the tap's common mode
ac lin 1 4g 4g
let cin_ff = 1e15*imag(i(vsensp)/v(inp))/(2*pi*4g)
echo "cin_ff = $&cin_ff"
.endc
.end
