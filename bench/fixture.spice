* Supply, bias current, the IP and its loads, shared by the whole-circuit testbenches
vdd vdd 0 {vdd}
iibias vdd ibias 20u
x ref ibias inj_en code0 code1 code2 code3 code4 code5 code6 lo_ip lo_in lo_qp lo_qn div_out vdd 0 qlo_top
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load
xload_qp lo_qp 0 mixer_load
xload_qn lo_qn 0 mixer_load
* calibration logic input
cdiv div_out 0 10f
