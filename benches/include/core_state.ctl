* Working state of the cores

* Include this file inside .control right after an operating point, with the operating point's plot
* current, as analysis.ctl does after reference.ctl. Set cores to the instance path of each core and
* core_supplies to its supply node, one to a core. A deck whose core brings its drains out as ports,
* as the loop probe's copy does, names its da, db, dc, de and df nodes in core_drains, five to a core.
* The deck gives the temperature as the voltage of the node temperature, from a behavioural source
* on temper, as the fixtures do.

* A deck with no core at all sets no_cores in place of cores. The check refuses a deck that sets
* neither, so a forgotten list fails, and one that sets both.

* A core works when each translinear device keeps 4 UT of drain-to-tail voltage at the deck's
* temperature, level_in and level_out lie within 30 mV of their nominal, and every node read lies
* inside the supply. The nominal is core_level_nominal, in volts, which is 0.22 at the nominal
* currents unless the deck sets it for a core fed away from them. A deck that sets print_group_vds
* gets the least VDS of the first core's translinear devices as group_vds_mv, once the state is
* accepted. A core that fails prints an error and stops the run, so that no figure follows, unless
* state_retake is set. Then it prints a note and sets state_missed, so that analysis.ctl can take
* the operating point again.

* Refuse a deck that names no core and does not say it has none
if $?cores = 0
  if $?no_cores = 0
    echo "Error: the working-state check was given no cores, and the deck does not set no_cores"
    quit 1
  end
end
if $?cores
  if $?no_cores
    echo "Error: the working-state check was given cores, and the deck also sets no_cores"
    quit 1
  end
  if $?core_supplies = 0
    echo "Error: the working-state check was given no core_supplies"
    quit 1
  end
end

if $?cores
  * Read the temperature, preset to a value that fails, since a let that cannot read its vector
  * keeps the old one
  let core_state_celsius = -1e9
  let core_state_celsius = v(temperature)
  if core_state_celsius < -273
    echo "Error: the working-state check of the cores reads no temperature node"
    quit 1
  end
  let core_state_floor_mv = 4 * 8.617333e-5 * (core_state_celsius + 273.15) * 1000
  let core_state_floor_shown_mv = floor(core_state_floor_mv * 10 + 0.5) / 10

  * Take the nominal level
  let core_state_nominal_v = 0.22
  if $?core_level_nominal
    let core_state_nominal_v = $core_level_nominal
  end

  set core_state_supplies = ( $core_supplies )
  if $?core_drains
    set core_state_drains = ( $core_drains )
  end
  unset core_state_first_done
  foreach core_state_path $cores
    unset core_state_core_missed
    set core_state_supply = $core_state_supplies[1]
    shift core_state_supplies
    let core_state_top_v = -1e9
    let core_state_top_v = v($core_state_supply)

    * Name the drains where the deck sees them
    if $?core_drains
      set core_state_nodes = ( $core_state_drains[1] $core_state_drains[2] $core_state_drains[3] $core_state_drains[4] $core_state_drains[5] )
      shift core_state_drains 5
    else
      set core_state_nodes = ( {$core_state_path}.da {$core_state_path}.db {$core_state_path}.dc {$core_state_path}.de {$core_state_path}.df )
    end
    set core_state_nodes = ( $core_state_nodes {$core_state_path}.s1 {$core_state_path}.s3 {$core_state_path}.level_in {$core_state_path}.level_out )
    set core_state_labels = ( da db dc de df s1 s3 level_in level_out )

    * Check that every node lies inside the supply, within 10 mV.
    * A false state of the core can put a node outside it, where VDS and the levels could still pass.
    let core_state_values = unitvec(9) * -1e9
    let core_state_index = 0
    foreach core_state_node $core_state_nodes
      let core_state_node_v = -1e9
      let core_state_node_v = v($core_state_node)
      let core_state_values[core_state_index] = core_state_node_v
      let core_state_index = core_state_index + 1
      if (core_state_node_v < -0.01) | (core_state_node_v > core_state_top_v + 0.01)
        if $?state_retake
          echo "working state: $core_state_path missed, $core_state_labels[1] at $&core_state_node_v V, outside the supply"
          set state_missed
          set core_state_core_missed
        else
          echo "Error: $core_state_path is not in its working state: $core_state_labels[1] at $&core_state_node_v V, outside the supply"
          quit 1
        end
      end
      shift core_state_labels
    end

    * Check that each translinear device keeps 4 UT of drain-to-tail voltage.
    * MA, MB and MC share the tail s1, and ME and MF the tail s3.
    let core_state_vds_mv = vector(5)
    let core_state_vds_mv[0] = (core_state_values[0] - core_state_values[5]) * 1000
    let core_state_vds_mv[1] = (core_state_values[1] - core_state_values[5]) * 1000
    let core_state_vds_mv[2] = (core_state_values[2] - core_state_values[5]) * 1000
    let core_state_vds_mv[3] = (core_state_values[3] - core_state_values[6]) * 1000
    let core_state_vds_mv[4] = (core_state_values[4] - core_state_values[6]) * 1000
    let core_state_index = 0
    foreach core_state_device MA MB MC ME MF
      let core_state_device_mv = core_state_vds_mv[core_state_index]
      let core_state_index = core_state_index + 1
      if core_state_device_mv < core_state_floor_mv
        let core_state_device_mv = floor(core_state_device_mv * 10 + 0.5) / 10
        if $?state_retake
          echo "working state: $core_state_path missed, $core_state_device keeps $&core_state_device_mv mV of VDS against 4 UT of $&core_state_floor_shown_mv mV"
          set state_missed
          set core_state_core_missed
        else
          echo "Error: $core_state_path is not in its working state: $core_state_device keeps $&core_state_device_mv mV of VDS against 4 UT of $&core_state_floor_shown_mv mV"
          quit 1
        end
      end
    end
    let core_state_least_mv = floor(vecmin(core_state_vds_mv) * 10 + 0.5) / 10

    * Check that each level lies within 30 mV of its nominal
    let core_state_index = 7
    foreach core_state_level level_in level_out
      let core_state_level_v = core_state_values[core_state_index]
      let core_state_index = core_state_index + 1
      if abs(core_state_level_v - core_state_nominal_v) > 0.03
        if $?state_retake
          echo "working state: $core_state_path missed, $core_state_level at $&core_state_level_v V against $&core_state_nominal_v V nominal"
          set state_missed
          set core_state_core_missed
        else
          echo "Error: $core_state_path is not in its working state: $core_state_level at $&core_state_level_v V against $&core_state_nominal_v V nominal"
          quit 1
        end
      end
    end

    if $?core_state_core_missed = 0
      let core_state_level_in_v = floor(core_state_values[7] * 10000 + 0.5) / 10000
      let core_state_level_out_v = floor(core_state_values[8] * 10000 + 0.5) / 10000
      echo "working state: $core_state_path keeps $&core_state_least_mv mV of VDS (4 UT is $&core_state_floor_shown_mv mV), levels $&core_state_level_in_v and $&core_state_level_out_v V"
    end
    if $?core_state_first_done = 0
      let core_state_group_mv = vecmin(core_state_vds_mv)
      set core_state_first_done
    end
  end

  * Print the first core's least VDS once the state is accepted, which a retake may still change
  if $?print_group_vds
    if ($?state_retake = 0) | ($?state_missed = 0)
      let group_vds_mv = core_state_group_mv
      print group_vds_mv
    end
  end
end
