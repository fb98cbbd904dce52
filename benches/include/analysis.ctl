* Analysis at a checked operating point

* Include this file inside .control where the analysis is to run. Before it, alias take_analysis to
* the analysis, set analysis_depth to how many plots its operating point lies before its own (0 for
* op, 1 for ac, 2 for noise, with option keepopinfo), set the references as reference.ctl asks and
* the cores as core_state.ctl asks.
* Inside a loop, give the alias before the loop, since ngspice expands aliases when it reads a block.
* The analysis's own plot is current afterwards.

* Take the operating point by ngspice's Newton iteration, with gmin and source stepping, and where
* those fail from a start-up transient of 4 ms at steps of 10 us at most, in place of ngspice's 10 us
* fallback, which can stop before the trim array's gate line settles. ngspice ramps every source in
* that transient by (1 - cos(pi t / ramp)) / 2 and does not hold it at its top, so a ramp shorter
* than the run swings the supply between zero and full, and leaves the factor where the run ends
* for every later analysis. The ramp therefore lasts the whole run and ends at full supply.
* Newton's iteration can land the reference in a false state of the res_xhigh_po model. The checks
* below refuse such a reference, and a core off its working state, and then the point is taken again
* from a start-up transient alone. Test cases of the checks set newton_operating_point to keep the
* result of ngspice's own settings whatever the checks find, or startup_operating_point to take the
* start-up transient alone.
unset state_missed
if $?newton_operating_point = 0
  optran 1 1 1 10u 4m 4m
  set state_retake
end
if $?startup_operating_point
  optran 0 0 0 10u 4m 4m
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
.include core_state.ctl
unset state_retake
setplot $analysis_plot

* Take it once more from a start-up transient alone when the check missed, longer and at 5 us
* steps. ngspice starts the transient from the state that the last analysis left, so a 2 ps
* transient from zero with initial conditions clears it first.
if $?state_missed
  echo "working state: taking the operating point again from zero, at 5 us steps for 6 ms"
  tran 1p 2p uic
  destroy $curplot
  optran 0 0 0 5u 6m 6m
  take_analysis
  set analysis_plot = $curplot
  if $analysis_depth > 0
    setplot previous
  end
  if $analysis_depth > 1
    setplot previous
  end
.include reference.ctl
.include core_state.ctl
  setplot $analysis_plot
  optran 1 1 1 10u 4m 4m
end
