* Analysis at a checked operating point

* Include this file inside .control where the analysis is to run. Before it, alias take_analysis to
* the analysis, set analysis_depth to how many plots its operating point lies before its own (0 for
* op, 1 for ac, 2 for noise, with option keepopinfo), and set the references as reference.ctl asks.
* Inside a loop, give the alias before the loop, since ngspice expands aliases when it reads a block.
* The analysis's own plot is current afterwards.

* Take the operating point by ngspice's Newton iteration, with gmin and source stepping, and where
* those fail from a start-up transient (a 200 us ramp of every source, then 3 ms in all at steps of
* 10 us at most) in place of ngspice's 10 us fallback, which can stop before the trim array's gate
* line settles. Newton's iteration can land the reference in a false state of the res_xhigh_po model,
* which the check below refuses, and then the point is taken again from a start-up transient alone.
* The channel at ss, 1.62 V, 0 C settles between 1.5 and 2 ms. Test cases of the check set
* newton_operating_point to keep the result of ngspice's own settings whatever the check finds, or
* startup_operating_point to take the start-up transient alone.
unset state_missed
if $?newton_operating_point = 0
  optran 1 1 1 10u 3m 200u
  set state_retake
end
if $?startup_operating_point
  optran 0 0 0 10u 3m 200u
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

* Take it once more from a start-up transient alone when the check missed, at 5 us steps, since
* about one start-up transient in 600 at 10 us steps also ends in the false state. ngspice starts the
* transient from the state that the last analysis left, so a 2 ps transient from zero with initial
* conditions clears it first.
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
  optran 1 1 1 10u 3m 200u
end
