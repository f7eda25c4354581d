sky130_fd_sc_hd__a21o_4 on the evaluate arcs of obk_dao21_4

* timing
.param slew={slew_ps*1e-12} load={load_ff*1e-15}
.param trise=1n span=5n tfall={trise+span} tend={tfall+span}
.csparam supply=vdd load=load tfall=tfall tend=tend

* one arc: the kit cell with its own supply, input source and load
* VPB shares the VPWR source. The charges drawn from VPWR and from the input are
* integrated from trise on 1 fF nodes (qs, qi), so that each node reads fC. A meas
* integ over the time points instead misses the current spikes where the steps are long.
.subckt kit_arc A1 A2 B1 in X qs qi
Vpwr vpwr 0 {vdd}
Vin in 0 pwl(0 0 {trise} 0 {trise+slew} {vdd} {tfall} {vdd} {tfall+slew} 0)
Xkit A1 A2 B1 0 0 vpwr vpwr X sky130_fd_sc_hd__a21o_4
Cload X 0 {load}
Bqs 0 qs i=-i(Vpwr)*u(time-{trise})
Cqs qs 0 1f
Rqs qs 0 1e15
Bqi 0 qi i=-i(Vin)*u(time-{trise})
Cqi qi 0 1f
Rqi qi 0 1e15
.ends

* each input rising with every set of side inputs of the evaluate bench, then falling again
* The side inputs hang on their own source, so that their charge stays out of the supply's.
Vhigh high 0 {vdd}
Xa1_a2 in_a1_a2 high 0 in_a1_a2 x_a1_a2 qs_a1_a2 qi_a1_a2 kit_arc
Xa2_a1 high in_a2_a1 0 in_a2_a1 x_a2_a1 qs_a2_a1 qi_a2_a1 kit_arc
Xb1_low 0 0 in_b1_low in_b1_low x_b1_low qs_b1_low qi_b1_low kit_arc
Xb1_a1 high 0 in_b1_a1 in_b1_a1 x_b1_a1 qs_b1_a1 qi_b1_a1 kit_arc
Xb1_a2 0 high in_b1_a2 in_b1_a2 x_b1_a2 qs_b1_a2 qi_b1_a2 kit_arc

.control
set num_threads=1
let half = supply/2
set half = "$&half"
set tfall = "$&tfall"
set tend = "$&tend"

option reltol=1e-4 trtol=1
tran 1p $tend 0 10n

* measure each arc
set arcs = ( a1_a2 a2_a1 b1_low b1_a1 b1_a2 )
foreach arc $arcs
  meas tran kit_$arc trig v(in_$arc) val=$half rise=1 targ v(x_$arc) val=$half rise=1
  meas tran xr_$arc find v(x_$arc) at=$tfall
  meas tran xf_$arc find v(x_$arc) at=$tend
  meas tran qr_$arc find v(qs_$arc) at=$tfall
  meas tran qe_$arc find v(qs_$arc) at=$tend
  meas tran qin_$arc find v(qi_$arc) at=$tfall
end

* find the slowest arc, and count the arcs whose X has not settled in a window
let slowest = 0
set worst = none
let unsettled = 0
foreach arc $arcs
  let delay = kit_$arc
  let kit_ps = delay*1e12
  echo "kit_ps_$arc = $&kit_ps"
  if delay > slowest
    let slowest = delay
    set worst = $arc
  end
  let late = 0
  if xr_$arc < 0.99*supply
    echo "arc $arc: X has not risen fully by the end of its window"
    let late = 1
  end
  if xf_$arc > 0.01*supply
    echo "arc $arc: X has not fallen fully by the end of its window"
    let late = 1
  end
  let unsettled = unsettled + late
end
echo "slowest arc: $worst"
echo "unsettled_arcs = $&unsettled"
let delay_ps = slowest*1e12
echo "delay_ps = $&delay_ps"

* energies of the slowest arc
* rise_energy_fj includes the C V^2 that the load draws, and rise_energy_internal_fj
* leaves it out. Leakage over a window is under 0.01 fJ and stays in. No energy or
* capacitance is printed unless every arc has settled.
if unsettled eq 0
  let rise_energy_fj = supply*qr_$worst
  let fall_energy_fj = supply*(qe_$worst - qr_$worst)
  let rise_energy_internal_fj = rise_energy_fj - load*supply^2*1e15
  echo "rise_energy_fj = $&rise_energy_fj"
  echo "rise_energy_internal_fj = $&rise_energy_internal_fj"
  echo "fall_energy_fj = $&fall_energy_fj"
end

* capacitance of each input over its rise, with X rising, the largest over B1's three arcs
if unsettled eq 0
  foreach arc $arcs
    let cap_$arc = qin_$arc/supply
  end
  compose caps_b1 values $&cap_b1_low $&cap_b1_a1 $&cap_b1_a2
  let cap_b1 = vecmax(caps_b1)
  echo "cap_A1_ff = $&cap_a1_a2"
  echo "cap_A2_ff = $&cap_a2_a1"
  echo "cap_B1_ff = $&cap_b1"
end
.endc
.end
