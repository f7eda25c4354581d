obk_dmaj3_4 evaluate delays against sky130_fd_sc_hd__maj3_4

* timing
.param slew={slew_ps*1e-12} window={evaluate_ns*1e-9} load={load_ff*1e-15}
.param teval=1n tinput={teval+slew+1n} tend={teval+window}
.csparam supply=vdd start=teval rising=tinput finish=tend window=window

Vpwr vpwr 0 {vdd}
Vclk clk 0 pwl(0 0 {teval} 0 {teval+slew} {vdd})
Vrise rise 0 pwl(0 0 {tinput} 0 {tinput+slew} {vdd})

* CLK rising with each pair of inputs high since precharge
Xclk_ab vpwr 0 vpwr 0 vpwr vpwr 0 clk z_clk_ab obk_dmaj3_4
Xclk_ac vpwr 0 vpwr 0 vpwr 0 vpwr clk z_clk_ac obk_dmaj3_4
Xclk_bc vpwr 0 vpwr 0 0 vpwr vpwr clk z_clk_bc obk_dmaj3_4
Cclk_ab z_clk_ab 0 {load}
Cclk_ac z_clk_ac 0 {load}
Cclk_bc z_clk_bc 0 {load}

* each input rising while CLK is high, with one other input high
Xa_b vpwr 0 vpwr 0 rise vpwr 0 clk z_a_b obk_dmaj3_4
Xa_c vpwr 0 vpwr 0 rise 0 vpwr clk z_a_c obk_dmaj3_4
Xb_a vpwr 0 vpwr 0 vpwr rise 0 clk z_b_a obk_dmaj3_4
Xb_c vpwr 0 vpwr 0 0 rise vpwr clk z_b_c obk_dmaj3_4
Xc_a vpwr 0 vpwr 0 vpwr 0 rise clk z_c_a obk_dmaj3_4
Xc_b vpwr 0 vpwr 0 0 vpwr rise clk z_c_b obk_dmaj3_4
Ca_b z_a_b 0 {load}
Ca_c z_a_c 0 {load}
Cb_a z_b_a 0 {load}
Cb_c z_b_c 0 {load}
Cc_a z_c_a 0 {load}
Cc_b z_c_b 0 {load}

* the kit cell driven the same way
Xkit_a_b rise vpwr 0 0 0 vpwr vpwr x_a_b sky130_fd_sc_hd__maj3_4
Xkit_a_c rise 0 vpwr 0 0 vpwr vpwr x_a_c sky130_fd_sc_hd__maj3_4
Xkit_b_a vpwr rise 0 0 0 vpwr vpwr x_b_a sky130_fd_sc_hd__maj3_4
Xkit_b_c 0 rise vpwr 0 0 vpwr vpwr x_b_c sky130_fd_sc_hd__maj3_4
Xkit_c_a vpwr 0 rise 0 0 vpwr vpwr x_c_a sky130_fd_sc_hd__maj3_4
Xkit_c_b 0 vpwr rise 0 0 vpwr vpwr x_c_b sky130_fd_sc_hd__maj3_4
Ckit_a_b x_a_b 0 {load}
Ckit_a_c x_a_c 0 {load}
Ckit_b_a x_b_a 0 {load}
Ckit_b_c x_b_c 0 {load}
Ckit_c_a x_c_a 0 {load}
Ckit_c_b x_c_b 0 {load}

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
let delay_clk_ab = window
let delay_clk_ac = window
let delay_clk_bc = window
meas tran delay_clk_ab trig v(clk) val=$half rise=1 targ v(z_clk_ab) val=$half rise=1 td=$start
meas tran delay_clk_ac trig v(clk) val=$half rise=1 targ v(z_clk_ac) val=$half rise=1 td=$start
meas tran delay_clk_bc trig v(clk) val=$half rise=1 targ v(z_clk_bc) val=$half rise=1 td=$start

* measure each input to Z
let delay_a_b = window
let delay_a_c = window
let delay_b_a = window
let delay_b_c = window
let delay_c_a = window
let delay_c_b = window
meas tran delay_a_b trig v(rise) val=$half rise=1 targ v(z_a_b) val=$half rise=1 td=$rising
meas tran delay_a_c trig v(rise) val=$half rise=1 targ v(z_a_c) val=$half rise=1 td=$rising
meas tran delay_b_a trig v(rise) val=$half rise=1 targ v(z_b_a) val=$half rise=1 td=$rising
meas tran delay_b_c trig v(rise) val=$half rise=1 targ v(z_b_c) val=$half rise=1 td=$rising
meas tran delay_c_a trig v(rise) val=$half rise=1 targ v(z_c_a) val=$half rise=1 td=$rising
meas tran delay_c_b trig v(rise) val=$half rise=1 targ v(z_c_b) val=$half rise=1 td=$rising

* measure each input to X of the kit cell
meas tran kit_a_b trig v(rise) val=$half rise=1 targ v(x_a_b) val=$half rise=1 td=$rising
meas tran kit_a_c trig v(rise) val=$half rise=1 targ v(x_a_c) val=$half rise=1 td=$rising
meas tran kit_b_a trig v(rise) val=$half rise=1 targ v(x_b_a) val=$half rise=1 td=$rising
meas tran kit_b_c trig v(rise) val=$half rise=1 targ v(x_b_c) val=$half rise=1 td=$rising
meas tran kit_c_a trig v(rise) val=$half rise=1 targ v(x_c_a) val=$half rise=1 td=$rising
meas tran kit_c_b trig v(rise) val=$half rise=1 targ v(x_c_b) val=$half rise=1 td=$rising

* compare each input with the same input of the kit cell
let ratio = 0
let kit_slowest = 0
set worst = none
foreach arc a_b a_c b_a b_c c_a c_b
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
foreach arc clk_ab clk_ac clk_bc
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
