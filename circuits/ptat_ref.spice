* PTAT current reference

* Keep the diode node on its own port so the loop can be opened
.subckt ptat_core vdd vss pd vbp vbn diode

* Invert pd
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ drives four switch gates only, l=0.5u for leakage
XMPI pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ same, speed is irrelevant at the pd edge rate

* Mirror the Q2 current
XMP1 base vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit: 200 nA/um at gm/ID 13, gm/gds 460
XMP2 diode diode vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ two units: Q2 side runs at 2 I_unit for twice the gm on vbp
XMP3 vbn vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit: feeds the vbn diode with I_unit

* Set the delta-Vbe pair
* Q2 carries twice the current of Q1 in 16 emitters, so the current density ratio is still 8.
XQ1 base base vss vss npn13G2 Nx=1 $ 200 nA, Vbe 0.62 V at tt, 0.72 V at -40 C
XQ2A diode base emitter vss npn13G2 Nx=1 $ 25 nA each, one eighth of the Q1 density
XQ2B diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2C diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2D diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2E diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2F diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2G diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2H diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2I diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2J diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2K diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2L diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2M diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2N diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2O diode base emitter vss npn13G2 Nx=1 $ as XQ2A
XQ2P diode base emitter vss npn13G2 Nx=1 $ as XQ2A

* Degenerate the Q2 emitters
XR1 emitter middle vss rppd w=0.5u l=152u b=0 $ half of Vt ln 8 / 400 nA, about 79 kohm; rppd for a +-10 % spread
XR2 middle vss vss rppd w=0.5u l=152u b=0 $ second half

* Make vbn
XMN1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 $ unit NMOS: 200 nA/um at gm/ID 20

* Kick the core out of its zero-current state
* The pull-up is gated from the Q1 base so that it nearly turns off once the core runs. Its long
* limiter takes gate area off the base node, which would otherwise lag vbp and undershoot at -40 C.
XMP4 kick base limit vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ small gate, 0.15 um2 on the base node
XMP7 limit vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ caps the pull-up near 0.29 uA with the core off
XMN4 kick vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 $ unit mirror: sinks I_unit and outpulls XMP4 once vbn is up
XMN5 vbp kick start vss sg13_lv_nmos w=0.15u l=4u ng=1 $ about 5 uA from vbp, weak to limit the overshoot
XMN6 start pdb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ enable in series, blocks the start path in power-down

* Hold vbp to vdd
* The kick pulls vbp far below its final level when the only gates on it are the consumers',
* and the loop then recovers slowly from the undershoot at -40 C.
XCF vbp vdd cap_cmim w=12u l=12u $ 0.22 pF; 0.1 pF left slow_cold at 0.80 us and 0.6 pF slowed every corner to 0.76 to 1.04 us

* Turn the mirrors off in power-down
XMP6 vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ pulls vbp and every consumer gate to vdd
XMN7 vbn pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls vbn to vss
XMN8 base pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ holds the Q1 base low so the core stays off

* Add wire loads
Cw_vbp vbp vss 41f $ 200 um of route
Cw_vbn vbn vss 21f $ 100 um of route
Cw_pd pd vss 41f $ 200 um of route
.ends ptat_core

.subckt ptat_ref vdd vss pd vbp vbn
* Tie the diode node to the mirror gates
Xcore vdd vss pd vbp vbn vbp ptat_core
.ends ptat_ref
