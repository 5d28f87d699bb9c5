* RC relaxation oscillator

.subckt schmitt vdd vss pd in out
* sum C_t and the output onto x
* R1 is 4 and R2 is 8 identical 182 kohm pieces, so R1/R2 = 0.5 is a count.
* Splitting each resistor spreads its substrate capacitance along the line.
XR1A in r1a vss rhigh w=0.5u l=56u b=0 $ 182 kohm unit, 727 kohm for R1
XR1B r1a r1b vss rhigh w=0.5u l=56u b=0 $ unit
XR1C r1b r1c vss rhigh w=0.5u l=56u b=0 $ unit
XR1D r1c x vss rhigh w=0.5u l=56u b=0 $ unit
XR2A out r2a vss rhigh w=0.5u l=56u b=0 $ unit, 1.45 Mohm for R2, R1 + R2 = 22 R_t
XR2B r2a r2b vss rhigh w=0.5u l=56u b=0 $ unit
XR2C r2b r2c vss rhigh w=0.5u l=56u b=0 $ unit
XR2D r2c r2d vss rhigh w=0.5u l=56u b=0 $ unit
XR2E r2d r2e vss rhigh w=0.5u l=56u b=0 $ unit
XR2F r2e r2f vss rhigh w=0.5u l=56u b=0 $ unit
XR2G r2f r2g vss rhigh w=0.5u l=56u b=0 $ unit
XR2H r2g x vss rhigh w=0.5u l=56u b=0 $ unit

* set the switching point
* This inverter is never starved. Its own long devices set V_M (0.47 to 0.51 vdd
* over the corners) and hold the crossbar current to 0.5 uA peak at tt.
XMP1 y x vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ 2 um2 for matching; gm/ID 7 and gain 290 at vgs 0.6 V
XMN1 y x vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ 1.2 um2 for matching; gm/ID 5 and gain 53 at vgs 0.6 V; ratio to XMP1 puts V_M at vdd/2

* square up the output
* Unstarved on purpose: a 4-unit starved stage could not source R2's 0.7 uA,
* which raised V_L to 0.38 vdd at fast_hot.
XMP2 out y vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ l=0.5u limits crossbar while y slews; strong enough to source R2's current
XMN2 out y vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ half XMP2's width for a mid-rail trip

* clamp in power-down
XMN4 x pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small; only holds x against R1 and R2 leakage
XMN5 out pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small; out is also pulled low through y
.ends schmitt

.subckt relax_osc vdd vss pd vbp vbn clk
* vbp stays unconnected because the period must not follow the reference.
* vbn only times the release after enable.

* hold the ramp and empty it in power-down
XCT ct vss cap_cmim w=49.5u l=49.5u $ 3.68 pF; with R_t sets 0.95 MHz at tt
XMN1 ct hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties C_t from V_H in about 20 ns

* set the period with R_t
XRTA drv rta vss rppd w=0.5u l=48u b=0 $ 24.5 kohm piece, 98 kohm for R_t; rppd for its +170 ppm/K
XRTB rta rtb vss rppd w=0.5u l=48u b=0 $ piece
XRTC rtb rtc vss rppd w=0.5u l=48u b=0 $ piece
XRTD rtc ct vss rppd w=0.5u l=48u b=0 $ piece

* drive R_t from NOR of the Schmitt output and hold
XMP2 nd sof vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ stack is 1.0 kohm at tt and 1.4 kohm at ss 85 C, at most 1.4 % of R_t
XMP3 drv hold nd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ same as XMP2
XMN2 drv sof vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 0.7 kohm, 0.7 % of R_t
XMN3 drv hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds R_t low in power-down

XS vdd vss hold ct so schmitt

* sharpen the Schmitt edge
XMP4 sob so vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ narrow and l=0.5u to limit crossbar on the 10 ns edge of so
XMN4 sob so vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ minimum width
XMP6 sof sob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sharp edge into the NOR, fan-out about 3
XMN6 sof sob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half of XMP6

* drive clk
XMP5 clk sob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives edge_chain's first stage and the clk route
XMN5 clk sob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half of XMP5

* invert pd
* The hold devices stay below the oscillator's own. Mismatch draws follow the order of the
* instances, so placing them earlier moved the rate samples by up to 2 %.
XMP7 pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ four gates of load; l=0.5u for leakage
XMN7 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ same

* delay the release of hold
* The MIM is returned to vdd, so the delay node follows the supply as it ramps and the oscillator
* stays held until the reference runs. The delay starts only once vbn carries the reference current.
XCD delay vdd cap_cmim w=7.5u l=7.5u $ 84 fF; half a unit takes it down by vdd/2 in about 0.5 us
XMP8 delay pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ refills the MIM within about 10 ns of pd
XMN8 delay vbn sink vss sg13_lv_nmos w=0.5u l=4u ng=1 $ half a unit at the unit's length; a full unit's gate on vbn slowed the reference start-up at slow_cold to 0.93 us
XMN9 sink pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable switch; stacks the off devices in power-down

* square up the slow ramp
* XMN10 pulls the delay node down once delay_b starts to rise, which gives a clean edge and ends
* the crossbar current in XMP9 and XMN11 early. Its source is on the switched sink, so nothing
* fights XMP8 when pd rises.
XMP9 delay_b delay vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ long to limit crossbar on the slow ramp
XMN11 delay_b delay vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ same length, trips a little under vdd/2
XMN10 delay delay_b sink vss sg13_lv_nmos w=0.15u l=1u ng=1 $ positive feedback, weak beside the 0.5 us ramp until delay_b lifts

* make hold as NAND of delay_b and pdb
* hold rises straight from pdb, so power-down is entered two gate delays after pd.
XMP10 hold delay_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds hold high while the MIM discharges
XMP11 hold pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ raises hold at once when pd rises
XMN12 hold delay_b mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ releases hold; load is about 15 fF of gates
XMN13 mid pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ in series with XMN12; the stack cuts power-down leakage

* add wire loads
Cw_ct ct vss 7f $ 30 um of route
Cw_clk clk vss 11f $ 50 um of route
.ends relax_osc
