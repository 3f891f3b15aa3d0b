# Developer notes

## Locked files

signoff/hv.limits.toml and signoff/hd.limits.toml are copies of the specification's locked files. They
fix the kind, the kit, the corners and the carry penalty rows, and `signoff run` fails when a copy
differs from the lock. They are never edited here. To renew them, run this from the repository root:

```
rsync -rl --exclude pending ../shared/lock/ .
```

On a tree that has no signoff/ folder yet, rsync gives the new folder the lock's read-only mode, and
`chmod u+w signoff` is needed before other files can be added to it.

## Sign-off configuration

signoff/hv.toml includes the locked limits and adds the cells, their views and the tap cell. Its name
is `hv-$view` with `view = "gds"`, so the GDS run reports to build/signoff/hv-gds. A later run with
`-D view=mag` reports to build/signoff/hv-mag and leaves the first report whole.

The corners are defined in the locked file and cannot be redefined. Each corner's Liberty is added by a
second `[[corner]]` entry that has the same name and only `lib`. signoff merges entries of one name and
refuses a key that an included file already sets to another value (`process is already set, to another
value, by an included file`).

tap_1 has only VPWR and VGND, and fill_1 and fill_2 have only those and the well ports VPB and VNB,
which signoff takes as supplies by their names. signoff's logic check therefore notes these three as
row cells with no output, and they need no `[[cell]]` entry with `bench` and `reason`. Its original
check does not compare cells with no device.

## Pending list

Every item that signoff fails must stand in signoff/pending, and a row under which nothing fails must be
removed, or the run fails. Stretch rows of the specification gate nothing and get no row. The key `hv`
covers both variants, hv-gds and hv-mag.

Rows of the project's own use the key `lifta:KIND:NAME`. The test in tests/pending.rs fails on a
malformed row, an empty reason, a repeated key, an unknown kind, and on a row whose subject now exists.

| kind | exists when |
|---|---|
| cell `lifta_T__NAME` | templates/T.toml and cells/NAME.stick exist |
| cell `NAME` | cells/NAME.stick exists |
| view `mag`, `verilog` | src/write/mag.rs or src/write/verilog.rs exists |
| view `liberty` | src/char.rs exists |
| view `datasheet` | doc/datasheets exists |
| template `T` | templates/T.toml exists |
| fault `NAME` | tests/faults/NAME.patch exists |
| block `NAME` | block/NAME.v exists |
| bench `NAME` | benches/NAME.py exists |
| study, report, char, figure | not probed, so the row is removed with the part that delivers or meets it |
| deck `RULE` | not probed, because the gap is in signoff's decks (see below) |

A planted fault's patch is therefore named after its row, for example
tests/faults/router-skips-carry-via.patch.

A `deck` row stands for a rule that signoff's decks do not judge on Lifta's cells. Its reason must
start with `tool:`, say what was seen, and name the project's check that stands in as a path under
checks/, and the test fails when that file is missing. The row is removed once signoff judges the
rule.

The rows `lifta:figure:carry-wiring-CELL` are also read by `lifta report hv --pending signoff/pending`,
which prints a missed carry budget as open while its row stands and fails once the budget is met and
the row is still there.

## CI

.ci/run works with an empty or unwritable HOME. It takes the Rust toolchain from RUSTUP_HOME=/root/.rustup
and keeps crates in target/cargo-home, so a clean clone fetches them again. It installs make, gcc,
patch and python3 with apt-get where they are missing, and KLayout's Python module with pip where
python3 cannot import it. It stops with a message when python3 is older than 3.11, when cargo,
signoff, Magic, netgen, KLayout, ngspice 45, OpenROAD or yosys-abc is not on PATH, or when PDK_ROOT
does not hold sky130A with its Magic tech file and full KLayout deck, and then calls `make test`.
