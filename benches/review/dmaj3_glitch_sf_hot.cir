obk_dmaj3_4 input glitch with the function false, sf_hot
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.include run/obk_dmaj3_4.spice
.temp 100

.param vdd=1.8 slew=50p edge=100p top=1n stated=0.70 height=stated held=0
.param tclk=1n tpre=3n tset=3.5n teval=5n tglitch=6n
.param high_a={held==1} high_b={held==2} high_c={held==3}
.csparam stated=stated vdd=vdd teval=teval

* cell and load
Vpwr vpwr 0 {vdd}
Xdut vpwr 0 vpwr 0 a b c clk z obk_dmaj3_4
Cload z 0 10f

* output inverter of a second copy, dyn forced, for the switching point
Xsweep vpwr 0 vpwr 0 0 0 0 vpwr zsweep obk_dmaj3_4
Vforce xsweep.dyn 0 0
Csweep zsweep 0 10f

* two evaluate phases, the first with B alone to pull foot, x1 and x2 low
* B then falls during precharge, which couples the floating x1, x2 and foot below ground.
Vclk clk 0 pwl(0 0 {tclk} 0 {tclk+slew} {vdd} {tpre} {vdd} {tpre+slew} 0 {teval} 0 {teval+slew} {vdd})

* held input stays high, every low input takes the glitch
Va a 0 pwl(0 0 {tset} 0 {tset+slew} {high_a*vdd}
+ {tglitch} {high_a*vdd} {tglitch+edge} {high_a*vdd+(1-high_a)*height}
+ {tglitch+edge+top} {high_a*vdd+(1-high_a)*height} {tglitch+2*edge+top} {high_a*vdd})
Vb b 0 pwl(0 0 0.2n 0 {0.2n+slew} {vdd} {tset} {vdd} {tset+slew} {high_b*vdd}
+ {tglitch} {high_b*vdd} {tglitch+edge} {high_b*vdd+(1-high_b)*height}
+ {tglitch+edge+top} {high_b*vdd+(1-high_b)*height} {tglitch+2*edge+top} {high_b*vdd})
Vc c 0 pwl(0 0 {tset} 0 {tset+slew} {high_c*vdd}
+ {tglitch} {high_c*vdd} {tglitch+edge} {high_c*vdd+(1-high_c)*height}
+ {tglitch+edge+top} {high_c*vdd+(1-high_c)*height} {tglitch+2*edge+top} {high_c*vdd})

.control
set num_threads=1
set tstep = 10p
set teval = "$&teval"
let t = teval + 7n
set tend = "$&t"
let t = teval + 7.1n
set tstop = "$&t"

* measure the switching point of the output inverter
dc Vforce 0 $&vdd 0.5m
meas dc vsw when v(zsweep)=v(xsweep.dyn)
set vsw = "$&vsw"
let half = vdd/2
set half = "$&half"
set guarantee = "$&stated"
echo "GLITCH switching point: Z = dyn at $vsw V"
destroy all

foreach held 0 1 2 3
  if $held = 0
    echo "GLITCH state: all inputs low, glitch on A, B and C"
  end
  if $held = 1
    echo "GLITCH state: A high, glitch on B and C"
  end
  if $held = 2
    echo "GLITCH state: B high, glitch on A and C"
  end
  if $held = 3
    echo "GLITCH state: C high, glitch on A and B"
  end

  * run the stated glitch
  alterparam held = $held
  alterparam height = $guarantee
  reset
  tran $tstep $tstop
  meas tran z_peak max v(z) from=$teval to=$tend
  meas tran dyn_min min v(xdut.dyn) from=$teval to=$tend
  meas tran z_end find v(z) at=$tend
  meas tran dyn_end find v(xdut.dyn) at=$tend
  echo "GLITCH   at $guarantee V: Z peak $&z_peak V, dyn min $&dyn_min V, Z end $&z_end V, dyn end $&dyn_end V"
  destroy all

  * bisect the highest glitch that keeps Z below the guarantee
  set pass = 0
  set fail = "$&vdd"
  repeat 12
    let mid = ($pass + $fail)/2
    alterparam height = $&mid
    reset
    tran $tstep $tstop
    let z_peak = 10
    meas tran z_peak max v(z) from=$teval to=$tend
    if z_peak < $guarantee
      set pass = "$&mid"
    else
      set fail = "$&mid"
    end
    destroy all
  end
  echo "GLITCH   highest glitch with Z peak below $guarantee V: $pass V (next step $fail V fails)"

  * bisect the highest glitch that leaves Z below half supply and dyn above the switching point
  set pass = 0
  set fail = "$&vdd"
  repeat 12
    let mid = ($pass + $fail)/2
    alterparam height = $&mid
    reset
    tran $tstep $tstop
    let z_peak = 10
    let dyn_min = -1
    meas tran z_peak max v(z) from=$teval to=$tend
    meas tran dyn_min min v(xdut.dyn) from=$teval to=$tend
    if z_peak < $half & dyn_min > $vsw
      set pass = "$&mid"
    else
      set fail = "$&mid"
    end
    destroy all
  end
  echo "GLITCH   highest glitch with Z below $half V and dyn above $vsw V: $pass V (next step $fail V fails)"
end
.endc
.end
