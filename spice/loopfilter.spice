* loopfilter: integral capacitor, proportional RC, hold switches to vcm
.subckt loopfilter vi vp vcm hold vdd vss

* Integral capacitor C1, 30 pF in four units
xc1a vi vss cap_cmim w=70.6u l=70.6u                      ; 7.5 pF unit at 1.5 fF/um2
xc1b vi vss cap_cmim w=70.6u l=70.6u                      ; 7.5 pF unit
xc1c vi vss cap_cmim w=70.6u l=70.6u                      ; 7.5 pF unit
xc1d vi vss cap_cmim w=70.6u l=70.6u                      ; 7.5 pF unit

* Proportional path
xr vp vcm vss rppd w=1u l=30.9u                           ; 8 kOhm, 31 squares with the contact heads
xc2 vp vss cap_cmim w=43.2u l=43.2u                       ; 2.8 pF ripple capacitor

* Hold switches
xinv holdb hold vdd vss sg13g2_inv_1
xnhi vi hold vcm vss sg13_lv_nmos w=1u l=0.5u             ; long channel keeps the off leakage under 10 nA at 125 C
xphi vi holdb vcm vdd sg13_lv_pmos w=2u l=0.5u            ; twice the NMOS width for a flat on-resistance across 0.35 to 0.80 V
xnhp vp hold vcm vss sg13_lv_nmos w=1u l=0.5u             ; same switch for vp
xphp vp holdb vcm vdd sg13_lv_pmos w=2u l=0.5u            ; same switch for vp

.ends loopfilter
