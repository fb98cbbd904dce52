* RC lowpass whose fc is 4 kHz (28 + code) / 41
.param code=13
.param corner={4000 * (28 + code) / 41}
Vin in 0 dc 0 ac 1
R1 in out 1meg
C1 out 0 {1 / (2 * 3.141592653589793 * 1meg * corner)}
.control
set wr_singlescale
set wr_vecnames
ac dec 100 1 100k
wrdata rc.table v(out)
.endc
.end
