pump and loopfilter: DC match, pulse charge, switching time, input capacitance, hold leakage

.subckt drive a y vdd vss
xa m a vdd vss sg13g2_inv_1
xb y m vdd vss sg13g2_inv_1
.ends drive

vdd vdd 0 {vdd}
vcmsrc vcms 0 0.58
rcm vcms vcm 200

* Static drive levels
vlo lo 0 0
vhi hi 0 {vdd}
xdon hi on vdd 0 drive
xdoff lo off vdd 0 drive

* Hold released at 0.5 ns, so the operating point starts vi at vcm
vhold shold 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xdhold shold hold vdd 0 drive

* DC output current, up alone and dn alone
vdc dcout 0 0.58
idu20 vdd bu20 20u
idd20 vdd bd20 20u
idu37 vdd bu37 37u
idd37 vdd bd37 37u
vmu20 dcout ou20 0
vmd20 dcout od20 0
vmu37 dcout ou37 0
vmd37 dcout od37 0
xdu20 on off off on bu20 ou20 vdd 0 pump
xdd20 off on on off bd20 od20 vdd 0 pump
xdu37 on off off on bu37 ou37 vdd 0 pump
xdd37 off on on off bd37 od37 vdd 0 pump

* Idle supply current, own supplies
vddq20 vq20 0 {vdd}
vddq37 vq37 0 {vdd}
vqo qout 0 0.58
iq20 vq20 bq20 20u
iq37 vq37 bq37 37u
xq20 off on off on bq20 qout vq20 0 pump
xq37 off on off on bq37 qout vq37 0 pump

* Lock: up and dn both on for 0.25 ns at the pump inputs every 8 ns
vlu slu 0 pulse(0 {vdd} 1n 50p 50p 0.2n 8n)
vlub slub 0 pulse({vdd} 0 1n 50p 50p 0.2n 8n)
vld sld 0 pulse(0 {vdd} 1n 50p 50p 0.2n 8n)
vldb sldb 0 pulse({vdd} 0 1n 50p 50p 0.2n 8n)
xdlu slu lup vdd 0 drive
xdlub slub lupb vdd 0 drive
xdld sld ldn vdd 0 drive
xdldb sldb ldnb vdd 0 drive
ili vdd bli 20u
ilp vdd blp 37u
xli lup lupb ldn ldnb bli oli vdd 0 pump
xlp lup lupb ldn ldnb blp olp vdd 0 pump
vmli oli lvi 0
vmlp olp lvp 0
xlfl lvi lvp vcm hold vdd 0 loopfilter

* Alone: up for 1 ns, then dn for 1 ns half a period later
vau sau 0 pulse(0 {vdd} 1n 50p 50p 0.95n 8n)
vaub saub 0 pulse({vdd} 0 1n 50p 50p 0.95n 8n)
vad sad 0 pulse(0 {vdd} 5n 50p 50p 0.95n 8n)
vadb sadb 0 pulse({vdd} 0 5n 50p 50p 0.95n 8n)
xdau sau aup vdd 0 drive
xdaub saub aupb vdd 0 drive
xdad sad adn vdd 0 drive
xdadb sadb adnb vdd 0 drive
vcu aup aupi 0
vcub aupb aupbi 0
vcd adn adni 0
vcdb adnb adnbi 0
iai vdd bai 20u
iap vdd bap 37u
xai aupi aupbi adni adnbi bai oai vdd 0 pump
xap aup aupb adn adnb bap oap vdd 0 pump
vmai oai avi 0
vmap oap avp 0
xlfa avi avp vcm hold vdd 0 loopfilter

* Hold switch leakage, hold low, vi forced to the window edges
vklo klo 0 0.35
vkhi khi 0 0.80
xlfk1 klo kp1 vcm off vdd 0 loopfilter
xlfk2 khi kp2 vcm off vdd 0 loopfilter

.option method=trap
.control
set num_threads=1

op
let leak_lo = 1e9*abs(i(vklo))
let leak_hi = 1e9*abs(i(vkhi))
let supply_i = 1e6*abs(i(vddq20))
let supply_p = 1e6*abs(i(vddq37))
echo "hold_leak_vi035_na = $&leak_lo"
echo "hold_leak_vi080_na = $&leak_hi"
echo "supply_idle_i20_ua = $&supply_i"
echo "supply_idle_p37_ua = $&supply_p"

dc vdc 0.30 0.85 0.01
let up20 = -1e6*i(vmu20)
let dn20 = 1e6*i(vmd20)
let up37 = -1e6*i(vmu37)
let dn37 = 1e6*i(vmd37)
* rows 5, 28 and 50 are 0.35, 0.58 and 0.80 V
let a = up20[5]
let b = up20[28]
let c = up20[50]
echo "i_up_ua_i20_035 = $&a"
echo "i_up_ua_i20_058 = $&b"
echo "i_up_ua_i20_080 = $&c"
let a = dn20[5]
let b = dn20[28]
let c = dn20[50]
echo "i_dn_ua_i20_035 = $&a"
echo "i_dn_ua_i20_058 = $&b"
echo "i_dn_ua_i20_080 = $&c"
let a = up37[5]
let b = up37[28]
let c = up37[50]
echo "i_up_ua_p37_035 = $&a"
echo "i_up_ua_p37_058 = $&b"
echo "i_up_ua_p37_080 = $&c"
let a = dn37[5]
let b = dn37[28]
let c = dn37[50]
echo "i_dn_ua_p37_035 = $&a"
echo "i_dn_ua_p37_058 = $&b"
echo "i_dn_ua_p37_080 = $&c"
let mi = 200*abs(up20[5,50]-dn20[5,50])/(up20[5,50]+dn20[5,50])
let mp = 200*abs(up37[5,50]-dn37[5,50])/(up37[5,50]+dn37[5,50])
let match_i = vecmax(mi)
let match_p = vecmax(mp)
echo "match_pct_i20 = $&match_i"
echo "match_pct_p37 = $&match_p"
let thr_ui = 0.9e-6*up20[28]
let thr_di = 0.9e-6*dn20[28]
let thr_up = 0.9e-6*up37[28]
let thr_dp = 0.9e-6*dn37[28]
set thr_ui = $&thr_ui
set thr_di = $&thr_di
set thr_up = $&thr_up
set thr_dp = $&thr_dp

* Third cycle, 24 to 32 ns, once the filter has settled from the first pulses
tran 5p 32n
meas tran q_lock_i integ i(vmli) from=24n to=32n
meas tran q_lock_p integ i(vmlp) from=24n to=32n
meas tran q_up_i integ i(vmai) from=24n to=28n
meas tran q_dn_i integ i(vmai) from=28n to=32n
meas tran q_up_p integ i(vmap) from=24n to=28n
meas tran q_dn_p integ i(vmap) from=28n to=32n
meas tran t_up_edge when v(aup)=0.5*v(vdd) td=24n rise=1
meas tran t_dn_edge when v(adn)=0.5*v(vdd) td=24n rise=1
let ni = -i(vmai)
let np = -i(vmap)
* The 90% points fail when a pulse never gets there, so they start at zero and are printed only when found.
* The dn search starts at 28.5 ns because the up edge at 25 ns kicks the output past the dn threshold.
let t_up_i90 = 0
let t_up_p90 = 0
let t_dn_i90 = 0
let t_dn_p90 = 0
meas tran t_up_i90 when i(vmai)=$thr_ui td=24n rise=1
meas tran t_up_p90 when i(vmap)=$thr_up td=24n rise=1
meas tran t_dn_i90 when ni=$thr_di td=28.5n rise=1
meas tran t_dn_p90 when np=$thr_dp td=28.5n rise=1
meas tran i_up_i_peak max i(vmai) from=24n to=28n
meas tran i_up_p_peak max i(vmap) from=24n to=28n
meas tran i_dn_i_peak max ni from=28n to=32n
meas tran i_dn_p_peak max np from=28n to=32n
meas tran q_cin_up integ i(vcu) from=24.8n to=25.6n
meas tran q_cin_upb integ i(vcub) from=25.8n to=26.6n
meas tran q_cin_dn integ i(vcd) from=28.8n to=29.6n
meas tran q_cin_dnb integ i(vcdb) from=29.8n to=30.6n

let vddv = v(vdd)[0]
let a = 1e15*q_lock_i
let b = 1e15*q_lock_p
echo "q_lock_fc_i20 = $&a"
echo "q_lock_fc_p37 = $&b"
let a = 1e-3*q_lock_i/20e-6*1e15
let b = 1e-3*q_lock_p/37e-6*1e15
echo "t_static_ps_i20 = $&a"
echo "t_static_ps_p37 = $&b"
let a = 1e15*q_up_i
let b = -1e15*q_dn_i
let c = 1e15*q_up_p
let d = -1e15*q_dn_p
echo "q_up_fc_i20 = $&a"
echo "q_dn_fc_i20 = $&b"
echo "q_up_fc_p37 = $&c"
echo "q_dn_fc_p37 = $&d"
let a = 100*(1e15*q_up_i)/20
let b = 100*(-1e15*q_dn_i)/20
let c = 100*(1e15*q_up_p)/37
let d = 100*(-1e15*q_dn_p)/37
echo "q_up_pct_of_ideal_i20 = $&a"
echo "q_dn_pct_of_ideal_i20 = $&b"
echo "q_up_pct_of_ideal_p37 = $&c"
echo "q_dn_pct_of_ideal_p37 = $&d"
let a = 100*i_up_i_peak/$thr_ui*0.9
let b = 100*i_dn_i_peak/$thr_di*0.9
let c = 100*i_up_p_peak/$thr_up*0.9
let d = 100*i_dn_p_peak/$thr_dp*0.9
echo "peak_up_pct_i20 = $&a"
echo "peak_dn_pct_i20 = $&b"
echo "peak_up_pct_p37 = $&c"
echo "peak_dn_pct_p37 = $&d"
if t_up_i90 > 0
  let a = 1e12*(t_up_i90-t_up_edge)
  echo "t90_up_ps_i20 = $&a"
end
if t_dn_i90 > 0
  let a = 1e12*(t_dn_i90-t_dn_edge)
  echo "t90_dn_ps_i20 = $&a"
end
if t_up_p90 > 0
  let a = 1e12*(t_up_p90-t_up_edge)
  echo "t90_up_ps_p37 = $&a"
end
if t_dn_p90 > 0
  let a = 1e12*(t_dn_p90-t_dn_edge)
  echo "t90_dn_ps_p37 = $&a"
end
let a = 1e15*q_cin_up/vddv
let b = 1e15*q_cin_upb/vddv
let c = 1e15*q_cin_dn/vddv
let d = 1e15*q_cin_dnb/vddv
echo "cin_ff_up = $&a"
echo "cin_ff_upb = $&b"
echo "cin_ff_dn = $&c"
echo "cin_ff_dnb = $&d"
.endc
.end
