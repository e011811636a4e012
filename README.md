# iba-txclock

iba-txclock is the transmit clock of a forwarded-clock die-to-die link on IHP SG13G2. It multiplies a 125 MHz reference by N = 26 to 32 and delivers a differential 3.25 to 4.0 GHz CML clock to the half-rate 8 Gb/s serializer. It is an integer-N charge-pump PLL with two paths: an integral pump into a cap_cmim capacitor and a proportional pump into an rppd resistor. Its pumps are current-steering cells with partial positive feedback and current reuse, after E. Juárez-Hernández and A. Díaz-Sánchez, "Analysis and Design of Partial Positive Feedback Charge-Pump Circuits for PLL Applications", Sections 3 and 4. A three-stage differential HBT ring with 3-bit switched cap_cmim bands is tuned through its tail current.

Set up a fresh machine and run the whole loop at the typical corner, with its figures printed:

    make loop

Run the tests:

    make test

Both commands build the Python environment in `.venv` first. They need the `signoff` command, ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`, which come with the machine. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

```
 ref_in ──► refbuf ──ref──► pfd ──up,upb,dn,dnb──► pump P ──vp──┐
 (50 ohm,            │       ▲ (hold)           └► pump I ──vi──┤ loopfilter (C1; R, C2 to vcm; hold)
  100 ps edges)      │       │ fb                               ▼
                     │    counters ◄──clk── cml2cmos ◄── prescaler 4/5 ◄──o2── ring ◄──ictl── vtoi ◄── vi, vp
                     │     │    └──mc──────────────────────► (mc)              │ band<2:0>
                     │   fbdiv4 ──fb4──┐        vwin ◄── vi                     o1
                     ▼                 ▼         │ vi_low, vi_high              ▼
                  clk_ref ──────►  logic (not built yet)  ◄──cmp── dcc (buffer, DAC, averager, comparator) ──► outbuf ──► outp, outn
```

## Results

Every figure below comes from a schematic simulation in ngspice with the PDK's models, with junction areas from the PDK's pre-layout estimate and estimated wire loads. Nothing is extracted yet. The run that made each figure is named beside it. Limits are the specification's.

| Row | Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, band 0 at vi = 0.35 V (GHz) | at most 3.25 | 2.571 | 2.094 | 3.176 | osc bench, transistor ring with its loads |
| range_high | highest frequency, band 7 at vi = 0.80 V (GHz) | at least 4.0 | 5.205 | 4.091 | 6.470 | osc bench |
| band_overlap | smallest overlap of neighbouring bands (%) | at least 20 | 75.9 | 62.8 | 81.8 | osc bench |
| static_phase | static phase error at the PFD (ps) | at most 25 | 1.07 | 1.38 | 1.64 | loop bench, settling run (ring and dividers fitted, the rest transistors) |
| lock_typical | largest phase error, last ten cycles (ps) | at most 50 | 15.2 | | | loop bench, run on transistors alone |
| lock_corners | largest phase error, last ten cycles (ps) | at most 50 | 15.2 | 16.2 | 77.3, missed | loop bench, run on transistors alone |
| lock_count | ring cycles over ten feedback periods, less 10 N | 0 | 0 | 0 | 0 | loop bench, run on transistors alone |
| lock_correction | share of the start error removed (%) | at least 25 | 171 | 136 | -438, missed | loop bench, run on transistors alone |
| power | both supplies in lock (mW) | at most 35 | 19.8 | 16.3 (not judged) | 23.8 (not judged) | loop bench, run on transistors alone |

Each figure comes from the schematic on transistors, except static_phase, whose settling run replaces the ring and dividers with an oscillator model fitted to the transistor ring at that corner. All are from the `signoff run` of `.ci/run` on a clean clone of commit 2943e5a. Later commits changed only comments, documents and the loop bench's internal layout of its operating-point aids. Every other row of the specification (jitter, bandwidth, phase margin, lock time, reference spur, trimmed duty, the model's agreement, the logic and its flow) is not measured yet and is listed in `signoff/pending`, as are the ff misses above.

The whole loop on transistors takes about 4.7 s of CPU time per ns of circuit time (the 92.6 ns run on transistors alone took 7.2 min at tt in `signoff sim signoff/txclock.toml loop --corner tt`). Settling for 2.6 us on transistors would therefore take over three hours a corner, far over the 30 minutes allowed, so the loop bench uses the two-run form. The settling run keeps the reference buffer, PFD, both pumps, the loop filter, vwin, the V-to-I converter and the bias on transistors, with the ring and dividers replaced by a model fitted at the same corner on the transistor ring (frequency against tail current, from seven free-running runs). It starts from a preset vi with a 1 ns phase error and runs until a fitted exponential leaves under 1 ps of tail. The second run has every block on transistors, starts from the settled vi and vp with the reference 15 ps off the settled phase, and runs ten reference cycles. Its vi is first preset on the ring with its loads to within 0.01% of the target, then trimmed on the whole loop with the PFD held, from the period between two feedback edges, to within 30 ppm. In the CI run at tt, with the three corners sharing the machine, the settling run took 6.7 minutes and the two probe runs and the run on transistors 13.3 minutes, on one core each.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file for each leaf block, and `txclock.spice`, the analog top |
| benches/ | the sign-off benches (`osc.sp`, `loop.py`) and the fitted oscillator of the settling run |
| benches/blocks/ | block testbenches, run with `signoff sim signoff/txclock.toml NAME --corner tt` |
| txclock/ | Python: measurements, the ngspice runner, sizing tables and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest cases, with their inputs in tests/cases |

## Make targets

| Target | What it does |
|---|---|
| `make setup` | Python environment in `.venv` |
| `make test` | pytest |
| `make tables` | gm/ID and fT tables of sg13_lv, sg13_hv and npn13G2 from ngspice sweeps, in build/tables |
| `make loop CORNER=tt` | loop bench at one corner |
| `make osc CORNER=tt` | oscillator bench at one corner |
| `make plots` | tuning curves and lock transient into doc/img, from the last osc and loop runs |
| `make signoff` | `signoff run` on every configuration |

## Continuous integration

`.ci/run` installs what it needs, runs `make test`, prints `signoff/pending` and runs `signoff run` on every configuration in signoff/. Its wall time on an 8-core machine was 50 minutes (loop bench about 30 minutes with the three corners side by side, then the planted fault 17 minutes), over the 30 minutes that CI aims at.
