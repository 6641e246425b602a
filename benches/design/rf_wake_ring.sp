buffer following the ring from its first period after a release from sleep
.param code=0 vtune=0
.include benches/harness.sp

* SUPPLIES
Vdd VDD 0 {vdd}
Vbench bench 0 {vdd}

* SLEEP FROM KIT CELLS
* The operating point is taken awake, since one taken in sleep is the end of an unlimited sleep, in which
* the held coarse bias has drifted and the ring restarts far from its band. 10 ns of sleep park n3 and
* the coupled input and drain most of the buffer rail.
Vpd pd 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
Xbsleep pd 0 0 VDD VDD sleep sky130_fd_sc_hd__buf_2
Xisleep sleep 0 0 VDD VDD sleep_b sky130_fd_sc_hd__inv_2

* BLOCKS
Xcore VDD 0 VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 n3 core
Xbuffer VDD 0 n3 sleep sleep_b CLK_OUT div_in buffer
Xprescaler VDD 0 div_in sleep sleep_b DIV_OUT prescaler
Cw_n3 n3 0 1f
Cw_div_in div_in 0 2f

* SOURCES AND LOADS
Xibias bench IBIAS ibias_source
Xvtune VTUNE vtune_source
Xcode dac0 dac1 dac2 dac3 dac4 dac5 band_source
Xclk_load CLK_OUT bench clk_load
Xdiv_load DIV_OUT bench div_load
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}

.control
set num_threads=1
save n3 CLK_OUT DIV_OUT sleep IBIAS xbuffer.vbuf xbuffer.coupled

* SETTINGS
compose codes values 0 63
compose tunes values 0 1.8
let setting = 0
while setting < 2
  let code_now = codes[setting]
  let tune_now = tunes[setting]
  alterparam code = $&code_now
  alterparam vtune = $&tune_now
  reset
  tran 10p 70n 0 10p

  let release = 0
  meas tran release when v(sleep)=0.9 fall=1
  let ibias_v = 0
  meas tran ibias_v avg v(ibias) from=0 to=2n
  let vbuf_release = 0
  let coupled_release = 0
  meas tran vbuf_release find v(xbuffer.vbuf) at=$&release
  meas tran coupled_release find v(xbuffer.coupled) at=$&release

  * EDGE BY EDGE
  * Each of the first 40 ring periods after the release is matched with the CLK_OUT edge of the same
  * count. A lost or extra edge moves the delay by a whole period.
  let delay_first = 0
  let delay_min = 1
  let delay_max = 0
  let period_error_pct = 0
  let edge = 1
  while edge <= 41
    let ring_at = 0
    let clk_at = 0
    meas tran ring_at when v(n3)=0.6 rise=$&edge td=$&release
    meas tran clk_at when v(clk_out)=0.9 rise=$&edge td=$&release
    let delay = clk_at - ring_at
    if edge = 1
      let delay_first = delay
    end
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
    if edge > 1
      let ring_period = ring_at - ring_last
      let clk_period = clk_at - clk_last
      let error_pct = 100 * abs(clk_period - ring_period) / ring_period
      if error_pct > period_error_pct
        let period_error_pct = error_pct
      end
    end
    let ring_last = ring_at
    let clk_last = clk_at
    let edge = edge + 1
  end
  let ring_period_ps = 1e12 * ring_period
  let delay_first_ps = 1e12 * delay_first
  let delay_min_ps = 1e12 * delay_min
  let delay_max_ps = 1e12 * delay_max

  * DIVIDED PERIODS
  let div_a = 0
  let div_b = 0
  let div_c = 0
  let ring_start = 0
  let ring_end = 0
  meas tran div_a when v(div_out)=0.9 rise=1 td=$&release
  meas tran div_b when v(div_out)=0.9 rise=2 td=$&release
  meas tran div_c when v(div_out)=0.9 rise=3 td=$&release
  meas tran ring_start when v(n3)=0.6 rise=1 td=$&div_b
  meas tran ring_end when v(n3)=0.6 rise=17 td=$&div_b
  let ring_mean = (ring_end - ring_start) / 16
  let ratio_first = (div_b - div_a) / ring_mean
  let ratio_second = (div_c - div_b) / ring_mean
  let div_first_ns = 1e9 * (div_a - release)

  echo "setting $&setting: code $&code_now, vtune $&tune_now"
  echo "ibias_v_$&setting = $&ibias_v"
  echo "vbuf_release_$&setting = $&vbuf_release"
  echo "coupled_release_$&setting = $&coupled_release"
  echo "ring_period_ps_$&setting = $&ring_period_ps"
  echo "delay_first_ps_$&setting = $&delay_first_ps"
  echo "delay_min_ps_$&setting = $&delay_min_ps"
  echo "delay_max_ps_$&setting = $&delay_max_ps"
  echo "period_error_pct_$&setting = $&period_error_pct"
  echo "div_first_ns_$&setting = $&div_first_ns"
  echo "ratio_first_$&setting = $&ratio_first"
  echo "ratio_second_$&setting = $&ratio_second"
  destroy all
  let setting = setting + 1
end
.endc

.end
