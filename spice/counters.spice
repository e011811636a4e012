* counters: TSPC pulse-swallow program and swallow counters
.subckt counters clk p0 p1 s0 s1 fb mc vdd vss

* load value 8 - P from the p code, P = 8 also for p = 11
xlp1 load1 p1 p0 vdd vss sg13g2_nor2_1 $ static decode, smallest cell
xlp0 load0 p1 p0 vdd vss sg13g2_nor2b_1 $ static decode, smallest cell

* program counter next state, counting up to 7 and reloading
xtc tc c0 c1 c2 vdd vss sg13g2_and3_1 $ drives four loads within a 714 ps clock period
xc0n c0n c0 vdd vss sg13g2_inv_1 $ one gate load
xnx0 c0d tc load0 c0n vdd vss sg13g2_a21o_1 $ one flop input
xx01 c01 c1 c0 vdd vss sg13g2_xor2_1 $ one gate load
xnx1 c1d tc load1 c01 vdd vss sg13g2_a21o_1 $ one flop input
xa01 a01 c1 c0 vdd vss sg13g2_and2_1 $ one gate load
xnx2 c2d c2 a01 vdd vss sg13g2_xor2_1 $ one flop input

* swallow counter next state, loading s on the terminal count and stopping at zero
xsd0 sdn0 b0 b1 vdd vss sg13g2_nor2b_1 $ one gate load
xsm0 b0d sdn0 s0 tc vdd vss sg13g2_mux2_1 $ one flop input
xsd1 sdn1 b1 b0 vdd vss sg13g2_and2_1 $ one gate load
xsm1 b1d sdn1 s1 tc vdd vss sg13g2_mux2_1 $ one flop input

* program counter flops
xmc0_1 c0a c0d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ input pmos, series with the clock pmos
xmc0_2 c0x clk c0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock pmos, stage one transparent while the clock is low
xmc0_3 c0x c0d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half width, stage one only has to discharge x
xmc0_4 c0y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small precharge pmos, y has a full half period
xmc0_5 c0y c0x c0b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ strong evaluate pair so y falls before z can dip
xmc0_6 c0b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ shared evaluate nmos, 1 um like the pair
xmc0_7 c0z c0y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pull-up of the dynamic output
xmc0_8 c0z clk c0c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak output stack keeps the clock-edge glitch on z small
xmc0_9 c0c c0y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak output stack
xmc0_10 c0 c0z vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ output inverter, static drive to the logic
xmc0_11 c0 c0z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output inverter
xmc0_12 c0z c0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak keeper holds z while the clock is low, and gives z a DC path
xmc0_13 c0z c0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak keeper

xmc1_1 c1a c1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmc1_2 c1x clk c1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmc1_3 c1x c1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc1_4 c1y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc1_5 c1y c1x c1b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmc1_6 c1b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmc1_7 c1z c1y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmc1_8 c1z clk c1c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc1_9 c1c c1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc1_10 c1 c1z vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in flop c0
xmc1_11 c1 c1z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc1_12 c1z c1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as in flop c0
xmc1_13 c1z c1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as in flop c0

xmc2_1 c2a c2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmc2_2 c2x clk c2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmc2_3 c2x c2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc2_4 c2y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc2_5 c2y c2x c2b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmc2_6 c2b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmc2_7 c2z c2y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmc2_8 c2z clk c2c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc2_9 c2c c2y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc2_10 c2 c2z vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in flop c0
xmc2_11 c2 c2z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmc2_12 c2z c2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as in flop c0
xmc2_13 c2z c2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as in flop c0

* swallow counter flops
xmb0_1 b0a b0d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmb0_2 b0x clk b0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmb0_3 b0x b0d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb0_4 b0y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb0_5 b0y b0x b0b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmb0_6 b0b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmb0_7 b0z b0y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmb0_8 b0z clk b0c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb0_9 b0c b0y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb0_10 b0 b0z vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in flop c0
xmb0_11 b0 b0z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb0_12 b0z b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as in flop c0
xmb0_13 b0z b0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as in flop c0

xmb1_1 b1a b1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmb1_2 b1x clk b1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmb1_3 b1x b1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb1_4 b1y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb1_5 b1y b1x b1b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmb1_6 b1b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmb1_7 b1z b1y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmb1_8 b1z clk b1c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb1_9 b1c b1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb1_10 b1 b1z vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in flop c0
xmb1_11 b1 b1z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmb1_12 b1z b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as in flop c0
xmb1_13 b1z b1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as in flop c0

* modulus control, high while the swallow count is not zero
xmcor mc b1 b0 vdd vss sg13g2_or2_2 $ x2 drive for the 100 um route and the prescaler inverter
cw_mc mc vss 20f $ 100 um route to the prescaler

* feedback retimed on clk, so its delay is one clock-to-output for every N
xmfb_1 fba tc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmfb_2 fbx clk fba vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmfb_3 fbx tc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmfb_4 fby clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmfb_5 fby fbx fbb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmfb_6 fbb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop c0
xmfb_7 fbz fby vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop c0
xmfb_8 fbz clk fbc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmfb_9 fbc fby vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop c0
xmfb_10 fb fbz vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 $ 4x output inverter for the pfd, fbdiv4 and route
xmfb_11 fb fbz vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ 4x output inverter for the pfd, fbdiv4 and route
xmfb_12 fbz fb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as in flop c0
xmfb_13 fbz fb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as in flop c0

cw_fb fb vss 10f $ 50 um route to the pfd and fbdiv4
.ends counters
