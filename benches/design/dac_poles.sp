poles of the gate line, pcoarse and ncoarse at code 0 with the filter bypassed
.param code=0 vtune=0.9
.include benches/harness.sp
.include blocks/vtoi.sp
.include blocks/band_dac.sp
.include blocks/ring.sp

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Vsleep sleep 0 0
Vwake sleep_b 0 {vdd}
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
Xcode d0 d1 d2 d3 d4 d5 band_source

* CORE
Xibias bench ibias ibias_source
Xvtune vtune vtune_source
Xvtoi vdd 0 vtune sleep sleep_b pfine nfine vtoi
Xdac vdd 0 ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse band_dac
Xring vdd 0 pcoarse ncoarse pfine nfine sleep sleep_b out ring

* TEST CURRENTS
* One at a time: into the pin for the gate line, into the master node as a DAC current for pcoarse,
* and into the NMOS diode node for ncoarse.
Ipin 0 ibias dc 0 ac 0
Imaster xdac.master 0 dc 0 ac 0
Indiode 0 xdac.ndiode dc 0 ac 0

.control
set num_threads=1
alter @ipin[acmag] = 1
ac dec 40 1k 10g
let response = db(v(xdac.ref_gate) / v(xdac.ref_gate)[0])
meas ac line_3db when response=-3 fall=1
let line_pole_ns = 1e9 / (2 * pi * line_3db)
echo "line_pole_ns = $&line_pole_ns"
alter @ipin[acmag] = 0
alter @imaster[acmag] = 1
ac dec 40 1k 10g
let response = db(v(pcoarse) / v(pcoarse)[0])
meas ac pcoarse_3db when response=-3 fall=1
let response = db(v(xdac.master) / v(xdac.master)[0])
meas ac master_3db when response=-3 fall=1
let master_pole_ns = 1e9 / (2 * pi * master_3db)
let pcoarse_pole_ns = 1e9 / (2 * pi * pcoarse_3db)
echo "master_pole_ns = $&master_pole_ns"
echo "pcoarse_pole_ns = $&pcoarse_pole_ns"
alter @imaster[acmag] = 0
alter @indiode[acmag] = 1
ac dec 40 1k 10g
let response = db(v(ncoarse) / v(ncoarse)[0])
meas ac ncoarse_3db when response=-3 fall=1
let ncoarse_pole_ns = 1e9 / (2 * pi * ncoarse_3db)
echo "ncoarse_pole_ns = $&ncoarse_pole_ns"
.endc
.end
