oscillator: bias, vtoi and ring with the prescaler and dcc as its loads
.param code=0 vi_set=0.58 dvp=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supplies, one per block
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vccb vccb 0 {vcc}
vccv vccv 0 {vcc}
vccr vccr 0 {vcc}
vddp vddp 0 {vdd}
vccp vccp 0 {vcc}
vddd vddd 0 {vdd}
vccd vccd 0 {vcc}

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
vb0 d0 0 {bit0*vdd}
vb1 d1 0 {bit1*vdd}
vb2 d2 0 {bit2*vdd}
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
vvi vi 0 {vi_set}
vvp vp vcm {dvp}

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

* converter output at vcm
op
let ictl_mid_ua = i(vmeas)*1e6
let vcm_v = v(vcm)
echo "ictl_mid_ua = $&ictl_mid_ua"
echo "vcm_v = $&vcm_v"
destroy all

* band frequencies
let flo = vector(8)
let fmid = vector(8)
let fhi = vector(8)
let fvp = vector(8)
let icc_ring = vector(8)
let icc_vtoi = vector(8)
foreach c 0 1 2 3 4 5 6 7
  foreach v 0.35 0.58 0.80
    alterparam code=$c
    alterparam vi_set=$v
    alterparam dvp=0
    reset
    tran 4p 12n 0 4p
    meas tran t_first when v(o1p)=v(o1n) rise=6
    meas tran t_last when v(o1p)=v(o1n) rise=22
    let f = 16/(t_last-t_first)
    if $v = 0.35
      let flo[$c] = f
    end
    if $v = 0.58
      let fmid[$c] = f
      let icc_ring[$c] = -mean(i(vccr))
      let icc_vtoi[$c] = -mean(i(vccv))
    end
    if $v = 0.80
      let fhi[$c] = f
    end
    destroy tran1
  end
end

* proportional gain from a 0.1 V step of vp
* The step is downward because ngspice found no operating point at ss with vp at 0.68 V.
foreach c 0 3 7
  alterparam code=$c
  alterparam vi_set=0.58
  alterparam dvp=-0.1
  reset
  tran 4p 12n 0 4p
  meas tran t_first when v(o1p)=v(o1n) rise=6
  meas tran t_last when v(o1p)=v(o1n) rise=22
  let fvp[$c] = 16/(t_last-t_first)
  destroy tran1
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
foreach c 0 3 7
  let alpha = (fmid[$c]-fvp[$c])/(0.1*fmid[$c])
  echo "alpha_p_b$c = $&alpha"
end
let icc_ring_ma = icc_ring[3]*1e3
let icc_vtoi_ma = icc_vtoi[3]*1e3
echo "icc_ring_ma = $&icc_ring_ma"
echo "icc_vtoi_ma = $&icc_vtoi_ma"
.endc
.end
