* outbuf: CML clock driver to the serializer
.subckt outbuf inp inn ibias outp outn vcc vss

* bias
xqbias ibias ibias ebias vss npn13G2 Nx=1              $ 100 uA reference diode
xrbias ebias vss vss rppd w=1u l=7.55u                  $ 2 kOhm, 0.2 V of degeneration
xqt tail ibias et vss npn13G2 Nx=8                      $ 1.6 mA at twice the reference density
xrt et vss vss rppd w=8u l=3.15u                        $ 110 Ohm, 16 times the reference current at twice its density

* driver
xqa outn inp tail vss npn13G2 Nx=2                      $ 1.6 mA switched, fT near 300 GHz
xqb outp inn tail vss npn13G2 Nx=2
* The corrector's averager senses outp and outn, so a load mismatch dR/R moves the
* trimmed duty by about dR/4R.
xra vcc outp vss rppd w=4u l=3.62u                      $ 250 Ohm, 400 mV per side and 25 ps into 80 fF
xrb vcc outn vss rppd w=4u l=3.62u

.ends outbuf
