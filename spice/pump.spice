* pump: complementary current-steering charge pump with partial positive feedback
.subckt pump up upb dn dnb ibias out vdd vss

* ibias termination and NMOS copies
xnref nrefd ibias vss vss sg13_lv_nmos w=24u l=1u ng=4         ; ibias termination, gm/ID near 19 at 20 uA, long for a low gds
xnrefc ibias prep nrefd vss sg13_lv_nmos w=4u l=0.2u ng=4      ; copy of the sink steering switch, holds nrefd at the sink's drain voltage
xncopy ncopyd ibias vss vss sg13_lv_nmos w=23.87u l=1u ng=4    ; feeds the PMOS reference, 0.55% narrower than xnref to centre the UP/DN error over 0.35 to 0.80 V
xncopyc pgate prep ncopyd vss sg13_lv_nmos w=4u l=0.2u ng=4    ; same as xnrefc
xnrepf nrep ibias vss vss sg13_lv_nmos w=24u l=1u ng=4         ; 1:1 feed for the PMOS replica diode

* Start-up
* pgate is pulled down only through xncopyc, whose gate prep comes from xprepf on pgate, so from
* a supply ramp the references can stay with no current while ibias rises past its level.
xnstart pgate ibias ncopyd vss sg13_lv_nmos w=4u l=1u            ; beside xncopyc, sees all of ibias when stuck and only ibias - ncopyd (60 mV) in operation

* PMOS reference and replica diodes
xpref prefd pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4       ; gm/ID near 19 at 20 uA, leaves 0.17 V source-drain at tt
xprefc pgate nrep prefd vdd sg13_lv_pmos w=6u l=0.2u ng=4      ; copy of the source steering switch, holds prefd at the source's drain voltage
xprep nrep nrep vdd vdd sg13_lv_pmos w=0.75u l=0.13u           ; one sixth of xpla at one sixth of its current: na when on
xprepf prep pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4       ; 1:1 feed for the NMOS replica diode
xnrep prep prep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2       ; half of xnla at half of its current: pa when on

* Sourcing cell, NMOS pair steered by up into PMOS loads
xntail ntail ibias vss vss sg13_lv_nmos w=144u l=1u ng=24      ; 6 x ibias, so the PMOS loads switch as fast as the NMOS ones
xnup na up ntail vss sg13_lv_nmos w=2u l=0.13u                 ; switch, leaves the tail 0.15 V at 222 uA and ss, enough since the tail need not be exact
xnupb nb upb ntail vss sg13_lv_nmos w=2u l=0.13u               ; matches xnup
xpla na na vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=4            ; load diode, 27 uA/um (gm/ID near 7) for a small node and a fast swing
xpxa na nb vdd vdd sg13_lv_pmos w=3.375u l=0.13u ng=3          ; cross-coupled device, 3 fingers against the diode's 4: alpha = 0.75
xplb nb nb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=4            ; far-side diode, same as xpla
xpxb nb na vdd vdd sg13_lv_pmos w=3.375u l=0.13u ng=3          ; pulls the far node up, alpha = 0.75 as xpxa

* Source output, always on, steered by the cell
xpsrc ptop pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4        ; 1:1 with xpref
xpout out na ptop vdd sg13_lv_pmos w=6u l=0.2u ng=4            ; steering switch and cascode, 0.2 um for gain, 3.3 uA/um
xpdump vss nb ptop vdd sg13_lv_pmos w=6u l=0.2u ng=4           ; takes the current while up = 0, so ptop barely moves
xpcomp out nb out vdd sg13_lv_pmos w=3u l=0.2u ng=4            ; gate overlap of half of xpout on the opposite phase, cancels the kick of na into out

* Sinking cell, PMOS pair steered by dnb into NMOS loads
xptail ptail pgate vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24     ; 6 x ibias as xntail. At 2 x the sink lagged the source by about 30 ps under the pfd's edges, which showed as 25 ps of static phase
xpdn pa dnb ptail vdd sg13_lv_pmos w=4.5u l=0.13u              ; switch, 1.5 x xnup for the weaker holes, 6.4 fF on dn and dnb
xpdnb pb dn ptail vdd sg13_lv_pmos w=4.5u l=0.13u              ; matches xpdn
xnla pa pa vss vss sg13_lv_nmos w=1.8u l=0.13u ng=12         ; load diode, 67 uA/um, pa near 0.68 V when on. Keep the 0.15 um fingers of xnrep, or narrow-width Vt moves pa off the replica
xnxa pa pb vss vss sg13_lv_nmos w=1.35u l=0.13u ng=9         ; cross-coupled device, 9 fingers against 12: alpha = 0.75
xnlb pb pb vss vss sg13_lv_nmos w=1.8u l=0.13u ng=12         ; far-side diode, same as xnla
xnxb pb pa vss vss sg13_lv_nmos w=1.35u l=0.13u ng=9         ; pulls the far node down, alpha = 0.75 as xnxa

* Sink output, always on, steered by the cell
xnsnk nbot ibias vss vss sg13_lv_nmos w=24u l=1u ng=4          ; 1:1 with xnref
xnout out pa nbot vss sg13_lv_nmos w=4u l=0.2u ng=4            ; steering switch and cascode, 5 uA/um
xndump vdd pb nbot vss sg13_lv_nmos w=4u l=0.2u ng=4           ; takes the current while dn = 0
xncomp out pb out vss sg13_lv_nmos w=2u l=0.2u ng=4            ; half of xnout on the opposite phase, as xpcomp

* Bias decoupling
xcpgate pgate vdd cap_cmim w=10u l=10u                         ; 150 fF, holds the gates against the steering kicks
xcibias ibias vss cap_cmim w=10u l=10u                         ; 150 fF, same reason
xcnrep nrep vdd cap_cmim w=10u l=10u                           ; 150 fF, same reason
xcprep prep vss cap_cmim w=10u l=10u                           ; 150 fF, same reason

.ends pump
