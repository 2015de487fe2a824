* spacp_bias: pump and buffer bias currents, cascode biases and power-down

.subckt spacp_bias ibias bias_en bias_kick iref_p iref_n vcasp vcasn ibuf_p ibuf_n vdda vss

* enables to vdda levels
* The input PMOS is long because bias_en and bias_kick come from vddd, which can sit
* 0.24 V below vdda and leave that PMOS partly on.
xen1 en_n bias_en vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xen2 en_n bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xen3 en en_n vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u
xen4 en en_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xkc1 kick_n bias_kick vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xkc2 kick_n bias_kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xkc3 kick kick_n vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u
xkc4 kick kick_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u

* ibias input
* The enable switch sits under the diode, where it has full gate drive, and the
* pass gate only joins the mirror gates to the pin.
* gm/ID 6 at L 5.5u, 0.6 % sigma per copy. The gate area is kept small, so nbias
* settles in about 20 ns from bias_en.
xndio ibias nbias nbias_s vss sg13_lv_nmos w=3u l=5.5u as=0.9p ad=0.9p ps=3.6u pd=3.6u
* switches sized for a few mV at their branch current
xndw nbias_s en vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xngn ibias en nbias vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xngp ibias en_n nbias vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xnpd nbias en_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u

* NMOS sinks
xsrp iref_p nbias sink_rp vss sg13_lv_nmos w=3u l=5.5u as=0.9p ad=0.9p ps=3.6u pd=3.6u
xwrp sink_rp en vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xsbn ibuf_n nbias sink_bn vss sg13_lv_nmos w=3u l=5.5u as=0.9p ad=0.9p ps=3.6u pd=3.6u
xwbn sink_bn en vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xspf pbias nbias sink_pf vss sg13_lv_nmos w=3u l=5.5u as=0.9p ad=0.9p ps=3.6u pd=3.6u
xwpf sink_pf en vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
* about 70 uA for the vcasp replica and 20 uA for the pump's voffp level diode
xscp vcasp nbias sink_cp vss sg13_lv_nmos w=11.8u l=2u as=3.54p ad=3.54p ps=12.4u pd=12.4u
xwcp sink_cp en vss vss sg13_lv_nmos w=32u l=0.13u as=9.6p ad=9.6p ps=32.6u pd=32.6u

* PMOS sources
* gm/ID 6 at L 3u, 0.3 % sigma
xpdio pbias pbias src_pd vdda sg13_lv_pmos w=8u l=3u as=2.4p ad=2.4p ps=8.6u pd=8.6u
xpdw src_pd en_n vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=8.6u pd=8.6u
xppu pbias en vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xsbp ibuf_p pbias src_bp vdda sg13_lv_pmos w=8u l=3u as=2.4p ad=2.4p ps=8.6u pd=8.6u
xwbp src_bp en_n vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=8.6u pd=8.6u
xscn vcasn pbias src_cn vdda sg13_lv_pmos w=21u l=1u as=6.3p ad=6.3p ps=21.6u pd=21.6u
xwcn src_cn en_n vdda vdda sg13_lv_pmos w=64u l=0.13u as=19.2p ad=19.2p ps=64.6u pd=64.6u
* 20 uA for the pump's voffn level diode
xsln vcasn pbias src_ln vdda sg13_lv_pmos w=16u l=3u ng=2 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xwln src_ln en_n vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=8.6u pd=8.6u

* vcasp replica
* xrp2 is the steering cascode at the same current density. xrp1 runs in triode and
* sets 0.25 to 0.35 V across the current devices (0.45 V at ff_hot). It is narrower than
* a 0.2 V drop needs, because the current then moved 1 % over vctrl at ss_hot.
* The pump's level diodes return the cascode gate charge to the bias nets, so the
* replica's current does not move with switching.
xrp1 rep_p vcasp vdda vdda sg13_lv_pmos w=10u l=2u as=3p ad=3p ps=10.6u pd=10.6u
xrp2 vcasp vcasp rep_p vdda sg13_lv_pmos w=12.8u l=0.2u ng=8 as=3.84p ad=3.84p ps=17.6u pd=17.6u
xcpu vcasp en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u
xccp vcasp vdda cap_cmim w=55u l=55u

* vcasn replica
* xrn2 is the steering cascode at the same current density. A triode NMOS foot like
* xrp1 moved the sink drains from 0.14 V at ss_cold to 0.4 V at ff_hot, so the foot is
* a resistor. It holds them near 0.3 V at every corner. Note that at ff_hot the
* reference cascodes of both pump mirrors are left with under 0.1 V.
xrrn rep_n vss vss rppd w=2u l=42u
xrn2 vcasn vcasn rep_n vss sg13_lv_nmos w=9.6u l=0.4u ng=8 as=2.88p ad=2.88p ps=12.8u pd=12.8u
xcpd vcasn en_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u
xccn vcasn vss cap_cmim w=55u l=55u

* NMOS reference current
* A copy of the pump's own PMOS reference, with the same cascode, sources iref_n.
* Taken from pbias, the up and down currents ended 2 % apart at ss_hot and ff_hot
* with opposite signs, because the bias copies ran at drains 0.2 to 0.4 V apart.
* The enable switch sits between the copy and its cascode, where its source is near vdda
* and it has full gate drive, and its few mV only move the long copy's drain.
* It is eight fingers of the pump's PMOS mirror, 40 uA, for the 1:2.5 NMOS mirror.
xcpy cpy_m iref_p vdda vdda sg13_lv_pmos w=64u l=2u ng=8 as=19.2p ad=19.2p ps=68.8u pd=68.8u
xcpyw cpy_s en_n cpy_m vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xcpyc iref_n vcasp cpy_s vdda sg13_lv_pmos w=6.4u l=0.2u ng=4 as=1.92p ad=1.92p ps=8.8u pd=8.8u

* pump mirror gates in power-down
xrppu iref_p en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u
xrnpd iref_n en_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=1.6u pd=1.6u

* cascode bias kick
* While bias_kick is high, vcasp is pulled low and vcasn high. Left to slew at 70 uA on
* 4.5 pF, they held the reference cascodes off and both mirror gates overshot.
* Each pull is a stack of two, to keep their leakage out of the power-down budget.
xkcp1 vcasp kick kick_cp vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=2.6u pd=2.6u
xkcp2 kick_cp kick vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=2.6u pd=2.6u
xkcn1 vcasn kick_n kick_cn vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xkcn2 kick_cn kick_n vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u

* PMOS mirror kick
* While bias_kick is high, a short diode near the reference's current density and twenty
* times its current is joined to iref_p, so the large gate net lands near its final
* voltage instead of slewing from 10 uA. The NMOS kick below works the same way on iref_n.
xkpd kick_pre_p kick_pre_p vdda vdda sg13_lv_pmos w=128u l=1u ng=16 as=38.4p ad=38.4p ps=137.6u pd=137.6u
xkpu kick_pre_p kick vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xkps sink_kp nbias vss vss sg13_lv_nmos w=11.6u l=1u as=3.48p ad=3.48p ps=12.2u pd=12.2u
xkpw kick_pre_p kick sink_kp vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=8.6u pd=8.6u
xkpt1 iref_p kick kick_pre_p vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xkpt2 iref_p kick_n kick_pre_p vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u

* NMOS mirror kick
* Its current comes from nbias through a mirror of its own. Fed from pbias, it started
* only once pbias had settled, too late for the kick window. The kick switches sit on the
* drain side, because on the source side their turn-off lifted nbias by 50 mV through the
* gate-source capacitance of xkps and xkms.
xkms sink_km nbias vss vss sg13_lv_nmos w=11.6u l=1u as=3.48p ad=3.48p ps=12.2u pd=12.2u
xkmw kick_mid kick sink_km vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=8.6u pd=8.6u
xkmd kick_mid kick_mid vdda vdda sg13_lv_pmos w=40u l=0.5u ng=5 as=12p ad=12p ps=43u pd=43u
xkmu kick_mid kick vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xknd kick_pre_n kick_pre_n vss vss sg13_lv_nmos w=80u l=2u ng=10 as=24p ad=24p ps=86u pd=86u
xknp kick_pre_n kick_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.1u pd=1.1u
xkns kick_pre_n kick_mid src_kn vdda sg13_lv_pmos w=40u l=0.5u ng=5 as=12p ad=12p ps=43u pd=43u
xknw src_kn kick_n vdda vdda sg13_lv_pmos w=40u l=0.13u as=12p ad=12p ps=40.6u pd=40.6u
xknt1 iref_n kick kick_pre_n vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u
xknt2 iref_n kick_n kick_pre_n vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=4.6u pd=4.6u

.ends spacp_bias
