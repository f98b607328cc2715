Design review
=============

The plan of the library went through one design review before any design work began. Three reviewers each hunted one kind of failure (ordinary operation, limits and mode changes, and budgets) and worked concrete cases. Their findings R1 to R15 are in the first table. A second review of the plan came later, and its four cases S1 to S4 are in the second table. After the first cells landed, one reviewer read the requirements, the whole plan and its changes, the phase-slip bench with a hardened local clock among them, and its findings P1 to P5 are in the third table. A third review read the plan after it changed again, once the critical-charge bench and the Liberty files had landed, and its findings T1 to T4 are in the fourth table. A fourth review read the plan once the routed block, the phase-slip benches and the quiet output had landed and CI had grown to 43.7 minutes on two cores. Its findings U1 and U4, on the phase-slip benches' budget, are in the fifth table.

The last column names the test or run that covers each finding now. Where that part is not built yet, it says "planned" and names the part. ``signoff/pending`` lists every planned part with its reason.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. MODOUT makes the 4/5 prescaler divide by 4 or 6
     - With MODOUT defined as MODIN re-timed to CLK, the last stage's MODIN (tied to 1) keeps the first stage swallowing a period in every cycle, so MODE = 1 divides by 6.
     - high
     - MODOUT follows the end-of-cycle logic of A family of low-power truly modular programmable dividers in standard 0.35-um CMOS technology, Section II, and is high for one CLK period per output cycle.
     - planned: the ratio bench on two chained extracted 2/3 stages, plain and hardened, at both corners (spec rows for 4, for 5 and for a toggling MODE), and the Icarus test of the Verilog chain.
   * - R2. The kit platform's settings override the block's site, ties and taps
     - The flow reads the platform's ``config.mk`` after the design's, and its plain assignments give rows of the kit's own site, the kit's tie cells and no ``bd33_tap_1``.
     - high
     - The design's ``config.mk`` sets these with ``override``, a project ``TAPCELL_TCL`` places ``bd33_tap_1`` at both row ends, and the site LEF is read first.
     - ``flow/check_rows.tcl``, which ``tests/test_block_rows.py`` runs on the block's final database and on its own cases (a ``CoreSite`` row first or last, no rows, a missing, garbled or unnamed database), and signoff's routed check on ``prescaler45``, which also finds ``bd33_tap_1`` in the block. A floorplan run with the ``override`` taken off ``PLACE_SITE`` stopped with IFP-0018, because no kit cell LEF is loaded.
   * - R3. CI does not finish in 60 minutes on 2 cores
     - The Qcrit runs and the characterisation of the first plan already exceed 60 minutes on 2 cores.
     - medium
     - Merged with R11 and R12, and the budget is kept in core-minutes.
     - planned: the measured 2-core CI run of the full plan (``taskset -c 0,1 bash .ci/run``) against the core-minute budget.
   * - R4. The LEF size would come from a GDS without an outline
     - The layout export draws no boundary, and the NWell and thick-oxide marker reach past the cell, so a size taken from the layout's extent is too large.
     - medium
     - The generator draws the outline on 189/4, and the LEF writer takes SIZE and ORIGIN from it alone and stops when it is missing or off the site grid.
     - ``tests/test_lef.py`` (a missing outline, and an outline one database unit off the site grid, must both fail), and signoff's lef check.
   * - R5. Pins miss the routing grid
     - The thick-oxide transistor columns do not meet the 0.48 um grid and their pins are too narrow for an on-grid Via1, so an off-track landing blocks two Metal2 tracks.
     - low
     - The generator adds a Metal1 bar along a grid row until each signal pin takes a Via1 on two different Metal2 tracks, so one blocked track does not cut a pin off.
     - ``tests/test_pins.py`` (each pin of the written LEF, against the Via1 rules read from the kit's DRC deck) and signoff's drc on the widened pins. In ``prescaler45``, the detailed router reached every signal pin with no violation, and signoff's routed check passes.
   * - R6. A hardened node can lose to the plain node at the slow corner
     - When y stores 1 and is struck, the wider feedback PMOS and the split transmission gate speed the pull-up of x that completes the upset, and with sizes chosen by habit h15 and h20 fell below plain at the slow corner.
     - high
     - A schematic sizing sweep set the hardened latch's own sizes (parallel PMOS, stacked NMOS, its fingers and the clocked NMOS) against a target of 5% over plain at both corners. After extraction one stack still left ``s_x`` below plain, so the stack is drawn twice. The planted fault targets ``qcrit_h15_m_y``, which passes on a clean copy.
     - The sizing sweep (``doc/sizing.rst``) and the 18 Qcrit spec rows, which all pass at both corners. The fault ``no_parallel_pmos`` is not caught: its row keeps 9.2 fC of margin at slow without the parallel PMOS, so it stands in ``signoff/pending``.
   * - R7. MODOUT gives 4 or 6, and nothing checks the ratio
     - The same fault as R1, found independently.
     - high
     - As R1.
     - planned: as R1.
   * - R8. An operating point cannot set a TSPC state
     - With CLK low a TSPC node floats, and an operating point settles it near the other level, so the bench would strike a cell that has already flipped.
     - medium
     - States are set by clocking or by ``.ic`` held through the operating point, the strike comes 1 ns after the last edge, and a control run with no strike must hold the state.
     - ``tests/test_strike.py`` (a node that discharges with no strike fails its control, and a node held away from its state fails the set-up check) and the divide-by-2 Qcrit bench, which sets each state with ``.ic``. planned: ``make qcrit-all`` for the TSPC nodes.
   * - R9. The search has no defined result at its ends
     - A plain node that already reads the other state gets a near-zero bracket that every hardened node beats, two nodes censored at 2,000 fC give an undefined margin that could print as 0 and pass, and a 2/3 stage read at OUT alone can hide a flipped end-of-cycle latch.
     - medium
     - A no-strike control that must hold, a read-out of every latch's storage nets, and defined outcomes for censored brackets, where two censored nodes are listed as open and never passed.
     - ``tests/test_search.py`` (a node that flips at zero charge, one that never flips, both orders of one censored and one finite bracket, and two censored brackets, which give no margin) and the bench's read-out of every latch's storage nets.
   * - R10. The four (Q, CLK) states never reach the 2/3 stage's swallow cycle
     - With P and MODIN held at 0 the end-of-cycle latches store 0 in every state, so a strike that turns a divide-by-5 cycle into a divide-by-4 is never measured.
     - medium
     - The swallow-cycle states join the Qcrit states and the pass mark, and the setup and hold arcs of P and MODIN carry ``when`` conditions.
     - planned: the 2/3 family's Qcrit spec rows, and signoff's arcs check on the 2/3 stage's Liberty.
   * - R11. The Qcrit study overruns CI and signoff's bench limit
     - Searching every node in every state from scratch takes about 115 core-minutes, and the two corners' commands hold both of signoff's core slots.
     - high
     - Only storage nodes in storing states run in CI, plain searches start from [0, 200] fC, hardened searches start above the plain bracket, every search stops at the larger of 0.2 fC and 1%, one bench runs per family, and the process pool is sized by cores over corners.
     - The divide-by-2 bench's run count at each corner in the CI log (about 900). planned: the 2/3 bench, and the 2-core CI run of the full plan.
   * - R12. The fault reruns the whole flow and the whole study
     - The fault's copy would run ``make`` in full, recharacterising and rerouting, and then a second full study.
     - high
     - The fault rebuilds with ``make cells extract`` only, targets one family's bench, and the Qcrit report is written from signoff's figures with no new simulation.
     - The ``no_parallel_pmos`` fault, which rebuilds with ``make cells extract`` and runs only the row ``qcrit_h15_m_y``, and ``make report``, which reads signoff's figures. The fault is not caught (see R6).
   * - R13. Full setup and hold tables cost too much
     - Five by five constraint tables on the 2/3 stage need thousands of runs, about 150 core-minutes.
     - medium
     - Three by three constraint tables, each search started from its neighbour's result.
     - The characteriser's pulse width and period tables of the dividers are three by three, each search started from its neighbour's, and ``.ci/run`` prints its run count at each corner (644 at typ and 770 at slow in the runs that wrote the committed Liberty files). planned: the 2/3 stage's setup and hold tables.
   * - R14. The abutment sample leaves the same junctions unchecked on every landing
     - With the full library, signoff lays at most 500 junctions outside a release with a fixed seed, so the same pairs are never laid.
     - medium
     - CI also runs ``signoff run --only abutment`` on group configurations that together lay every pair.
     - planned: the abutment group configurations. The eight cells built now make fewer than 500 junctions, so signoff's abutment check lays every pair on each run.
   * - R15. Steps exceed the 10-minute foreground limit
     - A full ``make`` and a CI cycle take far longer than one foreground command may run, so a session could not see them finish.
     - low
     - Targets of under 10 minutes each, long runs in the background, views written through a temporary file and renamed, and ``signoff run --only`` while working.
     - The Makefile's targets ``cells``, ``extract``, ``liberty-typ``, ``liberty-slow``, ``verilog`` and ``report``, each of which must finish within 10 minutes on 2 cores (in the CI run at 0a86256 under two cores, ``liberty-typ`` took 222 s and ``liberty-slow`` 242 s), and ``block`` (25 s in the same run).

Cases of the second review
--------------------------

The four cases were found by reading the plan, with no simulation. S1 to S3 were then tried once each on the built dividers with the strike probe ``tests/cases/strike_probe.py`` (extracted netlists from ``signoff extract``, typical corner, CLK at 100 MHz, the double-exponential pulse with tr = 10 ps and tf = 50 ps, and a second divider clocked by Q). The figures in the Failing case column come from those probe runs of 2026-12-19 on the provisional widths. The probe has no pass mark and gates nothing. The phase-slip benches ``slip_clock`` and ``slip_latch`` now carry S1 to S3, and the Status column gives their figures from the signoff run of ``make test`` at 45aebf8, with the study's pulse.

.. list-table::
   :header-rows: 1
   :widths: 14 26 16 12 32

   * - Case
     - Failing case
     - Where in the plan
     - Status
     - Rule for the planned part
   * - S1. A strike on the local clock toggles a hardened divider
     - A strike that pulls ``clkb`` low for a few hundred picoseconds opens the slave's input gate and cuts its feedback while the master holds the opposite value, so Q toggles with no CLK edge, and none of the hardening steps protects the clock buffer.
     - Critical charge (States, Pass mark), Hardening steps
     - covered. In the probe, with CLK low, a strike on ``clkb`` changed the phase of ``bd33_div2h20_1`` at 71.9 to 72.7 fC and of ``bd33_div2_1`` at 71.1 to 71.9 fC. The hardened dividers now take clock buffer 2, and ``slip_clock`` strikes ``clkb`` and ``clkp`` at both CLK levels. Plain slips at 67.2 fC at typ and 56.1 fC at slow, the hardened dividers at 95.5 fC or more and 77.1 fC or more, and the six clock rows pass at both corners.
     - The bench strikes every internal drain net, including the local clock nets ``clkb`` and ``clkp`` and the split feedback node (``m_f``, ``s_f``), at both CLK levels, with a pass row for each.
   * - S2. A strike that the latch survives sends a false clock edge to the next divider
     - A slave node struck just below its Qcrit recovers, but the pulse it puts on Q clocks the next divider in a chain, while the bench reads only the struck cell's own latches.
     - Critical charge (States, Search), Block
     - covered. In the probe, with CLK high, 100 fC on ``s_x`` or 200 fC on ``s_y`` of ``bd33_div2h20_1`` left its own phase but changed the next divider's. ``slip_latch`` drives a second divider from Q, counts a change of either phase, and strikes the transparent slave's nets before it closes. The rows for ``s_x``, ``s_y`` and ``s_f`` pass at both corners, with a least margin of 9.9 fC (``s_x`` of h10 at slow).
     - The bench lets Q clock a following divider and counts a change of that divider's state as a flip, and the pass mark includes the nodes of the transparent slave.
   * - S3. The clock stands still during each strike
     - A strike on the transparent master shortly before CLK rises is captured by the closing edge, but the bench strikes 1 ns after the last edge and reads back with no edge in between, so the most exposed moment reads as immune.
     - Critical charge (States, and the transparent-latch nodes in ``make qcrit-all``)
     - covered. In the probe, a strike on the transparent ``m_x`` 60 ps before the rising CLK edge crossed mid-supply changed the phase at 49.2 to 50.0 fC in ``bd33_div2h20_1`` (43.0 to 43.8 fC plain). ``slip_latch`` steps every latch net through the window before its own closing instant. ``m_x`` is the weakest net of every divider, at 18.7 fC in plain and 36.6 fC or more in the hardened dividers at typ (14.5 fC and 29.3 fC at slow), and its rows pass at both corners.
     - CLK keeps running, the strike time is swept up to each latch's closing edge, and the later phase is compared with an unstruck run, with a pass row for the worst time.
   * - S4. The TSPC divider has no stated longest clock period
     - The TSPC cell keeps its state on floating nodes that leak, so a slow or stopped clock loses the phase while Liberty, the Verilog model and every planned row show a working divider.
     - Cells (``bd33_div2t_1``), Characterisation
     - not built yet
     - The TSPC cell gets a measured longest CLK high time and low time at the leakiest supported condition. The datasheet states them, and the Verilog model reports a longer time.

Note that S1 applies to ``clkp`` as well as ``clkb``, because the built divider buffers its clock twice.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1. The phase-slip bench as first written overran its budget 2 to 50 times
     - Thirty nets at two levels and two corners make 120 searches per strike time, at 10 to 13 runs of 1 to 2 s each, so 20 to 52 core-minutes for one strike time against a share of 10.
     - high
     - The clock nets are struck at one time per level, and the latch nets only in the window before their own closing instant. Each later strike time is first run once at the least charge so far and searched only where it slips, the windows are visited ends first and then halved so that a dip is reached in few searches, all runs of one net share one ngspice process, and CI uses the study's pulse only. The share is 15 core-minutes.
     - The run counts that CI prints. In the run of ``make test`` at 45aebf8, the two benches took 5,835 runs and 39.2 core-minutes at both corners, so the share is not met, and ``signoff/pending`` lists it.
   * - P2. A least charge over all nets never sees the local clock
     - Plain's weakest figure is a storage node near 35 fC and h20's near 49 fC, while both slip at about 72 fC on ``clkb``, so a least over the cell passes with the clock buffer untouched.
     - high
     - The pass mark is net by net for every shared net, with ``m_f`` and ``s_f`` held against plain ``m_x`` and ``s_x``. The clock buffer is a fifth parameter, ``clock_buffer``, chosen by a sweep against the ``clkb`` and ``clkp`` figures (``doc/clock_buffer.rst``), which picked buffer 2 (1.52 um PMOS, 0.81 um NMOS, no added area). While building the bench, a strike on ``clkb`` 0.75 ns before the next edge at slow was found to hold ``clkb`` past that edge and slip nothing, so each clock-net level is now struck mid-way through a 4 ns phase and scanned up from 5 fC on its own.
     - The 27 rows ``slip_h10_clkb`` to ``slip_h20_s_f``, which pass at both corners. The fault ``weak_clock_pmos`` is caught by ``slip_h10_clkb``. The fault ``plain_clock_buffer`` is not caught, because the hardened latches load ``clkb`` more, and it stands in ``signoff/pending``.
   * - P3. A fixed list of strike times misses a capture window of 0.1 to 0.3 ns
     - The window moves with each cell's local clock delay and with the corner, so a grid point can land in plain's window and miss h20's, and a change of the clock buffer moves the window against the list.
     - high
     - Each window ends at the cell's own closing instant at that corner (the ``clkp`` crossing read from its unstruck run), is stepped at 25 ps or less over one CLK to Q delay, and is then refined twice around the least sample.
     - ``tests/test_phase_slip.py``, with a dip between two coarse points, two cells whose windows sit half a step apart, the worst time first and last, and the lower case first and second.
   * - P4. The split feedback's ``m_f`` and ``s_f`` store but had no Qcrit row
     - With the master opaque, ``m_f`` holds the value through its own inverter, yet the pass mark by name had no plain node to compare with.
     - medium
     - Both join the static bench in their storing states and the phase-slip bench, held against plain ``m_x`` and ``s_x``.
     - The rows ``qcrit_h10_m_f`` to ``qcrit_h20_s_f`` and ``slip_h10_m_f`` to ``slip_h20_s_f``, which pass at both corners.
   * - P5. Two junction counts in the plan
     - The plan's Cells section said 19 cells and 741 junctions while its Build and sign-off section still said 20 and 820.
     - low
     - The plan states the count once, in Cells. The project states no junction count of its own.
     - planned: the group configurations that lay every pair of the full library, which are derived from the cell list.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1. The budget in core-minutes had already run out
     - Characterising the four dividers took about 15 core-minutes in a clean run, against 20 for all fifteen cells with logic. signoff runs each fault on one core after its other checks, so a fault's wall time counts in full, and the fault of the Qcrit rows ran the whole family's searches again for one row.
     - high
     - The budget is kept in wall minutes under ``taskset -c 0,1 bash .ci/run``. The characteriser runs every point of one cell's delay, slew and energy tables in one ngspice process, and each constraint table's searches in another, and it takes the four leakage states from one operating point. Each hardened divider has a Qcrit bench of its own (``qcrit_h10``, ``qcrit_h15``, ``qcrit_h20``), which strikes plain and that cell, so the ``no_parallel_pmos`` fault runs only ``qcrit_h15`` again.
     - The CI runs at 2251535 and 0a86256 under two cores, whose logs give each stage's run count. The whole run took 17 min 31 s before and 18 min 29 s after, with the two new cells' devices, the quiet bench and its fault added. Characterisation took 247 s and 226 s at typ and slow before, and 222 s and 242 s after. ``no_parallel_pmos`` took 296 s before and 164 s after. A single point run in and out of a session took 0.73 s either way, and a session starts in 0.12 s, so the models' load was a small share of a run.
   * - T2. A bare TSPC divides wrongly with a 2 ns clock edge
     - Without buffers on CLK, a slow edge keeps both clocked devices of a TSPC stage on, and the review's run toggled on both CLK edges at slow with a 2 ns edge.
     - high
     - The TSPC buffers CLK through two inverters inside the cell, and its benches run with 2 ns edges as well as 20 ps.
     - ``bd33_div2t_1`` buffers CLK through ``clkb`` and ``clkp``, and ``python -m blaze_divider.tspc_run`` divided on the schematic at both corners with 20 ps and 2 ns edges (run at 5841815). In ``signoff/bd33.toml``, the TSPC's quiet-output row runs at 20 ps and 2 ns, and the rows ``tspc_high_2ns`` and ``tspc_low_2ns`` hold each CLK phase for at least 1 us with 2 ns edges (at least 100 us at both corners in ``signoff sim`` at 86680ac). The toggling row runs with 20 ps edges only.
   * - T3. The rival as first defined was the plain cell
     - Any scale factor above 0.81/0.76 makes every NMOS two fingers, so the largest factor whose layout was no wider than h15 gave a cell of 59% of h15's area.
     - medium
     - The rival is the smallest factor whose layout is at least as large as h15's, chosen by drawn area, with both areas printed beside its row.
     - ``cells/rival.py`` picks the factor by drawing (1.07, two fingers, 48 sites against h15's 37), with ``tests/test_rival.py``. In ``signoff/bd33_steps.toml`` the goal ``rival_area_over_h15`` requires the rival to be at least h15's area (1.30 in the clean-clone CI run at 9d2678a), and the stretch row ``rival`` holds h15's weakest node against the rival's. In that run h15 lost by 7.4 to 11.7 fC, which ``signoff/pending`` lists.
   * - T4. Half of the quiet-output cases could not be set up
     - Every rising CLK edge toggles a divide-by-2, so a rising edge with Q held cannot be produced, and those cases would fail to run or be dropped.
     - medium
     - The bench ``quiet`` measures Q over each falling CLK edge, with Q at 1 and at 0, at 20 ps and 2 ns input slew and with 2 fF and 80 fF on Q. The bench also found Q moving 1.07 V off its rail, because the master latch took its input from Q. The master now takes it from ``qm``, an inverter of its own.
     - The rows ``quiet_div2_1`` to ``quiet_div2h20_1`` (at most 10% of VDD), which read 0.51% to 0.60% in the CI run at 0a86256. The fault ``master_from_q`` feeds the master from Q again and is caught at 32.1%. ``tests/test_quiet.py`` covers moves just past and just inside 10%, the largest case in both orders, and missing or garbled waves. ``tests/test_quiet_output.py`` checks that only the output inverter reaches Q in every variant's circuit, schematic and layout.


Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1. The whole-phase clock sweep added before the speed-up pushes a signoff run to its time limit
     - At 43bf38a one corner of ``slip_latch`` ran on one worker for 16 to 25 core-minutes inside a 29-minute bench session. Eleven strike times per clock level, each with a scan from 5 fC where it slips, add about 1,100 runs, which takes the session past 30 minutes.
     - high
     - The faster runs landed first. Each struck run restarts from the unstruck run's state 100 ps before its window and is read at the first quiet instant after the first CLK edge that follows the strike, never before. The benches are split into ``slip_clock_h10`` to ``slip_latch_h20``, one per hardened cell and net group, and plain's nets are struck once per run and corner and shared among them. Each later search steps down from the least so far, each window is entered where the least lies (for a hardened net, where plain's least lies), and each clock case's scan stops at the least so far. The whole-phase clock windows came after these, and they run in ``make qcrit-all`` only, because the benches are still above their share without them.
     - The guide's Phase slip section. At 1377a7d the restarted runs and the runs from power-up gave the same 54 figures within the search's resolution, in 65.5 and 81.7 core-minutes. In the clean-clone CI run at b8e9565 under two cores the six benches made 5,161 runs in 61.0 core-minutes, no bench took more than 15 minutes against 30 allowed, and the whole run took 70 min 45 s. They are still over their share, and ``signoff/pending`` lists it. The phase windows took 1,774 runs for the clock nets in a run at df9d56d, and ``signoff/pending`` lists them as not in signoff. ``tests/test_phase_slip.py`` holds the first read after the next edge, the restart against the start from power-up on one strike, and the share of plain's nets.
   * - U4. The budget table's measured column did not add up
     - Its parts came to 23.7 minutes against a total of 15.6, and the phase-slip row said none while 22 minutes had been measured.
     - low
     - ``.ci/run`` prints the wall time of each CI stage and of each signoff check, and the phase-slip benches' core-minutes, so every measured column comes from one CI log.
     - The lines ``ci: STAGE took N s``, ``ci: CHECK STATUS N s`` and ``ci: phase-slip benches: N core-minutes`` that ``.ci/run`` prints. In the clean-clone CI run at b8e9565 under two cores, install, generation and extraction took 92 s, characterisation 1,037 s, the block 51 s, and the tests and signoff 3,062 s, of which signoff's spec check took 2,455 s and its faults 435 s.

