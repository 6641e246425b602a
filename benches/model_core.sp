veecal core with its buffer: stage current at every band and over tuning, then f at a list of points
.include benches/harness.sp
* The deck sets code, vtune and hold_ohms before this file is read.

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* CORE AND BUFFER
* The buffer's input loads the ring as in the macro. With the buffer's first stage alone as the load,
* as in the core-alone deck, f read 1.6% above the core with its whole output path (tt, codes 28 and
* 48). The prescaler is left out and 8 fF stands in for its clock input, which reads f within 0.07%
* of the whole output path at those codes and costs a third less time.
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 out core
Xbuffer VDD 0 out sleep sleep_b CLK_OUT div_in buffer
Cw_out out 0 1f
Cw_div_in div_in 0 2f
Cprescaler div_in 0 8f   $ the prescaler's clock input
Xclk_load CLK_OUT bench clk_load

* STAGE CURRENT PROBE
* In the operating points out is held at ground through 1 Ohm. Stages 1 and 2 then rest, and stage 3
* passes its whole PMOS starving current (8 coarse units and one fine unit) into Vhold, which nothing
* else feeds: the buffer's input is coupled through a capacitor. The transients raise hold_ohms to
* 1 TOhm, which leaves the ring free.
Rhold out hold {hold_ohms}
Vhold hold 0 0

* SOURCES AND CONTROLS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xcode dac0 dac1 dac2 dac3 dac4 dac5 band_source
Vsleep sleep 0 0
Vwake sleep_b 0 {vdd}
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
* The filter bypass stays closed, for the reason given in core_stimulus.sp.

* The transients start the ring from its parked node and the buffer's coupled input where its park
* switch leaves it, as in core_stimulus.sp; the operating points ignore this.
.ic v(out)=0 v(xbuffer.coupled)=0
.csparam supply_level = {vdd}

.save v(out) i(Vhold)

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* Vectors made before the first analysis live in the constant plot and outlive the analyses' plots.
* The model bench rewrites the two point lists and, for its check run, the operating-point switch.
let operating_points = 1
compose point_codes values 0 16 32 48 63 32 32
compose point_vtunes values 0.9 0.9 0.9 0.9 0.9 0.6 1.2
define bit(value, weight) floor(value / weight) - 2 * floor(value / (2 * weight))
let code_value = 0
let bit_index = 0
let level = 0
let point = 0
let tuning = 0

* STAGE CURRENTS
* The check run of the model bench skips them.
if operating_points

* Every band, each code set by alter on the band sources, each operating point from the last one
while code_value < 64
let bit_index = 0
while bit_index < 6
let level = supply_level * bit(code_value, 2 ^ bit_index)
alter v.xcode.v$&bit_index dc = $&level
let bit_index = bit_index + 1
end
op
let stage_current_$&code_value = i(vhold)
print stage_current_$&code_value
let code_value = code_value + 1
end

* Over tuning at band 32, VTUNE swept through its bench source
let code_value = 32
let bit_index = 0
while bit_index < 6
let level = supply_level * bit(code_value, 2 ^ bit_index)
alter v.xcode.v$&bit_index dc = $&level
let bit_index = bit_index + 1
end
dc v.xvtune.vtune 0 1.8 0.05
let stage_current = i(vhold)
wrdata tuning.txt stage_current
end

* FREQUENCY POINTS
* Each point is parsed afresh from its parameters. The window from 12 to 18 ns leaves most of the
* ring's start behind. Against f from 22 to 30 ns it read 0.09% high at code 28 and 0.04% at code 48
* (tt), and on the core alone 0.4% at code 0, where the start settles slowest.
alterparam hold_ohms = 1e12
while point < length(point_codes)
let code_value = point_codes[point]
let tuning = point_vtunes[point]
alterparam code = $&code_value
alterparam vtune = $&tuning
reset
tran 10p 18n 12n 200p
wrdata wave_{$&point}.txt v(out)
echo "point_{$&point}_code = $&code_value"
echo "point_{$&point}_vtune = $&tuning"
let point = point + 1
end
.endc
.end
