* gibcanal fc over all 32 trim codes
.include ../spice/gibcanal.spice
.include include/channel.sp

xdut vdd 0 iin iout fc4 fc3 fc2 fc1 fc0 q2 q1 q0 gibcanal

.control
set wr_singlescale
set wr_vecnames

* Step every fc code at the nominal Q code and write each response.
* The loop runs over a string variable, because each analysis starts a new plot and drops earlier vectors.
set level = $&supply_level
alias take_analysis ac dec 100 1 100k
set analysis_depth = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vfc4 dc = $level * (floor($code/16) - 2*floor($code/32))
  alter vfc3 dc = $level * (floor($code/8) - 2*floor($code/16))
  alter vfc2 dc = $level * (floor($code/4) - 2*floor($code/8))
  alter vfc1 dc = $level * (floor($code/2) - 2*floor($code/4))
  alter vfc0 dc = $level * ($code - 2*floor($code/2))
.include include/analysis.ctl
  wrdata sweep{$code}.table i(vmeasure)
end
.endc
.end
