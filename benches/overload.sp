* gibcanal input overload and recovery
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.control
* Read I_B as the DC current that enters the core once the source's return holds iin, kept in a variable because each analysis starts a new plot
alias take_analysis op
set analysis_depth = 0
.include include/analysis.ctl
let bias = abs(@m.xdut.xin.xmout.msky130_fd_pr__pfet_01v8[id])
set bias_level = $&bias
let bias_na = bias * 1e9
print bias_na

* Push 1.5 I_B into iin for 0.5 ms with 1 us edges, through the fixture's own source
echo "overload: 1.5 I_B into iin from 0.5 to 1.0 ms"
let push = 1.5 * bias
alter @isignal[pulse] = [ 0 $&push 0.5m 1u 1u 0.5m 1 ]
let release_time = 0.5m + 1u + 0.5m + 1u
set release_level = $&release_time

* Run 2.5 ms past the release, so that a late excursion still shows
save v(iin) v(vdd) i(vmeasure)
tran 1u 3.5m 0 2u
echo "overload: transient done, measuring"

* Preset each measure to a value it cannot give, since a failed meas keeps whatever the name held
let idle_out = 1
let over_max = 1
let tail_band = 1
let settle_time = -1

* Take the idle output over the 0.3 ms before the push
meas tran idle_out avg i(vmeasure) from=0.2m to=0.5m
if idle_out = 1
  echo "Error: the idle output could not be measured"
end

* Find the highest iin above the channel supply over the whole run
let over = v(iin) - v(vdd)
meas tran over_max max over from=0 to=3.5m
if over_max = 1
  echo "Error: the highest iin could not be measured"
else
  let iin_over_vdd_mv = over_max * 1e3
  print iin_over_vdd_mv
end

* Count from the last time the output enters the 5% band about its idle value, and check that it is still inside at the end
let band = abs(i(vmeasure) - idle_out) - 0.05 * $bias_level
meas tran tail_band max band from=3.3m to=3.5m
meas tran settle_time when band=0 cross=last td=$release_level
if tail_band > 0
  echo "Error: the output never came back within 5% of I_B of its idle value"
else
  if settle_time < $release_level
    echo "Error: the output never left the 5% band, so the push did not reach it"
  else
    let recovery_ms = (settle_time - $release_level) * 1e3
    print recovery_ms
  end
end
.endc
.end
