Eight-phase LO generator
========================

wakiq_hr_logen makes the eight 25% LO phases of the harmonic-rejecting variant from the differential 4xLO clock (CLK4X_P, CLK4X_N). The four-phase clock buffer (ckbuf) gives CK and CKB, which switch at the crossing of the two clock pins. A ring of eight latches, clocked from the pins on alternate clock phases, carries one token and advances it by one latch every clock half period, so every latch output X0 to X7 is a select that is high for one clock period, and the selects are 45 degrees of the LO apart. Each select passes its own clock half period in a window gate (hrwin), a NAND of the select and the clock phase opposite to its latch's transparent phase, so every window lasts 12.5% of the LO period and both its edges come from CK or CKB. A join gate in each phase path (the first stage of hrdrive10 and hrdrive7) joins two adjacent windows into a 25% pulse, which a predriver and a driver then take to the coupling stage (hrcpl10 and hrcpl7), a series cap_cmim into the switch gates with an rppd to VB_LO.

Phase LO_k (k = 45 j) is the union of windows j and j + 1, where window j passes select Xj. Its rising edge comes from the clock edge that opens window j and its falling edge from the next clock edge of the same polarity, so the even phases take both edges from rising CKB and the odd phases from rising CK. A clock duty error therefore moves the odd phases against the even ones, which the variant's HR3 and HR5 feel as half that offset. The odd phases drive ten unit switches (slices A and C) and the even phases seven (slice B), so the even driver and coupler are 7/10 of the odd ones rather than loaded with dummy gates.

Every latch output drives one gate and one latch: X drives its window gate and the next latch, and XB drives the next latch and one input of the start gate (hrstart). The join gates have two half stacks in both input orders, so each window gate sees one join input of each size.

Start-up
--------

Latch 0 is the latch cell with two devices added (hrlatch0). MC pulls X0 low on the sense side while signal B is high, and MI pulls XB0 low on the hold side while signal E is high. hrstart makes B as the NAND of XB1 to XB4 (a token in latches 1 to 4) and E as the NOR of B and the NAND of XB0, XB5, XB6 and XB7 (no token anywhere). An arriving token is therefore dropped while another token sits in latches 1 to 4, which removes extra tokens within one LO period, and an empty ring takes a token in the hold phase of latch 0. Equal and mid-rail states are broken by the latches' own equal-state devices and then corrected the same way. In regular division B falls one clock period before latch 0 opens and E stays low, so the ring's timing is that of the plain latch chain.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - wakiq_hr_logen (spice/wakiq_hr_logen.spice)
     - CLK4X_P CLK4X_N VB_LO LO_0 LO_45 LO_90 LO_135 LO_180 LO_225 LO_270 LO_315 VDDLO VSS
     - ckbuf, hrlatch0 and seven latch cells, hrstart, eight hrwin, four each of hrdrive10 and hrdrive7, four each of hrcpl10 and hrcpl7
   * - hrlatch0
     - D DB CK CKB B E X XB VDD VSS
     - latch cell with MC (18 um) and MI (9 um)
   * - hrstart
     - A1 A2 A3 A4 C1 C2 C3 C4 B E VDD VSS
     - two four-input NANDs and a NOR
   * - hrwin
     - A S Y VDD VSS
     - window NAND, clock on A, select on S
   * - hrdrive10, hrdrive7
     - A B Y VDD VSS
     - join NAND, predriver and driver (the four-phase lobuf times 10/16 and 7/16)
   * - hrcpl10, hrcpl7
     - A VB G VSS
     - coupling cap (202.5 and 141.75 um2) and rppd to VB_LO with the same time constant

`make netlists` writes build/netlist/wakiq_hr_logen.spice from the leaf netlists and the SPICE level for a later LVS run.

Benches
-------

Every bench runs the generator alone from 50-ohm clock sources, VB_LO from a source at 0.62 V, and each output into real switch devices equal to the variant's gate load (benches/hr_gates.inc): 20 um of CG and 40 um of CS switch on each odd phase, 14 um and 28 um on each even phase, with drains at 0.9 V and sources at 0.5 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
     - CPU per run
   * - hr_logen
     - LO 1.2 GHz, latches and coupled gates started at their running levels by .ic, 10 ns of settling and four LO periods read
     - rise and fall times (20 to 80%) of every phase at the gates, spacing_error_deg, odd_even_offset_deg, width_error_deg, lo_top_v, lo_bottom_v, power_mw (VDDLO)
     - about 0.5 min
   * - hr_logen_skew
     - as hr_logen with CLK4X at 45/55 duty
     - as hr_logen
     - about 0.5 min
   * - hr_divstart
     - six generators from an empty ring, two tokens half a ring apart, X = XB high, X = XB low, a token in every latch and mid-rail, 6 ns
     - divstart_ns (row hr_divider_start) and each state's time
     - about 2 min
   * - hr_divtoggle
     - 5.3 GHz clock from one token, eight LO periods, slow_hot only
     - toggle_ghz (row hr_divider_toggle)
     - about 0.3 min

The timing figures come from the windows at the switch gates. benches/lowindows.py gives windows8(time, columns, period), which finds each phase's opening at its crossing with the phase 90 degrees before it and its closing at its crossing with the phase 90 degrees after it, the two phases that drive the same quad's neighbouring pins, averaged on the circle over the periods read, and returns each phase's start and width in seconds. spacing_error_deg is the largest error of the 45-degree steps between the window centres, and odd_even_offset_deg is the mean delay of the odd centres less that of the even ones. hr_divstart reads the drivers ahead of the coupling caps and gives for each state the time of the third pulse from which every phase keeps the LO period to the end of the run, or the run length if the phases end out of order. hr_divtoggle prints 5.3 when every driver pulses once an LO period within 5% after the first period, each 45 degrees after the one before within 10%, and 0 otherwise.

Results
-------

Schematic, `signoff sim` on one corner at a time, commit 8f976a6.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - spacing_error_deg (at most 1)
     - 0.20
     - 1.50
     - 1.74
     - 0.10
   * - odd_even_offset_deg (at most 0.5)
     - -0.17
     - -1.22
     - -1.35
     - 0.05
   * - lo_top_v
     - 1.396
     - 1.371
     - 1.357
     - 1.432
   * - lo_bottom_v
     - 0.322
     - 0.331
     - 0.351
     - 0.310
   * - slowest rise and fall at the gates (ps)
     - 19.7 and 25.1
     - 29.3 and 37.3
     - 32.2 and 38.7
     - 16.0 and 20.0
   * - power_mw (VDDLO)
     - 17.01
     - 10.77
     - 10.65
     - 26.03
   * - divstart_ns (at most 5)
     - 3.32
     - 4.56
     - 4.56
     - 3.06
   * - toggle_ghz at 5.3 GHz (slow_hot only)
     -
     -
     - 5.3
     -

With CLK4X at 45/55 duty (hr_logen_skew, typical) the offset reads 4.17 degrees and the spacing error 4.21 degrees, so each percent of clock duty error costs about 0.87 degrees of offset, or 0.43 degrees of HR3 and HR5 phase. The handover in the middle of each pulse leaves no dip: through the middle 40% of every pulse the gate stays within 10 mV of its top at typical and within 36 mV at slow_cold, the largest of the four corners. The pulse tops are those of VB_LO at 0.62 V and move with it once the VB_LO loop sets the level in the top. The offset misses its budget at the slow corners (design notes, offset at the slow corners).

Every start state leaves the ring dividing within 5 ns at every corner. The slowest is the equal-low state at the slow corners, 4.56 ns to the third regular pulse of the last phase, which leaves 0.44 ns to the 5 ns limit.
