Power-up of the analog top
==========================

At power-up the logic is held in reset, so the analog top sees enable low and hold high. With enable low the bias block parks its gate line at vcc, grounds vcm and turns the vdd-domain tails off. The corrector's comparator clock is gated by enable (xcmpgate), so the corrector's latch is not clocked while its sinks are off. hold keeps the PFD in reset and ties vi and vp to vcm through the loop filter's switches. After reset the sequencer raises enable on a reference edge and waits 128 reference cycles (1.024 us) before the band search, whose first count measures the ring with vi at vcm. No sg13_lv device may see more than 1.32 V across any two terminals, power-up included.

Testbench
---------

benches/powerup.py runs spice/txclock.spice from zero supplies with nothing held. vdd, vcc and the bench's driver supply rise over 3 ns, the run is ``tran`` under uic with a 4 ps step limit, and no operating point is solved. The logic's outputs are driven at their reset values through two kit inverters each: hold and pfd_hold high, band 4, N = 32, pump code 4 and duty code 32. The reference starts at 4 ns. enable stays low for 21 reference edges and rises at 172.2 ns, so every block that sees the reference is clocked for 168 ns while disabled. The bias wait ends at 1196.2 ns and the run stops 2 ns later. The loads are those of the loop bench.

The bench saves the four terminals of every sg13_lv instance (563 inside the IP) and reduces the raw file from disk. Each terminal pair belongs to one kind:

.. list-table:: Kinds of terminal pairs
   :header-rows: 1

   * - Kind
     - Pairs
   * - gate
     - gate to drain, source or bulk
   * - drain-source, off
     - drain to source while the gate drive (gate to the lower end for nmos, higher end to gate for pmos) is under 0.3 V
   * - drain-source, on
     - drain to source otherwise
   * - junction
     - drain or source to bulk

For each pair the reduction keeps the largest voltage, the longest single excursion over 1.32 V and the number of excursions. It reports the whole run, the disabled part and the last ten reference cycles apart. A gate pair is flagged when one excursion lasts over 1 ns, or when it goes over 1.32 V ten or more times in the disabled part or in the last ten reference cycles, which means it comes back every cycle. ``POWERUP_AGAIN=FOLDER`` reduces an earlier run's raw file again, and ``POWERUP_STOP`` shortens the run.

.. code-block:: sh

   make powerup CORNER=ss
   # which runs
   signoff sim signoff/txclock.toml powerup --corner ss --out build/powerup/ss

Runs
----

All runs are of commit 6b58e6e with the working tree's spice/txclock.spice (corrector clock gated by enable), on the schematic with the PDK's models. The three corners ran side by side. The reductions below are of the same raw files with the bench's present reduction (``POWERUP_AGAIN``). The ring's clamp, node caps and tap route and the converter's reference copy have changed since; a run at tt on the present netlists, stopped at 287 ns, read the band switches at 2.155 V (Design failures, Band switches' power-up stress with the re-centred ring), and no whole run of the present tree exists.

.. list-table:: Runs
   :header-rows: 1

   * - Corner
     - Folder
     - Length
     - Wall time
   * - tt
     - build/powerup/tt, reduced in build/powerup/tt_reduced
     - 1198.2 ns, whole bias wait
     - 103.4 min
   * - ss
     - build/powerup/ss, reduced in build/powerup/ss_reduced
     - 1198.2 ns, whole bias wait
     - 91.3 min
   * - ff
     - build/powerup/ff, reduced in build/powerup/ff_reduced
     - 337.0 ns, stopped by hand to free its core for the bias testbench
     - 33 min

At ff the run covers the disabled part and 165 ns after enable, so ff has no settling figures and no end-of-wait figures.

Bias settling and vi
--------------------

Times are from enable to the point from which the node stays within 2 mV of its mean over the last reference cycle, after a 1 ns average.

.. list-table:: Settling after enable (ns)
   :header-rows: 1

   * - Node
     - tt
     - ss
   * - bias gate line g
     - 212
     - 259
   * - pump-current gates gp, gi
     - 347, 252
     - 349, 271
   * - vcm_ref, vcm
     - 232, 240
     - 279, 290
   * - vwin_lo, vwin_hi
     - 294, 289
     - 326, 337
   * - ibias_p, ibias_i
     - 283, 204
     - 311, 226
   * - ibias_vtoi, ibias_psc, ibias_dcc, ibias_out
     - 163, 150, 217, 216
     - 240, 169, 259, 258
   * - vp
     - 249
     - 306
   * - ring control ictl
     - 390
     - 654
   * - vi
     - 828
     - not settled

Over the last reference cycle of the bias wait vi lies 0.53 mV under vcm at tt and 15.7 mV under vcm at ss. At ss vi was still rising 6.6 mV over the last 100 ns, and an exponential through its last 200 ns comes within 2 mV of vcm 1598 ns after enable. The ring's gain from vi is near 1.2 GHz/V at 3.9 GHz at ss, about 0.031% per mV, and one count of the band search is 1.6%, so 15.7 mV moves the first count by at most 0.31 of a count. vi keeps closing on vcm during the count, so the average shift is smaller. This is inside the bands' overlap at ss (59.3%), and the first count can only change the kept band when the two bracketing counts lie within 0.31 of a count of the same distance from 64.

vcm_ref peaks at 0.907 V at tt, 0.738 V at ss and 1.049 V at ff. The ring reaches 90% of its final swing 63.6, 99.4 and 44.3 ns after enable, and fb4 toggles steadily from 54.4, 102.4 and 41.8 ns. vcc peaks at 12.0, 7.9 and 16.8 mA, and vdd at 4.9, 3.6 and 7.5 mA.

Overstress of sg13_lv devices
-----------------------------

.. list-table:: Devices of the IP over 1.32 V, whole run (worst voltage, longest single excursion)
   :header-rows: 1

   * - Kind
     - tt
     - ss
     - ff, to 337 ns
   * - gate
     - 41, 1.674 V, 232.7 ns
     - 17, 1.677 V, 264.8 ns
     - 155, 1.693 V, 213.9 ns
   * - drain-source, off
     - 39, 1.674 V, 232.7 ns
     - 24, 1.677 V, 264.9 ns
     - 75, 1.693 V, 213.9 ns
   * - drain-source, on
     - 27, 1.480 V, 0.04 ns
     - 8, 1.344 V, 0.04 ns
     - 54, 1.564 V, 0.09 ns
   * - junction
     - 30, 1.674 V, 232.7 ns
     - 20, 1.677 V, 264.9 ns
     - 91, 1.704 V, 213.9 ns

The worst devices at every corner are the ring's band switches of bit 2 (xtop.xring.xs1p2, xs1n2, xs2p2, xs2n2, xs3p2 and xs3n2), which are off at band 4. Their drains charge through the band capacitors with the ring's nodes while the supplies ramp and have no DC path, so gate to drain, drain to source and drain to bulk sit at 1.67 to 1.69 V from the ramp until 230 to 265 ns, and then every ring cycle until the end of the run.

While disabled, no corrector device goes over 1.32 V at any corner, so the gated clock has removed the kickback pumping of lsp and lsn. Besides the band switches, the disabled part shows the window comparators at every reference edge. At ff the low comparator's pmos devices (xtop.xwindow.xli1, xli2, xlp1, xlp2) see 1.70 V from drain or source to bulk and its pmos pair and output inverters 1.37 V gate to bulk, for about 0.06 ns each edge. At tt the same junctions reach 1.59 V.

.. list-table:: Gate pairs over 1.32 V for over 1 ns at once or at every cycle (besides the band switches)
   :header-rows: 1

   * - Device
     - Corner
     - Pair and worst voltage
     - Longest excursion, excursions
   * - xtop.xdcc.xml1, xml2
     - tt
     - gate to bulk, 1.429 V at 233 ns
     - 3.3 ns, 9
   * - xtop.xdcc.xml1, xml2
     - ff
     - gate to bulk, 1.545 V at 217 ns
     - 2.6 ns, 6
   * - xtop.xdcc.xml3, xmr2, xir
     - tt
     - gate to drain or bulk, 1.451 V at 265 ns
     - 0.48 ns, 123
   * - xtop.xfbdiv4.xmda_5, xmdb_5
     - tt
     - gate to drain, 1.413 V
     - 1.08 ns, 30
   * - xtop.xcounters dynamic nodes (xmc0 to xmc2, xmfb, 15 devices)
     - tt
     - gate to drain or source, 1.34 to 1.43 V
     - under 0.31 ns, 114 to 474
   * - xtop.xcounters.xmc1_5, xmc0_7, xmc1_7
     - ss
     - gate to drain or source, 1.325 to 1.349 V
     - under 0.06 ns, 87 to 178
   * - xtop.xwindow.xhi1, xhi2, xhn1, xhn2, xhia, xhib
     - ff
     - gate to drain or bulk, 1.34 to 1.37 V
     - 4.0 ns, 26 to 57
   * - xtop.xcounters, xtop.xfbdiv4, xtop.xwindow (about 100 devices)
     - ff
     - gate pairs, up to 1.50 V
     - under 1 ns, every divider cycle

At tt over the last ten reference cycles 34 devices still take a gate pair over 1.32 V (1.433 V at most), so the counters', the divider's and the corrector's overstress is not only a start-up event. Among the off devices' drain-source pairs, xtop.xpfd.xmp2u sees 1.40 V at every reference edge while the PFD is held (x_up_top pushed over vdd by ref through xmp1u), and the and2 stack of xtop.xcounters.xsd1 holds 1.54 V for 127 ns at ff.

Bias testbench with the pump load
---------------------------------

benches/blocks/bias.sp now feeds ibias_p and ibias_i into two idle pump cells (spice/pump.spice, with up and dn low), so each output sees the pump's reference leg (xnrefc into xnref), the gates of its copies and tails, and its 150 fF decoupling capacitor. The testbench prints the largest voltage across two terminals of xoutp and xouti over both of its transients.

.. list-table:: Bias testbench (signoff sim, build/powerup/bias_CORNER, about 1 min each)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - xoutp, largest voltage across two terminals (V)
     - 1.319
     - 1.296
     - 1.352
   * - xouti, largest voltage across two terminals (V)
     - 1.277
     - 1.242
     - 1.319
   * - vcm_ref_peak (V, at most 1.32)
     - 0.909
     - 0.734
     - 1.057
   * - ibias_p and ibias_i at code 4 (uA)
     - 37.3, 20.2
     - 33.2, 18.0
     - 42.0, 22.8

At ff the worst pair of xoutp is gate to bulk, 1.352 V at the disable (4.2026 us). When xswp opens, sp falls from 1.25 to 0.45 V and pulls gp through the gate capacitance of xpassp, xoutp and xdgp to -0.09 V, and gp stays under -0.06 V for about 2.6 ns. Parking gp and gi at vdd while disabled, as xoffpb does for pb, would remove it.
