* PTAT reference start-up
.include ../circuits/ptat_ref.spice
.include ../circuits/relax_osc.spice

* Settle the run 1 supply
Vsup1 sup1 0 {vdd}
Rsup1 sup1 vdd1 1

* Drop pd at 2 us in run 1
Vpd1 pdsrc1 0 PULSE({vdd} 0 2u 1n 1n 1 2)
Rpd1 pdsrc1 pd1 1k

* Feed the run 1 reference through its own ammeter
Vcell1 vdd1 cell1 0
Xref1 cell1 0 pd1 vbp1 vbn1 ptat_ref

* Load run 1 with the oscillator
Xosc1 vdd1 0 pd1 vbp1 vbn1 clk1 relax_osc
Cclk1 clk1 0 10f

* Stand in for the pulse_core bias mirror, replica feed and 2 uA follower
XMPC1 0 vbp1 vdd1 vdd1 sg13_lv_pmos w=11u l=4u ng=1

* Probe run 1 with a unit mirror
XMPP1 probe1 vbp1 vdd1 vdd1 sg13_lv_pmos w=1u l=4u ng=1
Vprobe1 probe1 0 0

* Ramp the run 2 supply from 0 in 10 us
Vsup2 sup2 0 PWL(0 0 10u {vdd})
Rsup2 sup2 vdd2 1

* Hold pd low in run 2
Vpd2 pdsrc2 0 0
Rpd2 pdsrc2 pd2 1k

* Place the run 2 reference
Xref2 vdd2 0 pd2 vbp2 vbn2 ptat_ref

* Load run 2 with the oscillator
Xosc2 vdd2 0 pd2 vbp2 vbn2 clk2 relax_osc
Cclk2 clk2 0 10f

* Stand in for the pulse_core bias mirror
XMPC2 0 vbp2 vdd2 vdd2 sg13_lv_pmos w=11u l=4u ng=1

* Probe run 2 with a unit mirror
XMPP2 probe2 vbp2 vdd2 vdd2 sg13_lv_pmos w=1u l=4u ng=1
Vprobe2 probe2 0 0

.control
set num_threads=1
save i(vprobe1) i(vprobe2) i(vcell1)
tran 2n 16u 0 5n

* Take final currents at the end of the run
let probe1 = i(vprobe1)
let probe2 = i(vprobe2)
let last = length(time) - 1
let final1 = probe1[last]
let final2 = probe2[last]

* Take the power-down current just before enable
meas tran ipd_amps avg i(vcell1) from=1.5u to=1.9u

* Find the last sample outside the 5 % band
let outside1 = abs(probe1 - final1) gt 0.05 * abs(final1)
let outside2 = abs(probe2 - final2) gt 0.05 * abs(final2)
let late1 = vecmax(time * outside1)
let late2 = vecmax(time * outside2)

* Void the run when either copy never starts or never settles
let dead = abs(final1) lt 20n or abs(final2) lt 20n or late1 gt 15u or late2 gt 15u
if dead
  echo "error: reference did not start or did not settle"
else
  let start1 = late1 - 2u
  let start2 = late2 - 10u
  if start2 lt 0
    let start2 = 0
  end
  let start_us = 1e6 * start1
  if start2 gt start1
    let start_us = 1e6 * start2
  end
  let start1_us = 1e6 * start1
  let start2_us = 1e6 * start2
  let iref_na = 1e9 * abs(final1)
  let ipd_na = 1e9 * ipd_amps
  echo "start_us = $&start_us"
  echo "start_pd_us = $&start1_us"
  echo "start_ramp_us = $&start2_us"
  echo "iref_na = $&iref_na"
  echo "ipd_na = $&ipd_na"
end
.endc
.end
