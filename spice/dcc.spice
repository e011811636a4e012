* dcc: duty-cycle corrector
* sinp and sinn are the output buffer's outputs: the trim senses the duty there, so the
* buffer's offset and load mismatch are inside the loop.
.subckt dcc inp inn code0 code1 code2 code3 code4 code5 ibias cmp_clk outp outn sinp sinn senp senn cmp
+ vdd vcc vss

* bias
xqbias ibias ibias ebias vss npn13G2 Nx=1              $ 100 uA reference diode
xrbias ebias vss vss rppd w=1u l=7.55u                  $ 2 kOhm, 0.2 V of degeneration for mirror accuracy
xqt1 tail1 ibias et1 vss npn13G2 Nx=3                   $ 3x area and 1/3 of the resistor gives 300 uA
xrt1 et1 vss vss rppd w=2u l=4.93u                      $ 667 Ohm
xqt2 tail2 ibias et2 vss npn13G2 Nx=6                   $ 600 uA, same density as the reference
xrt2 et2 vss vss rppd w=4u l=4.92u                      $ 333 Ohm
xqdac dacsink ibias edac vss npn13G2 Nx=1               $ DAC reference, 16 unit currents
xrdac edac vss vss rppd w=0.5u l=20.6u                  $ 10.6 kOhm, 22.5 uA, sets the DAC unit and so the LSB
xmpd dacsink dacsink vcc vcc sg13_hv_pmos w=4u l=2u ng=2    $ 1:1 turn-around, long for matching
xmpm dacref dacsink vcc vcc sg13_hv_pmos w=4u l=2u ng=2
xmdac dacref dacref vss vss sg13_hv_nmos w=16u l=2u ng=16   $ 16 DAC units, l = 2 um for matching

* offset stage
xq1a s1n inp tail1 vss npn13G2 Nx=1                     $ 300 uA, fT near 190 GHz, small load on the ring
xq1b s1p inn tail1 vss npn13G2 Nx=1
xr1a vcc s1p vss rppd w=2u l=7.53u                      $ 1 kOhm, 300 mV per side
xr1b vcc s1n vss rppd w=2u l=7.53u

* offset DAC
* A set bit sinks its current from s1n, so the duty of outp rises with the code.
* The fixed unit on s1p makes code 32 the zero-offset code.
xmu0 s1p dacref vss vss sg13_hv_nmos w=1u l=2u ng=1        $ fixed unit, balances the odd code count
xmc0 src0 dacref vss vss sg13_hv_nmos w=1u l=2u ng=1       $ bit 0, one unit
xmc1 src1 dacref vss vss sg13_hv_nmos w=2u l=2u ng=2       $ bit 1, two units
xmc2 src2 dacref vss vss sg13_hv_nmos w=4u l=2u ng=4       $ bit 2, four units
xmc3 src3 dacref vss vss sg13_hv_nmos w=8u l=2u ng=8       $ bit 3, eight units
xmc4 src4 dacref vss vss sg13_hv_nmos w=16u l=2u ng=16     $ bit 4, 16 units
xmc5 src5 dacref vss vss sg13_hv_nmos w=32u l=2u ng=32     $ bit 5, 32 units

* Thick-oxide switches take the vcc-domain drains while their gates swing only 0 to vdd.
xms0a s1n on0 src0 vss sg13_hv_nmos w=1u l=0.45u ng=1      $ minimum useful size, s1 is a 1 kOhm node
xms0b s1p off0 src0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xms1a s1n on1 src1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xms1b s1p off1 src1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xms2a s1n on2 src2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xms2b s1p off2 src2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xms3a s1n on3 src3 vss sg13_hv_nmos w=2u l=0.45u ng=2      $ bits 3 to 5 at 8 uA/um, so the DAC sources keep 0.25 V at ss
xms3b s1p off3 src3 vss sg13_hv_nmos w=2u l=0.45u ng=2
xms4a s1n on4 src4 vss sg13_hv_nmos w=4u l=0.45u ng=4
xms4b s1p off4 src4 vss sg13_hv_nmos w=4u l=0.45u ng=4
xms5a s1n on5 src5 vss sg13_hv_nmos w=8u l=0.45u ng=8
xms5b s1p off5 src5 vss sg13_hv_nmos w=8u l=0.45u ng=8

* code buffers
xic0 off0 code0 vdd vss sg13g2_inv_1
xib0 on0 off0 vdd vss sg13g2_inv_1
xic1 off1 code1 vdd vss sg13g2_inv_1
xib1 on1 off1 vdd vss sg13g2_inv_1
xic2 off2 code2 vdd vss sg13g2_inv_1
xib2 on2 off2 vdd vss sg13g2_inv_1
xic3 off3 code3 vdd vss sg13g2_inv_1
xib3 on3 off3 vdd vss sg13g2_inv_1
xic4 off4 code4 vdd vss sg13g2_inv_1
xib4 on4 off4 vdd vss sg13g2_inv_1
xic5 off5 code5 vdd vss sg13g2_inv_1
xib5 on5 off5 vdd vss sg13g2_inv_1

* limiting stage
xq2a outn s1p tail2 vss npn13G2 Nx=1                    $ 600 uA switched, fT near 250 GHz
xq2b outp s1n tail2 vss npn13G2 Nx=1
* The averager senses after the output buffer, so the loads' mismatch moves the duty
* before trim only. At 6 by 11.3 um it is 0.2% sigma each.
xr2a vcc outp vss rppd w=6u l=11.3u                     $ 500 Ohm, 300 mV per side, half of stage 1 for the outbuf load
xr2b vcc outn vss rppd w=6u l=11.3u                     $ about 3 fF more on each output than the 2 um part
cw_outp outp vss 10f                                    $ 50 um to the outbuf
cw_outn outn vss 10f

* averager
* It nulls the mean of sinp - sinn, the output buffer's outputs, so the buffer's input
* offset on the corrector's slow edges is trimmed with the rest. Two sections, so the
* 4 GHz ripple left at the comparator input is far below one LSB. The preamplifier gates
* add about 1.6 pF to each sense node and set most of the main pole.
xrap sinp avp vss rppd w=0.5u l=6.62u                   $ 3.5 kOhm, 14 times the outbuf load, so it takes 7% of the swing
xran sinn avn vss rppd w=0.5u l=6.62u
xcap avp vss cap_cmim w=12.9u l=12.9u                   $ 250 fF, 0.9 ns ripple pole
xcan avn vss cap_cmim w=12.9u l=12.9u
xrbp avp senp vss rppd w=0.5u l=4.65u                   $ 2.5 kOhm, 6 kOhm into 1.85 pF sets tau near 12 ns
xrbn avn senn vss rppd w=0.5u l=4.65u
xcbp senp vss cap_cmim w=11.55u l=11.55u                $ 200 fF, steadies tau against the gate capacitance
xcbn senn vss cap_cmim w=11.55u l=11.55u

* comparator preamplifier
* Thick-oxide MOS inputs draw no current from the averager, and the kit gives every
* npn13G2 a 10% area mismatch whatever its size, so a bipolar pair would sit near 3.7 mV.
xmp1 pre_n senp epre vss sg13_hv_nmos w=240u l=2.5u ng=24  $ 600 um2 for 0.4 mV offset sigma, W/L = 96 keeps 10 uA in weak inversion
xmp2 pre_p senn epre vss sg13_hv_nmos w=240u l=2.5u ng=24
xrp1 vcc pre_n vss rppd w=0.5u l=127.7u                 $ 65 kOhm, 0.65 V drop leaves the followers room at ss, gain near 15
xrp2 vcc pre_p vss rppd w=0.5u l=127.7u
xqtp epre ibias etp vss npn13G2 Nx=1                    $ 20 uA tail
xrtp etp vss vss rppd w=0.5u l=21.4u                    $ 11 kOhm, 20 uA with the Vbe step of the 5:1 ratio

* level shift to the core domain
* The followers take their drains from vdd, so the latch gates never rise above vdd.
xmf1 vdd pre_n lsn vss sg13_hv_nmos w=16u l=2u ng=2     $ about 1 V down to the latch common mode, 32 um2 for matching
xmf2 vdd pre_p lsp vss sg13_hv_nmos w=16u l=2u ng=2
xmg1 lsn dacref vss vss sg13_hv_nmos w=20u l=4u ng=10   $ about 14 uA at the W/L of ten DAC units, 80 um2 for matching
xmg2 lsp dacref vss vss sg13_hv_nmos w=20u l=4u ng=10
xckn lsn vss cap_cmim w=11.55u l=11.55u                 $ 200 fF soaks up the latch kickback, which the follower mismatch turned into offset
xckp lsp vss cap_cmim w=11.55u l=11.55u

* latch
xick0 clkb cmp_clk vdd vss sg13g2_inv_1
xick1 clk clkb vdd vss sg13g2_inv_1
xmlt ltail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2           $ tail, evaluates while cmp_clk is high
xml1 ld1 lsp ltail vss sg13_lv_nmos w=16u l=0.5u ng=4            $ input pair, 8 um2, 2 mV sigma ahead of a preamplifier gain of 15
xml2 ld2 lsn ltail vss sg13_lv_nmos w=16u l=0.5u ng=4
xml3 lo1 lo2 ld1 vss sg13_lv_nmos w=4u l=1u ng=1               $ regeneration pairs at 4 um2 for matching, speed is not needed at 125 MHz
xml4 lo2 lo1 ld2 vss sg13_lv_nmos w=4u l=1u ng=1
xml5 lo1 lo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xml6 lo2 lo1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmr1 lo1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ precharge switches
xmr2 lo2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr3 ld1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr4 ld2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output latch
xis set lo1 vdd vss sg13g2_inv_1
xir reset lo2 vdd vss sg13g2_inv_1
xnq cmp reset cmp_n vdd vss sg13g2_nor2_1
xnqb cmp_n set cmp vdd vss sg13g2_nor2_1

.ends dcc
