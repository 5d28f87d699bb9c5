* PTAT reference loop gain
.include ../circuits/ptat_ref.spice

* Feed supply and enable
Vsup sup 0 {vdd}
Rsup sup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* Open the loop between the diode node and the mirror gates
* The inductor closes the loop at DC and the capacitor injects the test signal at the gates.
Xopen vdd 0 pd vbp vbn diode ptat_core
Lbreak diode vbp 1Meg
Cinject test vbp 1
Vtest test 0 dc 0 ac 1

* Probe the opened core
XMPP probe vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Vprobe probe 0 0

* Probe a closed reference for the operating point
Xref vdd 0 pd vbpref vbnref ptat_ref
XMPR proberef vbpref vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Vproberef proberef 0 0

.control
set num_threads=1

* Check that the opened core sits at the closed operating point
op
let match = i(vprobe) / i(vproberef)
echo "bias_match = $&match"
set matched = 1
if abs(match - 1) gt 0.01
  set matched = 0
end

* Read the returned signal at 1 kHz
* The gain is printed only when the opened loop sits at the closed operating point, so that a
* mismatch leaves the row unmeasured instead of passing on the wrong bias.
save v(vbp) v(diode)
ac lin 1 1k 1k
let returned = v(diode) / v(vbp)
let gain = mag(returned)
let phase = 180 / pi * ph(returned)
if $matched
  echo "gain = $&gain"
  echo "phase_deg = $&phase"
else
  echo "error: opened loop is off the operating point"
end

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
