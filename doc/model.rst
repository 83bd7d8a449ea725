Real-number model
=================

The real-number model (model/wakiq.sv) represents the core (transconductor, switch quad and loads) for chip-level simulation. It is written in SystemVerilog with real variables, steps at 400 points per LO period (1.0417 ps at LO 2.40 GHz) and runs in Verilator with its testbench model/tb_wakiq.sv. Every parameter comes from block simulations of the transistors at the corner being modelled, through the model bench described below. Nothing in it is fitted to the transistor conversion result, which the bench runs only to compare.

Equations
---------

The source EMF e(t) reaches RFIN through the input network, which the model represents by its gain and delay at RF:

    v_RFIN(t) = a_in e(t - tau_in)

The CG device pulls a drain current that is a third-order polynomial of the RFIN voltage, and the CS inverter pulls one of its gate voltage, which follows RFIN through the input capacitors with a gain alpha:

    i_CG,dev = c1_CG v + c2_CG v^2 + c3_CG v^3,   v = v_RFIN(t - tau_CG)
    i_CS,dev = c1_CS g + c2_CS g^2 + c3_CS g^3,   g = alpha v_RFIN(t - tau_CS)

Each drain node delivers its device current to the switches through one pole, which stands for the capacitance of the drain node against the switch's source impedance:

    d i_CG / dt = 2 pi f_CG (i_CG,dev - i_CG),   and the same for the CS side with f_CS

Window k of the four LO phases (IP, QP, IN, QN, in time order) is open from the handover of the previous phase to phase k until the handover from phase k to the next. A handover is the instant at which the next phase's gate voltage overtakes the present one's at the switch gates, because the current of a common-source switch group follows the highest gate. The four windows therefore tile the LO period exactly, and a step that holds an edge counts the open fraction of the step. The CG current flows into output k during window k, and the CS current into the MID node of output k during the window of the opposite phase (k + 2).

Each of the four loads is R_mid in parallel with C_mid from VDD to MID, R_out in parallel with C_out from MID to OUT, and the 1 pF baseband load from OUT to ground. The model keeps the deviation of the two node voltages from their operating point and integrates them with backward Euler steps. The outputs are the differences IF_I = OUT_IP - OUT_IN and IF_Q = OUT_QP - OUT_QN.

Noise enters as one EMF in series with the source: white, Gaussian, from a seeded xorshift generator and the Box-Muller transform, with the one-sided density of the source's own noise and the front end's together. White noise at the input also folds in from the odd LO harmonics, which the noise estimate already counts, so the bench divides the density once by the model's own folding (a run with the unscaled density). The model's DSB noise figure then equals the noise estimate at that corner.

Parameters
----------

The bench writes the parameter file, one name and value a line. The model stops if a name is unknown, a line cannot be read, or any of the 30 names is missing.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Meaning
     - Block simulation
   * - dt_s, lo_hz
     - time step and LO frequency
     - fixed (LO 2.40 GHz)
   * - in_gain, in_delay_s
     - RFIN over the source EMF at RF 2.42 GHz, as gain and delay
     - frozen core, .ac
   * - cg_c1, cg_c2, cg_c3
     - CG drain current against RFIN, first to third order
     - gm cell alone, DC sweep
   * - cs_c1, cs_c2, cs_c3
     - CS inverter current against its gate voltage
     - gm cell alone, DC sweep
   * - cs_gate_gain
     - CS NMOS gate over RFIN at RF
     - frozen core, .ac
   * - cg_pole_hz, cg_delay_s, cs_pole_hz, cs_delay_s
     - share of each device's RF current that reaches the switches, as a pole and a delay
     - frozen core, .ac, with the DC slope
   * - window_start_*_s, window_width_*_s
     - the four switching windows
     - running circuit, LO pulses at the switch gates
   * - r_mid_ohm, c_mid_f, r_out_ohm, c_out_f
     - load branches
     - load cell alone, .ac at 20 MHz and 2.42 GHz
   * - c_load_f
     - baseband load
     - fixed (1 pF)
   * - noise_emf_v2hz, noise_seed
     - input-referred noise density with the source's own, and the generator's seed
     - noise bench (noise estimate)

Model bench
-----------

The bench model is a command (benches/model.py) that runs once at each corner. It writes three ngspice decks from the project's benches, each including the corner's header and netlist from signoff, and runs them one after the other in its run folder:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it runs
     - What the model takes
   * - benches/model_blocks.sp
     - the whole circuit running at LO 2.40 GHz for 70 ns with the extracted core; the extracted core frozen in phase IP at the running operating point, with a probe between each switch and its load (benches/frozen_core.py); a second frozen copy of the extracted core with its switches off, for the transconductor with its pins held at the running levels and for two loads alone
     - running levels, LO windows, RF transfer, transconductor polynomials, loads
   * - benches/noise.sp
     - the noise estimate at LO 1 GHz, as the noise bench
     - noise density
   * - benches/conversion.sp
     - the transistor conversion, as the conversion bench
     - nothing (compared only)

The polynomials are fitted with degree five to the DC transfer from -80 to +80 mV about the running level, and the first three coefficients are kept. The pole of each drain node is the one whose magnitude gives the ratio of the current reaching the switches at 2.42 GHz (summed over the four probes) to the DC slope, and the delay is the rest of that ratio's phase.

The bench then runs the model eight times: one tone at -40 dBm in each sideband (RF 2.42 and 2.38 GHz), a noise run of 200 IF periods, the same noise run unscaled for the referral, and two tones at 2.42 and 2.44 GHz at -30 and -20 dBm each, with the second tone at 0 and 180 degrees. The IM2 product at the first tone's IF (20 MHz) changes sign with the second tone while the first tone's own IF output does not, so half the difference of the two runs is the IM2 product and half the sum is the rest. The IM3 product is read at 60 MHz (2 x 2.44 - 2.42 GHz). The bench fails if IM3 does not grow by 3 +- 0.3 dB or IM2 by 2 +- 0.3 dB per dB of input between the two levels, because an intercept extrapolated outside the weakly nonlinear range would mean nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db
     - model conversion gain, lower of I and Q, at -40 dBm
   * - gain_error_db
     - absolute difference from transistor_gain_db, the extracted-core conversion at the same corner (row model_agreement)
   * - iip3_dbm, iip2_dbm
     - input intercepts from the two-tone runs at -30 dBm (rows iip3 and iip2, at typical)
   * - nf_db, noise_estimate_db
     - model DSB noise figure, and the noise estimate that sets its density
   * - iq_phase_deg, iq_gain_db
     - phase and gain of Q against I at the IF
   * - cg_gm_ms, cs_gm_ms, window_*_ps
     - the main parameters, for reading

The bench exits non-zero when an ngspice run fails (a non-zero status, an error line or a failed measure), when an output is missing or cannot be read, or when the model stops.

Second-order intercept
----------------------

Both transconductors have a second-order term, which turns two RF tones into a current at their difference frequency in D_CG and D_CS. This low-frequency current passes every switch in turn, so each output carries its window's share of it. In the differential output IF_I the shares of IP and IN cancel when the two windows are equally wide. What reaches the IF outputs is therefore the low-frequency IM2 current times the difference between the widths of complementary windows over the LO period, times the load. The second-order product at the sum frequency, converted by the LO's second harmonic, cancels between IP and IN in the same way, because the two windows are half a period apart and their second harmonics are in phase.

The model has no mismatch. Its only asymmetry is the systematic difference between the window widths that the block simulation measures at the switch gates of the running circuit, which comes from the LO generator and from the extracted LO buses. That difference is tens of femtoseconds at typical, so the model's IIP2 is high and says little about a real part, whose IIP2 is set by mismatch of the switches, the windows and the load resistors. The sensitivity of the model's IIP2 to the width difference is given below, so that the figure can be read against a mismatch spread.

.. list-table:: IIP2 of the model at typical against an added width difference between the IP and IN windows (IP widened and QP narrowed by the amount, parameters of the typical model bench run on the work tree of commit 3eed42b)
   :header-rows: 1

   * - Added width difference (ps)
     - IIP2 (dBm)
   * - 0 (measured difference 0.02 ps)
     - 78.6
   * - 0.1
     - 69.5
   * - 0.3
     - 58.1
   * - 1
     - 47.1
   * - 3
     - 37.5

The figure falls by 20 dB for every tenfold increase of the difference, as the mechanism predicts, and the IIP3 and the gain do not move (3.72 dBm and 15.91 to 15.81 dB). A width difference of about 22 ps would bring the model's IIP2 to the specification's +20 dBm.

Agreement with the transistors
------------------------------

The table comes from the model bench of the CI run of commit 662cca2 (`signoff run signoff/wakiq.toml` on a clean clone), at each corner, with the block simulations on the extracted core and the whole circuit on the extracted core and LO generator. The datasheet gives the same figures from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain (dB)
     - Whole-circuit gain (dB)
     - Difference (dB)
     - IIP3 (dBm)
     - IIP2 (dBm)
   * - typical
     - 15.64
     - 15.30
     - 0.35
     - 3.87
     - 58.1
   * - slow_cold
     - 14.68
     - 14.17
     - 0.52
     - 0.51
     - 51.0
   * - slow_hot
     - 15.85
     - 15.30
     - 0.55
     - 5.27
     - 56.2
   * - fast_hot
     - 15.76
     - 15.32
     - 0.44
     - 7.69
     - 68.9

The block simulations take the extracted core since commit 87fdedd. A frozen copy of its merged extraction (benches/frozen_core.py, built by `make pex`) moves each switch's baseband terminal, and the wiring from a switched drain to a baseband net, onto the switch side of a 0 V probe, and gives each load its own supply pin, so that the deck reads the switch currents and sets the output levels as it did with the leaves. The model then read 0.35, 0.52, 0.55 and 0.44 dB above the whole circuit at typical, slow_cold, slow_hot and fast_hot in the CI run of commit 662cca2, against 0.54, 0.78, 0.76 and 0.60 dB in the CI run of commit c40edd6 with the schematic leaves, whose frozen core and gm cell carried estimated wire loads (20 fF on D_CG against about 41 fF extracted, 14 fF of it to the four IF outputs). The remaining difference is the model's own: its one-pole paths and its fixed loads. The noise estimate that sets the model's noise density still runs the schematic leaves (benches/frozen_leaves.inc), because its shares name the leaf devices.

The model's IIP3 covers the transconductors only. The switches' on-resistance, the IF swing against the switch headroom and the input match's change with level are not in the model, so a transistor two-tone run would be expected to read lower, most of all at slow_cold, where the headroom is least.
