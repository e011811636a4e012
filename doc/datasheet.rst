iba-txclock datasheet
=====================

iba-txclock is a 3.25 to 4.0 GHz integer-N charge-pump PLL on IHP SG13G2, the transmit clock of a forwarded-clock die-to-die link. A 125 MHz reference is multiplied by N = 4P + S (26 to 32), and the ring's output is taken straight to the serializer as a differential CML clock.

The loop has two paths from one phase detector. The proportional pump drives an rppd resistor to vcm with a small cap_cmim ripple capacitor (vp), and the integral pump charges a large cap_cmim capacitor (vi). The V-to-I converter turns vi into the ring's tail current and lets vp modulate a fixed share of it, so the proportional gain follows the oscillator frequency and the crossover does not depend on N or the band. Both pumps are the same subcircuit, a pair of complementary current-steering cells with partial positive feedback and current reuse (E. Juárez-Hernández and A. Díaz-Sánchez, "Analysis and Design of Partial Positive Feedback Charge-Pump Circuits for PLL Applications", Sections 3 and 4). In each cell the steering pair's load diodes carry a cross-coupled device of 0.75 of their size, which speeds the switching node without latching, and the current of the idle side pulls the far node off. The cells steer an output current that stays on between the output and a dump branch, so the output reaches 90% of its current within about 100 to 160 ps (pump testbench, ``signoff sim signoff/txclock.toml pump_cell``, schematic).

Figures
-------

Every figure in this table is from the ``signoff run`` of ``.ci/run`` on a clean clone of commit 5e1ce6f with an empty HOME, from the schematic with the PDK's models and estimated wire loads, except the model bench's rows, which come from the loop model fitted at the same corner to simulations of the schematic. Every bench deck starts from a held power-up (How the figures are defined). Nothing is extracted yet. For rows with mismatch the cells give the spread over five fixed-seed samples, or twelve where a row says so.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - lowest frequency, band 0 at vi = 0.35 V (GHz)
     - at most 3.25
     - 2.462
     - 2.105
     - 2.958; 2.958 with vcc at 2.375 V, 3.156 at 125 C with vcc at 2.375 V
     - osc bench, schematic, settled
   * - highest frequency, band 7 at vi = 0.80 V (GHz)
     - at least 4.0
     - 4.994
     - 4.124; 4.122 with vcc at 2.625 V
     - 5.964
     - osc bench, schematic, settled
   * - smallest overlap of neighbouring bands (%)
     - at least 20
     - 62.4
     - 58.4
     - 53.4
     - osc bench, schematic
   * - supply pushing, band 3, vcc within 25 mV (%/V)
     - at most 1.75 (own row)
     - 0.48
     - 2.82
     - 3.82
     - osc bench, schematic
   * - duty after trim, outp and outn, at each code the trim tracks between, 5 samples (%)
     - 49 to 51
     - 49.48 to 50.52
     - 49.47 to 50.53
     - 49.66 to 50.34
     - dcc bench, schematic, mismatch
   * - the same, 12 samples at ss (%)
     - 49 to 51 (own row)
     -  
     - 49.47 to 50.53
     -  
     - dcc bench, schematic, mismatch
   * - duty before trim, 5 samples (%)
     - reported
     - 46.83 to 53.17
     - 45.67 to 54.33
     - 47.23 to 52.77
     - dcc bench, schematic, mismatch
   * - reference spur, 5 samples (dBc)
     - at most -35
     - -77.0 to -70.3
     - -76.6 to -73.8
     - -72.8 to -65.7
     - pump bench, schematic, mismatch
   * - integrated random jitter, 100 kHz to 62.5 MHz, N = 31 (ps rms)
     - at most 6 (4.5 stretch)
     - 40.88
     - 46.78
     - 32.48
     - model bench, an estimate from simulated sensitivities and device noise on the schematic, through the model fitted at the corner
   * - closed-loop bandwidth, N = 26 to 32 (MHz)
     - 2 to 4
     - 2.69 to 2.77
     - 2.35 to 2.51
     - 2.63 to 2.72
     - model bench, model fitted to the schematic
   * - phase margin, N = 26 to 32 (deg)
     - at least 55
     - 58.4 to 58.9
     - 58.8 to 59.6
     - 56.2 to 57.6
     - model bench, model fitted to the schematic
   * - lock flag after reset, N = 26 to 32 (us)
     - at most 10
     - 8.41
     - 8.41
     - 8.41
     - model bench, model with the RTL in Icarus
   * - largest phase error, last ten cycles (ps)
     - at most 50
     - 18.12
     - 32.45
     - 18.54
     - loop bench, late and early runs on the analog top, N = 31
   * - ring cycles over ten feedback periods, less 10 N
     - 0
     - 0
     - 0
     - 0
     - loop bench, late and early runs on the analog top, N = 31
   * - share of the start error removed (%)
     - at least 25
     - 60.2
     - 49.7
     - 61.9
     - loop bench, late and early runs on the analog top, N = 31
   * - static phase error at the PFD, worst N of 26 to 32 (ps)
     - at most 25
     - 8.99 (N = 30)
     - 37.76 (N = 30) of N = 26, 27 and 29 to 32; N = 28 did not settle
     - 15.42 (N = 30)
     - loop bench, settling runs (PFD, pumps, filter, converter and bias on transistors, ring and dividers fitted); in them fb comes from the fitted oscillator through two kit inverters and not from the counters, and the analog top has read the static phase up to about 18 ps more negative than the settling run (-18.44 against -0.07 ps at ss, loop bench at commit 8395428; Design failures, Static phase from the top), so no corner is shown met on the analog top
   * - both supplies in lock (mW)
     - at most 35 at tt
     - 20.23
     - 16.59
     - 24.21
     - loop bench, late and early runs on the analog top, N = 31
   * - model against the settling run (1 ns phase step, +0.1% frequency step) and the top (15 ps late and early), worst feature (%)
     - at most 20
     - 15.5
     - 19.3
     - 22.1
     - loop bench, model fitted at the corner; missed at ff (phase step's crossing and undershoot)
   * - wrong feedback counts with the RTL codes, N = 26 to 32
     - 0 (own row)
     - 0
     - 0
     - 0
     - codes bench, schematic
   * - highest vcm_ref over the power-up cases (V)
     - at most 1.32 (own row)
     - 0.909
     - 0.734
     - 1.057
     - bias bench, schematic
   * - logic bench: failed checks, cases, unknown outputs after reset
     - 0, at least 6, 0
     - failures 0, cases 27, unknown_outputs 0
     -  
     -  
     - logic bench, RTL in Icarus around the model fitted at tt

The trim reaches below and above the untrimmed duty in every sample. The averager senses the outbuf's outputs, so the outbuf's offset is trimmed with the corrector's. After its search the trim moves one LSB every 16 reference cycles around the comparator's flip, and the duty after trim is read at each code it sits at; the two codes lie 0.13 to 0.43% apart, and the stretch row's 49.5 to 50.5% is missed by up to 0.03% at tt and ss (duty_stretch). At ss the settling run at N = 28 never settled: the mean phase of its last ten cycles wandered between -18.6 and -32.8 ps over 4 us with vi still, so ss prints no static phase (txclock:spec:static_phase).

Random jitter is far over its limit, and Random jitter below gives it by source. The OpenROAD flow of the logic is not built. Every row that is not met, and the reason, is on the pending list (signoff/pending).


How the figures are defined
---------------------------

Every bench deck with the ring, a CML latch or the bias block starts from a held power-up: a 3 ns supply ramp under uic at a 0.1 ns step, with every tail on and the ring held still by a floating 0.3 V source across o2p and o2n, run to 100 ns, then restarted from its own state, held as before, at a 1 ns step to 1 us, where every node is written out. Each run restarts from those values without uic and without the hold, checks that its bias nodes stay within 1 mV of the held state, and takes its first figure only after its own settling check (txclock/ngspice.py). No deck asks for an operating point from a cold guess.

static_phase_ps is the worst over N = 26 to 32 of the settling runs' static phase, the mean phase error of their last ten reference cycles. In a settling run the PFD, both pumps, the filter, the V-to-I converter and the bias are transistors, and the ring and dividers are an oscillator fitted at the corner to ring runs that load the ring as the top does. The run at N = 31 starts about 1 ns from lock, the others about 0.1 ns (first errors at the PFD 0.97 to 0.99 ns and 0.12 to 0.15 ns in .ci/run of 4c2f8fb), with vi preset from the fitted tuning curve and held there, with vp at vcm, through the run's power-up; each runs 1.6 us and then goes on in parts of 0.8 us from its own end state until the mean phase error of its last ten cycles has moved by under 2.5 ps from that of the ten cycles 50 cycles before; the run at N = 31 integrates at a largest step of 50 ps, the others at 100 ps. model_error_pct is the worst feature (largest difference, first crossing or half return, undershoot, settled value) of the loop model fitted at the corner against the settling run's 1 ns phase step and +0.1% reference frequency step at N = 31, and of the model's half difference against the top's.

The loop bench's runs on transistors instantiate the analog top, spice/txclock.spice, with only the bench's sources and loads outside it. A probe restarts from the top's held power-up with the PFD held (pfd_hold), runs until the ring has settled with four feedback periods after it, writes its end state and runs 40 ns on. The late and early runs go on from the probe's end state with the probe's vi and their reference at the probe's feedback period, release the PFD with the reference 15 ps late in one run and 15 ps early in the other, and run ten reference cycles. Their rows count only if each run's last feedback edge before the release lies within 2 ps of the probe's and their first common error within 5 ps of the settled phase. lock_error_ps is the largest error magnitude over the ten cycles of either run. correction_pct comes from half the difference of the two error sequences, in which drift and a frequency offset cancel, so a dead loop reads 0% and a wrong sign reads negative. The top's common part is printed only: a constant plus a share of the half difference fits it equally well over a range of constants (Design review, N1).

Lock time
---------

The lock time is set by the sequencer's counts, so it is the same at every N and corner where the search finds a band. The budget below is in cycles of the 125 MHz reference.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Time (us)
   * - Bias wait after reset (bias testbench: window references, vcm and pump currents settle within 0.35 us after enable at every corner and crossing; the power-up bench at ss, commit 6b58e6e, ended the wait with vi 13.2 mV short of vcm)
     - 128
     - 1.024
   * - Band search, four counts of 8 settling and 128 counting cycles
     - 544
     - 4.352
   * - Acquisition, from hold falling to the first lock window
     - 313
     - 2.504
   * - Two exact 32-cycle lock windows
     - 64
     - 0.512
   * - Sum
     - 1049
     - 8.392

The model bench measures 8.41 us at every N at tt, ss and ff (model fitted at the corner, RTL in Icarus through cocotb, ``.ci/run`` of commit 4c2f8fb), two cycles more than the budget for the input synchronisers and the decision. The limit is 10 us. Each N at each corner has a band whose control window holds its lock: the loop bench's settling runs, on an oscillator fitted to ring runs that load the ring as the top does, held vi inside the window at every N from 26 to 32 in the band that the search keeps (0.416 to 0.667 V at the end of each run; at ss, N = 28 near 0.490 V with its phase still wandering), N = 26 at ff in band 0 at vi 0.647 V (same run).

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter is an estimate from simulated sensitivities and device noise. The model bench makes it at every corner after its fit, at N = 31 in the band that the search keeps and at the model's lock vi. It measures the ring's impulse sensitivity from 20 charge kicks of 1 fC in one transient, and takes the ring's noise currents from .noise at eight bias points of its cycle, with the ring opened at its first stage and that stage's input forced to the cycle's voltages. The noise of the V-to-I converter, the bias, the loop filter, both pumps and the reference buffer comes from .noise at their lock bias. Each source goes through the open-loop gain of the loop model fitted at the same corner, and the sum is integrated from 100 kHz to 62.5 MHz. Other N are not estimated. The figures below come from the model bench in the ``.ci/run`` of commit 4c2f8fb (schematic).

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - tt
     - ss
     - ff
   * - Total
     - 40.88
     - 46.78
     - 32.48
   * - Ring
     - 8.36
     - 10.80
     - 7.75
   * - V-to-I converter
     - 22.85
     - 24.19
     - 18.88
   * - Bias (ibias_vtoi)
     - 32.85
     - 38.55
     - 25.26
   * - Loop filter resistor
     - 0.48
     - 0.52
     - 0.39
   * - Integral pump
     - 0.22
     - 0.24
     - 0.19
   * - Proportional pump
     - 0.29
     - 0.33
     - 0.22
   * - Reference buffer
     - 0.04
     - 0.05
     - 0.03

The estimate is far over the 6 ps limit at every corner, and worst at ss. The ring's frequency follows its tail current almost one to one, and the whole tail carries the converter's and the bias's mirror noise. The ring's own devices alone give 8.4 ps at tt and 10.8 ps at ss, over the limit as well, so the ring needs more charge swing too. The opened ring's .noise takes its operating point from a power-up of the same deck from zero supplies, because from a cold guess Newton ran the npn13G2 thermal nodes into NaN at ff (Design failures, No operating point at some ring bias points).

.. image:: img/phase_noise_ss.png

Supply pushing
--------------

A ripple of amplitude Vr at frequency fm on vcc moves the ring by K f0 Vr, where K is the pushing in %/V. Above the loop's bandwidth the loop leaves it alone, and it appears as sidebands of 20 log(K f0 Vr / 2 fm) about the carrier. For a 10 mV ripple at 125 MHz on a 4.0 GHz carrier to stay under -45 dBc, 10 dB inside the specification's -35 dBc spur limit, K must be at most 3.5 %/V. A tone also adds K Vr / (2 pi sqrt(2) fm) of rms jitter. For a 1 mV tone at 2 MHz, the loop's corner at the lowest bandwidth the specification allows, to add under 1 ps, K must be at most 1.78 %/V. We take 1.75 %/V as the project's own row (supply_pushing).

The osc bench measures K at band 3 with vi and vp at vcm. It steps the whole vcc rail 25 mV above and below nominal, waits 30 ns for the ring and its bias to settle, and divides the frequency difference by 50 mV and by the mid-band frequency. The ring's high level sits one Vbe under vcc, and its clamp level hangs from that rail through a divider that takes four fifths of the clamp drop from the Vbe of xqtop and one fifth from vcc, so the clamped swing barely follows vcc. The converter's tail current rises with vcc by 6 to 7 %/V at tt from channel-length modulation in its mirrors, and the fifth of the drop that still follows vcc offsets it. K is 0.48 %/V at tt, 2.82 %/V at ss and 3.82 %/V at ff (schematic, settled, ``.ci/run`` of commit 4c2f8fb), so the row is met at tt only (supply_pushing in signoff/pending). The times in the bench are read to 0.1 ps, which limits the pushing figure to about 0.2 %/V of resolution.

Oscillator range
----------------

The range rows are judged at the corners and at the two settings of vcc that the corners leave out, ss with vcc at 2.625 V and ff with vcc at 2.375 V, and the project's own row adds ff at 125 C with vcc at 2.375 V. The ring's frequency falls with temperature at band 7, where its own device capacitance dominates, and rises with temperature at band 0, where the band caps dominate and the clamped swing shrinks as the Vbe falls. The slowest top is therefore ss at 125 C and the fastest bottom ff at 125 C, and the floor and band caps place the range between the two. Over the 24 crossings of vdd, vcc and temperature with tt, ss and ff devices, band 7 at vi = 0.80 V reaches at least 4.121 GHz and band 0 at vi = 0.35 V runs at most 3.177 GHz, 3.0% and 2.2% beyond the limits, and neighbouring bands overlap by at least 22.9% (schematic, osc bench, Crossing runs, Oscillator range). Drawing the ring will lower its frequencies, and the band caps are to be re-centred from the extracted figures (ring_span_margin).

Logic
-----

The logic (rtl/, top module ``txclock_logic``) runs on clk_ref at 125 MHz. After reset it enables the bias, holds the loop and waits 128 cycles. It then counts both edges of fb4 over 128 cycles for each of four bands, keeps the band whose count is nearer to 64 and releases hold. Lock rises after two exact 32-cycle windows with vi inside the control window, starting 2.5 us after hold falls, and the duty trim then runs six successive-approximation steps of 16 cycles and tracks by one LSB every 16 cycles. A lost window, vi leaving the window, vi_high, a write of N or of the band override, or no lock within 4.0 us of hold falling starts a new search. The band is kept from the search, so lock is not claimed through a later change of temperature or vcc: where that takes vi out of the window, the logic searches again with the loop held, and the output clock is interrupted.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Bits
     - Meaning
   * - clk_ref
     - in
     - 1
     - 125 MHz reference (ref from the analog top)
   * - rst_n
     - in
     - 1
     - reset, active low, asynchronous, released synchronously
   * - reg_addr, reg_wdata, reg_we
     - in
     - 3, 8, 1
     - register write on a rising edge of clk_ref
   * - reg_rdata
     - out
     - 8
     - register at reg_addr, combinational
   * - fb4
     - in
     - 1
     - captured on the falling edge of clk_ref, then two flops
   * - cmp, vi_low, vi_high
     - in
     - 1 each
     - two flops each
   * - p, s
     - out
     - 2, 2
     - P - 6 and S, where N = 4P + S
   * - band
     - out
     - 3
     - ring band, 0 is slowest
   * - pump_code
     - out
     - 3
     - pump current code
   * - duty_code
     - out
     - 6
     - corrector offset, 32 is no offset
   * - enable
     - out
     - 1
     - high from the first cycle after reset
   * - hold
     - out
     - 1
     - PFD held, vi and vp tied to vcm
   * - pfd_hold
     - out
     - 1
     - hold or freeze
   * - lock, cal_fail
     - out
     - 1 each
     - status

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - N
     - 26 to 32
     - 32
   * - 1
     - band override
     - bit 3 enables, bits 2:0 band
     - 0x00
   * - 2
     - pump code
     - bits 2:0
     - 4
   * - 3
     - duty override
     - bit 6 enables, bits 5:0 code
     - 0x20
   * - 4
     - control
     - bit 0 freeze (pfd_hold high)
     - 0x00
   * - 5
     - status, read-only
     - bit 0 lock, 1 cal_fail, 2 error, 3 search busy, 6:4 band
     - 
   * - 6, 7
     - none
     - read as 0
     - 

Unused bits must be 0. A write of N outside 26 to 32, a write to addresses 5 to 7 or any other refused write changes nothing and sets the error bit, and the next accepted write clears it. cal_fail rises when the end band's count is more than 5 (7.8%) from 64, and the end band is kept.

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
   * - pfd_hold
     - in
     - PFD held in reset alone, vi and vp kept (the logic's freeze for bring-up)
   * - pfd_hold
     - in
     - PFD held in reset alone, vi and vp kept (the logic's freeze for bring-up)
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
     - hv PMOS pair on vi against vcm with a fixed share added, 0.6 of it steered by a second pair on vp, its reference copy cascoded from a replica leg so that vdd does not move it
   * - ring
     - vcc
     - three npn13G2 CML stages at about 0.39 mA each, rppd loads from a rail one Vbe under vcc, low level clamped under a level set mostly by one Vbe and not by vcc, binary cap_cmim bands on sg13_lv_nmos switches, 8 fF of route on each tap
   * - prescaler
     - vcc
     - CML 4/5 of npn13G2 latches clocked straight from the ring's tap
   * - cml2cmos
     - vcc, vdd
     - CML to CMOS converter for the counters, its input level one Vbe above vss through a replica leg, legs opened and inputs held low while the bias is off
   * - counters
     - vdd
     - TSPC pulse-swallow program and swallow counters, fb retimed on clk
   * - fbdiv4
     - vdd
     - two TSPC flops
   * - vwin
     - vdd
     - two StrongARM comparators with latches, the low one with a pmos input pair for 0.35 V of common mode
   * - dcc
     - vcc, vdd
     - CML offset stage with a 6-bit DAC, limiting stage with 6 by 11.3 um rppd loads, two-section RC averager on the outbuf's outputs, preamplified StrongARM comparator
   * - outbuf
     - vcc
     - npn13G2 pair at 1.6 mA with 250 ohm loads
   * - bias
     - vdd, vcc
     - current-mode bandgap with start-up, pump currents as a tap voltage across rppd, buffered vcm, window ladder

Area
----

No block is drawn, so no area is measured, and the logic has not been through its flow. The capacitors set most of it: C1 takes four 70.6 um squares of cap_cmim (about 0.020 mm2) and C2 one 43.2 um square (0.0019 mm2). This is an estimate from the schematic's device sizes, with no spacing or routing.

Plots
-----

The tuning and lock plots in doc/img are made by ``make plots`` (txclock/plots.py) from the osc and loop runs at tt. The committed ones come from the CI run of commit 4c2f8fb: the tuning curves from the osc bench, settled, the lock from a 1 ns step from the loop bench's settling run (ring and dividers fitted), and the ten reference cycles of the late and early runs on the analog top. The phase-noise plot is made by ``make noise-plot CORNER=ss`` from the last model bench run at ss, here that of the same CI run.

.. image:: img/tuning_tt.png
.. image:: img/lock_tt.png
.. image:: img/lock_transistors_tt.png
