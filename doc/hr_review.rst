Harmonic-rejecting variant: review of the first cut
===================================================

The first cut of wakiq_hr (commit 3e4baa2, schematic netlists of every cell) was worked through at the corners where its headroom, LO timing, start-up and mismatch are weakest. Figures come from `signoff sim signoff/wakiq_hr.toml BENCH --corner CORNER`, with `--at vdd=...` where a supply is named, or from a scratch copy of such a run deck with more nodes saved or one cell changed, as stated beside each figure. Every run used one ngspice thread and the kit's corner models without mismatch. No design file was changed.

Findings
--------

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

Headroom and timing figures
---------------------------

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
--------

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
-------

No extracted netlist exists for the variant, so every figure is from the schematic with estimated wire loads. fast_hot, typical at 1.08 V and slow_cold at 1.32 V were not run for this review, nor were typical process at 85 C, a random mismatch run with the kit's draws, clock skew between the pins, and supply ripple on VDDLO.
