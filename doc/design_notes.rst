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
   overlap, about 1.4 fC (0.3 mV on C2) at 3 uA and 480 ps. With the detector as now built (reset
   resistor 21 um, direct pull-up of the reset tap) the overlap is 254 ps at ff_hot, 334 ps at tt and
   494 ps at ss_cold (``signoff sim`` of the range bench).

Pulses ended by their own input
   The stage after x was NAND(x, clk) with pull-ups gated by the clock, so a pulse could last only while
   its own input was high. On the range bench the landed detector's 3 ns errors were 76 ps (fast corners)
   to 360 ps (ss_cold), and its 5 ns cases took the wrong side, 9000 to 9500 ps off. y is now held
   through the low clock phase by a weak keeper driven from the reset tap, which x overpowers, so only the
   reset ends a pulse. At ff_hot a floating high x droops from 1.32 to 1.14 V in 10 ns, so the hold lasts
   well past one reference period (hand run).

Five nanoseconds at the slow corners
   With the keeper alone, the 5 ns cases still failed at ss_cold and ss_hot (9017 and 9098 ps). The reset
   released 1.38 ns after the later edge and x needed about 0.3 ns more to recharge, so a ref edge 1.4 ns
   later found x unarmed. x now recharges through 1 um devices, the reset tap is pulled up directly when a
   pulse ends, and the reset resistor went from 24 to 21 um to keep the overlap. The reset falls 1.19 ns
   after the later edge and x is armed 250 ps before the next clock edge.

Glitch from a NOR input gate
   Blocking the inputs with a NOR, so that the blocked state was a low at the vdda boundary, held the
   clock high in power-down, and at power-down entry both up and dn rose to 1.38 V at ff_cold (hand run).
   The NAND input gates are kept, and one inverter on vddd and one on vdda follow each, so a blocked input
   crosses as a low and the clock stays low.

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

Equivalence through the release flop's own clock gate
   The seq_flow bench proves the project's netlist, from which ``cells/spacp_seq.spice`` is written, equal
   to the flow's synthesis and final netlists. Yosys's ``clk2fflogic`` lets a flop's output follow its clock
   within the same step, and the release flop's clock gate takes that output, so the first proof stopped at
   a combinational loop through gated_clock. Each flop now samples on a global step when its own clock has
   risen since the step before and changes one step later (``flow/ff_unit_delay.v``), which keeps the gated
   and inverted clocks as they are.

Miter refuted at power-up
   With every flop free at power-up the two netlists start in unrelated states, and ABC refuted the first
   miter in frame 0. The miter now compares the outputs only once pd has been high, which is how the chip
   defines its state. ABC's ``dprove`` then took 30 s, one of its engines ending undecided before another
   closed, while ``pdr`` closes in 0.1 s. The script accepts nothing but pdr's "Property proved".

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
   so the figures split into two clusters and their sigma rose to 2.0 to 2.5%. The NMOS reference copy was
   then set 1.6% low, which traded a larger systematic error for a single-sided spread. That offset is gone
   again, and the spread is cut by gate area instead (below). The tilt itself, 0.9 to 1.5% on the
   schematic, is still there: a lower nshare made it worse and a wider triode foot in the vcasp replica
   did nothing.

Idle current stranded on dump
   The mismatch bench held one side steered into vctrl, so the other side's idle current had nowhere to go
   but dump, which collapsed, and the off cascode leaked 0.2 to 0.45% of Icp from vctrl. The bench now
   takes the up/down difference with both sides steered into vctrl at once, and the mean of the two
   currents from single-side runs, where a small error only scales the figure.

Spread of the up/down mismatch
   With a 1:10 NMOS reference fed by a 16 um copy, sigma was 1.01% at ss_cold (30 samples,
   ``signoff sim``). The NMOS reference is now 8 fingers of 5 um fed at 40 uA by a 64 um copy (1:2.5), and
   sigma is 0.77% (0.85% with another seed).

Down side late at ss_cold
   In the landed pump the NMOS output gate reached its off level 870 ps after dn fell, because a 2 um
   device pulled it to noff, and the two sides swung unequal voltages at unequal times. ss_cold read 3.5 mV
   of ripple and 23% of slope error, and vcasp and vcasn moved by +22 and -16 mV while switching. Both
   sides are now driven by identical phase splitters (two inverters for the true output, an inverter and a
   pass gate for the complement, and a weak cross-coupled pair that lines up their crossings). Each
   cascode gate swings between its bias and a local off level one diode drop away (voffp above vcasp,
   voffn below vcasn). Each diode carries a fixed 20 uA that ends in its bias net, so the gate charge only
   changes the diode's current, and the bias nets move by under 5 mV at every corner. On the schematic the
   ripple is 0.45 to 1.56 mV at every corner and vctrl.

Dummy cascodes on vctrl
   Half-size dummy devices on vctrl, driven in antiphase to cancel the output cascodes' overlap charge,
   turned on or off depending on vctrl: at ff_hot and vctrl 0.4 V the NMOS dummy was fully on and a
   172 uA spike went into vctrl. They were removed, which also cut the ripple at zero phase from 1.35 to
   1.14 mV.

Off level from a resistor
   An rppd level shift for a 0.3 V off swing left the PMOS off devices with 0.46 V of drive, so the
   cascode gates stayed near vcasp and 227 fC a cycle went the wrong way (hand run, ss_cold). The diode
   levels were kept.

Make-up current for vcasn
   The voffn sink first had a series switch gated by iref_n, which dropped 0.18 V, and vcasn's make-up
   current came from a copy whose current varied with corner. vcasn fell from 0.83 to 0.59 V and nshare
   to 0.06 V at ss_cold. The series switches are gone, and 20 uA comes from an L 3 um pbias copy with its
   own enable switch.

Remaining steering skew
   The down side still steers 30 to 45 ps after the up side at the slow corners (2 to 6 ps at the fast
   ones), because the NMOS cascode gate's on device is a PMOS with only vcasn of drive. The up side's on
   devices went from 4 to 2 um to meet it. Being almost a pure delay, the skew is absorbed by the lock.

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

Dump away from vctrl during acquisition
   The buffer holds dump at vctrl only while the two idle currents nearly cancel. During acquisition from
   a bench VCO started 40 MHz fast at ss_cold (lock bench deck by hand, on the drawn core at 67bb4d6),
   vctrl fell to 0.29 V and the down pulses ran for several nanoseconds each cycle, so the PMOS idle
   current was left on dump for most of the cycle. The folded branches sink only 30 uA, and dump stood up
   to 450 mV above vctrl for a few hundred nanoseconds. Dump was back within 7 mV by 0.8 us and the loop
   locked at 1.9 us. It only costs acquisition time, because at lock both sides steer together and dump
   carries their difference alone. No fix is made. The dump-lead row covers the case that matters at lock,
   a steady lead or lag of 500 ps with 4% of mismatch, where dump must stay close enough for the slope.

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

Drawn core
----------

Mirror dummies counted as devices
   The first extraction had one NMOS and one PMOS more than the schematic, because the mirror dummies had
   their gates on iref_p and iref_n and only dummies with every terminal tied are dropped. Their gates are
   now on the source net.

Guard ring corners
   Contacts overlapped where the guard ring's sides met (CntB.a1, M1.c1, Cnt.b). The sides now abut and
   their contacts are centred on each side.

Well taps too far from the channel
   The n-tap strip was placed above the 37 um resistor group, more than 20 um from the PMOS beside the
   channel, and LU.a failed in 23 places. The tap height now follows the groups in the vdda well only.

Ripple from the first wiring
   The first layout read 1.78 mV of ripple at tt and vctrl 0.4 V where the schematic read 1.02 mV, from
   coupling between switching nets and vctrl. vctrl now runs between the vss and vdda tracks, tracks are on
   a 1 um pitch and the driver drops were 1.2 um apart, and the extracted core read 1.00 mV there. The
   drivers have since moved beside their cascodes (below).

Long mirror source straps
   A 0.3 um strap along the 150 um mirror would drop an estimated 2 to 5% of the current, which a
   capacitance-only extraction can't show. The source straps are 1.5 um wide and fed at their middle.

Shared drain nodes loaded by straps
   nshare carried 79 fF and pshare 53 fF because their straps ran the whole group beside the reference's
   drain strip. Each strap now reaches only its own strips (42 and 38 fF before the NMOS reference grew).

Slope near zero on the extracted core (open)
   On the extracted core the charge slope near zero phase error reaches about 2 Icp: 106.5% at tt and
   vctrl 0.55 V on the merged extraction of the first drawn drivers, with the bench's precise near-zero
   runs, where the schematic read 1.8%. The cause is the wiring of the down side's steering
   drivers. Removing capacitors from the merged netlist (6-cycle runs at tt) gave:

   .. list-table::
      :header-rows: 1

      * - Capacitors removed
        - Slope error, -10 to 0 / 0 to +10 ps
      * - all
        - -11.9 / -6.2%
      * - down drivers and cascode gates
        - +2.7 / +3.0%
      * - up drivers and cascode gates
        - +47.8 / +35.6%
      * - down drivers only (dn_f1, dn_t, dn_f)
        - +11.0 / +10.3%
      * - none, with the 20 driver devices twice as wide
        - +29.4 / +32.4%

   dn_t, dn_f and dn_f1 carry 39, 35 and 24 fF of wiring, most of it in each terminal's drop across the
   26-track channel, against 2 and 4 um inverters and a pass gate. Within the 337 ps overlap at tt the
   down steering never settles (gate_nout peaks 12 to 30 mV short of vcasn, where the schematic overshoots
   by 90 mV), so the down side's charge moves 2.8 Icp per ps of pulse width. The detector is not involved
   (its net width follows the phase error at 1.01 to 1.03 ps/ps).

   Four changes were tried, each read at tt and vctrl 0.55 V with ``signoff sim`` of the slope bench:

   .. list-table::
      :header-rows: 1

      * - Drawn core
        - Slope error
      * - the two sides far apart, every up-to-down coupling removed (Magic's extraction, 6-cycle bench)
        - 15 to 41% (tt, ff_cold, ss_cold)
      * - each driver's PMOS above its NMOS (dn_t and dn_f still 34 and 36 fF)
        - 56.5%
      * - each side's driver chain in the row of the cascodes it drives, inner nets on tracks beside it
        - 56.6% (ss_cold 119.8%, the down side 38 ps late)
      * - the same, with a free track between each splitter's outputs and splitters twice as wide
        - 10.52% (tt 0.4 V 9.99%, ss_cold 6.66%, ff_cold 14.11%)

   The last is the drawn core now. Its splitter nets carry 25 to 35 fF and its gate nets 15 to 21 fF, and
   no up-to-down coupling is left. With 25 fF on each splitter net and 20 fF on each gate net added to the
   schematic, the first splitter sizes read 31.7% at tt and the doubled ones 6.5%, so the wiring alone
   explains the failure. At ff_cold the up side now steers 13 ps after the down side. A 4 um up on-device
   brought ff_cold to 11.1% and tt to 10.1% but was not taken without its other checks. The wiring could
   come well under 10 fF only with a hand-packed driver cell wired in Metal1. The row charge_slope_drawn
   holds the point at tt on the extracted core and stands open. The dump-lead case read 39.6% on the
   extracted core of the first drawn drivers, for the same reason, so its row, like charge_slope, is
   judged on the schematic, as the specification holds the slope.

Merged fingers
   Magic extracts the drawn core finger by finger (228 fingers), which made each run about 2.5 times as
   slow as the schematic. ``layout/merge_fingers.py`` merges the fingers of each device into one instance
   with ``m`` and keeps every parasitic capacitor. Merging into ``ng`` with the summed width instead
   under-counted the gate capacitance by 11% and a shared drain node's by 17 to 26% (small case of the
   idle cascode and the PMOS current device), while ``m`` matched the finger-by-finger netlist to every
   printed digit. With ``m`` all fingers of a device share one mismatch draw, where the finger-by-finger netlist draws each
   finger apart. The 30-sample mismatch at tt (``signoff sim`` and hand runs with the same seeds, commit 3b7c144)
   read -2.68 to +1.64% on the merged netlist and -2.94 to +1.99% finger by finger (sigma 0.72 and 0.82%), a difference that 30 samples can't resolve but that
   leans the optimistic way, so the merged netlist is not shown to be conservative for mismatch. A 1.2 us
   piece of the lock run at tt took 798 s on the merged core against 824 s on the schematic.

Model
-----

Charge near zero phase error
   The model was first fitted at 0 and +-300 ps only, which makes its charge a straight line between them.
   At tt it then read -11.85 fC at -100 ps and 0.4 V where the transistors read -12.40 fC, 4.5% off (hand run
   of that first version of the model bench). The charge grows faster than Icp within about 50 ps of zero,
   for the same reason as the drawn slope near zero. The bench now fits at +-50 ps as well, and the worst
   difference at +-100 ps is 0.7% at tt and 3.3% at ss_hot (``signoff sim`` of the model bench at every
   corner, commit c5ebf7e).

Lagging pulse width
   The reset comes later when both edges arrive together. At tt both pulses were 332.5 ps wide at 0 ps,
   while the lagging pulse was 317 to 319 ps from 50 ps of phase error on, so one fixed reset delay made
   every lagging pulse 15 ps too long away from zero. The model's reset delays are now a table against the
   separation of the two rises, fitted at the five fit phases.

Sink mirror fault held by its headroom
   The planted sink mirror fault draws the NMOS reference with two fingers instead of eight, which on paper
   makes the down current four times the up current. The sink's cascode and current device run out of
   headroom first, and the model bench's DC runs of the faulted extraction read 2.5 to 2.9 times (ss_hot to
   ff_cold, hand runs). On the model that gave -55.8 dBc at tt and -63.4 dBc at ss_cold, both inside the
   limit, while the model missed the transistors at +-100 ps by 3.5% at tt and 13.0% at ss_cold, because the
   faulted core's charge per cycle was still moving by 1 to 4 fC a cycle where the model had settled
   (``signoff sim`` of the model bench in a patched copy of commit c652774, tt and ss_cold). The fault's
   entry therefore expects model_agreement to fail. With the lags, the patched copy of commit 718bfa4 read
   12.96% and -55.97 dBc at ss_cold.

Ripple shape at the null
   The model's fundamental at the null read 0.6 to 0.75 of the ripple bench's at tt and 2.5 to 5 times it at
   ss_cold (commit c5ebf7e). At the null each side's pulse carries about 33 fC and the two cancel, so the
   fundamental that is left depends on how far apart in time the two currents sit, about 2 uV per ps at tt.
   The model placed each side's current between the crossings of its cascode gates and put the rest of its
   charge on C2 at turn-off. On the drawn core the current reaches vctrl 60 to 115 ps after the gates cross,
   and the up side's up to 30 ps later than the down side's. Timed by the gates, the model's up pulse
   started too early against the down pulse, and the fit, which sees only net charge, made up for it with
   turn-off charges, so the two sides balanced in charge but not in time. The filter's R and C (within 2%
   of an AC run of the core at fref), the window and detrending (the ripple bench's own),
   the null (0.1 to 1.7 ps from the ripple bench's) and the charges against width were not the cause (hand
   analysis of the model bench's runs at commit 52dc8be). Each side's current now follows its gates by a
   lag, a table against vctrl, and the model bench fits the lags to the fundamental of vctrl in its fifteen
   fit runs. The model now agrees with the ripple bench within 3 dB at twelve of fifteen points, and at
   ss_hot within 2.9 dB low and 3.7 dB high of hand runs at a tighter tolerance (``signoff sim`` of both
   benches at every corner, commit 718bfa4, and the hand runs in the real-number model's document, Against
   the transistors).

Lags as a line in vctrl
   Each side's lag is fitted as a straight line in vctrl over all fifteen fit runs. One pair of lags for all
   vctrl points read 6.0 uV at ss_hot 0.4 V against 17.4 uV on the transistors, because the down side's lag
   grows towards 0.4 V there, where the sink has the least headroom. Lags fitted at each point from its own
   five runs put ss_hot 0.55 V at 1.4 uV against 5.8 uV, because there the two sides cancel within a
   picosecond or two of lag difference, and five runs don't pin it that closely (hand runs of the bench's
   fit on the fit runs of commit 52dc8be).

Leakage on one side of the agreement
   The model testbench's charge per cycle included the preset paths' leakage, which the core runs' ammeter
   does not see. At ff_hot the leakage reaches -31 nA at 0.7 V, 0.2 fC a cycle, and the bench read
   ``fit_residual_fc`` 0.243 and ``charge_error_pct`` 2.73% there (commit 52dc8be). The bench now compares the
   pump's charge alone, and reads 0.066 fC and 1.36% (commit 718bfa4). The model's null search still counts
   the leakage, because at lock the loop nulls both.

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

Supply level lost between runs
   The mismatch bench kept the supply level in a vector, which ngspice drops when the second dc sweep
   starts a new plot, so every run was voided. The level is now kept in a ``set`` variable.

A range bench that passed a broken detector
   The first range bench ran six detectors side by side in one transient and read the landed detector's
   5 ns case as 0.05 ps at tt, because a pulse still high when the window opened gave a negative width that
   cancelled. The bench now runs one detector in a loop of six runs, counts a negative width against the
   figure, and gives no figure when a measure fails.

Null search on unsettled runs
   The ripple bench's 10-cycle search runs left 0.1 to 0.6 fC a cycle at the null it found, because the
   charge per cycle was still settling. The search now runs 16 cycles and averages the last 4, from a first
   step that takes the slope as Icp, and at tt it agrees with the 100-cycle run within 0.001 fC.

Slope figure from integration error (attempt 3 on charge_slope)
   The slope bench's ±10 ps points differ by only 1 fC a cycle, and at the configuration's reltol of 1e-4
   a single cycle's charge jumped by up to 0.15 fC with the time steps. The whole run of 60894c8 read
   12.2, 10.9 and 11.5% at ss_cold 0.55 V, ss_cold 0.7 V and ss_hot 0.4 V. At ss_cold 0.55 V fully settled
   16-cycle runs still read 10.5 and 11.1% at reltol 1e-4, -1.0 and +1.4% at 1e-5, and -2.4% on both
   segments at 1e-6, which 1e-7 confirmed within 0.5 points. The bench's runs at -10, 0 and +10 ps (and
   the split-supply pair) now run their last 8 cycles at reltol 1e-6 around each pump pulse (see
   ``doc/timing.rst``), and the bench fails if the near-zero slope still moves by more than 1% of Icp
   between the last 4 cycles and the 4 before. Every point
   then meets the row, at 1.8 to 8.0% (``signoff sim`` at every corner and vctrl), and the two attempts
   on the pump before this one (the identical phase splitters, the diode off levels) had been chasing
   part of a numerical error.


Fundamental of the ripple bench at reltol 1e-4
   At the configuration's reltol the ripple bench's charge per cycle is off by 0.01 to 0.3 fC, so its null is
   off by up to 3.3 ps and its fundamental by up to 7 uV. At ss_cold 0.4 V it read 28.1 uV at 28.4 ps, where
   runs at reltol 1e-5 with a 10 ps step cap read 21.2 uV at 25.1 ps, and at ss_hot 0.55 V 10.7 uV, where
   reltol 1e-6 read 5.8 uV (hand runs at commit 52dc8be). Within one run, the fundamental of vctrl and that of
   the filter's response to the ammeter's current differ by 2 to 7 uV as well. The ripple row reads the peak
   to peak and keeps its margin, but a fundamental of 5 to 20 uV is known only to a few uV. The model bench
   fits its lags to the fundamental of vctrl, as the ripple bench reads it, not to the ammeter's current.

Stop conditions that stay armed
   In ngspice a ``stop when`` condition stays set after it fires, so a run resumed after a stop stopped
   again at its next time point, and the early data ended there (lock bench and slope bench, hand runs).
   Both benches now ``delete all`` before they set the next stop and resume. A run cut short this way
   fails the bench, because its measure windows lie past the end of the data.

Planted fault judged on a stale extraction
   In the whole run of eb21f76 the compensation fault was patched into the schematic and the layout
   script, but the macro's configuration simulates the merged extraction, which the fault's entry did
   not rebuild, so signoff found the extraction no longer matched the patched schematic and the fault
   gave no figure. The entry now runs ``make layout extracted`` on the patched copy.

Lock file judged mid-run (found by reading the deck, not seen in a run)
   The lock deck wrote lock.txt, the file that the post judges, at every check inside its loop. Had
   ngspice died after a check, the post could have judged that partial record. The checks now write
   lock_check.txt, and lock.txt is written once, after the loop (commit ec0aba7), so a run that dies
   inside the loop leaves no lock.txt and the bench fails.

Parameter names in Icarus
   Icarus 13 reads ``"\r"`` in a string literal as a plain r, and evaluates a string case expression as an
   empty vector, so that every name matches the first case item. The model's first parameter reader cut
   ``t_reset_up`` at its r and then took every name for ``vdda``. It failed, as a garbled file must, but on
   a sound one too. Names are now compared one by one with ``==`` and blanks are tested by their character
   codes.

Lock at a false equilibrium
   The lock deck ran wholly at reltol 1e-3, where a pump pulse's charge is off by up to about 1 fC a
   cycle, 10 ps of phase at Icp. On the core at ss_cold, vctrl 0.4 V and +28 ps, a run at 1e-3 read
   0.93 fC a cycle more than a run at 1e-6, and at tt, 0.6 V and +17 ps, 0.29 fC more (``signoff sim
   benches/tolerance.toml tolerance``, commit 678408d). The error changes with the pulse widths, so the
   closed loop settles where the pump's charge and its error add up to zero, which can lie 20 ps from
   the null. The lock run of 67bb4d6 at ss_cold held at +46.0 ps and was judged locked, where the
   ripple bench puts the null at 27.8 ps (``signoff sim signoff/spacp.toml lock --corner ss_cold``),
   and the review of the drawn core (Design review of the spacp plan, Review of the drawn core) saw a
   run at the same corner sit at +11 ps for 1.5 us and then step to +28 ps. The deck now runs at 1e-3
   only until the loop is near lock, and then runs each pump pulse with trapezoidal steps at reltol
   1e-4 and trtol 1, within 0.03 fC a cycle of reltol 1e-6 at both corners. The post judges that part alone (``doc/timing.rst``). The locked offset then
   lands near the ripple bench's null at the lock's vctrl (0.458 vdda + 0.05 V), interpolated between
   its points at 0.4, 0.55 and 0.7 V:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Lock vctrl
        - Ripple bench's null
        - Locked offset, reltol 1e-3 (67bb4d6)
        - Locked offset, tight part (9653b6f)
      * - tt
        - 0.600 V
        - 17.2 ps
        - +15.4 ps
        - +19.1 ps
      * - ss_cold
        - 0.545 V
        - 27.8 ps
        - +46.0 ps
        - +32.5 ps

   The nulls come from ``signoff sim signoff/spacp.toml ripple --corner ss_cold`` and the same at tt
   (commit 67bb4d6, 15.9, 17.8 and 16.0 ps at tt, 28.4, 27.8 and 25.5 ps at ss_cold). Its search runs at the configuration's reltol
   1e-4, so the nulls may be a few ps off themselves. The fixed-phase runs at 1e-6 above read +0.31 fC
   a cycle at ss_cold, 0.4 V and +28 ps, which puts the null there near 25 ps, 3 ps under the bench's,
   and -0.07 fC at tt, 0.6 V and +17 ps, which puts it near 17.7 ps. At tt the 1e-3 run ended near the
   null by chance, after it had wandered from -15 to +20 ps between 1.8 and 3.8 us. At ss_cold the
   window that met the lock criterion still held the end of the loop's settling: the offset fell from
   +32.7 ps at 3.5 us to +31.7 ps at 3.8 us, and its decay extrapolates to about 30 ps.

Two layout builds at once
   The project's CI run of commit a2f49a9 failed in its faults phase: two planted faults each rebuild
   the layout in their own copy at the same time, and one build stopped in the kit's PCell library
   with "No such file or directory: '/tmp/via_stack_code_pre.py'". The library writes each
   preprocessed module under a fixed name in the temporary folder, loads it and removes it, so two
   klayout runs at once race on one file. Each klayout run of the layout script now has a temporary
   folder of its own; two builds from empty PCell caches, started together, both ended with exit 0.

Datasheet generator blind to aligned measure lines
   The first pass of ``tools/datasheet.py`` over the whole run of 45f94ff stopped with "pdown/ff_hot prints
   no current_ua": ngspice prints a ``.meas`` result padded to a column (``current_ua          =  1.6e+00``),
   and the generator took only ``name = value`` with single spaces. It now takes any spaces around the
   sign, still refuses a line with text after the value (a windowed measure's ``from= to=``), and a unit
   test holds both cases. It failed loudly, so no figure in the datasheet came from the old pattern.

Faults' reruns on idle cores
   In the whole run of 45f94ff the sink mirror fault reran the model bench at five corners, two at a time
   as signoff runs a fault's rows, one ngspice each, and the faults' phase took 20 minutes of a 96.5-minute
   run with six cores idle. The model bench now runs its 21 core runs four at a time; the run of 7004e72
   printed the same figures and its faults took 5.4 minutes (``doc/timing.rst``).
