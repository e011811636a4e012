* cml2cmos: prescaler output to a vdd clock
.subckt cml2cmos inp inn ibias clk vdd vcc vss

* bias
xqbias ibias ibias vss vss npn13G2 Nx=1 $ diode for the 100 uA reference, Vbe 0.79 V
xcbias ibias vss cap_cmim w=8u l=8u $ about 100 fF against follower kickback

* followers and resistive level shift
* The drop is 100 uA across rppd, so the common mode at the pair (0.9 V at tt) moves with
* vcc minus one Vbe, and these two trends cancel at the ss and ff corners.
xqfp vcc inp fp vss npn13G2 Nx=1 $ follower at 100 uA, a few fF on the prescaler output
xqfn vcc inn fn vss npn13G2 Nx=1
xrlp fp lp vss rppd w=0.5u l=12.43u $ 6.5 kohm, 0.65 V drop at 100 uA
xrln fn ln vss rppd w=0.5u l=12.43u
xclp fp lp cap_cmim w=6u l=6u $ 55 fF bypass, about 7x the gate and sink load at lp
xcln fn ln cap_cmim w=6u l=6u
xqslp lp ibias vss vss npn13G2 Nx=1 $ 100 uA sink, Vce 0.9 V
xqsln ln ibias vss vss npn13G2 Nx=1

* tail bias, folded into the vdd domain
xqsb pb ibias vss vss npn13G2 Nx=1 $ 100 uA pulled from the pmos diode
xmpb pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ long diode, Vsg about 0.6 V at 100 uA
xmpn nb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 1:1 copy into the nmos diode
xmnb nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ long device for a flat mirror
xmnt cs nb vss vss sg13_lv_nmos w=3u l=0.5u ng=1 $ 150 uA tail at 1.5x, Vdsat near 0.15 V

* pair with mirror load
* The mirror copies at one half because its turn-off lags the direct pull-down, which would
* stretch the high time. At one half the duty stays within 47.5 to 52.5% at 1.4 GHz over corners.
xmn1 d1 lp cs vss sg13_lv_nmos w=4u l=0.13u ng=2 $ steers 150 uA with 0.25 V of input per side
xmn2 amp ln cs vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror near 0.15 V overdrive at 150 uA
xmp2 amp d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ half-size copy

* clock drivers
xinv1 ampb amp vdd vss sg13g2_inv_1
xinv2 clk ampb vdd vss sg13g2_inv_4
cw_clk clk vss 10f $ 50 um clock route through the counters
.ends cml2cmos
