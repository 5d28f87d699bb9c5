* Edge chain

.subckt edge_chain vdd vss pd clk fire rose fell frame edge
* invert clk
XMPA clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the RC and one NOR input, fan-out about 2
XMNA clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half of XMPA

* delay clk by RC
* w is about 0.7 RC plus the restoring inverters. In runs of edge_chain alone at the five
* corners rose lasts 8.5 to 12.1 ns and fell 5.4 to 9.9 ns, since XMPB and XMNB trip off
* vdd/2, which keeps both well inside 3 to 20 ns.
XRW clkb slow vss rppd w=0.5u l=142u b=0 $ 74 kohm, about 260 ohm per square
XCW slow vss cap_cmim w=9u l=9u $ 122 fF; RC of 9 ns
XMPB delayed slow vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long, to limit crossbar on the 9 ns ramp
XMNB delayed slow vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ minimum width, trips near vdd/2 with XMPB
XMPC delayed_b delayed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ squares the restored edge, fan-out about 2
XMNC delayed_b delayed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half of XMPC

* make rose as NOR of clkb, delayed and pd
* rose is clk high while the delayed copy is still low. pd holds both one-shots low, so fire
* stays low in power-down whatever the register holds.
XMPR1 rose_a pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three in series, three times the single NMOS
XMPR2 rose_b delayed rose_a vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same
XMPR3 rose clkb rose_b vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same; the earliest input sits at the output
XMNR1 rose clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ ends rose when clk falls
XMNR2 rose delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ ends rose after w
XMNR3 rose pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds rose low in power-down

* make fell as NOR of clk, delayed_b and pd
XMPF1 fell_a pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ three in series, three times the single NMOS
XMPF2 fell_b delayed_b fell_a vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same
XMPF3 fell clk fell_b vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same; the earliest input sits at the output
XMNF1 fell clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ ends fell when clk rises
XMNF2 fell delayed_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ ends fell after w
XMNF3 fell pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds fell low in power-down

* buffer fire onto edge
* Three stages, so a rising fire gives a falling edge and, after the core's three, a rising drive.
* The middle stage is loaded, so the pulse comes after frame crosses vdd/2 and within 5 ns of clk.
XMP1 fire_b fire vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ light load on ppm_logic's mux
XMN1 fire_b fire vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XMP2 fire_c fire_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ narrow, so that a small MIM gives the delay at little charge
XMN2 fire_c fire_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width
XCF fire_c vss cap_cmim w=7.3u l=7.3u $ 80 fF; slows the middle stage, so edge falls 0.15 to 1.4 ns after frame crosses vdd/2 and at most 2.6 ns after clk
XMP3 edge fire_c vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 $ one third of the core's first stage; squares the slow fire_c edge
XMN3 edge fire_c vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ one third of XMP3 for a mid-rail trip

* buffer clk onto frame
* In power-down frame is low, so the wide PMOS stands off across the supply. At l=0.25u it
* leaks about a sixth as much per um as at 0.13u for half the drive.
XMPG1 frame_b clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives XMPG2 and XMNG2, fan-out about 6
XMNG1 frame_b clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stands off in power-down, kept narrow
XMPG2 frame frame_b vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2 $ 1 pF of pad to vdd/2 in 0.7 to 1.4 ns, so frame leads the pulse
XMNG2 frame frame_b vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 $ same edge falling
XCG vdd vss cap_cmim w=26u l=26u $ 1 pF; holds the local supply while the pad charges

* add wire loads
Cw_rose rose vss 5f $ 20 um of route to ppm_logic
Cw_fell fell vss 5f $ 20 um of route to ppm_logic
Cw_fire fire vss 5f $ 20 um of route from ppm_logic
Cw_edge edge vss 5f $ 20 um of route
Cw_frame frame vss 21f $ 100 um of route to the pin
.ends edge_chain
