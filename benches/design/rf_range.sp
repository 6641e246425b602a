buffer and prescaler division margin with the ring's own swing

.include blocks/buffer.sp
.include blocks/prescaler.sp

.param fmhz=2440
.param fin={fmhz*1e6}
.param ring_high=1.4905
.param ring_low=0.1077

* SUPPLIES
Vdd vdd 0 {vdd}

* SLEEP FROM KIT CELLS
Vpd pd 0 0
Xbsleep pd 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
Xisleep sleep 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_2

* RING SOURCE
* A sine between n3's own levels, through about the on-resistance of a ring stage's inverter. At code 63
* and 1.8 V the ring's rising edges are a sine's and its falling edges up to 40% faster.
Vring source 0 SIN({(ring_high+ring_low)/2} {(ring_high-ring_low)/2} {fin})
Rring source in 1.5k
Cw_n3 in 0 1f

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

* RING AT CODE 63 AND 1.8 V
* n3's levels and frequency at each corner, from rf_ring on the extracted core. The table is keyed on
* supply and temperature, so a crossing takes the values of the locked corner with the same pair.
let supply = @vdd[dc]
let ring_ghz = 3.336
alterparam ring_high = 1.4905
alterparam ring_low = 0.1077
if supply < 1.75
  let ring_ghz = 2.715
  alterparam ring_high = 1.5113
  alterparam ring_low = 0.0671
  if $temp > 50
    let ring_ghz = 2.737
    alterparam ring_high = 1.4795
    alterparam ring_low = 0.1013
  end
end
if supply > 1.85
  let ring_ghz = 4.112
  alterparam ring_high = 1.5008
  alterparam ring_low = 0.1274
  if $temp > 50
    let ring_ghz = 4.029
    alterparam ring_high = 1.4744
    alterparam ring_low = 0.1681
  end
end
echo "ring_ghz = $&ring_ghz"

* FREQUENCY STEPS
* Shares of the ring's fastest frequency in percent, ascending, with the 120% margin point among them.
* A point counts only when the division is exact and every point below it divided as well.
let f_max_ghz = 0
let failed = 0
let margin_ratio = 0
foreach percent 50 80 100 110 115 120 125 130 135 140 150 160 180 200
  let f = $percent / 100 * ring_ghz * 1e9
  let mhz = f / 1e6
  alterparam fmhz = $&mhz
  reset
  let tstep = 1 / f / 40
  * The coupled input settles for 40 ns before the count, since the ring's mean sits away from the
  * switching point where the operating point leaves it.
  let lead = 40e-9
  let tstop = lead + 200 / f
  tran $&tstep $&tstop 0 $&tstep
  let div_a = 0
  let div_b = 0
  let in_high = 0
  let in_low = 0
  let clk_high = 0
  let clk_low = 0
  meas tran div_a when v(div_out)=0.9 rise=2 td=$&lead
  meas tran div_b when v(div_out)=0.9 rise=10 td=$&lead
  let window_start = lead + 60 / f
  meas tran in_high max v(in) from=$&window_start to=$&tstop
  meas tran in_low min v(in) from=$&window_start to=$&tstop
  meas tran clk_high max v(clk_out) from=$&window_start to=$&tstop
  meas tran clk_low min v(clk_out) from=$&window_start to=$&tstop
  let ratio = 0
  if div_b > div_a
    let ratio = (div_b - div_a) / 8 * f
  end
  let in_swing = in_high - in_low
  let clk_swing = clk_high - clk_low
  let step_ghz = f / 1e9
  echo "ratio_at_$percent = $&ratio"
  echo "ghz_at_$percent = $&step_ghz"
  echo "in_swing_at_$percent = $&in_swing"
  echo "clk_swing_at_$percent = $&clk_swing"
  if $percent = 120
    let margin_ratio = ratio
    echo "in_high_at_margin = $&in_high"
    echo "in_low_at_margin = $&in_low"
  end
  if abs(ratio - 16) < 0.016
    if failed = 0
      let f_max_ghz = f / 1e9
    end
  else
    let failed = 1
  end
  destroy all
end

* RESULT
let margin_ghz = 1.2 * ring_ghz
let divides_at_margin = 0
if abs(margin_ratio - 16) < 0.016
  let divides_at_margin = 1
end
let reach = f_max_ghz / ring_ghz
echo "margin_ghz = $&margin_ghz"
echo "margin_ratio = $&margin_ratio"
echo "divides_at_margin = $&divides_at_margin"
echo "f_max_ghz = $&f_max_ghz"
echo "reach = $&reach"
.endc

.end
