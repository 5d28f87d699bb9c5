* Pulse core

.subckt pulse_core vdd vss pd vbp edge out
* taper the drive edge
XMP1 n1 edge vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=3 $ taper 3 from edge_chain
XMN1 n1 edge vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 $ one third of XMP1
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 $ taper 3
XMN2 n2 n1 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=3 $ taper 3; its fall sets the drive rise
XMP3 drive n2 vreg vdd sg13_lv_pmos w=60u l=0.13u ng=24 $ taper 3; source on vreg, so the drive swing no longer follows vdd
XMN3 drive n2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 $ one third of XMP3; only the falling edge, which the clamp takes

* set the drive rail level
* vref is one long NMOS diode in strong inversion over an rhigh resistor, fed with about 1 uA
* from vbp. It rises about 1 mV/K and about 0.15 V from ff to ss, which offsets the weaker HBT
* and slower edges when hot and slow. The rhigh drop rises with that layer's corner while the
* vbp current falls with rppd's, so R_E's spread is partly offset too.
XMPT vref vbp vdd vdd sg13_lv_pmos w=3.3u l=2u ng=1 $ about 1 uA
XMNG vref vref stack vss sg13_lv_nmos w=0.5u l=8u ng=1 $ 0.54 V at tt; its overdrive gives the positive slope
XRG stack vss vss rhigh w=0.5u l=44.45u b=2 $ 370 kohm, 0.38 V at tt; three stripes of 44.45 um, which the model reads as 134.7 um

* buffer vref onto vreg
* A PMOS shift down and a PMOS follower back up, as for the pre-bias, so vreg sinks the excess
* of its 3 uA pull-up within nanoseconds and sits within 10 mV of vref.
XMPLV gref gref vref vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ 200 nA
XMNLV gref sink vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ unit sink
XMPFV vss gref vreg vdd sg13_lv_pmos w=15u l=0.5u ng=5 $ 3 uA at the density of XMPLV
XMPG vreg vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ about 3 uA; l=1u keeps its gate off vbp, which slowed the reference start-up to 0.95 us at 10u/2u
XCG vreg vss cap_cmim w=44.7u l=44.7u $ 3.0 pF; each drive edge droops it by about 70 mV at tt, refilled within 0.2 us

* precharge vreg in power-down
* vreg starts from vdd and the follower pulls it down after enable, because the 3 uA pull-up
* would take a microsecond to charge 3 pF from zero. The first pulse after enable still sees
* the rail about 60 mV high while the reference settles.
XMPP vreg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds vreg at vdd
XMPU gref pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds the follower off until the sink starts
XMPI pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ local pd inverter, four gates only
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
XQ1 out base emitter vss npn13G2 Nx=8 $ 10 to 19 mA peak over the corners and limits as extracted (21 mA on the schematic), within the model's 24 mA
XRE emitter vss vss rppd w=32u l=0.5u b=0 $ 6.2 ohm with contacts at tt; sized with the rail for 120 mV at the weakest case and 21 mA at the strongest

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
XMPF vss shift prebias vdd sg13_lv_pmos w=18u l=0.5u ng=6 $ 0.86 uA at tt, half XMPL's density; the pre-bias sits about 13 mV under rep
XMPFS prebias vbp vdd vdd sg13_lv_pmos w=1.25u l=1u ng=1 $ 0.86 uA pull-up at tt, short to keep its gate off vbp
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
