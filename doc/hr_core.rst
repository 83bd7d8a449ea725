Harmonic-rejecting core
=======================

The core of the variant wakiq_hr (spice/wakiq_hr_core.spice) holds the sliced transconductor gm_hr, one switch quad per slice and the four IF loads of the four-phase design. The transconductor is built from 17 identical units, split into slices A, B and C of 5, 7 and 5 units, so that the slice weights come from unit counts (ratio 1.40 against the ideal 1.414). Each CG and each CS device of a slice is one device whose width and finger count are the unit's times the slice's units. The sink, the two CS coupling capacitors and the two CS gate feeds are shared, so every slice sees the same RFIN and the same CS gate voltages. Slice A's quad (hrquad5) switches 45 degrees before slice B's (hrquad7), and slice C's (hrquad5) 45 degrees after, and all three quads drive the same OUT and MID nets. The core carries estimated wire loads, because it is not drawn, with each slice's drain loads in proportion to its units.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - RF input after bondwire and pad, at the sink's drain voltage
   * - D_CG_A, D_CG_B, D_CG_C
     - output
     - CG drains of the slices, D_CG_B sensed by the VB_LO loop
   * - VB_CG, VB_SINK, VB_CSN, VB_CSP
     - input
     - bias from biasnet
   * - LO_0 to LO_315
     - input
     - eight 25% LO phases, LO_k high from k to k + 90 degrees
   * - IFI_P, IFI_N, IFQ_P, IFQ_N
     - output
     - IF outputs
   * - VDD, VSS
     - supply
     - core supply and ground

Device sizes
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Unit
     - Slices A, B, C
     - Reason
   * - CG NMOS
     - 7.5 um, L = 0.13 um, 2 fingers
     - 37.5, 52.5, 37.5 um
     - 127.5 um in all against the four-phase 128 um, so the CG runs near the density of the biasnet replica and gm + gmb matches 50 ohm
   * - CS NMOS
     - 19 um, L = 0.13 um, 4 fingers
     - 95, 133, 95 um
     - 1.35 times the four-phase width, which raises the signal current against the load and CG noise
   * - CS PMOS
     - 9.5 um, L = 0.13 um, 2 fingers
     - 47.5, 66.5, 47.5 um
     - 2.5 times the four-phase width, gm with little net current into the switches
   * - CG switch
     - 2 um, L = 0.13 um, 1 finger
     - 10, 14, 10 um
     - the four-phase density (32 um for 16 units)
   * - CS switch
     - 4 um, L = 0.13 um, 1 finger
     - 20, 28, 20 um
     - the four-phase density (64 um for 16 units)

The shared parts are the sink (96 um, L = 0.26 um, 1:28 of the biasnet finger, 1.2 mA), the CS NMOS coupling capacitor (52 um square, 4.1 pF) and the CS PMOS one (41 um square, 2.5 pF), each about ten times its gate, and the gate feeds (rppd 0.5 um wide, 10 um long to VB_CSN and 20 um long to VB_CSP, 5.2 and 10.3 kohm at typical). The CS currents are mirrored from biasnet. At the frozen operating point at typical the CS NMOS draws 7.8 mA with 77 mS and the CS PMOS 2.3 mA with 20 mS, a net 5.6 mA into the CS switches against the 4.8 mA of the four-phase budget, and the CG carries 1.22 mA with 17.7 mS of gm + gmb. The larger CS share costs S11, because its gate capacitance grows with its gm at the mirrors' fixed density, and the sizes are a balance between the noise figure at fast_hot and S11 at slow_cold (design notes, harmonic-rejecting core).

Noise estimate
--------------

The bench hr_noise (benches/hr_noise.sp and hr_noise.py) extends the four-phase estimate to the effective LO. The whole circuit (wakiq_hr_top with its eight-phase generator) runs at LO 0.9 GHz from a 3.6 GHz clock (benches/hr_running.inc, started at the VB_LO loop's balance by benches/hr_lolevel.inc), and its means over 14 LO periods after 10 ns set the operating point of a frozen copy built from the leaves (benches/hr_frozen.inc). The frozen copy holds the IP and QP phases of every slice at one level and the other phases at the pulse bottom, and benches/hr_hold.inc finds that level and the load supplies so that RFIN, D_CG_B, D_CS_B and OUT_IP match the running means. A 0 V probe sits between every switch output and its load, and each slice's output is its CG probe currents times the load's IF transimpedance at the output less its CS probe currents times the transimpedance at the MID node.

Slice A sits 45 degrees before slice B and slice C 45 degrees after, so at harmonic k the effective LO weighs slice B by 1 and slices A and C by cos(45k) in its cosine sum and by -sin(45k) and sin(45k) in its sine sum. .noise at k f_LO (k = 1, 3, 5, 7) gives the noise of both sums, and N_k is their total. The estimate is

   F_DSB = sum over k of N_k / (k^2 N_src) + (pi^2 / 4) N_load / N_src

with N_src the source's noise in the first harmonic's sums referred to 290 K, and N_load the noise of two loads at 20 MHz. Noise that is the same in every slice, such as the source's and the sink's, cancels at 3 and 5 f_LO in the sums, and each device's own noise does not. The bench prints nf_dsb_db, noise_factor, the terms nf_term_k1 to nf_term_k7 and nf_load_term, and the parts of the noise factor, each folded over the harmonics like the total: nf_part_source, nf_part_sink, nf_part_cg_a, nf_part_cg_b, nf_part_cg_c, nf_part_cs (all six CS devices), nf_part_gate_feeds, nf_part_switches, nf_part_loads and nf_part_bias_and_rest (what no named part holds, mostly the bias network). It also prints dc_error_v, the largest difference between the frozen and the running DC levels.

S11 and the slice gains
-----------------------

The bench hr_frozen (benches/hr_frozen.sp over benches/hr_frozen_run.inc, measured by benches/hr_frozen.py) runs the whole circuit at LO 1.2 GHz in the same way and writes the eight gates for their timing (spacing, odd-against-even offset, windows). It then holds the frozen copy at the running operating point, sweeps the AC from 0.3 to 2.5 GHz at the 50-ohm source, and prints s11_max_db, s11_worst_ghz and dc_error_v beside the timing and hr3 and hr5. The bench hr_system runs the same include at LO 0.433 GHz with three RF tones.

The same deck then runs benches/hr_slices.inc, the frozen-phase slice gains for the harmonic rejection estimate. It holds every slice in phase IP with the other phases at the pulse bottom, lifts each load's supply by half its drop as the imbalance bench does, and runs AC at f_LO + 20 MHz, 3 f_LO + 20 MHz and 5 f_LO + 20 MHz. It then does the same with phase QP. Any deck that includes hr_frozen.inc and has run hr_hold.inc can include it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_a_i_re, gain_a_i_im
     - real and imaginary part of the I output (IFI_P less IFI_N at IF, through the loads' IF transimpedances) per volt of incident RF wave at f_LO + 20 MHz, from slice A's probe currents with every slice held in phase IP
   * - gain_b_i_re, ..., gain_c_i_im
     - the same for slices B and C
   * - gain_a_q_re, ..., gain_c_q_im
     - the same for the Q output (IFQ_P less IFQ_N) with every slice held in phase QP
   * - suffix _k3, _k5
     - the same at 3 f_LO + 20 MHz and 5 f_LO + 20 MHz
   * - slice_dcg_b_i_v, slice_dcs_b_i_v, slice_out_i_v (and _q_)
     - D_CG_B, D_CS_B and the held output in each held state

At typical slice B's gain is 1.4009 times slice A's at f_LO, with a phase 0.11 degrees ahead, and 1.4029 and 0.28 degrees at 3 f_LO, 1.4058 and 0.39 degrees at 5 f_LO. Slices A and C read the same, because the schematic has no mismatch. Over the four corners the ratio lies between 1.4009 and 1.4012 at f_LO and the phase between 0.09 and 0.14 degrees.

Conversion
----------

The bench hr_conversion (benches/hr_conversion.sp, measured by benches/conversion.py) runs the whole circuit at LO 1.2 GHz from a 4.8 GHz clock, RF 1.22 GHz at -40 dBm, and reads the IF over one 20 MHz period from 25 ns. Before the generator existed, a core-only deck with ideal eight-phase pulses (0.27 to 1.33 V at every corner) stood in for it, and the results below come from that deck.

Results
-------

Every figure below comes from `signoff sim signoff/wakiq_hr.toml BENCH --corner CORNER` on the schematic of commit 3e4318a, with the ideal eight-phase LO that stood in for the generator at that commit. The whole circuit's figures are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - hr_nf_dsb (dB)
     - at most 6.5
     - 5.43
     - 4.71
     - 5.99
     - 6.20
   * - hr_s11 (dB)
     - at most -7
     - -9.30
     - -8.07
     - -9.36
     - -9.29
   * - Gain, core with ideal LO (dB)
     -
     - 15.90
     - 15.46
     - 15.89
     - 15.72
   * - Power, core and bias (mW)
     -
     - 11.02
     - 5.97
     - 9.39
     - 18.57
   * - cg_vds, core with ideal LO (V)
     -
     - 0.341
     - 0.407
     - 0.292
     - 0.306
   * - OUT running mean (V)
     -
     - 0.877
     - 0.871
     - 0.734
     - 0.868

The parts of the noise factor are:

.. list-table::
   :header-rows: 1

   * - Part
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - source
     - 1.006
     - 1.005
     - 1.006
     - 1.007
   * - sink
     - 0.564
     - 0.324
     - 0.596
     - 0.846
   * - CG slice A
     - 0.196
     - 0.142
     - 0.242
     - 0.264
   * - CG slice B
     - 0.088
     - 0.078
     - 0.122
     - 0.104
   * - CG slice C
     - 0.196
     - 0.142
     - 0.242
     - 0.264
   * - CS
     - 0.461
     - 0.360
     - 0.547
     - 0.579
   * - gate feeds
     - 0.019
     - 0.013
     - 0.019
     - 0.028
   * - switches
     - 0.036
     - 0.040
     - 0.054
     - 0.039
   * - loads
     - 0.921
     - 0.854
     - 1.140
     - 1.031
   * - bias and rest
     - 0.004
     - 0.002
     - 0.003
     - 0.008
   * - noise factor
     - 3.492
     - 2.960
     - 3.973
     - 4.170

dc_error_v is at most 9 mV in every run of both benches. Each of hr_noise, hr_s11 and hr_core_conversion takes 20 to 25 s of CPU a corner, about 1.1 CPU-minutes for the three at one corner.

The conversion gain of the whole circuit (row hr_conversion_gain), the power with the LO generator (hr_power) and the harmonic rejection (hr3, hr5, hr_system) need the eight-phase LO generator and were not run on this core. The noise and S11 figures come from a running point with the ideal pulses at every corner, whose top of 1.33 V lies above what the VB_LO loop leaves at the slow corners, where it holds the CG drain-source voltage near 0.286 of VDD less RFIN. Scratch copies of the two decks with the top lowered to that level (1.28 V at slow_hot, cg_vds 0.26 V, and 1.19 V at slow_cold, cg_vds 0.30 V) read hr_nf_dsb of 6.00 and 4.77 dB and hr_s11 of -9.29 and -8.01 dB, so the figures hardly depend on the pulse top. The whole-circuit runs that replaced them are in the README.
