Design review of the channel plan
=================================

The plan was reviewed before design by reviewers who had only the requirements and the
plan. Each finding below is a fault shown with a failing case. A second reading of the plan
added two cases (S1, S2), and a review of the first transistor-level channel added R8 to R13.
The fix is now part of the design, and the last column names the bench or run that covers it.
Figures from those runs are in the design notes.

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
   * - R8
     - ENC was 154.1 e at fast and 85 C. A per-device noise summary showed M1 at only 16%
       of the output noise power and about 45% from the CSA's cascode-gate line and the
       mirror chain that feeds it. The cascode gate was the one CSA bias gate without a
       filter, and its noise reached the input through the fold node and M1's Cgd.
     - Binding (enc)
     - The CSA's gate lines and their filters move to the bias block and the cascode gate
       gets a filter of its own. The gain stage's reference input takes vrefpz through a
       filter, the folding sinks run at L = 8 um, the holder's output stage runs in strong
       inversion, and the shaper's reference filter is quieter. Filters use MOS capacitors
       in accumulation.
     - ``noise`` at every corner; contributor tables before and after in the notes
       (``python3 -m galdre.noise_table``)
   * - R9
     - The gain had 0.6% of room at slow and 0.5% at fast, because C2 alone carries the
       MIM spread, and any parasitic that the layout adds across Cf, Cpz or C2, or onto
       pzin, moves it.
     - Binding (gain)
     - C2 is centred on the extracted netlist (0.758 to 0.750 pF), and the gain at every
       corner is recorded for the schematic and the extracted cell side by side.
     - ``channel`` with the extracted ``front_end``; table in the notes
   * - R10
     - Mf and the twenty Mpz units were matched only nominally, so a pole-zero error under
       mismatch could leave a tail or an undershoot.
     - Binding (undershoot)
     - ``leakage`` with 20 pA and eight mismatch samples at fast, schematic and extracted;
       the leakage bench now also prints the largest tail above the baseline.
     - ``signoff sim signoff/galdre.toml leakage --corner fast --samples 8``; figures in
       the notes
   * - R11
     - The stability bench opens the CSA loop at fb and the gain-stage loop at gfb. One well
       under the matched row would have moved Mf's body or shorted fb to the CSA output
       inside the drawn cell, and the extracted netlist would then tie the probe.
     - Binding (stability rows)
     - Mf's body is on the CSA output, like the Mpz bodies, so the matched row shares one
       well on csaout while fb stays its own net. fb and gfb are ports of ``front_end``,
       tied in ``channel``, and the stability bench instantiates the same cell and the same
       wire loads (``wire_loads`` in ``channel.sp``).
     - ``stability`` with the extracted ``front_end``
   * - R12
     - The schematic held about 0.14 mm2 of devices against the plan's 0.1 mm2, 0.11 mm2 of
       it cap_cmim in bias filters, the shaper reference and the holder's integrator.
     - Area
     - The filters use MOS capacitors at three times the density of cap_cmim, the holder's
       integrator falls from 20 pF to 6.5 pF, and the drawn cell's area is recorded.
     - ``signoff run signoff/front_end.toml`` (front_end.area_um2); device areas in the notes
   * - R13
     - At the crossings of the ranges the channel peaked at 2.408 us (ff, 85 C, wcs
       passives) and 1.591 us (ss, -40 C, bcs passives), a span wider than the window, and
       found no operating point at ss with bcs passives and 0 pA.
     - Binding (peaking_time at the crossings)
     - Split of the span (notes): the passives' corners give 1.470, rppd's temperature
       coefficient 1.020 and the transistors 1.010, against a window of 1.5. No resistor or
       capacitor of the kit narrows it, so the peaking-time miss at the ss crossing and the
       gain misses at both passive crossings stay on the pending list under ``crossings``
       with their figures.
       The operating point falls back to a 50 ms transient after Newton, gmin and source
       stepping, and the reference nodes are seeded.
     - ``make crossings`` (doc/crossings.md); ``signoff sim benches/crossings.toml channel``
       at the split corners (notes)
