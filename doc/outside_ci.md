# Runs outside CI

## Crossing corners

Before the corners are closed, every block's shortest bench is run once at the crossings that the specification's ranges allow, outside CI. `make crossings` runs the ref, osc, pulse, tx and sleep benches through `signoff sim` at the three corners of benches/crossings.toml. The osc and pulse benches are also held at both supply limits and both temperature limits there, as in sign-off. CI runs slow and cold (ss, 1.08 V, -40 C) as the slow_cold corner.

| corner | process | supply | temperature | resistors, MIM, HBT |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fast_passives | ss | 1.08 V | -40 C | bcs |
| fast_slow_passives | ff | 1.32 V | 85 C | wcs |

The run `make crossings` of 2026-12-23 at commit dca9516, with pulse_core extracted from its layout and the other blocks as schematics, met every row at every crossing but one. The pulse rows were held at both supply limits and both temperature limits of each crossing, and the mismatch rows ran their 30 samples there. The worst figure of each row is below.

| row | limit | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| rate | 0.65 to 1.4 MHz | 1.148 to 1.197 | 1.100 to 1.159 | 0.788 to 0.827 |
| rate under mismatch | 0.65 to 1.4 MHz | 1.154 to 1.183 | 1.086 to 1.119 | 0.815 to 0.835 |
| peak | at least 100 mV | 173.6 | 169.6 | 128.3 |
| peak under mismatch, mean less three sigma | at least 100 mV | 147.4 | 155.9 | 107.4 |
| collector | at most 1.6 V | 1.519 | 1.548 | 1.451 |
| collector through the train | at most 1.6 V | 1.257 | 1.231 | 1.455 |
| peak collector current | at most 24 mA | 20.5 | **25.4, missed** | 16.6 |
| clamp vce while it conducts | at most 1.6 V | 0 | 0 | 0 |
| clamp vce in power-down | at most 1.6 V | 0 | 0 | 0 |
| fwhm | at most 350 ps | 164.8 | 165.6 | 156.0 |
| inband | at least 70 % | 86.6 | 82.0 | 81.4 |
| clean periods | at least 3 | 8 | 7 | 5 |
| first pulse | at most 3 us | 0.931 | 1.182 | 1.257 |
| power | at most 30 uW (tt only) | 16.89 | 13.22 | 19.37 |
| power-down current | at most 500 nA (fast_hot only) | 100 | 0.76 | 120 |
| reference start-up | at most 1 us | 0.626 | 0.826 | 0.812 |

The peak collector current missed at slow_fast_passives, 85 C, 1.32 V: 25.4 mA against the 24 mA that the npn13G2 model states for Nx = 8, with the peak at 268.9 mV and the collector at 1.548 V. Slow transistors raise the diode rail (their Vt) while fast passives lower R_E and raise C_d, so the two spreads add there. It was 24.8 mA at commit ba593d1, before the power-down repair. Three attempts are in doc/failures.md, and the miss stands in signoff/pending. The clamp no longer conducts at any crossing, since the footer of the last inverter slows the falling drive edge. The first pulse after enable ranges from 1.01 to 1.13 times the later ones over the crossings. The mixed corners slow_mixed and fast_mixed, with rppd and cap_cmim crossed, are locked corners and run in CI.

## Time step

Until commit 85edb82 the pulse bench let the truncation-error control refine a 0.2 ns step with `trtol=1`. It was compared once with a run whose maximum step is 2 ps with the default `trtol`, on 2026-12-22 at commit 62f7f6a, on the extracted core at its weakest case then (fast_hot, -40 C, 1.32 V). It was not repeated on the present core.

| figure | bench step | fine step |
|---|---|---|
| peak_mv | 107.2 | 106.9 |
| fwhm_ps | 179.6 | 177.5 |
| inband_pct | 91.21 | 91.24 |
| ic_peak_ma | 10.06 | 10.06 |
| vc_max_v | 1.4228 | 1.4224 |

The bench step reads the peak 0.3 mV high and the FWHM 2 ps wide. The tx and sleep benches limit the step to 0.5 ns, because 1 and 2 ns let the cold HBT models stall at the first clk edge. An earlier comparison of the tx bench at tt, at 1 ns against 0.1 ns, agreed in power and clean periods. Since commit 85edb82 the pulse bench caps its step at 1 ns instead of its 0.2 ns print step, which halves its CPU time. In single runs of 2026-12-23 at slow_mixed, 85 C, 1.08 V on the extracted core (`signoff sim signoff/catapulse.toml pulse --samples 0`), the peak read 128.7 mV against 128.9 mV with the 0.2 ns step, the FWHM 161.9 against 161.7 ps, and the in-band share 87.39 % in both. The comparison with the 2 ps step was not repeated with the 1 ns cap.

## Long-train spectrum

A transistor run of a millisecond is out of reach, so the average spectrum of a long train is taken from the SystemVerilog model. `make spectrum` runs the pulse bench on the extracted pulse_core at the corner's own supply and temperature, fits the pulse with a damped sinusoid that starts at t0, v(t) = A exp(-(t - t0)/tau) sin(2 pi f0 (t - t0)), and runs the model bench. The model bench's pulse_peak, pulse_f0, pulse_tau and pulse_delay are replaced by the fit, and the model sends 1,000 pulses. The run is repeated for each case, one after another, with every bench run under build/spectrum.

The power spectral density is taken at the 50 ohm load, and the load is treated as a 0 dBi antenna, so the density reads directly as EIRP against the indoor UWB limits of 47 CFR 15.517.

| band | average limit |
|---|---|
| 0.96 to 1.61 GHz | -75.3 dBm/MHz |
| 1.61 to 1.99 GHz | -53.3 dBm/MHz |
| 1.99 to 3.1 GHz | -51.3 dBm/MHz |
| 3.1 to 10.6 GHz | -41.3 dBm/MHz |
| above 10.6 GHz | -51.3 dBm/MHz |

The spectrum of the train is the sum of each pulse's closed-form transform times its delay phase, with no sampling in time. It is evaluated at a spacing of 1 MHz / K, where K is the train duration T in microseconds rounded up (about 1,050), so the samples hold the whole energy of the train. The one-sided density is S(f) = 2 |V(f)|^2 / (R T), with R = 50 ohm and T from the first pulse's t0 to 5 ns after the last. Each 1 MHz bin, from n MHz to n + 1 MHz, is the mean of its K samples, and bins are formed from 0.96 to 12 GHz. Note that the lines of a train near 1 MHz are about 1 MHz apart, so a bin holds one or two lines (and now and then none, above 1 MHz), and neighbouring bins differ by up to 3 dB. This is not smoothed. The margin of a band is taken on its highest bin. The plot draws the highest bin in every 50 MHz, because the bin-to-bin steps would fill the curves at that size.

`make spectrum` runs every corner at each of its supply and temperature limits, 20 cases, eight at a time on the cores, and ends with the worst case of each band for each data pattern. The run of 2026-12-23 at commit 27f4778 ran each case with data held low and with the model's fixed-seed pseudo-random data, on the extracted pulse_core. It met the mask at every case with both patterns, with at least 7.85 dB of margin (fast_hot, 85 C, 1.32 V, pseudo-random data, 0.96 to 1.61 GHz). It missed the GNSS limit at three cases, by up to 0.74 dB at fast_hot, 85 C, 1.32 V, and five more cases lie within 1 dB of it. The miss is listed in signoff/pending, and the three attempts to mend it are in doc/failures.md.

| case | peak, bench pulse (mV) | model rate (MHz) | smallest mask margin, data low / pseudo-random (dB) | GNSS 1164 to 1240 MHz (dB) | GNSS 1559 to 1610 MHz (dB) |
|---|---|---|---|---|---|
| tt, 1.08 V, -40 C | 161.8 | 0.9360 | 10.04 / 10.18 | 3.29 | 3.04 |
| tt, 1.08 V, 85 C | 169.8 | 0.9399 | 10.22 / 10.86 | 3.46 | 3.22 |
| tt, 1.32 V, -40 C | 186.6 | 0.9659 | 8.85 / 9.15 | 2.07 | 1.83 |
| tt, 1.32 V, 85 C | 206.7 | 0.9642 | 8.56 / 9.05 | 1.75 | 1.52 |
| slow_cold, 1.08 V, -40 C | 144.4 | 0.7744 | 12.19 / 12.17 | 5.46 | 5.20 |
| slow_cold, 1.08 V, 85 C | 146.0 | 0.7729 | 12.80 / 12.89 | 6.06 | 5.81 |
| slow_cold, 1.32 V, -40 C | 171.8 | 0.8022 | 10.79 / 10.92 | 4.05 | 3.80 |
| slow_cold, 1.32 V, 85 C | 193.1 | 0.7946 | 10.54 / 10.78 | 3.79 | 3.55 |
| fast_hot, 1.08 V, -40 C | 173.6 | 1.1541 | 10.89 / 9.28 | 1.14 | 0.90 |
| fast_hot, 1.08 V, 85 C | 186.0 | 1.1760 | 10.83 / 9.30 | 1.06 | 0.83 |
| fast_hot, 1.32 V, -40 C | 200.8 | 1.1911 | 9.59 / 8.13 | -0.17, missed | -0.40, missed |
| fast_hot, 1.32 V, 85 C | 221.6 | 1.2020 | 9.26 / 7.85 | -0.51, missed | -0.74, missed |
| slow_mixed, 1.08 V, -40 C | 131.5 | 0.9143 | 11.60 / 12.34 | 4.85 | 4.59 |
| slow_mixed, 1.08 V, 85 C | 130.9 | 0.9148 | 12.33 / 12.62 | 5.58 | 5.34 |
| slow_mixed, 1.32 V, -40 C | 157.4 | 0.9478 | 10.15 / 10.57 | 3.39 | 3.14 |
| slow_mixed, 1.32 V, 85 C | 175.7 | 0.9414 | 9.91 / 10.47 | 3.14 | 2.90 |
| fast_mixed, 1.08 V, -40 C | 191.4 | 0.9736 | 8.62 / 8.73 | 1.80 | 1.56 |
| fast_mixed, 1.08 V, 85 C | 208.0 | 0.9927 | 8.36 / 8.88 | 1.45 | 1.22 |
| fast_mixed, 1.32 V, -40 C | 219.8 | 1.0046 | 10.32 / 8.39 | 0.56 | 0.32 |
| fast_mixed, 1.32 V, 85 C | 245.1 | 1.0142 | 9.78 / 8.02 | 0.01 | -0.22, missed |

The GNSS lines follow the square of the pulse amplitude and the square of the rate. Every case within 1 dB of the limit is a fast corner, and the worst ones are at 1.32 V, where the pulse is 1.0 to 2.6 dB stronger than at 1.08 V. fast_hot also runs at 1.2 MHz, which costs 1.6 dB against 1 MHz. The other bands of the mask hold more than 29 dB of margin in every case (the script prints each). With pseudo-random data the odd lines of the frame rate nearly cancel and the even ones stay, while a continuous part fills the space between them, so the 1 MHz bins differ from those with data low by up to 1.9 dB either way.

The GNSS bands of the same rule (1164 to 1240 MHz and 1559 to 1610 MHz) are limited to -85.3 dBm in a 1 kHz bandwidth. A train without jitter has spectral lines at multiples of its rate, and each line falls inside one 1 kHz bandwidth. The script therefore takes the power of each line, 2 |A H(n/T)|^2 / (R T^2) for the line at n/T with H the damped sinusoid's transform, and compares the largest in each band with the limit. A test holds this line power against the 1 MHz bin of the average PSD. With pseudo-random data every line carries at most the power of the steady train, and the continuous part in 1 kHz stays about 30 dB below it, so the script gives both patterns the steady train's line figures as a bound.

![Average PSD of 1,000 model pulses with data held low at the four cases with the smallest mask margin against the FCC indoor mask, from the run above](spectrum.png)

The damped sinusoid rises at once, so in the run at commit 27f4778 it reads the peak 6 to 10 % high and the FWHM 18 to 24 ps narrow, and it holds 0.28 to 0.39 dB less energy than the bench pulse. The script compares the fit's transform with that of the bench pulse at each band's worst frequency. The fit runs from 2.6 dB low to 3.4 dB high at the GNSS lines. At the worst line, fast_hot, 85 C, 1.32 V at 1.609 GHz, the fit reads 1.71 dB high, so the bench pulse alone would clear the limit there by about 1 dB. At fast_hot, -40 C, 1.32 V the fit is 0.07 dB low at its worst line, so that miss stands on the bench pulse as well. At 3.1 GHz the fit is 1.6 to 2.6 dB low and at 10.6 GHz from 0.6 dB low to 4.3 dB high, far inside the margins of those bands.

The model bench fits its own core run, which is driven from an edge_chain copy. In the run at commit b71980a, the last one in which this was compared, its pulse_peak is 1.7 to 4.1 % under that of the pulse bench, and its pulse_f0 and pulse_tau agree within 1.8 %. Its pulse_delay differs by 1 to 46 ps, which moves every pulse alike and leaves the average spectrum unchanged. The spectrum uses the pulse bench's figures, and the script prints both sets.

The target does not check the peak limit of the same rule (0 dBm in 50 MHz). It is not simulated here.

## Bench cost

The CPU time of each bench is read from the run folders that `signoff run` leaves. After a sign-off run, you print the table with

    python3 -m catapulse.cost build/signoff/catapulse build/signoff/pulse_core

Every deck must end its .control block with `rusage totalcputime`, and a command bench must print a line `Total CPU time (seconds) = N` for itself and its children. This ngspice is built with OpenMP, so it reports the wall time since its start, which is the CPU time of a one-thread run that has a core of its own. Only the time of a deck or a bench command is counted, so post scripts, DRC, LVS and extraction are left out.

A run is one bench at one corner, at one of its supply and temperature limits or for one mismatch sample. The time per run at a corner is the mean over that corner's runs, and the slowest corner is the one with the highest mean. A fault's reruns get rows of their own. When the time of any run cannot be read, the command names the run and the reason, and it prints no table.

The first table is from the CI run at commit eb49490 on 2026-12-23, on a clean clone with an empty HOME, which took 31.0 minutes from start to end (`/usr/bin/time` around `bash .ci/run`), over the 20 minutes that the architecture allows. Its catapulse sign-off ran on six cores and pulse_core's on two, side by side; the spec group took 1,556 s and the faults 112 s.

| configuration | bench | runs | CPU s per run at tt | slowest corner | CPU s per run there | total CPU s |
|---|---|---|---|---|---|---|
| catapulse | flow | 1 | 0.9 | tt | 0.9 | 0.9 |
| catapulse | logic | 1 | 0.3 | tt | 0.3 | 0.3 |
| catapulse | loop | 5 | 0.8 | fast_hot | 0.9 | 3.4 |
| catapulse | model | 5 | 106.7 | slow_cold | 116.9 | 553.9 |
| catapulse | osc | 110 | 9.2 | fast_hot | 9.6 | 989.4 |
| catapulse | pulse | 260 | 13.2 | fast_hot | 14.0 | 3241.3 |
| catapulse | ref | 5 | 60.9 | fast_hot | 67.3 | 294.2 |
| catapulse | sleep | 5 | 211.1 | slow_cold | 230.5 | 1077.9 |
| catapulse | tx | 25 | 79.8 | fast_hot | 94.1 | 2179.2 |
| catapulse | tx (fault even_edge_chain) | 1 | 98.4 | tt | 98.4 | 98.4 |
| catapulse | logic (fault ppm_bit_on_rise) | 1 | 0.4 | tt | 0.4 | 0.4 |
| catapulse | osc (fault short_timing_resistor) | 20 | 10.5 | fast_hot | 11.4 | 215.2 |
| pulse_core | core | 5 | 90.5 | slow_mixed | 91.3 | 447.3 |
| all | | 444 | | | | 9101.9 |

Four single runs at tt, each on a core of its own, compared commit 7b697a3 (whose CI run took 17.7 minutes) with eb49490: osc 7.1 against 9.7 s (its window grew from 6 to 7.5 us for the oscillator's hold), ref 50.3 against 59.5 s, tx 84.8 against 96.6 s and sleep 173.0 against 201.1 s. A pulse run at tt takes 11.6 s on the extracted core against 8.5 s on the schematic, since the extraction gives every finger of a multi-finger device an instance of its own (90 MOS against 35 in pulse_core). In an instrumented pulse run, model evaluation takes 86 % of the time and the matrix work the rest, and a tx run at tt takes 21,214 time points, 17,000 of them set by its 0.5 ns step cap.

What was tried against the time, each on single runs of commit eb49490:
- The tx and sleep step caps at 1 ns in place of 0.5 ns. tx at slow_cold, -40 C gave the same figures at both supplies (first_ratio 1.027 against 1.03 and first_pulse 1.628 against 1.629 us at 1.08 V, the others unchanged) at 61 to 70 % of the time, but tx at fast_hot, -40 C, 1.32 V and sleep at fast_hot stopped with "timestep too small" in an HBT (pulse_core's impulse stage and ptat_ref's Q1A). 2 ns stopped tx at slow_cold, -40 C, 1.08 V. Not taken.
- ngspice's default reltol of 1e-3 in place of the configuration's 1e-4. tx at tt took 21 % less time, but tx stopped at three of fast_hot's four limits and at slow_mixed, and function_tt at slow_mixed read 0. Not taken.
- The KLU solver. The matrix factoring took half the time, but model evaluation is most of a run, so tx at tt took about as long. Not taken.
- The oscillator bench's step capped at 5 ns in place of its 2 ns print step. At slow_cold, -40 C, 1.08 V the rate moved from 0.769336 to 0.769676 MHz and V_H and V_L by under 0.1 mV, at 5.8 s against 8.2 s. Taken in commit 7ae6b28.
- collector_train read tx runs at each corner's own conditions, four of which are the same as limits that the function row already runs. It now reads the limits' runs. Taken in commit 7ae6b28.
- catapulse's sign-off on every core, pulse_core's on one job beside it, and the Python tests beside both. Taken in commit 7ae6b28.

With self-heating on and off in ptat_ref's 36 HBTs, one ref run each way at commit 7ae6b28 (run beside other simulations) gave start_us 0.86858 and 0.86943 us at tt and 0.874398 us both ways at slow_cold, in 60.2 and 64.7 s at tt and 51.8 and 50.6 s at slow_cold. selft=0 stays, since the devices warm by under 2 mK; it saves no time in this bench. The stall that it was meant for came with the one-shots' first cut, which is not in the tree, so the tx run with one-shots was not repeated.

The second table is from the CI run at commit bb6dd89 on 2026-12-23, with the changes of commit 7ae6b28, which took 26.4 minutes. The spec group took 1,377 s, the faults 96 s, and pulse_core's sign-off ended after 17 minutes, its DRC taking 323 s against 117 s before. For its first six minutes a flow run and two short decks of ppm_logic ran on two more cores.

| configuration | bench | runs | CPU s per run at tt | slowest corner | CPU s per run there | total CPU s |
|---|---|---|---|---|---|---|
| catapulse | flow | 1 | 0.7 | tt | 0.7 | 0.7 |
| catapulse | logic | 1 | 0.4 | tt | 0.4 | 0.4 |
| catapulse | loop | 5 | 0.5 | fast_hot | 0.8 | 2.9 |
| catapulse | model | 5 | 116.7 | fast_mixed | 135.8 | 634.1 |
| catapulse | osc | 110 | 6.4 | fast_hot | 7.6 | 732.6 |
| catapulse | pulse | 260 | 22.2 | fast_mixed | 22.5 | 4599.2 |
| catapulse | ref | 5 | 64.7 | fast_hot | 76.3 | 318.8 |
| catapulse | sleep | 5 | 244.2 | slow_cold | 251.7 | 1186.1 |
| catapulse | tx | 21 | 93.8 | fast_hot | 117.9 | 2180.8 |
| catapulse | tx (fault even_edge_chain) | 1 | 89.8 | tt | 89.8 | 89.8 |
| catapulse | logic (fault ppm_bit_on_rise) | 1 | 0.4 | tt | 0.4 | 0.4 |
| catapulse | osc (fault short_timing_resistor) | 20 | 6.8 | fast_hot | 8.7 | 152.6 |
| pulse_core | core | 5 | 125.8 | slow_cold | 136.3 | 612.0 |
| all | | 440 | | | | 10510.3 |

The pulse runs took 22.2 s each against 13.2 s on six cores. Eight runs at once on this machine run each about a fifth slower than six, and the first phase also shared the cores with pulse_core, the tests and the flow, so the wider sign-off gained little beyond the CPU that 7ae6b28 took out. The whole of CI costs about 9,000 CPU seconds at six runs at once, which on this machine is about 25 minutes. A third of it would have to go to meet 20 minutes, and no change that keeps the figures and the solver's tolerances does that, so the time stays listed in signoff/pending as unmet.

The third table is from the final CI run, at commit 0e88dea on 2026-12-23, with ppm_logic at four cells and nothing else running beside it. It took 23.1 minutes. The spec group took 1,180 s and the faults 86 s.

| configuration | bench | runs | CPU s per run at tt | slowest corner | CPU s per run there | total CPU s |
|---|---|---|---|---|---|---|
| catapulse | flow | 1 | 0.6 | tt | 0.6 | 0.6 |
| catapulse | logic | 1 | 0.3 | tt | 0.3 | 0.3 |
| catapulse | loop | 5 | 0.6 | fast_hot | 0.6 | 2.3 |
| catapulse | model | 5 | 98.2 | fast_mixed | 101.2 | 491.6 |
| catapulse | osc | 110 | 5.9 | fast_mixed | 6.2 | 605.6 |
| catapulse | pulse | 260 | 13.8 | fast_mixed | 18.1 | 4282.6 |
| catapulse | ref | 5 | 55.2 | fast_hot | 68.0 | 273.2 |
| catapulse | sleep | 5 | 195.7 | slow_cold | 208.8 | 960.7 |
| catapulse | tx | 21 | 86.6 | tt | 86.6 | 1725.6 |
| catapulse | tx (fault even_edge_chain) | 1 | 80.8 | tt | 80.8 | 80.8 |
| catapulse | logic (fault ppm_bit_on_rise) | 1 | 0.4 | tt | 0.4 | 0.4 |
| catapulse | osc (fault short_timing_resistor) | 20 | 7.1 | fast_hot | 8.4 | 135.6 |
| pulse_core | core | 5 | 116.5 | slow_mixed | 124.3 | 584.0 |
| all | | 440 | | | | 9143.5 |

With the modulation in, the CI run at commit c51649c on 2026-12-23, on a clean clone with an empty HOME, took 58.0 minutes, over the 25 minutes that the architecture allows with the modulation. Its catapulse sign-off ended SIGNOFF FAIL, because the pulse bench's post cut the pulse 3 ns after the rising clk edge while the slowed fire buffer puts its peak later at slow_cold and slow_mixed at -40 C; the next commit cuts it 5 ns after the edge. The spec group took 3,287 s and the faults 115 s. Every pulse run here shared eight cores with eight others, so its time per run is about twice that of a run with a core of its own.

| configuration | bench | runs | CPU s per run at tt | slowest corner | CPU s per run there | total CPU s |
|---|---|---|---|---|---|---|
| catapulse | flow | 1 | 1.0 | tt | 1.0 | 1.0 |
| catapulse | logic | 1 | 0.3 | tt | 0.3 | 0.3 |
| catapulse | loop | 5 | 1.1 | fast_hot | 1.2 | 4.4 |
| catapulse | model | 5 | 103.9 | slow_mixed | 140.8 | 624.1 |
| catapulse | osc | 110 | 11.3 | fast_hot | 13.5 | 1251.5 |
| catapulse | ppm | 20 | 422.6 | fast_hot | 490.6 | 8241.2 |
| catapulse | ppm_ramp | 2 | 244.0 | fast_hot | 298.0 | 542.0 |
| catapulse | pulse | 260 | 24.1 | slow_cold | 24.3 | 5539.6 |
| catapulse | race | 5 | 180.9 | slow_cold | 192.7 | 871.1 |
| catapulse | ref | 5 | 52.7 | fast_hot | 79.0 | 317.8 |
| catapulse | sleep | 5 | 633.2 | tt | 633.2 | 2933.3 |
| catapulse | tx | 21 | 179.7 | fast_mixed | 202.9 | 3859.6 |
| catapulse | tx (fault even_edge_chain) | 1 | 110.8 | tt | 110.8 | 110.8 |
| catapulse | logic (fault ppm_bit_on_rise) | 1 | 0.3 | tt | 0.3 | 0.3 |
| catapulse | osc (fault short_timing_resistor) | 20 | 9.1 | fast_hot | 12.2 | 191.7 |
| pulse_core | core | 5 | 110.0 | slow_mixed | 128.4 | 582.4 |
| all | | 467 | | | | 25071.2 |

The ppm bench runs 14 us with a 0.5 ns step limit at every supply and temperature limit, and it is now the largest cost. The sleep bench's six power-down entries with data high doubled its time. A 2 ns step limit with rshunt halved a tx run and moved no figure by more than 0.05 %, but it stopped one tx case, the ppm bench and the sleep bench at fast_hot with "timestep too small", so it was not taken (doc/failures.md, edge_chain).
