# Galdre

Galdre is one readout channel for a CdTe pixel spectrometer on IHP SG13G2. It turns the charge of one pixel into a shaped pulse of 50 mV/fC with a 2 us peaking time and fires a continuous-time discriminator on it. A pole-zero stage built from copies of the CSA's own reset transistor and feedback capacitor makes the pulse independent of detector leakage. On-chip injection and a test-mode sequencer let a tester characterise every channel with no detector attached. The analog channel runs from 3.3 V on sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors. The sequencer, the `hit` output and the `inj` strobe are in the 1.2 V domain. A Verilog-A model of the channel, whose parameters come from block simulations at each corner, carries the long records. The [datasheet](doc/datasheet.md) describes the IP for an integrator, and the [tester procedure](doc/tester_procedure.md) tells a test engineer how to characterise it.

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

## Results

Each cell gives the schematic figure, then the extracted one, and where the model gives the figure it comes first (model / schematic / extracted). The model figures are from the `model` bench runs that `make linearity` made at each corner (build/linearity/run_CORNER, with the bench of commit 73a33d5, whose model agreement the CI run repeats to the last digit), with 3 pF and 20 pA: the gain and peaking time of their 10 fC pulse and the INL of the 112-charge record. The extracted figures, and the model-agreement, sequencer and flow rows, are from `.ci/run` on a clean clone of commit 5fa7296 with an empty HOME (green, 32 min 0 s on 8 cores), whose `signoff run signoff/galdre.toml` simulates every bench with the drawn front end extracted from its layout and the other blocks from their schematics; its figures of the earlier rows are those of the clean-clone run of commit 6f56e67 to the last digit. The schematic figures are from `signoff sim signoff/galdre.toml` of every bench with `--schematic` and the same benches (run folders build/runs/schematic_final and, for dispersion, startup and stability, build/runs/schematic_final2). Slow is ss, 3.0 V, -40 C with resistors and capacitors wcs; fast is ff, 3.6 V, 85 C with bcs. Rows with leakage give the worse of 0 and 20 pA, the noise rows are at 85 C, and rows with mismatch give the worst of their samples. A dash marks a schematic run without a figure: linearity at slow was stopped after 27 minutes with five of its ten charges run, each of whose operating points had fallen back to the transient, and stability at slow had not finished when this table was written. The extracted figures are the signed-off ones.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Tester steps of 10, 1 and 10 fC through the sequencer, hits counted with vth near 4 fC | exactly 2 | — / 2 | — / 2 | — / 2 | met |
| Charge gain with 3 pF (mV/fC) | 45 to 55 | 49.78 / 49.62 / 49.55 | 45.41 / 45.30 / 45.24 | 55.03 / 54.77 / 54.72 | met |
| Peaking time (us) | 1.6 to 2.4 | 1.953 / 1.966 / 1.964 | 2.320 / 2.331 / 2.332 | 1.620 / 1.633 / 1.630 | met |
| INL from 0.25 to 28 fC, 20 pA (% of full scale) | 1 | 0.010 / 0.001 / 0.038 | 0.027 / — / 0.012 | 0.009 / 0.019 / 0.015 | met |
| ENC with 3 pF and 20 pA at 85 C (e rms) | 150 | 97.8 / 91.0 | 99.5 / 93.7 | 97.6 / 89.4 | met |
| ENC, stretch (e rms) | 100 | 97.8 / 91.0 | 99.5 / 93.7 | 97.6 / 89.4 | met |
| Undershoot after 28 fC (% of peak) | 1 | 0.050 / 0.014 | 0.023 / 0.010 | 0.006 / 0.007 | met |
| Baseline shift, 0 to 20 pA (% of 28 fC peak) | 1 | 0.002 / 0.002 | 0.001 / 0.059 | 0.001 / 0.003 | met |
| Test-mode gain error, worst of 8 mismatch samples (%) | 3 | 0.97 / 0.77 | 0.67 / 0.58 | 1.23 / 0.97 | met |
| Power, idle at 3.3 V (mW) | 2.0 | 1.86 / 1.86 |  |  | met |
| Threshold dispersion, 16 mismatch samples (fC sigma, stretch) | 0.1 | 0.065 / 0.104 |  |  | missed extracted (stretch) |
| Phase margin, CSA, worse of detector and test mode (deg) | 45 | 94.6 / 84.4 | — / 82.9 | 95.5 / 85.9 | met |
| Phase margin, gain stage (deg) | 45 | 101.0 / 98.6 | — / 98.7 | 99.2 / 98.2 | met |
| Phase margin, worst shaper loop (deg) | 45 | 66.5 / 66.5 | — / 77.7 | 55.2 / 55.2 | met |
| Phase margin, baseline holder (deg) | 45 | 89.5 / 89.5 | — / 89.3 | 89.8 / 89.8 | met |
| Start-up to baseline within 1% (ms) | 50 | 10.3 / 10.3 | 11.3 / 11.4 | 8.0 / 8.0 | met |
| Model against the transistors, peak amplitude, worst of 1, 5, 10, 20 and 28 fC (%) | 2 | 0.50 | 0.39 | 0.69 | met |
| Sequencer bench failures (reset test, directed runs, threshold scan of the model) | 0 | 0 | | | met |
| Sequencer flow, worst setup slack at slow and fast with 5% derate (ns) | 0 or more | 78.88 | | | met |
| Sequencer flow, worst hold slack at slow and fast with 5% derate (ns) | 0 or more | 0.113 | | | met |
| Sequencer flow, routing violations | 0 | 0 | | | met |

`signoff run signoff/front_end.toml` checks the drawn front end alone (same CI run): DRC, LVS and extraction pass, the cell is 28899 um2 (201.5 x 143.4 um), and its charge gain from `in` with 3 pF to the gain-stage output is 23.62, 21.91 and 25.57 mV/fC at tt, slow and fast against 21.1 to 25.8, the channel's window over the shaper's gain at tt. The schematic runs predate the sequencer, so the tester-steps row has no schematic figure, and the model, sequencer and flow rows have none either. The sequencer and flow rows hold at one corner, because the RTL runs in Icarus and the flow times the routed sequencer at the kit's slow and fast Liberty corners itself.

`signoff run signoff/bias.toml` checks the drawn bias block alone in the same way: DRC, LVS and extraction pass, the cell is 118815 um2, and the worst of its five block currents is 3.13, 2.40 and 3.83% from nominal at tt, slow and fast against a limit of 5%. Its MOS capacitors are two fingers each and its filter resistors two folded segments each, so the extracted block holds 133 transistors and 11 resistors.

Four planted faults are each caught in the faults stage of the same `.ci/run`: a shaper R2 with one segment left out (gain at slow 44.49 mV/fC, signoff/galdre.toml), the layout's Mf source moved onto the CSA output (LVS, signoff/front_end.toml), the channel's input wire load written as 30 pF instead of 30 fF, which the model's block benches do not see (model agreement 10.71, 7.60 and 8.67% at tt, slow and fast), and a sequencer that passes one strobe too many (22 sequencer-bench failures). That run took 32 minutes, over the 30 that CI aims at (design notes, CI time).

![The drawn front end](doc/front_end_layout.png)

The picture is made by `make layout-png` (layout/front_end_png.py) from the GDS that `make layout` writes with layout/front_end.py. The twelve Rd segments run along the top. Below them are the Cf and Cpz array with its dummy ring, and C2 and the gain stage's compensation capacitor at its right. Under the array sit the row of Mf and the twenty Mpz units with their dummies, then M1's fingers with the vrefpz replica interleaved, and the CSA load. The gain stage and the folding sinks are at the right.

At the crossings of the ranges (`make crossings`, doc/crossings.md) the channel misses the gain window at both crossings of passives against transistors and the peaking-time window at the slow one (1.583 us); the design notes (R13) show that the kit's passives alone fill those windows. The rows not met (these crossings and the threshold-dispersion stretch row) are listed in `signoff/pending` with their figures and reasons.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| in | inout | 3.3 V | Detector input, DC at the CSA input level (2.62 V at tt, 3.3 V, in the operating point of `signoff sim signoff/galdre.toml channel --corner tt`) |
| out | output | 3.3 V | Shaped output, baseline at vbl, positive pulses of 50 mV/fC, drives up to 1 pF |
| hit | output | 1.2 V | High while out is above vth |
| vth | input | 3.3 V | Discriminator threshold, absolute |
| vbl | input | 3.3 V | Baseline reference, typically 0.8 V |
| iref | input | 3.3 V | Reference current, 5 uA into the channel |
| vinj_hi, vinj_lo | input | 3.3 V | Tester levels of the injection step (vinj_hi above vinj_lo) |
| inj | input | 1.2 V | While high, the far plate of Cinj sits at vinj_lo |
| vdd, vss | supply | | 3.0 to 3.6 V and ground |
| vddd | supply | | 1.08 to 1.32 V for the level shifters and the sequencer |

A strobe injects -Cinj (vinj_hi - vinj_lo) with Cinj = 50 fF. When `inj` falls, the plate returns to `vinj_hi` at about 50 nA, so the opposite charge reaches the CSA at 0.82 nA, over about 12 us for each 10 fC (`signoff sim spice/tb/blocks.toml injection_tb --corner tt`, and the `function` bench at tt). Change `vinj_lo` only while `inj` is low, and keep `inj` low for about 12 us per 10 fC of step plus 15 us before the next strobe (the `function` bench uses 10 us high and 30 us low for 10 fC). The sequencer's ports and timing are in the datasheet; in normal use it drives `inj` from the tester's strobes.

## Running it

The sign-off tool `signoff` is needed, with ngspice, OpenVAF, Icarus Verilog, the stock OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make function      # main job: the function bench at typical, with the sequencer co-simulated
make test          # the tests of the Python measurements
```

Both targets first make a Python environment in `build/venv` with numpy, scipy, matplotlib and pytest. `make bench BENCH=channel CORNER=slow` runs one bench at one corner. `make layout` draws the front end into `build/layout/front_end.gds` with the kit's PCells (through `$PYTHON_EXE`, which has the klayout module), `make model` compiles the Verilog-A model with OpenVAF, `make sequencer` compiles the RTL with Icarus for the function bench's `d_cosim`, and `make signoff` runs the whole sign-off of the channel with that layout extracted. Outside CI, `make linearity` runs the `model` bench at each corner and records the model's full linearity curve (build/linearity, doc/inl.png), `make flow` runs the sequencer's OpenROAD flow into build/flow, and `make crossings` runs every block and channel bench once at the crossings of the ranges and writes doc/crossings.md. The datasheet's other plots come from doc/plots.py with the run folders that the datasheet names. `.ci/run` is what CI runs: the tests, the layout, the model and the sequencer, and both sign-off configurations, then it prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block (`csa`, `pz_gain`, `shaper`, `blh`, `discriminator`, `injection`, `bias`), the drawn cell `front_end` that holds `csa` and `pz_gain`, and the top level `channel` |
| `layout/` | The KLayout scripts that draw `front_end` and `bias` from the kit's PCells, their shared helpers, and the script that pictures the front end |
| `spice/tb/` | Block testbenches |
| `model/` | The Verilog-A model of the channel |
| `rtl/` | The test-mode sequencer in SystemVerilog |
| `flow/` | The script, configuration and constraints of the sequencer's OpenROAD flow |
| `benches/` | The channel benches of the sign-off, plain ngspice decks, the front end's own bench, the sequencer's testbenches and decks, the model's block decks (`benches/model/`), and the crossings configuration |
| `galdre/` | Waveform measurements, the post-processing of the benches, the model and sequencer benches, the model's parameter fits, the S-curve fit and the line spectrum |
| `tests/` | Tests of the measurements; hand-written inputs in `tests/cases/`; the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the channel and of the drawn leaves (`front_end`, `bias`), the locked limits and the pending list |
| `doc/` | The datasheet and the tester procedure with their plots (doc/plots.py, doc/inl.png from `make linearity`), design notes, the design review table, the crossings table (generated by `make crossings`) and the picture of the layout |
