# Runs outside CI

## Crossing corners

Before the corners are closed, every block's shortest bench is run once at the crossings that the specification's ranges allow, outside CI. `make crossings` runs the ref, osc, pulse, tx and sleep benches through `signoff sim` at the three corners of benches/crossings.toml. The osc and pulse benches are also held at both supply limits and both temperature limits there, as in sign-off. CI runs slow and cold (ss, 1.08 V, -40 C) as the slow_cold corner.

| corner | process | supply | temperature | resistors, MIM, HBT |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fast_passives | ss | 1.08 V | -40 C | bcs |
| fast_slow_passives | ff | 1.32 V | 85 C | wcs |

The run `make crossings` of 2026-12-23 at commit ba593d1, with pulse_core extracted from its layout and the other blocks as schematics, met every row at every crossing but one. The pulse rows were held at both supply limits and both temperature limits of each crossing, and the mismatch rows ran their 30 samples there. The worst figure of each row is below.

| row | limit | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| rate | 0.65 to 1.4 MHz | 1.148 to 1.197 | 1.100 to 1.159 | 0.788 to 0.827 |
| peak | at least 100 mV | 171.0 | 166.5 | 126.9 |
| peak under mismatch, mean less three sigma | at least 100 mV | 138.9 | 151.7 | 100.9 |
| collector | at most 1.6 V | 1.512 | 1.544 | 1.448 |
| collector through the train | at most 1.6 V | 1.252 | 1.315 | 1.463 |
| peak collector current | at most 24 mA | 19.7 | **24.8, missed** | 16.3 |
| clamp vce while it conducts | at most 1.6 V | 1.043 | 1.242 | 0.967 |
| clamp vce in power-down | at most 1.6 V | 1.052 | 0 | 1.284 |
| fwhm | at most 350 ps | 164.9 | 165.4 | 156.1 |
| inband | at least 70 % | 87.0 | 82.5 | 81.8 |
| clean periods | at least 3 | 9 | 8 | 6 |
| first pulse | at most 3 us | 0.528 | 0.528 | 0.764 |
| power | at most 30 uW (tt only) | 16.57 | 13.12 | 19.30 |
| power-down current | at most 500 nA (fast_hot only) | 391 | 0.68 | 460 |
| reference start-up | at most 1 us | 0.545 | 0.781 | 0.792 |

The peak collector current missed at slow_fast_passives, 85 C, 1.32 V: 24.8 mA against the 24 mA that the npn13G2 model states for Nx = 8, with the peak at 263 mV and the collector at 1.544 V. Slow transistors raise the diode rail (their Vt) while fast passives lower R_E and raise C_d, so the two spreads add there. It is not mended yet and stands in signoff/pending. The weakest crossing under mismatch, fast_slow_passives at -40 C and 1.08 V, holds 0.9 mV of margin. An earlier run of the same target, on the rail of one diode over rhigh at commit 62f7f6a, met every row, with 103.4 mV at slow_fast_passives as its weakest pulse. The mixed corners slow_mixed and fast_mixed, with rppd and cap_cmim crossed, are locked corners and run in CI.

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

The run `make spectrum` of 2026-12-23 at commit b71980a ran each case twice, with data held low and with the model's fixed-seed pseudo-random data, on the extracted pulse_core. It met the mask at every case with both patterns, and it missed the GNSS limit by 0.18 dB at fast_hot, -40 C, 1.32 V, in the 1559 to 1610 MHz band. That miss is listed in signoff/pending. The cases are tt, fast_mixed and slow_mixed at their own supply and temperature, and slow_cold at 85 C, 1.32 V and fast_hot at -40 C, 1.32 V, which were the strongest and the weakest pulse of an earlier sign-off run. In the sign-off run at commit c2018d8 the weakest pulse is slow_mixed at 85 C and 1.08 V, which is the slow_mixed case here.

| figure | tt | fast_mixed | slow_mixed | slow_cold, 85 C, 1.32 V | fast_hot, -40 C, 1.32 V |
|---|---|---|---|---|---|
| supply, temperature | 1.2 V, 27 C | 1.32 V, -40 C | 1.08 V, 85 C | 1.32 V, 85 C | 1.32 V, -40 C |
| fitted A (mV) | -252.9 | -298.7 | -180.1 | -261.2 | -271.9 |
| pulse_peak, fit (mV) | 196.5 | 230.0 | 141.0 | 201.6 | 212.0 |
| peak, bench pulse (mV) | 183.3 | 216.1 | 128.7 | 189.9 | 196.8 |
| pulse_f0 (GHz) | 6.111 | 6.104 | 6.016 | 6.120 | 6.106 |
| pulse_tau (ps) | 153.5 | 147.9 | 160.9 | 149.0 | 155.7 |
| pulse_delay after the rising edge (ps) | 312.4 | 217.1 | 493.5 | 330.1 | 213.9 |
| FWHM, fit and bench pulse (ps) | 136.4, 155.7 | 134.6, 152.6 | 140.3, 161.9 | 134.7, 152.1 | 137.2, 157.5 |
| residual energy of the fit | 6.9 % | 6.4 % | 7.7 % | 6.2 % | 7.2 % |
| model rate (MHz) | 0.9533 | 1.0046 | 0.9148 | 0.7946 | 1.1911 |
| peak PSD, data low (dBm/MHz) | -75.6 at 5.996 GHz | -77.0 at 6.058 GHz | -78.5 at 5.937 GHz | -77.2 at 6.022 GHz | -75.9 at 6.029 GHz |

| band | tt | fast_mixed | slow_mixed | slow_cold, 85 C, 1.32 V | fast_hot, -40 C, 1.32 V |
|---|---|---|---|---|---|
| 0.96 to 1.61 GHz, data low | 9.40 dB at 1.591 GHz | 10.50 dB at 1.609 GHz | 12.54 dB at 1.589 GHz | 10.72 dB at 1.610 GHz | 9.81 dB at 1.610 GHz |
| 0.96 to 1.61 GHz, pseudo-random data | 9.71 dB at 1.591 GHz | 8.73 dB at 1.300 GHz | 12.84 dB at 1.589 GHz | 10.97 dB at 1.610 GHz | 8.39 dB at 1.421 GHz |
| GNSS 1164 to 1240 MHz, 1 kHz | 2.64 dB | 0.74 dB | 5.78 dB | 3.97 dB | 0.06 dB |
| GNSS 1559 to 1610 MHz, 1 kHz | 2.40 dB | 0.51 dB | 5.53 dB | 3.73 dB | -0.18 dB, missed |

The pulse is stronger than in the run at commit fea3327 (183.3 against 172.1 mV at tt, 196.8 against 107.2 mV at fast_hot, -40 C, 1.32 V), since the bias of pulse_core was redesigned to hold it under mismatch, and the GNSS margins fell by 0.8 to 5.4 dB with it. With pseudo-random data the odd lines of the frame rate nearly cancel and the even ones stay, while a continuous part fills the space between them. The 1 MHz bins then differ from those with data low by up to 1.8 dB either way, which lowers the mask margin at fast_mixed and fast_hot and raises it elsewhere.

The other bands hold more than 32 dB of margin in every case (the script prints each). The strongest pulse at the load is not the strongest in the 1.6 GHz band. slow_cold at 85 C and 1.32 V runs at 0.79 MHz, so its average power per MHz is lower than its pulse suggests, and tt sets the smallest margins.

The GNSS bands of the same rule (1164 to 1240 MHz and 1559 to 1610 MHz) are limited to -85.3 dBm in a 1 kHz bandwidth. A train without jitter has spectral lines at multiples of its rate, and each line falls inside one 1 kHz bandwidth. The script therefore takes the power of each line, 2 |A H(n/T)|^2 / (R T^2) for the line at n/T with H the damped sinusoid's transform, and compares the largest in each band with the limit. A test holds this line power against the 1 MHz bin of the average PSD. With pseudo-random data every line carries at most the power of the steady train, and the continuous part in 1 kHz stays about 30 dB below it, so the script gives both patterns the steady train's line figures as a bound.

![Average PSD of 1,000 model pulses with data held low at the five cases above against the FCC indoor mask, from the run above](spectrum.png)

The damped sinusoid rises at once, so in the run at commit b71980a it reads the peak 6 to 10 % high and the FWHM 17 to 22 ps narrow, and it holds 0.28 to 0.35 dB less energy than the bench pulse. The script compares the fit's transform with that of the bench pulse at each band's worst frequency. Near 1.6 GHz the fit runs from 0.8 dB low to 0.8 dB high, at the 1164 to 1240 MHz lines 0.5 to 1.6 dB high and at the 1559 to 1610 MHz lines from 0.8 dB low to 0.1 dB high. The GNSS miss at fast_hot, -40 C, 1.32 V therefore stands on the bench pulse as well (0.07 dB of fit error at that line), and margins under 1 dB elsewhere are within the fit's error. At 3.1 GHz the fit is 2.2 to 2.4 dB low and above 10.6 GHz 1.0 to 2.2 dB high, far inside the margins of those bands.

The model bench fits its own core run, which is driven from an edge_chain copy. In the run at commit b71980a its pulse_peak is 1.7 to 4.1 % under that of the pulse bench, and its pulse_f0 and pulse_tau agree within 1.8 %. Its pulse_delay differs by 1 to 46 ps, which moves every pulse alike and leaves the average spectrum unchanged. The spectrum uses the pulse bench's figures, and the script prints both sets.

The target does not check the peak limit of the same rule (0 dBm in 50 MHz). It is not simulated here.

## Bench cost

The CPU time of each bench is read from the run folders that `signoff run` leaves. After a sign-off run, you print the table with

    python3 -m catapulse.cost build/signoff/catapulse build/signoff/pulse_core

Every deck must end its .control block with `rusage totalcputime`, and a command bench must print a line `Total CPU time (seconds) = N` for itself and its children. This ngspice is built with OpenMP, so it reports the wall time since its start, which is the CPU time of a one-thread run that has a core of its own. Only the time of a deck or a bench command is counted, so post scripts, DRC, LVS and extraction are left out.

A run is one bench at one corner, at one of its supply and temperature limits or for one mismatch sample. The time per run at a corner is the mean over that corner's runs, and the slowest corner is the one with the highest mean. A fault's reruns get rows of their own. When the time of any run cannot be read, the command names the run and the reason, and it prints no table.

The figures are those of one CI run, the final one.

| configuration | bench | runs | CPU s per run at tt | slowest corner | CPU s per run there | total CPU s |
|---|---|---|---|---|---|---|
