buffer and prescaler release from sleep with the ring running

.include blocks/buffer.sp
.include blocks/prescaler.sp

.param fin=2.44g
.param period={1/fin}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vpre vdd_pre 0 {vdd}

* SLEEP FROM KIT CELLS
Vpd pd 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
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

* Rails drained, as after a long sleep.
.ic v(xbuffer.vbuf)=0 v(xprescaler.vpre)=0

.control
set num_threads=1
save vdd sleep in clk_out div_out xbuffer.vbuf xprescaler.vpre
tran 2p 40n 0 2p

meas tran release when v(sleep)=0.9 fall=1
meas tran vdd_level avg v(vdd) from=0 to=5n
let rail_target = 0.95 * vdd_level
meas tran buf_up when v(xbuffer.vbuf)=$&rail_target rise=1
meas tran pre_up when v(xprescaler.vpre)=$&rail_target rise=1
meas tran clk_first when v(clk_out)=0.9 rise=1 td=$&release
meas tran div_first when v(div_out)=0.9 rise=1 td=$&release
meas tran div_second when v(div_out)=0.9 rise=2 td=$&release
meas tran div_third when v(div_out)=0.9 rise=3 td=$&release
meas tran div_fourth when v(div_out)=0.9 rise=4 td=$&release
meas tran clk_sleep_max max v(clk_out) from=0.5n to=$&release
meas tran div_sleep_max max v(div_out) from=0.5n to=$&release
meas tran in_first when v(in)=0.9 rise=10
meas tran in_last when v(in)=0.9 rise=30

let in_period = (in_last - in_first) / 20
let buf_rail_ns = 1e9 * (buf_up - release)
let pre_rail_ns = 1e9 * (pre_up - release)
let clk_first_ns = 1e9 * (clk_first - release)
let div_first_ns = 1e9 * (div_first - release)
let ratio_first = (div_second - div_first) / in_period
let ratio_second = (div_third - div_second) / in_period
let ratio_third = (div_fourth - div_third) / in_period
let clk_sleep_mv = 1000 * clk_sleep_max
let div_sleep_mv = 1000 * div_sleep_max

echo "buf_rail_ns = $&buf_rail_ns"
echo "pre_rail_ns = $&pre_rail_ns"
echo "clk_first_ns = $&clk_first_ns"
echo "div_first_ns = $&div_first_ns"
echo "ratio_first = $&ratio_first"
echo "ratio_second = $&ratio_second"
echo "ratio_third = $&ratio_third"
echo "clk_sleep_mv = $&clk_sleep_mv"
echo "div_sleep_mv = $&div_sleep_mv"
.endc

.end
