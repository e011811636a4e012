* refbuf: reference clock squaring buffer
.subckt refbuf ref_in ref vdd vss

* input stage
xmp1 mid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n of 2 puts the threshold near mid-supply, 5.7 fF so 50 ohm adds 0.3 ps
xmn1 mid ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ see xmp1

* output stage
xmp2 ref mid vdd vdd sg13_lv_pmos w=7.84u l=0.13u ng=4 $ seven inv_1 for 53 fF against one inv_1 for 9 fF on fb, so both pfd inputs see 65 to 68 ps edges
xmn2 ref mid vss vss sg13_lv_nmos w=5.18u l=0.13u ng=4 $ see xmp2

.ends refbuf
