* trim register under d_cosim, with its output drivers
* The register runs as Verilator code. Each output leaves through a two-inverter
* driver of 1.8 V kit devices on VDDD, so the code pins sag with VDDD and rest
* at 0 V while VDDD is down, as the synthesised register's outputs would.
.subckt trim_register VDDD VSSA rst_n clk test_mode scan_in scan_load fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ code0 code1 code2 code3 code4 code5 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 scan_out

* input bridges
Ainputs [fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 scan_load scan_in test_mode clk rst_n]
+ [d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_scan_load d_scan_in d_test_mode d_clk d_rst_n] input_bridge
.model input_bridge adc_bridge in_low=0.5 in_high=1.0

* register
Atrim [d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_scan_load d_scan_in d_test_mode d_clk d_rst_n]
+ [d_code_n5 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_scan_out] register
.model register d_cosim simulation="$ROOT/build/cosim/bulref_trim_cosim.so"

* output bridges
Aoutputs [d_code_n5 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_scan_out]
+ [b_code_n5 b_code_n4 b_code_n3 b_code_n2 b_code_n1 b_code_n0 b_code5 b_code4 b_code3 b_code2 b_code1 b_code0 b_scan_out] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

* output drivers
Xd0 VDDD VSSA b_code0 code0 register_driver
Xd1 VDDD VSSA b_code1 code1 register_driver
Xd2 VDDD VSSA b_code2 code2 register_driver
Xd3 VDDD VSSA b_code3 code3 register_driver
Xd4 VDDD VSSA b_code4 code4 register_driver
Xd5 VDDD VSSA b_code5 code5 register_driver
Xdn0 VDDD VSSA b_code_n0 code_n0 register_driver
Xdn1 VDDD VSSA b_code_n1 code_n1 register_driver
Xdn2 VDDD VSSA b_code_n2 code_n2 register_driver
Xdn3 VDDD VSSA b_code_n3 code_n3 register_driver
Xdn4 VDDD VSSA b_code_n4 code_n4 register_driver
Xdn5 VDDD VSSA b_code_n5 code_n5 register_driver
Xdso VDDD VSSA b_scan_out scan_out register_driver
.ends trim_register

* register output driver, two minimum inverters
.subckt register_driver VDDD VSSA in out
XP1 mid in VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 mid in VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2 out mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out mid VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends register_driver
