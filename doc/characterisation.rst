Characterisation
================

The Liberty files of each library are made by the project's own ngspice runs. ``lifta char T CORNER``
reads build/extracted/CELL.spice, the netlist that ``signoff extract`` writes and that signoff
simulates again, with the kit's models from libs.tech/combined/sky130.lib.spice, in the section of the
corner's process. ``--extracted DIR`` reads the netlists from DIR instead, and the Liberty's header
names the folder that was read. It writes one library for each corner of the locked limits file,
build/T/lib/CORNER/LIBRARY__CORNER.lib, and the Verilog delays are then taken from the typical library
there. ``make lib`` runs ``signoff extract``, both corners of hv and ``lifta verilog hv``.

Tables and measures
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Quantity
     - Definition
   * - Table
     - 7 x 7, input slew by output load
   * - Driver
     - straight ramp, stated in the library as its normalized_driver_waveform
   * - Delay
     - 50 % of the input to 50 % of the output
   * - Slew
     - 20 % to 80 % of the output
   * - max_capacitance
     - the load at which the output's slowest 20 % to 80 % transition, over every input and side state
       and with the input at max_transition, reaches max_transition; the largest load of each of the
       output's tables is this load. A bare carry output is held to the template's
       carry_max_capacitance where that is lower (see Loads on other outputs).
   * - Pin capacitance
     - charge over swing of the input's source, the mean over both edges and every state of the other
       inputs, at the quickest slew of the table and the least load
   * - Energy
     - from the supplies over the edge's window, less the leakage of the state it ends in and the
       CV\ :sup:`2` of each output that rises; the mean over the side states of the arc
   * - Leakage
     - in each input state, the supply's DC current times the supply, with gmin at 1e-15 S;
       cell_leakage_power is the mean of the states

Index values
------------

The hv template's [char] table sets the indices, and these are its reasons. The input slews are
0.05, 0.1, 0.2, 0.35, 0.6, 1.0 and 1.5 ns. The first is about the quickest edge that an hv cell gives
at its least load (inv_1 gives 0.028 ns rising and 0.024 ns falling at 0.5 fF in the tt_025C_3v30
Liberty of d522bef). The last is max_transition, 1.5 ns, so that every slew that a design may present
lies inside the table. inv_1 reaches that transition at 144 fF at tt (its max_capacitance in the same
Liberty), some 30 inputs of inv_1 at 4.7 fF each. Each output's loads run in equal ratios from 0.5 fF
to its max_capacitance, so the loads of a strong output differ from those of a weak one, and every
table ends at its output's limit. The probe that finds max_capacitance takes the transitions at 10,
20, 40, 80, 160, 320 and 640 fF and interpolates between them; with only 10, 40 and 160 fF, buf_2's
limit came out where its table's transition passed max_transition by 7 %.

Side states
-----------

Every side state that makes an arc sensitive is swept over the whole table, the four corners
included, so every state that is slowest at any of the four corners is swept. For each output edge,
and separately for delay and for slew, the table keeps the greatest value found at each point. A
single swept state is not enough, because the input threshold shifts states in opposite directions as
the slew grows, so the slowest state at one corner can be the fastest at another. build/char/CORNER/
account.txt lists, for each arc, output edge and kind, the states that are slowest at a corner.

Sweeping first only the corners and then the states slowest there would save little here. A tt run
of that order (an earlier form of lifta char, run here and not committed) swept all four side states
in seven of the nine SUM arcs of the three adders and three of four in the other two (CIN to SUM of
fa_mirror_1 and fa_even_1), and both states of every carry arc and every mux2_1 arc. Its sweeps held
98 transients fewer than the 3038 of sweeping every state, and its corner runs 248 more, in a second
ngspice process for each arc, so it was dropped for the sweep of every state.

Loads on other outputs
----------------------

The SUM arcs of fa_even_1 and fa_odd_1 are characterised with the carry output (COUT_N or COUT) loaded
to its Liberty max_capacitance. In these cells the carry output is the core's carry node, which also
drives the sum stage, so an open carry pin gives SUM delays that are too short. The template sets
carry_max_capacitance to 22 fF, and it must cover the heaviest carry net in the routed block, which is
the next cell's carry input and its wire; ``make sum`` checks every carry net of adder8 against it.
These tables have three indices: the first, related_out_total_output_net_capacitance, holds the carry
output's load at that one value, and the timing group names the carry pin as its related_output_pin.
signoff loads the other output with that value when it simulates such a table again, and OpenSTA reads
it. Every other arc is taken with all outputs at the load of the output under test, as signoff loads
them.

Runs
----

Each cell with logic pins first gets one probe run: leakage and the outputs' levels in every input
state, the pin capacitances, and the transitions at the probe loads. Then one ngspice process serves
each arc at one corner and sweeps its table in its ``.control`` block, one transient for each state,
slew and load, each with a rising and then a falling input edge. The decks write out the cards of the
model library's section with each included file by its whole path, because ngspice took about 9 s of
CPU to read ``.lib`` of the combined library and well under a second to read the same cards this way.
Each process runs one thread (``set num_threads=1``) in its own folder under build/char/CORNER/, and
``-j N`` bounds how many run at once. An ngspice error, a failed measure, an output that has not
settled before the next edge or a table whose transition passes max_transition by more than 5 % stops
the cell with a message that names the deck. A message about ngspice also names the cell's netlist
and ngspice's first error line, which is taken from its standard error before its standard output,
because ngspice reports a bad netlist there. The other cells go on and are written, a failed cell
keeps its entry from the Liberty that the run replaces where that file has one, and lifta lists the
failed cell and exits non-zero. The transient takes gear
integration with reltol 1e-3 and trtol 1: with ngspice's default trtol the slews came out 6 % to 11 %
above signoff's runs, whose steps are finer.

The budget for ``make lib`` is 10 minutes on 2 cores for one template at both corners, and CI prints
the stage's time.

Where the time goes
-------------------

``make lib`` on 3bd14f7, held to two cores with ``taskset -c 0,1``, took 382 s for the six logic cells
(64 s a cell) on a machine shared with other work. Each of its 58 decks was then run again on the same
two cores with ``rusage cputime`` after every transient, and each model section alone was loaded in a
deck whose control block only quits. The CPU time of one corner splits as below, with each deck's
time from the kernel and the sweep of an arc deck shared out by its transients' own figures.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Part
     - tt_025C_3v30 (s)
     - ss_100C_3v00 (s)
   * - probe runs (6 decks)
     - 36
     - 39
   * - ngspice start and model loading of the 23 arc decks, 0.3 s to 0.5 s each
     - 8
     - 8
   * - table sweep of each arc's first side state
     - 97
     - 106
   * - table sweeps of the other side states
     - 188
     - 201
   * - of these, the other states at the table's four corners
     - 8
     - 9
   * - total
     - 329
     - 354

Of the 382 s, ``signoff extract`` took 5 s and ``lifta verilog`` well under a second, and each corner's
last deck ended within 2 s of the one before it, so a pool shared by both corners would gain little.
The arc decks hold 3038 transients at each corner, and an adder transient takes about 0.1 s, an
inverter's 0.02 s. Each column of loads and each row of slews takes between 13 % and 15 % of the sweep,
because the accepted time points lie in the two edges of a run and the maximum step (a fortieth of the
run) sets only the few points between them. In a sample of 20 transients of fa_mirror_1's A to SUM
deck, a maximum step of a twentieth or a tenth of the run cut the accepted time points by 3 % and 4.5 %
and moved an energy figure by 0.4 % and 0.5 %. trtol at 2 or reltol at 2e-3 cut them by 18 % and moved
slews by 2 %. Saving only the vectors that the measures read left the CPU time as it was, and one
process for several arcs could save only the 3 % that model loading takes. In the same make lib run, a
side state gave the greatest delay or transition of an output edge at 94 % of the points that it was
swept at, over every arc with more than one side state, so hardly any state can be left out of a point
without changing its entries.

The whole A to SUM deck of fa_mirror_1 at tt (196 transients) was also run alone on one core with
other solvers. The trapezoidal method took 20.2 s of CPU against 24.9 s and moved slews by up to
1.7 % and delays by 0.2 %, and the Sparse solver in place of KLU took 23.8 s with no figure moved by
more than 0.02 %. signoff's arcs check simulates with the gear method, so the method stays, and no
change found keeps every entry within 1 % and saves the quarter or more of the time that twelve
logic cells need to fit the budget of 480 s (an estimate from the adders' 100 to 110 s of CPU at each
corner). ``make lib`` therefore stays over its budget line and is listed in
signoff/pending with its time.

``make charref`` characterises the carry arc of fa_mirror_1, fa_even_1 and fa_odd_1 at tt again and
holds each entry of their delay and transition tables, and their loads, within 1 % or 0.5 ps of
tests/cases/char/reference_tt.txt. That file is written by benches/char_reference.py from a typical
Liberty and carries a digest of each cell's netlist, so a changed cell stops the test until the
reference is written again. It needs ``make lib`` first and takes about 45 s on two cores.

signoff re-simulates delays, slews, pin capacitance, energy and leakage. Figures it does not simulate
are compared once by the project. max_capacitance is compared with a second simulation, written apart
from lifta's decks, in the cargo test tests/char.rs: on a test inverter, the slower transition at
max_capacitance is max_transition within 5 %, and at half that load it is below 60 % of it. The table
entry that each Verilog delay takes is checked by a hand calculation in tests/verilog.rs.
