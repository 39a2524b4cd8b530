# ucell-droop

ucell-droop characterises sky130_fd_sc_hd cells with ngspice and keeps the supply-current waveform of every switching event, so that you can see how much of a ring oscillator's gap to sign-off comes from the supply drop that its own cells cause. It writes Liberty that OpenSTA and Yosys read, and every number in it comes from the project's own ngspice runs on the kit's extracted netlists. The method follows the thesis "IR Drop Estimation Based on Cell Current Waveform Characterizations" (chapter 2, "The Method for Creating the Library of Cell Characterization").

This release characterises the eight cells of cells.toml (nand3_1, clkinv_8, a22oi_2, mux2i_1, xnor2_1, fa_1, nand2_1 and clkbuf_1) at tt_025C_1v80 (25 C) at five supplies from 1.50 to 1.90 V, writes the NLDM and CCS Liberty of seven of them at 1.80 V (mux2i_1 without its select pin's quiet power, xnor2_1 without B's rising output, and fa_1 not at all, because their supply model misses a limit at unseen points), fits a model of their timing, charge and supply waveforms along supply, plays the model's currents on a resistive rail against ngspice of a whole ring, feeds the drooped supply back into the delays to predict each cell's ring period, and signs them off. It also reports where the kit's own library disagrees with direct runs at the kit's entries (Findings). The other corners, the mapped design and the cells of the tunable ring oscillator come in later releases, and each stands on the pending list until it is built.

## Set-up

You need a machine with ngspice, OpenSTA (`sta`), Yosys, `signoff` and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off command, and the project can't be signed off without it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending.

From a fresh clone, run the two commands:

```
make models     # extract, simulate, measure, model and write build/lib/tt_025C_1v80/ucell_tt_025C_1v80.lib
make check      # pytest, then signoff run signoff/ucell.toml
```

The first of them makes a virtual environment in .venv and installs the package and its test dependencies there, so you need not activate anything. It does so again when pyproject.toml changes. `make check` reads what `make models` built, so run it first. `.ci/run` does all of this on a fresh clone, installs the Debian packages it uses and prints the time of each stage. Its `make models` leaves out the cells that cells.toml leaves out of the library whole (fa_1), whose sweep does not fit CI's budget beside the others (see CI budget), and it then runs `make findings` for nand3_1 and clkinv_8. `make models CELLS="..."` characterises a subset the same way.

The project is under the Apache License 2.0 (LICENSE), the licence of the sky130 kit.

## Flow

| Stage | Command | Reads | Writes (under build/) |
|---|---|---|---|
| Netlists | `ucell-droop extract` | kit layout, through `signoff extract` | extracted/CELL.spice |
| Grid | `ucell-droop grid` | netlists | grids.toml (committed) |
| Simulation | `ucell-droop simulate` | cells.toml, grids.toml, decks/ | raw/CORNER/CELL/KEY.raw |
| Measurement | `ucell-droop measure` | raw/ | char/CORNER/CELL.npz and CELL.json |
| Model | `ucell-droop model` | char/ | model/CORNER/CELL.npz |
| Liberty | `ucell-droop liberty` | char/ | lib/CORNER/ucell_CORNER.lib |
| Peak rule probe | `ucell-droop probe [CELL] [--rules RULE ...]` | char/, netlists | raw/, probe/CELL.json and each rule's figures, printed (Model, Peak rule) |
| Unseen points | `ucell-droop unseen CELL` | lib/, char/, model/ | figures for signoff |
| Ring in ngspice | `ucell-droop ring-spice CELL --rail CASE` | char/, netlists, a rail case | ring/CELL_CASE_spice.json |
| Playback | `ucell-droop playback CELL` | char/, model/, netlists | figures for signoff |
| Ring benches | `ucell-droop rings [CELL]` (`make rings`) | char/, model/, lib/, netlists | ring/CELL.json, sdf/CELL_far.sdf, reports/rings.txt |
| Wired path | `ucell-droop ccs-path` | lib/, netlists | figures for signoff |
| Chain paths | `ucell-droop chain-paths` | lib/, netlists | figures for signoff |
| Tree paths | `ucell-droop tree-paths` | lib/, netlists | figures for signoff |
| Mapped path | `ucell-droop mapped-path` | lib/, designs/small_alu.v, netlists | figures for signoff |
| Stage study | `ucell-droop stage-study [CELL]` | char/, netlists | its table, printed |
| Findings | `ucell-droop findings [CELL]` (`make findings`) | the kit's Liberty files, netlists | raw/, reports/findings.txt, reports/findings.csv, reports/findings/*.png |

`ucell-droop models` runs the first stages after the grid in order. Each stage reads only what the one before it wrote, so you can rerun any of them alone. `ucell-droop --help` and the help of each command list the corners (tt_025C_1v80 is the default), and `-j` sets the number of ngspice processes where a command runs them (one a core by default).

A raw result is stored under the hash of its rendered deck, the netlist, the ngspice version and the contents of every model file that the corner loads, nested includes too, so a kit update runs everything again. The deck is hashed with its model files named from the kit's folder, so the spelling of PDK_ROOT does not matter. A stored result is read whole and checked for its stop time before it counts, and one that fails the check is simulated again and reported. Measurement is never cached. A failed run, a failed measurement or an output that has not settled is an error for that point, and nothing is filled in.

Every result is written under a temporary name and renamed when complete, so an interrupted run resumes where it stopped. One Ctrl-C ends a run promptly: it stops every ngspice process, prints one line and exits 130. A second Ctrl-C or SIGTERM that comes while the first is handled is ignored, so the run still ends with that one line. A stage that fails or is interrupted for a cell after it has started removes that cell's characterisation, the corner library and its sample, so that nothing it would have rewritten is left looking current. Every input (the kit first, then the netlists, grids, exclusions and rail cases) is checked before a stage starts, so an input error leaves the build as it was. A failed `rings` removes the cell's build/ring/CELL.json and SDF and marks the cell in build/reports/rings.txt, and a failed or interrupted `ring-spice` removes the CELL_CASE_spice.json it would have rewritten. An input error met inside a ring run removes nothing. A file named by `--output` is never removed. A store file that is cut short, garbled or lacks a key or table it should hold is an error naming the file and the key (exit 1), which `ucell-droop models` writes again. The manifest is checked in full when a command reads it, so a manifest key of the wrong type or shape stops the command before it runs anything, ngspice rings included.

Every command holds build/ for itself, but for the bench commands (`unseen`, `playback`, `rings`, `ccs-path`, `chain-paths`, `tree-paths` and `mapped-path`) and `stage-study`, which hold their own run folders. A second run in the same clone is refused at once (exit 2), naming the process that holds it. `rings` takes the run folder of every cell you name before any of them starts, so a run that is refused has run nothing and changed nothing. The corner library always holds every characterised cell. `ucell-droop liberty CELL --output FILE` writes a subset to a file of its own, and `ucell-droop liberty CELL` alone is refused. Where FILE is a symbolic link, the library is written to the link's target and the link is kept. `model` and `liberty` read only build/char, so they run without the kit.

| Bad input | Response |
|---|---|
| PDK_ROOT unset, or a kit in cells.toml that is not installed, for any command but `model` and `liberty` | exit 2, naming PDK_ROOT or the kit |
| a missing or misspelt key in cells.toml, bad TOML in cells.toml or grids.toml | exit 2, naming the file and key |
| an `[[exclude]]` entry whose cell or arc does not exist | exit 2, naming the cell or arc |
| `exclude` in cells.toml that is not a list of `[[exclude]]` tables (`exclude = 3`, a list of names, a single table), or an entry whose `cell`, `arc`, `error` or `reason` is not a string | exit 2, naming cells.toml and the key |
| an `[[unseen_point]]` entry with an unknown or missing key, a cell, pattern, output or edge the cell lacks, a value that is not a finite positive number, a supply outside the sweep or a slew or load off the cell's grid | exit 2, naming the entry and the key |
| a grids.toml value that is not a finite number (`nan`, `inf`, text), `slew_ps` or `load_ff` that does not rise strictly from a positive value, a `last_load_ff` that is not positive, `met` other than true or false | exit 2, naming the file, the cell and the key; the build is left as it was |
| a cell not in cells.toml (`rings nand3` too), a cell with no grid | exit 2, naming the cell |
| `unseen`, `playback`, `rings`, `ring-spice` or `liberty --output` of a cell that is not characterised | exit 2, naming the cell |
| a kit that is not installed together with missing netlists | exit 2, naming the kit first |
| `liberty --output` naming a folder, the corner library or its sample (through a link too), a path below a file, or a place where no file can be made (/proc) | exit 2, naming it; nothing is written or removed |
| `liberty CELL --output FILE` of a cell that cells.toml leaves out whole | exit 2, naming the cell and the exclusion; FILE is left as it was |
| `liberty CELL` without `--output` | exit 2; the corner library holds every characterised cell |
| ngspice, signoff, OpenSTA (`sta`) or Yosys (`yosys`) not on PATH, where the command runs it | exit 2, naming the tool, before anything runs |
| a mapping whose library, design or netlist is missing or can't be read | exit 1, naming the file |
| a Yosys mapping that exits non-zero, prints an error or a warning about the library, or does not finish in 300 s | exit 1, quoting the log's lines and naming yosys.log; no netlist is left |
| a mapped netlist with a cell or pin that the library does not define, logic in an assign, or a line that can't be read | exit 1, naming the netlist, the line and the cell or pin |
| `mapped-path`, `ccs-path`, `chain-paths` or `tree-paths` with a cell named | exit 2, naming it as an argument the command does not take |
| designs/small_alu.v missing | exit 2, naming it |
| `mapped-path`, `chain-paths` or `tree-paths` without a corner library | exit 1, naming the library and saying to run `ucell-droop models` |
| a mapped netlist with a statement, connection or net name that can't be read, an inout port, a cell that cells.toml lacks, an unconnected input, or an assign that joins nets that cells or ports read | exit 1, naming the netlist and the statement |
| an OpenSTA report that can't be read, or a chosen path that OpenSTA reports otherwise with either calculator | exit 1, naming the path |
| no listed path of the mapped design that any state of the other inputs sensitises | exit 1, saying so |
| a corner not in the specification's limits, `-j` below 1 | exit 2, before anything runs |
| SIGNOFF_DIR naming a file, or SIGNOFF_HEADER or SIGNOFF_NETLIST naming a missing file or a folder | exit 2, naming it and what it names |
| a rail case with an unknown key (`xum`, `resistence_ohm`), a strap with both `at` and `at_um` or neither, `at` other than "start" or "end" | exit 2, naming the key |
| a rail value that is not a finite number (`nan`, `inf`, text), a non-positive length or resistance, `strap` that is not a list of tables, more than 20,000 straps | exit 2, naming the key |
| a rail case whose cells lie off the row or overlap, or with no strap, or a strap inside a cell | exit 2, naming it |
| a char, manifest or model file cut short, garbled or without a key or table it should hold, or a manifest key of the wrong type or shape (`"patterns": 5`, `"excluded_arcs": null`, `"supply_cap_ff": "x"`) | exit 1, naming the file and the key and saying to run `ucell-droop models`, before anything runs |
| a failed run or measurement on an included arc | exit 1, naming the point |
| a ring that its rail slows past its stop time | run again for twice as long, at most 3 times, then exit 1 saying so |
| `rings --stages` even, below 3 or above 1001, `--vdd` outside the swept supplies or not a number, a bad `--rail` case, `rings --rail ideal` | exit 2, naming the option |
| a ring in cells.toml whose input, output or side pin the cell lacks, whose side is not 0 or 1 or is missing, or whose stage does not invert | exit 2, naming the pin or the stage; no ring result is removed |
| a second Ctrl-C or SIGTERM while the first is handled | ignored; the run ends with one line and exit 130 (143 after SIGTERM) |
| a second run while another holds build/ or a cell's run folder | exit 2, naming the process that holds it; nothing is run, written or removed |
| a stage that fails or is interrupted for a cell after it has started | exit 1 or 130; the cell's characterisation, the corner library and its sample are removed |
| a ring transition whose effective supply leaves the swept 1.50 to 1.90 V | exit 1, naming the stage and the supply, before any ngspice ring of `rings` starts |
| a chain of ring stages whose measured stage differs from the one two before by more than 1% | exit 1, naming the quantity |
| `findings` with a kit library that is missing or can't be read, or that lacks the timing arc or internal_power of a pattern, or a run at a kit entry that fails | exit 1, naming the file, the arc or the point |

## Cells and patterns

cells.toml lists the eight cells with their inputs, function and ring stage, and each ring's bench stage count (`stages`, 11 for every cell; third review R8). nand2_1 and clkbuf_1 came with the mapped design (see Mapped design), because Yosys's abc maps only onto a library that holds a buffer and a gate of two inputs. A buffer can't form a ring of its own, so clkbuf_1 has no `ring`: it has no chain, ring or playback bench, and `rings`, `ring-spice`, `playback` and `stage-study` refuse it by name. The input patterns are derived from the function: a pattern is one related pin and one assignment of the other inputs under which an output follows the pin. The derivation gives the 41 patterns of the eight cells, and cells.toml states each cell's count so that a changed function can't pass unnoticed. The 37 input transitions that switch no output (9 of them on nand3_1) are characterised too, along input slew with every output open, for the input pins' internal power. Each of fa_1's six patterns that switch SUM and COUT together runs once for each timed output with the other open and once along slew with both open (second review case 2); see fa_1 below.

Every pattern and quiet transition runs at each supply of cells.toml (`supplies_v`, 1.50 to 1.90 V in steps of 0.10 V), at the corner's temperature: at the corner's own supply, 1.80 V, on the whole committed grid, and at the four others on a sub-grid of every input slew and every second load (the first and last load kept). The characterisation store (build/char/CORNER/) holds each table with a leading supply axis, the points that a supply does not hold left as NaN, and its manifest records the sub-grid. The library is written from 1.80 V. Leakage, pin capacitance and supply capacitance are taken at that supply.

The plan's sub-grid keeps every third point of both axes, which would cut the sweep to about 1.6 times the grid. It was tried first and measured against the whole grid at the grid points that it leaves out and on the unseen benches: with every third point the model's worst delay or slew error at unseen points rose to 1.37 (clkinv_8) and 1.50 (nand3_1) of the limit, and with every second point of both axes to 1.13 on nand3_1. A supply change moves the output slew most where the input slew sets it, and a linear blend across two or three slew intervals misses it. Every slew and every second load keeps the left-out grid points within 0.65 (nand3_1) and 0.77 (clkinv_8) of the limit, and the sweep is 3.2 times the grid instead of 5. These trials were run on this release's whole-grid store before the plan changed.

The model on the sub-grid against the whole-grid fit of the release before, on the same drawn unseen points (committed seed), and on the fixed points that the sub-grid brings (three a pattern in the sub-grid cell of the last slew interval and the first load interval, their partners in the lowest supply interval):

| Figure (limit) | nand3_1 whole grid | nand3_1 sub-grid | clkinv_8 whole grid | clkinv_8 sub-grid | nand3_1 fixed | clkinv_8 fixed |
|---|---|---|---|---|---|---|
| model delay and slew (1 of the limit) | 0.46 | 0.55 | 0.52 | 0.73 | 0.29 | 0.38 |
| model VPWR and VGND charge (2 fC) | 0.09 | 0.08 | 0.51 | 0.28 | 0.09 | 0.83 |
| peak current, then read over a 256th of the span (10% of the edge's larger peak) | 7.0% | 5.9% | 4.1% | 6.3% | 5.0% | 4.6% |
| delay's slope against supply (25%) | 8.2% | 13.2% | 8.7% | 7.0% | 1.5% | 3.7% |

The whole-grid columns come from `.ci/run` on commit c7159d3, and the others from `signoff run` on the build of commit 66d89dc, which also carries the tighter truncation error and the longer waveform tails below.

Each pattern is one transient (decks/arc.sp.j2). The related pin ramps from 0 to vdd and back, the side inputs sit on ideal sources, the timed output drives an ideal capacitor through a 0 V source, and VPWR and VGND are separate sources with VPB on VPWR and VNB on VGND. The settling gap after each edge is at least eight expected output slews, and the maximum time step is a twentieth of the expected output slew. Gear integration is used, because trapezoidal ringing on coarse steps corrupts the supply charge at large loads. Its truncation error is held tight (`trtol=0.15 chgtol=1e-16`), because with ngspice's own settings a slow input into a small load steps over the output's edge at the largest allowed step: a22oi_2's delay at 1.33 ns and 0.88 fF came out 42.8 ps against 39.9 ps at a 0.2 ps step, and signoff's `arcs` check caught it. The tight setting gives 40.0 ps for about a fifth more time points. The settling gap of a cell that is slow even at its smallest load (a22oi_2) also takes that cell's least slew as its floor (see Index grid). Runs are batched, so that one ngspice process loads the models once and runs up to 48 transients with `alterparam`, the supply among them. Each ngspice process has its own folder under build/runs and runs one thread.

| Quantity | Definition |
|---|---|
| delay | related pin at 50% to output at 50% |
| slew | output from 20% to 80%, not scaled |
| VPWR charge, VGND charge | each supply's current over the edge's window, less the settled leakage times the window |
| internal energy | vdd times the VPWR charge, less C times vdd squared on a rising output |
| supply waveforms | VPWR and VGND currents, less leakage, as the mean current in each of 256 bins, time from the input 50% crossing: 128 even bins over the input ramp, and 128 from its end to 2.5 full output ramps past the output's 50% crossing, the first as wide as a ramp bin and each one after it wider by one ratio |
| peak draw, peak return | for each supply, the largest mean current drawn from it (out of VPWR, into VGND) and the largest returned into it, over any window of 1 ps, the rail's time step, wherever the window sits; read from the bins, and 0 where the current never flows that way |
| supply capacitance | VPWR to VGND capacitance of the idle cell in each input state, from the charge of a 10 mV step on VPWR with the high inputs on VPWR (decks/supply_cap.sp.j2) |
| pin capacitance | for each timed pattern and output, the capacitance that holds three pairs (nand2_1 into the pin, clkinv_8 into it, and clkinv_8 into eight copies of it), each timed from the driver's and the arc's own tables, equally close to their delays in ngspice; the largest over the pin's patterns for each edge (see Pin capacitance) |
| pin charge | charge into the related pin over the swing divided by vdd, kept in the store; signoff's `arcs` check compares the written capacitance with it |
| leakage | VPWR current times vdd in every input state, from an operating point (decks/leakage.sp.j2) |

The waveform's bins after the ramp grow geometrically from its end, so a spike that an internal stage draws a fixed time after the input (fa_1, mux2i_1's select, clkbuf_1) sits in bins of about the same width at every load, while the output's own edge, which widens with the load, gets bins that widen with it. On a 10 ps ramp and a 2 ns span the bins after the ramp run from 0.08 ps to about 100 ps, and a 4 ps spike 3 ps after the ramp keeps its 1 ps peak within 2% (tests/test_peaks.py). The bins of the release before were even over the span after the ramp, a 128th of it (15.6 ps on that span), and read such a spike as its charge over the bin; the peak was then read over a window of a 256th of the span, so it grew with the load and bent along load in a way that no interpolation followed. The peak draw and return of a stored run, of a direct run at an unseen point and of the model's waveform are all read from bins by the same function (measure.peaks). How closely the bins hold the 1 ps peaks of the raw waveform was measured on 300 stored runs of each cell drawn with a fixed seed, against the same runs binned at 0.01 ps (a script outside the project): the median loss is 0.04% of the edge's largest draw or less on every cell, and the largest 2.1% (clkinv_8) to 10.7% (mux2i_1). Every loss over 5% is on a quiet transition at an input slew of 1.27 or 1.5 ns, whose draws are about 1 uA and whose ramp bins are 16 to 19.5 ps wide; the largest on a timed arc is 4.6% (xnor2_1 A:B at 1.5 ns). The same bins hold the model's store and the direct runs it is judged against, so the loss does not enter the model's error. The bin count stays at 256, so each cell's model file keeps its size (a22oi_2 35.1 MB, fa_1 23.4 MB, mux2i_1 13.7 MB, nand3_1 8.9 MB, xnor2_1 6.6 MB, nand2_1 5.5 MB, clkinv_8 2.7 MB, clkbuf_1 1.1 MB, on this release's build).

## Index grid

The grid is the project's own rule. Input slew starts from 7 points spaced geometrically from 5 ps to 1.5 ns, and load from 7 points from 0.5 fF to the load at which the slowest arc's output slew reaches 1.5 ns at the largest input slew, found by bisection. `ucell-droop grid` then splits every interval whose middle, run directly, differs from bilinear interpolation by more than half the delay and slew limit, until none does or an axis has 16 points. grids.toml holds the result and says that it is generated. Characterisation and CI use the committed grid, so CI never repeats the search.

| Cell | Input slews | Loads | Last load |
|---|---|---|---|
| nand3_1 | 13 | 11 | 137.2 fF |
| clkinv_8 | 13 | 16 | 1685.7 fF |
| a22oi_2 | 15 | 11 | 134.0 fF |
| mux2i_1 | 14 | 9 | 67.0 fF |
| xnor2_1 | 12 | 8 | 68.0 fF |
| fa_1 | 10 | 7 | 140.7 fF |
| nand2_1 | 14 | 13 | 138.9 fF |
| clkbuf_1 | 9 | 7 | 112.2 fF |

Each run's time step and settling gap follow a rough expected output slew. a22oi_2's slowest arc is slow even at the smallest load (94.7 ps at 5 ps and 0.5 fF, where its pull-up charges the node between its stacked devices first), so the search also records that slew as least_slew_ps and every run of the cell takes it as its floor; so do mux2i_1 (89.4 ps), xnor2_1 (76.3 ps) and fa_1 (67.4 ps). A run that has not settled by the end of its gap fails its measurement, which is how this was found. A cell with two outputs also records its slowest arc's delay there as least_delay_ps (fa_1: 564.9 ps), and an eighth of it is added to the floor (grid.settle_floor): fa_1's SUM switches only after COUT has, so a run timed on COUT with SUM open ended while SUM was still 40 mV from its rail, and the grid search stopped on it.

## Liberty

build/lib/tt_025C_1v80/ucell_tt_025C_1v80.lib holds every cell and arc that cells.toml does not declare left out. It has NLDM cell_rise, cell_fall, rise_transition and fall_transition at the grid points, pin capacitances, internal_power for output edges and for input transitions that leave the outputs still (with `when`), and leakage_power in every state with their mean as cell_leakage_power. Thresholds are 50% for delay and 20% to 80% for slew. A related pin with several side states gets a timing group with `when` and `sdf_cond` for each, and a group without `when` that carries the slowest state at each entry. The corner library of five cells is 6.7 MB, so `ucell-droop liberty` also writes nand3_1 and clkinv_8 alone to build/lib/tt_025C_1v80/sample/ucell_tt_025C_1v80.lib. doc/samples/ucell_tt_025C_1v80.lib is that file (`make sample` copies it, 890 kB with CCS), and signoff checks that it equals the one just built.

The CCS views come from the same 1.80 V transients as the NLDM tables:

| Group | Content |
|---|---|
| output_current_rise, output_current_fall | in every timing group, one vector for each grid point of input slew and load, the current into the load (negative on a fall) |
| receiver_capacitance1_rise, _fall and receiver_capacitance2_rise, _fall | in every timing group against input slew and load, for the related pin's edge |
| receiver_capacitance (pin group) | each input pin's largest over its arcs, every load of each and its transitions that switch no output, against input slew |
| voltage_map (VDD, 1.8) | beside the rails' maps, because OpenSTA's CCS calculator takes the supply from a map named VDD |

A vector's times run from the start of its own edge's input ramp, so every vector of one input slew has the same reference_time, the input's 50% crossing at half the full ramp. The testbench's falling input edge comes at a time that depends on the load, and OpenSTA keeps one reference_time for each input slew. The current is C times the slope of the load's voltage, taken through a shape-preserving cubic through ngspice's time points at four points a step, so it integrates to exactly the charge the simulator put on the load. The 0 V source's own samples under gear integration integrate up to 0.9% short of C times vdd on 5 ps input edges, and mean currents at each step's middle lost 0.6% where a coarse step followed fine ones on a22oi_2. A vector starts a step before the current first exceeds 1% of its peak either way (a Miller lead-in of the opposite sign is kept), or before its charge first exceeds 0.1% of C times vdd either way if that comes first, and ends where its charge reaches 99.5% of C times vdd. The charge rule came with xnor2_1: under a slow input its output leans 2% of the swing in at a current below 0.2% of the edge's peak, and vectors started by the current alone held 98% of C times vdd and failed. It keeps the points that a piecewise-linear fit needs to stay within 2% of the peak and 0.2% of the charge, at most 64. Measurement fails on a waveform that never reaches 99.5% of C times vdd and on a vector whose integral misses C times vdd by more than 1%. In `make models` every vector passed, the worst at 0.70% (nand3_1, clkinv_8, a22oi_2, xnor2_1) and 0.87% (mux2i_1).

The receiver capacitances are the charge into the related pin over the first and the second half of its input ramp, each over half the swing, with the output driving the grid load. OpenSTA 3.1.0 reads them with no warning but times with neither the timing groups' nor the pin groups' tables (tool notes), so they are held against a second simulation instead (tests/test_hand_checks.py).

### Pin capacitance

OpenSTA reads a driver's tables at the sum of its receivers' rise_capacitance or fall_capacitance, and reads each receiver's own tables at the driver's output slew there. A receiver's charge is not linear in its voltage, so no one capacitance times every driver exactly. clkinv_8 A takes 15.7 fF (its receiver_capacitance1_fall) before a falling driver reaches 50% and 22.14 fF over the whole swing, because its gate charge grows as its own output switches. Where that second half of the charge comes depends on the driver. Behind a weak driver it comes within the driver's slow edge and loads the pin like a capacitance of about 17.6 fF. Behind clkinv_8 driving eight copies of the pin, with the timed copy driving a load of eight pins in turn, the side copies' Miller charge comes late in the edge and stretches its tail, the heavily loaded copy responds to that tail, and the pin loads like 23.2 fF.

Each input pin's capacitance is therefore measured in three situations, pairs of a reference driver and the pin's own arcs, and the written value is the one that holds all three pairs closest to ngspice:

| Situation | Driver | Copies of the pin on the driver | Timed copy's output |
|---|---|---|---|
| weak | nand2_1's ring stage (A switching, B high) | 1 | the cell's first grid load |
| strong | clkinv_8 | 1 | the cell's first grid load |
| strong, fan-out 8 | clkinv_8 | 8, the other seven on the first grid load | the grid load nearest eight times the pin's whole-swing charge over vdd |

`ucell-droop simulate` runs every timed pattern and output of a cell once in each situation (decks/pin_load.sp.j2, 1 ps step), the driver's input a ramp at its grid slew nearest 50 ps (60.0 ps for both drivers) and the side inputs on the rails. The heavy load comes from the pattern's own run at its grid slew nearest 50 ps and first load. For each edge of the pin, `ucell-droop measure` times each pair from the tables as OpenSTA would: the driver's delay and output slew at its input slew, interpolated along its loads at the number of copies times the capacitance, plus the arc's 1.80 V delay at that slew on the timed copy's load. Each situation's own match is where that sum equals the pair's delay in ngspice, and a pair outside the driver's loads is an error. The written capacitance lies between the smallest and the largest match, where the most negative error of the three pairs against ngspice equals the most positive, so that the largest error is least (ucell_droop/pin_load.py). A pin's rise_capacitance and fall_capacitance are the largest of these over its patterns for each edge, and capacitance is their mean. `ucell-droop measure` prints each situation's match and the written value. The store keeps the whole swing's charge as well (pin charge), and signoff's `arcs` check compares capacitance with it within a factor of 1.35.

| Pin, edge | match behind nand2_1 | behind clkinv_8 | behind eight clkinv_8 | written, and its largest pair error |
|---|---|---|---|---|
| clkinv_8 A, fall | 17.63 fF | 17.02 fF | 23.17 fF | 19.74 fF, 7.87% |
| clkinv_8 A, rise | 23.04 fF | 20.26 fF | 25.37 fF | 23.52 fF, 3.74% |
| nand3_1 A, fall | 2.48 fF | 2.55 fF | 2.48 fF | 2.49 fF, 0.13% |
| nand3_1 A, rise | 2.46 fF | 3.15 fF | 2.64 fF | 2.56 fF, 1.00% |

The figures come from the `make models` of Figures. A small pin behind clkinv_8 hardly changes clkinv_8's delay, so its own match there is ill-conditioned (nand3_1 C rising: 1.22 fF against 2.18 fF behind nand2_1), but its pair error is small either way, and the balance weighs each pair by its error, not by its match. A strong pin is the one whose matches spread: the three situations keep clkinv_8 A's written values within 7.9% of every pair, where the whole-path benches hold 10%.

The situations were not chosen on the pair runs alone. The weak one is the release before's rule, chosen after the chains had been timed with the first-half charge and with a 16.0 fF trial for clkinv_8 A. That rule matched each pin behind nand2_1 only, and with it the tree_paths bench showed clkinv_8 driving several clkinv_8 up to 13% short. The fan-out of eight and its heavy load were then chosen from pair runs made by scripts outside the project (clkinv_8 behind one to eight clkinv_8 with the timed copy on 0.5 to 193 fF), and the balanced values from them (19.74 and 23.52 fF) were written into a trial library and timed by tree_paths and chain_paths before the rule was built into `ucell-droop measure`. Figures gives the benches' results on the library it wrote.

## Model

`ucell-droop model` writes build/model/CORNER/CELL.npz, which gives delay, slew, VPWR and VGND charge and the two supply waveforms of every pattern, output and edge, and of every quiet transition, at any input slew, load and supply inside the grid. A query outside the grid in any axis is an error that names the axis and value. Nothing is extrapolated.

Along slew and load the model interpolates the 1.80 V tables bilinearly on the committed grid, as the Liberty reader does, so at 1.80 V it equals the written tables. The supply dependence is a correction on top of them: at each sub-grid point, each quantity's change from its 1.80 V value is fitted by least squares of degree 2 over the five supplies, through zero at 1.80 V (scikit-learn), and the correction is interpolated bilinearly on the sub-grid. Every quantity is corrected as a difference, never as a ratio, because a supply change shifts a slow-input delay by a nearly constant amount while the 1.80 V delay is small and steep in load. A store that lacks a point of the sub-grid at any supply, or of the whole grid at 1.80 V, fails the model and names the point.

Each waveform is kept as a shape, its peak draw and peak return, and the time by which half of its magnitude has flowed (its centre). The shape is the waveform moved onto bins with half of them before the centre and half after it, so that neighbouring grid points line up, and scaled to a unit largest bin. The 1.80 V shapes of each input slew are reduced to at most 6 principal components over that slew's loads. How a shape follows supply is the change of each of its bins from its 1.80 V value, fitted and interpolated on the sub-grid like the tables and added to the rebuilt 1.80 V shape. The centre follows the tables' rule. The peaks follow the rule that the probe chose (Peak rule, below): each is kept as the peak times the input ramp, a charge, which follows input slew far more nearly linearly than the peak does where the input's edge drives the current, and is interpolated by a shape-preserving cubic (PCHIP) through every slew of the column and on a line in the logarithm of the load, on the 1.80 V table and on its change along supply alike. The cubic is evaluated from the interval that holds the slew and one interval on each side, with scipy's slope and end rules, so it equals scipy's PchipInterpolator over the whole column to rounding (tests/test_model.py). This departs from the plan's bilinear rule, which the written tables keep.

A predicted waveform is rebuilt at the query's centre, its positive part is brought to the modelled peak draw and its negative part to the modelled peak return, and it is then corrected to the modelled charge of its supply by adding a pulse of unit area times the charge difference. The waveform is never multiplied to reach its charge, because a supply's net charge can pass through zero while its lobes stay large (clkinv_8 VPWR on a falling output runs from -12.7 to -1.9 fC along slew at 0.5 fF). The pulse follows the waveform's own magnitude, vanishes at its largest draw and return and over the 1 ps windows that they are read in, and no bin is moved past the modelled peaks: the pulse is scaled until the bins held at those bounds carry the charge, and only the rest, if any, is spread evenly. The scale is solved exactly: each bin meets its bound at a scale of its own, so the charge moved is piecewise linear in the scale, and the piece that holds the missing charge is found by sorting those scales. What rounding leaves of the charge is added along the pulse, so bins without current stay at zero. Without the bound a slow draw of about 1 uA, whose charge the shape's late bins had lost, came back as one 32 ps bin at 32 uA (nand2_1 B:A, input rise at 5 ps and 117.8 fF; the probe below found it). This departs from the smooth pulse over the whole event that the plan names. In a trial on the unseen points of nand3_1 and clkinv_8 when the model was first built, a Hann pulse over the waveform's span moved the peaks of short quiet transitions by up to 12% of the edge's larger peak.

### Peak rule

How the peaks follow slew, load and supply was chosen by a rule before any unseen point was run on the new figures. The first three rules below were tried first, and ramp-log-load was added after their probe figures of mux2i_1 showed the sub-grid's load intervals at 1.50 V; no unseen figure was seen before the choice. `ucell-droop probe CELL` runs every pattern directly at the middle of every slew interval at each grid load, of every load interval at each grid slew and of every grid cell, on the whole grid at 1.80 V and on the sub-grid at 1.50 and 1.90 V (quiet transitions and open runs at the slew middles), 31,075 transients over the eight cells, and judges each rule's model against them as the unseen benches judge it. The rule with the fewest edges past 10% over every cell and both sides wins, and the smaller worst error breaks a tie. At 1.80 V alone ramp and ramp-ratio tie, because they differ only along supply, so the sub-grid's middles decide between them. The rules tried:

| Rule | Figure kept | Along load | Change along supply |
|---|---|---|---|
| ramp | peak times input ramp | line in the load | difference |
| plain | peak | line in the load | difference |
| ramp-ratio | peak times input ramp | line in the load | ratio to the 1.80 V value |
| ramp-log-load (chosen) | peak times input ramp | line in the logarithm of the load | difference |

Worst peak draw and peak return error, in percent of the edge's largest of each kind, with the count of edges past 10% where there are any:

| Rule, supplies | nand3_1 | clkinv_8 | a22oi_2 | mux2i_1 | xnor2_1 | fa_1 | nand2_1 | clkbuf_1 | edges past 10% |
|---|---|---|---|---|---|---|---|---|---|
| ramp, 1.80 V | 7.9%, 5.3% | 8.4%, 1.4% | 5.7%, 3.4% | 11.4%, 5.3% (2) | 8.0%, 1.9% | 14.9%, 1.2% (31) | 6.1%, 1.9% | 7.2%, 1.0% | 33 |
| ramp, 1.50 and 1.90 V | 8.1%, 6.1% | 11.2%, 1.7% (1) | 12.4%, 4.3% (8) | 18.9%, 8.0% (39) | 13.0%, 1.8% (3) | 14.8%, 1.3% (31) | 9.8%, 2.6% | 6.2%, 0.8% | 82 |
| plain, 1.80 V | 10.9%, 14.1% (116) | 8.9%, 11.6% (35) | 11.2%, 13.9% (408) | 10.7%, 13.4% (127) | 10.6%, 11.8% (86) | 18.9%, 11.6% (459) | 10.9%, 13.6% (93) | 8.3%, 10.9% (13) | 1337 |
| plain, 1.50 and 1.90 V | 11.0%, 14.2% (136) | 9.7%, 11.5% (42) | 12.4%, 13.6% (482) | 18.8%, 13.6% (178) | 13.7%, 12.0% (117) | 26.7%, 11.7% (538) | 11.0%, 13.8% (98) | 8.3%, 11.0% (14) | 1605 |
| ramp-ratio, 1.80 V | 7.9%, 5.3% | 8.4%, 1.4% | 5.7%, 3.4% | 11.4%, 5.3% (2) | 8.0%, 1.9% | 14.9%, 1.2% (31) | 6.1%, 1.9% | 7.2%, 1.0% | 33 |
| ramp-ratio, 1.50 and 1.90 V | 8.8%, 6.5% | 11.1%, 78.3% (4) | 42.8%, 997.9% (22) | 13.7%, 51684.7% (28) | 10.4%, 166.9% (12) | 15.9%, 1.5% (51) | 7.7%, 4.0% | 7.0%, 0.9% | 117 |
| ramp-log-load, 1.80 V | 7.9%, 2.8% | 8.4%, 1.2% | 5.7%, 3.4% | 11.4%, 4.3% (2) | 8.0%, 1.5% | 14.9%, 1.2% (37) | 6.1%, 1.6% | 7.2%, 1.0% | 39 |
| ramp-log-load, 1.50 and 1.90 V | 8.1%, 3.9% | 11.2%, 1.1% (1) | 9.0%, 3.9% | 11.0%, 8.4% (9) | 12.3%, 1.9% (1) | 14.0%, 1.3% (34) | 7.1%, 1.7% | 6.2%, 0.8% | 45 |

The ratio fails where a peak is near zero at 1.80 V (a return of a few nA) and far from it elsewhere. The logarithm of the load follows the grid's geometric loads, and it matters most on the sub-grid, whose every second load leaves wide intervals: on mux2i_1's A0 and A1 arcs at 1.50 V and 40 fF, between the sub-grid loads 13.1 and 67.0 fF, the VPWR draw saturates with the load, and a line in the load missed it by up to 18.9% of the edge's largest draw where the line in its logarithm misses by 11.0%. fa_1 misses under every rule at 1.80 V already, at the middles of its slew intervals (see fa_1). The figures are those of `ucell-droop probe` on this release's build (build/probe/CELL.json). The four fixed points of tests/cases/points, which earlier probes and unseen benches found, are judged on the chosen rule by tests/test_cases.py.

## Rail

A row is modelled as two met1 rails, VPWR on top and VGND below. Their resistance per micron is the kit's met1 sheet resistance over the cells' rail width, both read from the kit (0.125 ohm per square from the technology LEF, 0.48 um from the height of the VPWR pin's rectangle in the cell LEF: 0.260 ohm/um). Each cell taps both rails at its centre, and each tap carries the cell's VPWR to VGND capacitance, the mean of the two input states that a ring stage passes through. A cell characterised on ideal supplies draws no current into that capacitance, so adding it on the rail counts nothing twice. The extracted netlists hold each cell's n-well area capacitance between VPB and VNB (clkinv_8 1.225 fF, from the layout extraction's 120 aF/um2), so it is in the tap's capacitance, but not the sidewall of the well's junction. The kit has no model of the n-well to substrate junction, so `ucell-droop stage-study` bounds the sidewall of the far row's merged well with the kit's deep n-well to substrate sidewall (0.61 fF/um at 1.80 V) and runs the far ring in ngspice with and without it: clkinv_8's period moves by +0.03% and its lowest supply's droop by -2.1 mV of 112.4 mV, nand3_1's period by less than 0.001% and its droop by -0.04 mV. The sidewall is therefore left out of both the model's rail and the ngspice decks.

A rail case in tests/cases/rails/ gives the straps, each a resistance to the ideal supplies at a place along the rail: `at_um`, where the row runs from 0 to its length, `at = "start"` or `"end"`, or `every_cells = N`, which puts one at the left edge of every Nth cell along the row. The cells abut from 0 unless the case gives each one's left edge in `x_um`. A cell off the row, two cells that overlap, no strap, a row of non-positive length, a strap of non-positive resistance, an `every_cells` that is not a whole number from 1, an unknown key, a value that is not a finite number or more than 20,000 straps is an error that names it (exit 2). A case given as a file, which is any name with a suffix or a folder part (`--rail mine/far.toml`), files its results under its stem and the first 8 hex digits of the SHA-256 of its resolved path, joined by a dot (for example far.88f981cc). A bare name with a dot is read as a file, so a case file is never filed under the name of a committed case and never writes the bench's files. A stored ngspice ring keeps the case it ran on, so a result of an older version of a case is refused (`ring.load_spice`).

| Case | Straps | Use |
|---|---|---|
| far | 1 ohm, 200 um of rail left of the row | the playback bench and the ring figures |
| strapped | 1 ohm at both ends of the row (`at = "start"` and `at = "end"`) | for users; its drop is a few millivolts, so it is not judged |
| pitched | 1 ohm at both ends and at every 25th cell's left edge (149.5 um apart for clkinv_8), as a grid of straps feeds a long row | the 1001-stage ring of `make bench`, whose middle the strapped case drops below the swept supply |

The rail is solved in time by backward Euler with the thesis's first-order iteration ("IR Drop Estimation Based on Cell Current Waveform Characterizations", chapter 2): each sweep adds to the node voltages the residual of the node equations taken through an approximate inverse of their matrix. Both rails share one chain of rail resistors and straps and meet only through each tap's capacitance, so the sum of the two rails' voltages obeys the chain alone and their difference the chain with twice each tap's capacitance over the step on its diagonal. Both are tridiagonal and positive definite, and each is factored once a pass (LAPACK dpttrf). Those two factored chains are the iteration's approximate inverse, so the first sweep lands on the solution to rounding and the residual check confirms it. The sum has no memory and is swept for every step of a chunk of 512 steps at once, while the difference goes step by step. A step stops when its residual, taken to volts through the factored chains, is under 1 uV at every node of both rails, and a step still over it after 100 sweeps fails with its residual (exit 1).

tests/test_rail.py holds the solver within 1 uV of a direct sparse solve of both rails at every node and step on rows of 11, 101 and 1001 cells, far and strapped, over 300 steps with three pulses on each rail at every tap (the largest difference was 9e-12 V). On five cells it checks one step's drop at a tap against I times R through the strap and the rail, on VPWR and on VGND, which catches the sum and the difference swapped. The solver's time and memory grow linearly with the nodes, and the test solves a step of a 20,000-node row with its peak resident memory growing by no more than 100 MB. The red-black over-relaxation of earlier releases stopped when a sweep moved no node by more than 1 uV, and a study of it on rows from the project's rail builder, run outside the project, put its answer 138 to 161 uV from the direct solution on 101 cells and 310 to 955 uV on 1001 cells.

The loop and the playback place their waveforms and solve the rail in chunks of time, so no array of every node by every step is held. Each waveform is read as a running charge over the steps that it spans only, and each transition's supply is gathered from running sums of each tap's drop.

`ucell-droop ring-spice CELL --rail CASE` runs the cell's bench ring (its cells.toml stage count, 11 for every cell) in its cells.toml ring configuration (decks/ring.sp.j2), from the extracted netlists, abutted in one row on the case's resistors, or on ideal supplies with `--rail ideal`. The deck saves only the nodes that it measures (every stage's output and each tap's two rail nodes), so ngspice holds no other vector in memory. The side inputs and the body pins sit on the local rail nodes. The ring starts from an initial condition on two nodes, runs about 8 periods of the tables' estimate with a time step of a twentieth of the fastest stage slew, and is judged on its last 3. A ring that its rail slows so much that it makes fewer than 6 periods is run again for twice as long, at most 3 times, and then fails saying that its drop slowed it past the stop time. Every crossing and slew is taken against the driving cell's own local supply. build/ring/CELL_CASE_spice.json holds the period, each stage's input and output 50% crossings and slews, and each tap's lowest and mean supply over the judged periods.

The playback bench (`ucell-droop playback CELL`, benches playback_nand3_1, playback_clkinv_8, playback_a22oi_2, playback_mux2i_1 and playback_xnor2_1) runs the ring on the far case in ngspice, places one VPWR and one VGND model waveform for each input transition at that stage's time, input slew, load (the next stage's pin capacitance) and supply, corrected for its neighbours as the loop corrects it (see Ring stage timing), and solves the rail with a 1 ps step. Each transition's supply is then the mean of VPWR minus VGND at its tap between its input and output crossings, and the placement is repeated until no supply moves by more than 0.1 mV (at most 30 passes). Each tap's lowest and mean supply over the ngspice ring's judged periods are compared with the ngspice figures.

## Feedback loop and ring benches

The loop (ucell_droop/droop.py) times a ring with the model, one transition after another from stage 1's rising input, each stage's output edge being the next stage's input edge at the same time and slew. Each stage is timed at its transition's supply and its next stage's pin capacitance, and then corrected for its neighbours (see Ring stage timing below). A transition whose effective supply leaves the swept 1.50 to 1.90 V ends the run (exit 1), naming the stage and the supply. The loop then places one VPWR and one VGND waveform for each input transition of each instance, solves the rail, and takes each transition's effective supply as the mean of VPWR minus VGND at its tap between its input and output 50% crossings. The next pass times the ring again at those supplies. It stops when no transition moves by more than 0.1 ps and the period by less than 1e-4 of itself, and fails after 30 passes with its last figures (exit 1); it prints each pass as it ends. The ring runs 6 periods and is judged on the last 3.

The ring bench (`ucell-droop rings CELL`, benches ring_nand3_1, ring_clkinv_8, ring_a22oi_2, ring_mux2i_1 and ring_xnor2_1) times each ring five ways and prints:

| Figure | Meaning |
|---|---|
| period_spice_ideal_ps, period_spice_rail_ps | ngspice of the whole ring, on ideal supplies and on the far rail |
| period_flat_ps, period_droop_ps | the model on ideal supplies, and the loop on the far rail |
| flat_error_pct | period_flat_ps against period_spice_ideal_ps, printed and not judged |
| period_sta_ps, period_kit_ps | OpenSTA at 1.80 V with the written library and with the kit's tt library (tcl/ring.tcl) |
| period_error_pct | period_droop_ps against period_spice_rail_ps |
| sta_error_pct | period_sta_ps against period_spice_ideal_ps |
| droop_shift_error_pct | (period_droop − period_flat) against (period_spice_rail − period_spice_ideal), printed and judged only where ngspice's shift exceeds 2% of the period |
| droop_share_pct | the part of the gap between period_spice_rail_ps and period_sta_ps that the model gives the cells' own drop, printed only where the gap exceeds 5% of the period |
| sdf_period_error_ps | OpenSTA's period from the SDF of the converged delays against period_droop_ps |

OpenSTA would cut a closed ring at a stage of its own choosing, so tcl/ring.tcl times a ring that its Verilog opens at stage 1's input. A port drives stage 1 with the ring's own slew there, taken from the model's ring on ideal supplies, and stage 11 drives a copy of the cell as stage 1 would be loaded. The period is the sum of the two ways around, from a rising and a falling edge at the cut, which tests/test_droop.py holds equal to the sum of the 22 stage delays. This departs from the plan's `set_disable_timing` at stage 1: on a closed nand3_1 ring with tied side inputs, OpenSTA reported every stage's delay as zero from the internal startpoint.

`ucell-droop rings CELL --stages N --rail CASE --vdd V` times a ring of your own: an odd stage count from 3 to 1001, a committed rail case or a case file, and a nominal supply inside the swept 1.50 to 1.90 V. The ngspice rings and the model take the same three. Sign-off's figures are printed only at the library's 1.80 V, and the result goes to build/ring/CELL_N_CASE_VV.json (for example clkinv_8_5_far_1.8V.json) without touching the report. A stage count that is even or out of range, a supply outside the sweep and a bad rail case exit 2 naming them. Without `--stages` a ring takes the cell's bench stage count from cells.toml, and a ring with the bench's count, case and supply is the bench itself. The benches stay on the far case and 1.80 V, at each cell's count (11 for all six). Only the bench itself (the committed far case, the cell's count and 1.80 V) writes build/ring/CELL.json, build/sdf/CELL_far.sdf and the report. The ngspice deck's stop time and step come from a first guess of the period from the stored tables, taken along a line between the two swept supplies around V, each read on the points it holds (the whole grid at 1.80 V and the sub-grid at the others). `--rail ideal` is refused (exit 2), because every ring bench runs its ngspice ring on ideal supplies itself. Use `ring-spice --rail ideal` to run that ring alone.

`rings` times every ring with the model first: on ideal supplies, then the loop on the rail. A ring whose effective supply leaves the swept 1.50 to 1.90 V fails in the loop (exit 1, naming the stage and the supply) before any ngspice ring starts. The two ngspice rings, on ideal supplies and on the rail, run only after the loop has settled, and only for rings of up to 101 stages, because ngspice's time grows faster than the square of the stage count (see Loop speed for the measured times). A longer ring is predicted without its ngspice reference, and its report lines say so and give the limit. Its result holds period_flat_ps and period_droop_ps, and, where the ring runs at the library's 1.80 V and its arcs are in the library, period_sta_ps, period_kit_ps and sdf_period_error_ps.

`make rings` also writes each cell's converged delays of the last period as build/sdf/CELL_far.sdf, which OpenSTA reads back with no warning, and build/reports/rings.txt, which says where each ring's gap to sign-off comes from. The report holds every characterised cell's last stored result, so `ucell-droop rings nand3_1` rewrites nand3_1's rows and keeps clkinv_8's.

## Ring stage timing

NLDM times a stage from a ramp into a lumped capacitance. In a ring, a stage sees its driver's real waveform and the next stage's input, whose charge depends on that stage's own switching. `ucell-droop stage-study` (ucell_droop/stage_study.py) takes stage 6 of each cell's 11-stage ngspice ring on ideal supplies and times it alone in ngspice four ways: a ramp with the ring's 20-80% input slew into the next stage's pin capacitance (as NLDM assumes), the ring's own input waveform into the pin capacitance, the ramp into a real next stage (itself loaded by its pin capacitance), and the ring's waveform into the real next stage. Each figure is that way's rise plus fall delay against the ring's own:

| Way | nand3_1 | clkinv_8 |
|---|---|---|
| table at the ring's input slews and the pin capacitance | -3.97% | -1.31% |
| ramp into the pin capacitance | -3.95% | -1.34% |
| the ring's waveform into the pin capacitance | +5.46% | +8.86% |
| ramp into the real next stage | -8.88% | -9.16% |
| the ring's waveform into the real next stage | +0.00% | +0.17% |

The input shape alone adds 9.4% (nand3_1) and 10.2% (clkinv_8) to the ramp's delay: the ring's waveform reaches 50% like the ramp but takes longer from there to its rail. The real next stage alone takes 4.9% and 7.8% off, because its input draws less charge before its own output switches than over a whole edge, which the library then wrote as the pin capacitance: the effective capacitance of the real stage under the ramp equals its receiver_capacitance1 within 1% on all four edges. The two parts nearly cancel for clkinv_8, and the pair of them reproduces the ring within 0.2%. The rest of the model's ring error comes from the slews that NLDM propagates, which are a ramp's into a lumped load: on ideal supplies the flat model of commit 27428bc's CI run was 5.97% (nand3_1) and 2.57% (clkinv_8) short, of which the table at the ring's own slews explains 3.97% and 1.31%.

The rule drawn from this is that a stage is timed between neighbours of its own kind. `ucell-droop simulate` runs a chain of 10 ring stages of the cell (decks/chain.sp.j2) at every swept supply, and measure takes stage 7, whose input has passed six stages of its own kind and whose load is the real stage 8. It fails unless stage 7 agrees with stage 5 within 1% in delay and both slews. The correction of each input edge at each supply is the chain stage's delay and output slew less the model's at the chain's own input slew and the next stage's pin capacitance, and it is interpolated along supply. The flat model, the loop and every ring of `rings` add it to the model's delay and output slew, so that a stage whose input is the chain's is timed as the chain times it, and one whose input differs moves with the table's own slope. The correction was fixed on the chains before any ring was compared with it.

| Ring (ngspice on ideal supplies) | nand3_1 | clkinv_8 |
|---|---|---|
| 11 stages, the model without the correction (`.ci/run` on commit 27428bc) | -5.97% | -2.57% |
| 11 stages, with it | -0.06% | -0.02% |
| 5 stages, with it | +0.06% | +0.07% |
| 3 stages, with it | +3.13% | +2.50% |
| 11, 5 and 3 stages on the far rail, the loop with it | -0.09%, +0.02%, +3.09% | +0.11%, +0.23%, +2.80% |

These figures come from `ucell-droop rings` at 11 stages and `ucell-droop rings --stages 5` and `--stages 3` on this release's build (`make models` at the commit that brought the rule), and the study's from `ucell-droop stage-study` on the same build. A 3-stage ring misses the 2% target, because each node's next edge comes three stage delays after the last one, before the tail that the chain lets settle; it stands on the pending list. OpenSTA with the written NLDM library can't take the correction, so its ring periods keep the table's error (see the figures below). The study's pin capacitance was the whole swing's charge, as the library then wrote it. The library's pin capacitance now comes from a driver and its receiver timed together (see Pin capacitance), which takes the receiver's smaller early charge into Liberty; the input shape can't be carried by tables that signoff and the kit's median compare as ramps.

The same chain corrects a ring stage's supply currents. Stage 7 has VPWR and VGND sources of its own in the chain deck, and measure bins their currents, less the leakage of the state that each edge leaves, from a whole input ramp before the input's crossing until both charges have settled. At each supply and edge the correction is that waveform less the model's at the chain's input slew and the next stage's pin capacitance, on bins of 1 ps, the rail's step; it is interpolated along supply and added to the model's waveform and charges wherever the delay correction is added, and the playback bench places the corrected waveforms too. A ramp into a capacitor can give a stage's currents another shape than the ring does in three ways: the ring's input edge, the next stage's own charge, and the side inputs, which a ring ties to the stage's own rails and the characterisation drives from sources of their own. The runs do not split the difference among the three. a22oi_2's stage 7 returned 21.8 fC into VGND on a rising input in the chain and 26.8 fC in the model, and 5.2 and -0.5 fC on a falling one, so the two agree within 0.8 fC a cycle and differ in how it falls on the edges. At 1.80 V, the mean over 20 ps at its peak of a22oi_2's stage 7 current on a rising input was 182 uA into VGND in the chain and 309 uA in the model; nand3_1's VPWR on a falling input 68 and 105 uA; clkinv_8's VPWR on a falling input 1127 and 1523 uA (a script outside the project that read the stored chains of this release's build against the model). The correction was built after the playback of a22oi_2 had missed, and it is judged by the same benches that showed the miss:

| Playback on the far rail, worst tap's error over its limit | nand3_1 | clkinv_8 | a22oi_2 |
|---|---|---|---|
| peak droop, the model's currents alone (`.ci/run` on commit 66d89dc; a22oi_2 from the README of that release) | 0.10 | 0.78 | 3.1 |
| peak droop, corrected for the neighbours (`ucell-droop playback` on this release's build) | 0.04 | 0.15 | 0.07 |
| mean droop, corrected for the neighbours (the same runs) | 0.04 | 0.15 | 0.05 |

## Verification

CI runs `signoff run signoff/ucell.toml` whole. signoff reads the library in OpenSTA and Yosys, runs the cells' logic in ngspice, compares the tables with the kit's (median) and simulates delays, slews, capacitance, energy and leakage again. The project adds what signoff does not judge:

| Check | Where | Limit |
|---|---|---|
| written tables at 10 unseen points per pattern and output, at 1.80 V | benches unseen_CELL, one for each cell of the library | delay and slew within 5% or 2 ps, the larger |
| stored VPWR and VGND charge at the same points at 1.80 V, and at 10 points of every quiet transition | same benches | 2 fC for each supply and edge |
| model delay and slew at the unseen points in slew, load and supply, and at their partners 0.10 V lower | same benches | 5% or 2 ps, the larger |
| model VPWR and VGND charge at the same points | same benches | 2 fC for each supply and edge |
| model peak draw and peak return of each supply at the same points | same benches | 10% of the edge's largest draw, or of its largest return, over its supplies |
| the delay's slope against supply over each pair | same benches | 25% of the slope |
| the whole model at every grid point of the store | tests/test_hand_checks.py | peak draw and return within 10% of the edge's largest of each |
| each peak rule at the middle of every slew and load interval and grid cell, on the whole grid at 1.80 V and the sub-grid at 1.50 and 1.90 V (the probe; run when the model's rule is chosen, not in CI) | `ucell-droop probe` | the rule with the fewest edges past 10% |
| the peaks of triangular spikes against their hand-worked 1 ps means, wherever the bins fall, both orders of two spikes, a return larger than the draw, a NaN and a span under 1 ps; a spike on the time base; a two-lobe family at a load middle against a hand calculation; the charge correction's bound | tests/test_peaks.py | 0.2% to 2%, 1% of the hand value |
| supply capacitance against an AC analysis at 1 MHz | tests/test_supply_cap.py | 5% |
| each tap's lowest and mean supply under the model's currents on the far rail, against ngspice of the whole ring | benches playback_CELL, one for each cell of the library with a ring | 10% of the droop or 2 mV, the larger |
| the DC drop at two and at five taps against I times R, the solver against a direct sparse solve on 5 to 1001 cells, a residual just over and just under 1 uV, and a step that never settles | tests/test_rail.py | 1e-4 of the drop or 0.1 uV, 1 uV, one sweep more, exit 1 after 100 sweeps |
| the model's ring period with its own drop on the far rail, against ngspice of the whole ring | benches ring_CELL, one for each cell of the library with a ring | 10% |
| OpenSTA's ring period with the written library, against ngspice on ideal supplies | benches ring_CELL | 10% |
| the model's period shift from its own drop, against ngspice's (clkinv_8; the ngspice shifts of the other four cells are under 2%) | bench ring_clkinv_8 | 25% of the shift |
| the ring period from the SDF of the converged delays, against the loop's | benches ring_CELL | 0.1 ps |
| the loop on two stages against a hand calculation, one waveform for each input transition | tests/test_droop.py | 0.2% of the period |
| each transition's supply and the taps' rails from the chunked placement and solve, against whole arrays of every step; a supply window past the solved steps; the timing alone against the whole prediction | tests/test_droop.py | 1e-12 V, exact |
| a ring above ngspice's stage limit reported without a reference, the ring at the limit running ngspice after the model, and a ring that leaves the swept supply failing before any ngspice starts | tests/test_ring_options.py | exact |
| ngspice's time estimated for a long ring from two measured rings, against a square law worked in the test; the bench's table of measured and estimated rings | tests/test_speed.py | 1e-6 |
| the local PCHIP against scipy's in every interval of three columns, and along slew between loads; the charge correction's exact scale on a hand-worked waveform (no bin at the draw, two held at it, all held with the rest spread, and the same against the return) | tests/test_model.py | 1e-13, 1e-12 |
| the neighbour correction on three stages against a hand calculation, where the table alone and swapped edges miss each edge's delay by more than 1 ps | tests/test_droop.py | 1e-6 |
| the chain of ring stages: stage 7 against stage 5 in delay and both slews | measurement of every build | 1% |
| the neighbour correction of a ring stage's currents: square chain currents of known charge replace the model's on each edge, between supplies too, where swapped edges miss by 7 fC | tests/test_droop.py | 1e-9 of the charge |
| the chain's measured stage currents less leakage, on ramps of known current and charge | tests/test_chain.py | 2% |
| fixed points that once missed the peak limit or came near it (tests/cases/points) | tests/test_cases.py | 10% of the edge's largest draw or return, or a row on the pending list |
| fa_1's charges with both outputs loaded by the sum rule, on the three stored kinds of run made through the characterisation's own simulate and measure at one grid point, and the energy split into the two outputs' groups, against a direct run with both loaded | tests/test_hand_checks.py | 3% or 0.3 fC, 3% or 0.5 fJ |
| the sum rule and the energy split on synthetic runs, a missing open run | tests/test_model.py, tests/test_liberty.py | 2e-3 of the charge, 1e-6 |
| the settling floor of a cell whose open output switches late, and the chain's times for a slow stage | tests/test_grid.py, tests/test_chain.py | the open output's delay and eight least slews; the default just below the limit, longer just above |
| planted fault: the loop sees no drop, as on a rail of no resistance | tests/faults/rail_resistance_left_out.patch | caught by the droop-shift row of ring_clkinv_8 |
| load charge on the right supply at the largest load | tests/test_hand_checks.py | 1.0 to 1.1 times C times vdd |
| pin capacitance: each driver of the three situations alone into one or eight copies of clkinv_8 A's written fall and rise capacitance, plus clkinv_8 from a straight ramp of the slew that the driver gives there on the timed copy's load, against the three pairs in ngspice; the other edge's capacitance read for each edge | tests/test_hand_checks.py | the largest and the most negative pair error cancel within 1.5 points; with the other edge's they miss by more than 5 points |
| the pin capacitance's match on a driver row with no three loads on a line, off its loads, in its last interval, at its ends and just past them, with a NaN; the balanced capacitance of two pairs against a scan, in either order, of one pair and of none; the heavy load just either side of a log middle, with either edge's charge the larger, and of a garbled charge; the pin load deck's copies and loads; the largest over a pin's patterns with the larger first and second; a missing or cut pair run | tests/test_pin_load.py | 1e-9 fF, 2e-6 fF against the scan, errors naming the pin |
| leakage against a second ngspice deck | tests/test_hand_checks.py | 1% |
| OpenSTA's delay of five nand3_1 or nand2_1 and clkinv_8 pairs into a nand2_1, bare and wired, from both launch edges, with both calculators, against ngspice of the chain | bench chain_paths | 10% for whole paths |
| the chains' nets, decks and OpenSTA's reading of a bare chain with its port load; the worse edge in either order; a wired stage timed from NLDM | tests/test_chain_paths.py | exact |
| OpenSTA's delay of rows of clkinv_8 that each drive four, six or eight clkinv_8 inputs, the side receivers' outputs open or on 20 fF, from both launch edges, with both calculators, against ngspice of the tree | bench tree_paths | 10% for whole paths |
| the trees' netlists, decks and side loads, OpenSTA's reading of a tree with its fan-out, the worse edge in either order | tests/test_tree_paths.py | exact |
| OpenSTA's delay of small_alu's named path `equal` with its other inputs held, with both calculators, against ngspice | bench mapped_path | 10% for whole paths, each calculator |
| a named path chosen between its ends, past false paths, and none when every candidate is false; a held path against the same path on a library without the groups its state rules out, and against case analysis alone | tests/test_mapped_path.py | 2e-6 ns; a slew over 1.2 times as long |
| planted fault: supply current read 1000 times too large | tests/faults/current_scaled_1000.patch | caught by the energy item of signoff's `arcs` check |
| OpenSTA's delay of a wired clkinv_8, nand3_1, clkinv_8 chain with the CCS calculator, against ngspice of the chain | bench ccs_path | 10% for whole paths; the NLDM calculator's error printed beside it |
| OpenSTA's delay of the mapped small_alu's worst sensitised path and of its sensitised path through the most cell kinds, with the CCS and with the NLDM calculator, against ngspice of the whole mapped netlist | bench mapped_path | 10% for whole paths, each calculator |
| Yosys's mapping of small_alu with the corner library: no library warning, only library cells, and the sample's failure with abc's own message | tests/test_mapping.py | exact |
| the kit's charge a cycle at one nand3_1 entry and its pin's own internal_power, worked from the kit file's numbers; the charge, slope and side-state flags just past and just inside their limits, with the larger value first and second; the ff delay at 1.60 V and the bilinear lookup off the grid in both axes and in the last interval; a missing kit file, a garbled table, an arc the kit lacks and a failed run | tests/test_findings.py | 1e-6 of the charge, the limits of Findings |
| the mapped path's listing and a garbled report, the states that sensitise a tiny netlist's paths and a false path, the deck of two cells against one written out in the test, the whole bench on the tiny netlist | tests/test_mapped_path.py | exact |
| one CCS vector's integral against C times vdd (every vector is checked so in the build) | tests/test_hand_checks.py | 1% |
| receiver capacitance of clkinv_8 A, both halves of both edges, against a 2 kohm resistor drive whose 0-50% and 50-90% times are R C ln 2 and R C ln 5 | tests/test_hand_checks.py | 8%, where a swapped edge or half misses by 17% or more |
| the SPEF read back by OpenSTA: the wire capacitance, and the Elmore delay against the ladder's own sum of each resistor times the capacitance past it | tests/test_ccs_path.py | 1e-4 and 1e-3 |

The unseen points are drawn by Latin hypercube sampling with the seed in cells.toml, off every grid line in slew, load and supply (1.60 to 1.90 V), with one point in the last interval of each axis, and never enter the tables or the model. Each point is simulated at its supply, at a partner 0.10 V lower and at 1.80 V, for the written tables. The benches include signoff's model header and netlist, print `name = number` lines and exit non-zero when a simulation fails.

cells.toml also lists points that were found past a limit outside the benches (`[[unseen_point]]`: the cell, pattern, output, input edge, slew, load and supply, and what was found). Each cell's bench runs its listed points as its own, paired with a partner 0.10 V lower, or 0.10 V higher where the lower one would leave the sweep, and judges them with the drawn ones. The six listed now come from a draw of 30 points a pattern with seed 314159, run outside the project on the build of commit 1dcfce6. An arc that misses at a listed point is left out of the library until the model meets it, and the bench prints its figures at those points on a line that gates nothing, so that the miss stays in sight.

Each peak draw and return of 1 uA or more is also printed against its own magnitude, as a stretch row that gates nothing. A smaller peak drops the far rail's 52 ohm by under 52 uV, a fortieth of the playback's 2 mV floor, so it is judged against the edge's largest of its kind alone. The supply that carries little of an edge's current (for example VPWR while nand3_1's output falls) misses 10% of its own peak (see the figures below), and the row stands on the pending list.

## Findings

`make findings` (`ucell-droop findings [CELL...]`) reports where the kit's own Liberty disagrees with the cells' transistor netlists. Every kit entry that a finding needs is run directly in ngspice at that entry's own index point, never taken from the model or the project's grid, so that no finding can come from the project's interpolation. The runs are stored and batched like the characterisation (build/raw/tt_025C_1v80 and build/raw/tt_n40C_1v80), so a second run measures again without simulating. The project's Liberty reader reads six of the kit's hd libraries: tt_025C_1v80, ss_n40C_1v60, ss_n40C_1v76, ff_n40C_1v76, ff_n40C_1v56 and ff_n40C_1v65.

| Kind | Kit entries | Compared | Flagged when |
|---|---|---|---|
| charge | each output internal_power group at tt_025C_1v80, with each pattern whose side state its `when` holds for | the kit's charge a cycle, (rise_power + fall_power) / vdd + C vdd, against the VPWR charge of both edges of a direct run at 1.80 V and 25 C | the two differ by more than 2 fC a cycle |
| slope | the cell_rise and cell_fall entries of ss_n40C_1v60 that lie inside the index of every other library, for each side state with the kit arc of its own sense | the secant of ln(delay) from 1.60 to 1.76 V of direct runs on the tt models at -40 C, against the range between the ss_n40C secant (1.60 and 1.76 V) and the ff_n40C secant (1.76 V, and 1.60 V on a line between 1.56 and 1.65 V) | the slope lies more than 0.02 per volt outside that range |
| side-state | the cell_rise and cell_fall entries at tt_025C_1v80 of each kit arc that times more than one side state | each state's delay from direct runs at 1.80 V and 25 C | the states differ by more than 10% of the slowest state's delay |

The kit's hd libraries have no `when` on any timing group and write a non-unate pin as one group of each sense, so each side state is compared with the group of its own sense, and a side-state finding compares only the states that one group times. An entry where a delay is zero or negative (a state's, a run's, or the kit's at a supply) is left out of its kind and counted, because a ratio or a logarithm has no meaning there, and so is a slope entry outside another library's index. Charge entries are never left out, because the kit's internal energy is a difference that may be negative. A pattern that switches two outputs (fa_1) is compared as the library splits its energy: its loaded run less half its open run. The kit also writes an internal_power group without `when` on most input pins, which a power tool adds on every transition of the pin, switching ones too. The charge finding follows its definition and leaves that group out, and the report and the CSV give its charge at each entry beside the finding (nand3_1 A 0.58 fC, a22oi_2 A1 1.8 fC, mux2i_1 S about 8 fC a cycle).

The report goes to the terminal and to build/reports/findings.txt: the files read, the entries compared, flagged and left out of each kind, and each arc with a flagged entry, its worst error and a histogram of its error over its entries. build/reports/findings.csv has one row an entry, and build/reports/findings/ one PNG histogram an arc, with the limit drawn. A kit file that is missing or can't be read, a kit arc or internal_power that a pattern lacks, and a failed run are errors that name them (exit 1). CI runs the findings of nand3_1 and clkinv_8 after `make check`.

`make findings` on this release's build gave, for the six cells (flagged entries of compared entries, flagged arcs of arcs, and the worst error):

| Cell | Charge (fC a cycle) | Slope (per volt outside the range) | Side states (% of the slowest) |
|---|---|---|---|
| nand3_1 | 19 of 147, 3 of 3 arcs, 3.08 | 19 of 180, 6 of 6, 0.197 | one state a pin |
| clkinv_8 | 34 of 49, 1 of 1, 20.5 | 6 of 59, 2 of 2, 0.051 | one state |
| a22oi_2 | 249 of 588, 10 of 12, 4.64 | 58 of 717, 19 of 24, 0.170 | 236 of 392, 7 of 8, 47.3% |
| mux2i_1 | 98 of 294, 2 of 6, 10.7 | 32 of 300, 11 of 12, 0.193 | 117 of 196, 4 of 4, 79.1% |
| xnor2_1 | 98 of 196, 2 of 4, 8.26 | 24 of 240, 8 of 8, 0.128 | one state a group |
| fa_1 | 756 of 882, 18 of 18, 13.9 | 47 of 1080, 16 of 36, 0.152 | 293 of 882, 9 of 12, 47.3% |

In all 1736 slope entries were left out, each outside another library's index, and no entry of any kind for a delay that is zero or negative. The charge contradictions at small loads are the kit's internal energy: fa_1's SUM groups hold about 2.4 fC a cycle at 0.5 fF where ngspice draws about 15.8 fC, and mux2i_1's select arcs are 10.4 fC short, most of which its S pin group (about 8 fC) would cover. At large loads a few fC of a load's C vdd (clkinv_8: 20.5 fC of 2497 fC at 1.38 pF) exceed the bound, which is absolute. Where the tt slopes at -40 C miss, 180 of the 186 entries are less steep than both process extremes (by up to 0.2 per volt), all at input slews of 79 to 630 ps and mostly into small loads. The side states confirm what the ring benches showed: the kit's one table of a22oi_2 B1 and B2 and of mux2i_1 A0 and A1 is 35 to 79% slower than the fastest state at some entries, so sign-off with the kit times those states as the slowest.

## Wired path

The ccs_path bench (`ucell-droop ccs-path`) times a chain of clkinv_8, nand3_1 (B and C high) and clkinv_8 from an input port with a 50 ps slew. Each stage drives a met1 wire of the kit's default width (0.14 um, 0.893 ohm and 84.7 aF per um from the technology LEF): 1 mm after each of the first two stages, 100 um and a 10 fF load after the third, and 10 um from the port. The 893 ohm of a 1 mm wire is about clkinv_8's own drive resistance, so its effective capacitance is well below the wire's. Each wire is a ladder of 10 segments, written as SPEF for OpenSTA and as the same resistors and capacitors for ngspice, which runs the extracted cells. signoff gives the bench the netlist of clkinv_8 alone, so nand3_1 comes from build/extracted, which `signoff extract` wrote.

OpenSTA times the chain with its default calculator (dmp_ceff_elmore) and with `set_delay_calculator ccs_ceff`. The CCS calculator returns its NLDM result without a warning where a net has no resistive pi model or lies off the vectors' axes, so the bench fails unless OpenSTA's CCS debug trace names every cell and every stage's delay differs between the two calculators. It also fails on any OpenSTA warning or an unannotated driver. It prints each pin's arrival in ngspice and under both calculators, ccs_path_error_pct (the worse of the two input edges, held to 10%) and nldm_path_error_pct (a stretch row that gates nothing).

## Chain paths

The chain_paths bench (`ucell-droop chain-paths`) times chains in which a small gate falls into clkinv_8, the case where a receiver's charge is furthest from linear. Each chain is five pairs of its gate and clkinv_8 (nand3_1 with B and C high, and nand2_1 with B high), and the last clkinv_8 drives a nand2_1 (A, with B high) whose output carries 10 fF at the output port. An input port with a 50 ps slew drives the first gate. Each chain runs bare, with no wire, and wired, with 20 ohm and 2 fF on every net as a ladder of 10 segments, written as SPEF for OpenSTA and as the same resistors and capacitors for ngspice. A bare chain's output load is set on its port. signoff gives the bench clkinv_8's netlist, and the other cells come from build/extracted. ngspice runs the extracted cells on ideal supplies with a 1 ps step (a 0.2 ps step moved the nand3_1 chain's arrivals by at most 0.6 ps in 1400 ps, at four times the run time), and OpenSTA times both launch edges with dmp_ceff_elmore and with ccs_ceff. On a bare chain ccs_ceff returns its NLDM result, as it does on any lumped net; on a wired one the bench fails, as the wired path does, unless the CCS trace names every cell and every stage's delay differs between the calculators.

Each figure is the worse launch edge's error at the nand2_1's input, the chain's end, against ngspice, and each is held to 10% (chain_nand3_1_bare_nldm_error and so on in signoff/ucell.toml). From the port's rising edge every gate falls into a clkinv_8, and from its falling edge every clkinv_8 falls into a gate:

| Chain | port rising | port falling |
|---|---|---|
| nand3_1, bare, either calculator | +5.99% | +0.14% |
| nand3_1, wired, NLDM and CCS | +5.07%, +7.68% | +0.11%, +1.92% |
| nand2_1, bare, either calculator | +5.18% | +0.18% |
| nand2_1, wired, NLDM and CCS | +4.42%, +5.93% | +0.17%, +1.88% |

The figures come from the chain_paths bench on the `make models` build of Figures. The same bare chains of the other small gates, run on that build by a script outside the project with this bench's functions and not in CI, gave from the port's rising and falling edge: mux2i_1 (A0, with A1 and S low) +5.84% and -1.18%, xnor2_1 (A, with B low) +5.60% and -0.45%, a22oi_2 (A1, with A2 high and B1 and B2 low) +5.30% and +5.65%. Every gate falling into clkinv_8 is timed long, because clkinv_8 A's fall capacitance (19.74 fF) lies above its 17.63 fF match behind a weak driver (Pin capacitance).

## Tree paths

The tree_paths bench (`ucell-droop tree-paths`) times clkinv_8 driving several clkinv_8, the case where a strong driver meets receivers whose Miller charge comes late in its edge. Each tree is a row of clkinv_8 stages from an input port with a 50 ps slew. Every stage drives the next stage and side receivers, all clkinv_8, so that its fan-out is four, six or eight clkinv_8 inputs, and the last stage drives one more clkinv_8, the end, whose output carries 10 fF at the output port. The side receivers' outputs are open or carry 20 fF each, about one clkinv_8 input.

| Tree | stages | fan-out | side receivers' outputs |
|---|---|---|---|
| 6x4_open | 6 | 4 | open |
| 6x6_open | 6 | 6 | open |
| 6x4_loaded | 6 | 4 | 20 fF |
| 6x6_loaded | 6 | 6 | 20 fF |
| 5x8_loaded | 5 | 8 | 20 fF |

ngspice runs the tree's extracted cells on ideal supplies with a 2 ps step (a 1 ps step moved no figure by more than 0.011 points, at twice the run time), and OpenSTA times both launch edges with dmp_ceff_elmore and with ccs_ceff. The trees have no wire, so ccs_ceff returns its NLDM result. OpenSTA's delay into a pin does not depend on what the receiver drives, so the side receivers' loads are in the deck alone. Each figure is the worse launch edge's error at the end clkinv_8's input against ngspice, held to 10% (tree_6x6_open_nldm_error and so on in signoff/ucell.toml). On the `make models` build of Figures, at the 2 ps step, every tree is timed short, by 7.88% (6x6_open), 6.34% (6x4_open), 5.86% (5x8_loaded), 5.85% (6x6_loaded) and 4.30% (6x4_loaded), each from the port's rising edge but 5x8_loaded, whose worse edge is the falling one. The side receivers' Miller charge stretches each stage's edge, and the written capacitance of clkinv_8 A lies below its 23.17 fF match behind eight clkinv_8.

## Mapped design

designs/small_alu.v is a small combinational design that Yosys maps onto the library the build writes: a 4-bit adder with carry in and out, an equality and a less-than comparator, and a select between the sum and a rotated left by one and XORed with b. It has 10 input bits, so a bench can try every input combination. `mapping.map_design` runs yosys/map.tcl, which synthesises the design flat, maps it with `abc -liberty` and writes the netlist without attributes or expressions, so that any logic that abc leaves unmapped appears as a cell that the library lacks. The run fails on any error in the log and on any warning that Yosys or abc prints about the library, and `mapping.check_netlist` fails on a cell or pin that the library does not define and on any line it can't read. Each run takes a short temporary folder of its own, because Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.

abc maps only onto a library that holds a buffer and a gate of two inputs. On the five cells of the release before, the kit's own tables of them included, it crashed (SIGSEGV) or stopped with "Current library is not available", and with the kit's clkbuf_1 and any of nand2_1, nor2_1 or or2_2 added it mapped. nand2_1 and clkbuf_1 were therefore characterised like the other cells. On the corner library the design maps onto 63 cells of six kinds (nand2_1 32, clkinv_8 14, xnor2_1 9, nand3_1 4, mux2i_1 3 and a22oi_2 1), and abc uses no buffer in it. The sample library of nand3_1 and clkinv_8 can't be mapped, and its mapping stands on the pending list (tests/test_mapping.py holds abc's message).

clkbuf_1's falling arc A-X/fall was left out in the release before, because the model's peak, then read over a window that grew with the span, missed 10% at one unseen point (11.4% at 7.49 ps, 1.97 fF and 1.735 V), the two-stage cell's spike that fa_1 shows too. On the 1 ps peak its unseen bench gives 5.8% at worst, so both arcs are in the library. nand2_1 met every limit (see Figures).

## Mapped path

The mapped_path bench (`ucell-droop mapped-path`) maps designs/small_alu.v onto the corner library (see Mapped design) and times three of its paths in OpenSTA against ngspice of the whole mapped netlist. Every net is a met1 wire of the kit's default width, 50 um from its driver to each of its receivers, and each branch is a ladder of 10 segments, written as SPEF for OpenSTA and as the same resistors and capacitors for ngspice. Every input has a 50 ps slew and every output carries 10 fF. ngspice runs the extracted cells on ideal supplies with the corner's models. signoff gives the bench the netlist of clkinv_8 alone, so the other cells come from build/extracted, and the bench extracts any that is missing.

OpenSTA first lists every path with its default calculator (at most 20,000 paths and 2,000 to an endpoint, which hold small_alu's 1682, and the bench says whether a count cut the list). The bench takes the worst path, then the path through the most distinct cell kinds, preferring among those the one with the most kinds that the worst path lacks and then the slowest, and then each path that it names for the design (mapped_path.NAMED), the slowest from a given start and edge to a given end. small_alu's named path, `equal`, is the slowest from a[3] rising to equal, through xnor2_1, nand2_1, clkinv_8, nand3_1 and clkinv_8, where a nand2_1 and a nand3_1 each fall into a clkinv_8. In ngspice only the path's start switches. Every other input sits at a level under which each net of the path switches in the path's own sense, found by evaluating the netlist with the functions of cells.toml for every state of the other inputs. A path that no state sensitises is false and is passed over with a line that names it, because the slowest paths through the ripple carry can be false (with the release before's library four lay above the worst sensitised path). Where several states sensitise a path, the first of each distinct state of the path cells' side inputs is run, at most 4, and the slowest counts, because OpenSTA times each arc with its slowest side state. A delay runs from the start's 50% crossing to the 50% crossing after which the output stays. The transient steps at most 1 ps, because a 0.2 ps step moved the worst delay by 0.04 ps at five times the run time.

OpenSTA then times each path with dmp_ceff_elmore and with ccs_ceff. The bench fails on any OpenSTA warning, an unannotated driver or a failed ngspice run, and, as the wired path does, on a cell of the path that the CCS trace does not name or a stage with the same delay under both calculators.

The worst path and the path through the most kinds are timed without case analysis, so OpenSTA takes each arc's slowest side state, as sign-off does, and the slowest state in ngspice stands against it. A named path is timed with every other input held by `set_case_analysis` at its slowest state in ngspice, because its own state need not be an arc's slowest: `equal`'s xnor2_1 raises Y from A with B high in 334 ps, where A falling with B low, which no state of the path gives, takes 606 ps into the same load, and without case analysis the path came out 41.6% long with the release before's library. Case analysis disables the arcs whose `when` the held inputs fail, and OpenSTA 3.1.0 leaves them out of its arrivals but still merges their slews into the output's (xnor2_1's Y rises in 0.76 ns where its own arc gives 0.37 ns), so tcl/mapped.tcl also disables those arcs of the path's cells with `set_disable_timing`, wherever another arc between the same pins stays. tests/test_mapped_path.py holds a held path timed so equal to the same path on a library copy from which the ruled-out groups are deleted, and case analysis alone gives the held cell's output a slew over 1.2 times as long. With the release before's library, `equal` came out +15.06% (NLDM) and +17.82% (CCS) under case analysis alone, and +5.6% and +8.4% with the arcs disabled too, so about 9.5 points of the first figures were OpenSTA's merged slew and not the library's. On this release's library case analysis alone gives +12.35% and +15.17% (OpenSTA on the bench's own files from the CI run of Figures, with a copy of tcl/mapped.tcl that leaves the disabling out, run outside the project), against +2.98% and +5.84% with it, so a path timed that way in OpenSTA 3.1.0 keeps the merged slew's pessimism, which no library can take out.

The bench prints each pin's arrival in ngspice and with both calculators, and these figures:

| Figure | Meaning |
|---|---|
| mapped_path_ccs_error_pct, mapped_path_nldm_error_pct | the worst path's error against ngspice, in % |
| mapped_path_kinds_ccs_error_pct, mapped_path_kinds_nldm_error_pct | the same for the path through the most kinds |
| mapped_path_equal_ccs_error_pct, mapped_path_equal_nldm_error_pct | the same for the named path `equal` |
| mapped_path_spice_ps, mapped_path_ccs_ps, mapped_path_nldm_ps, and the mapped_path_kinds_ and mapped_path_equal_ ones | each path's delay |
| mapped_path_kind_count, mapped_path_kinds_kind_count, mapped_path_equal_kind_count | the distinct cell kinds on each path |

`ucell-droop mapped-path` on this release's corner library gave, in the CI run of Figures:

| Path | Cells | ngspice | CCS | NLDM |
|---|---|---|---|---|
| worst, b[1] fall to y[3] rise, 8 stages | xnor2_1, clkinv_8, nand2_1, nand3_1, a22oi_2 | 1948.7 ps | 1986.5 ps (1.94%) | 1944.3 ps (0.23%) |
| most kinds, b[1] fall to y[2] rise, 7 stages | xnor2_1, clkinv_8, nand2_1, nand3_1, mux2i_1 | 1759.5 ps | 1780.4 ps (1.19%) | 1745.1 ps (0.82%) |
| equal, a[3] rise to equal rise, 5 stages, held | xnor2_1, nand2_1, clkinv_8, nand3_1 | 1027.6 ps | 1087.6 ps (5.84%) | 1058.2 ps (2.98%) |

## Simulation speed

`make bench` first times clkinv_8's feedback loop against its ngspice ring (see Loop speed), and then runs clkinv_8's sweep twice from empty stores in one invocation: once through `ucell-droop simulate`, and once as the same rendered decks run by plain ngspice in as many processes. It prints the transients per second and the largest process's peak memory of each, and the ratio of the two rates. `ucell-droop simulate` also runs the leakage, supply-step and chain decks and reads back every result, and all of that is counted against it.

`make bench` at commit ddd6504, run on 2026-12-19 under `taskset -c 2,3` with `-j 2`, gave:

| Run of clkinv_8's sweep | Transients | Seconds | Transients per second | Largest process |
|---|---|---|---|---|
| `ucell-droop simulate` | 1040 | 99.2 | 10.49 | 47.7 MiB |
| plain ngspice, same decks | 1040 | 94.5 | 11.00 | 33.6 MiB |

ucell-droop ran at 0.953 of plain ngspice's rate. The largest process of the first run must be the Python process, since no ngspice process of the second run came near it. That commit ran the whole grid at every supply and had no chain decks.

## Left-out cells and arcs

An arc whose model misses a limit is declared in cells.toml, with its measured error and reason, and also stands on signoff/pending under a `left-out:` key:

```
[[exclude]]
cell = "mux2i_1"
arc = "S-Y/fall"
error = "unseen slew 7.1% against 5%"
reason = "..."
```

The arc name is PIN-OUTPUT/EDGE with the output's edge, PIN/quiet for a pin's quiet transitions, and `arc = "*"` leaves a whole cell out of the library, though it is still characterised, modelled and benched when you name it. The build never leaves anything out by itself. A failed point on an included arc fails the build (exit 1), and a failed point on a declared exclusion is recorded and the build goes on.

## a22oi_2

a22oi_2 is characterised at the five supplies like the other cells (7800 transients: 12 patterns, 20 quiet transitions, 15 slews by 11 loads), modelled, benched and written to the library, with a timing group with `when` and `sdf_cond` for each side state and a group without `when` that carries the slowest state at each entry. Its first build missed two limits, and the release that brought it left it out: the peak current at an unseen point (12.6% of the edge's larger peak against 10%) and the playback's peak droop (3.1 times the limit at stage 11 of the far ring, 27.9 mV where ngspice gave 21.3 mV). Two changes of the model bring it in, and both serve every cell: the peak along slew, then read over a window that grew with the span (Model, Peak rule, which replaces it) and the neighbours' correction of a ring stage's currents (Ring stage timing). Its figures stand beside the others' under Figures.

signoff's `arcs` check fails two of a22oi_2's energy items: B1 with A1, A2 and B2 high, and B2 with A1, A2 and B1 high, where Y stays low. signoff puts their rise plus fall energy at 5.36 and 5.37 fJ. ngspice with VPWR, VPB, VGND and VNB as separate sources (tests/cases/hand/quiet_cycle.sp) gives -2.80 fJ on one edge and +2.80 fJ on the other, the n-well's charge drawn and given back, and 0.00 fJ a cycle, as the store and the library hold it. signoff's figure is about the two edges' magnitudes added. tests/test_hand_checks.py holds the store to that run within 5% on each edge, for B1 and for B2. The two items stand on the pending list with reasons that start with 'tool:', so `signoff run` ends in SIGNOFF OPEN, which is not signed off.

The kit times every side state of a pin with one table. signoff's median error against the kit's tables is 4.7% over the five cells (a22oi_2 4.5%, clkinv_8 5.4%, nand3_1 9.2%, mux2i_1 5.5%, xnor2_1 2.0%). By side state, a22oi_2's groups without `when` (the slowest state) lie 2.7 to 3.9% from the kit's, and its states with `when` from 2.7% (B2 with A1 high and A2 low) to 15.8% (B2 with A1 and A2 low), read from signoff's reference table (build/signoff/ucell/models/reference.tt_025C_1v80.csv) of the run under Figures:

| Related pin (its pair's other pin high) | no `when` | other pair both low | other pair's first pin (A1 or B1) high | other pair's second pin (A2 or B2) high |
|---|---|---|---|---|
| A1 | 3.3% | 6.6% | 4.1% | 7.1% |
| A2 | 3.9% | 6.6% | 4.4% | 7.4% |
| B1 | 2.9% | 14.9% | 2.9% | 6.6% |
| B2 | 2.7% | 15.8% | 2.7% | 7.2% |

## mux2i_1 and xnor2_1

mux2i_1's select pin and both pins of xnor2_1 make Y rise on a rising input in one side state and fall in another. Each such pin has a timing group with `when` and `sdf_cond` for each side state, each with its own unate timing_sense, and a group without `when` whose timing_sense is non_unate and whose cell_rise and cell_fall carry, at each entry, the slowest of the states that give that output edge (tests/test_liberty.py, on a synthetic pin whose two states cross over between entries). mux2i_1's six quiet transitions (A0 with S high, A1 with S low, S with A0 equal to A1) are input-pin internal_power with their `when`. mux2i_1's ring stage is A0 with S and A1 low, and xnor2_1's is A with B low.

mux2i_1's select arcs (S-Y/rise and S-Y/fall) and A0-Y/rise, its ring arc, were left out in the release before, because the model's peak missed 10% at unseen points (26.5% on S-Y/rise at 7.68 ps, 44.1 fF and 1.551 V): a fast S edge drives a spike into the cell's internal nodes whatever the load, and the window of a 256th of a span that grows with the load read it as its charge over the window. On the 1 ps peak and the chosen rule they are in the library; the unseen bench's worst peak draw on mux2i_1's arcs is 8.5% (S-Y/rise at 46.4 ps, 3.07 fF and 1.725 V), and the ring bench times mux2i_1's ring in OpenSTA again.

Two arcs are still left out because the model misses at points that cells.toml lists for the unseen benches (see Verification). Each was run again on this release's build (a script outside the project that runs the listed points as the bench does):

| Arc | Listed point (input edge, slew, load, supply) | Figure | Model | ngspice | Error |
|---|---|---|---|---|---|
| mux2i_1 S/quiet | S:!A0&!A1, rise, 51.18 ps, 1.754 V | VPWR peak draw | 73.2 uA | 91.7 uA | 10.02% of 184.7 uA |
| mux2i_1 S/quiet | S:A0&A1, rise, 42.98 ps, 1.776 V (the partner of the listed 1.877 V) | VPWR peak draw | 94.5 uA | 114.7 uA | 9.94% of 202.6 uA |
| xnor2_1 B-Y/rise | B:!A, fall, 1160.24 ps, 15.58 fF, 1.615 V | model slew | 595.15 ps | 565.50 ps | 1.049 of the limit |

The select pin's quiet rise draws its spike from VPWR inside the input ramp, and the spike's 1 ps peak falls along slew faster than peak times ramp follows between the grid slews 33.5 and 60.0 ps. The listed A0-Y/rise point now gives 7.99% (VPWR 33.8 uA against ngspice's 31.3 uA). The xnor2_1 table at 1.80 V lies within 0.09 of the limit at its point, so its miss is the supply correction's, and its peak draw there is 7.9%.

The kit times each pin with one table. signoff's median error against the kit over the five cells is 4.7% (mux2i_1 5.5%, xnor2_1 2.0%), and with mux2i_1's select arcs written it was 4.8% (mux2i_1 5.6%; `signoff run --only reference` on a library built without the exclusion). By side state, the median error of delays and slews against the kit's one table of each pin (from signoff's reference table of that run):

| Pin | group without `when` (delay, slew) | its side states (delay, slew) |
|---|---|---|
| mux2i_1 A0 | 7.0%, 4.5% | A1 low 4.3%, 5.9%; A1 high 9.8%, 8.1% |
| mux2i_1 A1 | 4.2%, 3.9% | A0 low 4.6%, 7.0%; A0 high 6.6%, 4.8% |
| mux2i_1 S (non-unate, left out) | 6.6%, 7.4% | A0 low and A1 high 5.6%, 6.5%; A0 high and A1 low 5.0%, 4.7% |
| xnor2_1 A (non-unate) | 0.9%, 5.1% | B low 1.0%, 2.5%; B high 1.5%, 2.4% |
| xnor2_1 B (non-unate) | 2.6%, 3.0% | A low 2.1%, 2.1%; A high 3.2%, 1.3% |

The widest single table is the fall_transition of xnor2_1 A's group without `when`, 26.7% from the kit's while each state's lies within 3.0%: the group carries, at each entry, the slew of the state whose delay is the larger, and the kit's one table holds a slew of its own.

## fa_1

fa_1 is characterised at the five supplies (4440 transients: 12 patterns, 18 timed outputs, 6 open runs along slew, 10 slews by 7 loads), modelled and benched, and it is left out of the library, because its model's peak draw misses 10% of the edge's largest draw. In the release before, the peak's window grew with the span and missed by 30.6% (A:B&CIN, SUM, input rise at 6.36 ps, 94.9 fF and 1.529 V). On the 1 ps peak that point and the load axis are no longer the trouble, and the unseen bench's worst is 12.1% (A:B&!CIN, COUT, input fall at 980.7 ps, 6.54 fF, 1.569 V: VGND 100.0 uA against ngspice's 89.2 uA). The probe shows the cause at 1.80 V already: 37 of its edges miss 10%, nearly all at the middles of slew intervals, the worst 14.9% (A:!B&CIN, SUM, input rise at 155.3 ps, 1.28 fF: VGND 94.9 uA against ngspice's 82.6 uA). Along slew the draw falls from 782 uA at 5 ps to 105 uA at 86.6 ps as an internal stage's spike shrinks with the input's edge, then dips to 83 uA at 155.3 ps and rises to 92 uA at 224.1 ps where the output's own lobe takes over, and 10 slews can't follow the dip. Slew points at those middles would follow it (the grid rule extended to the peak), but fa_1's 4440 transients already don't fit the 2-core CI budget beside the other cells (see CI budget), so the cell stays out with its measured error on the pending list (left-out:fa_1). Everything else met its limit in the release before (`ucell-droop unseen`, `playback` and `rings fa_1`, run outside signoff on a library written with the cell in it); the unseen figures below are this release's, the others the release before's:

| Figure | fa_1 | Limit |
|---|---|---|
| written tables at unseen points (delay and slew over the limit) | 0.31 | 1 |
| model delay and slew at unseen points | 0.80 | 1 |
| model charge at unseen points | 0.08 fC | 2 fC |
| model peak draw and return at unseen points | 12.1%, 0.8% | 10% |
| supply slope at unseen points | 8.8% | 25% |
| playback peak droop, mean droop (over the limit) | 0.07, 0.01 | 1 |
| ring period on the far rail, model against ngspice | 0.22% | 10% |
| OpenSTA with the written library on ideal supplies | 1.46% | 10% |
| kit's library against ngspice on ideal supplies | 10892.5 against 11526.9 ps | printed |
| signoff's median error against the kit's tables, fa_1 alone and all six cells (`signoff run --only reference` with fa_1 written) | 8.0%, 5.4% | 10% |

Second review case 2: a pattern with both outputs loaded draws the two loaded runs' currents less the open run's, which both hold (`Model.predict_loads`). At A:B&!CIN, the grid slew nearest 50 ps (33.5 ps), SUM at 8.39 fF and COUT at 54.96 fF, the rule gives VPWR and VGND charges within 0.11 fC of a direct run with both outputs loaded (37 to 109 fC; tests/test_hand_checks.py, tests/cases/hand/fa_both_loaded.sp), where adding the two loaded runs alone would count the open run's 9 to 22 fC twice. The ring stage, A with B high and CIN low, leaves COUT open and takes the SUM run. Second review case 5: each output's internal_power group holds its loaded run's energy less half the open run's, so the two groups add up to the pattern's energy once; at the same point they give 18.10 and 39.87 fJ against the direct run's 18.11 and 39.73 fJ.

fa_1's ring stage is several times slower than the others' (11.5 ns a period on 11 stages, against 0.85 to 3.0 ns), so its chain of ring stages is timed from the stage's own delay (chain.window: each edge gets 1.5 times the delay at the grid slew nearest 50 ps and the load nearest 10 fF, ten times over; fa_1's chain runs 19 ns, and mux2i_1's and xnor2_1's 8.2 and 9.2 ns, where the others keep 5 ns). One 11-stage fa_1 ring ran 96 s on one core on the far rail (`ucell-droop ring-spice fa_1`), and the ring bench's two rings took about 3 minutes, so every cell's bench stays at 11 stages (third review R8).

## Pending list

signoff/pending holds every part of the plan that is not built yet, each with a plain reason. .ci/run prints it and fails if a row names an accuracy item (the kit median, unseen points or timed paths), because those must pass and can never wait on the list.

## Figures

This release's figures come from `.ci/run` on a fresh clone of commit 0c6f342, run on 2026-12-21 with an empty HOME under `taskset -c 2,3`, so that it had 2 cores, while a second CI run of the commit before held two other cores for most of its time. It ended in SIGNOFF OPEN, whose only open items are the two a22oi_2 energy items that signoff judges wrongly (see a22oi_2): 119 of 119 spec rows and both faults passed, and signoff's median error against the kit's tables was 5.2% over the seven cells of the library (19,532 entries). The kit median of each cell, worked out from signoff's reference table of that run, is given beside its figures. fa_1 is not in CI's sample (see CI budget).

| Figure | nand3_1 | clkinv_8 | a22oi_2 | mux2i_1 | xnor2_1 | nand2_1 | clkbuf_1 |
|---|---|---|---|---|---|---|---|
| transients over the five supplies, and seconds of simulation on 2 cores (the pin load runs and the reference drivers' included) | 1950, 94 s | 676, 87 s | 7800, 762 s | 2856, 294 s | 1344, 170 s | 1288, 66 s | 207, 15 s |
| median error of delays and slews against the kit's tables | 9.2% | 5.4% | 4.5% | 5.6% | 1.7% | 8.9% | 10.3% |
| written tables at unseen points: worst delay or slew error over its limit | 0.41 | 0.26 | 0.28 | 0.45 | 0.39 | 0.27 | 0.34 |
| stored charge at unseen points: worst error | 0.02 fC | 0.11 fC | 0.07 fC | 0.03 fC | 0.03 fC | 0.02 fC | 0.03 fC |
| model at unseen points: worst delay or slew error over its limit | 0.55 | 0.73 | 0.50 | 0.64 | 0.41 | 0.62 | 0.37 |
| model at unseen points: worst charge error | 0.09 fC | 0.83 fC | 0.22 fC | 0.18 fC | 0.11 fC | 0.11 fC | 0.07 fC |
| model at unseen points: worst peak draw error, of the edge's largest draw | 6.9% | 5.8% | 6.2% | 8.5% | 6.4% | 5.4% | 5.8% |
| model at unseen points: worst peak return error, of the edge's largest return | 2.2% | 0.8% | 2.2% | 2.7% | 1.4% | 1.4% | 0.6% |
| the same of each peak of 1 uA or more, of its own magnitude (stretch row, which only clkbuf_1 meets) | 31.2% | 52.0% | 58.8% | 44.7% | 18.6% | 24.4% | 5.8% |
| model at unseen points: worst error of the delay's supply slope | 13.2% | 7.0% | 8.9% | 14.2% | 6.0% | 8.4% | 6.2% |
| playback: worst tap's peak and mean droop error over its limit | 0.04, 0.04 | 0.19, 0.15 | 0.06, 0.05 | 0.11, 0.00 | 0.20, 0.01 | 0.03, 0.06 | no ring |
| ngspice ring period, ideal supplies and far rail | 1580.5, 1593.9 ps | 847.8, 928.0 ps | 2060.2, 2094.3 ps | 1889.0, 1903.6 ps | 3034.5, 3056.3 ps | 1120.5, 1131.2 ps | no ring |
| model ring period, ideal supplies and with its own drop | 1580.2, 1593.0 ps | 847.7, 926.4 ps | 2074.2, 2107.7 ps | 1893.7, 1907.5 ps | 3068.3, 3090.2 ps | 1120.3, 1130.6 ps | no ring |
| OpenSTA ring period, written library and kit library | 1505.1, 1264.7 ps | 817.7, 929.4 ps | 2249.0, 2701.9 ps | 1963.2, 2024.5 ps | 3150.2, 3091.6 ps | 1072.7, 899.2 ps | no ring |
| ring period error on the far rail, and OpenSTA's against ngspice on ideal supplies | 0.06%, 4.8% | 0.17%, 3.6% | 0.64%, 9.2% | 0.20%, 3.9% | 1.11%, 3.8% | 0.05%, 4.3% | no ring |
| droop shift error | not judged | 1.9% | not judged | not judged | not judged | not judged | no ring |
| droop share of the gap to sign-off with the written library | 14.4% | 71.3% | -21.7% | gap under 5% | gap under 5% | 17.6% | no ring |
| feedback loop against the ngspice ring on the far rail | 1.3 s, 5.7 s | 2.0 s, 39.8 s | 3.5 s, 32.9 s | 2.1 s, 26.4 s | 2.6 s, 38.0 s | 1.2 s, 3.4 s | no ring |

The unseen figures leave out the arcs that cells.toml leaves out (mux2i_1's S/quiet and xnor2_1's B-Y/rise), and the benches print those arcs' own figures on lines that gate nothing. The chains came out within 7.7% with either calculator (Chain paths), the trees within 7.9% (Tree paths), the wired path 2.7% from ngspice with OpenSTA's CCS calculator and 2.1% with its NLDM one, and the mapped paths as under Mapped path. The OpenSTA ring periods moved from the release before's (5.7%, 6.9%, 7.0%, 2.2%, 3.8% and 5.6% in the order of the table), because each pin's capacitance is now balanced over three situations (see Pin capacitance), and the a22oi_2 ring's 9.2% is the figure nearest its 10% row. The unseen figures are the release before's to the digits given, the playback figures move by one in their last digit at most (clkinv_8's mean droop 0.15 of its limit against 0.16), and the model and ngspice ring periods by 0.1 ps at most. The a22oi_2 ring's gap to sign-off with the written library exceeds 5% of the period, and its droop share is negative because OpenSTA times the ring longer than ngspice does on the rail. clkbuf_1's tables lie furthest from the kit's (a median of 10.3% with both arcs written), which no gate judges by cell.

| Stage | Seconds |
|---|---|
| `make venv` | 41 |
| `make models` (seven cells) | 1676 |
| `make check` (pytest 572 s, 740 tests, then signoff with both fault runs: arcs 348 s, spec benches 914 s, faults 66 s) | 1556 |
| `make findings` for nand3_1 and clkinv_8 | 51 |
| the whole CI run, package installs included | 3328 |

The ring benches printed where each ring's gap to sign-off comes from (`make rings` writes the same to build/reports/rings.txt):

```
nand3_1: ngspice 1580.5 ps on ideal supplies and 1593.9 ps on the far rail; sign-off with the kit's library 1264.7 ps, with ucell-droop's 1505.1 ps
  gap to sign-off with the kit's library: +329.2 ps, of which the library's own error +315.8 ps and the cells' own drop +13.4 ps in ngspice (+12.8 ps in the model)
clkinv_8: ngspice 847.8 ps on ideal supplies and 928.0 ps on the far rail; sign-off with the kit's library 929.4 ps, with ucell-droop's 817.7 ps
  gap to sign-off with the kit's library: -1.5 ps, of which the library's own error -81.6 ps and the cells' own drop +80.2 ps in ngspice (+78.7 ps in the model)
a22oi_2: ngspice 2060.2 ps on ideal supplies and 2094.3 ps on the far rail; sign-off with the kit's library 2701.9 ps, with ucell-droop's 2249.0 ps
  gap to sign-off with the kit's library: -607.7 ps, of which the library's own error -641.7 ps and the cells' own drop +34.0 ps in ngspice (+33.5 ps in the model)
mux2i_1: ngspice 1889.0 ps on ideal supplies and 1903.6 ps on the far rail; sign-off with the kit's library 2024.5 ps, with ucell-droop's 1963.2 ps
  gap to sign-off with the kit's library: -120.9 ps, of which the library's own error -135.5 ps and the cells' own drop +14.7 ps in ngspice (+13.7 ps in the model)
xnor2_1: ngspice 3034.5 ps on ideal supplies and 3056.3 ps on the far rail; sign-off with the kit's library 3091.6 ps, with ucell-droop's 3150.2 ps
  gap to sign-off with the kit's library: -35.3 ps, of which the library's own error -57.1 ps and the cells' own drop +21.8 ps in ngspice (+21.9 ps in the model)
nand2_1: ngspice 1120.5 ps on ideal supplies and 1131.2 ps on the far rail; sign-off with the kit's library 899.2 ps, with ucell-droop's 1072.7 ps
  gap to sign-off with the kit's library: +231.9 ps, of which the library's own error +221.3 ps and the cells' own drop +10.7 ps in ngspice (+10.3 ps in the model)
```

On the far rail the clkinv_8 ring's own drop lengthens its period by 9.5% in ngspice, and the kit's library happens to be slow by about as much, so sign-off with it lands within 1.5 ps of ngspice on the rail. In the other five rings the drop moves the period by 0.7 to 1.7%, and the gap to sign-off with the kit's library comes almost all from the library: it times the nand3_1 and nand2_1 rings 20% fast and the a22oi_2 ring 31% slow, mux2i_1's 7.2% and xnor2_1's 1.9% slow. fa_1's ring, benched outside signoff, is timed 5.5% fast by the kit's library (10892.5 against 11526.9 ps), and its own drop adds 0.6%.

## CI budget

This release's CI run took 3328 s on 2 cores (under Figures), and the run of the commit before, on two other cores at the same time, 3270 s. Against the release before's 2867 s, signoff's spec benches took 914 s (598 s before), the tree_paths bench among them, and pytest 572 s (422 s). The pin load runs are three a timed pattern now, at a 1 ps step, and `make models` takes about as long as before (1676 s against 1666 s). The machine's speed moves these totals by several minutes: a run of 17f2e46 on cores 0 and 1 alone took 3605 s, with `make models` at 1916 s. The tree bench then moved to a 2 ps step and the pin capacitance hand check to one run for both edges, and the run of b82a1ae on cores 0 and 1 alone took 3356 s (`make models` 1833 s, `make check` 1405 s with pytest 623 s and spec benches 725 s). fa_1 is still left out of the library whole (see fa_1), so CI's sample is every cell that the library holds, and fa_1 is characterised by `make models` on your machine. On this machine fa_1's sweep took 1148 s of simulation on 2 cores (a 2-core run of commit 47c1fe6), and its benches about 7 minutes in the release before, which with the other cells' 2-core run comes to about 80 minutes, so it can't join CI until its simulation is cheaper. Its two-output rule is still held in CI against a direct run with both outputs loaded (tests/test_hand_checks.py makes the three stored kinds of run at one grid point itself), and the model's path for two loaded outputs on synthetic runs (tests/test_model.py).

About two thirds of the time points of a pattern transient sit at the maximum step, a twentieth of the expected output slew, mostly in the settling gaps. A study outside the project ran 24 transients of each cell with that step doubled and quadrupled: ngspice's own transient time fell to 0.73 and 0.59 of the present deck's, delays and slews moved by at most 0.45%, and charges and 1 ps peaks moved by up to 0.85 fC (0.03% of 3071 fC) and 3.7% of the edge's largest draw, where halving the step moves them by up to 0.48 fC and 2.6%. The deck keeps its step.

## Loop speed

`make bench` times clkinv_8's feedback loop against ngspice of the same ring, each ring in a process of its own so that its largest resident set is its own (for ngspice, the ngspice process's). It runs the 11- and 101-stage rings on the strapped case side by side, and the loop alone on a 1001-stage ring of the pitched case, whose ngspice time it estimates from the two measured rings. The strapped case drops the middle of a 1001-stage row below the swept supply (stage 196 at 1.4983 V), so the long ring runs on the pitched case, strapped every 25 cells as a power grid feeds a long row. The run of the bench's loop rings at commit 1a1138f, on this release's build under `taskset -c 6,7`, gave:

| Stages | ngspice | ngspice memory | loop | loop memory | loop against ngspice | passes | timing | waveforms | placing | solving | rail steps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 11 | 21.5 s | 163 MiB | 1.6 s | 71 MiB | 0.075 | 4 | 0.1 s | 0.9 s | 0.1 s | 0.3 s | 17997 |
| 101 | 4298.1 s | 1725 MiB | 18.4 s | 109 MiB | 0.0043 | 6 | 0.8 s | 10.7 s | 1.1 s | 5.4 s | 283540 |
| 1001 (pitched) | about 1.03e6 s, estimated | | 454.0 s | 528 MiB | about 0.0004 | 5 | 9.2 s | 103.1 s | 17.8 s | 323.4 s | 2181932 |

The 101-stage loop takes 0.0043 of ngspice's time, inside the target of 0.01. The loop's periods were 851.7 and 8095.7 ps against ngspice's 852.6 and 8109.2 ps. ngspice's time for 1001 stages is an estimate, not a run: the two measured rings grow as the stage count to the power 2.39, which puts it at about 12 days. The loop's memory stays small because its arrays of nodes by steps are held in chunks of 512 steps.

The rail solve, which took 97% of the release before's 101-stage loop (1110 of 1141 s, about 3.9 ms a step), now takes about 19 us a step at 103 nodes and 150 us at 1003. What is left is mostly the model's waveforms, about 2 ms a transition, predicted once a pass for each of the ring's transitions. Each transition is first timed alone (delay and output slew, which is all that the next stage needs), and its waveforms are predicted only for the passes that place them. Placing reads each waveform over the steps that it spans, so it grows with the transitions and not with the steps. Before these changes one prediction took about 9 ms: the PCHIP along slew was built by scipy over the whole column at every call and the charge correction bisected its scale, and both now give the same values by local evaluation and an exact solve.

The far case leaves the swept supply on long rings, which stays an error, as every ring outside the sweep is. The first command of `make bench` runs the far case's loop alone: 79 stages is the longest far ring that stays inside (44.4 s in the loop, lowest point above 1.50 V), 81 stages fails after 4.5 s at stage 81 (1.4994 V), and 101 stages after 5.4 s at stage 88 (1.4941 V), with no ngspice started. The release before ran the 101-stage far ring in ngspice for about 68 minutes before its loop failed at stage 84; the model has changed since, so the stage differs. `ucell-droop rings` now runs the loop before ngspice, and runs ngspice only up to 101 stages, whose measured time is the 4298 s above.

`make bench` then simulates clkinv_8's sweep through ucell-droop and through plain ngspice (see Simulation speed); that part was not run again for this release.
