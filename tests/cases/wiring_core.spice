* Wiring case of the core: every net 10 fF to vss, the capacitors 500 fF, and a few known couplings
.subckt core vdd vss in ifc iq out
Cw0 pa vss 1e-14
Cw1 pe vss 1e-14
Cw2 da vss 1e-14
Cw3 dc vss 1e-14
Cw4 de vss 1e-14
Cw5 s1 vss 1e-14
Cw6 s3 vss 1e-14
Cw7 db vss 1e-14
Cw8 df vss 1e-14
Cw9 in vss 1e-14
Cw10 level_in vss 1e-14
Cw11 sink_in vss 1e-14
Cw12 bias_in vss 1e-14
Cw13 level_out vss 1e-14
Cw14 sink_out vss 1e-14
Cw15 bias_out vss 1e-14
Cw16 vk vss 1e-14
Cw17 nq vss 1e-14
Cw18 x vss 1e-14
Cw19 out vss 1e-14
Cw20 ifc vss 1e-14
Cw21 iq vss 1e-14
Cw22 c1 vss 5e-13
Cw23 c2 vss 5e-13
Cw24 c1 c2 2e-14
Cw25 in out 2e-16
Cw26 c2 in 1e-16
Cw27 level_in level_out 4e-16
Cw28 sink_out sink_in 6e-16
Cw29 bias_in bias_out 3e-15
Cw30 kfc1 vss 1e-14
Cw31 kfc2 vss 1e-14
Cw32 kb1 vss 1e-14
Cw33 kb2 vss 1e-14
Cw34 kb3 vss 1e-14
Cw35 kb4 vss 1e-14
Cw36 kf1 vss 1e-14
Cw37 kf2 vss 1e-14
Cw38 kf3 vss 1e-14
Cw39 kf4 vss 1e-14
Cw40 ke vss 1e-14
Cw41 ke2 vss 1e-14
Cw42 nv vss 1e-14
Cw43 kv vss 1e-14
.ends
