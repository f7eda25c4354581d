sky130_fd_sc_hd__maj3_4 on the evaluate arcs of obk_dmaj3_4

* timing
.param slew={slew_ps*1e-12} load={load_ff*1e-15}
.param trise=1n span=5n tfall={trise+span} tend={tfall+span}
.csparam supply=vdd load=load tfall=tfall tend=tend

* one arc: the kit cell with its own supply, input source and load
* VPB shares the VPWR source. The charges drawn from VPWR and from the input are
* integrated from trise on 1 fF nodes (qs, qi), so that each node reads fC. A meas
* integ over the time points instead misses the current spikes where the steps are long.
.subckt kit_arc A B C in X qs qi
Vpwr vpwr 0 {vdd}
Vin in 0 pwl(0 0 {trise} 0 {trise+slew} {vdd} {tfall} {vdd} {tfall+slew} 0)
Xkit A B C 0 0 vpwr vpwr X sky130_fd_sc_hd__maj3_4
Cload X 0 {load}
Bqs 0 qs i=-i(Vpwr)*u(time-{trise})
Cqs qs 0 1f
Rqs qs 0 1e15
Bqi 0 qi i=-i(Vin)*u(time-{trise})
Cqi qi 0 1f
Rqi qi 0 1e15
.ends

* each input rising with one other input high, as in the evaluate bench, then falling again
* The side inputs hang on their own source, so that their charge stays out of the supply's.
Vhigh high 0 {vdd}
Xa_b in_a_b high 0 in_a_b x_a_b qs_a_b qi_a_b kit_arc
Xa_c in_a_c 0 high in_a_c x_a_c qs_a_c qi_a_c kit_arc
Xb_a high in_b_a 0 in_b_a x_b_a qs_b_a qi_b_a kit_arc
Xb_c 0 in_b_c high in_b_c x_b_c qs_b_c qi_b_c kit_arc
Xc_a high 0 in_c_a in_c_a x_c_a qs_c_a qi_c_a kit_arc
Xc_b 0 high in_c_b in_c_b x_c_b qs_c_b qi_c_b kit_arc

.control
set num_threads=1
let half = supply/2
set half = "$&half"
set tfall = "$&tfall"
set tend = "$&tend"

option reltol=1e-4 trtol=1
tran 1p $tend 0 10n

* measure each arc
set arcs = ( a_b a_c b_a b_c c_a c_b )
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

* capacitance of each input over its rise, with X rising, the larger over its two arcs
if unsettled eq 0
  foreach arc $arcs
    let cap_$arc = qin_$arc/supply
  end
  compose caps_a values $&cap_a_b $&cap_a_c
  compose caps_b values $&cap_b_a $&cap_b_c
  compose caps_c values $&cap_c_a $&cap_c_b
  let cap_a = vecmax(caps_a)
  let cap_b = vecmax(caps_b)
  let cap_c = vecmax(caps_c)
  echo "cap_A_ff = $&cap_a"
  echo "cap_B_ff = $&cap_b"
  echo "cap_C_ff = $&cap_c"
end
.endc
.end
