* Pulse core

.subckt pulse_core vdd vss pd vbp edge out
* taper the drive edge
XMP1 n1 edge vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=3 $ taper 3 from edge_chain
XMN1 n1 edge vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 $ one third of XMP1
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 $ taper 3
XMN2 n2 n1 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=3 $ taper 3; its fall sets the drive rise
XMP3 drive n2 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 $ taper 3; 22 to 50 ps 10-90 rise into C_d from the strongest to the weakest crossing; 90u slowed the stage before it
XMN3 drive n2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 $ one third of XMP3; only the falling edge, which the clamp takes

* differentiate onto the base
* R_d (C_d + C_base) is about 120 ps, above the 30 to 50 ps first planned. At 52 ps the base
* spike ended before the current had charged the tank, and the weakest corner gave 68 mV.
XCD drive base cap_cmim w=9.35u l=9.35u $ 130 fF, 3 times the 43 fF of base, clamp and wiring; 100 fF gave 96 mV at ss, 85 C, 1.08 V
XRD base prebias vss rppd w=1u l=2.4u b=0 $ 0.7 kohm; with 173 fF at the base gives the 120 ps time constant

* clamp the falling spike
* The clamp returns to the pre-bias node so that it conducts once the base goes below about 0 V.
* Its collector current comes from vdd, which keeps the falling edge's charge out of the bypass.
XQC vdd prebias base vss npn13G2 Nx=1 $ smallest device; adds 3 fF to the base

* fire the impulse stage
XQ1 out base emitter vss npn13G2 Nx=8 $ 10 to 25 mA peak over the crossings; past ikf of 18 mA the strongest case compresses, which holds the collector under 1.6 V
XRE emitter vss vss rppd w=10u l=0.5u b=0 $ 20 ohm with contacts; the low end of the degeneration range for peak current

* replicate the base bias
XMPR1 replica vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror, I_unit 200 nA at gm/ID 13 and gm/gds 460
XMPR2 replica vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ second unit, so that 400 nA charges the follower gate within 0.1 us
XMNR replica replica rep vss sg13_lv_nmos w=1u l=1u ng=1 $ level shift at 0.4 uA/um; the follower's 0.67 uA/um drops the pre-bias to about 20 mV under the replica
XQR rep rep vss vss npn13G2 Nx=8 $ same device as XQ1 beside it, so the pre-bias tracks its Vbe

* follow onto the pre-bias node
XMNF vdd replica prebias vss sg13_lv_nmos w=3u l=1u ng=1 $ 2 uA at 0.67 uA/um; puts the idle of XQ1 near 380 nA at tt
XMPS sink vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror for the sink bias
XMNS sink sink vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ l=1u rather than 4u so the sink gate settles within 0.15 us
XMNK prebias sink vss vss sg13_lv_nmos w=4u l=1u ng=8 $ eight fingers of XMNS's width, since one 5u device drew 3.7 uA; 2 uA follower bias
XCB prebias vss cap_cmim w=42u l=42u $ 2.65 pF bypass, 20 C_d

* clear the bias in power-down
XMND1 prebias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ empties the bypass in a few ns and holds XQ1 off
XMND2 replica pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the follower gate low
XMND3 sink pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the sink gate low

* decouple the supply
XCV vdd vss cap_cmim w=36.5u l=36.5u $ 2.0 pF; holds the local rail for the 10 mA drive edge

* add wire loads
Cw_out out vss 11f $ 50 um of route
Cw_prebias prebias vss 9f $ 40 um of route
Cw_drive drive vss 7f $ 30 um of route
Cw_base base vss 5f $ 20 um of route
.ends pulse_core
