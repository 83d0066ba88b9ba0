# Galdre readout channel

Galdre is one readout channel for a CdTe pixel spectrometer on IHP SG13G2. A charge-sensitive amplifier with a single PMOS input and continuous transistor reset integrates the detector charge. A pole-zero stage built from twenty copies of the CSA's own reset transistor and feedback capacitor differentiates it, so that the pulse does not depend on detector leakage, and an RC² shaper gives a 2 us peaking time at 50 mV/fC. A slow baseline holder keeps the output at its reference, and a continuous-time discriminator fires `hit`. On-chip injection and a small test-mode sequencer let a tester characterise every channel with no detector attached.

The analog channel runs from 3.3 V on the kit's sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors. The sequencer and the `hit` and `inj` logic run from the 1.2 V core supply on the kit's standard cells. Every block is drawn from the kit's PCells as its own leaf: the CSA with the pole-zero and gain stage as `front_end`, and `shaper`, `blh`, `discriminator`, `injection` and `bias`.

## Block diagram

```
 vinj_hi, vinj_lo --[switch]--||-- Cinj                      +--------------- blh <-----------------+
         inj (1.2 V) --^        |                             v                                      |
                                v                             |                                      |
 in (3 pF, 0-20 pA) ---------> csa -----> Cpz, Mpz -----> gain stage -----> RC^2 shaper ---+--> out --+
                          M1, Cf || Mf   20 x Cf, 20 x Mf   Rd || C2       2 poles, R2/R1  |
                                                                                           +--> discriminator --> hit (1.2 V)
                                                                                                      ^ vth
 tester: clk, rst_n, start, strobe, strobe_count --> sequencer --> inj;   hit --> sequencer --> count, done
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| in | inout | 3.3 V | Detector input for negative charge (electrons, a current out of `in`), with leakage out of `in`; DC at the CSA input level (2.62 V at tt) |
| out | output | 3.3 V | Shaped output, baseline at vbl, positive pulses, drives up to 1 pF |
| hit | output | 1.2 V | High while out is above vth |
| vth | input | 3.3 V | Discriminator threshold, absolute |
| vbl | input | 3.3 V | Baseline reference, 0.8 V. Sinks 0.32 to 0.55 uA per channel from the shaper's reference divider (tt 0.43, slow 0.32, fast 0.55; `signoff sim spice/tb/blocks.toml shaper_tb --corner tt,slow,fast`, schematic, `ivbl_ua`), so its source must sink that current |
| iref | input | 3.3 V | Reference current, 5 uA into the channel |
| vinj_hi, vinj_lo | input | 3.3 V | Tester levels of the injection step, vinj_hi above vinj_lo |
| inj | input | 1.2 V | While high, the far plate of Cinj sits at vinj_lo (driven by the sequencer) |
| vdd, vss | supply | | 3.0 to 3.6 V and ground |
| vddd | supply | | 1.08 to 1.32 V for the level shifters and the sequencer |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd (V) | 3.0 | 3.3 | 3.6 |
| vddd (V) | 1.08 | 1.2 | 1.32 |
| Temperature (C) | -40 | 27 | 85 |
| Detector capacitance (pF) | | 3 | |
| Detector leakage, out of `in` (pA) | 0 | | 20 |
| iref (uA) | | 5 | |
| vbl (V) | | 0.8 | |
| Input charge, negative (electrons, a current out of `in`) (fC) | 0.25 | | 28 |
| Sequencer clock (MHz) | | 10 | |

The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors and capacitors wcs) and fast (ff, 3.6 V, 85 C, resistors and capacitors bcs), with vddd at 1.2, 1.08 and 1.32 V.

## Electrical characteristics

Min and max are over the three corners, with 0 and 20 pA where a row has leakage. Every transistor figure is from the channel with all six leaves extracted: the whole `signoff run signoff/galdre.toml` in `.ci/run` on a clean clone of commit a54f669 ("CI run" below). Model figures are from the Verilog-A model with the parameters that the `model` bench takes from block simulations of the extracted leaves at each corner; the block figures at the end of the table are from the same benches in the `make linearity` runs.

| Characteristic | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| Charge gain with 3 pF (mV/fC) | 45.25 (slow) | 49.51 | 54.63 (fast) | 45 to 55 | extracted, CI run, `channel` |
| Peaking time (us) | 1.633 (fast) | 1.965 | 2.328 (slow) | 1.6 to 2.4 | extracted, CI run, `channel` |
| Peaking time, slow corner at 85 C and fast corner at -40 C (us) | 1.578 (fast, -40 C) | | 2.402 (slow, 85 C) | 1.6 to 2.4 (not met) | extracted, CI run, `channel` |
| Charge gain, slow corner at 85 C and fast corner at -40 C (mV/fC) | 45.07 (slow, 85 C) | | 54.89 (fast, -40 C) | 45 to 55 | extracted, CI run, `channel` |
| INL, 0.25 to 28 fC, 20 pA (% of full scale) | 0.003 (tt) | 0.003 | 0.030 (fast) | 1 | extracted, CI run, `linearity` (ten charges) |
| INL, 0.25 to 28 fC in 112 steps (% of full scale) | 0.009 (fast) | 0.010 | 0.028 (slow) | | model, `make linearity` |
| ENC with 3 pF and 20 pA at 85 C (e rms) | 88.6 (fast) | 90.3 | 92.9 (slow) | 150, stretch 100 | extracted, CI run, `noise` (.noise estimate) |
| Undershoot after 28 fC (% of peak) | | 0.010 | 0.024 (slow) | 1 | extracted, CI run, `leakage` |
| Baseline shift, 0 to 20 pA (% of 28 fC peak) | | 0.001 | 0.003 (fast) | 1 | extracted, CI run, `baseline` |
| Test-mode gain error, 8 mismatch samples (%) | | 1.46 | 1.75 (fast) | 3 | extracted, CI run, `testmode` |
| Power, idle at 3.3 V (mW) | | 1.86 | | 2.0 | extracted, CI run, `power` |
| Threshold dispersion, 16 mismatch samples (fC sigma) | | 0.0337 | | 0.1 (stretch) | extracted, CI run, `dispersion`; 0.0438 over 64 samples outside CI |
| Phase margin, CSA, with and without detector (deg) | 84.0 (slow) | 85.3 | 86.6 (fast) | 45 | extracted, CI run, `stability` |
| Phase margin, gain stage (deg) | 98.2 (fast) | 98.8 | 99.0 (slow) | 45 | extracted, CI run, `stability` |
| Phase margin, worst shaper loop (deg) | 51.1 (fast) | 61.3 | 71.6 (slow) | 45 | extracted, CI run, `stability` |
| Phase margin, baseline holder (deg) | 88.1 (slow) | 88.3 | 88.7 (fast) | 45 | extracted, CI run, `stability` |
| Start-up to baseline within 1% (ms) | 8.0 (fast) | 10.7 | 11.9 (slow) | 50 | extracted, CI run, `startup` |
| Hits of three strobes (10, 1, 10 fC, vth near 4 fC) counted by the sequencer | 2 | 2 | 2 | exactly 2 | extracted, CI run, `function` (d_cosim) |
| Model against transistors, peak amplitude, worst of 1 to 28 fC (%) | 0.38 (slow) | 0.50 | 0.68 (fast) | 2 | model and extracted, CI run, `model` |
| Discriminator hysteresis (mV) | 4.23 (slow) | 5.44 | 6.37 (fast) | | extracted, `model` bench, discriminator deck |
| Discriminator delay, 50 mV overdrive (ns) | 105.4 (slow) | 113.8 | 121.0 (fast) | | extracted, `model` bench, discriminator deck |
| Injection capacitance Cinj (fF) | 45.4 (fast) | 50.2 | 55.2 (slow) | | extracted, `model` bench, injection deck |
| Plate return current after inj falls (nA) | 47.1 (slow) | 48.2 | 48.6 (fast) | | extracted, `model` bench, injection deck |

The ENC is estimated from ngspice's `.noise` of the whole channel, since its devices are silent in a transient. The CI run's tt column of each row is the typical value. The test-mode row takes the worst of 8 mismatch samples at each corner, and its typical value is the worst at tt; the dispersion row is at tt only.

## Plots

Output pulses at 1, 5, 10, 20 and 28 fC with 3 pF and 20 pA, every leaf extracted, at tt (the transistor side of the `model` bench run that `make linearity` made at tt, build/linearity/run_tt):

![Pulses](pulses.png)

INL of the model at the three corners, 112 charges from 0.25 to 28 fC (`make linearity`):

![INL](inl.png)

Output noise density at fast and 85 C with 3 pF and 20 pA, every leaf extracted (`signoff sim signoff/galdre.toml noise --corner fast`, run folder build/runs/noise_fast6, ENC 88.6 e):

![Noise](noise.png)

S-curve of the model with the sequencer in d_cosim at tt, six points of 160 strobes of 3.7 fC with 3 pF and 20 pA, against vth less the mean peak of the pulses each point saw. The model's parameters come from the block decks with every leaf extracted, and its input noise is sized from the ENC of the noise deck at 27 C (81.7 e), which gives 0.651 mV at `out`; the fit reads 0.687 +- 0.034 mV (4.98%), and its 50% point lies 3.27 mV below the pulse peak against 3.61 mV for the noiseless model. The holder settles 8.3 mV higher under a train of 450 strobes every 25 us than after one pulse, and vth follows that drift during the scan (`signoff sim signoff/galdre.toml sequencer --corner tt`, run folder build/runs/seq_6, 428 CPU seconds):

![S-curve](scurve.png)

Simulated line spectrum of 241Am, 57Co and 137Cs from the model's response at tt (build/linearity/tt.txt) and the ENC at fast and 85 C (88.6 e), with CdTe's Fano factor of 0.14 (`python3 -m galdre.spectrum` through doc/plots.py). The 661.7 keV line is 1.76 keV wide, against 0.92 keV from the electronic noise alone:

![Spectrum](spectrum.png)

## Test-mode sequencer

The sequencer (rtl/sequencer.sv) passes `strobe_count` tester strobes to `inj` and counts the rising edges of `hit` while its window is open. Its inputs pass through two-flop synchronisers, and `inj` is a register output that follows the synchronised strobe for its full length.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 10 MHz tester clock |
| rst_n | input | 1 | Asynchronous reset, active low, released through two flops |
| start | input | 1 | A rising edge while idle or done begins a run; ignored during a run |
| strobe | input | 1 | Tester strobe, asynchronous |
| strobe_count | input | 10 | Strobes to pass, sampled at start |
| hit | input | 1 | Discriminator output, asynchronous |
| inj | output | 1 | High while a passed strobe is high |
| count | output | 10 | Hit edges in the window, saturating at 1023, held once done is high |
| done | output | 1 | Low from start until the window closes |

| Timing | Value |
|---|---|
| Input synchroniser latency | 2 to 3 clocks |
| Window close after the last inj rise, at least | 50 clocks (5 us) |
| Window close after the last inj fall, at least | 500 clocks (50 us) |
| Window close | the later of the two |
| Start after reset release or after done, at least | 3 clocks |
| First strobe after start, at least | 1 us |

The 5 us wait covers the slow corner's peak 2.34 us after `inj` rises, with the comparator and synchroniser delay. The 50 us wait covers the plate's return after `inj` falls, which is within 1 mV of vinj_hi 39.4 us after a 28 fC step at every corner, so a tester that changes vinj_lo on `done` moves no charge. The sequencer bench checks these with directed runs, a reset test in Icarus, and a threshold scan around the model (`sequencer` row). The tester procedure (tester_procedure.md) gives the rules for strobe length and period.

The stock OpenROAD flow routes the sequencer on the kit's standard cells (flow/run.sh, `CORNERS = slow fast`, 5% derate in the SDC): 343 cells, a worst setup slack of 78.88 ns and a worst hold slack of 0.113 ns over the slow and fast corners at 10 MHz, and no routing violation (CI run, `flow`, with NUM_CORES = 2).

## Model

model/channel.va describes the channel by its equations, in continuous time only, with the channel's ports. Its parameters at each corner come from block decks in benches/model, run by the `model` bench at that corner on the extracted leaves: the front end with the shaper as its load, the shaper with the channel's loads, the holder, the discriminator and the injection. None is taken from the channel's own pulses. The table gives them as the `make linearity` runs of the `model` bench found them.

| Parameter | Unit | tt | slow | fast |
|---|---|---|---|---|
| Cf | fF | 228.6 | 250.5 | 206.7 |
| Cin | pF | 1.483 | 1.495 | 1.490 |
| CSA open-loop gain |  | 7985 | 8777 | 5434 |
| CSA output conductance | uS | 0.596 | 0.596 | 0.800 |
| CSA output capacitance | pF | 1.654 | 1.650 | 1.611 |
| Mf current at the operating point, drain far off | pA | 21.1 | 22.7 | 21.0 |
| Mf slope factor |  | 1.572 | 1.550 | 1.612 |
| Cpz | pF | 4.500 | 4.911 | 4.063 |
| Rd | MOhm | 1.210 | 1.325 | 1.102 |
| C2 | pF | 0.677 | 0.752 | 0.598 |
| Gain-stage open-loop gain |  | 2257 | 3031 | 1658 |
| Shaper gain R2/R1 |  | 7.333 | 7.333 | 7.332 |
| Shaper pole frequency | krad/s | 1008 | 846 | 1222 |
| Shaper Q |  | 0.496 | 0.497 | 0.495 |
| Shaper third pole | ns | 17.1 | 15.2 | 19.4 |
| Holder rate | uA/(V s) | 30.4 | 38.9 | 26.8 |
| Holder range | nA | 10.57 | 10.44 | 10.74 |
| Holder input swing | mV | 63.4 | 51.4 | 71.6 |
| Discriminator hysteresis | mV | 5.44 | 4.23 | 6.37 |
| Discriminator delay, 50 mV overdrive | ns | 113.8 | 105.4 | 121.0 |
| Cinj | fF | 50.2 | 55.2 | 45.4 |
| Plate capacitance | pF | 3.01 | 3.31 | 2.71 |
| Plate return current | nA | 48.2 | 47.1 | 48.6 |

C2 and Rd are the model's effective elements from a fit of the front end's charge transfer between 2 kHz and 3 MHz (worst residual 2.2 to 2.8%), so they carry the extraction's parasitics. The CSA's upper limit is fitted with Mf and the Mpz taken out of its DC sweep and lies beyond the sweep at tt and fast; the channel's range at 28 fC is set elsewhere.

## Area and layout

Every block is drawn as its own leaf from the kit's PCells, one KLayout script each under `layout/`, and passes DRC, LVS and extraction in its own configuration (`signoff run signoff/CELL.toml`; areas from the CI run's `CELL.area_um2`). The channel's sign-off simulates all six extracted; the routes between the leaves are wire loads from a floorplan until the channel is assembled as one macro (design notes, floorplan).

| Leaf | Size (um) | Area (um2) | Holds |
|---|---|---|---|
| front_end | 201.5 x 143.4 | 28899 | CSA, pole-zero and gain stage |
| shaper | 526 x 246 | 129597 | RC² shaper, C1 and C2 in 112 MIM units with a dummy ring |
| blh | 222 x 129.8 | 28813 | baseline holder |
| discriminator | 78.5 x 57.2 | 4494 | discriminator and level shifter to 1.2 V |
| injection | 70.8 x 68.2 | 4829 | Cinj, its switch and the `inj` level shifter |
| bias | 437.4 x 271.6 | 118815 | reference mirrors and the filtered bias lines |

The six leaves hold 315447 um2, 0.315 mm2, most of it the shaper's capacitors and the bias block's 150 pF of MOS filter capacitors and 49 mm of rhigh.

![The drawn leaves](leaves_layout.png)

![Layout of front_end](front_end_layout.png)

## Rows not met

- At the crossings of passives against transistors, outside CI (`make crossings`, last run with only the front end drawn): the peaking time is 1.583 us at ss, -40 C and 3.0 V with bcs passives (limit 1.6), and the gain is 55.05 and 44.98 mV/fC at the two passive crossings (limits 55 and 45). The kit's passives alone fill both windows (design notes, R13). The CSA block testbench gives no figure at ss, -40 C and 3.0 V.
- The peaking time misses its window where the temperature adds to the passives' spread: 2.402 us at ss, 3.0 V and 85 C with resistors and capacitors wcs (limit 2.4), and 1.578 us at ff, 3.6 V and -40 C with them bcs (limit 1.6), extracted in the CI run. The gain holds there, at 45.07 and 54.89 mV/fC. No mix of the kit's resistors narrows the spread, and the route found is a bias that rises with temperature (design notes, Peaking time over temperature).
- The second peaking time (1 us on `tsel`) and the peak-and-hold stage are not built yet.
