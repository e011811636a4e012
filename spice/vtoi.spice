* vtoi: dual-input V-to-I for the ring tail
.subckt vtoi vi vp vcm ibias ictl vdd vcc vss

* reference
* The cascode's gate sits one Vgs above xmn0, so xmn1's drain matches xmn0's whatever vdd.
* With its gate at vdd the copy moved 43 %/V with vdd.
xmcd ibias ibias nb vss sg13_hv_nmos w=20u l=1u ng=4        ; replica of xmc1, leaves the bias source 1.2 V
xmn0 nb nb vss vss sg13_lv_nmos w=10u l=1u ng=2             ; 50 uA at Vgs 0.40 V
xmn1 cas nb vss vss sg13_lv_nmos w=10u l=1u ng=2            ; 1:1 copy of xmn0
xmc1 ref ibias cas vss sg13_hv_nmos w=20u l=1u ng=4         ; holds xmn1's drain near 0.4 V, under the lv limit
xmp0 ref ref vcc vcc sg13_hv_pmos w=25u l=1u ng=5           ; five 10 uA units

* integral pair
xmpt tail ref vcc vcc sg13_hv_pmos w=10u l=1u ng=2          ; 20 uA pair tail
xmpa vss vi srca vcc sg13_hv_pmos w=40u l=1u ng=8          ; weak inversion at 10 uA, gm/ID near 13
xmpb sum vcm srcb vcc sg13_hv_pmos w=40u l=1u ng=8          ; matched to xmpa
xrsa tail srca vss rppd w=1u l=55u                          ; 14 kOhm, +-4 uA over +-0.225 V of vi
xrsb tail srcb vss rppd w=1u l=55u                          ; matched to xrsa
xmpf sum ref vcc vcc sg13_hv_pmos w=15u l=1u ng=3           ; 30 uA fixed, so the pair moves I(vi) by +-10%

* sum mirror
xmnb sum sum vss vss sg13_hv_nmos w=10u l=1u ng=2           ; 40 uA at Vgs 0.88 V, keeps xmpb saturated
xmnc mir sum vss vss sg13_hv_nmos w=10u l=1u ng=2           ; 1:1 copy of I(vi)
xmpd mir mir vcc vcc sg13_hv_pmos w=50u l=1u ng=10         ; ten 4 uA units of I(vi)

* output share
xmpo ictl mir vcc vcc sg13_hv_pmos w=45u l=1u ng=9          ; 0.9 of I(vi) straight to the ring
xmpq ptail mir vcc vcc sg13_hv_pmos w=30u l=1u ng=6         ; 0.6 of I(vi) steered by vp

* proportional pair
xmpc vss vp srcc vcc sg13_hv_pmos w=40u l=1u ng=8           ; gm/ID near 11 at 12 uA
xmpe ictl vcm srce vcc sg13_hv_pmos w=40u l=1u ng=8         ; matched to xmpc
xrpc ptail srcc vss rppd w=1u l=68u                         ; 17.5 kOhm sets alpha near 0.32 per volt at 48 uA
xrpe ptail srce vss rppd w=1u l=68u                         ; matched to xrpc

.ends vtoi
