* bufpm: loop gain of spacp_buf driving the dump node inside spacp_cp
.param vctrl=0.55
.include ../cells/spacp_cp.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

vsupply vsupply 0 {vdd}
* bias input: the chip's 10 uA at 0.5 V, with 1 MOhm and 0.5 pF of output impedance to vss, fed
* from its own supply so that it stops when the macro opens the pin; vbias_pin reads the current
* into the macro
bbias vsupply ibias_source i = 10.5u*tanh(max(v(vsupply) - v(ibias_source), 0)/0.05)
rbias ibias_source 0 1meg
cbias ibias_source 0 0.5p
vbias_pin ibias_source ibias 0
Xbias ibias vddd 0 iref_p iref_n vcasp vcasn ibuf_p ibuf_n vdda 0 spacp_bias

* Both pump sides idle (up and dn low), so the dump node carries the idle cascode drains of both sides.
Vctrl vctrl 0 dc {vctrl} ac 1
Xcore 0 0 vctrl iref_p iref_n vcasp vcasn ibuf_p ibuf_n vddd vdda 0 spacp_cp

.options method=gear reltol=1e-4

* The buffer ties dump to its inverting inputs inside spacp_buf, so there is no wire to cut. We drive
* vctrl instead and take the loop gain from the closed-loop response T = v(xcore.dump)/v(vctrl) as T/(1-T).
* This is exact for a unity follower apart from the input pair's common-mode gain, which is far below
* the loop gain near crossover.
.control
ac dec 40 10k 10g
let tcl = v(xcore.dump)/v(vctrl)
let loop = tcl/(1 - tcl)
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac loop_deg_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + loop_deg_ugf
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz
* quit, or batch mode runs the analysis a second time
quit
.endc
.end
