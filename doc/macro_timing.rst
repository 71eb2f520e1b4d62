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
     - Latest arrival of D that the main flop still captures, found by bisection on the extracted flop with D driven by the sum cells that drive it here, and CLK and WIN ramping at their buffers' slew. An arrival is the time at which D crosses half supply.
   * - window's end
     - Latest arrival that still ends flagged, on the same bench.
   * - t_su,shadow, t_hold,shadow
     - The shadow latch's setup, W less the window's end, and its hold, the time after W until which new data can still reach it.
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

Razor flop figures
------------------

The figures that T1, T2 and T4 take from the flop come from its razor bench (*The axc7t library*, Razor bench), on the run of ``signoff run signoff/axc7t.toml`` that the library's tables name. Each is the worst of the three drivers (the ideal ramp, ``axc7t__xor2_1`` and ``axc7t__xnor2_1``) and of both D edges, and W is the width that this note planned.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (ps)
     - tt
     - ss
     - ff
   * - W
     - 340
     - 450
     - 270
   * - t_cap, the earliest
     - -96.5
     - -170.1
     - -61.8
   * - window's end, the earliest
     - 212.2
     - 252.9
     - 183.5
   * - t_su,shadow
     - 127.8
     - 197.1
     - 86.5
   * - ERR's settling after WIN's close, 0.1 ps inside the end, xor2_1
     - 617
     - 701
     - 399

The plan took t_su,shadow = 100 ps. The input buffer that DR18 asked for sits before both latches, so the measured setup is 28 ps over it at tt and 97 ps over it at ss (DR23), and the row that bounds it stays open. T1 and T2 take the measured figures. For example at tt T1 reads t_launch,max + critical path + 96.5 ps <= T, and T2 t_launch,max + critical path + 127.8 ps <= T + W. W may be widened to keep T2, and the setup does not change with it, since it is measured from WIN's falling edge. t_hold,shadow is not measured yet. It comes with the flop's constraint tables (the latch group's hold against WIN's fall), and T3's padding waits for it.

ERR is not gated by CLK or WIN. It is evaluated all the time, so it rises briefly while Q switches inside the window in every cycle in which a flop's data changes, and it holds the result from the window's close to the next window. T4 therefore stays a bound on the period. Its flop term is ERR's settling after WIN's close for an arrival 0.1 ps inside the window's end, found after bisecting the end to 0.01 ps (DR21, DR24). It includes the shadow latch's resolution and the comparator. Closer to the end the latch resolves more slowly, by about 115 ps for each factor of ten at tt and 65 ps at ff (time constants of about 50 and 28 ps), so an arrival 0.01 ps inside the end needs roughly another 115 ps at tt. That residual risk, data that arrive within less than 0.1 ps of the window's end and leave ERR unsettled at the next edge, is what T4 leaves, and we claim no more. At ss the bench's 1.5 ns period cuts the measurement short: there ERR's settling at 0.1 ps inside the end (701 ps) is where ERR stops reaching 90 % of VDD before the bench's next edge, so the ss window's end also depends on the period, and T4 at ss has to be checked again at the period chosen for ss.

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
     - W + ERR's settling for an arrival 0.1 ps inside the window's end + OR tree + the integrator's setup (sky130_fd_sc_hd__dfxtp_1 at that condition) <= T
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
