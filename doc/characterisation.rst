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

The loads run from one gate input (1.7 to 3.4 fF in our cells) to 24 fF, which is more than a fan-out of five with its wire. Five is the largest fan-out in the plan of the Brent–Kung adder. The input is a straight ramp from rail to rail over the table slew divided by 0.6, which is the driver that ``signoff``'s arcs check assumes by default. In one transient the input rises and then falls, so one run gives a point of both the rise and the fall tables. Each edge has a window long enough for a 40 kOhm pull-up to charge the load plus 4 fF through five time constants. The measurement refuses a window whose output is not within 2 % of its rail at both ends, so a weak cell stops ``make lib`` rather than giving a short delay. The time step is the ramp time divided by 50, kept between 1 and 5 ps.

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
   When A switches with B high, both outputs of ``axc7t__pg_1`` switch. The energy of that event is written in full into GN's group for A and again into PN's group for A when B is high, which is how ``signoff``'s arcs check compares each group with a simulation. A power tool that adds the groups of both outputs therefore counts that event twice. The adder's energy per add is measured on the extracted macro and does not rest on these groups.

Tap and fill cells have no logic. Their Liberty cells hold only the area and the supply pins, their Verilog modules hold only the supply ports under ``USE_POWER_PINS``, and each has a ``[[cell]]`` entry in ``signoff/axc7t.toml`` with its reason.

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

Each ngspice process spends its first seconds reading the 2 MB of fet models in ``libs.tech/combined``. The cost of every run is read from ngspice's ``rusage all`` report at the start and end of the deck and printed by ``make lib``. The figures below come from ``.ci/run`` on a clean clone of the commit that added this document (before the budget below was restated), on 2 cores (``taskset -c 0,1``), where ``make lib`` ran 2 processes at a time.

.. list-table::
   :header-rows: 1

   * - cell
     - transients a corner
     - model load (s)
     - seconds a transient
     - process (s)
   * - ``axc7t__inv_1``
     - 25
     - 7.6 to 10.5
     - 0.06 to 0.08
     - 9 to 13
   * - ``axc7t__grey_aoi_1``
     - 125
     - 8.9 to 10.6
     - 0.15
     - 29 to 31
   * - ``axc7t__pg_1``
     - 150
     - 9.8 to 11.0
     - 0.17 to 0.23
     - 38 to 45

A transient gives one point of the rise and fall tables for one side state. The process time includes reading the data files in Python. The characteriser took 142 s of that run's 224 s. A later ``.ci/run`` of the same characteriser on 2 cores took 101 s of 178 s, with model loads of 5.8 to 9.2 s and 0.04 to 0.16 s a transient, so the machine's speed varies by about a third from run to run. The budget below uses the slower run. With 6 processes at a time on 6 cores of the same machine the characteriser took 60 s.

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

That is 1,825 transients and 15 processes a corner. Taking each cell at the measured cost of the cell nearest in size (0.07 s a transient for the inverters and buffers, up to 0.22 s for the black cells) and 10 s a model load, it comes to about 480 s a corner, 24 CPU-minutes for three corners, and 12 minutes on 2 cores. The Razor flop adds four constraint tables of 3 by 3 points, one process each, found by bisection to 2 ps from the neighbouring point. With about six steps a point at 0.5 to 0.9 s a transient, that is about 150 s a corner with the model loads, and its delay tables add about 60 s, so about 5 minutes on 2 cores. The whole library then needs about 17 minutes on 2 cores, 5 minutes over the architecture's figure, and the CI total of the plan grows from 57 to about 62 minutes, past the 60-minute limit. The plan does not fit until one of the levers below is taken.

The black cells are the largest item. Each has a fourth input that its GN output does not read (PL for the AOI form, PNL for the OAI form), and every state of it is simulated, because ``signoff`` compares each delay with the slowest side state of the whole cell. If that input's state proves to move the delay by less than the tolerance, both states need not be simulated, which would save 450 transients a corner. Otherwise the levers are a 4 by 4 table (36 % fewer transients) or a longer time step on the fast slews. A trial ``make lib`` with a 5 ps step throughout and the earlier, longer windows (not committed) took 30 % less CPU time and moved no delay or slew by more than a quarter of ``signoff``'s tolerance. The measured cost of the black cells in step 3 will decide.
