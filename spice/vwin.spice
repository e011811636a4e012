* vwin: clocked window comparators on vi
.subckt vwin vi clk vwin_lo vwin_hi vi_low vi_high vdd vss

* low comparator, decides vwin_lo > vi
* The low comparator has a pmos input because at ss and -40 C the nmos pair does not
* conduct at 0.35 V of common mode. It evaluates while clk is high, like the high one.
xclkb clkb clk vdd vss sg13g2_inv_1
xlt lt clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1               $ tail switch, as wide as xht. At 4 um the tt bench stopped on a timestep error in the bias block
xli1 lx1 vwin_lo lt vdd sg13_lv_pmos w=2u l=0.5u ng=1            $ 1 um2 of gate, offset against kickback onto the references
xli2 lx2 vi lt vdd sg13_lv_pmos w=2u l=0.5u ng=1                 $ matches xli1
xlp1 la lb lx1 vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ regenerative pair, small to keep the output nodes light
xlp2 lb la lx2 vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ matches xlp1
xln1 la lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1                $ regenerative pair
xln2 lb la vss vss sg13_lv_nmos w=1u l=0.13u ng=1                $ matches xln1
xlr1 la clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ output reset, low
xlr2 lb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ output reset, low
xlr3 lx1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ internal reset, clears the memory of the last decision
xlr4 lx2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ internal reset

* low result latch
* The comparator nodes drive inverters rather than the latch itself, because the
* latch's input load depends on its state and gave the decision hysteresis. Both nodes
* rest low, so the latch is a nand pair set by whichever inverter output falls.
xlia las la vdd vss sg13g2_inv_1
xlib lbs lb vdd vss sg13g2_inv_1
xlq vi_low lbs lqb vdd vss sg13g2_nand2_1
xlqb lqb las vi_low vdd vss sg13g2_nand2_1

* high comparator, decides vi > vwin_hi
xht ht clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2                $ tail switch, decides within 1 ns at 0.8 V common mode
xhi1 hx1 vi ht vss sg13_lv_nmos w=2u l=0.5u ng=1                 $ 1 um2 of gate, offset against kickback onto the references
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
