* fbdiv4: feedback clock divided by four
.subckt fbdiv4 fb fb4 vdd vss

* two-flop Johnson ring clocked by fb
xmda_1 daa nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ input pmos, series with the clock pmos
xmda_2 dax fb daa vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock pmos, stage one transparent while the clock is low
xmda_3 dax nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half width, stage one only has to discharge x
xmda_4 day fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small precharge pmos, y has a full half period
xmda_5 day dax dab vss sg13_lv_nmos w=1u l=0.13u ng=1 $ strong evaluate pair so y falls before z can dip
xmda_6 dab fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ shared evaluate nmos, 1 um like the pair
xmda_7 daz day vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pull-up of the dynamic output
xmda_8 daz fb dac vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak output stack keeps the clock-edge glitch on z small
xmda_9 dac day vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak output stack
xmda_10 qa daz vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ output inverter, static drive to the logic
xmda_11 qa daz vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output inverter
xmda_12 daz qa vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak keeper holds z while the clock is low, and gives z a DC path
xmda_13 daz qa vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak keeper

xmdb_1 dba qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop da
xmdb_2 dbx fb dba vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop da
xmdb_3 dbx qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop da
xmdb_4 dby fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as in flop da
xmdb_5 dby dbx dbb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop da
xmdb_6 dbb fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as in flop da
xmdb_7 dbz dby vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as in flop da
xmdb_8 dbz fb dbc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop da
xmdb_9 dbc dby vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in flop da
xmdb_10 fb4 dbz vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ 2x output inverter for the synchroniser flop and route
xmdb_11 fb4 dbz vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ 2x output inverter for the synchroniser flop and route
xmdb_12 dbz fb4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as in flop da
xmdb_13 dbz fb4 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as in flop da

xinvb nb fb4 vdd vss sg13g2_inv_1 $ one flop input
.ends fbdiv4
