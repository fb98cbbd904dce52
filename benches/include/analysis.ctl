* Analysis at a checked operating point

* Include this file inside .control where the analysis is to run. Before it, alias take_analysis to
* the analysis, set analysis_depth to how many plots its operating point lies before its own (0 for
* op, 1 for ac, 2 for noise, with option keepopinfo), and set the references as reference.ctl asks.
* Inside a loop, give the alias before the loop, since ngspice expands aliases when it reads a block.
* The analysis's own plot is current afterwards.

* Take the operating point from a start-up transient: a 200 us ramp of every source, then 3 ms in
* all at steps of 10 us at most, whose last point is the operating point. Newton's iteration, with
* or without gmin stepping, can land the reference in a false state of the res_xhigh_po model, and
* so can a start-up transient at 50 us steps. The channel at ss, 1.62 V, 0 C settles between 1.5
* and 2 ms. A test case of the check sets newton_operating_point to take Newton's iteration instead.
unset state_missed
if $?newton_operating_point = 0
  optran 0 0 0 10u 3m 200u
  set state_retake
end
take_analysis
set analysis_plot = $curplot
if $analysis_depth > 0
  setplot previous
end
if $analysis_depth > 1
  setplot previous
end
.include reference.ctl
unset state_retake
setplot $analysis_plot

* Take it once more at other steps when the check missed. About one start-up transient in 600 ends
* in the false state. ngspice starts the transient from the state that the last analysis left, so
* a 2 ps transient from zero with initial conditions clears it first.
if $?state_missed
  echo "working state: taking the operating point again from zero, at 5 us steps for 4 ms"
  tran 1p 2p uic
  destroy $curplot
  optran 0 0 0 5u 4m 300u
  take_analysis
  set analysis_plot = $curplot
  if $analysis_depth > 0
    setplot previous
  end
  if $analysis_depth > 1
    setplot previous
  end
.include reference.ctl
  setplot $analysis_plot
  optran 0 0 0 10u 3m 200u
end
