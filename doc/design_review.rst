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
     - Sequencer RTL; the logic testbench is not built yet (signoff/pending).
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
