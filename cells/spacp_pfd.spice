* spacp_pfd: phase-frequency detector with its own resettable flip-flops
.subckt spacp_pfd ref fb pfd_en up dn vdda vddd vss

* Each input gate gets its own enable buffer. With both gates on the bare
* pfd_en line, the first input's edge kicked that line and delayed the other
* input by about 1 ps in 20, which showed up as gain error near zero phase.

* ref enable buffer, vddd
* minimum widths, it only switches at wake-up and power-down
XPEr1 enb_r pfd_en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNEr1 enb_r pfd_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* twice the first stage, to hold en_r against the gate's kickback
XPEr2 en_r enb_r vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNEr2 en_r enb_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ref input gate, vddd
* ref sits next to vss, so a blocked ref only toggles a node held at vss
* near minimum, the gate only drives the 1.6 um clock inverter
XPIr1 ref_n ref vddd vddd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XPIr2 ref_n en_r vddd vddd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNIr1 ref_n en_r ref_s vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNIr2 ref_s ref vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* fb enable buffer and input gate, same sizes as ref
XPEf1 enb_f pfd_en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNEf1 enb_f pfd_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPEf2 en_f enb_f vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNEf2 en_f enb_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPIf1 fb_n fb vddd vddd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XPIf2 fb_n en_f vddd vddd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNIf1 fb_n en_f fb_s vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNIf2 fb_s fb vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* level crossing into vdda
* A blocked input must reach vdda as a low. A high at vddd would hold a vdda PMOS
* partly on whenever vdda is above vddd, about 0.9 uA per 1u inverter at ff_hot.
* So ref_n is inverted once more on vddd, and twice on vdda. clk_r then stays low
* through power-down and falls at its entry, which is no clock edge.
* 1u/0.6u like the clock inverters, the delay is common to both sides
XPLr ref_d ref_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNLr ref_d ref_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPLf fb_d fb_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNLf fb_d fb_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* clock inverters, vdda
* kept small, their delay is common to both sides and outside the overlap
XPSr clkb_r ref_d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSr clkb_r ref_d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPCr clk_r clkb_r vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNCr clk_r clkb_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPSf clkb_f fb_d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSf clkb_f fb_d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPCf clk_f clkb_f vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNCf clk_f clkb_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* up flip-flop
* x is armed while clk is low and dynamic while clk is high, which is at most half
* a reference period. y is static: while clk is low it is held by a weak keeper
* from u_r, so only the reset can end a pulse.
* 1u recharges x within about 200 ps of the reset's release at ss_cold, so that an
* edge 1.4 ns after the other side's (a 5 ns error) still finds x armed
XPAr a_r clk_r vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBr x_r rst a_r vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u pulls x under the NAND threshold about 20 ps after rst at ff_cold
XNBr x_r rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u, because the rise of y ends the pulse and is part of the overlap
XPXr y_r x_r vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2u each in series, matching the 4u pull-up for the clock edge
XNKr y_r clk_r b_r vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNXr b_r x_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* keeper
* Minimum width at L 0.5u passes at most 55 uA at ff_cold, under 5 % of the
* devices that it yields to at the clock edge and at the reset.
XPHr y_r u_r vdda vdda sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHr y_r u_r vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* up driver
* The pump's up input is 12 um of gate plus about 12 fF of drawn wire. 2.5u of NMOS
* shortens the falling edge, which counts in the overlap.
XPDr up y_r vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNDr up y_r vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* dn flip-flop and driver, same sizes as up
XPAf a_f clk_f vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBf x_f rst a_f vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNBf x_f rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPXf y_f x_f vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNKf y_f clk_f b_f vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNXf b_f x_f vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPHf y_f u_f vdda vdda sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHf y_f u_f vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPDf dn y_f vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNDf dn y_f vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* enable for the reset taps, vdda
* minimum widths, static while the loop runs
XPE enb pfd_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNE enb pfd_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reset taps
* The reset path starts two stages behind y, so y only ever sees 2 um of gate.
* A resistor hung on y pulled current out of the later side while its tap was
* still swinging, which shortened that side's pulse and gave a 5 to 10 % gain
* error within 20 ps of zero phase.
* u = up, skewed 1.5u/0.5u for a fast rise
XPUr u_r y_r vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNUr u_r y_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* t = not(u or enb). 3u pulls t and the resistor down fast, the 1u stack only
* recharges it after the pulse.
XNTr1 t_r u_r vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNTr2 t_r enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPTr2 t_r u_r t_ra vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPTr1 t_ra enb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* about 10.5 kOhm into 9.5 um of reset gate sets most of the overlap, 256 ps at ff_cold and
* 494 ps at ss_cold, so that both pump sides are fully steered before the reset
XRr t_r td_r vss rppd w=0.5u l=21u b=0
* td is also pulled up directly, by a copy of the NOR's pull-up stack. The reset
* then releases about 150 ps sooner at ss_cold, and the delay acts only on the reset's
* rising edge, where it belongs.
XPTr4 td_r u_r td_ra vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPTr3 td_ra enb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* dn tap, same sizes as up
XPUf u_f y_f vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNUf u_f y_f vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNTf1 t_f u_f vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNTf2 t_f enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPTf2 t_f u_f t_fa vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPTf1 t_fa enb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRf t_f td_f vss rppd w=0.5u l=21u b=0
XPTf4 td_f u_f td_fa vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPTf3 td_fa enb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset gate, rst = not(td_r or td_f)
* With pfd_en low both taps sit low, which holds rst high and clears both
* flip-flops. pfd_en is kept out of this gate. With an enable device here a
* series node started the first pulse after enable from a different charge,
* and that pulse came out 10 to 20 ps longer than the rest at ss_cold.
* Two 4u stacks in opposite order, so the overlap does not depend on which
* side arrives last. 8u in all for a fast rise into 6 um of flip-flop gate.
XPR1 rst td_r rst_a vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPR2 rst_a td_f vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPR3 rst td_f rst_b vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPR4 rst_b td_r vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1.5u, the falling edge only releases the reset
XNR1 rst td_r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR2 rst td_f vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends spacp_pfd
