vwin block testbench with the bias block as reference
.param period=8n

* supplies and every high level ramp up from zero
vvdd vdd 0 pwl(0 0 3n {vdd})
vvcc vcc 0 pwl(0 0 3n {vcc})
vvddw vddw 0 pwl(0 0 3n {vdd})

* bias block with its consumer stand-ins
ven_in en_in 0 0
vcode_in code_in 0 pwl(0 0 3n {vdd})
vcode2_in code2_in 0 0
xien enable en_in vdd 0 sg13g2_inv_1
xic0 code0 code_in vdd 0 sg13g2_inv_1
xic1 code1 code_in vdd 0 sg13g2_inv_1
xic2 code2 code2_in vdd 0 sg13g2_inv_1
xbias enable code0 code1 code2 ibp ibi ibv ibpsc ibc2c ibdcc ibout vcm vwin_lo vwin_hi vdd vcc 0 bias
xdp ibp ibp 0 0 sg13_lv_nmos w=4u l=1u ng=1
xdi ibi ibi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdv ibv ibv 0 0 sg13_lv_nmos w=4u l=1u ng=1
xqpsc ibpsc ibpsc 0 0 npn13G2 Nx=1
xqc2c ibc2c ibc2c 0 0 npn13G2 Nx=1
xqdcc ibdcc ibdcc 0 0 npn13G2 Nx=1
xqout ibout ibout 0 0 npn13G2 Nx=1
cvcm vcm 0 3p

* reference clock through 50 ohm and a buffer, first edge one period after the ramp's start
vclk clk_src 0 pulse(0 {vdd} {period} 100p 100p {period/2-100p} {period})
rclk clk_src clk_pad 50
xclk1 clk_b clk_pad vdd 0 sg13g2_inv_2
xclk2 clk clk_b vdd 0 sg13g2_inv_2
cw_clk clk 0 20f

* vi: integral filter node, stepped through 100 ohm
vvi vi_src 0 pwl(0 0 3n 0.33 800n 0.33 800.1n 0.34 840n 0.34 840.1n 0.36 880n 0.36 880.1n 0.37
+ 920n 0.37 920.1n 0.78 960n 0.78 960.1n 0.79 1000n 0.79 1000.1n 0.81 1040n 0.81 1040.1n 0.82
+ 1080n 0.82 1080.1n 0.30 1140n 0.30 2140n 0.40 2200n 0.75 3200n 0.85)
rvi vi_src vi 100
cvi vi 0 30p

xdut vi clk vwin_lo vwin_hi vi_low vi_high vddw 0 vwin

* synchroniser flops and wire
xflop_lo q_lo qn_lo clk vi_low vdd vdd 0 sg13g2_dfrbp_1
xflop_hi q_hi qn_hi clk vi_high vdd vdd 0 sg13g2_dfrbp_1
cw_lo vi_low 0 10f
cw_hi vi_high 0 10f

.option method=trap
.control
set num_threads=1
tran 20p 3200n 0 160p uic

* decisions at the end of each step, just before the next clock edge
meas tran raw_vi_low_at_0p33 find v(vi_low) at=795n
meas tran raw_vi_low_at_0p34 find v(vi_low) at=835n
meas tran raw_vi_low_at_0p36 find v(vi_low) at=875n
meas tran raw_vi_low_at_0p37 find v(vi_low) at=915n
meas tran raw_vi_high_at_0p78 find v(vi_high) at=955n
meas tran raw_vi_high_at_0p79 find v(vi_high) at=995n
meas tran raw_vi_high_at_0p81 find v(vi_high) at=1035n
meas tran raw_vi_high_at_0p82 find v(vi_high) at=1075n
meas tran raw_vi_low_at_0p78 find v(vi_low) at=955n
meas tran raw_vi_high_at_0p37 find v(vi_high) at=915n
meas tran vdd_level avg v(vdd) from=700n to=800n
foreach name vi_low_at_0p33 vi_low_at_0p34 vi_low_at_0p36 vi_low_at_0p37 vi_high_at_0p78 vi_high_at_0p79 vi_high_at_0p81 vi_high_at_0p82 vi_low_at_0p78 vi_high_at_0p37
  let bit = raw_$name gt vdd_level/2
  echo "$name = $&bit"
end

* references as the comparators see them
meas tran vwin_lo_seen avg v(vwin_lo) from=1140n to=2140n
meas tran vwin_hi_seen avg v(vwin_hi) from=2200n to=3200n
meas tran vwin_lo_ripple pp v(vwin_lo) from=700n to=800n
meas tran vwin_hi_ripple pp v(vwin_hi) from=700n to=800n
meas tran vi_kick pp v(vi) from=700n to=800n
let vwin_lo_kick_mv = vwin_lo_ripple*1e3
let vwin_hi_kick_mv = vwin_hi_ripple*1e3
let vi_kick_mv = vi_kick*1e3
echo "vwin_lo_kickback_pp_mv = $&vwin_lo_kick_mv"
echo "vwin_hi_kickback_pp_mv = $&vwin_hi_kick_mv"
echo "vi_kickback_pp_mv = $&vi_kick_mv"

* offsets from the slow ramps
meas tran vi_low_trip find v(vi) when v(vi_low)=0.6 fall=last from=1140n to=2140n
meas tran vi_high_trip find v(vi) when v(vi_high)=0.6 rise=last from=2200n to=3200n
let offset_lo_mv = (vi_low_trip - vwin_lo_seen)*1e3
let offset_hi_mv = (vi_high_trip - vwin_hi_seen)*1e3
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"

* supply current of the comparators alone
meas tran vwin_idd_avg avg i(vvddw) from=700n to=796n
let vwin_idd_ua = -vwin_idd_avg*1e6
echo "vwin_idd_ua = $&vwin_idd_ua"

* clock to output delay
meas tran clk_to_low trig v(clk) val=0.6 td=842n rise=1 targ v(vi_low) val=0.6 td=842n fall=1
let delay_ns = clk_to_low*1e9
echo "clk_to_vi_low_fall_ns = $&delay_ns"
.endc
.end
