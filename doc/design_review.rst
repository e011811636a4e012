Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan, and the plan was changed where they showed a failing case. A second reading of the plan later added cases 10 to 15, found by reading alone, with nothing simulated. The first closed loop on transistors was then read as netlists, benches and waveforms, which gave cases L1 to L8 in the second table. The table keeps each finding, how it was fixed, and the test or run that covers it. Where that test does not exist yet, the table says so, and the row is also on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - During band search only vi was held. The PFD and the proportional pump kept running, and vp alone pulls the ring by up to 15%, so at N = 32 several bands counted exactly 64. The search could keep a band that needs vi outside the window, and a reference beyond an end band never raised cal_fail.
     - blocks lock time and start-up
     - hold resets both PFD flip-flops and ties vi and vp to vcm (pfd and loopfilter).
     - The pfd testbench checks up and dn stay low under hold. The logic bench checks at every N from 26 to 32 that the kept band is the nearest one (model fitted at tt, all pass).
   * - 2
     - A 3 MHz open-loop crossover was sized, but the row judges the closed-loop bandwidth, which came out at 4.4 to 5.2 MHz.
     - blocks bandwidth
     - Crossover 1.75 MHz, closed loop about 2.9 MHz, with C1 near 30 pF, C2 2.8 pF and R 8 kOhm in the loopfilter.
     - The model bench's bandwidth and phase_margin rows, and pytest cases of the bandwidth routine on loops with known answers (an integrator, an integrator with delay, a second-order loop).
   * - 3
     - Static phase is the integral pump's mismatch times t_on. With a 5% match and t_on of 0.5 to 0.72 ns it reaches 25 ps at tt and 36 ps at ss.
     - blocks static phase at ss
     - Integral pump matched within 2% over the control window, t_on under 0.5 ns at tt, hold-switch leakage under 10 nA.
     - The pump and pfd testbenches print the match and t_on. The static_phase row is measured by the loop bench at each corner.
   * - 4
     - The band span had too little margin for ss, for extraction and for ff, and the oscillator bench left two ring outputs unloaded.
     - blocks range rows
     - The osc bench loads the ring with the prescaler and the corrector. With 20 fF floors on two of the three ring nodes the settled bands span 2.57 to 5.21 GHz at tt, 2.09 to 4.11 GHz at ss and 3.166 to 6.456 GHz at ff (schematic, one-transient osc bench).
     - The osc bench rows at three corners. The extracted ring is not drawn yet.
   * - 5
     - Three successive-approximation counts can't pick among nine places, and the kept band may miss the target by 0.9%.
     - risks lock time and static phase
     - A fourth count of the other bracketing band, 8-cycle settling between counts, overlap aimed at 75% at tt.
     - Logic bench cases with a reference 10% beyond the reach of band 0 and of band 7 (cal_fail rises, the end band is kept and nothing hangs). The osc bench prints each overlap.
   * - 6
     - The lock detector looked only at frequency, so a loop with vi at a rail or slipping cycles was flagged as locked.
     - risks lock time
     - The vwin block compares vi with two thresholds, and lock needs exact counts with vi inside the window.
     - The vwin testbench checks decisions on both sides of each threshold. Logic bench cases with vi held at either rail, where lock never rises and the search restarts.
   * - 7
     - A ten-cycle transistor run started 30 ps off could not give static phase, and a 0.1% preset frequency error drifted 42 ps in ten cycles.
     - risks static phase and lock rows
     - Static phase comes from the settling run. The transistor run starts from the settled state with a 15 ps error and a vi preset on the transistor ring to within 0.01%.
     - The loop bench, rows lock_count and lock_correction.
   * - 8
     - The CPU budget did not add up to under an hour on 8 cores.
     - costs margin
     - Short corrector runs, faults on short benches, and the longest run as a make target.
     - The wall time of CI, recorded in the README.
   * - 9
     - The band search counts every band, so the divider must work at the top band of each corner, about 5.6 GHz at ff.
     - risks lock time at ff
     - Prescaler and cml2cmos sized for the top band at every corner.
     - The divider testbench counts all seven N at 4 GHz and N = 26 and 32 at 5.1 GHz, at tt and ff. A copy of it with the two top cases at 6.5 GHz, above the 6.47 GHz top band at ff, read 25.99 and 31.99 input cycles a feedback period at ff, so no cycle was lost (schematic, run once outside CI). The divider has not been run at ss.
   * - 10
     - In lock, fb4 changes at about the same time as the clock edge that samples it, so a window count can read 15 and 17 and lock drops falsely.
     - risks the lock flag
     - fb4 is captured first on the falling edge of clk_ref, 4 ns from its transitions in lock, then synchronised.
     - fb4 is captured on the falling edge of clk_ref. Two logic bench cases with 0.5 ns rms of jitter across the rising edge, in both phases of fb4, keep lock for 25 windows, and a copy of the RTL that samples on the rising edge fails one of them.
   * - 11
     - A write of N during band search leaves the PLL in the wrong band, with no new search.
     - risks lock
     - The search restarts on every accepted write of N or the band override, and when lock has not risen within 4.0 us after hold is released.
     - Logic bench cases with a write of N in each of the six sequencer states. The search restarts and lock rises on the new N in the nearest band. Lock is awaited for 4.0 us after hold falls before the search restarts.
   * - 12
     - The p code was undefined, so the logic and the counters could read it differently, and no run used the divide-by-5 path.
     - blocks lock at the right frequency
     - p = P - 6 and s = S in the counters. The loop bench runs N = 31 (S = 3), and the divider testbench counts all seven N.
     - The divider testbench (count_error over all seven N at 4 GHz), the loop bench's count_error row, and the codes bench, which drives the transistor divider with the p and s codes of an RTL run for all seven N (divider_codes, count_error 0 at tt, ss and ff).
   * - 13
     - With 20% overlap, a target midway between two bands needs vi outside the 0.40 to 0.75 V lock window, so lock never rises.
     - blocks lock flag
     - The vwin thresholds are 0.35 and 0.80 V, the full control window, and the integral pump is matched over that range.
     - The vwin and pump testbenches. The 60% overlap after extraction waits for the drawn ring.
   * - 14
     - Lock can be flagged 0.5 us after hold is released, with the phase still more than 1 ns off.
     - risks the lock time row
     - The lock windows start 2.5 us after hold is released.
     - The lock windows start 313 cycles (2.504 us) after hold falls. Every lock case of the logic bench checks the model's phase error when lock rises, under 50 ps (about 2.2 ps at tt).
   * - 15
     - A 1.5 us settling run leaves a tail that can hide a static phase error above 25 ps.
     - risks static phase
     - The settling run lasts 1.6 us and goes on in parts of 0.8 us until the mean of its last ten cycles has moved by under 2.5 ps from the ten cycles 50 cycles before, or the bench fails; a fitted exponential misjudged short records both ways (Design failures, CPU time of a sign-off run and what follows).
     - The loop bench (its drift note for each N, settle_tail_ps, and its failure on a run that has not settled); tests/test_loop_ring.py for the drift measure.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ten cycles on transistors could pass without a working loop. The error kept falling about 4 ps a cycle after it crossed the settled phase, and with dead pumps a ring 47 ppm fast still read 25% of correction. The ff miss was the same start-up drift.
     - blocks lock_corners, voids lock_correction
     - The loop bench holds the PFD (pfd_hold) until the whole loop's ring has settled, measured from the deck's own start at each corner as the time after which every window of one feedback period of ring cycles stays within 20 ppm of the final frequency. It then takes the ring's frequency over at least four feedback periods and requires the two halves to agree within 30 ppm. Two decks started 15 ps late and 15 ps early run side by side, and correction_pct comes from half the difference of their error sequences, so a dead loop reads 0% and a wrong sign reads negative. In the CI run of a6deace the ring settled from 30.1 ns at tt, 52.5 ns at ss and 47.0 ns at ff.
     - pytest cases of the correction on pure drift (0%, under 25%), on a known share and on a wrong sign. The loop bench in CI, on the analog top (CI run of a6deace): the largest error over the ten cycles is 15.0, 17.0 and 17.3 ps and correction_pct 65.3, 52.9 and 71.6% at tt, ss and ff, where the first bench read 77.3 ps and -438% at ff.
   * - L2
     - The IP's top netlist was never simulated. The loop bench wired the blocks itself, with a separate filter hold and a lighter ref load.
     - voids the whole-loop rows as evidence
     - The top got a pfd_hold input, which the logic drives, for the state with the PFD held and vi kept. The late and early runs instantiate spice/txclock.spice. Outside it are only the reference through 50 ohm with 100 ps edges, the codes and holds through kit inverters on a bench supply of their own, 50 fF and 30 fF of route on each output side, and kit flip-flops clocked by ref with fb4, cmp, vi_low and vi_high on their data pins, with the routes of those nets.
     - The loop bench in CI (CI run of a6deace), with count_error 0 and power 19.8, 16.3 and 23.9 mW at tt, ss and ff on the top. The first bench, which wired the blocks itself, is gone.
   * - L3
     - cml2cmos puts sg13_lv gates on a level shifted down from vcc, about 2 V on them while disabled, and at 125 C with vcc 2.625 V and vdd 1.14 V (ff) N = 32 lost an edge at 5.1 GHz.
     - breaks the divider at an allowed crossing, oxide stress
     - A replica-leg converter with the common mode one Vbe above vss, its legs opened and lp and ln pulled low while disabled, passed the divider bench at that crossing, but the whole top found no operating point with it (Design failures).
     - Open (cml2cmos_levels). The replica's divider results are in Crossing runs.
   * - L4
     - The ring's clamp is 0.889 vcc from an rppd divider while its high level is vcc - Vbe, so its swing and frequency move about 37%/V with vcc.
     - risks jitter and spurs from the CML rail
     - A clamp hung from vcc through rppd with a Vbe/R current brought vcc - vclamp to 1.2 mV/V, but the pushing only to 18 to 21.5 %/V, because the tail current follows vcc through the converter's mirrors, and it is not in this tree. The osc bench now measures the pushing of this tree's ring after the ring and its bias have settled, 25.8 %/V at tt, 22.4 at ss and 29.4 at ff (schematic), against the project's own limit of 1.75 %/V derived in the datasheet.
     - The osc bench's supply_pushing row. Open (supply_pushing in signoff/pending).
   * - L5
     - The range has 2.3% of margin at each end on the schematic, measured 2 to 3.5 ns after the start kick.
     - risks range_high after extraction
     - The osc bench now runs in one transient and measures each point after the ring and its bias have settled (22 ns after the kick, 18 ns after a step of vi), with a check that the two halves of each long window agree within 200 ppm. Every duration is one trig and targ measure, because a 'when' time keeps only seven digits and read 0.1 ps late in the run. Settled, this tree's ring gives 2.566 to 5.214 GHz at tt, 2.093 to 4.108 GHz at ss and 3.166 to 6.456 GHz at ff, so the margin is 2.7% at the ss top and 2.6% at the ff bottom. Band capacitors 1.35 times larger re-centred the span with the new clamp, which is not in this tree.
     - The osc bench rows. Open (ring_span_margin).
   * - L6
     - Static phase at ss read -22.8 ps in the pump's zero-charge note and 1.38 ps in the loop bench, and the bench's settling time constant (330 ns at tt, 29 ns at ff) did not match waveforms that looked alike.
     - doubts static_phase
     - The note's figure came from a deck that was never kept and could not be reproduced, so it was withdrawn. The pump bench finds the zero-charge point at the PFD's pins itself, and at the loop bench's settled vi at ss (0.688 V) it gives +5.0 ps against the loop bench's +1.38 ps, the difference being the fitted oscillator's lighter fb driver. The tail fit now takes the whole record with a damped pair, a real pole and a slower term, weighted so that the last picoseconds count. On the settling runs it reads a main decay of 69 ns at tt and 110 ns at ff, with the zero crossing at cycle 17.8 and 15.7 and 16.9% and 19.7% undershoot, so the two corners now agree with their waveforms. The model fitted at the same corner takes the same 1 ns step, and the bench prints model_error_pct.
     - A pytest case of the tail fit with a large fast and a small slow term (tail over 1 ps), and one of model_error_pct with the loop gain off by 2 (over 20%). The loop bench in CI (CI run of a6deace): model_error_pct 2.97, 4.48 and 4.40% and static_phase 1.03, 1.56 and 2.07 ps at tt, ss and ff. The pump bench (zero_charge_skew_ps). Open: at ss the zero-charge point spans -40.4 to +8.5 ps over the lock window (pump_static_phase_vi).
   * - L7
     - The corrector's block bench drove it about 0.8 V above the ring's o1 levels, so its untrimmed duty and the DAC's reach came from another circuit.
     - doubts duty_trimmed
     - The dcc bench runs the transistor ring at each corner and sample, measures o1's levels, edges and duty, and drives the corrector and the loaded output buffer from a replica of o1 through the ring's load resistance, trimmed to the ring's duty within 0.02%. The trim search makes the logic's decisions with the transistor comparator.
     - The dcc bench (duty_trimmed, duty_untrimmed). At ss samples 1, 2 and 4 its ring deck starts from a held start (Design failures, Held start for decks with the prescaler at ss), and all five samples trim to 49.06 to 50.94% (`signoff sim` of 7904ed4). The outbuf's offset is inside the trim since N10.
   * - L8
     - CI took 50 minutes against the 30 aimed at, and the band-bit fault alone reran the 24-transient osc deck at three corners.
     - costs margin against CI's limit
     - Every bench has its own time-out, and the wall time of CI and of each bench is in the README. The osc bench runs in one transient. The loop bench on the analog top runs its probe beside the settling run and the model fit, and its late and early runs side by side. The whole of .ci/run on a clean clone of a6deace took 55.4 minutes.
     - The README, with the wall time of that CI run and of each of its benches. Open: 55.4 minutes is over the 30 minutes that the specification aims at (bench_wall_time).

Review of the logic, model and corners
--------------------------------------

The tree with the logic, the loop model and the corner benches was read again, with small runs on copies. Findings M3, M4, M6, M7 and M12 are below. The others (M1, M2, M5 and M8 to M11) belong to the quiet ring and the logic's cycle slips and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M3
     - The replica level converter, the 100 uA window ladder and the pmos-input low comparator worked alone but were taken out, because the analog top then found no operating point. The operating point is asked of a ring, balanced latches and a bandgap with two states.
     - blocks the repairs of L3 and the windows
     - The three repairs are in the tree. The bias, vwin, divider and codes benches and the ring and dcc block benches start from a 3 ns supply ramp with uic. The converter's folded bias pmos was also too small for 100 uA at any corner (its node at 57 mV at ss and -40 C), and its legs now close over 2 ns while the bias arrives.
     - The codes bench at tt, ss and ff (count_error 0), the divider testbench at the slow cold and split-supply crossings, the vwin and bias testbenches at every corner and crossing (Crossing runs). Open: the osc, pump, dcc, model and loop benches still take an operating point, and their ramp-started forms, kept on branches, took CI past its time (ramp_start_benches, ramp_restart in signoff/pending).
   * - M4
     - The top's power-up had never been simulated. At ff the bias start-up kick drove vcm_ref to 1.69 V, over 1.32 V on an sg13_lv gate at every enable.
     - risks the band search and oxide life
     - The start-up kick is now driven from a node clamped at two Vgs, so it ends near the operating point. vcm_ref peaks at 0.91, 0.73 and 1.06 V at tt, ss and ff. A block that also settles its outputs within about 130 ns of the ramp, against about 500 ns, is kept on branch bias2 (bias_settle_100ns). The power-up bench runs the top from zero supplies with the logic's reset outputs to the end of the bias wait (Power-up of the analog top).
     - The bias bench's vcm_ref_peak row at every corner in CI. The power-up bench, run outside CI. Open: vi is 13.2 mV short of vcm at the end of the wait at ss, sg13_lv devices reach 2.0 V at power-up, and only ss ran the whole wait (powerup_vi_settling, powerup_lv_overstress, powerup_corners).
   * - M6 (replaced by N1)
     - static_phase came from the settling run's fitted ring and dividers, while the top's late and early runs settle near -9 ps at tt.
     - doubts static_phase at ss
     - static_phase_ps is the magnitude of the common part of the top's late and early runs, fitted by measure.common_part as an offset plus a share of their half difference.
     - The static_phase row at every corner in CI. pytest cases of common_part and of the loop bench's pair on runs recorded at ss, one with a common part settling at -30 ps, which fails the row.
   * - M7
     - Only correction_pct could fail on the top with dead pumps, and the model was never compared with the transistor ring.
     - voids the lock rows as evidence of dynamics
     - model_error_pct is the worse of the settling run's comparison and the half difference of the top's two runs against the model's own half difference of a late and an early 15 ps step, cycle by cycle. The 50.6% printed at ss before came from comparing with the model's raw step response, which also carries the model's static phase.
     - The model_agreement row at every corner in CI. pytest cases on the runs recorded at ss, where dead pumps fail the comparison. Open: the runs hold ten cycles, less than one decay (loop_top_cycles).
   * - M12
     - cml2cmos was starved at ss and -40 C (tail 44 uA), and the divider bench's stand-in sat 140 mV above the ring's o2 there.
     - risks the divider at a crossing
     - The replica converter with a larger folded bias pmos (tail 141 uA at ss and -40 C). The divider testbench powers up the bias, converter and ring at the corner and takes o2's levels and edge time from the band nearest 4 GHz.
     - The divider testbench at the slow cold and split-supply crossings (Crossing runs). Open: N = 26 at 5.1 GHz miscounts slow cold with the ring's levels (divider_slow_cold_5g1), and the codes bench stops at N = 30 at the split-supply crossing (divider_codes_fast_hot).

Review of the supply-ramp work
------------------------------

The tree after the converter, window and bias repairs was read again with runs on copies. M6's fix was wrong and N1 replaces it. The table gives what is covered in this tree, and each open part is also on the pending list.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The top's static phase, a constant plus a share of the half difference over ten cycles, is not identifiable (equally good fits give -12.7 to -23.9 ps at ss).
     - voids static_phase
     - static_phase_ps from the settling run's last ten cycles, the worst over N = 26 to 32, with the top's common part printed only. Replaces M6.
     - The loop bench in .ci/run of 4c2f8fb: worst 8.99 ps at tt and 15.42 ps at ff (N = 30), and 37.76 ps at ss (N = 30) with N = 28 not settled (txclock:spec:static_phase).
   * - N2
     - Static phase was judged at N = 31 alone, and another N at ss read -34.95 ps.
     - fails static_phase
     - Settling runs at every N side by side, the worst N standing. The integral pump is not yet matched over the whole window.
     - The same run: every N at each corner, side by side; ss misses by 11.59 ps at N = 32 and 10.35 ps at N = 29 (txclock:spec:static_phase, pump_static_phase_vi).
   * - N3
     - A late or early run came out one input phase from the probe and still passed its rows.
     - voids the top's rows
     - Both runs go on from the probe's end state, so the divider and the ring are where the probe left them, with the probe's vi and their reference at the probe's feedback period, and a start check (last feedback edge within 2 ps of the probe's own edge there, from the probe's 20 ns past its end state; first common error within 5 ps of the settled phase). Before, the runs restarted from the probe's power-up with vi moved by the frequency correction, and their edges, expected at the probe's scaled by it, lay 9.9 ps off at ss and 2.1 ps at ff in .ci/run of 7e283e6.
     - tests/test_loop_start.py, with the pair recorded at tt in .ci/run of 7e283e6 and the same pair one input phase off, and the release plan and the decks that go on from an end state.
   * - N4
     - model_agreement passed loop gains of 0.6 to 1.45 times and an integral pump of 2 times.
     - voids model_agreement
     - Each response judged by its largest difference, first crossing, undershoot and settled value, and a +0.1% reference frequency step added.
     - tests/test_agreement.py: gain 0.7 and 1.4 times and the integral pump 2 times fail on the phase step and on the frequency step, which is timed by its half return where a record does not cross (the fitted ss model does not), and the unchanged model passes both.
   * - N5
     - A supply-ramp start at a 5 ps step costs 0.8 s of CPU per simulated ns.
     - blocks the benches' speed and the aids' removal
     - Held power-up and restart in txclock/ngspice.py, with the aids removed.
     - tests/test_held_start.py, tests/test_held_deck.py, tests/test_bench_starts.py, tests/test_held_fits.py; every bench at tt, ss and ff in .ci/run of 1a8a484, the pump and dcc benches with their five samples, with the power-up's part after 100 ns restarted at 1 ns.
   * - N6
     - The corrector's comparator was clocked while the IP was disabled and pumped lsp and lsn to 1.43 V.
     - oxide life
     - Its clock gated by enable in the top (xcmpgate).
     - Power-up runs at tt, ss and ff with the IP disabled for 21 reference cycles: no corrector device over 1.32 V while disabled (Power-up of the analog top).
   * - N7
     - The overstress figures on record described older trees, and the reduction mixed gate pairs with other pairs.
     - doubts power-up figures
     - The reduction reports gate pairs apart from off devices' drain-source pairs and junction pairs, with the longest single excursion.
     - tests/test_powerup.py and Power-up of the analog top for commit 6b58e6e, not rerun since the ring and converter changed (ff to 337 ns only, powerup_ff_partial).
   * - N8
     - vi below vcm at the end of the bias wait at ss.
     - none
     - None needed: 15.7 mV at ss moves the first band count by at most 0.31 of a count, inside the bands' overlap.
     - The power-up run at ss (Power-up of the analog top).
   * - N9
     - Range missed at the supply crossings: ss with vcc 2.625 V reached 3.898 GHz, ff with vcc 2.375 V 3.351 GHz.
     - blocks range
     - Clamp referenced to a Vbe, converter cascode off vdd, caps re-centred.
     - Osc bench rows range_high_vcc_high, range_low_vcc_low and range_low_fast_hot.
   * - N10
     - Buffer offset outside the trim, tracking codes never measured: ss sample 9 read 51.85%.
     - fails duty_trimmed
     - Averager senses after the buffer.
     - dcc bench at every tracking code; duty_trimmed_ss_samples, twelve samples at ss.
