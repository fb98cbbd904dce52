* gibcanal AC response against the supply at the nominal codes
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.control
* Keep the reference current that the fixture checked at the corner's supply
let corner_iref_na = abs(@m.xdut.xref.xmirefa.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefc.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefd.msky130_fd_pr__pfet_01v8[id]) * 1e9
set corner_iref_na = "$&corner_iref_na"
set wr_singlescale
set wr_vecnames

foreach level 1.62 1.8 1.98
  echo "supply: channel supply at $level V"

  * Move the trim pins with the supply, since they are static CMOS levels
  foreach pin vfc4 vfc3 vfc2 vfc1 vfc0 vq2 vq1 vq0
    let share = @{$pin}[dc] / @vdd[dc]
    alter $pin dc = share * $level
  end
  alter vdd dc = $level
  op

  * Hold the source's return at iin's level at this supply
  let iin_level = v(iin)
  alter vhold dc = iin_level
  op

  * Check that the reference stayed in its working state
  let iref_na = abs(@m.xdut.xref.xmirefa.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefc.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xref.xmirefd.msky130_fd_pr__pfet_01v8[id]) * 1e9
  let iref_change_pct = 100 * (iref_na / $corner_iref_na - 1)
  let idd_na = -i(vdd) * 1e9
  echo "supply: vdd $level V, iref $&iref_na nA ($&iref_change_pct% against the corner's supply), idd $&idd_na nA"

  * Leave the table out when the check fails, so that the post script fails too
  if abs(iref_change_pct) > 30
    echo "Error: the reference left its working state at $level V (iref $&iref_na nA against $corner_iref_na nA)"
  else
    ac dec 100 1 100k
    wrdata supply_{$level}.table i(vmeasure)
  end
end
.endc
.end
