Design review
=============

ucell-droop runs each input pattern of a cell as one ngspice transient on ideal supplies, keeps the VPWR and VGND current of every edge, and writes the measured tables as Liberty. A model fitted along supply then gives those tables and waveforms at any slew, load and supply inside the grid. Those currents are then placed on a resistive rail, the drooped supply is fed back into the delays, and the predicted ring periods are held against ngspice of the whole ring.

Before it was built, the design was reviewed twice against its requirements. Each fault below was shown with a failing case. The first table gives the fix that the design now carries and the test or run that guards it. Where a fix belongs to a part that is not built yet, the last column names that part, and you will find it on the pending list (signoff/pending) until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A cubic fit in ln slew and ln load misses the delay and slew bound by 20 to 42 times at grid points of nand3_1 and clkinv_8, so every cell would fail its unseen points.
     - serious
     - Tables are interpolated bilinearly on a refined grid, as the Liberty reader does, and fitted only along supply.
     - The unseen_nand3_1 and unseen_clkinv_8 benches test the written tables at 1.80 V and the model in slew, load and supply (model rows of signoff/ucell.toml).
   * - 2
     - Rescaling a waveform to the load charge plus the internal charge puts the load's charge of a falling nand3_1 output on VPWR, which then draws 35.7 fC a cycle instead of 20.3 fC.
     - serious
     - VPWR and VGND charges are measured for each edge, and each supply's waveform is scaled to its own charge.
     - tests/test_hand_checks.py (VPWR charge on a rising output and VGND charge on a falling output at the largest load, against C times vdd), and the charge rows of the unseen benches.
   * - 3
     - The planted fault that scales the supply current by 1000 changes only the measuring code, so a store that caches measurement rewrites an identical library and the fault is never caught.
     - serious
     - Only simulation is cached. The fault's build measures the raw runs in the copy again and rewrites the library.
     - The ``[[fault]]`` entry tests/faults/current_scaled_1000.patch, which the energy item of signoff's ``arcs`` check catches.
   * - 4
     - The supply-slope finding compared a typical slope with a kit range so wide that no arc could fall outside it.
     - serious
     - Secants over the one interval that both process extremes cover (-40 C, 1.60 to 1.76 V) are compared at kit entries inside every library's range, with a slope floor.
     - ``ucell-droop findings`` compares the secants of direct tt runs at -40 C with the kit's ss_n40C and ff_n40C range at the ss_n40C_1v60 entries that lie inside every library's index, and leaves out and counts the others and every entry with a delay that is zero or negative. tests/test_findings.py holds a slope worked out in the test from two delays at one entry, the floor just past and just inside with the slow and fast slopes in both orders, and the ff delay at 1.60 V interpolated off the grid in both axes and in the last interval.
   * - 5
     - The fa_1 ring stage switches SUM and COUT together, and one waveform per switching arc places about 40.9 fC a cycle where the stage draws 26.5 fC.
     - serious
     - Supply current belongs to the input pattern, one waveform is placed for each input transition, and the untimed output is left open.
     - The feedback loop places exactly one waveform of each supply for each input transition, a quiet one or a two-output fa_1 pattern timed on SUM alike (tests/test_droop.py). fa_1 is characterised and benched, and it stays out of the library while its peak misses (left-out:fa_1).
   * - 6
     - With the ss and ff corners locked, every bench ran at corners that had no data and failed as an accuracy row, which can't be pending.
     - serious
     - Only tt is locked. A corner is added to the lock when it is built, and parts not built yet stand on the pending list under project keys.
     - The signoff run in CI, and the pending list check of .ci/run (tests/test_pending_check.py).
   * - 7
     - A cell that the build left out by itself broke its ring bench in OpenSTA, and a ``ucell:`` row for the left-out arc covered nothing, so signoff refused it.
     - serious
     - Exclusions are declared in cells.toml with the measured error and stand on the pending list under project keys. The build exits 1 when a point of an included arc fails.
     - tests/test_exclusions.py
   * - 8
     - The refined grid at every supply, rings at three corners and a fault run that characterises again need about 69 minutes of CI on 2 cores.
     - serious
     - The grid is refined once at 1.80 V and committed in grids.toml, CI runs a fixed sample and the time step follows the output slew.
     - The stage times and the total that .ci/run prints.
   * - 9
     - Most kit index points lie off the project's grid, so a charge finding would mostly measure the fit's own error.
     - serious
     - Each kit entry is compared with a direct run at its own index point.
     - ``ucell-droop findings`` runs every kit entry it compares at that entry's own index point, cached and batched like the characterisation, and never reads the model. tests/test_findings.py holds the kit's charge per cycle at one nand3_1 entry, worked from the kit file's numbers, and the 2 fC bound just past and just inside.
   * - 10
     - OpenSTA cut the clkinv_8 ring at a stage of its own choosing and reported a period 9.1% short.
     - minor
     - The ring script times a ring opened at stage 1's input, from a rising and a falling edge at the cut, so that all 22 stage delays are in the period. It does not use ``set_disable_timing``, because on a closed nand3_1 ring with tied side inputs OpenSTA reported every delay as zero from the internal startpoint.
     - tests/test_droop.py holds the period equal to the sum of the 22 stage delays that OpenSTA reports one by one.
   * - 11
     - droop_share_pct divides by a gap that is smaller than the STA error for every ring but clkinv_8 on the far rail.
     - minor
     - The figure is printed only where the gap exceeds 5% of the period.
     - The ring benches, and tests/test_droop.py just past the threshold.
   * - 12
     - Supply views at 1.60 and 1.70 V were meant to test the loop's supply axis, although signoff re-simulates only grid entries.
     - minor
     - The views and the claim were removed, and unseen points cover the supply axis.
     - The unseen benches draw their points between 1.60 and 1.90 V, off every supply grid line. In ``.ci/run`` on commit ddd6504 the model's worst delay or slew error there was 0.46 (nand3_1) and 0.52 (clkinv_8) of the limit.
   * - 13
     - The point limit of 2 ps allows an error larger than the whole droop shift of a clkinv_8 stage on the far rail.
     - minor
     - The unseen benches also check the supply slope on pairs of points 0.10 V apart.
     - The supply_slope rows of the unseen benches. In ``.ci/run`` on commit ddd6504 the worst slope error was 8.2% (nand3_1) and 8.7% (clkinv_8) of the slope, against 25%.

Second review
-------------

A second review of the plan gave six more cases, listed here with their outcome. A case that is not built yet stands on the pending list under its own key (review2:1 and so on), and the rule that its part must follow is written into that row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 44

   * - Case
     - Failing case
     - Outcome
     - Rule or test
   * - 1
     - CI simulates most patterns at 1.80 V only, so their unseen points off the supply grid have no fit to test, and narrowing the bench would leave the supply fit of 32 patterns untested.
     - fixed
     - CI simulates every pattern and quiet transition of the six cells at all five supplies, on the whole grid at 1.80 V and on the sub-grid at the others: 1950 (nand3_1), 676 (clkinv_8), 7800 (a22oi_2), 2856 (mux2i_1), 1344 (xnor2_1) and 4440 (fa_1, its open runs included) transients. fa_1 is left out of the library, because its peak current misses at unseen points, and is characterised all the same.
   * - 2
     - An fa_1 pattern switches SUM and COUT together, so a single load axis can't give the right supply charge when the two outputs carry different loads.
     - fixed
     - Such a pattern is run once for each timed output with the other open, and once along slew with both open. The model gives a pattern with both outputs loaded as the two loaded waveforms less the open one (``Model.predict_loads``; tests/test_model.py on synthetic waveforms, and a missing open run fails naming the pattern), and the ring, where COUT is open, takes the SUM run. tests/test_hand_checks.py holds the rule against a direct run with both outputs loaded at one grid point: within 0.11 fC of charges from 37 to 109 fC, where leaving out the open run would miss by 9 to 22 fC.
   * - 3
     - Scaling a predicted waveform to a net charge near zero inverts it or multiplies it many times (clkinv_8, VPWR on a falling output).
     - fixed
     - The model corrects the charge by adding a unit-area pulse times the charge difference and never multiplies the waveform to reach it (tests/test_model.py, lobes of +15.5 and -15 fC brought to a net of -0.5 fC). The pulse follows the waveform's magnitude and vanishes at its peak, which keeps the modelled peak. In the characterisation of this release (``make models``), the clkinv_8 VPWR charge on a falling output at 0.5 fF runs from -12.7 fC to -1.9 fC along input slew at 1.80 V, so it comes within the 2 fC limit of zero without crossing it, and the case holds. In ``.ci/run`` on commit ddd6504 the model's worst charge error at unseen points was 0.09 fC (nand3_1) and 0.51 fC (clkinv_8).
   * - 4
     - Input transitions that switch no output (35 of them over nand3_1, a22oi_2 and mux2i_1) draw supply current but belong to no pattern, so their internal power and their current in the loop would be missing.
     - fixed for Liberty
     - The 9 quiet transitions of nand3_1 are characterised along input slew and written as input-pin internal_power with ``when`` (tests/test_config.py counts the 35, tests/test_liberty.py checks the groups). The unseen benches compare their VPWR and VGND charges at slews off the grid. In ``make models`` each of them draws about 2 fC from VPWR on the falling input edge, as much as the unseen charge limit. The loop places their waveforms when it is built.
   * - 5
     - fa_1's internal energy would be written under both SUM and COUT, so a power tool counts it twice.
     - fixed
     - Each output's internal_power group takes its loaded run's energy less half the open run's, so that the two groups at any pair of loads sum to the pattern's energy once (tests/test_liberty.py on a synthetic full adder for a pattern that switches one output and one that switches two). tests/test_hand_checks.py holds the sum of the two groups, as the writer writes them from the store, against the direct run with both outputs loaded: 18.10 against 18.11 fJ and 39.87 against 39.73 fJ.
   * - 6
     - The cache key ignored the contents of the model files, so a kit update under the same PDK_ROOT reused old runs.
     - fixed
     - The cache key hashes the contents of every model file that the corner loads, nested includes too (tests/test_kit.py). The deck is keyed with the model files named from the kit's folder, so the spelling of PDK_ROOT does not change the key (tests/test_cli.py).

Third review
------------

A third review read the parts planned after the first two cells (the supply sub-grid, CCS, the well capacitance, the ring stage timing, the user's ring options and the budget for six cells). Its cases and their outcome in this release are below. A case that is not built yet stands on the pending list under its own key (review3:R7 and so on).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 43

   * - Case
     - Failing case
     - Outcome
     - Rule or test
   * - R7
     - An off-nominal supply ratio interpolated between sub-grid loads misses a slow-input clkinv_8 delay at 1.94 fF and 1.50 V by 27.4 ps against a 9.1 ps bound.
     - fixed
     - Every quantity is corrected as a difference from its 1.80 V value, fitted at the sub-grid points and interpolated on the sub-grid (tests/test_model.py recovers a known difference off the grid in all three axes, between sub-grid points and in each last interval). Three fixed unseen points a pattern sit in the weakest sub-grid cell, whose partners lie in the lowest supply interval. The sub-grid keeps every slew and every second load, because every third point of both axes missed the unseen delay and slew limit on both cells (README, Cells and patterns).
   * - R8
     - The fa_1 rings could take most of the CI hour.
     - fixed
     - Each cell's ring gives its bench stage count in cells.toml (``stages``, an odd number from 3; tests/test_config.py), which the ring and playback benches and ``ring-spice`` take, and ``rings --stages`` by default. The 11-stage fa_1 ring ran 96 s on one core on the far rail (``ucell-droop ring-spice fa_1`` on this release's build), so every cell stays at 11 stages.
   * - R9
     - ccs_path could pass with no CCS vector used: OpenSTA falls back to NLDM without a warning off a resistive net or off the vectors' axes, and it keeps one reference_time for each input slew while the testbench's second edge comes at a load-dependent time.
     - fixed
     - Each vector is timed from the start of its own edge's input ramp, so every vector of one slew shares reference_time, half the full ramp (tests/test_ccs.py moves a window by 7.5 ns and gets the same vector, tests/test_liberty.py reads reference_time back for every vector). Every net of the ccs_path bench is a resistive SPEF ladder inside the axes, and the bench fails unless OpenSTA's CCS calculator reports timing every cell from its vectors and every stage's delay differs from the NLDM calculator's (tests/test_ccs_path.py). The ccs_path bench and its rows in signoff/ucell.toml.
   * - R10
     - A ring at a nominal 1.50 V on the far rail asks the model for about 1.44 V, below the sweep.
     - fixed
     - A transition whose effective supply leaves 1.50 to 1.90 V ends the run with exit 1 naming the stage and supply (tests/test_droop.py, a 250 ohm strap taking a two-stage loop to about 1.29 V, and the neighbour correction just past 1.90 V). ``rings --vdd`` outside the sweep exits 2 (tests/test_cli.py, 1.49 and 1.91 V).
   * - R11
     - Choosing the ring's stage-timing method where it brings the period closer to ngspice judges the figure on the run that made the choice.
     - fixed
     - The one-stage study (``ucell-droop stage-study``, README "Ring stage timing") showed that a stage timed with the ring's waveform into a real next stage reproduces the ring. The rule times each stage with a correction taken from a chain of its own kind, which is not a ring, and was fixed before any ring was compared with it. It serves the flat model, the loop and every ``rings`` setup alike (tests/test_droop.py checks it on three stages against a hand calculation, and that swapped edges miss). The same chain later gave the stage's supply currents a correction of the same kind. That part was not fixed before a ring was compared: it was built after a22oi_2's playback had missed its peak droop by 3.1 times the limit, and the playback benches of all three cells, which showed the miss, are what judge it (README, Ring stage timing).
   * - R12
     - The extracted clkinv_8 already holds its n-well area capacitance (1.225 fF, VNB to VPB), so adding the well junction for each cell would count the area twice.
     - closed with its measured change
     - Only the sidewall of the row's merged well is missing. With the kit's deep n-well sidewall standing in for it (the kit has no n-well junction model), the far ring's period moves by +0.03% (clkinv_8) and under 0.001% (nand3_1), and the lowest supply's droop by -2.1 mV of 112.4 mV and -0.04 mV (``ucell-droop stage-study``), so the sidewall is left out and the pending row is closed.

Fourth review
-------------

A fourth review read the parts planned after the six cells stood at tt: the 1 ps peak on a time base that holds it, the split rail solver, and the ss and ff corners with their CI sample. This release builds the peaks (R13); each other case stands on the pending list under the key of the part that answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 43

   * - Case
     - Failing case
     - Outcome
     - Rule or test
   * - R13
     - A fast fa_1 input pushes a coupling spike back into VPWR inside its ramp that is larger than the lobe that droops the rail, so one peak judged against the edge's larger peak would let the lobe miss by 22% of itself.
     - fixed
     - Each supply's peak draw and peak return over any 1 ps window are kept apart, and the unseen benches judge a draw against the edge's largest draw and a return against its largest return (tests/test_peaks.py, a return spike larger than the draw leaves the draw's figure and allowance alone; the peak_draw and peak_return rows of every unseen bench).
   * - R14
     - The corners' two-cell sample in the configuration of the five-cell tt library fails the cells that the sample leaves out.
     - not built
     - The sample takes a signoff configuration of its own (plan:corner:ss_100C_1v60, plan:corner:ff_n40C_1v95).
   * - R15
     - An ff sweep to 2.05 V leaves the devices' modelled range, and ss unseen points drawn in tt's absolute volts lie above its sweep.
     - not built
     - Each corner sweeps from 0.30 V below to 0.10 V above its supply, at most 1.95 V, with unseen points and the loop's range as offsets (the corner rows of the pending list).
   * - R16
     - ``make models CORNER=ss_100C_1v60`` is refused while the corner stands only in signoff's configuration, because the build reads corners from the locked limits file.
     - not built
     - The build reads its corners from the configuration that judges it (the corner rows of the pending list).
   * - R17
     - ``rings clkinv_8 --stages 1001`` runs ngspice of the whole ring first, for days, and the 101-stage far ring ran ngspice 68 minutes before the loop's range check failed it.
     - not built
     - The loop and its range check run first, the decks save only their probes, and a ring past a stated stage count is predicted without its ngspice reference (plan:ring-long).

Repairs
-------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Failing case
     - Fix
     - Covered by
   * - Small gates falling into clkinv_8 were timed up to 15% long: pin capacitance was the whole swing's charge.
     - It is matched behind nand2_1 on the pair's delay.
     - bench chain_paths, tests/test_pin_load.py
   * - clkinv_8 driving several clkinv_8 was timed up to 13% short: the pin was matched behind nand2_1 alone.
     - It holds pairs behind nand2_1, clkinv_8 and eight clkinv_8 equally close.
     - bench tree_paths, tests/test_pin_load.py
