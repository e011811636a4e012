ring and vtoi with stand-in loads
.param code=0 vi_set=0.58 dvp=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supplies, one per block
vddb vdd 0 {vdd}
vccr vccr 0 {vcc}
vccv vccv 0 {vcc}

* bias stand-ins
iibias vdd ibias 50u
vvcm vcm 0 0.58

* filter voltages
vvi vi 0 {vi_set}
vvp vp vcm {dvp}

* band bits through two inverters
vb0 d0 0 {bit0*vdd}
vb1 d1 0 {bit1*vdd}
vb2 d2 0 {bit2*vdd}
xi0a e0 d0 vdd 0 sg13g2_inv_1
xi0b band0 e0 vdd 0 sg13g2_inv_1
xi1a e1 d1 vdd 0 sg13g2_inv_1
xi1b band1 e1 vdd 0 sg13g2_inv_1
xi2a e2 d2 vdd 0 sg13g2_inv_1
xi2b band2 e2 vdd 0 sg13g2_inv_1

xvtoi vi vp vcm ibias ictl vdd vccv 0 vtoi
vmeas ictl ictlr 0
xring ictlr band0 band1 band2 o1p o1n o2p o2n vdd vccr 0 ring

* dcc input, 30 fF and 40 um of wire
cin_o1p o1p 0 30f
cin_o1n o1n 0 30f
cw_o1p o1p 0 8f
cw_o1n o1n 0 8f

* prescaler input, 40 fF and 40 um of wire
cin_o2p o2p 0 40f
cin_o2n o2n 0 40f
cw_o2p o2p 0 8f
cw_o2n o2n 0 8f

.ic v(o1p)=1.7 v(o1n)=1.4
.option method=trap

.control
set num_threads=1

* converter transfer at band 0
op
let ictl_mid = i(vmeas)
dc vvi 0.35 0.80 0.225
let ictl_lo = i(vmeas)[0]
let ictl_hi = i(vmeas)[2]
let ictl_lo_ua = ictl_lo*1e6
let ictl_mid_ua = op1.ictl_mid*1e6
let ictl_hi_ua = ictl_hi*1e6
echo "ictl_lo_ua = $&ictl_lo_ua"
echo "ictl_mid_ua = $&ictl_mid_ua"
echo "ictl_hi_ua = $&ictl_hi_ua"
dc vvp 0 0.1 0.1
let alpha_i = (i(vmeas)[1]-i(vmeas)[0])/(i(vmeas)[0]*0.1)
echo "alpha_i_per_v = $&alpha_i"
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
    tran 4p 22n 0 4p
    meas tran t_first when v(o1p)=v(o1n) rise=6
    meas tran t_last when v(o1p)=v(o1n) rise=46
    let f = 40/(t_last-t_first)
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
foreach c 0 3 7
  alterparam code=$c
  alterparam vi_set=0.58
  alterparam dvp=0.1
  reset
  tran 4p 22n 0 4p
  meas tran t_first when v(o1p)=v(o1n) rise=6
  meas tran t_last when v(o1p)=v(o1n) rise=46
  let fvp[$c] = 40/(t_last-t_first)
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
  let alpha = (fvp[$c]-fmid[$c])/(0.1*fmid[$c])
  echo "alpha_p_b$c = $&alpha"
end
let icc_ring_ma = icc_ring[3]*1e3
let icc_vtoi_ma = icc_vtoi[3]*1e3
echo "icc_ring_ma = $&icc_ring_ma"
echo "icc_vtoi_ma = $&icc_vtoi_ma"
.endc
.end
