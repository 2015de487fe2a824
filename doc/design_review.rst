Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements
and the plan alone. Each row below is a failing case they showed, what the design does about it, and the
sign-off run or test that covers it. Benches are named as in ``signoff/spacp.toml``. A later review of the
plan added the cases R1 to R3, a review of the landed design the cases RV1 to RV11, a review of the
drawn core the cases RV12 to RV15, and a study of the sequencer's start states the case RV16.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - With a switch between each current device and its own cascode, the off arm's cascode source floated
       and refilled from vctrl at turn-on: slope near 0.86 Icp at +10 ps and about 15 fC of held charge
       difference at ss_hot.
     - serious
     - Each current device shares its drain between an output and an idle cascode, and the current is
       steered at the cascode gates (``spacp_pump``). No node floats.
     - ``slope`` and ``ripple`` at every corner.
   * - DR2
     - A three-device stack left 0 to 60 mV of headroom at ss_hot for vctrl 0.4 V (NMOS) and 0.7 V (PMOS).
     - serious
     - Two devices a stack, saturation voltages sized at 105 C, cascode biases from replicas at the same
       inversion (``spacp_bias``).
     - ``mismatch`` at ss_hot over 0.4 to 0.7 V.
   * - DR3
     - The lock run was costed at 5 minutes where a 6 us run of a large sequencer needs 12 to 31.
     - serious
     - 4.5 us lock runs, a sequencer of about 25 cells, the lock bench allowed 40 minutes.
     - The first lock run at tt and the whole CI run are timed in ``doc/timing.rst``.
   * - DR4
     - "Every edge pair within 20 ps" fails a locked loop that sits at its static phase offset.
     - serious
     - Locked means an edge difference spread of at most 5 ps and a drift of at most 2 ps between halves of
       the last 100 cycles, with vctrl within 5 mV of the bench VCO's value for 10 GHz. The offset is printed
       apart (``benches/lock_post.py``).
     - ``lock`` at tt and every corner, and the unit tests of the lock criterion.
   * - DR5
     - With one side steering alone, the idle cascode pulled 100 uA from a dump node of about 0.1 pF, moving
       it by 0.2 to 0.45 V and making the slope 15 to 35% low at +-500 ps.
     - serious
     - A cap_cmim of at least 1 pF on dump in ``spacp_cp``, and a buffer that restores it within a cycle.
     - ``slope`` at vctrl 0.4, 0.55 and 0.7 V, and ``bufpm`` with that load.
   * - DR6
     - pd raised while only up was high left the detector set, so the next wake steered 100 uA into vctrl
       against the preset.
     - serious
     - pfd_en low holds both detector flip-flops in asynchronous clear, and pfd_en rises on a falling ref
       edge.
     - ``wake``, third case: pd raised 1 ns after a ref edge with fb lagging by 2 ns.
   * - DR7
     - A latch-based clock gate on ref costs about 2 uA at ff_hot in power-down.
     - serious
     - A plain gate controlled by pd blocks ref at the sequencer's input (``rtl/spacp_seq.sv``).
     - ``pdown`` with ref running.
   * - DR8
     - The 1x mirror references sat outside the drawn core, though they carry most of the mismatch.
     - minor
     - The reference devices are inside ``spacp_pump``.
     - ``mismatch``, on the extracted core.
   * - DR9
     - vddd and vdda at opposite extremes were never simulated.
     - minor
     - Only the identical ref and fb input gates and the sequencer run on vddd.
     - ``slope`` repeats its +-10 ps points with vddd at its other extreme.
   * - DR10
     - 0.3 uA of preset switch leakage makes a 0.37 mV sawtooth on C2.
     - minor
     - Rail switches sized for under 50 nA of net leakage at ff_hot (``spacp_preset``).
     - ``ripple`` at ff_hot, with the preset in the core and off.
   * - DR11
     - A long-channel device with its gate at the rail passes microamps at ff_hot.
     - minor
     - Every power-down path from vdda to vss runs through an off short-channel device.
     - ``pdown``.
   * - DR12
     - The reset overlap was tight at ff_cold, and kit flip-flops take 270 ps from reset to output.
     - minor
     - Flip-flops of our own in ``spacp_pfd``, with the overlap set for 110 to 250 ps over the corners.
     - ``slope`` at +-10 ps at ff_cold and ss_hot.
   * - DR13
     - Mirror gate nets of several pF charged from 10 uA took 0.2 to 0.5 us, past the first release time.
     - minor
     - bias_kick pre-charges them for the first 4 cycles, and release moves to cycle 48.
     - ``wake`` and ``lock``.
   * - DR14
     - A kit buffer on the measured vddd counted its own charging of the ref net in power-down.
     - minor
     - Bench drivers have their own supply source, and only the macro's pins are measured.
     - ``pdown``.
   * - R1
     - With the bias input kept flowing in power-down, 10 uA runs through the macro at ff_hot, more than
       five times the 2 uA limit, while a bench that adds only vdda and vddd reads about 1.4 uA.
     - serious
     - ``spacp_bias`` opens the ibias path in power-down (a switch under the input diode's source) and
       closes it with bias_en. Every bench feeds ibias from a 10 uA source with 1 MOhm and 0.5 pF beside
       it, fed from its own supply so that it stops when the pin opens, and reads the pin's current with
       an ammeter. That current is part of the power-down figure.
     - ``pdown`` at ff_hot, which prints the pin's current apart (0.05 uA).
   * - R2
     - Switching two cascode gates of about 100 fF each cycle draws about 16 uA on average from a 10 uA
       replica, so the cascode bias moves by tens of mV while a static mismatch bench sees none of it.
     - serious
     - Replicas at 80 uA with 4.5 pF of cap_cmim on each bias net and smaller cascodes. Each cascode gate
       now swings between its bias and an off level one diode away, and the diode's fixed 20 uA ends in
       the bias net, so the gate charge only changes the diode's current. vcasp and vcasn move by under
       5 mV while switching at every corner (26 to 41 mV before).
     - ``slope`` and ``ripple``, which switch at 156.25 MHz. ``slope`` prints vcasp_shift_mv and
       vcasn_shift_mv.
   * - R3
     - At ss_hot, 1.08 V, vctrl 0.7 V and fb leading by 500 ps, a 10 uA tail cannot absorb the idle
       source's 7.8 uA average plus 4% mismatch, so dump drifts until the PMOS stack leaves saturation.
     - serious
     - Tails and folded branches of 30 uA, and wider input pairs. Hand runs at ss_hot and vctrl 0.7 V hold
       dump within 20 to 30 mV of vctrl on average with 4 uA of added mismatch.
     - ``slope`` at +-500 ps at every corner, and ``dump_lead`` (row dump_lead, ss_hot, vctrl 0.7 V),
       whose 30-cycle runs at -500, 0 and +500 ps carry 4% up/down mismatch of either sign (8.6% in the
       whole run of 60894c8).
   * - RV1
     - The detector's stage after x was NAND(x, clk) with clock-gated pull-ups, so a pulse could only last
       while its own input was high: with fb 4 ns late at tt, up was 0.33 ns wide and dn 2.73 ns.
     - serious
     - y is held through the low clock phase by a weak keeper driven from the reset tap (0.15/0.5 um),
       which x overpowers, so only the reset ends a pulse. x recharges through 1 um devices and the reset
       tap is pulled up directly when a pulse ends, so a 5 ns error still finds x armed at the slow corners.
       The widest error over the six cases is 4.2 ps (ff_hot) to 12.6 ps (ss_hot), against 76 to 9500 ps
       before (detector hand runs and ``signoff sim``).
     - ``range`` (row detector_range, every corner): fb lagging and leading ref by 1, 3 and 5 ns.
   * - RV2
     - In power-down, ref_n and fb_n sat at vddd and drove inverters on vdda: 3.08 uA at ff_hot with vdda
       1.32 V and vddd 1.08 V.
     - serious
     - One inverter on vddd and one on vdda after each input gate, so a blocked input crosses to vdda as a
       low and the clock stays low in power-down. The other crossings (bias_en, bias_kick, buf_en,
       preset_en) are low in power-down because the sequencer's reset clears them. 1.39 uA at ff_hot with
       vddd at 1.08 V (``signoff sim``, detector branch).
     - ``pdown`` at ff_hot with vddd at 1.08 V (row powerdown_current_split).
   * - RV3
     - The lock bench held the divider's phase at zero until release, the one start that no chip has.
     - serious
     - The bench VCO and divider run freely from t = 0, from the power-down operating point, and the VCO
       is 25 MHz low at the preset voltage. The runs stop once lock has held for 0.25 us, at 5.5 us at the
       latest, and in the whole run of eb21f76 every corner locked, with lock shown 2.8 to 4.7 us into
       the run (the end of the first 100-cycle window that meets the criterion).
     - ``lock`` at every corner, which prints lock_shown_us.
   * - RV4
     - The whole CI run took 64 minutes and 413 CPU minutes before the new benches were added.
     - serious
     - Each cut was checked against a run without it: the ripple search now runs 16 settled cycles a step
       from a first step at Icp, and agrees with the 100-cycle run within 0.001 fC at tt (0.1 to 0.6 fC
       before). The lock runs stop once lock has held for 0.25 us (5.5 us is only the cap), the slope
       bench tightens its tolerance only around the pulses of its near-zero runs, and the drawn core is
       simulated with its fingers merged. A 1 ns TMAX saved only 7% of the lock run and was not taken. The
       whole run of ec0aba7 took 83.2 minutes and 591 CPU minutes (that of eb21f76 77.5 and 558). With
       the model bench, the sequencer's flow and the lock's tight spans, the whole run of 45f94ff took
       96.5 minutes and 576 CPU minutes, 20 of them in the faults' reruns of the model bench two corners
       at a time. The model bench now runs its core runs four at a time, and the whole run of 7004e72 took
       69.5 minutes and 483 CPU minutes with the same figures.
     - ``doc/timing.rst``, from the whole CI run.
   * - RV5
     - A deliberate 1.6% narrowing of the NMOS reference copy kept the worst point of each mismatch sample at
       one end of a 1.2 to 1.7% tilt, and the bench stranded the idle current on dump.
     - serious
     - The bench takes the up/down difference with both sides steered into vctrl, and the mean of the two
       currents from single-side runs. The copy is no longer narrowed. The NMOS reference is 8 fingers
       of 5 um (1:2.5 from a 40 uA copy of 8 fingers) to cut the spread: sigma 0.77% at ss_cold on the
       schematic where it was 1.01%.
     - ``mismatch`` at every corner, 30 samples.
   * - RV6
     - At 4% mismatch the overlap charge is 1.9 fC (0.34 mV on C2), and the pump's noise reaches vctrl for 4
       to 7.5% of each cycle, neither budgeted.
     - minor
     - The overlap is now 254 ps (ff_hot) to 494 ps (ss_cold). At 4% mismatch the overlap charge is 1.0
       to 2.0 fC, 0.2 to 0.38 mV on C2, and the pump's noise reaches vctrl for 4.0 to 7.7% of each cycle.
       Both are budget lines of their own.
     - ``doc/budgets.rst``, and the noise estimate in ``doc/datasheet.rst`` from ``make noise`` (the
       ``noise`` bench of ``benches/datasheet.toml``, .noise on the extracted core with both sides on).
   * - RV7
     - The switch of the NMOS reference copy had its source at iref_n and little gate drive at ss_cold.
     - minor
     - The copy's enable switch is a PMOS between the copy and its cascode, where its gate swings the whole
       supply.
     - ``mismatch`` and ``wake`` at ss_cold.
   * - RV8
     - At 1.08 V and 105 C the PMOS cascode kept 0.03 to 0.13 V at vctrl 0.7 V and the NMOS cascode 0.10 to
       0.13 V at vctrl 0.4 V, which tilted the mismatch over vctrl.
     - minor
     - Not fixed. The tilt over vctrl is still 0.9 to 1.5% on the schematic. A lower nshare made it worse
       and a wider triode foot in the vcasp replica did nothing. The row is met, with ss_hot the worst
       corner.
     - ``mismatch`` at ss_hot over vctrl 0.4 to 0.7 V.
   * - RV9
     - At release the preset NMOS switches opened 1 to 1.5 ns before the large PMOS, and the filter stepped.
     - minor
     - Both switch sets are driven by paths of two stages (a pass gate stands in for an inverter in the NMOS
       path) with final drivers sized for their gates. The step on C1 fell from 24 to 27 mV to 4.4 to 5.3 mV
       (hand runs of the preset with the filter at each corner), most of the rest being the PMOS switches'
       channel charge.
     - Hand runs recorded in ``doc/design_notes.rst``. No row bounds the step.
   * - RV10
     - The wake bench did not measure Icp at release.
     - minor
     - ``wake`` prints icp_up_error_pct from the copy of the up current device in the bias block (same
       mirror gate and cascode bias) and iref_n_error_mv, the down mirror's gate against its value 200 ns
       later.
     - ``wake`` at every corner.
   * - RV11
     - At the null phase the current into the filter spiked by 100 to 270 uA at each steering edge, and at
       ss_cold the down side stayed on about 400 ps after the up side.
     - serious
     - Both sides' drivers are identical phase splitters. Each cascode gate swings between its bias and a
       local off level one diode from it, and the diodes' fixed current ends in the bias net, so the gate
       charge no longer moves vcasp and vcasn (under 5 mV at every corner, 26 to 41 mV before). On the
       schematic the ripple was 0.45 to 1.56 mV at every corner and vctrl, and on the extracted core it is
       0.39 to 0.97 mV (whole run of eb21f76). The drawn drivers' wiring first broke the slope near zero on
       the extraction (106.5% at tt). Each side's driver chain now sits beside its cascodes and the
       splitters are twice as wide, and the row charge_slope_drawn reads 9.96% at tt and vctrl 0.55 V.
     - ``ripple`` and ``slope`` at every corner; ``slope`` prints the steering skews and the cascode bias
       shifts.
   * - RV12
     - ``make demo``, the README's first command, stopped on a fresh clone because the merged extraction that
       its bench simulates was not built.
     - serious
     - ``demo`` depends on ``extracted``, which builds the layout, the extraction and the merge.
     - ``make demo`` run to its end in a fresh clone with an empty HOME at commits c9cc919 and 099e9a5: exit 0
       after 34.4 and 40.0 minutes, locked at tt with a phase offset of +19.1 ps (README).
   * - RV13
     - The lock deck's reltol of 1e-3 moved the charge per cycle by 0.7 to 1.2 fC at ss_cold, not
       monotonically in phase, so the closed loop had false equilibria and the static phase offset rested on
       integration error.
     - serious
     - The lock deck runs at 1e-3 only until lock_post sees the loop near lock. From the next ref edge on,
       each pump pulse runs in a span at a tolerance whose charge error was measured well under 0.1 fC a
       cycle on fixed-phase runs (``benches/tolerance.py``): trapezoidal steps at reltol 1e-4 and trtol 1,
       within 0.03 fC a cycle of reltol 1e-6 at ss_cold and tt. lock_post judges that part alone. In the
       whole run of 45f94ff every corner locked, and each locked offset lay 1.9 (tt) to 5.8 ps (ss_hot)
       after the ripple bench's null at the lock's vctrl, as the datasheet sets them side by side.
     - ``lock`` at every corner; the tolerance runs and the cost in ``doc/timing.rst``.
   * - RV14
     - The drawn core's slope near zero misses 10% at ff_cold and ff_hot, where CI holds only tt.
     - minor
     - ``make slope-drawn`` runs slope_drawn at every corner and vctrl outside CI. ff_cold reads 12.9 to
       13.4% and ff_hot 10.6 to 11.7%, every other point 6.3 to 9.96%, with the up side steering 13 to 15 ps
       after the down side at the fast corners. The fix, a compact driver cell, is open
       (``signoff/pending``).
     - ``make slope-drawn`` at commit f78a003, recorded in the datasheet's extracted column.
   * - RV15
     - During acquisition from a fast bench VCO at ss_cold, dump stood up to 450 mV from vctrl for a few
       hundred nanoseconds.
     - minor
     - None. It costs acquisition time only, because at lock both sides steer together. Recorded in the
       design notes beside the dump-lead case.
     - ``dump_lead`` holds the case that matters at lock.
   * - RV16
     - Powered up with pd low, the sequencer, having no power-on reset, can stay unreleased or release the
       loop with the buffer off.
     - serious
     - None in the circuit: the datasheet and README require pd high at power-up.
     - None: benches raise pd first.
