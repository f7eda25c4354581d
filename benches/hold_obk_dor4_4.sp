obk_dor4_4 hold and glitch immunity

* timing
.param slew={slew_ps*1e-12} edge={glitch_edge_ps*1e-12} top={glitch_ns*1e-9} window={evaluate_ns*1e-9}
.param teval=3n tglitch={teval+slew+1n} tend={teval+window}
.param glitch_steps=10
.param height=0
.csparam supply=vdd stated=glitch_v start=teval finish=tend steps=glitch_steps

Vpwr vpwr 0 {vdd}
Xdut vpwr 0 vpwr 0 in in in in clk z obk_dor4_4
Cload z 0 {load_ff*1e-15}

* second copy with dyn forced, for the switching point of the output inverter
Xsweep vpwr 0 vpwr 0 0 0 0 0 vpwr zsweep obk_dor4_4
Vforce xsweep.dyn 0 0

* The inputs are low through precharge, as a footless cell requires, so the one evaluate phase starts from a precharged dyn.
Vclk clk 0 pwl(0 0 {teval} 0 {teval+slew} {vdd})

* glitch every input at once, since every input low is the only false state
Vin in 0 pwl(0 0 {tglitch} 0 {tglitch+edge} {height} {tglitch+edge+top} {height} {tglitch+2*edge+top} 0)

.control
set num_threads=1
let half = supply/2
set half = "$&half"
set supply = "$&supply"
set stated = "$&stated"
set start = "$&start"
set finish = "$&finish"
set steps = "$&steps"

* sweep the output inverter for its switching point
dc Vforce 0 $supply 5m
meas dc switching_point_v when v(zsweep)=v(xsweep.dyn)
set switching = "$&switching_point_v"
echo "switching point $switching V"
destroy all

* Tighter tolerances keep the glitch edges accurate while the quiet rest of the phase takes long steps.
option reltol=1e-4 trtol=1

* run one evaluate phase with every input low and no glitch
alterparam height = 0
reset
tran 10p $finish 0 10n
meas tran dyn_low min v(xdut.dyn) from=$start to=$finish
let margin = (dyn_low - $switching)*1000
echo "dyn_margin_mv = $&margin"
destroy all

* bisect the highest glitch that the state survives, after trying both ends of the range
* A step that fails on the stated height alone is counted, to show whether that rule ever decides.
let runs = steps + 2
set runs = "$&runs"
set decided = 0
set pass = 0
set fail = $supply
set step = 0
set done = 0
repeat $runs
  if $done = 0
    let trial = ($pass + $fail)/2
    if $step = 0
      let trial = 0
    end
    if $step = 1
      let trial = $supply
    end
    set trial = "$&trial"
    alterparam height = $trial
    reset
    tran 10p $finish 0 10n
    meas tran z_peak max v(z) from=$start to=$finish
    meas tran dyn_low min v(xdut.dyn) from=$start to=$finish
    set ok = 1
    set verdict = survives
    if z_peak >= $half | dyn_low <= $switching
      set ok = 0
      set verdict = fails
    else
      if z_peak >= $stated
        set ok = 0
        set verdict = "fails on glitch_v alone"
        let count = $decided + 1
        set decided = "$&count"
      end
    end
    echo "every input low, glitch $trial V: $verdict (Z peak $&z_peak V, dyn low $&dyn_low V)"
    if $ok = 1
      set pass = $trial
      if $step = 1
        set done = 1
        echo "every input low survives a glitch of the whole supply"
      end
    else
      set fail = $trial
      if $step = 0
        set done = 1
        echo "every input low fails with no glitch"
      end
    end
    destroy all
  end
  let next = $step + 1
  set step = "$&next"
end

* report the highest survived glitch against the stated height
let margin = ($pass - $stated)*1000
echo "survives $pass V and fails $fail V"
echo "peak_rule_steps = $decided"
echo "glitch_margin_mv = $&margin"
.endc
.end
