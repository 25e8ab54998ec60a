* Calibration-logic pins held at .param code, inj_en high, both from the vdig supply after 1 ns
vinj inj_en 0 pwl(0 0 1n 0 1.1n {vdig})
vcode0 code0 0 pwl(0 0 1n 0 1.1n {vdig*(floor(code/1) - 2*floor(code/2))})
vcode1 code1 0 pwl(0 0 1n 0 1.1n {vdig*(floor(code/2) - 2*floor(code/4))})
vcode2 code2 0 pwl(0 0 1n 0 1.1n {vdig*(floor(code/4) - 2*floor(code/8))})
vcode3 code3 0 pwl(0 0 1n 0 1.1n {vdig*(floor(code/8) - 2*floor(code/16))})
vcode4 code4 0 pwl(0 0 1n 0 1.1n {vdig*(floor(code/16) - 2*floor(code/32))})
vcode5 code5 0 pwl(0 0 1n 0 1.1n {vdig*(floor(code/32) - 2*floor(code/64))})
vcode6 code6 0 pwl(0 0 1n 0 1.1n {vdig*(floor(code/64) - 2*floor(code/128))})
