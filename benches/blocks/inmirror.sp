Input mirror bench

* Defaults for a run at tt, which a corner run may override
.param vdd=1.8 ibias=8n

* Gear integration, since trapezoidal leaves a false offset on the core current after the push
.options method=gear

* Supply with a 0 V ammeter on the block
vsupply supply 0 {vdd}
vddin supply vdd 0

* Bias current as the reference gives it
ibin 0 ib {ibias}

* Signal current pushed into iin, with 0.5 pF of source capacitance
isig 0 iin dc 0 ac 1
csource iin 0 0.5p

xin vdd 0 iin ib out inmirror

* Core input, the core's lvt 8/4 diode on its 0.22 V level, behind a 0 V ammeter
vcore out core_in 0
xcorediode core_in core_in core_level 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32
+ pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
vcore_level core_level 0 0.22

.control
echo "inmirror: operating point"
op
let bias_na = i(vcore) * 1e9
let idd_na = i(vddin) * 1e9
let iin_level_mv = v(iin) * 1e3
let cascode_vds_mv = (v(iin) - v(xin.sink)) * 1e3
let pass_vds_mv = (v(xin.diode) - v(iin)) * 1e3
let pass_na = @m.xin.xmpass.msky130_fd_pr__nfet_01v8[id] * 1e9
print bias_na idd_na iin_level_mv cascode_vds_mv pass_vds_mv pass_na
if bias_na < 4
  echo "error: the mirror carries no bias current"
end
if cascode_vds_mv < 100 or pass_vds_mv < 100
  echo "error: MKS or MPASS has less than 4 UT across it"
end
let bias = i(vcore)
set bias_level = $&bias
let level = v(iin)
set iin_level = $&level

* Push 0.9 I_B, the deepest trough of the THD runs, and see how far iin moves
echo "inmirror: 0.9 I_B pushed into iin"
let push = 0.9 * bias
alter isig dc = $&push
op
let trough_move_mv = (v(iin) - $iin_level) * 1e3
let trough_pass_na = @m.xin.xmpass.msky130_fd_pr__nfet_01v8[id] * 1e9
let clamp_channel_pa = abs(@m.xin.xmclamp.msky130_fd_pr__pfet_01v8[id]) * 1e12
let clamp_junction_pa = abs(@m.xin.xmclamp.msky130_fd_pr__pfet_01v8[ibs]) * 1e12
let core_low = i(vcore) / $bias_level
print trough_move_mv trough_pass_na clamp_channel_pa clamp_junction_pa core_low

* Push 1.5 I_B, which the sinks still take, so the loop holds iin
echo "inmirror: 1.5 I_B pushed into iin"
let push = 1.5 * $bias_level
alter isig dc = $&push
op
let push_move_mv = (v(iin) - $iin_level) * 1e3
let core_over = i(vcore) / $bias_level
print push_move_mv core_over

* Push 2 I_B, beyond the sinks, where the clamp takes the excess
echo "inmirror: 2 I_B pushed into iin"
let push = 2 * $bias_level
alter isig dc = $&push
op
let over_gap_mv = (v(vdd) - v(iin)) * 1e3
let clamp_share = abs(@m.xin.xmclamp.msky130_fd_pr__pfet_01v8[id]) / $bias_level
print over_gap_mv clamp_share
if over_gap_mv < 50
  echo "error: the clamp lets iin within 50 mV of vdd"
end

* Read the gain, the bandwidth of the current into the core and its equivalent pole with the bench's 0.5 pF
echo "inmirror: small-signal response"
alter isig dc = 0
ac dec 50 10 10meg
let gain = abs(i(vcore))
let gain_low = gain[0] / sqrt(2)
let lag = -180 / pi * cph(i(vcore))
meas ac gain_100 find gain at=100
meas ac lag_4k find lag at=4000
let input_pole_hz = -1
meas ac input_pole_hz when gain=gain_low fall=1
let gain_db = 20 * log10(gain_100)
let lag_4k_deg = lag_4k - lag[0]
let equivalent_pole_hz = 4000 / tan(lag_4k_deg * pi / 180)
print gain_db input_pole_hz lag_4k_deg equivalent_pole_hz
if input_pole_hz < 0
  echo "error: the input pole was not found"
end

* Push 1.5 I_B for 0.5 ms and time the return of the core current
echo "inmirror: 1.5 I_B for 0.5 ms from 0.2 ms, 1 us edges"
alter isig ac = 0
let push = 1.5 * $bias_level
alter @isig[pulse] = [ 0 $&push 0.2m 1u 1u 0.5m 1 ]
let release_time = 0.2m + 1u + 0.5m + 1u
set release_level = $&release_time
save i(vcore)
tran 1u 1.5m 0 2u
let band = abs(i(vcore) - $bias_level) - 0.05 * $bias_level
let tail_band = 1
meas tran tail_band max band from=1.3m to=1.5m
let settle_time = -1
meas tran settle_time when band=0 cross=last td=$release_level
if tail_band > 0 or settle_time < $release_level
  echo "error: the core current did not come back within 5% of I_B"
else
  let block_recovery_us = (settle_time - $release_level) * 1e3 * 1e3
  print block_recovery_us
end
echo "inmirror: done"
.endc

.end
