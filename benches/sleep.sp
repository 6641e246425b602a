veecal power-down current in one rail and divider state
.include blocks/veecal_logic.sp
.include benches/whole_stimulus.sp
* The bench sets code, vtune, supply_step, ref_on, pd_at_start, t_sleep, t_wake, rail_start and
* div_state, and runs one case a deck (veecal/sleep.py).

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
run
.endc
.end
