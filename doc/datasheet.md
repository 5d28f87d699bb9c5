# Catapulse datasheet

Catapulse is an impulse-radio UWB transmitter macro in IHP SG13G2. It sends a train of pulses with an envelope width of 150 to 180 ps at about 0.95 MHz into a 50 ohm antenna, with most of each pulse's energy between 3.1 and 10.6 GHz. It runs from a single 1.08 to 1.32 V supply, draws 17.49 uW at the typical corner (18.4 pJ a pulse, tx bench with data low in the CI run at commit c51649c) and in power-down 7.7 nA at tt with data low (shares bench at commit 82a5dab, whose circuits are those of c51649c) and 200.4 nA at fast_hot, 85 C, 1.32 V with data high (sleep bench in the CI run at commit c51649c), and needs an external LC tank and a DC block on its output.

An RC relaxation oscillator with a resistively fed-back CMOS Schmitt trigger sets the rate. Every rising clock edge is sharpened by a tapered inverter chain and differentiated by a MIM capacitor into a short positive spike on the base of a degenerated npn13G2. The collector current rings the external tank, which drives the antenna. The last inverter of pulse_core runs from a rail set by two stacked NMOS diodes fed from the reference, so the pulse does not follow the supply, and no node that sets the spike is a current through a resistor. Falling clock edges are clamped and send no pulse.

```
            +-----------+ vbp,vbn +------------+ clk  +------------+ edge  +-----------------------------+ out
 pd ---+--->| ptat_ref  |-------->| relax_osc  |----->| edge_chain |------>| pulse_core                  |-----+---- L_tank (Q=10) --- vdd
       |    +-----------+         +------------+      +------------+       |  3 inverters, C_d + R_d,    |     +---- C_tank --- 0
       +------------------------------^   pd, vbp ---------------------->|  bypassed pre-bias, clamp,  |     +---- C_blk -- 50 ohm -- 0
                                                                           |  degenerated npn13G2, decap |
                                                                           +-----------------------------+
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, shared by every block |
| vss | ground | common ground of all blocks |
| pd | input | power-down, active high, CMOS level from vdd, through a receiver with 0.24 to 0.33 V of hysteresis. The first valid pulse counts from pd falling, so hold pd high until vdd has settled (see Power-down and enable) |
| data | input | pulse position, CMOS level. The bit present at the end of a frame's falling-edge one-shot (5 to 12 ns after frame falls) steers the next frame: 0 sends its pulse at the frame's start, 1 half a period later |
| frame | output | clk buffered for a 1 pF pad, rising at each frame's start |
| out | output | open collector of the impulse stage, to the external tank and DC block |

The host changes data after frame rises, which leaves about half a period before the sampling instant. The first frame after enable always sends its pulse at its start, since the register is cleared in power-down and while the reference is starting. With data held low the macro sends one pulse at each frame's start. The pulse rate is fixed by the oscillator and is not trimmed.

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply vdd | 1.08 | 1.32 | V |
| temperature | -40 | 85 | C |
| pd high level | vdd | vdd | V |
| pd low level | 0 | 0 | V |

Every bench drives pd from a 1 kohm source with 1 ns edges and feeds vdd through 1 ohm from the supply source. pd has therefore been simulated only at the rails. Every figure in this datasheet was made with the external network of the next section.

## External network

You must place the tank, the DC block and the antenna outside the macro. The network in every bench is the following.

| part | between | value | note |
|---|---|---|---|
| L_tank | vdd and out | 0.35 nH | coil Q of 10 at f0, a series resistance of 1.43 ohm |
| C_tank | out and ground | 1.65 pF | total, including the pad, the ESD devices and the board trace |
| C_blk | out and antenna | 10 pF | DC block |
| antenna | C_blk and ground | 50 ohm | |

The tank sets the centre frequency and the loaded Q of the pulse. With C_tank counting everything outside the macro on out,

    f0  = 1 / (2 pi sqrt(L_tank C_tank))          6.6 GHz
    Z0  = sqrt(L_tank / C_tank)                   14.6 ohm
    R_s = 2 pi f0 L_tank / Q_coil                 1.43 ohm
    Q_L = 1 / (Z0 / R_ant + 1 / Q_coil)           2.6

where R_ant is the 50 ohm antenna. The impulse stage's collector and the core's wiring add a little capacitance to out, which the extracted core carries and which lowers f0 slightly below the value above.

To choose your own network, start from f0 near 6.5 GHz, close to the middle of the 3.1 to 10.6 GHz band, and keep Q_L between about 2.5 and 4. A higher Q_L narrows the spectrum and stretches the envelope, and a lower one spreads the energy past the band edges. For a given f0, a smaller C_tank raises Z0, so the same collector charge gives a larger voltage at the load and a lower Q_L. Note that your pad and ESD capacitance is part of C_tank, so a pad ring with 0.5 pF leaves 1.15 pF for the capacitor that you place. The coil Q matters less than the antenna, since the coil's parallel loss (Q_coil Z0, about 146 ohm) sits beside 50 ohm. C_blk only has to pass the band, so choose it with a reactance well below R_ant at 3.1 GHz (10 pF gives 5.1 ohm).

The collector rings around vdd. It first drops by the peak and then rises above vdd by about exp(-pi / (2 Q_L)) of the swing, about 0.55 at Q_L = 2.6. The collector must stay under the 1.6 V vce_max of the npn13G2, so a network that raises the peak or Q_L must be verified at 1.32 V. If you change any part, edit benches/antenna_lc.spice and rerun `signoff run signoff/catapulse.toml`, because every row of the table below depends on the network.

## Electrical characteristics

The table in this section is from the CI run at commit 0e88dea, before the modulation went in, and has not been regenerated since. Its rows of average supply power and of power-down supply current do not hold for the present circuit: the figures in the first paragraph and in Power-down and enable replace them. The README gives the worst case of every row from the CI run at commit c51649c with the modulation, and the pulse rows from a rerun on the next commit.

A row held at the supply and temperature limits gives the spread of the tt corner over those limits as its typical value. The run and netlist column names the bench that made each figure and whether pulse_core in that run was the netlist extracted from its layout (extracted core) or the schematic. ptat_ref, relax_osc and edge_chain are always schematics with estimated wire loads. A row without a limit is printed for information and gates nothing. The table is generated from the sign-off run's report by `python3 -m catapulse.datasheet`, which refuses a run whose inputs differ from the commit that it names.

<!-- begin electrical characteristics: generated by `python3 -m catapulse.datasheet` from /work/ci/main/build/signoff/catapulse/report.json and /work/ci/main/build/signoff/catapulse/spec/values.csv; do not edit by hand -->

Every figure below comes from `signoff run signoff/catapulse.toml` at commit 0e88dea on 2026-12-23, whose verdict was SIGNOFF OPEN. Min and max span the five corners and, where the conditions say so, both supply limits and both temperature limits of each corner. The typical column is the tt corner.

| corner | process | supply | temperature | resistors | MIM | HBT |
|---|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typ | typ | typ |
| slow_cold | ss | 1.08 V | -40 C | wcs | wcs | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs | bcs | bcs |
| slow_mixed | ss | 1.08 V | 85 C | wcs | bcs | wcs |
| fast_mixed | ff | 1.32 V | -40 C | bcs | wcs | bcs |

| characteristic | conditions | min | typ | max | unit | limit | status | run and netlist |
|---|---|---|---|---|---|---|---|---|
| **Pulse at the 50 ohm load** | | | | | | | | |
| peak voltage | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 130.9 | 161.8 to 206.7 | 245.1 | mV | at least 100 | met | pulse bench, extracted core |
| peak voltage under mismatch, mean less and plus three sigma | 30 mismatch samples at fast_hot, slow_mixed | 111.4 | - | 250.8 | mV | at least 100 | met | pulse bench, extracted core |
| envelope FWHM | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 151.8 | 153.9 to 159 | 164.8 | ps | at most 350 | met | pulse bench, extracted core |
| energy in 3.1 to 10.6 GHz | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 75.8 | 81.6 to 88.48 | 91.47 | % | at least 70 | met | pulse bench, extracted core |
| **Repetition rate** | | | | | | | | |
| rate | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 0.7697 | 0.9307 to 0.9614 | 1.199 | MHz | 0.65 to 1.4 | met | osc bench, schematic |
| rate under mismatch | 30 mismatch samples at tt, slow_cold, fast_hot | 0.7546 | 0.9325 to 0.9581 | 1.212 | MHz | 0.65 to 1.4 | met | osc bench, schematic |
| rate within 20 % of 1 MHz | each corner at its own supply and temperature | not built | not built | not built | MHz | 0.8 to 1.2 | not met | trim bench, not built |
| rate in the pulse train | tx bench, each corner | 0.7691 | 0.9297 to 0.9599 | 1.197 | MHz | none | no limit | tx bench, extracted core |
| **Transmitter** | | | | | | | | |
| clean pulse periods in 8.5 us | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 5 | 6 | 8 |  | at least 3 | met | tx bench, extracted core |
| first valid pulse after enable | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 0.7906 | 1.072 to 1.225 | 1.629 | us | at most 3 | met | tx bench, extracted core |
| average supply power | tt only | 15.68 | 15.68 | 15.68 | uW | at most 30 | met | tx bench, extracted core |
| average supply power | each corner at its own supply and temperature | 10.2 | 11.5 to 20.57 | 23.88 | uW | none | no limit | tx bench, extracted core |
| peak at the load, first pulse | tx bench, each corner | 130.6 | 168.8 to 214.4 | 255.1 | mV | none | no limit | tx bench waveform, extracted core |
| peak at the load, later pulses | tx bench, each corner, median | 128.9 | 160.7 to 205.1 | 243.8 | mV | none | no limit | tx bench waveform, extracted core |
| first pulse over later pulses | tx bench, each corner | 1.007 | 1.017 to 1.078 | 1.132 |  | none | no limit | tx bench waveform, extracted core |
| **Power-down** | | | | | | | | |
| supply current | fast_hot only | 119.1 | - | 119.1 | nA | at most 500 | met | sleep bench, extracted core |
| supply current | each corner at its own supply and temperature | 0.7363 | 4.71 | 119.1 | nA | none | no limit | sleep bench, extracted core |
| timing capacitor voltage | each corner at its own supply and temperature | 1e-06 | 1.1e-05 | 0.00026 | mV | at most 50 | met | sleep bench, extracted core |
| ptat_ref current | pd high, loaded by relax_osc and pulse_core | 0.1521 | 0.6923 | 13.7 | nA | none | no limit | ref bench, extracted core |
| **Idle current of each block, enabled** | | | | | | | | |
| ptat_ref | each corner at its own supply and temperature | 0.8436 | 1.293 | 1.856 | uA | none | no limit | model bench, block runs, pulse_core extracted, the other blocks schematic |
| relax_osc, average | each corner at its own supply and temperature | 2.366 | 3.261 | 4.861 | uA | none | no limit | model bench, block runs, pulse_core extracted, the other blocks schematic |
| edge_chain, average | each corner at its own supply and temperature | 0.006501 | 0.01046 | 0.02856 | uA | none | no limit | model bench, block runs, pulse_core extracted, the other blocks schematic |
| pulse_core between pulses | each corner at its own supply and temperature | 3.885 | 6.008 | 8.6 | uA | none | no limit | model bench, block runs, pulse_core extracted, the other blocks schematic |
| **Reference** | | | | | | | | |
| start-up to within 5 % | each corner at its own supply and temperature | 0.5836 | 0.8694 | 0.8744 | us | at most 1 | met | ref bench, extracted core |
| loop gain | each corner at its own supply and temperature | 0.2649 | 0.2692 | 0.2693 |  | at most 0.7 | met | loop bench, schematic |
| unit mirror current | each corner at its own supply and temperature | 132.3 | 191.2 | 264.4 | nA | none | no limit | ref bench, extracted core |
| **Impulse stage** | | | | | | | | |
| collector maximum, one pulse | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 1.166 | 1.196 to 1.49 | 1.523 | V | at most 1.6 | met | pulse bench, extracted core |
| collector maximum, enable and train | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 1.169 | 1.202 to 1.496 | 1.531 | V | at most 1.6 | met | tx bench, extracted core |
| peak collector current | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 13.11 | 16.26 to 19.29 | 22.62 | mA | at most 24 | met | pulse bench, extracted core |
| peak base-emitter voltage | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 0.8816 | 0.8979 to 1.001 | 1.025 | V | none (model range 0.65 to 0.96) | no limit | pulse bench, extracted core |
| clamp vce while it conducts | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 0 | 0 | 0 | V | at most 1.6 | met | pulse bench, extracted core |
| clamp vce, power-down edge | each corner at its own supply and temperature | 0 | 0 | 0 | V | at most 1.6 | met | sleep bench, extracted core |
| replica mirror headroom | each corner at 1.08 V and 1.32 V, -40 C and 85 C | 0.3883 | 0.3912 to 0.8274 | 0.837 | V | at least 0.15 | met | pulse bench, extracted core |
| **Model** | | | | | | | | |
| rate of the model against transistors | each corner at its own supply and temperature | 0.3922 | 0.5083 | 0.6573 | % | at most 3 | met | model bench, model against block runs, pulse_core extracted, the other blocks schematic |
| **Logic** | | | | | | | | |
| failed checks of the logic bench | Icarus, RTL around the model | 0 | 0 | 0 |  | at most 0 | met | logic bench, RTL in Icarus |
| outputs unknown after reset | Icarus, RTL alone | 0 | 0 | 0 |  | at most 0 | met | logic bench, RTL in Icarus |
| routing, antenna and unrouted-net violations | stock flow | 0 | 0 | 0 |  | at most 0 | met | flow bench, routed standard cells |
| setup slack | slow and fast Liberty, 5 % derate | 1.683 | 1.683 | 1.683 | ns | at least 0 | met | flow bench, routed standard cells |
| hold slack | slow and fast Liberty, 5 % derate | 302.3 | 302.3 | 302.3 | ns | at least 0 | met | flow bench, routed standard cells |
| ppm_logic area | stock flow, placed cells without fill | 78.02 | 78.02 | 78.02 | um2 | none | no limit | flow bench, routed standard cells |
| ppm_logic standard cells | stock flow, without fill | 4 | 4 | 4 |  | none | no limit | flow bench, routed standard cells |

<!-- end electrical characteristics -->

The first pulse and the later pulses of the train are read from the tx bench's waveform, as the largest load voltage within 3 ns after each rising clk edge. The peak under mismatch is the mean less three sigma of 30 fixed-seed samples at each supply and temperature limit of fast_hot and slow_mixed, and its maximum is the mean plus three sigma. The peak collector current is read at pulse_core's out port, since the extracted netlist renumbers the four parallel XQ1 devices. The extraction carries capacitance only. The emitter path of the impulse stage (the XQ1 emitters to the vss port, R_E excluded) is 0.058 ohm as drawn and is not in the simulated netlist.

At tt the energy per pulse is 18.4 pJ (17.49 uW at 0.948 MHz in the tx bench of the CI run at commit c51649c, with data low and frame driving 1 pF). The bias that runs between pulses, ptat_ref at 1.29 uA and pulse_core's rail and pre-bias at 6.01 uA, takes 9.2 pJ of it, or 50 %, and charging the 1 pF frame pad to 1.2 V once a period takes 1.4 pJ. The rest is the other charge switched once a period: C_t, the inverters of edge_chain and pulse_core, ppm_logic, the spike and the tank.

## Curves

![Pulse at the 50 ohm load at each corner's own supply and temperature (slow_mixed at 85 C and 1.08 V, tt at 27 C and 1.2 V, fast_mixed at -40 C and 1.32 V), from `signoff sim signoff/catapulse.toml pulse` with `--corner slow_mixed`, `--corner tt --at temp=27 --at vdd=1.2` and `--corner fast_mixed` at commit 7ae6b28 on 2026-12-23, extracted pulse_core](pulse_corners.png)

The pulse keeps its shape over the corners, and mainly its amplitude changes. The plot aligns each pulse at its largest excursion. Over the sign-off run's supply and temperature limits, the weakest pulse is at slow_mixed, 85 C, 1.08 V (130.9 mV) and the strongest at fast_mixed, 85 C, 1.32 V (245.1 mV), in the CI run at commit eb49490.

![Pulse at the load at tt, 85 C and 1.08 V against -40 C and 1.32 V, from `signoff sim signoff/catapulse.toml pulse --corner tt` at commit 7ae6b28 on 2026-12-23, extracted pulse_core](pulse.png)

![Repetition rate at tt against temperature at three supplies, from `signoff sim signoff/catapulse.toml osc --corner tt --at temp=-40,27,85 --at vdd=1.08,1.2,1.32` at commit 7ae6b28 on 2026-12-23, schematic](rate.png)

The rate at tt moves by 3 % over supply and temperature (0.931 to 0.962 MHz). The spread over process is larger, from 0.770 MHz at slow_cold to 1.199 MHz at fast_hot, because the timing resistor (rppd) and capacitor (cap_cmim) are not trimmed.

![Average supply power at tt and 27 C against supply, from `signoff sim signoff/catapulse.toml tx --corner tt --at vdd=1.08,1.2,1.32` at commit 7ae6b28 on 2026-12-23, extracted pulse_core](power.png)

The plot shows the circuit before the modulation went in, without edge_chain's one-shots, ppm_logic, pd_receiver and the frame pad, and at 1.2 V the present circuit draws 17.49 uW, as the first paragraph gives. The power rises by about 40 % from 1.08 to 1.32 V, because most of it is charge switched once a period (C_t, the inverters and the spike), which grows with the supply.

![Pulse train after enable, from the 1.2 V run of `signoff sim signoff/catapulse.toml tx --corner tt --at vdd=1.08,1.2,1.32` at commit 7ae6b28 on 2026-12-23, extracted pulse_core](train.png)

![Average spectrum at the load of a 1,000-pulse train of the SystemVerilog model with data held low against the FCC indoor mask, at the four of 20 cases with the smallest mask margin, from `make spectrum` at commit 27f4778 on 2026-12-23](spectrum.png)

The long-train spectrum comes from the model, with each case's pulse fitted to a pulse bench run on the extracted core, at every corner's supply and temperature limits, with data held low and with pseudo-random data. In `make spectrum` at commit 27f4778 it meets the FCC indoor UWB mask (47 CFR 15.517) at all 20 cases with both patterns, with at least 7.85 dB of margin (fast_hot, 85 C, 1.32 V, pseudo-random data, near 1.6 GHz). The spectral lines in the GNSS bands miss the -85.3 dBm limit in 1 kHz by up to 0.74 dB at fast_hot, 85 C, 1.32 V (1.609 GHz), and by 0.40 and 0.22 dB at fast_hot, -40 C, 1.32 V and fast_mixed, 85 C, 1.32 V. Because the pulse rate is fixed, every line carries its whole power into one 1 kHz bandwidth, so this is the tighter of the two rules. The method and every margin are in Runs outside CI, Long-train spectrum. The peak limit of 0 dBm in 50 MHz was not simulated.

![pulse_core as drawn by layout/pulse_core.py, 181.1 x 123.2 um](layout.png)

## Power-down and enable

pd is active high. It reaches the blocks through pd_receiver, a CMOS Schmitt receiver whose rising threshold lies at 0.60 to 0.77 V and falling threshold at 0.35 to 0.44 V over the corners and supply limits (0.24 to 0.33 V of hysteresis, receiver bench of 2026-12-23, `signoff sim benches/crossings.toml receiver`), so a slow pd edge gives one clean transition of pdi. pdi drives every power-down switch of the macro, and while pdi is high every block is held in a defined state and no bias current flows.

| block | in power-down |
|---|---|
| pd_receiver | pdi is high, and clr, the register's clear, is high |
| ptat_ref | vbp is pulled to vdd and vbn to vss, so every mirror in the macro is off. The Q1 base is held low and the start-up path is blocked. |
| relax_osc | A local hold signal, which rises two gate delays after pdi, shorts C_t to vss, holds the driver of R_t low and holds the Schmitt trigger's input and output low, so no current flows through R_t or the feedback resistors. clk is low. |
| edge_chain | pdi holds rose and fell low, so fire is low and edge high. frame is low. |
| ppm_logic | both latches of the register are cleared |
| pulse_core | The pre-bias node is emptied and held at vss, so the impulse stage is off. The last inverter's pull-down is opened by a footer and a weak PMOS lifts the drive node to vreg, which is precharged to vdd, so the wide output PMOS sees no voltage across it. The booster, the follower and the rail's sink are switched off. |

The sleep bench measures the supply current as the mean over the last 1 us of 2.5 us in power-down, with data held high so that the register's cells leak their most before the clear. It enters power-down with data high inside a falling-edge one-shot and in the discharge half of a period, each with 1 ns, 10 ns and 1 us edges of pd. In the CI run at commit c51649c it read 200.4 nA at fast_hot, 7.8 nA at tt, 1.3 nA at slow_cold, 8.8 nA at slow_mixed and 12.8 nA at fast_mixed.

Each block's share comes from the shares bench, `signoff sim benches/crossings.toml shares --corner fast_hot,tt` at commit 82a5dab (the circuits of c51649c), which feeds every block's vdd through its own ammeter and reads the mean current over the last 1 us of 2.5 us in power-down with data low.

| block | tt | fast_hot | budget at fast_hot |
|---|---|---|---|
| pd_receiver | 1.39 nA | 15.3 nA | not budgeted |
| ptat_ref | 1.47 nA | 14.3 nA | 60 nA with relax_osc |
| relax_osc | 1.04 nA | 40.4 nA | |
| edge_chain | 0.60 nA | 17.9 nA | 70 nA |
| ppm_logic | 0.90 nA | 44.2 nA | 40 nA |
| pulse_core | 2.28 nA | 62.6 nA | 130 nA |
| macro | 7.72 nA | 194.8 nA | 300 nA |

ppm_logic is over its own budget by 4 nA with data low (49.9 nA with data high in a run of the cell alone), because its register is two latch cells rather than a flip-flop (see doc/failures.md). The receiver's 15.3 nA, half of it gate leakage of the pd switches that pdi drives, was not in the budget. The macro stays within the 300 nA.

When pd falls, pdi falls once pd crosses the receiver's lower threshold. The reference starts and relax_osc stays held until half a reference unit has emptied an 84 fF MIM, about 0.5 us later, so that the drive rail has settled before the first edge. clr falls 0.15 to 0.47 us after pd, once a mirror from vbn has emptied the receiver's own MIM, which is before the first falling-edge one-shot at every corner. C_t then charges from 0 V, and the first rising clk edge comes after a single charge ramp. The first frame always sends its pulse at its start, since the register is cleared. The first valid pulse (at least 100 mV at the load) appears after pd crosses vdd/2 as the table gives.

At power-up with pd low, clr stays high while the supply ramps and until the reference runs, because the receiver's stopped node rides up with vdd on its MIM. The ppm_ramp bench ramps vdd from 0.2 V to its value in 10 us with pd low and both latches of the register set at 1, and the first frame fires at its start (ramp_first_bit in the README's results).

The first valid pulse counts from pd falling, so hold pd high until vdd has settled. pulse_core precharges vreg to vdd only while pd is high. With pd tied low and a fast supply ramp, vreg starts from 0 V and only its 3 uA pull-up charges the rail's 4.1 pF, so at slow_cold the first pulse can stay under 100 mV and the first valid pulse can come more than 3 us after vdd has settled. No bench of the project runs this case: ppm_ramp reads where the first frame fires, not the first pulse's size or time.

Power-down entry with a slow edge is not clean in one case. With a 1 us pd edge the receiver trips about 0.45 us after pd crosses 10 % of vdd, and a falling clk edge in that window still sends the frame's own pulse when its bit is 1. That pulse sits at its place in the frame, but the stray_pulses row counts it and is listed as not met.

These cases have not been simulated:
- a pd high time shorter than the sleep bench's 2.5 us, followed by a new enable
- pd held at levels between the receiver's thresholds.

## Data timing

data is sampled by ppm_logic's master latch at the end of the falling-edge one-shot fell, w after frame falls, where w is 5.4 to 12.1 ns over the corners (runs of edge_chain alone). In the race bench, which moves the data edge across that instant in 30 ps steps at the five corners, a rising data edge was kept when it came 79 to 192 ps or more before the end of fell and lost when it came 28 to 76 ps before it, and a falling edge was kept from 56 to 70 ps before it at the fast corners. Every frame of those runs still held exactly one pulse in one half, with no runt. The host must therefore hold data steady from 0.2 ns before the end of fell until it has ended, which the rule of changing data after frame rises meets by about half a period. The race bench's figures come from runs of 2026-12-23 on the edge_chain before its fire buffer was last changed, which does not move the sampling instant.

ppm_logic, routed by the stock flow, is four cells (sg13g2_dlhrq_1, sg13g2_dllrq_1, sg13g2_inv_1 and sg13g2_mux2_1) on 79.83 um2 of cell area, with 0 violations, 1.68 ns of setup slack and 0.153 ns of hold slack at the fast corner (the flow bench).

## Behavioural model

model/catapulse_model.sv is a real-number SystemVerilog model of the macro for system simulation. It charges C_t through R_t and the driver's resistance toward the driver's rail, with the feedback network's load, flips at V_H and V_L after the Schmitt and driver delays, and sends each pulse as a damped sinusoid (peak, f0, decay time and delay from the rising clk edge). It also books the supply charge of each block. The model bench (`make bench BENCH=model CORNER=...`) takes every parameter from block runs at the corner and writes them to model_params.txt in its run folder. It never takes the measured rate. Its rate agrees with a transistor run of ptat_ref, relax_osc and edge_chain within 0.66 % at every corner (see the table).

| parameter | meaning | tt |
|---|---|---|
| c_t | charge that the C_t node takes from V_L to V_H, over the swing | 3.72 pF |
| r_t, r_p, r_n | timing resistor, driver pull-up and pull-down | 98.1 kohm, 0.99 kohm, 0.70 kohm |
| r_fb | feedback network R1 + R2 | 2.18 Mohm |
| v_h, v_l | thresholds on C_t | 0.873 V, 0.279 V |
| td_h, td_l | delay from a threshold to the driver's edge | 73.7 ns, 78.8 ns |
| td_clk | delay from V_H to the rising clk edge | 73.6 ns |
| pulse_peak, pulse_f0, pulse_tau, pulse_delay | pulse at the load | 194 mV, 6.10 GHz, 154 ps, 331 ps |

The tt column comes from the model bench of the sign-off run in CI at commit 0e88dea on 2026-12-23. You can run the model from a parameter file with `python3 -m catapulse.model run FILE --pulses N --out FOLDER`, which needs Icarus Verilog and writes the start time and shape of each pulse to FOLDER/pulses.txt.

## What is not met or not verified

The following are the known shortfalls of this version.

| item | status | reason |
|---|---|---|
| rate within 20 % of 1 MHz (stretch row, 0.8 to 1.2 MHz, on the trimmed rate) | not built | The trim and its bench are not built. Untrimmed, the rate spans 0.770 MHz at slow_cold, -40 C, 1.08 V to 1.199 MHz on the schematic, because the spread of rppd and cap_cmim alone takes the whole window. The row gates nothing, and the rate meets the specification's limit of 0.65 to 1.4 MHz at every corner. |
| npn13G2 vbe within the model's stated range of 0.65 to 0.96 V | exceeded at -40 C | The impulse stage's vbe peaks at up to 1.023 V on the extracted core, so the figures at -40 C rely on the model outside its stated range. The peak collector current stays within the stated 24 mA. |
| equal pulses from enable | met | The first pulse is 0.99 to 1.13 times the later ones over every corner and limit in the CI run at commit c51649c, since relax_osc holds its first edge until the rail has settled. |
| peak sigma under mismatch of 5 mV or less | missed when cold | 7.3 mV at slow_mixed, -40 C, 1.08 V (4.8 mV at 85 C, 1.08 V) in the CI run at commit eb49490. The row itself, the mean less three sigma, is met with 111.4 mV. |
| power-down current budget of 300 nA | met, ppm_logic over its share | 200.4 nA at fast_hot with data high in the CI run at commit c51649c. ppm_logic's two latch cells leak 44 to 50 nA against their 40 nA share, and the pd receiver's 15 nA was not budgeted. |
| FCC peak limit, 0 dBm in 50 MHz | not simulated | `make spectrum` checks the average mask and the GNSS lines only. |
| GNSS limit, -85.3 dBm in 1 kHz | missed by 0.74 dB | At fast_hot, 85 C, 1.32 V, the line at 1.609 GHz reaches -84.56 dBm in `make spectrum` at commit 27f4778, and two more cases miss by 0.22 and 0.40 dB. The lines follow the pulse's rise with the supply and the untrimmed rate of 1.2 MHz at fast_hot. Three attempts are recorded in doc/failures.md. |
| crossings of all passives against the transistors | one row missed outside CI | In `make crossings` at commit dca9516 on 2026-12-23, the peak collector current reached 25.4 mA with slow transistors and fast passives at 85 C and 1.32 V, over the model's stated 24 mA. Every other row was met (see Runs outside CI, Crossing corners). Three attempts are recorded in doc/failures.md. |
| no pulse after pd crosses 10 % of vdd | missed with a 1 us pd edge | With data high and pd entered in the discharge half with a 1 us edge, the frame's own pulse at its falling clk edge goes out after pd crosses 10 % of vdd and before the receiver trips, at tt, fast_hot, slow_mixed and fast_mixed in the CI run at commit c51649c. The pulse sits at its place in the frame. |
| ppm host of the kit's standard cells | not met | The ppm bench's host is an LFSR of ngspice's digital models, because hosts of the kit's flip-flops and latches stopped the runs with "timestep too small". ppm_logic itself runs as routed standard cells. |
| CI time of 25 minutes with the modulation | missed | 58.0 minutes in the CI run at commit c51649c. |
| spectrum with the modulation | not rerun | `make spectrum` was not run after the modulation went in, and the strongest pulse rose from 237.7 to 248.4 mV. |
