veecal core: supply current at every code, then the worst transition's band edges
.include benches/harness.sp
* The deck sets code and vtune before this file is read.

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* CORE
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 out core

* LOAD
* The buffer's first stage, as in the core-alone deck, on its own supply: its current moves with the
* ring's balance point and would add to the code steps. The buffer and prescaler would double the cost
* of every time step here and move no band edge against its neighbour.
XMload_n load out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload_p load out load_supply load_supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vload_supply load_supply 0 {vdd}
Cw_out out 0 1f
Cw_load load 0 2f

* SOURCES AND CONTROLS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xcode dac0 dac1 dac2 dac3 dac4 dac5 band_source
Vsleep sleep 0 0
Vwake sleep_b 0 {vdd}
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
* The filter bypass stays closed, for the reason given in core_stimulus.sp.

* The transients start the ring from its parked node; the operating points ignore this.
.ic v(out)=0
.csparam supply_level = {vdd}

.save v(out) i(Vdd)

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* The sweep sets each code by alter on the band sources, without parsing the circuit again, and each
* operating point starts from the last one, five times faster than alterparam and reset. A vector made
* before the first analysis lives in the constant plot and outlives the plots that analyses open.
define bit(value, weight) floor(value / weight) - 2 * floor(value / (2 * weight))
let currents = vector(64)
let steps = vector(63)
let largest = 0
let tolerance = 0
let worst_code = 0
let code_value = 0
let bit_index = 0
let level = 0

* CODE CURRENTS
* In the operating point the ring sits at its mid-rail balance, where each stage draws its starving
* current, so every step of the supply current follows the DAC groups.
while code_value < 64
let bit_index = 0
while bit_index < 6
let level = supply_level * bit(code_value, 2 ^ bit_index)
alter v.xcode.v$&bit_index dc = $&level
let bit_index = bit_index + 1
end
op
let supply_current_$&code_value = -i(vdd)
print supply_current_$&code_value
let currents[code_value] = supply_current_$&code_value
let code_value = code_value + 1
end

* WORST TRANSITION
* The largest step, and of steps equal but for rounding the lowest code, as the bench's own pick.
let steps = currents[1,63] - currents[0,62]
let largest = vecmax(steps)
let tolerance = 1e-9 * vecmax(abs(steps))
let worst_code = 0
while steps[worst_code] < largest - tolerance
let worst_code = worst_code + 1
end
print worst_code

* BAND EDGES
* Each transient is parsed afresh: after alter alone the later ones ran half as fast again. A sample
* keeps its mismatch draw across alterparam and reset, which the bench checks on the worst code's current
* once parsed again. The window reads each edge up to 1% high from the ring's start, but the same at both
* codes, so the overlap is within 0.1 of a 20 to 30 ns window's.
set lower_code = "$&worst_code"
let upper_code = worst_code + 1
set upper_code = "$&upper_code"
alterparam code = $lower_code
reset
op
let reparsed_current = -i(vdd)
print reparsed_current
alterparam vtune = 0.6
reset
tran 10p 12n 4n 200p
wrdata wave_lower_low.txt v(out)
alterparam code = $upper_code
reset
tran 10p 12n 4n 200p
wrdata wave_upper_low.txt v(out)
alterparam vtune = 1.2
alterparam code = $lower_code
reset
tran 10p 12n 4n 200p
wrdata wave_lower_high.txt v(out)
alterparam code = $upper_code
reset
tran 10p 12n 4n 200p
wrdata wave_upper_high.txt v(out)
.endc
.end
