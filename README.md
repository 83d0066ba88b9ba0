# Galdre

Galdre is one readout channel for a CdTe pixel spectrometer on IHP SG13G2. It turns the charge of one pixel into a shaped pulse of 50 mV/fC with a 2 us peaking time and fires a continuous-time discriminator on it. A pole-zero stage built from copies of the CSA's own reset transistor and feedback capacitor makes the pulse independent of detector leakage. On-chip injection lets a tester characterise every channel with no detector attached. The analog channel runs from 3.3 V on sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors. The `hit` output and the `inj` strobe are in the 1.2 V domain.

```
 vinj_hi, vinj_lo --[switch]--||-- Cinj                      +--------------- blh <-----------------+
         inj (1.2 V) --^        |                             v                                      |
                                v                             |                                      |
 in (3 pF, 0-20 pA) ---------> csa -----> Cpz, Mpz -----> gain stage -----> RC^2 shaper ---+--> out --+
                          M1, Cf || Mf   20 x Cf, 20 x Mf   Rd || C2       2 poles, R2/R1  |
                                                                                           +--> discriminator --> hit (1.2 V)
                                                                                                      ^ vth
```

## Results

The figures below are from one `signoff run signoff/galdre.toml` on the schematic netlists, with wire loads estimated. Slow is ss, 3.0 V, -40 C with resistors and capacitors wcs; fast is ff, 3.6 V, 85 C with bcs. Rows with leakage are the worse of 0 and 20 pA; the noise rows are at 85 C.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Tester steps of 10, 1 and 10 fC, hits with vth near 4 fC | exactly 2 | 2 | 2 | 2 | met |
| Charge gain with 3 pF (mV/fC) | 45 to 55 | 49.59 | 45.29 | 54.72 | met |
| Peaking time (us) | 1.6 to 2.4 | 1.975 | 2.341 | 1.641 | met |
| INL from 0.25 to 28 fC, 20 pA (% of full scale) | 1 | 0.0012 | 0.013 | 0.021 | met |
| ENC with 3 pF and 20 pA at 85 C (e rms) | 150 | 148.4 | 145.7 | 154.1 | missed at fast |
| ENC, stretch (e rms) | 100 | 148.4 | 145.7 | 154.1 | missed (stretch) |
| Undershoot after 28 fC (% of peak) | 1 | 0.036 | 0.030 | 0.010 | met |
| Baseline shift, 0 to 20 pA (% of 28 fC peak) | 1 | 0.0016 | 0.0072 | 0.0008 | met |
| Test-mode gain error, worst of 8 mismatch samples (%) | 3 | 0.62 | 0.39 | 0.87 | met |
| Power, idle at 3.3 V (mW) | 2.0 | 1.86 | | | met |
| Threshold dispersion, 16 mismatch samples (fC sigma, stretch) | 0.1 | 0.045 | | | met |
| Phase margin, CSA, worse of detector and test mode (deg) | 45 | 106 | 108 | 130 | met |
| Phase margin, gain stage (deg) | 45 | 104 | 105 | 102 | met |
| Phase margin, worst shaper loop (deg) | 45 | 66 | 78 | 55 | met |
| Phase margin, baseline holder (deg) | 45 | 90 | 90 | 90 | met |
| Start-up to baseline within 1% (ms) | 50 | 10.1 | 11.9 | 8.1 | met |
| Model against transistors, sequencer bench, flow | | | | | not built |

Rows not met yet, and the parts of the specification not built yet (the drawn front end, the Verilog-A model, the sequencer and its flow, the planted faults), are listed in `signoff/pending` with their reasons.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| in | inout | 3.3 V | Detector input, DC at the CSA input level (about vdd - 0.7 V) |
| out | output | 3.3 V | Shaped output, baseline at vbl, positive pulses of 50 mV/fC, drives up to 1 pF |
| hit | output | 1.2 V | High while out is above vth |
| vth | input | 3.3 V | Discriminator threshold, absolute |
| vbl | input | 3.3 V | Baseline reference, typically 0.8 V |
| iref | input | 3.3 V | Reference current, 5 uA into the channel |
| vinj_hi, vinj_lo | input | 3.3 V | Tester levels of the injection step (vinj_hi above vinj_lo) |
| inj | input | 1.2 V | While high, the far plate of Cinj sits at vinj_lo |
| vdd, vss | supply | | 3.0 to 3.6 V and ground |
| vddd | supply | | 1.08 to 1.32 V for the level shifters |

A strobe injects -Cinj (vinj_hi - vinj_lo) with Cinj = 50 fF. When `inj` falls, the plate returns to `vinj_hi` at about 50 nA, so the opposite charge reaches the CSA at 0.82 nA, over about 12 us for each 10 fC (`signoff sim spice/tb/blocks.toml injection_tb --corner tt`, and the `function` bench at tt). Change `vinj_lo` only while `inj` is low, and keep `inj` low for about 12 us per 10 fC of step plus 15 us before the next strobe (the `function` bench uses 10 us high and 30 us low for 10 fC).

## Running it

The sign-off tool `signoff` is needed, with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make function      # main job: the function bench at typical
make test          # the tests of the Python measurements
```

Both targets first make a Python environment in `build/venv` with numpy, scipy and pytest. `make bench BENCH=channel CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off. `.ci/run` is what CI runs.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block (`csa`, `pz_gain`, `shaper`, `blh`, `discriminator`, `injection`, `bias`) and the top level `channel` |
| `spice/tb/` | Block testbenches |
| `benches/` | The channel benches of the sign-off, plain ngspice decks |
| `galdre/` | Waveform measurements and the post-processing of the benches |
| `tests/` | Tests of the measurements; hand-written inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design review table |
