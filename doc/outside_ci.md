# Runs outside CI

## Crossing corners

Before the corners are closed, every block's shortest bench is run once at the crossings that the specification's ranges allow, outside CI. `make crossings` runs the ref, osc, pulse, tx and sleep benches through `signoff sim` at the three corners of benches/crossings.toml. The osc and pulse benches are also held at both supply limits and both temperature limits there, as in sign-off. CI runs slow and cold (ss, 1.08 V, -40 C) as the slow_cold corner.

| corner | process | supply | temperature | resistors, MIM, HBT |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fast_passives | ss | 1.08 V | -40 C | bcs |
| fast_slow_passives | ff | 1.32 V | 85 C | wcs |

The run `make crossings` of 2026-12-22 at commit 62f7f6a, with pulse_core extracted from its layout and the other blocks as schematics, met every row at every crossing. The worst figure of each row is below.

| row | limit | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| rate | 0.65 to 1.4 MHz | 1.148 to 1.197 | 1.100 to 1.159 | 0.788 to 0.827 |
| peak | at least 100 mV | 107.2 | 103.4 | 139.9 |
| collector | at most 1.6 V | 1.462 | 1.491 | 1.478 |
| collector through the train | at most 1.6 V | 1.218 | 1.247 | 1.491 |
| peak collector current | at most 24 mA | 13.5 | 16.4 | 18.6 |
| clamp vce while it conducts | at most 1.6 V | 1.011 | 1.125 | 1.172 |
| fwhm | at most 350 ps | 179.6 | 185.1 | 162.0 |
| inband | at least 70 % | 91.2 | 86.1 | 87.3 |
| clean periods | at least 3 | 9 | 8 | 6 |
| first pulse | at most 3 us | 0.492 | 0.463 | 0.764 |
| power | at most 30 uW (tt only) | 15.39 | 10.96 | 18.63 |
| power-down current | at most 500 nA (fast_hot only) | 309 | 0.44 | 372 |
| reference start-up | at most 1 us | 0.612 | 0.703 | 0.731 |

No block stopped working and no row missed, so no crossing case was added as a row. Note that the weakest crossing pulse, 103.4 mV at slow_fast_passives, -40 C, 1.08 V, has less margin than any locked corner. An earlier run of the same target on the core with a two-diode rail missed at two crossings (98.1 mV with fast transistors and slow passives, 26.5 mA with slow transistors and fast passives), and the rail was redesigned (see doc/failures.md). The mixed corners slow_mixed and fast_mixed, with rppd and cap_cmim crossed, are locked corners now and run in CI.

## Time step

The pulse bench lets the truncation-error control refine a 0.2 ns step with `trtol=1`. It was compared once with a run whose maximum step is 2 ps with the default `trtol`, on 2026-12-22 at commit 62f7f6a, on the extracted core at its weakest case (fast_hot, -40 C, 1.32 V).

| figure | bench step | fine step |
|---|---|---|
| peak_mv | 107.2 | 106.9 |
| fwhm_ps | 179.6 | 177.5 |
| inband_pct | 91.21 | 91.24 |
| ic_peak_ma | 10.06 | 10.06 |
| vc_max_v | 1.4228 | 1.4224 |

The bench step reads the peak 0.3 mV high and the FWHM 2 ps wide. The tx and sleep benches limit the step to 0.5 ns, because 1 and 2 ns let the cold HBT models stall at the first clk edge. An earlier comparison of the tx bench at tt, at 1 ns against 0.1 ns, agreed in power and clean periods.
