buffer and prescaler division range over input frequency

.include blocks/buffer.sp
.include blocks/prescaler.sp

.param fmhz=2440
.param fin={fmhz*1e6}
.param period={1/fin}
.param edge={period/4}
.param ring_low=0.15
.param ring_high=1.35

* SUPPLIES
Vdd vdd 0 {vdd}

* SLEEP FROM KIT CELLS
Vpd pd 0 0
Xbsleep pd 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
Xisleep sleep 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_2

* RING-LIKE DRIVER
* The driver runs between the ring's own levels, a little inside the swing that n3 reaches at code 63
* and 1.8 V at every corner, with edges a quarter period long.
Vring_low ring_low 0 {ring_low}
Vring_high ring_high 0 {ring_high}
Vpulse pulse 0 PULSE(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
Rpulse pulse gate 100
XMdn in gate ring_low 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMdp in gate ring_high vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cring in 0 4f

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
save in gate clk_out div_out
let f_min_ghz = 0
let f_max_ghz = 0
let failed_below = 0
let failed_above = 0

* Frequencies in MHz, ascending. A point counts only when the division is exact
* and every lower point above the first success divided as well.
foreach mhz 200 400 600 800 1000 1500 2000 2440 3000 3350 3410 3450 3500 3560 4000 4140 4250 4500 4750 5010 5030 5310 5370 5500 6000 6500 7000 7500 8000
  alterparam fmhz = $mhz
  reset
  let f = $mhz * 1e6
  let tstep = 1 / f / 40
  * The coupled input settles for 40 ns before the count, since the operating point leaves it a volt
  * away from where it runs.
  let lead = 40e-9
  let tstop = lead + 125 / f
  tran $&tstep $&tstop 0 $&tstep
  let in_a = 0
  let in_b = 0
  let div_a = 0
  let div_b = 0
  let clk_high = 0
  let clk_low = 0
  let in_high = 0
  let in_low = 0
  meas tran in_a when v(gate)=0.9 fall=10 td=$&lead
  meas tran in_b when v(gate)=0.9 fall=40 td=$&lead
  meas tran div_a when v(div_out)=0.9 rise=3 td=$&lead
  meas tran div_b when v(div_out)=0.9 rise=7 td=$&lead
  let window_start = lead + 60 / f
  meas tran clk_high max v(clk_out) from=$&window_start to=$&tstop
  meas tran clk_low min v(clk_out) from=$&window_start to=$&tstop
  meas tran in_high max v(in) from=$&window_start to=$&tstop
  meas tran in_low min v(in) from=$&window_start to=$&tstop
  let ratio = 0
  if (div_b > div_a) & (in_b > in_a)
    let ratio = (div_b - div_a) / 4 / ((in_b - in_a) / 30)
  end
  let clk_swing = clk_high - clk_low
  echo "ratio_at_$mhz = $&ratio"
  let in_swing = in_high - in_low
  echo "in_swing_at_$mhz = $&in_swing"
  echo "clk_swing_at_$mhz = $&clk_swing"
  if abs(ratio - 16) < 0.016
    if f_min_ghz = 0
      let f_min_ghz = f / 1e9
    end
    if failed_above = 0
      let f_max_ghz = f / 1e9
    end
  else
    if f_min_ghz = 0
      let failed_below = 1
    else
      let failed_above = 1
    end
  end
  destroy all
end

echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
.endc

.end
