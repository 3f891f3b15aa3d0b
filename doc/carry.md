# Carry path

A ripple adder's carry passes through the carry stage of every cell, so the carry-in to carry-out
delay after extraction is the figure that the adders of the library are designed for. The
specification allows this delay to be at most 15 % above the delay of the same sized netlist
without parasitics (the carry penalty), at tt_025C_3v30 and ss_100C_3v00. The slowest extracted
delay of the four carry cases is bounded for each adder and corner at its best figure so far, so
that a plan which lowers the penalty by slowing the plain netlist cannot pass.

The figures below come from the carry bench, which places each adder third in a chain of four and
measures its carry-in to carry-out delay on Magic's extraction and on the CDL, for a rising and a
falling carry with A = 1, B = 0 and with A = 0, B = 1. fa_mirror_1, fa_mirror_2 and fa_static_1
are each chained with themselves, and fa_even_1 and fa_odd_1 alternate. The four cases of the last
plan are listed in the generated table *Carry-in to carry-out delay*.

## Where the penalty comes from

The penalty of each adder is split by simulating the bench's chain with the junctions alone (every
capacitor removed) and with the wiring alone (every diffusion area and perimeter set to zero), as in
the generated table *Carry penalty by kind*. For the last plan at ss_100C_3v00 the junctions give
4.0 to 4.3 % in every adder. The rest is the wiring of the carry nets, at 4.0 % per fF in
fa_mirror_1, 6.1 % per fF in fa_even_1 and 6.5 % per fF in fa_odd_1. A femtofarad costs more in the inverting
adders because each of their cells has a single carry stage, which drives the next cell's carry
input directly.

`lifta report hv` splits each carry net's wiring by the level of its own shapes. In every adder more
than half of the counted carry wiring is gate poly outside the diffusion, together with the contact
li1 beside the gates that couples to it. Each gate column on a carry net adds about 0.37 fF in this
way, and a carry input has three columns.

| plan | adder | counted carry wiring (fF) | of it gate poly (fF) | junctions and gate poly alone at ss (%) | li1 and met1 that 15 % would leave (fF) |
|---|---|---|---|---|---|
| 8 | fa_mirror_1 | 4.02 | 2.34 | 13.7 | 0.33 |
| 8 | fa_even_1 | 2.78 | 1.62 | 13.9 | 0.19 |
| 8 | fa_odd_1 | 2.70 | 1.56 | 14.4 | 0.09 |
| 16 | fa_mirror_1 | 3.97 | 2.29 | 13.5 | 0.38 |
| 16 | fa_even_1 | 2.78 | 1.60 | 13.7 | 0.21 |
| 16 | fa_odd_1 | 2.69 | 1.55 | 14.3 | 0.11 |
| 19 | fa_mirror_2 | 7.61 | 3.61 | 14.1 | 0.35 |
| 19 | fa_static_1 | 4.60 | 2.28 | 14.7 | 0.08 |
| 20 | fa_mirror_2 | 7.57 | 3.56 | 14.0 | 0.41 |
| 20 | fa_static_1 | 4.57 | 2.24 | 14.5 | 0.12 |

The figures are from `lifta report hv` and the split, on 7f4e23f for plan 8 and on b6be9e1 for plan
16, on 3601ceb for plan 19 and on d61329c for plan 20. The carry input alone needs 0.34 to 0.37 fF of li1 for its gate pads and the strap between them,
which is more than the allowance of fa_even_1 and fa_odd_1 and nearly all of fa_mirror_1's, whose
carry node and carry output need li1 over their contacts as well. None of the adders can therefore
meet 15 % at ss with this template's rows and thick-oxide devices and a one-row cell. The gate poly
outside the diffusion is set by the gate length, the poly end cap (poly.8), the neck between the end
caps (licon.8 around the gate contact, from plan 16) and the gap between the rows, which the n-well's
enclosure of the p row (diff/tap.17) and its spacing to the n row (hvdifftap.18) hold at 0.76 um
around the gate contacts. The rows themselves were made as tall as the rules allow in plan 7, and plan 8 gave
0.09 um of the n row back to hvdifftap.18.

## Plans

| plan | commit | change |
|---|---|---|
| 0 | a1e0969 | release 1 as landed. fa_odd_1 was measured beside fa_mirror_1 and inv_1 standing in for the even cell |
| 1 | ffdd68d | Lifta only: diffusion between series gates as narrow as poly.7 allows, a single contact on every diffusion beside a carry gate, and fa_even_1 with the even-odd chain |
| 2 | ada9b61 | the sum stage's two carry-input devices beside the carry stage's, joined on one li1 strap, and the carry node beside the carry stage's series devices |
| 3 | 617dd35 | plan 2 with a keep-out around each carry node |
| 4 | d5e34e2 | plan 2 with the carry stage's CIN, A and B devices of the propagate path at twice the width, folded into two fingers each |
| 5 | ea9d7c6 | placements from a search over the device orders of both stages, ranked by `lifta report`'s estimate of the counted carry wiring, with the sum stage's carry gate beside the carry stage's series devices |
| 6 | a6a1961 | plan 5 with a searched placement of its own for fa_odd_1 |
| 7 | 988344d | plan 6 on taller diffusion rows (n from 0.535 um, p to 3.655 um, unit widths 0.795 and 1.655 um) |
| 8 | 7f4e23f | plan 7 with the n row 0.43 um below the n-well (hvdifftap.18), so n from 0.535 to 1.24 um and a unit n width of 0.705 um |
| 9 | f1018c6 | plan 8 with cover_cost at 100 and the other levers off, so a carry net pays 100 aF for each met1 node over another net's li1 |
| 10 | f1018c6 | plan 8 with contact_room at 0.15 um and the other levers off, so another net's diffusion contact keeps licon.11 and 0.15 um from a carry gate |
| 11 | f1018c6 | plan 8 with poly_room at 0.15 um and the other levers off, so a carry gate keeps poly.2 and 0.15 um from any other net's poly |
| 12 | f1018c6 | plan 8 with the neck and the other levers off, so each carry gate's poly is 0.27 um wide between its endcaps |
| 13 | f1018c6 | plans 9 to 12 together, as committed |
| 14 | 81a8a6f | plan 8 with series_room at 0.15 um and the other levers off, so series diffusion of another net beside a carry gate is 0.15 um wider than poly.7 |
| 15 | 81a8a6f | plans 9 and 12 together. cover_cost at 300 gave the same GDS |
| 16 | b6be9e1 | plans 12 and 14 together, as committed |
| 17 | 81a8a6f | plan 16 with series_room at 0.3 um |
| 18 | de1d73e | plan 16 with contact_room at 0.1 um |
| 19 | f2f7482 | the first layouts of fa_mirror_2 and fa_static_1, on plan 8 without the levers of plan 16, each measured on a chain of four of itself |
| 20 | d61329c | plan 16 on all five adders, as committed. The three release-1 adders gave plan 16's figures to the last digit |

Plan 8 is kept, because plan 7 breaks hvdifftap.18, and plan 16 is kept from the open levers (see
The open levers). Each row of the next table names its run. Run M is `make test`. Run S is
`make cells`, `signoff extract signoff/hv.toml`, `signoff run signoff/hv.toml --only spec,lvs,pex`
and `lifta report hv --pending signoff/pending`. Run L is run S with drc and abutment added to
`--only`, on a copy of the named commit whose template's `[critical]` table and `cover_cost` hold the
plan's values. Plan 8 was run again in this way on 3bd14f7. From plan 8, L on the penalty is given to
0.01 point, the slowest delay to 0.1 ps and the carry wiring to 1 aF, because the levers move them by
less than the earlier rounding. The delays are those of the worst-penalty case, plain
and extracted, with the slowest extracted delay after them. The carry wiring is the carry node, the
carry output and the next cell's carry input, by Lifta's estimate and by Magic's extraction. The
area is signoff's area_um2.

| plan, run | adder | ss_100C_3v00 | tt_025C_3v30 | carry wiring (fF) | area (um2) |
|---|---|---|---|---|---|
| 0, M | fa_mirror_1 | 399 / 517 ps, 29.5 %, slowest 619 ps | 281 / 360 ps, 28.3 %, slowest 440 ps | 5.51 / 5.50 | 60.6 |
| 0, M | fa_odd_1 | 326 / 429 ps, 31.9 %, slowest 534 ps | 225 / 294 ps, 30.7 %, slowest 389 ps | 3.68 / 3.68 (own nets, beside the stand-in) | 60.6 |
| 1, S | fa_mirror_1 | 399 / 508 ps, 27.4 %, slowest 606 ps | 281 / 355 ps, 26.3 %, slowest 431 ps | 5.15 / 5.16 | 52.7 |
| 1, S | fa_even_1 | 402 / 517 ps, 28.5 %, slowest 644 ps | 274 / 349 ps, 27.5 %, slowest 463 ps | 3.46 / 3.46 | 46.9 |
| 1, S | fa_odd_1 | 395 / 508 ps, 28.7 %, slowest 635 ps | 268 / 343 ps, 27.7 %, slowest 458 ps | 3.45 / 3.45 | 52.7 |
| 2, S | fa_mirror_1 | 399 / 506 ps, 26.7 %, slowest 603 ps | 281 / 353 ps, 25.7 %, slowest 429 ps | 4.82 / 4.83 | 62.5 |
| 2, S | fa_even_1 | 402 / 496 ps, 23.3 %, slowest 619 ps | 274 / 335 ps, 22.4 %, slowest 446 ps | 2.90 / 2.90 | 52.7 |
| 2, S | fa_odd_1 | 395 / 489 ps, 23.8 %, slowest 614 ps | 268 / 330 ps, 23.0 %, slowest 443 ps | 3.07 / 3.07 | 56.7 |
| 3, S | fa_mirror_1 | 399 / 505 ps, 26.6 %, slowest 603 ps | 281 / 353 ps, 25.6 %, slowest 429 ps | 4.90 / 4.91 | 62.5 |
| 3, S | fa_even_1 | not measured, because fa_odd_1 is not routed | not measured | - | 52.7 |
| 3, S | fa_odd_1 | not routed: t2 and x2 stay open | - | - | - |
| 4, `lifta build hv` | all three | not routed: s2 and x2 stay open in fa_mirror_1, A, s2 and x2 in fa_even_1, t2 and z in fa_odd_1 | - | - | - |
| 5, S | fa_mirror_1 | 399 / 481 ps, 20.6 %, slowest 571 ps | 281 / 336 ps, 19.7 %, slowest 407 ps | 3.92 / 3.93 | 64.5 |
| 5, S | fa_even_1 | 402 / 490 ps, 21.9 %, slowest 611 ps | 274 / 331 ps, 21.0 %, slowest 440 ps | 2.67 / 2.68 | 58.6 |
| 5, S | fa_odd_1 | 395 / 486 ps, 23.2 %, slowest 604 ps | 268 / 328 ps, 22.4 %, slowest 435 ps | 2.83 / 2.83 | 64.5 |
| 6, S | fa_mirror_1 | 399 / 481 ps, 20.6 %, slowest 571 ps | 281 / 336 ps, 19.7 %, slowest 407 ps | 3.92 / 3.93 | 64.5 |
| 6, S | fa_even_1 | 402 / 490 ps, 21.8 %, slowest 606 ps | 274 / 331 ps, 21.1 %, slowest 436 ps | 2.70 / 2.70 | 58.6 |
| 6, S | fa_odd_1 | 395 / 481 ps, 21.8 %, slowest 597 ps | 268 / 325 ps, 21.0 %, slowest 431 ps | 2.62 / 2.63 | 64.5 |
| 7, S | fa_mirror_1 | 402 / 479 ps, 19.3 %, slowest 561 ps | 283 / 336 ps, 18.5 %, slowest 401 ps | 3.93 / 3.94 | 64.5 |
| 7, S | fa_even_1 | 406 / 488 ps, 20.2 %, slowest 595 ps | 277 / 331 ps, 19.5 %, slowest 429 ps | 2.79 / 2.79 | 58.6 |
| 7, S | fa_odd_1 | 398 / 480 ps, 20.6 %, slowest 586 ps | 272 / 326 ps, 19.9 %, slowest 423 ps | 2.63 / 2.63 | 64.5 |
| 8, S | fa_mirror_1 | 415 / 500 ps, 20.4 %, slowest 560 ps | 292 / 349 ps, 19.6 %, slowest 400 ps | 4.01 / 4.02 | 64.5 |
| 8, S | fa_even_1 | 424 / 513 ps, 21.0 %, slowest 591 ps | 290 / 349 ps, 20.3 %, slowest 425 ps | 2.78 / 2.78 | 58.6 |
| 8, S | fa_odd_1 | 417 / 507 ps, 21.8 %, slowest 582 ps | 285 / 345 ps, 21.0 %, slowest 419 ps | 2.70 / 2.70 | 68.4 |
| 8, L | fa_mirror_1 | 415 / 499 ps, 20.42 %, slowest 559.5 ps | 292 / 349 ps, 19.57 %, slowest 399.8 ps | 4.005 / 4.015 | 64.5 |
| 8, L | fa_even_1 | 424 / 513 ps, 20.98 %, slowest 590.7 ps | 290 / 349 ps, 20.27 %, slowest 425.3 ps | 2.782 / 2.782 | 58.6 |
| 8, L | fa_odd_1 | 417 / 507 ps, 21.76 %, slowest 582.1 ps | 285 / 345 ps, 20.99 %, slowest 419.3 ps | 2.695 / 2.697 | 68.4 |
| 9, L | fa_mirror_1 | 415 / 499 ps, 20.36 %, slowest 559.8 ps | 292 / 349 ps, 19.51 %, slowest 400.0 ps | 4.025 / 4.036 | 64.5 |
| 9, L | fa_even_1 | 424 / 513 ps, 21.14 %, slowest 592.1 ps | 290 / 349 ps, 20.43 %, slowest 426.4 ps | 2.832 / 2.832 | 58.6 |
| 9, L | fa_odd_1 | 417 / 507 ps, 21.80 %, slowest 582.2 ps | 285 / 345 ps, 21.02 %, slowest 419.4 ps | 2.703 / 2.704 | 66.4 |
| 10, L | fa_mirror_1 | 415 / 499 ps, 20.42 %, slowest 559.1 ps | 292 / 349 ps, 19.59 %, slowest 399.6 ps | 4.059 / 4.070 | 68.4 |
| 10, L | fa_even_1 | 424 / 515 ps, 21.52 %, slowest 591.6 ps | 290 / 350 ps, 20.81 %, slowest 426.0 ps | 2.894 / 2.894 | 62.5 |
| 10, L | fa_odd_1 | 417 / 508 ps, 21.91 %, slowest 582.1 ps | 285 / 345 ps, 21.15 %, slowest 419.4 ps | 2.713 / 2.714 | 72.3 |
| 11, L | fa_mirror_1 | 415 / 502 ps, 21.12 %, slowest 562.3 ps | 292 / 351 ps, 20.16 %, slowest 401.5 ps | 3.972 / 3.983 | 66.4 |
| 11, L | fa_even_1 | 424 / 516 ps, 21.68 %, slowest 593.5 ps | 290 / 350 ps, 20.84 %, slowest 427.0 ps | 2.764 / 2.764 | 58.6 |
| 11, L | fa_odd_1 | 417 / 511 ps, 22.56 %, slowest 585.4 ps | 285 / 346 ps, 21.67 %, slowest 421.3 ps | 2.678 / 2.679 | 68.4 |
| 12, L | fa_mirror_1 | 415 / 499 ps, 20.28 %, slowest 558.9 ps | 292 / 349 ps, 19.43 %, slowest 399.4 ps | 3.985 / 3.994 | 64.5 |
| 12, L | fa_even_1 | 424 / 512 ps, 20.90 %, slowest 590.3 ps | 290 / 348 ps, 20.19 %, slowest 425.0 ps | 2.777 / 2.776 | 58.6 |
| 12, L | fa_odd_1 | 417 / 507 ps, 21.68 %, slowest 581.7 ps | 285 / 344 ps, 20.91 %, slowest 419.1 ps | 2.691 / 2.692 | 68.4 |
| 13, L | fa_mirror_1 | 415 / 502 ps, 20.96 %, slowest 561.8 ps | 292 / 350 ps, 20.03 %, slowest 401.1 ps | 4.039 / 4.050 | 70.3 |
| 13, L | fa_even_1 | 424 / 516 ps, 21.86 %, slowest 594.6 ps | 290 / 351 ps, 21.03 %, slowest 427.8 ps | 2.851 / 2.851 | 62.5 |
| 13, L | fa_odd_1 | 417 / 511 ps, 22.70 %, slowest 585.3 ps | 285 / 347 ps, 21.81 %, slowest 421.3 ps | 2.716 / 2.718 | 70.3 |
| 14, L | fa_mirror_1 | 415 / 499 ps, 20.35 %, slowest 559.2 ps | 292 / 349 ps, 19.49 %, slowest 399.6 ps | 3.977 / 3.987 | 64.5 |
| 14, L | fa_even_1 | 424 / 513 ps, 20.98 %, slowest 590.7 ps | 290 / 349 ps, 20.27 %, slowest 425.3 ps | 2.782 / 2.782 | 58.6 |
| 14, L | fa_odd_1 | 417 / 507 ps, 21.76 %, slowest 582.1 ps | 285 / 345 ps, 20.99 %, slowest 419.3 ps | 2.695 / 2.697 | 68.4 |
| 15, L | fa_mirror_1 | 415 / 499 ps, 20.24 %, slowest 559.2 ps | 292 / 349 ps, 19.40 %, slowest 399.6 ps | 4.006 / 4.017 | 64.5 |
| 15, L | fa_even_1 | 424 / 513 ps, 21.04 %, slowest 591.6 ps | 290 / 349 ps, 20.34 %, slowest 426.0 ps | 2.824 / 2.823 | 58.6 |
| 15, L | fa_odd_1 | 417 / 507 ps, 21.72 %, slowest 581.8 ps | 285 / 344 ps, 20.94 %, slowest 419.1 ps | 2.699 / 2.700 | 66.4 |
| 16, L | fa_mirror_1 | 415 / 499 ps, 20.22 %, slowest 558.6 ps | 292 / 348 ps, 19.37 %, slowest 399.2 ps | 3.961 / 3.971 | 64.5 |
| 16, L | fa_even_1 | 424 / 512 ps, 20.90 %, slowest 590.3 ps | 290 / 348 ps, 20.19 %, slowest 425.0 ps | 2.777 / 2.776 | 58.6 |
| 16, L | fa_odd_1 | 417 / 507 ps, 21.68 %, slowest 581.7 ps | 285 / 344 ps, 20.91 %, slowest 419.1 ps | 2.691 / 2.692 | 68.4 |
| 17, L | fa_mirror_1 | 415 / 498 ps, 20.18 %, slowest 558.5 ps | 292 / 348 ps, 19.33 %, slowest 399.1 ps | 3.949 / 3.959 | 66.4 |
| 17, L | fa_even_1 | 424 / 512 ps, 20.90 %, slowest 590.3 ps | 290 / 348 ps, 20.19 %, slowest 425.0 ps | 2.777 / 2.776 | 58.6 |
| 17, L | fa_odd_1 | 417 / 507 ps, 21.68 %, slowest 581.7 ps | 285 / 344 ps, 20.91 %, slowest 419.1 ps | 2.691 / 2.692 | 68.4 |
| 18, L | fa_mirror_1 | 415 / 499 ps, 20.21 %, slowest 558.3 ps | 292 / 348 ps, 19.38 %, slowest 399.0 ps | 3.994 / 4.005 | 68.4 |
| 18, L | fa_even_1 | 424 / 513 ps, 21.01 %, slowest 590.5 ps | 290 / 349 ps, 20.30 %, slowest 425.2 ps | 2.815 / 2.815 | 60.6 |
| 18, L | fa_odd_1 | 417 / 507 ps, 21.79 %, slowest 581.8 ps | 285 / 345 ps, 21.02 %, slowest 419.1 ps | 2.710 / 2.711 | 70.3 |
| 19, S | fa_mirror_2 | 350 / 434 ps, 24.0 %, slowest 487 ps | 246 / 303 ps, 22.9 %, slowest 348 ps | 7.61 / 7.61 | 84.0 |
| 19, S | fa_static_1 | 390 / 486 ps, 24.4 %, slowest 547 ps | 275 / 339 ps, 23.3 %, slowest 389 ps | 4.59 / 4.60 | 56.7 |
| 20, L | fa_mirror_2 | 350 / 433 ps, 23.84 %, slowest 486.8 ps | 246 / 302 ps, 22.74 %, slowest 347.4 ps | 7.567 / 7.566 | 84.0 |
| 20, L | fa_static_1 | 390 / 485 ps, 24.29 %, slowest 546.1 ps | 275 / 339 ps, 23.20 %, slowest 388.2 ps | 4.561 / 4.566 | 56.7 |

fa_mirror_2's carry is the fastest of the library, 486.8 ps at ss in plan 20 against fa_mirror_1's
558.6 ps, but its penalty is 3.6 points higher. Its two carry-stage fingers and four carry-inverter
fingers put 3.56 fF of gate poly on the counted carry nets against fa_mirror_1's 2.29 fF, and its
carry node has two contacted drains, so the wiring grows with the drive. Twice the carry stage thus
buys 13 % of carry delay and no room under the floor: junctions and gate poly alone give 14.0 % at ss,
against 13.5 % in fa_mirror_1. fa_static_1's carry stage has the mirror's devices with a dual
pull-up. Its slowest carry is 12.5 ps faster than fa_mirror_1's at ss, while its penalty is 4.1
points higher, because its plain netlist is faster and its counted carry wiring is 0.60 fF larger.
The levers of plan 16 took 0.4 ps and 0.11 points off fa_mirror_2 at ss and 0.6 ps and 0.11 points
off fa_static_1.

Plan 0's carry wiring counts the cell's own carry input, carry node and carry output, as the report
did then. For fa_mirror_1 this is the same sum as the later one, and for fa_odd_1 it is not
comparable, because its neighbour was a stand-in.

What moved the figure was the placement of the carry path. The narrower series diffusion and the
single contacts beside the carry gates (plan 1) took 2.1 points off fa_mirror_1 at ss. Putting the
carry-input gates side by side on one li1 strap (plan 2) took 0.5 to 0.7 fF off each carry input and
5 points off the inverting adders, but fa_mirror_1's carry node grew from 2.74 to 2.88 fF and its
penalty fell by only 0.7 points. The searched placements (plans 5 and 6), which bring the sum stage's
gate on the carry node next to the carry stage, cut fa_mirror_1's carry node to 2.06 fF and took
another 6 points off it and 1.5 to 2 points off the inverting adders. The taller rows (plan 7) took
1.2 to 1.6 points off every adder. A keep-out around the carry node changed fa_mirror_1 by 0.1
point and left fa_odd_1 unrouted, and the doubled propagate path could not be routed in one row of
nine met1 tracks.

## The n row and hvdifftap.18

Plans 1 to 7 kept MV n diffusion 0.34 um from the n-well (diff/tap.9, the only such rule in Magic's
tech file), and the kit's full KLayout deck with its front-end section on flagged hvdifftap.18 and
hvdifftap.24 (0.43 um) in every cell with an n row. The extra 0.09 um can come from either row,
because the n-well's lower edge is held diff/tap.17 below the p row. Three layouts were built from
433b652's code with only the template's rows changed, and each ran as run S without the report.

| rows | unit n, p (um) | adder | slowest rise at ss (ps) | slowest fall at ss (ps) | slowest at tt (ps) |
|---|---|---|---|---|---|
| n row 0.09 um shorter (plan 8) | 0.705, 1.655 | fa_mirror_1 | 546.0 | 559.5 | 399.8 |
| | | fa_even_1 | 540.5 | 590.7 | 425.3 |
| | | fa_odd_1 | 535.6 | 582.1 | 419.3 |
| p row 0.09 um shorter | 0.795, 1.565 | fa_mirror_1 | 512.2 | 569.8 | 406.8 |
| | | fa_even_1 | 504.6 | 605.5 | 436.8 |
| | | fa_odd_1 | 498.4 | 595.9 | 430.2 |
| each row 0.045 um shorter | 0.75, 1.61 | fa_mirror_1 | 530.3 | 565.9 | 403.8 |
| | | fa_even_1 | 529.2 | 598.3 | 431.0 |
| | | fa_odd_1 | 518.7 | 590.1 | 425.6 |

The falling carry is the slowest case of every adder, and it is set by the pmos of the carry stage
against the junctions and gates on the carry node. A shorter n row lightens that node, so the slowest
delay falls by 1.5 to 4.3 ps against plan 7 at ss, while the weaker nmos slows the rising carry by 20
to 30 ps. A shorter p row slows the falling carry by 9 to 11 ps. The n row gives up the 0.09 um,
because the slowest extracted delay is the carry figure that the library is bounded by, and it is
lowest with a shorter n row in every adder at both corners. Note that the even-odd chain alternates
the edges, so its carry passes one rising and one falling case in each pair of cells. Summed in this
way the shorter p row is faster, by 22 ps in 1,126 ps for the slower pair at ss, and the shorter n
row is faster for a chain of fa_mirror_1 by 10 ps in each cell.

## The open levers

After plan 8 the design review left four levers open on the one-row adders. Its estimates scaled
fa_mirror_1's extracted capacitances rather than measuring a layout, and came to about 2 points at
ss together. Each lever was built into Lifta and is set in the template, so that every adder with a
`critical` list in its stick takes it.

| lever | what Lifta does | template key |
|---|---|---|
| carry met1 off the other nets' pads and contacts | a critical net pays the price for each met1 node over the li1 of another net's drawn shapes | `cover_cost` in `[router]` |
| other nets' contacts farther from the carry gates | the compactor keeps licon.11 and the room between a critical gate and a diffusion contact of a net that is not critical | `contact_room` |
| wider poly spacing beside the carry gates | plan 11 kept poly.2 and the room between a critical gate and any other net's poly. From plan 14 the series diffusion of a plain net beside a critical gate is made wider than poly.7 by the room | `series_room` |
| a poly neck between the endcaps | a critical gate's poly is 0.27 um wide between its endcaps (licon.1 with licon.8 on each side), where the endcaps are at least poly.2 apart | `neck` |

Each lever was measured on its own against plan 8 on 3bd14f7. The changes in the next table are those
of the penalty and the slowest delay at ss_100C_3v00, and of the width in sites of 1.95 um2.

| lever (plan) | review's estimate for fa_mirror_1 (points) | fa_mirror_1 | fa_even_1 | fa_odd_1 |
|---|---|---|---|---|
| carry met1 off the pads (9) | -1.2 | -0.06 points, +0.3 ps | +0.16 points, +1.4 ps | +0.04 points, +0.1 ps, one site less |
| contacts 0.15 um farther (10) | -0.2 to -0.5 | 0.00 points, -0.4 ps, one site more | +0.54 points, +1.0 ps, two sites more | +0.15 points, +0.1 ps, two sites more |
| poly.2 and 0.15 um (11) | -0.3 | +0.70 points, +2.8 ps, one site more | +0.70 points, +2.8 ps | +0.80 points, +3.3 ps |
| series diffusion 0.15 um wider (14) | -0.3 | -0.07 points, -0.3 ps | no change | no change |
| neck (12) | -0.1 | -0.14 points, -0.6 ps | -0.08 points, -0.4 ps | -0.08 points, -0.4 ps |
| all four as committed (13) | -2 | +0.54 points, +2.3 ps, three sites more | +0.88 points, +4.0 ps, two sites more | +0.94 points, +3.2 ps, one site more |
| neck and series diffusion (16) | | -0.20 points, -0.9 ps | -0.08 points, -0.4 ps | -0.08 points, -0.4 ps |

The price on met1 over other nets' li1 took con's met1 in fa_mirror_1 off A's and B's gate pads, and
con's met1 coupling by `lifta report`'s split fell from 0.38 to 0.11 fF. The route went down to li1
beside the other nets' contacts instead, where con's li1 coupling rose from 0.55 to 0.84 fF, so con
ended 0.01 fF heavier. At a price of 300 the router found no other way from con's contact to its
gates, and the GDS was the same as at 100. fa_even_1's counted carry wiring gained 0.05 fF and its
slowest carry 1.4 ps, which breaks its bound, so `cover_cost` is 0.
With the price, fa_odd_1 was routed one site narrower (66.4 um2).

The room between the carry gates and other nets' contacts moved those contacts out, the VPWR contact
between CIN's two gates in fa_mirror_1's sum stage among them. The carry gates then stand farther
apart, CIN's li1 strap and the carry nets' other wires grow with the cell, and the counted carry
wiring rose by 0.02 to 0.11 fF in every adder. At 0.1 um on plan 16 (plan 18) the cells still grew
by one or two sites, fa_mirror_1's slowest carry fell by 0.3 ps and the other two became slower.
Because the lever costs one or two sites and made no adder's carry faster by more than 0.4 ps,
`contact_room` is 0.

Poly.2 and 0.15 um between a carry gate and any other net's poly also holds apart CIN and A on both
sides of con's contact in fa_mirror_1's carry stage, which stand 0.28 um apart at the least, so the
carry node's diffusion and its junction grew. The counted carry wiring fell by 0.02 to 0.03 fF, while the
slowest carry of every adder rose by about 3 ps. The lever was then changed to widen only series
diffusion of a plain net beside a carry gate (plan 14). In these adders that is t2 and s2 beside the
sum stage's CIN gates in fa_mirror_1, and it took 0.03 fF off CIN at no cost in width. fa_even_1 and
fa_odd_1 have no such diffusion and are unchanged. At 0.3 um (plan 17) fa_mirror_1 gained 0.1 ps
more for one site, so `series_room` is 0.15 um.

The neck takes 0.115 um off each side of the poly over the 0.5 um between the endcaps of each carry
gate column. It took 0.005 to 0.021 fF off the counted carry wiring and 0.08 to 0.14 points off the
penalty, as estimated, at no cost in width.

The estimate for all four levers did not hold on layouts. The two levers that make room widen the
cells and lengthen every carry wire, and the price on met1 trades met1 coupling for li1 coupling,
so all four together (plan 13) made every adder slower. Plan 16 keeps the two levers that cost no
width and takes 0.20 points and 0.9 ps off fa_mirror_1 at ss and 0.08 points and 0.4 ps off the
inverting adders, which stay at 20.2 to 21.7 % at ss.

## Budgets

Each adder's carry-wiring budget is the wiring at which its junction share and its cost per fF at
ss_100C_3v00 would reach 15 %, (15 - junctions) / slope, from the split on commit d61329c (`make
split`, plan 20). The budgets are held against Magic's extraction by `lifta report hv`, and every
adder misses its budget. Against plan 8 (7f4e23f) the budgets of fa_even_1 and fa_odd_1 rose by
0.01 fF and fa_mirror_1's stayed at 2.67 fF. fa_static_1's fell by 0.01 fF from its first layout
(plan 19, 3601ceb) and fa_mirror_2's stayed at 3.97 fF.

| adder | junctions at ss (%) | slope at ss (% per fF) | budget (fF) | Magic's extraction (fF) |
|---|---|---|---|---|
| fa_mirror_1 | 4.29 | 4.01 | 2.67 | 3.97 |
| fa_even_1 | 4.00 | 6.09 | 1.81 | 2.78 |
| fa_odd_1 | 4.28 | 6.46 | 1.66 | 2.69 |
| fa_mirror_2 | 5.25 | 2.46 | 3.97 | 7.57 |
| fa_static_1 | 5.06 | 4.21 | 2.36 | 4.57 |

## Area and delay

Release 1 (a1e0969) is the state before this study, and plan 1 (ffdd68d) the first run of all three
adders on the chains they are used in.

| adder | area (um2), release 1 / plan 1 / plan 7 / plan 8 / plan 16 | slowest extracted delay at ss (ps), release 1 / plan 1 / plan 7 / plan 8 / plan 16 | at tt (ps), release 1 / plan 1 / plan 7 / plan 8 / plan 16 |
|---|---|---|---|
| fa_mirror_1 | 60.6 / 52.7 / 64.5 / 64.5 / 64.5 | 619 / 606 / 561 / 560 / 558.6 | 440 / 431 / 401 / 400 / 399.2 |
| fa_even_1 | - / 46.9 / 58.6 / 58.6 / 58.6 | - / 644 / 595 / 591 / 590.3 | - / 463 / 429 / 425 / 425.0 |
| fa_odd_1 | 60.6 / 52.7 / 64.5 / 68.4 / 68.4 | 534 / 635 / 586 / 582 / 581.7 | 389 / 458 / 423 / 419 / 419.1 |

fa_odd_1's release-1 delay was measured beside a stand-in for the even cell, whose carry edge was
faster than the real neighbour's, so only its plan 1 figure compares with plan 7. Against release 1,
fa_mirror_1 grew by 6.5 % for a carry 9 % faster at ss. Against plan 1, fa_even_1 and fa_odd_1 grew
by 25 % and 22 % for carries 8 % faster. The growth comes from the breaks between the groups of
devices, five in fa_mirror_1's and fa_even_1's p row and six in fa_odd_1's, where plan 1 had one,
one and two.

The pin rule that came with the routed block (access points on met2 tracks, see the README's Pin
access) set met1 aside for three of fa_odd_1's pins and moved those columns onto met2 tracks, and
the cell grew by two sites to 68.4 um2. fa_mirror_1 and fa_even_1 kept their layouts. In `.ci/run` on
b03279e, fa_odd_1 kept its plan 7 figures (slowest 586.4 ps at ss and 423.3 ps at tt, penalty
20.65 % at ss), and fa_even_1, whose chain holds the new fa_odd_1, went to a penalty of 19.79 % and a
slowest delay of 594.5 ps at ss, with 2.73 fF of carry wiring by Magic's extraction.
