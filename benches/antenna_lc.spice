* Antenna tank

.subckt antenna_lc src out load
* tank at 6.6 GHz, loaded Q 2.6
* The tank capacitance was cut from 2 pF to 1.65 pF for 18 % more peak at the same collector
* charge. Z0 is then 14.6 ohm and the loaded Q stays above 2.5 with the 50 ohm load.
Ltank src coil 0.35n
Rtank coil out 1.43
Ctank out 0 1.65p

* couple the antenna
Cblock out load 10p
Rantenna load 0 50
.ends antenna_lc
