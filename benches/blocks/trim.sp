Trim array block bench

* Defaults for a run by hand
.param vdd=1.8
.csparam supply_level = {vdd}

* Supply, with the array's own current apart from the loads
Vdd vdd 0 {vdd}
Vtrim_supply vdd trim_supply 0

* Reference current, which steps on at 10 us in the start-up run
Iref vdd iref dc 8n pwl(0 0 10u 0 11u 8n)

* Trim pins through 1 kOhm
Vfc4 fc4_drive 0 dc 0
Vfc3 fc3_drive 0 dc 0
Vfc2 fc2_drive 0 dc 0
Vfc1 fc1_drive 0 dc 0
Vfc0 fc0_drive 0 dc 0
Vq2 q2_drive 0 dc 0
Vq1 q1_drive 0 dc 0
Vq0 q0_drive 0 dc 0
Rfc4 fc4_drive fc4 1k
Rfc3 fc3_drive fc3 1k
Rfc2 fc2_drive fc2 1k
Rfc1 fc1_drive fc1 1k
Rfc0 fc0_drive fc0 1k
Rq2 q2_drive q2 1k
Rq1 q1_drive q1 1k
Rq0 q0_drive q0 1k

* Core-like loads, pfet diodes to vdd through ammeters
Vifc vdd ifc_load 0
Viq vdd iq_load 0
Xload_ifc ifc ifc ifc_load vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xload_iq iq iq iq_load vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

Xtrim trim_supply 0 iref fc4 fc3 fc2 fc1 fc0 q2 q1 q0 ifc iq trim

.control
echo "trim bench: Iref 8 nA, supply and temperature from the corner"
set level = $&supply_level
setplot const
let ifc_code = vector(32)
let ratio_code = vector(8)
let bad_points = 0
let idd_na = 0
let ifc_nominal_na = 0
let iq_nominal_na = 0
let gate_v = 0
let sum_v = 0
let diode_v = 0
let iref_v = 0
let load_v = 0
let headroom_v = vector(11)
let headroom_min_v = 0
let settle_us = 0
let overshoot_pct = 0

* Step all fc codes at qcode 3
alter vq1 dc = $level
alter vq0 dc = $level
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let level4 = $level * $b4
          let level3 = $level * $b3
          let level2 = $level * $b2
          let level1 = $level * $b1
          let level0 = $level * $b0
          alter vfc4 dc = $&level4
          alter vfc3 dc = $&level3
          alter vfc2 dc = $&level2
          alter vfc1 dc = $&level1
          alter vfc0 dc = $&level0
          let code = 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
          set index = "$&code"
          op
          let current = i(vifc)
          let const.ifc_code[$index] = current
          * Check that the op landed in the working state
          if v(xtrim.gate) < 0.15 or v(xtrim.gate) > 0.6 or current < 1n
            echo "error: op at fcode $index is not in the working state"
            let const.bad_points = const.bad_points + 1
          end
          echo "fcode $index done"
        end
      end
    end
  end
end

* Step all q codes at fcode 13
alter vfc4 dc = 0
alter vfc3 dc = $level
alter vfc2 dc = $level
alter vfc1 dc = 0
alter vfc0 dc = $level
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level2 = $level * $b2
      let level1 = $level * $b1
      let level0 = $level * $b0
      alter vq2 dc = $&level2
      alter vq1 dc = $&level1
      alter vq0 dc = $&level0
      let code = 4 * $b2 + 2 * $b1 + $b0
      set index = "$&code"
      op
      let ratio = i(viq) / i(vifc)
      let const.ratio_code[$index] = ratio
      echo "qcode $index done"
    end
  end
end

* Measure the supply at fcode 13, qcode 3
alter vq2 dc = 0
alter vq1 dc = $level
alter vq0 dc = $level
op
let supply = i(vtrim_supply)
let const.idd_na = supply * 1e9
let const.ifc_nominal_na = i(vifc) * 1e9
let const.iq_nominal_na = i(viq) * 1e9
let const.gate_v = v(xtrim.gate)
let const.sum_v = v(xtrim.sum)
let const.diode_v = v(xtrim.diode)
let const.iref_v = v(iref)
let const.load_v = v(xtrim.load)

* Read the headroom of each current source and cascode at the nominal codes
let const.headroom_v[0] = v(xtrim.load) - v(xtrim.sum)
let const.headroom_v[1] = v(ifc) - v(xtrim.ifc_source)
let const.headroom_v[2] = v(iq) - v(xtrim.iq_sum)
let const.headroom_v[3] = v(xtrim.copy_drain) - v(xtrim.q_cascode)
let const.headroom_v[4] = v(xtrim.fc_unit3_0)
let const.headroom_v[5] = v(xtrim.ifc_source)
let const.headroom_v[6] = v(xtrim.iq_sum)
let const.headroom_v[7] = v(vdd) - v(xtrim.load_drain)
let const.headroom_v[8] = v(vdd) - v(xtrim.copy_drain)
let const.headroom_v[9] = v(xtrim.boost_drain) - v(xtrim.gate)
let const.headroom_v[10] = v(xtrim.q_boost_drain) - v(xtrim.q_gate)

* Time the gate lines after Iref steps on at 10 us
echo "start-up transient"
* Trapezoidal integration rings on the ammeter current from step to step, so use gear
option method=gear
tran 1u 3m uic
let ifc_start = i(vifc)
meas tran ifc_final find ifc_start at=3m
let low = 0.99 * ifc_final
let high = 1.01 * ifc_final
meas tran t_low when ifc_start=low cross=last
meas tran ifc_peak max ifc_start from=11u
let const.settle_us = (t_low - 10u) * 1e6
let const.overshoot_pct = 100 * (ifc_peak / ifc_final - 1)

* Report
setplot const
echo
echo "fcode  Ifc (nA)"
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = ifc_code[$index] * 1e9
  echo "ifc_code_$index = $&value"
end
let lower = ifc_code[0,30]
let upper = ifc_code[1,31]
let steps = 100 * (upper - lower) / lower
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let carry_1_2_pct = steps[1]
let carry_3_4_pct = steps[3]
let carry_7_8_pct = steps[7]
let carry_15_16_pct = steps[15]
let span = ifc_code[31] / ifc_code[0]
print step_max_pct step_min_pct
print carry_1_2_pct carry_3_4_pct carry_7_8_pct carry_15_16_pct span
echo
echo "qcode  IQ/Ifc at fcode 13"
foreach index 0 1 2 3 4 5 6 7
  let value = ratio_code[$index]
  echo "iq_ratio_q$index = $&value"
end
echo
print idd_na ifc_nominal_na iq_nominal_na
print gate_v sum_v diode_v iref_v load_v
echo
echo "Headroom at fcode 13, qcode 3 (V)"
let count = 0
foreach name fc_cascode_v ifc_cascode_v iq_cascode_v copy_cascode_v fc_unit_v ifc_unit_v iq_unit_v load_unit_v copy_unit_v booster_v q_booster_v
  set index = "$&count"
  let value = headroom_v[$index]
  echo "$name = $&value"
  let count = count + 1
end
let headroom_min_v = vecmin(headroom_v)
print headroom_min_v
print settle_us overshoot_pct
print bad_points
.endc
.end
