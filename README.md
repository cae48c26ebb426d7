# kamsizer

kamsizer sizes precision bias front ends on IHP SG13G2 from gm/ID tables and hand analysis, writes xschem schematics, ngspice testbenches and reports, draws the layouts with its own KLayout primitives, and hands everything to sign-off. Its first design is the sensing front end of an RFID tag's temperature sensor: npn13G2 pairs at 1:5, a PTAT bias current I_b = dVBE/R_b, R_beta = R_b/5 and a folded-cascode op-amp, with sg13_hv MOS devices at 3.3 V. The supply that the front end needs is given in the VDD row of the Ports table in `reports/frontend.md`.

## Setting up

The tools come with the `chip` machine: ngspice, xschem, KLayout, Magic, netgen, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`. On a fresh machine of that kind, from a clone of this repository:

```
apt-get update && apt-get install -y make patch rsync poppler-utils
make install
```

`make install` installs the package and its Python dependencies (numpy, scipy, jinja2, klayout, pytest) with pip. poppler-utils gives `pdftotext`, which reads the resistor matching coefficient from the kit's process specification when `kamsizer ptat` sizes r_s.

## Running

```
make frontend
```

This builds the gm/ID tables at every temperature of the specification, sizes the front end and the op-amp, sizes both once more into `build/rebuilt/` for the comparison with the committed views, netlists the schematics with xschem, draws the op-amp's layout and runs `signoff run signoff/frontend.toml`. The separate steps are `make tables`, `make design`, `make rebuilt`, `make netlist`, `make layout` and `make signoff`.

`make crossings` runs the shortest bench of each block once, outside CI, at the crossings of the ranges that the corner table does not pair (slow and cold, fast and hot at low supply, and the skewed MOS corners against the other resistor extreme), and writes `reports/crossings.md`.

`make study-linearity` runs the dVBE linearity study (`kamsizer study linearity`), about 225 runs of the lin bench with its mismatch sets, and writes `reports/linearity.md`.

`make study-output-level` repeats the output-level case of the design review (`doc/design_review.rst`) at ff_bcs, 180 C and 3.0 V.

`make study-thermal-notice` runs the op-amp's level bench at tt, 125 C and 3.0 V with and without self-heating in the input-level npn13G2, the case of the thermal-node NaN notice in the table review of `doc/design_review.rst`.

`make study-gate-capacitance` prints the model's cgg, cgg with the overlaps and the gate capacitance from an AC run of one sg13_hv_nmos at three biases, the fT case in the table review of `doc/design_review.rst`.

The tests run with

```
make test
```

## Sign-off

`signoff` is a tool the project needs: it runs the kit's DRC and LVS, extracts parasitics, runs our testbenches on the extracted netlists at every corner of `signoff/frontend.limits.toml` and holds each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints after every run.

## Cells

| cell | sizer | schematic | layout | benches | report | signed-off figures |
|---|---|---|---|---|---|---|
| `opamp_fc` | `kamsizer opamp folded-cascode --gain 80dB --load 1p --ibudget 1u` | `design/opamp_fc.sch`, `.sym`, sizes in `design/opamp_fc.toml` | `kamsizer layout opamp_fc`, cell data in `kamsizer/layout/opamp_fc.py` | `benches/opamp_fc_dc.sp` (bench `opamp_dc`), `benches/opamp_fc_level.sp` (bench `opamp_level`) | `reports/opamp_fc.md` | DRC, LVS, `opamp_gain`, `gain_prediction`, `opamp_output_level`, `opamp_load_headroom` |
| `frontend` | `kamsizer ptat --ib 160n --ratio 5 --tmin -40 --tmax 180 --vdd 3.0:3.6` | `design/frontend.sch`, `.sym`, sizes in `design/frontend.toml` | not built yet (`signoff/pending`) | `benches/frontend_ib.sp` (bench `ib`), `benches/frontend_psr.sp` (bench `psr`), `benches/frontend_startup.sp` (bench `startup`), `benches/frontend_lin.sp` (bench `lin`), `benches/frontend_slowramp.sp` (bench `slowramp`), `kamsizer loop` (command bench `loop`), `kamsizer equilibria` (command bench `equilibria`) | `reports/frontend.md`, `reports/linearity.md` | `ib_range`, `ib_supply`, `supply_current`, `ib_prediction`, `startup_ramp`, `startup_zero`, `slow_t99`, `loop_pm`, `restoring_margin`, `dvbe_linearity` on the schematic |

Templates of a cell's views are in `kamsizer/templates/CELL/`. The placer and router that every cell's layout uses are in `kamsizer/layout/place.py`.

## Commands

| command | writes |
|---|---|
| `kamsizer tables --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --temps -40,27,180` | `build/tables/`, one file per device, MOS corner and temperature |
| `kamsizer opamp folded-cascode --gain 80dB --load 1p --ibudget 1u` | `design/opamp_fc.sch`, `.sym`, `.toml`, `benches/opamp_fc_dc.sp`, `benches/opamp_fc_level.sp`, `reports/opamp_fc.md` |
| `kamsizer ptat --ib 160n --ratio 5 --tmin -40 --tmax 180 --vdd 3.0:3.6` | `design/frontend.sch`, `.sym`, `.toml`, `benches/frontend_ib.sp`, `benches/frontend_psr.sp`, `benches/frontend_startup.sp`, `benches/frontend_lin.sp`, `benches/frontend_slowramp.sp`, `reports/frontend.md`, with r_s sized from the kit's matching data |
| `kamsizer layout opamp_fc` | `build/gds/opamp_fc.gds` from `build/netlist/opamp_fc.spice` |
| `kamsizer predict gain` | the predicted gain at `SIGNOFF_CORNER`, `SIGNOFF_TEMP` and `SIGNOFF_VDD` |
| `kamsizer predict ib` | the predicted I_b at the same point, from the front end's model |
| `kamsizer crossings` | `reports/crossings.md`, each block's shortest bench at the crossings |
| `kamsizer loop` | the loop bench: breaks `$SIGNOFF_NETLIST` at VG with a Tian probe and prints `loop_pm_deg` and `loop_unity_khz` |
| `kamsizer equilibria` | the equilibria bench: breaks `$SIGNOFF_NETLIST` at VG as the loop bench does, holds VG at the gates along a sweep of I_b and prints `restoring_margin_na`, the least current the driving side pulls out of VG below the final I_b, with `restoring_margin_ib_na` and `equilibria_final_ib_na` |
| `kamsizer measure startup` | the startup bench's post step: `t99_us` and `zero_t99_us` from the waveforms in `$SIGNOFF_DIR` |
| `kamsizer measure slowramp` | the slowramp bench's post step: `slow_t99_us` from the waveform in `$SIGNOFF_DIR` |
| `kamsizer measure lin` | the lin bench's post step: `dvbe_dev_pct` from the sweep in `$SIGNOFF_DIR` |
| `kamsizer study linearity` | `reports/linearity.md`, the prediction, the three recorded attempts, the crossed sheets, the mismatch sets and the calfit fit of the dVBE linearity study |

`python -m kamsizer` runs the same command line. `kamsizer --version` prints the version and the folder of the package that runs, which the tests compare with the tree under test. A bad input stops a command with one line naming it and exit code 2.
