band DAC differential nonlinearity at the major carries from DC currents
.param code=0
.include benches/harness.sp
.include blocks/band_dac.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}
Vbypass bypass 0 {vdd}
Vbypass_b bypass_b 0 0
Vbias bias_vdd 0 {vdd}
Xibias bias_vdd ibias ibias_source
Xcode d0 d1 d2 d3 d4 d5 band_source

* DAC
Xdac vdd 0 ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse band_dac

.control
set num_threads=1

* SUPPLY CURRENT ON BOTH SIDES OF EACH CARRY
* The copy branch carries half the DAC current, so the differences stay proportional to the DAC's.
* Each side is measured, not summed from groups, because the shared footer makes the sum read low.
foreach value 0 7 8 15 16 31 32 63
  alterparam code = $value
  reset
  op
  let supply_current = -i(vdd)
  set i_$value = "$&supply_current"
end

* DNL AT THE MAJOR CARRIES, IN LSB
let lsb = ($i_63 - $i_0)/63
let dnl_7_8 = ($i_8 - $i_7)/lsb - 1
let dnl_15_16 = ($i_16 - $i_15)/lsb - 1
let dnl_31_32 = ($i_32 - $i_31)/lsb - 1
let lsb_ua = lsb*1e6
echo "lsb_ua = $&lsb_ua"
echo "dnl_7_8 = $&dnl_7_8"
echo "dnl_15_16 = $&dnl_15_16"
echo "dnl_31_32 = $&dnl_31_32"
.endc
.end
