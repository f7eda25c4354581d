sky130_fd_sc_hd__or4_4 on the evaluate arcs of obk_dor4_4

* timing
.param slew={slew_ps*1e-12} load={load_ff*1e-15}
.param trise=1n span=5n tfall={trise+span} tend={tfall+span}
.csparam supply=vdd load=load tfall=tfall tend=tend

* one arc: the kit cell with its own supply, input source and load
* VPB shares the VPWR source. The charges drawn from VPWR and from the input are
* integrated from trise on 1 fF nodes (qs, qi), so that each node reads fC. A meas
* integ over the time points instead misses the current spikes where the steps are long.
.subckt kit_arc A B C D in X qs qi
Vpwr vpwr 0 {vdd}
Vin in 0 pwl(0 0 {trise} 0 {trise+slew} {vdd} {tfall} {vdd} {tfall+slew} 0)
Xkit A B C D 0 0 vpwr vpwr X sky130_fd_sc_hd__or4_4
Cload X 0 {load}
Bqs 0 qs i=-i(Vpwr)*u(time-{trise})
Cqs qs 0 1f
Rqs qs 0 1e15
Bqi 0 qi i=-i(Vin)*u(time-{trise})
Cqi qi 0 1f
Rqi qi 0 1e15
.ends

* each input rising with the other inputs low, as in the evaluate bench, then falling again
Xa in_a 0 0 0 in_a x_a qs_a qi_a kit_arc
Xb 0 in_b 0 0 in_b x_b qs_b qi_b kit_arc
Xc 0 0 in_c 0 in_c x_c qs_c qi_c kit_arc
Xd 0 0 0 in_d in_d x_d qs_d qi_d kit_arc

.control
set num_threads=1
let half = supply/2
set half = "$&half"
set tfall = "$&tfall"
set tend = "$&tend"

option reltol=1e-4 trtol=1
tran 1p $tend 0 10n

* measure each arc
set arcs = ( a b c d )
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

* capacitance of each input over its rise, with X rising
if unsettled eq 0
  foreach arc $arcs
    let cap_$arc = qin_$arc/supply
  end
  echo "cap_A_ff = $&cap_a"
  echo "cap_B_ff = $&cap_b"
  echo "cap_C_ff = $&cap_c"
  echo "cap_D_ff = $&cap_d"
end
.endc
.end
