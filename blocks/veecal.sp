* veecal top level
.subckt veecal VDD VSS VTUNE IBIAS REF RST_N PD CAL BAND_IN0 BAND_IN1 BAND_IN2 BAND_IN3 BAND_IN4 BAND_IN5
+ BAND_LOAD CLK_OUT DIV_OUT BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 DONE FAULT

* LOGIC
Xlogic REF RST_N PD CAL BAND_IN0 BAND_IN1 BAND_IN2 BAND_IN3 BAND_IN4 BAND_IN5 BAND_LOAD DIV_OUT
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 DONE FAULT sleep sleep_b bypass bypass_b
+ dac0 dac1 dac2 dac3 dac4 dac5 VDD VSS veecal_logic

* CORE
Xcore VDD VSS VTUNE IBIAS sleep sleep_b bypass bypass_b dac0 dac1 dac2 dac3 dac4 dac5 n3 core

* OUTPUT PATH
Xbuffer VDD VSS n3 sleep sleep_b CLK_OUT div_in buffer
Xprescaler VDD VSS div_in sleep sleep_b DIV_OUT prescaler

* WIRES BETWEEN BLOCKS
* sleep and bypass run to every block, the rest are short hops. The bias lines are inside the drawn core.
Cw_n3 n3 VSS 1f
Cw_div_in div_in VSS 2f
Cw_sleep sleep VSS 30f
Cw_sleep_b sleep_b VSS 30f
Cw_bypass bypass VSS 15f
Cw_bypass_b bypass_b VSS 15f
Cw_dac0 dac0 VSS 8f
Cw_dac1 dac1 VSS 8f
Cw_dac2 dac2 VSS 8f
Cw_dac3 dac3 VSS 8f
Cw_dac4 dac4 VSS 8f
Cw_dac5 dac5 VSS 8f
Cw_clk_out CLK_OUT VSS 5f
Cw_div_out DIV_OUT VSS 5f
.ends veecal
