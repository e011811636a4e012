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

Logic
-----

Reference step tracked without losing lock
   The first reference-step case of the logic bench stepped the reference by 6%. Around a development parameter set built from the architecture's numbers (not fitted), the loop followed it inside the kept band without a cycle slip, so lock never dropped and the case failed. The step is now 12%, beyond the kept band's reach, and lock drops within 0.3 us and rises again 7.6 us after the step.

Band override written during the bias wait
   The band-override case first expected hold to fall a few cycles after the write. The write landed in the bias wait, where a restart is deliberately ignored, so hold stayed high until the wait was over. The case now checks that no count runs and that hold falls at the end of the bias wait.

Jitter case blind to the capture edge
   The first fb4 jitter case passed with fb4 sampled on the rising edge of clk_ref as well as on the falling edge. The model gives a feedback edge only once its reference cycle has begun, so jitter could only delay an edge and never moved it ahead of the rising edge. The case now delays fb4 by one reference period before adding the jitter, and runs with both phases of fb4 against the lock windows. With rising-edge sampling one of the two cases now loses lock.

Divider codes bench counted a power-up period at ff
   The first version of the codes bench took the fb periods from the second rising edge on. At ff the period from the second to the third edge of N = 28 was 29 input cycles and the next one 28, so count_error read 1 while the divider was right. Power-up leaves the counters in an arbitrary state, which the divider testbench also allows for, so the bench now skips the first two edges as that testbench does.

Loop model
----------

Feedback edges scheduled too late
   The first model stepped from one PFD event to the next and only then looked for divider crossings inside the step. A crossing found there put its fb edge in the past, so a 1 ns phase step ran away to a cycle slip while a 0.2 ns step settled. The model now stops at every divider crossing, schedules the fb edge one divider delay later, and steps on from there.

Ring fit too slow for the bench
   The first ring fit ran one transient per band with the whole divider chain, corrector and output buffer on the ring, and a vi and vp staircase after 20 ns of settling. At ss one band took 9.5 minutes for 68 ns, so eight bands would have taken over half an hour on two cores. Grouping four bands to a transient with vi steps still took 17 minutes at tt on a loaded machine, and each vi step needed about 7 ns to settle through the converter, against under 1 ns for a band change. The fit now makes one transient for each of three vi levels, each settled once and then stepped through the eight bands, with the prescaler and corrector as the ring's loads and their own loads as capacitors. A band's frequency follows the tail current alone, so a DC sweep of the converter carries the fit over the whole control window and gives the proportional share. The divider delay has its own short run at the top band with the whole chain.

No operating point in the fit decks
   With fbdiv4 on fb, the top-band deck found no operating point at ss, and the ring decks with the start kick found none at tt, where the bias block's bandgap transistor stopped the Newton iteration. fbdiv4's input is now a 6 fF estimate in the divider run, and the fit decks try 10 GOhm and 1 TOhm shunts before the kick and klu.

Overlapping feedback pulses in the pump run
   With fb high for half a period, an fb edge 3 ns late followed by one 3 ns early gave the PWL source times that went backwards. fb is now high for 1.5 ns.

Band 0 too slow for the ring fit window at ss
   The first ss run of the model bench stopped because band 0 at vi = 0.58 V, near 2.27 GHz, gave only four rising crossings in its 2 ns window, where five were required. Three whole periods are now enough, which still fixes the frequency to well under 0.1% in a noiseless run.
