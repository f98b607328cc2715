bd33 user guide
===============

bd33 is a library of 3.3 V clock-divider cells for IHP SG13G2. Every transistor is a thick-oxide device (sg13_hv_nmos, sg13_hv_pmos). The central cells are static master-slave divide-by-2 dividers, built plain and in hardened variants that are meant to keep their phase after a particle strike. You place them in rows of the library's own site, together with the tap and fill cells that close and fill a row.

The row
-------

Every cell is drawn on the bd33 canvas. The numbers below are the library's specification, and a change to any of them is a design change.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Site
     - ``bd33_site``, CLASS CORE, SYMMETRY Y, 0.48 um by 6.72 um
   * - Cell height
     - 6.72 um, 16 Metal1 tracks of 0.42 um
   * - Cell width
     - a whole number of sites (0.48 um, the Metal2 pitch)
   * - Cell outline
     - drawn on the kit's boundary layer (189/4) from (0, 0) to (width, 6.72 um)
   * - Rails
     - Metal1, VSS at the bottom edge and VDD at the top edge, 1.22 um wide inside the cell
   * - NWell lower edge
     - 2.94 um above the cell's bottom edge
   * - Gate length
     - 0.45 um for both sg13_hv_nmos and sg13_hv_pmos
   * - Routing grid
     - x = 0.24 + 0.48 i um and y = 0.21 + 0.42 j um from the cell origin
   * - Pins
     - Metal1, each taking a Via1 with the kit's Metal1 enclosures wholly inside it on at least two different Metal2 tracks of the routing grid
   * - Taps
     - every cell that contains diffusion ties the substrate under VSS and the NWell under VDD along its whole width, so no diffusion is more than 3.5 um from a tap, and ``bd33_tap_1`` closes both ends of every row
   * - Supply
     - 3.3 V nominal, 3.0 V at the slow corner

The routing grid passes through the site centres, so a flipped cell keeps its grid. Use the same offsets for the routing tracks of Metal1 to Metal5 in your block. The cells leave Metal2 and above to the router.

Each signal pin is reachable from two Metal2 tracks, so a pin is not lost when the router has used one of them. Where c4m-flexcell's pin is too narrow, the generator adds a horizontal Metal1 bar along a grid row, 0.21 um tall, from the pin to the next track. The bar holds a 0.19 um Via1 with 0.01 um of Metal1 above and below and 0.05 um at both ends (rules V1.a, V1.c and V1.c1). Every bar keeps 0.22 um from other Metal1 and 0.09 um from the cell's sides. In every divider of ``lef/bd33.lef`` as committed with this guide, CLK takes a Via1 on the tracks at x = 0.72 um and 1.20 um, both at y = 1.89 um. Q takes one on the track at x = 2.64 um at y = 1.89 um and on the track at x = 3.12 um at y = 4.41 um.

The NWell and the thick-oxide marker reach past the outline. The outline shape alone gives a cell's size, and the LEF abstracts take SIZE and ORIGIN from it.

The rail taps of every divider and of the tap cell run the full width of the cell, so abutted cells join their taps as well as their rails. The fill cells contain no diffusion, so they need no tie, and they carry the wells and the tap implant under the rails so that a neighbour's tap stays enclosed. That implant is as tall as the tap's, because a lower band left a 0.30 um notch between two taps' implants across ``bd33_fill_1``. The tap rule is much tighter than the kit's latch-up rule (LU.a allows 20 um) because latch-up from a heavy ion is a real hazard where these cells fly. It costs no extra cells inside a row, but you must place ``bd33_tap_1`` at both ends of every row.

Transistor columns
~~~~~~~~~~~~~~~~~~

The dividers are drawn by c4m-flexcell as one row of active columns. Each column holds at most one NMOS and one PMOS, and their gates meet the rest of the cell on five horizontal poly rows in the band between the two. The divider needs all five: the lowest and the highest join the NMOS and PMOS gates to their contacts, and the three between carry ``clkp``, ``s_y`` and ``clkb`` along the cell. The rows are 0.30 um poly pads (Cnt.a 0.16 um with Cnt.d 0.07 um on each side) at a pitch of 0.48 um (Gat.b 0.18 um between pads), centred 2.98 um above the cell's bottom edge, so they fill the band from 1.87 um to 4.09 um.

The poly rows, not the wells, set the widest device of a column. The table gives each edge.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Edge
     - y (um)
     - Set by
   * - NMOS diffusion, bottom
     - 0.99
     - the VSS source contact sits with its Metal1 top at the rail's top edge (1.22 um) and Cnt.c (0.07 um) encloses it. pSD.j1 (0.40 um from the tap's pSD, which ends at 0.585 um) would allow 0.985 um
   * - NMOS diffusion, top
     - 1.80
     - 0.07 um below the lowest poly row, by Gat.d and by Cnt.e (0.14 um from a poly contact, which lies 0.07 um inside its pad)
   * - PMOS diffusion, bottom
     - 4.16
     - 0.07 um above the highest poly row, by the same rules
   * - PMOS diffusion, top
     - 5.73
     - the VDD source contact sits with its Metal1 bottom at the rail's bottom edge (5.50 um), plus Cnt.c

A column therefore holds an NMOS of up to 0.81 um and a PMOS of up to 1.57 um. The wells alone would allow 1.33 um and 2.17 um, because NW.d1 keeps N+ diffusion 0.62 um below the NWell edge (2.32 um) and NW.c1 keeps P+ diffusion 0.62 um above it (3.56 um). The Metal1 rows of the band and the pins' bars lie over poly and diffusion and do not limit a width. The generator refuses a wider device with a message that gives the room left.

Columns are placed at half the contacted gate pitch, 0.415 um (a 0.45 um gate, Cnt.f 0.11 um on each side and a 0.16 um contact). The generator takes two smaller steps that the kit's rules allow:

- An empty column between two contacted source/drain columns is stepped so that their diffusions are exactly Act.b (0.21 um) apart, 0.51 um from one contact to the next instead of 0.83 um.
- A gate beside a source/drain without a contact is stepped at half the uncontacted gate pitch, 0.35 um, where the other row of the two columns has no gate beside a contact. The gates are then Gat.b1 (0.25 um) apart.

In the plain divider, the inner nodes of the tri-state feedback (``m_fn``, ``m_fp``, ``s_fn``, ``s_fp``) take the second step. In the hardened dividers, the stacked NMOS devices and their inner nodes take it, because the columns above them carry no PMOS diffusion.

The layout follows each switch of the circuit on its own and draws only what that switch adds. With ``split_feedback``, Metal1 joins the feedback node's NMOS and PMOS drains, and the master's ``m_x`` passes under that join in poly. With ``stacked_nmos``, the two stacks meet the feedback node on the NMOS side, so Metal1 joins its two NMOS diffusions, and with ``split_feedback`` off the PMOS side of the master gets a join of its own. ``parallel_pmos`` and ``lower_pmos_ratio`` only widen devices in the columns they already have. The widths below hold for every ratio and with or without ``parallel_pmos``.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Switches set
     - Width (sites)
   * - none (plain)
     - 24
   * - ``split_feedback``
     - 27
   * - ``stacked_nmos``
     - 36
   * - ``split_feedback`` and ``stacked_nmos``
     - 37

Placing the cells
-----------------

Read ``lef/bd33_site.lef`` before ``lef/bd33.lef``, because the cell abstracts refer to the site. Every row of your floorplan must use ``bd33_site``. Every second row can be flipped, as usual for standard cells.

The LEF gives each cell the class that placement tools expect, as the kit's own LEF does.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cells
     - LEF class
     - Placed by
   * - dividers
     - CORE
     - the placer
   * - ``bd33_tap_1``
     - CORE WELLTAP
     - the tap placement at each row end
   * - ``bd33_fill_1``, ``_2``, ``_4``
     - CORE SPACER
     - the filler placement

Every input pin carries ANTENNAGATEAREA and every output pin ANTENNADIFFAREA, in um2 on Metal1, worked out from the drawn layout. The gate area is the poly over diffusion of every gate that the pin's net reaches, and the diffusion area is the source and drain diffusion that the net contacts. The kit's technology LEF defines only the antenna model OXIDE1, so the pins use it, although every device here is thick-oxide. Your router therefore judges these gates by the thin-oxide ratios, which is the stricter case. Signoff does not judge antennas.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pin
     - Statement
     - Area in ``lef/bd33.lef`` as committed with this guide (um2)
   * - CLK
     - ANTENNAGATEAREA
     - 0.684 in ``bd33_div2_1`` (two 0.76 um by 0.45 um gates) and 1.0485 in the hardened dividers (a 0.81 um and a 1.52 um gate, clock buffer 2)
   * - Q
     - ANTENNADIFFAREA
     - 0.5168 in every divider

The files that describe the cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Path
     - Contents
     - Committed
   * - ``spice/CELL.spice``
     - schematic, written from the generator's circuit
     - yes
   * - ``lef/bd33.lef``, ``lef/bd33_site.lef``
     - cell abstracts and the site
     - yes
   * - ``lib/bd33_typ_3p30V_25C.lib``, ``lib/bd33_slow_3p00V_125C.lib``
     - Liberty files, characterised from the extracted cells
     - yes
   * - ``verilog/bd33.v``
     - models with the delays of the typical Liberty file
     - yes
   * - ``build/gds/CELL.gds``
     - layout
     - never
   * - ``build/views/``
     - the schematics, LEF, Liberty and Verilog as the build has just made them
     - never
   * - ``build/extracted/CELL.spice``
     - extracted netlist, written by ``make extract``
     - never
   * - ``build/characterise/CORNER/``
     - one folder for each ngspice process of the characteriser, with its deck, log and waves
     - never
   * - ``flow/prescaler45/``
     - the routed block's netlist, SDC, ``config.mk``, track, tap and power grid scripts, and ``run.sh``
     - yes
   * - ``build/block/``
     - the routed block's flow folders, written by ``make block``
     - never

Run ``make`` to create the files under ``build/``. The committed views in ``spice/``, ``lef/``, ``lib/`` and ``verilog/`` are copies of ``build/views/``. ``make views`` copies the schematics and LEF into the tree, and ``make views-models`` copies the Liberty files and Verilog that were characterised from them. signoff's rebuilt check fails while a committed view differs from the one just built (a Liberty figure by more than 1%), so a stale view cannot reach a release.

Routing in OpenROAD-flow-scripts
--------------------------------

The block ``prescaler45`` in ``flow/prescaler45/`` shows how bd33 cells are placed and routed with OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform. In its first form, it chains the five dividers from CLK, the TSPC divider first and then the four static ones, each Q driving the next divider's CLK and an output port (``MON[0]`` to ``MON[4]``). The flow adds ``bd33_tap_1`` at both ends of each row and fills the gaps with ``bd33_fill_1``, ``_2`` and ``_4``, so the block uses every row cell of the library. Its two 4/5 prescalers, clock buffer and tie cells follow once the 2/3 stages, buffers and tie cells exist.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Meaning
   * - CLK
     - in
     - input clock, 2.5 ns in ``prescaler45.sdc``
   * - MON[0] to MON[3]
     - out
     - Q of divider n (``div0`` plain, ``div1`` to ``div3`` hardened at 1.0, 1.5 and 2.0), CLK divided by 2, 4, 8 and 16

``make block`` runs the flow in ``build/block/`` and writes the flow's output to ``build/block/flow.txt``. The final database and layout are ``build/block/results/ihp-sg13g2/prescaler45/base/6_final.odb`` and ``6_final.gds``, which the ``[routed]`` table of ``signoff/bd33.toml`` names. ``make test`` runs ``flow/check_rows.tcl`` on the final database in OpenROAD, and it fails unless every floorplan row uses ``bd33_site``. It also fails on a database that is missing, cannot be read or has no rows. In the CI run at 0a86256 (``taskset -c 0,1 bash .ci/run`` on a clean clone), ``make block`` took 25 s.

What the design's config.mk must set
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow reads the design's ``config.mk`` first and the platform's after it. The platform assigns the placement site, the tie cells, the minimum buffer and the ABC driver with a plain ``=``, so your file must set these with ``override``. Otherwise your rows come out on the kit's 3.78 um ``CoreSite``. Because no kit LEF other than the technology LEF is loaded, a missing override stops the floorplan with IFP-0018 (unable to find site CoreSite) rather than placing kit rows. This was seen in a run of the floorplan with the ``override`` taken off ``PLACE_SITE``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Value in ``prescaler45``
     - Reason
   * - ``PLACE_SITE`` (override)
     - ``bd33_site``
     - the platform sets ``CoreSite``
   * - ``TIEHI_CELL_AND_PORT``, ``TIELO_CELL_AND_PORT``, ``MIN_BUF_CELL_AND_PORTS``, ``ABC_DRIVER_CELL`` (override)
     - ``bd33_tiehi_1 Y``, ``bd33_tielo_1 Y``, ``bd33_buf_1 A X``, ``bd33_buf_4``
     - the platform names sg13g2 cells. These bd33 cells are planned and not built yet, and every step that would look them up is turned off (see below).
   * - ``DONT_USE_CELLS`` (override)
     - empty
     - the platform appends kit cells, and none is loaded
   * - ``SC_LEF``, ``ADDITIONAL_LEFS``
     - ``lef/bd33_site.lef``, ``lef/bd33.lef``
     - the site must be read before the cells. ``TECH_LEF`` stays the kit's.
   * - ``LIB_FILES``, ``GDS_FILES``
     - ``lib/bd33_typ_3p30V_25C.lib``, ``build/gds/bd33_*.gds``
     - only bd33 views, so no 1.2 V sg13g2 cell can enter a 3.3 V row
   * - ``DIE_AREA``, ``CORE_AREA``
     - 48.00 by 33.60 um, core from (4.80, 6.72) to (43.68, 26.88)
     - the floorplan moves the core's lower edge up to a whole row height (IFP-0028), so give it on a multiple of 6.72 um and its left edge on a multiple of 0.48 um, which keeps the tracks on the cells' grid. The core is 81 sites wide, so that the gaps the placer leaves take ``bd33_fill_1`` and ``bd33_fill_2`` as well as ``bd33_fill_4``. Which width does that depends on the dividers' widths, so check the fill cells in ``6_final.def`` when a divider changes width
   * - ``MAKE_TRACKS``
     - ``flow/prescaler45/make_tracks.tcl``
     - tracks at x = 0.24 + 0.48 i um and y = 0.21 + 0.42 j um on Metal1 to Metal5
   * - ``TAPCELL_TCL``
     - ``flow/prescaler45/tapcell.tcl``
     - ``place_endcaps`` puts ``bd33_tap_1`` at both ends of every row. The platform's script only cuts rows.
   * - ``PDN_TCL``
     - ``flow/prescaler45/pdn.tcl``
     - Metal1 followpins over the cells' rails, 1.22 um wide so that they stay inside the outer rows' rails, and TopMetal1 straps every 7.2 um, which reach the die edge and are the block's supply pins
   * - ``FILL_CELLS``
     - ``bd33_fill_1 bd33_fill_2 bd33_fill_4``
     - the platform fills with sg13g2 cells

Steps that are turned off
~~~~~~~~~~~~~~~~~~~~~~~~~

The flow inserts buffers, tie cells and diodes in several steps, and bd33 has none of these cells yet, while a 1.2 V sg13g2 cell cannot sit in a 3.3 V row. Each such step is therefore turned off. The resizer and the clock tree have no switch in the flow, so ``flow/prescaler45/run.sh`` runs the flow's steps one by one and carries the placement past those two steps unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Step
     - Turned off by
     - What it would do
   * - synthesis
     - ``SYNTH_NETLIST_FILES``, the structural netlist taken as it is
     - map constants to tie cells and insert buffers
   * - tie fanout repair at floorplan
     - ``SKIP_REPAIR_TIE_FANOUT = 1``
     - place tie cells
   * - timing repair at floorplan
     - ``REMOVE_ABC_BUFFERS = 1``, which removes buffers (there are none) in place of the repair
     - resize and buffer
   * - port buffering
     - ``DONT_BUFFER_PORTS = 1``
     - buffer every port
   * - timing-driven global placement
     - ``GPL_TIMING_DRIVEN = 0``
     - resize while placing; it stops with RSZ-0022 (no buffers found)
   * - resizer after placement
     - ``run.sh`` copies ``3_3_place_gp.odb`` to ``3_4_place_resized.odb``
     - buffer and resize; it stops with RSZ-0022
   * - clock tree synthesis
     - ``run.sh`` copies ``3_place.odb`` and ``3_place.sdc`` to ``4_1_cts.odb`` and ``4_cts.sdc``
     - build a buffered tree. CLK drives one divider and each Q the next, so no net needs one.
   * - repair after global routing
     - ``SKIP_INCREMENTAL_REPAIR = 1``
     - buffer and resize
   * - power recovery
     - ``RECOVER_POWER = 0``
     - swap cells for smaller ones of the same function, such as a hardened divider for a plain one
   * - antenna repair
     - ``SKIP_ANTENNA_REPAIR = 1``, ``SKIP_ANTENNA_REPAIR_POST_DRT = 1``
     - insert the kit's diode cells
   * - metal density fill
     - ``USE_FILL`` left at 0
     - add fill shapes, which the block does not need for signoff's checks

With antenna repair off, the router's own antenna check still runs and found no violation (``5_2_route.log``). signoff's routed check does not judge the block's timing, antennas or density, and says so in its note.

The block
~~~~~~~~~

These figures come from the flow's reports and signoff's routed check on the block that ``make block`` built with the 24- and 37-site dividers.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - die
     - 48.00 um by 33.60 um, 1612.8 um2
   * - core
     - 38.88 um by 20.16 um (three rows), 783.8 um2
   * - cells
     - 39: 4 dividers, 6 ``bd33_tap_1`` and 29 fill cells (4 ``bd33_fill_1``, 1 ``bd33_fill_2`` and 24 ``bd33_fill_4``)
   * - cell area without fill
     - 454.8 um2
   * - utilisation
     - 58.0%
   * - routed wire
     - 84 um on Metal2 and Metal3, with 19 vias
   * - DRC and LVS
     - no violation in the kit's KLayout deck, and 120 devices matched, in signoff's routed check

Cells built so far
------------------

Every cell also has the supply ports VDD and VSS.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Cell
     - Function
     - Ports
   * - ``bd33_div2_1``
     - static master-slave divide-by-2, plain
     - CLK, Q
   * - ``bd33_div2h10_1``
     - the same divider hardened in four steps: ``split_feedback``, ``parallel_pmos`` and ``stacked_nmos`` set, and ``clock_buffer`` 2. The lower-latch PMOS (``lower_pmos_ratio``) stays at 1.0 times the plain width
     - CLK, Q
   * - ``bd33_div2h15_1``
     - as ``bd33_div2h10_1``, and in a fifth step, ``lower_pmos_ratio`` 1.5
     - CLK, Q
   * - ``bd33_div2h20_1``
     - as ``bd33_div2h10_1``, and in a fifth step, ``lower_pmos_ratio`` 2.0
     - CLK, Q
   * - ``bd33_div2t_1``
     - true single-phase clock (TSPC) divide-by-2, which holds its state on floating nodes (see The TSPC divider)
     - CLK, Q
   * - ``bd33_tap_1``
     - substrate and well tie, row end
     - none
   * - ``bd33_fill_1``, ``bd33_fill_2``, ``bd33_fill_4``
     - rails only, with the wells and the tap implant under the rails so that the neighbours' taps stay enclosed
     - none

The five dividers have the same ports and function, so you can exchange them in a netlist without other changes. Note that the TSPC divider needs a running clock, because it keeps its state on floating nodes.

The widths below are the cells' SIZE in the LEF that ``make cells`` wrote at commit d81897d. The areas are the figures ``CELL.area_um2`` of ``signoff run signoff/bd33.toml --only drc,lvs`` on that build.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Width (um)
     - Sites
     - Area (um2)
   * - ``bd33_div2_1``
     - 11.52
     - 24
     - 77.41
   * - ``bd33_div2h10_1``, ``bd33_div2h15_1``, ``bd33_div2h20_1``
     - 17.76
     - 37
     - 119.35
   * - ``bd33_div2t_1``
     - 9.60
     - 20
     - 64.51
   * - ``bd33_tap_1``, ``bd33_fill_1``
     - 0.48
     - 1
     - 3.23
   * - ``bd33_fill_2``
     - 0.96
     - 2
     - 6.45
   * - ``bd33_fill_4``
     - 1.92
     - 4
     - 12.90

The row of ``bd33_div2t_1`` is from the build at commit 5841815 and the drc and lvs run on it. A hardened divider is 54% larger than the plain one. Most of the difference is the stacked feedback NMOS, which is drawn as two stacks side by side in each latch (see The hardening steps), because a 1.62 um NMOS does not fit one column (see Transistor columns). The three hardened cells share one width, because the wider feedback PMOS devices fit the row's height without another column.

The divide-by-2 dividers
------------------------

Q toggles on each rising edge of CLK, so it runs at half the clock frequency. The dividers have no reset, and their phase after power-up is undefined. The Verilog model starts from Q = 0, and the Liberty files take the same state 0 (Q = 0 with CLK low). signoff's ``start`` key in ``signoff/bd33.toml`` sets each divider's latch nets and ``qm`` to that state when its checks simulate the cell. If your design needs a known phase, do not rely on the power-up state.

The function of each extracted divider is judged by signoff's logic check, which compares the transistors in ngspice with the Verilog model and the Liberty function at both corners.

Each divider contains a local clock buffer, two latches and two inverters from ``s_y``. The buffer makes ``clkb`` (the inverse of CLK) and ``clkp`` (the inverse of ``clkb``). The master latch is open while CLK is low and takes ``qm`` through a transmission gate. ``qm`` has the same level as Q, but a second inverter of its own drives it, so the master's input gate does not open onto Q. The slave latch is open while CLK is high and takes ``m_y`` from the master. Each latch has an input transmission gate into its node x, an upper inverter from x to y, and a clocked feedback path from y back to x that is enabled while the latch is shut. The output inverter drives Q from ``s_y`` and no other device connects to Q, so the load you connect to Q does not sit on a storage node and Q is not a node of either latch.

The internal nets have the same names in every variant, so you can compare a hardened node with the plain node of the same name.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Net
     - Node
     - Present in
   * - ``m_x``, ``s_x``
     - latch input node of the master and the slave (storage)
     - every divider
   * - ``m_y``, ``s_y``
     - upper inverter output of the master and the slave (storage)
     - every divider
   * - ``clkb``, ``clkp``
     - local clock phases
     - every divider
   * - ``qm``
     - output of the second inverter from ``s_y``, the master's input (a copy of Q)
     - every divider
   * - ``m_fn``, ``m_fp``, ``s_fn``, ``s_fp``
     - inner nodes of the clocked tri-state feedback inverter
     - ``split_feedback`` off
   * - ``m_f``, ``s_f``
     - output of the split feedback inverter
     - ``split_feedback`` on
   * - ``m_fs``, ``s_fs``, ``m_fsb``, ``s_fsb``
     - node between the stacked feedback NMOS devices, in the first and the second stack
     - ``stacked_nmos`` on

The TSPC divider
----------------

``bd33_div2t_1`` is the nine-transistor true single-phase clock flip-flop of Yuan and Svensson (High-speed CMOS circuit technique, IEEE JSSC, February 1989) with its inverted output fed back as its data input. Like the static dividers, it buffers CLK through two inverters (``clkb``, then ``clkp``) and clocks the flip-flop from ``clkp`` alone. The buffer sharpens a slow CLK edge. On the bare flip-flop, a slow edge keeps the clocked NMOS and PMOS of a stage on together, and data can race through.

The flip-flop has three stages. The first stage makes ``a`` from ``qb`` while CLK is low and is shut while CLK is high. The second stage precharges ``b`` to VDD while CLK is low and pulls it down while CLK is high if ``a`` is high. The third stage drives ``qb`` from ``b`` while CLK is high and is shut while CLK is low. Each rising CLK edge therefore inverts ``qb``, and Q follows as its inverse. ``qb`` itself is the data input of the first stage. A separate inverter for the feedback, as ``qm`` is in the static dividers, would put an even number of inversions in the loop and the cell would not divide. The load you connect to Q still never reaches a storing node, because the output inverter drives Q from ``qb`` and no other device connects to Q.

A storing node is a net that drives a gate and is joined to neither rail in some CLK level, so it holds its level on its own capacitance. The table gives each storing node and the CLK level in which it floats. In the other level the node is driven. ``a`` floats only while ``qb`` is low, and ``b`` only while ``a`` is low. The inner nodes of the series stacks (``a_p``, ``b_n``, ``qb_n``) also float at times, but they drive no gate, so they hold no state.

.. list-table::
   :header-rows: 1
   :widths: 15 45 20

   * - Net
     - Node
     - Floats while CLK is
   * - ``a``
     - output of the first stage, the second stage's input
     - high
   * - ``b``
     - precharged output of the second stage, the third stage's input
     - high
   * - ``qb``
     - output of the third stage, the first stage's input and the output inverter's input
     - low

The device widths are in the table below, in um. Every gate is 0.45 um long.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Stage
     - NMOS
     - PMOS
   * - clock buffer (``clkb``, ``clkp``)
     - 0.81
     - 1.52
   * - first stage (series PMOS ``a_pd``, ``a_pc``)
     - 0.81
     - 1.52 each
   * - second stage (series NMOS ``b_nd``, ``b_nc``)
     - 0.81 each
     - 0.76
   * - third stage (series NMOS ``qb_nc``, ``qb_nd``)
     - 0.81 each
     - 1.52
   * - output inverter (Q)
     - 0.76
     - 0.76

In the first and the third stage, the clocked device of the series pair sits next to the stage's output, so the output never shares charge with the pair's inner node while it floats. In the second stage the clocked NMOS sits at VSS, so the NMOS driven by ``a`` parts ``b`` from the inner node whenever ``b`` floats.

signoff's ``start`` key sets ``qb`` to VDD, ``a`` to 0 and ``b`` to VDD, which is state 0 (Q = 0 with CLK low). ``python -m blaze_divider.tspc_run`` runs the schematic from a VDD ramp at power-up at both corners, with 20 ps and 2 ns CLK edges, 2 fF and 80 fF on Q and a 100 MHz and a 10 MHz clock, and checks over 24 CLK cycles that Q toggles on every rising edge and holds over every falling edge. In the run at commit 5841815, all 16 combinations divided.

The TSPC divider is characterised like the static dividers, and its figures stand beside theirs under Timing and power models. A divider that stores on floating nodes has a longest clock phase as well as a shortest, and Liberty has no attribute for it, so it is given here beside the minimum period. The bench ``tspc_phases`` (``python -m blaze_divider.tspc.phases``) runs CLK at a 20 ns period from Q = 0, holds it high or low for a time T, and runs it again for four periods. The cell passes when Q has toggled exactly once on every rising edge, counted from the start, and stands within 10% of VDD of the rail that the count predicts before each rising edge. T doubles from 10 ns until a run fails and is then halved down to 5% of its lower end, with at most 30 runs, up to a ceiling of 100 us. Each phase is held with 20 ps and with 2 ns CLK edges and with Q at 0 and at 1, and the shorter of the two levels of Q is stated. A row for each phase and edge requires at least 1 us at both corners, so the cell serves any clock above 500 kHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Minimum period (ns)
     - Longest CLK high, 20 ps and 2 ns edges
     - Longest CLK low, 20 ps and 2 ns edges
   * - typ
     - 0.324
     - at least 100 us
     - at least 100 us
   * - slow
     - 0.476
     - at least 100 us
     - at least 100 us

The longest phases come from ``signoff sim`` of ``tspc_phases`` at both corners at 86680ac. Every search reached the ceiling, so the cell held each phase for at least 100 us. A corner took about 9.5 minutes on one core. The minimum periods are at 0.02 ns slew and 2 fF, from the Liberty files.

The same bench finds the highest CLK frequency at which each divider still divides, with 20 ps edges and 2 fF on Q, and prints the TSPC's over plain's as the stretch row ``tspc_toggle``, whose target at slow is twice. In the same runs the TSPC divided up to 1,862 MHz at slow and 2,768 MHz at typ, and plain up to 1,004 MHz and 1,600 MHz, so the ratio came out at 1.82 at slow, short of the target. The ratio takes the TSPC's highest passing frequency over plain's lowest failing one. The frequency search runs with 20 ps edges only, because 2 ns edges bound the clock's frequency by themselves. With 2 ns edges the cell is held to the same toggling rule in every regular period of the phase searches, which is where a bare TSPC failed (see the design review's finding T2).

The layout places Q and the output inverter first, then the three stages and then the clock buffer, so CLK is near the cell's right side and Q at its left side. ``qb`` runs back from the third stage to the first stage and the output inverter along the middle poly row. The columns that it crosses keep their NMOS gates on the two lower poly rows and their PMOS gates on the two upper rows.

Timing and power models
-----------------------

The Liberty files describe each divider as a flip-flop whose next state is its own inverse (``ff (IQ, IQN)`` clocked on CLK, Q = IQ). They are written from ngspice runs on ``build/extracted/CELL.spice``, which is the netlist that signoff's checks simulate, with the kit's thick-oxide models at each corner. Every point of one cell's delay, slew and energy tables runs in one ngspice process, and so does each constraint table's nine searches, so the models are loaded once for many runs. The four leakage states run as one operating point of four copies of the cell, each with its own supply.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20 35

   * - Corner
     - Process
     - VDD
     - Temperature
     - File
   * - typ
     - tt
     - 3.3 V
     - 25 C
     - ``lib/bd33_typ_3p30V_25C.lib``
   * - slow
     - ss
     - 3.0 V
     - 125 C
     - ``lib/bd33_slow_3p00V_125C.lib``

Every figure is measured from state 0 with an ideal source on CLK whose edges are straight ramps, as signoff drives the cell. The definitions are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - CLK to Q delay and slew
     - From CLK crossing 50% of the swing to Q crossing 50%, and Q's time from 20% to 80%. The tables have five input slews (0.02, 0.1, 0.3, 0.8 and 2 ns, from 20% to 80%) by five loads on Q (2, 6, 15, 35 and 80 fF). Where a table bends by more than 10% at a point, points are added on both sides of it, up to eight on an axis.
   * - Internal energy
     - The energy that VDD delivers at an edge, with the standing current taken out. Q's ``rise_power`` is the CLK rise that raises Q less the load's C V\ :sup:`2`, and its ``fall_power`` is the CLK rise that lowers Q. CLK's ``fall_power`` is the falling CLK edge, which leaves Q where it is.
   * - Pin capacitance
     - The charge that the CLK source delivers over the swing, with a 50 ps edge and 2 fF on Q.
   * - Leakage
     - The DC power of the supply and CLK in each of the four states of CLK and Q, at gmin 1e-15. ``cell_leakage_power`` is their mean. An operating point lets the TSPC divider's floating nets drift to either rail, so its states are held with ``.ic`` through the operating point and the currents are read 10 ns later. On the static plain divider, that method and the operating point agreed within 0.01% in all four states at both corners. signoff's arcs check takes its own leakage from an operating point, which loses two of the TSPC divider's states to a current through a stage whose floating input settles between the rails, so its TSPC leakage items stand in ``signoff/pending`` as a tool item. ``tests/test_floating_leakage.py`` repeats the comparison on the static plain divider and checks that the TSPC divider keeps every state.
   * - Minimum pulse width
     - The shortest high (``rise_constraint``) and low (``fall_constraint``) CLK pulse, from 50% to 50%, after which Q has toggled and every latch net lies within 10% of its rail. It is searched from both levels of Q, and the longer is stated. Where the cell works even with a pulse as short as its edges allow, that pulse is stated.
   * - Minimum period
     - The shortest CLK period, at 50% duty, at which Q crosses 50% once in each of four periods and the cell settles in the right state.

The pulse width and period tables have three slews (0.02, 0.3 and 2 ns) by three loads (2, 15 and 80 fF). Each search starts from the result next to it and stops within 1 ps or 2%. Q's ``max_capacitance`` is the last load, 80 fF. The tap and fill cells appear with their area and rails only, and are marked ``dont_use`` and ``dont_touch``.

The table below gives each divider's figures at 0.1 ns input slew and 6 fF load. Delay is CLK to Q rise / fall. Energy is the internal energy of one CLK period (a Q toggle and a CLK fall), without the load's own. Pulse widths and periods are at 0.02 ns slew and 2 fF. The static dividers' figures come from the Liberty files committed with the denser layouts (merged at cd6a29d), which ``make liberty-typ`` and ``make liberty-slow`` wrote from those cells and that characteriser. The TSPC divider's come from the Liberty files that the same targets wrote at b2e42b9, in which the static dividers' figures did not change.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 10 10 12 12 18

   * - Cell
     - Corner
     - Delay (ns)
     - Energy (pJ)
     - Leakage (pW)
     - High pulse (ns)
     - Low pulse (ns)
     - Minimum period (ns)
   * - ``bd33_div2_1``
     - typ
     - 0.499 / 0.548
     - 0.562
     - 2.86
     - 0.195
     - 0.300
     - 0.613
   * - ``bd33_div2_1``
     - slow
     - 0.756 / 0.845
     - 0.453
     - 338
     - 0.283
     - 0.483
     - 0.987
   * - ``bd33_div2h10_1``
     - typ
     - 0.571 / 0.472
     - 0.753
     - 3.61
     - 0.287
     - 0.300
     - 0.671
   * - ``bd33_div2h10_1``
     - slow
     - 0.859 / 0.712
     - 0.604
     - 444
     - 0.424
     - 0.483
     - 1.040
   * - ``bd33_div2h15_1``
     - typ
     - 0.577 / 0.486
     - 0.778
     - 3.79
     - 0.283
     - 0.304
     - 0.681
   * - ``bd33_div2h15_1``
     - slow
     - 0.868 / 0.734
     - 0.624
     - 476
     - 0.424
     - 0.490
     - 1.067
   * - ``bd33_div2h20_1``
     - typ
     - 0.583 / 0.502
     - 0.805
     - 3.97
     - 0.283
     - 0.312
     - 0.690
   * - ``bd33_div2h20_1``
     - slow
     - 0.877 / 0.758
     - 0.645
     - 508
     - 0.424
     - 0.505
     - 1.083
   * - ``bd33_div2t_1``
     - typ
     - 0.343 / 0.351
     - 0.340
     - 1.96
     - 0.164
     - 0.180
     - 0.324
   * - ``bd33_div2t_1``
     - slow
     - 0.519 / 0.530
     - 0.271
     - 249
     - 0.255
     - 0.279
     - 0.476

At 100 MHz and typ, with 0.1 ns edges and 2 fF on Q, ``bd33_div2_1`` draws 59 uW from VDD and ``bd33_div2h20_1`` draws 85 uW. These figures come from one ngspice run of each cell in ``tests/test_liberty_figures.py``, which requires them to agree with the power built from the energies above within 3% (they agreed within 0.2% at both corners in a run at 45aebf8). ``tests/test_power.py`` holds the plain cell's power with no load against C V\ :sup:`2` f from its extracted capacitance, and in the same run the simulation lay 12% above the hand figure.

Q is driven only by the output inverter. The master latch takes its input from ``qm``, a second inverter from ``s_y``, so when CLK falls and the master's input gate opens against the master's keeper, the disturbance stays on ``qm`` and never reaches Q. The first drawn dividers fed the master from Q itself, and Q then moved up to 1.07 V off its rail at each falling CLK edge at typ (``bd33_div2_1``, 20 ps edge, 2 fF on Q).

The bench ``quiet`` measures how far Q moves off its rail at a falling CLK edge, on the extracted netlists, and signoff runs it once per corner. Each divider starts with Q at 0 and CLK low and is given two CLK periods, so Q stands at 1 over the first falling edge and at 0 over the second. The move is the largest distance of Q from its rail between the start of a falling CLK edge and the start of the next rising edge. It is taken with 20 ps and 2 ns input slew (20% to 80%) and with 2 fF and 80 fF on Q, and the largest of these eight cases is the figure of the cell. The rows ``quiet_div2_1`` to ``quiet_div2h20_1`` require at most 10% of the corner's VDD, which is 0.33 V at typ and 0.30 V at slow, because Q of one divider is the clock of the next. The bench fails if Q is not settled at its rail when CLK starts to fall or when the next rising edge is due. Every case is written to ``quiet.csv`` in the bench's run folder. In the signoff run of the spec group at commit cd6a29d, on the denser layouts, the largest move was 1.91% of VDD (63 mV) for ``bd33_div2_1`` and 2.21% to 2.35% for the hardened dividers at typ, and 2.07% and 2.42% to 2.56% at slow. Before the denser layouts, in the signoff run of ``make test`` at commit 45aebf8, they read 0.56% (18.5 mV), 0.81% to 0.85%, 0.60% and 0.88% to 0.92%. The rise comes from Q's source/drain column, which now stands beside ``clkp``'s poly pad: in the extracted netlists of ``bd33_div2_1``, the coupling from ``clkp`` to Q grew from 0.10 fF (9e796f0) to 0.46 fF (cd6a29d), while that from ``s_y`` to Q fell from 0.62 fF to 0.19 fF. Before the hardened dividers took clock buffer 2, they read 0.51% to 0.56% (CI run at 0a86256). The fault ``master_from_q`` feeds the master from Q again, and the bench then reads 32.1% at typ. To run the bench outside signoff, give it the four extracted netlists in one file, for example ``python -m blaze_divider.quiet --own --corner typ --netlist cells.spice --dir build/quiet/typ``.

The Verilog models carry ``specify`` path delays ``(posedge CLK => (Q +: ~Q))``. They are the typical table's entries at 0.1 ns input slew and 6 fF load. For any other load or corner, time your design with the Liberty files.

Pulse width and period in OpenSTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA applies each divider's minimum pulse widths and minimum period to CLK, and ``report_check_types -min_pulse_width -min_period`` reports them as it does for the kit's flip-flops. Two parts of each divider's Liberty group are there for OpenSTA:

- Both constraint groups name Q as ``related_output_pin``. OpenSTA then reads the period at the load on Q, which matters because the period grows with it: at typ and 0.02 ns slew, from 0.63 ns at 2 fF to 1.30 ns at 80 fF in the typical file committed at 9e90744. Without it, OpenSTA read the tables at the least load.
- The cell has an internal pin ``clkp``, its buffered clock, with a hold check of 0 against CLK's rising edge. That check can never fail, because ``clkp`` follows CLK through two inverters. It is there because OpenSTA 3.1.0, the version on the build machine, applies a clock pin's ``min_pulse_width`` and ``minimum_period`` groups only where that pin is also the related pin of some other timing check in the cell. A divider has no data pin, so it has no such check. The Liberty files committed up to 9e90744 lacked it, and OpenSTA read their tables and still reported "0.00 required pulse width" and "0.00 min period", met at any clock.

The fourth review got the same zero with the tables rewritten as one-dimensional over the clock's slew, with the kit's CLK pin group of ``sg13g2_dfrbpq_1`` pasted into the divider, and with pin attributes. In the trials of this change, a scalar table gave the zero too, and so did the pin attributes ``min_pulse_width_high`` and ``min_pulse_width_low``. The pin attribute ``min_period`` was applied, but only with the period table taken out, and as one figure for every slew and load. The divider's own CLK pin group, pasted into the kit's flip-flop, was applied. Any check from CLK made OpenSTA apply both groups in the divider: a setup, hold, recovery, skew or non-sequential check, on an added input pin, on Q, on CLK itself or on an internal pin. A ``nochange`` check did not. The internal pin was taken because OpenSTA then reports no other path or check. In a trial on ``bd33_div2_1`` at both corners, signoff's liberty and arcs checks passed with it, and its arcs check printed that it does not simulate the hold on ``clkp``, since no input sequence shows it.

``tests/test_sta_clock.py`` runs OpenSTA on each divider at both corners, at 0.02 ns slew with 2 fF on Q and at 0.3 ns slew with 80 fF. It sets the period, the high time and the low time in turn 10% above and 10% below the Liberty figure. Above must be met and below violated, and OpenSTA's required figure must equal the table's within 0.5 ps. The same test fails on ``tests/cases/unapplied_clock_limits.lib``, the typical file of 9e90744 cut to ``bd33_div2_1``. signoff does not simulate the minimum period; its arcs check simulates each pulse width.

The hardening steps
-------------------

The latch hardening steps come from Improving Soft Error Tolerance of Flip-Flops in a 130 nm Process, Section 5.1. Each step is a parameter of ``LatchSpec`` in ``blaze_divider.latch``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Parameter
     - Values
     - Circuit change
   * - ``lower_pmos_ratio``
     - 1.0, 1.5, 2.0
     - the width of the feedback PMOS devices, as a multiple of the plain cell's (Section 5.1.1)
   * - ``split_feedback``
     - False, True
     - the clocked tri-state inverter in the feedback path becomes an inverter and a transmission gate, so its clocked devices are in parallel (Section 5.1.2)
   * - ``parallel_pmos``
     - False, True
     - a second PMOS in parallel with the upper inverter's PMOS, with the same gate (Section 5.1.3)
   * - ``stacked_nmos``
     - False, True
     - a second NMOS in series with the feedback inverter's NMOS, with the same gate and width (Section 5.1.3)
   * - ``clock_buffer``
     - 1, 2
     - the widths of the local clock buffer, the two inverters that make ``clkb`` and ``clkp``. Buffer 1 has 0.76 um devices. Buffer 2 widens the same devices in the same columns, to 1.52 um PMOS and 0.81 um NMOS, so it takes no more area
   * - ``parallel_pmos_width``
     - um
     - the width of the PMOS that ``parallel_pmos`` adds

The first four parameters change both latches of a divider alike. ``clock_buffer`` changes the clock buffer that both latches share, which the reference study does not harden. The plain cell has every step at its first value. The released hardened cells set all three switches, take buffer 2 and take the three ratios.

In the layouts, the parallel PMOS is drawn as extra width of the upper inverter's PMOS, which is the same device electrically. LVS merges the two parallel devices of the schematic and compares their total width. The split feedback node joins its NMOS and PMOS drains in Metal1. The layouts come from c4m-flexcell's active-column generator on the bd33 canvas. The clock buffer's devices keep their columns at either width. The layout follows each switch on its own (see Transistor columns), so every combination of the switches and ratios can be drawn, with either clock buffer.

The widths are set in ``blaze_divider.latch``. The plain latch keeps 0.76 um for every device (``BASE_WIDTHS``). The hardened latch's own devices take the sizes that the sizing sweep chose (``doc/sizing.rst``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Size
     - Value in the released hardened cells
   * - ``parallel_pmos_width``
     - 0.81 um, which fills the column with the 0.76 um upper PMOS
   * - stacked NMOS (``stack_n``)
     - 0.81 um for each device of the stack
   * - stack fingers (``stack_fingers``)
     - 2, so each latch has two stacks in parallel
   * - clocked NMOS of the split feedback (``clocked_n``)
     - 0.81 um
   * - clock buffer (``clock_buffer``)
     - 2, with 1.52 um PMOS and 0.81 um NMOS devices in both inverters

In the sweep run that started at commit 218ce43 (``make sizing``, with ``qm`` in every schematic), the released sizes gave a least gain over plain of 18.8% for h10, 24.0% for h15 and 29.2% for h20 on the schematics, against a target of 5%. With one stack and the plain latch's widths, h10 lost 0.8%. That sweep ran every variant with clock buffer 1.

The clock buffer was chosen afterwards by a second sweep (``doc/clock_buffer.rst``), which strikes ``clkb`` and ``clkp`` of plain and of the three released latches with each buffer on the phase-slip bench, on the schematics, at both corners and with both pulses. In its run that started at commit e6a0868, buffer 1 gave h10 a least gain of only 1.3% over plain, and buffer 2 gave 44.6% for h10, 57.5% for h15 and 69.1% for h20. Buffer 2 is the first to reach the 5% target, and it costs no area.

The stacked NMOS puts a third device in series in the path that restores x to 0. With one stack, ``s_x`` of ``bd33_div2h10_1`` came out 1 to 5 fC below the plain node after extraction in the bench runs of 2026-12-20 made before the second stack was drawn, both at 0.76 um and at 0.81 um, even though the schematic sweep showed a gain at 0.81 um. The second stack restores that path, and every compared node now beats the plain one at both corners. The two stacks share diffusion, and the columns of their NMOS-only devices have no PMOS diffusion above them. In the slave latch, the second stack sits on the far side of the first stack's VSS column, and its feedback node joins the first in Metal1 between the poly rows. In the master latch, the two stacks run from a VSS column to the feedback node between them and on to a second VSS column. That node is drawn a second time beside the clocked pair, where its NMOS and PMOS drains are joined, and ``m_x`` crosses it in poly into the diffusion break that follows. The two drawings of the node are joined in Metal1 below and above the row that carries ``m_x`` on to the upper inverter. The schematic states the same two stacks, so LVS compares like with like.

The steps pull against each other on the upper inverter's node. A wider feedback PMOS and the split transmission gate both speed the pull-up that completes an upset of y at 1, and only the parallel PMOS resists it. In the released cells y is not the weakest node, probably because it also carries the gates of both stacks. No run has isolated that cause.

Critical charge
---------------

The critical charge (Qcrit) of a storage node is the least charge of a strike that leaves the divider in the other state. The project's benches ``qcrit_h10``, ``qcrit_h15`` and ``qcrit_h20`` measure it on the extracted netlists at both corners, and signoff runs each bench once per corner. Each bench holds one hardened divider against the plain one, so a change to one hardened cell runs only that cell's searches again. The first bench of a run and corner to need one of plain's searches makes it and leaves the bracket in ``qcrit_plain`` beside the benches' run folders (``--share``), and the other benches of that run take it from there, as the phase-slip benches below share plain's nets. Each strike is a current pulse that carries exactly the charge Q.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Pulse
     - Current
     - Parameters
   * - study
     - I(t) = Q * 2/(T*sqrt(pi)) * sqrt(t/T) * exp(-t/T)
     - T = 50 ps, from Improving Soft Error Tolerance of Flip-Flops in a 130 nm Process, Section 4.3
   * - dexp
     - I(t) = Q/(tf - tr) * (exp(-t/tf) - exp(-t/tr))
     - tr = 10 ps, tf = 50 ps

A node at 1 is struck as an NMOS drain, with current from the node to VSS. A node at 0 is struck as a PMOS drain, with current from VDD into the node. Each node is struck in the two (Q, CLK) states in which its latch is opaque, so the master's ``m_x``, ``m_y`` and ``m_f`` are struck with CLK high and the slave's nets with CLK low. Every storage net and ``qm`` is set with ``.ic`` and held through the operating point, CLK is held still, and the strike comes 1 ns after the start of the run. The state is read from the same nets 2 ns after the strike. A read decides the run only when each of these nets is within 10% of VDD of either rail and the x and y nets of each latch stand at opposite rails. Where the first read does not decide, the run is repeated up to 5 ns after the strike and read again 3, 4 and 5 ns after it. The first read that decides is the one used, and the run counts as a flip when any of the nets reads the other level there. A run that no read decides fails its search, and the bench with it. ``qm`` is driven from ``s_y`` in every state, so it stores in none and the static bench does not strike it. ``tests/test_strike.py`` holds that 2,000 fC on ``qm`` leaves both ``bd33_div2_1`` and ``bd33_div2h20_1`` in their state in each of the four states at typ.

Each search first runs with no strike. The state must be there before the strike and must hold, or else the bench fails. A plain node's search starts from a bracket of 0 to 200 fC and doubles the upper end up to 2,000 fC until the node flips. A hardened node's search starts just above the plain node's upper bracket, so its first strike decides the pass mark. A search stops once its bracket is narrower than 0.2 fC or 1% of its lower end, whichever is larger. All runs of one search share one ngspice process with one thread, and the searches fan out over a pool whose size is the cores the bench may use divided by the two corners.

The margin of a hardened node is its lower bracket minus the plain node's upper bracket, and signoff's spec rows ``qcrit_h10_m_x`` to ``qcrit_h20_s_f`` require the least margin over states and pulses to be above 0 at both corners. ``m_f`` and ``s_f`` are held against plain ``m_x`` and ``s_x``. A hardened node that does not flip at 2,000 fC beats every finite plain node. Where both nodes hold at 2,000 fC, the margin is not printed, so the row stays open and never passes.

In the signoff run of the spec group at commit cd6a29d, on the denser layouts, every one of the 18 rows passed at both corners. The least margin was 7.5 fC, on ``m_x`` of ``bd33_div2h10_1`` at the slow corner. Before the denser layouts it was 7.1 fC, on ``s_x`` of the same cell (CI run at 9e796f0); the master's nodes lost 2 fC to 4 fC with their wiring, and the slave's gained up to 1.8 fC. The weakest node of every divider is ``s_x`` while it stores 1, struck with the double exponential.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Weakest node at typ (fC)
     - Weakest node at slow (fC)
   * - ``bd33_div2_1``
     - 34.0
     - 28.3
   * - ``bd33_div2h10_1``
     - 43.7
     - 36.2
   * - ``bd33_div2h15_1``
     - 52.9
     - 43.9
   * - ``bd33_div2h20_1``
     - 61.5
     - 51.3

The figures are lower brackets. ``doc/qcrit.rst`` lists every bracket, plain beside hardened, with each cell's area. ``make report`` writes it from the last signoff run and simulates nothing, so run it after ``make test``. ``make qcrit-all`` runs the same bench outside signoff with the open latch's nodes too, which have no pass mark, and writes them to ``doc/qcrit_open.rst``. It also runs the phase-slip bench below with both pulses and writes ``doc/phase_slip.rst``. The committed copies of these two pages are for the divider layouts at 9e90744, which the denser layouts merged at cd6a29d replaced, so they are not the shipped cells' figures. For the shipped cells, ``doc/qcrit.rst`` gives the critical charge in the states in which each latch is opaque, and the phase slip with the study's pulse. ``make sizing`` reruns the sizing sweep on the schematics and writes ``doc/sizing.rst`` and ``doc/clock_buffer.rst``.

The TSPC divider ``bd33_div2t_1`` has a bench of its own, ``python -m blaze_divider.qcrit.tspc``, which takes the same settings from signoff as the divide-by-2 bench (or ``--own --corner typ`` outside it). Its storing nodes ``a`` and ``b`` are struck in the two states with CLK high and ``qb`` in the two states with CLK low, with both pulses and the same search, ceiling, resolution and run limit as the static dividers. The static read-out does not fit a node that floats. A strike that partly discharges such a node leaves it between the rails, because nothing restores it while CLK stands still, so every run near the critical charge would be undecided. The bench therefore holds CLK for 20 ns after the strike and then clocks the cell on. The hold is that long because a partly raised ``a`` keeps pulling ``b`` down for as long as CLK stays high. In a trial at typ with the study's pulse, a 2 ns hold gave ``a`` a bracket 0.4 fC higher than 20 ns or 200 ns did. A state with CLK low gets a rising edge, and a state with CLK high gets a falling edge and a rising edge 5 ns later. CLK then runs with 5 ns levels and 20 ps edges.

Q and ``qb`` are driven while CLK is high, so the bench reads them 4 ns after each rising edge. A run holds when Q has toggled once on every rising edge since the state was set, and it counts as a flip when the divider has lost or gained a toggle. A read decides the run only when Q and ``qb`` are within 10% of VDD of opposite rails. Otherwise the run is read again one CLK period later, up to four reads. Each period passes the state once more through the first stage and the third stage, which brings a level that a partly discharged ``b`` left between the rails back to a rail. A run that no read decides fails the bench, and so does a control run with no strike in which Q does not toggle on every rising edge. The bench prints the run count and one figure per node, the least lower bracket over its states and pulses, and writes every bracket to ``qcrit_tspc.csv`` in its run folder. These figures have no pass mark, because the library has no hardened TSPC divider. ``doc/qcrit.rst`` gives them beside the plain divider's weakest node. In the signoff run of the TSPC's branch at 85d86a2, the least lower brackets were 2.0 fC on ``a`` (Q = 1 with CLK high) at both corners, 9.2 fC on ``b`` and 14.1 fC on ``qb`` at slow, against 28.3 fC for the static plain divider's weakest node. A strike of about 2 fC on ``a`` while CLK is high and Q is 1 costs the TSPC divider its phase, so use it where speed matters more than upsets, and a static divider where a strike must not slip the phase.

This bench strikes while CLK stands still. The strikes that reach the divider's phase while CLK runs are the phase-slip bench's, in the next section.

Phase slip
----------

A strike can also cost you the divider's phase while CLK runs, in three ways that the critical-charge bench does not see. A strike on the local clock nets toggles the divider with no CLK edge, a strike on an open latch that the divider survives can still put a false edge on Q for the next divider, and a strike on the master shortly before it closes is captured by the edge. The benches ``slip_clock_h10``, ``slip_clock_h15`` and ``slip_clock_h20`` (``clkb`` and ``clkp``) and ``slip_latch_h10``, ``slip_latch_h15`` and ``slip_latch_h20`` (``qm`` and the latch nets) measure these on the extracted netlists with the study's pulse. Each bench strikes plain and one hardened divider, so a fault in one hardened cell runs only that cell's benches again, and signoff runs each bench once per corner.

Each run drives CLK with 50 ps edges (20% to 80%) and a 3 ns period, and the struck divider's Q clocks a second divider of the same cell, which drives 2 fF. For each net, one unstruck run starts both dividers from Q = 0 with CLK low, set with ``.ic``, and their first rising CLK edge comes at 1 ns. The unstruck pair must divide at every read, or the bench fails. Each struck run then starts from the unstruck run's state 100 ps before the window of its strike time, and never within 20 ps of a CLK edge. Every node of both dividers is held at its voltage in the unstruck run with ``.ic`` through the operating point, and CLK is shifted to match.

A struck run is read 0.3 ns before the first rising CLK edge that comes after the first CLK edge following the strike. No read comes earlier, because a long strike on ``clkb`` can merge with that edge. A read decides the run only when every latch net and ``qm`` of both dividers, Q and the second divider's output are within 10% of VDD of a rail and each latch's x and y stand at opposite rails. Otherwise the run goes on and is read before each later rising edge, up to three periods after the rising edge nearest to two periods after the strike, and a run that no read decides fails the bench. The run counts as a slip when Q or the second divider's output differs from the unstruck run at the read that decides it. Once a read decides, Q and the second divider's output fix the state of both dividers, so a later read would give the same phase.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Nets
     - Strike times
     - Levels of the struck net
   * - ``clkb``, ``clkp``
     - mid-way through the first CLK high phase and the first CLK low phase, each stretched to 4 ns for these runs
     - both CLK levels
   * - ``qm``, ``m_x``, ``m_y``, ``m_f``
     - the window before the master closes at the first and at the second rising CLK edge
     - Q = 0 and Q = 1 before the edge
   * - ``s_x``, ``s_y``, ``s_f``
     - the window before the slave closes at the first and at the second falling CLK edge
     - Q = 1 and Q = 0 while CLK is high

A latch closes when ``clkp`` crosses mid-supply after the CLK edge, and each window runs from that closing instant back by one CLK to Q delay (the greater of Q's rise and fall delays). Both are read from the unstruck run of the same cell at the same corner, so the window follows each cell's own clock buffer. The window is stepped at 25 ps or less, and the step is then halved twice around the least strike time. The first strike time of a net is searched as in the critical-charge bench. Each later time is first run once at the lower end of the least bracket so far. Where that run slips, the search steps down from that charge, first by a tenth of it and then by twice the step before, until a charge holds, and then halves the bracket to the resolution. A window is entered at the offset before its end of the least found so far, and a hardened net's first window at that of plain's least on the net it is held against, because a dip sits at much the same place before the closing instant in both windows and in every cell. The other times follow from both ends inwards. This order changes how many runs a net takes, not its least. All runs of one net share one ngspice process, which loads one deck for each window.

Each level of a clock net is scanned on its own, up from 5 fC in steps of the square root of two, and the scan's bracket is then halved to the same resolution. A scan stops at the least charge found so far on the net, because no charge above it can lower the net's least. The clock nets' phases are stretched because, at slow with the 3 ns period, a strike on ``clkb`` mid-way through CLK low (0.75 ns before the next edge) held ``clkb`` past that edge, so the edge made no toggle of its own and the strike slipped nothing. In a probe of the plain cell at slow with 3 ns periods, such a strike slipped at no charge from 30 fC to 200 fC. With 4 ns phases it slips from 56.1 fC.

Every bench needs plain's least on each net that it compares. The first bench of a run and corner to need one of plain's nets strikes it and leaves the outcome in ``slip_plain`` beside the benches' run folders (``--share``), and every other bench of that run and corner takes it from there, or waits while it is being made. So each of plain's nets is struck once per run and corner. An outcome is kept under a key of plain's extracted netlist, the corner's header, the net, the pulse and the package's own sources, and signoff empties its run folder before each run, so no bench takes an outcome of another circuit, corner or version of the bench. Each bench's ``phase_slip.csv`` holds plain's strike times as well, and ``make report`` checks that every bench that holds a plain net holds the same least for it.

The rows ``slip_h10_clkb`` to ``slip_h20_s_f`` hold each hardened net against the plain net of the same name, at both corners. The hardened net's least lower bracket over its strike times must exceed the plain net's least upper bracket. ``m_f`` and ``s_f`` are held against plain ``m_x`` and ``s_x``, the nodes that the plain tri-state drives. A hardened net that does not slip at 2,000 fC beats every finite plain net, and where both hold at 2,000 fC the figure is not printed and the row stays open.

In the signoff run of the spec group at commit cd6a29d, on the denser layouts, all 27 rows passed at both corners. The least margin was 0.37 fC, on ``qm`` of ``bd33_div2h10_1`` at slow, less than the search's resolution there, though the two brackets do not overlap. Before the denser layouts it was 2.6 fC (CI run at b8e9565). ``qm`` is the same inverter in every divider, and its margins are the smallest (0.37 fC to 3.8 fC). The weakest net of every divider is ``m_x``, struck 124 ps to 271 ps before the master closes. In plain at typ, that is 18.1 fC, half of the 36.5 fC that ``m_x`` needs while it stores.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Cell
     - Least phase-slip charge at typ (fC)
     - Least phase-slip charge at slow (fC)
   * - ``bd33_div2_1``
     - 18.1 (``m_x``, 150 ps before the first rising edge closes the master)
     - 13.8 (``m_x``, 208 ps before the first)
   * - ``bd33_div2h10_1``
     - 32.9 (``m_x``, 196 ps before the second)
     - 26.4 (``m_x``, 271 ps before the second)
   * - ``bd33_div2h15_1``
     - 34.7 (``m_x``, 124 ps before the first)
     - 27.0 (``m_x``, 174 ps before the first)
   * - ``bd33_div2h20_1``
     - 35.2 (``m_x``, 125 ps before the first)
     - 27.6 (``m_x``, 171 ps before the first)

The figures are lower brackets, with the study's pulse. On the clock nets, plain slips at 65.4 fC (``clkp``) at typ and 55.0 fC (``clkp``) at slow, and the hardened dividers' least is 94.0 fC or more at typ and 75.6 fC or more at slow. ``doc/qcrit.rst`` gives every net's least, with the case and strike time that set it, and ``make report`` writes it from the last signoff run. Each bench writes every strike time, with its bracket or its one run, to ``phase_slip.csv`` in its run folder.

The option ``--from-power-up`` starts every struck run from power-up instead and reads it near two periods after the strike, as the first version of the bench did. Both ways ran at commit 1377a7d on the same extracted netlists, bench after bench, with four runs at once on one machine of eight cores. All 54 figures (27 rows at two corners) agreed within the search's resolution, 0.2 fC or 1% of the lower bracket, whichever is larger. The largest difference was 2.07 fC on ``clkp`` of ``bd33_div2h20_1`` at typ, where the resolution is 2.16 fC. The restarted runs took 65.5 core-minutes for 5,812 runs, and the runs from power-up 81.7 for 5,796. The figures of the CI run at b8e9565 also agree within the resolution with those of the first version of the bench, run at 77d9ac3 on the same netlists, the largest difference being 0.95 of the resolution. ``tests/test_phase_slip.py`` strikes plain ``m_x`` at typ 149 ps before the master closes in both ways and requires the same bracket.

The six benches made 5,161 runs and took 57.0 core-minutes at both corners in the clean-clone CI run at 9e796f0 under ``taskset -c 0,1``, by their own count of ngspice's CPU time, and the whole run took 66 min 46 s, with the two cores busy for 93% of it. The CI run at b8e9565 made the same runs in 61.0 core-minutes and took 70 min 45 s. In the CI run at 05749be, before each window was entered where the least lies, they made 5,800 runs in 53.5 core-minutes and the whole run took 65 min 4 s. The machine ran slower during the later run, so the core-minutes do not compare: the characterisation of the same cells took 1,037 s against 696 s. The plan gives the benches 6 wall minutes on two cores, about 12 core-minutes, so they are still over their share, and ``signoff/pending`` lists the overrun. Most of a run is the strike itself. ngspice puts a breakpoint at each of the pulse's 41 corners, so a restarted run of 3 ns takes about 266 time points, some 180 of them at those corners, and evaluating the devices takes most of each. About half of all runs are the single run at each 25 ps strike time, which no search can save.

``make qcrit-all`` also strikes the clock nets across each phase of the regular 3 ns clock (``--phases``). Each net is struck in four windows, CLK high and CLK low with Q at 1 and with Q at 0, each from 50 ps after the net's own mid-supply crossing into its level to 50 ps before its next crossing. The net's own crossings are taken from the unstruck run, because ``clkp`` crosses about 0.3 ns after CLK at slow and would still stand at its old level early in CLK's phase. Each window is stepped at 250 ps or less and refined twice around the least, and its first time is scanned as the stretched phases are. In a run at df9d56d with the study's pulse, plain ``clkp`` slipped at 56.6 fC at slow, 0.75 ns after the first rising CLK edge with Q at 1, below the 58.4 fC of the stretched phase, and at 65.5 fC at typ, 0.45 ns after that edge. Plain ``clkb`` slipped at 65.1 fC at typ, 0.38 ns after the first falling edge, below its 67.2 fC, and kept its 56.1 fC at slow. No hardened clock net slipped below its stretched-phase least, so these windows raise the margin of every clock row. They took 1,774 runs for the eight clock nets at both corners, against about 610 without them, which is why signoff's benches leave them out for now.

Note these limits of the bench:

- A later strike time of a latch net is run once at the least charge so far. A time at which the phase slips only over a band of charge that lies wholly below that charge would not be found. ``tests/test_phase_slip.py`` keeps this case as an expected failure.
- A window ends at the closing instant. At both corners, the least of ``s_y`` in every divider and of ``s_f`` in every hardened one sits at that end, and so does that of ``m_f`` in h15 and h20 at slow, so a strike just after it may need less charge. Neither this bench nor the critical-charge bench, whose CLK stands still, strikes there.
- In signoff the clock nets are struck at one time per CLK level, mid-way through a 4 ns phase. On the denser layout (cd6a29d), plain ``clkb`` at typ holds 2.5 fC more there (66.8 fC) than the least that the whole-phase windows find (64.3 fC, CLK low with Q at 1), in a run of the bench on plain's four clock cases at that commit. ``clkp`` at typ and both nets at slow came out equal. ``tests/test_phase_slip.py`` keeps the ``clkb`` case as an expected failure of the signoff bench. On the 25-site plain cell, the same gap showed on ``clkp`` at slow, where a random draw slipped it at 56.6 fC, and that case now passes.
- A restarted run holds every node of both dividers at its voltage in the unstruck run, but the devices' own internal nodes start from the operating point at those voltages, not from the unstruck run.

The fault ``weak_clock_pmos`` leaves the plain 0.76 um PMOS in the hardened ``clkb`` inverter, and ``slip_h10_clkb`` then fails by 2.2 fC at typ and 3.1 fC at slow. The fault ``plain_clock_buffer`` gives the hardened dividers all of clock buffer 1, and it is not caught: ``slip_h15_clkb`` keeps 7.3 fC at typ and 5.9 fC at slow, because the hardened latches load ``clkb`` more. It stands in ``signoff/pending`` as a listed miss. Both figures come from the fault runs of ``make test`` at df9d56d and of the CI run at b8e9565, which agree, and each fault ran only its own cell's clock bench again.

To run the benches outside signoff, give them the four extracted netlists in one file, for example ``python -m blaze_divider.slip.bench --own --corner typ --netlist cells.spice --dir build/slip/typ``. ``--nets clock`` or ``--nets latch`` strikes one group, ``--cell`` strikes plain and one hardened divider, ``--share FOLDER`` takes plain's nets from other runs of the bench with the same folder, ``--pulses study,dexp`` adds the double exponential, and ``--phases`` adds the whole-phase windows of the clock nets.

The step study
--------------

The released hardened cells set all three switches at once, so the step study measures each switch on extracted layouts against the same cell without it, as the reference study measures its steps one by one. It has a sign-off configuration of its own, ``signoff/bd33_steps.toml``, which includes the locked ``signoff/bd33_steps.limits.toml`` with the typical, slow and fast (ff, 3.6 V, -40 C) corners. ``make`` draws its cells into ``build/steps/`` with the same generator as the library, ``make test`` runs signoff on it after the library, and none of these cells enters ``lef/``, ``lib/`` or ``verilog/``.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Study cell
     - Circuit
     - Sites
   * - ``bd33_step_all15``
     - ``bd33_div2h15_1`` under its study name
     - 37
   * - ``bd33_step_all15_nosplit``, ``_noparallel``, ``_nostacked``
     - h15 with one switch off
     - 36, 37, 27
   * - ``bd33_step_split``, ``_parallel``, ``_stacked``
     - plain with one switch on, ratio 1.0, clock buffer 1
     - 27, 24, 36
   * - ``bd33_step_ratio15``
     - plain with ``lower_pmos_ratio`` 1.5
     - 24
   * - ``bd33_step_rival``
     - plain with every width scaled by 1.07, each device in two fingers of 0.405 um
     - 48

Each switch is held to its own node and state, the one that the switch alone raises most in the sizing sweep on the schematics (``doc/sizing.rst``), by its least gain over both corners and both pulses. Only nodes that plain has are taken, because the row compares a node of h15 with the same node of h15 without the switch. A test holds the bench's table to the sizing page.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 45

   * - Switch
     - Node
     - State
     - Row in ``signoff/bd33_steps.toml``
   * - ``split_feedback``
     - ``s_x``
     - Q = 1, CLK = 0
     - ``step_split``
   * - ``parallel_pmos``
     - ``m_y``
     - Q = 1, CLK = 1
     - ``step_parallel``
   * - ``stacked_nmos``
     - ``s_y``
     - Q = 0, CLK = 0
     - ``step_stacked``

The bench ``steps`` runs the static critical-charge search of the divide-by-2 bench on these nodes, with the study's pulse, at every corner. A row holds when h15's lower bracket exceeds the upper bracket of h15 without the switch. In the clean-clone CI run at 9d2678a, on two cores, every row held at every corner, with least margins of 6.8 fC for ``step_split``, 26.0 fC for ``step_parallel`` and 23.7 fC for ``step_stacked``, all at slow. The planted fault ``no_parallel_pmos`` takes the parallel PMOS out of every circuit, so h15 becomes the same circuit as h15 without it, and its ``[[fault]]`` in this configuration expects ``step_parallel`` to fail. In that run it did, at -0.58 to -0.38 fC. The library's configuration cannot catch the same fault, because its pass mark only asks that hardened beat plain, and h15's ``m_y`` still beats plain without the parallel PMOS.

The rival answers whether the hardening beats plain upsizing of the same area. It is the plain circuit with every width scaled by the smallest factor, on a grid of 0.01, whose drawn layout is at least as wide as h15's. Any factor above 1.06 makes every NMOS two fingers, so the factor is chosen by drawn width and not by the factor alone, and 1.07 is the first factor that needs two fingers. The rival is drawn as two copies of the plain layout side by side, one finger of every device in each, and each latch's feedback stack keeps an inner node per finger. Nine nets (CLK, Q, ``clkb``, ``clkp``, ``qm``, ``m_x``, ``m_y``, ``s_x`` and ``s_y``) join the two copies on Metal2 tracks, which the rival's LEF covers with OBS. No Metal1-only drawing of two interleaved fingers was found. The rival is a study cell and is never placed in a block, so its Metal2 is not in the router's way. The bench ``rival`` strikes every storing node of h15 and of the rival, and the stretch row ``rival`` asks that h15's least lower bracket exceed the rival's least upper bracket. The goal ``rival_area_over_h15`` requires the rival's area to be at least h15's (154.83 um2 against 119.35 um2 in that run).

Hardening does not beat this rival. In the run above the stretch row missed at every corner, by 7.4 to 11.7 fC, and ``doc/steps.rst`` shows that the rival's lower bracket is above h15's on nearly every node, state, pulse and corner. The cause is the rival's drawing rather than its widths. Its two copies and Metal2 joins put 9.5 to 13.3 fF of wiring capacitance on each storing node, against 3.3 to 7.0 fF in h15 (the extracted netlists of the run of ``make steps`` that wrote ``doc/steps.rst``). The rival pays for it in speed and energy. In the same run its CLK to Q at typ was 821 ps rising and 884 ps falling, against 577 ps and 486 ps for h15, and it took 1146 fJ per CLK cycle against 811 fJ.

``make steps`` runs the whole study outside CI. It draws all 24 combinations and runs signoff's drc and lvs on them, strikes every storing node of the study cells and plain with both pulses at the three corners, times each cell in a short transient of its own (CLK to Q and energy per CLK cycle, at 100 ps CLK slew and 6 fF on Q), and writes ``doc/steps.rst``. That page also gives the reference study's own step results as context. Its run at 3201de1, which wrote the committed page, took 7 min 23 s on six cores, two of them shared with other work. The short transient agreed with the committed Liberty files within 0.02% in delay and 0.11% in energy for ``bd33_div2_1`` and ``bd33_div2h15_1`` at typ and slow, in a comparison run while it was written.

Generating a variant
--------------------

``make cells`` regenerates every cell of the library into ``build/``. Any other combination of the hardening steps can be generated as a schematic for a study, with ``--variant NAME --steps STEP=VALUE,...``. The schematic is written to ``build/study/spice/NAME.spice``, apart from the library's views, so ``make views`` never copies it into the tree. A call with ``--variant`` writes that schematic alone, and you build any library cells in a separate call. NAME is ``bd33_`` followed by letters, digits and underscores, and it must not be the name of a library cell. Run the generator from the project's ``.venv`` (``make`` creates it) with ``PDK_ROOT`` set. This command lists what it can generate and how to ask for it:

.. code-block:: sh

   python -m blaze_divider.generate --help

Every device width must be at least the kit's 0.30 um and fit one active column of the row, which holds an NMOS of up to 0.81 um and a PMOS of up to 1.57 um. The upper PMOS and the parallel PMOS count as one device there, because the layout draws them as one, so ``parallel_pmos_width`` can be at most 0.81 um with today's 0.76 um upper PMOS. The stacked NMOS gets more width as a second stack in parallel, not as a wider device.

The step study also needs layouts, so the generator draws two sets of cells beside the library. ``--set study`` draws the study's cells (``bd33_step_*``), and ``--set combos`` draws every combination of the three switches and the three ratios, named ``bd33_combo_sSpPnN_rRR`` (``bd33_combo_s1p0n1_r15`` has ``split_feedback`` and ``stacked_nmos`` at ratio 1.5). Each set gets its GDS, its schematics and a LEF of its own (``bd33_study.lef`` or ``bd33_combos.lef``) on the library's site, and none of these cells ever enters ``lef/``, ``lib/`` or ``verilog/``. ``make study-cells`` draws the study's cells into ``build/steps/``, and ``make steps-views`` copies their schematics into ``spice/steps/``. ``make steps-draw`` draws all 24 combinations into ``build/combos/``, writes the signoff configuration ``build/combos/bd33_steps.toml`` for them and runs signoff's drc and lvs on every one. In the run of ``make steps`` at 3201de1, all 24 cells passed both checks, with drc taking 15 s and lvs 5 s on six cores.

The generator stops with a message and writes nothing on bad input. This happens for a ratio other than 1.0, 1.5 and 2.0, an unknown set, an unknown cell or one that is not in the chosen set, an unknown step, a width past its bound or one that is no number, a ``parallel_pmos_width`` without ``parallel_pmos=1``, a study name that is a drawn cell's or not a plain cell name, cells or ``--set`` given beside ``--variant``, a kit other than ihp-sg13g2, or a missing ``PDK_ROOT``. It lays out every cell and renders every view before it writes any file, so a failure at any step leaves the files as they were. Each file is written to a temporary file and then renamed, with mode 0644, so a stopped run leaves no half-written view and every user of a shared install can read the views.

What is not built yet
---------------------

The library is not finished. The inverter, buffer and tie cells, the 2/3 prescaler stages with their critical-charge bench, the ratio bench, the prescaler part of the routed block and the datasheet are still to come. ``signoff/pending`` lists every open item with its reason, and the last line of ``signoff run signoff/bd33.toml`` tells you whether the library is signed off (SIGNOFF PASS) or still open (SIGNOFF OPEN).
