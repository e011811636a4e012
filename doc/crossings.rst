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

The divider testbench (benches/blocks/divider.sp) drives the prescaler, cml2cmos, the counters and fbdiv4 and counts the input cycles between feedback edges. Its first transient powers up the bias block, vtoi and the ring from a supply ramp, steps the ring through its eight bands with vi and vp at vcm, and takes the high and low levels and the 10 to 90% time of o2 in the band nearest 4 GHz. Every later transient drives the divider alone from a smooth source with those levels and that edge time, starting from a supply ramp with uic. It counts all seven N at 4 GHz and N = 26 and 32 at 5.1 GHz, each from the third to the sixth feedback edge, because power-up can leave a spurious first edge, and a last case runs with the bias disabled. count_error is the worst miscount over the nine counted cases, and a case with fewer than six feedback edges in its run counts as zero. The bench also gives the feedback delay from the input edge that ends the count, the margin of the swallow timing (mc before the sampling edge), the largest voltage across any two terminals of an sg13_lv device in cml2cmos over each run (supply ramp included), and the converter's tail current while the pair steers it into the mirror.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml divider --corner ss --at temp=-40``
     - Ring at band 7 and 3.36 GHz, o2 from 1.423 to 1.283 V with 109 ps from 10 to 90%. Every N at 4 GHz counted (within 0.004) and N = 32 at 5.1 GHz too, but N = 26 at 5.1 GHz read 24.996, so count_error is 1.004 (divider_slow_cold_5g1 in signoff/pending). Feedback delay 638 to 641 ps, mc 88 ps (0.45 input cycles) before the sampling edge. Largest sg13_lv stress 1.184 V enabled and 1.140 V disabled. Tail 141 uA while steering into the mirror (110 uA on average) with its drain at 0.19 V, fold bias pb at 0.456 V, lp at 0.846 V on average. Run of commit 60f447b with cml2cmos of eb00160, which lacks only the 25 fF on the sinks' bases, 21 minutes.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625``
     - Ring at band 6 and 4.02 GHz, o2 from 1.803 to 1.658 V with 88 ps from 10 to 90%. Every N counted (count_error 0.007), N = 32 at 5.1 GHz among them with its first feedback edge at 3.1 ns. Feedback delay 470 to 473 ps, mc 276 ps before the sampling edge. Largest sg13_lv stress 1.162 V enabled and 1.140 V disabled. Tail 149 uA while steering (126 uA on average) with its drain at 0.23 V, lp at 0.700 V on average. The converter draws 564 uA from vcc and 401 uA from vdd, and 0.3 uA and 2.8 uA disabled. Run of commit 60f447b, 22 minutes.

The runs before this converter and bench used a fixed stand-in at 0.8 and 1.1 V under vcc with 30 ps edges and the first loop's cml2cmos, which shifted its level down from vcc. Their results are kept below for comparison. The fast hot case with low supplies and the two typical cases have not been run with this tree's converter and bench.

.. list-table::
   :header-rows: 1

   * - Case
     - count_error
     - Feedback delay
     - mc before the sampling edge
   * - typical (the tt corner, run of b306d96)
     - 0.005
     - 446 to 449 ps
     - 290 ps
   * - slow cold
     - 0.010
     - 675 ps
     - 47 ps
   * - fast hot, low supplies
     - 0.006
     - 422 ps
     - 324 ps
   * - fast hot, split supplies
     - 32 (N = 32 at 5.1 GHz had its first feedback edge at 9.0 ns and its sixth after the end of the run)
     - 488 ps
     - 309 ps
   * - typical, slow passives
     - 0.005
     - 449 ps
     - 287 ps
   * - typical, fast passives
     - 0.006
     - 456 ps
     - 282 ps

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

The vwin testbench (benches/blocks/vwin.sp) runs vwin with the bias block as its reference. It powers both up from a 3 ns supply ramp, steps vi across both thresholds in 10 and 20 mV steps from 0.8 us on, and then ramps vi slowly to find each comparator's offset. The low comparator has a pmos input pair (Design failures, Bias). The window references sit up to 16 mV inside the 0.35 to 0.80 V control window, so a run passes when vi_low is 1 at 0.33 and 0.34 V and 0 at 0.37 V, and vi_high is 1 at 0.81 and 0.82 V and 0 at 0.78 V. The decisions at 0.36 and 0.79 V follow the references and are given in the table. The references are the averages that the comparators see during the slow ramps, and the offsets are the last trip points of the ramps against them. Every run is of commit 017c7fb.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml vwin --corner ss --at temp=-40``
     - Passes. References 0.353 and 0.789 V, vi = 0.79 V flagged high. Offsets 0.56 mV (low) and 0.17 mV (high), kickback 2.30 mV on vwin_lo and 1.37 mV on vwin_hi.
   * - fast hot, low supplies
     - ``signoff sim signoff/txclock.toml vwin --corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375``
     - Passes. References 0.354 and 0.790 V. Offsets 4.67 mV and 0.39 mV, kickback 4.22 mV and 2.42 mV.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625``
     - Passes. References 0.354 and 0.790 V. Offsets 3.69 mV and 0.06 mV, kickback 4.22 mV and 2.42 mV.
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - Passes. References 0.353 and 0.788 V, vi = 0.79 V flagged high. Offsets 5.67 mV and 0.19 mV, kickback 3.05 mV and 1.64 mV.
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - Passes. References 0.355 and 0.792 V. Offsets 6.08 mV and 0.61 mV, kickback 4.01 mV and 2.13 mV. vi_low cleared only 24.7 ns after the step from 0.34 to 0.36 V, three clock cycles late, because 0.36 V lies in the band described below.

The corners themselves pass as well: references 0.354 and 0.790 V at tt, 0.358 and 0.799 V at ss (vi = 0.81 V flagged high) and 0.351 and 0.784 V at ff, where vi = 0.79 V is flagged high. The low offsets of 3.7 to 6.3 mV at tt, ff, the fast hot cases and with either corner of the passives are a band of about 10 mV over which vi_low sets and clears from cycle to cycle (Design failures, Bias). Every decision of the steps is right in every case.

Bias
----

The bias testbench (benches/blocks/bias.sp) powers the block up from a 3 ns supply ramp with enable high, steps the pump code and loads vcm, disables the block for 400 ns and enables it again, and then repeats the power-up with a 20 us ramp. Every figure comes from the transient, and no operating point is asked for. Ip and Ii are the pump currents at code 4, read 1.1 us after power-up. A settling time is the last time, up to 1.1 us after the second enable, when a current is more than 2% or a window reference more than 2 mV from its value after power-up, and vcm_ref peak is the highest vcm_ref over all three events (vcm_ref_peak row, at most 1.32 V). The runs below are of commit 017c7fb, with the clamped start-up kick (Design failures, Bias).

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml bias --corner ss --at temp=-40``
     - vcm 0.578 V, window references 0.353 and 0.789 V, Ip 33.8 uA, Ii 18.3 uA. After enable the pump current settles in 0.30 us, the windows in 0.32 us and vcm in 0.23 us. vcm_ref peak 0.89 V.
   * - fast hot, low supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375``
     - vcm 0.580 V, window references 0.354 and 0.790 V, Ip 40.5 uA, Ii 21.9 uA. The pump current settles in 0.27 us, the windows in 0.24 us and vcm in 0.21 us. vcm_ref peak 0.79 V.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625``
     - vcm 0.580 V, window references 0.354 and 0.790 V, Ip 40.5 uA, Ii 21.9 uA. The pump current settles in 0.25 us, the windows in 0.22 us and vcm in 0.20 us. vcm_ref peak 0.88 V.
   * - typical, slow passives
     - tt deck by hand, res_wcs and cap_wcs
     - vcm 0.577 V, window references 0.353 and 0.788 V, Ip 33.5 uA, Ii 18.1 uA. The pump current settles in 0.24 us, the windows in 0.30 us and vcm in 0.24 us. vcm_ref peak 0.91 V.
   * - typical, fast passives
     - tt deck by hand, res_bcs and cap_bcs
     - vcm 0.584 V, window references 0.355 and 0.792 V, Ip 41.6 uA, Ii 22.5 uA. The pump current settles in 0.24 us, the windows in 0.20 us and vcm in 0.21 us. vcm_ref peak 0.91 V.

Every case settles within a third of the logic's 1.02 us bias wait. The pump currents follow the passives by about 24% from wcs to bcs at typical transistors. At the corners themselves the bench reads a vcm_ref peak of 0.91 V at tt, 0.73 V at ss and 1.06 V at ff, the highest of all cases, and settling times of at most 0.35 us (the pump current at ff).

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

These runs predate the ring's clamp from a Vbe and the route in its netlist. The osc bench's runs of this tree at every crossing are under Oscillator range.

Oscillator range
----------------

The osc bench (benches/osc.sp) was run once at every crossing of vdd, vcc and temperature with tt, ss and ff devices and the passives of each corner, 24 runs of ``signoff sim signoff/txclock.toml osc --corner tt,ss,ff --at temp=-40,125 --at vdd=1.14,1.26 --at vcc=2.375,2.625``. The first set ran on commit 5e04b5b, before the ring's clamp and the converter's cascode were changed (Design failures, Range lost at the supply crossings), and the second on the netlists of commit 841b1a2. The range must reach 3.25 GHz with band 0 at vi = 0.35 V and 4.0 GHz with band 7 at vi = 0.80 V, with neighbouring bands overlapping by at least 20% of their step.

.. list-table::
   :header-rows: 1

   * - Transistors
     - Temperature (C)
     - vdd (V)
     - vcc (V)
     - Before: band 0 at 0.35 V (GHz)
     - Before: band 7 at 0.80 V (GHz)
     - Before: smallest overlap (%)
     - After: band 0 at 0.35 V (GHz)
     - After: band 7 at 0.80 V (GHz)
     - After: smallest overlap (%)
   * - tt
     - -40
     - 1.14
     - 2.375
     - no figure (power-up stopped)
     -
     -
     - 2.453
     - 5.006
     - 41.7
   * - tt
     - -40
     - 1.26
     - 2.375
     - 2.688
     - 5.668
     - 87.8
     - 2.436
     - 5.005
     - 37.6
   * - tt
     - -40
     - 1.14
     - 2.625
     - 2.510
     - 5.117
     - 48.1
     - 2.453
     - 5.006
     - 42.3
   * - tt
     - -40
     - 1.26
     - 2.625
     - 2.561
     - 5.309
     - 56.7
     - 2.436
     - 5.005
     - 37.9
   * - tt
     - 125
     - 1.14
     - 2.375
     - 2.590
     - 5.015
     - 77.2
     - 2.573
     - 4.975
     - 74.9
   * - tt
     - 125
     - 1.26
     - 2.375
     - 2.652
     - 5.153
     - 72.5
     - 2.554
     - 4.974
     - 69.2
   * - tt
     - 125
     - 1.14
     - 2.625
     - 2.446
     - 4.744
     - 62.8
     - 2.565
     - 4.970
     - 76.0
   * - tt
     - 125
     - 1.26
     - 2.625
     - 2.497
     - 4.872
     - 60.7
     - 2.546
     - 4.969
     - 70.3
   * - ss
     - -40
     - 1.14
     - 2.375
     - 2.133
     - 4.491
     - 61.8
     - 2.054
     - 4.239
     - 27.0
   * - ss
     - -40
     - 1.26
     - 2.375
     - 2.192
     - 4.679
     - 67.5
     - 2.038
     - 4.238
     - 22.9
   * - ss
     - -40
     - 1.14
     - 2.625
     - 2.074
     - 4.250
     - 25.2
     - 2.055
     - 4.242
     - 27.5
   * - ss
     - -40
     - 1.26
     - 2.625
     - 2.108
     - 4.407
     - 35.2
     - 2.038
     - 4.241
     - 23.2
   * - ss
     - 125
     - 1.14
     - 2.375
     - 2.093
     - 4.108
     - 59.5
     - 2.105
     - 4.124
     - 58.4
   * - ss
     - 125
     - 1.26
     - 2.375
     - 2.144
     - 4.231
     - 56.1
     - 2.088
     - 4.123
     - 52.9
   * - ss
     - 125
     - 1.14
     - 2.625
     - 1.988
     - 3.898
     - 44.0
     - 2.099
     - 4.122
     - 59.5
   * - ss
     - 125
     - 1.26
     - 2.625
     - 2.030
     - 4.009
     - 43.0
     - 2.082
     - 4.121
     - 53.8
   * - ff
     - -40
     - 1.14
     - 2.375
     - 3.245
     - 6.660
     - 108.3
     - 2.976
     - 5.967
     - 57.3
   * - ff
     - -40
     - 1.26
     - 2.375
     - 3.351
     - 6.925
     - 109.7 (run voided by its own settling check)
     - 2.958
     - 5.966
     - 53.1
   * - ff
     - -40
     - 1.14
     - 2.625
     - 3.093
     - 6.225
     - 71.5
     - 2.976
     - 5.964
     - 57.6
   * - ff
     - -40
     - 1.26
     - 2.625
     - 3.165
     - 6.456
     - 79.2
     - 2.958
     - 5.964
     - 53.4
   * - ff
     - 125
     - 1.14
     - 2.375
     - 3.242
     - 6.142
     - 96.0
     - 3.177
     - 6.022
     - 93.0
   * - ff
     - 125
     - 1.26
     - 2.375
     - 3.316
     - 6.300
     - 90.5
     - 3.156
     - 6.022
     - 87.0
   * - ff
     - 125
     - 1.14
     - 2.625
     - 3.047
     - 5.800
     - 81.8
     - 3.166
     - 6.014
     - 94.2
   * - ff
     - 125
     - 1.26
     - 2.625
     - 3.111
     - 5.946
     - 79.2
     - 3.145
     - 6.014
     - 88.0

Before the change, the ring ran faster as vcc fell, so the crossings with vcc at the other end from the corner missed. Band 7 reached 3.898 GHz at ss, 125 C, vcc 2.625 V and vdd 1.14 V, and band 0 ran at 3.351 GHz at ff, -40 C, vcc 2.375 V and vdd 1.26 V (where the run also voided itself, because the halves of the window after vi stepped to 0.80 V differed by 214.7 ppm) and at 3.316 GHz at ff, 125 C, with the same supplies. The run at tt, -40 C, vcc 2.375 V and vdd 1.14 V stopped in its power-up at 54.75 ns with a time step too small in the corrector's xdcc.xqtp. The locked rows range_high_vcc_high and range_low_vcc_low hold the first two settings, and the project's own row range_low_fast_hot holds the third.

After the change every crossing covers the range. The slowest top is ss at 125 C (4.121 GHz, 3.0% over 4.0), the fastest bottom ff at 125 C with vcc 2.375 V and vdd 1.14 V (3.177 GHz, 2.2% under 3.25), and the smallest overlap 22.9% at ss, -40 C, vcc 2.375 V and vdd 1.26 V. The power-up at tt, -40 C ran through. The passives were not moved apart from the transistors in these runs.

Duty-cycle corrector
--------------------

The dcc bench (benches/dcc.py) runs the ring on transistors with its loads near 4 GHz, reads the duty and edges of o1, and then searches the corrector's trim code on a replica of o1 in one deck, into the serializer load, and follows the trim's tracking from the search's last code to the code next to it. The duty figures are those of the outbuf's differential output, with the corrector's own output beside them, at both codes that the trim tracks between. The sign-off runs it with five mismatch samples, but at the crossings it ran once without mismatch (``--samples 0``, since one sample is not accepted). It reads the corner name for its first band, so the fast hot runs start from the ff setting and the typical runs from tt. For the two typical cases the bench's script ran by hand with ``SIGNOFF_HEADER`` pointing at a header edited as above, with the cell netlist of the slow cold run. Every run is of the netlists of commit f63bdbb, where the averager senses the outbuf's outputs.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - slow cold
     - ``signoff sim signoff/txclock.toml dcc --corner ss --at temp=-40 --samples 0``
     - Ring at band 7 and 4.269 GHz, o1 duty 50.05%. After trim 49.84 and 50.07% at codes 26 and 27 (corrector 49.67 and 49.87%), untrimmed 51.22%, reach 43.9 to 58.3% from code 0 to 63.
   * - fast hot, low supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.375 --samples 0``
     - Ring at band 2 and 3.928 GHz, o1 duty 50.17%. After trim 49.78 and 50.11% at codes 29 and 30 (corrector 49.59 and 49.88%), untrimmed 50.73%, reach 40.5 to 60.7%.
   * - fast hot, split supplies
     - ``--corner ff --at temp=125 --at vdd=1.14 --at vcc=2.625 --samples 0``
     - No figure. The ring run stops on the bench's bias check: the mean of ibias_out over the ring's window lies 1.48 mV from the held power-up's value, where 1 mV is allowed. The same run of commit 2e2e0eb, before the averager moved, stopped there too, at 2.07 mV (dcc_fast_hot_split_bias in signoff/pending).
   * - typical, slow passives
     - bench script by hand, res_wcs and cap_wcs
     - Ring at band 6 and 3.853 GHz, o1 duty 50.09%. After trim 49.72 and 49.95% at codes 27 and 28 (corrector 49.59 and 49.80%), untrimmed 50.97%, reach 43.1 to 58.6%.
   * - typical, fast passives
     - bench script by hand, res_bcs and cap_bcs
     - Ring at band 4 and 4.130 GHz, o1 duty 50.11%. After trim 49.89 and 50.11% at codes 27 and 28 (corrector 49.68 and 49.89%), untrimmed 51.03%, reach 43.6 to 58.4%.

Every trimmed duty that ran is inside the specification's 49 to 51% and its 49.5 to 50.5% stretch at both codes, without mismatch.
