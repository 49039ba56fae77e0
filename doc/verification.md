# Verification outside CI

CI runs every row of the locked limits at four corners (tt, ss_cold, ff_hot and ff_hot_low) with a 30-sample mismatch run. Three runs are too long for it and are make targets, and the sequencer's gate-level wake-up is a bench that no row reads. `make crossings` runs each block's shortest bench and the channel's pulse bench once at the five crossings of process, supply, temperature and passives that the CI corners leave out. `make mismatch` runs 50 fixed-seed mismatch samples of linearity at ss_cold and ff_hot_low and of the code-31 gain at tt. `make sweeps` runs the real-number model at the four CI corners for the records that the specification leaves to it.

Every figure on this page outside the sections on finger-merged extractions and on the sequencer in the transistor runs is from ngspice with the VGA op-amp as its extracted layout (Magic, capacitance only, from `layout/vga_amp.tcl`) and the other leaf cells as their xschem schematics with the hand-written levels and their estimated wire loads; signoff labels such runs "schematic". The runs were made on the repaired VGA (compensated divider, 480/0.75 input pair, 300 um series enable pfet). The crossings were rerun on the finger-merged vga_amp before the wake-up clamp was reworked; the mismatch and sweeps records are older still, and none of them has the drawn integrator. The section on finger-merged extractions has vga_amp, int_amp and int_fb extracted.

## How the runs are built

Each target is one `signoff sim` on its own configuration in `verify/`, outside `signoff/` because CI runs every configuration there. Neither includes the locked limits: an included file cannot be narrowed, so it would bring its four corners and every locked row along. The crossings configuration lists its five corners and its rows, and the mismatch configuration copies the tt, ss_cold and ff_hot_low corners from the locked file (`make test` checks that the copies and the bench entries still match). We use `signoff sim` rather than `signoff run` because `run` would fail its lock check on a configuration that does not include the locked limits, and because `sim --samples N` can shorten the mismatch run. `sim` judges every row with a limit and prints every figure that the benches print. Its exit status is non-zero when a row is missed, and the make target passes that status on.

Rows with a limit are judged. Rows marked stretch with no limit are only recorded, and signoff prints them as "measured". signoff writes every row's value at every corner or sample to `spec/values.csv`. The script `verify/crossings.tcl` lays those values out as a table by corner, and `verify/mismatch.tcl` gives the count, mean, sigma and worst sample of each figure, and whether every sample meets its limit. Sigma is the sample standard deviation (with n - 1). The worst sample is the one with the least margin to its limit, or for a baseline the one farthest from the rest level of 0.139 VDDA (0.25 V at 1.8 V, 0.2375 V at 1.71 V).

| Command | Output |
|---|---|
| `make crossings` | build/verify/crossings.log (signoff's figures and row verdicts), build/verify/crossings.md (values by corner) |
| `make mismatch` | build/verify/mismatch.log, build/verify/mismatch.txt (statistics) |
| `make mismatch SAMPLES=3` | the same on the first three of the fifty seeds |

`VERIFY_JOBS` (default 2) sets how many simulations run at once.

## Finger-merged extractions

Magic extracts one MOSFET a finger, and ngspice's time grows with the devices. Every row therefore simulates each drawn cell as its finger-merged extraction: `make layout` has signoff extract the cell one MOSFET a finger (build/extracted/CELL.spice) and `layout/merge.tcl` joins the fingers of each device into one line, w, ad, as, pd and ps summed, nf the count of fingers, the capacitors and resistors untouched (build/merged/CELL.spice). vga_amp's 223 fingers become 62 MOSFETs, int_amp's 401 become 17 and int_fb's 7 stay 7. signoff's pex check compares the merged netlist with the schematic and with Magic's capacitance, and passes for all three (`signoff run signoff/CELL.toml`).

`make fingers` runs every bench that a row reads from the analog cells once on each netlist at one corner, with `-D extraction=extracted` for the per-finger one, the two side by side, each its benches one after another on one core (`verify/fingers.tcl`). The run below is of commit b30577b at tt, with vga_amp, int_amp and int_fb drawn and extracted and vga_fb and bias as schematics; on that commit int_amp's two large capacitors were still single MIMs of 33.2 and 31.6 um, drawn as two units each since. The machine ran two other simulations beside it.

| Bench | Row | Per-finger | Merged | Difference |
|---|---|---|---|---|
| gain | gain_code31 (mV/fC) | 2.9735 | 2.97347 | -0.001% |
| noise | noise (mV) | 0.871052 | 0.872182 | +0.130% |
| pdcurrent | powerdown_current (uA) | 0.00571364 | 0.00515482 | -9.780% |
| linearity | nonlinearity (%) | 0.0210652 | 0.0210788 | +0.065% |
| wakeup | wakeup (%) | 0.0223679 | 0.0226395 | +1.214% |
| stability | stability (deg) | 61.7273 | 61.7282 | +0.001% |
| pulse | gain_error (%) | 2.42813 | 2.42901 | +0.036% |
| pulse | risetime (ns) | 20.9568 | 20.9663 | +0.045% |
| pulse | overshoot (%) | 0 | 0 | 0 |
| pulse | risetime_ratio | 1.20048 | 1.20036 | -0.010% |
| model | model_agreement (%) | 0.154805 | 0.154835 | +0.019% |
| model | model_gain_code31 (mV/fC) | 2.97462 | 2.9746 | -0.001% |
| power | active_power (mW) | 3.47038 | 3.47038 | 0.000% |
| power | power_sequencer_count (us) | 2.23092 | 2.23091 | -0.000% |

| Bench | Per-finger, s | Merged, s |
|---|---|---|
| gain | 45 | 23 |
| noise | 132 | 24 |
| pdcurrent | 59 | 29 |
| linearity | 151 | 60 |
| wakeup | 280 | 98 |
| stability | 226 | 133 |
| pulse | 514 | 88 |
| model | 173 | 53 |
| power | 651 | 441 |

Every row agrees within 0.13% but two whose figures are small beside their limits. The power-down current at tt is 5.7 nA against 5.2 nA of junction leakage; its row is judged at ff_hot, where a run of the same commit gives 0.347887 uA per finger and 0.347248 uA merged (-0.18%; `verify/fingers.tcl run` on pdcurrent at ff_hot, as `make fingers FINGERS_CORNER=ff_hot FINGERS_BENCHES=pdcurrent` runs it; 36 s against 15 s). The wake-up error differs by 0.0003 points of its 1% limit. The pulse bench, whose 35 transients carry the 401 fingers of the integrator's op-amp, runs 5.8 times faster merged.

## Crossings

| Corner | Process | VDDA | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.71 V | -20 C | high (the slowest load) |
| ss_hot_high | ss | 1.71 V | 85 C | high |
| ff_cold_low | ff | 1.89 V | -20 C | low |
| tt_low | tt | 1.8 V | 27 C | low |
| tt_high | tt | 1.8 V | 27 C | high |

The judged figures are the specification's risetime and overshoot limits on the pulse bench, the 50 deg phase-margin limit on every loop that the block benches break, the 60 dB open-loop gain that vga_amp must keep at both ends of the swing, the 40 ohm bound on the impedance of VBASE_VGA up to 20 MHz, and the bias settling time. 88 clocks of 40 MHz are 2.2 us, and the biases must leave 30% of that count to spare, so they must settle within 1.54 us of enable. The 0.4 pC pulses at codes 8, 12 and 20 and the risetime ratio are printed against their limits but gate nothing.

The run below took 532 s for 20 simulations, two at a time, while other simulations shared the machine (`make crossings VERIFY_JOBS=2`, pulse, int_block, vga_block and bias_block at each crossing, vga_amp as its finger-merged extraction, the other cells as schematics). It replaces a run whose open-loop figures were wrong (design review, finding 22): the block bench took the VGA's open-loop gain from the current injection alone, and read 88.6 to 109.3 dB.

| Bench | Figure | Limit | ss_cold_high | ss_hot_high | ff_cold_low | tt_low | tt_high | Met |
|---|---|---|---|---|---|---|---|---|
| pulse | risetime, 0.2 pC, worst code (ns) | at most 40 | 22.03 | 24.86 | 17.98 | 19.43 | 23.05 | yes |
| pulse | overshoot, 0.2 pC, worst code (%) | at most 5 | 0 | 0 | 0 | 0 | 0 | yes |
| pulse | risetime ratio over codes (stretch) | at most 1.3 | 1.195 | 1.212 | 1.182 | 1.188 | 1.198 | yes |
| pulse | risetime, 0.4 pC, codes 8, 12, 20 (ns) | 40, printed only | 21.19 | 23.54 | 17.43 | 18.73 | 22.00 | yes |
| pulse | overshoot, 0.4 pC, codes 8, 12, 20 (%) | 5, printed only | 0 | 0 | 0 | 0 | 0 | yes |
| int_block | integrator loop margin (deg) | at least 50 | 76.02 | 75.08 | 74.50 | 74.03 | 76.11 | yes |
| int_block | integrator margin in reset (deg) | at least 50 | 74.52 | 73.24 | 71.96 | 71.21 | 74.41 | yes |
| vga_block | VGA margin, least of codes 0, 16, 31 at 0.25, 0.9 and 1.3 V (deg) | at least 50 | 89.85 | 86.77 | 78.72 | 78.32 | 87.62 | yes |
| vga_block | open-loop gain, OUT at 0.15 V (dB) | at least 60 | 88.76 | 77.31 | 84.85 | 82.82 | 81.77 | yes |
| vga_block | open-loop gain, OUT at VDDA - 0.08 V (dB) | at least 60 | 68.86 | 61.26 | 66.25 | 65.17 | 65.06 | yes |
| bias_block | VBASE_VGA impedance, 10 Hz to 20 MHz (ohm) | at most 40 | 26.74 | 35.97 | 31.23 | 38.00 | 29.81 | yes |
| bias_block | VBASE_VGA buffer margin (deg) | at least 50 | 57.07 | 63.15 | 59.89 | 62.73 | 59.94 | yes |
| bias_block | bias settling from enable (us) | at most 1.54 | 0.978 | 1.068 | 0.710 | 0.702 | 0.988 | yes |

Every judged figure is met at every crossing. The VGA's least margin is at code 31 with OUT at rest in every corner. The closest to its limits are the VGA's open-loop gain at the top of the swing at ss_hot_high, 61.26 dB against 60, and the impedance of VBASE_VGA at tt_low, 38.0 ohm against 40. The block bench now sets the input from a gain of 6 and corrects it three times by the level that OUT reached, so OUT sits at 0.15 V and at VDDA - 0.08 V (1.630, 1.630, 1.810, 1.720 and 1.720 V at the top), and takes the loop gain from both injections, combined as its loop section does, over the feedback factor of 1/6. These figures agree with the op-amp's own bench: at tt the vga_amp bench gives 82.53 and 65.24 dB with OUT at 0.15 V and VDDA - 0.08 V, the block bench 82.36 and 65.15 dB. The run before this one set the input for a gain of exactly 6, so OUT landed 0.026 to 0.038 V below VDDA, and its current injection alone read the open-loop gain 30 to 45 dB high; it was not conservative, and the 60 dB budget was not checked at the crossings until this run.

Some recorded figures fall short of the plan's design targets, which are no limits:

| Bench | Figure | Target | ss_cold_high | ss_hot_high | ff_cold_low | tt_low | tt_high |
|---|---|---|---|---|---|---|---|
| int_block | input noise density at 1 MHz (nV/rtHz) | 4 at tt | 3.93 | 5.03 | 4.21 | 4.56 | 4.51 |
| int_block | int_amp supply current (uA) | 600 at tt | 773 | 777 | 773 | 775 | 775 |
| bias_block | VBASE_VGA buffer margin (deg) | 60 | 57.07 | 63.15 | 59.89 | 62.73 | 59.94 |
| vga_block | slew rate, full-scale step (V/us) | 100 | 96.4 | 105.2 | 108.7 | 107.8 | 109.6 |
| pulse | gain error, worst code (%) | 5% limit at tt only | 13.24 | 12.47 | 11.78 | 12.73 | 13.43 |

The gain error is large at every crossing because the MIM feedback capacitor moves by its corner spread (about 11.5%). The specification holds it to 5% at typical passives only, which CI runs. The code-31 charge gain row (2.4 to 3.6 mV/fC) is not part of these runs, since the gain bench is not among the shortest benches.

The other recorded figures are in build/verify/crossings.md. In brief, the integrator's decay is 0.63 us (ff_cold_low) to 1.61 us (ss_hot_high), its GBW 176 to 292 MHz and its VINT risetime 12.2 to 14.1 ns. The VGA alone rises in 13.9 to 23.9 ns at codes 0 and 31 with at most 0.02% overshoot, idles at 0.671 to 0.727 mA, gives 236 to 307 uV of output noise at code 31 and draws less than 0.001 uA in power-down. The bias block draws 416 to 430 uA and at most 4.3 nA in power-down (ss_hot_high). VBASE_INT is 0.2375 V at 1.71 V and 0.2626 V at 1.89 V, which is 0.139 VDDA as planned, so the pulse baseline follows it (0.2373 to 0.2634 V).

## Mismatch

`make mismatch VERIFY_JOBS=4` (50 fixed-seed samples, the repaired VGA with its extracted layout) took 2752 s, four simulations at a time, while a clean-clone CI run shared the machine. Sigma is the sample standard deviation.

| Run | Corner | Figure | Limit | Count | Mean | Sigma | Worst sample | Met |
|---|---|---|---|---|---|---|---|---|
| linearity | ss_cold | nonlinearity (% FS) | at most 0.5 | 50 | 0.0310 | 0.0035 | 36: 0.0429 | yes |
| linearity | ff_hot_low | nonlinearity (% FS) | at most 0.5 | 50 | 0.1036 | 0.0207 | 36: 0.1566 | yes |
| linearity | ss_cold | output baseline (V) | budget 20 mV 3-sigma about 0.2375 | 50 | 0.2358 | 0.0088 | 6: 0.2126 | no: 26.4 mV 3-sigma |
| linearity | ff_hot_low | output baseline (V) | budget 20 mV 3-sigma about 0.2375 | 50 | 0.2358 | 0.0091 | 6: 0.2113 | no: 27.3 mV 3-sigma |
| gain | tt | charge gain, code 31 (mV/fC) | 2.4 to 3.6 | 50 | 2.9752 | 0.0032 | 31: 2.9672 | yes |
| gain | tt | output baseline (V) | budget 20 mV 3-sigma about 0.25 | 50 | 0.2484 | 0.0090 | 6: 0.2245 | no: 27.0 mV 3-sigma |

Every sample meets every limit of the specification. The full-scale peak reaches at most 1.602 V (ss_cold) and 1.597 V (ff_hot_low), 108 and 113 mV below VDDA. The baseline misses the plan's 20 mV 3-sigma budget by about a third, and that budget stands in `signoff/pending`. Summed from the offsets, the baseline at code 31 is OUT = VBASE_INT + G (Vos_int + Vos_vga) + (G - 1) Vos_buf with G = 6.2:
- the integrator's 800/1 lvt pair, from the kit's 10.89 mV um: 1.41 x 10.89 / sqrt(800) = 0.54 mV sigma, or 3.4 mV at OUT;
- the VGA, measured by the vga_amp bench with 30 samples at tt: 1.0 mV sigma (0.73 mV of it from the pair, 0.59 mV from the top mirror), or 6.2 mV at OUT;
- the VBASE_VGA buffer, 1.97 mV 3-sigma from its own 30 samples: 0.66 mV sigma, or 3.4 mV at OUT.

The sum is 7.8 mV sigma against the 8.8 to 9.1 mV measured. The rest comes from mismatch that the sum leaves out, such as the VBASE_INT divider and the mirrors. Before the repair the same baseline was spread by the 80/0.5 pair, and the worst of 30 samples at ff_hot_low reached 0.385% of nonlinearity (signoff run, schematic); the worst of 50 is now 0.157%.

The 30-sample row of CI, whose seeds are the first 30 of these, gave the same worst figures: 0.037% at ss_cold and 0.138% at ff_hot_low (`signoff run signoff/ansvelo.toml`).

A first trial with three samples had suggested that the baseline did not move with the seed. The three first seeds happen to sit within 0.1 mV of one another at ff_hot_low (0.2208 V). The 50 samples move from 0.211 to 0.251 V, so the loop does hold OUT; the trial had read too much into three draws.

## Sweeps with the model

The records that the specification leaves to the model come from `make sweeps`. The target first runs the model bench through signoff at the four CI corners, `signoff sim -j 2 --out build/verify/sweeps_params signoff/ansvelo.toml model --corner tt,ss_cold,ff_hot,ff_hot_low`, which fits the model's parameters to block simulations of the core at each corner (vga_amp as its extracted layout, the other cells as schematics) and compares the model with the transistors at code 16. It then runs the transistor benches that the sweeps compare against, `signoff sim -j 2 --out build/verify/sweeps_transistors signoff/ansvelo.toml overload noise_spectrum --corner tt`. Last, `verify/sweeps.tcl` runs the model in Icarus at each corner from that corner's parameter file, two corners at a time, with `verify/sweep_pulses.sv` as the top. Each pulse gets a window of its own that starts with 1 ns of EN_A low, which returns the model to its settled state, so one Icarus run holds all the charges of a code.

The target prints its report and writes it to build/verify/sweeps.md. It exits non-zero when a run fails (a signoff run, a missing parameter file, a failed Icarus run or an unreadable record). A figure beyond a limit is listed under the report's failures and does not fail the target.

The run below was made on 2026-12-23 and took 735 s on two cores while other simulations shared the machine (195 s for the model bench at four corners, 121 s for the transistors, 415 s for the model in Icarus). Every figure is marked model (the real-number model with its corner's parameters) or transistors (ngspice at tt, vga_amp extracted, the other cells schematic).

### Model bench

| Corner | Agreement with the transistors, 0.2 pC at code 16 (%) | Limit | Model's code-31 gain (mV/fC) |
|---|---|---|---|
| tt | 0.163 | at most 2.0 | 2.976 |
| ss_cold | 0.215 | at most 2.0 | 3.376 |
| ff_hot | 0.121 | at most 2.0 | 2.642 |
| ff_hot_low | 0.045 | at most 2.0 | 3.361 |

### Gain and nonlinearity at every code

At each code the model takes ten charges from 0.02 to 0.4 pC, spaced as the linearity bench spaces them, and 0.2 pC, with its noise off. The gain is the 0.2 pC amplitude over 200 fC, and the gain error compares it with the nominal 0.5 mV/fC times (2 + 4 code/31). The nonlinearity is the largest residual from the least-squares line in percent of the 0.4 pC amplitude. The specification states the 0.5% limit at code 31, and the other codes are set against the same figure as information. All figures are the model's.

| Code | Nominal (mV/fC) | Gain tt | Gain ss_cold | Gain ff_hot | Gain ff_hot_low | Gain error tt (%) | INL tt (% FS) | INL ss_cold | INL ff_hot | INL ff_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 0.983 | 1.120 | 0.871 | 1.121 | 1.71 | 0.0776 | 0.1031 | 0.0566 | 0.0783 |
| 1 | 1.065 | 1.042 | 1.188 | 0.924 | 1.189 | 2.09 | 0.0780 | 0.1046 | 0.0561 | 0.0776 |
| 2 | 1.129 | 1.110 | 1.264 | 0.985 | 1.265 | 1.67 | 0.0753 | 0.1017 | 0.0538 | 0.0752 |
| 3 | 1.194 | 1.170 | 1.332 | 1.038 | 1.333 | 1.99 | 0.0748 | 0.1025 | 0.0526 | 0.0746 |
| 4 | 1.258 | 1.242 | 1.413 | 1.102 | 1.413 | 1.30 | 0.0727 | 0.0984 | 0.0521 | 0.0734 |
| 5 | 1.323 | 1.300 | 1.480 | 1.153 | 1.480 | 1.70 | 0.0757 | 0.1020 | 0.0543 | 0.0766 |
| 6 | 1.387 | 1.369 | 1.557 | 1.215 | 1.556 | 1.33 | 0.0716 | 0.0980 | 0.0508 | 0.0725 |
| 7 | 1.452 | 1.427 | 1.624 | 1.266 | 1.623 | 1.69 | 0.0751 | 0.1026 | 0.0532 | 0.0758 |
| 8 | 1.516 | 1.501 | 1.706 | 1.333 | 1.705 | 0.97 | 0.0727 | 0.0967 | 0.0519 | 0.0735 |
| 9 | 1.581 | 1.562 | 1.775 | 1.387 | 1.774 | 1.19 | 0.0703 | 0.0974 | 0.0494 | 0.0717 |
| 10 | 1.645 | 1.629 | 1.851 | 1.446 | 1.849 | 0.98 | 0.0697 | 0.0955 | 0.0496 | 0.0714 |
| 11 | 1.710 | 1.687 | 1.918 | 1.497 | 1.916 | 1.31 | 0.0725 | 0.0993 | 0.0516 | 0.0743 |
| 12 | 1.774 | 1.759 | 1.998 | 1.562 | 1.995 | 0.86 | 0.0714 | 0.0955 | 0.0509 | 0.0734 |
| 13 | 1.839 | 1.817 | 2.065 | 1.613 | 2.062 | 1.17 | 0.0733 | 0.0990 | 0.0528 | 0.0756 |
| 14 | 1.903 | 1.884 | 2.141 | 1.672 | 2.136 | 1.02 | 0.0738 | 0.0991 | 0.0535 | 0.0762 |
| 15 | 1.968 | 1.946 | 2.210 | 1.728 | 2.206 | 1.13 | 0.0704 | 0.0965 | 0.0489 | 0.0728 |
| 16 | 2.032 | 2.022 | 2.294 | 1.795 | 2.288 | 0.51 | 0.0672 | 0.0922 | 0.0481 | 0.0699 |
| 17 | 2.097 | 2.080 | 2.361 | 1.846 | 2.354 | 0.80 | 0.0693 | 0.0952 | 0.0496 | 0.0722 |
| 18 | 2.161 | 2.147 | 2.437 | 1.905 | 2.429 | 0.67 | 0.0698 | 0.0952 | 0.0502 | 0.0727 |
| 19 | 2.226 | 2.205 | 2.503 | 1.956 | 2.495 | 0.94 | 0.0712 | 0.0966 | 0.0513 | 0.0750 |
| 20 | 2.290 | 2.276 | 2.583 | 2.020 | 2.575 | 0.61 | 0.0705 | 0.0950 | 0.0512 | 0.0737 |
| 21 | 2.355 | 2.334 | 2.650 | 2.071 | 2.641 | 0.88 | 0.0726 | 0.0978 | 0.0527 | 0.0760 |
| 22 | 2.419 | 2.401 | 2.725 | 2.130 | 2.715 | 0.78 | 0.0731 | 0.0980 | 0.0533 | 0.0765 |
| 23 | 2.484 | 2.465 | 2.797 | 2.189 | 2.786 | 0.76 | 0.0669 | 0.0943 | 0.0468 | 0.0709 |
| 24 | 2.548 | 2.540 | 2.880 | 2.257 | 2.868 | 0.34 | 0.0654 | 0.0895 | 0.0458 | 0.0691 |
| 25 | 2.613 | 2.598 | 2.946 | 2.307 | 2.935 | 0.58 | 0.0661 | 0.0919 | 0.0470 | 0.0700 |
| 26 | 2.677 | 2.665 | 3.022 | 2.367 | 3.009 | 0.48 | 0.0664 | 0.0918 | 0.0474 | 0.0702 |
| 27 | 2.742 | 2.722 | 3.088 | 2.417 | 3.075 | 0.71 | 0.0681 | 0.0941 | 0.0486 | 0.0721 |
| 28 | 2.806 | 2.794 | 3.168 | 2.481 | 3.154 | 0.44 | 0.0674 | 0.0910 | 0.0484 | 0.0713 |
| 29 | 2.871 | 2.852 | 3.235 | 2.532 | 3.220 | 0.67 | 0.0690 | 0.0932 | 0.0492 | 0.0732 |
| 30 | 2.935 | 2.919 | 3.310 | 2.591 | 3.295 | 0.57 | 0.0686 | 0.0932 | 0.0496 | 0.0727 |
| 31 | 3.000 | 2.976 | 3.376 | 2.642 | 3.361 | 0.79 | 0.0703 | 0.0954 | 0.0508 | 0.0746 |

| Figure | Limit | tt | ss_cold | ff_hot | ff_hot_low | Met |
|---|---|---|---|---|---|---|
| Nonlinearity at code 31 (% FS) | at most 0.5 | 0.0703 | 0.0954 | 0.0508 | 0.0746 | yes |
| Nonlinearity, worst code (% FS) | 0.5, information | 0.0780 (code 1) | 0.1046 (code 1) | 0.0566 (code 0) | 0.0783 (code 0) | yes |
| Charge gain at code 31 (mV/fC) | 2.4 to 3.6 | 2.976 | 3.376 | 2.642 | 3.361 | yes |
| Gain error, worst code (%) | at most 5 at tt | 2.09 (code 1) | | | | yes |
| Full-scale peak, 0.4 pC at code 31 (V) | below the rail | 1.444 | 1.593 | 1.321 | 1.586 | yes |

No code reaches a rail at 0.4 pC. The highest full-scale peak is 1.593 V at ss_cold, 110 mV below the VGA's rail of 1.703 V there. The model's nonlinearity is larger than the transistors' at three corners (the linearity bench gave 0.022%, 0.030%, 0.017% and 0.105% at code 31 in the last full signoff run, extracted vga_amp). It comes from the triode's DC curve, which the model now holds (see the overload records below). A larger charge puts more voltage across Cf, where the triode draws relatively less current, so less of the pulse decays before its peak and the amplitude bows upward. The transistors' smaller figure suggests that other parts of the channel, which the model does not hold, partly offset that bow. Both stay far within the limit.

### Output noise at code 31

The model's noise is its seeded first-order sequence (seed 1) at code 31, with no pulse, recorded every 2 ns for 393 us after 1 us of settling. The spectrum is an averaged periodogram of five half-overlapping Hann segments of 131 us (bins of 7.6 kHz), and each density in the table is the rms of the bins within half an octave of its frequency. The model's rms sums the bins from the first one above 10 kHz (15.3 kHz) to 50 MHz. The transistor density is the noise_spectrum bench's at tt, and its rms is taken over 10 kHz to 50 MHz.

| Frequency | Transistors tt (nV/rtHz) | Model tt | Model ss_cold | Model ff_hot | Model ff_hot_low |
|---|---|---|---|---|---|
| 20 kHz | 669.1 | 210.4 | 213.0 | 221.8 | 284.5 |
| 100 kHz | 592.8 | 157.3 | 159.2 | 165.8 | 212.7 |
| 1 MHz | 209.4 | 201.4 | 203.9 | 212.2 | 272.2 |
| 3 MHz | 173.2 | 199.0 | 201.6 | 209.1 | 268.7 |
| 10 MHz | 141.0 | 147.2 | 149.7 | 152.4 | 197.7 |
| 20 MHz | 112.1 | 96.7 | 98.6 | 99.0 | 129.3 |
| 50 MHz | 65.7 | 43.5 | 44.4 | 44.3 | 58.1 |
| rms, 10 kHz to 50 MHz (mV) | 0.836 | 0.789 | 0.803 | 0.819 | 1.061 |
| rms of the whole record (mV) | | 0.847 | 0.861 | 0.876 | 1.137 |

From 1 to 10 MHz the model follows the transistors within 15%. Below 1 MHz the transistors' density rises to 669 nV/rtHz at 20 kHz. Most of that is the triode's thermal noise current, which Cf integrates below the 160 kHz corner of the 1 us decay, and the rest is the bias block's. The model's spectrum is flat there at about 205 nV/rtHz. Its values below 300 kHz scatter by about 20% (157 to 229 nV/rtHz), since few bins of five segments fall in each band there. The model's sequence has the transistors' in-band rms as its total over all frequencies, with a corner of 10.5 MHz taken from their density at 1 MHz, so its own rms over 10 kHz to 50 MHz is 7% below that total. That gives 0.789 mV at tt against the transistors' 0.836 mV, 6% low. The noise row of the specification is judged on the transistors' .noise in CI, so this gap moves no verdict, but a record that needs the low-frequency noise (a baseline estimate from many samples, for example) should not take it from the model.

### Pile-up at 1 MHz

The model takes 0.2 pC every 1 us at code 31, twenty pulses, with its noise off. The first pulse arrives on a settled channel and serves as the isolated pulse. Each later pulse is measured from the level at its arrival, which is the recorded convention since it is the pulse's own amplitude, and also from the settled baseline, which adds the tails of the pulses before it. The shift is the level at the arrival above the settled baseline. All figures are the model's.

| Corner | Isolated (mV) | Pulse 2 from its arrival (%) | Pulse 2 from the baseline (%) | Pulse 2 shift (mV) | Pulse 20 from its arrival (%) | Pulse 20 from the baseline (%) | Pulse 20 shift (mV) | Highest OUT (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 595.2 | 98.26 | 139.56 | 245.8 | 97.12 | 168.32 | 423.8 | 1.252 |
| ss_cold | 675.3 | 98.50 | 137.78 | 265.3 | 97.53 | 165.10 | 456.3 | 1.352 |
| ff_hot | 528.3 | 97.94 | 143.60 | 241.2 | 96.43 | 179.61 | 439.5 | 1.211 |
| ff_hot_low | 672.2 | 98.26 | 140.70 | 285.3 | 97.03 | 172.68 | 508.5 | 1.398 |

The train settles by the tenth pulse. Measured from its arrival, a pulse on the tail reads 1.5% to 3.6% low, because the tail keeps falling during the pulse's rise. Measured from the settled baseline it reads 38% to 44% high at the second pulse, close to the exp(-1) of a 1 us decay, and 65% to 80% high once settled. That is more than the 58% that a linear decay would leave (exp(-1)/(1 - exp(-1))). With 0.07 to 0.17 V across Cf the triode already draws 5% to 14% less current than its conductance at rest would, so the tails decay more slowly than the small-signal 1 us.

### Overload recovery

The model and the transistors take 1.2 pC and 4 pC at code 31, 3 and 10 times the 0.4 pC full scale, at 0.2 us. The time at the rail runs from the first to the last sample within 12 mV (1% of the 1.2 V full scale) of the highest OUT, and the recovery from the pulse until OUT is back within 12 mV of its baseline for good (`measure::overload`).

| Charge | Figure | Transistors tt | Model tt | Model ss_cold | Model ff_hot | Model ff_hot_low | Model tt against transistors tt |
|---|---|---|---|---|---|---|---|
| 1.2 pC | time at the rail (us) | 1.37 | 1.34 | 1.76 | 1.11 | 1.68 | -2.1% |
| 1.2 pC | recovery to 1% FS (us) | 6.35 | 6.48 | 6.59 | 6.90 | 6.89 | +2.0% |
| 1.2 pC | rail (V) | 1.794 | 1.794 | 1.703 | 1.885 | 1.703 | 0 |
| 4 pC | time at the rail (us) | 5.69 | 5.81 | 7.51 | 4.88 | 6.77 | +2.1% |
| 4 pC | recovery to 1% FS (us) | 10.66 | 10.95 | 12.34 | 10.67 | 11.97 | +2.6% |
| 4 pC | rail (V) | 1.794 | 1.794 | 1.703 | 1.885 | 1.703 | 0 |

The model first held the triode as a linear 500 kohm and let Cf's voltage grow without bound. It then gave 0.89 us at the rail and 5.67 us of recovery for 1.2 pC, and 2.08 us and 6.86 us for 4 pC, 35% to 63% short of the transistors at tt. A run of the overload deck at tt for 4 pC with VINT and IN saved as well showed why. The triode's two series nfets saturate once Cf holds more than about 0.6 V, so a large charge drains at a constant 0.63 uA (0.31 V/us) instead of decaying with 1 us. VINT also stops at VDDA, and the summing node takes the rest of the charge on the detector's 10 pF until the triode has drained it. The model bench now adds a short DC sweep of the integrator with the bias block. It drives the integrator's input past both sides of VBASE_INT for VINT's swing, and holds the triode's ends at VBASE_INT and VBASE_INT plus -0.27 to 1.68 V for its current, tabulated at 32 voltages. The model drains Cf with that current, scaled so that its conductance at rest is the AC fit's, and past VINT's swing it shares the charge between Cf and the 10 pF. The new fitting procedures have their tests in the model bench's tests. With them the model comes within 2.6% of the transistors at tt, and its agreement at code 16 stays at 0.16%, 0.22%, 0.12% and 0.05% at tt, ss_cold, ff_hot and ff_hot_low (each corner run alone before this run, with the same figures). At tt the sweep gives a swing of -0.243 to +1.549 V about VBASE_INT and 0.626 uA of triode current with 1.02 V across Cf, and the triode's conductance at rest is 0.999 of the AC fit's.

### Failures

Every run finished, and no figure of this run is beyond a limit of the specification. The gaps that the records show are these, none of which moves a verdict:

| Record | Gap | Reason |
|---|---|---|
| Noise, model against transistors at tt | the model's density is flat below 1 MHz (210 against 669 nV/rtHz at 20 kHz), and its in-band rms is 6% low | the model's noise is first order, with the total of .noise over the band and a corner from the 1 MHz density |
| Nonlinearity, model against transistors | 0.070% against 0.022% at tt, 0.075% against 0.105% at ff_hot_low | the model holds the triode's DC curve but no other nonlinearity of the channel |
| Overload, model against transistors at tt | 2.0% to 2.6% | the DC triode curve is taken with IN at VBASE_INT, while during overload IN sits up to 0.2 V lower |

## The sequencer in the transistor runs

The sequencer acts in two CI rows. The power bench runs its gate-level netlist (`make gates`: the stock OpenROAD flow's synthesis step with flow/config.mk, 92 cells of sky130_fd_sc_hd, mapped pin by pin onto the kit's subcircuits by flow/gates_spice.tcl) in the whole channel, `design/ansvelo_channel.spice`, on VDDD at 40 MHz. The wake-up bench runs the same sequencer as its RTL in Icarus through ngspice's d_cosim (`benches/channel_rtl.spice`), because the gate-level wake-up needs ngspice steps of 0.25 ns at most and takes about 25 minutes a corner.

Runs at tt, vga_amp extracted and the other cells schematic:

| Run | What the sequencer is | RST and CLAMP released after EN | READY after EN | Other |
|---|---|---|---|---|
| wakeup (signoff run, four corners) | RTL, d_cosim | 2.2331 us (2.2331 to 2.2335 us over the corners) | 2.4330 us | wake-up error 0.019 to 0.047% |
| seq_gates (`signoff sim signoff/ansvelo.toml seq_gates --corner tt`) | gate level, alone | 2.2379 us | 2.4379 us | 7 min 8 s |
| power with the probes of the count (copies of benches/power.spice kept under build/), default trtol, step capped at 0.25 ns | gate level, in the channel | 1.8559 us: four flip-flops missed one edge at 0.53 us | | 16 min; a simulation error, see doc/failures.md |
| the same with trtol = 1, vga_amp schematic | gate level, in the channel | 2.2309 us; every step of the count seen in order | | 3.467 mW, VDDD 10.6 uA |
| the same with trtol = 1 and no cap on the step | gate level, in the channel | 2.2309 us; the count 0 to 88 in order | | 3.467 mW, VDDD 10.5 uA; 13 min 34 s |
| trtol = 2, no cap, read from 2.6 to 2.8 us | gate level, in the channel | 2.2309 us | | 3.4689 mW, VDDD 10.9 uA; 651 s |
| trtol = 3, no cap, read from 2.6 to 2.8 us, as benches/power.spice now runs | gate level, in the channel | 2.2309 us | | 3.4703 mW, VDDD 11.7 uA; 581 s |

The times differ by where EN falls between clock edges: 0.1 us in wakeup and power, against clock edges at 5.5 ns plus multiples of 25 ns, and 0.1 us against edges at 13 ns plus multiples of 25 ns in seq_gates. The gate-level wake-up, `benches/wakeup_gates.spice`, has not been run to its end: at about 25 minutes a corner it stays outside CI, and no row reads it.

The runs of trtol 1 with the 0.25 ns cap and with no cap simulated vga_amp as its schematic; those of trtol 2 and 3 its extraction, as CI does. The power row reads the last. In the first CI run on a clean clone the power bench, then at trtol 1 over 3.3 us, took 821 s and started 738 s into the rows (signoff starts runs in the order of the rows, and the power row follows the 64 linearity runs), so it finished last and CI took 34 min 3 s. The shorter read and trtol 3 cut it to about 600 s, and the row power_sequencer_count holds the sequencer's release to 2.2 to 2.26 us, so that a count that skips fails CI.

## The VGA's loop under CLAMP

The stability bench breaks the VGA's loop at vga_amp's output with CLAMP high at every gain code, with C at gain code 0's as the sequencer sets it then (vga_amp, int_amp and int_fb as their finger-merged extractions, bias and vga_fb schematic, commit bdb93df's design, 2026-12-23). Two runs beside CI's four corners:

| Run | Least margin of the row | VGA under CLAMP, least over the 32 codes |
|---|---|---|
| ss, 1.71 V, 85 C, low passives (`signoff sim signoff/ansvelo.toml stability --corner ss_cold --at temp=85`) | 65.2 deg (VBASE_VGA buffer) | 70.8 deg |
| ss_cold, 10 fixed-seed mismatch samples (`--samples 10`) | 60.5 to 62.4 deg (VBASE_VGA buffer), sigma 0.53 | 71.1 to 72.7 deg, sigma 0.42 |

Before the repair, with C at the map's code for the gain, the same loop had 45.7 deg at tt and 37.8 deg at ss_cold (stability, `signoff sim` at those two corners, commit e97b339); the runs above were not made on that design. The crossings configuration in `verify/` does not run the stability bench; these two runs stand in for it on this loop.
