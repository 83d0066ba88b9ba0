# Design notes

These notes keep the failures met while building the transistor-level channel and its drawn front end, each with its cause and fix, and the figures that the review items ask for. Every figure names the run that made it. "sim" is `signoff sim signoff/galdre.toml BENCH --corner C`. "Schematic run" is the whole `signoff run signoff/galdre.toml` with the front end still schematic (no layout key), and "extracted run" the same with `front_end` drawn, so that every bench simulates its extracted netlist. Figures from before the front end was drawn say "first cut".

## Channel as built

| Block | Design |
|---|---|
| front_end | The drawn cell that holds `csa` and `pz_gain`, with `fb` and `gfb` as its own ports so that the stability bench can open both loops |
| csa | Folded cascode, PMOS input 800u/0.5u in 80 fingers at 300 uA, seven 50 uA NMOS sinks at L = 8 um, one 600u/4u PMOS load at 50 uA. Its three gate lines come filtered from `bias`. Cf and Mf hang from `fb`, which the channel ties to the output, and Mf's well is on the output. |
| pz_gain | 20 Mf units (Mpz) and 20 Cf units (Cpz), Rd of 1.22 MOhm in 12 rppd segments with C2 of 0.750 pF, two-stage Miller OTA with a 40u/4u NMOS pair at 20 uA whose reference input takes the filtered `vreff`, vref_pz replica of four M1 fingers |
| shaper | Multiple-feedback biquad with Q = 0.5 (R2/R1 = 22/3), reference divider of the same rppd unit in 3:22, buffered and filtered by 10 MOhm and 60 pF |
| blh | Symmetric OTA (2 nA tail, 6:1 division) integrating on 6.5 pF, output pair and mirrors of 80 um and 200 um length in strong inversion, 10 nA into pzin |
| discriminator | NMOS pair in weak inversion with a 1.12 cross-coupled load for hysteresis, inverter level shifter to vddd |
| injection | 50 fF Cinj, 1.2 to 3.3 V level shifter, minimum transmission gate, 3 pF on the plate, 50 nA current-starved return |
| bias | PMOS mirrors from iref, PTAT cell with start-up, the replica that makes vgf, the CSA's gate diodes, and the 40 MOhm filters of the CSA gate lines and of `vreff` (10 MOhm) with MOS capacitors |

The channel draws 562 uA from vdd at tt, 1.86 mW with the reference current (run, tt). The pole-zero identity holds in the channel. With 20 pA of leakage the baseline holder's current into pzin moves by -0.38 nA, close to A times the leakage (sim baseline, tt).

## Failures and fixes

- **Injection charge read 3% low.** The transfer through a 50 fF capacitor from a low-impedance source lasts well under a nanosecond, and integrating that spike on the simulator's time points lost part of it. A 1 MOhm source resistance at the CSA side of the block bench stretches it to 50 ns. The charge then reads within 0.1% of Cinj times the step at every corner.
- **False pulse on each return edge.** The first transmission gate (2u and 4u wide) dumped its channel charge onto the floating plate at turn-off, which gave a 90 mV pulse at `out` (about 1.8 fC) after every strobe and as much as the signal after a 1 fC strobe. A minimum-size gate cut it to 6 mV. The plate capacitor below then divides it further.
- **ENC of 468 e from the injection return path.** The current-starved device holds the 60 fF plate with a conductance of about I/Ut, and nearly all of its thermal noise current passed through Cinj into the CSA input (about 2q times 2 nA). 3 pF from the plate to ground divides that noise by 60. The return current was raised to 50 nA to keep the return near 12 us for 10 fC, and the CSA still sees about 0.8 nA.
- **ENC rose when the CSA bias filters were shrunk.** Cutting the mirror-gate filter capacitors from 30 pF to 2 pF to save area let the thermal noise of the 44 MOhm filter resistors themselves into the shaper band (about 5 nV/rtHz at the input at 100 kHz). The 2 x 15 pF capacitors are back on both gates.
- **Degenerated folding sink was noisier.** Putting 10 kOhm under each sink (with matching degeneration in the mirror) raised the input noise at 100 kHz from 5.9 to 10.1 nV/rtHz instead of lowering it. The cause was not found, and the change was reverted.
- **ENC of 156 e at 85 C after those fixes.** A split of the input-referred spectrum showed series white noise as the largest term. M1 went from 200 to 300 uA and the gain-stage OTA tail from 10 to 20 uA with a 40u/4u pair. Power at tt is still under the limit.
- **Reset bias with a fixed shift.** vgf was first made from ten Mf units at 100 nA and a fixed I R shift. Mf then idled at 1.7 fA at slow and 25 pA at fast, because the shift needed follows the subthreshold slope and so absolute temperature. At slow the input had about 1e13 Ohm to its DC level. A PTAT current (weak-inversion 4:1 cell, 50 kOhm rppd, with start-up) now drives the 802 kOhm shift, and Mf idles at 2.0 pA (tt), 3.9 pA (slow) and 1.4 pA (fast) (bias block bench).
- **Start-up device stayed on.** The first start-up pull-up (two 0.3u/10u PMOS with the full supply on the gate) passed about 0.5 uA, which the turn-off device could not overcome. The kick device injected 2 uA and tripled the PTAT current. An eight-device pull-up and a turn-off device the size of a cell unit fixed it. The kick current is now below 1e-18 A.
- **DC operating point failed at slow and for some mismatch samples.** ngspice fell back to its 10 us transient operating point, which left the CSA input near 1.0 V and the nodes behind the millisecond filters (CSA mirror gates, shaper reference, injection plate) uncharged. The channel has picoampere nodes and hundreds of rppd and rhigh instances with internal nodes, and whether Newton converged changed from sample to sample with the solver, reltol, abstol and the shunt. The attempts were, in order: `rshunt=1e15`, which fixed the nominal slow corner but not the mismatch samples; `.nodeset` on the CSA input and the filter nodes; KLU; a looser reltol of 1e-3 with abstol 1e-13; a 1 GOhm helper at the CSA input removed before a second solution; and two operating points in a row, which also renumbered the plots that the noise and stability decks read. None converged everywhere. The benches now keep KLU, the default reltol, abstol 1e-13, `rshunt=1e15` (2 fA at the CSA input) and the node seeds, and set `optran 1 1 1 10u 20m 0`, so that a failed Newton solution falls back to a 20 ms transient with all sources on. The start-up bench shows that 20 ms settles the channel from power-up. At slow the channel bench gave 45.294 mV/fC and 2.3406 us from such an operating point against 45.299 mV/fC and 2.3403 us from a converged DC solution, with the baseline 0.9 mV higher (sim channel, slow). Every post script reads the ngspice log and fails a run that used the short default fallback.
- **Dispersion bench gave a dead sample.** The first bench ramped vbl to move the baseline through the threshold. The shaper reference sits behind a 0.6 ms filter, so the output could not follow, and the second operating point of the deck failed and left one sample at 0.05 V. The bench now ramps vth through the held baseline in the same transient as the gain pulse, with one operating point.
- **Bench mechanics.** ngspice does not expand `{param}` inside `alter` vectors, and every new analysis solves a new operating point. The test-mode bench is therefore one transient, with a bench switch that disconnects the detector between the detector pulse and the strobe. Measurement vectors vanish with the next analysis, so each loop margin is turned into a shell variable at once. `cph` can start a branch higher, so margins are wrapped to one turn. ngspice can write a breakpoint time twice, so the measurements keep the later sample of a repeated time.

Failures met while closing the corners and drawing the front end:

- **ENC of 154.1 e at fast, mostly bias noise.** The per-device noise summary of the first cut (sim noise, fast, tables under R8) put M1 at 16% of the output noise power and the CSA's cascode-gate line with the mirror chain behind it at about 45%. The cascode gate was the only CSA gate without a filter. Its noise moved the fold node, which reaches the input through M1's gate-drain capacitance. The CSA's three gate lines now come from diodes in `bias` through 40 MOhm filters, and the rest of the repair is under R8.
- **Sinks at L = 16 um starved the cascode bias.** Lengthening the folding sinks further cut their noise, but the operating-point table of sim channel at tt showed nbias at 1.52 V and the cascode gate at 2.68 V, because the cascode diode copied the sink's Vgs. At slow that leaves the PMOS that feeds the cascode diodes near triode. The sinks went back to L = 8 um, and the cascode diode stays at L = 4 um so that the fold node sits about 0.4 V above the sinks' Vdsat (1.107 V against 0.463 V at slow, operating-point table of sim channel at slow).
- **Holder loop three times slower after lengthening its output stage.** The long output pair has a third of the transconductance, so the loop's unity gain fell from 44 Hz to 14.3 Hz (sim stability, tt). The integrator went from 20 pF to 6.5 pF, which gives 43.5 Hz.
- **One dispersion sample held its baseline at 0.838 V.** Its DC solution had failed, and the 20 ms transient fallback left the holder slewing: it drives its integrator with a sixth of a 2 nA tail, 51 mV/ms on 6.5 pF, and the strong-inversion output pair needs about 0.4 V of swing. The fallback transient is now 50 ms, the start-up limit. With the faster filters below, all 16 samples found a DC solution and hold their baselines within 5 mV of vbl (sim dispersion, tt).
- **Start-up of 19 ms at tt and over 20 ms at slow.** The saved waveforms of sim startup at slow showed the output clipped for 3.5 ms while vreff charged through its first 40 MOhm filter (about 1.7 ms at slow with rhigh at wcs and cold), and the holder wound up meanwhile and undershot by 85 mV. At a fixed noise the filter's resistor noise scales as the square root of R over the time constant, so vreff now uses 10 MOhm with 60 pF, which keeps the noise and settles in 0.6 ms. The shaper's reference filter went the same way, to 10 MOhm and 60 pF. Start-up is now 11.3 ms at slow (sim startup, slow). The bench stops at 30 ms, because 50 ms took 18 CPU minutes at slow; a channel that has not settled by then gives no figure.
- **DC operating points after the changes.** More runs lost their Newton solution. The attempts, each on decks that had failed, were: the sparse solver instead of KLU (converged some decks and not others); rshunt of 1e13 and 1e14 (converged some, and 1e13 would put 0.22 pA on the CSA input); a fallback that skips gmin and source stepping (`optran 1 0 0`) or all three steps (`optran 0 0 0`), at 10 us and 200 us steps and with supply ramps. All of those failed on some deck at the transient's first point, which is itself a cold DC solution ("timestep too small, trouble with node iref"). The benches are back on KLU with Newton, gmin stepping, source stepping and then the transient (`optran 1 1 1 10u 50m 0`), which converged every deck that had failed. After failed source stepping that transient can end about 0.7 mV from the settled baseline at slow, which no row is sensitive to.
- **Cf coupled to csaout in the first layout.** At a unit pitch of 13.6 um, Cf's bottom plate (`in`) coupled 12.7 fF to csaout and the extracted front-end gain was 22.53 mV/fC against 23.18 on the schematic. A pitch of 14.6 um leaves 4.3 fF.
- **Dummies with their gate on vgf failed LVS.** signoff drops a dummy MOS only when its gate, source and drain share one net, so the dummies of the Mf and Mpz row have all three on csaout.
- **Extracted transients converge slowly at fast.** The extracted netlist lists every finger as its own device and keeps the poly body of each Rd segment as a floating net. At fast the front-end bench needed 11 Newton iterations a time point against 2 on the schematic, and 7 with the floating nets removed, with the same gain within 0.01%. The cause of the rest was not found, and the runs are only slower.
- **The extracted runs were slow, and the last landing's CI timed out.** Every finger of the drawn cell is its own device in the extracted netlist, which costs about three times the schematic's CPU a time point. The step ceilings of the benches were raised where the figures did not move (CI time, below).
- **Operating points after C2 was resized.** One mismatch sample of `testmode` at slow that had converged by the transient fallback failed Newton, gmin and source stepping and the transient's first point ("trouble with node iref"). Seeds on iref and the PMOS diode that it feeds, at 0.85 V and vdd - 1.0 V, converged it at the first Newton solution but lost every operating point of `linearity` at slow (ten fallbacks, 16 CPU minutes for one run); seeds near the slow levels, 0.95 V and vdd - 1.1 V, converged both (copies of both runs, operating point only). The same seeds lost every operating point of `stability` at tt on the schematic, so that deck keeps the older seeds. Four runs of the extracted run still needed the transient fallback, all at slow: channel and leakage with 0 pA, baseline, and one testmode sample; the sign-off's notes name those benches. The baseline shift at slow reads 0.059% after it, against 0.002% at tt, which is the fallback's residue of under 1 mV noted above.
- **Block testbenches lost their figures under KLU.** With the channel's solver options (KLU, abstol 1e-13, rshunt) in the block configurations, ngspice refused `.noise` ("not (yet) supported with 'option KLU'") in csa_noise_tb and shaper_tb, and discriminator_tb stopped at its first edge ("timestep too small", trouble with its drive source) at every corner (make crossings). The block configurations are back on the default solver with gear and reltol 1e-4; the CSA noise bench's solver comment says why.
- **Threshold dispersion larger with the drawn cell.** The stretch row read 0.1035 fC with the extracted front end against 0.065 fC on the schematic, with the same 16 samples' seed (extracted run, and sim dispersion, tt, `--schematic`), and 0.0735 against 0.0486 with `--seed 2`. The seed does not give the holder and the discriminator the same draws in the two runs, because the extracted front end, which comes first in the netlist, holds more devices. With the discriminator drawn as well the row read 0.078 fC (sim dispersion, tt). Per sample, the held baseline sat within 0.2 mV of the holder's first-stage threshold draws times their gains, and its spread (3.7 mV) was most of the trip's (3.7 mV, of which the discriminator 1.7 mV). The largest parts came from the holder's one-unit mirror outputs (2u/10u, 2.6 mV together) and its PMOS mirror (1.3 mV). No sample's output stage saturated: the samples asked for -4.9 to +6.6 nA of its 10.8 nA. The first stage was resized for 1.35 mV of offset, with the share of each device beside it in the netlist, and the row reads 0.047 fC with the same draws (sim dispersion, tt).
- **CSA testbenches set vgf from a table of supplies.** At ff, 85 C and 3.0 V the table picked the cold value, the reset transistor conducted microamperes, and csa_noise_tb read 651 e (make crossings). The CSA testbenches now take vgf from the bias block, fed with the CSA input level. csa_ac_tb also printed phase margins of 446 degrees, because its formula did not wrap the phase, which it now does.
- **Bench mechanics.** Two `signoff sim` runs of one bench at two corners at once share a run folder, and the second empties the first.

Failures met inside the blocks:

- CSA. The 25:1 and 10:1 mirrors multiplied the diode noise up to 165 e, so both mirror gates are RC-filtered. The first 180u/3u load left 0.30 V of room at fast, so it was widened to 600u/4u. An open-loop copy for the loop gain sat 24 mV off because `alter` keeps six digits, so a servo now holds it.
- Shaper. The first amplifier (1.5 MHz) gave a 1.08 V peak at 2.46 us, so its bandwidth was raised to about 10 MHz. Buffer and divider noise reached the output with a gain of 8.3 (305 uV), so the reference is filtered after the buffer (20 MOhm, 30 pF). Raising the bandwidth cut the margins to 42 and 35 deg, so the nulling resistors and buffer compensation were raised.
- Discriminator. Long loads made the latch slow (218 to 243 ns), so smaller loads fixed the delay. A 4 uA tail collapsed the hysteresis and raised the input capacitance to 111 fF, so the tail is back at 2 uA with a cross-to-diode ratio of 1.12.

## Review items of the plan, on the first cut

**R1, gain against the MIM spread.** Before centring, one `signoff sim` each of `channel` gave 48.16 mV/fC at tt, 43.99 at slow and 53.08 at fast, so with C2 moving by +10% at wcs and -10% at bcs the other factors are k_slow = 1.005 and k_fast = 0.992. The typical gain that leaves equal room at both ends is sqrt(45 x 55 / (0.9134 x 1.1032)) = 49.6 mV/fC, so C2 was taken from 0.801 to 0.758 pF. Rd was lengthened in step to keep the CR time constant, because a shorter CR time constant also lowers the peak. The run now gives 49.59 at tt, 45.29 at slow and 54.72 at fast, 0.7% and 0.5% inside the limits. That is the whole room the MIM spread leaves, so the next step, if a corner moves, is the one the review names: part of C2 in a device with a smaller corner spread.

**R2, peaking time and chain delay.** Peaking time is 1.975 us at tt, 2.341 us at slow and 1.641 us at fast (run). With Rd C2 = 0.924 us and the shaper's 0.96 us, the RC part alone peaks at 1.896 us after a charge impulse, so the chain delay at tt is 1.975 - 1.896 - 0.005 us (half the 10 ns input pulse), about 75 ns. That is inside the 60 +/- 20 ns budget, above its middle. The line capacitance of Rd lowers the effective CR time constant a little, so part of that figure may be the RC part rather than delay. The rows keep 59 ns of room at slow and 41 ns at fast.

**R3, holder range.** The holder current into pzin is -0.38 nA at 0 pA and -0.76 nA at 20 pA (sim baseline, tt), and -0.29 and -0.65 nA at slow (sim baseline, slow). The step between them is A times the leakage, and the range of +-10 nA leaves more than ten times the offset it nulls. The baseline shift is under 0.008% at every corner (run).

**R4, CSA headroom.** With 20 pA at fast, 28 fC swings the CSA output 137 mV, and the output stays 314 mV below vdd (run, linearity at fast). The load needs 0.17 V (CSA block bench at fast), so about 0.14 V of room is left above the top at 28 fC. INL at fast is 0.021%.

**R5, return edge.** `function` fires 10, 1 and 10 fC back to back and counts exactly two hits at every corner (run). Each return edge gives a negative excursion of about -165 mV for 12 us per 10 fC and a turn-off pulse under 0.12 fC (sim function, tt).

**R6, CPU time.** On the first cut, each bench's CPU time at tt, from one `signoff sim` each with no mismatch samples, is below. At slow and for some mismatch samples the 20 ms transient operating point adds about a minute to a run. The whole `signoff run` took 10 min 8 s on 8 cores (57 min of CPU). `.ci/run` on a clean clone with an empty HOME, with its package installs, the tests and the whole sign-off, took 10 min 2 s on 8 cores (53 min of CPU), inside the 30 minutes that CI aims at.

| Bench | CPU at tt (s) | Runs in the whole sign-off |
|---|---|---|
| function | 32 | 3 |
| channel (0 and 20 pA) | 26 | 6 |
| linearity | 79 | 3 |
| noise | 15 | 3 |
| leakage (0 and 20 pA) | 15 | 6 |
| baseline | 16 | 3 |
| testmode (one sample) | 17 | 24 |
| power | 7 | 1 |
| dispersion (one sample) | 32 | 16 |
| stability | 33 | 3 |
| startup | 151 | 3 |

**R7, capacitance of Rd.** With Rd in 12 rppd segments the channel gave 48.16 mV/fC and 2.003 us at tt, and with one rppd instance of the same length 47.36 mV/fC and 2.032 us (sim channel, tt, before the R1 centring). The line capacitance raises the gain by 1.7% and moves the peak 29 ns earlier, which the one-instance netlist hides.

## Review of the first cut

Each item below names the run that covers it. "Extracted run" figures are from the whole `signoff run signoff/galdre.toml` with the drawn front end and C2 at 0.750 pF.

**R8, ENC set by bias noise.** The noise bench at fast and 85 C with ngspice's per-device summary (`python3 -m galdre.noise_table RUN_FOLDER`) gave, on the first cut's netlists (sim noise, fast, first cut):

| Device | ENC (e rms) | Share of noise power |
|---|---|---|
| xcsa.xm1 | 61.6 | 16.1% |
| xcsa.xmp3 | 49.6 | 10.4% |
| xcsa.xmpd | 49.3 | 10.3% |
| xcsa.xmbl | 38.0 | 6.1% |
| xbias.xmnpd | 29.5 | 3.7% |
| xbias.xmnref | 28.8 | 3.5% |
| xcsa.xmcc | 28.1 | 3.3% |
| xcsa.xmcs | 26.9 | 3.1% |
| xcsa.xmb | 26.7 | 3.0% |
| xbias.xmpcsa | 25.6 | 2.8% |
| whole channel | 153.8 | 100% |

M1 carried 16% of the output noise power. The CSA's cascode-gate line (xmp3, xmpd, xmbl, xmb, xmcc, xmcs inside the CSA, and xmnref, xmnpd, xmpcsa in the bias block) carried about 45%: the cascode gate was the only CSA gate without a filter, and its noise moved the fold node, which reaches the input through M1's gate-drain capacitance. The repairs, each in proportion to its share:

- The CSA's three gate lines (nbias, pbias, vcas) now come from diodes in `bias` through 40 MOhm rhigh filters with 2 x 15 pF PMOS capacitors in accumulation each, so the cascode gate has its own filter.
- The gain stage's reference input takes `vreff`, vrefpz through 10 MOhm and 60 pF, so the replica's and the gain stage's bias noise no longer enter at the pair.
- The folding sinks run at L = 8 um, which lowers their gm at 50 uA each.
- The holder's output pair and mirrors run in strong inversion (0.5u/80u and 0.5u/200u), which cuts their current noise into `pzin` at the same output current and leaves the tail as it was (the holder's share of the output noise power fell from about 9% to 2.7%, extracted run); the integrator went from 20 pF to 6.5 pF to keep the loop's unity gain (43.5 Hz at tt, sim stability, tt) and the start-up time.
- The shaper's reference filter went from 20 MOhm and 30 pF to 10 MOhm and 60 pF, which keeps its noise and settles faster.

After them, at fast and 85 C, on the schematic (sim noise, fast, `--schematic`, run folder build/runs/noise_fast_schematic, with C2 still at 0.758 pF):

| Device | ENC (e rms) | Share of noise power |
|---|---|---|
| xfe.xcsa.xm1 | 61.7 | 40.1% |
| xfe.xcsa.xml | 21.1 | 4.7% |
| rshot | 16.4 | 2.8% |
| xfe.xpz.xmin1 | 16.3 | 2.8% |
| xfe.xcsa.xmf | 16.3 | 2.8% |
| xfe.xpz.xmin2 | 15.7 | 2.6% |
| xfe.xpz.xrd1 | 12.4 | 1.6% |
| xfe.xpz.xrd2 | 12.4 | 1.6% |
| xfe.xpz.xrd3 | 12.4 | 1.6% |
| xfe.xpz.xrd4 | 12.4 | 1.6% |
| whole channel | 97.4 | 100% |

where each of the twelve Rd segments is its own row (together 42.9 e), and with the extracted front end (extracted run, noise at fast), where the fingers and segments of each device are summed under its schematic name:

| Device | ENC (e rms) | Share of noise power |
|---|---|---|
| xfe.xcsa.xm1 | 51.0 | 32.6% |
| xfe.xpz.xrd1-12 | 42.8 | 23.0% |
| xfe.xcsa.xms1-7 | 23.2 | 6.8% |
| xfe.xcsa.xml | 17.3 | 3.8% |
| xfe.xpz.xmin1 | 16.7 | 3.5% |
| xfe.xcsa.xmf | 16.4 | 3.4% |
| rshot | 16.4 | 3.4% |
| xfe.xpz.xmin2 | 16.0 | 3.2% |
| xinj.xmst | 10.9 | 1.5% |
| xfe.xpz.xmld2 | 10.5 | 1.4% |
| whole channel | 89.2 | 100% |

ENC is 91.0 e at tt, 93.7 e at slow and 89.4 e at fast (extracted run), so the stretch row of 100 e is met too, by 6.3 e at the worst corner. The extracted figure is 8% below the schematic's (89.4 against 97.6 e at fast), and the tables show why: M1 gives 61.7 e on the schematic and 51.0 e extracted. The schematic writes M1 as one device of 800u in 80 fingers (ng = 80), and the extracted netlist as 80 devices of 10u. In a one-transistor deck at ff and 85 C with the same bias, the kit's model gives 3.34e-11 A/rtHz of drain noise at 1 MHz for the 80-finger device and 2.43e-11 A/rtHz for 80 single fingers, while at 1 kHz the two agree within 0.1%. W = 800u with one finger gives 1.88e-10 and with two fingers 9.67e-11, so the excess is in the white part that falls with the finger count, which is the gate resistance's; why ng = 80 keeps 1.9 times the power of 80 separate fingers was not traced inside the model. Power at tt is 1.86 mW (extracted run).

**ENC on the first cut.** The first cut gave 148.4 e at tt, 145.7 e at slow and 154.1 e at fast (schematic run of the first cut). At fast the split of the input-referred spectrum is series white 121 e, 1/f 70 e, parallel 26 e, the gain-stage region 55 e and the shaper 27 e (sim of the noise bench at fast, spectra at the CSA, gain-stage and channel outputs). The series white term scales as C_tot/sqrt(gm1 tau), and the fast corner's RC time constant is 19% shorter. Attempts:

1. Injection return path. A 3 pF plate capacitor took the ENC at tt from 468 to 200 e (see above).
2. CSA bias filters. The 2 x 15 pF capacitors on both mirror gates took it from 200 to 156 e at tt.
3. More input current. M1 went from 200 to 300 uA and the gain-stage tail from 10 to 20 uA, which gave 149 e at tt and 154 e at fast.
4. Degenerated folding sink. Noise rose, so it was reverted.
5. Folding sink at L = 8 um instead of 4 um. 165 e at fast, so it was reverted.
6. CSA load from 50 to 35 uA and half a sink more, so M1 ran at 340 uA. This gave 152.6 e at fast, 147.1 e at tt and 1.945 mW at tt. It was not kept, because it still misses at fast and leaves under 3% of the power limit.

7. The R8 repair above: 97.6 e at fast on the schematic, and 93.7 e at the worst corner extracted.

The split of the spectrum pointed at the input transistor's series noise, which more current could not buy within 2 mW. The per-device summary of R8 then showed that most of that "series" noise came from the bias lines, which attempt 7 (R8) filtered.

**R9, gain window.** Gain in mV/fC at 0 and 20 pA, the worse of the two, C2 first at 0.758 pF and then at 0.750 pF:

| C2 | Netlist | tt | slow | fast | Room at slow | Room at fast | Run |
|---|---|---|---|---|---|---|---|
| 0.758 pF | schematic | 49.37 | 45.154 | 54.561 | 0.34% | 0.80% | schematic run |
| 0.758 pF | extracted | 49.37 | 45.084 | 54.527 | 0.19% | 0.87% | extracted run before centring |
| 0.750 pF | schematic | 49.55 | 45.304 | 54.769 | 0.68% | 0.42% | schematic sim of every bench (run folder build/runs/schematic_final) |
| 0.750 pF | extracted | 49.54 | 45.243 | 54.718 | 0.54% | 0.51% | extracted run |

The drawn cell moved the gain by -0.16% at slow and -0.06% at fast; which of its wires carries most of that was not split. C2 was then centred on the extracted figures: a 1% smaller C2 raised the gain by only 0.33% (two copies of sim channel, tt, on the schematic netlists with C2 sides of 22.42 and 22.30 um), because the shorter Rd C2 time constant lowers the shaped peak, so the side went from 22.42 to 22.30 um (0.758 to 0.750 pF, in `pz_gain.sp` and in the layout script). The extracted room is now 0.51% (at fast) at the closer end, more than the schematic's closer end at either size of C2 (0.34% and 0.42%). A first schematic run of `channel` at 0.750 pF, before the reference nodes were seeded, read 45.189 mV/fC at slow with 20 pA from a DC solution that gmin stepping found, with the baseline 1.6 mV high, against 45.318 at 0 pA (run folder build/runs/channel_schematic). The run above, whose two slow operating points both came from the transient fallback, reads 45.308 and 45.304. Why the two solutions at 20 pA differ was not traced; the extracted runs read 45.249 and 45.243. At the crossings of the ranges the MIM spread alone (1.1/0.9 = 1.222) equals the window (55/45), so no size of C2 holds every crossing (R13).

**R10, pole-zero matching under mismatch.** `leakage` at fast with 20 pA and eight mismatch samples, by `signoff sim signoff/galdre.toml leakage --corner fast --samples 8 --at ileak=2e-11` (run folders build/runs/leakage_mc_extracted and, with `--schematic`, build/runs/leakage_mc_schematic):

| Netlist | Worst undershoot | Largest tail 8 us after the peak | Nominal tail |
|---|---|---|---|
| extracted | 0.124% | 0.482% | 0.184% |
| schematic | 0.128% | 0.353% | 0.177% |

Both are percent of the 28 fC peak, against the 1% undershoot limit. The nominal tail is the shaper's own decay 8 us after the peak (about 0.2% for two real poles at the fast corner's time constant), so the pole-zero error of the worst sample is about 0.3% of the peak as a tail or 0.12% as an undershoot. With the extracted cell one sample of eight undershoots and the other seven leave a tail; on the schematic five samples dip below the baseline, by 0.128% at most.

**R11, loops open-able after extraction.** Mf's body sits on the CSA output in `csa.sp`, like the Mpz bodies, so the matched row shares one NWell on csaout and `fb` stays its own net; LVS of `front_end` matches with `fb` and `gfb` as separate ports (signoff run signoff/front_end.toml). The stability bench instantiates the extracted `front_end` with `fb` and `gfb` broken by the probes, and `wire_loads` without the nets inside the cell. With the extracted cell the CSA loop gain at 1 kHz is 29.7 dB at tt (30.6 at slow, 28.6 at fast) and its unity-gain frequency 29 MHz with the detector (extracted run, stability), against 33.2 dB and 28.8 MHz on the schematic at tt (sim stability, tt, `--schematic`, run folder build/runs/stability_schematic). That LVS matches `fb` and `csaout` as two nets shows that the probe is not shorted inside the cell. The extracted loop gain at 1 kHz is about 3.5 dB lower than the schematic's, which was not traced; the CSA's phase margins stay above 82 degrees (extracted run).

**R12, area.** Device areas by block, summed from the netlists (W L of every MOS, resistor and capacitor):

| Block | cap_cmim (um2) | rppd and rhigh (um2) | MOS capacitors (um2) | Other MOS (um2) | Sum (um2) |
|---|---|---|---|---|---|
| csa | 146 | 0 | 0 | 3945 | 4091 |
| pz_gain | 3691 | 1187 | 0 | 588 | 5466 |
| bias | 0 | 25203 | 34000 | 1544 | 60747 |
| shaper | 32290 | 5724 | 13600 | 984 | 52598 |
| blh | 4330 | 0 | 0 | 1350 | 5680 |
| discriminator | 0 | 0 | 0 | 217 | 217 |
| injection | 2031 | 0 | 0 | 117 | 2148 |
| channel | 42488 | 32114 | 47600 | 8745 | 130947 |

The channel holds 0.131 mm2 of devices, against about 0.143 mm2 in the first cut: the filters use MOS capacitors in accumulation at three times the density of cap_cmim, and the holder's integrator went from 20 pF to 6.5 pF. The drawn front end is 201.5 x 143.4 um, 28899 um2 (front_end.area_um2, signoff run signoff/front_end.toml), with 1526 fF of wiring capacitance. The CSA's bias filters moved to `bias` as a floorplan choice: they carry no signal, they are the largest devices of the CSA, and in `bias` they sit beside the diodes that feed them, so the drawn cell keeps only the signal path and its matched arrays. The bias filters' share of the output noise power is now 4.2% (extracted run, noise at fast); shrinking the mirror-gate filters from 30 to 2 pF once raised ENC (failure list), so they keep their size, and the plan's 0.1 mm2 is not reached.

**R13, crossings.** `make crossings` runs each block bench, `startup`, `channel` and `function` once at the five crossings (doc/crossings.md, with every command). The peaking-time span at the passive crossings was split by `signoff sim benches/crossings.toml channel --corner tt_rc_wcs,tt_rc_bcs,ff_hot_3v6_typical_rc,ss_cold_3v0_typical_rc,tt_typical --at ileak=0` (run folder build/runs/peaking_split, schematic):

| Run | Peaking time (us) | Gain (mV/fC) |
|---|---|---|
| tt, 27 C, resistors and capacitors wcs | 2.362 | 45.243 |
| tt, 27 C, resistors and capacitors bcs | 1.6069 | 54.946 |
| ff, 3.6 V, 85 C, typical passives | 1.9965 | 49.476 |
| ss, 3.0 V, -40 C, typical passives | 1.9386 | 49.698 |
| tt, 3.3 V, 27 C, typical | 1.9659 | 49.622 |

The passives alone give a span of 2.362/1.6069 = 1.470. Temperature and transistors with typical passives give 1.0299, longer when hot: rppd's temperature coefficient (170 ppm/K and 0.4 ppm/K2 in the kit) makes R(85 C)/R(-40 C) = 1.021, and both time constants follow R, so about 1.020 of it, and the transistors about 1.010. Together 1.470 x 1.030 = 1.514, the span seen at the crossings (2.398/1.583 = 1.514, make crossings) against a window of 2.4/1.6 = 1.5. The passives alone leave 2% for everything else, and rppd's temperature coefficient takes all of it. The kit's other resistors do not help: rhigh's coefficient (-2300 ppm/K) could null rppd's at about 7% of R, but its corner spread of +-25% against rppd's +-10% widens the passive span by as much as it saves; rsil's is +3100 ppm/K; cap_cmim's is 3.6 ppm/K. With C2 at 0.750 pF the ff crossing now peaks at 2.398 us, 0.1% inside, and the ss crossing at 1.583 us, 1.1% outside; no centring fits a span of 1.514 into 1.5, and these devices cannot narrow it, so the miss stays on the pending list under `crossings` with its figures. The gain misses there for the same reason: the MIM spread alone is the whole window. The lost operating point at ss with bcs passives and 0 pA is mended: the benches fall back to a 50 ms transient after Newton, gmin and source stepping, and seed the reference nodes, and every channel and function run at that crossing now finds its operating point, the function run by the transient fallback (make crossings). The CSA block testbench still gives no figure at ss, -40 C and 3.0 V with either passive corner: every operating point of its vgf sweep falls back to the transient and its f3db measure then fails, after about 20 CPU minutes a run. The channel benches at those corners find their operating points and meet their rows; why the testbench's deck does not was not traced, and it stays on the pending list under `crossings`.

## CI time

The last landing's CI recorded linearity at tt and stability at slow unfinished after 30 minutes and 2600 s in all. A whole extracted run with the pulse benches already at the ceilings below but the start-up bench still at 2 us took 24 min 18 s on 8 cores here, with 122 min of CPU; its three start-up runs took 10 to 12 minutes each and came last (extracted run before centring). The extracted netlist lists every finger as its own device: one channel run at tt (`rusage all`, copy of sim channel, tt) took 3.5 Newton iterations a time point and 6.5 ms a matrix load, against 2.25 and 3.4 ms on the schematic, and the start-up transient 16.5 iterations a point against 5.6. The benches were made cheaper where the figures did not move:

- pulse benches step at most 20 ns instead of 5 ns (channel at tt: peak within 0.01%, 31 instead of 97 CPU s);
- `function` and `dispersion` at most 50 ns, and the threshold ramp of `dispersion` runs four times faster (16 samples on the schematic: 0.0651 fC against 0.065 with the slow ramp);
- `startup` steps at most 10 us after the ramp (10.2991 against 10.299 ms at tt, about 260 instead of 780 CPU s).

INL at tt reads 0.038% in the extracted run against 0.003% in the run before centring, which had the same step ceilings; the change came with the new C2 and the seeded reference nodes, its cause was not separated, and the row keeps 26 times that figure in room.

`.ci/run` on a clean clone with an empty HOME, with its package installs, the tests, the layout and both configurations side by side, took 25 min 10 s on 8 cores here, with 125 min of CPU (clean clone of commit e0dc0e7, while two block testbenches of `make crossings` ran beside it for its first 20 minutes). `signoff run signoff/galdre.toml` ended SIGNOFF OPEN with only the rows of the next issue open, and `signoff run signoff/front_end.toml` SIGNOFF PASS. Four of its runs, all at slow, needed the transient fallback and took 6 to 7 minutes each. A fallback stepping 50 us instead of 10 us gave the same figures within 0.01% on copies of those four runs (gain 45.2436 against 45.2426 mV/fC, baseline shift 0.0599% against 0.0593%), but in the next whole `.ci/run` (clean clone of commit ddc7571) the shaper fault's channel run at tt lost its operating point ("Transient op failed, timestep too small"), so the fault was not judged, and the run took 151 min of CPU against 125. The fallback stays at 10 us steps. `.ci/run` on a clean clone of commit 6f56e67, whose benches are those of e0dc0e7, then took 26 min 59 s with 131 min of CPU, with a schematic `signoff sim` on three cores beside it, and ended green with the same verdicts and the fault caught.

## Channel model, sequencer and flow

The Verilog-A model (model/channel.va) writes each block as its equations. The CSA is a transconductor with an output conductance and capacitance, limited by a steep conductance beyond the ends of its DC curve, with Cin, Cf and Mf's weak-inversion law around it. The pole-zero stage is Cpz and twenty copies of the same law, and the gain stage is Rd and C2 around an amplifier of the same kind. The shaper is two poles and a third on the gain-stage output, followed by its DC curve. The holder is a saturating integrator into pzin, the discriminator a smooth latch (tau dy/dt = tanh((x + h y)/w) - y), and the injection a switched plate with a current-limited return. The `model` bench takes every parameter from block decks in benches/model at the bench's corner, with the extracted front end, and compares the model with the transistor channel at 1, 5, 10, 20 and 28 fC (3 pF, 20 pA).

Failures met while building them:

- **Large pulses 35% low in the first model.** Each amplifier was a conductance pulling its output towards the DC curve, which limits its output current to the conductance times the curve's range (about 47 nA for the gain stage). The model agreed within 0.10% at 1 fC and read 34.6% low at 28 fC (sim model, tt, first model). The amplifiers are now a transconductor and an output conductance, with the limits as a conductance a thousand times the amplifier's own beyond the ends of the curve, and the worst error fell to 0.31% on the same parameters (the model's deck rerun in that folder).
- **Reset law fitted over too wide a range.** The detector sweep was widened to 2 nA to cover the CSA's curve, and Mf's weak-inversion law no longer fitted it (worst residual 23% at tt). The law is fitted up to 400 pA, which a 28 fC pulse reaches, and the curve fit uses the whole sweep.
- **Gain-stage curve fitted on saturated points at fast.** At fast the gain stage has only 0.53 V of room above its operating point, and a window of 0.5 V either side took in points where its input had collapsed: a0 came out as 9.9. The gain is now taken from 0.8 V below to 0.1 V above the operating point, the direction in which pulses move it, and points whose input has left its operating point by more than 20 mV are dropped (R19).
- **Model INL of 0.24% at fast.** The CSA's DC curve comes from a sweep of the detector current, in which Mf and the Mpz draw 21 times that current from the CSA output. Fitted as the amplifier's own curve, the load looked like a soft limit, and the model compressed the 28 fC pulse (make linearity, before the change). The limits are now fitted with the model's Mf and Mpz currents taken out.
- **Injection capacitor read 46.4 fF.** The charge was integrated from the source current sampled at a 20 ns step ceiling, which misses most of a transfer that lasts tens of nanoseconds. At a 2 ns ceiling the same deck gives 49.98 fF, and a lone cap_cmim of 5.72 um by 5.72 um reads 49.99 fF in an AC run (scratch deck at tt).
- **Block decks lost their operating points at slow.** Each analysis of the front-end deck fell back to the 50 ms transient, and the gain-stage sweep then stopped with "timestep too small" (sim model, slow). Every block deck and the transistor deck now start with an operating-point pass whose node voltages seed the later analyses as nodesets, and each DC sweep starts at the operating point and runs outwards. The slow model bench then ran with no fallback (R28).
- **Function bench of over 20 CPU minutes.** With the sequencer in `d_cosim` and a 10 MHz pulse source as its clock, the extracted channel at tt had not finished after 20 CPU minutes: the source adds four breakpoints a period. The clock now comes from a smooth source with edges of about 5 ns and no breakpoints, under a step ceiling of 25 ns so that the bridge sees every edge. The same deck then took 3.4 CPU minutes at tt (scratch copy of sim function, tt) (R27).
- **Time reversal in the Icarus shim.** At fast the function bench stopped on "Error: time reversal (...) in Icarus Shim VPI", four times at the `inj` falls, by up to 0.9 ns (sim function, fast), which voids the run. With its default output delay of 1 ns, `d_cosim` cuts the analog step back to the time of each output change after Icarus has already run to the end of the step. A coarser Verilog time step hides steps back shorter than itself: 10 ns cleared the function bench but lost the threshold scan ("XSPICE time is behind vtime", then "timestep too small"), and 20 ns output edges only moved the error to the rise of `done` (sim function, fast, each). The RTL keeps its 1 ns/1 ps timescale, and `d_cosim` hands its outputs on 30 ns after they change, more than the 25 ns step ceiling, so no step is cut back (sim function, fast, clean). The scan deck uses 100 ns against its 40 ns ceiling.
- **Co-simulations of more than about 15 ms fail.** A scan of 19 ms failed near 15.6 ms with every output delay and timescale tried, with thousands of "XSPICE time is behind vtime" messages and then "timestep too small", while scans of 13 ms ran clean (sequencer bench at tt). The scan therefore runs its points in two transients of 12.7 ms, each after its own settling train.
- **S-curve shifted by the holder.** Under a train of 4 fC strobes every 30 us the holder settles with the pulse peak about 5 mV higher than after one pulse, because its input stage saturates on the positive pulse and not on the slower return. The first scan, placed about the single-pulse prediction, counted 19 of 20 at six sigma above it (sequencer bench, first scan). The scan now runs a settling train first (150 strobes), places its points about the settled pulse height, and judges each point against the pulses it saw. The shift is in the tester procedure.
- **Scan record of 460 MB.** Every time point of a 13 ms co-simulation was written. The scan now writes its vectors on a 100 ns grid.
- **The INL record showed a step at 10.54 fC.** The model's gain at tt jumped by 0.13% between 10.53 and 10.54 fC (make linearity). The 10 ns input pulse with 1 ns edges is integrated at the bench's 20 ns step ceiling to about 0.1%, and the error changes where the step sequence does: with 5 ns edges at the same ceiling the gain read 0.5% higher, and with a 0.5 ns ceiling both pulses agree to 0.01% (model deck of the make linearity run at tt, each). The record now runs at a 0.5 ns ceiling. The channel benches keep their 1 ns edges at 20 ns. On the transistors these read the gain 0.34% below a pulse with 5 ns edges at the same ceiling (transistor deck of sim model, tt, both shapes); for the model the 5 ns edges were the less accurate ones, and the transistors were not run at the fine ceiling, so their own error at 20 ns is known only to be of that order.


## CI time and state after the model and the sequencer

- `.ci/run` on a clean clone of commit 73a33d5 with an empty HOME took 35 min 25 s on 8 cores, with other simulations beside it for its first 10 minutes. `signoff run signoff/galdre.toml` passed its 20 rows but failed its faults stage: on the copy with the extra-strobe fault the sequencer bench stopped with an error ("the run at 10.0 us passed 201 strobes, not 200") instead of counting a miss. The bench now counts every wrong strobe count, missing `done` or unfittable curve as a miss (22 failures on that copy, `signoff sim` of the sequencer bench on a patched clone), and its scan was cut to one settling train of 150 strobes and ten points of 16 strobes in one transient.
- `.ci/run` on a clean clone of commit d415692 with an empty HOME took 31 min 11 s with nothing else running. Every row and all four faults passed; the galdre run failed only because its pending list still held the extra-strobe fault, which signoff requires to be removed once nothing fails under it. Its spec stage took 1294 s, with the sequencer bench (328 s, started at 963 s) as its last run, and the faults stage 532 s.
- The scan's clock now comes from a smooth source under a 40 ns step ceiling instead of a pulse source, as in the function bench, which took the bench from 328 s in that CI to 259 s alone (sim sequencer, tt).
- `.ci/run` on a clean clone of commit 5fa7296 with an empty HOME, with nothing else running, was green in 32 min 0 s on 8 cores: SIGNOFF PASS for both configurations, all 20 rows met and all four faults caught. That is over the 30 minutes that CI aims at. Its spec stage took 1290 s and its faults stage 580 s. signoff divides the cores among the faults, two each for three faults, so the model fault's three corners run two at a time: tt (216 s) and then fast (310 s) in the last CI but one. Cutting this further was not tried.


## Every block drawn

The shaper, the baseline holder, the discriminator, the injection and the bias block are drawn as leaves like the front end, each by its own script under `layout/` from the kit's PCells, with the helpers that every script uses in `layout/drawing.py`. Each leaf has its own configuration in `signoff/` with DRC, LVS, extraction and one row, and its layout key in `signoff/galdre.toml`, so the channel's benches simulate its extracted netlist. The nets that a bench names inside a leaf are ports of it (`pdiode` of bias, `plate` of injection, `vint` of blh, `vr`, `vrdiv`, `sum` and `vbuf` of shaper), and every post script and the model and sequencer benches fail on a seed of a node that does not exist.

The stability bench prints each loop's gain well below its unity crossing, which shows that each probe still opens its loop where it did on the schematic (sim stability, tt, extracted and `--schematic`, run folders build/runs/stability_tt6 and build/runs/stability_tt_sch):

| Loop | Frequency | Schematic (dB) | All leaves extracted (dB) |
|---|---|---|---|
| CSA, detector attached | 1 kHz | 33.21 | 29.66 |
| Gain stage | 1 kHz | 28.36 | 28.82 |
| Baseline holder | 1 Hz | 32.70 | 32.57 |
| Shaper filter amplifier | 1 kHz | 56.37 | 56.34 |
| Shaper buffer | 1 kHz | 69.75 | 69.69 |

The CSA's 3.5 dB is the drawn front end's own (R11, 30 dB against 33 dB since it was drawn); a probe on the wrong side of a leaf's port would show tens of dB or none.

### CPU time with the first leaves extracted (R32)

The plan asked for a whole run with the bias leaf extracted before the others were drawn. By the time it ran, the injection and discriminator leaves were drawn too, so `signoff run signoff/galdre.toml` simulated bias, injection, discriminator and front end extracted, with the holder and shaper as schematics, while the helpers drawing the other leaves ran beside it. It ended SIGNOFF PASS after 1 h 2 min, with 10744 s of user and 230 s of system time, 183 CPU minutes for this configuration alone; its spec stage took 1924 s and its faults stage 1802 s of wall time. The wall time of each bench's runs, summed over its corners and samples (s):

| stability | testmode | startup | linearity | function | model | dispersion | leakage | sequencer | baseline | channel | noise | flow | power |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1696 | 1496 | 923 | 885 | 706 | 657 | 651 | 540 | 484 | 227 | 184 | 180 | 108 | 21 |

Most of the stability and testmode time was operating points that fell back to the 50 ms transient, ten of them in the stability deck at slow alone, and the faults stage waited on the model fault at slow, whose five transistor pulses took about 6 minutes each. Seeds on `iref` and `pdiode` in the stability deck, and on `gout`, `pzin` and `out`, took the stability deck's fallbacks out: with every leaf drawn it takes 93 CPU seconds at slow (sim stability, slow, run folder build/runs/stability_slow6). The model fault at slow now takes 187 CPU seconds with every leaf drawn (sim model, slow, on a copy with the fault's patch); why its pulses took 6 minutes each in that run was not traced. Testmode at slow takes 460 CPU seconds for its eight samples, three of which still fall back, about 70 s more each (sim testmode, slow, run folder build/runs/testmode_slow6).

### Operating points with every leaf drawn

The first clean-clone CI with every leaf extracted (commit 4b58d09) failed on `testmode_gain`: two of its 24 runs, sample 2 at tt and sample 6 at slow, lost Newton, gmin and source stepping and then the 50 ms transient fallback ("Transient op failed, timestep too small", then "trouble with node iref"). The same slow sample had failed in a `signoff sim` of testmode at slow earlier the same day, which was misread as passing. Sample 6 is a healthy circuit: a start-up transient of that sample from a 10 us supply ramp settles `out` at 0.7995 V, `vint` at 0.815 V and `iref` at 0.9655 V by 20 ms (copy of its deck with the start-up bench's sources, 270 CPU seconds), so the failure is numerical.

- Seeds that follow the corner through vdd, fitted to the operating points of one testmode sample at each corner (a PMOS source-gate voltage of 0.81, 0.69 and 0.57 V at slow, tt and fast, iref at 0.960, 0.887 and 0.808 V), converged sample 2 at tt by gmin stepping in 21 s, and sample 2 at slow in 21 s instead of the 93 s transient fallback, but not sample 6 at slow (`signoff sim` of testmode, run folder build/runs/testmode_seeds, 23 of 24 runs). They also lost the DC solution of the noise deck at slow, which runs at 85 C, where vdd no longer tells the temperature, and its transient fallback read an ENC of 180.8 e against 92.9 e from the DC solution of the same deck in CI (run folder build/runs/chk_noise). The seeds went back to the fixed ones, and the noise bench now fails a run whose operating point came from any transient fallback, as its small-signal analysis was seen to go wrong from one.
- Tried on sample 6 at slow, each on a copy of its deck: seeds 0.01 to 0.1 V apart (one set converged, three failed), a supply ramp of 100 us or 1 ms in the transient fallback (both failed, the first after 335 s), `itl1=1000`, `gminsteps=50 srcsteps=50` and `gminfactor=2` (all failed). The sparse solver converged in 77 s against KLU's 20 s, and a shunt of 1e14 Ohm instead of 1e15 from every node converged by gmin stepping in 23 s.
- The testmode deck now sets the 1e14 Ohm shunt for itself. It adds 22 to 30 fA at the CSA input, on both sides of a gain ratio that leakage does not enter; the other benches keep 1e15, because every run of theirs converged with it and a change would reshuffle which samples converge.

### CI time with every leaf drawn (R32)

`.ci/run` on a clean clone of commit 42e1a44 with an empty HOME, with nothing else running, was green in 29 min 8 s on 8 cores, with 7921 s of user and 218 s of system time, 135.6 CPU minutes (`/usr/bin/time -v`), within the 150 that R32 allows. All seven configurations ended SIGNOFF PASS; the channel's spec stage took 1018 s and its faults stage 500 s of wall time. The clean-clone run before it, of commit 4b58d09, took 28 min 15 s and 132.9 CPU minutes and failed on the two testmode samples above. The leaves' own configurations take 25 to 137 s of wall time each (DRC 20 to 24 s, LVS and extraction 1 to 22 s each, their rows 4 to 104 s). A second clean-clone run, of commit b0924a2 (which renamed the stability bench's loop-gain figures), in a fresh temporary folder with an empty HOME and `HOME=$(mktemp -d) /usr/bin/time -v .ci/run`, was green in 30 min 57.7 s with 8536 s of user and 233 s of system time, 146.2 CPU minutes, with every figure the same as in the run before; its spec stage took 1131 s and its faults stage 454 s. Two runs of nearly the same tree thus differ by 10.6 CPU minutes, and the later one leaves under 4 minutes of the budget. The 1 us mode and the peak-and-hold stage of the next issues therefore need CPU time found elsewhere first; the largest parts measured here are testmode's 24 runs (852 to 1006 CPU seconds, sim testmode), start-up (290 CPU seconds at slow alone, sim startup, slow) and the model bench, about 180 CPU seconds a corner, which the input-load fault runs again at every corner. In a folder outside the project's workspace there is no `../shared/lock`, and signoff's lock check reported N/A there rather than a comparison.

### Bias, drawn first

- The ten 15 pF MOS capacitors are two fingers each, 341 um wide (340 um came out 0.3% low), and each filter resistor is two folded rhigh segments. A comparison deck of old and new parts gave every resistance and capacitance within 0.03% at the three corners. The block would have extracted about 450 MOS fingers and 51 resistors; it extracts 84 PMOS, 49 NMOS, 8 rhigh and 3 rppd.
- The extracted bias leaf still makes a channel time point 1.55 times as costly as its schematic (one 0 pA channel run at tt, 27.5 s against 17.8 s of analysis with the same 1095 time points). Removing the 292 parasitic capacitors or the dummies did not change it. The cost is the 43 multi-finger MOS instances becoming 133 fingers, most of them unit fingers that the common-centroid mirror row needs.
- DRC failures met while drawing: Metal1 area of the pull-up chain's inner strips (M1.d, pads added), P+ in the 170 um capacitor wells more than 20 um from a well tie (LU.a, an ntap column beside every capacitor), a dummy gate tie 0.18 um from a drain strip (M1.b), and ties outside the drawn well (LU.a, NW.b1, NBL.c and NBL.d, wells drawn over the ties). One run shorted vreff, vcas and vss, because a capacitor group's gate drop landed on the next tie (LVS, the groups stepped past their ties). rshift came out 0.14% low because two segments have fewer contacts, and each leg was lengthened by 0.27 um.
- Row `bias_current_error` (signoff/bias.toml): 3.13, 2.40 and 3.83% at tt, slow and fast against 5%.

### Injection

- `in` leaves Cinj's top plate on TopMetal2 between two vss strips, over a vss TopMetal1 frame and a vss Metal5 floor, and Cinj sits about 30 um from the level shifter and drivers. In the extracted netlist `in` couples only to `plate` (0.417 fF) and to vss (4.3 fF). The plate capacitor's plates are swapped so that its vss top plate shields `plate`.
- The first row bench read +1.25% on the schematic, because `meas integ` on the sampled current lost part of the reference's 5 ns edge. Each source current is now copied onto 1 fF and integrated by the simulator, which gives -0.200%, as a 0.1 ns step does.
- `in` first left on TopMetal1 across Cinj's Metal5 margin, which coupled 0.486 fF to `plate` (about +1%). On TopMetal2 it is 0.417 fF. The rest is the kit's MIM cell itself, the edge of its top plate over the bottom plate's margin, and it is most of the leaf's error.
- DRC failures met: NW.e1 (ties 0.5 um inside the well, moved to 0.7 um), TM1.a (a sliver of the vss strip over the plate capacitor), M1.b (a notch between a dummy's gate riser and the tie's Metal1).
- Row `injection_charge` (signoff/injection.toml): +0.642, +0.563 and +0.739% at tt, slow and fast against +-1%, against -0.20% on the schematic.

### Discriminator

- Offset budget (R31), from the kit's mismatch model (7.0 mV um for sg13_hv NMOS, 4.5 mV um for PMOS; a 40-sample Monte Carlo of the block gave 1.64 mV of trip sigma against 1.66 mV predicted), as the shift of the upper trip at `inp` per millivolt on each gate:

| Device | W/L (um) | sigma Vt (mV) | Gain to the input | Offset (mV) | Share |
|---|---|---|---|---|---|
| xmi1a, xmi1b, xmi2a, xmi2b, each | 20/1 | 1.57 | 0.50 | 0.79 | 22.6% each |
| xml1 | 3/3 | 1.50 | 0.04 | 0.06 | 0.1% |
| xml2 | 3/3 | 1.50 | 0.25 | 0.37 | 4.9% |
| xml3 | 3.36/3 | 1.42 | 0.25 | 0.36 | 4.6% |
| xml4 | 3.36/3 | 1.42 | 0.05 | 0.07 | 0.2% |
| discriminator | | | | 1.66 (0.033 fC) | |

- The input pair holds 90% of the variance, and its area is held by the input capacitance. Longer loads were tried: 6u/6u took 0.25 mV off the loads' part but raised the delay from 117 to 319 ns and the hysteresis to 6.7 mV, and 2u/4.5u raised the input capacitance to 108 fF. Every W and L was kept, and each load became two fingers for the common centroid.
- The discriminator is not what sets the channel's dispersion. With 16 samples at tt the figure stayed at 0.1035 fC (front end extracted) and 0.0651 fC (all schematic) after the change. The rest of the channel's figure is 2.8 mV on the schematic and 4.6 mV with the front end extracted, above the whole 3.47 mV that 0.07 fC allows, and one sample trips 14.7 mV off (sim dispersion, tt). With the discriminator drawn it read 0.0780 fC, but only its own draws changed (the other samples correlate at 0.85), so that is a redraw and not a better match.
- DRC failure met: NW.e1, the wells enclosed the ties by 0.3 um where 0.62 um is needed inside ThickGateOx.
- Row `discriminator_hysteresis` (signoff/discriminator.toml): 5.47, 4.24 and 6.43 mV at tt, slow and fast against 3 to 8 mV.

### Baseline holder

- Offset budget (R31). With the discriminator's 1.66 mV, the rest of the channel's 16-sample figure was 2.8 mV on the schematic and 4.6 mV with the front end extracted (above), and most of it was the held baseline: the holder nulls its own first stage's offset at `out`. That offset was 2.74 mV sigma from the kit's mismatch model, most of it from the one-unit outputs of its NMOS mirrors. The input pair went to 14u/14u in ABBA fingers, the NMOS mirrors to six 4u/20u diode units and one output unit, cross-coupled over two rows with end dummies, and the PMOS mirror to 5u/25u with dummies; ratios and currents are kept. The budget then gives 1.35 mV for the stage. The long output devices are single fingers, each mirror pair in adjacent rows.
- The bench read the holder's current at two devices, whose names extraction changes. `vint` is now a port of the leaf, the baseline bench prints it at the channel level, and the holder's current is the row of the leaf's own bench.
- With the drawn holder the channel deck's operating point failed at tt and 0 pA in every stepping method and fell back to the 50 ms transient; a seed of 0.8 V on `out` mends it (`benches/nodeset.inc`).
- Row `blh_range` (signoff/blh.toml): the smaller of the currents sunk and sourced with `out` 50 mV either side of vbl, 10.256, 10.196 and 10.357 nA at tt, slow and fast against 8 to 18 nA. The holder's loop crosses unity at 42.6, 59.5 and 34.2 Hz with about 88 degrees of margin (sim stability, each corner, extracted). The leaf is 222 x 129.8 um, 28813 um2.

### Shaper

- R1, R2 and R3 share one run of rppd strips with end dummies, R1 and R3 spread through R2; the divider is 6 and 44 units of twice the length in one run, its top units in the middle. C1 and C2 are 100 and 12 units of one MIM size (15.785 um) in an array with a ring of dummies, C2 as a cross at its centre with `out` on its top plate. The unit is sized so that the extracted C1 and C2, plate edges and wiring included, keep their schematic values. The filter resistor is two folded rhigh segments and each MOS capacitor two 170 um fingers. The amplifier pairs and their mirror loads are ABBA.
- `sum`, `vr`, `vrdiv` and `vbuf` are ports of the leaf, so the stability bench injects and reads at the channel-level nets `shaper_sum`, `shaper_vr`, `shaper_vrdiv` and `shaper_vbuf`.
- With the shaper extracted, every operating point of the stability deck failed at tt, and the 50 ms transient left the CSA 20 dB short of its loop gain at 1 kHz; seeds on `pzin`, `gout` and `out` mend it.
- The worst shaper loop lost 3 to 4 degrees with the leaf drawn (61.3, 71.6 and 51.1 degrees at tt, slow and fast against 65.1, 76.1 and 54.1 on the schematic, CI run of commit 42e1a44 and run folder build/runs/sch_stability). The compensation networks sit about 300 um from the amplifiers, across the capacitor array, and their wires add to the compensation nodes. At fast the margin is 6 degrees above the 45 that the row asks, the least of any loop; moving the networks beside the amplifiers is left to the assembled macro.
- The planted R2 fault now leaves one R2 strip out of `layout/shaper.py`, and the fault's `build` reruns the script, so the copy's GDS holds the slip; it gives 44.479 mV/fC at slow (`signoff run`, faults stage).
- Row `shaper_gain` (signoff/shaper.toml): the peak of `out` over an ideal step with the gain stage's 0.96 us decay, 1.928, 1.939 and 1.915 at tt, slow and fast against 1.905 to 2.329. The window is the channel's 45 to 55 mV/fC divided by the front end's 23.62 mV/fC at tt, and it is used at every corner, while the front end's own gain moves (21.91 and 25.57 mV/fC at slow and fast), so the row judges the leaf's transfer alone; the channel's gain rows with the leaf extracted are the check of the product. The leaf is 526 x 246 um, 129597 um2.

## Threshold dispersion with every leaf drawn (R31)

The discriminator's offset budget and the holder's resize are in their leaves' sections above. With all six leaves extracted, a run of 64 mismatch samples at tt outside CI gives a sigma of 0.0438 fC (sample sigma, 63 degrees of freedom), with a 90% confidence interval of 0.0383 to 0.0514 fC from the chi-square distribution, against the stretch row's 0.1 fC and the 0.07 fC aimed at. Every sample found its operating point, the trips spread from 4.032 to 4.218 fC, and the run took 1679 CPU seconds, 26 s a sample (`signoff sim signoff/galdre.toml dispersion --corner tt --samples 64 -j 3`, run folder build/runs/dispersion_64b). An earlier run of 64 samples, before `gout` was seeded, lost two samples' operating points and gave 0.0416 fC over the other 62. CI's row keeps its 16 samples.

## Noise contributors with every leaf extracted (R33)

`python3 -m galdre.noise_table` on the noise run at fast and 85 C with all six leaves extracted (sim noise, fast, run folder build/runs/noise_fast6; ENC 88.6 e against 89.2 e with only the front end drawn):

| Device | ENC (e rms) | Share of noise power |
|---|---|---|
| xfe.xcsa.xm1 | 51.1 | 33.3% |
| xfe.xpz.xrd1-12 | 42.9 | 23.5% |
| xfe.xcsa.xms1-7 | 23.3 | 6.9% |
| xfe.xcsa.xml | 17.4 | 3.9% |
| xfe.xpz.xmin1 | 16.7 | 3.6% |
| xfe.xcsa.xmf | 16.5 | 3.5% |
| rshot | 16.4 | 3.5% |
| xfe.xpz.xmin2 | 16.1 | 3.3% |
| xshaper.xrfb1, xrfb10, xrfb11, xrfb12, xrfb13, xrfb14, xrfb15, xrfb16, xrfb17, xrfb18, xrfb19, xrfb2, xrfb20, xrfb21, xrfb22, xrfb3, xrfb4, xrfb5, xrfb6, xrfb7, xrfb8, xrfb9, xrin1, xrin2, xrin3, xrsum1, xrsum2, xrsum3 | 14.2 | 2.6% |
| xinj.xmst | 10.9 | 1.5% |
| whole channel | 88.5 | 100% |

Rd's current noise is still the second contributor, 42.9 e or 23.5% of the output noise power, against 42.8 e and 23.0% before (R8 table above). The holder's output stage, whose tail sets `blh_range`, is under 10.9 e, the last line of the table. ENC stays under 100 e at every corner (the CI run's noise rows).

## S-curve noise (R29)

The sequencer bench's S-curve read 0.521 mV of noise at `out` against 0.657 mV from the ENC at the same corner and temperature (tt, 27 C, 82.4 e from the noise deck). Three causes were weighed:

- The largest value of the noisy pulse top, on which a continuous-time discriminator fires, has a spread within 1.6% of the noise at one instant for a pulse of 30 noise sigmas or more (`python3 -m galdre.scurve`, a CR-RC2 response with tau of 0.96 us and white parallel or series noise, 20000 trials each). The bench's pulse is about 300 sigmas, where the top is so sharply curved that the noise at its peak decides.
- Binomial scatter. A Monte Carlo of the old scan (ten points of 16 strobes, each judged against the mean of its own pulses, 2000 scans through `galdre.scurve.fit`) gives a mean of 0.96 of the true sigma and a spread of 16%. The 0.521 mV reading is 1.3 of those standard errors below, and the 4% bias comes from judging each point against its own noisy pulses.
- The holder's drift. A first rebuild with six points of 160 strobes and fixed thresholds read 1.098 mV, 1.67 times the noise, because the holder's pulse height climbs over 10 ms of strobes (its loop's time constant is 3.6 ms) and a point of 4 ms spread its count over that drift (sim sequencer, tt, run folder build/runs/seq_r29, first attempt).

The bench now records the drift in a first transient of 450 strobes far below the threshold, and each point's threshold follows it at a fixed distance from the pulse height. The six points lie from -1.8 to +1.8 expected sigmas, 160 strobes each, two points a transient of about 11 ms, each with its own noise seed, because the co-simulation's time goes wrong after about 15 ms. The fit is now weighted by each point's binomial spread, and the bench prints sigma's standard error from the binomial information of the points and judges the fitted sigma within three of them. The S-curve reads 0.690 +- 0.034 mV (4.98%) against 0.657 mV, a ratio of 1.05 +- 0.05 (sim sequencer, tt, run folder build/runs/seq_r29). The bench took 7 min 6 s and 6.9 CPU minutes, against 4.3 CPU minutes before. With every leaf drawn the model's block decks give an ENC of 81.7 e at 27 C, 0.651 mV at `out`, and the S-curve reads 0.687 +- 0.034 mV (4.98%), a ratio of 1.06 +- 0.05, in 428 CPU seconds (sim sequencer, tt, run folder build/runs/seq_6).

## Line spectrum (R30)

The spectrum now draws each event's pairs with a variance of F times their number before adding the electronic noise, with F = 0.14 for CdTe as the IDeF-X HD paper assumed in its section on spectroscopy. The tests check each line's FWHM against 2.355 w (ENC^2 + F E/w)^0.5 at F = 0.14 and 0.3. At 661.66 keV the pair statistics alone give 1.51 keV FWHM.

## Floorplan and the routes between leaves

Until the channel is assembled as one macro, the routes between leaves are estimated from this floorplan (leaf sizes from their GDS, um, origin at the lower left):

| Leaf | x | y | Size |
|---|---|---|---|
| injection | 0 to 71 | 280 to 348 | 70.8 x 68.2 |
| front_end | 80 to 282 | 280 to 423 | 201.5 x 143.4 |
| shaper | 290 to 816 | 280 to 526 | 526 x 246 |
| discriminator | 825 to 904 | 280 to 337 | 78.5 x 57.2 |
| blh | 80 to 302 | 142 to 272 | 222 x 130 |
| bias | 310 to 747 | 0 to 272 | 437.4 x 271.6 |

The signal runs left to right along the top row. The holder sits under the front end, so that `pzin`, the gain stage's virtual ground, stays short, and `out` runs back to it from the shaper's output, which it can drive. Each net's length on this plan, with a fifth more for bends and vias, times 0.07 fF/um (a 0.5 um Metal3 wire, from the kit's area and fringe capacitance of 12 aF/um2 and 31 aF/um) gives the loads in `spice/channel.sp`: `in` 30 fF (with about 300 um to the detector's bump pad above the channel), `out` 65 fF, the bias lines to the discriminator and the injection 30 fF, the other bias and reference lines 12 to 25 fF, and `pzin`, `gout` and `hit` 5 to 8 fF. Before the leaves were drawn these were 20 to 80 fF guesses. `pdiode` and `inj_plate` are ports only so that the benches can seed them, and have no route.

## Peaking time over temperature

The slow corner pairs wcs passives with -40 C and the fast corner bcs passives with 85 C, where the temperature takes back part of the passives' spread. At the other end of the range the two add, and the channel peaks outside 1.6 to 2.4 us. Runs with every leaf extracted (`signoff sim signoff/galdre.toml channel --corner slow --at temp=85 --at ileak=I`, and the same at fast with temp=-40, run folders build/runs/x20_*):

| Transistors, passives, vdd, temperature | Leakage (pA) | Peaking time (us) | Gain (mV/fC) |
|---|---|---|---|
| ss, wcs, 3.0 V, 85 C | 0 | 2.4022 | 45.069 |
| ss, wcs, 3.0 V, 85 C | 20 | 2.4024 | 45.066 |
| ss, wcs, 3.6 V, 85 C | 20 | 2.4000 | 45.097 |
| ff, bcs, 3.6 V, -40 C | 0 | 1.5780 | 54.894 |
| ff, bcs, 3.6 V, -40 C | 20 | 1.5783 | 54.892 |
| ff, bcs, 3.0 V, -40 C | 0 | 1.5818 | 54.853 |

The rows `peaking_time_slow_85c`, `gain_slow_85c`, `peaking_time_fast_m40c` and `gain_fast_m40c` in signoff/galdre.toml take the worse supply and leakage of each pair, which is the corner's own supply in both. The gain holds with 0.15% and 0.20% of room. Copies of the 0 pA decks at reltol 1e-4, and again with a 5 ns step ceiling, moved the gain by at most 0.010% and the peaking time by at most 0.007%, so the channel bench resolves that room.

**Cause.** Both shaping time constants are rppd against cap_cmim. From wcs at 85 C to bcs at -40 C a 17.4 um rppd segment goes from 9961 to 8025 Ohm (1.241) and rhigh spans 1.251, against cap_cmim's 1.222, so the RC product spans 1.517 with rppd and 1.529 with rhigh before anything else (lone devices in ngspice with the kit's corner libraries). The peaking time moves a little less than RC, because the front end's rise of about 60 ns does not scale with it. That rise follows the transconductances, which fall as the temperature rises at fixed bias current: the gain-stage output peaks 178, 194 and 211 ns after the charge at -40, 27 and 85 C (tt with wcs passives, schematic, probes of `csaout` and `gout` in copies of the channel deck). It adds about 2% from -40 to 85 C, on top of rppd's own 1.9%. At 27 C the passives alone give ss and wcs against ff and bcs 2.3532/1.5967 = 1.474 on the schematic, which leaves 1.8% for the whole temperature range. Note that ff with bcs at 27 C is 1.5967 us on the schematic, so the window is narrow across the whole fast family; the extracted cells add about 0.4%.

**Attempts.** Each was simulated on the schematic at the six tied crossings (ss with wcs at 3.0 V and ff with bcs at 3.6 V, at -40, 27 and 85 C) and at the two crossed ones of the pending list, with 10 fC and no leakage (scratch configurations under build/x20, `signoff sim ... channel`):

| Corner | As built | 1: 6% rhigh | 1: 10% rhigh | 2: bias prop. to T | 3: bias prop. to T² |
|---|---|---|---|---|---|
| ss, wcs, 3.0 V, -40 C | 2.3180 | 2.3593 | 2.3891 | 2.3371 | 2.3605 |
| ss, wcs, 3.0 V, 27 C | 2.3532 | 2.3690 | 2.3815 | 2.3532 | 2.3532 |
| ss, wcs, 3.0 V, 85 C | 2.3924 | 2.3883 | 2.3871 | 2.3770 | 2.3636 |
| ff, bcs, 3.6 V, -40 C | 1.5707 | 1.5713 | 1.5703 | 1.5866 | 1.6060 |
| ff, bcs, 3.6 V, 27 C | 1.5967 | 1.5841 | 1.5746 | 1.5967 | 1.5967 |
| ff, bcs, 3.6 V, 85 C | 1.6257 | 1.6027 | 1.5864 | 1.6128 | 1.6018 |
| ss, bcs, 3.0 V, -40 C | 1.5762 | 1.5767 | 1.5759 | 1.5930 | 1.6134 |
| ff, wcs, 3.6 V, 85 C | 2.3850 | 2.3808 | 2.3796 | 2.3704 | 2.3576 |
| Span of the six tied crossings | 1.5231 | 1.5200 | 1.5214 | 1.4982 | 1.4803 |

1. **rhigh in series with every time-constant resistor** (Rd, R1, R2 and R3, 6% and 10% of each as rhigh with the rppd segments shortened to keep the value at tt) to null or overturn rppd's coefficient. The span fell by 0.2% at most. At bcs and -40 C both resistors sit at their lowest, so the short end did not move, while rhigh's wider corner spread pulled ff with bcs at 27 and 85 C down to 1.584 and 1.586 us. The fast corner itself would then miss, so the change was left out.
2. **Bias currents proportional to absolute temperature**, emulated by a reference current of 5 uA times T/300.15 K in the bench, so that the weak-inversion transconductances no longer fall as it warms. The span came to 1.498, and centred it leaves 0.06% at each end, below what a row can hold over extraction. The amplifiers take their currents from `iref` through mirrors, and the bias block's PTAT cell, which sets only the reset gate, gives nUt ln 4 over a resistor and so also carries the resistor's corner. Left out.
3. **Bias currents proportional to T²**, emulated the same way, so that the front end's rise shortens as rppd lengthens. The span came to 1.480, which holds both ends with 0.66% of room once centred, and the crossed corners move inside too (1.613 and 2.358 us). No such generator exists in the channel. It is a new bias circuit, with its own start-up, corners and supply current (1.42 times at 85 C, 0.60 times at -40 C), and every row would have to be closed again on it, so it is beyond this fix and stays as the route for the pending rows.

The two peaking-time rows stay on the pending list with their extracted figures, 2.402 us at ss, wcs and 85 C and 1.578 us at ff, bcs and -40 C. The gain rows beside them are met.

### CI time with the rows over temperature

The four rows add two extracted channel runs to CI, 73 and 78 CPU s on their own here. Two benches were made cheaper to offset them:

- `testmode` steps at most 40 ns instead of 20 ns. Its first tt sample read 1.45972% against 1.46183% of gain error and took 37.5 instead of 49.2 CPU s (copies of that run's deck at both ceilings), and the 16 samples at slow and fast stayed within 0.59 to 1.75% (`signoff sim signoff/galdre.toml testmode --corner slow,fast`, run folder build/x20/tm40).
- The sequencer bench leaves out its noise run and its co-simulations once the reset test or the directed runs have failed, and counts that as one more failure. The planted extra strobe now reads 7 failures in 205 CPU s against 21 in about 430 (`signoff sim` of a patched copy, tt). The block decks still run first, so the bench reads the channel's netlist either way.

`.ci/run` on a clean clone of commit c484933 beside the workspace, with an empty HOME (`HOME=$(mktemp -d) /usr/bin/time -v .ci/run`), was green: the six leaves' configurations SIGNOFF PASS, the channel's SIGNOFF OPEN with only the two peaking-time rows open, and every fault caught. It took 53 min 26 s and 14019 s of user and 211 s of system time, 237.2 CPU minutes, against 150 allowed. The channel's spec stage took 1818 s and its faults stage 913 s, against 1131 s and 454 s in the run of commit b0924a2. The work did not grow by that much. The two new runs and the savings above nearly cancel, and this machine is slower: with the same extracted leaves, start-up at slow took 540 s of wall time in this CI against 290 CPU s recorded with commit b0924a2, and the model bench at tt 296 CPU s against about 180 a corner, while the channel deck at tt, run alone from its run folder, took 51.6 CPU s at one time and 67.6 at another. The wall time that each bench's runs took, summed, was (min):

| function | testmode | linearity | model fault | startup | leakage | dispersion | model | shaper fault | sequencer | channel | baseline | noise | stability |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 28.6 | 22.8 | 22.7 | 22.1 | 22.0 | 15.2 | 13.0 | 12.2 | 11.6 | 11.6 | 10.7 | 8.2 | 8.1 | 6.7 |

Every operating point of these decks goes through gmin stepping. Skipping the first Newton attempt (`optran 0 1 1`) saved only its 101 of 2836 iterations on the channel deck at tt, because dynamic gmin stepping starts from zero, so the decks keep `optran 1 1 1`. A second clean clone, of commit a54f669 (which renamed a variable of the sequencer bench and reworded two lines), in a fresh temporary folder with `d=$(mktemp -d); git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) /usr/bin/time -v .ci/run`, ran the README's two commands and then every configuration, and was green with every figure the same: 1 h 2 min 39 s and 17481 s of user and 256 s of system time, 295.6 CPU minutes. Its spec stage took 2328 s and its faults stage 912 s. Outside the workspace signoff's lock check had nothing to compare (N/A). The same tree thus took 24% more CPU time an hour later on the same machine. Eight copies of the channel deck at tt run at once took 57.9 to 66.5 CPU s each against 51.6 alone, so part of the CPU time is the load of running every configuration side by side. The budget is missed on this machine and is on the pending list as `ci_cpu_time`.
