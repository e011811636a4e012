* vwin: clocked window comparators on vi
.subckt vwin vi clk vwin_lo vwin_hi vi_low vi_high vdd vss

* low comparator, decides vwin_lo > vi
xlt lt clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2                $ tail switch, decides within 1 ns at 0.35 V common mode
xli1 lx1 vwin_lo lt vss sg13_lv_nmos w=2u l=0.5u ng=1            $ 1 um2 of gate, offset against kickback onto the references
xli2 lx2 vi lt vss sg13_lv_nmos w=2u l=0.5u ng=1                 $ matches xli1
xln1 la lb lx1 vss sg13_lv_nmos w=1u l=0.13u ng=1                $ regenerative pair, small to keep the output nodes light
xln2 lb la lx2 vss sg13_lv_nmos w=1u l=0.13u ng=1                $ matches xln1
xlp1 la lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ regenerative pair
xlp2 lb la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ matches xlp1
xlr1 la clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             $ output reset
xlr2 lb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             $ output reset
xlr3 lx1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            $ internal reset, clears the memory of the last decision
xlr4 lx2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            $ internal reset

* low result latch
* The comparator nodes drive inverters rather than the latch itself, because the
* latch's input load depends on its state and gave the decision hysteresis.
xlia las la vdd vss sg13g2_inv_1
xlib lbs lb vdd vss sg13g2_inv_1
xlq vi_low lbs lqb vdd vss sg13g2_nor2_1
xlqb lqb las vi_low vdd vss sg13g2_nor2_1

* high comparator, decides vi > vwin_hi
xht ht clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2                $ tail switch, same as xlt
xhi1 hx1 vi ht vss sg13_lv_nmos w=2u l=0.5u ng=1                 $ same as xli1
xhi2 hx2 vwin_hi ht vss sg13_lv_nmos w=2u l=0.5u ng=1            $ matches xhi1
xhn1 ha hb hx1 vss sg13_lv_nmos w=1u l=0.13u ng=1                $ regenerative pair
xhn2 hb ha hx2 vss sg13_lv_nmos w=1u l=0.13u ng=1                $ matches xhn1
xhp1 ha hb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ regenerative pair
xhp2 hb ha vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ matches xhp1
xhr1 ha clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             $ output reset
xhr2 hb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             $ output reset
xhr3 hx1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            $ internal reset
xhr4 hx2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            $ internal reset

* high result latch
xhia has ha vdd vss sg13g2_inv_1
xhib hbs hb vdd vss sg13g2_inv_1
xhq vi_high hbs hqb vdd vss sg13g2_nor2_1
xhqb hqb has vi_high vdd vss sg13g2_nor2_1

.ends vwin
