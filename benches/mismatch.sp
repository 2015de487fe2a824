* spacp up/down current mismatch, both sides steered into vctrl, vctrl 0.4 to 0.7 V

.include ../cells/spacp_cp.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vsupply vsupply 0 {vdd}

* bias input: the chip's 10 uA at 0.5 V, with 1 MOhm and 0.5 pF of output impedance to vss, fed
* from its own supply so that it stops when the macro opens the pin; vbias_pin reads the current
* into the macro
bbias vsupply ibias_source i = 10.5u*tanh(max(v(vsupply) - v(ibias_source), 0)/0.05)
rbias ibias_source 0 1meg
cbias ibias_source 0 0.5p
vbias_pin ibias_source ibias 0

* enables and steering, from vddd
vbias_en bias_en 0 {vddd}
vbias_kick bias_kick 0 0
vbuf_en buf_en 0 {vddd}
vup up 0 {vdd}
vdn dn 0 0

* forced control node
vforce vctrl 0 0.55

xbias ibias bias_en bias_kick iref_p iref_n vcasp vcasn ibuf_p ibuf_n vdda vss spacp_bias
xcp up dn vctrl iref_p iref_n vcasp vcasn ibuf_p ibuf_n buf_en vdda vss spacp_cp

.control
* Each side alone gives the mean current. The difference is taken with both sides steered
* into vctrl, as in the reset overlap, so that neither side's idle current is left on dump.
dc vforce 0.4 0.7 0.025
let iup = i(vforce)
let vhigh = v(vdda)[0]
* a set variable outlives the plot of the run that made it
set high = $&vhigh
alter vup dc=0
alter vdn dc=$high
dc vforce 0.4 0.7 0.025
let idn = -i(vforce)
alter vup dc=$high
dc vforce 0.4 0.7 0.025
let difference = i(vforce)
let mismatch = 100 * difference / ((dc1.iup + dc2.idn) / 2)
let high = vecmax(mismatch)
let low = vecmin(mismatch)
if abs(high) >= abs(low)
  echo "mismatch_pct = $&high"
else
  echo "mismatch_pct = $&low"
end
* quit, or batch mode runs the analysis a second time
quit
.endc

.end
