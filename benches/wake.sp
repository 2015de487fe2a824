spacp wake: control node against the preset voltage 200 ns after power-down is released
.include ../cells/spacp.spice

.param fref=156.25e6
.param tpd=10n
.param vstart=0
.param traise=10u
.param tfall2=10u
.param tstop=310n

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

* reference, and fb lagging by 2 ns so that only the up side steers after release
vrefin refin 0 pulse(0 {vddd} 1n 50p 50p {0.5/fref - 50p} {1/fref})
xrefdrive ref refin vdrive 0 sg13g2_buf_2
vfbin fbin 0 pulse(0 {vddd} 3n 50p 50p {0.5/fref - 50p} {1/fref})
xfbdrive fb fbin vdrive 0 sg13g2_buf_2
vpdin pdin 0 pwl(0 {vddd} {tpd} {vddd} {tpd + 50p} 0 {traise} 0 {traise + 50p} {vddd} {tfall2} {vddd} {tfall2 + 50p} 0)
xpddrive pd pdin vdrive 0 sg13g2_buf_2

xdut ref fb pd ibias vctrl ready vdda vddd 0 spacp
cvco vctrl 0 200f
cready ready 0 5f

.ic v(vctrl)={vstart} v(xdut.xcore.vc1)={vstart}
* reltol 1e-3 here halves the whole macro's run time against the configuration's 1e-4
.options reltol=1e-3 klu
.tran 100p {tstop}

.control
save v(vctrl) v(ready)

* filter nodes from vss, then from vdda
alterparam vstart = 0
reset
run
wrdata wake_from_vss.txt v(vctrl) v(ready)
meas tran early find v(vctrl) at=210n
meas tran settled find v(vctrl) at=305n
let error_mv = abs(early - settled)*1e3
print error_mv
let preset_ratio = settled/@vdda[dc]
print preset_ratio

* filter nodes from vdda, run on past release to read Icp's settling. xcpy in the bias block copies the
* up current device at 1:2.5 on the same mirror gate and cascode bias, so its current at release against
* its current 200 ns later is the up side's error. The down mirror's gate is read in mV.
let top = @vdda[dc]
alterparam vstart = $&top
alterparam tstop = 520n
reset
save v(vctrl) v(ready) v(xdut.xcore.iref_n) @n.xdut.xcore.xbias.xcpy.nsg13_lv_pmos[ids]
run
wrdata wake_from_vdda.txt v(vctrl) v(ready)
meas tran early find v(vctrl) at=210n
meas tran settled find v(vctrl) at=305n
let error_mv = abs(early - settled)*1e3
print error_mv
meas tran icopy_release find @n.xdut.xcore.xbias.xcpy.nsg13_lv_pmos[ids] when v(ready)=0.5 rise=1
meas tran icopy_final find @n.xdut.xcore.xbias.xcpy.nsg13_lv_pmos[ids] at=515n
meas tran irefn_release find v(xdut.xcore.iref_n) when v(ready)=0.5 rise=1
meas tran irefn_final find v(xdut.xcore.iref_n) at=515n
let icp_up_error_pct = 100*(icopy_release - icopy_final)/icopy_final
let iref_n_error_mv = 1e3*(irefn_release - irefn_final)
print icp_up_error_pct iref_n_error_mv

* power-down raised while only the up side steers, then a second wake
alterparam vstart = 0.55
alterparam tstop = 740n
alterparam traise = 328.4n
alterparam tfall2 = 440n
reset
save v(vctrl) v(ready)
run
meas tran release when v(ready)=0.5 rise=1
let release_ns = release*1e9
print release_ns
meas tran early find v(vctrl) at=640n
meas tran settled find v(vctrl) at=735n
let error_mv = abs(early - settled)*1e3
print error_mv
* quit, or batch mode runs the analysis a second time
quit
.endc
.end
