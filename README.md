# phenix-tiles

phenix-tiles is a layout library for the IHP SG13G2 kit that RF product teams reuse across chips. Every cell is drawn by a Python generator from a small TOML design file, placed by our own common-centroid placer and wired by our own router, so a cell is rebuilt for a new chip rather than redrawn. The library is proven on a compact common-base Doherty PA at 28 GHz, with an npn13G2 output pair and a differential sg13_lv driver from one 1.5 V supply.

## Cells

| cell | design file | what it is | note |
|---|---|---|---|
| hbt_array_8 | cells/hbt_array/hbt_array_8.toml | four npn13G2 units of two emitters in two mirror-image rows on a collector bus fed from its middle, each unit with its own rppd DC ballast, cap_cmim RF feed and cap_cmim base bypass to a TopMetal2 RF ground | doc/hbt_array.rst |
| hbt_array_24 | cells/hbt_array/hbt_array_24.toml | the same with twelve units, the main stage of the PA | doc/hbt_array.rst |
| hbt_array_28 | cells/hbt_array/hbt_array_28.toml | the same with fourteen units, the class C auxiliary stage | doc/hbt_array.rst |
| mirror_8 | cells/mirror/mirror_8.toml | 1:8 npn13G2 bias mirror with 1 kohm rppd degeneration, common centroid in a ring of dummies | doc/mirror.rst |
| mim_array_124 | cells/mim_array/mim_array_124.toml | 1:2:4 cap_cmim trim array on a shared bottom plate, common centroid | doc/mim_array.rst |
| mim_array_bypass | cells/mim_array/mim_array_bypass.toml | 2.07 pF cap_cmim base bypass of a common-base stage | doc/mim_array.rst |
| rppd_bias_ref | cells/rppd_bias/rppd_bias_ref.toml | 1.74 kohm reference resistor of mirror_8, four rppd segments in series | doc/rppd_bias.rst |
| rppd_bias_damp | cells/rppd_bias/rppd_bias_damp.toml | 25 ohm damping resistor for the driver's supply feed, six rppd segments in parallel | doc/rppd_bias.rst |
| spiral_100p, spiral_300p, spiral_600p | cells/spiral/spiral_*.toml | octagonal TopMetal2 spirals of about 100, 300 and 600 pH, one TopMetal2 piece per turn, with our own inductor2 model and extraction | doc/spiral.rst |

Each cell that holds an npn13G2 or a MOS device sits in a substrate guard ring. A current table beside each design file gives the DC, rms and peak current of every device terminal, and the router sizes each wire and via array for the current it carries. The EM check then holds the finished layout to the kit's limits on its own (Current-density check).

The kit's KLayout deck checks the spaces beside wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) by separating each metal from its own wide part, and on our layouts that separation reports nothing. On the layouts of commit 0708c30 the deck, run through its run_drc.py in deep and in flat mode with its recommended rules on, reported none of the 14 places where these rules were broken, in hbt_array_8, hbt_array_24, hbt_array_28, mim_array_124 and mim_array_bypass. Our space check, `python3 -m phenix_tiles.space_check`, holds every built cell to these rules instead. It takes their values from phenix_tiles/tech.py, which a test compares with the kit's own rule values.

The route extractor reads a built cell's GDS and schematic and writes a netlist of the same subcircuit that gives every route its series R, with its temperature coefficient and skin effect, and its L with the mutual terms its rule keeps (Route extractor). For transients it also writes a reduced netlist whose only mutual terms are those of the collector and emitter feed and of the ground branches coupled to them, and the route check holds the reduced netlist to the full one in small and large signal against the limits of the extractor's design file, benches/route.toml. A command bench puts either netlist in place of an array's schematic with `python3 -m phenix_tiles.route_apply`. The bypass check reads the inductance from every base of an array to its bypass plate back from the GDS and holds it to the design file's limit. The feed check runs each array's route netlist in ngspice and holds every unit's collector impedance at the harmonics, and the spread of the units' collector voltage and emitter current at the carrier, to the design file's limits (Ballasted npn13G2 array).

The output stage's networks are computed before its schematic exists. `phenix_tiles.synthesis` gives the element values of the parallel Doherty 3 combiner, with each stage's Cdev and collector feed absorbed, and of the lumped interstage. `phenix_tiles.realise` writes spiral and MIM array design files for those values that the build accepts (Combiner and interstage synthesis). `python3 -m phenix_tiles.sparam_post` is the post script of the stage's sparam bench, which is not written yet. It reads the bench's Touchstone files, both stages biased and the auxiliary stage off, and prints k_min, delta_max, gain_db and main_gain_db, failing on a file it cannot trust.

## Studies

| study | note | code |
|---|---|---|
| back-off bandwidth of the Doherty output network, after the broadband Doherty review (Section II-A) | doc/bandwidth_study.rst | phenix_tiles/doherty.py |
| lumped quarter-wave values of the CB Doherty paper (Sections II and IV-B) | tests/test_paper_values.py | phenix_tiles/doherty.py |
| base inductance of a common-base array, before and after the distributed bypass | doc/studies/base_inductance.rst | studies/base_inductance |
| cost of the route netlist in a power transient | doc/studies/route_cost.rst | studies/route_cost |
| load-pull and sizing of the main and auxiliary CB stages | doc/studies/loadpull.rst | phenix_tiles/loadpull.py, benches/loadpull.sp |
| self-heating of the ballasted power arrays | doc/studies/self_heating.rst | studies/self_heating |

The studies run in the project's Python environment, so their commands, such as `python3 studies/base_inductance/run.py route`, are given with `.venv/bin/activate` sourced after `make setup`. The plots of the bandwidth study and of the load-pull contours need matplotlib, which `make setup` installs with the project's `plot` extra.

## Tools

The project needs Python 3.11, the ihp-sg13g2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The versions below are those on our build machine, each read with the command beside it.

| tool | version | read with |
|---|---|---|
| Python | 3.11.7 | `python3.11 --version` |
| KLayout | 0.30.8 | `klayout -v` |
| Magic | 8.3.629 | `magic --version` |
| Netgen | 1.5.321 | `netgen -batch quit`, first line |
| ngspice | 45 | `ngspice --version` |
| signoff | 1.6c | `signoff --version` |
| ihp-sg13g2 kit | no release number, newest change log entry Unreleased, 2024-10-14 | `head -8 $PDK_ROOT/ihp-sg13g2/CHANGELOG.md` |
| klayout Python module | 0.30.12 | `.venv/bin/python -c "import klayout; print(klayout.__version__)"` |

On our machines the tools and the kit come installed with the machine, the tools on PATH, so the only install step of ours is `make setup`, which `make` and `make test` run first. It makes the virtual environment and installs the project with its test and plot extras, and runs again when pyproject.toml changes. `.ci/run` also installs make and patch with apt-get where they are missing, and stops when signoff, klayout, magic, netgen or ngspice is not on PATH. We have not run on a machine without them. There, put the same versions on PATH and the kit in a folder of its own, and check each with its command above. `signoff help` is the manual of the sign-off command. The kit's own list of tested tools, `$PDK_ROOT/ihp-sg13g2/versions.txt`, names older releases (KLayout 0.30.3, Magic 8.3.589, ngspice 43) than ours.

`PDK_ROOT` names the folder that holds ihp-sg13g2. Without it the build stops at once with `build: PDK_ROOT is not set to the folder that holds ihp-sg13g2`, and on a folder without the kit with `build: kit ihp-sg13g2 not found under FOLDER`. The machine's own `PDK` names another kit, so the Makefile exports `PDK=ihp-sg13g2` to every target, and a command run by hand outside make needs the same.

The Python packages are klayout, numpy, scipy, scikit-rf, jinja2, pytest, matplotlib and psutil, all from PyPI. gdstk is not used yet. The kit's PCell library imports KLayout's application module pya, so the device loader gives it a stand-in pya built from klayout.db and klayout.tl. At import the library also reads the names of its parent processes through psutil to choose its KLAYOUT branches, and without psutil it prints `Warning: Python package 'psutil' not found!` once for each of the twelve modules that have one. No process of ours has klayout in its name, so no such branch is taken, and the npn13G2, rppd and cmim PCells that we place have none.

## Use

With the tools above on PATH, `PDK_ROOT` set and the shared folder in place (see Sign-off), two commands do all the set-up and work.

```
make        # Python environment, every layout and netlist from source, own checks, signoff on every configuration
make test   # the tests
```

`make` makes a virtual environment in `.venv` (set `VENV` to put it elsewhere) and builds into `build/`. The build prints `build: building NAME` as it starts each cell, and make prints each check and signoff configuration as it starts it. Smaller targets are `make build`, `make guard` (our guard ring check on every built cell), `make space` (our wide-line space check on every built cell), `make extract` (our own extraction of the spiral cells, which signoff simulates), `make em` (our current-density check on every built cell), `make coupling` (the coupling between spirals of a cell), `make route` (the full and reduced route netlists of every array, into build/route and build/route/reduced), `make route-check` (the reduced route netlists against the full ones, whole, into build/route_check) and `make route-check-small` (its small-signal part), `make bypass` (the base bypass check of every array), `make feed` (the feed check of every array on its route netlist, into build/feed), `make loadpull` (the load-pull of both CB stages at three corners, into build/loadpull, with the contour plot doc/studies/loadpull_contours.png), `make loadpull-short` (a 3 by 3 load grid of the main stage at the typical corner), `make mc` (300 mismatch samples of the mirror bench), `make signoff-tiles` and `make lock`.

CI runs `.ci/run`, which installs what it needs, runs the tests, builds, runs our own checks and the route extractor, runs the feed check on every array, runs the small-signal part of the route check, runs the short load-pull, runs `signoff lock` and the three signoff runs whole, prints signoff/pending and the time of each stage.

## Sign-off

| configuration | cells | specification |
|---|---|---|
| signoff/tiles.toml | every cell above | bias mirror ratio at every corner and over 30 mismatch samples (bench benches/mirror.sp), spiral Q of spiral_300p (bench benches/spiral.sp) |
| signoff/output_stage.toml | none yet | the rows the output stage must meet |
| signoff/cbdpa.toml | none yet | every row of the specification |

The specification is in the locked files signoff/*.limits.toml, copied unchanged from the project's lock.

The lock lives in the team's shared folder, which must sit beside the checkout under the name shared, so that the checkout and shared/lock have the same parent folder. Every signoff run compares the project with it first, and `make lock` compares it alone. With the folder in place `make lock` ends as below.

```
pass files: 0 of 3 locked files are missing or changed
pass pending: 0 pending rows are not on the locked list
LOCK PASS
```

Without the folder, `make lock` ends in LOCK N/A, saying that nothing was compared, and exits 0. The signoff runs then leave the lock out too, tiles still ends in SIGNOFF PASS and `make` exits 0, so a verdict counts only beside LOCK PASS.

`make` exits 0 on SIGNOFF OPEN as on PASS, so the last line of each run is the verdict to read, and build/signoff/NAME/report.json holds the run's checks. While the rows of output_stage and cbdpa stand in signoff/pending, a whole `make` ends its runs as below (the three runs on commit 14b0972).

| configuration | last line |
|---|---|
| signoff/tiles.toml | SIGNOFF PASS |
| signoff/output_stage.toml | SIGNOFF OPEN |
| signoff/cbdpa.toml | SIGNOFF OPEN |

## Reading signoff/pending

signoff/pending holds one row for each item that is not met or not built yet. A row starts with its key and gives its reason on the same line.

- `NAME:spec:ROW` is a specification row of configuration NAME that fails, for example because its bench or cell does not exist yet.
- `plan:PART` is a part of the plan or a planted fault not built yet, or a built part with a known gap that its reason names. signoff does not read these rows, and a row is dropped once its part is done.
- `plan:route_netlist:FIGURE/CASE` is a figure of the route check that the reduced route netlist misses, with its value. The route check prints it as `listed` and ends OPEN while every miss has such a row, and fails on a row under which nothing misses any more.
- A reason that starts with `tool:` marks an item that signoff itself cannot judge, and says what was seen.

No release is cut while the list holds a row.

## Faults

Each fault is a patch under tests/faults that signoff plants in a copy of the project.

| fault | patch | must fail |
|---|---|---|
| collector line shorted | collector_short.patch | lvs |
| guard ring removed in the generator | guard_ring_removed.patch | `make guard` |
| a DC return row narrowed below its current limit by the router | em_narrow.patch | `make em` |
