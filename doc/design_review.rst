Design review
=============

The plan was reviewed before design work by reading and hand calculation against the specification, the locked limits and the kit's model files. A second reading of the revised plan and the specification added findings 17 to 19. Each was then checked by the shortest simulation or test that shows it, and each already held for the circuit as built. A review of the first circuit on transistors, by reading its netlists and benches and by short runs of single benches, added findings 20 to 26. They led to the regulated drive rail, the PMOS pre-bias follower and two more corners, slow_mixed and fast_mixed, with rppd and cap_cmim crossed. The figures quoted below come from the run `signoff run signoff/catapulse.toml` of 2026-12-22 on the schematic. A review of the drawn core and the model, by reading and by fixed-seed mismatch runs of single benches on the extracted core, added findings 27 to 32. Findings 27 to 31 led to the rail of stacked NMOS diodes, the averaged HBTs of the reference and the impulse stage, and the mended sleep bench; their figures come from `signoff run signoff/catapulse.toml` at commit c2018d8 on 2026-12-23, on the extracted pulse_core. Finding 32 belongs to the antenna-feed model, which is not built yet and stands in signoff/pending. A review of the mismatch work and the logic, by reading and by short runs of single benches, added findings 33 to 40. Findings 33 to 36 led to the power-down switches of pulse_core, the delayed release of the oscillator, the spectrum at every supply and temperature limit and the bench cost table; their figures come from `signoff run signoff/catapulse.toml` in the CI run at commit eb49490 on 2026-12-23, unless a row names another run. Findings 37 and 38 led to the pd receiver, and their runs are named in the table. Findings 39 and 40 belong to the drawn macro, which is not built yet and stands in signoff/pending. The table keeps each failing case, its severity, the fix or the reason for none, and the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With a PTAT current charging C_t against a window proportional to vdd, fast passives at 85 C and 1.08 V ran the rate to 1.41 MHz before mismatch.
     - serious
     - C_t charges through R_t from a driver that inverts the Schmitt output, and the Schmitt window is a resistor ratio of vdd, so vdd, Vt and the reference current drop out of the period.
     - rate at both supply and temperature limits of every corner; rate_mismatch
   * - 2
     - An undegenerated impulse stage spread the peak current by about two orders of magnitude over the crossings (80 mV to 480 mV at the load).
     - serious
     - Emitter degeneration R_E with about 0.4 V of overdrive, so the peak current is about overdrive over R_E.
     - peak and collector rows at the supply and temperature limits
   * - 3
     - A differentiator returned to an unbypassed replica node acted as a capacitive divider, saturated the stage and starved later pulses of a train.
     - serious
     - The pre-bias node is bypassed by at least 20 C_d of MIM, and R_d (C_d + C_base) is about 120 ps, since at 52 ps the spike ended before the current had charged the tank. The pulse bench runs a real falling edge before the measured rising edge.
     - pulse bench; function_tt, function
   * - 4
     - A model built on the drawn C_t misses the rate by 5 to 14 % because the node also carries gates, drains, wire load and the corner's MIM scaling.
     - serious
     - C_t is taken as the charge between V_L and V_H in a block run with the loop held open, at the same corner, and the Schmitt and driver delays from ramps at the oscillator's own slopes. The model bench measured 3.35 to 4.09 pF against the drawn 3.68 pF, and the delays were 63 to 101 ns, about 7 % of each half period.
     - model_rate (model bench, at most 0.66 % at every corner)
   * - 5
     - A start-up time counted from the start of a 10 us supply ramp fails by construction at -40 C.
     - serious
     - The ramp run counts from the end of the ramp and prints 0 when the current is already within 5 %; a reference that never starts voids the run.
     - startup
   * - 6
     - A starved Schmitt output left undriven in power-down drifts and draws tens of uA in the next stages.
     - serious
     - The Schmitt output and the first inverter's input are held low by devices gated from pd. The sleep bench raises pd at a phase the corner reaches, not from an operating point.
     - sleep_current, sleep_cap
   * - 7
     - The drawn pulse_core had no configuration of kind analog with locked limits.
     - serious
     - signoff/pulse_core.limits.toml is locked with the core row.
     - signoff/pulse_core.toml (drawn core not built yet)
   * - 8
     - Shorting C_t in power-down while the R_t driver is high draws vdd/R_t, and a high Schmitt output feeds R1 + R2.
     - serious
     - The R_t driver and the Schmitt output are held low in power-down.
     - sleep_current
   * - 9
     - A first pulse at 3 us and 0.65 MHz leaves only two clean periods in a 7.5 us window.
     - minor
     - tx runs to 8.5 us.
     - function_tt, function
   * - 10
     - A 350 mV peak at fast_hot rings the collector to 1.53 V, above the 1.50 V budget.
     - minor
     - The strongest-case peak budget is 300 mV.
     - collector
   * - 11
     - An rsil reference resistor of about 45 kohm needs about 3,000 um2.
     - minor
     - The reference no longer sets the rate and uses rppd.
     - none needed
   * - 12
     - A comparator with ladder thresholds has no input range at 0.25 vdd (NMOS pair) or 0.75 vdd (PMOS pair) at slow_cold.
     - serious
     - Two CMOS inverters with resistive positive feedback (R1/R2 = 0.5, rhigh) form the Schmitt trigger, rail to rail, with a + b = 1.
     - rate at the supply and temperature limits; rate_mismatch
   * - 13
     - A bypass charged by the replica current alone takes microseconds to reach Vbe, and drains only through junctions in power-down.
     - serious
     - A PMOS follower with about 1 uA of pull-up holds the bypassed node, an NMOS booster charges it within about 0.2 us of enable, and a pull-down holds it at vss in power-down.
     - first_pulse, function, sleep_current
   * - 14
     - rsil degeneration moves 0.68 to 1.35 of nominal between the crossings and takes the collector to 1.54 V.
     - serious
     - R_E is rppd. The pulse and collector rows are held at both supply and both temperature limits of every corner.
     - fwhm, peak, inband, collector
   * - 15
     - pd raised at a fixed time lands in either half of the period at fast_hot, so the case of finding 6 may never run.
     - minor
     - The sleep bench finds the second rising clk edge and raises pd 50 ns after it.
     - sleep_current, sleep_cap
   * - 16
     - The locked core row read a figure that no bench printed.
     - minor
     - The core bench drives pulse_core alone from a copy of edge_chain's output stage.
     - core_peak (drawn core not built yet)
   * - 17
     - With R_t = 440 kohm the feedback network needs at least 8.8 Mohm of rhigh, whose substrate capacitance (about 0.4 pF over 3 mm) and the first inverter's gates add delays that take the typical rate below 0.65 MHz.
     - serious
     - R_t is cut to about 100 kohm with C_t of about 4.4 pF and R1 + R2 of about 2 Mohm, and each long resistor is split into series kit instances so that its substrate capacitance is spread along it.
     - rate at every corner, on the split resistors. The osc bench at tt gives 0.948 MHz with R_t of 98 kohm, C_t of 3.68 pF and R1 + R2 of 2.18 Mohm in twelve segments.
   * - 18
     - A starved first Schmitt inverter switches where its two saturated tails balance, so mirror error moves V_M by hundreds of mV and can push V_H above vdd or V_L below ground.
     - serious
     - The first inverter is unstarved, with long-channel devices that set V_M and its crossbar current.
     - rate at every corner; rate_mismatch, whose 30 samples at each corner stay within 0.761 to 1.210 MHz, with a V_H sigma of 4.4 mV at tt in `signoff sim` of the osc bench
   * - 19
     - A transmitter that also sends a pulse at each falling clk edge, or spurs in some periods, still counted enough clean periods.
     - serious
     - clean_periods pairs each pulse with its own rising clk edge and is 0 if any complete clk period holds anything but one valid pulse, or if any excursion above 30 mV stands elsewhere in the run, before the first pulse too.
     - function_tt, function; tests/test_train.py with pulses and spurs at falling edges; the planted fault tests/faults/even_edge_chain.patch, which moves the pulse to the falling clk edge and fails function_tt
   * - 20
     - The peak failed where rppd and cap_cmim cross: 95.5 mV at slow_mixed, 85 C, 1.08 V, and 290.6 mV with the collector at 1.544 V at fast_mixed, -40 C, 1.32 V, because the spike followed vdd.
     - serious
     - The last core inverter runs from vreg, a rail set by a long NMOS diode over an rhigh resistor, buffered by a PMOS follower and held by 3.0 pF of MIM. It does not follow vdd, and it rises when hot, on slow devices and with high rhigh. R_E is 6.2 ohm and C_d 150 fF. The crossings of all passives against the transistors, run outside CI, gave the shape of the rail.
     - fwhm, peak, inband, collector and core_peak at slow_mixed and fast_mixed; function and first_pulse there
   * - 21
     - The clamp conducted at a vce of 1.62 V, and 1.74 V when pd rose in the discharge half, because its collector was vdd and the base fell to -0.43 V.
     - serious
     - The clamp's collector is vreg, and the drive falls from vreg rather than vdd. Its largest vce while it conducts is 1.30 V on the schematic.
     - clamp (pulse bench) and clamp_sleep (sleep bench), held at 1.6 V at every corner
   * - 22
     - The impulse stage reached 25.5 to 27.6 mA and vbe of 0.98 to 1.05 V, beyond the model's stated 24 mA and 0.96 V.
     - serious
     - The regulated rail bounds the spike, so the peak current stays at 11.2 to 20.9 mA on the schematic. vbe still exceeds 0.96 V at -40 C, which the README states with its figure.
     - ic_peak at 24 mA at every corner and limit; vbe_peak_v printed by the pulse bench
   * - 23
     - Extraction could take the 110 mV weakest case under 100 mV, and C-only extraction carries no resistance in the emitter path.
     - serious
     - The schematic aims at 115 mV or more at the weakest case (119.6 mV). The layout keeps the base compact with C_d's Metal5 plate on the drive side, and draws the emitter path wide. The layout script prints that path's resistance from sheet resistance and squares.
     - the pulse rows and core_peak on the extracted core (weakest 107.2 mV and 108.1 mV); the printed emitter-path resistance, 0.065 ohm, in the README
   * - 24
     - The replica node sat at Vbe plus an NMOS Vgs, 1.060 V at slow_cold and 1.08 V, which left 20 mV across the replica mirror.
     - moderate
     - A PMOS level shift down from the replica and a PMOS follower back up replace the NMOS follower, so the replica mirror sits one Vbe below vdd.
     - mirror_headroom at 0.15 V at every corner and limit (0.387 V at -40 C and 1.08 V)
   * - 25
     - The README said that the impulse stage draws no bias between pulses, and this table gave R_d (C_d + C_base) as 30 to 50 ps.
     - minor
     - Both texts are corrected. The impulse stage idles near 0.25 uA at tt, the rest of pulse_core's bias draws about 5.7 uA, and the time constant is about 120 ps.
     - the README and finding 3 above
   * - 26
     - The whole-transmitter rows ran only at each corner's own supply and temperature, so the 85 C, 1.08 V case of the slow devices never ran in tx.
     - minor
     - slow_mixed sits at 85 C and 1.08 V with slow devices and the weak passives.
     - function and first_pulse at slow_mixed
   * - 27
     - The pulse followed the reference current's mismatch. The rail was that current through 370 kohm of rhigh, and the stage turned about 2.3 mV of peak out of each mV of rail, so 21 samples at fast_hot, -40 C, 1.32 V spread from 52.2 to 184.1 mV on the extracted core.
     - serious
     - The rail is two stacked NMOS diodes (1.6/22 and 1.6/25.6 um) fed with five reference units, so no resistor carries the current. ptat_ref's Q1 is four separate devices and Q2 thirty-two, at a density ratio of 16. XQ1 and the replica are four Nx=2 devices each, and the bias devices of the buffer and the pre-bias shift are sized for area. C_d of 486 fF and R_E of 6.7 ohm put the spike well past the turn-on gap, which brought the gain from rail to peak to about 0.6 mV per mV. The four attempts are in doc/failures.md.
     - peak_mismatch at every supply and temperature limit of fast_hot and slow_mixed: mean less three sigma 106.3 mV at slow_mixed, -40 C, 1.08 V (mean 130.8 mV, sigma 8.2 mV), 114.3 mV at slow_mixed, 85 C, 1.08 V (sigma 4.9 mV)
   * - 28
     - The clamp row of the sleep bench could not fail, because the save list was gone after the reset, and only one power-down entry was run.
     - serious
     - The bench saves again after every reset, fails on a vector with fewer than two points, and raises pd in the charge and the discharge half with a 1 ns and a 1 us edge. The clamp's vce stays under 1.6 V in every entry, so the power-down order was not changed.
     - clamp_sleep (1.294 V at fast_hot), with the sleep bench's vector check, which voided every row when the clamp's save was dropped in a scratch copy
   * - 29
     - function and first_pulse ran only at each corner's own supply and temperature, so the weakest pulse never ran in the tx bench.
     - moderate
     - Both rows run at every supply and temperature limit of every corner, from the lock.
     - function (at least 5 clean periods) and first_pulse (at most 0.759 us) at 20 conditions
   * - 30
     - The model's Python files imported each other in a circle.
     - minor
     - model.py holds the runner and the parameter file, fit.py the damped-sinusoid fit, blocks.py the block runs of the model bench above both (`python3 -m catapulse.blocks bench`), and spectrum.py sits above all of them.
     - tests/test_imports.py, which reads every import in catapulse/ and fails on a cycle
   * - 31
     - The README's schematic column of the pulse rows came from an older tree.
     - minor
     - The column was run again with `signoff sim signoff/catapulse.toml pulse --schematic` at the same commit as the extracted figures.
     - the README's results table
   * - 32
     - The macro's ground is ideal in every bench. With 1 nH between vss and the board's ground the pulse at tt falls by about 7 %.
     - moderate
     - Not fixed yet. The antenna-feed model will carry the return, and the datasheet will give the vss inductance budget.
     - signoff/pending (feed)
   * - 33
     - Two devices spent the power-down budget. At fast_hot, 85 C, 1.32 V the macro drew 458 nA, 405 nA of it in pulse_core: the last inverter's 60 um PMOS stood off across vreg, which the precharge held at vdd (216 nA), and the 9 um booster stood off between vdd and the emptied pre-bias (121 nA).
     - serious
     - A footer opened by pd cuts the last inverter's pull-down, and a weak PMOS lifts drive to vreg, so no wide device stands off across the supply. A PMOS switch opened by pd sits in the booster's drain, and another switch stacks the rail's sink. pulse_core's share fell to 63.0 nA and the macro's to 119.9 nA at fast_hot, within the aims of 130 and 200 nA. The falling drive edge is slower too, so the clamp no longer conducts in any bench.
     - sleep_current (119.1 nA at fast_hot); the shares bench, `signoff sim benches/crossings.toml shares` at commit eb49490, with an ammeter in each block's vdd (datasheet)
   * - 34
     - The first pulse after enable was up to 1.57 times the settled one, because the oscillator's first edge came 0.45 to 0.65 us after enable, while the reference was still recovering from its start-up kick and the diode rail followed its current.
     - moderate
     - relax_osc stays held until half a reference unit, mirrored from vbn, has emptied an 84 fF MIM, about 0.5 us after the reference runs. The first pulse then comes 0.79 to 1.63 us after enable, and the extra gate on vbn slows the reference start-up at slow_cold by about 0.1 us.
     - tx's first_ratio (1.007 to 1.132 over every corner and limit); first_pulse (0.79 to 1.63 us); collector_train (1.531 V at fast_hot); startup (at most 0.874 us, at slow_cold)
   * - 35
     - The spectrum ran five hand-picked cases, and the GNSS line at 1.609 GHz missed by 0.18 dB at fast_hot, -40 C, 1.32 V, with another case at 0.06 dB.
     - serious
     - `make spectrum` runs all 20 supply and temperature limits of the five corners in parallel and prints the worst case of each band for both data patterns. The GNSS lines still miss, by up to 0.74 dB at fast_hot, 85 C, 1.32 V, after three recorded attempts (a higher tank frequency, a weaker rail, more degeneration), because the pulse rises by 1.0 to 2.6 dB from 1.08 to 1.32 V and fast_hot runs at 1.2 MHz untrimmed. In-band energy is 75.8 % or more.
     - make spectrum at commit 27f4778 (doc/outside_ci.md); signoff/pending (spectrum_gnss)
   * - 36
     - A solver stall set the cost of the transistor benches, and CI time no longer closed.
     - moderate
     - The reference's 36 HBTs run with selft=0. In one ref run each way at commit 7ae6b28 the start-up moved by under 1 ns and the CPU time by less than the spread between runs, so it neither costs nor saves. The stall itself came with the one-shots' first cut, which is not in the tree, so it was not run again. Every bench prints its own time for the cost table. The CI run at commit eb49490 took 31.0 minutes, over the 20 that the architecture allows: the power-down hold made each run 14 to 36 % dearer, and the configurations then ran side by side on six and two cores. catapulse now runs on every core beside pulse_core's one job, the tests run beside them, the oscillator bench caps its step at 5 ns, and collector_train reads the limits' runs, which repeat four nominal ones. A looser step cap on tx and sleep and ngspice's default reltol both stalled the HBT models, so they were not taken.
     - the CPU tables in doc/outside_ci.md; the CI runs at commits eb49490 (31.0 minutes), bb6dd89 (26.4 minutes) and 0e88dea (23.1 minutes); signoff/pending (ci_time)
   * - 37
     - Power-down entry can send a pulse in the wrong place once the modulation is in, since the oscillator's pd devices pull clk low before ppm_logic's clear acts.
     - moderate
     - pd_receiver, a Schmitt receiver with 0.24 to 0.33 V of hysteresis, drives every pd-gated device as pdi and ppm_logic's clear, and pd holds both one-shots low inside edge_chain, so fire stays low in power-down. The sleep bench enters power-down with data high inside a one-shot and in the discharge half with 1 ns, 10 ns and 1 us edges. No entry sends a pulse out of its place, but with a 1 us edge in the discharge half the frame's own pulse at its falling clk edge still comes after pd has crossed 10 % of vdd and before the receiver trips, which stray_pulses counts.
     - stray_pulses and the sleep rows; signoff/pending (stray_pulses)
   * - 38
     - A supply ramp with pd low leaves ppm_logic's register unknown.
     - moderate
     - pd_receiver also holds the clear while its stopped node, which rides up with the supply on a MIM, has not been emptied by a mirror from vbn, that is until the reference runs. The ppm_ramp bench ramps vdd from 0.2 to vdd in 10 us with pd low and both latches of the register set at 1, and reads where the first frame fires and the good frames at full supply. A first run, in which the bench left the stopped node at 0 V, fired the first frame late at fast_hot, so the bench can see the fault.
     - ramp_first_bit and ramp_good_frames at tt and fast_hot
   * - 39
     - The macro's ground path to the impulse stage has no limit, and each ohm in it costs about 7 % of the peak.
     - serious
     - Belongs to the drawn macro, not built yet. pulse_core's own emitter path is 0.058 ohm as drawn and printed by `make layout`.
     - signoff/pending (feed), the macro's layout script when it is drawn
   * - 40
     - The bias nets meet the switching nets only in the assembled macro.
     - serious
     - Belongs to the drawn macro, not built yet.
     - the macro's configuration when it is drawn
   * - 41
     - With pd tied low and a fast supply ramp, vreg charges from 0 V on 3 uA, so at slow_cold the first valid pulse can miss 3 us.
     - moderate
     - Documented: hold pd high until vdd settles.
     - no bench
