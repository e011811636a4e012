Design failures
===============

Each note gives what failed, why, and what was changed. Block-level notes come from the block testbenches in benches/blocks, loop-level notes from the loop and osc benches.

Charge pump
-----------

First pass (attempt 1 on the pump's match and switching)
   The pump mirrored its load diodes into the output. The integral cell matched UP and DN to only 3.5% at tt and 9.4% at ss, took 0.54 to 0.94 ns to reach 90% of its current, and left a net charge at lock worth 21 to 32 ps of static phase at every corner. About 80 fF sat on each switching node against a few uA of cell current, the cross-coupled device fought the turn-on, and the cascode bias moved with ibias and temperature so the output cascodes left saturation at ss. In the first settling run this gave a slow loop tail (time constant 1.2 us) because the short pulses near lock delivered far less charge than their width.

Second pass (attempt 2, kept)
   The output current now comes from sources that stay on, and the partial-positive-feedback cells only steer it between the output and a dump branch, so no output node recharges at turn-on. Replica diodes hold the reference drains at the output's voltage, the UP cell runs at six times ibias and the DN cell at twice to balance their delays, and decoupling on the bias nodes stops 90 mV of kick per edge. The integral match is now 1.5% at tt, 1.8% at ss and 1.6% at ff, and full current is reached within 160 ps. A steering cell at four times the current with a 4:1 mirror was tried first and dropped, because the switching node still swung rail to rail.

Static phase with the real PFD (attempt 3, kept in part)
   The first settling run at tt settled with the feedback edge 35.8 ps ahead of the reference at the PFD's pins, over the 25 ps limit. A zero-error deck with the real PFD and pumps showed that the integral pump injected a net 0.6 fC of UP charge a cycle at zero skew, because the sourcing cell switches on falling edges and the sinking cell on rising ones, and the sinking cell's tail (2 times ibias against 6) was slower. The sinking cell now runs at 6 times ibias too. That deck was not kept and its vi and input edges were not recorded, so the zero-charge points that this note used to give for it (-6.4 ps at tt, -22.8 ps at ss, +6.1 ps at ff) cannot be reproduced and are withdrawn. The pump bench now measures the point itself (next note). Doubling the PFD's output stages made the charge worse (+1.0 fC) and short-channel tails lost their current, so both were dropped.

Zero-charge point against the loop bench (open)
   The loop bench's settling run reported 1.38 ps of static phase at ss, and the earlier note above gave -22.8 ps. Neither is wrong for its own conditions, but neither is the IP's worst case. The loop bench's own band choice, fit and settling run, called by hand at ss, gave band 6, vi settled at 0.688 V, mean phase error +1.38 ps over the last ten cycles (fb lagging), still creeping up by 0.03 ps a cycle. The pump bench's lock run with the loop bench's own feedback driver (two inv_1, only the PFD as load) puts the zero-charge point at +5.0 ps at that vi, so the two benches agree within 3.6 ps. With the IP's driver (the counters' 4x inverter with fbdiv4 and 10 fF of route, which also loads ref with the corrector's clock) the point moves by about -5 ps at vcm (-14.6 against -9.5 ps). The zero-charge point also moves with vi far more than the DC match suggests:

   ========  ======================
   vi (V)    zero-charge skew (ps)
   ========  ======================
   0.40      -40.4
   0.58      -14.6
   0.75      +8.5
   ========  ======================

   These are schematic figures at ss from the pump bench with the IP's feedback driver, at 0.58 V from its normal run and at 0.40 and 0.75 V with ``--vi``. At the low end of the lock window the static phase would be 40 ps at ss, over the 25 ps limit, wherever N and the band leave vi there. The dependence is dynamic, since UP and DN match to 1.4% at DC. Probing the integral pump in the same lock runs shows the cause. The sink's source node nbot sits at 0.270 V while its current dumps to vdd and drops to 0.215 V while it steers to vi = 0.40 V, but only to 0.238 V at vi = 0.75 V. The 0.2 um steering switches xnout and xndump need less gate voltage at the larger drain voltage (drain-induced barrier lowering), and the dump's drain sits at vdd. The charge of nbot's capacitance that changes with vi, about 22 mV on an estimated 40 fF, is the 1 fC a cycle that moves the zero-charge point by 49 ps. ptop on the source side moves by 29 to 32 mV alike at both ends. This has not been mended, and the loop bench, which measures one N, does not see it. The fix to try is to return both dump branches to one node held at vi by a small buffer, which then carries only the UP to DN mismatch, so that each steering switch sees the same drain voltage whichever way it steers. Longer steering switches would lower the effect at the cost of slower edges.

Pump bench read a wrong vi
   With hold low only leakage defined vi at the start, and the UP current read 28% high. The bench now holds the filter until 0.5 ns.

Ring gain from steady frequencies
   The first pump bench took the ring's gain from the frequency before and after a vi step. At ss the ring still warmed by 0.3% over 10 ns after 20 ns of settling, which gave a negative Kvi. Short stepped segments with a fitted drift then read Kvi low, because the V-to-I converter moves the tail current over several ns after a vi step. The bench now fits each ring period against the tail current measured in the same run, with a slow drift, and takes the converter's gains from DC points, which gives 1.29 GHz/V for Kvi and 0.94 GHz/V for Kvp at tt, scaled to 4.0 GHz.

Lock windows before time zero
   With the reference edge 3 ns into the run, a window centred on the first edge started before time zero. Windows now start a quarter period before each reference edge, which still holds the whole pump pulse.

Oscillator
----------

Hard clamp stopped the ring
   The swing clamps conducted at balance, so the stage gain fell under one at higher tail current. A 290 Ohm rppd in series with each clamp keeps gain at balance.

Clamp too deep
   A clamp 0.42 V under vcc never engaged, and frequency followed tail current with an elasticity of only 0.23. It now sits 0.32 V under vcc.

Span too fast on the real loads, then too slow at ss
   The span was sized with 30 to 40 fF of assumed tap loads, but the prescaler and corrector inputs load the taps with a few fF, so the osc bench measured 3.06 to 7.08 GHz at tt. A 35 fF cap_cmim floor on every ring node brought it to 2.43 to 4.78 GHz at tt, but then the top band reached only 3.84 GHz at ss, under the 4.0 GHz row and under the loop's 3.875 GHz target, so the loop bench could not preset vi at ss. The floor is now 20 fF on o1 and o3 and none on o2, which the prescaler's clock pairs load (band 7 at vi = 0.80 V gave 4.39 GHz at ss in a single ring run).

Prescaler dead on the ring's common mode
   The prescaler's input followers expected the ring's taps near vcc - 0.2 V, but the ring's loads hang from a rail one Vbe under vcc, so its taps sit near vcc - 1 V. After the followers the clock pairs' tails saturated and the prescaler never toggled in the first run on transistors. The followers were removed, so the taps drive the clock pairs directly, and the ring's floor capacitance on o2 was taken out because the clock pairs' bases now load it.

Operating point at ss and ff
   With the whole oscillator or loop in one deck, ngspice often found no operating point, at ss and ff and at times at tt, and the log blamed the bias block's bandgap diode xq1. That name was only the first device of a matrix full of NaN. Two causes were found. First, the npn13G2 self-heating network can return NaN on the first Newton iteration, even in a deck of one transistor. Second, the ring sits exactly balanced at DC, so every prescaler latch sees a balanced clock, and with both of its pairs half on each latch is bistable and the divider's latch loop has no single DC solution. gmin of 1e-11 to 1e-15, more gmin and source steps, klu, gear, optran supply ramps, bleed resistors on the gates' emitter nodes and nodesets of every node were tried, and each cured some decks and broke others. Three changes stand. The nine npn13G2 of the bandgap core run with the kit's self-heating switch off (selft=0), because each dissipates under 10 uW, which heats it by about 0.1 K. Every node has a 10 GOhm shunt (rshunt), which draws 54 pA from vi. The benches hold the ring off balance with 1 mA into o2n until 0.1 ns, so the prescaler's clock pairs are fully switched at the operating point. With these, the osc deck found its operating point at tt, ss and ff for bands 0 and 7 at vi = 0.35, 0.58 and 0.80 V (18 operating points). The loop bench repeats a run that finds no operating point with 1 TOhm shunts, then with the kick, then with klu, and runs the transistor loop with the same aid as its probe run.

Band 0 too slow for the measuring window at ss
   At ss, band 0 at vi = 0.35 V ran under 2.2 GHz, so the 26th rising crossing fell after the 12 ns run and the osc bench gave no figures. The bench now measures 16 cycles from the 6th rising crossing.

No operating point with vp raised at ss
   With the kick in place, the osc bench's three runs with vp 0.1 V above vcm still found no operating point at ss, and steps of 0.09 and 0.11 V failed the same way. A step of 0.1 V downward converged at tt, ss and ff, so alpha_p is now measured from a downward step. Its cause was not traced.

Kick came back at 10 ns
   The first form of the 1 mA kick was a pulse source with a 10 ns width and a 20 ns period, so the kick returned at 10.1 ns and stopped the ring. At ss the slow bands had not finished their 16 cycles by then, and the osc bench gave no figures. The kick now stays off for the rest of the run.

Start-up with .ic
   An .ic on the ring nodes left the prescaler's latches without a transient operating point, and ngspice stopped. The benches now let the ring start on its own (the loop bench) or with a 100 ps current pulse (the osc bench).

Loop bench
----------

First feedback edge before the first reference edge
   The fitted oscillator's first edge came 7 ns before the first reference edge, so the PFD took it as a lead and pumped down for 7 ns, pulling vp 0.2 V low. The PFD is now held in reset, alone, until 3 ns before the first reference edge.

Tail fit on a slow tail
   The first tail fit took three averages of an 80-cycle window. On a tail slower than the window it reported a final value 1.1 ns away from the data. The fit is now a least-squares exponential on the last 150 cycles, scaled to ps, and a tail slower than the window still reads as large, so the run is extended.

Reference delay taken as zero
   The first run on transistors alone at tt placed the reference 15 ps off the settled phase, but the probe run held the reference back past its end, so the refbuf delay read as zero and the reference reached the PFD 88 ps late. The probe now runs the reference from 2 ns, and the bench stops if the probe shows no reference edge.

Whole loop faster than the ring deck
   vi was preset on the ring with its loads to 3 ppm, but in the whole loop the ring ran 570 ppm fast (the probe at tt measured a feedback period of 7995.4 ps). The cause was not isolated. Note that in the whole loop the counters switch the prescaler's modulus, which the ring deck holds at divide by 4. The phase error grew by 4.6 ps a cycle against the loop's correction, so only 10% of the start error was removed in ten cycles. vi is now trimmed on the whole loop with the PFD held, from the period between two feedback edges, to within 30 ppm.

Whole loop at ff drifts slow (open)
   At ff the probe run with the PFD held measured the ring at -19 ppm between its feedback edges at 8.7 and 16.7 ns. In the run on transistors alone the feedback period then stayed 6 to 10 ps over 8 ns, and the phase error grew from 13 to 77 ps, although the pumps raised vp by 3 mV and vi by 0.5 mV. A rerun of both decks with vp, vi and vcm saved showed that the ring itself was still slowing down. It ran at 3.8817 GHz from 4 to 12 ns and 3.8702 GHz from 28 to 36 ns, while vi, vp and vcm stayed within 0.5 mV of the probe's. The probe therefore measured a ring that had not settled, and the vi preset left it about 0.1% slow. Only the ff runs needed the ring kick for their operating point, which starts the ring from a state far from its oscillation, so a slow start-up transient after the kick is the likely cause. This has not been confirmed. The fix to try is a probe that measures after the ring has settled. The settling run at ff, with the fitted ring, settled with a time constant of only 29 ns against 330 ns at tt, which also needs a look.

Bias
----

Start-up stuck
   A symmetric kick parked the bandgap core at about 1 uA with no differential signal. The start-up now lifts the amplifier output and injects into one side of the pair.

167 uA drawn when disabled
   Pulling the amplifier output to vdd let current flow backwards through the PMOS pair. Series switches in the pass and output legs and a parked tail bias fixed it.

Window references slow after enable
   The window ladder ran at 25 uA through 31.5 kOhm into its 2 and 4 pF kickback capacitors and took 0.77 us at tt, 0.90 us at ss and 0.58 us at ff to come within 2 mV after enable, close to the logic's 128-cycle bias wait. It now runs at 100 uA through four strings of the same resistors in parallel, which keeps the ratio and the kickback filtering, and settles in 0.24, 0.28 and 0.18 us. The ladder draws 75 uA more from vcc (0.19 mW).

Window references outside the control window
   The window references move together by about 1% over corners while vcm stays within 0.3%, so vwin_hi read 0.811 V at ss and vwin_lo 0.348 V at ff, and vi at 0.81 V was not flagged high at ss. The cause of the ladder's own spread against the vcm ladder was not traced. The ladder is now set so that its spread lies inside the control window: vwin_lo is 0.354, 0.358 and 0.351 V and vwin_hi 0.790, 0.799 and 0.784 V at tt, ss and ff, so each flag is raised at most 16 mV inside the window edge and never outside it.

Pump current after enable at ff (open)
   At ff the proportional pump current overshoots to 108 uA after enable, falls to 40.3 uA by 0.5 us and creeps back to 41.0 uA, still 2.2% under its operating point of 41.9 uA, by 0.9 us. At 1 us the bench's vcm load step begins and the current jumps to 41.9 uA, while the OTA's gate and feedback nodes do not move. The bias bench therefore reports 0.90 us. Whether this is a slow node outside the saved ones or a simulator effect was not found.

vwin high comparator 19 mV off
   Kickback onto a 0.5 pF reference and a NAND latch whose load depended on its state. Half-size input pairs, 2 and 4 pF reference capacitors and a NOR latch behind inverters fixed it.

Phase detector
--------------

Complement skew
   An equal-width pass gate passed a rising edge weakly and gave 16 ps of up to upb skew. It was resized to 0.63 and 2.5 um, and a weak cross-coupled pair on the outputs holds the skew under 0.7 ps at every corner.
