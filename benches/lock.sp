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
* reltol 1e-3 here halves the whole macro's run time against the configuration's 1e-4. It is far too
* coarse for the pump's charge near lock, so the part that lock_post judges runs each pulse tighter.
.options reltol=1e-3 klu
.tran 100p {tstop}

* values that the control block needs
.csparam supply={vdd}
.csparam digital={vddd}
.csparam period={1/fref}
.csparam tstop_run={tstop}

.control
save v(ref) v(fb) v(vctrl) v(ready) v(ibias) i(vdda) i(vddd) i(vbias_pin)
* full precision for the times that the deck writes to files
set numdgt=12

* coarse part
* The loop wakes and pulls in at reltol 1e-3, checked every 0.1 us from 1 us until lock_post sees it
* near lock, and at the latest until 4.3 us, which leaves the tight part room for its window before
* tstop. Each stop must be deleted before the resume, or ngspice stops again at the next point. A
* resume after a failed step starts the run again from zero, so the deck quits wherever the data
* end short of the stop.
let checks = 0
let check = 1u
stop when time > $&check
run
if time[length(time) - 1] < check
  quit
end
dowhile checks < 33
  wrdata lock_check.txt v(ref) v(fb) v(vctrl)
  set near = `python3 $ROOT/benches/lock_post.py --near lock_check.txt $&supply $&digital`
  if $near > 0
    break
  end
  let checks = checks + 1
  let check = 1u + checks*0.1u
  delete all
  stop when time > $&check
  resume
  if time[length(time) - 1] < check
    quit
  end
end

* tight part
* From the next ref edge on, the pulses run with trapezoidal steps at reltol 1e-4 and trtol 1, from
* 0.5 ns before to 1.9 ns after each ref edge (the source's edges fall at 1 ns + k*period), and the
* rest of each cycle as before. That holds the charge a cycle within 0.03 fC of a run at reltol 1e-6,
* where 1e-3 was up to 0.9 fC off. lock_post judges this part alone, so the run goes on until lock
* has been met and held within it, checked every 10 cycles.
let edge = 1n + period*ceil((time[length(time) - 1] + 0.5n - 1n)/period)
let tight_from = edge - 0.5n
print tight_from > lock_tight.txt
let cycles = 0
dowhile edge + 1.9n < tstop_run
  let open = edge - 0.5n
  let close = edge + 1.9n
  delete all
  stop when time > $&open
  resume
  if time[length(time) - 1] < open
    quit
  end
  delete all
  option reltol=1e-4 trtol=1 method=trap
  stop when time > $&close
  resume
  if time[length(time) - 1] < close
    quit
  end
  option reltol=1e-3 trtol=7 method=gear
  let edge = edge + period
  let cycles = cycles + 1
  if cycles = 10
    let cycles = 0
    wrdata lock_check.txt v(ref) v(fb) v(vctrl)
    set held = `python3 $ROOT/benches/lock_post.py --held lock_check.txt lock_tight.txt $&supply $&digital`
    if $held > 0
      break
    end
  end
end
* lock.txt, which the post reads, is written only here, after the loops: a run that dies inside
* them leaves no lock.txt for the post to judge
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
