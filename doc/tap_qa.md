# Tap-distance QA

The kit's rules LU.a and LU.b allow at most 20 um from any portion of a diffusion to a tie of its well. A block of our cells gets its ties only from mt_tap, so qa/tap_distance.py checks a placed layout against the distance that a row tapped at the declared pitch Xp allows, which lies inside the rule. It reads a GDS, or a DEF with the cells' GDS (build/gds by default), and flags every NMOS diffusion with any point farther than the limit from the nearest ptap1 of an mt_tap, and every PMOS diffusion with any point farther than that from the nearest ntap1 of an mt_tap.

    python3 qa/tap_distance.py build/block/6_final.def --pitch 38.4
    make tap-qa        # the same, on the routed block at its declared pitch

## What is measured

| item | taken as |
|---|---|
| ptap1 | Activ of an mt_tap outside NWell and inside pSD |
| ntap1 | Activ of an mt_tap inside NWell and outside pSD |
| NMOS diffusion | Activ crossed by GatPoly outside NWell, in any cell but mt_tap |
| PMOS diffusion | Activ crossed by GatPoly inside NWell, in any cell but mt_tap |
| distance | Euclidean, from any point of the diffusion to the nearest point of a tie of its well |

Only the supply ties of mt_tap count. Activ that no gate crosses, such as the injection terminals of the latch-up arrays, is neither a tie nor a diffusion to the check. Each cell is classified from its own shapes, which holds for every cell of ours because each draws its own NWell and pSD.

For each diffusion the farthest point is found by branch and bound on the database grid. The distance to one tie is convex, so no point of a box lies farther from that tie than the box's farthest corner. A box whose bound cannot beat the largest distance found so far is dropped, and the others are halved. Coordinates are counted in half database units, so a midline between two ties on the grid becomes a box edge and a point exactly at the limit compares equal to it. The check prints the worst diffusion of each well with its cell, its place and its distance, then every diffusion beyond the limit. It fails on a missing layout, a layout with no mt_tap or with no diffusion of either well, an mt_tap with no tie of a well that has diffusions, a DEF it cannot read, a cell the DEF places with no GDS, a non-Manhattan diffusion, and a diffusion within half a database unit of the limit that the bound cannot decide.

## The limit

The farthest point from the ties in a row tapped every Xp lies midway between two tap columns, at the edge of its band farthest from the tie's span in y. The numbers are the template's (doc/template.md), in um from the VSS rail.

| item | NMOS | PMOS |
|---|---|---|
| band of diffusion | 0.34 to 1.24 | 2.48 to 4.22 |
| tie in mt_tap | ptap1, 0.27 to 0.91 | ntap1, 3.62 to 4.26 |
| farthest y from the tie's span | 1.24 - 0.91 = 0.33 | 3.62 - 2.48 = 1.14 |
| tie width, centred in the two sites of mt_tap | 0.42 | 0.42 |

A point midway between the centres of two tap columns lies Xp/2 - 0.21 from the nearer edge of either tie, so its distance is

    d_NMOS = sqrt((Xp/2 - 0.21)^2 + 0.33^2)
    d_PMOS = sqrt((Xp/2 - 0.21)^2 + 1.14^2)

and the declared limit is the larger, d_PMOS. pcells/template.py computes both in `row_worst` from its own constants, and the template refuses a tap pitch whose limit passes LU.a or LU.b.

For example, the block's rows are tapped every Xp = 38.4 um (80 sites). A PMOS diffusion that spans the midpoint between columns centred at x = 0.48 and 38.88 has its farthest point at (19.68, 2.48). The nearer ntap1 edges lie at x = 0.69 and 38.67, 18.99 um away, and the ties start 1.14 um above the point, so the limit is sqrt(18.99^2 + 1.14^2) = 19.024 um. The NMOS at the same x is 18.993 um from its ptap1. The largest pitch whose limit stays within 20 um is 84 sites (40.32 um, 19.983 um), and 85 sites give 20.222 um.

## Cases

The cases in tests/cases/tap_qa describe rows of library cells, a row as a string of cell names from left to right and a flag for a flipped row. pcells/rows.py draws them into a GDS with our PCells, row 0 at y = 0, and tests/test_qa_tap_distance.py draws and checks each one. `make tap-qa-case CASE=at_limit` draws one case and checks it at the pitch the case declares (38.4 um in every case). Each row between two tap columns holds an mt_inv_8 across the midpoint.

| case | rows, tap columns in sites | our check, worst NMOS and PMOS (um) | LU.a | LU.b |
|---|---|---|---|---|
| at_limit | one row, 0, 80, 160 | 18.993 and 19.024, passes | none | none |
| nmos_far | 0, 81, 160, and above it on the same VDD rail a flipped row at 0, 79, 158 | 19.233 and 18.851, flags one NMOS | none | none |
| pmos_far | a flipped row at 0, 79, 158, and above it on the same VSS rail a row at 0, 81, 160 | 18.782 and 19.263, flags one PMOS | none | none |
| shared_vdd | 0, 80, 160, and a flipped row above at 0, 40, 120, 160 | 11.090 and 9.590, passes | none | none |
| shared_vss | a flipped row at 0, 80, 160, and a row above at 0, 40, 120, 160 | 9.453 and 11.026, passes | none | none |
| past_rule | one row, 0, 88, 176, with an mt_inv_1 across the first midpoint and an mt_inv_8 across the second | 20.913 and 20.941, flags three of each well | the PMOS of mt_inv_1, and that of mt_inv_8 from x = 62.93 to 64.75 | the NMOS of mt_inv_1 |
| no_tap | one row, no mt_tap | fails: no mt_tap | | |

One tap column a site too far moves both of its ties, so in a single row both wells would fail together. In nmos_far the row above shares the VDD rail and has a column 18.5 um from the farthest point of the wide gap. Its ntap1 lies 2.5 um above that point's PMOS and keeps it at 18.851 um, while its ptap1 lies 7.09 um above the NMOS and leaves it at 19.233 um (sqrt(19.23^2 + 0.33^2)). pmos_far is the same with the wells exchanged. Its PMOS is farthest at 19.263 um, where the own ntap1 and the lower row's are equally far, a little above the band's edge. The shared cases give each well a different worst, in both orders. A tie in the next row counts like any other, so a row with a neighbour rarely comes near the limit.

The at-limit cases and past_rule were run once through the kit's deck as follows, with CASE in turn. The kit's default deck (run_drc.py) holds LU.b, and LU.a is only in its maximal deck.

    make tap-qa-case CASE=CASE     # draws build/tap_qa/CASE.gds and checks it at the case's pitch
    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/tap_qa/CASE.gds \
        --run_dir=build/tap_qa/CASE.drc --table=latchup
    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc \
        -rd input=build/tap_qa/CASE.gds -rd report=$PWD/build/tap_qa/CASE.maximal.lyrdb -rd threads=1

Neither rule fires on the five cases at and one site past the limit, because every distance there stays under 20 um. Our check fires on nmos_far and pmos_far. On past_rule the two rules show how the deck measures. LU.b grows the ptap1 by 20 um in steps of 0.5 um and flags an NMOS only when no part of it is in reach, so it fires on the narrow mt_inv_1, whose nearest point lies 20.26 um from a ptap1, and passes the mt_inv_8, whose ends lie within 17 um of one. LU.a grows the ntap1 in square steps of 0.1 um, which measures max(|dx|, |dy|), and flags the portion of each PMOS beyond 20 um, 0.91 um either side of the midpoint. Our check flags all four, and the mt_inv_4 beside the mt_inv_1 as well, which is 19.64 and 19.67 um from its ties and so beyond 19.024 um but inside the rule. The maximal deck reported no other error on any case.

## Routed block

`make test` runs `make tap-qa` on the routed block after routing, in its qa stage. tapcell places a column every 19.2 um and staggers alternate rows, so each row is tapped every 38.4 um with its neighbours' columns in between, and the first and last rows, which have one neighbour, every 19.2 um. The block built by `make block` at this change gives these figures (`make tap-qa`, and the same two distances from the block's GDS, build/block/6_final.gds):

| well | diffusions | worst (um) | cell | point (um) |
|---|---|---|---|---|
| NMOS | 342 | 9.453 | mt_inv_4 mixed_11 | (38.938, 19.720) |
| PMOS | 342 | 9.590 | mt_inv_4 mixed_11 | (39.012, 20.960) |

A diffusion in the block is thus never more than half its row's pitch from a tie, because a neighbouring row's column always stands near its midpoint.

## Faults

Three patches under tests/faults are planted by `signoff run signoff/mt.toml` with a `[[fault]]` entry whose command runs this check.

| entry | patch | command | result |
|---|---|---|---|
| mt_tap_no_ptap_qa | mt_tap_no_ptap.patch draws mt_tap without its ptap1 | `make tap-qa` | caught: the check stops with "the layout holds mt_tap but no ptap1 in it" |
| tap_one_site_far_case | tap_qa_case_one_site_far.patch moves the middle tap column of the at_limit row one site to the right, so the row is tapped 38.88 um apart on its left | `make tap-qa-case CASE=at_limit` | caught: worst NMOS 19.233 um and PMOS 19.264 um, one diffusion of each well beyond 19.024 um |
| tap_one_site_far | tap_one_site_far.patch moves the tap of row 12 at x = 67.2 um in the routed block one site to the right, so that row is tapped 38.88 um apart | `make tap-qa` | not caught: worst NMOS 9.692 um and PMOS 9.825 um |

The at-limit row has no neighbour, so the moved column widens its gap for both wells at once. The farthest points move 0.24 um further from the ties, and the NMOS reaches sqrt(19.23^2 + 0.33^2) = 19.233 um.

The block's entry is a miss of the test and not of the check. The block is tapped in staggered columns, so a neighbouring row's column stands near the middle of every gap, and with the tap moved the worst diffusion of the block still lies 9.692 um (NMOS, mt_inv_2 mixed_28) and 9.825 um (PMOS, mt_clkbuf_4 mixed_34) from a tie. These figures come from a built tree of 44be3b3 with the patch applied, then `make block-route` and `make tap-qa`. Even against the ties of its own row alone, row 12's worst diffusion lies 18.835 um (PMOS) and 18.803 um (NMOS) from one, inside 19.024 um. Both belong to the mt_inv_8 mixed_30, which starts at x = 49.15 um, just past the one site (48.48 to 48.96 um) where a PMOS would be beyond the limit. That figure was taken once on the same faulted tree, by passing only row 12's placements from `from_def` to `gather` and `judge` of qa/tap_distance.py. The script is not kept. The check keeps its one measure against every tie of the well, as the kit's rules LU.a and LU.b count, so it has nothing to flag. The entry stays in as a listed miss (mt:faults:tap_one_site_far in signoff/pending). The row check of `make block`, block/check_rows.py, counts the taps of each row and catches the same patch ("taps too far apart") in the entry tap_one_site_far_rows.
