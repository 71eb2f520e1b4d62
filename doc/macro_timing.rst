Adder macro timing
==================

``adder8_brent_kung`` adds two 8-bit operands and a carry-in through a Brent–Kung carry network and captures S[7:0] and CO in nine Razor flops at the rising edge of CLK. A result that reaches its flop too late, at a slow corner or on a low supply, is caught by the flop's shadow latch and raises ERR, and the integrator then replays the add. The macro is not built yet, and this note describes it as we will build it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - port
     - direction
     - description
   * - A[7:0], B[7:0]
     - input
     - Operands (A[k-1] is bit k of the course notes). They change no earlier than t_launch,min and no later than t_launch,max after the rising edge of CLK.
   * - CI
     - input
     - Carry-in at position 0, with the same launch window as A and B.
   * - CLK
     - input
     - Clock. Results are captured at its rising edge, and its high phase must last at least W at ss plus 100 ps.
   * - S[7:0], CO
     - output
     - Registered sum and carry-out, the main outputs of the Razor flops.
   * - ERR
     - output
     - OR of the nine flops' error outputs. A high ERR, sampled at the next rising edge, marks that cycle's S and CO as late and possibly wrong. The integrator replays the add by holding A, B and CI for two periods and using only the second capture.
   * - VPWR, VGND
     - inout
     - Supplies on met4 stripes.

There is no reset. S, CO and ERR are valid from the second rising edge after power-up, because the flops and shadow latches power up in unrelated states.

A replay of one period is not enough. At ss the long carry paths take about 1.4 T by design, and a replayed add switches the same long path from whatever add came before it, so it would be late and flagged again on every attempt. Held for two periods, the first capture may be flagged and is ignored. The second sees inputs that have been stable for nearly 2 T, and T2 and T4 together keep it in time. Between them they keep t_launch,max plus the critical path below 2 T by at least t_su,shadow plus the whole ERR path, which is far more than the main flop's setup.

Timing quantities
-----------------

Every time below runs from a rising edge of CLK. Launch times are taken at the macro's CLK pin, and everything else at the Razor flops.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - quantity
     - definition
   * - t_launch,max
     - Clock-to-Q of sky130_fd_sc_hd__dfxtp_1 at that condition, on its slower edge.
   * - t_launch,min
     - Fastest clock-to-Q of sky130_fd_sc_hd__dfxtp_1 at ff.
   * - critical path, earliest arrival
     - Longest and shortest delay from A, B or CI to the D pin of a Razor flop.
   * - t_cap
     - Latest arrival of D that the main flop still captures, found by bisection on the extracted flop.
   * - W
     - Width of the pulse on WIN, during which the shadow latches are transparent. WINN = NAND(CLK, CLK delayed and inverted by a chain of ``axc7t__dly_1``) is buffered onto WIN, so the delay chain alone sets W and it tracks the corner.
   * - detection window
     - Arrivals in (t_cap, W - t_su,shadow) are caught by the shadow latch and raise ERR.
   * - V_floor
     - Lowest VDD at tt, found by bisection to 10 mV, at which every add of the late bench is correct or flagged with ERR's margin met.

The covered conditions are tt, ss and ff at their nominal supplies, and tt at V_floor. The kit has no Liberty at V_floor, so t_launch,max and the integrator's setup there come from an ngspice run of sky130_fd_sc_hd__dfxtp_1 at that supply.

The sign of t_cap
-----------------

t_cap is an arrival time, not a duration. A main flop with 60 ps of setup captures data that arrives at least 60 ps before the edge, so t_cap = -60 ps. Data launched at the previous edge reaches D at t_launch + path - T, which must be no later than t_cap, and that gives t_launch + path - t_cap <= T. With a 1000 ps tt path and, for the example, t_launch = 0, the period must be at least 1060 ps. Adding t_cap instead of subtracting it would accept T = 940 ps, at which the slowest tt add reaches D 60 ps after the edge, 120 ps past its deadline, and is flagged at the nominal corner.

The detection window uses the same convention. With t_cap = -60 ps, W = 450 ps and t_su,shadow = 100 ps it runs from 60 ps before the edge to 350 ps after it.

Inequalities
------------

T and W must satisfy the following at every covered condition unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 44 12 38

   * - id
     - inequality
     - conditions
     - what breaks otherwise
   * - T1
     - t_launch,max + tt critical path - t_cap <= T
     - tt
     - false flags at the nominal corner
   * - T2
     - t_launch,max + critical path + t_su,shadow <= T + W
     - all
     - a late result that the shadow latch misses, which is a silent error
   * - T3
     - t_launch,min + earliest arrival at every D >= W + t_hold,shadow
     - all
     - the next cycle's data enters the open shadow latch, giving false flags or a stale shadow
   * - T4
     - W + shadow D-to-Q + comparator + OR tree + the integrator's setup (sky130_fd_sc_hd__dfxtp_1 at that condition) <= T
     - all
     - ERR not settled at the next edge, which is a silent error
   * - T5
     - W at ss + 100 ps <= CLK high phase
     - ss
     - the window pulse cut short by the next clock edge

T3 is met by padding. The generator computes the earliest arrival at every D from the network graph with the ff Liberty's minimum delays, for each network, and inserts ``axc7t__dly_1`` on the short branches until every arrival, with t_launch,min added, exceeds W + t_hold,shadow by 20 %. Note that the clock buffer inside the macro makes the flops see each edge later than the CLK pin does. That delay works in favour of T1 and T2 and against T3, so the generator takes t_launch,min less the clock buffer's largest delay at ff. T and W are then the smallest pair that meets T1 to T5 at every covered condition, taken from the characterised Liberty and confirmed on the extracted macro. Their values and the five margins at each condition will be tabled here once the Liberty exists.

Benches
-------

The macro benches run on the extracted macro as [[spec]] rows of ``signoff/adder8.toml``. Every one of them runs twice, with A, B and CI switching at t_launch,min after the edge of CLK in one run and at t_launch,max in the other. The three benches below are the ones that these rules change.

.. list-table::
   :header-rows: 1
   :widths: 9 17 40 18 16

   * - bench
     - period, conditions
     - stimulus
     - figure
     - bound
   * - quiet
     - T at tt and ff, 2 T at ss and at tt at V_floor
     - From a settled add, every input toggled at once, then A alone, B alone and CI alone (A from 0 + 0 + 0 to 255 + 0 + 0 and back, B likewise, and CI with A = 255 and B = 0), so that every sum bit changes through its propagate path and through the CI path.
     - flags (T1, T3)
     - 0
   * - late
     - T at ss and at tt at V_floor
     - The slowest path to each of the nine D pins, on both edges, each launched from a stated preceding add. Then one flagged add replayed for two periods.
     - silent errors, flags, ERR's margin before the next edge, the replay's second capture (T2, T4)
     - 0 silent errors, at least one flag, margin >= the integrator's setup, second capture correct with ERR low
   * - random
     - T at tt
     - 20 random pairs from a fixed seed, followed by the late set.
     - mismatches and flags (T1)
     - 0 and 0

The quiet bench runs at 2 T at ss and at V_floor because the long paths are late there by design, and their flags would be correct. T3 does not depend on the period, so the slower clock leaves the hold check as it is.

The late set is chosen from the network graph with the maximum delays of the tt and ss Liberty files, so it holds the slowest path to each pin at both, and it is kept in ``tests/cases/late.txt`` with the pin, edge and preceding add of every entry. For example, CO rising through CI follows 255 + 0 + 0 with 255 + 0 + 1, which also takes every sum bit down through the carry paths. Running every bench at both launch limits doubles the transistor-level cycles, and the CI budget of the macro step has to allow for that.
