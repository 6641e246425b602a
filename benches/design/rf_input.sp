buffer input capacitance and minimum input swing

.include blocks/buffer.sp
.include blocks/prescaler.sp

.param fin=2.44g
.param period={1/fin}
.param swing_mv=1800
.param swing={swing_mv/1000}
.param centre_mv=900
.param low={centre_mv/1000-swing/2}

* SUPPLIES
Vdd vdd 0 {vdd}

* SLEEP FROM KIT CELLS
Vpd pd 0 0
Xbsleep pd 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
Xisleep sleep 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_2

* Drive in from a source of 1 kOhm so the swing can be set directly, as a
* ring stage of reduced swing would present it.
Vpulse pulse 0 PULSE({low} {low+swing} 0.2n 40p 40p {period/2-40p} {period})
Rpulse pulse in 1k

* RING DUMMY LOAD
* The inverter that the ring copies on n1 and n2, driven like the buffer, so n3's load can be compared.
Vdummy dummy_pulse 0 PULSE({low} {low+swing} 0.2n 40p 40p {period/2-40p} {period})
Rdummy dummy_pulse dummy_in 1k
XMdummy_p dummy_out dummy_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMdummy_n dummy_out dummy_in 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* DEVICES UNDER TEST
Xbuffer vdd 0 in sleep sleep_b clk_out div_in buffer
Xprescaler vdd 0 div_in sleep sleep_b div_out prescaler

* LOADS
Xclk_load clk_out 0 0 vdd vdd clk_load_y sky130_fd_sc_hd__inv_4
Cclk_out clk_out 0 20f
Xdiv_load div_out 0 0 vdd vdd div_load_x sky130_fd_sc_hd__buf_2
Cdiv_out div_out 0 10f

.control
set num_threads=1
save in pulse clk_out div_out i(Vpulse) dummy_in i(Vdummy)

* Input charge over one rising edge gives the large-signal capacitance, taken over the ring's own
* swing (0.1 to 1.4 V).
* The edge is the 140th (57.58 ns). The operating point biases the coupled node with the input low, so
* its first cycles sit up to a volt above the bias and the gates load n3 differently until it settles.
alterparam swing_mv = 1300
alterparam centre_mv = 750
reset
tran 1p 60n 0 1p
meas tran q_rise integ i(Vpulse) from=57.57n to=57.77n
meas tran in_low min v(in) from=50n to=60n
meas tran in_high max v(in) from=50n to=60n
meas tran q_dummy integ i(Vdummy) from=57.57n to=57.77n
meas tran dummy_low min v(dummy_in) from=50n to=60n
meas tran dummy_high max v(dummy_in) from=50n to=60n
let cin_ff = 1e15 * abs(q_rise) / (in_high - in_low)
let dummy_ff = 1e15 * abs(q_dummy) / (dummy_high - dummy_low)
echo "cin_ff = $&cin_ff"
echo "dummy_ff = $&dummy_ff"
destroy all
alterparam centre_mv = 900

let min_swing_mv = 0
foreach mv 1800 1400 1100 900 800 700 600 500 400 300
  alterparam swing_mv = $mv
  reset
  tran 2p 30n 0 2p
  let clk_high = 0
  let clk_low = 0
  let div_a = 0
  let div_b = 0
  let in_a = 0
  let in_b = 0
  meas tran clk_high max v(clk_out) from=15n to=30n
  meas tran clk_low min v(clk_out) from=15n to=30n
  meas tran div_a when v(div_out)=0.9 rise=2
  meas tran div_b when v(div_out)=0.9 rise=4
  meas tran in_a when v(pulse)=0.9 rise=10
  meas tran in_b when v(pulse)=0.9 rise=30
  let ratio = 0
  if (div_b > div_a) & (in_b > in_a)
    let ratio = (div_b - div_a) / 2 / ((in_b - in_a) / 20)
  end
  echo ratio_swing{$mv} = $&ratio
  echo clk_high_swing{$mv} = $&clk_high
  echo clk_low_swing{$mv} = $&clk_low
  if (abs(ratio - 16) < 0.016) & (clk_high - clk_low > 1.6)
    let min_swing_mv = $mv
  end
  destroy all
end
echo "min_swing_mv = $&min_swing_mv"
.endc

.end
