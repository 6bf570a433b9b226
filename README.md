# POMBA

POMBA is a duty-cycled bias generator, a hard macro in SKY130 for the pulse-radio receiver of a body-area-network patch. A trimmed 10 uA constant-gm reference wakes for 5 of every 128 pulse periods. During the last two of them a cascoded replica of the receiver's tail device carries the mirrored reference current and is diode-connected through the buffer, so the MIM capacitor at the buffer's input stores the replica's gate voltage less the buffer's offset. Through the 123 hold periods that follow, the buffer wakes at each EN and drives the gated tail line, and a second capacitor holds the cascode gate line directly. Every held node is referred to VSS. The held tail current drifts less than 2% between refreshes.

```
 TRIM[3:0]    EN_BIAS         EN_BIAS, TEST               STR            BUF_EN          EN
     |           |                  |                      |                |             |
 +-----------+ vbp +-------------+ vrep     +------------------+  vhold  +----------+ vbuf +----------+
 | reference |---->| bias_mirror |--------->| hold             |-------->| buffer   |----->| gating   |--> VTAIL
 | beta mult.|     | cascode     | vcasc_in | replica + casc., |   vbn   | cascoded |   |  | switches,|
 | trim, s-u |     | mirror      |--------->| sample switches, |-------->| follower |   |  | precharge|
 +-----------+     |             | vbn_in   | dummies, VREP    |<---------------------+   +----------+
                   +-------------+--------->| preset, C_TAIL,  |  vbuf (store only)
                          |                 | C_CASC, C_BIAS   |---------------------------------> VCASC
                        ITEST               +------------------+
 CLK, RST_N, EN, TEST --> sequencer --> EN_BIAS, STR, BUF_EN, READY
```

The hold cell and the buffer are drawn in Magic from the kit's own device generators (doc/hold.png, doc/buffer.png), and the macro's testbenches simulate their extracted netlists. The reference, the bias mirror and the gating block are still simulated as schematics with estimated wire loads.

RST_N must be held low until VDD has been within 1.62 to 1.98 V for at least 1 us, because a store made while the supply still ramps holds a wrong voltage for a whole cycle.

The first store after reset or TEST lasts three periods, so that the held nodes settle from any voltage, and READY rises half a period after it ends. Later refreshes last two periods.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes how a receiver integrates the macro.

## Results

The rows below are the specification's, with the project's own rows after them. Each figure is the worst over the corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 70 C) and the temperatures that the row runs. The hold cell and buffer are simulated from their extracted layouts (Magic, capacitance only), the reference, bias mirror and gating block from their schematics with estimated wire loads, and the sequencer from its synthesised netlist, with each kit cell extracted from its own layout in Magic and an estimated wire load on every net between cells. Every core testbench first trims the reference at 1.8 V and 27 C, as production test does. The model's rows compare the real-number model, with its parameters from block runs at the same corner, with a transistor droop run on the same netlists.

Run A is `.ci/run` (`make test`) on a clean clone of commit c5bc445 with an empty HOME. It ended with SIGNOFF PASS for the hold cell and buffer and SIGNOFF OPEN for the macro, whose one failing row stands in signoff/pending, and every planted fault was caught.

| Row | Limit | Worst figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| Reference current after trim, 27 C, 1.62 to 1.98 V | 9.5 to 10.5 uA | 10.01 to 10.09 uA | ss_cold, 1.98 V (highest) | schematic | A |
| Reference current at the middle code, 27 C | reported | 7.64 to 13.04 uA | ss_cold to ff_hot | schematic | A |
| Trimmed current span over 0 to 70 C | reported | 27.04 to 27.10% | every corner | schematic | A |
| Reference start-up to within 1% | 1.0 us | 0.83 us | ss_cold, 70 C | schematic | A |
| Held tail current just after STR falls, 30 mismatch samples | 1.5% | 1.01% | ss_cold, sample 30 | extracted hold and buffer | A |
| Tail current within 2% after EN rises | 15 ns | 10.9 ns | ss_cold, 70 C | extracted hold and buffer | A |
| Held tail current droop over 64 us, 70 C | 2% | 0.074% | ss_cold | extracted hold and buffer | A |
| Droop, stretch goal | 0.5% | 0.074% | ss_cold | extracted hold and buffer | A |
| Tail current 50 ns after a 100 mV supply step | 1% | 0.72% | ss_cold, 70 C | extracted hold and buffer | A |
| Phase margin of the follower and the store loop | 60 deg | 77.5 deg | ff_hot, 0 C | extracted hold and buffer | A |
| Whole macro, tail current at every EN, typical | 3.5% | 1.28% | tt | extracted hold, buffer and sequencer cells | A |
| Whole macro, tail current at every EN | 3.5% | 1.28% | tt (ss_cold 0.86%, ff_hot 1.17%) | extracted hold, buffer and sequencer cells | A |
| Average supply current over a cycle, loads excluded, 25 ns EN | 10 uA | 9.91 uA | tt | extracted hold, buffer and sequencer cells | A |
| Model against transistors on droop, 70 C | 0.3 pp | 0.0047 pp | tt | model, extracted hold and buffer | A |
| Sequencer testbench failures | 0 | 0 | Icarus, source and synthesised netlist | logic | A |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus, source and synthesised netlist | logic | A |
| Sequencer detailed-route violations | 0 | 0 | OpenROAD, slow and fast corners | routed sequencer | A |
| Sequencer setup slack, 5% derate | 0 ns | 246.6 ns | slow corner | routed sequencer | A |
| Sequencer hold slack, 5% derate | 0 ns | 0.146 ns | fast corner | routed sequencer | A |
| First EN after power-up, RST_N released 1 us after the ramp (own row) | 1.5% | 0.12% | ss_cold | extracted hold, buffer and sequencer cells | A |
| READY after the first STR's fall (own row) | after | 249.4 ns after | ss_cold | extracted hold, buffer and sequencer cells | A |
| Supply current with EN from 20 to 250 ns after CLK's rise (own row, open) | 10 uA | 37.20 uA | tt | extracted hold, buffer and sequencer cells | A |
| Trimmed current of each of 30 mismatch samples (own row) | 9.5 to 10.5 uA | 9.75 to 10.24 uA | ss_cold | schematic | A |
| Model's droop over 64 us, 70 C (own row) | 2% | 0.075% | ss_cold | model | A |
| Model against transistors on wake-up, 70 C (own row) | 1.5 ns | 0.78 ns | tt | model, extracted hold and buffer | A |
| Held node's leakage at 70 C (own row) | 275 fA | 57.3 fA | ff_hot | extracted hold cell | A |
| Hold cell's step as the switches open (hold.toml) | 0.22 mV | 0.05 mV | ff_hot | extracted hold cell | A |
| Buffer's output 50 ns after a 100 mV supply step (buffer.toml) | 2.2 mV | 1.60 mV | ss_cold, 70 C | extracted buffer | A |

The hold cell and buffer pass DRC in Magic and KLayout with no error and match their schematics in netgen (run A). The moving nets of the hold cell couple 0.18 fF to VHOLD in total, printed by the store testbench from the extracted netlist. Four planted faults in tests/faults/ are caught in run A: the open dummy by the hold cell's row, the leaky sample switch by the held node's leakage and by the model's droop, the reference without its start-up path by start-up, and the sequencer without break-before-make by its testbench. The rows still open are listed in signoff/pending, which `make test` prints: the trim range at two crossed corners outside CI, and the supply current with EN high for its whole window.

Run A took 59 minutes (3549 s), against the 30 minutes that CI aims at. The macro's configuration is nearly all of it (3427 s, of which the faults took 274 s). Its testbench runs took about 318 minutes of one core each in all, measured as the span of each run's files: the three whole-macro runs 44, 44 and 52 minutes, the 90 store runs with mismatch 83, and the model, power-up, droop and wake testbenches 14 to 19 each. The rows' order sets the testbenches' order, so the whole-macro runs start first.

## Use

Two commands set up and check everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables, the synthesised sequencer netlist with its kit cells extracted in Magic, and the hold cell and buffer layouts, then runs the whole-macro cycle testbench at typical and prints its figures (about 45 minutes on one core) |
| `make test` | runs the unit tests, prints signoff/pending, and runs `signoff run` on each configuration in signoff/ side by side, with each run's time |

The project needs the sign-off tool `signoff`, which judges every row of the specification from the project's own testbenches, and ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its flow scripts under `FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which `make test` accepts while the design is being completed. `.ci/run` installs what CI needs and calls `make test`.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pomba.toml | models | every row of the specification, on the extracted hold cell and buffer and the schematics of the other blocks, the model against the transistors, the sequencer's testbench and flow, and the leaky-switch, start-up and break-before-make faults |
| signoff/hold.toml | analog | DRC, LVS and extraction of the hold cell, its step as the switches open, and the open-dummy fault |
| signoff/buffer.toml | analog | DRC, LVS and extraction of the buffer, and the follower's output step after a supply step |

While designing, one testbench at one corner runs with `signoff sim signoff/pomba.toml BENCH --corner tt`, and `make crossed` runs the short testbenches at the corners that the specification's ranges allow beyond the three signed off (bench/crossed.toml). `make logic` runs the sequencer's testbench and reset test, and `make flow` takes the sequencer through OpenROAD. `make layout` draws the hold cell and buffer into build/layout/, and `make layout-plots` renders doc/hold.png and doc/buffer.png. `make datasheet-runs` followed by `make datasheet-plots` makes the datasheet's plots. The datasheet's plots and the gm/ID plot of `make plots` need the Python package matplotlib, which `.ci/run` does not install, because CI makes no plots and no unit test draws one.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, and the tops pomba_core and pomba |
| rtl/ | the sequencer in SystemVerilog and its synthesis script |
| model/ | the real-number model of the analog core in SystemVerilog |
| flow/ | the OpenROAD flow set-up and script for the sequencer |
| layout/ | the Magic scripts that draw the hold cell and buffer from the kit's device generators |
| bench/ | the ngspice testbenches, the receiver loads, the trim and model testbenches, the sequencer's testbenches, and the crossed-corner and datasheet configurations |
| tools/ | the production trim procedure, the gm/ID tables, the waveform measurements, the coupling report, the layout plot and the netlist converter |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | the datasheet, the design review, the design notes and plots |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
