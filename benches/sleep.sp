veecal power-down current with REF stopped and running
.param code=32 vtune=0.9 supply_step=0 ref_on=1 pd_at_start=1 t_sleep=1 t_wake=2 rail_start=0.9 div_state=0
.include blocks/veecal_logic.sp
.include benches/whole_stimulus.sp

* Switched rails and the divider's last state are forced at the start of sleep. The ring's rails carry
* the flat names of the extracted core.
.ic v(xdut.xbuffer.vbuf)={rail_start} v(xdut.xprescaler.vpre)={rail_start}
.ic v(xdut.xcore.xring_rail_p)={rail_start} v(xdut.xcore.xring_rail_d)={rail_start}
.ic v(xdut.xcore.xring_rail_n)={rail_start}
.ic v(xdut.xprescaler.q4)={vdd * div_state} v(xdut.xprescaler.o1)={vdd * (1 - div_state)}

.save i(Vdd) i(Vibias) v(IBIAS)
.tran 1n 3u 0 1n

.control
set num_threads=1

* REF STOPPED
* The rail and divider states run with REF stopped and steps of up to 10 ns, since nothing switches in
* them: with 1 ns steps each case took about five CPU minutes with the whole logic's 334 cells.
* REF's own share is taken once below, where the gate on it is the only difference.
let worst = -1
let stopped_ua = 0
alterparam ref_on = 0
foreach start 0.3 0.9 1.5
foreach state 0 1
alterparam rail_start = $start
alterparam div_state = $state
reset
tran 10n 3u 0 10n
meas tran idd_avg avg i(Vdd) from=2u to=3u
meas tran ibias_avg avg i(Vibias) from=2u to=3u
let case_ua = (ibias_avg - idd_avg) * 1e6
echo "case rail $start divider $state, REF stopped: $&case_ua uA"
if case_ua > worst
let worst = case_ua
end
end
end
let stopped_ua = case_ua

* REF RUNNING
alterparam rail_start = 1.5
alterparam div_state = 1
alterparam ref_on = 1
reset
run
meas tran idd_avg avg i(Vdd) from=2u to=3u
meas tran ibias_avg avg i(Vibias) from=2u to=3u
meas tran vbias find v(IBIAS) at=2.99u
let running_ua = (ibias_avg - idd_avg) * 1e6
echo "case rail 1.5 divider 1, REF running: $&running_ua uA"
if running_ua > worst
let worst = running_ua
end
let ibias_ua = ibias_avg * 1e6
echo "idd_ua = $&worst"
echo "ibias_ua = $&ibias_ua"
echo "vbias_v = $&vbias"
echo "idd_ref_stopped_ua = $&stopped_ua"
echo "idd_ref_running_ua = $&running_ua"
.endc
.end
