# Runs outside CI

## Crossing corners

Before the corners are closed, every block's shortest bench is run once at the crossings that the specification's ranges allow, outside CI. `make crossings` runs the ref, osc, pulse, tx and sleep benches through `signoff sim` at the three corners of benches/crossings.toml. The osc and pulse benches are also held at both supply limits and both temperature limits there, as in sign-off. CI runs slow and cold (ss, 1.08 V, -40 C) as the slow_cold corner.

| corner | process | supply | temperature | resistors, MIM, HBT |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fast_passives | ss | 1.08 V | -40 C | bcs |
| fast_slow_passives | ff | 1.32 V | 85 C | wcs |

The run `make crossings` of 2026-12-22, on the schematic, met every row at every crossing. The worst figure of each row is below.

| row | limit | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| rate | 0.65 to 1.4 MHz | 1.148 to 1.197 | 1.100 to 1.159 | 0.788 to 0.827 |
| peak | at least 100 mV | 128.5 | 112.9 | 123.7 |
| collector | at most 1.6 V | 1.534 | 1.527 | 1.494 |
| fwhm | at most 350 ps | 166.8 | 167.8 | 154.5 |
| inband | at least 70 % | 89.5 | 89.5 | 87.1 |
| clean periods | at least 3 | 9 | 8 | 6 |
| first pulse | at most 3 us | 0.492 | 0.463 | 0.764 |
| power | at most 30 uW (tt only) | 11.18 | 7.73 | 14.43 |
| power-down current | at most 500 nA (fast_hot only) | 299 | 0.29 | 361 |
| reference start-up | at most 1 us | 0.464 | 0.466 | 0.548 |

No block stopped working, so no crossing case was added as a row. An earlier run of the same target found the pulse bench's operating point failing at slow_fast_passives, -40 C, 1.08 V, and the bench was mended (see doc/failures.md).

## Time step

The pulse bench lets the truncation-error control refine a 0.2 ns step with `trtol=1`, and the tx bench caps the step at 1 ns. Each was compared once with a run whose maximum step is 2 ps (pulse, default `trtol`) or 0.1 ns (tx), on 2026-12-22, before the pre-bias bypass was raised from 2.0 to 2.65 pF. Both step sizes ran on the same netlist.

| bench and case | figure | bench step | fine step |
|---|---|---|---|
| pulse, ss, 85 C, 1.08 V | peak_mv | 110.6 | 110.8 |
| pulse, ss, 85 C, 1.08 V | fwhm_ps | 155.1 | 153.3 |
| pulse, ff, -40 C, 1.32 V | peak_mv | 264.3 | 264.3 |
| pulse, ff, -40 C, 1.32 V | inband_pct | 89.39 | 89.34 |
| tx, tt | power_uw | 10.99 | 10.99 |
| tx, tt | clean_periods | 7 | 7 |

The fine pulse runs took about 330 s each and the fine tx run 57 s, against 7 s and 13 s for the benches.
