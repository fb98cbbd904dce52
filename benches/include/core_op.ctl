* Core fixture's checked operating point

* Include this file inside .control after the core fixture. The operating point's plot is
* current afterwards, and an analysis that follows takes the same settings. A deck that feeds the
* core away from its nominal currents sets core_level_nominal before it, as core_state.ctl asks.
* A state that the second attempt still refuses prints an error and stops the run.

* Start from gmin stepping, since Newton's direct iteration from zero leaves the core off its
* working state at tt. Where gmin stepping fails, take a 4 ms start-up transient in place of
* source stepping, whose own transient fallback lands in a false state under mismatch.
optran 0 1 0 10u 4m 4m
set cores = ( xdut )
set core_supplies = ( vdd )
let input_na = @iin[dc] * 1e9
let attempt = 0
let working = 0
while attempt lt 2
  * Retake a refused state from a longer start-up transient with holds that follow. It lasts
  * 40 ms, because the levels' bias filters charge from their strings' feed, which at 0.15 of
  * the nominal Ifc at ss_cold takes about 20 ms.
  if attempt = 1
    echo "core fixture: the operating point left the working state, retaking it from a 40 ms start-up transient"
    * Let the holds follow within 1 ms, since a transient starts them at 0 V and a 1e9 s hold
    * would leak about 0.5 nA from in and 1 nA from ifc. They stay still from 160 Hz up.
    alter Rin_hold_follow = 1m
    alter Rifc_hold_follow = 1m
    alter Riq_hold_follow = 1m
    alter Rload_ib_hold_follow = 1m
    optran 0 0 0 10u 40m 40m
  end
  op
  let v_in = v(in)
  let v_ifc = v(ifc)
  let v_iq = v(iq)
  let v_out = v(out)
  let out_dc_na = -i(vmeasure) * 1e9
  let leak_pa = (v(in) - v(in_hold)) * 1e3
  let ifc_leak_pa = (v(ifc) - v(ifc_hold)) * 1e3
  print v_in v_ifc v_iq v_out out_dc_na leak_pa ifc_leak_pa
  * Check the working state. The core sinks about its input current at out, within a factor of
  * 2 for its gain's mismatch, and a false state sinks over 100 nA. The holds leak nothing at a
  * settled operating point.
  let working = (out_dc_na gt input_na / 2) and (out_dc_na lt input_na * 2) and (v_in gt 0.2) and (v_in lt 1) and (v_ifc gt 0.3) and (v_iq gt 0.3) and (v_out gt 0.3) and (abs(leak_pa) lt 100) and (abs(ifc_leak_pa) lt 100)

  * Check the translinear devices' VDS, the levels and the supply, a miss to be retaken
  unset state_missed
  if attempt = 0
    set state_retake
  end
  if working = 1
.include core_state.ctl
  end
  unset state_retake
  if $?state_missed
    let working = 0
  end
  let attempt = attempt + 1
  if working = 1
    break
  end
end
if working = 0
  echo "Error: the core fixture's operating point is not in the working state"
  quit 1
end
