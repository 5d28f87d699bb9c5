* Power-down receiver and register clear

.subckt pd_receiver vdd vss pd vbn pdi clr

* sense pd with hysteresis
* Six-transistor Schmitt trigger, so a slow pd edge gives one clean transition. The feedback
* devices set a window of 240 to 330 mV over the corners and supply limits.
XMN1 nmid pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ l=0.5u keeps both thresholds away from the short-channel Vt spread
XMN2 pdb pd nmid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ same as XMN1, the pair sets the rising threshold
XMN3 vdd pdb nmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback; short, since it stands off across the supply in power-down and l=0.5u leaked 5.5 nA at fast_hot
XMP1 pmid pd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ l=1u because it stands off across the supply in power-down
XMP2 pdb pd pmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ twice the NMOS width for similar drive
XMP3 vss pdb pmid vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ feedback; its ratio to XMP1 sets the falling threshold near 0.34 vdd

* drive pdi
* Three stages, so pdi keeps the polarity of pd and its edges stay sharp into the whole macro.
* In power-down the wide devices that stand off are the last NMOS and the middle PMOS.
XMP13 pdbuf pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ light load on the Schmitt output
XMN13 pdbuf pdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XMP14 pdin pdbuf vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ l=0.5u as it stands off in power-down; only the exit edge of pdi waits for it
XMN14 pdin pdbuf vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ half of XMP14
XMP4 pdi pdin vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ 60 fF of gates and route in well under 1 ns at slow_cold
XMN4 pdi pdin vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ half of XMP4; off in power-down, about 3 nA at fast_hot

* sense a running reference
* stopped is precharged in power-down and rides up with the supply on its MIM, since a weak
* pull-up cannot follow a supply ramp. The mirror from vbn empties the MIM once the reference
* carries current and then holds stopped low with no static current.
XMP5 stopped pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ precharge while pd is high; l=0.5u as it stands off once the reference runs
XCS stopped vdd cap_cmim w=5.15u l=5.15u $ 40 fF; more delays clr at slow_cold, less lets a creeping vbn release it early in a supply ramp
XMN5 stopped vbn down vss sg13_lv_nmos w=0.5u l=4u ng=1 $ half a reference unit at the unit length, so its current tracks the reference at every corner
XMN6 down pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ opens in power-down and stacks with XMN5, which leaks 4.6 nA alone at fast_hot

* make clr as pdi or stopped
XMP10 norm pdi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ series pair a little stronger than XMN11
XMP11 clrb stopped norm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMP10
XMN10 clrb pdi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pulls clrb low at once when pdi rises
XMN11 clrb stopped vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ small gate, since its tunnelling current comes from stopped
XMP12 clr clrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the register's clear input and its route
XMN12 clr clrb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width; off in power-down

* add wire loads
Cw_stopped stopped vss 1f $ short local net
Cw_pdi pdi vss 41f $ 200 um of route to the other blocks
Cw_clr clr vss 21f $ 100 um of route to ppm_logic
.ends pd_receiver
