Design review
=============

The plan was reviewed before any circuit existed, and again later by reading the plan against the specification. Each finding below was shown with a failing case worked by hand. The plan was changed as the Fix column says, and no limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold a rail-to-rail switch gate leaves the CG about 0.12 V of VDS against a VDsat of 0.14 V, and non-overlapping phases pull the switch sources down for about 30 ps at every crossover. Widening the switches instead breaks the power row.
     - high
     - The switch gates are AC-coupled from the last LO inverter and biased from VB_LO, a switch replica, so the pulse top sits near VDDLO + 0.2 V. Adjacent phases overlap.
     - The conversion bench prints the lowest D_CG and D_CS over one LO period (dcg_min_v, dcs_min_v) at every corner. The crossings run comes with the corner work.
   * - R2
     - A noise formula without the source's own folded noise reads 6.5 dB for a core at 7.6 dB, and 0 for a noiseless core.
     - high
     - F_DSB is the sum of N_k/(k^2 N_src) plus (pi^2/4) N_load/N_src, with the source inside every N_k and N_src referred to 290 K.
     - Unit tests of the noise arithmetic: a noiseless core reads 0.69 dB, doubled noise reads 3.01 dB more, a missing harmonic fails.
   * - R3
     - Frozen-phase noise at 20 MHz counts baseband noise of the CS gate bias resistors, which operation moves to the LO harmonics.
     - high
     - RF-side noise is taken at f_LO, 3, 5 and 7 f_LO through 0 V probes between the switch outputs and the loads. The loads alone are taken at 20 MHz.
     - nf_dsb at every corner. The noise bench prints the shares of the source and the main devices in the noise at f_LO, largest first.
   * - R4
     - Frozen in one phase, each load drops twice its running voltage, so the switches and the CG lose their headroom.
     - medium
     - The noise and s11 benches hold two adjacent phases on, which restores the running mean currents.
     - The frozen benches print their DC node voltages beside the running means that the conversion bench prints. In the CI run of commit b22b9de at typical (schematic), the frozen OUT and RFIN lie within 30 mV and 26 mV of the running means (0.886 V against 0.916 V, 0.266 V against 0.240 V). The frozen MID node carries half the CS current continuously and so drops twice its running mean, and the frozen D_CG and D_CS are the pulse-top values, not means.
   * - R5
     - Rise and fall delays 4 ps apart read 1.7 degrees of I/Q error from adjacent pulse spacings although the I/Q error is zero.
     - medium
     - The I and Q phases come from pair-averaged pulse centres. Duty skew is printed apart.
     - Unit tests of the phase measurement: 4 ps of rise-fall skew reads 0, a 3.47 ps Q delay reads 3.0 degrees in both orders.
   * - R6
     - Switches at 0.1 V overdrive need 0.5 pF of gate per phase, and the LO generator then takes the total past 32 mW.
     - medium
     - With the gate boost the switches run at 0.2 V overdrive with at most 0.25 pF per phase.
     - The power row at typical. The conversion bench prints the VDDLO current apart.
   * - R7
     - Latches of 1 um2 gate area take 86 to 98 ps at slow_hot against a 91 ps half period at 5.5 GHz.
     - medium
     - The latches are sized for 70 ps at slow_hot.
     - A divider toggle run at 5.5 GHz at slow_hot among the crossings, which come with the corner work. The LO pulses of lophase at every corner.
   * - R8
     - Twelve 15-minute conversion transients fill two waves of eight cores before the other benches run.
     - medium
     - The conversion window is 10 ns of settling plus one IF period. Faults use short benches only.
     - The CI wall time, recorded in the README.
   * - R9
     - At fast_hot the bias settles before VDD reaches 1.08 V, so the figure goes negative, and a clamp at zero lets a dead reference pass.
     - medium
     - Start-up time runs from the 1.08 V crossing to the last exit of any bias line from 2% of its end value, 0 if none. A dead reference prints a figure above the limit.
     - startup at every corner. Unit tests with a settled, a late and a dead reference.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With clocked-inverter latches a power-up state with I = IB and Q = QB repeats on every clock, so all four phases stay low.
     - high
     - Keepers cross-coupled between I and IB and between Q and QB break equal states.
     - The divstart bench starts the divider from equal states and must reach correct division.
   * - S2
     - The phase error is signed against a lone upper limit, so a sample with Q at 82 degrees reads -8 and passes, and so does a swapped I/Q order.
     - medium
     - The phase error and the gain imbalance are printed as magnitudes, with the phase wrapped to within 180 degrees.
     - Unit tests of both signs.
   * - S3
     - Equal Q latch delays on both edges move both pulse centres alike, so the centre spacing reads zero while the pulse widths differ by 16 ps and the I and Q gains by about 1 dB.
     - medium
     - The phase error is the larger of the centre error and the deviation of successive phase crossovers from 90 degrees. The gain ratio due to pulse width is added to the gain imbalance.
     - Unit tests of the phase and imbalance measurements.
   * - S4
     - With two phases held on, each output carries half of each RF current, so a formula that scales only the source share reads 5.4 dB for a true 11 dB.
     - high
     - The probe currents of the two held phases are added before weighting by one path's transimpedance, for the core and the source alike, and no share is rescaled.
     - The noise bench forms the weighted sum in the circuit. Unit tests of the noise arithmetic.
   * - S5
     - Holding one phase on puts the whole current through one load, so the outputs sit 300 mV below their running mean and the switches enter triode.
     - medium
     - In the imbalance bench each load cell's VDD pin is lifted by half the drop it shows with the phase held, which is 0.30 V in this case, so the conducting outputs sit at their running mean at every corner.
     - The imbalance bench prints its DC node voltages.

Ratioed divider latch
---------------------

The clocked-inverter latch of the plan could not divide the 4.8 GHz clock at slow_cold or slow_hot, because its delay tracks one FO4 (100 to 115 ps there) against a 104 ps half period. It was replaced by a differential ratioed latch (NMOS sense and hold pairs on clock NMOS, always-on PMOS loads, a minimum equal-state breaker, a two-inverter output buffer). This change was reviewed by one pass that had no part in it, working its own schematic runs of the clock buffer, the divider, the NOR gates and the LO buffers into 0.5 pF on the cells of commit e864dfd.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The output buffer takes Z from X alone, so it inherits the latch's unequal rise (69 ps) and fall (44 ps) at slow_cold. CK to Z takes 194 ps rising and 225 ps falling against a 208 ps half period, Z is high 57.8% of the time, and each NOR phase loses 32 ps of its 104 ps, so adjacent phases no longer overlap and no pulse reaches the switch gates.
     - high
     - Switch Z at the crossing of X and XB, for example with a weak cross-coupled pair between the first-stage outputs, and size the buffer for the final NOR load.
     - lophase at every corner. A weak cross-coupled pair between Z and ZB now keeps the complementary edges together, and the pulse reaches the switch gates at every corner without mismatch. Z duty and CK-to-Z at 4.8, 5.0 and 5.5 GHz come with the crossings.
   * - V2
     - In 30 mismatch samples at slow_cold the divider alone gives an I/Q error sigma of 1.31 degrees (span -2.65 to +2.58) against 0.6 degrees for the whole chain. The output buffer gives 1.20 degrees of it and the latch core 0.76. Its first NMOS has 0.195 um2 of gate.
     - high
     - Every device in the timing path gets at least 1 um2 of gate, the output buffer's first stage first.
     - lophase at slow_cold with 30 samples. Every sample misses the 3 degree row so far (7.5 to 97 degrees), and the row is on the pending list.
   * - V3
     - The latch-delay budget of 70 ps is met at X (51 to 62 ps at the slow corners), but the delay now lies in the output buffer (140 to 160 ps at slow_hot). At a 5.5 GHz clock at slow_hot X toggles while Z never falls below 0.27 V and no phase leaves the rail, so a toggle run that watches X passes with a dead LO.
     - medium
     - Budget CK to Z and the Z duty cycle instead of the X delay, and judge the 5.5 GHz run at the NOR outputs.
     - The 5.5 GHz toggle run among the crossings, judged at the NOR outputs.

The same pass found that the divider starts correctly from six power-up states at every corner, including equal and mid-rail states, that the latches hold and write with a 0.8 GHz clock, that CK and CKB never leave both tails off, and that the divider and clock take 4.8 mW at typical. A 20 mV ripple on VDDLO at 4.8 GHz moves the I/Q error by up to 3.8 degrees, which no limit bounds yet. Supply ramps with a running clock, clock skew, ff at -40 C, jitter and extracted parasitics were not checked.

First-cut review
----------------

The first cut (commit e22852d) was reviewed by reading its netlists and the waveforms of a CI run on a clean clone, schematic at every corner. Every figure in the failing cases below comes from that run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At slow_cold the phase error misses in all 30 mismatch samples. The pulse-centre error alone spans -40 to +29 degrees and the duty skew reaches 48 degrees. The pulses at the switch gates are triangular, with edges of 100 to 150 ps in a 417 ps period, their widths differ, and each AC-coupled gate's baseline follows its own duty cycle (0.15 to 0.48 V between phases in sample 13). The kit's length draw moves a minimum-length NMOS near threshold by about 2.5% per sigma whatever its width, and one fan-out-4 inverter at the slow corners takes longer than the 104 ps pulse.
     - high
     - The LO generator is rebuilt so that the phase edges at the switch gates no longer depend on the mismatch of a long chain of slow stages. The new generator is reviewed before it is built (see below).
     - iq_phase_error and gain_imbalance, 30 samples at slow_cold.
   * - W2
     - At slow_hot the pulse top at the switch gates is 1.16 V, only 0.08 V above VDD, with a swing of 0.65 V. The running D_CG mean is 0.238 V against an RFIN mean of 0.193 V, so the CG has 45 mV across it and works in triode. It has 135 mV at typical, 149 mV at slow_cold and 108 mV at fast_hot.
     - high
     - The LO swing at the switch gates is restored at the slow corners.
     - Own row cg_vds (running D_CG mean less running RFIN mean) at every corner, printed by the conversion bench.
   * - W3
     - The frozen-phase s11 and noise benches hold D_CG at 0.448 V and 0.591 V at slow_hot, 210 to 350 mV above the running mean, and RFIN about 65 mV above it, so S11 and the noise estimate are judged at an operating point that the running receiver does not reach.
     - high
     - Each frozen bench runs a short transient of the whole circuit in the same deck and sets its held levels from the running means of RFIN, D_CG, D_CS and OUT.
     - Own rows noise_dc_error and s11_dc_error, at most 50 mV at every corner.
   * - W4
     - The lophase bench feeds VB_LO from a bench source, so its pulse levels follow that source and not the bias network.
     - medium
     - The lophase bench takes VB_LO from cgm_ref and biasnet.
     - lophase at every corner and in the 30 samples at slow_cold.
   * - W5
     - A 20 mV ripple at 4.8 GHz on VDDLO moves the I/Q error by up to 3.8 degrees, and nothing on the chip decouples VDDLO.
     - medium
     - VDDLO is decoupled on chip in wakiq_top.
     - The ripple case among the crossings.
   * - W6
     - The reference spreads the sink current from 0.67 mA at slow_cold to 2.08 mA at fast_hot, and the whole circuit takes 30.5 mW at fast_hot against the 32 mW that the specification allows at typical. No row bounds power away from typical.
     - medium
     - The reference is chosen again with the corner work, and the power at every corner is printed by the conversion bench and recorded in the README.
     - The README's results table.
   * - W7
     - Gain is claimed from 0.4 to 2.5 GHz, but only an LO of 2.40 GHz is simulated, and the LO coupling time constant was chosen against pulse droop at a 0.4 GHz LO.
     - medium
     - The conversion bench is run with LO 0.4 and 2.5 GHz at slow_cold and fast_hot.
     - The crossings record, then the band sweep.

Clock-retimed LO generator
--------------------------

The LO generator was rebuilt for W1 and W2. Both edges of every 25% pulse are now taken from the buffered 2xLO clock through a NAND gate and an inverter driver, and the ratioed divider only selects which clock half-period passes. Before it was built into the project, the proposal and its scratch prototype were reviewed by one pass that had no part in the design. That pass worked its own runs on copies of the prototype with the kit's corner models at typical, slow_cold, slow_hot, fast_hot, ff at 1.08 V and 85 C, and ff at 1.32 V and -40 C, measured by the project's lophase measurement and its own scripts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The proposal stated that every bench had run at 1.2 V at every corner, because each deck sets vdd=1.2 after the sign-off header. The run deck that signoff writes sets the corner's vdd again after the deck, and ngspice keeps the last definition, so a slow_cold lophase run prints v(vddlo) = 1.08 V.
     - medium
     - The claim was withdrawn, and no other deck was changed for it.
     - (none needed)
   * - L2
     - A rising select crosses its middle 33 to 60 ps after its NAND's clock falls and settles 2 to 39 ps after the next window opens, at every corner but fast_hot at 4.8 GHz. With 15 fF in place of 5 fF on node I alone, slow_cold reads 0.81 instead of 0.30 degrees without mismatch.
     - medium
     - Partly fixed. The latch devices were sized up and the NAND select PMOS raised to 4 um. In the built design a rising select still settles 12 ps after its window opens at slow_cold and 25 ps after at slow_hot with a 5.5 GHz clock. A full-swing select buffer behind a two-stage clock was tried in scratch and settled 21 to 33 ps late, so it was not kept. The remaining lateness is open and is written up in the design notes.
     - iq_phase_error, 30 samples at slow_cold. The 5.5 GHz case among the crossings.
   * - L3
     - At slow_hot with a 5.5 GHz clock a deselected NAND output sags to 0.43 to 0.45 V, because the ratioed low level of the select (0.61 V) keeps the select NMOS on. The off switch gate then sits up to 0.38 V above its bottom and stalls at 0.56 to 0.68 V for about 120 ps after each pulse.
     - medium
     - Fixed with the larger select PMOS and latch. A deselected NAND now stays at 0.96 V or more and its driver output under 90 mV at slow_hot with a 5.5 GHz clock.
     - The 5.5 GHz case among the crossings.
   * - L4
     - With LO_IP = CKB and I, a divider stuck with I high still gives an LO_IP pulse in every clock period, so the divstart bench counts three pulses in 0.64 ns while no division takes place. Without the equal-state breaker the latch outputs stay equal until 1.85 to 2.91 ns, yet the bench reads 0.63 to 0.87 ns.
     - medium
     - Fixed. The divstart bench starts five copies (I = IB with Q = QB opposite in both polarities, all high, all low, all at mid-rail), and its measurement takes the third LO_QP pulse of the run in which LO_IP and LO_QP keep the LO period within 10% to the end, read at the drivers.
     - divider_start at every corner. Unit tests of the start-up measurement. The planted fault that wires the slave latch with the master's clock order, which divider_start catches.
   * - L5
     - One lophase run takes 47 to 69 s of ngspice time, so the 30 samples take about 30 CPU minutes against 15 in the CI budget. The earlier bench already took 40 to 46 s.
     - low
     - Not fixed. The settling was lengthened from 15 to 40 ns instead, because with VB_LO from the bias network 15 ns left 0.3 to 0.5 degrees of error while VB_LO still moved by about 7 mV after the LO started. One lophase run takes 73 s of CPU at slow_cold, so the 30 samples take about 37 CPU minutes.
     - The CI wall and CPU time, recorded in the README.
   * - L6
     - The I pulses take both edges from CLK2X_P and the Q pulses from CLK2X_N, and the weak cross pair barely pulls them together. A 3 ps delay of CLK2X_N at slow_cold gives a centre error of 2.26 degrees without mismatch, and mismatch samples 15 and 16 then read 3.26 and 3.14 degrees.
     - medium
     - Narrowed. The cross pair of the clock buffer is now half the driver, and 3 ps of skew between the pins moves the I/Q centre by 1.17 degrees at slow_cold without mismatch.
     - A 3 ps pin-skew case among the crossings.

The same pass found no fault in these cases. The divider divides at a 5.5 GHz clock at slow_hot, slow_cold, fast_hot and ff at 1.08 V, and every NAND output reaches both rails in its own window in the order IP, QP, IN, QN. From equal states in both polarities, all high, all low and mid-rail, at five corners, every case leaves the equal state by 1.12 ns and then divides at the LO period. Without mismatch the prototype reads 0.04 to 0.37 degrees at the four corners of the specification. From the proposal's 30 slow_cold samples the crossover spacings have a sigma of 0.62 degrees and the centre error 0.57 degrees, so a spacing needs about four sigma to reach the 3 degree row. The pulse top reads 1.34 V at slow_hot and 1.50 V at fast_hot, below the 1.55 V oxide row. Not checked in that pass: a conversion run, mismatch at other corners, sf and fs, other clock skews, VDDLO ripple, a supply ramp with a running clock, clocks below 4.8 GHz, and extracted parasitics.

Review of the drawn core
------------------------

The signed-off design was reviewed by rerunning CI on a clean clone, by reading the LO pulses of the worst mismatch sample at slow_cold, the extracted core's coupling capacitances and its layout, and by conversion runs at points of the specification's ranges that no corner names and with no RF input.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W8
     - The pulse top at the switch gates leaves the oxide row at the hot end above 1.08 V: 1.649 V at ss, 1.32 V, 85 C, 1.609 V at ss, 1.20 V, 85 C and 1.572 V at tt, 1.32 V, 85 C. The sign-off corners and crossings pair slow process with 1.08 V only.
     - high
     - Fixed. VB_LO is set by a loop that holds the running CG drain-source voltage, and the CG switches are widened from 16 to 32 um (LO drive over the supply range). The pulse top now reads at most 1.489 V and cg_vds at least 0.229 V over both supply ends at every corner.
     - gate_pulse_top and cg_vds at 1.08 and 1.32 V at every corner on the lophase bench. lo_loop_phase_margin at every corner.
   * - W9
     - model_agreement reads 0.47 to 0.85 dB, with 0.15 dB of margin at slow_hot, mostly because the block simulations run the schematic leaves while the transistor reference runs the extracted core.
     - medium
     - Fixed. The block deck and the imbalance bench hold a frozen copy of the extracted core (benches/frozen_core.py), with a probe beside each switch and each load on its own supply. model_agreement went from 0.54, 0.78, 0.76 and 0.60 dB (CI run of commit c40edd6) to 0.35, 0.52, 0.55 and 0.44 dB at typical, slow_cold, slow_hot and fast_hot (CI run of commit 662cca2).
     - model_agreement at every corner.
   * - W10
     - IIP2 (78.7 dBm at typical) comes from a model whose only even-order path is the systematic window-width difference.
     - medium
     - Open.
     - Listed in signoff/pending.
   * - W11
     - The clock input has no stated requirement. The I/Q centre follows CLK2X pin skew at 0.39 deg/ps, and the pulse widths follow the clock's duty cycle.
     - low
     - Open.
     - Listed in signoff/pending.
   * - W12
     - With no RF input the conversion run at typical delivers -36.1 dBm at 4 f_LO into the 50-ohm source, from a commutation ripple of 55 mV at D_CG and 48 mV at D_CS that reaches RFIN as 7.7 mV. Radio regulations allow a receiver about -47 dBm between 1 and 12.75 GHz.
     - medium
     - Open. No row holds it yet.
     - Listed in signoff/pending.

Review of the LO drive fix
--------------------------

The fix (LO drive over the supply range) was reviewed before it was built by one pass that had no part in it, with hand calculations and scratch transients of the whole circuit on the extracted core with the CG switches widened in the netlist. The amplifier was changed while the review ran, and D1 to D3 were found on the first amplifier, an NMOS pair with both inputs shifted up by dividers from VDD.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With both inputs near 0.8 V the NMOS pair has 58 mV of VDS at ss, 1.08 V, 85 C, the amplifier's gain falls to about 7.5, and the loop settles with cg_vds at 0.204 V against a target of 0.243 V.
     - high
     - Fixed. A PMOS pair takes D_CG unshifted, and only RFIN goes through a divider. The loop-gain bench reads 25.9 to 29.5 dB of DC loop gain at the four corners, and the static error is 4 to 17 mV at D_CG.
     - lo_loop_phase_margin and the loop gain it prints. loop_input_mv on every LO bench.
   * - D2
     - At 1.32 V the first amplifier's output could not go below its tail node, 0.605 to 0.756 V, while the target needed 0.535 to 0.68 V, so the top was set by that floor.
     - medium
     - Fixed with D1. The output now runs on an NMOS mirror whose floor is below 0.1 V.
     - gate_pulse_top and cg_vds at both supply ends.
   * - D3
     - A single PMOS clamp from VB_LO with its gate at RFIN conducts 0.57 to 1.47 uA at the running level at the hot corners and pulls cg_vds to 0.168 to 0.175 V.
     - high
     - Fixed. No clamp acts at the running level any more. Two stacked PMOS diodes were tried next and drew at most 0.13 uA there, but left the held level near 1 V (D4), so the clamp was replaced by the stop detector of D4, which is off whenever the LO runs.
     - cg_vds at both supply ends. loop_input_mv. lo_start_top.
   * - D4
     - When the LO starts after a held clock, three drivers rest low, so their gates first step up by the whole swing from the held VB_LO. With the built amplifier and clamp the first pulses at ss, 1.32 V, 85 C reach 2.04 V and still 1.74 V at 40 ns, above the thin oxide's 1.65 V. The signed-off design reached 1.91 V from the same state.
     - high
     - Fixed. Four small NMOS, each between one switch gate and the opposite phase's, pull a node STOP down while the LO runs, and a pull-up lets STOP rise when the clock stops, which through two inverters turns on an NMOS that holds VB_LO near ground. The stacked clamp is gone. From the held state VB_LO sits at 9 to 15 mV and the first pulses reach 1.00 to 1.05 V at typical and fast_hot at 1.32 V.
     - Own row lo_start_top (at most 1.55 V) at both supply ends at every corner, from the lostart bench.
   * - D5
     - A bench that corrects VB_LO to the ideal balance (amplifier inputs equal) prints figures at a level the circuit never reaches, because the amplifier's finite gain leaves a static error, and the first slope estimate (0.43) was off the measured 0.28 to 0.38 of that amplifier.
     - high
     - Fixed. The headroom bench takes the slope from its two passes and prints the amplifier's remaining input difference. It reads -13 to 0 mV, against -6 to -10 mV of static error in the operating point of the loop-gain bench, so the window sits within a few millivolts of the loop's own balance, which lies below the ideal one. The VB_LO drift over the short window is printed too, but it is too small to show a balance by itself.
     - loop_input_mv on the headroom bench at every corner and supply end. The loop-gain bench's loop_input_mv.
   * - D6
     - Only the CG switches are widened, but the loop lowers VB_LO for all eight gates, so the lowest D_CS at ss, 1.08 V, -40 C falls from 0.43 to 0.29 V, below the plan's 0.30 V crossover target.
     - low
     - Accepted. No row of the specification fails, and the conversion bench prints dcs_min_v at every corner.
     - conversion_gain, nf_dsb and s11 at every corner.

The same pass found the target's algebra right. With an ideal amplifier and the 32 um switches every corner and supply end settles within 3 mV of the target (0.240 to 0.326 V), with pulse tops of 1.245 to 1.475 V, and the switch's share of the pulse top falls by 0.10 to 0.14 V. It reran the signed-off conversion and noise benches at ss, 1.08 V, 85 C and -40 C and reproduced the CI figures within 0.06 dB and 4 mV. It estimated about 85 degrees of phase margin by hand, a divider loading of 0.5% of the CG current, an RFIN divider noise of 0.34 pA/sqrt(Hz) against the source's 18 pA/sqrt(Hz), and a target spread of 2.6 mV sigma from the dividers (60 samples) and about 3.7 mV from the pair and mirror. Not checked in that pass: S11 on the redrawn core, layout, 30 mismatch samples, the 1.8 GHz LO, the loop-gain bench and the CI time of the new benches.

Harmonic-rejecting variant: the plan's findings
-----------------------------------------------

The variant's plan was reviewed before it was built (findings H1 to H5 of the review of the LO drive fix and the harmonic-rejecting variant). The table names the run or row that shows each one handled in the first cut, with figures from the CI run of commit 662cca2 (schematic, estimated wire loads).

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Plan's fix
     - What was built
     - Shown by
   * - H1
     - VB_LO from a slow loop that holds the running CG drain-source voltage
     - wakiq_hr_top reuses lolevel, sensing D_CG_B. The three slices carry the same current density, so their drains sit within 5 mV of each other.
     - hr_conversion prints cg_vds_v of the lowest slice (0.222 to 0.306 V in the CI run of commit 3490b94) and the highest even and odd gates (1.23 to 1.36 V) at every corner. The variant has no row at both supply ends yet (signoff/pending, wakiq_hr_headroom).
   * - H2
     - noise closed at every corner with a larger CS share, longer devices or the load noise, and a probe per slice
     - CS NMOS 1.35 and CS PMOS 2.5 times the four-phase width, larger coupling capacitors and longer gate feeds (doc/hr_core.rst). Longer CG devices gave no noise back. The noise bench takes one probe per slice and each harmonic from the cosine and sine sums, and prints the parts.
     - hr_nf_dsb at every corner, 4.79 to 6.20 dB against 6.5 dB, with nf_part_cg_a to nf_part_cg_c and the other parts in each run.
   * - H3
     - one latch output per select, a one-hot ring with a self-correcting start
     - eight latches in a ring, each X driving one window gate and the next latch, XB the next latch and one start-gate input; two devices in latch 0 drop an extra token and fill an empty ring (doc/hr_logen.rst).
     - hr_divider_toggle (5.3 GHz at slow_hot) and hr_divider_start (at most 4.56 ns from six start states).
   * - H4
     - even-against-odd offset on its own budget, even drivers and couplers at 7/10, a duty-skewed clock run
     - hrdrive7 and hrcpl7 at 7/10 of hrdrive10 and hrcpl10; hr_frozen prints the offset; hr_logen_skew runs a 45/55 clock.
     - hr_phase_offset: 0.07 deg at typical, missed at the slow corners (0.97 and 1.09 deg, on signoff/pending). hr_logen_skew: about 0.87 deg per percent of duty error, in the variant's datasheet.
   * - H5
     - a CPU budget per bench before it is built, .ic starts, the timing and frozen gains in one deck
     - the budget table in the README was committed before the benches; benches/hr_lolevel.inc starts every LO deck at the loop's running levels after one 12.5 ns pass; hr_frozen runs the timing, S11 and the slices' gains in one deck.
     - the README's CPU table: 42.4 CPU-minutes for the variant and 142.1 for the whole CI run of commit 662cca2.

Review of the harmonic-rejecting variant's first cut
----------------------------------------------------

The first cut of wakiq_hr (commit 3e4baa2, schematic netlists of every cell) was worked through at the corners where its headroom, LO timing, start-up and mismatch are weakest. Figures come from `signoff sim signoff/wakiq_hr.toml BENCH --corner CORNER`, with `--at vdd=...` where a supply is named, or from a scratch copy of such a run deck with more nodes saved or one cell changed, as stated beside each figure. Every run used one ngspice thread and the kit's corner models without mismatch. No design file was changed.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 46 8 28

   * - Finding
     - Failing case, figures and run
     - Severity
     - Proposed fix
   * - The first LO edges after a held clock put about 2.3 V across the switches' gate oxide
     - Whole circuit at slow_hot and 1.32 V, clock held for 1 ns and then started (scratch deck built like the four-phase lostart bench on wakiq_hr_top). While the clock is held, the stop detector in lolevel pulls VB_LO to 12 mV and every gate settles there. The held ring leaves the drivers of LO_225 and LO_270 high, and their first falling edges take those gates to -0.98 and -0.89 V while the IF outputs sit at 1.32 V. LO_225 less IFI_N reads -2.28 V and LO_270 less IFQ_N -2.13 V, against the 1.65 V thin-oxide limit that gate_pulse_top protects. At slow_cold and 1.08 V the same start gives -0.81 V at the gate and -1.89 V from gate to output. The highest gate is only 1.04 V, so a row on the highest gate alone (as lo_start_top) passes. The four-phase product shows the same. Its lostart run at slow_hot and 1.32 V on the schematic reads lo_start_top 1.138 V, while a copy of that run deck with the lowest gates measured takes LO_IP to -0.93 V, 2.25 V under IFI_P.
     - high
     - Force every driver low while the stop detector holds VB_LO, so that no gate starts from a high driver, and add a variant start bench at both supply ends that bounds the lowest gate-to-drain voltage of every switch as well as the highest gate. The four-phase lo_start_top row needs the same lower bound.
   * - VB_LO returns slowly after a held clock
     - In the same run VB_LO rises from 12 mV to only 47 mV by 15.9 ns, and at 14 to 16 ns the gates still swing between -0.45 and 0.81 V, so the mixer is far from its running point well after 15 ns. No bench bounds the restart time.
     - medium
     - Measure the time until VB_LO is within 2% of its running value in the start bench and give it a limit. Releasing the hold to a level near the running VB_LO, instead of to ground, would shorten it.
   * - Odd-against-even offset and spacing miss at slow_cold
     - At slow_cold hr_frozen reads odd_even_offset_deg -0.966 (limit 0.5), spacing_error_deg 1.18 (limit 1), hr3 39.9 dB and hr5 40.5 dB. At slow_hot it reads -1.09 and 1.40 deg with hr3 39.0 dB, and hr_logen alone at slow_cold -1.22 and 1.50 deg. At slow_hot and 1.32 V hr_frozen reads -0.23 and 0.27 deg with hr3 49.9 dB, so the error grows as the supply falls.
     - high
     - Close the open item in the design notes (Offset at the slow corners) before the mismatch budget is set. Its stage figures put the error in the even paths' NMOS pull-downs, which should therefore be matched at the slow corners rather than at typical.
   * - Mismatch takes most of the remaining margin
     - Estimate from the sensitivities in Harmonic rejection measurements (section Sensitivities), drawn 4000 times through benches/hr.py. Independent edge errors of 1.5 ps sigma give a median HR3 of 43.5 dB, and 1% of samples under 36.8 dB. Added to the slow_cold offset of -0.97 deg, the median falls to 38.4 dB and 8.5% of samples fall below 35 dB. The kit's mismatch model gives 1.2 to 1.9 ps of delay sigma for a four-stage path of these sizes at ss and -40 C, so 1.5 ps an edge is taken. Scratch hr_logen runs at slow_cold with every device of the LO_45 driver 2 nm longer or shorter move its rising edge by about 1.7 ps and take HR3 from 37.97 dB to 40.09 and 36.21 dB (with the slow_cold slice gains). Gain mismatch is smaller. Slice A's CS NMOS 2 nm longer (scratch hr_frozen, slow_cold) raises that slice's gain by 0.69% and 0.09 deg, which takes HR3 with ideal windows from 55.9 to 54.0 dB.
     - high
     - Add a mismatch row for hr3 and hr5 at the slow corners, because the schematic rows judge systematic errors only. A 30-sample run of hr_frozen would cost about 54 CPU-minutes, so take the samples on a short LO-alone deck (about 0.4 CPU-minutes a sample) with the frozen slice gains.
   * - The frozen-phase estimate reads 4 to 9 dB above the three-tone check
     - At typical hr_system reads rejection3_db 45.9 against hr3 55.3 dB at the same LO (agreement3_db 9.37), rejection5_db 53.4 against hr5 59.4 dB (6.0 dB). At slow_cold it reads 45.1 against 49.0 dB and 48.6 against 49.4 dB. Both corners therefore hold a residue that the estimate lacks, 43 to 49 dB under the wanted tone at HR3. Added in the worst phase to the slow_cold estimate at 1.2 GHz (39.9 dB), it gives about 35.4 dB.
     - high
     - Find the cause before the hr3 and hr5 rows are trusted. Run hr_system with each harmonic tone alone and 10 dB lower, to separate a level effect from a linear one, and run hr_system at slow_cold in CI as well. Note that the tone plan puts the third-order product of the wanted and fifth tones exactly on the third tone (f_LO + 20 MHz plus 5 f_LO + 40 MHz less 3 f_LO + 30 MHz).
   * - The variant has no headroom rows
     - signoff/wakiq_hr.toml holds no gate_pulse_top, cg_vds or lo_start_top row and runs no bench at the supply ends, although design review item H1 asks for both headroom rows at 1.08 and 1.32 V at every corner. The figures read now pass, cg_vds only just, with 0.226 V at slow_hot and 1.08 V (hr_conversion), and 0.222 V for slice C, 12 mV over the 0.21 V limit. The highest gate reads 1.438 V at slow_hot and 1.32 V and 1.364 V at typical and 1.32 V (hr_conversion).
     - medium
     - Add the rows with at = {vdd = [1.08, 1.32]} on hr_frozen once its running window is moved (see below). It prints the gate tops and the running means of D_CG_B and RFIN for 1.8 CPU-minutes a run, against 3.1 for hr_conversion.
   * - D_CS falls below the crossover target at slow_cold
     - In a scratch copy of hr_frozen at slow_cold with the drains saved, the lowest D_CS_B is 0.246 V in every LO period from 10 to 25 ns (D_CS_A and D_CS_C 0.254 V), against the 0.30 V crossover target in the architecture. The lowest D_CG_B is 0.349 V. The variant's conversion bench prints neither minimum, while the four-phase one does.
     - medium
     - Print dcs_min_v and dcg_min_v of every slice over whole LO periods, and settle in the design review whether 0.25 V is accepted, as the four-phase 0.29 V was.
   * - cg_vds reads slice B only
     - hr_conversion at slow_hot and 1.32 V reads D_CG_A 0.5718 V, D_CG_B 0.5752 V, D_CG_C 0.5705 V, so the lowest slice sits 4.7 mV under the printed figure.
     - low
     - Print the lowest of the three slices.
   * - No CLK4X duty limit is stated
     - At typical hr_logen_skew with a 45/55 clock reads 4.17 deg of offset, about 0.87 deg per percent, so 0.6% of duty error alone spends the 0.5 deg offset budget. Design review item H4 asks for a CLK4X duty limit in the datasheet, and no document gives one.
     - medium
     - State the CLK4X duty and pin-skew limits with their cost in offset and HR3, and give hr_logen_skew a row or remove it.
   * - hr_divtoggle reads no pulse width
     - A ring that keeps a token two clock periods wide, the failure met during design (design notes, Blocking device no stronger than the write device), still pulses once an LO period with 45-degree steps and would read 5.3 GHz. The present ring is clean, and at slow_hot the drivers are high for 21.9 to 23.2% of the LO period.
     - low
     - Require every driver's high time to lie near 25% of the period, for example between 20 and 30%.
   * - The estimate uses the f_LO gains at every harmonic
     - hr_frozen prints the slice gains at 3 and 5 f_LO (suffixes _k3 and _k5), but benches/hr.py weighs every harmonic with the f_LO gains. At typical the ratio of slice B to A moves from 1.4009 to 1.4058 and its phase from 0.11 to 0.39 deg by 5 f_LO.
     - low
     - Use the gains at n f_LO for harmonic n.
   * - Two figures are named lo_top_v
     - hr_frozen prints lo_top_v from its deck (LO_0 alone, from 10 ns) and from benches/hr_frozen.py (all eight phases over the last four LO periods). They agree today (1.4255 and 1.425457 V at slow_hot and 1.32 V), but a row on lo_top_v would read whichever signoff takes.
     - low
     - Rename the deck's measure.
   * - hr_frozen takes its running point while VB_LO still settles
     - The running means that set the frozen copy are taken from 10 to 25 ns, and VB_LO is still rising then (0.5602 V from 10 to 12.5 ns, 0.5614 V from 22.5 to 25 ns and 0.5645 V from 25 to 75 ns at slow_cold, scratch copy of hr_frozen and hr_conversion). D_CG_B less RFIN reads 0.218 V in hr_frozen against 0.226 V in hr_conversion at slow_hot and 1.08 V, and 0.297 against 0.303 V at slow_hot and 1.32 V.
     - low
     - Start the running window later, or restart VB_LO closer to its balance, before cg_vds is read from hr_frozen.
   * - Stale text
     - Harmonic-rejecting core still describes the benches hr_s11 and hr_core_conversion and an ideal-LO noise bench, all replaced in commit 3e4baa2. The budget table in the README names hr_lo and hr_s11. Eight-phase LO generator states that every start state divides within 3 ns, while its own table gives 4.56 ns at the slow corners (hr_divstart slow_cold reads 4.563 ns, equal-low state).
     - low
     - Update the three documents.

After the review
~~~~~~~~~~~~~~~~

Three of the low findings were repaired before the CI run that the README reports on: hr_conversion prints cg_vds from the lowest of the three slices (0.222 V at slow_hot, slice C, in a single-bench run of commit cc30534), the frozen deck's hold levels carry names of their own so that only the post step prints lo_top_v, and the variant's documents describe the whole-circuit benches. For the three-tone finding, scratch copies of hr_system at typical read 46.91 and 52.63 dB with every tone 10 dB lower (work tree of commit 3e4baa2) and 45.91 dB for the third with the fifth tone removed (work tree of commit 662cca2), against 45.95 and 53.39 dB in CI. The third-harmonic residue is therefore a linear path of that tone alone and not the product of the wanted and fifth tones. A path that the frozen-phase estimate leaves out is the commutation ripple at 4 f_LO on the slices' drains, which modulates each slice's current and mixes 3 f_LO down to f_LO, and whose sum over the slices (at -180, 0 and 180 degrees of 4 f_LO, weights 5, 7 and 5) does not cancel. It was not isolated. The other findings stand open: the gate stress after a held clock (on signoff/pending for both products), the headroom rows (pending), the phase offset at the slow corners (pending), the mismatch rows (pending), D_CS at slow_cold, the CLK4X duty limit (stated in the variant's datasheet from hr_logen_skew, without a row), the toggle bench's pulse width and the use of the gains at 3 and 5 f_LO in the estimate.

A start of the clock after the supplies are up is a start after a held clock, so the gate stress above meets every such start, at power-up or after a stop; both datasheets' use notes say so.

Headroom and timing figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold, 1.08 V
     - slow_hot, 1.08 V
     - slow_hot, 1.32 V
     - typical, 1.32 V
   * - Highest gate (V)
     - 1.234
     - 1.319
     - 1.438
     - 1.364
   * - Lowest gate (V)
     - 0.330
     - 0.434
     - 0.370
     - 0.333
   * - VB_LO (V)
     - 0.565
     - 0.654
     - 0.652
     - 0.600
   * - cg_vds (V)
     - 0.272
     - 0.226
     - 0.303
     - 0.324
   * - Conversion gain (dB)
     - 14.93
     - 15.67
     - 16.49
     - 16.00
   * - Power (mW)
     - 16.46
     - 19.73
     - 33.28
     - 35.86
   * - odd_even_offset_deg
     - -0.966
     - -1.086
     - -0.232
     -
   * - spacing_error_deg
     - 1.176
     - 1.398
     - 0.273
     -
   * - hr3, hr5 (dB)
     - 39.9, 40.5
     - 39.0, 39.4
     - 49.9, 50.9
     -
   * - S11 (dB)
     - -7.99
     - -9.21
     - -9.46
     -

The first six rows come from hr_conversion and the last four from hr_frozen. The power row applies at typical and 1.2 V only, so the 1.32 V figures above 32 mW are a record and not a miss. The LO generator alone at slow_hot and 1.32 V (hr_logen, VB_LO fixed at 0.62 V) reads a top of 1.496 V, an offset of -0.34 deg and a spacing error of 0.49 deg.

At the handover in the middle of each pulse the gate shows no dip. At slow_cold (hr_frozen) the top rises steadily through the pulse, from 1.169 V at 30% of its width to 1.223 V at 70%, and the gate reaches its highest point late in the pulse. The divider divides cleanly at slow_hot with a 5.3 GHz clock (hr_divtoggle), and hr_divstart at slow_cold reads 4.563 ns for the equal-low state, 3.73 ns from an empty ring and 2.69 ns from two tokens. The bias starts in 0.41 us at typical (hr_startup).

CPU time
~~~~~~~~

Each bench was timed at one corner as user CPU time of `signoff sim`, which includes its measurement script. The estimate for CI multiplies that time by the corners of the bench's rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner of the timed run
     - CPU (s)
     - Runs in CI
     - Estimate (CPU-minutes)
     - Budget (CPU-minutes)
   * - hr_conversion
     - slow_hot 1.32 V, slow_cold, typical 1.32 V, slow_hot
     - 190, 186, 230, 163
     - 4
     - 12.8
     - 16
   * - hr_frozen
     - slow_hot 1.32 V, slow_cold, slow_hot
     - 115, 103, 96
     - 4
     - 7.0
     - 12 (hr_lo and hr_s11)
   * - hr_noise
     - typical
     - 96
     - 4
     - 6.4
     - 6
   * - hr_divstart
     - slow_cold
     - 89
     - 4
     - 5.9
     - 6
   * - hr_divtoggle
     - slow_hot
     - 10
     - 1
     - 0.2
     - 1
   * - hr_startup
     - typical
     - 10
     - 4
     - 0.7
     - 1
   * - hr_system
     - typical, slow_cold
     - 288, 257
     - 1
     - 4.8
     - 8
   * - hr_logen, hr_logen_skew
     - slow_hot 1.32 V, typical
     - 26, 24
     - no row
     - 0 (3.3 if run at every corner)
     -

The variant's rows come to about 38 CPU-minutes against its budget of 50, and with the 100.9 CPU-minutes of the four-phase CI run the project stands near 140 of the 160 allowed. hr_noise is 0.4 CPU-minutes over its line. The headroom rows proposed above would add about 15 CPU-minutes on hr_frozen at both supply ends (25 on hr_conversion), which leaves no room for a 30-sample run of any whole-circuit bench.

Not run
~~~~~~~

No extracted netlist exists for the variant, so every figure is from the schematic with estimated wire loads. fast_hot, typical at 1.08 V and slow_cold at 1.32 V were not run for this review, nor were typical process at 85 C, a random mismatch run with the kit's draws, clock skew between the pins, and supply ripple on VDDLO.
