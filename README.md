# iba-txclock

iba-txclock is the transmit clock of a forwarded-clock die-to-die link on IHP SG13G2. It multiplies a 125 MHz reference by N = 26 to 32 and delivers a differential 3.25 to 4.0 GHz CML clock to the half-rate 8 Gb/s serializer. It is an integer-N charge-pump PLL with two paths: an integral pump into a cap_cmim capacitor and a proportional pump into an rppd resistor. Its pumps are current-steering cells with partial positive feedback and current reuse, after E. Juárez-Hernández and A. Díaz-Sánchez, "Analysis and Design of Partial Positive Feedback Charge-Pump Circuits for PLL Applications", Sections 3 and 4. A three-stage differential HBT ring with 3-bit switched cap_cmim bands is tuned through its tail current, and SystemVerilog logic at 125 MHz searches the band, detects lock and trims the output's duty cycle.

Set up a fresh machine and run the whole loop at the typical corner, with its figures printed:

    make loop

Run the tests:

    make test

Both commands build the Python environment in `.venv` first, with cocotb among its packages. They need the `signoff` command, ngspice, Icarus Verilog 12 or later (`iverilog` and `vvp`, version 13 on this machine's PATH) and the IHP SG13G2 PDK under `$PDK_ROOT`, which come with the machine. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

```
 ref_in ──► refbuf ──ref──► pfd ──up,upb,dn,dnb──► pump P ──vp──┐
 (50 ohm,            │       ▲ (hold or pfd_hold) └► pump I ──vi──┤ loopfilter (C1; R, C2 to vcm; hold)
  100 ps edges)      │       │ fb                                 ▼
                     │    counters ◄──clk── cml2cmos ◄── prescaler 4/5 ◄──o2── ring ◄──ictl── vtoi ◄── vi, vp
                     │     │    └──mc──────────────────────► (mc)              │ band<2:0>
                     │   fbdiv4 ──fb4──┐        vwin ◄── vi                     o1
                     ▼                 ▼         │ vi_low, vi_high              ▼
                  clk_ref ──────►  logic (rtl/)  ◄──cmp── dcc (buffer, DAC, averager, comparator) ──► outbuf ──┬──► outp, outn
                                                           ▲                                                   │
                                                           └────────── sinp, sinn (averager's input) ◄─────────┘
```

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 5e1ce6f with an empty HOME, from the schematic in ngspice with the PDK's models, junction areas from the PDK's pre-layout estimate and estimated wire loads, unless its cell names another run. Nothing is extracted yet. Limits are the specification's. For rows with mismatch the cells give the spread over the five fixed-seed samples, or the twelve of duty_trimmed_ss_samples. Every bench started each deck from a held power-up and restarted it without uic.

| Row | Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, band 0 at vi = 0.35 V (GHz) | at most 3.25 | 2.462 | 2.105 | 2.958 | osc bench, schematic |
| range_high | highest frequency, band 7 at vi = 0.80 V (GHz) | at least 4.0 | 4.994 | 4.124 | 5.964 | osc bench, schematic |
| range_low_vcc_low, range_high_vcc_high | band 0 at vi = 0.35 V at ff with vcc at 2.375 V; band 7 at vi = 0.80 V at ss with vcc at 2.625 V (GHz) | at most 3.25; at least 4.0 | | 4.122 | 2.958 | osc bench, schematic |
| range_low_fast_hot | band 0 at vi = 0.35 V at ff, 125 C, vcc at 2.375 V (GHz) | at most 3.25 (own row) | | | 3.156 | osc bench, schematic |
| band_overlap | smallest overlap of neighbouring bands (%) | at least 20 | 62.4 | 58.4 | 53.4 | osc bench, schematic |
| supply_pushing | mid-band frequency change with vcc, band 3 (%/V) | at most 1.75 (own row) | 0.48 | 2.82 | 3.82 | osc bench, schematic; met at tt only |
| duty_trimmed | duty after trim, outp and outn, at each code the trim tracks between, 5 samples (%) | 49 to 51 | 49.48 to 50.52 | 49.47 to 50.53 | 49.66 to 50.34 | dcc bench, schematic, mismatch |
| duty_trimmed_ss_samples | the same, 12 samples at ss (%) | 49 to 51 (own row) | | 49.47 to 50.53 | | dcc bench, schematic, mismatch |
| duty_trimmed_stretch | the same, 5 samples (%) | 49.5 to 50.5 (stretch) | 49.48 to 50.52 | 49.47 to 50.53 | 49.66 to 50.34 | dcc bench; missed at tt and ss, gates nothing |
| duty_untrimmed | duty before trim, 5 samples (%) | reported | 46.83 to 53.17 | 45.67 to 54.33 | 47.23 to 52.77 | dcc bench, schematic, mismatch |
| ref_spur | reference spur, 5 samples (dBc) | at most -35 | -77.0 to -70.3 | -76.6 to -73.8 | -72.8 to -65.7 | pump bench, schematic, mismatch |
| jitter, jitter_stretch | integrated random jitter, 100 kHz to 62.5 MHz, N = 31 (ps rms) | at most 6 (4.5 stretch) | 40.88 | 46.78 | 32.48 | model bench, an estimate from simulated sensitivities and device noise on the schematic, through the model fitted at the corner; unmet |
| bandwidth | closed-loop bandwidth, N = 26 to 32 (MHz) | 2 to 4 | 2.69 to 2.77 | 2.35 to 2.51 | 2.63 to 2.72 | model bench, model fitted to the schematic |
| phase_margin | phase margin, N = 26 to 32 (deg) | at least 55 | 58.4 to 58.9 | 58.8 to 59.6 | 56.2 to 57.6 | model bench, model fitted to the schematic |
| lock_time | lock flag after reset, N = 26 to 32 (us) | at most 10 | 8.41 | 8.41 | 8.41 | model bench, model with the RTL in Icarus |
| lock_typical, lock_corners | largest phase error, last ten cycles of either run (ps) | at most 50 | 18.12 | 32.45 | 18.54 | loop bench, late and early runs on the analog top at N = 31 |
| lock_count | ring cycles over ten feedback periods, less 10 N | 0 | 0 | 0 | 0 | loop bench, as above |
| lock_correction | share of the start error removed, from half the difference of the runs (%) | at least 25 | 60.2 | 49.7 | 61.9 | loop bench, as above |
| static_phase | static phase error at the PFD, worst N of 26 to 32 (ps) | at most 25 | 8.99 (N = 30) | 37.76 (N = 30) of N = 26, 27 and 29 to 32; N = 28 did not settle | 15.42 (N = 30) | loop bench, settling runs (PFD, pumps, filter, converter and bias on transistors, ring and dividers fitted); unmet at ss, and tt and ff are not shown met on the analog top |
| power | both supplies in lock (mW) | at most 35 at tt | 20.23 | 16.59 | 24.21 | loop bench, late and early runs on the analog top, schematic |
| model_agreement | worst feature of model against settling run (1 ns phase step, +0.1% frequency step) and top (15 ps late and early) (%) | at most 20 | 15.5 | 19.3 | 22.1 | loop bench, model fitted at the corner; missed at ff on the phase step's crossing and undershoot (txclock:spec:model_agreement) |
| divider_codes | wrong feedback counts with the RTL codes, N = 26 to 32 | 0 (own row) | 0 | 0 | 0 | codes bench, schematic |
| vcm_ref_peak | highest vcm_ref over the power-up cases (V) | at most 1.32 (own row) | 0.909 | 0.734 | 1.057 | bias bench, schematic |
| logic_failures, logic_cases, reset_unknown | failed checks, cases, unknown outputs after reset | 0, at least 6, 0 | failures 0, cases 27, unknown_outputs 0 | | | logic bench, RTL in Icarus with the model fitted at tt |
| flow_violations, flow_setup, flow_hold | routing and DRC violations, setup and hold slack of the logic's routed layout | 0, at least 0, at least 0 | no figure | | | the logic's OpenROAD flow is not built |

At every N the settling runs' static phase at tt, ss and ff (ps, N = 26 to 32): tt -4.96, +6.50, -6.45, +3.54, -8.99, -3.54, +6.88; ss -13.08, -3.73, not settled (its ten-cycle mean wandered between -18.6 and -32.8 over 4 us), -7.88, -37.76, -18.27, -5.43; ff +15.18, +5.28, +15.13, +5.06, +15.42, +3.61, +11.59. The worst at ss comes with vi at 0.42 V, where the integral pump's zero-charge point moves (pump_static_phase_vi). A settling run's static phase also moves by about 2.5 ps with the integration step (Design failures, Settling run's static phase against the time step).

The loop rows come from two runs of ten reference cycles on the analog top, spice/txclock.spice, with only the bench's sources and loads outside it. A probe restarts from the top's held power-up with the PFD held, runs until the ring has settled with four feedback periods after it (105 ns, or 32 ns more from its own end state), writes its end state and runs on 40 ns past it. The late and early runs go on from that state, so the divider and the ring are where the probe left them, keep the probe's vi, run their reference at the probe's feedback period so that the loop is released in frequency lock, and release the PFD with the reference 15 ps late in one run and 15 ps early in the other. Each run's rows count only if its last feedback edge before the release lies within 2 ps of the probe's own edge there and the runs' first common error within 5 ps of the settled phase. lock_correction is half the difference of the two error sequences, so drift and offsets cancel. static_phase is the worst over N = 26 to 32 of the settling runs' last ten cycles, in which the PFD, both pumps, the filter, the V-to-I converter and the bias are transistors and the ring and dividers are replaced by an oscillator model fitted to the transistor ring at that corner; the top's common part is printed only. In the settling runs fb comes from the fitted oscillator through two kit inverters and not from the counters, and the analog top has read the static phase up to about 18 ps more negative than the settling run (-18.44 against -0.07 ps at ss, loop bench at commit 8395428; Design failures, Static phase from the top), so the settling runs do not show the row met on the analog top at any corner. model_agreement is the worst of the features (largest difference, first crossing or half return, undershoot, settled value) of the model against the settling run's 1 ns phase step and +0.1% frequency step, and of the model's half difference against the top's. The bandwidth, phase margin and lock time rows come from the loop model fitted at each corner, the lock time with the RTL in Icarus through cocotb. Random jitter is an estimate at N = 31, far over the 6 ps limit, with the V-to-I converter and its bias source as the main contributors (datasheet, Random jitter).

The bias block has a 100 uA window ladder and a start-up kick clamped at two Vgs. vwin's low comparator has a pmos input pair, cml2cmos shifts its level to one Vbe above vss through a replica leg, each pump's reference has a start-up device, and the corrector's comparator clock is gated by enable in the top.

Every bench deck with the ring, a CML latch or the bias block starts from a held power-up: a 3 ns supply ramp under uic and gear at a 0.1 ns step with the ring held still by a floating 0.3 V source across o2p and o2n, run to 100 ns, then restarted from its own state, held as before, at a 1 ns step and written out with wrnodev at 1 us, then a restart without uic from those values, which checks its bias nodes and its own settling before its first figure (txclock/ngspice.py). No bench asks ngspice for an operating point from a cold guess, and the shunted and held starts, aid lists and start kicks are gone. Every row not met and every part not built is listed in `signoff/pending` with its reason.

The power-up bench (`make powerup CORNER=ss`, outside CI) runs the analog top from zero supplies with the IP disabled for 21 reference cycles and then out to the end of the bias wait, with nothing held. Its results for commit 6b58e6e at tt and ss, and at ff to 337 ns, are in the document Power-up of the analog top; it has not been run whole since the ring's clamp, node caps and tap route and the converter's reference copy changed. A run of this tree at tt stopped at 287 ns read the off band switches at 2.155 V gate to drain, against 1.674 V at 6b58e6e (Design failures, Band switches' power-up stress with the re-centred ring; powerup_band_switch_lv).

## Wall time

`.ci/run` on a clean clone of commit 5e1ce6f with an empty HOME took 90.3 minutes on the 8 cores of this machine: `make test` under a minute, the spec check 76.7 minutes (4601 s) and the faults check 13.1 (784 s), with 677.2 minutes of user CPU time; it ended SIGNOFF OPEN, with all three planted faults caught. That is over the 60 minutes kept to and the 30 aimed at (bench_wall_time in `signoff/pending`). The run of 4c2f8fb on an earlier machine took 66.9 minutes and 506.6 minutes of CPU; on this one the benches whose circuits and decks did not change since then (osc, model, pump, codes) took 12 to 36% more ngspice CPU, and the dcc bench runs seven more samples at ss and the trim's tracking codes. Every bench run started at once and waited for one of the eight run slots, the loop bench's first, the model bench's next and the others' last, so a bench's own length is set by the slots more than by its CPU. Each ngspice run writes its own CPU time beside its log, and from those:

| Bench | Corners and samples | ngspice CPU (min) | Last run ended (min into the check) |
|---|---|---|---|
| model | tt, ss, ff | 66.5 | 47.9 |
| codes | tt, ss, ff | 14.5 | 73.7 |
| loop | tt, ss, ff | 337.9 | 68.6 |
| osc | tt, ss, ff; ss with vcc 2.625 V, ff with vcc 2.375 V, ff at 125 C with vcc 2.375 V | 51.7 | 75.2 |
| pump | tt, ss, ff, 5 samples each | 27.3 | 74.9 |
| dcc | tt and ff, 5 samples each; ss, 12 samples | 78.9 | 76.7 |
| faults: band_bits_reversed (osc) | tt, ss, ff | 24.0 | 12.1 |
| faults: ripple_capacitor_large (model) | tt, ss, ff | 63.6 | 12.6 |
| logic, bias | once, tt | under 1 | under 1 |

The spec check's 577 minutes of ngspice CPU on eight cores take at least 72 minutes, so it is the CPU and not the chain of runs that sets its length. The loop bench's stages at tt, from its own log in the run of 4c2f8fb: ring runs for the bands and fits 11.2 minutes, the probe with its tail 14.9 minutes from there, the settling run at N = 31 in parallel with it, and the late and early runs 12.5 and 11.0 minutes side by side. The osc bench runs six configurations since the range rows at the supply crossings came in. The runs on the top integrate at a largest step of 4 ps, not 5 ps (Design failures, Probe wander at a 5 ps step); the other savings since f6bf085 stand: the settling runs' power-up holds vi and vp at their presets, a run has settled once the mean of its last ten cycles stops moving, the other N run at a 100 ps step, the model fit's three ring runs are one, and the loop bench's fit runs read three vi settings in place of five (Design failures, CPU time of a sign-off run and the notes after it).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file for each leaf block, and `txclock.spice`, the analog top |
| rtl/ | the logic in SystemVerilog, top module `txclock_logic` |
| benches/ | the sign-off benches: `osc.sp`, `loop.py`, `model.py`, `pump.py`, `dcc.py`, `logic.py` with its cocotb cases in `logic/`, and `codes.py` |
| benches/blocks/ | block testbenches, run with `signoff sim signoff/txclock.toml NAME --corner tt` |
| txclock/ | Python: the loop model and its fit, the jitter estimate, the co-simulation of the logic, measurements, the ngspice runner, sizing tables and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossing runs and plots |
| tests/ | pytest cases, with their inputs in tests/cases and the planted faults in tests/faults |

## Make targets

| Target | What it does |
|---|---|
| `make setup` | Python environment in `.venv` |
| `make test` | pytest |
| `make loop CORNER=tt N=31` | loop bench at one corner: settling runs at every N from 26 to 32 (static phase), the model comparison at N, and the probe and the late and early runs on the analog top at N |
| `make loop-long CORNER=ss N=29` | the analog top from the settling run's state at N for 48 reference cycles, outside CI |
| `make powerup CORNER=ss` | the analog top from zero supplies to the end of the bias wait, outside CI (about 85 minutes at ss) |
| `make osc CORNER=tt` | oscillator bench at one corner |
| `make logic` | the logic's reset test and cocotb bench in Icarus |
| `make pump CORNER=tt` | pump bench at one corner, nominal devices |
| `make dcc CORNER=tt` | corrector bench at one corner, five mismatch samples |
| `make model CORNER=tt` | model bench at one corner: bandwidth, phase margin, lock time and the random-jitter estimate |
| `make noise-plot CORNER=ss` | phase noise by source into doc/img, from the last model run at that corner |
| `make loop-parameters` | the fitted tt parameters of the loop model into tests/cases/loop_tt.json, for the logic bench |
| `make tables` | gm/ID and fT tables of sg13_lv, sg13_hv and npn13G2 from ngspice sweeps, in build/tables |
| `make plots` | tuning curves and lock transients into doc/img, from the last osc and loop runs |
| `make signoff` | `signoff run` on every configuration |

## Continuous integration

`.ci/run` installs what it needs, runs `make test`, prints `signoff/pending` and runs `signoff run -j 48` on every configuration in signoff/. Every bench run of the spec check starts at once, and the benches' ngspice runs share eight run slots (`NGSPICE_SLOTS`, one for each core), in which the loop bench's runs go first and the model bench's next (txclock/ngspice.py, run_slot).
