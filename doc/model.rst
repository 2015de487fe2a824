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

Each pump side steers its current into vctrl from ``tau_on`` after its detector output rises until
``tau_off`` after it falls. The current is ``Icp_up`` or ``Icp_dn`` at the present vctrl, and the down
side's current is taken out of vctrl. At turn-off each side also leaves a charge ``q_up`` or ``q_dn`` that
depends on its pulse width. It stands for all that a rectangular pulse of Icp leaves out, such as the
cascode gates' coupling and incomplete steering of short pulses, and it lands on C2 at once. With bias_en or
buf_en low the pump delivers nothing.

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
   give the detector's delays and reset delays, the steering delays (at 0 ps, from the cascode gates), and
   the net charge per cycle from the ammeter into the filter. The turn-off charges follow from these net
   charges once the rectangular part, Icp over the steered time, is taken away. Only the difference of the
   two sides is measured, so at the shortest widths, which the 0 ps run gives together, the remainder is
   split evenly between them.
#. The model searches its own null phase error at each vctrl (net charge into the filter per cycle below
   1e-4 fC), runs 100 cycles there from both filter nodes at that vctrl, and reads the ripple over the
   ripple bench's window: the peak to peak after a straight line is taken away, and the amplitude V of the
   fundamental at fref, fitted together with an offset and a line. The two halves of the window must give
   the same fundamental within 1%. The spur is 20 log10(Kvco V / (2 fref)), and ``spur_dbc`` is the worst of
   the three vctrl points.
#. Core runs at -100 and +100 ps, which the fit did not use, are compared with the model at the same points.
   ``charge_error_pct`` is the worst difference in net charge per cycle, in percent of the transistors'.

The bench also prints the fitted values, each vctrl point's null, ripple, fundamental and spur, the checked
charges of both, ``fit_residual_fc`` (the model against its own fit runs) and its own CPU minutes.

Results
-------

``signoff sim signoff/spacp.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` at commit c652774
gave the figures below. The model's ripple is read at its own null, which lies 0 to 27 ps from zero phase
error, close to the ripple bench's null on the transistors (16 to 18 ps at tt, 25 to 28 ps at ss_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Spur, worst vctrl
     - Fundamental at 0.4, 0.55, 0.7 V
     - Ripple peak to peak
     - Agreement at +-100 ps
   * - tt
     - -89.8 dBc (0.55 V)
     - 17.6, 20.2, 16.2 uV
     - 172 to 204 uV
     - 0.74%
   * - ss_cold
     - -78.0 dBc (0.4 V)
     - 78.7, 76.6, 69.7 uV
     - 484 to 549 uV
     - 2.10%
   * - ss_hot
     - -87.1 dBc (0.7 V)
     - 17.5, 25.5, 27.7 uV
     - 146 to 240 uV
     - 3.29%
   * - ff_cold
     - -91.8 dBc (0.55 V)
     - 14.2, 16.1, 15.4 uV
     - 215 to 226 uV
     - 1.45%
   * - ff_hot
     - -87.6 dBc (0.4 V)
     - 26.2, 19.4, 22.5 uV
     - 282 to 330 uV
     - 2.73%

Against the transistors
-----------------------

The ripple bench prints the fundamental of its own 100-cycle transistor run at the null (``fundamental_uv``),
over the same window. ``signoff sim signoff/spacp.toml ripple --corner tt`` and ``--corner ss_cold`` at
commit c5ebf7e, whose ripple bench is the one of this commit, gave:

.. list-table::
   :header-rows: 1

   * - Corner, vctrl
     - Transistors' fundamental
     - Model's fundamental
     - Spur, transistors and model
   * - tt, 0.4 V
     - 24.2 uV
     - 17.6 uV
     - -88.3 and -91.0 dBc
   * - tt, 0.55 V
     - 27.3 uV
     - 20.2 uV
     - -87.2 and -89.8 dBc
   * - tt, 0.7 V
     - 29.5 uV
     - 16.2 uV
     - -86.5 and -91.7 dBc
   * - ss_cold, 0.4 V
     - 28.1 uV
     - 78.7 uV
     - -87.0 and -78.0 dBc
   * - ss_cold, 0.55 V
     - 17.8 uV
     - 76.6 uV
     - -90.9 and -78.2 dBc
   * - ss_cold, 0.7 V
     - 13.5 uV
     - 69.7 uV
     - -93.3 and -79.0 dBc

The model is 3 to 5 dB low at tt and 9 to 14 dB high at ss_cold. At the null the fundamental is what is
left when the up and down pulses, each worth about 1.1 mV of fundamental on their own, nearly cancel, so
the model's error shows in full there. In the fit runs at 0 and +-50 ps, the fundamental of the model's
current differs from that of the transistors' current by the equivalent of 30 to 70 uV on vctrl (a hand
analysis of the runs' ammeter currents at tt and ss_cold), and that is the size of error to expect at the
null. Against the specification's -55 dBc (1.1 mV) and the stretch row's -65 dBc (350 uV) it is
small, so both rows are judged with margin. The transistors' peak to peak at the null (0.62 to 0.69 mV at
tt, 0.85 to 0.93 mV at ss_cold) is three to four times the model's, because the cascode gates' coupling
spikes are lumped into one charge at each turn-off.
