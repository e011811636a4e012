* cml2cmos: prescaler output to a vdd clock
.subckt cml2cmos inp inn ibias clk vdd vcc vss

* bias
xqbias ibias ibias vss vss npn13G2 Nx=1 $ diode for the 100 uA reference, Vbe 0.79 V
xcbias ibias vss cap_cmim w=8u l=8u $ about 100 fF against kickback

* tail bias, folded into the vdd domain
xqsb pb ibias vss vss npn13G2 Nx=1 $ 100 uA pulled from the pmos diode
xmpb pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ long diode, Vsg 0.56 to 0.69 V at 100 uA over corners
xmpn nb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ 1:1 copy into the nmos diode
xmnb nb nb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ long device for a flat mirror, wide for a low Vdsat
xmnt cs nb vss vss sg13_lv_nmos w=12u l=0.5u ng=2 $ 150 uA tail at 1.5x, 133 uA with 0.15 V across it at ss and -40 C

* enable sense from the folded bias
* The block has no enable pin, so it takes its state from its own bias current: with the
* bias block off, nb carries only leakage and the weak pull-up wins by three decades.
xmsen enb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ a quarter of xmnb, 25 uA of pull-down when biased
xmpen enb vss vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak pull-up, long and narrow
xmien en enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static inverter, small
xmnen en enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static inverter, small

* off_hv at vcc while disabled, 0 while enabled
* The switches' gates follow it through 30 kohm, so the legs close over about 2 ns. Closed at
* once, they stepped sp and sn by 1.5 V through the bypass caps onto lp and ln before the sinks
* drew their current, and ln reached 1.24 V and amp 1.40 V at ff and -40 C (a deck of the
* prescaler and this block, its bias arriving at 10 ns).
xrgate off_hv gate_hv vss rppd w=0.5u l=57.4u $ 30 kohm into the two switch gates, about 60 fF
xlsn1 off_hv en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 $ pulls down against the weak pmos with a 1.14 V gate
xlsn2 on_hv enb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 $ same as xlsn1
xlsp1 off_hv on_hv vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 $ weak cross-coupled load, a quarter of the nmos width
xlsp2 on_hv off_hv vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 $ same as xlsp1

* followers and level shift
* The hv pmos opens each leg while disabled. Without it the followers, whose bases sit at vcc,
* would feed the pull-downs on lp and ln through the shift resistors.
xqfp vcc inp fp vss npn13G2 Nx=1 $ follower, a few fF on the prescaler output
xqfn vcc inn fn vss npn13G2 Nx=1
xmsp sp gate_hv fp fp sg13_hv_pmos w=8u l=0.45u ng=2 $ body on the source, wide so its drop is small against the shift resistor
xmsn sn gate_hv fn fn sg13_hv_pmos w=8u l=0.45u ng=2
xrlp sp lp vss rppd w=0.5u l=9.56u $ 5 kohm, about 0.6 V of shift
xrln sn ln vss rppd w=0.5u l=9.56u
xclp sp lp cap_cmim w=6u l=6u $ 55 fF bypass, about 4x the gate and sink load at lp
xcln sn ln cap_cmim w=6u l=6u
xqslp lp r vss vss npn13G2 Nx=1 $ copy of the replica current
xqsln ln r vss vss npn13G2 Nx=1
xmdlp lp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds lp low while disabled
xmdln ln pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pull-downs let go after the legs have closed
* While the switches' gates fall, their gate and well charge pulls sp and sn, and through the
* bypass caps lp and ln, below vss (0.24 V at ff and -40 C with the pull-downs already off). The
* pull-downs therefore follow en's complement through 50 kohm and 80 fF and let go about 4 ns
* after enable. The delay has its own inverter, because on enb it slowed the weak pull-up. amp is
* parked with them, since a floating amp was pumped 75 mV over vdd by ln through xmn2.
xmpdr pdr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static inverter, small
xmndr pdr en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static inverter, small
xrpd pdr pd vss rppd w=0.5u l=95.6u $ 50 kohm
xcpd pd vss cap_cmim w=7.3u l=7.3u $ 80 fF, 4 ns with xrpd

* replica of the level shift
* Two units from each leg's switch output into an npn diode carry the mean of the two legs'
* currents, and the sinks copy it, so lp and ln sit one Vbe above vss whatever vcc is. The replica
* hangs on the same switch outputs, so it follows the legs with no lag during the supply ramp.
xrrp1 sp rp vss rppd w=0.5u l=9.56u $ 5 kohm unit, two in series make the 10 kohm half of a 5 kohm replica
xrrp2 rp r vss rppd w=0.5u l=9.56u
xrrn1 sn rn vss rppd w=0.5u l=9.56u
xrrn2 rn r vss rppd w=0.5u l=9.56u
xqdr r r vss vss npn13G2 Nx=1 $ sets the sinks of both legs
xcr r vss cap_cmim w=4u l=4u $ 25 fF on the sinks' bases, without it ngspice stopped on a time step too small in xqdr at ff and 125 C

* pair with mirror load
* The mirror copies at one half because its turn-off lags the direct pull-down, which would
* stretch the high time. At one half the clock's duty read 45% at 1 GHz at ss and -40 C, in a deck
* of the prescaler and this block.
xmn1 d1 lp cs vss sg13_lv_nmos w=4u l=0.13u ng=2 $ steers 150 uA with 0.25 V of input per side
xmn2 amp ln cs vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror near 0.15 V overdrive at 150 uA
xmp2 amp d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ half-size copy
xmna amp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ parks amp low with lp and ln, no crowbar in xinv1

* clock drivers
xinv1 ampb amp vdd vss sg13g2_inv_1
xinv2 clk ampb vdd vss sg13g2_inv_4
cw_clk clk vss 10f $ 50 um clock route through the counters
.ends cml2cmos
