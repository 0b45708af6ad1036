# jiago

jiago sizes fully differential OTAs with common-mode feedback on the SKY130
1.8 V devices, renders their netlists and ngspice testbenches from Jinja2
templates and draws their layouts with gdstk. Its first design is `cds_amp`,
the switched-capacitor correlated-double-sampling amplifier between a pixel
column and the ADC of a power-gated implantable fluorescence imager. The
amplifier is enabled only for the few hundred nanoseconds of each readout
slot, so bandwidth per unit of supply current is the design goal.
`en` must be low while the supply comes up, and must rise while `phi1` is
low; the first `phi1` follows after the 200 ns bias wait. A wake with `en`
high during the supply ramp, or with `en` rising while `phi1` is high,
leaves the preset clear, and the outputs then fail for many slots.

Every cell of `cds_amp` has a sized schematic netlist. Three cells are
drawn: `input_pair`, the common-centroid NMOS input pair of the folded-cascode
OTA with its tail device, dummies and guard ring, and the two
switched-capacitor cells `cds_sw` and `sc_cmfb`. All sizes come from
`designs/cds_amp/sizing.toml`.

## 1 Set-up

Two commands set up a fresh machine. The first makes the project's own
virtual environment in `build/venv` if it is missing, installs the package
into it, sweeps the gm/ID tables of the three corners and of the `ss_cold`
crossing, and builds every netlist and layout of the default design into
`build/`. The second runs the tests.

    make
    make test

Every target runs `build/venv/bin/python`, and the system Python is never
installed into. The machine must provide the SKY130 PDK under `$PDK_ROOT`
(`sky130A`), Python 3.11 or later with its `venv` module, ngspice, Magic,
Netgen, KLayout and the `signoff` command. Every Python package that jiago
imports (numpy, scipy, jinja2, gdstk, klayout, matplotlib, pytest) is served by PyPI,
and `make` installs the versions pinned in `constraints.txt`. `make clean`
removes `build/` and with it the virtual environment.

## 2 gm/ID tables

Every sizing decision comes from gm/ID tables that jiago sweeps itself.
`make tables` (or `jiago tables --spec specs/cds_amp.toml`) starts one batch
ngspice run for each corner of the spec file. Each run loads the kit library
once, places nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt at every
length of the grid with a 5 um finger, and sweeps VGS, VDS and VSB in one
pass. The result is `build/tables/CORNER.npz`, with an uncompressed copy
(`CORNER.arrays/`) beside it that the loader maps into memory. A copy that
is missing or older than its npz is rebuilt from it before it is read. The crossings of the
specification's ranges are swept with `jiago tables --corner NAME`
(`make crossings` sweeps `ss_cold`, which the switch sizing needs), and `jiago plot-gmid` draws the design charts
into `build/plots/`.

The sweep grid is given below.

| Axis | Range | Step |
|---|---|---|
| L (um) | 0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1, 2 (pfet_01v8_lvt from 0.35) | |
| VGS (V) | 0 to VDD | 0.01 |
| VDS (V) | 0.05 to VDD | 0.05 |
| VSB (V) | 0 to 1.5 | 0.15 |

Lookups interpolate in gm/ID, L, VDS and VSB, and a request outside the swept
range is an error that names the quantity and the range. Every other ngspice
run of the project includes the files of the corner's library section
directly (`jiago/spice/models.py`), which loads in well under a second instead
of about 9 s. Those runs also start with the `set` lines of the kit's ngspice
start-up file (`ngbehavior=hsa`), as signoff's runs do.

## 3 First sizing

`make size` runs `jiago size specs/cds_amp.toml --topology folded_cascode`.
The spec file includes the locked limits, so the corners and the current
budget come from there, and it adds the load, the closed-loop gain, the step
and the input levels. The folded-cascode module sizes every device from the
gm/ID tables at the lowest-supply corner, then solves the operating point
from the bias network at every corner: each mirror takes the gate voltage
of its diode and its own VDS and VSB, so no branch current is assumed. It
predicts each binding row from that operating point and refuses a design
whose sources, sinks, tail or bias replicas sit within 50 mV of saturation.
It holds every binding row with a 20% margin (a gain in dB by the linear
ratio) and writes the committed, generated files
`designs/cds_amp/sizing.toml` and `designs/cds_amp/predictions.toml`. It
also predicts the design with the tail width halved and the common-mode
margins without Ccm, which are two of the planted faults.

The common-mode loop is sized last. The PMOS sources are driven from `cmc`
directly, and the switched capacitors compare the output common mode with
`vbias`, a PMOS diode at the sources' density. The sizing widens the tail's
reference chain and the feed of the `vbias` diode until the static output
common-mode error, systematic plus three sigma of the kit's own mismatch
coefficients (`jiago/mismatch.py`), stays within 10 mV at every corner, and
takes the least supply that does. It then sizes the preset switches, which
tie `cmc` to the outputs while the block wakes, from the pole they make
inside that loop, and adds Ccm only where a clocked state needs it. It
predicts the margin of each loop state (preset, phi1 and phi2), the
saturation margin with the outputs at the preset level, and the output
common-mode error at the end of the first phi2.

Another spec is sized in a design folder of its own, so the committed
`cds_amp` is never overwritten:

    make DESIGN=designs/NAME SPEC=specs/NAME.toml size netlist benches check-prediction

This writes `designs/NAME/sizing.toml` and `predictions.toml`, and the
netlists, benches and prediction runs under `build/designs/NAME/`.
`jiago size --help` lists every option of the command.

A specification that the topology cannot meet stops with a named
infeasibility, exit code 3 and no file written. The names are listed below.

| Name | Raised when |
|---|---|
| input_range | vcmi leaves the tail, the input pair or the tail's diode and replica within 50 mV of saturation at some corner |
| headroom | the output swing of the pixel range leaves a stacked device within 50 mV of saturation |
| dc_gain | the longest allowed load length cannot reach the gain target |
| current_budget | the UGF target is not reached within the current budget |
| phase_margin | no cascode bias keeps the loop phase margin at its target |
| settling | slewing and linear settling exceed the target within the budget |
| cmfb_margin | no bias width within the budget holds the static common-mode error within 10 mV, or no preset switch and Ccm give all three loop states their margin |

Cs and Cf are the least that keep the noise of one CDS sample (the charge
sampled at the end of reset plus the amplify-phase noise) within its row, so
`make size` chose 450 fF each for the default spec. The predictions rest on
the tables and on two estimates that the tables do not hold: 0.25 fF/um of
gate overlap and 0.5 fF/um of junction capacitance on every source and drain.

Ten test cases are listed misses, reported by pytest as xfailed. Two are
specs just inside one infeasibility limit that still do not size, because
another limit binds first. They are listed below.

| Case | Limit bracketed | What is raised instead |
|---|---|---|
| `size_gain_inside` | dc_gain | phase_margin: only the 2 um load reaches the gain, and no cascode bias keeps its loop phase margin |
| `size_budget_inside` | current_budget | cmfb_margin: the tail that fits leaves too little of the budget for a tail chain and `vbias` feed that hold the static common-mode error within 10 mV |

The others are:

- `size_input_range_crossing`, an input common mode above the 1.62 V supply
  of the `ss_cold` crossing that never reaches the switch check because the
  tail replica loses its margin first;
- the command-line run of `size_budget_inside`, which exits with 3 for the
  reason above;
- two in `tests/test_lookup.py`: off the grid, the current-only look-ups
  `Tables.gate` and `Tables.density` are not exact inverses, by up to 4 mV of
  VGS in weak inversion;
- the predicted wake time in `tests/test_wake.py`, 45.4 ns against 68.3 ns
  simulated at tt (a ratio of 0.665 against the test's 0.67), because the
  prediction leaves out the undershoot of the outputs below the preset level;
- the kit's `pfet_01v8_lvt` current in `tests/test_mismatch.py`, which moves
  0.78 times gm/ID per volt of its threshold draw at gm/ID 6, so the current
  mismatch predicted for that device is high;
- the mirror symmetry of the whole capacitor array of `cds_sw` in
  `tests/test_capacitors.py`, since each net has units on both sides of the
  axis and its wiring must cross it, so each pair of nets is joined by two
  side-by-side met3 bars outside the dummy ring that differ in height by
  1 um.
- the same exception seen from the assembled `cds_sw` in
  `tests/test_cds_sw_layout.py`, where the cross-axis bars sit one pitch
  apart.

### Refinement

`make refine` runs `jiago refine specs/cds_amp.toml --topology
folded_cascode`, then the prediction check. The refinement starts from the
committed sizing, whose `[choices]` table holds what the design was built
from. It searches eight of those choices with scipy's Nelder-Mead, in scaled
units and within fixed bounds: the tail current, the source-to-tail ratio,
the gm/ID of the cascodes, sources and sinks, the load length, Ccm and Cc.
The width of the tail's reference chain, the `vbias` feed and Cf are kept.
Each point is rebuilt with the sizer's own draft, grid snapping, `vbias`
balance and switch sizing, and the seven signoff bench decks then run on the
schematic netlists at the three corners, in parallel, one ngspice thread and
one folder a run.

The objective is the energy of one CDS sample at ss_hot: the supply energy
from the rise of en to the settled first phi2, which the wake bench
integrates. These constraints are penalties, each with the 20% design margin
(the gain by the linear ratio):

- every binding row at every corner;
- the common-mode margin in both phases;
- the output common mode at the end of the first phi2 (the own row
  vocm_first, at nominal devices);
- the input step's final error, which must sit inside the settling band for
  the row to give a figure.

The best point is the least-energy one that meets every constraint. Where no
point does, it is the least penalised one. A point whose run fails, or that
leaves any figure out, is never the best. When no point gives every figure,
nothing is written and the command exits with 3. The search stops after 60
evaluations (`--evaluations N`). A run with `--report FILE` writes the
starting and the refined sizing side by side. CI runs a refinement of three
evaluations as a test. The results are in the refinement notes
(*cds_amp refinement*).

## 4 Netlists and the prediction check

`make netlist` renders one SPICE file for each cell from
`templates/netlist/` and the sizing. Every device is a kit subcircuit with W,
L and m as the layout draws them, and no cell holds an ideal element. The
cells are listed below.

| Cell | Contents |
|---|---|
| `input_pair` | M1, M2 and the tail MT |
| `fc_ota` | sources on `cmc`, cascodes, sinks, the bias network from `ibias`, the tail's own diode with its replica, the `vbias` diode and its feed, power-down switches |
| `sc_cmfb` | Cc, Cr (and Ccm where the sizing holds one) as `cap_mim_m3_1` units, the switches of Cc's plates and of Cr, the preset switches from `cmc` to the outputs with their half-size dummies |
| `cds_sw` | Cs and Cf units, the lvt transmission gates, the output short and presets, the phase inverters and the preset latch |
| `cds_amp` | the block with the ports of the architecture, section 1.2 |
| `cds_amp_probe` | `cds_amp` with the loops cut at pins (`xinp`/`ginp`, `xinn`/`ginn`, `xcmc`/`gcmc`, `youtp`/`outp`, `youtn`/`outn`) and the preset latch cut (`xpreset`/`preset`) |

`make check-prediction` holds `cds_amp_probe` in phi2 with the preset open
and runs ngspice at the three corners, one run folder and one thread each.
It compares gm and ro of m1, mt, m3, m5, m7 and m9, gm of mvb, the tail, source and
sink currents, the unity-gain frequency with the gain-2 loading, the slew
rate and the crossover of the gain-2 loop with `predictions.toml`, and fails
when any lies more than 25% off, when the loop's phase margin (from the same
double-injection probe as the loop bench) lies more than 5 deg off, or when
the output common mode is more than 10 mV from `vocm`. The results are in the
sizing notes (*cds_amp first sizing*, section 2).

## 5 Benches

`make benches` renders the signoff benches from `templates/bench/` into
`build/benches/`. Each is a plain ngspice deck with a title line, the block
instantiated by name and the supply from `{vdd}`; signoff adds the models,
the corner and the cells, runs it, and then runs `python3 -m jiago.post
BENCH` in the run's folder for the figures that need the project's own
measurement code (`jiago/measure.py`). The benches are listed below.

| Bench | Block | Figures |
|---|---|---|
| `op` | `cds_amp`, 10 us gated, one slot of 50 ns phases | `idd_ua` (from the rise of en to the end of phi2), `idd_off_ua`, `idd_peak_ua` |
| `ac` | `cds_amp_probe`, phi2, preset open | `gain_db`, `ugf_mhz` |
| `loop` | `cds_amp_probe`, phi2, double-injection probe at the OTA gates | `pm_deg`, `ugf_mhz` |
| `cmloop` | `cds_amp_probe`, preset, phi1 and phi2 states, probe at the `cmc` cut and at the OTA-output cut | `pm_deg` (worse of phi1 and phi2), `pm_preset_deg`, and each state's figure at each cut, the lower cut taken |
| `step` | `cds_amp`, 10 us gated, then phi1 and a 250 ns phi2, 0.25 V in | `settle_ns`, `gain_err_pct`, `vocm_err_mv` |
| `bigstep` | `cds_amp`, the step and then 0.5 V in | `settle_ns` against twice the step's value, `final_err_pct`, `slew_vus` |
| `wake` | `cds_amp`, two slots after enable | `t_wake_ns`; `energy_pj`, the supply energy from the rise of en to the settled first phi2; `idd_settled_ua`, the supply current in the settled second phi2; at the latch clear `cmc_v`, `cmc_err_mv` (from the level `cmc` holds at the end of the second slot), `vcmi_err_mv` (the OTA input common mode), `tail_vds_v` and `vocm_err_mv` (the preset level's distance from vocm, large by design) |
| `swing` | `cds_amp`, one phi1 and a 10 us phi2 in which vres rises and vsig falls, each from 0.1 V of one rail to 0.1 V of the other | `vpp_diff`, the differential output span over which the incremental gain stays within 1% of its value at zero input difference |
| `mc` | `cds_amp_probe`, phi2, preset open, once per mismatch sample | `offset_mv` (input-referred, from the servo), `cmrr_db` at 1 kHz and `psrr_db` at 960 kHz from three AC runs, one stimulus each |
| `noise` | `cds_amp_probe`, phi1 and phi2, both loops closed at their cuts | `vn_out_uvrms`, the power sum of `vn_sampled_uvrms` (the charge frozen when phi1e opens, referred to the output) and `vn_amplify_uvrms` (phi2), each integrated from 1 kHz to 10 GHz |

signoff runs `mc` for the 40 fixed-seed mismatch samples of the offset, cmrr
and psrr rows. `make mc` runs 1000 samples with the project's own runner
(`python3 -m jiago.mc`) and writes a histogram of each figure, with its mean
and sigma, into `build/mc/`. It fails when any sample gives no figure, after
counting and listing such samples in `build/mc/summary.txt`.

Every static bench prints its output common mode and differential output,
and gives no figure when either is more than 10 mV off. A signal that does
not settle within the phase and a loop with no positive margin give no
figure either, so the row fails. While designing, one bench runs with

    signoff sim signoff/cds_amp.toml step --schematic

The figures of the last whole run against the predictions are in
*cds_amp schematic figures*; the benches' methods are in the same document.

## 6 Sign-off

Sign-off uses `signoff`, a tool that the project needs and does not contain.
It is configured in `signoff/cds_amp.toml`, which includes the locked
specification table `signoff/cds_amp.limits.toml`. It runs the kit's DRC
(KLayout and Magic), LVS with device sizes, RC extraction and the testbenches
on the extracted netlists, and holds every figure to the table.

    make signoff

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which also
holds every row, cell, fault and part of the specification not built yet.
`make pending` prints that list.

## 7 Layout

The layer map and the drawing rules are in `jiago/layout/layers.py`, taken
from the kit's KLayout deck and layer map. Generated GDS, extraction output and
waveforms are never committed. `.ci/run` builds every layout and netlist from
source and runs `signoff run` on them.

Three cells are drawn, each by its own generator from the committed sizing.
`input_pair` is a common-centroid array with dummies and its own guard ring.
`cds_sw` and `sc_cmfb` each join a capacitor array (`jiago/layout/capacitors.py`,
unit `cap_mim_m3_1` capacitors in a common centroid with a ring of dummies)
and a transistor block (`jiago/layout/channel.py`, an NMOS and a PMOS row
with one met3 track a net in the channel between them). Their areas are in
*cds_amp layout*.

`make check-guard-ring` runs the project's own KLayout check on every drawn
cell: each guard ring that a generator declares must be one closed loop of
tap, contacts, li1 and met1 at its drawn width around the box it guards. A
gap, a thin side, a missing layer or an undeclared ring fails, with the
cell, the ring and the place named.

| Target | Result |
|---|---|
| `make` | the venv, the tables, every netlist, bench and layout |
| `make venv` | `build/venv`, the project's own Python environment |
| `make install` | jiago and the pinned packages of `constraints.txt` in `build/venv` |
| `make tables` | `build/tables/CORNER.npz` for every corner of the spec file |
| `make crossings` | `build/tables/ss_cold.npz` |
| `make plots` | the gm/ID design charts in `build/plots` |
| `make size` | `designs/cds_amp/sizing.toml` and `predictions.toml` |
| `make refine` | the refinement on ngspice runs, its table in `doc/refine_table.rst` |
| `make mc` | 1000 mismatch samples of the mc bench in `build/mc` |
| `make netlist` | `build/netlist/CELL.spice` from `templates/netlist/` |
| `make benches` | `build/benches/BENCH.sp` from `templates/bench/` |
| `make layout` | `build/gds/CELL.gds` from the gdstk generators |
| `make check-prediction` | predicted figures against ngspice on `cds_amp_probe` |
| `make check-guard-ring` | the guard-ring check on every drawn cell |
| `make test` | the pytest suite |
| `make signoff` | `signoff run signoff/cds_amp.toml` |
| `make pending` | the open items |
| `make clean` | removes `build/`, the venv included |
