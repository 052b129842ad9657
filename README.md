# bisdat

bisdat characterises a small sky130 cell set from the kit's nominal supply down to low supplies and
writes Liberty that OpenSTA and Yosys read. Every number in its outputs comes from its own ngspice
runs on transistor netlists that it writes from the kit's cells and sky130_fd_pr devices. No table
is copied from a shipped library.

## Quick start

You need Python 3.11 or newer as `python3` (on Debian with `python3-venv`), the sky130A kit in
`$PDK_ROOT`, ngspice 45, OpenSTA (`sta`), Yosys and `signoff` on the PATH. Set up and run the main
job, which characterises the packaged configuration (the whole supply grid):

```sh
python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && .venv/bin/bisdat run
```

Set up and run the tests:

```sh
python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && .venv/bin/python -m pytest -q tests
```

The whole grid is long, so you may want to start with the CI sample, six cells at 1.80 V and
0.60 V:

```sh
.venv/bin/bisdat run configs/ci.toml --workers 2
```

| Run | Cores | Wall time | Named run |
|---|---|---|---|
| CI sample with Monte Carlo, `configs/ci.toml --check-step --check-sigma` | 2 | 1342 s | the `bisdat run` step of `.ci/run` on a clean clone of commit db4cc09, empty HOME (1663 s for the whole `.ci/run`), beside a whole-grid run on 6 workers |
| Whole grid, packaged configuration, Monte Carlo of 200 samples, `--check-sigma` | 6 | 11,869 s | the code of commit db14bc5, empty cache, beside the CI runs of this release (see Time) |
| CI sample, nominal only, `configs/ci.toml --check-step` | 2 | 552 s | the `bisdat run` step of `.ci/run` on a clean clone of commit e15a698, empty HOME (735 s for the whole `.ci/run`) |
| Whole grid, packaged configuration, nominal only, `--check-step` | 8 | 977 s | commit a890781, empty cache (see Results) |

The Liberty files are judged by `signoff`, a tool that the project needs, with
`signoff run signoff/bisdat.toml`. Only a run whose last line is SIGNOFF PASS is signed off.

## Running a characterisation

```sh
bisdat run [CONFIG] [--build FOLDER] [--workers N] [--quiet] [--check-step] [--check-sigma]
```

| Option | Default | Meaning |
|---|---|---|
| `CONFIG` | the packaged `bisdat/configs/default.toml` | the TOML configuration (see Configuration) |
| `--build FOLDER` | `build` | the build folder, which holds the outputs and the cache |
| `--workers N` | 0, one per core | ngspice runs at once, 0 to 256 |
| `--quiet` | off | no progress bars; the log lines stay |
| `--check-step` | off | run the corners and least-resolved points of every written table, and one Monte Carlo deck, again at a four times finer step, and fail when they differ (see Method) |
| `--check-sigma` | off | run the held-out points again with another seed and 200 samples, and fail when a written sigma lies outside the F interval (see Monte Carlo and LVF) |

Options must be given in full, because an abbreviation such as `--worker` is refused.

| Exit status | Meaning |
|---|---|
| 0 | the run ended; every cell that characterised within bound is written, and the cells left out are listed |
| 1 | `--check-step` found a value that differs from the finer step, or compared none, or `--check-sigma` found a written sigma outside its interval or could not judge a point |
| 2 | the run was refused with one line that names the cause: a bad option or configuration, a kit, ngspice or build folder problem, or a build folder that another run holds. Nothing in the build folder was emptied. An error after the outputs were emptied, such as a disk that fills up, also ends the run with status 2 and one line |
| 130 | stopped by Ctrl-C (SIGINT) |
| 143 | stopped by SIGTERM (129 for SIGHUP) |

The run logs one line per stage, and one line before each batch of ngspice runs that names the
stage, its pass and its supplies, with the count of decks and how many of them came from the
cache, for example

```
bisdat.pool: arcs pass 2 at 1.80, 0.60 V: 264 decks, 0 from the cache, 264 to run
```

The progress bar below it carries the same name and counts the decks that ran. The stages are the
fanout-of-four chain (`fanout-of-four try N`, one try per doubling of its transient), the
refinement passes of the arc tables (`arcs pass N`, from 0 to 4, and `longer or finer runs N`
for copies that did not settle or resolve), the unseen points, the step check and the pin
capacitance and leakage. A line `pass N: T tables open` gives the tables still being refined. The
run ends with each Liberty written, each cell left out, each cell's lowest supply, the report's
path and a last line with the wall time and the ngspice CPU time, here of the CI sample in
`.ci/run` on a clean clone of commit e15a698:

```
bisdat: done in 552 s wall time, 1063 s of ngspice CPU time in 1474 runs, 0 results from the cache
```

### Stopping and resuming

Ctrl-C, SIGTERM or SIGHUP (a closed terminal) ends the run, kills every worker and ngspice that it
started and prints one line. Later signals are ignored while it cleans up. Every ngspice result
that arrived before is kept in `build/cache`, so the same command run again takes those results
from the cache and goes on from there. A run killed with SIGKILL cannot clean up itself, so each
worker looks at its run every half second and, once the run has gone, kills its ngspice and ends
without starting another deck.

`--build` must name a folder that is new, empty, or made by an earlier `bisdat run` (it holds
`bisdat.lock` or `cache`). Any other folder that holds files is refused, because its `lib` or
`report` folder would be emptied.

A build folder holds one run at a time. A run locks `build/bisdat.lock` for as long as it runs,
and a second run on the same folder is refused with the first one's process number. Give it
another `--build` to run both at once. The kernel drops the lock when a run ends in any way, so a
stale lock file never blocks a run.

Before any output folder is emptied, the configuration, the kit, ngspice, the build folder, the
cache and every file in the output folders are checked. The output folders are then moved aside
together and removed, so a run either empties all of them or, when one cannot be moved, none. An
output folder that is a symbolic link is removed as a link, and the folder it points to is kept.

## Packages

The install brings in the packages below, each because a module of the project imports it.
liberty-parser brings lark and sympy with it.

| Package | Used for |
|---|---|
| jinja2 | the SPICE decks and the Liberty files, rendered from the templates in `bisdat/decks` and `bisdat/templates` |
| joblib | the process pool that runs the decks (`bisdat/pool.py`) |
| tqdm | the progress bar of a run's decks |
| liberty-parser | the kit's Liberty header and table indices (`bisdat/kit.py`), and Liberty read back in the tests |
| psutil | finding and killing the run's workers and ngspice when it is stopped (`bisdat/pool.py`), which joblib's loky also uses for its own workers |
| numpy | the sample arrays of `bisdat/stats.py` and the held-out check |
| scipy | skewness, the normal and log-normal quantiles of `bisdat/stats.py`, and the F interval of the held-out check |
| pytest (test) | the tests |
| setuptools (test) | the wheel that `tests/test_package.py` builds without build isolation |

Parsing the kit's 12.8 MB Liberty takes about 5.5 s, so the header and the first cell_rise index
of each cell are kept in `$XDG_CACHE_HOME/bisdat`, or in `~/.cache/bisdat` when that variable is
not set. An entry is used only while the Liberty's path, size, mtime and the liberty-parser version
match, and an entry that cannot be read is parsed again and rewritten. You can delete the folder at
any time. When it cannot be written, every process parses the Liberty itself.

## Cells and variants

| Cell | Kit cell | Inputs | Output | Built |
|---|---|---|---|---|
| INV | sky130_fd_sc_hd__inv_1 | A | Y | yes |
| NAND2 | sky130_fd_sc_hd__nand2_1 | A B | Y | yes |
| NOR2 | sky130_fd_sc_hd__nor2_1 | A B | Y | yes |
| AOI21 | sky130_fd_sc_hd__a21oi_1 | A1 A2 B1 | Y | no |
| MUX2 | sky130_fd_sc_hd__mux2_1 | A0 A1 S | X | no |
| FA | sky130_fd_sc_hd__fa_1 | A B CIN | COUT SUM | no |

| Variant | Liberty name | NMOS | PMOS | Built |
|---|---|---|---|---|
| baseline | kit name, e.g. sky130_fd_sc_hd__nand2_1 | nfet_01v8 | pfet_01v8_hvt | yes |
| svt | bisdat_svt__nand2_1 | nfet_01v8 | pfet_01v8 | yes |
| long | bisdat_long__nand2_1 | nfet_01v8 | pfet_01v8_hvt, lengths times `length_factor` | no |

The baseline netlist has the kit cell's devices, widths, lengths and connections, and no layout
parasitics (no source and drain areas or perimeters, no wiring), so the kit's drawn cell is slower
than these tables, most at small loads. The tables model the plain netlist.

Note that the third variant deviates from a high-Vt variant. The kit has no high-Vt 1.8 V NMOS, and
its hd cells already use the high-Vt PMOS (pfet_01v8_hvt), so no higher-Vt variant can be built from
the kit's devices. The third variant therefore is the standard-Vt one (svt), with pfet_01v8, which
spans the kit's Vt choice in the other direction.

## Configuration

A run reads one TOML file. `bisdat run` without an argument uses the packaged
`bisdat/configs/default.toml`, which holds every cell and variant built so far at the whole supply
grid of the specification.
`configs/ci.toml` is the CI sample.

| Key | Default | Allowed |
|---|---|---|
| `kit` | sky130A | the name of a kit under `$PDK_ROOT`, never a path |
| `cells` | INV NAND2 NOR2 | cells that are built |
| `variants` | baseline svt | variants that are built |
| `supplies` | 1.80 1.60 1.40 1.20 1.00 0.90 0.80 0.70 0.60 0.55 0.50 0.45 0.40 0.35 0.30 | in (0, nom_voltage] V on a 5 mV grid |
| `temperature` | 25 | -40 to 125 C |
| `workers` | one per core | 0 to 256 (0 is one per core) |
| `samples` | 200 | 50 to 1000 Monte Carlo samples at each simulated point (CI sample 50) |
| `seed` | 1 | 0 to 2147483647 |

A value outside its range is refused with the key and the range named, and so is `--workers` on the
command line. A part that is not built yet (a cell, a variant, or the keys `throughput` and
`length_factor`) is refused with the name of its row in `signoff/pending`.

## Method

The kit's tt_025C_1v80 Liberty header gives the units, the delay thresholds (50 %), the slew
thresholds (20 % and 80 %), the slew derate (1.0) and the driver waveform (a straight ramp whose full
swing takes the index slew divided by 0.6). The same header serves every temperature, and every deck
carries `.temp`.

Each arc is characterised at the side state that its function allows. Each table has its own index.
Loads keep the kit's load index for the cell, and slews are the kit's slew index scaled per edge by
the slew of a fanout-of-four inverter at that supply over its slew at the nominal supply. The
inverter is the INV of the cell's own variant, because the standard-Vt PMOS slows down near
threshold far less than the high-Vt one (at 0.60 V the baseline inverter's rising slew grows about
2,400 times and the svt inverter's about 200 times, in the CI run of this release). A table is
refined where the bilinear value at a rectangle centre, checked by a direct run, misses by more than
half of the arc bound (2.5 % or 1 ps). Refinement splits the axis whose curvature explains the miss,
for at most four passes. A table also stops early, and is left out with its miss, when its worst
centre miss fell over the last pass by a factor that, repeated over the passes left, cannot reach
the target, and at once when the miss fell by less than 1 %. A drop under twofold is taken as
twofold, because halving the interval around a kink halves its miss and one slow pass says little
about the next. The miss before the pass is taken over the
earlier index's own centres and the new ones, because a finer index often finds a worse spot that
the coarser centres never sampled. No fixed gain per pass is assumed, and a delay that changes sign
inside the table is no reason to stop. A refined table is then measured at fixed unseen points, which neither a
grid point nor a centre check holds: a third of the way in slew and two thirds in load of the first,
middle and last rectangle along each axis. There it must meet the arc bound itself (5 % or 2 ps). A
table that still misses, or misses at an unseen point, and a point whose measurement fails, leave
their cell out of that supply's Liberty, and the run lists them in `build/report/misses.txt`.

Each arc's copies are grouped into decks of alike copies. A copy's time step is the smaller of a
sixteenth of its input ramp and a sixteenth of the fastest output edge it can have, which is the larger
of the fanout-of-four inverter's faster slew times (load + 0.5 fF) / 25 fF and 0.025 of the input
ramp. Every output edge of the CI sample was longer than both figures. A deck holds at most 150
copies whose steps, and whose transient lengths, lie within a factor of two, and it runs at its
fastest copy's step. A measured output edge of fewer than ten steps runs again at a step of its own
slew over 16, and an edge that did not settle runs again twice as long. In a probe of one 150-copy INV deck of the CI sample at 0.60 V, run at one, two, four and eight
times finer steps, an output slew of about ten steps lay within 0.25 % of the finest run, and one of
16 to 20 steps within 0.08 %.

The rule is checked, not assumed. `bisdat run --check-step` runs the four corners of every written
table again, with its grid points that have the fewest steps across their input ramp and across
their output edge, in decks that hold only those copies, at a quarter of the step at which each value was
measured, and fails the run (exit status 1) when a delay or slew differs by more than 0.5 % and
0.2 ps, a fifth of the refinement target. A point that the finer run does not measure fails it
too. The comparison of every table is in `build/report/step-check.md`. The check also runs one Monte
Carlo deck again with its seed at a quarter of its step, sample by sample: the table corner at
0.60 V (or the lowest supply below it) whose fastest sample spans the fewest steps.

Near threshold the delay of a table can change sign inside it. At large slews and small loads the
output of a cell whose switching point lies away from half the supply crosses its threshold before
the input does, so the delay is negative there and passes through zero along a line across the
table. Along that line only the 1 ps target applies, and because the line runs diagonally across
the index, every slew and every load interval near it must be fine. In the svt rise tables at
0.60 V and 125 C that takes about a hundred values on each axis (finding R31 of the design review
findings, section Tables whose delay changes sign), so those tables miss after four passes and
their cells are left out. A table that changes sign on a shorter time scale is refined within four
passes (`tests/test_arcs.py`, a synthetic table whose delay runs from -1.2 ns to 3.7 ns).

Each input pin's `max_transition` is the smallest last index slew over the pin's tables, and each
output's `max_capacitance` the smallest last index load, so that OpenSTA reports a slew or load
beyond a table instead of extrapolating. This matters where variants meet: at 0.60 V a baseline
driver can hand an svt input a slew beyond the svt tables.

Pin capacitance is the charge that the input source delivers over a whole edge, over the supply,
and leakage is the supply current times the supply in each input state at `gmin` 1e-15. The arc,
Monte Carlo, fanout-of-four and capacitance decks run at ngspice's default `gmin` (1e-12). Near
threshold the delays and slews at the largest slews depend on it, so a direct run that checks these
tables must use the same `gmin`.
`tests/test_pins.py` compares both, for NAND2 at 1.80 V, with a second simulation to 2 %: the charge
of one edge alone, and the power that ngspice itself reports for the supply source at a DC
operating point.

The stages are modules of `bisdat.characterise`, in the order a run takes them: `slews` (the
fanout-of-four scale), `arcs` (deck batching, measurement, refinement and unseen points), `pins`
(capacitance and leakage) and `models` (the cells written and the misses). Their tests replace only
the ngspice pool, with answers computed from each deck's own text (`tests/fakespice.py`).

Tables are kept in the units of the kit's header. The decks convert them to seconds and farads, and
the measurements convert back, so a header in other units (time_unit "1ps", capacitive_load_unit
(1,ff)) gives the same decks and the same Liberty in its own units. A unit that Liberty does not
allow is refused with its name. Each edge ramps by its own slew thresholds, and a Liberty whose
edges have different threshold spans carries one driver waveform per edge.

Decks are run through a joblib pool with one run folder per deck. Every run folder holds a
`.spiceinit` with `set num_threads=1`, because this build of ngspice runs two threads whatever
`OMP_NUM_THREADS` says. Decks name the netlists by a path relative to the run folder, so a copied
build keeps its cache. The cache in `build/cache` is keyed by the deck text, the whole `ngspice -v`
text, the `.spiceinit` and spinit files, and every netlist and model file that the deck reaches. A
result whose measure failed (an edge that did not settle) is cached as failed, so a rerun goes
straight to the longer run.

Each run writes a reduced copy of the kit's model library to `build/models/sky130.reduced.lib.spice`,
and every deck of the run loads that copy. It holds the kit's `tt` and `tt_mm` sections with their
include files read in place, every `.param` and `.option` statement, and only the definitions of the
transistors that the variants use (nfet_01v8, pfet_01v8 and pfet_01v8_hvt), whichever variants the
run builds. ngspice otherwise spends about 3.5 s of every run loading devices that the cells never
instantiate, and loading the copy takes about 0.1 s. Its content is part of every deck's cache key,
and a netlist that needs a device the copy lacks stops the run before any ngspice run, with the
device named. signoff simulates with the kit's full library. `tests/test_modellib.py` runs one NAND2
arc deck against both libraries, at `tt` and at `tt_mm` with a fixed seed, and requires identical
measurements.

A run that fails (an ngspice error, or an exit status other than 0, such as a run killed by the
out-of-memory killer) is run once more as it is and then runs again up to three times, each time
twice as long and at half the step. If it still fails, its tables fail and its cell is left out
and listed with the log's last lines, and every other cell is written. A failed run is recorded in
`build/runs/failures.json` and is never cached. A singular matrix that gmin or source stepping
recovered from does not fail a run.

## Monte Carlo and LVF

Nominal tables come from the kit's `tt` section and stay nominal, because signoff compares them
with nominal runs. The spread from local mismatch comes from the `tt_mm` section, whose mismatch
parameters draw anew for every device instance, so each copy of the cell in a deck is one sample.
Each copy is driven exactly as the nominal deck drives its copy: one arc, the side inputs held at the
arc's state, one input edge from the DC operating point. All samples of one point and arc share one
deck and one model load.

Monte Carlo runs at five points of every table of every cell written: its four corners and its
centre index point (the middle value of each refined index). The seed in each deck (`.option seed`)
is drawn from the configuration's `seed` and the deck's identity (cell, variant, arc, side state,
input edge, point and batch), never from the supply, so neighbouring supplies see the same draws
and the same inputs always give the same samples. A deck of more than 400 device instances runs with
`set ngbehavior=hsa` in its `.spiceinit`, which keeps ngspice's instance setup near linear, and no
deck may hold more than 6,000. A sample count that would pass the limit for a cell is refused with
the limit named, and the pool runs fewer decks at once where the largest would not fit the free
memory at 0.9 MB an instance. hsa draws the samples in another order: a 200-sample NAND2 deck with
one seed gave no two equal samples in the two modes and a variance ratio of 0.993, inside the 99 %
F interval of 0.693 to 1.443 (`tests/test_montecarlo.py::test_hsa_draws_a_spread_of_the_same_sigma`).

A sample can switch much faster or slower than nominal, so a Monte Carlo deck starts at half the
nominal step of its point. A deck in which any sample's output edge spans fewer than ten steps runs
again whole at a sixteenth of that sample's slew, and one in which a sample did not settle runs again
whole for twice as long, both with the same seed, so the samples stay the same draws. In the
clean-clone `.ci/run` of commit db14bc5, 15 of the CI sample's 200 decks ran again for a sample that
had not settled (all at 0.60 V, where a sample can be several times slower than nominal), and 5 a
third time. A sample whose output stops between the rails, as some svt INV samples do at 0.30 V,
never finishes its edge: a deck reads each output at three quarters and at the end of its
transient, and a sample that has not finished and moved by less than 0.1 % of the supply over that
last quarter fails its point at once, with the count and the levels of such samples.

The nominal value beside the samples of a point comes from one `tt` copy in a deck of the same time
step and length as its Monte Carlo deck, run after that deck has settled. The nominal table's entry
comes from a deck at another step and may differ from it by as much as the step check allows
(0.5 % or 0.2 ps), which at 1.80 V is as large as the mean shift itself. A `tt` deck of 50 copies run
through the Monte Carlo path gives a mean shift of exactly zero at 1.80 V; at 0.60 V its copies lie
2.5e-6 of the delay (0.7 ps of 275 ns) from the single copy, because the copies share the supply's
branch and the solver's rounding changes with the deck size, where the table entry lay 36 ps away
(`tests/test_montecarlo.py`).

`bisdat.stats` gives, for every figure with samples, the nominal value, the mean, the mean shift,
the sample sigma (N - 1), the bias-corrected skewness, the empirical 0.135 % and 99.865 %
quantiles, and the tails. The empirical quantiles need 741 samples; with fewer, the least and
greatest samples are given and marked as not reached. When the skewness exceeds 2 sqrt(6/N) the
tails are the quantiles of a shifted log-normal, and otherwise they are the mean minus and plus three
sigma, and `form` says which. The log-normal is fitted by modified moments: it keeps the sample mean
and sigma, and its shift, which always lies below the smallest sample, puts that sample at the
expected least of N normal samples on the log scale. Where the smallest sample lies as far below the
mean as a normal sample's would, no log-normal fits and the normal form is used. The sample skewness
only picks the form, because with 50 to 200 samples it is biased low and noisy (for a log-normal of
log-sigma 0.83 at 50 samples its median is 2.06 against a true 3.97), and a log-normal matched to it
put 95.6 % of its lower tails below zero there. A fit on the logarithms (the shift at which they have
zero skewness) is closer for pure log-normals, but on the project's own SPICE samples it failed
where a slew at 0.60 V sits in a tight group at a floor with a long upper tail. There the shift lands
just below the smallest sample and the upper tail came out ten to sixty times too far out. Over the
50-sample slices of two 1,000-sample runs kept in `tests/cases/reference/` (the baseline INV at the
centre of its 0.60 V table and the baseline NOR2 B falling at its last slew and load), the medians
of the upper slew tails were 435 ns and 2,221 ns by modified moments and 3,453 ns and 60,280 ns by
the fit on the logarithms, against 99.865 % points of 337 ns and 2,386 ns (465 ns from 5,000
samples at the INV point). For pure log-normals modified moments fall short in the upper tail
(median -14.8 % at log-sigma 0.83 and 50 samples, against -2.2 %), and both fits put about 13 % to
14 % of lower tails below zero there. `doc/studies/tail_fit.rst` (generated by
`doc/studies/tail_fit.py`) gives both parts of the study.
`build/report/montecarlo.csv` holds these figures for delay and transition at every simulated
point, with the fit's shift, log mean and log sigma, the moments of the fitted distribution, the
early and late sigma, the same-step nominal beside the table's own entry, its seed and the number
of runs its deck took.

The tails are checked against a reference run of 5,000 samples of the baseline INV in one deck at
two points, one at 1.80 V and one strongly skewed at 0.60 V, which is too large for the deck limit
and too long for CI. It was run once by `tests/cases/reference/run_reference.py`, which keeps the
reference's 30 least and greatest samples, its moments and the project's own 200 samples of another
seed in `tests/cases/reference/`, and `tests/test_reference.py` fits those 200 samples on every run
of the tests and requires each tail to lie inside the 99 % interval from both counts: the
reference's order statistics about the 0.135 % and 99.865 % ranks, widened by the spread of the fit
over bootstrap resamples of the 200. All eight tails pass. The upper delay tail at 0.60 V (358 ns)
lies below the reference's own interval (454 ns to 597 ns) and passes only through the width of the
bootstrap, so the delay's upper tail there is heavier than a log-normal's (design review Z8). The two
decks of 10,000 device instances took 1,141 s and 1,574 s of CPU and 7.3 GB and 7.5 GB each.

The Liberty carries, after each nominal group, two sigma tables and three moment tables on the
nominal group's own index:

| Group | Contents |
|---|---|
| `ocv_sigma_cell_rise` with `sigma_type : "early"` | (nominal less the lower tail) / 3 |
| `ocv_sigma_cell_rise` with `sigma_type : "late"` | (upper tail less the nominal) / 3 |
| `ocv_std_dev_cell_rise` | the sample sigma, which the fitted log-normal keeps |
| `ocv_mean_shift_cell_rise` | the sample mean, which the fitted log-normal keeps, less the same-step nominal |
| `ocv_skewness_cell_rise` | the fitted log-normal's skewness, or zero in the normal form |

The same groups follow `cell_fall`, `rise_transition` and `fall_transition`. A tool that reads only
the sigma tables therefore puts its 3-sigma points on the fitted tails, and the moment tables
describe one distribution, so the shift and log sigma rebuilt from them are the fit's own. Each
entry at each index point is interpolated from the five simulated points as an absolute value,
bilinear on linear slew and load axes over the 3x3 grid of the first, centre and last index values,
whose edge midpoints lie on the line between their two corners. A relative sigma would vanish where
the nominal delay passes through zero, which it does inside the tables at large slews and small
loads. Because the surface is bilinear between index values, a tool's bilinear lookup in the
written table gives exactly the surface. A point whose nominal lies on or beyond one of its own
tails fails and leaves its cell out, because its early or late sigma would not be positive.

OpenSTA 3.1.0 reads different tables of these files in its two POCV modes, which you set with
`sta::set_pocv_mode` before `read_liberty` (it crashed when the mode changed after timing):

| Mode | Tables read | What it reports |
|---|---|---|
| `skew_normal` | `ocv_std_dev_*`, `ocv_mean_shift_*`, `ocv_skewness_*` | the nominal delays plus the mean shifts, the variances and third moments added, and the mean plus sigma times (q + skewness (q^2 - 1) / 6) at the quantile q |
| `normal` | `ocv_std_dev_*`, symmetrically on max and min paths | nominal plus and minus q sigma, with no mean shift |
| `normal`, a copy without the moment tables | the late sigma on max paths, the early sigma on min paths | nominal plus q late sigma, nominal less q early sigma |
| `skew_normal`, a copy without the moment tables | nothing | no spread at all |

Time near-threshold corners in `skew_normal` mode. With `sta::set_pocv_quantile 3` it reports the
3-sigma path and with 0 the mean path. `normal` mode puts the late point at the nominal plus three
standard deviations, which for the NAND2 A rising delay at the centre of its 0.60 V table in the CI
run of commit 5b08279 (nominal 404 ns, standard deviation 48 ns) is 548 ns, below the largest of its
50 samples (633 ns). The next stage is timed at the nominal slew, so the transition moments never
reach the arrival. `report_dcalc` prints the `ocv_sigma_*` values in every mode, so it does not show
which table the timing used. `tests/test_lvf.py` times a two-cell chain in each row of the table and
compares OpenSTA's figures with the same calculation from the written tables to 5e-6 ns. A doubled
sigma, swapped edges or senses, early and late swapped, or the skewness left out miss it by
1.7e-3 ns or more.

On early (min) paths OpenSTA 3.1.0 in skew_normal mode subtracts the same term, skewness part
included, so a positive skewness makes the early delay smaller rather than larger, and at quantile
0 it reports the mean minus sigma times skewness over 6 rather than the mean. The skewness term is
first order, so it holds for moderate skewness only. In the CI sample the late 3-sigma point that
it gives lies within a factor of 1.5 of the fitted tail's distance from the nominal for 112 of the
121 log-normal figures, but for 9 output slews at 0.60 V, whose samples sit at a floor with a long
tail (fitted skewness 10 to 40), it lies 1.7 to 5.8 times as far out, and 46 early slews come out
negative (design review Z9). No delay figure is among them.

### Held-out sigma check

`bisdat run --check-sigma` checks the written sigma at the fixed points of
`bisdat/configs/heldout.toml`, which no table's index holds: one where the nominal delay changes
sign (the baseline INV falling at 1.80 V, slew 1.16 ns, load 1.0 fF), points in the first slew row
at a low and at a high load, one in the last interval of both axes, two inside tables, and two near
the last slew and the last load of svt tables at 0.60 V whose samples are strongly skewed. Each
point runs again with another seed and 200 samples. The ratio of the written variance to the
second run's must lie inside the two-sided F interval with both sample counts, at 99 % for the whole
list (each of the k comparisons at 1 - 0.01/k). A point whose table was not written, that an index
holds, or that is listed where the delay changes sign when it does not, fails the check, and so
does a run at whose supplies no point lies. The check fails the run (exit status 1) and writes
`build/report/heldout-sigma.md`, which also says whether a doubled sigma would have passed.

## Outputs

| File | Contents |
|---|---|
| build/lib/bisdat_tt_025C_0v60.lib | one Liberty per supply and the run's temperature, every cell and variant written there |
| build/corners/bisdat.corners.toml | one signoff corner per supply of the run, less tt_025C_1v80, with no `lib` where no Liberty was written |
| build/netlists/LIBERTY_CELL.sp | the netlist of every cell, named by its Liberty cell name (`sky130_fd_sc_hd__nand2_1.sp`, `bisdat_svt__nand2_1.sp`), which signoff simulates too |
| build/netlists/fo4/LIBERTY_CELL.sp | the inverter of each variant that the fanout-of-four chain is built from |
| build/models/sky130.reduced.lib.spice | the kit's `tt` and `tt_mm` sections with only the variants' transistors, which every deck loads |
| build/report/summary.md | simulation time, the fanout-of-four curve, each cell's lowest supply, and every table's index size, worst centre check and worst unseen point |
| build/report/fo4.csv | delay and slew of each variant's fanout-of-four inverter at every supply, the datasheet's delay-against-supply curve |
| build/report/misses.txt | every table or pin that left its cell out, with its measured error |
| build/report/pending-rows.txt | one `signoff/pending` row per cell or corner left out, by its signoff key |
| build/report/montecarlo.csv | same-step nominal, mean, sigma, skewness, quantiles, the fit, its moments, tails and early and late sigma of delay and transition at every simulated point |
| build/report/step-check.md | with `--check-step`: each written table's worst corner, and one Monte Carlo deck's samples, against a four times finer step |
| build/report/heldout-sigma.md | with `--check-sigma`: the written sigma at each held-out point against a second run |
| build/runs/ | one run folder per ngspice run, with its deck, `.spiceinit` and log, and `failures.json` for the runs that failed twice |
| build/cache/ | the parsed measurements of every run, kept from run to run |
| build/bisdat.lock | the lock of the run that holds the build folder, with its process number |

Every run empties the output folders (lib, corners, models, netlists, report and runs) first and
keeps the cache, so no Liberty of an earlier configuration is judged or shipped. The run ends by
printing each Liberty written with its cell count, each cell or corner left out with its reason,
and the path of the report. Liberty headers and reports name the configuration by its path in the
project or in the package, never by the machine's path. Corners are named by temperature and
supply, in hundredths of a volt (tt_025C_0v60, tt_n40C_1v80), with a third digit where the supply
needs one (tt_025C_0v455).

A cell's lowest supply is the lowest supply at which it is written at all. The supplies above it
at which the cell is nevertheless left out are listed beside it, in the run's last lines and in the
summary (for example `0.600 V (left out above it at 1.800 V)`). Each cell left out stands in
`build/report/pending-rows.txt` under the key that signoff reports for it
(`bisdat:liberty:CELL/CORNER/present`), with its first measured error.

### Reading the outputs in OpenSTA and Yosys

Each Liberty is an ordinary NLDM library of one corner. OpenSTA reads it with `read_liberty`. Yosys
reads it with `read_liberty -lib` and maps with `abc -liberty LIB -script "+strash;dc2;amap"`. ABC's
default script fails on these three cell functions, and its classic mapper (`map`), which the adder
example uses, fails on the packaged configuration's 0.40 V Liberty. The baseline cells carry the
kit's names, so a netlist mapped onto the kit's hd cells of these functions reads bisdat's Liberty
as it is, with the timing of the plain netlists. Use `-dont_use bisdat_svt__*` in `abc` to keep the
svt cells out, or give them on purpose.

`examples/adder` is a worked example. `adder4.v` is a 4-bit ripple-carry adder, `map.tcl` maps it
with Yosys onto a Liberty's baseline cells, `equiv.tcl` proves the mapped netlist equal to the RTL
(Yosys `miter` and `sat` over every input), and `sta.tcl` times it in OpenSTA with every input
driven by `sky130_fd_sc_hd__inv_1` and every output loaded by four of its input pins. Run it on
the Liberty files of a build:

```sh
.venv/bin/python examples/adder/run.py -o build/example build/lib/*.lib
```

It writes each mapped netlist and the three tool logs under `build/example/LIBERTY/` and fails a
Liberty when a tool exits with an error, when a log holds a warning, when the netlist uses a cell
other than the Liberty's baseline cells, or when the proof does not succeed. CI runs it on both
Liberty files of the CI sample. In `.ci/run` on a clean clone of commit e15a698 it printed

```
bisdat_tt_025C_0v60: mapped onto 36 cells
bisdat_tt_025C_0v60: netlist equal to adder4.v
bisdat_tt_025C_0v60: 8 inv_1, 12 nand2_1, 16 nor2_1, worst arrival 1778.5281 ns (b[0] to sum[3])
bisdat_tt_025C_1v80: mapped onto 36 cells
bisdat_tt_025C_1v80: netlist equal to adder4.v
bisdat_tt_025C_1v80: 8 inv_1, 12 nand2_1, 16 nor2_1, worst arrival 0.7659 ns (b[0] to sum[3])
adder4: 2 passed, 0 failed
```

The two failures named above end in these messages. The classic mapper, which `map.tcl` runs
(`-script {+strash;dc2;map}`), ends in "No genlib gates satisfy the limits criteria" on the 0.40 V
Liberty, which the area mapper maps, and the proof then succeeds (run of the packaged configuration
at 0.45 V and 0.40 V with 50 samples, commit 6766b24; the example passed on its 0.45 V Liberty). The
default script ends in "ABC failed with status B" on the kit's own inv_1, nand2_1 and nor2_1 cut
into one Liberty as well, so the cause is the three cell functions, not the tables; the kit's whole
hd Liberty maps. ABC also refuses a library with fewer than three cell functions, so a Liberty that
holds only NAND2, as the whole grid's 0.35 V one does, cannot be mapped (row `open:map:single-cell`
in `signoff/pending`).

### Signing off a run of your own

`signoff run signoff/bisdat.toml` judges the Liberty files of `build/corners/bisdat.corners.toml`
and every cell listed in `signoff/bisdat.toml` at each of them, simulating the netlists of
`build/netlists`. Only a last line of SIGNOFF PASS is signed off. A run that leaves a cell or a
corner out is signed off OPEN once its rows are on the pending list, so for a run of your own
configuration:

1. run `bisdat run YOUR.toml`, and check its last lines and `build/report/misses.txt`;
2. append `build/report/pending-rows.txt` to `signoff/pending` (each row is a signoff key and the
   measured error that left the cell out);
3. run `signoff run signoff/bisdat.toml`, and read `build/signoff/bisdat/report.json` for each
   item's figure.

signoff asks that a row under which nothing fails be removed, so take the rows of an earlier run
out before you add those of the next. A release is never cut while `signoff/pending` holds a row.

## Results

Every figure below names its run. Arc errors are the worst of signoff's delay and slew items at
that corner (grid points and points between them, bound 5 % or 2 ps), ranked by how close each
comes to the bound, and read from `build/signoff/bisdat/report.json`. Unseen-point errors are the
worst of bisdat's own unseen points over the corner's tables, ranked the same way, from
`build/report/summary.md`. The kit median is signoff's reference figure, which exists only at
tt_025C_1v80.

### 25 C, CI sample

Run: `.ci/run` on a clean clone of commit a890781 (configs/ci.toml with `--check-step`, 2 workers,
empty HOME), which ended in SIGNOFF PASS (219 arc items). The step check passed, with all 446
values at 223 points of the 40 tables within 0.5 % or 0.2 ps of a four times finer step; the worst
was a baseline INV falling delay at 0.60 V, 207 ns and 0.125 pF, 0.22 % off.

| Supply | Cells written | Kit median (bound 25 %) | Worst arc error | Worst unseen-point error |
|---|---|---|---|---|
| 1.80 V | 6 of 6 | 7.57 % | 1.86 % (1.71 ps), svt inv_1 rising slew between points | 5.08 % (0.87 ps), svt nor2_1 B falling |
| 0.60 V | 6 of 6 | | 2.08 % (982 ps), svt inv_1 falling slew between points | 1.92 % (119 ps), nor2_1 A falling |

The run of commit b2dd2db (the code of e6f029f, with a tenth of the ramp and corners only in the
step check) was compared with the same sample by commit 8bb8b78, run beside it, both by
`bisdat run configs/ci.toml --workers 2` from an empty cache. The tables moved where the earlier
time step had been too coarse. At 0.60 V the delays at the smallest index slew moved by up to 1.62 %
(985 ps, baseline NOR2 B falling at 23.6 ns and 0.021 pF), and at 1.80 V the fast falling slews by
up to 0.65 % (0.18 ps). Every other common table point moved by less than 0.5 % or 0.2 ps.

### 25 C, CI sample, Monte Carlo

Run: `.ci/run` on a clean clone of commit 497df43 (configs/ci.toml, 50 samples at every simulated
point, 200 in each second run). The baseline NAND2 A to Y rising delay, in ns, at the centre index
point and the first corner of its tables (`build/report/montecarlo.csv`). The nominal is the
same-step `tt` copy beside the samples. With 50 samples the empirical 0.135 % and 99.865 % quantiles
are not reached, so the least and greatest samples stand in their place. The early and late sigma
are those of the Liberty's `ocv_sigma_cell_rise` groups at that point.

| Supply | Point (slew, load) | Nominal | Mean | Sigma | Skewness, sample and fitted | Least and greatest sample | Tails (form) | Early and late sigma |
|---|---|---|---|---|---|---|---|---|
| 1.80 V | centre (0.202 ns, 9.13 fF) | 0.17362 | 0.17389 | 0.00247 | 0.89, 0.23 | 0.16870, 0.18275 | 0.16718, 0.18208 (log-normal) | 0.00215, 0.00282 |
| 1.80 V | first slew, first load (0.01 ns, 0.5 fF) | 0.019767 | 0.019850 | 0.000378 | 0.44, 0 | 0.019150, 0.020695 | 0.018715, 0.020984 (normal) | 0.000351, 0.000406 |
| 0.60 V | centre (337 ns, 6.30 fF) | 404.27 | 413.28 | 47.94 | 2.16, 1.22 | 339.39, 633.19 | 327.25, 644.18 (log-normal) | 25.68, 79.97 |
| 0.60 V | first slew, first load (12.0 ns, 0.5 fF) | 47.97 | 51.51 | 11.58 | 0.98, 1.32 | 34.13, 82.79 | 31.41, 108.81 (log-normal) | 5.52, 20.28 |

Before this release (clean-clone run of commit 5b08279, the same samples), the moment-matched fit
gave tails of 0.16885 and 0.18457 ns at 1.80 V and 348.88 and 703.12 ns at 0.60 V at the centre, and
the Liberty wrote one symmetric sigma (0.00247 ns and 47.94 ns), whose late 3-sigma point at 0.60 V
(548 ns) lay below the greatest sample. At 1.80 V 183 of 200 figures took the normal form and at
0.60 V 96 of 200. None of the 121 log-normal fits has a negative lower tail, against 25 of 124 with
the moment-matched fit. The same-step nominals lay at most 0.35 % from the table entries.

The held-out check passed all 16 comparisons at its 8 points, with the same ratios as before,
because the written standard deviation is still the sample sigma. For the same arc the variance
ratio of the written delay sigma to the second run's was 0.918 at 1.80 V (0.186 ns, 19.6 fF) and
1.417 at 0.60 V (16.6 ns, 0.74 fF), inside the interval of 0.424 to 2.042, and a doubled sigma would
lie outside it at every point. The ratios of the whole list ran from 0.570 (the baseline INV's
falling slew where its delay changes sign at 1.80 V) to 1.586.

### 25 C, whole supply grid, Monte Carlo

Run: `bisdat run --workers 6 --check-sigma` with the packaged configuration (200 samples) and the
code of commit db14bc5, whose held-out list then held the first six points of today's list. The
held-out sigma check failed 2 of its 12 comparisons, whose interval at 200 and 200 samples is 0.621
to 1.611: the baseline INV's falling slew at 1.80 V where its delay changes sign (1.16 ns, 1.0 fF),
with a variance ratio of 0.448, and the svt NOR2 A rising delay at 0.60 V in the last interval
(501 ns, 71.2 fF), 1.640. The other ten ran from 0.661 to 1.443. The second runs drew the same
samples as in the CI sample, where the written sigma came from 50 samples and the wider interval
held both (0.570 and 1.323). So with 200 samples the five-point surface no longer meets the check
at those two points, and the packaged configuration with `--check-sigma` ends with status 1 (design
review Y11).

The runs at -40 C and 125 C below were made by commit 5495b69, with the time step and the full
model library of that release, and have not been run again since.

### -40 C, CI sample

Run: `bisdat run configs/ci-40.toml --workers 1` from an empty cache, by the working tree of this
release before its review, rerun on its cache by the tree of the final commit to write the corners
and report (no deck changed), then
`signoff run signoff/bisdat.toml` with the 25 C sample's tt_025C_1v80 Liberty beside it, which
ended in SIGNOFF PASS (332 arc items).

| Supply | Cells written | Worst arc error | Worst unseen-point error |
|---|---|---|---|
| 1.80 V | 6 of 6 | 1.63 % (2.64 ps), nand2_1 A rising slew between points | 1.90 % (6.77 ps), nor2_1 A rising |
| 0.60 V | 6 of 6 | 1.93 % (38792 ps), inv_1 falling slew between points | 2.19 % (40814 ps), nor2_1 A falling |

### 125 C, CI sample

Run: `bisdat run configs/ci125.toml` from an empty cache (2 workers, then 3 from pass 5 on the same
cache, with six refinement passes), rerun on its cache by the tree of the final commit (four
passes, 158 s), then `signoff run signoff/bisdat.toml` with the 25 C sample's tt_025C_1v80 Liberty
beside it and the run's `build/report/pending-rows.txt` added to `signoff/pending`. It ended in
SIGNOFF OPEN, open only on the three cells left out.

| Supply | Cells written | Worst arc error | Worst unseen-point error |
|---|---|---|---|
| 1.80 V | 6 of 6 | 2.51 % (2.37 ps), nor2_1 A rising slew between points | 1.78 % (0.68 ps), svt nor2_1 B falling |
| 0.60 V | 3 of 6, the baseline cells | 1.57 % (23.7 ps), inv_1 rising slew between points | 1.62 % (462 ps), inv_1 rising |

The svt INV, NAND2 and NOR2 are left out at 0.60 V, each for its rise tables, which miss half the
arc bound after four passes by 10.43 ps (INV), 8.00 ps and 9.40 ps (NAND2) and 8.37 ps and
14.76 ps (NOR2). Their delay changes sign along a line across each table (finding R31 of the
design review findings).

### 25 C, whole supply grid

Run: `bisdat run --workers 8 --check-step` with the packaged configuration (the whole grid) by
commit a890781, from an empty cache, then `signoff run signoff/bisdat.toml` with the run's
`build/report/pending-rows.txt` added to `signoff/pending`. It ended in SIGNOFF OPEN, open only on
the 17 cells and the one corner left out. Every one of signoff's 1228 arc items passed.

| Supply | Cells written | Kit median (bound 25 %) | Worst arc error | Worst unseen-point error |
|---|---|---|---|---|
| 1.80 V | 6 of 6 | 7.57 % | 1.86 % (1.71 ps), svt inv_1 rising slew between points | 5.08 % (0.87 ps), svt nor2_1 B falling |
| 1.60 V | 6 of 6 | | 1.72 % (5.24 ps), svt inv_1 rising slew between points | 1.89 % (1.17 ps), svt inv_1 rising |
| 1.40 V | 6 of 6 | | 1.67 % (6.59 ps), svt nor2_1 B falling slew between points | 2.18 % (12.6 ps), nor2_1 A rising |
| 1.20 V | 6 of 6 | | 1.86 % (3.16 ps), nand2_1 A falling slew between points | 4.91 % (0.72 ps), inv_1 falling |
| 1.00 V | 6 of 6 | | 1.77 % (3.97 ps), nand2_1 B falling slew between points | 1.82 % (3.66 ps), svt nor2_1 B falling |
| 0.90 V | 6 of 6 | | 1.82 % (46.9 ps), nand2_1 A falling slew | 2.03 % (1.42 ps), nor2_1 A falling |
| 0.80 V | 6 of 6 | | 1.72 % (350 ps), nor2_1 A falling slew between points | 2.06 % (777 ps), nor2_1 A falling |
| 0.70 V | 6 of 6 | | 2.65 % (1.49 ns), nor2_1 A falling slew between points | 1.78 % (247 ps), inv_1 rising |
| 0.60 V | 6 of 6 | | 2.08 % (982 ps), svt inv_1 falling slew between points | 1.92 % (119 ps), nor2_1 A falling |
| 0.55 V | 3 of 6, the baseline cells | | 2.49 % (2.69 ns), inv_1 falling slew between points | 1.92 % (342 ps), nor2_1 B falling |
| 0.50 V | 3 of 6, the baseline cells | | 2.52 % (118 ns), inv_1 falling slew between points | 1.93 % (3.07 ns), svt nand2_1 A falling |
| 0.45 V | 3 of 6, the baseline cells | | 2.14 % (329 ns), inv_1 falling slew between points | 1.96 % (70.1 ns), nor2_1 B rising |
| 0.40 V | 3 of 6, the baseline cells | | 2.07 % (504 ns), nand2_1 A falling slew | 2.03 % (13.4 ns), nor2_1 B falling |
| 0.35 V | 1 of 6, the baseline NAND2 | | 1.39 % (1.41 us), nand2_1 A falling delay | 2.17 % (683 ns), nand2_1 A rising |
| 0.30 V | none | | | |

The run writes exactly the cells at the supplies that the earlier whole-grid run (commit 5495b69)
wrote. All six cells are written from 1.80 V down to 0.60 V. Below it every svt cell is left out for
its rise tables, whose delay changes sign inside the table as in finding R31. The baseline INV and
NOR2 are written down to 0.40 V and the baseline NAND2 down to 0.35 V, and at 0.30 V no cell is
written. Of the 36 tables left out, 35 stopped early, 24 of them after pass 1: at 0.55 V the svt
INV and NAND2 rise tables stopped 9.02 ns and 2.09 ns off half the arc bound, and the svt NOR2 rise
table missed by 108 ps after four passes, as before. At 0.35 V the baseline INV and NOR2 falling
tables stopped 4.08 us and 176 ns off, where the earlier run left them out 106 ns and 44.9 ns off
after four passes. Each such miss is listed in `build/report/misses.txt` with its pass, drop and
reach.

The step check of the run passed: all 3,034 values at 1,517 points of the 264 written tables lay
within 0.5 % or 0.2 ps of a four times finer step. The worst was the baseline NAND2 B falling delay
at 0.35 V, at a 1.09 ms slew and 0.0005 pF, 0.34 % off (-3.031 us against -3.042 us). The check
took 462 s of ngspice time in 1,117 runs. An earlier run of the same grid by commit e6f029f (a tenth
of the ramp, the early stop without its twofold floor, corners only in the check) wrote the same
cells, stopped the same number of tables in each pass, took 5,555 s of ngspice time in 738 s on 8
workers, and its corner check passed with a worst of 0.40 %.

The fanout-of-four inverter of each variant gives the delay against supply, in ns
(`build/report/fo4.csv` of this run):

| Supply | baseline rise | baseline fall | svt rise | svt fall |
|---|---|---|---|---|
| 1.80 V | 0.0995 | 0.0672 | 0.0760 | 0.0664 |
| 1.40 V | 0.161 | 0.132 | 0.116 | 0.114 |
| 1.00 V | 0.783 | 0.806 | 0.346 | 0.400 |
| 0.80 V | 7.52 | 9.13 | 1.52 | 1.95 |
| 0.60 V | 168 | 220 | 31.8 | 33.4 |
| 0.50 V | 1274 | 1594 | 214 | 220 |
| 0.40 V | 15278 | 16804 | 1153 | 2618 |
| 0.30 V | 236680 | 187194 | 80.6 | 33114 |

Note that the svt rise delay at 0.30 V is short because the svt inverter's switching point lies
far above half the supply there, so its output starts to rise early on the slow falling edge
(12.5 us rise slew against 80.6 ns delay).

### Time

| Run | Workers | Wall time | ngspice CPU time | Netlist loading share |
|---|---|---|---|---|
| `.ci/run` on a clean clone of 497df43 (modified moments, same-step nominals, early and late sigma), empty HOME, install to SIGNOFF PASS | 2 | 2434 s | 3733 s for its 1906 runs in the `bisdat run` step of 1981 s | |
| `.ci/run` on a clean clone of 4e6799b (same-step nominals, the fit on the logarithms), empty HOME, to its held-out miss | 2 | | 2277 s for its 1906 runs in the `bisdat run` step of 1203 s | |
| `.ci/run` on a clean clone of 5b08279, empty HOME, install to SIGNOFF PASS, beside the run of 4e6799b | 2 | 1525 s | 2343 s for its 1706 runs in the `bisdat run` step of 1238 s | |
| `.ci/run` on a clean clone of db4cc09 (Monte Carlo, 50 samples), empty HOME, install to SIGNOFF PASS | 2 | 1663 s | 2520 s for its 1706 runs in the `bisdat run` step of 1342 s | |
| `.ci/run` on a clean clone of db14bc5 (Monte Carlo, 50 samples), empty HOME, install to SIGNOFF PASS | 2 | 2010 s | 2619 s for its 1701 runs in the `bisdat run` step of 1652 s | |
| `.ci/run` on a clean clone of e15a698, empty HOME, install to SIGNOFF PASS | 2 | 735 s | 1063 s for its 1474 runs in the `bisdat run` step of 552 s, 77 s of them the step check's 149 runs | 18.8 % (200 s of 1064 s elapsed) |
| `.ci/run` on a clean clone of a890781, empty HOME, install to SIGNOFF PASS | 2 | 698 s | 838 s for its 1474 runs, 64 s of them the step check's 149 runs | 20.7 % (219 s of 1059 s elapsed) |
| `.ci/run` on a clean clone of 908f519, empty HOME, install to SIGNOFF PASS | 2 | 505 s | | |
| `bisdat run configs/ci.toml --check-step` at b2dd2db, empty cache | 2 | 391 s | 760 s for its 1386 runs, 39 s of them the step check's 104 runs | 18.5 % (142 s of 765 s elapsed) |
| `bisdat run configs/ci.toml` at 8bb8b78, empty cache, beside it | 2 | 1021 s | 1977 s for its 207 runs | 38.5 % (764 s of 1981 s elapsed) |
| `bisdat run --workers 6 --check-sigma`, whole grid with 200 samples, code of db14bc5, empty cache | 6 | 11,869 s | 63,685 s for its 10,687 runs, of which the 1,233 Monte Carlo runs took 57,499 s of ngspice's elapsed time and the 9,158 arc runs 7,915 s | 2.4 % (1,604 s of 65,730 s elapsed) |
| `bisdat run --workers 8 --check-step`, whole grid at a890781, empty cache | 8 | 977 s | 6524 s for its 10571 runs, 462 s of them the step check's 1117 runs | 18.3 % (1381 s of 7552 s elapsed) |
| `bisdat run --workers 8`, whole grid at e6f029f, empty cache | 8 | 738 s | 5555 s for its 8860 runs | 16.5 % (937 s of 5693 s elapsed) |
| `bisdat run configs/ci-40.toml` at 5495b69, empty cache | 1 | 3989 s | 3292 s | 1491 s of loading |
| `bisdat run`, whole grid at 5495b69, two runs on one cache | 5 and 6 | about 10,200 s | about 49,000 s | about 34 % |

The same-step nominals add 200 runs of one copy to the CI sample. The clean-clone runs of 5b08279
and 4e6799b were made one after the other in one session on the same empty cache state, at a load
average of 3 to 5 (5b08279) and 2 to 7 (4e6799b, beside the two 5,000-sample reference decks), and
the newer took 0.97 times the ngspice CPU time of the older (2277 s against 2343 s). The 200 nominal
decks took 45 s of ngspice time, about 2 %. The run of 497df43 ran the same decks as that of
4e6799b, with the same cache keys, on a machine with nothing else running (load average 2.0), and
took 3733 s of ngspice CPU, 1.64 times as much for the same work, so its times show the machine's
noise rather than the change.

The whole-grid run with 200 samples wrote the same cells at the same supplies as the nominal runs
before it (all six down to 0.60 V, the baseline cells to 0.40 V and the baseline NAND2 at 0.35 V),
with 1,120 Monte Carlo decks, of which 87 ran a second time, 17 a third and 3 a fourth, all for a
sample that had not settled. It started as a characterisation of the CI sample on 6 workers ended,
and ran beside the CI runs and characterisations of this release for most of its time. Its ngspice
CPU time of 63,685 s is about 2.2 hours on 8 cores, within the goal of 8 hours, and the Monte Carlo
took 87 % of the runs' elapsed time. The held-out sigma
check of that run failed 2 of its 12 comparisons (see Results). The `.ci/run` of db4cc09 ran beside the whole-grid Monte Carlo run on 6 workers, at a load
average of 6.5 at its start and 6.3 at its end. The `.ci/run` of db14bc5 ran beside the whole-grid Monte Carlo run on 6 workers and a
characterisation of the CI sample on 3, at a load average of 7.4 at its start and 8.8 near its end on
the machine's 8 cores. Its `bisdat run` step took 2.46 times the ngspice CPU time of the run of
e15a698 (2619 s against 1063 s), which is the Monte Carlo's 200 decks of 50 samples, their 20 longer
runs, the 6 held-out decks of 200 samples and the step check's Monte Carlo deck. The `.ci/run` of
e15a698 started at a load average of 0.4 and ended at 2.4, with a review's runs
on 2 workers beside it. The `.ci/run` of a890781 ran beside the whole-grid run of the same commit on 8 workers (load
average 0.0 at its start and 9.5 at its end), and the one of 908f519 started at 1.0 and ended at
1.5, so their wall times are not comparable. The two CI sample runs were started
together on the machine's 8 cores, with a load average of 4.4 at their start, 4.2 when the newer one
ended and 2.0 when the older one ended. The newer one took 0.38 times the ngspice CPU time of the
older, 0.36 times without the step check. The reduced model library cut the loading from 3.7 s to
0.10 s a run, and decks of alike copies let the many more, smaller decks run each at the step and
length it needs. The whole-grid run started at a load average of 1.0 with nothing else running and
ended at 8.2. It cost 0.11 times the ngspice time of the two earlier whole-grid runs. This release
changed the model load, the decks and the early stop together, so the share of each in that saving
was not measured. The netlist loading time is ngspice's own (option acct, by the wall clock), and
most of it is the model load.

## Continuous integration

`.ci/run` installs the package, prints `signoff/pending` with `python -m bisdat.pending` and fails
when an accuracy item stands on it, characterises `configs/ci.toml` afresh on 2 workers with the
step check, the Monte Carlo of 50 samples and the held-out sigma check, maps the adder example onto
both Liberty files it wrote, runs the test command above and then `signoff run
signoff/bisdat.toml` whole. A step check or held-out sigma check that misses fails CI, and so does a
Liberty that the example cannot map, prove or time without a warning. signoff plants the fault
`tests/faults/sigma_first_sample.patch` (sigma summed over the first sample only) in a copy of the
project and its build and requires `bisdat run configs/ci.toml --check-sigma` to fail there; the
copy takes every deck from the CI run's cache, so the check runs in seconds. The specification
limits CI to 60 minutes. The project's own goal is 40 minutes on 2 workers, which leaves room for the
yield rule that CI will gain. The clean-clone runs of this release took 25 to 41 minutes on the
machine's 8 cores (see Time), so the goal no longer holds on a slow day. An accuracy item is a row of a check that compares figures (reference,
arcs, unseen points, time step, held-out sigma, timed paths, kit median, and the statistics, tails,
sigma, mean shift, skewness and LVF tables), or a wildcard or check-level row that could cover one or a cell's presence. A cell or
corner left out may stand by its full signoff key (`bisdat:liberty:CELL/CORNER/present` or
`bisdat:liberty:CORNER/present`) with its measured error, because signoff allows such rows at a
release, and it does not fail CI. Rows under the project's prefix `unbuilt:` name parts of the
specification that are not built yet, so they have no figure that could miss and do not fail CI,
but no release is cut while any row stands. Rows under `open:` name measured misses of runs outside
CI, such as the cells left out at 125 C.

The CI sample is the baseline and svt INV, NAND2 and NOR2 at 1.80 V and 0.60 V and 25 C. It has no
supply at or below 0.40 V yet (row `unbuilt:ci:low-supply`). Every svt cell is left out at 0.40 V,
so a sample with that supply is signed off OPEN on their rows rather than PASS. Its cost no longer
keeps it out: the six cells at 0.40 V took 445 s of ngspice time in the whole-grid run of commit
e6f029f, about 4 minutes on 2 workers.

`configs/ci-40.toml` and `configs/ci125.toml` are the same sample at -40 C and 125 C. The kit
corner tt_025C_1v80 of the locked limits is at 25 C, so such a run is signed off with the 25 C
sample's `build/lib/bisdat_tt_025C_1v80.lib` copied next to its own Liberty files.
