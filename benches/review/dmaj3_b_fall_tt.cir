obk_dmaj3_4 B falling after CLK rises, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include run/obk_dmaj3_4.spice
.temp 25

.param vdd=1.8 slew=50p tclk=1n fall=150p

* cell and load
Vpwr vpwr 0 {vdd}
Xdut vpwr 0 vpwr 0 a b c clk z obk_dmaj3_4
Cload z 0 10f

* A high, C low, B up before CLK and down at fall after CLK
Vclk clk 0 pwl(0 0 {tclk} 0 {tclk+slew} {vdd})
Va a 0 {vdd}
Vb b 0 pwl(0 0 0.5n 0 {0.5n+slew} {vdd} {tclk+fall} {vdd} {tclk+fall+slew} 0)
Vc c 0 0

.control
set num_threads=1
set tend = 21n

* run the case as filed
tran 2p $tend
meas tran supply find v(vpwr) at=$tend
meas tran z_end find v(z) at=$tend
meas tran dyn_end find v(xdut.dyn) at=$tend
meas tran dyn_min min v(xdut.dyn)
meas tran z_peak max v(z)
echo "B_FALL case: fall 150 ps after CLK, 20 ns of evaluate: Z end $&z_end V, dyn end $&dyn_end V, dyn min $&dyn_min V"
let half = supply/2
set half = "$&half"
destroy all

* extend the filed case over the whole phase
tran 100p 1001n
meas tran z_end find v(z) at=1001n
meas tran dyn_end find v(xdut.dyn) at=1001n
echo "B_FALL case: fall 150 ps after CLK, 1000 ns of evaluate: Z end $&z_end V, dyn end $&dyn_end V"
destroy all

* bisect the latest fall that leaves Z low
set early = 0
set late = 150e-12
repeat 12
  let mid = ($early + $late)/2
  alterparam fall = $&mid
  reset
  tran 2p $tend
  meas tran z_end find v(z) at=$tend
  if z_end < $half
    set early = "$&mid"
  else
    set late = "$&mid"
  end
  let mid_ps = mid*1e12
  echo "B_FALL step: fall $&mid_ps ps, Z end $&z_end V"
  destroy all
end

* report the bound
alterparam fall = $early
reset
tran 2p $tend
meas tran z_end find v(z) at=$tend
meas tran dyn_end find v(xdut.dyn) at=$tend
meas tran dyn_min min v(xdut.dyn)
meas tran z_peak max v(z)
let early_ps = $early*1e12
let late_ps = $late*1e12
echo "B_FALL bound: latest fall leaving Z low $&early_ps ps (first failing $&late_ps ps)"
echo "B_FALL bound: at $&early_ps ps, dyn min $&dyn_min V, Z peak $&z_peak V, dyn end $&dyn_end V, Z end $&z_end V"
.endc
.end
