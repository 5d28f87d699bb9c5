* Pulse core

.subckt pulse_core vdd vss pd vbp edge out
* taper the drive edge
XMP1 n1 edge vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=3 $ taper 3 from edge_chain
XMN1 n1 edge vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 $ one third of XMP1
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 $ taper 3
XMN2 n2 n1 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=3 $ taper 3; its fall sets the drive rise
XMP3 drive n2 vreg vreg sg13_lv_pmos w=60u l=0.13u ng=24 $ taper 3; source and well on vreg, so neither the swing nor the body effect follows vdd
XMN3 drive n2 foot vss sg13_lv_nmos w=20u l=0.13u ng=8 $ one third of XMP3; only the falling edge, which the clamp takes

* lift drive to vreg in power-down
* The footer opens the last stage's pull-down and a weak PMOS lifts drive to vreg, so the 60 um
* XMP3 no longer stands off across the supply. drive rises over about 0.3 us, after XMND1 has
* emptied the pre-bias in about 20 ns, so the rise sends no spike. The footer also slows every
* falling drive edge, which the clamp then takes with less undershoot, the one at enable too.
XMNF foot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 5 nA off at ff, 85 C
XMPD drive pdb vreg vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ a few uA; body on the vdd well of the bias row

* set the drive rail level
* vref is two stacked NMOS diodes fed with five reference units. Their Vt sets the level and
* tracks the inverters' process, and their overdrive gives about +0.7 mV/K, which the hotter
* HBT needs for the same peak. No resistor carries the current, so vref moves only with the
* overdrive's share of the current's mismatch.
XMPT vref vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 $ five units; larger gates on vbp slowed the reference start-up past 1.5 us
XMNG vref vref mid vss sg13_lv_nmos w=1.6u l=22u ng=1 $ upper diode, 35 um2; 0.40 to 0.51 V with body effect. At 19.2u the weakest case under mismatch sat at 100.0 mV extracted
XMNH mid mid vss vss sg13_lv_nmos w=1.6u l=25.6u ng=1 $ lower diode, 41 um2; 0.37 to 0.47 V, vref 0.77 V at fast_hot -40 C to 0.98 V at slow_mixed 85 C

* buffer vref onto vreg
* A PMOS shift down and a PMOS follower back up, as for the pre-bias, so vreg sinks the excess
* of its 3 uA pull-up within nanoseconds and sits within 10 mV of vref.
XMPLV gref gref vref vdd sg13_lv_pmos w=2u l=1u ng=1 $ 200 nA, 2 um2 against the follower's offset
XMNLV gref sink lvs vss sg13_lv_nmos w=2u l=4u ng=1 $ unit sink, 8 um2
XMNLS lvs pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stacks the sink's leakage while XMPU holds gref at vdd
XMPFV vss gref vreg vdd sg13_lv_pmos w=30u l=1u ng=5 $ 3 uA at the density of XMPLV; at 60u/2u its gate held vreg 0.4 V high at the first pulse
XMPG vreg vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ about 3 uA; l=1u keeps its gate off vbp, which slowed the reference start-up to 0.95 us at 10u/2u
XCG vreg vss cap_cmim w=52u l=52u $ 4.1 pF; C_d's charge droops it by 0.11 V at each drive edge at tt

* precharge vreg in power-down
* vreg starts from vdd and the follower pulls it down after enable, because the 3 uA pull-up
* would take a microsecond to charge 3 pF from zero. The first pulse after enable still sees
* the rail about 60 mV high while the reference settles.
XMPP vreg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds vreg at vdd
XMPU gref pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds the follower off until the sink starts
XMPI pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ local pd inverter, four gates only
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ same

* differentiate onto the base
* C_d is about three times the base's own capacitance at the peak current, so the spike carries
* most of the drive swing and the peak follows vreg at about 0.6 mV per mV. R_d (C_d + C_base)
* stays near 120 ps; at 52 ps the spike ended before the current had charged the tank.
XCD base drive cap_cmim w=18u l=18u $ 486 fF; the drive side is the Metal5 plate, so the base sees the top plate
XRD base prebias vss rppd w=1u l=1u b=0 $ 300 ohm with contacts

* clamp the falling spike
* The clamp returns to the pre-bias node so that it conducts once the base goes below about 0 V.
* Its collector is on vreg rather than vdd, which keeps its vce under 1.3 V.
XQC vreg prebias base vss npn13G2 Nx=1 $ smallest device; adds 3 fF to the base

* fire the impulse stage
* Four separate Nx=2 devices, because the kit draws each instance's emitter area with a 10 %
* sigma whatever its Nx; four halve the current's spread from that draw.
XQ1A out base emitter vss npn13G2 Nx=2 $ 13.5 to 22.6 mA peak together over the corners and limits on the schematic (21.9 mA extracted), within the model's 24 mA
XQ1B out base emitter vss npn13G2 Nx=2 $ as XQ1A
XQ1C out base emitter vss npn13G2 Nx=2 $ as XQ1A
XQ1D out base emitter vss npn13G2 Nx=2 $ as XQ1A
XRE emitter vss vss rppd w=44u l=1u b=0 $ 6.7 ohm with contacts at tt; l=1u halves the length draw of a 0.5 um strap

* replicate the base bias
XMPR1 rep vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror, 200 nA at gm/ID 13
XMPR2 rep vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ second unit; rep sits at one Vbe, so 0.39 V of headroom at 1.08 V, -40 C
XQRA rep rep vss vss npn13G2 Nx=2 $ same four devices as XQ1 beside it, so the pre-bias tracks its Vbe
XQRB rep rep vss vss npn13G2 Nx=2 $ as XQRA
XQRC rep rep vss vss npn13G2 Nx=2 $ as XQRA
XQRD rep rep vss vss npn13G2 Nx=2 $ as XQRA

* shift down by one PMOS gate-source voltage
XMPL shift shift rep vdd sg13_lv_pmos w=8u l=2u ng=1 $ 200 nA in weak inversion, 16 um2 against the shift's offset
XMNL shift sink vss vss sg13_lv_nmos w=2u l=4u ng=1 $ unit sink, 8 um2
XMPS sink vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror for the sink bias
XMNS sink sink vss vss sg13_lv_nmos w=2u l=4u ng=1 $ sink diode, 8 um2

* follow back up onto the pre-bias node
* A PMOS follower needs no gate above vdd, where an NMOS follower from Vbe plus Vgs ran the
* replica mirror out of headroom at -40 C and 1.08 V.
XMPF vss shift prebias vdd sg13_lv_pmos w=36u l=2u ng=6 $ 0.9 uA at tt, near XMPL's density; the pre-bias sits within 25 mV of rep
XMPFS prebias vbp vdd vdd sg13_lv_pmos w=1.25u l=1u ng=1 $ 0.9 uA pull-up at tt, short to keep its gate off vbp
* The kit allows at most 5625 um2 a MIM, so the bypass is two plates.
XCBA prebias vss cap_cmim w=40u l=80u $ 4.8 pF; with XCBB 9.6 pF of bypass, 20 C_d
XCBB prebias vss cap_cmim w=40u l=80u $ as XCBA

* boost the pre-bias after enable
* The follower only sinks, so the NMOS booster charges the bypass within about 0.2 us and then
* carries a few hundred nA that the follower takes back.
XMPB boost vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ unit mirror
XMNBD boost boost rep vss sg13_lv_nmos w=10u l=1u ng=4 $ wide diode, so the booster sits just under rep
XMNB bsw boost prebias vss sg13_lv_nmos w=9u l=1u ng=3 $ three times the 3u that charged 3 pF, for the 9.6 pF bypass
XMPBS bsw pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ opens in power-down, so the booster no longer stands off across the supply

* clear the bias in power-down
XMND1 prebias pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ empties the 9.6 pF bypass in tens of ns and holds XQ1 off
XMND2 boost pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the booster gate low
XMND3 sink pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the sink gate low

* decouple the supply
XCV vdd vss cap_cmim w=36.5u l=36.5u $ 2.0 pF; holds the local rail for the drive edges
.ends pulse_core
