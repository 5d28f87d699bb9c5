# Catapulse

Catapulse is an impulse-radio UWB transmitter macro in IHP SG13G2 for battery-powered condition-monitoring tags. It sends a train of pulses of a few hundred picoseconds at about 1 MHz, centred in the 3.1 to 10.6 GHz band, from a 1.08 to 1.32 V supply, and draws about 11 uW at the typical corner.

An RC relaxation oscillator with a resistively fed-back CMOS Schmitt trigger sets the rate. Each rising clock edge is sharpened by a tapered inverter chain and differentiated by a MIM capacitor into a short positive spike on the base of a degenerated npn13G2. Its collector current rings an external LC tank (coil Q of 10) into the 50 ohm antenna. The impulse stage draws no bias current between pulses.

```
            +-----------+ vbp,vbn +------------+ clk  +------------+ edge  +-----------------------------+ out
 pd ---+--->| ptat_ref  |-------->| relax_osc  |----->| edge_chain |------>| pulse_core                  |-----+---- L_tank (Q=10) --- vdd
       |    +-----------+         +------------+      +------------+       |  3 inverters, C_d + R_d,    |     +---- C_tank --- 0
       +------------------------------^   pd, vbp ---------------------->|  bypassed pre-bias, clamp,  |     +---- C_blk -- 50 ohm -- 0
                                                                           |  degenerated npn13G2, decap |
                                                                           +-----------------------------+
```

## Results

Every figure below comes from the CI run of `signoff run signoff/catapulse.toml` on 2026-12-22, on the schematic (no block is drawn yet). Each is the worst case over the three corners (tt, slow_cold, fast_hot) and, where the row asks for it, over both supply limits and both temperature limits of each corner.

| row | limit | worst (schematic) | where | status |
|---|---|---|---|---|
| envelope FWHM | at most 350 ps | 166.8 ps | fast_hot, 85 C, 1.08 V | met |
| peak at the 50 ohm load | at least 100 mV | 110.4 mV | slow_cold, 85 C, 1.08 V | met |
| in-band energy, 3.1 to 10.6 GHz | at least 70 % | 87.0 % | slow_cold, -40 C, 1.32 V | met |
| collector maximum | at most 1.6 V | 1.534 V | fast_hot, -40 C, 1.32 V | met |
| repetition rate | 0.65 to 1.4 MHz | 0.769 to 1.197 MHz | slow_cold, -40 C, 1.08 V and fast_hot, 85 C, 1.32 V | met |
| repetition rate, 30 mismatch samples a corner | 0.65 to 1.4 MHz | 0.761 to 1.210 MHz | slow_cold and fast_hot | met |
| repetition rate within 20 % of 1 MHz (stretch) | 0.8 to 1.2 MHz | 0.769 MHz | slow_cold, -40 C, 1.08 V | missed, gates nothing |
| clean pulse periods, tt | at least 3 | 7 | tt | met |
| clean pulse periods | at least 3 | 5 | slow_cold | met |
| first valid pulse after enable | at most 3 us | 0.671 us | slow_cold | met |
| average supply power | at most 30 uW | 10.91 uW | tt | met |
| power-down current | at most 500 nA | 361 nA | fast_hot | met |
| timing capacitor in power-down | at most 50 mV | 0.0003 mV | fast_hot | met |
| reference start-up | at most 1 us | 0.583 us | tt | met |
| reference loop gain | at most 0.7 | 0.320 | slow_cold | met |
| model rate against transistors | at most 3 % | not built | | in signoff/pending |

In the same run the rate at tt is 0.948 MHz, and the peak at tt spans 120.3 mV (85 C, 1.08 V) to 248 mV (-40 C, 1.32 V). The pulse rows are specified on the extracted core, and until pulse_core is drawn they are judged on its schematic. Everything that is not met or not built yet is listed in signoff/pending, which `make test` prints. The crossing corners and a time-step check, run outside CI, are in doc/outside_ci.md.

![Pulse at the load from `make bench BENCH=pulse CORNER=tt` on 2026-12-22, schematic, at the weakest and strongest supply and temperature](doc/pulse.png)

![Pulse train after enable from `make` (bench tx at tt) on 2026-12-22, schematic](doc/train.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | common ground of all blocks |
| pd | input | power-down, active high, CMOS level |
| out | output | collector of the impulse stage, to the external tank and antenna |

The external network of benches/antenna_lc.spice is part of every bench: 0.35 nH with a coil Q of 10 from the supply to out, 1.65 pF from out to ground (pad and ESD included), and the 50 ohm antenna through 10 pF.

## Tools

You need these on the machine:
- ngspice 45 or later, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`;
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list;
- Python 3.11 with the packages of requirements.txt (numpy, scipy, matplotlib, pygmid, pytest), which `make` installs;
- GNU make and patch.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the sizing tables and runs the whole transmitter (bench tx) at tt, printing its figures |
| `make test` | runs the Python tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |

While designing, `make bench BENCH=osc CORNER=slow_cold` runs one bench at one corner, and `make plots` redraws the plots in doc/. The sizing tables (gm/ID, current density and intrinsic gain of sg13_lv_nmos and sg13_lv_pmos, npn13G2 Ic, gm, fT and Vbe, inverter delay against fan-out) are written to build/tables by `make tables`.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one subcircuit a file; catapulse.spice only wires the blocks |
| benches/ | ngspice decks and the external network |
| catapulse/ | Python: sizing tables, pulse and train metrics, post scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, cases/ for inputs written here, faults/ for planted bugs |
| doc/ | design review, failures, plots |

The pulse metrics can also be used alone: `python3 -m catapulse.pulse FILE` reads a two-column wrdata file of one pulse and prints `fwhm_ps`, `peak_mv` and `inband_pct`, or exits non-zero with the reason why the waveform cannot be measured.
