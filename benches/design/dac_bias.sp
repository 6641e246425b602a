band DAC bias levels and supply current at codes 0, 32 and 63
.include benches/harness.sp
.include blocks/band_dac.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vsleep sleep_src 0 0
Vsleep_b sleep_b_src 0 {vdd}
Vbypass bypass_src 0 {vdd}
Vbypass_b bypass_b_src 0 0
Rsleep sleep_src sleep 200
Rsleep_b sleep_b_src sleep_b 200
Rbypass bypass_src bypass 200
Rbypass_b bypass_b_src bypass_b 200

* BAND CODE 0, 32, 63
Vlow low_src 0 pwl(0 0 400n 0 400.1n {vdd})
Vhigh high_src 0 pwl(0 0 200n 0 200.1n {vdd})
Rd0 low_src d0 200
Rd1 low_src d1 200
Rd2 low_src d2 200
Rd3 low_src d3 200
Rd4 low_src d4 200
Rd5 high_src d5 200

* IBIAS SOURCE
Xibias vdd ibias ibias_source

* DAC WITH THE RING GATES AS LOAD
Xdac vdd_dac 0 ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse band_dac
Cring_p pcoarse vdd 60f
Cring_n ncoarse 0 30f

.control
set num_threads=1
save v(ibias) v(pcoarse) v(ncoarse) i(vdac) @m.xibias.xmo.msky130_fd_pr__pfet_01v8[id] @m.xdac.xmmaster0.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100p 600n 0 1n
let i_master = @m.xdac.xmmaster0.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran ibias_v find v(ibias) at=190n
meas tran ibias_i avg @m.xibias.xmo.msky130_fd_pr__pfet_01v8[id] from=150n to=190n
meas tran master_0 avg i_master from=150n to=190n
meas tran master_32 avg i_master from=350n to=390n
meas tran master_63 avg i_master from=550n to=590n
meas tran supply_32 avg i(vdac) from=350n to=390n
meas tran pcoarse_0 find v(pcoarse) at=190n
meas tran pcoarse_32 find v(pcoarse) at=390n
meas tran pcoarse_63 find v(pcoarse) at=590n
meas tran ncoarse_0 find v(ncoarse) at=190n
meas tran ncoarse_32 find v(ncoarse) at=390n
meas tran ncoarse_63 find v(ncoarse) at=590n
let ibias_pin_v = ibias_v
let ibias_ua = abs(ibias_i)*1e6
let master_unit_code0_ua = abs(master_0)*1e6
let master_unit_code32_ua = abs(master_32)*1e6
let master_unit_code63_ua = abs(master_63)*1e6
let dac_supply_code32_ua = -supply_32*1e6 + ibias_ua
print ibias_pin_v ibias_ua master_unit_code0_ua master_unit_code32_ua master_unit_code63_ua dac_supply_code32_ua
print pcoarse_0 pcoarse_32 pcoarse_63 ncoarse_0 ncoarse_32 ncoarse_63
.endc
.end
