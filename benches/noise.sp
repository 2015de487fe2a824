spacp noise: the pump's output current noise with both sides steered into vctrl, and the filter resistor's
.include ../cells/spacp_cp.spice

.param vforced=0.55

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vsupply vsupply 0 {vdd}

* bias input: the chip's 10 uA at 0.5 V, with 1 MOhm and 0.5 pF of output impedance to vss, fed
* from its own supply so that it stops when the macro opens the pin
bbias vsupply ibias_source i = 10.5u*tanh(max(v(vsupply) - v(ibias_source), 0)/0.05)
rbias ibias_source 0 1meg
cbias ibias_source 0 0.5p
vbias_pin ibias_source ibias 0

* enables, and both sides steered into vctrl as in the reset overlap
vbias_en bias_en 0 {vddd}
vbias_kick bias_kick 0 0
vbuf_en buf_en 0 {vddd}
vup up 0 {vdd}
vdn dn 0 {vdd}

xbias ibias bias_en bias_kick iref_p iref_n vcasp vcasn ibuf_p ibuf_n vdda vss spacp_bias
xcp up dn vctrl iref_p iref_n vcasp vcasn ibuf_p ibuf_n buf_en vdda vss spacp_cp

* vctrl held by a source, whose current is the pump's output noise; hsense turns it into volts (1 V/A)
vforce vctrl 0 dc {vforced} ac 0
hsense pump_noise 0 vforce 1

* the filter resistor alone, across a source, to show that the kit's rppd is noisy in .noise
xr rtop 0 vss rppd w=2u l=61.6u
vrtop rtop_drive 0 dc 0 ac 0
vrsense rtop_drive rtop 0
hrsense r_noise 0 vrsense 1

.control
* KLU breaks .noise, so the old sparse solver runs this deck
option sparse
op
let r_ohm = v(rtop_drive)
noise v(pump_noise) vforce dec 10 1k 100meg
setplot noise1
* points fall on whole decades, 10 a decade from 1 kHz; each is checked against its frequency
let at_1khz = 0
let at_100khz = 20
let at_1mhz = 30
let at_10mhz = 40
if abs(frequency[at_1mhz] - 1e6) > 1
  echo noise: the 1 MHz point is at $&frequency[at_1mhz] Hz
  quit 1
end
let pump_noise_pa_1khz = onoise_spectrum[at_1khz]*1e12
let pump_noise_pa_100khz = onoise_spectrum[at_100khz]*1e12
let pump_noise_pa_1mhz = onoise_spectrum[at_1mhz]*1e12
let pump_noise_pa_10mhz = onoise_spectrum[at_10mhz]*1e12
print pump_noise_pa_1khz pump_noise_pa_100khz pump_noise_pa_1mhz pump_noise_pa_10mhz
noise v(r_noise) vrtop dec 10 1e5 1e7
* the first analysis left noise1 (spectra) and noise2 (totals)
setplot noise3
if abs(frequency[10] - 1e6) > 1
  echo noise: the resistor's 1 MHz point is at $&frequency[10] Hz
  quit 1
end
let resistor_noise_pa_1mhz = onoise_spectrum[10]*1e12
print resistor_noise_pa_1mhz
quit
.endc
.end
