buffer and prescaler driven by a ring-like stage at 2.44 GHz

.include blocks/buffer.sp
.include blocks/prescaler.sp

.param fin=2.44g
.param period={1/fin}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vpre vdd_pre 0 {vdd}

* SLEEP FROM KIT CELLS
Vpd pd 0 0
Xbsleep pd 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
Xisleep sleep 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_2

* RING-LIKE DRIVER
Vpulse pulse 0 PULSE(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
Rpulse pulse gate 100
XMdn in gate 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMdp in gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cring in 0 4f

* DEVICES UNDER TEST
Xbuffer vdd_buf 0 in sleep sleep_b clk_out div_in buffer
Xprescaler vdd_pre 0 div_in sleep sleep_b div_out prescaler

* LOADS
Xclk_load clk_out 0 0 vdd vdd clk_load_y sky130_fd_sc_hd__inv_4
Cclk_out clk_out 0 20f
Xdiv_load div_out 0 0 vdd vdd div_load_x sky130_fd_sc_hd__buf_2
Cdiv_out div_out 0 10f

.control
set num_threads=1
save vdd in clk_out div_out i(Vbuf) i(Vpre) xbuffer.vbuf xprescaler.vpre
tran 2p 40n 0 2p

meas tran in_first when v(in)=0.9 rise=10
meas tran in_last when v(in)=0.9 rise=30
let in_period = (in_last - in_first) / 20
meas tran in_rise trig v(in) val=0.18 rise=20 targ v(in) val=1.62 rise=20
meas tran in_fall trig v(in) val=1.62 fall=20 targ v(in) val=0.18 fall=20
meas tran clk_high max v(clk_out) from=20n to=40n
meas tran clk_low min v(clk_out) from=20n to=40n
meas tran clk_rise_at when v(clk_out)=0.9 rise=40
meas tran clk_fall_at when v(clk_out)=0.9 fall=1 td=$&clk_rise_at
meas tran clk_next_at when v(clk_out)=0.9 rise=41
* The TSPC stages start from an operating point of their dynamic nodes, so the count starts at 10 ns.
meas tran div_first when v(div_out)=0.9 rise=1 td=10n
meas tran div_last when v(div_out)=0.9 rise=4 td=10n
meas tran div_fall when v(div_out)=0.9 fall=1 td=$&div_first
meas tran div_high max v(div_out) from=20n to=40n
meas tran div_low min v(div_out) from=20n to=40n

let clk_swing = clk_high - clk_low
let clk_duty_pct = 100 * ((clk_fall_at - clk_rise_at) / (clk_next_at - clk_rise_at))
let ratio = (div_last - div_first) / 3 / in_period
let ratio_error_pct = 100 * abs(ratio - 16) / 16
let div_duty_pct = 100 * ((div_fall - div_first) / ((div_last - div_first) / 3))
let div_swing = div_high - div_low
meas tran i_buf avg i(Vbuf) from=div_first to=div_last
meas tran i_pre avg i(Vpre) from=div_first to=div_last
meas tran vbuf_avg avg v(xbuffer.vbuf) from=div_first to=div_last
meas tran vbuf_min min v(xbuffer.vbuf) from=div_first to=div_last
meas tran vpre_avg avg v(xprescaler.vpre) from=div_first to=div_last
let i_buf_ma = -1000 * i_buf
let i_pre_ma = -1000 * i_pre
meas tran vdd_level avg v(vdd) from=div_first to=div_last
let vbuf_drop_mv = 1000 * (vdd_level - vbuf_avg)
let vbuf_dip_mv = 1000 * (vdd_level - vbuf_min)
let vpre_drop_mv = 1000 * (vdd_level - vpre_avg)
let in_rise_ps = in_rise * 1e12
let in_fall_ps = in_fall * 1e12

echo "in_rise_ps = $&in_rise_ps"
echo "in_fall_ps = $&in_fall_ps"
echo "clk_swing = $&clk_swing"
echo "clk_duty_pct = $&clk_duty_pct"
echo "div_swing = $&div_swing"
echo "div_duty_pct = $&div_duty_pct"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "vbuf_drop_mv = $&vbuf_drop_mv"
echo "vbuf_dip_mv = $&vbuf_dip_mv"
echo "vpre_drop_mv = $&vpre_drop_mv"
echo "i_buf_ma = $&i_buf_ma"
echo "i_pre_ma = $&i_pre_ma"
.endc

.end
