* fitted_oscillator: ring and dividers as fitted at the corner, for the loop's settling run
* The ring's tail input is kept as devices (the ring's own diode-connected npn13G2 and its
* emitter rppd), so vtoi sees its real load. The feedback phase runs as a quadrature pair at the
* divided rate, because a phase integrator loses accuracy to reltol as its voltage grows.
.subckt fitted_oscillator ictl fb vdd vss
+ f0=3.9e9 f1=0 f2=0 i0=50e-6 divide=31

* ring input replica
vsense ictl sense 0
xinput sense sense emitter vss npn13G2 Nx=1
xemitter emitter vss vss rppd w=1u l=6u

* feedback phase, omega in units of 1e9 rad/s on node w
cx x vss 1p
cy y vss 1p
bomega w vss v = 6.283185307179586e-9 / {divide} * ({f0} + {f1} * (i(vsense) - {i0}) + {f2} * (i(vsense) - {i0}) * (i(vsense) - {i0}))
bx vss x i = 1p * (-1e9 * v(w) * v(y) + 2e9 * v(x) * (1 - v(x) * v(x) - v(y) * v(y)))
by vss y i = 1p * (1e9 * v(w) * v(x) + 2e9 * v(y) * (1 - v(x) * v(x) - v(y) * v(y)))

* feedback edge through kit inverters
bedge raw vss v = 0.5 * v(vdd) * (1 + tanh(60 * v(y)))
xsquare square raw vdd vss sg13g2_inv_1
xdrive fb square vdd vss sg13g2_inv_1
.ends fitted_oscillator
