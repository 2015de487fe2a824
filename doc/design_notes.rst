Design notes
============

Each note is a failure met while the blocks were designed, with its cause and the fix. Figures come from
hand runs of the block in question at the corner named, unless a sign-off bench is named.

Detector
--------

Reset delay from gates alone
   A reset path of plain gates spreads about 2.4 times from the fast to the slow corner. The first detector
   gave an overlap of 147 ps at ff_cold and 353 ps at ss_hot, outside 110 to 250 ps. We now take the reset
   from the flip-flop's internal node and put part of the delay in an rppd resistor into the reset gate's
   input capacitance, which spreads about 1.4 times.

RC delay with a MIM capacitor
   A cap_cmim behind 1.2 kOhm on the flip-flop node loaded it, so the up edge slowed to 71 ps at ff_cold and
   the overlap grew to 605 ps at the slow corner. The resistor now drives gate capacitance only.

Gain error near zero phase error
   The first detector's gain within +-20 ps of zero was 1.06 to 1.12 at tt. Two causes acted together. The
   reset resistor hung on the flip-flop output node itself, and both input gates sat on one weakly driven
   pfd_en line, where the first input's edge delayed the other by about 1 ps in 20. The reset is now taken
   two stages later, and each input gate has its own enable buffer. The gain is 1.009 to 1.015, and 1.025
   at ff_hot.

Longer first pulse after enable
   A series node inside the reset gate was left at another charge after power-down, so the first pulse
   after enable was 20 ps longer at ss_cold. The enable now acts in the reset taps and not in the reset
   gate, and the first and later pulses agree within 0.6 ps.

Overlap depending on the last input
   With a single series stack in the reset gate the overlap was 101.8 or 113.9 ps at ff_cold, depending on
   which input arrived last. The gate now has two stacks wired in opposite order.

Reset overlap shorter than the pump's steering
   With 110 to 250 ps of reset overlap, both pump pulses near zero phase error were about as wide as the
   overlap, and the pump's charge against pulse width was still curving there: the cascode gates are 110
   to 140 ps behind the pump inputs and a side is fully steered only from about 150 ps (up) and 200 to
   300 ps (down, at ss_hot). The slope bench at tt read segment slopes of 158 to 163 uA on either side of
   zero against 104 to 106 uA at large errors. The reset resistor went from 2.2 um to 24 um of rppd, which
   sets the overlap to about 260 ps at ff_cold, 330 ps at tt and 480 ps at ss_cold (detector hand runs).
   This departs from the 110 to 250 ps window of the plan. The cost is the mismatch charge during the
   overlap, about 1.4 fC (0.3 mV on C2) at 3 uA and 480 ps.

Sequencer
---------

Undriven outputs in synthesis
   Yosys's check could not see the kit cells' pin directions. The Liberty file is now read first with
   ``read_liberty -lib``.

One reset gate per flip-flop
   abc left twelve copies of the reset gate. ``opt_merge -share_all`` after mapping shares them.

Binary counter too large
   A 6-bit binary step counter came to 42 cells. A 6-bit XNOR shift register with sticky first-match
   decodes does the same in 26.

Pump and bias
-------------

Bias input switch without gate drive
   The power-down switch sat between the ibias pin and its diode, so its gate drive was vdda less 0.55 V and
   body effect. At ss_hot the pin rose to 1.28 V and Icp fell by 14%. The switch now sits under the
   diode's source, and a pass gate joins the mirror gates to the pin.

Reference cascode unlike the output cascodes
   The reference cascode had narrower fingers than the output cascodes, and the current devices sat in
   triode, so the reference and output source nodes differed by 22 mV at tt (17% mismatch). The reference
   cascode is now one finger of the steering cascodes, and the replica sets about 0.2 V across the current
   devices.

Output resistance of short cascodes
   NMOS cascodes at L 0.2 um gave a mismatch slope of 1.3% over vctrl 0.4 to 0.7 V through DIBL, and 4.5% at
   ss_cold with L 0.3 um. They are now L 0.4 um.

Cascode bias pulled by gate charge
   Each cycle both cascodes of a side switch once. The first cascodes drew about 37 uA on average from a
   40 uA replica, so vcasp rose by 78 mV, the PMOS current device fell to 0.1 V and the charge mismatch
   reached 5.9% at tt. The cascodes are now smaller, the replicas run at 80 uA and each bias net has 4.5 pF
   of cap_cmim. About 24 mV of shift remains.

Dead zone from a body-tied pull-up
   The NMOS cascode gate pull-ups had their well at vdda, so body effect held them off and the down side had
   a dead zone up to 500 ps of pulse width. Their well is now at vcasn, with an NMOS assist driven one stage
   later.

Slow steering
   Drivers too weak for about 100 fF of cascode gate, behind long inverter chains, swallowed short pulses
   (both sides dead up to 300 ps at tt). Smaller cascodes, strong on-devices and two to three stages bring
   full steering down to about 150 ps. Cascodes cut to L 0.13 and 0.2 um for speed gave 4.6% mismatch at
   ss_cold and were put back to 0.2 and 0.4 um.

Bias copies at different drain voltages
   The 10 uA copies for the two mirrors ran with drains 0.2 to 0.4 V apart, which gave a systematic mismatch
   of about 2%, of opposite sign at ss_hot and ff_hot. The NMOS reference current is now copied from the
   pump's own PMOS reference, behind the same cascode.

Temperature drift of a triode replica
   The vcasn replica's triode foot moved from 0.14 V at ss_cold to 0.41 V at ff_hot, the wrong way. An rppd
   foot holds it at 0.29 to 0.31 V at every corner.

Worst point switching sides
   The mismatch bench reports, for each sample, the signed mismatch at the end of the vctrl range where it
   is largest. With the 1.2 to 1.7% tilt over vctrl centred on zero, that end changed from sample to sample,
   so the figures split into two clusters and their sigma rose to 2.0 to 2.5%, past the limit on mean plus
   3 sigma. The NMOS reference copy is now set 1.6% low, so that the worst point of every sample stays at
   vctrl 0.4 V. Note that this trades a larger systematic error at that end for a single-sided spread. The
   cause, a current device near the edge of triode behind a cascode with a gain of about 20, is still there.

Ripple and slope at ss_cold (open)
   In the whole CI run, ss_cold reads 3.5 to 3.8 mV of ripple and a slope error of 15 to 24%, where every
   other corner reads at most 2.3 mV and 10%. The current into the filter at the null phase shows why: for
   the first 300 ps of the reset overlap the net current is +50 to +77 uA, and for the rest -37 to -43 uA.
   The down side turns on later than the up side and also turns off later, so each cycle carries a lobe of
   about +-20 fC that cancels only on average. The cause is the extra latency of the down side's cascode
   gate drive at low temperature and low supply. The fix, not made yet, is to match the two sides' gate
   delays (or to delay the up side's drive by the difference) and to bring the turn-on inside the shortest
   overlap.

Buffer, filter and preset
-------------------------

Folded branch out of saturation
   With 16 um top devices and sinks, the buffer's folded branch was 29 to 157 mV out of saturation at ss_hot
   and ff_hot. The tops and cascodes are now 48 um, the NMOS cascodes 16 um, and the PMOS reference
   resistor drop was cut from 0.2 to 0.16 V.

Dump error with single-side steering
   With 25 uA tails and narrow pairs, dump sat 46 mV from vctrl on average (61 mV peak) at ss_hot, vctrl
   0.7 V, with fb leading by 500 ps every cycle. Wider pairs (gm/ID 19 at 105 C) and 30 uA tails bring it
   to 20 to 30 mV.

Buffer leakage in power-down
   Pulling the cascode mirror node to vdda put the whole supply across the off long-channel NMOS cascode and
   sink, with no short device in that path, so the buffer took 0.27 uA at ff_hot. A shared L 0.13 um switch
   under the sinks brings it to 0.062 uA.

Wide single fingers
   A 32 um single-finger PMOS reads about 0.1 V more threshold in the kit's model than the same width in
   fingers. Buffer devices use fingers of 8 um or less.

Preset ratio
   The vctrl divider's PMOS switch was 3 um wide, about 1.6 kOhm, and the preset ratio came out at 0.41. It
   is now 32 um.

Preset leakage
   The preset took 210 nA from vdda at ff_hot when off. Smaller driver inverters and a wider C1-path NMOS,
   whose leakage balances the PMOS's, bring it to 174 nA, with a net leakage into the filter of -28 to
   +31 nA over vctrl 0.4 to 0.7 V.

Filter step at release
   At release the preset's NMOS switches opened about 1 ns before the 160 um PMOS, whose gate came from a
   2 um inverter, and meanwhile the PMOS halves of the dividers pulled both filter nodes up. C2 stepped by
   27 to 31 mV and C1 by 24 to 27 mV (hand runs of the preset with the filter, tt, ss_hot and ff_hot). The
   two switch sets are now driven by paths of two stages each, a pass gate standing in for an inverter in
   the NMOS path, with final drivers sized for their gates. The step is 5.5 to 6.7 mV on C2 and 4.4 to
   5.3 mV on C1 at the five corners, most of it the PMOS switches' channel charge. A 12 um vctrl switch at
   L 0.13 um cut the step on C2 to 4.7 mV but took the net off leakage into the filter at ff_hot to 59 nA,
   past the 50 nA of the budget, so the 32 um switch at L 0.3 um stays.

Benches and simulator
---------------------

Bias source impedance read as current
   With the bench's 1 MOhm placed across a 10 uA source fed from vdda, the pin at about 0.5 V drew 0.7 uA
   more, and Icp read 105 to 113 uA at the corners, half of the slope row's margin. With the 1 MOhm to vss
   the error changed sign. The benches now model the chip's bias source as 10 uA at 0.5 V with 1 MOhm
   and 0.5 pF of output impedance to vss, so only the pin's excursion from 0.5 V moves the current.

Power of the bias input
   ``.meas avg par('v(ibias)*i(vbias_pin)')`` needs a vector that the control block's ``save`` list did not
   hold, so the measure failed and the sign-off voided every lock run of the first whole run. The power of
   the bias input is now the product of its mean voltage and mean current, which is exact for its steady
   current.

Analysis run twice
   A deck with a ``.tran`` line and a control block that runs it is simulated twice in ngspice's batch mode,
   and the second run's ``.meas`` parameters fail. Every deck now ends its control block with ``quit``.

Initial conditions on MIM nodes
   ``.ic`` with ``uic`` is lost on a cap_cmim node, because the kit's capacitor sits behind an internal
   55 mOhm resistor. The benches use ``.ic`` without ``uic``.
