coarse bias settling after a band code step with the filter bypassed
.include blocks/band_dac.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}
Vbypass bypass_src 0 {vdd}
Vbypass_b bypass_b_src 0 0
Rbypass bypass_src bypass 1k
Rbypass_b bypass_b_src bypass_b 1k
Vlow low 0 0
Vd5 d5_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rd5 d5_src d5 1k

* IBIAS SOURCE
Iset bias_gate 0 20u
XMset bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsrc ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpin ibias 0 0.5p

* CORE
* Code 32 to code 0, the largest step down, where the masters have least gm.
Xdac vdd 0 ibias sleep sleep_b bypass bypass_b low low low low low d5 pcoarse ncoarse band_dac
Cring_p pcoarse vdd 60f   $ gates of the ring starving devices
Cring_n ncoarse 0 30f

.control
set num_threads=1
save v(pcoarse) v(ncoarse)
tran 100p 1u 0 100p
meas tran p_final find v(pcoarse) at=1u
meas tran n_final find v(ncoarse) at=1u
meas tran p_at_4 find v(pcoarse) at=145n
meas tran n_at_4 find v(ncoarse) at=145n
meas tran p_at_2 find v(pcoarse) at=82.5n
meas tran n_at_2 find v(ncoarse) at=82.5n
let pcoarse_err_4ref_mv = abs(p_at_4 - p_final)*1e3
let ncoarse_err_4ref_mv = abs(n_at_4 - n_final)*1e3
let pcoarse_err_2ref_mv = abs(p_at_2 - p_final)*1e3
let ncoarse_err_2ref_mv = abs(n_at_2 - n_final)*1e3
let pcoarse_step_mv = abs(p_final - v(pcoarse)[0])*1e3
print pcoarse_step_mv pcoarse_err_2ref_mv ncoarse_err_2ref_mv pcoarse_err_4ref_mv ncoarse_err_4ref_mv
.endc
.end
