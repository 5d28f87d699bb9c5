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

## Benches

**The ref bench fell back to a transient operating point at slow_cold.** It held two copies of the reference, one in power-down and one at 0 V, and ngspice's gmin and source stepping failed on the pair at -40 C. The bench now runs one copy twice, with the supply ramp and the pd level set by alterparam, and both operating points converge.

**The sleep bench lost its measures after the second run.** Vectors made before `reset` stay in the first run's plot, so the measurement window was empty, and a `find at` the last time point fell outside the run by rounding. The times now pass through variables, and the capacitor voltage is the run's last sample.

**The pulse bench's operating point failed at ss, -40 C, 1.08 V with fast passives.** The bench starts with the reference running, and after the 0.22 pF filter went on vbp ngspice's gmin and source stepping and its transient fallback all failed on the cold HBTs of the reference. The run gave no figure, so the rows showed it as unmeasured. The bench now gives the reference nodes starting values near their running levels with .nodeset, and every corner and crossing converges without a fallback.
