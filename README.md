# spacp

spacp is the phase detector, charge pump and loop filter hard macro of the 10 GHz clock-multiplying PLL in a
156.25 MHz optical-link chip, on IHP SG13G2 with the 1.2 V MOS devices only. The loop multiplies by 64 with a
VCO gain of 500 MHz/V, a pump current of 100 uA and a fixed filter of 8 kOhm, 80 pF and 5 pF. Its main figure
is the ripple on the control node at lock, because that ripple sets the reference spur. The macro powers down
and wakes on its own sequence.

```
make demo    # the whole macro wakes from power-down and locks a bench VCO at tt; plots it in build/demo/lock_tt.png
make test    # builds everything from source, runs the unit tests and the whole sign-off
```

Both commands install the Python packages they need (requirements.txt) on a fresh machine. `make demo`
builds the drawn core and its extraction first; in a fresh clone with an empty HOME it ran to its end in
40.0 minutes at commit 099e9a5 and in 34.4 minutes at commit c9cc919 (one core, the same lock at +19.1 ps). They use ngspice, Yosys, Icarus Verilog, KLayout (the kit's PCells and DRC),
Magic and Netgen (extraction and LVS), OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP
SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not
contain. `make test` signs off two configurations: `signoff/spacp_cp.toml` (the drawn pump core, kind analog)
and `signoff/spacp.toml` (the whole macro, kind models, with the drawn core simulated from its extraction). The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off. While a row of `signoff/pending` is open, the verdict is SIGNOFF OPEN.

## Results

The table sums up the datasheet (`doc/datasheet.rst`), which gives every corner and each netlist source.
Its figures come from the whole CI run of commit 45f94ff (`.ci/run` in a fresh clone with an empty HOME,
both configurations), at the corners named: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 105 C,
wcs passives), ff_cold and ff_hot (1.32 V, -40 and 105 C, bcs passives). The macro's benches simulate the
drawn pump core from its extraction (Magic, capacitance only, with each device's fingers merged by
`layout/merge_fingers.py`) and the other blocks from their schematics with junction areas. The slope
benches, whose row the specification holds on the schematic, simulate the schematic core, and one point
of the slope is also held on the extraction as a row of the project's own.

| Row | Limit | Result | Netlist | Status |
|---|---|---|---|---|
| Drawn core: DRC, LVS | clean, match | no violation; devices and 12 ports match | layout | met |
| Drawn core: buffer phase margin | 55 deg | 67.0 deg at least | extracted | met |
| Up/down current mismatch, mean +-3 sigma, 30 samples, vctrl 0.4 to 0.7 V | +-4% | -3.57 (ss_hot) to +2.90% | extracted | met |
| Ripple at lock, vctrl 0.4, 0.55 and 0.7 V | 2 mV | 0.39 to 0.97 mV (ff_hot, 0.7 V) | extracted | met |
| Reference spur from the model's ripple fundamental, vctrl 0.4, 0.55 and 0.7 V | -55 dBc | -81.3 dBc at worst (ff_hot) | model fitted to the extracted core | met |
| Model against transistors, net charge per cycle at +-100 ps | 5% | 0.75 to 2.81% (ss_hot) | model, extracted core | met |
| Slope of charge against phase error, -500 to +500 ps | 10% | 1.9 to 8.6% (ss_hot, 0.7 V) | schematic | met |
| Same, tt, vctrl 0.55 V (project's own) | 10% | 9.96% | extracted | met |
| Same, every corner and vctrl, outside CI (`make slope-drawn`, commit f78a003) | 10% | 6.3 to 9.96% at tt and ss; 10.6 to 13.4% at ff_cold and ff_hot | extracted | open |
| Buffer phase margin, vctrl 0.4, 0.55 and 0.7 V | 55 deg | 67.0 deg at least (ff_cold) | extracted | met |
| Wakes, presets, releases and locks, from a free-running VCO | locked | locked at all five corners, lock shown 3.09 (ff_cold) to 3.68 us (ss_cold) into the run, phase offset +6.4 to +32.5 ps, 1.9 to 5.8 ps after the ripple bench's null | extracted core | met |
| Active power at lock, tt | 1.0 mW | 0.702 mW | extracted core | met |
| Control node 200 ns after wake, three cases | 5 mV | 0.27 mV at most (ss_hot) | extracted core | met |
| Power-down current, ff_hot, ref running, bias pin included | 2 uA | 1.60 uA | extracted core | met |
| Same, vddd at 1.08 V (project's own) | 2 uA | 1.48 uA | extracted core | met |
| Detector range, fb 1, 3 and 5 ns either way (project's own) | 50 ps | 4.5 to 13.3 ps (ss_hot) | extracted core | met |
| Slope at +-500 ps with 4% mismatch either way, ss_hot, 0.7 V (project's own) | 10% | 8.5% | schematic | met |
| Sequencer bench around the model | 0 failures | 0 | RTL (Icarus) | met |
| Sequencer reset test, unknown outputs | 0 | 0 | RTL (Icarus) | met |
| Sequencer through the stock OpenROAD flow, slow and fast corners, 5% derate | no violation, slack >= 0 | 0 violations, setup 1.45 ns, hold 0.14 ns | routed | met |

"extracted core" means the whole macro on transistors with the drawn core from its extraction. In that
run both configurations ended in SIGNOFF PASS, the planted faults of both were caught, and `.ci/run`
exited 0 after 96.5 minutes. The whole CI run of commit 7004e72, whose model bench runs its core runs
four at a time, printed the same figures and exited 0 after 69.5 minutes (`doc/timing.rst`). The open items of the project's own,
each with its reason, are in `signoff/pending`, which CI prints: the merged mismatch draws, the bias copy
outside the drawn core, the drawn core's slope at the fast corners, and the shape of the model's ripple.
The pump's noise, scaled by the overlap duty, is estimated in the datasheet. The crossings of the
specification's ranges beyond the locked corners are in `doc/crossed_corners.rst`. `doc/lock_tt.png`
shows vctrl and the edge difference of the lock run at tt of the same CI run (written by
`tools/plot_lock.py`); the datasheet holds the other plots.

![lock at tt](doc/lock_tt.png)

## Design

Each side of the pump is a long-channel current device whose drain is shared by two cascodes. The current is
steered at the cascode gates, so the switches only ever touch cascode gates and never the output. The output
cascodes drive vctrl and the idle cascodes drive the dump node, which a folded-cascode unity-gain buffer with
NMOS and PMOS input pairs holds at vctrl. Both cascodes of a side then see the same drain voltage, and no
charge is shared at a steering edge. Each cascode gate swings between its bias and a local off level one
diode drop away, driven by a phase splitter that is the same on both sides, so the two sides steer at the
same time and their gate charge returns to the bias nets instead of moving them.

The detector's flip-flops hold a pulse until the reset, so it detects frequency over a full period either
way. The reset overlap is 254 to 494 ps over the corners (`signoff sim` of the range bench, in the design
notes on the detector), long enough for both sides to steer fully near zero phase error.

The reference spur is read from a real-number SystemVerilog model of the detector, pump and filter
(`model/spacp_model.sv`, described in `doc/model.rst`). At each corner the model bench fits it from short
runs of the extracted core (pump currents and leakage against vctrl, the filter's R and C, steering delays,
the lag of each side's current and a charge per edge against pulse width), lets the model find its own null
and settle, and takes the spur from the ripple's fundamental. Transistor runs at +-100 ps of phase error,
which the fit never sees, check the model on net charge per cycle.

The sequencer (`rtl/spacp_seq.sv`) wakes the macro in the order bias, buffer, preset and
release, at the 2nd, 6th and 8th rising ref edge after pd falls and on the falling edge of the 48th, and
then gates its own clock. When pd falls while ref is high, the input gate passes the rest of the high phase
as an edge, so every step comes one ref edge earlier. `tb/seq_bench.sv` checks the order around the
real-number model with pd raised at and between the steps. `flow/seq_flow.sh` takes the sequencer through
the kit's stock OpenROAD flow at its slow and fast corners with a 5% derate, and proves the netlist that the
transistor benches simulate equal to the flow's synthesis and final netlists.

```
               vddd            vdda
  ref --> [input gates] ---> +-----------+  up   +------------------------+  vctrl
  fb  --> [input gates] ---> | spacp_pfd |------>|       spacp_pump       |---------+--> to VCO
              ^              +-----------+  dn   | current devices, their |<-+      |
              | pfd_en            ^ pfd_en       | references, cascodes,  |  |dump  |
  pd ---> +-----------+           |              | gate drivers           |  |  +----------+
          | spacp_seq |-----------+              +------------------------+  |  | spacp_lf |
  ready <-|  (logic)  |-- bias_en, bias_kick --> +------------+  +-----------+ |  | R C1 C2  |
          +-----------+-- buf_en -------------> | spacp_bias |->| spacp_buf |-+  +----------+
                |                                +------------+  +-----------+      | vc1
                |                                      ^ ibias         ^ vctrl      |
                +-------- preset_en -----------> +--------------+ <------------------+
                                                 | spacp_preset | ----> vctrl
                                                 +--------------+
```

| Pin | Direction | Supply | Function |
|---|---|---|---|
| ref | in | vddd | reference clock, 156.25 MHz |
| fb | in | vddd | divided VCO clock |
| pd | in | vddd | power-down, active high, asynchronous, held high while the supplies come up |
| ibias | in | vdda | 10 uA bias current, opened inside the macro in power-down |
| vctrl | out | vdda | control voltage, the C2 node of the filter |
| ready | out | vddd | high once the loop is released |
| vdda, vddd, vss | supply | | 1.08 to 1.32 V each, one common ground |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; spacp_cp, spacp_core and spacp are the levels above |
| layout/ | the gdstk script that draws spacp_cp from the kit's PCells (`make layout`), and its plot |
| rtl/, flow/ | the sequencer, its synthesis to kit cells, and its OpenROAD flow with the equivalence proof |
| tb/ | the sequencer's reset test and self-checking testbench (Icarus) |
| model/ | the real-number SystemVerilog model of detector, pump and filter (`doc/model.rst`) |
| benches/ | ngspice decks and the measurement scripts of the sign-off benches, and `crossed.toml` for `make crossed` |
| tools/ | gm/ID and delay tables of the kit devices (generated, with their generator), the datasheet's results and plots |
| signoff/ | the two sign-off configurations, the locked limits and the list of open items |
| tests/ | unit tests of the measurement and layout code, and the planted faults |
| doc/ | datasheet, design review table, design notes, the model, budgets, crossed corners and run times |

The drawn core is shown in `doc/spacp_cp_layout.png` (written by `make layout-plot` from the GDS of the CI run of commit 45f94ff).

![spacp_cp layout](doc/spacp_cp_layout.png)
