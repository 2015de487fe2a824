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
nothing, the detector is cleared and the pin ibias is opened. When pd falls, the sequencer brings up the
bias, the buffer and the filter presets in turn and releases the loop 48 reference cycles later, and
ready rises. The chip's lock detector should start after ready.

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
     - power-down, active high, asynchronous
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

Wake-up runs on ref, and every step waits for the one before it. While pd is high a plain gate blocks
ref at the sequencer's input. When pd falls, a two-stage synchroniser releases the sequencer, so a short
clock edge at the fall of pd is harmless. Cycles are counted in rising ref edges after pd falls. When pd
falls while ref is high, the rest of that high phase counts as an edge, and every step comes one edge
earlier.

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

.. results end
