Design review
=============

The plan of POMBA was reviewed twice before the circuits were built, by reading the plan against the specification and the kit's model files. Each finding below names the case in which the plan failed, how serious it is, what the design does about it, and the testbench or row that covers it. Rows marked extracted in the specification still run on the schematic until the hold cell and buffer are drawn, as signoff/pending says.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With MREP's drain at VHOLD (0.75 to 1.05 V) and a load tail's drain under its cascode near 0.55 V, DIBL in the long nfet_01v8 bins makes the load carry 0.4 to 1.0% less than MREP, which with mismatch exceeds 1.5% at ss_cold.
     - serious
     - MREP sits under a copy of the load's cascode whose gate is VCASC_IN, and VREP is that cascode's drain.
     - store_error at every corner; the store testbench prints both drain voltages.
   * - R2
     - Thirty mismatch samples at three corners must all pass, and at 3 sigma a fixed seed passes with only 78 to 92% odds.
     - moderate
     - Budget at 3.4 sigma; the unit tail has 42 um^2 of gate.
     - store_error, 30 samples at tt, ss_cold and ff_hot.
   * - R3
     - A 10 ns boost left the follower settling at its 20 uA base, near 64 MHz, with 4% of current still missing at 15 ns (ff, 70 C).
     - serious
     - The buffer runs at about 50 uA whenever BUF_EN is high, and a precharge capacitor in the gating block brings VTAIL most of the way before the buffer settles the rest.
     - wake_settle at 0 C and 70 C at every corner.
   * - R4
     - A boost fired on BUF_EN missed the first EN after every store and every EN inside the store window, because the store enable already held BUF_EN high.
     - serious
     - No boost; the precharge fires on EN itself and the buffer's bias does not depend on which signal enabled it.
     - The wake testbench includes an EN inside the store window.
   * - R5
     - After STR fell, VREP rose to VDD and floated there through hold, so the off sample switch saw zero gate-source voltage and about 1.2 V across it, leaking 0.3 to 4 pA at 70 C.
     - serious
     - VREP is clamped to VSS whenever STR is low, after the switches open.
     - droop; the droop testbench prints VREP through hold.
   * - R6
     - MREP's gate release and the switch opening shared one STR edge, so MREP's current could fall while the switch still conducted.
     - moderate
     - Inside the hold cell the switches open first and MREP's gate follows a few nanoseconds later; the order reverses on STR's rise.
     - store_error; the store testbench prints the delay between the two gate edges.
   * - R7
     - TEST could force STR low in the middle of a store, freezing a charge-sharing error, while READY stayed high.
     - moderate
     - TEST clears READY, and its release reloads count 123 as reset does.
     - logic_bench, whose testbench pulses TEST during a store and during a hold.
   * - R8
     - At ss, 1.62 V, 0 C the buffer's stack with a pfet_01v8 mirror diode (threshold near 1.06 V) needs 1.44 to 1.64 V, and so does the VCASC_IN branch.
     - serious
     - pfet_01v8_lvt mirror load, a buffer tail on a held VBN from a wide diode, lvt devices in the VCASC_IN branch where needed.
     - loop_stability and wake_settle at ss_cold; the loop testbench prints an operating-point table.
   * - R9
     - At ss, 1.62 V the gating transmission gate must pass 1.05 V, where its nfet is off and a pfet_01v8 has almost no overdrive.
     - serious
     - The PMOS side of the gate is pfet_01v8_lvt, about 60 um wide.
     - wake_settle at ss_cold, 0 C.
   * - R10
     - ngspice's default gmin of 1e-12 S across every junction leaks about 3 pA from the held node, 100 mV over a cycle.
     - serious
     - Every testbench runs with gmin = 1e-15 from the configuration's spice options.
     - droop; each deck says so in a comment.
   * - R11
     - The kit's pfet junction leakage at 70 C is about 65 fA per um of exposed diffusion edge, so a minimum switch and dummy leak 220 fA against 160 fA allowed on 2 pF.
     - serious
     - C_TAIL is 4 pF (275 fA for 2%), and the switch and its dummy share one small held diffusion.
     - droop (binding) and droop_stretch (printed).
   * - R12
     - Plain binary trim segments give current steps of 5 to 6.9% because current goes as 1/R^2, a 1 um switch is a large part of the least segment, and supply moves the trimmed current by 4%.
     - moderate
     - Segment weights keep every step at most 5.5%, switch resistance is at most a twentieth of the least segment, and the core holds its current within 1% over supply.
     - ref_trimmed at three supplies and three process corners; ref_untrimmed printed.
   * - R13
     - The sample switch's overdrive at ss, 0 C is 25 to 130 mV with pfet_01v8, so its on-resistance and channel charge differ from the estimate.
     - moderate
     - Superseded by S1: the VHOLD switch is pfet_01v8_lvt.
     - store_error at ss_cold.
   * - R14
     - The supply-step budget wrote 2.5 mV for 1% of current, which at gm/ID 4.5 is 2.2 mV.
     - moderate
     - Budget of 2.2 mV.
     - supply_step at 0 C and 70 C at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A PMOS sample switch with its gate at 0 V conducts only while the node it passes lies above its threshold (near 1 V for pfet_01v8). A held node that leakage left near VDD could then not be pulled down to 0.75 V by the next store, and VBN's diode voltage could not pass at all.
     - serious
     - pfet_01v8_lvt switches for VHOLD and VCASC, and a transmission gate for VBN, each of the VCASC and VBN paths two switches in series with the middle node parked on a rail in hold.
     - The store testbench runs the first store from every held node at 0 V and at VDD.
   * - S2
     - Leakage raises VHOLD, so the held current grows, and a droop figure taken as a fall would be negative and pass any leakage; the store, step, cycle and model errors had the same gap.
     - serious
     - Every such figure is the largest absolute deviation, in percent.
     - tests/test_measure.py feeds each measurement rising and falling currents.
   * - S3
     - A 10 to 12 um tail channel lags its gate by about 2 ns, which a single quasi-static device in ngspice would hide, so the wake row could pass while silicon misses 15 ns.
     - moderate
     - MREP and every load tail are drawn in the netlists as eight series segments of one channel, so the delay is simulated.
     - wake_settle at every corner.
   * - S4
     - The plan's droop budget writes 275 fA for 4.4 mV on 4 pF over 64 us, which is 275 pA, and the leakage figures behind R5, R10 and R11 carry the same factor of 1000. The held node's real margin is therefore far larger than the plan says.
     - minor
     - None needed in the circuit. The hold cell keeps the shared held diffusion and the reverse-biased switches, and the figures above are read as pA where the plan wrote fA.
     - droop at 70 C at every corner measures the held current directly.

Review of the first cut
-----------------------

The first transistor-level cut was simulated at the three corners on the schematic, with estimated wire loads, and its waveforms were read where the figures below point.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 100 mV supply step moved the tail current by 1.09% at ss_cold, 0 C, because the diode side of the follower's input pair and the output side of its mirror both carry VDD on their drains (19 mV of offset per volt). Longer channels gave 0.86% but slowed the wake to 17.5 ns.
     - serious
     - The follower's supply sensitivity is lowered at its cause, without a slower wake.
     - supply_step at 0 C and 70 C at every corner; buffer_step in the buffer's own configuration.
   * - C2
     - The wake-up took 14.5 ns at ss_cold, 0 C against 15 ns, leaving nothing for the drawn wiring on VBUF and VTAIL.
     - serious
     - A closer precharge level and a faster follower, aiming at 11 ns on the schematic.
     - wake_settle at 0 C and 70 C at every corner.
   * - C3
     - When STR rose, the clamp released VREP at 0 V and the mirror drove it to 1.19 V while MREP's long channel still turned on. The sample switch closed onto that, VHOLD rose 5.6 mV, and every EN inside the store window read up to 3.0% high.
     - serious
     - VREP is preset from VBUF between the clamp's release and the switch's closing, and the switches stay open until the replica carries its current.
     - function and function_typical at every corner; the store testbench prints VHOLD's step at the closing.
   * - C4
     - The reference's mismatch moved the needed trim code by about one code (6% of current), so a tenth of the ff_hot samples chose code 0 and some could not be trimmed within 5%.
     - serious
     - The devices that dominate the mismatch are enlarged and the code range is centred on the process spread.
     - trimmed_samples, the trimmed current of each of 30 mismatch samples at every corner, printed by the store testbench.
   * - C5
     - The trim procedure accepted a sheet whose nearest code missed 10 uA by far, and did not check that the readings were reference currents in microamps rising with the code.
     - moderate
     - Such sheets are refused with a clear message and no code chosen.
     - tests/test_trim.py, each case in both orders of the rows.
   * - C6
     - With RST_N released while VDD still ramped, the first store was made at 1.4 V and held a current 4.4% off for a whole cycle.
     - moderate
     - RST_N must stay low until VDD has been in range for 1 us. The first store after reset or TEST lasts three periods, so that C_TAIL slews from 0 V and settles at ss, 0 C, and READY rises half a period after it ends.
     - powerup_store and powerup_ready at every corner; the store testbench's first stores from 0 V and from VDD.
   * - C7
     - CI took 18 minutes on an idle machine and 36 on a loaded one, mostly the three cycle runs, before any layout check or fault.
     - minor
     - The cycle run uses a looser truncation-error bound and KLU, and the configurations run side by side.
     - CI time in each closing record.
   * - C8
     - The sequencer's kit cells were simulated without junctions or wiring, so supply_current read 9.69 uA. Extracted, it read 10.21 uA.
     - moderate
     - Kit cells extracted in Magic with estimated wire loads, and the idle registers' clocks gated.
     - supply_current; the supply testbench.

Review of the revised plan
--------------------------

The revised plan and the first-cut circuits were read for what breaks once the core is drawn and the model, logic and flow arrive.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The unit tail is eight L = 1.25 um segments in series, which carry 23% less than one L = 10 um channel at the same gate voltage, so a tail drawn as one channel would neither match the schematic in LVS nor the receiver's loads.
     - serious
     - The hold cell draws MREP as eight gates on one diffusion, exactly as the netlist has it, and the receiver must draw its tails the same way.
     - LVS of the hold cell; store_error on the extracted hold cell.
   * - P2
     - A five-transistor follower at fixed current trades the wake against supply rejection, and the wake budget grows by the tail channel's 2 ns lag.
     - serious
     - The buffer is redesigned to meet both on the schematic with room for the layout.
     - supply_step and wake_settle at every corner.
   * - P3
     - Lines that move once after the switches open and stay moved through hold leave their coupling on VHOLD as a permanent error, 1% of current for 5 fF from a full-swing line.
     - moderate
     - Every such net is kept off the held nodes in the drawing.
     - The hold cell's testbench prints each net's extracted coupling to VHOLD (0.16 fF in total).
   * - P4
     - The transistor droop at 70 C is set by the first EN's buffer state after the store, not by leakage, so a model built on leakage alone, or one that prints zero, would pass model_droop.
     - moderate
     - The model must reproduce the first EN's offset, and its droop equation gets a unit test of known leakage and capacitance.
     - model_droop and droop_model; the leaky-switch fault, caught by hold_leakage and droop_model.
   * - P5
     - A fault that patches only the schematic of a drawn cell leaves its extracted netlist untouched.
     - moderate
     - A circuit fault in a drawn cell patches the schematic and the drawing script together, and its build redraws the cell.
     - The open-dummy fault patches the drawing script and rebuilds it with make layout, and the leaky-switch fault patches the hold cell's schematic and drawing script together.
   * - P6
     - The configurations ran one after another, so faults and two layout configurations had little of the 30 minutes left.
     - moderate
     - The configurations run side by side and each reports its own time.
     - CI time in each closing record.
   * - P7
     - The stock flow would synthesise the sequencer again, so its slack would judge a netlist that no transistor run covers.
     - minor
     - The flow takes the project's own synthesised netlist (SYNTH_NETLIST_FILES). It still adds a clock tree of three clkbuf_16 and a tie cell, which the cycle run does not simulate.
     - flow_setup and flow_hold.

Review of the plan after the specification
------------------------------------------

The plan's next steps (cost, a second held branch for the baseband OTAs, the whole macro drawn) were read against the specification, the landed circuits and the kit's model cards. The first draft gave the second branch a gated PMOS line with its own buffer and gating block, and the findings below are against that draft. The second branch and the drawn macro are not built yet, so the rows that cover Q1, Q2, Q4, Q5 and Q6 are still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A 40 um^2 pfet_01v8 source differs from its replica by 1.31 mV sigma (the pfet's matching constant is 5.86 mV um), 0.52 to 0.65% of current, so 3.4 sigma alone exceeds 1.5%. Sized for matching (about 130 um^2, L near 11 um) its gate lags about 12 ns, and a gated line would miss the 15 ns wake.
     - serious
     - The unit source is sized from the pfet constant, its gate and cascode lines are held directly, and the OTAs are duty-cycled by a series switch below each cascode.
     - The second branch's store row (30 samples a corner) and its wake row with the loads' series switches, to be built with the branch.
   * - Q2
     - A replica diode-connected alone sits at its own gate voltage, 0.4 to 0.9 V from a receiver source's drain, which DIBL turns into 1.2 to 2.7% of current.
     - serious
     - A copy of the unit cascode under the replica, on a VCASCP_IN branch referred to VDDB, and a held VCASCP line for the receiver's cascodes.
     - The second branch's store row; the store testbench prints the replica's and a load source's drain voltages, to be built with the branch.
   * - Q3
     - A class-A buffer for a gated PMOS line at the tail buffer's duty needs about 5.3 uA, and the line's recharge another 0.9 to 2.7 uA, against the branch's 3 uA.
     - serious
     - No buffer and no gating in the second branch, which costs only its mirror legs while the reference is awake. Supply current is measured block by block before either branch changes.
     - supply_current and supply_current_wide; the block table of the datasheet, made by the supply testbench (make supply).
   * - Q4
     - From power-up the held source gate starts at VDDB, and a 4.5 uA sink slews 4.6 pF too slowly for the first store to settle, leaving over 20% of current when READY rises.
     - serious
     - A 10 uA replica (two unit sources), a preset of VBIASP during counts 123 to 125, and the first store from VDDB tested at ss_cold.
     - The second branch's power-up row at ss_cold, to be built with the branch.
   * - Q5
     - With RST_N waiting for VDD alone, a VDDB that rises later leaves the first store with no current for a whole cycle while READY is high.
     - moderate
     - RST_N is held low until VDD and VDDB have both been in range for 1 us, and the power-up testbench ramps VDDB too.
     - The power-up testbench with VDDB ramping after VDD, to be built with the branch.
   * - Q6
     - In the drawn assembly a 1.6 um metal5 strap carrying EN across C_TAIL couples about 12.6 fF and moves VHOLD 5.7 mV (2.6% of current) at every EN, which a wake row on the assembly would not see.
     - moderate
     - No moving strap crosses a held plate or line, the assembly's extraction is read for coupling to each held node, and the assembly's row is the store figure.
     - The assembled macro's store row and the coupling report on its extraction, to be built with the drawn macro.
