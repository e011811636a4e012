iba-txclock datasheet
=====================

iba-txclock is a 3.25 to 4.0 GHz integer-N charge-pump PLL on IHP SG13G2, the transmit clock of a forwarded-clock die-to-die link. A 125 MHz reference is multiplied by N = 4P + S (26 to 32), and the ring's output is taken straight to the serializer as a differential CML clock.

The loop has two paths from one phase detector. The proportional pump drives an rppd resistor to vcm with a small cap_cmim ripple capacitor (vp), and the integral pump charges a large cap_cmim capacitor (vi). The V-to-I converter turns vi into the ring's tail current and lets vp modulate a fixed share of it, so the proportional gain follows the oscillator frequency and the crossover does not depend on N or the band. Both pumps are the same subcircuit, a pair of complementary current-steering cells with partial positive feedback and current reuse (E. Juárez-Hernández and A. Díaz-Sánchez, "Analysis and Design of Partial Positive Feedback Charge-Pump Circuits for PLL Applications", Sections 3 and 4). In each cell the steering pair's load diodes carry a cross-coupled device of 0.75 of their size, which speeds the switching node without latching, and the current of the idle side pulls the far node off. The cells steer an output current that stays on between the output and a dump branch, so the output reaches 90% of its current within about 100 to 160 ps (pump testbench, ``signoff sim signoff/txclock.toml pump_cell``, schematic).

Figures
-------

Every figure is from a schematic simulation in ngspice with the PDK's models and estimated wire loads, in the ``signoff run`` of CI on a clean clone. Nothing is extracted yet. The column "Run" names the bench and the run within it. The tuning and proportional gains are printed by the osc bench at tt and judged by no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lowest frequency, band 0 at vi = 0.35 V
     - at most 3.25 GHz
     - 2.571
     - 2.094
     - 3.176
     - osc bench
   * - Highest frequency, band 7 at vi = 0.80 V
     - at least 4.0 GHz
     - 5.205
     - 4.091
     - 6.470
     - osc bench
   * - Smallest overlap of neighbouring bands
     - at least 20%
     - 75.9
     - 62.8
     - 81.8
     - osc bench
   * - Static phase error at the PFD (ps)
     - at most 25 ps
     - 1.07
     - 1.38
     - 1.64
     - loop bench, settling run (fitted ring and dividers)
   * - Largest phase error in lock, last ten cycles (ps)
     - at most 50 ps
     - 15.2
     - 16.2
     - 77.3 (missed)
     - loop bench, run on transistors alone
   * - Count error over ten feedback periods
     - 0
     - 0
     - 0
     - 0
     - loop bench, run on transistors alone
   * - Share of a 15 ps start error removed in ten cycles (%)
     - at least 25%
     - 171
     - 136
     - -438 (missed)
     - loop bench, run on transistors alone
   * - Power from both supplies in lock (mW)
     - at most 35 mW at tt
     - 19.8
     - 16.3
     - 23.8
     - loop bench, run on transistors alone
   * - Ring tuning gain at vcm, band 0 to 7 (%/V of f)
     -  
     - 38.7 to 34.9
     -  
     -  
     - osc bench
   * - Proportional gain alpha_p, bands 0, 3, 7 (per V)
     -  
     - 0.28, 0.28, 0.25
     -  
     -  
     - osc bench

At ff the run on transistors alone misses both lock rows. The ring was still slowing down when the probe run set its vi, so it ran about 0.1% slow and the phase error grew from 13 to 77 ps in the ten cycles. Both rows are on the pending list. Random jitter, bandwidth, phase margin, lock time, reference spur and trimmed duty are not measured yet, because the model, the pump bench and the corrector bench are not built. They are listed in signoff/pending.

Top-level ports
---------------

The analog top is the subcircuit ``txclock`` in spice/txclock.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ref_in
     - in
     - 125 MHz reference, CMOS levels, through 50 ohm with 100 ps edges
   * - enable
     - in
     - bias on
   * - hold
     - in
     - PFD held in reset, vi and vp tied to vcm (band search)
   * - band0 to band2
     - in
     - ring band, band 0 slowest
   * - p0, p1, s0, s1
     - in
     - divider code, p = P - 6 and s = S, so N = 4P + S
   * - pump_code0 to pump_code2
     - in
     - pump current, (code + 4) / 8 of 37 uA and 20 uA, default 4
   * - code0 to code5
     - in
     - duty trim, code 32 is no offset
   * - outp, outn
     - out
     - CML clock to the serializer, 50 fF plus wire per side
   * - ref
     - out
     - buffered reference, the logic's clock
   * - fb4
     - out
     - feedback clock divided by four
   * - cmp
     - out
     - duty comparator, 1 when outp is high for more than half the period
   * - vi_low, vi_high
     - out
     - vi below 0.35 V or above 0.80 V at the last reference edge
   * - vdd, vcc, vss
     - supply
     - 1.2 V core, 2.5 V ring and CML, ground

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Design
   * - refbuf
     - vdd
     - two inverters, the output stage seven kit inverters wide
   * - pfd
     - vdd
     - dynamic resettable flip-flops on transistors, reset through the loop's own gate delays (about 260 ps of overlap at tt), complements from pass gates balanced to under 1 ps (pfd testbench, schematic)
   * - pump
     - vdd
     - complementary partial-positive-feedback steering cells, UP cell at six times ibias and DN cell at twice, output sources that stay on, replica-biased references
   * - loopfilter
     - vdd
     - C1 30 pF, R 8 kOhm, C2 2.8 pF, transmission-gate hold switches
   * - vtoi
     - vdd, vcc
     - hv PMOS pair on vi against vcm with a fixed share added, 0.6 of it steered by a second pair on vp
   * - ring
     - vcc
     - three npn13G2 CML stages at about 0.39 mA each, rppd loads from a rail one Vbe under vcc, low level clamped, binary cap_cmim bands on sg13_lv_nmos switches
   * - prescaler
     - vcc
     - CML 4/5 of npn13G2 latches clocked straight from the ring's tap
   * - cml2cmos
     - vcc, vdd
     - CML to CMOS converter for the counters
   * - counters
     - vdd
     - TSPC pulse-swallow program and swallow counters, fb retimed on clk
   * - fbdiv4
     - vdd
     - two TSPC flops
   * - vwin
     - vdd
     - two StrongARM comparators with NOR latches
   * - dcc
     - vcc, vdd
     - CML offset stage with a 6-bit DAC, limiting stage, two-section RC averager, preamplified StrongARM comparator
   * - outbuf
     - vcc
     - npn13G2 pair at 1.6 mA with 250 ohm loads
   * - bias
     - vdd, vcc
     - current-mode bandgap with start-up, pump currents as a tap voltage across rppd, buffered vcm, window ladder

Area
----

No block is drawn, so no area is measured. The capacitors set most of it: C1 takes four 70.6 um squares of cap_cmim (about 0.020 mm2) and C2 one 43.2 um square (0.0019 mm2). This is an estimate from the schematic's device sizes, with no spacing or routing.

Plots
-----

The plots in doc/img are made by ``make plots`` (txclock/plots.py) from the last osc and loop runs at tt.

.. image:: img/tuning_tt.png
.. image:: img/lock_tt.png
.. image:: img/lock_transistors_tt.png
