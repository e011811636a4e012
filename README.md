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
                  clk_ref ──────►  logic (rtl/)  ◄──cmp── dcc (buffer, DAC, averager, comparator) ──► outbuf ──► outp, outn
```

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 7904ed4, from the schematic in ngspice with the PDK's models, junction areas from the PDK's pre-layout estimate and estimated wire loads, unless its cell names another run. Nothing is extracted yet. Limits are the specification's. For rows with mismatch the cells give the spread over the five fixed-seed samples. The osc bench measures each point after the ring and its bias have settled.

| Row | Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, band 0 at vi = 0.35 V (GHz) | at most 3.25 | 2.566 | 2.093 | 3.166 | osc bench, schematic |
| range_high | highest frequency, band 7 at vi = 0.80 V (GHz) | at least 4.0 | 5.214 | 4.108 | 6.456 | osc bench, schematic |
| band_overlap | smallest overlap of neighbouring bands (%) | at least 20 | 73.4 | 59.3 | 79.1 | osc bench, schematic |
| supply_pushing | mid-band frequency change with vcc, band 3 (%/V) | at most 1.75 (own row) | 25.9 | 22.3 | 29.3 | osc bench, schematic |
| duty_trimmed | duty after trim, outp and outn, 5 samples (%) | 49 to 51 | 49.39 to 50.62 | 49.06 to 50.94 | 49.45 to 50.55 | dcc bench, schematic, mismatch |
| duty_untrimmed | duty before trim, 5 samples (%) | reported | 47.20 to 52.80 | 46.22 to 53.78 | 47.58 to 52.42 | dcc bench, schematic, mismatch |
| ref_spur | reference spur, 5 samples (dBc) | at most -35 | -62.2 to -58.8 | -64.3 to -60.5 | -60.4 to -56.8 | pump bench, schematic, mismatch |
| bandwidth | closed-loop bandwidth, N = 26 to 32 (MHz) | 2 to 4 | 2.87 to 2.97 | 2.43 to 2.57 | 3.05 to 3.13 | model bench, model fitted to the schematic |
| phase_margin | phase margin, N = 26 to 32 (deg) | at least 55 | 58.3 | 58.9 | 57.3 | model bench, model fitted to the schematic |
| lock_time | lock flag after reset, N = 26 to 32 (us) | at most 10 | 8.41 | 8.41 | 8.41 | model bench, model with the RTL in Icarus |
| lock_typical, lock_corners | largest phase error, last ten cycles (ps) | at most 50 | 15.2 | no figure (probe) | no figure (ring fit) | loop bench, run on transistors alone |
| lock_count | ring cycles over ten feedback periods, less 10 N | 0 | 0 | no figure (probe) | no figure (ring fit) | loop bench, run on transistors alone |
| lock_correction | share of the start error removed (%) | at least 25 | 171 | no figure (probe) | no figure (ring fit) | loop bench, run on transistors alone |
| static_phase | static phase error at the PFD (ps) | at most 25 | 1.08 | no figure (probe) | no figure (ring fit) | loop bench, settling run (ring and dividers fitted) |
| power | both supplies in lock (mW) | at most 35 at tt | 19.8 | no figure (probe) | no figure (ring fit) | loop bench, run on transistors alone |
| model_agreement | largest difference of model and settling run after a 1 ns step (% of the step) | at most 20 | no figure | no figure | no figure | the loop bench in CI does not print it |
| divider_codes | wrong feedback counts with the RTL codes, N = 26 to 32 | 0 (own row) | 0 | 0 | 0 | codes bench, schematic |
| logic_failures, logic_cases, reset_unknown | failed checks, cases, unknown outputs after reset | 0, at least 6, 0 | failures 0, cases 27, unknown_outputs 0 | | | logic bench, RTL in Icarus with the model fitted at tt |

At ss the dcc bench's ring deck starts every sample from a held start, in which every node begins at the operating points of reduced decks of the same corner and sample (Design failures, Duty-cycle corrector). The duty DAC's reach, the outbuf's duty at codes 0 and 63 printed by the same runs, is 40.8 to 45.1% and 57.0 to 60.3% at tt, 35.9 to 41.7% and 59.9 to 65.6% at ss, and 43.6 to 46.7% and 55.4 to 57.9% at ff, so it covers the untrimmed spread of every sample.

static_phase comes from the loop bench's settling run, in which the PFD, both pumps, the filter, the V-to-I converter and the bias are transistors and the ring and dividers are replaced by an oscillator model fitted to the transistor ring at that corner. The other loop rows come from ten reference cycles with every block on transistors, started in lock with the reference 15 ps off the settled phase. In the CI run of 7904ed4 the bench at ss found no operating point for its whole-loop probe with any aid, after its settling run gave 1.39 ps, and at ff its ring fit deck (band 1, vi 0.35 V) found none, so the ss and ff loop rows have no figure there and stay in `signoff/pending`. A held start, which the dcc bench now uses, found both: in `signoff sim` runs with it as a loop bench aid the ss bench gave 21.1 ps, count 0, 178% of correction, 1.39 ps of static phase and 16.3 mW (commit 5c83d57), and the ff ring fit started. The CI run of 603fb08, which found every operating point, gave 16.2 ps, 136% and 1.38 ps at ss and 77.3 ps, -438% and 1.64 ps at ff. In this form the run wires the blocks itself rather than instantiating spice/txclock.spice, and at ff the ring's start-up drift makes the error grow, so lock_corners and lock_correction miss there. The bandwidth, phase margin and lock time rows come from the loop model fitted at each corner, the lock time with the RTL in Icarus through cocotb. Random jitter is an estimate from simulated sensitivities and device noise (the noise bench, run outside CI): 39.8 ps rms at tt and 44.3 ps at ss, far over the 6 ps limit, with the V-to-I converter and its bias source as the main contributors (datasheet, Random jitter).

The repaired loop bench, benches/loop_top.py (`make loop-top CORNER=tt`), runs outside CI. It instantiates spice/txclock.spice with only the bench's sources and loads outside, holds the PFD until the ring has settled, and releases it with the reference 15 ps late in one run and 15 ps early in the other. lock_correction is then half the difference of the two error sequences, and model_agreement compares the loop model fitted at the same corner with the settling run's response to a 1 ns phase step. It takes 57 to 86 minutes a corner, which would take CI past its 120 minutes, and at ss its probe run finds no operating point with any of its aids (NaN in the bias block's bandgap transistor at the initial timepoint). Its figures, from `signoff sim` runs of commit f2ed661 on the schematic, are below.

| Row | tt | ss | ff |
|---|---|---|---|
| lock_typical, lock_corners (ps) | 15.4 | no operating point | 16.2 |
| lock_count | ring cycles over ten feedback periods, less 10 N | 0 | 0 | no figure (probe) | no figure (ring fit) | loop bench, run on transistors alone |
| lock_correction (%) | 65.3 | no operating point | 71.8 |
| static_phase (ps) | 1.07 | 1.38 (settling run, before the probe stopped) | 1.64 |
| power (mW) | 19.8 | no operating point | 23.9 |
| model_agreement (%) | 2.79 | no figure | 4.59 |

A repaired ring (its clamp set by its own current and a re-centred span), a 100 uA window ladder in the bias, a pmos-input low comparator in vwin and a level converter referenced to a Vbe were built and run each on its own. Merged, they left the osc deck at ss and the whole top at tt without an operating point, so this tree keeps the first loop's versions of those parts. Commit 27f0a0f holds them all merged, and doc/failures.rst keeps their notes under Work not in this tree. Every row not met and every part not built is listed in `signoff/pending` with its reason. Commit 4411efb enlarges the corrector's limiting-stage loads and repairs the dcc bench. The loads sit behind the corrector's input pair, so the ring's load is the same. The one-transient osc bench, built with the repaired ring, now runs on this tree's ring with settled windows, and it adds the supply_pushing row.

## Wall time

The whole of `.ci/run` on a clean clone of commit 7904ed4 with an empty HOME took 99.2 minutes (5952 s) on the 8 cores: the spec check 74.0 minutes and the faults check 24.4. Two `signoff sim` runs of the loop bench shared the machine for most of it, so it ran slower than on an idle machine, and it is over the 75 minutes aimed at (bench_wall_time in `signoff/pending`). The loop bench at tt sets the spec check's length: it started 24 minutes in, once cores were free, and took 50 minutes.

Wall time of each bench in minutes in that run, from the start of each run to its last output, with the other runs sharing the cores (the loop bench also runs two ngspice of its own).

| Bench | tt | ss | ff |
|---|---|---|---|
| codes | 15.9 | 15.7 | 16.9 |
| dcc | 4.7 to 7.6 a sample | 6.5 to 7.9 a sample | 5.9 to 6.5 a sample |
| logic | 1.0 |  |  |
| loop (first bench) | 50.1 | 32.4, stopped without an operating point | 16.3, stopped without an operating point |
| model | 17.2 | 17.6 | 21.0 |
| osc | 19.0 | 17.2 | 24.4 |
| pump | 3.1 to 4.2 a sample | 3.1 to 3.4 a sample | 4.0 to 6.0 a sample |
| loop_top (repaired bench, `signoff sim` of f2ed661, outside CI) | 57.3 | 17.4, stopped without an operating point | 85.8 |
| noise (outside CI, `make noise`) | 8.7 | 9.4 | stopped at 20 with no operating point |

The loop_top and noise rows come from `signoff sim` and `make noise` runs on a shared machine, not from CI.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file for each leaf block, and `txclock.spice`, the analog top |
| rtl/ | the logic in SystemVerilog, top module `txclock_logic` |
| benches/ | the sign-off benches: `osc.sp`, `loop.py`, `model.py`, `pump.py`, `dcc.py`, `logic.py` with its cocotb cases in `logic/`, `codes.py`, and the noise bench in `noise/` |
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
| `make loop CORNER=tt` | loop bench at one corner |
| `make loop-top CORNER=tt` | repaired loop bench on the analog top at one corner, outside CI |
| `make osc CORNER=tt` | oscillator bench at one corner |
| `make logic` | the logic's reset test and cocotb bench in Icarus |
| `make pump CORNER=tt` | pump bench at one corner, nominal devices |
| `make dcc CORNER=tt` | corrector bench at one corner, five mismatch samples |
| `make noise CORNER=tt` | the random-jitter estimate at one corner (about 9 minutes) |
| `make noise-plot CORNER=ss` | phase noise by source into doc/img, from the last noise run |
| `make loop-parameters` | the fitted tt parameters of the loop model into tests/cases/loop_tt.json, for the logic bench |
| `make tables` | gm/ID and fT tables of sg13_lv, sg13_hv and npn13G2 from ngspice sweeps, in build/tables |
| `make plots` | tuning curves and lock transients into doc/img, from the last osc and loop runs |
| `make signoff` | `signoff run` on every configuration |

## Continuous integration

`.ci/run` installs what it needs, runs `make test`, prints `signoff/pending` and runs `signoff run -j 9` on every configuration in signoff/. Nine cores let each of the three planted faults rerun its row at the three corners side by side.
