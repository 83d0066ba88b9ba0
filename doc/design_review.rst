Design review of the channel plan
=================================

The plan was reviewed before design by reviewers who had only the requirements and the
plan. Each finding below is a fault shown with a failing case. A second reading of the plan
added two cases (S1, S2). The fix is now part of the design, and the last column names the
bench or run that covers it. Figures from those runs are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain is set by one MIM capacitor that moves by 10% at the kit's corners, so a
       typical gain of 49.5 mV/fC lands on 55.0 and 45.0 with no room for any other loss.
     - Binding (gain)
     - Every other gain factor is a ratio of like devices, the charge losses of the CSA
       and the gain stage stay under 0.5%, and C2 is the centring knob.
     - ``channel`` at every corner; k at slow and fast from ``signoff sim``
   * - R2
     - With tau = 0.99 us the RC part alone peaks 28 ns under the slow limit, and the
       chain adds 50 to 100 ns.
     - Binding (peaking_time)
     - tau = 0.96 us and a chain-delay budget of 60 +/- 20 ns.
     - ``channel`` at every corner; chain delay at tt in the notes
   * - R3
     - The gain-stage output follows vdd - Vsg(M1), so with a fixed shaper reference the
       output baseline moves by about 1 V, far beyond a +-10 nA holder.
     - Binding (baseline_shift, function, startup)
     - The shaper reference is a buffered rppd divider between vref_pz and vbl in the
       ratio of R2 and R1, so the holder only nulls offsets.
     - ``baseline`` (prints the holder current at 0 and 20 pA), ``leakage``, ``startup``
   * - R4
     - At ff and 85 C with 20 pA, the CSA output needs 337 mV above its input on 150 fF,
       more than the room under its load.
     - Binding (inl, gain at fast)
     - Cf = 220 fF, so 28 fC swings 127 mV.
     - ``linearity`` at fast with 20 pA (prints the room)
   * - R5
     - The injection return edge injects the opposite full charge at once, clipping the
       gain stage and the output from 12 fC up and shifting the baseline.
     - Test mode
     - The plate returns to vinj_hi through a current-starved path, so the opposite charge
       arrives over about 12 us per 10 fC as a small linear pulse.
     - ``function`` (three steps back to back, exactly two hits), ``testmode``
   * - R6
     - Start-up and a threshold search at three corners would each take hours of CPU.
     - CI time
     - Start-up uses a loose step ceiling after the ramp; a threshold sample is one pulse
       and one slow threshold ramp in one transient.
     - ``startup``, ``dispersion``; CPU times in the notes
   * - R7 / S1
     - Rd of 2.4 MOhm carries about 0.46 pF of poly capacitance, more than C2. As a
       distributed line it raises the gain and moves the peak early, and a one-instance
       netlist hides it.
     - Binding (gain, peaking_time)
     - C2 = 0.8 pF and Rd = 1.2 MOhm, and every resistor above about 300 kOhm is ten or
       more series rppd instances.
     - ``channel`` with Rd in 12 segments; one-instance comparison at tt in the notes
   * - S2
     - If the sequencer closes its count when the last strobe ends, a hit that comes after
       the slow-corner peak, the comparator delay and the synchroniser is lost (N = 1
       reads 0 near the S-curve midpoint).
     - Test mode (sequencer)
     - Counting stays open, and done stays low, until a fixed time after the last inj rise
       that covers the slow peak, the comparator and the synchroniser (5 us or more).
     - Not built yet; the rule is carried in the sequencer's pending entry
