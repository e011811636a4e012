* ring: three-stage CML HBT ring with switched bands
.subckt ring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc vss

* tail reference
xqref ictl ictl eref vss npn13G2 Nx=1                   ; one emitter against eight in each tail, so 8:1
xreref eref vss vss rppd w=1u l=6u                      ; 1.6 kOhm, 80 mV at 50 uA, eight times the tail's

* load rail
xqtop vcc vcc vtop vss npn13G2 Nx=3                     ; one Vbe below vcc so the clamp bases can sit under vcc

* clamp level
* vclamp hangs mostly from vtop, so the clamped swing follows the Vbe of xqtop and not vcc.
* The fifth of the drop that still comes from vcc offsets the converter's own rise of current
* with vcc, and the Vbe share lets the swing shrink as the ring heats.
xrcl1 vcc vclamp vss rppd w=1u l=12u                    ; 3.1 kOhm, about 105 uA at 0.33 V of drop
xrcl2 vclamp vtop vss rppd w=1u l=24.9u                 ; four fifths of the drop from the Vbe of xqtop
xrcl3 vclamp vss vss rppd w=1u l=302u                   ; one fifth of the drop from vcc
xccl vclamp vcc cap_cmim w=20u l=20u                    ; 0.6 pF holds vclamp while clamps take turns

* stage 1
xq1a o1n o3n t1 vss npn13G2 Nx=1                     ; 0.39 mA when steered, fT near 215 GHz, least load
xq1b o1p o3p t1 vss npn13G2 Nx=1                     ; pair matched to xq1a
xr1p vtop o1p vss rppd w=1u l=4u                      ; 1.1 kOhm, gm*R near 8 at balance for start-up
xr1n vtop o1n vss rppd w=1u l=4u                      ; matched to xr1p
xc1p vcc vclamp k1p vss npn13G2 Nx=1                   ; clamps the low level one Vbe under vclamp
xc1n vcc vclamp k1n vss npn13G2 Nx=1                   ; matched to xc1p
xd1p k1p o1p vss rppd w=2u l=2u                      ; 290 Ohm softens the clamp so gain survives at balance
xd1n k1n o1n vss rppd w=2u l=2u                      ; matched to xd1p
xqt1 t1 ictl et1 vss npn13G2 Nx=8                    ; eight emitters, 8:1 from xqref
xre1 et1 vss vss rppd w=4u l=3u                        ; 210 Ohm, 80 mV, same drop as xreref

* stage 2
xq2a o2n o1p t2 vss npn13G2 Nx=1                     ; 0.39 mA when steered, fT near 215 GHz, least load
xq2b o2p o1n t2 vss npn13G2 Nx=1                     ; pair matched to xq2a
xr2p vtop o2p vss rppd w=1u l=4u                      ; 1.1 kOhm, gm*R near 8 at balance for start-up
xr2n vtop o2n vss rppd w=1u l=4u                      ; matched to xr2p
xc2p vcc vclamp k2p vss npn13G2 Nx=1                   ; clamps the low level one Vbe under vclamp
xc2n vcc vclamp k2n vss npn13G2 Nx=1                   ; matched to xc2p
xd2p k2p o2p vss rppd w=2u l=2u                      ; 290 Ohm softens the clamp so gain survives at balance
xd2n k2n o2n vss rppd w=2u l=2u                      ; matched to xd2p
xqt2 t2 ictl et2 vss npn13G2 Nx=8                    ; eight emitters, 8:1 from xqref
xre2 et2 vss vss rppd w=4u l=3u                        ; 210 Ohm, 80 mV, same drop as xreref

* stage 3
xq3a o3n o2p t3 vss npn13G2 Nx=1                     ; 0.39 mA when steered, fT near 215 GHz, least load
xq3b o3p o2n t3 vss npn13G2 Nx=1                     ; pair matched to xq3a
xr3p vtop o3p vss rppd w=1u l=4u                      ; 1.1 kOhm, gm*R near 8 at balance for start-up
xr3n vtop o3n vss rppd w=1u l=4u                      ; matched to xr3p
xc3p vcc vclamp k3p vss npn13G2 Nx=1                   ; clamps the low level one Vbe under vclamp
xc3n vcc vclamp k3n vss npn13G2 Nx=1                   ; matched to xc3p
xd3p k3p o3p vss rppd w=2u l=2u                      ; 290 Ohm softens the clamp so gain survives at balance
xd3n k3n o3n vss rppd w=2u l=2u                      ; matched to xd3p
xqt3 t3 ictl et3 vss npn13G2 Nx=8                    ; eight emitters, 8:1 from xqref
xre3 et3 vss vss rppd w=4u l=3u                        ; 210 Ohm, 80 mV, same drop as xreref

* span floor caps
* The floor and the band caps place the range between the slowest top (ss, 125 C) and the
* fastest bottom (ff, 125 C). The prescaler's clock pairs load o2 by about 35 fF, so o2 gets
* a small floor only.
xcf1p o1p vss cap_cmim w=3.9u l=3.9u                    ; 23 fF floor, with the dcc input's 11 fF
xcf1n o1n vss cap_cmim w=3.9u l=3.9u                    ; matched to xcf1p
xcf2p o2p vss cap_cmim w=1.4u l=1.4u                    ; 3 fF, o2's share of the shift
xcf2n o2n vss cap_cmim w=1.4u l=1.4u                    ; matched to xcf2p
xcd3p o3p vss cap_cmim w=3.9u l=3.9u                    ; 23 fF floor of the third stage
xcd3n o3n vss cap_cmim w=3.9u l=3.9u                    ; matched to xcd3p

* third stage dummy load
xdummyp o3p vss cap_cmim w=2.7u l=2.7u                  ; 11 fF, as the dcc input on o1
xdummyn o3n vss cap_cmim w=2.7u l=2.7u                  ; matched to xdummyp

* band bit inverters
xinv0 sel0 band0 vdd vss sg13g2_inv_1
xinv1 sel1 band1 vdd vss sg13g2_inv_1
xinv2 sel2 band2 vdd vss sg13g2_inv_1

* band caps
* A switch drain sits at vss when on and floats near vss when off, because the cap blocks the ring's DC.
xk1p0 o1p b1p0 cap_cmim w=2.54u l=2.54u                 ; 9.7 fF unit, 10% of a node at band 7
xs1p0 b1p0 sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2  ; about 200 Ohm on, far under the unit reactance at 5 GHz
xk1p1 o1p b1p1 cap_cmim w=5.16u l=2.54u                 ; two units
xs1p1 b1p1 sel1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4  ; twice the unit switch
xk1p2 o1p b1p2 cap_cmim w=10.32u l=2.54u                ; four units
xs1p2 b1p2 sel2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8  ; four times the unit switch
xk1n0 o1n b1n0 cap_cmim w=2.54u l=2.54u                 ; 9.7 fF unit, 10% of a node at band 7
xs1n0 b1n0 sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2  ; about 200 Ohm on, far under the unit reactance at 5 GHz
xk1n1 o1n b1n1 cap_cmim w=5.16u l=2.54u                 ; two units
xs1n1 b1n1 sel1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4  ; twice the unit switch
xk1n2 o1n b1n2 cap_cmim w=10.32u l=2.54u                ; four units
xs1n2 b1n2 sel2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8  ; four times the unit switch
xk2p0 o2p b2p0 cap_cmim w=2.54u l=2.54u                 ; 9.7 fF unit, 10% of a node at band 7
xs2p0 b2p0 sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2  ; about 200 Ohm on, far under the unit reactance at 5 GHz
xk2p1 o2p b2p1 cap_cmim w=5.16u l=2.54u                 ; two units
xs2p1 b2p1 sel1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4  ; twice the unit switch
xk2p2 o2p b2p2 cap_cmim w=10.32u l=2.54u                ; four units
xs2p2 b2p2 sel2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8  ; four times the unit switch
xk2n0 o2n b2n0 cap_cmim w=2.54u l=2.54u                 ; 9.7 fF unit, 10% of a node at band 7
xs2n0 b2n0 sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2  ; about 200 Ohm on, far under the unit reactance at 5 GHz
xk2n1 o2n b2n1 cap_cmim w=5.16u l=2.54u                 ; two units
xs2n1 b2n1 sel1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4  ; twice the unit switch
xk2n2 o2n b2n2 cap_cmim w=10.32u l=2.54u                ; four units
xs2n2 b2n2 sel2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8  ; four times the unit switch
xk3p0 o3p b3p0 cap_cmim w=2.54u l=2.54u                 ; 9.7 fF unit, 10% of a node at band 7
xs3p0 b3p0 sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2  ; about 200 Ohm on, far under the unit reactance at 5 GHz
xk3p1 o3p b3p1 cap_cmim w=5.16u l=2.54u                 ; two units
xs3p1 b3p1 sel1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4  ; twice the unit switch
xk3p2 o3p b3p2 cap_cmim w=10.32u l=2.54u                ; four units
xs3p2 b3p2 sel2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8  ; four times the unit switch
xk3n0 o3n b3n0 cap_cmim w=2.54u l=2.54u                 ; 9.7 fF unit, 10% of a node at band 7
xs3n0 b3n0 sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2  ; about 200 Ohm on, far under the unit reactance at 5 GHz
xk3n1 o3n b3n1 cap_cmim w=5.16u l=2.54u                 ; two units
xs3n1 b3n1 sel1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4  ; twice the unit switch
xk3n2 o3n b3n2 cap_cmim w=10.32u l=2.54u                ; four units
xs3n2 b3n2 sel2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8  ; four times the unit switch

* tap routes, 40 um to the corrector (o1) and to the prescaler (o2)
cr_o1p o1p vss 8f
cr_o1n o1n vss 8f
cr_o2p o2p vss 8f
cr_o2n o2n vss 8f

* ring wiring
cw_o1p o1p vss 20f
cw_o1n o1n vss 20f
cw_o2p o2p vss 20f
cw_o2n o2n vss 20f
cw_o3p o3p vss 20f
cw_o3n o3n vss 20f
.ends ring
