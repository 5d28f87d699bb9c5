# Catapulse

Catapulse is an impulse-radio UWB transmitter macro in IHP SG13G2 for battery-powered condition-monitoring tags. It sends a train of pulses of a few hundred picoseconds at about 1 MHz, centred in the 3.1 to 10.6 GHz band, from a 1.08 to 1.32 V supply, and draws 17.49 uW at the typical corner, 18.4 pJ a pulse (tx bench, data low, in the CI run at commit c51649c). In power-down it draws 7.7 nA at tt with data low (shares bench, `signoff sim benches/crossings.toml shares` at commit 82a5dab, whose circuits are those of c51649c) and 200.4 nA at fast_hot, 85 C, 1.32 V with data high (sleep bench in the CI run at commit c51649c).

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

The figures below come from the CI run of `bash .ci/run` on a clean clone at commit c51649c on 2026-12-23, which took 58.0 minutes, over the 25 minutes that the architecture allows with the modulation (see signoff/pending). Its `signoff run signoff/catapulse.toml` ended SIGNOFF FAIL, because the pulse bench's post cut each pulse 3 ns after the rising clk edge, and at slow_cold and slow_mixed at -40 C the slowed fire buffer puts the peak later, so those runs gave no value. The next commit cuts the pulse 5 ns after the edge. The pulse rows below come from `signoff sim signoff/catapulse.toml pulse -j 8` on that commit, whose circuits are those of c51649c, and no whole CI run was made after it. Every other row was met except stray_pulses, which stands in signoff/pending. pulse_core in these runs is the netlist extracted from its layout, and the other blocks, ppm_logic's routed standard cells included, are schematics. signoff's own table labels these rows "on the schematic" because most blocks are. The core row comes from `signoff run signoff/pulse_core.toml` in the same CI run, with the verdict SIGNOFF PASS. Each figure is the worst case over the five corners (tt, slow_cold, fast_hot, slow_mixed, fast_mixed) and, where the row asks for it, over both supply limits and both temperature limits of each corner. The [datasheet](doc/datasheet.md) gives the power-down shares, the data timing and the external network; its table of electrical characteristics is still that of the CI run at commit 0e88dea, before the modulation.

| row | limit | worst | where | from | schematic worst (commit eb49490, before the modulation) | margin | status |
|---|---|---|---|---|---|---|---|
| envelope FWHM | at most 350 ps | 164.0 ps | fast_hot, 85 C, 1.08 V | extracted core | | 186.0 ps | met |
| peak at the 50 ohm load | at least 100 mV | 132.6 mV | slow_mixed, 85 C, 1.08 V | extracted core | | 32.6 mV | met |
| peak under mismatch, mean less three sigma of 30 samples | at least 100 mV | 112.9 mV | slow_mixed, -40 C, 1.08 V | extracted core | | 12.9 mV | met |
| in-band energy, 3.1 to 10.6 GHz | at least 70 % | 75.1 % | slow_cold, -40 C, 1.08 V | extracted core | | 5.1 % | met |
| collector maximum | at most 1.6 V | 1.525 V | fast_mixed, 85 C, 1.32 V | extracted core | | 0.075 V | met |
| core peak, pulse_core alone | at least 100 mV | 126.0 mV | slow_mixed | extracted core | | 26.0 mV | met |
| clamp vce while it conducts (own row) | at most 1.6 V | does not conduct (0 V) | every corner and limit | extracted core | does not conduct | | met |
| clamp vce, six power-down entries with data high (own row) | at most 1.6 V | does not conduct (0 V) | every corner | extracted core | | | met |
| pulses after pd crosses 10 % of vdd, six power-down entries with data high (own row) | 0 | 1 | tt, fast_hot, slow_mixed, fast_mixed, 1 us edge in the discharge half | extracted core | | | missed |
| collector from enable through the train (own row) | at most 1.6 V | 1.532 V | fast_hot, 85 C, 1.32 V | extracted core | | 0.068 V | met |
| peak collector current (own row) | at most 24 mA | 22.9 mA | fast_mixed, 85 C, 1.32 V | extracted core | | 1.1 mA | met |
| replica mirror headroom (own row) | at least 0.15 V | 0.388 V | slow_cold, -40 C, 1.08 V | extracted core | | 0.238 V | met |
| repetition rate | 0.65 to 1.4 MHz | 0.770 to 1.199 MHz | slow_cold, -40 C, 1.08 V and fast_hot, 85 C, 1.32 V | schematic | | | met |
| repetition rate, 30 mismatch samples a corner | 0.65 to 1.4 MHz | 0.755 to 1.212 MHz | slow_cold and fast_hot | schematic | | | met |
| repetition rate within 20 % of 1 MHz, trimmed (stretch) | 0.8 to 1.2 MHz | not built | | | | | not built, gates nothing |
| clean pulse periods, tt | at least 3 | 6 | tt | extracted core | | | met |
| clean pulse periods, every supply and temperature limit | at least 3 | 5 | slow_cold, -40 C, 1.08 V | extracted core | | | met |
| first valid pulse after enable, every supply and temperature limit | at most 3 us | 1.611 us | slow_cold, -40 C, 1.08 V | extracted core | | 1.389 us | met |
| average supply power | at most 30 uW | 17.49 uW | tt | extracted core | | | met |
| power-down current, data high | at most 500 nA | 200.4 nA | fast_hot | extracted core | | 299.6 nA | met |
| timing capacitor in power-down | at most 50 mV | 0.0003 mV | fast_hot | extracted core | | | met |
| reference start-up | at most 1 us | 0.870 us | tt | extracted core as load | | 0.130 us | met |
| reference loop gain | at most 0.7 | 0.269 | slow_cold | schematic | | | met |
| rate of the SystemVerilog model against the transistors | at most 3 % | 0.66 % | slow_cold | model against block runs | | 2.34 % | met |
| failed checks of the logic bench around the model | 0 | 0 | Icarus, 98 frames | RTL | | | met |
| logic outputs unknown after reset | 0 | 0 | Icarus | RTL | | | met |
| violations after the stock flow | 0 | 0 | routing, antenna, unrouted nets | ppm_logic routed | | | met |
| setup slack, 5 % derate | at least 0 ns | 1.683 ns | slow and fast Liberty | ppm_logic routed | | | met |
| hold slack, 5 % derate | at least 0 ns | 0.153 ns | slow and fast Liberty | ppm_logic routed | | | met |
| frames at the position of their bit, every supply and temperature limit | at least 8 | 9 | slow_cold, -40 C, 1.08 V | extracted core, standard-cell ppm_logic | | | met |
| frames with other than one pulse, data at the sampling instant (own row) | 0 | 0 | every corner | extracted core | | | met |
| first frame after a supply ramp with the register at 1 sends at its start (own row) | bit 0 | 0 | tt and fast_hot | extracted core | | | met |
| good frames at full supply after the ramp (own row) | at least 3 | 5 | tt | extracted core | | | met |

The clamp rows read 0 V because the clamp carries no more than 1 uA in any run: since the power-down repair the last inverter's falling edge is slower, so the negative spike stays within what the base node takes. The rows still hold the clamp's vce at 1.6 V if it conducts. The mismatch row runs 30 fixed-seed samples at each supply and temperature limit of fast_hot and slow_mixed. Its worst case, slow_mixed at -40 C and 1.08 V, gave a mean less three sigma of 112.9 mV in the pulse rerun named above; in the CI run at commit 0e88dea its sigma was 7.3 mV cold and 4.8 mV hot, so the aim of a sigma of 5 mV or less is met when hot and missed when cold. The peak spans 132.6 to 248.4 mV over the corners and limits, against 128.7 to 237.7 mV before, so the GNSS line of the spectrum, which was not rerun, is likely further over its limit. The tx bench runs at 0.948 MHz at tt with data low and frame driving 1 pF. Of the 18.4 pJ a pulse, the bias that runs between pulses, ptat_ref at 1.29 uA and pulse_core's rail and pre-bias at 6.01 uA (the model bench's block runs at tt, 1.2 V), takes 9.2 pJ, or 50 %, and charging the 1 pF frame pad to 1.2 V once a period takes 1.4 pJ. The peak at tt spans 165.7 mV (-40 C, 1.08 V) to 209.9 mV (85 C, 1.32 V). Everything that is not met or not built is listed in signoff/pending, which `make test` prints. The crossing corners, the spectrum and a time-step check, run outside CI, are in doc/outside_ci.md.

Note these limits of the impulse stage:
- The npn13G2 model states its range as vbe 0.65 to 0.96 V. At -40 C the impulse stage's vbe peaks above it, at up to 1.028 V on the extracted core, so the figures at -40 C rely on the model outside its stated vbe range. The peak current stays within the stated 24 mA. The ic_peak row reads the current at pulse_core's out port, because the extracted netlist renumbers the four parallel devices; that current also carries the out node's own capacitance, which on the schematic adds 0.4 % to the devices' summed collector current.
- The first pulse after enable is 0.99 to 1.13 times the later ones over every corner and limit on the extracted core in the CI run at commit c51649c, since relax_osc holds its first edge until the drive rail has settled (see the datasheet). The collector through the train reaches 1.532 V at fast_hot, which the collector_train row holds at 1.6 V.
- The power-down current at fast_hot is 200.4 nA with data high, within the architecture's budget of 300 nA with the modulation in. ppm_logic's two latch cells take about 44 to 50 nA of it, over their own budget of 40 nA, and the datasheet gives each block's share.
- The emitter path of the impulse stage (the XQ1 emitters to the vss port, R_E excluded) is 0.058 ohm, which `make layout` prints from the sheet resistance, the vias and the squares drawn. The extraction carries capacitance only, so this resistance is not in the simulated netlist.

![Pulse at the load from `signoff sim signoff/catapulse.toml pulse --corner tt` at commit 7ae6b28 on 2026-12-23, extracted pulse_core, at 85 C and 1.08 V and at -40 C and 1.32 V](doc/pulse.png)

![Pulse train after enable from `signoff sim signoff/catapulse.toml tx --corner tt --at vdd=1.08,1.2,1.32` (the 1.2 V run) at commit 7ae6b28 on 2026-12-23, extracted pulse_core](doc/train.png)

![pulse_core as drawn by layout/pulse_core.py, 181.1 x 123.2 um](doc/layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | common ground of all blocks |
| pd | input | power-down, active high, CMOS level, through a receiver with 0.24 to 0.33 V of hysteresis. The first valid pulse counts from pd falling, so hold pd high until vdd has settled (see the datasheet, Power-down and enable) |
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
