Design review
=============

The plan went through a design review before design work began. Each fault below was shown with a
concrete case, and the plan was changed to fix it. The last column says whether the test or run that covers the fault is
in the project now or comes with a later part.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 9 24 24 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Coverage
   * - 1
     - The hd template retypes every pmos to pfet_01v8_hvt, but the GDS had no hvtp (78/44). Magic reads
       such a device back as pfet_01v8, so LVS fails on device kind in every hd cell, and hvtp.4 fails
       against the kit's cells in abutment.
     - Blocks release 3
     - hvtp over the p row at the kit's y, with the hvtp rules in the hd rule list.
     - A cargo test that the hd GDS has hvtp over every pfet gate, and signoff lvs and abutment on hd.
     - Later, with the hd template
   * - 2
     - tap_1 had VPWR, VGND, VPB and VNB. Its taps join VPB to VPWR and VNB to VGND inside the cell, so
       Magic extracts two nets with four labels, while the CDL has four nets, and netgen cannot match them.
     - Blocks release 1
     - tap_1 has VPWR and VGND only, as the kit's tap cell does.
     - signoff lvs on lifta_hv__tap_1 in ``make test``.
     - Now
   * - 3
     - An hd fill with rails, wells and implants only equals sky130_fd_sc_hd__fill_1 and fill_2 in
       diffusion, poly and met1, which makes it a copy of a kit cell.
     - Blocks release 3
     - No fill cells of the project's own on hd. hd rows use the kit's fills, and the README says so.
     - The hd configuration lists no fill, and signoff routed passes on the hd block.
     - Later, with the hd library
   * - 4
     - With plain rise 100 ps and fall 80 ps against extracted rise 104 ps and fall 98 ps, the ratio of
       the worst delays gives 4 %, while the falling carry is 22.5 % slower.
     - Wrong result
     - The penalty is taken for each case (edge and side state), and the largest is printed with its case.
     - benches/test_carry.py takes this example in both orders of the cases and requires 22.5 % on the
       fall, and it fails on a missing measure and on garbled ngspice output.
     - Now
   * - 5
     - An open net in one cell stopped ``make``, so extraction, characterisation and the block never ran
       and the verdict was FAIL, although two of the twelve cells may stay unrouted.
     - Costly
     - A cell that fails a design step goes to build/hv/failed and the other cells go on. Only bad input
       and crashes stop Lifta.
     - cargo tests on tests/cases/unroutable.stick (exit 0, one line in build/hv/failed) and on
       tests/cases/stick/garbled.stick (non-zero exit, file and line named).
     - Now
   * - 6
     - fa_odd_1 kept the sum inverter. With A = 0, B = 0 and CIN_N = 1 the core sees three ones, its sum
       node is 0, and the inverter drives SUM to 1 where the function gives 0.
     - Blocks release 1
     - The odd cell inverts A and B and has no output inverter.
     - signoff lvs holds the layout to the CDL, which has no output inverter, and the carry bench
       propagates a carry through fa_odd_1 in both side states. signoff logic at tt and ss judges the
       function once the Verilog model exists.
     - lvs and the carry bench now, logic later
   * - 7
     - inv_1 appeared in adder8 only in the stand-in for fa_even_1, so it drops out of the block in
       release 2, and the routed check needs every row cell in the block.
     - Blocks release 2
     - An inv_1 inverts the carry out of the check adder.
     - signoff routed, item uses/lifta_hv__inv_1.
     - Later, with the block
   * - 8
     - Characterisation wrote the committed lib/ directly, so the rebuilt check compared the files with
       themselves and a stale Liberty passed. The Verilog also read a Liberty that a clean build did not
       have yet.
     - Wrong result
     - Characterisation writes build/hv/lib, the Verilog follows it, and ``make views`` copies both into lib/hv.
     - signoff rebuilt on lib/hv against build/hv.
     - Later, with the committed views
   * - 9
     - A full 7 x 7 sweep of every sensitive side state was estimated at 39 minutes on 2 cores for hv at
       both corners, and as much again for hd, which breaks the CI budget.
     - Blocks release 3
     - Each side state is probed at the four corners of the table, and the table is swept only in the
       slowest states. The sweep rule is in the characterisation rules.
     - The time of each stage printed by ``make test`` in CI, and ``make lib`` timed there.
     - Stage times now, ``make lib`` later
   * - 10
     - The Verilog needed the Liberty, so ``make`` characterised every time and fault builds would
       characterise again.
     - Costly
     - ``make cells``, ``make lib``, ``make block`` and ``make views`` are separate stages, and faults
       build with ``make cells``.
     - Stage times in CI.
     - ``make cells`` now, the other stages later
   * - 11
     - Junction capacitance alone adds 4 % to 8 % (tt) and 5 % to 9.5 % (ss) to a chain of four hv
       adders, and estimated wiring brings it to 14 % to 19 %, close to or past the 15 % limit.
     - Wrong result
     - The template gives each adder a budget for its carry wiring (2 fF on hv), which ``lifta report``
       holds against Magic's extraction, and the carry stage is sized so that gate capacitance
       dominates.
     - tests/carry_cap.rs compares the estimate of CIN in fa_mirror_1 with Magic's extraction and
       requires a ratio of 0.7 to 1.4. By ``lifta report hv``, the carry node, the carry output and the
       next cell's carry input come to 5.02 fF for fa_mirror_1, 3.41 fF for fa_even_1 and 3.39 fF for
       fa_odd_1 in Magic's extraction, over the 2 fF budgets, and stand on the pending list. The carry
       penalty rows at tt and ss are measured by benches/carry.py and miss 15 % (see the generated table *Carry-in to carry-out delay*), so
       they stand on the pending list too.
     - Now
   * - 12
     - signoff empties build/signoff/NAME at each run, and both the GDS and the .mag run were named hv, so
       the partial .mag run erased the report of the whole run.
     - Costly
     - ``name = "hv-$view"``, so the runs report to build/signoff/hv-gds and build/signoff/hv-mag.
     - ``make test`` fails when build/signoff/hv-gds/report.json is missing after the run.
     - Now, and with the .mag run later

Faults of the second round
--------------------------

The second round of the design review found more faults, numbered on from the first round and
shown in the same way.

.. list-table::
   :header-rows: 1
   :widths: 3 30 9 24 24 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Coverage
   * - 13
     - With the carry nets' wiring held to the template's 2 fF, the carry penalty can still be above
       15 %. The cap is one figure for every adder, while the delay that a femtofarad adds differs from
       adder to adder, and the carry out is also loaded by the next cell's carry-input wiring, which the
       cap leaves out.
     - Blocks release 1
     - Each adder gets a wiring budget of its own, set from its measured slope at ss and counting the
       next cell's carry-input wiring, and ``lifta report`` holds the budget against Magic's
       extraction. The carry node keeps one contacted region in each row, with one contact, and the
       series diffusion beside it is as narrow as poly.7 allows.
     - The carry penalty rows at tt and ss, the budgets in ``lifta report hv`` and the split and
       slope table *Carry penalty by kind*. The budgets are missed, and the study *Carry path* gives
       the limiting cause.
     - Now
   * - 14
     - A delay bound taken from the worst-penalty case follows that case from one edge to the other.
       With rise 399 ps plain and 455 ps extracted and fall 330 ps plain and 378 ps extracted, the fall
       has the larger penalty, so 378 ps is printed and bounded. A change to 450 ps on the rise and
       360 ps on the fall, faster on both edges, then prints the rise at 450 ps and fails. A change to
       480 ps on the rise and 344 ps on the fall prints 344 ps and passes, although the slower edge
       became slower.
     - Wrong result
     - The bench prints the largest extracted delay of its four cases as ``slowest_ps`` with its case,
       and that figure is bounded for each adder and corner.
     - benches/test_carry.py takes these numbers in both orders of the cases. It requires the rise at
       455 ps as the slowest case, 450 ps within that bound and 480 ps over it, while the worst-penalty
       case gives 450 ps over a 378 ps bound and 344 ps within it.
     - Now
   * - 15
     - fa_odd_1's carry penalty was measured in a chain where fa_mirror_1 followed by inv_1 stood in
       for fa_even_1. The stand-in's carry input and carry out are not those of fa_even_1, and the
       inverter adds a stage of its own, so the figure did not describe fa_odd_1 beside its real
       neighbour.
     - Wrong result
     - fa_even_1 comes with the carry-path plans, and the two cells alternate in each other's chain.
     - fa_odd_1's carry bench on the chain of fa_even_1 and fa_odd_1, and the tests of that chain's deck
       in benches/test_carry.py.
     - Now
   * - 16
     - The check that a carry-input device sits beside the carry node failed every adder as first
       written. It judged every stack, and the generate stack of A and B holds no carry-input device.
     - Wrong result
     - Only stacks that hold a carry-input device are judged.
     - ``lifta report`` tests on the stick of fa_mirror_1, which passes, and on a stick with the carry
       input at the supply end of its stack, which fails.
     - Now
   * - 17
     - The budget lines of the plan summed to 64 minutes for both templates before cargo test, the
       .mag runs, the installation and the block's simulation, over the request's 60 minutes.
     - Blocks release 3
     - ``make lib`` gets 10 minutes a template, the block with its simulation 5 minutes, and the planted
       faults run in the hv configuration only. CI prints every stage's time and the total against a
       budget of 50 minutes.
     - The stage times and the total that ``make test`` prints in every CI run.
     - Now for the hv stages that exist, the rest with the hd library
   * - 18
     - With Lifta's hvntm band 0.185 um short, its top edge meets the top of every MV nmos, and the GDS
       run still passes drc, abutment, lvs and lef. The kit's KLayout deck judges hvntm.3 only on
       diffusion inside the n-well, and Magic discards a drawn HVNTM when it reads GDS and grows its
       own.
     - Wrong result
     - The project's layer check compares every drawn layer of Lifta's GDS with the GDS that Magic
       writes from the .mag, and fails a cell where any layer differs. The deck's gap stands on
       signoff/pending as ``lifta:deck:hvntm.3``, with the layer check as its stand-in.
     - checks/layers.py on every cell in ``make test``, with its tests in checks/test_layers.py, and
       the planted tests/faults/hvntm-band-short.patch, which signoff's faults check requires the
       layer check to catch.
     - Now
   * - 19
     - Each hv cell was placed alone in a small OpenROAD design with the template's tracks. Every cell
       routed without violation except mux2_1, where detailed routing stopped with DRT-0073, no access
       point for A0. The cell's own met1 covered all three met1 tracks that cross A0, and its li1
       neighbours left no li1 way in.
     - Blocks the release-1 block
     - The pin rule: every pin is li1 and keeps at least two access points, each a met1 track of the
       template over the pin's li1 where an mcon with its met1 pad keeps met1.2 to the met1 of other
       nets. Lifta gives a short pin's net the met1 over two of its li1 nodes and routes the cell
       again, a cell that still falls short fails its design step with the pin named, and
       ``lifta report`` prints every pin's count and fails a pin below two.
     - Cargo tests on tests/cases/pins/covered_pin.stick, which has the rows of mux2_1: routed with
       no met1 kept, A0 has no access point and the cell fails with A0 named, and with met1 kept every
       pin has two or more. Further tests hold every cell of cells/ at two or more, inv_1 against a
       hand count (A 3, Y 9), a pin with two points as passing and one with one as failing, and the
       met1 spacing at its limit. ``make pins`` routes each cell alone with OpenROAD and fails on a
       pin it cannot reach, and mux2_1 went from DRT-0073 to clean there.
     - Now
   * - 20
     - In adder8, OpenROAD's detailed router left two to four met1.2 violations at CIN_N of fa_odd_1
       after 64 iterations, at placement densities of 0.45, 0.55 and 0.65, on met2 to met5 alone and
       with li1 as a routing layer. It had taken an access point in a stretch of CIN_N's li1 closed in
       by the cell's met1, where no via1 fits and the one way out is a 0.42 um gap between two met1
       pads. The pin rule counted points on the met1_x tracks, which fall on a placed cell at an
       offset that depends on its site, and checked the pad of an mcon or a via stack on the spot,
       not whether a via1 could follow.
     - Blocks the release-1 block
     - An access point is a via1 on a met2 track and a met1_y track, which fall on every placed cell
       alike, reached through met1 from the pin's li1 or its own met1. The LEF gives each pin the met1
       of its net and blocks the pin's li1 outside the met1 of its access points, and a kept node's
       column moves onto a met2 track. buf_2 and mux2_1 grew by one site and fa_odd_1 by two.
     - Cargo tests in the access module on the limits of the rule (met1.2 straight and across a
       corner, the mcon inside the li1, the cell's side, the via1 either way, the own met1) and on the
       blockage, and tests of the compactor's move onto a track. ``make block`` fails on any violation
       that detailed routing leaves; with these LEFs adder8 routed without one, and signoff's routed
       check passed.
     - Now

Faults of the third round
-------------------------

After release 1 landed, the kit's full KLayout deck ran on every cell, Yosys and OpenSTA read the
views, bad inputs were tried as a new user would try them, and Lifta's code was mutated at random. A
reviewer with no part in the plan's changes then read it with the request. The faults below are those
that this project's repair covers, numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 3 30 9 24 24 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Coverage
   * - 21
     - The kit's full KLayout deck with its front-end section on flagged hvdifftap.18 and
       hvdifftap.24 (0.43 um from MV n diffusion to the n-well) once each in inv_1 and buf_2, twice in
       mux2_1, six or seven times in each adder and 55 and 25 times in adder8, while signoff's drc
       passed. Magic's tech file holds only diff/tap.9's 0.34 um, and the deck that signoff runs has no
       such rule.
     - Blocks release 2
     - The rule table reads hvdifftap.18 from the kit's full deck by its rule id, Lifta refuses a
       template whose n row breaks it, and the n row keeps 0.43 um below the n-well. The decks' gap
       stands on signoff/pending as ``lifta:deck:hvdifftap`` with checks/feol.py as its stand-in.
     - ``make feol`` on every cell between two tap_1 and on adder8 in ``make test`` (no marker), its
       tests in checks/test_feol.py (0.43 um passes, 0.425 um is flagged), the rule table's tests on a
       deck line just past each form it reads, and the planted tests/faults/n-row-beside-nwell.patch,
       which the front-end check on inv_1 must catch in signoff's faults check.
     - Now
   * - 22
     - ``yosys-abc``'s ``read_lib`` stops on the third index of fa_even_1's and fa_odd_1's SUM tables
       ("Template cannot be found"), so no Yosys flow could read the library. Flattened to two
       dimensions at the carry output's max_capacitance, the tables fail signoff's arcs check, which
       loads the carry output with the arc's own load when a table has no such index.
     - Blocks synthesis
     - The third index stays, and lib/hv/yosys/dont_use.txt lists the even and odd cells for ABC
       (``abc -dont_use``, ``read_lib -X``), which never maps a two-output cell.
     - checks/abc_read.py on both corners' Liberty in ``make test``, with its tests in
       checks/test_abc_read.py, and signoff's arcs and liberty checks.
     - Now
   * - 23
     - ``lifta report`` on fa_mirror_1's extracted netlist cut to 100 of its 158 lines reported
       2.749 fF within the budget against a true 3.937 fF, and with one capacitor's value cut to a bare
       number it printed a garbled sum and exit 0.
     - Wrong result
     - The netlist reader takes only what Magic's extraction writes and fails with the file and line on
       a netlist without its ``.ends``, on any line it does not parse and on a capacitor value without a
       unit. ``lifta char`` judges its netlists with the same reader before any run.
     - Cargo tests on both cases in tests/carry_report.rs and src/cap.rs, and on a cut netlist and a
       bare capacitor value in tests/char.rs.
     - Now
   * - 24
     - ``lifta char hv tt_025C_3v30 inv_1`` replaced the nine-cell Liberty with a one-cell one, and a
       run whose only cell failed wrote a library with no cells.
     - Data lost
     - A run of some cells updates those cells and keeps every other cell of the Liberty at that path
       line for line. A failed cell keeps its earlier entry, a run that characterises no cell writes
       nothing, and the run exits non-zero after listing the failed cells.
     - tests/char.rs: a run of one cell keeps the others byte for byte in the file's order, a failed
       only cell leaves the file as it was, a whole run keeps a failed cell's earlier entry, and an
       earlier file that cannot be kept stops the run before anything is written.
     - Now
   * - 25
     - A mutant of the containment test that the LEF writer uses (a pin shape no longer contains
       itself) wrote every pin and both rails again as OBS on their own layer in all nine LEFs, and
       drc, abutment, lvs, lef, the layer check and OpenROAD's pin access all passed.
     - Wrong result
     - None in the design. A test holds that no OBS of a cell's LEF overlaps the cell's own pin shapes
       on the same layer.
     - tests/lef.rs on every cell of cells/. Under that mutant it failed with 1,111 overlaps, and
       three unit tests of the LEF writer failed as well.
     - Now
   * - 26
     - The adders' pages carry the carry penalty and the slowest extracted carry delay, which exist
       only in signoff's report.json after ``signoff run``, while ``[[rebuilt]]`` runs inside that same
       run, so signoff cannot hold the pages to a rebuild. A page that named its run by a commit hash
       would differ on every landing.
     - Blocks release 2
     - benches/datasheet.py writes the pages after ``signoff run signoff/hv.toml`` and compares them
       with a rebuild itself. Each figure names its run by command and configuration (``make cells``,
       ``make lib``, ``signoff run signoff/hv.toml``). The pictures are held by the digest of the GDS
       they were drawn from, because KLayout's PNG may change between its versions.
     - ``python3 benches/datasheet.py --check`` in ``make test`` after ``signoff run``, and
       benches/test_datasheet.py: a changed, missing or extra page and a picture of another layout
       fail, as do a missing or garbled Liberty or report, a cell absent from the Liberty, a sense
       against the function, a table given twice for one edge and a carry figure that disagrees with
       its bench. The area is held against width times height, one delay against its table entry, and
       inv_1's rise energy against a separate ngspice run (45.874 fJ against 45.869 fJ).
     - Now
   * - 27
     - The budget lines summed to 56 minutes against the plan's own 50, with the front-end check, the
       layer check, the SUM bench, pin access, datasheets and OpenSTA unbudgeted, and ``signoff run``
       on hv took 482 s against its 480. Each of the five planted faults that touch src/ recompiled
       Lifta's crate in signoff's copy of the project for 67 s, and characterisation at 64 s a logic
       cell would take about 770 s with the twelve logic cells of release 2.
     - Costly
     - ``make test`` prints every stage's time against a line of the plan's budgets (cargo test 240 s,
       make cells 120 s, make lib 480 s, make block 240 s, signoff run 360 s, and 180 s for the ABC
       read, front-end, SUM, layer and .mag stages together). The copy already carries target/, so
       no dependency was compiled again, but rustc's incremental cache is tied to its folder (45 s in
       the copy against 2.7 s in place). Lifta's own crate is therefore built unoptimised and without
       LTO, and a fault's build takes 14 s instead of 53 s on 2 cores, while the library builds in
       1.5 s instead of 0.2 s. The measured split of ``make lib`` (model loading 3 %, the side states'
       sweeps two thirds, each state slowest at 94 % of its points) left no change of method that
       keeps the tables within 1 %, so ``make lib`` stays over its line and is listed in
       signoff/pending with its time.
     - The stage times of ``make test`` in ``.ci/run``. On 2d43ee8 held to 2 cores the faults took
       319 s against 440 s before, with two more cells, and 190 s of them were the front-end check
       run twice on the whole library and the block. That fault now runs the check on inv_1 alone
       (12 s a run). ``make lib`` took 793 s for eight logic cells, and seven stages were over their
       lines, as listed in signoff/pending. ``make charref`` holds a later change of method to the
       present tables within 1 %.
     - Now, with make lib listed
   * - 28
     - Keeping 0.43 um below the n-well narrows the n row from 0.795 to 0.705 um, and the review
       expected about 30 ps more carry delay at ss. A bound listed as a miss covers its item at any
       figure, so a later change to 700 ps would still pass.
     - Wrong result
     - The carry-delay bounds are not loosened. A bound that the fix breaks stays and its item is
       listed, and a second bound is set at the first figure on the legal layout. The shorter n row
       made every adder's slowest carry case 1.5 to 4.3 ps faster, so no bound broke, and each bound
       was tightened to its new figure instead.
     - The six carry-delay rows of signoff/hv.toml at tt and ss, and the plan 8 rows of the study
       *Carry path*.
     - Now
   * - 30
     - An inverter's devices under ``function = { Y = "A" }`` built every view, and ``lifta verilog``
       wrote ``assign Y = A;``.
     - Wrong result
     - Lifta evaluates each stick's devices as switches in every input state, internal nodes included,
       and refuses a stick with the file and the first state where an output differs from its
       function, or an output or a node that drives gates floats or is driven to both rails.
     - tests/inputs.rs on that stick, a nand under a nor's function, fa_mirror_1 with one term of its
       carry left out and with one device moved (each differs in one state), and floating and fighting
       outputs; every cell of cells/ passes.
     - Now

Faults found in release 2
-------------------------

These faults were found while fa_mirror_2, fa_static_1, the carry levers, the faster
characterisation, ha_1, min3_1, inv_4, tie_1 and the datasheets were built, and each was fixed or
listed.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The plan put the four open carry levers at about 2 points of fa_mirror_1's penalty at ss
       (19.3 % to about 17.3 %), an estimate on scaled capacitances. Built into Lifta and run on the
       layouts, they gave 0.20 points on fa_mirror_1 (20.42 % to 20.22 %) and 0.08 points on
       fa_even_1 and fa_odd_1. The price on met1 moved con's coupling from A's and B's pads to li1
       beside other contacts, the contact room widened every adder by one or two sites, and poly.2
       plus room beside the carry gates pushed apart con's own contact, so all four together made
       every adder slower and wider.
     - Wrong result
     - Only the poly neck and the series room are kept, because they cost no width and made every
       slowest carry faster. The price and the contact room stay in Lifta at 0 in the hv template.
     - Plans 9 to 18 of the study *Carry path*, one row for each lever alone and together on each
       adder, and the carry-delay bounds tightened to plan 16.
   * - ``lifta char`` read each netlist through ``.include`` at run time. A ``make split`` started
       beside ``make lib`` rewrote build/extracted while fa_odd_1's decks ran, and the cell failed.
     - Costly
     - Every deck holds the netlist's text as lifta read and checked it before the first run.
     - The unit test of the deck writer in src/char/spice.rs, which rewrites the file after it is
       read. inv_1 and mux2_1 characterised again gave the same Liberty entries.
   * - With the two new adders ``make pins`` took 204 s on 2 cores (fa_mirror_2 alone 70 s, most
       of it OpenROAD's pin access), and ``make block`` 5 min 9 s against its 4 minutes.
     - Costly
     - block/pins.py runs two cells at a time, each OpenROAD with one thread, and prints their lines
       in the cell folder's order. ``make block`` then took 3 min 22 s.
     - block/test_pins.py on the order of the lines, and the make block line of the stage times.
   * - benches/adder8.py stopped with a Python traceback on a measure value such as ``3.2.9e+00``,
       and benches/sum_block.py failed on the block's new output check_carry_n.
     - Wrong result
     - The logic bench refuses such a value with the log's file and line. The SUM bench leaves the
       check adder's outputs open in its deck, as it leaves sum and cout.
     - benches/test_adder8.py and benches/test_sum_block.py.
   * - The plan's characterisation put model loading at about 4 s of CPU for every deck, the reason
       for one process for each arc. With the model sections written out it takes 0.3 to 0.5 s, 3 %
       of ``make lib``, while the side states' sweeps take two thirds, and a state swept is the
       slowest for some delay or transition at 94 % of its points.
     - Costly
     - No change of method was found that keeps the tables within 1 % (the trapezoidal method saves
       19 % of a deck's time and moves slews by 1.7 %). ``make lib`` stays over its line and is
       listed in signoff/pending.
     - The measured split in the characterisation rules, and ``make charref`` for any later change.
   * - A Liberty whose cell_rise and cell_fall values are traded under their own names gives a
       datasheet with the edges swapped, because the file is valid and its sense agrees with the
       function.
     - Wrong result
     - None in the datasheets, which cannot tell the edges apart by reading. signoff's arcs check
       simulates each edge again.
     - signoff's arcs check. benches/test_datasheet.py holds the case as a listed miss (an expected
       failure).
   * - tie_1's gates on VGND and VPWR were left unconnected by the router, which joins signal nets
       only, and ``lifta build`` still reported the cell as routed. Only signoff's lvs caught it.
     - Wrong result
     - A gate on a supply gets its pad's li1 drawn into the rail, and Lifta refuses a tie cell with an
       input or with an output that drives a gate.
     - tests/place.rs on tests/cases/place/supply_gates.stick, the stick tests of the tie classes, and
       signoff's lvs on tie_1. Lifta's open-net check still does not look at supply nets.
   * - With the group propagate of ha_1 and min3_1 placed in adder8 at the old density of 0.55, c4n
       held 22.33 fF against the 22 fF max_capacitance of fa_even_1's carry output (25.07 fF at 0.5).
     - Wrong result
     - The block is placed at density 0.7, where c4n holds 21.18 fF. At 0.6 c4n held 21.00 fF but the
       Liberty's SUM fall was 9.2 % faster than the block's, past the SUM bench's bar.
     - ``make sum``, which fails on a carry net over its driver's max_capacitance.

Cases on characterisation
-------------------------

The first two cases were found by reading the plan and the specification, before characterisation
existed; both hold for the plan as written, whose characterisation sets only the slew and the load of
the output under test and sweeps a single side state. Their rules are in the characterisation rules
of this project. The last three were found while characterisation was built, in signoff's arcs check
and in the SUM bench, and were fixed before the Liberty was committed.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Case
     - Held for the plan
     - What the project does
   * - In fa_even_1 and fa_odd_1 the core's carry node is both a pin and the input of the sum stage.
       Characterised with the carry output open, that node drives one gate pair, while in adder8 it also
       drives the next cell's carry input, about four times the load. OpenSTA then reports SUM too early
       on every bit, and a re-simulation with the same open pin agrees with the table.
     - Yes
     - The SUM arcs of these cells are characterised with the carry output loaded to its
       max_capacitance, 22 fF, in tables whose first index holds that load, so that signoff's arcs
       check loads the carry output the same way. ``make sum`` checks every carry net of adder8
       against that limit (the heaviest, c4n, held 19.7 fF) and compares bit 2's SUM delay in the
       extracted block with the table.
   * - Different side states are slowest at different corners of a table (for example CIN to SUM
       rising in fa_mirror_1, where the input threshold shifts the two states' delays in opposite
       directions with slew). Sweeping only one state leaves points between the corners up to about
       100 ps to 150 ps too fast.
     - Yes
     - Every side state that makes an arc sensitive is swept over the whole table, so every state
       slowest at any corner is, and the greatest value is kept at each point, for each output edge
       and for delay and slew apart. Cargo tests take the greatest value and the states slowest at
       the corners with unequal tables in both orders, and signoff's arcs check passes every cell at
       both corners.
   * - With ngspice's default trtol, lifta's transients took few steps on a quick output edge, and
       the 20 % to 80 % slews came out 6 % to 11 % above signoff's runs in 35 of 272 items of its arcs
       check (inv_1 falling at 0.1 ns and 0.5 fF: 37.8 ps against 34.8 ps), while every delay passed.
     - Found in the build
     - The transients take trtol 1. On that inv_1 case the slew went to 35.1 ps, and signoff's arcs
       check then failed no slew.
   * - The internal energy subtracted the supply's current at the end of each edge's window as
       leakage over the whole window. Where the window ended before the current had died away, that
       took real switching energy out: fa_mirror_1's COUT energy from CIN at ss_100C_3v00 was 300 fJ
       against 410 fJ to 433 fJ in signoff's run, outside its factor of 1.35.
     - Found in the build
     - The energy subtracts the probe's DC leakage of the state that the edge ends in, and each window
       is 2 ns longer. signoff's energy items then passed.
   * - The SUM bench measured bit 2 only with a[2] = b[2], where the carry node of bit 2 stands
       still, while the Liberty's CIN_N to SUM table holds the slowest side state, in which bit 2
       propagates and the sum stage waits for its loaded carry node. The falling SUM was then 2.2
       times slower in the Liberty than in the block, and the comparison said nothing about the state
       that sets the table.
     - Found in the build
     - The bench adds the state a[2] = 1, b[2] = 0 and takes the slowest state for each edge; the
       Liberty is then 1.17 and 1.10 times the block.
