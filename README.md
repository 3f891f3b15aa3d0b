# Lifta

Lifta is a Rust tool that retargets arithmetic standard cells for the SKY130 PDK. Each cell is written
once as a stick description, and Lifta turns it into a finished cell for a row template. It sizes and
retypes the devices, places them on a virtual grid, routes the cell with its own maze router on li1 and
met1, and compacts the result against rules read from the kit's Magic tech file. GDS is written through
gds21, LEF through lef21, and the CDL netlist by Lifta itself.

The `hv` template has 4.07 um rows of thick-oxide devices (sky130_fd_pr__nfet_g5v0d10v5 and
__pfet_g5v0d10v5 at L 0.5 um) for 3.3 V datapaths beside the I/O ring, with its own site `lifta_hv`. The
`hd` template, with 2.72 um rows that abut sky130_fd_sc_hd, is not built yet. The hd library will have no
fill cells of its own, because a fill with rails, wells and implants only would equal the kit's
sky130_fd_sc_hd__fill_1 and fill_2, so hd rows are filled with the kit's fills.

Library names carry the template (`lifta_hv__inv_1`), while sources use the short name (`inv_1`).

| cell | ports | function | circuit |
|---|---|---|---|
| inv_1 | A, Y | Y = !A | one inverter |
| buf_2 | A, X | X = A | an inverter driving a two-finger inverter |
| mux2_1 | A0, A1, S, X | X = S ? A1 : A0 | an and-or-invert and an output inverter, with the data inputs beside the and-or-invert's output |
| fa_mirror_1 | A, B, CIN, SUM, COUT | SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) | the 24-device mirror adder and an inverter on each output |
| fa_even_1 | A, B, CIN, SUM, COUT_N | SUM = A ^ B ^ CIN, COUT_N = !maj(A, B, CIN) | the mirror core with an inverter on SUM, whose carry node is COUT_N |
| fa_odd_1 | A, B, CIN_N, SUM, COUT | SUM = A ^ B ^ !CIN_N, COUT = maj(A, B, !CIN_N) | inverters on A and B, then the mirror core, whose sum and carry nodes are SUM and COUT |
| fa_mirror_2 | A, B, CIN, SUM, COUT | SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) | the mirror core with its carry stage folded into two fingers that share the carry node's drain, and both output inverters twice as wide |
| fa_static_1 | A, B, CIN, SUM, COUT | SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) | the 28-device complementary static adder, each pull-up the dual of its pull-down |
| ha_1 | A, B, SUM, COUT | SUM = A ^ B, COUT = A & B | a NAND and the carry inverter, an or-and-invert of (A \| B) and the NAND, and the sum inverter |
| min3_1 | A, B, C, Y | Y = !(A & B \| A & C \| B & C) | the mirror adder's ten-device carry stage, with C on the devices next to Y |
| inv_4 | A, Y | Y = !A | four fingers, each pair sharing its drain |
| tie_1 | HI, LO | HI = 1, LO = 0 | a pmos with its gate on VGND drives HI, and an nmos with its gate on VPWR drives LO |
| tap_1 | VPWR, VGND | ties the n-well to VPWR and the substrate to VGND | n and p taps under the rails |
| fill_1 | VPWR, VGND, VPB, VNB | none | rails, wells, implants and hvi over one site |
| fill_2 | VPWR, VGND, VPB, VNB | none | the same over two sites |

Every logic cell also has VPWR, VGND, VPB and VNB. In every adder the carry input gates the carry
stage's devices beside the carry node, and the two carry-input devices of the sum stage sit at its end
next to the carry stage. In fa_static_1 the carry input also sits at the output end of each of the
sum stage's series chains. fa_odd_1 uses the inversion property: with A and B inverted, the mirror core's
inverted outputs are the true SUM and COUT for an inverted carry in, so no inverter sits in the carry
chain.

No output of tie_1 touches a gate. Its two gates are on the rails, and the li1 of each gate pad runs
into its rail, because the router joins signal nets only. With C held low, min3_1 is a two-input
NAND, and with C held high a NOR, which is how adder8 uses it.

The fill cells are placed in the gaps between cells of a routed row, where the rails, the n-well,
hvi, hvntm and the implants would otherwise break off.

Every other cell of the plan is listed in signoff/pending until it is built.

## Building and testing

Two commands cover the usual work.

| command | effect |
|---|---|
| `make cells` | builds Lifta and writes every cell of the library (GDS, .mag, LEF and CDL in build/hv), in about three minutes on 2 cores, most of them spent compiling |
| `make test` | runs everything that CI runs, from `cargo test` to both sign-off runs, and prints each stage's time beside its budget, in about 37 minutes on 2 cores |

`cargo test` alone is the quick check of Lifta's own code and takes one to two minutes. CI runs
`.ci/run`, which installs what is missing and then calls `make test`.

The build needs the tools listed under Tools, Python 3.11 or later with KLayout's Python module
(`klayout.db`), and $PDK_ROOT pointing to the folder that holds sky130A. .ci/run installs the module
with pip where it is missing.

The other targets run single stages.

| command | effect |
|---|---|
| `make` | builds the cells and the routed block, `make cells` and `make block` |
| `make pins` | builds the cells and routes each one's pins alone with OpenROAD, as described under Pin access |
| `make block` | runs `make pins`, places and routes adder8 with OpenROAD, streams its GDS with KLayout and simulates its logic, as described under Block |
| `make lib` | builds the cells, runs `signoff extract`, characterises both corners with `lifta char` and writes the Verilog models, as described under Characterisation |
| `make abc` | reads both corners' Liberty with ABC's reader, leaving out the cells of lib/hv/yosys/dont_use.txt, as described under Synthesis with Yosys |
| `make views` | runs `make lib` and copies the LEF, Liberty, Verilog and CDL from build/hv into lib/hv, replacing those four folders and keeping lib/hv/yosys. signoff's rebuilt check holds them equal to build/hv |
| `make table` | writes doc/cells_tt.md, each cell's area, input capacitance, leakage and mid-table delays from the typical Liberty |
| `make feol` | runs the kit's full KLayout deck with its front-end section on every cell between two taps and on the routed block, as described under Front-end check |
| `make layers` | compares every drawn layer of each cell's GDS with the GDS that Magic writes from its .mag, as described under Layer check |
| `make sum` | extracts the routed block with Magic, compares bit 2's SUM delay with the typical Liberty and every carry net with its driver's max_capacitance, as described under Block |
| `make charref` | characterises the carry arcs of fa_mirror_1, fa_even_1 and fa_odd_1 at tt again and holds them within 1 % or 0.5 ps of tests/cases/char/reference_tt.txt, as described under Characterisation |
| `make datasheets` | writes a page and a layout picture for every cell in doc/datasheets, as described under Datasheets. It needs `make lib` and `signoff run signoff/hv.toml` first |
| `make split` | splits each adder's carry penalty into junctions and wiring and writes doc/carry_split.md, as described under Carry penalty |

`make cells` builds the release binary with `cargo build --release` and runs `target/release/lifta
build hv`. `make test` runs the stages below in this order. It goes on after a failed stage and fails
at the end, and it prints the pending list and the stage times in every case. The budgets are set for
a machine of 2 cores, and the whole run must stay within 50 minutes. A stage over its budget is
marked `over` in the printed table but does not fail the run, and every line that the last run
missed stands in signoff/pending. The budgets are the plan's: 360 s for the crate's two builds, 480 s
for `make lib`, 240 s for `make pins` and `make block`, 360 s for `signoff run` on hv and 180 s for
the ABC read, front-end, SUM, layer and .mag stages together. The measured times are those of
`.ci/run` on a clean clone of 2d43ee8 with an empty HOME, held to 2 cores by `taskset -c 0,1`. The
front-end fault has since been cut to inv_1, which took 190 s out of that run's faults.

| stage | what runs | budget (s) | measured (s) |
|---|---|---|---|
| cargo test | `cargo test` | 240 | 204 |
| make cells | `make cells` | 120 | 99 |
| make lib | `make lib` | 480 | 793 |
| ABC read | checks/test_abc_read.py and `make abc` | 5 | 2 |
| make block | `make block` | 240 | 242 |
| feol check | checks/test_feol.py and `make feol` | 80 | 110 |
| SUM bench | `make sum` | 60 | 100 |
| layer check | checks/test_layers.py and `make layers` | 15 | 12 |
| bench tests | the tests of benches/ and block/ | 60 | 35 |
| carry report | `signoff extract signoff/hv.toml` and `lifta report hv --pending signoff/pending` | 10 | 16 |
| signoff run hv | `signoff run signoff/hv.toml`, with the six planted bugs | 360 | 576 |
| signoff run mag | `signoff run signoff/hv.toml -D view=mag --only drc,lvs,lef` | 20 | 22 |
| datasheets | benches/test_datasheet.py and `python3 benches/datasheet.py --check` | 10 | not in that run |
| total | | 3000 | 2211 |

The Python scripts of benches/, block/ and checks/ read every input file as UTF-8 text through
benches/textfile.py. A file that cannot be read, or that holds a byte that is not UTF-8 or a NUL byte,
stops the script with one line that names the file and the line of that byte
(`build/block/extracted/adder8.spice:3: not a text file (byte 0x89 is not UTF-8)`) and exit status 1.
Lifta's own inputs are refused in the same way.

## Tools

| tool | use |
|---|---|
| Rust (cargo) | builds and tests Lifta |
| Magic | extraction and DRC inside `signoff` |
| netgen | LVS inside `signoff` |
| KLayout | the kit's DRC deck inside `signoff`, the block's GDS in `make block`, and the kit's full deck in `make feol` |
| Yosys (yosys-abc) | ABC's Liberty reader in `make abc` |
| Python 3.11 | the benches and checks, with KLayout's Python module |
| ngspice 45 | simulation inside `signoff`, characterisation (`lifta char`) and the project's own benches |
| OpenROAD | `make pins` and `make block`, with OpenROAD-flow-scripts' def2stream.py and sky130hd platform in $FLOW_HOME |
| `signoff` | the sign-off command, configured in signoff/hv.toml |

The crate depends on gds21 0.2, lef21, toml, serde and clap. The lef21 version served by the registry is
3.0.0-pre.2, and the crate pins exactly that version.

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS means the library is signed
off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason, and
SIGNOFF FAIL means that something failed that is not on the list. A row of signoff/pending is
`KEY  reason`. Keys of the form `hv:CHECK` or `hv:CHECK:ITEM` are signoff's own and cover both the GDS
and the .mag runs. Keys that begin with `lifta:` name a cell, view, fault, block, study or rule of the
project that is not built yet, and `cargo test` fails when such a row names a cell, view or template
that now exists.

## Commands

| command | effect |
|---|---|
| `lifta build T [CELL...]` | builds the cells (all of cells/ when none is named) for template T and writes build/T/gds, build/T/lef and build/T/cdl |
| `lifta rules T` | prints the rule table that template T takes from the kit's Magic tech file and full KLayout deck, with the file and line of each value |
| `lifta report T [CELL...]` | lists each cell as routed, routed with aid, not routed or pin blocked, with its open nets and the access points of each signal pin, and checks the carry path of each adder |
| `lifta char T CORNER [CELL...] [-j N]` | characterises the cells at a corner of signoff/T.limits.toml and writes build/T/lib/CORNER/LIBRARY__CORNER.lib, keeping the cells it does not characterise from the file already there, as described under Characterisation |
| `lifta verilog T [CELL...]` | writes each cell's Verilog model to build/T/verilog, with delays from the typical Liberty, as described under Verilog models |

A CELL is a short name, a library name or the path of a .stick file. The options `--cells`,
`--templates` and `--out` change the source, template and output folders (defaults cells, templates
and build). Each can be given before the command or after it, but not in both places, and a command
takes only those it uses, so `lifta rules` takes `--templates` alone. `lifta --version` prints the
version. `lifta report` reads extracted netlists from build/extracted, which `signoff extract
signoff/hv.toml` writes, or from the folder given by `--extracted`, and a pending list from the file
given by `--pending`.

A build writes these files for each cell, here for inv_1.

| file | contents |
|---|---|
| build/hv/gds/lifta_hv__inv_1.gds | layout |
| build/hv/lef/lifta_hv__inv_1.lef | abstract |
| build/hv/lef/lifta_hv.site.lef | the template's SITE |
| build/hv/cdl/lifta_hv__inv_1.cdl | schematic netlist with the kit's device names |
| build/hv/mag/lifta_hv__inv_1.mag | Magic layout in the tech file's types, with mask hints for the implants, hvi, hvntm and npc |
| build/hv/failed | one line for each cell that failed a design step, with its open nets or its blocked pins |

A cell that fails a design step (an open net after routing, or a pin with fewer than two access
points) is written to build/hv/failed, has no views, and the other cells go on, so `lifta build` still
exits with 0. Lifta stops with a non-zero exit on bad input or an internal error, with one line that
names the file, the line and, where known, the column. No partly written view is left behind.
`lifta report` also exits non-zero when a pin has fewer than two access points or a carry check
fails, as described under Pin access and Carry report.

## Characterisation

`lifta char hv CORNER -j N` writes the Liberty of one corner from ngspice runs on the netlists that
`signoff extract signoff/hv.toml` writes to build/extracted, the ones that signoff simulates again.
The rules it follows, the index values and their reasons are in the characterisation rules of the
doc/ folder. In short, each cell with logic pins gets a probe run for leakage in every input state,
pin capacitance and max_capacitance, and then one ngspice process for each arc, which sweeps every
side state that makes the arc sensitive over the 7 x 7 table of input slew by load and keeps the
greatest value at each point. The SUM arcs of fa_even_1 and fa_odd_1 are taken with the carry output at
its max_capacitance, in tables whose first index holds that load. tap_1, fill_1 and fill_2 appear with
their area and supply pins and no logic pin. tie_1 has the probe run alone, which holds HI and LO to
their rails and takes the leakage in its one state. Its outputs carry their functions and no arc,
table or max_capacitance, and the cell has no leakage_power group, since there is no pin for a `when`.
tie_1 has no path between the rails, so its supply current is solver noise of either sign (-0.03 fA
at tt, +0.04 fA at ss), and a negative figure is written as no leakage. Each run has its folder under build/char/CORNER/, and
build/char/CORNER/account.txt says what set each max_capacitance and which side states were slowest
at each table corner.

| option | effect |
|---|---|
| `-j N` | runs at most N ngspice processes at once (default 1) |
| `--limits FILE` | takes the corners from FILE instead of signoff/T.limits.toml |
| `--extracted DIR` | reads the netlists from DIR instead of build/extracted, and the Liberty's header names DIR |

The template's [char] table gives the slews, max_transition, the least load, the probe loads and the
carry outputs' max_capacitance. Before any run, lifta reads every stick, netlist and LEF (for the
area) and stops on a missing or malformed one, naming the file. A netlist is read as `lifta report`
reads it (see Carry wiring), so a cut netlist or a capacitor value without its unit stops the run with
the file and line. Every deck holds the netlist's text as lifta read and checked it then, not an
`.include` of the file, so a `signoff extract` that rewrites build/extracted during a run cannot hand
ngspice a half-written netlist. A corner that the limits file does not name, a limits file for a kit other than
sky130 or a corner with no process, vdd or temp stops it too.

An ngspice error, a failed measure, an output that has not settled before the next edge or a table
whose transition passes max_transition by more than 5 % stops that cell with a message that names its
deck. A message about ngspice also names the cell's netlist (build/extracted/LIBRARY__CELL.spice, or
the one in the folder given by `--extracted`) and the first error line that ngspice printed. The
other cells go on and are written, and lifta lists the failed cell and exits non-zero.

A run never drops a cell from the Liberty it replaces. Before any run starts, lifta reads the Liberty
already at the output path with its own Liberty reader. Each cell group and the table templates named
after that cell (SHORT__PIN...) are kept line for line as the file holds them. A run that names cells
writes those cells afresh in the places of their earlier entries and keeps every other cell in the
file's order. A cell new to the file is placed after the nearest cell before it in the cell folder's
order. A run that names no cell writes every cell of the cell folder in that order, and a cell of the
earlier file that has no .stick file is left out and listed. A cell that fails keeps its earlier
entry where the file has one. When no cell is characterised, the file is left as it was, or none is
written, so a Liberty never holds no cell. The header comment gives the command, the netlist folder
that was read and the cells kept from the earlier file.

| line on stderr | meaning |
|---|---|
| `CELL: not characterised (its entry in FILE is kept): REASON` | the cell failed, and the Liberty keeps the entry of the earlier file |
| `CELL: not characterised (no earlier entry to keep): REASON` | the cell failed, and the Liberty has no entry for it |
| `FILE: left as it was, since no cell was characterised` | no cell was characterised, and the earlier file is unchanged |
| `FILE: not written, since no cell was characterised` | no cell was characterised, and there was no earlier file |

An earlier Liberty that does not parse, holds another library, differs from the corner in
nom_voltage, nom_temperature or default_operating_conditions, or from Lifta's delay model and units,
gives a cell or a template twice, shares a line between a cell group or template and other
statements, or has a table whose template is missing or not named after its cell, stops the run
before anything is written, with one line that names its file and line. Such a file must be removed
before lifta char writes that corner again. Note that a subset run after a change to the template's
[char] table keeps the other cells at the old slews and loads, each with its own templates.

`make charref` characterises the carry arc of fa_mirror_1, fa_even_1 and fa_odd_1 at tt again with
examples/char_reference.rs and compares every slew, load, delay and transition entry with
tests/cases/char/reference_tt.txt, allowing 1 % or 0.5 ps, as signoff's rebuilt check does. It needs
`make lib` first and is run before and after a change to the method, not in `make test`. The
reference is written from a typical Liberty by benches/char_reference.py, whose header line gives the
command, and it holds a digest of each adder's netlist. A netlist that is missing or differs from that
digest fails the comparison until the reference is written again, so the reference must be written
again before a change to the method and not after it.

## Verilog models

`lifta verilog` writes build/T/verilog/LIBRARY__CELL.v for each cell, for example
build/hv/verilog/lifta_hv__inv_1.v. The module is laid out as the kit's own cell models are. Its
outputs come first and its inputs next, and the supplies follow them in the port list only when
USE_POWER_PINS is defined. Otherwise VPWR and VPB are supply1 nets and VGND and VNB supply0 nets inside
the module. signoff compiles the model without USE_POWER_PINS, and its logic check simulates each cell
against the model and the Liberty's function at both corners. Each output is a continuous assignment
of the stick's function. tie_1's model assigns 1'b1 to HI and 1'b0 to LO and has no specify block.

The specify block holds one path, `(A => Y) = (rise, fall);`, for each input and output that the
Liberty times, in ns under `` `timescale 1ns / 1ps``. The rise delay is the arc's cell_rise and the
fall delay its cell_fall, both at the same entry of their tables, and the writer states which entry
and why. Where several timing groups time one path (one for each sense or side state), each edge takes
the largest of them. tap_1, fill_1 and fill_2 have no logic pins, so their modules hold the supplies
alone, with no specify block, and no Liberty is read for them.

The delays come from the typical library, build/T/lib/CORNER/LIBRARY__CORNER.lib, where CORNER is the
corner of process tt in signoff/T.limits.toml (tt_025C_3v30 for hv). These options change that.

| option | effect |
|---|---|
| `--liberty FILE` | reads the delays from FILE |
| `--corner NAME` | reads the library of another corner of the limits file |
| `--limits FILE` | takes the corners from FILE |
| `--to DIR` | writes the models to DIR instead of build/T/verilog |

The Liberty reader takes an ordinary Liberty file with groups, simple and complex attributes, quoted
strings, comments and line continuations, and a table that gives no index takes it from its
lu_table_template. Lifta writes no model when the Liberty is missing or malformed, when a cell is not
in it, when a cell's input or output pins differ from the stick's, when an output has no arc from an
input that its function depends on, when an arc is not combinational or lacks cell_rise or cell_fall,
and when the limits file does not define the corner. The message names the file, and the line where
there is one. `make lib` runs `lifta verilog hv` after both corners are characterised.

## Routing and the carry nets

The router searches a grid of the cell's columns and the met1 tracks on li1 and met1, with mcon
between them. Nets named in a stick's `critical` list are routed first, in the order of the list, each
step priced by its estimated capacitance from the kit's technology LEF. Other nets pay extra to run
beside a critical net, and a critical net pays extra to run over or under another one. Rip-up and
reroute runs for at most the template's count of passes, and the congestion history that it builds
up is weighed for the critical nets by the ratio of their via cost to the other nets' via cost, so that
a critical net gives way at a real bottleneck.

Gate columns that stand side by side are joined on li1 over their gate contacts, on the gate-contact
track, when nothing else needs that track between them. This is how a carry input whose gates are
placed together is routed with no met1 at all.

A critical net named in the stick's `keepout` list has a keep-out around its routed wires: every net
routed after it pays the template's `keepout_cost` for each node within `keepout` grid steps of those
wires on the same layer. The net's own contacts and gate pads make no keep-out, because the shapes
beside them are fixed. The price moves the other nets away where there is room and lets them through
where there is none, so a keep-out never leaves a cell unrouted.

Diffusion contacts are stacked as high as the row allows, except on a critical net and beside a gate
of a critical net. There a single contact is placed, in the middle of the row or, for VPWR and VGND,
at the rail end, because li1 running along a gate couples to it. Diffusion shared by two series gates
has no contact and is made as narrow as poly.7 allows.

The compactor keeps extra room around the gates of critical nets and narrows their poly between the
endcaps, by the template's `[critical]` table, and the router can price a critical net's met1 over
other nets' li1 by `cover_cost` in `[router]`. A missing or garbled key stops Lifta with the template's
file. The hv values are those of carry plan 16 in the carry study, whose section on the open levers
gives what each one changed.

| key | effect | hv |
|---|---|---|
| `cover_cost` in `[router]` | what a critical net pays, in its own aF, for each met1 node over the li1 of another net's gate pads and contacts | 0 |
| `contact_room` | added to licon.11 between a critical gate and a diffusion contact of a net that is not critical | 0 |
| `series_room` | added to poly.7's width of series diffusion of a plain net beside a critical gate | 0.15 um |
| `neck` | a critical gate's poly is as wide as its contact with licon.8 on each side (0.27 um) between its endcaps, where the endcaps are at least poly.2 apart | true |

`lifta report` estimates each net's wiring capacitance from the drawn shapes with the area, fringe,
overlap and sidewall values of the tech file's extraction section, the same values Magic uses.
tests/carry_cap.rs holds the estimate of CIN in fa_mirror_1 to within a factor of 0.7 to 1.4 of the
extraction.

## Pin access

Every signal pin is drawn on li1 and must keep at least two access points, so that a block's router
can reach it from met2. An access point is a place where the router can drop a via1 and reach the
pin through met1 alone. It lies on a met2 track (`met2` in `[tracks]`) and a met1_y track, both
counted from the cell's origin. Cells sit on sites of the met2 pitch and rows of whole met1_y
pitches, so these tracks fall on every placed cell alike; the met1_x tracks (0.37 um pitch) do not,
and the rule does not use them. A point is reached in one of two ways:

- from the li1: an mcon centred on the met1_y track fits inside one of the pin's li1 rectangles, and
  a met1 strap runs along the track to a met2 track at most half a met2 pitch away. The met1 is the
  mcon's pad (mcon.1 grown by met1.5 along the track and met1.4 across it), the strap, as high as
  the pad, and the via1's met1 (via.1a grown by via.4a, and by via.5a along or across the track);
- from the pin's own met1: the via1's cut (the size of the VIA1 squares in the tech file's GDS
  output) lies inside one of the met1 rectangles of the pin's net, with the via1's met1 as above.

Every piece keeps met1.2 to the met1 of other nets and half of met1.2 to the cell's sides. A place
counts once, however many li1 shapes reach it. The count is taken on the finished layout.

The LEF gives the pin's own met1 to the pin, so that the router may land on it, and adds met1
obstructions over the pin's li1 outside the met1 of its access points grown by met1.2. The router
then finds no place on the li1 from which no via1 can follow. Without them, OpenROAD's detailed
router took an access point of fa_odd_1's CIN_N in a stretch of li1 closed in by the cell's met1,
and left met1.2 violations at it in every placement tried.

A cell is first routed with no met1 set aside for its pins. Where a pin then keeps fewer than two
access points, the met1 nodes over two of its li1 nodes are given to the pin's net before any net is
routed, and the cell is routed again. The pair is two nodes of one column at least two tracks apart
where there are such, else the pair farthest apart on the grid. Other nets cannot use those nodes,
while the pin's own net can. The compactor keeps an undrawn via stack (the larger of the mcon's pad
and the via1's met1) over each of them, and moves each of their columns right onto the next met2
track, so that a via1 lands on the node itself; the spare room of the cell is then shared out in
whole met2 pitches only. Each round sets nodes aside for every pin that is still short, so a cell is
routed at most once more than it has pins. A pin that is still short with its nodes set aside, or
whose nodes leave a net unrouted, fails the cell's design step, and build/hv/failed names it
(`lifta_hv__X  pin blocked: A0 with 1 access point`). Cells whose pins all have two access points on
the first route keep that route.

`lifta report` prints the count of every signal pin under the cell's line.

```
lifta_hv__mux2_1             routed           passes 1
    pin A0                2 access points
    pin A1                2 access points
```

A pin below two is printed with `, below 2`, and the report then prints
`lifta_hv__X: pin A0 has 1 access point, fewer than the 2 of the pin rule` on standard error and exits
with 1. A cell that is not routed has no pin lines.

### OpenROAD's pin access

`make pins` builds the cells and runs block/pins.py, which places each cell of cells/ alone in a
small OpenROAD design and routes every signal pin to a port of the design. block/pins.tcl sets up
each run as follows.

| item | setting |
|---|---|
| technology LEF | the kit's sky130_fd_sc_hd__nom.tlef under $PDK_ROOT |
| cell | build/hv/lef/lifta_hv__CELL.lef, with the SITE from build/hv/lef/lifta_hv.site.lef |
| floorplan | one row of SITE lifta_hv as wide as the cell, with 16 sites and 2 rows of room on each side, and the cell at the row's start |
| tracks | li1 x, met1 x and met1 y from the template, li1 y and met2 to met5 from the sky130hd platform's make_tracks.tcl |
| ports | one for each signal pin, placed by `place_pins` on met3 and met2 |
| flow | `pin_access`, `global_route` and `detailed_route` on met1 to met3, with `-or_seed 1`, at most 64 iterations and one thread |

The template's tracks are counted from the cell's origin, so their offsets are moved by the core's
corner, and each track crosses the cell where the pin rule counts it. In a block, the met1_x tracks
(0.37 um pitch) fall on each cell at an offset that depends on its site, because the site is 0.48 um
wide.

A cell fails when OpenROAD finds no access point for a pin (DRT-0073), stops with another error,
leaves a port unrouted or leaves a violation after detailed routing, and when its LEF is missing.
Each failure is printed on standard error as one line that names the cell and the pin or net, and
`make pins` then exits with 1. tap_1 has no signal pin and is only placed. Each run is kept in
build/pins/lifta_hv__CELL, with the netlist, OpenROAD's log, the route guides and the DRC report.
block/pins.py runs two cells at a time, each OpenROAD with one thread, and prints their lines in the
order of the cell folder.
block/pins.py takes the template's name as its only argument (hv by default), and any other argument
stops it with its usage line and exit status 2. block/test_pins.py tests the driver's reading of
OpenROAD's log and DRC report, and `make test` runs it. tests/lef.rs builds every cell and holds that
no OBS rectangle of a cell's LEF overlaps one of its own pin shapes on the same layer.

## Block

`make block` places and routes adder8, an 8-bit adder of the hv cells, and is the routed block that
signoff's routed check judges. block/adder8.v is its netlist: fa_mirror_1 takes the carry in, and
fa_even_1 and fa_odd_1 alternate up the chain, so that each carry net joins an inverted carry output
to the next cell's inverted carry input. A mux2_1 over the upper nibble picks the carry out from bit
7 or, with the group propagate of bits 4 to 7 asserted, from bit 4's input, and inv_4 drives cout.
Four ha_1 give the propagate bits p4 to p7 as the sums of a and b, and three min3_1 on the constants
of one tie_1 combine them. Two with C at LO act as NANDs and one with C at HI as a NOR, so the select
is NOR(NAND(p4, p5), NAND(p6, p7)). The ha_1 carry outputs are left unloaded. A 3-bit check adder of
fa_mirror_1, fa_static_1 and fa_mirror_2 on bits 0 to 2 takes a, b and cin beside the main adder, and
an inv_1 inverts its carry out, which buf_2 drives. Its sums and inverted carry are the outputs
check_sum[2:0] and check_carry_n, so the block uses every row cell of the library.

block/adder8.tcl sets up the OpenROAD run as follows.

| item | setting |
|---|---|
| technology LEF | the kit's sky130_fd_sc_hd__nom.tlef under $PDK_ROOT, with build/hv/lef/lifta_hv.site.lef and every cell's LEF |
| floorplan | die 90.24 um by 36.63 um; core of seven rows of 168 sites of lifta_hv, with 4.8 um of room left and right and one row's height below and above |
| tracks | li1 x, met1 x and y, and met2 to met5 from the template's `[tracks]`; li1 y on the met1 y tracks |
| taps | tap_1 at both ends of every row and every 20 um, staggered from row to row |
| power | met1 rails along the rows and met4 straps every 20.16 um |
| ports | `place_pins` on met3 and met2 |
| placement | `global_placement` at density 0.7, `detailed_placement`, `optimize_mirroring`, then fill_1 and fill_2 in every gap |
| routing | `global_route`, then `detailed_route` on met1 to met5 with at most 64 iterations and two threads |

The density keeps c4n, the inverted carry out of bit 3 that also reaches the skip mux, within its
22 fF max_capacitance. At 0.55 it held 22.33 fF, at 0.5 25.07 fF, and at 0.6 it held 21.00 fF but the
Liberty's SUM fall was 9.2 % faster than the block's.

The run fails when OpenROAD stops with an error and when detailed routing leaves any violation in
build/block/route_drc.rpt; the database, DEF and netlist are written first. block/stream.py then
merges the DEF with the cells' GDS by the flow's def2stream.py under $FLOW_HOME, with the sky130hd
platform's KLayout technology and this block's LEF files, into build/block/adder8.gds.
benches/adder8.py simulates the block's netlist on the cells' CDL with ngspice, one thread, on
seventeen vectors of 10 ns. They cover a carry through all eight bits, both carry-in values, the skip
taken and not, and check-adder carries generated in bit 0, in bit 1 and not at all. In four more, a
carry enters bit 4 and one upper bit kills it, so that a select asserted in error would carry it out.
Its deck takes the tt section of the kit's combined library written out, as benches/carry_split.py
writes it, which ngspice reads in half the time of `.lib`. It fails on any wrong sum or carry
out, on a check sum that differs from the low three bits of sum, and on a wrong check_carry_n. It reads block/adder8.v as a structural module of library cells and fails,
with the file and line, on a statement other than a declaration or an instance, an instance of another
cell, a repeated instance or port, and a connection it cannot read. signoff's routed check runs DRC and LVS on build/block/adder8.gds
against build/block/adder8.odb, and `make sum` simulates the block's own extraction, as described
below.

On eeaba2b, `make block` took 241 s and 205 s (the second with 15 s of compiling) on two cores
(`taskset -c 2,3`) of this machine while other work ran on the rest. Two runs gave the same DEF byte
for byte.

### SUM delay

`make sum` compares one SUM delay of the typical Liberty with the same path in the routed block, and
every carry net of the block with the max_capacitance of the carry output that drives it. It needs
`make block` and the typical Liberty, build/hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib from
`make lib`. `make test` runs it after `make block`. The target runs `signoff extract` for fa_even_1
and fa_odd_1, then block/extract.tcl in Magic and then benches/sum_block.py.

block/extract.tcl reads build/block/adder8.gds and extracts it with wiring capacitance and no
resistance, with the settings of the cells' own extraction in signoff, into
build/block/extracted/adder8.spice, with Magic's log beside it. The GDS carries no instance names,
so each placed cell is found by its master, corner and orientation in build/block/adder8.def and
renamed after it. A net is then named after one of the pins on it (bit2/CIN_N), and the script
fails on a cell that the DEF and the GDS do not both place.

benches/sum_block.py simulates that netlist with ngspice in build/block/sum, at tt, 25 C and 3.3 V.
Bits 0 and 1 propagate, so an edge of cin reaches c2n, the carry input of bit 2 (fa_odd_1). Both edges
of sum[2] are run in three side states: a[2] = b[2] = 0 and a[2] = b[2] = 1, where sum[2] moves
against c2n and bit 2's carry node stands still, and a[2] = 1, b[2] = 0, where bit 2 propagates, its
carry node c3 moves with c2n and sum[2] waits for it. The bench measures the 20-80 % slew of c2n and
the delay from c2n at 50 % to sum[2] at 50 %, and for each edge of sum[2] it takes the side state with
the longest delay, because the Liberty holds the slowest one. No load is hung on the port. The load is
the capacitance of sum[2] in the block less that of SUM in fa_odd_1's own extraction in
build/extracted, because the Liberty's tables already hold the cell's own wiring. fa_odd_1's CIN_N to
SUM cell_rise and cell_fall, whose tables hold COUT at its max_capacitance, are interpolated
bilinearly at that slew and load.

For each net that a bare carry output drives (COUT_N of fa_even_1, COUT of fa_odd_1), the bench adds
the net's capacitance in the block, less each pin's own capacitance in its cell's extraction, to the
Liberty capacitance of each input on the net, and fails where the sum passes the driver's
max_capacitance.

The bench fails when the Liberty is more than 5 % faster or more than 30 % slower than the block, or
a carry net is over its limit. It also fails, naming the file and line, on a missing or unreadable
Liberty, cell, pin or table, a timing group that holds only under a `when`, thresholds other than 20,
80 and 50 %, a measure that ngspice could not make, a slew or load outside the table, and a string
that does not close on the line where it opens, so that a quote left out is reported on its own line.
Lifta's own Liberty reader holds strings to the same rule.
benches/test_sum_block.py tests the Liberty reading (a table held at the carry load included), the
interpolation, the bars, the side states' directions, a carry load worked by hand and these failures
on the files in tests/cases/sum_block.

`make sum` on eeaba2b measured the following, with 2.240 fF on sum[2] outside the cell (5.539 fF on
the net, 3.299 fF of it inside fa_odd_1).

| edge of sum[2] | side state | c2n slew (ps) | delay (ps) |
|---|---|---|---|
| rise | a[2] = b[2] = 0 | 335.3 | 354.7 |
| rise | a[2] = b[2] = 1 | 344.5 | 441.0 |
| rise | a[2] = 1, b[2] = 0 | 462.0 | 730.5 |
| fall | a[2] = b[2] = 0 | 444.8 | 346.0 |
| fall | a[2] = b[2] = 1 | 458.3 | 297.2 |
| fall | a[2] = 1, b[2] = 0 | 347.2 | 824.2 |

The Liberty gave 767.0 ps for the rise (1.050 times the block) and 815.8 ps for the fall (0.990
times). The carry nets held 5.73 fF (c8n) to 21.18 fF (c4n, which also reaches the skip mux),
against the 22 fF max_capacitance of the carry outputs. With a[2] = b[2] alone, as the bench first
ran, the fall in the block was far below a table of every side state, and the comparison said nothing
about the path that sets the table. An earlier run with a limit of 15 fF, on the same cells and
block, found c4n over it and the propagating fall 5.5 % faster in the Liberty than in the block.

## Carry report

For every cell whose stick has a `[carry]` table, `lifta report` prints the speed rule's verdict and
the carry wiring under the cell's line.

### Speed rule

The carry input must gate the device next to the carry node in every series stack that it is part
of. The carry arrives last in a ripple chain. With its device beside the carry node, the other inputs
have already charged or discharged the inner nodes of the stack, and only the carry node has to move
when the carry arrives.

The rule is applied to the cell's devices as the CDL lists them, one device for each finger. In each
row, every path of devices from the carry node to the row's supply (pmos to VPWR, nmos to VGND) that
passes no net twice is a stack. A stack that holds a device gated by the carry input is judged, and it
passes when its device next to the carry node is gated by the carry input. Stacks without the carry
input, such as the generate stack A-B of a mirror carry stage, are not judged. The cell passes when
every judged stack passes and at least one stack is judged, because a cell with no judged stack is
one the rule could not be applied to. The verdict gives the counts and, for a failure, the first
offending stack in sorted order, written from the node as nets and gates (`con [A] x2 [CIN] VGND`).

### Carry wiring

The carry wiring is the wiring capacitance between the cell's carry stage and the next cell's carry
input. Each net below is printed by
Lifta's estimate and by Magic's extraction, followed by the sum of the counted nets by each.

| net | counted |
|---|---|
| the cell's carry input | no, it is printed for information |
| the carry node | yes |
| the carry output, where it differs from the node | yes |
| the carry input of the next cell, from that cell's own layout and extracted netlist | yes |

The next cell is taken from the cells of the run, or else from NEXT.stick in the cells folder, whose
cell must have the name of its file. The extracted netlist of a cell is LIBRARY__CELL.spice in the
extraction folder.

The netlist is read as Magic's extraction writes it, directly or as signoff passes it on. It holds
comment lines, one `.subckt` closed by `.ends` and an optional `.end`, device lines (X, M and D),
resistors and capacitors, `+` continuations and `$` comments at the end of a line. A capacitor's value
must carry a scale suffix (0.79f) or an exponent (7.9e-16), or be zero, because a bare 0.3158 would be
read as farads. Any other line, such a value and a netlist without its `.ends` stop the report with
the file and line, whatever the pending list holds (`build/extracted/lifta_hv__fa_mirror_1.spice:100:
the netlist ends without the .ends of .subckt lifta_hv__fa_mirror_1 (line 2)`).

The sum by Magic's extraction is held to the cell's budget in the template's `[carry]` table, which
gives a positive number of fF for each adder by its short name. A sum equal to the budget meets it.

```toml
[carry]
fa_mirror_1 = 2.67
```

### Exit status

`lifta report` prints one line on standard error for each failure below and exits with 1.

| failure | example of the line |
|---|---|
| an adder fails the speed rule | `lifta_hv__X: fails the speed rule: ...` |
| Magic's sum is over the budget | `lifta_hv__X: carry wiring 4.015 fF by Magic's extraction, over the budget of 2.67 fF` |
| the template has no budget for the adder | `lifta_hv__X: templates/hv.toml has no carry budget for X` |
| `next` names no cell source | `cells/X.stick:19: next = "Y" names no cell source (cells/Y.stick does not exist)` |
| the next cell has no `[carry]` table | `cells/Y.stick: Y has no [carry] table, so the carry input that X drives is unknown` |
| a cell of the sum is not routed, or its extracted netlist or a counted net in it is missing | `lifta_hv__X: build/extracted/lifta_hv__X.spice is missing, so the carry budget cannot be checked` |
| a pending row stands for a budget that is met | `lifta_hv__X: carry wiring ... is within the budget of 2.67 fF, so the row lifta:figure:carry-wiring-X must be removed from signoff/pending` |

A budget that is missed is allowed while the file given by `--pending` holds the row
`lifta:figure:carry-wiring-CELL`, where CELL is the short name. The sum is then printed as open and
does not fail. A missing budget, netlist or next cell always fails, because the budget cannot be
checked without it.

## Carry penalty

benches/carry.py is a command bench that signoff runs at each corner for fa_mirror_1, fa_even_1,
fa_odd_1, fa_mirror_2 and fa_static_1. It puts the adder third in a chain of four, measures the third cell's carry-in to carry-out
delay for a rising and a falling carry in both side states, once on the extracted netlist and once on
the CDL, and prints the largest penalty 100 (extracted / plain - 1) as `penalty_pct` with its case.
fa_mirror_1, fa_mirror_2 and fa_static_1 are each chained with themselves, while fa_even_1 and fa_odd_1 alternate, the carry out of one
driving the carry in of the other. The neighbour's extracted netlist is read from build/extracted, so
`make test` runs `signoff extract signoff/hv.toml` first.

The bench also prints the largest extracted delay of the four cases as `slowest_ps`, with its case,
and signoff/hv.toml bounds that figure for each adder and corner. The worst-penalty case can move from
one edge to the other between two changes, so its delay is not bounded. benches/carry_table.py writes
the figures of a run to doc/carry_cases.md, and benches/test_carry.py tests the bench's arithmetic, the
chains it builds, its reading of ngspice's output, and one plain delay against the waveform and
against a second simulation of the cell alone.

benches/carry_split.py splits each adder's penalty into its junctions and its wiring, and the carry-wiring
budgets of the template are set from it. It runs the bench's chain decks at both corners on the CDL,
on the extracted netlists, on them with every capacitor removed (junctions alone) and on them with every
ad, as, pd and ps set to 0 (wiring alone). The slope is (both - junctions alone) / carry wiring in % per
fF, where the carry wiring is the sum that `lifta report` checks, and the budget is (15 - junctions
alone) / slope in fF. The script writes its model header and ngspice's start-up file as signoff does,
because the bench's delays depend on signoff's `ngbehavior=hsa`. `make split` builds and
extracts the cells and writes doc/carry_split.md, with the runs in build/carry_split.
benches/test_carry_split.py compares the plain delays with the bench's log of the last signoff run,
so `make test` runs it after signoff.

## Layer check

signoff judges a .mag as the GDS that Magic writes from it, in which hvntm, hvi, npc and the implants
are grown again by the tech file's own rules. The GDS run judges Lifta's own shapes instead, and
neither run holds the two views to each other. The kit's KLayout deck judges hvntm.3 only on
diffusion inside the n-well, and Magic discards a drawn HVNTM when it reads GDS, so with an hvntm
band 0.185 um short the GDS run still passes drc, abutment, lvs and lef. The row
`lifta:deck:hvntm.3` of signoff/pending stands for that gap, and checks/layers.py closes it.

The check compares every drawn layer of build/hv/gds/CELL.gds with the GDS that Magic writes from
build/hv/mag/CELL.mag, cell by cell, and fails a cell where any layer differs. Two layers are equal
when their XOR is empty, so no tolerance applies. `make layers` has Magic write that GDS with
`signoff extract signoff/hv.toml -D view=mag --to build/hv/magic` and then runs the check on every
cell of the cells folder, and `make test` runs it after `make cells`, together with its tests in
checks/test_layers.py.

The drawn layers are the `[layer, datatype]` entries of the template's `[layers]` table. Entries whose
name ends in `_label` and every layer with the pin or label purpose are not drawn layers and are not
compared. Any other layer that either GDS holds is compared too, under its numbers (81/4). A layer
that one GDS holds and the other lacks is a difference.

| line | meaning |
|---|---|
| `lifta_hv__inv_1: hvntm differs by 0.2664 um2 of XOR (1.7836 um2 drawn, 2.0500 um2 by Magic)` | the layer differs, with the area of the XOR and the layer's area in each GDS |
| `lifta_hv__inv_1: build/hv/magic/lifta_hv__inv_1.gds is missing` | a GDS is missing, cannot be read or holds no cell of that name |
| `LAYERS PASS: 7 cells, every drawn layer equal to Magic's GDS` | the verdict, exit status 0 |
| `LAYERS FAIL: 6 layer differences, 0 of 7 cells unread` | the verdict, exit status 1 |

A template that cannot be read also fails, with the file and line. Cells can be named as short or
library names, and `--template`, `--sources`, `--drawn` and `--magic` change the template, the
folder of .stick files and the two GDS folders. `-v` prints the layers that are equal as well.

## Front-end check

SkyWater's periphery rules for thick-oxide diffusion, hvdifftap.14 to hvdifftap.25, are not judged by
signoff. Magic's tech file holds only the 0.34 um of diff/tap.9 between N+ diffusion and the n-well, and
the manufacturing deck that signoff runs has no such rule. The kit's full KLayout deck, sky130A.lydrc
under $PDK_ROOT/sky130A/libs.tech/klayout/drc, has them in its front-end section, which the deck leaves
switched off (`FEOL = false`). hvdifftap.18 asks for 0.43 um between the HV n-well and N+ diffusion,
and hvdifftap.24 is the same spacing measured from the diffusion. The template keeps the n row 0.43 um
below the n-well, reading the value from that deck by its rule id (`deck = "klayout"` in the template's
`[rules]`), and Lifta refuses a template whose rows break it. The row `lifta:deck:hvdifftap` of
signoff/pending stands for the decks' gap, and checks/feol.py closes it.

checks/feol.py writes a copy of that deck to build/feol with `FEOL = true` and runs it with `klayout -b`
on each cell of the cells folder and on the routed block. The copy differs from the kit's deck in that
line alone, and the check fails, naming the deck, when the assignment is not found exactly once.

A cell is judged as signoff's drc places a row cell, in one row between two tap_1 (tap_1 | CELL |
tap_1) abutted on their prBoundary (235/4), and tap_1 is judged between two tap_1 as well. The row is
written as build/feol/CELL/CELL_between_taps.gds. The placement matters for fill_1. A fill only exists
between cells in a row, where its rail implant bands merge with the neighbours' bands. Alone, fill_1's
0.48 um wide nsdm and psdm bands are under the 0.265 um2 of n/psdm.10a and n/psdm.10b, and the deck
flags both, while between taps they pass. The routed block, build/block/adder8.gds, is judged as it
is, and its top cell must be adder8 alone.

Each run has a folder of its own under build/feol, which is emptied first and then holds KLayout's log
(klayout.log) and report database (report.lyrdb). The check counts the items of each rule in the
report. In the block, a marker that the deck finds inside a placed cell is reported once for that
cell, however often the cell is placed, so the block's counts are counts of report items and not of
placements.

| line | meaning |
|---|---|
| `lifta_hv__inv_1: hvdifftap.18, 1 marker` | the deck flags the rule in that cell's row or in the block |
| `lifta_hv__inv_1: build/hv/gds/lifta_hv__inv_1.gds is missing` | the layout cannot be judged, for one of the reasons below |
| `FEOL PASS: 11 cells and adder8, no marker` | the verdict, exit status 0 |
| `FEOL FAIL: 126 markers in 7 of 10 layouts, 0 not judged` | the verdict, exit status 1 |

A layout is not judged, and the check fails, when its GDS or that of tap_1 is missing or cannot be
read, when the GDS lacks the expected top cell or a cell lacks its prBoundary, when KLayout cannot be
started or exits with a status other than 0, and when the report is missing, is not well-formed XML,
lacks its top-cell, categories or items element, belongs to another top cell or holds an item whose
category it does not define. Each case prints one line that names the file, and the line where there
is one. A missing deck, a deck copy whose FEOL line cannot be set and a template that cannot be read
stop the check before any run.

`make feol` runs the check with -j 2 on every cell of the cells folder and on adder8. It needs
`make cells` and `make block` first, and `make test` runs it after `make block`, together with its
tests in checks/test_feol.py. The tests draw small cells in hvi with klayout.db and run the kit's deck
on them once. A cell whose n diffusion lies 0.43 um from the n-well passes, and one at 0.425 um is
flagged under both rules.

| option | effect |
|---|---|
| `CELL...` | judges only the named cells (short or library names), and the block when its name (adder8) is among them |
| `-j N` | runs at most N KLayout processes at once (default 2) |
| `--template FILE` | takes the library name and the prBoundary layer from FILE (default templates/hv.toml) |
| `--sources DIR` | takes the cells from the .stick files in DIR (default cells) |
| `--gds DIR` | reads the cells' GDS from DIR (default build/hv/gds) |
| `--block FILE` | judges FILE as the routed block, whose top cell is named after the file (default build/block/adder8.gds) |
| `--out DIR` | writes the deck copy and the runs to DIR (default build/feol) |
| `--deck FILE` | copies FILE instead of the kit's deck |

On 433b652, before the template kept 0.43 um, `make feol` found these markers and failed, while
tap_1, fill_1 and fill_2 had none. With the n row 0.43 um below the n-well it found no marker in any
cell or in adder8.

| layout | hvdifftap.18 | hvdifftap.24 |
|---|---|---|
| inv_1 | 1 | 1 |
| buf_2 | 1 | 1 |
| mux2_1 | 2 | 2 |
| fa_mirror_1 | 6 | 6 |
| fa_even_1 | 6 | 6 |
| fa_odd_1 | 7 | 7 |
| adder8 | 55 | 25 |

A KLayout run takes 7 to 11 s for a cell and 15 s for the block. The deck asks for four threads, but
a run's CPU time equals its wall time, so -j sets the number of cores used.

## Synthesis with Yosys

OpenSTA, OpenROAD and Yosys's `read_liberty -lib` read the Liberty of both corners without a warning.
ABC's Liberty reader, which Yosys's `abc -liberty` uses, does not know the first index of the SUM
tables of fa_even_1 and fa_odd_1 (related_out_total_output_net_capacitance). It prints "Template
cannot be found in the template library", and the whole library is then lost to ABC. The third index
is kept, because signoff's arcs check fails those arcs when the tables are flattened at the carry
output's max_capacitance, and ABC never maps a two-output cell in any case.

lib/hv/yosys/dont_use.txt therefore lists the cells that ABC must not read, one name to a line, as a
flow's dont-use list does. Yosys passes each name to ABC with `abc -dont_use`, and ABC takes it with
`read_lib -X`. A Yosys script in Tcl (`yosys -c`) reads the list as it stands. FULL.lib stands for the
Liberty of a full library at the same corner.

    yosys -import
    set dont_use {}
    set list [open lib/hv/yosys/dont_use.txt]
    foreach cell [read $list] { lappend dont_use -dont_use $cell }
    close $list
    read_liberty -lib lib/hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib
    read_liberty -lib FULL.lib
    ...
    abc -liberty lib/hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib -liberty FULL.lib {*}$dont_use

ABC maps with this library only beside a full library. The hv library has no two-input AND, NAND, OR
or NOR gate, and with it alone ABC's mapper stops on an assertion (`Nf_ManCutMatch`), so Yosys
reports `ABC failed with status 6`.

`make abc` runs checks/abc_read.py, which reads each corner's Liberty (build/hv/lib/CORNER/
lifta_hv__CORNER.lib for every corner of signoff/hv.limits.toml) with
`yosys-abc -c "read_lib -X CELL ... -w LIBERTY"`, taking every cell of the list. A read passes only
when ABC says that the parsing finished, counts one cell or more in the library at the file's own
path, and names every cell of the list as skipped. ABC's command line, its memory line and its
warnings about a library without two-input gates or with a multi-output cell are allowed, and any
other line fails the read. A non-zero exit, a missing Liberty, list, template or limits file, a
garbled list and a read that does not finish in 120 s fail too. ABC's output for each Liberty is kept
in build/hv/abc. `make test` runs the check and its tests in checks/test_abc_read.py after `make lib`.

| line | meaning |
|---|---|
| `build/hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib: read, 4 cells, 2 of the dont-use list left out` | ABC read the library |
| `build/hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib: not read, ABC prints 'Template cannot be found in the template library' and 3 more, see build/hv/abc/lifta_hv__tt_025C_3v30.log` | the first problem, with the count of the others |
| `ABC READ PASS: 2 Liberty files read by yosys-abc without lifta_hv__fa_even_1, lifta_hv__fa_odd_1` | the verdict, exit status 0 |
| `ABC READ FAIL: 1 of 2 Liberty files not read` | the verdict, exit status 1 |

Liberty files named on the command line replace the corners' files, and `--template`, `--limits`,
`--dont-use`, `--build` and `--logs` change the template, the limits file, the list, the build folder
and the folder of ABC's output.

## Datasheets

Every cell of cells/ has a page, doc/datasheets/lifta_hv__CELL.md, with a picture of its layout beside
it. benches/datasheet.py writes both, and the first line of each page names the script. A page gives
the function as a truth table, and each pin's direction and use with its capacitance and
max_capacitance at both corners. It gives the area from the LEF and, for every arc at tt_025C_3v30 and
ss_100C_3v00, the delay, output transition and energy of each output edge. It also gives the mean
leakage over the input states with the worst state. For each adder (a stick with a `[carry]` table)
it adds the carry penalty and the slowest extracted carry delay at each corner. tap_1 and the fill
cells say what they are for and where they go in a row. The last table of a page names the run that
made each figure.

| figures | source | run |
|---|---|---|
| pins, area and picture | build/hv/lef, build/hv/gds | `make cells` |
| capacitance, max_capacitance, delay, transition, energy and leakage | build/hv/lib at both corners | `make lib` |
| carry penalty and carry delay | build/signoff/hv-gds/report.json and its carry benches' logs | `signoff run signoff/hv.toml` |

Every timing and energy figure is the table entry at an input transition of 0.2 ns and a load of
0.5 fF. These are the third slew and the least load of the template's [char] table and lie on the
indices of every table, so nothing is interpolated. A point off a table's indices would be
interpolated bilinearly and marked on the page. The SUM arcs of fa_even_1 and fa_odd_1 are read with
the carry output at the load their tables hold.

The script stops with one line that names the file, and the line where there is one, when an input is
missing or cannot be read. It also stops when a cell is absent from a Liberty, or when the Liberty's
pins or function differ from the stick's. An arc's timing_sense must agree with the function. Each
timing group must hold exactly one cell_rise, rise_transition, cell_fall and fall_transition, with
one internal_power for each arc. The area must agree between the LEF, both Liberty files and the
report within one part in a million. cell_leakage_power must lie within 0.1 % of the mean of the
states. An adder's carry figures in the report must agree with its benches within 0.005. The picture
is drawn by KLayout's Python module with the kit's sky130A.lyp at 32 pixels per um and shows n-well,
diffusion, tap, poly, licon, li1, mcon and met1. KLayout's output may change between its versions, so
each picture carries the SHA-256 of the GDS it was drawn from, and `make datasheets` draws a picture
again only when that digest changes (`--redraw` draws all of them).

`python3 benches/datasheet.py --check` rebuilds the pages in memory. It prints one line for each page
that differs or is missing, each page whose cell has no stick, and each picture drawn from another
GDS, and then exits with 1. `make test` runs it after `signoff run signoff/hv.toml`, together with
benches/test_datasheet.py. Among other cases, that test compares inv_1's rise energy with a separate
ngspice run of its extracted netlist.

## Planted bugs

Six bugs are kept as patches in tests/faults. signoff's faults check applies each to a copy of the
project and runs `make cells`, and then expects the named check to fail, or the named command to fail
and print the given line.

| patch | bug | must fail |
|---|---|---|
| router-skips-carry-via.patch | the router drops a via of CIN's route | lvs on fa_mirror_1 |
| compactor-spacing-below-rule.patch | the compactor keeps 20 nm less than licon.11 between a gate and a diffusion contact | drc |
| mux-pins-swapped.patch | the pins S and A0 of mux2_1 trade names in the written views | lvs on mux2_1 |
| mirror-carry-cut.patch | a wire of fa_mirror_1's carry node is left out | lvs on fa_mirror_1 |
| hvntm-band-short.patch | the hvntm band stops at the top of the n row, 0.185 um short of its enclosure | `make layers`, which prints `lifta_hv__inv_1: hvntm differs` |
| n-row-beside-nwell.patch | the template takes diff/tap.9 for the n row's spacing to the n-well and puts the n row back at 0.34 um from it | the front-end check on inv_1 (`python3 checks/feol.py inv_1`), which prints `lifta_hv__inv_1: hvdifftap.18` |

The copy carries target/ with it, so the dependencies are never compiled again there, but rustc's
incremental cache is tied to the folder it was made in and is of no use in the copy. Every patch that
touches src/ therefore recompiles Lifta's own crate, which the release profile leaves unoptimised and
without LTO. On 2 cores that build takes about 14 s instead of 53 s at opt-level 3, and the whole
library is built in about 1.5 s instead of 0.2 s.

## Stick format

A stick file is TOML.

```toml
name = "inv_1"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
critical = []

[rows]
p = "VPWR [A] Y"
n = "VGND [A] Y"

[size]
p = { default = 1.0 }
n = { default = 1.0 }
```

| key | meaning |
|---|---|
| name | the short cell name |
| class | `core` (the default), `welltap`, `spacer`, `tiehigh` or `tielow` |
| sites | the width of a spacer in sites, a positive integer, and given for a spacer only |
| inputs, outputs | signal ports, never VPWR, VGND, VPB or VNB |
| function | one expression for each output over the inputs, with `!`, `&`, `^`, `\|` (in that order of precedence), parentheses and the constants 1 and 0 |
| critical | nets routed first, in the order given, on the path of least estimated capacitance |
| keepout | critical nets with a keep-out around their routed wires |
| rows.p, rows.n | the two device rows |
| size.p, size.n | device widths in multiples of the template's unit width, as `default`, by gate net or by column (`"#2"`, counted from 0) |
| aids | router hints by net, and a cell that has any is reported as routed with aid |
| carry | an adder's carry path, as described below |

Tokens in a row are separated by spaces and aligned by position, so column i is token i of both rows.

| token | meaning |
|---|---|
| `NET` | a diffusion node on NET |
| `[NET]` | a gate driven by NET |
| `{NET}` | a well tap on NET (an n tap in the p row, a p tap in the n row), only in a welltap cell |
| `\|` | a diffusion break |
| `.` | an empty slot |

A gate column shared by the p and n rows is one poly line. VPWR and VGND are the supplies. Lifta refuses
rows of unequal length, a gate on an unknown net, a poly line whose rows disagree, diffusion of two
nets side by side with no gate between them, a net with one terminal, an input that gates nothing, an output that touches no diffusion, a function that names an
unknown port, a size that is not a positive number, and a device narrower than the least transistor
width of the rule table (diff/tap.2). A device wider than its row is folded into fingers that share
their source and drain diffusion. A TOML error names its line and column with the parser's reason,
and a file cut after `=` says so.

Lifta then evaluates the devices of the rows as switches in every input state, counting with the
first input as the most significant bit. An nmos conducts with its gate high and a pmos with its gate
low, a supply holds its rail and an input its value, and nodes that drive gates are resolved until
they settle. Every output and every other node that drives a gate must be driven to exactly one rail
in every state, and each output must equal its function. Otherwise the stick is refused with the
first state that fails, for example `cells/x.stick:5: the devices drive Y to 1 where the function
gives 0, at A=0`. The message names the line of the output's function, or the `[rows]` line for an
internal node. Nodes that drive no gate, such as those inside a series stack, may float. A cell with
more than 16 inputs is refused. Every command reads sticks this way, so a refused stick gets no view
and no model.

An adder describes its carry path in a `[carry]` table, which `lifta report` uses.

```toml
[carry]
input = "CIN"
node = "con"
output = "COUT"
next = "fa_mirror_1"
```

| key | meaning |
|---|---|
| input | the carry input, an input port |
| node | the carry stage's output, a signal net on diffusion |
| output | the carry output, an output port, equal to `node` where the carry stage drives the port itself |
| next | the short name of the cell whose carry input this cell's carry output drives in a ripple chain |

All four keys are required. Lifta refuses any other key, an input or output that is not such a port of
the cell, and a node that is a supply or on no diffusion. The cell named by `next` is looked up by
`lifta report`, not by the parser.

The tap cell has no devices.

```toml
name = "tap_1"
class = "welltap"

[rows]
p = "{VPWR}"
n = "{VGND}"
```

A fill cell is a spacer. It is `sites` sites wide and holds no device, so its rows hold only
`.`, and it needs no inputs, outputs or function. Lifta draws the rails with their li1 and mcons and
the bands of the n-well, hvi, hvntm, nsdm and psdm across it as in every other cell. Its ports are
VGND, VNB, VPB and VPWR, its CDL has no device, and its LEF class is CORE SPACER (CORE WELLTAP for
the tap cell, CORE TIEHIGH or CORE TIELOW for a tie cell and CORE for the others). Lifta refuses a spacer without `sites`, a `sites` that is not
a positive integer, any other token in its rows, a `size` or `aids` table in it, `sites` in a cell
of another class, and a `sites` that takes the cell past the 32-bit coordinates of GDS.

```toml
name = "fill_2"
class = "spacer"
sites = 2

[rows]
p = "."
n = "."
```

A tie cell (`tiehigh` or `tielow`) has outputs and no input, and its functions are constants. Lifta
refuses an input in a tie cell and a tie output that drives a gate. A LEF macro has one class, so a tie
cell's LEF class is CORE TIEHIGH or CORE TIELOW as its stick's class says. OpenROAD reads either and
discards a macro of `CLASS CORE TIEHIGH TIELOW` with ODB-0292. tie_1 is `tiehigh`, and a flow names
both of its ports where it inserts tie cells. OpenSTA reads no LEF and takes HI and LO as the
constants 1 and 0 from the Liberty's functions.

```toml
# HI is pulled up by a pmos whose gate is on VGND, and LO pulled down by an nmos whose gate is on
# VPWR, so neither output reaches a gate
name = "tie_1"
class = "tiehigh"
inputs = []
outputs = ["HI", "LO"]
function = { HI = "1", LO = "0" }

[rows]
p = "HI [VGND] VPWR . ."
n = ". . VGND [VPWR] LO"

[size]
p = { default = 1.0 }
n = { default = 1.0 }
```

## Repository

| path | contents |
|---|---|
| Cargo.toml, src/ | the lifta crate |
| cells/ | one .stick file for each cell |
| templates/ | row templates (hv.toml) |
| signoff/ | hv.limits.toml and hd.limits.toml (locked), hv.toml, pending |
| block/ | the adder8 netlist, the OpenROAD scripts of `make block` and `make pins`, the driver of `make pins`, the GDS stream of the block and its Magic extraction |
| doc/ | the design review table, the characterisation rules, the tables of the carry cases and the carry split, the cells' figures at tt (cells_tt.md) and the cells' datasheets (datasheets/) |
| lib/hv/ | the views a library user takes (LEF, Liberty at both corners, Verilog, CDL), copied from build/hv by `make views`, and the dont-use list for Yosys in lib/hv/yosys |
| benches/ | the carry, adder8, SUM and cell-table benches and their tests |
| checks/ | the project's own checks (layers.py, the layer check, feol.py, the front-end check, and abc_read.py, the ABC read) and their tests |
| tests/ | cargo tests, with inputs written here in tests/cases, files taken from elsewhere in tests/fixtures and planted bugs in tests/faults |
| .ci/run | the CI entry point |
| build/ | everything that is built (not committed) |
