Design notes
============

Each note records a failure met while the first cut of POMBA was built, its cause and its fix. Figures come from the schematic.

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
