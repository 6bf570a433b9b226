Design notes
============

Each note records a failure met while POMBA was built, its cause and its fix. Figures come from the schematic unless a note names the extracted layout.

Reference and mirror
--------------------

Mirror cascode gate moved with supply
   The mirror's cascode gate line first took its sink current from a copy of the VBN_IN diode, whose current rose about 6% from 1.62 V to 1.98 V. The line moved the mirror's drains by 24 mV and ITEST by 1.1%. The sink now has a long-channel branch of its own with an lvt shield on its drain, and ITEST moves 0.47% over the supply range at tt.

Slow mirror cascode gate
   Mirror cascodes sized like the reference's (40/2) put about 2 pF on a line that 2.5 uA slews, about 0.8 us. They are 20/1, the same number of squares with a quarter of the area.

ITEST leaked with TEST low
   An lvt ITEST switch of L = 0.35 um leaked 370 nA at ff, 70 C. At L = 1 um it leaks 3.6 nA.

Trim steps above 5.5% at ff
   Segment weights computed for a current that goes as 1/R^2 gave 5.6% steps near the top codes at ff, because the real exponent there is about 2.13. The upper segments were scaled down, and the largest step is now 5.39% (ff, 1.98 V, code 14 to 15).

Hold cell and buffer
--------------------

VBN leaked through its sample switch
   A single lvt switch from VBN_IN to VBN leaked 0.9 nA at ff, 70 C whenever VBN_IN floated toward VDD in hold, which would move VBN by about 115 mV in a cycle. Each of the VBN and VCASC paths is now two switches in series whose middle node is parked on the far rail in hold, and VBN has a transmission gate because an lvt PMOS alone does not pass its 0.72 V at ss.

Follower loop measured with floating held nodes
   A follower loop measured through the hold cell left the held nodes without a DC path, so the operating point was undefined. The follower's loop gain is taken with a diode-connected replica at its input instead, and the store loop alone goes through the hold cell.

Buffer's supply sensitivity
   The five-transistor follower moves its output by about 19 mV per volt of supply, because the mirror diode's side of the input pair follows VDD while the output side sits at VBUF, and both drain conductances turn that into an imbalance (8.0 uS and 3.4 uS against 0.59 mS of input transconductance at tt, 0 C). A 100 mV step then moves the tail current by 1.03% at tt, 0 C, against 1%. Longer channels (input pair 56/1, mirror 36/2) bring the sensitivity to 13 mV per volt and the step to 0.86%, but the follower falls to 58 MHz and the wake-up to 17.5 ns, so they were not kept. A cascoded input pair reached 7.4 to 8.5 mV per volt in a scratch run, with a standard-threshold pair and an lvt cascode whose body needs a deep n-well. The row stays open in signoff/pending.

Gating and sequencer
--------------------

Share switch leaked
   A pfet_01v8_lvt share switch between the precharge reservoir and VTAIL leaked about 1.3 uA at ff, 70 C with no gate drive. It is an nfet_01v8_lvt.

Gate closed before the share
   When the transmission gate connected before the share began, the empty line pulled VBUF down to 0.37 V. The share now starts from the same request as the gate.

Counter left reset half-loaded
   Releasing the counter's reset from the rising edge on which it also counts broke the flip-flops' removal time in the transistor netlist, and the counter jumped from 123 to 127 and skipped the store. The rising-edge registers now leave reset from a falling-edge register, half a period before the edge they sample on.

Sequencer's charge left out of the supply current
   The whole-macro testbenches took the sequencer's cells from the kit's SPICE netlists, which give no junction areas and no wiring, so the charge of the flip-flops' internal clock nodes was about half its real value and supply_current read 9.69 uA at tt. With every kit cell of the synthesised netlist extracted from its layout in Magic (tools/kit_cells.tcl) and an estimated load on every net between cells (0.5 fF and 1 fF for each further pin, fitted to the nets of the routed sequencer in the flow's 6_final.spef), the cycle testbench read 10.21 uA against 10 uA at tt (``signoff sim`` of the cycle testbench at tt, the previous sequencer's netlist in a scratch configuration), and the supply testbench gave the sequencer 0.85 uA and its output drivers 0.28 uA of 10.20 uA. Through the hold all fourteen registers were clocked every period, although only the three lowest counter bits change outside counts 120 to 0. Every other register now loads only in the periods where it can change, and synthesis turns those load enables into two kit clock gates (dlclkp_1), one for the rising-edge registers and one for the falling-edge registers on an inverted clock. The sequencer alone then draws 0.81 uA through the hold instead of 1.12 uA (scratch testbench with 60 fF on BUF_EN, tt), and the cycle testbench reads 9.91 uA (``signoff sim signoff/pomba.toml cycle --corner tt``). The worst hold slack in the flow fell from 0.25 to 0.15 ns. The extracted cells cost simulation time: the cycle testbench at tt took 36.6 CPU minutes with the previous sequencer while other runs shared the machine, against about 26 with the kit's netlists on a quiet one, and 44 to 52 minutes a corner in a whole CI run.

Clock gates split by the falling-edge registers
   Yosys's dfflegalize, which turns the falling-edge registers into rising-edge ones, gave each register an inverter of its own on CLK, and clockgate then made one clock gate for each of them. The synthesis script merges the inverters (opt_merge, opt_clean) before clockgate, so the three falling-edge registers share one gate.

Port order lost in synthesis
   read_slang gave the ports in the order CLK, EN, RST_N, TEST, not as declared, and the SPICE subcircuit follows the declared order. The synthesis script reads the source with read_verilog -sv.

Tie cell with a floating output
   hilomap left the unused output of a tie cell unconnected, which the netlist converter refuses. The converter ties every constant to one tie cell itself.

Testbenches
-----------

Trapezoidal ringing in measured currents
   With ngspice's default trapezoidal integration the current of the 0 V source in a load tail's source alternated between -9 and +29 uA on successive time steps while every node voltage was smooth, so the wake figure read 25 ns and the step figure up to 32%. The configuration's spice options select gear integration, and the same current then settles within 2% in 13 ns.

Tail current read during the gating's turn-off
   The tail current was first read at EN's 50% fall, where the gating block's turn-off had already begun, and the store error read 1.1% for a circuit that settles to 0.04%. The end of a pulse is now read 0.5 ns before EN's 50% fall.

Untrimmed reference at the extreme corners
   With the middle trim code, ss_cold at 0 C runs the reference at 7.2 uA, so a first store from 0 V slews too slowly and the buffer's bias falls with it. Every core testbench first trims the reference as the production procedure does, by a bisection of ITEST at 1.8 V and 27 C on the same netlist and mismatch sample, and then runs with that code.

Flip-flops resolved wrongly at the default tolerance
   In the whole-macro run at the default reltol, with gear integration and a largest step of 5 ns, the kit's flip-flops sometimes settled into the wrong state at a clock edge. The counter stepped wrongly seven times in one cycle, the second store never came, and the measurement did not notice. The cycle testbench runs with reltol = 1e-4, and its measurement fails unless it finds two stores a cycle apart.

First store still slewing in the wake window
   The wake testbench first judged an EN inside the store window that follows power-up, when VHOLD was still slewing from 0 V, and read 19 to 21 ns. The testbench now sets the held nodes with a first store and judges a second wake window, as in a running macro.

Held nodes drifted at the default tolerance
   In the droop run at the default reltol of 1e-3 (ss_cold, 70 C, extracted hold cell and buffer) VHOLD rose about 5 uV every period through hold, and VBN and VCASC rose with it, although nothing conducts onto them. The drift is numerical, and it raised the droop figure from 0.074% to 0.217%. The droop testbench and the model testbench's transistor droop run now set reltol = 1e-4 in their decks. The table compares the default, the chosen tolerance, 1e-5 and a reference at 1e-6. Each row is one ``signoff sim`` run at that corner and 70 C with ``-j 1``, from a scratch configuration whose copy of bench/droop.sp sets the tolerance and also writes VHOLD out, extracted. Drift is the slope of a straight line through the values at the end of each EN in hold, with the first EN after the store left out. CPU time is the user time of the whole run on one core.

   .. list-table::
      :header-rows: 1

      * - Corner
        - reltol
        - Tail current drift
        - VHOLD drift
        - Droop
        - CPU time
      * - ss_cold
        - 1e-3
        - +11.55 ppm a period
        - +5.11 uV a period
        - 0.2174%
        - 2.0 min
      * - ss_cold
        - 1e-4
        - -0.73 ppm a period
        - +0.11 uV a period
        - 0.0744%
        - 4.4 min
      * - ss_cold
        - 1e-5
        - -0.89 ppm a period
        - -0.01 uV a period
        - 0.0733%
        - 8.3 min
      * - ss_cold
        - 1e-6
        - -0.74 ppm a period
        - -0.05 uV a period
        - 0.0744%
        - 17.5 min
      * - ff_hot
        - 1e-3
        - +4.91 ppm a period
        - +2.06 uV a period
        - 0.1417%
        - 2.6 min
      * - ff_hot
        - 1e-4
        - -0.72 ppm a period
        - -0.04 uV a period
        - 0.0632%
        - 5.0 min
      * - ff_hot
        - 1e-5
        - -0.66 ppm a period
        - -0.06 uV a period
        - 0.0660%
        - 9.8 min
      * - ff_hot
        - 1e-6
        - -0.60 ppm a period
        - -0.07 uV a period
        - 0.0663%
        - 20.5 min

   At reltol = 1e-4 the tail current's slope lies within 0.12 ppm a period of the reference's, which is 0.0015% over the hold, and the droop figure within 0.0031 pp of it at ff_hot and 0.0001 pp at ss_cold. At tt the droop testbench reads 0.0575% at 1e-4 (``signoff sim signoff/pomba.toml droop --corner tt --at temp=70 -j 1``, 5.8 CPU minutes) against 0.0615% at 1e-6 (21.8 CPU minutes), with slopes 0.18 ppm a period apart, so the difference stays under a tenth of the figure at every corner. The slope of about -0.7 ppm a period remains at every tolerance from 1e-4 down, so it belongs to the circuit. VHOLD itself at ss_cold still rises 0.17 uV a period faster than in the reference run, but the tail current, which the figure reads, does not follow it. A tolerance of 1e-5 would take 8 to 10 CPU minutes for no closer figure.

Store order and trim
--------------------

VREP preset with the first-cut delay
   A switch that held VREP on VBUF from STR's rise until the tail switch closed still let VHOLD rise 6.6 mV at the closing at ss_cold, and the first EN inside the store window read 2.7% high. The switches closed 7 to 10 ns after STR rose, when the replica's eight-segment channel carried almost none of the mirror's current, so the surplus still flowed onto C_TAIL. The delay stages are L = 4, which closes the switches 21 to 39 ns after STR rises, and the closing step is under 0.55 mV.

EN inside the store window
   With the closing step removed, ENs inside the store window still read up to 2.0% high without mismatch and 3.1% with it, and the whole-macro figure was 2.18% at ss_cold with the first-cut buffer. At EN's rise the line pulls VBUF, and with it MREP's gate, down by about 110 mV for a few nanoseconds, and the store loop integrates MREP's lost current onto C_TAIL. A smaller dip at EN's rise is the fix, because a filter on MREP's gate moves the same charge and costs the store loop phase margin, and the redesigned buffer and reservoir reduce the dip.

Larger nfet pair slowed start-up
   Enlarging the reference's nfet diode and wide devices to 6/8 together with the pfet mirror brought the estimated mismatch to 2.75%, but the reference then settled within 1% only after about 1.0 us at ss_cold, 0 C. Only the pfet mirror pair and its ITEST and replica copies are enlarged (80/4), which gives 2.96% sigma at tt and 0.93 us.

Diode alone at 6/8
   A 6/8 diode with the 3/4 wide devices lowered the current at the middle code by 30% and settled more slowly still. The diode and the wide devices keep one geometry.

Weaker start-up kick
   A kick device of L = 3 removed the start-up overshoot, but the core then approached its current from below just as slowly, within 1% about 0.9 us after EN_BIAS at ss_cold, 0 C. The kick stays at L = 1.

Trim range against mismatch
   The series segments change the resistance by the same amount at every code, so current steps grow from 3.1% at the low codes to 5.4% at the high ones, and sixteen codes span 1.84 (ss) to 1.96 (ff), of which the process corners alone take 1.69 at 27 C. After recentring, a die may be 4.2% (ff) or 3.8% (ss) from nominal before it chooses an end code, 1.2 to 1.6 sigma of the 2.6 to 3.2% mismatch, so 3 of the 30 ss_cold samples choose code 15 and 1 of the 30 ff_hot samples code 0. Every sample still trims within 2.5% of 10 uA. A margin of one code at 3 sigma at both ends needs current steps equal in percent, which a different trim network would give, or a mismatch near 1.5%.

Slow start-up at the crossed corners
   At corners beyond the three signed off, the reference settled within 1% in 1.03 us at ss, 1.62 V, 70 C, 1.09 us at ff with resistors and capacitors high (0 C) and 1.07 us at ss with them low (70 C). After the kick ends, the current approaches its final value with one time constant of 200 to 250 ns, the slow mode of the beta-multiplier loop, which its positive loop gain stretches to several times the sum of its node time constants. In scratch runs at ss, 1.62 V, 70 C, 1 pF added to a node lengthened that time constant by 125 ns on the pfet cascode gate line behind the 33 kOhm drop, 76 ns on the nfet cascode gate, 51 ns on the nfet gates and 38 ns on VBP. The pfet cascodes are therefore 20/1 instead of 40/2 and the nfet cascode 10/1 instead of 20/2. Each keeps its squares on a quarter of the gate area and of the overlap between loop nodes that move in opposite directions. The slow time constant is now 170 to 235 ns, and the worst start-up is 0.93 us at ss, 1.62 V, 70 C, with 0.83 us at the signed-off corners (schematic, `signoff sim signoff/pomba.toml startup --corner C -j 2` at tt, ss_cold and ff_hot, and `signoff sim bench/crossed.toml startup --corner C -j 2` at the five crossed corners). The lower nfet cascode leaves the wide drain about 20 mV lower, so the current at each code falls by about 1% and the trimmed current at 1.8 V by 0.8 to 0.9%, with the same codes as before (9 at tt, 14 at ss_cold, 2 at ff_hot). The largest step at 1.8 V is 5.45% (ff_hot, code 14 to 15, against 5.42%), and the trimmed span over 0 to 70 C is at most 27.2% (against 27.0%). Thirteen mismatch samples at tt gave 3.1% sigma of the untrimmed current (`signoff sim signoff/pomba.toml trim --corner tt --samples 30 --at vdd=1.8 -j 2`, stopped after 13 samples), and the loop row holds 77.5 degrees or more (`signoff sim signoff/pomba.toml loop --corner C -j 2`, schematic).

Trim range at the crossed corners
   At 27 C the middle code gives 7.10 uA at ff with resistors high and 14.07 uA at ss with resistors low (1.62 V), a ratio of 1.98, because a constant-gm current goes as 1/(mu R^2) and those crossings add the nfet and resistor spreads. The sixteen codes span 1.83 and 1.96 there, so the nominal die already chooses code 15 (9.74 uA at 1.62 V) or code 0 (10.04 uA). Even equal steps of 5.5% would span only 2.23 against the 2.35 that the crossings and 3 sigma of mismatch need. With series segments each step is set by the segment of its carry over the string left at that code, and a calculation with ideal resistors puts the present segments within 0.5% of the widest range that such a string allows below the present largest step. The three attempts below were dropped, and the row stays open in signoff/pending.

Larger nfet pair after the faster start-up
   With the faster cascodes in place, the nfet diode and wide devices were taken to 6/8 again to lower the mismatch that each end code has to cover. Start-up then took 1.09 us at ff with resistors and capacitors high, 70 C (`signoff sim bench/crossed.toml startup --corner ff_rc_high -j 2`, schematic), so the pair stays at 3/4.

Wider trim segments
   Segments 8% longer widened the span at ff_hot from 1.98 to 2.05, but the step from code 11 to 12 grew to 6.02% (`signoff sim signoff/pomba.toml trim --corner ff_hot --at vdd=1.8 -j 1`, schematic), above 5.5%. The segments keep their lengths.

Top trim bit as a shunt
   TRIM3 was made to switch a 71 kOhm res_high_po across the whole resistor instead of shorting the top segment, so that the lower bits' steps shrink with the resistance in the upper half. The span stayed at 1.84 (ff, resistors high) and 1.97 (ss, resistors low), the carry step from code 7 to 8 reached 7.5%, and the steps above it fell to 3.2 to 5.0% (`signoff sim bench/crossed.toml trim --corner C --at vdd=1.8 -j 1`, schematic). A shunt across the whole string scales each step in percent by the same factor as the resistance, so the upper half repeats the spread of the lower one and the range does not grow. The series string stays.

First store from 0 V at ss, 0 C
   With the redesigned buffer, the longer delay and the extracted hold cell, the first store with every held node at 0 V read 4.71% at ss_cold, 0 C (store testbench), and the first EN after power-up 4.13% (power-up testbench), against 1.5%. At 0 C the trimmed mirror gives 9.06 uA, which slews C_TAIL and its 0.6 pF of extracted wiring at 2 V/us, and the store loop then settles with a time constant near 110 ns, so 1 us of STR leaves about 10 mV. The buffer has no bias until VBN is sampled, so VBUF, raised to 1 V by the precharge of the EN before, keeps MREP on and holds C_TAIL back for another 150 ns. Sampling VBN at STR's rise instead of after the delay gave 3.07%. The sequencer now starts the first store after reset or TEST one period early, so that store lasts three periods, and later refreshes keep two.

Buffer redesign
---------------

The first-cut buffer missed the supply-step row, and its wake-up left no room for the drawn wiring. The buffer now cascodes the diode side of a standard-threshold input pair, runs at 67 to 84 uA while enabled, and the gating block's reservoir is 1.1 pF. The notes below record the attempts on the way.

First cascoded buffer slowed the wake-up
   The first cascoded buffer (100 um cascode with its gate on VHOLD, 18/1 mirror, 50 uA) woke in 15.7 ns at ss_cold, 0 C against 14.5 ns before. Between EN pulses VBUF drifted to 1.57 V through the mirror's leakage, so each wake-up began with a reversed step, and the 0.27 pF reservoir left VTAIL near 0.82 V. A small idle current keeps VBUF on VHOLD, and the mirror is narrower, the tail larger and the reservoir larger.

Cascode gate on the held node coupled supply steps
   With the 100 um cascode's gate on VHOLD the supply step read 0.62% at ss_cold, 0 C, and 0.685% at ss_cold, 70 C in a later version. The cascode's overlap to the mirror node, which follows VDD, moved VHOLD by 0.64 mV per 100 mV step, as much as the follower's own offset. The cascode is 60 um wide, and the step reads 0.59% at worst.

Cascode gate on the feedback input cost phase margin
   With the cascode's gate on VFEEDBACK the step fell to 0.43% and the wake-up to 11.2 ns, but the follower's phase margin at the light load fell to 40 degrees at every corner, because the gate put a second path from the output into the diode side. The gate went back to VHOLD, and the light-load margin is 75 degrees or more.

Cascode gate behind a resistor recovered too slowly
   A 30 kohm resistor from VFEEDBACK to the cascode's gate restored 83 degrees, but every wake-up pulled the gate down through the cascode's gate-source capacitance, and its 10 ns time constant held the diode side off, so the wake-up took 14 to 18 ns. The gate is on VHOLD with a narrower cascode instead.

Share switch stopped short at ss
   With a larger reservoir but the nfet_01v8_lvt share switch alone, the wake-up at ss_cold, 0 C stayed near 13.7 ns, because the switch stops conducting about 0.7 V below its 1.62 V gate, with VTAIL near 0.92 V. A pfet_01v8 beside it completes the share, and the 1.1 pF reservoir also covers the gate charge that the load tails' long channels draw after the share.

Idle current too small to close the loop
   The faster buffer and the larger reservoir raised the average supply current at tt to 9.92 uA against 10 uA, 0.41 uA of it from the idle device at L = 4. At L = 12 (about 0.15 uA) the idle follower no longer held VBUF on VHOLD at ff, 1.98 V, 70 C, the buffer's inner nodes drifted between EN pulses, and their coupling through the input and cascode gates raised VHOLD by 4 mV in a cycle, a droop of 1.34% (0.54% at ss, 1.62 V, 70 C) against 0.14% at L = 4 (schematic, crossed-corner droop runs). The idle device stays at L = 4.

Drawing the hold cell and buffer
--------------------------------

Stale cell view under the drawing script
   The drawing script loaded the hold.mag left by its previous run and painted the new geometry over the old, so Magic reported metal4 spacing errors in C_TAIL. The script deletes the old cell view before it draws.

Port label beside its track
   The VDD label was placed left of the first tap tie, where the VDD track did not reach, so it attached to no metal and LVS found the first pfet group's well as a net of its own. Each supply label sits on its track.

Metal3 along a MIM plate edge
   The VSS track ran along C_BIAS's bottom-plate edge and broke capm.11 (1.34 um from capm to other metal3). Bottom plates are met head-on, and C_CASC and C_BIAS are mirrored so that their bottom-plate contacts face away from the held-line connections.

Track ends narrower than via pads
   Metal3 tracks 0.34 um wide ended in via2 pads 0.38 um wide, which left notches under the metal3 spacing rule. The tracks are as wide as the pads.

MIM array drawn with separate plates
   The kit's generator draws a 2 x 2 cap_mim_m3_1 array as four separate bottom plates and two unjoined top-plate columns. C_TAIL's plates are joined by metal4 bars along its outer edges, clear of the held node's connection.

MREP probe lost in extraction
   With the extracted hold cell, the store testbench stopped with "no such vector i_mrep", because it read MREP's current from device xreplica1 and extraction renumbers devices. In the store that current is the mirror's replica output, which stays a schematic device, so the store, cycle and power-up testbenches read the mirror's replica cascode instead.

Whole-macro run
---------------

READY on the same edge as STR's fall
   READY was set by the rising edge on which STR falls, so the power-up testbench found it rising only 6 ps after STR's fall at tt, and the order of the two depended on the flip-flops' delays. READY is now set on the falling edge that follows, half a period after the store ends.

Counter lost under looser time steps
   To bring the cycle run under 15 minutes a corner, it was tried with trtol = 20, KLU and a largest step of 20 ns, which halved its time steps. At tt and ss_cold the sequencer then stored only once in 67 us (tools/measure.py refused both runs), because the kit's flip-flops again resolved wrongly at clock edges. KLU with a 20 ns largest step and the default trtol kept the count in a separate run, but in the full sign-off run at tt the counter lost one period, and the second store came 500 ns late, after the run's end. The cycle and power-up runs are back at reltol = 1e-4, the default trtol and a 5 ns largest step, and take about 26 CPU minutes a corner.

Device bypass moved the trimmed reference
   ngspice's device bypass (bypass = 1), which skips evaluating a device whose terminal voltages have barely moved, cut the store testbench's time by a third at tt with the same trim code. In the whole-macro run at tt, though, the trim search chose code 12 (9.91 uA) where it chooses 9, and the supply current read 10.92 uA against 9.78 uA (``signoff sim signoff/pomba.toml cycle --corner tt`` with bypass = 1 in a scratch copy, 25 CPU minutes). Bypass is left off. The trim search now steps the reference's settling at 20 ns at most, which gave the same codes and trimmed currents at all three corners, and only the first store of the store testbench runs on past the first EN to the values that start the refresh.

Looser charge tolerance lost the count
   Most of a hold period's time steps fall in the 25 ns of EN, where the wake-up is stepped to ngspice's charge tolerance. With chgtol = 1e-13 a 4 us piece of the cycle run took half the steps, and the store testbench moved by less than 0.01 pp in 20% less time. In whole cycle runs, though, the sequencer stored only once at tt and ff_hot, and the runs took 22 CPU minutes, no less than before (``signoff sim signoff/pomba.toml cycle --corner C`` in a scratch copy). The default charge tolerance stays.

Whole-macro runs past their time limit
   In a whole CI run on a clean clone the cycle testbench took 39 CPU minutes at tt, and the runs at ss_cold and ff_hot were stopped at the testbench's 40-minute limit. With eight ngspice runs sharing the machine each whole-macro run is about half as slow again as on a quiet machine (26 minutes). The cycle testbench's limit is 90 minutes.

Sequencer testbench and flow
----------------------------

Unknown RTL outputs before the first clock
   With RST_N set low in its declaration, Icarus gave the RTL no falling edge on the clear, so its asynchronous resets acted only at the first clock edge and every output was unknown for the first 250 ns. The kit's cell models in the netlist resolved at once. The testbenches drive RST_N from unknown to low, as at power-up.

Samples on EN's edges
   The testbench first compared the outputs on a 5 ns grid that fell on EN's edges, so a sample could see EN's new level before BUF_EN had followed it, and it reported about 1400 false failures. Samples now lie between whole nanoseconds, where no input moves, and at least 8 ns after the last input edge, which covers the netlist's unit cell delays.

Constant read as a supply net
   The synthesised netlist keeps the reset synchroniser's constant input literal (1'h1), and detailed routing refused the net that OpenROAD made of it as a supply net (DRT-0305). The flow inserts a conb_1 tie cell before floorplanning, as the netlist converter does for the cycle run.

Hold buffers from the flow's own margin
   With 0.25 ns of clock uncertainty on hold as well as setup, and a hold margin of 0.1 ns, the worst hold slack at the fast corner was 6 ps before repair (READY's own loop), and the flow inserted 7 hold buffers and 7 port buffers, so its slack judged a netlist that the cycle run does not simulate. Hold uncertainty is 0.05 ns beside the 5% derate, the margin 0.05 ns, and ports stay unbuffered. The flow then adds no buffer in the data paths, only the clock tree (three clkbuf_16) and the tie cell, and the worst hold slack is 0.25 ns (`python3 flow/flow.py`, extracted by the flow's OpenRCX).

Metrics repeated by the flow
   The flow's metrics files repeat some keys. Detailed routing writes its antenna count after each repair and once more at its end, and the final report writes power and area once for each corner. The flow script first refused every repeated key, so it could not read a good run. It reads the last antenna count and refuses a repeat of any other key that it reads.

Datasheet
---------

Noise analysis stopped without an input source
   The first noise deck stopped with "Noise input source vdd has no AC value", and every integrated figure after it was empty. ngspice requires an AC value on the source that a noise analysis names, even where only the output noise is used. The supply carries ac 0, which leaves the operating point and the AC transconductance run untouched.

Buffer plot older than its layout
   The committed doc/buffer.png still showed the buffer before its idle device went back to L 4. Rendering the current layout at the old width gave a 70 kB file, so the buffer is rendered 800 pixels wide by ``make layout-plots``.

Model
-----

The real-number model (model/pomba_model.sv) integrates the held node through the store as C_hold dV/dt = I_mirror - I_replica(V), adds the injected charge as the switches open, and through hold moves the node by its leakage over C_hold, with one leakage for the reference asleep and one for it awake. An EN that wakes the buffer carries the wake offset, and the first EN after a store, with the buffer already on, does not. At each EN the share brings the line to the precharge level, the line then moves on to its excursion and waits there until the buffer takes it over, and from then on settles exponentially. The load tail's channel follows the line through a first-order lag, and its current is the unit tail's at the lagged gate voltage through its gm/ID, plus the channel charge that flows through its source while the channel fills.

The model testbench (bench/model.py) takes every parameter from block runs at the run's own corner and temperature. The line's shape and the tail's lag and charge come from the second of two EN pulses through the kit's cells into the buffer, the gating block and two receiver loads, with the held nodes on sources. The testbench compares the model's droop with a transistor droop run and its wake-up with a transistor wake run of the whole core, both made in the same bench run and measured as the droop and wake testbenches measure them.

The figures below come from ``signoff sim signoff/pomba.toml model --corner C --at temp=70 -j 1 --out build/model_C``, with the hold cell and buffer extracted. The model's wake-up is the slowest of its EN pulses, and the transistors' the slower of the first EN after the store and the next one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model droop
     - Transistor droop
     - Difference
     - Model wake-up
     - Transistor wake-up
     - Difference
   * - tt
     - 0.0621%
     - 0.0575%
     - 0.0047 pp
     - 10.28 ns
     - 9.50 ns
     - 0.78 ns
   * - ss_cold
     - 0.0746%
     - 0.0744%
     - 0.0003 pp
     - 11.28 ns
     - 10.93 ns
     - 0.35 ns
   * - ff_hot
     - 0.0670%
     - 0.0632%
     - 0.0038 pp
     - 8.82 ns
     - 8.32 ns
     - 0.50 ns

Wake-up half the transistors'
   The first model brought the line to the precharge level and let the follower settle it at the bandwidth and slew rate of a run with the buffer always enabled, and gave the tail the current of its gate voltage at once. It woke in 6 ns at ss_cold, 70 C against 10.9 ns for the transistors. An EN edge into the buffer, gating block and loads shows why. After the share ends the line swings 48 to 52 mV below its final value (ss_cold and tt), or at ff_hot overshoots by 120 mV and then swings 48 mV below, and it settles from there with 0.8 to 1.7 ns, slower than the enabled follower's bandwidth suggests. At ss_cold the load tail's current at its source runs 18% above its final value 6.6 ns after EN's rise, while its gate is still 24 mV below its own, because the charge that fills its 10 um channel flows in through the source. A lag of the current alone could only approach from below. The model now takes the line's excursion, recovery and time constant and the tail's lag and channel charge from that edge (``signoff sim signoff/pomba.toml model --corner C --at temp=70 -j 1``, extracted).

Edge fitted from the operating point
   The first fit used the only EN of an edge run that started from the operating point, and fitted the tail over the whole settling. That EN's line stayed at its excursion about 1 ns longer than after a period of hold, and the large early deviations set the tail's lag and charge (1.25 ns and 0.23 pF at ss_cold, 70 C), so the model woke in 12.7 ns against 10.9 ns. The edge run now has two EN pulses 500 ns apart and fits the second, which settles within 0.01 ns of the core's woken EN. The model holds the line at its excursion until the buffer takes it over, and the tail is fitted only where the line lies within a tenth of its excursion, where the last 2% of current is decided. At ss_cold this gives 1.05 ns and 0.18 pF, and the model reads 11.3 ns.

Excursion taken before the last swing
   At ff_hot, 70 C the largest deviation after the share was the 120 mV overshoot at its end, and the fitted time constant mixed the line's fall through its final value with its recovery (2.8 ns), so the model woke in 6.3 ns against 8.3 ns. The excursion is now the farthest point of the line's last swing to one side of its final value, and the model reads 8.8 ns.

Wake offset read from the line voltage
   The wake offset was first the difference of VTAIL between the ends of the first EN after the store and the next one, 248 uV at ff_hot, 70 C, which the unit tail's gm/ID of 3.48 turns into 0.086% of current. The transistor run's currents differ by 0.059%, because the load tail's current is still settling at the end of a pulse (about 0.01% a nanosecond at ss_cold, 70 C) and does not follow the line's voltage of that moment. The offset is now the ratio of the two pulse-end currents, turned into gate voltage through gm/ID.

Injected charge read as zero
   ngspice's meas keeps seven significant digits, so VHOLD before and after the switches open read the same at ss_cold, 70 C, and the injected charge was zero. The step is now read from the held node's deviation from its settled value, and is 0.07 uV there.

Leaky switch with the reference awake
   With the VREP clamp left out, the model first read 7.2% droop at ff_hot, 70 C against 18.7% for the transistors. Up to the last EN before EN_BIAS rises the two agree (7.0% for the transistors), but in the three periods before the next store the mirror drives VREP towards VDD and the off switch leaks about 130 nA into VHOLD. The leakage run now takes a second operating point with the reference awake, which the model uses while EN_BIAS is high, and reads 23.7% for the same fault (``signoff sim signoff/pomba.toml model --corner ff_hot`` on a patched copy).

gm/ID sweep short of its last point
   The model testbench swept the unit tail's gate 1 mV either side of the line voltage in 1 mV steps and read the current at both ends. At ss_cold, 70 C, with the leaky-switch fault planted, the sweep's last step fell short of its end in floating point, the read at the upper end failed, and the run gave no figure, so the fault counted as not caught. The sweep now runs 2 mV either side and reads 1 mV either side.
