POMBA datasheet
===============

POMBA is a duty-cycled bias generator for the tail and cascode gates of a pulse-radio receiver, delivered as a hard macro in SKY130 on a 1.8 V supply that it shares with the digital baseband. A trimmed 10 uA constant-gm reference wakes for 5 of every 128 pulse periods. In the last two of them a cascoded replica of the receiver's tail device carries the mirrored reference current, and the replica's gate voltage, less the buffer's offset, is stored on a 4 pF MIM capacitor (C_TAIL). Through the 123 periods of hold the buffer wakes at each EN pulse and drives the tail line VTAIL, and the cascode line VCASC is held directly on 1 pF. Both lines are referred to VSS. The average supply current is 9.91 uA at typical conditions with the 25 ns EN pulse of the operating conditions, and the held tail current moves by less than 2% between refreshes. The supply current grows with EN's width (`EN window`_).

The macro contains a beta-multiplier reference with a 4-bit trim, a cascode bias mirror, the hold cell (replica, sample switches with half-size dummies, C_TAIL, C_CASC and C_BIAS), a cascoded follower buffer, the gating switches with a precharge reservoir, and a sequencer synthesised onto sky130_fd_sc_hd cells. The sequencer gates the clock of every register that cannot change in a given period, so through most of the hold only its three lowest counter bits and its two clock gates are clocked.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Value
     - Note
   * - VDD
     - 1.62 to 1.98 V
     - shared with the digital baseband
   * - Temperature
     - 0 to 70 C
     -
   * - CLK
     - 2 MHz
     - one pulse period, T = 500 ns, and a cycle of 128 periods (64 us)
   * - EN pulse
     - 25 ns each period
     - synchronous with CLK, see `EN window`_
   * - VTAIL load
     - two unit tails, 50 fF of wire
     - about 0.6 pF in all, see `Receiver tail and cascode devices`_
   * - VCASC load
     - two unit cascodes, 50 fF of wire
     -
   * - ITEST termination
     - 0.9 V
     - held by the tester, TEST only

Every simulated figure in this datasheet comes from ngspice with gmin = 1e-15, because ngspice's default of 1e-12 S across every junction would leak more from the held nodes than the devices do.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - pulse-period clock, 2 MHz
   * - RST_N
     - input
     - active-low reset, asserted asynchronously, released synchronously inside the macro
   * - EN
     - input
     - receiver signal-path enable, 25 ns each period
   * - TRIM[3:0]
     - input
     - reference trim code, static
   * - TEST
     - input
     - keeps the reference awake and enables ITEST
   * - ITEST
     - output
     - copy of the reference current, into a tester held at 0.9 V
   * - VTAIL
     - output
     - gated tail gate line, the held bias while EN is high and VSS otherwise
   * - VCASC
     - output
     - held NMOS cascode gate line
   * - READY
     - output
     - high once a store has ended since reset or TEST

Operation
---------

Sequence
~~~~~~~~

The sequencer counts rising edges of CLK modulo 128. Reset and TEST load count 123, so a store follows at once. The store enable holds the buffer on from the middle of count 125 until the middle of count 0, and BUF_EN is EN OR the store enable.

.. list-table::
   :header-rows: 1
   :widths: 22 11 15 8 44

   * - Count
     - EN_BIAS
     - Store enable
     - STR
     - Activity
   * - 0 (second half) to 122
     - 0
     - 0
     - 0
     - hold, buffer woken by each EN
   * - 123, 124
     - 1
     - 0
     - 0
     - reference and mirror start
   * - 125
     - 1
     - 1 from the falling edge
     - 0
     - buffer on ahead of the store
   * - 126, 127
     - 1
     - 1
     - 1
     - store loop closed through the replica
   * - 0 (first half)
     - 1
     - 1
     - 0
     - sample switches open before the reference sleeps

The first store after reset or TEST starts one period early. STR is then high in counts 125 to 127 and the store enable rises at the falling edge of count 124, so the held nodes can settle from any voltage. READY rises at the falling edge of count 0 that follows this store, half a period after STR falls, and stays high until the next reset or TEST. Later refreshes last two periods. EN_BIAS is high throughout reset and TEST.

EN window
~~~~~~~~~

EN must be synchronous with CLK and may be high only between 20 ns and 250 ns after a rising edge. The store loop then has at least 250 ns to recover from the last EN before STR falls. The testbenches place a 25 ns pulse 100 ns after each rising edge. EN is allowed inside the store window as well, and the wake testbench includes such a pulse.

The buffer draws 67 to 84 uA for as long as EN is high, so the supply current grows with EN's width. The supply current of `Electrical characteristics`_ holds for the 25 ns pulse. EN high for the whole window, from 20 to 250 ns after each rising edge, raises it to 37.20 uA at tt (supply_wide testbench, listed as unmet in signoff/pending).

At EN's rise the gating block connects the buffer's output to VTAIL and, for about 2 ns, shares onto it a reservoir precharged to VDD, so the buffer only finishes a small step. While EN is low VTAIL is pulled to VSS. The tail current comes within 2% of its held value 15 ns after EN's rise (`Electrical characteristics`_, row wake_settle), so the receiver should not rely on its tail current earlier.

Reset and power-up
~~~~~~~~~~~~~~~~~~

RST_N must be held low until VDD has been within 1.62 to 1.98 V for at least 1 us, and the chip's power-on reset must provide this delay. A store made while the supply still ramps holds a wrong voltage for a whole cycle (design review, section Review of the first cut, finding C6). The power-up testbench releases RST_N 1 us after the ramp (row powerup_store). VTAIL and VCASC are not valid until READY is high.

TEST and trim pins
~~~~~~~~~~~~~~~~~~

TEST holds EN_BIAS high, keeps STR low, clears READY and connects ITEST. Releasing TEST reloads count 123, as reset does, because the held voltages are stale by then, and READY rises again after the first store. TRIM[3:0] must be static while the macro runs and must hold the code chosen at production test (`Production trim`_).

Electrical characteristics
--------------------------

The rows below are the specification's, followed by the project's own rows. Each figure is the worst over the three corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with resistors and capacitors high, ff_hot at 1.98 V and 70 C with them low) and over the temperatures that the row runs. Every core testbench first trims the reference at 1.8 V and 27 C, as production test does.

The Netlist column names what was simulated. Extracted means that the hold cell and buffer were extracted from their layouts (Magic, capacitance only), and the reference, bias mirror and gating block were simulated from their schematics with estimated wire loads. Extracted with sequencer cells marks a whole-macro run, which adds the sequencer as its synthesised netlist, with every kit cell extracted from its own layout in Magic (junction areas and the cell's wiring) and an estimated wire load on every net between cells. Schematic means schematics only, and model means the real-number model.

The figures come from run A, which is ``.ci/run`` (``make test``) on a clean clone of commit c5bc445 with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 16 24 11 13 16 13 7

   * - Row
     - Quantity
     - Limit
     - Worst figure
     - Where
     - Netlist
     - Run
   * - ref_trimmed
     - reference current after trim, 27 C, 1.62 to 1.98 V
     - 9.5 to 10.5 uA
     - 10.01 to 10.09 uA
     - ss_cold, 1.98 V (highest)
     - schematic
     - A
   * - ref_untrimmed
     - reference current at the middle code, 27 C
     - reported
     - 7.64 to 13.04 uA
     - ss_cold to ff_hot
     - schematic
     - A
   * - ref_drift
     - trimmed current span over 0 to 70 C
     - reported
     - 27.04 to 27.10%
     - every corner
     - schematic
     - A
   * - startup
     - reference within 1% of its current after EN_BIAS rises
     - 1.0 us
     - 0.83 us
     - ss_cold, 70 C
     - schematic
     - A
   * - store_error
     - held tail current just after STR falls, 30 mismatch samples
     - 1.5%
     - 1.01%
     - ss_cold, sample 30
     - extracted
     - A
   * - wake_settle
     - tail current within 2% after EN rises
     - 15 ns
     - 10.9 ns
     - ss_cold, 70 C
     - extracted
     - A
   * - droop
     - held tail current droop over 64 us, 70 C
     - 2%
     - 0.074%
     - ss_cold
     - extracted
     - A
   * - droop_stretch
     - droop, stretch goal
     - 0.5%
     - 0.074%
     - ss_cold
     - extracted
     - A
   * - supply_step
     - tail current 50 ns after a 100 mV, 1 ns supply step, EN high
     - 1%
     - 0.72%
     - ss_cold, 70 C
     - extracted
     - A
   * - loop_stability
     - phase margin of the follower and the store loop
     - 60 deg
     - 77.5 deg
     - ff_hot, 0 C
     - extracted
     - A
   * - function_typical
     - whole macro, tail current at every EN, typical
     - 3.5%
     - 1.28%
     - tt
     - extracted with sequencer cells
     - A
   * - function
     - whole macro, tail current at every EN
     - 3.5%
     - 1.28%
     - tt (ss_cold 0.86%, ff_hot 1.17%)
     - extracted with sequencer cells
     - A
   * - supply_current
     - average supply current over a cycle, loads excluded, 25 ns EN
     - 10 uA
     - 9.91 uA
     - tt
     - extracted with sequencer cells
     - A
   * - model_droop
     - model against transistors on droop, 70 C
     - 0.3 pp
     - 0.0047 pp
     - tt
     - model and extracted
     - A
   * - logic_bench
     - sequencer testbench failures
     - 0
     - 0
     - source and netlist
     - Icarus
     - A
   * - logic_reset
     - sequencer outputs unknown after reset
     - 0
     - 0
     - source and netlist
     - Icarus
     - A
   * - flow_routing
     - sequencer detailed-route violations
     - 0
     - 0
     - routed
     - OpenROAD
     - A
   * - flow_setup
     - sequencer setup slack, slow corner, 5% derate
     - 0 ns
     - 246.6 ns
     - slow corner
     - OpenROAD
     - A
   * - flow_hold
     - sequencer hold slack, fast corner, 5% derate
     - 0 ns
     - 0.146 ns
     - fast corner
     - OpenROAD
     - A
   * - powerup_store
     - first EN after power-up, RST_N released 1 us after the ramp
     - 1.5%
     - 0.12%
     - ss_cold
     - extracted with sequencer cells
     - A
   * - powerup_ready
     - READY after the first STR's fall
     - after
     - 249.4 ns after
     - ss_cold
     - extracted with sequencer cells
     - A
   * - trimmed_samples
     - trimmed current of each of 30 mismatch samples
     - 9.5 to 10.5 uA
     - 9.75 to 10.24 uA
     - ss_cold
     - schematic
     - A
   * - droop_model
     - the model's droop over 64 us, 70 C
     - 2%
     - 0.075%
     - ss_cold
     - model
     - A
   * - supply_current_wide
     - average supply current over a cycle, EN from 20 to 250 ns after CLK's rise (open)
     - 10 uA
     - 37.20 uA
     - tt
     - extracted with sequencer cells
     - A
   * - model_wake
     - model against transistors on wake-up after EN rises, 70 C
     - 1.5 ns
     - 0.78 ns
     - tt
     - model and extracted
     - A
   * - hold_leakage
     - held node's leakage at 70 C, reference asleep and awake
     - 275 fA
     - 57.3 fA
     - ff_hot
     - extracted hold cell
     - A
   * - hold_step
     - hold cell's step as the switches open (signoff/hold.toml)
     - 0.22 mV
     - 0.05 mV
     - ff_hot
     - extracted hold cell
     - A
   * - buffer_step
     - buffer's output 50 ns after a 100 mV supply step (signoff/buffer.toml)
     - 2.2 mV
     - 1.60 mV
     - ss_cold, 70 C
     - extracted buffer
     - A

A limit without a sign is a maximum, except for the phase margin and the slacks, which are minimums. The logic rows come from the sequencer's testbench and reset test in Icarus, on the RTL and on the synthesised netlist, and the flow rows from OpenROAD's own reports after routing at its slow and fast corners. Rows still open are listed in signoff/pending.

Reported and stretch figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference current at the middle code (8) spreads from 7.64 uA (ss_cold) to 13.04 uA (ff_hot) before trim, which the trim range covers (`Production trim`_). Once trimmed, the reference moves by 27.04 to 27.10% of its 27 C value over 0 to 70 C, rising with temperature, and the held tail current follows it. The droop at 70 C, 0.074% at worst, meets the 0.5% stretch goal as well as the 2% limit.

Typical behaviour
~~~~~~~~~~~~~~~~~

The plots below come from run C, which is ``make datasheet-runs`` followed by ``make datasheet-plots`` at commit 9560af6, whose analog blocks are those of run A. Its droop run used the droop testbench's earlier tolerance (reltol = 1e-3). Each plot prints the command of its run at its foot. Run C's own figures at these conditions are 8.6 ns of wake-up, 0.048% of droop and 0.45% after the supply step.

.. figure:: trim.png

   ITEST against the trim code at 1.8 V and 27 C at each process corner, with the chosen code circled and 10 uA within 5% shaded (``signoff sim signoff/pomba.toml trim --corner C --at temp=27 --at vdd=1.8``, schematic).

.. figure:: wake.png

   Load tail current after EN rises at tt, 27 C, for the EN pulse after the store that settles last. The lower plot shows 10% about the current at the end of the pulse, with the 2% band shaded (``signoff sim signoff/pomba.toml wake --corner tt --at temp=27``, extracted). The spike at the start is displacement current through the tail's gate capacitance, read in its source, while the reservoir is shared onto VTAIL.

.. figure:: droop.png

   Load tail current at the end of each EN through one hold at tt, 70 C, against the first EN after the store (``signoff sim signoff/pomba.toml droop --corner tt --at temp=70``, extracted). The last pulses fall inside the next wake window. The 2% limit lies outside the plot.

.. figure:: step.png

   Supply stepped down and back by 100 mV with 1 ns edges during hold with EN high, at tt, 27 C (``signoff sim signoff/pomba.toml step --corner tt --at temp=27``, extracted). The row is read at the dashed lines, 50 ns after each edge. The current's spikes at the edges are clipped.

Noise estimate
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of this clocked circuit is an estimate from ``.noise`` in two steady states (bench/noise.sp, ``signoff sim bench/datasheet.toml noise --corner tt``, run C, extracted). In hold the reference and mirror are asleep, EN is held high, and VHOLD, VCASC and VBN are pinned at the voltages of a store through noiseless 1 Gohm resistors. In the store STR is high and the store loop is closed. Noise is integrated from 15.6 kHz to 20 MHz. The lower edge is the refresh rate, because each store measures the buffer's offset again, so slower buffer noise is cancelled at every refresh. The upper edge is the noise bandwidth of an integration over the 25 ns EN pulse, 1/(2 x 25 ns).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Quantity, tt, 1.8 V, 27 C
     - Estimate
     - Relative to 10.04 uA
   * - noise on VTAIL in hold, 15.6 kHz to 20 MHz
     - 57 uV rms
     -
   * - tail current noise caused by VTAIL, at the tail's 41.9 uS
     - 2.4 nA rms
     - 0.024%
   * - tail current noise with the load's own devices included
     - 4.4 nA rms
     - 0.043%
   * - store loop noise on VHOLD above 15.6 kHz, frozen at each refresh
     - 188 uV rms
     -
   * - cycle-to-cycle step of the held tail current from that noise
     - 7.9 nA rms
     - 0.079%

The store's figure is integrated from 15.6 kHz to 1 GHz. The deck keeps ngspice's default sparse solver, because KLU breaks ``.noise``.

Input gate leakage
~~~~~~~~~~~~~~~~~~

The kit's models leave gate tunnelling out (igcmod = 0 and igbmod = 0). The gate-current parameters in their cards are the BSIM4 defaults scaled by the square root of 1000 (aigc = 0.43, bigc = 0.054), so they are not fitted values either. The leakage of the gates on the held nodes is therefore estimated by hand, from the WKB expression for direct tunnelling through an oxide of thickness t_ox with V_ox across it:

.. code-block:: text

   J = q^3 E^2 / (8 pi h phi_b) * exp(-8 pi sqrt(2 m_ox) phi_b^1.5 (1 - (1 - V_ox/phi_b)^1.5) / (3 h q E)),  E = V_ox / t_ox

The estimate uses a barrier phi_b of 3.1 eV, an electron mass m_ox of 0.4 m0, the kit's 4.15 nm oxide (nfet_01v8 and nfet_01v8_lvt) and the whole 1.98 V supply across it, which no held node reaches. That gives 1.8e-10 A/cm^2, or 0.0018 fA per um^2 of gate. The expression leaves out image-force lowering and the inversion layer's quantisation, which raise the current, so a factor of 1000 is allowed for them and for the oxide's spread.

.. list-table::
   :header-rows: 1
   :widths: 20 40 15 25

   * - Node
     - Gates
     - Area
     - Estimated leakage
   * - VHOLD
     - buffer input (40/0.35) and diode-side cascode (60/0.5)
     - 44 um^2
     - under 0.1 pA
   * - VBN
     - buffer tail (27/1) and idle device (0.42/4)
     - 29 um^2
     - under 0.1 pA
   * - VCASC
     - two unit cascodes of the receiver (4.2/1)
     - 8.4 um^2
     - under 0.02 pA

The droop row allows 275 pA from VHOLD over a cycle (70 pA for the stretch goal), so gate leakage does not set the droop unless the estimate is low by more than three further orders of magnitude.

Receiver tail and cascode devices
---------------------------------

The replica in the hold cell (ip/hold.spice) and the testbench loads (bench/load.spice) use one unit tail, and the receiver must draw its tails exactly the same way:

- The unit tail is nfet_01v8, eight gates of W = 4.2 um and L = 1.25 um in series on one continuous diffusion, joined by one poly bar. The diffusion between the gates is 0.21 um and carries no contact, and only the two ends are contacted. The gate area is 42 um^2.
- The unit cascode is nfet_01v8_lvt, W = 4.2 um and L = 1 um, with its source on the tail's drain and its gate on VCASC.
- The tail's gate is VTAIL and its source is the receiver's VSS, which must be the macro's VSS.

A tail drawn as one L = 10 um channel carries 23% more current at the same gate voltage (10.44 against 8.04 uA at tt with 1.0 V on the gate and 0.55 V on the drain, design review, finding P1), so it would not match the replica. The replica sits under a copy of the unit cascode, so its drain is where a load tail's drain is. A receiver that drops the cascode, or biases it differently from VCASC, loses this match through DIBL, by 0.4 to 1.0% of current (design review, finding R1). Larger tails are parallel unit tails, each with its own cascode, and every unit counts toward the rated load. The rows were run with two unit tails and two cascodes on the lines, whose input pairs rest at VDD - 0.25 V. A heavier line slows the wake-up, and signal swing on the cascodes' drains, which couples back onto VCASC, was not simulated.

Production trim
---------------

The code is chosen at 1.8 V and 27 C from ITEST, by tools/trim.py:

1. Assert TEST and hold ITEST at 0.9 V.
2. For each code 0 to 15, apply it on TRIM[3:0], wait at least 2 us and read ITEST in microamps.
3. Write the readings as CSV with the header ``code,iref_ua`` and one line per code, in any order.
4. Run ``python3 tools/trim.py readings.csv``. It prints the chosen code, for example ``trim code 9 (1001): 10.13 uA, +1.26% from 10 uA``, and exits with 0.
5. Store the code for TRIM[3:0] and release TEST. READY rises after the first store.

The script picks the code whose current is nearest 10 uA, and of two equally near the lower. It refuses the die, prints the reason followed by "no code chosen" and exits with 2 when a code is missing, read twice or unreadable, when a reading lies outside 2 to 50 uA (a sheet in amps or nanoamps, an open or a short), when the current does not rise with the code, or when the nearest code is more than 5% from 10 uA. In run C the process alone needs code 14 at ss_cold and code 2 at ff_hot, so the range keeps one to two codes in hand at each end for the reference's own mismatch. All 30 mismatch samples at each corner trim within 9.75 to 10.24 uA (row trimmed_samples, run A).

Layout
------

The hold cell and the buffer are drawn in Magic from the kit's own device generators (layout/hold.tcl, layout/buffer.tcl) and rendered by ``make layout-plots``. Both pass DRC in Magic and KLayout with no error and match their schematics in netgen (run A). The reference, bias mirror, gating block and sequencer are not drawn yet, so the macro's outline is not known.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Size
     - Content
   * - hold
     - 190.84 x 67.25 um
     - replica and cascode, sample switches and dummies, VREP preset and clamp, STR delay, C_TAIL (four 22.2 um plates), C_CASC and C_BIAS
   * - buffer
     - 36.05 x 23.32 um
     - input pair, diode-side cascode, mirror, tail, enable and idle devices

The sizes are the bounding boxes of the GDS that ``make layout`` draws at commit 37e0202. The moving nets of the hold cell couple 0.18 fF to VHOLD in total, printed by the store testbench from the extracted netlist (run A).

.. figure:: hold.png

   Hold cell (build/layout/hold.gds).

.. figure:: buffer.png

   Buffer (build/layout/buffer.gds).
