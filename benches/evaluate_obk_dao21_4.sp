obk_dao21_4 evaluate delays against sky130_fd_sc_hd__a21o_4

* timing
.param slew={slew_ps*1e-12} window={evaluate_ns*1e-9} load={load_ff*1e-15}
.param teval=1n tinput={teval+slew+1n} tend={teval+window}
.csparam supply=vdd start=teval rising=tinput finish=tend window=window

Vpwr vpwr 0 {vdd}
Vclk clk 0 pwl(0 0 {teval} 0 {teval+slew} {vdd})
Vrise rise 0 pwl(0 0 {tinput} 0 {tinput+slew} {vdd})

* CLK rising with each single path of the pull-down network enabled since precharge
Xclk_a vpwr 0 vpwr 0 vpwr vpwr 0 clk z_clk_a obk_dao21_4
Xclk_b vpwr 0 vpwr 0 0 0 vpwr clk z_clk_b obk_dao21_4
Cclk_a z_clk_a 0 {load}
Cclk_b z_clk_b 0 {load}

* each input rising while CLK is high, with every set of side inputs that lets it raise Z
Xa1_a2 vpwr 0 vpwr 0 rise vpwr 0 clk z_a1_a2 obk_dao21_4
Xa2_a1 vpwr 0 vpwr 0 vpwr rise 0 clk z_a2_a1 obk_dao21_4
Xb1_low vpwr 0 vpwr 0 0 0 rise clk z_b1_low obk_dao21_4
Xb1_a1 vpwr 0 vpwr 0 vpwr 0 rise clk z_b1_a1 obk_dao21_4
Xb1_a2 vpwr 0 vpwr 0 0 vpwr rise clk z_b1_a2 obk_dao21_4
Ca1_a2 z_a1_a2 0 {load}
Ca2_a1 z_a2_a1 0 {load}
Cb1_low z_b1_low 0 {load}
Cb1_a1 z_b1_a1 0 {load}
Cb1_a2 z_b1_a2 0 {load}

* the kit cell driven the same way
Xkit_a1_a2 rise vpwr 0 0 0 vpwr vpwr x_a1_a2 sky130_fd_sc_hd__a21o_4
Xkit_a2_a1 vpwr rise 0 0 0 vpwr vpwr x_a2_a1 sky130_fd_sc_hd__a21o_4
Xkit_b1_low 0 0 rise 0 0 vpwr vpwr x_b1_low sky130_fd_sc_hd__a21o_4
Xkit_b1_a1 vpwr 0 rise 0 0 vpwr vpwr x_b1_a1 sky130_fd_sc_hd__a21o_4
Xkit_b1_a2 0 vpwr rise 0 0 vpwr vpwr x_b1_a2 sky130_fd_sc_hd__a21o_4
Ckit_a1_a2 x_a1_a2 0 {load}
Ckit_a2_a1 x_a2_a1 0 {load}
Ckit_b1_low x_b1_low 0 {load}
Ckit_b1_a1 x_b1_a1 0 {load}
Ckit_b1_a2 x_b1_a2 0 {load}

.control
set num_threads=1
let half = supply/2
set half = "$&half"
set start = "$&start"
set rising = "$&rising"
set finish = "$&finish"

* Tighter tolerances keep the 50 % points within a ps while the rest of the window takes long steps.
option reltol=1e-4 trtol=1
tran 1p $finish 0 10n

* measure CLK to Z on each path
* A measure that finds no crossing leaves its vector alone, so the window stands as the delay.
let delay_clk_a = window
let delay_clk_b = window
meas tran delay_clk_a trig v(clk) val=$half rise=1 targ v(z_clk_a) val=$half rise=1 td=$start
meas tran delay_clk_b trig v(clk) val=$half rise=1 targ v(z_clk_b) val=$half rise=1 td=$start

* measure each input to Z
let delay_a1_a2 = window
let delay_a2_a1 = window
let delay_b1_low = window
let delay_b1_a1 = window
let delay_b1_a2 = window
meas tran delay_a1_a2 trig v(rise) val=$half rise=1 targ v(z_a1_a2) val=$half rise=1 td=$rising
meas tran delay_a2_a1 trig v(rise) val=$half rise=1 targ v(z_a2_a1) val=$half rise=1 td=$rising
meas tran delay_b1_low trig v(rise) val=$half rise=1 targ v(z_b1_low) val=$half rise=1 td=$rising
meas tran delay_b1_a1 trig v(rise) val=$half rise=1 targ v(z_b1_a1) val=$half rise=1 td=$rising
meas tran delay_b1_a2 trig v(rise) val=$half rise=1 targ v(z_b1_a2) val=$half rise=1 td=$rising

* measure each input to X of the kit cell
meas tran kit_a1_a2 trig v(rise) val=$half rise=1 targ v(x_a1_a2) val=$half rise=1 td=$rising
meas tran kit_a2_a1 trig v(rise) val=$half rise=1 targ v(x_a2_a1) val=$half rise=1 td=$rising
meas tran kit_b1_low trig v(rise) val=$half rise=1 targ v(x_b1_low) val=$half rise=1 td=$rising
meas tran kit_b1_a1 trig v(rise) val=$half rise=1 targ v(x_b1_a1) val=$half rise=1 td=$rising
meas tran kit_b1_a2 trig v(rise) val=$half rise=1 targ v(x_b1_a2) val=$half rise=1 td=$rising

* compare each input with the same input of the kit cell
let ratio = 0
let kit_slowest = 0
set worst = none
foreach arc a1_a2 a2_a1 b1_low b1_a1 b1_a2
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
  if kit > kit_slowest
    let kit_slowest = kit
  end
end

* compare the slowest CLK path with the slowest input of the kit cell
let clock = 0
set path = none
foreach arc clk_a clk_b
  let own = delay_$arc
  let own_ps = own*1e12
  echo "clock_ps_$arc = $&own_ps"
  if own >= window
    echo "arc $arc: Z never crosses, so the evaluate window stands as its delay"
  end
  if own > clock
    let clock = own
    set path = $arc
  end
end
let clock_ratio = clock/kit_slowest
if clock_ratio > ratio
  let ratio = clock_ratio
  set worst = $path
end
echo "slowest CLK path: $path"
echo "worst arc: $worst"
echo "delay_ratio = $&ratio"
.endc
.end
