obk_dmaj3_4 B falling after CLK rises, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include run/obk_dmaj3_4.spice
.temp 25

.param vdd=1.8 slew=50p tclk=1n late_fall=150p fall=late_fall
.csparam late_fall=late_fall tclk=tclk

* cell and load
Vpwr vpwr 0 {vdd}
Xdut vpwr 0 vpwr 0 a b c clk z obk_dmaj3_4
Cload z 0 10f

* A high, C low, B high before CLK rises and falling fall later
* Both edges take slew, so fall is also the delay between their 50 % points.
Vclk clk 0 pwl(0 0 {tclk} 0 {tclk+slew} {vdd})
Va a 0 {vdd}
Vb b 0 pwl(0 0 0.5n 0 {0.5n+slew} {vdd} {tclk+fall} {vdd} {tclk+fall+slew} 0)
Vc c 0 0

.control
set num_threads=1
set tstep = 1p
let t = tclk + 20n
set tend = "$&t"
let t = tclk + 20.1n
set tstop = "$&t"
let t = late_fall*1e12
set late_ps = "$&t"

* run the late fall over 20 ns of evaluate
tran $tstep $tstop
meas tran supply find v(vpwr) at=$tend
meas tran z_end find v(z) at=$tend
meas tran dyn_end find v(xdut.dyn) at=$tend
meas tran dyn_min min v(xdut.dyn)
echo "B_FALL fall $late_ps ps, 20 ns: Z end $&z_end V, dyn end $&dyn_end V, dyn min $&dyn_min V"
let half = supply/2
set half = "$&half"
destroy all

* repeat it over 1000 ns
let t = tclk + 1000n
set tlong = "$&t"
tran 100p 1002n
meas tran z_end find v(z) at=$tlong
meas tran dyn_end find v(xdut.dyn) at=$tlong
echo "B_FALL fall $late_ps ps, 1000 ns: Z end $&z_end V, dyn end $&dyn_end V"
destroy all

* bisect the latest fall that leaves Z low at the end
set early = 0
set late = "$&late_fall"
repeat 12
  let mid = ($early + $late)/2
  alterparam fall = $&mid
  reset
  tran $tstep $tstop
  let z_end = -1
  meas tran z_end find v(z) at=$tend
  if z_end < 0
    echo "B_FALL error: no Z at $tend"
  end
  if z_end < $half
    set early = "$&mid"
  else
    set late = "$&mid"
  end
  let mid_ps = mid*1e12
  echo "B_FALL   step: fall $&mid_ps ps, Z end $&z_end V"
  destroy all
end

* report the run at that bound
alterparam fall = $early
reset
tran $tstep $tstop
meas tran z_end find v(z) at=$tend
meas tran dyn_end find v(xdut.dyn) at=$tend
meas tran dyn_min min v(xdut.dyn)
meas tran z_peak max v(z)
let early_ps = $early*1e12
let late_ps = $late*1e12
echo "B_FALL latest fall leaving Z low at the end: $&early_ps ps (next step $&late_ps ps fails)"
echo "B_FALL   at $&early_ps ps: dyn min $&dyn_min V, Z peak $&z_peak V, dyn end $&dyn_end V, Z end $&z_end V"
destroy all

* bisect the latest fall that keeps Z below half supply throughout
set early = 0
set late = "$&late_fall"
repeat 12
  let mid = ($early + $late)/2
  alterparam fall = $&mid
  reset
  tran $tstep $tstop
  let z_peak = 10
  meas tran z_peak max v(z)
  if z_peak < $half
    set early = "$&mid"
  else
    set late = "$&mid"
  end
  let mid_ps = mid*1e12
  echo "B_FALL   step: fall $&mid_ps ps, Z peak $&z_peak V"
  destroy all
end
let early_ps = $early*1e12
echo "B_FALL latest fall keeping Z below $half V throughout: $&early_ps ps"
.endc
.end
