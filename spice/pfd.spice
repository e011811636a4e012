* pfd: tri-state phase-frequency detector with balanced complementary outputs
.subckt pfd ref fb hold up upb dn dnb vdd vss

* up flop, clocked by ref
xmp1u x_up_top ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge has the whole low half period, kept small for 2.9 fF on ref
xmp2u x_up rst x_up_top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ series with xmp1u, opens the precharge while rst is high so xmn1u never fights it
xmn1u x_up rst vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ clears the 5 fF on x, sits in the reset loop
xmp3u y_up x_up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ restores the 6 fF on y after reset, matched to the pull-down stack
xmn2u y_up ref y_up_foot vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clock device on top, its foot is already discharged, y falls 40 ps after ref
xmn3u y_up_foot x_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same width as xmn2u
xmp4u q_up y_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n of 2 for 211 against 400 uA/um, drives both branches and the coincidence gate, 22 fF
xmn4u q_up y_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ see xmp4u

* up true and complement branches
xmp5u true_up q_up vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ fanout of 3 into the 13 fF output gate
xmn5u true_up q_up vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ see xmp5u
xmn7u comp_up vdd q_up vss sg13_lv_nmos w=0.63u l=0.13u ng=1 $ pass gate in place of xmp5u/xmn5u, narrow nmos sets the falling edge
xmp7u comp_up vss q_up vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ wide pmos carries the rising edge, ratio set for under 1 ps of lag at tt, ss and ff
xmp9u comp_up true_up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak inner cross-coupling, a fifth of the branch drive
xmn9u comp_up true_up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
xmp10u true_up comp_up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xmp9u
xmn10u true_up comp_up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xmn9u
xmp6u up true_up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two pump cells and 30 um of route, 18 fF, 55 ps edges at tt
xmn6u up true_up vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ see xmp6u
xmp8u upb comp_up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ equal to xmp6u, same load
xmn8u upb comp_up vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ equal to xmn6u
xmp20u upb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ output cross-coupling at a quarter of the driver, holds the crossings together at ss
xmn20u upb up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ see xmp20u
xmp21u up upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as xmp20u
xmn21u up upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xmn20u

* dn flop, clocked by fb
xmp1d x_dn_top fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge has the whole low half period, kept small for 2.9 fF on fb
xmp2d x_dn rst x_dn_top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ series with xmp1d, opens the precharge while rst is high so xmn1d never fights it
xmn1d x_dn rst vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ clears the 5 fF on x, sits in the reset loop
xmp3d y_dn x_dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ restores the 6 fF on y after reset, matched to the pull-down stack
xmn2d y_dn fb y_dn_foot vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clock device on top, its foot is already discharged, y falls 40 ps after fb
xmn3d y_dn_foot x_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same width as xmn2d
xmp4d q_dn y_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n of 2 for 211 against 400 uA/um, drives both branches and the coincidence gate, 22 fF
xmn4d q_dn y_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ see xmp4d

* dn true and complement branches
xmp5d true_dn q_dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ fanout of 3 into the 13 fF output gate
xmn5d true_dn q_dn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ see xmp5d
xmn7d comp_dn vdd q_dn vss sg13_lv_nmos w=0.63u l=0.13u ng=1 $ pass gate in place of xmp5d/xmn5d, narrow nmos sets the falling edge
xmp7d comp_dn vss q_dn vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ wide pmos carries the rising edge, ratio set for under 1 ps of lag at tt, ss and ff
xmp9d comp_dn true_dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak inner cross-coupling, a fifth of the branch drive
xmn9d comp_dn true_dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
xmp10d true_dn comp_dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xmp9d
xmn10d true_dn comp_dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xmn9d
xmp6d dn true_dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two pump cells and 30 um of route, 18 fF, 55 ps edges at tt
xmn6d dn true_dn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ see xmp6d
xmp8d dnb comp_dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ equal to xmp6d, same load
xmn8d dnb comp_dn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ equal to xmn6d
xmp20d dnb dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ output cross-coupling at a quarter of the driver, holds the crossings together at ss
xmn20d dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ see xmp20d
xmp21d dn dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as xmp20d
xmn21d dn dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xmn20d

* coincidence gate
xmp11 both_b q_up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives only the reset gate, 7 fF
xmp12 both_b q_dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as xmp11
xmn11 both_b q_up stack_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ two half-width stacks in both orders, so up and dn load and trigger alike
xmn12 stack_a q_dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ see xmn11
xmn13 both_b q_dn stack_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ see xmn11
xmn14 stack_b q_up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ see xmn11

* reset gate, forced by hold
xmp17 hold_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static level, small
xmn17 hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static level, small
xmp18 rst both_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ four reset gates and the route, 11 fF
xmp19 rst hold_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ as xmp18
xmn18 rst both_b rst_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack of two, same pull-down as the pmos pull-up
xmn19 rst_stack hold_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ see xmn18
cw_rst rst vss 4f $ 20 um across both flops

.ends pfd
