* gibcanal AC response against the supply at the nominal codes
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.control
set wr_singlescale
set wr_vecnames

* Take every AC run at a checked operating point, the fixture's references held to their working state
alias take_analysis ac dec 100 1 100k
set analysis_depth = 1
foreach level 1.62 1.8 1.98
  echo "supply: channel supply at $level V"

  * Move the trim pins with the supply, since they are static CMOS levels
  foreach pin vfc4 vfc3 vfc2 vfc1 vfc0 vq2 vq1 vq0
    let share = @{$pin}[dc] / @vdd[dc]
    alter $pin dc = share * $level
  end
  * Set the supply's waveform too, since each operating point comes from a transient
  alter vdd dc = $level
  alter @vdd[pwl] = [ 0 $level 1 $level ]

  * Hold the source's return at iin's level at this supply, read from the first run's operating point
.include include/analysis.ctl
  setplot previous
  let iin_level = v(iin)
  let idd_na = -i(vdd) * 1e9
  echo "supply: vdd $level V, idd $&idd_na nA"
  alter vhold dc = iin_level

  * Write the response at the held operating point
.include include/analysis.ctl
  wrdata supply_{$level}.table i(vmeasure)
end
.endc
.end
