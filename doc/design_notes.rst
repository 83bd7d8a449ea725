Design notes
============

Each note records a design failure met while building the first cut, its cause and its fix. Figures are from the schematic, at typical unless a corner is named, and come from single-bench `signoff sim` runs and scratch decks made while each cell was designed. The divider mismatch figures come from the CI run of commit ec839b0 and reruns of its sample 13.

Transconductor and core
-----------------------

CS current high after the operating point
   A 60 ns conversion run with ideal LO pulses drew 13.4 mA from VDD against 7.7 mA settled, and the whole circuit later read 16.24 dB and 19.4 mW at typical with a VB_CSN 46 mV above its DC value. The operating point is taken with a static LO, so every coupled switch gate sits at VB_LO, all eight switches are half on, and RFIN falls to about 0.1 V. When the LO starts, RFIN steps to 0.25 V and the step reaches the CS NMOS gate through 3 pF, whose charge then drains through the gate feed and the VB_CSN filter with about 60 ns. The conversion bench now starts the divider and the coupled gates near their running levels with .ic, so RFIN starts at 0.25 V and VB_CSN stays within 3 mV of its DC value. The same run then reads 15.33 dB and 15.5 mW. The CS gate feeds were also shortened from about 10 kohm to 2.7 kohm (NMOS) and 5.3 kohm (PMOS).

Switch sources low in the whole circuit
   In the first whole-circuit run the switch sources sat at 0.15 to 0.19 V and RFIN at 0.14 V, so the CG and the sink were in triode, although the LO bench with an ideal VB_LO of 0.62 V gave a pulse top of 1.36 V. The biasnet replica put VB_LO at 0.50 V, and with the switches in triode their gate load grew and the swing at the gates fell to 0.78 V, so the pulse top was only 1.07 V. The level-shift resistor of the VB_LO replica (R6) was shortened from 52 um to 18 um, which lifts VB_LO by about 0.15 V.

LO coupling settles slowly
   The coupling stage (0.5 pF into the gates, 12.6 kohm to VB_LO) settles with about 7 ns, so a 10 ns settling time left the gate levels drifting through the IF window. The resistor cannot be made much smaller, because the pulse would droop at a 0.4 GHz LO. The conversion window opens at 40 ns, which keeps the run well inside its 10 minute budget, and the LO bench starts its gate nodes near their running levels with .ic.

Bias
----

Reference current spread
   The reference current rises with temperature and falls with the resistor, and the slow corners pair cold with high resistance while the fast corner pairs hot with low resistance, so the sink current spans 0.67 mA at slow_cold to 2.08 mA at fast_hot. A resistor across the reference diode made the spread worse, and weak-inversion devices only narrowed it from 2.5 to 2.1 times. A reference that held the current instead was weighed with a scratch operating point of the CG device alone (128 um, drain at 0.45 V, schematic). At a fixed 1.2 mA its gm + gmb reads 17.7 mS at typical, 19.3 mS at slow_cold, 16.8 mS at slow_hot and 16.0 mS at ff and 85 C, against 13.0 mS at 0.67 mA (slow_cold) and 23.4 mS at 2.08 mA (ff, 85 C) on the present reference. A fixed current would therefore hold the input match better, but it would nearly double the slow_cold current and with it every load drop at 1.08 V, where the bottom stack has the least headroom. The present reference is kept. Every binding row is met at every corner with it, and the power at every corner is printed by the conversion bench and listed in the README, because no row bounds the power away from typical. Its 2.08 mA at fast_hot also lifted RFIN and the CG's saturation voltage there, and with the clock-gated LO generator that left the CG below the cg_vds row at the hot corners. The reference was still kept, and RFIN is now held near the sink's need by a clamp in the bias network (see the note on the CG below its saturation voltage).

VB_LO replica node above the supply
   A switch replica with its source held at 0.45 V puts its gate near 1.28 V at slow_cold, which a diode-connected device cannot reach from a 1.08 V supply. The replica source now sits at VSS, and VB_LO is shifted down through R6 by a current that follows VDD, so VB_LO follows the supply-proportional LO swing.

Shift current of the wrong sign
   MP6 sources current into VB_LO, so enlarging it raised VB_LO instead of lowering it. MP6 was cut to 10 uA and R6 and R7 resized.

Sink mirror low
   The 1:24 sink mirror gave 1.0 mA, because the diode runs at VDS = VGS and the sink at 0.22 V. The diode was narrowed to 1:28.

CS NMOS current high
   The CS NMOS ran at 7.0 mA, a net CS current of 5.7 mA, from the threshold shift at its drain voltage. The mirror diode was widened to 2.25 um.

VB_CG filter slow
   The VB_CG filter settled with 148 ns at typical and 179 ns at slow_cold, near the 0.2 us limit. R2 was shortened to 24 um and C1 set to 4 pF.

One-phase headroom check misleading
   With one phase frozen at the pulse top, the switch source read 0.30 V at slow_hot, because a single held phase doubles the load drop. Headroom is read with OUT and MID held at their two-phase means.

CG below its saturation voltage at the hot corners
   With the clock-gated LO generator the conversion bench on the extracted core read cg_vds_v of 0.222 V at typical, 0.273 V at slow_cold, 0.176 V at slow_hot and 0.144 V at fast_hot, against the 0.21 V of the cg_vds row (signoff sim of conversion, one corner at a time, work tree of commit cfb0857). RFIN is the replica current times R1, so it follows the reference and its running mean rose from 0.172 V at slow_cold to 0.344 V at fast_hot. An operating point of the bias network, reference and transconductor with D_CG held at 0.45 V (schematic, scratch deck) puts the sink's vdss at 0.180, 0.133, 0.201 and 0.231 V at those corners, so at fast_hot RFIN stood 0.11 V above the sink's vdss. D_CG follows the pulse top, which was already 1.44 V at fast_hot, and read 0.489 V there.

   A diode-connected NMOS (MN9, 16 um in four fingers, L = 0.13 um) now sits across R1, and R1 was shortened from 28 to 24 um. The diode conducts where the threshold is low, so it holds RFIN near 0.26 V at fast_hot and leaves slow_cold to R1. R6 was shortened from 18 to 10 um, which raises VB_LO by 27 mV at slow_hot and 41 mV at fast_hot and D_CG with it. The table gives the conversion runs of commit 6675998 on the extracted core. The sink at slow_cold now runs with RFIN 19 mV above its vdss. On the same commit the startup bench reads 0.41 us at typical, 0.84 us at fast_hot and 0 at both slow corners. The s11 bench reads -11.96, -10.11, -11.61 and -11.62 dB at typical, slow_cold, slow_hot and fast_hot with dc_error_v at most 12 mV, and the noise bench reads nf_dsb_db of 4.93, 4.39, 5.38 and 5.56 dB with dc_error_v at most 2 mV. The levels that the core configuration holds for its core_s11 bench were recomputed from the new bias network, and only VB_CG moved. With VB_LO higher, lophase at slow_cold reads 0.30 to 1.38 degrees and imbalance 0.006 to 0.153 dB in 30 samples. The crossing of ff, 1.08 V and 85 C, run once with the conversion bench, reads cg_vds_v of 0.184 V against 0.106 V before, with a pulse top of 1.35 V, so the CG is still short of headroom there.

   .. list-table::
      :header-rows: 1

      * - Corner
        - cg_vds_v before (V)
        - cg_vds_v (V)
        - RFIN mean (V)
        - D_CG mean (V)
        - VB_LO (V)
        - lo_top_v (V)
        - gain_db (dB)
        - power_mw (mW)
      * - typical
        - 0.222
        - 0.290
        - 0.225
        - 0.515
        - 0.723
        - 1.445
        - 15.44
        - 22.53
      * - slow_cold
        - 0.273
        - 0.328
        - 0.152
        - 0.481
        - 0.723
        - 1.403
        - 14.57
        - 13.76
      * - slow_hot
        - 0.176
        - 0.227
        - 0.230
        - 0.457
        - 0.799
        - 1.455
        - 15.38
        - 16.90
      * - fast_hot
        - 0.144
        - 0.273
        - 0.265
        - 0.538
        - 0.736
        - 1.484
        - 15.37
        - 34.53

CG headroom at the low-supply hot crossings
   The crossings (make crossings on commit aa65f8e, extracted core) read cg_vds_v of 0.184 V at ff, 1.08 V, 85 C and 0.196 V at fs, 1.08 V, 85 C, under the 0.21 V of the cg_vds row, while every sign-off corner met it. The conversion bench on the work tree of commit 3eed42b gives the same figures. A scratch copy of its deck that also saves the CG and sink operating points (extracted core) shows the cause at ff and 1.08 V. The pulse at LO_IP runs from 0.49 to 1.35 V about a VB_LO of 0.738 V, D_CG averages 0.420 V and moves between 0.37 and 0.46 V, and RFIN averages 0.237 V. The CG runs with 0.184 V across it against its own vdss of 0.198 V, and the sink with 0.237 V against a vdss of 0.224 V, so RFIN has only 13 mV to give (19 mV at fs). The IF outputs sit at 0.677 V, and near the top of each pulse the switch is in triode, so D_CG follows the pulse level by only about half. Scratch runs at ff and 1.08 V with VB_LO raised by 41, 69 and 86 mV read cg_vds_v of 0.204, 0.216 and 0.224 V. VB_LO therefore had to rise by about 60 mV at 1.08 V on fast NMOS and stay where it was at ff, 1.32 V, 85 C, where the pulse top was 1.484 V against the 1.55 V of the gate_pulse_top row.

   VB_LO barely moved with the supply (0.731 V at fast_hot and 0.734 V at ff and 1.08 V, operating point of the reference and bias network alone), because NLO rises with VDD about as fast as the shift does. A shorter R7 with MP6 widened to hold fast_hot steepens the shift, but MP6 takes its current from the reference, which falls in the cold. With R7 at 30 um and MP6 at 13 um the same operating point lifted VB_LO by only 21 mV at ff and 1.08 V and lowered it by 73 mV at slow_cold and 122 mV at ff, 1.32 V, -40 C, so that lever was not built. R7 now feeds the MN7 diode through a second diode (MN8), which subtracts a threshold from the supply and so makes the shift current grow faster with VDD, and a second resistor (R8) feeds MN7 directly. MP6 was widened and R6 retuned to hold fast_hot. The MN8 branch raises VB_LO where the threshold is high (slow NMOS, cold), while the R8 branch with MP6 lowers it in the cold, and the ratio of R7 to R8 sets the balance. The first balance (R7 22 um, R8 44 um, MP6 16 um, R6 12 um) met the row at both crossings but lowered VB_LO at ff, 1.32 V, -40 C from 0.634 to 0.469 V and cg_vds_v there from 0.335 to 0.207 V. The built balance is R7 20 um, R8 70 um, MP6 13.5 um and R6 11 um, and the table gives its conversion runs (work tree of commit 3eed42b with this bias network, extracted core, signoff sim of the main configuration at the sign-off corners and of the crossings configuration at the crossings). The before column comes from the same bench on commit 3eed42b at fast_hot_low, fs_hot, sf_hot, slow_passives_fast, fast_passives_slow and fast_cold_high, from the crossings record at sf_cold and fs_cold, and from the note above at the sign-off corners.

   .. list-table::
      :header-rows: 1

      * - Corner
        - cg_vds_v before (V)
        - cg_vds_v (V)
        - VB_LO (V)
        - lo_top_v (V)
        - gain_db (dB)
        - power_mw (mW)
      * - typical
        - 0.290
        - 0.296
        - 0.732
        - 1.461
        - 15.44
        - 22.61
      * - slow_cold
        - 0.328
        - 0.356
        - 0.758
        - 1.444
        - 14.61
        - 13.87
      * - slow_hot
        - 0.227
        - 0.273
        - 0.876
        - 1.535
        - 15.29
        - 17.22
      * - fast_hot
        - 0.273
        - 0.278
        - 0.744
        - 1.498
        - 15.36
        - 34.67
      * - fast_hot_low
        - 0.184
        - 0.215
        - 0.804
        - 1.413
        - 14.34
        - 23.12
      * - fast_cold_high
        - 0.335
        - 0.244
        - 0.517
        - 1.298
        - 14.88
        - 28.13
      * - sf_cold
        - 0.309
        - 0.335
        - 0.760
        - 1.419
        - 14.59
        - 16.07
      * - sf_hot
        - 0.211
        - 0.252
        - 0.882
        - 1.511
        - 14.87
        - 20.28
      * - fs_cold
        - 0.288
        - 0.277
        - 0.635
        - 1.311
        - 14.36
        - 15.57
      * - fs_hot
        - 0.196
        - 0.227
        - 0.786
        - 1.435
        - 14.96
        - 19.69
      * - slow_passives_fast
        - 0.295
        - 0.341
        - 0.823
        - 1.474
        - 13.90
        - 15.21
      * - fast_passives_slow
        - 0.313
        - 0.288
        - 0.635
        - 1.436
        - 16.52
        - 31.14

   The row now holds at every corner and crossing, with 5 mV of margin at ff, 1.08 V, 85 C. The cost is the pulse top at slow_hot, 1.535 V against 1.455 V before, which leaves gate_pulse_top 15 mV of margin there. The start-up bench now reads 0.72 us at typical and 1.53 us at fast_hot (0 at both slow corners), against 0.41 and 0.84 us before. VB_LO is the last line into its 2% band, at 9.71 us, because it now follows the supply ramp to its end at 10 us, not because the bias is slow. On the same work tree the s11 bench reads -12.00, -10.13, -11.90 and -11.63 dB at typical, slow_cold, slow_hot and fast_hot with dc_error_v at most 16 mV, the noise bench reads nf_dsb_db of 4.92, 4.37, 5.36 and 5.55 dB with dc_error_v at most 6 mV, and divstart reads 1.36 ns at typical. At slow_cold with 30 mismatch samples, lophase reads 0.21 to 1.59 degrees and imbalance 0.001 to 0.214 dB. The bias lines that the core configuration holds for its core_s11 bench do not depend on the VB_LO branch, so they were kept.

LO generator
------------

Clock buffer latched up at slow_hot
   Cross-coupled clock inverters of half the driver strength held CK near 0.4 to 0.7 V. The buffer is now one large inverter per side with a weak cross-coupled pair.

Slow latch output edges
   Latches that drove the NOR inputs directly gave edges of about 100 ps. Each latch now has its own output inverters, which also keep the NOR load off the divider loop.

Divider too slow at the slow corners
   At slow_cold and slow_hot the clocked-inverter divider did not divide the 4.8 GHz clock, so no LO reached the switches and the conversion gain read -52 and -27 dB. Each latch drives the next latch's 24 um data gate through a stacked 16 um PMOS, so its delay tracks about one FO4 (100 to 115 ps at the slow corners) whatever its size, against a 104 ps half period. Wider clock devices, smaller PMOS, clocked keepers and a sharper clock did not close the gap. The latch is now a differential ratioed latch (NMOS sense pair over a clock NMOS, cross-coupled NMOS hold pair over a CKB NMOS, always-on PMOS loads) with a two-inverter output buffer outside the loop. It divides up to 10 GHz at both slow corners and takes about 55 ps from the clock crossing at slow_hot, at about 0.5 mA of static current per latch.

Cross-coupled PMOS loads did not write
   A first ratioed latch with cross-coupled 1.5 um PMOS loads gave only about 150 uA at slow_hot, so the rising side took over 150 ps. The loads are always-on PMOS.

Ratioed output duty distorted
   A single inverter saw the 0.25 to 1.05 V latch swing off-centre and drove two NOR inputs slowly. The output buffer has a light first stage and a stronger second stage.

Divider stuck in an equal state
   With unclocked or clocked cross-coupled keepers alone, the clocked-inverter divider started with I = IB and Q = QB stayed stuck, because the circuit is symmetric under the swap of I with IB and Q with QB and a latch fed equal saturated inputs has almost no differential gain. In the ratioed latch the equal state is unstable but broke up only through round-off, in 2.4 to 2.8 ns. A minimum series NMOS stack with gates X and XB pulls XB low only when both outputs are high, which starts the divider in 1.3 to 1.6 ns at a cost of about 0.25 degrees of duty skew. Longer or wider breakers cost up to 2.7 degrees of phase error through their gate-capacitance asymmetry.

Narrow pulse lost after the NOR
   With the ratioed divider running at the slow corners, the NOR made a 25% pulse only about 80 ps wide that peaked at 0.87 V at slow_hot, and the LO buffer's first inverter never switched fully, so no pulse reached the switch gates. Each stage at the slow corners takes about one FO4 against a 104 ps pulse. The pulse is now formed at the coupling capacitor: a single inverter buffers each latch output, and each NOR drives its locpl directly. The stages before it carry only 50% square waves, which survive slow edges. A weaker NOR pull-down makes the falling edge late, which gives the overlap.

Pulse too wide at slow_cold
   With the NOR as the last stage and no other change, the slow_cold pulse was 233 ps wide, the phases crossed at 92% of the swing and the phase error read 3.6 degrees. The buffer's PMOS sees the latch's 0.2 V low level and rises slowly, so Z stayed high for 241 ps instead of 208 ps. A weak cross-coupled pair between Z and ZB keeps the complementary edges together, and the buffer PMOS was widened to 33 um. The pulse is then 153 ps wide and the phase error 0.87 degrees at slow_cold. A halved clock buffer saved 0.4 mW but raised the slow_cold error to 2.7 degrees and was not kept.

Divider mismatch at slow_cold
   With the kit's mismatch models, every one of 30 samples at slow_cold reads an I/Q phase error of 7.5 to 97 degrees, against 0.83 degrees without mismatch. Sample 13 (97 degrees) was rerun with mismatch switched off cell by cell (mm_ok=0 on the other devices). Mismatch in the latch alone gives 18.6 degrees, in the NOR gates 1.2, in the LO buffers 2.1 and in the clock buffer 1.1. Within the latch, its core (sense, hold, loads and breaker) alone gives 18.7 degrees, its output buffer 7.6 and the Z/ZB cross pair 1.8. The ratioed outputs move slowly through a threshold that mismatch shifts, so the latch needs outputs switched at the crossing of X and XB and far more gate area in the timing path. The clock-gated generator described below takes the divider out of the pulse edges instead.

Pulse edges made by the divider
   The chain of the previous cut (ratioed latch, output buffer, LO buffer, NOR, coupling) made every pulse edge in the divider and passed it through four to five stages of about one FO4 each, against a 104 ps pulse at slow_cold. At the switch gates the pulses were triangular, with edges of 100 to 150 ps, and each AC-coupled gate's baseline followed its own pulse width (0.15 to 0.48 V apart in sample 13). The generator now takes both edges of every pulse from the clock. Each phase is a NAND of CK or CKB with one divider output, followed by an inverter driver into the coupling capacitor, so the divider only selects which half period passes. The pulse widths are all one clock half period, so the baselines no longer move apart.

Select too late for a NOR with the clock
   A first retimed prototype gated each phase with a NOR of CK and a buffered latch output, with 40 um PMOS in the NOR stack. The buffered select settled 177 to 186 ps after CK rose at typical, against a 104 ps half period, so every select changed inside the window it should have held, and the crossover error read 8.7 degrees at typical. The gate is now a NAND whose select drives only NMOS, the latches take the clock pins one inverter ahead of the NANDs, and X and XB drive the NAND selects without a buffer.

Select inverter too weak at slow_cold
   A 3 um and 6 um inverter between X and the 24 um NAND select reached only 0.65 V in a half period at slow_cold, because its PMOS has about 0.25 V of overdrive at ss, -40 C and 1.08 V with X at its ratioed low level. No pulse reached the switch gates. The inverter was removed.

Deselected NAND sagging at the slow corners
   With the latch of the previous cut, X came down only to 0.51 V at slow_cold and to 0.61 V at slow_hot with a 5.5 GHz clock, so the select NMOS of a deselected NAND stayed partly on against its 2 um select PMOS. The NAND output sagged to 0.43 to 0.77 V in the other phase's window and the off switch gate rose by up to 0.38 V. The latch is now 1.5 times stronger throughout (X low at 0.35 V at slow_cold, 0.44 V at slow_hot and 5.5 GHz) and the select PMOS is 4 um, so a deselected NAND stays at 0.96 V or more and its driver output under 90 mV (scratch runs of the lophase bench on the work tree). A 6 um select PMOS, or NAND NMOS of L = 0.2 um, loaded X enough that the divider stopped dividing at slow_hot with a 5.5 GHz clock.

Pulse fall following the select
   With a 2 x 8 um clock PMOS the NAND output took about 60 ps to rise at slow_cold, as long as X took to fall, so the end of each pulse followed the select instead of CKB. The NAND clock devices are now 4 x 8 um NMOS and 2 x 16 um PMOS, and the driver NMOS 4 x 3.5 um, so adjacent phases cross at 0.61 to 0.69 of the swing at the four corners (lophase, schematic, work tree) and at 0.58 at slow_hot with a 5.5 GHz clock (scratch run).

Length draws of single devices
   With one instance per device the prototype read 0.47 to 1.93 degrees in 30 samples at slow_cold. Splitting every device in the clock, NAND and driver paths into two or four instances, each with its own length draw, gave 0.16 to 1.70 degrees. Rerunning the worst sample with mismatch in one cell group at a time put the largest share in the NAND, then the clock buffer, with the latch at the level of the corner without mismatch.

I/Q phase following skew between the clock pins
   The I pulses take both edges from CKB, made from CLK2X_P alone, and the Q pulses from CK, made from CLK2X_N alone. With 2 um and 4 um cross-coupled inverters between CK and CKB, 3 ps of skew between the pins moved the I/Q centre error by 2.27 degrees at slow_cold, 87% of what 3 ps is at 2.4 GHz. The cross pair is now half the driver strength (2 x 6 um NMOS, 2 x 12 um PMOS a side), which brings it to 1.17 degrees (0.39 degrees per ps, schematic, scratch run of the lophase bench on the work tree at slow_cold). No bench applies pin skew, so the crossings list carries this case.

Rising select settling after the window opens (open)
   The ratioed latch pulls X up through its always-on PMOS, so a rising select is 90% settled only 12 ps after its NAND's window has opened at slow_cold, and 25 ps after at slow_hot with a 5.5 GHz clock. The falling select settles 44 to 57 ps before, and leaves its level about 20 ps before the window it ends has closed while crossing its middle 11 to 16 ps after (scratch runs of the lophase bench on the work tree). For those first picoseconds the select NMOS in the NAND stack is not fully on, so the latch's own timing still enters the pulse rise at the slow corners. Its share in the worst mismatch sample is below that of the NAND and the clock buffer, and every sample meets the phase-error row, so the latch was not changed further. A full-swing select buffer with a two-stage clock buffer was tried in scratch and made it worse at the slow corners (select 21 to 33 ps late), because the buffer adds one stage to a path that is already longer than the half period.

VDDLO ripple through the bondwire
   With VDDLO fed through a 1 nH bondwire from a supply carrying 20 mV of ripple at the 4.8 GHz clock frequency and no on-chip decoupling, the LO bench at slow_cold read 5.28 and 4.86 degrees of phase error (ripple at 0 and 90 degrees to the clock) and a pulse-width gain ratio of 0.98 dB, against 0.036 degrees without the ripple. Ripple at the clock frequency puts the I windows (CKB high) and the Q windows (CK high) on opposite halves of each ripple cycle, so the I and Q pulses differ: at 0 degrees their tops were 1.431 and 1.401 V and their bottoms 0.411 and 0.384 V, and adjacent phases crossed at 0.52 and 0.55 of the swing instead of 0.61. wakiq_top now decouples VDDLO with eight 60 um x 60 um cap_cmim (about 43 pF), and the same case reads 0.038 and 0.135 degrees (scratch decks of the lophase bench on the work tree, schematic).

LO bench settling with the bias network
   Once VB_LO comes from the bias network, it settles about 7 mV above its operating-point value after the LO starts, and at 15 ns the coupled gates still drift. That read 0.3 to 0.5 degrees of crossover error without any mismatch. The LO bench now starts the gates around the VB_LO of an operating point, settles 40 ns and limits the step to 5 ps, which reads within 0.001 degrees of a 1 ps step. The corners then read 0.015 to 0.047 degrees.

LO drive over the supply range
------------------------------

The notes below come from building the VB_LO loop and the wider CG switches (LO drive over the supply range). Figures come from `signoff sim` runs and scratch decks on the extracted core with the schematic LO generator, bias and loop, on the work tree of commit c6543f4 unless another is named.

Window for cg_vds closed at ss, 1.32 V, 85 C
   The conversion runs of commit dd3537a give the pulse top less cg_vds as 1.262 V at ss, 1.08 V, 85 C and 1.317 V at ss, 1.32 V, 85 C, so at 1.32 V only cg_vds from 0.21 to 0.234 V meets both rows. The gate waveforms there show the pulse still rising through its whole width (1.50 to 1.646 V) with D_CG following it (0.537 to 0.678 V), and an operating point of the 16 um switch alone needs 0.91 V of VGS for 1.3 mA. RFIN rises by 42 mV from 1.08 to 1.32 V because the reference current rises by 12%. The CG switches were widened to 32 um, which lowers that VGS to 0.77 V.

Loop amplifier in triode at the hot corners
   The first amplifier took both inputs through dividers from VDD up to about 0.8 V into an NMOS pair. The loop-gain bench read 3.4 dB of DC loop gain at fast_hot and an amplifier input 16 mV off balance at slow_hot, and its operating point at typical showed the tail at 0.579 V under an output of 0.638 V, 59 mV of VDS on the output device. The pair's VGS falls to about 0.3 V at the hot corners in weak inversion, so the tail rises with the input and meets the output. A PMOS pair now takes D_CG unshifted, and the loop gain reads 25.9 to 29.5 dB.

Clamp conducting at the running level
   A single PMOS from VB_LO to VSS with its gate at RFIN was meant to act only with the clock held. At typical the loop-gain bench read 0.3 of loop gain at 1 kHz with VB_LO at 0.617 V and RFIN near 0.22 V, 0.4 V of gate drive against a threshold of about 0.4 V. Two stacked PMOS diodes then set the clamp at about RFIN plus two thresholds. That clamp still left the held level near 0.9 to 1.0 V and the first pulses after a held clock near 2 V, so it was replaced by the stop detector that holds VB_LO near ground while the LO is stopped (LO drive over the supply range, Start-up and hazards).

LO bench restarted from the end of its pass
   The first balance passes restarted each coupled gate from its value at the end of the pass. At that instant, a whole number of LO periods from the start, LO_QN is still high and LO_IP low, while the divider's .ic makes LO_IP the phase that is high, so each coupling capacitor started with the wrong charge. lophase at slow_hot and 1.32 V read a LO_QN top of 1.92 V and 28.7 degrees of phase error. The gates now restart about the corrected VB_LO with the pulse shape measured in the pass, LO_IP at its top and the others at their bottoms.

LO_IP gate off its running level after 10 ns
   With that restart LO_IP still read a mean 42 mV above VB_LO and a top 45 mV above the other phases at slow_hot and 1.32 V, decaying with the coupling network's 7.5 ns, and the conversion bench at typical read 15.44 dB on I against 15.19 dB on Q. Each gate now starts further from its running level by the offset its mean showed in the pass before, which brings LO_IP to about 20 mV above the others. The pulse top is read on the highest of the four phases, so that residue reads the top high.

Held VB_LO half way up at typical
   The first stop detector used 0.13 um gate detectors and a 0.3 uA pull-up. From the held operating point the lostart bench read VB_LO at 0.367 V at typical and 1.32 V, because the detectors' gates sit at VB_LO and leaked against the weak pull-up, so STOP and the hold settled half way. The detectors are now 0.5 um long and the pull-up 2.5 uA, and the held VB_LO reads 9 to 15 mV.

Stop detector latched on during a slow supply ramp
   The first stop detectors were NMOS from STOP to VSS with their gates on the switch gates, so with the clock held they compared VB_LO itself with their threshold. The start-up crossing with a 1 ms ramp at fast_hot ended with VB_LO at 0.898 V and the clock held, because the loop raised VB_LO above the detectors' threshold before the pull-up had raised STOP, and from there the detectors kept the hold off. Each detector now sits between a phase and its opposite phase (source on LO_IN for the LO_IP detector, and so on), so a held clock, with every gate at VB_LO, leaves every detector off at any VB_LO. Running, STOP sits near the bottom of the pulses (0.3 to 0.45 V), so two inverters, the first with a strong PMOS that trips well above that level, drive the hold device. With a 100 us ramp VB_LO now stays below 62 mV with the clock held at typical and fast_hot.

Balance passes misled at the hot corners at 1.08 V
   The slope of the amplifier's input against VB_LO is about 0.3 at ss and ff, 85 C, 1.08 V against the 0.85 assumed, so one correction left the headroom bench with 12 to 20 mV at the amplifier's input, and a 6 ns first pass, tried to save time, read an error of the wrong size because the input filter had not settled. The bench now runs two passes of 12.5 ns and takes the slope of the second correction from them.

Frozen S11 core read D_CG by its inner name
   With D_CG a port of wakiq_core, the S11 bench's v(xcore.d_cg) no longer existed and the bench stopped in its held-level search. It reads v(d_cg) now.

Core layout
-----------

The core is drawn with the KLayout API and checked by the core configuration: DRC with the kit's KLayout deck, LVS with Magic and netgen, and capacitance extraction. The figures below come from `signoff run` and `signoff sim` on the work tree of branch layout, on the extracted layout unless marked schematic.

Gate contacts outside the poly bar
   The first GDS had 64 Cnt.g and 4 Cnt.d errors. The poly bar that joins the gate ends stopped at the outer edges of the first and last fingers, so the 0.16 um contacts centred on those 0.13 um fingers stood 15 nm outside the poly, and on the 0.26 um sink the enclosure was 0.05 um against 0.07 um. The bar now runs 0.1 um past the outer fingers.

Via2 outside its Metal3
   The Metal3 drops from the device lines started at the middle of each 1.2 um line while their via2 cuts were spread over the whole line, which gave 39 M3.c1 errors. Each drop now covers the whole line.

Metal1 spacing at the VB_CG feed
   The VB_CG via stack stood 0.20 um from the CG device's end strap, against 0.22 um for wide Metal1 (M1.e). It was moved 0.3 um out.

Core row counted as a schematic figure
   With cgm_ref and biasnet in the core S11 bench, every corner met the row but the spec check failed, because those two blocks have no layout and the figure therefore counted as a schematic one. The bench now holds the four bias lines at the levels that the schematic reference and bias network give at each corner, written as corner parameters of the core configuration.

Unequal LO loads
   In the first extraction the four LO nets carried 22.7, 26.4, 27.2 and 28.1 fF, because each gate riser ended at its own bus height, only the two middle buses had LO neighbours on both sides, and adjacent gate risers coupled LO_IN to LO_QP by 8 fF. The conversion bench at slow_hot then read 13.03 dB on I and 12.76 dB on Q (work tree after commit 7811511). Each LO bus now runs between grounded shields, every LO riser runs up to the top LO bus, and the gate risers take the outer lanes of each column. The four LO nets then carry 27.5 to 28.7 fF, no LO pair couples by more than 1.3 fF, and slow_hot reads 12.81 dB on I and 12.71 dB on Q (commit 313cca2).

Gain lower on the extracted core
   The conversion bench reads 14.47 dB at typical on the extracted core against 15.19 dB on the schematic core without wire loads (commit 313cca2, whose layout later commits keep). The LO pulse top at the switch gates falls from 1.35 to 1.29 V, and the mean switch sources fall from 0.37 to 0.33 V (D_CG) and from 0.42 to 0.38 V (D_CS), while RFIN stays near 0.23 V, so the CG device runs with 0.10 V across it instead of 0.13 V. The extracted core adds about 28 fF to each LO net, 42 fF to D_CG, 104 fF to D_CS (40 fF of it to the four MID nets) and 71 fF to RFIN. The conversion deck run by hand on the schematic core with the top level's LO wire loads raised from 30 to 58 fF gives a pulse top of 1.29 V and 14.95 dB, so the LO wiring accounts for the lower pulse top and for 0.24 dB of the gain, and the rest of the extraction (RF-side wiring and the per-finger devices) for the other 0.48 dB. The extracted core reads 12.71 dB at slow_hot and 13.53 dB at slow_cold, so conversion_gain keeps 0.7 dB of margin.

Extracted core simulates slowly
   Magic extracts every finger as its own device, so the extracted core holds 276 MOS instances (dummies included) against 12 in the schematic. A conversion run at typical took 5 min 37 s on the extracted core against 1 min 56 s on the schematic, both measured as ngspice wall time on a shared machine, and the startup bench at typical took 15 s. The s11 bench, which runs the whole circuit and a frozen core, took 7 min 36 s at typical. The main configuration therefore simulates a copy of the extraction in which layout/merge_fingers.py joins the fingers of each device into one device with their summed width and junctions, drops the dummies whose four pins are all on VSS, and keeps every wiring capacitance. The s11 bench at typical then takes 1 min 38 s and reads -10.33 dB against -10.25 dB with the fingers apart, and its running D_CG and D_CS means move by 6 and 4 mV (signoff sim of the work tree after commit 4918618). The core configuration keeps Magic's netlist as it is.

LO generator layout
-------------------

The LO generator is drawn with the KLayout API and checked by its own configuration. The figures below come from `signoff run` and `signoff sim` on the work tree of branch logen and from scratch decks with 6 ns of the divider alone, on the extracted layout unless marked schematic.

Divider stalled at slow_hot under the routes of its outputs
   The first drawn block placed the latches at the far left, beyond the clock buffer, so each select ran about 80 um to its NAND beside the divider loop at 0.8 um pitch, and the D and DB tracks ran between X and XB inside each latch. Extraction put 35 to 42 fF of wiring on I, IB, Q and QB, against 5 fF estimated before, 6 to 9 fF of it coupling between them. The row logen_phase_error then gave no value at slow_hot, because LO_IP held two whole pulses in its last four periods, and the waveforms showed I swinging only between 0.62 and 1.03 V without crossing its middle, while IB, Q and QB toggled every three clock periods. The schematic block with extra capacitors on those four nets divides regularly up to 20 fF each and toggles with 15 ps of period jitter at 30 fF (slow_hot, 140 fF at each output). The latches now sit beside the select channel, whose tracks run at 1.6 um pitch, each latch has its input pair at its data pins so that D and DB stay short, and its tracks run at 1.2 um pitch with X and XB 2 um apart. The four nets then carry 23 to 25 fF, and the row reads 0.10, 0.18, 0.22 and 0.03 degrees at typical, slow_cold, slow_hot and fast_hot. The divider is still settling in the first 6 ns, where its periods at slow_hot vary by about 5 ps, but from 20 ns on every LO edge of the row's run repeats at 416.7 ps within 0.1 ps. The margin against the 20 fF found on the schematic is small, so the four nets must not take more wiring.

Phase spread doubled by the select wiring (open)
   With the drawn LO generator, lophase at slow_cold reads 0.18 to 2.28 degrees in 30 mismatch samples (sigma 0.57), against 0.22 to 1.48 degrees (sigma 0.30) on the schematic without wire loads, run on the same work tree. The merged extraction lists its devices in the schematic's order, so each sample draws the same values on both, and the two sets correlate by 0.91 sample by sample. The nominal run reads 0.15 against 0.03 degrees. The waveforms of the nominal run show why: each select reaches 90% of its swing 28 to 29 ps after the clock edge that opens its NAND's window, against 8 ps on the schematic, and its low level rises from 0.31 to 0.50 V, because the 23 to 25 fF of wiring on I, IB, Q and QB slow the ratioed latch's pull-up. The NAND output then falls 54 ps after the clock edge instead of 47 ps, and the latch's own mismatch enters the pulse rise (the note on the rising select above). The row is still met with 0.7 degrees of margin. About 150 um of wire hangs on each select net: 48 um inside the latch, 60 um to its NAND and 40 um to the other latch. A row pitch of about 21 um instead of 27 um, with the coupling resistor laid across the top of its capacitor, and a latch in two tiers of half the width would each take about 14 um off every net, roughly 2 fF each. Neither was tried.

Divider toggle limit lowered by the select wiring (open)
   The divider alone at slow_hot (scratch deck, 140 fF at each output, 8 ns) divides a 5.0 GHz clock, the top of the band, with every latch period at 400 ps on the merged extraction, but at 5.2 GHz its periods vary from 380 to 389 ps, and at 5.5 GHz from 322 to 399 ps with the LO swing cut by a fifth. The schematic divides 5.5 GHz with every period at 364 ps. The drawn block therefore keeps none of the 10% toggle margin that the specification gives the divider, for the same reason as the phase spread above, and the crossing case at a 5.5 GHz clock would fail at slow_hot.

Benches and measurements
------------------------

Frozen-phase benches lost their vectors
   ngspice keeps a vector in the plot that made it, and a selective save drops every node not named, so the first frozen runs found no DC node voltages and ran no noise analysis. The benches now save the nodes each step uses, keep levels as control variables, and save everything before .noise.

Start-up crossing at the low-supply corners
   At slow_cold and slow_hot the supply ramp ends exactly on 1.08 V, so a crossing that needs VDD to pass the level was never found. The start-up measurement now takes the first instant VDD reaches 1.08 V.

Measures with param= in batch mode
   A measure written with param= printed its value and then "failed" on the second measure pass. The LO bench uses avg of par() instead.

Frozen core held at the pulse top
   The noise and s11 benches held LO_IP and LO_QP at the top of the pulse from a stand-in LO generator, and at slow_hot put D_CG at 0.59 V (noise) and 0.45 V (s11) against a running mean of 0.24 V. In the running circuit at slow_hot and a 2.4 GHz LO, the gate pulse runs from 0.49 to 1.14 V, while D_CG only moves between 0.21 and 0.26 V and RFIN sits 30 to 60 mV below it, so the CG stays at the edge of triode for the whole period. D_CG is the joint source of the switches, and its mean settles where the switch current averaged over the pulse equals the CG current, which is an effective gate level about 0.2 V below the top of a 104 ps pulse. Each bench now runs the whole circuit (wakiq_top, the conversion bench's clock and start lines, no RF) for 70 ns in the same deck and takes the means of RFIN, D_CG, D_CS and OUT_IP from 40 to 70 ns. A few op passes then move the held level of the two on phases by secant steps until the largest rising error equals the largest falling one, since RFIN, D_CG and D_CS rise with the level and OUT falls. The noise bench also moves its four load supplies by the OUT error, as the imbalance bench lifts its loads. The off phases stay at the running pulse bottom. Each bench prints dc_error_v, the largest of the four differences, which is held to 50 mV. At slow_hot the s11 bench's held level is 0.94 V against a pulse top of 1.15 V, and S11 moves from -12.8 dB to -8.9 dB, because the CG's gm falls with its drain-source voltage. nf_dsb moves from 5.34 to 5.44 dB.

   The table gives the single-bench runs of both benches (schematic, work tree at commit 3a58b8f).

   .. list-table::
      :header-rows: 1

      * - Corner
        - s11 held level (V)
        - s11 dc_error_v (V)
        - s11_max_db (dB)
        - noise held level (V)
        - noise dc_error_v (V)
        - nf_dsb_db (dB)
      * - typical
        - 1.073
        - 0.026
        - -12.20
        - 1.198
        - 0.004
        - 4.93
      * - slow_cold
        - 1.028
        - 0.014
        - -10.78
        - 1.154
        - 0.004
        - 4.40
      * - slow_hot
        - 0.941
        - 0.045
        - -8.93
        - 1.139
        - 0.006
        - 5.44
      * - fast_hot
        - 1.149
        - 0.009
        - -12.07
        - 1.201
        - 0.011
        - 5.59

   The noise bench runs its own circuit at the 1 GHz LO of its row, where the pulse is wider and the running D_CG lies 0.38 to 0.48 V, so its operating point differs from the s11 bench's at 2.4 GHz.

S11 bench at slow_hot close to the limit
   The s11 bench instantiates wakiq_core, whose loads share the core's VDD with the CS PMOS, so OUT cannot be lifted apart and only the held level trades D_CS against OUT. At slow_hot the two meet at 45 mV (D_CS and OUT both 45 mV below their running means). From the load drops, the running circuit carries about 3.0 mA of net CS current in the window against 3.7 mA in the frozen core, because it is still settling (next note). The same estimate gives 4.2 mA once it has settled. A scratch run of the whole circuit for 250 ns at slow_hot settled D_CG at 0.28 V, D_CS at 0.32 V and OUT at 0.78 V, and the frozen core's DC sweep meets all four of those levels within 15 mV at a held level of 1.0 V.

Running circuit not settled in the window at slow_hot
   The conversion bench's start lines put the coupled gates at a mean of 0.62 V, from vblo = 0.67 V, and the operating point then pulls VB_LO down with them. The DC value of VB_LO is 0.676 V at typical, 0.679 V at slow_cold, 0.688 V at fast_hot and 0.765 V at slow_hot. VB_LO, its filter capacitor and the four coupling networks recover with a time constant of about 70 ns, and at slow_hot RFIN moves with the gate level and drags the CS gate bias through its 2 pF coupling capacitor. In the 250 ns scratch run at slow_hot, the means over the conversion window (40 to 90 ns) differ from those over 230 to 250 ns by +35 mV on OUT, -44 mV on D_CG and -26 mV on RFIN, VB_CSN is still 20 mV low in the window, and VB_LO is still rising at 250 ns (0.761 V). At typical and fast_hot VB_LO rises 6 to 7 mV between the first and second halves of the window. The frozen benches copy the conversion bench's start lines, so they inherit the same state, and they end their window at 70 ns rather than 90 ns to stay within about 2.5 minutes of CPU (see below). At slow_cold the s11 bench's means lie within 2 mV of the conversion run's (conversion, slow_cold, work tree at commit 3a58b8f). Start lines that put the gates and VB_LO at the corner's own VB_LO would remove this drift, and they belong with the LO generator's start lines.

CPU of the frozen benches
   The frozen core and its bias are simulated through the whole transient too, which costs about 25% more than the running circuit alone (107 s against 86 s of analysis time for 90 ns at slow_hot). A 90 ns run of the s11 bench took 168 s of CPU at fast_hot. With the run ending at 70 ns, the s11 bench takes 86 to 116 s and the noise bench, with its 2 GHz clock, 59 to 80 s of CPU per corner, measured with two runs sharing the machine.

Imbalance bench against the running circuit at slow_cold
   The imbalance bench keeps its own LO stand-in (the LO generator into a dummy quad for 40 ns, without start lines), holds one phase at that stand-in's pulse top and lifts each load by half its drop. With mismatch off at slow_cold it held the phase at 1.046 V, with a pulse bottom of 0.096 V against 0.368 V in the running circuit. Its DC nodes are compared below with the running means of the conversion run at slow_cold (40 to 90 ns, work tree at commit 3a58b8f, schematic).

   .. list-table::
      :header-rows: 1

      * - Node
        - imbalance, phase held (V)
        - conversion, running mean (V)
        - difference (mV)
      * - D_CG
        - 0.263
        - 0.312
        - -49
      * - D_CS
        - 0.289
        - 0.344
        - -55
      * - OUT
        - 0.901
        - 0.913
        - -12
      * - MID, CS-side load
        - 0.917
        - 0.981
        - -64

   The switch sources lie about 50 mV below their running means, because one switch carries the whole CG and CS current at a held level that the stand-in sets, not one found from the running means. The bench compares the I and Q paths in the same state, so the shift moves both paths alike, but D_CS sits 5 mV beyond the 50 mV that the frozen noise and s11 benches are held to. RFIN is not printed by that bench.

Start-up bench blind to a divider that does not divide
   With clock gating, a select held high puts a pulse on LO_IP in every clock period, so counting three LO_IP pulses no longer shows that the divider divides. In scratch runs of the first clock-gated prototype, the old count read 0.64 ns at slow_cold with the LO_IP select tied high, and 0.63 to 0.87 ns without the equal-state breaker, although the latch outputs then stayed equal until 1.85 to 2.91 ns (slow_cold, and ff at 1.08 V and 85 C). The divstart bench now starts five copies (I = IB with Q = QB opposite, both ways, all high, all low, all at mid-rail) and its measurement takes the third LO_QP pulse of the run of pulses in which LO_IP and LO_QP keep the LO period within 10% to the end. It reads the drivers ahead of the coupling capacitors, because at fast_hot the coupled gates drifted by more than half the swing while they settled and the last pulses of three cases fell under a fixed threshold.

Core S11 bench lost its figure
   Once the s11 measurement began to require the running levels that the whole-circuit s11 bench prints, the core configuration's core_s11 bench, which has no running circuit, failed at every corner without a figure. The port reading is now a function of its own, which benches/core_s11.py calls alone, and the s11 bench still requires the running levels beside it.

Conversion bench read a core device by name
   The conversion bench read the CG device's vdss, current and gm by its schematic instance path. The extracted core renumbers its devices, so that path does not exist there. The bench now prints only cg_vds_v from node voltages, and the vdss figures behind the row's limit come from the schematic runs named in its about.

S11 bench held levels read inside one LO pulse
   The band sweep of commit 72b9fa7 missed s11_dc_error at every corner with a 0.4 GHz LO (0.056 to 0.114 V). The bench read the gate levels that it holds over 69.583 to 70 ns, one period of a 2.4 GHz LO. A rerun of the typical 0.4 GHz deck with LO_IP written out showed the last LO_IP pulse rising through 0.9 V at 69.49 ns and still high at 70 ns, so the window read 1.370 to 1.426 V against 0.453 to 1.433 V over the last LO period, and the search for the held on level ran its eight passes without converging. The bench now reads the levels over 67.5 to 70 ns, one period of the lowest LO of the band. In the band sweep of commit b2d30a6 the 0.4 GHz cases converge in three to five passes with a DC error of at most 19.1 mV, and S11 at 2.4 GHz is unchanged.

Planted faults
~~~~~~~~~~~~~~

Two slips in the transconductor's schematic (xschem/gm.sch) were tried as the circuit fault that must move a figure of the model. The core layout keeps its own devices, and the conversion and s11 benches simulate the extracted core, so at typical the s11 bench read -11.99 dB with either slip and the conversion bench 15.44 dB with the C1 slip, the same as without a slip. Only benches that build the core from the schematic leaves (noise and imbalance) see a slip in gm. The conversion bench was therefore also run with the schematic core (`signoff sim --schematic`). A slipped schematic no longer matches the layout, so `make pex` stops at the extraction's LVS. The runs below remade build/netlist/gm.spice alone, as the fault's build does, and kept the extraction of the drawn core. They ran on clones of commit e129706 or 6114638, whose design is the same, and the runs without a slip on the work tree at commit 6114638. Every figure is from single-bench `signoff sim` runs, and the values of the two devices are from an operating point of the kit's models at typical.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Device value
     - nf_dsb_db typical
     - nf_dsb_db slow_cold
     - nf_dsb_db slow_hot
     - nf_dsb_db fast_hot
     - gain_db typical, schematic core
   * - as designed
     - R1 2.68 kohm, C1 3.04 pF
     - 4.92
     - 4.38
     - 5.37
     - 5.55
     - 15.74
   * - R1 drawn 0.5 um long in place of 5 um
     - 0.39 kohm
     - 5.34
     - not run
     - not run
     - 6.00
     - not run
   * - C1 drawn 4.5 um by 4.5 um in place of 45 um by 45 um
     - 31 fF
     - 8.41
     - 7.76
     - 8.86
     - 9.23
     - 12.03

The short gate feed puts a larger noise current on the CS NMOS gate. Its share of the output noise at f_LO rises from 0.020 to 0.081 at typical, and nf_dsb rises by 0.42 dB at typical and by 0.44 dB at fast_hot, the worst corner, where it stays 0.50 dB inside the limit. No row fails, so this slip is not planted.

The coupling capacitor with a dropped digit forms a divider with the CS NMOS gate. The noise deck of the typical run was rerun by hand with its noise analyses replaced by one AC point at 1 GHz. With the slip, the CS gate swings 0.037 of RFIN against 0.88, and the CS-side switch current (MID_IN) falls from 13.4 to 2.2 mA per volt of source, while the CG-side current (OUT_IP) stays at 4.2 to 4.3 mA and the RFIN swing per volt of source moves from 0.516 to 0.524. The source's noise at the output falls by 3.9 dB. The gate feed, no longer held to RFIN by 3 pF, becomes the largest noise source at typical (share 0.41 against 0.020), and the CG device's noise is no longer cancelled (share 0.13 against 0.026). nf_dsb then misses the 6.5 dB limit at every corner. C1 carries no DC, so the operating point does not move. The frozen DC nodes and dc_error_v (2.6 mV at typical) equal those without the slip, and the conversion run on the schematic core gives the RFIN, D_CG, D_CS and OUT means within 1.2 mV of the run without it and 22.39 mW against 22.43 mW. Its gain falls from 15.74 to 12.03 dB, 0.03 dB above the limit, so the conversion rows would not catch the slip even on the schematic.

The second slip is the planted fault (tests/faults/cs_coupling_cap_digit.patch), caught by nf_dsb. It leaves the gm cell's DC transfer unchanged and moves its frozen-phase RF transfer and the noise estimate.

The model bench at typical on a clone of commit f6f008f with the patch applied and build/netlist/gm.spice remade (`signoff sim signoff/wakiq.toml model --corner typical`) moves every model figure. The model's gain falls from 15.91 to 11.45 dB (by 4.46 dB), its noise figure rises from 4.92 to 8.41 dB with the noise estimate, its IIP3 falls from 3.72 to 1.46 dBm and its IIP2 from 78.6 to 70.8 dBm. The CS gate gain that the block simulation measures falls with the divider, and the CS current at RF with it, while the DC polynomials stay as they were. The transistor conversion in the same command simulates the drawn core, which keeps its 3 pF, and stays at 15.44 dB, so gain_error_db reads 3.99 dB and model_agreement fails as well. Against the schematic core with the slip (12.03 dB) the model reads 0.58 dB low.

RF port emission
----------------

The conversion bench writes the current of its RF source over the 40 to 90 ns window (emission.dat), and benches/emission.py gives the power that each harmonic of the LO up to 12.75 GHz delivers into the 50-ohm source resistor (emission_hN_dbm), the largest as rf_port_emission_dbm and its harmonic number as rf_port_emission_order. The window holds one IF period and a whole number of LO periods at every LO of the band sweep (20, 45, 90 and 120 periods at 0.4, 0.9, 1.8 and 2.4 GHz), so the RF tone at f_LO + 20 MHz and its mixing products fall on 20 MHz bins of their own between the LO harmonics. The measurement stops when the window holds a fraction of an LO or IF period. Harmonics below 1 GHz are printed and taken into the largest as well. The figures below come from `signoff sim` of the conversion bench on the work tree of commits a6cb2c7 and 6d46d0a (extracted core), with the design as signed off.

.. list-table:: Power into the 50-ohm source (dBm), LO 2.4 GHz
   :header-rows: 1

   * - Corner
     - f_LO
     - 2 f_LO
     - 3 f_LO
     - 4 f_LO
     - 5 f_LO
   * - typical
     - -83.2
     - -77.3
     - -86.3
     - -36.1
     - -97.3
   * - slow_cold
     - -85.3
     - -76.4
     - -85.8
     - -33.6
     - -104.4
   * - slow_hot
     - -88.0
     - -77.6
     - -83.6
     - -34.2
     - -96.3
   * - fast_hot
     - -81.4
     - -78.2
     - -86.0
     - -40.9
     - -94.9

With a 0.4 GHz LO at typical (`--at flo=0.4g`) the largest is again 4 f_LO (-47.56 dBm), followed by 8 f_LO (-50.38 dBm) and 12 f_LO (-51.89 dBm).

Commutation ripple at the switch sources
   D_CG and D_CS are the joint sources of their four switches, so each follows the highest of the four coupled gates less the gate-source voltage of the switches that carry the current. A scratch copy of the conversion deck that also writes the LO gates, the CS gates, the bias lines and the LO drivers showed the waveforms at typical. The LO pulse rises to 1.38 V within about 30 ps and creeps to its top of 1.46 V while the driver ahead of the coupling capacitor settles, and adjacent phases cross at 1.08 V, 0.63 of the swing. D_CG runs between 0.44 and 0.59 V and D_CS between 0.46 and 0.60 V. Each rises with the pulse top through its phase and falls by about 0.13 V at each of the four crossovers of an LO period. The four phases are alike, so the ripple is almost all at 4 f_LO: 55 mV at D_CG and 48 mV at D_CS, against less than 0.6 mV at f_LO, 2 f_LO and 3 f_LO. At slow_cold the pulses are rounded, with edges near 90 ps and no flat top, adjacent phases cross at 0.59 of the swing, and both drains carry 62 mV at 4 f_LO. RFIN then carries 7.7 mV (typical) and 10.4 mV (slow_cold) at 4 f_LO, and the CS gates 8.1 to 8.4 mV and 10.8 to 11.1 mV within 4 degrees of RFIN, because their coupling capacitors tie them to RFIN at 9.6 GHz as at the RF.

Paths from the drains to RFIN
   A scratch deck held D_CG and D_CS of the extracted core with voltage sources at their running means, the four bias lines at their running levels and the LO pins low, and kept the conversion bench's source, bondwire and pad with no RF. Driven with the measured 4 f_LO ripple of the typical run on both drains, it delivered -36.23 dBm to the source (AC analysis at 9.6 GHz) and -36.26 dBm (transient), against -36.14 dBm in the whole circuit, so the drains' ripple accounts for the emission and the path is linear. A second copy gave the drains of the CG device, the CS NMOS and the CS PMOS sources of their own, while the extraction's wiring capacitances stayed on D_CG and D_CS. Each line of the table is one of these sources driven alone with the ripple measured at that corner, and the currents add as phasors to the whole-circuit figure within 0.1 dB.

   .. list-table:: Current into the source at 4 f_LO, by path
      :header-rows: 1

      * - Path
        - Transfer at 9.6 GHz (mS)
        - typical (uA, dBm)
        - slow_cold (uA, dBm)
      * - CS NMOS gate-drain capacitance (240 um), through the CS gate and its coupling capacitor
        - 1.38
        - 66.3, -39.6
        - 90.6, -36.9
      * - CS PMOS gate-drain capacitance (64 um), likewise
        - 0.34
        - 16.2, -51.8
        - 22.6, -48.9
      * - CG device, drain to source
        - 0.35
        - 19.5, -50.2
        - 12.1, -54.4
      * - Wiring from D_CG to RFIN (16.2 fF in the extraction)
        - 0.25
        - 13.7, -53.3
        - 16.5, -51.7
      * - Wiring from D_CS to the CS gates (6.6 fF)
        - 0.10
        - 4.6, -62.8
        - 6.3, -60.0
      * - All, as phasors
        -
        - 97.6, -36.2
        - 132.0, -33.6

   The CS stage's reverse path carries about 85% of the current at both corners. The CS gates are AC-coupled to RFIN, so the ripple current through the CS gate-drain capacitance flows into RFIN, whose impedance at 9.6 GHz it cannot avoid. With the two coupling capacitors and their wiring taken out of the copy, the D_CS ripple alone delivered -89.9 dBm, while the D_CG ripple alone rose from -48.4 to -44.8 dBm, because RFIN lost the CS gate capacitance as a shunt. The CG side alone therefore sits only 1.4 dB under the limit at typical, and the limit at slow_cold needs 13.4 dB of reduction in all.

Reduction trials
   Each trial replaced a leaf or the extracted core in a scratch copy of the conversion deck with a renamed, edited copy, on the work tree of commit 6d46d0a, and is listed in the attempts table below. The LO overlap acts on both drains. Narrowing each of the four pull-down devices of lobuf from 3.5 to 2 um slows the falling edge and gave -37.65 dBm at slow_cold, and 1 um gave -42.59 dBm at slow_cold, -43.73 dBm at typical and -49.50 dBm at slow_hot, with adjacent phases crossing at 0.82 of the swing. The pulse then falls for most of the LO period, its top drops (1.443 to 1.313 V at slow_cold) and cg_vds at slow_hot falls from 0.273 to 0.221 V, 11 mV above its limit. A faster rise (pull-up from 12.5 to 20 um per device) gave only 1 dB. Extra capacitance on the drains (0.5 pF on D_CS, 0.2 pF on D_CG) filtered the ripple by 3.7 dB at typical, but it takes RF current from the switches and cost 1.07 dB of gain. A cascode on the CS NMOS (two 240 um devices, gate on VB_CG) removed most of the CS NMOS path (-42.54 dBm at typical) but lifted the ripple on VB_CG from 0.9 to 2.7 mV, which the CG device passes to RFIN. With its gate fed from VB_CG through a 5 um rppd and a 30 um cap_cmim, it gave -43.15 dBm at slow_cold, but there the VDD power fell from 4.55 to 3.56 mW, as the cascode's low source leaves the CS NMOS at the edge of saturation, and the gain fell by 1.04 dB. That cascode together with the 2 um pull-down gave -46.59 dBm at slow_cold and 13.54 dB of gain. No trial met -47 dBm at slow_cold while keeping the other rows' margins, so none was kept, and the row stays on the pending list. The two levers that reach the figure lie in the LO generator (the overlap at the crossovers) and in the transconductor (a CS cascode with a bias of its own, which the bias network would have to supply), and each costs gain and CG headroom that must be won back.

Attempts on rows still missed
-----------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt
     - What changed
     - Figure
   * - iq_phase_error
     - 1
     - Clocked-inverter divider with tie-break stacks (signoff run on the work tree at commit 0fdac2c)
     - no figure, no LO pulses at slow_cold (schematic)
   * - iq_phase_error
     - 2
     - Ratioed divider latch, NOR driving the coupling capacitor, Z/ZB cross pair (CI run of commit ec839b0)
     - 7.5 to 97.3 degrees, every sample over 3 (schematic, slow_cold, 30 samples)
   * - iq_phase_error
     - 3
     - Clock-gated phases (NAND of CK or CKB with a divider output, driver, split timing devices), 40 ns lophase bench with VB_LO from the bias network (signoff sim of lophase at slow_cold on the work tree of commit 7165d57)
     - 0.17 to 1.76 degrees, every sample within 3 (schematic, slow_cold, 30 samples)
   * - gain_imbalance
     - 1
     - Clocked-inverter divider (signoff run on the work tree at commit 0fdac2c)
     - no figure, no LO pulses at slow_cold (schematic)
   * - gain_imbalance
     - 2
     - Ratioed divider latch and pulse chain (CI run of commit ec839b0)
     - 0.002 to 0.93 dB, 3 samples over 0.5 (schematic, slow_cold, 30 samples)
   * - gain_imbalance
     - 3
     - Clock-gated phases, as attempt 3 of iq_phase_error (signoff sim of imbalance at slow_cold on the work tree of commit 7165d57)
     - 0.013 to 0.20 dB, every sample within 0.5 (schematic, slow_cold, 30 samples)
   * - cg_vds at ff and fs, 1.08 V, 85 C (crossings)
     - before
     - Clock-gated LO generator, RFIN set by the replica resistor alone (single conversion run at ff, 1.08 V, 85 C on the work tree of commit cfb0857)
     - 0.106 V at ff (extracted core); fs not run
   * - cg_vds at ff and fs, 1.08 V, 85 C (crossings)
     - 1
     - Diode across the CG replica resistor, R1 and R6 shortened (make crossings on commit aa65f8e)
     - 0.184 V at ff and 0.196 V at fs, against 0.21 V (extracted core)
   * - cg_vds at ff and fs, 1.08 V, 85 C (crossings)
     - 2
     - Shift current of VB_LO made steeper with the supply: R7 through a second diode MN8, R8 from VDD to the MN7 diode, R7 22 um, R8 44 um, MP6 16 um, R6 12 um (signoff sim of conversion at the eight crossings and the four sign-off corners, work tree of commit 3eed42b)
     - 0.216 V at ff and 0.227 V at fs, but 0.207 V at ff, 1.32 V, -40 C, where it read 0.335 V before, so the change was not kept (extracted core)
   * - cg_vds at ff and fs, 1.08 V, 85 C (crossings)
     - 3
     - Same network with its cold balance moved toward the MN8 branch: R7 20 um, R8 70 um, MP6 13.5 um, R6 11 um (signoff sim of conversion at the eight crossings and the four sign-off corners, work tree of commit 3eed42b)
     - 0.215 V at ff and 0.227 V at fs, every crossing and sign-off corner at 0.215 V or more (extracted core)
   * - rf_port_emission
     - before
     - Design as signed off (signoff sim of conversion at the four corners, work tree of commits a6cb2c7 and 6d46d0a, which differ only in the configuration)
     - -33.60 dBm at slow_cold, -36.14 at typical, -34.15 at slow_hot, -40.94 at fast_hot, all at 4 f_LO (extracted core)
   * - rf_port_emission
     - 1a
     - LO overlap: lobuf pull-down 2 um per device instead of 3.5 um (scratch copy of the conversion deck, signoff sim on the work tree of commit 6d46d0a, extracted core)
     - -37.65 dBm at slow_cold, gain 14.61 dB, cg_vds 0.344 V; not kept
   * - rf_port_emission
     - 1b
     - LO edges: lobuf pull-up 20 um per device instead of 12.5 um (scratch copy of the conversion deck, signoff sim on the work tree of commit 6d46d0a, extracted core)
     - -34.65 dBm at slow_cold, gain 14.62 dB; not kept
   * - rf_port_emission
     - 1c
     - LO overlap: lobuf pull-down 1 um per device (scratch copy of the conversion deck, signoff sim on the work tree of commit 6d46d0a, extracted core)
     - -42.59 dBm at slow_cold, -43.73 at typical, -49.50 at slow_hot; gain 14.28, 15.10 and 14.81 dB; cg_vds 0.221 V at slow_hot; not kept
   * - rf_port_emission
     - 2
     - Drain capacitance: 0.5 pF from D_CS and 0.2 pF from D_CG to VSS (scratch copy of the conversion deck, signoff sim on the work tree of commit 6d46d0a, extracted core)
     - -39.88 dBm at typical, gain 14.37 dB (15.44 before); not kept
   * - rf_port_emission
     - 3a
     - CS reverse path: cascode of two 240 um NMOS between the CS NMOS and D_CS, gate on VB_CG (scratch copy of the conversion deck, signoff sim on the work tree of commit 6d46d0a, extracted core)
     - -42.54 dBm at typical, gain 15.12 dB, VB_CG ripple 2.7 mV at 4 f_LO; not kept
   * - rf_port_emission
     - 3b
     - As 3a with the cascode gate fed from VB_CG through a 5 um rppd and a 30 um cap_cmim (scratch copy of the conversion deck, signoff sim on the work tree of commit 6d46d0a, extracted core)
     - -43.15 dBm at slow_cold, gain 13.57 dB (14.61 before); not kept
   * - rf_port_emission
     - 3c
     - 3b together with 1a (scratch copy of the conversion deck, signoff sim on the work tree of commit 6d46d0a, extracted core)
     - -46.59 dBm at slow_cold, gain 13.54 dB; not kept, the row stays pending

Harmonic-rejecting core
-----------------------

The notes below come from building the sliced transconductor, the slice quads and the variant's core (wakiq_hr_core) with ideal eight-phase LO pulses (0.27 to 1.33 V, 30 ps edges) and the bias from cgm_ref and biasnet. Figures come from `signoff sim` of hr_noise and hr_s11 on the schematic, one corner at a time, with the sizes of each trial written into the leaves on the work tree between commits 8ff64c4 and 8b0b6be.

Noise figure over the limit with the four-phase sizes split
   The first cut split the four-phase transconductor into 5 : 7 : 5 units (CG 7.5 um, CS NMOS 14 um, CS PMOS 3.75 um per unit, 3 pF and 1 pF couplings, gate feeds of 5 and 10 um) and read hr_nf_dsb of 6.92 dB at fast_hot and 6.23 dB at typical. Its parts of the noise factor at fast_hot were loads 1.46, source 1.01, sink 0.85, CG 0.36, 0.19 and 0.36 (slices A, B and C), CS 0.56, gate feeds 0.06 and switches 0.05. The outer slices' CG parts are the uncancelled residue, and the load part is large because the effective LO keeps only 0.83 of the fundamental. The sink's part enters like the source's and does not fall with more signal current, while the load and CG parts do. The CS share was therefore raised: the CS NMOS to 19 um and the CS PMOS to 9.5 um a unit (1.35 and 2.5 times the four-phase widths), the coupling capacitors to 4.1 and 2.5 pF so that each stays about ten times its gate, and the gate feeds lengthened to 10 and 20 um. The design then reads 6.20 dB at fast_hot and -8.06 dB of S11 at slow_cold.

S11 at slow_cold falls with the CS width
   The CS currents are mirrored from biasnet at a fixed density, so the CS gate capacitance grows with the CS gm, and the added gate capacitance shows at RFIN. With the CS at 21 and 12 um a unit the source saw 23.7 - j17 ohm at 2.5 GHz at slow_cold, about 1.07 pF on chip with the CG's 14 mS, and S11 read -7.63 dB there. Per dB of S11 spent, widening the CS bought about 0.2 dB of noise figure at fast_hot, and scaling the coupling capacitors with the gates about 0.45 dB, so the capacitors were raised first. The trials are in the table. Trial 9 is kept, with 0.30 dB of noise margin at fast_hot and 1.06 dB of S11 margin at slow_cold.

   .. list-table::
      :header-rows: 1

      * - Trial
        - Change (per unit unless stated)
        - hr_nf_dsb fast_hot (dB)
        - hr_nf_dsb typical (dB)
        - hr_s11 slow_cold (dB)
        - hr_s11 typical (dB)
      * - 1
        - four-phase sizes split
        - 6.92
        - 6.23
        - -11.18
        - -13.13
      * - 2
        - CS NMOS 18 um
        - 6.63
        - 5.84
        - -10.09
        - -11.80
      * - 3
        - CS NMOS 21 um
        - 6.58
        - 5.65
        - -9.40
        - -11.04
      * - 4
        - CS NMOS 17.5 um, PMOS 9.5 um
        - 6.51
        - 5.75
        - -8.75
        - -10.10
      * - 5
        - CS NMOS 21 um, PMOS 12 um
        - 6.31
        - 5.48
        - -7.63
        - -8.84
      * - 6
        - trial 4 with couplings 3.8 and 2.5 pF
        - 6.37
        - 5.62
        - -8.45
        - -9.66
      * - 7
        - trial 5 with couplings 4.5 and 3.2 pF
        - 6.07
        - 5.26
        - -7.12
        - -8.14
      * - 8
        - trial 6 with gate feeds 10 and 20 um
        - 6.31
        - 5.57
        - -8.37
        - -9.63
      * - 9
        - trial 8 with CS NMOS 19 um, NMOS coupling 4.1 pF
        - 6.21
        - 5.43
        - -8.04
        - -9.27
      * - 10
        - trial 9 with couplings 5.4 and 3.8 pF
        - 6.12
        - 5.36
        - -7.88
        - -9.04

Longer CG devices gave no noise back
   A CG of L = 0.2 um with 11.5 um units (the width scaled with the length) read 6.92 dB at fast_hot and 6.23 dB at typical, as the first cut did, and its CG parts rose to 0.38, 0.19 and 0.38 at fast_hot. The longer device has the lower threshold, so RFIN rose from 0.266 to 0.343 V at fast_hot and the CG drain-source voltage fell by the same amount. It was not kept. CG units of 6, 10 and 12.5 um on trial 5 moved the noise figure by less than 0.05 dB and S11 by less than 0.15 dB, so the CG keeps the four-phase density (7.5 um a unit against the replica's 4 um at L = 0.13 um). Longer CS devices were not tried, because their currents come from L = 0.13 um diodes in biasnet, which the variant shares unchanged, and a longer device would leave its current to the threshold difference at each corner.

Eight-phase LO generator
------------------------

The notes below come from `signoff sim` runs of the benches hr_logen, hr_divstart and hr_divtoggle of signoff/wakiq_hr.toml on the schematic, and from scratch copies of their run decks with more nodes saved, on the work tree of the branch while each cell was designed.

Correction gate too slow to clear latch 0
   The first ring fed latch 0 from a three-input NAND of the complementary outputs of latches 1, 3 and 5 and an inverter, the classic self-correcting ring. With a 3 um pull-up the NAND output rose in steps over about 250 ps at typical, so X0 fell slowly and was still near 0.6 V while the clock of window 0 rose again, and the deselected window gate dipped to about 1.05 V. A 6 um pull-up made X0 fall within one clock half period, but at slow_hot with the 5.3 GHz clock the ring then divided by five and then six. The gate had half a clock period to act after latch 5 cleared, and it read latch 1's complementary output while that latch was transparent, when it sits at its ratioed low of 0.25 to 0.45 V. The NAND output then rose 100 to 170 ps after XB1 fell, even with a 12 um pull-up, although the same gate alone switches in 54 ps at slow_hot. A ring with latch 0 fed from latch 7 like every other latch divided cleanly at slow_hot with a 5.3 GHz clock (X0 high for 192 ps). The ring path is therefore latch to latch everywhere, and the correction sits in latch 0 (cell hrlatch0) as two extra devices: MC pulls X0 low on the sense side while any of latches 1 to 4 holds a token (signal B), and MI pulls XB0 low on the hold side while no latch holds one (signal E). In regular division B falls a whole clock period before latch 0 opens and E stays low, so neither is in a timing path.

Blocking device no stronger than the write device
   With MC as wide as M2 (9 um), the ring at slow_hot with a 5.3 GHz clock kept a token two clock periods wide, every latch high for about 380 ps. An arriving token and the blocking device pulled both outputs of latch 0 low, and the hold pair did not decide. MC is now 18 um.

Empty ring insertion fighting the ring input
   With MI on the sense side (15 um), an empty ring at typical left both outputs of latch 0 between 0.2 and 0.9 V for 2 ns, because M1 pulls X0 low from the empty latch 7 in the same phase, and hr_divstart read the run length (6 ns) for the empty and the equal-low states. MI now sits on the hold tail, where nothing opposes it, and latch 1 takes the token in the same half period.

Empty ring seen in regular division
   With 1 um pull-ups in the two four-input NANDs that make B and C, E rose for about 440 ps every LO period at slow_hot, because a complementary output at its ratioed low did not lift C. The NAND pull-ups are now 3 um against 4 um stack devices, and the NOR that makes E has 1 um pull-ups and 4 um pull-downs.

Odd phases early
   The first cut read an odd-against-even offset of -0.455 degrees at typical (odd phases 1.1 ps early), and -0.51 degrees after the predriver was widened. The even join gate, predriver and driver had seven fingers against ten, so their share of end diffusion and sidewall was larger than 7/10. With ten fingers of 0.7 times the width in the even cells, the offset read -0.28 degrees. At slow_cold it still read -1.71 degrees, and the window gates showed that the windows driving the top devices of the odd join gates (even windows) opened 0.8 ps later. The join gates now have two half stacks in both orders, so every window sees the same load, and the offset reads -0.17 degrees at typical and -1.22 degrees at slow_cold (hr_logen, commit 8f976a6).

Offset at the slow corners (open)
   The offset reads -1.22 degrees at slow_cold and -1.35 degrees at slow_hot against the 0.5 degree budget, while typical reads -0.17 and fast_hot 0.05 degrees (hr_logen, commit 8f976a6). Stage by stage at slow_cold, the even window gates open and close about 0.5 ps after the odd ones, and the even phase paths are slower in their pull-downs only: 1.4 ps in the predriver on the rising edge, 1.6 ps in the join gate and 1.9 ps in the driver on the falling edge, while the pull-ups match within 0.2 ps. The even NMOS devices have ten fingers of 0.7 times the odd width, so their narrower fingers are the first suspect, but attempt 4 below gave equal NMOS fingers and did not move the slow_cold figure. Both phase sets also show window widths up to 2.7 ps off near latch 0. The attempts below were not kept.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Result
      * - 1
        - Predriver and driver of the even cells at seven fingers of the odd cells' width (scratch copy of the slow_cold run deck)
        - -1.03 degrees at slow_cold
      * - 2
        - Latches clocked from CK and CKB instead of the pins, which moved each select a whole latch delay after its window closes (at slow_cold the selects had fallen 9 to 13 ps after the closing edge)
        - -1.84 degrees at slow_cold, -0.18 at typical, no clean division at slow_hot with the 5.3 GHz clock, 2.1 mW more at typical
      * - 3
        - Every stage of the even cells at seven fingers of the odd width, join half stacks at full width
        - -0.89 degrees at slow_cold, -0.40 at typical, no clean division at slow_hot with the 5.3 GHz clock
      * - 4
        - Every NMOS of the even cells at seven fingers of the odd width, PMOS unchanged, join half stacks at full width (scratch copies of the typical and slow_cold run decks)
        - -1.23 degrees at slow_cold, spacing error 1.94 degrees; 0.02 degrees at typical

Harmonic-rejecting whole circuit
--------------------------------

Gates restarted on the wrong side of their pulse
   The first whole-circuit conversion at typical (hr_conversion, LO 1.2 GHz, window 10 to 60 ns) read 19.13 dB on I, 16.04 dB on Q and an IF phase of 80.5 degrees. A fit of each output with a 20 MHz sine, an offset and a decay showed I holding a falling offset of about 40 mV at 10 ns. With the window moved to 25 to 75 ns the run still read 15.82 and 15.75 dB and 93.3 degrees. A 12 ns rerun with the eight gates written out showed LO_0 and LO_315 sitting about 0.6 V below the other gates and recovering with a time constant near 10 ns. The one-pass start of the VB_LO loop had restarted those two gates from their level at the end of the pass, which falls on their edges, so their coupling capacitors started charged for the wrong state and slices A and B switched weakly on I for the first tens of nanoseconds. An operating point of the generator shows which drivers are high at the start (D5 and D6 with tokens in latches 6 and 7), and benches/hr_lolevel.inc now restarts those two gates at their tops and the other six at their bottoms, each moved by its mean's distance from VB_LO as in the four-phase decks. The IF outputs and mid nodes also start at their running common mode. The rerun reads 15.68 and 15.67 dB and 90.04 degrees with the window at 25 to 75 ns.

Variant start and headroom
--------------------------

The notes below come from scratch copies of run decks of signoff/wakiq_hr.toml at commit 3e4baa2 (schematic), with more nodes saved or the clock held. The full list of open points is in the design review (Review of the harmonic-rejecting variant's first cut).

Gate stress after a held clock (open)
   With the clock held for 1 ns and then started at slow_hot and 1.32 V, the stop detector in lolevel holds VB_LO at 12 mV, so every gate settles there, including the two whose drivers the held ring leaves high (LO_225 and LO_270). Their first falling edges take those gates to -0.98 and -0.89 V while the IF outputs sit at 1.32 V, which puts 2.28 V from gate to drain on the switches against the 1.65 V thin-oxide limit. The highest gate stays at 1.04 V. VB_LO is still at 47 mV 15 ns later. At slow_cold and 1.08 V the gate falls to -0.81 V, 1.89 V under the output, and the four-phase lostart deck at slow_hot and 1.32 V takes LO_IP to -0.93 V, 2.25 V under IFI_P. Forcing every driver low while the clock is stopped would start every gate from a low driver.

D_CS at the crossover (open)
   At slow_cold the lowest D_CS_B reads 0.246 V in every LO period (D_CS_A and D_CS_C 0.254 V), under the 0.30 V crossover target, while its running mean is 0.352 V. The conversion bench of the variant prints no minimum of D_CS or D_CG yet.
