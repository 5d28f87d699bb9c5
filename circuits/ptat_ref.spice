* PTAT current reference

* Keep the diode node on its own port so the loop can be opened
.subckt ptat_core vdd vss pd vbp vbn diode

* Invert pd
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ drives four switch gates only, l=0.5u for leakage
XMPI pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ same, speed is irrelevant at the pd edge rate

* Mirror the Q2 current
XMP1 base vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 $ four units: Q1 runs at twice the Q2 current
XMP2 diode diode vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ two units: unit 200 nA/um at gm/ID 13, gm/gds 460
XMP3 vbn vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit: feeds the vbn diode with I_unit

* Set the delta-Vbe pair
* Q1 is four devices at 4 I_unit and Q2 thirty-two at 2 I_unit, so the density ratio is 16 and
* delta-Vbe is Vt ln 16. Each instance draws its emitter area with a 10 % sigma whatever its Nx,
* so only separate instances average it: 4 and 32 leave 1.9 % of delta-Vbe, against 4.6 % with
* a single Q1.
* Every HBT here runs with selft=0, the kit's switch for self-heating. At 200 nA or less a
* device warms by under 2 mK (rth is 3.26 kK/W times (4/Nx)^0.9), so the reference current and
* its start-up time do not change. The 36 thermal nodes stay in the netlist at zero rise, and the
* ref bench needs about a quarter less CPU time. The impulse stage and its replica in pulse_core
* carry milliamps and keep self-heating.
XQ1A base base vss vss npn13G2 Nx=1 selft=0 $ 200 nA each, Vbe 0.62 V at tt, 0.72 V at -40 C
XQ1B base base vss vss npn13G2 Nx=1 selft=0 $ as XQ1A
XQ1C base base vss vss npn13G2 Nx=1 selft=0 $ as XQ1A
XQ1D base base vss vss npn13G2 Nx=1 selft=0 $ as XQ1A
XQ2A1 diode base emitter vss npn13G2 Nx=1 selft=0 $ 12.5 nA each, one sixteenth of the Q1 density
XQ2A2 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2A3 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2A4 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2A5 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2A6 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2A7 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2A8 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B1 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B2 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B3 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B4 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B5 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B6 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B7 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2B8 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C1 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C2 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C3 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C4 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C5 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C6 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C7 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2C8 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D1 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D2 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D3 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D4 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D5 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D6 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D7 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1
XQ2D8 diode base emitter vss npn13G2 Nx=1 selft=0 $ as XQ2A1

* Degenerate the Q2 emitters
XR1 emitter middle vss rppd w=0.5u l=202u b=0 $ half of Vt ln 16 / 340 nA, about 105 kohm; rppd for a +-10 % spread
XR2 middle vss vss rppd w=0.5u l=202u b=0 $ second half

* Make vbn
XMN1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 $ unit NMOS: 200 nA/um at gm/ID 20

* Kick the core out of its zero-current state
* The pull-up is gated from the Q1 base so that it nearly turns off once the core runs. Its long
* limiter takes gate area off the base node, which would otherwise lag vbp and undershoot at -40 C.
XMP4 kick base limit vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ small gate, 0.15 um2 on the base node
XMP7 limit vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ caps the pull-up near 0.29 uA with the core off
XMN4 kick vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 $ unit mirror: sinks I_unit and outpulls XMP4 once vbn is up
XMN5 vbp kick start vss sg13_lv_nmos w=0.15u l=8u ng=1 $ about 2.5 uA from vbp; at l=4u the overshoot held vref high for the first pulse
XMN6 start pdb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ enable in series, blocks the start path in power-down

* Hold vbp to vdd
* The kick pulls vbp far below its final level when the only gates on it are the consumers',
* and the loop then recovers slowly from the undershoot at -40 C.
XCF vbp vdd cap_cmim w=8u l=8u $ 0.1 pF; with the weaker kick 0.22 pF slowed slow_cold to 0.84 us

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
