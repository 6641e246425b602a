buffer and prescaler supply current in sleep

.include blocks/buffer.sp
.include blocks/prescaler.sp

.param rail_mv=900
.param rail_start={rail_mv/1000}
.param q_start=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vload vdd_load 0 {vdd}

* SLEEP FROM KIT CELLS
Vpd pd 0 {vdd}
Xbsleep pd 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
Xisleep sleep 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_2

* PARKED RING NODE
Vpark gate 0 {vdd}
XMdn in gate 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMdp in gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cring in 0 4f

* DEVICES UNDER TEST
Xbuffer vdd_buf 0 in sleep sleep_b clk_out div_in buffer
Xprescaler vdd_pre 0 div_in sleep sleep_b div_out prescaler

* LOADS
Xclk_load clk_out 0 0 vdd_load vdd_load clk_load_y sky130_fd_sc_hd__inv_4
Cclk_out clk_out 0 20f
Xdiv_load div_out 0 0 vdd_load vdd_load div_load_x sky130_fd_sc_hd__buf_2
Cdiv_out div_out 0 10f

* Start the switched rails and the last divider stage away from their sleep values.
.ic v(xbuffer.vbuf)={rail_start} v(xprescaler.vpre)={rail_start} v(xprescaler.q4)={q_start*rail_start} v(xprescaler.x1_4)={(1-q_start)*rail_start}

.control
set num_threads=1
save vdd_buf vdd_pre clk_out div_out xbuffer.vbuf xprescaler.vpre i(Vbuf) i(Vpre) i(Vload)
let worst_na = 0
let worst_load_na = 0
let worst_out_mv = 0
foreach rail 300 900 1500
  foreach q 0 1
    alterparam rail_mv = $rail
    alterparam q_start = $q
    reset
    tran 1n 2u 0 10n
    let i_buf = 0
    let i_pre = 0
    let i_load = 0
    let clk_max = 1
    let div_max = 1
    let rail_buf = 0
    let rail_pre = 0
    meas tran i_buf avg i(Vbuf) from=1.9u to=2u
    meas tran i_pre avg i(Vpre) from=1.9u to=2u
    meas tran i_load avg i(Vload) from=1.9u to=2u
    meas tran clk_max max v(clk_out) from=1n to=2u
    meas tran div_max max v(div_out) from=1n to=2u
    meas tran rail_buf find v(xbuffer.vbuf) at=2u
    meas tran rail_pre find v(xprescaler.vpre) at=2u
    let i_sleep_na = -1e9 * (i_buf + i_pre)
    let i_load_na = -1e9 * i_load
    let out_mv = 1000 * clk_max
    if div_max > clk_max
      let out_mv = 1000 * div_max
    end
    echo i_sleep_na_rail{$rail}_q{$q} = $&i_sleep_na
    echo i_load_na_rail{$rail}_q{$q} = $&i_load_na
    echo out_peak_mv_rail{$rail}_q{$q} = $&out_mv
    echo rail_end_buf_rail{$rail}_q{$q} = $&rail_buf
    echo rail_end_pre_rail{$rail}_q{$q} = $&rail_pre
    if i_sleep_na > worst_na
      let worst_na = i_sleep_na
    end
    if i_load_na > worst_load_na
      let worst_load_na = i_load_na
    end
    if out_mv > worst_out_mv
      let worst_out_mv = out_mv
    end
    destroy all
  end
end
echo "sleep_current_na = $&worst_na"
echo "load_current_na = $&worst_load_na"
echo "output_max_mv = $&worst_out_mv"
.endc

.end
