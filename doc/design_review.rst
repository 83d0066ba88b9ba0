Design review of the channel plan
=================================

The plan was reviewed before design by reviewers who had only the requirements and the
plan. Each finding below is a fault shown with a failing case. A second reading of the plan
added two cases (S1, S2), and a review of the first transistor-level channel added R8 to R13.
R14 to R18 are faults in the plan for the channel model and the sequencer, found before it
was issued, and R19 to R28 come from one reader's review of the detailed plan for the
model's equations, the sequencer's timing and the benches' checks. R29 to R33 come from a
review of the signed-off channel, and R34 to R39 are faults in the plan for drawing every
block, the second peaking time and the peak-and-hold stage, found before it was issued.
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
   * - R14
     - The model's nonlinearity was to follow the channel's own transfer curve. The channel
       is AC-coupled, so that curve is its pulses, and a model built on them makes the
       agreement row read near zero whatever the blocks do. A circuit fault would then move
       both sides together.
     - Binding (model_agreement, fault_circuit_model)
     - The nonlinearity comes from the blocks' own DC curves: the CSA's open-loop curve from
       a DC sweep of the detector current, the gain stage's from a DC sweep of current into
       pzin, and the shaper's from a DC sweep of its input. No parameter is taken from the
       channel's pulses.
     - ``model`` at every corner (its parameters are printed beside error_pct)
   * - R15
     - The front end's parameters were to come from the schematic block benches while the
       channel that the model is compared with holds the extracted cell. The extraction
       moves the gain by a few percent, which alone can use up the 2% row.
     - Binding (model_agreement)
     - The front-end block decks of the ``model`` bench simulate the extracted
       ``front_end`` through the sign-off's netlist at the same corner.
     - ``model`` at every corner
   * - R16
     - An ``adc_bridge`` with a band between in_low and in_high passes X on every edge, and
       Icarus counts 0 to X and X to 1 as two rising edges (a 10 MHz clock gave 395 rising
       edges in 20 us instead of 197).
     - Binding (sequencer_bench, function)
     - Every bridge into ``d_cosim`` has in_low equal to in_high at half of vddd, and the
       sequencer bench compares the clock edges that the RTL saw with the analog time.
     - ``sequencer`` (clock-edge check), ``function`` at every corner
   * - R17
     - A self-check written with ``$error`` prints a line that voids a command bench's run,
       so a failure would show as a crash and a planted logic fault as no catch.
     - Binding (sequencer_bench, fault_logic)
     - Every check counts its misses into the ``failures`` figure, and the bench exits 0
       once its simulations ran.
     - ``sequencer``; the ``sequencer_extra_strobe`` fault
   * - R18
     - The count window ran from the last ``inj`` rise only. With 10 us strobes ``done``
       came while ``inj`` was still high and the plate was still returning (R5), so a
       tester changing vinj_lo on ``done`` would inject about 10 fC unstrobed, and a window
       closed at the strobe's end would pass with any strobe of 5 us or more.
     - Binding (sequencer_bench)
     - ``done`` rises at the later of 5 us after the last ``inj`` rise and 50 us after its
       fall. The bench sends directed hits at 4.9 us after a short strobe and after
       ``done``, and checks ``done`` against both edges.
     - ``sequencer`` (directed runs)
   * - R19
     - The CSA's open-loop curve was to come from the detector-current sweep alone. Mf and
       the twenty Mpz draw 21 times the detector current from csaout, so the slope falls
       from about 7260 at 20 to 400 pA to 14 above 50 nA, and above 115 nA at tt (30 nA at
       fast) V(in) collapses to several volts below ground. A unit-slope clamp fitted to
       all of it puts a0 anywhere from 14 to 7260, and the charge loss with 3 pF moves by up
       to 5%.
     - Binding (model_agreement)
     - a0 comes from the points within 0.1 V of the operating point, which the fine
       reset sweep holds, and every point whose input has left its operating point by more
       than 20 mV is dropped before the limits are fitted.
     - ``model`` at every corner; ``tests/test_model_fit.py``
   * - R20
     - A slip inside a block moves both sides of the agreement row, because the block
       benches extract the model from the faulty block (the shaper R2 fault moves the
       transistor gain at slow from 45.24 to 44.49 mV/fC and the shaper bench sees it
       too). Load slips of the channel on ``out`` (60 fF to 6 pF, +0.09%) and ``pzin``
       (20 fF to 2 pF, +0.37%) move nothing past 2%. The Mpz ratio is fixed at 20 in the
       model, so a missing unit (a tail of about 0.06%) is seen by no row.
     - Binding (fault_circuit_model)
     - Every block bench of the ``model`` bench is wired in its own deck, not from
       ``channel.sp``, and the planted fault is the channel's input wire load written as
       30 pF instead of 30 fF (peaks 8.5% low at tt). The Mpz ratio stays structural, as
       the technique makes it, and a missing unit is left to LVS of the drawn cell.
     - ``channel_input_load`` fault on ``model_agreement``
   * - R21
     - Short strobes pass as short ``inj`` pulses and lose charge, because the return
       starts when ``inj`` falls: 10 fC read 1.9% low with 1 us, 7.3% with 0.2 us and
       8.4% with a one-clock strobe.
     - Binding for the tester procedure
     - The sequencer keeps the strobe's length, and the tester procedure asks for 5 to
       10 us of strobe high time.
     - ``doc/tester_procedure.md``; ``testmode`` (20 us strobe)
   * - R22
     - With the production counts the 5 us term of the window can never be the later one,
       because ``inj`` falls at least one clock after it rises. The plate is back within
       1 mV of vinj_hi 39.4 us after ``inj`` falls at 28 fC at every corner, inside the
       50 us wait.
     - Minor
     - The term stays, since the window is defined as the later of the two, and the reset
       testbench checks it on a copy with a short return wait, where it sets ``done``.
     - ``sequencer`` (``rtl_failures``)
   * - R23
     - A start raised within about 2.4 clocks of the reset release is lost; a strobe rising
       within 150 ns after start is taken as high at start and skipped, so a tester that
       sends exactly strobe_count strobes waits for ever; a start during a run is dropped,
       not queued; with strobe_count = 1023 a channel that fires twice a strobe still
       reads 1023.
     - Minor (tester rules)
     - The tester procedure states the rules: start at least 3 clocks after the reset
       release and after ``done``, the first strobe at least 1 us after start, and a strobe
       count of at most 511.
     - ``doc/tester_procedure.md``; ``sequencer`` (directed runs with a strobe high at
       start and a start during a run)
   * - R24
     - A check that ``done`` comes no earlier than 50 us after the last fall passes when
       ``done`` never rises, and so do the checks that read the count at ``done``.
     - Binding (false pass)
     - A run whose ``done`` never rises is a miss, ``done`` must also come within the
       sequencer's latency of its close, and the count is read one clock after ``done``
       and again at the end of the run.
     - ``sequencer`` (directed runs)
   * - R25
     - The S-curve checks did not look at its width: with the noise off by 2 or absent,
       the count far below and far above, the monotonic check and an interpolated 50%
       point all still pass.
     - Binding (false pass)
     - The scan fits an erf (``galdre.scurve.fit``) and its sigma must lie within three of
       its standard errors of ENC times the gain (a factor of 2 until R29).
     - ``sequencer`` (threshold scan)
   * - R26
     - A line that starts with ``Error`` or ``error:`` on the bench's output voids its run,
       as a failed assertion or an echoed tool log would.
     - Minor
     - Misses are printed as ``miss:`` lines, tool logs stay in files of the run folder
       and are read by the script, and ``failures`` is printed once.
     - ``sequencer``
   * - R27
     - A 10 MHz clock from a pulse source in the channel's transient forces about 24 time
       points a period. With the extracted front end, ``function`` at tt took 911 CPU s
       against 92 s with no clock, and the whole of CI would come to 33 to 36 minutes.
     - Binding (CI time)
     - ``function`` takes its clock from a smooth source with edges of about 5 ns, which
       adds no breakpoints, under a step ceiling of a quarter period so that the bridge
       sees every edge. The sequencer bench keeps a pulse clock, where a clock is cheap.
     - ``function`` at every corner; CI time in the notes
   * - R28
     - Five transients in the ``model`` bench mean five operating points; where Newton
       fails, as it does at slow, five 50 ms fallbacks would take about 32 minutes.
     - Minor (CPU time)
     - Every block deck and the transistor deck of the ``model`` bench first runs an
       operating-point pass whose node voltages seed the later analyses as nodesets, and
       each DC sweep starts at the operating point and runs outwards.
     - ``model`` at slow
   * - R29
     - The S-curve read the noise at ``out`` 21% low (0.521 mV against 0.657 mV from the ENC
       at the same corner) and accepted any ratio from 0.5 to 2. Ten points of 16 strobes
       give the fitted sigma a standard error of about 16%, judging each point against its
       own noisy pulses biases it by about 4%, and the holder's drift over a long point
       widens the curve (1.67 times with fixed thresholds over points of 4 ms).
     - Minor (tester procedure)
     - Six points of 160 strobes with vth following the drift that a settling transient
       recorded, a binomially weighted fit, the standard error printed (4.98%) and the sigma
       judged within three of them. The largest value of the pulse top spreads within 1.6%
       of the noise at one instant, so the tester procedure takes k = 1.00 +- 0.02.
     - ``sequencer``; ``python3 -m galdre.scurve``; the design notes
   * - R30
     - Every line of the spectrum came out 0.93 keV wide, as the spectrum had no Fano term;
       CdTe's Fano factor alone gives about 1.5 keV FWHM at 661.7 keV.
     - Minor (datasheet)
     - Each event's pair count scatters with the Fano factor (a parameter, 0.14 by
       default), tested against 2.355 w (ENC^2 + F E/w)^0.5.
     - ``tests/test_spectrum.py``
   * - R31
     - The threshold dispersion stretch row read 0.1035 fC over 16 samples with the front end
       extracted, with no margin, and a sigma of 16 samples has a standard error of 18%.
     - Stretch
     - A per-device offset budget of the discriminator (1.66 mV, 0.033 fC) and of the holder,
       and the holder's first stage resized from it (2.74 to 1.35 mV); 64 samples with
       every leaf extracted give 0.0438 fC, 90% confidence interval 0.0383 to 0.0514 fC.
     - ``dispersion``; the design notes
   * - R32
     - ``.ci/run`` took 87 CPU minutes on the signed-off channel, and drawing five more
       leaves and two modes would take it past what a two-core machine runs in 120 minutes.
     - Binding (CI time)
     - A budget of 150 CPU minutes for the whole ``.ci/run``, measured as user and system
       time and recorded with each landing: 135.6 and 146.2 CPU minutes (29 min 8 s and
       30 min 58 s of wall time) in two clean-clone runs with every leaf drawn, and
       237.2 and 295.6 (53 min 26 s and 1 h 2 min 39 s) on a slower machine with the rows
       over temperature, which is on the pending list.
     - CI time in the design notes
   * - R33
     - Rd's current noise is 23% of the output noise power at fast and 85 C (42.8 e of
       89.2 e). Not a fault against any limit, but it bounds the 1 us mode.
     - Note
     - The contributor table is recorded again with every leaf extracted: Rd gives 42.9 e
       of 88.5 e (23.5%), and ENC stays under 100 e at every corner.
     - ``python3 -m galdre.noise_table`` on the noise run at fast; ``noise``; the design notes
   * - R34
     - Drawing a leaf renames its inner nets, so the seeds of ``nodeset.inc``, the stability
       bench's injections and the holder current read at two devices would miss, and ngspice
       only warns about a seed on a missing node.
     - Binding (false figures)
     - Every net that a bench names inside a leaf is a port of it, the holder's current is
       read in its leaf's own bench, and every post script and the model and sequencer
       benches fail on a seed of a missing node.
     - ``galdre.measure.check_names`` in every bench's post script
   * - R35
     - Exact halving misses the 1 us windows at slow: the extracted channel peaks about
       100 ns late (1.21 us against 1.2), and bypassing part of Rd halves the 1.7% of gain
       that its line capacitance adds.
     - Binding (1 us rows)
     - Centre the mode on the extracted cells and switch the shaper's capacitors, not its
       resistors.
     - Not built yet: the 1 us mode is on the pending list
   * - R36
     - The 1 us mode halves the holder's reach and steps the baseline by half the nulled
       offset at each toggle.
     - Binding (mode rows)
     - A second, identical holder output stage enabled by ``tsel``.
     - Not built yet: the 1 us mode is on the pending list
   * - R37
     - A signed ``ph_error`` of 1% of full scale passes a peak-and-hold stage blind to
       0.25 fC, and a reset to a fixed level loses the bottom of each pulse.
     - Binding (peak-and-hold rows)
     - Track while ``ph_rst`` is high, read the pedestal at the same delay, take the
       magnitude, and add ``ph_small``.
     - Not built yet: the peak-and-hold stage is on the pending list
   * - R38
     - The new leaves and rows would take CI to 230 to 300 CPU minutes at the front end's
       extraction cost.
     - Binding (CI time)
     - Few-finger MOS capacitors and few-segment filter resistors, the bias leaf drawn first
       and its cost measured, and the operating points that fell back to the 50 ms transient
       seeded: 135.6 and 146.2 CPU minutes in two clean-clone runs of ``.ci/run`` with every
       leaf drawn.
     - ``.ci/run`` under ``/usr/bin/time -v``; CI time in the design notes
   * - R39
     - At 1 us a hit near threshold lasts 50 to 100 ns, under one clock of the sequencer's
       synchroniser.
     - Binding (1 us S-curve)
     - Take ``hit`` on its edge, or stretch it in the discriminator.
     - Not built yet: the 1 us mode is on the pending list
   * - R40
     - ss with wcs passives at 85 C peaks at 2.402 us, ff with bcs at -40 C at 1.578 us.
     - Binding (peaking time)
     - None within the kit's passives; a bias rising with temperature would.
     - Pending rows ``peaking_time_slow_85c``, ``peaking_time_fast_m40c``
