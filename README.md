# olswapdac

```
make signoff     # the main job: sets up .venv, checks tools and kit, signs off everything that exists
make test        # the test suite that CI runs (.ci/run): short benches, spec checks, planted faults
```

Both commands do all set-up on a fresh machine of this kind: they create `.venv` with Python 3.11 and
install the package with numpy, scipy, jinja2, pyyaml, matplotlib and pytest from PyPI. The EDA tools
(ngspice 45, Magic 8.3, Netgen, KLayout 0.30 with `$PYTHON_EXE`, OpenVAF) and the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2` must be on the machine; `make tools` checks them and names what is missing.
`make help` lists every target.
CI (`.ci/run`) runs `make test` as a new machine would: it installs the Debian packages the project
calls (`make`, with apt after `apt-get update`), lets `make` build the venv, checks the tools and the kit
before any test, needs nothing in HOME (`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone) and
prints the open list at the end. Its short forms hold the figures at typical and the two extremes of each
datasheet (ss 3.0 V 85 C, ff 3.6 V -40 C), seed 7: the stage bench (mc 8, one rotation period), the
extracted stage (mc 2, one period; `tests/blocks/stage/test_stage_postlayout.py`), the extracted amplifier
(loop gain over the output range, settling, THD; `tests/blocks/amp/test_amp_postlayout.py`) and the model's
agreement with the schematic (mc 2 nominal and per stretched set; `tests/model/test_agree_stage.py`) and with
the extraction (the 2 extracted samples and one of each stretched set), each judged as its command judges it.

What the benches run is the datasheets' conditions: `blocks/stage/spec.yaml` and `blocks/amp/spec.yaml` state the
supplies, temperatures, the R/C sections each MOS corner runs with, the skewed corners and cross pairs the
sign-off adds, the clock, drive and load of the benches and the frequencies they read at, and every limit;
`tests/flow/test_conformance.py` reads back every deck the sign-off runs and holds it against them.

## What it is

The heart of the classic 14-bit dynamic-element-matching DAC (R. J. van de Plassche, D. Goedhart, "A
Monolithic 14-Bit D/A Converter", 1979) on SG13G2 3.3 V devices: a CMOS current divider whose four nearly equal element
currents are interchanged by a 4-phase ring counter, with per-bit on-chip RC ripple filters, and the
rail-to-rail class-AB I-to-V amplifier that the original left off-chip. Two views of one system are kept
in agreement: the transistor level (ngspice transients over whole rotation periods, corners, Monte Carlo,
extracted layout) and an event-level numpy model fed with the element currents, phase timings and
transition charges measured on each Monte Carlo sample. A rotated divider's residual error is the product
of timing asymmetry and element mismatch; a static-Gaussian model and a DC sweep both miss it. At nominal
timing the stage's residual is set by the charge moved at each interchange, which the model takes as
measured (not predicted): the model is then the event arithmetic of measured currents, timings and
transition charges, and the agreement at nominal timing tests that arithmetic, the stretched-timing sets
test the timing term (docs/agreement.md says what each comparison does and does not test).

## Commands

```
olswapdac spec                                          # the datasheets: each row's limit, the specification's figure
olswapdac hand                                          # regenerate docs/hand_analysis.md from the sizing code
olswapdac sim stage --corner mos_ss --mc 40 --seed 7    # one 4-way rotated divider stage, transient over whole rotation periods
olswapdac sim stage --corner mos_ss --res res_bcs --cap cap_bcs --mc 4 --seed 7   # a cross pair: other R/C sections than
                                                        # the datasheet pairs with the corner (spec.yaml rc_pairing)
olswapdac agree stage --view schematic|extracted        # numpy model fed with each sample's measured currents, timings, transition charges
                                                        # (--stretched-mc N: samples of each stretched set; --fresh: simulate again)
olswapdac inl --stages 5 --passive 4 --dem off|on [--weights model|schematic|extracted]
                                                        # 14-bit INL/DNL; each stage's transfer included
olswapdac amp bench loopgain|settle|fft|psrr|noise|swing
olswapdac layout stage|amp
olswapdac signoff [--short]
```

A stage sample whose run folder (build/stage/<condition, seed, sample>) holds a finished run of the same
deck (netlist, condition, seed, sample, bench, bounds) with the same kit is not simulated again, only
analysed again by the checkout's code: `agree` compares the very samples `sim` has just run (`--fresh`
simulates every sample again).

What `make signoff` runs (each block's plan in its `block.py`, each count with its reason): `sim stage` at mc 40 at typical and
the two extremes (the specification's Monte Carlo; the schematic agreement's nominal set is those 40 samples), mc 8 at
the four skewed corners and the four ripple cross pairs, 8 samples per stretched agreement set (schematic:
stretch 1.02 and 1.1 at each condition), the INL, the amplifier at seven conditions and four loop cross pairs,
both layouts, and the stage's extraction at typical and the two extremes: `sim stage --view extracted` (its
datasheet figures) and then its agreement on those nominal samples and the stretched sets, 6 samples per set
at typical, 2 nominal samples and 1 per stretched set at each extreme. The amplifier's extracted figures are not in the sign-off (`amp bench` has
no extracted view); `python -m olswapdac.blocks.amp.postlayout` and CI hold them.
The summary prints each command's verdict, wall seconds and core-seconds; `benchmarks/bench_signoff_plan.py`
prices the plan per command against the plan before issue 23 (docs/agreement_extracted.md holds the
extracted agreement at mc 40 nominal and 6 per stretched set).

`olswapdac layout stage|amp` writes the block's GDS, `build/layout/<block>/<cell>.gds`, with its reference CDL beside
it: that GDS is what the block hands over, and every KLayout check (the kit's full DRC deck, LVS, MIM.e with nets,
the guard/dummy rule script) reads that very file, never a copy. Magic draws the layout with the kit's device
generators, but writes no EXTBlock (111/0) over the poly resistors: the kit's Magic technology has a rule for it,
from which Magic 8.3.629 writes nothing (tools/extblock.py says what was run to see this). The kit's LVS recognises
an rppd only under EXTBlock, and the kit's DRC rule Rppd.d asks EXTBlock to enclose the resistor's poly by 0.18 um,
so the writer draws EXTBlock into the GDS by the kit's own rule, as its last step (tools/extblock.py, called by
layoutlib/cell.py). `tests/flow/test_delivered_gds.py` runs case c-1 (`tests/fixtures/c-1/`) on the files the
flow wrote: EXTBlock over every PolyRes, and the kit's LVS with its default options on that GDS matching.

Every waveform file (ngspice `wrdata`) a command reads is held against the analysis its deck ran
(tools/ngspice.py `read_run`): the data must run from the analysis's start to its stop, hold the rows a
linearized transient, a DC sweep or an operating point writes, take no step past the deck's largest (a
transient's tmax, an AC sweep's points per decade) and hold only numbers. The settling bench reads a step
only if the waveform holds it: every window sampled to its ends, and some sample of each step's window
outside its band (a window wholly inside the band read as settled at once was the fault). Otherwise the command stops with exit 2 and no verdict.
`tests/blocks/amp/test_cut_waveforms.py` runs case c-2 (`tests/fixtures/c-2/`: a stand-in ngspice that keeps
60 % of each data file) on the settling bench, and the same stand-in under every other amplifier bench and
under the stage's transient.

The stage's rows after rotation (ratio error, ripple, current transfer) are read only from a window that
shows the rotation the clock plans (blocks/stage/bench.py `interchange`). At the centre of every planned
phase in the window its own gate alone is high and each element carries its current (at least half of its
125 uA) through that phase's switch (at least 90 % of it). Each gate rises and falls once within a quarter
phase of every clock edge that plans one of its edges, and nowhere else up to the window's end. A sample
that does not show this, or whose window was never looked at, makes `sim stage` and `agree stage` refuse
those rows with exit 2 and no verdict, whatever the sample count and the open list (before, a stage whose
counter had stopped passed "ratio error after rotation" and the ripple at nominal). A ripple of exactly 0 A
is no reading either. `tests/blocks/stage/test_case_c3.py` runs case c-3 (`tests/fixtures/c-3/`: the
switch-gate drivers tied so that phase 0 stays on, and a stand-in ngspice that holds every value from the
middle line of the data file on); `tests/blocks/stage/test_interchange.py` puts each term just past its edge
on one phase among correct ones; the stuck ring counter (tests/faults/stage/stuck.patch) is refused this way.

A tool run counts only if its whole log says it ran. An ngspice run fails on a non-zero exit (a clean log
does not excuse it), on a line that says an analysis failed ("Timestep too small", "simulation(s) aborted",
a line starting Error or Fatal: ngspice 45 exits 0 after a failed analysis in a .control block), on the
point bound and on any warning not on the allow-list; a value read from its printed lines must be printed
once and be a finite number (tools/ngspice.py `check_log`, `print_values`). A Magic run fails on a
non-zero exit, on any warning, on a line reporting a failed command (Error, Unrecognized layer, Unknown
layer, Cannot open), and when its log lacks the mark every script prints just before it quits: Magic stops
a script at a Tcl error and still exits 0 (tools/magic.py `run_magic`). A Magic run asked for its DRC
report and not writing it fails too. A tool that does not end within the hung-tool guard fails. The
guard/dummy rule script (tools/rules_check.py) also holds the mirror quad's common-centroid order: the
devices between a row's dummies, each known by the nets of its terminals, read the same from either end,
in the same order in every row. `tests/tools/test_ngspice_runs.py`, `tests/tools/test_magic_runs.py` (stand-in
tools on PATH and the real ones) and the rule script's cases in `tests/flow/test_gates.py` (synthetic rows
from `tests/tools/synth_quad_gds.py`) hold each of these with a case that must fail. The edge tests of
the other gates and reported extremes (`tests/flow/test_gate_edges.py`, `tests/tools/test_reader_edges.py`,
`tests/blocks/amp/test_amp_bench_edges.py`, `tests/blocks/stage/test_stage_bench_edges.py`,
`tests/model/test_extremes.py`) were written against single changes made by hand to each gate of flow/,
tools/, model/ and the block benches (a limit moved past its edge, min for max, a check dropped, an exit
code ignored), one at a time on a copy: each such change they were written for fails one of them.

Exit codes: a failed spec check 1; bad input (a waveform file that does not hold its analysis among it, a
value ngspice did not print once as a number, a rotated stage run whose window shows no planned
interchange) 2; a missing tool or kit, or a tool run that failed or hung 3.

## What is not met: the open list

`docs/open_figures.yaml` is the one list of what is not yet met or not yet built. A miss names block, row,
condition, the measured figure with the run that made it (command and commit), the limit (the
specification's figure), why, and the issue it waits on; a row that no design can meet under its condition
(the 3.15 V swing on a 3.0 V rail) is marked out of reach with its arithmetic and stays listed; a planted
fault that its check does not catch is listed with its figure (comp_half on settling). An item of the
specification not built yet, or not all of it, is listed with the specification's words, exactly what of it
is not built and, where part is built, the tests that build that part; it is printed NOT BUILT (`python -m
olswapdac.flow.open_figures` prints the list; `.ci/run` prints it at the end of every run, `olswapdac signoff` too).
Every bench and test judges its checks against it: a listed miss is OPEN, an unlisted miss FAILS, and a listed
figure that passes under the condition its entry records fails (STALE) until the entry is taken off. No
release (tag, version bump) while the list holds a row. Nothing in tests/ is skipped or expected to fail: a
test that needs a tool or the kit fails and names what is missing (tests/conftest.py).

Generated reports (each module's `--help` gives its options; output in docs/):

```
python -m olswapdac.model.agree_report --mc 40 --stretched-mc 8 --seed 7   # docs/agreement.md: model vs transistor, tt/ss/ff (the sign-off's samples)
python -m olswapdac.model.agree_report --view extracted --mc 40 --stretched-mc 6 --seed 7 --corners mos_tt   # docs/agreement_extracted.md: the same on the layout
python -m olswapdac.blocks.stage.postlayout --mc 4 --seed 7 --periods 2   # docs/postlayout_stage.md: schematic beside extracted
python -m olswapdac.blocks.amp.postlayout                       # docs/postlayout_amp.md
python -m olswapdac.blocks.amp.diagnostics.miller_cap_sweep     # docs/amp_comp_sweep.md: Miller capacitor swept
python -m olswapdac.blocks.amp.diagnostics.plots                # docs/amp_bode.png, amp_step.png, amp_spectrum.png (docs/amp.md)
python -m olswapdac.blocks.amp.diagnostics.cross_checks         # the amplifier's cross-checks that docs/amp.md quotes
python -m olswapdac.blocks.amp.diagnostics.parasitic_loop_gain  # which parasitics cost the amplifier's GBW
python -m olswapdac.blocks.stage.diagnostics.ripple_coupling    # which couplings carry the extracted stage's ripple
python -c "from olswapdac.blocks.stage.diagnostics import charge_bookkeeping as c; print(c.gap_per_period('mos_ff', 3.6, -40, 20e-9, 'trap'))"  # trapezoid bookkeeping error per period, C
```

Each generated doc opens with the stamp of its run (`Made by <command> at commit <hash>`, "+ local changes"
when the tree was dirty; tools/provenance.py); docs/amp.md, docs/layout.md and docs/postlayout_stage_diagnosis.md
are written by hand and name the command and commit of each table; every PNG is linked with the command
that makes it (tests/flow/test_docs_provenance.py).

## What is not built

<!-- written from the open list's NOT BUILT entries by `python -m olswapdac.flow.open_figures --readme`; edit docs/open_figures.yaml, not this -->
8 items of the specification are not built, or not all built. Each item below is a NOT BUILT entry of the open
list: the specification's words, then what of it is not built and, where part is built, the tests that build
that part (`python -m olswapdac.flow.open_figures` prints each with why).

- **Phase 2 simulates all five switched stages** (dac; issue 16). Not built: all of it. No bench runs two or
  more switched stages in cascade, stages 2..5 have no transistor-level bench, and nothing drives five stages
  with corner codes; stage 1 (the MSB stage) alone is simulated at transistor level.
- **the passive 4-bit segment at transistor level on corner codes** (dac; issue unfiled). Not built: all of
  it. The segment has no cell, netlist, layout or bench; it is weights of the behavioural network only.
- **a glitch-and-kickback bench** (dac; issue unfiled). Not built: all of it. No bench measures the glitch at
  the DAC's output on a code change or the kickback onto the input current and the output line.
- **a datasheet with a deglitch-free step-response figure** (dac; issue unfiled). Not built: all of it. No
  datasheet document is generated and no bench steps the DAC's code through the divider into the amplifier.
- **14-bit INL/DNL from extracted weights in the behavioural loop** (dac; issue 16). Not built: all of it.
  `olswapdac inl --weights extracted` has never run and no test runs it.
- **matches its schematic in LVS with pins and device sizes** (flow; issue unfiled). Not built: a port swap
  for the amplifier (two ports swapped in a .SUBCKT line of its reference, shown failing LVS with DRC clean).
  Built: `tests/blocks/stage/test_stage_layout.py::test_whole_stage_clean`;
  `tests/blocks/amp/test_amp_layout.py::test_amp_clean`;
  `tests/faults/test_lvs_tolerance.py::test_default_comparer_tolerance_is_far_below_one_grid_step`;
  `tests/faults/test_layout_faults.py::test_layout_fault_fails_only_its_check` [stage/lvs_mos_w,
  stage/lvs_rppd_w, stage/lvs_cmim_w, stage/lvs_port_swap, amp/lvs_mos_w].
- **no black box of own cells** (flow; issue unfiled). Not built: all of it. No test reads the LVS result for
  circuits compared as black boxes.
- **ends within 60 minutes** (flow; issue unfiled). Not built: all of it. Nothing holds CI's wall time to 60
  minutes.
<!-- end of the open list's NOT BUILT entries -->

`tests/cases/specification_map.yaml` maps every item of the specification to the tests that build it or to
its entry on the list; `tests/flow/test_specification_map.py` fails on an item in neither place.

## Tree

One folder per block; the layers below it name no block.

| path | what |
|---|---|
| `src/olswapdac/cli.py` | the one command-line entry: the project's commands and every block's |
| `src/olswapdac/pdk/` | the kit: paths, corners, version (cache keys); devices.py its device facts, each once, read back from the kit by a test |
| `src/olswapdac/tools/` | tool wrappers that name no block: ngspice, Magic (runs, DRC report, extraction), the kit's KLayout DRC/LVS decks and the scripts that run under the kit's KLayout Python (rules_check.py, mim_spacing.py, extblock.py: EXTBlock drawn into a written GDS), render, Jinja2, the one SPICE reader (spice.py), run folders and cache keys |
| `src/olswapdac/layoutlib/` | layout cells as Python that writes Magic Tcl (cell.py), common-centroid rows with dummies and guard rings (centroid.py), one-row routing of a CDL subcircuit (rowroute.py) |
| `src/olswapdac/blocks/` | one folder per block, found by the registry; each holds spec.yaml (its datasheet) and block.py (what it registers) |
| `src/olswapdac/blocks/stage/` | the divider stage: spec.yaml, sizing.py, templates/, netlist.py, bench.py, layout.py, postlayout.py, diagnostics/ |
| `src/olswapdac/blocks/amp/` | the I-to-V amplifier: spec.yaml, sizing.py, templates/, netlist.py, bench.py, the Verilog-A model, layout.py, postlayout.py, diagnostics/ |
| `src/olswapdac/flow/` | the block registry, datasheets and the open list, the layout run (DRC, LVS, rule script, extraction), sign-off, the hand-analysis report |
| `src/olswapdac/model/` | the behavioural view: the measurement schema both views share, waveform analysis, event-level divider model, ripple filter, 14-bit INL/DNL, agreement |
| `tests/` | pytest, mirrored per layer and block (tests/flow/, tests/tools/, tests/blocks/stage/ ...); tests/conftest.py the tool and kit check; tests/faults/ the planted faults and LVS damages, each a patch (`<block>/<name>.patch`) that a test applies to a copy of the project before running the ordinary commands from it (faultcopy.py; the product holds no fault switch); tests/cases/ inputs the project wrote, among them a dummy block; tests/fixtures/ files taken from elsewhere, as they were given (c-1/delivered_gds.py, the case of issue 36; c-2/, the case of issue 37) |
| `docs/` | generated reports (hand analysis, agreement), small plots |

A block is one folder: `blocks/<name>/spec.yaml` and `blocks/<name>/block.py`, whose `BLOCK` names the
commands it adds, its layout cells, its part of the sign-off plan and its
hand-analysis section (`src/olswapdac/flow/registry.py`). The CLI, the sign-off, the layout flow, the
datasheet table and the hand analysis are built from the registry; nothing outside the folder is edited
(`tests/flow/test_registry.py` adds a dummy block from `tests/cases/blocks/` and finds it everywhere).

Built output (GDS, waveforms, extraction, run logs) goes to `build/` and is never committed.

## Packages

Every package the specification names is served by PyPI and used as named (numpy, scipy, jinja2, pytest,
matplotlib, plus pyyaml for the datasheets).
