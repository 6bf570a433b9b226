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

RESULTS

## Use

Two commands set up and check everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables and the synthesised sequencer netlist, then runs the whole-macro cycle testbench at typical and prints its figures (about 11 minutes) |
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
