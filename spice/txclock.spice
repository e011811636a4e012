* txclock: analog top, every leaf block joined
.subckt txclock ref_in enable hold pfd_hold band0 band1 band2 p0 p1 s0 s1
+ pump_code0 pump_code1 pump_code2 code0 code1 code2 code3 code4 code5
+ outp outn ref fb4 cmp vi_low vi_high vdd vcc vss

* bias and references
xbias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc ibias_c2c
+ ibias_dcc ibias_out vcm vwin_lo vwin_hi vdd vcc vss bias

* reference and phase detector
* pfd_hold resets the PFD alone and leaves vi and vp where they are
xrefbuf ref_in ref vdd vss refbuf
xpfdhold pfd_reset hold pfd_hold vdd vss sg13g2_or2_1
xpfd ref fb pfd_reset up upb dn dnb vdd vss pfd

* proportional and integral pumps
xpump_p up upb dn dnb ibias_p vp vdd vss pump
xpump_i up upb dn dnb ibias_i vi vdd vss pump
xfilter vi vp vcm hold vdd vss loopfilter
xwindow vi ref vwin_lo vwin_hi vi_low vi_high vdd vss vwin

* oscillator
xvtoi vi vp vcm ibias_vtoi ictl vdd vcc vss vtoi
xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc vss ring

* feedback divider
xprescaler o2p o2n mc ibias_psc prescaler_p prescaler_n vdd vcc vss prescaler
xconvert prescaler_p prescaler_n ibias_c2c clk vdd vcc vss cml2cmos
xcounters clk p0 p1 s0 s1 fb mc vdd vss counters
xfbdiv4 fb fb4 vdd vss fbdiv4

* duty correction and output
* The comparator's clock stops while enable is low: with its sinks off, latch kickback
* pumped lsp and lsn to 1.43 V every reference cycle.
xcmpgate cmp_clk ref enable vdd vss sg13g2_and2_1
xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc cmp_clk dcc_p dcc_n outp outn senp senn
+ cmp vdd vcc vss dcc
xoutbuf dcc_p dcc_n ibias_out outp outn vcc vss outbuf
cw_sense_p outp vss 10f                               $ 50 um route from the outbuf back to the corrector's averager
cw_sense_n outn vss 10f
.ends txclock
