spacp lock: the whole macro wakes from power-down and locks a bench VCO and divider
.include ../cells/spacp.spice

.param fref=156.25e6
.param kvco=500e6
.param ratio=0.458
.param vlock={ratio*vdd + 25e6/kvco}
.param tpd=10n
.param tstop=5.5u
.param tlast={tstop - 100/fref}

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
.meas tran ivdda avg i(vdda) from={tlast} to={tstop}
.meas tran ivddd avg i(vddd) from={tlast} to={tstop}
* the bias input's current is steady, so its power is the product of the two means
.meas tran vbias_mean avg v(ibias) from={tlast} to={tstop}
.meas tran ibias_mean avg i(vbias_pin) from={tlast} to={tstop}
.meas tran power_mw param='(-ivdda*vdd - ivddd*vddd + vbias_mean*ibias_mean)*1e3'
.meas tran ready_at find time when v(ready)={vddd/2} rise=1

.control
save v(ref) v(fb) v(vctrl) v(ready) v(ibias) i(vdda) i(vddd) i(vbias_pin)
run
wrdata lock.txt v(ref) v(fb) v(vctrl)
* quit, or batch mode runs the analysis a second time
quit
.endc
.end
