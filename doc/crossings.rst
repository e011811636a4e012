Crossing runs
=============

The sign-off corners move process, temperature and supplies together. The ss corner runs hot at the low supplies, and the ff corner runs cold at the high supplies. The specification's ranges allow other combinations as well, and some of them are harder on a block than either corner: slow devices in the cold, fast devices in the heat with little supply, vcc high while vdd is low (the two rails vary independently), and passives at their own extremes with typical transistors. We ran the shortest testbench of each block once at these crossings, outside CI. Every figure on this page comes from the schematic with the PDK's models and estimated wire loads, in the run named beside it.

.. list-table:: Crossings
   :header-rows: 1

   * - Case
     - Transistors
     - Temperature
     - vdd
     - vcc
     - rppd, cap_cmim and npn13G2
   * - slow cold
     - ss
     - -40 C
     - 1.14 V
     - 2.375 V
     - wcs
   * - fast hot, low supplies
     - ff
     - 125 C
     - 1.14 V
     - 2.375 V
     - bcs
   * - fast hot, split supplies
     - ff
     - 125 C
     - 1.14 V
     - 2.625 V
     - bcs
   * - typical, slow passives
     - tt
     - 27 C
     - 1.2 V
     - 2.5 V
     - rppd and cap_cmim wcs, npn13G2 typical
   * - typical, fast passives
     - tt
     - 27 C
     - 1.2 V
     - 2.5 V
     - rppd and cap_cmim bcs, npn13G2 typical

The first three cases are runs of ``signoff sim``, for example:

.. code-block:: sh

   signoff sim signoff/txclock.toml divider --corner ss --at temp=-40
   signoff sim signoff/txclock.toml divider --corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375
   signoff sim signoff/txclock.toml divider --corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625

``signoff sim`` cannot set the passives' corner by itself. Its ``--at`` option adds ``.param`` lines only, and the model sections for res, cap and hbt come from the ``[[corner]]`` entries of the locked limits. For the two typical cases we took the deck and cell netlist that ``signoff sim`` wrote for a crossing (the slow cold case, or the fast hot one with low supplies for vwin) and changed only their header: ``mos_tt`` and ``dio_tt``, ``res_wcs`` and ``cap_wcs`` (or ``res_bcs`` and ``cap_bcs``), ``hbt_typ``, ``.temp 27``, vdd 1.2 V and vcc 2.5 V. ngspice then ran that deck with the start-up file that ``signoff sim`` uses.

Divider chain
-------------

The divider testbench (benches/blocks/divider.sp) drives the prescaler, cml2cmos, the counters and fbdiv4 from a CML source with the ring's levels and counts the input cycles between feedback edges. It counts all seven N at 4 GHz and N = 26 and 32 at 5.1 GHz, each from the third to the sixth feedback edge, because power-up can leave a spurious first edge. count_error is the worst miscount over the nine cases, and a case with fewer than six feedback edges in its run counts as zero. The bench also gives the feedback delay from the input edge that ends the count, and the time from each mc edge back to the input edge that launched it and forward to the next one. The last of these is the swallow timing's margin (mc before the sampling edge in the table). The rows below are of this tree's bench and cml2cmos, which shifts its level down from vcc (cml2cmos_levels in signoff/pending).

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml divider --corner ss --at temp=-40``
     - Every N counted (count_error 0.010). Feedback delay 675 ps. The mc edge comes as little as 47 ps (0.24 input cycles at 5.1 GHz) before the sampling edge, against 282 to 324 ps at the other crossings, so the swallow timing has its least margin here.
   * - fast hot, low supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375``
     - Every N counted (count_error 0.006). Feedback delay 422 ps, mc 324 ps before the sampling edge.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625``
     - Fails with count_error 32. Every N at 4 GHz and N = 26 at 5.1 GHz counted within 0.011, feedback delay 488 ps and mc 309 ps before the sampling edge. At N = 32 and 5.1 GHz the first feedback edge came at 9.0 ns, about one feedback period later than the low-supply run's edges imply, and the sixth fell 0.17 ns after the end of the run. The same deck cut to that case and run 64 input cycles longer by hand counted 32.006, so the count is right and the late start is the miss (divider_split_start in signoff/pending, Design failures).
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - Every N counted (count_error 0.005). Feedback delay 449 ps, mc 287 ps before the sampling edge.
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - Every N counted (count_error 0.006). Feedback delay 456 ps, mc 282 ps before the sampling edge.

An earlier run at fast hot with split supplies used the replica-leg cml2cmos described in Design failures and a bench with two more cases (N = 32 at 6.5 GHz, and the bias disabled) and a gate-stress check. It counted every N (count_error 0.009), with gate stress 101.4% of vdd enabled and 100.0% disabled. That converter was taken back because the whole top found no operating point with it, so the result does not hold for this tree.

Phase detector and reference buffer
-----------------------------------

The pfd testbench (benches/blocks/pfd.sp) contains the reference buffer, fed through 50 Ohm with 100 ps edges, and the PFD with its pump loads. It sweeps the input offset from -200 to +200 ps and checks that hold keeps both outputs low. Neither block uses vcc or a kit passive. ``signoff sim`` refuses ``--at vcc`` for this bench, so the two fast hot cases are one run at 1.14 V, and the wcs and bcs runs gave identical figures. t_on is the overlap of UP and DN at zero offset, skew the worst delay between an output and its complement, and the gain is the change of net UP minus DN width per ps of offset between -10 and +10 ps.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``--corner ss --at temp=-40``
     - t_on 354 ps, skew 2.95 ps, gain 1.07, refbuf delay 154 ps, hold holds. The skew is just inside the 3 ps that the complementary outputs are sized for.
   * - fast hot (both fast hot cases)
     - ``--corner ff --at temp=125 --at vdd=1.14``
     - t_on 246 ps, skew 1.96 ps, gain 1.07, refbuf delay 114 ps, hold holds
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - t_on 291 ps, skew 0.70 ps, gain 1.07, refbuf delay 131 ps, hold holds
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - identical to slow passives

Window comparators
------------------

The vwin testbench (benches/blocks/vwin.sp) runs vwin with the bias block as its reference and steps vi across both thresholds (0.35 and 0.80 V) in 10 and 20 mV steps, then ramps it slowly to find each comparator's offset. A run passes when vi_low is 1 at 0.33 and 0.34 V and 0 at 0.36 V and above, and vi_high is 1 at 0.81 and 0.82 V and 0 at 0.79 V and below. Two runs, marked in the table, used a vwin whose low comparator has a pmos input pair, which is not in this tree (Design failures, Work not in this tree). The other runs are of the tree's own vwin, whose low comparator has an nmos input pair, and of the tree's bias block. The references in the table are the averages that the comparators see during the slow ramps, and the offsets are the trip points of the ramps against them.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml vwin --corner ss --at temp=-40``
     - Fails. vi_low stays 0 at every step, even at 0.33 V, so the ramp gives no low offset (vwin_low_cold in signoff/pending, Design failures). The high comparator passes, with references 0.350 and 0.801 V and an offset of 0.84 mV.
   * - slow cold, pmos-input vwin
     - the same command
     - Passes. Offsets 0.43 mV (low) and 0.21 mV (high), kickback 1.96 mV on vwin_lo.
   * - typical (the tt corner itself), pmos-input vwin
     - tt deck of ``signoff sim`` run by hand
     - Passes. Offsets 0.63 mV and 0.52 mV, kickback 2.92 mV on vwin_lo.
   * - fast hot, low supplies
     - ``signoff sim signoff/txclock.toml vwin --corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375``
     - Passes. References 0.351 and 0.802 V, offsets 0.41 mV (low) and 0.22 mV (high), kickback 1.67 mV on vwin_lo and 2.09 mV on vwin_hi.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625``
     - Passes. References 0.351 and 0.802 V, offsets 0.23 mV and 0.58 mV, kickback 1.67 mV and 2.09 mV.
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - Passes. References 0.350 and 0.800 V, offsets 0.75 mV and 0.15 mV, kickback 1.04 mV and 1.47 mV.
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - Passes. References 0.352 and 0.804 V, offsets 0.38 mV and 0.43 mV, kickback 1.26 mV and 1.79 mV. The window moves up by 2 to 4 mV with the bias block's resistors, and vi = 0.81 V is still flagged high.

Bias
----

The bias testbench (benches/blocks/bias.sp) enables the block, steps the pump code and vcm, and reads the references and their settling after enable. Ip and Ii are the pump currents at code 4. A settling time is the last time in the bench's window (up to 0.9 us after enable) when a current is more than 2% or vwin_lo more than 2 mV from its operating point, so 0.90 us means that it was still outside at the end of the window. The rows below are of this tree's bias block. Every operating point of the eight pump codes was found in every case, several of them only by gmin stepping after a singular matrix at an npn13G2 of the bandgap.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml bias --corner ss --at temp=-40``
     - vcm 0.578 V, window references 0.350 and 0.801 V, Ip 33.8 uA, Ii 18.3 uA. After enable the pump current settles in 0.31 us and the windows read 0.90 us.
   * - fast hot, low supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375``
     - vcm 0.580 V, window references 0.351 and 0.802 V, Ip 40.5 uA, Ii 21.9 uA. The windows settle in 0.63 us and the pump current reads 0.90 us. A hand run of the same deck found it 1.7% above its final value 0.9 us after enable and on that value 0.2 us later.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625``
     - vcm 0.580 V, window references 0.351 and 0.802 V, Ip 40.5 uA, Ii 21.9 uA. The windows settle in 0.62 us and the pump current reads 0.90 us, as with the low supplies.
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - vcm 0.577 V, window references 0.350 and 0.800 V, Ip 33.5 uA, Ii 18.1 uA. The pump current settles in 0.29 us and the windows read 0.90 us. A hand run of the same deck found vwin_lo 2.3 mV under its final value 0.9 us after enable.
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - vcm 0.584 V, window references 0.352 and 0.804 V, Ip 41.6 uA, Ii 22.5 uA. The pump current settles in 0.31 us and the windows in 0.63 us.

The pump currents follow the passives by about 24% from wcs to bcs at typical transistors. Earlier runs with a 100 uA window ladder, which is not in this tree, gave window references of 0.353 and 0.789 V slow cold, and at fast hot with split supplies they found no operating point at pump codes 2 and 3.

Charge pump
-----------

The pump testbench (benches/blocks/pump.sp) measures the UP/DN match of the integral cell over 0.35 to 0.80 V. vcc does not enter it, so the two fast hot cases are one run.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml pump_cell --corner ss --at temp=-40``
     - integral match 2.32%, over the 2% of the static-phase budget (pump_match_mismatch)
   * - fast hot
     - ``--corner ff --at temp=125 --at vdd=1.14``
     - integral match 2.66%, likewise
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - integral match 1.61% and proportional 1.52%, inside the 2%
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - the same match. The passives enter only through the loop filter, and the lock charge moved by under 0.01 fC.

Ring and V-to-I converter
-------------------------

The ring testbench (benches/blocks/ring.sp) runs vtoi and the ring with a 50 uA bias current, vcm from a source and the corrector's and prescaler's inputs as capacitors. It sweeps the converter's output current over vi, then counts 40 cycles of each band at vi = 0.35, 0.58 and 0.80 V, from the sixth rising crossing of a 22 ns run started by an .ic. The ring is not settled that early, so these figures compare the crossings with each other and are not those of the osc bench. The range must cover 3.25 to 4.0 GHz with adjacent bands overlapping. The overlap is the share of the band step by which one band's top passes the next band's bottom.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml ring --corner ss --at temp=-40``
     - 2.145 to 4.414 GHz, overlap 89 to 190%. The operating point of every run was found by source stepping after gmin stepping failed.
   * - fast hot, low supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375``
     - 2.821 to 5.208 GHz, overlap 104 to 188%
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625``
     - 2.674 to 4.924 GHz, overlap 84 to 161%. The higher vcc slows every band by 4.4 to 6.4%, the same sign as in the osc bench's supply pushing row.
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - 2.259 to 4.628 GHz, overlap 83 to 181%
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - 2.631 to 4.902 GHz, overlap 78 to 160%

Every case covers the range. The top band's margin is smallest slow cold (4.414 GHz, 10% over 4.0 GHz) and the bottom band's fast hot with low supplies (2.821 GHz, 13% under 3.25 GHz).

Duty-cycle corrector
--------------------

The dcc bench (benches/dcc.py) runs the ring on transistors with its loads near 4 GHz, reads the duty and edges of o1, and then searches the corrector's trim code on a replica of o1 in one deck, into the serializer load. The duty figures are those of the outbuf's differential output, with the corrector's own output beside them. The sign-off runs it with five mismatch samples, but at the crossings it ran once without mismatch (``--samples 0``, since one sample is not accepted). It reads the corner name for its first band, so the fast hot runs start from the ff setting and the typical runs from tt. For the two typical cases we ran the bench's script by hand with ``SIGNOFF_HEADER`` pointing at a header edited as above, with the cell netlist of the slow cold run.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml dcc --corner ss --at temp=-40 --samples 0``
     - No figure. The ring deck found no operating point with any of the bench's five aids (dcc_slow_cold_op in signoff/pending, Design failures).
   * - fast hot, low supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375 --samples 0``
     - Ring at band 2 and 4.004 GHz, o1 duty 49.71%. Trimmed duty 50.22% at code 32 (corrector 50.00%), untrimmed 50.22%, reach 39.0 to 60.5% from code 0 to 63. The operating point needed klu, the fourth aid.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625 --samples 0``
     - Ring at band 2 and 3.749 GHz, o1 duty 49.76%. Trimmed duty 50.01% at code 31 (corrector 49.80%), untrimmed 50.30%, reach 40.5 to 59.2%.
   * - typical, slow passives
     - bench script by hand, res_wcs and cap_wcs
     - Ring at band 6 and 3.953 GHz, o1 duty 49.83%. Trimmed duty 50.20% at code 30 (corrector 49.98%), untrimmed 50.73%, reach 42.2 to 58.7%.
   * - typical, fast passives
     - bench script by hand, res_bcs and cap_bcs
     - Ring at band 4 and 4.239 GHz, o1 duty 49.77%. Trimmed duty 50.21% at code 30 (corrector 49.96%), untrimmed 50.71%, reach 42.3 to 58.5%.

Every trimmed duty that ran is inside the specification's 49 to 51% and its 49.5 to 50.5% stretch, without mismatch. The 0.2 to 0.25% between the corrector and the outbuf is the outbuf's own, which the trim does not see (outbuf_offset in signoff/pending).
