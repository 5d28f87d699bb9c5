# Catapulse

Catapulse is an impulse-radio UWB transmitter macro in IHP SG13G2 for battery-powered condition-monitoring tags. It sends a train of pulses of a few hundred picoseconds at about 1 MHz, centred in the 3.1 to 10.6 GHz band, from a 1.08 to 1.32 V supply, and draws about 15.7 uW at the typical corner, 16.5 pJ a pulse. In power-down it draws 4.7 nA at tt and 119 nA at fast_hot, 85 C, 1.32 V.

An RC relaxation oscillator with a resistively fed-back CMOS Schmitt trigger sets the rate. Each rising clock edge is sharpened by a tapered inverter chain and differentiated by a MIM capacitor into a short positive spike on the base of a degenerated npn13G2 stage of four separate devices. Its collector current rings an external LC tank (coil Q of 10) into the 50 ohm antenna.

The last inverter of pulse_core runs from vreg, a regulated rail of about 0.76 to 0.97 V, so the spike does not follow the supply. vreg is set by two stacked NMOS diodes fed from the reference and buffered by a PMOS follower onto 4.1 pF of MIM. No resistor carries that current, so the rail moves with the current's mismatch only through the diodes' overdrive. It rises when hot and on slow devices, which offsets the weaker HBT and slower edges there. The reference averages its HBTs over four Q1 and thirty-two Q2 devices. The pre-bias of the impulse stage follows a replica of four npn13G2 devices through a PMOS level shift and a PMOS follower, with an NMOS booster that charges its 9.6 pF bypass after enable.

The data input moves each pulse by half a period. edge_chain makes two one-shots from the clock, rose after each rising edge and fell after each falling edge, and ppm_logic passes rose when its bit is 0 and fell when it is 1. The bit is taken from data at the end of fell, so the bit loaded in one frame steers the next. ppm_logic is written in SystemVerilog and taken through the stock OpenROAD flow, and every bench of the whole macro runs its routed netlist of four standard cells (two latches, an inverter and a mux). frame is the clock buffered for a 1 pF pad, and the host changes data after frame rises. A receiver with hysteresis drives every power-down switch of the macro from pd, and clears the register in power-down and while the reference has not started.

```
      +-------------+ pdi  +-----------+ vbp,vbn +------------+ clk  +------------+ rose, fell +-----------+
 pd ->| pd_receiver |----->| ptat_ref  |-------->| relax_osc  |----->| edge_chain |----------->| ppm_logic |<- data
      +-------------+      +-----------+         +------------+      |            |<-----------|           |
        |  clr ------------------------------------------------------|----------->|    fire    +-----------+
        |                                                             |            |--> frame
        +-- pdi to every block                                        +------------+
                                                                           | edge
                                                                      +-----------------------------+ out
                                                                      | pulse_core                  |-----+---- L_tank (Q=10) --- vdd
                                                                      |  3 inverters, C_d + R_d,    |     +---- C_tank --- 0
                                                                      |  bypassed pre-bias, clamp,  |     +---- C_blk -- 50 ohm -- 0
                                                                      |  degenerated npn13G2, decap |
                                                                      +-----------------------------+
```

## Results

Every extracted figure below comes from the CI run of `bash .ci/run` on a clean clone at commit 0e88dea on 2026-12-23, which took 23.1 minutes, over the 20 minutes that the architecture allows (see signoff/pending). Its `signoff run signoff/catapulse.toml` ended SIGNOFF OPEN: every row built so far is met, and the ppm row, whose bench is not built yet, stands in signoff/pending with the other parts not built. pulse_core in that run is the netlist extracted from its layout (the run folders' cells.spice starts with "pulse_core, extracted by Magic"), and the other blocks are schematics. signoff's own table labels these rows "on the schematic" because most blocks are. The core row comes from `signoff run signoff/pulse_core.toml` in the same CI run, with the verdict SIGNOFF PASS. The schematic column comes from `signoff sim signoff/catapulse.toml pulse --schematic --samples 0` at commit eb49490, whose circuits are those of 0e88dea. Each figure is the worst case over the five corners (tt, slow_cold, fast_hot, slow_mixed, fast_mixed) and, where the row asks for it, over both supply limits and both temperature limits of each corner. The [datasheet](doc/datasheet.md) gives the minimum, typical and maximum of every figure, the idle current of each block, each block's share of the power-down current and the external network.

| row | limit | worst | where | from | schematic worst | margin | status |
|---|---|---|---|---|---|---|---|
| envelope FWHM | at most 350 ps | 164.8 ps | fast_hot, 85 C, 1.08 V | extracted core | 164.5 ps | 185.2 ps | met |
| peak at the 50 ohm load | at least 100 mV | 130.9 mV | slow_mixed, 85 C, 1.08 V | extracted core | 141.6 mV | 30.9 mV | met |
| peak under mismatch, mean less three sigma of 30 samples | at least 100 mV | 111.4 mV | slow_mixed, -40 C, 1.08 V | extracted core | | 11.4 mV | met |
| in-band energy, 3.1 to 10.6 GHz | at least 70 % | 75.8 % | slow_cold, -40 C, 1.08 V | extracted core | 77.8 % | 5.8 % | met |
| collector maximum | at most 1.6 V | 1.523 V | fast_mixed, 85 C, 1.32 V | extracted core | 1.532 V | 0.077 V | met |
| core peak, pulse_core alone | at least 100 mV | 126.0 mV | slow_mixed | extracted core | | 26.0 mV | met |
| clamp vce while it conducts (own row) | at most 1.6 V | does not conduct (0 V) | every corner and limit | extracted core | does not conduct | | met |
| clamp vce, four power-down entries (own row) | at most 1.6 V | does not conduct (0 V) | every corner | extracted core | | | met |
| collector from enable through the train (own row) | at most 1.6 V | 1.531 V | fast_hot | extracted core | | 0.069 V | met |
| peak collector current (own row) | at most 24 mA | 22.6 mA | fast_mixed, 85 C, 1.32 V | extracted core | 23.6 mA | 1.4 mA | met |
| replica mirror headroom (own row) | at least 0.15 V | 0.388 V | slow_cold, -40 C, 1.08 V | extracted core | 0.388 V | 0.238 V | met |
| repetition rate | 0.65 to 1.4 MHz | 0.770 to 1.199 MHz | slow_cold, -40 C, 1.08 V and fast_hot, 85 C, 1.32 V | schematic | | | met |
| repetition rate, 30 mismatch samples a corner | 0.65 to 1.4 MHz | 0.755 to 1.212 MHz | slow_cold and fast_hot | schematic | | | met |
| repetition rate within 20 % of 1 MHz, trimmed (stretch) | 0.8 to 1.2 MHz | not built | | | | | not built, gates nothing |
| clean pulse periods, tt | at least 3 | 6 | tt | extracted core | | | met |
| clean pulse periods, every supply and temperature limit | at least 3 | 5 | slow_cold, -40 C, 1.08 V | extracted core | | | met |
| first valid pulse after enable, every supply and temperature limit | at most 3 us | 1.629 us | slow_cold, -40 C, 1.08 V | extracted core | | 1.371 us | met |
| average supply power | at most 30 uW | 15.68 uW | tt | extracted core | | | met |
| power-down current | at most 500 nA | 119.1 nA | fast_hot | extracted core | | 380.9 nA | met |
| timing capacitor in power-down | at most 50 mV | 0.0003 mV | fast_hot | extracted core | | | met |
| reference start-up | at most 1 us | 0.874 us | slow_cold | extracted core as load | | 0.126 us | met |
| reference loop gain | at most 0.7 | 0.269 | slow_cold | schematic | | | met |
| rate of the SystemVerilog model against the transistors | at most 3 % | 0.66 % | slow_cold | model against block runs | | 2.34 % | met |
| failed checks of the logic bench around the model | 0 | 0 | Icarus, 98 frames | RTL | | | met |
| logic outputs unknown after reset | 0 | 0 | Icarus | RTL | | | met |
| violations after the stock flow | 0 | 0 | routing, antenna, unrouted nets | ppm_logic routed | | | met |
| setup slack, 5 % derate | at least 0 ns | 1.683 ns | slow and fast Liberty | ppm_logic routed | | | met |
| hold slack, 5 % derate | at least 0 ns | 302.3 ns | slow and fast Liberty | ppm_logic routed | | | met |
| frames at the position of their bit | at least 8 | not built | | | | | not built |

The clamp rows read 0 V because the clamp carries no more than 1 uA in any run: since the power-down repair the last inverter's falling edge is slower, so the negative spike stays within what the base node takes. The rows still hold the clamp's vce at 1.6 V if it conducts. The mismatch row runs 30 fixed-seed samples at each supply and temperature limit of fast_hot and slow_mixed. Its worst case, slow_mixed at -40 C and 1.08 V, has a mean of 133.4 mV and a sigma of 7.3 mV; at 85 C and 1.08 V the sigma is 4.8 mV and the mean less three sigma 118.3 mV. The aim of a sigma of 5 mV or less is therefore met when hot and missed by 2.3 mV when cold. At tt the energy per pulse is 16.5 pJ (15.68 uW at 0.948 MHz in the same run's tx bench). Of it, the bias that runs between pulses, ptat_ref at 1.29 uA and pulse_core's rail and pre-bias at 6.01 uA (the model bench's block runs at tt, 1.2 V), takes 9.2 pJ, or 56 %. The peak at tt spans 161.8 mV (-40 C, 1.08 V) to 206.7 mV (85 C, 1.32 V). Everything that is not met or not built is listed in signoff/pending, which `make test` prints. The crossing corners, the spectrum and a time-step check, run outside CI, are in doc/outside_ci.md.

Note these limits of the impulse stage:
- The npn13G2 model states its range as vbe 0.65 to 0.96 V. At -40 C the impulse stage's vbe peaks above it, at up to 1.028 V on the extracted core, so the figures at -40 C rely on the model outside its stated vbe range. The peak current stays within the stated 24 mA. The ic_peak row reads the current at pulse_core's out port, because the extracted netlist renumbers the four parallel devices; that current also carries the out node's own capacitance, which on the schematic adds 0.4 % to the devices' summed collector current.
- The first pulse after enable is 1.007 to 1.132 times the later ones over every corner and limit on the extracted core, since relax_osc holds its first edge until the drive rail has settled (see the datasheet). The collector through the train reaches 1.531 V at fast_hot, which the collector_train row holds at 1.6 V.
- The power-down current at fast_hot is 119 nA, within the architecture's budget of 300 nA, which must also hold the one-shots, the frame buffer and ppm_logic once the modulation is in. pulse_core takes 63 nA of it, and the datasheet gives each block's share.
- The emitter path of the impulse stage (the XQ1 emitters to the vss port, R_E excluded) is 0.058 ohm, which `make layout` prints from the sheet resistance, the vias and the squares drawn. The extraction carries capacitance only, so this resistance is not in the simulated netlist.

![Pulse at the load from `signoff sim signoff/catapulse.toml pulse --corner tt` at commit 7ae6b28 on 2026-12-23, extracted pulse_core, at 85 C and 1.08 V and at -40 C and 1.32 V](doc/pulse.png)

![Pulse train after enable from `signoff sim signoff/catapulse.toml tx --corner tt --at vdd=1.08,1.2,1.32` (the 1.2 V run) at commit 7ae6b28 on 2026-12-23, extracted pulse_core](doc/train.png)

![pulse_core as drawn by layout/pulse_core.py, 181.1 x 123.2 um](doc/layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | common ground of all blocks |
| pd | input | power-down, active high, CMOS level, through a receiver with 0.24 to 0.33 V of hysteresis |
| data | input | pulse position, CMOS level. The bit present at the end of a frame's falling-edge one-shot (5 to 12 ns after frame falls) steers the next frame: 0 sends its pulse at the frame's start, 1 half a period later |
| frame | output | clk buffered for a 1 pF pad, rising at each frame's start. Change data after frame rises |
| out | output | collector of the impulse stage, to the external tank and antenna |

The external network of benches/antenna_lc.spice is part of every bench: 0.35 nH with a coil Q of 10 from the supply to out, 1.65 pF from out to ground (pad and ESD included), and the 50 ohm antenna through 10 pF.

## Tools

You need these on the machine:
- ngspice 45 or later, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`;
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list;
- Python 3.11 with the packages of requirements.txt (numpy, scipy, matplotlib, pygmid, pytest), which `make` installs;
- KLayout 0.30 or later on the PATH as `klayout`, which draws pulse_core with the kit's PCells;
- Icarus Verilog 12 or later (`iverilog` and `vvp`), which runs the SystemVerilog model and the logic benches;
- the OpenROAD flow scripts at `$FLOW_HOME` with the ihp-sg13g2 platform, and `yosys` and `openroad` on the PATH, which take ppm_logic to placed and routed standard cells;
- GNU make and patch.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the sizing tables, draws pulse_core and runs the whole transmitter (bench tx) at tt on its extracted netlist, printing its figures |
| `make test` | runs ppm_logic through the stock flow when its inputs have changed, draws pulse_core, and runs the Python tests while `signoff run` runs on the configurations in signoff/ side by side (catapulse on every core, the others on one job each; logs in build/signoff-NAME.log), then prints each log and signoff/pending |

While designing, `make bench BENCH=osc CORNER=slow_cold` runs one bench at one corner, `make layout` writes build/gds/pulse_core.gds and prints the emitter-path resistance, and `make plots` redraws the plots in doc/. signoff/pulse_core.toml signs off the drawn core alone: DRC, LVS and the core bench on its extracted netlist, and the planted layout fault. `make crossings` runs every block's shortest bench at the crossing corners of benches/crossings.toml. The model bench (`make bench BENCH=model CORNER=fast_hot`) measures the oscillator's parameters from block runs at the corner, runs the SystemVerilog model in Icarus and prints its rate against the transistors'. `make spectrum` runs the model for 1,000 pulses at every corner's supply and temperature limits, 20 cases in parallel, compares the spectrum at the load with the FCC indoor UWB mask and the GNSS lines, and prints the worst case of each band. `signoff sim benches/crossings.toml shares --corner fast_hot` gives the power-down current of each block through its own ammeter, and after a sign-off run `python3 -m catapulse.cost build/signoff/catapulse build/signoff/pulse_core` prints each bench's CPU time per run. `make logic` runs ppm_logic through the stock flow (logic/flow.sh, results under build/flow) when its RTL, constraints, configuration or script have changed, and writes its routed netlist as a SPICE subcircuit of the kit's standard cells to build/logic/ppm_logic.spice. `make bench BENCH=flow` prints its violations, slack, area and cell count, and `make bench BENCH=logic` runs the self-checking Icarus bench of ppm_logic around the model (`python3 -m catapulse.logic bench`). The sizing tables (gm/ID, current density and intrinsic gain of sg13_lv_nmos and sg13_lv_pmos, npn13G2 Ic, gm, fT and Vbe, inverter delay against fan-out) are written to build/tables by `make tables`.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one subcircuit a file; catapulse.spice only wires the blocks |
| benches/ | ngspice decks and the external network |
| catapulse/ | Python: sizing tables, pulse and train metrics, post scripts, the model bench and the spectrum |
| model/ | the real-number SystemVerilog model and its testbench |
| logic/ | ppm_logic in SystemVerilog, its Icarus benches, and its flow script, configuration and constraints |
| layout/ | the KLayout script that draws pulse_core, and its plot |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest cases, cases/ for inputs written here, faults/ for planted bugs |
| doc/ | design review, failures, plots |

The pulse metrics can also be used alone: `python3 -m catapulse.pulse FILE` reads a two-column wrdata file of one pulse and prints `fwhm_ps`, `peak_mv` and `inband_pct`, or exits non-zero with the reason why the waveform cannot be measured.
