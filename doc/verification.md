# Verification outside CI

CI runs every row of the locked limits at four corners (tt, ss_cold, ff_hot and ff_hot_low) with a 30-sample mismatch run. Two runs are too long for it and are make targets. `make crossings` runs each block's shortest bench and the channel's pulse bench once at the five crossings of process, supply, temperature and passives that the CI corners leave out. `make mismatch` runs 50 fixed-seed mismatch samples of linearity at ss_cold and ff_hot_low and of the code-31 gain at tt.

Every figure on this page is from ngspice with the VGA op-amp as its extracted layout (Magic, capacitance only, from `layout/vga_amp.tcl`) and the other leaf cells as their xschem schematics with the hand-written levels and their estimated wire loads; signoff labels such runs "schematic". The runs were made on the repaired VGA (compensated divider, 480/0.75 input pair, 300 um series enable pfet).

## How the runs are built

Each target is one `signoff sim` on its own configuration in `verify/`, outside `signoff/` because CI runs every configuration there. Neither includes the locked limits: an included file cannot be narrowed, so it would bring its four corners and every locked row along. The crossings configuration lists its five corners and its rows, and the mismatch configuration copies the tt, ss_cold and ff_hot_low corners from the locked file (`make test` checks that the copies and the bench entries still match). We use `signoff sim` rather than `signoff run` because `run` would fail its lock check on a configuration that does not include the locked limits, and because `sim --samples N` can shorten the mismatch run. `sim` judges every row with a limit and prints every figure that the benches print. Its exit status is non-zero when a row is missed, and the make target passes that status on.

Rows with a limit are judged. Rows marked stretch with no limit are only recorded, and signoff prints them as "measured". signoff writes every row's value at every corner or sample to `spec/values.csv`. The script `verify/crossings.tcl` lays those values out as a table by corner, and `verify/mismatch.tcl` gives the count, mean, sigma and worst sample of each figure, and whether every sample meets its limit. Sigma is the sample standard deviation (with n - 1). The worst sample is the one with the least margin to its limit, or for a baseline the one farthest from the rest level of 0.139 VDDA (0.25 V at 1.8 V, 0.2375 V at 1.71 V).

| Command | Output |
|---|---|
| `make crossings` | build/verify/crossings.log (signoff's figures and row verdicts), build/verify/crossings.md (values by corner) |
| `make mismatch` | build/verify/mismatch.log, build/verify/mismatch.txt (statistics) |
| `make mismatch SAMPLES=3` | the same on the first three of the fifty seeds |

`VERIFY_JOBS` (default 2) sets how many simulations run at once.

## Crossings

| Corner | Process | VDDA | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.71 V | -20 C | high (the slowest load) |
| ss_hot_high | ss | 1.71 V | 85 C | high |
| ff_cold_low | ff | 1.89 V | -20 C | low |
| tt_low | tt | 1.8 V | 27 C | low |
| tt_high | tt | 1.8 V | 27 C | high |

The judged figures are the specification's risetime and overshoot limits on the pulse bench, the 50 deg phase-margin limit on every loop that the block benches break, the 60 dB open-loop gain that vga_amp must keep at both ends of the swing, the 40 ohm bound on the impedance of VBASE_VGA up to 20 MHz, and the bias settling time. 88 clocks of 40 MHz are 2.2 us, and the biases must leave 30% of that count to spare, so they must settle within 1.54 us of enable. The 0.4 pC pulses at codes 8, 12 and 20 and the risetime ratio are printed against their limits but gate nothing.

The run below took 1207 s for 20 simulations, three at a time, while a full `signoff run` shared the machine (`make crossings VERIFY_JOBS=3`, pulse, int_block, vga_block and bias_block at each crossing, extracted vga_amp).

| Bench | Figure | Limit | ss_cold_high | ss_hot_high | ff_cold_low | tt_low | tt_high | Met |
|---|---|---|---|---|---|---|---|---|
| pulse | risetime, 0.2 pC, worst code (ns) | at most 40 | 22.05 | 24.88 | 17.96 | 19.43 | 23.05 | yes |
| pulse | overshoot, 0.2 pC, worst code (%) | at most 5 | 0 | 0 | 0 | 0 | 0 | yes |
| pulse | risetime ratio over codes (stretch) | at most 1.3 | 1.195 | 1.212 | 1.181 | 1.188 | 1.198 | yes |
| pulse | risetime, 0.4 pC, codes 8, 12, 20 (ns) | 40, printed only | 21.22 | 23.56 | 17.40 | 18.73 | 21.99 | yes |
| pulse | overshoot, 0.4 pC, codes 8, 12, 20 (%) | 5, printed only | 0 | 0 | 0 | 0 | 0 | yes |
| int_block | integrator loop margin (deg) | at least 50 | 76.02 | 75.08 | 74.50 | 74.03 | 76.11 | yes |
| int_block | integrator margin in reset (deg) | at least 50 | 74.52 | 73.24 | 71.96 | 71.21 | 74.41 | yes |
| vga_block | VGA margin, least of codes 0, 16, 31 at 0.25, 0.9 and 1.3 V (deg) | at least 50 | 89.77 | 86.71 | 78.70 | 78.28 | 87.59 | yes |
| vga_block | open-loop gain, OUT at 0.15 V (dB) | at least 60 | 109.3 | 102.5 | 105.4 | 104.2 | 105.4 | yes |
| vga_block | open-loop gain at the top of the swing (dB) | at least 60 | 99.09 | 88.59 | 97.64 | 96.11 | 95.87 | yes |
| bias_block | VBASE_VGA impedance, 10 Hz to 20 MHz (ohm) | at most 40 | 26.74 | 35.97 | 31.23 | 38.00 | 29.81 | yes |
| bias_block | VBASE_VGA buffer margin (deg) | at least 50 | 57.07 | 63.15 | 59.89 | 62.73 | 59.94 | yes |
| bias_block | bias settling from enable (us) | at most 1.54 | 0.978 | 1.068 | 0.710 | 0.702 | 0.987 | yes |

Every judged figure is met at every crossing. The VGA's least margin is at code 31 with OUT at rest in every corner. The closest to its limit is the impedance of VBASE_VGA at tt_low, 38.0 ohm against 40. The block bench sets the top of the swing with an input that would put OUT at VDDA - 0.08 V for a gain of exactly 6. With the VGA's gain of about 6.2, OUT lands at 1.672 V to 1.864 V, 0.026 to 0.038 V below VDDA. That is closer to the rail than the VDDA - 0.08 V of the budget, so the figure is conservative.

Some recorded figures fall short of the plan's design targets, which are no limits:

| Bench | Figure | Target | ss_cold_high | ss_hot_high | ff_cold_low | tt_low | tt_high |
|---|---|---|---|---|---|---|---|
| int_block | input noise density at 1 MHz (nV/rtHz) | 4 at tt | 3.93 | 5.03 | 4.21 | 4.56 | 4.51 |
| int_block | int_amp supply current (uA) | 600 at tt | 773 | 777 | 773 | 775 | 775 |
| bias_block | VBASE_VGA buffer margin (deg) | 60 | 57.07 | 63.15 | 59.89 | 62.73 | 59.94 |
| vga_block | slew rate, full-scale step (V/us) | 100 | 96.2 | 105.1 | 108.9 | 107.8 | 109.7 |
| pulse | gain error, worst code (%) | 5% limit at tt only | 13.25 | 12.48 | 11.78 | 12.73 | 13.43 |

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
