* Pulse core

.subckt pulse_core vdd vss pd vbp edge out
* taper the drive edge
XMP1 n1 edge vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=3 $ taper 3 from edge_chain
XMN1 n1 edge vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 $ one third of XMP1
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 $ taper 3
XMN2 n2 n1 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=3 $ taper 3; its fall sets the drive rise
XMP3 drive n2 vreg vdd sg13_lv_pmos w=60u l=0.13u ng=24 $ taper 3; source on vreg, so the drive swing no longer follows vdd
XMN3 drive n2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 $ one third of XMP3; only the falling edge, which the clamp takes

* regulate the drive rail
* vreg is the gate-source voltage of two long NMOS diodes. It rises about 0.6 mV/K and about
* 0.15 V from ff to ss, which offsets the weaker HBT and slower edges when hot and slow.
XMPG vreg vbp vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 $ about 0.5 uA; 0.39 V of headroom at 1.08 V, -40 C
XMNG vreg vreg stack vss sg13_lv_nmos w=0.3u l=4u ng=1 $ strong inversion for the positive temperature slope
XMNG2 stack stack shunt vss sg13_lv_nmos w=0.5u l=4u ng=1 $ together 0.81 V at ff, -40 C to 1.07 V at ss, 85 C
XMNE shunt pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ opens the shunt in power-down
XCG vreg vss cap_cmim w=44.7u l=44.7u $ 3.0 pF; the 0.27 pC of each drive edge droops it by 90 mV
XMPP vreg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds vreg at vdd in power-down

* Precharge vreg from vdd
* The shunt then pulls vreg down to its level within a few ns of enable, where the 0.5 uA mirror
* would take several microseconds to charge 3 pF from zero.
XMPI pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ local pd inverter, two gates only
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ same

* differentiate onto the base
* R_d (C_d + C_base) is about 120 ps. At 52 ps the base spike ended before the current had
* charged the tank.
XCD base drive cap_cmim w=10u l=10u $ 150 fF; the drive side is the Metal5 plate, so the base sees the top plate
XRD base prebias vss rppd w=1u l=2.4u b=0 $ 0.7 kohm

* clamp the falling spike
* The clamp returns to the pre-bias node so that it conducts once the base goes below about 0 V.
* Its collector is on vreg rather than vdd, which keeps its vce under 1.3 V.
XQC vreg prebias base vss npn13G2 Nx=1 $ smallest device; adds 3 fF to the base

* fire the impulse stage
XQ1 out base emitter vss npn13G2 Nx=8 $ 11 to 21 mA peak over the corners and limits, within the model's 24 mA
XRE emitter vss vss rppd w=26u l=0.5u b=0 $ about 8 ohm with contacts; 9 ohm gave 119 mV at the weakest case

* replicate the base bias
XMPR1 rep vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror, 200 nA at gm/ID 13
XMPR2 rep vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ second unit; rep sits at one Vbe, so 0.39 V of headroom at 1.08 V, -40 C
XQR rep rep vss vss npn13G2 Nx=8 $ same device as XQ1 beside it, so the pre-bias tracks its Vbe

* shift down by one PMOS gate-source voltage
XMPL shift shift rep vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 200 nA in weak inversion, keeps shift above 0.1 V when hot
XMNL shift sink vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ unit sink
XMPS sink vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror for the sink bias
XMNS sink sink vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ sink diode

* follow back up onto the pre-bias node
* A PMOS follower needs no gate above vdd, where an NMOS follower from Vbe plus Vgs ran the
* replica mirror out of headroom at -40 C and 1.08 V.
XMPF vss shift prebias vdd sg13_lv_pmos w=18u l=0.5u ng=6 $ 1 uA at 0.56 times XMPL's density; the pre-bias lands within 10 mV of rep
XMPFS prebias vbp vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 $ about 1 uA pull-up
XCB prebias vss cap_cmim w=44.7u l=44.7u $ 3.0 pF bypass, 20 C_d

* boost the pre-bias after enable
* The follower only sinks, so the NMOS booster charges the bypass within about 0.2 us and then
* carries a few hundred nA that the follower takes back.
XMPB boost vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror
XMNBD boost boost rep vss sg13_lv_nmos w=10u l=1u ng=4 $ wide diode, so the booster sits just under rep
XMNB vdd boost prebias vss sg13_lv_nmos w=3u l=1u ng=1 $ 1.5u left the first pulse at 112 mV at slow_mixed

* clear the bias in power-down
XMND1 prebias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ empties the bypass in a few ns and holds XQ1 off
XMND2 boost pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the booster gate low
XMND3 sink pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the sink gate low

* decouple the supply
XCV vdd vss cap_cmim w=36.5u l=36.5u $ 2.0 pF; holds the local rail for the drive edges
.ends pulse_core
