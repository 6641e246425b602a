buffer input capacitance and minimum input swing

.include blocks/buffer.sp
.include blocks/prescaler.sp

.param fin=2.44g
.param period={1/fin}
.param swing_mv=1800
.param swing={swing_mv/1000}
.param low={(vdd-swing)/2}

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
save in pulse clk_out div_out i(Vpulse)

* Input charge over one full-swing edge pair gives the large-signal capacitance.
tran 1p 5n 0 1p
meas tran q_rise integ i(Vpulse) from=2.66n to=2.86n
meas tran in_low min v(in) from=2n to=5n
meas tran in_high max v(in) from=2n to=5n
let cin_ff = 1e15 * abs(q_rise) / (in_high - in_low)
echo "cin_ff = $&cin_ff"
destroy all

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
