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

The four CG switches are widened from 16 to 32 um (16 fingers of 2 um). At 1.3 mA with the source at 0.6 V the switch VGS then reads 0.77 V at ss and 85 C against 0.91 V, 0.87 V against 1.03 V at ss and -40 C, and 0.74 V against 0.86 V at tt and 27 C (operating points, kit models), so S falls by about 0.14 V and the window at ss, 1.32 V, 85 C becomes about 0.21 to 0.37 V. The LO load per phase grows from 80 to 96 um of switch gate, 20%. At typical the conversion bench reads 22.15 mW against 22.62 mW before, because the lower VB_LO also lowers the core's current. The extra source junction of the CG switches sits on D_CG, a node of about 1/gm of the switch. The loop lowers VB_LO for all eight gates, so D_CS falls with D_CG by 0.12 to 0.15 V, and its lowest value at ss, 1.08 V, -40 C falls from 0.43 to about 0.29 V (review of this fix, scratch runs with the switches widened in the extracted netlist). No row of the specification fails there.

VB_LO loop
----------

VB_LO is set by a slow loop (cell lolevel) that holds the running CG drain-source voltage at a target V_T. D_CG reaches the amplifier through a 20 kohm, 0.2 pF filter, and a divider from VDD to RFIN gives the other input:

   Y = D_CG,    X = RFIN + (2/7) (VDD - RFIN)

with the divider built from rppd of one width (100 and 40 kohm). The amplifier balances Y against X, which holds

   D_CG - RFIN = 0.286 (VDD - RFIN)

The target comes only from a resistor ratio and the two running levels, so it does not follow process, temperature, the coupling ratio or the LO frequency. It reads about 0.23 V at ff, 1.08 V, 85 C (RFIN about 0.26 V), 0.24 V at ss, 1.08 V, 85 C, 0.27 V at slow_cold and 0.30 V at ss, 1.32 V, 85 C, where the wider switches put the top near 1.49 V. The target rises with the supply by 0.29 V/V. A target free of the supply would need a reference that this design does not have: the reference current moves by a factor of 1.65 from -40 to 85 C, and a fraction of a threshold spreads by about 10% with process, in the wrong direction at the hot corners.

The amplifier is a five-transistor OTA with a PMOS pair of 10 um by 2 um, each in its own well tied to the tail, an NMOS mirror load of 2 um by 2 um, and a 5 uA tail mirrored from PBIAS. Its inputs sit at D_CG, 0.41 to 0.60 V over the corners, so the pair's sources stay at least 0.15 V below VDD at ss, 1.08 V, -40 C, and the output (VB_LO, 0.54 to 0.71 V) stays clear of both the tail and the mirror. An NMOS pair with both inputs shifted up to about 0.8 V was tried first and left its pair in triode at 1.32 V and at the hot corners (design notes). The output carries the 1.9 pF filter capacitor and, through the 12.6 kohm coupling resistors, the four coupled gates, which set the dominant pole. The input filter and the X tap put poles near 40 and 30 MHz, which take the LO ripple of D_CG down by more than 30 dB, and the forward path through the coupling networks has its own pole near 21 MHz (7.5 ns).

The loop-gain bench (loopgain) breaks the loop at the amplifier output with the core frozen in two adjacent phases and combines a voltage and a current injection. On the extracted core with the schematic bias and loop it reads a DC loop gain of 28.5, 29.5, 26.6 and 25.9 dB, a unity-gain frequency of 1.07, 0.86, 0.76 and 1.32 MHz and a phase margin of 86.5, 86.8, 88.0 and 86.6 degrees at typical, slow_cold, slow_hot and fast_hot (`signoff sim` of loopgain on the work tree of commit c6543f4). 1 MHz is far below the LO and the 20 MHz IF, and what the loop does at IF reaches all four gates alike, so it is common mode at the outputs. The finite gain leaves D_CG 4 to 17 mV below the target, which the benches print as loop_input_mv.

Start-up and hazards
--------------------

The tail current slews VB_LO by about 1 V/us, so the loop follows the 10 us supply ramp. With the clock held, every coupled gate sits at VB_LO and all four switches share the current, so the loop would drive VB_LO up towards RFIN + V_T + VGS. When the LO then started, three of the four drivers, which rest low, would step their gates up by the whole swing from that level, about 2 V at ss, 1.32 V, 85 C (review of this fix, D4). VB_LO is therefore held near ground while the LO is stopped. Four small NMOS (0.5 by 0.5 um), each with its gate on one switch gate and its source on the opposite phase's, pull a node STOP down whenever a phase stands above its opposite, which with the overlapping phases is always, and a 1.25 uA pull-up from PBIAS lets STOP rise when the clock stops. With the clock held every gate sits at VB_LO, so the detectors are off whatever VB_LO is. Two inverters then turn on an NMOS that holds VB_LO near ground. The first inverter's strong PMOS sets its threshold well above the running STOP level, the bottom of the pulses at 0.3 to 0.45 V. When the clock starts, the first pulses reach VB_LO plus the swing, about 1.05 V, the detectors pull STOP down within a pulse, and the loop takes VB_LO up to its running level in about 0.6 us, during which the pulses are low and the gain is reduced. The lostart bench holds the clock for 1 ns from the held operating point and reads the highest gate over the next 15 ns (own row lo_start_top, at most 1.55 V, at both supply ends). That row bounds only the highest gate. A start after the supplies are up is a start after a held clock, and the first falling edge of a driver that the held divider left high takes its switch gate below ground (datasheet, Use notes), so every start of the clock after the supplies are up, at power-up or after a stop, carries this stress until a fix is built. The start-up bench, with the clock held, reads 0.41 us at typical and 0.84 us at fast_hot.

The divider to RFIN draws about 7 uA from VDD, 0.5% of the CG current. The amplifier draws 5 uA and the stop pull-up 1.25 uA.

Benches
-------

The loop settles in about 1 us, far longer than the short benches can run, and an operating point with the clock held gives the held level of VB_LO, not the running one. Each bench that runs the LO with the core therefore includes benches/lolevel.inc, which runs one or two passes of about 12.5 ns (a whole number of LO periods) from .ic levels, measures the amplifier's inputs over the last two periods, and moves VB_LO and the four coupled gates by the difference over the slope of Y against VB_LO. The second pass measures that slope, which runs from about 0.3 at the hot corners at 1.08 V to 0.85 elsewhere. The headroom, conversion, noise, s11 and model benches take two passes. The lophase bench takes one, because the phase error hardly follows VB_LO and its 30 samples share this cost. The window of the headroom, lophase and conversion benches opens 25 ns after the last start: the coupled gates keep about 30 mV of their start after 10 ns and 6 mV after 25 ns (design notes), and the nominal phase error at slow_cold falls from 1.52 to 0.33 degrees between the two. Each LO bench prints the amplifier's remaining input difference (loop_input_mv), which reads -13 to 0 mV against -6 to -10 mV of static error in the loop-gain bench's operating point. The settling of the loop itself is shown by the start-up bench, and its stability by the loop-gain bench (own row lo_loop_phase_margin, at least 45 degrees at every corner).

Results
-------

The headroom bench (LO generator and extracted core with the loop, no RF input, LO 2.4 GHz) read, before the 25 ns window and the stop detector (`signoff sim` at both supply ends, work tree of commit c6543f4, schematic LO generator, bias and loop, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - gate_pulse_top (V)
     - cg_vds (V)
     - VB_LO (V)
     - loop_input_mv
   * - typical
     - 1.08
     - 1.284
     - 0.245
     - 0.623
     - -4.4
   * - typical
     - 1.32
     - 1.398
     - 0.308
     - 0.598
     - -1.2
   * - slow_cold
     - 1.08
     - 1.253
     - 0.258
     - 0.566
     - -5.8
   * - slow_cold
     - 1.32
     - 1.375
     - 0.326
     - 0.536
     - -0.7
   * - slow_hot
     - 1.08
     - 1.360
     - 0.229
     - 0.697
     - -11.6
   * - slow_hot
     - 1.32
     - 1.489
     - 0.296
     - 0.675
     - -3.9
   * - fast_hot
     - 1.08
     - 1.317
     - 0.230
     - 0.710
     - -12.5
   * - fast_hot
     - 1.32
     - 1.410
     - 0.305
     - 0.660
     - -0.2

The pulse top is the highest of the four phases. In these runs the window opened 10 ns after the start, and LO_IP read about 20 mV above the other three because its gate had not settled, so the top was read high. The README gives the figures of the CI run with the 25 ns window.
