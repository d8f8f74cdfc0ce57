Bulref trim register under d_cosim

.param vdd_dig=1.8

* supply
vvddd vddd 0 {vdd_dig}

* reset, fuses and scan controls
vrst_n rst_n 0 PWL(0 0 2u 0 2.002u {vdd_dig} 6u {vdd_dig} 6.002u 0 8u 0 8.002u {vdd_dig}
+ 33u {vdd_dig} 33.002u 0)
vfuse5 fuse5 0 PWL(0 0 6.5u 0 6.502u {vdd_dig} 12u {vdd_dig} 12.002u 0)
vfuse4 fuse4 0 PWL(0 0 6.5u 0 6.502u {vdd_dig} 12u {vdd_dig} 12.002u 0)
vfuse3 fuse3 0 PWL(0 0 12u 0 12.002u {vdd_dig})
vfuse2 fuse2 0 PWL(0 0 6.5u 0 6.502u {vdd_dig} 12u {vdd_dig} 12.002u 0)
vfuse1 fuse1 0 PWL(0 0 6.5u 0 6.502u {vdd_dig} 12u {vdd_dig} 12.002u 0)
vfuse0 fuse0 0 PWL(0 0 12u 0 12.002u {vdd_dig})
vtest_mode test_mode 0 PWL(0 0 12.5u 0 12.502u {vdd_dig} 30.6u {vdd_dig} 30.602u 0
+ 32.6u 0 32.602u {vdd_dig})
vscan_in scan_in 0 PWL(0 0 14.5u 0 14.502u {vdd_dig} 16.5u {vdd_dig} 16.502u 0
+ 18.5u 0 18.502u {vdd_dig} 19.5u {vdd_dig} 19.502u 0)
vscan_load scan_load 0 PWL(0 0 20.5u 0 20.502u {vdd_dig} 23.5u {vdd_dig} 23.502u 0)

* clock bursts at 1 MHz
* The bursts are stacked in series and never overlap, so clk is their sum.
vclk_fuse_blank clk clk_1 PULSE(0 {vdd_dig} 3u 2n 2n 0.5u 1u 3)
vclk_fuse_word clk_1 clk_2 PULSE(0 {vdd_dig} 9u 2n 2n 0.5u 1u 3)
vclk_scan clk_2 clk_3 PULSE(0 {vdd_dig} 14u 2n 2n 0.5u 1u 6)
vclk_load clk_3 clk_4 PULSE(0 {vdd_dig} 21u 2n 2n 0.5u 1u 2)
vclk_read clk_4 clk_5 PULSE(0 {vdd_dig} 25u 2n 2n 0.5u 1u 6)
vclk_idle clk_5 0 PULSE(0 {vdd_dig} 31u 2n 2n 0.5u 1u 1)

* trim register
ainputs [fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 scan_load scan_in test_mode clk rst_n]
+ [d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_scan_load d_scan_in d_test_mode d_clk d_rst_n]
+ input_bridge
atrim [d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_scan_load d_scan_in d_test_mode d_clk d_rst_n]
+ [d_code_n5 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_scan_out] trim_logic
aoutputs [d_code_n5 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_scan_out]
+ [code_n5_bridge code_n4_bridge code_n3_bridge code_n2_bridge code_n1_bridge code_n0_bridge
+ code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge scan_out_bridge]
+ output_bridge

.model input_bridge adc_bridge in_low={0.3*vdd_dig} in_high={0.7*vdd_dig}
.model trim_logic d_cosim simulation="build/cosim/bulref_trim_cosim.so"
.model output_bridge dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2}
+ t_rise=3n t_fall=3n

* output wiring and load
rcode_n5 code_n5_bridge code_n5 1k
rcode_n4 code_n4_bridge code_n4 1k
rcode_n3 code_n3_bridge code_n3 1k
rcode_n2 code_n2_bridge code_n2 1k
rcode_n1 code_n1_bridge code_n1 1k
rcode_n0 code_n0_bridge code_n0 1k
rcode5 code5_bridge code5 1k
rcode4 code4_bridge code4 1k
rcode3 code3_bridge code3 1k
rcode2 code2_bridge code2 1k
rcode1 code1_bridge code1 1k
rcode0 code0_bridge code0 1k
rscan_out scan_out_bridge scan_out 1k
ccode_n5 code_n5 0 20f
ccode_n4 code_n4 0 20f
ccode_n3 code_n3 0 20f
ccode_n2 code_n2 0 20f
ccode_n1 code_n1 0 20f
ccode_n0 code_n0 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cscan_out scan_out 0 20f

.control
set num_threads=1
save vddd code5 code4 code3 code2 code1 code0 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 scan_out
tran 2n 34u

* decode the loaded outputs
let threshold = v(vddd)[0] / 2
let code_word = (v(code5) gt threshold) * 32 + (v(code4) gt threshold) * 16
+ + (v(code3) gt threshold) * 8 + (v(code2) gt threshold) * 4
+ + (v(code1) gt threshold) * 2 + (v(code0) gt threshold)
let code_n_word = (v(code_n5) gt threshold) * 32 + (v(code_n4) gt threshold) * 16
+ + (v(code_n3) gt threshold) * 8 + (v(code_n2) gt threshold) * 4
+ + (v(code_n1) gt threshold) * 2 + (v(code_n0) gt threshold)
let scan_bit = v(scan_out) gt threshold

* expected code and scan_out half a cycle after each edge
* 1u: rst_n low from time zero
* 4.5u, 5.5u: blank fuses, after edges 2 and 3
* 9.5u to 11.5u: fuse word 110110, code 010110 only after edge 3
* 13.5u, 19.5u: fuse pins changed and six shifts of 011001, no reload
* 21.5u, 22.5u: scan_load held for two edges
* 24.5u to 30.5u: read-back of 011001, MSB first
* 31.5u: edge with test_mode low, no reload
* 33.5u: reset with test_mode high
compose check_time values 1u 4.5u 5.5u 9.5u 10.5u 11.5u 13.5u 19.5u 21.5u 22.5u
+ 24.5u 25.5u 26.5u 27.5u 28.5u 29.5u 30.5u 31.5u 33.5u
compose want_code values 32 32 32 32 32 22 22 22 25 25 25 25 25 25 25 25 25 25 32
compose want_scan values 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 0 0 0

let failures = 0
let index = 0
let count = length(check_time)
repeat $&count
  let time_now = check_time[index]
  let code_want = want_code[index]
  let scan_want = want_scan[index]
  let code_got = -1
  let code_n_got = -1
  let scan_got = -1
  meas tran code_got find code_word at=$&time_now
  meas tran code_n_got find code_n_word at=$&time_now
  meas tran scan_got find scan_bit at=$&time_now
  if code_got = code_want & code_n_got = 63 - code_want & scan_got = scan_want
    echo "pass at $&time_now s: code $&code_got, code_n $&code_n_got, scan_out $&scan_got"
  else
    echo "FAIL at $&time_now s: code $&code_got, code_n $&code_n_got, scan_out $&scan_got, expected code $&code_want, scan_out $&scan_want"
    let failures = failures + 1
  end
  let index = index + 1
end

* check the analog levels with code 010110
let level_high = -1
let level_low = -1
meas tran level_high find v(code4) at=11.5u
meas tran level_low find v(code_n4) at=11.5u
if abs(level_high - v(vddd)[0]) < 10m & abs(level_low) < 10m
  echo "pass: code4 at $&level_high V, code_n4 at $&level_low V"
else
  echo "FAIL: code4 at $&level_high V, code_n4 at $&level_low V, expected vdd_dig and 0"
  let failures = failures + 1
end

if failures > 0
  echo "trim register: $&failures checks failed"
  quit 1
end
echo "trim register: all checks passed"
quit 0
.endc

.end
