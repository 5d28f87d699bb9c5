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

The pulse bench lets the truncation-error control refine a 0.2 ns step with `trtol=1`. It was compared once with a run whose maximum step is 2 ps with the default `trtol`, on 2026-12-22 at commit 62f7f6a, on the extracted core at its weakest case then (fast_hot, -40 C, 1.32 V). It was not repeated on the present core.

| figure | bench step | fine step |
|---|---|---|
| peak_mv | 107.2 | 106.9 |
| fwhm_ps | 179.6 | 177.5 |
| inband_pct | 91.21 | 91.24 |
| ic_peak_ma | 10.06 | 10.06 |
| vc_max_v | 1.4228 | 1.4224 |

The bench step reads the peak 0.3 mV high and the FWHM 2 ps wide. The tx and sleep benches limit the step to 0.5 ns, because 1 and 2 ns let the cold HBT models stall at the first clk edge. An earlier comparison of the tx bench at tt, at 1 ns against 0.1 ns, agreed in power and clean periods.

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

The run `make spectrum` of 2026-12-22 at commit fea3327 met the mask and the GNSS limit at every case. It ran tt, fast_mixed and slow_mixed at their own supply and temperature, and the cases that gave the strongest and weakest pulse in the sign-off run at commit 240e5cf: slow_cold at 85 C and 1.32 V (202.2 mV) and fast_hot at -40 C and 1.32 V (107.2 mV). The smallest margin to the mask is 10.4 dB at tt, in the 0.96 to 1.61 GHz band near its upper edge. The smallest GNSS margin is 3.4 dB, also at tt, in the 1559 to 1610 MHz band.

| figure | tt | fast_mixed | slow_mixed | slow_cold, 85 C, 1.32 V | fast_hot, -40 C, 1.32 V |
|---|---|---|---|---|---|
| supply, temperature | 1.2 V, 27 C | 1.32 V, -40 C | 1.08 V, 85 C | 1.32 V, 85 C | 1.32 V, -40 C |
| fitted A (mV) | -229.6 | -176.8 | -144.4 | -269.4 | -143.2 |
| pulse_peak, fit (mV) | 185.1 | 139.9 | 118.1 | 213.1 | 116.4 |
| peak, bench pulse (mV) | 172.1 | 124.7 | 108.6 | 202.2 | 107.2 |
| pulse_f0 (GHz) | 6.242 | 5.896 | 6.301 | 6.242 | 6.056 |
| pulse_tau (ps) | 177.5 | 172.2 | 188.4 | 162.4 | 190.7 |
| pulse_delay after the rising clk edge (ps) | 308.6 | 233.0 | 488.7 | 321.5 | 231.3 |
| FWHM, fit and bench pulse (ps) | 143.3, 163.7 | 146.0, 172.7 | 146.9, 168.4 | 137.8, 155.2 | 150.7, 179.6 |
| residual energy of the fit | 7.5 % | 8.5 % | 7.7 % | 7.1 % | 8.4 % |
| model rate (MHz) | 0.9533 | 1.0046 | 0.9148 | 0.7946 | 1.1911 |
| peak PSD (dBm/MHz) | -75.2 at 6.159 GHz | -80.3 at 5.839 GHz | -79.1 at 6.259 GHz | -76.2 at 6.161 GHz | -79.8 at 6.004 GHz |

| band | tt | fast_mixed | slow_mixed | slow_cold, 85 C, 1.32 V | fast_hot, -40 C, 1.32 V |
|---|---|---|---|---|---|
| 0.96 to 1.61 GHz | 10.4 dB at 1.591 GHz | 14.7 dB at 1.609 GHz | 14.8 dB at 1.589 GHz | 10.6 dB at 1.610 GHz | 15.2 dB at 1.610 GHz |
| GNSS 1164 to 1240 MHz, 1 kHz | 3.6 dB | 4.9 dB | 8.0 dB | 3.8 dB | 5.5 dB |
| GNSS 1559 to 1610 MHz, 1 kHz | 3.4 dB | 4.7 dB | 7.8 dB | 3.6 dB | 5.2 dB |

The other bands hold more than 32 dB of margin in every case (the script prints each). The strongest pulse at the load is not the strongest in the 1.6 GHz band. slow_cold at 85 C and 1.32 V runs at 0.79 MHz, so its average power per MHz is lower than its pulse suggests, and tt sets the smallest margins.

The GNSS bands of the same rule (1164 to 1240 MHz and 1559 to 1610 MHz) are limited to -85.3 dBm in a 1 kHz bandwidth. A train without jitter has spectral lines at multiples of its rate, and each line falls inside one 1 kHz bandwidth. The script therefore takes the power of each line, 2 |A H(n/T)|^2 / (R T^2) for the line at n/T with H the damped sinusoid's transform, and compares the largest in each band with the limit. A test holds this line power against the 1 MHz bin of the average PSD. Note that dithering the pulse positions, which a later pulse-position modulation input would do, spreads each line over many 1 kHz bandwidths and lowers it.

![Average PSD of 1,000 model pulses at the five cases above against the FCC indoor mask, from the run above](spectrum.png)

The damped sinusoid rises at once, so it reads the peak 5 to 12 % high and the FWHM 17 to 29 ps narrow, and it holds 0.3 to 0.4 dB less energy than the bench pulse. The script compares the fit's transform with that of the bench pulse at each band's worst frequency. Near 1.6 GHz the fit is 0.3 to 2.3 dB high and at the GNSS lines 0.3 to 4.0 dB high, so the smallest margins are on the safe side. At 3.1 GHz it is 1.4 to 2.5 dB low and above 10.6 GHz from 0.6 dB low to 2.9 dB high, far inside the margins of those bands.

The model bench fits its own core run, which is driven from an edge_chain copy, and its pulse_peak, pulse_f0 and pulse_tau agree with the pulse bench within 1.1 %. Its pulse_delay differs by 1 to 46 ps, which moves every pulse alike and leaves the average spectrum unchanged. The script prints both sets.

The target does not check the peak limit of the same rule (0 dBm in 50 MHz). It is not simulated here.
