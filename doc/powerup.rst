Power-up of the analog top
==========================

At power-up the logic is held in reset, so the analog top sees enable low and hold high. With enable low the bias block parks its gate line at vcc, grounds vcm and turns the vdd-domain tails off, so the ring, the prescaler and every CML stage have no current. hold keeps the PFD in reset and ties vi and vp to vcm through the loop filter's switches. Once reset is released, the sequencer raises enable on the next reference edge and then waits BIAS_CYCLES = 128 reference cycles (1.024 us at 125 MHz) before it starts the band search. The bias currents, vcm, the window references and vi must have settled by the end of that wait, because the first count of the band search measures the ring at vi = vcm. No sg13_lv device may see more than 1.32 V across any two terminals at any time, the power-up included.

The power-up testbench (benches/powerup.py) runs this sequence on the analog top (spice/txclock.spice) with every block a schematic of the PDK's devices, out to the end of the bias wait.

Testbench
---------

vdd, vcc and the bench's own driver supply drv rise from zero over 3 ns, and every logic high rises with them. The run is ``tran ... uic`` with no operating point, so the bias start-up runs as it would on silicon. The logic's outputs are driven at their reset values through two kit inverters each, on drv, so that the top's supply currents are its own:

.. list-table:: Logic outputs during the run
   :header-rows: 1

   * - Port
     - Level
     - Source of the value
   * - enable
     - low, then high 0.15 ns after the fourth reference edge (28.21 ns)
     - sequencer, low in reset, high on the first edge after reset is released
   * - hold, pfd_hold
     - high
     - sequencer, high in reset and through the bias wait
   * - band<2:0>
     - 4
     - sequencer's kept_band at reset
   * - p<1:0>, s<1:0>
     - 2, 0
     - N = 32, the register's reset value
   * - pump_code<2:0>
     - 4
     - register reset value
   * - duty_code<5:0>
     - 32
     - duty trim's reset value

The reference comes from a 0 to vdd pulse source through 50 Ohm into ref_in, with its first edge at 4 ns, after the supplies are up. Reset is taken as released between the third and fourth reference edges, so the top is disabled for about 25 ns after the supplies reach their values and is then enabled. The bias wait ends at 1052.2 ns, and the run stops 2 ns later. The loads are those of the loop bench: four kit flip-flops on drv capture fb4, cmp, vi_low and vi_high on ref, with wire capacitors on each, and outp and outn carry 50 fF of serializer input and 30 fF of route each.

The bench saves the four terminals of every sg13_lv instance in the deck, found by flattening the netlist that ``signoff sim`` writes together with spice/txclock.spice and the kit cells that the top adds (756 instances on about 430 nodes, 544 of them inside the IP before the bias repair and 546 after it). The raw file is written by ngspice as the run goes, which keeps a microsecond of these nodes out of the simulator's memory, and is then read from disk in blocks.

Running it
----------

.. code-block:: sh

   make powerup CORNER=ss
   # which runs
   signoff sim signoff/txclock.toml powerup --corner ss --out build/sim_powerup_ss

The bench is outside CI. A corner takes about 85 minutes on one core (ss took 83.6). For short runs, ``POWERUP_STOP`` (s) ends the run earlier and ``POWERUP_MAX_STEP`` (s) sets the time step limit, 4 ps by default.

The run integrates at its 4 ps limit almost everywhere, even while the ring runs, so a larger limit would have been proportionally faster. It did not survive the bias start-up, though. At tt with a 20 ps limit the run stopped at 63.3 ns, and with 10 ps at 64.0 ns, each with a time step too small in an npn13G2 (the output buffer's and the level converter's) just as the bias comes on and the vcc current rises past 15 mA (Design failures, Power-up). The long runs therefore use 4 ps throughout.

Figures
-------

Each figure is printed as ``name = number`` in the bench's log. Times are in ns after enable rises.

.. list-table:: Figures of the power-up bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - powerup_NODE_settle_ns
     - time from which the node stays within 2 mV of its final value, the mean over the last reference cycle; the node is first averaged over 1 ns so that ripple at the ring's and the prescaler's frequencies does not count
   * - powerup_NODE_peak_v
     - highest voltage of the node over the run
   * - powerup_ring_start_ns
     - start of the first cycle of o2 whose differential swing reaches 90% of its swing over the last 10 ns
   * - powerup_prescaler_edge_ns, powerup_converter_edge_ns, powerup_fb4_edge_ns
     - first edge from which the prescaler's differential output (the level converter's clk, fb4) keeps toggling to the end of the run, with no gap over 2 ns (2 ns, 40 ns)
   * - powerup_vdd_peak_ma, powerup_vcc_peak_ma, with _ns
     - peak of each supply's current into the top, and its time from the start of the run
   * - powerup_sg13_lv_max_v
     - largest voltage across any two terminals of any sg13_lv device inside the IP, over the whole run
   * - powerup_sg13_lv_over_count, powerup_sg13_lv_longest_over_ns
     - devices of the IP with some pair over 1.32 V, and the longest time that one pair spends over it in all

The nodes read for settling are the bias block's gate line g (which sets every vcc-side bias current), the pump-current gates gp and gi, the vdd bias line nb, the pump reference vref, vcm_ref, vcm, vwin_lo and vwin_hi, the seven bias outputs (each sits at the diode of its consumer, so it follows the current), vi, vp and the ring's control node ictl.

Runs
----

Three runs were made, on one shared ngspice run slot, so only ss went out to the end of the bias wait. The ss and tt runs were made on the tree before the bias start-up repair (cc99763 and 017c7fb) and the 100 uA window ladder (a67f8f9) landed; the ff run was made on the merged tree.

.. list-table:: Runs
   :header-rows: 1

   * - Corner
     - Command
     - Tree
     - Length
     - Wall time
   * - ss
     - ``signoff sim signoff/txclock.toml powerup --corner ss --out build/sim_powerup_ss``, reduced again with ``POWERUP_AGAIN=build/sim_powerup_ss/spec/powerup/ss`` at 4cc0385
     - c2a15cb, bias before the repair
     - 1054.2 ns
     - 83.6 min
   * - tt
     - ``POWERUP_STOP=130e-9 signoff sim signoff/txclock.toml powerup --corner tt --out build/sim_powerup_t130_4p``
     - 164c73e, bias before the repair, seven bias outputs not yet saved
     - 130 ns
     - 9.3 min
   * - ff
     - ``POWERUP_STOP=150e-9 signoff sim signoff/txclock.toml powerup --corner ff --out build/sim_powerup_ff150``
     - 469c14c (main with 017c7fb merged)
     - 150 ns
     - 46.7 min, about 30 of them waiting for the run slot

Every figure below is from the schematic with the PDK's models, nothing is extracted. Times are in ns after enable.

Results
-------

.. list-table:: Settling, after enable (ns), within 2 mV of the final value
   :header-rows: 1

   * - Node
     - ss, whole bias wait
   * - bias gate line g
     - 218.9
   * - pump-current gates gp, gi
     - 477.6, 415.3
   * - pump reference vref
     - 316.1
   * - vdd bias line nb
     - 211.8
   * - vcm_ref
     - 235.7
   * - vcm
     - 283.4
   * - vp
     - 265.0
   * - ibias_p, ibias_i
     - 418.9, 373.8
   * - ibias_vtoi, ibias_psc, ibias_c2c
     - 207.9, 180.6, 178.4
   * - ibias_dcc, ibias_out
     - 219.2, 218.4
   * - ring control ictl
     - 619.1
   * - vwin_lo
     - 892.1
   * - vwin_hi
     - not settled, moved 2.14 mV over the last 100 ns, 0.8079 V at the end
   * - vi
     - not settled, 13.2 mV under vcm at the end of the wait

.. list-table:: Start-up events and peaks
   :header-rows: 1

   * - Figure
     - tt, 130 ns
     - ss, whole bias wait
     - ff, 150 ns
   * - ring start, first o2 cycle at 90% of the final swing (ns after enable)
     - 40.3
     - 70.0
     - 44.1
   * - first steady prescaler edge (ns after enable)
     - 32.1
     - 59.4
     - 36.9
   * - first steady edge of the level converter's clk (ns after enable)
     - 58.3
     - 95.6
     - 57.9
   * - first steady fb4 edge (ns after enable)
     - 63.0
     - 71.3
     - 44.9
   * - vcm_ref peak (V)
     - 1.267
     - 0.945
     - 1.050
   * - vcm peak (V)
     - 0.929
     - 0.807
     - 0.912
   * - vdd current peak (mA, at ns from the start)
     - 3.65 at 92.2
     - 4.42 at 340.2
     - 5.49 at 92.2
   * - vcc current peak (mA, at ns from the start)
     - 17.99 at 73.1
     - 10.44 at 111.6
     - 16.86 at 78.5
   * - largest voltage on an sg13_lv device of the IP (V)
     - 2.006
     - 1.997
     - 2.026
   * - sg13_lv devices of the IP over 1.32 V (of 544)
     - 73
     - 38
     - 196 (of 546)

At tt the run ended before the bias settled, so it gives no settling figures. The tt figures are printed by that run, except the converter's edge, which comes from the bench's reduction at 4cc0385 applied to the same raw file by hand (POWERUP_AGAIN needs the seven bias outputs that the first form of the bench did not save).

Findings
--------

**vi does not settle inside the bias wait at ss.** With hold high, vi charges from zero to vcm through the loop filter's hold switches into its 30 pF, and at ss and 125 C their on-resistance near vcm is high. vi ends the wait 13.2 mV under vcm and was still rising 5.6 mV over its last 100 ns. An exponential through its last 200 ns comes within 2 mV of vcm about 1.55 us after enable, and with its final value left free the same stretch heads for 3.4 mV under vcm with a 230 ns time constant. So the first count of the band search would measure the ring with vi about 13 mV low. Either the bias wait (and the lock time's 1.02 us of it) must grow to about 1.6 us, or vi must be charged faster. Everything else of the bias block, vcm and vp came within 2 mV by 478 ns after enable (the pump-current gate gp is the last), and the ring's control current by 619 ns.

**The window references are marginal at ss on the tree before the repair.** vwin_lo came within 2 mV at 892 ns, and vwin_hi was still moving 2.1 mV over the last 100 ns. This run had the 25 uA window ladder. The merged tree's 100 uA ladder settles in 0.28 us at ss on the bias bench, but it has not been run on the top at ss.

**sg13_lv devices see more than 1.32 V.** 73 of the IP's 544 sg13_lv devices at tt (130 ns) and 38 at ss (whole wait) exceed it. There are three kinds:

- The level converter's input pair (xconvert.xmn1, xmn2) has its gates at 2.0 V against the bulk while the bias is off, from the supply ramp until the bias comes on (84 ns in all at ss). cml2cmos shifts its level down from vcc, and its sinks are off while disabled (cml2cmos_levels in signoff/pending).
- The ring's band switches that are off (bit 2 at band 4, xs1p2 to xs3n2) have their drains at 1.64 V at tt and 1.65 V at ss, and they stay over 1.32 V for 375 to 421 ns of the ss run. Their drains have no DC path, so they charge through the band capacitors with the ring's nodes.
- Charge held on internal nodes of logic is pushed past the rails by gate coupling: the dynamic nodes of the TSPC counters and fbdiv4, inner nodes of the kit's mux2, and2 and nor2b stacks, the PFD's x_up_top (1.39 V at tt), and the corrector's and window comparators' latches. These reach 1.33 to 1.50 V, for up to 193 ns in all at ss (counters). The schematic carries no wiring capacitance, which would hold these nodes more firmly.

At ff, on the merged tree, 196 devices exceed 1.32 V in the first 150 ns, most of them the counters' dynamic nodes (up to 1.56 V) and the new window comparators. In the window block the pmos loads xli1, xlp1, xlp2 and xli2 see 1.70 V from drain or source to bulk for about 1 ns at 52 and 76 ns, as the bias comes on.

**The prescaler runs before the ring.** As soon as its bias comes on, the prescaler toggles on its own, while the ring still swings a few mV, and its steady edges start 8 to 11 ns before the ring reaches full swing. The level converter's clock then stalls (58.3 ns after enable at tt, 95.6 ns at ss, against 32.1 and 59.4 ns for the prescaler), which is the gap without divider edges that the design review saw. fb4 toggles from 63 ns at tt and 71 ns at ss. Everything runs well before the band search starts.

**Supply currents.** vcc draws 18.0 mA at tt and 10.4 mA at ss as the bias comes on, against about 5 and 6 mA once settled. vdd peaks at 3.7 mA at tt and 4.4 mA at ss.

**vcm_ref.** On the tree before the repair vcm_ref peaked at 1.267 V at tt and 0.945 V at ss. On the merged tree at ff it peaked at 1.050 V.

Run with the faster bias block
------------------------------

A fourth run at ss went out to the end of the bias wait on a tree with the faster-settling bias block and the pump cell's start-up device (branch pw, commit 1c04049, made from the bias block of branch bias2; schematic, ``signoff sim signoff/txclock.toml powerup --corner ss``). The bias outputs came within 2 mV of their final values 81 to 132 ns after enable (ibias_vtoi 81 ns, ibias_i 132 ns), vcm at 161 ns, vp at 159 ns and ictl at 621 ns. vi still ended 13.3 mV under vcm, and an exponential through its last 200 ns comes within 2 mV at 1555 ns after enable, as before the repair, so the hold switches and not the bias set it. The first prescaler edge came at 40.6 ns, fb4 at 47.8 ns and the ring's steady swing at 51.2 ns. vcc peaked at 7.91 mA and vdd at 3.32 mA. 41 of the IP's 557 sg13_lv devices saw more than 1.32 V, the worst 1.645 V on the ring's off band switches for 376 to 422 ns (M5), 1.48 V on two pmos loads of the window comparators for 5 ns and up to 1.40 V on the counters' dynamic nodes. The tt and ff runs of that tree were stopped before the end and give no figures.

