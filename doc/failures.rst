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

V-to-I gain deck without an operating point in ss sample 2
   The pump bench took the converter's gains from two DC sweeps of two points each. In ss sample 2 the first sweep found no point at vi = 0.570 V (singular matrix at the internal base of the bandgap's xq2 units during gmin stepping, then NaN), although an operating point of the same deck at the same vi converged through dynamic gmin stepping in 2 s. A sweep run right after such an op failed the same way, and why the sweep's first point fails where the op converges was not traced. The deck now solves four operating points with alter, which gave the same gains to six digits as the sweeps in ss sample 1 (17.875 and 13.359 uA/V). In a signoff sim run of the pump bench at ss on commit 1fa6e39 every sample ran, and ref_spur read -64.3 to -60.5 dBc (-62.9 dBc in sample 2).

References without current after a supply ramp
   From a supply ramp both pumps' references stayed in a state with no current at tt and ff, and started only 1.1 to 1.6 us after the ramp at ss. The cascode gate prep comes from xprepf, whose gate pgate is pulled down only through xncopyc, whose gate is prep, so neither side turns on first, and ibias rises past its level to near vdd. An operating point had found the conducting state and hid this. A follower from vdd to prep with its gate on ibias (w=0.3u l=1u) was tried first. It started the loop only once ibias had risen to about 0.9 V, which at 10 mV/ns on the 2 pF of ibias came 40 to 80 ns after the bias current, so it was dropped.

   The cell now has xnstart (w=4u l=1u) beside xncopyc, from pgate to ncopyd with its gate on ibias. While the references are stuck ncopyd sits at ground and xnstart sees all of ibias, so it pulls pgate down as soon as ibias overshoots. In operation it sees only ibias - ncopyd, about 60 mV, and carries 3.5 nA at tt, 6.9 nA at ss, 1.8 nA at ff, 0.5 nA slow cold and 19 nA fast hot with low supplies (mean of its current over the last 100 ns of the power-up, in a copy of the cell with a sense source), at most 0.09% of the 20 uA reference. With w=1u the references came on 6 to 16 ns later at tt.

   The pump bench's power-up (``signoff sim signoff/txclock.toml pump --samples 0 --at startonly=1`` at each case, schematic, nominal sample, cell of commit c31ef00) takes a reference as on once its pgate has fallen halfway from vdd to its settled level. Both references come on within 14 ns of the bias block's current reaching ibias, and the start times are set by the bias block:

   ==========================  ==============  ===========  ===========
   Case                        bias current    pump_p on    pump_i on
   ==========================  ==============  ===========  ===========
   tt                          80.5 ns         88.5 ns      89.0 ns
   ss                          123.4 ns        136.7 ns     136.8 ns
   ff                          55.4 ns         60.7 ns      61.0 ns
   slow cold                   104.2 ns        112.8 ns     115.0 ns
   fast hot, low supplies      87.2 ns         91.4 ns      86.7 ns
   fast hot, split supplies    73.9 ns         78.0 ns      73.9 ns
   ==========================  ==============  ===========  ===========

   Without xnstart the same run fails at tt (pgate 152 mV under vdd at 500 ns) and starts 190 ns after the bias current at ss. At ss the references cannot come on within 100 ns of the ramp, because the bias block's current itself arrives at 123 ns. The bench of branch pump2 prints these times (start_p_ns, start_i_ns and start_after_bias_ns) in every run. The cell with xnstart is in this tree, while the pump bench of this tree still takes an operating point (next note).

Pump bench from a supply ramp (held back)
   The pump bench took an operating point for each of its decks. On branch pump2 it powers up each netlist once a sample from a 3 ns supply ramp under uic and waits at least 500 ns before a figure, because the bias block's taps take up to 467 ns to settle. The lock netlist (bias, refbuf, PFD, both pumps, filter, vwin and the converter on the ring's tail input) powers up for 2 us with ref and fb low, the PFD in reset and the filter held at vcm. The ring netlist (bias, converter, ring and its loads) powers up with vi and vp at the lock point and then holds each a step either side of it for 20 ns, which gives the converter's gains. The search run, the lock runs and the ring run then start from their power-up's last point with an .ic on every node and without uic, so ngspice holds every node at its value and solves only the models' internal nodes. Each restarted deck keeps the power-up's devices line for line, so a mismatch sample draws the same values. The runs check this, because a bias node that has moved by more than 1 mV from the power-up's last point 0.9 ns into a restart fails the run (restart_step_mv and ring_restart_step_mv). The static match stays one run from the ramp.

   Three things went wrong on the way. With a 500 ns power-up of the lock netlist the filter's hold switches had left vi 11 mV under vcm at tt and 85 to 120 mV under it at ss (the slow hold near vcm noted under Power-up), so the ss samples locked at vi 0.50 to 0.55 V and read zero_charge_skew_ps from -46.6 to -4.7 (signoff sim at ss on commit 77fb2d2). The lock netlist now powers up for 2 us, which leaves vi within 0.33 mV of vcm at ss (vi_start_mv, nominal sample) and costs about 20 s a sample. With a 0.5 ns step limit the ring's power-up stopped at 403 ns at tt (NaN in the npn13G2 temperature limiting of xring.xqt3), so it runs at 20 ps, which gives the converter's gains within 0.9% of a 5 ps run in less than half the time (50 ps was 3% off). The match run read the first DN point 0.3 uA low, because the source current rang from one time point to the next for 10 ns after the swap from UP to DN (6 uA about 20 uA under trap integration) and the averaging window cut into a step. Each hold now has a breakpoint 1.1 ns before its end, which ends the ringing, and the mean is taken over whole time steps.

   At tt the figures agree with the operating-point start of the same tree and cell (``signoff sim signoff/txclock.toml pump --corner tt`` on commit 550c6d2 against the earlier bench, run by hand on this branch's cells with each sample's header, schematic). Both lock at the same vi:

   ======================  ================  ================  ================  ================
   Sample                  1                 2                 3                 4
   ======================  ================  ================  ================  ================
   vi at lock (V)          0.5850            0.5796            0.5688            0.6222
   integral_match_pct      3.542 (3.524)     1.198 (1.226)     3.555 (3.466)     2.909 (2.836)
   zero_charge_skew_ps     -18.02 (-18.05)   6.49 (6.37)       2.93 (2.86)       1.08 (0.97)
   ripple_vi_mv            0.141 (0.141)     0.148 (0.147)     0.144 (0.143)     0.155 (0.154)
   ripple_vp_mv            0.606 (0.596)     0.582 (0.560)     0.583 (0.558)     0.808 (0.779)
   ring_ghz                4.323 (4.260)     4.148 (4.087)     4.451 (4.386)     4.857 (4.786)
   ref_spur_dbc            -76.40 (-76.59)   -74.39 (-72.76)   -76.38 (-74.90)   -69.91 (-68.77)
   ======================  ================  ================  ================  ================

   The operating-point figures are in parentheses. Sample 5 was not run from an operating point. From the ramp the ring reads 1.5% faster in every sample, as the earlier ramp version of this bench did (4.399 against 4.352 GHz, 1.1%). The operating-point ring read 4.3509 GHz after 150 ns of settling against 4.3507 GHz after 20 ns, so the difference is not settling time. Its cause has not been traced. The gain is scaled to 4.0 GHz from the ring's own frequency, so the spur moves by less than 1.7 dB.

   ``signoff sim signoff/txclock.toml pump`` on commit 550c6d2 (schematic, five mismatch samples a corner) meets the ref_spur row at every corner, with ref_spur_dbc from -76.4 to -69.9 at tt, -76.4 to -73.7 at ss and -71.5 to -64.9 at ff. The references came on at 88 to 91 ns at tt, 136 to 140 ns at ss and 61 to 62 ns at ff. At ss sample 1 the zero-charge point sits at -37.2 ps with vi at vcm (0.587 V), beyond the 25 ps static phase, with an integral match of 3.2%. The other samples read -11.4, -9.9, -4.1 and +3.9 ps. The restarts moved no bias node by more than 0.0001 mV in the lock runs and 0.1 mV in the ring run.

   A sample takes 5.3 to 12.6 minutes of wall time (bench_minutes), and a corner of five samples took 712 s at tt, 653 s at ss and 758 s at ff with two ngspice runs at a time on a machine shared with other runs, against about 1.4 minutes a sample from the operating point. The ring's power-up (600 ns at a 20 ps step limit) is the longest run. When three corners shared the two runs, samples passed the bench's 15 minute limit and failed.

   This form of the bench is kept on branch pump2 and is not in this tree. A sample took 5.3 to 12.6 minutes, against about 1.5 from an operating point, and in CI the fifteen samples come ahead of the loop bench, so the loop bench started about 25 minutes into the run of commit b9e0897 and the whole run would have gone well past 75 minutes. The ramp-started form waits for a shorter power-up (a faster bias block, below) or a bench that runs its samples in less time.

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

One-transient osc bench without an operating point at ss
   The one-transient bench from the work not in this tree drives the band code and vi from behavioural sources with smooth steps. On this tree's ring its first run at ss found no operating point: the npn13G2 self-heating network returned NaN, then gmin and source stepping failed. A plain zero source on the same nodes converged, and so did a zero-volt source in series with each behavioural source, at tt, ss and ff. The operating point of this deck is fragile, so every change to its sources was checked with an operating point at the three corners before a full run.

Supply steps read before they settled
   The first run at tt waited 6 ns after each 25 mV step of vcc. The two halves of the measuring window then differed by 684 and 1380 ppm, and the pushing read -13.7%/V. A separate 100 ns run at tt, band 3, with vcc stepped by +25 mV showed why. The frequency first jumps 1.7% up, because xccl couples the step straight onto vclamp, and then falls with a time constant near 5 ns to 0.66% under its start. It was still 0.25% off 7 ns after the step and within 150 ppm after 26 ns. vcm also swung by about 1 mV over the next 100 ns, and with vi held at 0.58 V the ring followed it, rising 190 ppm between 60 and 98 ns. The bench now waits 30 ns after each vcc step and ties vi to vcm for those two points.

Steps of vi read before they settled at ss
   With 10 ns after each step of vi, the halves of the first window after the step differed by 390 ppm (band 7, vi 0.80 V) and -294 ppm (band 0, vi 0.58 V) at ss, against 39 ppm at tt. The tail current moves the ring's temperature, and at 125 C that settles more slowly. The bench now waits 18 ns.

Crossing times rounded late in the run
   ngspice keeps the result of a 'when' measure to seven significant digits, so 400 ns into the run a crossing time carries up to 0.05 ps of rounding. A test deck with an ideal 3.3 GHz sine read 82.5 ppm between the two halves of an eight-cycle window at 400 ns and 1.65 ppm at 1 ns. In the CI run of 01c1e59 the band-bit fault's osc run at tt stopped on its own settling check, with the halves of the window after the first vcc step at 4.4 GHz reading 218.8 ppm apart, so band_overlap had no figure and the fault was not caught. Every duration in the bench is now one trig and targ measure, whose difference keeps its digits, and absolute times only place the windows. In a `signoff sim` run at tt of 570e0b3 the ideal-sine deck's error went to 2.5 ppm, the largest halves figure read 97.8 ppm (173.1 before), the range rows were unchanged to five digits, and the fault's copy read band_overlap -213.8% with its halves within 78.7 ppm.

Band-bit fault outran its windows at ss
   With durations taken as trig and targ differences, the band-bit fault's copy failed band_overlap with a figure at tt (-213.8%) and ff (-218.3%), but at ss it stopped on the bench's own check that each window held its cycles (points 4 and 6), so band_overlap had no ss figure. Each window was sized for the lowest frequency that its own band could have at ss, and with the bits reversed band 4 runs at band 1's frequency. Every window is now sized for the slowest point at ss (1.80 GHz, under band 0's 2.09 GHz at vi 0.35 V), which adds about 19 ns to the run, so the bench measures a ring whose bands come out of order.

Proportional gain left out of the osc bench
   The one-transient bench also stepped vp at three bands for alpha_p. With the longer waits above the run would have needed about 15 more ns, so those points were dropped. No row reads alpha_p, and the model bench fits its own from the converter's DC points. The transient is now about 200 ns long, and the bench still took 12.7, 11.4 and 15.1 minutes at tt, ss and ff in signoff sim runs, two of them side by side, over the 10 minutes aimed at.

Osc bench from a supply ramp (held back)
   The osc bench took its operating point with 10 GOhm shunts and a 1 mA start kick into o2n. It now ramps every source from zero over 3 ns and runs its one transient under uic with no kick. The bias start-up releases at 56.9 ns at tt and vcm then rings for another 250 ns, so the first window opens at 400 ns. In ``signoff sim signoff/txclock.toml osc --corner tt`` on commit 6a14be5 (schematic, bandgap npn13G2 with the kit's self-heating) the bench read settle_ns 317.7, range 2.5655 to 5.2131 GHz, smallest overlap 73.34% and pushing 25.39 %/V, against 2.5663 to 5.2140 GHz, 73.38% and 25.40 %/V from the operating-point start in CI on f994509. The run took 13.5 minutes, against 6.3 minutes at tt in that CI, because the 378 ns of added settling are integrated at the 5 ps step with the ring running. ss and ff were not run from the ramp on this tree. On an older tree the same deck took 13.4 and 19.2 minutes there, with settle_ns 312.3 and 260.7. In CI on a clean clone of b9e0897 the run at ff did not end within the bench's 30 minutes, with the machine shared by nine runs, so this deck is kept on branch starts2 and the tree keeps the operating-point start.

Range lost at the supply crossings
   The corners pair ss with vcc at 2.375 V and ff with vcc at 2.625 V, and the ring slowed as vcc rose (supply pushing -18 to -37 %/V). At the other end of vcc band 7 reached only 3.898 GHz at ss, and band 0 ran at 3.351 GHz at ff (-40 C) and 3.316 GHz at ff and 125 C (osc bench at the 24 crossings of vdd, vcc and temperature, commit 5e04b5b). Runs of a short two-point deck at tt with one block's vcc raised by 50 mV at a time put -26 to -31 %/V in the ring itself and +6 to +7 %/V in the converter. The ring's clamp level came from a divider at 0.889 of vcc while its high level sits one Vbe under vcc. The converter's tail copy also moved 43 %/V with vdd, because its cascode's gate sat at vdd, so ss read low and ff high on vdd alone. The clamp divider now takes four fifths of its drop from the Vbe of xqtop and one fifth from vcc, the cascode's gate sits one Vgs above the copied diode, the tap route estimate moved from the benches into the ring's netlist so that the top carries it, and the node caps grew by about 3% to centre the range between ss at 125 C and ff at 125 C. Three tries came first, each in the short deck or the osc bench at the extreme crossings. A divider all from vtop left the ring's own pushing at -0.6 %/V but made band 0 run 10% faster hot, so ff at 125 C read 3.53 GHz. Half from vtop left -9 to -11 %/V, with ff at 125 C and vcc 2.375 V at 3.296 GHz. A larger clamp drop to slow the ring, with the band caps weighted toward the low bands, cut the tuning gain at ss and -40 C from 31 to 27 %/V and the band overlap there to 12%, so the ring is slowed by its caps instead and the bands stay binary.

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

Whole loop at ff drifts slow
   At ff the probe run with the PFD held measured the ring at -19 ppm between its feedback edges at 8.7 and 16.7 ns. In the run on transistors alone the feedback period then stayed 6 to 10 ps over 8 ns, and the phase error grew from 13 to 77 ps, although the pumps raised vp by 3 mV and vi by 0.5 mV. A rerun of both decks with vp, vi and vcm saved showed that the ring itself was still slowing down. It ran at 3.8817 GHz from 4 to 12 ns and 3.8702 GHz from 28 to 36 ns, while vi, vp and vcm stayed within 0.5 mV of the probe's. The probe therefore measured a ring that had not settled, and the vi preset left it about 0.1% slow. Only the ff runs needed the ring kick for their operating point, which starts the ring from a state far from its oscillation, so a slow start-up transient after the kick is the likely cause. This has not been confirmed. The fix to try is a probe that measures after the ring has settled. The settling run at ff, with the fitted ring, settled with a time constant of only 29 ns against 330 ns at tt, which also needs a look. The bench now waits until the ring has settled and takes the correction from a late and an early run (next notes). In its ff run the ring came within 20 ppm 38.3 ns after the start, 3585 ppm fast at 2 ns, which confirms the start-up drift. The largest error over the ten cycles is now 16.2 ps and the correction 71.8%. With the whole-record tail fit the settling run at ff reads a main decay of 110 ns and at tt 69 ns.

Correction read from one run
   The ten cycles on transistors were one run, and its correction was taken against the settling run's phase. Ring drift after the start and any frequency offset went straight into the figure: at tt about 10 ps of the 171% was drift, and a ring 47 ppm fast with dead pumps would have read 25%. The bench now runs two decks side by side, started 15 ps late and 15 ps early, and takes the correction from half their difference, so drift and offsets cancel. A dead loop reads 0% and a wrong sign reads negative.

Probe taken before the ring settled
   The probe measured one feedback period at 8.7 to 16.7 ns, while the ring was still slowing down after its start. The probe now runs with the PFD held, finds the time from which the ring's frequency stays within 20 ppm of its final value, and takes the ring's frequency over at least four feedback periods after that. Its two halves must agree within 30 ppm, and the late and early runs hold the PFD at least that long. In a first probe at tt the ring ran 260 ppm slow 4 ns after the start and came within 20 ppm at 25 to 28 ns.

Ring frequency in windows of time
   The first settling test took the ring's frequency in 8 ns windows of time and never saw it settle, because the divider bends the ring's phase in a pattern that repeats every feedback period (windows at 2 ns steps read -280, -64, +204 and +11 ppm over and over at tt). The feedback period alone also varies by 300 ppm from one period to the next, in a pattern four periods long. fb4 toggles with that pattern and is the likely cause, which was not traced. Every window now holds exactly 31 ring cycles, one feedback period, and the halves of the probe hold whole periods.

Tail fit latched onto the last picoseconds
   The single exponential on the last 150 cycles followed whatever decay led there. It gave 330 ns at tt and 29 ns at ff for responses that look alike (zero crossing at cycles 15 to 20, 17 to 20% undershoot), and a large fast term could hide a small slow one. The fit now takes the whole record, with a damped pair, a real pole and a slow term capped at three records, weighted by the distance from the final value so that the last ps count. A slow term of 2 ps behind a 1 ns response now reads as over 1 ps of tail.

Ring kick on the analog top at tt
   With the 1 mA kick into o2n, the top at tt found its operating point and then stopped at the first time step (timestep too small in an npn13G2 of the ring). Without the kick it started then. In this tree the kick, with or without a held start, again stopped the top at tt at the initial timepoint, and the held start alone ran, so on the top the held start is the first aid, then the shunted start, the shunts, the kick and klu. The late and early runs try the probe's aid first.

Loop bench near its time limit
   The first run of the bench in this form at tt was stopped by signoff at its former 45-minute limit, on a machine with a load of 9 to 13 on 8 cores. The bench now has 90 minutes and starts the model fit beside the settling run and the probe. Run with tt and ff side by side on four shared ngspice runs, it took 57.3 minutes at tt and 85.8 at ff. At ff the 64 ns probe left fewer than four feedback periods after the ring settled at 38.3 ns, so the bench repeated it at 100 ns (another 25 minutes), and each probe spent about 3 minutes on the two aids that found no operating point before the ring kick. The late and early runs of about 120 to 130 ns took 21 minutes at tt and 33 at ff. The first probe was then made 80 ns, enough at tt and ff (31.1 and 37.6 ns of settling in the next runs), and is now 100 ns for ss (Analog top without an operating point at ss).

Repaired loop bench too long for CI
   In a CI run of 118208f with the repaired loop bench as the loop bench, the other benches held the cores for the first 19 minutes, and at ff its band search alone was still running after 16 minutes. With the 57 to 86 minutes that the bench took a corner in signoff sim runs then, CI would have passed its 120 minutes, so that run was stopped and the bench ran outside CI as benches/loop_top.py for a while. Most of those minutes were the load of the machine and the repeated ff probe. In signoff sim runs of the next tree, with the three corners side by side on the 8 cores, the held start as the top's first aid and no probe repeated, the bench took 21.5 minutes at tt: 1.6 for the band search and ring fit, 8.3 for the 80 ns probe beside the settling run and the model fit, and 11.4 for the late and early runs of 124.8 ns. It is now the loop bench that CI runs, and the first bench, which wired the blocks itself, is gone. In the CI run of a52f304 it took 24.3, 25.5 and 30.3 minutes at tt, ss and ff, and the whole of .ci/run 45.4 minutes. With the ring runs waiting out the ring's start (Ring fit runs before the ring settles), the CI run of a6deace took 30.8, 31.5 and 39.6 minutes and 55.4 minutes in all.

First bench broken by the mended tail fit
   When the first loop bench went back into CI beside the repaired one, it still unpacked three values from the tail fit, which the repair had extended to five (two for the slow term). A CI run of fe3f778 stopped it at every corner right after the settling run. The bench now reads the fit's fields by name and prints the slow term as well.

Analog top without an operating point at ss
   The first loop bench's whole-loop probe at ss, and the repaired bench's probe on the analog top, found no operating point with 10 GOhm or 1 TOhm shunts, the ring kick or klu, with NaN in the bias block's bandgap npn13G2. On the top the held start failed too, in its first reduced deck (the top without the prescaler), with the same NaN. 100 MOhm and 1 GOhm shunts on every node found the point, and gmin 1e-10, gmin stepping alone, source stepping alone and more Newton iterations did not (one 20 ps run of each at ss). The shunted start now takes every node's .ic from the deck's own operating point with 1 GOhm shunts and runs the deck with its 10 GOhm, so the circuit is the one of the other corners. It is the top's second aid, after the held start. From it the ring drifts from +620 ppm and settles within 20 ppm at 50.7 ns (against 31 ns at tt and 38 ns at ff from the held start), so the first probe is now 100 ns and leaves four feedback periods after that.

Ring fit deck without an operating point at ff
   In the CI run of 7904ed4 the first loop bench at ff stopped in its ring fit, where the deck for band 1 at vi 0.35 V found no operating point with 10 GOhm or 1 TOhm shunts, the ring kick or klu (timestep too small at the initial timepoint in the ring's xqref). The same deck failed twice more when run alone, so the failure is repeatable. The bench reached its settling run at ff in the CI run of fe3f778, with the same circuits and fit code, and the cause of the change was not found. The held start alone, without the kick, starts the deck, while the kick and the held start together do not. Both are now among the ring decks' aids, after the kick and before klu. In a signoff sim run at ff of the loop bench in this form, 8 of the 11 ring decks started with the kick and the other 3 with the held start alone, and the band search and fit took 5.2 minutes. Since the ring runs became three longer ones (Ring fit runs before the ring settles), all three start with the kick at ff.

Ring fit runs before the ring settles
   The loop bench's band search and oscillator fit ran the ring with its loads for 7 ns and took the frequency from 2 to 7 ns, while the ring and its bias drift for 30 to 50 ns after the start (the probe on the top read -258 ppm at 4 ns against its settled frequency at tt, and -430 ppm at 3 ns at ff). Those runs set the band, the fitted oscillator of the settling run and the first preset of vi, so the fit was not the settled ring's. Eleven runs of 45 ns would have taken the band search and fit from 1.6 to about 10 minutes a corner at tt. The bench now runs the ring as the osc bench does: one run for the band search reads every band at vcm, and two runs side by side read the fit's seven settings of vi and vp on the chosen band. Each run waits 45 ns, reads its first setting from 40 to 45 ns and stops unless 25 to 35 ns and 35 to 45 ns agree within 100 ppm, then steps the band code (read 1 ns after the switch) or vi and vp (read 18 ns after the step) by smooth tanh steps. In the CI run of a6deace the two windows agreed within 18, 10 and 89 ppm at tt, ss and ff (at ff the kick starts the runs and they settle more slowly), and the band search and fit took 7.6, 6.5 and 9.8 minutes.

Late run without an operating point at ss
   The first run of the bench at ss found the probe's operating point with 10 GOhm shunts, but the late run, whose preset vi was 1.4 mV lower (0.6866 against 0.6880 V), found none with the same aid, and the late and early runs were allowed the probe's aid alone. The runs now go on to the next aids, the ring kick among them. A run that starts with another aid than the probe's no longer shares the probe's settling time, so the bench then compares the ring's frequency over the two feedback periods before the release and stops if they differ by more than 30 ppm.

Settling extension lost the oscillator fit
   In the repaired bench the settling loop stored its tail fit under the same name as the fitted oscillator it had been given. Whenever a run left more than 1 ps of tail, the extended deck was then written from the tail fit, and the bench stopped with a TypeError (seen at ss in an earlier run of that bench). The two now have their own names. None of the tt and ff runs of the bench needed an extension, so the extended path has not run since.

Settling run stopped at 1.08 us in the bandgap diode
   In CI on a clean clone of f994509 the settling run at tt (fitted ring, transistor pumps, filter, converter and bias block) stopped at 1.082 us with a time step too small in xbias.xq1, while every node of the bias block stood within 0.1 mV. The same deck run by hand stopped at the same point, at a reference edge, and without its 10 GOhm shunts at 1.178 us. Under gear it ran to 2.6 us. The step that failed is a Newton failure, not a truncation limit: the time step fell from 50 ps to 6 x 10^-23 s within a few tries, and in the saved run only the diode's internal collector and substrate nodes moved, by under 0.1 uV. The bandgap's npn13G2 then ran with the kit's self-heating switched off (selft = 0), which was only there to get operating points from a cold guess (Operating point at ss and ff). With the kit's self-heating back on, the same deck under trap ran to 2.6 us in 4.8 minutes, and the loop bench then ran at tt. But in CI on a clean clone of c4825e6 the osc bench, which still takes an operating point, found none at tt with self-heating on in the core (time step too small on the initial time point in xbias.xq1), while the dcc, pump, model and codes benches ran. The core therefore keeps selft = 0 until the osc bench starts from a ramp, and the settling run, whose ring is the fitted stand-in, now integrates with gear. Why the VBIC model with no thermal resistance fails to converge under trap was not traced further.

Top compared with the model's own static phase
   The top's late and early runs were compared with the model's response to one 15 ps step. That response also carries the model's static phase, which the model reaches from zero error as it settles (-15.7 ps at ss, from its pump tables), while the top's half difference has its common part taken out. At ss this alone read 50.5% of the step: at cycle 10 the model's step response was at -0.5 ps and the model's own half difference at 7.0 ps. The model is now run late and early as the top is, and its half difference is compared. On the ss runs of the loop bench at commit 8395428 (schematic) the top's half difference went from 14.94 to 7.08 ps over ten cycles and the model's from 14.94 to 6.99 ps, 2.09% of the step at most. The pump currents, filter and ring gain handed to the model were not the cause.

Model fitted on a ring 6% slower than the top's
   At ss the model's band 6 runs at 3.644 GHz at vi 0.686 V, where the top's ring runs at the 3.875 GHz of lock, so the model locks at vi 0.887 V and reads a ring gain of 1.14 GHz/V, against 1.22 GHz/V from the loop bench's own ring runs. The model fit's ring deck puts 8 fF of route estimate on each of o1p, o1n, o2p and o2n, and the analog top and the loop bench's ring runs have none. Copies of the fit's deck at ss, band 6, vi 0.70 V, started from a supply ramp, ran at 3.6784 GHz with the caps and 3.9054 GHz without, at the same 44.46 uA of tail current 190 ns after the ramp. The fit's capacitors in place of the converter and output buffer made 0.05% of difference. The half difference agrees within 2.1% at ss all the same. With every band of the fitted model scaled by the 6.2% the model locks at vi 0.691 V with 1.23 GHz/V, near the top's, and the comparison reads 2.2%, so over ten cycles the ring gain hardly shows. The model's operating point is still not the top's. Either the top carries the route estimate as well or the fit drops it; the first was tried and not kept, because the fit's ring run also reads each band after other band switches were on (Route estimate on the top, tried, not kept). The route estimate is now part of the ring's netlist (Oscillator, Range lost at the supply crossings), so the fit, every bench and the top carry the same 8 fF, and what stays open is the band history of the fit's run (ring_band_history).

Restart dip before the release
   With the ring re-centred, N = 31 at ss sits in band 7, and the late run there stopped on its own check: its two feedback periods of ring cycles before the release differed by 39.7 ppm (.ci/run of 841b1a2). The probe's tail, which goes on from the same end state with the probe's reference, showed why. A run that goes on from an end state dips by about 25 ppm over its first 5 to 10 ns and recovers over about 15 ns, while vi, vp, vcm and the bias lines move by under 15 ppm. The likely cause is the npn13G2 thermal nodes, which the written state leaves out and the restart solves afresh, but this was not traced further. The loop used to be released about 12 ns after the start. The runs now release it after 22 ns, and the probe's tail runs 40 ns. These runs were at a largest step of 5 ps, and the dip was not measured again at 4 ps. At ff the probe's ring also wandered about its final frequency and never settled, which was the 5 ps step (Probe wander at a 5 ps step).

Static phase from the top
   static_phase_ps now comes from the late and early runs on the analog top. Their common part is fitted as a constant plus a share of their half difference, because both runs carry the same start transient and in a linear loop it decays with the half difference. The constant is the static phase. On the ss runs at commit 8395428 the common part went from -0.8 to -11.4 ps over ten cycles and the fit gives -18.44 ps, with a misfit of 1.37 ps from the feedback period's four-cycle pattern. The settling run on the fitted ring read -0.07 ps at the same corner, so the row now sees the IP's own feedback path and the pumps at the top's vi. Ten cycles were enough for the fit at ss, where the half difference moved by 53% of its start.


Bias
----

Start-up stuck
   A symmetric kick parked the bandgap core at about 1 uA with no differential signal. The start-up now lifts the amplifier output and injects into one side of the pair.

167 uA drawn when disabled
   Pulling the amplifier output to vdd let current flow backwards through the PMOS pair. Series switches in the pass and output legs and a parked tail bias fixed it.

vwin high comparator 19 mV off
   Kickback onto a 0.5 pF reference and a NAND latch whose load depended on its state. Half-size input pairs, 2 and 4 pF reference capacitors and a NOR latch behind inverters fixed it.

Window references slow after enable
   The window ladder ran at 25 uA through 31.5 kOhm into its 2 and 4 pF kickback capacitors and took 0.77 us at tt, 0.90 us at ss and 0.58 us at ff to come within 2 mV after enable, close to the logic's 128-cycle bias wait. It now runs at 100 uA through four strings of the same resistors in parallel, which keeps the ratio and the kickback filtering. The ladder draws 75 uA more from vcc (0.19 mW). This ladder was first taken out again because the whole top then found no operating point. No deck asks for one now, and it is back in the tree. In the bias testbench, which powers up from a supply ramp (signoff sim of commit 017c7fb, schematic), both references settle within 2 mV in 0.23 us at tt, 0.32 us at ss and 0.23 us at ff after an enable.

Window references outside the control window
   The window references move together by about 1% over corners while vcm stays within 0.3%, so vwin_hi read 0.811 V at ss and vwin_lo 0.348 V at ff, and vi at 0.81 V was not flagged high at ss. The cause of the ladder's own spread against the vcm ladder was not traced. The ladder is now set so that its spread lies inside the control window. The bias testbench reads vwin_lo 0.354, 0.358 and 0.351 V and vwin_hi 0.790, 0.799 and 0.784 V at tt, ss and ff, so each flag is raised at most 16 mV inside the window edge and never outside it. The vwin testbench flags vi = 0.81 V high at ss.

vwin low comparator dead when slow and cold
   At ss, -40 C and 1.14 V the low comparator never flagged vi, even at 0.33 V, although both references read within 1 mV of 0.35 and 0.80 V. Its nmos input pair does not conduct at 0.35 V of common mode there. The low comparator now has a pmos input pair and pmos tail, clocked through an inverter, with its outputs reset low and a nand latch behind the inverters. With a 4 um tail the tt run of an earlier vwin testbench stopped at 232 ns on a timestep error in the bias block's bandgap diode. The old comparator ran past that point in the same deck, and a 2 um tail ran through, so the tail is 2 um. From a supply ramp the vwin testbench now sets vi_low at 0.33 and 0.34 V slow cold.

Start-up kick drove vcm_ref over 1.32 V
   At ff the start-up's kick device (1 by 1 um, gate on t at vcc) lifted the amplifier output cd2 to 1.35 V before the sense leg saw any core current, because the gate line is heavily loaded and follows late. Every mirror of the gate line then ran at about three times its current, and vcm_ref (0.25 pF) rose to 1.69 V after the supply ramp and to 1.72 V at a later enable. It stayed over 1.32 V for 11 ns, on the gate of the vcm buffer's sg13_lv input pair. Three repairs were run in the bias testbench (signoff sim, schematic):

   #. The vcm ladder fed from vdd through the vdd bias line kept vcm_ref under vdd (1.11 V at ff), but the two extra mirrors moved vcm to 0.602, 0.585 and 0.630 V at tt, ss and ff. It was dropped.
   #. A 0.5 by 4 um kick device (commit cc99763) charged cd2 slowly and kept vcm_ref at 0.87, 0.68 and 1.08 V at tt, ss and ff. The core then started late, about 130 ns after the ramp at tt and 220 ns at ss, and in a power-up of the analog top at tt vcm_ref had only begun to rise at 120 ns.
   #. t is now clamped at two Vgs by two diode-connected sg13_hv_nmos, and a 4 by 1 um kick follows it (commit 017c7fb). cd2 rises quickly to about one Vgs of xmx and then only creeps, so the kick ends near the operating point.

   With the clamp the highest vcm_ref is 0.91, 0.73 and 1.06 V at tt, ss and ff (1.29, 0.97 and 1.72 V with the old kick), and vwin_hi peaks at 0.81 V at ff (1.06 V before). vcm comes within 5 mV 0.22, 0.27 and 0.17 us after an enable (0.22, 0.25 and 0.20 us with the old kick). The vcm_ref_peak row holds this at every corner. A 150 ns power-up of the analog top from a supply ramp with uic (enable high, PFD held, no .ic, signoff sim of a hand-written deck on commit 017c7fb) ran without error at tt and ff. vcm_ref peaked at 0.91 V at tt (83 ns) and 1.05 V at ff (56 ns), and the ring ran at 2.99 and 3.88 GHz over the last 25 ns with vi still near 0 V. vcm was still settling at 150 ns (0.52 V at tt, 0.60 V at ff).

vwin low flag dithers near its threshold (open)
   On the slow ramp of the vwin testbench the pmos-input low comparator does not switch once. At tt vi_low first clears at vi = 0.350 V and then sets and clears again every few cycles until vi = 0.360 V, and at ff the band reaches 0.357 V. The testbench takes the last clearing as the trip point, so offset_lo reads 6.3 mV at tt and 5.6 mV at ff (0.6 mV slow cold, 0.9 mV at ss). The kickback on vwin_lo is 3.5 mV peak to peak at tt and 5.0 mV at ff, and it decays only partly within the 8 ns clock period (about 1.9 kOhm of ladder on 2 pF), so each decision moves the reference that the next one sees. Every step of the testbench is decided right. A larger vwin_lo capacitor is the fix to try.

Pump current read through trap ringing
   At ff the bias testbench read the proportional pump current 2.2% under its operating point 0.9 us after enable, and the current jumped to it when the vcm load step began. Every node of the current loop had settled. With the trapezoidal method the current of the measuring source rings from one time point to the next (39.9 and 43.9 uA about a mean of 41.88 uA at ff, 0.2 ns steps) and goes on until a breakpoint resets it, and the testbench had compared single time points with the operating point. The testbench now judges the currents averaged over each pair of time points. The pump current then comes within 2% in 0.24, 0.25 and 0.35 us after an enable at tt, ss and ff. After a pump code step the current loop rings for about 150 ns (up to 5 uA at ff 20 ns after the step), so each code of the sweep is held for 250 ns and read over its last 50 ns.

Where the bias block spends its settling time
   A ramp deck of the bias block alone with the bias testbench's loads (3 ns ramp of every source, enable high, code 4, disabled at 1.0 us and enabled again at 1.3 us, schematic, commit 8395428) gives the times below. Each is the last time an output or node is more than 0.2 mV (voltages) or 0.1% (currents, averaged over pairs of time points) from its value over 0.9 to 1.0 us. The kick is counted as released when t falls under 1 V.

   .. list-table::
      :header-rows: 1

      * - After the ramp (ns)
        - tt
        - ss
        - ff
      * - kick released
        - 57
        - 83
        - 41
      * - core (qb, cd2, g)
        - 275, 260, 276
        - 342, 327, 349
        - 241, 230, 241
      * - ibias_vtoi and the 100 uA outputs
        - 274
        - 341
        - 241
      * - vcm_ref, vcm
        - 326, 332
        - 370, 382
        - 373, 377
      * - vref
        - 318
        - 347
        - 401
      * - ibias_p, ibias_i
        - 495, 384
        - 472, 350
        - 734, 616
      * - vwin_lo, vwin_hi
        - 318, 331
        - 368, 393
        - 254, 298

   Three causes were found. The core loop rings at about 8 MHz after the kick releases (ibias_vtoi peaks at 86, 59 and 118 uA against 51, 46 and 57 uA), because the gate line's pole, about 3.5 pF of mirror gates on the 50 uA diode, lies close to the loop's crossover. The two pump current loops ring at 10 to 20 MHz for 200 to 700 ns, because their pass gates (0.5 pF) hang on a diode of a sixth of the pass current, and the ringing kicks back through the amplifiers' input gates onto vref and the shared ladder, so vcm_ref and vcm follow it. The window ladder is a plain RC of about 38 ns (7.75 kOhm on 4 pF at vwin_hi) and needs about 8 time constants to come within 0.2 mV.

Settling after a supply ramp shortened, not yet 100 ns (held back)
   The repair below is kept on branch bias2 and is not in this tree. With it the dcc bench, which still takes an operating point, found none for its ring deck at any corner or sample in CI on a clean clone of b9e0897, and on the tree before it the same bench had run at ff. It returns once the dcc bench starts from a ramp. The repair follows the causes above. The gate-line diode xmd grows from 4 to 24 units (300 uA, with xmx widened to keep its current density), which moves the gate line's pole well clear of the core loop. The core's compensation is now 0.35 pF in series with 6 kOhm instead of 1 pF, so the loop is faster and the zero damps the overshoot after the kick. With 0.5 pF alone the core still settled with a 12 ns tail after an undershoot. While the kick is on, a small nmos on t (xkg) also pulls the gate line, so the core starts sooner and overshoots less. The pump loops' gate diodes xdgp and xdgi are as wide as their pass devices, and their compensation is 0.5 pF in series with 6 kOhm, so they no longer ring onto vref. The window ladder runs at 400 uA through four strings of 4 um rppd (lengths trimmed by 0.9% for the width bias), which puts its time constant near 10 ns. The block draws 0.55 mA more from vcc and 45 uA more from vdd (power_mw 3.75 against 2.30 at tt). The settled currents and references move by less than 0.005%, except the pump currents, which move by up to 0.15% (32.949 against 32.999 uA at ss). Because the ladder now follows the gate line's overshoot faster, vwin_hi peaks at 1.01 V at ff after the ramp (0.81 V before), still under 1.32 V.

   The bias testbench now prints settle_ramp_ns and settle_enable_ns, the last time at which any of the seven output currents is more than 0.1% or vcm, vwin_lo or vwin_hi more than 0.2 mV from its settled value, after the ramp and after the second enable. Runs of signoff sim on commit cde1e28 (schematic) give:

   .. list-table::
      :header-rows: 1

      * - Run
        - settle_ramp_ns
        - settle_enable_ns
        - vcm_ref_peak_v
        - vwin_hi_peak_v
      * - tt
        - 92.9
        - 93.7
        - 0.737
        - 0.920
      * - ss
        - 128.5
        - 135.5
        - 0.634
        - 0.836
      * - ff
        - 79.5
        - 78.4
        - 0.833
        - 1.006
      * - slow cold
        - 106.3
        - 107.3
        - 0.720
        - 0.871
      * - fast hot, low supplies
        - 116.9
        - 115.7
        - 0.679
        - 0.889
      * - fast hot, split supplies
        - 109.7
        - 108.5
        - 0.727
        - 0.942
      * - typical, slow passives
        - 96.3
        - 88.3
        - 0.703
        - 0.873
      * - typical, fast passives
        - 102.3
        - 102.0
        - 0.771
        - 0.969

   Before the repair the last output (ibias_p) came in at 495, 472 and 734 ns after the ramp at tt, ss and ff (ramp deck above). The kick releases at 30, 43 and 21 ns after the ramp (tt, ss, ff) and ibias_vtoi is within 0.1% at 76, 94 and 68 ns. At ss the last outputs are vcm and the window references. vcm follows vcm_ref through its buffer, which adds a settling of its own with a time constant near 8 ns at ss (90 ns after the ramp, vcm - vcm_ref is 14.8 mV against -2.9 mV settled). Note that a voltage band of 0.2 mV is 0.025 to 0.06% of the references, so the core current must settle about three times tighter than the 0.1% band of the currents before the references are in. These were tried and dropped: a tail of four units in the core amplifier (settled faster at ss but moved every current by 0.1 to 0.2%), a stronger start-up pull-up xpk (faster release, but ibias_vtoi peaked at 166 uA and vcm_ref at 1.22 V at ff), weaker clamp diodes or a stronger sense mirror in the start-up, the vcm ladder at 50 uA through two strings, 0.25 pF for the core, and 0.1 pF on vcm_ref and vref (slower, because the buffer's and the pump amplifiers' kickback then moves them more). A faster vcm buffer is the next step to try, but it must be checked with the loop filter's load on vcm.

   The output noise did not rise. A .noise of the block with the testbench's loads (operating point from .nodeset at the ramp run's state at 990 ns, schematic, commits 8395428 and cde1e28) gives the figures below at 10 kHz, 100 kHz and 1 MHz. At ss the operating point of an earlier step of the repair (without xkg) was not found from its own state (NaN in an npn13G2 temperature limiting), while the final block's was.

   .. list-table::
      :header-rows: 1

      * - Corner
        - ibias_vtoi before (pA/rtHz)
        - ibias_vtoi after (pA/rtHz)
        - vcm before (nV/rtHz)
        - vcm after (nV/rtHz)
      * - tt
        - 92.9, 31.8, 17.0
        - 92.9, 31.8, 16.9
        - 1105, 378, 200
        - 1105, 378, 199
      * - ss
        - 97.5, 33.8, 18.7
        - 97.5, 33.8, 18.6
        - 1308, 452, 247
        - 1308, 452, 246
      * - ff
        - 89.1, 30.2, 15.8
        - 89.1, 30.2, 15.7
        - 945, 320, 166
        - 945, 320, 166

Pump outputs pulled under ground (open)
   ibias_p and ibias_i float on their consumer diodes while disabled and while the pump loops start. When the pass gates gp and gi fall fast, the output devices' gate-drain capacitance pulls the outputs under ground. After an enable, sp jumps to vdd within 0.1 ns through the 0.13 um switches, and ibias_p reaches -0.65 V at ff for about 0.5 ns, so xoutp sees 1.91 V from drain to source (1.81 V before the settling repair). In the power-up from the ramp, xoutp sees 1.31, 1.15 and 1.42 V at tt, ss and ff (1.34, 1.17 and 1.47 V before, the last on xouti). These figures come from the ramp deck above with the testbench's diode loads. Every one over 1.32 V breaks the limit for an sg13_lv device. A slower switch, or a clamp that holds the outputs while the loops start, is the fix to try.

Divider
-------

Level converter above vdd at high vcc
   cml2cmos shifted the prescaler's output down by a follower's Vbe and a fixed 0.65 V across rppd, so the common mode at its sg13_lv pair followed vcc. At 125 C with vcc at 2.625 V and vdd at 1.14 V (ff devices), lp and ln swung from 1.06 to 1.34 V, above vdd, and the pair's tail was squeezed. While the bias block was disabled the sinks were off, so lp and ln floated to about 2 V on the thin-oxide gates. The shift current now comes from a replica that ends in an npn diode, and the signal legs' sinks copy it, so the pair's common mode sits one Vbe above vss whatever vcc is. An sg13_hv pmos opens each leg while the bias is off and an nmos pulls lp and ln to vss. The block senses its own folded bias current for this, so its ports did not change.

Replica behind the legs during the supply ramp
   The first replica had a follower of its own, with its base on the prescaler's output common mode through two 40 kOhm rppd and 25 fF. During a supply ramp with the bias present from the start, the replica's base lagged, its current came about 1 ns after the legs', and lp and ln followed the followers to 1.35 and 1.44 V at ss and -40 C (a deck of the prescaler and converter, ideal bias currents). The replica is now two pairs of the shift resistor's unit from the legs' switch outputs into the npn diode, so it carries the mean of the two legs' currents with no lag, and lp stays under 1.15 V during the same ramp.

Tail starved by the folded bias
   The folded bias mirrored 100 uA into a 2 um by 0.5 um pmos diode, which cannot carry it within 1.14 V at any corner (an operating point of the diode alone at 100 uA puts its drain below vss). The npn that pulls the current saturated with pb at 57 mV at ss and -40 C, and the tail ran 83 uA on average with its drain at 0.16 V (same deck as above). The pmos pair is now 16 um wide (Vsg 0.56 to 0.69 V at 100 uA over the corners) and the nmos mirror four times as wide as before.

Oxide stress when the bias arrives late
   In the analog top the bias reaches the converter only after the bias start-up (about 34 ns at tt). When the legs' switches then closed at once, their gate and well charge first pulled sp, sn and through the bypass caps lp and ln to 0.24 V below vss, and the closing legs then stepped lp and ln by about 1.2 V before the sinks drew current. amp, left floating, was pumped above vdd through xmn2. The largest voltage across an sg13_lv device reached 1.38 V on the top at tt and 1.45 V at ff in a deck of the prescaler and converter with the bias arriving at 10 ns. The switches' gates now follow the level shifter through 30 kOhm, and the pull-downs on lp and ln and an nmos park on amp let go about 4 ns after enable through 50 kOhm and 80 fF, behind an inverter of their own, because on enb that delay slowed the weak pull-up so much that a disabled converter switched its legs on. The same deck now reads at most 1.30 V (the clock output's overshoot above vdd at ff).

Whole top without an operating point
   With the first replica converter in the analog top, the loop bench's probe deck at tt found no operating point with any of its aids (NaN in the npn13G2 temperature limiting), so that converter was taken back. No deck with the top asks for an operating point any more, and the top starts from a supply ramp with uic (Starting a deck in the architecture). A transient of the top with this converter, ramped from zero with uic, the PFD held and enable high (a deck outside the benches, 150 ns at tt), ran without error: the bias released the converter at about 34 ns, the ring ran from 42 ns, and fb toggled from 39 ns with periods of 31 ring cycles from its fifth edge on, with fb4 toggling too. The largest voltage across an sg13_lv device of the converter was 1.27 V there. vi, preset to 0.58 V by an .ic, fell to 6 mV while the supplies were still low, so the ring ran at its lowest control (3.01 GHz at band 3). At ss the same deck also ran without error: fb toggled from 60 ns and the ring from 72 ns, the periods settled at 31 ring cycles, fb4 toggled, and the converter's largest sg13_lv voltage was 1.18 V.

Ring stand-in above the ring's level
   The divider testbench drove the prescaler from a source at 0.8 and 1.1 V under vcc, 300 mV a side with 30 ps edges. At ss and -40 C the ring's o2, at band 7 and 3.36 GHz with vi and vp at vcm, runs from 0.952 to 1.093 V under vcc (141 mV a side) with 109 ps from 10 to 90%, so the stand-in's high level sat 150 mV over the ring's. The testbench now powers up the bias block, vtoi and the ring in its first transient, takes o2's levels and edge time in the band nearest 4 GHz, and drives the divider from a source with those figures.

Pulse stand-in stopped at ss and -40 C
   With the ring's levels and a pulse of the ring's edge time (clamped to a quarter period), the divider testbench stopped at ss and -40 C with a time step too small in the prescaler's xqta at 32.4 ns of its first case. The stand-in is now a smooth wave, tanh(k sin) between the two levels with k set for the ring's 10 to 90% time, which sets no breakpoints.

Miscount at 5.1 GHz slow cold with the ring's levels (open)
   At ss and -40 C, with the stand-in at the ring's o2 levels (141 mV a side, 109 ps from 10 to 90%), the divider testbench counted N = 26 at 5.1 GHz as 24.996 input cycles a period, while every N at 4 GHz and N = 32 at 5.1 GHz counted right. The mc edge there comes 88 ps (0.45 input cycles) before the sampling edge at best, and the ring at this corner reaches about 4.1 GHz at most, so the case lies outside the loop's use. Whether the prescaler's swallow timing or its sensitivity to the smaller swing loses the cycle was not traced.

Codes bench stopped at split supplies (open)
   With this converter the codes bench at ff, 125 C, vdd 1.14 V and vcc 2.625 V counted N = 26 to 29, 31 and 32 within 0.005 input cycles, but its transient at N = 30 stopped with a time step too small in cml2cmos's replica diode xqdr at 11.32 ns, so the bench failed. 25 fF on the diode's node left the stop where it was, at the same time. A smooth stand-in in place of the pulse stopped N = 26 and 27 instead (xqdr at 9.9 ns, the prescaler's xqbias at 3.5 ns), so the pulse is kept. The cause is not found. The same bench at tt, ss and ff runs through with count_error 0.

Sixth feedback edge after the end of the run at split supplies
   The divider testbench at ff, 125 C, vdd 1.14 V and vcc 2.625 V gave count_error 32 for N = 32 at 5.1 GHz, because its first feedback edge came at 9.0 ns and the sixth fell after the end of the run, while every period it saw counted right. The first loop's converter put lp and ln above vdd there and squeezed the pair's tail. With the replica converter the first feedback edge of that case comes at 3.1 ns and it counts 31.993 input cycles a period (count_error 0.007 over the bench).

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

Duty-cycle corrector
--------------------

Block bench drove the corrector far above the ring's levels
   The corrector's block bench fed it complementary pulses between vcc - 0.35 V and vcc - 0.05 V, but the ring's loads hang from a rail one Vbe under vcc, so o1 swings between 1.40 and 1.57 V at tt (170 mV a side, 63 and 46 ps rising and falling edges, dcc bench). The untrimmed duty and the DAC's reach of -4.4 to +4.2% at ff came from that circuit. The dcc bench now measures o1 on the transistor ring with its loads at every corner and sample, and drives the trim search from a replica of it. With the real levels the DAC reaches 41.2 to 57.9% at tt, nominal (schematic, dcc bench), because a smaller input swing gives the same offset current more time.

Comparator read while both latch outputs sagged
   The first trim runs read cmp 0.8 ns after the clock edge and found the comparator deciding 0 up to 15 mV of input at tt, with no mismatch. Both StrongARM outputs fall together for 0.5 to 1.5 ns before one of them recovers, and while set and reset are both high the NOR latch holds cmp at 0. The bench now waits until exactly one of set and reset is high, up to the clock's falling edge. The latch resolves within the 4 ns high phase, so the logic is not affected, but a faster latch would give more margin at ss.

Averager started at the wrong point
   The bench first moved the averager's start until the comparator input at the clock edge equalled the mean of the corrector's output. The output starts from its operating point and pushes the averager by about 3 mV in the first nanosecond, while the preamplifier's output pole near 10 ns still shows the start value at the edge, so the decisions carried a 3 mV offset (two LSBs). The start is now the mean itself, and the bench prints how far the preamplifier's output moved before the edge (1.6 mV at tt, or about 0.1 mV at its input).

Replica off the ring with mismatch
   In the first mismatch run at tt the replica of o1 reached the corrector with 48.70% duty against the ring's 49.02%, and the bench stopped on its own check. The replica's trapezoids copy each side's levels and 20 to 80% edges, but mismatch in its two load resistors and in the corrector's input pair moves its differential crossings by about a picosecond, and the ring's rounded edges do not cross where two trapezoids with the same edges do. The bench now moves the replica's falling edge on outp's side, in the same deck, until its differential duty at the corrector's input is the ring's within 0.02%.

Averager reads level mismatch as duty
   The averager nulls the mean of the corrector's differential output, which equals the duty only while both sides swing between the same levels. In tt sample 1 of the dcc bench the search settled with the averager 0.08 mV from zero, but the corrector's output crossed at 50.65% and the outbuf's output at 50.91%. A load mismatch dR/R in the limiting stage moves the trimmed duty by about dR/4R, and the 2 by 3.63 um rppd loads had 0.57% sigma each (ngspice op of 60 resistors with res_typ_mismatch). The loads are now 6 by 11.3 um, still 500 Ohm, with 0.2% sigma each. In the dcc bench at tt (five samples) the corrector's own output now trims to 49.74 to 50.12%, and at ss and ff to 49.81 to 50.12% in every sample that ran.

Mean windows cut short below 4 GHz
   In the ff run the replica was matched to the ring within 0.02% inside the deck, and the bench then read 49.37% on the ring and 50.15% on the replica (sample 1), 0.3 to 1.0% apart in samples 1, 3 and 4. Every failing sample had its ring under 4 GHz (3.83 to 3.89 GHz). The first run piece stopped at a fixed 2.1 ns, while the six periods of the replica's window and of the averager's mean need up to 2.25 ns at 3.72 GHz, so both windows lost part of a high phase. The replica's duty read low, the search pushed the replica's real duty up to make up for it, and the averager's start carried the same error into the decisions. The first piece now stops 20 ps after both windows end, and the decision wait is cut so that it still ends before the clock's falling edge. All five ff samples then ran, and the ss and tt samples under 4 GHz match the ring within 0.001%.

Output buffer outside the trim
   With the corrector's output trimmed to within 0.12% of 50%, the outbuf's output still reads up to 50.62% (tt sample 2, corrector 50.12%), 50.48% against 50.01% in tt sample 4 and 50.55% against 50.12% in ff sample 2. The outbuf is outside the loop, so its own distortion is never trimmed. The kit gives every npn13G2 a 10% area mismatch whatever its size, which moves the pair's capacitances as well as its offset, so a larger pair will not help. Sensing the averager after the outbuf, which needs two more corrector ports, is the fix to try and has not been simulated. At ss, where the held start now lets every sample run, the outbuf reads 50.94% against the corrector's 50.25% in sample 2, and sample 4 also misses the stretch row (50.69%). The averager now senses after the outbuf (next note).

Duty after trim at the tracking codes
   The dcc bench read the duty after trim at the search's last code only, while the logic then moves the code one LSB every 16 reference cycles, up while cmp is low and down while it is high, so the output spends every other step at the code next to it. Read at every code that the trim sits at after its search, over twelve fixed-seed samples at ss (signoff sim of the dcc bench at commit 2e2e0eb, schematic), sample 8 reached 51.13% at code 35 and sample 9 51.47 and 51.85% at codes 21 and 22, against 49 to 51%. The output buffer sat after the averager, so its input offset on the corrector's slow edges went straight to outp: outp less the corrector's own duty at the same code spanned -0.67 to +1.12% at ss, -0.20 to +0.25% at tt and -0.06 to +0.20% at ff, and each tracking step adds one LSB on top, up to 0.43% at ss. The averager now takes the output buffer's outputs through two more corrector ports (sinp and sinn), so the buffer's offset is trimmed with the rest; the 10 fF route estimate of that return path sits in the top and the dcc bench, beside the buffer's outputs. In a first form the route caps sat inside the corrector, and the osc, loop, model and jitter decks, which tie sinp and sinn to the corrector's own outputs, then carried 10 fF more on each: the osc bench at ff read two halves of its last long window 215 ppm apart 30 ns after the vcc step, against 200 allowed and 109 ppm without the caps, and stopped (.ci/run of f88d01b). With the same seeds, outp and outn read 49.47 to 50.53% at ss over twelve samples, 49.48 to 50.52% at tt and 49.66 to 50.34% at ff over five, at every code that the trim sits at; the corrector's own duty now spans 48.98 to 51.05% at ss. The osc, loop, model and jitter benches keep the output buffer as its input capacitance, and there the averager takes the corrector's outputs as before. The stretch row still misses by up to 0.03% at tt and ss (duty_stretch in signoff/pending).

No operating point for the ring deck at ss
   At ss (125 C, vdd 1.14 V, vcc 2.375 V) the dcc bench's ring deck finds no operating point in samples 1, 2 and 4, and each of these samples stops after about two minutes. ngspice reports NaN from the npn13G2 self-heating network and then a matrix full of NaN. Cut down by hand for sample 1, the same deck without the prescaler (corrector, outbuf and kick kept) finds the point in 6 s, and adding the prescaler on o2 breaks it, with or without the start kick. None of these found it for sample 1: shunts of 1, 10 and 1000 GOhm, klu, vi starting from 0.58 V with a step to 0.75 V by 0.1 ns, optran with a 0.5 us supply ramp, nodesets of the prescaler's six latches, nodesets of every other node from the deck without the prescaler, gmin of 1e-10 and a uic start with 1 ns supply ramps, in which the ring had not started after 40 ns. With self-heating off in every npn13G2 (a trial only) the point was still not found, so the NaN does not come from self-heating alone. The vi aid stays last in the bench's list but has not yet rescued a sample. The held start below cured it.

Held start for decks with the prescaler at ss
   Cut down further, the ring deck of ss sample 1 showed that no single block is at fault. The deck without the prescaler converged, and so did the prescaler alone with its clock and bias on ideal sources. The whole deck with the prescaler fed from an ideal 100 uA in place of the bias block's ibias_psc converged through dynamic gmin stepping, but in samples 2 and 3 that deck failed as well, and the bias block with the prescaler alone (clock on sources) failed in sample 1. Newton's first iterations run into NaN in every one of these decks, the converging ones included, and the NaN is then reported from the first npn13G2 in the list, the bandgap's xq1. What decides the outcome is whether gmin stepping recovers. The prescaler alone needs true gmin stepping in sample 2, and in the full deck, where gmin stepping acts on every block at once, it fails. Nodesets of every node from the converged deck did not help either, because the first iteration still starts every junction at its critical voltage. The circuit has its operating point there. A transient started from it keeps the bandgap's gate line at 1.252 V, its value in the converged deck, no node floats, and the start-up branch is off (its node t at 62 mV). The circuit was therefore left as it is.
   The dcc bench now has a held start. It finds the operating point of the deck without the prescaler, with the prescaler's outputs held 0.4 V apart so that the loop's level converter has defined inputs, then that of the prescaler alone with its clock and mode at the first deck's values and its bias at 100 uA, and then the first deck again with the outputs at the prescaler's levels. Every node gets its value through an .ic, so the transient starts next to the real operating point, and the prescaler's bias settles within the first nanosecond, long before anything is measured. In the loop's probe deck, a first form without the held outputs found no point for the deck without the prescaler, because the converter's inputs floated. The three reduced decks take about 10 s for the dcc bench's ring deck and 40 s for the loop's probe. The held start is the dcc bench's second aid. In the loop bench it was tried after the ring kick (Loop bench, First bench without an operating point at ss), but it is not used there yet. In a signoff sim run of the dcc bench at ss on commit 3bf6993, whose held start still lacked the third deck (which changes nothing where the prescaler drives only capacitors), it found the ring deck's start in all five samples, each of which had failed with 10 GOhm shunts alone, and duty_trimmed read 49.06 to 50.94% at ss. The final form found the start of the sample 2 ring deck again in 11 s.

No operating point for the ring deck slow cold
   At ss, -40 C, vdd 1.14 V and vcc 2.375 V the dcc bench's ring deck, run without mismatch, found no operating point with any of its five aids. ngspice reported NaN from the npn13G2 temperature limiting, then gmin and source stepping failed, and the last aid stopped on the initial time point at the ring's xqref. The ring testbench, which has no bias block, prescaler or corrector, found its operating points at the same crossing by source stepping. This looks like the failure of the mismatch samples at ss in the note above, and the fixes to try are the same. The bench now starts every deck from a held power-up, and it runs slow cold without an aid (Crossing runs, Duty-cycle corrector).

Jitter estimate
---------------

PFD run stopped at an edge
   The run that measures the time both pumps are on first held the pump outputs on ideal voltage sources, and ngspice stopped with a time step too small on the branch of the vi source at the third reference edge. The pumps now drive the loop filter, with vi set through 10 MOhm and an .ic, and the run stops after the second edge.

Reference buffer had no operating point
   The .noise of the reference buffer needs a DC point with its input at the threshold. With the PFD as its load every gmin and source step failed, because the PFD's flip-flops have no single DC state with a mid-rail clock. The buffer is now loaded with seven kit inverters, the 53 fF that it is sized to drive.

No operating point at some ring bias points
   With the ring opened and its first stage's input forced, ngspice found no operating point at one of twelve bias points at tt (NaN from the npn13G2 self-heating network) and took six minutes over gmin and source stepping at another. The first fix put all bias points in one run and, where that failed, gave each point its own run with a 1 GOhm shunt, then 1 TOhm, then a larger gmin. At ff, -40 C, the fourth of the eight points still failed with every aid, NaN in the bias block's bandgap npn13G2 (xbias.xq1), so the model bench exited without a jitter figure there. The cause is Newton's cold guess, which runs the npn13G2 thermal nodes into NaN. The aids are gone from these runs. The opened ring now powers up once from zero supplies with uic and steps its input through the eight points, 20 ns each after 160 ns of settling, and each point's .noise starts Newton from that run's state on every node through .nodeset. All eight points converge at tt, ss and ff, and at tt the estimate is unchanged to five digits.

Power-up stopped at its first time point at ss
   The first power-up of the opened ring ramped only vdd and vcc, while the logic levels, vi and the ring's forced input stood at their values from time zero. At ss and 125 C the bias block's npn13G2 (xbias.xq1) returned NaN at the first time point. Every source of the deck now comes up with the supplies, each logic high, vi and the forced input ramping from zero over the same 3 ns.

Power-up
--------

Coarser time steps stopped at the bias start-up
   The power-up of the analog top integrates at its 4 ps step limit almost everywhere, so a microsecond takes about 100 minutes a corner. At tt a 20 ps limit stopped the run at 63.3 ns (the npn13G2 temperature limiting received NaN, then a time step too small at the output buffer's xqb), and a 10 ps limit at 64.0 ns (time step too small at the level converter's xqsb). Both stops come where the bias has just come on, the vcc current rises past 15 mA and the prescaler starts to toggle, about 35 ns after enable. With 4 ps the same deck ran through. The bench keeps 4 ps, and a larger limit from some time after the ring has started (a second run from the first one's last state) has not been tried.

vi short of vcm at the end of the bias wait at ss (open)
   In the power-up of the analog top at ss, on the tree before the bias start-up repair, vi ended the 1.024 us bias wait 13.2 mV under vcm and was still rising 5.6 mV per 100 ns. vi charges from zero to vcm through the loop filter's hold switches (nmos 1 by 0.5 um, pmos 2 by 0.5 um) into 30 pF, and near vcm, at 125 C and vdd 1.14 V, their overdrive is small, so the time constant grows to about 230 ns. An exponential through the last 200 ns reaches 2 mV of vcm about 1.55 us after enable. Wider hold switches, or a stronger path that presets vi to vcm while enable is low, are the fixes to try. Otherwise the bias wait and the lock time must grow.

sg13_lv devices over 1.32 V at power-up (open)
   The power-up runs put 73 of the IP's 544 sg13_lv devices over 1.32 V at tt (130 ns) and 38 at ss (the whole bias wait). The converter's input gates sit at 2.0 V while the bias is off (cml2cmos_levels). The band switches that are off float their drains to 1.65 V through the band capacitors (the design review's M5), and they stay there for most of the run. Internal nodes of the counters, fbdiv4, the PFD, the corrector's latch, the window comparators and the kit's stacked cells are pushed 0.13 to 0.30 V past a rail by gate coupling, reaching 1.33 to 1.50 V. None of these has been repaired.

Benches started from a supply ramp
----------------------------------

The bias, vwin, divider and codes benches and the ring and dcc block benches start from a 3 ns supply ramp under uic and ask for no operating point. The osc, pump, dcc, model and loop benches keep their operating-point start in this tree. From the ramp the osc bench timed out at ff in CI, a pump sample took 5 to 13 minutes, the model bench 37 minutes at tt on one ngspice and a dcc sample about 8 minutes, more than CI's time allows, and at ff the ramp-started dcc trim deck did not start (branches pump2 and starts2). The pfd and pump cell benches keep their operating point, because their decks hold no ring, latch or bias block.

Bias settles for about 300 ns after the ramp
   A deck of the bias block alone with the osc bench's loads, run by hand from the ramp at each corner, releases the start-up kick at 35 ns (tt), 60 ns (ss) and 71 ns (ff). The core amplifier then overshoots, and vcm comes within 0.2 mV of its final value only at 310, 338 and 365 ns, the pump tap vref at up to 467 ns (ff). With its first window at 150 ns the osc bench at ss read band 0 at vi = 0.35 V 4% low (2.010 against 2.093 GHz). The first window now opens at 400 ns. The osc bench (schematic, commit a85b92a) then reads settle_ns = 292.6, 312.3 and 260.7 at tt, ss and ff, and its range, overlap and pushing agree with the earlier op-started runs to the printed digits: range 2.566, 2.093 and 3.165 GHz low and 5.213, 4.108 and 6.456 GHz high, smallest overlap 73.4, 59.4 and 79.2%, pushing 25.8, 22.3 and 29.4 %/V. The longer transient takes the bench from 6 to 9 minutes a corner to 15.3, 13.4 and 19.2 minutes on a machine loaded with eight runs. The settling time is the bias block's own. A faster block is kept on branch bias2 (Bias, Settling after a supply ramp shortened, not yet 100 ns).

Pump references stay off after a supply ramp
   From the ramp both pumps of the pump bench stay in a second, zero-current state at tt and ff, and start at ss. After 1.02 us at tt the integral pump's ibias input sits at 1.19 V against the bias block's output, its cascode gate prep at 0.25 V and its replica node nrep at 0.02 V. The bench's match run then reads no UP or DN current and the bench fails at tt and ff (commit 4b534be). The NMOS cascodes xnrefc and xncopyc take their gate from the PMOS replica feed xprepf, whose gate pgate is pulled down only through xncopyc, so neither side can turn on first. An operating point found the conducting state, which hid this. In a copy of the pump cell an NMOS follower from vdd to prep with its gate on ibias (w=0.3u l=1u) starts the loop while ibias sits high and is off in operation (ibias 0.28 V, prep 0.68 V at tt). With it an earlier version of the bench at tt gave integral_match_pct 1.36, zero_charge_skew_ps -2.14, ripple 0.306 and 0.539 mV and ref_spur_dbc -61.55, against 1.20, -1.12, 0.314, 0.525 and -61.56 from the op-started bench. That version ramped the ring's own rails only after the bias had settled and read band 5 1.1% fast (4.399 against 4.352 GHz), so the ring run now ramps with everything else. The follower was dropped for a start-up device beside xncopyc (Charge pump, References without current after a supply ramp). At ss, where the pumps started without either, the bench gives integral_match_pct 1.46, zero_charge_skew_ps -22.93, ripple 0.242 and 0.858 mV and ref_spur_dbc -63.91 in 14.7 minutes.

No restart from a power-up's last point
   A lock deck restarted under uic with an .ic on every node of its own power-up's last point stops at the first time point (time step too small in an npn13G2, xqref or xbias.xq1). So did the same deck with only the top-level nets, or without the thermal nodes. The kit's OSDI devices have internal nodes (1354 in the lock deck, named with '#') that an .ic cannot reach, so they start at zero beside terminals at their settled voltages. At first every pump bench run was therefore its own transient from the ramp and waited 500 ns before its first figure. With the lock runs' 10 and 20 ps steps this makes the bench about 11 minutes a sample at tt, against about 1 minute before. A 200 ps step for the lock run was tried and moved the charge per cycle by 0.02 to 0.35 fC, so the steps stay. The pump bench of branch pump2 restarts its later runs with an .ic on every node and no uic, so that ngspice holds every node at the power-up's value and solves only the internal nodes, and each restarted run checks that its bias nodes have not moved.

Ring block bench in one transient
   The ring bench took an operating point, DC sweeps of the converter and 27 transients of 22 ns, each from its own operating point. It now runs one transient from the ramp that steps band, vi and vp with 8-cycle windows, in 1.2 minutes at tt against 3.1. Its first window at 30 ns came too early, with settle_ns = 29.1 at tt. At 50 ns it read settle_ns 42.4, 39.9 and 40.0 at tt, ss and ff, so the window now opens at 60 ns (settle_ns 45.7 at tt, ss and ff not rerun). At tt the figures agree with the earlier ones within 0.12% (fmin 2.411 against 2.413 GHz, fmax 4.735 against 4.741 GHz, the 8-cycle window against 40 cycles) and the converter currents within 0.01%.

First dcc window still settling
   Started from the ramp, the dcc bench reads every window as before except the first (code 0, 108 to 118 ns), where sen reads -39.37 mV against -40.21 mV and the output duty 44.310 against 44.302%. The sense filter has not settled in that window from either start.

Benches started from a held power-up
------------------------------------

Every bench deck with the ring, a CML latch or the bias block now powers up from a 3 ns supply ramp under uic with the ring held still by a floating 0.3 V source across o2p and o2n, writes every node with wrnodev, and restarts from those values without uic (txclock/ngspice.py, Held power-up and restart). The notes below come from the first runs of that start at tt, schematic.

Power-up stopped under trap at a 1 ns step
   A held power-up of the bias block, converter, ring, prescaler and corrector under trap at a 1 ns step stopped at 208.5 ns at tt (NaN in the npn13G2 temperature limiting, then a time step too small at the corrector's xqtp). Node voltages such as the corrector's tail alternated by 0.4 mV from point to point, which is trap ringing at a step far above the circuit's time constants. Under gear the same deck ran to 2 us in 15 s, and held, its bias outputs settle within 1 uV by about 650 ns, so the power-up runs 1 us under gear.

Power-up stopped near 48 ns in the output buffer
   At a 1 ns step the power-up of the analog top, and of the loop bench's ring deck at band 4 with vi 0.70 V, stopped near 48 ns with NaN in xoutbuf.xqb's self-heating. With the ring held, dcc_p and dcc_n sit at vcc, and ibias_out rises from 0.55 to 0.80 V between 40 and 47 ns, so the buffer's tail comes up within one step. At 0.5 ns the top stopped at 48.9 ns, and at 0.25 ns it ran to 1 us in 71 s, so the power-up step became 0.25 ns. The jitter estimate's ring power-up stopped the same way at 59.7 ns in the prescaler's xqon at 1 ns, and ran through at 0.25 ns. In the first CI run at 0.25 ns the dcc bench's ring deck of ff sample 3 (band 2, vi 0.58 V) stopped the same way at 43.8 ns in xoutbuf.xqb, when the bias block's start-up brings the buffer's tail current up; in the same run the model fit's divider deck at ss stopped in xoutbuf.xqb at 2.55 ns, inside the supply ramp. Both power-up decks ran to 1 us at 0.1 ns, which is now the power-up step.

The osc start loop never ended
   When the osc deck's start failed, its loop over eight-cycle windows (while tw8 < tstart) kept a failed measure's old value and never ended, so the run went to the 30-minute time-out with a log of about 1.6 GB. Every loop over a measure in the decks is now bounded by a count, a deck quits when its time vector ends before the planned stop, and the ngspice runner stops a run at its first abort line.

First osc point too early after the release
   After the release of the hold the ring's frequency stays more than 200 ppm off the first point's until about 21 ns at tt (settle_ns 20.6), so the old 22 ns wait left about 200 ppm of drift. The first point now opens at 40 ns, and every eight-cycle window of the last 10 ns before it must agree with it within 200 ppm.

Trim restart read every decision as lower the code
   The dcc trim deck restarted from its held state searched codes 32, 16, 8 down to 0 and ended at 43.1%. The preamplifier and its followers were held at the power-up's sense levels and slewed from there, and the inner node of each averager cap_cmim, held at the power-up's value, undid the averager's preset .ic. The deck now gives the caps' inner nodes its own .ic and leaves the preamplifier and follower nodes to the restart's operating point, and the search converges (code 28, 50.04 and 49.96% at tt without mismatch).

PWL sources that the power-up refused
   The ring and pump fits wrote a PWL's first time as 0.000000e+00, which the power-up's parser does not take as t = 0, so they now write 0.

Divider fit longer than it needs
   Restarted, the divider fit's delay moved from 285.2 ps at 6.6 ns to 283.0 ps at 31.7 ns and 282.8 ps at 60 ns, so the run now waits 20 ns and needs three feedback edges whose delays repeat within 1 ps.

Frequency step without a crossing
   The fitted model at ss answers a +0.1% reference frequency step by rising to about 84 ps over its settled phase near cycle 20 and returning from above without crossing it. The comparison's crossing and undershoot do not exist for that response and it stopped with an error. For a frequency step the time feature is now the half return, the cycle at which a record first comes back within half its peak, whenever either record has no crossing, and a missing undershoot counts as zero (measure.response_agreement). The fitted ss model with its loop gain 0.7 and 1.4 times and its integral pump 2 times then fails the comparison on the frequency step too, and a 23 ps settled offset fails it (tests/test_agreement.py).

PFD warm-up after the restart
   The jitter estimate's PFD deck at tt, restarted from its held power-up at the 0.25 ns step, read both-on times of 255.94, 253.52 and 253.52 ps, and its check that every event repeats within 2 ps stopped the model bench in CI. The first event after the restart carries the PFD's warm-up from the held state, so it is printed and left out of the check and the mean, and at least two events must follow it.

Replica's falling ramp 146 ps wide
   In CI, tt sample 4's dcc run stopped on its replica check: the replica's o1n fell in 75.4 ps against the ring's 46.9 ps. The n side rises near half a period after the p side's first rise, where the bench wrapped each crossing's place in the period between -period/2 and +period/2, so its crossings were split between both ends and their median fell near zero. The replica's rising ramp then sat on its falling one, and the falling ramp spanned 146 ps. The places are now wrapped about the first crossing's place (tests/test_dcc_replica.py).

Preset vi lost in the restart
   The loop bench presets vi and vp by an .ic in the settling run and on the top. The power-up drops the deck's .ic, so the filter's cap_cmim units charged to the power-up's vi of 6 mV, and the restart gave their inner nodes that value from the held state while the .ic set vi alone. In the first run of the top's probe at tt, vi fell by 498 mV within the probe and the ring ran 13.8% under its target. The decks now preset the inner nodes of the four C1 units and of C2 with vi and vp (benches/loop.py, filter_ic), as the pump bench already did.

N = 26 out of reach at ff on the top's ring
   In the loop bench's ring runs at ff, which load the ring as the top does and carry no estimated route, band 0 runs from 3.324 GHz at vi 0.35 V to 3.978 GHz at 0.80 V, so 3.25 GHz (N = 26) is not reached. The osc bench, whose ring carries 8 fF of estimated route on o1 and o2, reads 3.165 GHz there. The bench stopped on it; it now names the N, runs no settling run for it, and prints every other figure. The ring's span is re-centred with the quiet ring (ring_span_margin).

Output buffer's input pair at power-up
   At ff the model fit's divider deck, inside the loop bench, stopped its power-up at 34.6 ns at the 0.1 ns step with NaN in xoutbuf.xqb. A rerun that wrote the waveforms shows why: with o1 still, the corrector's outputs dcc_p and dcc_n sat at 2.576 V, 49 mV under vcc, while ibias_out rose from 0.66 to 0.90 V between 20 and 35 ns, and the buffer's collectors fell to 2.561 V, under its bases. The input pair was entering saturation at -40 C as its tail current came up, which the npn13G2 self-heating did not survive. The divider deck measures no output, so its buffer is now its input capacitance, as in the ring deck, and that power-up runs to 1 us. The buffer itself is unchanged: its input common mode sits too near vcc while the bias comes up (outbuf_powerup_saturation).

Power-up at the fine step to 1 us
   Every held power-up ran its whole 1 us at the 0.1 ns step, so that the bias could settle (495 to 734 ns), and a run of the four blocks' power-ups took 50 s of CPU for the loop bench's ring deck, 36 s for its settling deck and 141 s for the analog top at tt. Only the first tens of ns need the fine step (the stops at coarser steps came at 2.55 to 48 ns). The power-up now runs its ramp and first 100 ns at 0.1 ns, writes its state, and restarts from it, held as before and with the sources at their full values, for the rest at 1 ns. The same three decks took 18, 9 and 60 s, and their held states agree with the old ones within 0.01 mV at every node (work folder of that comparison, runs of the .ci/run decks of 7e283e6 at tt).

Late and early runs one ring drift from the probe
   The late and early runs on the top moved vi by the ring-alone slope from the probe's vi to the target's frequency, and expected their feedback edges at the probe's times scaled by the frequency ratio from t = 0. The ring still settles for about 60 ns after the restart, so the scaling was wrong by 9.9 ps at ss (1811 ppm correction) and 2.1 ps at ff, and the start check voided their rows (.ci/run of 7e283e6). The runs now keep the probe's vi, so their edges before the release repeat the probe's, and their reference runs at the probe's measured feedback period, so the loop is released in frequency lock; the reference then stands off 125 MHz by the probe's offset (465 ppm at tt).

Settling run's static phase against the time step
   The settling run at N = 30, tt, repeated with the largest step at 25, 50, 100 and 200 ps, read a static phase of 6.46, 4.00, 6.68 and 7.36 ps, and took 494, 338, 276 and 255 s of CPU. The figure moves by about 2.5 ps with the step and not in one direction, so a static phase from one settling run carries that much numerical scatter. The settling runs at the other N, whose static phase alone is read, now run at 100 ps (1.6 us in about 140 s of CPU against 200 s at 50 ps). The run at the bench's own N keeps 50 ps: its response to the 1 ns step, which the model follows, does not stand the coarser step. In runs of 0.8 us at tt, N = 31, from the same start, the error crossed the settled phase near cycle 20 and undershot by 16% of the step at 50 ps, and near cycle 30 with 6% at 100 ps, and the loop bench's model comparison of the phase step read 70% at 100 ps (signoff sim of the working tree, not landed). A settling run split in two at 1.3 us, the second part restarted from the first's end state, ended at 3.997 ps against 3.998 ps in one piece.

Ring frequency against the time step
   The top's probe at tt with its largest step at 8 ps in place of 4 ps ran 2360 ppm slower (3.867609 against 3.876761 GHz) and took 386 s of CPU against 648 s. Trapezoidal integration slows an oscillator by about (omega h)^2/12, which gives 790 ppm at 4 ps and 3170 ppm at 8 ps for this ring, so the benches' ring frequencies at 4 and 5 ps read about 0.08 and 0.12% under the converged ring. The loop's figures take the ring from the same runs and do not see it; the range rows, whose margins are 2.6 to 2.7%, do (ring_frequency_step).

Settling runs rerun from the start
   A settling run whose tail had not fallen under 1 ps was run again from the power-up 1.5 us longer: at ss in .ci/run of 7e283e6 three of the seven (N = 26, 29 and 30) ran 2.6 and then 4.1 us, about 45 minutes of CPU. A settling run now ends three quarters into a reference period, where the reference is low and the PFD and pumps idle, writes its end state, and goes on from it in parts of 0.8 us. Split at 1.3 us at tt, N = 30, it ended at 3.997 ps against 3.998 ps in one run. The other N start 0.1 ns from lock. Run for 1.6 us first, ss N = 30 read -18.76 ps with 0.84 ps of fitted tail left and was taken as settled, where the earlier run of 4.1 us had read -13.79 ps (.ci/run of ec87d35): the two-exponential tail fit misjudges a slow drift in a short record. Every N again runs 2.6 us before its tail is judged, and then goes on in parts.

Late and early runs repeated the probe's first 60 ns
   Each late and early run restarted from the held power-up and ran the ring's 60 ns of settling again before its release, 149 ns in all, about 19 minutes of CPU each at tt. They now go on from the probe's end state at 105 ns, where the reference is low, and run about 100 ns. A run of the top at tt restarted from its own end state at 64 ns kept the ring's crossings within 0.13 ps and the feedback edges within 0.09 ps of one run through, and the late and early runs so made read a lock error of 21.7 ps, count error 0, correction 64.5% and 20.22 mW against 22.08 ps, 0, 64.7% and 20.21 mW from the held power-up (schematic, tt, N = 31; work folder of that run).

Model bench last in the run slots
   In the ``.ci/run`` of ec87d35 (stopped after its spec check) the loop bench's runs took the shared run slots first and every other bench's came after them, so the model benches' first runs ended only 38 to 43 minutes into the run, and their fits and jitter estimates, one after the other, ended at 70 to 73 minutes, the last ones with half the cores idle; the spec check took 73 minutes. The slots now take a level: the loop bench's runs first, the model bench's next and the others' last (txclock/ngspice.py, run_slot).

CPU time of a sign-off run
   A sign-off run's benches ran at tt side by side on the eight run slots (signoff sim of 1682a32, each ngspice run's CPU time now written beside its log): the loop bench took 110.8 minutes of CPU, the model bench 21.4, the dcc bench 14.7, the pump bench 7.4, the osc bench 6.5 and the codes bench 4.0. Of the loop bench's, the eight settling runs took 45.3 (about 330 s for each 2.6 us), its own ring runs 17.4, its model fit 14.0, the probe with its tail 13.1 and the late and early runs 19.8. Three corners of that, and the faults check's model and osc benches again, made the 647 minutes of CPU that kept .ci/run over 80 minutes on the eight cores. The notes below cut it.

Settling runs started off their preset
   A settling run's power-up set vi and vp only in the restart, by its .ic, so the converter and the ring's input replica came up at other control levels and were still moving after the restart. In the run at tt, N = 27 (same signoff sim), the fitted oscillator ran 17% slow for its first 4 ns, and the first feedback edge came 0.93 ns after the reference edge where 0.1 ns had been asked for; from there the run took about 1.6 us to come within 1 ps of its final value. The power-up now holds vi and vp at their presets by sources of its own. The same run then started 0.30 ns from lock with its oscillator steady from the first step, stood 0.73 ps from its final value at 1.2 us where it had stood 3.1 ps off, and ended at -0.54 ps against -0.51 ps. The other 0.2 ns came from the reference source's lead and the feedback inverters, which the start now allows for.

Settling runs judged by a fitted tail
   The settling runs were judged settled where a fitted exponential left under 1 ps of tail. On short records that fit misjudged slow terms both ways: it passed a 1.6 us run at ss, N = 30, that read 5 ps off, and at 2.6 us it gave -129 ps with 116 ps of tail left at the same N, where the run had settled at -13.62 ps (.ci/run of f6bf085). A run has now settled where the mean of its last ten cycles has moved by under 2.5 ps, the numerical scatter of a static phase, from the ten cycles 50 cycles (400 ns) before; every run starts with 1.6 us and goes on by 0.8 us until it has. With 1 ps, the run at ff, N = 27, whose ten-cycle means wandered by 1.2 to 2.4 ps from part to part, had not settled after 4 us (signoff sim of the working tree). The fitted tail is still printed.

Settling parts joined 42 ps apart
   With the reference's lead moved, a settling part's stop was written to four digits in its deck, so a part ended up to 42 ps before the time at which the next part's reference was laid out. At the join the reference period came out 42.3 ps short, the phase error jumped from 5.6 to 51.1 ps, and the run at tt, N = 26, then read a drift of 5.9 ps (signoff sim of the working tree, not landed). Every transient's stop in the loop bench is now written to ten digits. With the old lead the stops fell on whole tenths of a ns, so earlier runs did not see it. Written in full, a part's end time as wrdata rounds it could lie a few fs after the next part's first point, which repeats the same state, and the run at ss, N = 31, stopped on 'time does not increase' when its frequency step went on into a fourth part (.ci/run of 0544c4e); a part, and a part of the probe, now drops its points up to the end of the one before.

Ring fit in three runs
   The model fit ran one ring run for each of its three vi levels, each waiting out the ring's start again (500 s of CPU at tt, with the three power-ups 560 s). The fit now runs one ring run that steps vi between the band sweeps and reads band 0 again 18 ns after each step, as the osc bench waits; at tt it took 320 s, and every band's frequency came within 160 ppm of the three runs' (band 4 at 0.58 V: 3.71819 against 3.71766 GHz, band 0: 2.79946 against 2.79953 GHz). The model bench at tt then read a bandwidth of 2.8802 MHz against 2.8709, a phase margin of 58.30 against 58.27 degrees and the same jitter within 0.01%, in 16.8 minutes of CPU against 21.4 (signoff sim of the working tree).

Jitter runs that go on from one settled ring (tried, not kept)
   The kicked and unkicked ring runs of the jitter estimate each wait out the ring's start. A version that ran the start once and let both go on from its end state read a ring gain of 64.23 against 66.68 GHz per mA and a jitter of 37.64 against 39.00 ps at tt, 3.7% apart, which the restart at a point of the ring's swing accounts for and a change of method must not. The runs keep their own starts.

Top at a 4 ps step
   The runs on the analog top integrated at a largest step of 4 ps. At 5 ps, the osc bench's step, the probe at tt took 504 s of CPU against 631 s; the ring runs about 0.04% slower at 5 ps than at 4 ps (a held ring deck at band 4 and vi 0.688 V: 3.87128 against 3.87305 GHz), which the probe measures in the same runs as the late and early runs take.

Probe wander at a 5 ps step
   With the ring re-centred, N = 31 at ff sits in band 3, and the probe on the top never settled: over four parts (201 ns) the ring's frequency over each feedback period wandered by 30 to 60 ppm about its final value every 30 to 70 ns, with vi, vp and the bias still, so the loop bench stopped (loop bench at ff, tree of 841b1a2 with the probe in four parts). The wander stayed with the comparator clocks of the window and the corrector quiet, with the old clamp and with the old converter, and was gone in band 1. The same probe deck at a largest step of 4 ps and of 3 ps settled smoothly to within 20 ppm by 50 ns and stayed within 5 ppm of its final value from 100 ns, so the wander was the integration at 5 ps and not the circuit. The runs on the top are back at 4 ps, as the ring runs are, and the probe keeps at most two parts; in the .ci/run of 4c2f8fb it settled in one part at every corner. The final frequency read 3.872222 GHz at 5 ps, 3.874216 at 4 ps and 3.875714 at 3 ps.

Settling run at ss, N = 28, that never settles (open)
   With the ring re-centred, N = 28 at ss sits in band 6 with vi settled near 0.490 V, and its settling run did not settle in 4 us (loop bench at ss, .ci/run of 4c2f8fb): the mean phase error of ten cycles went from -18.6 ps at 1.6 us to -32.8 ps at 2.4 us and back to -20.8 ps at 3.8 us, while vi stayed within 0.1 mV. In the .ci/run of 1a8a484, before the ring was re-centred, N = 28 at ss settled at -6.01 ps. The cause was not traced; the integral pump's zero-charge point moves with vi at ss (pump_static_phase_vi), and a wander of 14 ps with vi still is larger than that alone explains. ss prints no static phase while it stands.

Band switches' power-up stress with the re-centred ring (open)
   A power-up of this tree at tt (make powerup CORNER=tt on the netlists of ff8355f, schematic) was stopped at 287 ns of its 1198 ns and its raw file reduced with the bench's own pair_stress over what had run. The off band switches xs1p2 to xs3n2, whose drains float on their band caps (M5 of the design review), hold 2.155 V gate to drain and drain to source from about 214 ns, against 1.674 V in the power-up of commit 6b58e6e. The re-centred ring's clamp, caps or tap route raise the level that the floating drains follow while the ring's tails come up; which one was not traced, and ss and ff were not rerun. The fix stays the quiet ring's: a defined level on the off switches' drains (powerup_band_switch_lv).

Route estimate on the top (tried, not kept)
   The top was given the 8 fF of route estimate on each ring output that the osc bench and the model fit carry, and the loop bench took its bands and fitted oscillators from the model fit's ring run. At tt the probe's ring then ran at 3.9193 GHz at band 4 and vi 0.688 V, 1.2% over the 3.875 GHz that the fit's ring run gave there (2.3% over at ss), where without the estimate the top and the loop bench's own ring runs agreed within 0.1%. A ring run of the same deck without the estimate, stepped through the bands as the fit's is, read band 4 at vcm at 3.9379 GHz against 3.9837 GHz in the loop bench's band run, which starts at band 4 from its power-up, while bands 2, 3, 5, 6 and 7 agreed within 0.01%: a band's frequency depends on which band switches were on before it (the off switches' floating drains, M5 of the design review). The top starts at its band from the power-up, as the loop bench's own ring runs do, so the loop bench keeps them and the top keeps no route estimate; the model fit's ring run, which reads each band after the band below, carries part of the model's 6% offset (Model fitted on a ring 6% slower than the top's).

Two settings more in each fit run
   Each of the loop bench's fit runs read five vi settings, 0.35, 0.45, vcm, 0.70 and 0.80 V, each 18 ns after its step, in a run of 147 ns. The preset and the fitted oscillator now come from the parabola through 0.35 V, vcm and 0.80 V, in a run of 101 ns.

Model comparison without the start kick (open)
   With the settling run's power-up holding its presets, the 1 ns phase step at N = 31 no longer carries the start kick, and the model comparison of the phase step reads 5.2% at tt and 4.0% at ff but misses at ss: the undershoots lie 21.3% of the model's undershoot apart (crossing 20.2 against 22.0 cycles, largest difference 4.6%), where the limit is 20% (.ci/run of 1a8a484, schematic). The run with the kick had met the row at ss, so part of that agreement came from the kick. Not repaired here (txclock:spec:model_agreement).

Work not in this tree
---------------------

The notes below come from a repaired ring and oscillator bench that was built and run on its own, then taken out again before landing. Merged, it left the osc deck at ss and the whole analog top at tt without an operating point. The tree keeps the first loop's ring and osc bench, and the notes are kept for the next attempt.

Ring and oscillator bench
~~~~~~~~~~~~~~~~~~~~~~~~~

Clamp level followed vcc
   The clamp level came from an rppd divider at 0.889 of vcc, while the ring's high level sits one Vbe under vcc. The clamped swing therefore moved 0.11 V per volt of vcc, and the frequency about 37%/V, as much as the tuning gain. vclamp now hangs from vcc through rppd carrying a Vbe/R current made inside the ring, from two cascaded Vbe/R cells, so vcc enters only through the logarithm of a current. In an operating-point sweep of vcc from 2.3 to 2.7 V at tt, vcc - vclamp moves 1.2 mV per volt (4 mV per volt at ss). The clamp drop now follows one Vbe in temperature, 0.224 V at ss, 0.263 V at tt and 0.289 V at ff. The four bias devices of the new cells run with self-heating off, because with it on their thermal nodes returned NaN and the first transient stopped at its initial time point.

Supply pushing still high (open)
   With the clamp fixed, the osc bench still reads 20.5%/V of pushing at tt, 18.1%/V at ss and 21.5%/V at ff. The tail current itself follows vcc. A DC sweep of the V-to-I converter alone, fed by an ideal 50 uA, moves ictl 8%/V with vcc, from channel-length modulation in its three mirror stages (xmpf and xmpt, xmnc, xmpo and xmpq), and the bias block's ibias_vtoi comes from a plain PMOS on vcc. Cascodes on xmpo, xmpf and xmnc cut the converter's part to 2.2%/V in the same sweep, but they lower ictl by 4.5% and have not been run in the osc bench, so they are not in the design yet.

Oscillator measured before it settled
   The first osc bench counted 16 cycles from the 6th crossing, 2 to 3.5 ns after the start kick. The ring's self-heating settles with a time constant near 5 ns (cth and rth of npn13G2 at Nx=1 give 4.9 ns). At tt, band 0 with vi at 0.35 V, the ring still slowed by about 75 ppm per ns at 20 ns. The bench now waits 22 ns before its first window and prints settle_ns, the end of the last eight-cycle window that is more than 200 ppm off the settled ring.

Every fourth period longer
   The prescaler divides the o2 tap by four, and its load makes every fourth ring period about 700 ppm longer than the other three at tt. A three-cycle window read up to 250 ppm off depending on where it started. Every window now holds a multiple of four cycles.

Stopped on a PWL breakpoint
   With the whole osc run in one transient, ngspice stopped at tt with "timestep too small" in the prescaler's tail device, exactly at the PWL corner where the band code changed from 0 to 1 at vi = 0.35 V. Moving the corner by 1.4 ps or slowing the edge to 100 ps did not help. The band code, vi, vp and the vcc steps are now driven by smooth tanh steps of about 20 ps, which set no breakpoints.

Osc bench too slow for the fault run
   The deck of 24 transients took about 60 s of CPU a transient at tt, about 24 minutes a corner, each transient paying its own operating point and start-up. The bench now runs one transient of 140 ns, which waits out the start-up once, then steps the band code and the control levels. It waits 1 ns after a band switch and 9 ns after a step of vi, whose mirror in the converter settles with a time constant near 1.4 ns, and integrates with a 5 ps step. It still takes about 10 minutes of CPU at tt and 13 at ff, over the 8 minutes aimed at.

Span re-centred
   The old span had 2.3% of margin at each end (ss top 4.09 GHz, ff bottom 3.18 GHz). The new clamp, about 0.26 V at tt, made the ring 18% faster, and the band caps grew by 1.35 (unit 2.9 by 2.9 um, switches scaled with them), which widened the span. The osc bench now gives 2.27 to 4.84 GHz at ss, 2.54 to 5.83 GHz at tt and 3.03 to 7.09 GHz at ff, with the smallest band overlap 40%, 63% and 80%.

Small swing at ss (open)
   At ss, o1 swings only 61 mV single-ended at band 3 with vi at vcm (132 mV at tt, 158 mV at ff), because the high level no longer reaches the load rail within a half period. At ss the tuning gain also reads irregularly from band to band (30 to 45%/V) and alpha_p at band 3 reads 0.07 per volt against 0.21 and 0.24 at bands 0 and 7. Whether the prescaler still divides at this level has not been checked, and an irregular load from it is the suspected cause.

No operating point at ss with the merged bias
   In the first CI run of the merged tree the osc deck at ss found no operating point (NaN in the npn13G2 temperature limiting, then every gmin and source step failed), and the three range rows had no ss figure. Operating-point decks of the same netlist converged with the earlier bias and the new ring, and with the new bias and the earlier ring, so neither block is wrong alone. They also converged with 1 TOhm shunts, or with a 3 mA start kick in place of 1 mA. The kick is now 3 mA, which converged at tt, ss and ff, because it is local to the bench and leaves the shunts of the other benches as they are.


