# Design notes

These notes keep the failures met while building the first transistor-level channel, each with its cause and fix, and the figures that the review items ask for. Every figure names the run that made it. "sim" is `signoff sim signoff/galdre.toml BENCH --corner C` on the schematic netlists. "run" is the whole `signoff run signoff/galdre.toml`.

## Channel as built

| Block | Design |
|---|---|
| csa | Folded cascode, PMOS input 800u/0.5u in 80 fingers at 300 uA, seven 50 uA NMOS sinks, one 600u/4u PMOS load at 50 uA, mirror gates filtered by 44 MOhm and 30 pF. Cf and Mf hang from `fb`, which the channel ties to the output. |
| pz_gain | 20 Mf units (Mpz) and 20 Cf units (Cpz), Rd of 1.22 MOhm in 12 rppd segments with C2 of 0.758 pF, two-stage Miller OTA with a 40u/4u NMOS pair at 20 uA, vref_pz replica of four M1 fingers |
| shaper | Multiple-feedback biquad with Q = 0.5 (R2/R1 = 22/3), reference divider of the same rppd unit in 3:22, buffered and filtered |
| blh | Symmetric OTA (2 nA tail, 6:1 division) integrating on 20 pF, 10 nA output pair into pzin |
| discriminator | NMOS pair in weak inversion with a 1.12 cross-coupled load for hysteresis, inverter level shifter to vddd |
| injection | 50 fF Cinj, 1.2 to 3.3 V level shifter, minimum transmission gate, 3 pF on the plate, 50 nA current-starved return |
| bias | PMOS mirrors from iref, PTAT cell with start-up, and the replica that makes vgf |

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

Failures met inside the blocks:

- CSA. The 25:1 and 10:1 mirrors multiplied the diode noise up to 165 e, so both mirror gates are RC-filtered. The first 180u/3u load left 0.30 V of room at fast, so it was widened to 600u/4u. An open-loop copy for the loop gain sat 24 mV off because `alter` keeps six digits, so a servo now holds it.
- Shaper. The first amplifier (1.5 MHz) gave a 1.08 V peak at 2.46 us, so its bandwidth was raised to about 10 MHz. Buffer and divider noise reached the output with a gain of 8.3 (305 uV), so the reference is filtered after the buffer (20 MOhm, 30 pF). Raising the bandwidth cut the margins to 42 and 35 deg, so the nulling resistors and buffer compensation were raised.
- Discriminator. Long loads made the latch slow (218 to 243 ns), so smaller loads fixed the delay. A 4 uA tail collapsed the hysteresis and raised the input capacitance to 111 fF, so the tail is back at 2 uA with a cross-to-diode ratio of 1.12.

## Review items

**R1, gain against the MIM spread.** Before centring, one `signoff sim` each of `channel` gave 48.16 mV/fC at tt, 43.99 at slow and 53.08 at fast, so with C2 moving by +10% at wcs and -10% at bcs the other factors are k_slow = 1.005 and k_fast = 0.992. The typical gain that leaves equal room at both ends is sqrt(45 x 55 / (0.9134 x 1.1032)) = 49.6 mV/fC, so C2 was taken from 0.801 to 0.758 pF. Rd was lengthened in step to keep the CR time constant, because a shorter CR time constant also lowers the peak. The run now gives 49.59 at tt, 45.29 at slow and 54.72 at fast, 0.7% and 0.5% inside the limits. That is the whole room the MIM spread leaves, so the next step, if a corner moves, is the one the review names: part of C2 in a device with a smaller corner spread.

**R2, peaking time and chain delay.** Peaking time is 1.975 us at tt, 2.341 us at slow and 1.641 us at fast (run). With Rd C2 = 0.924 us and the shaper's 0.96 us, the RC part alone peaks at 1.896 us after a charge impulse, so the chain delay at tt is 1.975 - 1.896 - 0.005 us (half the 10 ns input pulse), about 75 ns. That is inside the 60 +/- 20 ns budget, above its middle. The line capacitance of Rd lowers the effective CR time constant a little, so part of that figure may be the RC part rather than delay. The rows keep 59 ns of room at slow and 41 ns at fast.

**R3, holder range.** The holder current into pzin is -0.38 nA at 0 pA and -0.76 nA at 20 pA (sim baseline, tt), and -0.29 and -0.65 nA at slow (sim baseline, slow). The step between them is A times the leakage, and the range of +-10 nA leaves more than ten times the offset it nulls. The baseline shift is under 0.008% at every corner (run).

**R4, CSA headroom.** With 20 pA at fast, 28 fC swings the CSA output 137 mV, and the output stays 314 mV below vdd (run, linearity at fast). The load needs 0.17 V (CSA block bench at fast), so about 0.14 V of room is left above the top at 28 fC. INL at fast is 0.021%.

**R5, return edge.** `function` fires 10, 1 and 10 fC back to back and counts exactly two hits at every corner (run). Each return edge gives a negative excursion of about -165 mV for 12 us per 10 fC and a turn-off pulse under 0.12 fC (sim function, tt).

**R6, CPU time.** Each bench's CPU time at tt, from one `signoff sim` each with no mismatch samples, is below. At slow and for some mismatch samples the 20 ms transient operating point adds about a minute to a run. The whole `signoff run` took 10 min 8 s on 8 cores (57 min of CPU). `.ci/run` on a clean clone with an empty HOME, with its package installs, the tests and the whole sign-off, took 10 min 2 s on 8 cores (53 min of CPU), inside the 30 minutes that CI aims at.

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

## Rows not met

**ENC, 150 e with 3 pF and 20 pA at 85 C.** Best figures are 148.4 e at tt, 145.7 e at slow and 154.1 e at fast (run). At fast the split of the input-referred spectrum is series white 121 e, 1/f 70 e, parallel 26 e, the gain-stage region 55 e and the shaper 27 e (sim of the noise bench at fast, spectra at the CSA, gain-stage and channel outputs). The series white term scales as C_tot/sqrt(gm1 tau), and the fast corner's RC time constant is 19% shorter. Attempts:

1. Injection return path. A 3 pF plate capacitor took the ENC at tt from 468 to 200 e (see above).
2. CSA bias filters. The 2 x 15 pF capacitors on both mirror gates took it from 200 to 156 e at tt.
3. More input current. M1 went from 200 to 300 uA and the gain-stage tail from 10 to 20 uA, which gave 149 e at tt and 154 e at fast.
4. Degenerated folding sink. Noise rose, so it was reverted.
5. Folding sink at L = 8 um instead of 4 um. 165 e at fast, so it was reverted.
6. CSA load from 50 to 35 uA and half a sink more, so M1 ran at 340 uA. This gave 152.6 e at fast, 147.1 e at tt and 1.945 mW at tt. It was not kept, because it still misses at fast and leaves under 3% of the power limit.

Meeting 150 e at fast takes about 15% more gm1, so about 100 uA more in M1. That does not fit the 2 mW limit with the other blocks as they are. The next attempt is to take current from the shaper output stage and the gain-stage replica, which carry more than their loads need.
