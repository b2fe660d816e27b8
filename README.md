# nostrum-rail

nostrum-rail is an always-on low-dropout regulator for the retention and wake-up domain of an edge inference accelerator, on IHP SG13G2 with lv devices only. It makes 0.8 V from a 1.0 to 1.32 V input, for loads from zero to 5 mA, over -20 to 85 C, into a 1 uF output capacitor with 10 mOhm ESR. The reference comes from the bench through a 100 kOhm source. Its main figure is supply rejection next to switching logic: at least 40 dB from DC to 50 kHz.

The loop has unity feedback, so no divider draws current at light load, and every block is biased from the load. A replica of the pass device, driven from the error amplifier's output rather than from the slow gate, scales the amplifier and buffer currents with the load. The buffer is an adaptively biased differential flipped-voltage follower whose second output, its source node, is the n-well of the pass device: the well is forward-biased at heavy load without a further amplifier (Adorni, Stanzione and Boni, "A 10-mA LDO With 16-nA IQ and Operating From 800-mV Supply", Sections II and III).

```
            ib_ea                vea                 vgate, vwell
 ldo_bias ─────────> ldo_ea ──────────> ldo_buffer ───────────────> ldo_pass (MP) ──┬──> VOUT
    │                ^ ^ ^  inp                ^                                    │
    │   ldo_shaper ──┘ │ └───────────────────────────────────────────────────────────┤
    │   tail share     └── VREF (inn)          │ ib_buf                             │
    │   and limit                              │                                    │
    ├──────────────────────────────────────────┘                                    │
    │ ib_mlg                                                                        │
    └──────────> ldo_mlg (replica of MP at its zero-load ceiling), sinks I_LOW <────┘
```

The pass device inverts and the buffer follows, so VOUT drives the amplifier's non-inverting input and VREF its inverting one. The loop bench checks the sign of the broken loop's DC gain.

The datasheet, `doc/datasheet.rst`, gives the figures against input, load, temperature and output capacitor, with plots of the main curves (`make datasheet`).

## Ports

| Port | Direction | Range | Meaning |
|---|---|---|---|
| VIN | supply | 1.0 to 1.32 V | unregulated input, source of the pass device |
| VOUT | output | 0.8 V, 0 to 5 mA | regulated output, 1 uF + 10 mOhm off chip, also the feedback sense |
| VREF | input | 0.8 V | reference, from a 100 kOhm source |
| VSS | ground | 0 V | substrate and ground |

## Cells

Each block is one hand-written SPICE subcircuit under `cells/`, with the reason for each size beside the device.

| Cell | File | What it is |
|---|---|---|
| ldo_bias | `cells/ldo_bias.spice` | weak-inversion beta multiplier on an rhigh resistor, cascoded NMOS mirror, start-up, three PMOS outputs of about 50 nA; drawn by `layout/ldo_bias.py` |
| ldo_core | `cells/ldo_core.spice` | the amplifier, the shaper and the buffer, the reference filter and the open-reference sink; drawn as one cell by `layout/ldo_core.py`. The reference filter's plate has a port of its own (vss_ref), which the macro takes to the VSS pin on a line that carries no other current |
| ldo_ea | `cells/ldo_ea.spice` | current-mirror amplifier with cross-coupled PMOS loads and a filtered tail mirror |
| ldo_shaper | `cells/ldo_shaper.spice` | replica of MP that adds a share of the load to the amplifier tail, capped, and the current limit, which trips at V_GS of a small NMOS over an rhigh resistor |
| ldo_buffer | `cells/ldo_buffer.spice` | the flipped-voltage-follower buffer with its replica, driving the gate and the well of MP; a series RC across the well compensates its inner loop |
| ldo_pass | `cells/ldo_pass.spice` | the pass device, sg13_lv_pmos 300 um by 0.13 um in 1 um fingers, n-well on vwell; drawn by `layout/ldo_pass.py` |
| ldo_mlg | `cells/ldo_mlg.spice` | minimum-load generator: a replica of the buffer at its zero-load ceiling and of MP, sinking I_LOW from VOUT; drawn by `layout/ldo_mlg.py` |
| ldo | `cells/ldo.spice` | the top level that the benches simulate: the wire capacitance between the leaves and the resistance of each leaf's supply lines and of the pass feed, from the macro's extraction (written by `layout/wire_loads.py`), estimated resistances of the gate, well and sense lines, and the n-well junctions of the core and the pass device, which extraction does not give |
| ldo (macro) | `cells/ldo_top.spice` | the top level as drawn, without wire loads, for the macro's own checks; drawn by `layout/ldo.py` |

The sizes come from the gm/ID tables that `make tables` builds from the kit's models (`design/`); `make sizing` prints the pass device's current at the dropout corner, its g_m/g_ds at 1.1 V and 5 mA, and the gate pole over the loop's unity-gain frequency from those tables. The plot below shows the pass device's gm/ID against its current density at three source-to-well voltages, from the kit's models at tt and 27 C, made by `python3 design/tables.py plot`.

![pass device gm/ID](doc/img/pass_gmid.png)

## Layout

The regulator is drawn whole. Each leaf has its own short gdstk script under `layout/`, and the helpers for fingers, contacts, ties, rhigh and cmim live in `layout/draw.py`, which every script imports. `make layout` writes every GDS under `build/layout/` (never committed) and has Magic write the macro's LEF from its GDS (`layout/lef.tcl`).

| Cell | Script | Size (um) | Area (um2) | Drawn as |
|---|---|---|---|---|
| ldo_core | `layout/ldo_core.py` | 98.2 x 207.9 | 20,411 | devices in rows with their ties, nets on Metal2 tracks and Metal3 trunks, the ground on 0.5 um tracks and a 1 um trunk with two cuts at each track, the MIM capacitors over the device rows, the reference filter's plate on a trunk of its own, ports on Metal3 at the top edge; the input pair, the load quad, both replicas and the 1:1 sink mirror end in dummies that share their end diffusions, and every matched group is common-centroid within a tenth of a finger |
| ldo_bias | `layout/ldo_bias.py` | 165.5 x 62.4 | 10,333 | the rhigh resistor in one piece of ten segments with a dummy segment at each end, the mirrors interdigitated with dummies, the start-up beside them |
| ldo_pass | `layout/ldo_pass.py` | 26.4 x 24.1 | 636 | MP as ten rows of 30 fingers of 1 um at 0.13 um, Metal3 to Metal5 stripes and side spines sized for 28.4 mA, less than the short at ss, -20 C, bcs and 1.32 V input, its own n-well on vwell, a substrate ring |
| ldo_mlg | `layout/ldo_mlg.py` | 152.4 x 25.0 | 3,814 | the pass replica inside a row between diffusion-sharing dummies, the follower pair in ABBA, the 2:30 output mirror interdigitated |
| ldo | `layout/ldo.py` | 186.2 x 284.4 | 52,977 | the bias along the bottom, a routing channel above it, the core over the channel with the pass device to its right and the generator standing beside them: VIN, VOUT and VSS on TopMetal1 straps, the core's ground on a 2 um Metal4 line across the channel with cut arrays at both ends, the reference filter's return on its own line to the VSS strap, each pass spine under a TopMetal1 plate with 168 TopVia1 cuts, the sense line on its own from the VOUT pin to the core, the gate and well lines short and clear of the VIN strap |

The macro is 0.053 mm2. Its pins are drawn as pin shapes round their labels in its top cell. Magic writes the LEF with only those shapes as pins and every metal layer up to TopMetal2 obstructed elsewhere, so that no route can land on the sense line, and signoff's lef check passes it. `layout/ldo.py` prints each layer of the VIN and VOUT paths from pin to fingers with its cuts or narrowest width and its current at 5 mA and at 28.4 mA (the largest short in the corner crossings record, committed in 7c62a3f: the core extracted, the other blocks from their schematics) beside the kit's limit, and `tests/test_feed.py` fails on any value above its limit; the tightest is the Metal3 to Metal5 spines at 1.89 of 2 mA/um into a 28.4 mA short.

| Pin | Use | Direction | Layer | Place (um) |
|---|---|---|---|---|
| VIN | POWER | INOUT | TopMetal1 | strap along the right edge, x 177 to 183, y 60.8 to 188.9 |
| VOUT | POWER | OUTPUT | TopMetal1 | x 125.5 to 133.5, y 71.8 to 82.1, where the sense line meets the strap from the pass device |
| VREF | ANALOG | INPUT | Metal4 | line from x 119.8 to the right edge, y 75.55 to 76.05 |
| VSS | GROUND | INOUT | TopMetal1 | strap along the left edge, x 0 to 5, y 0 to 76.8 |

Each drawn leaf has a configuration of kind analog with the four corners and one row of its own (`signoff/ldo_core.toml`, `ldo_bias.toml`, `ldo_pass.toml`, `ldo_mlg.toml`), and the macro has `signoff/ldo_macro.toml`, which checks it flat with resistance (drc, lvs, pex, lef, function at tt, and at every corner a steady load of 1, 2.5 and 5 mA kicked by 2% for 50 ns, after which the pass gate must have rung down). `signoff/ldo.toml` gives every leaf its layout, so every row of the regulator simulates the extracted leaves. The core's ground and input carry its load-tracking currents, so the regulator's rows simulate the core from its extraction with the metal's resistance kept on vss and vin and every other net merged into one node (`layout/supplies.py`, run by `make layout`), and `cells/ldo.spice` carries the core's supply lines from the pins, reduced from the macro's extraction at equal currents into the core's transistors less the core's own share (3.7 Ohm from the VSS pin and 40.3 Ohm from the VIN pin). The reference filter's return carries no current and joins the VSS pin there. The bias and the generator draw under a microampere, and their lines are left out. The pass device is extracted with resistance in its own configuration, whose row pass_vsd_wiring holds the wiring's share of its drop from the VIN pin to the VOUT pin, the macro's straps included, and with capacitance only in the regulator's, because with resistance the regulator's rows took 53 minutes. In its place `cells/ldo.spice` carries the resistance from each pin to MP's fingers, reduced from the macro's extraction with resistance at equal finger currents (0.193 Ohm on VIN, 0.225 Ohm on VOUT, array included), so the dropout row holds the wiring's drop as one resistor a side. The wire loads between the leaves in `cells/ldo.spice` are the macro's extracted wiring less the leaves' own, and the share of each that couples to VIN is written between vin and the net (`make wires`). The n-well junctions of the core and the pass device are not extracted and stay as estimates from the kit's junction values in `cells/ldo.spice`; the wells inside the bias (on rs) and the generator (on nx) are internal nets and are left out. `layout/ldo_core.py` prints each matched group's finger map and centroid and what crosses it, `layout/picture.py` draws a cell's picture from its GDS and `layout/wiring.py` lists the extracted wiring of each net.

![ldo macro layout](doc/img/ldo.png)

![ldo_core layout](doc/img/ldo_core.png)

## Behavioural model

`model/ldo.va` is a continuous-time Verilog-A model of the whole regulator for its whole range of load, input and temperature, compiled with OpenVAF, with the macro's four pins. The pass device is a large-signal equation fitted to its DC sweeps; the amplifier, gate and well follow static curves through the block benches' operating points, with the responses fitted at ten points (six loads at 1.1 V, and 1 mA and 5 mA at 1.0 and 1.32 V) shared out by the pass current and the input; the current limit, the minimum-load generator, the quiescent current, the VREF pin's filter and sink, and temperature between fits at -20, 27 and 85 C are in it too. The command bench `model` runs the block benches (`model/blocks.sp`, `model/devices.sp`, `model/pass.sp`) at its corner, a run a temperature and the runs that do not wait for each other at once, fits them with `model/extract.py`, compiles the model into its run folder, and runs the same decks (`model/compare.py`) on the model and on the transistors: a load step, a start-up, a short, the PSR at nine points, the loop at six loads and the quiescent current. `make model-cards` writes the committed cards `model/ldo_CORNER.mod` from those runs, and the row model_card_drift holds every run's own extraction to them within 1%. `make sweeps` runs the model with the committed cards over load, temperature in 5 C steps and corner, and writes `doc/sweeps.rst`. The datasheet says how to use it, with a deck that a test runs, and where it holds.

## Results

Every figure below comes from one whole CI run (`.ci/run` on a fresh clone of commit d958e96 with an empty HOME) over the corners tt (1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C, wcs passives), slow_hot (ss, 1.0 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). Rows marked at 1.1 V run at that input at every corner, and ea_pole runs at 1.0, 1.1 and 1.32 V. The offset rows are 30-sample fixed-seed mismatch runs, the onset's mismatch row 30 samples at slow_cold. Every leaf of the regulator is simulated from its extracted layout (capacitance only, and the core with the metal's resistance on its supplies), with the wire capacitance between the leaves, the core's supply lines and the resistance from each pin to the pass device's fingers from the macro's extraction; signoff labels these figures "configured" in its values.csv, its word for the netlists as the configuration gives them, which here are the extractions. The specification asks for iq and vout_error on the schematic; we judge them on the extracted regulator, as every other row. inner_pm opens the buffer's inner loop, which the extraction cannot do, so it runs the whole regulator with the core opened into the schematics of the amplifier, the shaper and the buffer, loaded with the core's extracted wiring. No figure rests on an operating point that ngspice reached by its transient fallback: every bench refuses a run whose log shows one. follower_offset, bias_current, pass_vsd, pass_vsd_wiring, low_over_ceiling, macro_function_tt and macro_kick are the rows of the leaves' and the macro's own configurations (kind analog, labelled "layout" by signoff); the macro's rows run on its flat extraction with resistance. The table is printed by `make results` (`doc/results.py`) from that run's `values.csv` and `report.json` files, with signoff's own verdicts and its own source label beside our words. The model rows compare the Verilog-A model with the extracted transistors at the same corner; their source column names the transistors' side.

| Row | Limit | Unit | tt | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| psr | ≥ 40 | dB | 45.21 | 42.61 | slow_hot vdd=1.1 | met | extracted regulator (signoff: configured) |
| iq | ≤ 2.5 | uA | 0.7327 | 0.7327 | tt | met | extracted regulator (signoff: configured) |
| dropout | ≤ 16 | mV | 1.983 | 2.988 | slow_hot | met | extracted regulator (signoff: configured) |
| pm | ≥ 45 | deg | 83.74 | 83.28 | slow_cold | met | extracted regulator (signoff: configured) |
| undershoot | ≤ 60 | mV | 1.386 | 3.368 | slow_hot | met | extracted regulator (signoff: configured) |
| vout_error | ≥ -20 and ≤ 20 | mV |  | 6.391 | tt, 3sigma of 30 samples | met | extracted regulator (signoff: configured) |
| startup | ≤ 500 | us | 53.18 | 71.51 | slow_cold | met | extracted regulator (signoff: configured) |
| function_tt | ≥ -10 and ≤ 10 | mV | 0.7143 | 0.7143 | tt | met | extracted regulator (signoff: configured) |
| function | ≤ 20 | mV | 2.444 | 4.1 | fast_hot | met | extracted regulator (signoff: configured) |
| buffer_peaking | ≤ 2.3 | dB | 0.00244 | 0.5275 | slow_cold | met | extracted regulator (signoff: configured) |
| bias_startup | ≤ 100 | us | 16.44 | 17.69 | slow_hot | met | extracted regulator (signoff: configured) |
| model_agreement | ≤ 3 | dB | 0.002833 | 0.03057 | fast_hot vdd=1.1 | met | extracted regulator (signoff: configured) |
| psr_1meg | ≥ 40 | dB | 40.42 | 40.33 | slow_hot vdd=1.1 | met (stretch) | extracted regulator (signoff: configured) |
| iq_1ua | ≤ 1 | uA | 0.7327 | 0.7327 | tt | met (stretch) | extracted regulator (signoff: configured) |
| psr_transient | ≥ 40 | dB | 45.78 | 43.07 | slow_hot vdd=1.1 | met (stretch) | extracted regulator (signoff: configured) |
| fbb_vsb | reported | mV |  | 670.6 | fast_hot | measured (stretch) | extracted regulator (signoff: configured) |
| fbb_diode | reported | nA |  | 26.26 | slow_hot | measured (stretch) | extracted regulator (signoff: configured) |
| pm_slow_high_input | ≥ 45 | deg |  | 76.3 | slow_cold vdd=1.32 | met | extracted regulator (signoff: configured) |
| inner_pm | ≥ 45 | deg | 80.18 | 70.51 | slow_cold | met | core schematics with extracted wiring, other leaves extracted (signoff: configured) |
| ea_gain_5ma | ≥ 48 | dB | 44.55 | 42.15 | fast_hot vdd=1.1 | missed, pending, out of reach | extracted regulator (signoff: configured) |
| ea_pole | ≥ 3 | x |  | 3.928 | slow_cold vdd=1.32 | met | extracted regulator (signoff: configured) |
| alpha | reported | V/V | 0.1723 | 0.3745 | fast_hot vdd=1.1 | measured (stretch) | extracted regulator (signoff: configured) |
| current_limit | ≥ 6 and ≤ 25 | mA | 21.9 | 22.22 | fast_hot | met | extracted regulator (signoff: configured) |
| current_limit_low_input | ≥ 6 and ≤ 25 | mA |  | 23.87 | fast_hot vdd=1.0 | met | extracted regulator (signoff: configured) |
| current_limit_settling | ≤ 50 | us | 1.2 | 2.822 | fast_hot | met | extracted regulator (signoff: configured) |
| limit_onset | ≥ 6.5 | mA | 17.11 | 11.92 | slow_hot | met | extracted regulator (signoff: configured) |
| limit_onset_mismatch | ≥ 6.5 | mA |  | 12.01 | slow_cold sample 17 | met | extracted regulator (signoff: configured) |
| restart | ≤ 500 | us | 46.7 | 60.37 | slow_hot | met | extracted regulator (signoff: configured) |
| ring_down | ≤ 25 | % | 0.02725 | 0.3759 | slow_cold | met | extracted regulator (signoff: configured) |
| vout_error_corners | ≥ -20 and ≤ 20 | mV |  | 7.302 | fast_hot, 3sigma of 30 samples | met | extracted regulator (signoff: configured) |
| psr_low_input | ≥ 40 | dB | 36.44 | 29.74 | slow_hot vdd=1.0 | missed (stretch) | extracted regulator (signoff: configured) |
| reference_open | ≤ 0.82 | V | 0.08659 | 0.3412 | slow_cold | met | extracted regulator (signoff: configured) |
| reference_load | ≤ 100 | uV | 5.196 | 40.04 | fast_hot | met | extracted regulator (signoff: configured) |
| hold_error | ≥ -8 and ≤ 8 | mV | 2.444 | 4.1 | fast_hot | met | extracted regulator (signoff: configured) |
| hold_slope | ≥ -0.5 and ≤ 0.5 | mV/s | 8.122e-05 | -0.000132 | slow_cold | met | extracted regulator (signoff: configured) |
| iq_corners | reported | uA | 0.7327 | 9.121 | fast_hot | measured (stretch) | extracted regulator (signoff: configured) |
| mlg_low_ceiling | ≥ 1.5 and ≤ 3 | x | 4.403 | 5.643 | slow_cold | missed, pending | extracted regulator (signoff: configured) |
| model_psr_points | ≤ 1 | dB | 0.2532 | 0.4958 | fast_hot vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_psr_1meg | ≤ 3 | dB | 0.1048 | 0.3454 | slow_cold vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_pm | ≤ 5 | deg | 1.175 | 1.611 | slow_cold vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_loadstep | ≤ 1 | x | 0.001057 | 0.02086 | fast_hot vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_startup | ≤ 20 | % | 8.411 | 17.15 | slow_cold vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_short | ≤ 15 | % | 1.199 | 3.766 | slow_cold vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_iq | ≤ 10 | % | 0.004445 | 0.7694 | slow_cold vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_zero_load | ≥ -20 and ≤ 20 | mV | 2.45 | 4.216 | fast_hot vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_psr | ≥ 40 | dB | 45.24 | 42.19 | slow_hot vdd=1.1 | met | extracted regulator (signoff: configured) |
| model_card_drift | ≤ 1 | % | 4.899e-07 | 4.899e-07 | tt vdd=1.1 | met | extracted regulator (signoff: configured) |
| budget_dropout | ≤ 2 | mV | 0.02211 | 0.2568 | slow_hot | met | extracted regulator (signoff: configured) |
| budget_psr_dc | ≤ 3 | dB | 0.5862 | 0.6336 | slow_cold vdd=1.1 | met | extracted regulator (signoff: configured) |
| budget_psr_10k | ≤ 3 | dB | 0.6506 | 0.7532 | slow_cold vdd=1.1 | met | extracted regulator (signoff: configured) |
| budget_offset | ≥ 0.7 and ≤ 1.3 | x | 1.101 | 1.101 | tt, sigma of 30 samples | met | extracted regulator (signoff: configured) |
| noise_10k | reported | nV/rtHz | 118 | 140.7 | slow_hot | measured (stretch) | extracted regulator (signoff: configured) |
| noise_integrated | reported | uVrms | 35.81 | 42.31 | slow_hot | measured (stretch) | extracted regulator (signoff: configured) |
| follower_offset | ≥ -30 and ≤ 30 | mV | -13.45 | -18.77 | fast_hot | met | extracted ldo_core (signoff: layout) |
| bias_current | ≥ 25 and ≤ 100 | nA |  | 93.55 | fast_hot | met | extracted ldo_bias (signoff: layout) |
| pass_vsd | ≤ 150 | mV |  | 68.26 | slow_hot | met | extracted ldo_pass (signoff: layout) |
| pass_vsd_wiring | ≥ -3 and ≤ 3 | mV |  | 2.39 | slow_cold | met | extracted ldo_pass (signoff: layout) |
| low_over_ceiling | ≥ 1.5 |  | 4.389 | 3.146 | fast_hot | met | extracted ldo_mlg (signoff: layout) |
| macro_function_tt | ≥ -10 and ≤ 10 | mV | 0.6903 | 0.6903 | tt | met | extracted ldo, flat (signoff: layout) |
| macro_kick | ≤ 1 | % | 0.005819 | 0.02809 | slow_hot | met | extracted ldo, flat (signoff: layout) |

The rows psr to bias_startup and model_agreement are the specification's, psr_1meg to fbb_diode its stretch and reported rows, and the rest are the project's own, with bounds from the plan and its revision: the amplifier's gain, output pole and alpha, the buffer's inner loop and ring-down, the current limit into a short and its onset, the open reference pin, the restart from a dead bias, the zero-load state held for seconds after a ramp and after a release from 5 mA (hold_error, hold_slope, with the quiescent current at every corner and the generator's ratio taken there), the error and PSR at the corners that the specification does not name, the model's rows against the extracted transistors (a load step, the start-up, the short, PSR at nine points, the phase margin at six loads, the quiescent current, the model's own PSR and zero-load output, and the drift of every parameter from the committed card), and the leaves' and the macro's own rows, among them the pass gate's ring-down after a kick of a steady load on the flat macro with resistance (macro_kick). The dropout row now holds the wiring from pin to pin (3.0 mV at worst), within the plan's 6 mV. The stretch row psr_1meg holds with 0.3 dB to spare (40.3 dB at slow_hot). ea_gain_5ma is missed and recorded as out of reach with three attempts (`doc/attempts/`). mlg_low_ceiling, the generator's I_LOW over the pass device's current at its ceiling, is 3.1 to 5.6 against the plan's 1.5 to 3, above the band but safe for regulation (the generator's own floor of 1.5 holds, and so does the zero-load output). What is missed or not built yet is listed in `signoff/pending`, with its reason; CI prints that list.

## Use

The project needs `signoff`, the sign-off command that is installed on this machine, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` judges every row at every corner; its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make        # installs the Python requirements, builds the gm/ID tables, draws the regulator, then
            # simulates every bench at tt; it stops when a bench gives no value
make test   # what CI runs: the tables, pytest, the layout, then signoff run on each leaf's
            # configuration, on the macro's and on signoff/ldo.toml
```

`make layout` draws every leaf and the macro and writes its LEF, `make wires` writes the wire loads between leaves in `cells/ldo.spice` from the macro's extraction, `make blocks` runs the block benches under `benches/blocks/` at tt outside signoff, and `make plots` redraws the gm/ID plot. `make budget` prints the error budget for offset, dropout and supply rejection at tt from the tables alone; the bench `budget` checks it against ngspice at every corner (`doc/budget.rst`). Three recorded runs stay outside CI because of their length. `make margins` runs the rows on the schematics with the core's wire loads scaled to several times our estimates (about 5 minutes, results in `doc/margins.rst`). `make crossings` runs each block's shortest benches at ten corner crossings that the specification's ranges allow and CI does not run, on the extracted core, and writes `doc/crossings.rst` (6 minutes on 8 cores). `make model-cards` runs the model bench at every corner and writes the committed cards (its runs took 13 minutes 45 s, four corners at a time). `make sweeps` runs the behavioural model with those cards at every corner and at -20 to 85 C in 5 C steps (40 s on one core for the record in `doc/sweeps.rst`). `make datasheet` runs the datasheet's own sweeps and plots (for this edition its runs went two at a time beside a whole CI run, and the two slow_cold loop sweeps, about 10 minutes a run there, three at a time). `make results` prints the table above from the last whole sign-off run. `.ci/run` installs what it uses, runs `make test` and prints `signoff/pending`; it fails on SIGNOFF FAIL or ERROR. The whole `.ci/run` of commit d8c99cc, on a fresh clone with an empty HOME and no other simulation on the machine's 8 cores, took 64 minutes 56 s (`make test` 3,894 s): the regulator's rows took 1,894 s and its six planted faults 1,468 s, the longest of them model_no_ground_current (1,453 s), whose copy runs the model bench's four corners one after another. This is over the 40 minutes that CI has kept so far; the item stands in `signoff/pending` (ci_time).

The Python packages are pinned in `requirements.txt` (numpy, scipy, matplotlib, pytest, gdstk), all served by PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the subcircuits |
| `benches/` | one ngspice deck a bench; `benches/measure.py` turns the tables each deck writes into figures; `benches/inner.py` runs the inner-loop deck on the whole regulator with the core opened into its schematics and their extracted wiring; `benches/budget.py` runs the error budget and its two decks; `benches/model.py` builds, runs and compares the model |
| `benches/blocks/` | block benches run outside signoff |
| `layout/` | one gdstk script a drawn cell, the macro's script, the shared drawing helpers (`draw.py`), Magic's LEF script, the wire-load writer, the picture and a wiring report |
| `model/` | the Verilog-A model (`ldo.va`, the pass device's equation `pass.vams`, and the tables `tables/*.vams` that `extract.py --tables` types out), its block benches and their fits (`extract.py`, `pass_fit.py`), the comparison decks (`compare.py`), the committed cards (`ldo_CORNER.mod`) and the user's deck (`example.sp`) |
| `design/` | the gm/ID and delay tables (`tables.py`, `gmid.py`), the error budget (`budget.py`), the margins, crossings and model sweeps runs |
| `signoff/` | `ldo.toml`, the core's `ldo_core.toml`, the locked `ldo.limits.toml` and `pending` |
| `tests/` | pytest cases, their inputs under `tests/cases/`, and the planted faults under `tests/faults/` |
| `doc/` | the datasheet, the error budget, the design review table, the failure notes, the margins, crossings and model sweeps records, the attempts at missed rows under `doc/attempts/`, and the plots |
