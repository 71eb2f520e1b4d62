Design review
=============

The first plan went through one round of review before any design work began. Three reviewers, each given only the requirements and the plan, looked for one kind of failure each: ordinary operation, limits and mode changes, and budgets. The delays they quote come from small ngspice trials with the kit's models and from the sky130_fd_sc_hd Liberty, which stand in for our cells until those are characterised. Every finding was answered by a change to *axcarry architecture*, and each row below names the test or run that covers it, or the step of that document's order of work that will.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - The planned extracted-macro benches (500 random pairs at three corners, supply sweeps, energy, two faults that re-run everything, and the reference) came to about 4,300 to 6,500 simulated cycles. At 1 to 4 s a cycle that is 1.5 to 3.5 hours on 2 cores, against 33 minutes.
     - Extracted-macro benches use short directed sets (the 18 carry chains and a kill-over-generate pair for every element), 20 random pairs at tt and 50 for energy. The 500 random pairs and each review's new-seed draw run at gate level in Icarus, faults run the tt benches only, and the CI budget is set from measured figures.
     - Not covered yet. Step 6, the macro benches and the gate-level random set, and CI's measured run time.
   * - DR2
     - high
     - Four Razor constraint tables of 25 points with about 12 bisection runs a point make 1,200 transient runs. At 0.9 s a run that is about 18 minutes a corner, or 36 to 72 minutes on 2 cores, against 12 minutes for the whole library.
     - Constraint tables are 3 by 3, bisection stops at 2 ps and starts from the neighbouring point, and every constraint table is its own ngspice process. The first characteriser run measures the cost and sets the budget.
     - Partly covered. The cost of the characteriser is measured by ``make lib``, which prints each process's model load and seconds a transient, and *Characterisation* restates the budget of the whole library from those figures (about 17 minutes on 2 cores at three corners, against 12, so a lever has to be taken before the library is complete). The eight cells of steps 1 and 3 took 532 s on 2 cores in CI, as that budget assumed. The Razor flop's constraint tables come with its characterisation in the second half of step 4. Its razor bench searches t_cap and the window on both D edges in one ngspice process for each driver and corner, 48 trials a corner for the ideal ramp and for xnor2_1 and 184 to 259 for xor2_1 (*The axc7t library*, Razor flop).
   * - DR3
     - high
     - The period rule left out the ERR path. With stand-in delays at ss the shadow latch catches a late S[7], but latch D-to-Q, XOR, NOR3 and NAND3 take about 1.7 ns, so ERR rises after the next edge (T about 1.70 ns) and is sampled low, which is a silent error.
     - Inequality T4 requires the window, shadow D-to-Q, comparator, OR tree and the integrator's setup to fit in T at every covered condition. The late bench reports ERR's margin before the next edge.
     - Not covered yet. Step 6, the late bench.
   * - DR4
     - medium
     - The abutment check of ``signoff`` lays 500 junctions a run. With 21 row cells there are 903, so 45 % are never laid in CI, and a fill_2 beside a flipped razor_1 could break a rule unseen.
     - An abutment array holding every pair in every flip is a row = false test cell, so the drc of ``signoff`` judges every junction once the library has more than 15 row cells.
     - Not covered yet. Step 5, the abutment array.
   * - DR5
     - medium
     - The first step held 13 cells, the whole characteriser and CI, and could not pass ``signoff run`` without the routed block planned for step 3, although the requirements put the routed block first. It amounted to about 6 to 10 issues of work.
     - The order of work is split into steps of about three hours: template and first cells, characteriser, ``libtest`` routed with the remaining central cells, Razor flop, support cells, and the macro. ``libtest`` is routed as soon as row cells exist.
     - The order of work is being followed. Steps 1 to 3 have landed: the row template and the first cells, their characterisation at tt, ss and ff, and ``libtest`` routed by OpenROAD on the axc7t site with the five remaining central cells. ``signoff run signoff/axc7t.toml`` passes every check, routed included, for the eleven cells (*Placement and routing*). Of step 4, ``axc7t__razor_1`` was redrawn with D buffered (46 transistors, 42 sites) after the review of DR18 to DR21. It passes the drawn checks and routed, and its razor bench for three drivers at tt, ss and ff, except its shadow setup and its width, which are open rows of ``signoff/pending``. Its Liberty, Verilog model and the logic, liberty and arcs items are open rows too until its characterisation lands.
   * - DR6
     - high
     - The vectors row was bound at the specified period at every corner, but ss is late by design (about 1.4 T). After 254 + 0 + 0, the add 255 + 0 + 1 leaves S[7] and CO stale and flagged, so the row fails at ss on every run and the faults have no passing item to break.
     - The function benches (example and directed) run at a relaxed period of 2 T at every corner. The period T is used by the Razor benches, where a flagged wrong result is allowed and a silent one is not.
     - Not covered yet. Step 6, the example and directed benches.
   * - DR7
     - medium-high
     - No macro bench watched ERR in normal operation. ERR stuck at 1, or a hold race into the open shadow latch, would pass example, vectors and the supply sweep, because the sweep counted only wrong results with ERR low.
     - The quiet bench counts flags at T after a settled add, and the random bench counts flags at tt, both bound to 0. A third planted fault, WIN cut from the shadow latches, must fail quiet.
     - Not covered yet. Step 6, the quiet and random benches and the WIN fault.
   * - DR8
     - medium
     - The plan claimed that inverting elements save about two inverters an element. Worked by hand, Brent–Kung has six input mismatches (2:0, 4:0, 5:0, 7:5, 7:0, 8:0), and their inverters bring the count close to that of non-inverting elements.
     - The claim is withdrawn. The generator shares one inverted copy of a node (one inverter on 4:0 serves 5:0, 7:0 and 8:0, for about eight in all), and the energy study measures both polarity schemes on the extracted macro.
     - Not covered yet. Step 6, the polarity tests, and step 8, the energy study.
   * - DR9
     - high
     - A NOR2 with two 0.64 um pfets in series drove WIN into about 20 fF and rose in 0.44, 0.61 and 0.34 ns at tt, ss and ff. No delay-line setting kept the ss pulse above half supply for more than about 70 ps, less than the shadow latch's D-to-Q, and at 750 ps the delayed clock cut the ss pulse off.
     - WINN = NAND(CLK, delayed and inverted CLK) is buffered onto WIN by a chain sized for the load, so the delay chain alone sets the width. T5 bounds W at ss against the CLK high phase given in the port table, and the window bench bounds WIN's swing and width at every covered condition.
     - Not covered yet. Step 5, the NAND2, delay and buffer cells, and step 6, the window bench.
   * - DR10
     - high
     - Short-path padding was a fixed list of Brent–Kung branches. It missed three-stage paths (CI to S[1], A[2] to S[3]), and under Kogge–Stone CI reaches the D of CO in two stages (0.18 ns at ff), before a buffered WIN even closes, so a correct add is flagged at every corner.
     - Inequality T3. The generator computes the earliest arrival at every D from the network graph with ff minimum delays, for each network, and pads to W + t_hold,shadow with 20 % margin. pytest checks both networks and the quiet bench checks the extracted macro.
     - Not covered yet. Step 6, the padding tests and the quiet bench for Brent–Kung, and step 8 for Kogge–Stone.
   * - DR11
     - medium
     - At ss the registered S is wrong by design (0x7F + 0 + 1 gives 0x00 with ERR high), and the plan said neither what ERR means for S nor which period each bench uses.
     - The port table defines a high ERR as marking that cycle's S and CO as late and possibly wrong, for the integrator to replay, and every bench states its period. In-place recovery from the shadow latch stays a later goal.
     - Not covered yet. Step 6, the late bench.
   * - DR12
     - medium
     - There is no reset, so at the first rising edge ERR is the OR of nine unrelated power-up pairs and reads 1 unless all of them agree.
     - S, CO and ERR are valid from the second rising edge after power-up. The port table says so, and every bench starts counting at the second edge.
     - Partly covered. The razor bench (``signoff/benches/razor.sp``) stores the old value at the first edge and judges only the capture at the second, read at the third. The macro benches come in step 6.
   * - DR13
     - minor
     - The template let a device grow into the gap, but with the nwell edge at 1.00 um an nfet has only 0.005 um to spare against diff/tap.9 (0.34 um).
     - The nfet band is fixed at W = 0.42 um, and a wider nfet takes a second finger. The template holds the band, and ``Template.margins()`` gives the 0.005 um slack of ndiff to nwell.
     - ``tests/test_template.py`` (``test_nfet_band_width_is_fixed``, ``test_band_edges_meet_their_rules``, ``test_band_edge_just_past_its_rule_fails``), and the drc and abutment checks of ``signoff run signoff/axc7t.toml``.

The reviewers also found the row geometry, the Brent–Kung counts (13 elements, five black and eight grey) and the sums of 6 + 3 + 0 and 255 + 0 + 1 under the polarity scheme to hold. Two questions were left open: how the logic check of ``signoff`` treats a Liberty cell with both a flip-flop group and a latch group, and whether a row = false cell of kind cells needs Liberty. The Razor flop's step and the macro's step will settle them.

Second review of the plan
-------------------------

The macro is not built yet, so none of the cases below can be simulated now. A second review found them by reading the plan and the specification of the adder macro, and nothing was simulated. Each case was read against the "Adder macro" and "Verification" sections of *axcarry architecture*, with its arithmetic worked again, and all five hold. Their fixes are written into *Adder macro timing*, and each stays a row of ``signoff/pending`` until the macro exists. The covered-by column also gives the shortest simulation that will show each case once the macro is built.

.. list-table::
   :header-rows: 1
   :widths: 5 7 26 26 22 14

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - SR1
     - high
     - No launch time is set for A, B and CI, so T1 and T2 count paths from the edge of CLK and leave out the driving flop's clock-to-Q. At ss with a 2.00 ns path, t_su,shadow = 0.10 ns, T = 1.65 ns and W = 0.45 ns, T2 holds exactly, yet a driving flop with 0.40 ns clock-to-Q brings D to 2.40 ns when the shadow needs it by 2.00 ns, which gives a wrong S with ERR low.
     - A, B and CI change between t_launch,min and t_launch,max after CLK's rising edge (the clock-to-Q of sky130_fd_sc_hd__dfxtp_1 at that condition, and its fastest at ff). t_launch,max enters T1 and T2, t_launch,min enters T3, and every macro bench runs at both limits.
     - Not covered yet. Step 6, every macro bench at both launch limits. Shortest simulation: at ss and T, 255 + 0 + 0 then 255 + 0 + 1 with the inputs switching at t_launch,max, looking for a wrong S or CO with ERR low.
     - Fixed in the description. Pending: ``adder8:timing:launch``, ``adder8:timing:T2``.
   * - SR2
     - medium
     - The quiet bench toggles every input together. Where A[k] and B[k] both toggle, A[k] ^ B[k] does not change, so the short path from the PG cell to the sum XOR (the path T3 protects) never switches, and padding that is too short on the propagate branch of S[3] at ff would pass quiet.
     - From a settled add the bench also toggles A alone, B alone and CI alone, with operands that make every sum bit change through its propagate or CI path (A from 0 + 0 + 0 to 255 + 0 + 0 and back, and CI with A = 255 and B = 0). It runs at every covered condition.
     - Not covered yet. Step 6, the quiet bench. Shortest simulation: at ff and T, A alone toggled from 0 + 0 + 0 to 255 + 0 + 0 and back with the inputs at t_launch,min, counting flags.
     - Fixed in the description. Pending: ``adder8:spec:quiet``, ``adder8:timing:T3``.
   * - SR3
     - high
     - V_floor rests on the late bench, whose operands are not defined and whose bound asks for only one flag. Its slowest add may reach D some 150 ps before the true worst path (CI through 4:0 to CO), so a silent error on that path at V_floor would go unseen.
     - The late bench launches the slowest path to each of the nine D pins, on both edges, each from a stated preceding add. V_floor is the lowest VDD at tt at which every one of these adds is correct or flagged.
     - Not covered yet. Step 6, the late bench. Shortest simulation: at tt and V_floor, 255 + 0 + 0 then 255 + 0 + 1 and back, checking that S and CO are correct or flagged on both edges.
     - Fixed in the description. Pending: ``adder8:spec:late``. The 150 ps figure, and whether CO or S[7] ends the slowest path, can only be measured on the macro, and the fix does not depend on either.
   * - SR4
     - high
     - At ss the long paths are late by design (about 1.4 T). A replay that presents the flagged add for one period switches the same long path from the add before it, so it is late and flagged again on every attempt.
     - The ERR port states that a replay holds A, B and CI for two periods and uses only the second capture. T2 and T4 together keep that capture in time. The late bench runs one such replay at ss and one at V_floor.
     - Not covered yet. Step 6, the late bench. Shortest simulation: at ss and T, 255 + 0 + 0, 255 + 0 + 1, 255 + 0 + 0, then 255 + 0 + 1 held for two periods, checking that the second capture gives S = 0 and CO = 1 with ERR low.
     - Fixed in the description. Pending: ``adder8:spec:late``.
   * - SR5
     - medium
     - T1 adds t_cap, but t_cap is an arrival time from CLK's rising edge and is negative for a flop with setup (-60 ps for 60 ps of setup). Data launched a period earlier must reach D by t_cap, so the condition is path - t_cap <= T, and T1 as written accepts T = 940 ps for a 1000 ps tt path that needs 1060 ps.
     - T1 becomes t_launch,max + tt critical path - t_cap <= T, with a unit test on a negative t_cap once the timing module exists. The zero-flag check of the random bench includes the slowest tt operands.
     - Not covered yet. Step 6, the timing module's unit test and the random bench. Shortest simulation: at tt and T, 255 + 0 + 0 then 255 + 0 + 1, which must raise no flag.
     - Fixed in the description. Pending: ``adder8:timing:T1``, ``adder8:spec:random``.

Review of a proposed change of device flavour
---------------------------------------------

After the first cells were simulated beside the kit's, a move of every pfet to pfet_01v8_hvt was proposed for its lower leakage, and one reviewer read it against the plan. The change did not pay for itself and was withdrawn. One finding, DR14, applies to the template as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR14
     - medium
     - A pfet grown into the gap, as the template allowed wherever no poly contact sits beside it, comes within 0.09 um of the full-width npc band (y = 1.00 to 1.37 um) once it reaches below y = 1.46 um. Grown to y = 1.40 um it breaks npc.4, which the kit's full KLayout deck flags and ``signoff``'s deck does not check.
     - A grown pfet stops at y = 1.46 um (W <= 0.685 um), and the template's margins hold that floor with a case just past it.
     - ``pfet_floor`` in ``src/axcarry/template.py`` and its margin against npc.4. ``tests/test_template.py`` holds the floor at zero slack and a template 0.005 um past it (``test_grown_pfet_floor_clears_the_npc_band``, ``test_band_edge_just_past_its_rule_fails[pfet_floor]``), and ``tests/test_layout.py::test_grown_pfet_stops_at_the_floor`` has ``Cell.diffusion`` draw a strip at y = 1.46 um and refuse one at 1.455 um. No cell grows a pfet into the gap today.
   * - DR15
     - high
     - The case for hvt pfets claimed that 1.6 uW of standard-Vt leakage at 100 C outweighed the switching energy of a 1 ns period. It is 1.6 fJ a nanosecond, against about 26 fJ for one extracted inverter switching into four copies of itself.
     - Withdrawn. Every pfet stays pfet_01v8, and the "Device flavour" section of *axcarry architecture* gives the figures and the reason.
     - The lvs of ``signoff run signoff/axc7t.toml``, which compares device kinds, on every cell. The Liberty files state each cell's leakage.
   * - DR16
     - medium
     - The hvt rise penalty was quoted from an ideal-ramp inverter at tt (115 against 87 ps). In an FO4 chain it is 31 % at tt, 38 % at ss and 53 % at 1.2 V, which is where T2 and V_floor are set.
     - Recorded in "Device flavour" as the cost that decided against hvt.
     - A decision of the description, with nothing to simulate in this library.
   * - DR17
     - medium
     - A flavour parameter in the template alone cannot make a low-leakage variant. With an hvtp band drawn, Magic extracts every pfet under it as pfet_01v8_hvt, and LVS against the xschem schematic fails.
     - A later low-leakage variant switches the schematic's device name, Magic's device type and the hvtp band together.
     - Not covered yet. No low-leakage variant is planned in the order of work.

Review of the drawn Razor flop by simulation
--------------------------------------------

The Razor flop of step 4 (38 transistors, D feeding both transmission gates directly) was simulated on its extracted netlist by one reviewer, with the library's own sum cells driving D in place of the razor bench's ideal 50 ps ramp. The reviewer first reproduced the bench's figures (t_cap 43 / -17 ps at tt). The flop was redesigned to answer the four findings below, and the razor bench now drives D from the sum cells and WIN at its buffer's slew. The figures in the last column are from ``signoff run signoff/axc7t.toml`` on the commit that closed these findings, as *The axc7t library* (Razor flop) tables them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR18
     - high
     - At ss with W = 450 ps and D rising from the extracted ``axc7t__xor2_1`` 224 ps after the edge, Q and ERR both ended at 0 V. Every rising arrival from 224 to 350 ps was silent, inside the window that the plan read as (71, 350) ps. D fed both transmission gates and loaded its driver with 11 to 13 fF, so xor2_1 rose in 568 ps at tt, and t_cap moved from 35 to -138 ps.
     - D is buffered inside the cell by an inverter whose output DB feeds both transmission gates, and Q comes from an output inverter so that Q still equals D. The D pin is 1.74 to 1.84 fF in every CLK and WIN state. The razor bench drives D from xor2_1 and xnor2_1 as well as the ideal ramp.
     - Rows ``razor_quiet_*``, ``razor_flag_*``, ``razor_silent`` and ``razor_searches`` for each of the three drivers at tt, ss and ff, ``razor_d_pin`` (at most 2.5 fF), and ``razor_late_rise``, which holds DR18's case: at ss, every rising arrival from xor2_1 after t_cap and up to W - 100 ps must be flagged. It holds: with the 46-transistor flop no rising arrival from t_cap (-169 ps) to 350 ps ends unflagged at ss, and no driver has a silent error at any corner.
   * - DR19
     - medium
     - The shadow node, holding the opposite value, shared its charge onto D when WIN opened. A settled D dipped from 1.80 to 1.10 V 68 ps after the edge, and a D mid-slew at the edge was captured wrong and flagged.
     - The same input buffer isolates D from both latches.
     - The razor bench prints D's dip with xor2_1 driving (``d_dip_rise_mv``, ``d_dip_fall_mv``): 7.0 mV at most at any corner, against 0.7 V at a4104e5. ``tests/test_razor.py`` holds the tt figure to a second bench.
   * - DR20
     - medium
     - With WIN ramping in 250 ps, the keeper's pull-up, enabled by WIN itself, turned on while the pass nfet still conducted and fought a falling D. The falling window end moved from 275 to 230 ps, a shadow setup of 110 ps against the 100 ps planned.
     - The shadow latch runs on the cell's own sharp phases WINB and WIND, and the slow WIN pin drives only the WINB inverter. Each half of the keeper turns on with the edge that turns its partner pass device off: the pull-down with WINB, which turns the pass pfet off, the pull-up with WIND, which turns the pass nfet off. A stricter form, with the pass nfet on WIN and the keeper a further stage later, was drawn and measured slower (shadow setup 187, 359 and 121 ps against 119, 275 and 80 ps on the same extraction, *The axc7t library*, Razor flop), because SH floated between the pass nfet's early close on WIN's slow ramp and the keeper's late turn-on. The bench drives CLK and WIN with the slew of their planned buffer (150, 200 and 120 ps from 10 to 90 % at tt, ss and ff).
     - The razor bench at every corner, for each driver, with that slew. On the schematic at tt with an ideal D, WIN ramping in 250 ps moves the falling window's end from 277 to 296 ps against a 50 ps ramp: later, because WINB and WIND switch later, where at a4104e5 it moved 45 ps earlier (one ``signoff sim --schematic`` run of each slew, not committed).
   * - DR21
     - medium
     - At ss, a rise 10, 1, 0.1 and 0.01 ps inside the window's end brought ERR to half supply 286, 449, 645 and 805 ps after WIN closed, about 70 ps an e-fold, while T4 took a nominal shadow D-to-Q.
     - T4 in *Adder macro timing* takes ERR's settling for an arrival 0.1 ps inside the window's end, and states the residual risk for arrivals closer than that.
     - The razor bench's xor2_1 run bisects each edge's window end to 0.01 ps and prints ERR's settling for arrivals 10, 1 and 0.1 ps inside it (``err_settle_*``), at every corner. ``tests/test_razor.py`` holds the ideal driver's 10 ps figures at tt, ERR's settling and the shadow's resolution, to a second bench.

Review of the third turn's changes
----------------------------------

A reviewer read the plan of the third turn and the work orders drawn from it, and found five faults. Each is fixed in *axcarry architecture* or in the work order it touches.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR22
     - high
     - Padding was set at ff alone, with t_launch,min at dfxtp_1's ff clock-to-Q at every condition. With cells 1.8 times slower near V_floor, W = 486 ps and the next add reaches D 47 ps before WIN closes, so quiet flags, and at ss the same sum is 30 ps short.
     - t_launch,min is taken at each condition, padding must meet T3 at tt, ss and ff, and the quiet bench checks V_floor.
     - Not covered yet. Step 6, the timing part (padding at every corner) and the quiet bench at V_floor.
   * - DR23
     - high
     - A buffer on D adds about 85 ps at tt and 120 ps at ss before both gates, so the shadow's setup, measured at the pin, grows past the razor_window row's 100 ps, and t_cap moves earlier by as much, which T1 and T2 must carry. A DR18 row fixed at 224 ps would then measure the buffer, not the fault.
     - The razor_window row keeps its bound of 100 ps, and its miss is a row of ``signoff/pending`` with the measured figure. The DR18 row flags every arrival from t_cap to W - 100 ps with xor2_1 driving, and *Adder macro timing* takes the measured t_cap and t_su,shadow.
     - ``razor_window`` is an open row of ``signoff/pending`` with their figures (t_su,shadow 127.8 ps at tt and 197.1 ps at ss, the worst driver). *Adder macro timing* (Razor flop figures) carries the measured t_cap and t_su,shadow into T1 and T2.
   * - DR24
     - medium
     - T4's arrival 0.1 ps inside the window's end sat on the bench's 1 ps grid, so the point lay 0.1 to 1.1 ps inside, where ERR at ss settles anywhere from about 440 to 645 ps, and T4 could pass on paper with ERR 200 ps late.
     - The bench bisects the end to 0.01 ps before placing the 10, 1 and 0.1 ps points.
     - The razor bench's full run (10 bisection steps from the 10 ps bracket that the sweep leaves, at every corner), and the stand-in and section tests of ``tests/test_razor.py``.
   * - DR25
     - medium
     - The CI minutes did not add up: three drivers triple the razor deck, ``signoff`` runs a fault's row at every corner, and the macro's benches and faults come to 12 to 50 minutes on 2 cores against 25.
     - The full razor sweep runs with the slowest driver only, fault rows run at tt alone, both launch limits run only where an inequality uses them, and the macro's CI line is set from the cycle count times the measured cost of a cycle.
     - Partly covered. The razor bench sweeps with xor2_1 alone and bisects for the other drivers, and the planted comparator fault is bound to ``razor_fault_flag``, a short run at tt. The macro's share comes with step 6.
   * - DR26
     - medium
     - Icarus ignores ``specify`` without ``-gspecify``, so WIN's pulse is 0 ns wide and "ERR low throughout" proves nothing. With it, an unpadded netlist whose inputs switch at the clock edge reaches S[0] inside the window, and ERR rises on every changed S[0].
     - The gate-level run uses ``-gspecify``, switches inputs at CLK's falling edge, and leaves the window's timing to the quiet bench.
     - Not covered yet. Step 6, the gate-level run.

Findings in built cells
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - ``axc7t__pg_1``'s OAI21 read the GN pin, so PN slowed with GN's load (2.2 times its table at tt with both at 24 fF).
     - The OAI21 reads a NAND2 of its own.
     - ``tests/test_pg_loads.py`` and the fault ``pg_oai_reads_gn``.
