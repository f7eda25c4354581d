obk_dor4_4 evaluate delays against sky130_fd_sc_hd__or4_4

* timing
.param slew={slew_ps*1e-12} window={evaluate_ns*1e-9} load={load_ff*1e-15}
.param teval=1n tinput={teval+slew+1n} tend={teval+window}
.csparam supply=vdd rising=tinput finish=tend window=window

Vpwr vpwr 0 {vdd}
Vclk clk 0 pwl(0 0 {teval} 0 {teval+slew} {vdd})
Vrise rise 0 pwl(0 0 {tinput} 0 {tinput+slew} {vdd})

* A footless cell has no CLK-to-Z arc, because its inputs are low while CLK is low.
* each input rising while CLK is high, with the other inputs low
Xa vpwr 0 vpwr 0 rise 0 0 0 clk z_a obk_dor4_4
Xb vpwr 0 vpwr 0 0 rise 0 0 clk z_b obk_dor4_4
Xc vpwr 0 vpwr 0 0 0 rise 0 clk z_c obk_dor4_4
Xd vpwr 0 vpwr 0 0 0 0 rise clk z_d obk_dor4_4
Ca z_a 0 {load}
Cb z_b 0 {load}
Cc z_c 0 {load}
Cd z_d 0 {load}

* the kit cell driven the same way
Xkit_a rise 0 0 0 0 0 vpwr vpwr x_a sky130_fd_sc_hd__or4_4
Xkit_b 0 rise 0 0 0 0 vpwr vpwr x_b sky130_fd_sc_hd__or4_4
Xkit_c 0 0 rise 0 0 0 vpwr vpwr x_c sky130_fd_sc_hd__or4_4
Xkit_d 0 0 0 rise 0 0 vpwr vpwr x_d sky130_fd_sc_hd__or4_4
Ckit_a x_a 0 {load}
Ckit_b x_b 0 {load}
Ckit_c x_c 0 {load}
Ckit_d x_d 0 {load}

.control
set num_threads=1
let half = supply/2
set half = "$&half"
set rising = "$&rising"
set finish = "$&finish"

* Tighter tolerances keep the 50 % points within a ps while the rest of the window takes long steps.
option reltol=1e-4 trtol=1
tran 1p $finish 0 10n

* measure each input to Z
* A measure that finds no crossing leaves its vector alone, so the window stands as the delay.
let delay_a = window
let delay_b = window
let delay_c = window
let delay_d = window
meas tran delay_a trig v(rise) val=$half rise=1 targ v(z_a) val=$half rise=1 td=$rising
meas tran delay_b trig v(rise) val=$half rise=1 targ v(z_b) val=$half rise=1 td=$rising
meas tran delay_c trig v(rise) val=$half rise=1 targ v(z_c) val=$half rise=1 td=$rising
meas tran delay_d trig v(rise) val=$half rise=1 targ v(z_d) val=$half rise=1 td=$rising

* measure each input to X of the kit cell
meas tran kit_a trig v(rise) val=$half rise=1 targ v(x_a) val=$half rise=1 td=$rising
meas tran kit_b trig v(rise) val=$half rise=1 targ v(x_b) val=$half rise=1 td=$rising
meas tran kit_c trig v(rise) val=$half rise=1 targ v(x_c) val=$half rise=1 td=$rising
meas tran kit_d trig v(rise) val=$half rise=1 targ v(x_d) val=$half rise=1 td=$rising

* compare each input with the same input of the kit cell
let ratio = 0
set worst = none
foreach arc a b c d
  let own = delay_$arc
  let kit = kit_$arc
  let arc_ratio = own/kit
  let own_ps = own*1e12
  let kit_ps = kit*1e12
  echo "input_ps_$arc = $&own_ps"
  echo "kit_ps_$arc = $&kit_ps"
  if own >= window
    echo "arc $arc: Z never crosses, so the evaluate window stands as its delay"
  end
  if arc_ratio > ratio
    let ratio = arc_ratio
    set worst = $arc
  end
end
echo "worst arc: $worst"
echo "delay_ratio = $&ratio"
.endc
.end
