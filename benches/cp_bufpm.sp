* cp_bufpm: loop gain of the dump buffer in the drawn core spacp_cp, on its own configuration
.param vctrl=0.55
.include ../cells/spacp_cp.spice
* The core's own configuration lists spacp_cp alone, so the bias block comes in as a schematic from here.
.include ../cells/spacp_bias.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias input: the chip's 10 uA with 1 MOhm and 0.5 pF of output impedance, from its own supply
vsupply vsupply 0 {vdd}
bbias vsupply ibias_source i = 10.5u*tanh(max(v(vsupply) - v(ibias_source), 0)/0.05)
rbias ibias_source 0 1meg
cbias ibias_source 0 0.5p
vbias_pin ibias_source ibias 0
Xbias ibias vddd 0 iref_p iref_n vcasp vcasn ibuf_p ibuf_n vdda 0 spacp_bias

* Both pump sides idle, so dump carries the idle cascode drains of both sides.
Vctrl vctrl 0 dc {vctrl} ac 1
Xcore 0 0 vctrl iref_p iref_n vcasp vcasn ibuf_p ibuf_n vddd vdda 0 spacp_cp

.options method=gear reltol=1e-4

* Loop gain from the closed-loop response T = v(xcore.dump)/v(vctrl) as T/(1-T), as in bufpm.
* dump is labelled nowhere in the layout, so it is probed as the extracted net xcore.dump.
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
quit
.endc
.end
