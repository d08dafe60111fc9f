# Irva

Irva characterises how random threshold variation moves the delay and output transition of ASAP7 standard cells, and writes the result as Liberty: NLDM tables at the kit's three corners, and `ocv_sigma` tables at the typical corner. It follows the probability-domain method of "Variability-Aware Static Latch Modeling" (Sections 2.2 to 3.1). Each transistor gets a threshold shift in series with its gate, the transistors are ranked by the change in delay from -6 to +6 sigma, the two most sensitive ones are swept on a uniform 7x7 grid, and the two-dimensional Gaussian is integrated over the bicubic surface. Every number comes from our own ngspice runs on the kit's extracted netlists and BSIM-CMG models.

The cells characterised so far are INVx1, NAND3xp33, AOI22xp5, XOR2xp5, MAJIxp5, BUFx8 and NAND2xp33 in the R flavour, and INVx1, NAND2xp33, NAND3xp33 and BUFx8 in the L flavour (run full-20261221-r10). At the check point of every side state, a Monte Carlo run of 200 samples with two devices drawn and another with every device drawn tells how far each sigma can be trusted, and the sigma gates leave out any cell that misses. The open items of the specification are listed in `signoff/pending`.

## Set-up and use

A fresh machine needs the ASAP7 kit in `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME` (for the kit's Liberty), ngspice 45 with OSDI, OpenSTA (`sta`), Yosys with its ABC (`yosys`), Python 3.12 or newer and `signoff`. The two commands install their own Python packages into `.venv` (`make PYTHON=/usr/bin/python3` where `python3` is older, because the pinned numpy needs 3.12):

| Command | What it does |
|---|---|
| `make` | Characterises every configured cell at every corner, writes the fragments under `lib/`, merges the libraries under `build/lib/`, maps a small design onto each, runs `signoff`, and writes the reports under `reports/`, the kit error histograms among them |
| `make check` | The test command: pytest, the staleness check of `lib/`, the CI sample of `config/ci.toml` written afresh, the own gates, the read-back, the mapping of a small design onto every library, the timed paths at every corner, `signoff run signoff/irva.toml` with its planted faults, and the pending list. It prints the time of each step |

Each corner's library is read in its own OpenSTA session. Read together under `define_corners`, XOR2xp5's ff file gives Warning 1111 for its two `non_unate` default groups, which the kit's tt and ss Liberty lack.

`make refine` searches the NLDM and sigma indices and rewrites `config/refined.toml`, which is committed. `JOBS=N` sets the number of ngspice workers (default: the core count).

The Python packages are numpy, scipy, pandas, matplotlib, liberty-parser, sympy, Jinja2 and pytest, all from PyPI, pinned in `pyproject.toml` because the inputs digest of every committed fragment names their versions.

## Checked inputs

Every command checks `config/irva.toml` before its first deck (`irva/validation.py`). An unknown or misspelt key in any table, a missing or garbled value, a slew or load list that does not increase strictly, a check point index outside the 3x3 grid, a `montecarlo_samples` outside 50 to 200, and off-grid pairs that do not lie between the lines of the sampled grid all stop the command with the file, line and key. `config/ci.toml` is held to its own keys in the same way.

The output folder of a command must be writable before any deck runs. `irva characterise` and `irva check-point` hold a lock file (`CELL.lock`, or `CELL.STATE.lock` under `states/`) in their output folder while they run, so a second command on the same cell and folder stops at once, and other cells can still be written beside it. `irva histograms` takes only the run that every cell carries in the merged libraries that signoff's `report.json` lists, unchanged since signoff read them.

## Sign-off

`signoff` is the sign-off tool that the project needs. It reads `signoff/irva.toml`, which includes the locked `signoff/irva.limits.toml`, re-simulates every cell of every library with ngspice, compares the kit median error, holds the fresh fragments of the CI sample to the committed ones, and plants the faults of `tests/faults/` in copies of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

## CI sample

`config/ci.toml` names the cells that `make check` writes afresh at every corner (INVx1_R and INVx1_L, with sigma, Monte Carlo and unseen points at tt) and the single side states whose ranking, grid, Monte Carlo and unseen points run afresh at the check point: AOI22xp5_R A1 with A2=1, B1=1, B2=0; BUFx8_R A; XOR2xp5_R A with B=0 (positive unate); and NAND3xp33_L A with B=1, C=1. BUFx8 runs as a single state because its 24-fin decks cost several times an INVx1 deck. The libraries under `build/lib` merge the fresh fragments with the committed ones of the other cells, and each library's header comment says which is which. The sigma gates judge the check point records of the CI run one flavour at a time.

| Planted fault (`tests/faults/`) | Caught by |
|---|---|
| fin scaling inverted in the Python area law | the failed ranking deck at -6 sigma on BUFx8_R, whose 24-fin transistors get 122 mV, and two-device agreement, the library gate and the paired gate on INVx1_R |
| sigma unsquared in the Gaussian's exponent | the closed-form tests of `tests/test_reconstruction.py`, and two-device agreement on INVx1_R |
| ranking keeps the least sensitive pair | library against all devices on AOI22xp5_R |
| rise and fall swapped in the Liberty writer | the read-back of `irva readback` |

## Mapping

`irva map` maps `tests/cases/mapping.v`, a four-bit adder with a NAND3, an AOI22 and a 16-wide fan-out net, onto every merged library under `build/lib` with Yosys and its ABC (`abc -liberty`). The libraries are the files that the build wrote there, and the command fails when it finds none. A library passes when all of these hold:

- Yosys and ABC print no warning and no error, apart from the one line below.
- Every cell of the netlist is one of our cell kinds in the library's flavour.
- Every cell kind of the library appears in the netlist.
- The netlist holds no `assign`.
- Yosys proves the netlist equal to the design synthesised to its own gates (`equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`).

The proof takes each cell's logic from the kit's Liberty of the same flavour and corner, never from the library that ABC mapped with, so a wrong `function` string fails the proof instead of being proven against itself. For each library the command prints the kinds that ABC chose and, apart from them, the hand instances.

Yosys's default ABC script inserts no buffers, and ABC need not pick NAND2xp33, so the design places a BUFx8 on the fan-out net and one NAND2xp33 by hand. Their cell names carry the R suffix, which is replaced by the flavour of the library being mapped. Without NAND2xp33, ABC cannot map at all, because it needs a two-input AND or NAND among its gates (design review case 29). It then stops on an assertion in `Nf_ManCutMatch`, and `tests/test_mapping.py` keeps that case.

ABC's `scorr` step prints `Warning: The network is combinational (run "fraig" or "fraig_sweep").` for every design without registers and maps it all the same. We accept that line only whole and count it in the report. Every other warning fails the library.

The netlist is written to `build/map/LIBRARY.v` (`build/map/irva_asap7_R_tt.v`) for the timed paths to read:

| Item | Form |
|---|---|
| module | `mapping`, the design's own name |
| ports | one scalar port a bit, the bus bit `a[0]` as `a_0` (`splitnets -ports -format _`) |
| instances | ABC's as `_16_`, the hand instances by their names (`fanout_buffer`, `side_nand`) |
| nets | the port names, ABC's nets as `_00_`, and `select`, the buffered fan-out net |
| statements | `wire` and instances with named pin connections only (`write_verilog -noattr -noexpr` after `opt_clean -purge`) |

`build/map/LIBRARY/` holds the Yosys scripts and logs, the flavoured design, the design on Yosys's own gates (`gold.v`) and the kit cells that the proof read.

A library need not hold every configured cell, because `irva library` leaves out a cell that misses a gate. The mapping cannot do without the cells placed by hand (BUFx8, NAND2xp33) and the two that ABC needs (INVx1 and NAND2xp33). Mapping onto the tt library less each cell in turn stopped ABC without INVx1 and without NAND2xp33 and passed without any other kind. A library that lacks one of these is not mapped, any netlist of an earlier mapping is removed, and the command prints a line such as `blocked: mapping with irva_asap7_L_ss needs NAND2xp33_ASAP7_75t_L, left out of that library`. The presence row of that cell on `signoff/pending` (`irva:liberty:NAND2xp33_ASAP7_75t_L/ss/present`) must name `mapping` in its reason, or the command fails and names the row and its line. A configured cell that a library lacks without a presence row fails the command in every case.

## Timed paths

`irva paths --corners tt ss ff` times every case of `[paths]` in `config/irva.toml` with OpenSTA on each merged library under `build/lib`, one library at a time, and runs the same netlist in ngspice on the kit's transistors of that library's flavour, with the shared input slew and each case's loads and constant side inputs. The case netlists are written with R cells, and the cell names are replaced by the flavour of the library being timed (`build/paths/netlists/L/chain.v`). There are two cases:

| Case | Netlist | Contents |
|---|---|---|
| `chain` | `tests/cases/chain.v` | one cell of each kind in series, every arc type that we write |
| `fanout` | `tests/cases/fanout.v` | 19 cells with fan-out of 2, 3 and 4, reconvergence at MAJIxp5 and NAND3xp33, and XOR2xp5 held in both senses by ports and through inverters, driving four outputs |

OpenSTA lists every distinct path to every end, after disabling the timing groups whose `when` the constants make false. ngspice runs one deck a launch edge from the DC operating point and measures the last crossing of every net on those paths. Each end is compared along the path that switches it in ngspice: at a gate whose inputs both switch, the input whose crossing sets the output to its final level, found from the kit's `function` strings. Every end of both launch edges must arrive within 10 % of ngspice along that path, or the command exits with 1 and names the case, corner, launch, end, both arrival times and the error. OpenSTA's worst path to each end is printed beside it and not judged, because at a reconvergent gate whose inputs both move to the controlling value it takes the later input while the gate switches on the earlier one. A timed-path miss is never put on `signoff/pending`. `build/paths/CORNER.json` holds every row of every case, and in `make` the same command writes `reports/paths.md`. By default the libraries are `build/lib/CORNER/irva_asap7_FLAVOUR_CORNER.lib` for every configured flavour. `--lib` takes several Liberty files with `{corner}`, `{flavour}` and wildcards, and the files of one flavour are timed together as one library (`--lib 'lib/{corner}/*.lib' --cases-only` times the committed fragments without a merge). A flavour whose library was not written at a corner is named in the output, and each of its cells must have a presence row on `signoff/pending`.

A case that needs a cell that a library leaves out does not run with that library. The command prints a line such as `blocked: chain with irva_asap7_L_ss needs NAND3xp33_ASAP7_75t_L, left out of that library`, and `reports/paths.md` lists it. The reason of that cell's presence row must name the case (`chain`, `fanout`, or `mapping` for the mapped netlist), or the command fails and names the row, its line and the pending file. A configured cell that a library lacks without a presence row fails the command even where no case needs it.

The same command times the netlist that Yosys mapped onto each library, `build/map/<library>.v`, which must exist unless the mapping is blocked for that library. For each launch edge it keeps the five longest paths from any input that some vector of the other inputs sensitizes, found from the kit's `function` strings, and skips and lists the false ones. Each kept path runs in OpenSTA and ngspice with its start switching and the vector held, and its end must lie within 10 % like the configured cases (`[paths.mapped]`, `doc/method.md`).

In `make`, `irva path-sigma` also sets OpenSTA's POCV path sigma at tt beside a 200-sample Monte Carlo of each case in ngspice (`reports/path_sigma.md`). It runs on the R library alone and refuses another flavour, because its pending rows name no flavour. Every end whose OpenSTA sigma lies outside the Monte Carlo interval must have a row `miss:path-sigma-CASE-LAUNCH-END` on `signoff/pending`, or the command fails. A row whose end has come inside is printed for removal.

## Where a sigma entry comes from

`build/char/<corner>/<cell>.json` holds every table of a cell, and `<cell>.details.json` beside it holds what each table came from:

| Key | Contents |
|---|---|
| `ranking` | every transistor at every point and side state, its delay and transition at -6 and +6 sigma, and its score |
| `grids` | every 7x7 grid of a sampled pair, its axes in volts, its values per kind and edge, and the SHA-256 of the two decks (one an input edge) of each of its 49 points |
| `reconstruction` | per state, point, edge and kind: the pair, mean, sigma, the pair's share of the linear variance, the all-device estimate, and T_max at each failure probability of `reports.failure_probabilities` with its share from beyond the grid |
| `nominal` | every nominal value with the SHA-256 of its two decks |
| `steps` | decks run and cached, bad cache entries, and every warning that ngspice printed |

`<cell>.steps.jsonl` beside them gains one line at each invocation of `irva characterise`: the run's name, the workers, and each step's decks, cached decks, ngspice seconds and wall seconds. The benchmark of `reports/run.md` sums the lines of its run, so the invocation that ran the decks counts even where a later one was served from the cache.

`<cell>.checkpoint.json` holds the Monte Carlo at the check point: the draws, the volts that each deck applied, every measured value and deck digest, the surface at every two-device draw, and the off-grid runs. `build/gates/sigma.json` holds every gate's figures, and `reports/montecarlo.md` sets both methods side by side. `irva check-point` writes the record of one side state to `states/<cell>.<state>.checkpoint.json` and its nominal runs, ranking, grids and reconstruction, with the keys of the table above, to `states/<cell>.<state>.details.json` beside it (the state with every run of other characters replaced by `_`). The sigma gates read the details file beside every record, which is `<cell>.details.json` for a whole cell, and fail where a sigma of the record has no reconstruction of the same value or no grid with increasing axes in volts, a value of each kind and edge at every point, and a SHA-256 for each of its decks.

`<cell>.sweep.csv` holds the CDF, the PDF and P[T > T_max] of every entry over a T_max sweep that reaches 1e-9 on both sides, and `plots/` holds them plotted for every side state at the check point. The measurements of each deck are kept in the cache under `build/cache/` by the SHA-256 of the deck's text, and a deck names its cell, corner, side state, slew, load, threshold shifts and input edge in its title line. A cache entry carries the SHA-256 of its deck and of its own contents, and both are checked on every read, so an entry that was edited or cut short is named and run again. The committed fragments carry the digest of the configuration that the cell, flavour and corner read (without the report settings and the timed-path cases), their refined indices, the sources that characterise a cell and write its fragment (the modules that `irva/characterise.py` and `irva/liberty.py` import, and the deck templates they name), the kit files, the ngspice version and the numeric packages that made them, so `make check` fails when `lib/` is older than its inputs. The line ` * content: <SHA-256>` after the inputs digest holds the SHA-256 of the fragment's bytes with that line left out (`sed '/^ \* content:/d' FRAGMENT | sha256sum`). `irva stale`, `irva library` and every merge fail on a fragment whose content line is missing, garbled, repeated, outside the first comment or different, and name the file and line, so a fragment edited after it was written is never merged.

## Layout

| Path | Contents |
|---|---|
| `irva/` | the package and its deck templates (`irva/decks/`) |
| `config/` | `irva.toml` (every input of a run), `refined.toml` (generated by `irva refine`, named relative to `irva.toml`), `ci.toml` (the CI sample) |
| `signoff/` | `irva.toml`, and the locked `irva.limits.toml` and `pending` |
| `sta/` | Tcl for the OpenSTA read-back and the timed paths |
| `tools/` | `capacitance_study.py`, the measurement that chose the pin capacitance convention (`reports/capacitance.md`) |
| `lib/` | committed Liberty fragments, one a cell and corner, generated by `make` |
| `reports/` | short reports of the full run: `run.md` (with the benchmark of every step and the flavours side by side at the check point, also in `flavours.csv`), `midpoints.md` (the worst point between the grid points of every table), `montecarlo.md`, `distribution.md`, `kit_error.md` with one kit error histogram a flavour and corner, `paths.md` and `path_sigma.md` |
| `doc/` | method notes and the design review table |
| `tests/` | pytest files, with `cases/` for inputs we wrote (among them `chain.v` and `fanout.v`, the timed-path cases, and `mapping.v`, the mapped design) and `faults/` for the planted faults |
