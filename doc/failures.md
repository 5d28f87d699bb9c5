# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

## ptat_ref

**Start-up took 1.1 us at slow_cold once the ref bench carried the real pulse_core.** The bench had loaded vbp with a stand-in PMOS of 44 um2 of gate, about four times the three mirror gates that pulse_core puts there. With the real load the kick pulled vbp down to 0.43 V, the current overshot to 740 nA, then fell to 21 nA and took a microsecond to recover at -40 C. A 0.22 pF MIM from vbp to vdd now damps the kick, which gives 0.51 to 0.58 us over the corners and the crossings. 0.1 pF left slow_cold at 0.80 us, and 0.6 pF slowed every corner to between 0.76 and 1.04 us.

## relax_osc

**V_L rose to 0.38 vdd at fast_hot.** The second Schmitt inverter was starved from vbp and vbn with four unit tails, which could not source the up to 0.7 uA that R2 carries. The low threshold then sat well above 0.25 vdd and the rate ran about 12 % above what R_t and C_t explain. The second inverter is now unstarved, at l = 0.5 um.

**a + b was not 1.** With nmos 0.5/4 and pmos 1/4 the first inverter switched at 0.41 vdd, so a shift of V_M no longer cancelled in the period. The first inverter is now pmos 0.5/4 with nmos 0.15/8, which switches at 0.47 to 0.51 vdd over the corners with 0.5 uA of peak crossbar current at tt.

**The R_t driver drew crossbar current.** The NOR that drives R_t was fed straight from the Schmitt output, whose edges take 20 to 40 ns, and drew 1.57 uA where about 1.16 uA was expected. A small l = 0.5 um inverter followed by a sharp inverter now feeds the NOR.

**Larger resistors slowed the feedback node.** With R_t = 200 kohm, C_t = 2.2 pF and R1 + R2 = 4 Mohm the first inverter's input lagged C_t by about 90 ns, because the substrate RC of rhigh grows with the square of its length. V_H overshot by 60 mV and the rate fell to 0.72 MHz. R_t stays near 100 kohm and R1 + R2 near 2.2 Mohm.

## pulse_core

**The peak missed 100 mV at ss, 85 C, 1.08 V.** With C_d of 100 fF the weakest crossing gave 95.8 mV, while ff, -40 C, 1.32 V gave 238 mV. At the weak crossing the drive edge rises in 47 ps instead of 21 ps, so the base rises only 0.56 V above the pre-bias. Three changes were tried at both crossings. R_E cut to 15 ohm gave 112 mV but took the collector to 1.57 V. A driver of 90 um gave 88 mV, because the stage before it then slowed the edge. C_d raised to 130 fF gave 116 mV with the collector at 1.54 V, and went in. Wire loads of 5 fF on the base and 7 fF on the drive node, added afterwards, took the weakest crossing to 111 mV. The pre-bias bypass was then raised from 2.0 to 2.65 pF, so that it stays at 20 C_d.

**The peak missed 100 mV where the passives cross.** With the last inverter on vdd, the pulse bench gave 95.5 mV at slow_mixed, 85 C, 1.08 V and 290.6 mV with the collector at 1.544 V at fast_mixed, -40 C, 1.32 V. The spike followed vdd, and the peak grew about 2.6 times as fast as the supply. Three rails for the last inverter were tried, each with the pulse bench at both mixed corners and all four supply and temperature limits.
- A fixed 0.95 V source, as a probe only, still spread the peak from 69 to 173 mV, because the hot HBT and the slow edges remain. It showed that the rail must rise when hot and on slow devices.
- One long NMOS diode (0.15/16 um) fed from vbp rose 2.5 mV/K, so cold became the weak side (44 mV at slow_mixed, -40 C).
- Two stacked NMOS diodes (0.3/4 and 0.5/4 um) cut the spread to 1.65 to 1. With R_E cut to 8 ohm and C_d raised to 150 fF, the locked corners gave 126.6 to 244.9 mV and at most 22.9 mA, and this rail went in first.

**The two-diode rail missed at the crossings.** `make crossings` on the extracted core gave 98.1 mV at ff, 85 C, 1.08 V with slow passives, and 26.5 mA of peak current at ss, -40 C, 1.32 V with fast passives. The rail's current comes from vbp, which falls as rppd rises, so the rail moved with the passives the wrong way. The pulse bench was then run with an ideal rail at 0.90 and 1.00 V at every corner and crossing, which gave the rail that each case needs: about 1.4 mV/K, and 0.15 V more on ss than on ff. One long diode over an rhigh resistor has that shape, and the rhigh drop rises with its own corner. Three sizes were tried on the pulse bench at every corner and crossing.
- A 0.2/8 um diode over 60 um of rhigh gave 15 mV at fast_hot, -40 C. The ideal-rail table does not hold below about 0.85 V, where XMP3 loses its drive.
- A 0.25/8 um diode over 150 um ran 26.6 mA at slow_cold, -40 C, 1.32 V.
- A 1.5/8 um diode over 80 um at 3 uA gave 120.5 to 240.2 mV with at most 22.4 mA everywhere, and was kept at that shape.

**The first pulse after enable was too strong.** vreg was precharged to vdd in power-down and pulled down by its shunt after enable, which took about 0.5 us. The reference also overshoots at start-up, so every mirror from vbp carries several times its current for about 0.4 us, and a rail set by a resistor follows that current. With the committed two-diode rail, the first pulse at fast_mixed reached 378 mV and the collector 1.616 V in the tx bench, which no row read. Four fixes were tried.
- A 3 uA shunt with a 1.5 pF MIM settled faster, but its level still followed the inflated current.
- A booster gated by the shunt current overshot to 1.27 V, because its threshold came from vbp too.
- An RC filter on the mirror gate loaded vbp and slowed the reference's settling to about 2 us.
- Without the precharge, the first pulse at slow_mixed fell to 33 mV, an excursion that is not a valid pulse, so clean_periods would be 0.
The rail is now set on a small node (vref) and buffered onto vreg by a PMOS follower, which sinks the excess within nanoseconds. The first pulse at fast_mixed is still about 1.5 times the later ones (217 against 145 mV on the schematic), with vreg about 60 mV high at that edge and the collector at 1.511 V on the extracted core. The row collector_train now holds the tx bench's collector at 1.6 V.

**The tx and sleep benches stalled at fast_mixed.** With a step limit of 1 ns (tx) or 2 ns (sleep), ngspice stopped with 'timestep too small' in an HBT at -40 C at the first clk edge, and the extracted core failed where the schematic had passed. Both benches now limit the step to 0.5 ns, which runs every corner and takes about 25 s a run.

**The first pulse fell to 71 mV at slow_mixed.** The PMOS pre-bias follower only sinks, and its 1 uA pull-up needed about 1 us to charge the bypass, so the first rising edge met a pre-bias of 0.36 V and clean_periods was 0. An NMOS booster from a wide diode on the replica node now charges the bypass. A 0.3 um booster stopped 0.2 V short of the target, 1.5 um gave a first pulse of 112 mV, and 3 um gives 119 mV.

**The replica mirror had no headroom at -40 C and 1.08 V.** The NMOS follower needs its gate at Vbe plus Vgs, which is 1.06 V at slow_cold. Wider level-shift and follower devices (4/20, 10/50 and 20/100 um) left at most 72 mV, because an NMOS gate-source voltage at ss and -40 C stays above 0.3 V even in weak inversion. The pre-bias now comes from a PMOS level shift down from the replica and a PMOS follower back up, so the replica mirror only sits one Vbe below vdd (0.387 V of headroom).

**The reference start-up slowed to 0.95 us at slow_cold.** The rail's mirrors at l = 2 um (10/2 um for the follower's pull-up) doubled the gate area on vbp, and the reference took 0.91 us at tt and 0.95 us at slow_cold to settle within 5 %. The two mirrors that only bias a follower (XMPG and XMPFS) are now at l = 1 um, which gives 0.74 us at tt. The mirror that sets vref stays at l = 2 um, because at 1 um its current fell at -40 C and the peak at ss, -40 C with fast passives fell to 86 mV.

**The pulse followed the reference current's mismatch.** The rail was a long NMOS diode over 370 kohm of rhigh, fed from vbp, so it carried the reference current's mismatch through I R, and the stage turned about 2 mV of peak out of each mV of rail. 30 fixed-seed samples of the pulse bench on the schematic at fast_hot, -40 C, 1.32 V (`signoff sim` with `--samples 30`) gave a mean of 133.1 mV and a sigma of 47.3 mV, with vref's sigma at 41 mV. Four attempts followed, each on 30 samples of the pulse bench on the schematic at slow_mixed, 85 C, 1.08 V, the weakest case.
- An ideal rail swept from 0.7 to 1.0 V showed where the gain came from. The old stage needed the spike to clear a turn-on gap of about 0.7 V of rail, so the peak rose from 5 to 140 mV between 0.70 and 0.85 V at slow_mixed. C_d raised to 486 fF and R_E cut to about 9 ohm put the spike well past the gap and brought the gain down to 0.4 to 0.7 mV per mV. Tying XMP3's well to vreg took out its body effect against vdd.
- The rhigh resistor was replaced by a second NMOS diode. Two stacked diodes (1.6/19.2 over 1.6/25.6 um) at five units give vref 0.76 V at fast_hot, -40 C and 0.94 V at slow_mixed, 85 C, with their own overdrive's +0.8 mV/K. The bias devices of the buffer and the pre-bias shift went to 5 to 120 um2. Mean 120.4 mV, sigma 9.2 mV, mean less three sigma 92.6 mV. vref still followed vbp (correlation -0.96), whose sigma was 6.4 mV.
- ptat_ref's Q1 became four separate devices and Q2 thirty-two, at a density ratio of 16. Mean 117.1 mV, sigma 7.3 mV, 95.1 mV. vbp's sigma fell to 2.0 mV, and what the rail and pre-bias left was the area draw of the single XQ1 and XQR (Nx=8) and the 0.5 um length of R_E.
- XQ1 and XQR became four Nx=2 devices each, and R_E 44/1 um. Mean 130.7 mV, sigma 5.7 mV, 113.4 mV. This went in.

**The larger mirrors slowed the reference and the first pulse came out too strong.** The first cut of the change also doubled W and L of ptat_ref's mirrors and of XMPT, for matching. The gate area on vbp rose about tenfold, the reference took 1.56 to 2.18 us to settle within 5 % on the schematic, and vref, set by the diodes' overdrive, followed the start-up overshoot of the current up to 1.2 V. The first pulse in the tx bench reached 404 mV at fast_hot with the collector at 1.652 V. The mirrors went back to the unit's size, the kick device to 0.15/8 um, and the vbp filter to 0.1 pF, which gives 0.58 to 0.77 us. The follower's gate had 120 um2 on a 200 nA sink, which held vreg 80 mV above vref at the first edge; a 30/1 um follower on a 400 nA shift tracks it, and the collector through the train stays at 1.46 V at fast_hot and fast_mixed.

## edge_chain

**The first cut of the one-shots broke the power-down current and the tx bench.** edge_chain was given two one-shots (an RC of 74 kohm of rppd into 122 fF of MIM, restored by three inverters, with w of 5.7 to 10.1 ns over the corners and limits), a three-stage buffer from fire to edge and a frame buffer for 1 pF, and ppm_logic's standard cells went between its halves. In single-corner runs of 2026-12-23 on that working tree, the pulse, osc, model and core figures held, but the sleep bench read 638.7 nA at fast_hot against the 500 nA limit (459 nA before). A deck of edge_chain and ppm_logic alone in power-down at fast_hot, 85 C, 1.32 V put 110 nA in ppm_logic's 13 cells and 71 nA in edge_chain. ppm_logic alone would take the macro over the limit, so smaller inverters cannot mend it, and the logic's supply or its cells have to change. The tx bench at tt, 85 C, 1.32 V also stopped with "timestep too small" in the reference's HBTs as a one-shot ended, and a bench of data changing at the sampling instant needed a 0.5 ns step cap and trtol=1 to avoid the same stall, at about 7 minutes of CPU a corner. The cut was not taken in, and the macro keeps its single-inverter edge_chain until both are mended.

**The second cut meets the power-down budget, but the register stops some runs at a clk edge.** It keeps the first cut's one-shots (w of 5.7 to 10.0 ns over every corner and limit in runs of edge_chain and ppm_logic alone) and its three-stage fire buffer, with ppm_logic's four cells. The PMOS devices that stand off in power-down are 0.25 um long, which at fast_hot, 85 C leaks a sixth as much per um as 0.13 um for about half the drive, and the frame buffer's last PMOS is 6/0.25 um, which gives 1.0 to 3.3 ns edges into the 1 pF pad. In single runs of 2026-12-23 the shares bench at fast_hot gave 170.3 nA for the macro, 20.3 nA of it in edge_chain and 32.9 nA in ppm_logic. The tx bench's operating point failed at slow_mixed and fast_mixed after gmin and source stepping, and a .nodeset of the chain's and the reference's power-down levels now starts it. The osc bench still stopped with "timestep too small" at a clk edge at slow_cold, -40 C, 1.08 V and at fast_hot, -40 C, 1.32 V, and the sleep bench at fast_hot at 3.6 us, each naming the reference's XQ1A or an HBT of the impulse stage. With the reference replaced by ideal sources, the osc run at slow_cold stopped on node vdd, so the reference only reports it. That run kept stopping without the 1 pF decoupling MIM, with 1 ohm on pd and 1 milliohm on vdd, with the nodeset, with self-heating in the reference, with trap in place of gear, with KLU, with itl4 at 100 and with looser abstol, vntol, chgtol, trtol or gmin, which were tried only to find the cause. It ran through without the register, with the register clocked by fell directly, and with 100 Mohm from the register's net9 to vss in a copy of sg13g2_dfrbpq_1, and the same resistor took the sleep bench's first run at fast_hot through the 3.6 us at which it had stopped. net9 lies between the master latch's feedback NMOS pair. While CLK is high with a 0 stored, only an NMOS that passes a high level holds it, so it sits near vdd less a threshold on subthreshold current. With data held low the register holds 0 between the one-shots, so that state lasts nearly the whole period. The runs that went through also cost more: tx took 131 to 178 s of CPU against about 90 s, sleep at slow_cold 387 s against 252 s and osc about four times as long. The cut was not taken in, and the macro keeps its single-inverter edge_chain until the register's clocking or its cell is changed.

**The third cut takes the register as two latch cells, and the macro runs with it.** The flip-flop's weakly held node was the second cut's stop, so ppm_logic's register is now a master latch (sg13g2_dlhrq_1, open while fell is high) and a slave latch (sg13g2_dllrq_1, open while fell is low), which hold their state in full clocked-inverter loops. slang turned a latch with a clear into a plain latch and three gates, so the flow reads the source with yosys' own frontend and maps the two latches with a small techmap of the project's. The block is still four cells. The one-shots are rebuilt as NOR gates of clk, an RC-delayed copy and pd, so pd holds both low. In single runs of 2026-12-23 the tx bench ran through every limit at fast_hot, and at -40 C at slow_mixed and fast_mixed, where the second cut had stopped. The four cells leak 44.2 nA with data low and 49.9 nA with data high at fast_hot, 85 C, 1.32 V in a deck of the cell alone (not kept), over the 40 nA that the power-down table gives ppm_logic. The latch pair costs about 10 to 16 nA more than the flip-flop.

**The pulse came before frame's rising edge.** The first ppm run at tt gave good_frames = 0 with every pulse in place: the pulse peaked 0.6 ns before frame crossed vdd/2, since frame drives 1 pF and the fire path had only small gates. A first fix loaded the fire buffer's middle stage with 390 fF, then 160 fF, of MIM, but at slow_cold, -40 C, 1.08 V the pulse then came more than 5 ns after the rising clk edge, where the tx bench no longer pairs it with its edge, and clean_periods fell to 0. The frame buffer is now stronger (10/0.25 um PMOS, 3.3 um NMOS), which brings frame to vdd/2 0.7 to 1.4 ns after clk, and the middle stage drives 80 fF through a 0.3 um PMOS. In runs of edge_chain alone at the five corners, edge falls 0.15 to 1.4 ns after frame crosses vdd/2 and at most 2.6 ns after clk.

**The HBT models stalled with a step limit above 0.5 ns.** With a 2 ns limit, the tx bench stopped with "timestep too small" (a timestep of 2.5e-21 s) in the impulse stage at fast_mixed, -40 C and in the reference at slow_mixed, -40 C, as a one-shot ended. The same runs went through with rshunt=1e12, which gives every node 1 pA/V to ground, so a node held only by off devices was the cause, not the HBTs that reported it. trtol=1 alone still stopped. With rshunt the tx bench at a 2 ns limit matched the 0.5 ns runs at tt and fast_hot at 27 C and 85 C (rate within 0.05 %, first_ratio within 0.004, power within 0.01 uW) at about 55 % of the CPU time, and it ran through at slow_mixed and fast_mixed at -40 C at both supply limits. A 5 ns limit still stopped at tt, 85 C. rshunt is set for every simulation of the macro's configuration.

**Hosts of the kit's cells stopped the ppm runs.** A three-stage LFSR of sg13g2_dfrbpq_1 clocked by frame, and then one of sg13g2_dllrq_1 and sg13g2_dlhrq_1 latch pairs, stopped the ppm bench with "timestep too small" in the reference's Q1 at -40 C and 1.08 V at tt, fast_hot and slow_cold, with gear and with trap. An RC of 20 ns on the host's clock moved each stop to about 15 ns after the frame edge, where the host's state and data changed, and the run went through with data from a source and the macro unchanged. The operating point also failed at -40 C while the host sat on a supply of its own with its reset low. The host is now an LFSR of ngspice's digital models that changes data 15 ns after frame rises, which signoff/pending lists against the architecture's host of standard cells. With the 2 ns step limit of the tx bench even that host stopped the run at tt as data changed, so the ppm and race benches keep 0.5 ns.

**A slow pd edge lets the frame's own pulse out after pd has crossed 10 % of vdd.** The sleep bench enters power-down with data high in the discharge half with a 1 us pd edge. The receiver trips near 56 % of vdd, about 0.45 us after pd crosses 10 %, and the falling clk edge of that frame comes inside that window at tt, fast_hot and slow_mixed, so a full pulse goes out at its own place in the frame, while pdi, clr and rose are still low and fell and fire high. stray_pulses counts it as it is defined, and the row stays in signoff/pending. With 1 ns and 10 ns edges and inside a one-shot no pulse went out at any corner run.

**The register's clear missed a supply ramp at fast_hot.** The first receiver let its stopped node ride up on a MIM to vdd from 0 V, so in a ramp from 0.2 V, where the ppm_ramp bench can set the register at 1, the operating point left the node at 0 V and the clear never rose; the register kept 1 until the first fell sampled data, and the first frame fired late. The bench now starts the receiver's stopped node and the oscillator's delay node at the supply, as the ramp from 0 V leaves them.

## Layout

**The reference start-up figure failed at every corner once the extracted core was simulated.** The pd and vbp routes ran on neighbouring Metal3 tracks through the bias rows, about 6 fF apart. Each clk edge of relax_osc kicks pd by about 30 mV through its 1 kohm source, and that coupled a 0.35 mV step onto vbp. The unit mirror that the ref bench probes returned it as a 15 % current spike, so the current never stayed within 5 % of its final value. The tracks were reordered so that vbp runs between the stack and rep tracks, and pd beside pdb at the far edge. The pd to vbp coupling fell to below 0.01 fF, and start-up is 0.71 us at tt.

## Benches

**Power-down took 458 nA at fast_hot, 85 C, 1.32 V, 405 nA of it in pulse_core.** The precharge held vreg at vdd, so XMP3, the last inverter's 60 um PMOS, stood off across the whole supply and leaked 216 nA, and the 9 um booster stood off between vdd and the emptied pre-bias and leaked 121 nA. A footer in series with XMN3, opened by pd, now lets drive rise to vreg, and a PMOS switch opened by pd sits in the booster's drain. The first cut had the footer alone. drive then crept up on XMP3's own leakage, still 88 nA two microseconds into power-down, and the creep coupled another 83 nA through C_d into the pre-bias pull-down. A weak PMOS (0.5/4 um) from vreg now lifts drive in about 0.3 us, after the pre-bias has emptied, so the rise sends no spike. A stack switch under the rail's sink (XMNLV) took another 10 nA. The shares bench (benches/crossings.toml) then gave pulse_core 62.0 nA and the macro 115.7 nA at fast_hot on the extracted core, against 405 and 458 nA before. The first weak PMOS, 0.15/1 um, broke DRC, since the kit's pmos cell draws a 0.15 um finger in another shape than the script's strips expect.

**The first pulse after enable was up to 1.47 times the later ones.** The tx bench's first_ratio spread from 0.82 to 1.36 over the corners and limits on the schematic and reached 1.47 at fast_hot, -40 C, 1.32 V on the extracted core, and at 85 C and 1.08 V the first pulse was the weaker one. The oscillator's first edge came 0.45 to 0.65 us after enable, while the reference was still recovering from its start-up kick: vbp sat 9 to 23 mV under its final level, and the rail's two diodes, in strong inversion with about 0.3 V of overdrive each, turned that into 37 to 53 mV of vref. A weaker kick and more MIM on vbp both made it worse (1.38 and 1.51 at fast_hot, -40 C, 1.32 V). A 1 Mohm low-pass on the rail's mirror gate brought that case to 1.02, but at 85 C and 1.08 V the first pulse fell under 100 mV at four corners, so it was not taken. relax_osc now holds its C_t short, its R_t driver and its Schmitt clamps on a local signal that rises with pd and falls once a mirror from vbn has emptied a small MIM, about 0.5 us after the reference runs. With a full reference unit on vbn the reference start-up at slow_cold grew to 0.93 us on the extracted core, against 0.78 us before the hold with the schematic core. Half a unit with 84 fF gives 0.87 us on the extracted core, first_ratio 1.007 to 1.132 and the first pulse 0.79 to 1.63 us after enable with the extracted core. A third of a unit (0.3/4 um) moved the first edge at slow_cold to about 1.8 us, past the osc bench's 6 us window for four edges in one mismatch sample; the window is now 7.5 us.

**The peak collector current missed 24 mA at a crossing.** `make crossings` at commit dca9516 gave 25.4 mA at slow_fast_passives (ss with fast passives), 85 C, 1.32 V on the extracted core, over the 24 mA that the npn13G2 model states for Nx = 8; it was 24.8 mA before the power-down repair. Slow transistors raise the diode rail while fast passives lower R_E and raise C_d. Three changes were run on the pulse bench at that crossing and at slow_mixed, on the schematic, where the crossing reads 26.8 mA.
- Four reference units for the rail in place of five gave 20.0 mA, but the weakest pulse fell to 104.9 mV at slow_mixed, 85 C, 1.08 V.
- R_E of 10 ohm with C_d of 726 fF gave 23.3 mA, and the weakest pulse fell from 141.6 to 126.3 mV.
- R_E of 8 ohm alone gave 24.4 mA, and the weakest pulse fell from 141.6 to 130.7 mV.

The weakest pulse under mismatch is 111.4 mV at slow_mixed, -40 C, 1.08 V on the extracted core (mean less three sigma, the CI run at commit eb49490), so each of these would take it to or under its 100 mV limit. The current and the GNSS lines both come from the strongest pulses at 1.32 V, so the miss stays listed in signoff/pending until the pulse stops following the supply.

**CI took 31.0 minutes against the 20 that the architecture allows.** The CI run at commit eb49490 ran the catapulse sign-off on six cores beside pulse_core's two, although pulse_core was done within its first ten minutes, and the power-down hold had made each run 14 to 36 % dearer than at commit 7b697a3 (17.7 minutes). Capping the tx and sleep steps at 1 ns and taking ngspice's default reltol each saved a fifth to a third of a run, but both stopped the HBT models with "timestep too small" at fast_hot or slow_mixed. catapulse now runs on every core beside one pulse_core job, the tests run beside them, the oscillator bench caps its step at 5 ns (the rate moved by 0.04 %), and collector_train reads the limits' tx runs instead of four nominal runs that repeat them. The CI run at commit bb6dd89 then took 26.4 minutes, and the one at commit 0e88dea, with nothing else on the machine, 23.1 minutes. Runs outside CI, Bench cost, gives both CPU tables. The time stays over 20 minutes and is listed in signoff/pending.

**The core bench drove clk with an edge ten times too fast.** It used 40 ps ramps and said they matched the clk node of relax_osc, which in fact rises in 0.44 ns (10 to 90 %) at tt. The bench now uses 0.55 ns ramps through 200 ohm, which give that edge. core_peak did not move (108.05 mV at slow_mixed against 108.06 mV), because the edge_chain stage and the core's three inverters sharpen the edge again.

**The ref bench counted picosecond spikes as an unsettled reference.** On the extracted core at fast_mixed, the probe current showed spikes of up to 6 % at each clk edge of the oscillator, lasting a few tens of ps, while vbp moved 0.25 mV, which changes a unit mirror's current by about 0.6 %. The spikes are the probe's own channel charge, returned as pd and vdd are kicked, and on the schematic they were 2.3 %. The bench's meter now sees the probe current through a 10 ns low-pass (1 kohm and 10 pF), so the figure counts the mirror current and not the probe's charge. Start-up is 0.68 to 0.80 us on the extracted core.

**The ref bench's operating point failed at fast_mixed.** With the reference at four Q1 and thirty-two Q2 devices and the extracted core of the longer rail diode, gmin stepping, source stepping and the transient fallback all failed in run 1, which starts in power-down at -40 C, and the start-up row had no value there. The bench now gives vbp, vbn and the Q1 base their power-down levels with .nodeset (vbp at start_v, so run 2 starts from 0 V too), and every corner converges, at 0.69 to 0.84 us.

**The ref bench fell back to a transient operating point at slow_cold.** It held two copies of the reference, one in power-down and one at 0 V, and ngspice's gmin and source stepping failed on the pair at -40 C. The bench now runs one copy twice, with the supply ramp and the pd level set by alterparam, and both operating points converge.

**The sleep bench lost its measures after the second run.** Vectors made before `reset` stay in the first run's plot, so the measurement window was empty, and a `find at` the last time point fell outside the run by rounding. The times now pass through variables, and the capacitor voltage is the run's last sample.

**The pulse bench's operating point failed at ss, -40 C, 1.08 V with fast passives.** The bench starts with the reference running, and after the 0.22 pF filter went on vbp ngspice's gmin and source stepping and its transient fallback all failed on the cold HBTs of the reference. The run gave no figure, so the rows showed it as unmeasured. The bench now gives the reference nodes starting values near their running levels with .nodeset, and every corner and crossing converges without a fallback.

## Spectrum

**The GNSS line at 1.609 GHz went over its limit after the bias redesign.** `make spectrum` at commit b71980a gave -85.12 dBm in 1 kHz at fast_hot, -40 C, 1.32 V, 0.18 dB over the -85.3 dBm limit, where the run at commit fea3327 had 5.2 dB of margin. The bias redesign that holds the pulse under mismatch raised the pulse at that case from 107.2 to 196.8 mV, and the line power follows the pulse energy near 1.6 GHz. Pseudo-random data does not lower the bound that the script uses, since the even lines of the frame rate stay. Not mended yet; it is listed in signoff/pending.

**The GNSS lines stayed over the limit after the power-down repair.** `make spectrum` at commit b3e4eeb, which runs every corner at its supply and temperature limits, gave the line at 1.609 GHz 0.73 dB over the -85.3 dBm limit at fast_hot, 85 C, 1.32 V, and 0.41 dB and 0.22 dB over at fast_hot, -40 C, 1.32 V and fast_mixed, 85 C, 1.32 V. Every case within 1 dB of the limit is a fast corner at 1.32 V. The line power follows the square of the pulse amplitude near 1.6 GHz and the square of the rate, and fast_hot runs at 1.2 MHz, which alone costs 1.6 dB against 1 MHz. Three changes were tried on the pulse bench, each at slow_mixed, fast_hot and fast_mixed at all four supply and temperature limits.
- A tank of 0.30 nH in place of 0.35 nH, which raises f0 by about 8 % and moves the pulse's spectrum away from 1.6 GHz, cut the strongest pulse from 245.1 to 230.4 mV on the extracted core, but the weakest fell from 130.9 to 120.2 mV at slow_mixed, -40 C, 1.08 V, which leaves no room for the mismatch row.
- Four reference units in place of five for the rail lowered every pulse by about 27 %, so the spread did not narrow (104.0 to 186.2 mV on the schematic), and the weakest fell below the 115 mV aim.
- More degeneration and more drive (R_E of 10 ohm and C_d of 726 fF) took the strongest pulse at fast_hot, 85 C, 1.32 V from 234.6 to 206.0 mV, but the weakest fell from 141.6 to 126.3 mV on the schematic, by the same 1.1 dB, so the spread stayed where it was.

The spread that matters comes from the supply. At slow_mixed, 85 C the pulse rises by 2.6 dB from 1.08 to 1.32 V, and at fast_hot, 85 C by 1.6 dB. The rail carries part of it (vreg rises by 32 to 34 mV, since XMPT has only about 0.13 V of headroom at 1.08 V and the follower's body effect follows vdd), but a fixed 0.955 V rail, as a probe only, still left 1.0 to 1.6 dB, which the drive edges and the pre-bias bring. A pulse that does not follow the supply, or the rate trim that takes fast_hot to 1 MHz, is what would close the gap. Neither is built yet, and the miss stays listed in signoff/pending with its best figure.

**The model bench's fit landed on a negative frequency at tt, 85 C, 1.32 V.** The least-squares fit of the core pulse converged to f0 = -6.198 GHz with the amplitude's sign unchanged, which is the same waveform as the positive frequency with the opposite amplitude, and the bench stopped on it. The fit now takes such a result back to the positive frequency.
