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
   The first settling run at tt settled with the feedback edge 35.8 ps ahead of the reference at the PFD's pins, over the 25 ps limit. A zero-error deck with the real PFD and pumps, with vi and vp held at their lock values, showed that the integral pump injects a net 0.6 fC of UP charge a cycle at zero skew, which balances only with fb 25 ps ahead. The PFD's own edges are nearly symmetric. The cause is that the sourcing cell switches on falling edges and the sinking cell on rising ones, so the complements' crossing levels (0.53 V rising, 0.66 V falling) and the sinking cell's slower tail (2 times ibias against 6) leave UP charge uncancelled. The sinking cell now runs at 6 times ibias too, which moves the zero crossing to -6.4 ps at tt, -22.8 ps at ss and +6.1 ps at ff. A cell that switches on the crossing of each complementary pair would remove the edge dependence and is not built yet. Doubling the PFD's output stages made it worse (+1.0 fC) and short-channel tails lost their current, so both were dropped.

Pump bench read a wrong vi
   With hold low only leakage defined vi at the start, and the UP current read 28% high. The bench now holds the filter until 0.5 ns.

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

vwin high comparator 19 mV off
   Kickback onto a 0.5 pF reference and a NAND latch whose load depended on its state. Half-size input pairs, 2 and 4 pF reference capacitors and a NOR latch behind inverters fixed it.

Phase detector
--------------

Complement skew
   An equal-width pass gate passed a rising edge weakly and gave 16 ps of up to upb skew. It was resized to 0.63 and 2.5 um, and a weak cross-coupled pair on the outputs holds the skew under 0.7 ps at every corner.

Jitter estimate
---------------

PFD run stopped at an edge
   The run that measures the time both pumps are on first held the pump outputs on ideal voltage sources, and ngspice stopped with a time step too small on the branch of the vi source at the third reference edge. The pumps now drive the loop filter, with vi set through 10 MOhm and an .ic, and the run stops after the second edge.

Reference buffer had no operating point
   The .noise of the reference buffer needs a DC point with its input at the threshold. With the PFD as its load every gmin and source step failed, because the PFD's flip-flops have no single DC state with a mid-rail clock. The buffer is now loaded with seven kit inverters, the 53 fF that it is sized to drive.

No operating point at some ring bias points
   With the ring opened and its first stage's input forced, ngspice found no operating point at one of twelve bias points at tt (NaN from the npn13G2 self-heating network) and took six minutes over gmin and source stepping at another. All bias points now go in one run. If that run finds no operating point, each point gets its own run, stopped after one minute and repeated with a 1 GOhm shunt, then 1 TOhm, then a larger gmin. KLU is left out of these aids because it breaks .noise. At ff the bench still ran past its 20 minutes twice, once in the first form (one run for each point, two minutes each) and once in this form. There the run with all points found no operating point, and the points alone needed a shunt aid at three of the first four (NaN from the npn13G2 self-heating network), so no ff estimate exists yet. The bench now has 30 minutes. Nodesets for the ring's nodes from the unkicked run are the fix to try.
