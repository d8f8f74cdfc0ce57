* static trim code at the level-shifter inputs
* The register's outputs are modelled as rail levels behind 1 kOhm.
.subckt hold_code VSSA code0 code1 code2 code3 code4 code5 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code=32 level=1.8
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
V0 p0 VSSA {level*b0}
V1 p1 VSSA {level*b1}
V2 p2 VSSA {level*b2}
V3 p3 VSSA {level*b3}
V4 p4 VSSA {level*b4}
V5 p5 VSSA {level*b5}
VN0 n0 VSSA {level*(1-b0)}
VN1 n1 VSSA {level*(1-b1)}
VN2 n2 VSSA {level*(1-b2)}
VN3 n3 VSSA {level*(1-b3)}
VN4 n4 VSSA {level*(1-b4)}
VN5 n5 VSSA {level*(1-b5)}
R0 p0 code0 1k
R1 p1 code1 1k
R2 p2 code2 1k
R3 p3 code3 1k
R4 p4 code4 1k
R5 p5 code5 1k
RN0 n0 code_n0 1k
RN1 n1 code_n1 1k
RN2 n2 code_n2 1k
RN3 n3 code_n3 1k
RN4 n4 code_n4 1k
RN5 n5 code_n5 1k
.ends hold_code
