Wakiq HR datasheet
==================

Wakiq HR (wakiq_hr) is the harmonic-rejecting eight-phase variant of Wakiq for LO frequencies from 0.3 to 1.2 GHz. It keeps the four-phase product's input, loads, outputs, bias and VB_LO loop, splits the transconductor into slices of 5, 7 and 5 identical units with their own switch quads, and drives them with eight 25% phases 45 degrees apart from a 4xLO clock, so that each IF output sees an effective LO without third and fifth harmonics. This first cut is characterised on the schematic of every cell with estimated wire loads. Nothing of it is drawn yet.

Block diagram
-------------

::

              bondwire  RFIN +----------------------- wakiq_hr_top ------------------------+
    50 ohm ---- 1 nH ---+----+--> gm_hr --D_CG_A/B/C--> hrquad5 (A) --+                     |
                        |    |    5 : 7 : 5  D_CS_A/B/C  hrquad7 (B) --+--> load x4 ---------+--> IFI_P IFI_N
                     0.2 pF  |    ^ bias                hrquad5 (C) --+                     |    IFQ_P IFQ_N
                      pad    |  biasnet <- cgm_ref           ^ LO_0 ... LO_315              |
                             |    | VB_LO (lolevel, senses D_CG_B)                          |
                             |    +------------------> wakiq_hr_logen <---------------------+--- CLK4X_P CLK4X_N
                             +---------------------------------------------------------------+    (4xLO)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - RF input after bondwire and pad, at the sink's drain voltage, so the source must be AC-coupled off chip
   * - CLK4X_P, CLK4X_N
     - input
     - 4xLO clock (1.2 to 4.8 GHz), complementary CMOS levels from 0 V to VDDLO
   * - IFI_P, IFI_N, IFQ_P, IFQ_N
     - output
     - differential I and Q IF outputs near 0.9 V, each loaded with 1 pF
   * - VDD, VDDLO, VSS
     - supply
     - core and bias, LO generator (same voltage as VDD), ground

Operating conditions
--------------------

Supply, temperature, RF source, IF load and corners are those of the four-phase datasheet. The LO runs from 0.3 to 1.2 GHz from a 4xLO clock of 1.2 to 4.8 GHz. The odd phases take their edges from one clock edge and the even phases from the other, so the clock's duty cycle moves the odd phases against the even ones by about 0.87 degrees of LO per percent of duty error (bench hr_logen_skew, 45/55 duty at typical, schematic, commit 8f976a6), and the rejection of the third and fifth harmonics follows that offset. The 0.5-degree offset budget therefore asks for a CLK4X duty cycle within 50 +/- 0.5%.

Figures
-------

Every figure comes from the CI run of commit 662cca2 (`signoff run signoff/wakiq_hr.toml`), on the schematic with estimated wire loads. Rows marked pending stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Worst
     - Where
     - Status
   * - hr_conversion_gain
     - LO 1.2 GHz, RF 1.22 GHz, IF 20 MHz, lower of I and Q
     - at least 12 dB
     - 14.93 dB
     - slow_cold
     - met
   * - hr_power
     - whole circuit at LO 1.2 GHz
     - at most 32 mW at typical
     - 27.98 mW
     - typical
     - met
   * - hr3
     - timing of the eight phases at the switch gates and the slices' frozen gains, LO 1.2 GHz
     - at least 35 dB
     - 38.99 dB
     - slow_hot
     - met
   * - hr5
     - as hr3
     - at least 35 dB
     - 39.37 dB
     - slow_hot
     - met
   * - hr_phase_spacing
     - eight phases at the switch gates, LO 1.2 GHz
     - at most 1 deg
     - 1.40 deg
     - slow_hot
     - missed, pending
   * - hr_phase_offset
     - odd phases against even ones
     - at most 0.5 deg
     - 1.09 deg
     - slow_hot
     - missed, pending
   * - hr_system
     - three tones at LO 0.433 GHz, whole circuit
     - at least 35 dB at typical
     - 45.95 dB
     - typical
     - met
   * - hr_nf_dsb
     - LO 0.9 GHz, estimate
     - at most 6.5 dB
     - 6.20 dB
     - fast_hot
     - met
   * - hr_s11
     - 0.3 to 2.5 GHz
     - at most -7 dB
     - -7.99 dB
     - slow_cold
     - met
   * - hr_startup
     - 10 us supply ramp
     - at most 2 us
     - 0.84 us
     - fast_hot
     - met
   * - hr_divider_start
     - equal, all-high, all-low, mid-rail, empty and two-token starts
     - at most 5 ns
     - 4.56 ns
     - slow_cold
     - met
   * - hr_divider_toggle
     - 5.3 GHz clock
     - at least 5.3 GHz at slow_hot
     - 5.3 GHz
     - slow_hot
     - met

The three-tone run reads 45.95 dB for the third harmonic and 53.39 dB for the fifth at typical, against 55.32 and 59.36 dB estimated from the timing and frozen gains of the same run, so the estimate reads 9.4 and 6.0 dB high at LO 0.433 GHz. The third-harmonic residue reads the same with the fifth tone removed and 10 dB lower tones, so it is a linear path that the frozen-phase estimate leaves out. Its cause is not yet isolated.

Use notes
---------

The seventh and ninth LO harmonics are not rejected. They convert 16.9 and 19.1 dB below the wanted signal, as in a plain 25% mixer, and below about 0.36 GHz of LO the seventh harmonic lies inside the 2.5 GHz input band, so a filter ahead of the input must take signals at 7 f_LO there. The fundamental keeps 0.83 of what the same current gives through one quad, about 1.6 dB of gain. The mismatch of the slices and of the eight LO paths is not yet characterised. After a held clock the first edges take two switch gates below ground (design review, first cut of the harmonic-rejecting variant), so every start of the clock after the supplies are up, at power-up or after a stop, carries this stress until that is fixed.
