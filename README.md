# POMBA

POMBA is a duty-cycled bias generator, a hard macro in SKY130 for the pulse-radio receiver of a body-area-network patch. A trimmed 10 uA constant-gm reference wakes for 5 of every 128 pulse periods, the receiver's tail bias is stored on ground-referred MIM capacitors with the buffer's offset inside the store loop, and a duty-cycled buffer drives the gated tail line at each EN. Its headline figure is a held tail current that drifts less than 2% between refreshes.

```
 TRIM[3:0]    EN_BIAS         EN_BIAS, TEST               STR            BUF_EN          EN
     |           |                  |                      |                |             |
 +-----------+ vbp +-------------+ vrep     +------------------+  vhold  +--------+ vbuf +----------+
 | reference |---->| bias_mirror |--------->| hold             |-------->| buffer |----->| gating   |--> VTAIL
 | beta mult.|     | cascode     | vcasc_in | replica + casc., |   vbn   | 5T OTA |   |  | switches,|
 | trim, s-u |     | mirror      |--------->| sample switches, |-------->|        |   |  | precharge|
 +-----------+     |             | vbn_in   | dummies, C_TAIL, |<-----------------------+  +----------+
                   +-------------+--------->| C_CASC, C_BIAS   |  vbuf (store only)
                          |                 +------------------+---------------------------------> VCASC
                        ITEST
 CLK, RST_N, EN, TEST --> sequencer --> EN_BIAS, STR, BUF_EN, READY
```

## Results

Every figure below was simulated on the schematic (hand-written SPICE with junction areas and estimated wire loads), since no block is drawn yet. Each comes from `signoff sim signoff/pomba.toml BENCH`, which runs the rows of that testbench at their corners. The core testbenches first trim the reference at 1.8 V and 27 C, as production test does. Where a row is held at 0 C and 70 C, both are given.

| Row | Limit | tt (1.8 V, 27 C) | ss_cold (1.62 V, 0 C) | ff_hot (1.98 V, 70 C) | Status | Testbench |
|---|---|---|---|---|---|---|
| Reference current after trim, 27 C, 1.62 to 1.98 V | 9.5 to 10.5 uA | 9.98 to 10.03 | 9.92 to 9.96 | 10.04 to 10.12 | met | trim |
| Reference current at the middle code, 27 C (stretch) | reported | 9.98 to 10.03 | 7.98 to 8.02 | 13.43 to 13.49 | reported | trim |
| Trimmed current span over 0 to 70 C (stretch) | reported | 26.3% | 26.3% | 26.0% | reported | trim |
| Reference start-up, 0 C / 70 C | 1.0 us | 0.50 / 0.45 | 0.55 / 0.48 | 0.45 / 0.37 | met | startup |
| Held tail current after STR falls, worst of 30 mismatch samples | 1.5% | 0.70% | 0.80% | 0.58% | met | store (30 samples) |
| Tail current within 2% after EN rises, 0 C / 70 C | 15 ns | 13.0 / 13.2 | 14.5 / 14.3 | 12.3 / 12.4 | met | wake |
| Held tail current droop over a cycle, 70 C | 2% | 0.060% | 0.083% | 0.051% | met | droop |
| Droop, stretch goal, 70 C | 0.5% | 0.060% | 0.083% | 0.051% | met | droop |
| Tail current 50 ns after a 100 mV supply step, 0 C / 70 C | 1% | 1.03 / 0.78 | 1.09 / 0.88 | 0.96 / 0.70 | missed, pending | step |
| Phase margin of the follower and the store loop, 0 C / 70 C | 60 deg | 67.8 / 68.5 | 68.1 / 68.9 | 67.6 / 68.3 | met | loop |
| Whole macro, tail current at every EN, typical | 3.5% | 2.61% | | | met | cycle |
| Whole macro, tail current at every EN | 3.5% | 2.61% | 3.19% | 2.45% | met | cycle |
| Average supply current over a cycle, loads excluded | 10 uA | 7.76 uA | | | met | cycle |
| Model against transistors on droop, 70 C | 0.3 pp | | | | not built, pending | model |
| Sequencer bench failures and reset test | 0 | | | | not built, pending | logic |
| Sequencer routing and slack | 0 violations, no negative slack | | | | not built, pending | flow |

The store, wake, droop and supply-step rows are specified on extracted transistors. They run on the schematic until the hold cell and buffer are drawn, and signoff/pending says so.

## Use

Two commands set up and check everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables and the synthesised sequencer netlist, then runs the whole-macro cycle testbench at typical and prints its figures (about 20 minutes on one core) |
| `make test` | runs the unit tests, prints signoff/pending, and runs `signoff run` on each configuration in signoff/ |

The project needs the sign-off tool `signoff`, which judges every row of the specification from the project's own testbenches, and ngspice, Yosys and the SKY130 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which `make test` accepts while the design is being completed. `.ci/run` installs what CI needs and calls `make test`.

While designing, one testbench at one corner runs with `signoff sim signoff/pomba.toml BENCH --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, and the tops pomba_core and pomba |
| rtl/ | the sequencer in SystemVerilog and its synthesis script |
| bench/ | the ngspice testbenches, the receiver loads and the trim testbench |
| tools/ | the production trim procedure, the gm/ID tables, the waveform measurements and the netlist converter |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet material, the design review, the design notes and plots |
| tests/ | unit tests, with their inputs in tests/cases/ |
