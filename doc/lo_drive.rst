LO drive over the supply range
==============================

The switch gates are AC-coupled from the LO drivers and biased from VB_LO, so the pulse at each gate has its mean at VB_LO and its top at VB_LO plus three quarters of the swing that reaches the gate. The swing follows VDDLO, because the drivers run rail to rail into the coupling capacitors. The pulse top bounds the thin-oxide stress (own row gate_pulse_top, at most 1.55 V) and sets the CG headroom (own row cg_vds, at least 0.21 V), and both rows hold at 1.08 V and at 1.32 V at every corner.

What sets the two rows
----------------------

A switch that is on works as a source follower of its gate, so the running mean of D_CG sits one switch VGS, plus the dips at the crossovers, below the pulse top. The CG's drain-source voltage is the mean of D_CG less the mean of RFIN, and RFIN is the sink's drain, set by the bias network. The difference B between the pulse top and cg_vds is therefore RFIN plus the switch's share S, and neither depends on VB_LO to first order:

   gate_pulse_top = RFIN + S + cg_vds

The two rows leave a window for cg_vds of 0.21 V to 1.55 V - RFIN - S at each point of the ranges. The conversion runs of the signed-off design (extracted core, LO 2.4 GHz) give:

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - Pulse top (V)
     - cg_vds (V)
     - RFIN (V)
     - S (V)
     - Window for cg_vds (V)
   * - ss, 1.08 V, 85 C
     - 1.535
     - 0.273
     - 0.234
     - 1.028
     - 0.21 to 0.288
   * - ss, 1.32 V, 85 C
     - 1.649
     - 0.332
     - 0.276
     - 1.040
     - 0.21 to 0.234
   * - tt, 1.32 V, 85 C
     - 1.572
     - 0.298
     -
     -
     - 0.21 to 0.276
   * - ss, 1.32 V, -40 C
     - 1.486
     - 0.363
     -
     -
     - 0.21 to 0.427

S is about 1.03 V at ss and 85 C, because the 16 um CG switch needs a VGS of 0.91 V for 1.3 mA there with its source near 0.6 V (operating point of the switch alone, kit models), and because the pulse is still rising when it ends: at ss, 1.32 V, 85 C the gate climbs from 1.50 V to 1.646 V over the pulse while D_CG climbs from 0.537 V to 0.678 V, so the top is reached only in the last picoseconds before the fall. A 1.8 GHz LO gives the driver more time and lifts the top by about 8 mV at ss, 85 C, 1.08 V.

RFIN and S both rise with the supply. The reference current rises by 12% from 1.08 to 1.32 V at ss and 85 C (operating point of cgm_ref; lengthening its devices from 1 to 3 um only brings that to 8%), RFIN follows it by 38 to 42 mV, and S rises by 12 mV. At ss, 1.32 V, 85 C the window is 24 mV wide, so no control of VB_LO, whatever it senses, holds both rows there with margin, and the 1.8 GHz LO closes it further. The window is therefore opened first.

Wider CG switches
-----------------

The four CG switches are widened from 16 to 32 um (16 fingers of 2 um). At 1.3 mA with the source at 0.6 V the switch VGS then reads 0.77 V at ss and 85 C against 0.91 V, 0.87 V against 1.03 V at ss and -40 C, and 0.74 V against 0.86 V at tt and 27 C (operating points, kit models), so S falls by about 0.14 V and the window at ss, 1.32 V, 85 C becomes about 0.21 to 0.37 V. The LO load per phase grows from 80 to 96 um of switch gate, 20%, which adds about 1.5 to 2 mW of VDDLO power at typical against the 9.4 mW of margin of the power row. The extra source junction of the CG switches sits on D_CG, a node of about 1/gm of the switch, and the core's S11 and noise are checked again on the redrawn core.

VB_LO loop
----------

VB_LO is set by a slow loop that holds the running CG drain-source voltage at a target V_T. Two dividers from VDD, one to D_CG and one to RFIN, shift both inputs up to about 0.8 V, where an NMOS pair works at 1.08 V and -40 C:

   Y = D_CG + a (VDD - D_CG),    X = RFIN + a' (VDD - RFIN)

with a = 11/20 and a' = 19/28 from rppd segments of one width. The amplifier balances Y against X, which holds

   D_CG - RFIN = (a' - a)/(1 - a) (VDD - RFIN) = 0.286 (VDD - RFIN)

The target comes only from resistor ratios and the two running levels, so it does not follow process, temperature, the coupling ratio or the LO frequency. It reads 0.23 V at ff, 1.08 V, 85 C (RFIN about 0.26 V), 0.24 V at ss, 1.08 V, 85 C, 0.27 V at slow_cold and 0.30 V at ss, 1.32 V, 85 C, where the wider switches put the top near 1.50 V. The target rises with the supply by 0.29 V/V. A target free of the supply would need a reference that this design does not have: the reference current moves by a factor of 1.65 from -40 to 85 C, and a fraction of a threshold spreads by about 10% with process, in the wrong direction at the hot corners.

The amplifier is a five-transistor OTA: an NMOS pair of 10 um by 2 um (offset sigma about 1.2 mV, 2.7 mV at D_CG after the divider's gain of 0.45), a PMOS mirror load, and a 5 uA tail mirrored from NBIAS. Its output is VB_LO, whose capacitance (the filter capacitor and, through the 12.6 kohm coupling resistors, the four coupled gates) sets the dominant pole. Each divider tap has about 0.2 pF, which with the divider's 25 to 31 kohm makes a pole near 25 MHz that takes the LO ripple of D_CG (55 mV at 4 f_LO) down by more than 30 dB before the amplifier. The forward path through the coupling networks has its own pole near 21 MHz (7.5 ns).

Loop gain is gm of the pair times the VB_LO impedance times dY/dVB_LO, which is 0.45 times the slope of D_CG against VB_LO (about 0.95). With about 70 uS of gm and 4.6 pF at VB_LO the loop crosses unity near 1 MHz, so the two poles above 20 MHz leave a phase margin of about 85 degrees. 1 MHz is far below the LO and well below the 20 MHz IF, and what the loop does at IF reaches all four gates alike, so it is common mode at the outputs. The DC loop gain of about 40 dB leaves a static error of a few millivolts across the corners.

Start-up and hazards
--------------------

The tail current slews VB_LO by about 1 V/us, so the loop follows the 10 us supply ramp. With the clock held, every coupled gate sits at VB_LO and all four switches share the current, so the loop drives VB_LO towards RFIN + V_T + VGS, near 1.2 V, and to its rail at 1.08 V. When the LO then starts, the pulse top would be that level plus three quarters of the swing for the microsecond that the loop takes to come down, about 2 V. VB_LO is therefore clamped from above by a PMOS from VB_LO to VSS whose gate sits at RFIN, so it conducts above about RFIN + |VTP| and holds the start-up level near the running one. The clamp must stay off at the highest running VB_LO of every corner. The start-up bench shows VB_LO among the bias lines, and a LO start after a held clock is run once at the corners where the clamp level sits lowest against the running level.

The dividers draw about 6 uA each from VDD into D_CG and RFIN, 1% of the CG current. The amplifier draws 5 uA.

Benches
-------

The loop settles in about 1 us, far longer than the short benches can run, and an operating point with the clock held gives the start-up level of VB_LO, not the running one. Each bench that runs the LO with the core therefore starts VB_LO from an estimate, runs about 10 ns with the coupled gates and divider started by .ic, measures the amplifier's input difference over the last LO periods, corrects VB_LO by that difference over the divider gain, and then runs its window from the corrected level. The loop itself moves VB_LO by well under a millivolt in that time, so the bench prints the amplifier's remaining input difference, and the residual VB_LO drift over the window, beside its figures. The settling of the loop itself is shown by the start-up bench and its stability by an AC loop-gain run (own row lo_loop_phase_margin, at least 45 degrees at every corner) that breaks the loop at the amplifier's output with the core held at its running levels.
