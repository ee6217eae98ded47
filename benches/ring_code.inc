* ring code from the parameter code, static in a run, each bit through 50 ohm
.param code1 = {floor(code / 16)}
.param code0 = {floor(code / 8) - 2 * floor(code / 16)}
.param code_f2 = {floor(code / 4) - 2 * floor(code / 8)}
.param code_f1 = {floor(code / 2) - 2 * floor(code / 4)}
.param code_f0 = {code - 2 * floor(code / 2)}
vcoarse1 coarse1_src 0 {code1 * vdd_logic}
vcoarse0 coarse0_src 0 {code0 * vdd_logic}
vfine2 fine2_src 0 {code_f2 * vdd_logic}
vfine1 fine1_src 0 {code_f1 * vdd_logic}
vfine0 fine0_src 0 {code_f0 * vdd_logic}
rcoarse1 coarse1_src coarse1 50
rcoarse0 coarse0_src coarse0 50
rfine2 fine2_src fine2 50
rfine1 fine1_src fine1 50
rfine0 fine0_src fine0 50
