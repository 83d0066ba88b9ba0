# Tester procedure

This note describes how we characterise every Galdre channel on the tester with no detector bonded. The channel is driven through its own injection capacitor, and the test-mode sequencer fires the strobes and counts the discriminator's hits, so that the tester reads one S-curve point per threshold setting. The limits quoted here are those of the datasheet, and every figure names the run that gave it.

## Supplies and references

| Pin | Setting | Notes |
|---|---|---|
| vdd | 3.3 V (3.0 to 3.6 V) | analog supply |
| vddd | 1.2 V (1.08 to 1.32 V) | sequencer and level shifters |
| iref | 5 uA into the pin | sets every bias current of the channel |
| vbl | 0.8 V | baseline of `out` |
| vinj_hi | 1.4 V | resting level of the injection plate |
| vinj_lo | vinj_hi minus the step | level of the plate while `inj` is high |
| vth | swept | absolute threshold, referred to ground |
| clk | 10 MHz, 1.2 V | sequencer clock |

After power-up, wait at least 20 ms before the first measurement. The channel settles to its baseline within 1% in 8.0 to 11.4 ms over the corners (`startup`, extracted run), and the holder keeps moving slowly for a few of its 3.6 ms time constants after that.

## The injection step and its charge

While `inj` is high, the far plate of Cinj sits at vinj_lo. The rising edge of `inj` therefore injects a charge Q = Cinj x (vinj_hi - vinj_lo) into the CSA input, and the shaped pulse follows about 2 us later. When `inj` falls, the plate climbs back to vinj_hi through a current-starved path of about 47 nA, so the opposite charge arrives slowly and the channel stays linear (about 12 us for 10 fC, `model` bench, injection block at tt).

Cinj is one cap_cmim of 5.72 um by 5.72 um, 50.0 fF at the typical corner (`model` bench, injection block at tt). Its value is known only to the MIM capacitance tolerance of the process, which is about +-10% between the kit's corners. The output per volt of step is set by the ratio of Cinj to C2 and is therefore nearly free of the MIM spread, but a gain quoted in mV/fC through the injection carries the full error of the Cinj that is assumed. We use the nominal 50 fF unless a process-monitor value of the MIM capacitance per area is available for the wafer, and we read a gain outside its window by a margin below 10% as a MIM deviation of the wafer rather than as a channel fault, provided every channel of the die moves together.

Steps of 20 to 560 mV give 1 to 28 fC. A step must be changed only while `inj` is low and after `done` has risen.

## The threshold scan

The sequencer takes the tester's `start`, `strobe`, `strobe_count` and `clk`, passes exactly `strobe_count` strobes to `inj`, and counts the rising edges of `hit` until its count window closes. The window closes 50 us after the last `inj` fall or 5 us after the last `inj` rise, whichever is later, and `done` then rises with the count held.

| Setting | Value | Reason |
|---|---|---|
| strobe high time | 5 to 10 us | the pulse peaks 2.34 us after `inj` rises at the slow corner |
| strobe period | at least the high time plus 12 us per 10 fC plus 15 us | the plate returns after `inj` falls, and the channel must be back at its baseline before the next strobe |
| strobe count | 160 or more a point, six points from -1.8 to +1.8 sigma | the fitted sigma then has a standard error of about 5% |
| threshold steps | 0.2 mV or finer near the 50% point | the noise sigma at `out` is 0.5 to 1 mV |
| count window | set by the sequencer | the tester waits for `done` before it reads the count or moves vth or the step |

For each vth setting the tester raises `start`, waits for `done`, reads `count` and moves to the next vth. With 10 fC and 30 us strobes, a point of 100 strobes takes about 3.1 ms. The sequencer's inputs pass through two-flop synchronisers, which sets these rules:

- `start` must rise at least 3 clocks after `rst_n` is released and at least 3 clocks after `done`, and a `start` during a run is ignored, not queued.
- The first strobe must rise at least 1 us after `start`. A strobe that is high when the start is seen, or that rises within about 150 ns after it, is skipped, and the run then waits for one more strobe than the tester may send.
- A strobe is passed at its full length and never cut short. Strobes shorter than 5 us lose charge, because the plate's return begins when `inj` falls (10 fC reads 1.9% low with a 1 us strobe, schematic test-mode run at tt).
- The strobe count should be 511 or less. The count saturates at 1023, so with a larger strobe count a channel that fires twice a strobe cannot be told from a clean one.

Under a train of strobes the baseline holder settles a few millivolts away from its idle level, because its input stage saturates on the large positive pulse and not on the slower return. The holder's loop has a time constant of about 3.6 ms, so the pulse peak climbs for about 10 ms of strobes. The sequencer bench's model run shows it 7.8 mV higher after 450 strobes of 3.7 fC every 25 us than after a single pulse (sequencer bench at tt, run folder build/runs/seq_r29). A scan should therefore begin with a settling run of at least 400 strobes, keep one strobe period for every point of an S-curve, and leave no pause between points. A point of 160 strobes lasts 4 ms, over which the peak can still move by a fraction of the noise, and that drift widens the curve: in a first bench run whose thresholds stayed fixed during each point, the fitted sigma read 1.67 times the noise. The bench therefore lets vth follow the drift recorded by its settling run, and a tester that cannot do so must settle for 20 ms or more before the first point.

## The 50% point and the noise

The count fraction against vth follows p = 0.5 erfc((vth - v50) / (sqrt(2) sigma)). We fit v50 and sigma by least squares (`galdre.scurve.fit`, which refuses a flat or garbled curve). v50 is the threshold at which the injected charge is seen half of the time, and sigma is the channel's noise at `out`, referred to the pulse peak.

The noise in electrons is ENC = sigma / (k G x 1.602e-19 C), with G the gain in V/C from the next section and k the ratio of the S-curve's sigma to the noise at `out` at one instant. A continuous-time discriminator fires on the largest value of the noisy pulse top, whose spread is narrower than the noise at one instant, but for a pulse of 30 noise sigmas or more the top is so sharply curved that the difference stays within 1.6%: k is 0.996 for white parallel noise and 0.985 to 0.993 for white series noise at 30 to 300 sigmas (`python3 -m galdre.scurve`, CR-RC2 response with tau of 0.96 us, 20000 trials each). We take k = 1.00, with an uncertainty of 0.02 from the noise mix, which adds to the fit's own standard error. With six points of 160 strobes that error is about 5%, and with ten points of 16 strobes it was about 16%.

The sequencer bench checks this on the model with the sequencer co-simulated, at tt and 27 C on both sides: the S-curve sigma is 0.687 +- 0.034 mV against 0.651 mV from the noise deck's ENC of 81.7 e at the same corner and temperature, a ratio of 1.06 +- 0.05, with every block drawn and extracted (sequencer bench at tt, run folder build/runs/seq_6; 0.690 +- 0.034 against 0.657 mV with only the front end drawn, run folder build/runs/seq_r29). The earlier bench's 0.521 mV, 21% low, was binomial scatter of about 1.3 standard errors, plus a bias of about 4% that comes from judging each point against the mean of its own 16 noisy pulses (a Monte Carlo of that scan with `galdre.scurve.fit`, 2000 scans). With 160 strobes a point that bias falls below 1%.

## Gain from two charges

Take S-curves at two steps, for example 100 mV and 400 mV (5 and 20 fC at 50 fF). The gain is G = (v50,2 - v50,1) / (Q2 - Q1). The difference cancels the baseline, the discriminator's offset and hysteresis, and the holder's shift, so only Cinj's tolerance remains in the result. The baseline itself is v50 at zero charge, extrapolated from the two points.

## Pass and fail

| Figure | Pass | Source of the limit |
|---|---|---|
| count far below the threshold | equal to the strobe count | sequencer and discriminator work |
| count far above the threshold | 0 | no double firing and no noise hits |
| gain from two charges, nominal Cinj | 45 to 55 mV/fC, widened by the Cinj tolerance | gain row |
| ENC without detector | below the datasheet's ENC with 3 pF | noise row |
| threshold dispersion across a die | 0.1 fC sigma or less (stretch) | threshold dispersion row |
| S-curve shape | monotonic within its binomial noise | |

## What the procedure cannot see

- The detector. Its capacitance and leakage are absent, so the ENC with 3 pF and 20 pA, the pole-zero tracking of leakage and the baseline shift with leakage are not measured. They rest on the simulations in the datasheet.
- The absolute value of Cinj. A MIM deviation of the wafer and a gain error of the channel look the same.
- The peaking time. The S-curve measures amplitude only. A scan of the strobe's delay against a second, delayed strobe is not part of this procedure.
- Linearity beyond the step range of the tester's injection source, and any nonlinearity of Cinj itself.
- The stability of the CSA with the detector bonded, which is only simulated.
