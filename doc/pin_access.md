# Pin access

A signal pin can be reached from Metal2 at every crossing of a Metal2 track and a Metal1 track where a Via1 with its Metal1 pad lies inside both the pin's Metal1 and the cell outline, and the pad keeps M1.b from every other Metal1 shape of the cell (other pins, supplies and OBS). The pad is V1.a plus V1.c on all sides and V1.c1 at two opposite ends, 0.21 by 0.29 um, turned either way. The tracks are those of block/platform/make_tracks.tcl, which the routed block's floorplan also reads. `make pin-access` runs qa/pin_access.py over the committed LEF, and `make qa` includes it.

Every signal pin should have at least two points. The check fails when fewer than 90 % of the pins do, and it prints every pin that falls short. A LEF, a SIZE, a RECT or a make_tracks line that can't be read stops the check with exit code 2. A RECT may name its mask ahead of its corners (`RECT MASK 1 0.370 1.115 0.590 1.825 ;`), as LEF allows, and the mask number is dropped.

## Library

| pin | points | crossings (x, y in um) |
|---|---|---|
| mt_inv_1/A | 4 | x = 0.96 at y = 1.26, 1.68, 2.10 and 2.52 |
| mt_inv_1/Y | 8 | x = 1.44 at y = 0.84 to 3.78 |
| mt_inv_4/A | 3 | y = 1.68 at x = 1.92, 2.40 and 2.88 |
| mt_inv_4/Y | 19 | x = 1.44 and 3.36 at y = 0.84 to 3.78, and y = 2.10 at x = 1.92, 2.40 and 2.88 |
| mt_buf_4/A | 3 | y = 1.68 at x = 0.96, 1.44 and 1.92 |
| mt_buf_4/X | 19 | x = 2.40 and 4.32 at y = 0.84 to 3.78, and y = 1.68 at x = 2.88, 3.36 and 3.84 |
| mt_inv_2/A | 2 | y = 1.68 at x = 0.48 and 0.96 |
| mt_inv_2/Y | 8 | x = 1.44 at y = 0.84 to 3.78 |
| mt_inv_8/A | 3 | y = 1.68 at x = 3.84, 4.32 and 4.80 |
| mt_inv_8/Y | 41 | x = 1.44, 3.36, 5.28 and 7.20 at y = 0.84 to 3.78, and y = 2.10 between them |
| mt_buf_2/A | 3 | y = 1.68 at x = 0.96, 1.44 and 1.92 |
| mt_buf_2/X | 8 | x = 2.40 at y = 0.84 to 3.78 |
| mt_buf_8/A | 3 | y = 1.68 at x = 1.92, 2.40 and 2.88 |
| mt_buf_8/X | 41 | x = 3.36, 5.28, 7.20 and 9.12 at y = 0.84 to 3.78, and y = 1.68 between them |
| mt_clkbuf_4/A, mt_clkbuf_4/X | 3, 19 | as mt_buf_4 |
| mt_clkbuf_8/A, mt_clkbuf_8/X | 3, 41 | as mt_buf_8 |
| mt_tiehi/HI | 5 | x = 1.44 at y = 2.10 to 3.78 |
| mt_tielo/LO | 3 | x = 1.44 at y = 0.84, 1.26 and 1.68 |

The pads at y = 1.26 and 2.52 on mt_inv_1's A end exactly on the pin's ends. The inputs of every cell but mt_inv_1 run along the Metal1 track at y = 1.68, so only the pad that is long in x fits on them.

## Comparison with OpenROAD

`make pin-access-openroad` runs qa/openroad_points.tcl on the routed block (BLOCK_ODB, build/block/6_final.odb by default) and compares OpenROAD's access points with ours. The router stores its points once for each class of instances (master, orientation and offset to the tracks), in the class's flipped frame, so ours are flipped in the same way before they are compared. A block that stored no points gets them from `pin_access`, and the dump says so.

OpenROAD's pin-access step tries the on-grid crossings of a pin first and goes on to half-grid, centre and enclosure points only while the pin has fewer than three well-spaced points (`-min_access_points` of `pin_access` and `detailed_route`, 3 by default). The early stop therefore never cuts off an on-grid point, and agreement means that the on-grid via points of each class are exactly ours. Off-grid points are listed and not compared, and a pin that is dangling in every instance of a class gets no points from the router, so it is left out for that class.

The recorded cases (tests/cases/qa/openroad_cases.txt) show where the two differ. OpenROAD accepts a via whose Metal1 pad overhangs the end of the pin by 5 nm, and one next to an OBS that is already closer than M1.b to the pin itself, because neither adds a violation of its own. Our count rejects both, so it is the stricter of the two.
