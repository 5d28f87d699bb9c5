# Catapulse

Catapulse is an impulse-radio UWB transmitter macro in IHP SG13G2 for battery-powered condition-monitoring tags. It sends a train of pulses of a few hundred picoseconds at about 1 MHz, centred in the 3.1 to 10.6 GHz band, from a 1.08 to 1.32 V supply, and draws about 14 uW at the typical corner.

An RC relaxation oscillator with a resistively fed-back CMOS Schmitt trigger sets the rate. Each rising clock edge is sharpened by a tapered inverter chain and differentiated by a MIM capacitor into a short positive spike on the base of a degenerated npn13G2. Its collector current rings an external LC tank (coil Q of 10) into the 50 ohm antenna.

The last inverter of pulse_core runs from vreg, a regulated rail of about 0.75 to 1.0 V, so the spike does not follow the supply. vreg is set by a long NMOS diode over an rhigh resistor, fed from the reference and buffered by a PMOS follower onto 3.0 pF of MIM. It rises when hot, on slow devices and with high rhigh, which offsets the weaker HBT and slower edges there. The pre-bias of the impulse stage follows a replica npn13G2 through a PMOS level shift and a PMOS follower, with an NMOS booster that charges its bypass after enable. Between pulses the impulse stage idles near 0.25 uA at tt, and the rest of pulse_core's bias (rail, pre-bias and mirrors) draws about 5.7 uA.

```
            +-----------+ vbp,vbn +------------+ clk  +------------+ edge  +-----------------------------+ out
 pd ---+--->| ptat_ref  |-------->| relax_osc  |----->| edge_chain |------>| pulse_core                  |-----+---- L_tank (Q=10) --- vdd
       |    +-----------+         +------------+      +------------+       |  3 inverters, C_d + R_d,    |     +---- C_tank --- 0
       +------------------------------^   pd, vbp ---------------------->|  bypassed pre-bias, clamp,  |     +---- C_blk -- 50 ohm -- 0
                                                                           |  degenerated npn13G2, decap |
                                                                           +-----------------------------+
```

## Results

Every figure below comes from `signoff run signoff/catapulse.toml` at commit 240e5cf on 2026-12-22, whose verdict was SIGNOFF PASS, and the core row from `signoff run signoff/pulse_core.toml` in the same tree, also SIGNOFF PASS. The CI run of `bash .ci/run` on a clean clone at commit afdd257 gave the same verdicts and worst figures. Each is the worst case over the five corners (tt, slow_cold, fast_hot, slow_mixed, fast_mixed) and, where the row asks for it, over both supply limits and both temperature limits of each corner. In every pulse, tx, sleep, ref and model run, pulse_core is its netlist extracted from the drawn layout (the run folders' cells.spice starts with "pulse_core, extracted by Magic"), and the other blocks are schematics. signoff's own table labels these rows "on the schematic" because most blocks are. The schematic column for the pulse rows comes from `signoff sim ... --schematic` at commit 62f7f6a. The schematic has since written the reference resistor in its drawn three-stripe form, and that column was not run again. The [datasheet](doc/datasheet.md) gives the minimum, typical and maximum of every figure, the idle current of each block and the external network.

| row | limit | worst | where | from | schematic worst | margin | status |
|---|---|---|---|---|---|---|---|
| envelope FWHM | at most 350 ps | 179.6 ps | fast_hot, -40 C, 1.32 V | extracted core | 177.8 ps | 170 ps | met |
| peak at the 50 ohm load | at least 100 mV | 107.2 mV | fast_hot, -40 C, 1.32 V | extracted core | 119.6 mV | 7.2 mV | met |
| in-band energy, 3.1 to 10.6 GHz | at least 70 % | 84.9 % | slow_cold, -40 C, 1.08 V | extracted core | 85.4 % | 14.9 % | met |
| collector maximum | at most 1.6 V | 1.490 V | slow_cold, 85 C, 1.32 V | extracted core | 1.502 V | 0.110 V | met |
| core peak, pulse_core alone | at least 100 mV | 108.1 mV | slow_mixed | extracted core | | 8.1 mV | met |
| clamp vce while it conducts (own row) | at most 1.6 V | 1.262 V | slow_cold, 85 C, 1.32 V | extracted core | 1.300 V | 0.34 V | met |
| clamp vce, sleep bench (own row) | at most 1.6 V | 0 V, never conducts | every corner | extracted core | | | met |
| collector from enable through the train (own row) | at most 1.6 V | 1.511 V | fast_mixed | extracted core | 1.510 V | 0.089 V | met |
| peak collector current (own row) | at most 24 mA | 19.2 mA | slow_cold, -40 C, 1.32 V | extracted core | 20.9 mA | 4.8 mA | met |
| replica mirror headroom (own row) | at least 0.15 V | 0.387 V | slow_cold, -40 C, 1.08 V | extracted core | 0.387 V | 0.237 V | met |
| repetition rate | 0.65 to 1.4 MHz | 0.769 to 1.197 MHz | slow_cold, -40 C, 1.08 V and fast_hot, 85 C, 1.32 V | schematic | | | met |
| repetition rate, 30 mismatch samples a corner | 0.65 to 1.4 MHz | 0.761 to 1.210 MHz | slow_cold and fast_hot | schematic | | | met |
| repetition rate within 20 % of 1 MHz (stretch) | 0.8 to 1.2 MHz | 0.769 MHz | slow_cold, -40 C, 1.08 V | schematic | | | missed, gates nothing |
| clean pulse periods, tt | at least 3 | 7 | tt | extracted core | | | met |
| clean pulse periods | at least 3 | 5 | slow_cold | extracted core | | | met |
| first valid pulse after enable | at most 3 us | 0.671 us | slow_cold | extracted core | | | met |
| average supply power | at most 30 uW | 14.35 uW | tt | extracted core | | | met |
| power-down current | at most 500 nA | 371.6 nA | fast_hot | extracted core | | | met |
| timing capacitor in power-down | at most 50 mV | 0.0003 mV | fast_hot | extracted core | | | met |
| reference start-up | at most 1 us | 0.798 us | fast_mixed | extracted core as load | | | met |
| reference loop gain | at most 0.7 | 0.322 | slow_mixed | schematic | | | met |
| rate of the SystemVerilog model against the transistors | at most 3 % | 0.66 % | slow_cold | model against block runs | | 2.34 % | met |

In the same run the rate at tt is 0.930 to 0.960 MHz, and the peak at tt spans 134.9 mV (85 C, 1.08 V) to 176.6 mV (85 C, 1.32 V). Extraction costs the weakest case between 11 mV (slow_mixed, 85 C, 1.08 V) and 19 mV (fast_hot, -40 C, 1.32 V). The long-train spectrum of the model meets the FCC indoor UWB mask by at least 10.4 dB, and its lines in the GNSS bands stay 3.4 dB under their 1 kHz limit (`make spectrum` at commit fea3327, recorded in doc/outside_ci.md). Everything that is not met is listed in signoff/pending, which `make test` prints. The crossing corners and a time-step check, run outside CI, are in doc/outside_ci.md.

Note these limits of the impulse stage:
- The npn13G2 model states its range as vbe 0.65 to 0.96 V. At -40 C the impulse stage's vbe peaks above it, at up to 1.031 V (slow_cold, -40 C, 1.32 V on the extracted core), so the figures at -40 C rely on the model outside its stated vbe range. The peak current stays within the stated 24 mA.
- The first pulse after enable is stronger than the later ones, up to 1.8 times at fast_mixed on the extracted core (220.6 against about 123 mV in the tx bench), because vreg starts about 60 mV high while the reference settles. The collector then reaches 1.511 V, which the collector_train row holds at 1.6 V.
- The emitter path of the impulse stage (XQ1 emitter to the vss port, R_E excluded) is 0.065 ohm, which `make layout` prints from the sheet resistance and squares drawn. The extraction carries capacitance only, so this resistance is not in the simulated netlist. At about 3 mV of peak per ohm it costs about 0.2 mV.

![Pulse at the load from `make bench BENCH=pulse CORNER=tt` on 2026-12-22, extracted pulse_core, at the weakest and strongest supply and temperature](doc/pulse.png)

![Pulse train after enable from `make` (bench tx at tt) on 2026-12-22, extracted pulse_core](doc/train.png)

![pulse_core as drawn by layout/pulse_core.py, 138.5 x 79.9 um](doc/layout.png)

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
- KLayout 0.30 or later on the PATH as `klayout`, which draws pulse_core with the kit's PCells;
- Icarus Verilog 12 or later (`iverilog` and `vvp`), which runs the SystemVerilog model;
- GNU make and patch.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the sizing tables, draws pulse_core and runs the whole transmitter (bench tx) at tt on its extracted netlist, printing its figures |
| `make test` | runs the Python tests, draws pulse_core and runs `signoff run` on each configuration in signoff/, then prints signoff/pending |

While designing, `make bench BENCH=osc CORNER=slow_cold` runs one bench at one corner, `make layout` writes build/gds/pulse_core.gds and prints the emitter-path resistance, and `make plots` redraws the plots in doc/. signoff/pulse_core.toml signs off the drawn core alone: DRC, LVS and the core bench on its extracted netlist, and the planted layout fault. `make crossings` runs every block's shortest bench at the crossing corners of benches/crossings.toml. The model bench (`make bench BENCH=model CORNER=fast_hot`) measures the oscillator's parameters from block runs at the corner, runs the SystemVerilog model in Icarus and prints its rate against the transistors'. `make spectrum` runs the model for 1,000 pulses at tt, slow_mixed and fast_mixed and compares the spectrum at the load with the FCC indoor UWB mask. The sizing tables (gm/ID, current density and intrinsic gain of sg13_lv_nmos and sg13_lv_pmos, npn13G2 Ic, gm, fT and Vbe, inverter delay against fan-out) are written to build/tables by `make tables`.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one subcircuit a file; catapulse.spice only wires the blocks |
| benches/ | ngspice decks and the external network |
| catapulse/ | Python: sizing tables, pulse and train metrics, post scripts, the model bench and the spectrum |
| model/ | the real-number SystemVerilog model and its testbench |
| layout/ | the KLayout script that draws pulse_core, and its plot |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest cases, cases/ for inputs written here, faults/ for planted bugs |
| doc/ | design review, failures, plots |

The pulse metrics can also be used alone: `python3 -m catapulse.pulse FILE` reads a two-column wrdata file of one pulse and prints `fwhm_ps`, `peak_mv` and `inband_pct`, or exits non-zero with the reason why the waveform cannot be measured.
