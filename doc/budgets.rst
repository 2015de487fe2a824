Budgets
=======

Ripple at lock
--------------

The ripple limit is 2 mV peak to peak on vctrl. Charge from the pump lands on C2 first, because R holds C1
off for tens of nanoseconds, so with C2 at 5 pF and the VCO's 200 fF each femtocoulomb moves vctrl by
0.19 mV. Each line below is a source of charge per cycle that does not cancel within the cycle, taken at
its worst corner. The lines without a charge are the plan's allowances, which no bench measures one by
one. The ripple bench measures their sum.

.. list-table::
   :header-rows: 1
   :widths: 46 24 14

   * - Source
     - Charge
     - On C2
   * - up/down mismatch of 4% (4 uA) during the reset overlap of 254 ps (ff_hot) to 494 ps (ss_cold)
     - 1.0 to 2.0 fC
     - 0.38 mV
   * - skew between the two sides' steering edges: the down side is 32 to 45 ps late at ss_cold, which the
       static phase offset absorbs as a delay, leaving the 9 ps between its turn-on and turn-off skews
     - 0.9 fC, as a lobe that cancels within the cycle
     - 0.17 mV
   * - cascode gate feedthrough and channel charge, up and down cancelling to 20%
     -
     - 0.4 mV
   * - charge sharing left by the buffer's error on the shared drain nodes
     -
     - 0.2 mV
   * - buffer kickback through its input pair
     -
     - 0.1 mV
   * - leakage of the off preset switches, 50 nA as a sawtooth
     - 0.3 fC
     - 0.06 mV
   * - margin
     -
     - 0.69 mV

The overlap line is the one that grew since the plan, which allowed 110 to 250 ps of overlap. The overlap
was lengthened so that both sides steer fully near zero phase error (see the design notes on the
detector), and the 4% it is charged at is the specification's limit on mismatch, not the design's spread.

Noise duty
----------

At lock both sides steer into vctrl only during the reset overlap, and the rest of each cycle their
currents run into dump. The pump's output noise therefore reaches the filter for the overlap's share of
each 6.4 ns reference period, 4.0% at ff_hot (254 ps) to 7.7% at ss_cold (494 ps), where the plan assumed
2 to 4%. The noise that reaches the loop scales with that duty. The datasheet's noise estimate scales the
pump's output noise from ``.noise`` by the overlap that the range bench reads at lock-like conditions (the
down pulse with fb 1 ns late, 248 ps at ff_hot to 480 ps at ss_cold, 3.9 to 7.5%), and puts the in-band
phase noise that it gives at -100.9 to -103.8 dBc/Hz at 10 GHz (``make noise`` at commit cff5841, overlaps
from the whole CI run of commit 45f94ff).
