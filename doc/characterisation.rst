Characterisation
================

The Liberty and Verilog views of axc7t come from our own ngspice runs on the netlists that ``signoff extract`` writes (``build/extracted/CELL.spice``, Magic's extraction of the layout with its wiring capacitance). These are the netlists that ``signoff``'s logic and arcs checks simulate again, so a figure we publish can be held to a fresh simulation of exactly the same circuit. The device models are the kit's ``libs.tech/combined`` library.

``make lib`` runs ``signoff extract`` and then ``python -m axcarry.characterise``, which writes ``build/lib/axc7t__CORNER.lib`` for every corner of ``signoff/axc7t.toml`` and ``build/lib/axc7t.v``. ``make update-lib`` copies them over the committed files in ``lib/``, and ``signoff``'s rebuilt check holds the committed files to the ones just built.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD (V)
     - temperature (C)
   * - ``tt_025C_1v80``
     - tt
     - 1.80
     - 25
   * - ``ss_100C_1v60``
     - ss
     - 1.60
     - 100
   * - ``ff_n40C_1v95``
     - ff
     - 1.95
     - -40

Benches
-------

One ngspice process characterises one cell at one corner. The deck (``build/characterise/CORNER/CELL/deck.spice``) instantiates the cell with VPWR and VPB on one supply source and VGND and VNB on ground, so well leakage is counted with the rest. Every run of the cell is a step of the deck's ``.control`` block, so the kit's models load once per process. Each run writes its waveforms with ``wrdata``, and Python (``src/axcarry/characterise/measure.py``) takes every figure from those files. ngspice runs on one thread, and ``make lib`` starts as many processes at once as ``nproc`` gives.

Each output's function is given in Liberty syntax in ``cells/CELL/cell.toml``. From it the characteriser finds every arc: for each input and output, the states of the other inputs in which the input changes the output, grouped by sense. ``axc7t__pg_1``'s PN is the only output so far with both senses on one input, and it gets two arcs with ``when`` conditions (A to PN is positive unate when B is high and negative unate when B is low).

Tables are 5 slews by 5 loads.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - axis
     - values
   * - input slew, 20 % to 80 %
     - 10, 30, 80, 200, 500 ps
   * - output load
     - 1, 3, 6, 12, 24 fF
   * - delay threshold
     - 50 % of VDD on input and output
   * - slew thresholds
     - 20 % and 80 % of VDD

The loads run from one gate input (1.7 to 5.5 fF in our cells) to 24 fF, which is more than a fan-out of five with its wire. Five is the largest fan-out in the plan of the Brent–Kung adder. The input is a straight ramp from rail to rail over the table slew divided by 0.6, which is the driver that ``signoff``'s arcs check assumes by default. In one transient the input rises and then falls, so one run gives a point of both the rise and the fall tables. Each edge has a window long enough for a 40 kOhm pull-up to charge the load plus 4 fF through five time constants. The measurement refuses a window whose output is not within 2 % of its rail at both ends, so a weak cell stops ``make lib`` rather than giving a short delay. The time step is the ramp time divided by 50, kept between 1 and 5 ps.

An output that is not being timed carries 1e-18 F, so every table describes the cell with its other outputs unloaded. The tables hold for any load on the other outputs as long as no gate inside the cell reads an output pin. That is true of the three cells with two outputs and logic (``axc7t__pg_1``, ``axc7t__black_aoi_1`` and ``axc7t__black_oai_1``), where each output comes from a gate of its own. ``tests/test_pg_loads.py`` holds ``axc7t__pg_1``'s PN and GN arcs to the committed tables at tt, ss and ff with the other output on the GNL input of an extracted ``axc7t__black_oai_1`` and on the same load as the output being timed, at input slews of 10, 80 and 500 ps and loads of 6 and 24 fF. The comparator of ``axc7t__razor_1`` reads the flop's Q pin, so its ERR arcs will depend on Q's load once the flop is characterised.

Measurements
------------

Delay and slew
   Taken at the thresholds above, from the last crossing of each level in the edge's window. Where an arc has several side states, every state is simulated and the table holds the slowest at each point, which is the state that ``signoff``'s arcs check compares against.

Pin capacitance
   The charge that the input's source delivers over the whole swing, divided by VDD, at the middle point of the table (80 ps, 6 fF), taking the greatest over the side states. ``rise_capacitance`` comes from the rising edge and ``fall_capacitance`` from the falling one, and ``capacitance`` is their mean. Because the window runs until the output has settled, the charge includes the Miller charge of the gate-to-drain capacitance.

Leakage
   The supply current at an operating point in every input state, times VDD. These runs use a gmin of 1e-15 S. With ngspice's default of 1e-12 S every node leaks a picoampere to ground, which hides the true leakage of the low states (the inverter with A low leaks 0.06 pW at tt, where the default gmin shows 3.3 pW). ``cell_leakage_power`` is the mean over the states.

Internal energy
   The energy drawn from the supply over the edge's window, less the leakage of the final state over the window and, where the output rises, less C_load VDD^2. The input driver's energy is not included. An inverting cell's fall energy can be slightly negative, because the rising input pushes charge back into VPWR through the pfet's gate-to-source capacitance. Over a rise and a fall the sum is always positive. Energy is averaged over side states, since a power tool applies a group with no ``when`` to every state.

Two outputs that switch on the same input edge
   When A switches with B high, both outputs of ``axc7t__pg_1`` switch. The energy of that event is written in full into GN's group for A and again into PN's group for A when B is high, which is how ``signoff``'s arcs check compares each group with a simulation. The same holds for PH in ``axc7t__black_aoi_1`` and PNH in ``axc7t__black_oai_1``, where both outputs switch in some side states and not in others. Those groups have no ``when``, so their energy is the mean over side states, and a single event can lie well away from it. A power tool that adds the groups of both outputs counts such an event twice. The adder's energy per add is measured on the extracted macro and does not rest on these groups.

Tap and fill cells have no logic. Their Liberty cells hold only the area and the supply pins, their Verilog modules hold only the supply ports under ``USE_POWER_PINS``, and each has a ``[[cell]]`` entry in ``signoff/axc7t.toml`` with its reason.

``axc7t__razor_1`` holds state, and the characteriser has no sequential benches yet. Its ``cell.toml`` gives ``sequential`` with a description of the storage in place of functions, and ``make lib`` prints that it leaves the cell out of the Liberty and the Verilog. Its logic, liberty and arcs items are rows of ``signoff/pending`` until the sequential characterisation lands. The flop's own figures come from its razor bench in the meantime (*The axc7t library*, Razor bench).

The Verilog model of each cell is an ``assign`` of its function with ``specify`` delays taken from the tt tables at their middle point (80 ps, 6 fF). A pin with two senses gets the slower of its two arcs.

Checks against a second simulation
----------------------------------

``tests/test_crosscheck.py`` compares each kind of figure of the extracted ``axc7t__inv_1`` at tt with a second bench or a hand figure. The second bench measures with ngspice's own ``meas`` statements at a tenfold smaller time step, so neither the Python measurement nor the time step is shared with ``make lib``. The figures below come from that test's bench run against ``lib/axc7t__tt_025C_1v80.lib`` as committed with this document, at 30 ps and 6 fF.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - figure
     - Liberty
     - second method
     - method and test bound
   * - cell_rise
     - 75.77 ps
     - 75.83 ps
     - ``meas``, step 0.48 ps; 1 % or 0.5 ps
   * - cell_fall
     - 51.33 ps
     - 51.38 ps
     - the same
   * - rise_transition
     - 87.04 ps
     - 87.01 ps
     - ``meas``; 2 % or 0.5 ps
   * - fall_transition
     - 46.81 ps
     - 46.71 ps
     - the same
   * - rise_power
     - 4.992 fJ
     - 4.989 fJ
     - supply charge by ``meas integ``, less leakage and C VDD^2; 3 %
   * - fall_power
     - -0.651 fJ
     - -0.655 fJ
     - the same; 3 % or 0.05 fJ
   * - added supply energy, 6 to 12 fF
     - 19.54 fJ
     - 19.44 fJ
     - hand figure 6 fF times VDD^2; 2 %
   * - rise_capacitance
     - 1.7355 fF
     - 1.7357 fF
     - small-signal admittance at 1 MHz at 361 biases from 0 to VDD, integrated over the swing; 3 %
   * - rise_capacitance
     - 1.7355 fF
     - 1.686 fF
     - hand figure: Cox W L of both gates (tox 4.148 nm) and the extracted wiring on A, with the A to Y coupling counted twice; 25 %
   * - leakage, A high
     - 108.08 pA
     - 108.08 pA
     - a lone pfet of the same size, off, at an operating point; 10 %

The small-signal check works because the gate charge of the models is a function of the terminal voltages. Integrating the input capacitance along the DC transfer curve from one settled state to the other gives the same charge as the transient, Miller charge included. The hand figure from gate area leaves out the overlap capacitance and takes the full oxide capacitance over the whole swing, and the two errors partly cancel. It is a coarse check that would still catch a factor of two.

Cost
----

Each ngspice process spends its first seconds reading the 2 MB of fet models in ``libs.tech/combined``. The cost of every run is read from ngspice's ``rusage all`` report at the start and end of the deck and printed by ``make lib``. The figures below come from ``.ci/run`` on a clean clone of the commit that added the five central cells (a1fa15e), on 2 cores (``taskset -c 0,1``), where ``make lib`` ran 2 processes at a time. The ranges are over the three corners.

.. list-table::
   :header-rows: 1

   * - cell
     - transients a corner
     - model load (s)
     - seconds a transient
     - process (s)
   * - ``axc7t__inv_1``
     - 25
     - 6.2 to 9.7
     - 0.06
     - 8 to 11
   * - ``axc7t__xor2_1``, ``axc7t__xnor2_1``
     - 100
     - 6.8 to 9.6
     - 0.14 to 0.22
     - 21 to 32
   * - ``axc7t__grey_aoi_1``, ``axc7t__grey_oai_1``
     - 125
     - 6.4 to 9.3
     - 0.10 to 0.12
     - 20 to 26
   * - ``axc7t__pg_1``
     - 150
     - 6.9 to 8.9
     - 0.14 to 0.19
     - 29 to 39
   * - ``axc7t__black_aoi_1``, ``axc7t__black_oai_1``
     - 450
     - 7.6 to 9.9
     - 0.17 to 0.21
     - 91 to 109

A transient gives one point of the rise and fall tables for one side state. The process time includes reading the data files in Python. The 24 processes took 1,046 s of CPU time, and the characteriser took 532 s of that run's 652 s. The two black cells alone took 623 s of the CPU time. Earlier runs of the first three cells showed the machine's speed varying by about a third from run to run (101 s and 142 s for the same characteriser on 2 cores).

CI budget of the whole library
------------------------------

The architecture set 12 minutes on 2 cores for characterising the library at three corners (DR2). The row cells of the plan need the following transients a corner, counting 25 table points for every side state of every arc.

.. list-table::
   :header-rows: 1

   * - cells
     - transients a corner
   * - ``inv_1``, ``inv_4``, ``buf_1``, ``buf_4``, ``dly_1``
     - 25 each
   * - ``nand2_1``
     - 50
   * - ``nor3_1``, ``nand3_1``
     - 75 each
   * - ``xor2_1``, ``xnor2_1``
     - 100 each
   * - ``grey_aoi_1``, ``grey_oai_1``
     - 125 each
   * - ``pg_1``
     - 150
   * - ``black_aoi_1``, ``black_oai_1``
     - 450 each

That is 1,825 transients and 15 processes a corner. The eight cells built so far account for 1,525 of them and took 532 s on 2 cores at three corners, and the black cells cost what the estimate assumed (0.17 to 0.21 s a transient against 0.22 s). The seven cells still to come are small (300 transients a corner between them), so the row cells will need about 11 minutes on 2 cores, close to the estimate. The Razor flop adds four constraint tables of 3 by 3 points, one process each, found by bisection to 2 ps from the neighbouring point. With about six steps a point at 0.5 to 0.9 s a transient, that is about 150 s a corner with the model loads, and its delay tables add about 60 s, so about 5 minutes on 2 cores. The whole library then needs about 17 minutes on 2 cores, 5 minutes over the architecture's figure, and the CI total of the plan grows from 57 to about 62 minutes, past the 60-minute limit. The plan does not fit until one of the levers below is taken.

The black cells are the largest item. Each has a fourth input that its GN or G output does not read (PL for the AOI form, PNL for the OAI form), and every state of it is simulated, because ``signoff`` compares each delay with the slowest side state of the whole cell. Pairing the transients of the run above that differ only in that input's state, the unread input moved a GN or G delay or slew by at most 2.4 ps (1.6 %) in ``black_aoi_1`` and 1.1 ps (0.8 %) in ``black_oai_1``, at any corner. That reading was made once, on the data files in ``build/characterise``, and its script was not committed. Simulating one state of the unread input and taking the other from it would save 450 transients a corner, about a third of the row cells' time, at the cost of tables up to 1.6 % fast on those arcs. The other levers are a 4 by 4 table (36 % fewer transients) or a longer time step on the fast slews. A trial ``make lib`` with a 5 ps step throughout and the earlier, longer windows (not committed) took 30 % less CPU time and moved no delay or slew by more than a quarter of ``signoff``'s tolerance. No lever is taken yet. The choice is left to the Razor flop's step, whose constraint tables decide how much has to be saved.
