Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements
and the plan alone. Each row below is a failing case they showed, what the design does about it, and the
sign-off run or test that covers it. Benches are named as in ``signoff/spacp.toml``. A later review of the
plan added the cases R1 to R3.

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
     - ``mismatch`` (on the extracted core once drawn).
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
     - Replicas at 80 uA with 4.5 pF of cap_cmim on each bias net and smaller cascodes. A shift of 26 to
       41 mV under switching remains (hand runs at tt and ss_hot).
     - ``slope`` and ``ripple``, which switch at 156.25 MHz. Open as a listed item until the bias holds.
   * - R3
     - At ss_hot, 1.08 V, vctrl 0.7 V and fb leading by 500 ps, a 10 uA tail cannot absorb the idle
       source's 7.8 uA average plus 4% mismatch, so dump drifts until the PMOS stack leaves saturation.
     - serious
     - Tails and folded branches of 30 uA, and wider input pairs. Hand runs at ss_hot and vctrl 0.7 V hold
       dump within 20 to 30 mV of vctrl on average with 4 uA of added mismatch.
     - ``slope`` at +-500 ps at every corner. The longer run with 4% mismatch of either sign is a listed
       item (dump_lead_case).
