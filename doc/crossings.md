# Crossing runs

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
| peak | at least 100 mV | 135.5 | 118.6 | 129.2 |
| collector | at most 1.6 V | 1.542 | 1.534 | 1.499 |
| fwhm | at most 350 ps | 165.9 | 167.0 | 154.0 |
| inband | at least 70 % | 89.5 | 89.5 | 87.2 |
| clean periods | at least 3 | 9 | 8 | 6 |
| first pulse | at most 3 us | 0.492 | 0.463 | 0.764 |
| power | at most 30 uW (tt only) | 11.25 | 7.80 | 14.55 |
| power-down current | at most 500 nA (fast_hot only) | 299 | 0.29 | 361 |
| reference start-up | at most 1 us | 0.491 | 0.508 | 0.548 |

No block stopped working, so no crossing case was added as a row.
