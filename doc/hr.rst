Harmonic rejection measurements
===============================

The harmonic-rejecting variant wakiq_hr splits its transconductor into slices A, B and C of 5, 7 and 5 unit cells, and each slice commutates its current through its own switch quad into the shared loads. Slice B switches with the phases LO_0, LO_90, LO_180 and LO_270, and slices A and C with the same pattern 45 degrees earlier and later. The rejection of the third and fifth LO harmonics is estimated from the timing of the eight phases at the switch gates and from each slice's gain (benches/hr.py), and a transient of the whole circuit with three tones checks that estimate (benches/hr_system.py).

Effective LO
------------

The switching function of slice k at the I output is +1 while its IP switch is on, -1 while its IN switch is on and 0 otherwise (QP and QN for the Q output). A window of start t0 and width w in an LO period T has the Fourier coefficients

    c_n = exp(-j 2 pi n (t0 + w/2) / T) sin(pi n w / T) / (pi n)

and the switching function of slice k has c_n,k = c_n(IP window) - c_n(IN window), which vanishes for even n. An RF tone at n f_LO + f_IF, or at n f_LO - f_IF, reaches the output with the amplitude

    C_n = | sum over k of g_k conj(c_n,k) |

where g_k is the complex gain of slice k into that output. The conjugate matters only when the slices' gains differ in phase. A slice whose RF current and LO both arrive late by the same time converts as if neither were late, which the conjugate gives and the plain product does not. The rejection of harmonic n is

    HR_n = 20 log10(C_1 / C_n)

computed for the I and the Q output, and the lower of the two is reported.

With ideal 25% windows at the nominal phases and real weights w_B for slice B and w_o for each outer slice,

    C_n = (sqrt 2 / (pi n)) | w_B + 2 w_o cos(45 n deg) |

so HR_n = 20 log10(n (w_B + 2 w_o cos 45 deg) / | w_B + 2 w_o cos(45 n deg) |). The weights 1 : sqrt 2 : 1 null n = 3 and n = 5, because cos 135 deg = cos 225 deg = -1/sqrt 2. The fundamental then keeps 2 sqrt 2 / (2 + sqrt 2) = 0.83 of what the same total current gives through one quad (1.6 dB). Harmonics 7 and 9 see cos 315 deg = cos 405 deg = cos 45 deg, so they are rejected only as in a plain 25% mixer (16.9 and 19.1 dB).

Unit weights
------------

The weights come from unit counts, so the ratio is 7/5 = 1.4 instead of sqrt 2. The residue at n = 3 and at n = 5 is 7 - 5 sqrt 2 = -0.0711 against 7 + 5 sqrt 2 = 14.07 at the fundamental, which leaves

    HR3 = 20 log10(3 x 14.07 / 0.0711) = 55.5 dB
    HR5 = 20 log10(5 x 14.07 / 0.0711) = 59.9 dB

The fifth is 20 log10(5/3) = 4.4 dB better than the third, because the window's own coefficient falls as 1/n. The 35 dB row therefore leaves room for the errors below.

Sensitivities
-------------

For small errors with 1 : sqrt 2 : 1 weights the residues add as phasors, and each one alone gives:

.. list-table::
   :header-rows: 1

   * - Error
     - HR_n
     - HR3, HR5
   * - Slice B gain high by a fraction e
     - 20 log10(n (2 + e) / e)
     - 55.6 dB, 60.0 dB at e = 1%
   * - One outer slice late by d (radians of LO)
     - 20 log10(2 sqrt 2 / d)
     - 44.2 dB for both at d = 1 deg
   * - All odd phases late by d (both outer slices against slice B)
     - 20 log10(2 / d)
     - 41.2 dB for both at d = 1 deg
   * - One outer slice's gain turned by p (radians)
     - 20 log10(2 sqrt 2 n / p)
     - 53.7 dB, 58.2 dB at p = 1 deg

A delay moves harmonic n by n times the angle, which cancels the 1/n of the window, so timing errors hurt HR3 and HR5 alike. One degree is 2.3 ps at LO 1.2 GHz. Note that the odd phases feed both outer slices, so lo_135 and lo_315 late by d make slice A late at the I output and slice C late at the Q output. Windows of equal width cancel whatever that width is, and a common delay or a common gain phase of all three slices changes nothing.

Estimate from timing and gains
------------------------------

benches/hr.py reads a run folder of the LO bench. The windows are taken on one time axis with any origin, and the best edges are the handovers, where a phase's gate voltage overtakes the one before it, because a switch group's current follows the highest gate (Real-number model, section Equations). The gains are the complex ratios of the current that a slice delivers into the output, with that slice's IP (or QP) switch held on, in any unit common to all six. They are taken at one RF frequency, so a weight ratio that changes between f_LO and 5 f_LO is not seen here.

.. list-table::
   :header-rows: 1

   * - Input
     - Format
   * - hr_windows.dat
     - a header line with the columns phase_deg, start_s and width_s (others are ignored), then one row for each of the phases 0, 45, ..., 315, in any order
   * - run.log
     - lo_period_ps, and gain_S_O_re and gain_S_O_im for slice S in a, b, c and output O in i, q, printed as name = number

A missing phase, a phase printed twice or not a multiple of 45 degrees, an unreadable row, a width outside the LO period and a missing or non-finite printed value stop the measurement with a message. rejection(windows, gains, period) takes the same data as a dictionary of (start, width) in seconds keyed by phase in degrees, a dictionary of slices a, b and c each holding the complex gains i and q, and the period in seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - hr3_db, hr5_db
     - HR3 and HR5, lower of I and Q
   * - hr3_i_db, hr3_q_db, hr5_i_db, hr5_q_db
     - each output's own

Three-tone check
----------------

The whole circuit runs at LO 0.433 GHz with three tones of equal incident power at f_LO + 20 MHz (wanted), 3 f_LO + 30 MHz and 5 f_LO + 40 MHz, so all three lie in the input band and come out at 20, 30 and 40 MHz. benches/hr_system.py takes each tone's amplitude at its exact bin, over a window that must hold whole periods of 10 MHz and lie inside the data. The differential outputs are first averaged over one LO period, because the LO ripple falls between the IF bins and its leakage would swamp tones 50 dB under the wanted one. That average scales each IF tone by sin(pi f T) / (pi f T), which is divided out, and removes the LO and all its harmonics. The data must therefore begin at least one LO period before the window.

The rejection of a harmonic is the wanted amplitude over that tone's amplitude, at each output, and the lower of I and Q is reported. It differs from the estimate by the transconductor's own response at 3 and 5 f_LO against f_LO, by the IF loads' response at 30 and 40 MHz against 20 MHz, and by any effect of the pulse shapes beyond their windows, so the agreement figures are a record and not a limit.

.. list-table::
   :header-rows: 1

   * - Input
     - Format
   * - hr_system.dat
     - columns time, vi and vq (the differential I and Q outputs), as wrdata writes them
   * - run.log
     - window_start_s, window_stop_s, lo_period_ps, and either hr3_expected_db and hr5_expected_db or, when neither is printed, the windows and gains of the estimate in the same folder

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - rejection_db
     - lower of rejection3_db and rejection5_db (row hr_system)
   * - rejection3_db, rejection5_db
     - rejection of the 3 f_LO and 5 f_LO tones, lower of I and Q
   * - rejection3_i_db, rejection3_q_db, rejection5_i_db, rejection5_q_db
     - each output's own
   * - agreement3_db, agreement5_db
     - absolute difference between rejection3_db and HR3 at that LO, and between rejection5_db and HR5

Tests
-----

tests/test_hr.py checks the unit weights, exact weights and every row of the sensitivity table against their known answers, a gain lag that matches an LO delay, a wrong sign and swapped phases (both read as a plain mixer), and a sampled sum over uneven windows and gains. tests/test_hr_system.py uses synthetic outputs of known tone amplitudes with LO ripple, in both orders of I and Q and of the two tones. Both files check that missing and garbled inputs stop the measurement.
