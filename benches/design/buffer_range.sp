ring, buffer and prescaler from the slowest to the fastest setting
.param code=0 vtune=0 supply_step=0
.include benches/core_stimulus.sp

* Start the coupled input where sleep leaves it, so every setting also shows the start after a wake.
.ic v(xbuffer.coupled)=0

.control
set num_threads=1
save n3 CLK_OUT DIV_OUT IBIAS

* SETTINGS
compose codes values 0 0 63 63 32
compose tunes values 0 1.8 0 1.8 0.9
let setting = 0
while setting < 5
  let code_now = codes[setting]
  let tune_now = tunes[setting]
  alterparam code = $&code_now
  alterparam vtune = $&tune_now
  reset
  tran 10p 60n 0 10p

  * LEVELS
  let n3_high = 0
  let n3_low = 0
  let clk_high = 0
  let clk_low = 0
  meas tran n3_high max v(n3) from=15n to=60n
  meas tran n3_low min v(n3) from=15n to=60n
  meas tran clk_high max v(clk_out) from=15n to=60n
  meas tran clk_low min v(clk_out) from=15n to=60n
  let clk_swing = clk_high - clk_low
  let n3_middle = (n3_high + n3_low) / 2
  let clk_middle = (clk_high + clk_low) / 2

  * PERIODS
  let clk_a = 0
  let clk_b = 0
  let div_a = 0
  let div_b = 0
  meas tran clk_a when v(clk_out)=$&clk_middle rise=1 td=30n
  meas tran clk_b when v(clk_out)=$&clk_middle rise=11 td=30n
  meas tran div_a when v(div_out)=$&clk_middle rise=1 td=30n
  meas tran div_b when v(div_out)=$&clk_middle rise=2 td=30n
  let ring_a = 0
  let ring_b = 0
  meas tran ring_a when v(n3)=$&n3_middle rise=1 td=$&div_a
  meas tran ring_b when v(n3)=$&n3_middle rise=17 td=$&div_a

  * The operating point can end with IBIAS far from its level and the ring running near 4 to 6 GHz at
  * every code, with either input stage. The pin's level is printed so such a setting can be set aside.
  let ibias_v = 0
  meas tran ibias_v avg v(ibias) from=15n to=60n

  * The duty cycle is the mean level over 10 whole periods, so every edge counts once.
  let clk_mean = 0
  meas tran clk_mean avg v(clk_out) from=$&clk_a to=$&clk_b
  let duty_pct = 0
  if clk_swing > 0.1
    let duty_pct = 100 * (clk_mean - clk_low) / clk_swing
  end

  * The ring still slows by up to 0.5% in 10 ns here, so the ratio can read 0.15% off 16. A lost or
  * extra edge reads 15 or 17.
  let ratio = 0
  if (div_b > div_a) & (ring_b > ring_a)
    let ratio = (div_b - div_a) / ((ring_b - ring_a) / 16)
  end
  let f_ghz = 0
  if ring_b > ring_a
    let f_ghz = 16 / (ring_b - ring_a) / 1e9
  end

  echo "setting $&setting: code $&code_now, vtune $&tune_now"
  echo "f_ghz_$&setting = $&f_ghz"
  echo "ibias_v_$&setting = $&ibias_v"
  echo "n3_high_$&setting = $&n3_high"
  echo "n3_low_$&setting = $&n3_low"
  echo "clk_swing_$&setting = $&clk_swing"
  echo "duty_pct_$&setting = $&duty_pct"
  echo "ratio_$&setting = $&ratio"
  destroy all
  let setting = setting + 1
end
.endc

.end
