spacp range: detector pulse widths against phase error, fb lagging and leading ref by 1, 3 and 5 ns
.include ../cells/spacp_core.spice

.param fref=156.25e6
.param first=3n
.param lag=1n
.param vstart=0.55

* supplies, with the bench drivers and the bias source on their own
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrive vdrive 0 {vddd}
vsupply vsupply 0 {vdd}

* bias input: the chip's 10 uA at 0.5 V, with 1 MOhm and 0.5 pF of output impedance to vss
bbias vsupply ibias i = 10.5u*tanh(max(v(vsupply) - v(ibias), 0)/0.05)
rbias ibias 0 1meg
cbias ibias 0 0.5p

* inputs through kit buffers
* Both clocks start from low, the leading one first, so that the detector takes the
* intended side of its range. A steady lag of 5 ns and a lead of 1.4 ns look alike.
vrefin refin 0 pulse(0 {vddd} {first + max(-lag, 0)} 50p 50p {0.5/fref - 50p} {1/fref})
xrefdrive ref refin vdrive 0 sg13g2_buf_2
vfbin fbin 0 pulse(0 {vddd} {first + max(lag, 0)} 50p 50p {0.5/fref - 50p} {1/fref})
xfbdrive fb fbin vdrive 0 sg13g2_buf_2

* released from power-down at 1 ns, while both inputs are low
venin enin 0 pwl(0 0 1n 0 1.05n {vddd})
xendrive pfd_en enin vdrive 0 sg13g2_buf_2

* detector into the pump, bias, buffer and filter as at lock
xcore ref fb pfd_en vddd 0 vddd 0 ibias vctrl vctrl vdda vddd 0 spacp_core
cvco vctrl 0 200f

.ic v(vctrl)={vstart} v(xcore.vc1)={vstart}
.tran 10p 36n

.control
save v(ref) v(fb) v(xcore.up) v(xcore.dn)
set worst = 0
set failed = 0

* cycles 3 and 4 after the first edge, each window opening 200 ps before its leading edge
foreach size 1 3 5
  foreach sign 1 -1
    let value = $sign*$size*1e-9
    alterparam lag = $&value
    reset
    run
    if $sign > 0
      set name = lag$size
    else
      set name = lead$size
    end
    let half = @vdda[dc]/2
    let halfd = @vddd[dc]/2

    * A failed measure keeps the value set here, and 1 s is caught below.
    let up3 = 1
    let dn3 = 1
    let phase3 = 1
    let up4 = 1
    let dn4 = 1
    let phase4 = 1
    meas tran up3 trig v(xcore.up) val=$&half td=22n rise=1 targ v(xcore.up) val=$&half td=22n fall=1
    meas tran dn3 trig v(xcore.dn) val=$&half td=22n rise=1 targ v(xcore.dn) val=$&half td=22n fall=1
    meas tran phase3 trig v(ref) val=$&halfd td=22n rise=1 targ v(fb) val=$&halfd td=22n rise=1
    meas tran up4 trig v(xcore.up) val=$&half td=28.4n rise=1 targ v(xcore.up) val=$&half td=28.4n fall=1
    meas tran dn4 trig v(xcore.dn) val=$&half td=28.4n rise=1 targ v(xcore.dn) val=$&half td=28.4n fall=1
    meas tran phase4 trig v(ref) val=$&halfd td=28.4n rise=1 targ v(fb) val=$&halfd td=28.4n rise=1
    if up3 >= 1 | dn3 >= 1 | abs(phase3) >= 1 | up4 >= 1 | dn4 >= 1 | abs(phase4) >= 1
      set failed = 1
      echo range: a measure failed at $name
    end

    * A pulse still high when its window opens reads as a negative width, which is
    * charged twice over.
    let error3 = abs(up3 - dn3 - phase3) + abs(up3) - up3 + abs(dn3) - dn3
    let error4 = abs(up4 - dn4 - phase4) + abs(up4) - up4 + abs(dn4) - dn4
    let error_ps = 1e12*error3
    if error4 > error3
      let error_ps = 1e12*error4
    end
    let up_ps = 1e12*up4
    let dn_ps = 1e12*dn4
    let net_ps = 1e12*(up4 - dn4)
    let phase_ps = 1e12*phase4
    echo {$name}_up_ps = $&up_ps
    echo {$name}_dn_ps = $&dn_ps
    echo {$name}_net_ps = $&net_ps
    echo {$name}_phase_ps = $&phase_ps
    echo {$name}_error_ps = $&error_ps
    if error_ps > $worst
      set worst = $&error_ps
    end

    * edges into the pump and the overlap, from the 1 ns lag
    if $sign > 0 & $size = 1
      let low = 0.2*half
      let high = 1.8*half
      let up_rise = 1
      let up_fall = 1
      let dn_rise = 1
      let dn_fall = 1
      meas tran up_rise trig v(xcore.up) val=$&low td=28.4n rise=1 targ v(xcore.up) val=$&high td=28.4n rise=1
      meas tran up_fall trig v(xcore.up) val=$&high td=28.4n fall=1 targ v(xcore.up) val=$&low td=28.4n fall=1
      meas tran dn_rise trig v(xcore.dn) val=$&low td=28.4n rise=1 targ v(xcore.dn) val=$&high td=28.4n rise=1
      meas tran dn_fall trig v(xcore.dn) val=$&high td=28.4n fall=1 targ v(xcore.dn) val=$&low td=28.4n fall=1
      let up_rise_ps = 1e12*up_rise
      let up_fall_ps = 1e12*up_fall
      let dn_rise_ps = 1e12*dn_rise
      let dn_fall_ps = 1e12*dn_fall
      echo up_rise_ps = $&up_rise_ps
      echo up_fall_ps = $&up_fall_ps
      echo dn_rise_ps = $&dn_rise_ps
      echo dn_fall_ps = $&dn_fall_ps
      echo overlap_ps = $&dn_ps
    end
  end
end

* no figure at all when a measure failed, so that the row cannot pass
if $failed = 0
  echo width_error_ps = $worst
end
quit
.endc
.end
