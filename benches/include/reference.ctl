* Working state of the references

* Include this file inside .control right after an operating point, with the operating point's plot
* current. Set references to the instance path of each reference, reference_supplies to its supply
* node and reference_outputs to its iref, ibin and ibout nodes, three to a reference. A deck whose
* reference brings pgate out as a port, as the loop probe's copy does, names it in reference_pgates,
* one to a reference. reference_nodes may name other inner nets than those of the present sheet.
* The deck gives sheet_xhigh and sheet_high, the corner's sheet resistances of res_xhigh_po and
* res_high_po, by .csparam. A reference that fails prints an error and stops the run, so that no
* figure follows, unless state_retake is set: then it prints a note and sets state_missed, so that
* analysis.ctl can take the operating point again.

* Refuse a deck that names no reference
if $?references = 0
  echo "Error: the working-state check was given no references"
  quit 1
end
if $?reference_nodes = 0
  set reference_nodes = ( ngate ncascode ndrain nres nmid kick mirror_drain diode_drain iref_drain ibin_drain ibout_drain )
end

* Estimate the corner's nominal Iref from the kit's sheets and the temperature.
* Iref is the K-branch drop over the string, and the drop is proportional to absolute temperature.
* At tt, 27 C the string is 6.50 MOhm of res_xhigh_po and 9.74 MOhm of res_high_po, and iref
* carries 7.98 nA. Each part follows its sheet and its card's coefficients, res_xhigh_po's about
* 27 C as the benches restore them and res_high_po's about 30 C. The estimate leaves out the
* heads, the poly width and the transistors' corner, which move Iref by a few percent.
* Each figure is preset to a value that fails, since a let that cannot read its vector keeps the old one.
let state_nominal_na = 0
let state_celsius = @r.{$references[1]}.xrh.x0.rbody[temp]
let state_xhigh_delta = state_celsius - 27
let state_high_delta = state_celsius - 30
let state_xhigh_tc1 = -1.47e-3 - 5e-7 * sheet_xhigh
let state_xhigh_mohm = 6.50 * sheet_xhigh / 2000 * (1 + state_xhigh_tc1 * state_xhigh_delta + 2.7e-6 * state_xhigh_delta * state_xhigh_delta)
let state_high_mohm = 9.74 * sheet_high / 325 * (1 + 0.514e-3 * state_high_delta + 1.22e-6 * state_high_delta * state_high_delta) / (1 - 0.514e-3 * 3 + 1.22e-6 * 9)
let state_nominal_na = 7.98 * (state_celsius + 273.15) / 300.15 * (6.50 + 9.74) / (state_xhigh_mohm + state_high_mohm)

* Check that every node of each reference lies inside its supply, within 10 mV, and that its Iref
* lies within 30% of the nominal. The false state of the res_xhigh_po model puts kilovolts on
* nmid, pgate below vss and microamperes out of each output, and a reference that never started
* sits inside the supply with no current, so both checks matter.
set state_supplies = ( $reference_supplies )
set state_outputs = ( $reference_outputs )
if $?reference_pgates
  set state_pgates = ( $reference_pgates )
end
foreach state_reference $references
  unset state_reference_missed
  set state_supply = $state_supplies[1]
  shift state_supplies
  let state_top_v = -1e9
  let state_top_v = v($state_supply)

  * Inner nets
  foreach state_node $reference_nodes
    let state_node_v = -1e9
    let state_node_v = v({$state_reference}.{$state_node})
    if (state_node_v < -0.01) | (state_node_v > state_top_v + 0.01)
      if $?state_retake
        echo "working state: $state_reference missed, $state_node at $&state_node_v V, outside the supply"
        set state_missed
        set state_reference_missed
      else
        echo "Error: $state_reference is not in its working state: $state_node at $&state_node_v V, outside the supply"
        quit 1
      end
    end
  end

  * pgate, where the deck sees it
  let state_node_v = -1e9
  if $?reference_pgates
    let state_node_v = v($state_pgates[1])
    shift state_pgates
  else
    let state_node_v = v({$state_reference}.pgate)
  end
  if (state_node_v < -0.01) | (state_node_v > state_top_v + 0.01)
    if $?state_retake
      echo "working state: $state_reference missed, pgate at $&state_node_v V, outside the supply"
      set state_missed
      set state_reference_missed
    else
      echo "Error: $state_reference is not in its working state: pgate at $&state_node_v V, outside the supply"
      quit 1
    end
  end

  * Outputs
  foreach state_node $state_outputs[1] $state_outputs[2] $state_outputs[3]
    let state_node_v = -1e9
    let state_node_v = v($state_node)
    if (state_node_v < -0.01) | (state_node_v > state_top_v + 0.01)
      if $?state_retake
        echo "working state: $state_reference missed, output $state_node at $&state_node_v V, outside the supply"
        set state_missed
        set state_reference_missed
      else
        echo "Error: $state_reference is not in its working state: output $state_node at $&state_node_v V, outside the supply"
        quit 1
      end
    end
  end
  shift state_outputs 3

  * Iref, the four output units to iref
  let state_iref_na = 0
  let state_iref_na = abs(@m.{$state_reference}.xmirefa.msky130_fd_pr__pfet_01v8[id] + @m.{$state_reference}.xmirefb.msky130_fd_pr__pfet_01v8[id] + @m.{$state_reference}.xmirefc.msky130_fd_pr__pfet_01v8[id] + @m.{$state_reference}.xmirefd.msky130_fd_pr__pfet_01v8[id]) * 1e9
  if (state_iref_na < 0.7 * state_nominal_na) | (state_iref_na > 1.3 * state_nominal_na)
    if $?state_retake
      echo "working state: $state_reference missed, iref $&state_iref_na nA against $&state_nominal_na nA nominal"
      set state_missed
      set state_reference_missed
    else
      echo "Error: $state_reference is not in its working state: iref $&state_iref_na nA against $&state_nominal_na nA nominal"
      quit 1
    end
  end
  if $?state_reference_missed = 0
    echo "working state: $state_reference carries $&state_iref_na nA out of iref against $&state_nominal_na nA nominal, every node inside the supply"
  end
end
