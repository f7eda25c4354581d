obk_dmaj3_4 interface rule: a data input falling on either side of CLK falling after Z has risen

* timing: CLK rises at 1 ns and falls at 4 ns; A and B high, so that Z rises, and B falls 200 ps before or after CLK falls
.param slew={slew_ps*1e-12} load={load_ff*1e-15}
.param trise=1n tfall=4n early={tfall-200p} late={tfall+200p} tend=8n
.csparam supply=vdd fall=tfall finish=tend

Vpwr vpwr 0 {vdd}
Vclk clk 0 pwl(0 0 {trise-slew/2} 0 {trise+slew/2} {vdd} {tfall-slew/2} {vdd} {tfall+slew/2} 0)
Vearly early 0 pwl(0 {vdd} {early-slew/2} {vdd} {early+slew/2} 0)
Vlate late 0 pwl(0 {vdd} {late-slew/2} {vdd} {late+slew/2} 0)

* the reference keeps B high, the others let it fall early and late
Xkept vpwr 0 vpwr 0 vpwr vpwr 0 clk z_kept obk_dmaj3_4
Xearly vpwr 0 vpwr 0 vpwr early 0 clk z_early obk_dmaj3_4
Xlate vpwr 0 vpwr 0 vpwr late 0 clk z_late obk_dmaj3_4
Ckept z_kept 0 {load}
Cearly z_early 0 {load}
Clate z_late 0 {load}

.control
set num_threads=1
option reltol=1e-4
let half = supply/2
let high = 0.9*supply
set half = "$&half"
set fall = "$&fall"
set finish = "$&finish"
tran 1p $finish 0 50p

* Z must stay high until CLK falls; its fall is compared with the reference's
let start = fall - 2.5e-9
meas tran low_early min v(z_early) from=$&start to=$fall
meas tran low_late min v(z_late) from=$&start to=$fall
meas tran t_kept when v(z_kept)=$half fall=1 from=$fall
meas tran t_early when v(z_early)=$half fall=1 from=$fall
meas tran t_late when v(z_late)=$half fall=1 from=$fall
let shift_early = abs(t_early - t_kept)*1e12
let shift_late = abs(t_late - t_kept)*1e12
let misses = 0
if low_early < high
  let misses = misses + 1
end
if low_late < high
  let misses = misses + 1
end
let fall_shift_ps = shift_early
if shift_late > shift_early
  let fall_shift_ps = shift_late
end
echo "lowest Z before CLK falls: $&low_early V early, $&low_late V late"
echo "shift of Z's fall against the reference: $&shift_early ps early, $&shift_late ps late"
echo "interface_misses = $&misses"
echo "fall_shift_ps = $&fall_shift_ps"
.endc
.end
