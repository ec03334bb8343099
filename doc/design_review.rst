Design review
=============

The plan was reviewed before any circuit was drawn, against the requirements and the plan alone. Concrete
cases were worked through it by hand and with short numerical checks, and the plan was then revised. No
requirement was eased. A second reading of the revised plan raised four more cases
(R1 to R4), which were checked against the first transistor-level build.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - Finite inverter gain damps the resonator, 1/Q = (4 + R2/Rin)/A. At A = 30 the Q is 7 to 10 and
       SQNR at -6 dBFS drops to 42 to 45 dB. Intrinsic gain near 20 at L = 0.13 um also caps A.
     - serious
     - Inverter current from IREF, longer channels, a fixed rppd RQ across R1 that cancels the nominal damping,
       A of at least 50 at tt and \|Q\| of at least 50 everywhere.
     - trim bench prints Q at every code and the gain at 40 MHz, at every corner
   * - F2
     - A self-biased inverter starves at slow_cold. The diode-connected inverter drops from 27 uA at tt to
       2.2 uA at ss, -40 C, 1.08 V, so gm falls 5 to 15 times.
     - serious
     - One stacked pair mirror-biased from IREF, the other setting the common mode; gain budget stated at
       slow_hot.
     - trim (gain at every corner), resonator_cm, startup and cm_loop at every corner
   * - F3
     - Mid-rail switches at slow_cold. A 10 um/0.13 um nMOS at VDD/2 is 5.9 kohm (620 ohm at tt). A
       transmission gate with low enough loss would be 150 um wide and its off-capacitance would collapse the
       trim span.
     - serious
     - Trim unit of two series capacitors with an nMOS switch between them and the middle nodes near ground;
       input and RT switches sized to 5% of their resistor at slow_cold.
     - trim at slow_cold (Q at code 15, trim_step), loop at slow_cold
   * - F4
     - In test mode RT = 10 R1 alone oscillates only for A above about 43, and a noiseless symmetric bench has
       no differential seed, so COUNT collapses and the search runs to an end code.
     - serious
     - RT sized against the net damping at the lowest-gain corner. TEST asserted with the loop running, after
       at least 32 clocks. The counter waits 64 clocks before counting.
     - testmode at every corner prints COUNT
   * - F5
     - The first power table implied Iu near 36 uA and R2 near 670 ohm, where A = 30 needs 126 mS per
       inverter and 4.7 mW for the resonator alone.
     - serious
     - Impedance level fixed at Iu = 5 uA, R2 = 4.8 kohm, Rin = 20 kohm, C1 = 1.66 pF; resonator 2.6 mW.
     - loop at tt prints power_mw
   * - F6
     - SQNR was quoted with 4 Dq as full scale, while the DAC full scale is 7 Iu, which is 3.5 Dq. Ideal SQNR
       at -6 dBFS is 54.1 dB, not 55.3 dB.
     - moderate
     - Full scale is 7 Iu everywhere. k between 0.6 and 0.7 is set with the model.
     - spectrum tests on synthetic tones; the model rows once the model is built
   * - F7
     - The trim window is narrow. With steps taken against the lower frequency and the MOS off-capacitance
       not following the capacitor corner, Cu/C0 must lie in 0.0333 to 0.0348, and the trimmed centre at
       slow_hot can sit 2% low.
     - moderate
     - Window and step definition stated. trim_low and trim_high stay unmet at the RC corners, with the span
       analysis, after three recorded attempts.
     - trim at every corner
   * - F8
     - Simulation cost. 150 s per simulated us assumes about 100 points a clock, 120 offset runs need
       bisections of 30 s or less, a fault on the loop bench adds about 54 core-minutes, and a rectangular
       window on 800 samples reads SNDR about 6 dB low.
     - moderate
     - Whole-IP speed measured and recorded. Offset by bisection. Faults aimed at short benches. Hann window on
       coherent records.
     - CI wall time and bench run times in the README; loop at tt
   * - R1
     - The trim units' floating middle nodes rise with the supply to about VDD/2 and only junction leakage
       discharges them, so an on switch at slow_cold has little overdrive and Q at code 15 drops to about 21.
       AC runs start from a DC solution with those nodes at ground and hide it.
     - serious
     - Each middle node is pulled towards the inverted trim bit by a diode-connected nMOS and pMOS. The nodes
       now reach 165 mV at tt and 321 mV at slow_cold 3 us after the ramp, so the case is relieved but not
       closed. Q at code 15 after a ramp is still to be run.
     - startup bench prints trim_mid_mv at every corner; open item trim_middle_nodes
   * - R2
     - The stacked inverter has no headroom at slow_cold. With the gates at VDD/2 = 0.54 V a mirror-biased
       stack needs millimetres of width for 15 mS per device, and its mirror leaves saturation.
     - serious
     - The nMOS and pMOS gates are coupled to X through separate cap_cmim capacitors and biased apart, the nMOS
       gate from X through 20 kohm with a common-mode shift current, the pMOS gate from the IREF mirror.
       Each input device keeps 0.21 to 0.23 V of drain-source voltage at slow_cold against 0.11 V of
       saturation voltage.
     - trim bench prints the gain at every corner (43 at slow_cold); resonator_cm and cm_loop at every corner
   * - R3
     - The buffer's lag is inside the loop but counted nowhere, and it grows about ten times at slow_cold, so
       the model could pass with the real loop near instability.
     - serious
     - The loop_delay bench measures the buffer lag at 40 MHz with the flash as load and the clock edge to DAC
       current, and its sum is held to the 0.6 ns budget at every corner. The first build misses it (0.64 ns
       at tt), and the model must use the sum when it is built.
     - loop_delay row at every corner; open items loop_delay and model
   * - R4
     - The offset bench printed one comparator. The outer comparators see two of their four gates near cut-off
       and have about 1.4 times the middle one's offset, so the row could pass while they exceed 10 mV.
     - moderate
     - flash_offset now measures the outermost comparator (k = 6) about its +240 mV threshold, through the real
       buffers and ladder, and prints the middle one beside it.
     - offset row with 30 fixed seeds at every corner
