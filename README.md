# Galdre

Galdre is one readout channel for a CdTe pixel spectrometer on IHP SG13G2. It turns the charge of one pixel into a shaped pulse of 50 mV/fC with a 2 us peaking time and fires a continuous-time discriminator on it. A pole-zero stage built from copies of the CSA's own reset transistor and feedback capacitor makes the pulse independent of detector leakage. On-chip injection and a test-mode sequencer let a tester characterise every channel with no detector attached. The analog channel runs from 3.3 V on sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors. The sequencer, the `hit` output and the `inj` strobe are in the 1.2 V domain. Every block is drawn from the kit's PCells as its own leaf, clean in DRC and LVS, and the channel is signed off with all six leaves extracted. A Verilog-A model of the channel, whose parameters come from block simulations at each corner, carries the long records. The [datasheet](doc/datasheet.md) describes the IP for an integrator, and the [tester procedure](doc/tester_procedure.md) tells a test engineer how to characterise it.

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

Each cell gives the schematic figure, then the extracted one, and where the model gives the figure it comes first (model / schematic / extracted). The extracted figures are from `.ci/run` on a clean clone of commit a54f669 in a fresh temporary folder with an empty HOME (`d=$(mktemp -d); git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) /usr/bin/time -v .ci/run`), which ran the README's two commands first and then every configuration; its `signoff run signoff/galdre.toml` simulates every bench with all six leaves extracted from their layouts (green; the six leaves' configurations SIGNOFF PASS, and the channel's SIGNOFF OPEN with 24 of its 26 rows met and the two peaking-time rows at the other end of the temperature range on the pending list). The figures of the rows that the clean clone of commit b0924a2 also ran are the same to the last digit shown, but for the test-mode gain error at fast (1.75 against 1.76%), whose bench now steps at most 40 ns. The schematic figures are from `signoff sim signoff/galdre.toml BENCH --schematic` of every bench at every corner, with the benches of commit 4b58d09 (run folders build/runs/sch_BENCH); the testmode deck has since taken a larger node shunt, which no schematic run has used. The model figures are from the `model` bench runs that `make linearity` made at each corner with every leaf extracted (build/linearity/run_CORNER, commit 2d63a9f's benches), with 3 pF and 20 pA: the gain and peaking time of their 10 fC pulse and the INL of the 112-charge record. Slow is ss, 3.0 V, -40 C with resistors and capacitors wcs; fast is ff, 3.6 V, 85 C with bcs. Rows with leakage give the worse of 0 and 20 pA, the noise rows are at 85 C, and rows with mismatch give the worst of their samples. The sequencer and flow rows hold at one corner, because the RTL runs in Icarus and the flow times the routed sequencer at the kit's slow and fast Liberty corners itself. A dash marks a schematic run without a figure: the schematic start-up run at tt stopped at 1.02 ms with "timestep too small" at the bias line `ibdisc`, while the extracted channel starts at every corner; that schematic failure was not traced. On the schematic the gain at fast is 55.01 mV/fC, 0.02% over the limit, and the extracted channel, which is what is signed off, is 54.63. The schematic figures of the last two rows are at 0 pA, from `signoff sim` of the channel bench in a scratch configuration with those two corners (run folder build/x20/split_sch), and there the gain at fast and -40 C is 55.28 mV/fC, over the limit, against 54.89 extracted.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Tester steps of 10, 1 and 10 fC through the sequencer, hits counted with vth near 4 fC | exactly 2 | 2 / 2 | 2 / 2 | 2 / 2 | met |
| Charge gain with 3 pF (mV/fC) | 45 to 55 | 49.74 / 49.84 / 49.51 | 45.41 / 45.52 / 45.25 | 54.94 / 55.01 / 54.63 | met |
| Peaking time (us) | 1.6 to 2.4 | 1.954 / 1.956 / 1.965 | 2.319 / 2.318 / 2.328 | 1.621 / 1.626 / 1.632 | met |
| INL from 0.25 to 28 fC, 20 pA (% of full scale) | 1 | 0.010 / 0.001 / 0.003 | 0.028 / 0.013 / 0.011 | 0.009 / 0.019 / 0.030 | met |
| ENC with 3 pF and 20 pA at 85 C (e rms) | 150 | 97.1 / 90.3 | 98.8 / 92.9 | 96.8 / 88.6 | met |
| ENC, stretch (e rms) | 100 | 97.1 / 90.3 | 98.8 / 92.9 | 96.8 / 88.6 | met (stretch) |
| Undershoot after 28 fC (% of peak) | 1 | 0.009 / 0.010 | 0.041 / 0.024 | 0.004 / 0.004 | met |
| Baseline shift, 0 to 20 pA (% of 28 fC peak) | 1 | 0.001 / 0.001 | 0.003 / 0.002 | 0.004 / 0.003 | met |
| Test-mode gain error, worst of 8 mismatch samples (%) | 3 | 0.73 / 1.46 | 0.46 / 1.20 | 0.99 / 1.75 | met |
| Power, idle at 3.3 V (mW) | 2.0 | 1.86 / 1.86 |  |  | met |
| Threshold dispersion, 16 mismatch samples (fC sigma, stretch) | 0.1 | 0.0594 / 0.0337 |  |  | met (stretch) |
| Phase margin, CSA, worse of detector and test mode (deg) | 45 | 95.3 / 85.3 | 94.6 / 84.0 | 96.0 / 86.6 | met |
| Phase margin, gain stage (deg) | 45 | 101.6 / 98.8 | 102.7 / 99.0 | 99.8 / 98.2 | met |
| Phase margin, worst shaper loop (deg) | 45 | 65.1 / 61.3 | 76.1 / 71.6 | 54.1 / 51.1 | met |
| Phase margin, baseline holder (deg) | 45 | 88.6 / 88.3 | 88.4 / 88.1 | 89.4 / 88.7 | met |
| Start-up to baseline within 1% (ms) | 50 | — / 10.7 | 12.0 / 11.9 | 8.2 / 8.0 | met |
| Model against the transistors, peak amplitude, worst of 1, 5, 10, 20 and 28 fC (%) | 2 | 0.50 | 0.38 | 0.68 | met |
| Sequencer bench failures (reset test, directed runs, threshold scan of the model) | 0 | 0 |  |  | met |
| Sequencer flow, worst setup slack at slow and fast with 5% derate (ns) | 0 or more | 78.88 |  |  | met |
| Sequencer flow, worst hold slack at slow and fast with 5% derate (ns) | 0 or more | 0.113 |  |  | met |
| Sequencer flow, routing violations | 0 | 0 |  |  | met |
| Peaking time, slow at 85 C and 20 pA, fast at -40 C and 0 pA (us) | 1.6 to 2.4 |  | 2.392 / 2.402 | 1.571 / 1.578 | missed (pending) |
| Charge gain with 3 pF, slow at 85 C and 20 pA, fast at -40 C and 0 pA (mV/fC) | 45 to 55 |  | 45.37 / 45.07 | 55.28 / 54.89 | met |

Each drawn leaf has its own configuration, `signoff run signoff/CELL.toml`, with DRC, LVS, extraction and one row on the figure that the channel's budget leans on most (same CI run; the window of each row and its reason are in the row's `about`):

| Leaf | Area (`CELL.area_um2`, um2) | Size (um) | Row | tt | slow | fast | Limit |
|---|---|---|---|---|---|---|---|
| front_end | 28899 | 201.5 x 143.4 | charge gain from `in` with 3 pF to the gain-stage output (mV/fC) | 23.57 | 21.91 | 25.56 | 21.1 to 25.8 |
| shaper | 129597 | 526 x 246 | peak of `out` over an ideal step with the gain stage's decay | 1.928 | 1.939 | 1.915 | 1.905 to 2.329 |
| blh | 28813 | 222 x 129.8 | smaller of the currents sunk and sourced with `out` 50 mV off vbl (nA) | 10.26 | 10.20 | 10.36 | 8 to 18 |
| discriminator | 4494 | 78.5 x 57.2 | hysteresis (mV) | 5.47 | 4.24 | 6.43 | 3 to 8 |
| injection | 4829 | 70.8 x 68.2 | charge into a virtual ground against Cinj times the step (%) | +0.64 | +0.56 | +0.74 | -1 to +1 |
| bias | 118815 | 437.4 x 271.6 | worst block current against its nominal (%) | 3.13 | 2.40 | 3.83 | 5 |

The six leaves hold 315447 um2. The routes between them are still wire loads in `spice/channel.sp`, from a floorplan of the six leaves in the design notes, until the channel is assembled as one macro.

Four planted faults are each caught in the faults stage of the same `.ci/run`: a shaper R2 with one strip left out of the shaper's layout script, whose `build` reruns the script so that the copy's GDS holds the slip (gain at slow 44.49 mV/fC, signoff/galdre.toml), the layout's Mf source moved onto the CSA output (LVS, signoff/front_end.toml), the channel's input wire load written as 30 pF instead of 30 fF, which the model's block benches do not see (model agreement 7.49 to 10.59% over the three corners), and a sequencer that passes one strobe too many (7 sequencer-bench failures, with the threshold scan left out once the directed runs fail). That run took 1 h 2 min 39 s of wall time on 8 cores and 17481 s of user and 256 s of system time, 295.6 CPU minutes, over the 150 that CI allows; the clone of commit c484933, with the same benches, took 53 min 26 s and 237.2 CPU minutes on the same machine earlier the same day. The benches did much the same work as in the CI of commit b0924a2, which took 146.2 CPU minutes, but this machine ran them slower (start-up at slow 540 s of wall time in CI against 290 CPU s alone, the model bench at tt 296 against about 180), so the budget is missed here and stays on the pending list (design notes, CI time with the rows over temperature). Outside the project's own workspace there is no `../shared/lock`, so signoff's lock check had nothing to compare in that run and said so (N/A); in the clone of commit c484933, which sat beside the workspace, it compared the locked files and passed.

![The drawn leaves](doc/leaves_layout.png)

The sheet shows the six drawn leaves side by side at one scale, from `make layout-png` (layout/pictures.py), which also draws doc/front_end_layout.png, the front end alone at a larger scale. The bias block's width is mostly its 150 pF of MOS filter capacitors and 49 mm of rhigh (spice/bias.sp), and the shaper's is its array of 112 MIM units for C1 and C2 with their dummy ring. How the leaves are placed, and the wire loads of the routes between them, are in the design notes (floorplan).

At the crossings of the ranges (`make crossings`, doc/crossings.md, last run with only the front end drawn; not rerun with every leaf drawn) the channel misses the gain window at both crossings of passives against transistors and the peaking-time window at the slow one (1.583 us); the design notes (R13) show that the kit's passives alone fill those windows. The slow and fast corners taken to the other end of the temperature range (the last two rows of the table) miss the peaking-time window by 0.1% and 1.4%, because the passives' spread and the temperature then add, and the route found, a bias that rises with temperature, is not built (design notes, Peaking time over temperature). These crossings and rows, and the second peaking time and the peak-and-hold stage that are not built yet, are listed in `signoff/pending` with their figures and reasons. Over 64 mismatch samples outside CI the threshold dispersion is 0.0438 fC, with a 90% confidence interval of 0.0383 to 0.0514 fC (`signoff sim signoff/galdre.toml dispersion --corner tt --samples 64`, run folder build/runs/dispersion_64b; design notes, R31).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| in | inout | 3.3 V | Detector input for negative charge (electrons, a current out of `in`), with 0 to 20 pA of leakage out of `in`; DC at the CSA input level (2.62 V at tt, 3.3 V, in the operating point of `signoff sim signoff/galdre.toml channel --corner tt`) |
| out | output | 3.3 V | Shaped output, baseline at vbl, positive pulses of 50 mV/fC, drives up to 1 pF |
| hit | output | 1.2 V | High while out is above vth |
| vth | input | 3.3 V | Discriminator threshold, absolute |
| vbl | input | 3.3 V | Baseline reference, typically 0.8 V. The shaper's reference divider pushes 0.32 to 0.55 uA per channel into it (tt 0.43, slow 0.32, fast 0.55; `signoff sim spice/tb/blocks.toml shaper_tb --corner tt,slow,fast`, schematic, `ivbl_ua`), so its source must sink that current |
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

Both targets first make a Python environment in `build/venv` with numpy, scipy, matplotlib and pytest. `make bench BENCH=channel CORNER=slow` runs one bench at one corner. `make layout` draws the six leaves into `build/layout/` with the kit's PCells (through `$PYTHON_EXE`, which has the klayout module), `make model` compiles the Verilog-A model with OpenVAF, `make sequencer` compiles the RTL with Icarus for the function bench's `d_cosim`, and `make signoff` runs the whole sign-off of the channel with every leaf extracted. Every target builds the layout, model and sequencer that it simulates. Outside CI, `make linearity` runs the `model` bench at each corner and records the model's full linearity curve (build/linearity, doc/inl.png), `make flow` runs the sequencer's OpenROAD flow into build/flow, and `make crossings` runs every block and channel bench once at the crossings of the ranges and writes doc/crossings.md. The datasheet's other plots come from doc/plots.py with the run folders that the datasheet names. `.ci/run` is what CI runs: the two commands above as written, then the layout, the model and the sequencer, and every sign-off configuration in `signoff/` whole, then it prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block (`csa`, `pz_gain`, `shaper`, `blh`, `discriminator`, `injection`, `bias`), the drawn cell `front_end` that holds `csa` and `pz_gain`, and the top level `channel` |
| `layout/` | One KLayout script a drawn leaf (`front_end`, `bias`, `shaper`, `blh`, `discriminator`, `injection`), the helpers they share (`drawing.py`), and the script of the pictures |
| `spice/tb/` | Block testbenches |
| `model/` | The Verilog-A model of the channel |
| `rtl/` | The test-mode sequencer in SystemVerilog |
| `flow/` | The script, configuration and constraints of the sequencer's OpenROAD flow |
| `benches/` | The channel benches of the sign-off, plain ngspice decks, the leaves' own benches (`*_leaf.sp`, `front_end.sp`), the sequencer's testbenches and decks, the model's block decks (`benches/model/`), and the crossings configuration |
| `galdre/` | Waveform measurements, the post-processing of the benches, the model and sequencer benches, the model's parameter fits, the S-curve fit and the line spectrum |
| `tests/` | Tests of the measurements; hand-written inputs in `tests/cases/`; the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the channel and of each drawn leaf, the locked limits and the pending list |
| `doc/` | The datasheet and the tester procedure with their plots (doc/plots.py, doc/inl.png from `make linearity`), design notes, the design review table, the crossings table (generated by `make crossings`) and the pictures of the layout |
