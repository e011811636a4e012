* bias: bandgap-referenced currents, pump references and vcm
.subckt bias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc ibias_c2c
+ ibias_dcc ibias_out vcm vwin_lo vwin_hi vdd vcc vss

* enable and its vcc-level copies
xinv_en enb enable vdd vss sg13g2_inv_1
xls_n1 enb_hv enable vss vss sg13_hv_nmos w=2u l=0.5u ng=1      $ pulls down against the weak pmos with a 1.14 V gate
xls_n2 en_hv enb vss vss sg13_hv_nmos w=2u l=0.5u ng=1          $ same as xls_n1
xls_p1 enb_hv en_hv vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1     $ weak cross-coupled load, a quarter of the nmos width
xls_p2 en_hv enb_hv vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1     $ same as xls_p1

* current-mode bandgap core
* The core's npn13G2 run with the kit's self-heating switch off (selft=0), because with it on
* the osc bench's operating point at tt is not found (Design failures, Settling run stopped at
* 1.08 us in the bandgap diode). Each device dissipates under 10 uW, about 0.1 K of heating.
xq1 qa qa vss vss npn13G2 Nx=1 selft=0                        $ unit emitter of the 8:1 pair
xq2_1 qc qc vss vss npn13G2 Nx=1 selft=0                        $ eight units against xq1 for 54 mV of dVbe
xq2_2 qc qc vss vss npn13G2 Nx=1 selft=0                        $ part of the eight-unit emitter
xq2_3 qc qc vss vss npn13G2 Nx=1 selft=0                        $ part of the eight-unit emitter
xq2_4 qc qc vss vss npn13G2 Nx=1 selft=0                        $ part of the eight-unit emitter
xq2_5 qc qc vss vss npn13G2 Nx=1 selft=0                        $ part of the eight-unit emitter
xq2_6 qc qc vss vss npn13G2 Nx=1 selft=0                        $ part of the eight-unit emitter
xq2_7 qc qc vss vss npn13G2 Nx=1 selft=0                        $ part of the eight-unit emitter
xq2_8 qc qc vss vss npn13G2 Nx=1 selft=0                        $ part of the eight-unit emitter
xr1 qb qc vss rppd w=1u l=49.75u                                 $ dVbe over 12.8 kOhm sets 4.2 uA PTAT
xr3a qa vss vss rppd w=1u l=324.8u                               $ 6.5 times xr1, flattens the ladder from -40 to 125 C
xr3b qb vss vss rppd w=1u l=324.8u                               $ matches xr3a
xpa qa g vcc vcc sg13_hv_pmos w=8u l=2u ng=1                     $ unit leg, 12.5 uA at 0.35 V overdrive
xpb qb g vcc vcc sg13_hv_pmos w=8u l=2u ng=1                     $ unit leg

* core amplifier
xpt ct g vcc vcc sg13_hv_pmos w=16u l=2u ng=2                    $ two units, 25 uA tail
xpi1 cd1 qa ct vcc sg13_hv_pmos w=10u l=1u ng=1                  $ wide pair for low offset against 54 mV of dVbe
xpi2 cd2 qb ct vcc sg13_hv_pmos w=10u l=1u ng=1                  $ matches xpi1
xni1 cd1 cd1 vss vss sg13_hv_nmos w=2u l=1u ng=1                 $ mirror load at 12.5 uA
xni2 cd2 cd1 vss vss sg13_hv_nmos w=2u l=1u ng=1                 $ matches xni1
xcc cd2 vss cap_cmim w=26u l=26u                                 $ 1 pF dominant pole, under the pole of the gate line
xmx g cd2 vss vss sg13_hv_nmos w=8u l=1u ng=4                    $ four loads wide for 50 uA at the load's Vgs, so no systematic offset
xmd g g vcc vcc sg13_hv_pmos w=32u l=2u ng=4                     $ four units, lowers the gate-line impedance
xoff_cd cd2 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1            $ holds xmx off while disabled
xoff_g g en_hv vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1             $ parks the gate line at vcc while disabled

* start-up
xps s g vcc vcc sg13_hv_pmos w=8u l=2u ng=1                      $ unit leg senses the core current
xns s s vss vss sg13_hv_nmos w=2u l=1u ng=1                      $ diode for the sense current
xnk t s vss vss sg13_hv_nmos w=2u l=1u ng=1                      $ copies the sense current against xpk
xpk t enb_hv vcc vcc sg13_hv_pmos w=0.5u l=4u ng=1               $ about 6 uA of pull-up, half the nominal leg
* t is clamped at two Vgs, so the kick lifts cd2 quickly to about one Vgs of xmx and then
* only creeps. From an unclamped t a 1 by 1 um kick ran cd2 to 1.35 V before the sense leg
* saw any core current, and the overshoot of every current drove vcm_ref to 1.7 V at ff,
* over the 1.32 V that the buffer's sg13_lv gate may see.
xkick vcc t cd2 vss sg13_hv_nmos w=4u l=1u ng=1                  $ wide, so the clamp and not the device sets cd2
xclt1 t t tc vss sg13_hv_nmos w=1u l=1u ng=1                     $ clamp diode, takes the pull-up of xpk near 1.9 V with xclt2
xclt2 tc tc vss vss sg13_hv_nmos w=1u l=1u ng=1                  $ second clamp diode
xinj vcc t qa vss sg13_hv_nmos w=0.5u l=2u ng=1                  $ unbalances the amplifier while t is high
xoff_t t enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1               $ keeps the kick off while disabled

* window ladder
* The window references carry large kickback capacitors, so they get their own ladder
* to keep vcm and the pump taps fast. At 25 uA through 31.5 kOhm they took up to 0.96 us
* to settle after enable, so the ladder runs at 100 uA through four strings in parallel.
xpwin vwin_hi g vcc vcc sg13_hv_pmos w=64u l=2u ng=8             $ eight units, 100 uA
xrwa1 vwin_hi vwin_lo vss rppd w=1u l=66.39u                     $ 17.1 kOhm, 0.790 V to 0.354 V at 25 uA
xrwa2 vwin_hi vwin_lo vss rppd w=1u l=66.39u                     $ same as xrwa1, whole strings keep the ratio
xrwa3 vwin_hi vwin_lo vss rppd w=1u l=66.39u                     $ same as xrwa1
xrwa4 vwin_hi vwin_lo vss rppd w=1u l=66.39u                     $ same as xrwa1
xrwb1 vwin_lo vss vss rppd w=1u l=53.84u                        $ 13.9 kOhm, 0.354 V at 25 uA
xrwb2 vwin_lo vss vss rppd w=1u l=53.84u                        $ same as xrwb1
xrwb3 vwin_lo vss vss rppd w=1u l=53.84u                        $ same as xrwb1
xrwb4 vwin_lo vss vss rppd w=1u l=53.84u                        $ same as xrwb1
xcwl vwin_lo vss cap_cmim w=37u l=37u                            $ 2 pF holds comparator kickback near 1 mV
xcwh vwin_hi vss cap_cmim w=52u l=52u                            $ 4 pF, twice xcwl because the ladder top sees twice the resistance

* vcm and pump ladder
xplad vcm_ref g vcc vcc sg13_hv_pmos w=16u l=2u ng=2             $ two units, 25 uA
xrlc vcm_ref tap11 vss rppd w=1u l=46.47u                        $ 12 kOhm, 0.58 V to 0.275 V
xrl11 tap11 tap10 vss rppd w=1u l=3.56u                          $ 1 kOhm unit, 25 mV per pump code step
xrl10 tap10 tap9 vss rppd w=1u l=3.56u                           $ unit
xrl9 tap9 tap8 vss rppd w=1u l=3.56u                             $ unit
xrl8 tap8 tap7 vss rppd w=1u l=3.56u                             $ unit
xrl7 tap7 tap6 vss rppd w=1u l=3.56u                             $ unit
xrl6 tap6 tap5 vss rppd w=1u l=3.56u                             $ unit
xrl5 tap5 tap4 vss rppd w=1u l=3.56u                             $ unit
xrl4 tap4 tap3 vss rppd w=1u l=3.56u                             $ unit
xrl3 tap3 tap2 vss rppd w=1u l=3.56u                             $ unit
xrl2 tap2 tap1 vss rppd w=1u l=3.56u                             $ unit
xrl1 tap1 vss vss rppd w=1u l=3.56u                              $ unit
xcvr vcm_ref vss cap_cmim w=13u l=13u                            $ 0.25 pF filters the buffer input

* pump code taps
xinv_c0 code0b pump_code0 vdd vss sg13g2_inv_1
xinv_c1 code1b pump_code1 vdd vss sg13g2_inv_1
xinv_c2 code2b pump_code2 vdd vss sg13g2_inv_1
xs0a m00 code0b tap4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ carries no current, minimum size
xs0b m00 pump_code0 tap5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ minimum size
xs0c m01 code0b tap6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ minimum size
xs0d m01 pump_code0 tap7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ minimum size
xs0e m02 code0b tap8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ minimum size
xs0f m02 pump_code0 tap9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ minimum size
xs0g m03 code0b tap10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ minimum size
xs0h m03 pump_code0 tap11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum size
xs1a m10 code1b m00 vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ minimum size
xs1b m10 pump_code1 m01 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ minimum size
xs1c m11 code1b m02 vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ minimum size
xs1d m11 pump_code1 m03 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ minimum size
xs2a vref code2b m10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ minimum size
xs2b vref pump_code2 m11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ minimum size
xcvref vref vss cap_cmim w=13u l=13u                             $ 0.25 pF filters the tap

* vdd bias line
xpnb nb g vcc vcc sg13_hv_pmos w=8u l=2u ng=1                    $ unit leg into the vdd domain
xnb nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1                    $ diode at 12.5 uA
xnb2 pb nb vss vss sg13_lv_nmos w=2u l=1u ng=1                   $ copies xnb
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1                    $ diode for the amplifier tails

* proportional pump current, vref over rppd
xtp tp pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1                    $ 12.5 uA tail, copies xpb
xip1 dp1 vref tp vdd sg13_lv_pmos w=8u l=1u ng=1                 $ long pair for gain, inputs 0.1 to 0.28 V
xip2 dp2 fbp tp vdd sg13_lv_pmos w=8u l=1u ng=1                  $ matches xip1
xlp1 dp1 dp1 vss vss sg13_lv_nmos w=4u l=2u ng=1                 $ long load for gain, 0.35 V keeps the pair saturated
xlp2 dp2 dp1 vss vss sg13_lv_nmos w=4u l=2u ng=1                 $ matches xlp1
xcp dp2 vss cap_cmim w=18u l=18u                                 $ 0.5 pF dominant pole
xgp gp dp2 vss vss sg13_lv_nmos w=4u l=2u ng=1                   $ same as xlp2 at the same current, so no systematic offset
xdgp gp gp sp vdd sg13_lv_pmos w=2u l=2u ng=1                    $ 1/6 of xpassp, 6.2 uA at code 4
xswp sp enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2              $ 20 mV at 100 uA, opens every leg while disabled
xpassp fbp gp sp vdd sg13_lv_pmos w=12u l=2u ng=2                $ Vov near 0.35 V, headroom left at code 7 and 1.14 V
xoutp ibias_p gp sp vdd sg13_lv_pmos w=12u l=2u ng=2             $ 1:1 copy of xpassp
xrbp fbp vss vss rppd w=1u l=20.63u                              $ 5.4 kOhm, 0.2 V gives 37 uA

* integral pump current, vref over rppd
xti ti pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1                    $ 12.5 uA tail, copies xpb
xii1 di1 vref ti vdd sg13_lv_pmos w=8u l=1u ng=1                 $ long pair for gain, inputs 0.1 to 0.28 V
xii2 di2 fbi ti vdd sg13_lv_pmos w=8u l=1u ng=1                  $ matches xii1
xli1 di1 di1 vss vss sg13_lv_nmos w=4u l=2u ng=1                 $ long load for gain, 0.35 V keeps the pair saturated
xli2 di2 di1 vss vss sg13_lv_nmos w=4u l=2u ng=1                 $ matches xli1
xci di2 vss cap_cmim w=18u l=18u                                 $ 0.5 pF dominant pole
xgi gi di2 vss vss sg13_lv_nmos w=4u l=2u ng=1                   $ same as xli2 at the same current, so no systematic offset
xdgi gi gi si vdd sg13_lv_pmos w=2u l=2u ng=1                    $ 1/3.3 of xpassi, 6.1 uA at code 4
xswi si enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1              $ 20 mV at 50 uA, opens every leg while disabled
xpassi fbi gi si vdd sg13_lv_pmos w=6.5u l=2u ng=1               $ 20/37 of xpassp for the same Vsg
xouti ibias_i gi si vdd sg13_lv_pmos w=6.5u l=2u ng=1            $ 1:1 copy of xpassi
xrbi fbi vss vss rppd w=1u l=38.38u                              $ 10 kOhm, 0.2 V gives 20 uA
xoffpb pb enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ parks the tails off while disabled

* vcm buffer
xvt vt nb vss vss sg13_lv_nmos w=4u l=1u ng=2                    $ 25 uA tail, twice xnb
xvi1 vd1 vcm vt vss sg13_lv_nmos w=2u l=1u ng=1                  $ modest gm sets the unity-gain frequency with xvcc
xvi2 vd2 vcm_ref vt vss sg13_lv_nmos w=2u l=1u ng=1              $ matches xvi1
xvl1 vd1 vd1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1               $ mirror load at 12.5 uA
xvl2 vd2 vd1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1               $ matches xvl1
xvo vcm vd2 vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8               $ sixteen loads wide for 200 uA at the load's Vsg
xvsnk vcm nb vss vss sg13_lv_nmos w=32u l=1u ng=8                $ sixteen xnb, 200 uA, for gm and a 50 uA sink
xvcc vd2 vz cap_cmim w=18u l=18u                                 $ 0.5 pF Miller capacitor
xvrz vz vcm vss rppd w=1u l=3.62u                                $ 1 kOhm puts the zero near the output pole
xvoffg vd2 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ holds xvo off while disabled
xvoff vcm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             $ grounds vcm while disabled

* output currents
xovtoi ibias_vtoi g vcc vcc sg13_hv_pmos w=32u l=2u ng=4         $ four units, 50 uA
xopsc ibias_psc g vcc vcc sg13_hv_pmos w=64u l=2u ng=8           $ eight units, 100 uA
xoc2c ibias_c2c g vcc vcc sg13_hv_pmos w=64u l=2u ng=8           $ eight units, 100 uA
xodcc ibias_dcc g vcc vcc sg13_hv_pmos w=64u l=2u ng=8           $ eight units, 100 uA
xoout ibias_out g vcc vcc sg13_hv_pmos w=64u l=2u ng=8           $ eight units, 100 uA

.ends bias
