spacp pdown: supply and bias-input current of the whole macro in power-down, reference running
.include ../cells/spacp.spice

.param fref=156.25e6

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

* reference running, fb and pd held through kit buffers
vrefin refin 0 pulse(0 {vddd} 1n 50p 50p {0.5/fref - 50p} {1/fref})
xrefdrive ref refin vdrive 0 sg13g2_buf_2
xfbdrive fb 0 vdrive 0 sg13g2_buf_2
xpddrive pd vdrive vdrive 0 sg13g2_buf_2

xdut ref fb pd ibias vctrl ready vdda vddd 0 spacp
cvco vctrl 0 200f
cready ready 0 5f

.options reltol=1e-3 klu
.tran 200p 1u
.meas tran ia avg i(vdda) from=0.5u to=1u
.meas tran id avg i(vddd) from=0.5u to=1u
.meas tran ib avg i(vbias_pin) from=0.5u to=1u
.meas tran current_ua param='(ib - ia - id)*1e6'
.meas tran vdda_ua param='-ia*1e6'
.meas tran vddd_ua param='-id*1e6'
.meas tran bias_pin_ua param='ib*1e6'
.control
save i(vdda) i(vddd) i(vbias_pin)
run
* quit, or batch mode runs the analysis a second time
quit
.endc
.end
