Real-number model
=================

``model/spacp_model.sv`` is a real-number SystemVerilog model of the detector, the pump and the loop filter.
It runs in Icarus Verilog (``iverilog -g2012``) with a timescale of 1 ps and a precision of 1 fs. The
reference spur is taken from it, because the ripple's fundamental needs a settled, noise-free waveform of
many cycles that the transistors give only at great cost. The sequencer's bench also runs around it.

Operation
---------

The detector has two flip-flops. A rising ref_clock sets up after ``t_ref_up`` and a rising fb_clock sets dn
after ``t_fb_dn``. Once both are set, each is cleared a reset delay after the later of the two rises, and
neither can be set again until ``t_rearm`` after that rise. Only the reset ends a pulse, so the detector
keeps its full range of one period either way. The reset delays depend on how far apart the two rises came
(dn's rise less up's), because on the transistors the lagging pulse is about 15 ps longer when both arrive
together than when they are 50 ps or more apart. While pfd_en is low both flip-flops are held clear.

Each pump side's cascode gates cross ``tau_on`` after its detector output rises and ``tau_off`` after it
falls, and its current reaches vctrl a lag later (``lag_up`` or ``lag_dn``, taken at the vctrl of each
detector edge). The current is ``Icp_up`` or ``Icp_dn`` at the present vctrl, and the down side's current is
taken out of vctrl. At turn-off each side also leaves a charge ``q_up`` or ``q_dn`` that depends on its pulse
width. It stands for all that a rectangular pulse of Icp leaves out, such as the cascode gates' coupling and
incomplete steering of short pulses, and it lands on C2 at once. With bias_en or buf_en low the pump
delivers nothing.

The lag matters for the ripple at lock, not for the charge. At the null the up and down pulses each carry
about 33 fC and cancel, and the fundamental that is left depends on how far apart in time the two sides'
currents sit. A shift of 1 ps between them moves the fundamental by about 2 uV at tt, so the two lags must
be right to a picosecond or two. On the drawn core the current follows the gates by 60 to 115 ps, and the
up side's by up to 30 ps more than the down side's (see the results below).

The filter is R between vctrl and vc1, C2 and the VCO's ``Cvco`` on vctrl, and C1 on vc1:

.. code-block:: text

   (C2 + Cvco) dvctrl/dt = i_pump + leak_vctrl - (vctrl - vc1)/R + (preset_ratio vdda - vctrl)/R_preset_vctrl
   C1 dvc1/dt            = leak_vc1 + (vctrl - vc1)/R + (preset_ratio vdda - vc1)/R_preset_vc1

The preset terms apply only while preset_en is high. Between events (a steering edge, an enable, a turn-off
charge) every source is constant, so the model advances this linear system in closed form through its two
eigenvalues. There is no time step. The outputs are also refreshed every ``OUTPUT_STEP`` (10 ps) when no
event falls, which changes nothing but how often vctrl and vc1 move. The pump current is taken at the vctrl
of each interval's start. It changes by about 1% over 0.4 to 0.7 V, and vctrl moves by a few mV during a
pulse.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - ref_clock, fb_clock
     - in
     - logic
     - reference and divided VCO clocks, rising edges count
   * - pfd_en
     - in
     - logic
     - low holds both detector flip-flops clear
   * - bias_en, buf_en
     - in
     - logic
     - the pump delivers only while both are high
   * - preset_en
     - in
     - logic
     - high drives both filter nodes towards ``preset_ratio`` of vdda
   * - up, dn
     - out
     - logic
     - detector outputs
   * - vctrl, vc1
     - out
     - real
     - filter nodes, in V

Inputs that are unknown count as low. Both filter nodes start at 0 V. A testbench may call
``set_filter(vctrl, vc1)`` to start them from chosen voltages, and ``advance()`` before reading ``q_pump``
and ``q_leak``, the charges delivered into the filter since time 0. The output refresh never stops, so a
testbench must end with ``$finish``.

Parameters
----------

With no parameter file the model uses the typical design values below. ``+spacp_params=FILE`` reads a file
of lines ``name value ...`` in SI units, in any order, with ``#`` starting a comment. A name that is unknown
or given twice, a value that is not a plain number (``20p`` is refused), a table of the wrong length or
points that do not rise all stop the simulation with ``$fatal``. Tables are linear between points and held
beyond the ends.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Default
     - Meaning
   * - vdda
     - V
     - 1.2
     - supply, for the preset voltage
   * - R, C1, C2, Cvco
     - Ohm, F
     - 8k, 80p, 5p, 200f
     - filter and the VCO's load
   * - t_ref_up, t_fb_dn
     - s
     - 150p
     - input edge to detector output
   * - reset_separations
     - s
     - 0
     - points of the reset delay tables, dn's rise less up's
   * - t_reset_up, t_reset_dn
     - s
     - 334p
     - later rise to each fall, one value per separation
   * - t_rearm
     - s
     - 1.2n
     - later rise to the end of the clear
   * - tau_up_on, tau_up_off, tau_dn_on, tau_dn_off
     - s
     - 120p
     - detector output edge to the cascode gates' crossing
   * - lag_up, lag_dn
     - s
     - 0
     - cascode gates' crossing to the side's current at vctrl, one value per vctrl point
   * - vctrl_points
     - V
     - 0.4 0.55 0.7
     - points of the tables against vctrl
   * - Icp_up, Icp_dn
     - A
     - 100u each
     - pump currents, one value per vctrl point
   * - leak_vctrl, leak_vc1
     - A
     - 0
     - leakage of the preset paths into each node, one value per vctrl point
   * - up_widths, dn_widths
     - s
     - 334p
     - points of the turn-off charge tables
   * - q_up, q_dn
     - C
     - 0
     - turn-off charge, one value per width for the first vctrl point, then the next
   * - preset_ratio, R_preset_vctrl, R_preset_vc1
     - 1, Ohm
     - 0.458, 2.5k, 223
     - preset dividers and their Thevenin resistances

An example, with the tables cut to two vctrl points and two widths:

.. code-block:: text

   R 8059
   C2 5.25e-12
   vctrl_points 0.4 0.7
   Icp_up 101.7e-6 101.5e-6
   Icp_dn 101.6e-6 102.2e-6
   up_widths 332.5e-12 620e-12
   q_up -0.58e-15 -1.30e-15 -0.47e-15 -1.13e-15   # at 0.4 V, then at 0.7 V
   lag_up 91.5e-12 92.8e-12

Model bench
-----------

``benches/model.py`` (the ``model`` bench) fits the model to the drawn core's merged extraction and the
schematic blocks at the corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and then runs it.

#. A DC run of the pump with the bias block gives Icp_up and Icp_dn at each vctrl point, the mean from each
   side steered alone and the difference from both steered into vctrl. The same run forces the preset
   paths over 0.4 to 0.7 V, on for their Thevenin values and off for their leakage.
#. An AC run of the whole core at 10 MHz, with 1 A into vctrl, gives R, C1 and C2. C2 is everything on vctrl
   but the VCO's 200 fF.
#. Core runs of 5 cycles (the last 3 averaged) at -300, -50, 0, +50 and +300 ps of phase error at each vctrl
   give the detector's delays and reset delays, the steering delays (at 0 ps, from the cascode gates), the
   net charge per cycle from the ammeter into the filter, and the fundamental of vctrl from the start of the
   averaged cycles to the end of the run. The turn-off charges follow from the net charges once the
   rectangular part, Icp over the steered time, is taken away. Only the difference of the two sides is
   measured, so at the shortest widths, which the 0 ps run gives together, the remainder is split evenly
   between them.
#. The model runs the same fifteen fit runs twice more, once with the down side's current and charge taken
   out and once with the up side's, and its fundamental of vctrl is read in the same window and turned back
   by the 25 ps by which the model's clocks lead the core's. The filter is linear, so a lag d turns a side's
   fundamental by exp(-j 2 pi fref d), and the sum of the two turned sides must match the core's
   fundamental. Each side's lag is a straight line in vctrl, fitted by least squares to all fifteen runs.
   The lags do not change the charges, so the turn-off charges stand as fitted.
#. The model searches its own null phase error at each vctrl (net charge into the filter per cycle below
   1e-4 fC, the preset paths' leakage included, as the loop nulls both at lock), runs 100 cycles there from
   both filter nodes at that vctrl, and reads the ripple over the ripple bench's window: the peak to peak
   after a straight line is taken away, and the amplitude V of the fundamental at fref, fitted together with
   an offset and a line. The two halves of the window must give the same fundamental within 1%. The spur is
   20 log10(Kvco V / (2 fref)), and ``spur_dbc`` is the worst of the three vctrl points.
#. Core runs at -100 and +100 ps, which the fit did not use, are compared with the model at the same points.
   ``charge_error_pct`` is the worst difference in net charge per cycle, in percent of the transistors'. The
   model's charge here is the pump's alone, because the core runs' ammeter does not see the preset paths'
   leakage either.

The bench also prints the fitted values with each vctrl point's lags, null, ripple, fundamental and spur,
the checked charges of both, ``fit_residual_fc`` (the model's pump charge against its own fit runs) and its
own CPU minutes.

Results
-------

``signoff sim signoff/spacp.toml model ripple --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` at commit
718bfa4 gave the figures below. The model's ripple is read at its own null. The lags are given at 0.4 and
0.7 V, up side first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spur, worst vctrl
     - Fundamental at 0.4, 0.55, 0.7 V
     - Ripple peak to peak
     - Lags, up and down
     - Agreement at +-100 ps
   * - tt
     - -86.3 dBc (0.7 V)
     - 20.3, 22.2, 30.4 uV
     - 374 to 448 uV
     - 91.5 to 92.8, 72.1 to 68.9 ps
     - 0.75%
   * - ss_cold
     - -89.8 dBc (0.4 V)
     - 20.3, 19.5, 14.0 uV
     - 108 to 158 uV
     - 87.3 to 83.2, 63.8 to 60.8 ps
     - 2.11%
   * - ss_hot
     - -93.1 dBc (0.4 V)
     - 13.8, 4.5, 13.1 uV
     - 39 to 132 uV
     - 72.9 to 81.3, 71.3 to 63.9 ps
     - 2.81%
   * - ff_cold
     - -84.7 dBc (0.7 V)
     - 30.3, 32.3, 36.6 uV
     - 768 to 852 uV
     - 108.3 to 114.0, 82.5 to 84.0 ps
     - 1.42%
   * - ff_hot
     - -81.3 dBc (0.7 V)
     - 40.5, 43.9, 53.9 uV
     - 520 to 715 uV
     - 78.5 to 79.8, 69.2 to 59.5 ps
     - 1.36%

Against the transistors
-----------------------

The ripple bench prints the fundamental of its own 100-cycle transistor run at its null (``fundamental_uv``),
over the same window as the model's. The same run of both benches gave:

.. list-table::
   :header-rows: 1

   * - Corner, vctrl
     - Transistors' fundamental and null
     - Model's fundamental and null
     - Model against transistors
   * - tt, 0.4 V
     - 24.1 uV at 15.9 ps
     - 20.3 uV at 16.7 ps
     - -1.5 dB
   * - tt, 0.55 V
     - 27.3 uV at 17.8 ps
     - 22.2 uV at 18.6 ps
     - -1.8 dB
   * - tt, 0.7 V
     - 29.5 uV at 16.0 ps
     - 30.4 uV at 17.2 ps
     - +0.3 dB
   * - ss_cold, 0.4 V
     - 28.1 uV at 28.4 ps
     - 20.3 uV at 27.1 ps
     - -2.8 dB
   * - ss_cold, 0.55 V
     - 17.8 uV at 27.8 ps
     - 19.5 uV at 27.2 ps
     - +0.8 dB
   * - ss_cold, 0.7 V
     - 13.5 uV at 25.4 ps
     - 14.0 uV at 25.6 ps
     - +0.3 dB
   * - ss_hot, 0.4 V
     - 22.2 uV at 6.8 ps
     - 13.8 uV at 6.3 ps
     - -4.1 dB
   * - ss_hot, 0.55 V
     - 10.7 uV at 12.1 ps
     - 4.5 uV at 11.5 ps
     - -7.4 dB
   * - ss_hot, 0.7 V
     - 7.2 uV at 14.1 ps
     - 13.1 uV at 14.2 ps
     - +5.2 dB
   * - ff_cold, 0.4 V
     - 32.6 uV at 20.0 ps
     - 30.3 uV at 21.3 ps
     - -0.6 dB
   * - ff_cold, 0.55 V
     - 34.5 uV at 21.0 ps
     - 32.3 uV at 22.7 ps
     - -0.6 dB
   * - ff_cold, 0.7 V
     - 36.7 uV at 21.3 ps
     - 36.5 uV at 22.7 ps
     - -0.0 dB
   * - ff_hot, 0.4 V
     - 41.3 uV at 0.0 ps
     - 40.5 uV at -0.4 ps
     - -0.2 dB
   * - ff_hot, 0.55 V
     - 48.9 uV at 3.4 ps
     - 43.9 uV at 3.9 ps
     - -0.9 dB
   * - ff_hot, 0.7 V
     - 52.9 uV at 2.7 ps
     - 53.9 uV at 5.7 ps
     - +0.2 dB

Twelve of the fifteen points agree within 3 dB. At ss_hot the model reads 4.1 dB low, 7.4 dB low and 5.2 dB
high. There the two sides nearly cancel, and the ripple bench's own figure is not settled at the
configuration's reltol of 1e-4. Hand runs of the core at reltol 1e-5 with a 10 ps step cap (a secant search
for the null on 30-cycle runs, the fundamental over their last 10 cycles, at the circuit of commit 52dc8be)
gave these figures, and at ss_hot 0.55 V a run at reltol 1e-6 with a 5 ps cap gave 5.8 uV at 10.9 ps:

.. list-table::
   :header-rows: 1

   * - Corner, vctrl
     - Ripple bench, reltol 1e-4
     - Hand runs, reltol 1e-5
     - Model
   * - tt, 0.55 V
     - 27.3 uV at 17.8 ps
     - 25.5 uV at 17.7 ps
     - 22.2 uV (-1.2 dB)
   * - ss_cold, 0.4 V
     - 28.1 uV at 28.4 ps
     - 21.2 uV at 25.1 ps
     - 20.3 uV (-0.4 dB)
   * - ss_hot, 0.4 V
     - 22.2 uV at 6.8 ps
     - 17.4 uV at 6.1 ps
     - 13.8 uV (-2.0 dB)
   * - ss_hot, 0.55 V
     - 10.7 uV at 12.1 ps
     - 6.3 uV at 10.9 ps
     - 4.5 uV (-2.9 dB)
   * - ss_hot, 0.7 V
     - 7.2 uV at 14.1 ps
     - 8.6 uV at 13.0 ps
     - 13.1 uV (+3.7 dB)

At reltol 1e-4 each cycle's charge is off by 0.01 to 0.3 fC, which moves the null by up to 3.3 ps, and the
fundamental moves by 2 to 4 uV per ps there. The same settings limit the model, whose fit runs run at the
configuration's reltol too, so a figure of 5 to 20 uV is known to a few uV from either side. All of these
lie 26 dB or more under the specification's -55 dBc (1.1 mV) and 16 dB or more under the stretch row's
-65 dBc (350 uV).

The model does not draw the cascode gates' and drivers' coupling, which moves 1 to 2 fC into vctrl and
back within about 100 ps at every edge and sets most of the transistors' peak to peak (0.39 to 0.97 mV).
The lags take up its share of the fundamental at the fit runs, but the model's peak to peak is not the
transistors' (0.04 to 0.85 mV). Read only the fundamental from the model.

The fit runs hold what the model needs. In a hand analysis of the fit runs of commit 52dc8be, the
fundamental of the transistors' vctrl at 0 and +50 ps, interpolated to the ripple bench's null, matched the
ripple bench's to 0.1 uV at tt 0.55 V, 3.3 uV at ss_cold 0.55 V and 1.4 uV at ss_hot. With the lags, the
model's fundamentals at the fit runs of commit 718bfa4 differ from the transistors' by 2 to 31 uV at 0 and
+50 ps, 4 to 55 uV at -50 ps, and 3 to 166 uV at +-300 ps, where they are 1.4 to 2.2 mV. At +-300 ps the
model reads 2 to 9% high, because about 5% of the transistors' charge there flows in the few nanoseconds
after the pulse, where the model has none.
