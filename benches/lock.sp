spacp lock: the whole macro wakes from power-down and locks a bench VCO and divider
.include ../cells/spacp.spice

.param fref=156.25e6
.param kvco=500e6
.param ratio=0.458
.param vlock={ratio*vdd + 25e6/kvco}
.param tpd=10n
.param tstop=5.5u

* supplies, with the bench drivers and the bias source on their own
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrive vdrive 0 {vddd}
vsupply vsupply 0 {vdd}

* bias input: the chip's 10 uA at 0.5 V, with 1 MOhm and 0.5 pF of output impedance to vss, fed
* from its own supply so that it stops when the macro opens the pin; vbias_pin reads the current
* into the macro
bbias vsupply ibias_source i = 10.5u*tanh(max(v(vsupply) - v(ibias_source), 0)/0.05)
rbias ibias_source 0 1meg
cbias ibias_source 0 0.5p
vbias_pin ibias_source ibias 0

* reference and power-down through kit buffers, 50 ps edges
vrefin refin 0 pulse(0 {vddd} 1n 50p 50p {0.5/fref - 50p} {1/fref})
xrefdrive ref refin vdrive 0 sg13g2_buf_2
vpdin pdin 0 pwl(0 {vddd} {tpd} {vddd} {tpd + 50p} 0)
xpddrive pd pdin vdrive 0 sg13g2_buf_2

* bench VCO and divide-by-64, held as the divided clock's phase deviation in cycles. Both run freely
* from t = 0, so fb meets the detector at release with whatever phase the wake left.
bphase 0 phase i = kvco*(v(vctrl) - vlock)/64
cphase phase 0 1
rphase phase 0 1e12
bfbin fbin 0 v = {vddd}*(0.5 + 0.5*tanh(45*sin(2*pi*(fref*time + v(phase) - fref*1n))))
xfbdrive fb fbin vdrive 0 sg13g2_buf_2

xdut ref fb pd ibias vctrl ready vdda vddd 0 spacp
cvco vctrl 0 200f
cready ready 0 5f

.ic v(phase)=0
* reltol 1e-3 here halves the whole macro's run time against the configuration's 1e-4
.options reltol=1e-3 klu
.tran 100p {tstop}

* values that the control block needs
.csparam supply={vdd}
.csparam digital={vddd}
.csparam period={1/fref}
.csparam tstop_run={tstop}

.control
save v(ref) v(fb) v(vctrl) v(ready) v(ibias) i(vdda) i(vddd) i(vbias_pin)

* The run stops once lock_post sees lock held, checked every 0.2 us from 2 us, because the
* corners lock at different times and tstop only caps the slowest. Deck .meas lines would not
* run in a stopped analysis, so the measures follow the loop.
let check = 2u
stop when time > $&check
run
dowhile check < tstop_run
  wrdata lock_check.txt v(ref) v(fb) v(vctrl)
  set held = `python3 $ROOT/benches/lock_post.py --held lock_check.txt $&supply $&digital`
  if $held > 0
    break
  end
  let check = check + 0.2u
  delete all
  if check < tstop_run
    stop when time > $&check
  end
  resume
end
* lock.txt, which the post reads, is written only here, after the loop: a run that dies
* inside the loop leaves no lock.txt for the post to judge
wrdata lock.txt v(ref) v(fb) v(vctrl)

* power over the last 100 cycles
let tend = time[length(time) - 1]
let tlast = tend - 100*period
let half = digital/2
meas tran ivdda avg i(vdda) from=$&tlast to=$&tend
meas tran ivddd avg i(vddd) from=$&tlast to=$&tend
* the bias input's current is steady, so its power is the product of the two means
meas tran vbias_mean avg v(ibias) from=$&tlast to=$&tend
meas tran ibias_mean avg i(vbias_pin) from=$&tlast to=$&tend
let power_mw = (-ivdda*supply - ivddd*digital + vbias_mean*ibias_mean)*1e3
print power_mw
meas tran ready_at when v(ready)=$&half rise=1
let run_us = tend*1e6
print run_us
* quit, or batch mode runs the analysis a second time
quit
.endc
.end
