* Pass gate capacitance against pre_layout

* rail
vsupply VRECT 0 {vdd}

* pass device as in spice/pass_device.spice, with the schematic's estimate
vgate1 VRECT GATE1 dc 0 ac 0
vdrain1 DRAIN1 0 1.2
xmpass1 DRAIN1 GATE1 VRECT VRECT sg13_hv_pmos w=480u l=0.5u ng=24 pre_layout=1

* the same device with pre_layout=0, as the extracted netlist sets it
vgate0 VRECT GATE0 dc 0 ac 0
vdrain0 DRAIN0 0 1.2
xmpass0 DRAIN0 GATE0 VRECT VRECT sg13_hv_pmos w=480u l=0.5u ng=24 pre_layout=0

.control
foreach suffix 20ua 1ma 3ma
  set load = 20e-6
  if $suffix eq 1ma
    set load = 1e-3
  end
  if $suffix eq 3ma
    set load = 3e-3
  end

  * find the gate drive of each device for the drain current
  alter vgate1 dc = 0
  alter vgate0 dc = 0
  dc vgate1 0 1.5 1m
  meas dc drive_pre_layout1 when i(vdrain1) = $load
  set drive1 = "$&drive_pre_layout1"
  dc vgate0 0 1.5 1m
  meas dc drive_pre_layout0 when i(vdrain0) = $load
  set drive0 = "$&drive_pre_layout0"
  alter vgate1 dc = $drive1
  alter vgate0 dc = $drive0

  * read each gate at 1 MHz, one device driven at a time
  alter vgate1 acmag = 1
  ac lin 1 1meg 1meg
  let gate1 = abs(imag(i(vgate1)))/(2*pi*1e6)*1e12
  set gate1 = "$&gate1"
  alter vgate1 acmag = 0
  alter vgate0 acmag = 1
  ac lin 1 1meg 1meg
  let gate0 = abs(imag(i(vgate0)))/(2*pi*1e6)*1e12
  set gate0 = "$&gate0"
  alter vgate0 acmag = 0

  * check the drain currents at the found drives
  op
  echo "case $suffix drain currents $&i(vdrain1) and $&i(vdrain0) A"
  let lost = $gate1 - $gate0
  echo "source_gate_v_pre_layout1_$suffix = $drive1"
  echo "source_gate_v_pre_layout0_$suffix = $drive0"
  echo "gate_pf_pre_layout1_$suffix = $gate1"
  echo "gate_pf_pre_layout0_$suffix = $gate0"
  echo "gate_pf_lost_$suffix = $&lost"
  destroy all
end
.endc
.end
