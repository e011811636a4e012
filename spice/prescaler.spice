* prescaler: CML 4/5 dual-modulus divider
.subckt prescaler inp inn mc ibias outp outn vdd vcc vss

* bias
xqbias ibias ibias vss vss npn13G2 Nx=1 $ diode for the 100 uA reference, Vbe 0.79 V
xcbias ibias vss cap_cmim w=10u l=10u $ about 150 fF keeps tail switching off the mirror rail

* clock input
* The ring's taps sit near vcc - 1 V, a Vbe under a plain CML level, so they drive the
* clock pairs directly and need no followers.
cw_ckp inp vss 8f $ 40 um clock spine past three flops
cw_ckn inn vss 8f $ same

* flop 1 master, transparent while the clock is low
xqt1m t1m ibias vss vss npn13G2 Nx=2 $ 200 uA tail, fT near 180 GHz in the switching pairs
xq1me e1md inn t1m vss npn13G2 Nx=1 $ switching pairs at 200 uA
xq1mh e1mh inp t1m vss npn13G2 Nx=1
xq1mdp m1n d1p e1md vss npn13G2 Nx=1
xq1mdn m1p d1n e1md vss npn13G2 Nx=1
xq1mhp m1n m1p e1mh vss npn13G2 Nx=1
xq1mhn m1p m1n e1mh vss npn13G2 Nx=1
xr1mp vcc m1p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing at 200 uA
xr1mn vcc m1n vss rppd w=1u l=5.56u
cw_m1p m1p vss 2f $ 10 um local route
cw_m1n m1n vss 2f $ 10 um local route

* flop 1 slave
xqt1s t1s ibias vss vss npn13G2 Nx=2 $ 200 uA tail
xq1se e1sd inp t1s vss npn13G2 Nx=1 $ switching pairs at 200 uA
xq1sh e1sh inn t1s vss npn13G2 Nx=1
xq1sdp q1n m1p e1sd vss npn13G2 Nx=1
xq1sdn q1p m1n e1sd vss npn13G2 Nx=1
xq1shp q1n q1p e1sh vss npn13G2 Nx=1
xq1shn q1p q1n e1sh vss npn13G2 Nx=1
xr1sp vcc q1p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xr1sn vcc q1n vss rppd w=1u l=5.56u
cw_q1p q1p vss 2f $ 10 um local route
cw_q1n q1n vss 2f $ 10 um local route

* flop 2 master
xqt2m t2m ibias vss vss npn13G2 Nx=2 $ 200 uA tail
xq2me e2md inn t2m vss npn13G2 Nx=1 $ switching pairs at 200 uA
xq2mh e2mh inp t2m vss npn13G2 Nx=1
xq2mdp m2n q1p e2md vss npn13G2 Nx=1
xq2mdn m2p q1n e2md vss npn13G2 Nx=1
xq2mhp m2n m2p e2mh vss npn13G2 Nx=1
xq2mhn m2p m2n e2mh vss npn13G2 Nx=1
xr2mp vcc m2p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xr2mn vcc m2n vss rppd w=1u l=5.56u
cw_m2p m2p vss 2f $ 10 um local route
cw_m2n m2n vss 2f $ 10 um local route

* flop 2 slave
xqt2s t2s ibias vss vss npn13G2 Nx=2 $ 200 uA tail
xq2se e2sd inp t2s vss npn13G2 Nx=1 $ switching pairs at 200 uA
xq2sh e2sh inn t2s vss npn13G2 Nx=1
xq2sdp q2n m2p e2sd vss npn13G2 Nx=1
xq2sdn q2p m2n e2sd vss npn13G2 Nx=1
xq2shp q2n q2p e2sh vss npn13G2 Nx=1
xq2shn q2p q2n e2sh vss npn13G2 Nx=1
xr2sp vcc q2p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xr2sn vcc q2n vss rppd w=1u l=5.56u
cw_q2p q2p vss 4f $ 20 um, q2 fans out to both gates and the buffer
cw_q2n q2n vss 4f $ 20 um, q2 fans out to both gates and the buffer

* flop 3 master
xqt3m t3m ibias vss vss npn13G2 Nx=2 $ 200 uA tail
xq3me e3md inn t3m vss npn13G2 Nx=1 $ switching pairs at 200 uA
xq3mh e3mh inp t3m vss npn13G2 Nx=1
xq3mdp m3n d3p e3md vss npn13G2 Nx=1
xq3mdn m3p d3n e3md vss npn13G2 Nx=1
xq3mhp m3n m3p e3mh vss npn13G2 Nx=1
xq3mhn m3p m3n e3mh vss npn13G2 Nx=1
xr3mp vcc m3p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xr3mn vcc m3n vss rppd w=1u l=5.56u
cw_m3p m3p vss 2f $ 10 um local route
cw_m3n m3n vss 2f $ 10 um local route

* flop 3 slave
xqt3s t3s ibias vss vss npn13G2 Nx=2 $ 200 uA tail
xq3se e3sd inp t3s vss npn13G2 Nx=1 $ switching pairs at 200 uA
xq3sh e3sh inn t3s vss npn13G2 Nx=1
xq3sdp q3n m3p e3sd vss npn13G2 Nx=1
xq3sdn q3p m3n e3sd vss npn13G2 Nx=1
xq3shp q3n q3p e3sh vss npn13G2 Nx=1
xq3shn q3p q3n e3sh vss npn13G2 Nx=1
xr3sp vcc q3p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xr3sn vcc q3n vss rppd w=1u l=5.56u
cw_q3p q3p vss 2f $ 10 um local route
cw_q3n q3n vss 2f $ 10 um local route

* q3 down one Vbe for the lower level of the nor
xqe3p vcc q3p l3p vss npn13G2 Nx=1 $ follower, one base load only
xqe3n vcc q3n l3n vss npn13G2 Nx=1
xqs3p l3p ibias vss vss npn13G2 Nx=1 $ 100 uA is enough for one base
xqs3n l3n ibias vss vss npn13G2 Nx=1

* d1 = nor(q2, q3), series gated
xqtn tn ibias vss vss npn13G2 Nx=2 $ 200 uA tail
xqnl en1 l3n tn vss npn13G2 Nx=1 $ gate pairs at 200 uA, like the latches
xqnh d1p l3p tn vss npn13G2 Nx=1
xqnp d1p q2p en1 vss npn13G2 Nx=1
xqnn d1n q2n en1 vss npn13G2 Nx=1
xrnp vcc d1p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xrnn vcc d1n vss rppd w=1u l=5.56u
cw_d1p d1p vss 2f $ 10 um local route
cw_d1n d1n vss 2f $ 10 um local route

* modulus control from CMOS levels
xinvmc1 mcb mc vdd vss sg13g2_inv_1
xinvmc2 mcd mcb vdd vss sg13g2_inv_1

* d3 = and(q2, mc), series gated
* The lower pair takes mc at CMOS levels on its bases, so its emitters sit at vdd - Vbe
* (0.3 to 0.45 V over corners). The npn tail still keeps out of saturation there.
xqta ta ibias vss vss npn13G2 Nx=2 $ 200 uA tail, Vce 0.4 V at tt
xqam ea mcd ta vss npn13G2 Nx=1 $ mc switch pair, base current 0.25 uA from the inverter
xqamb d3p mcb ta vss npn13G2 Nx=1
xqap d3n q2p ea vss npn13G2 Nx=1 $ gate pair at 200 uA
xqan d3p q2n ea vss npn13G2 Nx=1
xrap vcc d3p vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xran vcc d3n vss rppd w=1u l=5.56u
cw_d3p d3p vss 2f $ 10 um local route
cw_d3n d3n vss 2f $ 10 um local route

* output buffer
* mc only counts where flop 3 captures it on the input edge that drops q2. q2 is high at the edge
* before as well, but that capture of q3 is never used. outp rises on the sampling edge and clocks
* the counters, so mc moves about 0.47 ns after it at tt and then stands for four or five input cycles.
xqto to ibias vss vss npn13G2 Nx=2 $ 200 uA tail
xqop outp q2p to vss npn13G2 Nx=1 $ buffer pair keeps the route off q2
xqon outn q2n to vss npn13G2 Nx=1
xrop vcc outp vss rppd w=1u l=5.56u $ 1.5 kohm, 300 mV swing
xron vcc outn vss rppd w=1u l=5.56u
cw_outp outp vss 6f $ 30 um route to cml2cmos
cw_outn outn vss 6f $ 30 um route to cml2cmos
.ends prescaler
