spacp datasheet
===============

spacp is the phase detector, charge pump and loop filter of the clock-multiplying PLL in a 156.25 MHz
optical-link chip. It compares the reference with the divided VCO clock and drives the VCO's control
voltage. The loop multiplies by 64 to 10 GHz with a VCO gain of 500 MHz/V. The pump steers 100 uA at the
gates of two cascodes on each side, so its switches never touch the output, and a unity-gain buffer holds
the idle branch at vctrl, so no charge is shared when the current is steered. The ripple on vctrl at lock,
which sets the reference spur, is the macro's main figure. The macro is built on IHP SG13G2 with the
1.2 V MOS devices only, and it wakes from power-down on its own sequence.

Using the macro
---------------

The chip feeds ref with the 156.25 MHz reference and fb with the VCO divided by 64, both as CMOS clocks
on vddd, and connects vctrl to the VCO's control input (200 fF of load is assumed). A 10 uA bias current
goes into ibias from a source that can stand 0.5 V at the pin. While pd is high the macro draws almost
nothing, the detector is cleared and the pin ibias is opened. pd must be high while vdda and vddd come
up, because the sequencer has no power-on reset and only pd clears it. A sequencer that powers up with pd
low can fail to release the loop, or release it with the buffer off. When pd falls, the sequencer brings
up the bias, the buffer and the filter presets in turn and releases the loop 48 reference cycles later,
and ready rises. The chip's lock detector should start after ready.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Supply
     - Function
   * - ref
     - in
     - vddd
     - reference clock, 156.25 MHz, CMOS levels
   * - fb
     - in
     - vddd
     - divided VCO clock, CMOS levels
   * - pd
     - in
     - vddd
     - power-down, active high, asynchronous, held high while the supplies come up
   * - ibias
     - in
     - vdda
     - 10 uA bias current into the macro, opened inside the macro during power-down
   * - vctrl
     - out
     - vdda
     - control voltage, the C2 node of the filter
   * - ready
     - out
     - vddd
     - high once the loop is released
   * - vdda
     - supply
     -
     - detector core, pump, buffer, bias and preset
   * - vddd
     - supply
     -
     - input gates and sequencer
   * - vss
     - ground
     -
     - one common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - vdda, vddd (each on its own)
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - bias current into ibias
     -
     - 10 uA
     -
   * - control voltage at lock
     - 0.4 V
     -
     - 0.7 V
   * - load on vctrl
     -
     - 200 fF
     -

Loop
----

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - division ratio, output frequency
     - 64, 10 GHz
   * - VCO gain (the chip's VCO)
     - 500 MHz/V
   * - pump current Icp, each way
     - 100 uA
   * - filter: R, C1 (with R, from vctrl), C2 (on vctrl)
     - 8 kOhm rppd, 80 pF and 5 pF cap_cmim
   * - zero, pole, crossover
     - 249 kHz, 4.2 MHz, about 1 MHz
   * - loop phase margin
     - about 62 degrees
   * - detector reset overlap
     - see the results (range bench)

Wake-up sequence
----------------

Wake-up runs on ref from the state that pd sets, and every step waits for the one before it. While pd is
high a plain gate blocks ref at the sequencer's input. When pd falls, a two-stage synchroniser releases
the sequencer, so a short clock edge at the fall of pd is harmless. Cycles are counted in rising ref
edges after pd falls. When pd falls while ref is high, the rest of that high phase counts as an edge, and
every step comes one edge earlier.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Step
     - Outputs
     - Cycle
     - Time
   * - bias
     - bias_en, and bias_kick for 4 cycles
     - 2
     - 12.8 ns
   * - buffer
     - buf_en
     - 6
     - 38.4 ns
   * - preset
     - preset_en, both filter nodes driven to 0.458 of vdda
     - 8
     - 51.2 ns
   * - release
     - preset_en low, pfd_en and ready high, on a falling ref edge; the sequencer's clock stops
     - 48
     - 307 ns

Raising pd at any time drops every enable at once and clears the detector, so both pump sides are steered
to the dump node before the bias collapses.

.. results begin

.. Written by tools/datasheet.py from the run folders of the whole CI run of commit 45f94ff, make slope-drawn at commit f78a003 and make noise at commit cff5841. Do not edit by hand.

Results
-------

Figures of the whole CI run of commit 45f94ff. The extracted column simulates the drawn core from its extraction, with the other blocks and the sequencer as schematics. The extracted slope comes from the second run named below the table.

.. list-table::
   :header-rows: 1
   :widths: 34 8 9 14 20 15

   * - Row
     - Limit
     - Corner
     - Schematic
     - Extracted core
     - Model
   * - up/down mismatch, mean -/+ 3 sigma (%)
     - +-4
     - tt
     - 
     - -2.69 / +1.82 (30)
     - 
   * - up/down mismatch, mean -/+ 3 sigma (%)
     - +-4
     - ss_cold
     - 
     - -2.51 / +2.90 (30)
     - 
   * - up/down mismatch, mean -/+ 3 sigma (%)
     - +-4
     - ss_hot
     - 
     - -3.57 / +2.38 (30)
     - 
   * - up/down mismatch, mean -/+ 3 sigma (%)
     - +-4
     - ff_cold
     - 
     - -2.65 / +1.72 (30)
     - 
   * - up/down mismatch, mean -/+ 3 sigma (%)
     - +-4
     - ff_hot
     - 
     - -3.04 / -0.68 (30)
     - 
   * - ripple at lock, worst vctrl (mV pp)
     - 2
     - tt
     - 
     - 0.685
     - 0.448
   * - ripple at lock, worst vctrl (mV pp)
     - 2
     - ss_cold
     - 
     - 0.931
     - 0.158
   * - ripple at lock, worst vctrl (mV pp)
     - 2
     - ss_hot
     - 
     - 0.495
     - 0.132
   * - ripple at lock, worst vctrl (mV pp)
     - 2
     - ff_cold
     - 
     - 0.756
     - 0.852
   * - ripple at lock, worst vctrl (mV pp)
     - 2
     - ff_hot
     - 
     - 0.966
     - 0.715
   * - reference spur, worst vctrl (dBc)
     - -55
     - tt
     - 
     - -86.5
     - -86.2
   * - reference spur, worst vctrl (dBc)
     - -55
     - ss_cold
     - 
     - -87.0
     - -89.8
   * - reference spur, worst vctrl (dBc)
     - -55
     - ss_hot
     - 
     - -89.0
     - -93.1
   * - reference spur, worst vctrl (dBc)
     - -55
     - ff_cold
     - 
     - -84.6
     - -84.7
   * - reference spur, worst vctrl (dBc)
     - -55
     - ff_hot
     - 
     - -81.4
     - -81.3
   * - model against transistors, charge at +-100 ps (%)
     - 5
     - tt
     - 
     - 
     - 0.75
   * - model against transistors, charge at +-100 ps (%)
     - 5
     - ss_cold
     - 
     - 
     - 2.11
   * - model against transistors, charge at +-100 ps (%)
     - 5
     - ss_hot
     - 
     - 
     - 2.81
   * - model against transistors, charge at +-100 ps (%)
     - 5
     - ff_cold
     - 
     - 
     - 1.42
   * - model against transistors, charge at +-100 ps (%)
     - 5
     - ff_hot
     - 
     - 
     - 1.36
   * - charge slope, -500 to +500 ps, worst vctrl (%)
     - 10
     - tt
     - 2.76
     - 9.96
     - 
   * - charge slope, -500 to +500 ps, worst vctrl (%)
     - 10
     - ss_cold
     - 8.33
     - 8.18
     - 
   * - charge slope, -500 to +500 ps, worst vctrl (%)
     - 10
     - ss_hot
     - 8.57
     - 9.31
     - 
   * - charge slope, -500 to +500 ps, worst vctrl (%)
     - 10
     - ff_cold
     - 7.37
     - 13.36 (miss)
     - 
   * - charge slope, -500 to +500 ps, worst vctrl (%)
     - 10
     - ff_hot
     - 6.92
     - 11.68 (miss)
     - 
   * - buffer phase margin, least vctrl (deg)
     - 55
     - tt
     - 
     - 71.2
     - 
   * - buffer phase margin, least vctrl (deg)
     - 55
     - ss_cold
     - 
     - 72.3
     - 
   * - buffer phase margin, least vctrl (deg)
     - 55
     - ss_hot
     - 
     - 75.3
     - 
   * - buffer phase margin, least vctrl (deg)
     - 55
     - ff_cold
     - 
     - 67.0
     - 
   * - buffer phase margin, least vctrl (deg)
     - 55
     - ff_hot
     - 
     - 71.0
     - 
   * - wakes, releases and locks
     - locked
     - tt
     - 
     - locked at +19.1 ps, shown at 3.37 us
     - 
   * - wakes, releases and locks
     - locked
     - ss_cold
     - 
     - locked at +32.5 ps, shown at 3.68 us
     - 
   * - wakes, releases and locks
     - locked
     - ss_hot
     - 
     - locked at +17.7 ps, shown at 3.58 us
     - 
   * - wakes, releases and locks
     - locked
     - ff_cold
     - 
     - locked at +23.2 ps, shown at 3.09 us
     - 
   * - wakes, releases and locks
     - locked
     - ff_hot
     - 
     - locked at +6.4 ps, shown at 3.11 us
     - 
   * - control node 200 ns after wake, worst case (mV)
     - 5
     - tt
     - 
     - 0.0579
     - 
   * - control node 200 ns after wake, worst case (mV)
     - 5
     - ss_cold
     - 
     - 0.259
     - 
   * - control node 200 ns after wake, worst case (mV)
     - 5
     - ss_hot
     - 
     - 0.265
     - 
   * - control node 200 ns after wake, worst case (mV)
     - 5
     - ff_cold
     - 
     - 0.0097
     - 
   * - control node 200 ns after wake, worst case (mV)
     - 5
     - ff_hot
     - 
     - 0.0163
     - 
   * - active power at lock (mW)
     - 1.0
     - tt
     - 
     - 0.702
     - 
   * - power-down current (uA)
     - 2
     - ff_hot
     - 
     - 1.6
     - 
   * - power-down current (vddd 1.08 V) (uA)
     - 2
     - ff_hot
     - 
     - 1.48
     - 
   * - detector range error, fb 1 to 5 ns either way (ps)
     - 50
     - tt
     - 
     - 7.1
     - 
   * - detector range error, fb 1 to 5 ns either way (ps)
     - 50
     - ss_cold
     - 
     - 12.9
     - 
   * - detector range error, fb 1 to 5 ns either way (ps)
     - 50
     - ss_hot
     - 
     - 13.3
     - 
   * - detector range error, fb 1 to 5 ns either way (ps)
     - 50
     - ff_cold
     - 
     - 5
     - 
   * - detector range error, fb 1 to 5 ns either way (ps)
     - 50
     - ff_hot
     - 
     - 4.51
     - 
   * - slope with 4% mismatch at +-500 ps (%)
     - 10
     - ss_hot
     - 8.52
     - 
     - 

The extracted slope is from make slope-drawn at commit f78a003, a run outside CI. The specification holds the slope on the schematic, where every corner meets it. On the drawn core the fast corners miss it near zero phase error, where the up side steers 13 to 15 ps after the down side; that repair is open (signoff/pending, slope_drawn_fast_corners).

Lock offset beside the null
---------------------------

The lock bench's static phase offset against the ripple bench's null phase, interpolated between its points at 0.4, 0.55 and 0.7 V to the lock's vctrl (the whole CI run of commit 45f94ff). The null search runs at the configuration's reltol of 1e-4 and the lock's tight part at trapezoidal steps, reltol 1e-4 and trtol 1 (doc/timing.rst), so each is known to a few ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock vctrl (V)
     - lock phase offset (ps)
     - ripple bench's null (ps)
     - difference (ps)
   * - tt
     - 0.600
     - +19.1
     - 17.2
     - +1.9
   * - ss_cold
     - 0.545
     - +32.5
     - 27.8
     - +4.7
   * - ss_hot
     - 0.545
     - +17.7
     - 11.9
     - +5.8
   * - ff_cold
     - 0.655
     - +23.2
     - 21.2
     - +2.0
   * - ff_hot
     - 0.655
     - +6.4
     - 2.9
     - +3.5

Ripple and spur, model beside transistors
-----------------------------------------

The transistors' ripple comes from the ripple bench's 100-cycle run at its null phase error on the extracted core, and the model's from the model bench, whose parameters come from short runs of the same netlist at the same corner (the whole CI run of commit 45f94ff). The spur follows from the fundamental. The model's fundamental agrees with the transistors' within 3 dB at most points, but its peak to peak is not the transistors', and at ss_hot the ripple bench's own fundamental is not settled at reltol 1e-4 (signoff/pending, model_ripple_shape).

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl (V)
     - null phase (ps)
     - transistors, pp (uV)
     - transistors, fundamental (uV)
     - model, pp (uV)
     - model, fundamental (uV)
   * - tt
     - 0.4
     - 15.9
     - 619
     - 24
     - 374
     - 20
   * - tt
     - 0.55
     - 17.8
     - 618
     - 27
     - 411
     - 22
   * - tt
     - 0.7
     - 16.0
     - 685
     - 29
     - 448
     - 30
   * - ss_cold
     - 0.4
     - 28.4
     - 931
     - 28
     - 158
     - 20
   * - ss_cold
     - 0.55
     - 27.8
     - 889
     - 18
     - 137
     - 19
   * - ss_cold
     - 0.7
     - 25.4
     - 848
     - 13
     - 108
     - 14
   * - ss_hot
     - 0.4
     - 6.8
     - 495
     - 22
     - 119
     - 14
   * - ss_hot
     - 0.55
     - 12.1
     - 443
     - 11
     - 39
     - 5
   * - ss_hot
     - 0.7
     - 14.1
     - 394
     - 7
     - 132
     - 13
   * - ff_cold
     - 0.4
     - 20.0
     - 591
     - 33
     - 768
     - 30
   * - ff_cold
     - 0.55
     - 21.0
     - 685
     - 35
     - 810
     - 32
   * - ff_cold
     - 0.7
     - 21.3
     - 756
     - 37
     - 852
     - 37
   * - ff_hot
     - 0.4
     - 0.0
     - 698
     - 41
     - 520
     - 40
   * - ff_hot
     - 0.55
     - 3.4
     - 830
     - 49
     - 585
     - 44
   * - ff_hot
     - 0.7
     - 2.7
     - 966
     - 53
     - 715
     - 54

Noise estimate
--------------

ngspice has no periodic noise analysis, so this is an estimate. The pump's output noise is taken from .noise with both sides held steered into vctrl at 0.55 V, on the extracted core, and scaled by the share of each reference period in which both sides steer into the filter, the detector's reset overlap (the down pulse with fb 1 ns late, range bench). The phase noise is that current referred to the detector's input through Icp and multiplied by 64. The last column shows that the kit's rppd resistor makes noise in .noise (4kT/R of 8 kOhm at 27 C is 1.44 pA/rtHz).
Noise from make noise at commit cff5841, overlaps from the whole CI run of commit 45f94ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - pump, both on, 100 kHz (pA/rtHz)
     - same, 1 MHz
     - overlap (ps)
     - duty (%)
     - at the filter, 1 MHz (pA/rtHz)
     - in-band phase noise at 10 GHz (dBc/Hz)
     - filter R, 1 MHz (pA/rtHz)
   * - tt
     - 14.8
     - 11.8
     - 326
     - 5.1
     - 2.66
     - -102.4
     - 1.44
   * - ss_cold
     - 14.5
     - 11.1
     - 480
     - 7.5
     - 3.04
     - -101.3
     - 1.22
   * - ss_hot
     - 14.8
     - 12.0
     - 443
     - 6.9
     - 3.17
     - -100.9
     - 1.53
   * - ff_cold
     - 14.7
     - 11.4
     - 250
     - 3.9
     - 2.26
     - -103.8
     - 1.34
   * - ff_hot
     - 15.3
     - 12.6
     - 248
     - 3.9
     - 2.48
     - -103.0
     - 1.69

.. results end

Plots
-----

Each plot names on its face the run whose output it was drawn from. The lock, slope, ripple, mismatch and
wake plots are written by ``tools/plot_lock.py`` and ``tools/datasheet_plots.py`` from the folders of the
whole CI run of commit 45f94ff, and the layout by ``make layout-plot`` from that run's GDS.

Charge per cycle against phase error at vctrl 0.55 V, every corner, on the schematic core (slope bench);
the dashed line is Icp times the phase error:

.. image:: slope.png

The ripple at the null phase error at the worst point (ff_hot, 0.7 V), and the current into the filter in
the last cycle (ripple bench, extracted core):

.. image:: ripple_worst.png

The up/down mismatch of the 30 samples at each corner, with mean and 3 sigma (mismatch bench, merged
extraction):

.. image:: mismatch.png

vctrl from power-down to past release, with the filter nodes starting from either rail (wake bench). The
vertical line is 200 ns after pd falls, by which vctrl must be within 5 mV of the preset voltage. The
bench has no VCO: its fb lags ref by 2 ns, so after the release only the up side steers and vctrl rises:

.. image:: wake.png

The lock at tt from a free-running bench VCO (lock bench):

.. image:: lock_tt.png

The drawn pump core:

.. image:: spacp_cp_layout.png
