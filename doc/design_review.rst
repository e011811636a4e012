Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan, and the plan was changed where they showed a failing case. A second reading of the plan later added cases 10 to 15, found by reading alone, with nothing simulated. The table keeps each finding, how it was fixed, and the test or run that covers it. Where that test does not exist yet, the table says so, and the row is also on the pending list (signoff/pending).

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
     - The pfd testbench checks up and dn stay low under hold. The logic bench cases at N = 26 and 32 are not built yet.
   * - 2
     - A 3 MHz open-loop crossover was sized, but the row judges the closed-loop bandwidth, which came out at 4.4 to 5.2 MHz.
     - blocks bandwidth
     - Crossover 1.75 MHz, closed loop about 2.9 MHz, with C1 near 30 pF, C2 2.8 pF and R 8 kOhm in the loopfilter.
     - The model bench's bandwidth and phase margin rows, not built yet.
   * - 3
     - Static phase is the integral pump's mismatch times t_on. With a 5% match and t_on of 0.5 to 0.72 ns it reaches 25 ps at tt and 36 ps at ss.
     - blocks static phase at ss
     - Integral pump matched within 2% over the control window, t_on under 0.5 ns at tt, hold-switch leakage under 10 nA.
     - The pump and pfd testbenches print the match and t_on. The static_phase row is measured by the loop bench at each corner.
   * - 4
     - The band span had too little margin for ss, for extraction and for ff, and the oscillator bench left two ring outputs unloaded.
     - blocks range rows
     - The osc bench loads the ring with the prescaler and the corrector. With 20 fF floors on two of the three ring nodes the bands span 2.57 to 5.21 GHz at tt, 2.09 to 4.09 GHz at ss and 3.18 to 6.47 GHz at ff (schematic, osc bench in the CI run).
     - The osc bench rows at three corners. The extracted ring is not drawn yet.
   * - 5
     - Three successive-approximation counts can't pick among nine places, and the kept band may miss the target by 0.9%.
     - risks lock time and static phase
     - A fourth count of the other bracketing band, 8-cycle settling between counts, overlap aimed at 75% at tt.
     - Logic bench cases at both end bands and an unreachable reference, not built yet. The osc bench prints each overlap.
   * - 6
     - The lock detector looked only at frequency, so a loop with vi at a rail or slipping cycles was flagged as locked.
     - risks lock time
     - The vwin block compares vi with two thresholds, and lock needs exact counts with vi inside the window.
     - The vwin testbench checks decisions on both sides of each threshold. The logic bench case with vi at a rail is not built yet.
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
     - fb4 is to be captured first on the falling edge of clk_ref, 4 ns from its transitions in lock.
     - Not built yet (logic). Listed as pending, with a logic bench case of jittered fb4 edges.
   * - 11
     - A write of N during band search leaves the PLL in the wrong band, with no new search.
     - risks lock
     - The search is to restart on every accepted write of N or the band override, and when lock has not risen within a fixed time after hold is released.
     - Not built yet (logic). Listed as pending.
   * - 12
     - The p code was undefined, so the logic and the counters could read it differently, and no run used the divide-by-5 path.
     - blocks lock at the right frequency
     - p = P - 6 and s = S in the counters. The loop bench runs N = 31 (S = 3), and the divider testbench counts all seven N.
     - The divider testbench (count_error over all seven N at 4 GHz) and the loop bench's count_error row. The logic's own codes against the counters come with the logic.
   * - 13
     - With 20% overlap, a target midway between two bands needs vi outside the 0.40 to 0.75 V lock window, so lock never rises.
     - blocks lock flag
     - The vwin thresholds are 0.35 and 0.80 V, the full control window, and the integral pump is matched over that range.
     - The vwin and pump testbenches. The 60% overlap after extraction waits for the drawn ring.
   * - 14
     - Lock can be flagged 0.5 us after hold is released, with the phase still more than 1 ns off.
     - risks the lock time row
     - The lock windows are to start 2.5 us after hold is released, and the logic bench is to check the model's phase error when lock rises.
     - Not built yet (logic and model). Listed as pending.
   * - 15
     - A 1.5 us settling run leaves a tail that can hide a static phase error above 25 ps.
     - risks static phase
     - The settling run lasts 2.6 us and is extended until a fitted exponential leaves under 1 ps of tail, or the bench fails.
     - The loop bench (settle_tail_ps, and its failure on a tail left).
